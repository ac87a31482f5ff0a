<!-- Written by `python3 -m emrix report library --config configs/hdll_ss.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hdll library at ss

This report gives the library that EMRIX wrote from `configs/hdll_ss.toml` at ss_n40C_1v44, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hdll/ss/run.json, build/playback/sky130_fd_sc_hdll/ss/playback.json, build/receiver/sky130_fd_sc_hdll/ss/receiver.json, build/signoff/emrix_hdll_ss_full/report.json, build/signoff/emrix_hdll_ss_full/models/reference.ss.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/hdll_ss.toml
python3 -m emrix playback --config configs/hdll_ss.toml
python3 -m emrix receivers --config configs/hdll_ss.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib
signoff run signoff/emrix_hdll_ss_full.toml
python3 -m emrix report library --config configs/hdll_ss.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib` |
| Decks | 57 |
| Points | 7038 |
| Decks simulated and from the cache | 57 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 606.4 |
| Playback core-seconds | 237.4 |
| Receiver proof core-seconds | 164.9 |
| Characterisation wall time | 141.9 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | Y | 1 combinational | 10 by 10 |
| sky130_fd_sc_hdll__nor3b_4 | Y | 3 combinational | 10 by 7 |
| sky130_fd_sc_hdll__a221oi_1 | Y | 21 combinational | 11 by 10 |
| sky130_fd_sc_hdll__mux2i_1 | Y | 6 combinational | 11 by 7 |
| sky130_fd_sc_hdll__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 10 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | 200 | 18.7 % | 200 | 17.5 % |
| sky130_fd_sc_hdll__nor3b_4 | 420 | 27.6 % | 420 | 39.5 % |
| sky130_fd_sc_hdll__a221oi_1 | 4620 | 26.3 % | 4620 | 34.9 % |
| sky130_fd_sc_hdll__mux2i_1 | 924 | 21.6 % | 924 | 25.5 % |
| sky130_fd_sc_hdll__ebufn_2 | 280 | 25.8 % | 280 | 31.2 % |
| All cells | 6444 | 25.6 % | 6444 | 32.8 % |

## Signoff

