* a cell in sbcs's place whose diode has a NaN flicker density: kf = 0 over pow(f, ef) = 0 above 1 Hz
.subckt sbcs VDD VSS NWS VG D2 G34 D4 VX VR EN ENB
rload NWS VG 100k
mnan VG VG VSS VSS nan_density w=10 l=1
rvx VX VSS 1meg
rvr VR VSS 1meg
rg34 G34 VSS 1meg
.model nan_density nmos level=54 version=4.5 fnoimod=0 kf=0 ef=-400
.ends sbcs
