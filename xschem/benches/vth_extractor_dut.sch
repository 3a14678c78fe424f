v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vth_extractor under test in the phase bench} -580 -200 0 0 0.5 0.5 {}
T {CLK and POL are driven by the phase bench's own sources} -580 120 0 0 0.3 0.3 {}
N -520 -60 -520 -30 {}
N -520 30 -520 60 {}
N 150 -20 210 -20 {}
N 150 0 210 0 {}
N 150 20 210 20 {}
N -210 -20 -150 -20 {}
N -210 0 -150 0 {}
C {vsource.sym} -520 0 0 0 {name=vss value=0}
C {lab_pin.sym} -520 -60 0 0 {name=lt1 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 60 0 0 {name=lg1 lab=0}
C {vth_extractor.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 210 -20 0 1 {name=lr0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 0 0 1 {name=lr1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 20 0 1 {name=lr2 sig_type=std_logic lab=VG}
C {ipin.sym} -210 -20 0 0 {name=pi0 lab=CLK}
C {ipin.sym} -210 0 0 0 {name=pi1 lab=POL}
