# rc_assemble RSPICE CSPICE RESEXT OUT : the RC netlist from Magic's two writings of one extraction.
# Why: Magic's extresist (8.3.629, ResSimCapacitor in signal mode) adds every coupling capacitor of a net to
# that net's own capacitance to substrate and spreads it over the net's resistor nodes, and ext2spice then
# writes the original coupling capacitors again for every net whose name survives extresist (a labelled net:
# a port, a probe, or with flatten -noports nearly every net) and drops them for a net extresist renames
# (killnode: the unlabelled a_x_y# nets).  So a labelled net's coupling was counted twice (once grounded),
# an unlabelled net's coupling became capacitance to ground (RTimothyEdwards/magic issue 550).
# Here the devices and resistors come from RSPICE (ext2spice extresist on) and every capacitor from CSPICE
# (ext2spice extresist off: the extraction's own C, each once, coupling kept), placed on the resistor nodes:
# a capacitor from a net to a supply is spread over the net's resistor nodes in proportion to the capacitance extresist
# gave each node (RESEXT rnode records: its geometric share of the net); a coupling capacitor sits at the two
# nets' nearest nodes (RESEXT locations; spreading it too made 114k capacitors on ro_div).
# Nets are matched by device terminals (both files list the same devices in the same order).
proc rc_read {f} {
    set fh [open $f]; set t [string map {"\n+" " "} [read $fh]]; close $fh
    return [split $t \n]
}
# a device's identity in both writings: model, w, l (extresist rewrites the junction areas of a device whose
# source and drain are one net: as=0 where the plain writing has both sides' area)
proc rc_devkey {d} { concat [lindex $d 5] [lsearch -all -inline -regexp [lrange $d 6 end] {^[wl]=}] }
proc rc_fF {v} { expr {[string map {f e-15 a e-18 p e-12 n e-9 u e-6 m e-3} [string tolower $v]] * 1e15} }
proc rc_find {n} {
    while {[info exists ::rc_up($n)] && $::rc_up($n) ne $n} { set n $::rc_up($n) }
    return $n
}
# the nodes of networks RA and RB nearest each other (nodes without a location count as far)
proc rc_closest {ra rb} {
    upvar 1 nodes nodes
    upvar 1 tap tap
    set best [list $tap($ra) $tap($rb)]; set bd Inf
    foreach n $nodes($ra) {
        if {![info exists ::rc_xy($n)]} continue
        lassign $::rc_xy($n) x y
        foreach m $nodes($rb) {
            if {![info exists ::rc_xy($m)]} continue
            lassign $::rc_xy($m) u t
            set d [expr {abs($x - $u) + abs($y - $t)}]
            if {$d < $bd} { set bd $d; set best [list $n $m] }
        }
    }
    return $best
}
proc rc_assemble {rfile cfile resext out} {
    array unset ::rc_up; array unset ::rc_xy
    set head {}; set devs {}; set res {}; set cdevs {}; set ccaps {}
    foreach l [rc_read $rfile] {
        switch -glob -- $l {
            X* { lappend devs $l }
            R* { lappend res $l
                 foreach n [lrange $l 1 2] { if {![info exists ::rc_up($n)]} { set ::rc_up($n) $n } }
                 set a [rc_find [lindex $l 1]]; set b [rc_find [lindex $l 2]]
                 if {$a ne $b} { set ::rc_up($b) $a } }
            C* - .ends* - "" {}
            default { lappend head $l }
        }
    }
    foreach l [rc_read $cfile] {
        switch -glob -- $l { X* { lappend cdevs $l } C* { lappend ccaps [list {*}[lsort [lrange $l 1 2]] [lindex $l 3]] } }
    }
    if {[llength $devs] != [llength $cdevs]} {
        return -code error "the two writings differ in device count ([llength $devs], [llength $cdevs])"
    }
    # net of CSPICE -> resistor network of RSPICE, by device terminals
    foreach d $devs c $cdevs {
        if {[rc_devkey $d] ne [rc_devkey $c]} { return -code error "device [lindex $d 0] differs between the two writings" }
        foreach n [lrange $d 1 4] m [lrange $c 1 4] {
            set r [rc_find $n]
            if {[info exists net($m)] && $net($m) ne $r} { return -code error "net $m maps to two resistor networks" }
            set net($m) $r
        }
    }
    # each network's nodes and their weights (extresist's rnode capacitance)
    set fh [open $resext]
    while {[gets $fh l] >= 0} {
        if {[lindex $l 0] eq "rnode"} { set w([lindex $l 1]) [lindex $l 3]; set ::rc_xy([lindex $l 1]) [lrange $l 4 5] }
    }
    close $fh
    # Magic writes elements in hash-table order, which moves with the build folder's path: every choice below
    # (a network's nodes, the tap, the nearest pair on a tie, the order capacitors are summed) goes by sorted
    # names, so the netlist is the same in any folder
    foreach n [lsort -dictionary [array names ::rc_up]] { lappend nodes([rc_find $n]) $n }
    foreach r [array names nodes] {
        set sum 0; set best ""; set bw -1
        foreach n $nodes($r) {
            set x [expr {[info exists w($n)] ? $w($n) : 0}]
            set sum [expr {$sum + $x}]
            if {$x > $bw} { set bw $x; set best $n }
        }
        set tap($r) $best
        set share($r) [expr {$sum > 0 ? [lmap n $nodes($r) {list $n [expr {([info exists w($n)] ? $w($n) : 0) / $sum}]}]
                                      : [list [list $best 1.0]]}]
    }
    # an end on no resistor network (a supply, a net extresist left whole) is one node; a capacitor with one
    # end on a network is spread over that network's nodes; one between two networks sits at their closest
    # pair of nodes (where the wires run side by side).  An end on no device's net and no resistor node (a
    # wire touching no device: a port cut off its gates, a floating piece, as in a damaged cell) stays the
    # extraction's own node; its capacitance is returned as "floating", for the caller to judge
    set lost 0; set total 0
    foreach c [lsort -dictionary $ccaps] {
        lassign $c a b v
        set v [rc_fF $v]
        if {$v == 0} continue
        set total [expr {$total + $v}]
        set ends {}
        foreach n [list $a $b] {
            if {[info exists net($n)]} { lappend ends $net($n) } elseif {[info exists ::rc_up($n)]} { lappend ends [rc_find $n] } \
                else { lappend ends $n; if {$n ni {VGND VPWR}} { set lost [expr {$lost + $v}] } }
        }
        lassign $ends ra rb
        if {[info exists share($ra)] && [info exists share($rb)]} {
            set pairs [list [list [rc_closest $ra $rb] $v]]
        } elseif {[info exists share($ra)] || [info exists share($rb)]} {
            if {![info exists share($ra)]} { lassign [list $ra $rb] rb ra }
            set pairs [lmap s $share($ra) {list [list [lindex $s 0] $rb] [expr {$v * [lindex $s 1]}]}]
        } else {
            set pairs [list [list [list $ra $rb] $v]]
        }
        foreach p $pairs {
            lassign $p k x
            set k [lsort $k]
            if {![info exists cap($k)]} { set cap($k) 0 }
            set cap($k) [expr {$cap($k) + $x}]
        }
    }
    set fh [open $out w]
    puts $fh [join $head \n]
    foreach d $devs { puts $fh $d }
    foreach r $res { puts $fh $r }
    set i 0; set sum 0
    foreach k [lsort [array names cap]] {
        lassign $k a b
        if {$a eq $b} continue
        puts $fh "C$i $a $b [format %.6g [expr {$cap($k) * 1e-15}]]"
        incr i; set sum [expr {$sum + $cap($k)}]
    }
    puts $fh ".ends"
    close $fh
    return [list $i $total $sum $lost]
}
