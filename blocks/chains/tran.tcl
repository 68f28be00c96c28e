# tclsh blocks/chains/tran.tcl DIR MODELS [FAMILY...] : an ngspice tran at tt on the chains block's RC
# extraction, read through the block descriptions DIR/chains_<fam>.tcl by pipeline/chain.tcl chain_netlist
# (source block, launch dfbbp): proof that the sweep harness can load them.  One deck per chain (default both,
# run side by side), each one block instance with the other chain idle as the description ties it; the launch
# flop's D takes 0 0 1 0 0 0 ...: the 1, launched at CLK1's fall
# in cycle 2, must pass all ten stages (Domino: each output high in its evaluation; ILP: low at odd stages,
# high at even ones) and be captured at CLK1's rise in cycle 8, while the 0 before it stays a 0 everywhere;
# each stage's DYN (by its dynmap name) must discharge for the bit that discharges it and hold otherwise.
# Writes DIR/tran/ (deck, log) and DIR/tran.tcl (the measured levels).
source [file join [file dirname [info script]] .. .. pipeline chain.tcl]
proc die {m} { puts "error: $m"; exit 1 }
if {[llength $argv] < 2} { die "usage: tran.tcl DIR MODELS [FAMILY...]" }
set fams [lrange $argv 2 end]
if {![llength $fams]} { set fams {dom ilp} }
lassign $argv dir models
set dir [file normalize $dir]
set VDD 1.80; set TEMP 25
set T 2e-9; set DUTY 0.55; set SLEW 30e-12
set HI 0.80; set LO 0.25; set HELD 0.80; set GONE 0.30
set BITS {0 0 1 0 0 0 0 0 0}
set ONE 2; set ZERO 1
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set out [file join $dir tran]; file delete -force $out; file mkdir $out
set head ".include [file normalize $models/tt.spice]\n.temp $TEMP\n.options klu\nVdd vdd 0 DC $VDD\n"
set pw [expr {$DUTY * $T - $SLEW}]
append head "Vc1 c1 0 PULSE(0 $VDD 0 $SLEW $SLEW $pw $T)\n"
append head "Vc2 c2 0 PULSE(0 $VDD [expr {$T / 2}] $SLEW $SLEW $pw $T)\n"
append head "Vc1b c1b 0 PULSE($VDD 0 0 $SLEW $SLEW $pw $T)\n"
set chains {}; set decks {}
foreach fam $fams {
    set f [file join $dir chains_$fam.tcl]
    if {![file readable $f]} { die "no block description $f" }
    set desc [regsub -all -line {^#.*$} [slurp $f] ""]
    set spec [dict merge $desc [dict create fam $fam tag $fam source block launch dfbbp \
        clk1 c1 clk2 c2 clk1b c1b clkc c1 in ${fam}_in d ${fam}_d]]
    if {[catch {chain_netlist $spec} c]} { die "chain_netlist ($fam): $c" }
    set d "* chains block, RC extraction, tt: a 1 through the $fam chain (blocks/chains/tran.tcl)\n$head"
    append d [dict get $c text]
    # D: bit n from 0.1 ns after CLK1's rise in cycle n (the launch edge is CLK1's fall)
    set pwl "0 0"
    set prev 0
    for {set n 0} {$n < [llength $BITS]} {incr n} {
        set b [lindex $BITS $n]
        if {$b != $prev} {
            set t [expr {$n * $T + 100e-12}]
            lappend pwl $t [expr {$prev * $VDD}] [expr {$t + $SLEW}] [expr {$b * $VDD}]
            set prev $b
        }
    }
    append d "V${fam}d ${fam}_d 0 PWL($pwl)\n"
    dict set chains $fam $c
    dict set decks $fam $d
}
# windows: stage k evaluates bit n from its clock's rise (odd: n + (k+1)/2 cycles; even: n + k/2 and a half)
# to its fall; the capture flop's Q is read half a cycle after its edge (cycle n + 6)
proc window {n k} {
    set c [expr {$k % 2 ? $n + ($k + 1) / 2 : $n + $k / 2 + 0.5}]
    list [expr {$c * $::T + $::SLEW}] [expr {$c * $::T + $::DUTY * $::T}]
}
set tstop [expr {[llength $BITS] * $T}]
set fh [open $out/.spiceinit w]; puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"; close $fh
set pids {}
foreach fam $fams {
    set c [dict get $chains $fam]
    set meas {}
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        set o [lindex [dict get $c out] $k-1]; set y [lindex [dict get $c dyn] $k-1]
        foreach {tag n} [list one $ONE zero $ZERO] {
            lassign [window $n $k] t1 t2
            append meas "meas tran ${fam}_o${k}_$tag max v($o) from=$t1 to=$t2\n"
            append meas "meas tran ${fam}_y${k}_$tag min v($y) from=$t1 to=$t2\n"
        }
    }
    set q [dict get $c q]
    foreach {tag n} [list one $ONE zero $ZERO] {
        append meas "meas tran ${fam}_q_$tag find v($q) at=[expr {($n + 6.5) * $T}]\n"
    }
    set d [dict get $decks $fam]
    append d ".control\nset num_threads=1\ntran 20p $tstop\n$meas" "quit\n.endc\n.end\n"
    set fh [open $out/$fam.cir w]; puts -nonewline $fh $d; close $fh
}
puts "ngspice tt: [format %.0f [expr {$tstop * 1e9}]] ns of [join $fams { and }] (launch dfbbp_1 on CLK1's fall, capture on its rise), T [expr {$T * 1e9}] ns, duty $DUTY"
set t0 [clock milliseconds]
# the decks side by side, one process each
set cmd [join [lmap fam $fams {format "ngspice -b %s.cir > %s.log 2>&1 &" $fam $fam}] " "]
catch {exec sh -c "cd '$out' || exit 1; $cmd wait"}
puts "ngspice done in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
set log [join [lmap fam $fams {slurp $out/$fam.log}] \n]
set res {}
foreach {- k v} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $log] { dict set res $k $v }
set bad 0
proc need {key cond what} {
    global res VDD
    if {![dict exists $res $key] || ![string is double -strict [dict get $res $key]]} {
        puts "error: no measurement $key ($what)"; incr ::bad; return
    }
    set v [expr {[dict get $res $key] / $VDD}]
    if {![expr $cond]} { puts [format "error: %s: %.2f VDD (%s)" $key $v $what]; incr ::bad }
}
proc level {key} { expr {[dict exists $::res $key] && [string is double -strict [dict get $::res $key]] ? [format %.2f [expr {[dict get $::res $key] / $::VDD}]] : "-"} }
foreach fam $fams {
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        # the bit at stage k's input and output: Domino keeps it; ILP inverts at every stage
        set inv [expr {$fam eq "ilp" && $k % 2}]
        foreach {tag b} {one 1 zero 0} {
            set ob [expr {$inv ? !$b : $b}]
            set ib [expr {$fam eq "ilp" ? ($k % 2 ? $b : !$b) : $b}]
            need ${fam}_o${k}_$tag [expr {$ob ? {$v > $::HI} : {$v < $::LO}}] "stage $k output for the launched $b"
            need ${fam}_y${k}_$tag [expr {$ib ? {$v < $::GONE} : {$v > $::HELD}}] "stage $k DYN for the launched $b"
        }
    }
    need ${fam}_q_one {$v > $::HI} "captured 1"
    need ${fam}_q_zero {$v < $::LO} "captured 0"
    puts "$fam stage outputs for the 1 (VDD): [join [lmap k {1 2 3 4 5 6 7 8 9 10} {level ${fam}_o${k}_one}] " "]; for the 0: [join [lmap k {1 2 3 4 5 6 7 8 9 10} {level ${fam}_o${k}_zero}] " "]; Q [level ${fam}_q_one] / [level ${fam}_q_zero]"
}
set fh [open [file join $dir tran.tcl] w]; puts $fh $res; close $fh
if {$bad} { puts "error: $bad checks failed (see $out/<family>.log)"; exit 1 }
puts "PASS: the 1 passed all ten stages of [join $fams { and }] and was captured; the 0 stayed 0; every DYN named"
