<!-- Written by `python3 -m emrix report corners --library sky130_fd_sc_hdll --jobs 4` at commit 02116fa. Run the command again rather than editing this file. -->
# Corners of the hdll twins

This report sets the sky130_fd_sc_hdll library at its corners tt, ss, ff side by side. Each library takes its VDD, temperature and thresholds from the header of the kit's shipped Liberty of its corner, and its device models from the kit's model section of the same name. The hd library's ss and ff corners are other corners, so the hdll twins are not compared with it here.

The figures come from the full run of each corner. The report reads the run records in `build/lib/sky130_fd_sc_hdll/CORNER/run.json`, the proof records in `build/playback/sky130_fd_sc_hdll/` and `build/receiver/sky130_fd_sc_hdll/`, signoff's `report.json` and `models/reference.CORNER.csv` of each signoff configuration, the step records in `build/ci_steps.jsonl` and the written libraries. It fails when any of them is missing or unreadable, or when signoff or a proof judged another library than the run wrote.

## Runs

You can repeat the runs with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_tt.toml
python3 -m emrix playback --config configs/hdll_tt.toml
python3 -m emrix receivers --config configs/hdll_tt.toml
python3 -m emrix characterize --config configs/hdll_ss.toml
python3 -m emrix playback --config configs/hdll_ss.toml
python3 -m emrix receivers --config configs/hdll_ss.toml
python3 -m emrix characterize --config configs/hdll_ff.toml
python3 -m emrix playback --config configs/hdll_ff.toml
python3 -m emrix receivers --config configs/hdll_ff.toml
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib
signoff run signoff/emrix_hdll_full.toml
signoff run signoff/emrix_hdll_ss_full.toml
signoff run signoff/emrix_hdll_corners_full.toml
python3 -m emrix report corners --library sky130_fd_sc_hdll --jobs 4
```

| Corner | Operating conditions | VDD | Temperature | Configuration | Library | Commit | Signoff configuration | Its verdict |
|---|---|---|---|---|---|---|---|---|
| tt | tt_025C_1v80 | 1.8 V | 25 C | `configs/hdll_tt.toml` | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | `22eedb2` | `signoff/emrix_hdll_full.toml` | OPEN |
| ss | ss_n40C_1v44 | 1.44 V | -40 C | `configs/hdll_ss.toml` | `build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib` | `22eedb2` | `signoff/emrix_hdll_ss_full.toml` | FAIL |
| ff | ff_100C_1v95 | 1.95 V | 100 C | `configs/hdll_ff.toml` | `build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` | `22eedb2` | `signoff/emrix_hdll_corners_full.toml` | OPEN |

## Error against the kit

signoff's reference check compares every delay and slew table with the kit's table of the same corner, and bounds the median |error| of all entries. The medians of the delay and of the slew entries alone are taken here from its csv. Each error is relative to the magnitude of the kit's entry, since the kit holds negative delays where the output moves before the input's midpoint. The arcs column counts signoff's arcs items of the corner alone and names the cells of those that did not pass.

A corner whose median misses the bound is left out of the signoff configurations that CI runs and stands in `signoff/pending` with its error. Its library is still written and proved, and its own signoff configuration judges it. The verdict of a signoff configuration covers every check and every corner it names, so a corner that passes shares the verdict of one that misses.

| Corner | Entries | Kit median, signoff's figure | Median of delays | Median of slews | Bound | signoff's item | Arcs items passed | Standing |
|---|---|---|---|---|---|---|---|---|
| tt | 10860 | 20.22 % | 18.6 % | 21.8 % | 25 % | pass | 262 of 278, misses in sky130_fd_sc_hdll__ebufn_2 | meets the kit median |
| ss | 12888 | 28.43 % | 25.6 % | 32.8 % | 25 % | fail | 265 of 278, misses in sky130_fd_sc_hdll__ebufn_2 | left out, listed as `next:hdll:corner:ss` |
| ff | 12104 | 15.12 % | 15.4 % | 14.9 % | 25 % | pass | 263 of 278, misses in sky130_fd_sc_hdll__ebufn_2 | meets the kit median |

## Proofs

Playback drives the interpolated CCS vectors into unseen points and compares delay and slew with a direct run. The charge proof integrates every vector against its load. The receiver proof compares every written receiver capacitance at unseen points with an independent deck. Each gate is the one of the tt library, and a playback point passes within 5% or 2 ps, whichever is larger, so a worst delay error above 5% can pass on a short delay.

| Corner | Playback points | Worst delay | Worst slew | Vectors in charge | Worst charge | Receiver values | Worst receiver | Strict lint |
|---|---|---|---|---|---|---|---|---|
| tt | 264, 0 missed | 2.80 % | 3.55 % | 5430, 0 off | -1.48 % | 544, 0 missed | 3.33 % | passed |
| ss | 264, 0 missed | 1.94 % | 3.22 % | 6444, 0 off | -1.47 % | 544, 0 missed | 3.11 % | passed |
| ff | 264, 0 missed | 17.57 % | 6.52 % | 6052, 0 off | -1.50 % | 544, 0 missed | 4.68 % | passed |

## Steps

Core-seconds of a step are those of the whole step, Python and ngspice together, and the commit is the one checked out when the step ran.

| Corner | Step | Command | Commit | Core-seconds | Exit status |
|---|---|---|---|---|---|
| tt | characterisation | `python3 -m emrix characterize --config configs/hdll_tt.toml --jobs 4` | 22eedb2 | 345 | 0 |
| tt | playback | `python3 -m emrix playback --config configs/hdll_tt.toml --jobs 4` | 22eedb2 | 167 | 0 |
| tt | receivers | `python3 -m emrix receivers --config configs/hdll_tt.toml --jobs 4` | 22eedb2 | 149 | 0 |
| tt | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | 22eedb2 | 4 | 0 |
| tt | signoff | `signoff run signoff/emrix_hdll_full.toml` | 22eedb2 | 10 | 0 |
| ss | characterisation | `python3 -m emrix characterize --config configs/hdll_ss.toml --jobs 4` | 22eedb2 | 476 | 0 |
| ss | playback | `python3 -m emrix playback --config configs/hdll_ss.toml --jobs 4` | 22eedb2 | 184 | 0 |
| ss | receivers | `python3 -m emrix receivers --config configs/hdll_ss.toml --jobs 4` | 22eedb2 | 139 | 0 |
| ss | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib` | 22eedb2 | 5 | 0 |
| ss | signoff | `signoff run signoff/emrix_hdll_ss_full.toml` | 22eedb2 | 10 | 1 |
| ff | characterisation | `python3 -m emrix characterize --config configs/hdll_ff.toml --jobs 4` | 22eedb2 | 381 | 0 |
| ff | playback | `python3 -m emrix playback --config configs/hdll_ff.toml --jobs 4` | 22eedb2 | 168 | 0 |
| ff | receivers | `python3 -m emrix receivers --config configs/hdll_ff.toml --jobs 4` | 22eedb2 | 139 | 0 |
| ff | lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` | 22eedb2 | 5 | 0 |
| ff | signoff | `signoff run signoff/emrix_hdll_corners_full.toml` | 22eedb2 | 10 | 0 |

## Characterisation time

The run records give the decks of each characterisation. Their core-seconds are the processor time of the ngspice processes alone, so decks taken from the cache add none.

| Corner | Decks | Simulated | From the cache | Transients | ngspice core-seconds | Wall seconds | Jobs |
|---|---|---|---|---|---|---|---|
| tt | 38 | 38 | 0 | 5560 | 324 | 100 | 4 |
| ss | 38 | 38 | 0 | 6588 | 450 | 132 | 4 |
| ff | 38 | 38 | 0 | 6196 | 357 | 121 | 4 |

## Limits per pin

EMRIX derives each limit as the least largest index over every table kind that uses the pin. max_capacitance is in pF and max_transition in ns. Each sign gives the move from tt, + for a larger limit and - for a smaller one.

| Cell | Pin | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a221oi_1 | A1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__a221oi_1 | A2 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__a221oi_1 | B1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__a221oi_1 | B2 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__a221oi_1 | C1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_capacitance (pF) | 0.0288491 | 0.030909 (+) | 0.0418954 (+) |
| sky130_fd_sc_hdll__a221oi_1 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__clkinv_8 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_capacitance (pF) | 0.958567 | 1.11695 (+) | 1.16456 (+) |
| sky130_fd_sc_hdll__clkinv_8 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__ebufn_2 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__ebufn_2 | TE_B | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_capacitance (pF) | 0.085154 | 0.0915627 (+) | 0.121546 (+) |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__mux2i_1 | A0 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__mux2i_1 | A1 | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__mux2i_1 | S | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_capacitance (pF) | 0.0453286 | 0.0457864 (+) | 0.0666146 (+) |
| sky130_fd_sc_hdll__mux2i_1 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__nor3b_4 | A | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__nor3b_4 | B | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__nor3b_4 | C_N | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_capacitance (pF) | 0.0954537 | 0.102435 (+) | 0.136652 (+) |
| sky130_fd_sc_hdll__nor3b_4 | Y | max_transition (ns) | 1.5 | 5 (+) | 1.5 (0) |

## Three-state stand-in

EMRIX writes each load index of a three-state output as the deck's load capacitor plus the pin's own capacitance C_Z, because OpenSTA adds a driver pin's capacitance to its net. signoff's arcs check runs each index as the capacitor itself and prepares an enabled output otherwise, so its items of these tables stand in `signoff/pending` under 'tool:' rows. The stand-in takes their place. For each three-state output it runs the characteriser's own decks, with the DC preparation of the tables, for the combinational group and both enable groups at the middle grid point and at the middle of the middle slew and load interval, with the index less C_Z as the load. A value passes within 5 % or 2 ps, whichever is larger, and the worst difference is the value nearest its bound. The same points run once more with the index itself as the capacitor, as signoff's check runs them. The load cause is the table against that run, its largest value in ps and in percent with their signs and the median of its size. The report runs these decks on the library of each corner named under Runs.

| Corner | C_Z (fF) | Values | Past the bound | Worst difference | Share of its bound | Verdict | Load cause, largest (ps) | Largest (%) | Median size (ps) | Median size (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.452 | 16 | 0 | -2.26 ps (-1.69 %) | 34 % | pass | -47.81 | -34.2 | 22.63 | 21.0 |
| ss | 2.751 | 16 | 0 | -0.59 ps (-0.77 %) | 15 % | pass | -104.31 | -30.7 | 43.11 | 15.1 |
| ff | 3.837 | 16 | 0 | -2.38 ps (-2.11 %) | 42 % | pass | -41.70 | -31.2 | 19.67 | 18.9 |

Every value lies within the bound.

Times are in ps, slews in ns and loads in fF. A difference is the table less ngspice, in percent of ngspice's value.

| Corner | Group | Table | Point | Slew | Index | Deck load | Table | ngspice | Difference | Verdict | ngspice at the index | Load cause |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.2823 | 9.977 | 6.525 | 177.88 | 177.88 | +0.00 ps (+0.0 %) | passes | 205.45 | -27.57 ps (-13.4 %) |
| tt | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.2823 | 9.977 | 6.525 | 118.46 | 118.46 | -0.00 ps (-0.0 %) | passes | 166.27 | -47.81 ps (-28.8 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.2823 | 9.977 | 6.525 | 216.29 | 216.29 | +0.00 ps (+0.0 %) | passes | 228.77 | -12.48 ps (-5.5 %) |
| tt | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.2823 | 9.977 | 6.525 | 54.51 | 54.51 | +0.00 ps (+0.0 %) | passes | 70.79 | -16.29 ps (-23.0 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.2024 | 8.1 | 4.648 | 146.38 | 148.35 | -1.98 ps (-1.3 %) | passes | 176.28 | -29.91 ps (-17.0 %) |
| tt | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.2024 | 8.1 | 4.648 | 92.01 | 91.83 | +0.19 ps (+0.2 %) | passes | 139.81 | -47.79 ps (-34.2 %) |
| tt | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.2024 | 8.1 | 4.648 | 180.25 | 180.94 | -0.69 ps (-0.4 %) | passes | 194.36 | -14.11 ps (-7.3 %) |
| tt | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.2024 | 8.1 | 4.648 | 45.15 | 45.04 | +0.11 ps (+0.2 %) | passes | 61.51 | -16.36 ps (-26.6 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.2823 | 9.977 | 6.525 | 161.79 | 161.79 | -0.00 ps (-0.0 %) | passes | 173.63 | -11.84 ps (-6.8 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.2823 | 9.977 | 6.525 | 51.86 | 51.89 | -0.03 ps (-0.1 %) | passes | 69.09 | -17.23 ps (-24.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.2024 | 8.1 | 4.648 | 131.75 | 134.01 | -2.26 ps (-1.7 %) | passes | 146.22 | -14.47 ps (-9.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.2024 | 8.1 | 4.648 | 41.00 | 41.06 | -0.06 ps (-0.1 %) | passes | 58.69 | -17.69 ps (-30.1 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.2823 | 9.977 | 6.525 | 161.97 | 161.97 | +0.00 ps (+0.0 %) | passes | 190.19 | -28.22 ps (-14.8 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.2823 | 9.977 | 6.525 | 131.27 | 131.27 | -0.00 ps (-0.0 %) | passes | 174.82 | -43.55 ps (-24.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.2024 | 8.1 | 4.648 | 124.65 | 126.47 | -1.82 ps (-1.4 %) | passes | 153.76 | -29.12 ps (-18.9 %) |
| tt | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.2024 | 8.1 | 4.648 | 100.70 | 99.18 | +1.51 ps (+1.5 %) | passes | 143.95 | -43.26 ps (-30.0 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.63 | 9.517 | 6.766 | 524.39 | 524.39 | +0.00 ps (+0.0 %) | passes | 587.60 | -63.21 ps (-10.8 %) |
| ss | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.63 | 9.517 | 6.766 | 309.96 | 309.96 | -0.00 ps (-0.0 %) | passes | 414.12 | -104.16 ps (-25.2 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.63 | 9.517 | 6.766 | 597.99 | 597.99 | +0.00 ps (+0.0 %) | passes | 615.29 | -17.30 ps (-2.8 %) |
| ss | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.63 | 9.517 | 6.766 | 101.36 | 101.36 | +0.00 ps (+0.0 %) | passes | 122.95 | -21.59 ps (-17.6 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.54 | 7.554 | 4.803 | 447.20 | 448.09 | -0.89 ps (-0.2 %) | passes | 511.80 | -64.59 ps (-12.6 %) |
| ss | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.54 | 7.554 | 4.803 | 235.49 | 235.49 | +0.00 ps (+0.0 %) | passes | 339.80 | -104.31 ps (-30.7 %) |
| ss | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.54 | 7.554 | 4.803 | 540.59 | 541.57 | -0.98 ps (-0.2 %) | passes | 560.33 | -19.73 ps (-3.5 %) |
| ss | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.54 | 7.554 | 4.803 | 85.73 | 85.83 | -0.10 ps (-0.1 %) | passes | 107.52 | -21.79 ps (-20.3 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.63 | 9.517 | 6.766 | 486.20 | 486.20 | +0.00 ps (+0.0 %) | passes | 502.73 | -16.53 ps (-3.3 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.63 | 9.517 | 6.766 | 93.15 | 93.15 | +0.00 ps (+0.0 %) | passes | 116.52 | -23.37 ps (-20.1 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.54 | 7.554 | 4.803 | 429.88 | 430.52 | -0.64 ps (-0.1 %) | passes | 448.06 | -18.17 ps (-4.1 %) |
| ss | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.54 | 7.554 | 4.803 | 75.18 | 75.76 | -0.59 ps (-0.8 %) | passes | 99.93 | -24.75 ps (-24.8 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.63 | 9.517 | 6.766 | 507.49 | 507.49 | +0.00 ps (+0.0 %) | passes | 568.96 | -61.47 ps (-10.8 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.63 | 9.517 | 6.766 | 310.21 | 310.21 | -0.00 ps (-0.0 %) | passes | 414.11 | -103.90 ps (-25.1 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.54 | 7.554 | 4.803 | 424.47 | 424.61 | -0.14 ps (-0.0 %) | passes | 486.12 | -61.65 ps (-12.7 %) |
| ss | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.54 | 7.554 | 4.803 | 237.60 | 236.04 | +1.56 ps (+0.7 %) | passes | 339.37 | -101.78 ps (-30.0 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.45 | 11.63 | 7.796 | 144.41 | 144.41 | -0.00 ps (-0.0 %) | passes | 167.12 | -22.72 ps (-13.6 %) |
| ff | `ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.45 | 11.63 | 7.796 | 115.55 | 115.56 | -0.01 ps (-0.0 %) | passes | 157.25 | -41.70 ps (-26.5 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.45 | 11.63 | 7.796 | 203.53 | 203.51 | +0.01 ps (+0.0 %) | passes | 215.74 | -12.21 ps (-5.7 %) |
| ff | `ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.45 | 11.63 | 7.796 | 62.03 | 62.02 | +0.01 ps (+0.0 %) | passes | 77.20 | -15.17 ps (-19.6 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.3662 | 9.295 | 5.458 | 125.72 | 126.57 | -0.85 ps (-0.7 %) | passes | 149.52 | -23.80 ps (-15.9 %) |
| ff | `ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.3662 | 9.295 | 5.458 | 90.16 | 89.67 | +0.49 ps (+0.5 %) | passes | 131.02 | -40.86 ps (-31.2 %) |
| ff | `ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.3662 | 9.295 | 5.458 | 178.07 | 179.51 | -1.43 ps (-0.8 %) | passes | 192.57 | -14.50 ps (-7.5 %) |
| ff | `ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.3662 | 9.295 | 5.458 | 49.78 | 50.11 | -0.33 ps (-0.7 %) | passes | 65.77 | -15.99 ps (-24.3 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.45 | 11.63 | 7.796 | 143.83 | 143.83 | +0.00 ps (+0.0 %) | passes | 155.15 | -11.31 ps (-7.3 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.45 | 11.63 | 7.796 | 53.53 | 53.53 | +0.00 ps (+0.0 %) | passes | 69.83 | -16.30 ps (-23.3 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.3662 | 9.295 | 5.458 | 124.35 | 125.24 | -0.89 ps (-0.7 %) | passes | 137.10 | -12.75 ps (-9.3 %) |
| ff | `ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.3662 | 9.295 | 5.458 | 42.41 | 42.51 | -0.10 ps (-0.2 %) | passes | 59.03 | -16.62 ps (-28.2 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.45 | 11.63 | 7.796 | 139.69 | 139.69 | +0.00 ps (+0.0 %) | passes | 170.65 | -30.95 ps (-18.1 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.45 | 11.63 | 7.796 | 165.41 | 165.41 | +0.00 ps (+0.0 %) | passes | 201.92 | -36.51 ps (-18.1 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.3662 | 9.295 | 5.458 | 110.30 | 112.68 | -2.38 ps (-2.1 %) | passes | 143.78 | -33.48 ps (-23.3 %) |
| ff | `ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.3662 | 9.295 | 5.458 | 128.44 | 128.92 | -0.48 ps (-0.4 %) | passes | 165.97 | -37.54 ps (-22.6 %) |
