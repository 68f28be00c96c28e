# Dynamic-gate checks (issue 6): precharge/evaluate sequences and the dynamic node's stated swing, per cell
# and corner, on the RC extraction (char/dyn.tcl), and the planted fault of the ILP gate.
# Included by the Makefile after tests/sim.mk (uses B T R LIB MAGIC CELLS MODELS SIM_CORNERS from there).
#   build/dyn/<corner>/<c>.txt        one ngspice session per corner for every dom_* and ilp_* cell
#   build/tests/dyn_<corner>/<c>.res  one result per cell per corner
# The damaged copy ilp_clk_cut (tests/cases/ilp_clk_cut.tcl: ilp_inv_1 with its NAND-to-CLK poly cut) must
# be rejected by LVS and by the bench at each corner.
DYN_CELLS := $(filter dom_% ilp_%,$(CELLS))
DYN_CASES := $(if $(filter ilp_inv_1,$(CELLS)),ilp_clk_cut)
DYN_DEPS  := char/dyn.tcl char/bench.tcl tcl/circuit.tcl $(wildcard cells/dom_*/circuit.tcl cells/dom_*/model.v cells/ilp_*/circuit.tcl cells/ilp_*/model.v)

DYN_RES := $(foreach k,$(SIM_CORNERS),$(foreach c,$(DYN_CELLS) $(DYN_CASES),$(T)/dyn_$(k)/$(c).res)) \
           $(DYN_CASES:%=$(T)/lvs/%.res)
tests-run: $(DYN_RES)

$(B)/dyn/%/done: $(MODELS)/%.spice $(foreach c,$(DYN_CELLS),$(B)/cells/$(c)/rc.done) $(DYN_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/dyn.tcl run $* $(@D) $(DYN_CELLS) > $(@D)/run.log 2>&1; grep -E "^(error|FAIL|dyn )" $(@D)/run.log | head -8
	@touch $@

# the damaged copy: the Magic cut (with its LVS extraction), then its RC extraction in a fresh Magic
$(B)/cases/ilp_clk_cut/done: $(B)/cells/ilp_inv_1/done tests/cases/ilp_clk_cut.tcl tcl/extract_rc.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@CELLDIR=$(B)/cells OUT=$(@D) $(MAGIC) tests/cases/ilp_clk_cut.tcl > $(@D)/damage.log 2>&1 || { tail -3 $(@D)/damage.log; exit 1; }
	@CELL=ilp_inv_1 DIR=$(@D) $(MAGIC) tcl/extract_rc.tcl > $(@D)/rc.log 2>&1 || { tail -3 $(@D)/rc.log; exit 1; }
	@touch $@

$(B)/cases_dyn/%/done: $(MODELS)/%.spice $(DYN_CASES:%=$(B)/cases/%/done) $(DYN_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/dyn.tcl run $* $(@D) $(foreach c,$(DYN_CASES),$(c)=ilp_inv_1@$(B)/cases/$(c)/$(LIB)__ilp_inv_1.rc.spice) > $(@D)/run.log 2>&1 || true
	@touch $@

define DYN_CORNER
$(T)/dyn_$(1)/%.res: $(B)/dyn/$(1)/done
	@$(R) dyn_$(1)/$$* tclsh char/dyn.tcl verdict $(B)/dyn/$(1) $$*
$(DYN_CASES:%=$(T)/dyn_$(1)/%.res): $(T)/dyn_$(1)/%.res: $(B)/cases_dyn/$(1)/done
	@$(R) --expect-fail dyn_$(1)/$$* tclsh char/dyn.tcl verdict -damaged $(B)/cases_dyn/$(1) $$*
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call DYN_CORNER,$(k))))

$(DYN_CASES:%=$(T)/lvs/%.res): $(T)/lvs/%.res: $(B)/cases/%/done
	@$(R) --expect-fail lvs/$* tests/lvs.sh $(B)/cases/$*/$(LIB)__ilp_inv_1.spice \
		$(B)/cells/ilp_inv_1/$(LIB)__ilp_inv_1.cdl $(LIB)__ilp_inv_1
