# The tap table of the two-phase generator (markdown) and its check.  Sourced by pipeline/gen.tcl.
#   table OUT.md DIR_tt DIR_ss              the table from two runs (taps.txt in each)
#   check ?-damaged? REF.md CORNER=DIR ...  every corner given: each tap within TOL of REF.md; in the duty sweep
#                                           (D<k>) both duty cycles strictly increasing with the code, in the skew
#                                           sweep (S<k>) the skew strictly increasing, and S<SREF> the skew code
#                                           nearest zero.  -damaged (an input that must be rejected): only the taps
#                                           the run holds are compared (at least one); exit 1 only on a FAIL
#                                           verdict, 0 when it cannot be judged.
set TABLE_COLS {duty1 duty2 overlap skew}

proc f1 {x} { format %.1f $x }
proc f2 {x} { format %.2f $x }

# spread (max - min) of column I over the taps of a sweep (labels starting with PRE) in a run
proc spread {run pre i} {
    set v {}
    dict for {l r} $run { if {[string match $pre* $l] && [llength $r] > 2} { lappend v [lindex $r [expr {$i + 2}]] } }
    if {![llength $v]} { return "-" }
    expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
}

proc table {out dtt dss sc} {
    set runs [dict create tt [read_taps $dtt] ss [read_taps $dss]]
    set T [expr {1e12 / [p FREQ]}]
    set t "# Two-phase clock generator taps\n\n"
    append t "Written by `make gen-table` (pipeline/gen.tcl) from `pipeline/gen.v` (top `[p TOP]`) on the cells' RC "
    append t "extractions joined by ideal wires.  Bench: CK an ideal 50 % clock at [format %g [expr {[p FREQ]/1e9}]] GHz "
    append t "([f1 $T] ps) with [format %g [expr {[p SLEW]*1e12}]] ps edges, [format %g [expr {[p CLOAD]*1e15}]] fF "
    append t "on CLK1 and on CLK2; tt = 1.80 V 25 C, ss = 1.60 V 100 C; one ngspice session per corner, one tran per "
    append t "select setting.\n\n"
    append t "Duty sweep `D<k>`: duty code D = k at the skew code S = [p SREF] (the code nearest zero skew at both corners). "
    append t "Skew sweep `S<k>`: skew code S = k at the duty code D = [p DREF].  duty: high time over the period (VDD/2 "
    append t "crossings); overlap: mean high time - T/2, ps; skew: CLK2 against CLK1 (mean of the rising and the falling "
    append t "edges, minus T/2), ps, > 0 when CLK2 is late.  `-`: no clock (a phase does not swing within "
    append t "[expr {round([p SWING]*100)}] % of both rails).\n\n"
    append t "Range (from the rows below): "
    foreach k {tt ss} {
        set r [dict get $runs $k]
        set n [expr {(1 << [p NBITS]) - 1}]
        append t "at $k duty [f1 [lindex [dict get $r D0] 2]]-[f1 [lindex [dict get $r D$n] 2]] % (CLK1) in steps of about "
        append t "[f1 [expr {([lindex [dict get $r D$n] 4] - [lindex [dict get $r D0] 4]) / $n}]] ps, skew "
        append t "[f1 [lindex [dict get $r S0] 5]] to [f1 [lindex [dict get $r S$n] 5]] ps in steps of about "
        append t "[f1 [expr {([lindex [dict get $r S$n] 5] - [lindex [dict get $r S0] 5]) / $n}]] ps"
        append t [expr {$k eq "tt" ? "; " : ".  "}]
    }
    append t "The paper's windows (Domino 53-61 %, +/-25 ps; ILP 52-76 %, +/-56 ps at 4 GHz) scale with the stage "
    append t "delay.  Our gates' data delays (reports/dynamic.md: 150-280 ps at tt, 215-450 ps at ss into 5 fF) put "
    append t "Domino's overlap limit near 150-210 ps (65-71 %) at tt and 215-300 ps (72-80 %) at ss, within the duty "
    append t "codes; ILP's upper limit may lie beyond the top code (the codes then show ILP still passing there), and "
    append t "the skew codes span about +/-100 ps at tt, +/-130 ps at ss.  3 bits each keep the characterization "
    append t "within make test's time (pipeline/gen.tcl says why).\n\n"
    append t "Independence (measured, from the rows below): "
    foreach k {tt ss} {
        set r [dict get $runs $k]
        append t "at $k the duty sweep moves the skew by [f1 [spread $r D 3]] ps over its [expr {1 << [p NBITS]}] codes, "
        append t "the skew sweep moves CLK2's duty by [f2 [spread $r S 1]] % and CLK1's by [f2 [spread $r S 0]] %"
        append t [expr {$k eq "tt" ? "; " : ".\n\n"}]
    }
    append t "Time step: the runs take STEP [format %g [expr {[p STEP]*1e12}]] ps; `make gen-stepcheck` ran the end taps again "
    append t "at a tenth of it; largest differences:\n\n"
    foreach k {tt ss} {
        set f [file join $sc $k stepcheck.txt]
        if {![file exists $f]} { die "no time-step check $f (make gen-stepcheck)" }
        append t "    [string trim [gn_slurp $f]]\n"
    }
    append t "\n`make test` (gen/taps) re-runs both corners and requires every tap within "
    append t "[dict get $::TOL TOL_DUTY] % (duty) and [dict get $::TOL TOL_PS] ps (overlap, skew) of this table, both duty "
    append t "cycles strictly increasing over the duty sweep, the skew strictly increasing over the skew sweep, and "
    append t "S = [p SREF] the skew code nearest zero.\n\n"
    append t "| tap | D | S | tt duty CLK1 % | tt duty CLK2 % | tt overlap ps | tt skew ps "
    append t "| ss duty CLK1 % | ss duty CLK2 % | ss overlap ps | ss skew ps |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach tap [taps] {
        lassign $tap l dc sc
        set row "| $l | $dc | $sc "
        foreach k {tt ss} {
            set r [dict get $runs $k]
            if {![dict exists $r $l]} { die "no tap $l in the $k run" }
            set v [dict get $r $l]
            if {[llength $v] == 2} { append row "| - | - | - | - " ; continue }
            lassign [lrange $v 2 end] d1 d2 ov sk
            append row "| [f2 $d1] | [f2 $d2] | [f1 $ov] | [f1 $sk] "
        }
        append t "$row|\n"
    }
    file mkdir [file dirname $out]
    spit $out $t
    puts "gen table: $out"
}

