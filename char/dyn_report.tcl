# The dynamic gates' figures for reports/dynamic.md, measured in ngspice on their RC extractions.
#   tclsh char/dyn_report.tcl run CORNER OUTDIR CELL...   one ngspice session for every gate at CORNER;
#                                                         writes OUTDIR/figures.tcl (a dict cell -> figures)
#   tclsh char/dyn_report.tcl report OUT.md TT_DIR SS_DIR DYN_TT DYN_SS GEN_TABLE SWEEP_DIR CELL...
#       reports/dynamic.md from two runs, the swing benches' results (char/dyn.tcl, DYN_<corner>/<cell>.txt),
#       the generator's tap table (pipeline/gen_taps.md) and, when present, the sweep harness's results
#       (SWEEP_DIR/sweep_<corner>/result.tcl, key limit: make sweep)
# env BUILD (default build), MODELS (default $BUILD/models).
#
# Bench (each gate alone, its own sources; one tran for all): clock period PERIOD, CLK low in the first half
# (precharge) and high in the second (evaluation), ramps SLEW (0-100 %), LOAD on the output.  Two input
# vectors: `on` turns the pull-down on through its series path (A = 1; AO21: A1 = A2 = 1, B1 = 0), `off` keeps
# every input low.  Cycles: 0 off, 1 on, 2 on, 3 off, 4 off, 5 late (inputs low until LATE after the CLK rise,
# then the `on` vector, low again as CLK falls), 6 off.  Measured (50 %-50 % delays):
#   evaluation delay   CLK rise -> output change, in the cycle where the output changes at CLK rise: Domino
#                      X rises in cycle 2 (DYN discharges); ILP Y rises in cycle 4 (DYN stays high)
#   precharge delay    CLK fall -> output fall at the end of that same cycle
#   data delay         the late data input's rise -> output change in cycle 5 (Domino X rises, ILP Y falls)
#   energy per cycle   charge from VPWR x VDD over a whole cycle (precharge then evaluation) in steady
#                      repetition: cycle 2 (DYN discharges every cycle) and cycle 4 (DYN holds); the input
#                      drivers' energy is not included
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_cells.tcl]
set P [dict create PERIOD 4e-9 SLEW 0.1e-9 LATE 0.3e-9 LOAD 5e-15 STEP 5e-12]
# cycles: {mode vector}
set CYCLES {{early off} {early on} {early on} {early off} {early off} {late on} {early off}}

# the `on` vector of a gate: the first assignment (binary order) turning the pull-down on with the fewest
# inputs high, preferring the longest series path (AO21: A1 A2, not B1)
proc on_vector {i} {
    set fn [dict get $i spec [lindex [dict get $i outputs] 0]]
    set data [lsearch -all -inline -not -exact [dict get $i inputs] [dict get $i clock]]
    set tree [fx_parse $fn]
    set best {}
    foreach e [assignments $data] {
        set clk [dict create [dict get $i clock] 1]
        set y1 [fx_eval $tree [dict merge $e $clk]]
        set y0 [fx_eval $tree [dict merge [dict map {k v} $e {expr 0}] $clk]]
        if {$y1 == $y0} continue
        set n [llength [lsearch -all [dict values $e] 1]]
        # the series path: most inputs high among those that are needed (drop any input that alone decides)
        if {![llength $best] || $n > [lindex $best 0]} {
            set need 1
            dict for {k v} $e {
                if {!$v} continue
                set e2 [dict replace $e $k 0]
                if {[fx_eval $tree [dict merge $e2 $clk]] == $y1} { set need 0 }
            }
            if {$need} { set best [list $n $e] }
        }
    }
    if {![llength $best]} { error "[dict get $i cell]: no input vector switches the output" }
    lindex $best 1
}
proc keeper {i} {
    foreach d [dict get $i devices] {
        lassign $d dev dr g s b w l
        if {[string match pfet* $dev] && $dr eq "DYN" && $g ne [dict get $i clock]} {
            return [list $w $l $g]
        }
    }
    error "[dict get $i cell]: no keeper (a pfet on DYN not gated by the clock)"
}

