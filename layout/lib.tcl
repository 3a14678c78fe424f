# router sizes in internal units (5 nm)
set M2W 60      ;# m2 stub, riser and trunk width
set TW 70       ;# m3 track width
set TP 140      ;# track pitch
set HALF 140    ;# gap between the two halves of a channel
set MARG 120    ;# row edge to nearest track
set CHMIN 600   ;# least row-to-row distance across a channel (wells)
set ROWGAP 600  ;# rows back to back
set TRX 400     ;# last device to first trunk
set TRP 140     ;# trunk pitch

# device gaps by well key (internal units)
set GAP_WELL 0      ;# pmos of one well abut, wells merge
set GAP_SUB 200     ;# nmos of one kind
set GAP_APART 600   ;# different wells or oxide, over the 2 um of nwell.8

# Magic goes on after a script error and exits 0, so the cell script is
# sourced again under catch and every error exits non-zero.
proc guard {script} {
    if {[info exists ::guarded]} return
    set ::guarded 1
    if {[catch {uplevel #0 [list source $script]}]} {
        puts stderr "[file tail $script]: $::errorInfo"
        exit 1
    }
    exit 0
}

proc say {text} {
    puts "$::cell.tcl: $text"
}

proc fail {text} {
    puts stderr "$::cell.tcl: $text"
    exit 1
}

proc start {name} {
    global cell out
    set cell $name
    set out build/layout
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    file mkdir $out
    addpath $out
    snap internal
}

# a spice number, "" if none
proc num {v} {
    set re {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgFPNUMKG])?}
    if {![regexp $re $v -> x sfx]} {return ""}
    set mult {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    return [expr {$x * [dict get $mult [string tolower $sfx]]}]
}

# schematic: ports, device units and subcell instances
proc read_netlist {file} {
    global ports units unit insts cell
    if {[catch {open $file} fh]} {fail "cannot read $file"}
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text { } text
    set ports {}
    set units {}
    set insts {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set tok [regexp -all -inline {\S+} $line]
        set name [lindex $tok 0]
        set key [string tolower $name]
        # xschem writes the subcells' own subcircuits after the top one
        if {$key eq ".subckt"} {
            set inside [expr {[lindex $tok 1] eq $cell}]
            if {$inside} {set ports [lrange $tok 2 end]}
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $key 0] ne "x"} continue
        if {![string match sky130_fd_pr__* [lindex $tok 5]]} {
            set nets [lmap t [lrange $tok 1 end] {expr {[string match *=* $t] ? [continue] : $t}}]
            lappend insts [list $name [lindex $nets end] [lrange $nets 0 end-1]]
            continue
        }
        if {![regexp {^[Xx](.+_[0-9]+_[0-9]+)$} $name -> id]} {
            fail "instance $name does not follow XNAME_LEVEL_UNIT"
        }
        lassign [lrange $tok 1 5] d g s b model
        if {![regexp {^sky130_fd_pr__[np]fet_(01v8|g5v0d10v5)$} $model]} {
            fail "$name: model $model has no generator here"
        }
        set w ""
        set l ""
        foreach p [lrange $tok 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $p -> k v]} continue
            set k [string tolower $k]
            set v [num [set raw $v]]
            if {$v eq ""} {fail "$name: $k=$raw is no number"}
            if {$k eq "w"} {set w $v}
            if {$k eq "l"} {set l $v}
            if {$k in {m nf mult} && $v != 1} {
                fail "$name: $k=$v; draw units as instances instead"
            }
        }
        if {$w eq "" || $l eq ""} {fail "$name lacks W or L"}
        # metres to microns, then the 10 nm grid
        if {$w < 1e-3} {set w [expr {$w * 1e6}]}
        if {$l < 1e-3} {set l [expr {$l * 1e6}]}
        set w [expr {round($w * 100) / 100.0}]
        set l [expr {round($l * 100) / 100.0}]
        set unit($id) [list $d $g $s $b $model $w $l]
        lappend units $id
    }
    if {$ports eq ""} {fail "no .subckt $cell line in $file"}
}

