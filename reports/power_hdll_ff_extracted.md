<!-- Written by `python3 -m emrix report power --config configs/hdll_ff_extracted.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ff_extracted

This report sets the leakage and the internal energy of the ff_extracted library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hdll/ff_extracted/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_ff_extracted.toml
python3 -m emrix report power --config configs/hdll_ff_extracted.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `eb6f4b1+changes` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hdll/ff_extracted/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Decks | 57 |
| ngspice core-seconds | 710 |
| Leakage states compared | 54 |
| Median leakage ratio, quartiles | 0.021, 0.009 to 0.050 |
| State furthest from the kit | sky130_fd_sc_hdll__mux2i_1 when A0&A1&S, ratio 0.007 |
| Energy points compared | 3500 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hdll_ff_extracted_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | `!A` | `!A` | 407.1 | 1.094e+04 | 0.037 |
| sky130_fd_sc_hdll__clkinv_8 | `A` | `A` | 162.6 | 8784 | 0.019 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 132.2 | 4819 | 0.027 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 931.1 | 2.197e+04 | 0.042 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 105.5 | 1972 | 0.054 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 65.82 | 4540 | 0.014 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 107.2 | 2062 | 0.052 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 70.18 | 4940 | 0.014 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 103 | 1704 | 0.060 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 42.23 | 2286 | 0.018 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 98.35 | 1248 | 0.079 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 166.5 | 2290 | 0.073 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 151.7 | 2207 | 0.069 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 25.91 | 2529 | 0.010 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 11.08 | 533.9 | 0.021 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 165.7 | 2239 | 0.074 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 233.8 | 3281 | 0.071 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 219 | 3198 | 0.068 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 25.91 | 2529 | 0.010 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 11.08 | 533.9 | 0.021 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 151.9 | 1992 | 0.076 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 220.1 | 3034 | 0.073 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 205.3 | 2951 | 0.070 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 16.23 | 1867 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 25.91 | 2529 | 0.010 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 11.08 | 533.9 | 0.021 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 28.47 | 3442 | 0.008 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 11.59 | 674.3 | 0.017 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 28.82 | 3417 | 0.008 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 11.59 | 674.2 | 0.017 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 28.82 | 3390 | 0.009 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 11.59 | 674.2 | 0.017 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 14.36 | 739.6 | 0.019 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 10.32 | 359.3 | 0.029 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 164.9 | 1877 | 0.088 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 103.2 | 4973 | 0.021 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 219.1 | 2594 | 0.084 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 46.34 | 6198 | 0.007 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 103.5 | 2993 | 0.035 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 157.5 | 5668 | 0.028 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 98.35 | 2473 | 0.040 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 37.94 | 5127 | 0.007 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 131 | 4281 | 0.031 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 84.58 | 3062 | 0.028 |
| sky130_fd_sc_hdll__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 223.3 | 5218 | 0.043 |
| sky130_fd_sc_hdll__ebufn_2 | `A&TE_B` | `A&TE_B` | 56.74 | 3545 | 0.016 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | 284.8 | 9861 | 0.029 |
| sky130_fd_sc_hdll__nor3b_4 | 194.7 | 5537 | 0.035 |
| sky130_fd_sc_hdll__a221oi_1 | 62.97 | 1931 | 0.033 |
| sky130_fd_sc_hdll__mux2i_1 | 116.4 | 3988 | 0.029 |
| sky130_fd_sc_hdll__ebufn_2 | 123.9 | 4027 | 0.031 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hdll_ff_extracted_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 0.813 | 0.400 to 1.139 | -5.12 | -32.2 to +2.59 | 0 | 0 | 0 |
| combinational fall | 1470 | 580 | 0.534 | 0.421 to 0.765 | +6.54 | -2.19 to +33.3 | 890 | 0 | 0 |
| non-unate | 196 | 136 | 1.020 | 0.524 to 2.279 | +10.2 | -3.68 to +26.6 | 60 | 0 | 0 |
| three-state | 196 | 93 | 0.357 | 0.116 to 1.015 | -0.777 | -11.1 to -0.387 | 103 | 0 | 0 |
| input pins | 168 | 101 | 1.060 | 1.015 to 1.080 | +0.00758 | -0.454 to +0.448 | 67 | 0 | 0 |

212 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
