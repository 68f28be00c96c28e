# chains: the ten-stage Domino and ILP chains of issue 6, each launched and captured by a dfbbp_1, laid out as
# one block.  The chain topology is pipeline/chain.tcl chain_cells (the sweep's netlists come from the same
# table); this file says only how the block wires and places it.  Data; gen_verilog.tcl, flow.tcl,
# describe.tcl and the benches read it.
source [file join [file dirname [info script]] .. .. pipeline chain.tcl]
set ::BLOCK [dict create \
    top          chains \
    families     {dom ilp} \
    utilization  33 \
    aspect       0.15 \
    core_margin  4.6 \
    density      0.60 \
]
# the block's nets for chain_cells' roles (per family F): the clocks are shared; each launch and capture flop
# has its own clock pin (CLK1B: the launch flop, clocked on CLK1's inverse edge in the paper's scheme, CLKC the
# capture flop, on CLK1); the launch flop's D, SET_B, RESET_B and the captured Q are pins; the capture flop's
# SET_B and RESET_B are tied high by the chain's conb_1 (as in the sweep's netlist).  Every other role R is the
# internal net F_<r>.
set ::CHAIN_NETS {
    CLK1 CLK1  CLK2 CLK2
    CLK1B F_clk_l  CLKC F_clk_c  D F_d  SB0 F_set_b  RB0 F_reset_b  Q F_q
    SB1 F_hi  RB1 F_hi
}
set ::CHAIN_INPUTS  {CLK1 CLK2 F_clk_l F_clk_c F_d F_set_b F_reset_b}
set ::CHAIN_OUTPUTS {F_q}
# The two-phase clock generator (pipeline/gen.v, top clkgen2ph) drives CLK1 and CLK2 when CLKGEN is 1: its
# leaf cells join the block flat, instance gen_<path> (gen_p1_ls_e0: phase 1, skew line, inverter 0), inner
# nets gen_<path>; its ports become the block's CK, D0-D2 (duty code), S0-S2 (skew code); CLK1 and CLK2 are
# then inner nets, named in the RC extraction by probes at the generator's output pins (ports of the RC
# subckt, not block pins: a pin would add a wire to the die edge to the clocks' load).  The sweep harness
# drives them from ideal sources: describe.tcl writes the chains' descriptions on a copy of the RC netlist
# with the generator's devices taken out (CLK1 and CLK2 then reach only gates), because its duty and skew
# steps (1 %, 5 ps) are finer than the generator's taps (3 %, 31 ps).  The launch and capture flops' clocks
# stay block pins (F_clk_l, F_clk_c): the harness times them apart from the phases (50 % clocks, edges fixed
# while the duty and skew move), and on the chip they come from CK's source outside the block.
# 0 keeps CLK1 and CLK2 as block pins and no generator.
set ::CLKGEN 1
# GEN_V in the environment: another generator netlist (a damaged copy, tests/cases/gen_sel_swap.tcl)
set ::GEN [dict create \
    file   [expr {[info exists ::env(GEN_V)] ? $::env(GEN_V) : [file join [file dirname [info script]] .. .. pipeline gen.v]}] \
    top    clkgen2ph \
    prefix gen_ \
    ports  {CK CK {D[0]} D0 {D[1]} D1 {D[2]} D2 {S[0]} S0 {S[1]} S1 {S[2]} S2 CLK1 CLK1 CLK2 CLK2} \
]
if {$::CLKGEN} {
    # 1884 um2 of cells: six rows 110.9 um wide (four tap pitches), the generator's rows about 75 % full
    dict set ::BLOCK utilization 72
    dict set ::BLOCK aspect 0.22
    set ::CHAIN_INPUTS [concat CK D0 D1 D2 S0 S1 S2 [lsearch -all -inline -not -regexp $::CHAIN_INPUTS {^CLK[12]$}]]
}

proc chain_net {fam role} {
    if {[dict exists $::CHAIN_NETS $role]} { return [string map [list F_ ${fam}_] [dict get $::CHAIN_NETS $role]] }
    return ${fam}_[string tolower $role]
}
proc chain_inst {fam name} { return ${fam}_x$name }

