# Flop characterization and its Liberty groups; sourced by char/liberty.tcl.
# One interactive ngspice session per cell and corner (ngspice -p, driven from Tcl through a pipe): the
# models and the netlist are read once; every simulation is `alter` of PWL sources and loads, `tran`,
# `meas`, `destroy all`.  The searches (setup, hold, recovery, removal, minimum pulse width) bisect in Tcl
# on the results of that same session.
# What is measured (the flop's pins come from the ff group in char/lib_cells.tcl):
#   rising_edge   CLK -> each output, 7 CLK slews x 7 loads: cell_rise/fall, transitions, internal energy.
#                 Three clock edges: the first sets the state, the second and third flip it (D moves in the
#                 middle of the clock-low phase, far from either edge, with a 0.05 ns slew).
#   clear/preset  the asynchronous pin going active -> each output, 7 slews x 7 loads, after a clock edge
#                 set the opposite state (clock low).
#   internal energy: of the CLK-high phase (or the asynchronous edge) from VPWR+VPB, less the clock-only
#                 energy of that phase (CLK pin power, measured with D equal to the state) and C V^2 / 2.
#   setup/hold    D -> CLK (rise_constraint: D rising; fall_constraint: D falling), 3 CLK slews x 3 D slews:
#                 the smallest D-to-CLK (setup) or CLK-to-D (hold) time, 50 % to 50 %, for which the edge
#                 still moves the output to the captured value no more than DEGRADE later than with D
#                 long settled, and it stays there.
#   recovery/removal  the asynchronous pin leaving its active level, against CLK, 3 x 3: recovery is the
#                 smallest release-to-CLK time after which the edge still captures (as above); removal the
#                 smallest CLK-to-release time for which the edge is still blocked (output never crosses 50 %).
#   min_pulse_width  CLK high and low, the asynchronous pin active: the shortest pulse (50 % to 50 %) that
#                 still sets the state, at 3 slews.
#   leakage       every consistent state of inputs and output Q, after a sequence that sets it.
# TTMAX, TOPT: the smallest largest time step and the ngspice options of the 7 x 7 tables.  ngspice's
# charge tolerance (chgtol, 1e-14 C by default) is more than the whole charge of a 0.5 fF output node
# (0.9 fC), so by default its time-step control does not see the output edge and only a small TTMAX kept it
# resolved.  With chgtol=1e-17 and trtol=2 the control follows the edges and TTMAX can be large: against 2 ps
# steps, on 16 points of the dfrtp_1 tt grid, transitions were within 1.7 % and delays 0.22 % with 9 % fewer
# Newton iterations than 10 ps steps with the defaults (4.9 % and 0.14 %); trtol=1: 1.2 % for 11 % more.
# CTMAX, COPT: of the searches (the searches compare delays of the same bench, their transitions are not
# used).  On 80 runs of the dfrtp_1 tt setup/hold searches, against 2 ps steps with trtol=1 chgtol=1e-17:
# chgtol=1e-16 and 200 ps steps gave the CLK -> Q delays within 2.2 % (mean 0.38 %) with 18 % fewer time
# points and 12 % less time than chgtol=1e-14 and 40 ps steps (3.2 %, mean 0.74 %); 400 ps steps 5.5 %.  LOPT: of the leakage runs
# (char/bench.tcl LEAK).  Every set names all five options: ngspice keeps an option until it is set again.
# The deck itself asks for KLU (SPICEOPT).
set ::SEQ [dict create TTMAX 100e-12 CTMAX 200e-12 TOPT "trtol=2 reltol=1e-3 chgtol=1e-17 $::LEAK_UNDO" COPT "trtol=7 reltol=1e-3 chgtol=1e-16 $::LEAK_UNDO" LOPT "trtol=7 reltol=1e-3 chgtol=1e-14 $::LEAK_OPT" DSLEW 0.05 DEGRADE 0.10 CLOAD_INDEX 0 SEARCH_ITER 12 BISECT_ITER 10 SEARCH_TOL 5e-12 GUESS_SPAN 0.04e-9 PLANE_SPAN 0.015e-9 FIXLOAD 0.0017]

# ------------------------------------------------------------------ the interactive session
proc sp_open {dir deck} {
    spiceinit $dir
    set ::SP [open "|sh -c {cd '$dir' && exec ngspice -p $deck} 2>@1" r+]
    fconfigure $::SP -buffering line
    set ::SPLOG [open $dir/session.log w]
    set ::SPN 0
    sp "set num_threads=1"
}
proc sp {cmds} {
    foreach c [split $cmds \n] { if {[string trim $c] ne ""} { puts $::SP $c; puts $::SPLOG $c } }
    puts $::SP "echo @@DONE"
    set out {}
    while {1} {
        if {[gets $::SP line] < 0} { error "ngspice ended unexpectedly (see session.log)" }
        if {$line eq "@@DONE"} break
        lappend out $line
    }
    puts $::SPLOG [join $out \n]
    return $out
}
proc sp_close {} {
    catch {puts $::SP quit; flush $::SP}
    catch {close $::SP}
    close $::SPLOG
}
# one simulation: WAVES {pin wave}, LOADS {pin farad}, TSTOP, TMAX, MEAS {name text}; returns name -> value
# TMAX: the largest time step, or {TMAX TSTEP} (TSTEP: TMAX / 2 unless given)
proc sim {waves loads tstop tmax meas {opts ""}} {
    if {$opts eq ""} { set opts [dict get $::SEQ TOPT] }
    lassign $tmax tmax tstep
    if {$tstep eq ""} { set tstep [expr {$tmax / 2}] }
    set c "option $opts\n"
    # a wave from pwl, or PWL points (a level: {0 V})
    dict for {p w} $waves {
        if {[lindex $w 0] ne "WAVE"} { set w [list WAVE 0 [list [list RAW {*}$w]]] }
        append c [wave_alters [string tolower $p] [lindex $w 1] [lindex $w 2] $::VDD] \n
    }
    dict for {p v} $loads { append c [format "alter cl_%s = %.6g\n" [string tolower $p] $v] }
    append c [format "tran %.4g %.6g 0 %.4g\n" $tstep $tstop $tmax]
    foreach {n m} $meas { append c "meas tran $n $m\n" }
    append c "destroy all"
    incr ::SPN
    set r [dict create]
    foreach line [sp $c] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> n v] && [string is double -strict $v]} { dict set r $n $v }
    }
    return $r
}

# a wave for sim: starts at V0; each edge {T50 SLEW V} is the measured input edge crossing 50 % at T50 (it
# starts edge_before and ends edge_after the slew from T50, lib_common.tcl); {RAW t v ...} raw PWL points
proc pwl {v0 edges} { list WAVE $v0 $edges }

