# Our flip-flops beside their sky130_fd_sc_hd namesakes (issue 3, "Compare and report").
#   tclsh char/flops.tcl kitports DIR CELL
#       repair the kit cell's .mag read from the kit GDS (char/compare_kit.tcl) before its RC extraction: a
#       LEF pin of the kit cell that is no port of the .mag gets its port back when a label of that name
#       lies inside the LEF pin's shape on the same layer; otherwise error.  (sky130_fd_sc_hd__dfbbp_1: the
#       GDS text RESET_B at (9.430, 1.190) lies 40 nm left of its 67/16 pin box (9.470-9.640, 1.105-1.275),
#       so Magic reads it as a plain label and the extraction has no RESET_B port.  The LEF pin shape
#       (9.315-9.690, 1.095-1.325) holds the text.)
#   tclsh char/flops.tcl run CORNER OUTDIR CELL...
#       one ngspice session at CORNER for ours and the kit's cells side by side: writes OUTDIR/results.txt
#   tclsh char/flops.tcl report OUT.md TTDIR SSDIR CELL...
#       the report from the two corners' results
# env: BUILD (default build), MODELS (default $BUILD/models), KITDIR (default $BUILD/flops/kit: the kit cells'
#   RC netlists), T0 (start of the make run, ms since the epoch, for the run time).
#
# The bench (one deck per corner, ngspice's KLU solver; every instance has its own ideal sources and its own
# supply source; all input ramps linear 0-100 % in SLEW = 0.1 ns; the inactive asynchronous pins tied to VDD;
# Q_N, where there is one, loaded with 5 fF).  The main transient (0-18 ns, print step 20 ps: 50 ps moved
# CLK-to-Q by up to 6 ps, 20 ps is within 1 ps of 5 ps):
#  tog5  CLK rises at 1, 5, 9, 13 ns (high 2 ns); D rises at 4, falls at 8, rises at 12 ns; Q into 5 fF.
#        CLK-to-Q rise at the 5 ns edge, fall at the 9 ns edge (CLK 50 % to Q 50 %).  Energy per cycle with
#        D toggling: VDD x charge from the cell's supply over 4.5-12.5 ns (two cycles: Q rises and falls
#        once) / 2.  D capacitance: charge from the D source over 3.9-4.9 and 7.9-8.9 ns (CLK low) / VDD,
#        mean of both edges.  RESET_B (if any) falls at 16 ns with Q = 1, CLK low: RESET_B 50 % to Q 50 %.
#  tog20 the same clock, Q into 20 fF, D starts at 1, falls at 4, rises at 8 ns: CLK-to-Q fall at the 5 ns
#        edge, rise at the 9 ns edge.
#  still the same clock, D = 0: energy per cycle with D still over the same window; CLK capacitance from the
#        CLK source's charge over the 5 ns rising edge (4.9-6.9 ns) and the 7 ns falling edge (6.9-8.9 ns);
#        SET_B (if any) falls at 16 ns with Q = 0: SET_B 50 % to Q 50 %.
#  The deck holds four instances per cell and side; after the main transient their sources and loads are
#  altered so that the same four serve the bisection (tog5 -> setup D rising, tog20 -> setup D falling,
#  still -> hold D rising, an idle fourth -> hold D falling): 32 flops in the deck instead of 56.
#  setup/hold (5 fF), by bisection in the same session (`alter` of the D source's PWL, `tran` 0-4.5 ns,
#        `meas`): CLK rises at 0.2 ns (sets the starting state) and at TC = 2.5 ns, the edge under test (high
#        1 ns each).  A setup bench moves D's single edge to SETUP before TC (D rising: captures 1; D
#        falling: captures 0); a hold bench makes D take the captured value at 1.3 ns and return HOLD after
#        TC (Liberty's naming: hold "D rising" is D rising back after the edge while the flop captures 0).
#        Reference CLK-to-Q: the bench at its loose bound (setup 1.1 ns, hold 0.75 ns).  A point passes when
#        Q is within 10 % of the captured rail at 4.4 ns and its CLK-to-Q is at most 1.10 x the reference.
#        The loose bound must pass and the tight bound (setup -0.4 ns, hold -0.75 ns) must fail, or the
#        bench reports n/a; then BISECT (10) halvings of the 1.5 ns bracket (1.5 ps) give the smallest
#        passing constraint.
#  leakage  the setup benches at their loose bound end with CLK low and D = Q (1 for D rising, 0 for D
#        falling); a last transient settles every node to its DC state (char/bench.tcl LEAK: 2 ms, Gear, gmin
#        1e-15 S; the 1 and 2 ms samples agree within 2 %, against about 1 % of numerical scatter seen between
#        1 and 5 ms) and Q must be at its rail.  Why not `op`: the slave latch is bistable and a .nodeset on Q did
#        not pick the state.
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set P [dict create SLEW 0.1e-9 STEP 20e-12 STEP_BIS 20e-12 TMAIN 18e-9 TBIS 4.5e-9 TC 2.5e-9 TINIT 0.2e-9 \
    THIGH 1e-9 TFIN 4.4e-9 TLEAK [leak T] BISECT 10 PUSH 1.10 SU_LO -0.4e-9 SU_HI 1.1e-9 HO_LO -0.75e-9 HO_HI 0.75e-9 \
    HO_D 1.3e-9 GMIN_LEAK [leak GMIN] SETTLED [leak SETTLED] \
    FULL 0.10 QN_LOAD 5e-15 AREA_AIM 1.5 CQ_AIM 1.10 SU_AIM 0.10]
