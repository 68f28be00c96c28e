# Robustness of the two-phase Domino and ILP nanopipelines

Written by `make sweep` (pipeline/sweep.tcl) from its own run: every figure below is measured in that run.
Do not edit by hand. `make test` re-simulates both sides of every edge in the last table.

Run time: one ngspice session per corner, run in parallel: tt: 394 simulated points in 7958 s; ss: 473 simulated points in 8671 s (wall time of the sweep about 145 min).

## Conditions

| item | value |
|---|---|
| corner tt | 1.80 V, 25 C, sky130A models (tt section, trimmed by char/models.tcl) |
| corner ss | 1.60 V, 100 C, sky130A models (ss section, trimmed by char/models.tcl) |
| chains | ten stages S C S C S C S C S C; odd stages on CLK1, even on CLK2; Domino S = dom_buf_1, C = dom_ao21_1; ILP S = ilp_inv_1, C = ilp_aoi21_1 |
| complex stages | data on A1 (the top nfet of the A1-over-A2 series stack: the series, worst path), A2 tied high and B1 tied low by one conb_1 per chain |
| load | each S stage drives the next C stage and the A input of a dummy inv_1 (fan-out 2); each C stage drives only the next S stage; stage 10 drives the capture flop's D |
| netlist | block: the Magic RC extraction of the routed chains block (blocks/chains, make chains: every device, the R and C of every routed wire, coupling C; supplies ideal), each chain alone (blocks/chains/describe.tcl: the other chain, the clock generator and the decaps cut out, their wires' coupling to this chain's wires kept as capacitance to ground), CLK1 and CLK2 from ideal sources at the generator's output pins, the block's own dfbbp_1 launching and capturing; the frequency-limit scan takes the same chain without its flops (ideal launch into stage 1, stage 10 read at its wire). The cut, measured: each chain alone against the whole block (the other chain idle beside it, its gates on the clock wires), in this run at the test frequency, at each family's best-duty point and on both sides of each of its edges: Domino tt: crossings within 0.4 ps, peaks within 0.001 V, 8 of 8 edge points keep their verdict; ILP tt: crossings within 0.5 ps, peaks within 0.014 V, 8 of 8 edge points keep their verdict; Domino ss: crossings within 0.4 ps, peaks within 0.000 V, 8 of 8 edge points keep their verdict; ILP ss: crossings within 0.6 ps, peaks within 0.008 V, 8 of 8 edge points keep their verdict |
| launch / capture | dfbbp_1 (its RC extraction, the launch flop's SET_B and RESET_B block pins held high, the capture flop's tied high by the chain's conb_1 as routed) launches into stage 1 and captures from stage 10. Neither flop is clocked by CLK1 or CLK2: at high duty their low phase, (1 - D) T, is shorter than the flop needs. Each has its own clock of the chain's period, high 40 %: the launch clock CLKL rises LTCQ + (1 - D) T/2 before CLK1, LTCQ being the middle of the flop's Q transition measured in the chain (from the earliest moment Q leaves its old level by LO x VDD to the latest it comes within LO x VDD of the new one), so that its Q (stage 1's input) moves only in the middle of stage 1's precharge (CLK1 low) and is at its bit through stage 1's evaluation (the judgement checks stage 1's input through every evaluation: class launch); its D changes 100.0 ps after each launch edge (its hold is negative), leaving it the rest of the period. The capture clock CLKC rises CAPD (or half of CLK2's low phase if less) after a reference: CLK2's fall, where stage 10, a CLK2 stage, ends its output pulse by precharging; or, in the ILP chain, CLK1's next rise + CUT if that comes first, where stage 9's next bit cuts an ILP 1 short (stage 10 is still evaluating during the overlap: a 1 needs its DYN high, which the next input can still discharge; a Domino 1 cannot be undone that way). The flop samples D before its edge (negative hold), so a late edge gives its setup the whole of stage 10's output pulse; CLKC follows CLK2 (and CLK1), so duty and skew move it with stage 10's pulse. CAPD, for each chain (each has its own capture clock), = the latest edge at which it captures at the test frequency at its lowest working duty of the 5 % grid (the shortest output pulse), less 50.0 ps: the latest edge leaves the most setup to a weak, late 1. The captured bit is read from Q QREAD after the edge. A wrong capture where every stage was right is class capture (it is named only when the chain has no failure of its own). Latency 5 cycles. Measured per corner (table "Flop clocks") |
| clocks | ideal PULSE sources, linear edges of 30.0 ps (0-100 %); duty cycle and skew at the 50 % crossings; skew moves CLK2 (+ delayed, - advanced) |
| data | 2 warm-up zeros (simulated from the DC operating point, not judged), then the 16 judged bits: groups of consecutive ones and zeros, then 6 bits of PRBS7 (x^7+x^6+1, shifted in from the seed 0110011): 1110001100101010 |
| pass | the captured sequence equals the launched one, and in every stage's evaluation of every bit a 1 peaks at >= 0.80 x VDD and a 0 stays <= 0.25 x VDD (ILP stages invert: odd stages carry the inverse bit) |
| classes | precharge: DYN < 0.90 x VDD or the output still > LO x VDD when the stage's clock rose; sliding: a stage evaluated data meant for the next phase (Domino: a false 1 rising after the previous stage began the next bit and passed it a 1; ILP: a 1 cut short by the next bit during the overlap so the next stage missed it); evaluation: a 1 too weak or late, a 0 that rose for another reason, or stage 10 not settled at the capture edge; launch: stage 1's input off its bit by more than LO x VDD when CLK1 rose, or while CLK1 was high a 0 above LO x VDD or a 1 below VDD/2 (the launch flop moved during stage 1's evaluation; a 1 may dip while stage 1 discharges, through the gate-drain capacitance); capture: the capture flop took the wrong bit although stage 10 carried the right one. The named stage is where the earliest failing bit first fails (bit order, then stage order) |
| resolution | duty 1.0 %, skew 5.0 ps: each edge is a passing point and a failing point one step apart (coarse 5 % duty grid, then bisection; skew by doubling steps from 0, then bisection) |
| best duty | the duty with the largest symmetric skew tolerance min(delayed, advanced): from the duty window's centre in 2 % then 1 % steps, skew edges to 10 ps during that search, then to the stated resolution at the best duty (table "Best-duty search") |
| simulator | ngspice 45, KLU, tran step 20.0 ps with truncation-error control; checked in this run with a 5.0 ps step at the test frequency, at each family's best-duty point and on both sides of each of its edges: Domino tt: crossings within 1.0 ps, peaks within 0.040 V, 7 of 8 edge points keep their verdict (changed: D 69.0 % s +0.0 ps: PASS with 20.0 ps, FAIL(sliding@2) with 5.0 ps); ILP tt: crossings within 0.9 ps, peaks within 0.013 V, 7 of 8 edge points keep their verdict (changed: D 49.0 % s +0.0 ps: FAIL(evaluation@2) with 20.0 ps, PASS with 5.0 ps); Domino ss: crossings within 0.6 ps, peaks within 0.015 V, 8 of 8 edge points keep their verdict; ILP ss: crossings within 0.6 ps, peaks within 0.028 V, 8 of 8 edge points keep their verdict |

## Windows at the test frequency, 0.80 GHz

Why 0.80 GHz: the launch and capture dfbbp_1 must work there at both corners, and alone they work up to (GHz) tt 1.65, ss 1.03 (Q within 10 % of its rail at the next edge, and flat while a bit repeats); the chains themselves go faster (their limits, below, in GHz: Domino tt 2.59, ILP tt 3.2, Domino ss 1.65, ILP ss 2.76), and at 0.80 GHz each family still passes at least 3 points of the coarse duty grid at every corner, so both windows are measured whole. The paper's 4 GHz is out of reach of these cells in this process.

| family | corner | duty min..max (%) | best duty (%) | skew window at best duty (ps) | skew tolerance | % of period | beyond min duty | beyond max duty | paper 0.13 um, 4 GHz (for comparison only) |
|---|---|---|---|---|---|---|---|---|---|
| Domino | tt | 54.0..69.0 | 61.0 | -105.0 .. +100.0 | +/-100.0 ps | 8.0 % | evaluation, stage 5 | sliding, stage 2 | 53-61 %, +/-25 ps (10 %) |
| Domino | ss | 58.0..79.0 | 68.0 | -160.0 .. +145.0 | +/-145.0 ps | 11.6 % | evaluation, stage 6 | sliding, stage 6 | 53-61 %, +/-25 ps (10 %) |
| ILP | tt | 50.0..89.0 | 89.0 | -510.0 .. +505.0 | +/-505.0 ps | 40.4 % | evaluation, stage 2 | precharge, stage 1 | 52-76 %, +/-56 ps (22 %) |
| ILP | ss | 50.0..85.0 | 85.0 | -455.0 .. +450.0 | +/-450.0 ps | 36.0 % | evaluation, stage 2 | precharge, stage 1 | 52-76 %, +/-56 ps (22 %) |

Flops and edges: beyond every edge above, the first failing point is the chain's own failure (no launch or capture class): the dfbbp_1 launch and capture set no edge.

## Windows at the lower frequency, 0.40 GHz

| family | corner | duty min..max (%) | best duty (%) | skew window at best duty (ps) | skew tolerance | % of period | beyond min duty | beyond max duty |
|---|---|---|---|---|---|---|---|---|
| Domino | tt | 52.0..59.0 | 55.0 | -120.0 .. +90.0 | +/-90.0 ps | 3.6 % | evaluation, stage 3 | sliding, stage 2 |
| Domino | ss | 54.0..64.0 | 59.0 | -165.0 .. +150.0 | +/-150.0 ps | 6.0 % | evaluation, stage 4 | sliding, stage 6 |
| ILP | tt | 50.0..94.0 | 73.0 | -615.0 .. +580.0 | +/-580.0 ps | 23.2 % | evaluation, stage 2 | precharge, stage 1 |
| ILP | ss | 56.0..92.0 | 92.0 | -1085.0 .. +1055.0 | +/-1055.0 ps | 42.2 % | evaluation, stage 2 | precharge, stage 1 |

Flops and edges: beyond every edge above, the first failing point is the chain's own failure (no launch or capture class): the dfbbp_1 launch and capture set no edge.

### Does Domino's overlap window grow as the clock slows?

Overlap = (duty - 50 %) x period: the time both phases are high. The paper claims Domino's minimum and maximum overlap do not change with the frequency, so its skew window does not grow as the clock slows, while ILP's does.

| family | corner | f (GHz) | overlap min..max (ps) | overlap window (ps) | skew tolerance (ps) |
|---|---|---|---|---|---|
| Domino | tt | 0.80 | +50..+238 | 188 | +/-100.0 |
| Domino | tt | 0.40 | +50..+225 | 175 | +/-90.0 |
| Domino | ss | 0.80 | +100..+363 | 262 | +/-145.0 |
| Domino | ss | 0.40 | +100..+350 | 250 | +/-150.0 |
| ILP | tt | 0.80 | +0..+488 | 488 | +/-505.0 |
| ILP | tt | 0.40 | +0..+1100 | 1100 | +/-580.0 |
| ILP | ss | 0.80 | +0..+438 | 438 | +/-450.0 |
| ILP | ss | 0.40 | +150..+1050 | 900 | +/-1055.0 |

Measured: Domino tt: halving the frequency changes the overlap window from 188 to 175 ps (x0.93) and the skew tolerance from +/-100.0 to +/-90.0 ps (x0.90); ILP tt: halving the frequency changes the overlap window from 488 to 1100 ps (x2.26) and the skew tolerance from +/-505.0 to +/-580.0 ps (x1.15); Domino ss: halving the frequency changes the overlap window from 262 to 250 ps (x0.95) and the skew tolerance from +/-145.0 to +/-150.0 ps (x1.03); ILP ss: halving the frequency changes the overlap window from 438 to 900 ps (x2.06) and the skew tolerance from +/-450.0 to +/-1055.0 ps (x2.34).

## Frequency limit of each chain

Each chain's highest clock frequency at 50 % duty or more: a frequency passes when any duty of 60.0, 55.0, 65.0, 50.0, 70.0, 75.0, 80.0, 85.0 % (tried in that order) passes at zero skew; the grid 0.40, 0.80, 1.00, 1.25, 1.60, 2.00, 2.50, 3.20 GHz upwards until a failure, then bisection to 50 MHz. Launch and capture: ideal (the chain's own limit: the dfbbp_1 alone stops working at a lower frequency, below).

