# tclsh blocks/ro_div/osc.tcl sim DIR CORNER MODELS : ngspice on the Magic RC extraction of the routed, merged
#     block (DIR/rc/ro_div_rc.spice, every device with the R and C of its routed wires): reset, then both rings
#     enabled; measures the period of each ring's last node, its clkbuf_4 output and its divider's first two
#     stages.  Writes DIR/osc_<corner>/ (deck, log) and DIR/spice_<corner>.tcl.
# tclsh blocks/ro_div/osc.tcl freq DIR CORNER : each ring's ngspice period against OpenSTA's (DIR/sta_<corner>.tcl)
# tclsh blocks/ro_div/osc.tcl div DIR CORNER  : each divider's first stages against the ring period: f/2, f/4
# env STA_SCALE (damaged cases only): OpenSTA's periods multiplied by it, as if its ring were longer or shorter.
#
# Why the whole block is simulated and not an oscillator cut out of it: the rings' neighbours (coupling, the
# dividers' loads, the clock buffer) are exactly what the routed extraction adds, and a cut would have to
# guess them.  It runs in minutes because the supplies are ideal sources (magic_rc.tcl extracts no R for
# VPWR/VGND: 9213 of 11971 resistors) and because of KLU: 5 ns took 13 min with ngspice's default SPARSE
# solver and 56 s with KLU on this netlist.
#
# Tolerance of freq: OpenSTA's period within -5 % .. +15 % of ngspice's.  OpenSTA sums 62 Liberty arcs a loop;
# each arc comes from the same transistor models on the same cells' extraction, but NLDM reduces a stage's load
# to one pin capacitance and its input to one slew, and such an error has one sign per stage and adds up over
# the loop rather than averaging out.  Here OpenSTA comes out slower than ngspice, mostly through the pin
# capacitance (char/liberty.tcl: it counts the receiving gate's whole Miller charge, which a driver only partly
# sees by its 50 % point).  STA is allowed to be slower (pessimistic, up to 15 %) but
# not more than 5 % faster than the transistors: an optimistic loop delay would be wrong sign-off.  One ring
# stage is 3.2 % of the period; the window catches a ring 6 stages longer or shorter than simulated.
set TOL_SLOW 0.15
set TOL_FAST 0.05
# the divider ratios are counts: 2 % absorbs only the measuring (crossings interpolated between time steps)
set TOL_DIV 0.02
set CORNERS {tt {1.80 25} ss {1.60 100}}
set RINGS {ri {inverter di} rn {NAND dn}}
proc die {m} { puts "error: $m"; exit 1 }
proc slurp {f} { if {![file readable $f]} { die "cannot read $f" }; set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
if {[llength $argv] < 3} { die "usage: osc.tcl sim|freq|div DIR CORNER ?MODELS?" }
lassign $argv mode dir corner models
if {![dict exists $CORNERS $corner]} { die "unknown corner $corner" }
lassign [dict get $CORNERS $corner] vdd temp
source [file join [file dirname [info script]] config.tcl]
set N [dict get $::BLOCK ring_stages]
set top [dict get $::BLOCK top]

# measurement windows: node, first and last rising crossing, periods between them.  The enable launches one
# edge that circulates, so the ring is periodic from its first period on; q0 rises on clk rises 1 3 5, q1 on
# clk rises 1 5: every window ends by the 5th clk rise, and the run by 6 periods after the enable.
proc windows {r d} {
    set N [dict get $::BLOCK ring_stages]
    return [list ${r}_ring ${r}_n[expr {$N - 1}] 2 5 3  ${r}_clk ${r}_clk 2 5 3  ${d}_q0 ${d}_q0 1 3 2  ${d}_q1 ${d}_q1 1 2 1]
}

proc simulate {dir corner models vdd temp} {
    global top RINGS
    set rc [file normalize $dir/rc/${top}_rc.spice]
    set t [slurp $rc]
    if {![regexp "\\.subckt ${top}_rc (\[^\\n\]*(?:\\n\\+\[^\\n\]*)*)" $t -> ports]} { die "$rc has no .subckt ${top}_rc" }
    set ports [string map {"\n+" " "} $ports]
    # the run lasts 6 periods of the slower ring after the enable (1 ns) plus 1 ns for the last flop's
    # clock-to-Q; OpenSTA's period sizes it (STA 5 % faster than ngspice still leaves 0.7 periods to spare)
    set sta [slurp $dir/sta_$corner.tcl]
    set Tsta [expr {max([dict get $sta ri_period_ns], [dict get $sta rn_period_ns])}]
    set tstop [format %.1f [expr {2.0 + 6 * $Tsta}]]
    set out $dir/osc_$corner; file delete -force $out; file mkdir $out
    set levels [list en_inv "PWL(0 0 1n 0 1.02n $vdd)" en_nand "PWL(0 0 1n 0 1.02n $vdd)" \
                     reset_b "PWL(0 0 0.5n 0 0.52n $vdd)" sel 0 sclk 0 VPWR $vdd VGND 0]
    set d "* $top: both rings and their dividers, $corner ($vdd V, $temp C), RC extraction of the routed block\n"
    append d ".include [file normalize $models]\n.include $rc\n.options klu\n.temp $temp\n"
    append d "Xb $ports ${top}_rc\n"
    foreach p $ports {
        if {[dict exists $levels $p]} { append d "V$p $p 0 [dict get $levels $p]\n"
        } elseif {$p in {out_inv out_nand rd_q idle tie_lo}} { append d "C$p $p 0 5f\n" }
    }
    set h [expr {$vdd / 2}]
    set meas {}
    foreach {r v} $RINGS {
        foreach {key node r1 r2 n} [windows $r [lindex $v 1]] {
            append meas "meas tran ${key}_a when v($node)=$h rise=$r1\nmeas tran ${key}_b when v($node)=$h rise=$r2\n"
            append meas "let ${key}_T = (${key}_b - ${key}_a) / $n\necho RESULT $key \$&${key}_T\n"
        }
    }
    append d ".control\nset num_threads=1\ntran 20p ${tstop}n\n$meas.endc\n.end\n"
    spit $out/osc.spice $d
    spit $out/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    puts "ngspice $corner: $tstop ns of the whole block ([regexp -all -line {^X} $t] devices, [regexp -all -line {^R} $t] R,\
          [regexp -all -line {^C} $t] C)"
    set t0 [clock milliseconds]
    catch {exec sh -c "cd '$out' && ngspice -b osc.spice > ngspice.log 2>&1"}
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "ngspice $corner done in $secs s"
    set res [dict create corner $corner tstop_ns $tstop ngspice_s $secs]
    foreach {- key v} [regexp -all -inline -line {^RESULT (\S+) (\S+)} [slurp $out/ngspice.log]] {
        if {[string is double -strict $v]} { dict set res ${key}_ns [format %.4f [expr {$v * 1e9}]] }
    }
    spit $dir/spice_$corner.tcl "$res\n"
    set bad 0
    # a ring that does not oscillate fails here; a divider that does not toggle is the div check's to judge
    foreach {r v} $RINGS {
        foreach {key - - - -} [windows $r [lindex $v 1]] {
            if {[dict exists $res ${key}_ns]} { puts "$corner $key: period [dict get $res ${key}_ns] ns"; continue }
            if {[string match *_q? $key]} { puts "$corner $key: no period measured"; continue }
            puts "error: $corner $key: no period measured in $tstop ns (no oscillation? see $out/ngspice.log)"; incr bad
        }
    }
    return $bad
}

# the measured periods of a ring, or an error when the simulation gave none
proc measured {res corner key} {
    if {![dict exists $res ${key}_ns]} { die "$corner $key: ngspice measured no period (see the spice step)" }
    return [dict get $res ${key}_ns]
}

set bad 0
switch -- $mode {
    sim {
        if {$models eq ""} { die "usage: osc.tcl sim DIR CORNER MODELS" }
        set bad [simulate $dir $corner $models $vdd $temp]
    }
    freq {
        set res [slurp $dir/spice_$corner.tcl]; set sta [slurp $dir/sta_$corner.tcl]
        # STA_SCALE may be a ratio of stage counts (37/31.0): evaluated as an expression
        set scale [expr {[info exists ::env(STA_SCALE)] ? [expr $::env(STA_SCALE)] : 1.0}]
        foreach {r v} $RINGS {
            set T [measured $res $corner ${r}_ring]
            set Ts [expr {[dict get $sta ${r}_period_ns] * $scale}]
            set err [expr {($Ts - $T) / $T}]
            puts [format "%s %s ring: ngspice %.4f ns (%.1f MHz), OpenSTA %.4f ns (%.1f MHz): OpenSTA %+.1f %%" \
                $corner [lindex $v 0] $T [expr {1000 / $T}] $Ts [expr {1000 / $Ts}] [expr {100 * $err}]]
            if {$err > $TOL_SLOW || $err < -$TOL_FAST} {
                puts [format "error: %s %s ring: OpenSTA's period is %+.1f %% off ngspice's (allowed -%g .. +%g %%)" \
                    $corner [lindex $v 0] [expr {100 * $err}] [expr {100 * $TOL_FAST}] [expr {100 * $TOL_SLOW}]]
                incr bad
            }
        }
    }
    div {
        set res [slurp $dir/spice_$corner.tcl]
        foreach {r v} $RINGS {
            set d [lindex $v 1]
            set T [measured $res $corner ${r}_ring]
            set Tc [measured $res $corner ${r}_clk]
            if {abs($Tc / $T - 1) > $TOL_DIV} { puts "error: $corner ${r}_clk runs at [format %.3f [expr {$Tc / $T}]] ring periods, not 1"; incr bad }
            foreach q {q0 q1} m {2 4} {
                if {![dict exists $res ${d}_${q}_ns]} { puts "error: $corner ${d}_$q does not toggle"; incr bad; continue }
                set ratio [expr {[dict get $res ${d}_${q}_ns] / $T}]
                puts [format "%s %s: period %.4f ns = %.3f ring periods (f/%d expected)" $corner ${d}_$q [dict get $res ${d}_${q}_ns] $ratio $m]
                if {abs($ratio / $m - 1) > $TOL_DIV} { puts "error: $corner ${d}_$q divides by [format %.3f $ratio], not $m"; incr bad }
            }
        }
    }
    default { die "unknown mode $mode (sim, freq or div)" }
}
if {$bad} { exit 1 }
puts "osc $mode done $corner"
