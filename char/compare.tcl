# Our cells beside their sky130_fd_sc_hd namesakes (issue 2, "Compare and report").
#   tclsh char/compare.tcl timed CELL...          print the cells this bench times (logic cells that have a
#                                                 kit namesake); the others are compared by area only
#   tclsh char/compare.tcl report OUT.md CELL...  simulate and write the report
# env: BUILD (default build), MODELS (default $BUILD/models), KITDIR (default $BUILD/compare/kit: the kit
#   cells' RC netlists from char/compare_kit.tcl + tcl/extract_rc.tcl), WORK (default $BUILD/compare),
#   T0 (start of the make run, ms since the epoch, for the run time), EXTRA (markdown fragments appended in
#   the order given: other targets' comparisons, e.g. the flops').
#
# The bench: ngspice sessions run at once (the 5 fF benches in one, the 4-copy benches split over two by
# netlist size), each holding ours and the kit's cell side by side for every cell it has, models read once
# per session, one transient for all its cells and pins at tt (1.80 V, 25 C):
#  - the pin under test gets a linear 0-100 % ramp of SLEW (0.1 ns; 10-90 % is 0.08 ns) up at T1, down at
#    T2, from an ideal source; the other inputs sit at the first values (binary order) that let the pin
#    toggle the output (found from the cell's Verilog model);
#  - the output drives 5 fF, or 4 RC-extracted copies of the same cell (the tested pin of each, their other
#    inputs as on the driver, each copy's output loaded with LIGHT);
#  - delay: input 50 % to output 50 %; transition: output 10-90 %; energy: VDD x the charge drawn from the
#    tested cell's own supply source over the period after the edge (the copies have their own supply);
#    input capacitance: charge the input source delivers over each edge's period / VDD, mean of both edges
#    (5 fF bench; it includes the Miller charge).
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set P [dict create SLEW 0.1e-9 T1 0.1e-9 T2 1.3e-9 TSTOP 2.5e-9 STEP 10e-12 LIGHT 1e-15 \
    AREA_AIM 1.5]
set LOADS {c5f {5 fF} fo4 {4 copies of itself}}
# the bench's corner: tt
lassign [corner tt] VDD TEMP

# ------------------------------------------------------------------ what a cell is
# the single combinational assign of the cell's model as a Tcl expression in $v(pin), or "" if the model is
# sequential (or a loop, or not written yet), has no inputs, or more than one output
proc logic_expr {cell} {
    set c [circuit_of $cell]
    if {[llength [dict get $c inputs]] == 0 || [llength [dict get $c outputs]] != 1} { return "" }
    set m [model_of $cell]
    if {![file exists $m]} { return "" }
    if {![regexp "module\\s+${::LIB}__$cell\\M(.*?)endmodule" [slurp $m] -> text]} { die "$m has no module ${::LIB}__$cell" }
    if {[regexp {\m(always|reg|initial)\M} $text]} { return "" }
    set out [lindex [dict get $c outputs] 0]
    if {![regexp "assign\\s+$out\\s*=\\s*(\[^;\]+);" $text -> e]} { return "" }
    set e [string map {1'b1 1 1'b0 0} $e]
    if {![regexp {^[A-Za-z0-9_ ~&|^()]+$} $e] || [regexp "\\m$out\\M" $e]} { return "" }
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]
    return "(($e) & 1)"
}

# per input pin: {others {pin value ...} inverting 0|1}, for the first sensitising assignment
proc sensitise {cell} {
    set e [logic_expr $cell]
    set in [dict get [circuit_of $cell] inputs]
    set n [llength $in]; set r [dict create]
    foreach pin $in {
        set others [lsearch -all -inline -exact -not $in $pin]
        for {set k 0} {$k < (1 << ($n - 1))} {incr k} {
            set vals {}
            for {set j 0} {$j < $n - 1} {incr j} { lappend vals [lindex $others $j] [expr {($k >> ($n - 2 - $j)) & 1}] }
            array unset v; array set v $vals
            set v($pin) 0; set y0 [expr $e]
            set v($pin) 1; set y1 [expr $e]
            if {$y0 != $y1} { dict set r $pin [dict create others $vals inverting [expr {$y0 == 1}]]; break }
        }
        if {![dict exists $r $pin]} { die "$cell: input $pin never changes the output" }
    }
    return $r
}

