# Cells beside their sky130_fd_sc_hd namesakes

Written by `make report-cells` (char/compare.tcl, char/compare.mk); every figure below comes from that run.

- Ours: `build/cells/<cell>/` (LEF, Magic RC netlist from tcl/extract_rc.tcl). Kit: the cell read from
  `sky130_fd_sc_hd.gds` into Magic (char/compare_kit.tcl) and RC-extracted by the same command sequence
  (tcl/extract_rc.tcl with LIB=sky130_fd_sc_hd), under build/compare/kit/. The kit's Liberty tables are not used.
- Bench: ngspice, tt models (build/models/tt.spice), 1.80 V, 25 C; ours and the kit's cells in the
  same deck and session (three sessions at once: 5 fF; 4 copies, split in two). Input: ideal linear ramp of 0.10 ns **0-100 %**
  (0.08 ns 10-90 %); other inputs held at the first values that let the pin switch the output.
- Loads: 5 fF; or 4 RC-extracted copies of the same cell (ours load ours, the kit's load the kit's) on the
  same pin, each copy's output loaded with 1 fF.
- Delay: input 50 % to output 50 %; rise/fall name the **output** edge. Transition: output 10-90 %.
  Energy: VDD x charge drawn from the cell's own supply over the 1.2 ns after the input edge
  (a rising output includes charging the load; on a falling output it is only short-circuit charge less
  the charge the input edge couples back into VPWR, so it can be slightly negative); "mean" is half the
  cycle's energy, (rise + fall) / 2. Input capacitance: charge from the input source over
  each edge's period / VDD, mean of both edges, 5 fF bench (includes Miller charge).
- Aims (issue 2): delay at equal load no worse than the kit's (judged here on each load's worst arc: the
  larger of rise and fall over all input pins); area no more than 1.5 x the kit's (our row is 1.5 x taller).

## Area (LEF SIZE)

| cell | ours W x H (um) | ours um2 | kit W x H (um) | kit um2 | ratio | aim <= 1.5 |
|---|---|---:|---|---:|---:|---|
| inv_1 | 1.380 x 4.080 | 5.630 | 1.380 x 2.720 | 3.754 | 1.500 | meets |
| inv_2 | 1.840 x 4.080 | 7.507 | 1.380 x 2.720 | 3.754 | 2.000 | misses |
| inv_4 | 2.760 x 4.080 | 11.261 | 2.300 x 2.720 | 6.256 | 1.800 | misses |
| buf_2 | 2.300 x 4.080 | 9.384 | 1.840 x 2.720 | 5.005 | 1.875 | misses |
| buf_8 | 5.980 x 4.080 | 24.398 | 5.520 x 2.720 | 15.014 | 1.625 | misses |
| clkbuf_4 | 3.220 x 4.080 | 13.138 | 2.760 x 2.720 | 7.507 | 1.750 | misses |
| nand2_1 | 1.840 x 4.080 | 7.507 | 1.380 x 2.720 | 3.754 | 2.000 | misses |
| nor2_1 | 1.840 x 4.080 | 7.507 | 1.380 x 2.720 | 3.754 | 2.000 | misses |
| conb_1 | 1.840 x 4.080 | 7.507 | 1.380 x 2.720 | 3.754 | 2.000 | misses |
| tap_1 | 0.460 x 4.080 | 1.877 | 0.460 x 2.720 | 1.251 | 1.500 | meets |
| fill_1 | 0.460 x 4.080 | 1.877 | 0.460 x 2.720 | 1.251 | 1.500 | meets |
| fill_2 | 0.920 x 4.080 | 3.754 | 0.920 x 2.720 | 2.502 | 1.500 | meets |
| decap_4 | 1.840 x 4.080 | 7.507 | 1.840 x 2.720 | 5.005 | 1.500 | meets |
| dom_buf_1 | 2.760 x 4.080 | 11.261 | - | - | - | no kit namesake |
| dom_ao21_1 | 3.220 x 4.080 | 13.138 | - | - | - | no kit namesake |
| ilp_inv_1 | 4.140 x 4.080 | 16.891 | - | - | - | no kit namesake |
| ilp_aoi21_1 | 4.600 x 4.080 | 18.768 | - | - | - | no kit namesake |
| dlyinv_1 | 2.760 x 4.080 | 11.261 | - | - | - | no kit namesake |
| dfrtp_1 | 11.040 x 4.080 | 45.043 | 9.200 x 2.720 | 25.024 | 1.800 | misses |
| dfrtp_2 | 11.500 x 4.080 | 46.920 | 9.660 x 2.720 | 26.275 | 1.786 | misses |
| dfstp_1 | 10.580 x 4.080 | 43.166 | 9.660 x 2.720 | 26.275 | 1.643 | misses |
| dfbbp_1 | 13.340 x 4.080 | 54.427 | 11.960 x 2.720 | 32.531 | 1.673 | misses |

