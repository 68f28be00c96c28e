# tclsh tests/cases/lib_transition_bad.tcl IN.lib OUT.lib CELL MODE : a damaged Liberty for char/lib_sane.tcl.
# In the first fall_transition table of CELL, row 5:
#   negative  its first value negated (as the ss view once carried for dfbbp_1's RESET_B -> Q);
#   falling   its last two values swapped (a transition that falls as the load grows).
proc die {m} { puts "error: $m"; exit 1 }
lassign $argv in out cell mode
if {$mode ni {negative falling}} { die "usage: lib_transition_bad.tcl IN.lib OUT.lib CELL negative|falling" }
set f [open $in]; set text [read $f]; close $f
set k [string first "cell (\"sky130_lp_sc_12t__$cell\") \{" $text]
if {$k < 0} { die "no cell $cell in $in" }
set k [string first "fall_transition (" $text $k]
set k [string first "values(" $text $k]
# row 5: the 11th and 12th quote after values(
for {set j 0} {$j < 11} {incr j} { set k [string first "\"" $text [expr {$k + 1}]] }
set e [string first "\"" $text [expr {$k + 1}]]
set vals [lmap v [split [string range $text [expr {$k + 1}] [expr {$e - 1}]] ,] {string trim $v}]
if {$mode eq "negative"} {
    lset vals 0 [format %.7f [expr {-[lindex $vals 0]}]]
} else {
    set vals [lreplace $vals end-1 end [lindex $vals end] [lindex $vals end-1]]
}
set text [string replace $text [expr {$k + 1}] [expr {$e - 1}] [join $vals {, }]]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "$mode: $cell fall_transition row 5 now [join $vals {, }]"