proc has_kit {cell} { dict exists $::KITSIZE ${::KIT}__$cell }
proc timed {cells} {
    lmap c $cells { if {[has_kit $c] && [logic_expr $c] ne ""} { set c } else continue }
}

# ------------------------------------------------------------------ the decks
# sides: ours and kit (char/bench.tcl subckt_name, netlist).  A bench is one (side, cell, pin) at one load;
# its nets are <id>_<pin>.

# an instance of a cell: signal pins from the map, supplies to vdd (or the given supply net) and 0
proc inst {name side cell pinmap vnet} {
    set ports [dict get $::PORTS [subckt_name $side $cell]]
    set nets {}
    foreach x $ports {
        if {[dict exists $pinmap $x]} { lappend nets [dict get $pinmap $x]
        } elseif {$x in {VPWR VPB}} { lappend nets $vnet
        } elseif {$x in {VGND VNB}} { lappend nets 0
        } else { die "[subckt_name $side $cell]: extracted port $x is not a pin of the circuit" }
    }
    return "X$name $nets [subckt_name $side $cell]\n"
}

# sessions: {name load cells ...}; the 4-copy benches (five cells each) are split in two by netlist size
proc sessions {cells} {
    set w {}
    foreach c $cells {
        set n 0
        foreach side {ours kit} {
            if {![file exists [netlist $side $c]]} { die "no RC netlist [netlist $side $c]" }
            incr n [file size [netlist $side $c]]
        }
        lappend w [list $c [expr {$n * [llength [dict get [circuit_of $c] inputs]]}]]
    }
    set a {}; set b {}; set wa 0; set wb 0
    foreach x [lsort -integer -decreasing -index 1 $w] {
        lassign $x c n
        if {$wa <= $wb} { lappend a $c; incr wa $n } else { lappend b $c; incr wb $n }
    }
    set s [list c5f c5f $cells fo4a fo4 [lsort $a]]
    if {[llength $b]} { lappend s fo4b fo4 [lsort $b] }
    return $s
}

proc deck {load cells sens} {
    set vdd $::VDD; set S [p SLEW]; set T1 [p T1]; set T2 [p T2]
    set d [deck_head "cell comparison bench, load $load, tt ($vdd V, $::TEMP C), written by char/compare.tcl" tt]
    append d "Vdd vdd 0 DC $vdd\n"
    foreach side {ours kit} {
        foreach c $cells {
            lassign [read_subckt [netlist $side $c] [subckt_name $side $c]] ports body
            dict set ::PORTS [subckt_name $side $c] $ports
            append d ".subckt [subckt_name $side $c] $ports\n$body.ends\n"
        }
    }
    set meas ""; set ::M [dict create]
    set b 0
    foreach side {ours kit} {
        foreach c $cells {
            set out [lindex [dict get [circuit_of $c] outputs] 0]
            dict for {pin s} [dict get $sens $c] {
                set id b[incr b]
                dict set ::M $id [list $side $c $pin]
                set map [dict create $pin ${id}_in $out ${id}_out]
                append d "V${id}_in ${id}_in 0 [pwl_src [level_pts 0 [list [list $T1 1] [list $T2 0]] $S] $vdd]\n"
                foreach {o v} [dict get $s others] {
                    dict set map $o [expr {$v ? "vdd" : "0"}]
                }
                append d "V${id}_s ${id}_s 0 DC $vdd\n"
                append d [inst ${id}_dut $side $c $map ${id}_s]
                if {$load eq "c5f"} {
                    append d "C${id}_l ${id}_out 0 5f\n"
                } else {
                    for {set k 1} {$k <= 4} {incr k} {
                        set lm [dict replace $map $pin ${id}_out $out ${id}_o$k]
                        append d [inst ${id}_l$k $side $c $lm vdd]
                        append d "C${id}_o$k ${id}_o$k 0 [p LIGHT]\n"
                    }
                }
                set h [expr {$vdd / 2}]
                set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
                # edge 1: input rises at T1; edge 2: input falls at T2
                foreach e {1 2} dir {rise fall} from [list $T1 $T2] to [list $T2 [p TSTOP]] {
                    append meas "meas tran ${id}_d$e trig v(${id}_in) val=$h $dir=1 targ v(${id}_out) val=$h cross=$e\n"
                    append meas "meas tran ${id}_ta$e when v(${id}_out)=$lo cross=$e\n"
                    append meas "meas tran ${id}_tb$e when v(${id}_out)=$hi cross=$e\n"
                    append meas "meas tran ${id}_q$e integ i(V${id}_s) from=$from to=$to\n"
                    append meas "meas tran ${id}_c$e integ i(V${id}_in) from=$from to=$to\n"
                }
            }
        }
    }
    append d ".control\nset num_threads=1\ntran [p STEP] [p TSTOP]\n$meas"
    append d "quit\n.endc\n.end\n"
}

