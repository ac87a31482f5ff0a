<!-- Written by `python3 -m emrix report library --config configs/ff.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hd library at ff

This report gives the library that EMRIX wrote from `configs/ff.toml` at ff_n40C_1v95, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hd/ff/run.json, build/playback/sky130_fd_sc_hd/ff/playback.json, build/receiver/sky130_fd_sc_hd/ff/receiver.json, build/signoff/emrix_corners_full/report.json, build/signoff/emrix_corners_full/models/reference.ff.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/ff.toml
python3 -m emrix playback --config configs/ff.toml
python3 -m emrix receivers --config configs/ff.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib
signoff run signoff/emrix_corners_full.toml
python3 -m emrix report library --config configs/ff.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Decks | 76 |
| Points | 10852 |
| Decks simulated and from the cache | 76 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 1158.9 |
| Playback core-seconds | 336.8 |
| Receiver proof core-seconds | 277.4 |
| Characterisation wall time | 266.0 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | Y | 1 combinational | 10 by 10 |
| sky130_fd_sc_hd__nor3b_4 | Y | 3 combinational | 10 by 8 |
| sky130_fd_sc_hd__a221oi_1 | Y | 21 combinational | 10 by 13 |
| sky130_fd_sc_hd__mux2i_1 | Y | 6 combinational | 11 by 10 |
| sky130_fd_sc_hd__fa_2 | COUT, SUM | 18 combinational | 10 by 7 |
| sky130_fd_sc_hd__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 10 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 200 | 10.6 % | 200 | 9.4 % |
| sky130_fd_sc_hd__nor3b_4 | 480 | 13.8 % | 480 | 15.1 % |
| sky130_fd_sc_hd__a221oi_1 | 5460 | 15.6 % | 5460 | 10.3 % |
| sky130_fd_sc_hd__mux2i_1 | 1320 | 11.0 % | 1320 | 9.8 % |
| sky130_fd_sc_hd__fa_2 | 2520 | 9.8 % | 2520 | 13.6 % |
| sky130_fd_sc_hd__ebufn_2 | 280 | 5.0 % | 280 | 8.9 % |
| All cells | 10260 | 12.3 % | 10260 | 11.5 % |

## Signoff

`signoff run signoff/emrix_corners_full.toml` ended with the verdict OPEN. It gives a kit median error of 11.93 % at ff (kit_median_error_ff_plain_pct), the median |error| of every delay and slew entry against the kit's ff tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| ff/plain | 11.934 % (at most 25), the median of 20520 entries; sky130_fd_sc_hd__nor3b_4 is furthest, at 14.8% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 7 | 0 |
| liberty | open | 23 | 1 |
| arcs | open | 465 | 13 |
| reference | pass | 1 | 0 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hd__ebufn_2/ff/energy/Z | rise_power plus fall_power from A, when !TE_B, is 11.77 fJ at slew 10 ps, load 3.498 fF; in ngspice the supplies give 26.22 fJ beyond leakage and the load's CV2 | tool: signoff's energy check runs each load index of ebufn_2 Z as a capacitor beside the cell's own output, while the in |
| sky130_fd_sc_hd__ebufn_2/ff/slew/A-Z@!TE_B/fall | the table gives 84.15 ps at slew 1000 ps (a straight ramp), load 27.56 fF; ngspice 89.75 ps (-6.2%, allowed 4.49 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/slew/A-Z@!TE_B/fall/between | the table gives 51.95 ps at slew 1110 ps (a straight ramp), load 9.388 fF; ngspice 59.22 ps (-12.3%, allowed 2.96 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/delay/A-Z@!TE_B/rise/between | the table gives 92.86 ps at slew 38.09 ps (a straight ramp), load 9.388 fF; ngspice 113.7 ps (-18.3%, allowed 5.68 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ff in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ff/slew/A-Z@!TE_B/rise/between | the table gives 72.13 ps at slew 38.09 ps (a straight ramp), load 9.388 fF; ngspice 99.14 ps (-27.2%, allowed 4.96 ps) from A=0 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/delay/TE_B-Z@!A/fall | the table gives 120.6 ps at slew 282.3 ps (a straight ramp), load 4.321 fF, Z starting at 1.95 V; ngspice 129.6 ps (-6.9%, allowed 6.48 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ff in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ff/slew/TE_B-Z@!A/fall | the table gives 16.18 ps at slew 282.3 ps (a straight ramp), load 4.321 fF, Z starting at 1.95 V; ngspice 23.87 ps (-32.2%, allowed 2 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/delay/TE_B-Z@!A/fall/between | the table gives 104.9 ps at slew 87.8 ps (a straight ramp), load 19.92 fF, Z starting at 1.95 V; ngspice 111 ps (-5.5%, allowed 5.55 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ff in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ff/slew/TE_B-Z@!A/fall/between | the table gives 48.75 ps at slew 87.8 ps (a straight ramp), load 19.92 fF, Z starting at 1.95 V; ngspice 55.63 ps (-12.4%, allowed 2.78 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/delay/TE_B-Z@A/rise | the table gives 118.2 ps at slew 650.7 ps (a straight ramp), load 3.498 fF, Z starting at 0 V; ngspice 181.2 ps (-34.8%, allowed 9.06 ps) from A=1 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ff in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ff/slew/TE_B-Z@A/rise | the table gives 89.44 ps at slew 650.7 ps (a straight ramp), load 3.498 fF, Z starting at 0 V; ngspice 123.9 ps (-27.8%, allowed 6.2 ps) from A=1 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ff/delay/TE_B-Z@A/rise/between | the table gives 78.08 ps at slew 38.09 ps (a straight ramp), load 9.388 fF, Z starting at 0 V; ngspice 96.54 ps (-19.1%, allowed 4.83 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ff in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ff/slew/TE_B-Z@A/rise/between | the table gives 72.32 ps at slew 38.09 ps (a straight ramp), load 9.388 fF, Z starting at 0 V; ngspice 99.06 ps (-27.0%, allowed 4.95 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ff: the load run as the index and the driven preparation o |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 144 | 42.85 % | 0.87 % | 4.10 % | 0.26 % |
| combinational | rise | 144 | 1.75 % | 0.11 % | 1.46 % | 0.20 % |
| non-unate | fall | 56 | 1.84 % | 0.26 % | 1.41 % | 0.80 % |
| non-unate | rise | 56 | 1.20 % | 0.08 % | 2.47 % | 0.17 % |
| three_state_enable | fall | 4 | 0.51 % | 0.16 % | 1.03 % | 0.76 % |
| three_state_enable | rise | 4 | 0.73 % | 0.54 % | 1.86 % | 0.93 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hd__fa_2 SUM A combinational B&!CIN output_current_fall at -1.58 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| carry input | fall | 48 | 1.76 % | 0.12 % |
| carry input | rise | 48 | 0.92 % | 0.06 % |
| clock inverter input | fall | 8 | 0.43 % | 0.04 % |
| clock inverter input | rise | 8 | 1.41 % | 0.33 % |
| data input | fall | 328 | 1.57 % | 0.07 % |
| data input | rise | 328 | 3.85 % | 0.09 % |
| enable input | fall | 16 | 0.29 % | 0.03 % |
| enable input | rise | 16 | 0.58 % | 0.06 % |
| select input | fall | 16 | 0.61 % | 0.06 % |
| select input | rise | 16 | 1.03 % | 0.16 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Disable groups against the kit

A three_state_disable delay of sky130_fd_sc_hd__ebufn_2 ends when the current that the driver sends into Z, held at the rail opposite its driven level, has fallen to 10% of its driven value. The kit does not say how it times these groups, so this comparison is a report and not a gate. The kit's values come from its shipped Liberty of the corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib`, and are read for this table only.

