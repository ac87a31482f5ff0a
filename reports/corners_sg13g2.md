<!-- Written by `python3 -m emrix report corners --library sg13g2_stdcell` at commit 78f4bd4. Run the command again rather than editing this file. -->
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
python3 -m emrix report corners --library sg13g2_stdcell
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
