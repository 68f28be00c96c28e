# Dynamic gates and the two-phase clock generator

Written by `make report-dynamic` (char/dyn_report.tcl) from measured runs: ngspice on each gate's Magic RC extraction (tt = 1.80 V 25 C, ss = 1.60 V 100 C), the swing bench char/dyn.tcl and the generator's tap characterization (pipeline/gen.tcl).

## Gates

Bench (char/dyn_report.tcl): clock period 4 ns (precharge then evaluation), 100 ps ramps, 5 fF on the output; the data input switches the pull-down through its series path (the `on` vector).  Evaluation: CLK rise to the output's change (Domino X rises with DYN discharging; ILP Y rises with DYN held high, the NAND's path).  Precharge: CLK fall to the output's fall.  Data: a data input rising 300 ps into the evaluation to the output's change (Domino X rises, ILP Y falls).  Energy per cycle: VPWR charge x VDD over one whole cycle, repeated steadily, with DYN discharged every cycle and with DYN held (input drivers not included).  Swing: the lowest DYN where it must stay high over every ordered pair of input vectors, early and late inputs (char/dyn.tcl, limit 0.80 x VDD).

| cell | area um2 | keeper W/L um (gate) | on vector |
|---|---|---|---|
| dom_buf_1 | 11.26 | 0.42 / 0.45 (X) | A=1 |
| dom_ao21_1 | 13.14 | 0.42 / 0.45 (X) | A1=1 A2=1 B1=0 |
| ilp_inv_1 | 16.89 | 0.42 / 0.15 (NA) | A=1 |
| ilp_aoi21_1 | 18.77 | 0.42 / 0.15 (NA) | A1=1 A2=1 B1=0 |

| tt | evaluation ps | precharge ps | data ps | energy, DYN discharged fJ | energy, DYN held fJ | DYN min V | swing x VDD |
|---|---|---|---|---|---|---|---|
| dom_buf_1 | 144.2 | 118.4 | 138.5 | 52.05 | 0.00 | 1.753 | 0.974 |
| dom_ao21_1 | 187.4 | 132.3 | 181.5 | 57.75 | 0.00 | 1.728 | 0.960 |
| ilp_inv_1 | 133.3 | 122.8 | 194.2 | 24.45 | 46.15 | 1.604 | 0.891 |
| ilp_aoi21_1 | 133.2 | 122.7 | 255.9 | 33.93 | 46.18 | 1.594 | 0.886 |

| ss | evaluation ps | precharge ps | data ps | energy, DYN discharged fJ | energy, DYN held fJ | DYN min V | swing x VDD |
|---|---|---|---|---|---|---|---|
| dom_buf_1 | 209.1 | 159.0 | 197.5 | 42.19 | 0.01 | 1.552 | 0.970 |
| dom_ao21_1 | 286.2 | 176.8 | 270.9 | 46.89 | 0.01 | 1.529 | 0.956 |
| ilp_inv_1 | 191.1 | 163.8 | 291.4 | 19.95 | 37.16 | 1.454 | 0.909 |
| ilp_aoi21_1 | 191.0 | 163.6 | 412.7 | 27.92 | 37.19 | 1.450 | 0.906 |

## Two-phase clock generator taps

Written by `make gen-table` (pipeline/gen.tcl) from `pipeline/gen.v` (top `clkgen2ph`) on the cells' RC extractions joined by ideal wires.  Bench: CK an ideal 50 % clock at 1 GHz (1000.0 ps) with 20 ps edges, 50 fF on CLK1 and on CLK2; tt = 1.80 V 25 C, ss = 1.60 V 100 C; one ngspice session per corner, one tran per select setting.

Duty sweep `D<k>`: duty code D = k at the skew code S = 4 (the code nearest zero skew at both corners). Skew sweep `S<k>`: skew code S = k at the duty code D = 3.  duty: high time over the period (VDD/2 crossings); overlap: mean high time - T/2, ps; skew: CLK2 against CLK1 (mean of the rising and the falling edges, minus T/2), ps, > 0 when CLK2 is late.  `-`: no clock (a phase does not swing within 10 % of both rails).

Range (from the rows below): at tt duty 49.4-71.1 % (CLK1) in steps of about 31.0 ps, skew -122.7 to 90.7 ps in steps of about 30.5 ps; at ss duty 47.6-79.4 % (CLK1) in steps of about 45.7 ps, skew -167.1 to 99.1 ps in steps of about 38.0 ps.  The paper's windows (Domino 53-61 %, +/-25 ps; ILP 52-76 %, +/-56 ps at 4 GHz) scale with the stage delay.  Our gates' data delays (reports/dynamic.md: 150-280 ps at tt, 215-450 ps at ss into 5 fF) put Domino's overlap limit near 150-210 ps (65-71 %) at tt and 215-300 ps (72-80 %) at ss, within the duty codes; ILP's upper limit may lie beyond the top code (the codes then show ILP still passing there), and the skew codes span about +/-100 ps at tt, +/-130 ps at ss.  3 bits each keep the characterization within make test's time (pipeline/gen.tcl says why).

