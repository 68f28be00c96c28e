# The Liberty characterizer: ngspice on the Magic RC extraction (build/cells/<c>/<lib>__<c>.rc.spice, from
# tcl/extract_rc.tcl) with the trimmed models (build/models/<corner>.spice, from char/models.tcl).
#   tclsh char/liberty.tcl cell CORNER CELL OUTDIR
#       characterize one cell at one corner in one ngspice session (models loaded once; every table point is
#       an `alter` + `tran` in that session); points whose output had not settled are run again, with a
#       longer window, in one more session.  Writes OUTDIR/CELL.dat (a Tcl dict, numbers already formatted).
#   tclsh char/liberty.tcl cell CORNER FLOP OUTDIR PART
#       one part of a flop (char/lib_seq.tcl SEQ_PARTS), its own session and job: OUTDIR/FLOP.PART.dat;
#   tclsh char/liberty.tcl merge CORNER FLOP OUTDIR   joins the parts into OUTDIR/FLOP.dat.
#   tclsh char/liberty.tcl lib CORNER DATDIR OUTFILE CELL...
#       write the Liberty file of the library from the cells' .dat files.
# What is measured (thresholds as the kit: delay 50 %-50 %, transition 20 %-80 %, reported underated):
#   comb  every input -> output arc, the other inputs at a level that sensitizes it: cell_rise, cell_fall,
#         rise_transition, fall_transition and internal energy, 7 input slews x 7 loads (lib_common.tcl).
#         Inputs switch with the measured edge of an inv_1 chain (char/edge.tcl), stretched to the slew.
#         Internal energy of an output edge is the energy from VPWR+VPB during that edge minus C V^2 / 2 (the
#         kit's convention: the flow adds C V^2 / 2 per edge as switching power).  Pin capacitance: charge into
#         the pin from its edge's start to the next edge's / VDD, at slew index 3 and load index 3 (rise and fall
#         separately; capacitance is their mean).  It holds the receiving gate's whole Miller charge, so it is
#         pessimistic: inv_1 A 2.63 fF at tt, where a driving inv_1 in a chain is delayed as by 2.1-2.2 fF.
#         Leakage: DC power from VPWR+VPB in every input state, gmin 1e-15 S (a dynamic gate's from a settled
#         transient, char/bench.tcl LEAK); cell_leakage_power is their mean.
#   tie   function and leakage.   phys  area and pg_pins only.
#   seq   flops: see char/lib_seq.tcl.
source [file join [file dirname [file normalize [info script]]] lib_common.tcl]
source [file join $::HERE lib_cells.tcl]
source [file join $::HERE lib_seq.tcl]

# ------------------------------------------------------------------ the ngspice session
# A bench is a netlist (::NET) and a control script (::CTL); measurements are named m<k>, ::M maps k -> key.
proc meas_id {key} { set id m[dict size $::M]; dict set ::M $id $key; return $id }
proc bench_reset {} { set ::M [dict create]; set ::CTL "" }
proc ctl {text} { append ::CTL $text \n }

# header: models, corner, the cell (its RC netlist inlined), supplies.  VPWR and VPB share Vdd (internal
# energy and leakage are its current); VGND and VNB are ground.
proc bench_head {i corner} {
    lassign [corner $corner] vdd temp
    lassign [rc_netlist $i] ports body
    set n [deck_head "[dict get $i name] at $corner ($vdd V, $temp C): char/liberty.tcl" $corner $::SPICEOPT]
    append n ".subckt [dict get $i name] $ports\n$body.ends\n"
    append n "Vdd vdd 0 DC $vdd\n"
    # the inputs' levels (src_pwl, sim)
    set ::VDD $vdd
    set conn {}
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend conn vdd }
            VGND - VNB { lappend conn 0 }
            default    { lappend conn [string tolower $p] }
        }
    }
    append n "X1 $conn [dict get $i name]\n"
    # every input its sources (lib_common.tcl input_sources, altered per point), every output a load capacitor
    # (altered per point)
    foreach p [dict get $i inputs] { append n [input_sources [string tolower $p] $vdd] }
    foreach p [dict get $i outputs] { append n "Cl_[string tolower $p] [string tolower $p] 0 [expr {$::LOAD_MIN}]p\n" }
    return $n
}

