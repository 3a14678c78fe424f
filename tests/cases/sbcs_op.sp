sbcs as drawn, .op at tt, 27 C, 3.3 V
* setup.spice: the kit's .lib and .include of cells/sbcs.spice
.include setup.spice
.temp 27
.option abstol=1e-15 reltol=1e-6
vdd VDD 0 3.3
vss VSS 0 0
xdut VDD VSS VG VX VR G34 sbcs
.control
set num_threads=1
op
* the whole loop, (N+1+J+K)*I = 11*I, returns through VDD
let loop_current_na = -i(vdd) / 11 * 1e9
let vo_v = v(VDD) - v(VG)
let vx_mv = (v(VX) - v(VDD)) * 1000
let vx_vr_mv = (v(VX) - v(VR)) * 1000
print loop_current_na vo_v vx_mv vx_vr_mv
quit
.endc
.end
