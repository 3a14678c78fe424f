v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core} -120 -160 0 0 0.6 0.6 {}
T {mode switches} -120 240 0 0 0.6 0.6 {}
T {clock} -120 640 0 0 0.6 0.6 {}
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
N 150 710 210 710 {}
N 150 730 210 730 {}
N -210 710 -150 710 {}
N -210 730 -150 730 {}
N 150 750 210 750 {}
N 150 770 210 770 {}
N 150 790 210 790 {}
N 150 810 210 810 {}
N 150 830 210 830 {}
N 150 850 210 850 {}
N 150 870 210 870 {}
N 150 890 210 890 {}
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
C {clock.sym} 0 800 0 0 {name=XCLOCK}
C {lab_pin.sym} 210 710 0 1 {name=l_XCLOCK_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 730 0 1 {name=l_XCLOCK_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 710 0 0 {name=l_XCLOCK_CLK sig_type=std_logic lab=CLK}
C {lab_pin.sym} -210 730 0 0 {name=l_XCLOCK_POL sig_type=std_logic lab=POL}
C {lab_pin.sym} 210 750 0 1 {name=l_XCLOCK_EN sig_type=std_logic lab=EN}
C {lab_pin.sym} 210 770 0 1 {name=l_XCLOCK_ENB sig_type=std_logic lab=ENB}
C {lab_pin.sym} 210 790 0 1 {name=l_XCLOCK_TI sig_type=std_logic lab=TI}
C {lab_pin.sym} 210 810 0 1 {name=l_XCLOCK_TIB sig_type=std_logic lab=TIB}
C {lab_pin.sym} 210 830 0 1 {name=l_XCLOCK_T0 sig_type=std_logic lab=T0}
C {lab_pin.sym} 210 850 0 1 {name=l_XCLOCK_T1B sig_type=std_logic lab=T1B}
C {lab_pin.sym} 210 870 0 1 {name=l_XCLOCK_SNB sig_type=std_logic lab=SNB}
C {lab_pin.sym} 210 890 0 1 {name=l_XCLOCK_NL sig_type=std_logic lab=NL}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -500 120 0 0 {name=p4 lab=POL}
C {iopin.sym} -500 160 0 0 {name=p5 lab=VG}
