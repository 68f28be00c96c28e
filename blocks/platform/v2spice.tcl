# tclsh blocks/platform/v2spice.tcl ROUTED_PG.v TOP CELLDIR OUT.spice : the LVS schematic of a routed block:
# its Verilog netlist (OpenROAD write_verilog -include_pwr_gnd) as a SPICE subcircuit of cell instances,
# followed by each used cell's hand-written CDL (CELLDIR/<cell>/<lib>__<cell>.cdl).  A CDL pin the Verilog
# leaves open is joined by BULK (the body pin to its rail).  Cells whose CDL has no
# device (tap, fill) are left out: they join nothing the rails do not already join.
set BULK {VPB VPWR VNB VGND}
set LIB sky130_lp_sc_12t__
proc die {m} { puts stderr "error: $m"; exit 1 }
if {[llength $argv] != 4} { die "usage: v2spice.tcl ROUTED_PG.v TOP CELLDIR OUT.spice" }
lassign $argv vfile top celldir out
if {![file readable $vfile]} { die "cannot read $vfile" }
set fh [open $vfile]; set v [read $fh]; close $fh
regsub -all {//[^\n]*} $v {} v
regsub -all {/\*.*?\*/} $v {} v
# (string searches: a regexp with a lazy quantifier over the whole file took seconds)
set a [string first "module $top " $v]; if {$a < 0} { set a [string first "module $top(" $v] }
if {$a < 0} { die "$vfile has no module $top" }
set p0 [string first "(" $v $a]; set p1 [string first ");" $v $p0]; set e [string first "endmodule" $v $p1]
if {$p0 < 0 || $p1 < 0 || $e < 0} { die "$vfile: module $top is not complete" }
set ports [string range $v [expr {$p0 + 1}] [expr {$p1 - 1}]]
set body [string range $v [expr {$p1 + 2}] [expr {$e - 1}]]
set ports [regsub -all {[\s,]+} [string trim $ports] { }]
if {[regexp {\massign\M} $body]} { die "$vfile has assign statements: not a pure cell netlist" }
set insts {}; set cdl {}; set used {}
foreach stmt [split $body ";"] {
    set stmt [string trim $stmt]
    if {$stmt eq "" || [regexp {^(input|output|inout|wire)\M} $stmt]} continue
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell inst conns]} { die "cannot read statement: [string range $stmt 0 80]" }
    if {![string match $LIB* $cell]} { die "$inst is a $cell, not one of our cells" }
    set pins [dict create]
    foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $conns] { dict set pins $p $n }
    set c [string range $cell [string length $LIB] end]
    if {![dict exists $cdl $cell]} {
        set f [file join $celldir $c $cell.cdl]
        if {![file readable $f]} { die "no CDL for $cell ($f)" }
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> order]} { die "$f has no .subckt $cell" }
        dict set cdl $cell [list [string trim $order] $t [regexp -line {^X} $t]]
    }
    lassign [dict get $cdl $cell] order - hasdev
    if {!$hasdev} continue
    set nets {}
    foreach p $order {
        if {[dict exists $pins $p]} { lappend nets [dict get $pins $p]
        } elseif {[dict exists $BULK $p] && [dict exists $pins [dict get $BULK $p]]} { lappend nets [dict get $pins [dict get $BULK $p]]
        } else { die "$inst ($cell): pin $p is not connected" }
    }
    foreach p [dict keys $pins] { if {$p ni $order} { die "$inst: pin $p is not in the CDL of $cell" } }
    lappend insts "X$inst [join $nets] $cell"
    dict set used $cell 1
}
set t "* $top: LVS schematic from $vfile and our hand-written CDLs (blocks/platform/v2spice.tcl)\n"
foreach cell [lsort [dict keys $used]] { append t [lindex [dict get $cdl $cell] 1] "\n" }
append t ".subckt $top $ports\n" [join $insts \n] "\n.ends\n"
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "wrote $out: [llength $insts] instances of [dict size $used] cells"