# hand placement, one chain per row: the launch flop, the stages in order with each S stage's dummy load beside
# it, the capture flop (the tie cell is left to the placer).  Entries: {instances} row column (site; @INST:
# the column where INST was placed).  With the generator: six rows, phase 2's generator in rows 0-1, the
# chains in rows 2-3, phase 1's in rows 4-5, so both phases' outputs lie one or two rows from the chains.
set ::RINGPLACE {}
set crow [expr {$::CLKGEN ? {2 3} : {1 2}}]
foreach fam [dict get $::BLOCK families] row $crow {
    set order [list [chain_inst $fam F0]]
    foreach c [chain_cells $fam dfbbp] {
        set n [lindex $c 0]
        if {$n ni {T F0 F1}} { lappend order [chain_inst $fam $n] }
    }
    lappend order [chain_inst $fam F1]
    lappend ::RINGPLACE $order $row [expr {$::CLKGEN ? 20 : 2}]
}
# The generator, hand-placed and so dont_touch (the resizer would resize or buffer the matched delay lines).
# The two phases mirror each other about the chains: phase 2 in rows 0-1 (its lines in row 0; its pulse
# shapers, latch, output buffers and duty line in row 1), phase 1 in rows 5-4, every cell at its twin's x, so
# both phases' lines, pulses and latches see the same wiring and each phase's output lies next to its chain
# (rows 2-3).  In each phase the reference line lr (the set path) follows the skew line ls, and the duty line
# ld (the reset path) lies in the same columns one row nearer the chains, so the two lines whose difference is
# the overlap match.  Left of ld: the pulse shapers, then the latch and the output buffers, so that the pulse
# and latch nets are short and the phase's output leaves downwards (upwards) from the buffers next to ld
# without running along them; each line's end is wired back to its pulse shaper alike.  Two layouts that
# failed on the block's RC extraction (pipeline/gen.tcl block, D = 3): the buffers at the row's left end,
# where CLK1's wire ran past the reset pulse net (1 fF of coupling, in the pulse while CLK1 still rose, held
# CLK1 high 130 ps longer: 72 % against 58 %); the buffers in the chain rows, where the latch's q wire to them
# slowed the latch so much that the 140 ps reset pulse no longer flipped it (CLK1 stuck high).  The shared
# input inverters and the tie cell sit left of the Domino chain.  The generator's nets are dont_touch too.
# ALIKE: {instances twins what} pairs the flow checks after placement: each instance and its twin at the same
# x (and orientation, when what says so).
proc gen_line {ph l} { lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13} { string cat gen_ $ph _ $l _e $k } }
proc gen_cells {ph part} {
    set p gen_${ph}_
    switch $part {
        A   { concat [gen_line $ph ls] ${p}ia ${p}iad [gen_line $ph lr] }
        B   { concat [lmap c {i0 i1 i2 i3 un} {string cat ${p}ps_ $c}] [lmap c {i0 i1 i2 i3 un} {string cat ${p}pr_ $c}] \
                     [lmap c {uqb uq ud uo1 uo2} {string cat ${p}l_ $c}] }
        ld  { gen_line $ph ld }
    }
}
set ::ALIKE {}
if {$::CLKGEN} {
    lappend ::RINGPLACE {gen_tie gen_ickb gen_ick1 gen_idum} 2 2
    # rows of each phase: lines, then pulses/latch/buffers/ld
    foreach ph {p1 p2} rows {{5 4} {0 1}} {
        lassign $rows ra rb
        lappend ::RINGPLACE [gen_cells $ph A] $ra 2 [gen_cells $ph B] $rb 2 [gen_cells $ph ld] $rb @gen_${ph}_lr_e0
        lappend ::ALIKE [list [gen_line $ph lr] [gen_line $ph ld] x]
    }
    lappend ::ALIKE [list [concat {*}[lmap t {A B ld} {gen_cells p1 $t}]] [concat {*}[lmap t {A B ld} {gen_cells p2 $t}]] x]
    dict set ::BLOCK dont_touch_nets {CLK1 CLK2 gen_*}
}
# nets labelled in the RC extraction (ports of its subckt): each stage's input and outputs, the tie cell's HI
# and LO (where describe.tcl's cut of the flops stops); cell-internal
# nodes labelled there too (not ports): each stage's dynamic node, {name instance label}
dict set ::BLOCK probes {}
dict set ::BLOCK inner_probes {}
# the generator's outputs, where the sweep harness's ideal clocks enter (at the buf_8 output pins)
if {$::CLKGEN} { dict set ::BLOCK probes {CLK1 CLK2} }
foreach fam [dict get $::BLOCK families] {
    dict lappend ::BLOCK probes [chain_net $fam IN] [chain_net $fam HI] [chain_net $fam LO]
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        dict lappend ::BLOCK probes [chain_net $fam O$k]
        dict lappend ::BLOCK inner_probes [list ${fam}_dyn$k [chain_inst $fam $k] DYN]
    }
    # the launch flop's Q_N (open): its inverter hangs on stage 1's input, where the cut of the flops stops
    dict lappend ::BLOCK inner_probes [list ${fam}_qn0 [chain_inst $fam F0] Q_N]
}
