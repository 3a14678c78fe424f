source layout/lib.tcl
guard [info script]

start modes
read_netlist build/views/cells/modes.spice
gather {}

# one low row, pins on top toward the core above it in vth_extractor
draw [list [by_well $items]] top
label_ports

finish
