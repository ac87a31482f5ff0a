<!-- Written by `python3 -m emrix report library --config configs/hdll_tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hdll library at tt

This report gives the library that EMRIX wrote from `configs/hdll_tt.toml` at tt_025C_1v80, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hdll/tt/run.json, build/playback/sky130_fd_sc_hdll/tt/playback.json, build/receiver/sky130_fd_sc_hdll/tt/receiver.json, build/signoff/emrix_hdll_full/report.json, build/signoff/emrix_hdll_full/models/reference.tt.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/hdll_tt.toml
python3 -m emrix playback --config configs/hdll_tt.toml
python3 -m emrix receivers --config configs/hdll_tt.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib
signoff run signoff/emrix_hdll_full.toml
python3 -m emrix report library --config configs/hdll_tt.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` |
| Decks | 57 |
| Points | 5962 |
| Decks simulated and from the cache | 57 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 488.1 |
| Playback core-seconds | 177.4 |
| Receiver proof core-seconds | 144.2 |
| Characterisation wall time | 114.6 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | Y | 1 combinational | 9 by 10 |
| sky130_fd_sc_hdll__nor3b_4 | Y | 3 combinational | 9 by 7 |
| sky130_fd_sc_hdll__a221oi_1 | Y | 21 combinational | 9 by 10 |
| sky130_fd_sc_hdll__mux2i_1 | Y | 6 combinational | 10 by 7 |
| sky130_fd_sc_hdll__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 9 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | 180 | 19.1 % | 180 | 20.9 % |
| sky130_fd_sc_hdll__nor3b_4 | 378 | 23.5 % | 378 | 29.4 % |
| sky130_fd_sc_hdll__a221oi_1 | 3780 | 20.4 % | 3780 | 24.0 % |
| sky130_fd_sc_hdll__mux2i_1 | 840 | 10.9 % | 840 | 12.9 % |
| sky130_fd_sc_hdll__ebufn_2 | 252 | 20.7 % | 252 | 21.8 % |
| All cells | 5430 | 18.6 % | 5430 | 21.8 % |

## Signoff

`signoff run signoff/emrix_hdll_full.toml` ended with the verdict OPEN. It gives a kit median error of 20.22 % at tt (kit_median_error_tt_plain_pct), the median |error| of every delay and slew entry against the kit's tt tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| tt/plain | 20.224 % (at most 25), the median of 10860 entries; sky130_fd_sc_hdll__nor3b_4 is furthest, at 26.6% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 5 | 0 |
| liberty | pass | 19 | 0 |
| arcs | open | 312 | 17 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hdll__ebufn_2/tt/energy/Z | rise_power plus fall_power from A, when !TE_B, is 10.23 fJ at slew 10 ps, load 3.952 fF; in ngspice the supplies give 24.21 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/A-Z@!TE_B/fall | the table gives 136.4 ps at slew 53.13 ps (a straight ramp), load 9.977 fF; ngspice 148.8 ps (-8.4%, allowed 7.44 ps) from A=1 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/A-Z@!TE_B/fall | the table gives 53.7 ps at slew 53.13 ps (a straight ramp), load 9.977 fF; ngspice 70.35 ps (-23.7%, allowed 3.52 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/A-Z@!TE_B/fall/between | the table gives 123.3 ps at slew 38.09 ps (a straight ramp), load 8.1 fF; ngspice 137.2 ps (-10.1%, allowed 6.86 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/A-Z@!TE_B/fall/between | the table gives 44.66 ps at slew 38.09 ps (a straight ramp), load 8.1 fF; ngspice 61.4 ps (-27.3%, allowed 3.07 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/A-Z@!TE_B/rise | the table gives 177.2 ps at slew 650.7 ps (a straight ramp), load 4.629 fF; ngspice 207.2 ps (-14.5%, allowed 10.4 ps) from A=0 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/A-Z@!TE_B/rise | the table gives 52.63 ps at slew 650.7 ps (a straight ramp), load 4.629 fF; ngspice 95.45 ps (-44.9%, allowed 4.77 ps) from A=0 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/A-Z@!TE_B/rise/between | the table gives 246.7 ps at slew 1250 ps (a straight ramp), load 8.1 fF; ngspice 276.2 ps (-10.7%, allowed 13.8 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/A-Z@!TE_B/rise/between | the table gives 104.4 ps at slew 1250 ps (a straight ramp), load 8.1 fF; ngspice 146.5 ps (-28.8%, allowed 7.33 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/TE_B-Z@!A/fall | the table gives 175.1 ps at slew 450 ps (a straight ramp), load 4.629 fF, Z starting at 1.8 V; ngspice 188.4 ps (-7.1%, allowed 9.42 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/TE_B-Z@!A/fall | the table gives 26.14 ps at slew 450 ps (a straight ramp), load 4.629 fF, Z starting at 1.8 V; ngspice 44.94 ps (-41.8%, allowed 2.25 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/TE_B-Z@!A/fall/between | the table gives 138.5 ps at slew 16.53 ps (a straight ramp), load 29.22 fF, Z starting at 1.8 V; ngspice 147.2 ps (-5.9%, allowed 7.36 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/TE_B-Z@!A/fall/between | the table gives 145.9 ps at slew 16.53 ps (a straight ramp), load 29.22 fF, Z starting at 1.8 V; ngspice 163.1 ps (-10.6%, allowed 8.16 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/TE_B-Z@A/rise | the table gives 70.46 ps at slew 122.5 ps (a straight ramp), load 3.952 fF, Z starting at 0 V; ngspice 97.27 ps (-27.6%, allowed 4.86 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/TE_B-Z@A/rise | the table gives 38.9 ps at slew 122.5 ps (a straight ramp), load 3.952 fF, Z starting at 0 V; ngspice 84.05 ps (-53.7%, allowed 4.2 ps) from A=1 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/tt/delay/TE_B-Z@A/rise/between | the table gives 256.2 ps at slew 87.8 ps (a straight ramp), load 29.22 fF, Z starting at 0 V; ngspice 280.9 ps (-8.8%, allowed 14 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at tt in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/tt/slew/TE_B-Z@A/rise/between | the table gives 385.1 ps at slew 87.8 ps (a straight ramp), load 29.22 fF, Z starting at 0 V; ngspice 434 ps (-11.3%, allowed 21.7 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at tt: the load run as the index and the driven preparation |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 120 | 2.80 % | 1.26 % | 3.55 % | 0.46 % |
| combinational | rise | 120 | 1.61 % | 0.20 % | 1.96 % | 0.28 % |
| non-unate | fall | 8 | 1.68 % | 0.41 % | 0.51 % | 0.21 % |
| non-unate | rise | 8 | 1.01 % | 0.19 % | 1.09 % | 0.12 % |
| three_state_enable | fall | 4 | 0.61 % | 0.38 % | 0.60 % | 0.51 % |
| three_state_enable | rise | 4 | 0.85 % | 0.47 % | 1.55 % | 0.41 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hdll__a221oi_1 Y C1 combinational A1&!A2&B1&!B2 output_current_fall at -1.48 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| clock inverter input | fall | 8 | 1.90 % | 0.06 % |
| clock inverter input | rise | 8 | 0.43 % | 0.12 % |
| data input | fall | 232 | 3.33 % | 0.10 % |
| data input | rise | 232 | 2.89 % | 0.19 % |
| enable input | fall | 16 | 1.27 % | 0.12 % |
| enable input | rise | 16 | 0.75 % | 0.02 % |
| select input | fall | 16 | 0.54 % | 0.11 % |
| select input | rise | 16 | 0.49 % | 0.09 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.
