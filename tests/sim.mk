# Simulation checks (issue 2): RC extraction, trimmed models, and ngspice-vs-Verilog per cell and corner.
# Included by the Makefile after tests/tests.mk (uses B T R LIB MAGIC CELLS func from there).
#   build/cells/<c>/<lib>__<c>.rc.spice   RC netlist (tcl/extract_rc.tcl, a fresh Magic per cell)
#   build/models/<corner>.spice           1.8 V-only model copy (char/models.tcl)
#   build/sim/<corner>/<c>.txt            one ngspice session per corner for every cell (char/func.tcl)
#   build/tests/sim_<corner>/<c>.res      one result per cell per corner
# Damaged copies (tests/cases/damage.tcl) must be rejected: inv_2_cut by LVS and simulation, the others by
# simulation; decap_4_nogate and conb_1_nogate join once those cells are in cells/cells.list.
# The flip-flops (df*) run the clocked bench char/seq.tcl instead (issue 3), same result files:
#   build/seq/<corner>/<c>.txt            one ngspice session per corner for every flop
# and the planted fault dfrtp_1_swap (D and RESET_B labels swapped) must be rejected by LVS and by char/seq.tcl.
SIM_CORNERS := tt ss
MODELS      := $(B)/models
SIM_CASES   := inv_2_cut tap_1_short $(if $(filter decap_4,$(CELLS)),decap_4_nogate) \
               $(if $(filter conb_1,$(CELLS)),conb_1_nogate)
SEQ_CASES   := $(if $(filter dfrtp_1,$(CELLS)),dfrtp_1_swap)
LVS_CASES   := inv_2_cut inv_1_nocont nand2_1_swap $(SEQ_CASES)
SIM_DEPS    := char/func.tcl char/bench.tcl tcl/circuit.tcl $(wildcard cells/*/circuit.tcl cells/*/model.v)
SEQ_DEPS    := char/seq.tcl char/bench.tcl tcl/circuit.tcl tcl/flop_circuit.tcl $(wildcard cells/df*/circuit.tcl cells/df*/model.v)

# the flip-flops get the clocked bench (char/seq.tcl), every other cell the combinational one
SEQ_CELLS := $(filter df%,$(CELLS))
COMB_CELLS := $(filter-out $(SEQ_CELLS),$(CELLS))
SIM_RES := $(foreach k,$(SIM_CORNERS),$(foreach c,$(CELLS) $(SIM_CASES) $(SEQ_CASES),$(T)/sim_$(k)/$(c).res)) \
           $(LVS_CASES:%=$(T)/lvs/%.res)
tests-run: $(SIM_RES)
.PHONY: rc models models-check
rc: $(foreach c,$(CELLS),$(B)/cells/$(c)/rc.done)
models: $(SIM_CORNERS:%=$(MODELS)/%.spice)

$(MODELS)/%.spice: char/models.tcl
	@tclsh char/models.tcl $* $@

# trimmed models must equal the kit's full library (slow: loads the full library; run on demand)
models-check: models $(B)/cells/inv_2/rc.done
	@for k in $(SIM_CORNERS); do tclsh char/models_check.tcl $$k inv_2 || exit 1; done

$(B)/cells/%/rc.done: $(B)/cells/%/done tcl/extract_rc.tcl tcl/rc_caps.tcl
	@CELL=$* DIR=$(@D) $(MAGIC) tcl/extract_rc.tcl > $(@D)/rc.log 2>&1 || { tail -3 $(@D)/rc.log; exit 1; }
	@test -s $(@D)/$(LIB)__$*.rc.spice || { echo "error: $* gave no RC netlist (see $(@D)/rc.log)"; exit 1; }
	@touch $@

