<!-- Written by `python3 -m emrix report power --config configs/ss_extracted.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ss_extracted

This report sets the leakage and the internal energy of the ss_extracted library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hd/ss_extracted/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ss_extracted.toml
python3 -m emrix report power --config configs/ss_extracted.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `760acdd+changes` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/ss_extracted/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks | 76 |
| ngspice core-seconds | 0 |
| Leakage states compared | 62 |
| Median leakage ratio, quartiles | 0.002, 0.002 to 0.010 |
| State furthest from the kit | sky130_fd_sc_hd__mux2i_1 when A0&A1&S, ratio 0.001 |
| Energy points compared | 5264 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hd_ss_extracted_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | `!A` | `!A` | 5.84 | 6306 | 0.001 |
| sky130_fd_sc_hd__clkinv_8 | `A` | `A` | 18.87 | 1.484e+04 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 12.95 | 6758 | 0.002 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 66.43 | 1.456e+04 | 0.005 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 12.2 | 1121 | 0.011 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 16.44 | 6576 | 0.003 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 12.37 | 1195 | 0.010 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 20.26 | 6983 | 0.003 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 12.19 | 936 | 0.013 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 15.61 | 3148 | 0.005 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 13.33 | 700 | 0.019 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 3.789 | 3322 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 16.6 | 1249 | 0.013 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 16.6 | 1225 | 0.014 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 3.789 | 3322 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 7.521 | 3397 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 3.67 | 379.7 | 0.010 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 16.39 | 1221 | 0.013 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 19.66 | 1770 | 0.011 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 19.66 | 1747 | 0.011 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 7.521 | 3397 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 3.67 | 379.7 | 0.010 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 16.85 | 1121 | 0.015 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 20.12 | 1670 | 0.012 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 20.12 | 1646 | 0.012 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 3.789 | 3321 | 0.001 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 7.521 | 3397 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 3.67 | 379.7 | 0.010 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 9.562 | 4385 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 3.703 | 516.7 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 9.571 | 4307 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 3.703 | 516.7 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 9.571 | 4214 | 0.002 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 3.703 | 516.7 | 0.007 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 7.127 | 521.3 | 0.014 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 3.668 | 230.9 | 0.016 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 14.7 | 1005 | 0.015 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 12.02 | 7585 | 0.002 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 19.99 | 1396 | 0.014 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 12.12 | 1.025e+04 | 0.001 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 10.74 | 3894 | 0.003 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 17.23 | 7976 | 0.002 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 9.589 | 3147 | 0.003 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 7.075 | 8602 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&!CIN` | `!A&!B&!CIN` | 12.07 | 1.215e+04 | 0.001 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&CIN` | `!A&!B&CIN` | 21.64 | 9948 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `!A&B&!CIN` | `!A&B&!CIN` | 20.8 | 1.019e+04 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `!A&B&CIN` | `!A&B&CIN` | 21.18 | 1.095e+04 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `A&!B&!CIN` | `A&!B&!CIN` | 20.87 | 1.042e+04 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `A&!B&CIN` | `A&!B&CIN` | 20.25 | 1.064e+04 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `A&B&!CIN` | `A&B&!CIN` | 21.65 | 1.153e+04 | 0.002 |
| sky130_fd_sc_hd__fa_2 | `A&B&CIN` | `A&B&CIN` | 30.21 | 6803 | 0.004 |
| sky130_fd_sc_hd__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 6.479 | 5447 | 0.001 |
| sky130_fd_sc_hd__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 7.716 | 4730 | 0.002 |
| sky130_fd_sc_hd__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 15.34 | 5850 | 0.003 |
| sky130_fd_sc_hd__ebufn_2 | `A&TE_B` | `A&TE_B` | 11.73 | 7825 | 0.001 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | 12.35 | 1.057e+04 | 0.001 |
| sky130_fd_sc_hd__nor3b_4 | 21.06 | 5160 | 0.004 |
| sky130_fd_sc_hd__a221oi_1 | 8.675 | 2149 | 0.004 |
| sky130_fd_sc_hd__mux2i_1 | 12.93 | 5482 | 0.002 |
| sky130_fd_sc_hd__fa_2 | 21.08 | 1.033e+04 | 0.002 |
| sky130_fd_sc_hd__ebufn_2 | 10.31 | 5963 | 0.002 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hd_ss_extracted_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1764 | 1658 | 0.562 | 0.174 to 0.978 | -8.2 | -58.8 to +0.523 | 106 | 0 | 0 |
| combinational fall | 1764 | 565 | 1.037 | 0.561 to 2.071 | +17.3 | +0.877 to +58.2 | 1199 | 0 | 0 |
| non-unate | 1372 | 966 | 2.006 | 0.256 to 5.440 | +13.3 | -5.18 to +37.1 | 406 | 0 | 0 |
| three-state | 196 | 77 | 0.325 | 0.128 to 1.027 | +1.32 | -4.21 to +1.67 | 119 | 0 | 0 |
| input pins | 168 | 98 | 0.905 | 0.870 to 1.017 | +0.292 | -0.468 to +0.665 | 70 | 0 | 0 |

828 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
