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
# the clock generator's hook (issue 6, pipeline/gen.v, on another branch): when CLKGEN is 1, gen_verilog.tcl
# instantiates module clkgen2ph from that netlist to drive CLK1 and CLK2 (and its ports become the block's);
# not done yet: 0 keeps CLK1 and CLK2 as block pins.
set ::CLKGEN 0

proc chain_net {fam role} {
    if {[dict exists $::CHAIN_NETS $role]} { return [string map [list F_ ${fam}_] [dict get $::CHAIN_NETS $role]] }
    return ${fam}_[string tolower $role]
}
proc chain_inst {fam name} { return ${fam}_x$name }

# hand placement, one chain per row: the launch flop, the stages in order with each S stage's dummy load beside
# it, the capture flop (the tie cell is left to the placer).  Entries: {instances} row column (site).
set ::RINGPLACE {}
foreach fam [dict get $::BLOCK families] row {1 2} {
    set order [list [chain_inst $fam F0]]
    foreach c [chain_cells $fam dfbbp] {
        set n [lindex $c 0]
        if {$n ni {T F0 F1}} { lappend order [chain_inst $fam $n] }
    }
    lappend order [chain_inst $fam F1]
    lappend ::RINGPLACE $order $row 2
}
# nets labelled in the RC extraction (ports of its subckt): each stage's input and outputs; cell-internal
# nodes labelled there too (not ports): each stage's dynamic node, {name instance label}
dict set ::BLOCK probes {}
dict set ::BLOCK inner_probes {}
foreach fam [dict get $::BLOCK families] {
    dict lappend ::BLOCK probes [chain_net $fam IN]
    for {set k 1} {$k <= $::NSTAGE} {incr k} {
        dict lappend ::BLOCK probes [chain_net $fam O$k]
        dict lappend ::BLOCK inner_probes [list ${fam}_dyn$k [chain_inst $fam $k] DYN]
    }
}
