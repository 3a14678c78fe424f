v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sbcs under test in the command benches, with its ties and the NWS ammeter} -580 -200 0 0 0.5 0.5 {}
T {vnws is a 0 V source, so i(vnws) gives the current into NWS} -580 140 0 0 0.3 0.3 {}
N -520 -60 -520 -30 {}
N -520 30 -520 60 {}
N -400 -60 -400 -30 {}
N -400 30 -400 60 {}
N 150 -80 210 -80 {}
N 150 -60 210 -60 {}
N 150 -40 210 -40 {}
N 150 -20 210 -20 {}
N 150 0 210 0 {}
N 150 20 210 20 {}
N 150 40 210 40 {}
N 150 60 210 60 {}
N 150 80 210 80 {}
N -210 -80 -150 -80 {}
N -210 -60 -150 -60 {}
C {vsource.sym} -520 0 0 0 {name=vss value=0}
C {lab_pin.sym} -520 -60 0 0 {name=lt1 sig_type=std_logic lab=VSS}
C {gnd.sym} -520 60 0 0 {name=lg1 lab=0}
C {ammeter.sym} -400 0 0 0 {name=vnws savecurrent=false}
C {lab_pin.sym} -400 -60 0 0 {name=lt2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 60 0 0 {name=lb2 sig_type=std_logic lab=NWS}
C {sbcs.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 210 -80 0 1 {name=lr0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -60 0 1 {name=lr1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -40 0 1 {name=lr2 sig_type=std_logic lab=NWS}
C {lab_pin.sym} 210 -20 0 1 {name=lr3 sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 0 0 1 {name=lr4 sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 20 0 1 {name=lr5 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 40 0 1 {name=lr6 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 60 0 1 {name=lr7 sig_type=std_logic lab=VX}
C {lab_pin.sym} 210 80 0 1 {name=lr8 sig_type=std_logic lab=VR}
C {lab_pin.sym} -210 -80 0 0 {name=ll0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -210 -60 0 0 {name=ll1 sig_type=std_logic lab=VSS}
