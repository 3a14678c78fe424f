sbcs output noise of VO = V(VDD) - V(VG) from 1 Hz to 1 kHz, extraction mode
vdd VDD 0 dc {vdd} ac 1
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

* sqrnoise keeps every density in V^2/Hz with its sign, because the kit gives a fully-on short
* nfet_g5v0d10v5 negative thermal noise
set sqrnoise
noise v(VDD,VG) vdd dec 20 1 1k 1
setplot noise1

* least and mean of every vector of the plot, as vecmin can step over a NaN and a mean cannot
compose least_each values vecmin(all)
compose mean_each values mean(all)
let least_density = vecmin(least_each)
let nan_densities = vecmax(mean_each ne mean_each)
print least_density nan_densities
if least_density < 0
  echo Error: a device noise density at VO is negative: least $&least_density V^2/Hz
end
if nan_densities > 0
  echo Error: a device noise density at VO is NaN
end

setplot noise2
let vo_noise_uvrms = sqrt(onoise_total) * 1e6
print vo_noise_uvrms
.endc
.end