proc t_rise {k} { expr {($k + 0.5) * [p PERIOD]} }
proc t_fall {k} { expr {($k + 1.0) * [p PERIOD]} }

# a pin from 0 through its events; times to 4 digits
proc pwl {ev vdd} { pwl_src [level_pts 0 $ev [p SLEW]] $vdd %.4g }

proc bench {i vdd k} {
    set cell [dict get $i cell]
    lassign [rc_netlist $i] ports body
    set g g$k
    set d ".subckt dut_$g $ports\n$body.ends\n"
    set sup {VPWR vdd_$g VPB vdd_$g VGND 0 VNB 0}
    set nodes [lmap x $ports {expr {[dict exists $sup $x] ? [subst [dict get $sup $x]] : "${g}_[string tolower $x]"}}]
    append d "Vdd_$g vdd_$g 0 DC $vdd\nX$g $nodes dut_$g\n"
    set ck [dict get $i clock]
    set on [on_vector $i]
    dict for {x v} $on {
        set ev {}
        set c 0
        foreach cy $::CYCLES {
            lassign $cy mode vec
            set lv [expr {$vec eq "on" ? $v : 0}]
            if {$mode eq "early"} {
                lappend ev [list [expr {$c * [p PERIOD] + [p PERIOD] / 4}] $lv]
            } else {
                lappend ev [list [expr {$c * [p PERIOD]}] 0] [list [expr {[t_rise $c] + [p LATE]}] $lv] [list [t_fall $c] 0]
            }
            incr c
        }
        append d "V${g}_[string tolower $x] ${g}_[string tolower $x] 0 [pwl $ev $vdd]\n"
    }
    set ev {}
    for {set c 0} {$c < [llength $::CYCLES]} {incr c} { lappend ev [list [expr {$c * [p PERIOD]}] 0] [list [t_rise $c] 1] }
    append d "V${g}_ck ${g}_[string tolower $ck] 0 [pwl $ev $vdd]\n"
    set o ${g}_[string tolower [lindex [dict get $i outputs] 0]]
    append d "C$o $o 0 [p LOAD]\n"
    # measurements: CLK and data cross VDD/2 at the middle of their ramps
    set h [expr {$vdd / 2}]; set hs [expr {[p SLEW] / 2}]
    set dom [string match dom_* $cell]
    set ce [expr {$dom ? 2 : 4}]
    set m ""
    append m "meas tran ${g}_eval trig at=[expr {[t_rise $ce] + $hs}] targ v($o) val=$h rise=1 td=[t_rise $ce]\n"
    append m "meas tran ${g}_pre trig at=[expr {[t_fall $ce] + $hs}] targ v($o) val=$h fall=1 td=[t_fall $ce]\n"
    set td [expr {[t_rise 5] + [p LATE]}]
    append m "meas tran ${g}_data trig at=[expr {$td + $hs}] targ v($o) val=$h [expr {$dom ? "rise" : "fall"}]=1 td=$td\n"
    foreach {name c} {e_dis 2 e_hold 4} {
        append m "meas tran ${g}_$name integ i(vdd_$g) from=[expr {$c * [p PERIOD]}] to=[expr {($c + 1) * [p PERIOD]}]\n"
    }
    list $d $m
}

