<!-- Written by `python3 -m emrix report corners --library sg13g2_stdcell --jobs 4` at commit 02116fa. Run the command again rather than editing this file. -->
# Corners of the sg13g2 cells

This report sets the sg13g2_stdcell library at its corners typ, slow, fast side by side. Each library takes its VDD, temperature and thresholds from the header of the kit's shipped Liberty of its corner, and its device models from the kit's model section of the same name.

The figures come from the full run of each corner. The report reads the run records in `build/lib/sg13g2_stdcell/CORNER/run.json`, the proof records in `build/playback/sg13g2_stdcell/` and `build/receiver/sg13g2_stdcell/`, signoff's `report.json` and `models/reference.CORNER.csv` of each signoff configuration, the step records in `build/ci_steps.jsonl` and the written libraries. It fails when any of them is missing or unreadable, or when signoff or a proof judged another library than the run wrote.

## Runs

You can repeat the runs with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ihp_typ.toml
python3 -m emrix playback --config configs/ihp_typ.toml
python3 -m emrix receivers --config configs/ihp_typ.toml
python3 -m emrix characterize --config configs/ihp_slow.toml
python3 -m emrix playback --config configs/ihp_slow.toml
python3 -m emrix receivers --config configs/ihp_slow.toml
python3 -m emrix characterize --config configs/ihp_fast.toml
python3 -m emrix playback --config configs/ihp_fast.toml
python3 -m emrix receivers --config configs/ihp_fast.toml
python3 -m emrix lint --strict build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib
python3 -m emrix lint --strict build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell_slow_1p08V_125C.lib
python3 -m emrix lint --strict build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib
signoff run signoff/emrix_ihp_full.toml
signoff run signoff/emrix_ihp_corners_full.toml
python3 -m emrix report corners --library sg13g2_stdcell --jobs 4
```

| Corner | Operating conditions | VDD | Temperature | Configuration | Library | Commit | Signoff configuration | Its verdict |
|---|---|---|---|---|---|---|---|---|
| typ | sg13g2_stdcell_typ_1p20V_25C | 1.2 V | 25 C | `configs/ihp_typ.toml` | `build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib` | `22eedb2` | `signoff/emrix_ihp_full.toml` | OPEN |
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C | `configs/ihp_slow.toml` | `build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell_slow_1p08V_125C.lib` | `22eedb2` | `signoff/emrix_ihp_corners_full.toml` | OPEN |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C | `configs/ihp_fast.toml` | `build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib` | `22eedb2` | `signoff/emrix_ihp_corners_full.toml` | OPEN |

## Error against the kit

signoff's reference check compares every delay and slew table with the kit's table of the same corner, and bounds the median |error| of all entries. The medians of the delay and of the slew entries alone are taken here from its csv. Each error is relative to the magnitude of the kit's entry, since the kit holds negative delays where the output moves before the input's midpoint. The arcs column counts signoff's arcs items of the corner alone and names the cells of those that did not pass.

A corner whose median misses the bound is left out of the signoff configurations that CI runs and stands in `signoff/pending` with its error. Its library is still written and proved, and its own signoff configuration judges it. The verdict of a signoff configuration covers every check and every corner it names, so a corner that passes shares the verdict of one that misses.

| Corner | Entries | Kit median, signoff's figure | Median of delays | Median of slews | Bound | signoff's item | Arcs items passed | Standing |
|---|---|---|---|---|---|---|---|---|
| typ | 16272 | 3.48 % | 3.4 % | 3.6 % | 25 % | pass | 303 of 312, misses in sg13g2_ebufn_2 | meets the kit median |
| slow | 16272 | 3.10 % | 3.2 % | 2.9 % | 25 % | pass | 308 of 312, misses in sg13g2_ebufn_2 | meets the kit median |
| fast | 16640 | 3.57 % | 3.4 % | 3.8 % | 25 % | pass | 302 of 312, misses in sg13g2_ebufn_2 | meets the kit median |

## Proofs

Playback drives the interpolated CCS vectors into unseen points and compares delay and slew with a direct run. The charge proof integrates every vector against its load. The receiver proof compares every written receiver capacitance at unseen points with an independent deck. Each gate is the one of the tt library, and a playback point passes within 5% or 2 ps, whichever is larger, so a worst delay error above 5% can pass on a short delay.

| Corner | Playback points | Worst delay | Worst slew | Vectors in charge | Worst charge | Receiver values | Worst receiver | Strict lint |
|---|---|---|---|---|---|---|---|---|
| typ | 296, 0 missed | 3.41 % | 3.98 % | 8188, 0 off | -1.72 % | 608, 0 missed | 3.09 % | passed |
| slow | 296, 0 missed | 2.90 % | 1.97 % | 8188, 0 off | -1.52 % | 608, 0 missed | 4.54 % | passed |
| fast | 296, 0 missed | 3.54 % | 4.66 % | 8372, 0 off | -1.64 % | 608, 0 missed | 3.10 % | passed |

## Steps

Core-seconds of a step are those of the whole step, Python and ngspice together, and the commit is the one checked out when the step ran.

| Corner | Step | Command | Commit | Core-seconds | Exit status |
|---|---|---|---|---|---|
| typ | characterisation | `python3 -m emrix characterize --config configs/ihp_typ.toml --jobs 4` | 22eedb2 | 795 | 0 |
| typ | playback | `python3 -m emrix playback --config configs/ihp_typ.toml --jobs 4` | 22eedb2 | 126 | 0 |
| typ | receivers | `python3 -m emrix receivers --config configs/ihp_typ.toml --jobs 4` | 22eedb2 | 24 | 0 |
| typ | lint | `python3 -m emrix lint --strict build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib` | 22eedb2 | 5 | 0 |
| typ | signoff | `signoff run signoff/emrix_ihp_full.toml` | 22eedb2 | 12 | 0 |
| slow | characterisation | `python3 -m emrix characterize --config configs/ihp_slow.toml --jobs 4` | 22eedb2 | 998 | 0 |
| slow | playback | `python3 -m emrix playback --config configs/ihp_slow.toml --jobs 4` | 22eedb2 | 151 | 0 |
| slow | receivers | `python3 -m emrix receivers --config configs/ihp_slow.toml --jobs 4` | 22eedb2 | 23 | 0 |
| slow | lint | `python3 -m emrix lint --strict build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell_slow_1p08V_125C.lib` | 22eedb2 | 5 | 0 |
| slow | signoff | `signoff run signoff/emrix_ihp_corners_full.toml` | 22eedb2 | 24 | 0 |
| fast | characterisation | `python3 -m emrix characterize --config configs/ihp_fast.toml --jobs 4` | 22eedb2 | 661 | 0 |
| fast | playback | `python3 -m emrix playback --config configs/ihp_fast.toml --jobs 4` | 22eedb2 | 118 | 0 |
| fast | receivers | `python3 -m emrix receivers --config configs/ihp_fast.toml --jobs 4` | 22eedb2 | 24 | 0 |
| fast | lint | `python3 -m emrix lint --strict build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib` | 22eedb2 | 5 | 0 |
| fast | signoff | `signoff run signoff/emrix_ihp_corners_full.toml` | 22eedb2 | 24 | 0 |

## Characterisation time

The run records give the decks of each characterisation. Their core-seconds are the processor time of the ngspice processes alone, so decks taken from the cache add none.

| Corner | Decks | Simulated | From the cache | Transients | ngspice core-seconds | Wall seconds | Jobs |
|---|---|---|---|---|---|---|---|
| typ | 42 | 42 | 0 | 8556 | 761 | 238 | 4 |
| slow | 42 | 42 | 0 | 8556 | 963 | 317 | 4 |
| fast | 42 | 42 | 0 | 8792 | 629 | 186 | 4 |

## Limits per pin

EMRIX derives each limit as the least largest index over every table kind that uses the pin. max_capacitance is in pF and max_transition in ns. Each sign gives the move from typ, + for a larger limit and - for a smaller one.

| Cell | Pin | Limit | typ | slow | fast |
|---|---|---|---|---|---|
| sg13g2_a221oi_1 | A1 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_a221oi_1 | A2 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_a221oi_1 | B1 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_a221oi_1 | B2 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_a221oi_1 | C1 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_a221oi_1 | Y | max_capacitance (pF) | 0.3 | 0.3 (0) | 0.3 (0) |
| sg13g2_a221oi_1 | Y | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_ebufn_2 | A | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_ebufn_2 | TE_B | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_ebufn_2 | Z | max_capacitance (pF) | 0.6 | 0.6 (0) | 0.6 (+) |
| sg13g2_ebufn_2 | Z | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_inv_8 | A | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_inv_8 | Y | max_capacitance (pF) | 2.4 | 2.4 (0) | 2.4 (0) |
| sg13g2_inv_8 | Y | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_mux2_1 | A0 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_mux2_1 | A1 | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_mux2_1 | S | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_mux2_1 | X | max_capacitance (pF) | 0.3 | 0.3 (0) | 0.3 (0) |
| sg13g2_mux2_1 | X | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_nor3_2 | A | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_nor3_2 | B | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_nor3_2 | C | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_nor3_2 | Y | max_capacitance (pF) | 0.6 | 0.6 (0) | 0.6 (0) |
| sg13g2_nor3_2 | Y | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_xor2_1 | A | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_xor2_1 | B | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |
| sg13g2_xor2_1 | X | max_capacitance (pF) | 0.3 | 0.3 (0) | 0.3 (0) |
| sg13g2_xor2_1 | X | max_transition (ns) | 2.5074 | 2.5074 (0) | 2.5074 (0) |

## Three-state stand-in

EMRIX writes each load index of a three-state output as the deck's load capacitor plus the pin's own capacitance C_Z, because OpenSTA adds a driver pin's capacitance to its net. signoff's arcs check runs each index as the capacitor itself and prepares an enabled output otherwise, so its items of these tables stand in `signoff/pending` under 'tool:' rows. The stand-in takes their place. For each three-state output it runs the characteriser's own decks, with the DC preparation of the tables, for the combinational group and both enable groups at the middle grid point and at the middle of the middle slew and load interval, with the index less C_Z as the load. A value passes within 5 % or 2 ps, whichever is larger, and the worst difference is the value nearest its bound. The same points run once more with the index itself as the capacitor, as signoff's check runs them. The load cause is the table against that run, its largest value in ps and in percent with their signs and the median of its size. The report runs these decks on the library of each corner named under Runs.

| Corner | C_Z (fF) | Values | Past the bound | Worst difference | Share of its bound | Verdict | Load cause, largest (ps) | Largest (%) | Median size (ps) | Median size (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 5.477 | 16 | 0 | -2.39 ps (-1.05 %) | 21 % | pass | -27.27 | -15.2 | 14.87 | 9.1 |
| slow | 5.445 | 16 | 0 | -2.50 ps (-0.78 %) | 16 % | pass | -33.82 | -15.9 | 24.24 | 9.3 |
| fast | 5.575 | 16 | 0 | -1.15 ps (-0.94 %) | 19 % | pass | -23.59 | -16.3 | 9.85 | 10.6 |

Every value lies within the bound.

Times are in ps, slews in ns and loads in fF. A difference is the table less ngspice, in percent of ngspice's value.

| Corner | Group | Table | Point | Slew | Index | Deck load | Table | ngspice | Difference | Verdict | ngspice at the index | Load cause |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.6408 | 35.48 | 30 | 292.42 | 292.42 | +0.00 ps (+0.0 %) | passes | 308.12 | -15.70 ps (-5.1 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.6408 | 35.48 | 30 | 138.44 | 138.44 | +0.00 ps (+0.0 %) | passes | 159.61 | -21.18 ps (-13.3 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.6408 | 35.48 | 30 | 268.29 | 268.29 | +0.00 ps (+0.0 %) | passes | 279.60 | -11.31 ps (-4.0 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.6408 | 35.48 | 30 | 101.07 | 101.07 | +0.00 ps (+0.0 %) | passes | 114.53 | -13.45 ps (-11.7 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.563 | 29.33 | 23.85 | 262.56 | 262.99 | -0.43 ps (-0.2 %) | passes | 278.73 | -16.17 ps (-5.8 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.563 | 29.33 | 23.85 | 114.59 | 114.16 | +0.43 ps (+0.4 %) | passes | 135.13 | -20.54 ps (-15.2 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.563 | 29.33 | 23.85 | 244.20 | 244.88 | -0.68 ps (-0.3 %) | passes | 256.35 | -12.16 ps (-4.7 %) |
| typ | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.563 | 29.33 | 23.85 | 85.32 | 84.87 | +0.46 ps (+0.5 %) | passes | 98.20 | -12.88 ps (-13.1 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.6408 | 35.48 | 30 | 222.06 | 222.06 | +0.00 ps (+0.0 %) | passes | 233.53 | -11.47 ps (-4.9 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.6408 | 35.48 | 30 | 96.40 | 96.40 | +0.00 ps (+0.0 %) | passes | 110.45 | -14.05 ps (-12.7 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.563 | 29.33 | 23.85 | 200.95 | 201.50 | -0.55 ps (-0.3 %) | passes | 213.12 | -12.17 ps (-5.7 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.563 | 29.33 | 23.85 | 80.24 | 80.12 | +0.12 ps (+0.2 %) | passes | 94.08 | -13.84 ps (-14.7 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.6408 | 35.48 | 30 | 266.28 | 266.28 | +0.00 ps (+0.0 %) | passes | 290.59 | -24.31 ps (-8.4 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.6408 | 35.48 | 30 | 213.93 | 213.93 | +0.00 ps (+0.0 %) | passes | 232.68 | -18.76 ps (-8.1 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.563 | 29.33 | 23.85 | 224.11 | 226.49 | -2.39 ps (-1.1 %) | passes | 251.38 | -27.27 ps (-10.8 %) |
| typ | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.563 | 29.33 | 23.85 | 179.04 | 179.70 | -0.66 ps (-0.4 %) | passes | 198.60 | -19.56 ps (-9.8 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.6408 | 35.44 | 30 | 416.93 | 416.93 | +0.00 ps (+0.0 %) | passes | 441.70 | -24.78 ps (-5.6 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.6408 | 35.44 | 30 | 211.32 | 211.32 | +0.00 ps (+0.0 %) | passes | 244.69 | -33.37 ps (-13.6 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.6408 | 35.44 | 30 | 385.85 | 385.85 | +0.00 ps (+0.0 %) | passes | 404.51 | -18.66 ps (-4.6 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.6408 | 35.44 | 30 | 158.43 | 158.43 | +0.00 ps (+0.0 %) | passes | 181.60 | -23.18 ps (-12.8 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.563 | 29.29 | 23.85 | 371.64 | 372.25 | -0.61 ps (-0.2 %) | passes | 397.10 | -25.46 ps (-6.4 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.563 | 29.29 | 23.85 | 173.64 | 173.27 | +0.37 ps (+0.2 %) | passes | 206.44 | -32.80 ps (-15.9 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.563 | 29.29 | 23.85 | 348.21 | 349.02 | -0.82 ps (-0.2 %) | passes | 367.84 | -19.64 ps (-5.3 %) |
| slow | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.563 | 29.29 | 23.85 | 131.72 | 131.29 | +0.43 ps (+0.3 %) | passes | 154.21 | -22.49 ps (-14.6 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.6408 | 35.44 | 30 | 331.20 | 331.20 | +0.00 ps (+0.0 %) | passes | 349.90 | -18.70 ps (-5.3 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.6408 | 35.44 | 30 | 154.99 | 154.99 | +0.00 ps (+0.0 %) | passes | 178.68 | -23.70 ps (-13.3 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.563 | 29.29 | 23.85 | 297.78 | 298.49 | -0.71 ps (-0.2 %) | passes | 317.31 | -19.53 ps (-6.2 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.563 | 29.29 | 23.85 | 128.11 | 127.93 | +0.18 ps (+0.1 %) | passes | 151.52 | -23.42 ps (-15.5 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.6408 | 35.44 | 30 | 376.59 | 376.59 | +0.00 ps (+0.0 %) | passes | 407.30 | -30.71 ps (-7.5 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.6408 | 35.44 | 30 | 268.88 | 268.88 | +0.00 ps (+0.0 %) | passes | 295.61 | -26.73 ps (-9.0 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.563 | 29.29 | 23.85 | 319.23 | 321.73 | -2.50 ps (-0.8 %) | passes | 353.06 | -33.82 ps (-9.6 %) |
| slow | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.563 | 29.29 | 23.85 | 224.08 | 224.62 | -0.53 ps (-0.2 %) | passes | 251.67 | -27.59 ps (-11.0 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | grid point | 0.6408 | 29.37 | 23.8 | 195.12 | 195.12 | +0.00 ps (+0.0 %) | passes | 205.13 | -10.01 ps (-4.9 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | grid point | 0.6408 | 29.37 | 23.8 | 78.01 | 78.01 | +0.00 ps (+0.0 %) | passes | 90.64 | -12.63 ps (-13.9 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | grid point | 0.6408 | 29.37 | 23.8 | 177.18 | 177.18 | +0.00 ps (+0.0 %) | passes | 185.34 | -8.16 ps (-4.4 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | grid point | 0.6408 | 29.37 | 23.8 | 64.15 | 64.15 | -0.00 ps (-0.0 %) | passes | 72.92 | -8.77 ps (-12.0 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_rise | between points | 0.563 | 26.32 | 20.75 | 180.64 | 180.99 | -0.35 ps (-0.2 %) | passes | 191.04 | -10.40 ps (-5.4 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | rise_transition | between points | 0.563 | 26.32 | 20.75 | 70.04 | 69.90 | +0.14 ps (+0.2 %) | passes | 82.35 | -12.31 ps (-14.9 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | cell_fall | between points | 0.563 | 26.32 | 20.75 | 165.52 | 165.92 | -0.40 ps (-0.2 %) | passes | 174.17 | -8.66 ps (-5.0 %) |
| fast | `sg13g2_ebufn_2__A_Z_TE_B0` | fall_transition | between points | 0.563 | 26.32 | 20.75 | 57.92 | 57.82 | +0.09 ps (+0.2 %) | passes | 66.56 | -8.64 ps (-13.0 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | grid point | 0.6408 | 29.37 | 23.8 | 140.41 | 140.41 | +0.00 ps (+0.0 %) | passes | 148.79 | -8.38 ps (-5.6 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | grid point | 0.6408 | 29.37 | 23.8 | 58.17 | 58.17 | +0.00 ps (+0.0 %) | passes | 67.85 | -9.68 ps (-14.3 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | cell_fall | between points | 0.563 | 26.32 | 20.75 | 131.00 | 131.32 | -0.31 ps (-0.2 %) | passes | 139.76 | -8.76 ps (-6.3 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A0` | fall_transition | between points | 0.563 | 26.32 | 20.75 | 52.18 | 52.17 | +0.01 ps (+0.0 %) | passes | 61.86 | -9.68 ps (-15.6 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.6408 | 29.37 | 23.8 | 135.52 | 135.52 | +0.00 ps (+0.0 %) | passes | 158.34 | -22.82 ps (-14.4 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | grid point | 0.6408 | 29.37 | 23.8 | 163.31 | 163.31 | +0.00 ps (+0.0 %) | passes | 177.26 | -13.95 ps (-7.9 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | cell_rise | between points | 0.563 | 26.32 | 20.75 | 120.84 | 121.99 | -1.15 ps (-0.9 %) | passes | 144.43 | -23.59 ps (-16.3 %) |
| fast | `sg13g2_ebufn_2__TE_B_Z_enable_A1` | rise_transition | between points | 0.563 | 26.32 | 20.75 | 143.02 | 143.38 | -0.37 ps (-0.3 %) | passes | 157.33 | -14.31 ps (-9.1 %) |
