* the delay stage DE of the clock at c4ca55a: ENB turns off a 0.42/20 um stack of four pfet or ten nfet levels, loaded by nine capacitor units of each kind and the restoring inverter
.subckt stage ENB DENB VDD VSS
XDESP_1_1 DEX ENB DESP_1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESP_2_1 DESP_1 ENB DESP_2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESP_3_1 DESP_2 ENB DESP_3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESP_4_1 DESP_3 ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_1_1 DEX ENB DESN_1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_2_1 DESN_1 ENB DESN_2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_3_1 DESN_2 ENB DESN_3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_4_1 DESN_3 ENB DESN_4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_5_1 DESN_4 ENB DESN_5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_6_1 DESN_5 ENB DESN_6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_7_1 DESN_6 ENB DESN_7 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_8_1 DESN_7 ENB DESN_8 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_9_1 DESN_8 ENB DESN_9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDESN_10_1 DESN_9 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDECN_1_1 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_2 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_3 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_4 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_5 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_6 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_7 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_8 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECN_1_9 VSS DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_1 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_2 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_3 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_4 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_5 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_6 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_7 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_8 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDECP_1_9 VDD DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDERP_1_1 DENB DEX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDERN_1_1 DENB DEX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
.ends stage
