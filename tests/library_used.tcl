# tclsh tests/library_used.tcl CELLS_LIST BLOCK=STATS... : every cell of the library list is placed in at least one
# routed block (the blocks' route/stats.tcl, blocks/platform/place_util.tcl write_stats: cells, by master).
# Prints each cell's count per block; a cell no block uses is an error.
proc die {m} { puts "error: $m"; exit 1 }
if {[llength $argv] < 2} { die "usage: library_used.tcl CELLS_LIST BLOCK=STATS..." }
set argv [lassign $argv list]
set fh [open $list]; set cells [lsearch -all -inline -not -regexp [split [read $fh] \n] {^#|^\s*$}]; close $fh
set used {}
foreach a $argv {
    if {![regexp {^(\w+)=(.+)$} $a -> name f]} { die "not BLOCK=STATS: $a" }
    if {![file readable $f]} { die "cannot read $f" }
    set fh [open $f]; set s [read $fh]; close $fh
    if {![dict exists $s cells]} { die "$f has no cells" }
    dict for {m n} [dict get $s cells] { dict set used [regsub {^.*__} $m {}] $name $n }
}
set missing {}
foreach c $cells {
    if {![dict exists $used $c]} { lappend missing $c; continue }
    puts [format "%-14s %s" $c [dict get $used $c]]
}
if {[llength $missing]} { die "no block uses [join $missing {, }] ([llength $missing] of [llength $cells] cells)" }
puts "every one of the [llength $cells] cells is placed in a block"
