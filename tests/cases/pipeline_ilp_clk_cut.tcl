# The planted fault in the chain harness (pipeline/sweep.tcl case, run by make test): the ILP chain built
# with the damaged ilp_inv_1 whose NAND-to-CLK wire is cut (tests/cases/ilp_clk_cut.tcl makes it) must FAIL at
# the ILP chain's best duty and zero skew, at the test frequency, tt, while the sound chain passes at the same
# point in the same session.  The damaged chain: with the block source, the chains block merged with the cut
# cell in every ilp_inv_1 place and extracted (blocks/chains/chains.mk case_ilp_clk_cut_build); with the cells
# source, the cut cell's RC extraction (tests/dyn.mk) in all five S stages.
family  ilp
corner  tt
freq    test
damaged {
    block chains/case_ilp_clk_cut/chains_ilp.tcl
    cell  {ilp_inv_1 cases/ilp_clk_cut/sky130_lp_sc_12t__ilp_inv_1.rc.spice}
}
points {
    {chain sound   duty best skew 0 expect pass}
    {chain damaged duty best skew 0 expect fail}
}
