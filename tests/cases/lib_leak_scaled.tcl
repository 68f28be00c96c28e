# tclsh tests/cases/lib_leak_scaled.tcl IN.lib OUT.lib CELL : the damaged Liberty case "a leakage value 1000 x".
# Multiplies by 1000 the leakage_power value of CELL that the re-simulation check (char/lib_leak_check.tcl)
# reads, as the characterizer did before its leakage transient was settled (dfrtp_1: 12.4 nW where the
# settled value is 16 pW).  The check must reject it.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] char lib_parse.tcl]
source [file join [file dirname [file dirname $here]] char lib_leak_check.tcl]
proc die {m} { puts "error: $m"; exit 1 }
lassign $argv in out cell
if {$cell eq ""} { die "usage: lib_leak_scaled.tcl IN.lib OUT.lib CELL" }
set name sky130_lp_sc_12t__$cell
if {[catch {lib_cell_group $in $cell} g]} { die $g }
set pick [leak_pick $g $name]
if {$pick eq ""} { die "$name has no leakage_power state" }
lassign $pick when old
if {$when eq ""} { die "$name's leakage_power has no when: pick a cell with input states" }
set f [open $in]; set text [read $f]; close $f
# each step must find its text after the last, inside this cell (before the next cell begins)
set k 0
foreach s [list "cell (\"$name\") \{" "when : \"$when\";" "value : "] {
    set k [string first $s $text $k]
    if {$k < 0} { die "cannot find '$s' of $name's leakage_power in $in" }
}
set e [string first ";" $text $k]
set next [string first "\n    cell (" $text $k]
if {$next >= 0 && $next < $e} { die "the leakage_power value of $name when $when is not in its cell in $in" }
set new [format %.7f [expr {$old * 1000}]]
set text [string replace $text [expr {$k + 8}] [expr {$e - 1}] $new]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "scaled $name leakage when \"$when\": $old -> $new"
