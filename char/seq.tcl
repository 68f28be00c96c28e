# Sequential functional check of Magic-extracted (R+C) flip-flops in ngspice against their Verilog models
# (iverilog), the clocked counterpart of char/func.tcl (same interface, same result files).
#   tclsh char/seq.tcl run CORNER OUTDIR ITEM...   one ngspice session for all items at one corner;
#                                                  writes OUTDIR/<label>.txt (first line PASS or FAIL ...)
#   tclsh char/seq.tcl verdict ?-damaged? OUTDIR LABEL   print one result; exit 0 only on PASS
#                                                  (-damaged: exit 1 only on FAIL, as in char/func.tcl)
#   tclsh char/seq.tcl timing                      print the stimulus schedule (times in ns)
# (char/bench.tcl run_checks and verdict: ITEM, exit status, env BUILD and MODELS.)
#
# The cell must have inputs CLK and D (rising-edge flop) and may have RESET_B and SET_B (active low,
# asynchronous).  Every cell gets the same timed stimulus (proc schedule):
#   CLK: period PERIOD (6 ns), 50 % duty, low first; rising edge of cycle c at c*PERIOD + PERIOD/2, falling
#     edge at (c+1)*PERIOD; linear 0-100 % ramps of SLEW (0.1 ns) on every input.
#   D, RESET_B, SET_B change only at fixed fractions of a cycle (0.125, 0.25 in the low phase, 0.75 in the
#     high phase), so every change is at least 0.75 ns (PERIOD/8) from any clock edge and every asynchronous
#     pulse lasts at least 3 ns (PERIOD/2): at ss the flop author found 0.4 ns pulses too short; our
#     flops' CLK-to-Q at ss is about 0.6 ns.
#   The sequence: asynchronous assertion to a known state and release; capture of 1 and of 0; hold (D
#   still over an edge, D changing in the high phase, and D 1-0-1 between edges); reset asserted in the
#   high phase and held over a rising edge with D = 1 (the clock keeps running), released in the low phase;
#   reset asserted in the low phase and released in the high phase; the same for set; on a cell with both:
#   both asserted (set wins), set released while reset is held, reset released while set is held, then
#   all released with the state held until the next edge; and a final capture of 1 and 0.
#   Pins a cell does not have skip their events; the clock runs through all CYCLES cycles.
# Every output is sampled SAMPLE (0.1 ns) before every clock edge, rising and falling, and must be on the
# side of VDD/2 the model gives, within FULL (10 %) of that rail.  Each output is loaded with LOAD (5 fF).
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set P [dict create PERIOD 6e-9 CYCLES 23 SAMPLE 0.1e-9 SLEW 0.1e-9 LOAD 5e-15 FULL 0.10 STEP 100e-12]
set SUPPLY {VPWR 1 VPB 1 VGND 0 VNB 0}
set ASYNC {RESET_B SET_B}

# ------------------------------------------------------------------ the stimulus
# Events {cycle fraction pin value comment}: pin A is the cell's first asynchronous pin (RESET_B, else SET_B).
set SCHEDULE {
    0  0.25  A        0 "assert A: Q forced"
    1  0.125 D        1 ""
    1  0.25  A        1 "release A in the low phase; edge 1 captures 1"
    2  0.25  D        0 "edge 2 captures 0"
    3  0.25  D        1 "edge 3 captures 1"
    3  0.75  D        0 "D changes in the high phase: Q holds 1; edge 4 captures 0, edge 5 holds 0"
    5  0.75  D        1 "edge 6 captures 1"
    6  0.75  D        0 ""
    7  0.25  D        1 "D 1-0-1 between edges 6 and 7: Q holds 1"
    7  0.75  RESET_B  0 "reset in the high phase: Q 0, held over edge 8 with D = 1"
    9  0.25  RESET_B  1 "release in the low phase: edge 9 captures 1"
    10 0.25  RESET_B  0 "reset in the low phase"
    10 0.75  RESET_B  1 "release in the high phase: Q stays 0 until edge 11 captures 1"
    12 0.25  D        0 "edge 12 captures 0"
    12 0.75  SET_B    0 "set in the high phase: Q 1, held over edge 13 with D = 0"
    14 0.25  SET_B    1 "release in the low phase: edge 14 captures 0"
    15 0.25  SET_B    0 "set in the low phase"
    15 0.75  SET_B    1 "release in the high phase: Q stays 1 until edge 16 captures 0"
    17 0.25  RESET_B* 0 "both: reset"
    17 0.75  SET_B*   0 "both asserted"
    18 0.25  SET_B*   1 "set released, reset held"
    18 0.75  SET_B*   0 "both asserted again"
    19 0.25  RESET_B* 1 "reset released, set held"
    20 0.25  SET_B*   1 "all released: Q holds until edge 20 captures 0"
    21 0.25  D        1 "edge 21 captures 1"
    22 0.25  D        0 "edge 22 captures 0"
}
# the events of one cell, sorted: {time pin value} (pin* rows only on a cell with both asynchronous pins)
proc schedule {inputs} {
    set async [lmap x $::ASYNC { expr {$x in $inputs ? $x : [continue]} }]
    set ev {}
    foreach {c f pin v why} $::SCHEDULE {
        if {$pin eq "A"} { set pin [lindex $async 0] }
        if {[string index $pin end] eq "*"} {
            if {[llength $async] < 2} continue
            set pin [string range $pin 0 end-1]
        }
        if {$pin ni $inputs} continue
        lappend ev [list [expr {($c + $f) * [p PERIOD]}] $pin $v]
    }
    lsort -real -index 0 $ev
}
# initial levels (t = 0): CLK and D low, asynchronous pins released
proc initial {pin} { expr {$pin in $::ASYNC ? 1 : 0} }
# sample times: SAMPLE before each rising and falling clock edge -> {time edge}
proc samples {} {
    set s {}
    set P [p PERIOD]
    for {set c 0} {$c < [p CYCLES]} {incr c} {
        lappend s [list [expr {$c * $P + $P / 2 - [p SAMPLE]}] "before rise $c"]
        lappend s [list [expr {($c + 1) * $P - [p SAMPLE]}] "before fall $c"]
    }
    return $s
}
proc ps {t} { expr {round($t * 1e12)} }

