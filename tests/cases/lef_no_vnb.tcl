# tclsh tests/cases/lef_no_vnb.tcl IN.lef OUT.lef : the damaged LEF case: inv_1 without its VNB pin, as Magic's
# `lef write` gives it (it writes no pin for a label on pwell) while the Liberty has the pg_pin VNB.
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
set a [string first "MACRO sky130_lp_sc_12t__inv_1\n" $t]
set p [string first "  PIN VNB\n" $t $a]
set e [string first "  END VNB\n" $t $p]
set m [string first "END sky130_lp_sc_12t__inv_1\n" $t $a]
if {$a < 0 || $p < 0 || $e < 0 || $p > $m} { puts "error: no inv_1 pin VNB in $in"; exit 1 }
set t [string replace $t $p [expr {$e + [string length "  END VNB\n"] - 1}]]
set f [open $out w]; puts -nonewline $f $t; close $f
