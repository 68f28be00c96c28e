# `make report-flops`: reports/flops.md, each flop beside its sky130_fd_sc_hd namesake (issue 3).
# Included by the Makefile after tests/sim.mk (uses B LIB MAGIC CELLS MODELS SIM_CORNERS and the rc.done rules).
#   build/flops/kit/<c>/sky130_fd_sc_hd__<c>.mag       kit cell read from the kit GDS (char/compare_kit.tcl), its
#                                                      lost pin labels made ports again (char/flops.tcl kitports)
#   build/flops/kit/<c>/sky130_fd_sc_hd__<c>.rc.spice  its RC netlist, tcl/extract_rc.tcl with LIB=sky130_fd_sc_hd
#   build/flops/<corner>/bench.cir, ngspice.log, results.txt   one ngspice session per corner (char/flops.tcl run)
.PHONY: report-flops
FLOPS      := $(B)/flops
FLOP_CELLS := $(filter df%,$(CELLS))
FLOPS_DEPS := char/flops.tcl char/bench.tcl tcl/circuit.tcl tcl/flop_circuit.tcl $(wildcard cells/df*/circuit.tcl)

# the make run's own start goes into the report's run time
report-flops:
	@t0=$$(date +%s%3N); \
	 $(MAKE) -f $(firstword $(MAKEFILE_LIST)) $(SIM_CORNERS:%=$(FLOPS)/%/done) || exit 1; \
	 T0=$$t0 tclsh char/flops.tcl report reports/flops.md $(FLOPS)/tt $(FLOPS)/ss $(FLOP_CELLS)

# every kit flop in one Magic session (the GDS library is read once)
$(FLOPS)/kit/mag.done: char/compare_kit.tcl char/flops.tcl char/bench.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@CELLS="$(FLOP_CELLS)" OUT=$(@D) $(MAGIC) char/compare_kit.tcl > $(@D)/mag.log 2>&1 || { tail -3 $(@D)/mag.log; exit 1; }
	@for c in $(FLOP_CELLS); do tclsh char/flops.tcl kitports $(@D)/$$c $$c || exit 1; done > $(@D)/kitports.log; \
	 rc=$$?; cat $(@D)/kitports.log; exit $$rc
	@touch $@

$(eval $(call KIT_RC,$(FLOPS)))

$(SIM_CORNERS:%=$(FLOPS)/%/done): $(FLOPS)/%/done: $(MODELS)/%.spice $(FLOPS_DEPS) \
		$(foreach c,$(FLOP_CELLS),$(B)/cells/$(c)/rc.done $(FLOPS)/kit/$(c)/rc.done)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/flops.tcl run $* $(@D) $(FLOP_CELLS)
	@touch $@