# ------------------------------------------------------------------ the flop's pins
# dict: clk data clear clear_act preset preset_act outputs {PIN IQ|IQN} iq iqn inputs
proc seq_pins {i} {
    set s [dict get $i spec]
    set p [dict create clear "" preset "" inputs [dict get $i inputs]]
    lassign [dict get $s ff] iq iqn
    dict set p iq $iq; dict set p iqn $iqn
    set ck [fx_parse [dict get $s clocked_on]]
    if {[lindex $ck 0] ne "var"} { error "clocked_on must be a pin (rising edge): '[dict get $s clocked_on]'" }
    dict set p clk [lindex $ck 1]
    set ns [fx_parse [dict get $s next_state]]
    if {[lindex $ns 0] ne "var"} { error "next_state must be a pin: '[dict get $s next_state]'" }
    dict set p data [lindex $ns 1]
    foreach a {clear preset} {
        if {![dict exists $s $a]} continue
        set t [fx_parse [dict get $s $a]]
        if {[lindex $t 0] eq "var"} {
            dict set p $a [lindex $t 1]; dict set p ${a}_act 1
        } elseif {[lindex $t 0] eq "not" && [lindex $t 1 0] eq "var"} {
            dict set p $a [lindex $t 1 1]; dict set p ${a}_act 0
        } else { error "$a must be a pin or its inverse: '[dict get $s $a]'" }
    }
    dict for {o f} [dict get $s outputs] {
        if {$f ni [list $iq $iqn]} { error "output $o function '$f' is not $iq or $iqn" }
    }
    dict set p outputs [dict get $s outputs]
    return $p
}
# the level of output O when the state is Q
proc out_level {pins o q} { expr {[dict get $pins outputs $o] eq [dict get $pins iq] ? $q : !$q} }

# ------------------------------------------------------------------ building blocks of a sequence
# the static waves: async pins inactive, everything else 0
proc idle_waves {pins vdd} {
    set w [dict create]
    foreach x [dict get $pins inputs] { dict set w $x [list 0 0] }
    foreach a {clear preset} {
        if {[dict get $pins $a] ne ""} { dict set w [dict get $pins $a] [list 0 [expr {[dict get $pins ${a}_act] ? 0 : $vdd}]] }
    }
    return $w
}
proc lvl {b vdd} { expr {$b ? $vdd : 0} }

# measurements of an output edge after time T (delay from PIN crossing 50 % in direction PDIR)
proc edge_meas {tag pin pdir out odir t vdd} {
    set lp [string tolower $pin]; set lo [string tolower $out]
    set vh [expr {$vdd / 2}]; set v2 [expr {$vdd * $::SLEW_LO}]; set v8 [expr {$vdd * $::SLEW_HI}]
    set m [list ${tag}d [format "trig v(%s) val=%g %s=1 td=%.6g targ v(%s) val=%g %s=1 td=%.6g" $lp $vh $pdir $t $lo $vh $odir $t]]
    if {$odir eq "rise"} {
        lappend m ${tag}t [format "trig v(%s) val=%g rise=1 td=%.6g targ v(%s) val=%g rise=1 td=%.6g" $lo $v2 $t $lo $v8 $t]
    } else {
        lappend m ${tag}t [format "trig v(%s) val=%g fall=1 td=%.6g targ v(%s) val=%g fall=1 td=%.6g" $lo $v8 $t $lo $v2 $t]
    }
    return $m
}
proc energy_meas {tag from to} { list ${tag}e [format "integ i(vdd) from=%.6g to=%.6g" $from $to] }
proc find_meas {tag net t} { list $tag [format "find v(%s) at=%.6g" [string tolower $net] $t] }
proc charge_meas {tag pin from to} { list $tag [format "integ i(vin_%s) from=%.6g to=%.6g" [string tolower $pin] $from $to] }

# ------------------------------------------------------------------ rising_edge tables (CLK -> outputs)
# the three-edge sequence: CLK high for HIGH, period PER; D = DFIRST at edge 1, flips for edges 2 and 3
# (it moves in the middle of the low phase, far from either edge)
proc clk_sequence {pins vdd slew high per {dfirst 0}} {
    set t1 [expr {0.1e-9 + [edge_before $slew]}]
    set edges {}
    foreach k {0 1 2} {
        set tr [expr {$t1 + $k * $per}]
        lappend edges [list $tr $slew $vdd] [list [expr {$tr + $high}] $slew 0]
    }
    set clk [pwl 0 $edges]
    set ds [expr {[dict get $::SEQ DSLEW] * 1e-9}]
    set tm [expr {($high + $per) / 2}]
    set d [pwl [lvl $dfirst $vdd] [list [list [expr {$t1 + $tm}] $ds [lvl [expr {!$dfirst}] $vdd]] \
        [list [expr {$t1 + $per + $tm}] $ds [lvl $dfirst $vdd]]]]
    list $clk $d $t1
}
proc clk_high {slew} { expr {[edge_span $slew] + 0.6e-9} }

proc seq_settle {slew load drive} { expr {[edge_span $slew] + 0.8e-9 + 5 * 8e3 / $drive * $load} }
# the same from the 50 % time of an edge (the window after an edge that starts nothing else)
proc seq_settle_after {slew load drive} { expr {[edge_after $slew] + 0.8e-9 + 5 * 8e3 / $drive * $load} }

# the clock-only energies per CLK slew (D equal to the state): the CLK pin's rise/fall power and charge
proc clock_power {i pins corner vdd} {
    set clk [dict get $pins clk]; set data [dict get $pins data]
    set r [dict create]
    foreach s [slews] {
        set slew [expr {$s * 1e-9}]
        set b [edge_before $slew]
        set high [clk_high $slew]
        set per [expr {2 * $high}]
        lassign [clk_sequence $pins $vdd $slew $high $per] cw dw t1
        set w [idle_waves $pins $vdd]
        dict set w $clk $cw
        dict set w $data [list 0 0]
        set e2 [expr {$t1 + $per}]
        set meas [concat [energy_meas r [expr {$e2 - $b}] [expr {$e2 + $high - $b}]] \
                         [energy_meas f [expr {$e2 + $high - $b}] [expr {$e2 + $per - $b}]] \
                         [charge_meas qr $clk [expr {$e2 - $b}] [expr {$e2 + $high - $b}]] \
                         [charge_meas qf $clk [expr {$e2 + $high - $b}] [expr {$e2 + $per - $b}]]]
        set loads [dict create]
        foreach o [dict keys [dict get $pins outputs]] { dict set loads $o [expr {$::LOAD_MIN * 1e-12}] }
        set x [sim $w $loads [expr {$t1 + 2 * $per}] [dict get $::SEQ TTMAX] $meas]
        foreach k {re fe qr qf} { if {![dict exists $x $k]} { error "clock-only run at slew $s failed (no $k)" } }
        dict set r $s $x
    }
    return $r
}