# Units of one level become one device of nf fingers, except in the
# groups named here, whose units stay single devices for interleaving.
proc gather {split} {
    global units unit items item
    set items {}
    foreach u $units {
        regexp {^(.+)_([0-9]+)_[0-9]+$} $u -> group level
        if {$group in $split} {
            set item($u) [concat $unit($u) 1]
            lappend items $u
            continue
        }
        set id ${group}_$level
        if {[info exists item($id)]} {
            if {[lrange $item($id) 0 6] ne $unit($u)} {fail "units of $id differ: $u"}
            lset item($id) 7 [expr {[lindex $item($id) 7] + 1}]
        } else {
            set item($id) [concat $unit($u) 1]
            lappend items $id
        }
    }
    if {$items eq ""} {fail "no devices"}
}

# items of one group, in netlist order
proc members {group} {
    set found [lsearch -all -inline -regexp $::items "^${group}_\[0-9\]+(_\[0-9\]+)?\$"]
    if {$found eq ""} {fail "no group $group"}
    return $found
}

proc without {list drop} {
    lmap x $list {expr {$x in $drop ? [continue] : $x}}
}

# A pmos well key holds the bulk net, so only devices of one oxide and one
# well net abut.
proc well_key {id} {
    lassign $::item($id) d g s b model
    set ox [expr {[string match *g5v0d10v5 $model] ? "hv" : "lv"}]
    if {[string match *pfet* $model]} {return "P$ox:$b"}
    return "N$ox"
}

proc gap {a b} {
    set ka [well_key $a]
    if {$ka ne [well_key $b]} {return $::GAP_APART}
    if {[string index $ka 0] eq "N"} {return $::GAP_SUB}
    return $::GAP_WELL
}

# pmos by well, then nmos by oxide, netlist order within each
proc by_well {ids} {
    set order {}
    foreach kind {P N} {
        set keys [lsort -unique [lmap id $ids {well_key $id}]]
        foreach k $keys {
            if {[string index $k 0] ne $kind} continue
            foreach id $ids {if {[well_key $id] eq $k} {lappend order $id}}
        }
    }
    return $order
}

# A and B units interleaved with coinciding centroids. An even count is
# the first half of ABBAABBA... and its mirror. An odd count cannot
# balance without one centre item, and the three units either side of the
# centre go BAA and BBA so that the centroids still coincide.
proc abba {a b {centre {}}} {
    set n [llength $a]
    if {[llength $b] != $n} {fail "abba: [llength $a] units against [llength $b]"}
    set p {}
    if {$n % 2 == 0} {
        for {set i 0} {$i < $n} {incr i} {lappend p [expr {$i % 4 in {0 3} ? "A" : "B"}]}
        set seq [concat $p [lrepeat [llength $centre] C] [lreverse $p]]
    } else {
        if {[llength $centre] != 1 || $n < 3} {fail "abba: $n units each need one centre item"}
        for {set i 0} {$i < $n - 3} {incr i} {lappend p [expr {$i % 4 in {0 3} ? "A" : "B"}]}
        set seq [concat $p {B A A C B B A} [lreverse $p]]
    }
    set order {}
    foreach c $seq {
        switch $c {
            A {set a [lassign $a u]}
            B {set b [lassign $b u]}
            C {set centre [lassign $centre u]}
        }
        lappend order $u
    }
    return $order
}

# parse a saved .mag into layer -> rects
proc read_mag {file} {
    set fh [open $file]
    set r [dict create]
    set layer ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $layer [list $a $b $c $d]
        }
    }
    close $fh
    return $r
}

proc root {i} {
    upvar 1 par par
    while {$par($i) != $i} {set i $par($i)}
    return $i
}

# touching rects into pieces, as bounding boxes
proc pieces {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set par($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                set par([root $i]) [root $j]
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set k [root $i]
        lassign [lindex $rects $i] a1 b1 a2 b2
        if {[dict exists $out $k]} {
            lassign [dict get $out $k] c1 d1 c2 d2
            dict set out $k [list [expr {min($a1,$c1)}] [expr {min($b1,$d1)}] \
                [expr {max($a2,$c2)}] [expr {max($b2,$d2)}]]
        } else {
            dict set out $k [list $a1 $b1 $a2 $b2]
        }
    }
    return [dict values $out]
}

