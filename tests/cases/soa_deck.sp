soa case: the devices of soa_cell held at known terminal voltages
* setup.spice: the kit's .lib, .include of soa_cell.spice and a .control block with the probe lines
.include setup.spice

* ports, through outer nodes named apart from them
vsupply supply 0 dc 3.6
vground ground 0 dc 0
vwell well 0 dc 3.3
va a_in 0 dc 1.0
vb b_in 0 dc 3.61
xdut supply ground well a_in b_in soa_cell

* inner nets, held from the top level by their flattened names
vgw xdut.gw 0 dc 2.0
vp0 xdut.p0 0 dc 3.0
vcore xdut.xcore_gw 0 dc 1.96
vn1 xdut.n1 0 dc 0.05
.end
