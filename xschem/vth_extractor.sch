v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} -120 -160 0 0 0.6 0.6 {}
T {mode switches} -120 240 0 0 0.6 0.6 {}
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
N 150 320 210 320 {}
N 150 340 210 340 {}
N 150 360 210 360 {}
N 150 380 210 380 {}
N 150 400 210 400 {}
N 150 420 210 420 {}
N 150 440 210 440 {}
N 150 460 210 460 {}
N 150 480 210 480 {}
N -210 320 -150 320 {}
N -210 340 -150 340 {}
N -210 360 -150 360 {}
N -210 380 -150 380 {}
N -210 400 -150 400 {}
N -210 420 -150 420 {}
N -210 440 -150 440 {}
N -210 460 -150 460 {}
C {sbcs.sym} 0 0 0 0 {name=XCORE}
C {lab_pin.sym} 210 -80 0 1 {name=l_XCORE_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -60 0 1 {name=l_XCORE_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -40 0 1 {name=l_XCORE_NWS sig_type=std_logic lab=NWS}
C {lab_pin.sym} 210 -20 0 1 {name=l_XCORE_VG sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 0 0 1 {name=l_XCORE_D2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 210 20 0 1 {name=l_XCORE_G34 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 40 0 1 {name=l_XCORE_D4 sig_type=std_logic lab=D4}
C {lab_pin.sym} 210 60 0 1 {name=l_XCORE_VX sig_type=std_logic lab=VX}
C {lab_pin.sym} 210 80 0 1 {name=l_XCORE_VR sig_type=std_logic lab=VR}
C {lab_pin.sym} -210 -80 0 0 {name=l_XCORE_EN sig_type=std_logic lab=EN}
C {lab_pin.sym} -210 -60 0 0 {name=l_XCORE_ENB sig_type=std_logic lab=ENB}
C {modes.sym} 0 400 0 0 {name=XMODES}
C {lab_pin.sym} 210 320 0 1 {name=l_XMODES_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 340 0 1 {name=l_XMODES_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 360 0 1 {name=l_XMODES_NWS sig_type=std_logic lab=NWS}
C {lab_pin.sym} 210 380 0 1 {name=l_XMODES_VG sig_type=std_logic lab=VG}
C {lab_pin.sym} 210 400 0 1 {name=l_XMODES_D2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 210 420 0 1 {name=l_XMODES_G34 sig_type=std_logic lab=G34}
C {lab_pin.sym} 210 440 0 1 {name=l_XMODES_D4 sig_type=std_logic lab=D4}
C {lab_pin.sym} 210 460 0 1 {name=l_XMODES_VX sig_type=std_logic lab=VX}
C {lab_pin.sym} 210 480 0 1 {name=l_XMODES_VR sig_type=std_logic lab=VR}
C {lab_pin.sym} -210 320 0 0 {name=l_XMODES_EN sig_type=std_logic lab=EN}
C {lab_pin.sym} -210 340 0 0 {name=l_XMODES_ENB sig_type=std_logic lab=ENB}
C {lab_pin.sym} -210 360 0 0 {name=l_XMODES_TI sig_type=std_logic lab=TI}
C {lab_pin.sym} -210 380 0 0 {name=l_XMODES_TIB sig_type=std_logic lab=TIB}
C {lab_pin.sym} -210 400 0 0 {name=l_XMODES_T0 sig_type=std_logic lab=T0}
C {lab_pin.sym} -210 420 0 0 {name=l_XMODES_T1B sig_type=std_logic lab=T1B}
C {lab_pin.sym} -210 440 0 0 {name=l_XMODES_SNB sig_type=std_logic lab=SNB}
C {lab_pin.sym} -210 460 0 0 {name=l_XMODES_NL sig_type=std_logic lab=NL}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 80 0 0 {name=p3 lab=VG}
C {ipin.sym} -500 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -500 160 0 0 {name=p5 lab=ENB}
C {ipin.sym} -500 200 0 0 {name=p6 lab=TI}
C {ipin.sym} -500 240 0 0 {name=p7 lab=TIB}
C {ipin.sym} -500 280 0 0 {name=p8 lab=T0}
C {ipin.sym} -500 320 0 0 {name=p9 lab=T1B}
C {ipin.sym} -500 360 0 0 {name=p10 lab=SNB}
C {ipin.sym} -500 400 0 0 {name=p11 lab=NL}
