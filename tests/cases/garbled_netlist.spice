.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
XM1_1_1 VX VG NWS NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17u L=
XM2_1_1 D2 VG VX NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
.ends sbcs
