<!-- Written by `python3 -m emrix report library --config configs/ss.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# The sky130_fd_sc_hd library at ss

This report gives the library that EMRIX wrote from `configs/ss.toml` at ss_100C_1v60, with its proofs, its lint and signoff's judgement. The figures come from build/lib/sky130_fd_sc_hd/ss/run.json, build/playback/sky130_fd_sc_hd/ss/playback.json, build/receiver/sky130_fd_sc_hd/ss/receiver.json, build/signoff/emrix_ss_full/report.json, build/signoff/emrix_ss_full/models/reference.ss.csv and the written library as it stands.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
python3 -m emrix characterize --config configs/ss.toml
python3 -m emrix playback --config configs/ss.toml
python3 -m emrix receivers --config configs/ss.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib
signoff run signoff/emrix_ss_full.toml
python3 -m emrix report library --config configs/ss.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Decks | 76 |
| Points | 10706 |
| Decks simulated and from the cache | 76 and 0 |
| ngspice workers | 5 |
| Characterisation core-seconds | 1914.7 |
| Playback core-seconds | 486.6 |
| Receiver proof core-seconds | 258.3 |
| Characterisation wall time | 424.2 s |

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Cells

| Cell | Outputs | Timing groups | Grid (slews by loads) |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | Y | 1 combinational | 11 by 10 |
| sky130_fd_sc_hd__nor3b_4 | Y | 3 combinational | 11 by 8 |
| sky130_fd_sc_hd__a221oi_1 | Y | 21 combinational | 11 by 11 |
| sky130_fd_sc_hd__mux2i_1 | Y | 6 combinational | 12 by 8 |
| sky130_fd_sc_hd__fa_2 | COUT, SUM | 18 combinational | 11 by 7 |
| sky130_fd_sc_hd__ebufn_2 | Z | 1 combinational, 2 three_state_disable, 2 three_state_enable | 11 by 7 |

## Error against the kit

Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

| Cell | Delay entries | Delay median | Slew entries | Slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 220 | 18.2 % | 220 | 19.3 % |
| sky130_fd_sc_hd__nor3b_4 | 528 | 26.4 % | 528 | 26.6 % |
| sky130_fd_sc_hd__a221oi_1 | 5082 | 30.0 % | 5082 | 26.9 % |
| sky130_fd_sc_hd__mux2i_1 | 1152 | 25.6 % | 1152 | 15.4 % |
| sky130_fd_sc_hd__fa_2 | 2772 | 31.1 % | 2772 | 25.8 % |
| sky130_fd_sc_hd__ebufn_2 | 308 | 25.0 % | 308 | 27.4 % |
| All cells | 10062 | 29.1 % | 10062 | 25.9 % |

## Signoff

`signoff run signoff/emrix_ss_full.toml` ended with the verdict FAIL. It gives a kit median error of 27.48 % at ss (kit_median_error_ss_plain_pct), the median |error| of every delay and slew entry against the kit's ss tables, where the bound is 25 %. The checks below cover every corner of that configuration.

| Reference item | What signoff says |
|---|---|
| ss/plain | 27.476 % (at most 25), the median of 20124 entries; sky130_fd_sc_hd__fa_2 is furthest, at 29.2% |

| Check | Status | Items | Failed |
|---|---|---|---|
| lock | pass | 1 | 0 |
| logic | pass | 7 | 0 |
| liberty | pass | 22 | 0 |
| arcs | open | 495 | 11 |
| reference | fail | 1 | 1 |
| spec | n/a | 0 | 0 |
| rebuilt | n/a | 0 | 0 |
| goals | n/a | 0 | 0 |
| faults | n/a | 0 | 0 |

The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as shown.

| Item | What signoff saw | Open under |
|---|---|---|
| sky130_fd_sc_hd__ebufn_2/ss/energy/Z | rise_power plus fall_power from A, when !TE_B, is 7.527 fJ at slew 10 ps, load 3.666 fF; in ngspice the supplies give 17.55 fJ beyond leakage and the load's CV2 | tool: signoff's energy check runs each load index of ebufn_2 Z as a capacitor beside the cell's own output, while the in |
| sky130_fd_sc_hd__ebufn_2/ss/slew/A-Z@!TE_B/fall | the table gives 94.21 ps at slew 630 ps (a straight ramp), load 14.66 fF; ngspice 111.4 ps (-15.5%, allowed 5.57 ps) from A=1 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ss/slew/A-Z@!TE_B/fall/between | the table gives 72.56 ps at slew 540 ps (a straight ramp), load 10.93 fF; ngspice 89.41 ps (-18.8%, allowed 4.47 ps) from A=1 TE_B=0; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ss/delay/A-Z@!TE_B/rise | the table gives 345.7 ps at slew 1000 ps (a straight ramp), load 3.666 fF; ngspice 392 ps (-11.8%, allowed 19.6 ps) from A=0 TE_B=0 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ss in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ss/slew/A-Z@!TE_B/rise | the table gives 52.31 ps at slew 1000 ps (a straight ramp), load 3.666 fF; ngspice 93.53 ps (-44.1%, allowed 4.68 ps) from A=0 TE_B=0 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ss/delay/TE_B-Z@!A/fall | the table gives 88.04 ps at slew 28.17 ps (a straight ramp), load 3.666 fF, Z starting at 1.6 V; ngspice 105.3 ps (-16.4%, allowed 5.27 ps) from A=0 TE_B=1 | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ss in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ss/slew/TE_B-Z@!A/fall | the table gives 18.35 ps at slew 28.17 ps (a straight ramp), load 3.666 fF, Z starting at 1.6 V; ngspice 40.19 ps (-54.4%, allowed 2.01 ps) from A=0 TE_B=1 | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ss/delay/TE_B-Z@!A/fall/between | the table gives 193.4 ps at slew 19.09 ps (a straight ramp), load 25.24 fF, Z starting at 1.6 V; ngspice 205.1 ps (-5.7%, allowed 10.3 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ss in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ss/slew/TE_B-Z@!A/fall/between | the table gives 147.9 ps at slew 19.09 ps (a straight ramp), load 25.24 fF, Z starting at 1.6 V; ngspice 166.3 ps (-11.1%, allowed 8.32 ps) from A=0 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |
| sky130_fd_sc_hd__ebufn_2/ss/delay/TE_B-Z@A/rise/between | the table gives 416.2 ps at slew 815 ps (a straight ramp), load 10.93 fF, Z starting at 0 V; ngspice 470.2 ps (-11.5%, allowed 23.5 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: signoff's arcs check differs from the tables of sky130_fd_sc_hd__ebufn_2 Z at ss in two ways, measured on the full |
| sky130_fd_sc_hd__ebufn_2/ss/slew/TE_B-Z@A/rise/between | the table gives 219.9 ps at slew 815 ps (a straight ramp), load 10.93 fF, Z starting at 0 V; ngspice 268.3 ps (-18.1%, allowed 13.4 ps) from A=1 TE_B=1; if the entries around it are right, the index needs more points | tool: as for the delay items of sky130_fd_sc_hd__ebufn_2 Z at ss: the load run as the index and the driven preparation o |

The verdict covers the cells in the library. The 39 open items of the project stand in signoff/pending.

## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond 5 % or 2 ps, whichever is larger. 0 points missed.

| Arc class | Output edge | Points | Delay worst | Delay median | Slew worst | Slew median |
|---|---|---|---|---|---|---|
| combinational | fall | 144 | 5.84 % | 0.89 % | 4.23 % | 0.60 % |
| combinational | rise | 144 | 2.13 % | 0.13 % | 2.77 % | 0.27 % |
| non-unate | fall | 56 | 2.35 % | 0.23 % | 1.42 % | 0.41 % |
| non-unate | rise | 56 | 1.39 % | 0.13 % | 2.91 % | 0.16 % |
| three_state_enable | fall | 4 | 0.64 % | 0.17 % | 0.88 % | 0.42 % |
| three_state_enable | rise | 4 | 1.39 % | 0.83 % | 2.51 % | 1.23 % |

The charge of each vector is compared with its load index times VDD, in the library's current_unit of 1mA. The worst vector is sky130_fd_sc_hd__a221oi_1 Y C1 combinational !A1&A2&!B1&B2 output_current_rise at -1.40 %, and 0 vectors lie outside the bound of 5 %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond 5 % or 0.1 fF, whichever is larger. 0 values or pin tables missed.

| Pin class | Input edge | Values | Worst | Median |
|---|---|---|---|---|
| carry input | fall | 48 | 0.73 % | 0.07 % |
| carry input | rise | 48 | 1.70 % | 0.05 % |
| clock inverter input | fall | 8 | 1.37 % | 0.02 % |
| clock inverter input | rise | 8 | 0.64 % | 0.11 % |
| data input | fall | 328 | 2.73 % | 0.07 % |
| data input | rise | 328 | 3.69 % | 0.13 % |
| enable input | fall | 16 | 0.16 % | 0.04 % |
| enable input | rise | 16 | 0.71 % | 0.02 % |
| select input | fall | 16 | 0.39 % | 0.04 % |
| select input | rise | 16 | 0.72 % | 0.11 % |

Every timing group except three_state_disable carries output_current vectors.

## Lint

`python3 -m emrix lint --strict` gives 0 findings on the written library.

## Disable groups against the kit

A three_state_disable delay of sky130_fd_sc_hd__ebufn_2 ends when the current that the driver sends into Z, held at the rail opposite its driven level, has fallen to 10% of its driven value. The kit does not say how it times these groups, so this comparison is a report and not a gate. The kit's values come from its shipped Liberty of the corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib`, and are read for this table only.