The kit writes one disable group for both levels of A, so each written group stands beside the kit's table of the same edge. Each value is the mean over the loads of its table at one slew. Over the loads the written values vary by at most 0.00 ps and the kit's by at most 1.31 ps. The ratio is the written value over the kit's. The written slews 0.45, 1 and 1.22 ns have no row in the kit's table and are left out.

| When | Table | Slew (ns) | EMRIX (ps) | Kit (ps) | Difference (ps) | Ratio |
|---|---|---|---|---|---|---|
| !A | cell_rise | 0.01 | 21.4 | 32.4 | -10.9 | 0.66 |
| !A | cell_rise | 0.0230506 | 25.5 | 36.4 | -10.9 | 0.70 |
| !A | cell_rise | 0.0531329 | 31.2 | 45.0 | -13.8 | 0.69 |
| !A | cell_rise | 0.122474 | 35.5 | 53.1 | -17.6 | 0.67 |
| !A | cell_rise | 0.282311 | 34.9 | 58.2 | -23.4 | 0.60 |
| !A | cell_rise | 0.650743 | 16.4 | 49.5 | -33.1 | 0.33 |
| !A | cell_rise | 1.5 | -52.1 | 2.7 | -54.8 | -19.04 |
| A | cell_fall | 0.01 | 22.6 | 25.8 | -3.2 | 0.88 |
| A | cell_fall | 0.0230506 | 20.1 | 25.2 | -5.1 | 0.80 |
| A | cell_fall | 0.0531329 | 17.0 | 25.7 | -8.7 | 0.66 |
| A | cell_fall | 0.122474 | 10.1 | 21.0 | -11.0 | 0.48 |
| A | cell_fall | 0.282311 | -0.9 | 12.8 | -13.7 | -0.07 |
| A | cell_fall | 0.650743 | -24.9 | -3.3 | -21.6 | 7.63 |
| A | cell_fall | 1.5 | -79.9 | -39.7 | -40.3 | 2.01 |

