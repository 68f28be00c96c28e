# Tap characterization of the two-phase clock generator (pipeline/gen.v, top clkgen2ph) on the cells' RC
# extractions joined by ideal wires (pipeline/gen_net.tcl; the routed block's extraction replaces it when it
# exists).  One ngspice session per corner runs every tap: select sources altered, tran, meas.
#   tclsh pipeline/gen.tcl run CORNER OUTDIR ?VERILOG? ?TAPS?   characterize (every tap, or the labels in TAPS);
#                                                        writes OUTDIR/taps.txt (one tap a line)
#   tclsh pipeline/gen.tcl table OUT.md DIR_tt DIR_ss SC  the tap table (markdown) from two runs and the
#                                                        time-step check's results (SC/<corner>/stepcheck.txt)
#   tclsh pipeline/gen.tcl check ?-damaged? REF.md CORNER=DIR ...   taps monotonic and within TOL of REF.md
#   tclsh pipeline/gen.tcl cells ?VERILOG?               the library cells the generator uses (for make)
#   tclsh pipeline/gen.tcl netlist OUT.spice ?VERILOG?   .subckt clkgen2ph (ports: its bits, then vdd) with
#                                                        the cells' RC subckts, for other benches
#   tclsh pipeline/gen.tcl block CORNER OUTDIR DESC ?TAPS?   the taps of the generator inside a routed block's
#                                                        RC extraction, DESC its description (file subckt, portmap
#                                                        from the bench's nodes to its ports, tie: other ports
#                                                        -> 0 | 1; blocks/chains/describe.tcl chains_gen.tcl),
#                                                        no CLOAD (the block's own clock load)
# env BUILD (default build), MODELS (default $BUILD/models), SUBST ("cell=netlist ..." replacing extractions).
#
# Bench: CK is an ideal 50 % clock at FREQ (edges SLEW), each output loaded by CLOAD (the CLK pins of one
# ten-stage chain's phase, five dynamic gates of 3.5 to 7 fF, and their wiring).  FREQ 1 GHz, the chains'
# test frequency; the outputs' shortest low phase (about 210 ps at ss, D = 7) still swings rail to rail.
# Range and steps (why 3-bit codes): at the 1 GHz test frequency our gates' data delays (150-280 ps at tt,
# 215-450 ps at ss into 5 fF, reports/dynamic.md) put Domino's overlap limit near 150-210 ps (65-71 % duty) at
# tt and 215-300 ps (72-80 %) at ss; ILP's lies further out.  The duty codes reach 71 % (tt) and 79 % (ss) in
# steps of 31 ps (tt) and 46 ps (ss), the skew codes -123..+91 ps (tt) and -167..+99 ps (ss) in steps of 31
# and 38 ps (pipeline/gen_taps.md).  A 4th bit (finer steps or a wider range) needs 30-stage lines (the
# generator 1.6 x larger) and 31 runs a corner instead of 15: about 2.5 x this characterization's time,
# which make test cannot spend (15 runs a corner took 314 s at tt and 373 s at ss on a loaded machine).
# The taps (proc taps): every duty code D at the skew code SREF (the one nearest zero skew, checked), and
# every skew code S at the duty code DREF; 15 runs, the point (DREF, SREF) shared.  Each run is its own tran
# in the corner's one ngspice session (KLU solver).  After SETTLE (longer than the latency CK -> CLK at the
# corner, checked: the phases' edges of the period before the last must be one period earlier) the last
# period's edges of each phase give:
#   duty1, duty2   high time of CLK1, CLK2 (crossing VDD/2) over the period, %
#   overlap        mean high time - T/2, ps (what the duty code adds; the same at any FREQ while T/2 > it)
#   skew           CLK2 against CLK1: (rise2 - rise1 - T/2 + fall2 - fall1 - T/2) / 2, ps (> 0: CLK2 late)
# A tap whose phases do not both swing to within SWING of each rail over the last period is "noclock".
# STEP 20 ps: `gen.tcl stepcheck` (make gen-stepcheck) runs the end taps again at STEP / 10 and prints the
# largest differences; measured: see pipeline/gen_taps.md (written with the table when the check has run).
set LIB sky130_lp_sc_12t
# corner: VDD, temperature, TSTOP.  The phases' first edges come one latency after CK starts (at D = S = 7:
# CLK1 rises at 1.97 ns and CLK2 falls at 3.25 ns at tt, 3.75 and 4.14 ns at ss) and the first cycles are not
# yet periodic (CLK1's second rise is 10 ps off its period at tt, 5 ps at ss, its third 0.5 ps; CLK2's second
# rise 2 ps at tt, 0.8 ps at ss): TSTOP makes the last rise of CLK1 at least the third, and tap_result holds
# every last edge within STABLE of a period after the one before (ss: 6.4 ns left tap r7_4 1.4 ps off, so
# one period more).
set CORNERS {tt {1.80 25 4.9e-9} ss {1.60 100 7.4e-9}}
set P [dict create FREQ 1.0e9 SLEW 20e-12 CLOAD 50e-15 STEP 20e-12 SWING 0.10 \
    TOP clkgen2ph NBITS 3 SREF 4 DREF 3 STABLE 1e-12]
