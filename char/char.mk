# Liberty views (issue 4): characterization in ngspice of the RC extraction, and the Liberty checks.
# Included by the Makefile after tests/sim.mk (uses B T R LIB CELLS MODELS func, and the rc.done and
# models rules of tests/sim.mk).
#   build/char/<corner>/<cell>.dat        one cell at one corner: one ngspice session (char/liberty.tcl cell)
#   build/views/<lib>__<corner name>.lib  the library at one corner (char/liberty.tcl lib)
#   make liberty                          both Liberty files;  make views-lib  copies them into views/
# Cells are characterized in parallel (make -j), each in its own ngspice process with the models loaded once.
LIB_CORNERS   := tt ss
LIBNAME_tt    := tt_025C_1v80
LIBNAME_ss    := ss_100C_1v60
LIBERTY       := $(foreach k,$(LIB_CORNERS),$(B)/views/$(LIB)__$(LIBNAME_$(k)).lib)
CHAR_SRC      := char/liberty.tcl char/bench.tcl char/lib_common.tcl char/lib_cells.tcl char/lib_seq.tcl tcl/circuit.tcl char/edge.tcl
LIBCHECK_SRC  := char/lib_check.tcl char/lib_seq_check.tcl char/lib_leak_check.tcl char/lib_parse.tcl char/bench.tcl char/lib_common.tcl char/lib_cells.tcl \
                 tcl/circuit.tcl
# position of a cell in CELLS (for "cell n of N" progress lines)
pos_of = $(strip $(foreach i,$(shell seq $(words $(CELLS))),$(if $(filter $(1),$(word $(i),$(CELLS))),$(i))))
char_corner = $(patsubst %/,%,$(dir $(1)))
char_cell   = $(notdir $(1))

.PHONY: liberty views-lib
# A flop is characterized in parts (char/lib_seq.tcl SEQ_PARTS), each its own job and ngspice session, then
# merged: as one job a flop took up to 450 s and left the other core idle at the end.
SEQ_PARTS     := clk async dcons acons mpw
SEQ_CELLS     := $(filter df%,$(CELLS))
# Longest first (longest-processing-time order: two cores finish together): the flops' parts and the longer
# cells, ordered by their times in make lib-time (reports/views.md), each at both corners; the rest follow
# through $(LIBERTY).
CHAR_ORDER    := dfbbp_1.async dfbbp_1.clk dfbbp_1.dcons dfbbp_1.acons dfrtp_2.dcons dfrtp_1.dcons dfrtp_2.clk \
                 dfstp_1.dcons dfbbp_1.mpw dfrtp_1.clk ilp_aoi21_1 dfstp_1.clk dfstp_1.acons dfrtp_1.async \
                 dom_ao21_1 dfrtp_2.mpw dfstp_1.async dfrtp_2.async dfrtp_2.acons dfrtp_1.acons dfstp_1.mpw \
                 dfrtp_1.mpw buf_8 ilp_inv_1 dom_buf_1 nor2_1 dlyinv_1
CHAR_FIRST    := $(foreach s,$(CHAR_ORDER),$(if $(filter $(firstword $(subst ., ,$(s))),$(CELLS)),\
                   $(foreach k,$(LIB_CORNERS),$(B)/char/$(k)/$(s).dat)))
CHAR_EDGES    := $(foreach k,$(LIB_CORNERS),$(B)/char/$(k)/edge.tcl)
all: $(CHAR_FIRST) $(LIBERTY)
# the edges in a make of their own first: a job whose edge was still being made when make came to it would
# be put off to the end (and the longest jobs come first)
.PHONY: liberty-jobs
liberty:
	@$(MAKE) --no-print-directory -s $(CHAR_EDGES)
	@$(MAKE) --no-print-directory liberty-jobs
liberty-jobs: $(CHAR_FIRST) $(LIBERTY)

# the input edge of every bench at one corner: a node of an inv_1 chain (char/edge.tcl)
$(B)/char/%/edge.tcl: $(MODELS)/%.spice $(B)/cells/inv_1/rc.done char/edge.tcl char/bench.tcl char/lib_common.tcl char/lib_cells.tcl tcl/circuit.tcl
	@mkdir -p $(@D)
	@tclsh char/edge.tcl $* $@ > $(@D)/edge.log 2>&1 || { cat $(@D)/edge.log; exit 1; }
	@grep '^edge $*:' $(@D)/edge.log | tail -1

# one cell at one corner (stem: <corner>/<cell>)
CHAR_DEPS = $(MODELS)/$$(call char_corner,$$*).spice $(B)/cells/$$(call char_cell,$$*)/rc.done \
            $(B)/char/$$(call char_corner,$$*)/edge.tcl cells/$$(call func,$$(call char_cell,$$*))/circuit.tcl $(CHAR_SRC)