# REF.md -> dict corner -> label -> {duty1 duty2 overlap skew} or {} (no clock)
proc read_table {f} {
    if {![file exists $f]} { die "no tap table $f (make gen-table)" }
    set r [dict create]
    foreach line [split [gn_slurp $f] \n] {
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[llength $c] != 11 || ![regexp {^[DS]\d+$} [lindex $c 0]]} continue
        set l [lindex $c 0]
        foreach k {tt ss} cols {{3 6} {7 10}} {
            set v [lrange $c {*}$cols]
            dict set r $k $l [expr {[lindex $v 0] eq "-" ? {} : $v}]
        }
    }
    if {![dict size $r]} { die "$f holds no tap rows" }
    return $r
}

proc check {args} {
    set damaged [expr {[lindex $args 0] eq "-damaged"}]
    set args [lrange $args $damaged end]
    # a damaged input counts as rejected only on a FAIL verdict: a setup error must not pass for one
    set ::DIE_RC [expr {!$damaged}]
    set ref [read_table [lindex $args 0]]
    set bad {}; set n 0
    foreach a [lrange $args 1 end] {
        if {![regexp {^(\w+)=(.+)$} $a -> k dir]} { die "bad argument '$a' (CORNER=DIR)" }
        if {![dict exists $ref $k]} { die "corner $k is not in the table" }
        set f [file join $dir taps.txt]
        if {![file exists $f]} { die "no results $f" }
        set run [read_taps $dir]
        lappend bad {*}[check_corner $k [dict get $ref $k] $run $damaged]
        incr n
    }
    if {!$n} { die "no corner to check" }
    foreach b $bad { puts "FAIL $b" }
    puts "gen taps: $n corner(s), [llength $bad] fault(s)"
    exit [expr {[llength $bad] > 0}]
}

# one corner: tolerance against the table, monotonic sweeps, the reference skew code; returns fault messages.
# PARTIAL (a damaged run of some taps): only the taps present are compared.
proc check_corner {k ref run partial} {
    set bad {}; set seen 0
    set prev [dict create D {} S {}]
    foreach tap [taps] {
        set l [lindex $tap 0]; set sw [string index $l 0]
        if {![dict exists $run $l]} { if {!$partial} { lappend bad "$k $l: no result" }; continue }
        incr seen
        set want [dict get $ref $l]; set got [lrange [dict get $run $l] 2 end]
        if {![llength $want] || ![llength $got]} {
            if {[llength $want] != [llength $got]} { lappend bad "$k $l: clock [expr {[llength $got] ? "present" : "missing"}], table says [expr {[llength $want] ? "present" : "missing"}]" }
            dict set prev $sw {}
            continue
        }
        puts [format "%s %s duty %6.2f %6.2f overlap %6.1f skew %6.1f   (table %s)" $k $l {*}$got $want]
        foreach c $::TABLE_COLS g $got w $want {
            set tol [expr {[string match duty* $c] ? [dict get $::TOL TOL_DUTY] : [dict get $::TOL TOL_PS]}]
            if {abs($g - $w) > $tol} { lappend bad "$k $l: $c [format %.2f $g], table [format %.2f $w] (tolerance $tol)" }
        }
        set pv [dict get $prev $sw]
        if {[llength $pv]} {
            set cols [expr {$sw eq "D" ? {duty1 0 duty2 1} : {skew 3}}]
            foreach {c i} $cols {
                if {[lindex $got $i] <= [lindex $pv $i]} { lappend bad "$k $l: $c [lindex $got $i] not above the previous tap's [lindex $pv $i]" }
            }
        }
        dict set prev $sw $got
    }
    if {!$seen} { lappend bad "$k: no tap of the table in the run" }
    # the reference skew code is the one nearest zero (when the whole skew sweep is there)
    set sk {}
    foreach tap [taps] {
        set l [lindex $tap 0]
        if {[string index $l 0] eq "S" && [dict exists $run $l] && [llength [dict get $run $l]] > 2} { lappend sk [string range $l 1 end] [expr {abs([lindex [dict get $run $l] 5])}] }
    }
    if {[dict size $sk] == (1 << [p NBITS])} {
        set best [lindex [lsort -real -stride 2 -index 1 $sk] 0]
        if {$best != [p SREF]} { lappend bad "$k: the skew code nearest zero is $best ([format %.1f [dict get $sk $best]] ps), not SREF [p SREF]" }
    }
    return $bad
}
