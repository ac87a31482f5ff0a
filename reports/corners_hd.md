<!-- Written by `python3 -m emrix report corners --library sky130_fd_sc_hd` at commit 9c02c71. Run the command again rather than editing this file. -->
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
python3 -m emrix report corners --library sky130_fd_sc_hd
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
