# Functional check of Magic-extracted (R+C) cells in ngspice against their Verilog models (iverilog).
#   tclsh char/func.tcl run CORNER OUTDIR ITEM...   one ngspice session for all items at one corner;
#                                                   writes OUTDIR/<label>.txt (first line PASS or FAIL ...)
#   tclsh char/func.tcl verdict ?-damaged? OUTDIR LABEL   print one result; exit 0 only on PASS
#                                                   (-damaged: exit 1 only on FAIL)
# (char/bench.tcl run_checks and verdict: ITEM, exit status, env BUILD and MODELS.)
#
# What is checked (the stated tests):
#  logic cells (inputs and outputs): every input combination, visited as a Gray-code walk (each step one
#    input toggles) followed by a binary count (several inputs toggle at once).  Each vector lasts PERIOD;
#    outputs are sampled SAMPLE before its end, must be on the side of VDD/2 the model gives, and within
#    FULL x VDD of that rail.
#  tie cells (outputs, no inputs): each output the model says is 1 stays within TIE_DV of VDD while
#    sourcing TIE_I; each output that is 0 within TIE_DV of 0 while sinking TIE_I (DC operating point).
#  decap cells (supply pins only; devices in the circuit): capacitance VPWR-VGND at 1 MHz >= DECAP_MIN_FF
#    per site of width, and leakage below LEAK_MAX.  2.9 fF/site is the kit decap_4 (its spice netlist in this bench:
#    11.8 fF at tt, 11.6 fF at ss, over 4 sites of 0.46 um): ours must hold at least as much per width.
#  tap and fill cells (supply pins only; no devices): every supply pin of the circuit is its own net in the
#    extraction (a short merges two pins into one and fails) and the supplies draw less than LEAK_MAX.
# Inputs are driven by PWL ramps of SLEW (0-100 %) and each output is loaded with LOAD.
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set P [dict create PERIOD 2e-9 SAMPLE 0.05e-9 SLEW 0.1e-9 LOAD 5e-15 FULL 0.10 \
    TIE_I 10e-6 TIE_DV 0.050 LEAK_MAX 1e-9 DECAP_MIN_FF 2.9 SITE 0.46 AC_F 1e6]
# supply pins: the rail each is tied to
set SUPPLY {VPWR 1 VPB 1 VGND 0 VNB 0}

# ------------------------------------------------------------------ what a cell is
# circuit pins (cells/<func>/circuit.tcl), netlist ports and device count -> dict
proc cell_info {label cell netlist} {
    set i [item_of $label $cell $netlist]
    # decap or filler is decided by the hand-written circuit, so a damaged decap that lost its devices in
    # the extraction is still tested (and fails) as a decap
    dict set i ndev [llength [dict get $i devices]]
    dict set i kind [kind_of $i]
    check_model $i
    return $i
}

# the cell's module must exist in model.v and be combinational (this bench has no clock)
proc check_model {i} {
    set m [dict get $i model]; set name [dict get $i name]
    if {![file exists $m]} { error "no Verilog model $m" }
    if {![regexp "module\\s+$name\\M(.*?)endmodule" [slurp $m] -> text]} { error "$m has no module $name" }
    if {[regexp {\m(always|reg|initial)\M} $text]} { error "$name: sequential model, not a combinational check" }
}

proc kind_of {i} {
    set in [dict get $i inputs]; set out [dict get $i outputs]
    if {[llength $in] && [llength $out]} { return logic }
    if {[llength $out]} { return tie }
    if {[llength $in]} { error "[dict get $i cell] has inputs but no outputs" }
    expr {[dict get $i ndev] ? "decap" : "passive"}
}

# ------------------------------------------------------------------ vectors
proc gray {n} {
    set v {}
    for {set k 0} {$k < (1 << $n)} {incr k} { lappend v [expr {$k ^ ($k >> 1)}] }
    return $v
}
proc vectors {n} {
    if {$n == 0} { return {0} }
    set v [gray $n]
    for {set k 0} {$k < (1 << $n)} {incr k} { lappend v $k }
    return $v
}