# ------------------------------------------------------------------ results
# per bench: {dr df tr tf er ef cin}, output edge r/f (s, J, F); "" where a measurement is missing
proc bench_values {res id inverting} {
    set g {}
    foreach k {d1 d2 ta1 tb1 ta2 tb2 q1 q2 c1 c2} {
        dict set g $k [expr {[dict exists $res ${id}_$k] ? [dict get $res ${id}_$k] : ""}]
    }
    set vdd $::VDD
    set t1 [expr {[dict get $g ta1] ne "" && [dict get $g tb1] ne "" ? abs([dict get $g tb1] - [dict get $g ta1]) : ""}]
    set t2 [expr {[dict get $g ta2] ne "" && [dict get $g tb2] ne "" ? abs([dict get $g tb2] - [dict get $g ta2]) : ""}]
    set e1 [expr {[dict get $g q1] ne "" ? -[dict get $g q1] * $vdd : ""}]
    set e2 [expr {[dict get $g q2] ne "" ? -[dict get $g q2] * $vdd : ""}]
    set cin [expr {[dict get $g c1] ne "" && [dict get $g c2] ne "" ? (abs([dict get $g c1]) + abs([dict get $g c2])) / (2 * $vdd) : ""}]
    # edge 1 (input rise) makes the output fall on an inverting arc
    if {$inverting} {
        return [list [dict get $g d2] [dict get $g d1] $t2 $t1 $e2 $e1 $cin]
    }
    list [dict get $g d1] [dict get $g d2] $t1 $t2 $e1 $e2 $cin
}

proc mean {a b} { if {$a eq "" || $b eq ""} { return "" }; expr {($a + $b) / 2.0} }
proc f {v scale fmt} { if {$v eq ""} { return n/a }; format $fmt [expr {$v * $scale}] }

