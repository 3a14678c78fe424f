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

# Every row is held to about five long levels (116 um), the length of half
# a gap stage's nmos chain, so that no single row sets the cell width.

# logic with the stage buffers, and the break chains and restoring
# devices that fit. EN's driver follows ENB's, so that the trunk of DTIB
# lies between those of ENB and EN; side by side, ENB's edge lifted EN
# 0.2 V over VDD in the extracted cell.
set first [concat [gates {IC GT IT G0 G1}] [groups {BNSP BNLP BNRP DERN DTRN DEBP DEBN DTBP DTBN}]]
set second [concat [gates GE] [gates IE] [gates {ICB IDT GS IS GN IN}] \
    [groups {BSSP BSLP DSBP DSBN BNBP BNBN BSBP BSBN}]]
set rows {}
foreach part [list $first $second] {
    lappend rows [polarity P $part] [polarity N $part]
}

# caps
lappend rows [groups {DECP DTCP}] [groups {DECN DTCN}]
lappend rows [groups {DSCP BNCP BSCP BSRP}] [groups {DSCN BNCN BSCN DSRN INC}]

# gap stages, each switch beside its chain, nmos chains in two halves
foreach stage {DE DT DS} {
    lappend rows [groups "${stage}SP ${stage}LP ${stage}RP"] \
        [concat [members ${stage}SN] [lrange [members ${stage}LN] 0 4]]
}
foreach stage {DE DT DS} {
    lappend rows [lrange [members ${stage}LN] 5 end]
}

# break stages
lappend rows [groups {BNSN BNLN BNRN}] [groups {BSSN BSLN BSRN}]

draw $rows bottom
label_ports

finish
