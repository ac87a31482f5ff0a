<!-- Written by `python3 -m emrix report power --config configs/ihp_typ.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at typ

This report sets the leakage and the internal energy of the typ library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, which the kit file names for its header. It reads the run record `build/lib/sg13g2_stdcell/typ/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ihp_typ.toml
python3 -m emrix report power --config configs/ihp_typ.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib` |
| Kit's Liberty | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` |
| Cells | sg13g2_inv_8, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_ebufn_2 |
| Decks | 62 |
| ngspice core-seconds | 964 |
| Leakage states compared | 58 |
| Median leakage ratio, quartiles | 0.691, 0.531 to 0.815 |
| State furthest from the kit | sg13g2_nor3_2 when A&B&C, ratio 0.097 |
| Energy points compared | 3752 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_sg13g2_typ_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sg13g2_inv_8 | `!A` | `!A&Y` | 321.3 | 348.3 | 0.922 |
| sg13g2_inv_8 | `A` | `A&!Y` | 432.7 | 659.3 | 0.656 |
| sg13g2_nor3_2 | `!A&!B&!C` | `!A&!B&!C` | 242.2 | 261.2 | 0.927 |
| sg13g2_nor3_2 | `!A&!B&C` | `!A&!B&C` | 191.8 | 249.5 | 0.769 |
| sg13g2_nor3_2 | `!A&B&!C` | `!A&B&!C` | 132.3 | 193 | 0.686 |
| sg13g2_nor3_2 | `!A&B&C` | `B&C` | 69.8 | 168.1 | 0.415 |
| sg13g2_nor3_2 | `A&!B&!C` | `A&!B&!C` | 88.56 | 153.2 | 0.578 |
| sg13g2_nor3_2 | `A&!B&C` | `A&!B&C` | 36.42 | 140.6 | 0.259 |
| sg13g2_nor3_2 | `A&B&!C` | `A&B&!C` | 26.71 | 134.3 | 0.199 |
| sg13g2_nor3_2 | `A&B&C` | `B&C` | 16.29 | 168.1 | 0.097 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1&Y` | 135 | 141.7 | 0.953 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1&!Y` | 138.8 | 167.1 | 0.831 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 128.5 | 154.7 | 0.831 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1&!Y` | 117.6 | 170.2 | 0.691 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 126.1 | 154.7 | 0.815 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1&!Y` | 117.6 | 170.2 | 0.691 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1&!Y` | 131.1 | 188.4 | 0.696 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1&!Y` | 64.58 | 140.7 | 0.459 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 128.5 | 154.7 | 0.831 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1&!Y` | 117.6 | 170.2 | 0.691 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 122 | 154.7 | 0.788 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1&!Y` | 96.46 | 173.3 | 0.557 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1&Y` | 119.6 | 154.7 | 0.773 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1&!Y` | 96.46 | 173.3 | 0.557 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1&!Y` | 109.9 | 191.5 | 0.574 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1&!Y` | 43.4 | 143.8 | 0.302 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 126.1 | 154.7 | 0.815 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1&!Y` | 117.6 | 170.2 | 0.691 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 119.6 | 154.7 | 0.773 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1&!Y` | 96.46 | 173.3 | 0.557 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1&Y` | 117.3 | 130.3 | 0.900 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1&!Y` | 96.46 | 173.3 | 0.557 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1&!Y` | 109.9 | 191.5 | 0.574 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1&!Y` | 43.4 | 143.8 | 0.302 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1&!Y` | 87.6 | 149.4 | 0.586 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1&!Y` | 35.55 | 112.2 | 0.317 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1&!Y` | 86.75 | 174.2 | 0.498 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1&!Y` | 29.56 | 130.2 | 0.227 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1&!Y` | 86.75 | 174.2 | 0.498 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1&!Y` | 29.56 | 130.2 | 0.227 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1&!Y` | 26.5 | 131.3 | 0.202 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1&!Y` | 14.05 | 138.6 | 0.101 |
| sg13g2_mux2_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 212.9 | 223.5 | 0.953 |
| sg13g2_mux2_1 | `!A0&!A1&S` | `!A0&!A1&S` | 202.9 | 255 | 0.796 |
| sg13g2_mux2_1 | `!A0&A1&!S` | `!A0&A1&!S` | 206.5 | 220.2 | 0.938 |
| sg13g2_mux2_1 | `!A0&A1&S` | `!A0&A1&S` | 193.2 | 274.3 | 0.704 |
| sg13g2_mux2_1 | `A0&!A1&!S` | `A0&!A1&!S` | 203.9 | 242.8 | 0.840 |
| sg13g2_mux2_1 | `A0&!A1&S` | `A0&!A1&S` | 196.6 | 251.8 | 0.781 |
| sg13g2_mux2_1 | `A0&A1&!S` | `A0&A1&!S` | 174.6 | 235.8 | 0.741 |
| sg13g2_mux2_1 | `A0&A1&S` | `A0&A1&S` | 164.7 | 267.4 | 0.616 |
| sg13g2_xor2_1 | `!A&!B` | `!A&!B&!X` | 185.9 | 194.6 | 0.956 |
| sg13g2_xor2_1 | `!A&B` | `!A&B&X` | 147.1 | 175.3 | 0.839 |
| sg13g2_xor2_1 | `A&!B` | `A&!B&X` | 122.7 | 174.8 | 0.702 |
| sg13g2_xor2_1 | `A&B` | `A&B&!X` | 101.6 | 194.6 | 0.522 |
| sg13g2_ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 320.5 | 331.2 | 0.967 |
| sg13g2_ebufn_2 | `!A&TE_B` | `!A&TE_B` | 108.1 | 138.4 | 0.781 |
| sg13g2_ebufn_2 | `A&!TE_B` | `A&!TE_B` | 256 | 289.2 | 0.885 |
| sg13g2_ebufn_2 | `A&TE_B` | `A&TE_B` | 136.5 | 186.8 | 0.730 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sg13g2_inv_8 | 377 | 503.8 | 0.748 |
| sg13g2_nor3_2 | 100.5 | 185.7 | 0.541 |
| sg13g2_a221oi_1 | 94.27 | 157.9 | 0.597 |
| sg13g2_mux2_1 | 194.4 | 246.3 | 0.789 |
| sg13g2_xor2_1 | 139.3 | 184.8 | 0.754 |
| sg13g2_ebufn_2 | 205.3 | 236.4 | 0.868 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_sg13g2_typ_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 1.630 | 1.346 to 1.833 | +4.17 | +2.72 to +4.88 | 0 | 0 | 0 |
| combinational fall | 1470 | 1470 | 0.137 | -0.137 to 0.434 | -3.06 | -4.58 to -2.48 | 0 | 0 | 0 |
| non-unate | 588 | 588 | 1.355 | 0.492 to 1.906 | +3.72 | -3.55 to +5.46 | 0 | 0 | 0 |
| three-state | 196 | 168 | 0.180 | -0.211 to 4.022 | -5.68 | -23.3 to +8.41 | 28 | 0 | 0 |
| input pins | 28 | 28 | 1.054 | 0.127 to 1.759 | +0.22 | -3.4 to +3.47 | 0 | 0 | 20 |

