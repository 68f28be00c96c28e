# The chain bench (issue 7): the deck, the ngspice session, one simulated point and its judgement.
# Sourced by pipeline/sweep.tcl.  Conventions (seconds, volts; the point's fields):
#   T  clock period        D  duty cycle of CLK1 and CLK2 (fraction, at the 50 % crossings)
#   s  skew of CLK2 against CLK1 (> 0: CLK2 delayed, < 0: advanced)
#   bits  the launched sequence    one  the level of a launched 1 (default VDD)
# Timing of one point (t0 = one period of precharge for every stage first):
#   CLK1 rises at t0 + nT and falls at t0 + nT + DT; CLK2 rises at t0 + nT + T/2 + s, falls DT later.
#   bit n is at stage 1's input during CLK1 cycle n: launched at CLK1's fall in cycle n-1 (the launch flop's
#   edge: stage 1 is precharging then), bit 0 from t = 0.
#   stage k (k = 1..10) evaluates bit n in cycle n + ceil(k/2) - 1, on CLK1 (odd k) or CLK2 (even k).
#   the capture takes stage 10 at CLK1's rise in cycle n + 5 (the capture flop's edge: stage 10 is still
#   evaluating then whenever the phases overlap); latency 5 cycles.
# Judgement of every stage in every window (evaluation of bit n, one period from its clock's rise):
#   expected 1 (Domino: the bit; ILP: the bit at even stages, its inverse at odd ones): the peak reaches
#     HI x VDD;  expected 0: the output stays below LO x VDD;  and the captured bit equals the launched one.
# A failing window is classified; the failure of the earliest bit at the lowest stage (the capture counting as
# stage 11) names the class and the first stage where it shows:
#   precharge   DYN was below PRE x VDD, or the output still above LO x VDD, when the stage's clock rose
#   sliding     the stage evaluated data meant for the next phase: a false 1 that rises after the
#               previous stage has started evaluating the next bit and passed it a 1 (Domino), or a 1 cut
#               short when the previous stage's next bit discharged DYN during the overlap, so the next stage
#               missed it (ILP); the stage named is the one that took the next bit
#   evaluation  a 1 that did not reach HI x VDD, a 0 that rose above LO x VDD for any other reason (an input
#               1 too late or too weak), or stage 10 not settled at the capture edge
set CORNERS {tt {1.80 25} ss {1.60 100}}
set TRAN_TIMEOUT 240
set NRETRY 0
# SLEW: clock and data edges (0-100 %); TSTEP: tran step; HI/LO/PRE: levels (x VDD) of the judgement;
# LATENCY: cycles from launch to capture; TCQ: the ideal source's delay after CLK1's fall (ideal launch only)
# The dfbbp_1 launch and capture (see chain.tcl for the circuit):
#   LTCQ   the middle of the launch flop's Q transition, measured in the chain by `calibrate`, per corner:
#          from its clock edge, the earliest time Q leaves its old level by LO x VDD (LL) and the latest it
#          comes within LO x VDD of the new one (LA), over rising and falling Q; LTCQ = (LL + LA) / 2.  The
#          launch clock CLKL rises LTCQ + (1 - D) T/2 before CLK1's rise (both at 50 %): Q's transition is
#          centred in stage 1's precharge (CLK1 low, (1 - D) T long) and stays inside it, so that stage 1's
#          input is within LO x VDD of its bit through every evaluation, while (1 - D) T >= LA - LL.
#   CAPD   the capture clock CLKC rises CAPD after its reference (CLK2's fall, or see CUT), or half-way
#          through CLK2's low phase if that comes first (the edge stays inside stage 10's precharge: measured, an edge at the next CLK2
#          rise lost a 1 at 85 % duty): stage 10 (a CLK2 stage) holds its output until it precharges after
#          CLK2's fall, and the flop's hold is negative (it samples D before its edge), so the edge goes
#          late to give the flop's setup the whole of stage 10's output pulse; too late and the pulse has
#          gone before the flop samples.  Set per corner by `calibrate`: the middle of the range of edges
#          that capture at the test frequency at each family's lowest working duty.
#   CUT    per family: an ILP stage 10 holding a 1 (its DYN high) loses it when stage 9 evaluates the next
#          bit during the overlap and its 1 discharges stage 10's DYN; that comes CUT after CLK1's next rise
#          (measured at ss, D 75 %, skew +325 ps: the 1 fell 610 ps after CLK1's rise, 25 ps before CLK2's
#          fall).  The capture edge then takes CLK1's next rise + CUT - (stage 10's fall after CLK2's fall)
#          as its reference when that comes before CLK2's fall, so that the flop samples before the 1 goes.
#          Domino has no such cut (its 1 needs DYN low, which the next bit cannot undo: a false 1 on a 0
#          is a sliding failure of stage 10 itself): empty.  Set by `calibrate`.
#   DHOLD  the launch flop's D changes DHOLD after the previous launch edge (its hold is negative): a whole
#          period less DHOLD is left for its setup
#   QREAD  the capture flop's Q is read QREAD after its edge: its measured CLK-to-Q (90 %) plus 30 ps
#   FLOPH  CLKL and CLKC are high FLOPH of the chain's period, whatever the duty of CLK1/CLK2: the flop's
#          master (open while its clock is low) is the slow half at ss (char/resolve.tcl, dfbbp_1 alone at ss:
#          every bit decided up to 1.02 GHz with its clock 40 % high, 0.90 GHz with 60 %), so the low phase is
#          the longer one.
set P [dict create SLEW 30e-12 TSTEP 20e-12 HI 0.80 LO 0.25 PRE 0.90 LATENCY 5 TCQ 50e-12 \
    LTCQ 0 CAPD {dom 0 ilp 0} CUT {dom {} ilp {}} CAPD0 100e-12 CAPRES 20e-12 DHOLD 100e-12 QREAD 0 FLOPH 0.4 MARGIN 50e-12]
