# tclsh tests/cases/lib_one_digit.tcl IN.lib OUT.lib : the damaged committed Liberty: the first number of the
# first cell_rise table (inv_1's) changed in its last (7th) digit, the size of the folder-dependent differences
# the committed-equals-built check must catch.
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
set a [string first "cell_rise (" $t]
if {$a < 0 || ![regexp -indices -start $a {values\("(\d+\.\d{7})} $t -> r]} { puts "error: no cell_rise values in $in"; exit 1 }
lassign $r x y
set d [string index $t $y]
set t [string replace $t $y $y [expr {($d + 1) % 10}]]
set f [open $out w]; puts -nonewline $f $t; close $f