# ------------------------------------------------------------------ what a cell is
proc cell_info {label cell netlist} {
    set i [item_of $label $cell $netlist]
    set name [dict get $i name]
    foreach x {CLK D} { if {$x ni [dict get $i inputs]} { error "$name has no input $x: not a D flip-flop" } }
    foreach x [dict get $i inputs] {
        if {$x ni [concat CLK D $::ASYNC]} { error "$name: input $x is not one this bench drives (CLK D $::ASYNC)" }
    }
    if {![llength [dict get $i outputs]]} { error "$name has no outputs" }
    set m [dict get $i model]
    if {![file exists $m]} { error "no Verilog model $m" }
    if {![regexp "module\\s+$name\\M" [slurp $m]]} { error "$m has no module $name" }
    return $i
}

# ------------------------------------------------------------------ iverilog: expected outputs
# One testbench for all items, on the same timed stimulus (times in ps); prints "E label k out value".
proc expected {items dir} {
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    set models {}
    set acts {}
    foreach i $items {
        set l [dict get $i label]; set in [dict get $i inputs]; set out [dict get $i outputs]
        if {[dict get $i model] ni $models} { lappend models [dict get $i model] }
        append tb [tb_instance $l [dict get $i name] $in $out [concat {*}[lmap x $in {list $x [initial $x]}]]]
        foreach e [schedule $in] {
            lassign $e t pin v
            lappend acts [list [ps $t] 1 "${l}_$pin = 1'b$v;"]
        }
        set P [p PERIOD]
        for {set c 0} {$c < [p CYCLES]} {incr c} {
            lappend acts [list [ps [expr {$c * $P + $P / 2}]] 0 "${l}_CLK = 1'b1;"]
            lappend acts [list [ps [expr {($c + 1) * $P}]] 0 "${l}_CLK = 1'b0;"]
        }
        set k 0
        foreach s [samples] {
            foreach x $out { lappend acts [list [ps [lindex $s 0]] 2 "\$display(\"E $l $k $x %b\", ${l}_$x);"] }
            incr k
        }
    }
    append tb "initial begin\n"
    set now 0
    foreach a [lsort -integer -index 0 [lsort -integer -index 1 $acts]] {
        lassign $a t - code
        if {$t > $now} { append tb "  #[format %.3f [expr {($t - $now) / 1000.0}]];\n"; set now $t }
        append tb "  $code\n"
    }
    append tb "end\nendmodule\n"
    model_values $dir $tb $models
}

# ------------------------------------------------------------------ the ngspice deck
proc net {i pin} { return "n_[dict get $i label]_$pin" }
proc pin_net {i pin} {
    if {[dict exists $::SUPPLY $pin]} { return [expr {[dict get $::SUPPLY $pin] ? "vdd" : "0"}] }
    net $i $pin
}