# one table point of CLK -> O: returns {ok values} with values dict {up {d t e} down {d t e}}
proc clk_point {i pins vdd o slew load scale} {
    set clk [dict get $pins clk]; set data [dict get $pins data]
    set drive [expr {[dict get $i maxcap $o] / $::MAXCAP_1X}]
    set high [clk_high $slew]
    set per [expr {$high + $scale * [seq_settle $slew $load $drive]}]
    set ramp [edge_span $slew]; set b [edge_before $slew]
    set ds [expr {[dict get $::SEQ DSLEW] * 1e-9}]
    set w [idle_waves $pins $vdd]
    # the first state Q0: from an asynchronous pin held active until 0.05 ns, else from a first clock edge
    # (D = 0); then two measured edges: the first captures !Q0, the second Q0
    set async [expr {[dict get $pins clear] ne "" ? "clear" : ([dict get $pins preset] ne "" ? "preset" : "")}]
    if {$async ne ""} {
        set q0 [expr {$async eq "clear" ? 0 : 1}]
        set act [dict get $pins ${async}_act]
        dict set w [dict get $pins $async] [pwl [lvl $act $vdd] [list [list 0.05e-9 1e-11 [lvl [expr {!$act}] $vdd]]]]
        set t1 [expr {0.6e-9 + $b}]
        set clkedges {}
    } else {
        set q0 0
        set t0 [expr {0.1e-9 + $b}]
        set clkedges [list [list $t0 $slew $vdd] [list [expr {$t0 + $high}] $slew 0]]
        set t1 [expr {$t0 + $per}]
    }
    set tm [expr {($high + $per) / 2}]
    foreach k {0 1} { lappend clkedges [list [expr {$t1 + $k * $per}] $slew $vdd] [list [expr {$t1 + $k * $per + $high}] $slew 0] }
    dict set w $clk [pwl 0 $clkedges]
    set dedges [list [list [expr {$t1 + $tm}] $ds [lvl $q0 $vdd]]]
    if {$async eq ""} { set dedges [concat [list [list [expr {$t1 - $per + $tm}] $ds [lvl [expr {!$q0}] $vdd]]] $dedges] }
    dict set w $data [pwl [lvl [expr {$async eq "" ? $q0 : !$q0}] $vdd] $dedges]
    set loads [dict create]
    foreach x [dict keys [dict get $pins outputs]] { dict set loads $x [expr {$x eq $o ? $load : $::LOAD_MIN * 1e-12}] }
    set meas {}
    # the energy of a whole clock cycle (the clock-only energy of both phases is subtracted later)
    set states [list [expr {!$q0}] $q0]
    foreach k {0 1} q $states {
        set te [expr {$t1 + $k * $per}]
        set odir [expr {[out_level $pins $o $q] ? "rise" : "fall"}]
        lappend meas {*}[edge_meas e$q $clk rise $o $odir [expr {$te - $ramp}] $vdd]
        lappend meas {*}[energy_meas e$q [expr {$te - $b}] [expr {$te + $per - $b}]]
        lappend meas {*}[find_meas e${q}s $o [expr {$te + $per - $b}]]
        if {$k == 0} { lappend meas {*}[charge_meas dq $data [expr {$t1 + $high + [edge_after $slew]}] [expr {$t1 + $per - $b}]] }
    }
    set tmax [expr {max([dict get $::SEQ TTMAX], 0.1 * 2e3 / $drive * $load)}]
    set x [sim $w $loads [expr {$t1 + 2 * $per}] $tmax $meas]
    foreach q {0 1} {
        foreach m {d t e s} { if {![dict exists $x e$q$m]} { return [list 0 {}] } }
        if {abs([dict get $x e${q}s] - [lvl [out_level $pins $o $q] $vdd]) > 0.01 * $vdd} { return [list 0 {}] }
    }
    list 1 $x
}

# ------------------------------------------------------------------ clear / preset tables
# ASYNC (clear or preset) goes active with SLEW at time ta; the state before is the opposite
proc async_sequence {pins vdd a slew half {init 0.7e-9}} {
    set clk [dict get $pins clk]; set data [dict get $pins data]
    set q0 [expr {$a eq "clear" ? 1 : 0}]
    set cs [expr {[dict get $::SEQ DSLEW] * 1e-9}]
    set t1 0.3e-9
    set w [idle_waves $pins $vdd]
    dict set w $data [list 0 [lvl $q0 $vdd]]
    # the clock edge sets the state; the output settles (INIT) before the asynchronous edge
    dict set w $clk [pwl 0 [list [list $t1 $cs $vdd] [list [expr {$t1 + 0.7e-9}] $cs 0]]]
    set ta [expr {$t1 + 0.9e-9 + $init + [edge_before $slew]}]
    set pin [dict get $pins $a]; set act [dict get $pins ${a}_act]
    dict set w $pin [pwl [lvl [expr {!$act}] $vdd] [list [list $ta $slew [lvl $act $vdd]]]]
    list $w $ta $q0
}
proc async_point {i pins vdd a o slew load scale} {
    set pin [dict get $pins $a]
    set drive [expr {[dict get $i maxcap $o] / $::MAXCAP_1X}]
    set half [expr {$scale * [seq_settle_after $slew $load $drive]}]
    lassign [async_sequence $pins $vdd $a $slew $half [expr {$scale * [seq_settle 0 $load $drive]}]] w ta q0
    set loads [dict create]
    foreach x [dict keys [dict get $pins outputs]] { dict set loads $x [expr {$x eq $o ? $load : $::LOAD_MIN * 1e-12}] }
    set ramp [edge_span $slew]; set b [edge_before $slew]
    set pdir [expr {[dict get $pins ${a}_act] ? "rise" : "fall"}]
    set odir [expr {[out_level $pins $o [expr {!$q0}]] ? "rise" : "fall"}]
    set meas [concat [edge_meas a $pin $pdir $o $odir [expr {$ta - $ramp}] $vdd] \
        [energy_meas a [expr {$ta - $b}] [expr {$ta + $half}]] [find_meas as $o [expr {$ta + $half}]] \
        [charge_meas aq $pin [expr {$ta - $b}] [expr {$ta + $half}]]]
    set tmax [expr {max([dict get $::SEQ TTMAX], 0.1 * 2e3 / $drive * $load)}]
    set x [sim $w $loads [expr {$ta + $half + 0.05e-9}] $tmax $meas]
    foreach m {ad at ae as aq} { if {![dict exists $x $m]} { return [list 0 {}] } }
    if {abs([dict get $x as] - [lvl [out_level $pins $o [expr {!$q0}]] $vdd]) > 0.01 * $vdd} { return [list 0 {}] }
    list 1 $x
}

# a 7 x 7 table of points: PROC args... slew load scale -> {ok x}; retried with a 4x longer window
proc table_points {what body} {
    set r [dict create]
    foreach si [lseq7] {
        foreach lj [lseq7] {
            set scale 1
            while {1} {
                lassign [uplevel 1 [list apply [list {si lj scale} $body] $si $lj $scale]] ok x
                if {$ok} break
                set scale [expr {$scale * 4}]
                if {$scale > 64} { error "$what: point ($si, $lj) did not settle" }
            }
            dict set r $si $lj $x
        }
    }
    return $r
}
# a pulse from V0 to V1 whose edges cross 50 % at T50 and T50 + WIDTH: two edges (narrower than its edges, it
# stops short of V1: lib_common.tcl wave_pwls makes it pulse_pts)
proc pulse_edges {v0 v1 t50 width slew} { list [list $t50 $slew $v1] [list [expr {$t50 + $width}] $slew $v0] }
proc lseq7 {} { set r {}; for {set k 0} {$k < $::NSLEW} {incr k} { lappend r $k }; return $r }