| chain | corner | highest passing f (GHz) | lowest failing f (GHz) | duty that passed at the highest f (%) | scan: f (GHz) = first passing duty (%) or fail |
|---|---|---|---|---|---|
| Domino | tt | 2.59 | 2.63 | 65.0 | 0.40 = 55.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 65.0; 2.59 = 65.0; 2.63 = fail; 2.67 = fail; 2.85 = fail; 3.20 = fail |
| Domino | ss | 1.65 | 1.7 | 70.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 65.0; 1.60 = 65.0; 1.65 = 70.0; 1.70 = fail; 1.80 = fail; 2.00 = fail |
| ILP | tt | 3.2 | above the grid | 55.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 60.0; 3.20 = 55.0 |
| ILP | ss | 2.76 | 2.81 | 50.0 | 0.40 = 60.0; 0.80 = 60.0; 1.00 = 60.0; 1.25 = 60.0; 1.60 = 60.0; 2.00 = 60.0; 2.50 = 55.0; 2.67 = 50.0; 2.76 = 50.0; 2.81 = fail; 2.85 = fail; 3.20 = fail |

The launch/capture flop alone (dfbbp_1 RC netlist, Q into 2 fF, its clock high 40 % of the period as in the chains, D changing 100.0 ps after each edge; it works at a frequency when Q holds every captured bit within 10 % of VDD at the next edge, and a bit captured twice stays there throughout: a slave that closes undecided lets Q creep off its rail):