# run one deck; returns dict id -> value (only measurements that succeeded)
proc run_session {dir tag net} {
    spit $dir/$tag.cir "$net.control\nset num_threads=1\n$::CTL\nquit\n.endc\n.end\n"
    lassign [ngspice_batch $dir $tag.cir $dir/$tag.log] rc msg
    if {$rc && ![regexp {ngspice-\S+ done} [slurp $dir/$tag.log]]} { error "ngspice failed on $dir/$tag.cir: [lindex [split $msg \n] 0]" }
    meas_values $dir/$tag.log
}
# the measured values of a session, by key
proc results {res} {
    set r [dict create]
    dict for {id key} $::M { if {[dict exists $res $id]} { dict set r $key [dict get $res $id] } }
    return $r
}

# input IN (lower case, altered per point): raw PWL points (no edge); a level held; the measured edges
# (lib_common.tcl wave_pwls)
proc src_pwl {in pts} { ctl [wave_alters $in 0 [list [list RAW {*}$pts]] $::VDD] }
proc const_src {in v} { src_pwl $in [list 0 $v 1 $v] }
proc src_wave {in v0 edges} { ctl [wave_alters $in $v0 $edges $::VDD] }
# the edges of an input that goes 0 -> VDD -> 0: each the measured edge of SLEW, starting at START1 and
# START2 (each edge lasts edge_span)
proc up_down {slew vdd start1 start2} {
    list [list [expr {$start1 + [edge_before $slew]}] $slew $vdd] [list [expr {$start2 + [edge_before $slew]}] $slew 0]
}

# ------------------------------------------------------------------ combinational arcs
# For output O and input P: the first assignment of the other inputs (binary order) under which O follows P;
# sense from the values of O at P=0 and P=1 over all assignments.  A cell with static pins gets each arc once
# per assignment of them (key `when`, "" without static pins); the static pins have no arcs of their own.
proc comb_arcs {i} {
    set arcs {}
    set static [dict get $i static]
    dict for {o fn} [dict get $i spec] {
        set tree [fx_parse $fn]
        set ins [dict get $i inputs]
        foreach p $ins {
            if {$p in $static} continue
            set others [lsearch -all -inline -not -exact $ins $p]
            foreach se [assignments $static] {
                set found 0; set pos 0; set neg 0
                foreach e [assignments $others] {
                    if {[dict merge $e $se] ne $e} continue
                    set y0 [fx_eval $tree [dict merge $e [dict create $p 0]]]
                    set y1 [fx_eval $tree [dict merge $e [dict create $p 1]]]
                    if {$y0 == $y1} continue
                    if {$y1} { incr pos } else { incr neg }
                    if {!$found} { set found 1; set sens $e; set up $y1 }
                }
                if {!$found} continue
                set sense [expr {$pos && $neg ? "non_unate" : ($pos ? "positive_unate" : "negative_unate")}]
                lappend arcs [dict create out $o rel $p sens $sens sense $sense up $up when [when_of $se]]
            }
        }
    }
    return $arcs
}

# the capacitance of a static pin: its ramp (slew index 3) with the other inputs at 0, both edges
proc static_cap_point {i p vdd} {
    set slew [expr {[lindex [slews] 3] * 1e-9}]
    set ramp [edge_span $slew]
    set h 1e-9
    foreach q [dict get $i inputs] { if {$q ne $p} { const_src [string tolower $q] 0 } }
    set lp [string tolower $p]
    src_wave $lp 0 [up_down $slew $vdd 0.05e-9 [expr {0.05e-9 + $ramp + $h}]]
    foreach q [dict get $i outputs] { ctl [format "alter cl_%s = %.6g" [string tolower $q] [expr {$::LOAD_MIN * 1e-12}]] }
    set t1 [expr {0.05e-9 + $ramp + $h}]
    ctl [format "tran %.4g %.6g" $::TMAX [expr {$t1 + $ramp + $h}]]
    foreach e {rise fall} from [list 0 $t1] to [list $t1 [expr {$t1 + $ramp + $h}]] {
        ctl [format "meas tran [meas_id [list static $p $e]] integ i(vin_$lp) from=%.6g to=%.6g" $from $to]
    }
    ctl "destroy all"
}

