* cells that the soa bench must refuse
.subckt thick_only VDD VSS NWS A B
X0 B A NWS NWS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
X1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends thick_only

.subckt cut_line VDD VSS NWS A B
X0 VDD gw p0 VDD sky130_fd_pr__pfet_01v8 w=2
X1 B A NWS NWS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends cut_line

.subckt unknown_model VDD VSS NWS A B
X0 VDD gw p0 VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X1 B A NWS NWS sky130_fd_pr__pfet_g5v0d10v5x w=2 l=1
.ends unknown_model

.subckt no_devices VDD VSS NWS A B
C0 A VSS 1e-15
.ends no_devices
