# Flip-flops beside their sky130_fd_sc_hd namesakes

Written by `make report-flops` (char/flops.tcl, char/flops.mk); every figure below comes from that run.

- Ours: `build/cells/<cell>/`, Magic RC netlist (tcl/extract_rc.tcl). Kit: the cell read from `sky130_fd_sc_hd.gds`
  into Magic (char/compare_kit.tcl) and RC-extracted by the same commands (tcl/extract_rc.tcl, LIB=sky130_fd_sc_hd)
  under build/flops/kit/. The kit's dfbbp_1 comes out of the GDS without a RESET_B port: its GDS text RESET_B
  at (9.430, 1.190) lies 40 nm left of its li1 pin box (9.470-9.640, 1.105-1.275), so Magic keeps it as a plain
  label. `char/flops.tcl kitports` makes a label a port only where it lies inside the kit LEF's shape of that pin
  (here li1 9.315-9.690, 1.095-1.325); the kit's Liberty and spice netlists are not used.
- Bench: ngspice (KLU solver), one session per corner (tt 1.80 V 25 C, ss 1.60 V 100 C, the trimmed kit models),
  ours and the kit's cells in the same deck; every instance has its own ideal sources and its own supply source.
  Inputs: linear ramps of 0.1 ns 0-100 % (the CLK slew is 0.1 ns). Inactive RESET_B/SET_B tied to VDD;
  Q_N (dfbbp) loaded with 5 fF. Print step 20 ps (50 ps moved CLK-to-Q by up to 6 ps; 20 ps is within 1 ps of 5 ps).
- CLK-to-Q: CLK 50 % to Q 50 %, D changed 1 ns before the edge (CLK period 4 ns, high 2 ns), Q into 5 fF or 20 fF.
- Setup / hold: bisection inside the session (`alter` of the D source, `tran`, `meas`) on a 10 % CLK-to-Q
  push-out, Q into 5 fF: a point passes when Q is within 10 % of the captured rail 1.9 ns after the edge and its CLK-to-Q
  is at most 1.10 x the reference, the same bench with the constraint at its loose bound (setup 1.1 ns, hold
  0.75 ns). The loose bound must pass and the tight one (setup -0.4 ns, hold -0.75 ns) must fail, else n/a;
  then 10 halvings of the 1.5 ns bracket (1.5 ps) give the smallest passing value. Setup "D rising": D rises
  before the edge (the flop captures 1). Hold, in Liberty's naming: "D rising" is D rising back after the edge while
  the flop captures 0 ("D falling" the reverse); negative means D may change before the edge.
- Reset / set to Q: RESET_B or SET_B 50 % (falling, CLK low) to Q 50 %, Q into 5 fF.
- Energy per clock cycle: VDD x the charge from the cell's own supply over two 4 ns clock cycles / 2, Q into 5 fF,
  with D toggling (D changes once a cycle: Q rises and falls once in the two cycles) or D still at 0 (only the clock moves).
- Leakage: VDD x supply current with CLK low and D = Q, for Q = 0 and Q = 1 (the aim uses their mean), after a
  transient to 2 ms with Gear integration (every node settles to its DC state; floating stack nodes take
  microseconds), gmin 1e-15 S (at the default 1e-12 S the gmin currents, about 20 pA a cell, swamp
  the device leakage; 1e-17 S changes the result by under 0.5 %); n/a unless the samples at 1 and
  2 ms agree within 2 % and Q is at its rail.
- Input capacitance: charge from the pin's source over each edge / VDD, mean of both edges (includes the Miller
  charge); D with CLK low (master open), CLK with D = 0.
- Aims (issue 3): CLK-to-Q (rise and fall, each load) no more than 10 % worse than the kit's (ours <= 1.10 x kit), setup
  (D rising and falling) no more than 10 % worse (ours <= kit + 10 % of |kit|), area no more than 1.5 x the kit's, leakage
  (mean) lower. Every figure is compared as measured; a verdict "misses" is a miss.

