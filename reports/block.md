# ro_div block: ring oscillators, divide-by-256 chains, every row cell, placed and routed

Made by `make block-report` from the last `make block` / `make test` run (build/block/ro_div).
Sources: `blocks/` (platform in `blocks/platform/`, block in `blocks/ro_div/`, steps in `blocks/block.sh`).

## Design

- Inverter ring: enable nand2_1 + 30 inv_1 (31 inverting stages); NAND ring: 31 nand2_1, the first
  gated by its enable, the others held open by conb_1 HI. Each ring is tapped at its last node by clkbuf_4.
- Each clkbuf_4 clocks a ripple divider of 8 dfrtp_1 (D = !Q through inv_1, stage i clocked by Q of stage
  i-1), reset by the shared `reset_b` through buf_8. Readout: a nand2_1 mux (inv_2 select) of the two last stages
  into dfrtp_2 -> dfstp_1 -> dfbbp_1 on `sclk` (buf_2), `rd_q` from Q_N by inv_4; `idle` = nor2_1 of the enables;
  `tie_lo` exports conb_1 LO. tap_1, fill_1, fill_2 and decap_4 are placed by the flow.
- Stage count 31: the first divider flop must see a half period of several times its clock-to-Q plus setup
  at ss (OpenSTA slack below), and ngspice must resolve the period with a few hundred time steps in a short run.
- Flow: a plain OpenROAD Tcl script (`blocks/flow.tcl`), not ORFS: the block is structural Verilog of our cells,
  so ORFS's synthesis stage has nothing to do, while the hand placement of the rings, our own tap placement at the
  TAPTABLE pitch and the checks between steps are a few lines of Tcl here; one OpenROAD process, no Makefile layer.

## Layout

| item | value |
|---|---|
| die | 64.86 x 65.28 um = 4234.1 um2 |
| core | 55.66 x 48.96 um (12 rows) |
| cell area (without fill/decap) | 1576.51 um2 |
| utilisation (core) | 57.9 % |
| signal wire length (routed) | 1327.0 um |
| router violations | 0 |
| hand-placed ring cells (fixed, dont_touch) | 64, all in place after the flow |

| cell | count |
|---|---|
| buf_2 | 4 |
| buf_8 | 1 |
| clkbuf_4 | 2 |
| conb_1 | 1 |
| decap_4 | 131 |
| dfbbp_1 | 1 |
| dfrtp_1 | 16 |
| dfrtp_2 | 1 |
| dfstp_1 | 1 |
| fill_1 | 30 |
| fill_2 | 29 |
| inv_1 | 46 |
| inv_2 | 1 |
| inv_4 | 1 |
| nand2_1 | 35 |
| nor2_1 | 1 |
| tap_1 | 36 |
| total | 337 |

## Checks (make test)

