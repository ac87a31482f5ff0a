<!-- Written by `python3 -m emrix report power --config configs/ihp_fast.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at fast

This report sets the leakage and the internal energy of the fast library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib`, which the kit file names for its header. It reads the run record `build/lib/sg13g2_stdcell/fast/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/ihp_fast.toml
python3 -m emrix report power --config configs/ihp_fast.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib` |
| Kit's Liberty | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib` |
| Cells | sg13g2_inv_8, sg13g2_nor3_2, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_ebufn_2 |
| Decks | 62 |
| ngspice core-seconds | 888 |
| Leakage states compared | 58 |
| Median leakage ratio, quartiles | 0.427, 0.155 to 0.707 |
| State furthest from the kit | sg13g2_nor3_2 when A&B&C, ratio 0.010 |
| Energy points compared | 3752 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_sg13g2_fast_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sg13g2_inv_8 | `!A` | `!A&Y` | 591.4 | 632.3 | 0.935 |
| sg13g2_inv_8 | `A` | `A&!Y` | 232.4 | 1263 | 0.184 |
| sg13g2_nor3_2 | `!A&!B&!C` | `!A&!B&!C` | 447.7 | 474.2 | 0.944 |
| sg13g2_nor3_2 | `!A&!B&C` | `!A&!B&C` | 325.5 | 586.8 | 0.555 |
| sg13g2_nor3_2 | `!A&B&!C` | `!A&B&!C` | 179.8 | 442.5 | 0.406 |
| sg13g2_nor3_2 | `!A&B&C` | `B&C` | 146.3 | 751.5 | 0.195 |
| sg13g2_nor3_2 | `A&!B&!C` | `A&!B&!C` | 45.05 | 311.3 | 0.145 |
| sg13g2_nor3_2 | `A&!B&C` | `A&!B&C` | 24.62 | 530.8 | 0.046 |
| sg13g2_nor3_2 | `A&B&!C` | `A&B&!C` | 11.39 | 515.3 | 0.022 |
| sg13g2_nor3_2 | `A&B&C` | `B&C` | 7.323 | 751.5 | 0.010 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1&Y` | 354.4 | 362.9 | 0.977 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1&!Y` | 300.2 | 428.9 | 0.700 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 290.5 | 360.1 | 0.807 |
| sg13g2_a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1&!Y` | 232.4 | 483.3 | 0.481 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 288.7 | 360.1 | 0.802 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1&!Y` | 232.4 | 483.3 | 0.481 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1&!Y` | 180.8 | 438.1 | 0.413 |
| sg13g2_a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1&!Y` | 145.8 | 517.9 | 0.281 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 290.5 | 360.1 | 0.807 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1&!Y` | 232.4 | 483.3 | 0.481 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 226.7 | 360.1 | 0.629 |
| sg13g2_a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1&!Y` | 164.6 | 537.7 | 0.306 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1&Y` | 224.8 | 360.1 | 0.624 |
| sg13g2_a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1&!Y` | 164.6 | 537.7 | 0.306 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1&!Y` | 113 | 492.5 | 0.229 |
| sg13g2_a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1&!Y` | 77.97 | 572.3 | 0.136 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 288.7 | 360.1 | 0.802 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1&!Y` | 232.4 | 483.3 | 0.481 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 224.8 | 360.1 | 0.624 |
| sg13g2_a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1&!Y` | 164.6 | 537.7 | 0.306 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1&Y` | 223 | 238.7 | 0.934 |
| sg13g2_a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1&!Y` | 164.6 | 537.7 | 0.306 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1&!Y` | 113 | 492.5 | 0.229 |
| sg13g2_a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1&!Y` | 77.97 | 572.3 | 0.136 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1&!Y` | 44.6 | 307.4 | 0.145 |
| sg13g2_a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1&!Y` | 24.4 | 402.1 | 0.061 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1&!Y` | 44.09 | 433 | 0.102 |
| sg13g2_a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1&!Y` | 20.97 | 519.7 | 0.040 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1&!Y` | 44.09 | 433 | 0.102 |
| sg13g2_a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1&!Y` | 20.97 | 519.7 | 0.040 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1&!Y` | 11.31 | 511.8 | 0.022 |
| sg13g2_a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1&!Y` | 6.264 | 622.8 | 0.010 |
| sg13g2_mux2_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 522.4 | 535.3 | 0.976 |
| sg13g2_mux2_1 | `!A0&!A1&S` | `!A0&!A1&S` | 370.2 | 588.7 | 0.629 |
| sg13g2_mux2_1 | `!A0&A1&!S` | `!A0&A1&!S` | 464.7 | 481.2 | 0.966 |
| sg13g2_mux2_1 | `!A0&A1&S` | `!A0&A1&S` | 209.2 | 558.1 | 0.375 |
| sg13g2_mux2_1 | `A0&!A1&!S` | `A0&!A1&!S` | 363.2 | 504.7 | 0.720 |
| sg13g2_mux2_1 | `A0&!A1&S` | `A0&!A1&S` | 312.5 | 534.6 | 0.585 |
| sg13g2_mux2_1 | `A0&A1&!S` | `A0&A1&!S` | 345.6 | 608.3 | 0.568 |
| sg13g2_mux2_1 | `A0&A1&S` | `A0&A1&S` | 193.4 | 661.7 | 0.292 |
| sg13g2_xor2_1 | `!A&!B` | `!A&!B&!X` | 420.8 | 431.3 | 0.976 |
| sg13g2_xor2_1 | `!A&B` | `!A&B&X` | 236.4 | 333.2 | 0.709 |
| sg13g2_xor2_1 | `A&!B` | `A&!B&X` | 172.8 | 390.9 | 0.442 |
| sg13g2_xor2_1 | `A&B` | `A&B&!X` | 51.17 | 475.7 | 0.108 |
| sg13g2_ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 826.5 | 835.5 | 0.989 |
| sg13g2_ebufn_2 | `!A&TE_B` | `!A&TE_B` | 103.1 | 218.5 | 0.472 |
| sg13g2_ebufn_2 | `A&!TE_B` | `A&!TE_B` | 624.4 | 741.9 | 0.842 |
| sg13g2_ebufn_2 | `A&TE_B` | `A&TE_B` | 79.09 | 298.6 | 0.265 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sg13g2_inv_8 | 411.9 | 947.6 | 0.435 |
| sg13g2_nor3_2 | 148.5 | 516.1 | 0.288 |
| sg13g2_a221oi_1 | 163.3 | 469.3 | 0.348 |
| sg13g2_mux2_1 | 347.7 | 559.1 | 0.622 |
| sg13g2_xor2_1 | 220.3 | 407.8 | 0.540 |
| sg13g2_ebufn_2 | 408.3 | 523.6 | 0.780 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_sg13g2_fast_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 1.555 | 1.288 to 1.817 | +5.43 | +3.67 to +6.67 | 0 | 0 | 0 |
| combinational fall | 1470 | 1470 | 0.210 | -0.055 to 0.716 | -4 | -5.77 to -3.03 | 0 | 0 | 0 |
| non-unate | 588 | 588 | 1.332 | 0.566 to 1.910 | +4.94 | -4.56 to +7.93 | 0 | 0 | 0 |
| three-state | 196 | 196 | 0.670 | -0.170 to 6.447 | -4.19 | -20.8 to +12.3 | 0 | 0 | 0 |
| input pins | 28 | 28 | 1.079 | 0.332 to 1.758 | +1.16 | -3.44 to +4.89 | 0 | 0 | 20 |

825 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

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
