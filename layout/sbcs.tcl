source layout/lib.tcl
guard [info script]

start sbcs
read_netlist build/views/cells/sbcs.spice
gather {M5 M6}

# sensors fill the top row, in their own well apart from VDD's
set sensors [concat {*}[lmap group {M1 M2 M3 M4} {members $group}]]
set keys [lsort -unique [lmap id $sensors {well_key $id}]]
if {[llength $keys] != 1 || ![string match P*:NWS $keys]} {
    fail "sensors need the one well NWS, found $keys"
}

# wilson pair interleaved about one bias mirror unit
set pair [abba [members M5] [members M6] [members MPB]]

set rest [by_well [without $items [concat $sensors $pair]]]
set rows [concat [list $sensors $pair] [pack $rest]]
draw $rows bottom
label_ports
label_probes {Y5 Y6 GW VBN SG N7 N8 S5 S6}
say [format "M5 and M6 centroids %.3f and %.3f um from the row's left end" \
    [centroid [members M5]] [centroid [members M6]]]

finish
