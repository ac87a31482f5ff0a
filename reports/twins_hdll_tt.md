<!-- Written by `python3 -m emrix report twins` at commit 760acdd. Run the command again rather than editing this file. -->
# hdll twins beside their hd cells at tt

This report sets every timing group of the hdll twins at tt beside the same group of its hd cell, each library from a full run. It covers both netlist views: the plain view, the kit's netlists as shipped, and the extracted view, each cell's layout extracted by Magic with capacitance only. Rows of the extracted view name the view after the cell, so that a row read on its own says which netlists it compares.

The plain view's figures come from these libraries and their run records.

| Run | hdll | hd |
|---|---|---|
| Library | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Commit | 1af51aa | 1af51aa |
| ngspice | ngspice-45 | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks (simulated, cached) | 57 (57, 0) | 76 (76, 0) |
| slew_derate_from_library | 0.75 | 1 |

The extracted view's figures come from these libraries and their run records.

| Run | hdll | hd |
|---|---|---|
| Library | `build/lib/sky130_fd_sc_hdll/tt_extracted/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | `build/lib/sky130_fd_sc_hd/tt_extracted/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Commit | 1af51aa | 760acdd+changes |
| ngspice | ngspice-45 | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks (simulated, cached) | 57 (57, 0) | 76 (0, 76) |
| slew_derate_from_library | 0.75 | 1 |

## How the twins are compared

The hdll tables divide the 20 to 80% time by 0.75 and the hd tables by 1, so equal indexes are not equal input edges. At each point of an hdll table, the input's 20 to 80% time is its index times 0.75. The hd table is read at that time over 1 and at the same load, by bilinear interpolation. The twins are compared only over the input times and loads that both grids cover: a point whose time or load lies outside the hd index is left out and never extrapolated, and the last column of each table names the hdll index points left out. Output slews are given as 20 to 80% times, the table value times its library's derate. Delays and receiver capacitances are compared as written. The difference is (hdll - hd) / hd, so a positive figure means that the hdll twin is slower or has the larger capacitance. Each view compares an hdll library with the hd library of the same view.

The reference point of each table is the hdll slew index 0.122474 ns (0.09186 ns from 20 to 80%) and the middle load of its index.

## Plain view

Of the 22098 points of the hdll tables, 2418 lie outside the hd index.

### Delay and slew

Each row gives one table at the reference point, the median difference over every point that both indexes hold, and the largest difference in ps with the hdll index and load where it lies.

| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest | Left out (hdll index) |
|---|---|---|---|---|---|---|---|---|---|
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | cell_rise | 0.002709 | 176.6 | 172.1 | +2.6% | +0.4% (80 points) | -23.7 ps (-2.3%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | cell_fall | 0.002709 | 78.97 | 70.85 | +11.5% | +15.5% (80 points) | +60.5 ps (+12.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | rise_transition | 0.002709 | 113.5 | 113 | +0.4% | -0.3% (80 points) | -18.9 ps (-2.4%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | fall_transition | 0.002709 | 52.8 | 50.5 | +4.6% | +4.4% (80 points) | +18.7 ps (+8.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | cell_rise | 0.002709 | 187.4 | 184.5 | +1.6% | -0.6% (80 points) | -30.9 ps (-2.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | cell_fall | 0.002709 | 76.33 | 68.44 | +11.5% | +15.1% (80 points) | +58.7 ps (+11.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | rise_transition | 0.002709 | 134.6 | 134.1 | +0.4% | +0.2% (80 points) | -21.2 ps (-2.2%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | fall_transition | 0.002709 | 49.48 | 47.94 | +3.2% | +3.8% (80 points) | +17.2 ps (+7.5%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | cell_rise | 0.002709 | 215.9 | 214.1 | +0.8% | -0.8% (80 points) | -32 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | cell_fall | 0.002709 | 76.72 | 68.96 | +11.3% | +14.8% (80 points) | +58.1 ps (+11.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | rise_transition | 0.002709 | 154.3 | 155.3 | -0.6% | -0.6% (80 points) | -22.8 ps (-2.3%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | fall_transition | 0.002709 | 57.96 | 56.1 | +3.3% | +2.8% (80 points) | +17.4 ps (+7.3%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | cell_rise | 0.002709 | 198.6 | 194.8 | +1.9% | -0.1% (80 points) | -24.7 ps (-2.3%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | cell_fall | 0.002709 | 78.29 | 69.57 | +12.5% | +15.2% (80 points) | +58.5 ps (+12.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | rise_transition | 0.002709 | 129.4 | 130.2 | -0.6% | -1.1% (80 points) | -20.1 ps (-2.5%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | fall_transition | 0.002709 | 51.91 | 48.23 | +7.6% | +4.7% (80 points) | +18.6 ps (+8.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | cell_rise | 0.002709 | 214.1 | 212.1 | +0.9% | -0.8% (80 points) | -32 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | cell_fall | 0.002709 | 75.68 | 67.48 | +12.1% | +14.7% (80 points) | +57 ps (+12.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | rise_transition | 0.002709 | 154.3 | 155.3 | -0.6% | -0.6% (80 points) | -22.7 ps (-2.3%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | fall_transition | 0.002709 | 48.03 | 45.31 | +6.0% | +3.8% (80 points) | +17.1 ps (+7.5%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | cell_rise | 0.002709 | 242.3 | 241.3 | +0.4% | -0.9% (80 points) | -33 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | cell_fall | 0.002709 | 76.09 | 67.97 | +11.9% | +14.5% (80 points) | +56.6 ps (+12.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | rise_transition | 0.002709 | 174 | 176.4 | -1.4% | -1.3% (80 points) | -24.3 ps (-2.4%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | fall_transition | 0.002709 | 56.57 | 53.45 | +5.8% | +3.4% (80 points) | +17.3 ps (+7.3%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | cell_rise | 0.002709 | 145.2 | 143.9 | +0.9% | -1.5% (80 points) | -30.7 ps (-3.0%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | cell_fall | 0.002709 | 72.07 | 64.3 | +12.1% | +15.1% (80 points) | +56.8 ps (+11.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | rise_transition | 0.002709 | 108.3 | 108.5 | -0.2% | +0.3% (80 points) | -20.1 ps (-2.5%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | fall_transition | 0.002709 | 43.19 | 42.55 | +1.5% | +2.6% (80 points) | +15.3 ps (+6.9%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | cell_rise | 0.002709 | 167.6 | 165.8 | +1.1% | -1.2% (80 points) | -33.6 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | cell_fall | 0.002709 | 72.58 | 64.74 | +12.1% | +15.2% (80 points) | +57 ps (+11.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | rise_transition | 0.002709 | 134.7 | 134.2 | +0.3% | +1.0% (80 points) | -21.7 ps (-2.2%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | fall_transition | 0.002709 | 42.95 | 42.33 | +1.5% | +2.5% (80 points) | +15.3 ps (+6.9%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | cell_rise | 0.002709 | 196.1 | 195.4 | +0.4% | -1.5% (80 points) | -34.7 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | cell_fall | 0.002709 | 72.94 | 65.21 | +11.9% | +14.8% (80 points) | +56.4 ps (+11.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | rise_transition | 0.002709 | 154.3 | 155.3 | -0.6% | -0.0% (80 points) | -23.1 ps (-2.4%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | fall_transition | 0.002709 | 50.53 | 50 | +1.1% | +1.7% (80 points) | +15.5 ps (+6.8%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | cell_rise | 0.002709 | 167 | 166.5 | +0.3% | -1.6% (80 points) | -31.8 ps (-3.0%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | cell_fall | 0.002709 | 72 | 64.26 | +12.0% | +14.6% (80 points) | +55.4 ps (+12.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | rise_transition | 0.002709 | 124.4 | 125.7 | -1.1% | -0.5% (80 points) | -21.4 ps (-2.6%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | fall_transition | 0.002709 | 40.97 | 39.41 | +4.0% | +2.6% (80 points) | +15.3 ps (+6.9%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | cell_rise | 0.002709 | 194.3 | 193.4 | +0.5% | -1.5% (80 points) | -34.7 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | cell_fall | 0.002709 | 72.53 | 64.68 | +12.1% | +14.6% (80 points) | +55.5 ps (+12.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | rise_transition | 0.002709 | 154.3 | 155.3 | -0.6% | -0.0% (80 points) | -23.1 ps (-2.4%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | fall_transition | 0.002709 | 40.82 | 39.28 | +3.9% | +2.6% (80 points) | +15.3 ps (+6.9%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | cell_rise | 0.002709 | 222.4 | 222.6 | -0.1% | -1.5% (80 points) | -35.6 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | cell_fall | 0.002709 | 72.88 | 65.1 | +11.9% | +14.4% (80 points) | +55.2 ps (+12.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | rise_transition | 0.002709 | 174 | 176.5 | -1.4% | -1.0% (80 points) | -24.6 ps (-2.5%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | fall_transition | 0.002709 | 48.41 | 46.74 | +3.6% | +2.3% (80 points) | +15.5 ps (+6.8%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | cell_rise | 0.002709 | 99.37 | 100.5 | -1.1% | -1.2% (80 points) | -21.3 ps (-8.0%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | cell_fall | 0.002709 | 47.4 | 42.08 | +12.6% | +16.5% (80 points) | +49.5 ps (+13.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | rise_transition | 0.002709 | 83.32 | 85.45 | -2.5% | -0.4% (80 points) | -20.5 ps (-3.2%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | fall_transition | 0.002709 | 29.42 | 29.17 | +0.9% | -0.1% (80 points) | +7.83 ps (+6.2%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | cell_rise | 0.002709 | 115.5 | 116.6 | -0.9% | -1.2% (80 points) | -21.4 ps (-7.6%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | cell_fall | 0.002709 | 47.8 | 42.4 | +12.7% | +16.6% (80 points) | +49.6 ps (+13.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | rise_transition | 0.002709 | 106.5 | 108.2 | -1.5% | -0.1% (80 points) | -24.4 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | fall_transition | 0.002709 | 29.12 | 28.92 | +0.7% | -0.2% (80 points) | +7.83 ps (+6.2%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | cell_rise | 0.002709 | 138.6 | 140.5 | -1.4% | -1.4% (80 points) | -18.7 ps (-5.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | cell_fall | 0.002709 | 48.09 | 42.75 | +12.5% | +16.2% (80 points) | +49.2 ps (+13.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | rise_transition | 0.002709 | 123.5 | 125.1 | -1.3% | -0.9% (80 points) | -25.6 ps (-3.0%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | fall_transition | 0.002709 | 34.08 | 34.06 | +0.1% | -0.7% (80 points) | +7.94 ps (+6.1%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | cell_rise | 0.002709 | 107.4 | 109.4 | -1.9% | -1.7% (80 points) | -22 ps (-7.8%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | cell_fall | 0.002709 | 47.65 | 42.28 | +12.7% | +16.5% (80 points) | +49.6 ps (+13.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | rise_transition | 0.002709 | 105.7 | 108 | -2.0% | -0.5% (80 points) | -23.3 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | fall_transition | 0.002709 | 29.27 | 29.01 | +0.9% | -0.1% (80 points) | +7.83 ps (+6.2%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | cell_rise | 0.002709 | 126.2 | 127.9 | -1.3% | -1.4% (80 points) | -21.8 ps (-7.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | cell_fall | 0.002709 | 48.03 | 42.59 | +12.8% | +16.6% (80 points) | +49.7 ps (+13.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | rise_transition | 0.002709 | 130.9 | 131.9 | -0.8% | +0.1% (80 points) | -26.6 ps (-2.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | fall_transition | 0.002709 | 28.96 | 28.78 | +0.6% | -0.2% (80 points) | +7.83 ps (+6.2%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | cell_rise | 0.002709 | 154.4 | 157.1 | -1.7% | -1.8% (80 points) | -19 ps (-5.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | cell_fall | 0.002709 | 48.32 | 42.94 | +12.5% | +16.2% (80 points) | +49.3 ps (+13.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | rise_transition | 0.002709 | 152.6 | 153.7 | -0.7% | -0.7% (80 points) | -28 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | fall_transition | 0.002709 | 33.92 | 33.9 | +0.1% | -0.8% (80 points) | +7.94 ps (+6.1%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | cell_rise | 0.002709 | 129.9 | 132.8 | -2.2% | -2.1% (80 points) | -19.3 ps (-5.5%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | cell_fall | 0.002709 | 47.93 | 42.64 | +12.4% | +16.1% (80 points) | +49.2 ps (+13.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | rise_transition | 0.002709 | 123.5 | 126 | -2.0% | -1.1% (80 points) | -24.5 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | fall_transition | 0.002709 | 34.23 | 34.15 | +0.2% | -0.7% (80 points) | +7.94 ps (+6.1%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | cell_rise | 0.002709 | 154.4 | 157.1 | -1.7% | -1.8% (80 points) | -19 ps (-5.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | cell_fall | 0.002709 | 48.32 | 42.94 | +12.5% | +16.2% (80 points) | +49.3 ps (+13.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | rise_transition | 0.002709 | 152.6 | 153.7 | -0.7% | -0.7% (80 points) | -28 ps (-2.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | fall_transition | 0.002709 | 33.92 | 33.9 | +0.1% | -0.7% (80 points) | +7.94 ps (+6.1%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | cell_rise | 0.002709 | 182.8 | 186.5 | -2.0% | -1.9% (80 points) | -18 ps (-1.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | cell_fall | 0.002709 | 48.6 | 43.29 | +12.3% | +15.8% (80 points) | +48.9 ps (+13.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | rise_transition | 0.002709 | 173.3 | 175.7 | -1.4% | -1.3% (80 points) | -29.4 ps (-2.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | fall_transition | 0.002709 | 38.74 | 38.94 | -0.5% | -0.8% (80 points) | +8.05 ps (+6.0%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | cell_rise | 0.07716 | 95.55 | 97.55 | -2.1% | -2.4% (80 points) | -40.8 ps (-6.8%) at 0.02305 ns, 0.9586 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | cell_fall | 0.07716 | 98.29 | 93.06 | +5.6% | +9.2% (80 points) | +52.3 ps (+7.1%) at 1.5 ns, 0.5106 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | rise_transition | 0.07716 | 68.91 | 75.4 | -8.6% | -5.4% (80 points) | -70.6 ps (-8.0%) at 1.5 ns, 0.9586 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | fall_transition | 0.07716 | 74.15 | 73.52 | +0.9% | +1.0% (80 points) | +40.9 ps (+5.0%) at 0.1225 ns, 0.9586 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | cell_rise | 0.009977 | 145.8 | 142.4 | +2.4% | +3.9% (56 points) | +37.7 ps (+15.8%) at 1.5 ns, 0.009977 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | cell_fall | 0.009977 | 160.4 | 147.3 | +8.9% | +8.2% (56 points) | +51.7 ps (+7.5%) at 1.5 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | rise_transition | 0.009977 | 88.28 | 93.19 | -5.3% | -4.8% (56 points) | -32.4 ps (-3.5%) at 0.6507 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | fall_transition | 0.009977 | 40.36 | 39.13 | +3.1% | +1.2% (56 points) | +18.2 ps (+5.8%) at 0.02305 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when !A | cell_rise | 0.009977 | 55.69 | 51.21 | +8.7% | +11.8% (56 points) | +26.4 ps (+39.1%) at 1.5 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when A | cell_fall | 0.009977 | 24.68 | 17.29 | +42.7% | +40.2% (56 points) | +26.8 ps (+29.9%) at 1.5 ns, 0.01881 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when !A | cell_fall | 0.009977 | 116 | 112 | +3.5% | +3.3% (56 points) | +22.2 ps (+4.4%) at 1 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when !A | fall_transition | 0.009977 | 37.54 | 36.96 | +1.6% | +0.8% (56 points) | +18.2 ps (+5.8%) at 0.02305 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when A | cell_rise | 0.009977 | 119.5 | 120.9 | -1.2% | -2.4% (56 points) | -31.2 ps (-2.8%) at 1.5 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when A | rise_transition | 0.009977 | 88.64 | 94.3 | -6.0% | -4.3% (56 points) | -41.4 ps (-4.3%) at 1.5 ns, 0.08861 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | cell_rise | 0.004761 | 136.8 | 138.4 | -1.1% | -1.3% (63 points) | -20.9 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | cell_fall | 0.004761 | 84.98 | 77.28 | +10.0% | +12.7% (63 points) | +66.8 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | rise_transition | 0.004761 | 153.2 | 153 | +0.1% | +0.6% (63 points) | -45.9 ps (-4.4%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | fall_transition | 0.004761 | 55.42 | 54.15 | +2.3% | +2.6% (63 points) | +22.7 ps (+6.7%) at 0.1225 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | cell_rise | 0.004761 | 154 | 156.7 | -1.7% | -1.7% (63 points) | -22 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | cell_fall | 0.004761 | 74.99 | 68.49 | +9.5% | +11.5% (63 points) | +64.4 ps (+10.8%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | rise_transition | 0.004761 | 136.5 | 140.7 | -3.0% | -2.8% (63 points) | -50.1 ps (-4.9%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | fall_transition | 0.004761 | 57.66 | 57.86 | -0.3% | +1.1% (63 points) | +21.2 ps (+6.2%) at 0.1225 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | cell_rise | 0.004761 | 136.8 | 138.4 | -1.2% | -1.3% (63 points) | -20.9 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | cell_fall | 0.004761 | 85.03 | 77.32 | +10.0% | +12.7% (63 points) | +66.8 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | rise_transition | 0.004761 | 153.2 | 153 | +0.1% | +0.6% (63 points) | -45.9 ps (-4.4%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | fall_transition | 0.004761 | 55.41 | 54.15 | +2.3% | +2.6% (63 points) | +22.7 ps (+6.7%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | cell_rise | 0.004761 | 154 | 156.7 | -1.7% | -1.7% (63 points) | -22 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | cell_fall | 0.004761 | 75.05 | 68.54 | +9.5% | +11.5% (63 points) | +64.4 ps (+10.8%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | rise_transition | 0.004761 | 136.6 | 140.8 | -3.0% | -2.8% (63 points) | -50.1 ps (-4.9%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | fall_transition | 0.004761 | 57.72 | 57.89 | -0.3% | +1.1% (63 points) | +21.2 ps (+6.2%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | cell_rise | 0.004761 | 166.2 | 167.8 | -1.0% | -2.5% (63 points) | -40.9 ps (-3.5%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | cell_fall | 0.004761 | 83.5 | 75.5 | +10.6% | +12.4% (63 points) | +62.8 ps (+11.3%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | rise_transition | 0.004761 | 136.4 | 140.5 | -3.0% | -2.8% (63 points) | -41 ps (-4.1%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | fall_transition | 0.004761 | 54.72 | 52.17 | +4.9% | +3.5% (63 points) | +22.7 ps (+6.7%) at 0.05313 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | cell_rise | 0.004761 | 176.6 | 171.7 | +2.8% | +4.5% (63 points) | +46 ps (+37.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | cell_fall | 0.004761 | 132.2 | 123.3 | +7.3% | +5.9% (63 points) | +24.9 ps (+5.9%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | rise_transition | 0.004761 | 136.6 | 140.6 | -2.8% | -2.8% (63 points) | -35.7 ps (-3.6%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | fall_transition | 0.004761 | 53.48 | 49.32 | +8.4% | +7.1% (63 points) | +22.8 ps (+6.7%) at 1 ns, 0.04533 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | cell_rise | 0.006908 | 156.7 | 152.1 | +3.0% | -0.1% (56 points) | -24 ps (-2.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | cell_fall | 0.006908 | 52.94 | 46.09 | +14.9% | +17.5% (56 points) | +58.1 ps (+17.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | rise_transition | 0.006908 | 103.6 | 102.6 | +1.0% | +0.0% (56 points) | -19.8 ps (-2.5%) at 1 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | fall_transition | 0.006908 | 32.53 | 30.71 | +5.9% | +4.1% (56 points) | +10.1 ps (+3.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | cell_rise | 0.006908 | 142.8 | 139.8 | +2.2% | -1.1% (56 points) | -27 ps (-9.2%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | cell_fall | 0.006908 | 50.01 | 43.48 | +15.0% | +18.0% (56 points) | +57.1 ps (+17.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | rise_transition | 0.006908 | 103.8 | 103.1 | +0.7% | +1.2% (56 points) | -23.1 ps (-2.8%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | fall_transition | 0.006908 | 29.09 | 27.89 | +4.3% | +2.9% (56 points) | +9.37 ps (+3.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | cell_rise | 0.006908 | 153.4 | 146.2 | +4.9% | +7.2% (56 points) | +51.3 ps (+22.0%) at 1.5 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | cell_fall | 0.006908 | 154.5 | 146.8 | +5.2% | +5.0% (56 points) | +22.1 ps (+3.7%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | rise_transition | 0.006908 | 102 | 101.1 | +0.8% | +0.7% (56 points) | -15.4 ps (-1.9%) at 0.6507 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | fall_transition | 0.006908 | 29.39 | 28.71 | +2.4% | +0.3% (56 points) | +6.03 ps (+5.2%) at 0.1225 ns, 0.09545 pF | 0.01 ns at every load |

Delays and slews are in ps. A slew is the 20 to 80% time of the output.

### Receiver capacitance

The rows read as those of delay and slew, with the largest difference in fF.

| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest | Left out (hdll index) |
|---|---|---|---|---|---|---|---|---|---|
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.126 | 1.906 | +11.5% | +11.4% (80 points) | +0.234 fF (+12.2%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.839 | 1.678 | +9.6% | +9.8% (80 points) | +0.173 fF (+10.1%) at 1.5 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 1.869 | 1.656 | +12.8% | +10.1% (80 points) | +0.246 fF (+10.5%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.086 | 1.908 | +9.3% | +9.2% (80 points) | +0.28 fF (+10.8%) at 1.5 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.121 | 1.901 | +11.5% | +11.3% (80 points) | +0.233 fF (+12.1%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.839 | 1.678 | +9.6% | +9.8% (80 points) | +0.173 fF (+10.1%) at 1.5 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 1.887 | 1.674 | +12.7% | +10.3% (80 points) | +0.248 fF (+10.6%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.098 | 1.917 | +9.4% | +9.8% (80 points) | +0.294 fF (+11.3%) at 1.5 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.121 | 1.901 | +11.5% | +11.4% (80 points) | +0.233 fF (+12.1%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.84 | 1.676 | +9.8% | +9.8% (80 points) | +0.173 fF (+10.2%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 1.887 | 1.674 | +12.7% | +10.3% (80 points) | +0.25 fF (+10.7%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.099 | 1.92 | +9.3% | +9.8% (80 points) | +0.303 fF (+11.9%) at 1.5 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.17 | 1.99 | +9.0% | +9.1% (80 points) | +0.216 fF (+10.0%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.831 | 1.673 | +9.5% | +9.7% (80 points) | +0.172 fF (+10.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.223 | 1.969 | +12.9% | +11.3% (80 points) | +0.267 fF (+14.5%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.077 | 1.898 | +9.4% | +9.4% (80 points) | +0.269 fF (+11.2%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.166 | 1.987 | +9.0% | +9.1% (80 points) | +0.215 fF (+9.9%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.831 | 1.673 | +9.5% | +9.7% (80 points) | +0.173 fF (+10.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.234 | 1.979 | +12.9% | +11.6% (80 points) | +0.267 fF (+14.5%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.089 | 1.907 | +9.5% | +9.8% (80 points) | +0.28 fF (+11.6%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.166 | 1.987 | +9.0% | +9.1% (80 points) | +0.217 fF (+10.0%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.83 | 1.674 | +9.3% | +9.7% (80 points) | +0.173 fF (+10.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.234 | 1.979 | +12.9% | +11.7% (80 points) | +0.266 fF (+14.4%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.09 | 1.908 | +9.5% | +9.9% (80 points) | +0.282 fF (+11.9%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.123 | 1.909 | +11.2% | +10.8% (80 points) | +0.232 fF (+12.0%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.812 | 1.659 | +9.2% | +9.4% (80 points) | +0.17 fF (+9.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 1.973 | 1.752 | +12.6% | +10.6% (80 points) | +0.274 fF (+16.3%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 1.953 | 1.803 | +8.3% | +8.5% (80 points) | +0.32 fF (+12.5%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.111 | 1.903 | +11.0% | +10.6% (80 points) | +0.232 fF (+11.9%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.797 | 1.648 | +9.0% | +9.2% (80 points) | +0.165 fF (+9.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.011 | 1.779 | +13.0% | +10.7% (80 points) | +0.282 fF (+16.4%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 1.862 | 1.725 | +8.0% | +8.0% (80 points) | +0.314 fF (+12.5%) at 1.5 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.111 | 1.903 | +11.0% | +10.6% (80 points) | +0.232 fF (+11.9%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 1.798 | 1.647 | +9.2% | +9.2% (80 points) | +0.166 fF (+9.8%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.011 | 1.779 | +13.0% | +10.7% (80 points) | +0.282 fF (+16.4%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 1.865 | 1.728 | +7.9% | +8.0% (80 points) | +0.332 fF (+13.3%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.171 | 1.992 | +9.0% | +9.0% (80 points) | +0.219 fF (+9.6%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 1.804 | 1.654 | +9.1% | +9.3% (80 points) | +0.169 fF (+9.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.304 | 2.038 | +13.1% | +11.9% (80 points) | +0.283 fF (+13.5%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 1.946 | 1.793 | +8.6% | +8.6% (80 points) | +0.309 fF (+13.1%) at 1.5 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.163 | 1.988 | +8.8% | +8.9% (80 points) | +0.219 fF (+9.6%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 1.789 | 1.643 | +8.9% | +9.1% (80 points) | +0.165 fF (+9.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.34 | 2.065 | +13.3% | +12.0% (80 points) | +0.29 fF (+13.6%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 1.856 | 1.715 | +8.2% | +8.1% (80 points) | +0.307 fF (+13.2%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.163 | 1.988 | +8.8% | +8.9% (80 points) | +0.219 fF (+9.6%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 1.788 | 1.645 | +8.7% | +9.1% (80 points) | +0.165 fF (+9.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.34 | 2.065 | +13.3% | +12.1% (80 points) | +0.29 fF (+13.6%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 1.858 | 1.717 | +8.2% | +8.2% (80 points) | +0.309 fF (+14.0%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.138 | 1.95 | +9.6% | +9.4% (80 points) | +0.222 fF (+10.2%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.81 | 1.663 | +8.8% | +9.0% (80 points) | +0.158 fF (+9.4%) at 0.45 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.425 | 2.201 | +10.2% | +11.3% (80 points) | +0.381 fF (+15.0%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.839 | 1.705 | +7.9% | +8.1% (80 points) | +0.346 fF (+13.2%) at 1.5 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.118 | 1.939 | +9.2% | +9.1% (80 points) | +0.228 fF (+10.4%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 1.795 | 1.652 | +8.6% | +8.9% (80 points) | +0.155 fF (+9.3%) at 0.45 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.467 | 2.228 | +10.8% | +11.6% (80 points) | +0.4 fF (+15.5%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 1.758 | 1.633 | +7.7% | +7.8% (80 points) | +0.344 fF (+13.1%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.118 | 1.939 | +9.2% | +9.1% (80 points) | +0.226 fF (+10.3%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.792 | 1.653 | +8.4% | +8.8% (80 points) | +0.155 fF (+9.2%) at 1 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.465 | 2.19 | +12.6% | +11.6% (80 points) | +0.302 fF (+12.1%) at 0.2823 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.745 | 1.618 | +7.9% | +7.7% (80 points) | +0.359 fF (+14.6%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.114 | 1.934 | +9.3% | +9.2% (80 points) | +0.222 fF (+10.1%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.805 | 1.66 | +8.7% | +8.9% (80 points) | +0.156 fF (+9.2%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.449 | 2.218 | +10.4% | +11.5% (80 points) | +0.392 fF (+15.3%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.808 | 1.675 | +7.9% | +7.9% (80 points) | +0.332 fF (+12.7%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.095 | 1.923 | +8.9% | +9.0% (80 points) | +0.228 fF (+10.4%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 1.789 | 1.649 | +8.5% | +8.8% (80 points) | +0.153 fF (+9.1%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.489 | 2.245 | +10.9% | +11.7% (80 points) | +0.409 fF (+15.7%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 1.733 | 1.609 | +7.7% | +7.7% (80 points) | +0.34 fF (+13.6%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.095 | 1.923 | +8.9% | +9.0% (80 points) | +0.226 fF (+10.3%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.787 | 1.649 | +8.3% | +8.7% (80 points) | +0.153 fF (+9.1%) at 1 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.487 | 2.207 | +12.7% | +11.8% (80 points) | +0.314 fF (+12.4%) at 0.2823 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.722 | 1.596 | +7.9% | +7.8% (80 points) | +0.358 fF (+14.7%) at 1.5 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.114 | 1.934 | +9.3% | +9.2% (80 points) | +0.222 fF (+10.1%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.802 | 1.66 | +8.5% | +8.9% (80 points) | +0.156 fF (+9.3%) at 1 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.447 | 2.179 | +12.3% | +11.7% (80 points) | +0.3 fF (+11.9%) at 0.2823 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.791 | 1.658 | +8.0% | +7.9% (80 points) | +0.348 fF (+14.2%) at 1.5 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.095 | 1.923 | +8.9% | +9.0% (80 points) | +0.228 fF (+10.4%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 1.787 | 1.649 | +8.3% | +8.7% (80 points) | +0.153 fF (+9.1%) at 1 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.487 | 2.208 | +12.6% | +11.7% (80 points) | +0.312 fF (+12.4%) at 0.2823 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 1.722 | 1.596 | +7.9% | +7.8% (80 points) | +0.359 fF (+14.7%) at 1.5 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.095 | 1.923 | +8.9% | +8.9% (80 points) | +0.226 fF (+10.3%) at 1 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 1.787 | 1.65 | +8.3% | +8.7% (80 points) | +0.153 fF (+9.2%) at 0.45 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.483 | 2.188 | +13.5% | +11.9% (80 points) | +0.335 fF (+14.5%) at 0.1225 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 1.715 | 1.587 | +8.1% | +7.7% (80 points) | +0.388 fF (+16.0%) at 1.5 ns, 0.000701 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | receiver_capacitance1_rise | 0.07716 | 21.33 | 18.55 | +15.0% | +14.5% (80 points) | +2.91 fF (+14.5%) at 1.5 ns, 0.0411 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | receiver_capacitance1_fall | 0.07716 | 15.68 | 13.76 | +13.9% | +14.0% (80 points) | +2.07 fF (+14.7%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | receiver_capacitance2_rise | 0.07716 | 17.88 | 15.16 | +17.9% | +16.6% (80 points) | +3.8 fF (+18.7%) at 0.1225 ns, 0.001762 pF | 0.01 ns at every load |
| clkinv_8 | A to Y | receiver_capacitance2_fall | 0.07716 | 19.3 | 17.24 | +11.9% | +12.2% (80 points) | +4.33 fF (+18.3%) at 1 ns, 0.0411 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | receiver_capacitance1_rise | 0.009977 | 1.385 | 1.258 | +10.1% | +9.4% (56 points) | +0.13 fF (+9.5%) at 1 ns, 0.006223 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | receiver_capacitance1_fall | 0.009977 | 1.185 | 1.104 | +7.3% | +7.0% (56 points) | +0.0809 fF (+7.3%) at 0.45 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | receiver_capacitance2_rise | 0.009977 | 1.404 | 1.305 | +7.6% | +7.6% (56 points) | +0.126 fF (+10.7%) at 0.02305 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | A to Z when !TE_B | receiver_capacitance2_fall | 0.009977 | 1.31 | 1.22 | +7.4% | +6.6% (56 points) | +0.135 fF (+7.7%) at 1.5 ns, 0.08861 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when !A | receiver_capacitance1_rise | 0.009977 | 4.098 | 3.526 | +16.2% | +15.8% (56 points) | +0.584 fF (+15.7%) at 0.6507 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when !A | receiver_capacitance2_rise | 0.009977 | 3.274 | 2.875 | +13.9% | +16.4% (56 points) | +0.543 fF (+18.0%) at 0.2823 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when A | receiver_capacitance1_rise | 0.009977 | 3.901 | 3.385 | +15.2% | +14.7% (56 points) | +0.557 fF (+16.6%) at 0.02305 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_disable when A | receiver_capacitance2_rise | 0.009977 | 3.253 | 2.868 | +13.4% | +14.9% (56 points) | +0.498 fF (+16.5%) at 0.2823 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when !A | receiver_capacitance1_fall | 0.009977 | 2.832 | 2.438 | +16.2% | +16.4% (56 points) | +0.461 fF (+18.4%) at 1.5 ns, 0.003952 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when !A | receiver_capacitance2_fall | 0.009977 | 4.265 | 3.665 | +16.4% | +15.4% (56 points) | +0.672 fF (+15.7%) at 1 ns, 0.006223 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when A | receiver_capacitance1_fall | 0.009977 | 2.817 | 2.45 | +14.9% | +14.8% (56 points) | +0.394 fF (+15.3%) at 1.5 ns, 0.006223 pF | 0.01 ns at every load |
| ebufn_2 | TE_B to Z three_state_enable when A | receiver_capacitance2_fall | 0.009977 | 4.073 | 3.569 | +14.1% | +13.7% (56 points) | +0.773 fF (+17.6%) at 1.5 ns, 0.009977 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance1_rise | 0.004761 | 2.12 | 1.91 | +11.0% | +10.8% (63 points) | +0.231 fF (+12.0%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance1_fall | 0.004761 | 1.801 | 1.654 | +8.9% | +8.9% (63 points) | +0.158 fF (+9.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance2_rise | 0.004761 | 1.955 | 1.726 | +13.3% | +10.4% (63 points) | +0.272 fF (+15.2%) at 0.02305 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance2_fall | 0.004761 | 1.792 | 1.666 | +7.6% | +7.7% (63 points) | +0.299 fF (+11.1%) at 1.5 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance1_rise | 0.004761 | 2.111 | 1.909 | +10.6% | +10.4% (63 points) | +0.23 fF (+11.9%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance1_fall | 0.004761 | 1.799 | 1.656 | +8.6% | +8.8% (63 points) | +0.159 fF (+9.5%) at 0.45 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance2_rise | 0.004761 | 2.023 | 1.794 | +12.8% | +12.0% (63 points) | +0.295 fF (+13.4%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance2_fall | 0.004761 | 1.783 | 1.653 | +7.8% | +7.9% (63 points) | +0.375 fF (+14.6%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance1_rise | 0.004761 | 2.114 | 1.911 | +10.7% | +10.8% (63 points) | +0.23 fF (+10.9%) at 1.5 ns, 0.004761 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance1_fall | 0.004761 | 1.801 | 1.654 | +8.9% | +8.9% (63 points) | +0.158 fF (+9.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance2_rise | 0.004761 | 1.954 | 1.725 | +13.3% | +10.3% (63 points) | +0.274 fF (+15.3%) at 0.02305 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance2_fall | 0.004761 | 1.792 | 1.666 | +7.6% | +7.7% (63 points) | +0.299 fF (+11.1%) at 1.5 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance1_rise | 0.004761 | 2.108 | 1.909 | +10.4% | +10.5% (63 points) | +0.229 fF (+11.9%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance1_fall | 0.004761 | 1.799 | 1.656 | +8.6% | +8.9% (63 points) | +0.157 fF (+9.2%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance2_rise | 0.004761 | 2.023 | 1.791 | +12.9% | +12.0% (63 points) | +0.295 fF (+13.5%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance2_fall | 0.004761 | 1.784 | 1.654 | +7.9% | +7.9% (63 points) | +0.375 fF (+14.6%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance1_rise | 0.004761 | 4.338 | 3.964 | +9.4% | +9.0% (63 points) | +0.409 fF (+9.4%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance1_fall | 0.004761 | 3.653 | 3.347 | +9.1% | +9.5% (63 points) | +0.344 fF (+10.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance2_rise | 0.004761 | 4.793 | 4.358 | +10.0% | +11.2% (63 points) | +0.553 fF (+12.9%) at 1.5 ns, 0.01009 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance2_fall | 0.004761 | 4.302 | 3.959 | +8.7% | +8.8% (63 points) | +0.576 fF (+11.0%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance1_rise | 0.004761 | 4.251 | 3.845 | +10.6% | +9.6% (63 points) | +0.411 fF (+11.2%) at 0.05313 ns, 0.01009 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance1_fall | 0.004761 | 3.654 | 3.331 | +9.7% | +9.9% (63 points) | +0.376 fF (+11.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance2_rise | 0.004761 | 4.551 | 4.184 | +8.8% | +11.1% (63 points) | +0.511 fF (+13.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance2_fall | 0.004761 | 4.348 | 3.946 | +10.2% | +10.0% (63 points) | +0.54 fF (+11.4%) at 0.6507 ns, 0.004761 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance1_rise | 0.006908 | 8.576 | 7.738 | +10.8% | +10.3% (56 points) | +0.897 fF (+11.7%) at 0.05313 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance1_fall | 0.006908 | 7.264 | 6.649 | +9.2% | +9.5% (56 points) | +0.716 fF (+10.4%) at 1.5 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance2_rise | 0.006908 | 8.682 | 8.014 | +8.3% | +10.8% (56 points) | +1.12 fF (+12.1%) at 1 ns, 0.03978 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance2_fall | 0.006908 | 8.526 | 7.732 | +10.3% | +9.9% (56 points) | +1.16 fF (+11.2%) at 1.5 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance1_rise | 0.006908 | 8.585 | 7.804 | +10.0% | +9.8% (56 points) | +0.891 fF (+11.5%) at 0.05313 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance1_fall | 0.006908 | 7.105 | 6.537 | +8.7% | +9.0% (56 points) | +0.675 fF (+9.9%) at 1.5 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance2_rise | 0.006908 | 9.388 | 8.625 | +8.9% | +11.4% (56 points) | +1.15 fF (+13.6%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance2_fall | 0.006908 | 7.503 | 6.913 | +8.5% | +8.0% (56 points) | +1.26 fF (+12.7%) at 1.5 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance1_rise | 0.006908 | 2.158 | 1.951 | +10.6% | +10.3% (56 points) | +0.221 fF (+10.5%) at 1 ns, 0.0012 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance1_fall | 0.006908 | 1.847 | 1.688 | +9.4% | +9.4% (56 points) | +0.163 fF (+9.6%) at 0.45 ns, 0.03978 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance2_rise | 0.006908 | 2.134 | 1.926 | +10.8% | +9.8% (56 points) | +0.242 fF (+9.8%) at 0.6507 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance2_fall | 0.006908 | 2.037 | 1.885 | +8.1% | +7.8% (56 points) | +0.223 fF (+8.9%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |

Receiver capacitances are in fF.

### Limits

max_transition is given as a 20 to 80% time, the written limit times its library's derate.

| Cell | Pin | Limit | hdll | hd | Difference |
|---|---|---|---|---|---|
| a221oi_1 | A1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 | A2 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 | B1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 | B2 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 | C1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 | Y | max_capacitance (pF) | 0.028849 | 0.054942 | -47.5% |
| a221oi_1 | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| clkinv_8 | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| clkinv_8 | Y | max_capacitance (pF) | 0.95857 | 1.3815 | -30.6% |
| clkinv_8 | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 | TE_B | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 | Z | max_capacitance (pF) | 0.085154 | 0.12544 | -32.1% |
| ebufn_2 | Z | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 | A0 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 | A1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 | S | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 | Y | max_capacitance (pF) | 0.045329 | 0.068675 | -34.0% |
| mux2i_1 | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 | B | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 | C_N | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 | Y | max_capacitance (pF) | 0.095454 | 0.14649 | -34.8% |
| nor3b_4 | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |

## Extracted view

Of the 22098 points of the hdll tables, 2418 lie outside the hd index.

### Delay and slew

Each row gives one table at the reference point, the median difference over every point that both indexes hold, and the largest difference in ps with the hdll index and load where it lies.

| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest | Left out (hdll index) |
|---|---|---|---|---|---|---|---|---|---|
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | cell_rise | 0.002709 | 272.4 | 230.9 | +18.0% | +16.3% (80 points) | +143 ps (+12.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | cell_fall | 0.002709 | 88.99 | 86.86 | +2.5% | +3.7% (80 points) | +13.3 ps (+2.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | rise_transition | 0.002709 | 197.3 | 169.8 | +16.2% | +13.4% (80 points) | +113 ps (+13.3%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | fall_transition | 0.002709 | 67.3 | 66.92 | +0.6% | +1.4% (80 points) | +4.1 ps (+1.3%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | cell_rise | 0.002709 | 300.8 | 255 | +18.0% | +16.5% (80 points) | +164 ps (+13.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | cell_fall | 0.002709 | 86.75 | 84.57 | +2.6% | +3.7% (80 points) | +12.4 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | rise_transition | 0.002709 | 236.8 | 203.2 | +16.6% | +14.3% (80 points) | +138 ps (+13.5%) at 0.05313 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | fall_transition | 0.002709 | 64.14 | 63.99 | +0.2% | +1.3% (80 points) | +4.07 ps (+1.3%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | cell_rise | 0.002709 | 339.2 | 288.2 | +17.7% | +16.0% (80 points) | +169 ps (+13.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | cell_fall | 0.002709 | 87.22 | 85.06 | +2.5% | +3.7% (80 points) | +12.3 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | rise_transition | 0.002709 | 264.3 | 227.2 | +16.3% | +14.4% (80 points) | +141 ps (+13.5%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | fall_transition | 0.002709 | 73.21 | 73.06 | +0.2% | +0.9% (80 points) | +3.6 ps (+1.1%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | cell_rise | 0.002709 | 304.1 | 257.2 | +18.2% | +16.2% (80 points) | +148 ps (+13.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | cell_fall | 0.002709 | 89.52 | 86.88 | +3.0% | +3.8% (80 points) | +11.9 ps (+3.3%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | rise_transition | 0.002709 | 221.5 | 190.2 | +16.5% | +14.2% (80 points) | +117 ps (+13.4%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | fall_transition | 0.002709 | 66.98 | 65.73 | +1.9% | +1.6% (80 points) | +3.08 ps (+1.2%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | cell_rise | 0.002709 | 339.5 | 287.1 | +18.2% | +16.3% (80 points) | +171 ps (+13.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | cell_fall | 0.002709 | 87.37 | 84.68 | +3.2% | +3.7% (80 points) | +11.2 ps (+3.1%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | rise_transition | 0.002709 | 266.6 | 228.3 | +16.8% | +14.6% (80 points) | +142 ps (+13.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | fall_transition | 0.002709 | 63.42 | 62.45 | +1.6% | +1.3% (80 points) | +2.48 ps (+1.7%) at 0.02305 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | cell_rise | 0.002709 | 377.4 | 320 | +18.0% | +16.2% (80 points) | +176 ps (+13.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | cell_fall | 0.002709 | 87.84 | 85.17 | +3.1% | +3.7% (80 points) | +11.1 ps (+3.1%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | rise_transition | 0.002709 | 294.1 | 252.3 | +16.6% | +14.7% (80 points) | +146 ps (+13.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | fall_transition | 0.002709 | 72.53 | 71.56 | +1.4% | +1.0% (80 points) | +2.45 ps (+1.6%) at 0.02305 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | cell_rise | 0.002709 | 234.8 | 199.9 | +17.4% | +15.6% (80 points) | +127 ps (+11.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | cell_fall | 0.002709 | 83.96 | 81.23 | +3.4% | +4.3% (80 points) | +12 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | rise_transition | 0.002709 | 192.9 | 165.6 | +16.5% | +13.2% (80 points) | +111 ps (+13.2%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | fall_transition | 0.002709 | 57.69 | 57.68 | +0.0% | +1.3% (80 points) | +4.45 ps (+1.4%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | cell_rise | 0.002709 | 275.1 | 232.9 | +18.1% | +16.2% (80 points) | +151 ps (+12.3%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | cell_fall | 0.002709 | 84.35 | 81.6 | +3.4% | +4.3% (80 points) | +12.1 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | rise_transition | 0.002709 | 236.8 | 203.1 | +16.6% | +13.5% (80 points) | +138 ps (+13.5%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | fall_transition | 0.002709 | 57.53 | 57.53 | +0.0% | +1.3% (80 points) | +4.27 ps (+1.3%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | cell_rise | 0.002709 | 316.9 | 267.7 | +18.3% | +15.8% (80 points) | +157 ps (+12.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | cell_fall | 0.002709 | 84.76 | 82.03 | +3.3% | +4.3% (80 points) | +12 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | rise_transition | 0.002709 | 266.6 | 228.2 | +16.8% | +14.3% (80 points) | +142 ps (+13.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | fall_transition | 0.002709 | 66.77 | 66.37 | +0.6% | +1.3% (80 points) | +4.37 ps (+1.3%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | cell_rise | 0.002709 | 263.8 | 224.6 | +17.4% | +15.4% (80 points) | +131 ps (+11.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | cell_fall | 0.002709 | 84.37 | 81.34 | +3.7% | +4.2% (80 points) | +10.7 ps (+3.2%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | rise_transition | 0.002709 | 215.5 | 185.3 | +16.3% | +13.2% (80 points) | +114 ps (+13.2%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | fall_transition | 0.002709 | 56.61 | 55.66 | +1.7% | +1.2% (80 points) | +2.64 ps (+1.0%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | cell_rise | 0.002709 | 310.6 | 263.1 | +18.0% | +15.6% (80 points) | +156 ps (+12.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | cell_fall | 0.002709 | 84.78 | 81.71 | +3.8% | +4.2% (80 points) | +10.8 ps (+3.2%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | rise_transition | 0.002709 | 264.3 | 227.2 | +16.3% | +13.9% (80 points) | +141 ps (+13.5%) at 0.2823 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | fall_transition | 0.002709 | 56.54 | 55.58 | +1.7% | +1.2% (80 points) | +2.52 ps (+0.9%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | cell_rise | 0.002709 | 351.8 | 297.5 | +18.3% | +15.6% (80 points) | +163 ps (+12.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | cell_fall | 0.002709 | 85.18 | 82.13 | +3.7% | +4.2% (80 points) | +10.8 ps (+3.2%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | rise_transition | 0.002709 | 294.1 | 252.3 | +16.6% | +14.6% (80 points) | +146 ps (+13.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | fall_transition | 0.002709 | 65.78 | 64.41 | +2.1% | +1.3% (80 points) | +2.65 ps (+0.9%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | cell_rise | 0.002709 | 155.2 | 134.2 | +15.6% | +15.6% (80 points) | +109 ps (+11.2%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | cell_fall | 0.002709 | 56.86 | 54.04 | +5.2% | +4.2% (80 points) | +9 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | rise_transition | 0.002709 | 150.2 | 128.8 | +16.6% | +10.2% (80 points) | +87.6 ps (+13.1%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | fall_transition | 0.002709 | 37.61 | 37.08 | +1.4% | +1.7% (80 points) | +4.53 ps (+1.7%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | cell_rise | 0.002709 | 185.7 | 159 | +16.8% | +16.0% (80 points) | +129 ps (+11.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | cell_fall | 0.002709 | 57.13 | 54.29 | +5.2% | +4.3% (80 points) | +9.11 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | rise_transition | 0.002709 | 192.3 | 164.4 | +17.0% | +12.2% (80 points) | +111 ps (+13.2%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | fall_transition | 0.002709 | 37.4 | 36.88 | +1.4% | +1.6% (80 points) | +4.35 ps (+1.6%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | cell_rise | 0.002709 | 216.8 | 185.9 | +16.6% | +15.3% (80 points) | +133 ps (+11.9%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | cell_fall | 0.002709 | 57.41 | 54.57 | +5.2% | +4.2% (80 points) | +9.09 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | rise_transition | 0.002709 | 215.2 | 184.8 | +16.5% | +13.2% (80 points) | +114 ps (+13.2%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | fall_transition | 0.002709 | 41.98 | 41.99 | -0.0% | +1.2% (80 points) | +3.96 ps (+1.2%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | cell_rise | 0.002709 | 174.4 | 150 | +16.3% | +15.9% (80 points) | +127 ps (+11.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | cell_fall | 0.002709 | 56.98 | 54.17 | +5.2% | +4.3% (80 points) | +9.1 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | rise_transition | 0.002709 | 191.8 | 164 | +16.9% | +12.0% (80 points) | +113 ps (+13.3%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | fall_transition | 0.002709 | 37.49 | 36.95 | +1.5% | +1.7% (80 points) | +4.35 ps (+1.7%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | cell_rise | 0.002709 | 208.3 | 177.4 | +17.4% | +15.9% (80 points) | +150 ps (+12.5%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | cell_fall | 0.002709 | 57.24 | 54.4 | +5.2% | +4.3% (80 points) | +9.19 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | rise_transition | 0.002709 | 235.1 | 200.6 | +17.2% | +13.5% (80 points) | +138 ps (+13.5%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | fall_transition | 0.002709 | 37.28 | 36.78 | +1.4% | +1.6% (80 points) | +4.19 ps (+1.6%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | cell_rise | 0.002709 | 246.3 | 210.3 | +17.1% | +15.3% (80 points) | +155 ps (+12.6%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | cell_fall | 0.002709 | 57.52 | 54.68 | +5.2% | +4.3% (80 points) | +9.16 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | rise_transition | 0.002709 | 263.6 | 226.1 | +16.6% | +13.5% (80 points) | +141 ps (+13.5%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | fall_transition | 0.002709 | 41.88 | 41.89 | -0.0% | +1.1% (80 points) | +3.88 ps (+1.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | cell_rise | 0.002709 | 208.1 | 178 | +16.9% | +15.4% (80 points) | +132 ps (+12.0%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | cell_fall | 0.002709 | 57.26 | 54.45 | +5.2% | +4.2% (80 points) | +9.07 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | rise_transition | 0.002709 | 218.3 | 186.4 | +17.1% | +13.4% (80 points) | +117 ps (+13.5%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | fall_transition | 0.002709 | 42.51 | 42.3 | +0.5% | +1.6% (80 points) | +4.38 ps (+1.6%) at 1.5 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | cell_rise | 0.002709 | 249.6 | 211.8 | +17.9% | +15.8% (80 points) | +157 ps (+12.7%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | cell_fall | 0.002709 | 57.52 | 54.68 | +5.2% | +4.3% (80 points) | +9.16 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | rise_transition | 0.002709 | 265.9 | 227.1 | +17.1% | +13.6% (80 points) | +143 ps (+13.6%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | fall_transition | 0.002709 | 42.28 | 42.12 | +0.4% | +1.5% (80 points) | +4.25 ps (+1.2%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | cell_rise | 0.002709 | 287.8 | 244.9 | +17.5% | +15.7% (80 points) | +162 ps (+12.8%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | cell_fall | 0.002709 | 57.8 | 54.96 | +5.2% | +4.2% (80 points) | +9.13 ps (+2.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | rise_transition | 0.002709 | 293.8 | 251.8 | +16.7% | +14.0% (80 points) | +146 ps (+13.6%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | fall_transition | 0.002709 | 46.97 | 47.2 | -0.5% | +1.1% (80 points) | +3.99 ps (+1.1%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | cell_rise | 0.07716 | 111 | 101.6 | +9.2% | +12.6% (80 points) | +93.6 ps (+8.3%) at 1.5 ns, 0.9586 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | cell_fall | 0.07716 | 98.97 | 97.62 | +1.4% | +2.2% (80 points) | +15.5 ps (+2.1%) at 1.5 ns, 0.5106 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | rise_transition | 0.07716 | 82.05 | 79 | +3.9% | +1.4% (80 points) | +56.8 ps (+6.7%) at 0.45 ns, 0.9586 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | fall_transition | 0.07716 | 75.16 | 76.93 | -2.3% | +0.9% (80 points) | -13.2 ps (-1.5%) at 1.5 ns, 0.9586 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | cell_rise | 0.01188 | 184.5 | 168.3 | +9.6% | +9.5% (56 points) | +112 ps (+12.2%) at 1.5 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | cell_fall | 0.01188 | 207.5 | 181.2 | +14.5% | +14.3% (56 points) | +98.9 ps (+15.7%) at 1.5 ns, 0.04153 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | rise_transition | 0.01188 | 115.2 | 105.4 | +9.3% | +8.9% (56 points) | +106 ps (+11.2%) at 0.2823 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | fall_transition | 0.01188 | 51.48 | 48.94 | +5.2% | +0.0% (56 points) | +2.55 ps (+5.2%) at 0.02305 ns, 0.01188 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when !A | cell_rise | 0.01188 | 74.37 | 71.63 | +3.8% | +2.0% (56 points) | +2.92 ps (+3.2%) at 0.2823 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when A | cell_fall | 0.01188 | 29.67 | 23.79 | +24.7% | -10.3% (56 points) | -28.6 ps (-34.7%) at 1.5 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when !A | cell_fall | 0.01188 | 160.2 | 147.5 | +8.6% | +10.3% (56 points) | +76.8 ps (+14.3%) at 1.5 ns, 0.04153 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when !A | fall_transition | 0.01188 | 43.84 | 43.34 | +1.2% | -0.1% (56 points) | -1.11 ps (-0.3%) at 1.5 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when A | cell_rise | 0.01188 | 154.5 | 137.2 | +12.6% | +13.2% (56 points) | +125 ps (+10.9%) at 1.5 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when A | rise_transition | 0.01188 | 114.4 | 105.2 | +8.7% | +5.7% (56 points) | +106 ps (+11.2%) at 0.1225 ns, 0.09051 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | cell_rise | 0.004761 | 165.9 | 147.7 | +12.3% | +13.1% (63 points) | +133 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | cell_fall | 0.004761 | 84.54 | 82.71 | +2.2% | +2.8% (63 points) | +18.6 ps (+3.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | rise_transition | 0.004761 | 196.4 | 174.8 | +12.4% | +9.3% (63 points) | +116 ps (+11.4%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | fall_transition | 0.004761 | 58.09 | 59.67 | -2.6% | -0.4% (63 points) | -6.58 ps (-1.8%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | cell_rise | 0.004761 | 200.4 | 177.5 | +12.9% | +13.0% (63 points) | +137 ps (+11.1%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | cell_fall | 0.004761 | 74.95 | 73.08 | +2.6% | +1.3% (63 points) | +17.7 ps (+3.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | rise_transition | 0.004761 | 184.4 | 165.2 | +11.6% | +10.4% (63 points) | +113 ps (+11.2%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | fall_transition | 0.004761 | 66.11 | 67.95 | -2.7% | -0.1% (63 points) | -7.03 ps (-1.8%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | cell_rise | 0.004761 | 169.7 | 151.1 | +12.3% | +13.0% (63 points) | +133 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | cell_fall | 0.004761 | 87.68 | 86.25 | +1.7% | +2.3% (63 points) | +18.1 ps (+2.9%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | rise_transition | 0.004761 | 215.6 | 194.4 | +10.9% | +8.1% (63 points) | +117 ps (+11.3%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | fall_transition | 0.004761 | 60.03 | 61.75 | -2.8% | -0.6% (63 points) | -6.63 ps (-1.8%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | cell_rise | 0.004761 | 204.7 | 180.6 | +13.3% | +13.3% (63 points) | +138 ps (+11.2%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | cell_fall | 0.004761 | 75.64 | 73.73 | +2.6% | +1.4% (63 points) | +17.8 ps (+3.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | rise_transition | 0.004761 | 184.2 | 164.3 | +12.1% | +10.6% (63 points) | +114 ps (+11.3%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | fall_transition | 0.004761 | 66.11 | 67.61 | -2.2% | +0.2% (63 points) | -6.67 ps (-1.7%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | cell_rise | 0.004761 | 223.1 | 196.5 | +13.5% | +12.9% (63 points) | +130 ps (+10.7%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | cell_fall | 0.004761 | 86.02 | 84.52 | +1.8% | +2.2% (63 points) | +12.9 ps (+2.3%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | rise_transition | 0.004761 | 183.6 | 164.5 | +11.6% | +11.0% (63 points) | +113 ps (+11.2%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | fall_transition | 0.004761 | 58.7 | 59.57 | -1.5% | -0.6% (63 points) | -4.74 ps (-1.2%) at 1 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | cell_rise | 0.004761 | 238.7 | 210.4 | +13.4% | +12.8% (63 points) | +116 ps (+13.2%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | cell_fall | 0.004761 | 163.3 | 151.2 | +8.0% | +9.5% (63 points) | +69.2 ps (+15.1%) at 1.5 ns, 0.01009 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | rise_transition | 0.004761 | 184.2 | 164.4 | +12.1% | +12.0% (63 points) | +114 ps (+11.3%) at 0.1225 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | fall_transition | 0.004761 | 57.14 | 56.38 | +1.4% | +0.3% (63 points) | +0.773 ps (+2.0%) at 0.02305 ns, 0.002246 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | cell_rise | 0.006908 | 219.9 | 187.4 | +17.3% | +16.6% (56 points) | +138 ps (+13.3%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | cell_fall | 0.006908 | 54.28 | 51.89 | +4.6% | +4.0% (56 points) | +14.4 ps (+4.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | rise_transition | 0.006908 | 151.8 | 132.2 | +14.8% | +13.0% (56 points) | +108 ps (+13.1%) at 0.2823 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | fall_transition | 0.006908 | 35.72 | 34.95 | +2.2% | +1.0% (56 points) | +6.23 ps (+2.0%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | cell_rise | 0.006908 | 200.4 | 170.9 | +17.3% | +16.1% (56 points) | +127 ps (+11.9%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | cell_fall | 0.006908 | 52.43 | 49.68 | +5.5% | +4.6% (56 points) | +14.5 ps (+4.3%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | rise_transition | 0.006908 | 151.8 | 132.3 | +14.7% | +11.8% (56 points) | +108 ps (+13.1%) at 0.2823 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | fall_transition | 0.006908 | 32.38 | 31.8 | +1.8% | +0.6% (56 points) | +6.3 ps (+2.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | cell_rise | 0.006908 | 209 | 185.1 | +12.9% | +12.4% (56 points) | +114 ps (+13.5%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | cell_fall | 0.006908 | 204.6 | 181 | +13.0% | +13.0% (56 points) | +91 ps (+13.7%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | rise_transition | 0.006908 | 150.4 | 130.7 | +15.1% | +14.0% (56 points) | +108 ps (+13.1%) at 0.2823 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | fall_transition | 0.006908 | 42.86 | 39.7 | +8.0% | +2.6% (56 points) | +3.75 ps (+5.2%) at 0.1225 ns, 0.03978 pF | 0.01 ns at every load |

Delays and slews are in ps. A slew is the 20 to 80% time of the output.

### Receiver capacitance

The rows read as those of delay and slew, with the largest difference in fF.

| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest | Left out (hdll index) |
|---|---|---|---|---|---|---|---|---|---|
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.553 | 2.292 | +11.4% | +11.1% (80 points) | +0.271 fF (+10.9%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.205 | 2.061 | +7.0% | +6.4% (80 points) | +0.144 fF (+7.0%) at 0.1225 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.222 | 2.051 | +8.3% | +7.6% (80 points) | +0.271 fF (+9.0%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.478 | 2.286 | +8.4% | +8.4% (80 points) | +0.216 fF (+9.2%) at 0.45 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.549 | 2.289 | +11.4% | +11.0% (80 points) | +0.273 fF (+10.9%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.205 | 2.06 | +7.0% | +6.4% (80 points) | +0.144 fF (+7.0%) at 0.1225 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.235 | 2.063 | +8.3% | +7.8% (80 points) | +0.267 fF (+8.9%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&!B1&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.48 | 2.29 | +8.3% | +8.3% (80 points) | +0.221 fF (+9.0%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.549 | 2.289 | +11.4% | +11.0% (80 points) | +0.273 fF (+10.9%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.204 | 2.06 | +7.0% | +6.4% (80 points) | +0.144 fF (+7.0%) at 0.1225 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.235 | 2.063 | +8.3% | +7.8% (80 points) | +0.272 fF (+9.1%) at 1.5 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A1 to Y when A2&B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.481 | 2.291 | +8.3% | +8.4% (80 points) | +0.223 fF (+9.0%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.553 | 2.309 | +10.6% | +9.8% (80 points) | +0.246 fF (+10.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.133 | 2.015 | +5.8% | +5.8% (80 points) | +0.125 fF (+6.2%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.505 | 2.349 | +6.6% | +7.2% (80 points) | +0.226 fF (+8.3%) at 1 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.398 | 2.218 | +8.1% | +8.1% (80 points) | +0.193 fF (+8.4%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.55 | 2.306 | +10.5% | +9.8% (80 points) | +0.246 fF (+9.5%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.133 | 2.015 | +5.8% | +5.8% (80 points) | +0.125 fF (+6.2%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.514 | 2.357 | +6.7% | +7.4% (80 points) | +0.232 fF (+8.5%) at 1 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&!B1&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.399 | 2.222 | +8.0% | +7.9% (80 points) | +0.201 fF (+8.5%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.55 | 2.306 | +10.5% | +9.8% (80 points) | +0.246 fF (+9.5%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.134 | 2.016 | +5.8% | +5.8% (80 points) | +0.124 fF (+6.1%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.514 | 2.357 | +6.7% | +7.2% (80 points) | +0.223 fF (+8.3%) at 1 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | A2 to Y when A1&B1&!B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.401 | 2.223 | +8.0% | +8.0% (80 points) | +0.203 fF (+8.4%) at 1.5 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.534 | 2.303 | +10.0% | +10.1% (80 points) | +0.256 fF (+10.2%) at 1 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.185 | 2.06 | +6.1% | +5.5% (80 points) | +0.125 fF (+6.1%) at 0.1225 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.305 | 2.149 | +7.3% | +6.0% (80 points) | +0.208 fF (+7.0%) at 0.45 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&!A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.342 | 2.176 | +7.7% | +6.9% (80 points) | +0.18 fF (+7.9%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.524 | 2.293 | +10.1% | +10.0% (80 points) | +0.256 fF (+10.2%) at 1 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.174 | 2.05 | +6.1% | +5.6% (80 points) | +0.124 fF (+6.1%) at 0.1225 ns, 0.002709 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.334 | 2.172 | +7.5% | +6.1% (80 points) | +0.214 fF (+7.2%) at 0.45 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when !A1&A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.274 | 2.108 | +7.9% | +7.2% (80 points) | +0.175 fF (+8.0%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance1_rise | 0.002709 | 2.524 | 2.293 | +10.1% | +10.0% (80 points) | +0.256 fF (+10.2%) at 1 ns, 0.0009829 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance1_fall | 0.002709 | 2.174 | 2.05 | +6.0% | +5.6% (80 points) | +0.124 fF (+6.0%) at 0.45 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance2_rise | 0.002709 | 2.334 | 2.172 | +7.5% | +5.9% (80 points) | +0.203 fF (+9.8%) at 0.02305 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B1 to Y when A1&!A2&B2&!C1 | receiver_capacitance2_fall | 0.002709 | 2.277 | 2.11 | +7.9% | +7.3% (80 points) | +0.177 fF (+8.1%) at 0.45 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.588 | 2.346 | +10.3% | +10.0% (80 points) | +0.267 fF (+10.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 2.153 | 2.03 | +6.1% | +6.0% (80 points) | +0.129 fF (+6.3%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.619 | 2.44 | +7.3% | +7.6% (80 points) | +0.248 fF (+8.9%) at 1 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&!A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 2.316 | 2.142 | +8.1% | +7.5% (80 points) | +0.193 fF (+8.5%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.579 | 2.338 | +10.3% | +10.0% (80 points) | +0.266 fF (+10.0%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 2.143 | 2.02 | +6.1% | +6.0% (80 points) | +0.128 fF (+6.3%) at 0.2823 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.648 | 2.463 | +7.5% | +7.7% (80 points) | +0.252 fF (+8.9%) at 0.45 ns, 0.000701 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when !A1&A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 2.247 | 2.073 | +8.4% | +7.7% (80 points) | +0.189 fF (+8.7%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance1_rise | 0.002709 | 2.579 | 2.338 | +10.3% | +10.0% (80 points) | +0.266 fF (+10.0%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance1_fall | 0.002709 | 2.143 | 2.021 | +6.1% | +6.0% (80 points) | +0.129 fF (+6.3%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance2_rise | 0.002709 | 2.648 | 2.463 | +7.5% | +7.6% (80 points) | +0.242 fF (+8.8%) at 1 ns, 0.007466 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | B2 to Y when A1&!A2&B1&!C1 | receiver_capacitance2_fall | 0.002709 | 2.249 | 2.075 | +8.4% | +7.8% (80 points) | +0.189 fF (+8.7%) at 0.6507 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.486 | 2.271 | +9.5% | +9.6% (80 points) | +0.249 fF (+10.0%) at 0.6507 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.103 | 2.004 | +4.9% | +4.9% (80 points) | +0.106 fF (+5.3%) at 0.1225 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.623 | 2.475 | +6.0% | +5.3% (80 points) | +0.187 fF (+8.2%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.2 | 2.048 | +7.4% | +6.0% (80 points) | +0.172 fF (+8.6%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.471 | 2.259 | +9.4% | +9.5% (80 points) | +0.25 fF (+9.7%) at 1 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 2.093 | 1.995 | +5.0% | +5.0% (80 points) | +0.106 fF (+5.3%) at 0.1225 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.654 | 2.497 | +6.3% | +5.5% (80 points) | +0.192 fF (+8.4%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 2.14 | 1.985 | +7.8% | +6.6% (80 points) | +0.171 fF (+8.8%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.471 | 2.259 | +9.4% | +9.5% (80 points) | +0.251 fF (+10.2%) at 0.45 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.095 | 1.996 | +5.0% | +5.0% (80 points) | +0.106 fF (+5.2%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.653 | 2.494 | +6.4% | +5.3% (80 points) | +0.194 fF (+7.2%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&!A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.134 | 1.975 | +8.0% | +6.8% (80 points) | +0.172 fF (+8.8%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.471 | 2.259 | +9.4% | +9.5% (80 points) | +0.25 fF (+10.0%) at 0.6507 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.1 | 2.001 | +4.9% | +4.9% (80 points) | +0.106 fF (+5.3%) at 0.1225 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.639 | 2.488 | +6.1% | +5.4% (80 points) | +0.186 fF (+8.2%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.183 | 2.025 | +7.8% | +6.7% (80 points) | +0.175 fF (+8.9%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.456 | 2.248 | +9.3% | +9.5% (80 points) | +0.251 fF (+9.7%) at 1 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 2.09 | 1.992 | +5.0% | +5.0% (80 points) | +0.107 fF (+5.3%) at 1 ns, 0.01468 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.665 | 2.507 | +6.3% | +5.6% (80 points) | +0.191 fF (+8.4%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 2.125 | 1.968 | +8.0% | +7.0% (80 points) | +0.174 fF (+9.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.457 | 2.248 | +9.3% | +9.5% (80 points) | +0.251 fF (+9.7%) at 1 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.092 | 1.993 | +5.0% | +5.0% (80 points) | +0.107 fF (+5.3%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.666 | 2.505 | +6.4% | +5.4% (80 points) | +0.196 fF (+7.3%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when !A1&A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.12 | 1.959 | +8.2% | +7.2% (80 points) | +0.174 fF (+9.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.471 | 2.259 | +9.4% | +9.5% (80 points) | +0.25 fF (+10.0%) at 0.6507 ns, 0.001932 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.102 | 2.002 | +5.0% | +5.0% (80 points) | +0.105 fF (+5.2%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.639 | 2.485 | +6.2% | +5.2% (80 points) | +0.185 fF (+8.2%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.175 | 2.014 | +8.0% | +6.9% (80 points) | +0.176 fF (+8.9%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance1_rise | 0.002709 | 2.457 | 2.248 | +9.3% | +9.5% (80 points) | +0.251 fF (+9.7%) at 1 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance1_fall | 0.002709 | 2.092 | 1.993 | +5.0% | +5.0% (80 points) | +0.107 fF (+5.3%) at 1 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance2_rise | 0.002709 | 2.666 | 2.505 | +6.4% | +5.3% (80 points) | +0.195 fF (+7.2%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&!B1&B2 | receiver_capacitance2_fall | 0.002709 | 2.119 | 1.958 | +8.2% | +7.1% (80 points) | +0.174 fF (+9.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance1_rise | 0.002709 | 2.457 | 2.248 | +9.3% | +9.5% (80 points) | +0.251 fF (+9.7%) at 1 ns, 0.001378 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance1_fall | 0.002709 | 2.1 | 1.994 | +5.3% | +5.0% (80 points) | +0.107 fF (+5.3%) at 0.45 ns, 0.003798 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance2_rise | 0.002709 | 2.666 | 2.502 | +6.5% | +5.4% (80 points) | +0.209 fF (+7.8%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| a221oi_1 (extracted) | C1 to Y when A1&!A2&B1&!B2 | receiver_capacitance2_fall | 0.002709 | 2.116 | 1.952 | +8.4% | +7.5% (80 points) | +0.174 fF (+9.0%) at 0.1225 ns, 0.02885 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | receiver_capacitance1_rise | 0.07716 | 24.21 | 21.35 | +13.4% | +13.4% (80 points) | +3.64 fF (+14.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | receiver_capacitance1_fall | 0.07716 | 18.03 | 16.62 | +8.5% | +8.4% (80 points) | +1.44 fF (+8.6%) at 1 ns, 0.9586 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | receiver_capacitance2_rise | 0.07716 | 20.55 | 18.62 | +10.4% | +9.9% (80 points) | +3.51 fF (+13.6%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| clkinv_8 (extracted) | A to Y | receiver_capacitance2_fall | 0.07716 | 22.46 | 20.47 | +9.7% | +9.7% (80 points) | +4.06 fF (+12.7%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | receiver_capacitance1_rise | 0.01188 | 1.916 | 1.793 | +6.9% | +6.8% (56 points) | +0.133 fF (+6.7%) at 1.5 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | receiver_capacitance1_fall | 0.01188 | 1.681 | 1.645 | +2.2% | +2.1% (56 points) | +0.0385 fF (+2.3%) at 0.2823 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | receiver_capacitance2_rise | 0.01188 | 1.958 | 1.91 | +2.5% | +2.4% (56 points) | +0.0798 fF (+3.3%) at 0.45 ns, 0.006536 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | A to Z when !TE_B | receiver_capacitance2_fall | 0.01188 | 1.847 | 1.775 | +4.1% | +1.3% (56 points) | -0.141 fF (-5.7%) at 1.5 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when !A | receiver_capacitance1_rise | 0.01188 | 4.872 | 4.346 | +12.1% | +12.0% (56 points) | +0.554 fF (+12.3%) at 0.45 ns, 0.00813 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when !A | receiver_capacitance2_rise | 0.01188 | 4.169 | 3.856 | +8.1% | +6.9% (56 points) | +0.378 fF (+10.3%) at 0.02305 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when A | receiver_capacitance1_rise | 0.01188 | 4.669 | 4.179 | +11.7% | +11.5% (56 points) | +0.515 fF (+12.5%) at 0.02305 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_disable when A | receiver_capacitance2_rise | 0.01188 | 3.978 | 3.733 | +6.6% | +5.8% (56 points) | +0.318 fF (+7.6%) at 0.2823 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when !A | receiver_capacitance1_fall | 0.01188 | 3.517 | 3.268 | +7.6% | +7.6% (56 points) | +0.266 fF (+8.2%) at 0.05313 ns, 0.09051 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when !A | receiver_capacitance2_fall | 0.01188 | 4.834 | 4.422 | +9.3% | +8.4% (56 points) | +0.438 fF (+8.7%) at 0.6507 ns, 0.005859 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when A | receiver_capacitance1_fall | 0.01188 | 3.482 | 3.263 | +6.7% | +6.6% (56 points) | +0.237 fF (+7.3%) at 0.05313 ns, 0.04153 pF | 0.01 ns at every load |
| ebufn_2 (extracted) | TE_B to Z three_state_enable when A | receiver_capacitance2_fall | 0.01188 | 4.639 | 4.303 | +7.8% | +6.8% (56 points) | +0.429 fF (+7.1%) at 1.5 ns, 0.005859 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | receiver_capacitance1_rise | 0.004761 | 2.475 | 2.248 | +10.1% | +10.0% (63 points) | +0.252 fF (+10.3%) at 0.6507 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | receiver_capacitance1_fall | 0.004761 | 2.103 | 2.004 | +5.0% | +5.1% (63 points) | +0.117 fF (+5.8%) at 0.45 ns, 0.02139 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | receiver_capacitance2_rise | 0.004761 | 2.217 | 2.068 | +7.2% | +6.7% (63 points) | +0.232 fF (+8.3%) at 0.45 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when !A1&!S | receiver_capacitance2_fall | 0.004761 | 2.191 | 2.031 | +7.9% | +6.7% (63 points) | +0.175 fF (+9.0%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | receiver_capacitance1_rise | 0.004761 | 2.463 | 2.242 | +9.9% | +10.0% (63 points) | +0.277 fF (+10.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | receiver_capacitance1_fall | 0.004761 | 2.103 | 2.005 | +4.9% | +5.2% (63 points) | +0.114 fF (+5.6%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | receiver_capacitance2_rise | 0.004761 | 2.294 | 2.139 | +7.2% | +6.8% (63 points) | +0.245 fF (+10.0%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A0 to Y when A1&!S | receiver_capacitance2_fall | 0.004761 | 2.178 | 2.015 | +8.1% | +7.3% (63 points) | +0.177 fF (+9.0%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | receiver_capacitance1_rise | 0.004761 | 2.573 | 2.368 | +8.7% | +8.5% (63 points) | +0.227 fF (+8.8%) at 0.6507 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | receiver_capacitance1_fall | 0.004761 | 2.201 | 2.119 | +3.9% | +3.9% (63 points) | +0.0947 fF (+4.4%) at 0.45 ns, 0.02139 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | receiver_capacitance2_rise | 0.004761 | 2.369 | 2.251 | +5.2% | +4.6% (63 points) | +0.204 fF (+6.5%) at 0.45 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when !A0&S | receiver_capacitance2_fall | 0.004761 | 2.28 | 2.149 | +6.1% | +5.0% (63 points) | +0.152 fF (+7.2%) at 0.05313 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | receiver_capacitance1_rise | 0.004761 | 2.561 | 2.362 | +8.4% | +8.6% (63 points) | +0.259 fF (+9.0%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | receiver_capacitance1_fall | 0.004761 | 2.2 | 2.122 | +3.7% | +3.9% (63 points) | +0.0929 fF (+4.3%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | receiver_capacitance2_rise | 0.004761 | 2.452 | 2.32 | +5.7% | +5.3% (63 points) | +0.229 fF (+8.5%) at 0.1225 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | A1 to Y when A0&S | receiver_capacitance2_fall | 0.004761 | 2.269 | 2.133 | +6.4% | +5.8% (63 points) | -0.191 fF (-6.2%) at 1 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | receiver_capacitance1_rise | 0.004761 | 5.068 | 4.619 | +9.7% | +9.3% (63 points) | +0.483 fF (+8.9%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | receiver_capacitance1_fall | 0.004761 | 4.274 | 4.067 | +5.1% | +4.6% (63 points) | +0.208 fF (+5.2%) at 0.02305 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | receiver_capacitance2_rise | 0.004761 | 5.506 | 5.245 | +5.0% | +4.5% (63 points) | +0.337 fF (+7.5%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when !A0&A1 | receiver_capacitance2_fall | 0.004761 | 4.887 | 4.647 | +5.2% | +4.1% (63 points) | +0.393 fF (+6.4%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | receiver_capacitance1_rise | 0.004761 | 5.006 | 4.566 | +9.6% | +9.2% (63 points) | +0.47 fF (+9.1%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | receiver_capacitance1_fall | 0.004761 | 4.277 | 4.069 | +5.1% | +5.1% (63 points) | +0.223 fF (+5.6%) at 0.02305 ns, 0.02139 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | receiver_capacitance2_rise | 0.004761 | 5.373 | 5.084 | +5.7% | +4.8% (63 points) | +0.343 fF (+7.7%) at 0.02305 ns, 0.02139 pF | 0.01 ns at every load |
| mux2i_1 (extracted) | S to Y when A0&!A1 | receiver_capacitance2_fall | 0.004761 | 4.971 | 4.691 | +6.0% | +5.0% (63 points) | +0.442 fF (+7.2%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | receiver_capacitance1_rise | 0.006908 | 9.668 | 8.765 | +10.3% | +9.9% (56 points) | +0.934 fF (+9.6%) at 1.5 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | receiver_capacitance1_fall | 0.006908 | 8.112 | 7.701 | +5.3% | +5.1% (56 points) | +0.435 fF (+5.7%) at 0.1225 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | receiver_capacitance2_rise | 0.006908 | 9.529 | 9.057 | +5.2% | +4.8% (56 points) | +0.761 fF (+7.0%) at 1 ns, 0.03978 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | A to Y when !B&C_N | receiver_capacitance2_fall | 0.006908 | 9.381 | 8.725 | +7.5% | +7.2% (56 points) | +0.757 fF (+8.2%) at 0.6507 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | receiver_capacitance1_rise | 0.006908 | 9.596 | 8.682 | +10.5% | +10.5% (56 points) | +1.02 fF (+10.4%) at 1 ns, 0.0012 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | receiver_capacitance1_fall | 0.006908 | 7.971 | 7.504 | +6.2% | +5.9% (56 points) | +0.476 fF (+6.3%) at 0.1225 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | receiver_capacitance2_rise | 0.006908 | 10.15 | 9.495 | +6.8% | +6.0% (56 points) | +0.896 fF (+8.3%) at 0.45 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | B to Y when !A&C_N | receiver_capacitance2_fall | 0.006908 | 8.374 | 7.759 | +7.9% | +7.7% (56 points) | +0.711 fF (+8.8%) at 0.45 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | receiver_capacitance1_rise | 0.006908 | 2.534 | 2.302 | +10.1% | +9.8% (56 points) | +0.245 fF (+9.8%) at 1 ns, 0.0005 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | receiver_capacitance1_fall | 0.006908 | 2.147 | 2.045 | +5.0% | +5.0% (56 points) | +0.109 fF (+5.3%) at 0.2823 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | receiver_capacitance2_rise | 0.006908 | 2.453 | 2.32 | +5.7% | +4.7% (56 points) | +0.159 fF (+5.0%) at 0.6507 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 (extracted) | C_N to Y when !A&!B | receiver_capacitance2_fall | 0.006908 | 2.404 | 2.251 | +6.8% | +4.2% (56 points) | +0.17 fF (+7.8%) at 0.02305 ns, 0.09545 pF | 0.01 ns at every load |

Receiver capacitances are in fF.

### Limits

max_transition is given as a 20 to 80% time, the written limit times its library's derate.

| Cell | Pin | Limit | hdll | hd | Difference |
|---|---|---|---|---|---|
| a221oi_1 (extracted) | A1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 (extracted) | A2 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 (extracted) | B1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 (extracted) | B2 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 (extracted) | C1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| a221oi_1 (extracted) | Y | max_capacitance (pF) | 0.028849 | 0.054942 | -47.5% |
| a221oi_1 (extracted) | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| clkinv_8 (extracted) | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| clkinv_8 (extracted) | Y | max_capacitance (pF) | 0.95857 | 1.3815 | -30.6% |
| clkinv_8 (extracted) | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 (extracted) | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 (extracted) | TE_B | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| ebufn_2 (extracted) | Z | max_capacitance (pF) | 0.085154 | 0.12544 | -32.1% |
| ebufn_2 (extracted) | Z | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 (extracted) | A0 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 (extracted) | A1 | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 (extracted) | S | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| mux2i_1 (extracted) | Y | max_capacitance (pF) | 0.045329 | 0.068675 | -34.0% |
| mux2i_1 (extracted) | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 (extracted) | A | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 (extracted) | B | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 (extracted) | C_N | max_transition (ns) | 1.125 | 1.5 | -25.0% |
| nor3b_4 (extracted) | Y | max_capacitance (pF) | 0.095454 | 0.14649 | -34.8% |
| nor3b_4 (extracted) | Y | max_transition (ns) | 1.125 | 1.5 | -25.0% |

## Both views

Each row gives the median difference of one twin over every point of its delay tables and of its slew tables that both indexes hold, in each view.

| Twin | Delay, plain | Delay, extracted | Slew, plain | Slew, extracted |
|---|---|---|---|---|
| a221oi_1 | +5.5% (3360 points) | +10.2% (3360 points) | +0.1% (3360 points) | +4.8% (3360 points) |
| clkinv_8 | +4.6% (160 points) | +8.1% (160 points) | -1.4% (160 points) | +1.0% (160 points) |
| ebufn_2 | +7.7% (336 points) | +11.2% (336 points) | -3.6% (224 points) | +1.1% (224 points) |
| mux2i_1 | +5.4% (756 points) | +10.9% (756 points) | +0.8% (756 points) | +1.9% (756 points) |
| nor3b_4 | +5.4% (336 points) | +12.7% (336 points) | +2.1% (336 points) | +6.0% (336 points) |

hdll has no full adder, so fa_2 has no twin and stands in the hd library alone.