# ------------------------------------------------------------------ searches
# The smallest x in [lo, hi] with PASS(x) true (false below, true above); HI is known to pass.
# PASS returns {ok value}: for the capture tests value is the output delay (empty when the output never
# got there) and ok is value <= the limit; then the next x comes from the straight line through the
# bracket's values (Illinois false position) when both ends have one, else from bisection.
# Stops when the bracket is narrower than SEARCH_TOL, the passing end's delay is within 0.5 % of the limit,
# or after SEARCH_ITER runs.
proc search {lo hi passcmd {limit ""} {vhi ""} {guess ""}} {
    set f [expr {$limit ne ""}]
    set vlo ""; set lo_tried 0
    # HI is known to pass when its delay is given (a reference run); else it is run once if no run passed
    set hi_ok [expr {$vhi ne ""}]
    # a guess (the neighbouring table point's result, or {value span}) narrows the bracket when it holds
    lassign $guess guess span0
    if {$span0 eq ""} { set span0 [dict get $::SEQ GUESS_SPAN] }
    if {$guess ne ""} {
        set a [expr {max($lo, $guess - $span0)}]
        set b [expr {min($hi, $guess + $span0)}]
        lassign [{*}$passcmd $b] ok v
        # above the guess: widen (x 4) until it passes
        set span $span0
        while {!$ok && $b < $hi} {
            set lo $b; set vlo $v; set lo_tried 1; set a ""
            set span [expr {$span * 4}]
            set b [expr {min($hi, $guess + $span)}]
            if {$b >= $hi} break
            lassign [{*}$passcmd $b] ok v
        }
        if {$ok} { set hi $b; set vhi $v; set hi_ok 1 }
        # below the guess: widen (x 4) until it fails, so that a guess too high does not leave the whole
        # range down to LO to bisect
        set span $span0
        while {$a ne "" && $a > $lo} {
            lassign [{*}$passcmd $a] ok v
            if {!$ok} { set lo $a; set vlo $v; set lo_tried 1; break }
            set hi $a; set vhi $v; set hi_ok 1
            set span [expr {$span * 4}]
            set a [expr {$guess - $span}]
            if {$a <= $lo} { set a "" }
        }
    }
    if {!$lo_tried} {
        lassign [{*}$passcmd $lo] ok vlo
        if {$ok} { return $lo }
    }
    set n [dict get $::SEQ [expr {$f ? "SEARCH_ITER" : "BISECT_ITER"}]]
    # function values (delay - limit) at the ends, or "" (no delay: bisect)
    set flo [expr {$f && $vlo ne "" ? $vlo - $limit : ""}]
    set fhi [expr {$f && $vhi ne "" ? $vhi - $limit : ""}]
    set last 0; set w1 [expr {$hi - $lo}]; set w2 $w1
    for {set k 0} {$k < $n && $hi - $lo > [dict get $::SEQ SEARCH_TOL]} {incr k} {
        # a passing end whose delay is within 0.5 % under the limit is on the threshold already
        if {$fhi ne "" && $fhi > -0.005 * $limit} break
        set w [expr {$hi - $lo}]
        if {$k >= 1} { set w2 $w1; set w1 $w }
        # false position, unless the last two steps did not halve the bracket
        if {$flo ne "" && $fhi ne "" && $flo != $fhi && !($k >= 2 && $w > 0.5 * $w2)} {
            set x [expr {$hi - $fhi * $w / ($fhi - $flo)}]
            set x [expr {min($hi - 0.02 * $w, max($lo + 0.02 * $w, $x))}]
        } else {
            set x [expr {$lo + $w / 2}]
        }
        lassign [{*}$passcmd $x] ok v
        if {[info exists ::env(SEARCH_DEBUG)]} { puts "search $k: x=$x ok=$ok v=$v lo=$lo hi=$hi flo=$flo fhi=$fhi" }
        set fx [expr {$f && $v ne "" ? $v - $limit : ""}]
        if {$ok} {
            set hi $x; set fhi $fx; set hi_ok 1
            # Illinois: the same end moved twice, halve the other end's value
            if {$last == 1 && $flo ne ""} { set flo [expr {$flo / 2}] }
            set last 1
        } else {
            set lo $x; set flo $fx
            if {$last == -1 && $fhi ne ""} { set fhi [expr {$fhi / 2}] }
            set last -1
        }
    }
    # no run passed: the upper end itself must (checked once here rather than before every search)
    if {!$hi_ok && ![lindex [{*}$passcmd $hi] 0]} {
        return -code error -errorcode SEARCH_HI_FAILS "the search's upper end [format %.4g $hi] s does not pass"
    }
    # said in the log (counted by the Liberty report): a search that ran out of runs with a wide bracket
    if {$hi - $lo > [dict get $::SEQ SEARCH_TOL] && !($fhi ne "" && $fhi > -0.005 * $limit)} {
        puts [format "warning: search stopped after %d runs with the bracket %.1f ps wide (%.4f .. %.4f ns)" \
            $n [expr {($hi - $lo) * 1e12}] [expr {$lo * 1e9}] [expr {$hi * 1e9}]]
    }
    return $hi
}
# the search range of setup, hold, recovery and removal (s): LO fails, HI is the reference (the constrained
# pin settled before, or held after, the whole clock ramp); set by search_range for each point
proc search_range {cs ds} {
    set ::SEARCH_HI [expr {max([edge_after $ds] + [edge_before $cs], [edge_after $cs] + [edge_before $ds]) + 0.8e-9}]
    set ::SEARCH_LO [expr {-$::SEARCH_HI}]
}

