Wilson pair M5 and M6 with the source currents forced, VX held 40 mV below the bulk, tt, 27 C
* setup.spice: the kit's .lib, .param i_loop and k_ratio, and the M5 and M6 lines with both drains on GW
.include setup.spice
.temp 27
.option abstol=1e-16 reltol=1e-6
vdd VDD 0 3.3
vgw GW 0 2.5
i5 VDD VX {i_loop}
i6 VDD VR {k_ratio * i_loop}
.control
set num_threads=1
dc vgw 2.2 3.25 0.002
let below = v(VDD) - v(VX)
let pair_offset = v(VX) - v(VR)
meas dc gw_v when below=0.04
meas dc wilson_offset_v find pair_offset at=gw_v
quit
.endc
.end