## Area (LEF SIZE)

| cell | ours W x H (um) | ours um2 | kit W x H (um) | kit um2 | ratio | aim <= 1.5 x |
|---|---|---:|---|---:|---:|---|
| dfrtp_1 | 11.040 x 4.080 | 45.043 | 9.200 x 2.720 | 25.024 | 1.800 | misses |
| dfrtp_2 | 11.500 x 4.080 | 46.920 | 9.660 x 2.720 | 26.275 | 1.786 | misses |
| dfstp_1 | 10.580 x 4.080 | 43.166 | 9.660 x 2.720 | 26.275 | 1.643 | misses |
| dfbbp_1 | 13.340 x 4.080 | 54.427 | 11.960 x 2.720 | 32.531 | 1.673 | misses |

## tt (1.80 V, 25 C)

| cell | quantity | unit | ours | kit | ours / kit | aim | verdict |
|---|---|---|---:|---:|---:|---|---|
| dfrtp_1 | CLK-to-Q rise, 5 fF | ps | 411.3 | 383.0 | 1.07 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 5 fF | ps | 401.3 | 430.3 | 0.93 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q rise, 20 fF | ps | 537.1 | 508.2 | 1.06 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 20 fF | ps | 467.1 | 502.9 | 0.93 | <= 1.10 x kit | meets |
| dfrtp_1 | setup, D rising | ps | 297 | 86 | 3.44 | <= kit + 10 % of kit | misses |
| dfrtp_1 | setup, D falling | ps | 165 | 123 | 1.35 | <= kit + 10 % of kit | misses |
| dfrtp_1 | hold, D rising | ps | -277 | -45 | - |  |  |
| dfrtp_1 | hold, D falling | ps | -132 | -34 | - |  |  |
| dfrtp_1 | RESET_B to Q (fall) | ps | 174.9 | 228.5 | 0.77 |  |  |
| dfrtp_1 | energy per cycle, D toggling | fJ | 110.09 | 87.59 | 1.26 |  |  |
| dfrtp_1 | energy per cycle, D still | fJ | 48.88 | 42.31 | 1.16 |  |  |
| dfrtp_1 | leakage, Q = 0 | pW | 11.3 | 16.3 | 0.69 |  |  |
| dfrtp_1 | leakage, Q = 1 | pW | 16.3 | 19.3 | 0.84 |  |  |
| dfrtp_1 | leakage, mean | pW | 13.8 | 17.8 | 0.77 | < kit | meets |
| dfrtp_1 | D capacitance | fF | 2.27 | 2.16 | 1.05 |  |  |
| dfrtp_1 | CLK capacitance | fF | 4.91 | 2.07 | 2.37 |  |  |
| dfrtp_2 | CLK-to-Q rise, 5 fF | ps | 413.9 | 387.5 | 1.07 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 5 fF | ps | 413.5 | 458.3 | 0.90 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q rise, 20 fF | ps | 487.9 | 458.4 | 1.06 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 20 fF | ps | 459.7 | 511.7 | 0.90 | <= 1.10 x kit | meets |
| dfrtp_2 | setup, D rising | ps | 297 | 86 | 3.44 | <= kit + 10 % of kit | misses |
| dfrtp_2 | setup, D falling | ps | 165 | 123 | 1.35 | <= kit + 10 % of kit | misses |
| dfrtp_2 | hold, D rising | ps | -277 | -45 | - |  |  |
| dfrtp_2 | hold, D falling | ps | -132 | -34 | - |  |  |
| dfrtp_2 | RESET_B to Q (fall) | ps | 185.2 | 254.5 | 0.73 |  |  |
| dfrtp_2 | energy per cycle, D toggling | fJ | 115.00 | 92.50 | 1.24 |  |  |
| dfrtp_2 | energy per cycle, D still | fJ | 48.90 | 42.32 | 1.16 |  |  |
| dfrtp_2 | leakage, Q = 0 | pW | 14.0 | 19.1 | 0.73 |  |  |
| dfrtp_2 | leakage, Q = 1 | pW | 16.5 | 19.5 | 0.84 |  |  |
| dfrtp_2 | leakage, mean | pW | 15.2 | 19.3 | 0.79 | < kit | meets |
| dfrtp_2 | D capacitance | fF | 2.27 | 2.16 | 1.05 |  |  |
| dfrtp_2 | CLK capacitance | fF | 4.91 | 2.07 | 2.37 |  |  |
| dfstp_1 | CLK-to-Q rise, 5 fF | ps | 346.8 | 543.4 | 0.64 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 5 fF | ps | 324.2 | 414.9 | 0.78 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q rise, 20 fF | ps | 478.3 | 665.9 | 0.72 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 20 fF | ps | 416.8 | 474.5 | 0.88 | <= 1.10 x kit | meets |
| dfstp_1 | setup, D rising | ps | 91 | 60 | 1.51 | <= kit + 10 % of kit | misses |
| dfstp_1 | setup, D falling | ps | 264 | 82 | 3.22 | <= kit + 10 % of kit | misses |
| dfstp_1 | hold, D rising | ps | -53 | -44 | - |  |  |
| dfstp_1 | hold, D falling | ps | -237 | -10 | - |  |  |
| dfstp_1 | SET_B to Q (rise) | ps | 307.5 | 344.1 | 0.89 |  |  |
| dfstp_1 | energy per cycle, D toggling | fJ | 102.83 | 93.11 | 1.10 |  |  |
| dfstp_1 | energy per cycle, D still | fJ | 49.31 | 41.26 | 1.20 |  |  |
| dfstp_1 | leakage, Q = 0 | pW | 16.2 | 22.1 | 0.73 |  |  |
| dfstp_1 | leakage, Q = 1 | pW | 8.7 | 14.9 | 0.59 |  |  |
| dfstp_1 | leakage, mean | pW | 12.5 | 18.5 | 0.67 | < kit | meets |
| dfstp_1 | D capacitance | fF | 2.39 | 2.49 | 0.96 |  |  |
| dfstp_1 | CLK capacitance | fF | 4.95 | 2.04 | 2.43 |  |  |
| dfbbp_1 | CLK-to-Q rise, 5 fF | ps | 380.8 | 597.9 | 0.64 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 5 fF | ps | 350.6 | 474.2 | 0.74 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q rise, 20 fF | ps | 509.8 | 720.1 | 0.71 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 20 fF | ps | 438.0 | 532.7 | 0.82 | <= 1.10 x kit | meets |
| dfbbp_1 | setup, D rising | ps | 196 | 73 | 2.68 | <= kit + 10 % of kit | misses |
| dfbbp_1 | setup, D falling | ps | 277 | 220 | 1.26 | <= kit + 10 % of kit | misses |
| dfbbp_1 | hold, D rising | ps | -70 | -56 | - |  |  |
| dfbbp_1 | hold, D falling | ps | -245 | -108 | - |  |  |
| dfbbp_1 | RESET_B to Q (fall) | ps | 543.8 | 387.9 | 1.40 |  |  |
| dfbbp_1 | SET_B to Q (rise) | ps | 349.1 | 376.6 | 0.93 |  |  |
| dfbbp_1 | energy per cycle, D toggling | fJ | 124.99 | 112.90 | 1.11 |  |  |
| dfbbp_1 | energy per cycle, D still | fJ | 52.34 | 41.88 | 1.25 |  |  |
| dfbbp_1 | leakage, Q = 0 | pW | 19.0 | 21.7 | 0.88 |  |  |
| dfbbp_1 | leakage, Q = 1 | pW | 14.2 | 23.8 | 0.60 |  |  |
| dfbbp_1 | leakage, mean | pW | 16.6 | 22.7 | 0.73 | < kit | meets |
| dfbbp_1 | D capacitance | fF | 2.40 | 1.81 | 1.33 |  |  |
| dfbbp_1 | CLK capacitance | fF | 4.96 | 2.06 | 2.40 |  |  |

