* a cut-down sbcs in the form that gable-bias writes, for the netlist tests
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
XM1_1_1 VX VG NWS NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
XM2_1_1 D2 VG VX NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
XM3_1_1 VR G34 M3_1 NWS sky130_fd_pr__pfet_g5v0d10v5 W=16.45 L=11.4
XM3_2_1 M3_1 G34 NWS NWS sky130_fd_pr__pfet_g5v0d10v5 W=16.45 L=11.4
XM4_1_1 D4 G34 M4_1 NWS sky130_fd_pr__pfet_g5v0d10v5 W=9.78 L=19.18
XM4_2_1 M4_1 G34 VR NWS sky130_fd_pr__pfet_g5v0d10v5 W=9.78 L=19.18
XM5_1_1 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_2 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XMC7_1_1 Y5 VBN N7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XM7_1_1 N7 Y6 M7_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM7_2_1 M7_1 Y6 VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_1 N4 Y6 MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_2 N4 Y6 MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_1 MN4_1 Y6 VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_2 MN4_1 Y6 VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
.ends
