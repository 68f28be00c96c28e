# Flop resolution check: each flop alone (its Magic RC netlist) clocked fast at a slow corner must bring every
# output within FULL of its rail after each edge and keep it there until the next edge.
#   tclsh char/resolve.tcl run CORNER OUTDIR ITEM...      one ngspice session; OUTDIR/<label>.txt (PASS / FAIL)
#   tclsh char/resolve.tcl verdict ?-damaged? OUTDIR LABEL as char/seq.tcl verdict
#   tclsh char/resolve.tcl scan CORNER OUTDIR HIGH GHZ... ITEM...   every ITEM at every frequency: a table
# ITEM: a cell (its build/cells RC netlist) or LABEL=CELL@NETLIST (a damaged copy), as char/seq.tcl.
#
# Why: at ss our first dfbbp_1 passed char/seq.tcl (6 ns period) but at 0.8 GHz, 40 % high, its slave closed
# undecided (s and sb both near 1 V) after the first 0 that followed a run of 1s, and Q crept 0.4 V off its
# rail within the next cycle.  A reading at the edge alone misses a creep: Q is judged over the whole cycle.
#   Clock: GHZ (0.8 GHz, the pipeline's test frequency at ss, reports/robustness.md), high HIGHS of the
#     period (40, 50 and 60 %: the launch and capture flops run at 40 %, and either latch may get the short
#     phase), linear 0-100 % edges of SLEW; rising edge k at (k + 1) T.
#   D: BITS after WARMUP zeros, each bit crossing 50 % DT after the edge before the one that captures it (the
#     pipeline's launch timing, pipeline/sim.tcl DHOLD): D is still when the master opens, so a failure is a
#     latch too slow for its clock phase, not a setup violation.  Runs of 1s and 0s of 1 to 4: the diagnosis
#     found the first 0 after a run of 1s the worst.  Asynchronous inputs held inactive (high).
#   Pass: for every judged bit and output (Q_N the complement), the output reaches FULL x VDD of its rail
#     after the capturing edge, before the next edge, and stays there from then until the next edge; LOAD on
#     every output.  The result gives the smallest slack (next edge - arrival) of each clock.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::ROOT tcl circuit.tcl]
set P [dict create GHZ 0.8 HIGHS {0.40 0.50 0.60} SLEW 0.1e-9 DT 100e-12 LOAD 5e-15 FULL 0.10 STEP 10e-12]
set WARMUP 2
set BITS {1 1 1 0 0 0 1 1 0 0 1 0 1 0 1 1 1 1 0 1}
set ASYNC {RESET_B SET_B}
set SUPPLY {VPWR vdd VPB vdd VGND 0 VNB 0}
proc p {k} { dict get $::P $k }

