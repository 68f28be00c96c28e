# The two-phase clock generator (issue 6, pipeline/gen.v): tap characterization, its table and its check.
# Included by the Makefile after tests/sim.mk (uses B T R MODELS from tests/tests.mk and tests/sim.mk).
#   build/gen/<corner>/taps.txt    one ngspice session per corner (pipeline/gen.tcl run): every duty code at the
#                                  reference skew code and every skew code at the reference duty code, tt and ss
#   make gen-table                 build/gen/taps.md from both corners and the time-step check, copied to
#                                  pipeline/gen_taps.md (committed: the table reports/dynamic.md takes, and the
#                                  reference of the check)
#   make gen-stepcheck             the end taps at STEP and STEP / 10 (build/gen/stepcheck/<corner>/stepcheck.txt)
#   make gen-netlist               build/gen/clkgen2ph.spice: the generator on the cells' RC extractions
#   gen/taps                       every tap within tolerance of pipeline/gen_taps.md, the sweeps monotonic, the
#                                  reference skew code nearest zero
#   gen/case_sel_swap              the damaged copy (tests/cases/gen_sel_swap.tcl: select bits 0 and 2 swapped in
#                                  every delay line), taps D1 and S1 at tt, must be rejected by the same check
GEN_CORNERS := tt ss
GEN_CELLS   := $(shell tclsh pipeline/gen.tcl cells)
# (the runs do not depend on the table's code, pipeline/gen_table.tcl: only the table and the check do)
GEN_DEPS    := pipeline/gen.tcl pipeline/gen_net.tcl $(GEN_CELLS:%=$(B)/cells/%/rc.done)
GEN_SWAP    := $(B)/cases/gen_sel_swap
GEN_CASE_TAPS := D1 S1
GEN         := env BUILD=$(B) MODELS=$(MODELS) tclsh pipeline/gen.tcl

TESTS += $(T)/gen/taps.res $(T)/gen/case_sel_swap.res
tests-run: $(T)/gen/taps.res $(T)/gen/case_sel_swap.res
.PHONY: gen-table gen-netlist gen-stepcheck
.SECONDARY: $(GEN_CELLS:%=$(B)/cells/%/done)

$(B)/gen/%/taps.txt: $(MODELS)/%.spice pipeline/gen.v $(GEN_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "generator taps ($*): 15 ngspice runs"
	@$(GEN) run $* $(@D) > $(@D)/run.log 2>&1; tail -1 $(@D)/run.log

gen-stepcheck: $(GEN_CORNERS:%=$(B)/gen/stepcheck/%/stepcheck.txt)
$(B)/gen/stepcheck/%/stepcheck.txt: $(MODELS)/%.spice pipeline/gen.v $(GEN_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@$(GEN) stepcheck $* $(@D) > $(@D)/run.log 2>&1; tail -1 $(@D)/run.log

gen-table: $(GEN_CORNERS:%=$(B)/gen/%/taps.txt) gen-stepcheck pipeline/gen_table.tcl
	@$(GEN) table $(B)/gen/taps.md $(B)/gen/tt $(B)/gen/ss $(B)/gen/stepcheck
	@cp $(B)/gen/taps.md pipeline/gen_taps.md
	@echo "pipeline/gen_taps.md updated from $(B)/gen/taps.md"

gen-netlist: $(B)/gen/clkgen2ph.spice
$(B)/gen/clkgen2ph.spice: pipeline/gen.v $(GEN_DEPS)
	@mkdir -p $(@D)
	@$(GEN) netlist $@

$(T)/gen/taps.res: $(GEN_CORNERS:%=$(B)/gen/%/taps.txt) pipeline/gen_taps.md pipeline/gen_table.tcl
	@$(R) gen/taps $(GEN) check pipeline/gen_taps.md $(foreach k,$(GEN_CORNERS),$(k)=$(B)/gen/$(k))

# A run that fails leaves its error in run.log and no (or a partial) taps.txt: the check then fails (the damaged
# copy's -damaged check too: a missing result is no rejection).  The runs never stop make.
$(GEN_SWAP)/gen.v: pipeline/gen.v tests/cases/gen_sel_swap.tcl
	@mkdir -p $(@D)
	@tclsh tests/cases/gen_sel_swap.tcl $< $@

$(GEN_SWAP)/tt/taps.txt: $(MODELS)/tt.spice $(GEN_SWAP)/gen.v $(GEN_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@$(GEN) run tt $(@D) $(GEN_SWAP)/gen.v "$(GEN_CASE_TAPS)" > $(@D)/run.log 2>&1; tail -1 $(@D)/run.log

$(T)/gen/case_sel_swap.res: $(GEN_SWAP)/tt/taps.txt pipeline/gen_taps.md pipeline/gen_table.tcl
	@$(R) --expect-fail gen/case_sel_swap $(GEN) check -damaged pipeline/gen_taps.md tt=$(GEN_SWAP)/tt