# One capture: state !V from edge 1 (t1), edge 2 (te) captures V.  The constrained pin moves by EDGES, a
# Tcl list expression of {T50 SLEW V} edges evaluated with te known; LEAD: how long before its 50 % time
# its edge starts.  EXTRA: pin ->
# {V0 EDGES} for an asynchronous pin.  Returns the measurements (cd: CLK -> output delay, cs: the output
# at the end, cmx/cmn: its extremes after the edge).
proc capture_run {i pins vdd cs v dedges lead {extra {}}} {
    set rc [edge_span $cs]
    # edge 1 only stores the state: a fast edge (DSLEW) at the start, whatever the measured edge's slew
    set s1 [expr {[dict get $::SEQ DSLEW] * 1e-9}]
    set r1 [edge_span $s1]
    set t1 [expr {0.1e-9 + [edge_before $s1]}]
    # the earliest move of the constrained pin (te - SEARCH_HI - lead) comes 0.5 ns after edge 1, and the
    # measured edge starts after edge 1 has fallen.  The same for every run of a search: a run placed by its
    # own x instead shortens the clock's low phase before te, and with 0.35 ns of it the setup at the
    # smallest slews came out 90 ps larger.
    set te [expr {$t1 + max(2 * $r1 + 0.6e-9 + [edge_before $cs], [edge_after $s1] + $lead + $::SEARCH_HI + 0.5e-9)}]
    set w [idle_waves $pins $vdd]
    set clk [dict get $pins clk]
    dict set w $clk [pwl 0 [list [list $t1 $s1 $vdd] [list [expr {$t1 + $r1 + 0.4e-9}] $s1 0] \
        [list $te $cs $vdd] [list [expr {$te + $rc + 2e-9}] $cs 0]]]
    dict set w [dict get $pins data] [pwl [lvl [expr {!$v}] $vdd] [apply [list {te} "list $dedges"] $te]]
    dict for {p pw} $extra { dict set w $p [pwl [lindex $pw 0] [apply [list {te} "list [lindex $pw 1]"] $te]] }
    set o [seq_q $pins]
    set target [out_level $pins $o $v]
    set loads [dict create]
    foreach x [dict keys [dict get $pins outputs]] { dict set loads $x [expr {[dict get $::SEQ FIXLOAD] * 1e-12}] }
    set tend [expr {$te + [edge_after $cs] + 1.2e-9}]
    set odir [expr {$target ? "rise" : "fall"}]
    set lo [string tolower $o]
    # measured from the start of the measured edge (edge 1 has ended before it)
    set meas [concat [edge_meas c $clk rise $o $odir [expr {$te - [edge_before $cs]}] $vdd] [find_meas cs $o $tend] \
        [list cmx [format "max v(%s) from=%.6g to=%.6g" $lo [expr {$te - [edge_before $cs]}] $tend]] \
        [list cmn [format "min v(%s) from=%.6g to=%.6g" $lo [expr {$te - [edge_before $cs]}] $tend]]]
    sim $w $loads [expr {$tend + 0.02e-9}] [dict get $::SEQ CTMAX] $meas [dict get $::SEQ COPT]
}
proc seq_q {pins} {
    dict for {o f} [dict get $pins outputs] { if {$f eq [dict get $pins iq]} { return $o } }
    error "no output carries [dict get $pins iq]"
}
# the edge moved the output to TARGET no more than DEGRADE later than REF ("" for the reference run):
# {ok delay}, delay empty when the output did not get there
proc capture_ok {x vdd target ref} {
    if {![dict exists $x cd] || ![dict exists $x cs]} { return [list 0 ""] }
    if {abs([dict get $x cs] - [lvl $target $vdd]) > 0.1 * $vdd} { return [list 0 ""] }
    set d [dict get $x cd]
    if {$ref ne "" && $d > (1 + [dict get $::SEQ DEGRADE]) * $ref} { return [list 0 $d] }
    return [list 1 $d]
}
# setup or hold of D at CLK slew CS and D slew DS (s).  DRISE: the constraint of D rising (rise_constraint).
#   setup: D moves to V = DRISE x before the edge (50 % to 50 %); the edge must capture V.
#   hold:  D is V = !DRISE from long before and leaves it x after the edge; the edge must still capture V.
# The reference delay is the run at x = SEARCH_HI (D settled long before, held long after).
set ::REFS [dict create]
proc constraint_D {i pins vdd kind drise cs ds {guess ""}} {
    search_range $cs $ds
    set v [expr {$kind eq "setup" ? $drise : !$drise}]
    set target [out_level $pins [seq_q $pins] $v]
    set lead [edge_before $ds]
    set edges [expr {$kind eq "setup" ? "\[list \[expr {\$te - X}\] $ds [lvl $v $vdd]\]" : \
        "\[list \[expr {\$te - $::SEARCH_HI}\] $ds [lvl $v $vdd]\] \[list \[expr {\$te + X}\] $ds [lvl [expr {!$v}] $vdd]\]"}]
    # the reference (D settled long before and held long after) is the same for setup and hold, and for every
    # D slew (D has long settled): one per CLK slew and captured value
    set key [list $cs $v]
    if {[dict exists $::REFS $key]} {
        set ref [dict get $::REFS $key]
    } else {
        set ref [capture_run $i $pins $vdd $cs $v [string map [list X $::SEARCH_HI] $edges] $lead]
        dict set ::REFS $key $ref
    }
    if {![lindex [capture_ok $ref $vdd $target ""] 0]} { error "$kind reference capture failed (CLK slew $cs, D slew $ds)" }
    set pass [list apply {{i pins vdd cs v edges lead target refd x} {
        capture_ok [capture_run $i $pins $vdd $cs $v [string map [list X $x] $edges] $lead] $vdd $target $refd
    }} $i $pins $vdd $cs $v $edges $lead $target [dict get $ref cd]]
    set refd [dict get $ref cd]
    search $::SEARCH_LO $::SEARCH_HI $pass [expr {(1 + [dict get $::SEQ DEGRADE]) * $refd}] $refd $guess
}

# recovery / removal of the asynchronous pin A (clear or preset) at CLK slew CS and A slew AS.  A is active
# from the start (the state is forced) and releases x before (recovery) or after (removal) the edge; D is
# the other value.  Recovery: the edge must still capture D (reference: released SEARCH_HI before).
# Removal: the edge must stay blocked (the output never crosses 50 %).
proc constraint_async {i pins vdd kind a cs as {guess ""}} {
    search_range $cs $as
    set act [dict get $pins ${a}_act]
    set forced [expr {$a eq "clear" ? 0 : 1}]
    set v [expr {!$forced}]
    set o [seq_q $pins]
    set pin [dict get $pins $a]
    set lead [edge_before $as]
    set dedges "\[list \[expr {\$te - $::SEARCH_HI}\] 1e-11 [lvl $v $vdd]\]"
    set sign [expr {$kind eq "recovery" ? "-" : "+"}]
    set extra [list $pin [list [lvl $act $vdd] "\[list \[expr {\$te $sign X}\] $as [lvl [expr {!$act}] $vdd]\]"]]
    if {$kind eq "recovery"} {
        set target [out_level $pins $o $v]
        # the reference (released long before): one per pin and CLK slew, whatever the pin's slew
        set key [list $a $cs]
        if {[dict exists $::REFS $key]} {
            set ref [dict get $::REFS $key]
        } else {
            set ref [capture_run $i $pins $vdd $cs $v $dedges $lead [string map [list X $::SEARCH_HI] $extra]]
            dict set ::REFS $key $ref
        }
        if {![lindex [capture_ok $ref $vdd $target ""] 0]} { error "recovery reference capture failed (CLK slew $cs, pin slew $as)" }
        set pass [list apply {{i pins vdd cs v dedges lead extra target refd x} {
            capture_ok [capture_run $i $pins $vdd $cs $v $dedges $lead [string map [list X $x] $extra]] $vdd $target $refd
        }} $i $pins $vdd $cs $v $dedges $lead $extra $target [dict get $ref cd]]
        set refd [dict get $ref cd]
        return [search $::SEARCH_LO $::SEARCH_HI $pass [expr {(1 + [dict get $::SEQ DEGRADE]) * $refd}] $refd $guess]
    } else {
        set out [out_level $pins $o $forced]
        set pass [list apply {{i pins vdd cs v dedges lead extra out x} {
            set r [capture_run $i $pins $vdd $cs $v $dedges $lead [string map [list X $x] $extra]]
            if {![dict exists $r cmx] || ![dict exists $r cmn]} { return [list 0 ""] }
            list [expr {$out ? [dict get $r cmn] > $vdd / 2 : [dict get $r cmx] < $vdd / 2}] ""
        }} $i $pins $vdd $cs $v $dedges $lead $extra $out]
    }
    try {
        search $::SEARCH_LO $::SEARCH_HI $pass "" "" $guess
    } trap SEARCH_HI_FAILS {} { error "removal: the edge is not blocked even with the pin released $::SEARCH_HI s after it" }
}

