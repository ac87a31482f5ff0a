<!-- Written by `python3 -m emrix report twins` at commit 78f4bd4. Run the command again rather than editing this file. -->
# hdll twins beside their hd cells at tt

This report sets every timing group of the hdll twins at tt beside the same group of its hd cell. The figures come from build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib and build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib, each from a full run, and their run records.

| Run | hdll | hd |
|---|---|---|
| Library | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Commit | 22eedb2 | 22eedb2 |
| ngspice | ngspice-45 | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, ebufn_2 | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Decks (simulated, cached) | 38 (38, 0) | 56 (56, 0) |
| slew_derate_from_library | 0.75 | 1 |

## How the twins are compared

The hdll tables divide the 20 to 80% time by 0.75 and the hd tables by 1, so equal indexes are not equal input edges. At each point of an hdll table, the input's 20 to 80% time is its index times 0.75. The hd table is read at that time over 1 and at the same load, by bilinear interpolation. The twins are compared only over the input times and loads that both grids cover: a point whose time or load lies outside the hd index is left out and never extrapolated, and the last column of each table names the hdll index points left out. Of the 22098 points of the hdll tables, 2418 lie outside the hd index. Output slews are given as 20 to 80% times, the table value times its library's derate. Delays and receiver capacitances are compared as written. The difference is (hdll - hd) / hd, so a positive figure means that the hdll twin is slower or has the larger capacitance.

The reference point of each table is the hdll slew index 0.122474 ns (0.09186 ns from 20 to 80%) and the middle load of its index.

