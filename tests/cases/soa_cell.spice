* a flat cell as Magic extracts it: two 1.8 V and two g5v0d10v5 devices, inner nets in lower case
.subckt soa_cell VDD VSS NWS A B
X0 VDD gw p0 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X1 xcore_gw A n1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X2 B A NWS NWS sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X3 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
C0 gw VSS 1.2e-15
C1 xcore_gw A 3.4e-16
.ends soa_cell