956 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

20 written tables have no table in the kit to compare with.

| Class | Cell | Group | Table | In the kit |
|---|---|---|---|---|
| input pins | sg13g2_nor3_2 | A | rise_power | no group of that related pin and state |
| input pins | sg13g2_nor3_2 | A | fall_power | no group of that related pin and state |
| input pins | sg13g2_nor3_2 | B | rise_power | no group of that related pin and state |
| input pins | sg13g2_nor3_2 | B | fall_power | no group of that related pin and state |
| input pins | sg13g2_nor3_2 | C | rise_power | no group of that related pin and state |
| input pins | sg13g2_nor3_2 | C | fall_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | A1 | rise_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | A1 | fall_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | A2 | rise_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | A2 | fall_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | B1 | rise_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | B1 | fall_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | B2 | rise_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | B2 | fall_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | C1 | rise_power | no group of that related pin and state |
| input pins | sg13g2_a221oi_1 | C1 | fall_power | no group of that related pin and state |
| input pins | sg13g2_mux2_1 | A0 | rise_power | no group of that related pin and state |
| input pins | sg13g2_mux2_1 | A0 | fall_power | no group of that related pin and state |
| input pins | sg13g2_mux2_1 | A1 | rise_power | no group of that related pin and state |
| input pins | sg13g2_mux2_1 | A1 | fall_power | no group of that related pin and state |

10 internal_power groups of the kit stand beside no written group: sg13g2_a221oi_1 Y from A1; sg13g2_a221oi_1 Y from A2; sg13g2_a221oi_1 Y from B1; sg13g2_a221oi_1 Y from B2; sg13g2_mux2_1 X from S; sg13g2_mux2_1 S when (A0 * A1); sg13g2_mux2_1 S when (!A0 * !A1); sg13g2_xor2_1 X from A; sg13g2_xor2_1 X from B; sg13g2_ebufn_2 TE_B.
