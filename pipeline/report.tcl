# reports/robustness.md from the sweep's results, and the checks of `make test` that read it back.
# Sourced by pipeline/sweep.tcl.
set PAPER {
    dom {lo 53 hi 61 skew 25 pct 10}
    ilp {lo 52 hi 76 skew 56 pct 22}
}
set FAMNAME {dom Domino ilp ILP}

proc ghz {T} { format %.2f [expr {1e-9 / $T}] }
proc ovl {u T} { format %+.0f [expr {($u * $::DU - 0.5) * $T * 1e12}] }
proc fam {f} { dict get $::FAMNAME $f }

proc load_result {dir} {
    set f [file join $dir result.tcl]
    if {![file exists $f]} { error "no sweep result $f (make sweep)" }
    slurp $f
}

# ------------------------------------------------------------------ report
proc report {out args} {
    set R [dict create]
    foreach d $args { set r [load_result $d]; dict set R [dict get $r corner] $r }
    set corners [dict keys $R]
    set c0 [dict get $R [lindex $corners 0] conditions]
    set L {}
    lappend L "# Robustness of the two-phase Domino and ILP nanopipelines" ""
    lappend L "Written by \`make sweep\` (pipeline/sweep.tcl) from its own run: every figure below is measured in that run." \
        "Do not edit by hand. \`make test\` re-simulates both sides of every edge in the last table." ""
    set tot 0
    set runs {}
    dict for {c r} $R {
        set rt [expr {[dict exists $r retries] ? [dict get $r retries] : 0}]
        lappend runs "$c: [dict get $r runs] simulated points in [format %.0f [dict get $r seconds]] s[expr {$rt ? ", $rt tran(s) hung or stopped and were rerun with half the step in a fresh session" : ""}]"
        set tot [expr {max($tot, [dict get $r seconds])}]
    }
    lappend L "Run time: one ngspice session per corner, run in parallel: [join $runs {; }] (wall time of the sweep about [format %.0f [expr {$tot / 60.0}]] min)." ""
    # ---- conditions
    lappend L "## Conditions" ""
    lappend L "| item | value |" "|---|---|"
    dict for {c r} $R {
        set k [dict get $r conditions]
        lappend L "| corner $c | [dict get $k vdd] V, [dict get $k temp] C, sky130A models ($c section, trimmed by char/models.tcl) |"
    }
    lappend L "| chains | ten stages S C S C S C S C S C; odd stages on CLK1, even on CLK2; Domino S = dom_buf_1, C = dom_ao21_1; ILP S = ilp_inv_1, C = ilp_aoi21_1 |" \
        "| complex stages | data on A1 (the top nfet of the A1-over-A2 series stack: the series, worst path), A2 tied high and B1 tied low by one conb_1 per chain |" \
        "| load | each S stage drives the next C stage and the A input of a dummy inv_1 (fan-out 2); each C stage drives only the next S stage; stage 10 drives [expr {[dict get $c0 launch] eq "dfbbp" ? "the capture flop's D" : "an inv_1 input standing for the capture flop's D"}] |" \
        "| netlist | [netlist_text $R] |" \
        "| launch / capture | [launch_text $R] |" \
        "| clocks | ideal PULSE sources, linear edges of [fmt_ps [dict get $c0 slew]] ps (0-100 %); duty cycle and skew at the 50 % crossings; skew moves CLK2 (+ delayed, - advanced) |" \
        "| data | [dict get $c0 warmup] warm-up zeros (simulated from the DC operating point, not judged), then the [llength [dict get $c0 seq]] judged bits: groups of consecutive ones and zeros, then [expr {[llength [dict get $c0 seq]] - [llength $::GROUPS]}] bits of PRBS7 (x^7+x^6+1, shifted in from the seed 0110011): [join [dict get $c0 seq] {}] |" \
        "| pass | the captured sequence equals the launched one, and in every stage's evaluation of every bit a 1 peaks at >= [dict get $c0 hi] x VDD and a 0 stays <= [dict get $c0 lo] x VDD (ILP stages invert: odd stages carry the inverse bit) |" \
        "| classes | precharge: DYN < [dict get $c0 pre] x VDD or the output still > LO x VDD when the stage's clock rose; sliding: a stage evaluated data meant for the next phase (Domino: a false 1 rising after the previous stage began the next bit and passed it a 1; ILP: a 1 cut short by the next bit during the overlap so the next stage missed it); evaluation: a 1 too weak or late, a 0 that rose for another reason, or stage 10 not settled at the capture edge; launch: stage 1's input off its bit by more than LO x VDD when CLK1 rose, or while CLK1 was high a 0 above LO x VDD or a 1 below VDD/2 (the launch flop moved during stage 1's evaluation; a 1 may dip while stage 1 discharges, through the gate-drain capacitance); capture: the capture flop took the wrong bit although stage 10 carried the right one. The named stage is where the earliest failing bit first fails (bit order, then stage order) |" \
        "| resolution | duty [format %.1f [expr {[dict get $c0 du] * 100}]] %, skew [fmt_ps [dict get $c0 su]] ps: each edge is a passing point and a failing point one step apart (coarse 5 % duty grid, then bisection; skew by doubling steps from 0, then bisection) |" \
        "| best duty | the duty with the largest symmetric skew tolerance min(delayed, advanced): from the duty window's centre in 2 % then 1 % steps, skew edges to 10 ps during that search, then to the stated resolution at the best duty (table \"Best-duty search\") |" \
        "| simulator | ngspice [ngver], KLU, tran step [fmt_ps [dict get $c0 tstep]] ps with truncation-error control; [acc_text $R] |" ""
    # ---- main table
    set Tt [dict get $::FREQ test]
    lappend L "## Windows at the test frequency, [format %.2f [expr {$Tt / 1e9}]] GHz" ""
    lappend L [freq_why $R]
    lappend L "" {*}[window_table $R test 1]
    lappend L "" [flop_notes $R test]
    # ---- lower frequency
    set Tl [dict get $::FREQ low]
    lappend L "" "## Windows at the lower frequency, [format %.2f [expr {$Tl / 1e9}]] GHz" ""
    lappend L {*}[window_table $R low 0]
    lappend L "" [flop_notes $R low]
    lappend L "" "### Does Domino's overlap window grow as the clock slows?" "" \
        "Overlap = (duty - 50 %) x period: the time both phases are high. The paper claims Domino's minimum and maximum overlap do not change with the frequency, so its skew window does not grow as the clock slows, while ILP's does." "" \
        "| family | corner | f (GHz) | overlap min..max (ps) | overlap window (ps) | skew tolerance (ps) |" "|---|---|---|---|---|---|"
    foreach f {dom ilp} {
        dict for {c r} $R {
            foreach n {test low} {
                set x [dict get $r freq $n $f]; set T [dict get $x T]; set dw [dict get $x duty]
                if {[dict get $dw empty]} { lappend L "| [fam $f] | $c | [ghz $T] | none | - | - |"; continue }
                set w [format %.0f [expr {([dict get $dw hi] - [dict get $dw lo]) * $::DU * $T * 1e12}]]
                lappend L "| [fam $f] | $c | [ghz $T] | [ovl [dict get $dw lo] $T]..[ovl [dict get $dw hi] $T] | $w | [skew_tol $x] |"
            }
        }
    }
    lappend L "" [claim $R]
    # ---- frequency limit
    set lm [dict get [lindex [dict values $R] 0] limit launch]
    lappend L "" "## Frequency limit of each chain" "" \
        "Each chain's highest clock frequency at 50 % duty or more: a frequency passes when any duty of [join [lmap u $::LIMIT_DUTY {pct $u}] {, }] % (tried in that order) passes at zero skew; the grid [join [lmap f $::LIMIT_F {format %.2f [expr {$f / 1e9}]}] {, }] GHz upwards until a failure, then bisection to [format %.0f [expr {$::LIMIT_RES / 1e6}]] MHz. Launch and capture: [expr {$lm eq "ideal" ? "ideal (the chain's own limit: the dfbbp_1 alone stops working at a lower frequency, below)" : $lm}]." "" \
        "| chain | corner | highest passing f (GHz) | lowest failing f (GHz) | duty that passed at the highest f (%) | scan: f (GHz) = first passing duty (%) or fail |" "|---|---|---|---|---|---|"
    foreach f {dom ilp} {
        dict for {c r} $R {
            set x [dict get $r limit $f]
            set g [dict get $x grid]
            set fm [dict get $x fmax]; set ff [dict get $x ffail]
            set scan [lmap k [lsort -real [dict keys $g]] {format "%.2f = %s" [expr {$k / 1e9}] [expr {[dict get $g $k] eq "" ? "fail" : [pct [dict get $g $k]]}]}]
            lappend L "| [fam $f] | $c | [expr {$fm eq "" ? "below the grid" : [format %.2f [expr {$fm / 1e9}]]}] | [expr {$ff eq "" ? "above the grid" : [format %.2f [expr {$ff / 1e9}]]}] | [expr {$fm eq "" ? "-" : [pct [dict get $g $fm]]}] | [join $scan {; }] |"
        }
    }
    lappend L "" "The launch/capture flop alone (dfbbp_1 RC netlist, Q into 2 fF, its clock high [format %.0f [expr {[dict get $c0 floph] * 100}]] % of the period as in the chains, D changing [fmt_ps [dict get $c0 dhold]] ps after each edge; it works at a frequency when Q holds every captured bit within [format %.0f [expr {$::FLOPTOL * 100}]] % of VDD at the next edge, and a bit captured twice stays there throughout: a slave that closes undecided lets Q creep off its rail):" "" \
        "| corner | highest working f (GHz) | lowest failing f (GHz) |" "|---|---|---|"
    dict for {c r} $R {
        set x [dict get $r flop]
        lappend L "| $c | [expr {[dict get $x fmax] eq "" ? "below the grid" : [format %.2f [expr {[dict get $x fmax] / 1e9}]]}] | [expr {[dict get $x ffail] eq "" ? "above the grid" : [format %.2f [expr {[dict get $x ffail] / 1e9}]]}] |"
    }
    lappend L "" "Coarse duty grid of the windows' search (zero skew, [launch_short $R] launch and capture): P = passes, . = fails." ""
    set hdr "| family | corner | f (GHz) |"; set sep "|---|---|---|"
    set us [lsort -integer -unique [concat {*}[lmap {c r} $R {concat {*}[lmap n {test low} {concat {*}[lmap f {dom ilp} {dict keys [dict get $r freq $n $f duty grid]}]}]}]]]
    foreach u $us { append hdr " [pct $u] |"; append sep "---|" }
    lappend L $hdr $sep
    foreach f {dom ilp} {
        dict for {c r} $R {
            foreach n {low test} {
                set g [dict get $r freq $n $f duty grid]
                set line "| [fam $f] | $c | [format %.2f [expr {[dict get $::FREQ $n] / 1e9}]] |"
                foreach u $us { append line " [expr {[dict exists $g $u] ? ([dict get $g $u] ? "P" : ".") : " "}] |" }
                lappend L $line
            }
        }
    }
    # ---- loss of a one
    lappend L "" "## Stage-by-stage loss of a 'one'" "" \
        "Degraded condition: a duty cycle just too short (too little overlap), at the test frequency and zero skew, the same clock for both chains: (a) the Domino chain's first failing duty below its window, (b) the ILP chain's. The bit shown is the bit of the earliest failure of the chain whose edge sets the duty. Per stage: the value the stage must carry for that bit (ILP stages invert), the output's peak during that evaluation, its pulse width above VDD/2, and the lowest voltage of the stage's dynamic node during that evaluation (a Domino 1 and an ILP 0 need DYN discharged; an ILP 1 needs DYN kept high)."
    dict for {c r} $R {
        if {[dict exists $r loss_error]} { lappend L "" "ERROR in this run ($c): [dict get $r loss_error]" }
        if {![dict exists $r loss]} continue
        foreach cond {dom ilp} tag {a b} {
            if {![dict exists $r loss $cond]} continue
            set x [dict get $r loss $cond]
            lappend L "" "### $c ($tag): both chains at duty [pct [dict get $x du]] % ([fam $cond]'s first failing duty), bit [dict get $x bit] of the sequence" "" \
                "| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |" \
                "|---|---|---|---|---|---|---|---|---|"
            if {![llength [dict get $x dom rows]] || ![llength [dict get $x ilp rows]]} {
                lappend L "| (no simulation: see the verdicts) | | | | | | | | |"
            }
            foreach a [dict get $x dom rows] b [dict get $x ilp rows] {
                if {$a eq "" || $b eq ""} break
                lassign $a k ea pa wa da; lassign $b - eb pb wb db
                lappend L [format "| %d | %d | %.2f | %.0f | %.2f | %d | %.2f | %.0f | %.2f |" $k $ea $pa [expr {$wa * 1e12}] $da $eb $pb [expr {$wb * 1e12}] $db]
            }
            lappend L "" "Domino: [string map {| /} [dict get $x dom verdict]]. ILP: [string map {| /} [dict get $x ilp verdict]]."
        }
    }
    # ---- best-duty search
    lappend L "" "## Best-duty search" "" "Symmetric skew tolerance min(delayed, advanced) at each duty tried (skew edges to 10 ps during the search; the chosen duty's window is then refined)." "" \
        "| family | corner | f (GHz) | duty % : tolerance ps |" "|---|---|---|---|"
    foreach f {dom ilp} {
        dict for {c r} $R {
            foreach n {test low} {
                set x [dict get $r freq $n $f]
                if {![dict exists $x skew_tried]} continue
                set l {}
                foreach u [lsort -integer [dict keys [dict get $x skew_tried]]] {
                    set v [dict get $x skew_tried $u]
                    lappend l "[pct $u]: [expr {$v eq "empty" ? "fails at zero skew" : [ps $v]}]"
                }
                lappend L "| [fam $f] | $c | [ghz [dict get $x T]] | [join $l {; }] |"
            }
        }
    }
    # ---- paper
    lappend L "" "## The paper's 0.13 um figures, for comparison only" "" \
        "UMC 0.13 um, 1.2 V, 4 GHz (Table I of the paper): not our process, frequency or cells; printed beside ours only to compare the qualitative ordering." "" \
        "| family | min duty % | max duty % | skew | % of period |" "|---|---|---|---|---|"
    foreach f {dom ilp} {
        set p [dict get $::PAPER $f]
        lappend L "| [fam $f] (paper, for comparison only) | [dict get $p lo] | [dict get $p hi] | +/-[dict get $p skew] ps | [dict get $p pct] % |"
    }
    # ---- flop clocks
    if {[dict get $c0 launch] eq "dfbbp"} { lappend L "" {*}[flop_table $R] }
    # ---- edges
    lappend L "" "## Edges (read back by make test)" "" \
        "Each edge: the last passing and the first failing point, one resolution step apart, and the verdict of the failing one." "" \
        "| corner | f (GHz) | family | edge | passes | fails | at | verdict beyond the edge |" "|---|---|---|---|---|---|---|---|"
    dict for {c r} $R {
        foreach n {test low} {
            foreach f {dom ilp} {
                set x [dict get $r freq $n $f]; set T [dict get $x T]; set dw [dict get $x duty]
                if {[dict get $dw empty]} { lappend L "| $c | [ghz $T] | $f | duty window | none | - | skew 0 | - |"; continue }
                set v [dict get $x verdicts]
                foreach {e name} {lo "duty min" hi "duty max"} {
                    lappend L "| $c | [ghz $T] | $f | $name | [pct [dict get $dw $e]] % | [fail_pct [dict get $dw ${e}_fail]] | skew 0 | [vd $v $e] |"
                }
                set sw [dict get $x skew]
                if {[dict get $sw empty]} continue
                foreach {e name} {del "skew delayed" adv "skew advanced"} {
                    lappend L "| $c | [ghz $T] | $f | $name | [format %+.1f [expr {[skew_of [dict get $sw $e]] * 1e12}]] ps | [fail_ps [dict get $sw ${e}_fail]] | duty [pct [dict get $sw du]] % | [vd $v $e] |"
                }
            }
        }
    }
    spit $out [join $L \n]\n
    puts "wrote $out"
}
proc fail_pct {u} { expr {$u eq "" ? "beyond the grid" : "[pct $u] %"} }
proc fail_ps {u} { expr {$u eq "" ? "beyond the limit" : [format "%+.1f ps" [expr {[skew_of $u] * 1e12}]]} }
proc vd {v e} { expr {[dict exists $v $e] ? [string map {| /} [dict get $v $e]] : "-"} }
proc skew_tol {x} {
    if {![dict exists $x skew] || [dict get $x skew empty]} { return "-" }
    format "+/-%s" [ps [dict get $x skew tol]]
}

proc window_table {R n paper} {
    set L {}
    set h "| family | corner | duty min..max (%) | best duty (%) | skew window at best duty (ps) | skew tolerance | % of period | beyond min duty | beyond max duty |"
    if {$paper} { set h "$h paper 0.13 um, 4 GHz (for comparison only) |" }
    lappend L $h "|[string repeat ---| [expr {9 + $paper}]]"
    foreach f {dom ilp} {
        dict for {c r} $R {
            set x [dict get $r freq $n $f]; set T [dict get $x T]; set dw [dict get $x duty]
            set pp [dict get $::PAPER $f]
            set pap [expr {$paper ? " [dict get $pp lo]-[dict get $pp hi] %, +/-[dict get $pp skew] ps ([dict get $pp pct] %) |" : ""}]
            if {[dict get $dw empty]} { lappend L "| [fam $f] | $c | none | - | - | - | - | - | - |$pap"; continue }
            set sw [dict get $x skew]; set v [dict get $x verdicts]
            if {[dict get $sw empty]} {
                set win "-"; set tol "-"; set tp "-"
            } else {
                set win "[format %+.1f [expr {[skew_of [dict get $sw adv]] * 1e12}]] .. [format %+.1f [expr {[skew_of [dict get $sw del]] * 1e12}]]"
                set tol "+/-[ps [dict get $sw tol]] ps"
                set tp [format "%.1f %%" [expr {[skew_of [dict get $sw tol]] / $T * 100}]]
            }
            lappend L "| [fam $f] | $c | [pct [dict get $dw lo]]..[pct [dict get $dw hi]] | [pct [dict get $sw du]] | $win | $tol | $tp | [cls $v lo] | [cls $v hi] |$pap"
            if {[llength [dict get $dw gaps]]} { lappend L "| | | note: the coarse grid failed inside the window at [join [lmap u [dict get $dw gaps] {pct $u}] {, }] % | | | | | | |" }
        }
    }
    return $L
}
# the edges whose first failing point beyond is a flop's (launch, capture), with the chain's own failure
proc flop_notes {R n} {
    set l {}
    dict for {c r} $R {
        foreach f {dom ilp} {
            set x [dict get $r freq $n $f]
            if {![dict exists $x own]} continue
            dict for {e o} [dict get $x own] {
                lassign $o du su v
                set name [dict get {lo "minimum duty" hi "maximum duty" del "delayed skew" adv "advanced skew"} $e]
                set where [expr {$du eq "" ? "" : [format " at %s %% and %+.0f ps" [pct $du] [expr {[skew_of $su] * 1e12}]]}]
                lappend l "[fam $f] $c, $name: [cls [dict get $x verdicts] $e] one step beyond the edge; the chain's own first failure$where: [string map {| /} $v]"
            }
        }
    }
    if {![llength $l]} { return "Flops and edges: beyond every edge above, the first failing point is the chain's own failure (no launch or capture class): the dfbbp_1 launch and capture set no edge." }
    return "Flops and edges: at these edges the first failing point is the flop's, and the chain's own failure comes further out (the edge stated is the flop-limited one): [join $l {; }]."
}
# class and first stage of a verdict line
proc cls {v e} {
    if {![dict exists $v $e]} { return - }
    if {[regexp {^FAIL (\S+) at stage (\S+)} [dict get $v $e] -> c s]} { return "$c, stage $s" }
    return [dict get $v $e]
}

proc npass {g} { set n 0; dict for {u p} $g { incr n $p }; return $n }
proc launch_short {R} { dict get [lindex [dict values $R] 0] conditions launch }
# why the test frequency: measured, not assumed; the statement is checked against this run
proc freq_why {R} {
    set ft [dict get $::FREQ test]
    set ok 1; set notes {}
    set fl {}; set lims {}
    dict for {c r} $R {
        foreach f {dom ilp} {
            set np [npass [dict get $r freq test $f duty grid]]
            if {$np < $::FREQ_MIN_PASS} { set ok 0; lappend notes "[fam $f] $c passes only $np coarse duty points" }
            set fm [dict get $r limit $f fmax]
            lappend lims "[fam $f] $c [expr {$fm eq "" ? "-" : [format %.2f [expr {$fm / 1e9}]]}]"
            if {$fm eq "" || $fm < $ft} { set ok 0; lappend notes "[fam $f] $c fails at the test frequency in the limit scan" }
        }
        set x [dict get $r flop fmax]
        lappend fl "$c [expr {$x eq "" ? "-" : [format %.2f [expr {$x / 1e9}]]}]"
        if {[launch_short $R] eq "dfbbp" && ($x eq "" || $x < $ft)} { set ok 0; lappend notes "the dfbbp_1 alone fails at the test frequency at $c" }
    }
    set s [format "Why %.2f GHz: the launch and capture dfbbp_1 must work there at both corners, and alone they work up to (GHz) %s (Q within 10 %% of its rail at the next edge, and flat while a bit repeats); the chains themselves go faster (their limits, below, in GHz: %s), and at %.2f GHz each family still passes at least %d points of the coarse duty grid at every corner, so both windows are measured whole. The paper's 4 GHz is out of reach of these cells in this process." \
        [expr {$ft / 1e9}] [join $fl {, }] [join $lims {, }] [expr {$ft / 1e9}] $::FREQ_MIN_PASS]
    if {!$ok} { set s "NOTE: this run does not support the choice of the test frequency ([join $notes {; }]): revisit FREQ in pipeline/sweep.tcl." }
    return $s
}

proc claim {R} {
    set out {}
    dict for {c r} $R {
        foreach f {dom ilp} {
            set a [dict get $r freq test $f]; set b [dict get $r freq low $f]
            if {[dict get $a duty empty] || [dict get $b duty empty] || [dict get $a skew empty] || [dict get $b skew empty]} {
                lappend out "[fam $f] $c: a window is empty, no comparison"; continue
            }
            set ta [expr {[skew_of [dict get $a skew tol]] * 1e12}]; set tb [expr {[skew_of [dict get $b skew tol]] * 1e12}]
            set wa [expr {([dict get $a duty hi] - [dict get $a duty lo]) * $::DU * [dict get $a T] * 1e12}]
            set wb [expr {([dict get $b duty hi] - [dict get $b duty lo]) * $::DU * [dict get $b T] * 1e12}]
            lappend out [format "%s %s: halving the frequency changes the overlap window from %.0f to %.0f ps (x%.2f) and the skew tolerance from +/-%.1f to +/-%.1f ps (x%.2f)" \
                [fam $f] $c $wa $wb [expr {$wb / $wa}] $ta $tb [expr {$tb / $ta}]]
        }
    }
    return "Measured: [join $out {; }]."
}

# ------------------------------------------------------------------ reading the report back
# rows of the edge table: list of dicts {corner f fam edge pass fail at}
proc read_edges {file} {
    if {![file exists $file]} { error "no report $file (make sweep)" }
    set rows {}
    set in 0
    foreach line [split [slurp $file] \n] {
        if {[string match "## Edges*" $line]} { set in 1; continue }
        if {!$in || ![string match "| *" $line]} continue
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        lassign $c corner f fam edge pass fail at
        if {$corner eq "corner" || [string match -* $corner]} continue
        lappend rows [dict create corner $corner f $f fam $fam edge $edge pass $pass fail $fail at $at]
    }
    if {![llength $rows]} { error "$file has no edge table" }
    return $rows
}
proc num {s} {
    if {![regexp {^([+-]?[0-9.]+)\s*(%|ps)$} $s -> v u]} { return "" }
    return $v
}
proc du_of {s} { expr {int(round([num $s] / 100.0 / $::DU))} }
proc su_of {s} { expr {int(round([num $s] * 1e-12 / $::SU))} }

# the points of one edge row: {du su expect}
proc edge_points {row} {
    set T [expr {1e-9 / [dict get $row f]}]
    set e [dict get $row edge]
    set pts {}
    switch -glob -- $e {
        "duty window" { return {} }
        "duty *" {
            lappend pts [list [du_of [dict get $row pass]] 0 pass]
            if {[num [dict get $row fail]] ne ""} { lappend pts [list [du_of [dict get $row fail]] 0 fail] }
        }
        "skew *" {
            regexp {duty ([0-9.]+) %} [dict get $row at] -> d
            set du [du_of "$d %"]
            lappend pts [list $du [su_of [dict get $row pass]] pass]
            if {[num [dict get $row fail]] ne ""} { lappend pts [list $du [su_of [dict get $row fail]] fail] }
        }
        default { error "unknown edge '$e' in the report" }
    }
    return $pts
}

# a coroutine job: ask each point in turn, collect the judgements
proc point_list {tag pts} {
    set out {}
    foreach q $pts {
        lassign $q T du su
        lappend out [ask [dict create tag $tag T $T du $du su $su]]
    }
    return [list done $out]
}

# ------------------------------------------------------------------ confirm (make test)
proc confirm {corner dir report} {
    set rows [lmap r [read_edges $report] {expr {[dict get $r corner] eq $corner ? $r : [continue]}}]
    if {![llength $rows]} { error "$report states no edge for corner $corner" }
    set todo [dict create dom {} ilp {}]; set want [dict create dom {} ilp {}]
    foreach r $rows {
        set f [dict get $r fam]
        if {$f ni {dom ilp}} { error "unknown family '$f' in $report" }
        set T [expr {1e-9 / [dict get $r f]}]
        if {[dict get $r edge] eq "duty window"} {
            puts "note: $corner [dict get $r f] GHz $f: the report states no duty window (nothing to confirm)"
        }
        foreach p [edge_points $r] {
            lassign $p du su exp
            dict lappend todo $f [list $T $du $su]
            dict lappend want $f [list $exp "[dict get $r f] GHz $f [dict get $r edge]: D [pct $du] % s [format %+.1f [expr {[skew_of $su] * 1e12}]] ps"]
        }
    }
    file mkdir $dir
    need_flop_clocks $report $corner
    write_deck $dir $corner [list [chain_spec dom dom {}] [chain_spec ilp ilp {}]]
    ng_open $dir
    set ::CACHE [dict create]; set ::NRUN 0
    set jobs [dict create]
    dict for {f l} $todo { if {[llength $l]} { dict set jobs $f [list point_list $f $l] } }
    set res [lockstep $corner $jobs]
    ng_close
    set bad 0; set n 0
    dict for {f l} $res {
        foreach r $l w [dict get $want $f] {
            lassign $w exp what
            set got [expr {[dict get $r pass] ? "pass" : "fail"}]
            incr n
            if {$got ne $exp} {
                incr bad
                puts "FAIL edge not confirmed: $what should $exp: [verdict_line $r]"
            } else { puts "ok $what: $got ([verdict_line $r])" }
        }
    }
    puts "confirm $corner: $n points, [expr {$n - $bad}] as reported, $bad not"
    return [expr {$bad > 0}]
}

# ------------------------------------------------------------------ test cases (tests/cases/pipeline_*.tcl)
# A case file is a Tcl dict: family, corner, freq (test or low), optional subst {CELL NETLIST} (NETLIST
# relative to the build folder) and points, each {chain sound|damaged duty D skew S expect E}:
#   D: min, max, best (the report's values for that family, corner and frequency), optionally +N or -N
#      (N in duty steps of DU);  S in ps;  E: pass, fail, or a class (sliding, precharge, evaluation)
#      that the point's first failure must have.
proc run_case {file dir report} {
    if {![file exists $file]} { error "no case file $file" }
    set text [join [lmap l [split [slurp $file] \n] {expr {[string match "#*" [string trim $l]] ? [continue] : $l}}] \n]
    if {[catch {dict size $text}]} { error "$file is not a Tcl dict" }
    foreach k {family corner freq points} { if {![dict exists $text $k]} { error "$file: no '$k'" } }
    set fam [dict get $text family]; set corner [dict get $text corner]
    check_corner $corner
    if {![dict exists $::FREQ [dict get $text freq]]} { error "$file: freq must be one of [dict keys $::FREQ]" }
    set T [expr {1.0 / [dict get $::FREQ [dict get $text freq]]}]
    # the report's edges of this family, corner and frequency
    set ed [dict create]
    foreach r [read_edges $report] {
        if {[dict get $r corner] ne $corner || [dict get $r fam] ne $fam || abs([dict get $r f] - [ghz $T]) > 1e-6} continue
        switch -- [dict get $r edge] {
            "duty min" { dict set ed min [du_of [dict get $r pass]] }
            "duty max" { dict set ed max [du_of [dict get $r pass]] }
            "skew delayed" { regexp {duty ([0-9.]+) %} [dict get $r at] -> d; dict set ed best [du_of "$d %"] }
        }
    }
    set chains [list [chain_spec $fam $fam {}]]
    # the damaged chain: a block's description (a damaged block, block source) or a cell's netlist (cells source)
    if {[dict exists $text damaged]} {
        set dd [dict get $text damaged]
        if {[pipe_source] eq "block"} {
            set f [file join $::BUILD [dict get $dd block]]
            lappend chains [chain_spec $fam ${fam}x {} "" "" $f]
        } else {
            lassign [dict get $dd cell] cell nl
            set nl [file join $::BUILD $nl]
            if {![file exists $nl]} { error "no damaged netlist $nl" }
            lappend chains [chain_spec $fam ${fam}x [dict create $cell $nl]]
        }
    }
    set todo [dict create]; set want [dict create]
    foreach q [dict get $text points] {
        set ch [dict get $q chain]; set tag [expr {$ch eq "damaged" ? "${fam}x" : $fam}]
        if {$ch ni {sound damaged} || ($ch eq "damaged" && ![dict exists $text damaged])} { error "$file: bad chain '$ch'" }
        if {![regexp {^(min|max|best)([+-][0-9]+)?$} [dict get $q duty] -> base off]} { error "$file: bad duty '[dict get $q duty]'" }
        if {![dict exists $ed $base]} { error "$report states no $base duty for $fam $corner at [ghz $T] GHz" }
        set du [expr {[dict get $ed $base] + ($off eq "" ? 0 : $off)}]
        set su [expr {int(round([dict get $q skew] * 1e-12 / $::SU))}]
        dict lappend todo $tag [list $T $du $su]
        dict lappend want $tag [list [dict get $q expect] "$ch chain, duty [dict get $q duty] = [pct $du] %, skew [dict get $q skew] ps"]
    }
    file mkdir $dir
    need_flop_clocks $report $corner
    write_deck $dir $corner $chains
    ng_open $dir
    set ::CACHE [dict create]; set ::NRUN 0
    set jobs [dict create]
    dict for {tag l} $todo { dict set jobs $tag [list point_list $tag $l] }
    set res [lockstep $corner $jobs]
    ng_close
    set bad 0
    dict for {tag l} $res {
        foreach r $l w [dict get $want $tag] {
            lassign $w exp what
            set v [verdict_line $r]
            set ok [switch -- $exp {
                pass { dict get $r pass }
                fail { expr {![dict get $r pass]} }
                default { expr {![dict get $r pass] && [lindex [lindex [dict get $r fails] 0] 1] eq $exp} }
            }]
            if {!$ok} { incr bad; puts "FAIL $what: expected $exp, got $v" } else { puts "ok $what: expected $exp, got $v" }
        }
    }
    return [expr {$bad > 0}]
}

# ------------------------------------------------------------------ condition texts
proc launch_text {R} {
    set c0 [dict get [lindex [dict values $R] 0] conditions]
    if {[dict get $c0 launch] eq "ideal"} {
        return "ideal (the documented fallback, PIPE_LAUNCH=ideal): stage 1's input is a source whose bit crosses 50 % [fmt_ps [dict get $c0 tcq]] ps after CLK1's fall (the launch edge: stage 1 precharging), ramp [fmt_ps [dict get $c0 slew]] ps; stage 10 is read at CLK1's rise (the capture edge: inside stage 10's evaluation whenever the phases overlap) and loaded by an inv_1 input standing for the flop's D; latency 5 cycles"
    }
    set ties [expr {[dict get $c0 source] eq "block" ? "the launch flop's SET_B and RESET_B block pins held high, the capture flop's tied high by the chain's conb_1 as routed" : "SET_B and RESET_B tied high by the chain's conb_1"}]
    set s "dfbbp_1 (its RC extraction, $ties) launches into stage 1 and captures from stage 10. Neither flop is clocked by CLK1 or CLK2: at high duty their low phase, (1 - D) T, is shorter than the flop needs. Each has its own clock of the chain's period, high [format %.0f [expr {[dict get $c0 floph] * 100}]] %: "
    append s "the launch clock CLKL rises LTCQ + (1 - D) T/2 before CLK1, LTCQ being the middle of the flop's Q transition measured in the chain (from the earliest moment Q leaves its old level by LO x VDD to the latest it comes within LO x VDD of the new one), so that its Q (stage 1's input) moves only in the middle of stage 1's precharge (CLK1 low) and is at its bit through stage 1's evaluation (the judgement checks stage 1's input through every evaluation: class launch); its D changes [fmt_ps [dict get $c0 dhold]] ps after each launch edge (its hold is negative), leaving it the rest of the period. "
    append s "The capture clock CLKC rises CAPD (or half of CLK2's low phase if less) after a reference: CLK2's fall, where stage 10, a CLK2 stage, ends its output pulse by precharging; or, in the ILP chain, CLK1's next rise + CUT if that comes first, where stage 9's next bit cuts an ILP 1 short (stage 10 is still evaluating during the overlap: a 1 needs its DYN high, which the next input can still discharge; a Domino 1 cannot be undone that way). The flop samples D before its edge (negative hold), so a late edge gives its setup the whole of stage 10's output pulse; CLKC follows CLK2 (and CLK1), so duty and skew move it with stage 10's pulse. CAPD, for each chain (each has its own capture clock), = the latest edge at which it captures at the test frequency at its lowest working duty of the 5 % grid (the shortest output pulse), less [fmt_ps [dict get $c0 margin]] ps: the latest edge leaves the most setup to a weak, late 1. The captured bit is read from Q QREAD after the edge. A wrong capture where every stage was right is class capture (it is named only when the chain has no failure of its own). Latency 5 cycles. Measured per corner (table \"Flop clocks\")"
    return $s
}
# the flops' clock placement per corner (read back by make test)
proc flop_table {R} {
    set L [list "## Flop clocks (read back by make test)" "" \
        "Measured by the sweep's calibration in the chains (pipeline/sim.tcl calibrate): the launch flop's CLK-to-Q at 50 % (earliest..latest over every data change), the start and end of its Q swing (10 %/90 %) after its edge, the earliest time Q leaves its old level by LO x VDD and the latest it comes within LO x VDD of the new one (LTCQ is their middle; the launch cannot limit a duty below 1 - (arrive - leave)/T), the range of capture edges after CLK2's fall at which each chain captured at the test frequency (at the duty given), and the values every point used." "" \
        "| corner | CLK-to-Q (ps) | Q swing (ps) | Q leaves..arrives (ps) | stage 10's 1 falls after CLK2's fall: Domino, ILP (ps) | an ILP 1 cut after CLK1's rise (ps) | capture edges that work: Domino, ILP (ps) | LTCQ (ps) | CUT ilp (ps) | CAPD Domino (ps) | CAPD ILP (ps) | QREAD (ps) |" "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {c r} $R {
        if {![dict exists $r calibration]} continue
        set x [dict get $r calibration]; set k [dict get $r conditions]
        lassign [dict get $x capd_dom] dl dh; lassign [dict get $x capd_ilp] il ih
        lappend L [format "| %s | %.1f..%.1f | %.1f..%.1f | %.1f..%.1f | %.1f, %.1f | %.1f | %.0f..%.0f (%.0f %%), %.0f..%.0f (%.0f %%) | %.2f | %.2f | %.2f | %.2f | %.2f |" $c \
            [expr {[dict get $x tcq_min] * 1e12}] [expr {[dict get $x tcq_max] * 1e12}] [expr {[dict get $x q_start] * 1e12}] \
            [expr {[dict get $x q_end] * 1e12}] [expr {[dict get $x q_leave] * 1e12}] [expr {[dict get $x q_arrive] * 1e12}] \
            [expr {[dict get $x b_dom] * 1e12}] [expr {[dict get $x b_ilp] * 1e12}] [expr {[dict get $x cut_ilp] * 1e12}] [expr {$dl * 1e12}] [expr {$dh * 1e12}] [expr {[dict get $x capd_duty_dom] * 100}] \
            [expr {$il * 1e12}] [expr {$ih * 1e12}] [expr {[dict get $x capd_duty_ilp] * 100}] \
            [expr {[dict get $k ltcq] * 1e12}] [expr {[dict get $k cut ilp] * 1e12}] [expr {[dict get $k capd dom] * 1e12}] [expr {[dict get $k capd ilp] * 1e12}] [expr {[dict get $k qread] * 1e12}]]
    }
    return $L
}
proc need_flop_clocks {report corner} {
    if {[launch_mode] ne "dfbbp"} return
    if {![read_flop_clocks $report $corner]} { error "$report states no flop clocks for $corner (a sweep with the dfbbp_1 launch/capture: make sweep)" }
}
# set P from the report's flop table for a corner (make test)
proc read_flop_clocks {file corner} {
    set in 0
    foreach line [split [slurp $file] \n] {
        if {[string match "## Flop clocks*" $line]} { set in 1; continue }
        if {$in && [string match "## *" $line]} break
        if {!$in || ![string match "| $corner |*" $line]} continue
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        lassign [lrange $c end-4 end] l cu cd ci q
        dict set ::P CUT [dict create dom {} ilp [expr {$cu * 1e-12}]]
        dict set ::P CAPD [dict create dom [expr {$cd * 1e-12}] ilp [expr {$ci * 1e-12}]]
        dict set ::P LTCQ [expr {$l * 1e-12}]; dict set ::P QREAD [expr {$q * 1e-12}]
        return 1
    }
    return 0
}
# the rechecks of the sweep's points (pipeline/sweep.tcl recheck): KEY accuracy (time step) or cut (block source)
proc recheck_lines {R key} {
    set l {}
    dict for {c r} $R {
        if {[dict exists $r ${key}_error]} { lappend l "$c: ERROR in this run: [dict get $r ${key}_error]" }
        if {![dict exists $r $key]} continue
        dict for {f a} [dict get $r $key] {
            set s "[fam $f] $c: "
            if {[dict get $a dt] eq ""} { append s "no waveform comparison (a simulator failure)" } else {
                append s [format "crossings within %.1f ps, peaks within %.3f V" [expr {[dict get $a dt] * 1e12}] [dict get $a dv]]
            }
            set ch [dict get $a changed]
            append s [format ", %d of %d edge points keep their verdict" [expr {[dict get $a edges] - [llength $ch]}] [dict get $a edges]]
            if {[llength $ch]} { append s " (changed: [join $ch {; }])" }
            lappend l $s
        }
    }
    return $l
}
proc netlist_text {R} {
    set c0 [dict get [lindex [dict values $R] 0] conditions]
    if {[dict get $c0 source] eq "cells"} {
        return "cells: each cell's Magic RC extraction (build/cells/<c>/*.rc.spice), joined at the ports with no wiring R or C"
    }
    return "block: the Magic RC extraction of the routed chains block (blocks/chains, make chains: every device, the R and C of every routed wire, coupling C; supplies ideal), each chain alone (blocks/chains/describe.tcl: the other chain, the clock generator and the decaps cut out, their wires' coupling to this chain's wires kept as capacitance to ground), CLK1 and CLK2 from ideal sources at the generator's output pins, the block's own dfbbp_1 launching and capturing; the frequency-limit scan takes the same chain without its flops (ideal launch into stage 1, stage 10 read at its wire). The cut, measured: [cut_text $R]"
}
proc acc_text {R} {
    set l [recheck_lines $R accuracy]
    if {![llength $l]} { return "no time-step check in this run" }
    return "checked in this run with a [fmt_ps $::ACC_TSTEP] ps step at the test frequency, at each family's best-duty point and on both sides of each of its edges: [join $l {; }]"
}
proc cut_text {R} {
    set l [recheck_lines $R cut]
    if {![llength $l]} { return "not checked in this run" }
    return "each chain alone against the whole block (the other chain idle beside it, its gates on the clock wires), in this run at the test frequency, at each family's best-duty point and on both sides of each of its edges: [join $l {; }]"
}
proc ngver {} {
    if {[catch {exec ngspice -v} v]} { set v "" }
    if {[regexp {ngspice-(\d+)} $v -> n]} { return $n }
    return ""
}
