# The Liberty description of each cell function (cells/<function>/): what the hand-written circuit and the
# Verilog model do not say in Liberty terms.  Sourced by char/liberty.tcl and the Liberty checks.
#   libcell FUNCTION KIND SPEC
#     comb  SPEC = {OUTPUT FUNCTION ...}       logic cells: every input -> output arc is characterized
#     tie   SPEC = {OUTPUT 1|0 ...}            constant outputs: function, leakage, no arcs
#     dyn   SPEC = {OUTPUT FUNCTION ...} plus a `clock` key in the libcell (see below): Domino and ILP gates,
#           characterized as combinational cells in their evaluate phase (clock high after a precharge); the
#           data inputs are monotonic (rise only while the clock is high), so their arcs have one edge
#     phys  SPEC = {}                          tap, fill, decap: area and pg_pins only
#     seq   SPEC = dict: ff {IQ IQN} clocked_on PIN next_state EXPR ?clear EXPR? ?preset EXPR?
#                  ?clear_preset_var1 L|H? ?clear_preset_var2 L|H? outputs {PIN IQ|IQN ...}
#   comb and dyn take an optional STATIC list (5th argument): static pins, set once and held (a delay cell's
#           load select).  They have no arc of their own; every arc of the other inputs is characterized at
#           each assignment of them and written with `when` (and `sdf_cond`), so a flow takes the worst case
#           by default and the exact table under set_case_analysis.
# FUNCTION is a Liberty expression over the input pins: ! (not), & (and), | (or), ^ (xor), parentheses.
# The Liberty checks compare these strings (as written into the .lib) with cells/<function>/model.v.
set ::LIBCELLS [dict create]
proc libcell {func kind spec {clock ""} {static ""}} {
    dict set ::LIBCELLS $func [dict create kind $kind spec $spec clock $clock static $static]
}

libcell inv    comb {Y {!A}}
libcell buf    comb {X {A}}
libcell clkbuf comb {X {A}}
libcell nand2  comb {Y {!(A&B)}}
libcell nor2   comb {Y {!(A|B)}}
# the delay inverter (cells/dlyinv): S switches a load capacitor onto Y; it changes the delay, not the logic
libcell dlyinv comb {Y {!A}} "" {S}
# dynamic gates (cells/dom_*, cells/ilp_*): the function of the evaluate phase; the clock low gives 0
libcell dom_buf    dyn {X {CLK&A}} CLK
libcell dom_ao21   dyn {X {CLK&((A1&A2)|B1)}} CLK
libcell ilp_inv    dyn {Y {CLK&!A}} CLK
libcell ilp_aoi21  dyn {Y {CLK&!((A1&A2)|B1)}} CLK
libcell conb   tie  {HI 1 LO 0}
libcell tap    phys {}
libcell fill   phys {}
libcell decap  phys {}
# the flops (cells/df*/, drawn later): pin names as in their sky130_fd_sc_hd namesakes
libcell dfrtp  seq  {ff {IQ IQ_N} clocked_on CLK next_state D clear {!RESET_B} outputs {Q IQ}}
libcell dfstp  seq  {ff {IQ IQ_N} clocked_on CLK next_state D preset {!SET_B} outputs {Q IQ}}
libcell dfbbp  seq  {ff {IQ IQ_N} clocked_on CLK next_state D clear {!RESET_B} preset {!SET_B}
                     clear_preset_var1 H clear_preset_var2 L outputs {Q IQ Q_N IQ_N}}
