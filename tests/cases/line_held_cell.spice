* a cell in sbcs's place whose VO follows VDD only while a switch with hysteresis is closed
* sense = 1 closes it above 3.555 V and opens it below 3.055 V, sense = -1 the other way round,
* so the two dc sweeps of the line bench see different spreads; the loop current is 40 nA
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
bsense control VSS v = {sense} * v(VDD, VSS)
shold closed one control VSS held
vone one VSS dc 1
rpull closed VSS 1k
bvo NWS VG v = 1.2 + 0.02 * v(closed) * (v(VDD) - 3.3)
inws NWS VSS dc 440n
rvx VX VSS 1meg
rvr VR VSS 1meg
rg34 G34 VSS 1meg
.model held sw vt={sense * 3.305} vh=0.25 ron=1e-6 roff=1e15
.ends sbcs