$(B)/char/%.dat: $(CHAR_DEPS)
	@mkdir -p $(@D)
	@echo "characterize $(call char_cell,$*) ($(call char_corner,$*)): cell $(call pos_of,$(call char_cell,$*)) of $(words $(CELLS))"
	@tclsh char/liberty.tcl cell $(call char_corner,$*) $(call char_cell,$*) $(@D) > $(@D)/$(call char_cell,$*).log 2>&1 \
		|| { grep -E '^error' $(@D)/$(call char_cell,$*).log | head -3; tail -3 $(@D)/$(call char_cell,$*).log; exit 1; }

# one part of a flop at one corner (stem: <corner>/<cell>; the shorter stem wins over the rule above)
define SEQ_PART
$(B)/char/%.$(1).dat: $$(CHAR_DEPS)
	@mkdir -p $$(@D)
	@echo "characterize $$(call char_cell,$$*) ($$(call char_corner,$$*)) part $(1): cell $$(call pos_of,$$(call char_cell,$$*)) of $(words $(CELLS))"
	@tclsh char/liberty.tcl cell $$(call char_corner,$$*) $$(call char_cell,$$*) $$(@D) $(1) > $$(@D)/$$(call char_cell,$$*).$(1).log 2>&1 \
		|| { grep -E '^error' $$(@D)/$$(call char_cell,$$*).$(1).log | head -3; tail -3 $$(@D)/$$(call char_cell,$$*).$(1).log; exit 1; }
endef
$(foreach p,$(SEQ_PARTS),$(eval $(call SEQ_PART,$(p))))
# a flop's .dat: its parts merged
define SEQ_MERGE
$(B)/char/$(1)/$(2).dat: $(foreach p,$(SEQ_PARTS),$(B)/char/$(1)/$(2).$(p).dat) char/liberty.tcl char/lib_seq.tcl
	@tclsh char/liberty.tcl merge $(1) $(2) $$(@D) > $$(@D)/$(2).log 2>&1 || { cat $$(@D)/$(2).log; exit 1; }
endef
$(foreach k,$(LIB_CORNERS),$(foreach c,$(SEQ_CELLS),$(eval $(call SEQ_MERGE,$(k),$(c)))))


define LIB_CORNER
$(B)/views/$(LIB)__$(LIBNAME_$(1)).lib: $(foreach c,$(CELLS),$(B)/char/$(1)/$(c).dat) $(CHAR_SRC)
	@mkdir -p $$(@D)
	@tclsh char/liberty.tcl lib $(1) $(B)/char/$(1) $$@ $(CELLS)
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call LIB_CORNER,$(k))))

# committed views are only ever copies of a complete build
views-lib: $(LIBERTY)
	@for f in $(LIBERTY); do cp $$f views/$$(basename $$f); done
	@echo "views/ Liberty updated from $(B)/views"

# ------------------------------------------------------------------ checks
LIB_CASE_CELL := inv_1
# a cell with a static pin (conditional arcs): its conditions swapped must fail the re-simulation
LIB_WHEN_CELL := dlyinv_1
# a flop whose checked leakage state is scaled 1000 x must fail the re-simulation (char/lib_leak_check.tcl)
LIB_LEAK_CELL := dfrtp_1
LEF_OUT := $(B)/views/$(LIB).lef
LIB_TESTS := $(foreach k,$(LIB_CORNERS),$(T)/lib/committed_$(k).res $(T)/lib/sta_$(k).res $(T)/lib/func_$(k).res \
                 $(T)/lib/sane_$(k).res $(T)/lib/lef_pins_$(k).res $(foreach c,$(CELLS),$(T)/lib_resim_$(k)/$(c).res)) \
             $(T)/lib/case_committed_changed.res $(T)/lib/case_lef_no_vnb.res \
             $(T)/lib/case_sta_row_short.res $(T)/lib/case_func_changed.res \
             $(T)/lib/case_transition_negative.res $(T)/lib/case_transition_falling.res \
             $(T)/lib_resim_tt/case_$(LIB_CASE_CELL)_halved.res \
             $(if $(filter $(LIB_WHEN_CELL),$(CELLS)),$(T)/lib_resim_tt/case_$(LIB_WHEN_CELL)_when_swapped.res) \
             $(T)/lib_resim_tt/case_$(LIB_LEAK_CELL)_leak_scaled.res
tests-run: $(LIB_TESTS)
.PHONY: lib-committed
lib-committed: $(LIB_CORNERS:%=$(T)/lib/committed_%.res)

