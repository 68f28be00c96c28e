# Precharge/evaluate bench of the dynamic gates (cells dom_*, ilp_*) on their Magic RC extractions, against
# their Verilog models (iverilog), with the dynamic node's stated swing.
#   tclsh char/dyn.tcl run CORNER OUTDIR ITEM...   one ngspice session for all items at one corner;
#                                                  writes OUTDIR/<label>.txt (first line PASS or FAIL ...)
#   tclsh char/dyn.tcl verdict ?-damaged? OUTDIR LABEL   print one result; exit 0 only on PASS
#                                                  (-damaged: exit 1 only on a FAIL verdict)
# ITEM is a cell (build/cells/<c>/<lib>__<c>.rc.spice) or LABEL=CELL@NETLIST (a damaged copy).
# env BUILD (default build), MODELS (default $BUILD/models, from char/models.tcl).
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
set LIB sky130_lp_sc_12t
set CORNERS {tt {1.80 25} ss {1.60 100}}
set P [dict create PERIOD 3e-9 SLEW 0.1e-9 LATE 0.2e-9 SAMPLE 0.05e-9 LOAD 5e-15 \
    FULL 0.10 PRE 0.90 SWING 0.80 LOW 0.10 GLITCH 0.25]
set HERE [file dirname [file normalize [info script]]]
set ROOT [file dirname $HERE]
source [file join $HERE pwl.tcl]

proc die {msg} { puts stderr "error: $msg"; exit 1 }
proc p {k} { dict get $::P $k }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ------------------------------------------------------------------ the cell
proc cell_info {label cell netlist} {
    if {![regexp {^((dom|ilp)_.+)_([0-9]+)$} $cell -> f family]} { error "'$cell' is not a dynamic gate (dom_* or ilp_*)" }
    set src [file join $::ROOT cells $f circuit.tcl]
    if {![file exists $src]} { error "unknown cell '$cell' (no cells/$f/circuit.tcl)" }
    set name ${::LIB}__$cell
    if {![dict exists $::CIRCUITS $name]} { namespace eval :: [list source $src] }
    if {![dict exists $::CIRCUITS $name]} { error "cells/$f/circuit.tcl has no circuit $name" }
    if {![file exists $netlist]} { error "no RC netlist $netlist for $label (run the rc extraction)" }
    lassign [read_subckt $netlist $name] ports body
    set c [dict get $::CIRCUITS $name]
    set in [dict get $c inputs]; set out [dict get $c outputs]
    if {[lindex $in end] ne "CLK" || [llength $out] != 1} { error "$name: expected inputs ... CLK and one output" }
    if {![regexp -nocase -line {\sDYN(\s|$)} $body]} {
        error "$name: no node DYN in $netlist (the layout labels it)"
    }
    set model [file join $::ROOT cells $f model.v]
    if {![file exists $model]} { error "no Verilog model $model" }
    dict create label $label cell $cell name $name family $family ports $ports body $body model $model \
        data [lrange $in 0 end-1] out [lindex $out 0] pins [concat $in $out [dict get $c supplies]]
}

proc read_subckt {file name} {
    set ports {}; set body {}; set in 0
    foreach line [split [slurp $file] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} {
            if {$n eq $name} { set in 1; set ports $rest }
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $line]} { return [list $ports $body] }
        if {$in} { append body $line \n }
    }
    error "$file has no subckt $name"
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
proc bit {v j n} { expr {($v >> ($n - 1 - $j)) & 1} }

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
        set conn {}
        foreach x [concat [dict get $i data] CLK] { append tb "reg ${l}_$x;\n"; lappend conn ".$x\(${l}_$x\)" }
        set o [dict get $i out]
        append tb "wire ${l}_$o;\n"; lappend conn ".$o\(${l}_$o\)"
        append tb "[dict get $i name] u_$l ([join $conn ,]);\n"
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
    spit $dir/tb.v $tb
    if {[catch {exec iverilog -o $dir/tb.vvp $dir/tb.v {*}$models 2>@1} msg]} { die "iverilog: $msg" }
    if {[catch {exec vvp -n $dir/tb.vvp} res]} { die "vvp: $res" }
    set e [dict create]
    foreach line [split $res \n] {
        if {[regexp {^E (\S+) (\d+) ([pe]) (\S+)$} $line -> l k w b]} { dict set e $l $k $w $b }
    }
    return $e
}

# ------------------------------------------------------------------ the ngspice deck
proc net {i pin} { return "n_[dict get $i label]_$pin" }
proc dyn {i} { return "x[dict get $i label].DYN" }
proc meas {i k what args} {
    set id m[dict size $::M]
    dict set ::M $id [list [dict get $i label] $k $what]
    append ::MEAS "meas tran $id $args\n"
}

proc pwl {ev vdd} { pwl_levels $ev $vdd [p SLEW] }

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

proc deck {items corner} {
    lassign [dict get $::CORNERS $corner] vdd temp
    set ::M [dict create]; set ::MEAS ""
    set d "* dynamic-gate bench, corner $corner ($vdd V, $temp C), written by char/dyn.tcl\n"
    append d ".include [file normalize $::MODELS/$corner.spice]\n.temp $temp\nVdd vdd 0 DC $vdd\n"
    set tstop 0
    foreach i $items {
        append d [bench $i $vdd]
        set tstop [expr {max($tstop, [dict get $i ncycles] * [p PERIOD])}]
    }
    append d ".control\nset num_threads=1\ntran 10p $tstop\n$::MEAS"
    append d "quit\n.endc\n.end\n"
}