# check: duty within TOL_DUTY percentage points, overlap and skew within TOL_PS of the table
set TOL {TOL_DUTY 1.0 TOL_PS 5.0}
set HERE [file dirname [file normalize [info script]]]
set ROOT [file dirname $HERE]
source [file join $HERE gen_net.tcl]

set DIE_RC 1
proc die {msg} { puts "error: $msg"; exit $::DIE_RC }
proc p {k} { dict get $::P $k }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# the taps: {label D S}.  D<k>: duty code k at the skew code SREF; S<k>: skew code k at the duty code DREF.
# D only moves the falling edges of both phases (the reset lines), S only CLK2 as a whole (its skew line), so
# the duty sweep's skew and the skew sweep's duty cycles show how far the two are independent.
proc taps {} {
    set out {}
    set n [expr {1 << [p NBITS]}]
    for {set k 0} {$k < $n} {incr k} { lappend out [list D$k $k [p SREF]] }
    for {set k 0} {$k < $n} {incr k} { lappend out [list S$k [p DREF] $k] }
    return $out
}
# the ngspice runs: one per distinct {D S}, named r<D>_<S>
proc runs {taps} { lsort -unique [lmap t $taps {lrange $t 1 2}] }
proc run_id {d s} { return r${d}_$s }

# ------------------------------------------------------------------ deck
proc deck {corner net taps} {
    lassign [dict get $::CORNERS $corner] vdd temp tstop
    set T [expr {1.0 / [p FREQ]}]; set s [p SLEW]
    set bits [lmap b [lrange {0 1 2 3 4 5 6 7} 0 [expr {[p NBITS] - 1}]] {set b}]
    set d "* two-phase generator taps, corner $corner ($vdd V, $temp C), written by pipeline/gen.tcl\n"
    append d ".include [file normalize $::MODELS/$corner.spice]\n.options klu\n.temp $temp\nVdd vdd 0 DC $vdd\n"
    append d [dict get $net text]
    append d "VCK CK 0 PULSE(0 $vdd 0 $s $s [expr {$T/2 - $s}] $T)\n"
    foreach b $bits { append d "VD_$b D_$b 0 DC 0\nVS_$b S_$b 0 DC 0\n" }
    if {[p CLOAD] > 0} { foreach o {CLK1 CLK2} { append d "C$o $o 0 [p CLOAD]\n" } }
    set from [expr {$tstop - $T}]
    set h [expr {$vdd / 2}]
    # every edge of each kind (rise=1 ...), the last two are taken (edges ask for more than there are fail quietly)
    set nedge [expr {int(ceil($tstop / $T)) + 1}]
    append d ".control\n"
    foreach r [runs $taps] {
        lassign $r dc sc
        set l [run_id $dc $sc]
        foreach b $bits {
            append d "alter VD_$b dc=[expr {(($dc >> $b) & 1) * $vdd}]\nalter VS_$b dc=[expr {(($sc >> $b) & 1) * $vdd}]\n"
        }
        append d "tran [p STEP] $tstop\n"
        foreach o {1 2} {
            foreach e {rise fall} k {r f} {
                for {set n 1} {$n <= $nedge} {incr n} { append d "meas tran ${l}_$k${o}_$n when v(CLK$o)=$h $e=$n\n" }
            }
            append d "meas tran ${l}_hi$o max v(CLK$o) from=$from to=$tstop\nmeas tran ${l}_lo$o min v(CLK$o) from=$from to=$tstop\n"
        }
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
}

# ------------------------------------------------------------------ results
proc wrap {x T} { expr {$x - $T * floor($x / $T + 0.5)} }

# one tap's numbers from the measured edges: dict duty1 duty2 overlap skew, or {} (no clock)
proc tap_result {m l vdd} {
    set T [expr {1.0 / [p FREQ]}]
    foreach k {hi1 lo1 hi2 lo2} {
        if {![dict exists $m ${l}_$k]} { return {} }
        set $k [dict get $m ${l}_$k]
    }
    set sw [expr {[p SWING] * $vdd}]
    if {$hi1 < $vdd - $sw || $hi2 < $vdd - $sw || $lo1 > $sw || $lo2 > $sw} { return {} }
    # the last edge of each kind, and the one before it: one period apart (else TSTOP is too short)
    foreach k {r1 f1 r2 f2} {
        set n 1
        while {[dict exists $m ${l}_${k}_$n]} { incr n }
        if {$n < 3} { error "$l: fewer than two edges $k (lengthen TSTOP)" }
        set $k [dict get $m ${l}_${k}_[expr {$n - 1}]]
        set gap [expr {[set $k] - [dict get $m ${l}_${k}_[expr {$n - 2}]] - $T}]
        if {abs($gap) > [p STABLE]} { error "$l: edge $k moved [format %.2f [expr {$gap * 1e12}]] ps from the period before (not settled: lengthen TSTOP)" }
    }
    set h1 [expr {$f1 - $r1 - $T * floor(($f1 - $r1) / $T)}]
    set h2 [expr {$f2 - $r2 - $T * floor(($f2 - $r2) / $T)}]
    set sk [expr {([wrap [expr {$r2 - $r1 - $T/2}] $T] + [wrap [expr {$f2 - $f1 - $T/2}] $T]) / 2}]
    dict create duty1 [expr {100 * $h1 / $T}] duty2 [expr {100 * $h2 / $T}] \
        overlap [expr {(($h1 + $h2) / 2 - $T / 2) * 1e12}] skew [expr {$sk * 1e12}]
}

# the generator's netlist from VERILOG (default pipeline/gen.v)
proc gen_spec_net {{vfile ""} {prefix ""}} {
    if {$vfile eq ""} { set vfile [file join $::HERE gen.v] }
    set spec [dict create file $vfile top [p TOP] celldir [file join $::BUILD cells] subst $::SUBST prefix $prefix]
    if {[catch {gen_netlist $spec} net]} { die "netlist of $vfile: $net" }
    foreach b {CK D_0 D_1 D_2 S_0 S_1 S_2 CLK1 CLK2} {
        if {$b ni [dict get $net ports]} { die "[p TOP] in $vfile has no port bit $b" }
    }
    return $net
}

# the library cells VERILOG instantiates (no netlists needed)
proc gen_cells {{vfile ""}} {
    if {$vfile eq ""} { set vfile [file join $::HERE gen.v] }
    if {[catch {vl_flatten [vl_read $vfile] [p TOP]} leaves]} { die "$vfile: $leaves" }
    lsort -unique [lmap l $leaves {lindex $l 1}]
}

# (cell subckts, instances and inner nets prefixed clkgen_, so the text can join other netlists)
proc netlist {out {vfile ""}} {
    set net [gen_spec_net $vfile clkgen_]
    set t "* [p TOP]: pipeline/gen.v on the cells' RC extractions (pipeline/gen.tcl netlist)\n[dict get $net subckts]"
    append t ".subckt [p TOP] [dict get $net ports] vdd\n[dict get $net instances].ends\n"
    spit $out $t
}

# characterize the taps (all, or the labels in ONLY) at CORNER; OUTDIR/taps.txt: one tap a line
proc run {corner dir {vfile ""} {only ""}} {
    if {![dict exists $::CORNERS $corner]} { die "unknown corner '$corner' (know [dict keys $::CORNERS])" }
    if {![file exists $::MODELS/$corner.spice]} { die "no models $::MODELS/$corner.spice (tclsh char/models.tcl)" }
    lassign [dict get $::CORNERS $corner] vdd
    set taps [taps]
    if {[llength $only]} {
        set taps [lmap t $taps {expr {[lindex $t 0] in $only ? $t : [continue]}}]
        if {[llength $taps] != [llength $only]} { die "unknown tap in '$only' (taps: [lmap t [taps] {lindex $t 0}])" }
    }
    file mkdir $dir
    set net [expr {[info exists ::BLOCKNET] ? $::BLOCKNET : [gen_spec_net $vfile]}]
    spit $dir/gen.cir [deck $corner $net $taps]
    spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    puts "gen $corner: [llength [runs $taps]] runs for [llength $taps] taps, [dict get $net ninst] cells (one ngspice session)"
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b gen.cir" > $dir/ngspice.log 2>@1} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set m [dict create]
    set h [open $dir/ngspice.log]
    while {[gets $h line] >= 0} {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> k v] && [string is double -strict $v]} { dict set m [string tolower $k] $v }
    }
    close $h
    set out "# corner $corner FREQ [p FREQ] CLOAD [p CLOAD] cells [dict get $net ninst] runs [llength [runs $taps]] ngspice ${secs}s\n"
    foreach tap $taps {
        lassign $tap l dc sc
        if {[catch {tap_result $m [string tolower [run_id $dc $sc]] $vdd} r]} { die $r }
        if {$r eq ""} { append out "$l $dc $sc noclock\n"; continue }
        append out [format "%s %d %d %.2f %.2f %.1f %.1f\n" $l $dc $sc {*}[dict values $r]]
    }
    spit $dir/taps.txt $out
    puts -nonewline $out
    if {$rc} { die "ngspice failed: $msg (see $dir/ngspice.log)" }
    puts "gen $corner: [llength $taps] taps, ngspice ${secs} s"
}