# window after an input ramp for the output to settle: a first guess, lengthened by the retries
proc settle_guess {ramp load drive} { expr {$ramp + 0.3e-9 + 5 * 8e3 / $drive * $load} }

# one table point: input P rises at TD and falls after H; both output edges measured
proc comb_point {i arc a si lj vdd scale} {
    set slew [expr {[lindex [slews] $si] * 1e-9}]
    set o [dict get $arc out]; set p [dict get $arc rel]
    set load [expr {[lindex [loads [dict get $i maxcap $o]] $lj] * 1e-12}]
    set ramp [edge_span $slew]
    set h [expr {$scale * [settle_guess $ramp $load [expr {[dict get $i maxcap $o] / $::MAXCAP_1X}]]}]
    set td 0.05e-9
    # a dynamic gate evaluates only after a precharge: its clock, held high for a data arc, rises at 0.01 ns
    # and the data input moves once the output has settled
    set ck [dyn_clock $i]
    if {$ck ne "" && $p ne $ck} { set td [expr {0.3e-9 + $h}] }
    set t1 [expr {$td + $ramp + $h}]
    set t2 [expr {$t1 + $ramp + $h}]
    set lp [string tolower $p]; set lo [string tolower $o]
    foreach q [dict get $i inputs] {
        if {$q eq $p} continue
        set v [expr {[dict get $arc sens $q] * $vdd}]
        if {$q eq $ck && $v > 0} {
            src_pwl [string tolower $q] [list 0 0 0.01e-9 0 0.02e-9 $v]
        } else { const_src [string tolower $q] $v }
    }
    src_wave $lp 0 [up_down $slew $vdd $td $t1]
    foreach q [dict get $i outputs] {
        set c [expr {$q eq $o ? $load : $::LOAD_MIN * 1e-12}]
        ctl [format "alter cl_%s = %.6g" [string tolower $q] $c]
    }
    # time step: a tenth of the fastest output edge this load allows (2 kohm / drive x load), at least TMAX
    set drive [expr {[dict get $i maxcap $o] / $::MAXCAP_1X}]
    set tmax [expr {max($::TMAX, 0.1 * 2e3 / $drive * $load)}]
    ctl [format "tran %.4g %.6g" $tmax [expr {$t2 + 10e-12}]]
    set vh [expr {$vdd / 2}]; set v2 [expr {$vdd * $::SLEW_LO}]; set v8 [expr {$vdd * $::SLEW_HI}]
    # edge 1: input rises; edge 2: input falls.  The output goes up on edge 1 when UP.
    foreach e {1 2} {ie} {rise fall} from [list $td $t1] to [list $t1 $t2] {
        set oup [expr {$e == 1 ? [dict get $arc up] : ![dict get $arc up]}]
        set oe [expr {$oup ? "rise" : "fall"}]
        set k [list $a $si $lj $e]
        ctl "meas tran [meas_id [list {*}$k d]] trig v($lp) val=$vh $ie=1 targ v($lo) val=$vh $oe=1"
        if {$oup} {
            ctl "meas tran [meas_id [list {*}$k t]] trig v($lo) val=$v2 rise=1 targ v($lo) val=$v8 rise=1"
        } else {
            ctl "meas tran [meas_id [list {*}$k t]] trig v($lo) val=$v8 fall=1 targ v($lo) val=$v2 fall=1"
        }
        ctl [format "meas tran [meas_id [list {*}$k e]] integ i(vdd) from=%.6g to=%.6g" $from $to]
        ctl [format "meas tran [meas_id [list {*}$k q]] integ i(vin_$lp) from=%.6g to=%.6g" $from $to]
        ctl [format "meas tran [meas_id [list {*}$k s]] find v($lo) at=%.6g" $to]
        dict set ::EXPECT $k [expr {$oup ? $vdd : 0}]
    }
    ctl "destroy all"
}

# a point is done when all its measurements exist and the output settled (within 1 % of the rail)
proc point_ok {r k vdd} {
    foreach q {d t e q s} { if {![dict exists $r [list {*}$k $q]]} { return 0 } }
    expr {abs([dict get $r [list {*}$k s]] - [dict get $::EXPECT $k]) < 0.01 * $vdd}
}