define LIB_CHECKS
# the committed Liberty is what the sources build, byte for byte
$(T)/lib/committed_$(1).res: $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib
	@$(R) lib/committed_$(1) cmp $$< views/$(LIB)__$(LIBNAME_$(1)).lib
# the LEF and this Liberty give every cell the same pins and supply pins
$(T)/lib/lef_pins_$(1).res: $(LEF_OUT) $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib char/lef_lib_pins.tcl char/lib_parse.tcl
	@$(R) lib/lef_pins_$(1) tclsh char/lef_lib_pins.tcl $(LEF_OUT) $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib $(CELLS)
# OpenSTA reads it with no warning and lists every cell
$(T)/lib/sta_$(1).res: $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib char/lib_sta.tcl
	@$(R) lib/sta_$(1) tclsh char/lib_sta.tcl $$< $(CELLS)
# its functions and flop groups equal the Verilog models, its pins the circuits
$(T)/lib/func_$(1).res: $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib char/lib_func.tcl $(wildcard cells/*/model.v)
	@$(R) lib/func_$(1) tclsh char/lib_func.tcl $$< $(CELLS)
# every delay and transition positive, every transition rising with load
$(T)/lib/sane_$(1).res: $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib char/lib_sane.tcl char/lib_parse.tcl
	@$(R) lib/sane_$(1) tclsh char/lib_sane.tcl $$<
# one arc of every cell re-simulated in a fresh bench (an ngspice session per cell, cells in parallel)
$(B)/char/resim/$(1)/%.txt: $(B)/views/$(LIB)__$(LIBNAME_$(1)).lib $(LIBCHECK_SRC) $(B)/char/$(1)/edge.tcl
	@mkdir -p $$(@D)
	@tclsh char/lib_check.tcl run $(1) $$< $$(@D) $$* > $$(@D)/$$*.run.log 2>&1 || true
$(T)/lib_resim_$(1)/%.res: $(B)/char/resim/$(1)/%.txt
	@$(R) lib_resim_$(1)/$$* tclsh char/lib_check.tcl verdict $(B)/char/resim/$(1) $$*
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call LIB_CHECKS,$(k))))

# damaged copies, each of which its check must reject
LIB_TT := $(B)/views/$(LIB)__$(LIBNAME_tt).lib
# a committed Liberty with one number changed in its 7th digit must differ from the build
$(B)/cases/lib_committed_changed.lib: views/$(LIB)__$(LIBNAME_tt).lib tests/cases/lib_one_digit.tcl
	@mkdir -p $(@D); tclsh tests/cases/lib_one_digit.tcl $< $@
$(T)/lib/case_committed_changed.res: $(B)/cases/lib_committed_changed.lib $(LIB_TT)
	@$(R) --expect-fail lib/case_committed_changed cmp $(LIB_TT) $<
# the LEF as Magic writes it (no VNB pin for inv_1) must disagree with the Liberty's pg_pins
$(B)/cases/lef_no_vnb.lef: $(LEF_OUT) tests/cases/lef_no_vnb.tcl
	@mkdir -p $(@D); tclsh tests/cases/lef_no_vnb.tcl $< $@
$(T)/lib/case_lef_no_vnb.res: $(B)/cases/lef_no_vnb.lef $(LIB_TT) char/lef_lib_pins.tcl char/lib_parse.tcl
	@$(R) --expect-fail lib/case_lef_no_vnb tclsh char/lef_lib_pins.tcl $< $(LIB_TT) $(CELLS)

$(B)/cases/lib_row_short.lib: $(LIB_TT) tests/cases/lib_row_short.tcl
	@mkdir -p $(@D); tclsh tests/cases/lib_row_short.tcl $< $@
$(T)/lib/case_sta_row_short.res: $(B)/cases/lib_row_short.lib char/lib_sta.tcl
	@$(R) --expect-fail lib/case_sta_row_short tclsh char/lib_sta.tcl $< $(CELLS)

$(B)/cases/lib_transition_%.lib: $(LIB_TT) tests/cases/lib_transition_bad.tcl
	@mkdir -p $(@D); tclsh tests/cases/lib_transition_bad.tcl $< $@ inv_1 $* > $@.log
$(T)/lib/case_transition_%.res: $(B)/cases/lib_transition_%.lib char/lib_sane.tcl
	@$(R) --expect-fail lib/case_transition_$* tclsh char/lib_sane.tcl $<

$(B)/cases/lib_func_changed.lib: $(LIB_TT) tests/cases/lib_func_changed.tcl
	@mkdir -p $(@D); tclsh tests/cases/lib_func_changed.tcl $< $@
$(T)/lib/case_func_changed.res: $(B)/cases/lib_func_changed.lib char/lib_func.tcl
	@$(R) --expect-fail lib/case_func_changed tclsh char/lib_func.tcl $< $(CELLS)

# a damaged copy of the tt Liberty (tests/cases/lib_<case>.tcl IN OUT CELL) that the re-simulation of CELL must
# reject: $(1) case, $(2) cell, $(3) the result's name
define LIB_RESIM_CASE
$(B)/cases/lib_$(1).lib: $(LIB_TT) tests/cases/lib_$(1).tcl char/lib_parse.tcl
	@mkdir -p $$(@D); tclsh tests/cases/lib_$(1).tcl $$< $$@ $(2) > $$@.log
$(B)/char/resim_case_$(1)/$(2).txt: $(B)/cases/lib_$(1).lib $(LIBCHECK_SRC)
	@mkdir -p $$(@D)
	@tclsh char/lib_check.tcl run tt $$< $$(@D) $(2) > $$(@D)/run.log 2>&1 || true
$(T)/lib_resim_tt/$(3).res: $(B)/char/resim_case_$(1)/$(2).txt
	@$(R) --expect-fail lib_resim_tt/$(3) tclsh char/lib_check.tcl verdict -damaged $(B)/char/resim_case_$(1) $(2)
endef
$(eval $(call LIB_RESIM_CASE,delay_halved,$(LIB_CASE_CELL),case_$(LIB_CASE_CELL)_halved))
$(eval $(call LIB_RESIM_CASE,when_swapped,$(LIB_WHEN_CELL),case_$(LIB_WHEN_CELL)_when_swapped))
$(eval $(call LIB_RESIM_CASE,leak_scaled,$(LIB_LEAK_CELL),case_$(LIB_LEAK_CELL)_leak_scaled))

# reports/views.md: the re-simulated arcs and a comparison with the kit's tables (make lib-report; the
# committed copy in reports/ is made from it like views/)
.PHONY: lib-report
lib-report: $(B)/reports/views.md
$(B)/reports/views.md: $(LIBERTY) char/lib_report.tcl $(foreach k,$(LIB_CORNERS),$(foreach c,$(CELLS),$(B)/char/resim/$(k)/$(c).txt))
	@LIB_TIME=$(LIB_TIME) tclsh char/lib_report.tcl $@ $(LIB_TT) $(B)/char/resim/tt $(B)/char/resim/ss $(CELLS)

# The 10-minute budget of the issue, measured as CI would run it: every cell at both corners from an empty
# build/char on two cores (taskset -c $(LIB_TIME_CORES), 0,1 unless given; its own make -j2; cells, RC netlists and
# models already built).  Writes build/reports/lib_time.txt: wall, user and system seconds, the machine's load
# average before and after, the number of cores and the cores used.  make lib-report puts it into reports/views.md with each cell's time.
LIB_TIME := $(B)/reports/lib_time.txt
LIB_TIME_CORES ?= 0,1
.PHONY: lib-time
lib-time: $(foreach c,$(CELLS),$(B)/cells/$(c)/rc.done) $(LIB_CORNERS:%=$(MODELS)/%.spice)
	@rm -rf $(B)/char $(LIBERTY) $(LIB_TIME); mkdir -p $(B)/reports
	@echo "lib-time: characterizing $(words $(CELLS)) cells at $(LIB_CORNERS) on cores $(LIB_TIME_CORES) (log $(B)/reports/lib_time.log)"
	@l0=$$(cut -d' ' -f1 /proc/loadavg); TIMEFORMAT='%R %U %S'; \
	 { time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL taskset -c $(LIB_TIME_CORES) $(MAKE) -j2 liberty > $(B)/reports/lib_time.log 2>&1; } \
	   2> $(B)/reports/lib_time.t || { tail -3 $(B)/reports/lib_time.log; exit 1; }; \
	 echo "$$(tail -1 $(B)/reports/lib_time.t) $$l0 $$(cut -d' ' -f1 /proc/loadavg) $$(taskset -c $(LIB_TIME_CORES) nproc) $(LIB_TIME_CORES)" > $(LIB_TIME); \
	 rm -f $(B)/reports/lib_time.t; echo "lib-time: wall user sys load-before load-after cores which: $$(cat $(LIB_TIME))"

# only the Liberty checks (make lib-test), tallied like make test
.PHONY: lib-test lib-tests-run
lib-tests-run: $(LIB_TESTS)
lib-test: $(LIBERTY)
	@rm -rf $(T)/lib $(T)/lib_resim_tt $(T)/lib_resim_ss
	@$(MAKE) -k lib-tests-run
	@tclsh tests/tally.tcl $(T)