proc inside {x y r} {
    lassign $r a b c d
    expr {$x >= $a && $x <= $c && $y >= $b && $y <= $d}
}

proc center {r} {
    lassign $r a b c d
    list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
}

proc piece_at {ps r} {
    lassign [center $r] x y
    foreach p $ps {
        if {[inside $x $y $p]} {return $p}
    }
    return ""
}

# one kit device, parsed back for its terminals
proc make_dev {model w l nf dir} {
    global out made geo
    set key "$model $w $l $nf $dir"
    if {[info exists made($key)]} {return $made($key)}
    if {$dir eq "down"} {set tc 1; set bc 0} else {set tc 0; set bc 1}
    set g [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 \
        guard 1 full_metal 1 topc $tc botc $bc viasrc 100 viadrn 100 \
        viagate 100 viagr 100 viagl 0 viagt 0 viagb 0]
    cellname filepath $g $out
    load $g
    save
    set mag [read_mag $out/$g.mag]
    set m1 {}
    foreach lay {metal1 viali} {
        if {[dict exists $mag $lay]} {set m1 [concat $m1 [dict get $mag $lay]]}
    }
    set ps [pieces $m1]
    set cols {}
    set gates {}
    dict for {lay rs} $mag {
        if {$lay eq "checkpaint"} continue
        foreach r $rs {
            if {[regexp {^(mv)?[np]diffc$} $lay]} {lappend cols [piece_at $ps $r]}
            if {$lay eq "polycont"} {lappend gates [piece_at $ps $r]}
            if {![info exists bb]} {set bb $r}
            lassign $bb a b c d
            lassign $r e f h k
            set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] \
                [expr {max($c,$h)}] [expr {max($d,$k)}]]
        }
    }
    set cols [lsort -unique -integer -index 0 $cols]
    set gates [lsort -unique -integer -index 0 $gates]
    if {[llength $cols] != $nf + 1 || [llength $gates] != $nf} {
        fail "$g: found [llength $cols] diffusion and [llength $gates] gate contacts for nf=$nf"
    }
    # room for a via and a stub on every column
    set cx [lmap p $cols {lindex [center $p] 0}]
    for {set k 1} {$k <= $nf} {incr k} {
        if {[lindex $cx $k] - [lindex $cx [expr {$k - 1}]] < 100} {
            fail "$g: contact pitch under 0.5 um (L $l too short for this router)"
        }
    }
    set gy [lsort -unique [lmap p $gates {lindex $p 1}]]
    if {[llength $gy] != 1} {fail "$g: gate contacts on both sides (L $l too short)"}
    # right guard side: the piece furthest right
    set ring [lindex [lsort -integer -index 2 $ps] end]
    if {[lsearch -exact $cols $ring] >= 0} {fail "$g: no guard metal found"}
    set geo($g) [dict create cols $cols gates $gates ring $ring bbox $bb]
    set made($key) $g
    return $g
}

proc dev_cell {id dir} {
    lassign $::item($id) d g s b model w l nf
    make_dev $model $w $l $nf $dir
}