# the supply current of every input state (char/bench.tcl LEAK: gmin 1e-15 S; ngspice's defaults again after)
proc leakage_states {i corner {ck ""}} {
    lassign [corner $corner] vdd
    set states [assignments [dict get $i inputs]]
    ctl "option $::LEAK_OPT"
    foreach e $states {
        set id [meas_id [list leak [when_of $e]]]
        if {$ck eq ""} {
            dict for {p v} $e { const_src [string tolower $p] [expr {$v * $vdd}] }
            ctl "op\nlet $id = i(vdd)\nprint $id\ndestroy all"
        } else {
            # a dynamic gate: precharge first (its clock low at t = 0), then the state, settled as a flop's
            dict for {p v} $e {
                if {$p eq $ck} {
                    src_pwl [string tolower $p] [list 0 0 0.1e-9 0 0.11e-9 [expr {$v * $vdd}]]
                } else { const_src [string tolower $p] [expr {$v * $vdd}] }
            }
            set t [leak T]
            set ia [meas_id [list leak_a [when_of $e]]]
            ctl "tran 10p $t 0 [expr {$t / 10}]\nmeas tran $ia find i(vdd) at=[expr {$t / 2}]\nmeas tran $id find i(vdd) at=$t\ndestroy all"
        }
    }
    ctl "option $::LEAK_UNDO"
    return $states
}
# the precharge clock of a dynamic gate ("" for other cells)
proc dyn_clock {i} { expr {[dict get $i kind] eq "dyn" ? [dict get $i clock] : ""} }
# the measured edges of an arc: both, or for a dynamic gate's data input only the first (input rising):
# the gate evaluates once, its output does not return until the next precharge
proc arc_edges {i arc} {
    set ck [dyn_clock $i]
    expr {$ck ne "" && [dict get $arc rel] ne $ck ? {1} : {1 2}}
}