| corner | highest working f (GHz) | lowest failing f (GHz) |
|---|---|---|
| tt | 1.65 | 1.7 |
| ss | 1.03 | 1.06 |

Coarse duty grid of the windows' search (zero skew, dfbbp launch and capture): P = passes, . = fails.

| family | corner | f (GHz) | 40.0 | 45.0 | 50.0 | 55.0 | 60.0 | 65.0 | 70.0 | 75.0 | 80.0 | 85.0 | 90.0 | 95.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Domino | tt | 0.40 | . | . | . | P | . | . | . | . | . | . | . |   |
| Domino | tt | 0.80 | . | . | . | P | P | P | . | . | . | . | . |   |
| Domino | ss | 0.40 | . | . | . | P | P | . | . | . | . | . | . |   |
| Domino | ss | 0.80 | . | . | . | . | P | P | P | P | . | . | . |   |
| ILP | tt | 0.40 | . | . | P | P | P | P | P | P | P | P | P | . |
| ILP | tt | 0.80 | . | . | P | P | P | P | P | P | P | P | . |   |
| ILP | ss | 0.40 | . | . | . | . | P | P | P | P | P | P | P | . |
| ILP | ss | 0.80 | . | . | P | P | P | P | P | P | P | P | . |   |

## Stage-by-stage loss of a 'one'

