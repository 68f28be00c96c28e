# Precharge/evaluate bench of the dynamic gates (cells dom_*, ilp_*) on their Magic RC extractions, against
# their Verilog models (iverilog), with the dynamic node's stated swing.
#   tclsh char/dyn.tcl run CORNER OUTDIR ITEM...   one ngspice session for all items at one corner;
#                                                  writes OUTDIR/<label>.txt (first line PASS or FAIL ...)
#   tclsh char/dyn.tcl verdict ?-damaged? OUTDIR LABEL   print one result; exit 0 only on PASS
#                                                  (-damaged: exit 1 only on a FAIL verdict)
# (char/bench.tcl run_checks and verdict: ITEM, exit status, env BUILD and MODELS.)
#
# The sequence (per cell): clock period PERIOD, CLK low in the first half (precharge), high in the second
# (evaluate).  The data inputs take every ordered pair of input vectors (a de Bruijn sequence of the vectors,
# closed), twice:
#   early  the vector is applied in mid-precharge and held through evaluation (inputs ready at CLK rise);
#   late   inputs are low in precharge (as a Domino or ILP output driving them) and rise LATE after CLK
#          rises, returning low as CLK falls.  An inner node emptied by one cycle (AO21: A2 alone empties
#          n1) then shares its charge with DYN when the next cycle turns A1 alone on: the worst pattern.
# Checked in every cycle (DYN is the labelled dynamic node of the extraction):
#   output at the end of precharge and at the end of evaluation: on the model's side of VDD/2 and within
#     FULL x VDD of that rail;
#   DYN at the end of precharge >= PRE x VDD;
#   cycles where the model keeps DYN high (Domino X = 0, ILP Y = 1 at the end of evaluation):
#     min DYN over the evaluation >= SWING x VDD (the stated swing: charge sharing, the keeper's and the
#     NAND's coupling at CLK rise included); Domino: max X over the evaluation <= FULL x VDD (no false 1);
#   cycles where the model discharges DYN: DYN <= LOW x VDD at the end of evaluation;
#   ILP, early cycles that discharge: max Y over the evaluation <= GLITCH x VDD (the NAND sees DYN still high
#     as CLK rises; a larger pulse could discharge the next stage, which is evaluating then).
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set P [dict create PERIOD 3e-9 SLEW 0.1e-9 LATE 0.2e-9 SAMPLE 0.05e-9 LOAD 5e-15 \
    FULL 0.10 PRE 0.90 SWING 0.80 LOW 0.10 GLITCH 0.25]

# ------------------------------------------------------------------ the cell
# with its sequence: cycles, ncycles, events (schedule, input_events)
proc cell_info {label cell netlist} {
    if {![regexp {^(dom|ilp)_.+_[0-9]+$} $cell -> family]} { error "'$cell' is not a dynamic gate (dom_* or ilp_*)" }
    set i [item_of $label $cell $netlist]
    set name [dict get $i name]
    set in [dict get $i inputs]; set out [dict get $i outputs]
    if {[lindex $in end] ne "CLK" || [llength $out] != 1} { error "$name: expected inputs ... CLK and one output" }
    if {![regexp -nocase -line {\sDYN(\s|$)} [dict get $i body]]} {
        error "$name: no node DYN in $netlist (the layout labels it)"
    }
    if {![file exists [dict get $i model]]} { error "no Verilog model [dict get $i model]" }
    dict set i family $family
    dict set i data [lrange $in 0 end-1]
    dict set i out [lindex $out 0]
    set cyc [schedule [llength [dict get $i data]]]
    dict set i cycles $cyc
    dict set i ncycles [llength $cyc]
    dict set i events [input_events $i $cyc]
    return $i
}

# ------------------------------------------------------------------ the sequence
# de Bruijn sequence of order 2 over k symbols (every ordered pair once, cyclically), closed by its first symbol
proc debruijn2 {k} {
    set a [lrepeat [expr {2 * $k}] 0]; set seq {}
    db 1 1 $k a seq
    lappend seq [lindex $seq 0]
}
proc db {t p k av seqv} {
    upvar $av a $seqv seq
    if {$t > 2} {
        if {2 % $p == 0} { for {set j 1} {$j <= $p} {incr j} { lappend seq [lindex $a $j] } }
        return
    }
    lset a $t [lindex $a [expr {$t - $p}]]
    db [expr {$t + 1}] $p $k a seq
    for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset a $t $j
        db [expr {$t + 1}] $t $k a seq
    }
}

# cycles: list of {mode vector}; events: per pin a list of {time value}; the times of the cycle's edges
proc schedule {n} {
    set vs [debruijn2 [expr {1 << $n}]]
    set cycles {}
    foreach mode {early late} { foreach v $vs { lappend cycles [list $mode $v] } }
    return $cycles
}
# time of cycle k's CLK rise (its midpoint) and fall
proc t_rise {k} { expr {($k + 0.5) * [p PERIOD]} }
proc t_fall {k} { expr {($k + 1.0) * [p PERIOD]} }

