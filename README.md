# sky130_lp_sc_12t

A SKY130 standard-cell library in our own 12-track row (4.08 um high, 0.46 um site), drawn entirely by our own
Tcl procedures on Magic's device generators, with the views and checks a flow needs. It is the base of a
shuttle test chip that compares inverting ILP dynamic gates with Domino in a two-phase latch-free nanopipeline
(see `../shared/MISSION.md`).

## Set-up on a fresh machine

    make        # builds every cell and view into build/ and prints the summary
    make test   # every check; ends with "N passed, N failed"

Both run in parallel on every core. From a clean clone on two cores (taskset -c 0,1, `.ci/run`), `make test`
took 1650 s (27.5 min) for 303 checks, the other six cores idle; a second run an hour later took 3645 s with
the same result, the host then running everything about 2.5x slower (one chain point 41 s instead of 16 s);
`make sweep` (not part of it) 145 min.
Needed on PATH: magic, netgen, klayout,
ngspice, iverilog, tclsh, with `PDK_ROOT` holding sky130A. No Python package is installed: layout scripts
run in KLayout's own Python. `make views` copies the built LEF (and Liberty) into `views/`.

## The row template (`tech/template.tcl`)

| item | value |
|---|---|
| height | 4.08 um = 12 x 0.34 um tracks |
| site | `sky130_lp_sc_12t_site`, 0.46 x 4.08 um |
| rails | met1 0.48 um (li1 0.17 um under it, mcon every 0.46 um), centred on the cell edges |
| n-well | from y = 2.04 um to 0.39 um above the top edge, 0.19 um past the sides |
| pins | li1, each covering a met1/met2 track crossing (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) |
| areaid.standardc | 81/4 over every cell (Magic `MASKHINTS_STDCELL`) |
| taps | `tap_1`, separate; pitch 27.6 um from LU.2/LU.3 (15 um), table in `tech/template.tcl` |
| devices | one nf=1 gencell device per finger, gate pitch 0.44 um with a contact on every node |

## Cells

| cell | function | devices (n / p width, um) |
|---|---|---|
| inv_1, inv_2, inv_4 | Y = !A | 1, 2, 4 fingers 0.65 / 1.00 |
| buf_2, buf_8 | X = A | 1+2, 3+8 fingers 0.65 / 1.00 |
| clkbuf_4 | X = A | 1+4 fingers 0.45 / 1.00 |
| nand2_1 | Y = !(A & B) | 0.65 / 1.00 |
| nor2_1 | Y = !(A \| B) | 0.65 / 1.00 |
| conb_1 | HI = 1, LO = 0 (cross-coupled pair) | 0.42 / 0.42 |
| tap_1 | well and substrate taps | - |
| fill_1, fill_2 | filler | - |
| decap_4 | decoupling, L = 0.98 um | 0.65 / 1.00 |
| dom_buf_1 | Domino buffer, X = A while CLK = 1 (0 in precharge) | 0.65 / 1.00, keeper 0.42/0.45 on X |
| dom_ao21_1 | Domino AND-OR, X = (A1 & A2) \| B1 | as dom_buf_1 |
| ilp_inv_1 | ILP gate, Y = !A while CLK = 1 (0 in precharge) | as dom_buf_1, NAND(DYN, CLK) + inverter, keeper 0.42/0.15 on the NAND |
| ilp_aoi21_1 | ILP AND-OR-invert, Y = !((A1 & A2) \| B1) | as ilp_inv_1 |
| dlyinv_1 | delay inverter Y = !A; static S = 1 switches a MOS capacitor (3 fingers) onto Y through an nfet | 0.65 / 1.00, switch 0.65, capacitor 3 x 0.65/0.15 |
| dfrtp_1, dfrtp_2 | D flip-flop, rising CLK, active-low RESET_B; Q | master/slave C2MOS latches (master clocked by CLK and cb, slave by cb and c = !cb), pfet_01v8_hvt pull-ups 0.70 in the latches; output 0.65 / 1.00, x1 or x2 fingers |
| dfstp_1 | as dfrtp_1 with active-low SET_B | as dfrtp_1 |
| dfbbp_1 | D flip-flop with RESET_B and SET_B; Q and Q_N (the chains' launch and capture flop) | as dfrtp_1 |

All pull-ups of the row cells are pfet_01v8 (the kit's hd cells use pfet_01v8_hvt: ours are faster and leak
47-374 x more at tt, `reports/views.md`; `reports/cells.md` compares delays). The flip-flops use pfet_01v8_hvt pull-ups (`reports/flops.md`).

Each cell function has a folder `cells/<function>/` with `layout.tcl` (the layout for all its drives, on the
kit in `tcl/kit.tcl`), `circuit.tcl` (the hand-written circuit that writes the CDL) and `model.v`.

## Checks in `make test`

- Magic DRC (full style) and the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid, floating_met)
  at 0 errors on every cell between two taps and on an abutment array (every cell beside every cell, rows
  flipped in pairs sharing a rail).
