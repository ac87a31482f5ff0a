<!-- Written by `python3 -m emrix report power --config configs/hdll_ff.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ff

This report sets the leakage and the internal energy of the ff library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hdll/ff/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_ff.toml
python3 -m emrix report power --config configs/hdll_ff.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Decks | 57 |
| ngspice core-seconds | 585 |
| Leakage states compared | 54 |
| Median leakage ratio, quartiles | 0.041, 0.034 to 0.051 |
| State furthest from the kit | sky130_fd_sc_hdll__clkinv_8 when !A, ratio 0.021 |
| Energy points compared | 3500 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hdll_ff_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | `!A` | `!A` | 225.3 | 1.094e+04 | 0.021 |
| sky130_fd_sc_hdll__clkinv_8 | `A` | `A` | 925 | 8784 | 0.105 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 345.1 | 4819 | 0.072 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 518.2 | 2.197e+04 | 0.024 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 119.1 | 1972 | 0.060 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 338.5 | 4540 | 0.075 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 119.2 | 2062 | 0.058 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 334.9 | 4940 | 0.068 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 87.89 | 1704 | 0.052 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 148.6 | 2286 | 0.065 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 42.48 | 1248 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 76.38 | 2290 | 0.033 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 68.26 | 2207 | 0.031 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 129.2 | 2529 | 0.051 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 31.4 | 533.9 | 0.059 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 76.38 | 2239 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 110.3 | 3281 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 102.2 | 3198 | 0.032 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 129.2 | 2529 | 0.051 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 31.39 | 533.9 | 0.059 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 68.26 | 1992 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 102.2 | 3034 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 94.05 | 2951 | 0.032 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 77.08 | 1867 | 0.041 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 129.2 | 2529 | 0.051 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 31.4 | 533.9 | 0.059 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 128.1 | 3442 | 0.037 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 31.42 | 674.3 | 0.047 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 127.9 | 3417 | 0.037 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 31.42 | 674.2 | 0.047 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 127.9 | 3390 | 0.038 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 31.42 | 674.2 | 0.047 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 35.45 | 739.6 | 0.048 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 20.31 | 359.3 | 0.057 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 76.38 | 1877 | 0.041 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 116.7 | 4973 | 0.023 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 102.2 | 2594 | 0.039 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 219.5 | 6198 | 0.035 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 179.2 | 2993 | 0.060 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 142.5 | 5668 | 0.025 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 134.4 | 2473 | 0.054 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 174.7 | 5127 | 0.034 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 210.5 | 4281 | 0.049 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 116.6 | 3062 | 0.038 |
| sky130_fd_sc_hdll__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 161 | 5218 | 0.031 |
| sky130_fd_sc_hdll__ebufn_2 | `A&TE_B` | `A&TE_B` | 124.3 | 3545 | 0.035 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | 575.1 | 9861 | 0.058 |
| sky130_fd_sc_hdll__nor3b_4 | 251.4 | 5537 | 0.045 |
| sky130_fd_sc_hdll__a221oi_1 | 76.56 | 1931 | 0.040 |
| sky130_fd_sc_hdll__mux2i_1 | 143.2 | 3988 | 0.036 |
| sky130_fd_sc_hdll__ebufn_2 | 153.1 | 4027 | 0.038 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hdll_ff_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 0.593 | 0.287 to 0.781 | -11.3 | -39.3 to -4.26 | 0 | 0 | 0 |
| combinational fall | 1470 | 580 | 0.233 | 0.002 to 0.500 | +4.42 | -4.58 to +29.8 | 890 | 0 | 0 |
| non-unate | 196 | 136 | 0.697 | 0.339 to 1.757 | +6.66 | -9.16 to +22.5 | 60 | 0 | 0 |
| three-state | 196 | 93 | 0.389 | 0.120 to 0.801 | -2.06 | -13.6 to -1.08 | 103 | 0 | 0 |
| input pins | 168 | 101 | 0.935 | 0.629 to 0.978 | -0.274 | -1.71 to +0.00505 | 67 | 0 | 0 |

402 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