proc char_comb {i corner dir} {
    lassign [corner $corner] vdd
    set arcs [comb_arcs $i]
    set net [bench_head $i $corner]
    set todo {}
    for {set a 0} {$a < [llength $arcs]} {incr a} {
        for {set si 0} {$si < $::NSLEW} {incr si} {
            for {set lj 0} {$lj < $::NSLEW} {incr lj} { lappend todo [list $a $si $lj] }
        }
    }
    set ::EXPECT [dict create]
    set r [dict create]; set scale 1; set round 0
    while {[llength $todo]} {
        if {[incr round] > 3} { error "[dict get $i cell] $corner: [llength $todo] points did not settle (first: $todo)" }
        bench_reset
        if {$round == 1} {
            set states [leakage_states $i $corner [dyn_clock $i]]
            foreach p [dict get $i static] { static_cap_point $i $p $vdd }
        }
        # the table points' time-step control (after the leakage runs)
        ctl "option $::TABLE_OPT"
        foreach t $todo {
            lassign $t a si lj
            comb_point $i [lindex $arcs $a] $a $si $lj $vdd $scale
        }
        puts "[dict get $i cell] $corner: ngspice session $round, [llength $todo] points"
        set r [dict merge $r [results [run_session $dir [dict get $i cell]_$round $net]]]
        set left {}
        foreach t $todo { foreach e [arc_edges $i [lindex $arcs [lindex $t 0]]] { if {![point_ok $r [list {*}$t $e] $vdd]} { lappend left $t; break } } }
        set todo $left; set scale [expr {$scale * 4}]
    }
    # tables (a pin whose falling edge is not measured gets its rising-edge capacitance for both)
    set d [dict create cell [dict get $i cell] corner $corner leakage [leak_of $r $states $vdd] pins [dict create] arcs {}]
    set sl [slews]
    for {set a 0} {$a < [llength $arcs]} {incr a} {
        set arc [lindex $arcs $a]
        set o [dict get $arc out]; set p [dict get $arc rel]
        set ld [loads [dict get $i maxcap $o]]
        set tab [dict create]
        set type combinational
        foreach e [arc_edges $i $arc] {
            set oup [expr {$e == 1 ? [dict get $arc up] : ![dict get $arc up]}]
            if {[llength [arc_edges $i $arc]] == 1} { set type [expr {$oup ? "combinational_rise" : "combinational_fall"}] }
            set dir_ [expr {$oup ? "rise" : "fall"}]
            set cd {}; set tr {}; set pw {}
            for {set si 0} {$si < $::NSLEW} {incr si} {
                set rd {}; set rt {}; set rp {}
                for {set lj 0} {$lj < $::NSLEW} {incr lj} {
                    set k [list $a $si $lj $e]
                    lappend rd [fmt [expr {[dict get $r [list {*}$k d]] * 1e9}]]
                    lappend rt [fmt [expr {[dict get $r [list {*}$k t]] * 1e9}]]
                    set c [lindex $ld $lj]
                    # energy in pJ: -vdd * charge from Vdd, less C V^2 / 2 (C in pF)
                    lappend rp [fmt [expr {-$vdd * [dict get $r [list {*}$k e]] * 1e12 - 0.5 * $c * $vdd * $vdd}]]
                }
                lappend cd $rd; lappend tr $rt; lappend pw $rp
            }
            dict set tab cell_$dir_ $cd
            dict set tab ${dir_}_transition $tr
            dict set tab ${dir_}_power $pw
            # pin capacitance at slew index 3, load index 3; edge 1 is the input rising
            if {![dict exists $d pins $p [expr {$e == 1 ? "rise" : "fall"}]_capacitance]} {
                set q [dict get $r [list $a 3 3 $e q]]
                dict set d pins $p [expr {$e == 1 ? "rise" : "fall"}]_capacitance [fmt [expr {abs($q) / $vdd * 1e12}]]
            }
        }
        if {![dict exists $d pins $p fall_capacitance]} { dict set d pins $p fall_capacitance [dict get $d pins $p rise_capacitance] }
        dict lappend d arcs [dict create out $o rel $p sense [dict get $arc sense] type $type \
            when [dict get $arc when] index_1 $sl index_2 $ld tables $tab]
    }
    foreach p [dict get $i static] {
        foreach e {rise fall} {
            if {![dict exists $r [list static $p $e]]} { error "[dict get $i cell] $corner: no capacitance of static pin $p" }
            dict set d pins $p ${e}_capacitance [fmt [expr {abs([dict get $r [list static $p $e]]) / $vdd * 1e12}]]
        }
    }
    return $d
}

# {when nW ...} from the supply currents (a dynamic gate's two samples must agree, char/bench.tcl leak_settled)
proc leak_of {r states vdd} {
    set l {}
    foreach e $states {
        set w [when_of $e]
        if {![dict exists $r [list leak $w]]} { error "no leakage result for state '$w'" }
        set ib [dict get $r [list leak $w]]
        if {[dict exists $r [list leak_a $w]]} {
            set p [leak_settled [dict get $r [list leak_a $w]] $ib $vdd]
            if {$p eq ""} { error "leakage state '$w' did not settle: [dict get $r [list leak_a $w]] A, then $ib A" }
        } else { set p [expr {-$ib * $vdd}] }
        lappend l $w [fmt [expr {$p * 1e9}]]
    }
    return $l
}

proc char_tie {i corner dir} {
    lassign [corner $corner] vdd
    set net [bench_head $i $corner]
    bench_reset
    set states [leakage_states $i $corner]
    set r [results [run_session $dir [dict get $i cell]_1 $net]]
    dict create cell [dict get $i cell] corner $corner leakage [leak_of $r $states $vdd] pins {} arcs {}
}

