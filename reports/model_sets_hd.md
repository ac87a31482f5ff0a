<!-- Written by `python3 -m emrix report model_sets` at commit 760acdd. Run the command again rather than editing this file. -->
# Model sets of the hd cells against the kit

The sky130A kit ships two device model sets with the sections tt, ss and ff: `libs.tech/combined/sky130.lib.spice`, which every library that EMRIX writes loads, and the older `libs.tech/ngspice/sky130.lib.spice`. This report shows which of the two the kit's own tables of the sky130_fd_sc_hd cells follow at each corner. Both sides run the six cells on the extracted view, each cell's layout extracted by Magic with capacitance only, on the same grid and with the same decks and ngspice initialisation, so that only the model library differs. It covers the corners tt, ss and ff.

Each entry is one delay or slew table entry that signoff's reference check compared with the kit's table of the same corner, and its error is (own - kit) / |kit|, so a negative error means that the written table is faster than the kit's. The kit median is the median |error| of all entries, the figure that signoff bounds at 10 % on the extracted view. Each entry takes the arc class of its timing group, as in the kit error report.

The drift is the older set's change in percent of the combined set's, read from the two written libraries through one reader at the same points, as the bench reads them. A time is taken against the combined value or 40 ps, whichever is larger, so that a delay near zero does not swamp the worst. A three-state output is compared at equal deck loads, since its load index holds its own capacitance, which differs between the sets. The worst is the drift of largest size, with its sign.

