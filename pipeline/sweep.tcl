# The robustness harness of the two-phase chains (issue 7).  Tcl writes the ngspice deck (pipeline/sim.tcl,
# pipeline/chain.tcl) and drives ONE ngspice session per corner through a pipe: the models and the chains
# are loaded once, each point alters the clock and data sources, runs `tran`, writes the waveforms and
# `destroy all`.  Both families' chains are in the deck with their own sources; their searches alternate
# (Tcl coroutines), and each point is simulated with only its own chain switching (see lockstep).
#
#   tclsh pipeline/sweep.tcl sweep CORNER OUTDIR            the full sweep; writes OUTDIR/result.tcl
#   tclsh pipeline/sweep.tcl report OUT.md DIR...           reports/robustness.md from the results
#   tclsh pipeline/sweep.tcl confirm CORNER OUTDIR REPORT   re-run both sides of every edge REPORT states
#                                                           for CORNER (make test); exit 0 when all hold
#   tclsh pipeline/sweep.tcl case ?-damaged? CASEFILE OUTDIR REPORT
#                                                           one test case of tests/cases (make test): exit 0
#                                                           when the case's expectation holds (see the file);
#                                                           -damaged: see main below
# env BUILD (default build), MODELS (default $BUILD/models), PIPE_SOURCE (block, with PIPE_BLOCK_DOM and
# PIPE_BLOCK_ILP, the chains block's descriptions, as make runs it; or cells: the netlist the chains are built
# from, pipeline/chain.tcl), PIPE_LAUNCH (ideal; see chain.tcl).
set HERE [file dirname [file normalize [info script]]]
set ROOT [file dirname $HERE]
source [file join $HERE chain.tcl]
source [file join $HERE sim.tcl]

proc die {msg} { puts stderr "error: $msg"; exit 2 }

# ------------------------------------------------------------------ the plan
# frequencies: `test` is where both families and the launch/capture flops work with room at both corners
# (the report checks the claim against this run's measurements: freq_why), `low` the second, slower one
set FREQ {test 0.8e9 low 0.4e9}
# the test frequency must leave each family at least this many passing points of the coarse duty grid at
# every corner, and be at or below the flop's highest working frequency (flop_fmax) at every corner
set FREQ_MIN_PASS 3
# frequency-limit scan (each chain with the ideal launch/capture: the chain's own limit, the figure of
# reports/dynamic.md): a frequency passes when any duty of LIMIT_DUTY (units, tried in that order) passes at
# zero skew; the grid LIMIT_F upwards until a failure, then bisection to LIMIT_RES
set LIMIT_F {0.4e9 0.8e9 1.0e9 1.25e9 1.6e9 2.0e9 2.5e9 3.2e9}
set LIMIT_RES 50e6
set LIMIT_DUTY {60 55 65 50 70 75 80 85}
# the flop's own highest frequency (flop_fmax): the same grid, then bisection to LIMIT_RES
# search grid: duty in units of DU, skew in units of SU (the stated resolutions)
set DU 0.01
set SU 5e-12
# coarse duty grid (units, CSTEP apart), extended outwards while its end points pass
set CSTEP 5
set COARSE [list 40 45 50 55 60 65 70 75 80 85 90]
# the best duty (most symmetric skew tolerance) is searched in steps of 2 x BEST_STEP then BEST_STEP duty
# units from the duty window's centre, with the skew edges found to BEST_RES skew units; the skew window at
# the best duty is then refined to one unit
set BEST_STEP 1
set BEST_RES 2
# beyond an edge where a flop failed first: how many steps further to look for the chain's own failure
set FLOP_BEYOND 3
# first skew step of the edge search (units), doubled until a point fails
set SKEW_STEP 4

proc duty_of {u} { expr {$u * $::DU} }
proc skew_of {u} { expr {$u * $::SU} }
proc pct {u} { format %.1f [expr {$u * $::DU * 100}] }
proc ps {u} { format %.1f [expr {$u * $::SU * 1e12}] }

