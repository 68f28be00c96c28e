# What every ngspice bench in char/ shares, sourced by each of them (func, seq, dyn, compare, flops, and through
# lib_common.tcl the Liberty characterizer, its checks and dyn_report): the library and its corners, the folders,
# a cell's circuit and RC subckt, the deck's head, running ngspice and reading its measurements, running the
# Verilog models in iverilog, PWL sources, and the run and verdict of a pass/fail bench.
# env BUILD (default build), MODELS (default $BUILD/models: <corner>.spice from char/models.tcl).
set ::LIB sky130_lp_sc_12t
set ::KIT sky130_fd_sc_hd
# corner -> vdd (V), temperature (C), Liberty name
set ::CORNERS {tt {1.80 25 tt_025C_1v80} ss {1.60 100 ss_100C_1v60}}
set ::HERE [file dirname [file normalize [info script]]]
set ::ROOT [file dirname $::HERE]
set ::BUILD [expr {[info exists ::env(BUILD)] ? [file normalize $::env(BUILD)] : [file join $::ROOT build]}]
set ::MODELS [expr {[info exists ::env(MODELS)] ? [file normalize $::env(MODELS)] : [file join $::BUILD models]}]
source [file join $::ROOT tcl circuit.tcl]

# Leakage, the same way in every bench (flops.tcl, the characterizer and its re-simulation check): a transient
# to T with Gear integration and steps up to T/10, VDD x supply current at T, accepted when the sample at T/2
# agrees within SETTLED and the outputs are at their rails.  Why so long: 15 ns after the last edge our dfrtp_1's
# supply current was still falling (13 nA at 17 ns, 2.3 nA at 27 ns: floating stack nodes settle in
# microseconds); the Liberty's flop leakage, a mean over 5-6 ns, was 13.9 nW where the settled value is 14 pW.
# Why gmin 1e-15 S: at the default 1e-12 S the gmin currents (about 20 pA a cell) swamp the device leakage of
# the hvt flops; 1e-17 S moved the result by under 0.5 %.  FLOOR (W): ten steps of the Liberty's last digit
# (1e-7 nW); two samples closer than that agree, however small (a tie cell's 0.1 fW of numerical noise).
# LEAK_OPT sets them, LEAK_UNDO puts back ngspice's defaults (an option holds until it is set again).
set ::LEAK [dict create T 2e-3 GMIN 1e-15 SETTLED 0.02 FLOOR 1e-15]
set ::LEAK_OPT "method=gear gmin=[dict get $::LEAK GMIN]"
set ::LEAK_UNDO "method=trap gmin=1e-12"
proc leak {k} { dict get $::LEAK $k }
# VDD x current (W) from two samples of the supply current (A, into the supply's + node) at T/2 and T, or ""
# when they differ by more than SETTLED and FLOOR
proc leak_settled {ia ib vdd} {
    if {$ia eq "" || $ib eq ""} { return "" }
    if {abs($ia - $ib) > [leak SETTLED] * abs($ib) && abs($ia - $ib) * $vdd > [leak FLOOR]} { return "" }
    expr {-$ib * $vdd}
}

proc die {msg} { puts stderr "error: $msg"; exit 1 }
proc p {k} { dict get $::P $k }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc corner {c} {
    if {![dict exists $::CORNERS $c]} { die "unknown corner '$c' (know: [dict keys $::CORNERS])" }
    dict get $::CORNERS $c
}
proc models_of {corner} {
    set f [file join $::MODELS $corner.spice]
    if {![file exists $f]} { die "no models $f (make models)" }
    return $f
}
proc need_tools {args} {
    foreach t $args { if {[auto_execok $t] eq ""} { die "$t not found on PATH" } }
}
# bit of input j (first input = most significant) in vector value v of n inputs
proc bit {v j n} { expr {($v >> ($n - 1 - $j)) & 1} }
# 0 .. n-1
proc lseq_ {n} { set r {}; for {set j 0} {$j < $n} {incr j} { lappend r $j }; return $r }