## Input capacitance (fF)

| cell | pin | ours | kit | ours/kit |
|---|---|---:|---:|---:|
| inv_1 | A | 2.63 | 2.43 | 1.09 |
| inv_2 | A | 5.07 | 4.71 | 1.08 |
| inv_4 | A | 9.97 | 9.61 | 1.04 |
| buf_2 | A | 2.84 | 1.92 | 1.48 |
| buf_8 | A | 7.74 | 7.34 | 1.05 |
| clkbuf_4 | A | 2.57 | 2.31 | 1.11 |
| nand2_1 | A | 2.55 | 2.48 | 1.03 |
| nand2_1 | B | 2.71 | 2.41 | 1.12 |
| nor2_1 | A | 2.57 | 2.44 | 1.05 |
| nor2_1 | B | 2.71 | 2.50 | 1.08 |

## Into 5 fF

ours / kit. Delay and transition in ps, energy in fJ per output transition.

| cell | pin | delay rise | delay fall | trans rise | trans fall | energy rise | energy fall | energy mean | worst delay ours / kit | aim |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | 68.8 / 85.2 | 50.4 / 49.5 | 94.3 / 109.6 | 52.1 / 51.1 | 23.50 / 22.90 | -1.14 / -0.67 | 11.18 / 11.11 | 68.8 / 85.2 (0.81) | meets |
| inv_2 | A | 51.4 / 62.4 | 38.3 / 37.3 | 59.8 / 65.6 | 36.9 / 36.2 | 28.68 / 27.71 | -3.88 / -2.91 | 12.40 / 12.40 | 51.4 / 62.4 (0.82) | meets |
| inv_4 | A | 44.8 / 53.8 | 33.9 / 31.2 | 48.2 / 50.8 | 31.1 / 31.3 | 40.79 / 39.54 | -8.05 / -6.42 | 16.37 / 16.56 | 44.8 / 53.8 (0.83) | meets |
| buf_2 | A | 90.1 / 113.4 | 105.1 / 148.6 | 57.0 / 70.6 | 42.6 / 53.3 | 27.61 / 27.48 | 20.18 / 17.33 | 23.90 / 22.41 | 105.1 / 148.6 (0.71) | meets |
| buf_8 | A | 87.6 / 90.9 | 108.2 / 124.4 | 41.1 / 44.5 | 36.7 / 40.2 | 59.86 / 58.41 | 68.04 / 66.12 | 63.95 / 62.27 | 108.2 / 124.4 (0.87) | meets |
| clkbuf_4 | A | 118.2 / 129.2 | 132.7 / 156.2 | 55.1 / 62.1 | 49.5 / 54.3 | 37.68 / 36.73 | 27.46 / 26.08 | 32.57 / 31.40 | 132.7 / 156.2 (0.85) | meets |
| nand2_1 | A | 78.3 / 89.2 | 70.2 / 66.4 | 105.6 / 114.8 | 81.9 / 83.2 | 26.62 / 23.75 | -0.41 / -0.06 | 13.11 / 11.84 | 78.3 / 98.7 (0.79) | meets |
| nand2_1 | B | 70.9 / 98.7 | 66.9 / 69.6 | 97.0 / 125.9 | 83.3 / 81.7 | 24.13 / 26.35 | -0.70 / 0.03 | 11.72 / 13.19 | | |
| nor2_1 | A | 124.9 / 157.3 | 56.7 / 55.3 | 188.2 / 228.1 | 60.2 / 58.3 | 26.46 / 26.13 | 0.98 / 0.75 | 13.72 / 13.44 | 124.9 / 157.3 (0.79) | meets |
| nor2_1 | B | 111.6 / 143.2 | 52.2 / 51.5 | 188.0 / 227.8 | 53.8 / 52.9 | 24.46 / 24.03 | -0.63 / -0.29 | 11.91 / 11.87 | | |