| check | result |
|---|---|
| case_dfrtp_swap | PASS (rejected: error: ro_div layout does not match its CDL) |
| case_dfrtp_swap_build | PASS |
| case_div_swap | PASS (rejected: error: tt di_q0 divides by 1.000, not 2) |
| case_merge_no_tech_lef | PASS (rejected: error: merged GDS has no vias on mcon (LEF paths not resolved?)) |
| case_osc_sta_long | PASS (rejected: error: tt inverter ring: OpenSTA's period is +27.6 % off ngspice's (allowed -5 .. +15 %)) |
| case_osc_sta_short | PASS (rejected: error: tt inverter ring: OpenSTA's period is -13.8 % off ngspice's (allowed -5 .. +15 %)) |
| case_rc_check_magic | PASS (rejected: error: net a_10013_4176#: 0.000 fF to nets in the RC netlist, 0.103 fF extracted) |
| case_rc_check_open | PASS (rejected: error: the RC netlist's connectivity differs from the schematic (build/block/case_rc_check_open/rc_check.log)) |
| case_rc_check_short | PASS (rejected: error: the RC netlist's connectivity differs from the schematic (build/block/case_rc_check_short/rc_check.log)) |
| case_sim_swap | PASS (rejected: FAIL dividers cleared by reset at 5000) |
| case_spacing_klayout | PASS (rejected: error: ro_div has 3 KLayout DRC errors (report build/block/case_spacing/drc_klayout.lyrdb)) |
| case_spacing_magic | PASS (rejected: error: ro_div has 11 Magic DRC errors) |
| case_sta_fast | PASS (rejected: error: tt minimum pulse width violated:) |
| div_ss | PASS |
| div_tt | PASS |
| drc_klayout | PASS |
| drc_magic | PASS |
| extract | PASS |
| lvs | PASS |
| merge | PASS |
| osc_ss | PASS |
| osc_tt | PASS |
| rc | PASS |
| rc_check | PASS |
| route | PASS |
| schematic | PASS |
| sim | PASS |
| spice_ss | PASS |
| spice_tt | PASS |
| sta | PASS |
| verilog | PASS |

Simulation (iverilog, routed netlist, cells/*/model.v): out_inv period 2560 ns (input 10 ns), out_nand period 3584 ns (input 14 ns), 522 + 522 counts checked

## Timing (OpenSTA, our Liberty, OpenRCX parasitics of the route)

- tt inverter ring: loop delay 1.333 ns, period 2.665 ns (375 MHz); first divider stage setup slack 1.8732 ns, hold slack 0.6582 ns; stages 2-8 worst setup 4.4575 ns, hold 0.6678 ns; clock-to-Q rise/fall 0.4591/0.4269 ns
- tt NAND ring: loop delay 1.899 ns, period 3.797 ns (263 MHz); first divider stage setup slack 3.0174 ns, hold slack 0.6387 ns; stages 2-8 worst setup 6.7259 ns, hold 0.6582 ns; clock-to-Q rise/fall 0.4431/0.4179 ns
- tt minimum pulse width: met
- ss inverter ring: loop delay 1.917 ns, period 3.835 ns (261 MHz); first divider stage setup slack 2.5840 ns, hold slack 1.0626 ns; stages 2-8 worst setup 6.3061 ns, hold 1.0710 ns; clock-to-Q rise/fall 0.7318/0.6703 ns
- ss NAND ring: loop delay 2.815 ns, period 5.631 ns (178 MHz); first divider stage setup slack 4.3983 ns, hold slack 1.0326 ns; stages 2-8 worst setup 9.9043 ns, hold 1.0560 ns; clock-to-Q rise/fall 0.7091/0.6572 ns
- ss minimum pulse width: met

## Oscillators in ngspice (Magic RC extraction of the routed block) against OpenSTA

ngspice runs the flat RC extraction of the whole merged layout (blocks/platform/magic_rc.tcl: every device,
the R and C of every routed signal wire, coupling C; the supplies as ideal sources, without R), reset, then
both rings enabled (blocks/ro_div/osc.tcl). Check osc_*: OpenSTA's period within -5 % .. +15 % of ngspice's
(OpenSTA may be pessimistic, not optimistic; reasons in osc.tcl); check div_*: the first divider stages
at 2 and 4 ring periods within 2 %. Before any of it, check rc_check (tests/rc_check.tcl): the RC netlist with
its resistors collapsed matches the schematic in netgen, and each net's capacitance to the supplies and to other
nets equals the plain C extraction's (Magic's own extresist writing fails this: tcl/rc_caps.tcl).

| corner | ring | ngspice period | ngspice MHz | OpenSTA period | OpenSTA MHz | OpenSTA vs ngspice | q0 / ring | q1 / ring | ngspice run |
|---|---|---|---|---|---|---|---|---|---|
| tt | inverter | 2.494 ns | 401 | 2.665 ns | 375 | +6.9 % | 2.000 | 3.998 | 63 s, 24.8 ns |
| tt | NAND | 3.633 ns | 275 | 3.797 ns | 263 | +4.5 % | 2.000 | 3.999 | 63 s, 24.8 ns |
| ss | inverter | 3.592 ns | 278 | 3.835 ns | 261 | +6.8 % | 2.000 | 3.999 | 81 s, 35.8 ns |
| ss | NAND | 5.477 ns | 183 | 5.631 ns | 178 | +2.8 % | 2.000 | 3.999 | 81 s, 35.8 ns |

Damaged cases: OpenSTA's periods scaled as for rings 6 stages longer (37/31) and shorter (25/31) must fail
osc_tt (case_osc_sta_long, case_osc_sta_short); the planted-fault block (dfrtp_1 D <-> RESET_B) simulated the
same way must fail div_tt (case_div_swap).
In that fault block the rings run (inverter 2.4978 ns) and the divider stages measure, in ring periods: di_q0 1.000, di_q1 1.000, dn_q0 1.002, dn_q1 1.001.

OpenSTA's period is longer than ngspice's on 4 of 4 rings; OpenSTA vs ngspice +2.8 to +6.9 %.
OpenSTA's wires are a fraction of a percent of each loop (sta_*.log), so the gap is the cells' NLDM arcs
against the transistors of the same extraction: each of the 62 arcs a loop is read from a 7x7 table at a
ramp input between grid points, and the error has the same sign on every stage.

## Run times (s)

Each step of the last run (blocks/block.sh): wall time, and CPU time (user + system of its processes). The steps
of one make run in parallel on a machine shared with other jobs: where wall exceeds CPU, the step waited for a core.

| step | wall s | CPU s |
|---|---|---|
| verilog | 0.0 | 0.0 |
| route | 13.1 | 13.1 |
| merge | 1.5 | 1.5 |
| schematic | 0.0 | 0.0 |
| sim | 0.1 | 0.1 |
| sta | 0.1 | 0.1 |
| drc_klayout | 3.6 | 3.5 |
| rc | 2.9 | 2.9 |
| extract | 0.8 | 0.7 |
| rc_check | 0.3 | 0.3 |
| lvs | 0.2 | 0.2 |
| drc_magic | 2.3 | 2.3 |
| spice_tt | 63.3 | 63.2 |
| osc_tt | 0.0 | 0.0 |
| div_tt | 0.0 | 0.0 |
| spice_ss | 81.5 | 81.4 |
| osc_ss | 0.0 | 0.0 |
| div_ss | 0.0 | 0.0 |
| all steps, one after another | 169.7 | 169.3 |

Inside route (OpenROAD):

| stage | seconds |
|---|---|
| read | 0.012 |
| floorplan | 0.003 |
| ring_placement | 0.013 |
| pdn | 0.005 |
| global_place | 0.012 |
| resize | 0.026 |
| detail_place | 0.002 |
| fill | 0.004 |
| global_route | 0.039 |
| detail_route | 12.81 |
| write | 0.006 |
| parasitics | 0.011 |