Degraded condition: a duty cycle just too short (too little overlap), at the test frequency and zero skew, the same clock for both chains: (a) the Domino chain's first failing duty below its window, (b) the ILP chain's. The bit shown is the bit of the earliest failure of the chain whose edge sets the duty. Per stage: the value the stage must carry for that bit (ILP stages invert), the output's peak during that evaluation, its pulse width above VDD/2, and the lowest voltage of the stage's dynamic node during that evaluation (a Domino 1 and an ILP 0 need DYN discharged; an ILP 1 needs DYN kept high).

### tt (a): both chains at duty 53.0 % (Domino's first failing duty), bit 0 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1.84 | 636 | -0.04 | 0 | 0.03 | 0 | -0.03 |
| 2 | 1 | 1.82 | 577 | 0.36 | 1 | 1.85 | 666 | 1.70 |
| 3 | 1 | 1.81 | 616 | 0.09 | 0 | 0.03 | 0 | -0.13 |
| 4 | 1 | 1.47 | 499 | 0.62 | 1 | 1.85 | 665 | 1.70 |
| 5 | 1 | 0.04 | 0 | 0.93 | 0 | 0.03 | 0 | -0.12 |
| 6 | 1 | 0.02 | 0 | 1.80 | 1 | 1.84 | 665 | 1.70 |
| 7 | 1 | 0.03 | 0 | 1.79 | 0 | 0.03 | 0 | -0.13 |
| 8 | 1 | 0.02 | 0 | 1.79 | 1 | 1.85 | 665 | 1.68 |
| 9 | 1 | 0.03 | 0 | 1.79 | 0 | 0.03 | 0 | -0.13 |
| 10 | 1 | 0.02 | 0 | 1.79 | 1 | 1.88 | 658 | 1.68 |

Domino: FAIL evaluation at stage 5 (stage 5 bit 0: 1 peak 0.04 V). ILP: PASS.

