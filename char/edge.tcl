# tclsh char/edge.tcl CORNER OUTFILE : the input edge of the Liberty benches, measured at one corner.
# Why: a cell in a netlist is driven by another cell, not by a linear ramp.  In a chain of our inv_1 (ngspice,
# RC extraction, tt) a stage driven by the chain's own node waveform, replayed from an ideal source, gave the
# chain's stage delay to 0.1 ps; a linear ramp of the same 20-80 % slew gave it 5-8 % faster and its falling
# output slew 17 % smaller, and a Liberty built on such ramps made OpenSTA's ro_div inverter ring faster than
# ngspice's.  So every bench drives its inputs with this edge:
# the waveform of a node in a chain of the library's own inv_1 (RC netlist, each stage loaded by the next),
# normalized: level v (fraction of the swing) against u = (t - t50) / slew(20-80 %), and stretched to each
# table slew.
# Writes OUTFILE: a Tcl dict {corner C rise {u v ...} fall {u v ...}}; v runs 0 -> 1 for both edges (a falling
# edge is 1 - v of the swing).  Progress and the measured slews go to stdout.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_cells.tcl]
# chain length and the node sampled: the ramp's own shape is gone after three stages (stages 3 to 7 of such a
# chain agree to 0.1 ps)
set STAGES 8
set NODE 4
# levels sampled (fractions of the swing), the rails reached on the line through the last two.  Why not
# more: every PWL corner is a time-step breakpoint in ngspice, and the tail beyond 98 % (the falling edge
# creeps from 98 % to 99.5 % over two more slews) would more than double every flop bench's windows; against
# 23 levels from 0.5 % to 99.5 % these 13 moved inv_1's tt tables by 0.2 % on average, 2.1 % at most.
set LEVELS {0.01 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98}

# the time at which the sampled data crosses level X going the edge's way, searching from index K by STEP
# (-1: backwards from the 50 % crossing, +1: forwards); linear between samples
proc crossing {ts vs k step x} {
    set n [llength $ts]
    for {set j $k} {$j > 0 && $j < $n - 1} {incr j $step} {
        set a [lindex $vs $j]; set b [lindex $vs [expr {$j + $step}]]
        if {($a - $x) * ($b - $x) <= 0 && $a != $b} {
            set ta [lindex $ts $j]; set tb [lindex $ts [expr {$j + $step}]]
            return [expr {$ta + ($tb - $ta) * ($x - $a) / ($b - $a)}]
        }
    }
    error "the chain's node never crosses [format %.3f $x] of the swing"
}
# one edge of the sampled node, normalized; VS already 0 -> 1 in the edge's direction
proc normalize {ts vs} {
    set k 0
    while {[lindex $vs $k] < 0.5} { incr k }
    set t50 [crossing $ts $vs $k -1 0.5]
    set t20 [crossing $ts $vs $k -1 0.2]; set t80 [crossing $ts $vs [expr {$k - 1}] 1 0.8]
    set s [expr {$t80 - $t20}]
    set pts {}
    foreach x $::LEVELS {
        set t [expr {$x < 0.5 ? [crossing $ts $vs $k -1 $x] : [crossing $ts $vs [expr {$k - 1}] 1 $x]}]
        lappend pts [format %.4f [expr {($t - $t50) / $s}]] $x
    }
    # the rails, reached on the line through the last two levels
    lassign [lrange $pts 0 3] u0 x0 u1 x1
    set pts [linsert $pts 0 [format %.4f [expr {$u0 - ($u1 - $u0) * $x0 / ($x1 - $x0)}]] 0]
    lassign [lrange $pts end-3 end] u0 x0 u1 x1
    lappend pts [format %.4f [expr {$u1 + ($u1 - $u0) * (1 - $x1) / ($x1 - $x0)}]] 1
    list $pts $s
}

lassign $argv corner out
if {$out eq ""} { die "usage: edge.tcl CORNER OUTFILE" }
lassign [corner $corner] vdd temp
models_of $corner
if {[catch {cell_info inv_1} i]} { die $i }
lassign [rc_netlist $i] ports body
set dir [file rootname $out].work
file delete -force $dir; file mkdir $dir
set n [deck_head "the input edge of the Liberty benches at $corner: char/edge.tcl" $corner $::SPICEOPT]
append n ".subckt [dict get $i name] $ports\n$body.ends\nVdd vdd 0 DC $vdd\n"
append n "Vin n0 0 PWL(0 0 0.1n 0 0.2n $vdd 1.5n $vdd 1.6n 0)\n"
for {set k 1} {$k <= $STAGES} {incr k} {
    set conn {}
    foreach p $ports {
        switch -- $p { A { lappend conn n[expr {$k - 1}] } Y { lappend conn n$k } VPWR - VPB { lappend conn vdd } default { lappend conn 0 } }
    }
    append n "X$k $conn [dict get $i name]\n"
}
append n "Cend n$STAGES 0 [expr {$::LOAD_MIN}]p\n"
append n ".control\nset num_threads=1\noption $::TABLE_OPT\ntran 0.1p 3n 0 0.1p\nwrdata node.dat v(n$NODE)\nquit\n.endc\n.end\n"
spit $dir/edge.cir $n
puts "edge $corner: chain of [dict get $i cell] x $STAGES, node $NODE"
lassign [ngspice_batch $dir edge.cir $dir/edge.log] rc msg
if {$rc && ![file exists $dir/node.dat]} {
    die "ngspice failed on $dir/edge.cir: [lindex [split $msg \n] 0]"
}
# the node rises with the input (an even stage) at about 0.2 ns and falls at about 1.6 ns
set tr {}; set vr {}; set tf {}; set vf {}
foreach line [split [slurp $dir/node.dat] \n] {
    if {[llength $line] < 2 || ![string is double -strict [lindex $line 0]]} continue
    lassign $line t v
    if {$t < 1.0e-9} { lappend tr $t; lappend vr [expr {$v / $vdd}] } else { lappend tf $t; lappend vf [expr {1 - $v / $vdd}] }
}
if {[llength $tr] < 100 || [llength $tf] < 100} { die "ngspice wrote no waveform ($dir/edge.log)" }
lassign [normalize $tr $vr] rise sr
lassign [normalize $tf $vf] fall sf
puts [format "edge %s: rising 20-80 %% %.1f ps over u %.2f .. %.2f; falling %.1f ps over u %.2f .. %.2f" \
    $corner [expr {$sr * 1e12}] [lindex $rise 0] [lindex $rise end-1] [expr {$sf * 1e12}] [lindex $fall 0] [lindex $fall end-1]]
file mkdir [file dirname $out]
spit $out.tmp "corner $corner\nrise {$rise}\nfall {$fall}\n"
file rename -force $out.tmp $out
