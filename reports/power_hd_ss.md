<!-- Written by `python3 -m emrix report power --config configs/ss.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ss

This report sets the leakage and the internal energy of the ss library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hd/ss/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ss.toml
python3 -m emrix report power --config configs/ss.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks | 76 |
| ngspice core-seconds | 1915 |
| Leakage states compared | 62 |
| Median leakage ratio, quartiles | 0.001, 0.000 to 0.003 |
| State furthest from the kit | sky130_fd_sc_hd__clkinv_8 when !A, ratio 0.000 |
| Energy points compared | 5264 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hd_ss_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | `!A` | `!A` | 1.345 | 6306 | 0.000 |
| sky130_fd_sc_hd__clkinv_8 | `A` | `A` | 13.26 | 1.484e+04 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 8.942 | 6758 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 55.38 | 1.456e+04 | 0.004 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 6.909 | 1121 | 0.006 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 3.743 | 6576 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 6.968 | 1195 | 0.006 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 3.807 | 6983 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 6.65 | 936 | 0.007 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 2.134 | 3148 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 5.781 | 700 | 0.008 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 1.105 | 3322 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 9.675 | 1249 | 0.008 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 8.615 | 1225 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 1.105 | 3322 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 1.263 | 3397 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 0.6968 | 379.7 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 9.675 | 1221 | 0.008 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 13.57 | 1770 | 0.008 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 12.51 | 1747 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 1.263 | 3397 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 0.6969 | 379.7 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 8.615 | 1121 | 0.008 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 12.51 | 1670 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 11.45 | 1646 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 1.105 | 3321 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 1.263 | 3397 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 0.6968 | 379.7 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 1.308 | 4385 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 0.7145 | 516.7 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 1.325 | 4307 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 0.7145 | 516.7 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 1.325 | 4214 | 0.000 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 0.7144 | 516.7 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.4688 | 521.3 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 0.6072 | 230.9 | 0.003 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 9.675 | 1005 | 0.010 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 6.257 | 7585 | 0.001 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 12.51 | 1396 | 0.009 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 2.869 | 1.025e+04 | 0.000 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 6.288 | 3894 | 0.002 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 9.091 | 7976 | 0.001 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 6.224 | 3147 | 0.002 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 2.806 | 8602 | 0.000 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&!CIN` | `!A&!B&!CIN` | 5.009 | 1.215e+04 | 0.000 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&CIN` | `!A&!B&CIN` | 14 | 9948 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `!A&B&!CIN` | `!A&B&!CIN` | 13.4 | 1.019e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `!A&B&CIN` | `!A&B&CIN` | 14.01 | 1.095e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `A&!B&!CIN` | `A&!B&!CIN` | 13.42 | 1.042e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `A&!B&CIN` | `A&!B&CIN` | 13.4 | 1.064e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `A&B&!CIN` | `A&B&!CIN` | 13.5 | 1.153e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `A&B&CIN` | `A&B&CIN` | 22.07 | 6803 | 0.003 |
| sky130_fd_sc_hd__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 2.546 | 5447 | 0.000 |
| sky130_fd_sc_hd__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 2.336 | 4730 | 0.000 |
| sky130_fd_sc_hd__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 10.41 | 5850 | 0.002 |
| sky130_fd_sc_hd__ebufn_2 | `A&TE_B` | `A&TE_B` | 3.411 | 7825 | 0.000 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | 7.301 | 1.057e+04 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | 11.82 | 5160 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | 3.606 | 2149 | 0.002 |
| sky130_fd_sc_hd__mux2i_1 | 6.965 | 5482 | 0.001 |
| sky130_fd_sc_hd__fa_2 | 13.6 | 1.033e+04 | 0.001 |
| sky130_fd_sc_hd__ebufn_2 | 4.676 | 5963 | 0.001 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hd_ss_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1764 | 1658 | 0.346 | 0.103 to 0.639 | -13.2 | -63.8 to -4.39 | 106 | 0 | 0 |
| combinational fall | 1764 | 565 | 0.349 | 0.066 to 1.360 | +10.5 | -0.728 to +55.8 | 1199 | 0 | 0 |
| non-unate | 1372 | 966 | 1.341 | 0.177 to 3.726 | +6.85 | -8.63 to +24.2 | 406 | 0 | 0 |
| three-state | 196 | 77 | 0.329 | 0.130 to 0.754 | +0.629 | -8.36 to +1.11 | 119 | 0 | 0 |
| input pins | 168 | 98 | 0.738 | 0.635 to 0.768 | -0.861 | -2.65 to +0.576 | 70 | 0 | 0 |

1101 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