# minimum pulse widths at clock (or async) slew S: high and low CLK pulses, the async pin's active pulse
proc mpw {i pins vdd what s {guess ""}} {
    set clk [dict get $pins clk]; set data [dict get $pins data]
    set q [seq_q $pins]
    set pass [list apply {{i pins vdd what s clk data q x} {
        set w [idle_waves $pins $vdd]
        # edge 1 only stores the state: a fast edge (DSLEW) at the start; the pulse's first edge starts where
        # it would after a fast edge 1, and the state is read the pulse's last edge's extent + 1.2 ns after it
        set s1 [expr {[dict get $::SEQ DSLEW] * 1e-9}]
        set r1 [edge_span $s1]
        set ra [edge_after $s]
        set t1 [expr {0.1e-9 + [edge_before $s1]}]
        set tp [expr {$t1 + 2 * $r1 + 1.4e-9 + [edge_before $s]}]
        set ds 1e-11
        switch $what {
            high {
                # state 0 from edge 1, then D = 1; a high pulse of x at tp must make Q = 1
                set target 1
                dict set w $data [pwl 0 [list [list [expr {$t1 + 1.5 * $r1 + 0.8e-9}] $ds $vdd]]]
                dict set w $clk [pwl 0 [concat [list [list $t1 $s1 $vdd] [list [expr {$t1 + $r1 + 0.4e-9}] $s1 0]] \
                    [pulse_edges 0 $vdd $tp $x $s]]]
            }
            low {
                # state 0 from edge 1, CLK stays high, D = 1; after a low pulse of x the rising edge must make Q = 1
                set target 1
                dict set w $data [pwl 0 [list [list [expr {$t1 + $r1 + 0.6e-9}] $ds $vdd] [list [expr {$tp + $x + $ra + 1e-9}] $ds 0]]]
                dict set w $clk [pwl 0 [concat [list [list $t1 $s1 $vdd]] [pulse_edges $vdd 0 $tp $x $s]]]
            }
            default {
                # async pin $what (clear or preset): the opposite state from edge 1, then an active pulse of x
                set forced [expr {$what eq "clear" ? 0 : 1}]
                set target $forced
                set pin [dict get $pins $what]; set act [dict get $pins ${what}_act]
                dict set w $data [list 0 [lvl [expr {!$forced}] $vdd]]
                dict set w $clk [pwl 0 [list [list $t1 1e-11 $vdd] [list [expr {$t1 + 0.5e-9}] 1e-11 0]]]
                dict set w $pin [pwl [lvl [expr {!$act}] $vdd] [pulse_edges [lvl [expr {!$act}] $vdd] [lvl $act $vdd] $tp $x $s]]
            }
        }
        set tend [expr {$tp + $x + $ra + 1.2e-9}]
        set loads [dict create]
        foreach o [dict keys [dict get $pins outputs]] { dict set loads $o [expr {[dict get $::SEQ FIXLOAD] * 1e-12}] }
        set r [sim $w $loads [expr {$tend + 0.05e-9}] [dict get $::SEQ CTMAX] [find_meas cs $q $tend] [dict get $::SEQ COPT]]
        if {![dict exists $r cs]} { return [list 0 ""] }
        list [expr {abs([dict get $r cs] - [lvl [out_level $pins $q $target] $vdd]) < 0.1 * $vdd}] ""
    }} $i $pins $vdd $what [expr {$s}] $clk $data $q]
    try {
        search 0.005e-9 3e-9 $pass "" "" $guess
    } trap SEARCH_HI_FAILS {} { error "minimum pulse width ($what): even 3 ns does not set the state" }
}

# ------------------------------------------------------------------ leakage states
proc seq_leakage {i pins vdd} {
    set clk [dict get $pins clk]; set data [dict get $pins data]
    set q [seq_q $pins]
    set ins [dict get $pins inputs]
    set r {}
    foreach e [assignments $ins] {
        foreach qv {0 1} {
            # the state the asynchronous pins force, if any
            set clr [expr {[dict get $pins clear] ne "" && [dict get $e [dict get $pins clear]] == [dict get $pins clear_act]}]
            set pre [expr {[dict get $pins preset] ne "" && [dict get $e [dict get $pins preset]] == [dict get $pins preset_act]}]
            if {$clr && $pre} {
                set v1 [dict get $i spec clear_preset_var1]
                set forced [expr {$v1 eq "H" ? 1 : 0}]
                if {[dict get $pins outputs $q] ne [dict get $pins iq]} { set forced [expr {!$forced}] }
            } elseif {$clr} { set forced 0 } elseif {$pre} { set forced 1 } else { set forced "" }
            if {$forced ne "" && $forced != $qv} continue
            # set Q = qv with a clock edge, then CLK, then D, then the asynchronous pins
            set w [idle_waves $pins $vdd]
            set s 1e-11
            set ck [list [list 0.2e-9 $s $vdd] [list 0.8e-9 $s 0]]
            if {[dict get $e $clk]} { lappend ck [list 1.4e-9 $s $vdd] }
            dict set w $clk [pwl 0 $ck]
            dict set w $data [pwl [lvl $qv $vdd] [list [list 2.0e-9 $s [lvl [dict get $e $data] $vdd]]]]
            foreach a {clear preset} {
                set p [dict get $pins $a]
                if {$p eq ""} continue
                dict set w $p [pwl [lvl [expr {![dict get $pins ${a}_act]}] $vdd] [list [list 2.6e-9 $s [lvl [dict get $e $p] $vdd]]]]
            }
            set loads [dict create]
            foreach o [dict keys [dict get $pins outputs]] { dict set loads $o [expr {$::LOAD_MIN * 1e-12}] }
            set t [leak T]
            set x [sim $w $loads $t [list [expr {$t / 10}] 20e-12] [list la "find i(vdd) at=[expr {$t / 2}]" \
                lb "find i(vdd) at=$t" lq "find v([string tolower $q]) at=$t"] [dict get $::SEQ LOPT]]
            if {![dict exists $x la] || ![dict exists $x lb] || ![dict exists $x lq]} { error "leakage run failed for [when_of $e] Q=$qv" }
            if {abs([dict get $x lq] - [lvl $qv $vdd]) > 0.1 * $vdd} { error "leakage state [when_of $e] did not hold $q=$qv" }
            set lk [leak_settled [dict get $x la] [dict get $x lb] $vdd]
            if {$lk eq ""} { error "leakage state [when_of $e] Q=$qv did not settle: [dict get $x la] A at [expr {$t / 2}] s, [dict get $x lb] A at $t s" }
            lappend r "[when_of $e]&[expr {$qv ? $q : "!$q"}]" [fmt [expr {$lk * 1e9}]]
        }
    }
    return $r
}

# A 3 x 3 constraint table (related CLK slew x constrained pin slew, CONSTRAINT_SLEWS): dict r -> c -> value
# (s).  SEARCHCMD cs ps guess -> value.  Each point's search starts from a guess made of the points already
# found (a good guess makes the search bracket narrow: fewer simulations, same tolerance).  Without REF: the
# first point from FIRST (or none), along the first row the left neighbour, the first column the point above,
# elsewhere the plane through the three neighbours above and to the left.  With REF (a table already found)
# and SIGN: the same rule applied to the table's offset from SIGN x REF, which is smoother than the table
# itself: setup + hold of the same D edge (the capture aperture) and recovery + removal stay within a few tens
# of ps across a table whose values move by 0.3 ns, and so do the two setup tables' difference; the first
# point's offset from FIRSTOFF ("" : no guess).
proc constraint_table {first searchcmd {ref ""} {sign 1} {firstoff ""}} {
    set cx $::CONSTRAINT_SLEWS
    set t [dict create]
    # the table the neighbour rule runs on: the values, or their offsets from SIGN x REF
    set u [dict create]
    for {set r 0} {$r < [llength $cx]} {incr r} {
        for {set c 0} {$c < [llength $cx]} {incr c} {
            set base [expr {$ref eq "" ? 0.0 : $sign * [dict get $ref $r $c]}]
            if {$r == 0 && $c == 0} {
                if {$ref eq ""} { set g $first } elseif {$firstoff eq ""} { set g "" } else {
                    set g [list [expr {$base + $firstoff}] [dict get $::SEQ GUESS_SPAN]]
                }
            } else {
                if {$r == 0} { set e [dict get $u 0 [expr {$c - 1}]]
                } elseif {$c == 0} { set e [dict get $u [expr {$r - 1}] 0]
                } else {
                    set e [expr {[dict get $u [expr {$r - 1}] $c] + [dict get $u $r [expr {$c - 1}]] \
                        - [dict get $u [expr {$r - 1}] [expr {$c - 1}]]}]
                }
                # the plane (and any offset guess) is close (within 25 ps on the flops' tables): a narrower
                # first bracket; a lone neighbour of the table itself gets the default span
                set g [expr {$ref eq "" && ($r == 0 || $c == 0) ? $e : [list [expr {$base + $e}] [dict get $::SEQ PLANE_SPAN]]}]
            }
            set n0 $::SPN
            dict set t $r $c [{*}$searchcmd [expr {[lindex $cx $r] * 1e-9}] [expr {[lindex $cx $c] * 1e-9}] $g]
            dict set u $r $c [expr {[dict get $t $r $c] - $base}]
            puts [format "  point %d %d: %.4f ns, guess %s, %d simulations" $r $c [expr {[dict get $t $r $c] * 1e9}] $g [expr {$::SPN - $n0}]]
        }
    }
    return $t
}
# the rows of a constraint table in ns, formatted
proc table_ns {t} {
    lmap r [lsort -integer [dict keys $t]] { lmap c [lsort -integer [dict keys [dict get $t $r]]] { fmt [expr {[dict get $t $r $c] * 1e9}] } }
}

