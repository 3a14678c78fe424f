diode-connected pfet_g5v0d10v5 W=10 L=10 at if = 0.3 and if = 10, tt, 27 C
* setup.spice: the kit's .lib and .param i_low, i_high (if*ISH*W/L from the tool's ISH)
.include setup.spice
.temp 27
.option abstol=1e-16 reltol=1e-6
vnws nws 0 3.3
xlow glow glow nws nws sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
ilow glow 0 {i_low}
xhigh ghigh ghigh nws nws sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
ihigh ghigh 0 {i_high}
.control
set num_threads=1
op
let vsg_low = v(nws) - v(glow)
let vsg_high = v(nws) - v(ghigh)
let vsg_step_mv = (vsg_high - vsg_low) * 1000
print vsg_low vsg_high vsg_step_mv
quit
.endc
.end
