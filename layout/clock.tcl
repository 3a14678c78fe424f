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

# both polarities of the named gates, in netlist order
proc gates {names} {
    lsearch -all -inline -regexp $::items "^([join $names |])\[PN\]\[0-9\]*_"
}

# Every row is held to about five stack levels (116 um), the length of half
# a gap stage's nmos stack, so that no single row sets the cell width.

# logic, with the break pmos and restoring nmos that fit
set first [concat [gates {IC GT IT G0 G1}] [groups {BNSP BNRP DERN DTRN}]]
set second [concat [gates {ICB GE IDT IE GS IS GN IN}] [groups {BSSP}]]
set rows {}
foreach part [list $first $second] {
    lappend rows [polarity P $part] [polarity N $part]
}

# caps
lappend rows [groups {DECP DTCP}] [groups {DECN DTCN}]
lappend rows [groups {DSCP BNCP BSCP BSRP}] [groups {DSCN BNCN BSCN DSRN}]

# gap stages, nmos stacks in two halves
foreach stage {DE DT DS} {
    lappend rows [groups "${stage}SP ${stage}RP"] [lrange [members ${stage}SN] 0 4]
}
foreach stage {DE DT DS} {
    lappend rows [lrange [members ${stage}SN] 5 end]
}

# break stages
lappend rows [groups {BNSN BNRN}] [groups {BSSN BSRN}]

draw $rows bottom
label_ports

finish