# {label cell netlist name inputs outputs ports body}
proc item {a} {
    if {![regexp {^(?:([A-Za-z0-9_]+)=)?([A-Za-z0-9_]+)(?:@(.+))?$} $a -> label cell nl]} { die "bad item '$a'" }
    if {$label eq ""} { set label $cell }
    set name ${::LIB}__$cell
    if {$nl eq ""} { set nl [file join $::BUILD cells $cell $name.rc.spice] }
    set src [file join $::ROOT cells [func_of $cell] circuit.tcl]
    if {![dict exists $::CIRCUITS $name]} { namespace eval :: [list source $src] }
    set c [dict get $::CIRCUITS $name]
    if {![file exists $nl]} { error "no RC netlist $nl" }
    lassign [read_subckt $nl $name] ports body
    dict create label $label cell $cell name $name inputs [dict get $c inputs] outputs [dict get $c outputs] \
        ports $ports body $body
}
# the clocked instances: one per (item, period, high fraction)
proc inst_name {k} { return "i$k" }
proc edge_t {T k} { expr {($k + 1) * $T} }
proc d_pwl {T vdd} {
    set full [concat [lrepeat $::WARMUP 0] $::BITS]
    set pts [list 0 0]; set prev 0; set S [p SLEW]
    for {set k 1} {$k < [llength $full]} {incr k} {
        set b [lindex $full $k]
        if {$b == $prev} continue
        set t [expr {[edge_t $T [expr {$k - 1}]] + [p DT] - $S / 2}]
        lappend pts $t [expr {$prev * $vdd}] [expr {$t + $S}] [expr {$b * $vdd}]
        set prev $b
    }
    return $pts
}
proc deck {insts corner} {
    lassign [corner $corner] vdd temp
    set S [p SLEW]
    set d "* flop resolution bench, corner $corner ($vdd V, $temp C), written by char/resolve.tcl\n"
    append d ".include [file normalize $::MODELS/$corner.spice]\n.temp $temp\n$::SPICEOPT\nVdd vdd 0 DC $vdd\n"
    set done {}; set save {}; set tstop 0
    foreach {k it} $insts {
        lassign $it i T H
        set l [dict get $i label]
        if {$l ni $done} { append d ".subckt dut_$l [dict get $i ports]\n[dict get $i body].ends\n"; lappend done $l }
        set n [inst_name $k]
        set conn [dict merge $::SUPPLY [dict create CLK clk_$n D d_$n]]
        foreach x $::ASYNC { dict set conn $x vdd }
        foreach x [dict get $i outputs] { dict set conn $x ${n}_$x }
        append d "X$n [lmap x [dict get $i ports] {dict get $conn $x}] dut_$l\n"
        append d "Vclk_$n clk_$n 0 PULSE(0 $vdd [expr {$T - $S / 2}] $S $S [expr {$H * $T - $S}] $T)\n"
        append d "Vd_$n d_$n 0 PWL([d_pwl $T $vdd])\n"
        foreach x [dict get $i outputs] { append d "C${n}_$x ${n}_$x 0 [p LOAD]\n"; lappend save v(${n}_$x) }
        set tstop [expr {max($tstop, [edge_t $T [expr {$::WARMUP + [llength $::BITS]}]])}]
    }
    append d ".save [join $save]\n.control\nset num_threads=1\ntran [p STEP] $tstop\nset wr_singlescale\n"
    append d "wrdata wave.txt [join $save]\nquit\n.endc\n.end\n"
    list $d $save
}
proc read_wave {file names} {
    set w [dict create t {}]
    foreach n $names { dict set w $n {} }
    set h [open $file]
    while {[gets $h line] >= 0} {
        if {![string is double -strict [lindex $line 0]]} continue
        dict lappend w t [lindex $line 0]
        foreach n $names v [lrange $line 1 end] { dict lappend w $n $v }
    }
    close $h
    return $w
}
# one output of one instance: {problems min_slack}
proc judge_out {tl vl T vdd inv} {
    set full [concat [lrepeat $::WARMUP 0] $::BITS]
    set band [expr {[p FULL] * $vdd}]
    set bad {}; set slack ""; set j 0; set n [llength $tl]
    for {set k $::WARMUP} {$k < [llength $full]} {incr k} {
        set want [expr {[lindex $full $k] ^ $inv}]
        set te [edge_t $T $k]; set tn [edge_t $T [expr {$k + 1}]]
        while {$j < $n && [lindex $tl $j] < $te} { incr j }
        set ta ""
        for {} {$j < $n && [lindex $tl $j] < $tn} {incr j} {
            set off [expr {abs([lindex $vl $j] - $want * $vdd)}]
            if {$ta eq "" && $off <= $band} { set ta [lindex $tl $j] }
            if {$ta ne "" && $off > $band} {
                lappend bad [format "bit %d (%d): off its rail by %.2f V at %.3f ns, after arriving at %.3f ns" \
                    [expr {$k - $::WARMUP}] $want $off [expr {[lindex $tl $j] * 1e9}] [expr {$ta * 1e9}]]
                break
            }
        }
        if {$ta eq ""} {
            lappend bad [format "bit %d (%d): not within %.0f %% of the rail before the next edge" [expr {$k - $::WARMUP}] $want [expr {[p FULL] * 100}]]
            continue
        }
        set s [expr {$tn - $ta}]
        if {$slack eq "" || $s < $slack} { set slack $s }
    }
    list $bad $slack
}
proc simulate {insts corner dir} {
    file mkdir $dir
    lassign [deck $insts $corner] d save
    spit $dir/bench.cir $d
    spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    file delete -force $dir/wave.txt
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b bench.cir" > $dir/ngspice.log 2>@1} msg]
    puts "ngspice $corner: [expr {[llength $insts] / 2}] clocked flops in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    if {$rc || ![file exists $dir/wave.txt]} { die "ngspice failed (see $dir/ngspice.log): $msg" }
    read_wave $dir/wave.txt $save
}
# {problems {high slack ...}} of every instance of one label
proc judge {insts w label corner} {
    lassign [corner $corner] vdd
    set bad {}; set notes {}
    foreach {k it} $insts {
        lassign $it i T H
        if {[dict get $i label] ne $label} continue
        set worst ""
        foreach x [dict get $i outputs] {
            lassign [judge_out [dict get $w t] [dict get $w v([inst_name $k]_$x)] $T $vdd [expr {$x eq "Q_N"}]] b s
            foreach m $b { lappend bad [format "%.2f GHz %.0f %% high, %s: %s" [expr {1e-9 / $T}] [expr {$H * 100}] $x $m] }
            if {$s ne "" && ($worst eq "" || $s < $worst)} { set worst $s }
        }
        lappend notes [format "%.2f GHz, %.0f %% high: smallest slack (next edge - arrival within %.0f %%) %s" \
            [expr {1e-9 / $T}] [expr {$H * 100}] [expr {[p FULL] * 100}] \
            [expr {$worst eq "" ? "-" : [format "%.0f ps" [expr {$worst * 1e12}]]}]]
    }
    list $bad $notes
}
proc run {corner dir args} {
    set T [expr {1e-9 / [p GHZ]}]
    set insts {}; set k 0; set labels {}
    foreach a $args {
        set i [item $a]
        lappend labels [dict get $i label]
        foreach H [p HIGHS] { lappend insts [incr k] [list $i $T $H] }
    }
    set w [simulate $insts $corner $dir]
    set failed 0
    foreach l $labels {
        lassign [judge $insts $w $l $corner] bad notes
        set head [expr {[llength $bad] ? "FAIL $l $corner: [lindex $bad 0]" : "PASS $l $corner"}]
        if {[llength $bad] > 1} { append head " (and [expr {[llength $bad] - 1}] more)" }
        set cond [format "clock %.2f GHz, high %s %%, edges %.0f ps; D %.0f ps after each edge; bits %s after %d zeros; load %.0f fF" \
            [p GHZ] [join [lmap h [p HIGHS] {expr {round($h * 100)}}] /] [expr {[p SLEW] * 1e12}] [expr {[p DT] * 1e12}] \
            [join $::BITS ""] $::WARMUP [expr {[p LOAD] * 1e15}]]
        spit $dir/$l.txt [join [concat [list $head] $bad [list "" $cond] $notes] \n]\n
        puts $head
        if {[llength $bad]} { set failed 1 }
    }
    exit $failed
}
# every item at each frequency (one high fraction): PASS/FAIL and the slack, a row a frequency
proc scan {corner dir H args} {
    set ghz {}
    while {[llength $args] && [string is double -strict [lindex $args 0]]} { lappend ghz [lindex $args 0]; set args [lrange $args 1 end] }
    set insts {}; set k 0; set labels {}
    foreach a $args {
        set i [item $a]
        lappend labels [dict get $i label]
        foreach f $ghz { lappend insts [incr k] [list $i [expr {1e-9 / $f}] $H] }
    }
    set w [simulate $insts $corner $dir]
    foreach l $labels {
        foreach {k it} $insts {
            lassign $it i T
            if {[dict get $i label] ne $l} continue
            lassign [judge [list $k $it] $w $l $corner] bad notes
            puts [format "%-12s %s %s" $l [expr {[llength $bad] ? "FAIL" : "PASS"}] [lindex $notes 0]]
            if {[llength $bad]} { puts "    [lindex $bad 0]" }
        }
    }
}
set args [lassign $argv mode]
switch -- $mode {
    run     { run {*}$args }
    scan    { scan {*}$args }
    verdict { verdict {*}$args }
    default { die "usage: resolve.tcl run CORNER OUTDIR ITEM... | scan CORNER OUTDIR HIGH GHZ... ITEM... | verdict ?-damaged? OUTDIR LABEL" }
}
