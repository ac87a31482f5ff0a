<!-- Written by `python3 -m emrix report library --config configs/ihp_fast.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sg13g2_stdcell library at fast

This report gives the library that EMRIX wrote from `configs/ihp_fast.toml` at sg13g2_stdcell_fast_1p32V_m40C, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sg13g2_stdcell/fast/run.json, build/playback/sg13g2_stdcell/fast/playback.json, build/receiver/sg13g2_stdcell/fast/receiver.json, build/signoff/emrix_ihp_corners_full/report.json, build/signoff/emrix_ihp_corners_full/models/reference.fast.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/ihp_fast.toml
python3 -m emrix playback --config configs/ihp_fast.toml
python3 -m emrix receivers --config configs/ihp_fast.toml
python3 -m emrix lint --strict build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib
signoff run signoff/emrix_ihp_corners_full.toml
python3 -m emrix report library --config configs/ihp_fast.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | sg13g2_inv_8, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_ebufn_2 |
| Library | `build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib` |
| Decks | 62 |
| Points | 9522 |
| Decks simulated and from the cache | 62 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 888.5 |
| Playback core-seconds | 120.3 |
| Receiver proof core-seconds | 19.4 |
| Characterisation wall time | 208.5 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sg13g2_inv_8 | Y | 1 combinational | 10 by 12 |
| sg13g2_nor3_2 | Y | 3 combinational | 10 by 10 |
| sg13g2_a221oi_1 | Y | 21 combinational | 11 by 10 |
| sg13g2_mux2_1 | X | 6 combinational | 10 by 10 |
| sg13g2_xor2_1 | X | 4 combinational | 11 by 10 |
| sg13g2_ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 13 by 16 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sg13g2_inv_8 | 240 | 8.2 % | 240 | 7.4 % |
| sg13g2_nor3_2 | 600 | 3.9 % | 600 | 4.2 % |
| sg13g2_a221oi_1 | 4620 | 3.9 % | 4620 | 4.6 % |
| sg13g2_mux2_1 | 1200 | 1.9 % | 1200 | 2.3 % |
| sg13g2_xor2_1 | 880 | 2.2 % | 880 | 2.1 % |
| sg13g2_ebufn_2 | 780 | 3.6 % | 780 | 3.1 % |
| All cells | 8320 | 3.4 % | 8320 | 3.8 % |

## Signoff

`signoff run signoff/emrix_ihp_corners_full.toml` ended with the verdict OPEN. It gives a kit median error of 3.57 % at fast (kit_median_error_fast_plain_pct), the median |error| of every delay and slew entry against the kit's fast tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| slow/plain | 3.0995 % (at most 25), the median of 16272 entries; sg13g2_inv_8 is furthest, at 7.94% |
| fast/plain | 3.5745 % (at most 25), the median of 16640 entries; sg13g2_inv_8 is furthest, at 7.75% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 12 | 0 |
| liberty | pass | 44 | 0 |
| arcs | open | 702 | 16 |
| reference | pass | 2 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sg13g2_ebufn_2/slow/energy/Z | rise_power plus fall_power from A, when !TE_B, is 7.166 fJ at slew 18.6 ps, load 6.445 fF; in ngspice the supplies give 14.69 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sg13g2_ebufn_2/slow/delay/A-Z@!TE_B/fall | the table gives 437.2 ps at slew 1574 ps (a straight ramp), load 14.54 fF; ngspice 461.3 ps (-5.2%, allowed 23.1 ps) from A=1 TE_B=0 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at slow in two ways, measured on the full library |
| sg13g2_ebufn_2/slow/slew/A-Z@!TE_B/fall | the table gives 106.9 ps at slew 1574 ps (a straight ramp), load 14.54 fF; ngspice 123.3 ps (-13.3%, allowed 6.17 ps) from A=1 TE_B=0 | tool: as for the delay items of sg13g2_ebufn_2 Z at slow: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/slow/delay/TE_B-Z@!A/fall | the table gives 307.1 ps at slew 1574 ps (a straight ramp), load 8.045 fF, Z starting at 1.08 V; ngspice 330.5 ps (-7.1%, allowed 16.5 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at slow in two ways, measured on the full library |
| sg13g2_ebufn_2/slow/slew/TE_B-Z@!A/fall | the table gives 54.4 ps at slew 1574 ps (a straight ramp), load 8.045 fF, Z starting at 1.08 V; ngspice 76.74 ps (-29.1%, allowed 3.84 ps) from A=0 TE_B=1 | tool: as for the delay items of sg13g2_ebufn_2 Z at slow: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/energy/Z | rise_power plus fall_power from A, when !TE_B, is 11.58 fJ at slew 18.6 ps, load 6.575 fF; in ngspice the supplies give 23.05 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sg13g2_ebufn_2/fast/delay/A-Z@!TE_B/fall | the table gives 83.7 ps at slew 57.6 ps (a straight ramp), load 23.27 fF; ngspice 91.84 ps (-8.9%, allowed 4.59 ps) from A=1 TE_B=0 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at fast in two ways, measured on the full library |
| sg13g2_ebufn_2/fast/slew/A-Z@!TE_B/fall | the table gives 41.96 ps at slew 57.6 ps (a straight ramp), load 23.27 fF; ngspice 52.53 ps (-20.1%, allowed 2.63 ps) from A=1 TE_B=0 | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/slew/A-Z@!TE_B/rise/between | the table gives 179 ps at slew 1418 ps (a straight ramp), load 67.97 fF; ngspice 192.1 ps (-6.8%, allowed 9.61 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/delay/TE_B-Z@!A/fall | the table gives 89.76 ps at slew 174 ps (a straight ramp), load 20.57 fF, Z starting at 1.32 V; ngspice 96.28 ps (-6.8%, allowed 4.81 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at fast in two ways, measured on the full library |
| sg13g2_ebufn_2/fast/slew/TE_B-Z@!A/fall | the table gives 38.15 ps at slew 174 ps (a straight ramp), load 20.57 fF, Z starting at 1.32 V; ngspice 48.46 ps (-21.3%, allowed 2.42 ps) from A=0 TE_B=1 | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/slew/TE_B-Z@!A/fall/between | the table gives 74.58 ps at slew 1730 ps (a straight ramp), load 32.47 fF, Z starting at 1.32 V; ngspice 84.44 ps (-11.7%, allowed 4.22 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/delay/TE_B-Z@A/rise | the table gives 115.6 ps at slew 174 ps (a straight ramp), load 35.57 fF, Z starting at 0 V; ngspice 125.6 ps (-8.0%, allowed 6.28 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at fast in two ways, measured on the full library |
| sg13g2_ebufn_2/fast/slew/TE_B-Z@A/rise | the table gives 98.97 ps at slew 174 ps (a straight ramp), load 35.57 fF, Z starting at 0 V; ngspice 111.9 ps (-11.6%, allowed 5.6 ps) from A=1 TE_B=1 | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |
| sg13g2_ebufn_2/fast/delay/TE_B-Z@A/rise/between | the table gives 166.1 ps at slew 135.3 ps (a straight ramp), load 67.97 fF, Z starting at 0 V; ngspice 175.2 ps (-5.2%, allowed 8.76 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at fast in two ways, measured on the full library |
| sg13g2_ebufn_2/fast/slew/TE_B-Z@A/rise/between | the table gives 171.5 ps at slew 135.3 ps (a straight ramp), load 67.97 fF, Z starting at 0 V; ngspice 184.8 ps (-7.2%, allowed 9.24 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at fast: the load run as the index and the driven preparation of the en |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 120 | 3.54 % | 0.73 % | 4.66 % | 0.35 % |
| combinational | rise | 120 | 2.42 % | 0.18 % | 1.18 % | 0.30 % |
| non-unate | fall | 24 | 1.00 % | 0.21 % | 2.28 % | 0.33 % |
| non-unate | rise | 24 | 0.70 % | 0.15 % | 1.35 % | 0.19 % |
| three_state_enable | fall | 4 | 0.12 % | 0.09 % | 0.70 % | 0.38 % |
| three_state_enable | rise | 4 | 1.37 % | 0.58 % | 0.79 % | 0.22 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1uA. The worst vector is sg13g2_ebufn_2 Z TE_B three_state_enable A output_current_rise at -1.64 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| data input | fall | 264 | 3.07 % | 0.10 % |
| data input | rise | 264 | 2.89 % | 0.13 % |
| enable input | fall | 16 | 0.19 % | 0.02 % |
| enable input | rise | 16 | 0.49 % | 0.01 % |
| inverter input | fall | 8 | 3.08 % | 0.48 % |
| inverter input | rise | 8 | 3.10 % | 0.40 % |
| select input | fall | 16 | 0.07 % | 0.03 % |
| select input | rise | 16 | 0.07 % | 0.02 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Limits against typ

Each limit of this library beside the same limit of the typ library `build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib`, with the sign of its move. max_capacitance is in pF and max_transition in ns.

| Cell | Pin | Limit | typ | fast | Move |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_a221oi_1 | A2 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_a221oi_1 | B1 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_a221oi_1 | B2 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_a221oi_1 | C1 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_a221oi_1 | Y | max_capacitance | 0.3 | 0.3 | 0 |
| sg13g2_a221oi_1 | Y | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_ebufn_2 | A | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_ebufn_2 | TE_B | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_ebufn_2 | Z | max_capacitance | 0.5999999 | 0.6 | + |
| sg13g2_ebufn_2 | Z | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_inv_8 | A | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_inv_8 | Y | max_capacitance | 2.4 | 2.4 | 0 |
| sg13g2_inv_8 | Y | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_mux2_1 | A0 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_mux2_1 | A1 | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_mux2_1 | S | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_mux2_1 | X | max_capacitance | 0.3 | 0.3 | 0 |
| sg13g2_mux2_1 | X | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_nor3_2 | A | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_nor3_2 | B | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_nor3_2 | C | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_nor3_2 | Y | max_capacitance | 0.6 | 0.6 | 0 |
| sg13g2_nor3_2 | Y | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_xor2_1 | A | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_xor2_1 | B | max_transition | 2.5074 | 2.5074 | 0 |
| sg13g2_xor2_1 | X | max_capacitance | 0.3 | 0.3 | 0 |
| sg13g2_xor2_1 | X | max_transition | 2.5074 | 2.5074 | 0 |