# ------------------------------------------------------------------ the scheduler
# Each family's search is a coroutine; it asks for a point with `ask` and gets the judgement back.
# `lockstep` takes one request of every pending search per round and resumes each with its result.
# Every point is simulated ALONE (its chain's sources active, every other chain idle: clocks and data held
# low): a chain's result must not depend on what another chain does in the same tran, since the shared
# time steps move a marginal point (measured: a Domino point at its minimum duty read 1.09 V alone and
# 0.50 V at stage 10 with the ILP chain switching beside it).  Alone, a point repeats bit for bit in any
# order, which `make test` relies on.
proc ask {pt} {
    set key [list [dict get $pt T] [dict get $pt du] [dict get $pt su]]
    set tag [dict get $pt tag]
    if {[dict exists $::CACHE $tag $key]} { return [dict get $::CACHE $tag $key] }
    set r [yield [list ask $pt]]
    dict set ::CACHE $tag $key $r
    return $r
}
proc lockstep {corner jobs} {
    # jobs: dict tag -> {cmd args}; returns dict tag -> the coroutine's result
    set pend [dict create]; set done [dict create]
    dict for {tag job} $jobs {
        if {[llength [info commands co_$tag]]} { rename co_$tag {} }
        set r [coroutine co_$tag {*}$job]
        if {[lindex $r 0] eq "ask"} { dict set pend $tag [lindex $r 1] } else { dict set done $tag [lindex $r 1] }
    }
    while {[dict size $pend]} {
        set next [dict create]
        dict for {tag pt} $pend {
            set q [dict create T [dict get $pt T] D [duty_of [dict get $pt du]] s [skew_of [dict get $pt su]]]
            if {[dict exists $pt bits]} { dict set q bits [dict get $pt bits] }
            if {[dict exists $pt one]} { dict set q one [dict get $pt one] }
            set t0 [clock milliseconds]
            set r [run_point $corner $tag $q]
            incr ::NRUN
            puts [format "%s run %d (%.1f s): %s %.2f GHz D %s %% s %+.1f ps %s" $corner $::NRUN \
                [expr {([clock milliseconds] - $t0) / 1000.0}] $tag [expr {1e-9 / [dict get $pt T]}] \
                [pct [dict get $pt du]] [expr {[skew_of [dict get $pt su]] * 1e12}] [short $r]]
            flush stdout
            set y [co_$tag $r]
            if {[lindex $y 0] eq "ask"} { dict set next $tag [lindex $y 1] } else { dict set done $tag [lindex $y 1] }
        }
        set pend $next
    }
    return $done
}
proc short {r} {
    if {[dict get $r pass]} { return PASS }
    lassign [lindex [dict get $r fails] 0] - cls st
    return "FAIL($cls@$st)"
}

# ------------------------------------------------------------------ searches (run inside a coroutine)
proc pt {tag T du su} { dict create tag $tag T $T du $du su $su }
proc passes {tag T du su} { dict get [ask [pt $tag $T $du $su]] pass }
# duty window at zero skew: coarse grid, then bisection of both edges to one unit
proc duty_window {tag T} {
    set grid $::COARSE
    set res [dict create]
    foreach u $grid { dict set res $u [passes $tag $T $u 0] }
    # extend the grid while an end point passes
    while {[dict get $res [lindex $grid 0]] && [lindex $grid 0] > 2 * $::CSTEP} {
        set u [expr {[lindex $grid 0] - $::CSTEP}]; set grid [linsert $grid 0 $u]; dict set res $u [passes $tag $T $u 0]
    }
    while {[dict get $res [lindex $grid end]] && [lindex $grid end] < 100 - $::CSTEP} {
        set u [expr {[lindex $grid end] + $::CSTEP}]; lappend grid $u; dict set res $u [passes $tag $T $u 0]
    }
    set pass [lmap u $grid {expr {[dict get $res $u] ? $u : [continue]}}]
    set w [dict create grid $res]
    if {![llength $pass]} { dict set w empty 1; return $w }
    dict set w empty 0
    set a [lindex $pass 0]; set b [lindex $pass end]
    # the coarse passing points must be contiguous (bisection assumes one window)
    set gaps [lmap u $grid {expr {$u > $a && $u < $b && ![dict get $res $u] ? $u : [continue]}}]
    dict set w gaps $gaps
    set lowfail [expr {$a - $::CSTEP}]; set highfail [expr {$b + $::CSTEP}]
    lassign [bisect_edge $tag $T $a $lowfail] lo lo_f
    lassign [bisect_edge $tag $T $b $highfail] hi hi_f
    dict set w lo $lo; dict set w lo_fail $lo_f; dict set w hi $hi; dict set w hi_fail $hi_f
    return $w
}
proc bisect_edge {tag T p f} {
    while {abs($f - $p) > 1} {
        set mid [expr {($p + $f) / 2}]
        if {[passes $tag $T $mid 0]} { set p $mid } else { set f $mid }
    }
    list $p $f
}