proc run {corner dir args} {
    lassign [corner $corner] vdd temp
    file mkdir $dir
    set net [deck_head "dynamic gates' figures at $corner ($vdd V, $temp C): char/dyn_report.tcl" $corner {.options klu}]
    set meas ""; set infos {}; set k 0
    foreach c $args {
        if {[catch {cell_info $c} i]} { die $i }
        if {[dict get $i kind] ne "dyn"} { die "$c is not a dynamic gate" }
        lassign [bench $i $vdd $k] d m
        append net $d; append meas $m
        lappend infos $i
        incr k
    }
    set tstop [expr {[llength $::CYCLES] * [p PERIOD]}]
    spit $dir/figures.cir "$net.control\nset num_threads=1\ntran [p STEP] $tstop\n$meas\nquit\n.endc\n.end\n"
    puts "dyn figures $corner: [llength $args] gates, one ngspice session"
    lassign [ngspice_batch $dir figures.cir $dir/ngspice.log] rc msg
    set res [meas_values $dir/ngspice.log {g\d+_\w+}]
    set out [dict create]
    set k 0
    foreach i $infos {
        set g g$k; incr k
        set f [dict create area [dict get $i area] keeper [keeper $i] on [on_vector $i]]
        foreach q {eval pre data e_dis e_hold} {
            if {![dict exists $res ${g}_$q]} { die "[dict get $i cell] $corner: no measurement $q (see $dir/ngspice.log)" }
            set v [dict get $res ${g}_$q]
            # (energy: a cycle that switches nothing from VPWR reads a few aJ either way: printed as 0)
            set x [expr {[string match e_* $q] ? -$v * $vdd * 1e15 : $v * 1e12}]
            dict set f $q [expr {abs($x) < 0.005 ? 0.0 : $x}]
        }
        dict set out [dict get $i cell] $f
        puts [format "%s %s: eval %.1f ps, precharge %.1f ps, data %.1f ps, energy %.2f / %.2f fJ" [dict get $i cell] $corner \
            [dict get $f eval] [dict get $f pre] [dict get $f data] [dict get $f e_dis] [dict get $f e_hold]]
    }
    if {$rc} { die "ngspice failed: $msg" }
    spit $dir/figures.tcl "$out\n"
}

# ------------------------------------------------------------------ the report
proc swing_of {dir cell} {
    set f [file join $dir $cell.txt]
    if {![file exists $f]} { die "no swing result $f (make the dyn benches: tests/dyn.mk)" }
    set t [slurp $f]
    if {![string match "PASS *" $t]} { die "$f: the swing bench did not pass" }
    if {![regexp {swing: DYN min (\S+) V = (\S+) x VDD} $t -> v r]} { die "$f: no swing line" }
    list $v $r
}

