<!-- Written by `python3 -m emrix report library --config configs/hdll_ff.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hdll library at ff

This report gives the library that EMRIX wrote from `configs/hdll_ff.toml` at ff_100C_1v95, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hdll/ff/run.json, build/playback/sky130_fd_sc_hdll/ff/playback.json, build/receiver/sky130_fd_sc_hdll/ff/receiver.json, build/signoff/emrix_hdll_corners_full/report.json, build/signoff/emrix_hdll_corners_full/models/reference.ff.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/hdll_ff.toml
python3 -m emrix playback --config configs/hdll_ff.toml
python3 -m emrix receivers --config configs/hdll_ff.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib
signoff run signoff/emrix_hdll_corners_full.toml
python3 -m emrix report library --config configs/hdll_ff.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` |
| Decks | 57 |
| Points | 6620 |
| Decks simulated and from the cache | 57 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 584.6 |
| Playback core-seconds | 219.6 |
| Receiver proof core-seconds | 171.8 |
| Characterisation wall time | 145.6 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | Y | 1 combinational | 9 by 10 |
| sky130_fd_sc_hdll__nor3b_4 | Y | 3 combinational | 9 by 7 |
| sky130_fd_sc_hdll__a221oi_1 | Y | 21 combinational | 9 by 11 |
| sky130_fd_sc_hdll__mux2i_1 | Y | 6 combinational | 11 by 8 |
| sky130_fd_sc_hdll__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 10 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hdll__clkinv_8 | 180 | 17.2 % | 180 | 20.0 % |
| sky130_fd_sc_hdll__nor3b_4 | 378 | 19.9 % | 378 | 21.1 % |
| sky130_fd_sc_hdll__a221oi_1 | 4158 | 17.8 % | 4158 | 16.2 % |
| sky130_fd_sc_hdll__mux2i_1 | 1056 | 6.7 % | 1056 | 5.2 % |
| sky130_fd_sc_hdll__ebufn_2 | 280 | 11.4 % | 280 | 15.0 % |
| All cells | 6052 | 15.4 % | 6052 | 14.9 % |

## Signoff