## Limits against tt

Each limit of this library beside the same limit of the tt library `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib`, with the sign of its move. max_capacitance is in pF and max_transition in ns.

| Cell | Pin | Limit | tt | ff | Move |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__a221oi_1 | A2 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__a221oi_1 | B1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__a221oi_1 | B2 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__a221oi_1 | C1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__a221oi_1 | Y | max_capacitance | 0.05494162 | 0.07599874 | + |
| sky130_fd_sc_hd__a221oi_1 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__clkinv_8 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__clkinv_8 | Y | max_capacitance | 1.38154 | 1.771555 | + |
| sky130_fd_sc_hd__clkinv_8 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__ebufn_2 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__ebufn_2 | TE_B | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__ebufn_2 | Z | max_capacitance | 0.1254372 | 0.1721291 | + |
| sky130_fd_sc_hd__ebufn_2 | Z | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__fa_2 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__fa_2 | B | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__fa_2 | CIN | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__fa_2 | COUT | max_capacitance | 0.2929786 | 0.3872779 | + |
| sky130_fd_sc_hd__fa_2 | COUT | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__fa_2 | SUM | max_capacitance | 0.288401 | 0.3790382 | + |
| sky130_fd_sc_hd__fa_2 | SUM | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__mux2i_1 | A0 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__mux2i_1 | A1 | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__mux2i_1 | S | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__mux2i_1 | Y | max_capacitance | 0.06867453 | 0.09888692 | + |
| sky130_fd_sc_hd__mux2i_1 | Y | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__nor3b_4 | A | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__nor3b_4 | B | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__nor3b_4 | C_N | max_transition | 1.5 | 1.5 | 0 |
| sky130_fd_sc_hd__nor3b_4 | Y | max_capacitance | 0.1464943 | 0.201426 | + |
| sky130_fd_sc_hd__nor3b_4 | Y | max_transition | 1.5 | 1.5 | 0 |
