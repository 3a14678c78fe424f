v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {well switch} -100 -150 0 0 0.6 0.6 {}
T {SN} -60 -100 0 0 0.45 0.45 {}
T {SNL} 320 -100 0 0 0.45 0.45 {}
T {diode switches, extraction} -100 220 0 0 0.6 0.6 {}
T {SD2N} -60 270 0 0 0.45 0.45 {}
T {SD2P} 320 270 0 0 0.45 0.45 {}
T {SD4N} 700 270 0 0 0.45 0.45 {}
T {SD4P} 1080 270 0 0 0.45 0.45 {}
T {ties to the well, irradiation} -100 590 0 0 0.6 0.6 {}
T {STVXN} -60 640 0 0 0.45 0.45 {}
T {STVXP} 320 640 0 0 0.45 0.45 {}
T {STVRN} 700 640 0 0 0.45 0.45 {}
T {STVRP} 1080 640 0 0 0.45 0.45 {}
T {STD2N} 1460 640 0 0 0.45 0.45 {}
T {STD2P} 1840 640 0 0 0.45 0.45 {}
T {STD4N} 2220 640 0 0 0.45 0.45 {}
T {STD4P} 2600 640 0 0 0.45 0.45 {}
T {gate ties, irradiation} -100 960 0 0 0.6 0.6 {}
T {SG0G12} -60 1010 0 0 0.45 0.45 {}
T {SG0G34} 700 1010 0 0 0.45 0.45 {}
T {W and L of every device are set by gable-bias netlist} -460 -150 0 0 0.4 0.4 {}
T {gate holds to VDD, irradiation with POL = 1} -100 1330 0 0 0.6 0.6 {}
T {SG1G12} -60 1380 0 0 0.45 0.45 {}
T {SG1G34} 1160 1380 0 0 0.45 0.45 {}
T {gate chain of SG1, always on} -100 1700 0 0 0.6 0.6 {}
T {SG1CN} -60 1750 0 0 0.45 0.45 {}
T {SG1CP} 320 1750 0 0 0.45 0.45 {}
N -60 0 -20 0 {}
N 20 -60 20 -30 {}
N 20 30 20 60 {}
N 20 0 140 0 {}
N 320 0 360 0 {}
N 400 -60 400 -30 {}
N 400 30 400 60 {}
N 400 0 520 0 {}
N -60 370 -20 370 {}
N 20 310 20 340 {}
N 20 400 20 430 {}
N 20 370 140 370 {}
N 320 370 360 370 {}
N 400 310 400 340 {}
N 400 400 400 430 {}
N 400 370 520 370 {}
N 700 370 740 370 {}
N 780 310 780 340 {}
N 780 400 780 430 {}
N 780 370 900 370 {}
N 1080 370 1120 370 {}
N 1160 310 1160 340 {}
N 1160 400 1160 430 {}
N 1160 370 1280 370 {}
N -60 740 -20 740 {}
N 20 680 20 710 {}
N 20 770 20 800 {}
N 20 740 140 740 {}
N 320 740 360 740 {}
N 400 680 400 710 {}
N 400 770 400 800 {}
N 400 740 520 740 {}
N 700 740 740 740 {}
N 780 680 780 710 {}
N 780 770 780 800 {}
N 780 740 900 740 {}
N 1080 740 1120 740 {}
N 1160 680 1160 710 {}
N 1160 770 1160 800 {}
N 1160 740 1280 740 {}
N 1460 740 1500 740 {}
N 1540 680 1540 710 {}
N 1540 770 1540 800 {}
N 1540 740 1660 740 {}
N 1840 740 1880 740 {}
N 1920 680 1920 710 {}
N 1920 770 1920 800 {}
N 1920 740 2040 740 {}
N 2220 740 2260 740 {}
N 2300 680 2300 710 {}
N 2300 770 2300 800 {}
N 2300 740 2420 740 {}
N 2600 740 2640 740 {}
N 2680 680 2680 710 {}
N 2680 770 2680 800 {}
N 2680 740 2800 740 {}
N -60 1110 -20 1110 {}
N 20 1050 20 1080 {}
N 20 1140 20 1170 {}
N 20 1110 140 1110 {}
N 700 1110 740 1110 {}
N 780 1050 780 1080 {}
N 780 1140 780 1170 {}
N 780 1110 900 1110 {}
N -60 1480 -20 1480 {}
N 20 1420 20 1450 {}
N 20 1510 20 1540 {}
N 20 1480 140 1480 {}
N 220 1480 260 1480 {}
N 300 1420 300 1450 {}
N 300 1510 300 1540 {}
N 300 1480 420 1480 {}
N 500 1480 540 1480 {}
N 580 1420 580 1450 {}
N 580 1510 580 1540 {}
N 580 1480 700 1480 {}
N 780 1480 820 1480 {}
N 860 1420 860 1450 {}
N 860 1510 860 1540 {}
N 860 1480 980 1480 {}
N 1160 1480 1200 1480 {}
N 1240 1420 1240 1450 {}
N 1240 1510 1240 1540 {}
N 1240 1480 1360 1480 {}
N 1440 1480 1480 1480 {}
N 1520 1420 1520 1450 {}
N 1520 1510 1520 1540 {}
N 1520 1480 1640 1480 {}
N 1720 1480 1760 1480 {}
N 1800 1420 1800 1450 {}
N 1800 1510 1800 1540 {}
N 1800 1480 1920 1480 {}
N 2000 1480 2040 1480 {}
N 2080 1420 2080 1450 {}
N 2080 1510 2080 1540 {}
N 2080 1480 2200 1480 {}
N 2280 1480 2320 1480 {}
N 2360 1420 2360 1450 {}
N 2360 1510 2360 1540 {}
N 2360 1480 2480 1480 {}
N -60 1850 -20 1850 {}
N 20 1790 20 1820 {}
N 20 1880 20 1910 {}
N 20 1850 140 1850 {}
N -60 2000 -20 2000 {}
N 20 1940 20 1970 {}
N 20 2030 20 2060 {}
N 20 2000 140 2000 {}
N 320 1850 360 1850 {}
N 400 1790 400 1820 {}
N 400 1880 400 1910 {}
N 400 1850 520 1850 {}
N 320 2000 360 2000 {}
N 400 1940 400 1970 {}
N 400 2030 400 2060 {}
N 400 2000 520 2000 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=SN_1_1 W=13.58 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 0 0 0 {name=l_SN_1_1_g sig_type=std_logic lab=SNB}
C {lab_pin.sym} 20 -60 0 1 {name=l_SN_1_1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l_SN_1_1_d sig_type=std_logic lab=NWS}
C {lab_pin.sym} 140 0 0 1 {name=l_SN_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 0 0 0 {name=SNL_1_1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l_SNL_1_1_g sig_type=std_logic lab=NL}
C {lab_pin.sym} 400 -60 0 1 {name=l_SNL_1_1_d sig_type=std_logic lab=NWS}
C {lab_pin.sym} 400 60 0 1 {name=l_SNL_1_1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l_SNL_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 370 0 0 {name=SD2N_1_1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 370 0 0 {name=l_SD2N_1_1_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 310 0 1 {name=l_SD2N_1_1_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 430 0 1 {name=l_SD2N_1_1_s sig_type=std_logic lab=VG}
C {lab_pin.sym} 140 370 0 1 {name=l_SD2N_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 370 0 0 {name=SD2P_1_1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_SD2P_1_1_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 310 0 1 {name=l_SD2P_1_1_s sig_type=std_logic lab=VG}
C {lab_pin.sym} 400 430 0 1 {name=l_SD2P_1_1_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 370 0 1 {name=l_SD2P_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 370 0 0 {name=SD4N_1_1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l_SD4N_1_1_g sig_type=std_logic lab=EN}
C {lab_pin.sym} 780 310 0 1 {name=l_SD4N_1_1_d sig_type=std_logic lab=D4}
C {lab_pin.sym} 780 430 0 1 {name=l_SD4N_1_1_s sig_type=std_logic lab=G34}
C {lab_pin.sym} 900 370 0 1 {name=l_SD4N_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 370 0 0 {name=SD4P_1_1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l_SD4P_1_1_g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1160 310 0 1 {name=l_SD4P_1_1_s sig_type=std_logic lab=G34}
C {lab_pin.sym} 1160 430 0 1 {name=l_SD4P_1_1_d sig_type=std_logic lab=D4}
C {lab_pin.sym} 1280 370 0 1 {name=l_SD4P_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 740 0 0 {name=STVXN_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 740 0 0 {name=l_STVXN_1_1_g sig_type=std_logic lab=TI}
C {lab_pin.sym} 20 680 0 1 {name=l_STVXN_1_1_d sig_type=std_logic lab=VX}
C {lab_pin.sym} 20 800 0 1 {name=l_STVXN_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 140 740 0 1 {name=l_STVXN_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 740 0 0 {name=STVXP_1_1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 740 0 0 {name=l_STVXP_1_1_g sig_type=std_logic lab=TIB}
C {lab_pin.sym} 400 680 0 1 {name=l_STVXP_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 400 800 0 1 {name=l_STVXP_1_1_d sig_type=std_logic lab=VX}
C {lab_pin.sym} 520 740 0 1 {name=l_STVXP_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 740 0 0 {name=STVRN_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 740 0 0 {name=l_STVRN_1_1_g sig_type=std_logic lab=TI}
C {lab_pin.sym} 780 680 0 1 {name=l_STVRN_1_1_d sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 800 0 1 {name=l_STVRN_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 900 740 0 1 {name=l_STVRN_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 740 0 0 {name=STVRP_1_1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 740 0 0 {name=l_STVRP_1_1_g sig_type=std_logic lab=TIB}
C {lab_pin.sym} 1160 680 0 1 {name=l_STVRP_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 1160 800 0 1 {name=l_STVRP_1_1_d sig_type=std_logic lab=VR}
C {lab_pin.sym} 1280 740 0 1 {name=l_STVRP_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 740 0 0 {name=STD2N_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 740 0 0 {name=l_STD2N_1_1_g sig_type=std_logic lab=TI}
C {lab_pin.sym} 1540 680 0 1 {name=l_STD2N_1_1_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 1540 800 0 1 {name=l_STD2N_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 1660 740 0 1 {name=l_STD2N_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 740 0 0 {name=STD2P_1_1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1840 740 0 0 {name=l_STD2P_1_1_g sig_type=std_logic lab=TIB}
C {lab_pin.sym} 1920 680 0 1 {name=l_STD2P_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 1920 800 0 1 {name=l_STD2P_1_1_d sig_type=std_logic lab=D2}
C {lab_pin.sym} 2040 740 0 1 {name=l_STD2P_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 740 0 0 {name=STD4N_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 740 0 0 {name=l_STD4N_1_1_g sig_type=std_logic lab=TI}
C {lab_pin.sym} 2300 680 0 1 {name=l_STD4N_1_1_d sig_type=std_logic lab=D4}
C {lab_pin.sym} 2300 800 0 1 {name=l_STD4N_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 2420 740 0 1 {name=l_STD4N_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2660 740 0 0 {name=STD4P_1_1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2600 740 0 0 {name=l_STD4P_1_1_g sig_type=std_logic lab=TIB}
C {lab_pin.sym} 2680 680 0 1 {name=l_STD4P_1_1_s sig_type=std_logic lab=NWS}
C {lab_pin.sym} 2680 800 0 1 {name=l_STD4P_1_1_d sig_type=std_logic lab=D4}
C {lab_pin.sym} 2800 740 0 1 {name=l_STD4P_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1110 0 0 {name=SG0G12_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 1110 0 0 {name=l_SG0G12_1_1_g sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 1050 0 1 {name=l_SG0G12_1_1_d sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 1170 0 1 {name=l_SG0G12_1_1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1110 0 1 {name=l_SG0G12_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 1110 0 0 {name=SG0G34_1_1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 1110 0 0 {name=l_SG0G34_1_1_g sig_type=std_logic lab=T0}
C {lab_pin.sym} 780 1050 0 1 {name=l_SG0G34_1_1_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 780 1170 0 1 {name=l_SG0G34_1_1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1110 0 1 {name=l_SG0G34_1_1_b sig_type=std_logic lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=NWS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VG}
C {iopin.sym} -400 160 0 0 {name=p5 lab=D2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=G34}
C {iopin.sym} -400 240 0 0 {name=p7 lab=D4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VX}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VR}
C {ipin.sym} -400 360 0 0 {name=p10 lab=EN}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ENB}
C {ipin.sym} -400 440 0 0 {name=p12 lab=TI}
C {ipin.sym} -400 480 0 0 {name=p13 lab=TIB}
C {ipin.sym} -400 520 0 0 {name=p14 lab=T0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=T1B}
C {ipin.sym} -400 600 0 0 {name=p16 lab=SNB}
C {ipin.sym} -400 640 0 0 {name=p17 lab=NL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1480 0 0 {name=SG1G12_1_1 W=19.33 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 1480 0 0 {name=l_SG1G12_1_1_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 20 1420 0 1 {name=l_SG1G12_1_1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l_SG1G12_1_1_d sig_type=std_logic lab=VG}
C {lab_pin.sym} 140 1480 0 1 {name=l_SG1G12_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 1480 0 0 {name=SG1G12_1_2 W=19.33 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1480 0 0 {name=l_SG1G12_1_2_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 300 1420 0 1 {name=l_SG1G12_1_2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1540 0 1 {name=l_SG1G12_1_2_d sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 1480 0 1 {name=l_SG1G12_1_2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1480 0 0 {name=SG1G12_1_3 W=19.33 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 1480 0 0 {name=l_SG1G12_1_3_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 580 1420 0 1 {name=l_SG1G12_1_3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1540 0 1 {name=l_SG1G12_1_3_d sig_type=std_logic lab=VG}
C {lab_pin.sym} 700 1480 0 1 {name=l_SG1G12_1_3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1480 0 0 {name=SG1G12_1_4 W=19.33 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 1480 0 0 {name=l_SG1G12_1_4_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 860 1420 0 1 {name=l_SG1G12_1_4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1540 0 1 {name=l_SG1G12_1_4_d sig_type=std_logic lab=VG}
C {lab_pin.sym} 980 1480 0 1 {name=l_SG1G12_1_4_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 1480 0 0 {name=SG1G34_1_1 W=19.74 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 1480 0 0 {name=l_SG1G34_1_1_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 1240 1420 0 1 {name=l_SG1G34_1_1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1540 0 1 {name=l_SG1G34_1_1_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 1360 1480 0 1 {name=l_SG1G34_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1480 0 0 {name=SG1G34_1_2 W=19.74 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 1480 0 0 {name=l_SG1G34_1_2_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 1520 1420 0 1 {name=l_SG1G34_1_2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1540 0 1 {name=l_SG1G34_1_2_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 1640 1480 0 1 {name=l_SG1G34_1_2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 1480 0 0 {name=SG1G34_1_3 W=19.74 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1480 0 0 {name=l_SG1G34_1_3_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 1800 1420 0 1 {name=l_SG1G34_1_3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1540 0 1 {name=l_SG1G34_1_3_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 1920 1480 0 1 {name=l_SG1G34_1_3_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 1480 0 0 {name=SG1G34_1_4 W=19.74 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 1480 0 0 {name=l_SG1G34_1_4_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 2080 1420 0 1 {name=l_SG1G34_1_4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1540 0 1 {name=l_SG1G34_1_4_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 2200 1480 0 1 {name=l_SG1G34_1_4_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 1480 0 0 {name=SG1G34_1_5 W=19.74 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 1480 0 0 {name=l_SG1G34_1_5_g sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 2360 1420 0 1 {name=l_SG1G34_1_5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 1540 0 1 {name=l_SG1G34_1_5_d sig_type=std_logic lab=G34}
C {lab_pin.sym} 2480 1480 0 1 {name=l_SG1G34_1_5_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1850 0 0 {name=SG1CN_1_1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 1850 0 0 {name=l_SG1CN_1_1_g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l_SG1CN_1_1_d sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 20 1910 0 1 {name=l_SG1CN_1_1_s sig_type=std_logic lab=SG1CN_1}
C {lab_pin.sym} 140 1850 0 1 {name=l_SG1CN_1_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=SG1CN_2_1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 2000 0 0 {name=l_SG1CN_2_1_g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1940 0 1 {name=l_SG1CN_2_1_d sig_type=std_logic lab=SG1CN_1}
C {lab_pin.sym} 20 2060 0 1 {name=l_SG1CN_2_1_s sig_type=std_logic lab=T1B}
C {lab_pin.sym} 140 2000 0 1 {name=l_SG1CN_2_1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1850 0 0 {name=SG1CP_1_1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1850 0 0 {name=l_SG1CP_1_1_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1790 0 1 {name=l_SG1CP_1_1_s sig_type=std_logic lab=SG1CP_1}
C {lab_pin.sym} 400 1910 0 1 {name=l_SG1CP_1_1_d sig_type=std_logic lab=SG1G}
C {lab_pin.sym} 520 1850 0 1 {name=l_SG1CP_1_1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 2000 0 0 {name=SG1CP_2_1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2000 0 0 {name=l_SG1CP_2_1_g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1940 0 1 {name=l_SG1CP_2_1_s sig_type=std_logic lab=T1B}
C {lab_pin.sym} 400 2060 0 1 {name=l_SG1CP_2_1_d sig_type=std_logic lab=SG1CP_1}
C {lab_pin.sym} 520 2000 0 1 {name=l_SG1CP_2_1_b sig_type=std_logic lab=VDD}
