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
# Magic's extresist names a network's nodes (<net>.t<k> at device terminals, <net>.n<k> inside) in an order
# that changes from run to run, and places an inner node where its traversal happened to cut the wire (two
# builds of the chains block in one folder: the same resistors and node capacitances, the names permuted,
# inner nodes moved; every choice below that went by name or place moved capacitance, 9 mV on a stage output
# in ngspice).  So each node is renamed canonically: a terminal node by its place (within its net, in the
# order of its RESEXT location x, y, then its capacitance weight), an inner node by its place in the resistor
# tree (labels refined from its neighbours' names and the resistances to them, then its weight).  RLINES: the
# R lines of the extresist writing.  Returns the old -> new map; fills the weights W and the locations
# ::rc_xy (terminal nodes only: an inner node's location is not reproducible) under the new names.
proc rc_canon_names {resext rlines wvar} {
    upvar 1 $wvar w
    set fh [open $resext]
    set recs [dict create]
    while {[gets $fh l] >= 0} {
        if {[lindex $l 0] eq "rnode"} { dict set recs [lindex $l 1] [lrange $l 3 5] }
    }
    close $fh
    # terminal nodes by place
    set groups [dict create]
    dict for {n r} $recs { if {[regexp {^(.*)\.t\d+$} $n -> base]} { dict lappend groups $base [list $n {*}$r] } }
    set map [dict create]
    dict for {base rs} $groups {
        set i 0
        foreach r [lsort -command rc_place $rs] { dict set map [lindex $r 0] $base.t$i; incr i }
    }
    # inner nodes by their place in the tree: a label from the names and resistances around them, refined
    set adj [dict create]
    foreach l $rlines {
        lassign $l - a b v
        dict lappend adj $a [list $b $v]; dict lappend adj $b [list $a $v]
    }
    set lab [dict create]
    dict for {n -} $adj {
        set c [expr {[dict exists $recs $n] ? [lindex [dict get $recs $n] 0] : 0}]
        dict set lab $n [expr {[dict exists $map $n] ? [dict get $map $n] : [regexp {\.n\d+$} $n] ? "[regsub {\.n\d+$} $n {}]:$c" : $n}]
    }
    set ndist 0
    while 1 {
        set sig [dict map {n nbs} $adj { list [dict get $lab $n] [lsort [lmap x $nbs { list [dict get $lab [lindex $x 0]] [lindex $x 1] }]] }]
        set ids [dict create]; set k 0
        foreach s [lsort -unique [dict values $sig]] { dict set ids $s $k; incr k }
        if {$k == $ndist} break
        set ndist $k
        set lab [dict map {n s} $sig { dict get $ids $s }]
    }
    set inner [dict create]
    dict for {n l} $lab {
        if {[regexp {^(.*)\.n\d+$} $n -> base]} { dict lappend inner $base [list $l [lindex [dict get $recs $n] 0] $n] }
    }
    dict for {base ns} $inner {
        set i 0
        foreach x [lsort -index 0 -integer [lsort -index 1 -real $ns]] { dict set map [lindex $x 2] $base.n$i; incr i }
    }
    dict for {n r} $recs {
        set m [expr {[dict exists $map $n] ? [dict get $map $n] : $n}]
        set w($m) [lindex $r 0]
        if {![regexp {\.n\d+$} $n]} { set ::rc_xy($m) [lrange $r 1 2] }
    }
    return $map
}
proc rc_place {a b} {
    foreach k {2 3 1} { set d [expr {[lindex $a $k] - [lindex $b $k]}]; if {$d != 0} { return [expr {$d < 0 ? -1 : 1}] } }
    string compare [lindex $a 0] [lindex $b 0]
}
# the tokens FROM..TO of a netlist line LINE through the name map MAP
proc rc_rename {line map from to} {
    set l $line
    for {set i $from} {$i <= $to} {incr i} {
        set n [lindex $l $i]
        if {[dict exists $map $n]} { lset l $i [dict get $map $n] }
    }
    join $l " "
}
proc rc_assemble {rfile cfile resext out} {
    array unset ::rc_up; array unset ::rc_xy
    set head {}; set devs {}; set res {}; set cdevs {}; set ccaps {}
    set rlines [rc_read $rfile]
    set map [rc_canon_names $resext [lsearch -all -inline -glob $rlines R*] w]
    foreach l $rlines {
        switch -glob -- $l {
            X* { lappend devs [rc_rename $l $map 1 4] }
            R* { set l [rc_rename $l $map 1 2]
                 lappend res $l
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
    set lost 0; set total 0; set placed {}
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
        foreach p $pairs { lappend placed [list [lsort [lindex $p 0]] [lindex $p 1]] }
    }
    # summed in the order of the RC netlist's own names (the plain writing names some nets differently from
    # run to run), so that the sums come out the same
    foreach p [lsort -index 1 -real [lsort -index 0 $placed]] {
        lassign $p k x
        if {![info exists cap($k)]} { set cap($k) 0 }
        set cap($k) [expr {$cap($k) + $x}]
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
    canonical_rc $out
    return [list $i $total $sum $lost]
}

# Magic writes the coupling capacitors in the order of a hash table keyed by memory addresses, which change with
# the build folder's path: the same cell built in two folders gave the same capacitors in another order, and
# ngspice, whose matrix is built in element order, then differed in the 7th digit (Liberty not reproducible).
# Canonical form: in each subckt the R and C elements, each with its two nodes in sorted order, sorted by
# (nodes, value) and renumbered, after the devices (whose order Magic keeps stable).
proc canonical_rc {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set out {}; set rc {R {} C {}}
    foreach line $lines {
        if {[regexp {^([RC])\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> k a b v]} {
            dict lappend rc $k [list {*}[lsort [list $a $b]] $v]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            foreach k {R C} {
                set n 0
                foreach e [lsort -dictionary [dict get $rc $k]] { lappend out "$k$n [join $e { }]"; incr n }
            }
            set rc {R {} C {}}
        }
        lappend out $line
    }
    set f [open $file.tmp w]; puts -nonewline $f [join $out \n]; close $f
    file rename -force $file.tmp $file
}

