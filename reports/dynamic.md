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
| ilp_inv_1 | 132.8 | 122.8 | 194.4 | 24.50 | 46.14 | 1.602 | 0.890 |
| ilp_aoi21_1 | 132.5 | 122.7 | 256.1 | 34.00 | 46.17 | 1.593 | 0.885 |

| ss | evaluation ps | precharge ps | data ps | energy, DYN discharged fJ | energy, DYN held fJ | DYN min V | swing x VDD |
|---|---|---|---|---|---|---|---|
| dom_buf_1 | 209.1 | 159.0 | 197.5 | 42.19 | 0.01 | 1.552 | 0.970 |
| dom_ao21_1 | 286.2 | 176.8 | 270.9 | 46.89 | 0.01 | 1.529 | 0.956 |
| ilp_inv_1 | 190.5 | 163.8 | 291.7 | 19.98 | 37.16 | 1.453 | 0.908 |
| ilp_aoi21_1 | 190.2 | 163.6 | 413.0 | 27.96 | 37.18 | 1.449 | 0.906 |

## Two-phase clock generator taps

Written by `make gen-table` (pipeline/gen.tcl) from `pipeline/gen.v` (top `clkgen2ph`) on the cells' RC extractions joined by ideal wires.  Bench: CK an ideal 50 % clock at 1 GHz (1000.0 ps) with 20 ps edges, 50 fF on CLK1 and on CLK2; tt = 1.80 V 25 C, ss = 1.60 V 100 C; one ngspice session per corner, one tran per select setting.

Duty sweep `D<k>`: duty code D = k at the skew code S = 4 (the code nearest zero skew at both corners). Skew sweep `S<k>`: skew code S = k at the duty code D = 3.  duty: high time over the period (VDD/2 crossings); overlap: mean high time - T/2, ps; skew: CLK2 against CLK1 (mean of the rising and the falling edges, minus T/2), ps, > 0 when CLK2 is late.  `-`: no clock (a phase does not swing within 10 % of both rails).

Range (from the rows below): at tt duty 50.2-72.6 % (CLK1) in steps of about 32.1 ps, skew -118.3 to 105.7 ps in steps of about 32.0 ps; at ss duty 49.1-81.8 % (CLK1) in steps of about 46.5 ps, skew -161.9 to 114.8 ps in steps of about 39.5 ps.  The paper's windows (Domino 53-61 %, +/-25 ps; ILP 52-76 %, +/-56 ps at 4 GHz) scale with the stage delay.  Our gates' data delays (reports/dynamic.md: 150-280 ps at tt, 215-450 ps at ss into 5 fF) put Domino's overlap limit near 150-210 ps (65-71 %) at tt and 215-300 ps (72-80 %) at ss, within the duty codes; ILP's upper limit may lie beyond the top code (the codes then show ILP still passing there), and the skew codes span about +/-100 ps at tt, +/-130 ps at ss.  3 bits each keep the characterization within make test's time (pipeline/gen.tcl says why).

Independence (measured, from the rows below): at tt the duty sweep moves the skew by 3.6 ps over its 8 codes, the skew sweep moves CLK2's duty by 1.21 % and CLK1's by 0.45 %; at ss the duty sweep moves the skew by 5.2 ps over its 8 codes, the skew sweep moves CLK2's duty by 0.34 % and CLK1's by 0.28 %.

Time step: the runs take STEP 20 ps; `make gen-stepcheck` ran the end taps again at a tenth of it; largest differences:

    stepcheck tt: STEP 20 ps against 2 ps on D0 D7 S0 S7: duty1 0.56 %, duty2 0.80 %, overlap 2.6 ps, skew 3.6 ps
    stepcheck ss: STEP 20 ps against 2 ps on D0 D7 S0 S7: duty1 0.21 %, duty2 0.08 %, overlap 1.4 ps, skew 1.3 ps

`make test` (gen/taps) re-runs both corners and requires every tap within 1.0 % (duty) and 5.0 ps (overlap, skew) of this table, both duty cycles strictly increasing over the duty sweep, the skew strictly increasing over the skew sweep, and S = 4 the skew code nearest zero.

| tap | D | S | tt duty CLK1 % | tt duty CLK2 % | tt overlap ps | tt skew ps | ss duty CLK1 % | ss duty CLK2 % | ss overlap ps | ss skew ps |
|---|---|---|---|---|---|---|---|---|---|---|
| D0 | 0 | 4 | 50.24 | 48.69 | -5.3 | 8.4 | 49.11 | 48.18 | -13.6 | -5.3 |
| D1 | 1 | 4 | 52.96 | 52.13 | 25.5 | 12.0 | 53.46 | 52.72 | 30.9 | -4.3 |
| D2 | 2 | 4 | 56.35 | 54.81 | 55.8 | 8.5 | 57.75 | 56.75 | 72.5 | -5.3 |
| D3 | 3 | 4 | 59.80 | 58.45 | 91.3 | 9.5 | 62.07 | 61.38 | 117.2 | -3.6 |
| D4 | 4 | 4 | 63.02 | 61.48 | 122.5 | 8.5 | 66.38 | 65.42 | 159.0 | -4.5 |
| D5 | 5 | 4 | 65.94 | 64.80 | 153.7 | 10.6 | 70.68 | 69.89 | 202.8 | -3.4 |
| D6 | 6 | 4 | 69.30 | 67.81 | 185.6 | 8.9 | 75.74 | 74.59 | 251.7 | -3.3 |
| D7 | 7 | 4 | 72.62 | 71.30 | 219.6 | 9.9 | 81.76 | 80.58 | 311.7 | -0.1 |
| S0 | 3 | 0 | 59.79 | 57.52 | 86.5 | -118.3 | 62.04 | 61.06 | 115.5 | -161.9 |
| S1 | 3 | 1 | 59.84 | 58.73 | 92.9 | -87.2 | 62.11 | 61.10 | 116.0 | -123.1 |
| S2 | 3 | 2 | 59.84 | 57.74 | 87.9 | -54.1 | 62.12 | 61.11 | 116.2 | -83.4 |
| S3 | 3 | 3 | 59.85 | 58.57 | 92.1 | -25.0 | 62.10 | 61.24 | 116.7 | -44.8 |
| S4 | 3 | 4 | 59.80 | 58.45 | 91.3 | 9.5 | 62.07 | 61.38 | 117.2 | -3.6 |
| S5 | 3 | 5 | 59.69 | 57.63 | 86.6 | 42.0 | 62.03 | 61.28 | 116.6 | 34.5 |
| S6 | 3 | 6 | 59.49 | 58.57 | 90.3 | 71.2 | 61.94 | 61.35 | 116.4 | 75.1 |
| S7 | 3 | 7 | 59.40 | 58.32 | 88.6 | 105.7 | 61.84 | 61.40 | 116.2 | 114.8 |

## Maximum clock frequency of the chains at 50 % duty and above

From `make sweep` (pipeline/sweep.tcl, `build/pipeline/sweep_<corner>/result.tcl`, key `limit`): the highest
frequency at which the chain, RC-extracted, with its launch and capture (an ideal source and sampler), passes at zero
skew with one duty of 50-85 %; grid 0.4-3.2 GHz, then bisection to 50 MHz. reports/robustness.md has the windows.

| corner | Domino GHz | ILP GHz |
|---|---|---|
| tt | 2.59 | >= 3.20 (the grid's top) |
| ss | 1.65 | 2.76 |