## Delay and slew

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
| clkinv_8 | A to Y | fall_transition | 0.07716 | 74.15 | 73.52 | +0.9% | +1.2% (80 points) | +40.9 ps (+5.0%) at 0.1225 ns, 0.9586 pF | 0.01 ns at every load |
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
| mux2i_1 | A0 to Y when !A1&!S | cell_rise | 0.004761 | 136.8 | 138.4 | -1.1% | -1.2% (63 points) | -20.9 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | cell_fall | 0.004761 | 84.98 | 77.28 | +10.0% | +13.2% (63 points) | +66.8 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | rise_transition | 0.004761 | 153.2 | 153 | +0.1% | +0.6% (63 points) | -45.9 ps (-4.4%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | fall_transition | 0.004761 | 55.42 | 54.15 | +2.3% | +2.7% (63 points) | +22.7 ps (+6.7%) at 0.1225 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | cell_rise | 0.004761 | 154 | 156.7 | -1.7% | -1.7% (63 points) | -22 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | cell_fall | 0.004761 | 74.99 | 68.49 | +9.5% | +11.5% (63 points) | +64.4 ps (+10.8%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | rise_transition | 0.004761 | 136.5 | 140.7 | -3.0% | -2.9% (63 points) | -50.1 ps (-4.9%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | fall_transition | 0.004761 | 57.66 | 57.86 | -0.3% | +1.0% (63 points) | +21.2 ps (+6.2%) at 0.1225 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | cell_rise | 0.004761 | 136.8 | 138.4 | -1.2% | -1.3% (63 points) | -20.9 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | cell_fall | 0.004761 | 85.03 | 77.32 | +10.0% | +13.2% (63 points) | +66.8 ps (+11.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | rise_transition | 0.004761 | 153.2 | 153 | +0.1% | +0.6% (63 points) | -45.9 ps (-4.4%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | fall_transition | 0.004761 | 55.41 | 54.15 | +2.3% | +2.7% (63 points) | +22.7 ps (+6.7%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | cell_rise | 0.004761 | 154 | 156.7 | -1.7% | -1.7% (63 points) | -22 ps (-2.9%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | cell_fall | 0.004761 | 75.05 | 68.54 | +9.5% | +11.5% (63 points) | +64.4 ps (+10.8%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | rise_transition | 0.004761 | 136.6 | 140.8 | -3.0% | -2.9% (63 points) | -50.1 ps (-4.9%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | fall_transition | 0.004761 | 57.72 | 57.89 | -0.3% | +1.0% (63 points) | +21.2 ps (+6.2%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | cell_rise | 0.004761 | 166.2 | 167.8 | -1.0% | -2.5% (63 points) | -40.9 ps (-3.5%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | cell_fall | 0.004761 | 83.5 | 75.5 | +10.6% | +12.7% (63 points) | +62.8 ps (+11.3%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | rise_transition | 0.004761 | 136.4 | 140.5 | -3.0% | -2.8% (63 points) | -41 ps (-4.1%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | fall_transition | 0.004761 | 54.72 | 52.17 | +4.9% | +3.3% (63 points) | +22.7 ps (+6.7%) at 0.05313 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | cell_rise | 0.004761 | 176.6 | 171.7 | +2.8% | +4.5% (63 points) | +46 ps (+37.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | cell_fall | 0.004761 | 132.2 | 123.3 | +7.3% | +5.9% (63 points) | +24.9 ps (+5.9%) at 0.45 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | rise_transition | 0.004761 | 136.6 | 140.6 | -2.8% | -2.8% (63 points) | -35.7 ps (-3.6%) at 0.02305 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | fall_transition | 0.004761 | 53.48 | 49.32 | +8.4% | +7.1% (63 points) | +22.8 ps (+6.7%) at 1 ns, 0.04533 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | cell_rise | 0.006908 | 156.7 | 152.1 | +3.0% | -0.0% (56 points) | -24 ps (-2.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | cell_fall | 0.006908 | 52.94 | 46.09 | +14.9% | +17.7% (56 points) | +58.1 ps (+17.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | rise_transition | 0.006908 | 103.6 | 102.6 | +1.0% | -0.0% (56 points) | -19.8 ps (-2.5%) at 1 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | fall_transition | 0.006908 | 32.53 | 30.71 | +5.9% | +4.2% (56 points) | +10.1 ps (+3.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | cell_rise | 0.006908 | 142.8 | 139.8 | +2.2% | -1.1% (56 points) | -27 ps (-9.2%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | cell_fall | 0.006908 | 50.01 | 43.48 | +15.0% | +18.1% (56 points) | +57.1 ps (+17.4%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | rise_transition | 0.006908 | 103.8 | 103.1 | +0.7% | +1.2% (56 points) | -23.1 ps (-2.8%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | fall_transition | 0.006908 | 29.09 | 27.89 | +4.3% | +3.1% (56 points) | +9.37 ps (+3.1%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | cell_rise | 0.006908 | 153.4 | 146.2 | +4.9% | +7.2% (56 points) | +51.3 ps (+22.0%) at 1.5 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | cell_fall | 0.006908 | 154.5 | 146.8 | +5.2% | +5.0% (56 points) | +22.1 ps (+3.7%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | rise_transition | 0.006908 | 102 | 101.1 | +0.8% | +0.7% (56 points) | -15.4 ps (-1.9%) at 0.6507 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | fall_transition | 0.006908 | 29.39 | 28.71 | +2.4% | +0.2% (56 points) | +6.03 ps (+5.2%) at 0.1225 ns, 0.09545 pF | 0.01 ns at every load |

Delays and slews are in ps. A slew is the 20 to 80% time of the output.

## Receiver capacitance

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
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance2_rise | 0.004761 | 1.955 | 1.726 | +13.3% | +10.3% (63 points) | +0.272 fF (+15.2%) at 0.02305 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when !A1&!S | receiver_capacitance2_fall | 0.004761 | 1.792 | 1.666 | +7.6% | +7.6% (63 points) | +0.299 fF (+11.1%) at 1.5 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance1_rise | 0.004761 | 2.111 | 1.909 | +10.6% | +10.4% (63 points) | +0.23 fF (+11.9%) at 0.2823 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance1_fall | 0.004761 | 1.799 | 1.656 | +8.6% | +8.8% (63 points) | +0.159 fF (+9.5%) at 0.45 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance2_rise | 0.004761 | 2.023 | 1.794 | +12.8% | +11.4% (63 points) | +0.295 fF (+13.4%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A0 to Y when A1&!S | receiver_capacitance2_fall | 0.004761 | 1.783 | 1.653 | +7.8% | +7.8% (63 points) | +0.386 fF (+15.1%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance1_rise | 0.004761 | 2.114 | 1.911 | +10.7% | +10.8% (63 points) | +0.23 fF (+10.9%) at 1.5 ns, 0.004761 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance1_fall | 0.004761 | 1.801 | 1.654 | +8.9% | +8.9% (63 points) | +0.158 fF (+9.3%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance2_rise | 0.004761 | 1.954 | 1.725 | +13.3% | +10.2% (63 points) | +0.274 fF (+15.3%) at 0.02305 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when !A0&S | receiver_capacitance2_fall | 0.004761 | 1.792 | 1.666 | +7.6% | +7.6% (63 points) | +0.299 fF (+11.1%) at 1.5 ns, 0.00106 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance1_rise | 0.004761 | 2.108 | 1.909 | +10.4% | +10.5% (63 points) | +0.23 fF (+10.9%) at 1 ns, 0.004761 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance1_fall | 0.004761 | 1.799 | 1.656 | +8.6% | +8.9% (63 points) | +0.157 fF (+9.2%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance2_rise | 0.004761 | 2.023 | 1.791 | +12.9% | +11.6% (63 points) | +0.295 fF (+13.5%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | A1 to Y when A0&S | receiver_capacitance2_fall | 0.004761 | 1.784 | 1.654 | +7.9% | +7.8% (63 points) | +0.386 fF (+15.1%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance1_rise | 0.004761 | 4.338 | 3.964 | +9.4% | +9.0% (63 points) | +0.409 fF (+9.4%) at 0.6507 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance1_fall | 0.004761 | 3.653 | 3.347 | +9.1% | +9.5% (63 points) | +0.344 fF (+10.0%) at 1.5 ns, 0.04533 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance2_rise | 0.004761 | 4.793 | 4.358 | +10.0% | +11.2% (63 points) | +0.553 fF (+12.9%) at 1.5 ns, 0.01009 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when !A0&A1 | receiver_capacitance2_fall | 0.004761 | 4.302 | 3.959 | +8.7% | +8.8% (63 points) | +0.578 fF (+11.0%) at 1.5 ns, 0.002246 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance1_rise | 0.004761 | 4.251 | 3.845 | +10.6% | +9.6% (63 points) | +0.411 fF (+11.2%) at 0.05313 ns, 0.01009 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance1_fall | 0.004761 | 3.654 | 3.331 | +9.7% | +9.9% (63 points) | +0.376 fF (+11.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance2_rise | 0.004761 | 4.551 | 4.184 | +8.8% | +11.1% (63 points) | +0.511 fF (+13.1%) at 1.5 ns, 0.0005 pF | 0.01 ns at every load |
| mux2i_1 | S to Y when A0&!A1 | receiver_capacitance2_fall | 0.004761 | 4.348 | 3.946 | +10.2% | +10.0% (63 points) | +0.54 fF (+11.4%) at 0.6507 ns, 0.004761 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance1_rise | 0.006908 | 8.576 | 7.738 | +10.8% | +10.3% (56 points) | +0.9 fF (+11.5%) at 0.2823 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance1_fall | 0.006908 | 7.264 | 6.649 | +9.2% | +9.5% (56 points) | +0.716 fF (+10.4%) at 1.5 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance2_rise | 0.006908 | 8.682 | 8.014 | +8.3% | +10.9% (56 points) | +1.24 fF (+13.3%) at 0.2823 ns, 0.002879 pF | 0.01 ns at every load |
| nor3b_4 | A to Y when !B&C_N | receiver_capacitance2_fall | 0.006908 | 8.526 | 7.732 | +10.3% | +9.9% (56 points) | +1.16 fF (+11.2%) at 1.5 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance1_rise | 0.006908 | 8.585 | 7.804 | +10.0% | +9.8% (56 points) | +0.891 fF (+11.5%) at 0.05313 ns, 0.09545 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance1_fall | 0.006908 | 7.105 | 6.537 | +8.7% | +9.0% (56 points) | +0.675 fF (+9.9%) at 1.5 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance2_rise | 0.006908 | 9.388 | 8.625 | +8.9% | +11.4% (56 points) | +1.36 fF (+14.5%) at 0.2823 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 | B to Y when !A&C_N | receiver_capacitance2_fall | 0.006908 | 7.503 | 6.913 | +8.5% | +8.0% (56 points) | +1.26 fF (+12.7%) at 1.5 ns, 0.006908 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance1_rise | 0.006908 | 2.158 | 1.951 | +10.6% | +10.3% (56 points) | +0.221 fF (+10.5%) at 1 ns, 0.0012 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance1_fall | 0.006908 | 1.847 | 1.688 | +9.4% | +9.4% (56 points) | +0.163 fF (+9.6%) at 0.45 ns, 0.03978 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance2_rise | 0.006908 | 2.134 | 1.926 | +10.8% | +9.8% (56 points) | +0.242 fF (+9.8%) at 0.6507 ns, 0.01658 pF | 0.01 ns at every load |
| nor3b_4 | C_N to Y when !A&!B | receiver_capacitance2_fall | 0.006908 | 2.037 | 1.885 | +8.1% | +7.8% (56 points) | +0.223 fF (+8.9%) at 1.5 ns, 0.09545 pF | 0.01 ns at every load |

Receiver capacitances are in fF.

## Limits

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

hdll has no full adder, so fa_2 has no twin and stands in the hd library alone.
