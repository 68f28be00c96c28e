# tclsh tests/rc_check.tcl RC_SPICE C_SPICE SCH TOP OUT : checks of a block's RC netlist (blocks/platform/
# magic_rc.tcl) before any simulation trusts it.
#  connectivity  every resistor's two nodes are one net (union-find), capacitors dropped, each net named by a
#                port of it; the subcircuit is written to OUT as TOP with the ports the schematic's TOP has, for
#                tests/lvs.sh against SCH (the caller runs it): a resistor joining two nets, or a device wired to
#                a node cut off from its net, fails there.
#  capacitance   each net's capacitance to the supplies and to other nets equals C_SPICE's (the same
#                extraction written without extresist: each capacitor once) within 0.1 % + 1 aF.  Magic's own
#                extresist writing fails this (coupling counted twice or moved to ground; rc_caps.tcl).
# Nets of the two netlists are matched by device terminals (both list the same devices in the same order).
proc die {m} { puts "error: $m"; exit 1 }
if {$argc != 5} { die "usage: rc_check.tcl RC_SPICE C_SPICE SCH TOP OUT" }
lassign $argv rcf cf schf top outf
proc lines {f} {
    if {[catch {open $f} fh]} { die "cannot read $f" }
    set t [string map {"\n+" " "} [read $fh]]; close $fh
    return [split $t \n]
}
proc find {n} {
    while {[info exists ::up($n)] && $::up($n) ne $n} { set n $::up($n) }
    return $n
}
proc fF {v} {
    if {[catch {expr {[string map {f e-15 a e-18 p e-12} [string tolower $v]] * 1e15}} x]} { die "capacitor value $v" }
    return $x
}
proc read_net {f} {
    set d [dict create ports {} devs {} R {} C {}]
    foreach l [lines $f] {
        switch -glob -- $l {
            .subckt* { dict set d ports [lrange $l 2 end] }
            R* { dict lappend d R [lrange $l 1 2] }
            C* { dict lappend d C [lrange $l 1 3] }
            X* { dict lappend d devs $l }
        }
    }
    if {[dict get $d devs] eq ""} { die "$f holds no devices" }
    return $d
}
set pins {}
foreach l [lines $schf] { if {[lindex $l 0] eq ".subckt" && [lindex $l 1] eq $top} { set pins [lrange $l 2 end] } }
if {$pins eq ""} { die "$schf has no subcircuit $top" }
set rc [read_net $rcf]; set c [read_net $cf]
foreach r [dict get $rc R] {
    set a [find [lindex $r 0]]; set b [find [lindex $r 1]]
    if {$a ne $b} { set up($b) $a }
}
# connectivity: a net is named by its first port (a second port on it is a short netgen reports)
foreach p [dict get $rc ports] { set r [find $p]; if {![info exists name($r)]} { set name($r) $p } }
set fh [open $outf w]
puts $fh "* connectivity of $rcf: [llength [dict get $rc R]] resistors collapsed, capacitors dropped"
puts $fh ".subckt $top [lmap p [dict get $rc ports] {expr {$p in $pins ? $p : [continue]}}]"
foreach d [dict get $rc devs] {
    set out [lindex $d 0]
    foreach n [lrange $d 1 4] { set r [find $n]; lappend out [expr {[info exists name($r)] ? $name($r) : $r}] }
    puts $fh [join [concat $out [lrange $d 5 end]]]
}
puts $fh ".ends"
close $fh
# capacitance: net of the RC netlist -> net of C_SPICE
if {[llength [dict get $rc devs]] != [llength [dict get $c devs]]} { die "$rcf and $cf differ in device count" }
foreach d [dict get $rc devs] e [dict get $c devs] {
    if {[concat [lindex $d 5] [lsearch -all -inline -regexp [lrange $d 6 end] {^[wl]=}]] ne [concat [lindex $e 5] [lsearch -all -inline -regexp [lrange $e 6 end] {^[wl]=}]]} { die "device [lindex $d 0] differs between $rcf and $cf" }
    foreach n [lrange $d 1 4] m [lrange $e 1 4] { set of([find $n]) $m }
}
set rails {VGND VPWR}
# per net: capacitance to a supply, to other nets (fF)
proc tally {which caps map} {
    upvar $map m
    foreach cap $caps {
        lassign $cap a b v
        set v [fF $v]
        set na [expr {[info exists m([find $a])] ? $m([find $a]) : $a}]
        set nb [expr {[info exists m([find $b])] ? $m([find $b]) : $b}]
        foreach {x y} [list $na $nb $nb $na] {
            if {$x in $::rails} continue
            set k $which,$x,[expr {$y in $::rails ? "supply" : "nets"}]
            set ::tot($k) [expr {([info exists ::tot($k)] ? $::tot($k) : 0) + $v}]
        }
    }
}
tally rc [dict get $rc C] of
array unset up
foreach n [dict get $c ports] { set same($n) $n }
tally c [dict get $c C] same
set bad 0; set nets 0
foreach k [lsort [array names tot c,*]] {
    lassign [split $k ,] - n kind
    set want $tot($k); set got [expr {[info exists tot(rc,$n,$kind)] ? $tot(rc,$n,$kind) : 0}]
    if {$kind eq "supply"} { incr nets }
    if {abs($got - $want) > 1e-3 * $want + 1e-3} {
        if {[incr bad] <= 5} { puts [format "error: net %s: %.3f fF to %s in the RC netlist, %.3f fF extracted" $n $got $kind $want] }
    }
}
foreach k [array names tot rc,*] {
    lassign [split $k ,] - n kind
    if {![info exists tot(c,$n,$kind)] && $tot($k) > 1e-3} {
        if {[incr bad] <= 5} { puts [format "error: net %s: %.3f fF to %s in the RC netlist, none extracted" $n $tot($k) $kind] }
    }
}
if {$bad} { die "$bad net capacitances of $rcf differ from the extraction's" }
puts "rc check: [llength [dict get $rc devs]] devices, [llength [dict get $rc R]] resistors collapsed; capacitance of $nets nets as extracted"