proc char_cell {corner cell dir {part ""}} {
    corner $corner; models_of $corner; need_tools ngspice
    if {[catch {cell_info $cell} i]} { die $i }
    if {[catch {edge_load $corner} msg]} { die $msg }
    if {$part ne "" && ([dict get $i kind] ne "seq" || $part ni [seq_part_names])} {
        die "$cell has no part '$part' (only flops are characterized in parts: [seq_part_names])"
    }
    # a part writes CELL.PART.dat, in its own work folder
    set name [expr {$part eq "" ? $cell : "$cell.$part"}]
    file mkdir $dir
    set work [file join $dir $name]
    file delete -force $work
    file mkdir $work
    set t0 [clock milliseconds]
    switch [dict get $i kind] {
        comb - dyn { set d [char_comb $i $corner $work] }
        seq  { set d [char_seq $i $corner $work $part] }
        tie  { set d [char_tie $i $corner $work] }
        phys { set d [dict create cell $cell corner $corner leakage {} pins {} arcs {}] }
    }
    # written whole, then renamed: a failed run leaves no .dat
    spit $dir/$name.dat.tmp "[dat_text $d]\n"
    file rename -force $dir/$name.dat.tmp $dir/$name.dat
    puts [format "%s %s: characterized in %.1f s" $name $corner [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# a flop's .dat from its parts' .dat files (DIR/CELL.PART.dat, every part of SEQ_PARTS); its time is the sum of
# the parts' (their logs DIR/CELL.PART.log)
proc merge_cell {corner cell dir} {
    set ds {}; set t 0.0
    foreach part [seq_part_names] {
        set f [file join $dir $cell.$part.dat]
        if {![file exists $f]} { die "no characterization $f (part $part of $cell at $corner)" }
        set d [slurp $f]
        if {[dict get $d corner] ne $corner || [dict get $d cell] ne $cell} { die "$f is not $cell at $corner" }
        lappend ds $d
        set log [file join $dir $cell.$part.log]
        if {[file exists $log] && [regexp {characterized in ([0-9.]+) s} [slurp $log] -> s]} { set t [expr {$t + $s}] }
    }
    spit $dir/$cell.dat.tmp "[dat_text [seq_merge $ds]]\n"
    file rename -force $dir/$cell.dat.tmp $dir/$cell.dat
    puts [format "%s %s: characterized in %.1f s (the sum of its parts: %s)" $cell $corner $t [seq_part_names]]
}
# a dict, one key per line (stable text)
proc dat_text {d} { join [lmap {k v} $d {list $k $v}] \n }

# ------------------------------------------------------------------ the Liberty file
proc L {text} { append ::OUT $text \n }
proc q {s} { return "\"$s\"" }
proc row {l} { return "\"[join $l {, }]\"" }
proc table {ind name tmpl i1 i2 values} {
    L "$ind$name ([q $tmpl]) \{"
    L "$ind    index_1([row $i1]);"
    if {$i2 ne ""} { L "$ind    index_2([row $i2]);" }
    set rows [lmap v $values {row $v}]
    L "$ind    values([join $rows ", \\\n$ind           "]);"
    L "$ind\}"
}

proc lib_header {corner} {
    lassign [corner $corner] vdd temp lname
    set tmpl7 [join [lmap k {1 2 3 4 5 6 7} {set k}] {, }]
    L "library ([q ${::LIB}__$lname]) \{"
    L "    /* Written by char/liberty.tcl from ngspice on the Magic RC extraction; sky130A $corner models. */"
    foreach {k v} {
        technology {("cmos")} } { L "    $k$v;" }
    foreach {k v} [list delay_model [q table_lookup] time_unit [q 1ns] voltage_unit [q 1V] \
        leakage_power_unit [q 1nW] current_unit [q 1mA] pulling_resistance_unit [q 1kohm] \
        default_cell_leakage_power 0.0 default_fanout_load 1.0 default_inout_pin_cap 0.0 \
        default_input_pin_cap 0.0 default_output_pin_cap 0.0 default_max_transition $::SLEW_MAX \
        default_leakage_power_density 0.0 \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise [expr {100 * $::SLEW_LO}] slew_lower_threshold_pct_fall [expr {100 * $::SLEW_LO}] \
        slew_upper_threshold_pct_rise [expr {100 * $::SLEW_HI}] slew_upper_threshold_pct_fall [expr {100 * $::SLEW_HI}] \
        slew_derate_from_library 1.0 nom_process 1.0 nom_temperature $temp nom_voltage $vdd \
        default_operating_conditions [q $lname]] {
        L "    $k : $v;"
    }
    L "    capacitive_load_unit (1, pf);"
    L "    operating_conditions ([q $lname]) \{"
    L "        process : 1.0;"
    L "        temperature : $temp;"
    L "        voltage : $vdd;"
    L "    \}"
    L "    voltage_map (VPWR, $vdd);"
    L "    voltage_map (VPB, $vdd);"
    L "    voltage_map (VGND, 0.0);"
    L "    voltage_map (VNB, 0.0);"
    L "    lu_table_template (del_7x7) \{"
    L "        variable_1 : input_net_transition;"
    L "        variable_2 : total_output_net_capacitance;"
    L "        index_1 ([q $tmpl7]);"
    L "        index_2 ([q $tmpl7]);"
    L "    \}"
    L "    power_lut_template (power_7x7) \{"
    L "        variable_1 : input_transition_time;"
    L "        variable_2 : total_output_net_capacitance;"
    L "        index_1 ([q $tmpl7]);"
    L "        index_2 ([q $tmpl7]);"
    L "    \}"
    L "    power_lut_template (power_7) \{"
    L "        variable_1 : input_transition_time;"
    L "        index_1 ([q $tmpl7]);"
    L "    \}"
    L "    lu_table_template (vio_3x3) \{"
    L "        variable_1 : related_pin_transition;"
    L "        variable_2 : constrained_pin_transition;"
    L "        index_1 (\"1, 2, 3\");"
    L "        index_2 (\"1, 2, 3\");"
    L "    \}"
    L "    lu_table_template (mpw_3) \{"
    L "        variable_1 : related_pin_transition;"
    L "        index_1 (\"1, 2, 3\");"
    L "    \}"
}

# The supply pins of a cell: the rails and the two bodies; a cell that ties the bodies to the rails itself (the
# tap: its circuit has no VGND, its two nets are the wells, VNB = VGND and VPB = VPWR) has VGND and VPWR only,
# as the kit's tapvpwrvgnd_1 and as our LEF (tcl/write_lef.tcl) show it.
proc lib_pg_pins {i ind} {
    set tied [expr {"VGND" ni [dict get $i supplies]}]
    foreach {p type bias} {VGND primary_ground VNB VNB pwell "" VPB nwell "" VPWR primary_power VPB} {
        if {$tied && $p in {VNB VPB}} continue
        if {$tied} { set bias "" }
        L "$ind    pg_pin ([q $p]) \{"
        L "$ind        pg_type : $type;"
        L "$ind        voltage_name : [q $p];"
        if {$bias ne ""} { L "$ind        related_bias_pin : [q $bias];" }
        if {$p in {VNB VPB}} { L "$ind        physical_connection : device_layer;" }
        L "$ind    \}"
    }
}

# the condition of an arc on a cell's static pins (none when the arc has no `when`); SDF too for a timing group
proc arc_when {arc ind {sdf 1}} {
    if {![dict exists $arc when] || [dict get $arc when] eq ""} return
    set w [dict get $arc when]
    L "${ind}when : [q $w];"
    if {!$sdf} return
    set sdf [join [lmap t [split $w &] {expr {[string index $t 0] eq "!" ? "[string range $t 1 end] == 1'b0" : "$t == 1'b1"}}] " && "]
    L "${ind}sdf_cond : [q $sdf];"
}

proc lib_cell {i d} {
    set ind "    "
    L ""
    L "${ind}cell ([q [dict get $i name]]) \{"
    L "$ind    area : [dict get $i area];"
    L "$ind    cell_footprint : [q [dict get $i func]];"
    set kind [dict get $i kind]
    if {$kind eq "phys"} {
        # tap, fill, decap: area and supplies only
        L "$ind    dont_touch : true;"
        lib_pg_pins $i $ind
        L "$ind\}"
        return
    }
    set leak [dict get $d leakage]
    set sum 0.0
    foreach {w v} $leak { set sum [expr {$sum + $v}] }
    L "$ind    cell_leakage_power : [fmt [expr {$sum / ([llength $leak] / 2)}]];"
    foreach {w v} $leak {
        L "$ind    leakage_power () \{"
        if {$w ne ""} { L "$ind        when : [q $w];" }
        L "$ind        value : $v;"
        L "$ind    \}"
    }
    lib_pg_pins $i $ind
    if {$kind eq "seq"} { lib_ff $i $ind }
    foreach p [dict get $i inputs] {
        set pd [dict get $d pins $p]
        L "$ind    pin ([q $p]) \{"
        L "$ind        direction : input;"
        L "$ind        related_power_pin : [q VPWR];"
        L "$ind        related_ground_pin : [q VGND];"
        set cr [dict get $pd rise_capacitance]; set cf [dict get $pd fall_capacitance]
        L "$ind        capacitance : [fmt [expr {($cr + $cf) / 2}]];"
        L "$ind        rise_capacitance : $cr;"
        L "$ind        fall_capacitance : $cf;"
        L "$ind        max_transition : [fmt $::SLEW_MAX];"
        if {$kind eq "seq"} { lib_seq_input $i $d $p "$ind    " }
        if {$kind eq "dyn" && $p eq [dict get $i clock]} { L "$ind        clock : true;" }
        L "$ind    \}"
    }
    foreach o [dict get $i outputs] {
        L "$ind    pin ([q $o]) \{"
        L "$ind        direction : output;"
        L "$ind        related_power_pin : [q VPWR];"
        L "$ind        related_ground_pin : [q VGND];"
        L "$ind        power_down_function : [q {!VPWR | VGND}];"
        if {$kind eq "seq"} {
            L "$ind        function : [q [dict get $i spec outputs $o]];"
        } else {
            L "$ind        function : [q [dict get $i spec $o]];"
        }
        if {$kind ne "tie"} { L "$ind        max_capacitance : [dict get $i maxcap $o];" }
        foreach arc [dict get $d arcs] {
            if {[dict get $arc out] ne $o} continue
            set t [dict get $arc tables]
            L "$ind        timing () \{"
            L "$ind            related_pin : [q [dict get $arc rel]];"
            L "$ind            timing_sense : [dict get $arc sense];"
            L "$ind            timing_type : [dict get $arc type];"
            arc_when $arc "$ind            "
            foreach tn {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $t $tn]} { table "$ind            " $tn del_7x7 [dict get $arc index_1] [dict get $arc index_2] [dict get $t $tn] }
            }
            L "$ind        \}"
        }
        foreach arc [dict get $d arcs] {
            if {[dict get $arc out] ne $o} continue
            set t [dict get $arc tables]
            if {![dict exists $t rise_power] && ![dict exists $t fall_power]} continue
            L "$ind        internal_power () \{"
            L "$ind            related_pin : [q [dict get $arc rel]];"
            arc_when $arc "$ind            " 0
            foreach tn {rise_power fall_power} {
                if {[dict exists $t $tn]} { table "$ind            " $tn power_7x7 [dict get $arc index_1] [dict get $arc index_2] [dict get $t $tn] }
            }
            L "$ind        \}"
        }
        L "$ind    \}"
    }
    L "$ind\}"
}

proc write_lib {corner datdir outfile cells} {
    corner $corner
    set ::OUT ""
    lib_header $corner
    set n 0
    foreach c $cells {
        if {[catch {cell_info $c} i]} { die $i }
        set f [file join $datdir $c.dat]
        if {![file exists $f]} { die "no characterization $f of $c at $corner" }
        set d [slurp $f]
        if {[dict get $d corner] ne $corner || [dict get $d cell] ne $c} { die "$f is not $c at $corner" }
        lib_cell $i $d
        incr n
    }
    L "\}"
    file mkdir [file dirname $outfile]
    spit $outfile.tmp $::OUT
    file rename -force $outfile.tmp $outfile
    puts "wrote $outfile: $n cells at $corner"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set args [lassign $argv mode]
    switch -- $mode {
        cell { if {[llength $args] ni {3 4}} { die "usage: liberty.tcl cell CORNER CELL OUTDIR \[PART\]" }; char_cell {*}$args }
        merge { if {[llength $args] != 3} { die "usage: liberty.tcl merge CORNER CELL DIR" }; merge_cell {*}$args }
        lib  {
            if {[llength $args] < 4} { die "usage: liberty.tcl lib CORNER DATDIR OUTFILE CELL..." }
            write_lib [lindex $args 0] [lindex $args 1] [lindex $args 2] [lrange $args 3 end]
        }
        default { die "usage: liberty.tcl cell CORNER CELL OUTDIR \[PART\] | merge CORNER CELL DIR | lib CORNER DATDIR OUTFILE CELL..." }
    }
}
