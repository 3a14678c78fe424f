line bench: VO of sbcs over VDD 3.0 to 3.6 V and back, 1 nA sink at VG
vdd VDD 0 dc {vdd}
vss VSS 0 0
vnws VDD NWS 0
xdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs
iload VG VSS dc 1n

.control
set num_threads=1
set numdgt=12

op
let loop_static = (i(vnws) - 1e-9) / 11
print loop_static

* up, then down from where the up sweep ends
dc vdd 3.0 3.6 0.01
let vo_up = v(VDD) - v(VG)
let vo_3v3 = vo_up[30]
let spread_up_pct = (vecmax(vo_up) - vecmin(vo_up)) / vo_3v3 * 100
let vdd_3v3 = v(VDD)[30]
print vo_3v3 vdd_3v3 spread_up_pct
dc vdd 3.6 3.0 -0.01
let vo_down = v(VDD) - v(VG)
let spread_down_pct = (vecmax(vo_down) - vecmin(vo_down)) / vo_down[30] * 100
print spread_down_pct
let vo_line_pct = max(spread_down_pct, dc1.spread_up_pct)
print vo_line_pct
.endc
.end
