<!-- Written by `python3 -m emrix report power --config configs/hdll_ss.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# Power against the kit at ss

This report sets the leakage and the internal energy of the ss library beside the kit's shipped Liberty of the same corner, `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz`, which the kit file names for its header. It reads the run record `build/lib/sky130_fd_sc_hdll/ss/run.json`, the written library and the kit's cells of the same names, the Liberty through EMRIX's reader. It fails when any of them is missing or unreadable, before it writes anything.

## Run

You can repeat the run with these commands from the repository root.

```
python3 -m emrix characterize --config configs/hdll_ss.toml
python3 -m emrix report power --config configs/hdll_ss.toml
```

| Item | Value |
|---|---|
| Commit of the characterisation | `1af51aa` |
| ngspice | ngspice-45 |
| Library | `build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib` |
| Kit's Liberty | `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz` |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 |
| Decks | 57 |
| ngspice core-seconds | 606 |
| Leakage states compared | 0 |
| Median leakage ratio, quartiles | none |
| State furthest from the kit | none |
| Energy points compared | 3500 |
| Kit points outside the written tables | 0 |

## Leakage

Each leakage_power state of the written library is set beside the kit's leakage_power group whose when holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. Leakage is in pW and the ratio is own over kit.

No state has a ratio to the kit, so no histogram is drawn.

5 states of the written library have no state in the kit: every state of sky130_fd_sc_hdll__clkinv_8, since the kit gives none; every state of sky130_fd_sc_hdll__nor3b_4, since the kit gives none; every state of sky130_fd_sc_hdll__a221oi_1, since the kit gives none; every state of sky130_fd_sc_hdll__mux2i_1, since the kit gives none; every state of sky130_fd_sc_hdll__ebufn_2, since the kit gives none.

cell_leakage_power of each cell, in pW:

| Cell | Own (pW) | Kit (pW) | Ratio |
|---|---:|---:|---:|
| sky130_fd_sc_hdll__clkinv_8 | 0.2242 | 0 | none, the kit gives 0 |
| sky130_fd_sc_hdll__nor3b_4 | 0.1778 | 0 | none, the kit gives 0 |
| sky130_fd_sc_hdll__a221oi_1 | 0.04935 | 0 | none, the kit gives 0 |
| sky130_fd_sc_hdll__mux2i_1 | 0.07423 | 0 | none, the kit gives 0 |
| sky130_fd_sc_hdll__ebufn_2 | 0.1711 | 0 | none, the kit gives 0 |

## Internal energy

Each rise_power and fall_power table of the written library is read at the kit's index points of the table it compares with, and only at those that lie inside the written table, since the lookup never extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the kit's group of the same related pin and state, or else with the kit's group of that related pin that has no when.

An output's table takes the class of the timing groups beside it. A combinational group whose related pin has groups of both senses for the output is non-unate on both edges, the others are combinational rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and three_state_disable are three-state. Input pins hold the energy of the edges that move no output.

The ratio is own over kit, taken only where the kit's energy exceeds 1 fJ, because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from the first to the third quartile.

![Internal energy ratio to the kit per class](power_hdll_ss_energy.png)

| Class | Points | Ratios | Median ratio | Ratio spread | Median difference (fJ) | Difference spread (fJ) | Kit at or under the floor | Kit points outside | Tables the kit lacks |
|---|---:|---:|---:|---|---:|---|---:|---:|---:|
| combinational rise | 1470 | 1470 | 0.515 | 0.267 to 0.692 | -5.99 | -17.8 to -2.92 | 0 | 0 | 0 |
| combinational fall | 1470 | 379 | -0.083 | -0.185 to 0.099 | +1.84 | -1.74 to +13.7 | 1091 | 0 | 0 |
| non-unate | 196 | 126 | 0.438 | 0.219 to 1.449 | +1.68 | -4.77 to +8.5 | 70 | 0 | 0 |
| three-state | 196 | 77 | 0.365 | 0.200 to 0.734 | -0.255 | -6.29 to +0.0856 | 119 | 0 | 0 |
| input pins | 168 | 98 | 0.793 | 0.660 to 0.831 | -0.475 | -0.908 to +0.292 | 70 | 0 | 0 |

449 ratios lie beyond the histograms' axis from 0.125 to 8, and are drawn in its outer bins.

## Kit points outside the written tables

Every index point of the kit's compared tables lies inside the written tables.

## Tables without a counterpart

Every written table has a table in the kit.
