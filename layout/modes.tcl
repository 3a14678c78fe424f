source layout/lib.tcl
guard [info script]

start modes
read_netlist build/views/cells/modes.spice
gather {}

# one low row, pins on top toward the core above it in vth_extractor
# The row's order sets its tracks' order. VX, VR, D4 and D2 float in the gaps around TI, so their tracks
# lie between quiet nets, away from TIB, T1B and SG1G, which rise at TI's fall.
set order {STVXN STVRN STD4N STD2N SG0G12 SG0G34 SD2N SD4N SNL SG1CN STVXP STVRP STD4P STD2P SN SD2P SD4P
    SG1G12 SG1G34 SG1CP}
set row [concat {*}[lmap group $order {members $group}]]
draw [list $row] top
label_ports

finish
