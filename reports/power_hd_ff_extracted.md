<!-- Written by `python3 -m emrix report power --config configs/ff_extracted.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ff_extracted

This report sets the leakage and the internal energy of the ff_extracted library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hd/ff_extracted/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ff_extracted.toml
python3 -m emrix report power --config configs/ff_extracted.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hd/ff_extracted/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks | 76 |
| ngspice core-seconds | 1444 |
| Leakage states compared | 62 |
| Median leakage ratio, quartiles | 1.471, 0.448 to 1.521 |
| State furthest from the kit | sky130_fd_sc_hd__clkinv_8 when !A, ratio 0.018 |
| Energy points compared | 5264 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hd_ff_extracted_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | `!A` | `!A` | 0.02137 | 1.216 | 0.018 |
| sky130_fd_sc_hd__clkinv_8 | `A` | `A` | 113.3 | 74.36 | 1.524 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 37.78 | 24.82 | 1.522 |
| sky130_fd_sc_hd__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 9.519 | 6.692 | 1.422 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 37.78 | 47.61 | 0.794 |
| sky130_fd_sc_hd__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 10.36 | 7.84 | 1.321 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 37.78 | 24.81 | 1.523 |
| sky130_fd_sc_hd__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 10.08 | 7.493 | 1.346 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 37.78 | 24.81 | 1.523 |
| sky130_fd_sc_hd__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 10.36 | 7.84 | 1.321 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 0.006941 | 0.03364 | 0.206 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 0.01282 | 0.05032 | 0.255 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 0.01127 | 0.05553 | 0.203 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 0.4075 | 0.9101 | 0.448 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 9.444 | 6.203 | 1.522 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 0.01283 | 0.04884 | 0.263 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 0.01873 | 0.06551 | 0.286 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 0.01719 | 0.07073 | 0.243 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 0.4075 | 0.9101 | 0.448 |
| sky130_fd_sc_hd__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 9.444 | 6.203 | 1.522 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 0.01129 | 0.05108 | 0.221 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 0.01718 | 0.06775 | 0.254 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 0.01562 | 0.07297 | 0.214 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 9.444 | 6.211 | 1.521 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 0.4075 | 0.9101 | 0.448 |
| sky130_fd_sc_hd__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 9.444 | 6.203 | 1.522 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 0.3104 | 0.7514 | 0.413 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 9.444 | 6.201 | 1.523 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 0.5747 | 1.386 | 0.415 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 9.444 | 6.199 | 1.524 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 0.5747 | 1.273 | 0.451 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 9.444 | 6.199 | 1.523 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.4075 | 0.9055 | 0.450 |
| sky130_fd_sc_hd__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 9.444 | 6.262 | 1.508 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 0.01285 | 0.04072 | 0.316 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 9.45 | 6.284 | 1.504 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 0.01719 | 0.05698 | 0.302 |
| sky130_fd_sc_hd__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 19.12 | 12.93 | 1.478 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 9.679 | 6.61 | 1.464 |
| sky130_fd_sc_hd__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 9.455 | 6.3 | 1.501 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 18.89 | 12.41 | 1.522 |
| sky130_fd_sc_hd__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 28.33 | 18.65 | 1.519 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&!CIN` | `!A&!B&!CIN` | 37.78 | 25.12 | 1.504 |
| sky130_fd_sc_hd__fa_2 | `!A&!B&CIN` | `!A&!B&CIN` | 33.59 | 28.47 | 1.180 |
| sky130_fd_sc_hd__fa_2 | `!A&B&!CIN` | `!A&B&!CIN` | 26.48 | 20.67 | 1.281 |
| sky130_fd_sc_hd__fa_2 | `!A&B&CIN` | `!A&B&CIN` | 33.46 | 12.77 | 2.619 |
| sky130_fd_sc_hd__fa_2 | `A&!B&!CIN` | `A&!B&!CIN` | 26.43 | 20.73 | 1.275 |
| sky130_fd_sc_hd__fa_2 | `A&!B&CIN` | `A&!B&CIN` | 26.41 | 12.78 | 2.066 |
| sky130_fd_sc_hd__fa_2 | `A&B&!CIN` | `A&B&!CIN` | 26.59 | 12.84 | 2.071 |
| sky130_fd_sc_hd__fa_2 | `A&B&CIN` | `A&B&CIN` | 22.49 | 8.842 | 2.544 |
| sky130_fd_sc_hd__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 18.89 | 12.58 | 1.502 |
| sky130_fd_sc_hd__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 7.351 | 8.015 | 0.917 |
| sky130_fd_sc_hd__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 7.36 | 8.061 | 0.913 |
| sky130_fd_sc_hd__ebufn_2 | `A&TE_B` | `A&TE_B` | 14.69 | 15.84 | 0.927 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hd__clkinv_8 | 56.67 | 37.79 | 1.500 |
| sky130_fd_sc_hd__nor3b_4 | 23.93 | 18.99 | 1.260 |
| sky130_fd_sc_hd__a221oi_1 | 4.822 | 3.342 | 1.443 |
| sky130_fd_sc_hd__mux2i_1 | 11.87 | 7.911 | 1.500 |
| sky130_fd_sc_hd__fa_2 | 29.15 | 17.78 | 1.640 |
| sky130_fd_sc_hd__ebufn_2 | 12.07 | 11.12 | 1.085 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hd_ff_extracted_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1764 | 1688 | 0.688 | 0.238 to 1.134 | -7.02 | -56.5 to +3.41 | 76 | 0 | 0 |
| combinational fall | 1764 | 659 | 0.995 | 0.467 to 2.857 | +20.4 | +0.642 to +58.9 | 1105 | 0 | 0 |
| non-unate | 1372 | 1030 | 2.075 | 0.309 to 5.746 | +19.2 | -6.4 to +49.2 | 342 | 0 | 0 |
| three-state | 196 | 77 | 0.394 | 0.184 to 1.021 | +0.546 | -7.41 to +0.99 | 119 | 0 | 0 |
| input pins | 168 | 101 | 0.963 | 0.931 to 1.029 | +0.116 | -0.221 to +0.233 | 67 | 0 | 0 |

691 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
