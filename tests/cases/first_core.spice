* the first sbcs core, cells/sbcs.spice at commit b448f3c, with the sensor sources and bulks on NWS in place of VDD and the M2 and M4 drains on D2 and D4
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
XM1_1_1 VX VG NWS NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
XM2_1_1 D2 VG VX NWS sky130_fd_pr__pfet_g5v0d10v5 W=19.17 L=15.33
XM3_1_1 VR G34 M3_1 NWS sky130_fd_pr__pfet_g5v0d10v5 W=16.45 L=11.4
XM3_2_1 M3_1 G34 NWS NWS sky130_fd_pr__pfet_g5v0d10v5 W=16.45 L=11.4
XM4_1_1 D4 G34 M4_1 NWS sky130_fd_pr__pfet_g5v0d10v5 W=9.78 L=19.18
XM4_2_1 M4_1 G34 VR NWS sky130_fd_pr__pfet_g5v0d10v5 W=9.78 L=19.18
XM5_1_1 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_2 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_3 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_4 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_5 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_6 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_7 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_8 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM5_1_9 GW GW VX VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_1 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_2 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_3 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_4 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_5 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_6 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_7 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_8 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XM6_1_9 P6 GW VR VDD sky130_fd_pr__pfet_01v8 W=23.62 L=2.58
XMC5_1_1 Y5 Y5 GW VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
XMC6_1_1 Y6 Y5 P6 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
XMC7_1_1 Y5 Y6 N7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMC8_1_1 Y6 Y6 GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN2_1_1 VG Y6 N2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_1 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_2 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_3 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_4 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_5 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_6 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_7 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XMCN4_1_8 G34 Y6 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XM7_1_1 N7 GN M7_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM7_2_1 M7_1 GN M7_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM7_3_1 M7_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM8_1_1 GN GN M8_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM8_2_1 M8_1 GN M8_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XM8_3_1 M8_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN2_1_1 N2 GN MN2_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN2_2_1 MN2_1 GN MN2_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN2_3_1 MN2_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_1 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_2 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_3 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_4 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_5 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_6 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_7 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_1_8 N4 GN MN4_1 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_1 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_2 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_3 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_4 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_5 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_6 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_7 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_2_8 MN4_1 GN MN4_2 VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_1 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_2 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_3 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_4 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_5 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_6 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_7 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMN4_3_8 MN4_2 GN VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=17.98
XMS_1_1 GN Y6 MS_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20
XMS_2_1 MS_1 Y6 G34 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20
.ends sbcs