proc skew_test {tag T du su} { passes $tag $T $du $su }
# the last passing and the first failing point from x_pass in direction dir (units), from a first guess,
# stepping outwards (doubling) or inwards from it, then bisecting to res units; lim bounds the search (a
# point beyond it is not simulated: the failing side is then empty, reported as beyond the limit)
proc find_edge {test x_pass guess dir step lim {res 1}} {
    set lo $x_pass; set hi ""
    set x $guess
    if {$dir * ($x - $lim) > 0} { set x $lim }
    if {[{*}$test $x]} {
        set lo $x
        while {1} {
            set x [expr {$lo + $dir * $step}]
            if {$dir * ($x - $lim) > 0} { set x $lim }
            if {$x == $lo} { return [list $lo ""] }
            if {[{*}$test $x]} { set lo $x; set step [expr {$step * 2}] } else { set hi $x; break }
        }
    } else {
        set hi $x
        while {1} {
            set x [expr {$hi - $dir * $step}]
            if {$dir * ($x - $lo) <= 0} break
            if {[{*}$test $x]} { set lo $x; break } else { set hi $x; set step [expr {$step * 2}] }
        }
    }
    refine_edge $test $lo $hi $dir $res
}
# bisect a bracket (lo passes, hi fails) down to res units
proc refine_edge {test lo hi dir {res 1}} {
    if {$hi eq ""} { return [list $lo ""] }
    while {abs($hi - $lo) > $res} {
        set mid [expr {$lo + $dir * (abs($hi - $lo) / 2)}]
        if {[{*}$test $mid]} { set lo $mid } else { set hi $mid }
    }
    list $lo $hi
}

# skew window at duty du, both edges to res units; guess: dict del/adv of expected edges (units)
proc skew_window {tag T du guess res} {
    set w [dict create du $du]
    if {![passes $tag $T $du 0]} { dict set w empty 1; return $w }
    dict set w empty 0
    # keep CLK2's first rise after t = 0 and leave a full slew of pulse: |s| < T/2 - 2 slews
    set lim [expr {int(floor(($T / 2 - 2 * [p SLEW]) / $::SU))}]
    foreach {side dir} {del 1 adv -1} {
        set g [expr {[dict exists $guess $side] ? [dict get $guess $side] : $dir * $::SKEW_STEP}]
        if {$dir * $g <= 0} { set g $dir }
        lassign [find_edge [list skew_test $tag $T $du] 0 $g $dir [expr {max(2, 2 * $res)}] [expr {$dir * $lim}] $res] e ef
        dict set w $side $e; dict set w ${side}_fail $ef
    }
    dict set w tol [expr {min([dict get $w del], -[dict get $w adv])}]
    return $w
}
proc refine_window {tag T w} {
    if {[dict get $w empty]} { return $w }
    set du [dict get $w du]
    foreach {side dir} {del 1 adv -1} {
        lassign [refine_edge [list skew_test $tag $T $du] [dict get $w $side] [dict get $w ${side}_fail] $dir 1] e ef
        dict set w $side $e; dict set w ${side}_fail $ef
    }
    dict set w tol [expr {min([dict get $w del], -[dict get $w adv])}]
    return $w
}