# data: WARMUP zeros (simulated, not judged: the chains start from the DC operating point, where the complex
# stages' inner stack nodes are not where a running pipeline leaves them), then the judged sequence SEQ:
# groups of consecutive ones and zeros, then NPRBS bits of PRBS7 (x^7 + x^6 + 1, the bits shifted in from
# the seed 0110011).  (Every point simulates WARMUP + SEQ + LATENCY + 1 periods: the sequence's length is
# most of make test's time.)
set WARMUP 2
set GROUPS {1 1 1 0 0 0 1 1 0 0}
set NPRBS 6
proc prbs7 {seed n} {
    set r $seed; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($r >> 6) ^ ($r >> 5)) & 1}]
        set r [expr {(($r << 1) | $b) & 0x7f}]
        lappend out $b
    }
    return $out
}
set SEQ [concat $GROUPS [prbs7 0x33 $NPRBS]]

proc p {k} { dict get $::P $k }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc fmt_ps {t} { format %.1f [expr {$t * 1e12}] }
proc ps2 {t} { expr {[format %.2f [expr {$t * 1e12}]] * 1e-12} }

# ------------------------------------------------------------------ the decks: one circuit per chain
# Each chain is its own circuit (deck_<tag>.cir) with its own sources, all loaded into the one session of the
# corner (`source`, then `setcirc` before each point): a point simulates only its own chain, so it repeats bit
# for bit whatever ran before (a marginal Domino point read 1.09 V alone and 0.50 V at stage 10 with the ILP
# chain switching in the same tran), and the matrix holds one chain (half the time of both in one circuit).
proc write_deck {dir corner chains} {
    lassign [dict get $::CORNERS $corner] vdd temp
    set ::VECS [dict create]; set ::CHAINS [dict create]
    foreach spec $chains {
        set tag [dict get $spec tag]
        foreach {k s} {clk1 c1 clk2 c2 clk1b cl clkc cc in in d d} { dict set spec $k ${tag}_$s }
        set c [chain_netlist $spec]
        set d "* chain_$tag, corner $corner ($vdd V, $temp C), written by pipeline/sweep.tcl\n"
        append d ".include [file normalize $::MODELS/$corner.spice]\n.temp $temp\n.options klu noinit\nVdd vdd 0 DC $vdd\n"
        append d [dict get $c text]
        # sources start idle (clocks and data low); every point alters them.  The data source drives stage
        # 1 (ideal launch) or the launch flop's D (dfbbp).
        set launch [dict get $c launch]
        set dnode [expr {$launch eq "dfbbp" ? "${tag}_d" : "${tag}_in"}]
        foreach s {c1 c2 cl cc} { append d "V${tag}$s ${tag}_$s 0 PULSE(0 0 0 [p SLEW] [p SLEW] 1e-9 2e-9)\n" }
        append d "V${tag}in $dnode 0 PWL([pwl_data {} 1e-9 0.5 0 ideal])\n"
        set vecs [concat [dict get $c out] [dict get $c dyn] [list ${tag}_in]]
        if {[dict get $c q] ne ""} { lappend vecs [dict get $c q] }
        set vecs [lmap v $vecs {string tolower "v($v)"}]
        append d ".save [join $vecs]\n.end\n"
        dict set ::VECS $tag $vecs
        spit $dir/deck_$tag.cir $d
        dict set ::CHAINS $tag [dict merge $spec [dict create out [dict get $c out] dyn [dict get $c dyn] \
            cells [dict get $c cells] q [dict get $c q] launch $launch]]
    }
    spit $dir/.spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# the launch clock's rising 50 % crossing for bit n (dfbbp)
proc t_launch {T n D} {
    expr {$T + $n * $T - [p LTCQ] - (1 - $D) * $T / 2}
}
# the capture clock's rising 50 % crossing for bit n (dfbbp): stage 10 evaluates bit n in cycle n + 4
# (the reference is CLK2's fall, or CLK1's next rise + CUT of the family if that comes first: see CUT)
proc t_capture {pt n fam} {
    dict with pt {
        set c2f [expr {$T + ($n + 4) * $T + $T / 2 + $s + $D * $T}]
        set c1r [expr {$T + ($n + 5) * $T}]
        set cut [dict get [p CUT] $fam]
        set ref [expr {$cut eq "" ? $c2f : min($c2f, $c1r + $cut)}]
        expr {$ref + min([dict get [p CAPD] $fam], (1 - $D) * $T / 2)}
    }
}
# PWL of the data: a fixed number of points (2 per bit) so that `alter` can replace it.
#   ideal: stage 1's input; bit n (n >= 1) crosses 50 % TCQ after CLK1's fall in cycle n-1
#   dfbbp: the launch flop's D; bit n (n >= 1) crosses 50 % DHOLD after the launch edge of bit n-1
# (times at or before 0, possible for the warm-up zeros, are moved to tiny increasing times)
proc pwl_data {bits T D vone launch} {
    set n [expr {$::WARMUP + [llength $::SEQ]}]
    if {![llength $bits]} { set bits [lrepeat $n 0] }
    set v [lmap b $bits {expr {$b * $vone}}]
    set pts [list 0 [lindex $v 0]]
    set last 0
    for {set i 1} {$i < $n} {incr i} {
        if {$launch eq "dfbbp"} {
            set tl [expr {[t_launch $T [expr {$i - 1}] $D] + [p DHOLD] - [p SLEW] / 2}]
        } else {
            set tl [expr {$T + ($i - 1) * $T + $D * $T + [p TCQ] - [p SLEW] / 2}]
        }
        if {$tl <= $last} {
            if {$i > $::WARMUP} { error "bit [expr {$i - $::WARMUP}] of the data would start at or before t = 0" }
            set tl [expr {$last + 1e-15}]
        }
        set t2 [expr {$tl + [p SLEW]}]
        lappend pts [format %.6g $tl] [lindex $v $i-1] [format %.6g $t2] [lindex $v $i]
        set last $t2
    }
    join $pts " "
}

# ------------------------------------------------------------------ the session
proc ng_open {dir} {
    set cmd [list sh -c "cd '$dir' && exec ngspice -p 2>>ngspice.err"]
    set ::NG [open |$cmd r+]
    fconfigure $::NG -buffering line -blocking 0
    set ::NGDIR $dir
    close [open $dir/ngspice.err a]; set ::NGERR [file size $dir/ngspice.err]
    if {![info exists ::NGLOG]} { set ::NGLOG [open $dir/ngspice.log a] }
    ng_cmd "echo session" 60
    # every chain's circuit, then its number in the session (`setcirc` lists them, newest first)
    foreach f [lsort [glob -nocomplain -directory $dir deck_*.cir]] { ng_cmd "source [file tail $f]" 120 }
    set ::CIRC [dict create]
    foreach line [ng_cmd "setcirc" 60] {
        if {[regexp {^\S*\s+(\d+)\s+\*?\s*chain_(\S+),} $line -> num tag]} { dict set ::CIRC $tag $num }
    }
    dict for {tag -} $::CHAINS {
        if {![dict exists $::CIRC [string tolower $tag]]} { error "ngspice did not load the circuit of chain $tag (see $dir/ngspice.log)" }
    }
}
# one command; waits for its end (an echoed marker), at most `timeout` seconds when given
proc ng_cmd {c {timeout 0}} {
    puts $::NG $c; puts $::NG "echo @@DONE"; flush $::NG
    set ::NGOUT {}; set ::NGSTATE run
    fileevent $::NG readable ng_readable
    if {$timeout > 0} { set aid [after [expr {int($timeout * 1000)}] {set ::NGSTATE timeout}] }
    while {$::NGSTATE eq "run"} { vwait ::NGSTATE }
    fileevent $::NG readable {}
    if {[info exists aid]} { after cancel $aid }
    set out $::NGOUT
    if {$::NGSTATE eq "eof"} { error "ngspice ended during '[string range $c 0 80]' (see $::NGDIR/ngspice.err)" }
    if {$::NGSTATE eq "timeout"} { return -code error -errorcode NGTIMEOUT "ngspice gave no answer in $timeout s to '[string range $c 0 80]'" }
    if {[lsearch -regexp $out {(?i)^\s*error}] >= 0} { error "ngspice: [lsearch -inline -regexp $out {(?i)^\s*error}] (in '$c')" }
    # ngspice prints its errors on stderr (ngspice.err): any new line there starting "Error" stops the run
    set sz [file size $::NGDIR/ngspice.err]
    if {$sz > $::NGERR} {
        set h [open $::NGDIR/ngspice.err]; seek $h $::NGERR; set e [read $h]; close $h
        set ::NGERR $sz
        foreach line [split $e \n] {
            if {[regexp -nocase {^\s*error} $line]} { error "ngspice: [string trim $line] (in '[string range $c 0 80]')" }
        }
    }
    return $out
}
proc ng_readable {} {
    while {[gets $::NG line] >= 0} {
        if {$line eq "@@DONE"} { set ::NGSTATE done; return }
        lappend ::NGOUT $line
        puts $::NGLOG $line
    }
    if {[eof $::NG]} { set ::NGSTATE eof }
}
# a session that hangs is killed (its own process id) and started again from the decks
proc ng_restart {} {
    catch { exec kill [pid $::NG] }
    catch { close $::NG }
    puts $::NGLOG "*** session restarted by pipeline/sim.tcl"
    ng_open $::NGDIR
}
proc ng_close {} {
    catch { puts $::NG quit; flush $::NG }
    catch { fconfigure $::NG -blocking 1; close $::NG }
    catch { close $::NGLOG }
    unset -nocomplain ::NGLOG
}

# ------------------------------------------------------------------ one point
# One chain (tag) at one point q {T D s ?bits? ?one?}: alter its circuit's sources, tran, judge.
proc run_point {corner tag q} {
    lassign [dict get $::CORNERS $corner] vdd
    set ch [dict get $::CHAINS $tag]
    set launch [dict get $ch launch]
    set pt [point_defaults $q $vdd]
    set sl [p SLEW]
    set cmds [list "setcirc [dict get $::CIRC [string tolower $tag]]"]
    dict with pt {
        set pw [expr {$D * $T - $sl}]
        if {$pw <= 0 || $D >= 1} { error "duty [expr {$D * 100}] % leaves no pulse at the slew $sl" }
        set td2 [expr {$T + $T / 2 + $s - $sl / 2}]
        if {$td2 < 0} { error "skew [fmt_ps $s] ps is beyond half a period" }
        lappend cmds "alter @V${tag}c1\[pulse\] = \[ 0 $vdd [expr {$T - $sl / 2}] $sl $sl $pw $T \]"
        lappend cmds "alter @V${tag}c2\[pulse\] = \[ 0 $vdd $td2 $sl $sl $pw $T \]"
        set tstop [expr {$T + ([llength $full] + [p LATENCY]) * $T}]
        if {$launch eq "dfbbp"} {
            # CLKL: 50 % duty, its first edge the first one after t = 0 (bits before it are warm-up zeros)
            set n0 0
            while {[t_launch $T $n0 $D] - $sl / 2 < 0} { incr n0 }
            if {$n0 >= $::WARMUP} { error "the launch edge leaves no launch edge for the first bit" }
            set hp [expr {[p FLOPH] * $T - $sl}]
            lappend cmds "alter @V${tag}cl\[pulse\] = \[ 0 $vdd [expr {[t_launch $T $n0 $D] - $sl / 2}] $sl $sl $hp $T \]"
            lappend cmds "alter @V${tag}cc\[pulse\] = \[ 0 $vdd [expr {[t_capture $pt 0 [dict get $ch fam]] - $sl / 2}] $sl $sl $hp $T \]"
            set tstop [expr {max($tstop, [t_capture $pt [expr {[llength $full] - 1}] [dict get $ch fam]] + [p QREAD] + 50e-12)}]
        } else {
            set idle "\[ 0 0 0 $sl $sl 1e-9 2e-9 \]"
            lappend cmds "alter @V${tag}cl\[pulse\] = $idle" "alter @V${tag}cc\[pulse\] = $idle"
        }
        lappend cmds "alter @V${tag}in\[pwl\] = \[ [pwl_data $full $T $D $one $launch] \]"
    }
    # a tran that hangs (no answer in TRAN_TIMEOUT s) or stops on an error is run again, in a fresh session,
    # with half the step; if that fails too, the point gets a `simulator` failure
    set why {}
    foreach ts [list [p TSTEP] [expr {[p TSTEP] / 2}]] {
        if {[catch {
            foreach c $cmds { ng_cmd $c 60 }
            ng_cmd "tran $ts $tstop" $::TRAN_TIMEOUT
        } msg]} {
            lappend why "step [fmt_ps $ts] ps: $msg"
            incr ::NRETRY
            puts "warning: $msg; the session is restarted"
            ng_restart
            continue
        }
        file delete -force $::NGDIR/wave.txt
        ng_cmd "set wr_singlescale"
        ng_cmd "wrdata wave.txt [join [dict get $::VECS $tag]]" 120
        ng_cmd "destroy all" 60
        set w [read_wave $::NGDIR/wave.txt [dict get $::VECS $tag]]
        set r [judge $ch $pt $w $vdd]
        set ::LASTWAVE $w
        if {[llength $why]} { dict set r note [join $why {; }] }
        return $r
    }
    set f [list 0 simulator simulator 0 "no simulation: [join $why {; }]"]
    return [dict create pass 0 fails [list $f] first [dict create simulator $f] cap {} m {} note [join $why {; }]]
}

proc point_defaults {pt vdd} {
    if {![dict exists $pt bits]} { dict set pt bits $::SEQ }
    if {![dict exists $pt one]} { dict set pt one $vdd }
    if {![dict exists $pt s]} { dict set pt s 0.0 }
    if {[llength [dict get $pt bits]] != [llength $::SEQ]} { error "a point's bits must have [llength $::SEQ] bits" }
    dict set pt full [concat [lrepeat $::WARMUP 0] [dict get $pt bits]]
    return $pt
}

# wave: dict with t (list) and each vector name -> list
proc read_wave {file vecs} {
    if {![file exists $file]} { error "ngspice wrote no $file" }
    set cols [concat [list t] $vecs]
    set n [llength $cols]
    set w [dict create]
    set rows [split [string trim [slurp $file]] \n]
    set lists [lrepeat $n {}]
    foreach r $rows {
        if {[llength $r] != $n} { error "$file: a row has [llength $r] columns, want $n" }
        set i 0
        foreach x $r { lset lists $i end+1 $x; incr i }
    }
    foreach c $cols l $lists { dict set w $c $l }
    return $w
}

# ------------------------------------------------------------------ waveform measures
# index of the first sample at or after t
proc idx {tl t} {
    set i [lsearch -sorted -real -bisect $tl $t]
    if {$i < 0} { return 0 }
    if {[lindex $tl $i] < $t} { incr i }
    return $i
}
proc at {tl vl t} {
    set i [idx $tl $t]
    if {$i <= 0} { return [lindex $vl 0] }
    if {$i >= [llength $tl]} { return [lindex $vl end] }
    set t1 [lindex $tl $i-1]; set t2 [lindex $tl $i]; set v1 [lindex $vl $i-1]; set v2 [lindex $vl $i]
    expr {$t2 > $t1 ? $v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1) : $v2}
}
# in [ta, tb): max, min, first rising crossing of h, the first falling crossing after it, the first rising
# crossing of l
proc window {tl vl ta tb h {l ""}} {
    if {$l eq ""} { set l $h }
    set i0 [idx $tl $ta]; set i1 [idx $tl $tb]
    set v0 [at $tl $vl $ta]
    set mx $v0; set mn $v0; set up ""; set dn ""; set lup ""
    set prev $v0; set tp $ta
    for {set i $i0} {$i < $i1} {incr i} {
        set t [lindex $tl $i]; set v [lindex $vl $i]
        if {$v > $mx} { set mx $v }
        if {$v < $mn} { set mn $v }
        if {$lup eq "" && $prev < $l && $v >= $l} { set lup [expr {$tp + ($t - $tp) * ($l - $prev) / ($v - $prev)}] }
        if {$up eq ""} {
            if {$prev < $h && $v >= $h} { set up [expr {$tp + ($t - $tp) * ($h - $prev) / ($v - $prev)}] }
        } elseif {$dn eq "" && $prev >= $h && $v < $h} {
            set dn [expr {$tp + ($t - $tp) * ($prev - $h) / ($prev - $v)}]
        }
        set prev $v; set tp $t
    }
    list $mx $mn $up $dn $lup
}

