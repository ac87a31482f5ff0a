<!-- Written by `python3 -m emrix report power --config configs/ihp_slow.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at slow

This report sets the leakage and the internal energy of the slow library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`, which the kit file names for its header. It reads the run record `build/lib/sg13g2_stdcell/slow/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ihp_slow.toml
python3 -m emrix report power --config configs/ihp_slow.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell_slow_1p08V_125C.lib` |
| Kit's Liberty | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` |
| Cells | sg13g2_inv_8, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_ebufn_2 |
| Decks | 62 |
| ngspice core-seconds | 1458 |
| Leakage states compared | 58 |
| Median leakage ratio, quartiles | 0.981, 0.968 to 0.985 |
| State furthest from the kit | sg13g2_a221oi_1 when !A1&!A2&B1&!B2&!C1, ratio 0.746 |
| Energy points compared | 3752 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_sg13g2_slow_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sg13g2_inv_8 | `!A` | `!A&Y` | 1062 | 1081 | 0.982 |
| sg13g2_inv_8 | `A` | `A&!Y` | 3766 | 3822 | 0.985 |
| sg13g2_nor3_2 | `!A&!B&!C` | `!A&!B&!C` | 796.5 | 811 | 0.982 |
| sg13g2_nor3_2 | `!A&!B&C` | `!A&!B&C` | 966 | 980.2 | 0.986 |
| sg13g2_nor3_2 | `!A&B&!C` | `!A&B&!C` | 1257 | 1274 | 0.987 |
| sg13g2_nor3_2 | `!A&B&C` | `B&C` | 493.2 | 435.7 | 1.132 |
| sg13g2_nor3_2 | `A&!B&!C` | `A&!B&!C` | 1610 | 1630 | 0.988 |
| sg13g2_nor3_2 | `A&!B&C` | `A&!B&C` | 501 | 522.1 | 0.960 |
| sg13g2_nor3_2 | `A&B&!C` | `A&B&!C` | 876.9 | 901.2 | 0.973 |
| sg13g2_nor3_2 | `A&B&C` | `B&C` | 406.5 | 435.7 | 0.933 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1&Y` | 221 | 226.4 | 0.976 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1&!Y` | 495.6 | 502.5 | 0.986 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 309.9 | 399.2 | 0.776 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1&!Y` | 489.4 | 500.4 | 0.978 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 297.6 | 399.2 | 0.746 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1&!Y` | 489.4 | 500.4 | 0.978 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1&!Y` | 1019 | 1033 | 0.986 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1&!Y` | 308.3 | 323 | 0.954 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 309.9 | 399.2 | 0.776 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1&!Y` | 489.4 | 500.5 | 0.978 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 398.9 | 399.2 | 0.999 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1&!Y` | 483.2 | 498.4 | 0.969 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1&Y` | 386.5 | 399.2 | 0.968 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1&!Y` | 483.2 | 498.4 | 0.969 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1&!Y` | 1012 | 1031 | 0.982 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1&!Y` | 302.1 | 321 | 0.941 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 297.6 | 399.2 | 0.746 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1&!Y` | 489.4 | 500.5 | 0.978 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 386.5 | 399.2 | 0.968 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1&!Y` | 483.2 | 498.4 | 0.969 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1&Y` | 374.2 | 384.2 | 0.974 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1&!Y` | 483.2 | 498.4 | 0.969 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1&!Y` | 1012 | 1031 | 0.982 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1&!Y` | 302.1 | 321 | 0.941 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1&!Y` | 1370 | 1388 | 0.987 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1&!Y` | 310.2 | 325 | 0.954 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1&!Y` | 1361 | 1383 | 0.984 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1&!Y` | 307.2 | 326.1 | 0.942 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1&!Y` | 1361 | 1383 | 0.984 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1&!Y` | 307.2 | 326.1 | 0.942 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1&!Y` | 646 | 668 | 0.967 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1&!Y` | 248 | 270.9 | 0.915 |
| sg13g2_mux2_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 743.3 | 751.6 | 0.989 |
| sg13g2_mux2_1 | `!A0&!A1&S` | `!A0&!A1&S` | 1004 | 1020 | 0.985 |
| sg13g2_mux2_1 | `!A0&A1&!S` | `!A0&A1&!S` | 820.6 | 831.2 | 0.987 |
| sg13g2_mux2_1 | `!A0&A1&S` | `!A0&A1&S` | 1469 | 1492 | 0.985 |
| sg13g2_mux2_1 | `A0&!A1&!S` | `A0&!A1&!S` | 1209 | 1224 | 0.987 |
| sg13g2_mux2_1 | `A0&!A1&S` | `A0&!A1&S` | 1081 | 1099 | 0.984 |
| sg13g2_mux2_1 | `A0&A1&!S` | `A0&A1&!S` | 867.5 | 885.3 | 0.980 |
| sg13g2_mux2_1 | `A0&A1&S` | `A0&A1&S` | 1128 | 1153 | 0.978 |
| sg13g2_xor2_1 | `!A&!B` | `!A&!B&!X` | 667.6 | 674.4 | 0.990 |
| sg13g2_xor2_1 | `!A&B` | `!A&B&X` | 680.1 | 691.5 | 0.983 |
| sg13g2_xor2_1 | `A&!B` | `A&!B&X` | 821.6 | 837.2 | 0.981 |
| sg13g2_xor2_1 | `A&B` | `A&B&!X` | 1221 | 1243 | 0.982 |
| sg13g2_ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 1190 | 1200 | 0.992 |
| sg13g2_ebufn_2 | `!A&TE_B` | `!A&TE_B` | 751.6 | 765.9 | 0.981 |
| sg13g2_ebufn_2 | `A&!TE_B` | `A&!TE_B` | 816.6 | 830 | 0.984 |
| sg13g2_ebufn_2 | `A&TE_B` | `A&TE_B` | 916.7 | 932.3 | 0.983 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sg13g2_inv_8 | 2414 | 2451 | 0.985 |
| sg13g2_nor3_2 | 863.3 | 936.2 | 0.922 |
| sg13g2_a221oi_1 | 538.6 | 594 | 0.907 |
| sg13g2_mux2_1 | 1040 | 1057 | 0.984 |
| sg13g2_xor2_1 | 847.6 | 861.6 | 0.984 |
| sg13g2_ebufn_2 | 918.8 | 932 | 0.986 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_sg13g2_slow_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 1.615 | 1.350 to 1.849 | +3.15 | +2.03 to +3.76 | 0 | 0 | 0 |
| combinational fall | 1470 | 1470 | 0.146 | -0.149 to 0.369 | -2.35 | -3.53 to -1.86 | 0 | 0 | 0 |
| non-unate | 588 | 588 | 1.392 | 0.516 to 1.879 | +2.8 | -2.72 to +4.05 | 0 | 0 | 0 |
| three-state | 196 | 196 | 0.039 | -0.600 to 3.550 | -5.4 | -20.9 to +5.18 | 0 | 0 | 0 |
| input pins | 28 | 28 | 0.901 | 0.063 to 1.769 | -0.56 | -4.13 to +2.37 | 0 | 0 | 20 |

926 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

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
