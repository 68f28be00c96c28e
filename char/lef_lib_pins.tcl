# tclsh char/lef_lib_pins.tcl LEF LIBERTY CELL... : the LEF and the Liberty describe the same pins.
# For every cell: the LEF MACRO's pins (signal and supply) equal the Liberty cell's pins and pg_pins, and a
# pin's LEF USE agrees with the Liberty (SIGNAL for a pin; for a pg_pin by pg_type POWER: primary_power/nwell, GROUND: primary_ground/pwell).
# A flow reads both: a pg_pin with no LEF pin (Magic wrote none for VNB on pwell) leaves the body unconnected
# in the flow's view of the cell.
source [file join [file dirname [file normalize [info script]]] lib_parse.tcl]
proc die {msg} { puts "error: $msg"; exit 1 }
if {[llength $argv] < 3} { die "usage: lef_lib_pins.tcl LEF LIBERTY CELL..." }
set cells [lassign $argv lef lib]
foreach f [list $lef $lib] { if {![file exists $f]} { die "no file $f" } }
set h [open $lef]; set text [read $h]; close $h

# LEF: macro -> dict pin -> USE
set lefpins [dict create]
set macro ""; set pin ""
foreach line [split $text \n] {
    set w [string trim $line]
    if {[regexp {^MACRO (\S+)$} $w -> macro]} { dict set lefpins $macro [dict create]; continue }
    if {$macro eq ""} continue
    if {[regexp {^PIN (\S+)$} $w -> pin]} { dict set lefpins $macro $pin ""; continue }
    if {$pin ne "" && [regexp {^USE (\S+) ;$} $w -> use]} { dict set lefpins $macro $pin $use }
    if {$pin ne "" && $w eq "END $pin"} { set pin "" }
    if {$w eq "END $macro"} { set macro "" }
}
if {[catch {lib_read $lib} top]} { die "$lib: $top" }
set use_of {primary_power POWER nwell POWER primary_ground GROUND pwell GROUND}
set bad 0
foreach c $cells {
    set name sky130_lp_sc_12t__$c
    set g [lib_groups $top cell $name]
    if {![llength $g]} { puts "FAIL $c: not in the Liberty"; incr bad; continue }
    if {![dict exists $lefpins $name]} { puts "FAIL $c: no MACRO in the LEF"; incr bad; continue }
    set g [lindex $g 0]
    set libpins [dict create]
    foreach p [lib_groups $g pin] { dict set libpins [lindex [dict get $p args] 0] SIGNAL }
    foreach p [lib_groups $g pg_pin] {
        set t [lib_attr $p pg_type]
        dict set libpins [lindex [dict get $p args] 0] [expr {[dict exists $use_of $t] ? [dict get $use_of $t] : "?$t"}]
    }
    set lp [dict get $lefpins $name]
    set l1 [lsort [dict keys $lp]]; set l2 [lsort [dict keys $libpins]]
    if {$l1 ne $l2} { puts "FAIL $c: LEF pins {$l1} != Liberty pins {$l2}"; incr bad; continue }
    set ok 1
    dict for {p u} $libpins {
        if {[dict get $lp $p] ne $u} { puts "FAIL $c: $p is USE [dict get $lp $p] in the LEF, $u in the Liberty"; set ok 0 }
    }
    if {$ok} { puts "ok $c: [join $l1 { }]" } else { incr bad }
}
if {$bad} { puts "error: $bad of [llength $cells] cells differ between LEF and Liberty"; exit 1 }
puts "LEF and Liberty pins agree on [llength $cells] cells"