# ------------------------------------------------------------------ what a cell is
proc func_of {cell} {
    if {![regexp {^(.+)_([0-9]+)$} $cell -> f]} { error "bad cell name '$cell' (FUNCTION_DRIVE)" }
    return $f
}
# the hand-written circuit of a cell (cells/<function>/circuit.tcl): dict inputs outputs supplies devices
proc circuit_of {cell} {
    set f [func_of $cell]
    set src [file join $::ROOT cells $f circuit.tcl]
    if {![file exists $src]} { error "unknown cell '$cell' (no cells/$f/circuit.tcl)" }
    set name ${::LIB}__$cell
    if {![dict exists $::CIRCUITS $name]} { namespace eval :: [list source $src] }
    if {![dict exists $::CIRCUITS $name]} { error "cells/$f/circuit.tcl has no circuit $name" }
    dict get $::CIRCUITS $name
}
proc model_of {cell} { file join $::ROOT cells [func_of $cell] model.v }
# the ports and body lines of subckt NAME in a netlist ('+' continuations joined)
proc read_subckt {file name} {
    if {![file exists $file]} { error "no netlist $file" }
    set ports {}; set body {}; set in 0
    foreach line [split [regsub -all {\n\+} [slurp $file] { }] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} {
            if {$n eq $name} { set in 1; set ports [string trim $rest] }
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $line]} { return [list $ports $body] }
        if {$in} { append body $line \n }
    }
    error "$file has no subckt $name"
}
# a bench item: the cell's circuit (inputs outputs supplies devices pins) with the subckt (ports body) of its
# RC netlist, or of a damaged copy's
proc item_of {label cell netlist} {
    set c [circuit_of $cell]
    set name ${::LIB}__$cell
    if {![file exists $netlist]} { error "no RC netlist $netlist for $label (run the rc extraction)" }
    lassign [read_subckt $netlist $name] ports body
    dict merge $c [dict create label $label cell $cell name $name ports $ports body $body model [model_of $cell] \
        pins [circuit_pins $name]]
}
# pins of the circuit that are no ports of the extraction, and the reverse (a cut or a short)
proc port_problems {pins ports} {
    set bad {}
    foreach x $pins { if {$x ni $ports} { lappend bad "circuit pin $x is not a port of the extraction (cut or shorted)" } }
    foreach x $ports { if {$x ni $pins} { lappend bad "extraction port $x is not a circuit pin" } }
    return $bad
}
# a LEF's {name {w h}} sizes, and per macro per pin the list of {layer x1 y1 x2 y2}
proc lef_read {file} {
    if {![file exists $file]} { error "no LEF $file" }
    set size [dict create]; set pins [dict create]; set m ""; set pin ""; set layer ""
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} { set pin ""; continue }
        if {[regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $m} { set m ""; continue }
        if {$m eq ""} continue
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)} $line -> w h]} { dict set size $m [list $w $h] }
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} continue
        if {$pin ne "" && [regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $pin} { set pin ""; continue }
        if {$pin ne "" && [regexp {^\s*LAYER\s+(\S+)} $line -> layer]} continue
        if {$pin ne "" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d]} {
            set have [expr {[dict exists $pins $m $pin] ? [dict get $pins $m $pin] : {}}]
            dict set pins $m $pin [linsert $have end [list $layer $a $b $c $d]]
        }
    }
    list $size $pins
}
# {w h} of our built cell (its LEF SIZE)
proc lef_size {cell} {
    set lef [file join $::BUILD cells $cell ${::LIB}__$cell.lef]
    if {![file exists $lef]} { error "no LEF $lef (cell not built)" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [slurp $lef] -> w h]} { error "no SIZE in $lef" }
    list $w $h
}
proc kit_lef {} { file join $::env(PDK_ROOT) sky130A libs.ref $::KIT lef $::KIT.lef }
# ours beside the kit's namesake (side ours or kit); the kit's RC netlists are under ::KITDIR
proc subckt_name {side cell} { expr {$side eq "ours" ? "${::LIB}__$cell" : "${::KIT}__$cell"} }
proc netlist {side cell} {
    if {$side eq "ours"} { return [file join $::BUILD cells $cell ${::LIB}__$cell.rc.spice] }
    file join $::KITDIR $cell ${::KIT}__$cell.rc.spice
}

