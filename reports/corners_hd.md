<!-- Written by `python3 -m emrix report corners --library sky130_fd_sc_hd --jobs 4` at commit 02116fa. Run the command again rather than editing this file. -->
# Corners of the hd cells

This report sets the sky130_fd_sc_hd library at its corners tt, ss, ff side by side. Each library takes its VDD, temperature and thresholds from the header of the kit's shipped Liberty of its corner, and its device models from the kit's model section of the same name.

The figures come from the full run of each corner. The report reads the run records in `build/lib/sky130_fd_sc_hd/CORNER/run.json`, the proof records in `build/playback/sky130_fd_sc_hd/` and `build/receiver/sky130_fd_sc_hd/`, signoff's `report.json` and `models/reference.CORNER.csv` of each signoff configuration, the step records in `build/ci_steps.jsonl` and the written libraries. It fails when any of them is missing or unreadable, or when signoff or a proof judged another library than the run wrote.

## Runs

You can repeat the runs with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix playback --config configs/tt.toml
python3 -m emrix receivers --config configs/tt.toml
python3 -m emrix characterize --config configs/ss.toml
python3 -m emrix playback --config configs/ss.toml
python3 -m emrix receivers --config configs/ss.toml
python3 -m emrix characterize --config configs/ff.toml
python3 -m emrix playback --config configs/ff.toml
python3 -m emrix receivers --config configs/ff.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib
signoff run signoff/emrix.toml
signoff run signoff/emrix_ss_full.toml
signoff run signoff/emrix_corners_full.toml
python3 -m emrix report corners --library sky130_fd_sc_hd --jobs 4
```

| Corner | Operating conditions | VDD | Temperature | Configuration | Library | Commit | Signoff configuration | Its verdict |
|---|---|---|---|---|---|---|---|---|
| tt | tt_025C_1v80 | 1.8 V | 25 C | `configs/tt.toml` | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | `22eedb2` | `signoff/emrix.toml` | OPEN |
| ss | ss_100C_1v60 | 1.6 V | 100 C | `configs/ss.toml` | `build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` | `22eedb2` | `signoff/emrix_ss_full.toml` | FAIL |
| ff | ff_n40C_1v95 | 1.95 V | -40 C | `configs/ff.toml` | `build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` | `22eedb2` | `signoff/emrix_corners_full.toml` | OPEN |

## Error against the kit

signoff's reference check compares every delay and slew table with the kit's table of the same corner, and bounds the median |error| of all entries. The medians of the delay and of the slew entries alone are taken here from its csv. Each error is relative to the magnitude of the kit's entry, since the kit holds negative delays where the output moves before the input's midpoint. The arcs column counts signoff's arcs items of the corner alone and names the cells of those that did not pass.

A corner whose median misses the bound is left out of the signoff configurations that CI runs and stands in `signoff/pending` with its error. Its library is still written and proved, and its own signoff configuration judges it. The verdict of a signoff configuration covers every check and every corner it names, so a corner that passes shares the verdict of one that misses.

| Corner | Entries | Kit median, signoff's figure | Median of delays | Median of slews | Bound | signoff's item | Arcs items passed | Standing |
|---|---|---|---|---|---|---|---|---|
| tt | 16236 | 19.60 % | 19.9 % | 19.2 % | 25 % | pass | 412 of 425, misses in sky130_fd_sc_hd__ebufn_2 | meets the kit median |
| ss | 20124 | 27.48 % | 29.1 % | 25.9 % | 25 % | fail | 445 of 455, misses in sky130_fd_sc_hd__ebufn_2 | left out, listed as `emrix_corners*:liberty:ss/present` |
| ff | 20520 | 11.93 % | 12.3 % | 11.5 % | 25 % | pass | 413 of 425, misses in sky130_fd_sc_hd__ebufn_2 | meets the kit median |

## Proofs

Playback drives the interpolated CCS vectors into unseen points and compares delay and slew with a direct run. The charge proof integrates every vector against its load. The receiver proof compares every written receiver capacitance at unseen points with an independent deck. Each gate is the one of the tt library, and a playback point passes within 5% or 2 ps, whichever is larger, so a worst delay error above 5% can pass on a short delay.

| Corner | Playback points | Worst delay | Worst slew | Vectors in charge | Worst charge | Receiver values | Worst receiver | Strict lint |
|---|---|---|---|---|---|---|---|---|
| tt | 408, 0 missed | 20.47 % | 6.47 % | 8118, 0 off | -1.45 % | 834, 0 missed | 3.76 % | passed |
| ss | 408, 0 missed | 5.84 % | 4.23 % | 10062, 0 off | -1.40 % | 832, 0 missed | 3.69 % | passed |
| ff | 408, 0 missed | 42.85 % | 4.10 % | 10260, 0 off | -1.58 % | 832, 0 missed | 3.85 % | passed |

## Steps

Core-seconds of a step are those of the whole step, Python and ngspice together, and the commit is the one checked out when the step ran.

| Corner | Step | Command | Commit | Core-seconds | Exit status |
|---|---|---|---|---|---|
| tt | characterisation | `python3 -m emrix characterize --config configs/tt.toml --jobs 4` | 22eedb2 | 849 | 0 |
| tt | playback | `python3 -m emrix playback --config configs/tt.toml --jobs 4` | 22eedb2 | 320 | 0 |
| tt | receivers | `python3 -m emrix receivers --config configs/tt.toml --jobs 4` | 22eedb2 | 218 | 0 |
| tt | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | 22eedb2 | 6 | 0 |
| tt | signoff | `signoff run signoff/emrix.toml` | 22eedb2 | 152 | 0 |
| ss | characterisation | `python3 -m emrix characterize --config configs/ss.toml --jobs 4` | 22eedb2 | 1412 | 0 |
| ss | playback | `python3 -m emrix playback --config configs/ss.toml --jobs 4` | 22eedb2 | 397 | 0 |
| ss | receivers | `python3 -m emrix receivers --config configs/ss.toml --jobs 4` | 22eedb2 | 230 | 0 |
| ss | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` | 22eedb2 | 6 | 0 |
| ss | signoff | `signoff run signoff/emrix_ss_full.toml` | 22eedb2 | 17 | 1 |
| ff | characterisation | `python3 -m emrix characterize --config configs/ff.toml --jobs 4` | 22eedb2 | 940 | 0 |
| ff | playback | `python3 -m emrix playback --config configs/ff.toml --jobs 4` | 22eedb2 | 335 | 0 |
| ff | receivers | `python3 -m emrix receivers --config configs/ff.toml --jobs 4` | 22eedb2 | 232 | 0 |
| ff | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` | 22eedb2 | 5 | 0 |
| ff | signoff | `signoff run signoff/emrix_corners_full.toml` | 22eedb2 | 16 | 0 |

## Characterisation time

The run records give the decks of each characterisation. Their core-seconds are the processor time of the ngspice processes alone, so decks taken from the cache add none.

| Corner | Decks | Simulated | From the cache | Transients | ngspice core-seconds | Wall seconds | Jobs |
|---|---|---|---|---|---|---|---|
| tt | 56 | 56 | 0 | 8248 | 816 | 230 | 4 |
| ss | 56 | 56 | 0 | 10220 | 1366 | 386 | 4 |
| ff | 56 | 56 | 0 | 10404 | 899 | 263 | 4 |

## Limits per pin

EMRIX derives each limit as the least largest index over every table kind that uses the pin. max_capacitance is in pF and max_transition in ns. Each sign gives the move from tt, + for a larger limit and - for a smaller one.

| Cell | Pin | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__a221oi_1 | A2 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__a221oi_1 | B1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__a221oi_1 | B2 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__a221oi_1 | C1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__a221oi_1 | Y | max_capacitance (pF) | 0.0549416 | 0.118266 (+) | 0.0759987 (+) |
| sky130_fd_sc_hd__a221oi_1 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__clkinv_8 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__clkinv_8 | Y | max_capacitance (pF) | 1.38154 | 2.82518 (+) | 1.77155 (+) |
| sky130_fd_sc_hd__clkinv_8 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__ebufn_2 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__ebufn_2 | TE_B | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__ebufn_2 | Z | max_capacitance (pF) | 0.125437 | 0.263987 (+) | 0.172129 (+) |
| sky130_fd_sc_hd__ebufn_2 | Z | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__fa_2 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__fa_2 | B | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__fa_2 | CIN | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__fa_2 | COUT | max_capacitance (pF) | 0.292979 | 0.629435 (+) | 0.387278 (+) |
| sky130_fd_sc_hd__fa_2 | COUT | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__fa_2 | SUM | max_capacitance (pF) | 0.288401 | 0.621043 (+) | 0.379038 (+) |
| sky130_fd_sc_hd__fa_2 | SUM | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__mux2i_1 | A0 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__mux2i_1 | A1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__mux2i_1 | S | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__mux2i_1 | Y | max_capacitance (pF) | 0.0686745 | 0.14268 (+) | 0.0988869 (+) |
| sky130_fd_sc_hd__mux2i_1 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__nor3b_4 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__nor3b_4 | B | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__nor3b_4 | C_N | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hd__nor3b_4 | Y | max_capacitance (pF) | 0.146494 | 0.319682 (+) | 0.201426 (+) |
| sky130_fd_sc_hd__nor3b_4 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |

## Three-state stand-in

EMRIX writes each load index of a three-state output as the deck's load capacitor plus the pin's own capacitance C_Z, because OpenSTA adds a driver pin's capacitance to its net. signoff's arcs check runs each index as the capacitor itself and prepares an enabled output otherwise, so its items of these tables stand in `signoff/pending` under 'tool:' rows. The stand-in takes their place. For each three-state output it runs the characteriser's own decks, with the DC preparation of the tables, for the combinational group and both enable groups at the middle grid point and at the middle of the middle slew and load interval, with the index less C_Z as the load. A value passes within 5 % or 2 ps, whichever is larger, and the worst difference is the value nearest its bound. The same points run once more with the index itself as the capacitor, as signoff's check runs them. The load cause is the table against that run, its largest value in ps and in percent with their signs and the median of its size. The report runs these decks on the library of each corner named under Runs.

| Corner | C_Z (fF) | Values | Past the bound | Worst difference | Share of its bound | Verdict | Load cause, largest (ps) | Largest (%) | Median size (ps) | Median size (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.081 | 16 | 0 | +0.76 ps (+2.16 %) | 38 % | pass | -32.99 | -29.4 | 19.07 | 17.0 |
| ss | 3.166 | 16 | 0 | -4.95 ps (-1.44 %) | 29 % | pass | -48.67 | -24.3 | 28.29 | 13.3 |
| ff | 2.998 | 16 | 0 | -3.58 ps (-2.06 %) | 41 % | pass | -31.01 | -25.7 | 14.81 | 13.8 |

Every value lies within the bound.

Times are in ps, slews in ns and loads in fF. A difference is the table less ngspice, in percent of ngspice's value.

| Corner | Group | Table | Point | Slew | Index | Deck load | Table | ngspice | Difference | Verdict | ngspice at the index | Load cause |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.2823 | 11 | 7.92 | 190.40 | 190.40 | +0.00 ps (+0.0 %) | passes | 215.48 | -25.08 ps (-11.6 %) |
| tt | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.2823 | 11 | 7.92 | 105.07 | 105.07 | +0.00 ps (+0.0 %) | passes | 138.06 | -32.99 ps (-23.9 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.2823 | 11 | 7.92 | 234.31 | 234.31 | -0.00 ps (-0.0 %) | passes | 244.48 | -10.16 ps (-4.2 %) |
| tt | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.2823 | 11 | 7.92 | 45.31 | 45.31 | +0.00 ps (+0.0 %) | passes | 55.11 | -9.79 ps (-17.8 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.2024 | 8.618 | 5.536 | 155.52 | 157.80 | -2.28 ps (-1.4 %) | passes | 183.19 | -27.67 ps (-15.1 %) |
| tt | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.2024 | 8.618 | 5.536 | 79.17 | 79.10 | +0.07 ps (+0.1 %) | passes | 112.12 | -32.95 ps (-29.4 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.2024 | 8.618 | 5.536 | 190.57 | 192.91 | -2.34 ps (-1.2 %) | passes | 203.64 | -13.07 ps (-6.4 %) |
| tt | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.2024 | 8.618 | 5.536 | 36.20 | 35.43 | +0.76 ps (+2.2 %) | passes | 45.57 | -9.37 ps (-20.6 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.2823 | 11 | 7.92 | 181.69 | 181.69 | -0.00 ps (-0.0 %) | passes | 191.59 | -9.90 ps (-5.2 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.2823 | 11 | 7.92 | 43.10 | 43.03 | +0.07 ps (+0.2 %) | passes | 53.67 | -10.57 ps (-19.7 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.2024 | 8.618 | 5.536 | 146.86 | 149.55 | -2.69 ps (-1.8 %) | passes | 159.83 | -12.97 ps (-8.1 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.2024 | 8.618 | 5.536 | 33.38 | 33.56 | -0.17 ps (-0.5 %) | passes | 44.43 | -11.05 ps (-24.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.2823 | 11 | 7.92 | 198.99 | 198.99 | +0.00 ps (+0.0 %) | passes | 225.97 | -26.97 ps (-11.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.2823 | 11 | 7.92 | 120.94 | 120.94 | +0.00 ps (+0.0 %) | passes | 149.63 | -28.69 ps (-19.2 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.2024 | 8.618 | 5.536 | 148.31 | 150.95 | -2.64 ps (-1.8 %) | passes | 177.21 | -28.90 ps (-16.3 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.2024 | 8.618 | 5.536 | 90.10 | 88.91 | +1.19 ps (+1.3 %) | passes | 118.59 | -28.48 ps (-24.0 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.63 | 14.66 | 11.49 | 418.35 | 418.35 | +0.00 ps (+0.0 %) | passes | 455.32 | -36.97 ps (-8.1 %) |
| ss | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.63 | 14.66 | 11.49 | 205.46 | 205.46 | +0.00 ps (+0.0 %) | passes | 253.79 | -48.33 ps (-19.0 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.63 | 14.66 | 11.49 | 467.50 | 467.50 | +0.00 ps (+0.0 %) | passes | 483.38 | -15.87 ps (-3.3 %) |
| ss | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.63 | 14.66 | 11.49 | 94.21 | 94.21 | +0.00 ps (+0.0 %) | passes | 111.20 | -16.98 ps (-15.3 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.54 | 10.93 | 7.765 | 354.31 | 355.48 | -1.17 ps (-0.3 %) | passes | 392.78 | -38.47 ps (-9.8 %) |
| ss | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.54 | 10.93 | 7.765 | 148.91 | 148.38 | +0.53 ps (+0.4 %) | passes | 196.59 | -47.68 ps (-24.3 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.54 | 10.93 | 7.765 | 411.36 | 414.06 | -2.71 ps (-0.7 %) | passes | 430.97 | -19.62 ps (-4.6 %) |
| ss | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.54 | 10.93 | 7.765 | 72.56 | 72.41 | +0.15 ps (+0.2 %) | passes | 89.22 | -16.66 ps (-18.7 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.63 | 14.66 | 11.49 | 369.37 | 369.37 | +0.00 ps (+0.0 %) | passes | 385.06 | -15.69 ps (-4.1 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.63 | 14.66 | 11.49 | 91.44 | 91.44 | +0.00 ps (+0.0 %) | passes | 109.26 | -17.82 ps (-16.3 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.54 | 10.93 | 7.765 | 323.50 | 325.56 | -2.07 ps (-0.6 %) | passes | 342.09 | -18.59 ps (-5.4 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.54 | 10.93 | 7.765 | 69.14 | 69.31 | -0.17 ps (-0.3 %) | passes | 87.29 | -18.15 ps (-20.8 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.63 | 14.66 | 11.49 | 425.07 | 425.07 | +0.00 ps (+0.0 %) | passes | 466.89 | -41.82 ps (-9.0 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.63 | 14.66 | 11.49 | 245.46 | 245.46 | +0.00 ps (+0.0 %) | passes | 285.74 | -40.28 ps (-14.1 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.54 | 10.93 | 7.765 | 337.98 | 342.93 | -4.95 ps (-1.4 %) | passes | 386.65 | -48.67 ps (-12.6 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.54 | 10.93 | 7.765 | 184.76 | 186.16 | -1.40 ps (-0.8 %) | passes | 226.24 | -41.48 ps (-18.3 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.45 | 12.27 | 9.277 | 143.26 | 143.27 | -0.01 ps (-0.0 %) | passes | 162.74 | -19.48 ps (-12.0 %) |
| ff | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.45 | 12.27 | 9.277 | 99.13 | 99.13 | -0.00 ps (-0.0 %) | passes | 125.60 | -26.47 ps (-21.1 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.45 | 12.27 | 9.277 | 235.51 | 235.51 | -0.00 ps (-0.0 %) | passes | 242.93 | -7.42 ps (-3.1 %) |
| ff | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.45 | 12.27 | 9.277 | 43.22 | 43.22 | -0.00 ps (-0.0 %) | passes | 48.82 | -5.61 ps (-11.5 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.3662 | 9.388 | 6.391 | 122.74 | 123.51 | -0.77 ps (-0.6 %) | passes | 143.06 | -20.32 ps (-14.2 %) |
| ff | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.3662 | 9.388 | 6.391 | 74.13 | 73.63 | +0.50 ps (+0.7 %) | passes | 99.79 | -25.66 ps (-25.7 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.3662 | 9.388 | 6.391 | 203.82 | 205.89 | -2.07 ps (-1.0 %) | passes | 213.95 | -10.13 ps (-4.7 %) |
| ff | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.3662 | 9.388 | 6.391 | 34.92 | 35.23 | -0.31 ps (-0.9 %) | passes | 40.89 | -5.97 ps (-14.6 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.45 | 12.27 | 9.277 | 178.84 | 178.84 | +0.00 ps (+0.0 %) | passes | 186.00 | -7.16 ps (-3.9 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.45 | 12.27 | 9.277 | 37.35 | 37.35 | +0.00 ps (+0.0 %) | passes | 43.62 | -6.27 ps (-14.4 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.3662 | 9.388 | 6.391 | 153.43 | 154.81 | -1.39 ps (-0.9 %) | passes | 162.52 | -9.09 ps (-5.6 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.3662 | 9.388 | 6.391 | 29.55 | 29.73 | -0.19 ps (-0.6 %) | passes | 36.13 | -6.58 ps (-18.2 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.45 | 12.27 | 9.277 | 220.85 | 220.84 | +0.01 ps (+0.0 %) | passes | 247.61 | -26.75 ps (-10.8 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.45 | 12.27 | 9.277 | 143.58 | 143.57 | +0.01 ps (+0.0 %) | passes | 165.88 | -22.30 ps (-13.4 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.3662 | 9.388 | 6.391 | 170.54 | 174.12 | -3.58 ps (-2.1 %) | passes | 201.56 | -31.01 ps (-15.4 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.3662 | 9.388 | 6.391 | 109.05 | 109.85 | -0.80 ps (-0.7 %) | passes | 132.46 | -23.41 ps (-17.7 %) |
