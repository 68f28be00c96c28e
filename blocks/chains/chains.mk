# The chains block (issue 6): the ten-stage Domino and ILP chains with their launch/capture dfbbp_1, placed and
# routed on our platform, merged, both DRC engines, LVS to transistors, iverilog on the routed netlist, the RC
# extraction the sweep harness reads (block descriptions for pipeline/chain.tcl chain_block) and a tt ngspice
# proof on it.  Included by the Makefile after blocks/block.mk (uses B T R CELLS LIB LIB_TT GUARD MODELS MAGIC).
#   make chains      build and check the block only (the same checks as in make test)
#   build/chains/block/chains_dom.tcl, chains_ilp.tcl    the descriptions: PIPE_SOURCE=block PIPE_BLOCK_DOM=...
#                    (on chains_rc_ideal.spice: the clock generator cut off, CLK1 and CLK2 for ideal sources)
#   make chains-gen-taps   the generator's taps D0 D3 D7 S0 S7 at tt on the block's RC extraction, the chains
#                    as its load (pipeline/gen.tcl block; not part of make test): build/chains/gen_block/tt/taps.txt
CHB     := $(B)/chains
CHD     := $(CHB)/block
TC      := $(T)/chains
CH_SRC  := $(wildcard blocks/chains/* blocks/*.tcl blocks/*.sh blocks/platform/*) tcl/rc_caps.tcl pipeline/chain.tcl pipeline/gen.v pipeline/gen_net.tcl
CH_ENV  := BLOCKDIR=blocks/chains CELLDIR=$(B)/cells CELLS="$(CELLS)" LEF=$(B)/views/$(LIB).lef LIB_TT=$(LIB_TT) MODELS=$(MODELS)
CH_IN   := $(B)/views/$(LIB).lef $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(CH_SRC) cells/cells.list
CHS     := blocks/block.sh
CHX     := blocks/chains/chains.sh

CHAINS_TESTS := $(foreach s,verilog route merge extract schematic drc_magic drc_klayout lvs sim rc rc_check describe tran,$(TC)/$(s).res) \
                $(TC)/case_ilp_clk_cut_build.res $(TC)/case_ilp_clk_cut_lvs.res $(TC)/case_ilp_clk_cut_tran.res \
                $(TC)/case_spacing_magic.res $(TC)/case_spacing_klayout.res $(TC)/case_sim_skip.res \
                $(TC)/case_rc_probe_off.res $(TC)/case_describe_no_dyn.res $(TC)/case_describe_cut.res $(foreach k,$(RC_DAMAGE),$(TC)/case_rc_check_$(k).res) \
                $(TC)/case_gen_sel_swap_sim.res $(TC)/case_describe_gen_driver.res \
                $(TC)/library_used.res $(TC)/case_library_unused.res
TESTS += $(CHAINS_TESTS)
tests-run: $(CHAINS_TESTS)

.PHONY: chains chains-gen-taps
chains-gen-taps: $(TC)/describe.res $(MODELS)/tt.spice
	@rm -rf $(CHB)/gen_block/tt
	@env BUILD=$(B) MODELS=$(MODELS) tclsh pipeline/gen.tcl block tt $(CHB)/gen_block/tt $(CHD)/chains_gen.tcl "D0 D3 D7 S0 S7"
chains:
	@rm -rf $(TC)
	@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -k $(CHAINS_TESTS)
	@tclsh tests/tally.tcl $(TC)

$(TC)/verilog.res: $(CH_IN)
	@$(R) chains/verilog env $(CH_ENV) $(CHS) verilog $(CHD)
$(TC)/route.res: $(TC)/verilog.res
	@$(R) chains/route env $(CH_ENV) $(CHS) route $(CHD)
$(TC)/merge.res $(TC)/schematic.res: $(TC)/%.res: $(TC)/route.res
	@$(R) chains/$* env $(CH_ENV) $(CHS) $* $(CHD)
$(TC)/extract.res: $(TC)/merge.res
	@$(R) chains/extract env $(CH_ENV) $(CHS) extract $(CHD)
$(TC)/drc_magic.res $(TC)/lvs.res: $(TC)/extract.res $(TC)/schematic.res
$(TC)/drc_klayout.res: $(TC)/merge.res
$(TC)/drc_magic.res $(TC)/drc_klayout.res $(TC)/lvs.res: $(TC)/%.res:
	@$(R) chains/$* env $(CH_ENV) $(CHS) $* $(CHD)
$(TC)/sim.res: $(TC)/route.res
	@$(R) chains/sim env $(CH_ENV) $(CHX) sim $(CHD)
# the RC extraction after the LVS extraction has finished (TOOLCHAIN: never in the same Magic process; here
# also not beside it, the machine is shared)
$(TC)/rc.res: $(TC)/merge.res $(TC)/extract.res
	@$(R) chains/rc env $(CH_ENV) $(CHX) rc $(CHD)
# the RC netlist's connectivity against the schematic and its capacitance against the extraction's, and the
# same damaged copies as ro_div's (blocks/block.mk RC_DAMAGE)
$(TC)/rc_check.res: $(TC)/rc.res $(TC)/schematic.res
	@$(R) chains/rc_check env $(CH_ENV) $(CHS) rc_check $(CHD)
$(TC)/case_rc_check_%.res: $(TC)/rc_check.res tests/cases/rc_damage.sh
	@tests/cases/rc_damage.sh $* $(CHD) chains $(CHB)/case_rc_check_$* > /dev/null || true
	@$(R) --expect-fail chains/case_rc_check_$* $(GUARD) pass:$(TC)/rc_check.res $(CHB)/case_rc_check_$*/rc/chains_rc.spice -- \
	  blocks/expect_rule.sh "^error: .*$(call rc_rule,$*)" env $(CH_ENV) TIMES=/dev/null $(CHS) rc_check $(CHB)/case_rc_check_$*
$(TC)/describe.res: $(TC)/rc_check.res
	@$(R) chains/describe env $(CH_ENV) $(CHX) describe $(CHD)
$(TC)/tran.res: $(TC)/describe.res $(MODELS)/tt.spice
	@$(R) chains/tran env $(CH_ENV) $(CHX) tran $(CHD)

# planted fault: the block merged with the ilp_inv_1 whose NAND-to-CLK poly is cut (tests/cases/ilp_clk_cut.tcl)
# on the same route; its LVS against the unchanged netlist must fail, and its ILP chain must fail in ngspice
# (described alone: the Domino chain's cut keeps the ILP stages' clocked parts, which the cut wire changed, so it
# no longer matches the schematic's, as a damaged block must not)
CHF := $(CHB)/case_ilp_clk_cut
$(TC)/case_ilp_clk_cut_build.res: $(TC)/route.res $(B)/cases/ilp_clk_cut/done tests/cases/cut_cell_gds.tcl
	@rm -rf $(CHF); mkdir -p $(CHF); ln -s $(CHD)/route $(CHF)/route
	@$(R) chains/case_ilp_clk_cut_build bash -c 'MAG=$(B)/cases/ilp_clk_cut/$(LIB)__ilp_inv_1.mag OUT=$(CHF)/cells \
	  $(MAGIC) tests/cases/cut_cell_gds.tcl | grep -E "^(error|wrote)" && test -s $(CHF)/cells/$(LIB)__ilp_inv_1.gds && \
	  for s in merge extract schematic; do env $(CH_ENV) GDS_OVERRIDE=$(CHF)/cells $(CHS) $$s $(CHF) || exit 1; done && \
	  for s in rc describe; do env $(CH_ENV) DESCRIBE_FAMILIES=ilp $(CHX) $$s $(CHF) || exit 1; done'
$(TC)/case_ilp_clk_cut_lvs.res: $(TC)/case_ilp_clk_cut_build.res $(TC)/lvs.res
	@$(R) --expect-fail chains/case_ilp_clk_cut_lvs $(GUARD) pass:$(TC)/lvs.res $(CHF)/mag/chains.spice $(CHF)/chains_sch.spice -- \
	  tests/lvs.sh $(CHF)/mag/chains.spice $(CHF)/chains_sch.spice chains
$(TC)/case_ilp_clk_cut_tran.res: $(TC)/case_ilp_clk_cut_build.res $(TC)/tran.res
	@$(R) --expect-fail chains/case_ilp_clk_cut_tran $(GUARD) pass:$(TC)/tran.res $(CHF)/chains_ilp.tcl -- \
	  blocks/expect_rule.sh '^error: ilp_' env $(CH_ENV) TRAN_FAMILIES=ilp $(CHX) tran $(CHF)

# both DRC engines on the merged block with a met2 bar 0.10 um beside a routed wire (tests/cases/block_spacing.py)
CHS2 := $(CHB)/case_spacing
$(CHS2)/chains.gds: $(TC)/merge.res tests/cases/block_spacing.py
	@rm -rf $(@D); mkdir -p $(@D)
	@klayout -b -r tests/cases/block_spacing.py -rd gds=$(CHD)/chains.gds -rd top=chains -rd out=$@ > $(@D)/damage.log 2>&1 || cat $(@D)/damage.log
$(TC)/case_spacing_klayout.res: $(CHS2)/chains.gds $(TC)/drc_klayout.res
	@$(R) --expect-fail chains/case_spacing_klayout $(GUARD) pass:$(TC)/drc_klayout.res $(CHS2)/chains.gds -- \
	  blocks/expect_rule.sh ' m2\.2$$' tclsh tests/drc_klayout.tcl $(CHS2)/chains.gds chains $(CHS2)/drc_klayout.lyrdb
$(TC)/case_spacing_magic.res: $(CHS2)/chains.gds $(TC)/drc_magic.res
	@env $(CH_ENV) $(CHS) extract $(CHS2) > $(CHS2)/extract.log 2>&1 || true
	@$(R) --expect-fail chains/case_spacing_magic $(GUARD) pass:$(TC)/drc_magic.res $(CHS2)/mag/chains.mag -- \
	  blocks/expect_rule.sh '\(met2\.2\)' tests/drc_magic.sh $(CHS2)/mag chains

# the routed netlist with the Domino chain's stage 5 fed from stage 3 (stage 4 skipped): the bench must see it
CHV := $(CHB)/case_sim_skip
$(TC)/case_sim_skip.res: $(TC)/sim.res
	@rm -rf $(CHV); mkdir -p $(CHV)/route
	@sed -E '/ dom_x5 /,/;/s/\.A\(dom_o4\)/.A(dom_o3)/' $(CHD)/route/chains.v > $(CHV)/route/chains.v
	@cmp -s $(CHD)/route/chains.v $(CHV)/route/chains.v && rm $(CHV)/route/chains.v || true
	@$(R) --expect-fail chains/case_sim_skip $(GUARD) pass:$(TC)/sim.res $(CHV)/route/chains.v -- \
	  blocks/expect_rule.sh '^FAIL Domino stage output' env $(CH_ENV) $(CHX) sim $(CHV)

# the RC extraction with one probe moved off every wire (into the die margin): it must name no node
CHP := $(CHB)/case_rc_probe_off
$(TC)/case_rc_probe_off.res: $(TC)/rc.res
	@rm -rf $(CHP); mkdir -p $(CHP)/route; ln -s $(CHD)/chains.gds $(CHP)/chains.gds
	@awk '$$1 == "dom_o5" { $$3 = 0.5; $$4 = 0.5 } { print }' $(CHD)/route/probes.txt > $(CHP)/route/probes.txt
	@cmp -s $(CHD)/route/probes.txt $(CHP)/route/probes.txt && rm $(CHP)/route/probes.txt || true
	@$(R) --expect-fail chains/case_rc_probe_off $(GUARD) pass:$(TC)/rc.res $(CHP)/route/probes.txt -- \
	  blocks/expect_rule.sh '^error: label dom_o5 names no node' env $(CH_ENV) $(CHX) rc $(CHP)

# the block descriptions from an RC netlist that lost the ILP chain's stage-7 DYN name
# the RC netlist without one transistor on the Domino chain's stage-3 DYN (a device the extraction lost): the
# chain cut must no longer match the same cut of the schematic
CHK := $(CHB)/case_describe_cut
$(TC)/case_describe_cut.res: $(TC)/describe.res
	@rm -rf $(CHK); mkdir -p $(CHK)/rc; ln -s $(CHD)/chains_sch.spice $(CHK)/chains_sch.spice
	@awk '!done && /^X/ && / dom_dyn3[ .]/ { done = 1; next } { print }' $(CHD)/rc/chains_rc.spice > $(CHK)/rc/chains_rc.spice
	@cmp -s $(CHD)/rc/chains_rc.spice $(CHK)/rc/chains_rc.spice && rm $(CHK)/rc/chains_rc.spice || true
	@$(R) --expect-fail chains/case_describe_cut $(GUARD) pass:$(TC)/describe.res $(CHK)/rc/chains_rc.spice -- \
	  blocks/expect_rule.sh '^error: the dom chain cut' env $(CH_ENV) $(CHX) describe $(CHK)

CHN := $(CHB)/case_describe_no_dyn
$(TC)/case_describe_no_dyn.res: $(TC)/describe.res
	@rm -rf $(CHN); mkdir -p $(CHN)/rc; ln -s $(CHD)/chains_sch.spice $(CHN)/chains_sch.spice
	@sed -E 's/\bilp_dyn7\b/ilp_node7/g' $(CHD)/rc/chains_rc.spice > $(CHN)/rc/chains_rc.spice
	@cmp -s $(CHD)/rc/chains_rc.spice $(CHN)/rc/chains_rc.spice && rm $(CHN)/rc/chains_rc.spice || true
	@$(R) --expect-fail chains/case_describe_no_dyn $(GUARD) pass:$(TC)/describe.res $(CHN)/rc/chains_rc.spice -- \
	  blocks/expect_rule.sh '^error: .*no node ilp_dyn7' env $(CH_ENV) $(CHX) describe $(CHN)

# the block's netlist (unrouted: gen_verilog.tcl) with the damaged generator of gen/case_sel_swap (select bits
# 0 and 2 swapped in every delay line): iverilog must find its taps wrong
CHG := $(CHB)/case_gen_sel_swap_sim
$(TC)/case_gen_sel_swap_sim.res: $(TC)/sim.res $(GEN_SWAP)/gen.v
	@rm -rf $(CHG); mkdir -p $(CHG)/route
	@env $(CH_ENV) GEN_V=$(GEN_SWAP)/gen.v tclsh blocks/chains/gen_verilog.tcl cells/cells.list $(CHG)/route/chains.v > /dev/null || true
	@$(R) --expect-fail chains/case_gen_sel_swap_sim $(GUARD) pass:$(TC)/sim.res $(CHG)/route/chains.v -- \
	  blocks/expect_rule.sh '^FAIL generator D=' env $(CH_ENV) $(CHX) sim $(CHG)

# the RC netlist with the gate of one of the generator's output transistors (a drain on CLK1) renamed off its
# net: the cut must leave that driver and say so
CHR := $(CHB)/case_describe_gen_driver
$(TC)/case_describe_gen_driver.res: $(TC)/describe.res
	@rm -rf $(CHR); mkdir -p $(CHR)/rc; ln -s $(CHD)/chains_sch.spice $(CHR)/chains_sch.spice
	@awk '!done && /^X/ && ($$2 ~ /^CLK1(\.|$$)/ || $$4 ~ /^CLK1(\.|$$)/) { $$3 = "cut_" $$3; done = 1 } { print }' \
	  $(CHD)/rc/chains_rc.spice > $(CHR)/rc/chains_rc.spice
	@cmp -s $(CHD)/rc/chains_rc.spice $(CHR)/rc/chains_rc.spice && rm $(CHR)/rc/chains_rc.spice || true
	@$(R) --expect-fail chains/case_describe_gen_driver $(GUARD) pass:$(TC)/describe.res $(CHR)/rc/chains_rc.spice -- \
	  blocks/expect_rule.sh '^error: .*CLK1 is still driven' env $(CH_ENV) $(CHX) describe $(CHR)

# every library cell is placed in ro_div or chains; the damaged case: chains' cell counts without dlyinv_1
$(TC)/library_used.res: $(TB)/route.res $(TC)/route.res cells/cells.list tests/library_used.tcl
	@$(R) chains/library_used tclsh tests/library_used.tcl cells/cells.list ro_div=$(BKD)/route/stats.tcl chains=$(CHD)/route/stats.tcl
CHU := $(CHB)/case_library_unused
$(TC)/case_library_unused.res: $(TC)/library_used.res
	@rm -rf $(CHU); mkdir -p $(CHU)
	@sed -E 's/ sky130_lp_sc_12t__dlyinv_1 [0-9]+//' $(CHD)/route/stats.tcl > $(CHU)/stats.tcl
	@cmp -s $(CHD)/route/stats.tcl $(CHU)/stats.tcl && rm $(CHU)/stats.tcl || true
	@$(R) --expect-fail chains/case_library_unused $(GUARD) pass:$(TC)/library_used.res $(CHU)/stats.tcl -- \
	  blocks/expect_rule.sh '^error: no block uses dlyinv_1 ' tclsh tests/library_used.tcl cells/cells.list \
	  ro_div=$(BKD)/route/stats.tcl chains=$(CHU)/stats.tcl