proc dev_width {id} {
    lassign [dict get $::geo([dev_cell $id down]) bbox] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# rows of one polarity, no wider than width or the widest device
proc pack {ids {width 0}} {
    foreach id $ids {set width [expr {max($width, [dev_width $id])}]}
    set rows {}
    set cur {}
    foreach id $ids {
        if {$cur ne ""} {
            set last [lindex $cur end]
            set add [expr {[gap $last $id] + [dev_width $id]}]
            if {[string index [well_key $last] 0] ne [string index [well_key $id] 0] ||
                    $curw + $add > $width} {
                lappend rows $cur
                set cur {}
            }
        }
        if {$cur eq ""} {
            set cur [list $id]
            set curw [dev_width $id]
        } else {
            lappend cur $id
            incr curw $add
        }
    }
    if {$cur ne ""} {lappend rows $cur}
    return $rows
}

# paint a box, internal units
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

# Channel router: even rows face down into a channel, odd rows up. Each
# terminal drops an m2 stub to its net's m3 track in that channel, and m2
# trunks right of the devices join a net's tracks across channels. Every
# port gets a trunk that runs on to the cell edge given by side (bottom or
# top) and ends in the port's pin.
proc draw {rows side} {
    global cell ports item geo placed lab pin
    global M2W TW TP HALF MARG CHMIN ROWGAP TRX TRP

    set nrow [llength $rows]
    set seen {}
    foreach row $rows {
        foreach id $row {
            if {$id in $seen} {fail "$id placed twice"}
            lappend seen $id
        }
    }
    set missing [without $::items $seen]
    if {$missing ne ""} {fail "not placed: $missing"}

    # cells and nets of each row
    for {set r 0} {$r < $nrow} {incr r} {
        set dir($r) [expr {$r % 2 ? "up" : "down"}]
        set h($r) 0
        set rnets($r) {}
        foreach id [lindex $rows $r] {
            lassign $item($id) d g s b
            set c [dev_cell $id $dir($r)]
            set devcell($id) $c
            lassign [dict get $geo($c) bbox] x1 y1 x2 y2
            set h($r) [expr {max($h($r), $y2 - $y1)}]
            foreach n [list $d $s $g $b] {
                if {$n ni $rnets($r)} {lappend rnets($r) $n}
            }
        }
    }

    # rows and tracks from the top down
    set ytop 0
    for {set r 0} {$r < $nrow} {incr r} {
        if {$dir($r) eq "up"} {
            set rowbot($r) [expr {$rowtop($r) - $h($r)}]
            set ytop [expr {$rowbot($r) - $ROWGAP}]
            continue
        }
        set rowtop($r) $ytop
        set rowbot($r) [expr {$ytop - $h($r)}]
        set y [expr {$rowbot($r) - $MARG - $TW / 2}]
        foreach n $rnets($r) {
            set tracky($r,$n) $y
            incr y -$TP
        }
        set q [expr {$r + 1}]
        if {$q < $nrow} {
            set y [expr {$y - $HALF}]
            foreach n $rnets($q) {
                set tracky($q,$n) $y
                incr y -$TP
            }
            set rowtop($q) [expr {min($y + $TP - $TW / 2 - $MARG, $rowbot($r) - $CHMIN)}]
        }
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # place devices, vias on their terminals
    set xmax 0
    set stubs {}
    for {set r 0} {$r < $nrow} {incr r} {
        set x 0
        set prev ""
        set down [expr {$dir($r) eq "down"}]
        foreach id [lindex $rows $r] {
            lassign $item($id) d g s b
            set c $devcell($id)
            set gm $geo($c)
            lassign [dict get $gm bbox] x1 y1 x2 y2
            if {$prev ne ""} {incr x [gap $prev $id]}
            set ox [expr {$x - $x1}]
            set oy [expr {$down ? $rowbot($r) - $y1 : $rowtop($r) - $y2}]
            box values 0 0 0 0
            getcell $c child 0 0 parent $ox $oy
            identify X$id
            select clear
            set x [expr {$ox + $x2}]
            set xmax [expr {max($xmax, $x)}]
            set prev $id
            # diffusion columns: drain, source, drain, ...
            set k 0
            foreach p [dict get $gm cols] {
                lassign $p a1 b1 a2 b2
                set cx [expr {$ox + ($a1 + $a2) / 2}]
                set net [expr {$k % 2 ? $s : $d}]
                set vy [expr {$down ? $oy + $b1 + 26 : $oy + $b2 - 26}]
                via1 $cx $vy
                lappend stubs [list $r $net $cx [expr {$down ? $vy + 36 : $vy - 36}] $dir($r)]
                incr k
            }
            # gates: vias, m2 strip, riser over the left guard side
            lassign [dict get $gm ring] a1 b1 a2 b2
            set rx [expr {$ox + ($a1 + $a2) / 2}]
            set lx [expr {2 * $ox - $rx}]
            set gxs {}
            foreach p [dict get $gm gates] {
                lassign [center $p] gx gy
                set gx [expr {$ox + $gx}]
                set gy [expr {$oy + $gy}]
                via1 $gx $gy
                lappend gxs $gx
            }
            set placed($id) [expr {([tcl::mathfunc::min {*}$gxs] + [tcl::mathfunc::max {*}$gxs]) / 2.0}]
            rect m2 [expr {$lx - $M2W / 2}] [expr {$gy - 40}] \
                [expr {[tcl::mathfunc::max {*}$gxs] + 30}] [expr {$gy + 40}]
            lappend stubs [list $r $g $lx [expr {$down ? $gy + 40 : $gy - 40}] $dir($r)]
            # bulk: via on the right guard side
            set vy [expr {$down ? $oy + $b1 + 26 : $oy + $b2 - 26}]
            via1 $rx $vy
            lappend stubs [list $r $b $rx [expr {$down ? $vy + 36 : $vy - 36}] $dir($r)]
        }
    }

    # stubs from devices to their own tracks
    foreach st $stubs {
        lassign $st r net x yend sdir
        set ty $tracky($r,$net)
        if {$sdir eq "down"} {
            rect m2 [expr {$x - $M2W / 2}] [expr {$ty - 38}] [expr {$x + $M2W / 2}] $yend
        } else {
            rect m2 [expr {$x - $M2W / 2}] $yend [expr {$x + $M2W / 2}] [expr {$ty + 38}]
        }
        via2 $x $ty
        lappend trx($r,$net) $x
    }

    # trunks join a net's tracks across channels and carry ports to the edge
    set allnets {}
    foreach st $stubs {
        set n [lindex $st 1]
        if {$n ni $allnets} {lappend allnets $n}
    }
    foreach p $ports {
        if {$p ni $allnets} {fail "port $p has no device"}
    }
    set xt [expr {$xmax + $TRX}]
    foreach n $allnets {
        set ys {}
        for {set r 0} {$r < $nrow} {incr r} {
            if {[info exists tracky($r,$n)]} {lappend ys $tracky($r,$n)}
        }
        set isport [expr {$n in $ports}]
        if {[llength $ys] < 2 && !$isport} continue
        set ys [lsort -integer $ys]
        rect m2 [expr {$xt - $M2W / 2}] [expr {[lindex $ys 0] - 38}] \
            [expr {$xt + $M2W / 2}] [expr {[lindex $ys end] + 38}]
        if {$isport} {set pin($n) [list $xt [lindex $ys 0] [lindex $ys end]]}
        for {set r 0} {$r < $nrow} {incr r} {
            if {[info exists tracky($r,$n)]} {
                via2 $xt $tracky($r,$n)
                lappend trx($r,$n) $xt
            }
        }
        incr xt $TRP
    }

    # tracks
    for {set r 0} {$r < $nrow} {incr r} {
        foreach n $rnets($r) {
            set xs [lsort -integer $trx($r,$n)]
            set ty $tracky($r,$n)
            rect m3 [expr {[lindex $xs 0] - 100}] [expr {$ty - $TW / 2}] \
                [expr {[lindex $xs end] + 40}] [expr {$ty + $TW / 2}]
            if {![info exists lab($n)]} {set lab($n) [list metal3 [expr {[lindex $xs 0] - 70}] $ty]}
        }
    }

    # port trunks on to the edge, where their pins are
    select top cell
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    foreach n [array names pin] {
        lassign $pin($n) x ylow yhigh
        if {$side eq "bottom"} {
            rect m2 [expr {$x - $M2W / 2}] $by1 [expr {$x + $M2W / 2}] $ylow
            set pin($n) [list $x $by1 [expr {$by1 + $M2W}]]
        } else {
            rect m2 [expr {$x - $M2W / 2}] $yhigh [expr {$x + $M2W / 2}] $by2
            set pin($n) [list $x [expr {$by2 - $M2W}] $by2]
        }
    }
    say "devices by row [join [lmap row $rows {llength $row}] /]"
}

# mean gate position of placed items, um from the row's left end
proc centroid {ids} {
    set sum 0.0
    foreach id $ids {set sum [expr {$sum + $::placed($id)}]}
    expr {$sum / [llength $ids] / 200.0}
}

# Ports at their pins on the cell edge when the cell has pins, else on
# their tracks; in schematic order.
proc label_ports {} {
    global ports lab pin
    set idx 0
    foreach p $ports {
        incr idx
        if {[info exists pin($p)]} {
            lassign $pin($p) x y1 y2
            box values [expr {$x - 30}] $y1 [expr {$x + 30}] $y2
            label $p c metal2
        } else {
            if {![info exists lab($p)]} {fail "port $p has no wire"}
            lassign $lab($p) layer x y
            box values $x $y $x $y
            label $p c $layer
        }
        port make $idx
    }
}

proc label_probes {nets} {
    global lab
    foreach n $nets {
        if {![info exists lab($n)]} {fail "probe $n is no net"}
        lassign $lab($n) layer x y
        box values $x $y $x $y
        label $n c $layer
    }
}

# a subcell's size and its pins in port order, read back from its layout
proc subcell {name} {
    load $name
    select top cell
    set bb [select bbox]
    select clear
    set pins {}
    for {set i [port first]} {$i > 0} {set i [port $i next]} {
        findlabel [port $i name]
        lappend pins [concat $i [box values]]
    }
    list $bb [lmap p [lsort -integer -index 0 $pins] {lrange $p 1 end}]
}

# a subcell instance: its cell, box and pins as {net x y} on the given edge
proc instance_pins {inst edge} {
    set i [lsearch -exact -index 0 $::insts $inst]
    if {$i < 0} {fail "no instance $inst"}
    lassign [lindex $::insts $i] name sub nets
    lassign [subcell $sub] bb pins
    if {[llength $pins] != [llength $nets]} {
        fail "$sub has [llength $pins] pins, $inst in the schematic [llength $nets]"
    }
    set y [lindex $bb [expr {$edge eq "bottom" ? 1 : 3}]]
    set found {}
    foreach box $pins n $nets {
        lassign $box x1 y1 x2 y2
        if {($edge eq "bottom" ? $y1 : $y2) != $y} {fail "$sub has a pin off its $edge edge"}
        lappend found [list $n [expr {($x1 + $x2) / 2}] $y]
    }
    list $sub $bb $found
}

# One m3 track per net at the heights given, and an m2 stub from each end
# {net x y} to its net's track.
proc tracks {heights ends} {
    global M2W TW lab
    foreach {n ty} $heights {
        set xs {}
        foreach e $ends {
            lassign $e net x y
            if {$net ne $n} continue
            rect m2 [expr {$x - $M2W / 2}] [expr {min($y, $ty - 38)}] \
                [expr {$x + $M2W / 2}] [expr {max($y, $ty + 38)}]
            via2 $x $ty
            lappend xs $x
        }
        if {$xs eq ""} {fail "net $n reaches no pin"}
        set xs [lsort -integer $xs]
        rect m3 [expr {[lindex $xs 0] - 100}] [expr {$ty - $TW / 2}] \
            [expr {[lindex $xs end] + 40}] [expr {$ty + $TW / 2}]
        if {![info exists lab($n)]} {set lab($n) [list metal3 [expr {[lindex $xs 0] - 70}] $ty]}
    }
}

# Two subcells stacked, upper with pins on its bottom edge and lower with
# pins on its top edge, joined by net name through one m3 track per net in
# the channel between them. A third subcell, beside, may stand right of the
# upper one with its pins on its bottom edge. Its own channel runs along the
# foot of the cell, and its nets that the first channel also carries rise on
# m2 between the lower cell and the upper cell's pins.
proc stack {upper lower {beside ""}} {
    global cell ports TW TP MARG CHMIN TRX TRP GAP_APART
    set parts [list $upper $lower]
    if {$beside ne ""} {lappend parts $beside}
    foreach inst $parts {
        set edge [expr {$inst eq $lower ? "top" : "bottom"}]
        lassign [instance_pins $inst $edge] sub($inst) bb($inst) conn($inst)
    }

    # nets of each channel, the cell's ports first
    set order {}
    foreach n [concat $ports [lmap c [concat $conn($upper) $conn($lower)] {lindex $c 0}]] {
        if {$n ni $order && [lsearch -exact -index 0 [concat $conn($upper) $conn($lower)] $n] >= 0} {
            lappend order $n
        }
    }
    set foot {}
    set risen {}
    if {$beside ne ""} {
        foreach c $conn($beside) {
            set n [lindex $c 0]
            if {$n in $foot} continue
            lappend foot $n
            if {$n in $order} {lappend risen $n}
        }
    }

    # the lower cell sits left of the risers, which sit left of the upper cell's pins
    lassign $bb($lower) lx1 ly1 lx2 ly2
    lassign $bb($upper) ux1 uy1 ux2 uy2
    set first [tcl::mathfunc::min {*}[lmap c $conn($upper) {lindex $c 1}]]
    set dx($upper) 0
    if {$risen eq ""} {
        set last [tcl::mathfunc::max {*}[lmap c $conn($lower) {lindex $c 1}]]
        set dx($lower) [expr {$first - $TRP - $last}]
    } else {
        set xr [expr {$first - [llength $risen] * $TRP}]
        set dx($lower) [expr {$xr - $TRX - $lx2}]
        foreach n $risen {
            set riser($n) $xr
            incr xr $TRP
        }
    }
    set base [expr {$ly2 + $MARG + $TW / 2}]
    set dy($lower) 0
    set dy($upper) [expr {max($base + ([llength $order] - 1) * $TP + $TW / 2 + $MARG, $ly2 + $CHMIN) - $uy1}]
    if {$beside ne ""} {
        lassign $bb($beside) bx1 by1 bx2 by2
        set low [expr {$ly1 + $MARG + $TW / 2}]
        set top [expr {$low + ([llength $foot] - 1) * $TP + $TW / 2 + $MARG}]
        if {$top > $ly2} {fail "the foot channel of $sub($beside) rises past $sub($lower)"}
        set dx($beside) [expr {$ux2 + $GAP_APART - $bx1}]
        set dy($beside) [expr {$top - $by1}]
    }

    cellname create $cell
    load $cell
    foreach inst $parts {
        box values 0 0 0 0
        getcell $sub($inst) child 0 0 parent $dx($inst) $dy($inst)
        identify $inst
        select clear
    }

    # track heights, pins and risers
    set heights {}
    set k 0
    foreach n $order {
        lappend heights $n [expr {$base + $k * $TP}]
        incr k
    }
    set footh {}
    set k 0
    foreach n $foot {
        lappend footh $n [expr {$low + $k * $TP}]
        incr k
    }
    set ends {}
    foreach inst [list $upper $lower] {
        foreach c $conn($inst) {
            lassign $c n x y
            lappend ends [list $n [expr {$x + $dx($inst)}] [expr {$y + $dy($inst)}]]
        }
    }
    set footends {}
    if {$beside ne ""} {
        foreach c $conn($beside) {
            lassign $c n x y
            lappend footends [list $n [expr {$x + $dx($beside)}] [expr {$y + $dy($beside)}]]
        }
    }
    foreach n $risen {
        lappend ends [list $n $riser($n) [dict get $footh $n]]
        lappend footends [list $n $riser($n) [dict get $heights $n]]
    }
    tracks $heights $ends
    tracks $footh $footends
    set text "$sub($upper) over $sub($lower), [llength $order] tracks between"
    if {$beside ne ""} {
        append text "; $sub($beside) beside, [llength $foot] tracks below it, [llength $risen] risers"
    }
    say $text
}

# lower left corner to the origin, then save, write and check
proc finish {} {
    global cell out
    select top cell
    set bb [select bbox]
    box values {*}$bb
    select area
    move to 0 0
    select clear
    set w [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
    set h [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
    say [format "bbox %.3f x %.3f um, area %.0f um2" $w $h [expr {$w * $h}]]
    cellname filepath $cell $out
    save
    gds write $out/$cell.gds

    # magic full drc, reported only
    drc style drc(full)
    drc check
    drc catchup
    set nerr [drc list count total]
    say "magic drc(full) errors $nerr"
    if {$nerr > 0} {
        foreach {why boxes} [drc listall why] {puts "  [llength $boxes] x $why"}
    }
}