# ------------------------------------------------------------------ judgement
proc expected_out {fam k b} { expr {$fam eq "ilp" && $k % 2 ? !$b : $b} }
proc t_rise {pt k n} {
    dict with pt {
        set c [expr {$n + ($k + 1) / 2 - 1}]
        expr {$T + $c * $T + ($k % 2 ? 0 : $T / 2 + $s)}
    }
}

proc judge {ch pt w vdd} {
    set fam [dict get $ch fam]
    set tl [dict get $w t]; set tmax [lindex $tl end]
    # indices run over the full sequence (warm-up bits first); failures and m are reported by sequence index
    set T [dict get $pt T]; set D [dict get $pt D]; set bits [dict get $pt full]; set W $::WARMUP
    set h [expr {$vdd / 2}]
    set m [dict create]
    set fails {}
    set nb [llength $bits]
    for {set k 1} {$k <= 10} {incr k} {
        set ol [dict get $w [string tolower "v([lindex [dict get $ch out] $k-1])"]]
        set dl [dict get $w [string tolower "v([lindex [dict get $ch dyn] $k-1])"]]
        for {set n 0} {$n < $nb} {incr n} {
            set tr [t_rise $pt $k $n]; set tf [expr {$tr + $D * $T}]
            set te [expr {min($tr + $T, $tmax)}]
            lassign [window $tl $ol $tr $te $h [expr {[p LO] * $vdd}]] peak - up dn lup
            set o0 [at $tl $ol $tr]
            set dpre [at $tl $dl $tr]
            lassign [window $tl $dl $tr $tf $h] - dmin
            if {$up ne ""} { set width [expr {($dn ne "" ? $dn : $te) - $up}] } elseif {$o0 > $h} {
                set width [expr {($dn ne "" ? $dn : $te) - $tr}]; set up $tr
            } else { set width 0 }
            set e [expected_out $fam $k [lindex $bits $n]]
            dict set m $k $n [dict create tr $tr tf $tf peak $peak up $up dn $dn lup $lup width $width dpre $dpre dmin $dmin o0 $o0 e $e]
        }
    }
    # capture: ideal, stage 10 at CLK1's rise; dfbbp, the capture flop's Q QREAD after its edge.  A wrong
    # capture where stage 10 itself was right for that bit is the flop's failure (class capture); where
    # stage 10 was wrong, stage 10's own failure names it first.
    set cap {}
    set dff [expr {[dict get $ch q] ne ""}]
    set o10 [dict get $w [string tolower "v([lindex [dict get $ch out] end])"]]
    if {$dff} { set qv [dict get $w [string tolower "v([dict get $ch q])"]] }
    for {set n $W} {$n < $nb} {incr n} {
        if {$dff} {
            set ts [expr {[t_capture $pt $n $fam] + [p QREAD]}]
            set v [at $tl $qv $ts]
            set src "the capture flop's Q [fmt_ps [p QREAD]] ps after its edge"
        } else {
            set ts [expr {$T + ($n + [p LATENCY]) * $T}]
            set v [at $tl $o10 $ts]
            set src "stage 10 at the capture edge"
        }
        lappend cap [expr {$v > $h}]
        if {[lindex $cap end] != [lindex $bits $n]} {
            set x [dict get $m 10 $n]
            set ok10 [expr {[dict get $x e] ? [dict get $x peak] >= [p HI] * $vdd : [dict get $x peak] <= [p LO] * $vdd}]
            lappend fails [list $ts [expr {$dff && $ok10 ? "capture" : "evaluation"}] capture $n [format "bit %d: captured %d, launched %d (%.2f V, %s)" [expr {$n - $W}] [lindex $cap end] [lindex $bits $n] $v $src]]
        }
    }
    # launch: stage 1's input must be at its bit (within LO x VDD) when stage 1's clock rises, and stay there
    # while CLK1 is high (both 50 % points): a 0 below LO x VDD (a rising input would discharge DYN), a 1
    # above VDD/2 (stage 1 discharging pulls its input down through the gate-drain capacitance: measured at
    # ss, a dip to 1.08 V of 1.60 V with stage 1 evaluating correctly; a 1 that falls through VDD/2 has gone)
    set il [dict get $w [string tolower "v([dict get $ch in])"]]
    set one [dict get $pt one]
    for {set n $W} {$n < $nb} {incr n} {
        set tr [t_rise $pt 1 $n]
        set b [lindex $bits $n]
        set v [at $tl $il $tr]
        lassign [window $tl $il $tr [expr {$tr + $D * $T}] $h] mx mn
        if {abs($v - $b * $one) > [p LO] * $vdd || ($b ? $mn < $h : $mx > [p LO] * $vdd)} {
            lappend fails [list $tr launch launch $n [format "bit %d: stage 1's input %.2f V when CLK1 rose, %.2f..%.2f V while it was high (launched %d)" [expr {$n - $W}] $v $mn $mx $b]]
        }
    }
    for {set k 1} {$k <= 10} {incr k} {
        for {set n $W} {$n < $nb} {incr n} {
            set x [dict get $m $k $n]
            dict with x {
                if {$e} { set ok [expr {$peak >= [p HI] * $vdd}] } else { set ok [expr {$peak <= [p LO] * $vdd}] }
                if {$ok} continue
                set what [format "stage %d bit %d: %s peak %.2f V" $k [expr {$n - $W}] [expr {$e ? "1" : "0"}] $peak]
                if {$dpre < [p PRE] * $vdd || $o0 > [p LO] * $vdd} {
                    lappend fails [list $tr precharge $k $n [format "%s; at its clock rise DYN %.2f V, output %.2f V" $what $dpre $o0]]
                    continue
                }
                if {!$e && $k > 1} {
                    set pv [dict get $m [expr {$k - 1}] $n]
                    # Domino: the previous stage's next bit (a 1) reached this stage while it still evaluated
                    # (rising: crossing LO x VDD, the level a 0 must not pass)
                    if {$n + 1 < $nb && $lup ne ""} {
                        set pn [dict get $m [expr {$k - 1}] [expr {$n + 1}]]
                        if {[dict get $pn lup] ne "" && [dict get $pn lup] < $lup && $lup > [dict get $pn tr]} {
                            lappend fails [list $lup sliding $k $n [format "%s, rising %s ps after stage %d started bit %d" $what [fmt_ps [expr {$lup - [dict get $pn tr]}]] [expr {$k - 1}] [expr {$n + 1 - $W}]]]
                            continue
                        }
                    }
                    # ILP: the previous stage's 1 was cut short by its own input's next bit
                    if {$k > 2 && [dict get $pv e] && [dict get $pv dn] ne "" && $n + 1 < $nb} {
                        set pdn [dict get $pv dn]
                        set trn [t_rise $pt [expr {$k - 2}] [expr {$n + 1}]]
                        if {$pdn < [dict get $pv tf] && $pdn > $trn} {
                            lappend fails [list $pdn sliding [expr {$k - 1}] $n [format "%s: stage %d's 1 fell %s ps before its clock, %s ps after stage %d started bit %d" $what [expr {$k - 1}] [fmt_ps [expr {[dict get $pv tf] - $pdn}]] [fmt_ps [expr {$pdn - $trn}]] [expr {$k - 2}] [expr {$n + 1 - $W}]]]
                            continue
                        }
                    }
                }
                lappend fails [list [expr {$e ? $tf : ($up ne "" ? $up : $tr)}] evaluation $k $n $what]
            }
        }
    }
    # pipeline order: the earliest bit, then the lowest stage (the capture counts as stage 11)
    set fails [lsort -command fail_order $fails]
    set first [dict create]
    foreach f $fails {
        lassign $f - cls st
        if {![dict exists $first $cls]} { dict set first $cls $f }
    }
    # m by sequence index
    set ms [dict create]
    dict for {k l} $m { dict for {n x} $l { if {$n >= $W} { dict set ms $k [expr {$n - $W}] $x } } }
    dict create pass [expr {![llength $fails]}] fails $fails first $first cap $cap m $ms
}

