dVO/dI of a unit ac current added to each device of sbcs in turn, at the .op of the noise bench
* setup.spice: the kit's .lib at tt, .temp 27, ac_<device> = 0 and the cell with a source iadd_<device> of ac {ac_<device>} across each device
.include setup.spice
vdd VDD 0 dc 3.3
vss VSS 0 0
vnws VDD NWS 0
xdut VDD VSS NWS VG VG G34 G34 VX VR VDD VSS sbcs
iload VG VSS dc 1n
.control
set num_threads=1
set numdgt=12
foreach name m1 m2 m3 m4 m5 m6 m7 m8 mn2 mn4
  alterparam ac_$name = 1
  reset
  ac lin 1 1 1
  let gain_$name = real(v(VDD) - v(VG))
  print gain_$name
  alterparam ac_$name = 0
end
.endc
.end
