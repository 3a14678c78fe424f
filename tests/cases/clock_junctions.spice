* deliberate test case: a cell with the clock's ports whose pfet drains on EN and whose nfets drain on TI and TIB, for the clock bench's junction lines
.subckt clock VDD VSS CLK POL EN ENB TI TIB T0 T1B SNB NL
XP EN CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XN TI CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XT TIB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends clock