## Into 4 copies of itself

ours / kit. Delay and transition in ps, energy in fJ per output transition.

| cell | pin | delay rise | delay fall | trans rise | trans fall | energy rise | energy fall | energy mean | worst delay ours / kit | aim |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | 95.9 / 116.8 | 64.2 / 58.5 | 173.2 / 190.7 | 86.1 / 76.6 | 41.52 / 38.23 | -0.99 / -0.56 | 20.26 / 18.83 | 95.9 / 116.8 (0.82) | meets |
| inv_2 | A | 91.8 / 112.3 | 61.3 / 56.0 | 165.9 / 180.9 | 91.0 / 78.3 | 78.51 / 72.99 | -3.32 / -2.42 | 37.59 / 35.29 | 91.8 / 112.3 (0.82) | meets |
| inv_4 | A | 93.2 / 120.1 | 62.2 / 58.9 | 172.4 / 198.2 | 96.6 / 99.2 | 154.82 / 149.46 | -6.50 / -4.81 | 74.16 / 72.32 | 93.2 / 120.1 (0.78) | meets |
| buf_2 | A | 104.3 / 119.8 | 115.6 / 151.4 | 108.7 / 93.9 | 61.3 / 59.6 | 48.34 / 36.27 | 20.41 / 17.39 | 34.37 / 26.83 | 115.6 / 151.4 (0.76) | meets |
| buf_8 | A | 109.3 / 117.5 | 126.2 / 141.4 | 92.0 / 103.8 | 62.7 / 61.9 | 145.68 / 139.56 | 69.62 / 68.01 | 107.65 / 103.79 | 126.2 / 141.4 (0.89) | meets |
| clkbuf_4 | A | 127.1 / 138.4 | 140.4 / 160.8 | 70.2 / 77.4 | 62.2 / 63.0 | 55.10 / 50.64 | 27.71 / 26.23 | 41.41 / 38.43 | 140.4 / 160.8 (0.87) | meets |
| nand2_1 | A | 104.9 / 120.3 | 93.3 / 81.9 | 182.0 / 206.7 | 141.3 / 145.7 | 43.34 / 39.92 | -0.31 / 0.02 | 21.51 / 19.97 | 104.9 / 130.8 (0.80) | meets |
| nand2_1 | B | 99.0 / 130.8 | 91.6 / 85.8 | 186.2 / 209.2 | 160.4 / 129.8 | 43.23 / 41.35 | -0.57 / 0.09 | 21.33 / 20.72 | | |
| nor2_1 | A | 180.7 / 225.7 | 70.3 / 65.3 | 331.6 / 383.1 | 89.2 / 82.6 | 43.66 / 41.67 | 1.03 / 0.78 | 22.34 / 21.23 | 180.7 / 225.7 (0.80) | meets |
| nor2_1 | B | 172.9 / 213.5 | 66.2 / 60.8 | 347.9 / 393.1 | 81.1 / 71.9 | 43.51 / 40.36 | -0.48 / -0.17 | 21.51 / 20.09 | | |

## Verdict against the aims

| cell | area <= 1.5 x kit | delay into 5 fF | delay into 4 copies |
|---|---|---|---|
| inv_1 | meets | meets | meets |
| inv_2 | misses | meets | meets |
| inv_4 | misses | meets | meets |
| buf_2 | misses | meets | meets |
| buf_8 | misses | meets | meets |
| clkbuf_4 | misses | meets | meets |
| nand2_1 | misses | meets | meets |
| nor2_1 | misses | meets | meets |
| conb_1 | misses | area only | area only |
| tap_1 | meets | area only | area only |
| fill_1 | meets | area only | area only |
| fill_2 | meets | area only | area only |
| decap_4 | meets | area only | area only |
| dom_buf_1 | no kit namesake | area only | area only |
| dom_ao21_1 | no kit namesake | area only | area only |
| ilp_inv_1 | no kit namesake | area only | area only |
| ilp_aoi21_1 | no kit namesake | area only | area only |
| dlyinv_1 | no kit namesake | area only | area only |
| dfrtp_1 | misses | area only | area only |
| dfrtp_2 | misses | area only | area only |
| dfstp_1 | misses | area only | area only |
| dfbbp_1 | misses | area only | area only |

Run time: 18.2 s for the make target (9.7 s of it in the parallel ngspice sessions); cells already built are not rebuilt.
