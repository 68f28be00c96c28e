# tclsh blocks/report.tcl BLOCKDIR TESTDIR FAULTDIR : reports/block.md from the last block run (make block-report)
proc die {m} { puts stderr "error: $m"; exit 1 }
if {[llength $argv] != 3} { die "usage: report.tcl BLOCKDIR TESTDIR FAULTDIR" }
lassign $argv dir tdir fdir
source [file join [file dirname [info script]] ro_div config.tcl]
proc slurp {f} { if {![file readable $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }
set st [slurp $dir/route/stats.tcl]
if {$st eq ""} { die "no $dir/route/stats.tcl: run make block (or make test) first" }
set N [dict get $::BLOCK ring_stages]
set P sky130_lp_sc_12t__

puts "# ro_div block: ring oscillators, divide-by-256 chains, every row cell, placed and routed\n"
puts "Made by `make block-report` from the last `make block` / `make test` run (build/block/ro_div)."
puts "Sources: `blocks/` (platform in `blocks/platform/`, block in `blocks/ro_div/`, steps in `blocks/block.sh`).\n"
puts "## Design\n"
puts "- Inverter ring: enable nand2_1 + [expr {$N - 1}] inv_1 ($N inverting stages); NAND ring: $N nand2_1, the first"
puts "  gated by its enable, the others held open by conb_1 HI. Each ring is tapped at its last node by clkbuf_4."
puts "- Each clkbuf_4 clocks a ripple divider of [dict get $::BLOCK div_stages] dfrtp_1 (D = !Q through inv_1, stage i clocked by Q of stage"
puts "  i-1), reset by the shared `reset_b` through buf_8. Readout: a nand2_1 mux (inv_2 select) of the two last stages"
puts "  into dfrtp_2 -> dfstp_1 -> dfbbp_1 on `sclk` (buf_2), `rd_q` from Q_N by inv_4; `idle` = nor2_1 of the enables;"
puts "  `tie_lo` exports conb_1 LO. tap_1, fill_1, fill_2 and decap_4 are placed by the flow."
puts "- Stage count $N: the first divider flop must see a half period of several times its clock-to-Q plus setup"
puts "  at ss (OpenSTA slack below), and ngspice must resolve the period with a few hundred time steps in a short run."
puts "- Flow: a plain OpenROAD Tcl script (`blocks/flow.tcl`), not ORFS: the block is structural Verilog of our cells,"
puts "  so ORFS's synthesis stage has nothing to do, while the hand placement of the rings, our own tap placement at the"
puts "  TAPTABLE pitch and the checks between steps are a few lines of Tcl here; one OpenROAD process, no Makefile layer.\n"

puts "## Layout\n"
lassign [dict get $st die_um] dx dy; lassign [dict get $st core_um] cx cy
puts "| item | value |\n|---|---|"
puts "| die | [format %.2f $dx] x [format %.2f $dy] um = [format %.1f [expr {$dx * $dy}]] um2 |"
puts "| core | [format %.2f $cx] x [format %.2f $cy] um ([expr {round($cy / 4.08)}] rows) |"
puts "| cell area (without fill/decap) | [dict get $st cell_area_um2] um2 |"
puts "| utilisation (core) | [dict get $st util_pct] % |"
puts "| signal wire length (routed) | [dict get $st wire_um] um |"
puts "| router violations | [dict get $st router_violations] |"
puts "| hand-placed ring cells (fixed, dont_touch) | [llength [dict get $st rings]], all in place after the flow |\n"
puts "| cell | count |\n|---|---|"
set total 0
foreach {c n} [lsort -stride 2 -index 0 [dict get $st cells]] { puts "| [string map [list $P {}] $c] | $n |"; incr total $n }
puts "| total | $total |\n"

puts "## Checks (make test)\n"
puts "| check | result |\n|---|---|"
foreach f [lsort [glob -nocomplain $tdir/*.res]] {
    set l [string trim [slurp $f]]
    regexp {^(PASS|FAIL) block/([^\s:]+):?(.*)$} $l -> v name rest
    regsub { \(log [^)]*\)$} $rest {} rest
    # paths from the checkout, not from the machine it ran on
    set rest [string map [list "[file dirname [file dirname [file normalize [info script]]]]/" ""] $rest]
    puts "| $name | $v[string map {| /} $rest] |"
}
set kl [regexp -all -inline -line {^  ro_div: \d+ x \S+$} [slurp $tdir/drc_klayout.log]]
if {[llength $kl]} { puts "\nKLayout deck findings on the block: [join [lmap l $kl {string trim [string range $l 9 end]}] {, }]." }
set sim [slurp $dir/sim.log]
if {[regexp -line {^out_inv period.*$} $sim m]} { puts "\nSimulation (iverilog, routed netlist, cells/*/model.v): $m" }

puts "\n## Timing (OpenSTA, our Liberty, OpenRCX parasitics of the route)\n"
set any 0
foreach c {tt ss} {
    set s [slurp $dir/sta_$c.tcl]
    if {$s eq ""} { puts "- $c: not run (no Liberty yet, or OpenSTA failed: see build/block/ro_div/sta_$c.log)"; continue }
    set any 1
    foreach r {ri rn} name {inverter NAND} {
        set T [dict get $s ${r}_period_ns]
        set d [string map {ri di rn dn} $r]
        set ws {}; set wh {}
        dict for {k v} $s { if {[string match ${d}_c*_setup_slack $k]} { lappend ws $v }; if {[string match ${d}_c*_hold_slack $k]} { lappend wh $v } }
        puts "- $c $name ring: loop delay [format %.3f [expr {$T / 2}]] ns, period [format %.3f $T] ns ([format %.0f [expr {1000 / $T}]] MHz);\
              first divider stage setup slack [dict get $s ${r}_clk_setup_slack] ns, hold slack [dict get $s ${r}_clk_hold_slack] ns;\
              stages 2-8 worst setup [tcl::mathfunc::min {*}$ws] ns, hold [tcl::mathfunc::min {*}$wh] ns; clock-to-Q rise/fall [dict get $s ${d}_clk_q_ns] ns"
    }
    puts "- $c minimum pulse width: [dict get $s pulse_width]"
}
puts "\n## Oscillators in ngspice (Magic RC extraction of the routed block) against OpenSTA\n"
puts "ngspice runs the flat RC extraction of the whole merged layout (blocks/platform/magic_rc.tcl: every device,"
puts "the R and C of every routed signal wire, coupling C; the supplies as ideal sources, without R), reset, then"
puts "both rings enabled (blocks/ro_div/osc.tcl). Check osc_*: OpenSTA's period within -5 % .. +15 % of ngspice's"
puts "(OpenSTA may be pessimistic, not optimistic; reasons in osc.tcl); check div_*: the first divider stages"
puts "at 2 and 4 ring periods within 2 %. Before any of it, check rc_check (tests/rc_check.tcl): the RC netlist with"
puts "its resistors collapsed matches the schematic in netgen, and each net's capacitance to the supplies and to other"
puts "nets equals the plain C extraction's (Magic's own extresist writing fails this: tcl/rc_caps.tcl).\n"
puts "| corner | ring | ngspice period | ngspice MHz | OpenSTA period | OpenSTA MHz | OpenSTA vs ngspice | q0 / ring | q1 / ring | ngspice run |"
puts "|---|---|---|---|---|---|---|---|---|---|"
# a divider stage's period in ring periods, or "none" when it did not toggle
proc ratio {sp key T} { if {![dict exists $sp ${key}_ns]} { return none }; format %.3f [expr {[dict get $sp ${key}_ns] / $T}] }
set errs {}
foreach c {tt ss} {
    set sp [slurp $dir/spice_$c.tcl]; set s [slurp $dir/sta_$c.tcl]
    if {$sp eq "" || $s eq ""} { puts "| $c | not run | | | | | | | | |"; continue }
    foreach r {ri rn} name {inverter NAND} {
        set d [string map {ri di rn dn} $r]
        if {![dict exists $sp ${r}_ring_ns]} { puts "| $c | $name | no oscillation | | | | | | | |"; continue }
        set T [dict get $sp ${r}_ring_ns]; set Ts [dict get $s ${r}_period_ns]
        set q {}
        foreach k {q0 q1} { lappend q [ratio $sp ${d}_$k $T] }
        lappend errs [expr {100 * ($Ts - $T) / $T}]
        puts [format "| %s | %s | %.3f ns | %.0f | %.3f ns | %.0f | %+.1f %% | %s | %s | %.0f s, %s ns |" $c $name $T [expr {1000 / $T}] \
            $Ts [expr {1000 / $Ts}] [expr {100 * ($Ts - $T) / $T}] {*}$q [dict get $sp ngspice_s] [dict get $sp tstop_ns]]
    }
}
puts "\nDamaged cases: OpenSTA's periods scaled as for rings 6 stages longer (37/31) and shorter (25/31) must fail"
puts "osc_tt (case_osc_sta_long, case_osc_sta_short); the planted-fault block (dfrtp_1 D <-> RESET_B) simulated the"
puts "same way must fail div_tt (case_div_swap)."
set fd [slurp $fdir/spice_tt.tcl]
if {$fd ne "" && [dict exists $fd ri_ring_ns]} {
    set m {}
    foreach k {di_q0 di_q1 dn_q0 dn_q1} {
        set rr [expr {[string match di* $k] ? "ri" : "rn"}]
        lappend m "$k [ratio $fd $k [dict get $fd ${rr}_ring_ns]]"
    }
    puts "In that fault block the rings run (inverter [dict get $fd ri_ring_ns] ns) and the divider stages measure, in ring periods: [join $m {, }]."
}
if {[llength $errs]} {
    set slow [llength [lsearch -all -inline -regexp $errs {^[0-9]}]]
    puts "\nOpenSTA's period is longer than ngspice's on $slow of [llength $errs] rings; OpenSTA vs ngspice\
          [format %+.1f [tcl::mathfunc::min {*}$errs]] to [format %+.1f [tcl::mathfunc::max {*}$errs]] %."
    # the explanation holds only for a gap of one sign on every ring
    if {$slow == [llength $errs]} {
        puts "OpenSTA's wires are a fraction of a percent of each loop (sta_*.log), so the gap is the cells' NLDM arcs"
        puts "against the transistors of the same extraction: each of the 62 arcs a loop is read from a 7x7 table at a"
        puts "ramp input between grid points, and the error has the same sign on every stage."
    }
}
puts "\n## Run times (s)\n"
puts "Each step of the last run (blocks/block.sh): wall time, and CPU time (user + system of its processes). The steps"
puts "of one make run in parallel on a machine shared with other jobs: where wall exceeds CPU, the step waited for a core.\n"
puts "| step | wall s | CPU s |\n|---|---|---|"
set sw 0.0; set sc 0.0
foreach l [split [string trim [slurp $dir/times.txt]] \n] {
    if {[llength $l] != 3} continue
    lassign $l st w c
    puts "| $st | $w | $c |"; set sw [expr {$sw + $w}]; set sc [expr {$sc + $c}]
}
puts "| all steps, one after another | [format %.1f $sw] | [format %.1f $sc] |"
puts "\nInside route (OpenROAD):"
puts "\n| stage | seconds |\n|---|---|"
foreach {s t} [slurp $dir/route/times.txt] { puts "| $s | $t |" }
