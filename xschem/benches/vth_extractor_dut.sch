v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vth_extractor under test in the phase bench} -580 -200 0 0 0.5 0.5 {}
T {the control inputs are driven by the phase bench's own sources} -580 120 0 0 0.3 0.3 {}
N -520 -60 -520 -30 {}
N -520 30 -520 60 {}
N 150 -70 210 -70 {}
N 150 -50 210 -50 {}
N 150 -30 210 -30 {}
N -210 -70 -150 -70 {}
N -210 -50 -150 -50 {}
N -210 -30 -150 -30 {}
N -210 -10 -150 -10 {}
N -210 10 -150 10 {}
N -210 30 -150 30 {}
N -210 50 -150 50 {}
N -210 70 -150 70 {}
C {vsource.sym} -520 0 0 0 {name=vss value=0}
C {lab_pin.sym} -520 -60 0 0 {name=lt1 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 60 0 0 {name=lg1 lab=0}
C {vth_extractor.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 210 -70 0 1 {name=lr0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -50 0 1 {name=lr1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -30 0 1 {name=lr2 sig_type=std_logic lab=VG}
C {ipin.sym} -210 -70 0 0 {name=pi0 lab=EN}
C {ipin.sym} -210 -50 0 0 {name=pi1 lab=ENB}
C {ipin.sym} -210 -30 0 0 {name=pi2 lab=TI}
C {ipin.sym} -210 -10 0 0 {name=pi3 lab=TIB}
C {ipin.sym} -210 10 0 0 {name=pi4 lab=T0}
C {ipin.sym} -210 30 0 0 {name=pi5 lab=T1B}
C {ipin.sym} -210 50 0 0 {name=pi6 lab=SNB}
C {ipin.sym} -210 70 0 0 {name=pi7 lab=NL}