# ------------------------------------------------------------------ report
proc report {outmd args} {
    set t0 [clock milliseconds]
    if {[info exists ::env(T0)] && [string is wide -strict $::env(T0)]} { set t0 $::env(T0) }
    set cells $args
    if {![llength $cells]} { die "no cells to compare" }
    models_of tt; need_tools ngspice
    foreach c $cells { circuit_of $c; lef_size $c }
    set tc [timed $cells]
    set sens [dict create]
    foreach c $tc { dict set sens $c [sensitise $c] }
    file mkdir $::WORK
    # the sessions, all at once; a pipeline's close waits for its ngspice
    set tsim [clock milliseconds]
    set runs {}
    foreach {sess load scells} [sessions $tc] {
        set dir [file join $::WORK $sess]; file delete -force $dir; file mkdir $dir
        spit $dir/bench.cir [deck $load $scells $sens]
        puts "compare: ngspice session $sess, into [dict get $::LOADS $load]: [llength $scells] cells x 2 sides, [dict size $::M] benches"
        lappend runs $sess $load $::M [ngspice_start $dir bench.cir ngspice.log]
    }
    set V [dict create]
    foreach {sess load M ch} $runs {
        set log [file join $::WORK $sess ngspice.log]
        if {[catch {close $ch} msg]} { die "ngspice session $sess failed (see $log): [lindex [split $msg \n] 0]" }
        set res [meas_values $log {b\d+_[a-z]+\d}]
        if {![dict size $res]} { die "ngspice gave no measurements in session $sess (see $log)" }
        puts "compare: session $sess done after [format %.1f [expr {([clock milliseconds] - $tsim) / 1000.0}]] s"
        dict for {id what} $M {
            lassign $what side c pin
            dict set V $load $side $c $pin [bench_values $res $id [dict get $sens $c $pin inverting]]
        }
    }
    set tsim [expr {([clock milliseconds] - $tsim) / 1000.0}]
    # ---- write the report
    set o "# Cells beside their sky130_fd_sc_hd namesakes\n\n"
    append o "Written by `make report-cells` (char/compare.tcl, char/compare.mk); every figure below comes from that run.\n\n"
    append o "- Ours: `build/cells/<cell>/` (LEF, Magic RC netlist from tcl/extract_rc.tcl). Kit: the cell read from\n"
    append o "  `sky130_fd_sc_hd.gds` into Magic (char/compare_kit.tcl) and RC-extracted by the same command sequence\n"
    append o "  (tcl/extract_rc.tcl with LIB=sky130_fd_sc_hd), under build/compare/kit/. The kit's Liberty tables are not used.\n"
    append o "- Bench: ngspice, tt models (build/models/tt.spice), $::VDD V, $::TEMP C; ours and the kit's cells in the\n"
    append o "  same deck and session (three sessions at once: 5 fF; 4 copies, split in two). Input: ideal linear ramp of [format %.2f [expr {[p SLEW]*1e9}]] ns **0-100 %**\n"
    append o "  ([format %.2f [expr {[p SLEW]*0.8e9}]] ns 10-90 %); other inputs held at the first values that let the pin switch the output.\n"
    append o "- Loads: 5 fF; or 4 RC-extracted copies of the same cell (ours load ours, the kit's load the kit's) on the\n"
    append o "  same pin, each copy's output loaded with [format %g [expr {[p LIGHT]*1e15}]] fF.\n"
    append o "- Delay: input 50 % to output 50 %; rise/fall name the **output** edge. Transition: output 10-90 %.\n"
    append o "  Energy: VDD x charge drawn from the cell's own supply over the [format %.1f [expr {([p T2]-[p T1])*1e9}]] ns after the input edge\n"
    append o "  (a rising output includes charging the load; on a falling output it is only short-circuit charge less\n"
    append o "  the charge the input edge couples back into VPWR, so it can be slightly negative); \"mean\" is half the\n"
    append o "  cycle's energy, (rise + fall) / 2. Input capacitance: charge from the input source over\n"
    append o "  each edge's period / VDD, mean of both edges, 5 fF bench (includes Miller charge).\n"
    append o "- Aims (issue 2): delay at equal load no worse than the kit's (judged here on each load's worst arc: the\n"
    append o "  larger of rise and fall over all input pins); area no more than [p AREA_AIM] x the kit's (our row is 1.5 x taller).\n\n"

    # area
    append o "## Area (LEF SIZE)\n\n| cell | ours W x H (um) | ours um2 | kit W x H (um) | kit um2 | ratio | aim <= [p AREA_AIM] |\n|---|---|---:|---|---:|---:|---|\n"
    set verdict [dict create]
    foreach c $cells {
        lassign [lef_size $c] w h; set a [expr {$w * $h}]
        if {[has_kit $c]} {
            lassign [dict get $::KITSIZE ${::KIT}__$c] kw kh; set ka [expr {$kw * $kh}]
            set r [expr {$a / $ka}]
            set ok [expr {$r <= [p AREA_AIM] + 1e-9}]
            dict set verdict $c area [expr {$ok ? "meets" : "misses"}]
            append o [format "| %s | %.3f x %.3f | %.3f | %.3f x %.3f | %.3f | %.3f | %s |\n" $c $w $h $a $kw $kh $ka $r [dict get $verdict $c area]]
        } else {
            dict set verdict $c area "no kit namesake"
            append o [format "| %s | %.3f x %.3f | %.3f | - | - | - | no kit namesake |\n" $c $w $h $a]
        }
    }
    # input capacitance
    append o "\n## Input capacitance (fF)\n\n| cell | pin | ours | kit | ours/kit |\n|---|---|---:|---:|---:|\n"
    foreach c $tc {
        foreach pin [dict keys [dict get $sens $c]] {
            set a [lindex [dict get $V c5f ours $c $pin] 6]; set k [lindex [dict get $V c5f kit $c $pin] 6]
            append o [format "| %s | %s | %s | %s | %s |\n" $c $pin [f $a 1e15 %.2f] [f $k 1e15 %.2f] \
                [expr {$a ne "" && $k ne "" ? [format %.2f [expr {$a/$k}]] : "n/a"}]]
        }
    }
    # timing per load
    foreach load [dict keys $::LOADS] {
        append o "\n## Into [dict get $::LOADS $load]\n\n"
        append o "ours / kit. Delay and transition in ps, energy in fJ per output transition.\n\n"
        append o "| cell | pin | delay rise | delay fall | trans rise | trans fall | energy rise | energy fall | energy mean | worst delay ours / kit | aim |\n"
        append o "|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach c $tc {
            set wo 0; set wk 0; set missing 0
            foreach pin [dict keys [dict get $sens $c]] {
                set a [dict get $V $load ours $c $pin]; set k [dict get $V $load kit $c $pin]
                foreach j {0 1} {
                    if {[lindex $a $j] eq "" || [lindex $k $j] eq ""} { set missing 1; continue }
                    set wo [expr {max($wo, [lindex $a $j])}]; set wk [expr {max($wk, [lindex $k $j])}]
                }
            }
            set v [expr {$missing ? "no result" : ($wo <= $wk ? "meets" : "misses")}]
            dict set verdict $c $load $v
            set first 1
            foreach pin [dict keys [dict get $sens $c]] {
                set a [dict get $V $load ours $c $pin]; set k [dict get $V $load kit $c $pin]
                set row "| $c | $pin |"
                foreach j {0 1 2 3} { append row " [f [lindex $a $j] 1e12 %.1f] / [f [lindex $k $j] 1e12 %.1f] |" }
                foreach j {4 5} { append row " [f [lindex $a $j] 1e15 %.2f] / [f [lindex $k $j] 1e15 %.2f] |" }
                append row " [f [mean [lindex $a 4] [lindex $a 5]] 1e15 %.2f] / [f [mean [lindex $k 4] [lindex $k 5]] 1e15 %.2f] |"
                if {$first} {
                    append row [format " %.1f / %.1f (%.2f) | %s |" [expr {$wo*1e12}] [expr {$wk*1e12}] \
                        [expr {$wk > 0 ? $wo/$wk : 0}] $v]
                } else { append row " | |" }
                set first 0
                append o $row\n
            }
        }
    }
    # summary
    append o "\n## Verdict against the aims\n\n| cell | area <= [p AREA_AIM] x kit | delay into 5 fF | delay into 4 copies |\n|---|---|---|---|\n"
    foreach c $cells {
        set d5 [expr {$c in $tc ? [dict get $verdict $c c5f] : "area only"}]
        set d4 [expr {$c in $tc ? [dict get $verdict $c fo4] : "area only"}]
        append o "| $c | [dict get $verdict $c area] | $d5 | $d4 |\n"
    }
    foreach x $::EXTRA {
        if {![file exists $x]} { die "no report fragment $x" }
        append o \n[slurp $x]
    }
    set total [expr {([clock milliseconds] - $t0) / 1000.0}]
    append o [format "\nRun time: %.1f s for the make target (%.1f s of it in the parallel ngspice sessions); cells already built are not rebuilt.\n" $total $tsim]
    file mkdir [file dirname $outmd]
    spit $outmd $o
    puts "compare: wrote $outmd ([llength $cells] cells, [llength $tc] timed) in [format %.1f $total] s"
}

set WORK [expr {[info exists ::env(WORK)] ? $::env(WORK) : [file join $BUILD compare]}]
set KITDIR [expr {[info exists ::env(KITDIR)] ? $::env(KITDIR) : [file join $WORK kit]}]
set EXTRA [expr {[info exists ::env(EXTRA)] ? $::env(EXTRA) : {}}]
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set args [lassign $argv mode]
if {[catch {
    set KITSIZE [lindex [lef_read [kit_lef]] 0]
    switch -- $mode {
        timed  { foreach c $args { circuit_of $c }; puts [timed $args] }
        report { if {[llength $args] < 2} { die "usage: compare.tcl report OUT.md CELL..." }; report {*}$args }
        default { die "usage: compare.tcl timed CELL... | report OUT.md CELL..." }
    }
} msg]} { die $msg }
