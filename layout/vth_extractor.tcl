source layout/lib.tcl
guard [info script]

start vth_extractor
read_netlist build/views/cells/vth_extractor.spice

# core and clock pins face down, the mode switches' face up
stack XCORE XMODES XCLOCK
label_ports
label_probes {NWS VX VR G34 D2 D4 EN TI}

finish