# per input: ordered {time value} changes (value settles SLEW after time)
proc input_events {i cycles} {
    set n [llength [dict get $i data]]
    set ev [dict create]
    for {set j 0} {$j < $n} {incr j} {
        set x [lindex [dict get $i data] $j]
        set e {}
        set k 0
        foreach c $cycles {
            lassign $c mode v
            set b [bit $v $j $n]
            if {$mode eq "early"} {
                lappend e [list [expr {$k * [p PERIOD] + [p PERIOD] / 4}] $b]
            } else {
                lappend e [list [expr {$k * [p PERIOD]}] 0]
                lappend e [list [expr {[t_rise $k] + [p LATE]}] $b]
                lappend e [list [expr {[t_fall $k]}] 0]
            }
            incr k
        }
        dict set ev $x $e
    }
    set e {}
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        lappend e [list [expr {$k * [p PERIOD]}] 0] [list [t_rise $k] 1]
    }
    dict set ev CLK $e
    return $ev
}

# ------------------------------------------------------------------ iverilog: the model's output
# sampled at the end of each precharge (p) and evaluation (e); events land at their midpoint (SLEW/2)
proc expected {items dir} {
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    set models {}
    foreach i $items {
        set l [dict get $i label]
        if {[dict get $i model] ni $models} { lappend models [dict get $i model] }
        set o [dict get $i out]
        append tb [tb_instance $l [dict get $i name] [concat [dict get $i data] CLK] [list $o]]
        # one time-ordered list of assignments and samples, written as relative delays
        set acts {}
        dict for {x e} [dict get $i events] {
            foreach te $e { lassign $te t v; lappend acts [list [expr {$t + [p SLEW] / 2}] 0 "${l}_$x = $v;"] }
        }
        for {set k 0} {$k < [dict get $i ncycles]} {incr k} {
            foreach {what t} [list p [t_rise $k] e [t_fall $k]] {
                lappend acts [list [expr {$t - [p SAMPLE]}] 1 "\$display(\"E $l $k $what %b\", ${l}_$o);"]
            }
        }
        append tb "initial begin\n"
        set now 0.0
        foreach a [lsort -real -index 0 [lsort -integer -index 1 $acts]] {
            lassign $a t - s
            set d [expr {($t - $now) * 1e9}]
            if {$d > 1e-6} { append tb "  #[format %.4f $d];\n" }
            append tb "  $s\n"
            set now $t
        }
        append tb "end\n"
    }
    append tb "endmodule\n"
    model_values $dir $tb $models
}

# ------------------------------------------------------------------ the ngspice deck
proc net {i pin} { return "n_[dict get $i label]_$pin" }
proc dyn {i} { return "x[dict get $i label].DYN" }
proc meas {i k what args} {
    set id m[dict size $::M]
    dict set ::M $id [list [dict get $i label] $k $what]
    append ::MEAS "meas tran $id $args\n"
}

# a pin from 0 through its events; times to 4 digits
proc pwl {ev vdd} { pwl_src [level_pts 0 $ev [p SLEW]] $vdd %.4g }

proc bench {i vdd} {
    set l [dict get $i label]
    set d ".subckt dut_$l [dict get $i ports]\n[dict get $i body].ends\n"
    set sup {VPWR vdd VPB vdd VGND 0 VNB 0}
    set nodes [lmap x [dict get $i ports] {expr {[dict exists $sup $x] ? [dict get $sup $x] : [net $i $x]}}]
    append d "X$l $nodes dut_$l\n"
    dict for {x e} [dict get $i events] { append d "V[net $i $x] [net $i $x] 0 [pwl $e $vdd]\n" }
    set o [net $i [dict get $i out]]
    append d "C$o $o 0 [p LOAD]\n"
    set S [p SAMPLE]
    for {set k 0} {$k < [dict get $i ncycles]} {incr k} {
        set tr [t_rise $k]; set tf [t_fall $k]
        # evaluation window: from CLK's midpoint to its fall
        set w0 [expr {$tr + [p SLEW] / 2}]; set w1 [expr {$tf + [p SLEW] / 2}]
        meas $i $k outp find v($o) at=[expr {$tr - $S}]
        meas $i $k oute find v($o) at=[expr {$tf - $S}]
        meas $i $k dynp find v([dyn $i]) at=[expr {$tr - $S}]
        meas $i $k dyne find v([dyn $i]) at=[expr {$tf - $S}]
        meas $i $k dynmin min v([dyn $i]) from=$w0 to=$w1
        meas $i $k outmax max v($o) from=$w0 to=$w1
    }
    return $d
}

