<!-- Written by `python3 -m emrix report receiver --config configs/tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Receiver capacitance at tt

This report compares the receiver capacitance tables of the tt library with an independent measurement at slews and loads off the characterisation grid. The figures come from build/receiver/sky130_fd_sc_hd/tt/receiver.json and build/lib/sky130_fd_sc_hd/tt/run.json.

## Run

You can repeat the run with these commands from the repository root. The commit is the one that run.json recorded for the characterisation, because receiver.json records none of its own.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix receivers --config configs/tt.toml
python3 -m emrix report receiver --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Values compared | 838 |
| Proof decks simulated | 54 |
| Proof decks from the cache | 0 |
| Proof core-seconds | 243.3 |
| Characterisation core-seconds | 1069.7 |

Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Method

Each timing group gets four points strictly between its grid points, drawn with a fixed seed. They lie at two slews, one in a random interval and one in the last, and at each slew at two loads drawn the same way. At each point and input edge the proof reads receiver_capacitance1 and receiver_capacitance2 from the written group by bilinear interpolation. A separate deck drives the related pin with a ramp under the group's side state, with the same three-state set-up as the characterisation, and ngspice's own measure lines integrate the current into the pin between the threshold crossings of each window. The measured charge over the window's voltage step is the independent value. A value misses when the two differ by more than 5 % of the independent value or 0.1 fF, whichever is larger. The error below is |written - independent| / independent.

## Error per pin class and input edge

The table gathers the rows of each pin class and input edge. Beside each worst error it gives that value's difference |written - independent| in femtofarads and the bound that governs it, 5% where 5% of the independent value is the larger and 0.1 fF elsewhere.

| Pin class | Input edge | Values | Worst | Difference (fF) | Bound | Median | Worst at |
|---|---|---|---|---|---|---|---|
| carry input | fall | 48 | 3.38 % | 0.119 | 5% | 0.15 % | fa_2__CIN_COUT_A0_B1 receiver_capacitance2_fall |
| carry input | rise | 48 | 2.26 % | 0.0607 | 5% | 0.14 % | fa_2__CIN_SUM_A0_B1 receiver_capacitance2_rise |
| clock inverter input | fall | 8 | 1.16 % | 0.289 | 5% | 0.02 % | clkinv_8__A_Y receiver_capacitance2_fall |
| clock inverter input | rise | 8 | 0.63 % | 0.0936 | 5% | 0.09 % | clkinv_8__A_Y receiver_capacitance2_rise |
| data input | fall | 328 | 3.17 % | 0.0644 | 5% | 0.07 % | a221oi_1__C1_Y_A10_A20_B10_B20 receiver_capacitance2_fall |
| data input | rise | 334 | 3.76 % | 0.0705 | 0.1 fF | 0.18 % | a221oi_1__B1_Y_A10_A20_B21_C10 receiver_capacitance2_rise |
| enable input | fall | 16 | 1.24 % | 0.0566 | 5% | 0.06 % | ebufn_2__TE_B_Z_enable_A1 receiver_capacitance2_fall |
| enable input | rise | 16 | 0.54 % | 0.0184 | 5% | 0.06 % | ebufn_2__TE_B_Z_disable_A0 receiver_capacitance1_rise |
| select input | fall | 16 | 0.35 % | 0.0185 | 5% | 0.05 % | mux2i_1__S_Y_A00_A11 receiver_capacitance2_fall |
| select input | rise | 16 | 1.09 % | 0.0465 | 5% | 0.21 % | mux2i_1__S_Y_A01_A10 receiver_capacitance2_rise |

## Missed values

None of the 838 values missed.

## Pin tables

The 1-D table of each input pin must hold, at each slew, the largest value of its timing groups over all loads.

Every pin table does.