# expected skew edges at duty n: the edges at duty `from`, moved by the trend of the nearest other duty tried
proc edge_guess {sw from n} {
    set w [dict get $sw $from]
    set g [dict create del [dict get $w del] adv [dict get $w adv]]
    set near ""
    dict for {u x} $sw {
        if {$u == $from || [dict get $x empty]} continue
        if {$near eq "" || abs($u - $from) < abs($near - $from)} { set near $u }
    }
    if {$near ne ""} {
        set x [dict get $sw $near]
        foreach side {del adv} {
            set slope [expr {double([dict get $w $side] - [dict get $x $side]) / ($from - $near)}]
            dict set g $side [expr {int(round([dict get $w $side] + $slope * ($n - $from)))}]
        }
    }
    return $g
}
# one family at one frequency: the duty window, then the best duty (the largest symmetric skew tolerance,
# searched with the skew edges at BEST_RES units, the duty in steps of 2 BEST_STEP then BEST_STEP from the
# window's centre), then the skew window at the best duty to one unit
proc family_search {tag T} {
    set dw [duty_window $tag $T]
    set r [dict create T $T duty $dw]
    if {[dict get $dw empty]} { return [list done $r] }
    set lo [dict get $dw lo]; set hi [dict get $dw hi]
    set c [expr {($lo + $hi) / 2}]
    # first guess of the skew edges: the overlap margin to the nearer duty edge
    set g [expr {int(min($c - $lo, $hi - $c) * $::DU * $T / $::SU)}]
    set sw [dict create $c [skew_window $tag $T $c [dict create del $g adv [expr {-$g}]] $::BEST_RES]]
    set best $c
    if {![dict get $sw $c empty]} {
        foreach step [list [expr {2 * $::BEST_STEP}] $::BEST_STEP] {
            foreach dir {1 -1} {
                set moved 0
                while {1} {
                    set n [expr {$best + $dir * $step}]
                    if {$n < $lo || $n > $hi} break
                    if {![dict exists $sw $n]} { dict set sw $n [skew_window $tag $T $n [edge_guess $sw $best $n] $::BEST_RES] }
                    if {[dict get $sw $n empty] || [dict get $sw $n tol] <= [dict get $sw $best tol]} break
                    set best $n; set moved 1
                }
                if {$moved} break
            }
        }
    }
    set fin [refine_window $tag $T [dict get $sw $best]]
    dict set r skew $fin
    # the verdicts of the first failing points beyond each edge (class and first stage)
    set edges [list lo [dict get $dw lo_fail] 0 hi [dict get $dw hi_fail] 0]
    if {![dict get $fin empty]} {
        lappend edges del $best [dict get $fin del_fail] adv $best [dict get $fin adv_fail]
    }
    set v [dict create]
    foreach {e du su} $edges {
        if {$du eq "" || $su eq ""} continue
        set key [list $T $du $su]
        if {[dict exists $::CACHE $tag $key]} { dict set v $e [verdict_line [dict get $::CACHE $tag $key]] }
    }
    dict set r verdicts $v
    # where a flop failure (launch, capture) is the first beyond an edge, the chain's own first failure
    # further out (up to FLOP_BEYOND steps): how far the flop sets the edge inside the chain's own
    set own [dict create]
    foreach {e du su} $edges {
        if {$du eq "" || $su eq ""} continue
        set x [dict get $::CACHE $tag [list $T $du $su]]
        if {[dict get $x pass] || [lindex [lindex [dict get $x fails] 0] 1] ni {launch capture}} continue
        set dir [expr {$e in {lo adv} ? -1 : 1}]
        for {set k 1} {$k <= $::FLOP_BEYOND} {incr k} {
            set d2 [expr {$e in {lo hi} ? $du + $dir * $k : $du}]
            set s2 [expr {$e in {del adv} ? $su + $dir * $k : $su}]
            if {$d2 <= 0 || $d2 >= 100 || abs([skew_of $s2]) >= $T / 2 - 2 * [p SLEW]} break
            set y [ask [pt $tag $T $d2 $s2]]
            if {![dict get $y pass] && [lindex [lindex [dict get $y fails] 0] 1] ni {launch capture}} {
                dict set own $e [list $d2 $s2 [verdict_line $y]]
                break
            }
        }
        if {![dict exists $own $e]} { dict set own $e [list "" "" "no failure of the chain's own within $::FLOP_BEYOND steps"] }
    }
    dict set r own $own
    dict set r skew_tried [dict map {u w} $sw {expr {[dict get $w empty] ? "empty" : [dict get $w tol]}}]
    return [list done $r]
}