# one line: PASS, or the class and stage of the earliest failure
proc verdict_line {r} {
    if {[dict get $r pass]} { return PASS }
    lassign [lindex [dict get $r fails] 0] t cls st n what
    set s "FAIL $cls at stage $st ($what)"
    set others {}
    dict for {c f} [dict get $r first] { if {$c ne $cls} { lappend others "$c from stage [lindex $f 2]" } }
    if {[llength $others]} { append s "; also [join $others {, }]" }
    return $s
}
# (a capture failure, the flop's alone, goes after every failure of the chain: a weak or late stage 10
# that the flop misses is the chain's, and the chain's own first failure names the point)
proc fail_order {a b} {
    lassign $a ta ca sa na; lassign $b tb cb sb nb
    if {($ca eq "capture") != ($cb eq "capture")} { return [expr {$ca eq "capture" ? 1 : -1}] }
    set sa [string map {launch 0 capture 11} $sa]; set sb [string map {launch 0 capture 11} $sb]
    if {$na != $nb} { return [expr {$na < $nb ? -1 : 1}] }
    if {$sa != $sb} { return [expr {$sa < $sb ? -1 : 1}] }
    expr {$ta < $tb ? -1 : ($ta > $tb)}
}

# ------------------------------------------------------------------ placing the flops' clock edges
# In the chain, at this corner, in this session (dfbbp launch only); sets LTCQ, QREAD and CAPD in P and
# returns a dict of what it measured.
#  1. Launch: both chains at the test frequency (the flop's own clock falls during its Q transition there:
#     measured at ss, Q arrived about 40 ps later than at half the frequency), 60 % duty, with CLKL at
#     CLK2's rise (the launch flop's Q then lands in stage 1's precharge for any CLK-to-Q under
#     T/2 - (D - 1/2) T).  From the launch flop's Q (stage 1's input) at every change of the data: the
#     CLK-to-Q at 50 %, the 10-90 % swing, and LL and LA (see LTCQ above; measured at ss, 0.8 GHz:
#     centring the 50 % crossing instead let the slow rising edge fail the launch of the ILP chain at
#     85 %, where the chain itself passes).  LTCQ = (LL + LA) / 2.
#     QREAD (the capture flop is the same cell) = the latest 90 %/10 % swing end + 30 ps.
#  2. The ILP cut (CUT, above): see the code.
#  3. Capture: each family at the test frequency, at its lowest duty of 45 50 .. 70 % that passes with CAPD =
#     CAPD0 (the shortest of stage 10's output pulses, where the flop's setup and hold squeeze the edge
#     hardest: measured at ss, 0.8 GHz, the ILP chain at 50 % captured with the edge 0..180 ps after CLK2's
#     fall but not at 270 ps, which had passed at 65 % and 0.4 GHz); the range of CAPD over which it
#     passes (bisection to CAPRES from CAPD0 down to 0 and up to 320 ps or half of CLK2's low phase);
#     the family's CAPD = the top of its range less MARGIN (each chain has its own capture clock): the top
#     is set by the end of stage 10's 1, which the reference follows at any duty and skew, and a late edge
#     leaves the most setup to a weak, late 1 (measured at ss: the middle of the range, 125 ps, missed a
#     Domino 1 at +160 ps skew that the chain itself carried).
proc calibrate {corner Tlow Ttest} {
    lassign [dict get $::CORNERS $corner] vdd
    set out [dict create]
    set D 0.6
    dict set ::P LTCQ [expr {$D * $Ttest / 2}]; dict set ::P CAPD {dom 0 ilp 0}; dict set ::P QREAD [expr {$Ttest / 2}]
    set ends {}; set starts {}; set mids {}; set arr {}; set lea {}
    set lo [expr {[p LO] * $vdd}]; set hi [expr {(1 - [p LO]) * $vdd}]
    foreach tag {dom ilp} {
        set pt [point_defaults [dict create T $Ttest D $D s 0.0] $vdd]
        set r [cal_run $corner $tag $pt]
        if {![dict get $r pass]} { dict set out launch_run_$tag [verdict_line $r] }
        set w $::LASTWAVE
        set tl [dict get $w t]; set il [dict get $w v(${tag}_in)]
        set inv [lmap x $il {expr {$vdd - $x}}]
        set full [dict get $pt full]
        # stage 10's 1s: their fall after CLK2's fall (precharge: CLK1's next rise + CUT comes later here)
        dict set out fall_$tag [s10_falls $pt $w $tag $vdd c2f]
        for {set n 1} {$n < [llength $full]} {incr n} {
            set b [lindex $full $n]
            if {$b == [lindex $full $n-1]} continue
            set te [t_launch $Ttest $n $D]
            set tb [expr {$te + $Ttest}]
            # the crossings of Q (rising) or of VDD - Q (falling): 10 % 90 %, 50 %, LO and 1 - LO
            set x [expr {$b ? $il : $inv}]
            lassign [window $tl $x $te $tb [expr {0.9 * $vdd}] [expr {0.1 * $vdd}]] - - c90 - c10
            lassign [window $tl $x $te $tb [expr {0.5 * $vdd}]] - - c50
            lassign [window $tl $x $te $tb $hi $lo] - - chi - clo
            if {"" in [list $c90 $c10 $c50 $chi $clo]} { error "calibration: the launch flop's Q did not follow bit [expr {$n - $::WARMUP}] (see [file join $::NGDIR deck_$tag.cir])" }
            lappend ends [expr {$c90 - $te}]; lappend starts [expr {$c10 - $te}]; lappend mids [expr {$c50 - $te}]
            lappend arr [expr {$chi - $te}]; lappend lea [expr {$clo - $te}]
        }
    }
    set tend [tcl::mathfunc::max {*}$ends]; set tstart [tcl::mathfunc::min {*}$starts]
    dict set out tcq_min [tcl::mathfunc::min {*}$mids]; dict set out tcq_max [tcl::mathfunc::max {*}$mids]
    dict set out q_start $tstart; dict set out q_end $tend
    dict set out q_leave [tcl::mathfunc::min {*}$lea]; dict set out q_arrive [tcl::mathfunc::max {*}$arr]
    # (rounded to 0.01 ps: the report states them to that digit and make test uses the stated values)
    dict set ::P LTCQ [ps2 [expr {([dict get $out q_leave] + [dict get $out q_arrive]) / 2}]]
    dict set ::P QREAD [ps2 [expr {$tend + 30e-12}]]
    dict set out ltcq [p LTCQ]; dict set out qread [p QREAD]
    puts [format "== %s: launch flop CLK-to-Q %.1f..%.1f ps (50 %%), swing %.1f..%.1f ps (10-90 %%), leaves/arrives %.1f..%.1f ps: LTCQ %.1f ps, QREAD %.1f ps" \
        $corner [expr {[dict get $out tcq_min] * 1e12}] [expr {[dict get $out tcq_max] * 1e12}] [expr {$tstart * 1e12}] \
        [expr {$tend * 1e12}] [expr {[dict get $out q_leave] * 1e12}] [expr {[dict get $out q_arrive] * 1e12}] \
        [expr {[p LTCQ] * 1e12}] [expr {[p QREAD] * 1e12}]]
    # 2. the cut of an ILP 1 by the next bit (CUT): the ILP chain at the lower frequency, 85 % duty, where
    #    the overlap, 0.35 T, is longer than the cut takes; stage 10's 1s followed by a 0 (stage 9's next
    #    output a 1): their fall after CLK1's next rise, the earliest.  CUT = that - the latest fall after
    #    CLK2's fall (step 1).
    dict set ::P CUT {dom {} ilp {}}
    set pt [point_defaults [dict create T $Tlow D 0.85 s 0.0] $vdd]
    set r [cal_run $corner ilp $pt]
    set cuts [s10_falls $pt $::LASTWAVE ilp $vdd c1r]
    if {![llength $cuts]} { error "calibration: no ILP 1 was cut at stage 10 at 85 % duty, [format %.2f [expr {1e-9 / $Tlow}]] GHz" }
    dict set out cut_ilp [tcl::mathfunc::min {*}$cuts]
    dict set out b_ilp [tcl::mathfunc::max {*}[dict get $out fall_ilp]]
    dict set out b_dom [tcl::mathfunc::max {*}[dict get $out fall_dom]]
    dict set ::P CUT [dict create dom {} ilp [ps2 [expr {[dict get $out cut_ilp] - [dict get $out b_ilp]}]]]
    dict set out cut [p CUT]
    puts [format "== %s: stage 10's 1 falls %.1f (Domino), %.1f ps (ILP) after CLK2's fall; an ILP 1 is cut %.1f ps after CLK1's next rise: CUT ilp %.1f ps" \
        $corner [expr {[dict get $out b_dom] * 1e12}] [expr {[dict get $out b_ilp] * 1e12}] [expr {[dict get $out cut_ilp] * 1e12}] [expr {[dict get [p CUT] ilp] * 1e12}]]
    # 3. the capture edge
    foreach tag {dom ilp} {
        dict set ::P CAPD $tag [p CAPD0]
        set Dok ""
        foreach Dt {0.45 0.50 0.55 0.60 0.65 0.70} {
            if {[dict get [cal_run $corner $tag [point_defaults [dict create T $Ttest D $Dt s 0.0] $vdd]] pass]} { set Dok $Dt; break }
        }
        if {$Dok eq ""} { error "calibration: the $tag chain passes at no duty of 45..70 % at [format %.2f [expr {1e-9 / $Ttest}]] GHz with the capture edge [fmt_ps [p CAPD0]] ps after CLK2's fall" }
        set q [point_defaults [dict create T $Ttest D $Dok s 0.0] $vdd]
        set top [expr {min(320e-12, (1 - $Dok) * $Ttest / 2)}]
        set lo [cap_edge $corner $tag $q [p CAPD0] 0.0]
        set hi [cap_edge $corner $tag $q [p CAPD0] $top]
        puts [format "== %s: %s chain at %.0f %% duty captures with the edge %.1f..%.1f ps after CLK2's fall" $corner $tag [expr {$Dok * 100}] [expr {$lo * 1e12}] [expr {$hi * 1e12}]]
        dict set out capd_$tag [list $lo $hi]; dict set out capd_duty_$tag $Dok
        if {$hi - [p MARGIN] < $lo} { error "calibration: the $tag chain's capture range [fmt_ps $lo]..[fmt_ps $hi] ps is narrower than the margin" }
        dict set ::P CAPD $tag [ps2 [expr {$hi - [p MARGIN]}]]
    }
    dict set out capd [p CAPD]
    puts [format "== %s: CAPD Domino %.1f ps, ILP %.1f ps" $corner [expr {[dict get [p CAPD] dom] * 1e12}] [expr {[dict get [p CAPD] ilp] * 1e12}]]
    return $out
}
# the last passing capture delay from `ok` (passes) towards `to` (bisection to CAPRES; `to` itself is tried
# first and returned if it passes)
proc cap_edge {corner tag q ok to} {
    dict set ::P CAPD $tag $to
    if {[dict get [cal_run $corner $tag $q] pass]} { return $to }
    set bad $to
    while {abs($bad - $ok) > [p CAPRES] * 1.01} {
        set mid [expr {($ok + $bad) / 2}]
        dict set ::P CAPD $tag $mid
        if {[dict get [cal_run $corner $tag $q] pass]} { set ok $mid } else { set bad $mid }
    }
    return $ok
}
# stage 10's 50 % falls of its 1s, after CLK2's fall (ref c2f: every 1) or after CLK1's next rise (ref c1r:
# the 1s followed by a 0 that fell before CLK2's fall, i.e. were cut short)
proc s10_falls {pt w tag vdd ref} {
    set tl [dict get $w t]; set o [dict get $w v(${tag}_o10)]
    set full [dict get $pt full]
    set out {}
    set inv [lmap x $o {expr {$vdd - $x}}]
    dict with pt {
        for {set n $::WARMUP} {$n < [llength $full] - 1} {incr n} {
            if {![lindex $full $n]} continue
            set c2r [expr {$T + ($n + 4) * $T + $T / 2 + $s}]
            set c2f [expr {$c2r + $D * $T}]
            set c1r [expr {$T + ($n + 5) * $T}]
            if {$ref eq "c1r" && [lindex $full $n+1]} continue
            lassign [window $tl $inv [expr {$c2r + 0.1 * $T}] [expr {$c2f + $T / 2}] [expr {$vdd / 2}]] - - fall
            if {$fall eq ""} continue
            if {$ref eq "c2f"} { lappend out [expr {$fall - $c2f}] } elseif {$fall < $c2f} { lappend out [expr {$fall - $c1r}] }
        }
    }
    return $out
}
# one calibration point (counted as a run); returns the judgement with the waveform
proc cal_run {corner tag pt} {
    set t0 [clock milliseconds]
    set r [run_point $corner $tag $pt]
    incr ::NRUN
    puts [format "%s calibration run %d (%.1f s): %s D %.0f %% LTCQ %.1f CAPD %.1f ps: %s" $corner $::NRUN \
        [expr {([clock milliseconds] - $t0) / 1000.0}] $tag [expr {[dict get $pt D] * 100}] [expr {[p LTCQ] * 1e12}] \
        [expr {[dict get [p CAPD] $tag] * 1e12}] [expr {[dict get $r pass] ? "PASS" : [verdict_line $r]}]]
    return $r
}

