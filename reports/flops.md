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
  transient to 1 ms with Gear integration (every node settles to its DC state; floating stack nodes take
  microseconds), gmin 1e-15 S (at the default 1e-12 S the gmin currents, about 20 pA a cell, swamp
  the device leakage; 1e-17 S changes the result by under 0.5 %); n/a unless the samples at 0.5 and
  1 ms agree within 2 % and Q is at its rail.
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
| dfrtp_1 | CLK-to-Q rise, 5 fF | ps | 408.1 | 384.0 | 1.06 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 5 fF | ps | 418.0 | 429.5 | 0.97 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q rise, 20 fF | ps | 533.4 | 508.8 | 1.05 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 20 fF | ps | 483.6 | 501.5 | 0.96 | <= 1.10 x kit | meets |
| dfrtp_1 | setup, D rising | ps | 341 | 86 | 3.95 | <= kit + 10 % of kit | misses |
| dfrtp_1 | setup, D falling | ps | 204 | 124 | 1.64 | <= kit + 10 % of kit | misses |
| dfrtp_1 | hold, D rising | ps | -199 | -45 | - |  |  |
| dfrtp_1 | hold, D falling | ps | -161 | -35 | - |  |  |
| dfrtp_1 | RESET_B to Q (fall) | ps | 176.4 | 228.9 | 0.77 |  |  |
| dfrtp_1 | energy per cycle, D toggling | fJ | 110.38 | 87.59 | 1.26 |  |  |
| dfrtp_1 | energy per cycle, D still | fJ | 52.74 | 42.26 | 1.25 |  |  |
| dfrtp_1 | leakage, Q = 0 | pW | 12.7 | 16.3 | 0.78 |  |  |
| dfrtp_1 | leakage, Q = 1 | pW | 20.5 | 19.3 | 1.07 |  |  |
| dfrtp_1 | leakage, mean | pW | 16.6 | 17.8 | 0.93 | < kit | meets |
| dfrtp_1 | D capacitance | fF | 2.00 | 2.16 | 0.92 |  |  |
| dfrtp_1 | CLK capacitance | fF | 2.75 | 2.07 | 1.33 |  |  |
| dfrtp_2 | CLK-to-Q rise, 5 fF | ps | 410.6 | 388.0 | 1.06 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 5 fF | ps | 429.3 | 457.2 | 0.94 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q rise, 20 fF | ps | 484.5 | 458.6 | 1.06 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 20 fF | ps | 474.9 | 510.1 | 0.93 | <= 1.10 x kit | meets |
| dfrtp_2 | setup, D rising | ps | 341 | 86 | 3.95 | <= kit + 10 % of kit | misses |
| dfrtp_2 | setup, D falling | ps | 204 | 123 | 1.66 | <= kit + 10 % of kit | misses |
| dfrtp_2 | hold, D rising | ps | -199 | -47 | - |  |  |
| dfrtp_2 | hold, D falling | ps | -160 | -35 | - |  |  |
| dfrtp_2 | RESET_B to Q (fall) | ps | 186.8 | 254.6 | 0.73 |  |  |
| dfrtp_2 | energy per cycle, D toggling | fJ | 115.32 | 92.47 | 1.25 |  |  |
| dfrtp_2 | energy per cycle, D still | fJ | 52.82 | 42.25 | 1.25 |  |  |
| dfrtp_2 | leakage, Q = 0 | pW | 15.4 | 19.0 | 0.81 |  |  |
| dfrtp_2 | leakage, Q = 1 | pW | 20.7 | 19.5 | 1.06 |  |  |
| dfrtp_2 | leakage, mean | pW | 18.0 | 19.2 | 0.94 | < kit | meets |
| dfrtp_2 | D capacitance | fF | 2.00 | 2.16 | 0.92 |  |  |
| dfrtp_2 | CLK capacitance | fF | 2.75 | 2.07 | 1.33 |  |  |
| dfstp_1 | CLK-to-Q rise, 5 fF | ps | 364.3 | 543.6 | 0.67 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 5 fF | ps | 319.1 | 414.8 | 0.77 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q rise, 20 fF | ps | 495.9 | 665.7 | 0.75 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 20 fF | ps | 411.8 | 474.3 | 0.87 | <= 1.10 x kit | meets |
| dfstp_1 | setup, D rising | ps | 102 | 60 | 1.71 | <= kit + 10 % of kit | misses |
| dfstp_1 | setup, D falling | ps | 316 | 82 | 3.86 | <= kit + 10 % of kit | misses |
| dfstp_1 | hold, D rising | ps | -51 | -44 | - |  |  |
| dfstp_1 | hold, D falling | ps | -160 | -10 | - |  |  |
| dfstp_1 | SET_B to Q (rise) | ps | 309.9 | 344.9 | 0.90 |  |  |
| dfstp_1 | energy per cycle, D toggling | fJ | 104.22 | 93.11 | 1.12 |  |  |
| dfstp_1 | energy per cycle, D still | fJ | 53.07 | 41.21 | 1.29 |  |  |
| dfstp_1 | leakage, Q = 0 | pW | 19.0 | 22.1 | 0.86 |  |  |
| dfstp_1 | leakage, Q = 1 | pW | 10.1 | 14.9 | 0.68 |  |  |
| dfstp_1 | leakage, mean | pW | 14.6 | 18.5 | 0.79 | < kit | meets |
| dfstp_1 | D capacitance | fF | 2.11 | 2.49 | 0.85 |  |  |
| dfstp_1 | CLK capacitance | fF | 2.75 | 2.04 | 1.35 |  |  |
| dfbbp_1 | CLK-to-Q rise, 5 fF | ps | 399.1 | 599.3 | 0.67 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 5 fF | ps | 347.5 | 474.9 | 0.73 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q rise, 20 fF | ps | 528.2 | 721.4 | 0.73 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 20 fF | ps | 434.7 | 533.8 | 0.81 | <= 1.10 x kit | meets |
| dfbbp_1 | setup, D rising | ps | 308 | 73 | 4.20 | <= kit + 10 % of kit | misses |
| dfbbp_1 | setup, D falling | ps | 334 | 218 | 1.53 | <= kit + 10 % of kit | misses |
| dfbbp_1 | hold, D rising | ps | -78 | -56 | - |  |  |
| dfbbp_1 | hold, D falling | ps | -158 | -107 | - |  |  |
| dfbbp_1 | RESET_B to Q (fall) | ps | 539.2 | 387.9 | 1.39 |  |  |
| dfbbp_1 | SET_B to Q (rise) | ps | 350.4 | 377.4 | 0.93 |  |  |
| dfbbp_1 | energy per cycle, D toggling | fJ | 126.38 | 112.88 | 1.12 |  |  |
| dfbbp_1 | energy per cycle, D still | fJ | 56.17 | 41.88 | 1.34 |  |  |
| dfbbp_1 | leakage, Q = 0 | pW | 21.8 | 21.7 | 1.01 |  |  |
| dfbbp_1 | leakage, Q = 1 | pW | 15.5 | 23.8 | 0.65 |  |  |
| dfbbp_1 | leakage, mean | pW | 18.7 | 22.7 | 0.82 | < kit | meets |
| dfbbp_1 | D capacitance | fF | 2.12 | 1.81 | 1.17 |  |  |
| dfbbp_1 | CLK capacitance | fF | 2.75 | 2.06 | 1.33 |  |  |