The report reads the run record of each library, signoff's `report.json` and `models/reference.CORNER.csv` of each signoff configuration, and each written library. It fails when any of them is missing or unreadable, when a configuration loads another model library than its side, when signoff judged another library than the run wrote, or when its own median |error| differs from signoff's figure by more than 0.01 %. signoff's arcs check would simulate the older set's libraries with the combined models, so the study runs only its reference check on them. The plain view of each corner stands in the extraction report.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt_extracted.toml
python3 -m emrix characterize --config configs/model_sets/tt_extracted_ngspice.toml
python3 -m emrix characterize --config configs/ss_extracted.toml
python3 -m emrix characterize --config configs/model_sets/ss_extracted_ngspice.toml
python3 -m emrix characterize --config configs/ff_extracted.toml
python3 -m emrix characterize --config configs/model_sets/ff_extracted_ngspice.toml
signoff run signoff/emrix_extracted_full.toml
signoff run signoff/study_model_sets.toml --only reference
signoff run signoff/emrix_extracted_corners_full.toml
python3 -m emrix report model_sets
```

signoff's report holds the SHA-256 digest of every file it read, and the report checks that each written library still has it. A run record gives the core-seconds of the run that last wrote its library. Where that run read its decks from the cache, as a bench after the characterisation does, an earlier run spent the ngspice time.

| Corner | Model set | Configuration | Model library | Run record | Commit | Decks | Simulated | From the cache | ngspice core-seconds | Signoff configuration | signoff judged |
|---|---|---|---|---|---|---:|---:|---:|---:|---|---|
| tt | combined | `configs/tt_extracted.toml` | `libs.tech/combined/sky130.lib.spice` tt | `build/lib/sky130_fd_sc_hd/tt_extracted/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/emrix_extracted_full.toml` | SHA-256 `a14acf30e57f` |
| tt | older | `configs/model_sets/tt_extracted_ngspice.toml` | `libs.tech/ngspice/sky130.lib.spice` tt | `build/lib/sky130_fd_sc_hd/tt_extracted_ngspice/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/study_model_sets.toml` | SHA-256 `d27436db415a` |
| ss | combined | `configs/ss_extracted.toml` | `libs.tech/combined/sky130.lib.spice` ss | `build/lib/sky130_fd_sc_hd/ss_extracted/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/emrix_extracted_corners_full.toml` | SHA-256 `e7e97fc2f474` |
| ss | older | `configs/model_sets/ss_extracted_ngspice.toml` | `libs.tech/ngspice/sky130.lib.spice` ss | `build/lib/sky130_fd_sc_hd/ss_extracted_ngspice/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/study_model_sets.toml` | SHA-256 `71773ff609c7` |
| ff | combined | `configs/ff_extracted.toml` | `libs.tech/combined/sky130.lib.spice` ff | `build/lib/sky130_fd_sc_hd/ff_extracted/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/emrix_extracted_corners_full.toml` | SHA-256 `244c3e85f882` |
| ff | older | `configs/model_sets/ff_extracted_ngspice.toml` | `libs.tech/ngspice/sky130.lib.spice` ff | `build/lib/sky130_fd_sc_hd/ff_extracted_ngspice/run.json` | `760acdd+changes` | 76 | 0 | 76 | 0 | `signoff/study_model_sets.toml` | SHA-256 `53d39c2635dd` |

## Corner tt

### Kit median

| Model set | Model library | Entries | Kit median, signoff's figure | The same median from the csv | Median error | Within 10 % | Other entries | signoff's reference item |
|---|---|---:|---:|---:|---:|---|---:|---|
| combined | `libs.tech/combined/sky130.lib.spice` tt | 16980 | 5.063 % | 5.063 % | -0.6 % | yes | 0 | pass |
| older | `libs.tech/ngspice/sky130.lib.spice` tt | 16980 | 10.167 % | 10.167 % | -9.9 % | no | 0 | fail |

### Error by arc class and edge

| Class | Output edge | Kind | Combined entries | Combined median | Combined median \|error\| | Older entries | Older median | Older median \|error\| |
|---|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | delay | 3237 | -1.3 % | 7.7 % | 3237 | -5.9 % | 7.3 % |
| combinational rise | rise | slew | 3237 | -0.6 % | 9.1 % | 3237 | -9.1 % | 10.0 % |
| combinational fall | fall | delay | 3237 | -0.3 % | 2.7 % | 3237 | -10.5 % | 10.5 % |
| combinational fall | fall | slew | 3237 | -3.0 % | 5.8 % | 3237 | -13.1 % | 13.4 % |
| non-unate | rise | delay | 954 | +3.5 % | 4.6 % | 954 | -1.9 % | 3.6 % |
| non-unate | rise | slew | 954 | +2.2 % | 2.9 % | 954 | -9.8 % | 9.8 % |
| non-unate | fall | delay | 954 | -0.9 % | 2.4 % | 954 | -7.6 % | 8.2 % |
| non-unate | fall | slew | 954 | -1.9 % | 2.9 % | 954 | -13.0 % | 13.0 % |
| three-state | rise | delay | 54 | -13.4 % | 13.4 % | 54 | -16.1 % | 16.1 % |
| three-state | rise | slew | 54 | -22.0 % | 22.0 % | 54 | -26.2 % | 26.2 % |
| three-state | fall | delay | 54 | +4.0 % | 4.0 % | 54 | -2.6 % | 8.3 % |
| three-state | fall | slew | 54 | -17.0 % | 17.0 % | 54 | -28.0 % | 28.0 % |

### Drift from the combined to the older set

| Class | Output edge | Delay points | Delay median | Delay worst | Slew points | Slew median | Slew worst |
|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | 3246 | -5.3 % | -10.3 % | 3246 | -10.0 % | -11.8 % |
| combinational fall | fall | 3246 | -10.8 % | -67.1 % | 3246 | -8.8 % | -20.5 % |
| non-unate | rise | 954 | -5.5 % | -14.1 % | 954 | -10.4 % | -11.8 % |
| non-unate | fall | 954 | -6.8 % | -24.3 % | 954 | -11.7 % | -19.0 % |
| three-state | rise | 126 | -4.4 % | -8.1 % | 64 | -8.3 % | -9.1 % |
| three-state | fall | 126 | -4.2 % | -15.5 % | 64 | -12.4 % | -18.1 % |

The tables of each pin below are compared at equal deck loads, the written index less the pin's own capacitance in each library.

| Pin | Combined C_Z (fF) | Older C_Z (fF) |
|---|---:|---:|
| ebufn_2 Z | 5.0017 | 5.1843 |

## Corner ss

### Kit median

| Model set | Model library | Entries | Kit median, signoff's figure | The same median from the csv | Median error | Within 10 % | Other entries | signoff's reference item |
|---|---|---:|---:|---:|---:|---|---:|---|
| combined | `libs.tech/combined/sky130.lib.spice` ss | 20124 | 16.218 % | 16.218 % | -16.0 % | no | 0 | fail |
| older | `libs.tech/ngspice/sky130.lib.spice` ss | 20036 | 7.506 % | 7.506 % | -6.3 % | yes | 0 | pass |

### Error by arc class and edge

| Class | Output edge | Kind | Combined entries | Combined median | Combined median \|error\| | Older entries | Older median | Older median \|error\| |
|---|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | delay | 3838 | -8.3 % | 9.0 % | 3827 | -0.9 % | 6.7 % |
| combinational rise | rise | slew | 3838 | -9.3 % | 9.7 % | 3827 | -3.8 % | 5.4 % |
| combinational fall | fall | delay | 3838 | -21.8 % | 21.8 % | 3827 | -7.5 % | 7.8 % |
| combinational fall | fall | slew | 3838 | -17.0 % | 17.3 % | 3827 | -11.5 % | 11.8 % |
| non-unate | rise | delay | 1116 | -11.4 % | 11.5 % | 1116 | +1.3 % | 3.9 % |
| non-unate | rise | slew | 1116 | -10.5 % | 10.5 % | 1116 | -4.3 % | 4.3 % |
| non-unate | fall | delay | 1116 | -19.7 % | 19.9 % | 1116 | -5.2 % | 5.9 % |
| non-unate | fall | slew | 1116 | -20.2 % | 20.2 % | 1116 | -11.7 % | 11.7 % |
| three-state | rise | delay | 77 | -17.8 % | 17.8 % | 66 | -10.7 % | 10.7 % |
| three-state | rise | slew | 77 | -22.3 % | 22.3 % | 66 | -21.6 % | 21.6 % |
| three-state | fall | delay | 77 | -12.5 % | 12.5 % | 66 | +1.3 % | 8.2 % |
| three-state | fall | slew | 77 | -28.2 % | 28.2 % | 66 | -22.4 % | 22.4 % |

### Drift from the combined to the older set

| Class | Output edge | Delay points | Delay median | Delay worst | Slew points | Slew median | Slew worst |
|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | 3838 | +7.8 % | +47.7 % | 3838 | +6.9 % | +12.1 % |
| combinational fall | fall | 3838 | +16.9 % | +300.5 % | 3838 | +4.2 % | +19.6 % |
| non-unate | rise | 1116 | +12.7 % | +71.6 % | 1116 | +7.0 % | +11.4 % |
| non-unate | fall | 1116 | +16.7 % | +98.6 % | 1116 | +12.3 % | +18.7 % |
| three-state | rise | 154 | +11.1 % | +36.1 % | 78 | +9.3 % | +11.2 % |
| three-state | fall | 154 | +13.1 % | +34.5 % | 78 | +12.4 % | +14.0 % |

The tables of each pin below are compared at equal deck loads, the written index less the pin's own capacitance in each library.

| Pin | Combined C_Z (fF) | Older C_Z (fF) |
|---|---:|---:|
| ebufn_2 Z | 5.2520 | 5.4278 |

## Corner ff

### Kit median

| Model set | Model library | Entries | Kit median, signoff's figure | The same median from the csv | Median error | Within 10 % | Other entries | signoff's reference item |
|---|---|---:|---:|---:|---:|---|---:|---|
| combined | `libs.tech/combined/sky130.lib.spice` ff | 20440 | 18.026 % | 18.026 % | +17.6 % | no | 0 | fail |
| older | `libs.tech/ngspice/sky130.lib.spice` ff | 20440 | 10.939 % | 10.939 % | -6.4 % | no | 0 | fail |

### Error by arc class and edge

| Class | Output edge | Kind | Combined entries | Combined median | Combined median \|error\| | Older entries | Older median | Older median \|error\| |
|---|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | delay | 3990 | +24.3 % | 24.3 % | 3990 | +9.4 % | 11.6 % |
| combinational rise | rise | slew | 3990 | +25.8 % | 26.2 % | 3990 | +3.1 % | 11.1 % |
| combinational fall | fall | delay | 3990 | +18.7 % | 18.7 % | 3990 | -12.2 % | 12.4 % |
| combinational fall | fall | slew | 3990 | +3.7 % | 5.9 % | 3990 | -6.9 % | 8.6 % |
| non-unate | rise | delay | 1060 | +19.9 % | 19.9 % | 1060 | -3.6 % | 5.8 % |
| non-unate | rise | slew | 1060 | +20.0 % | 20.0 % | 1060 | -11.5 % | 11.5 % |
| non-unate | fall | delay | 1060 | +16.4 % | 16.4 % | 1060 | -4.7 % | 8.4 % |
| non-unate | fall | slew | 1060 | +3.1 % | 4.3 % | 1060 | -13.6 % | 14.9 % |
| three-state | rise | delay | 60 | -5.1 % | 5.1 % | 60 | -17.0 % | 17.0 % |
| three-state | rise | slew | 60 | -11.0 % | 11.0 % | 60 | -24.1 % | 24.1 % |
| three-state | fall | delay | 60 | +13.8 % | 13.8 % | 60 | -0.6 % | 8.0 % |
| three-state | fall | slew | 60 | -11.2 % | 11.2 % | 60 | -25.3 % | 25.3 % |

### Drift from the combined to the older set

| Class | Output edge | Delay points | Delay median | Delay worst | Slew points | Slew median | Slew worst |
|---|---|---:|---:|---:|---:|---:|---:|
| combinational rise | rise | 4000 | -15.4 % | -78.7 % | 4000 | -22.7 % | -27.9 % |
| combinational fall | fall | 4000 | -23.3 % | -302.5 % | 4000 | -10.4 % | -26.2 % |
| non-unate | rise | 1060 | -19.9 % | -190.8 % | 1060 | -24.4 % | -27.8 % |
| non-unate | fall | 1060 | -18.2 % | -270.5 % | 1060 | -15.5 % | -25.0 % |
| three-state | rise | 140 | -14.3 % | -96.9 % | 71 | -18.8 % | -24.1 % |
| three-state | fall | 140 | -13.9 % | -28.5 % | 71 | -12.0 % | -24.6 % |

The tables of each pin below are compared at equal deck loads, the written index less the pin's own capacitance in each library.

| Pin | Combined C_Z (fF) | Older C_Z (fF) |
|---|---:|---:|
| ebufn_2 Z | 4.7737 | 4.9297 |

## Conclusion

- At tt the combined model set lies nearer the kit's tables, with a kit median of 5.1 % against 10.2 % for the older set, 5.1 points nearer. The combined set meets the bound of 10 % and the older set does not.
- At ss the older model set lies nearer the kit's tables, with a kit median of 7.5 % against 16.2 % for the combined set, 8.7 points nearer. The older set meets the bound of 10 % and the combined set does not.
- At ff the older model set lies nearer the kit's tables, with a kit median of 10.9 % against 18.0 % for the combined set, 7.1 points nearer. Neither set meets the bound of 10 %.
