# Liberty views: re-simulation and comparison with the kit

Written by `char/lib_report.tcl` from `sky130_lp_sc_12t__tt_025C_1v80.lib` and the re-simulation check (`char/lib_check.tcl`).

## Re-simulated arc per cell (fresh bench, same RC netlist; limit 10 %)

| cell | corner | arc | result | worst error |
|---|---|---|---|---|
| inv_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | +0.0 % |
| inv_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.0 % |
| inv_2 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -1.3 % |
| inv_2 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -0.1 % |
| inv_4 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -2.4 % |
| inv_4 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -0.5 % |
| buf_2 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -0.7 % |
| buf_2 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -0.5 % |
| buf_8 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.1 % |
| buf_8 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.1 % |
| clkbuf_4 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -0.8 % |
| clkbuf_4 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -0.8 % |
| nand2_1 | tt | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | +0.0 % |
| nand2_1 | ss | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.1 % |
| nor2_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -1.1 % |
| nor2_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -1.3 % |
| conb_1 | tt | - | PASS | - |
| conb_1 | ss | - | PASS | - |
| tap_1 | tt | - | PASS | - |
| tap_1 | ss | - | PASS | - |
| fill_1 | tt | - | PASS | - |
| fill_1 | ss | - | PASS | - |
| fill_2 | tt | - | PASS | - |
| fill_2 | ss | - | PASS | - |
| decap_4 | tt | - | PASS | - |
| decap_4 | ss | - | PASS | - |
| dom_buf_1 | tt | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.1 % |
| dom_buf_1 | ss | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.1 % |
| dom_ao21_1 | tt | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.2 % |
| dom_ao21_1 | ss | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.4 % |
| ilp_inv_1 | tt | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.4 % |
| ilp_inv_1 | ss | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.4 % |
| ilp_aoi21_1 | tt | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.2 % |
| ilp_aoi21_1 | ss | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.2 % |
| dfrtp_1 | tt | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -1.3 % |
| dfrtp_1 | ss | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -1.2 % |
| dfrtp_2 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.4 % |
| dfrtp_2 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.4 % |
| dfstp_1 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.3 % |
| dfstp_1 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.3 % |
| dfbbp_1 | tt | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | +0.4 % |
| dfbbp_1 | ss | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | +3.8 % |

## Against the kit's tt_025C_1v80 table at 0.1 ns slew, 5 fF (delay, ns)

| cell | kit namesake | arc | ours | kit | ours / kit |
|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_rise | 0.0846 | 0.0842 | 1.01 |
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_fall | 0.0614 | 0.0589 | 1.04 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_rise | 0.0639 | 0.0690 | 0.93 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_fall | 0.0464 | 0.0419 | 1.11 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_rise | 0.0555 | 0.0636 | 0.87 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_fall | 0.0408 | 0.0335 | 1.22 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_rise | 0.0993 | 0.1199 | 0.83 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_fall | 0.1163 | 0.1455 | 0.80 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_rise | 0.0993 | 0.0978 | 1.02 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_fall | 0.1218 | 0.1352 | 0.90 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_rise | 0.1277 | 0.1402 | 0.91 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_fall | 0.1427 | 0.1565 | 0.91 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_rise | 0.0962 | 0.0915 | 1.05 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_fall | 0.0829 | 0.0724 | 1.15 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_rise | 0.0874 | 0.0997 | 0.88 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_fall | 0.0811 | 0.0748 | 1.08 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_rise | 0.1413 | 0.1439 | 0.98 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_fall | 0.0708 | 0.0657 | 1.08 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_rise | 0.1285 | 0.1295 | 0.99 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_fall | 0.0641 | 0.0595 | 1.08 |
| conb_1 | sky130_fd_sc_hd__conb_1 | (no delay arcs) | | | |
| tap_1 | (none) | | | | |
| fill_1 | (none) | | | | |
| fill_2 | (none) | | | | |
| decap_4 | sky130_fd_sc_hd__decap_4 | (no delay arcs) | | | |
| dom_buf_1 | (none) | | | | |
| dom_ao21_1 | (none) | | | | |
| ilp_inv_1 | (none) | | | | |
| ilp_aoi21_1 | (none) | | | | |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_rise | 0.4012 | 0.3504 | 1.14 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_fall | 0.3994 | 0.3860 | 1.03 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | RESET_B -> Q cell_fall | 0.1939 | 0.2326 | 0.83 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_rise | 0.4037 | 0.3628 | 1.11 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_fall | 0.4123 | 0.4093 | 1.01 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | RESET_B -> Q cell_fall | 0.2056 | 0.2568 | 0.80 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_rise | 0.3528 | 0.5271 | 0.67 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_fall | 0.3241 | 0.3769 | 0.86 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | SET_B -> Q cell_rise | 0.3171 | 0.3830 | 0.83 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_rise | 0.3911 | 0.5285 | 0.74 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_fall | 0.3533 | 0.4596 | 0.77 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q cell_fall | 0.5326 | 0.3587 | 1.48 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q cell_rise | 0.3601 | 0.3999 | 0.90 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_rise | 0.4140 | 0.4212 | 0.98 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_fall | 0.4081 | 0.4655 | 0.88 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q_N cell_rise | 0.5937 | 0.3211 | 1.85 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q_N cell_fall | 0.3774 | 0.3337 | 1.13 |

## Characterization time

Every cell at tt and ss from an empty build/char on 2 cores (`make lib-time`: taskset -c 0,1, make -j2
liberty; cells, RC netlists and models already built): **499 s wall (8.3 min)**, 947 s user + 21 s system CPU.
The machine's load average was 2.72 before and 2.08 after (8 cores shared with other jobs), so the times are
upper bounds for two free cores.

| cell | tt (s) | ss (s) |
|---|---|---|
| inv_1 | 0.9 | 0.9 |
| inv_2 | 1.4 | 1.0 |
| inv_4 | 2.9 | 2.1 |
| buf_2 | 1.7 | 1.4 |
| buf_8 | 8.3 | 5.5 |
| clkbuf_4 | 4.4 | 2.2 |
| nand2_1 | 3.1 | 1.8 |
| nor2_1 | 5.4 | 4.5 |
| conb_1 | 0.1 | 0.1 |
| tap_1 | 0.0 | 0.0 |
| fill_1 | 0.0 | 0.0 |
| fill_2 | 0.0 | 0.0 |
| decap_4 | 0.0 | 0.0 |
| dom_buf_1 | 5.6 | 4.4 |
| dom_ao21_1 | 15.2 | 11.1 |
| ilp_inv_1 | 7.4 | 6.7 |
| ilp_aoi21_1 | 19.3 | 18.3 |
| dfrtp_1 | 81.0 | 70.6 |
| dfrtp_2 | 83.5 | 84.9 |
| dfstp_1 | 73.6 | 87.6 |
| dfbbp_1 | 163.7 | 189.2 |

Sum of the cells' times: 970 s (they run two at a time).  Flop searches that stopped before
their 5 ps tolerance (a warning in the cell's log): 0.