# the frequency-limit scan of one (ideal-launch) chain: the grid upwards, then bisection
proc limit_duty {tag T} {
    foreach u $::LIMIT_DUTY { if {[passes $tag $T $u 0]} { return $u } }
    return ""
}
proc family_limit {tag} {
    set grid [dict create]
    set ok ""; set bad ""
    foreach f $::LIMIT_F {
        set u [limit_duty $tag [expr {1.0 / $f}]]
        dict set grid $f $u
        if {$u eq ""} { set bad $f; break }
        set ok $f
    }
    if {$ok ne "" && $bad ne ""} {
        while {$bad - $ok > $::LIMIT_RES * 1.01} {
            set f [expr {round(($ok + $bad) / 2 / 1e6) * 1e6}]
            set u [limit_duty $tag [expr {1.0 / $f}]]
            dict set grid $f $u
            if {$u eq ""} { set bad $f } else { set ok $f }
        }
    }
    return [list done [dict create fmax $ok ffail $bad grid $grid]]
}
# the flop alone: the highest frequency of the same grid (then bisection) at which it works
proc flop_fmax {corner} {
    set grid [dict create]
    set ok ""; set bad ""
    foreach f $::LIMIT_F {
        lassign [flop_point $corner [expr {1.0 / $f}]] pass why
        dict set grid $f $pass
        if {!$pass} { set bad $f; break }
        set ok $f
    }
    if {$ok ne "" && $bad ne ""} {
        while {$bad - $ok > $::LIMIT_RES * 1.01} {
            set f [expr {round(($ok + $bad) / 2 / 1e6) * 1e6}]
            lassign [flop_point $corner [expr {1.0 / $f}]] pass why
            dict set grid $f $pass
            if {$pass} { set ok $f } else { set bad $f }
        }
    }
    puts [format "== %s: dfbbp_1 alone works up to %s GHz (fails at %s GHz), clock high %.0f %%" $corner \
        [expr {$ok eq "" ? "-" : [format %.2f [expr {$ok / 1e9}]]}] [expr {$bad eq "" ? "-" : [format %.2f [expr {$bad / 1e9}]]}] [expr {[p FLOPH] * 100}]]
    dict create fmax $ok ffail $bad grid $grid
}

# one point with a special sequence (the loss-of-one table)
proc family_one {tag T du bits one {su 0}} {
    set r [yield [list ask [dict create tag $tag T $T du $du su $su bits $bits one $one]]]
    return [list done $r]
}

# ------------------------------------------------------------------ the loss of a 'one'
# The degraded condition is a duty cycle just too short, at the test frequency and zero skew, with the
# sequence SEQ, both chains under the same clock:
#   dom  both at the Domino chain's first failing duty below its window
#   ilp  both at the ILP chain's first failing duty below its window
# The bit tabulated is the bit of the earliest failure of the chain whose edge sets the duty (its first
# 1 if it did not fail); for that bit every stage's output peak, pulse width and DYN minimum, both chains.
proc loss_table {r n} {
    set m [dict get $r m]
    if {![dict size $m]} { return {} }
    set rows {}
    for {set k 1} {$k <= 10} {incr k} {
        set x [dict get $m $k $n]
        lappend rows [list $k [dict get $x e] [dict get $x peak] [dict get $x width] [dict get $x dmin]]
    }
    return $rows
}
proc loss_runs {corner out} {
    lassign [dict get $::CORNERS $corner] vdd
    set T [expr {1.0 / [dict get $::FREQ test]}]
    set loss [dict create]
    foreach cond {dom ilp} {
        set dw [dict get $out freq test $cond duty]
        if {[dict get $dw empty]} continue
        set du [dict get $dw lo_fail]
        puts "== $corner: loss of a one, both chains at [pct $du] % ($cond's first failing duty)"
        set res [lockstep $corner [dict create dom [list family_one dom $T $du $::SEQ $vdd] ilp [list family_one ilp $T $du $::SEQ $vdd]]]
        set r [dict get $res $cond]
        if {[llength [dict get $r fails]]} {
            set n [lindex [lindex [dict get $r fails] 0] 3]
            set n [expr {$n - $::WARMUP}]
        } else { set n [lsearch $::SEQ 1] }
        dict set loss $cond [dict create du $du bit $n]
        foreach fam {dom ilp} {
            set x [dict get $res $fam]
            dict set loss $cond $fam [dict create verdict [verdict_line $x] rows [loss_table $x $n]]
        }
    }
    return $loss
}