# ------------------------------------------------------------------ cells
# (char/bench.tcl: circuit_of, subckt_name and netlist of ours and the kit's cell, lef_read, kit_lef)
proc check_flop {cell} {
    set c [circuit_of $cell]
    foreach x {CLK D} { if {$x ni [dict get $c inputs]} { die "$cell has no input $x: not a D flip-flop" } }
    if {"Q" ni [dict get $c outputs]} { die "$cell has no output Q" }
}
proc has {cell pin} { expr {$pin in [concat [dict get [circuit_of $cell] inputs] [dict get [circuit_of $cell] outputs]]} }

# ------------------------------------------------------------------ kitports
proc kitports {dir cell} {
    set name ${::KIT}__$cell
    set mag [file join $dir $name.mag]
    if {![file exists $mag]} { die "no kit layout $mag (run char/compare_kit.tcl)" }
    lassign [lef_read [kit_lef]] - pins
    if {![dict exists $pins $name]} { die "the kit LEF has no macro $name" }
    set lines [split [slurp $mag] \n]
    # labels: {text layer x y idx-of-line port?}; Magic internal units are 5 nm with the kit's magscale
    set labels {}; set ports {}; set maxport 0
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $l -> lay x1 y1 x2 y2 txt]} {
            set isport [regexp {^port\s+(\d+)} [lindex $lines [expr {$k+1}]] -> n]
            if {$isport} { lappend ports $txt; set maxport [expr {max($maxport, $n)}] }
            lappend labels [list $txt $lay [expr {($x1+$x2)/2.0*0.005}] [expr {($y1+$y2)/2.0*0.005}] $k $isport]
        }
    }
    set layers {li1 locali met1 metal1}
    set add {}
    dict for {pin rects} [dict get $pins $name] {
        if {$pin in $ports} continue
        set found ""
        foreach lb $labels {
            lassign $lb txt lay x y k
            if {$txt ne $pin} continue
            foreach r $rects {
                lassign $r rl a b c d
                if {[dict exists $layers $rl] && [dict get $layers $rl] eq $lay && $x >= $a && $x <= $c && $y >= $b && $y <= $d} {
                    set found [list $k $x $y $rl $a $b $c $d]
                }
            }
        }
        if {$found eq ""} { die "$name: LEF pin $pin is no port of $mag and no label $pin lies on its LEF shape" }
        lappend add $pin $found
    }
    if {![llength $add]} { puts "kitports $name: every LEF pin is a port"; return }
    # insert the port lines from the bottom so the line numbers stay valid
    foreach {pin f} [lsort -stride 2 -integer -decreasing -index {1 0} $add] {
        lassign $f k x y rl a b c d
        set lines [linsert $lines [expr {$k+1}] "port [incr maxport] nsew"]
        puts [format "kitports %s: pin %s was a plain label at (%.3f, %.3f); made it port %d (inside LEF %s %s %s %s %s)" \
            $name $pin $x $y $maxport $rl $a $b $c $d]
    }
    spit $mag [join $lines \n]
}

# ------------------------------------------------------------------ the deck
# Four instances per cell and side; each serves the main transient as one bench and the bisection as another
# (its sources and load are altered in between, so the deck holds 32 flops rather than 56):
#   id -> {side cell main bis}: main tog5 tog20 still idle, bis su_r su_f ho_r ho_f
set SLOTS {tog5 su_r tog20 su_f still ho_r idle ho_f}
proc benches {cells} {
    set b [dict create]; set n 0
    foreach side {ours kit} {
        foreach c $cells {
            foreach {m k} $::SLOTS { dict set b b[incr n] [list $side $c $m $k] }
        }
    }
    return $b
}
# the value a setup/hold bench captures at TC
proc captured {kind} { dict get {su_r 1 su_f 0 ho_r 0 ho_f 1} $kind }

