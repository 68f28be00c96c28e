# Damaged copy for the flop resolution check (char/resolve.tcl): a flop's RC netlist with its master latch put
# back as it was before the fix (tcl/flop_circuit.tcl): the clocked pfet and feedback nfet on the internal
# clock c instead of CLK, and the master's four pfets 0.42 um instead of 0.70.  At ss, 0.8 GHz, that dfbbp_1
# missed the first 0 after four 1s (its slave closed undecided); the check must fail it.
#   tclsh tests/cases/flop_weak.tcl IN.rc.spice OUT.rc.spice
# The devices are found by their connections (the RC netlist's net names come from the layout):
#   cb: the drain of the nfet gated by CLK with a VGND terminal; c: the drain of the nfet gated by cb with one;
#   the master's clocked pair: gated by CLK with no supply terminal; ma, t1: the pfet's of that pair;
#   j1: across the pfet gated by cb from ma.  The master's pfets: every pfet on ma, t1 or j1.
lassign $argv in out
proc base {n} { regsub {\.[tn][0-9]+$} $n {} }
proc other {d n} { expr {[base [lindex $d 1]] eq $n ? [lindex $d 3] : [lindex $d 1]} }
set h [open $in]; set lines [split [read $h] \n]; close $h
set devs {}
foreach l $lines { if {[regexp {^X} $l]} { lappend devs $l } }
proc find {devs type gate side} {
    set r {}
    foreach d $devs {
        if {![string match *$type* [lindex $d 5]] || [base [lindex $d 2]] ne $gate} continue
        set sup [expr {[base [lindex $d 1]] in {VPWR VGND} || [base [lindex $d 3]] in {VPWR VGND}}]
        if {$sup == $side} { lappend r $d }
    }
    return $r
}
proc one {what l} {
    if {[llength $l] != 1} { puts stderr "error: [llength $l] devices for $what"; exit 1 }
    lindex $l 0
}
set cb [base [other [one "the CLK inverter's nfet" [find $devs nfet CLK 1]] VGND]]
set cnode [other [one "the cb inverter's nfet" [find $devs nfet $cb 1]] VGND]
set pair [find $devs fet CLK 0]
if {[llength $pair] != 2} { puts stderr "error: [llength $pair] master devices on CLK"; exit 1 }
set p [one "the master's clocked pfet" [find $pair pfet CLK 0]]
lassign [list [base [lindex $p 1]] [base [lindex $p 3]]] x y
# ma is the one with a pfet gated by cb on it (the feedback); t1 the other
set ma ""
foreach d [find $devs pfet $cb 0] { foreach n [list $x $y] { if {$n in [list [base [lindex $d 1]] [base [lindex $d 3]]]} { set ma $n; set j1 [base [other $d $n]] } } }
if {$ma eq ""} { puts stderr "error: no feedback pfet on the master node"; exit 1 }
set t1 [expr {$ma eq $x ? $y : $x}]
set n 0; set out_lines {}
foreach l $lines {
    if {[lsearch -exact $pair $l] >= 0} { set l [lreplace $l 2 2 $cnode]; incr n }
    if {[regexp {^X} $l] && [string match *pfet* [lindex $l 5]] &&
        ([base [lindex $l 1]] in [list $ma $t1 $j1] || [base [lindex $l 3]] in [list $ma $t1 $j1])} {
        regexp {w=([0-9.]+)} $l -> w0
        set r [expr {0.42 / $w0}]
        foreach k {ad as pd ps} { if {[regexp "$k=(\[0-9.\]+)" $l -> v]} { set l [regsub "$k=\[0-9.\]+" $l "$k=[format %.6g [expr {$v * $r}]]"] } }
        set l [regsub {w=[0-9.]+} $l w=0.42]
        incr n
    }
    lappend out_lines $l
}
# two regated, four narrowed (the clocked pfet counted in both)
if {$n != 6} { puts stderr "error: $n edits, expected 6"; exit 1 }
set h [open $out w]; puts -nonewline $h [join $out_lines \n]; close $h