# ------------------------------------------------------------------ the flop alone: its highest frequency
# dfbbp_1 (RC netlist; SET_B, RESET_B high) alone, Q into 2 fF, its clock high FLOPH of the period (as CLKL and
# CLKC); D changes DHOLD after each edge.  The flop works when Q holds the bit each edge captured within
# FLOPTOL x VDD at the next edge, and a bit captured twice in a row keeps Q within FLOPTOL x VDD from where it
# first arrived there to the next change: a slave latch that closes undecided (our dfbbp_1 at ss,
# 0.8 GHz: s and sb both near 1 V) lets Q creep 0.1-0.5 V off its rail within the cycle and across the
# next edge, which the looser LO x VDD read at the edge alone had passed.  Its own circuit (chain_flop) in the
# corner's session.
set FLOPTOL 0.10
set FLOPBITS {1 1 0 1 0 0 1 0 1 1 0}
proc write_flop_deck {dir corner} {
    lassign [dict get $::CORNERS $corner] vdd temp
    set f [file join $::BUILD cells dfbbp_1 ${::LIB}__dfbbp_1.rc.spice]
    if {![file exists $f]} { error "no RC netlist $f (make rc)" }
    lassign [ch_subckt $f ${::LIB}__dfbbp_1] ports body
    set conn [dict create CLK fclk D fd SET_B vdd RESET_B vdd Q fq Q_N fqn VPWR vdd VPB vdd VGND 0 VNB 0]
    set nodes [lmap x $ports {dict get $conn $x}]
    set d "* chain_flop, corner $corner ($vdd V, $temp C): dfbbp_1 alone, written by pipeline/sweep.tcl\n"
    append d ".include [file normalize $::MODELS/$corner.spice]\n.temp $temp\n.options klu noinit\nVdd vdd 0 DC $vdd\n"
    append d ".subckt fdfbbp $ports\n$body.ends\nXF $nodes fdfbbp\nCq fq 0 2f\n"
    append d "Vfc fclk 0 PULSE(0 0 0 [p SLEW] [p SLEW] 1e-9 2e-9)\nVfd fd 0 PWL([flop_pwl 1e-9 0])\n.save v(fq)\n.end\n"
    spit $dir/deck_flop.cir $d
}
# D: bit i crosses 50 % DHOLD after edge i-1 (edge i at (i+1) T)
proc flop_pwl {T vdd} {
    set pts [list 0 0]
    set prev 0
    foreach b $::FLOPBITS {
        set t [expr {[llength $pts] / 4 * $T + [p DHOLD] - [p SLEW] / 2}]
        lappend pts [format %.6g $t] [expr {$prev * $vdd}] [format %.6g [expr {$t + [p SLEW]}]] [expr {$b * $vdd}]
        set prev $b
    }
    join $pts " "
}
# does the flop work at period T?  {ok detail}
proc flop_point {corner T} {
    lassign [dict get $::CORNERS $corner] vdd
    set sl [p SLEW]
    ng_cmd "setcirc [dict get $::CIRC flop]"
    ng_cmd "alter @Vfc\[pulse\] = \[ 0 $vdd [expr {$T - $sl / 2}] $sl $sl [expr {[p FLOPH] * $T - $sl}] $T \]"
    ng_cmd "alter @Vfd\[pwl\] = \[ [flop_pwl $T $vdd] \]"
    set n [llength $::FLOPBITS]
    ng_cmd "tran 10e-12 [expr {($n + 2) * $T}]" $::TRAN_TIMEOUT
    file delete -force $::NGDIR/wave.txt
    ng_cmd "set wr_singlescale"
    ng_cmd "wrdata wave.txt v(fq)" 60
    ng_cmd "destroy all" 60
    set w [read_wave $::NGDIR/wave.txt {v(fq)}]
    set bad {}
    set tol [expr {$::FLOPTOL * $vdd}]
    set tl [dict get $w t]; set vl [dict get $w v(fq)]
    set i 0
    foreach b $::FLOPBITS {
        # captured at edge i ((i+1) T), read just before edge i+1
        set v [at $tl $vl [expr {($i + 2) * $T - 5e-12}]]
        if {abs($v - $b * $vdd) > $tol} { lappend bad [format "bit %d: Q %.2f V for D %d at the next edge" $i $v $b] }
        # the same bit again at edge i+1: Q flat from where it first came within the tolerance after edge i to
        # just before edge i+2
        if {$i + 1 < [llength $::FLOPBITS] && [lindex $::FLOPBITS $i+1] == $b} {
            set lv [expr {$b ? $vdd - $tol : $tol}]
            set j [idx $tl [expr {($i + 1) * $T}]]
            while {$j < [llength $tl] && ($b ? [lindex $vl $j] < $lv : [lindex $vl $j] > $lv)} { incr j }
            # (never arrived before the next edge: the check at that edge has said so)
            if {$j >= [llength $tl] || [lindex $tl $j] >= ($i + 2) * $T} { incr i; continue }
            lassign [window $tl $vl [lindex $tl $j] [expr {($i + 3) * $T - 5e-12}] [expr {$vdd / 2}]] mx mn
            set off [expr {$b ? $vdd - $mn : $mx}]
            if {$off > $tol} { lappend bad [format "bit %d: Q %.2f V off its rail while captured again" $i $off] }
        }
        incr i
    }
    if {[llength $bad]} { return [list 0 [join $bad {, }]] }
    return [list 1 ok]
}