# ------------------------------------------------------------------ rechecks of the points
# At the test frequency each family's best-duty point and both sides of every edge run again another way
# (on the chain of tag <fam>SUFFIX, SUFFIX "" for the sweep's own), against the sweep's own runs: the largest change of any stage's 50 %
# rising crossing and of any output peak at the best-duty point, over every stage and bit, and the edge points
# whose verdict changed (LABELS: how the sweep and the recheck ran, for those lines).
proc acc_points {tag T pts} {
    set out {}
    foreach q $pts {
        lassign $q du su
        lappend out [yield [list ask [dict create tag $tag T $T du $du su $su]]]
    }
    return [list done $out]
}
proc recheck {corner out suffix labels} {
    set T [expr {1.0 / [dict get $::FREQ test]}]
    set jobs [dict create]; set want [dict create]
    foreach fam {dom ilp} {
        set x [dict get $out freq test $fam]
        if {[dict get $x duty empty] || [dict get $x skew empty]} continue
        set dw [dict get $x duty]; set sw [dict get $x skew]; set b [dict get $sw du]
        set pts [list [list $b 0]]
        foreach {du su} [list [dict get $dw lo] 0 [dict get $dw lo_fail] 0 [dict get $dw hi] 0 [dict get $dw hi_fail] 0 \
                $b [dict get $sw del] $b [dict get $sw del_fail] $b [dict get $sw adv] $b [dict get $sw adv_fail]] {
            if {$su ne "" && $du ne ""} { lappend pts [list $du $su] }
        }
        dict set jobs $fam$suffix [list acc_points $fam$suffix $T $pts]
        dict set want $fam $pts
    }
    if {![dict size $jobs]} { return {} }
    set res [lockstep $corner $jobs]
    lassign $labels la lb
    set acc [dict create]
    dict for {fam pts} $want {
        set rl [dict get $res $fam$suffix]
        set changed {}
        foreach q $pts r $rl {
            set ref [dict get $::CACHE $fam [list $T {*}$q]]
            if {[dict get $ref pass] != [dict get $r pass]} {
                lappend changed [format "D %s %% s %+.1f ps: %s %s, %s %s" [pct [lindex $q 0]] \
                    [expr {[skew_of [lindex $q 1]] * 1e12}] [short $ref] $la [short $r] $lb]
            }
        }
        lassign [wave_diff [dict get [dict get $::CACHE $fam [list $T {*}[lindex $pts 0]]] m] [dict get [lindex $rl 0] m]] dt dv
        dict set acc $fam [dict create dt $dt dv $dv edges [expr {[llength $pts] - 1}] changed $changed]
    }
    return $acc
}
# the largest change of a 50 % rising crossing and of a peak between two runs' measurements (judge's m)
proc wave_diff {a b} {
    if {![dict size $a] || ![dict size $b]} { return {"" ""} }
    set dt 0; set dv 0
    dict for {k bits} $a {
        dict for {n x} $bits {
            set y [dict get $b $k $n]
            if {[dict get $x up] ne "" && [dict get $y up] ne ""} { set dt [expr {max($dt, abs([dict get $x up] - [dict get $y up]))}] }
            set dv [expr {max($dv, abs([dict get $x peak] - [dict get $y peak]))}]
        }
    }
    list $dt $dv
}
# the time step: again with a step of ACC_TSTEP
set ACC_TSTEP 5e-12
proc accuracy_check {corner out} {
    puts "== $corner: time-step check, tran step [fmt_ps $::ACC_TSTEP] ps against [fmt_ps [p TSTEP]] ps"
    set keep [p TSTEP]
    dict set ::P TSTEP $::ACC_TSTEP
    try {
        return [recheck $corner $out "" [list "with [fmt_ps $keep] ps" "with [fmt_ps $::ACC_TSTEP] ps"]]
    } finally { dict set ::P TSTEP $keep }
}
# the block source: each chain alone (the other chain and the decaps cut out, blocks/chains/describe.tcl) against
# the whole block, the other chain idle beside it and its gates on the clock wires
proc cut_check {corner out} {
    puts "== $corner: the chains alone against the whole block"
    recheck $corner $out w {alone {in the whole block}}
}

