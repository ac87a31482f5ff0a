<!-- Written by `python3 -m emrix report kit_error --config configs/tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Error against the kit at tt

This report shows how far the delay and slew tables of the tt library lie from the kit's own tables of the same cells, one histogram for each arc class. Each entry is one table entry that signoff's reference check compared, and its error is (own - kit) / |kit|, so a negative error means that the written table is faster than the kit's. The entries come from build/signoff/emrix/models/reference.tt.csv, the run from build/lib/sky130_fd_sc_hd/tt/run.json and build/signoff/emrix/report.json.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt.toml
signoff run signoff/emrix.toml
python3 -m emrix report kit_error --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Signoff verdict | OPEN |
| Median error of all delay and slew entries (kit_median_error_tt_plain_pct) | 19.101 % |
| The same median recomputed from the csv | 19.101 % |

## Arc classes

The report reads the timing groups of the written library and gives each csv entry the class of the group that its arc names.

| Class | Timing groups | Arcs in the csv |
|---|---|---|
| combinational rise | combinational, with one sense for the pair of output and related pin; cell_rise and rise_transition | 36 |
| combinational fall | as combinational rise; cell_fall and fall_transition | 36 |
| non-unate | combinational, where the related pin has groups of both senses for the output, or a non_unate group; both edges | 14 |
| three-state | three_state_enable and three_state_disable; both edges | 2 |

The unate arcs of combinational rise and fall count once in each class. The csv holds no three_state_disable entries, since signoff's reference check compares none, so the three-state class covers the enable groups alone.

## Delay

![Delay error per arc class](kit_error_hd_tt_delay.png)

## Slew

![Slew error per arc class](kit_error_hd_tt_slew.png)

## Figures

The median and the worst are of the signed error. The median |error| is the figure that signoff bounds over all entries together.

| Class | Kind | Entries | Median | Median \|error\| | Worst | Worst entry |
|---|---|---|---|---|---|---|
| combinational rise | delay | 3246 | -19.2 % | 19.2 % | -76.4 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&!A2&!B1&!B2 cell_rise at index 0 0 |
| combinational rise | slew | 3246 | -21.6 % | 21.6 % | -77.3 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&!A2&!B1&!B2 rise_transition at index 1 0 |
| combinational fall | delay | 3246 | -19.9 % | 19.9 % | -247.6 % | sky130_fd_sc_hd__clkinv_8 A-Y cell_fall at index 8 0 |
| combinational fall | slew | 3246 | -17.6 % | 17.6 % | -73.4 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&!A2&!B1&!B2 fall_transition at index 0 0 |
| non-unate | delay | 1908 | -19.9 % | 19.9 % | -54.8 % | sky130_fd_sc_hd__mux2i_1 S-Y@A0&!A1 cell_rise at index 10 0 |
| non-unate | slew | 1908 | -15.1 % | 15.1 % | -54.4 % | sky130_fd_sc_hd__fa_2 CIN-SUM@A&B fall_transition at index 3 0 |
| three-state | delay | 126 | -14.1 % | 14.1 % | -41.9 % | sky130_fd_sc_hd__ebufn_2 TE_B-Z@A cell_rise at index 0 0 |
| three-state | slew | 126 | -13.8 % | 13.8 % | -44.1 % | sky130_fd_sc_hd__ebufn_2 TE_B-Z@A rise_transition at index 1 0 |

The index of an entry is the slew index and the load index of its table, counted from 0.

41 entries lie beyond the histograms' axis from -100 % to +50 %, and are drawn in its outer bins.
