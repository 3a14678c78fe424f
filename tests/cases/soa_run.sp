soa case: the devices of soa_cell over a planted 3 ms run, two peaks on xcore_gw and on B
* setup.spice: the kit's .lib, .include of soa_cell.spice, the sources vcore and vb and a .control block
.include setup.spice

vdd vdd 0 dc 3.6
vss vss 0 dc 0
vnws nws 0 dc 3.3
va a 0 dc 1.0
xdut vdd vss nws a b soa_cell

* inner nets, held from the top level by their flattened names
vgw xdut.gw 0 dc 2.0
vp0 xdut.p0 0 dc 3.0
vn1 xdut.n1 0 dc 0.05
.end
