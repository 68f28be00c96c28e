# `make report-cells`: reports/cells.md, our cells beside their sky130_fd_sc_hd namesakes (issue 2).
# Included by the Makefile after tests/sim.mk (uses B LIB MAGIC CELLS MODELS and the rc.done rules).
#   build/compare/kit/<c>/sky130_fd_sc_hd__<c>.mag       kit cell read from the kit GDS (char/compare_kit.tcl)
#   build/compare/kit/<c>/sky130_fd_sc_hd__<c>.rc.spice  its RC netlist, tcl/extract_rc.tcl with LIB=sky130_fd_sc_hd
#   build/compare/<load>/bench.cir, ngspice.log          the benches (char/compare.tcl)
# Cells that are not timed (no inputs, sequential) are compared by area; another target may add its own
# comparison as markdown fragments: append them to COMPARE_EXTRA (prerequisites, appended in that order).
.PHONY: report-cells compare-prereqs
CMP          := $(B)/compare
COMPARE_DEPS := char/compare.tcl char/bench.tcl tcl/circuit.tcl $(wildcard cells/*/circuit.tcl cells/*/model.v)
COMPARE_EXTRA ?=

# the make run's own start goes into the report's run time; the cells to time are known only from their models
report-cells:
	@t0=$$(date +%s%3N); \
	 timed="$$(tclsh char/compare.tcl timed $(CELLS))" || exit 1; \
	 mkdir -p $(CMP)/kit; echo "$$timed" | cmp -s - $(CMP)/kit/cells.list || echo "$$timed" > $(CMP)/kit/cells.list; \
	 $(MAKE) -f $(firstword $(MAKEFILE_LIST)) compare-prereqs KIT_TIMED="$$timed" || exit 1; \
	 T0=$$t0 EXTRA="$(COMPARE_EXTRA)" tclsh char/compare.tcl report reports/cells.md $(CELLS)

compare-prereqs: $(MODELS)/tt.spice $(foreach c,$(CELLS),$(B)/cells/$(c)/done) \
	$(foreach c,$(KIT_TIMED),$(B)/cells/$(c)/rc.done $(CMP)/kit/$(c)/rc.done) $(COMPARE_EXTRA)

# every kit cell in one Magic session (the GDS library is read once); cells.list changes only with the timed set
$(CMP)/kit/mag.done: $(CMP)/kit/cells.list char/compare_kit.tcl
	@mkdir -p $(@D)
	@CELLS="$$(cat $<)" OUT=$(@D) $(MAGIC) char/compare_kit.tcl > $(@D)/mag.log 2>&1 || { tail -3 $(@D)/mag.log; exit 1; }
	@touch $@

# a kit cell's RC netlist (tcl/extract_rc.tcl with LIB=sky130_fd_sc_hd) from its layout in $(1)/kit (also
# char/flops.mk)
define KIT_RC
$(1)/kit/%/rc.done: $(1)/kit/mag.done tcl/extract_rc.tcl
	@LIB=sky130_fd_sc_hd CELL=$$* DIR=$$(@D) $$(MAGIC) tcl/extract_rc.tcl > $$(@D)/rc.log 2>&1 || { tail -3 $$(@D)/rc.log; exit 1; }
	@test -s $$(@D)/sky130_fd_sc_hd__$$*.rc.spice || { echo "error: kit $$* gave no RC netlist (see $$(@D)/rc.log)"; exit 1; }
	@touch $$@
	@echo "kit $$* extracted"
endef
$(eval $(call KIT_RC,$(CMP)))
