vo bench: static extraction of sbcs, VG loaded by the largest DC current allowed either way
vdd VDD 0 {vdd}
vss VSS 0 0
xdut VDD VSS VG VX VR G34 sbcs
iload VG VSS 1n
.control
set num_threads=1

* load sinking 1 nA from VG
op
let vo_sink_v = v(VDD) - v(VG)
let vx_vr_mv = (v(VX) - v(VR)) * 1000
let vx_mv = (v(VX) - v(VDD)) * 1000
* the whole loop, (N+1+J+K)*I = 11*I, returns through VDD
let loop_current_na = -i(vdd) / 11 * 1e9
let idd_na = -i(vdd) * 1e9
print vo_sink_v vx_vr_mv vx_mv loop_current_na idd_na

* load sourcing 1 nA into VG
alter iload dc = -1n
op
let vo_source_v = v(VDD) - v(VG)
print vo_source_v
.endc
.end
