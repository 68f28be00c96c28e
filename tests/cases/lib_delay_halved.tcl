# tclsh tests/cases/lib_delay_halved.tcl IN.lib OUT.lib CELL : the damaged Liberty case "a delay value halved".
# Halves one delay value of CELL: a corner of the table square the re-simulation check (char/lib_check.tcl)
# reads for that cell's arc, as a writer that scaled one entry wrongly would.  The check must reject it.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char lib_parse.tcl]
proc die {m} { puts "error: $m"; exit 1 }
lassign $argv in out cell
if {$cell eq ""} { die "usage: lib_delay_halved.tcl IN.lib OUT.lib CELL" }
set name sky130_lp_sc_12t__$cell
if {[catch {lib_cell_group $in $cell} g]} { die $g }
set cands [resim_candidates $g]
if {![llength $cands]} { die "$name has no delay table" }
lassign [lindex $cands [resim_pick $name [llength $cands]]] pin t tn
lassign $::RESIM_SQUARE row col
set f [open $in]; set text [read $f]; close $f
# walk the text: the cell, its pin, the t-th timing group of the pin, the table, its values, the row
set k [string first "cell (\"$name\") \{" $text]
set k [string first "pin (\"$pin\") \{" $text $k]
for {set j 0} {$j <= $t} {incr j} { set k [string first "timing () \{" $text [expr {$k + 1}]] }
set k [string first "$tn (" $text $k]
set k [string first "values(" $text $k]
if {$k < 0} { die "cannot find the $tn table of $name pin $pin in $in" }
for {set j 0} {$j <= $row} {incr j} { set k [string first "\"" $text [expr {$k + 1}]]; if {$j < $row} { set k [string first "\"" $text [expr {$k + 1}]] } }
set e [string first "\"" $text [expr {$k + 1}]]
set vals [split [string range $text [expr {$k + 1}] [expr {$e - 1}]] ,]
set old [string trim [lindex $vals $col]]
lset vals $col " [format %.7f [expr {$old / 2.0}]]"
if {$col == 0} { lset vals 0 [string trim [lindex $vals 0]] }
set text [string replace $text [expr {$k + 1}] [expr {$e - 1}] [join $vals ,]]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "halved $name $pin timing group $t $tn \[$row,$col\]: $old -> [format %.7f [expr {$old / 2.0}]]"
