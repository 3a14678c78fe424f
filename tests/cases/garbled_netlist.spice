.subckt sbcs VDD VSS VG VX VR G34
XM1_1_1 VX VG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.17u L=
XM2_1_1 VG VG VX VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
.ends sbcs