## ss (1.60 V, 100 C)

| cell | quantity | unit | ours | kit | ours / kit | aim | verdict |
|---|---|---|---:|---:|---:|---|---|
| dfrtp_1 | CLK-to-Q rise, 5 fF | ps | 654.8 | 632.7 | 1.04 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 5 fF | ps | 621.2 | 712.4 | 0.87 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q rise, 20 fF | ps | 829.8 | 805.5 | 1.03 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 20 fF | ps | 717.0 | 819.8 | 0.87 | <= 1.10 x kit | meets |
| dfrtp_1 | setup, D rising | ps | 467 | 162 | 2.88 | <= kit + 10 % of kit | misses |
| dfrtp_1 | setup, D falling | ps | 284 | 217 | 1.31 | <= kit + 10 % of kit | misses |
| dfrtp_1 | hold, D rising | ps | -410 | -88 | - |  |  |
| dfrtp_1 | hold, D falling | ps | -217 | -47 | - |  |  |
| dfrtp_1 | RESET_B to Q (fall) | ps | 249.7 | 355.9 | 0.70 |  |  |
| dfrtp_1 | energy per cycle, D toggling | fJ | 88.40 | 69.69 | 1.27 |  |  |
| dfrtp_1 | energy per cycle, D still | fJ | 39.37 | 33.78 | 1.17 |  |  |
| dfrtp_1 | leakage, Q = 0 | pW | 27.1 | 20.8 | 1.30 |  |  |
| dfrtp_1 | leakage, Q = 1 | pW | 32.9 | 28.7 | 1.15 |  |  |
| dfrtp_1 | leakage, mean | pW | 30.0 | 24.8 | 1.21 | < kit | misses |
| dfrtp_1 | D capacitance | fF | 2.22 | 2.10 | 1.05 |  |  |
| dfrtp_1 | CLK capacitance | fF | 4.85 | 2.03 | 2.39 |  |  |
| dfrtp_2 | CLK-to-Q rise, 5 fF | ps | 665.3 | 646.6 | 1.03 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 5 fF | ps | 640.1 | 760.3 | 0.84 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q rise, 20 fF | ps | 771.6 | 748.2 | 1.03 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 20 fF | ps | 705.7 | 839.7 | 0.84 | <= 1.10 x kit | meets |
| dfrtp_2 | setup, D rising | ps | 466 | 162 | 2.87 | <= kit + 10 % of kit | misses |
| dfrtp_2 | setup, D falling | ps | 284 | 215 | 1.32 | <= kit + 10 % of kit | misses |
| dfrtp_2 | hold, D rising | ps | -410 | -88 | - |  |  |
| dfrtp_2 | hold, D falling | ps | -217 | -48 | - |  |  |
| dfrtp_2 | RESET_B to Q (fall) | ps | 265.9 | 401.6 | 0.66 |  |  |
| dfrtp_2 | energy per cycle, D toggling | fJ | 92.28 | 73.44 | 1.26 |  |  |
| dfrtp_2 | energy per cycle, D still | fJ | 39.37 | 33.79 | 1.17 |  |  |
| dfrtp_2 | leakage, Q = 0 | pW | 26.4 | 20.2 | 1.31 |  |  |
| dfrtp_2 | leakage, Q = 1 | pW | 36.7 | 32.6 | 1.13 |  |  |
| dfrtp_2 | leakage, mean | pW | 31.6 | 26.4 | 1.19 | < kit | misses |
| dfrtp_2 | D capacitance | fF | 2.22 | 2.10 | 1.05 |  |  |
| dfrtp_2 | CLK capacitance | fF | 4.85 | 2.03 | 2.39 |  |  |
| dfstp_1 | CLK-to-Q rise, 5 fF | ps | 543.3 | 934.0 | 0.58 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 5 fF | ps | 495.1 | 664.8 | 0.74 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q rise, 20 fF | ps | 730.2 | 1101.7 | 0.66 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 20 fF | ps | 629.6 | 752.8 | 0.84 | <= 1.10 x kit | meets |
| dfstp_1 | setup, D rising | ps | 179 | 121 | 1.47 | <= kit + 10 % of kit | misses |
| dfstp_1 | setup, D falling | ps | 409 | 146 | 2.79 | <= kit + 10 % of kit | misses |
| dfstp_1 | hold, D rising | ps | -101 | -78 | - |  |  |
| dfstp_1 | hold, D falling | ps | -343 | -1 | - |  |  |
| dfstp_1 | SET_B to Q (rise) | ps | 485.8 | 551.0 | 0.88 |  |  |
| dfstp_1 | energy per cycle, D toggling | fJ | 82.57 | 74.23 | 1.11 |  |  |
| dfstp_1 | energy per cycle, D still | fJ | 39.88 | 33.05 | 1.21 |  |  |
| dfstp_1 | leakage, Q = 0 | pW | 26.6 | 31.9 | 0.84 |  |  |
| dfstp_1 | leakage, Q = 1 | pW | 28.1 | 27.6 | 1.02 |  |  |
| dfstp_1 | leakage, mean | pW | 27.4 | 29.7 | 0.92 | < kit | meets |
| dfstp_1 | D capacitance | fF | 2.34 | 2.43 | 0.96 |  |  |
| dfstp_1 | CLK capacitance | fF | 4.89 | 1.99 | 2.45 |  |  |
| dfbbp_1 | CLK-to-Q rise, 5 fF | ps | 593.5 | 961.6 | 0.62 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 5 fF | ps | 534.1 | 769.6 | 0.69 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q rise, 20 fF | ps | 774.6 | 1129.6 | 0.69 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 20 fF | ps | 661.6 | 857.0 | 0.77 | <= 1.10 x kit | meets |
| dfbbp_1 | setup, D rising | ps | 346 | 135 | 2.57 | <= kit + 10 % of kit | misses |
| dfbbp_1 | setup, D falling | ps | 433 | 390 | 1.11 | <= kit + 10 % of kit | misses |
| dfbbp_1 | hold, D rising | ps | -127 | -105 | - |  |  |
| dfbbp_1 | hold, D falling | ps | -341 | -179 | - |  |  |
| dfbbp_1 | RESET_B to Q (fall) | ps | 842.2 | 590.4 | 1.43 |  |  |
| dfbbp_1 | SET_B to Q (rise) | ps | 544.5 | 608.7 | 0.89 |  |  |
| dfbbp_1 | energy per cycle, D toggling | fJ | 100.26 | 89.84 | 1.12 |  |  |
| dfbbp_1 | energy per cycle, D still | fJ | 42.41 | 33.59 | 1.26 |  |  |
| dfbbp_1 | leakage, Q = 0 | pW | 36.8 | 35.7 | 1.03 |  |  |
| dfbbp_1 | leakage, Q = 1 | pW | 34.9 | 50.5 | 0.69 |  |  |
| dfbbp_1 | leakage, mean | pW | 35.8 | 43.1 | 0.83 | < kit | meets |
| dfbbp_1 | D capacitance | fF | 2.35 | 1.75 | 1.34 |  |  |
| dfbbp_1 | CLK capacitance | fF | 4.89 | 2.02 | 2.42 |  |  |

## Verdict against the aims

| cell | area | CLK-to-Q tt | CLK-to-Q ss | setup tt | setup ss | leakage tt | leakage ss |
|---|---|---|---|---|---|---|---|
| dfrtp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | misses (1 of 1) |
| dfrtp_2 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | misses (1 of 1) |
| dfstp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | meets |
| dfbbp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | meets |

Run time: 309.6 s for the make target (ngspice sessions, run at once: tt 265.2 s, ss 294.8 s); cells already built are not rebuilt.
