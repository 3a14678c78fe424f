* small_extracted.spice without the sensor X13 (M4 level 2)
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
X0 mn4_1 y6 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X1 mn4_1 y6 n4 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X2 NWS G34 m3_1 NWS sky130_fd_pr__pfet_g5v0d10v5 ad=4.7705 pd=33.48 as=4.7705 ps=33.48 w=16.45 l=11.4
X3 VX VG NWS NWS sky130_fd_pr__pfet_g5v0d10v5 ad=5.5593 pd=38.92 as=5.5593 ps=38.92 w=19.17 l=15.33
X4 n4 y6 mn4_1 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.36 l=17.98
X5 VSS y6 mn4_1 VSS sky130_fd_pr__nfet_01v8 ad=0.4843 pd=3.63 as=0.4843 ps=3.63 w=3.34 l=17.98
X6 m7_1 y6 n7 VSS sky130_fd_pr__nfet_01v8 ad=0.9686 pd=7.26 as=0.9686 ps=7.26 w=3.34 l=17.98
X7 VX gw gw VDD sky130_fd_pr__pfet_01v8 ad=3.4249 pd=23.91 as=3.4249 ps=23.91 w=23.62 l=2.58
X8 VR G34 m3_1 NWS sky130_fd_pr__pfet_g5v0d10v5 ad=4.7705 pd=33.48 as=4.7705 ps=33.48 w=16.45 l=11.4
X9 gw gw VX VDD sky130_fd_pr__pfet_01v8 ad=3.4249 pd=23.91 as=3.4249 ps=23.91 w=23.62 l=2.58
X10 VX VG D2 NWS sky130_fd_pr__pfet_g5v0d10v5 ad=5.5593 pd=38.92 as=5.5593 ps=38.92 w=19.17 l=15.33
X11 y5 vbn n7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X12 D4 G34 m4_1 NWS sky130_fd_pr__pfet_g5v0d10v5 ad=2.8362 pd=20.14 as=2.8362 ps=20.14 w=9.78 l=19.18
X14 VSS y6 m7_1 VSS sky130_fd_pr__nfet_01v8 ad=0.9686 pd=7.26 as=0.9686 ps=7.26 w=3.34 l=17.98
Cw0 G34 VDD 2.38078e-14
Cw1 G34 VG 2.28844e-15
C2 n4 VSS 1.1e-15
.ends sbcs