# one ngspice session per corner; a cell that fails leaves its verdict in its .txt, never stops the run
$(B)/sim/%/done: $(MODELS)/%.spice $(foreach c,$(CELLS),$(B)/cells/$(c)/rc.done) $(SIM_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/func.tcl run $* $(@D) $(COMB_CELLS) > $(@D)/run.log 2>&1; grep -E "^(error|FAIL|sim )" $(@D)/run.log | head -8
	@touch $@

# the flops: one ngspice session per corner (char/seq.tcl), and the damaged copies' session
$(B)/seq/%/done: $(MODELS)/%.spice $(foreach c,$(SEQ_CELLS),$(B)/cells/$(c)/rc.done) $(SEQ_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/seq.tcl run $* $(@D) $(SEQ_CELLS) > $(@D)/run.log 2>&1; grep -E "^(error|FAIL|seq )" $(@D)/run.log | head -8
	@touch $@

$(B)/cases_seq/%/done: $(MODELS)/%.spice $(SEQ_CASES:%=$(B)/cases/%/done) $(SEQ_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/seq.tcl run $* $(@D) $(foreach c,$(SEQ_CASES),$(call case_item,$(c))) > $(@D)/run.log 2>&1 || true
	@touch $@

# a damaged copy: the Magic edit (with its LVS extraction), then its RC extraction in a fresh Magic
$(B)/cases/%/done: $(B)/cells/$$(call func,$$*)/done tests/cases/damage.tcl tcl/extract_rc.tcl tcl/rc_caps.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@CASE=$* CELLDIR=$(B)/cells OUT=$(@D) $(MAGIC) tests/cases/damage.tcl > $(@D)/damage.log 2>&1 || { tail -3 $(@D)/damage.log; exit 1; }
	@CELL=$(call func,$*) DIR=$(@D) $(MAGIC) tcl/extract_rc.tcl > $(@D)/rc.log 2>&1 || { tail -3 $(@D)/rc.log; exit 1; }
	@touch $@

case_item = $(1)=$(call func,$(1))@$(B)/cases/$(1)/$(LIB)__$(call func,$(1)).rc.spice
$(B)/cases_sim/%/done: $(MODELS)/%.spice $(SIM_CASES:%=$(B)/cases/%/done) $(SIM_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/func.tcl run $* $(@D) $(foreach c,$(SIM_CASES),$(call case_item,$(c))) > $(@D)/run.log 2>&1 || true
	@touch $@

# per corner: the cells' results, and the damaged copies' (static rules: they win over the cell pattern)
define SIM_CORNER
$(T)/sim_$(1)/%.res: $(B)/sim/$(1)/done
	@$(R) sim_$(1)/$$* tclsh char/func.tcl verdict $(B)/sim/$(1) $$*
$(SIM_CASES:%=$(T)/sim_$(1)/%.res): $(T)/sim_$(1)/%.res: $(B)/cases_sim/$(1)/done
	@$(R) --expect-fail sim_$(1)/$$* tclsh char/func.tcl verdict -damaged $(B)/cases_sim/$(1) $$*
$(SEQ_CELLS:%=$(T)/sim_$(1)/%.res): $(T)/sim_$(1)/%.res: $(B)/seq/$(1)/done
	@$(R) sim_$(1)/$$* tclsh char/seq.tcl verdict $(B)/seq/$(1) $$*
$(SEQ_CASES:%=$(T)/sim_$(1)/%.res): $(T)/sim_$(1)/%.res: $(B)/cases_seq/$(1)/done
	@$(R) --expect-fail sim_$(1)/$$* tclsh char/seq.tcl verdict -damaged $(B)/cases_seq/$(1) $$*
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call SIM_CORNER,$(k))))

$(LVS_CASES:%=$(T)/lvs/%.res): $(T)/lvs/%.res: $(B)/cases/%/done
	@$(R) --expect-fail lvs/$* tests/lvs.sh $(B)/cases/$*/$(LIB)__$(call func,$*).spice \
		$(B)/cells/$(call func,$*)/$(LIB)__$(call func,$*).cdl $(LIB)__$(call func,$*)

# The cells' RC netlists before any simulation trusts them (tests/rc_check_cell.sh): connectivity equal to the
# CDL, each net's capacitance equal to the plain extraction's.  Cells without devices (tap, fill) have no R.
# Damaged: inv_1 in Magic's own extresist writing (coupling counted twice), and with A shorted to Y.
RC_CHECK_CELLS := $(filter-out tap_% fill_%,$(CELLS))
RC_RES := $(RC_CHECK_CELLS:%=$(T)/rc_cell/%.res) $(T)/rc_cell/case_inv_1_magic.res $(T)/rc_cell/case_inv_1_short.res
tests-run: $(RC_RES)
$(T)/rc_cell/%.res: $(B)/cells/%/rc.done tests/rc_check_cell.sh tests/rc_check.tcl
	@$(R) rc_cell/$* tests/rc_check_cell.sh $(B)/cells/$*/$(LIB)__$*.rc.spice $(B)/cells/$* $*
$(T)/rc_cell/case_inv_1_magic.res: $(B)/cells/inv_1/rc.done tests/rc_check_cell.sh tests/rc_check.tcl
	@$(R) --expect-fail rc_cell/case_inv_1_magic tests/rc_check_cell.sh $(B)/cells/inv_1/rc/$(LIB)__inv_1_r.spice $(B)/cells/inv_1 inv_1
$(B)/cases/inv_1_rc_short.spice: $(B)/cells/inv_1/rc.done
	@mkdir -p $(@D); sed 's/^\.ends/Rdamage A Y 1\n.ends/' $(B)/cells/inv_1/$(LIB)__inv_1.rc.spice > $@
$(T)/rc_cell/case_inv_1_short.res: $(B)/cases/inv_1_rc_short.spice tests/rc_check_cell.sh tests/rc_check.tcl
	@$(R) --expect-fail rc_cell/case_inv_1_short tests/rc_check_cell.sh $< $(B)/cells/inv_1 inv_1

# Flop resolution at ss (char/resolve.tcl): each flop alone, its RC netlist, at 0.8 GHz with 40, 50 and 60 %
# high clocks must bring Q (and Q_N) within 10 % of the rail after every edge and keep it there until the
# next.  Damaged: dfbbp_1 and dfrtp_1 with their master as before the fix (tests/cases/flop_weak.tcl), which
# miss bits at 40 % and 60 % high.
RESOLVE    := $(B)/resolve
WEAK_CASES := $(foreach c,dfbbp_1 dfrtp_1,$(if $(filter $(c),$(CELLS)),$(c)_weak))
RESOLVE_DEPS := char/resolve.tcl char/lib_common.tcl tcl/circuit.tcl tcl/flop_circuit.tcl $(wildcard cells/df*/circuit.tcl)
tests-run: $(SEQ_CELLS:%=$(T)/resolve_ss/%.res) $(WEAK_CASES:%=$(T)/resolve_ss/%.res)

$(RESOLVE)/cells/done: $(MODELS)/ss.spice $(foreach c,$(SEQ_CELLS),$(B)/cells/$(c)/rc.done) $(RESOLVE_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/resolve.tcl run ss $(@D) $(SEQ_CELLS) > $(@D)/run.log 2>&1; grep -E "^(error|FAIL)" $(@D)/run.log | head -8
	@touch $@

$(B)/cases/%_weak.rc.spice: $(B)/cells/%/rc.done tests/cases/flop_weak.tcl
	@mkdir -p $(@D); tclsh tests/cases/flop_weak.tcl $(B)/cells/$*/$(LIB)__$*.rc.spice $@

$(RESOLVE)/cases/done: $(MODELS)/ss.spice $(WEAK_CASES:%=$(B)/cases/%.rc.spice) $(RESOLVE_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@tclsh char/resolve.tcl run ss $(@D) $(foreach c,$(WEAK_CASES),$(c)=$(c:_weak=)@$(B)/cases/$(c).rc.spice) > $(@D)/run.log 2>&1 || true
	@touch $@

$(SEQ_CELLS:%=$(T)/resolve_ss/%.res): $(T)/resolve_ss/%.res: $(RESOLVE)/cells/done
	@$(R) resolve_ss/$* tclsh char/resolve.tcl verdict $(RESOLVE)/cells $*
$(WEAK_CASES:%=$(T)/resolve_ss/%.res): $(T)/resolve_ss/%.res: $(RESOLVE)/cases/done
	@$(R) --expect-fail resolve_ss/$* tclsh char/resolve.tcl verdict -damaged $(RESOLVE)/cases $*