Independence (measured, from the rows below): at tt the duty sweep moves the skew by 1.9 ps over its 8 codes, the skew sweep moves CLK2's duty by 0.54 % and CLK1's by 0.31 %; at ss the duty sweep moves the skew by 6.3 ps over its 8 codes, the skew sweep moves CLK2's duty by 0.54 % and CLK1's by 0.34 %.

Time step: the runs take STEP 20 ps; `make gen-stepcheck` ran the end taps again at a tenth of it; largest differences:

    stepcheck tt: STEP 20 ps against 2 ps on D0 D7 S0 S7: duty1 0.17 %, duty2 0.34 %, overlap 2.6 ps, skew 1.8 ps
    stepcheck ss: STEP 20 ps against 2 ps on D0 D7 S0 S7: duty1 0.18 %, duty2 0.18 %, overlap 1.4 ps, skew 1.0 ps

`make test` (gen/taps) re-runs both corners and requires every tap within 1.0 % (duty) and 5.0 ps (overlap, skew) of this table, both duty cycles strictly increasing over the duty sweep, the skew strictly increasing over the skew sweep, and S = 4 the skew code nearest zero.

| tap | D | S | tt duty CLK1 % | tt duty CLK2 % | tt overlap ps | tt skew ps | ss duty CLK1 % | ss duty CLK2 % | ss overlap ps | ss skew ps |
|---|---|---|---|---|---|---|---|---|---|---|
| D0 | 0 | 4 | 49.42 | 48.10 | -12.4 | -1.1 | 47.64 | 45.98 | -31.9 | -17.1 |
| D1 | 1 | 4 | 52.39 | 51.15 | 17.7 | -0.6 | 52.36 | 51.37 | 18.6 | -14.0 |
| D2 | 2 | 4 | 55.43 | 54.04 | 47.4 | -1.3 | 56.71 | 55.56 | 61.3 | -15.0 |
| D3 | 3 | 4 | 58.51 | 57.31 | 79.1 | -0.3 | 61.05 | 60.11 | 105.8 | -13.8 |
| D4 | 4 | 4 | 61.87 | 60.37 | 111.2 | -1.8 | 65.27 | 64.16 | 147.2 | -14.3 |
| D5 | 5 | 4 | 64.73 | 63.62 | 141.7 | 0.1 | 69.53 | 68.59 | 190.6 | -13.3 |
| D6 | 6 | 4 | 67.99 | 66.51 | 172.5 | -1.8 | 74.18 | 72.93 | 235.6 | -13.3 |
| D7 | 7 | 4 | 71.06 | 69.82 | 204.4 | -0.5 | 79.36 | 78.22 | 287.9 | -10.8 |
| S0 | 3 | 0 | 58.57 | 57.37 | 79.7 | -122.7 | 61.09 | 60.03 | 105.6 | -167.1 |
| S1 | 3 | 1 | 58.60 | 57.20 | 79.0 | -93.0 | 61.13 | 59.70 | 104.2 | -129.2 |
| S2 | 3 | 2 | 58.59 | 57.62 | 81.0 | -61.9 | 61.16 | 59.71 | 104.4 | -90.3 |
| S3 | 3 | 3 | 58.56 | 57.40 | 79.8 | -31.6 | 61.15 | 60.13 | 106.4 | -53.2 |
| S4 | 3 | 4 | 58.51 | 57.31 | 79.1 | -0.3 | 61.05 | 60.11 | 105.8 | -13.8 |
| S5 | 3 | 5 | 58.46 | 57.74 | 81.0 | 30.1 | 60.98 | 60.08 | 105.3 | 23.3 |
| S6 | 3 | 6 | 58.36 | 57.48 | 79.2 | 60.2 | 60.90 | 60.10 | 105.0 | 60.5 |
| S7 | 3 | 7 | 58.29 | 57.48 | 78.9 | 90.7 | 60.82 | 60.24 | 105.3 | 99.1 |

## Maximum clock frequency of the chains at 50 % duty and above

PLACEHOLDER until the sweep harness (pipeline/sweep.tcl, another branch) lands: this section reads `fmax {dom HZ ilp HZ}` from `build/pipeline/sweep_<corner>/result.tcl` when that file holds it.

Not measured yet (no sweep result with `fmax`).
