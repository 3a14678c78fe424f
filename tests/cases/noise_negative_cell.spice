* a cell in sbcs's place whose fully-on short nfet_g5v0d10v5 has negative thermal noise at VG
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
rload NWS VG 1meg
xon VG EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
rvx VX VSS 1meg
rvr VR VSS 1meg
rg34 G34 VSS 1meg
.ends sbcs