# ------------------------------------------------------------------ the whole flop
# The flop's characterization in parts, each its own ngspice session (its own job in char/char.mk, so that two
# cores stay busy: a whole flop was one job of up to 450 s): part -> the sections it runs, in order.
# Setup and hold share a part (hold starts from setup's result and reuses its reference runs), as do
# recovery and removal.  char/liberty.tcl merge joins the parts' .dat files into the cell's.
set ::SEQ_PARTS {
    clk   {clock_power clk_tables}
    async {leakage async_tables}
    dcons {setup_hold}
    acons {recovery_removal}
    mpw   {min_pulse}
}
proc seq_part_names {} { dict keys $::SEQ_PARTS }

proc char_seq {i corner dir {parts ""}} {
    if {$parts eq ""} { set parts [seq_part_names] }
    set sections {}
    foreach p $parts {
        if {![dict exists $::SEQ_PARTS $p]} { error "unknown flop part '$p' (know: [seq_part_names])" }
        lappend sections {*}[dict get $::SEQ_PARTS $p]
    }
    lassign [corner $corner] vdd
    set pins [seq_pins $i]
    set net [bench_head $i $corner]
    spit $dir/seq.cir "$net.end\n"
    sp_open $dir seq.cir
    set cell [dict get $i cell]
    set sl [slews]
    set clk [dict get $pins clk]
    set cx $::CONSTRAINT_SLEWS
    set d [dict create cell $cell corner $corner leakage {} pins [dict create] arcs {} seq [dict create]]
    set t0 [clock milliseconds]
    set step {{what} {
        upvar cell cell corner corner t0 t0
        puts [format "%s %s: %s (%.1f s, %d simulations)" $cell $corner $what [expr {([clock milliseconds] - $t0) / 1000.0}] $::SPN]
    }}
    if {"leakage" in $sections} {
        apply $step "leakage"
        dict set d leakage [seq_leakage $i $pins $vdd]
    }
    if {"clock_power" in $sections} {
        apply $step "clock power"
        set cp [clock_power $i $pins $corner $vdd]
        set rp {}; set fp {}
        foreach s $sl {
            lappend rp [fmt [expr {-$vdd * [dict get $cp $s re] * 1e12}]]
            lappend fp [fmt [expr {-$vdd * [dict get $cp $s fe] * 1e12}]]
        }
        set s3 [lindex $sl 3]
        dict set d pins $clk rise_capacitance [fmt [expr {abs([dict get $cp $s3 qr]) / $vdd * 1e12}]]
        dict set d pins $clk fall_capacitance [fmt [expr {abs([dict get $cp $s3 qf]) / $vdd * 1e12}]]
        dict set d seq clock_power [dict create index_1 $sl rise_power $rp fall_power $fp]
    }
    # CLK -> outputs (their energies less the clock-only energy: clock_power first)
    if {"clk_tables" in $sections} {
      dict for {o f} [dict get $pins outputs] {
        apply $step "$clk -> $o"
        set ld [loads [dict get $i maxcap $o]]
        set pts [table_points "$cell $clk -> $o" {
            upvar i i pins pins vdd vdd o o sl sl ld ld
            clk_point $i $pins $vdd $o [expr {[lindex $sl $si] * 1e-9}] [expr {[lindex $ld $lj] * 1e-12}] $scale
        }]
        set tab [dict create]
        # e1: the edge that makes Q = 1; e0: Q = 0
        foreach k {1 0} q {1 0} {
            set dirn [expr {[out_level $pins $o $q] ? "rise" : "fall"}]
            set cd {}; set tr {}; set pw {}
            foreach si [lseq7] {
                set a {}; set b {}; set c {}
                foreach lj [lseq7] {
                    set x [dict get $pts $si $lj]
                    set load [lindex $ld $lj]
                    lappend a [fmt [expr {[dict get $x e${k}d] * 1e9}]]
                    lappend b [fmt [expr {[dict get $x e${k}t] * 1e9}]]
                    set eclk [expr {[dict get $cp [lindex $sl $si] re] + [dict get $cp [lindex $sl $si] fe]}]
                    lappend c [fmt [expr {-$vdd * ([dict get $x e${k}e] - $eclk) * 1e12 - 0.5 * $load * $vdd * $vdd}]]
                }
                lappend cd $a; lappend tr $b; lappend pw $c
            }
            dict set tab cell_$dirn $cd; dict set tab ${dirn}_transition $tr; dict set tab ${dirn}_power $pw
        }
        if {![dict exists $d pins [dict get $pins data]]} {
            set x [dict get $pts 3 3]
            set c [fmt [expr {abs([dict get $x dq]) / $vdd * 1e12}]]
            dict set d pins [dict get $pins data] [dict create rise_capacitance $c fall_capacitance $c]
        }
        dict lappend d arcs [dict create out $o rel $clk sense non_unate type rising_edge index_1 $sl index_2 $ld tables $tab]
      }
    }
    # clear / preset -> outputs
    if {"async_tables" in $sections} {
      foreach a {clear preset} {
        set pin [dict get $pins $a]
        if {$pin eq ""} continue
        set act [dict get $pins ${a}_act]
        set q0 [expr {$a eq "clear" ? 1 : 0}]
        dict for {o f} [dict get $pins outputs] {
            apply $step "$pin -> $o ($a)"
            set ld [loads [dict get $i maxcap $o]]
            set pts [table_points "$cell $pin -> $o" {
                upvar i i pins pins vdd vdd o o sl sl ld ld a a
                async_point $i $pins $vdd $a $o [expr {[lindex $sl $si] * 1e-9}] [expr {[lindex $ld $lj] * 1e-12}] $scale
            }]
            set up [out_level $pins $o [expr {!$q0}]]
            set dirn [expr {$up ? "rise" : "fall"}]
            set cd {}; set tr {}; set pw {}
            foreach si [lseq7] {
                set x1 {}; set x2 {}; set x3 {}
                foreach lj [lseq7] {
                    set x [dict get $pts $si $lj]
                    lappend x1 [fmt [expr {[dict get $x ad] * 1e9}]]
                    lappend x2 [fmt [expr {[dict get $x at] * 1e9}]]
                    lappend x3 [fmt [expr {-$vdd * [dict get $x ae] * 1e12 - 0.5 * [lindex $ld $lj] * $vdd * $vdd}]]
                }
                lappend cd $x1; lappend tr $x2; lappend pw $x3
            }
            # the pin going active moves the output: same direction -> positive_unate
            set sense [expr {($act == $up) ? "positive_unate" : "negative_unate"}]
            dict lappend d arcs [dict create out $o rel $pin sense $sense type $a index_1 $sl index_2 $ld \
                tables [dict create cell_$dirn $cd ${dirn}_transition $tr ${dirn}_power $pw]]
            if {![dict exists $d pins $pin]} {
                set c [fmt [expr {abs([dict get $pts 3 3 aq]) / $vdd * 1e12}]]
                dict set d pins $pin [dict create rise_capacitance $c fall_capacitance $c]
            }
        }
      }
    }
    # constraints, 3 x 3 (related CLK slew x constrained pin slew)
    set cons [dict create]
    set found [dict create]
    if {"setup_hold" in $sections} {
      # found: kind -> drise -> table.  Guesses (constraint_table): the falling-D setup from the rising-D one
      # (their difference), each hold from the setup of the same D edge (their sum); the first hold point
      # from the setup of the same captured value, negated
      foreach kind {setup hold} {
        apply $step "$kind"
        foreach drise {1 0} {
            set v [expr {$kind eq "setup" ? $drise : !$drise}]
            set cmd [list constraint_D $i $pins $vdd $kind $drise]
            if {$kind eq "setup" && $drise} {
                set t [constraint_table "" $cmd]
            } elseif {$kind eq "setup"} {
                set t [constraint_table "" $cmd [dict get $found setup 1] 1 0.0]
            } else {
                set s [dict get $found setup $drise]
                set off [expr {$drise ? [dict get $s 0 0] - [dict get $found setup 0 0 0] \
                                      : [dict get $found hold 1 0 0] + [dict get $found setup 1 0 0]}]
                set t [constraint_table "" $cmd $s -1 $off]
            }
            dict set found $kind $drise $t
            dict set cons [dict get $pins data] ${kind}_rising [expr {$drise ? "rise_constraint" : "fall_constraint"}] \
                [table_ns $t]
        }
      }
    }
    if {"recovery_removal" in $sections} {
      foreach a {clear preset} {
        set pin [dict get $pins $a]
        if {$pin eq ""} continue
        # the release edge: rising for an active-low pin
        set rel [expr {[dict get $pins ${a}_act] ? "fall_constraint" : "rise_constraint"}]
        foreach kind {recovery removal} {
            apply $step "$kind $pin"
            set cmd [list constraint_async $i $pins $vdd $kind $a]
            # removal from the recovery of the same point (their sum), the first point from its negation
            if {$kind eq "recovery"} {
                set t [constraint_table "" $cmd]
                dict set found $a $t
            } else { set t [constraint_table "" $cmd [dict get $found $a] -1 0.0] }
            dict set cons $pin ${kind}_rising $rel [table_ns $t]
        }
      }
    }
    if {[dict size $cons]} { dict set d seq constraints $cons }
    if {"min_pulse" in $sections} {
        apply $step "minimum pulse widths"
        set mp [dict create]
        foreach what {high low} c {rise_constraint fall_constraint} {
            set g ""
            dict set mp $clk $c [lmap s $cx {set g [mpw $i $pins $vdd $what [expr {$s * 1e-9}] $g]; fmt [expr {$g * 1e9}]}]
        }
        foreach a {clear preset} {
            set pin [dict get $pins $a]
            if {$pin eq ""} continue
            set c [expr {[dict get $pins ${a}_act] ? "rise_constraint" : "fall_constraint"}]
            set g ""
            dict set mp $pin $c [lmap s $cx {set g [mpw $i $pins $vdd $a [expr {$s * 1e-9}] $g]; fmt [expr {$g * 1e9}]}]
        }
        dict set d seq mpw $mp
    }
    dict set d seq constraint_index $cx
    apply $step "done"
    sp_close
    return $d
}
# the flop's .dat from its parts' (each a dict as char_seq returns), in the order of SEQ_PARTS: the arcs in the
# order one whole run makes them (CLK arcs, then clear, then preset), pins and constraints joined by pin
proc seq_merge {ds} {
    set d [lindex $ds 0]
    foreach k {leakage pins arcs seq} { dict set d $k [dict get $d $k] }
    foreach x [lrange $ds 1 end] {
        if {[dict get $x leakage] ne ""} { dict set d leakage [dict get $x leakage] }
        dict set d pins [dict merge [dict get $d pins] [dict get $x pins]]
        dict set d arcs [concat [dict get $d arcs] [dict get $x arcs]]
        dict for {k v} [dict get $x seq] {
            if {$k eq "constraints" && [dict exists $d seq constraints]} {
                dict set d seq constraints [dict merge [dict get $d seq constraints] $v]
            } else { dict set d seq $k $v }
        }
    }
    # the constraint index last, as one whole run writes it
    set ci [dict get $d seq constraint_index]
    dict unset d seq constraint_index
    dict set d seq constraint_index $ci
    return $d
}

