<!-- Written by `python3 -m emrix report corners --library sky130_fd_sc_hdll` at commit 78f4bd4. Run the command again rather than editing this file. -->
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
python3 -m emrix report corners --library sky130_fd_sc_hdll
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
