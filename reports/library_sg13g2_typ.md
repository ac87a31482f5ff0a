<!-- Written by `python3 -m emrix report library --config configs/ihp_typ.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sg13g2_stdcell library at typ

This report gives the library that EMRIX wrote from `configs/ihp_typ.toml` at sg13g2_stdcell_typ_1p20V_25C, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sg13g2_stdcell/typ/run.json, build/playback/sg13g2_stdcell/typ/playback.json, build/receiver/sg13g2_stdcell/typ/receiver.json, build/signoff/emrix_ihp_full/report.json, build/signoff/emrix_ihp_full/models/reference.typ.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/ihp_typ.toml
python3 -m emrix playback --config configs/ihp_typ.toml
python3 -m emrix receivers --config configs/ihp_typ.toml
python3 -m emrix lint --strict build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib
signoff run signoff/emrix_ihp_full.toml
python3 -m emrix report library --config configs/ihp_typ.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | sg13g2_inv_8, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_ebufn_2 |
| Library | `build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib` |
| Decks | 62 |
| Points | 9234 |
| Decks simulated and from the cache | 62 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 964.3 |
| Playback core-seconds | 164.6 |
| Receiver proof core-seconds | 34.0 |
| Characterisation wall time | 226.6 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sg13g2_inv_8 | Y | 1 combinational | 10 by 12 |
| sg13g2_nor3_2 | Y | 3 combinational | 10 by 10 |
| sg13g2_a221oi_1 | Y | 21 combinational | 11 by 10 |
| sg13g2_mux2_1 | X | 6 combinational | 10 by 10 |
| sg13g2_xor2_1 | X | 4 combinational | 10 by 10 |
| sg13g2_ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 13 by 14 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sg13g2_inv_8 | 240 | 8.0 % | 240 | 8.0 % |
| sg13g2_nor3_2 | 600 | 4.4 % | 600 | 4.7 % |
| sg13g2_a221oi_1 | 4620 | 4.0 % | 4620 | 4.2 % |
| sg13g2_mux2_1 | 1200 | 1.6 % | 1200 | 2.0 % |
| sg13g2_xor2_1 | 800 | 2.0 % | 800 | 1.8 % |
| sg13g2_ebufn_2 | 676 | 3.8 % | 676 | 3.5 % |
| All cells | 8136 | 3.4 % | 8136 | 3.6 % |

## Signoff

`signoff run signoff/emrix_ihp_full.toml` ended with the verdict OPEN. It gives a kit median error of 3.48 % at typ (kit_median_error_typ_plain_pct), the median |error| of every delay and slew entry against the kit's typ tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| typ/plain | 3.4798 % (at most 25), the median of 16272 entries; sg13g2_inv_8 is furthest, at 7.98% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 6 | 0 |
| liberty | pass | 22 | 0 |
| arcs | open | 351 | 10 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sg13g2_ebufn_2/typ/energy/Z | rise_power plus fall_power from A, when !TE_B, is 9.144 fJ at slew 18.6 ps, load 6.477 fF; in ngspice the supplies give 18.55 fJ beyond leakage and the load's CV2 | tool: as for the energy items of hd ebufn_2 Z, signoff's run counts the charge of the cell's own C_Z as internal energy, |
| sg13g2_ebufn_2/typ/slew/A-Z@!TE_B/fall/between | the table gives 188.8 ps at slew 1107 ps (a straight ramp), load 67.88 fF; ngspice 202.6 ps (-6.8%, allowed 10.1 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at typ: the load run as the index and the driven preparation of the ena |
| sg13g2_ebufn_2/typ/delay/TE_B-Z@!A/fall | the table gives 210.8 ps at slew 1574 ps (a straight ramp), load 9.977 fF, Z starting at 1.2 V; ngspice 224.2 ps (-6.0%, allowed 11.2 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at typ in two ways, measured on the full library  |
| sg13g2_ebufn_2/typ/slew/TE_B-Z@!A/fall | the table gives 45.4 ps at slew 1574 ps (a straight ramp), load 9.977 fF, Z starting at 1.2 V; ngspice 60.1 ps (-24.5%, allowed 3.01 ps) from A=0 TE_B=1 | tool: as for the delay items of sg13g2_ebufn_2 Z at typ: the load run as the index and the driven preparation of the ena |
| sg13g2_ebufn_2/typ/delay/TE_B-Z@!A/fall/between | the table gives 88.28 ps at slew 77.1 ps (a straight ramp), load 13.43 fF, Z starting at 1.2 V; ngspice 98.74 ps (-10.6%, allowed 4.94 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at typ in two ways, measured on the full library  |
| sg13g2_ebufn_2/typ/slew/TE_B-Z@!A/fall/between | the table gives 34.34 ps at slew 77.1 ps (a straight ramp), load 13.43 fF, Z starting at 1.2 V; ngspice 48.89 ps (-29.8%, allowed 2.44 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at typ: the load run as the index and the driven preparation of the ena |
| sg13g2_ebufn_2/typ/delay/TE_B-Z@A/rise | the table gives 340.3 ps at slew 1574 ps (a straight ramp), load 35.48 fF, Z starting at 0 V; ngspice 376 ps (-9.5%, allowed 18.8 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at typ in two ways, measured on the full library  |
| sg13g2_ebufn_2/typ/slew/TE_B-Z@A/rise | the table gives 360.5 ps at slew 1574 ps (a straight ramp), load 35.48 fF, Z starting at 0 V; ngspice 389 ps (-7.3%, allowed 19.4 ps) from A=1 TE_B=1 | tool: as for the delay items of sg13g2_ebufn_2 Z at typ: the load run as the index and the driven preparation of the ena |
| sg13g2_ebufn_2/typ/delay/TE_B-Z@A/rise/between | the table gives 91.53 ps at slew 1730 ps (a straight ramp), load 13.43 fF, Z starting at 0 V; ngspice 163.9 ps (-44.2%, allowed 8.2 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sg13g2_ebufn_2 Z at typ in two ways, measured on the full library  |
| sg13g2_ebufn_2/typ/slew/TE_B-Z@A/rise/between | the table gives 262.2 ps at slew 1730 ps (a straight ramp), load 13.43 fF, Z starting at 0 V; ngspice 310.3 ps (-15.5%, allowed 15.5 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sg13g2_ebufn_2 Z at typ: the load run as the index and the driven preparation of the ena |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 120 | 3.41 % | 0.40 % | 3.98 % | 0.36 % |
| combinational | rise | 120 | 2.07 % | 0.09 % | 2.16 % | 0.25 % |
| non-unate | fall | 24 | 0.84 % | 0.16 % | 2.80 % | 0.31 % |
| non-unate | rise | 24 | 0.96 % | 0.12 % | 1.42 % | 0.18 % |
| three_state_enable | fall | 4 | 0.21 % | 0.10 % | 0.53 % | 0.36 % |
| three_state_enable | rise | 4 | 1.30 % | 0.60 % | 0.72 % | 0.19 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1uA. The worst vector is sg13g2_ebufn_2 Z TE_B three_state_enable !A output_current_fall at -1.72 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| data input | fall | 264 | 3.09 % | 0.13 % |
| data input | rise | 264 | 2.06 % | 0.11 % |
| enable input | fall | 16 | 0.29 % | 0.02 % |
| enable input | rise | 16 | 0.61 % | 0.01 % |
| inverter input | fall | 8 | 2.42 % | 0.43 % |
| inverter input | rise | 8 | 0.92 % | 0.29 % |
| select input | fall | 16 | 0.10 % | 0.02 % |
| select input | rise | 16 | 0.11 % | 0.04 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.