# the generator inside a routed block (mode block): the bench's net dict from the block's description
proc block_net {desc} {
    set d [regsub -all -line {^#.*$} [gn_slurp $desc] ""]
    foreach k {file subckt portmap} { if {![dict exists $d $k]} { die "$desc has no $k" } }
    lassign [gn_read_subckt [dict get $d file] [dict get $d subckt]] ports body
    set pm [dict get $d portmap]
    set tie [expr {[dict exists $d tie] ? [dict get $d tie] : {}}]
    foreach b {CK D_0 D_1 D_2 S_0 S_1 S_2 CLK1 CLK2 vdd 0} { if {![dict exists $pm $b]} { die "$desc maps no port to $b" } }
    set nodes {}
    foreach p $ports {
        set i [lsearch -exact [dict values $pm] $p]
        if {$i >= 0} { lappend nodes [lindex [dict keys $pm] $i]
        } elseif {[dict exists $tie $p]} { lappend nodes [expr {[dict get $tie $p] ? "vdd" : "0"}]
        } else { lappend nodes blk_$p }
    }
    set sub [dict get $d subckt]
    dict create text ".subckt $sub $ports\n$body.ends\nXblk $nodes $sub\n" ninst "block [dict get $d file]"
}

# the end taps at STEP and at STEP / 10, both corners given: the largest difference of each column
proc stepcheck {corner dir} {
    set only {D0 D7 S0 S7}
    run $corner $dir/coarse "" $only
    dict set ::P STEP [expr {[p STEP] / 10}]
    run $corner $dir/fine "" $only
    set a [read_taps $dir/coarse]; set b [read_taps $dir/fine]
    set worst {0 0 0 0}
    dict for {l v} $a {
        foreach i {0 1 2 3} { lset worst $i [expr {max([lindex $worst $i], abs([lindex $v [expr {$i + 2}]] - [lindex [dict get $b $l] [expr {$i + 2}]]))}] }
    }
    set t [format "stepcheck %s: STEP %g ps against %g ps on %s: duty1 %.2f %%, duty2 %.2f %%, overlap %.1f ps, skew %.1f ps" \
        $corner [expr {[p STEP] * 1e13}] [expr {[p STEP] * 1e12}] $only {*}$worst]
    spit $dir/stepcheck.txt $t\n
    puts $t
}

# taps.txt -> dict label -> {D S duty1 duty2 overlap skew} (noclock: {D S})
proc read_taps {dir} {
    set f [file join $dir taps.txt]
    if {![file exists $f]} { die "no $f (run gen.tcl run first)" }
    set r [dict create]
    foreach line [split [gn_slurp $f] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [split $line]
        dict set r [lindex $w 0] [expr {[lindex $w 3] eq "noclock" ? [lrange $w 1 2] : [lrange $w 1 end]}]
    }
    return $r
}

set BUILD [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $ROOT build]}]
set MODELS [expr {[info exists ::env(MODELS)] ? $::env(MODELS) : [file join $BUILD models]}]
set SUBST [dict create]
if {[info exists ::env(SUBST)]} { foreach a $::env(SUBST) { lassign [split $a =] c f; dict set SUBST $c $f } }
source [file join $HERE gen_table.tcl]
set args [lassign $argv mode]
switch -- $mode {
    run     { if {[llength $args] < 2} { die "usage: gen.tcl run CORNER OUTDIR ?VERILOG? ?TAPS?" }; run {*}$args }
    table   { if {[llength $args] != 4} { die "usage: gen.tcl table OUT.md DIR_tt DIR_ss STEPCHECK_DIR" }; table {*}$args }
    check   { if {[llength $args] < 2} { die "usage: gen.tcl check ?-damaged? REF.md CORNER=DIR ..." }; check {*}$args }
    cells   { puts [gen_cells {*}$args] }
    stepcheck { if {[llength $args] != 2} { die "usage: gen.tcl stepcheck CORNER OUTDIR" }; stepcheck {*}$args }
    block   {
        if {[llength $args] < 3} { die "usage: gen.tcl block CORNER OUTDIR DESC ?TAPS?" }
        lassign $args corner dir desc only
        set BLOCKNET [block_net $desc]
        dict set P CLOAD 0
        # two periods more to settle: in the block the last edges still moved 1.2 ps a period at TSTOP
        dict for {c v} $CORNERS { dict set CORNERS $c [lreplace $v 2 2 [expr {[lindex $v 2] + 2.0 / [p FREQ]}]] }
        run $corner $dir "" $only
    }
    netlist { if {[llength $args] < 1} { die "usage: gen.tcl netlist OUT.spice ?VERILOG?" }; netlist {*}$args }
    default { die "usage: gen.tcl run|table|check|cells|netlist ... (see the head of pipeline/gen.tcl)" }
}
