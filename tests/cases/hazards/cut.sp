clocked hazards of sbcs and modes, the clock's outputs from pwl sources, POL = POLARITY
.lib MODELS CORNER
.temp TEMPERATURE
.include CELLS/sbcs.spice
.include CELLS/modes.spice
vdd VDD 0 pwl(0 0 10u SUPPLY)
vss VSS 0 0
* power-up into extraction; CLK falls at 250 us and rises at 400 us, gaps of 5 us, breaks of 0.2 us
ven EN 0 pwl(0 0 10u SUPPLY 250u SUPPLY 250.05u 0 EN_BACK 0 EN_BACK_EDGE SUPPLY)
venb ENB 0 pwl(0 0 10u 0 250u 0 250.05u SUPPLY EN_BACK SUPPLY EN_BACK_EDGE 0)
vti TI 0 pwl(0 0 255u 0 255.05u SUPPLY TI_BACK SUPPLY TI_BACK_EDGE 0)
vtib TIB 0 pwl(0 0 10u SUPPLY 255u SUPPLY 255.05u 0 TI_BACK 0 TI_BACK_EDGE SUPPLY)
vt0 T0 0 pwl(0 0 255u 0 255.05u HOLD0 TI_BACK HOLD0 TI_BACK_EDGE 0)
vt1b T1B 0 pwl(0 0 10u SUPPLY 255u SUPPLY 255.05u HOLD1 TI_BACK HOLD1 TI_BACK_EDGE SUPPLY)
vsnb SNB 0 pwl(0 0 260u 0 260.05u WELL 400.2u WELL 400.25u 0)
vnl NL 0 pwl(0 0 260.2u 0 260.25u WELL 400u WELL 400.05u 0)
xcore VDD VSS NWS VG D2 G34 D4 VX VR EN ENB sbcs
xmodes VDD VSS NWS VG D2 G34 D4 VX VR EN ENB TI TIB T0 T1B SNB NL modes
iload VG VSS dc 1n
.option method=gear
.control
set num_threads=1
save v(vdd) v(vg) v(g34) v(nws) v(xcore.m3_1) v(xcore.m4_1) v(xcore.n2) v(xcore.n4) v(xcore.n7) v(xcore.n8) v(xcore.mbn_1) v(xcore.mbn_2) v(xcore.mbn_3) v(xcore.mbn_4) v(xcore.m7_1) v(xcore.m7_2) v(xcore.m8_1) v(xcore.m8_2) v(xcore.mn2_1) v(xcore.mn2_2) v(xcore.mn4_1) v(xcore.mn4_2)
tran 0.1u 500u 0 2u uic
write hazards.raw
quit
.endc
.end
