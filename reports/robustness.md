# Robustness of the two-phase Domino and ILP nanopipelines

Written by `make sweep` (pipeline/sweep.tcl) from its own run: every figure below is measured in that run.
Do not edit by hand. `make test` re-simulates both sides of every edge in the last table.

Run time: one ngspice session per corner, run in parallel: tt: 436 simulated points in 5109 s; ss: 422 simulated points in 4561 s (wall time of the sweep about 85 min).

## Conditions

| item | value |
|---|---|
| corner tt | 1.80 V, 25 C, sky130A models (tt section, trimmed by char/models.tcl) |
| corner ss | 1.60 V, 100 C, sky130A models (ss section, trimmed by char/models.tcl) |
| chains | ten stages S C S C S C S C S C; odd stages on CLK1, even on CLK2; Domino S = dom_buf_1, C = dom_ao21_1; ILP S = ilp_inv_1, C = ilp_aoi21_1 |
| complex stages | data on A1 (the top nfet of the A1-over-A2 series stack: the series, worst path), A2 tied high and B1 tied low by one conb_1 per chain |
| load | each S stage drives the next C stage and the A input of a dummy inv_1 (fan-out 2); each C stage drives only the next S stage; stage 10 drives the capture flop's D |
| netlist | cells: each cell's Magic RC extraction (build/cells/<c>/*.rc.spice), joined at the ports with no wiring R or C; `make sweep-blockcheck` (reports/blockcheck.md) simulates every edge below again, and searches each window, on the routed chain block's extraction (PIPE_SOURCE=block, about four times slower a point) |
| launch / capture | dfbbp_1 (its RC extraction, SET_B and RESET_B tied high by the chain's conb_1) launches into stage 1 and captures from stage 10. Neither flop is clocked by CLK1 or CLK2: at high duty their low phase, (1 - D) T, is shorter than the flop needs, and the flop's master (open while its clock is low) needs about 60 % of a period at ss. Each has its own clock of the chain's period, high 40 %: the launch clock CLKL rises LTCQ + (1 - D) T/2 before CLK1, LTCQ being the middle of the flop's Q transition measured in the chain (from the earliest moment Q leaves its old level by LO x VDD to the latest it comes within LO x VDD of the new one), so that its Q (stage 1's input) moves only in the middle of stage 1's precharge (CLK1 low) and is at its bit through stage 1's evaluation (the judgement checks stage 1's input through every evaluation: class launch); its D changes 100.0 ps after each launch edge (its hold is negative), leaving it the rest of the period. The capture clock CLKC rises CAPD (or half of CLK2's low phase if less) after a reference: CLK2's fall, where stage 10, a CLK2 stage, ends its output pulse by precharging; or, in the ILP chain, CLK1's next rise + CUT if that comes first, where stage 9's next bit cuts an ILP 1 short (stage 10 is still evaluating during the overlap: a 1 needs its DYN high, which the next input can still discharge; a Domino 1 cannot be undone that way). The flop samples D before its edge (negative hold), so a late edge gives its setup the whole of stage 10's output pulse; CLKC follows CLK2 (and CLK1), so duty and skew move it with stage 10's pulse. CAPD, for each chain (each has its own capture clock), = the latest edge at which it captures at the test frequency at its lowest working duty of the 5 % grid (the shortest output pulse), less 50.0 ps: the latest edge leaves the most setup to a weak, late 1. The captured bit is read from Q QREAD after the edge. A wrong capture where every stage was right is class capture (it is named only when the chain has no failure of its own). Latency 5 cycles. Measured per corner (table "Flop clocks") |
| clocks | ideal PULSE sources, linear edges of 30.0 ps (0-100 %); duty cycle and skew at the 50 % crossings; skew moves CLK2 (+ delayed, - advanced) |
| data | 2 warm-up zeros (simulated from the DC operating point, not judged), then the 16 judged bits: groups of consecutive ones and zeros, then 6 bits of PRBS7 (x^7+x^6+1, shifted in from the seed 0110011): 1110001100101010 |
| pass | the captured sequence equals the launched one, and in every stage's evaluation of every bit a 1 peaks at >= 0.80 x VDD and a 0 stays <= 0.25 x VDD (ILP stages invert: odd stages carry the inverse bit) |
| classes | precharge: DYN < 0.90 x VDD or the output still > LO x VDD when the stage's clock rose; sliding: a stage evaluated data meant for the next phase (Domino: a false 1 rising after the previous stage began the next bit and passed it a 1; ILP: a 1 cut short by the next bit during the overlap so the next stage missed it); evaluation: a 1 too weak or late, a 0 that rose for another reason, or stage 10 not settled at the capture edge; launch: stage 1's input off its bit by more than LO x VDD when CLK1 rose, or while CLK1 was high a 0 above LO x VDD or a 1 below VDD/2 (the launch flop moved during stage 1's evaluation; a 1 may dip while stage 1 discharges, through the gate-drain capacitance); capture: the capture flop took the wrong bit although stage 10 carried the right one. The named stage is where the earliest failing bit first fails (bit order, then stage order) |
| resolution | duty 1.0 %, skew 5.0 ps: each edge is a passing point and a failing point one step apart (coarse 5 % duty grid, then bisection; skew by doubling steps from 0, then bisection) |
| best duty | the duty with the largest symmetric skew tolerance min(delayed, advanced): from the duty window's centre in 2 % then 1 % steps, skew edges to 10 ps during that search, then to the stated resolution at the best duty (table "Best-duty search") |
| simulator | ngspice 45, KLU, tran step 20.0 ps with truncation-error control; checked in this run with a 5.0 ps step at the test frequency, at each family's best-duty point and on both sides of each of its edges: Domino tt: crossings within 1.2 ps, peaks within 0.023 V, 6 of 8 edge points keep their verdict (changed: D 68.0 % s +0.0 ps: PASS with 20.0 ps, FAIL(sliding@2) with 5.0 ps; D 60.0 % s -100.0 ps: FAIL(sliding@3) with 20.0 ps, PASS with 5.0 ps); ILP tt: crossings within 0.8 ps, peaks within 0.011 V, 8 of 8 edge points keep their verdict; Domino ss: crossings within 1.9 ps, peaks within 0.018 V, 7 of 8 edge points keep their verdict (changed: D 77.0 % s +0.0 ps: FAIL(launch@launch) with 20.0 ps, PASS with 5.0 ps); ILP ss: crossings within 1.1 ps, peaks within 0.012 V, 4 of 8 edge points keep their verdict (changed: D 62.0 % s +0.0 ps: PASS with 20.0 ps, FAIL(launch@launch) with 5.0 ps; D 76.0 % s +0.0 ps: PASS with 20.0 ps, FAIL(launch@launch) with 5.0 ps; D 68.0 % s +200.0 ps: PASS with 20.0 ps, FAIL(launch@launch) with 5.0 ps; D 68.0 % s -50.0 ps: PASS with 20.0 ps, FAIL(launch@launch) with 5.0 ps) |

## Windows at the test frequency, 0.80 GHz

Why 0.80 GHz: the launch and capture dfbbp_1 must work there at both corners, and alone they work up to (GHz) tt 1.29, ss 0.8, the slow one's master latch needing about 60 % of a period to write at ss; the chains themselves go faster (their limits, below, in GHz: Domino tt 2.98, ILP tt 3.2, Domino ss 1.9, ILP ss 2.98), and at 0.80 GHz each family still passes at least 3 points of the coarse duty grid at every corner, so both windows are measured whole. The paper's 4 GHz is out of reach of these cells in this process.

| family | corner | duty min..max (%) | best duty (%) | skew window at best duty (ps) | skew tolerance | % of period | beyond min duty | beyond max duty | paper 0.13 um, 4 GHz (for comparison only) |
|---|---|---|---|---|---|---|---|---|---|
| Domino | tt | 54.0..68.0 | 60.0 | -95.0 .. +95.0 | +/-95.0 ps | 7.6 % | evaluation, stage 4 | sliding, stage 2 | 53-61 %, +/-25 ps (10 %) |
| Domino | ss | 58.0..76.0 | 65.0 | -100.0 .. +115.0 | +/-100.0 ps | 8.0 % | evaluation, stage 8 | launch, stage launch | 53-61 %, +/-25 ps (10 %) |
| ILP | tt | 49.0..90.0 | 90.0 | -515.0 .. +525.0 | +/-515.0 ps | 41.2 % | evaluation, stage 2 | launch, stage launch | 52-76 %, +/-56 ps (22 %) |
| ILP | ss | 62.0..76.0 | 68.0 | -50.0 .. +200.0 | +/-50.0 ps | 4.0 % | launch, stage launch | launch, stage launch | 52-76 %, +/-56 ps (22 %) |

Flops and edges: at these edges the first failing point is the flop's, and the chain's own failure comes further out (the edge stated is the flop-limited one): ILP tt, maximum duty: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; Domino ss, maximum duty: launch, stage launch one step beyond the edge; the chain's own first failure at 79.0 % and +0 ps: FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.51 V, rising 382.9 ps after stage 1 started bit 6); Domino ss, delayed skew: capture, stage capture one step beyond the edge; the chain's own first failure at 65.0 % and +125 ps: FAIL evaluation at stage 10 (stage 10 bit 0: 1 peak 0.64 V); Domino ss, advanced skew: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; ILP ss, minimum duty: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; ILP ss, maximum duty: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; ILP ss, delayed skew: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; ILP ss, advanced skew: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps.

## Windows at the lower frequency, 0.40 GHz

| family | corner | duty min..max (%) | best duty (%) | skew window at best duty (ps) | skew tolerance | % of period | beyond min duty | beyond max duty |
|---|---|---|---|---|---|---|---|---|
| Domino | tt | 52.0..59.0 | 55.0 | -100.0 .. +95.0 | +/-95.0 ps | 3.8 % | evaluation, stage 3 | sliding, stage 2 |
| Domino | ss | 54.0..64.0 | 58.0 | -155.0 .. +130.0 | +/-130.0 ps | 5.2 % | evaluation, stage 4 | sliding, stage 2 |
| ILP | tt | 50.0..95.0 | 95.0 | -1140.0 .. +1150.0 | +/-1140.0 ps | 45.6 % | evaluation, stage 2 | launch, stage launch |
| ILP | ss | 50.0..88.0 | 88.0 | -990.0 .. +960.0 | +/-960.0 ps | 38.4 % | evaluation, stage 2 | launch, stage launch |

Flops and edges: at these edges the first failing point is the flop's, and the chain's own failure comes further out (the edge stated is the flop-limited one): ILP tt, maximum duty: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps; ILP ss, maximum duty: launch, stage launch one step beyond the edge; the chain's own first failure: no failure of the chain's own within 3 steps.

### Does Domino's overlap window grow as the clock slows?

Overlap = (duty - 50 %) x period: the time both phases are high. The paper claims Domino's minimum and maximum overlap do not change with the frequency, so its skew window does not grow as the clock slows, while ILP's does.

| family | corner | f (GHz) | overlap min..max (ps) | overlap window (ps) | skew tolerance (ps) |
|---|---|---|---|---|---|
| Domino | tt | 0.80 | +50..+225 | 175 | +/-95.0 |
| Domino | tt | 0.40 | +50..+225 | 175 | +/-95.0 |
| Domino | ss | 0.80 | +100..+325 | 225 | +/-100.0 |
| Domino | ss | 0.40 | +100..+350 | 250 | +/-130.0 |
| ILP | tt | 0.80 | -13..+500 | 512 | +/-515.0 |
| ILP | tt | 0.40 | +0..+1125 | 1125 | +/-1140.0 |
| ILP | ss | 0.80 | +150..+325 | 175 | +/-50.0 |
| ILP | ss | 0.40 | +0..+950 | 950 | +/-960.0 |

Measured: Domino tt: halving the frequency changes the overlap window from 175 to 175 ps (x1.00) and the skew tolerance from +/-95.0 to +/-95.0 ps (x1.00); ILP tt: halving the frequency changes the overlap window from 512 to 1125 ps (x2.20) and the skew tolerance from +/-515.0 to +/-1140.0 ps (x2.21); Domino ss: halving the frequency changes the overlap window from 225 to 250 ps (x1.11) and the skew tolerance from +/-100.0 to +/-130.0 ps (x1.30); ILP ss: halving the frequency changes the overlap window from 175 to 950 ps (x5.43) and the skew tolerance from +/-50.0 to +/-960.0 ps (x19.20).

## Frequency limit of each chain

Each chain's highest clock frequency at 50 % duty or more: a frequency passes when any duty of 60.0, 55.0, 65.0, 50.0, 70.0, 75.0, 80.0, 85.0 % (tried in that order) passes at zero skew; the grid 0.40, 0.80, 1.00, 1.25, 1.60, 2.00, 2.50, 3.20 GHz upwards until a failure, then bisection to 50 MHz. Launch and capture: ideal (the chain's own limit: the dfbbp_1 alone stops working at a lower frequency, below).

| chain | corner | highest passing f (GHz) | lowest failing f (GHz) | duty that passed at the highest f (%) | scan: f (GHz) = first passing duty (%) or fail |
|---|---|---|---|---|---|
| Domino | tt | 2.98 | 3.02 | 65.0 | 0.40 = 55.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 65.0; 2.85 = 65.0; 2.94 = 65.0; 2.98 = 65.0; 3.02 = fail; 3.20 = fail |
| Domino | ss | 1.9 | 1.95 | 70.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 65.0; 1.60 = 65.0; 1.80 = 70.0; 1.90 = 70.0; 1.95 = fail; 2.00 = fail |
| ILP | tt | 3.2 | above the grid | 60.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 60.0; 3.20 = 60.0 |
| ILP | ss | 2.98 | 3.02 | 55.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 60.0; 2.85 = 55.0; 2.94 = 55.0; 2.98 = 55.0; 3.02 = fail; 3.20 = fail |

The launch/capture flop alone (dfbbp_1 RC netlist, Q into 2 fF, its clock high 40 % of the period as in the chains, D changing 100.0 ps after each edge; it works at a frequency when Q holds every captured bit at the next edge):

| corner | highest working f (GHz) | lowest failing f (GHz) |
|---|---|---|
| tt | 1.29 | 1.34 |
| ss | 0.8 | 0.85 |

Coarse duty grid of the windows' search (zero skew, dfbbp launch and capture): P = passes, . = fails.

| family | corner | f (GHz) | 40.0 | 45.0 | 50.0 | 55.0 | 60.0 | 65.0 | 70.0 | 75.0 | 80.0 | 85.0 | 90.0 | 95.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Domino | tt | 0.40 | . | . | . | P | . | . | . | . | . | . | . |   |
| Domino | tt | 0.80 | . | . | . | P | P | P | . | . | . | . | . |   |
| Domino | ss | 0.40 | . | . | . | P | P | . | . | . | . | . | . |   |
| Domino | ss | 0.80 | . | . | . | . | P | P | P | P | . | . | . |   |
| ILP | tt | 0.40 | . | . | P | P | P | P | P | P | P | P | P | P |
| ILP | tt | 0.80 | . | . | P | P | P | P | P | P | P | P | P | . |
| ILP | ss | 0.40 | . | . | P | P | P | P | P | P | P | P | . |   |
| ILP | ss | 0.80 | . | . | . | . | . | P | P | P | . | . | . |   |

## Stage-by-stage loss of a 'one'

Degraded condition: a duty cycle just too short (too little overlap), at the test frequency and zero skew, the same clock for both chains: (a) the Domino chain's first failing duty below its window, (b) the ILP chain's. The bit shown is the bit of the earliest failure of the chain whose edge sets the duty. Per stage: the value the stage must carry for that bit (ILP stages invert), the output's peak during that evaluation, its pulse width above VDD/2, and the lowest voltage of the stage's dynamic node during that evaluation (a Domino 1 and an ILP 0 need DYN discharged; an ILP 1 needs DYN kept high).

### tt (a): both chains at duty 53.0 % (Domino's first failing duty), bit 0 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1.84 | 634 | -0.08 | 0 | 0.03 | 0 | -0.09 |
| 2 | 1 | 1.83 | 579 | 0.38 | 1 | 1.88 | 662 | 1.66 |
| 3 | 1 | 1.82 | 611 | 0.17 | 0 | 0.03 | 0 | -0.16 |
| 4 | 1 | 0.99 | 416 | 0.67 | 1 | 1.88 | 662 | 1.66 |
| 5 | 1 | 0.02 | 0 | 1.65 | 0 | 0.03 | 0 | -0.16 |
| 6 | 1 | 0.03 | 0 | 1.76 | 1 | 1.88 | 662 | 1.66 |
| 7 | 1 | 0.02 | 0 | 1.74 | 0 | 0.03 | 0 | -0.16 |
| 8 | 1 | 0.03 | 0 | 1.76 | 1 | 1.88 | 662 | 1.66 |
| 9 | 1 | 0.02 | 0 | 1.74 | 0 | 0.03 | 0 | -0.16 |
| 10 | 1 | 0.03 | 0 | 1.76 | 1 | 1.92 | 658 | 1.66 |

Domino: FAIL evaluation at stage 4 (stage 4 bit 0: 1 peak 0.99 V). ILP: PASS.

### tt (b): both chains at duty 48.0 % (ILP's first failing duty), bit 3 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.02 | 0 | 1.76 | 1 | 1.89 | 589 | 1.64 |
| 2 | 0 | 0.03 | 0 | 1.73 | 0 | 1.94 | 458 | 0.90 |
| 3 | 0 | 0.02 | 0 | 1.76 | 1 | 0.02 | 0 | 0.53 |
| 4 | 0 | 0.03 | 0 | 1.73 | 0 | 1.94 | 598 | 1.66 |
| 5 | 0 | 0.02 | 0 | 1.76 | 1 | 0.02 | 0 | 0.54 |
| 6 | 0 | 0.03 | 0 | 1.73 | 0 | 1.94 | 598 | 1.66 |
| 7 | 0 | 0.02 | 0 | 1.76 | 1 | 0.02 | 0 | 0.54 |
| 8 | 0 | 0.03 | 0 | 1.73 | 0 | 1.94 | 598 | 1.66 |
| 9 | 0 | 0.02 | 0 | 1.76 | 1 | 0.02 | 0 | 0.54 |
| 10 | 0 | 0.02 | 0 | 1.73 | 0 | 1.92 | 597 | 1.66 |

Domino: FAIL evaluation at stage 2 (stage 2 bit 0: 1 peak 0.03 V). ILP: FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.94 V).

### ss (a): both chains at duty 57.0 % (Domino's first failing duty), bit 0 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1.66 | 661 | -0.08 | 0 | 0.03 | 0 | -0.09 |
| 2 | 1 | 1.63 | 573 | 0.34 | 1 | 1.68 | 699 | 1.50 |
| 3 | 1 | 1.65 | 638 | 0.10 | 0 | 0.03 | 0 | -0.17 |
| 4 | 1 | 1.61 | 536 | 0.49 | 1 | 1.69 | 699 | 1.50 |
| 5 | 1 | 1.63 | 627 | 0.17 | 0 | 0.03 | 0 | -0.17 |
| 6 | 1 | 1.55 | 508 | 0.55 | 1 | 1.69 | 699 | 1.50 |
| 7 | 1 | 1.62 | 602 | 0.28 | 0 | 0.03 | 0 | -0.17 |
| 8 | 1 | 1.15 | 431 | 0.60 | 1 | 1.69 | 699 | 1.50 |
| 9 | 1 | 0.03 | 0 | 1.11 | 0 | 0.03 | 0 | -0.17 |
| 10 | 1 | 0.03 | 0 | 1.54 | 1 | 1.71 | 697 | 1.50 |

Domino: FAIL evaluation at stage 8 (stage 8 bit 0: 1 peak 1.15 V). ILP: FAIL launch at stage launch (bit 3: stage 1's input 0.09 V when CLK1 rose, -0.01..0.46 V while it was high (launched 0)).

### ss (b): both chains at duty 61.0 % (ILP's first failing duty), bit 3 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.03 | 0 | 1.53 | 1 | 1.67 | 742 | 1.49 |
| 2 | 0 | 0.03 | 0 | 1.54 | 0 | 0.09 | 0 | -0.07 |
| 3 | 0 | 0.03 | 0 | 1.54 | 1 | 1.67 | 743 | 1.49 |
| 4 | 0 | 0.03 | 0 | 1.54 | 0 | 0.09 | 0 | -0.07 |
| 5 | 0 | 0.03 | 0 | 1.54 | 1 | 1.67 | 743 | 1.49 |
| 6 | 0 | 0.03 | 0 | 1.54 | 0 | 0.09 | 0 | -0.07 |
| 7 | 0 | 0.03 | 0 | 1.54 | 1 | 1.67 | 743 | 1.49 |
| 8 | 0 | 0.03 | 0 | 1.54 | 0 | 0.09 | 0 | -0.07 |
| 9 | 0 | 0.03 | 0 | 1.54 | 1 | 1.67 | 743 | 1.49 |
| 10 | 0 | 0.03 | 0 | 1.54 | 0 | 0.09 | 0 | -0.07 |

Domino: PASS. ILP: FAIL launch at stage launch (bit 3: stage 1's input 0.09 V when CLK1 rose, -0.01..0.40 V while it was high (launched 0)).

## Best-duty search

Symmetric skew tolerance min(delayed, advanced) at each duty tried (skew edges to 10 ps during the search; the chosen duty's window is then refined).

| family | corner | f (GHz) | duty % : tolerance ps |
|---|---|---|---|
| Domino | tt | 0.80 | 59.0: 75.0; 60.0: 90.0; 61.0: 85.0; 62.0: 70.0; 63.0: 55.0 |
| Domino | tt | 0.40 | 53.0: 35.0; 54.0: 70.0; 55.0: 95.0; 56.0: 70.0; 57.0: 45.0 |
| Domino | ss | 0.80 | 63.0: 80.0; 64.0: 80.0; 65.0: 100.0; 66.0: 60.0; 67.0: 40.0; 69.0: 40.0 |
| Domino | ss | 0.40 | 57.0: 105.0; 58.0: 130.0; 59.0: 125.0; 60.0: 100.0; 61.0: 75.0 |
| ILP | tt | 0.80 | 69.0: 250.0; 71.0: 280.0; 73.0: 300.0; 75.0: 330.0; 77.0: 350.0; 79.0: 380.0; 81.0: 400.0; 83.0: 430.0; 85.0: 450.0; 87.0: 480.0; 89.0: 510.0; 90.0: 515.0 |
| ILP | tt | 0.40 | 72.0: 560.0; 74.0: 610.0; 76.0: 660.0; 78.0: 710.0; 80.0: 760.0; 82.0: 810.0; 84.0: 860.0; 86.0: 910.0; 88.0: 960.0; 90.0: 1010.0; 92.0: 1070.0; 94.0: 1120.0; 95.0: 1135.0 |
| ILP | ss | 0.80 | 67.0: 15.0; 68.0: 50.0; 69.0: 45.0; 70.0: 40.0; 71.0: 35.0 |
| ILP | ss | 0.40 | 69.0: 485.0; 71.0: 535.0; 73.0: 585.0; 75.0: 635.0; 77.0: 685.0; 79.0: 735.0; 81.0: 785.0; 83.0: 835.0; 85.0: 885.0; 87.0: 935.0; 88.0: 960.0 |

## The paper's 0.13 um figures, for comparison only

UMC 0.13 um, 1.2 V, 4 GHz (Table I of the paper): not our process, frequency or cells; printed beside ours only to compare the qualitative ordering.

| family | min duty % | max duty % | skew | % of period |
|---|---|---|---|---|
| Domino (paper, for comparison only) | 53 | 61 | +/-25 ps | 10 % |
| ILP (paper, for comparison only) | 52 | 76 | +/-56 ps | 22 % |

## Flop clocks (read back by make test)

Measured by the sweep's calibration in the chains (pipeline/sim.tcl calibrate): the launch flop's CLK-to-Q at 50 % (earliest..latest over every data change), the start and end of its Q swing (10 %/90 %) after its edge, the earliest time Q leaves its old level by LO x VDD and the latest it comes within LO x VDD of the new one (LTCQ is their middle; the launch cannot limit a duty below 1 - (arrive - leave)/T), the range of capture edges after CLK2's fall at which each chain captured at the test frequency (at the duty given), and the values every point used.

| corner | CLK-to-Q (ps) | Q swing (ps) | Q leaves..arrives (ps) | stage 10's 1 falls after CLK2's fall: Domino, ILP (ps) | an ILP 1 cut after CLK1's rise (ps) | capture edges that work: Domino, ILP (ps) | LTCQ (ps) | CUT ilp (ps) | CAPD Domino (ps) | CAPD ILP (ps) | QREAD (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 299.1..349.3 | 245.5..417.2 | 268.6..387.5 | 92.9, 90.7 | 345.2 | 0..213 (55 %), 0..233 (50 %) | 328.06 | 254.47 | 163.28 | 182.81 | 447.23 |
| ss | 558.7..630.0 | 480.2..745.1 | 516.9..695.0 | 99.0, 123.8 | 551.4 | 0..175 (60 %), 0..189 (65 %) | 605.92 | 427.61 | 125.00 | 139.06 | 775.11 |

## Edges (read back by make test)

Each edge: the last passing and the first failing point, one resolution step apart, and the verdict of the failing one.

| corner | f (GHz) | family | edge | passes | fails | at | verdict beyond the edge |
|---|---|---|---|---|---|---|---|
| tt | 0.80 | dom | duty min | 54.0 % | 53.0 % | skew 0 | FAIL evaluation at stage 4 (stage 4 bit 0: 1 peak 0.99 V) |
| tt | 0.80 | dom | duty max | 68.0 % | 69.0 % | skew 0 | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.69 V, rising 249.0 ps after stage 1 started bit 6) |
| tt | 0.80 | dom | skew delayed | +95.0 ps | +100.0 ps | duty 60.0 % | FAIL evaluation at stage 10 (stage 10 bit 2: 1 peak 1.09 V) |
| tt | 0.80 | dom | skew advanced | -95.0 ps | -100.0 ps | duty 60.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.45 V, rising 259.2 ps after stage 2 started bit 6) |
| tt | 0.80 | ilp | duty min | 49.0 % | 48.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.94 V) |
| tt | 0.80 | ilp | duty max | 90.0 % | 91.0 % | skew 0 | FAIL launch at stage launch (bit 10: stage 1's input 1.34 V when CLK1 rose, 1.30..1.85 V while it was high (launched 1)) |
| tt | 0.80 | ilp | skew delayed | +525.0 ps | +530.0 ps | duty 90.0 % | FAIL evaluation at stage 10 (stage 10 bit 3: 0 peak 1.91 V) |
| tt | 0.80 | ilp | skew advanced | -515.0 ps | -520.0 ps | duty 90.0 % | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 0.61 V); also sliding from stage 3 |
| tt | 0.40 | dom | duty min | 52.0 % | 51.0 % | skew 0 | FAIL evaluation at stage 3 (stage 3 bit 0: 1 peak 0.54 V) |
| tt | 0.40 | dom | duty max | 59.0 % | 60.0 % | skew 0 | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.98 V, rising 249.1 ps after stage 1 started bit 6) |
| tt | 0.40 | dom | skew delayed | +95.0 ps | +100.0 ps | duty 55.0 % | FAIL evaluation at stage 6 (stage 6 bit 0: 1 peak 1.17 V) |
| tt | 0.40 | dom | skew advanced | -100.0 ps | -105.0 ps | duty 55.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.51 V, rising 250.5 ps after stage 2 started bit 6) |
| tt | 0.40 | ilp | duty min | 50.0 % | 49.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.94 V) |
| tt | 0.40 | ilp | duty max | 95.0 % | 96.0 % | skew 0 | FAIL launch at stage launch (bit 0: stage 1's input 1.33 V when CLK1 rose, 1.33..1.82 V while it was high (launched 1)); also precharge from stage 1 |
| tt | 0.40 | ilp | skew delayed | +1150.0 ps | +1155.0 ps | duty 95.0 % | FAIL evaluation at stage 10 (stage 10 bit 3: 0 peak 1.91 V) |
| tt | 0.40 | ilp | skew advanced | -1140.0 ps | -1145.0 ps | duty 95.0 % | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 0.61 V); also sliding from stage 3 |
| ss | 0.80 | dom | duty min | 58.0 % | 57.0 % | skew 0 | FAIL evaluation at stage 8 (stage 8 bit 0: 1 peak 1.15 V) |
| ss | 0.80 | dom | duty max | 76.0 % | 77.0 % | skew 0 | FAIL launch at stage launch (bit 3: stage 1's input 0.09 V when CLK1 rose, -0.01..0.51 V while it was high (launched 0)) |
| ss | 0.80 | dom | skew delayed | +115.0 ps | +120.0 ps | duty 65.0 % | FAIL capture at stage capture (bit 0: captured 0, launched 1 (0.34 V, the capture flop's Q 775.1 ps after its edge)) |
| ss | 0.80 | dom | skew advanced | -100.0 ps | -105.0 ps | duty 65.0 % | FAIL launch at stage launch (bit 3: stage 1's input 0.08 V when CLK1 rose, -0.01..0.41 V while it was high (launched 0)) |
| ss | 0.80 | ilp | duty min | 62.0 % | 61.0 % | skew 0 | FAIL launch at stage launch (bit 3: stage 1's input 0.09 V when CLK1 rose, -0.01..0.40 V while it was high (launched 0)) |
| ss | 0.80 | ilp | duty max | 76.0 % | 77.0 % | skew 0 | FAIL launch at stage launch (bit 3: stage 1's input 0.09 V when CLK1 rose, -0.01..0.54 V while it was high (launched 0)) |
| ss | 0.80 | ilp | skew delayed | +200.0 ps | +205.0 ps | duty 68.0 % | FAIL launch at stage launch (bit 3: stage 1's input 0.08 V when CLK1 rose, -0.01..0.44 V while it was high (launched 0)) |
| ss | 0.80 | ilp | skew advanced | -50.0 ps | -55.0 ps | duty 68.0 % | FAIL launch at stage launch (bit 3: stage 1's input 0.08 V when CLK1 rose, -0.01..0.44 V while it was high (launched 0)) |
| ss | 0.40 | dom | duty min | 54.0 % | 53.0 % | skew 0 | FAIL evaluation at stage 4 (stage 4 bit 0: 1 peak 0.49 V) |
| ss | 0.40 | dom | duty max | 64.0 % | 65.0 % | skew 0 | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.70 V, rising 382.8 ps after stage 1 started bit 6) |
| ss | 0.40 | dom | skew delayed | +130.0 ps | +135.0 ps | duty 58.0 % | FAIL evaluation at stage 10 (stage 10 bit 10: 1 peak 1.16 V) |
| ss | 0.40 | dom | skew advanced | -155.0 ps | -160.0 ps | duty 58.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.41 V, rising 394.4 ps after stage 2 started bit 6) |
| ss | 0.40 | ilp | duty min | 50.0 % | 49.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.72 V) |
| ss | 0.40 | ilp | duty max | 88.0 % | 89.0 % | skew 0 | FAIL launch at stage launch (bit 2: stage 1's input 1.63 V when CLK1 rose, 0.75..1.65 V while it was high (launched 1)) |
| ss | 0.40 | ilp | skew delayed | +960.0 ps | +965.0 ps | duty 88.0 % | FAIL evaluation at stage 6 (stage 6 bit 4: 0 peak 1.20 V) |
| ss | 0.40 | ilp | skew advanced | -990.0 ps | -995.0 ps | duty 88.0 % | FAIL evaluation at stage 7 (stage 7 bit 1: 0 peak 1.69 V) |