### tt (b): both chains at duty 49.0 % (ILP's first failing duty), bit 3 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.03 | 0 | 1.77 | 1 | 1.85 | 605 | 1.69 |
| 2 | 0 | 0.01 | 0 | 1.78 | 0 | 1.83 | 327 | 0.81 |
| 3 | 0 | 0.03 | 0 | 1.77 | 1 | 0.02 | 0 | 0.10 |
| 4 | 0 | 0.02 | 0 | 1.77 | 0 | 1.84 | 614 | 1.70 |
| 5 | 0 | 0.02 | 0 | 1.77 | 1 | 0.02 | 0 | 0.12 |
| 6 | 0 | 0.02 | 0 | 1.78 | 0 | 1.85 | 613 | 1.70 |
| 7 | 0 | 0.02 | 0 | 1.77 | 1 | 0.02 | 0 | 0.11 |
| 8 | 0 | 0.02 | 0 | 1.78 | 0 | 1.84 | 613 | 1.69 |
| 9 | 0 | 0.02 | 0 | 1.78 | 1 | 0.02 | 0 | 0.11 |
| 10 | 0 | 0.02 | 0 | 1.78 | 0 | 1.87 | 604 | 1.68 |

Domino: FAIL evaluation at stage 2 (stage 2 bit 0: 1 peak 0.01 V). ILP: FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.83 V).

### ss (a): both chains at duty 57.0 % (Domino's first failing duty), bit 0 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1.65 | 660 | -0.04 | 0 | 0.03 | 0 | -0.04 |
| 2 | 1 | 1.63 | 562 | 0.36 | 1 | 1.67 | 702 | 1.53 |
| 3 | 1 | 1.63 | 636 | 0.06 | 0 | 0.03 | 0 | -0.14 |
| 4 | 1 | 1.59 | 511 | 0.51 | 1 | 1.67 | 702 | 1.53 |
| 5 | 1 | 1.61 | 619 | 0.19 | 0 | 0.03 | 0 | -0.14 |
| 6 | 1 | 1.16 | 413 | 0.59 | 1 | 1.67 | 699 | 1.53 |
| 7 | 1 | 0.03 | 0 | 1.10 | 0 | 0.02 | 0 | -0.12 |
| 8 | 1 | 0.03 | 0 | 1.58 | 1 | 1.67 | 702 | 1.52 |
| 9 | 1 | 0.03 | 0 | 1.58 | 0 | 0.03 | 0 | -0.12 |
| 10 | 1 | 0.03 | 0 | 1.58 | 1 | 1.68 | 695 | 1.52 |

Domino: FAIL evaluation at stage 6 (stage 6 bit 0: 1 peak 1.16 V). ILP: PASS.

### ss (b): both chains at duty 49.0 % (ILP's first failing duty), bit 3 of the sequence

| stage | Domino value | peak (V) | width (ps) | DYN min (V) | ILP value | peak (V) | width (ps) | DYN min (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0.04 | 0 | 1.57 | 1 | 1.65 | 592 | 1.52 |
| 2 | 0 | 0.02 | 0 | 1.58 | 0 | 1.64 | 456 | 0.84 |
| 3 | 0 | 0.03 | 0 | 1.57 | 1 | 0.02 | 0 | 0.28 |
| 4 | 0 | 0.02 | 0 | 1.58 | 0 | 1.64 | 601 | 1.53 |
| 5 | 0 | 0.03 | 0 | 1.57 | 1 | 0.01 | 0 | 0.28 |
| 6 | 0 | 0.02 | 0 | 1.58 | 0 | 1.65 | 600 | 1.53 |
| 7 | 0 | 0.03 | 0 | 1.58 | 1 | 0.01 | 0 | 0.25 |
| 8 | 0 | 0.02 | 0 | 1.58 | 0 | 1.64 | 600 | 1.49 |
| 9 | 0 | 0.03 | 0 | 1.58 | 1 | 0.02 | 0 | 0.26 |
| 10 | 0 | 0.03 | 0 | 1.58 | 0 | 1.68 | 588 | 1.49 |

Domino: FAIL evaluation at stage 2 (stage 2 bit 0: 1 peak 0.02 V). ILP: FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.64 V).

## Best-duty search

