<!-- Written by `python3 -m emrix report extraction` at commit 760acdd. Run the command again rather than editing this file. -->
# Plain and extracted views of the hd cells against the kit

EMRIX writes each corner of the sky130_fd_sc_hd library in two netlist views. The plain view simulates the kit's SPICE netlist as shipped, whose transistors carry no source and drain areas and which holds no wiring. The extracted view simulates the kit's layout of each cell, extracted by Magic with capacitance only. This report sets both views beside the kit's own tables, so that you see what the layout moves. It covers the corners tt, ss and ff.

Each entry is one delay or slew table entry that signoff's reference check compared with the kit's table of the same corner, and its error is (own - kit) / |kit|, so a negative error means that the written table is faster than the kit's. The move of an entry is (extracted - plain) / |plain| of the two written entries of the same cell, arc, timing type, table and index, so a positive move means that the extracted netlist made the entry larger. A plain entry near zero, as the delays are where the output moves before the input's midpoint, gives a large move for a small change. A three-state table's load index holds the deck's load plus the output's own capacitance in its view, so a pair at the same index position shares the deck's load.

Each entry takes the arc class of the timing group that its arc names in its view's written library, as in the kit error report. Unate combinational arcs fall into combinational rise or fall by the output's edge, an output and related pin with groups of both senses are non-unate, and the enable and disable groups are three-state.

