# The ro_div block (issue 5): OpenROAD place and route on our platform, merged GDS, DRC, LVS, simulation and
# STA, each step a recorded check (a failed step fails the ones after it, never silently).  Included by the
# Makefile after tests/tests.mk (uses B T R CELLS LIB).  Steps: blocks/block.sh; outputs: build/block/.
#   make block          build and check the block only (the same checks as in make test)
#   make block-report   reports/block.md from the last run
BK      := $(B)/block
BKD     := $(BK)/ro_div
BLK_SRC := $(wildcard blocks/*.tcl blocks/*.sh blocks/platform/* blocks/ro_div/*) tcl/rc_caps.tcl
LIB_TT  := $(abspath $(firstword $(wildcard $(B)/views/$(LIB)__tt_025C_1v80.lib views/$(LIB)__tt_025C_1v80.lib)))
LIB_SS  := $(abspath $(firstword $(wildcard $(B)/views/$(LIB)__ss_100C_1v60.lib views/$(LIB)__ss_100C_1v60.lib)))
BLK_ENV := BLOCKDIR=blocks/ro_div CELLDIR=$(B)/cells CELLS="$(CELLS)" LEF=$(B)/views/$(LIB).lef LIB_TT=$(LIB_TT) LIB_SS=$(LIB_SS) \
           MODELS=$(MODELS)
BLK_IN  := $(B)/views/$(LIB).lef $(foreach c,$(CELLS),$(B)/cells/$(c)/done) $(BLK_SRC) cells/cells.list
TB      := $(T)/block
# a damaged case runs its check only when the damaged input was made: a missing input must not pass as "rejected"
GUARD   := blocks/guard.sh

# damaged copies of the RC netlist for rc_check (here and in blocks/chains/chains.mk; rules below)
RC_DAMAGE := short open magic
BLOCK_TESTS := $(foreach s,verilog route merge extract schematic drc_magic drc_klayout lvs sim sta rc rc_check,$(TB)/$(s).res) \
               $(foreach c,tt ss,$(TB)/spice_$(c).res $(TB)/osc_$(c).res $(TB)/div_$(c).res) \
               $(TB)/case_osc_sta_long.res $(TB)/case_osc_sta_short.res $(TB)/case_div_swap.res \
               $(TB)/case_dfrtp_swap_build.res $(TB)/case_dfrtp_swap.res $(TB)/case_merge_no_tech_lef.res \
               $(TB)/case_spacing_magic.res $(TB)/case_spacing_klayout.res $(TB)/case_sim_swap.res \
               $(TB)/case_sta_fast.res $(foreach k,$(RC_DAMAGE),$(TB)/case_rc_check_$(k).res)
TESTS += $(BLOCK_TESTS)

.PHONY: block block-report
block:
	@rm -rf $(TB)
	@$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -k $(BLOCK_TESTS)
	@tclsh tests/tally.tcl $(TB)

$(TB)/verilog.res: $(BLK_IN)
	@$(R) block/verilog env $(BLK_ENV) blocks/block.sh verilog $(BKD)
$(TB)/route.res: $(TB)/verilog.res
	@$(R) block/route env $(BLK_ENV) blocks/block.sh route $(BKD)
$(TB)/merge.res $(TB)/schematic.res $(TB)/sim.res $(TB)/sta.res: $(TB)/%.res: $(TB)/route.res
	@$(R) block/$* env $(BLK_ENV) blocks/block.sh $* $(BKD)
$(TB)/extract.res: $(TB)/merge.res
	@$(R) block/extract env $(BLK_ENV) blocks/block.sh extract $(BKD)

$(TB)/rc.res: $(TB)/merge.res
	@$(R) block/rc env $(BLK_ENV) blocks/block.sh rc $(BKD)
$(TB)/rc_check.res: $(TB)/rc.res $(TB)/schematic.res
	@$(R) block/rc_check env $(BLK_ENV) blocks/block.sh rc_check $(BKD)

# the RC check on damaged copies of the RC netlist (tests/cases/rc_damage.sh): two pins joined by a resistor,
# a gate cut off its net (connectivity), Magic's own extresist writing (capacitance)
# the error line each must be rejected with
rc_rule    = $(if $(filter magic,$(1)),net capacitances .* differ,RC netlist's connectivity differs)
$(TB)/case_rc_check_%.res: $(TB)/rc_check.res tests/cases/rc_damage.sh
	@tests/cases/rc_damage.sh $* $(BKD) ro_div $(BK)/case_rc_check_$* > /dev/null || true
	@$(R) --expect-fail block/case_rc_check_$* $(GUARD) pass:$(TB)/rc_check.res $(BK)/case_rc_check_$*/rc/ro_div_rc.spice -- \
	  blocks/expect_rule.sh "^error: .*$(call rc_rule,$*)" env $(BLK_ENV) TIMES=/dev/null blocks/block.sh rc_check $(BK)/case_rc_check_$*

# ngspice on the RC extraction of the whole routed block, one session per corner (blocks/ro_div/osc.tcl sim);
# its ring periods against OpenSTA's (osc_*) and its dividers' first stages (div_*) are checks of their own
$(TB)/spice_%.res: $(TB)/rc_check.res $(TB)/sta.res $(MODELS)/%.spice
	@$(R) block/spice_$* env $(BLK_ENV) blocks/block.sh spice_$* $(BKD)
$(TB)/osc_%.res: $(TB)/spice_%.res
	@$(R) block/osc_$* env $(BLK_ENV) blocks/block.sh osc_$* $(BKD)
$(TB)/div_%.res: $(TB)/spice_%.res
	@$(R) block/div_$* env $(BLK_ENV) blocks/block.sh div_$* $(BKD)

$(TB)/drc_magic.res $(TB)/lvs.res: $(TB)/extract.res $(TB)/schematic.res
$(TB)/drc_klayout.res: $(TB)/merge.res
$(TB)/drc_magic.res $(TB)/drc_klayout.res $(TB)/lvs.res: $(TB)/%.res:
	@$(R) block/$* env $(BLK_ENV) blocks/block.sh $* $(BKD)

# planted fault: the block built (placed, routed, merged, extracted) with a dfrtp_1 whose D and RESET_B are
# swapped; its LVS against the unchanged netlist must fail
BKF := $(BK)/case_dfrtp_swap
$(TB)/case_dfrtp_swap_build.res: $(BLK_IN) tests/cases/block_dfrtp_swap.py
	@rm -rf $(BKF); mkdir -p $(BKF)
	@$(R) block/case_dfrtp_swap_build bash -c 'klayout -b -r tests/cases/block_dfrtp_swap.py -rd lef=$(B)/views/$(LIB).lef \
	  -rd gds=$(B)/cells/dfrtp_1/$(LIB)__dfrtp_1.gds -rd out=$(BKF)/cells && \
	  for s in verilog route merge extract schematic; do \
	    env $(BLK_ENV) LEF=$(BKF)/cells/$(LIB).lef GDS_OVERRIDE=$(BKF)/cells blocks/block.sh $$s $(BKF) || exit 1; done'
$(TB)/case_dfrtp_swap.res: $(TB)/case_dfrtp_swap_build.res $(TB)/lvs.res
	@$(R) --expect-fail block/case_dfrtp_swap $(GUARD) pass:$(TB)/lvs.res $(BKF)/mag/ro_div.spice $(BKF)/ro_div_sch.spice -- \
	  tests/lvs.sh $(BKF)/mag/ro_div.spice $(BKF)/ro_div_sch.spice ro_div

# the ring periods against an OpenSTA whose rings were 6 stages longer (37/31) or shorter (25/31) than the
# layout's: the comparison must catch either
$(TB)/case_osc_sta_long.res $(TB)/case_osc_sta_short.res: $(TB)/case_osc_sta_%.res: $(TB)/osc_tt.res
	@$(R) --expect-fail block/case_osc_sta_$* $(GUARD) pass:$(TB)/osc_tt.res -- blocks/expect_rule.sh "^error: tt .* ring: OpenSTA's period is" \
	  env $(BLK_ENV) TIMES=/dev/null STA_SCALE=$(if $(filter long,$*),37/31.0,25/31.0) blocks/block.sh osc_tt $(BKD)

# the planted-fault block (dfrtp_1 D <-> RESET_B) in ngspice: its rings still run, its dividers must not
# divide by 2 and 4
$(TB)/case_div_swap.res: $(TB)/case_dfrtp_swap_build.res $(TB)/div_tt.res $(MODELS)/tt.spice
	@for s in sta rc spice_tt; do env $(BLK_ENV) blocks/block.sh $$s $(BKF) > $(BKF)/$$s.out 2>&1 || true; done
	@$(R) --expect-fail block/case_div_swap $(GUARD) pass:$(TB)/div_tt.res $(BKF)/spice_tt.tcl -- \
	  blocks/expect_rule.sh '^error: tt d[in]_q[01] (divides by|does not toggle)' env $(BLK_ENV) blocks/block.sh div_tt $(BKF)

# the via check of the merge: without the tech LEF KLayout drops every routed via, and the merge must say so
$(TB)/case_merge_no_tech_lef.res: $(TB)/route.res
	@$(R) --expect-fail block/case_merge_no_tech_lef $(GUARD) $(BKD)/route/ro_div.def -- klayout -b -r blocks/platform/merge.py -rd in_def=$(BKD)/route/ro_div.def \
	  -rd lefs=$(B)/views/$(LIB).lef -rd gds="$(foreach c,$(CELLS),$(B)/cells/$(c)/$(LIB)__$(c).gds)" -rd top=ro_div \
	  -rd out=$(BK)/case_merge_no_tech_lef.gds

# both DRC engines on the merged block with a met2 spacing cut below the rule
BKS := $(BK)/case_spacing
$(BKS)/ro_div.gds: $(TB)/merge.res tests/cases/block_spacing.py
	@rm -rf $(@D); mkdir -p $(@D)
	@klayout -b -r tests/cases/block_spacing.py -rd gds=$(BKD)/ro_div.gds -rd top=ro_div -rd out=$@ > $(@D)/damage.log 2>&1 || cat $(@D)/damage.log
$(TB)/case_spacing_klayout.res: $(BKS)/ro_div.gds
	@$(R) --expect-fail block/case_spacing_klayout $(GUARD) $(BKS)/ro_div.gds -- blocks/expect_rule.sh ' m2\.2$$' tclsh tests/drc_klayout.tcl $(BKS)/ro_div.gds ro_div $(BKS)/drc_klayout.lyrdb
$(TB)/case_spacing_magic.res: $(BKS)/ro_div.gds
	@env $(BLK_ENV) blocks/block.sh extract $(BKS) > $(BKS)/extract.log 2>&1 || true
	@$(R) --expect-fail block/case_spacing_magic $(GUARD) $(BKS)/mag/ro_div.mag -- blocks/expect_rule.sh '\(met2\.2\)' tests/drc_magic.sh $(BKS)/mag ro_div

# the simulation on the routed netlist with D and RESET_B of the third inverter-ring divider flop swapped
BKV := $(BK)/case_sim_swap
$(TB)/case_sim_swap.res: $(TB)/route.res $(TB)/sim.res
	@rm -rf $(BKV); mkdir -p $(BKV)/route
	@sed -E '/ di_ff2 /,/;/{s/\.D\(([^)]*)\)/.TMP(\1)/; s/\.RESET_B\(([^)]*)\)/.D(\1)/; s/\.TMP\(/.RESET_B(/}' \
	  $(BKD)/route/ro_div.v > $(BKV)/route/ro_div.v
	@$(R) --expect-fail block/case_sim_swap $(GUARD) pass:$(TB)/sim.res $(BKV)/route/ro_div.v -- \
	  blocks/expect_rule.sh '^FAIL .*divider count' env $(BLK_ENV) blocks/block.sh sim $(BKV)

# OpenSTA with the dividers clocked at a tenth of the ring period: the first stage's setup must fail
$(TB)/case_sta_fast.res: $(TB)/sta.res
	@rm -rf $(BK)/case_sta_fast; mkdir -p $(BK)/case_sta_fast; ln -s $(BKD)/route $(BK)/case_sta_fast/route
	@$(R) --expect-fail block/case_sta_fast $(GUARD) pass:$(TB)/sta.res -- \
	  blocks/expect_rule.sh '^error: tt .*_clk setup slack' env $(BLK_ENV) PERIOD_SCALE=0.1 blocks/block.sh sta $(BK)/case_sta_fast

block-report:
	@tclsh blocks/report.tcl $(BKD) $(TB) $(BK)/case_dfrtp_swap > reports/block.md.tmp && mv reports/block.md.tmp reports/block.md
	@echo "wrote reports/block.md"