# ------------------------------------------------------------------ iverilog: expected outputs
# One testbench for all items; prints "E label k out value" per vector and output.
proc expected {items dir} {
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    set models {}
    foreach i $items {
        set l [dict get $i label]; set in [dict get $i inputs]; set out [dict get $i outputs]
        if {![llength $out]} continue
        if {[dict get $i model] ni $models} { lappend models [dict get $i model] }
        append tb [tb_instance $l [dict get $i name] $in $out]
        append tb "initial begin\n"
        set n [llength $in]; set k 0
        foreach v [vectors $n] {
            for {set j 0} {$j < $n} {incr j} { append tb "  ${l}_[lindex $in $j] = [bit $v $j $n];\n" }
            append tb "  #1;\n"
            foreach x $out { append tb "  \$display(\"E $l $k $x %b\", ${l}_$x);\n" }
            incr k
        }
        append tb "end\n"
    }
    append tb "endmodule\n"
    model_values $dir $tb $models
}

# ------------------------------------------------------------------ the ngspice deck
# Each item's extracted subckt is inlined under its own name (dut_<label>) so a damaged copy and the real
# cell may share a session.  Nets are n_<label>_<pin>.  Measurements are m<id>; ::M maps id -> meaning.
proc net {i pin} { return "n_[dict get $i label]_$pin" }
proc meas_id {args} { set id m[dict size $::M]; dict set ::M $id $args; return $id }

proc deck {items corner exp} {
    lassign [corner $corner] vdd temp
    set ::M [dict create]
    set d [deck_head "functional bench, corner $corner ($vdd V, $temp C), written by char/func.tcl" $corner]
    append d "Vdd vdd 0 DC $vdd\n"
    set tran {}; set op {}; set ac {}; set tstop 0
    foreach i $items {
        set l [dict get $i label]
        append d ".subckt dut_$l [dict get $i ports]\n[dict get $i body].ends\n"
        append d "X$l [lmap x [dict get $i ports] {pin_net $i $x}] dut_$l\n"
        switch [dict get $i kind] {
            logic   { append d [bench_logic $i $vdd tran tstop $exp] }
            tie     { append d [bench_tie $i op $exp] }
            decap   { append d [bench_supplies $i $vdd op ac] }
            passive { append d [bench_supplies $i $vdd op ac] }
        }
    }
    append d ".control\nset num_threads=1\n"
    if {$tstop > 0} { append d "tran 10p $tstop\n$tran" }
    if {$op ne ""} { append d "op\n$op" }
    if {$ac ne ""} { append d "ac lin 1 [p AC_F] [p AC_F]\n$ac" }
    append d "quit\n.endc\n.end\n"
}

# logic and tie cells sit on the shared rails; decap/passive cells get their own sources (named per pin)
proc pin_net {i pin} {
    set kind [dict get $i kind]
    if {[dict exists $::SUPPLY $pin]} {
        if {$kind in {logic tie}} { return [expr {[dict get $::SUPPLY $pin] ? "vdd" : "0"}] }
        if {$kind eq "decap"} { return [expr {[dict get $::SUPPLY $pin] ? [net $i P] : "0"}] }
    }
    net $i $pin
}

proc bench_logic {i vdd tranv tstopv exp} {
    upvar $tranv tran $tstopv tstop
    set in [dict get $i inputs]; set n [llength $in]; set vs [vectors $n]
    set P [p PERIOD]; set S [p SLEW]
    set d ""
    for {set j 0} {$j < $n} {incr j} {
        set ev {}
        for {set k 1} {$k < [llength $vs]} {incr k} { lappend ev [list [expr {$k*$P}] [bit [lindex $vs $k] $j $n]] }
        set pts [level_pts [bit [lindex $vs 0] $j $n] $ev $S]
        append d "V[net $i [lindex $in $j]] [net $i [lindex $in $j]] 0 [pwl_src $pts $vdd]\n"
    }
    foreach x [dict get $i outputs] {
        append d "C[net $i $x] [net $i $x] 0 [p LOAD]\n"
        for {set k 0} {$k < [llength $vs]} {incr k} {
            set id [meas_id [dict get $i label] logic $k $x]
            append tran "meas tran $id find v([net $i $x]) at=[expr {($k+1)*$P - [p SAMPLE]}]\n"
        }
    }
    set tstop [expr {max($tstop, [llength $vs] * $P)}]
    return $d
}

# a tie output is loaded by TIE_I towards the other rail
proc bench_tie {i opv exp} {
    upvar $opv op
    set d ""
    foreach x [dict get $i outputs] {
        set want [dict get $exp [dict get $i label] 0 $x]
        if {$want eq "1"} {
            append d "I[net $i $x] [net $i $x] 0 DC [p TIE_I]\n"
        } else {
            append d "I[net $i $x] vdd [net $i $x] DC [p TIE_I]\n"
        }
        set id [meas_id [dict get $i label] tie 0 $x]
        append op "let $id = v([net $i $x])\nprint $id\n"
    }
    return $d
}