The report reads the run record of each library in `build/lib/sky130_fd_sc_hd/RUN/run.json`, signoff's `report.json` and `models/reference.CORNER.csv` of each signoff configuration, and the timing groups of each written library. It fails when any of them is missing or unreadable, when signoff judged another library than the run wrote, or when its own median |error| of a view's entries differs from signoff's figure by more than 0.01 %.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix characterize --config configs/tt_extracted.toml
python3 -m emrix characterize --config configs/ss.toml
python3 -m emrix characterize --config configs/ss_extracted.toml
python3 -m emrix characterize --config configs/ff.toml
python3 -m emrix characterize --config configs/ff_extracted.toml
signoff run signoff/emrix.toml
signoff run signoff/emrix_extracted_full.toml
signoff run signoff/emrix_ss_full.toml
signoff run signoff/emrix_extracted_corners_full.toml
signoff run signoff/emrix_corners_full.toml
python3 -m emrix report extraction
```

signoff's report holds the SHA-256 digest of every file it read. The report checks that each written library has the digest that signoff recorded, so signoff judged the library of the commit in its row.

| Corner | View | Configuration | Run record | Commit | Decks | Transients | ngspice core-seconds | Signoff configuration | signoff judged | Its verdict |
|---|---|---|---|---|---:|---:|---:|---|---|---|
| tt | plain | `configs/tt.toml` | `build/lib/sky130_fd_sc_hd/tt/run.json` | `1af51aa` | 76 | 9088 | 1070 | `signoff/emrix.toml` | library of `1af51aa`, SHA-256 `21c189cd23ca` | OPEN |
| tt | extracted | `configs/tt_extracted.toml` | `build/lib/sky130_fd_sc_hd/tt_extracted/run.json` | `760acdd+changes` | 76 | 9088 | 0 | `signoff/emrix_extracted_full.toml` | library of `760acdd+changes`, SHA-256 `a14acf30e57f` | OPEN |
| ss | plain | `configs/ss.toml` | `build/lib/sky130_fd_sc_hd/ss/run.json` | `1af51aa` | 76 | 10706 | 1915 | `signoff/emrix_ss_full.toml` | library of `1af51aa`, SHA-256 `689fe8b665cd` | FAIL |
| ss | extracted | `configs/ss_extracted.toml` | `build/lib/sky130_fd_sc_hd/ss_extracted/run.json` | `760acdd+changes` | 76 | 10706 | 0 | `signoff/emrix_extracted_corners_full.toml` | library of `760acdd+changes`, SHA-256 `e7e97fc2f474` | FAIL |
| ff | plain | `configs/ff.toml` | `build/lib/sky130_fd_sc_hd/ff/run.json` | `1af51aa` | 76 | 10852 | 1159 | `signoff/emrix_corners_full.toml` | library of `1af51aa`, SHA-256 `786f2444ce95` | OPEN |
| ff | extracted | `configs/ff_extracted.toml` | `build/lib/sky130_fd_sc_hd/ff_extracted/run.json` | `760acdd+changes` | 76 | 10852 | 0 | `signoff/emrix_extracted_corners_full.toml` | library of `760acdd+changes`, SHA-256 `244c3e85f882` | FAIL |

The libraries were written at the commits 1af51aa, 760acdd+changes, so a move holds the changes between those commits as well as those of the netlist.

## Kit median

signoff bounds the median |error| of all delay and slew entries of a library, and gives it as the figure kit_median_error_CORNER_VIEW_pct. The report takes the same median from the csv as a second calculation, beside the median of the signed error. Entries of other tables, such as power, are not counted.

| Corner | View | Entries | Kit median, signoff's figure | The same median from the csv | Median error | Other entries |
|---|---|---:|---:|---:|---:|---:|
| tt | plain | 17052 | 19.101 % | 19.101 % | -19.1 % | 0 |
| tt | extracted | 16980 | 5.063 % | 5.063 % | -0.6 % | 0 |
| ss | plain | 20124 | 27.476 % | 27.476 % | -27.5 % | 0 |
| ss | extracted | 20124 | 16.218 % | 16.218 % | -16.0 % | 0 |
| ff | plain | 20520 | 11.934 % | 11.934 % | -0.2 % | 0 |
| ff | extracted | 20440 | 18.026 % | 18.026 % | +17.6 % | 0 |

## Corner tt

![Error of both views against the kit at tt](extraction_hd_tt.png)

The histogram draws 41 plain and 9 extracted entries from beyond its axis, which runs from -100 % to +50 %, in its outer bins.

| Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move | Largest move | Entry of the largest move |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| combinational rise | 6492 | 20.3 % | -20.3 % | 6474 | 8.3 % | -0.9 % | 6474 | +23.4 % | +131.1 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&A2&!B1&!B2 rise_transition at index 1 0 |
| combinational fall | 6492 | 18.6 % | -18.6 % | 6474 | 3.8 % | -1.0 % | 6474 | +21.0 % | +27347.1 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&!A2&!B1&B2 cell_fall at index 9 3 |
| non-unate | 3816 | 18.1 % | -18.1 % | 3816 | 3.4 % | +0.5 % | 3816 | +22.0 % | +74.6 % | sky130_fd_sc_hd__mux2i_1 S-Y@!A0&A1 cell_fall at index 10 0 |
| three-state | 252 | 13.9 % | -13.9 % | 216 | 13.1 % | -12.3 % | 216 | +19.0 % | +68.9 % | sky130_fd_sc_hd__ebufn_2 TE_B-Z@!A cell_fall at index 0 0 |
| all classes | 17052 | 19.1 % | -19.1 % | 16980 | 5.1 % | -0.6 % | 16980 | +21.9 % | +27347.1 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&!A2&!B1&B2 cell_fall at index 9 3 |

| Cell | Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a221oi_1 | combinational rise | 4200 | 24.4 % | -24.4 % | 4200 | 9.4 % | -2.7 % | 4200 | +28.8 % |
| sky130_fd_sc_hd__a221oi_1 | combinational fall | 4200 | 21.6 % | -21.6 % | 4200 | 3.5 % | -0.5 % | 4200 | +24.9 % |
| sky130_fd_sc_hd__clkinv_8 | combinational rise | 198 | 17.3 % | -17.3 % | 198 | 8.6 % | -8.6 % | 198 | +4.7 % |
| sky130_fd_sc_hd__clkinv_8 | combinational fall | 198 | 17.1 % | -17.1 % | 198 | 7.5 % | -7.5 % | 198 | +5.9 % |
| sky130_fd_sc_hd__ebufn_2 | combinational rise | 126 | 21.3 % | -21.3 % | 108 | 16.3 % | -16.3 % | 108 | +22.4 % |
| sky130_fd_sc_hd__ebufn_2 | combinational fall | 126 | 11.6 % | -11.6 % | 108 | 8.9 % | -2.7 % | 108 | +18.2 % |
| sky130_fd_sc_hd__ebufn_2 | three-state | 252 | 13.9 % | -13.9 % | 216 | 13.1 % | -12.3 % | 216 | +19.0 % |
| sky130_fd_sc_hd__fa_2 | combinational rise | 756 | 15.3 % | -15.3 % | 756 | 3.9 % | +3.8 % | 756 | +21.9 % |
| sky130_fd_sc_hd__fa_2 | combinational fall | 756 | 20.1 % | -20.1 % | 756 | 1.8 % | -0.0 % | 756 | +24.5 % |
| sky130_fd_sc_hd__fa_2 | non-unate | 3024 | 20.5 % | -20.5 % | 3024 | 2.9 % | +0.4 % | 3024 | +24.3 % |
| sky130_fd_sc_hd__mux2i_1 | combinational rise | 792 | 5.5 % | -2.4 % | 792 | 7.5 % | +5.5 % | 792 | +9.1 % |
| sky130_fd_sc_hd__mux2i_1 | combinational fall | 792 | 10.6 % | -10.1 % | 792 | 5.2 % | -4.0 % | 792 | +8.9 % |
| sky130_fd_sc_hd__mux2i_1 | non-unate | 792 | 9.0 % | -9.0 % | 792 | 5.6 % | +1.8 % | 792 | +13.4 % |
| sky130_fd_sc_hd__nor3b_4 | combinational rise | 420 | 24.1 % | -24.1 % | 420 | 13.9 % | -13.9 % | 420 | +18.0 % |
| sky130_fd_sc_hd__nor3b_4 | combinational fall | 420 | 15.7 % | -15.7 % | 420 | 6.1 % | -1.6 % | 420 | +15.9 % |

72 entries stand in one view alone, 72 plain and 0 extracted. They count in their view's figures and have no move.

| View | Cell | Arc | Timing type | Table | Index |
|---|---|---|---|---|---|
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 8 6 |

## Corner ss

![Error of both views against the kit at ss](extraction_hd_ss.png)

The histogram draws 28 plain entries from beyond its axis, which runs from -100 % to +50 %, in its outer bins.

| Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move | Largest move | Entry of the largest move |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| combinational rise | 7676 | 23.7 % | -23.7 % | 7676 | 9.3 % | -9.0 % | 7676 | +17.3 % | +140.7 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&A2&!B1&!B2 rise_transition at index 2 0 |
| combinational fall | 7676 | 29.9 % | -29.9 % | 7676 | 20.1 % | -20.1 % | 7676 | +16.7 % | +11200.9 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&A2&!B1&B2 cell_fall at index 10 2 |
| non-unate | 4464 | 29.6 % | -29.6 % | 4464 | 16.2 % | -16.0 % | 4464 | +19.9 % | +75.2 % | sky130_fd_sc_hd__mux2i_1 S-Y@A0&!A1 cell_rise at index 11 0 |
| three-state | 308 | 26.1 % | -26.1 % | 308 | 21.0 % | -21.0 % | 308 | +11.8 % | +72.1 % | sky130_fd_sc_hd__ebufn_2 TE_B-Z@!A cell_fall at index 0 0 |
| all classes | 20124 | 27.5 % | -27.5 % | 20124 | 16.2 % | -16.0 % | 20124 | +17.6 % | +11200.9 % | sky130_fd_sc_hd__a221oi_1 C1-Y@!A1&A2&!B1&B2 cell_fall at index 10 2 |

| Cell | Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a221oi_1 | combinational rise | 5082 | 25.2 % | -25.2 % | 5082 | 9.0 % | -8.3 % | 5082 | +21.0 % |
| sky130_fd_sc_hd__a221oi_1 | combinational fall | 5082 | 32.0 % | -32.0 % | 5082 | 20.9 % | -20.9 % | 5082 | +18.2 % |
| sky130_fd_sc_hd__clkinv_8 | combinational rise | 220 | 22.4 % | -22.4 % | 220 | 13.2 % | -13.2 % | 220 | +2.5 % |
| sky130_fd_sc_hd__clkinv_8 | combinational fall | 220 | 18.7 % | -18.7 % | 220 | 14.4 % | -14.4 % | 220 | +2.8 % |
| sky130_fd_sc_hd__ebufn_2 | combinational rise | 154 | 28.1 % | -28.1 % | 154 | 24.0 % | -24.0 % | 154 | +15.7 % |
| sky130_fd_sc_hd__ebufn_2 | combinational fall | 154 | 26.6 % | -26.6 % | 154 | 20.9 % | -20.9 % | 154 | +16.2 % |
| sky130_fd_sc_hd__ebufn_2 | three-state | 308 | 26.1 % | -26.1 % | 308 | 21.0 % | -21.0 % | 308 | +11.8 % |
| sky130_fd_sc_hd__fa_2 | combinational rise | 924 | 22.4 % | -22.4 % | 924 | 9.0 % | -9.0 % | 924 | +19.4 % |
| sky130_fd_sc_hd__fa_2 | combinational fall | 924 | 31.1 % | -31.1 % | 924 | 18.9 % | -18.9 % | 924 | +21.4 % |
| sky130_fd_sc_hd__fa_2 | non-unate | 3696 | 31.2 % | -31.2 % | 3696 | 16.3 % | -16.3 % | 3696 | +21.7 % |
| sky130_fd_sc_hd__mux2i_1 | combinational rise | 768 | 11.8 % | -11.7 % | 768 | 6.5 % | -4.9 % | 768 | +6.8 % |
| sky130_fd_sc_hd__mux2i_1 | combinational fall | 768 | 29.0 % | -29.0 % | 768 | 26.2 % | -25.8 % | 768 | +6.1 % |
| sky130_fd_sc_hd__mux2i_1 | non-unate | 768 | 25.3 % | -25.3 % | 768 | 14.2 % | -12.4 % | 768 | +9.8 % |
| sky130_fd_sc_hd__nor3b_4 | combinational rise | 528 | 28.4 % | -28.4 % | 528 | 21.6 % | -21.6 % | 528 | +11.1 % |
| sky130_fd_sc_hd__nor3b_4 | combinational fall | 528 | 23.8 % | -23.8 % | 528 | 14.6 % | -14.6 % | 528 | +12.7 % |

Every entry of one view has its pair in the other.

## Corner ff

![Error of both views against the kit at ff](extraction_hd_ff.png)

The histogram draws 975 plain and 2539 extracted entries from beyond its axis, which runs from -100 % to +50 %, in its outer bins.

| Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move | Largest move | Entry of the largest move |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| combinational rise | 8000 | 14.5 % | +8.6 % | 7980 | 24.8 % | +24.7 % | 7980 | +14.7 % | +152.5 % | sky130_fd_sc_hd__ebufn_2 A-Z@!TE_B cell_rise at index 9 0 |
| combinational fall | 8000 | 10.5 % | -3.9 % | 7980 | 12.0 % | +11.2 % | 7980 | +15.4 % | +11869.3 % | sky130_fd_sc_hd__a221oi_1 B2-Y@!A1&!A2&B1&!C1 cell_fall at index 7 1 |
| non-unate | 4240 | 10.8 % | -3.8 % | 4240 | 17.6 % | +17.6 % | 4240 | +18.9 % | +2908.9 % | sky130_fd_sc_hd__mux2i_1 S-Y@A0&!A1 cell_rise at index 10 0 |
| three-state | 280 | 5.7 % | -5.7 % | 240 | 9.9 % | -5.6 % | 240 | +16.6 % | +65.8 % | sky130_fd_sc_hd__ebufn_2 TE_B-Z@!A fall_transition at index 0 0 |
| all classes | 20520 | 11.9 % | -0.2 % | 20440 | 18.0 % | +17.6 % | 20440 | +15.9 % | +11869.3 % | sky130_fd_sc_hd__a221oi_1 B2-Y@!A1&!A2&B1&!C1 cell_fall at index 7 1 |

| Cell | Class | Plain entries | Plain median \|error\| | Plain median error | Extracted entries | Extracted median \|error\| | Extracted median error | Pairs | Median move |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a221oi_1 | combinational rise | 5460 | 15.7 % | +12.3 % | 5460 | 34.8 % | +34.8 % | 5460 | +17.8 % |
| sky130_fd_sc_hd__a221oi_1 | combinational fall | 5460 | 10.0 % | -1.0 % | 5460 | 12.8 % | +12.8 % | 5460 | +16.1 % |
| sky130_fd_sc_hd__clkinv_8 | combinational rise | 200 | 5.9 % | -5.9 % | 200 | 3.8 % | -2.6 % | 200 | +3.2 % |
| sky130_fd_sc_hd__clkinv_8 | combinational fall | 200 | 16.2 % | -15.2 % | 200 | 12.1 % | -7.5 % | 200 | +3.7 % |
| sky130_fd_sc_hd__ebufn_2 | combinational rise | 140 | 10.6 % | -10.6 % | 120 | 4.7 % | -4.7 % | 120 | +20.4 % |
| sky130_fd_sc_hd__ebufn_2 | combinational fall | 140 | 6.3 % | -4.9 % | 120 | 9.8 % | +4.5 % | 120 | +17.0 % |
| sky130_fd_sc_hd__ebufn_2 | three-state | 280 | 5.7 % | -5.7 % | 240 | 9.9 % | -5.6 % | 240 | +16.6 % |
| sky130_fd_sc_hd__fa_2 | combinational rise | 840 | 13.2 % | +1.2 % | 840 | 22.2 % | +22.2 % | 840 | +19.1 % |
| sky130_fd_sc_hd__fa_2 | combinational fall | 840 | 10.4 % | -10.2 % | 840 | 9.9 % | +9.9 % | 840 | +20.8 % |
| sky130_fd_sc_hd__fa_2 | non-unate | 3360 | 11.4 % | -5.0 % | 3360 | 17.8 % | +17.8 % | 3360 | +22.0 % |
| sky130_fd_sc_hd__mux2i_1 | combinational rise | 880 | 12.3 % | +10.3 % | 880 | 17.4 % | +17.3 % | 880 | +6.2 % |
| sky130_fd_sc_hd__mux2i_1 | combinational fall | 880 | 10.3 % | -2.5 % | 880 | 6.2 % | +2.1 % | 880 | +6.4 % |
| sky130_fd_sc_hd__mux2i_1 | non-unate | 880 | 8.2 % | -0.3 % | 880 | 17.0 % | +17.0 % | 880 | +10.3 % |
| sky130_fd_sc_hd__nor3b_4 | combinational rise | 480 | 15.1 % | -15.1 % | 480 | 7.8 % | -7.1 % | 480 | +11.9 % |
| sky130_fd_sc_hd__nor3b_4 | combinational fall | 480 | 14.6 % | -9.7 % | 480 | 12.6 % | +3.4 % | 480 | +14.4 % |

80 entries stand in one view alone, 80 plain and 0 extracted. They count in their view's figures and have no move.

| View | Cell | Arc | Timing type | Table | Index |
|---|---|---|---|---|---|
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_fall | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | cell_rise | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | fall_transition | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | A-Z@!TE_B | combinational | rise_transition | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | cell_fall | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@!A | three_state_enable | fall_transition | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | cell_rise | 9 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 0 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 1 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 2 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 3 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 4 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 5 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 6 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 7 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 8 6 |
| plain | sky130_fd_sc_hd__ebufn_2 | TE_B-Z@A | three_state_enable | rise_transition | 9 6 |
