<!-- Written by `python3 -m emrix report power --config configs/tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at tt

This report sets the leakage and the internal energy of the tt library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hd/tt/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix report power --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks | 76 |
| ngspice core-seconds | 1070 |
| Leakage states compared | 62 |
| Median leakage ratio, quartiles | 0.910, 0.731 to 1.390 |
| State furthest from the kit | sky130_fd_sc_hd__nor3b_4 when !A&B&!C_N, ratio 16.791 |
| Energy points compared | 5264 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hd_tt_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | `!A` | `!A` | 0.5796 | 4.33 | 0.134 |
| sky130_fd_sc_hd__clkinv_8 | `A` | `A` | 32.7 | 9.454 | 3.458 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 11.12 | 4.508 | 2.467 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 5.387 | 8.842 | 0.609 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 11.11 | 0.6619 | 16.791 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 3.411 | 4.861 | 0.702 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 11.12 | 0.7225 | 15.386 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 3.443 | 5.339 | 0.645 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 11.11 | 20.58 | 0.540 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 3.408 | 2.547 | 1.338 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 0.3396 | 0.373 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 0.5027 | 0.6432 | 0.781 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 0.4893 | 0.6424 | 0.762 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 0.2777 | 2.833 | 0.098 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 2.724 | 0.2996 | 9.091 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 0.5027 | 0.6277 | 0.801 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 0.6657 | 0.898 | 0.741 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 0.6523 | 0.8971 | 0.727 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 0.2777 | 2.833 | 0.098 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 2.724 | 0.2996 | 9.090 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 0.4893 | 0.5802 | 0.843 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 0.6523 | 0.8505 | 0.767 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 0.639 | 0.8496 | 0.752 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 2.725 | 2.996 | 0.910 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 0.2777 | 2.833 | 0.098 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 2.724 | 0.2996 | 9.090 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 0.3111 | 4.135 | 0.075 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 2.724 | 0.4348 | 6.265 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 0.4359 | 4.096 | 0.106 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 2.724 | 0.4361 | 6.246 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 0.4358 | 4.006 | 0.109 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 2.724 | 0.4363 | 6.243 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.2761 | 0.4438 | 0.622 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 2.723 | 0.1882 | 14.471 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 0.5026 | 0.5004 | 1.004 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 3.005 | 9.401 | 0.320 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 0.6523 | 0.6906 | 0.945 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 5.621 | 11.52 | 0.488 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 3.118 | 2.869 | 1.087 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 3.155 | 9.591 | 0.329 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 5.669 | 2.412 | 2.350 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 8.172 | 10.14 | 0.806 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&!CIN` | `!A&!B&!CIN` | 11.23 | 9.704 | 1.157 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&CIN` | `!A&!B&CIN` | 11.28 | 6.482 | 1.741 |
| sky130_fd_sc_hd__fa_2 | `!A&B&!CIN` | `!A&B&!CIN` | 8.843 | 6.557 | 1.349 |
| sky130_fd_sc_hd__fa_2 | `!A&B&CIN` | `!A&B&CIN` | 11.29 | 6.381 | 1.769 |
| sky130_fd_sc_hd__fa_2 | `A&!B&!CIN` | `A&!B&!CIN` | 8.829 | 6.706 | 1.317 |
| sky130_fd_sc_hd__fa_2 | `A&!B&CIN` | `A&!B&CIN` | 8.84 | 6.348 | 1.393 |
| sky130_fd_sc_hd__fa_2 | `A&B&!CIN` | `A&B&!CIN` | 8.93 | 6.716 | 1.330 |
| sky130_fd_sc_hd__fa_2 | `A&B&CIN` | `A&B&CIN` | 9.077 | 2.915 | 3.114 |
| sky130_fd_sc_hd__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 5.594 | 4.049 | 1.382 |
| sky130_fd_sc_hd__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 2.858 | 2.377 | 1.203 |
| sky130_fd_sc_hd__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 3.116 | 3.044 | 1.023 |
| sky130_fd_sc_hd__ebufn_2 | `A&TE_B` | `A&TE_B` | 5.311 | 3.966 | 1.339 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | 16.64 | 6.892 | 2.414 |
| sky130_fd_sc_hd__nor3b_4 | 7.514 | 6.008 | 1.251 |
| sky130_fd_sc_hd__a221oi_1 | 1.588 | 1.778 | 0.893 |
| sky130_fd_sc_hd__mux2i_1 | 3.737 | 5.891 | 0.634 |
| sky130_fd_sc_hd__fa_2 | 9.79 | 6.476 | 1.512 |
| sky130_fd_sc_hd__ebufn_2 | 4.22 | 3.359 | 1.256 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hd_tt_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1764 | 1692 | 0.400 | 0.168 to 0.674 | -12.9 | -44.8 to -5.55 | 72 | 0 | 0 |
| combinational fall | 1764 | 651 | 0.225 | 0.005 to 2.182 | +10.7 | -1.42 to +37.4 | 1113 | 0 | 0 |
| non-unate | 1372 | 1056 | 1.418 | 0.220 to 3.639 | +8.84 | -9.12 to +26.4 | 316 | 0 | 0 |
| three-state | 196 | 77 | 0.357 | 0.185 to 0.762 | +0.424 | -10.1 to +0.729 | 119 | 0 | 0 |
| input pins | 168 | 99 | 0.778 | 0.714 to 0.803 | -0.868 | -2.08 to +0.502 | 69 | 0 | 0 |

901 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