# points {t level ...} as a PWL source and as an alter vector; times to 4 digits
proc pwl {pts vdd} { pwl_src $pts $vdd %.4g }
proc pwlvec {pts vdd} { return "\[ [pwl_vals $pts $vdd %.4g] \]" }
# pulses rising at the given times, each HIGH long, as PWL points (levels 0/1)
proc pulses {rises high} {
    set S [p SLEW]; set pts {0 0}
    foreach t $rises { lappend pts $t 0 [expr {$t+$S}] 1 [expr {$t+$high}] 1 [expr {$t+$high+$S}] 0 }
    return $pts
}
# a level starting at v0 that toggles at the given times (levels 0/1)
proc edges {v0 changes} {
    set v $v0
    level_pts $v0 [lmap t $changes { list $t [set v [expr {1 - $v}]] }] [p SLEW]
}

proc deck {corner cells B} {
    lassign [corner $corner] vdd temp
    set S [p SLEW]; set h [expr {$vdd / 2}]
    set d [deck_head "flop comparison bench, $corner ($vdd V, $temp C), written by char/flops.tcl" $corner {.options klu noinit}]
    append d "Vdd vdd 0 DC $vdd\n"
    foreach side {ours kit} {
        foreach c $cells {
            set nm [subckt_name $side $c]
            lassign [read_subckt [netlist $side $c] $nm] ports body
            set want [concat [dict get [circuit_of $c] inputs] [dict get [circuit_of $c] outputs] VPWR VPB VGND VNB]
            if {[lsort $ports] ne [lsort $want]} { die "$nm: extracted ports ($ports) are not the pins $want" }
            dict set ::PORTS $nm $ports
            append d ".subckt $nm $ports\n$body.ends\n"
        }
    }
    set leak ""; set tobis ""; set main ""; set bis ""; set init ""; set bmeas ""; set bids {}
    set clkm [pulses {1e-9 5e-9 9e-9 13e-9} 2e-9]
    set clkb [pulses [list [p TINIT] [p TC]] [p THIGH]]
    set tcm [expr {[p TC] - 0.5e-9}]
    dict for {id b} $B {
        lassign $b side c mk bk
        set map [dict create VPWR ${id}p VPB ${id}p VGND 0 VNB 0 CLK ${id}clk D ${id}d Q ${id}q Q_N ${id}qn \
            RESET_B ${id}r SET_B ${id}s]
        set ctrig "trig v(${id}clk) val=$h"
        # ---- the main transient's bench
        append d "V${id}p ${id}p 0 DC $vdd\n"
        append d "C${id}q ${id}q 0 [expr {$mk eq "tog20" ? 20e-15 : 5e-15}]\n"
        if {[has $c Q_N]} { append d "C${id}qn ${id}qn 0 [p QN_LOAD]\n" }
        append d "V${id}clk ${id}clk 0 [pwl [expr {$mk eq "idle" ? {0 0 1 0} : $clkm}] $vdd]\n"
        switch $mk {
            tog5  { set dp [edges 0 {4e-9 8e-9 12e-9}] }
            tog20 { set dp [edges 1 {4e-9 8e-9}] }
            default { set dp {0 0 1 0} }
        }
        append d "V${id}d ${id}d 0 [pwl $dp $vdd]\n"
        foreach apin {RESET_B SET_B} x {r s} akind {tog5 still} e {fall rise} {
            if {![has $c $apin]} continue
            set ap [expr {$mk eq $akind ? [edges 1 {16e-9}] : {0 1 1 1}}]
            append d "V${id}$x ${id}$x 0 [pwl $ap $vdd]\n"
            if {$mk eq $akind} {
                append main "meas tran ${id}_aq trig v(${id}$x) val=$h td=15.5n fall=1 targ v(${id}q) val=$h td=15.5n $e=1\n"
            }
            append tobis "alter @V${id}$x\[pwl\] = [pwlvec {0 1 1 1} $vdd]\n"
        }
        switch $mk {
            tog5 {
                append main "meas tran ${id}_cqr $ctrig td=4.5n rise=1 targ v(${id}q) val=$h td=4.5n rise=1\n"
                append main "meas tran ${id}_cqf $ctrig td=8.5n rise=1 targ v(${id}q) val=$h td=8.5n fall=1\n"
                append main "meas tran ${id}_qe integ i(V${id}p) from=4.5n to=12.5n\n"
                append main "meas tran ${id}_cd1 integ i(V${id}d) from=3.9n to=4.9n\n"
                append main "meas tran ${id}_cd2 integ i(V${id}d) from=7.9n to=8.9n\n"
            }
            tog20 {
                append main "meas tran ${id}_cqf $ctrig td=4.5n rise=1 targ v(${id}q) val=$h td=4.5n fall=1\n"
                append main "meas tran ${id}_cqr $ctrig td=8.5n rise=1 targ v(${id}q) val=$h td=8.5n rise=1\n"
            }
            still {
                append main "meas tran ${id}_qe integ i(V${id}p) from=4.5n to=12.5n\n"
                append main "meas tran ${id}_cc1 integ i(V${id}clk) from=4.9n to=6.9n\n"
                append main "meas tran ${id}_cc2 integ i(V${id}clk) from=6.9n to=8.9n\n"
            }
        }
        set nets [lmap x [dict get $::PORTS [subckt_name $side $c]] { dict get $map $x }]
        append d "X${id} $nets [subckt_name $side $c]\n"
        # ---- the bisection's bench: 5 fF, the bisection clock, D from the constraint x (alter of its PWL)
        append tobis "alter C${id}q = 5e-15\nalter @V${id}clk\[pwl\] = [pwlvec $clkb $vdd]\n"
        set cap [captured $bk]; set v1 [expr {(1-$cap) * $vdd}]; set v2 [expr {$cap * $vdd}]
        set su [string match su_* $bk]
        if {$su} {
            # D's single edge starts at TC - x (its 50 % point is x before CLK's)
            append bis "let ${id}_t = [p TC] - ${id}_x\nlet ${id}_t2 = ${id}_t + $S\n"
            append bis "alter @V${id}d\[pwl\] = \[ 0 $v1 \$&${id}_t $v1 \$&${id}_t2 $v2 1 $v2 \]\n"
        } else {
            # D takes the captured value at HO_D and returns at TC + x
            set t1 [p HO_D]; set t2 [expr {[p HO_D] + $S}]
            append bis "let ${id}_t = [p TC] + ${id}_x\nlet ${id}_t2 = ${id}_t + $S\n"
            append bis "alter @V${id}d\[pwl\] = \[ 0 $v1 $t1 $v1 $t2 $v2 \$&${id}_t $v2 \$&${id}_t2 $v1 1 $v1 \]\n"
        }
        set e [expr {$cap ? "rise" : "fall"}]
        set lim [format %.4g [expr {$cap ? (1 - [p FULL]) * $vdd : [p FULL] * $vdd}]]
        set cmp [expr {$cap ? "gt" : "lt"}]
        set lo [p [expr {$su ? "SU_LO" : "HO_LO"}]]
        set hi [p [expr {$su ? "SU_HI" : "HO_HI"}]]
        append init "let ${id}_lo = $lo\nlet ${id}_hi = $hi\nlet ${id}_x = $hi\nlet ${id}_ref = 0.5\n"
        # a missing crossing leaves d = 1 s: the point fails
        append bmeas "let ${id}_d = 1\n"
        append bmeas "meas tran ${id}_d $ctrig td=${tcm} rise=1 targ v(${id}q) val=$h td=${tcm} $e=1\n"
        append bmeas "meas tran ${id}_f find v(${id}q) at=[p TFIN]\n"
        append bmeas "let ${id}_ok = (${id}_f $cmp $lim) * (${id}_d le [p PUSH] * ${id}_ref)\n"
        lappend bids $id
        if {$su} {
            foreach t {la lb} at [list [expr {[p TLEAK]/2}] [p TLEAK]] {
                append leak "meas tran ${id}_$t find i(V${id}p) at=$at\n"
            }
            append leak "meas tran ${id}_ql find v(${id}q) at=[p TLEAK]\n"
        }
    }
    set ::BISIDS $bids
    set pr {}
    foreach line [split $main \n] { if {[regexp {^meas tran (\S+)} $line -> n]} { lappend pr $n } }
    set tran "tran [p STEP_BIS] [p TBIS]\n"
    set ctl ".control\nset num_threads=1\n"
    append ctl "echo flops: main transient\ntran [p STEP] [p TMAIN]\n$main" [print_lines $pr] "destroy all\n$init"
    # every instance becomes its bisection bench
    append ctl $tobis
    # stage 1: every bench at its loose bound; its CLK-to-Q is the reference
    append ctl "echo flops: bisection, loose bound\n$bis$tran$bmeas"
    foreach id $bids { append ctl "let ${id}_ref = ${id}_d\nlet ${id}_okhi = ${id}_ok\n" }
    append ctl [print_lines [concat {*}[lmap id $bids { list ${id}_ref ${id}_okhi }]]] "destroy all\n"
    # stage 2: the tight bound must fail
    foreach id $bids { append ctl "let ${id}_x = ${id}_lo\n" }
    append ctl "echo flops: bisection, tight bound\n$bis$tran$bmeas"
    foreach id $bids { append ctl "let ${id}_oklo = ${id}_ok\n" }
    append ctl [print_lines [lmap id $bids { string cat ${id}_oklo }]] "destroy all\n"
    # stage 3: halve the bracket; hi always passes, lo always fails
    append ctl "let it = 0\nwhile it lt [p BISECT]\n"
    append ctl "echo flops: bisection step \$&it of [p BISECT]\n"
    foreach id $bids { append ctl "let ${id}_x = (${id}_lo + ${id}_hi) / 2\n" }
    append ctl "$bis$tran$bmeas"
    foreach id $bids {
        append ctl "let ${id}_hi = ${id}_ok * ${id}_x + (1 - ${id}_ok) * ${id}_hi\n"
        append ctl "let ${id}_lo = ${id}_ok * ${id}_lo + (1 - ${id}_ok) * ${id}_x\n"
    }
    append ctl "destroy all\nlet it = it + 1\nend\n"
    append ctl [print_lines [lmap id $bids { string cat ${id}_hi }]]
    # leakage: every bench at its loose bound (the setup benches end with D = Q, CLK low), then a transient to
    # TLEAK with Gear integration and steps up to TLEAK/10, settling every node to its DC state
    foreach id $bids { append ctl "let ${id}_x = ${id}_hi\n" }
    foreach id $bids { if {[string match su_* [lindex [dict get $B $id] 3]]} { append ctl "let ${id}_x = [p SU_HI]\n" } }
    append ctl "echo flops: leakage\n$bis" "option $::LEAK_OPT\ntran [p STEP] [p TLEAK] 0 [expr {[p TLEAK]/10}]\n$leak"
    set pr {}
    foreach line [split $leak \n] { if {[regexp {^meas tran (\S+)} $line -> n]} { lappend pr $n } }
    append ctl [print_lines $pr]
    append ctl "echo flops: done\nquit\n.endc\n.end\n"
    append d $ctl
}
proc print_lines {names} {
    set o ""
    foreach n $names { append o "print $n\n" }
    return $o
}