## ss (1.60 V, 100 C)

| cell | quantity | unit | ours | kit | ours / kit | aim | verdict |
|---|---|---|---:|---:|---:|---|---|
| dfrtp_1 | CLK-to-Q rise, 5 fF | ps | 648.9 | 632.2 | 1.03 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 5 fF | ps | 646.3 | 711.5 | 0.91 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q rise, 20 fF | ps | 823.8 | 806.0 | 1.02 | <= 1.10 x kit | meets |
| dfrtp_1 | CLK-to-Q fall, 20 fF | ps | 742.2 | 820.1 | 0.90 | <= 1.10 x kit | meets |
| dfrtp_1 | setup, D rising | ps | 608 | 162 | 3.74 | <= kit + 10 % of kit | misses |
| dfrtp_1 | setup, D falling | ps | 368 | 218 | 1.68 | <= kit + 10 % of kit | misses |
| dfrtp_1 | hold, D rising | ps | -352 | -88 | - |  |  |
| dfrtp_1 | hold, D falling | ps | -271 | -47 | - |  |  |
| dfrtp_1 | RESET_B to Q (fall) | ps | 252.0 | 356.2 | 0.71 |  |  |
| dfrtp_1 | energy per cycle, D toggling | fJ | 88.41 | 69.69 | 1.27 |  |  |
| dfrtp_1 | energy per cycle, D still | fJ | 42.43 | 33.83 | 1.25 |  |  |
| dfrtp_1 | leakage, Q = 0 | pW | 26.6 | 20.8 | 1.28 |  |  |
| dfrtp_1 | leakage, Q = 1 | pW | 31.9 | 28.7 | 1.11 |  |  |
| dfrtp_1 | leakage, mean | pW | 29.3 | 24.7 | 1.18 | < kit | misses |
| dfrtp_1 | D capacitance | fF | 1.94 | 2.10 | 0.92 |  |  |
| dfrtp_1 | CLK capacitance | fF | 2.70 | 2.03 | 1.33 |  |  |
| dfrtp_2 | CLK-to-Q rise, 5 fF | ps | 659.9 | 645.9 | 1.02 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 5 fF | ps | 663.9 | 759.0 | 0.87 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q rise, 20 fF | ps | 766.1 | 748.4 | 1.02 | <= 1.10 x kit | meets |
| dfrtp_2 | CLK-to-Q fall, 20 fF | ps | 729.7 | 839.5 | 0.87 | <= 1.10 x kit | meets |
| dfrtp_2 | setup, D rising | ps | 608 | 162 | 3.74 | <= kit + 10 % of kit | misses |
| dfrtp_2 | setup, D falling | ps | 366 | 217 | 1.69 | <= kit + 10 % of kit | misses |
| dfrtp_2 | hold, D rising | ps | -352 | -88 | - |  |  |
| dfrtp_2 | hold, D falling | ps | -271 | -48 | - |  |  |
| dfrtp_2 | RESET_B to Q (fall) | ps | 267.9 | 401.6 | 0.67 |  |  |
| dfrtp_2 | energy per cycle, D toggling | fJ | 92.28 | 73.42 | 1.26 |  |  |
| dfrtp_2 | energy per cycle, D still | fJ | 42.43 | 33.82 | 1.25 |  |  |
| dfrtp_2 | leakage, Q = 0 | pW | 25.9 | 20.2 | 1.29 |  |  |
| dfrtp_2 | leakage, Q = 1 | pW | 35.8 | 32.6 | 1.10 |  |  |
| dfrtp_2 | leakage, mean | pW | 30.9 | 26.4 | 1.17 | < kit | misses |
| dfrtp_2 | D capacitance | fF | 1.94 | 2.10 | 0.92 |  |  |
| dfrtp_2 | CLK capacitance | fF | 2.70 | 2.03 | 1.33 |  |  |
| dfstp_1 | CLK-to-Q rise, 5 fF | ps | 568.8 | 933.0 | 0.61 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 5 fF | ps | 488.2 | 664.7 | 0.73 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q rise, 20 fF | ps | 755.7 | 1101.5 | 0.69 | <= 1.10 x kit | meets |
| dfstp_1 | CLK-to-Q fall, 20 fF | ps | 623.2 | 752.7 | 0.83 | <= 1.10 x kit | meets |
| dfstp_1 | setup, D rising | ps | 204 | 121 | 1.68 | <= kit + 10 % of kit | misses |
| dfstp_1 | setup, D falling | ps | 565 | 146 | 3.86 | <= kit + 10 % of kit | misses |
| dfstp_1 | hold, D rising | ps | -94 | -78 | - |  |  |
| dfstp_1 | hold, D falling | ps | -283 | -1 | - |  |  |
| dfstp_1 | SET_B to Q (rise) | ps | 489.5 | 550.2 | 0.89 |  |  |
| dfstp_1 | energy per cycle, D toggling | fJ | 83.51 | 74.23 | 1.13 |  |  |
| dfstp_1 | energy per cycle, D still | fJ | 42.78 | 33.09 | 1.29 |  |  |
| dfstp_1 | leakage, Q = 0 | pW | 26.3 | 31.8 | 0.83 |  |  |
| dfstp_1 | leakage, Q = 1 | pW | 27.7 | 27.5 | 1.01 |  |  |
| dfstp_1 | leakage, mean | pW | 27.0 | 29.7 | 0.91 | < kit | meets |
| dfstp_1 | D capacitance | fF | 2.04 | 2.43 | 0.84 |  |  |
| dfstp_1 | CLK capacitance | fF | 2.70 | 1.99 | 1.35 |  |  |
| dfbbp_1 | CLK-to-Q rise, 5 fF | ps | 627.0 | 964.2 | 0.65 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 5 fF | ps | 528.7 | 770.6 | 0.69 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q rise, 20 fF | ps | 808.4 | 1130.9 | 0.71 | <= 1.10 x kit | meets |
| dfbbp_1 | CLK-to-Q fall, 20 fF | ps | 655.5 | 857.9 | 0.76 | <= 1.10 x kit | meets |
| dfbbp_1 | setup, D rising | ps | 583 | 135 | 4.33 | <= kit + 10 % of kit | misses |
| dfbbp_1 | setup, D falling | ps | 598 | 388 | 1.54 | <= kit + 10 % of kit | misses |
| dfbbp_1 | hold, D rising | ps | -127 | -105 | - |  |  |
| dfbbp_1 | hold, D falling | ps | -229 | -177 | - |  |  |
| dfbbp_1 | RESET_B to Q (fall) | ps | 835.0 | 590.2 | 1.41 |  |  |
| dfbbp_1 | SET_B to Q (rise) | ps | 548.4 | 610.9 | 0.90 |  |  |
| dfbbp_1 | energy per cycle, D toggling | fJ | 101.22 | 89.84 | 1.13 |  |  |
| dfbbp_1 | energy per cycle, D still | fJ | 45.30 | 33.54 | 1.35 |  |  |
| dfbbp_1 | leakage, Q = 0 | pW | 36.5 | 35.7 | 1.02 |  |  |
| dfbbp_1 | leakage, Q = 1 | pW | 34.4 | 50.5 | 0.68 |  |  |
| dfbbp_1 | leakage, mean | pW | 35.5 | 43.1 | 0.82 | < kit | meets |
| dfbbp_1 | D capacitance | fF | 2.08 | 1.75 | 1.19 |  |  |
| dfbbp_1 | CLK capacitance | fF | 2.70 | 2.02 | 1.34 |  |  |

## Verdict against the aims

| cell | area | CLK-to-Q tt | CLK-to-Q ss | setup tt | setup ss | leakage tt | leakage ss |
|---|---|---|---|---|---|---|---|
| dfrtp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | misses (1 of 1) |
| dfrtp_2 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | misses (1 of 1) |
| dfstp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | meets |
| dfbbp_1 | misses | meets | meets | misses (2 of 2) | misses (2 of 2) | meets | meets |

Run time: 610.3 s for the make target (ngspice sessions, run at once: tt 605.2 s, ss 580.5 s); cells already built are not rebuilt.
