<!-- Written by `python3 -m emrix report power --config configs/hdll_tt_extracted.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at tt_extracted

This report sets the leakage and the internal energy of the tt_extracted library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hdll/tt_extracted/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_tt_extracted.toml
python3 -m emrix report power --config configs/hdll_tt_extracted.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hdll/tt_extracted/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Decks | 57 |
| ngspice core-seconds | 551 |
| Leakage states compared | 54 |
| Median leakage ratio, quartiles | 0.917, 0.503 to 1.813 |
| State furthest from the kit | sky130_fd_sc_hdll__a221oi_1 when !A1&!A2&!B1&!B2&!C1, ratio 0.018 |
| Energy points compared | 3500 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hdll_tt_extracted_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | `!A` | `!A` | 0.439 | 4.533 | 0.097 |
| sky130_fd_sc_hdll__clkinv_8 | `A` | `A` | 7.124 | 2.139 | 3.331 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 2.58 | 1.311 | 1.968 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 3.046 | 7.236 | 0.421 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 2.577 | 0.6188 | 4.164 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 0.6959 | 1.266 | 0.550 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 2.577 | 0.6661 | 3.869 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 0.6801 | 1.431 | 0.475 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 2.576 | 2.529 | 1.019 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 0.693 | 1.056 | 0.657 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 0.2409 | 13.54 | 0.018 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 0.4283 | 0.7072 | 0.606 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 0.3804 | 0.6656 | 0.571 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 0.045 | 0.7821 | 0.058 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 0.594 | 0.1898 | 3.129 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 0.4279 | 0.6914 | 0.619 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 0.6153 | 0.9912 | 0.621 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 0.5674 | 0.9753 | 0.582 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 0.04499 | 0.7821 | 0.058 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 0.594 | 0.1898 | 3.130 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 0.3805 | 0.7653 | 0.497 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 0.5679 | 0.911 | 0.623 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 0.52 | 0.8989 | 0.578 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 0.5949 | 0.5998 | 0.992 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 0.04499 | 0.7821 | 0.058 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 0.594 | 0.1898 | 3.129 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 0.04083 | 1.194 | 0.034 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 0.5942 | 0.2488 | 2.388 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 0.06652 | 1.191 | 0.056 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 0.5943 | 0.2487 | 2.390 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 0.06636 | 1.182 | 0.056 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 0.5943 | 0.2487 | 2.390 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.04371 | 0.2836 | 0.154 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 0.5942 | 0.1329 | 4.471 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 0.4275 | 0.5605 | 0.763 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 0.8171 | 2.005 | 0.408 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 0.5673 | 0.7575 | 0.749 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 1.215 | 2.337 | 0.520 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 0.8242 | 0.8501 | 0.970 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 0.9571 | 2.197 | 0.436 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 1.392 | 0.7263 | 1.916 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 1.782 | 2.018 | 0.883 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 1.298 | 1.364 | 0.952 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 2.274 | 1.072 | 2.120 |
| sky130_fd_sc_hdll__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 2.611 | 1.737 | 1.503 |
| sky130_fd_sc_hdll__ebufn_2 | `A&TE_B` | `A&TE_B` | 4.32 | 1.238 | 3.490 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | 3.782 | 3.335 | 1.134 |
| sky130_fd_sc_hdll__nor3b_4 | 1.928 | 2.014 | 0.957 |
| sky130_fd_sc_hdll__a221oi_1 | 0.4373 | 1.037 | 0.422 |
| sky130_fd_sc_hdll__mux2i_1 | 0.9977 | 1.431 | 0.697 |
| sky130_fd_sc_hdll__ebufn_2 | 2.626 | 1.353 | 1.941 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hdll_tt_extracted_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 0.888 | 0.480 to 1.186 | -1.97 | -18.7 to +2.77 | 0 | 0 | 0 |
| combinational fall | 1470 | 452 | 0.536 | 0.405 to 0.761 | +4.61 | -0.92 to +22.2 | 1018 | 0 | 0 |
| non-unate | 196 | 137 | 0.972 | 0.583 to 2.330 | +7.73 | -2.82 to +19.2 | 59 | 0 | 0 |
| three-state | 196 | 84 | 0.387 | 0.280 to 1.110 | +0.214 | -4.85 to +0.397 | 112 | 0 | 0 |
| input pins | 168 | 98 | 1.009 | 0.992 to 1.037 | +0.0735 | -0.0294 to +0.254 | 70 | 0 | 0 |

136 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