proc deck {items corner exp} {
    lassign [corner $corner] vdd temp
    set ::M [dict create]; set ::MEAS ""
    set d [deck_head "dynamic-gate bench, corner $corner ($vdd V, $temp C), written by char/dyn.tcl" $corner]
    append d "Vdd vdd 0 DC $vdd\n"
    set tstop 0
    foreach i $items {
        append d [bench $i $vdd]
        set tstop [expr {max($tstop, [dict get $i ncycles] * [p PERIOD])}]
    }
    append d ".control\nset num_threads=1\ntran 10p $tstop\n$::MEAS"
    append d "quit\n.endc\n.end\n"
}

# ------------------------------------------------------------------ judging
# one result per item: list {problems report-lines}.  No measurement (ngspice stopped) is an error, not a
# FAIL: a damaged copy must be rejected by what its simulation shows, not by a simulation that did not run.
proc judge {i corner res exp} {
    lassign [corner $corner] vdd
    set l [dict get $i label]; set fam [dict get $i family]; set o [dict get $i out]
    set v [dict create]
    dict for {id what} $::M {
        lassign $what ml k w
        if {$ml ne $l} continue
        if {![dict exists $res $id]} { error "no ngspice result for $w in cycle $k" }
        dict set v $k $w [dict get $res $id]
    }
    set bad {}; set lines {}
    set worst [list $vdd -]; set glitch [list 0 -]; set xfalse [list 0 -]
    set n [llength [dict get $i data]]
    for {set k 0} {$k < [dict get $i ncycles]} {incr k} {
        lassign [lindex [dict get $i cycles] $k] mode vec
        set ins [join [lmap j [lseq_ $n] {format %s=%s [lindex [dict get $i data] $j] [bit $vec $j $n]}] " "]
        set tag "cycle $k ($mode, $ins)"
        set m [dict get $v $k]
        set wp [dict get $exp $l $k p]; set we [dict get $exp $l $k e]
        # DYN kept high in this evaluation: Domino X = 0, ILP Y = 1
        set keep [expr {$fam eq "dom" ? $we eq "0" : $we eq "1"}]
        foreach {w want val} [list p $wp [dict get $m outp] e $we [dict get $m oute]] {
            set when [expr {$w eq "p" ? "end of precharge" : "end of evaluation"}]
            set f [level_fault "the $when, $tag" $o $val $want $vdd]
            if {$f ne ""} { lappend bad $f }
        }
        set dp [dict get $m dynp]
        if {$dp < [p PRE] * $vdd} { lappend bad "DYN precharged only to [format %.3f $dp] V before $tag" }
        set dmin [dict get $m dynmin]; set de [dict get $m dyne]; set omax [dict get $m outmax]
        if {$keep} {
            if {$dmin < [lindex $worst 0]} { set worst [list $dmin $tag] }
            if {$dmin < [p SWING] * $vdd} { lappend bad "DYN swing: [format %.3f $dmin] V < [p SWING] x VDD in $tag" }
            if {$fam eq "dom"} {
                if {$omax > [lindex $xfalse 0]} { set xfalse [list $omax $tag] }
                if {$omax > [p FULL] * $vdd} { lappend bad "false output: X rose to [format %.3f $omax] V in $tag" }
            }
        } else {
            if {$de > [p LOW] * $vdd} { lappend bad "DYN not discharged: [format %.3f $de] V at the end of $tag" }
            if {$fam eq "ilp" && $mode eq "early"} {
                if {$omax > [lindex $glitch 0]} { set glitch [list $omax $tag] }
                if {$omax > [p GLITCH] * $vdd} { lappend bad "output glitch: Y rose to [format %.3f $omax] V in $tag" }
            }
        }
        lappend lines [format "%-34s  %s pre %.3f eval %.3f (model %s %s)  DYN pre %.3f min %.3f end %.3f  %s max %.3f" \
            $tag $o [dict get $m outp] [dict get $m oute] $wp $we $dp $dmin $de $o $omax]
    }
    set sum [list [format "swing: DYN min %.3f V = %.3f x VDD where it must stay high (limit %.2f), worst %s" \
        [lindex $worst 0] [expr {[lindex $worst 0] / $vdd}] [p SWING] [lindex $worst 1]]]
    if {$fam eq "dom"} {
        lappend sum [format "X while DYN must stay high: max %.3f V (limit %.3f), %s" [lindex $xfalse 0] [expr {[p FULL] * $vdd}] [lindex $xfalse 1]]
    } else {
        lappend sum [format "Y glitch at CLK rise when DYN discharges: max %.3f V (limit %.3f), %s" [lindex $glitch 0] [expr {[p GLITCH] * $vdd}] [lindex $glitch 1]]
    }
    list $bad [concat $sum [list ""] $lines]
}

set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 3} { die "usage: dyn.tcl run CORNER OUTDIR ITEM..." }; run_checks dyn {*}$args }
    verdict { verdict {*}$args }
    default { die "usage: dyn.tcl run CORNER OUTDIR ITEM... | verdict ?-damaged? OUTDIR LABEL" }
}