# ------------------------------------------------------------------ run
proc run {corner dir args} {
    corner $corner; models_of $corner; need_tools ngspice
    if {![llength $args]} { die "no cells" }
    foreach c $args { check_flop $c }
    set ::BISIDS {}; set ::PORTS [dict create]
    set B [benches $args]
    file mkdir $dir
    spit $dir/bench.cir [deck $corner $args $B]
    set t0 [clock milliseconds]
    puts "flops $corner: [dict size $B] instances, [llength $::BISIDS] bisections"
    set ch [ngspice_start $dir bench.cir]
    set log [open $dir/ngspice.log w]
    while {[gets $ch line] >= 0} {
        puts $log $line
        if {[string match "flops: *" $line]} {
            puts [format "flops %s: %s (%.0f s)" $corner [string range $line 7 end] [expr {([clock milliseconds]-$t0)/1000.0}]]
            flush stdout
        }
    }
    close $log
    if {[catch {close $ch} msg]} { die "ngspice at $corner failed (see $dir/ngspice.log): [lindex [split $msg \n] 0]" }
    set res [meas_values $dir/ngspice.log {b\d+_[a-z0-9]+}]
    if {![dict size $res]} { die "ngspice gave no results at $corner (see $dir/ngspice.log)" }
    # results.txt: one line per instance: id side cell main-bench bisection-bench, then key=value
    set o "# char/flops.tcl run $corner [join $args { }]: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s\n"
    dict for {id b} $B {
        set kv {}
        dict for {k v} $res { if {[string match ${id}_* $k]} { lappend kv [string range $k [string length ${id}_] end]=$v } }
        append o "$id $b $kv\n"
    }
    spit $dir/results.txt $o
    puts "flops $corner: wrote $dir/results.txt in [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
}

