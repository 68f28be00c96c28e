# tclsh tests/cases/lib_when_swapped.tcl IN.lib OUT.lib CELL : the damaged Liberty case "static-pin conditions
# swapped".  In CELL (a cell with static pins, e.g. dlyinv_1) every `when` and `sdf_cond` of a single static pin
# changes sense (S <-> !S), as a writer that labelled the conditional tables the wrong way round would.  The
# re-simulation check (char/lib_check.tcl), which runs every condition of a conditional arc, must reject it.
proc die {m} { puts "error: $m"; exit 1 }
lassign $argv in out cell
if {$cell eq ""} { die "usage: lib_when_swapped.tcl IN.lib OUT.lib CELL" }
set name sky130_lp_sc_12t__$cell
set f [open $in]; set text [read $f]; close $f
set a [string first "cell (\"$name\") \{" $text]
if {$a < 0} { die "no cell $name in $in" }
set b [string first "\n    cell (" $text [expr {$a + 1}]]
if {$b < 0} { set b [string length $text] }
set body [string range $text $a [expr {$b - 1}]]
set n 0
# when : "S" <-> "!S", sdf_cond : "S == 1'b1" <-> "S == 1'b0" (a placeholder keeps the two swaps apart)
foreach {re} {{when : "!(\w+)";} {when : "(\w+)";}} sub {{when : "@\1";} {when : "!\1";}} {
    incr n [regsub -all $re $body $sub body]
}
set body [string map {{when : "@} {when : "}} $body]
regsub -all {== 1'b1} $body {== 1'b@} body
regsub -all {== 1'b0} $body {== 1'b1} body
regsub -all {== 1'b@} $body {== 1'b0} body
if {$n < 2} { die "$name in $in has no conditional arcs on a single static pin to swap" }
set f [open $out w]; puts -nonewline $f [string replace $text $a [expr {$b - 1}] $body]; close $f
puts "$out: $n conditions of $name swapped"