`signoff run signoff/emrix_hdll_ss_full.toml` ended with the verdict FAIL. It gives a kit median error of 28.43 % at ss (kit_median_error_ss_plain_pct), the median |error| of every delay and slew entry against the kit's ss tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| ss/plain | 28.431 % (at most 25), the median of 12888 entries; sky130_fd_sc_hdll__nor3b_4 is furthest, at 33.9% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 5 | 0 |
| liberty | pass | 19 | 0 |
| arcs | open | 312 | 16 |
| reference | fail | 1 | 1 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hdll__clkinv_8/ss/capacitance/A | fall_capacitance is 11.78 fF; charge over swing in ngspice is 17.41 to 17.45 fF | tool: signoff's arcs check compares each of rise_capacitance and fall_capacitance with the charge over the full swing wi |
| sky130_fd_sc_hdll__ebufn_2/ss/capacitance/TE_B | fall_capacitance is 2.155 fF; charge over swing in ngspice is 3.086 to 3.153 fF | tool: as for the capacitance items of hdll clkinv_8 A, signoff compares fall_capacitance, the charge up to the delay thr |
| sky130_fd_sc_hdll__ebufn_2/ss/energy/Z | rise_power plus fall_power from A, when !TE_B, is 6.382 fJ at slew 10 ps, load 3.251 fF; in ngspice the supplies give 13.83 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/A-Z@!TE_B/fall | the table gives 94.65 ps at slew 2980 ps (a straight ramp), load 5.59 fF; ngspice 114.6 ps (-17.4%, allowed 5.73 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/delay/A-Z@!TE_B/fall/between | the table gives 312.4 ps at slew 53.77 ps (a straight ramp), load 7.554 fF; ngspice 332 ps (-5.9%, allowed 16.6 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ss in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/A-Z@!TE_B/fall/between | the table gives 85.36 ps at slew 53.77 ps (a straight ramp), load 7.554 fF; ngspice 107.5 ps (-20.6%, allowed 5.37 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/delay/A-Z@!TE_B/rise | the table gives 461.7 ps at slew 450 ps (a straight ramp), load 9.517 fF; ngspice 525 ps (-12.1%, allowed 26.2 ps) from A=0 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ss in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/A-Z@!TE_B/rise | the table gives 309.9 ps at slew 450 ps (a straight ramp), load 9.517 fF; ngspice 414.9 ps (-25.3%, allowed 20.7 ps) from A=0 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/delay/A-Z@!TE_B/rise/between | the table gives 277.1 ps at slew 336.8 ps (a straight ramp), load 3.597 fF; ngspice 345 ps (-19.7%, allowed 17.3 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ss in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/A-Z@!TE_B/rise/between | the table gives 84.68 ps at slew 336.8 ps (a straight ramp), load 3.597 fF; ngspice 189.8 ps (-55.4%, allowed 9.49 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/TE_B-Z@!A/fall | the table gives 57.8 ps at slew 2980 ps (a straight ramp), load 3.943 fF, Z starting at 1.44 V; ngspice 86.31 ps (-33.0%, allowed 4.32 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/TE_B-Z@!A/fall/between | the table gives 268.4 ps at slew 2377 ps (a straight ramp), load 30.02 fF, Z starting at 1.44 V; ngspice 290.8 ps (-7.7%, allowed 14.5 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/delay/TE_B-Z@A/rise | the table gives 716.4 ps at slew 630 ps (a straight ramp), load 18.87 fF, Z starting at 0 V; ngspice 770.8 ps (-7.1%, allowed 38.5 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ss in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/TE_B-Z@A/rise | the table gives 664.1 ps at slew 630 ps (a straight ramp), load 18.87 fF, Z starting at 0 V; ngspice 769 ps (-13.6%, allowed 38.4 ps) from A=1 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ss/delay/TE_B-Z@A/rise/between | the table gives 246.5 ps at slew 336.8 ps (a straight ramp), load 3.597 fF, Z starting at 0 V; ngspice 300.7 ps (-18.0%, allowed 15 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ss in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ss/slew/TE_B-Z@A/rise/between | the table gives 88.2 ps at slew 336.8 ps (a straight ramp), load 3.597 fF, Z starting at 0 V; ngspice 189.6 ps (-53.5%, allowed 9.48 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ss: the load run as the index and the driven preparation |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 120 | 1.94 % | 0.81 % | 3.22 % | 0.41 % |
| combinational | rise | 120 | 1.11 % | 0.13 % | 2.40 % | 0.28 % |
| non-unate | fall | 8 | 1.37 % | 0.42 % | 1.04 % | 0.25 % |
| non-unate | rise | 8 | 0.59 % | 0.30 % | 1.15 % | 0.11 % |
| three_state_enable | fall | 4 | 0.47 % | 0.38 % | 0.69 % | 0.45 % |
| three_state_enable | rise | 4 | 0.48 % | 0.05 % | 1.57 % | 0.30 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hdll__a221oi_1 Y C1 combinational A1&!A2&!B1&!B2 output_current_fall at -1.47 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| clock inverter input | fall | 8 | 1.82 % | 0.08 % |
| clock inverter input | rise | 8 | 1.84 % | 0.14 % |
| data input | fall | 232 | 1.43 % | 0.05 % |
| data input | rise | 232 | 3.11 % | 0.07 % |
| enable input | fall | 16 | 0.43 % | 0.10 % |
| enable input | rise | 16 | 0.94 % | 0.06 % |
| select input | fall | 16 | 0.45 % | 0.07 % |
| select input | rise | 16 | 0.55 % | 0.05 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Limits against tt

Each limit of this library beside the same limit of the tt library `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib`, with the sign of its move. max_capacitance is in pF and max_transition in ns.

| Cell | Pin | Limit | tt | ss | Move |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a221oi_1 | A1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__a221oi_1 | A2 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__a221oi_1 | B1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__a221oi_1 | B2 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__a221oi_1 | C1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_capacitance | 0.02884909 | 0.030909 | + |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__clkinv_8 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_capacitance | 0.958567 | 1.11695 | + |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__ebufn_2 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__ebufn_2 | TE_B | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_capacitance | 0.085154 | 0.09156269 | + |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__mux2i_1 | A0 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__mux2i_1 | A1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__mux2i_1 | S | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_capacitance | 0.0453286 | 0.0457864 | + |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__nor3b_4 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__nor3b_4 | B | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__nor3b_4 | C_N | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_capacitance | 0.0954537 | 0.102435 | + |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_transition | 1.5 | 5 | + |