# ------------------------------------------------------------------ sweep
proc sweep {corner dir} {
    set t0 [clock milliseconds]
    file mkdir $dir
    # the chains with their launch/capture (dfbbp_1 by default) for the windows, the same chains with the
    # ideal launch/capture for the frequency limit, and the flop alone
    set chains {}
    foreach fam {dom ilp} { lappend chains [chain_spec $fam $fam {}] }
    set lm [launch_mode]
    # (a block's description gives its chains without their flops for the ideal launch: variant ideal)
    set ideal [expr {$lm eq "dfbbp"}]
    if {$ideal} { foreach fam {dom ilp} { lappend chains [chain_spec $fam ${fam}i {} ideal] } }
    # the cut check's chains (a block's whole, tag <fam>w)
    if {[pipe_source] eq "block"} { foreach fam {dom ilp} { lappend chains [chain_spec $fam ${fam}w {} "" whole] } }
    write_deck $dir $corner $chains
    write_flop_deck $dir $corner
    ng_open $dir
    set ::CACHE [dict create]; set ::NRUN 0
    set out [dict create corner $corner cells [dict map {t c} $::CHAINS {dict get $c cells}]]
    set lim [expr {$ideal ? {dom domi ilp ilpi} : {dom dom ilp ilp}}]
    dict set out flop [flop_fmax $corner]
    if {$lm eq "dfbbp"} {
        dict set out calibration [calibrate $corner [expr {1.0 / [dict get $::FREQ low]}] [expr {1.0 / [dict get $::FREQ test]}]]
    }
    dict set out conditions [conditions $corner]
    dict for {name f} $::FREQ {
        set T [expr {1.0 / $f}]
        puts "== $corner: windows at [expr {$f / 1e9}] GHz ($name)"
        set res [lockstep $corner [dict create dom [list family_search dom $T] ilp [list family_search ilp $T]]]
        dict set out freq $name $res
    }
    puts "== $corner: frequency limit of each chain ([dict get $::CHAINS [dict get $lim dom] launch] launch and capture)"
    set res [lockstep $corner [dict create [dict get $lim dom] [list family_limit [dict get $lim dom]] \
        [dict get $lim ilp] [list family_limit [dict get $lim ilp]]]]
    dict set out limit [dict create dom [dict get $res [dict get $lim dom]] ilp [dict get $res [dict get $lim ilp]] \
        launch [dict get $::CHAINS [dict get $lim dom] launch]]
    # the windows are kept (result.partial.tcl) before the last two phases, whose errors are recorded
    spit $dir/result.partial.tcl $out
    if {[catch {loss_runs $corner $out} x]} { puts "error: loss of a one: $x"; dict set out loss_error $x } else { dict set out loss $x }
    if {[catch {accuracy_check $corner $out} x]} { puts "error: time-step check: $x"; dict set out accuracy_error $x } else { dict set out accuracy $x }
    if {[pipe_source] eq "block"} {
        if {[catch {cut_check $corner $out} x]} { puts "error: cut check: $x"; dict set out cut_error $x } else { dict set out cut $x }
    }
    ng_close
    dict set out runs $::NRUN
    dict set out retries $::NRETRY
    dict set out seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    spit $dir/result.tcl $out
    puts "sweep $corner: $::NRUN runs in [dict get $out seconds] s"
}