- netgen LVS of the Magic extraction against the hand-written CDL: unique match and no property errors.
  Cells without devices compare the nets the extraction joins (a tap joins VPWR/VPB and VGND/VNB).
- No cell's merged diff, poly, li1 and met1 equals a sky130_fd_sc_hd cell in any of 8 orientations.
- ngspice on each cell's Magic RC extraction (R and C) at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) against
  its Verilog model run in iverilog: every input combination, levels within 10 % of the rails. Cells with
  no logic get a stated test instead: conb_1 holds HI within 50 mV of VDD and LO within 50 mV of 0 under
  10 uA; decap_4 has at least 2.9 fF a site; tap and fill keep the supplies apart (under 1 nA).
- Flop resolution at ss (char/resolve.tcl): each flop alone (its RC extraction) at 0.8 GHz, the pipeline's test
  frequency at ss, with 40, 50 and 60 % high clocks, D changing 100 ps after each edge in runs of one to four
  1s and 0s: Q (and Q_N) within 10 % of the rail before every next edge and from its arrival until then.
- The dynamic gates (char/dyn.tcl) over every ordered pair of input vectors at tt and ss: the dynamic node
  keeps 0.8 x VDD when it must stay high and precharges to 0.9 x VDD.
- The robustness harness (pipeline/, pipeline/README.md): at each corner, both sides of every duty and skew
  edge in reports/robustness.md re-simulated on the routed chains block's RC extraction (each chain cut out
  with its wiring, its own dfbbp_1 launch and capture and the other chain's clocked parts on the clock wires:
  `chains/describe` checks the cut against the same cut of the schematic) (each must come out as reported); the Domino chain beyond its maximum duty reported as a sliding failure;
  the ILP chain built with the cut NAND-to-CLK gate failing where the sound chain passes; two damaged claims
  (an edge stated one step off, sliding claimed at a passing point) rejected.
- Each cell's RC netlist (rc_cell) and each block's (rc_check): connectivity equal to the schematic, each net's
  C equal to the plain extraction's; damaged copies (Magic's own extresist netlist, a short, an open) rejected.
- The blocks (blocks/, `make block`, `make chains`): ro_div and chains placed and routed by OpenROAD, merged,
  0 errors in both DRC engines, LVS to transistors, iverilog on the routed netlist, OpenSTA at tt and ss,
  ngspice on the block's RC extraction (ring periods within -5 %..+15 % of OpenSTA's, dividers at f/2 and
  f/4), the chains carrying a 1 through ten stages, and every library cell placed in one block or the other
  (library_used); each with its damaged case (a swapped divider, a cell too close, STA claimed too fast...).
- The committed LEF equals the built one; every LEF signal pin lies on its li1 and reaches a track crossing.
- The Liberty files (`char/char.mk`): each committed file equals the one built (byte for byte; a clean clone
  in another folder builds the same bytes, see Views); OpenSTA reads each with no warning and lists every
  cell; functions and flop groups equal the Verilog models; one arc of every cell re-simulated in a fresh
  bench within 10 %; every delay and transition of every table positive, every transition rising with load; the LEF and each Liberty give every cell the same pins and supply pins.
- Damaged copies each check must reject (tests/cases): an li1 gap below the rule (both DRC engines), the
  only contact of a node removed and two inputs of nand2_1 swapped (LVS), an output cut (LVS and
  simulation), a supply short, a decap and a tie cell without gates, the ILP gate's NAND-to-CLK wire cut
  (LVS and simulation), a LEF pin moved off its shape, a kit cell offered as ours, a committed Liberty with
  one number changed in its 7th digit, a Liberty delay halved, a Liberty function changed, a Liberty row cut
  short, a Liberty transition negated and one falling with load, a LEF without inv_1's VNB pin (as Magic writes it), dlyinv_1's Liberty with its S conditions
  swapped (re-simulation of every condition of the arc), the clock generator with two select bits swapped, and dfbbp_1 and dfrtp_1 with
  their master latch as before the resolution fix (clocked by c, 0.42 um pfets: tests/cases/flop_weak.tcl).

## Views

