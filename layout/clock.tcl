source layout/lib.tcl
guard [info script]

start clock
read_netlist build/views/cells/clock.spice
gather {}

proc groups {names} {
    concat {*}[lmap group $names {members $group}]
}

proc polarity {kind ids} {
    lmap id $ids {expr {[string match $kind* [well_key $id]] ? $id : [continue]}}
}

# each stage's stack and restoring inverter share a row, pmos over nmos
set rows {}
foreach stage {DE DT DS} {
    lappend rows [groups "${stage}SP ${stage}RP"] [groups "${stage}SN ${stage}RN"]
}

# gates and inverters beside the short stacks, output gates beside the caps
set outputs [groups {G0P1 G0P2 G1P1 G1P2 G0N1 G0N2 G1N1 G1N2}]
set short [groups {BNSP BNRP BSSP BSRP BNSN BNRN BSSN BSRN}]
set caps [groups {DECP DTCP DSCP BNCP BSCP DECN DTCN DSCN BNCN BSCN}]
set logic [without $items [concat {*}$rows $outputs $short $caps]]
foreach part [list [concat $short $logic] [concat $caps $outputs]] {
    lappend rows [polarity P $part] [polarity N $part]
}

draw $rows bottom
label_ports

finish