proc report {out dtt dss ytt yss gentab sweepdir args} {
    set fig [dict create tt [slurp [file join $dtt figures.tcl]] ss [slurp [file join $dss figures.tcl]]]
    set md "# Dynamic gates and the two-phase clock generator\n\n"
    append md "Written by `make report-dynamic` (char/dyn_report.tcl) from measured runs: ngspice on each gate's Magic RC "
    append md "extraction (tt = 1.80 V 25 C, ss = 1.60 V 100 C), the swing bench char/dyn.tcl and the generator's "
    append md "tap characterization (pipeline/gen.tcl).\n\n"
    append md "## Gates\n\n"
    append md "Bench (char/dyn_report.tcl): clock period [format %g [expr {[p PERIOD]*1e9}]] ns (precharge then "
    append md "evaluation), [format %g [expr {[p SLEW]*1e12}]] ps ramps, [format %g [expr {[p LOAD]*1e15}]] fF on the output; "
    append md "the data input switches the pull-down through its series path (the `on` vector).  Evaluation: CLK rise to "
    append md "the output's change (Domino X rises with DYN discharging; ILP Y rises with DYN held high, the NAND's "
    append md "path).  Precharge: CLK fall to the output's fall.  Data: a data input rising "
    append md "[format %g [expr {[p LATE]*1e12}]] ps into the evaluation to the output's change (Domino X rises, ILP Y "
    append md "falls).  Energy per cycle: VPWR charge x VDD over one whole cycle, repeated steadily, with DYN "
    append md "discharged every cycle and with DYN held (input drivers not included).  Swing: the lowest DYN "
    append md "where it must stay high over every ordered pair of input vectors, early and late inputs (char/dyn.tcl, "
    append md "limit 0.80 x VDD).\n\n"
    append md "| cell | area um2 | keeper W/L um (gate) | on vector |\n|---|---|---|---|\n"
    foreach c $args {
        set f [dict get $fig tt $c]
        lassign [dict get $f keeper] w l g
        set on [join [lmap {k v} [dict get $f on] {format %s=%s $k $v}] " "]
        append md "| $c | [format %.2f [dict get $f area]] | $w / $l ($g) | $on |\n"
    }
    foreach k {tt ss} ydir [list $ytt $yss] {
        append md "\n| $k | evaluation ps | precharge ps | data ps | energy, DYN discharged fJ | energy, DYN held fJ | DYN min V | swing x VDD |\n"
        append md "|---|---|---|---|---|---|---|---|\n"
        foreach c $args {
            set f [dict get $fig $k $c]
            lassign [swing_of $ydir $c] v r
            append md [format "| %s | %.1f | %.1f | %.1f | %.2f | %.2f | %.3f | %.3f |\n" $c \
                [dict get $f eval] [dict get $f pre] [dict get $f data] [dict get $f e_dis] [dict get $f e_hold] $v $r]
        }
    }
    append md "\n## Two-phase clock generator taps\n\n"
    if {![file exists $gentab]} { die "no tap table $gentab (make gen-table)" }
    set t [slurp $gentab]
    # the table file without its title
    regsub {^# [^\n]*\n+} $t {} t
    append md $t
    append md "\n## Maximum clock frequency of the chains at 50 % duty and above\n\n"
    append md "From `make sweep` (pipeline/sweep.tcl, `build/pipeline/sweep_<corner>/result.tcl`, key `limit`): the highest\n"
    append md "frequency at which the chain, RC-extracted, with its launch and capture ([limit_launch $sweepdir]), passes at zero\n"
    append md "skew with one duty of 50-85 %; grid 0.4-3.2 GHz, then bisection to 50 MHz. reports/robustness.md has the windows.\n\n"
    set rows ""
    foreach k {tt ss} {
        set f [file join $sweepdir sweep_$k result.tcl]
        if {[file exists $f] && [dict exists [slurp $f] limit]} {
            set lim [dict get [slurp $f] limit]
            append rows "| $k | [fghz $lim dom] | [fghz $lim ilp] |\n"
        }
    }
    if {$rows eq ""} {
        append md "Not measured (no sweep result with `limit`: make sweep).\n"
    } else {
        append md "| corner | Domino GHz | ILP GHz |\n|---|---|---|\n$rows"
    }
    file mkdir [file dirname $out]
    spit $out $md
    puts "wrote $out"
}
# the chain's highest passing frequency (GHz), or "-"; ">= F" when nothing of the grid failed (no ffail)
proc fghz {lim fam} {
    if {![dict exists $lim $fam fmax] || [dict get $lim $fam fmax] eq ""} { return - }
    set g [format %.2f [expr {[dict get $lim $fam fmax] / 1e9}]]
    if {![dict exists $lim $fam ffail] || [dict get $lim $fam ffail] eq ""} { return ">= $g (the grid's top)" }
    return $g
}
# the launch/capture the limit scan used (ideal, or the chains' dfbbp_1), from the tt result
proc limit_launch {sweepdir} {
    set f [file join $sweepdir sweep_tt result.tcl]
    if {![file exists $f] || ![dict exists [slurp $f] limit launch]} { return "unknown" }
    expr {[dict get [slurp $f] limit launch] eq "ideal" ? "an ideal source and sampler" : "dfbbp_1"}
}

set args [lassign $argv mode]
switch -- $mode {
    run    { if {[llength $args] < 3} { die "usage: dyn_report.tcl run CORNER OUTDIR CELL..." }; run {*}$args }
    report {
        if {[llength $args] < 8} { die "usage: dyn_report.tcl report OUT.md TT_DIR SS_DIR DYN_TT DYN_SS GEN_TABLE SWEEP_DIR CELL..." }
        report {*}$args
    }
    default { die "usage: dyn_report.tcl run CORNER OUTDIR CELL... | report ..." }
}
