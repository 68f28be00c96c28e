# tclsh tcl/write_lef.tcl OUT CELLDIR CELL... : the library LEF: header, our SITE (from tech/template.tcl),
# and each cell's MACRO as Magic's `lef write` gave it, except that a signal pin's met1 (an internal jumper of
# that net) moves to OBS: our pins are li1 only, and the router must keep clear of the jumper.
# Magic writes no VNB pin: its label is on pwell, which Magic's LEF writer does not know.  The kit's LEF
# (sky130_fd_sc_hd) gives VNB as a pin on LAYER pwell (a MASTERSLICE of the kit's tech LEF, like nwell for VPB),
# so a cell whose layout labels VNB on pwell gets that pin here: the p-well half of the row, from the cell's
# bottom edge to the n-well edge, across the cell.  The Liberty's four pg_pins then match the LEF's four.
# A cell that ties the substrate to VGND itself (the tap: its extraction has no VGND port, VGND and VNB are one
# net) gets that pwell shape on VGND instead, as Magic puts its n-well on VPWR and as the kit's tapvpwrvgnd_1
# shows it: two supply pins, VGND and VPWR.
# Written to OUT.tmp and renamed, never half-written.
source [file join [file dirname [info script]] .. tech template.tcl]
lassign $argv out celldir
set cells [lrange $argv 2 end]
set lib [dict get $::T lib]

# move the "LAYER met1" part of each USE SIGNAL pin's PORT into the macro's OBS
proc signal_met1_to_obs {macro} {
    set out {}; set moved {}; set sig 0; set m1 0
    foreach line [split $macro \n] {
        set w [string trim $line]
        if {[string match "PIN *" $w]} { set sig 0 }
        if {$w eq "USE SIGNAL ;"} { set sig 1 }
        if {[string match "LAYER *" $w]} { set m1 [expr {$sig && $w eq "LAYER met1 ;"}] }
        if {$w eq "END" || [string match "END *" $w]} { set m1 0 }
        if {$m1} { if {[string match "RECT *" $w]} { lappend moved $line }; continue }
        lappend out $line
    }
    set macro [join $out \n]
    if {![llength $moved]} { return $macro }
    set add "      LAYER met1 ;\n[join $moved \n]\n"
    set o [string first "\n  OBS\n" $macro]
    if {$o >= 0} { return [string replace $macro $o [expr {$o + 6}] "\n  OBS\n$add"] }
    set e [string last "\nEND " $macro]
    return "[string range $macro 0 $e]  OBS\n$add  END\n[string range $macro [expr {$e + 1}] end]"
}
# the pwell shape of a cell whose layout (.mag) labels VNB on pwell: its own VNB pin, inserted before VPB
# (the kit's pin order), or a port shape of VGND when the cell's LVS extraction (SPICE) has no VGND port
proc add_vnb_pin {macro mag spice w} {
    set fh [open $mag]; set m [read $fh]; close $fh
    if {![regexp -line {^rlabel pwell .* VNB$} $m]} { return $macro }
    if {[string first "\n  PIN VNB\n" $macro] >= 0} { return $macro }
    set fh [open $spice]; set n [read $fh]; close $fh
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $n -> ports]} { puts stderr "error: $spice has no .subckt"; exit 1 }
    set rect [format "      LAYER pwell ;\n        RECT 0.000 0.000 %.3f %.3f ;\n" $w [dict get $::T nwell_y]]
    if {"VGND" ni $ports} {
        set at [string first "\n  PIN VGND\n" $macro]
        set at [string first "\n    PORT\n" $macro $at]
        if {$at < 0} { puts stderr "error: $mag: VNB is tied to VGND but the LEF has no VGND port"; exit 1 }
        incr at [string length "\n    PORT"]
        return [string replace $macro $at $at "\n$rect"]
    }
    set pin "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n$rect    END\n  END VNB\n"
    set at [string first "\n  PIN VPB\n" $macro]
    if {$at < 0} { set at [string first "\n  OBS\n" $macro] }
    if {$at < 0} { set at [string last "\nEND " $macro] }
    return [string replace $macro $at $at "\n$pin"]
}
set t "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
append t "SITE [dict get $::T site]\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
append t "  SIZE [format %.3f [dict get $::T track_x]] BY [format %.3f [dict get $::T height]] ;\n"
append t "END [dict get $::T site]\n\n"
foreach c $cells {
    set f [file join $celldir $c ${lib}__$c.lef]
    if {![file exists $f]} { puts stderr "error: no LEF for $c ($f)"; exit 1 }
    set fh [open $f]; set l [read $fh]; close $fh
    set a [string first "MACRO ${lib}__$c\n" $l]
    set b [string first "END ${lib}__$c\n" $l]
    if {$a < 0 || $b < 0} { puts stderr "error: $f has no MACRO ${lib}__$c"; exit 1 }
    set macro [string range $l $a [expr {$b + [string length "END ${lib}__$c"]}]]
    if {![regexp {\n  SIZE (\S+) BY} $macro -> w]} { puts stderr "error: $f has no SIZE"; exit 1 }
    set macro [add_vnb_pin $macro [file join $celldir $c ${lib}__$c.mag] [file join $celldir $c ${lib}__$c.spice] $w]
    append t [signal_met1_to_obs $macro] "\n"
}
append t "END LIBRARY\n"
set fh [open $out.tmp w]; puts -nonewline $fh $t; close $fh
file rename -force $out.tmp $out