Symmetric skew tolerance min(delayed, advanced) at each duty tried (skew edges to 10 ps during the search; the chosen duty's window is then refined).

| family | corner | f (GHz) | duty % : tolerance ps |
|---|---|---|---|
| Domino | tt | 0.80 | 59.0: 75.0; 60.0: 95.0; 61.0: 95.0; 62.0: 85.0; 63.0: 75.0 |
| Domino | tt | 0.40 | 53.0: 40.0; 54.0: 60.0; 55.0: 85.0; 56.0: 80.0; 57.0: 55.0 |
| Domino | ss | 0.80 | 66.0: 125.0; 67.0: 140.0; 68.0: 145.0; 69.0: 130.0; 70.0: 115.0 |
| Domino | ss | 0.40 | 57.0: 95.0; 58.0: 120.0; 59.0: 145.0; 60.0: 120.0; 61.0: 95.0 |
| ILP | tt | 0.80 | 69.0: 245.0; 71.0: 265.0; 73.0: 285.0; 75.0: 315.0; 77.0: 345.0; 79.0: 365.0; 81.0: 395.0; 83.0: 415.0; 85.0: 445.0; 87.0: 475.0; 88.0: 490.0; 89.0: 505.0 |
| ILP | tt | 0.40 | 70.0: 510.0; 72.0: 550.0; 73.0: 580.0; 74.0: 550.0 |
| ILP | ss | 0.80 | 67.0: 210.0; 69.0: 230.0; 71.0: 260.0; 73.0: 280.0; 75.0: 310.0; 77.0: 340.0; 79.0: 360.0; 81.0: 390.0; 83.0: 420.0; 84.0: 435.0; 85.0: 450.0 |
| ILP | ss | 0.40 | 74.0: 490.0; 76.0: 540.0; 78.0: 590.0; 80.0: 640.0; 82.0: 690.0; 84.0: 840.0; 86.0: 890.0; 88.0: 950.0; 90.0: 1000.0; 91.0: 1025.0; 92.0: 1050.0 |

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
| tt | 307.1..325.3 | 257.3..395.3 | 278.3..362.5 | 118.7, 119.6 | 374.9 | 0..281 (55 %), 0..312 (50 %) | 320.43 | 255.33 | 231.25 | 262.50 | 425.26 |
| ss | 471.4..527.2 | 394.9..627.4 | 428.9..579.8 | 127.3, 157.6 | 601.2 | 0..250 (60 %), 0..312 (50 %) | 504.37 | 443.55 | 200.00 | 262.50 | 657.39 |

## Edges (read back by make test)

Each edge: the last passing and the first failing point, one resolution step apart, and the verdict of the failing one.

| corner | f (GHz) | family | edge | passes | fails | at | verdict beyond the edge |
|---|---|---|---|---|---|---|---|
| tt | 0.80 | dom | duty min | 54.0 % | 53.0 % | skew 0 | FAIL evaluation at stage 5 (stage 5 bit 0: 1 peak 0.04 V) |
| tt | 0.80 | dom | duty max | 69.0 % | 70.0 % | skew 0 | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.67 V, rising 276.6 ps after stage 1 started bit 6) |
| tt | 0.80 | dom | skew delayed | +100.0 ps | +105.0 ps | duty 61.0 % | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.51 V, rising 280.8 ps after stage 1 started bit 6) |
| tt | 0.80 | dom | skew advanced | -105.0 ps | -110.0 ps | duty 61.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.49 V, rising 285.3 ps after stage 2 started bit 6) |
| tt | 0.80 | ilp | duty min | 50.0 % | 49.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.83 V) |
| tt | 0.80 | ilp | duty max | 89.0 % | 90.0 % | skew 0 | FAIL precharge at stage 1 (stage 1 bit 0: 0 peak 0.64 V; at its clock rise DYN 1.89 V, output 0.64 V) |
| tt | 0.80 | ilp | skew delayed | +505.0 ps | +510.0 ps | duty 89.0 % | FAIL evaluation at stage 2 (stage 2 bit 5: 0 peak 1.89 V) |
| tt | 0.80 | ilp | skew advanced | -510.0 ps | -515.0 ps | duty 89.0 % | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 0.53 V); also sliding from stage 5 |
| tt | 0.40 | dom | duty min | 52.0 % | 51.0 % | skew 0 | FAIL evaluation at stage 3 (stage 3 bit 0: 1 peak 0.84 V) |
| tt | 0.40 | dom | duty max | 59.0 % | 60.0 % | skew 0 | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.66 V, rising 276.5 ps after stage 1 started bit 6) |
| tt | 0.40 | dom | skew delayed | +90.0 ps | +95.0 ps | duty 55.0 % | FAIL evaluation at stage 10 (stage 10 bit 10: 1 peak 1.43 V) |
| tt | 0.40 | dom | skew advanced | -120.0 ps | -125.0 ps | duty 55.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.48 V, rising 291.1 ps after stage 2 started bit 6) |
| tt | 0.40 | ilp | duty min | 50.0 % | 49.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.85 V) |
| tt | 0.40 | ilp | duty max | 94.0 % | 95.0 % | skew 0 | FAIL precharge at stage 1 (stage 1 bit 0: 0 peak 0.64 V; at its clock rise DYN 1.89 V, output 0.64 V) |
| tt | 0.40 | ilp | skew delayed | +580.0 ps | +585.0 ps | duty 73.0 % | FAIL evaluation at stage 2 (stage 2 bit 5: 0 peak 1.89 V) |
| tt | 0.40 | ilp | skew advanced | -615.0 ps | -620.0 ps | duty 73.0 % | FAIL evaluation at stage 5 (stage 5 bit 0: 0 peak 1.87 V); also sliding from stage 3 |
| ss | 0.80 | dom | duty min | 58.0 % | 57.0 % | skew 0 | FAIL evaluation at stage 6 (stage 6 bit 0: 1 peak 1.16 V) |
| ss | 0.80 | dom | duty max | 79.0 % | 80.0 % | skew 0 | FAIL sliding at stage 6 (stage 6 bit 5: 0 peak 0.42 V, rising 430.2 ps after stage 5 started bit 6) |
| ss | 0.80 | dom | skew delayed | +145.0 ps | +150.0 ps | duty 68.0 % | FAIL sliding at stage 2 (stage 2 bit 5: 0 peak 0.41 V, rising 436.2 ps after stage 1 started bit 6) |
| ss | 0.80 | dom | skew advanced | -160.0 ps | -165.0 ps | duty 68.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.42 V, rising 441.8 ps after stage 2 started bit 6) |
| ss | 0.80 | ilp | duty min | 50.0 % | 49.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 1.64 V) |
| ss | 0.80 | ilp | duty max | 85.0 % | 86.0 % | skew 0 | FAIL precharge at stage 1 (stage 1 bit 0: 0 peak 0.43 V; at its clock rise DYN 1.66 V, output 0.43 V) |
| ss | 0.80 | ilp | skew delayed | +450.0 ps | +455.0 ps | duty 85.0 % | FAIL evaluation at stage 2 (stage 2 bit 5: 0 peak 1.70 V) |
| ss | 0.80 | ilp | skew advanced | -455.0 ps | -460.0 ps | duty 85.0 % | FAIL evaluation at stage 6 (stage 6 bit 3: 0 peak 0.42 V); also sliding from stage 5 |
| ss | 0.40 | dom | duty min | 54.0 % | 53.0 % | skew 0 | FAIL evaluation at stage 4 (stage 4 bit 0: 1 peak 0.32 V) |
| ss | 0.40 | dom | duty max | 64.0 % | 65.0 % | skew 0 | FAIL sliding at stage 6 (stage 6 bit 5: 0 peak 0.41 V, rising 435.9 ps after stage 5 started bit 6) |
| ss | 0.40 | dom | skew delayed | +150.0 ps | +155.0 ps | duty 59.0 % | FAIL evaluation at stage 10 (stage 10 bit 2: 1 peak 1.14 V); also sliding from stage 2 |
| ss | 0.40 | dom | skew advanced | -165.0 ps | -170.0 ps | duty 59.0 % | FAIL sliding at stage 3 (stage 3 bit 5: 0 peak 0.43 V, rising 442.6 ps after stage 2 started bit 6) |
| ss | 0.40 | ilp | duty min | 56.0 % | 55.0 % | skew 0 | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 0.40 V) |
| ss | 0.40 | ilp | duty max | 92.0 % | 93.0 % | skew 0 | FAIL precharge at stage 1 (stage 1 bit 0: 0 peak 0.44 V; at its clock rise DYN 1.66 V, output 0.44 V) |
| ss | 0.40 | ilp | skew delayed | +1055.0 ps | +1060.0 ps | duty 92.0 % | FAIL evaluation at stage 2 (stage 2 bit 5: 0 peak 1.70 V) |
| ss | 0.40 | ilp | skew advanced | -1085.0 ps | -1090.0 ps | duty 92.0 % | FAIL evaluation at stage 2 (stage 2 bit 3: 0 peak 0.44 V); also sliding from stage 5 |