# decap: one AC source on VPWR+VPB against VGND+VNB.  passive: a source per supply pin.
proc bench_supplies {i vdd opv acv} {
    upvar $opv op $acv ac
    set l [dict get $i label]
    if {[dict get $i kind] eq "decap"} {
        set src V[net $i P]
        set id [meas_id $l leak 0 VPWR+VPB]
        append op "let $id = i($src)\nprint $id\n"
        set id [meas_id $l cap 0 VPWR+VPB]
        append ac "let $id = imag(i($src))\nprint $id\n"
        return "$src [net $i P] 0 DC $vdd AC 1\n"
    }
    set d ""
    foreach x [dict get $i ports] {
        set v [expr {[dict exists $::SUPPLY $x] && [dict get $::SUPPLY $x] ? $vdd : 0}]
        append d "V[net $i $x] [net $i $x] 0 DC $v\n"
        set id [meas_id $l leak 0 $x]
        append op "let $id = i(V[net $i $x])\nprint $id\n"
    }
    return $d
}

# ------------------------------------------------------------------ judging
# width in sites from the cell's LEF SIZE
proc sites {cell} { expr {round([lindex [lef_size $cell] 0] / [p SITE])} }

# one result per item: list {problems report-lines}; an item that cannot be judged fails
proc judge {i corner res exp} {
    if {[catch {judge_item $i $corner $res $exp} r]} { return [list [list "cannot judge: $r"] {}] }
    return $r
}
proc judge_item {i corner res exp} {
    lassign [corner $corner] vdd
    set l [dict get $i label]; set lines {}; set bad {}
    dict for {id what} $::M {
        lassign $what ml kind k x
        if {$ml ne $l} continue
        if {![dict exists $res $id]} { lappend bad "no ngspice result for $kind $x (vector $k)"; continue }
        set v [dict get $res $id]
        lappend lines {*}[judge_$kind $i $vdd $k $x $v $exp bad]
    }
    list $bad $lines
}

proc judge_logic {i vdd k x v exp badv} {
    upvar $badv bad
    set want [dict get $exp [dict get $i label] $k $x]
    set in [dict get $i inputs]; set n [llength $in]; set vec [lindex [vectors $n] $k]
    set ins [join [lmap j [lseq_ $n] {format %s=%s [lindex $in $j] [bit $vec $j $n]}] " "]
    set line [format "vector %2d  %s  %s=%.3f V  model %s" $k $ins $x $v $want]
    set f [level_fault "vector $k ($ins)" $x $v $want $vdd]
    if {$f ne ""} { lappend bad $f }
    list $line
}

proc judge_tie {i vdd k x v exp badv} {
    upvar $badv bad
    set want [dict get $exp [dict get $i label] 0 $x]
    set lim [expr {$want ? $vdd - [p TIE_DV] : [p TIE_DV]}]
    set ok [expr {$want ? $v >= $lim : $v <= $lim}]
    set dir [expr {$want ? "sourcing" : "sinking"}]
    set line [format "%s=%.4f V %s %g uA (model %s, limit %s %.3f V)" $x $v $dir [expr {[p TIE_I]*1e6}] $want \
        [expr {$want ? ">=" : "<="}] $lim]
    if {!$ok} { lappend bad "tie level: $line" }
    list $line
}

proc judge_leak {i vdd k x v exp badv} {
    upvar $badv bad
    set line [format "leakage from %s: %.3g A (limit %.3g A)" $x [expr {abs($v)}] [p LEAK_MAX]]
    if {abs($v) > [p LEAK_MAX]} { lappend bad $line }
    list $line
}

proc judge_cap {i vdd k x v exp badv} {
    upvar $badv bad
    set c [expr {abs($v) / (2 * 3.14159265358979 * [p AC_F]) * 1e15}]
    set s [sites [dict get $i cell]]
    set min [expr {[p DECAP_MIN_FF] * $s}]
    set line [format "capacitance VPWR-VGND %.2f fF at %g Hz (minimum %.2f fF = %s sites x %s fF)" $c [p AC_F] $min $s [p DECAP_MIN_FF]]
    if {$c < $min} { lappend bad $line }
    list $line
}

set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 3} { die "usage: func.tcl run CORNER OUTDIR ITEM..." }; run_checks sim {*}$args }
    verdict { verdict {*}$args }
    default { die "usage: func.tcl run CORNER OUTDIR ITEM... | verdict ?-damaged? OUTDIR LABEL" }
}
