# Liberty views: re-simulation and comparison with the kit

Written by `char/lib_report.tcl` from `sky130_lp_sc_12t__tt_025C_1v80.lib` and the re-simulation check (`char/lib_check.tcl`).

## Re-simulated arc per cell (fresh bench, same RC netlist; limit 10 %)

| cell | corner | arc | result | worst error |
|---|---|---|---|---|
| inv_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.9 % |
| inv_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.6 % |
| inv_2 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -3.1 % |
| inv_2 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -2.5 % |
| inv_4 | tt | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -3.6 % |
| inv_4 | ss | A -> Y cell_fall (combinational, timing group 0 of pin Y) | PASS | -2.9 % |
| buf_2 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.2 % |
| buf_2 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.0 % |
| buf_8 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.7 % |
| buf_8 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.6 % |
| clkbuf_4 | tt | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.3 % |
| clkbuf_4 | ss | A -> X cell_fall (combinational, timing group 0 of pin X) | PASS | -1.1 % |
| nand2_1 | tt | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.9 % |
| nand2_1 | ss | B -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.6 % |
| nor2_1 | tt | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -0.8 % |
| nor2_1 | ss | A -> Y cell_rise (combinational, timing group 0 of pin Y) | PASS | -1.0 % |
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
| dom_buf_1 | tt | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.4 % |
| dom_buf_1 | ss | CLK -> X cell_rise (combinational, timing group 1 of pin X) | PASS | -0.3 % |
| dom_ao21_1 | tt | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.5 % |
| dom_ao21_1 | ss | A2 -> X cell_rise (combinational_rise, timing group 1 of pin X) | PASS | -0.5 % |
| ilp_inv_1 | tt | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.7 % |
| ilp_inv_1 | ss | CLK -> Y cell_rise (combinational, timing group 1 of pin Y) | PASS | -0.6 % |
| ilp_aoi21_1 | tt | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.4 % |
| ilp_aoi21_1 | ss | A2 -> Y cell_fall (combinational_fall, timing group 1 of pin Y) | PASS | -0.3 % |
| dlyinv_1 | tt | A -> Y cell_rise when S (combinational, timing group 1 of pin Y) | PASS | -2.5 % |
| dlyinv_1 | ss | A -> Y cell_rise when S (combinational, timing group 1 of pin Y) | PASS | -1.9 % |
| dfrtp_1 | tt | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -5.0 % |
| dfrtp_1 | ss | RESET_B -> Q cell_fall (clear, timing group 1 of pin Q) | PASS | -4.2 % |
| dfrtp_2 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.5 % |
| dfrtp_2 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.6 % |
| dfstp_1 | tt | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.7 % |
| dfstp_1 | ss | CLK -> Q cell_rise (rising_edge, timing group 0 of pin Q) | PASS | -0.7 % |
| dfbbp_1 | tt | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | -0.3 % |
| dfbbp_1 | ss | CLK -> Q_N cell_fall (rising_edge, timing group 0 of pin Q_N) | PASS | +0.6 % |

## Against the kit's tt_025C_1v80 table at 0.1 ns slew, 5 fF (delay, ns)

