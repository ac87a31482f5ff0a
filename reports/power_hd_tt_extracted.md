<!-- Written by `python3 -m emrix report power --config configs/tt_extracted.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at tt_extracted

This report sets the leakage and the internal energy of the tt_extracted library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hd/tt_extracted/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt_extracted.toml
python3 -m emrix report power --config configs/tt_extracted.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `760acdd+changes` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/tt_extracted/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks | 76 |
| ngspice core-seconds | 0 |
| Leakage states compared | 62 |
| Median leakage ratio, quartiles | 0.904, 0.616 to 1.363 |
| State furthest from the kit | sky130_fd_sc_hd__a221oi_1 when A1&A2&!B1&!B2&!C1, ratio 0.045 |
| Energy points compared | 5264 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hd_tt_extracted_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | `!A` | `!A` | 0.438 | 4.33 | 0.101 |
| sky130_fd_sc_hd__clkinv_8 | `A` | `A` | 32.48 | 9.454 | 3.436 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 11.03 | 4.508 | 2.447 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 5.159 | 8.842 | 0.583 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 11.01 | 0.6619 | 16.628 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 3.208 | 4.861 | 0.660 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 11.01 | 0.7225 | 15.234 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 3.105 | 5.339 | 0.582 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 11 | 20.58 | 0.535 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 3.193 | 2.547 | 1.254 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 0.2402 | 0.373 | 0.644 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 0.4276 | 0.6432 | 0.665 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 0.3797 | 0.6424 | 0.591 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 0.2181 | 2.833 | 0.077 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 2.702 | 0.2996 | 9.019 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 0.4274 | 0.6277 | 0.681 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 0.6148 | 0.898 | 0.685 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 0.5669 | 0.8971 | 0.632 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 0.2181 | 2.833 | 0.077 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 2.702 | 0.2996 | 9.019 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 0.3798 | 0.5802 | 0.655 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 0.5672 | 0.8505 | 0.667 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 0.5193 | 0.8496 | 0.611 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 2.708 | 2.996 | 0.904 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 0.2181 | 2.833 | 0.077 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 2.702 | 0.2996 | 9.019 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 0.1875 | 4.135 | 0.045 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 2.702 | 0.4348 | 6.215 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 0.3171 | 4.096 | 0.077 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 2.702 | 0.4361 | 6.197 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 0.3172 | 4.006 | 0.079 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 2.702 | 0.4363 | 6.194 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.2107 | 0.4438 | 0.475 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 2.702 | 0.1882 | 14.355 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 0.427 | 0.5004 | 0.853 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 2.93 | 9.401 | 0.312 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 0.5669 | 0.6906 | 0.821 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 5.541 | 11.52 | 0.481 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 3.036 | 2.869 | 1.058 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 3.07 | 9.591 | 0.320 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 5.611 | 2.412 | 2.326 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 8.115 | 10.14 | 0.800 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&!CIN` | `!A&!B&!CIN` | 10.97 | 9.704 | 1.130 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&CIN` | `!A&!B&CIN` | 11.07 | 6.482 | 1.708 |
| sky130_fd_sc_hd__fa_2 | `!A&B&!CIN` | `!A&B&!CIN` | 8.637 | 6.557 | 1.317 |
| sky130_fd_sc_hd__fa_2 | `!A&B&CIN` | `!A&B&CIN` | 11.08 | 6.381 | 1.736 |
| sky130_fd_sc_hd__fa_2 | `A&!B&!CIN` | `A&!B&!CIN` | 8.624 | 6.706 | 1.286 |
| sky130_fd_sc_hd__fa_2 | `A&!B&CIN` | `A&!B&CIN` | 8.635 | 6.348 | 1.360 |
| sky130_fd_sc_hd__fa_2 | `A&B&!CIN` | `A&B&!CIN` | 8.741 | 6.716 | 1.301 |
| sky130_fd_sc_hd__fa_2 | `A&B&CIN` | `A&B&CIN` | 8.858 | 2.915 | 3.039 |
| sky130_fd_sc_hd__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 5.524 | 4.049 | 1.364 |
| sky130_fd_sc_hd__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 2.727 | 2.377 | 1.147 |
| sky130_fd_sc_hd__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 3.046 | 3.044 | 1.001 |
| sky130_fd_sc_hd__ebufn_2 | `A&TE_B` | `A&TE_B` | 5.192 | 3.966 | 1.309 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | 16.46 | 6.892 | 2.388 |
| sky130_fd_sc_hd__nor3b_4 | 7.34 | 6.008 | 1.222 |
| sky130_fd_sc_hd__a221oi_1 | 1.534 | 1.778 | 0.863 |
| sky130_fd_sc_hd__mux2i_1 | 3.662 | 5.891 | 0.622 |
| sky130_fd_sc_hd__fa_2 | 9.576 | 6.476 | 1.479 |
| sky130_fd_sc_hd__ebufn_2 | 4.122 | 3.359 | 1.227 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hd_tt_extracted_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1764 | 1692 | 0.635 | 0.277 to 1.017 | -6.93 | -38.7 to +0.726 | 72 | 0 | 0 |
| combinational fall | 1764 | 651 | 0.854 | 0.508 to 3.500 | +14.5 | +0.187 to +39.5 | 1113 | 0 | 0 |
| non-unate | 1372 | 1056 | 2.050 | 0.341 to 5.370 | +16.3 | -4.52 to +37.9 | 316 | 0 | 0 |
| three-state | 196 | 77 | 0.362 | 0.187 to 1.023 | +1.1 | -5.09 to +1.31 | 119 | 0 | 0 |
| input pins | 168 | 99 | 0.940 | 0.910 to 1.004 | +0.289 | -0.407 to +0.538 | 69 | 0 | 0 |

622 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
