# `make report-dynamic`: reports/dynamic.md (issue 6): the Domino and ILP gates' area, keeper, evaluation,
# precharge and data delays, energy per cycle and dynamic-node swing at tt and ss, the two-phase generator's
# tap table, and (a placeholder until the sweep harness lands) the chains' maximum clock frequency.
# Included by the Makefile after tests/dyn.mk and pipeline/gen.mk (uses B MODELS DYN_CELLS SIM_CORNERS).
#   build/dynfig/<corner>/figures.tcl   one ngspice session per corner (char/dyn_report.tcl run)
# The swing comes from the make-test bench's results (build/dyn/<corner>/), the taps from pipeline/gen_taps.md.
.PHONY: report-dynamic
DYNREP_DEPS := char/dyn_report.tcl char/bench.tcl char/lib_common.tcl char/lib_cells.tcl tcl/circuit.tcl \
               $(foreach c,$(DYN_CELLS),$(B)/cells/$(c)/rc.done)

$(B)/dynfig/%/figures.tcl: $(MODELS)/%.spice $(DYNREP_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@BUILD=$(B) MODELS=$(MODELS) tclsh char/dyn_report.tcl run $* $(@D) $(DYN_CELLS) > $(@D)/run.log 2>&1 || { tail -3 $(@D)/run.log; exit 1; }

report-dynamic: $(SIM_CORNERS:%=$(B)/dynfig/%/figures.tcl) $(SIM_CORNERS:%=$(B)/dyn/%/done) pipeline/gen_taps.md
	@BUILD=$(B) MODELS=$(MODELS) tclsh char/dyn_report.tcl report reports/dynamic.md $(B)/dynfig/tt $(B)/dynfig/ss \
		$(B)/dyn/tt $(B)/dyn/ss pipeline/gen_taps.md $(B)/pipeline $(DYN_CELLS)