# the chain's netlist source (PIPE_SOURCE) and launch/capture (PIPE_LAUNCH): the dfbbp_1 flops once
# dfbbp_1 is in cells/cells.list, else (or with PIPE_LAUNCH=ideal, the documented fallback) ideal ones
proc launch_mode {} {
    if {[info exists ::env(PIPE_LAUNCH)]} {
        if {$::env(PIPE_LAUNCH) ni {ideal dfbbp}} { error "PIPE_LAUNCH must be ideal or dfbbp" }
        return $::env(PIPE_LAUNCH)
    }
    set cl [file join $::ROOT cells cells.list]
    if {[file exists $cl] && [lsearch -exact [split [slurp $cl] \n] dfbbp_1] >= 0} { return dfbbp }
    return ideal
}
proc pipe_source {} { expr {[info exists ::env(PIPE_SOURCE)] ? $::env(PIPE_SOURCE) : "cells"} }
# VARIANT (block source): a variant of the description, "whole" (the chain in the whole block beside the other
# chain, for the measure of the cut); the ideal launch takes the description's variant "ideal" (the chain
# without its flops).  DESC: another description file than PIPE_BLOCK_<FAM> (a damaged block's).
proc chain_spec {fam tag subst {launch ""} {variant ""} {desc ""}} {
    set src [expr {$desc ne "" ? "block" : [pipe_source]}]
    if {$launch eq ""} { set launch [launch_mode] }
    set spec [dict create fam $fam tag $tag source $src celldir [file join $::BUILD cells] subst $subst launch $launch]
    if {$src eq "block"} {
        # PIPE_BLOCK_<FAM>: a Tcl dict file {file NETLIST subckt NAME portmap {...} dynmap {...}} (chain.tcl)
        if {$desc eq ""} {
            set v PIPE_BLOCK_[string toupper $fam]
            if {![info exists ::env($v)] || ![file exists $::env($v)]} { error "PIPE_SOURCE=block needs $v, the chain block's description" }
            set desc $::env($v)
        }
        if {![file exists $desc]} { error "no block description $desc" }
        # (comment lines starting with # are dropped)
        set d [join [lmap l [split [slurp $desc] \n] {expr {[string match "#*" [string trim $l]] ? [continue] : $l}}] \n]
        if {[catch {dict size $d}]} { error "$desc is not a Tcl dict" }
        if {$launch eq "ideal" && $variant eq ""} { set variant ideal }
        if {$variant ne ""} {
            if {![dict exists $d variants $variant]} { error "$desc has no variant '$variant'" }
            set d [dict merge $d [dict get $d variants $variant]]
        }
        set spec [dict merge $spec $d]
        if {[dict size $subst]} { error "a damaged cell cannot be substituted into a block netlist" }
    }
    return $spec
}

proc conditions {corner} {
    lassign [dict get $::CORNERS $corner] vdd temp
    dict create vdd $vdd temp $temp slew [p SLEW] tstep [p TSTEP] hi [p HI] lo [p LO] pre [p PRE] seq $::SEQ \
        du $::DU su $::SU source [pipe_source] \
        launch [launch_mode] tcq [p TCQ] warmup $::WARMUP ltcq [p LTCQ] capd [p CAPD] qread [p QREAD] cut [p CUT] \
        dhold [p DHOLD] floph [p FLOPH] margin [p MARGIN]
}

# ------------------------------------------------------------------ main
set BUILD [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $ROOT build]}]
set MODELS [expr {[info exists ::env(MODELS)] ? $::env(MODELS) : [file join $BUILD models]}]
source [file join $HERE report.tcl]
# (a driver may source this file for its procedures only)
if {[info exists ::SWEEP_NOMAIN]} return
set args [lassign $argv mode]
set usage "usage: sweep.tcl sweep CORNER OUTDIR | report OUT.md DIR... | confirm CORNER OUTDIR REPORT | case ?-damaged? CASEFILE OUTDIR REPORT"
proc check_corner {c} {
    if {![dict exists $::CORNERS $c]} { die "unknown corner '$c' (know [dict keys $::CORNERS])" }
    if {![file exists $::MODELS/$c.spice]} { die "no models $::MODELS/$c.spice (make models)" }
    if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH" }
}
switch -- $mode {
    sweep {
        if {[llength $args] != 2} { die $usage }
        check_corner [lindex $args 0]
        if {[catch {sweep {*}$args} msg]} { die $msg }
    }
    report  { if {[llength $args] < 2} { die $usage }; if {[catch {report {*}$args} msg]} { die $msg } }
    confirm {
        if {[llength $args] != 3} { die $usage }
        check_corner [lindex $args 0]
        if {[catch {confirm {*}$args} msg]} { die $msg }
        exit $msg
    }
    case {
        # -damaged: a case whose stated expectation is false (a damaged input): exit 1 when the harness
        # rejects it (its expectation not met), 0 when it is accepted, and 0 on an error too, so that a
        # broken run never counts as a rejection (tests/record.sh --expect-fail)
        set dmg [expr {[lindex $args 0] eq "-damaged"}]
        if {$dmg} { set args [lrange $args 1 end] }
        if {[llength $args] != 3} { die $usage }
        if {[catch {run_case {*}$args} msg]} {
            if {$dmg} { puts "error (counted as accepted): $msg"; exit 0 }
            die $msg
        }
        exit $msg
    }
    default { die $usage }
}