# ------------------------------------------------------------------ judging
proc judge {i corner res exp} {
    lassign [dict get $::CORNERS $corner] vdd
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
            if {$want ni {0 1}} { lappend bad "model gives $o=$want at the $when, $tag"; continue }
            if {($val > $vdd / 2) != $want} {
                lappend bad "mismatch at the $when, $tag: $o=[format %.3f $val] V, model $want"
            } elseif {$want ? ($val < $vdd * (1 - [p FULL])) : ($val > $vdd * [p FULL])} {
                lappend bad "weak level at the $when, $tag: $o=[format %.3f $val] V"
            }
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
proc lseq_ {n} { set r {}; for {set j 0} {$j < $n} {incr j} { lappend r $j }; return $r }

proc pin_problems {i} {
    set bad {}
    foreach x [dict get $i pins] { if {$x ni [dict get $i ports]} { lappend bad "circuit pin $x is not a port of the extraction (cut or shorted)" } }
    foreach x [dict get $i ports] { if {$x ni [dict get $i pins]} { lappend bad "extraction port $x is not a circuit pin" } }
    return $bad
}

# ------------------------------------------------------------------ run
proc parse_items {args} {
    set items {}
    foreach a $args {
        if {[regexp {^([A-Za-z0-9_]+)=([A-Za-z0-9_]+)@(.+)$} $a -> label cell nl]} {
            lappend items [list $label $cell $nl]
        } elseif {[regexp {^[A-Za-z0-9_]+$} $a]} {
            lappend items [list $a $a [file join $::BUILD cells $a ${::LIB}__$a.rc.spice]]
        } else { die "bad item '$a' (CELL or LABEL=CELL@NETLIST)" }
    }
    return $items
}

proc write_result {dir label corner bad lines} {
    set head [expr {[llength $bad] ? "FAIL $label $corner: [lindex $bad 0]" : "PASS $label $corner"}]
    if {[llength $bad] > 1} { append head " (and [expr {[llength $bad]-1}] more)" }
    spit $dir/$label.txt [join [concat [list $head] [lrange $bad 0 19] [list ""] $lines] \n]\n
    puts $head
    if {[llength $bad]} { set ::FAILED 1 } else { incr ::NPASS }
}

proc run {corner dir args} {
    if {![dict exists $::CORNERS $corner]} { die "unknown corner '$corner' (know [dict keys $::CORNERS])" }
    if {![file exists $::MODELS/$corner.spice]} { die "no models $::MODELS/$corner.spice (tclsh char/models.tcl)" }
    foreach t {ngspice iverilog vvp} { if {[auto_execok $t] eq ""} { die "$t not found on PATH" } }
    file mkdir $dir
    set items {}; set all [parse_items {*}$args]; set ::FAILED 0; set ::NPASS 0
    foreach it $all {
        lassign $it label cell nl
        if {[catch {cell_info $label $cell $nl} i]} {
            puts "error: $label: $i"; spit $dir/$label.txt "error: $label: $i\n"; set ::FAILED 1; continue
        }
        set bad [pin_problems $i]
        if {[llength $bad]} { write_result $dir $label $corner $bad {}; continue }
        set cyc [schedule [llength [dict get $i data]]]
        dict set i cycles $cyc
        dict set i ncycles [llength $cyc]
        dict set i events [input_events $i $cyc]
        lappend items $i
    }
    if {![llength $items]} { exit 1 }
    set exp [expected $items $dir]
    spit $dir/bench.cir [deck $items $corner]
    spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b bench.cir" > $dir/ngspice.log 2>@1} msg]
    puts "ngspice $corner: [llength $items] cells in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    set res [dict create]
    foreach line [split [slurp $dir/ngspice.log] \n] {
        if {[regexp {^\s*(m\d+)\s*=\s*(\S+)} $line -> id v] && [string is double -strict $v]} { dict set res $id $v }
    }
    foreach i $items {
        # no measurement (ngspice stopped) is an error, not a FAIL: a damaged copy must be rejected by what
        # its simulation shows, not by a simulation that did not run
        if {[catch {judge $i $corner $res $exp} r]} {
            set l [dict get $i label]
            puts "error: $l: cannot judge: $r"; spit $dir/$l.txt "error: $l $corner: cannot judge: $r\n"; set ::FAILED 1
            continue
        }
        lassign $r bad lines
        if {$rc && ![llength $bad]} { set bad [list "ngspice failed: $msg"] }
        write_result $dir [dict get $i label] $corner $bad $lines
    }
    puts "dyn $corner: [llength $all] cells, $::NPASS passed, [expr {[llength $all] - $::NPASS}] failed"
    exit $::FAILED
}

# A sound cell passes only on PASS.  A damaged copy (-damaged) counts as rejected (exit 1) only on a FAIL
# verdict: a missing result or a setup error exits 0, so its --expect-fail check fails instead of passing.
proc verdict {args} {
    set damaged [expr {[lindex $args 0] eq "-damaged"}]
    lassign [lrange $args $damaged end] dir label
    if {$label eq ""} { die "usage: dyn.tcl verdict ?-damaged? OUTDIR LABEL" }
    set f $dir/$label.txt
    if {![file exists $f]} { puts "error: no result for $label in $dir (see $dir/run.log)"; exit [expr {!$damaged}] }
    set t [slurp $f]
    puts -nonewline $t
    exit [expr {$damaged ? [string match "FAIL *" $t] : ![string match "PASS *" $t]}]
}

set BUILD [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $ROOT build]}]
set MODELS [expr {[info exists ::env(MODELS)] ? $::env(MODELS) : [file join $BUILD models]}]
source [file join $ROOT tcl circuit.tcl]
set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 3} { die "usage: dyn.tcl run CORNER OUTDIR ITEM..." }; run {*}$args }
    verdict { verdict {*}$args }
    default { die "usage: dyn.tcl run CORNER OUTDIR ITEM... | verdict ?-damaged? OUTDIR LABEL" }
}
