* small_extracted.spice without its sensors
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
X0 mn4_1 y6 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X1 mn4_1 y6 n4 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X4 n4 y6 mn4_1 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.36 l=17.98
X5 VSS y6 mn4_1 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X6 m7_1 y6 n7 VSS sky130_fd_pr__nfet_01v8 ad=0.9686 pd=7.26 as=0.9686 ps=7.26 w=3.34 l=17.98
X7 VX gw gw VDD sky130_fd_pr__pfet_01v8 ad=3.4249 pd=23.91 as=3.4249 ps=23.91 w=23.62 l=2.58
X9 gw gw VX VDD sky130_fd_pr__pfet_01v8 ad=3.4249 pd=23.91 as=3.4249 ps=23.91 w=23.62 l=2.58
X11 y5 vbn n7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X14 VSS y6 m7_1 VSS sky130_fd_pr__nfet_01v8 ad=0.9686 pd=7.26 as=0.9686 ps=7.26 w=3.34 l=17.98
Cw0 G34 VDD 2.38078e-14
Cw1 G34 VG 2.28844e-15
C2 n4 VSS 1.1e-15
.ends sbcs