proc deck {items corner exp} {
    lassign [corner $corner] vdd temp
    set ::M [dict create]
    set S [p SLEW]; set P [p PERIOD]
    # KLU: the same levels as the default solver (within 1e-11 V here) in half the time
    set d [deck_head "sequential bench, corner $corner ($vdd V, $temp C), written by char/seq.tcl" $corner {.options klu}]
    append d "Vdd vdd 0 DC $vdd\n"
    set meas ""
    foreach i $items {
        set l [dict get $i label]
        append d ".subckt dut_$l [dict get $i ports]\n[dict get $i body].ends\n"
        append d "X$l [lmap x [dict get $i ports] {pin_net $i $x}] dut_$l\n"
        append d "V[net $i CLK] [net $i CLK] 0 PULSE(0 $vdd [expr {$P / 2}] $S $S [expr {$P / 2 - $S}] $P)\n"
        foreach x [dict get $i inputs] {
            if {$x eq "CLK"} continue
            set ev [lmap e [schedule [dict get $i inputs]] { lassign $e t pin v; expr {$pin eq $x ? [list $t $v] : [continue]} }]
            append d "V[net $i $x] [net $i $x] 0 [pwl_src [level_pts [initial $x] $ev $S] $vdd]\n"
        }
        foreach x [dict get $i outputs] {
            append d "C[net $i $x] [net $i $x] 0 [p LOAD]\n"
            set k 0
            foreach s [samples] {
                set id m[dict size $::M]
                dict set ::M $id [list $l $k $x]
                append meas "meas tran $id find v([net $i $x]) at=[lindex $s 0]\n"
                incr k
            }
        }
    }
    append d ".control\nset num_threads=1\ntran [p STEP] [expr {[p CYCLES] * $P}]\n$meas"
    append d "quit\n.endc\n.end\n"
}

# ------------------------------------------------------------------ judging
# one result per item: list {problems report-lines}, the stimulus first; an item that cannot be judged fails
proc judge {i corner res exp} {
    if {[catch {judge_item $i $corner $res $exp} r]} { set r [list [list "cannot judge: $r"] {}] }
    lassign $r bad lines
    list $bad [concat [list [stimulus]] $lines]
}
proc judge_item {i corner res exp} {
    lassign [corner $corner] vdd
    set l [dict get $i label]; set lines {}; set bad {}
    set smp [samples]
    dict for {id what} $::M {
        lassign $what ml k x
        if {$ml ne $l} continue
        lassign [lindex $smp $k] t edge
        if {![dict exists $res $id]} { lappend bad "no ngspice result for $x at [format %.2f [expr {$t*1e9}]] ns"; continue }
        set v [dict get $res $id]
        if {![dict exists $exp $l $k $x]} { lappend bad "no model value for $x at sample $k"; continue }
        set want [dict get $exp $l $k $x]
        set at [format "%.2f ns (%s)" [expr {$t * 1e9}] $edge]
        set vf [format %.3f $v]
        if {$vf eq "-0.000"} { set vf 0.000 }
        lappend lines "$at  $x=$vf V  model $want"
        set f [level_fault $at $x $v $want $vdd]
        if {$f ne ""} { lappend bad $f }
    }
    list $bad $lines
}

# ------------------------------------------------------------------ run
proc stimulus {} {
    set P [p PERIOD]
    return "stimulus: CLK period [format %g [expr {$P*1e9}]] ns, [p CYCLES] cycles, input ramps [format %g [expr {[p SLEW]*1e9}]] ns; samples [format %g [expr {[p SAMPLE]*1e9}]] ns before every clock edge; load [format %g [expr {[p LOAD]*1e15}]] fF; levels within [expr {round([p FULL]*100)}] % of the rails"
}

proc timing {} {
    puts [format "CLK: period %g ns, rising edge of cycle c at c x %g + %g ns, falling at (c+1) x %g ns, %d cycles" \
        [expr {[p PERIOD]*1e9}] [expr {[p PERIOD]*1e9}] [expr {[p PERIOD]*0.5e9}] [expr {[p PERIOD]*1e9}] [p CYCLES]]
    foreach {c f pin v why} $::SCHEDULE {
        puts [format "%7.2f ns  %-8s %s  %s" [expr {($c + $f) * [p PERIOD] * 1e9}] $pin $v $why]
    }
}

set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 3} { die "usage: seq.tcl run CORNER OUTDIR ITEM..." }; run_checks seq {*}$args }
    verdict { verdict {*}$args }
    timing  { timing }
    default { die "usage: seq.tcl run CORNER OUTDIR ITEM... | verdict ?-damaged? OUTDIR LABEL | timing" }
}