The kit writes one disable group for both levels of A, so each written group stands beside the kit's table of the same edge. Each value is the mean over the loads of its table at one slew. Over the loads the written values vary by at most 0.00 ps and the kit's by at most 9.82 ps. The ratio is the written value over the kit's. The written slews 0.45, 1, 2.98 and 3.86 ns have no row in the kit's table and are left out.

| When | Table | Slew (ns) | EMRIX (ps) | Kit (ps) | Difference (ps) | Ratio |
|---|---|---|---|---|---|---|
| !A | cell_rise | 0.01 | 46.3 | 83.0 | -36.7 | 0.56 |
| !A | cell_rise | 0.0281727 | 53.9 | 92.6 | -38.7 | 0.58 |
| !A | cell_rise | 0.0793701 | 75.2 | 117.5 | -42.3 | 0.64 |
| !A | cell_rise | 0.223607 | 110.4 | 176.8 | -66.4 | 0.62 |
| !A | cell_rise | 0.629961 | 167.3 | 280.4 | -113.1 | 0.60 |
| !A | cell_rise | 1.77477 | 239.5 | 464.5 | -225.0 | 0.52 |
| !A | cell_rise | 5 | 270.3 | 756.8 | -486.5 | 0.36 |
| A | cell_fall | 0.01 | 45.3 | 61.3 | -16.0 | 0.74 |
| A | cell_fall | 0.0281727 | 41.6 | 63.1 | -21.5 | 0.66 |
| A | cell_fall | 0.0793701 | 35.3 | 65.3 | -30.0 | 0.54 |
| A | cell_fall | 0.223607 | 12.0 | 56.1 | -44.1 | 0.21 |
| A | cell_fall | 0.629961 | -37.5 | 14.9 | -52.4 | -2.52 |
| A | cell_fall | 1.77477 | -174.6 | -94.4 | -80.2 | 1.85 |
| A | cell_fall | 5 | -560.6 | -429.1 | -131.5 | 1.31 |