# ------------------------------------------------------------------ ngspice
# a deck's first lines: TITLE, the corner's models and temperature, then OPTIONS (dot cards) if any
proc deck_head {title corner {options ""}} {
    lassign [corner $corner] vdd temp
    set d "* $title\n.include [models_of $corner]\n.temp $temp\n"
    if {$options ne ""} { append d $options \n }
    return $d
}
# the kit's ngspice behaviour (its spinit) and one thread a process, for ngspice started in DIR
proc spiceinit {dir} { spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" }
# ngspice -b on DECK in DIR, its output into LOG; returns {exit-status message}
proc ngspice_batch {dir deck log} {
    spiceinit $dir
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b $deck" > $log 2>@1} msg]
    list $rc $msg
}
# ngspice -b on DECK in DIR, not waited for: a channel of its output, or (LOG given, in DIR) of nothing;
# closing it waits for ngspice
proc ngspice_start {dir deck {log ""}} {
    spiceinit $dir
    set out [expr {$log eq "" ? "2>&1" : "> $log 2>&1"}]
    open "|sh -c {cd '$dir' && exec ngspice -b $deck $out}" r
}
# the measurements "NAME = VALUE" of an ngspice log whose NAME matches the regexp PATTERN (no groups); a
# failed measurement is left out
proc meas_values {log {pattern {m\d+}}} {
    set res [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp "^\\s*($pattern)\\s*=\\s*(\\S+)" $line -> id v] && [string is double -strict $v]} { dict set res $id $v }
    }
    return $res
}

# ------------------------------------------------------------------ PWL sources
# PWL points {t level ...} (levels 0/1) of a pin at V0 from time 0 that takes each {time level} of EVENTS
# (in time order) with a ramp of SLEW; an event to the level held changes nothing
proc level_pts {v0 events slew} {
    set pts [list 0 $v0]; set old $v0
    foreach te $events {
        lassign $te t v
        if {$v == $old} continue
        lappend pts $t $old [expr {$t + $slew}] $v
        set old $v
    }
    return $pts
}
# points {t level ...} as PWL values at supply VDD, each time written with the format TFMT
proc pwl_vals {pts vdd {tfmt %s}} {
    set o {}
    foreach {t v} $pts { lappend o [format $tfmt $t] [expr {$v * $vdd}] }
    join $o " "
}
proc pwl_src {pts vdd {tfmt %s}} { return "PWL([pwl_vals $pts $vdd $tfmt])" }

# ------------------------------------------------------------------ iverilog
# DIR/tb.v (text TB) compiled with the cells' MODELS and run; returns vvp's output
proc iverilog_run {dir tb models {flags {}}} {
    spit $dir/tb.v $tb
    if {[catch {exec iverilog {*}$flags -o $dir/tb.vvp $dir/tb.v {*}$models 2>@1} msg]} { error "iverilog: $msg" }
    if {[catch {exec vvp -n $dir/tb.vvp} out]} { error "vvp: $out" }
    return $out
}
# what the models give: the testbench's lines "E label k name value" as a dict label k name -> value
proc model_values {dir tb models} {
    if {[catch {iverilog_run $dir $tb $models} out]} { die $out }
    set e [dict create]
    foreach line [split $out \n] {
        if {[regexp {^E (\S+) (\d+) (\S+) (\S+)$} $line -> l k x b]} { dict set e $l $k $x $b }
    }
    return $e
}
# declarations and instance of cell NAME in a testbench, its nets <label>_<pin>; INIT {pin bit ...} gives
# inputs a first value
proc tb_instance {label name inputs outputs {init {}}} {
    set tb ""; set conn {}
    foreach x $inputs {
        set v [expr {[dict exists $init $x] ? " = 1'b[dict get $init $x]" : ""}]
        append tb "reg ${label}_$x$v;\n"; lappend conn ".$x\(${label}_$x\)"
    }
    foreach x $outputs { append tb "wire ${label}_$x;\n"; lappend conn ".$x\(${label}_$x\)" }
    append tb "$name u_$label ([join $conn ,]);\n"
}