# ------------------------------------------------------------------ report
# results of one corner -> dict side cell metric value ("" when missing or not applicable)
proc load_results {dir corner} {
    lassign [corner $corner] vdd
    set f [file join $dir results.txt]
    if {![file exists $f]} { die "no results $f (run char/flops.tcl run $corner)" }
    set R [dict create]
    foreach line [split [slurp $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set kv [lassign $line id side c mk bk]
        set v [dict create]
        foreach x $kv { lassign [split $x =] k val; dict set v $k $val }
        switch $mk {
            tog5 {
                dict set R $side $c cqr5 [g $v cqr]
                dict set R $side $c cqf5 [g $v cqf]
                dict set R $side $c etog [neg_e [g $v qe] $vdd]
                dict set R $side $c cd [cin [g $v cd1] [g $v cd2] $vdd]
                dict set R $side $c rq [g $v aq]
            }
            tog20 {
                dict set R $side $c cqr20 [g $v cqr]
                dict set R $side $c cqf20 [g $v cqf]
            }
            still {
                dict set R $side $c estill [neg_e [g $v qe] $vdd]
                dict set R $side $c cclk [cin [g $v cc1] [g $v cc2] $vdd]
                dict set R $side $c sq [g $v aq]
            }
        }
        set okhi [g $v okhi]; set oklo [g $v oklo]; set hi [g $v hi]
        set ok [expr {$okhi ne "" && $oklo ne "" && $hi ne "" && $okhi == 1 && $oklo == 0}]
        dict set R $side $c $bk [expr {$ok ? $hi : ""}]
        set why [expr {$okhi eq "" || $oklo eq "" || $hi eq "" ? "no result" : \
            ($okhi != 1 ? "loose bound fails" : "tight bound passes")}]
        dict set R $side $c ${bk}_why [expr {$ok ? "" : $why}]
        if {[string match su_* $bk]} {
            # leakage state: Q = the captured value; settled when the two samples agree within SETTLED
            set q [captured $bk]
            set la [g $v la]; set lb [g $v lb]
            set lk [leak_settled $la $lb $vdd]
            set good [expr {$lk ne "" && [level [g $v ql] $q $vdd]}]
            dict set R $side $c lk$q [expr {$good ? $lk : ""}]
            dict set R $side $c lk${q}_why [expr {$good ? "" : "not settled or Q not at its rail"}]
        }
    }
    foreach side {ours kit} {
        dict for {c m} [dict get $R $side] {
            set a [g $m lk0]; set b [g $m lk1]
            dict set R $side $c lk [expr {$a ne "" && $b ne "" ? ($a + $b) / 2 : ""}]
        }
    }
    return $R
}
proc g {v k} { expr {[dict exists $v $k] ? [dict get $v $k] : ""} }
proc neg_e {q vdd} { expr {$q eq "" ? "" : -$q * $vdd / 2} }
proc cin {a b vdd} { expr {$a eq "" || $b eq "" ? "" : (abs($a) + abs($b)) / (2 * $vdd)} }
proc level {v want vdd} {
    if {$v eq ""} { return 0 }
    expr {$want ? $v >= (1 - [p FULL]) * $vdd : $v <= [p FULL] * $vdd}
}

# metric -> {label unit scale format aim}; aim: cq (<= 1.10 x kit), su (<= kit + 10 % of |kit|), lk (< kit)
set METRICS {
    cqr5   {"CLK-to-Q rise, 5 fF"  ps 1e12 %.1f cq}
    cqf5   {"CLK-to-Q fall, 5 fF"  ps 1e12 %.1f cq}
    cqr20  {"CLK-to-Q rise, 20 fF" ps 1e12 %.1f cq}
    cqf20  {"CLK-to-Q fall, 20 fF" ps 1e12 %.1f cq}
    su_r   {"setup, D rising"      ps 1e12 %.0f su}
    su_f   {"setup, D falling"     ps 1e12 %.0f su}
    ho_r   {"hold, D rising"       ps 1e12 %.0f -}
    ho_f   {"hold, D falling"      ps 1e12 %.0f -}
    rq     {"RESET_B to Q (fall)"  ps 1e12 %.1f -}
    sq     {"SET_B to Q (rise)"    ps 1e12 %.1f -}
    etog   {"energy per cycle, D toggling" fJ 1e15 %.2f -}
    estill {"energy per cycle, D still"    fJ 1e15 %.2f -}
    lk0    {"leakage, Q = 0"       pW 1e12 %.1f -}
    lk1    {"leakage, Q = 1"       pW 1e12 %.1f -}
    lk     {"leakage, mean"        pW 1e12 %.1f lk}
    cd     {"D capacitance"        fF 1e15 %.2f -}
    cclk   {"CLK capacitance"      fF 1e15 %.2f -}
}
proc fmt {v scale f} {
    if {$v eq ""} { return n/a }
    format $f [expr {$v * $scale}]
}
# verdict of one metric: meets / misses / "" (no aim) / "no result"
proc aim {kind a k} {
    if {$kind eq "-"} { return "" }
    if {$a eq "" || $k eq ""} { return "no result" }
    switch $kind {
        cq { set ok [expr {$a <= [p CQ_AIM] * $k}] }
        su { set ok [expr {$a - $k <= [p SU_AIM] * abs($k)}] }
        lk { set ok [expr {$a < $k}] }
    }
    expr {$ok ? "meets" : "misses"}
}
proc aim_text {kind} {
    dict get [list cq "<= [p CQ_AIM] x kit" su "<= kit + [expr {round([p SU_AIM]*100)}] % of kit" lk "< kit" - ""] $kind
}

proc report {outmd ttdir ssdir args} {
    set t0 [clock milliseconds]
    if {[info exists ::env(T0)] && [string is wide -strict $::env(T0)]} { set t0 $::env(T0) }
    set cells $args
    if {![llength $cells]} { die "no cells" }
    foreach c $cells { check_flop $c }
    lassign [lef_read [kit_lef]] ksize
    set V [dict create tt [load_results $ttdir tt] ss [load_results $ssdir ss]]
    set runs {}
    foreach {k dir} [list tt $ttdir ss $ssdir] {
        regexp {: ([0-9.]+) s} [lindex [split [slurp $dir/results.txt] \n] 0] -> s
        lappend runs "$k [expr {[info exists s] ? $s : "?"}] s"
    }
    set o "# Flip-flops beside their sky130_fd_sc_hd namesakes\n\n"
    append o "Written by `make report-flops` (char/flops.tcl, char/flops.mk); every figure below comes from that run.\n\n"
    append o "- Ours: `build/cells/<cell>/`, Magic RC netlist (tcl/extract_rc.tcl). Kit: the cell read from `sky130_fd_sc_hd.gds`\n"
    append o "  into Magic (char/compare_kit.tcl) and RC-extracted by the same commands (tcl/extract_rc.tcl, LIB=sky130_fd_sc_hd)\n"
    append o "  under build/flops/kit/. The kit's dfbbp_1 comes out of the GDS without a RESET_B port: its GDS text RESET_B\n"
    append o "  at (9.430, 1.190) lies 40 nm left of its li1 pin box (9.470-9.640, 1.105-1.275), so Magic keeps it as a plain\n"
    append o "  label. `char/flops.tcl kitports` makes a label a port only where it lies inside the kit LEF's shape of that pin\n"
    append o "  (here li1 9.315-9.690, 1.095-1.325); the kit's Liberty and spice netlists are not used.\n"
    set ns {x {format %.3g [expr {$x * 1e9}]}}
    set cyc "[apply $ns 4e-9]"
    append o "- Bench: ngspice (KLU solver), one session per corner (tt 1.80 V 25 C, ss 1.60 V 100 C, the trimmed kit models),\n"
    append o "  ours and the kit's cells in the same deck; every instance has its own ideal sources and its own supply source.\n"
    append o "  Inputs: linear ramps of [apply $ns [p SLEW]] ns 0-100 % (the CLK slew is 0.1 ns). Inactive RESET_B/SET_B tied to VDD;\n"
    append o "  Q_N (dfbbp) loaded with [expr {round([p QN_LOAD]*1e15)}] fF. Print step [expr {round([p STEP]*1e12)}] ps (50 ps moved CLK-to-Q by up to 6 ps; 20 ps is within 1 ps of 5 ps).\n"
    append o "- CLK-to-Q: CLK 50 % to Q 50 %, D changed 1 ns before the edge (CLK period $cyc ns, high 2 ns), Q into 5 fF or 20 fF.\n"
    append o "- Setup / hold: bisection inside the session (`alter` of the D source, `tran`, `meas`) on a [expr {round(([p PUSH]-1)*100)}] % CLK-to-Q\n"
    append o "  push-out, Q into 5 fF: a point passes when Q is within [expr {round([p FULL]*100)}] % of the captured rail [apply $ns [expr {[p TFIN]-[p TC]}]] ns after the edge and its CLK-to-Q\n"
    append o "  is at most [p PUSH] x the reference, the same bench with the constraint at its loose bound (setup [apply $ns [p SU_HI]] ns, hold\n"
    append o "  [apply $ns [p HO_HI]] ns). The loose bound must pass and the tight one (setup [apply $ns [p SU_LO]] ns, hold [apply $ns [p HO_LO]] ns) must fail, else n/a;\n"
    append o "  then [p BISECT] halvings of the [apply $ns [expr {[p SU_HI]-[p SU_LO]}]] ns bracket ([format %.1f [expr {([p SU_HI]-[p SU_LO])/(1<<[p BISECT])*1e12}]] ps) give the smallest passing value. Setup \"D rising\": D rises\n"
    append o "  before the edge (the flop captures 1). Hold, in Liberty's naming: \"D rising\" is D rising back after the edge while\n"
    append o "  the flop captures 0 (\"D falling\" the reverse); negative means D may change before the edge.\n"
    append o "- Reset / set to Q: RESET_B or SET_B 50 % (falling, CLK low) to Q 50 %, Q into 5 fF.\n"
    append o "- Energy per clock cycle: VDD x the charge from the cell's own supply over two $cyc ns clock cycles / 2, Q into 5 fF,\n"
    append o "  with D toggling (D changes once a cycle: Q rises and falls once in the two cycles) or D still at 0 (only the clock moves).\n"
    append o "- Leakage: VDD x supply current with CLK low and D = Q, for Q = 0 and Q = 1 (the aim uses their mean), after a\n"
    append o "  transient to [format %g [expr {[p TLEAK]*1e3}]] ms with Gear integration (every node settles to its DC state; floating stack nodes take\n"
    append o "  microseconds), gmin [format %g [p GMIN_LEAK]] S (at the default 1e-12 S the gmin currents, about 20 pA a cell, swamp\n"
    append o "  the device leakage; 1e-17 S changes the result by under 0.5 %); n/a unless the samples at [format %g [expr {[p TLEAK]*0.5e3}]] and\n"
    append o "  [format %g [expr {[p TLEAK]*1e3}]] ms agree within [expr {round([p SETTLED]*100)}] % and Q is at its rail.\n"
    append o "- Input capacitance: charge from the pin's source over each edge / VDD, mean of both edges (includes the Miller\n"
    append o "  charge); D with CLK low (master open), CLK with D = 0.\n"
    append o "- Aims (issue 3): CLK-to-Q (rise and fall, each load) no more than 10 % worse than the kit's (ours <= [p CQ_AIM] x kit), setup\n"
    append o "  (D rising and falling) no more than 10 % worse (ours <= kit + [expr {round([p SU_AIM]*100)}] % of |kit|), area no more than [p AREA_AIM] x the kit's, leakage\n"
    append o "  (mean) lower. Every figure is compared as measured; a verdict \"misses\" is a miss.\n\n"

    # area
    append o "## Area (LEF SIZE)\n\n| cell | ours W x H (um) | ours um2 | kit W x H (um) | kit um2 | ratio | aim <= [p AREA_AIM] x |\n|---|---|---:|---|---:|---:|---|\n"
    set verdict [dict create]
    foreach c $cells {
        lassign [lef_size $c] w h
        if {![dict exists $ksize ${::KIT}__$c]} { die "the kit LEF has no ${::KIT}__$c" }
        lassign [dict get $ksize ${::KIT}__$c] kw kh
        set a [expr {$w*$h}]; set ka [expr {$kw*$kh}]; set r [expr {$a/$ka}]
        set v [expr {$r <= [p AREA_AIM] + 1e-9 ? "meets" : "misses"}]
        dict set verdict "$c area" $v
        append o [format "| %s | %.3f x %.3f | %.3f | %.3f x %.3f | %.3f | %.3f | %s |\n" $c $w $h $a $kw $kh $ka $r $v]
    }
    foreach corner {tt ss} {
        lassign [corner $corner] vdd temp
        append o "\n## $corner ($vdd V, $temp C)\n\n"
        append o "| cell | quantity | unit | ours | kit | ours / kit | aim | verdict |\n|---|---|---|---:|---:|---:|---|---|\n"
        foreach c $cells {
            foreach {m spec} $::METRICS {
                lassign $spec label unit scale f ak
                if {$m eq "rq" && ![has $c RESET_B]} continue
                if {$m eq "sq" && ![has $c SET_B]} continue
                set a [g [dict get $V $corner ours $c] $m]; set k [g [dict get $V $corner kit $c] $m]
                # a ratio only of two positive figures (hold times are negative)
                set r -
                if {$a ne "" && $k ne "" && $a > 0 && $k > 0} { set r [format %.2f [expr {$a / $k}]] }
                set v [aim $ak $a $k]
                if {$v ne ""} { dict lappend verdict "$c $corner$ak" $v }
                set note ""
                foreach side {ours kit} {
                    if {[dict exists $V $corner $side $c ${m}_why] && [dict get $V $corner $side $c ${m}_why] ne ""} {
                        append note " ($side: [dict get $V $corner $side $c ${m}_why])"
                    }
                }
                append o "| $c | $label$note | $unit | [fmt $a $scale $f] | [fmt $k $scale $f] | $r | [aim_text $ak] | $v |\n"
            }
        }
    }
    # summary
    append o "\n## Verdict against the aims\n\n| cell | area | CLK-to-Q tt | CLK-to-Q ss | setup tt | setup ss | leakage tt | leakage ss |\n|---|---|---|---|---|---|---|---|\n"
    foreach c $cells {
        set row "| $c | [dict get $verdict "$c area"] |"
        foreach ak {cq su lk} {
            foreach corner {tt ss} {
                set vs [expr {[dict exists $verdict "$c $corner$ak"] ? [dict get $verdict "$c $corner$ak"] : {}}]
                set n [llength $vs]; set miss [llength [lsearch -all $vs misses]]; set none [llength [lsearch -all $vs "no result"]]
                if {!$n} { set t "no result" } elseif {$miss} { set t "misses ($miss of $n)" } elseif {$none} { set t "no result ($none of $n)" } else { set t "meets" }
                append row " $t |"
            }
        }
        append o $row\n
    }
    set total [expr {([clock milliseconds] - $t0) / 1000.0}]
    append o [format "\nRun time: %.1f s for the make target (ngspice sessions, run at once: %s); cells already built are not rebuilt.\n" $total [join $runs ", "]]
    file mkdir [file dirname $outmd]
    spit $outmd $o
    puts "flops: wrote $outmd ([llength $cells] cells) in [format %.1f $total] s"
}

set KITDIR [expr {[info exists ::env(KITDIR)] ? $::env(KITDIR) : [file join $BUILD flops kit]}]
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set args [lassign $argv mode]
if {[catch {
    switch -- $mode {
        kitports { if {[llength $args] != 2} { die "usage: flops.tcl kitports DIR CELL" }; kitports {*}$args }
        run      { if {[llength $args] < 3} { die "usage: flops.tcl run CORNER OUTDIR CELL..." }; run {*}$args }
        report   { if {[llength $args] < 4} { die "usage: flops.tcl report OUT.md TTDIR SSDIR CELL..." }; report {*}$args }
        default  { die "usage: flops.tcl kitports DIR CELL | run CORNER OUTDIR CELL... | report OUT.md TTDIR SSDIR CELL..." }
    }
} msg]} { die $msg }
