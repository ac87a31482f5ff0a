<!-- Written by `python3 -m emrix report power --config configs/hdll_tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at tt

This report sets the leakage and the internal energy of the tt library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hdll/tt/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_tt.toml
python3 -m emrix report power --config configs/hdll_tt.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Decks | 57 |
| ngspice core-seconds | 488 |
| Leakage states compared | 54 |
| Median leakage ratio, quartiles | 0.978, 0.342 to 1.740 |
| State furthest from the kit | sky130_fd_sc_hdll__a221oi_1 when !A1&!A2&!B1&!B2&!C1, ratio 0.014 |
| Energy points compared | 3500 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

![Leakage ratio to the kit](power_hdll_tt_leakage.png)

| Cell | State | Kit's when | Own (pW) | Kit (pW) | Ratio |
|---|---|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | `!A` | `!A` | 0.3478 | 4.533 | 0.077 |
| sky130_fd_sc_hdll__clkinv_8 | `A` | `A` | 7.55 | 2.139 | 3.531 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&!C_N` | `!A&!B&!C_N` | 2.616 | 1.311 | 1.995 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&!B&C_N` | `!A&!B&C_N` | 1.802 | 7.236 | 0.249 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&!C_N` | `!A&B&!C_N` | 2.588 | 0.6188 | 4.182 |
| sky130_fd_sc_hdll__nor3b_4 | `!A&B&C_N` | `!A&B&C_N` | 1.051 | 1.266 | 0.830 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&!C_N` | `A&!B&!C_N` | 2.597 | 0.6661 | 3.898 |
| sky130_fd_sc_hdll__nor3b_4 | `A&!B&C_N` | `A&!B&C_N` | 1.161 | 1.431 | 0.812 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&!C_N` | `A&B&!C_N` | 2.587 | 2.529 | 1.023 |
| sky130_fd_sc_hdll__nor3b_4 | `A&B&C_N` | `A&B&C_N` | 1.031 | 1.056 | 0.977 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&!C1` | `!A1&!A2&!B1&!B2&!C1` | 0.1871 | 13.54 | 0.014 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&!B2&C1` | `!A1&!A2&!B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&!C1` | `!A1&!A2&!B1&B2&!C1` | 0.2402 | 0.7072 | 0.340 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&!B1&B2&C1` | `!A1&!A2&!B1&B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&!C1` | `!A1&!A2&B1&!B2&!C1` | 0.2559 | 0.6656 | 0.384 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&!B2&C1` | `!A1&!A2&B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&!C1` | `!A1&!A2&B1&B2&!C1` | 0.1657 | 0.7821 | 0.212 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&!A2&B1&B2&C1` | `!A1&!A2&B1&B2&C1` | 0.6243 | 0.1898 | 3.289 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&!C1` | `!A1&A2&!B1&!B2&!C1` | 0.2402 | 0.6914 | 0.347 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&!B2&C1` | `!A1&A2&!B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&!C1` | `!A1&A2&!B1&B2&!C1` | 0.2932 | 0.9912 | 0.296 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&!B1&B2&C1` | `!A1&A2&!B1&B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&!C1` | `!A1&A2&B1&!B2&!C1` | 0.309 | 0.9753 | 0.317 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&!B2&C1` | `!A1&A2&B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&!C1` | `!A1&A2&B1&B2&!C1` | 0.1657 | 0.7821 | 0.212 |
| sky130_fd_sc_hdll__a221oi_1 | `!A1&A2&B1&B2&C1` | `!A1&A2&B1&B2&C1` | 0.6243 | 0.1898 | 3.289 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&!C1` | `A1&!A2&!B1&!B2&!C1` | 0.2559 | 0.7653 | 0.334 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&!B2&C1` | `A1&!A2&!B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&!C1` | `A1&!A2&!B1&B2&!C1` | 0.309 | 0.911 | 0.339 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&!B1&B2&C1` | `A1&!A2&!B1&B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&!C1` | `A1&!A2&B1&!B2&!C1` | 0.3246 | 0.8989 | 0.361 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&!B2&C1` | `A1&!A2&B1&!B2&C1` | 0.6295 | 0.5998 | 1.049 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&!C1` | `A1&!A2&B1&B2&!C1` | 0.1657 | 0.7821 | 0.212 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&!A2&B1&B2&C1` | `A1&!A2&B1&B2&C1` | 0.6241 | 0.1898 | 3.288 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&!C1` | `A1&A2&!B1&!B2&!C1` | 0.2253 | 1.194 | 0.189 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&!B2&C1` | `A1&A2&!B1&!B2&C1` | 0.6266 | 0.2488 | 2.518 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&!C1` | `A1&A2&!B1&B2&!C1` | 0.2678 | 1.191 | 0.225 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&!B1&B2&C1` | `A1&A2&!B1&B2&C1` | 0.6266 | 0.2487 | 2.519 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&!C1` | `A1&A2&B1&!B2&!C1` | 0.2677 | 1.182 | 0.227 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&!B2&C1` | `A1&A2&B1&!B2&C1` | 0.6264 | 0.2487 | 2.519 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&!C1` | `A1&A2&B1&B2&!C1` | 0.1562 | 0.2836 | 0.551 |
| sky130_fd_sc_hdll__a221oi_1 | `A1&A2&B1&B2&C1` | `A1&A2&B1&B2&C1` | 0.624 | 0.1329 | 4.695 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&!S` | `!A0&!A1&!S` | 0.2402 | 0.5605 | 0.429 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&!A1&S` | `!A0&!A1&S` | 0.7717 | 2.005 | 0.385 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&!S` | `!A0&A1&!S` | 0.309 | 0.7575 | 0.408 |
| sky130_fd_sc_hdll__mux2i_1 | `!A0&A1&S` | `!A0&A1&S` | 1.364 | 2.337 | 0.583 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&!S` | `A0&!A1&!S` | 0.8322 | 0.8501 | 0.979 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&!A1&S` | `A0&!A1&S` | 0.8404 | 2.197 | 0.383 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&!S` | `A0&A1&!S` | 1.349 | 0.7263 | 1.857 |
| sky130_fd_sc_hdll__mux2i_1 | `A0&A1&S` | `A0&A1&S` | 1.881 | 2.018 | 0.932 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&!TE_B` | `!A&!TE_B` | 1.345 | 1.364 | 0.986 |
| sky130_fd_sc_hdll__ebufn_2 | `!A&TE_B` | `!A&TE_B` | 2.349 | 1.072 | 2.190 |
| sky130_fd_sc_hdll__ebufn_2 | `A&!TE_B` | `A&!TE_B` | 2.412 | 1.737 | 1.388 |
| sky130_fd_sc_hdll__ebufn_2 | `A&TE_B` | `A&TE_B` | 4.433 | 1.238 | 3.581 |

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | 3.949 | 3.335 | 1.184 |
| sky130_fd_sc_hdll__nor3b_4 | 1.929 | 2.014 | 0.958 |
| sky130_fd_sc_hdll__a221oi_1 | 0.4335 | 1.037 | 0.418 |
| sky130_fd_sc_hdll__mux2i_1 | 0.9483 | 1.431 | 0.663 |
| sky130_fd_sc_hdll__ebufn_2 | 2.635 | 1.353 | 1.947 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hdll_tt_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 0.577 | 0.303 to 0.768 | -8.38 | -25.6 to -3.77 | 0 | 0 | 0 |
| combinational fall | 1470 | 452 | 0.086 | -0.095 to 0.250 | +2.81 | -2.85 to +20.1 | 1018 | 0 | 0 |
| non-unate | 196 | 137 | 0.493 | 0.278 to 1.591 | +3.56 | -6.81 to +14.4 | 59 | 0 | 0 |
| three-state | 196 | 84 | 0.390 | 0.280 to 0.852 | -0.842 | -9.85 to -0.284 | 112 | 0 | 0 |
| input pins | 168 | 98 | 0.854 | 0.693 to 0.911 | -0.484 | -1.28 to +0.218 | 70 | 0 | 0 |

359 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