| cell | kit namesake | arc | ours | kit | ours / kit |
|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_rise | 0.0852 | 0.0842 | 1.01 |
| inv_1 | sky130_fd_sc_hd__inv_1 | A -> Y cell_fall | 0.0640 | 0.0589 | 1.09 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_rise | 0.0623 | 0.0690 | 0.90 |
| inv_2 | sky130_fd_sc_hd__inv_2 | A -> Y cell_fall | 0.0466 | 0.0419 | 1.11 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_rise | 0.0530 | 0.0636 | 0.83 |
| inv_4 | sky130_fd_sc_hd__inv_4 | A -> Y cell_fall | 0.0402 | 0.0335 | 1.20 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_rise | 0.1080 | 0.1199 | 0.90 |
| buf_2 | sky130_fd_sc_hd__buf_2 | A -> X cell_fall | 0.1236 | 0.1455 | 0.85 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_rise | 0.1063 | 0.0978 | 1.09 |
| buf_8 | sky130_fd_sc_hd__buf_8 | A -> X cell_fall | 0.1273 | 0.1352 | 0.94 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_rise | 0.1457 | 0.1402 | 1.04 |
| clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | A -> X cell_fall | 0.1541 | 0.1565 | 0.98 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_rise | 0.0970 | 0.0915 | 1.06 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | A -> Y cell_fall | 0.0845 | 0.0724 | 1.17 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_rise | 0.0876 | 0.0997 | 0.88 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | B -> Y cell_fall | 0.0858 | 0.0748 | 1.15 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_rise | 0.1392 | 0.1439 | 0.97 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | A -> Y cell_fall | 0.0747 | 0.0657 | 1.14 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_rise | 0.1302 | 0.1295 | 1.01 |
| nor2_1 | sky130_fd_sc_hd__nor2_1 | B -> Y cell_fall | 0.0669 | 0.0595 | 1.12 |
| conb_1 | sky130_fd_sc_hd__conb_1 | (no delay arcs) | | | |
| tap_1 | (none) | | | | |
| fill_1 | (none) | | | | |
| fill_2 | (none) | | | | |
| decap_4 | sky130_fd_sc_hd__decap_4 | (no delay arcs) | | | |
| dom_buf_1 | (none) | | | | |
| dom_ao21_1 | (none) | | | | |
| ilp_inv_1 | (none) | | | | |
| ilp_aoi21_1 | (none) | | | | |
| dlyinv_1 | (none) | | | | |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_rise | 0.4346 | 0.3504 | 1.24 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | CLK -> Q cell_fall | 0.4248 | 0.3860 | 1.10 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | RESET_B -> Q cell_fall | 0.2026 | 0.2326 | 0.87 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_rise | 0.4382 | 0.3628 | 1.21 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | CLK -> Q cell_fall | 0.4376 | 0.4093 | 1.07 |
| dfrtp_2 | sky130_fd_sc_hd__dfrtp_2 | RESET_B -> Q cell_fall | 0.2141 | 0.2568 | 0.83 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_rise | 0.3700 | 0.5271 | 0.70 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | CLK -> Q cell_fall | 0.3455 | 0.3769 | 0.92 |
| dfstp_1 | sky130_fd_sc_hd__dfstp_1 | SET_B -> Q cell_rise | 0.3321 | 0.3830 | 0.87 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_rise | 0.4053 | 0.5285 | 0.77 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q cell_fall | 0.3733 | 0.4596 | 0.81 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q cell_fall | 0.5742 | 0.3587 | 1.60 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q cell_rise | 0.3749 | 0.3999 | 0.94 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_rise | 0.4302 | 0.4212 | 1.02 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | CLK -> Q_N cell_fall | 0.4179 | 0.4655 | 0.90 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | RESET_B -> Q_N cell_rise | 0.6319 | 0.3211 | 1.97 |
| dfbbp_1 | sky130_fd_sc_hd__dfbbp_1 | SET_B -> Q_N cell_fall | 0.3883 | 0.3337 | 1.16 |

## Characterization time

Every cell at tt and ss from an empty build/char on 2 cores (`make lib-time`: taskset -c 6,7, make -j2
liberty; cells, RC netlists and models already built): **566 s wall (9.4 min)**, 1099 s user + 29 s system CPU.
The machine's load average was 7.93 before and 6.22 after (8 cores shared with other jobs), so the times are
upper bounds for two free cores.

| cell | tt (s) | ss (s) |
|---|---|---|
| inv_1 | 0.7 | 0.8 |
| inv_2 | 1.3 | 1.3 |
| inv_4 | 2.3 | 2.4 |
| buf_2 | 1.9 | 2.0 |
| buf_8 | 7.1 | 6.9 |
| clkbuf_4 | 2.9 | 3.0 |
| nand2_1 | 2.6 | 2.8 |
| nor2_1 | 4.0 | 4.5 |
| conb_1 | 0.1 | 0.1 |
| tap_1 | 0.0 | 0.0 |
| fill_1 | 0.0 | 0.0 |
| fill_2 | 0.0 | 0.0 |
| decap_4 | 0.0 | 0.0 |
| dom_buf_1 | 4.9 | 4.8 |
| dom_ao21_1 | 13.8 | 14.0 |
| ilp_inv_1 | 7.7 | 8.3 |
| ilp_aoi21_1 | 21.1 | 21.6 |
| dlyinv_1 | 3.6 | 3.2 |
| dfrtp_1 | 93.7 | 91.9 |
| dfrtp_2 | 100.7 | 98.7 |
| dfstp_1 | 86.1 | 84.0 |
| dfbbp_1 | 208.0 | 207.4 |

Sum of the cells' times: 1120 s (they run two at a time).  Flop searches that stopped before
their 5 ps tolerance (a warning in the cell's log): 0.
