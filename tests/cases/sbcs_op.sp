sbcs as drawn, .op with NWS, D2, D4 and EN tied as in the extraction mode
* setup.spice: the kit's .lib, .include of the cell, .temp, .param vdd_v and .csparam dose (added to each sensor's delvto)
.include setup.spice
.option abstol=1e-15 reltol=1e-6
vdd VDD 0 {vdd_v}
vss VSS 0 0
vnws VDD NWS 0
xdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs
.control
set num_threads=1
set numdgt=8

* sensors
let own = @m.xdut.xm1_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm1_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
let own = @m.xdut.xm2_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm2_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
let own = @m.xdut.xm3_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm3_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
let own = @m.xdut.xm3_2_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm3_2_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
let own = @m.xdut.xm4_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm4_1_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
let own = @m.xdut.xm4_2_1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xm4_2_1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = own + dose
op

* the whole loop, (N+1+J+K)*I = 11*I, returns through NWS
let loop_current_na = i(vnws) / 11 * 1e9
let vo_v = v(VDD) - v(VG)
let vx_mv = (v(VX) - v(NWS)) * 1000
let vx_vr_mv = (v(VX) - v(VR)) * 1000
print loop_current_na vo_v vx_mv vx_vr_mv

* top device of each cascode and mirror group
let hr_m5 = (abs(@m.xdut.xm5_1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5_1_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let hr_m6 = (abs(@m.xdut.xm6_1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6_1_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let hr_mc5 = (abs(@m.xdut.xmc5_1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmc5_1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
let hr_mc6 = (abs(@m.xdut.xmc6_1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmc6_1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
let hr_mc7 = (abs(@m.xdut.xmc7_1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmc7_1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1000
let hr_mc8 = (abs(@m.xdut.xmc8_1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmc8_1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1000
let hr_mcn2 = (abs(@m.xdut.xmcn2_1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmcn2_1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1000
let hr_mcn4 = (abs(@m.xdut.xmcn4_1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmcn4_1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1000
let hr_m7 = (abs(@m.xdut.xm7_1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7_1_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let hr_m8 = (abs(@m.xdut.xm8_1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8_1_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let hr_mn2 = (abs(@m.xdut.xmn2_1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn2_1_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let hr_mn4 = (abs(@m.xdut.xmn4_1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn4_1_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let hr_mpb = (abs(@m.xdut.xmpb_1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb_1_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let hr_mcpb = (abs(@m.xdut.xmcpb_1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmcpb_1_1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
let hr_mbn = (abs(@m.xdut.xmbn_1_1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmbn_1_1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])) * 1000
print hr_m5 hr_m6 hr_mc5 hr_mc6 hr_mc7 hr_mc8 hr_mcn2 hr_mcn4 hr_m7 hr_m8 hr_mn2 hr_mn4 hr_mpb hr_mcpb hr_mbn

* start-up sources in the live state
let i_startup_live_fa = (abs(@m.xdut.xms_1_1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xms2_1_1.msky130_fd_pr__pfet_g5v0d10v5[id])) * 1e15
let vsg_startup_mv = (v(VDD) - v(xdut.SG)) * 1000
print i_startup_live_fa vsg_startup_mv
quit
.endc
.end