# ------------------------------------------------------------------ a pass/fail bench (func, seq, dyn)
# tclsh char/<bench>.tcl run CORNER OUTDIR ITEM...: one ngspice session for every item at CORNER, each judged
# against its Verilog model into OUTDIR/<label>.txt (first line PASS or FAIL ...); exits 1 when any item fails
# or cannot be set up.  ITEM is a cell (its build/cells/<c>/<lib>__<c>.rc.spice) or LABEL=CELL@NETLIST (a
# damaged copy).  The bench defines cell_info, deck and judge; judge raising an error gives the item an
# "error" result, not FAIL (a damaged copy must not count it as rejected).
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
proc run_checks {bench corner dir args} {
    corner $corner; models_of $corner; need_tools ngspice iverilog vvp
    file mkdir $dir
    set items {}; set n 0; set all [parse_items {*}$args]; set ::FAILED 0; set ::NPASS 0
    foreach it $all {
        lassign $it label cell nl
        puts "cell [incr n] of [llength $all]: $label ($corner)"
        if {[catch {cell_info $label $cell $nl} i]} { item_error $dir $label "$label: $i"; continue }
        set bad [port_problems [dict get $i pins] [dict get $i ports]]
        if {[llength $bad]} { write_result $dir $label $corner $bad {}; continue }
        lappend items $i
    }
    if {![llength $items]} { exit 1 }
    set exp [expected $items $dir]
    spit $dir/bench.cir [deck $items $corner $exp]
    set t0 [clock milliseconds]
    lassign [ngspice_batch $dir bench.cir $dir/ngspice.log] rc msg
    puts "ngspice $corner: [llength $items] cells in [expr {([clock milliseconds]-$t0)/1000.0}] s"
    set res [meas_values $dir/ngspice.log]
    foreach i $items {
        set l [dict get $i label]
        if {[catch {judge $i $corner $res $exp} r]} { item_error $dir $l "$l $corner: cannot judge: $r"; continue }
        lassign $r bad lines
        if {$rc && ![llength $bad]} { set bad [list "ngspice failed: $msg"] }
        write_result $dir $l $corner $bad $lines
    }
    puts "$bench $corner: [llength $all] cells, $::NPASS passed, [expr {[llength $all] - $::NPASS}] failed"
    exit $::FAILED
}
# the fault of logic level V (volts) of output X, sampled WHERE, against the model's WANT: the model gives no
# 0 or 1, V is on the wrong side of VDD/2, or not within FULL x VDD of its rail; "" when none
proc level_fault {where x v want vdd} {
    set vf [format %.3f $v]
    if {$vf eq "-0.000"} { set vf 0.000 }
    if {$want ni {0 1}} { return "model gives $x=$want at $where" }
    if {($v > $vdd / 2) != $want} { return "mismatch at $where: $x=$vf V, model $want" }
    if {$want ? ($v < $vdd * (1 - [p FULL])) : ($v > $vdd * [p FULL])} {
        return "weak level at $where: $x=$vf V not within [expr {[p FULL]*100}] % of the rail"
    }
    return ""
}
proc item_error {dir label msg} { puts "error: $msg"; spit $dir/$label.txt "error: $msg\n"; set ::FAILED 1 }
# the result: PASS, or FAIL with the first fault and how many more; the first 20 faults; a blank line; LINES
proc write_result {dir label corner bad lines} {
    set head [expr {[llength $bad] ? "FAIL $label $corner: [lindex $bad 0]" : "PASS $label $corner"}]
    if {[llength $bad] > 1} { append head " (and [expr {[llength $bad]-1}] more)" }
    spit $dir/$label.txt [join [concat [list $head] [lrange $bad 0 19] [list ""] $lines] \n]\n
    puts $head
    if {[llength $bad]} { set ::FAILED 1 } else { incr ::NPASS }
}
# tclsh char/<bench>.tcl verdict ?-damaged? OUTDIR LABEL: print one result; a sound item passes only on PASS.
# A damaged copy (-damaged) counts as rejected (exit 1) only on a FAIL verdict: a missing result or a set-up
# error exits 0, so its --expect-fail check fails instead of passing.
proc verdict {args} {
    set damaged [expr {[lindex $args 0] eq "-damaged"}]
    lassign [lrange $args $damaged end] dir label
    if {$label eq ""} { die "usage: [file tail $::argv0] verdict ?-damaged? OUTDIR LABEL" }
    set f $dir/$label.txt
    if {![file exists $f]} { puts "error: no result for $label in $dir (see its run log)"; exit [expr {!$damaged}] }
    set t [slurp $f]
    puts -nonewline $t
    exit [expr {$damaged ? [string match "FAIL *" $t] : ![string match "PASS *" $t]}]
}
