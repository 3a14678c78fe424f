* a cell in sbcs's place whose only noise at VO is the thermal noise of 1 Mohm; the loop current is 40 nA
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
rvo NWS VG 1meg
inws NWS VSS dc 440n
rvx VX VSS 1meg
rvr VR VSS 1meg
rg34 G34 VSS 1meg
.ends sbcs