`signoff run signoff/emrix_hdll_corners_full.toml` ended with the verdict OPEN. It gives a kit median error of 15.12 % at ff (kit_median_error_ff_plain_pct), the median |error| of every delay and slew entry against the kit's ff tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| ff/plain | 15.124 % (at most 25), the median of 12104 entries; sky130_fd_sc_hdll__nor3b_4 is furthest, at 20.8% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 5 | 0 |
| liberty | pass | 19 | 0 |
| arcs | open | 312 | 16 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hdll__ebufn_2/ff/energy/Z | rise_power plus fall_power from A, when !TE_B, is 13.77 fJ at slew 10 ps, load 4.337 fF; in ngspice the supplies give 31.08 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/A-Z@!TE_B/fall | the table gives 170.1 ps at slew 282.3 ps (a straight ramp), load 11.63 fF; ngspice 181.9 ps (-6.5%, allowed 9.09 ps) from A=1 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/A-Z@!TE_B/fall | the table gives 57.38 ps at slew 282.3 ps (a straight ramp), load 11.63 fF; ngspice 72.9 ps (-21.3%, allowed 3.65 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/A-Z@!TE_B/fall/between | the table gives 175.3 ps at slew 825.4 ps (a straight ramp), load 37.9 fF; ngspice 190.3 ps (-7.9%, allowed 9.51 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/A-Z@!TE_B/rise | the table gives 72.87 ps at slew 122.5 ps (a straight ramp), load 4.337 fF; ngspice 98.56 ps (-26.1%, allowed 4.93 ps) from A=0 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/A-Z@!TE_B/rise | the table gives 33.23 ps at slew 122.5 ps (a straight ramp), load 4.337 fF; ngspice 74.41 ps (-55.4%, allowed 3.72 ps) from A=0 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/A-Z@!TE_B/rise/between | the table gives 148.7 ps at slew 87.8 ps (a straight ramp), load 17.47 fF; ngspice 172.5 ps (-13.8%, allowed 8.63 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/A-Z@!TE_B/rise/between | the table gives 177.7 ps at slew 87.8 ps (a straight ramp), load 17.47 fF; ngspice 221 ps (-19.6%, allowed 11.1 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/TE_B-Z@!A/fall | the table gives 151.5 ps at slew 650.7 ps (a straight ramp), load 6.957 fF, Z starting at 1.95 V; ngspice 163.1 ps (-7.1%, allowed 8.16 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/TE_B-Z@!A/fall | the table gives 36.09 ps at slew 650.7 ps (a straight ramp), load 6.957 fF, Z starting at 1.95 V; ngspice 52.7 ps (-31.5%, allowed 2.64 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/TE_B-Z@!A/fall/between | the table gives 148.3 ps at slew 366.2 ps (a straight ramp), load 17.47 fF, Z starting at 1.95 V; ngspice 157.7 ps (-5.9%, allowed 7.88 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/TE_B-Z@!A/fall/between | the table gives 77.65 ps at slew 366.2 ps (a straight ramp), load 17.47 fF, Z starting at 1.95 V; ngspice 94.31 ps (-17.7%, allowed 4.72 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/TE_B-Z@A/rise | the table gives 46.14 ps at slew 10 ps (a straight ramp), load 6.957 fF, Z starting at 0 V; ngspice 67.65 ps (-31.8%, allowed 3.38 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/TE_B-Z@A/rise | the table gives 60.32 ps at slew 10 ps (a straight ramp), load 6.957 fF, Z starting at 0 V; ngspice 103.4 ps (-41.7%, allowed 5.17 ps) from A=1 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |
| sky130_fd_sc_hdll__ebufn_2/ff/delay/TE_B-Z@A/rise/between | the table gives 367.4 ps at slew 825.4 ps (a straight ramp), load 37.9 fF, Z starting at 0 V; ngspice 400 ps (-8.1%, allowed 20 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hdll__ebufn_2 Z at ff in two ways, measured on the fu |
| sky130_fd_sc_hdll__ebufn_2/ff/slew/TE_B-Z@A/rise/between | the table gives 475.9 ps at slew 825.4 ps (a straight ramp), load 37.9 fF, Z starting at 0 V; ngspice 509.4 ps (-6.6%, allowed 25.5 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hdll__ebufn_2 Z at ff: the load run as the index and the driven preparation |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 120 | 9.06 % | 1.46 % | 6.52 % | 0.41 % |
| combinational | rise | 120 | 1.65 % | 0.22 % | 1.61 % | 0.26 % |
| non-unate | fall | 8 | 1.80 % | 0.16 % | 0.84 % | 0.15 % |
| non-unate | rise | 8 | 0.65 % | 0.12 % | 0.91 % | 0.15 % |
| three_state_enable | fall | 4 | 0.38 % | 0.09 % | 0.59 % | 0.48 % |
| three_state_enable | rise | 4 | 17.57 % | 1.35 % | 1.62 % | 0.80 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hdll__a221oi_1 Y C1 combinational !A1&!A2&!B1&B2 output_current_rise at -1.50 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| clock inverter input | fall | 8 | 0.59 % | 0.06 % |
| clock inverter input | rise | 8 | 0.35 % | 0.16 % |
| data input | fall | 232 | 4.68 % | 0.17 % |
| data input | rise | 232 | 3.20 % | 0.27 % |
| enable input | fall | 16 | 0.56 % | 0.09 % |
| enable input | rise | 16 | 0.73 % | 0.03 % |
| select input | fall | 16 | 0.54 % | 0.10 % |
| select input | rise | 16 | 0.75 % | 0.08 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Limits against tt

Each limit of this library beside the same limit of the tt library `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib`, with the sign of its move. max_capacitance is in pF and max_transition in ns.

| Cell | Pin | Limit | tt | ff | Move |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a221oi_1 | A1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | A2 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | B1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | B2 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | C1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_capacitance | 0.02884909 | 0.0418954 | + |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__clkinv_8 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_capacitance | 0.958567 | 1.16456 | + |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__ebufn_2 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_capacitance | 0.085154 | 0.1215459 | + |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__mux2i_1 | A0 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__mux2i_1 | A1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__mux2i_1 | S | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_capacitance | 0.0453286 | 0.0666146 | + |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__nor3b_4 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__nor3b_4 | B | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__nor3b_4 | C_N | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_capacitance | 0.0954537 | 0.136652 | + |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_transition | 1.5 | 1.5 | 0 |