- `views/sky130_lp_sc_12t.lef`: every cell, with our SITE declared in the same file (the kit's tech LEF
  serves unchanged). A signal pin is li1 only; a signal net's internal met1 is written as OBS. Supply pins
  as the kit's sky130_fd_sc_hd LEF: VPWR and VGND on the met1 rails, VPB on nwell and VNB on pwell (the p-well
  half of the row, added by `tcl/write_lef.tcl`: Magic writes no pin for a label on pwell). The tap ties the
  wells to the rails itself, so like the kit's tapvpwrvgnd_1 it has two supply pins, VPWR (with the n-well)
  and VGND (with the p-well); its Liberty cell has the same two pg_pins.
- `views/sky130_lp_sc_12t__tt_025C_1v80.lib`, `__ss_100C_1v60.lib`: NLDM 7 x 7 tables, internal power,
  leakage, pin capacitance, functions, pg_pins, flop timing checks; characterized in ngspice from the Magic
  RC extraction.  A static pin (dlyinv_1's S, declared in `char/lib_cells.tcl`) has no arc of its own: every
  arc of the other inputs is characterized at each of its levels and written with `when` / `sdf_cond`, so
  OpenSTA takes the worst by default and the exact table under `set_case_analysis` (S = 1 adds about 15 ps
  to a rising Y at tt, almost nothing to a falling one). Characterizer: our own Tcl (`char/liberty.tcl`), because lctime (librecell), which the issue
  asked to try first, is not served by the package index here (HTTP 403).
- Reproducible: Magic writes an RC netlist's capacitors in hash-table order, which changed with the build
  folder's path, and ngspice's results move in the 7th digit with the element order (shuffling nand2_1's
  capacitors moved one value from -0.2915619 to -0.2915645). `tcl/extract_rc.tcl` therefore writes the R and
  C elements sorted (canonical netlist); a clone built in another folder then gave identical .dat files for
  every cell at both corners, so the 7 printed digits are stable and the committed Liberty is compared byte
  for byte in `make test`.
- Leakage: VDD x supply current in every input state (and, for a flop, each stored Q) with gmin 1e-15 S; a
  flop or dynamic gate after a 2 ms Gear transient whose 1 ms and 2 ms samples must agree within 2 %
  (`char/bench.tcl` LEAK, the same settings as `make report-flops`). Until this stop the flops' leakage was the
  mean current 3-4 ns after the last edge, still falling through floating stack nodes: 13.1-21.2 nW, where
  the settled values are 11-15 pW (the kit's: 10-14 pW); the combinational cells moved by under 3 % (gmin
  1e-12 had added about 3 pW). The re-simulation check now also re-simulates one leakage state of every
  cell in its own bench (`char/lib_leak_check.tcl`, within 10 %; measured within 0.2 %), and a Liberty with
  dfrtp_1's checked state 1000 x (what the old characterizer wrote) must fail it. Our combinational cells
  leak 47-374 x the kit's at tt (`reports/views.md`): their pull-ups are pfet_01v8, the kit's pfet_01v8_hvt.
- Time: `make lib-time` characterizes every cell at both corners from an empty `build/char` on two cores
  (taskset -c 0,1 or LIB_TIME_CORES=..., make -j2; cells already built) and `make lib-report` puts the time into
  `reports/views.md`: 484 s (8.1 min) wall, 944 s CPU (the other six cores running `make sweep`). Each flop is
  characterized in five parts (CLK arcs, async arcs, setup/hold, recovery/removal, pulse widths), each its own
  job and ngspice session, started longest first (`char/char.mk` CHAR_ORDER), so both cores finish together;
  an input edge is a behavioural source reading a PWL "phase" through the edge table (`char/lib_common.tcl`
  input_sources); hold tables are guessed from setup (their sum is smooth), removal from recovery; KLU and a
  time-step control that follows the output edges (chgtol=1e-17). `char/lib_common.tcl` and
  `char/lib_seq.tcl` give the accuracy measured for each setting.

## Reports

- `make report-cells` writes `reports/cells.md`: area, input capacitance, delay and energy of each cell
  beside its sky130_fd_sc_hd namesake, both extracted the same way and simulated in one bench.
- `make report-flops` writes `reports/flops.md`: the flops beside the kit's, at tt and ss.
- `make lib-report` writes `build/reports/views.md` (copied to `reports/views.md`): each cell's
  re-simulated Liberty arc and a comparison with the kit's tables.
- `make block-report` writes `reports/block.md`: the ro_div block (rings, dividers, every row cell).
- `make sweep` writes `reports/robustness.md`: the Domino and ILP chains' duty-cycle and skew windows at tt
  and ss at two frequencies beside the paper's figures, failure classes, each chain's frequency limit, the
  stage-by-stage loss of a one, and the run time (one ngspice session per corner, the corners in parallel;
  on the routed block's extraction 145 min on this machine: tt 394 points, ss 473).
  `make block` builds and checks the block alone (the same checks as in `make test`): OpenROAD place and
  route, merge, both DRC engines, LVS, iverilog, OpenSTA at tt and ss, and ngspice on the Magic RC
  extraction of the whole routed block (KLU solver, supplies ideal) with the ring periods checked against
  OpenSTA's (-5 % .. +15 %) and the first divider stages at f/2 and f/4.  The RC netlist of a block
  (`blocks/platform/magic_rc.tcl`) takes its resistors from extresist and its capacitors from the plain
  extraction (`rc_caps.tcl`: Magic's own extresist writing counts coupling twice or grounds it); check
  rc_check (both blocks) compares its connectivity with the schematic and each net's C with the extraction's.
- `make report-dynamic` writes `reports/dynamic.md`: the Domino and ILP gates' area, keeper, evaluation,
  precharge and data delays, energy per cycle and dynamic-node swing at tt and ss, the two-phase generator's
  tap table, and each chain's maximum clock frequency (from `make sweep`'s results).

## The chains block (issue 6)

`make chains` builds and checks `blocks/chains` (also part of `make test`): the ten-stage Domino and ILP chains
of `pipeline/chain.tcl` (`chain_cells`, the one statement of their topology), each launched and captured by a
dfbbp_1, hand-placed one chain per row and routed on our platform; both DRC engines, LVS to transistors,
iverilog on the routed netlist, and the RC extraction the sweep harness simulates (`make sweep` and the
pipeline checks of `make test`): `build/chains/block/chains_dom.tcl` and `chains_ilp.tcl` are the block
descriptions (`PIPE_BLOCK_DOM`, `PIPE_BLOCK_ILP`; pipeline/pipeline.mk sets them). Each chain is simulated
alone, cut out of the block's RC netlist with its wiring, its own launch and capture dfbbp_1 and the other
chain's clocked parts, which load CLK1 and CLK2 (and, for the frequency-limit scan, once more without the
flops); `describe` checks each cut against the same cut of the flattened schematic (model, W and L of every
transistor), and `make sweep` measures what the cut changes against the whole block (0.6 ps at most). A tt ngspice run
through those descriptions carries a 1 through all ten stages of each chain.

The two-phase clock generator (`pipeline/gen.v`, `blocks/chains/config.tcl` CLKGEN 1) sits in the same block:
its cells flat (`gen_<path>`), hand-placed and dont_touch, the two phases mirrored about the chain rows and every
cell at its twin's x (the flow checks it, `ALIKE`), each phase's duty line under its reference line. Block
pins: CK, D0-D2 (duty code), S0-S2 (skew code), each chain's launch and capture flop clocks, D, SET_B, RESET_B
and Q. CLK1 and CLK2 are inner nets, named by probes at the generator's output pins. `describe` cuts the
chains out of `rc/chains_rc_ideal.spice`, the RC netlist without the generator's transistors
(checked: as many as its schematic instances hold, CLK1 and CLK2 left on gates only), so the sweep harness
drives CLK1 and CLK2 from ideal sources at any duty and skew; `chains_gen.tcl` describes the whole netlist for
`make chains-gen-taps` (the generator's taps with the chains as its load). iverilog checks the generator's
Verilog too: with the delay inverter's delay set by its S pin every duty and skew code gives its exact high
time and skew (`tb.v`). `chains/library_used` checks that ro_div and chains place every library cell.

## Two-phase clock generator (`pipeline/gen.v`, top `clkgen2ph`)

From one clock CK it makes CLK1 and CLK2, library cells only: duty code D[2:0] (both phases' overlap) and
skew code S[2:0] (CLK2 against CLK1) are static select pins switching dlyinv_1 capacitors in 14-stage
delay lines; NAND set/reset latches and pulse shapers make each phase.  `make gen-table` characterizes
every duty code at the skew code nearest zero and every skew code at a fixed duty code, at tt and ss, in
ngspice on the cells' RC extractions (one session per corner), into `pipeline/gen_taps.md`;
`make gen-stepcheck` checks its time step.  `make test` re-runs it (gen/taps) and must reject a copy with
select bits 0 and 2 swapped in every line (gen/case_sel_swap).  Its range is short of what the chip must
measure: at tt, 1 GHz it spans duty 50-73 % and skew -118..+106 ps in 32 ps steps, while `make sweep` finds
ILP's windows at 0.8 GHz reaching 89 % and +/-505 ps, resolved to 1 % and 5 ps (issue 6 stays open for a
finer, wider generator; changing it moves the chains block, so `make sweep` must be run again with it).