## Limits against tt

Each limit of this library beside the same limit of the tt library `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib`, with the sign of its move. max_capacitance is in pF and max_transition in ns.

| Cell | Pin | Limit | tt | ss | Move |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__a221oi_1 | A2 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__a221oi_1 | B1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__a221oi_1 | B2 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__a221oi_1 | C1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__a221oi_1 | Y | max_capacitance | 0.05494162 | 0.1182656 | + |
| sky130_fd_sc_hd__a221oi_1 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__clkinv_8 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__clkinv_8 | Y | max_capacitance | 1.38154 | 2.825175 | + |
| sky130_fd_sc_hd__clkinv_8 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__ebufn_2 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__ebufn_2 | TE_B | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__ebufn_2 | Z | max_capacitance | 0.1254372 | 0.263987 | + |
| sky130_fd_sc_hd__ebufn_2 | Z | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__fa_2 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__fa_2 | B | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__fa_2 | CIN | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__fa_2 | COUT | max_capacitance | 0.2929786 | 0.629435 | + |
| sky130_fd_sc_hd__fa_2 | COUT | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__fa_2 | SUM | max_capacitance | 0.288401 | 0.6210426 | + |
| sky130_fd_sc_hd__fa_2 | SUM | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__mux2i_1 | A0 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__mux2i_1 | A1 | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__mux2i_1 | S | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__mux2i_1 | Y | max_capacitance | 0.06867453 | 0.1426797 | + |
| sky130_fd_sc_hd__mux2i_1 | Y | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__nor3b_4 | A | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__nor3b_4 | B | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__nor3b_4 | C_N | max_transition | 1.5 | 5 | + |
| sky130_fd_sc_hd__nor3b_4 | Y | max_capacitance | 0.1464943 | 0.3196816 | + |
| sky130_fd_sc_hd__nor3b_4 | Y | max_transition | 1.5 | 5 | + |
