# The robustness harness of the two-phase Domino and ILP chains (issue 7).  Included by the Makefile after
# tests/sim.mk and tests/dyn.mk (uses B T R LIB MODELS SIM_CORNERS from them).
#   make sweep   one ngspice session per corner (in parallel): the flop's own limit, the flops' clock
#                placement, duty and skew windows at two frequencies, each chain's frequency limit, the loss
#                of a one and a time-step check; writes reports/robustness.md (its run time is in it)
#   make test    (PIPE_TESTS below) re-simulates both sides of every edge the committed report states, at each
#                corner; the Domino chain beyond its maximum overlap must be reported as sliding; the ILP chain
#                built with the cut NAND-to-CLK gate must fail; two damaged claims must be rejected
#   build/pipeline/sweep_<corner>/   deck_<chain>.cir, ngspice.log, progress.log, result.tcl
# Launch/capture: dfbbp_1 launches into each chain and captures from it, on their own clocks (pipeline/sim.tcl,
# chain.tcl: placed from the flop's CLK-to-Q measured in the chain, so that the flops are not the limit of any
# window).  PIPE_LAUNCH=ideal (an ideal source and sampler) is the fallback, kept for comparison.
# Netlist: the routed chains block's RC extraction (blocks/chains, make chains), each chain alone (describe.tcl);
# PIPE_SOURCE=cells joins the cells' own RC netlists without wiring instead.
PIPE_LAUNCH ?= dfbbp
PIPE_SOURCE ?= block
export PIPE_LAUNCH PIPE_SOURCE
export PIPE_BLOCK_DOM := $(CHD)/chains_dom.tcl
export PIPE_BLOCK_ILP := $(CHD)/chains_ilp.tcl
PIPE_CELLS  := dom_buf_1 dom_ao21_1 ilp_inv_1 ilp_aoi21_1 inv_1 conb_1 $(filter dfbbp_1,$(CELLS))
PIPE_SRC    := pipeline/sweep.tcl pipeline/sim.tcl pipeline/chain.tcl pipeline/report.tcl
PIPE_DEPS   := $(PIPE_SRC) $(foreach c,$(PIPE_CELLS),$(B)/cells/$(c)/rc.done) $(if $(filter block,$(PIPE_SOURCE)),$(TC)/describe.res)
PIPE_REPORT := reports/robustness.md

.PHONY: sweep
sweep: $(SIM_CORNERS:%=$(B)/pipeline/sweep_%/result.tcl)
	@tclsh pipeline/sweep.tcl report $(PIPE_REPORT) $(SIM_CORNERS:%=$(B)/pipeline/sweep_%)

$(B)/pipeline/sweep_%/result.tcl: $(MODELS)/%.spice $(PIPE_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@set -o pipefail; tclsh pipeline/sweep.tcl sweep $* $(@D) 2>&1 | tee $(@D)/progress.log

PIPE_TESTS := $(SIM_CORNERS:%=$(T)/pipeline/edges_%.res) $(T)/pipeline/case_sliding.res \
              $(T)/pipeline/case_ilp_clk_cut.res $(T)/pipeline/case_edge_swapped.res \
              $(T)/pipeline/case_sliding_inside.res
TESTS += $(PIPE_TESTS)
# (also directly, in case this file is included after the Makefile's `tests-run: $(TESTS)` line)
tests-run: $(PIPE_TESTS)

$(T)/pipeline/edges_%.res: $(MODELS)/%.spice $(PIPE_DEPS) $(PIPE_REPORT)
	@rm -rf $(B)/pipeline/confirm_$*
	@$(R) pipeline/edges_$* tclsh pipeline/sweep.tcl confirm $* $(B)/pipeline/confirm_$* $(PIPE_REPORT)

# the test cases of tests/cases/pipeline_*.tcl: sliding and the cut NAND-to-CLK ILP gate must be reported;
# edge_swapped and sliding_inside are damaged claims the harness must reject
$(T)/pipeline/case_%.res: $(MODELS)/tt.spice $(PIPE_DEPS) $(PIPE_REPORT) tests/cases/pipeline_%.tcl
	@rm -rf $(B)/pipeline/case_$*
	@$(R) $(if $(filter edge_swapped sliding_inside,$*),--expect-fail) pipeline/case_$* tclsh pipeline/sweep.tcl case \
		$(if $(filter edge_swapped sliding_inside,$*),-damaged) tests/cases/pipeline_$*.tcl $(B)/pipeline/case_$* $(PIPE_REPORT)
$(T)/pipeline/case_ilp_clk_cut.res: $(B)/cases/ilp_clk_cut/done $(TC)/case_ilp_clk_cut_build.res