# ------------------------------------------------------------------ Liberty groups of a flop
proc lib_ff {i ind} {
    set s [dict get $i spec]
    lassign [dict get $s ff] iq iqn
    L "$ind    ff ([q $iq], [q $iqn]) \{"
    foreach k {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        if {[dict exists $s $k]} { L "$ind        $k : [q [dict get $s $k]];" }
    }
    L "$ind    \}"
}
# the input pin's flop groups: clock flag, CLK power, constraints, minimum pulse widths
proc lib_seq_input {i d p ind} {
    set pins [seq_pins $i]
    set sq [dict get $d seq]
    set cx [dict get $sq constraint_index]
    if {$p eq [dict get $pins clk]} {
        L "$ind    clock : true;"
        set cp [dict get $sq clock_power]
        L "$ind    internal_power () \{"
        foreach tn {rise_power fall_power} {
            L "$ind        $tn (power_7) \{"
            L "$ind            index_1([row [dict get $cp index_1]]);"
            L "$ind            values([row [dict get $cp $tn]]);"
            L "$ind        \}"
        }
        L "$ind    \}"
    }
    if {[dict exists $sq constraints $p]} {
        dict for {type tabs} [dict get $sq constraints $p] {
            L "$ind    timing () \{"
            L "$ind        related_pin : [q [dict get $pins clk]];"
            L "$ind        timing_type : $type;"
            dict for {tn vals} $tabs { table "$ind        " $tn vio_3x3 $cx $cx $vals }
            L "$ind    \}"
        }
    }
    if {[dict exists $sq mpw $p]} {
        L "$ind    timing () \{"
        L "$ind        related_pin : [q $p];"
        L "$ind        timing_type : min_pulse_width;"
        dict for {tn vals} [dict get $sq mpw $p] {
            L "$ind        $tn (mpw_3) \{"
            L "$ind            index_1([row $cx]);"
            L "$ind            values([row $vals]);"
            L "$ind        \}"
        }
        L "$ind    \}"
    }
}
