<!-- Written by `python3 -m emrix report library --config configs/tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hd library at tt

This report gives the library that EMRIX wrote from `configs/tt.toml` at tt_025C_1v80, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hd/tt/run.json, build/playback/sky130_fd_sc_hd/tt/playback.json, build/receiver/sky130_fd_sc_hd/tt/receiver.json, build/signoff/emrix/report.json, build/signoff/emrix/models/reference.tt.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix playback --config configs/tt.toml
python3 -m emrix receivers --config configs/tt.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib
signoff run signoff/emrix.toml
python3 -m emrix report library --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Decks | 76 |
| Points | 9088 |
| Decks simulated and from the cache | 76 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 1069.7 |
| Playback core-seconds | 315.5 |
| Receiver proof core-seconds | 243.3 |
| Characterisation wall time | 241.1 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | Y | 1 combinational | 9 by 11 |
| sky130_fd_sc_hd__nor3b_4 | Y | 3 combinational | 10 by 7 |
| sky130_fd_sc_hd__a221oi_1 | Y | 21 combinational | 10 by 10 |
| sky130_fd_sc_hd__mux2i_1 | Y | 6 combinational | 11 by 9 |
| sky130_fd_sc_hd__fa_2 | COUT, SUM | 18 combinational | 9 by 7 |
| sky130_fd_sc_hd__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 9 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 198 | 15.4 % | 198 | 18.0 % |
| sky130_fd_sc_hd__nor3b_4 | 420 | 18.6 % | 420 | 21.8 % |
| sky130_fd_sc_hd__a221oi_1 | 4200 | 21.9 % | 4200 | 23.7 % |
| sky130_fd_sc_hd__mux2i_1 | 1188 | 10.1 % | 1188 | 7.7 % |
| sky130_fd_sc_hd__fa_2 | 2268 | 20.9 % | 2268 | 16.5 % |
| sky130_fd_sc_hd__ebufn_2 | 252 | 13.9 % | 252 | 15.0 % |
| All cells | 8526 | 19.6 % | 8526 | 18.5 % |

## Signoff

`signoff run signoff/emrix.toml` ended with the verdict OPEN. It gives a kit median error of 19.10 % at tt (kit_median_error_tt_plain_pct), the median |error| of every delay and slew entry against the kit's tt tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| tt/plain | 19.101 % (at most 25), the median of 17052 entries; sky130_fd_sc_hd__a221oi_1 is furthest, at 22.7% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 2 | 0 |
| logic | pass | 7 | 0 |
| liberty | pass | 22 | 0 |
| arcs | open | 464 | 14 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | pass | 4 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hd__ebufn_2/tt/energy/Z | rise_power plus fall_power from A, when !TE_B, is 9.795 fJ at slew 10 ps, load 3.581 fF; in ngspice the supplies give 22.32 fJ beyond leakage and the load's CV2 | tool: signoff's energy check runs each load index of ebufn_2 Z as a capacitor beside the cell's own output, while the in |
| sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/fall | the table gives 316.2 ps at slew 650.7 ps (a straight ramp), load 4.337 fF; ngspice 335.8 ps (-5.8%, allowed 16.8 ps) from A=1 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at tt in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/fall | the table gives 34.61 ps at slew 650.7 ps (a straight ramp), load 4.337 fF; ngspice 45.41 ps (-23.8%, allowed 2.27 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/fall/between | the table gives 77.55 ps at slew 825.4 ps (a straight ramp), load 16.99 fF; ngspice 86.26 ps (-10.1%, allowed 4.31 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/rise | the table gives 338.5 ps at slew 1000 ps (a straight ramp), load 22.97 fF; ngspice 363 ps (-6.7%, allowed 18.2 ps) from A=0 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at tt in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/rise | the table gives 234.8 ps at slew 1000 ps (a straight ramp), load 22.97 fF; ngspice 268.1 ps (-12.4%, allowed 13.4 ps) from A=0 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/rise/between | the table gives 175.1 ps at slew 16.53 ps (a straight ramp), load 16.99 fF; ngspice 200.4 ps (-12.6%, allowed 10 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at tt in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/rise/between | the table gives 168.7 ps at slew 16.53 ps (a straight ramp), load 16.99 fF; ngspice 202.2 ps (-16.6%, allowed 10.1 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z@!A/fall | the table gives 150.6 ps at slew 282.3 ps (a straight ramp), load 3.581 fF, Z starting at 1.8 V; ngspice 163.2 ps (-7.7%, allowed 8.16 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at tt in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z@!A/fall | the table gives 15.74 ps at slew 282.3 ps (a straight ramp), load 3.581 fF, Z starting at 1.8 V; ngspice 28.15 ps (-44.1%, allowed 2 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z@!A/fall/between | the table gives 135.4 ps at slew 38.09 ps (a straight ramp), load 38 fF, Z starting at 1.8 V; ngspice 146.3 ps (-7.5%, allowed 7.31 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z@A/rise | the table gives 556 ps at slew 282.3 ps (a straight ramp), load 53.03 fF, Z starting at 0 V; ngspice 590 ps (-5.8%, allowed 29.5 ps) from A=1 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z@A/rise/between | the table gives 51.51 ps at slew 38.09 ps (a straight ramp), load 3.959 fF, Z starting at 0 V; ngspice 74.93 ps (-31.3%, allowed 3.75 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at tt in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z@A/rise/between | the table gives 28.46 ps at slew 38.09 ps (a straight ramp), load 3.959 fF, Z starting at 0 V; ngspice 61.34 ps (-53.6%, allowed 3.07 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at tt: the load run as the index and the driven preparation o |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 144 | 20.47 % | 1.15 % | 6.47 % | 0.53 % |
| combinational | rise | 144 | 1.72 % | 0.13 % | 2.09 % | 0.26 % |
| non-unate | fall | 56 | 2.87 % | 0.35 % | 1.29 % | 0.71 % |
| non-unate | rise | 56 | 1.32 % | 0.12 % | 1.72 % | 0.17 % |
| three_state_enable | fall | 4 | 0.65 % | 0.33 % | 0.67 % | 0.48 % |
| three_state_enable | rise | 4 | 0.99 % | 0.36 % | 1.81 % | 0.57 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hd__mux2i_1 Y A0 combinational A1&!S output_current_fall at -1.45 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| carry input | fall | 48 | 3.38 % | 0.15 % |
| carry input | rise | 48 | 2.26 % | 0.14 % |
| clock inverter input | fall | 8 | 1.16 % | 0.02 % |
| clock inverter input | rise | 8 | 0.63 % | 0.09 % |
| data input | fall | 328 | 3.17 % | 0.07 % |
| data input | rise | 334 | 3.76 % | 0.18 % |
| enable input | fall | 16 | 1.24 % | 0.06 % |
| enable input | rise | 16 | 0.54 % | 0.06 % |
| select input | fall | 16 | 0.35 % | 0.05 % |
| select input | rise | 16 | 1.09 % | 0.21 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Disable groups against the kit

A three_state_disable delay of sky130_fd_sc_hd__ebufn_2 ends when the current that the driver sends into Z, held at the rail opposite its driven level, has fallen to 10% of its driven value. The kit does not say how it times these groups, so this comparison is a report and not a gate. The kit's values come from its shipped Liberty of the corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, and are read for this table only.

The kit writes one disable group for both levels of A, so each written group stands beside the kit's table of the same edge. Each value is the mean over the loads of its table at one slew. Over the loads the written values vary by at most 0.00 ps and the kit's by at most 42.84 ps. The ratio is the written value over the kit's. The written slews 0.45 and 1 ns have no row in the kit's table and are left out.

| When | Table | Slew (ns) | EMRIX (ps) | Kit (ps) | Difference (ps) | Ratio |
|---|---|---|---|---|---|---|
| !A | cell_rise | 0.01 | 30.0 | 46.7 | -16.7 | 0.64 |
| !A | cell_rise | 0.0230506 | 34.7 | 52.0 | -17.3 | 0.67 |
| !A | cell_rise | 0.0531329 | 44.7 | 63.5 | -18.8 | 0.70 |
| !A | cell_rise | 0.122474 | 56.4 | 83.5 | -27.1 | 0.67 |
| !A | cell_rise | 0.282311 | 69.4 | 108.8 | -39.5 | 0.64 |
| !A | cell_rise | 0.650743 | 76.5 | 137.0 | -60.6 | 0.56 |
| !A | cell_rise | 1.5 | 55.2 | 158.7 | -103.4 | 0.35 |
| A | cell_fall | 0.01 | 29.2 | 37.7 | -8.5 | 0.78 |
| A | cell_fall | 0.0230506 | 26.4 | 36.9 | -10.4 | 0.72 |
| A | cell_fall | 0.0531329 | 23.1 | 38.0 | -14.9 | 0.61 |
| A | cell_fall | 0.122474 | 12.7 | 33.5 | -20.8 | 0.38 |
| A | cell_fall | 0.282311 | -4.6 | 20.9 | -25.6 | -0.22 |
| A | cell_fall | 0.650743 | -41.9 | -5.2 | -36.7 | 8.06 |
| A | cell_fall | 1.5 | -127.5 | -67.0 | -60.5 | 1.90 |
