<!-- Written by `python3 -m emrix report enable --jobs 3` at commit 760acdd. Run the command again rather than editing this file. -->
# Enable study of the three-state cells

EMRIX times each three_state_enable group from the DC state of the disabled cell. The enable deck starts the output at the rail opposite its driven level with `.ic` and then ramps the enable pin. This study times every enable group a second time after a driven preparation, which is the way signoff's arcs check prepares the output. The cell drives the output from its operating point, the enable pin disables it with an edge from 1 to 1.1 ns, and from 1.6 ns a conductance of 2 mS pulls the output to the opposite rail. The pull is released at 3.14 ns, and the enabling edge starts 1.5 ns later, at 4.64 ns. The deck checks that the output stood within 1% of VDD of its driven level when the disabling edge started and when the pull started, and within 1% of the opposite rail at the release. Both decks share the time step, the truncation control, the settle test, the thresholds and the measures.

Each corner's points are every slew of its grid at the smallest and the middle deck load. The load is the deck's capacitor, and the written index is that load plus the output's own capacitance C_Z of the written library, where the written table is read. A difference is the driven value less the DC value, in ps and in percent of the DC value or 40 ps, whichever is larger. A point is slower under the driven preparation when the driven value exceeds the DC value by more than 5% of the DC value or 2 ps, whichever is larger, which is a difference past 5%. The last column of each point table compares the DC preparation with the written table in the same way.

## Largest differences

The largest difference in size is given in ps and in percent, each at its own point. The greatest excess is the largest amount by which the driven value exceeds the DC value, and it is negative where the driven preparation is faster at every point.

Over all corners, the driven preparation gives the smaller delay at 512 of 512 points and the smaller slew at 48. It is slower past the bound in delay at 0 points and in slew at 110 points.

| Library | Corner | Quantity | Points | Largest (ps) | At | Largest (%) | At | Greatest excess (ps) | At |
|---|---|---|---:|---:|---|---:|---|---:|---|
| sky130_fd_sc_hd | tt | delay | 36 | -13.36 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -5.86 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -1.06 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 7.92 fF |
| sky130_fd_sc_hd | tt | slew | 36 | +13.73 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +8.21 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +13.73 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sky130_fd_sc_hd | ss | delay | 44 | -63.93 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | -15.61 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | -2.21 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 11.49 fF |
| sky130_fd_sc_hd | ss | slew | 44 | +76.72 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +14.77 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +76.72 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF |
| sky130_fd_sc_hd | ff | delay | 40 | -7.79 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -5.58 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -0.71 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 9.277 fF |
| sky130_fd_sc_hd | ff | slew | 40 | +8.63 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +5.09 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +8.63 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sky130_fd_sc_hd | tt_extracted | delay | 36 | -27.26 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -8.75 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -2.68 | ebufn_2__TE_B_Z_enable_A0 at 0.01 ns, 7.92 fF |
| sky130_fd_sc_hd | tt_extracted | slew | 36 | +22.73 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +13.49 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +22.73 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sky130_fd_sc_hd | ss_extracted | delay | 44 | -116.21 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | -17.15 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | -5.71 | ebufn_2__TE_B_Z_enable_A0 at 0.01 ns, 11.49 fF |
| sky130_fd_sc_hd | ss_extracted | slew | 44 | +121.85 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +24.98 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +121.85 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF |
| sky130_fd_sc_hd | ff_extracted | delay | 40 | -15.65 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -7.53 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -1.18 | ebufn_2__TE_B_Z_enable_A0 at 0.01 ns, 0.5 fF |
| sky130_fd_sc_hd | ff_extracted | slew | 40 | +14.52 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +8.39 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +14.52 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sky130_fd_sc_hdll | tt | delay | 36 | -13.76 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -7.03 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -1.27 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 6.525 fF |
| sky130_fd_sc_hdll | tt | slew | 36 | +16.34 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +9.30 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +16.34 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sky130_fd_sc_hdll | ss | delay | 40 | -47.29 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | -7.83 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 0.5 fF | -4.32 | ebufn_2__TE_B_Z_enable_A0 at 0.0281727 ns, 0.5 fF |
| sky130_fd_sc_hdll | ss | slew | 40 | +51.34 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +15.94 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF | +51.34 | ebufn_2__TE_B_Z_enable_A1 at 5 ns, 0.5 fF |
| sky130_fd_sc_hdll | ff | delay | 40 | -10.70 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -26.75 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | -0.72 | ebufn_2__TE_B_Z_enable_A1 at 0.01 ns, 7.796 fF |
| sky130_fd_sc_hdll | ff | slew | 40 | +16.61 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +7.31 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF | +16.61 | ebufn_2__TE_B_Z_enable_A1 at 1.5 ns, 0.5 fF |
| sg13g2_stdcell | typ | delay | 52 | -28.38 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | -49.73 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 1.574 ns, 1 fF | -1.19 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 0.0186 ns, 30 fF |
| sg13g2_stdcell | typ | slew | 52 | +30.68 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +11.49 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +30.68 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF |
| sg13g2_stdcell | slow | delay | 52 | -32.74 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | -81.84 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | -1.73 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 0.0186 ns, 30 fF |
| sg13g2_stdcell | slow | slew | 52 | +34.35 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +11.42 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +34.35 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF |
| sg13g2_stdcell | fast | delay | 52 | -19.91 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | -18.97 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 0.6408 ns, 1 fF | -0.69 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 0.0186 ns, 23.8 fF |
| sg13g2_stdcell | fast | slew | 52 | +23.92 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +9.34 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF | +23.92 | sg13g2_ebufn_2__TE_B_Z_enable_A1 at 2.5074 ns, 1 fF |

## Points slower under the driven preparation

sky130_fd_sc_hd tt has 5 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.282311 | 0.5 | 48.24 | 51.22 | +2.99 | +6.19 | 2.41 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 65.79 | 70.35 | +4.56 | +6.93 | 3.29 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.650743 | 0.5 | 86.27 | 92.53 | +6.25 | +7.25 | 4.31 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 120.38 | 129.71 | +9.33 | +7.75 | 6.02 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 167.19 | 180.92 | +13.73 | +8.21 | 8.36 |

sky130_fd_sc_hd ss has 12 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | slew | 1.77477 | 0.5 | 42.45 | 44.92 | +2.47 | +5.82 | 2.12 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 2.98 | 0.5 | 55.82 | 59.20 | +3.37 | +6.04 | 2.79 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 3.86 | 0.5 | 64.29 | 68.39 | +4.09 | +6.37 | 3.21 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 5 | 0.5 | 73.97 | 78.90 | +4.93 | +6.66 | 3.70 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.223607 | 0.5 | 47.78 | 50.80 | +3.02 | +6.32 | 2.39 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 69.14 | 75.42 | +6.28 | +9.08 | 3.46 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.629961 | 0.5 | 87.13 | 96.03 | +8.90 | +10.22 | 4.36 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 124.40 | 138.42 | +14.01 | +11.26 | 6.22 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.77477 | 0.5 | 201.38 | 226.65 | +25.27 | +12.55 | 10.07 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 2.98 | 0.5 | 319.83 | 363.67 | +43.84 | +13.71 | 15.99 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 3.86 | 0.5 | 406.45 | 464.42 | +57.97 | +14.26 | 20.32 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 5 | 0.5 | 519.33 | 596.05 | +76.72 | +14.77 | 25.97 |

sky130_fd_sc_hd ff has one such value.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 169.72 | 178.35 | +8.63 | +5.09 | 8.49 |

sky130_fd_sc_hd tt_extracted has 7 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | slew | 1 | 0.5 | 36.66 | 39.06 | +2.40 | +6.01 | 2.00 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 1.5 | 0.5 | 44.34 | 47.28 | +2.94 | +6.63 | 2.22 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.282311 | 0.5 | 55.45 | 59.90 | +4.44 | +8.01 | 2.77 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 71.71 | 78.96 | +7.24 | +10.10 | 3.59 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.650743 | 0.5 | 91.17 | 101.61 | +10.44 | +11.45 | 4.56 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 123.89 | 139.40 | +15.51 | +12.52 | 6.19 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 168.48 | 191.21 | +22.73 | +13.49 | 8.42 |

sky130_fd_sc_hd ss_extracted has 17 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | slew | 0.629961 | 0.5 | 35.97 | 38.38 | +2.40 | +6.01 | 2.00 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 1 | 0.5 | 42.80 | 46.23 | +3.43 | +8.02 | 2.14 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 1.77477 | 0.5 | 56.11 | 61.29 | +5.18 | +9.23 | 2.81 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 2.98 | 0.5 | 74.06 | 81.45 | +7.38 | +9.97 | 3.70 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 3.86 | 0.5 | 85.52 | 94.28 | +8.76 | +10.24 | 4.28 |
| ebufn_2__TE_B_Z_enable_A0 | slew | 5 | 0.5 | 98.87 | 109.30 | +10.43 | +10.55 | 4.94 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.223607 | 0.5 | 60.85 | 64.86 | +4.01 | +6.59 | 3.04 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 79.95 | 88.74 | +8.79 | +10.99 | 4.00 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.629961 | 0.5 | 95.66 | 108.86 | +13.19 | +13.79 | 4.78 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 129.48 | 151.41 | +21.94 | +16.94 | 6.47 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.77477 | 0.5 | 200.87 | 240.83 | +39.97 | +19.90 | 10.04 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 2.98 | 0.5 | 309.38 | 378.37 | +68.99 | +22.30 | 15.47 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 2.98 | 11.49 | 550.39 | 579.81 | +29.42 | +5.35 | 27.52 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 3.86 | 0.5 | 387.42 | 478.72 | +91.30 | +23.57 | 19.37 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 3.86 | 11.49 | 656.56 | 693.67 | +37.11 | +5.65 | 32.83 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 5 | 0.5 | 487.71 | 609.56 | +121.85 | +24.98 | 24.39 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 5 | 11.49 | 790.42 | 837.07 | +46.65 | +5.90 | 39.52 |

sky130_fd_sc_hd ff_extracted has 6 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.282311 | 0.5 | 55.00 | 58.53 | +3.54 | +6.43 | 2.75 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 73.40 | 78.67 | +5.26 | +7.17 | 3.67 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.650743 | 0.5 | 94.17 | 101.26 | +7.08 | +7.52 | 4.71 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 128.03 | 138.12 | +10.09 | +7.88 | 6.40 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.22 | 0.5 | 148.39 | 160.12 | +11.73 | +7.90 | 7.42 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 172.95 | 187.47 | +14.52 | +8.39 | 8.65 |

sky130_fd_sc_hdll tt has 5 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.282311 | 0.5 | 54.62 | 57.99 | +3.37 | +6.17 | 2.73 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 71.53 | 76.92 | +5.39 | +7.53 | 3.58 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.650743 | 0.5 | 92.19 | 99.85 | +7.66 | +8.31 | 4.61 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 127.34 | 138.75 | +11.42 | +8.97 | 6.37 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 175.74 | 192.08 | +16.34 | +9.30 | 8.79 |

sky130_fd_sc_hdll ss has 7 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | slew | 5 | 0.5 | 65.22 | 69.01 | +3.80 | +5.82 | 3.26 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 79.38 | 83.58 | +4.21 | +5.30 | 3.97 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.629961 | 0.5 | 89.02 | 94.33 | +5.31 | +5.96 | 4.45 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 106.72 | 115.46 | +8.74 | +8.19 | 5.34 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.77477 | 0.5 | 146.30 | 163.33 | +17.03 | +11.64 | 7.31 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 2.98 | 0.5 | 211.80 | 241.50 | +29.70 | +14.02 | 10.59 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 5 | 0.5 | 322.12 | 373.46 | +51.34 | +15.94 | 16.11 |

sky130_fd_sc_hdll ff has 6 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.282311 | 0.5 | 64.28 | 67.85 | +3.57 | +5.55 | 3.21 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.45 | 0.5 | 88.49 | 93.75 | +5.27 | +5.95 | 4.42 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 0.650743 | 0.5 | 116.28 | 123.70 | +7.42 | +6.38 | 5.81 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1 | 0.5 | 162.93 | 174.53 | +11.61 | +7.12 | 8.15 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.22 | 0.5 | 191.48 | 205.31 | +13.83 | +7.22 | 9.57 |
| ebufn_2__TE_B_Z_enable_A1 | slew | 1.5 | 0.5 | 227.17 | 243.78 | +16.61 | +7.31 | 11.36 |

sg13g2_stdcell typ has 15 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.263 | 1 | 32.04 | 34.23 | +2.19 | +5.46 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.574 | 1 | 35.63 | 38.24 | +2.61 | +6.52 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.8852 | 1 | 39.05 | 41.99 | +2.94 | +7.36 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.196 | 1 | 42.29 | 45.63 | +3.33 | +7.88 | 2.11 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.5074 | 1 | 45.39 | 49.19 | +3.81 | +8.39 | 2.27 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.174 | 1 | 33.93 | 36.77 | +2.84 | +7.10 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.3294 | 1 | 52.28 | 57.34 | +5.06 | +9.68 | 2.61 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.4851 | 1 | 70.20 | 77.23 | +7.03 | +10.01 | 3.51 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.6408 | 1 | 87.42 | 96.39 | +8.97 | +10.27 | 4.37 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.9519 | 1 | 120.15 | 132.70 | +12.56 | +10.45 | 6.01 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.263 | 1 | 150.94 | 167.37 | +16.44 | +10.89 | 7.55 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.574 | 1 | 180.93 | 200.96 | +20.03 | +11.07 | 9.05 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.8852 | 1 | 210.16 | 233.84 | +23.68 | +11.27 | 10.51 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.196 | 1 | 238.74 | 265.93 | +27.20 | +11.39 | 11.94 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.5074 | 1 | 266.93 | 297.61 | +30.68 | +11.49 | 13.35 |

sg13g2_stdcell slow has 15 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.263 | 1 | 42.72 | 45.17 | +2.45 | +5.74 | 2.14 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.574 | 1 | 47.13 | 50.14 | +3.01 | +6.39 | 2.36 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.8852 | 1 | 51.33 | 54.80 | +3.46 | +6.75 | 2.57 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.196 | 1 | 55.25 | 59.26 | +4.01 | +7.26 | 2.76 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.5074 | 1 | 59.05 | 63.55 | +4.50 | +7.61 | 2.95 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.174 | 1 | 40.57 | 43.25 | +2.68 | +6.60 | 2.03 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.3294 | 1 | 58.62 | 63.71 | +5.09 | +8.68 | 2.93 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.4851 | 1 | 77.31 | 84.64 | +7.33 | +9.48 | 3.87 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.6408 | 1 | 95.86 | 105.27 | +9.41 | +9.82 | 4.79 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.9519 | 1 | 131.99 | 145.68 | +13.70 | +10.38 | 6.60 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.263 | 1 | 167.24 | 184.88 | +17.64 | +10.55 | 8.36 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.574 | 1 | 201.59 | 223.16 | +21.58 | +10.70 | 10.08 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.8852 | 1 | 235.17 | 260.89 | +25.73 | +10.94 | 11.76 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.196 | 1 | 268.09 | 298.10 | +30.01 | +11.20 | 13.40 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.5074 | 1 | 300.79 | 335.14 | +34.35 | +11.42 | 15.04 |

sg13g2_stdcell fast has 14 such values.

| Group | Quantity | Slew (ns) | Load (fF) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | Bound (ps) |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.574 | 1 | 29.73 | 31.86 | +2.12 | +5.31 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 1.8852 | 1 | 32.81 | 35.30 | +2.49 | +6.22 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.196 | 1 | 35.71 | 38.60 | +2.88 | +7.21 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | slew | 2.5074 | 1 | 38.56 | 41.77 | +3.21 | +8.02 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.174 | 1 | 31.16 | 33.53 | +2.36 | +5.91 | 2.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.3294 | 1 | 50.16 | 54.21 | +4.05 | +8.08 | 2.51 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.4851 | 1 | 67.67 | 73.44 | +5.77 | +8.53 | 3.38 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.6408 | 1 | 84.39 | 91.90 | +7.52 | +8.91 | 4.22 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 0.9519 | 1 | 116.17 | 126.66 | +10.49 | +9.03 | 5.81 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.263 | 1 | 146.10 | 159.42 | +13.31 | +9.11 | 7.31 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.574 | 1 | 174.79 | 190.85 | +16.06 | +9.19 | 8.74 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 1.8852 | 1 | 202.60 | 221.31 | +18.71 | +9.24 | 10.13 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.196 | 1 | 229.65 | 250.99 | +21.34 | +9.29 | 11.48 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | slew | 2.5074 | 1 | 256.16 | 280.08 | +23.92 | +9.34 | 12.81 |

## sky130_fd_sc_hd tt

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.581 | 52.11 | 52.11 | 50.70 | -1.41 | -2.71 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.92 | 11 | 79.49 | 79.49 | 78.01 | -1.48 | -1.87 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.581 | 57.40 | 57.40 | 55.98 | -1.42 | -2.47 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.92 | 11 | 84.78 | 84.78 | 83.28 | -1.50 | -1.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.581 | 71.08 | 71.08 | 69.65 | -1.43 | -2.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.92 | 11 | 98.46 | 98.46 | 96.95 | -1.51 | -1.53 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.581 | 101.02 | 101.02 | 99.29 | -1.73 | -1.71 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.92 | 11 | 128.95 | 128.95 | 127.26 | -1.69 | -1.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.581 | 150.56 | 150.56 | 147.90 | -2.65 | -1.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.92 | 11 | 181.69 | 181.69 | 179.30 | -2.39 | -1.32 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.581 | 189.79 | 189.79 | 186.31 | -3.48 | -1.83 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.92 | 11 | 224.27 | 224.27 | 221.25 | -3.02 | -1.34 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.581 | 229.03 | 229.03 | 224.76 | -4.27 | -1.86 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.92 | 11 | 267.17 | 267.17 | 263.48 | -3.69 | -1.38 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.581 | 287.37 | 287.37 | 281.95 | -5.42 | -1.89 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.92 | 11 | 330.89 | 330.89 | 326.25 | -4.65 | -1.40 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.581 | 360.03 | 360.03 | 353.28 | -6.75 | -1.87 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.92 | 11 | 409.64 | 409.64 | 403.93 | -5.72 | -1.40 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.581 | 35.80 | 35.80 | 34.42 | -1.38 | -3.46 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.92 | 11 | 94.94 | 94.94 | 93.88 | -1.06 | -1.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.581 | 41.97 | 41.97 | 40.56 | -1.41 | -3.36 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.92 | 11 | 101.12 | 101.12 | 100.00 | -1.11 | -1.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.581 | 54.70 | 54.70 | 52.94 | -1.76 | -3.22 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.92 | 11 | 113.96 | 113.96 | 112.60 | -1.37 | -1.20 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.581 | 76.91 | 76.91 | 74.29 | -2.62 | -3.40 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.92 | 11 | 141.07 | 141.07 | 139.49 | -1.58 | -1.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.581 | 113.67 | 113.67 | 109.56 | -4.11 | -3.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.92 | 11 | 198.99 | 198.99 | 196.96 | -2.03 | -1.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.581 | 141.46 | 141.46 | 135.90 | -5.56 | -3.93 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.92 | 11 | 249.54 | 249.54 | 247.08 | -2.46 | -0.99 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.581 | 166.84 | 166.84 | 159.68 | -7.16 | -4.29 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.92 | 11 | 301.27 | 301.27 | 298.27 | -3.00 | -1.00 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.581 | 198.82 | 198.82 | 189.04 | -9.78 | -4.92 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.92 | 11 | 376.14 | 376.14 | 372.33 | -3.80 | -1.01 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.581 | 228.09 | 228.08 | 214.73 | -13.36 | -5.86 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.92 | 11 | 462.18 | 462.18 | 457.24 | -4.94 | -1.07 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.581 | 11.49 | 11.49 | 11.54 | +0.05 | +0.12 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.92 | 11 | 40.60 | 40.60 | 40.54 | -0.07 | -0.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.581 | 11.48 | 11.48 | 11.53 | +0.05 | +0.13 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.92 | 11 | 40.60 | 40.60 | 40.53 | -0.07 | -0.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.581 | 11.49 | 11.49 | 11.53 | +0.04 | +0.11 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.92 | 11 | 40.61 | 40.61 | 40.53 | -0.08 | -0.20 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.581 | 12.39 | 12.39 | 12.60 | +0.21 | +0.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.92 | 11 | 40.82 | 40.82 | 40.84 | +0.02 | +0.05 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.581 | 15.74 | 15.74 | 16.23 | +0.50 | +1.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.92 | 11 | 43.10 | 43.10 | 43.22 | +0.12 | +0.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.581 | 18.95 | 18.95 | 19.62 | +0.67 | +1.67 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.92 | 11 | 45.69 | 45.69 | 45.98 | +0.28 | +0.62 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.581 | 22.20 | 22.20 | 23.00 | +0.80 | +2.00 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.92 | 11 | 48.93 | 48.93 | 49.37 | +0.44 | +0.90 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.581 | 26.86 | 26.86 | 27.88 | +1.03 | +2.56 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.92 | 11 | 53.81 | 53.81 | 54.50 | +0.69 | +1.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.581 | 32.24 | 32.24 | 33.60 | +1.36 | +3.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.92 | 11 | 59.89 | 59.89 | 60.88 | +0.99 | +1.65 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.581 | 24.20 | 24.20 | 24.58 | +0.38 | +0.96 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.92 | 11 | 104.19 | 104.19 | 104.22 | +0.03 | +0.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.581 | 24.14 | 24.14 | 24.55 | +0.41 | +1.02 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.92 | 11 | 104.20 | 104.20 | 104.22 | +0.03 | +0.02 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.581 | 24.96 | 24.96 | 25.72 | +0.76 | +1.89 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.92 | 11 | 104.21 | 104.21 | 104.24 | +0.04 | +0.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.581 | 31.83 | 31.83 | 33.17 | +1.35 | +3.37 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.92 | 11 | 105.61 | 105.61 | 105.89 | +0.28 | +0.27 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.581 | 48.24 | 48.24 | 51.22 | +2.99 | +6.19 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.92 | 11 | 120.94 | 120.94 | 122.00 | +1.06 | +0.88 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.581 | 65.79 | 65.79 | 70.35 | +4.56 | +6.93 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.92 | 11 | 143.66 | 143.66 | 145.43 | +1.76 | +1.23 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.581 | 86.27 | 86.27 | 92.53 | +6.25 | +7.25 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.92 | 11 | 170.35 | 170.35 | 172.74 | +2.39 | +1.40 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.581 | 120.38 | 120.38 | 129.71 | +9.33 | +7.75 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.92 | 11 | 215.02 | 215.02 | 218.53 | +3.52 | +1.64 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.581 | 167.19 | 167.19 | 180.92 | +13.73 | +8.21 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.92 | 11 | 275.57 | 275.57 | 280.47 | +4.90 | +1.78 | +0.00 |

## sky130_fd_sc_hd ss

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.666 | 80.44 | 80.44 | 77.57 | -2.87 | -3.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 11.49 | 14.66 | 141.42 | 141.42 | 138.38 | -3.03 | -2.14 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 3.666 | 88.04 | 88.04 | 85.15 | -2.89 | -3.28 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 11.49 | 14.66 | 149.01 | 149.01 | 145.95 | -3.06 | -2.05 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 3.666 | 112.43 | 112.43 | 109.53 | -2.90 | -2.58 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 11.49 | 14.66 | 173.41 | 173.41 | 170.32 | -3.09 | -1.78 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 3.666 | 177.57 | 177.57 | 174.00 | -3.58 | -2.01 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 11.49 | 14.66 | 239.57 | 239.57 | 236.09 | -3.48 | -1.45 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.666 | 252.31 | 252.31 | 247.16 | -5.15 | -2.04 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 11.49 | 14.66 | 318.56 | 318.56 | 313.94 | -4.62 | -1.45 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 3.666 | 299.55 | 299.55 | 293.27 | -6.28 | -2.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 11.49 | 14.66 | 369.37 | 369.37 | 363.89 | -5.48 | -1.48 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.666 | 379.13 | 379.13 | 370.71 | -8.42 | -2.22 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 11.49 | 14.66 | 456.38 | 456.38 | 449.32 | -7.06 | -1.55 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 3.666 | 507.23 | 507.22 | 495.14 | -12.08 | -2.38 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 11.49 | 14.66 | 598.98 | 598.98 | 589.10 | -9.88 | -1.65 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 3.666 | 660.18 | 660.18 | 643.74 | -16.44 | -2.49 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 11.49 | 14.66 | 770.84 | 770.84 | 757.53 | -13.31 | -1.73 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 0.5 | 3.666 | 754.31 | 754.30 | 735.20 | -19.10 | -2.53 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 11.49 | 14.66 | 876.71 | 876.71 | 861.35 | -15.36 | -1.75 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 3.666 | 863.68 | 863.68 | 841.58 | -22.10 | -2.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 11.49 | 14.66 | 999.56 | 999.56 | 981.88 | -17.68 | -1.77 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.666 | 52.42 | 52.42 | 49.56 | -2.86 | -5.45 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 11.49 | 14.66 | 179.18 | 179.18 | 176.97 | -2.21 | -1.23 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 3.666 | 61.61 | 61.61 | 58.77 | -2.83 | -4.60 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 11.49 | 14.66 | 188.38 | 188.38 | 186.14 | -2.24 | -1.19 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 3.666 | 85.19 | 85.19 | 81.57 | -3.62 | -4.25 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 11.49 | 14.66 | 212.01 | 212.01 | 209.10 | -2.91 | -1.37 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 3.666 | 133.91 | 133.91 | 127.82 | -6.09 | -4.55 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 11.49 | 14.66 | 271.06 | 271.06 | 267.52 | -3.54 | -1.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.666 | 189.24 | 189.24 | 180.09 | -9.15 | -4.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 11.49 | 14.66 | 361.11 | 361.11 | 356.99 | -4.12 | -1.14 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 3.666 | 223.59 | 223.59 | 212.01 | -11.58 | -5.18 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 11.49 | 14.66 | 425.07 | 425.07 | 420.35 | -4.73 | -1.11 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.666 | 278.10 | 278.10 | 261.78 | -16.32 | -5.87 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 11.49 | 14.66 | 539.94 | 539.94 | 534.14 | -5.80 | -1.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 3.666 | 351.88 | 351.88 | 326.10 | -25.78 | -7.33 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 11.49 | 14.66 | 736.17 | 736.17 | 728.21 | -7.96 | -1.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 3.666 | 407.12 | 407.12 | 367.03 | -40.09 | -9.85 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 11.49 | 14.66 | 970.79 | 970.79 | 959.61 | -11.18 | -1.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 0.5 | 3.666 | 419.05 | 419.05 | 368.57 | -50.48 | -12.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 11.49 | 14.66 | 1108.15 | 1108.15 | 1094.73 | -13.42 | -1.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 3.666 | 409.62 | 409.62 | 345.69 | -63.93 | -15.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 11.49 | 14.66 | 1257.15 | 1257.15 | 1240.98 | -16.17 | -1.29 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.666 | 18.36 | 18.36 | 18.32 | -0.04 | -0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 11.49 | 14.66 | 86.42 | 86.42 | 86.32 | -0.10 | -0.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 3.666 | 18.35 | 18.35 | 18.32 | -0.03 | -0.06 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 11.49 | 14.66 | 86.42 | 86.42 | 86.32 | -0.11 | -0.12 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 3.666 | 18.39 | 18.39 | 18.35 | -0.04 | -0.09 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 11.49 | 14.66 | 86.43 | 86.43 | 86.32 | -0.12 | -0.13 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 3.666 | 19.59 | 19.59 | 19.89 | +0.30 | +0.74 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 11.49 | 14.66 | 86.77 | 86.77 | 86.78 | +0.01 | +0.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.666 | 23.22 | 23.22 | 23.93 | +0.72 | +1.79 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 11.49 | 14.66 | 89.47 | 89.47 | 89.65 | +0.18 | +0.20 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 3.666 | 26.15 | 26.15 | 27.20 | +1.05 | +2.62 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 11.49 | 14.66 | 91.44 | 91.44 | 91.83 | +0.38 | +0.42 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.666 | 32.04 | 32.04 | 33.54 | +1.50 | +3.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 11.49 | 14.66 | 95.99 | 95.99 | 96.75 | +0.76 | +0.79 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 3.666 | 42.45 | 42.45 | 44.92 | +2.47 | +5.82 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 11.49 | 14.66 | 106.11 | 106.11 | 107.42 | +1.31 | +1.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 3.666 | 55.82 | 55.82 | 59.20 | +3.37 | +6.04 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 11.49 | 14.66 | 121.10 | 121.10 | 123.04 | +1.94 | +1.60 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 0.5 | 3.666 | 64.29 | 64.29 | 68.39 | +4.09 | +6.37 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 11.49 | 14.66 | 130.79 | 130.79 | 133.12 | +2.34 | +1.79 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 3.666 | 73.97 | 73.97 | 78.90 | +4.93 | +6.66 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 11.49 | 14.66 | 142.14 | 142.14 | 145.02 | +2.88 | +2.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.666 | 34.85 | 34.85 | 35.53 | +0.68 | +1.70 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 11.49 | 14.66 | 203.82 | 203.82 | 203.84 | +0.02 | +0.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 3.666 | 34.75 | 34.75 | 35.45 | +0.70 | +1.75 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 11.49 | 14.66 | 203.83 | 203.83 | 203.84 | +0.02 | +0.01 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 3.666 | 35.23 | 35.23 | 36.53 | +1.30 | +3.24 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 11.49 | 14.66 | 203.83 | 203.82 | 203.85 | +0.02 | +0.01 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 3.666 | 47.78 | 47.78 | 50.80 | +3.02 | +6.32 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 11.49 | 14.66 | 205.17 | 205.17 | 205.60 | +0.43 | +0.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.666 | 69.14 | 69.14 | 75.42 | +6.28 | +9.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 11.49 | 14.66 | 222.90 | 222.90 | 224.56 | +1.66 | +0.74 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 3.666 | 87.13 | 87.13 | 96.03 | +8.90 | +10.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 11.49 | 14.66 | 245.46 | 245.46 | 248.19 | +2.72 | +1.11 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.666 | 124.40 | 124.40 | 138.42 | +14.01 | +11.26 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 11.49 | 14.66 | 296.76 | 296.76 | 301.11 | +4.35 | +1.47 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 3.666 | 201.38 | 201.38 | 226.65 | +25.27 | +12.55 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 11.49 | 14.66 | 401.05 | 401.05 | 408.53 | +7.48 | +1.87 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 3.666 | 319.83 | 319.83 | 363.67 | +43.84 | +13.71 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 11.49 | 14.66 | 557.06 | 557.06 | 569.05 | +11.99 | +2.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 0.5 | 3.666 | 406.45 | 406.45 | 464.42 | +57.97 | +14.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 11.49 | 14.66 | 666.95 | 666.95 | 682.06 | +15.11 | +2.27 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 3.666 | 519.33 | 519.33 | 596.05 | +76.72 | +14.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 11.49 | 14.66 | 805.52 | 805.52 | 824.59 | +19.07 | +2.37 | -0.00 |

## sky130_fd_sc_hd ff

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.498 | 37.35 | 37.35 | 36.58 | -0.76 | -1.91 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 9.277 | 12.27 | 59.39 | 59.39 | 58.58 | -0.80 | -1.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.498 | 42.49 | 42.49 | 41.72 | -0.77 | -1.81 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 9.277 | 12.27 | 64.53 | 64.53 | 63.72 | -0.81 | -1.26 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.498 | 55.28 | 55.28 | 54.48 | -0.80 | -1.45 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 9.277 | 12.27 | 77.36 | 77.36 | 76.53 | -0.83 | -1.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.498 | 78.82 | 78.82 | 77.65 | -1.17 | -1.48 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 9.277 | 12.27 | 102.62 | 102.62 | 101.54 | -1.08 | -1.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.498 | 116.43 | 116.43 | 114.64 | -1.80 | -1.54 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 9.277 | 12.27 | 144.28 | 144.28 | 142.70 | -1.57 | -1.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.498 | 147.64 | 147.64 | 145.36 | -2.28 | -1.55 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 9.277 | 12.27 | 178.84 | 178.84 | 176.86 | -1.97 | -1.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.498 | 180.83 | 180.83 | 178.10 | -2.73 | -1.51 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 9.277 | 12.27 | 215.21 | 215.21 | 212.88 | -2.33 | -1.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.498 | 233.58 | 233.58 | 230.21 | -3.37 | -1.44 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 9.277 | 12.27 | 272.49 | 272.49 | 269.62 | -2.87 | -1.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 3.498 | 264.93 | 264.92 | 261.20 | -3.73 | -1.41 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 9.277 | 12.27 | 306.35 | 306.35 | 303.24 | -3.11 | -1.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.498 | 303.48 | 303.48 | 299.32 | -4.16 | -1.37 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 9.277 | 12.27 | 347.86 | 347.86 | 344.44 | -3.42 | -0.98 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.498 | 28.57 | 28.57 | 27.73 | -0.84 | -2.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 9.277 | 12.27 | 85.55 | 85.55 | 84.84 | -0.71 | -0.83 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.498 | 34.01 | 34.01 | 33.12 | -0.89 | -2.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 9.277 | 12.27 | 91.01 | 91.01 | 90.25 | -0.76 | -0.84 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.498 | 44.46 | 44.46 | 43.26 | -1.20 | -2.71 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 9.277 | 12.27 | 102.28 | 102.28 | 101.45 | -0.84 | -0.82 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.498 | 61.57 | 61.57 | 59.88 | -1.68 | -2.73 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 9.277 | 12.27 | 127.29 | 127.28 | 126.38 | -0.90 | -0.71 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.498 | 87.04 | 87.04 | 84.44 | -2.60 | -2.99 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 9.277 | 12.27 | 178.21 | 178.21 | 177.09 | -1.12 | -0.63 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.498 | 104.20 | 104.20 | 100.80 | -3.40 | -3.26 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 9.277 | 12.27 | 220.85 | 220.85 | 219.49 | -1.36 | -0.62 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.498 | 118.19 | 118.19 | 113.90 | -4.29 | -3.63 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 9.277 | 12.27 | 262.77 | 262.77 | 261.15 | -1.62 | -0.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.498 | 132.50 | 132.50 | 126.73 | -5.77 | -4.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 9.277 | 12.27 | 321.11 | 321.11 | 319.06 | -2.05 | -0.64 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 3.498 | 137.14 | 137.14 | 130.48 | -6.66 | -4.86 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 9.277 | 12.27 | 351.48 | 351.48 | 349.19 | -2.29 | -0.65 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.498 | 139.55 | 139.55 | 131.76 | -7.79 | -5.58 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 9.277 | 12.27 | 385.09 | 385.09 | 382.47 | -2.62 | -0.68 | -0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.498 | 8.25 | 8.25 | 8.32 | +0.07 | +0.16 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 9.277 | 12.27 | 30.80 | 30.80 | 30.77 | -0.03 | -0.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.498 | 8.25 | 8.25 | 8.32 | +0.07 | +0.19 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 9.277 | 12.27 | 30.80 | 30.80 | 30.76 | -0.04 | -0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.498 | 8.35 | 8.35 | 8.45 | +0.10 | +0.25 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 9.277 | 12.27 | 30.81 | 30.81 | 30.78 | -0.03 | -0.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.498 | 10.28 | 10.28 | 10.51 | +0.23 | +0.57 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 9.277 | 12.27 | 31.73 | 31.73 | 31.78 | +0.05 | +0.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.498 | 13.85 | 13.85 | 14.25 | +0.39 | +0.98 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 9.277 | 12.27 | 34.52 | 34.52 | 34.75 | +0.23 | +0.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.498 | 16.58 | 16.58 | 17.06 | +0.48 | +1.20 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 9.277 | 12.27 | 37.35 | 37.35 | 37.66 | +0.31 | +0.78 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.498 | 19.16 | 19.16 | 19.78 | +0.63 | +1.57 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 9.277 | 12.27 | 40.30 | 40.30 | 40.66 | +0.36 | +0.89 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.498 | 22.97 | 22.97 | 23.76 | +0.79 | +1.98 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 9.277 | 12.27 | 44.75 | 44.75 | 45.10 | +0.35 | +0.79 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 3.498 | 25.12 | 25.12 | 26.01 | +0.89 | +2.22 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 9.277 | 12.27 | 47.29 | 47.29 | 47.81 | +0.52 | +1.11 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.498 | 27.70 | 27.70 | 28.78 | +1.08 | +2.70 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 9.277 | 12.27 | 50.43 | 50.43 | 51.09 | +0.66 | +1.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.498 | 19.73 | 19.73 | 19.99 | +0.26 | +0.64 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 9.277 | 12.27 | 97.99 | 97.99 | 97.99 | +0.00 | +0.00 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.498 | 19.80 | 19.80 | 20.10 | +0.30 | +0.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 9.277 | 12.27 | 97.99 | 97.99 | 97.99 | +0.00 | +0.00 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.498 | 22.14 | 22.14 | 22.77 | +0.63 | +1.58 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 9.277 | 12.27 | 98.02 | 98.02 | 98.03 | +0.01 | +0.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.498 | 30.59 | 30.59 | 31.74 | +1.16 | +2.89 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 9.277 | 12.27 | 100.72 | 100.72 | 100.93 | +0.21 | +0.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.498 | 49.63 | 49.63 | 51.79 | +2.16 | +4.35 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 9.277 | 12.27 | 119.61 | 119.61 | 120.32 | +0.71 | +0.59 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.498 | 68.38 | 68.38 | 71.61 | +3.23 | +4.72 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 9.277 | 12.27 | 143.58 | 143.58 | 144.59 | +1.00 | +0.70 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.498 | 89.44 | 89.44 | 93.70 | +4.26 | +4.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 9.277 | 12.27 | 171.32 | 171.32 | 172.67 | +1.34 | +0.78 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.498 | 123.96 | 123.95 | 129.72 | +5.76 | +4.65 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 9.277 | 12.27 | 216.54 | 216.54 | 218.44 | +1.90 | +0.88 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 3.498 | 144.63 | 144.63 | 151.52 | +6.89 | +4.77 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 9.277 | 12.27 | 243.38 | 243.38 | 245.77 | +2.39 | +0.98 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.498 | 169.72 | 169.72 | 178.35 | +8.63 | +5.09 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 9.277 | 12.27 | 276.27 | 276.27 | 279.05 | +2.78 | +1.01 | +0.00 |

## sky130_fd_sc_hd tt_extracted

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.502 | 88.03 | 88.03 | 85.25 | -2.78 | -3.16 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.92 | 12.92 | 115.44 | 115.44 | 112.76 | -2.68 | -2.32 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 5.502 | 92.85 | 92.85 | 90.05 | -2.80 | -3.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.92 | 12.92 | 120.26 | 120.26 | 117.56 | -2.70 | -2.24 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 5.502 | 105.81 | 105.81 | 102.98 | -2.82 | -2.67 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.92 | 12.92 | 133.22 | 133.22 | 130.50 | -2.72 | -2.04 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 5.502 | 137.78 | 137.78 | 134.91 | -2.87 | -2.08 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.92 | 12.92 | 165.21 | 165.21 | 162.45 | -2.76 | -1.67 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 5.502 | 201.92 | 201.92 | 198.17 | -3.74 | -1.85 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.92 | 12.92 | 231.31 | 231.31 | 227.99 | -3.32 | -1.44 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.502 | 253.57 | 253.57 | 248.86 | -4.72 | -1.86 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.92 | 12.92 | 285.76 | 285.76 | 281.74 | -4.03 | -1.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 5.502 | 304.83 | 304.83 | 299.08 | -5.75 | -1.89 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.92 | 12.92 | 340.33 | 340.33 | 335.53 | -4.80 | -1.41 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.502 | 379.37 | 379.37 | 372.07 | -7.30 | -1.92 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.92 | 12.92 | 419.94 | 419.94 | 413.86 | -6.08 | -1.45 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 5.502 | 469.15 | 469.15 | 460.03 | -9.12 | -1.94 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.92 | 12.92 | 515.73 | 515.73 | 508.10 | -7.62 | -1.48 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.502 | 50.50 | 50.50 | 46.54 | -3.96 | -7.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.92 | 12.92 | 109.02 | 109.02 | 105.28 | -3.74 | -3.43 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 5.502 | 56.71 | 56.71 | 52.72 | -3.98 | -7.02 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.92 | 12.92 | 115.22 | 115.22 | 111.49 | -3.74 | -3.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 5.502 | 70.63 | 70.63 | 66.22 | -4.41 | -6.25 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.92 | 12.92 | 129.18 | 129.18 | 125.07 | -4.11 | -3.18 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 5.502 | 98.06 | 98.06 | 92.06 | -6.00 | -6.12 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.92 | 12.92 | 158.05 | 158.05 | 153.14 | -4.91 | -3.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 5.502 | 144.01 | 144.01 | 135.00 | -9.00 | -6.25 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.92 | 12.92 | 218.17 | 218.17 | 212.15 | -6.02 | -2.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.502 | 180.51 | 180.51 | 168.55 | -11.96 | -6.62 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.92 | 12.92 | 271.56 | 271.56 | 264.27 | -7.29 | -2.68 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 5.502 | 215.40 | 215.40 | 200.18 | -15.22 | -7.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.92 | 12.92 | 326.64 | 326.64 | 317.94 | -8.70 | -2.66 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.502 | 262.46 | 262.46 | 242.05 | -20.41 | -7.78 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.92 | 12.92 | 407.17 | 407.17 | 396.08 | -11.09 | -2.72 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 5.502 | 311.69 | 311.69 | 284.43 | -27.26 | -8.75 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.92 | 12.92 | 500.67 | 500.67 | 486.38 | -14.28 | -2.85 | -0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.502 | 18.65 | 18.65 | 19.18 | +0.53 | +1.32 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.92 | 12.92 | 47.17 | 47.17 | 47.27 | +0.10 | +0.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 5.502 | 18.64 | 18.64 | 19.18 | +0.54 | +1.34 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.92 | 12.92 | 47.17 | 47.17 | 47.26 | +0.09 | +0.20 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 5.502 | 18.65 | 18.65 | 19.19 | +0.53 | +1.34 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.92 | 12.92 | 47.17 | 47.17 | 47.26 | +0.10 | +0.20 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 5.502 | 18.73 | 18.73 | 19.28 | +0.55 | +1.36 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.92 | 12.92 | 47.23 | 47.23 | 47.33 | +0.10 | +0.21 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 5.502 | 21.88 | 21.88 | 22.99 | +1.11 | +2.77 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.92 | 12.92 | 49.16 | 49.16 | 49.60 | +0.44 | +0.90 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.502 | 25.82 | 25.82 | 27.34 | +1.52 | +3.79 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.92 | 12.92 | 52.32 | 52.32 | 52.97 | +0.64 | +1.23 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 5.502 | 30.15 | 30.15 | 32.04 | +1.89 | +4.72 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.92 | 12.92 | 56.28 | 56.28 | 57.35 | +1.07 | +1.91 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.502 | 36.66 | 36.66 | 39.06 | +2.40 | +6.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.92 | 12.92 | 62.89 | 62.89 | 64.14 | +1.25 | +1.99 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 5.502 | 44.34 | 44.34 | 47.28 | +2.94 | +6.63 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.92 | 12.92 | 71.12 | 71.12 | 72.96 | +1.84 | +2.59 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.502 | 36.69 | 36.69 | 36.49 | -0.20 | -0.51 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.92 | 12.92 | 115.93 | 115.93 | 116.11 | +0.18 | +0.16 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 5.502 | 36.70 | 36.70 | 36.53 | -0.17 | -0.42 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.92 | 12.92 | 115.95 | 115.95 | 116.13 | +0.17 | +0.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 5.502 | 36.77 | 36.77 | 36.83 | +0.06 | +0.14 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.92 | 12.92 | 115.98 | 115.98 | 116.15 | +0.18 | +0.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 5.502 | 40.46 | 40.46 | 42.09 | +1.63 | +4.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.92 | 12.92 | 116.40 | 116.40 | 116.95 | +0.55 | +0.47 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 5.502 | 55.45 | 55.45 | 59.90 | +4.44 | +8.01 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.92 | 12.92 | 127.71 | 127.71 | 130.16 | +2.45 | +1.92 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.502 | 71.71 | 71.71 | 78.96 | +7.24 | +10.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.92 | 12.92 | 148.47 | 148.47 | 152.66 | +4.19 | +2.83 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 5.502 | 91.17 | 91.17 | 101.61 | +10.44 | +11.45 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.92 | 12.92 | 173.92 | 173.92 | 179.77 | +5.84 | +3.36 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.502 | 123.89 | 123.89 | 139.40 | +15.51 | +12.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.92 | 12.92 | 217.14 | 217.14 | 225.70 | +8.56 | +3.94 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 5.502 | 168.48 | 168.48 | 191.21 | +22.73 | +13.49 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.92 | 12.92 | 276.19 | 276.19 | 288.17 | +11.98 | +4.34 | -0.00 |

## sky130_fd_sc_hd ss_extracted

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.752 | 138.44 | 138.44 | 132.49 | -5.94 | -4.29 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 11.49 | 16.74 | 199.77 | 199.77 | 194.06 | -5.71 | -2.86 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 5.752 | 145.73 | 145.73 | 139.76 | -5.97 | -4.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 11.49 | 16.74 | 207.07 | 207.07 | 201.34 | -5.73 | -2.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 5.752 | 169.08 | 169.08 | 163.07 | -6.01 | -3.55 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 11.49 | 16.74 | 230.43 | 230.43 | 224.66 | -5.77 | -2.50 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 5.752 | 239.29 | 239.29 | 233.20 | -6.09 | -2.55 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 11.49 | 16.74 | 300.68 | 300.68 | 294.86 | -5.82 | -1.94 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.752 | 336.58 | 336.58 | 329.09 | -7.49 | -2.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 11.49 | 16.74 | 400.42 | 400.42 | 393.77 | -6.66 | -1.66 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 5.752 | 399.57 | 399.57 | 390.82 | -8.75 | -2.19 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 11.49 | 16.74 | 466.13 | 466.13 | 458.61 | -7.51 | -1.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.752 | 507.19 | 507.19 | 496.00 | -11.19 | -2.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 11.49 | 16.74 | 579.65 | 579.65 | 570.44 | -9.21 | -1.59 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 5.752 | 682.04 | 682.04 | 666.30 | -15.74 | -2.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 11.49 | 16.74 | 767.04 | 767.04 | 754.61 | -12.43 | -1.62 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 5.752 | 889.63 | 889.63 | 868.02 | -21.61 | -2.43 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 11.49 | 16.74 | 992.16 | 992.16 | 975.40 | -16.76 | -1.69 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 0.5 | 5.752 | 1015.42 | 1015.42 | 990.18 | -25.24 | -2.49 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 11.49 | 16.74 | 1129.10 | 1129.10 | 1109.64 | -19.46 | -1.72 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 5.752 | 1159.37 | 1159.37 | 1129.95 | -29.42 | -2.54 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 11.49 | 16.74 | 1285.84 | 1285.84 | 1263.29 | -22.55 | -1.75 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.752 | 75.24 | 75.24 | 67.73 | -7.51 | -9.99 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 11.49 | 16.74 | 201.32 | 201.32 | 194.24 | -7.08 | -3.52 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 5.752 | 84.46 | 84.46 | 76.94 | -7.52 | -8.90 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 11.49 | 16.74 | 210.54 | 210.54 | 203.48 | -7.06 | -3.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 5.752 | 109.86 | 109.86 | 101.58 | -8.28 | -7.54 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 11.49 | 16.74 | 235.97 | 235.97 | 228.20 | -7.76 | -3.29 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 5.752 | 170.12 | 170.12 | 157.51 | -12.62 | -7.42 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 11.49 | 16.74 | 299.32 | 299.32 | 289.34 | -9.99 | -3.34 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.752 | 239.65 | 239.65 | 221.17 | -18.48 | -7.71 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 11.49 | 16.74 | 390.98 | 390.98 | 379.68 | -11.29 | -2.89 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 5.752 | 284.45 | 284.45 | 261.61 | -22.85 | -8.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 11.49 | 16.74 | 457.85 | 457.85 | 444.85 | -13.00 | -2.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.752 | 359.31 | 359.31 | 327.62 | -31.69 | -8.82 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 11.49 | 16.74 | 578.08 | 578.08 | 562.11 | -15.98 | -2.76 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 5.752 | 472.03 | 472.03 | 423.02 | -49.00 | -10.38 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 11.49 | 16.74 | 785.10 | 785.10 | 763.33 | -21.78 | -2.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 5.752 | 583.73 | 583.73 | 509.19 | -74.54 | -12.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 11.49 | 16.74 | 1035.87 | 1035.87 | 1005.27 | -30.60 | -2.95 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 0.5 | 5.752 | 635.66 | 635.66 | 542.90 | -92.76 | -14.59 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 11.49 | 16.74 | 1184.31 | 1184.31 | 1147.57 | -36.74 | -3.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 5.752 | 677.48 | 677.48 | 561.27 | -116.21 | -17.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 11.49 | 16.74 | 1347.06 | 1347.06 | 1302.66 | -44.40 | -3.30 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.752 | 29.42 | 29.42 | 30.17 | +0.75 | +1.87 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 11.49 | 16.74 | 97.74 | 97.74 | 97.81 | +0.07 | +0.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 5.752 | 29.42 | 29.42 | 30.17 | +0.75 | +1.88 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 11.49 | 16.74 | 97.74 | 97.74 | 97.80 | +0.07 | +0.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 5.752 | 29.43 | 29.43 | 30.17 | +0.74 | +1.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 11.49 | 16.74 | 97.74 | 97.74 | 97.80 | +0.06 | +0.06 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 5.752 | 29.56 | 29.56 | 30.38 | +0.81 | +2.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 11.49 | 16.74 | 97.80 | 97.80 | 97.91 | +0.12 | +0.12 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.752 | 32.79 | 32.79 | 34.50 | +1.71 | +4.27 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 11.49 | 16.74 | 99.58 | 99.58 | 100.10 | +0.53 | +0.53 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 5.752 | 35.97 | 35.97 | 38.38 | +2.40 | +6.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 11.49 | 16.74 | 102.17 | 102.17 | 102.92 | +0.75 | +0.74 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.752 | 42.80 | 42.80 | 46.23 | +3.43 | +8.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 11.49 | 16.74 | 107.28 | 107.28 | 108.63 | +1.35 | +1.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 5.752 | 56.11 | 56.11 | 61.29 | +5.18 | +9.23 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 11.49 | 16.74 | 119.40 | 119.40 | 121.85 | +2.45 | +2.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 5.752 | 74.06 | 74.06 | 81.45 | +7.38 | +9.97 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 11.49 | 16.74 | 137.96 | 137.96 | 141.72 | +3.76 | +2.72 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 0.5 | 5.752 | 85.52 | 85.52 | 94.28 | +8.76 | +10.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 3.86 | 11.49 | 16.74 | 150.51 | 150.51 | 155.09 | +4.58 | +3.04 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 5.752 | 98.87 | 98.87 | 109.30 | +10.43 | +10.55 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 11.49 | 16.74 | 165.33 | 165.33 | 170.72 | +5.39 | +3.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.752 | 53.88 | 53.88 | 53.62 | -0.26 | -0.49 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 11.49 | 16.74 | 222.02 | 222.02 | 222.23 | +0.21 | +0.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 5.752 | 53.90 | 53.90 | 53.69 | -0.21 | -0.38 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 11.49 | 16.74 | 222.05 | 222.05 | 222.24 | +0.19 | +0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 5.752 | 53.90 | 53.90 | 53.94 | +0.04 | +0.07 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 11.49 | 16.74 | 222.08 | 222.08 | 222.25 | +0.17 | +0.08 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 5.752 | 60.85 | 60.85 | 64.86 | +4.01 | +6.59 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 11.49 | 16.74 | 222.32 | 222.32 | 222.98 | +0.66 | +0.30 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.752 | 79.95 | 79.95 | 88.74 | +8.79 | +10.99 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 11.49 | 16.74 | 234.42 | 234.42 | 238.18 | +3.76 | +1.60 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 5.752 | 95.66 | 95.66 | 108.86 | +13.19 | +13.79 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 11.49 | 16.74 | 252.98 | 252.98 | 259.16 | +6.18 | +2.44 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.752 | 129.48 | 129.48 | 151.41 | +21.94 | +16.94 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 11.49 | 16.74 | 301.04 | 301.04 | 311.23 | +10.19 | +3.39 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 5.752 | 200.87 | 200.87 | 240.83 | +39.97 | +19.90 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 11.49 | 16.74 | 400.22 | 400.22 | 418.40 | +18.18 | +4.54 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 5.752 | 309.38 | 309.38 | 378.37 | +68.99 | +22.30 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 11.49 | 16.74 | 550.39 | 550.39 | 579.81 | +29.42 | +5.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 0.5 | 5.752 | 387.42 | 387.42 | 478.72 | +91.30 | +23.57 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 3.86 | 11.49 | 16.74 | 656.56 | 656.56 | 693.67 | +37.11 | +5.65 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 5.752 | 487.71 | 487.71 | 609.56 | +121.85 | +24.98 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 11.49 | 16.74 | 790.42 | 790.42 | 837.07 | +46.65 | +5.90 | -0.00 |

## sky130_fd_sc_hd ff_extracted

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.274 | 61.73 | 61.73 | 60.55 | -1.18 | -1.91 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 9.277 | 14.05 | 84.29 | 84.29 | 83.08 | -1.22 | -1.44 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 5.274 | 66.33 | 66.33 | 65.13 | -1.20 | -1.81 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 9.277 | 14.05 | 88.89 | 88.89 | 87.66 | -1.23 | -1.39 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 5.274 | 78.76 | 78.76 | 77.53 | -1.23 | -1.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 9.277 | 14.05 | 101.32 | 101.32 | 100.06 | -1.26 | -1.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 5.274 | 107.44 | 107.44 | 106.05 | -1.38 | -1.29 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 9.277 | 14.05 | 130.47 | 130.47 | 129.12 | -1.36 | -1.04 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 5.274 | 156.01 | 156.00 | 153.96 | -2.05 | -1.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 9.277 | 14.05 | 182.77 | 182.77 | 180.90 | -1.88 | -1.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.274 | 194.86 | 194.86 | 192.25 | -2.61 | -1.34 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 9.277 | 14.05 | 225.04 | 225.04 | 222.65 | -2.39 | -1.06 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 5.274 | 234.47 | 234.47 | 231.32 | -3.16 | -1.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 9.277 | 14.05 | 267.85 | 267.85 | 265.02 | -2.83 | -1.06 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.274 | 295.10 | 295.10 | 291.18 | -3.92 | -1.33 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 9.277 | 14.05 | 332.86 | 332.86 | 329.30 | -3.56 | -1.07 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 5.274 | 330.36 | 330.36 | 326.03 | -4.33 | -1.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 9.277 | 14.05 | 370.38 | 370.38 | 366.45 | -3.93 | -1.06 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 5.274 | 373.22 | 373.22 | 368.42 | -4.80 | -1.29 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 9.277 | 14.05 | 415.82 | 415.82 | 411.49 | -4.33 | -1.04 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.274 | 39.93 | 39.93 | 37.36 | -2.57 | -6.43 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 9.277 | 14.05 | 96.18 | 96.18 | 93.78 | -2.40 | -2.49 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 5.274 | 45.48 | 45.48 | 42.89 | -2.59 | -5.69 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 9.277 | 14.05 | 101.73 | 101.73 | 99.33 | -2.40 | -2.36 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 5.274 | 57.43 | 57.43 | 54.48 | -2.95 | -5.14 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 9.277 | 14.05 | 113.87 | 113.87 | 111.22 | -2.64 | -2.32 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 5.274 | 78.72 | 78.72 | 74.77 | -3.95 | -5.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 9.277 | 14.05 | 139.32 | 139.32 | 136.44 | -2.87 | -2.06 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 5.274 | 112.15 | 112.15 | 106.34 | -5.81 | -5.18 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 9.277 | 14.05 | 191.97 | 191.97 | 188.48 | -3.49 | -1.82 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.274 | 136.44 | 136.44 | 128.99 | -7.44 | -5.46 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 9.277 | 14.05 | 236.74 | 236.74 | 232.58 | -4.16 | -1.76 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 5.274 | 158.11 | 158.11 | 148.93 | -9.19 | -5.81 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 9.277 | 14.05 | 281.17 | 281.17 | 276.22 | -4.95 | -1.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.274 | 184.67 | 184.67 | 172.72 | -11.94 | -6.47 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 9.277 | 14.05 | 343.52 | 343.52 | 337.31 | -6.21 | -1.81 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 5.274 | 196.59 | 196.59 | 182.99 | -13.60 | -6.92 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 9.277 | 14.05 | 376.28 | 376.28 | 369.34 | -6.94 | -1.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 5.274 | 207.93 | 207.93 | 192.28 | -15.65 | -7.53 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 9.277 | 14.05 | 412.78 | 412.78 | 404.96 | -7.82 | -1.89 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 5.274 | 13.68 | 13.68 | 13.99 | +0.31 | +0.78 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 9.277 | 14.05 | 35.45 | 35.45 | 35.53 | +0.08 | +0.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 5.274 | 13.66 | 13.66 | 13.98 | +0.32 | +0.79 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 9.277 | 14.05 | 35.45 | 35.45 | 35.52 | +0.08 | +0.19 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 5.274 | 13.67 | 13.67 | 13.99 | +0.32 | +0.79 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 9.277 | 14.05 | 35.45 | 35.45 | 35.52 | +0.08 | +0.19 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 5.274 | 14.67 | 14.67 | 15.16 | +0.50 | +1.25 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 9.277 | 14.05 | 35.81 | 35.81 | 35.96 | +0.15 | +0.36 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 5.274 | 19.35 | 19.35 | 20.08 | +0.73 | +1.81 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 9.277 | 14.05 | 39.41 | 39.41 | 39.86 | +0.45 | +1.13 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 5.274 | 23.33 | 23.33 | 24.23 | +0.90 | +2.25 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 9.277 | 14.05 | 43.25 | 43.25 | 43.86 | +0.61 | +1.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 5.274 | 27.14 | 27.14 | 28.18 | +1.04 | +2.59 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 9.277 | 14.05 | 47.38 | 47.38 | 48.11 | +0.74 | +1.55 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 5.274 | 32.36 | 32.36 | 33.67 | +1.31 | +3.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 9.277 | 14.05 | 53.36 | 53.36 | 54.03 | +0.67 | +1.26 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 5.274 | 35.23 | 35.23 | 36.62 | +1.40 | +3.49 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 9.277 | 14.05 | 56.53 | 56.53 | 57.39 | +0.86 | +1.52 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 5.274 | 38.55 | 38.55 | 40.14 | +1.59 | +3.97 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 9.277 | 14.05 | 60.23 | 60.23 | 61.27 | +1.04 | +1.73 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 5.274 | 29.45 | 29.45 | 29.33 | -0.13 | -0.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 9.277 | 14.05 | 107.13 | 107.13 | 107.17 | +0.04 | +0.04 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 5.274 | 29.48 | 29.48 | 29.39 | -0.09 | -0.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 9.277 | 14.05 | 107.15 | 107.15 | 107.19 | +0.04 | +0.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 5.274 | 30.15 | 30.15 | 30.58 | +0.43 | +1.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 9.277 | 14.05 | 107.18 | 107.18 | 107.24 | +0.06 | +0.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 5.274 | 37.12 | 37.12 | 38.64 | +1.52 | +3.80 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 9.277 | 14.05 | 108.75 | 108.75 | 109.26 | +0.51 | +0.47 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 5.274 | 55.00 | 55.00 | 58.53 | +3.54 | +6.43 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 9.277 | 14.05 | 124.75 | 124.75 | 126.63 | +1.88 | +1.50 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 5.274 | 73.40 | 73.40 | 78.67 | +5.26 | +7.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 9.277 | 14.05 | 148.09 | 148.09 | 150.82 | +2.73 | +1.85 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 5.274 | 94.17 | 94.17 | 101.26 | +7.08 | +7.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 9.277 | 14.05 | 175.45 | 175.45 | 179.18 | +3.73 | +2.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 5.274 | 128.03 | 128.03 | 138.12 | +10.09 | +7.88 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 9.277 | 14.05 | 220.52 | 220.52 | 225.44 | +4.91 | +2.23 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 5.274 | 148.39 | 148.39 | 160.12 | +11.73 | +7.90 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 9.277 | 14.05 | 247.26 | 247.26 | 252.83 | +5.58 | +2.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 5.274 | 172.95 | 172.95 | 187.47 | +14.52 | +8.39 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 9.277 | 14.05 | 279.80 | 279.80 | 286.17 | +6.36 | +2.27 | -0.00 |

## sky130_fd_sc_hdll tt

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.952 | 53.60 | 53.60 | 52.25 | -1.35 | -2.52 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 6.525 | 9.977 | 77.73 | 77.73 | 76.29 | -1.44 | -1.86 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.952 | 57.36 | 57.36 | 56.00 | -1.36 | -2.37 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 6.525 | 9.977 | 81.49 | 81.49 | 80.03 | -1.46 | -1.79 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.952 | 67.51 | 67.51 | 66.14 | -1.37 | -2.02 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 6.525 | 9.977 | 91.63 | 91.63 | 90.16 | -1.47 | -1.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.952 | 91.77 | 91.77 | 90.34 | -1.43 | -1.56 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 6.525 | 9.977 | 115.96 | 115.96 | 114.44 | -1.52 | -1.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.952 | 135.83 | 135.83 | 133.72 | -2.11 | -1.55 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 6.525 | 9.977 | 161.79 | 161.79 | 159.75 | -2.04 | -1.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.952 | 170.72 | 170.72 | 167.93 | -2.79 | -1.63 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 6.525 | 9.977 | 198.72 | 198.72 | 196.16 | -2.56 | -1.29 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.952 | 205.03 | 205.03 | 201.57 | -3.46 | -1.69 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 6.525 | 9.977 | 235.57 | 235.57 | 232.44 | -3.13 | -1.33 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.952 | 254.53 | 254.53 | 250.07 | -4.46 | -1.75 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 6.525 | 9.977 | 289.12 | 289.12 | 285.15 | -3.98 | -1.38 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.952 | 313.74 | 313.74 | 308.07 | -5.67 | -1.81 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 6.525 | 9.977 | 353.13 | 353.13 | 348.08 | -5.05 | -1.43 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.952 | 37.02 | 37.02 | 35.35 | -1.67 | -4.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 6.525 | 9.977 | 84.13 | 84.13 | 82.86 | -1.27 | -1.50 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.952 | 41.77 | 41.77 | 40.13 | -1.64 | -3.93 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 6.525 | 9.977 | 88.90 | 88.90 | 87.62 | -1.27 | -1.43 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.952 | 51.99 | 51.99 | 50.06 | -1.93 | -3.70 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 6.525 | 9.977 | 99.13 | 99.13 | 97.58 | -1.55 | -1.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.952 | 70.46 | 70.46 | 67.52 | -2.93 | -4.16 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 6.525 | 9.977 | 119.45 | 119.45 | 117.53 | -1.92 | -1.61 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.952 | 100.20 | 100.20 | 95.91 | -4.29 | -4.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 6.525 | 9.977 | 161.97 | 161.97 | 159.51 | -2.46 | -1.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.952 | 123.51 | 123.51 | 117.77 | -5.74 | -4.65 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 6.525 | 9.977 | 199.22 | 199.22 | 196.21 | -3.01 | -1.51 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.952 | 144.80 | 144.80 | 137.37 | -7.43 | -5.13 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 6.525 | 9.977 | 237.61 | 237.61 | 234.01 | -3.60 | -1.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.952 | 171.45 | 171.45 | 161.31 | -10.14 | -5.91 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 6.525 | 9.977 | 293.45 | 293.45 | 288.87 | -4.58 | -1.56 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.952 | 195.72 | 195.72 | 181.96 | -13.76 | -7.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 6.525 | 9.977 | 356.88 | 356.88 | 350.95 | -5.93 | -1.66 | -0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.952 | 15.76 | 15.76 | 15.80 | +0.04 | +0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 6.525 | 9.977 | 49.96 | 49.96 | 49.84 | -0.12 | -0.24 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 3.952 | 15.79 | 15.79 | 15.80 | +0.01 | +0.02 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 6.525 | 9.977 | 49.96 | 49.96 | 49.83 | -0.13 | -0.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 3.952 | 15.78 | 15.78 | 15.79 | +0.01 | +0.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 6.525 | 9.977 | 49.97 | 49.97 | 49.82 | -0.14 | -0.28 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 3.952 | 15.94 | 15.94 | 16.02 | +0.08 | +0.20 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 6.525 | 9.977 | 50.05 | 50.05 | 49.93 | -0.12 | -0.24 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 3.952 | 18.93 | 18.93 | 19.24 | +0.32 | +0.80 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 6.525 | 9.977 | 51.86 | 51.86 | 51.92 | +0.06 | +0.11 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.952 | 22.09 | 22.09 | 22.66 | +0.57 | +1.42 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 6.525 | 9.977 | 54.00 | 54.00 | 54.25 | +0.25 | +0.46 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 3.952 | 25.67 | 25.67 | 26.37 | +0.70 | +1.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 6.525 | 9.977 | 56.92 | 56.92 | 57.25 | +0.33 | +0.57 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.952 | 31.01 | 31.01 | 31.87 | +0.86 | +2.15 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 6.525 | 9.977 | 62.07 | 62.07 | 62.56 | +0.49 | +0.80 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 3.952 | 37.13 | 37.13 | 38.36 | +1.23 | +3.07 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 6.525 | 9.977 | 68.55 | 68.55 | 69.48 | +0.93 | +1.36 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.952 | 33.62 | 33.62 | 34.22 | +0.60 | +1.50 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 6.525 | 9.977 | 117.62 | 117.62 | 117.74 | +0.12 | +0.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 3.952 | 33.55 | 33.55 | 34.18 | +0.62 | +1.56 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 6.525 | 9.977 | 117.63 | 117.63 | 117.73 | +0.10 | +0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 3.952 | 33.67 | 33.67 | 34.44 | +0.77 | +1.92 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 6.525 | 9.977 | 117.64 | 117.64 | 117.75 | +0.11 | +0.09 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 3.952 | 38.90 | 38.90 | 40.67 | +1.78 | +4.44 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 6.525 | 9.977 | 118.19 | 118.19 | 118.60 | +0.41 | +0.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 3.952 | 54.62 | 54.62 | 57.99 | +3.37 | +6.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 6.525 | 9.977 | 131.27 | 131.27 | 132.81 | +1.54 | +1.18 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.952 | 71.53 | 71.53 | 76.92 | +5.39 | +7.53 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 6.525 | 9.977 | 153.00 | 153.00 | 155.39 | +2.40 | +1.57 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 3.952 | 92.19 | 92.19 | 99.85 | +7.66 | +8.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 6.525 | 9.977 | 178.53 | 178.53 | 182.06 | +3.53 | +1.98 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.952 | 127.34 | 127.34 | 138.75 | +11.42 | +8.97 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 6.525 | 9.977 | 222.31 | 222.31 | 227.65 | +5.34 | +2.40 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 3.952 | 175.74 | 175.74 | 192.08 | +16.34 | +9.30 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 6.525 | 9.977 | 283.36 | 283.36 | 290.97 | +7.61 | +2.69 | +0.00 |

## sky130_fd_sc_hdll ss

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.251 | 148.72 | 148.72 | 144.39 | -4.33 | -2.91 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 6.766 | 9.517 | 195.21 | 195.21 | 190.74 | -4.47 | -2.29 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 3.251 | 155.52 | 155.52 | 151.19 | -4.32 | -2.78 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 6.766 | 9.517 | 202.01 | 202.01 | 197.55 | -4.46 | -2.21 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 3.251 | 177.97 | 177.97 | 173.63 | -4.34 | -2.44 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 6.766 | 9.517 | 224.46 | 224.46 | 219.99 | -4.47 | -1.99 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 3.251 | 245.62 | 245.62 | 241.27 | -4.35 | -1.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 6.766 | 9.517 | 292.12 | 292.11 | 287.64 | -4.48 | -1.53 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.251 | 353.59 | 353.59 | 349.23 | -4.36 | -1.23 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 6.766 | 9.517 | 400.14 | 400.14 | 395.67 | -4.47 | -1.12 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 3.251 | 439.63 | 439.63 | 435.27 | -4.36 | -0.99 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 6.766 | 9.517 | 486.20 | 486.20 | 481.74 | -4.46 | -0.92 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.251 | 611.22 | 611.22 | 606.05 | -5.17 | -0.85 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 6.766 | 9.517 | 658.90 | 658.90 | 653.96 | -4.94 | -0.75 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 3.251 | 937.12 | 937.12 | 929.92 | -7.19 | -0.77 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 6.766 | 9.517 | 989.72 | 989.72 | 983.21 | -6.52 | -0.66 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 3.251 | 1395.79 | 1395.79 | 1385.74 | -10.05 | -0.72 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 6.766 | 9.517 | 1456.57 | 1456.57 | 1447.82 | -8.75 | -0.60 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 3.251 | 2096.81 | 2096.81 | 2082.57 | -14.24 | -0.68 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 6.766 | 9.517 | 2171.57 | 2171.57 | 2159.35 | -12.22 | -0.56 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.251 | 87.68 | 87.68 | 80.81 | -6.86 | -7.83 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 6.766 | 9.517 | 228.06 | 228.06 | 222.16 | -5.89 | -2.58 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 3.251 | 96.39 | 96.39 | 89.57 | -6.83 | -7.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 6.766 | 9.517 | 236.74 | 236.74 | 230.89 | -5.85 | -2.47 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 3.251 | 120.89 | 120.89 | 114.07 | -6.82 | -5.64 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 6.766 | 9.517 | 261.20 | 261.20 | 255.36 | -5.84 | -2.24 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 3.251 | 188.58 | 188.58 | 180.79 | -7.79 | -4.13 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 6.766 | 9.517 | 328.87 | 328.87 | 322.08 | -6.79 | -2.06 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.251 | 287.93 | 287.93 | 277.78 | -10.15 | -3.52 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 6.766 | 9.517 | 429.37 | 429.37 | 421.48 | -7.89 | -1.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 3.251 | 360.84 | 360.84 | 348.90 | -11.94 | -3.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 6.766 | 9.517 | 507.49 | 507.49 | 499.22 | -8.27 | -1.63 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.251 | 501.98 | 501.98 | 486.88 | -15.09 | -3.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 6.766 | 9.517 | 666.92 | 666.92 | 658.16 | -8.75 | -1.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 3.251 | 775.33 | 775.33 | 753.91 | -21.41 | -2.76 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 6.766 | 9.517 | 986.96 | 986.96 | 975.84 | -11.13 | -1.13 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 3.251 | 1165.29 | 1165.29 | 1134.05 | -31.24 | -2.68 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 6.766 | 9.517 | 1448.29 | 1448.29 | 1433.88 | -14.41 | -0.99 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 3.251 | 1764.27 | 1764.27 | 1716.98 | -47.29 | -2.68 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 6.766 | 9.517 | 2166.03 | 2166.03 | 2146.37 | -19.66 | -0.91 | -0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 3.251 | 31.40 | 31.40 | 31.36 | -0.04 | -0.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 6.766 | 9.517 | 92.91 | 92.91 | 92.57 | -0.34 | -0.36 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 0.5 | 3.251 | 31.40 | 31.40 | 31.36 | -0.04 | -0.10 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0281727 | 6.766 | 9.517 | 92.90 | 92.90 | 92.57 | -0.34 | -0.36 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 0.5 | 3.251 | 31.43 | 31.43 | 31.36 | -0.07 | -0.17 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0793701 | 6.766 | 9.517 | 92.90 | 92.90 | 92.57 | -0.34 | -0.36 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 0.5 | 3.251 | 31.47 | 31.47 | 31.43 | -0.04 | -0.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.223607 | 6.766 | 9.517 | 93.02 | 93.02 | 92.66 | -0.36 | -0.39 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 3.251 | 31.50 | 31.50 | 31.47 | -0.03 | -0.08 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 6.766 | 9.517 | 93.17 | 93.17 | 92.79 | -0.37 | -0.40 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 0.5 | 3.251 | 31.51 | 31.51 | 31.55 | +0.03 | +0.08 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.629961 | 6.766 | 9.517 | 93.15 | 93.15 | 92.85 | -0.30 | -0.32 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 3.251 | 33.49 | 33.49 | 34.03 | +0.54 | +1.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 6.766 | 9.517 | 93.76 | 93.76 | 93.86 | +0.10 | +0.11 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 0.5 | 3.251 | 39.77 | 39.77 | 41.09 | +1.32 | +3.29 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.77477 | 6.766 | 9.517 | 98.76 | 98.76 | 99.34 | +0.58 | +0.59 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 0.5 | 3.251 | 49.65 | 49.65 | 51.95 | +2.31 | +4.64 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 2.98 | 6.766 | 9.517 | 107.94 | 107.94 | 109.40 | +1.45 | +1.35 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 0.5 | 3.251 | 65.22 | 65.22 | 69.01 | +3.80 | +5.82 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 5 | 6.766 | 9.517 | 125.34 | 125.34 | 127.65 | +2.30 | +1.84 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 3.251 | 72.65 | 72.65 | 73.33 | +0.67 | +0.92 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 6.766 | 9.517 | 309.34 | 309.34 | 309.73 | +0.39 | +0.13 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 0.5 | 3.251 | 72.53 | 72.53 | 73.31 | +0.79 | +1.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0281727 | 6.766 | 9.517 | 309.40 | 309.40 | 309.72 | +0.32 | +0.10 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 0.5 | 3.251 | 72.41 | 72.41 | 73.32 | +0.91 | +1.26 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0793701 | 6.766 | 9.517 | 309.46 | 309.46 | 309.72 | +0.26 | +0.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 0.5 | 3.251 | 72.65 | 72.65 | 73.95 | +1.30 | +1.78 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.223607 | 6.766 | 9.517 | 309.48 | 309.48 | 309.74 | +0.25 | +0.08 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 3.251 | 79.38 | 79.38 | 83.58 | +4.21 | +5.30 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 6.766 | 9.517 | 309.34 | 309.34 | 309.98 | +0.64 | +0.21 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 0.5 | 3.251 | 89.02 | 89.02 | 94.33 | +5.31 | +5.96 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.629961 | 6.766 | 9.517 | 310.21 | 310.21 | 312.33 | +2.11 | +0.68 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 3.251 | 106.72 | 106.72 | 115.46 | +8.74 | +8.19 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 6.766 | 9.517 | 323.69 | 323.69 | 328.37 | +4.68 | +1.45 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 0.5 | 3.251 | 146.30 | 146.30 | 163.33 | +17.03 | +11.64 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.77477 | 6.766 | 9.517 | 378.92 | 378.92 | 388.00 | +9.08 | +2.40 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 0.5 | 3.251 | 211.80 | 211.80 | 241.50 | +29.70 | +14.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 2.98 | 6.766 | 9.517 | 476.73 | 476.73 | 491.31 | +14.57 | +3.06 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 0.5 | 3.251 | 322.12 | 322.12 | 373.46 | +51.34 | +15.94 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 5 | 6.766 | 9.517 | 638.55 | 638.55 | 662.66 | +24.12 | +3.78 | -0.00 |

## sky130_fd_sc_hdll ff

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 4.337 | 38.64 | 38.64 | 37.80 | -0.84 | -2.11 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.796 | 11.63 | 62.64 | 62.64 | 61.72 | -0.93 | -1.48 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 4.337 | 41.87 | 41.87 | 41.02 | -0.85 | -2.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.796 | 11.63 | 65.86 | 65.86 | 64.92 | -0.94 | -1.43 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 4.337 | 50.63 | 50.63 | 49.77 | -0.86 | -1.70 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.796 | 11.63 | 74.64 | 74.64 | 73.68 | -0.95 | -1.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 4.337 | 67.51 | 67.51 | 66.35 | -1.16 | -1.71 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.796 | 11.63 | 92.36 | 92.36 | 91.20 | -1.16 | -1.26 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 4.337 | 93.57 | 93.57 | 91.86 | -1.72 | -1.84 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.796 | 11.63 | 120.53 | 120.53 | 118.92 | -1.61 | -1.33 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 4.337 | 114.99 | 114.99 | 112.86 | -2.12 | -1.85 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.796 | 11.63 | 143.84 | 143.83 | 141.90 | -1.93 | -1.34 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 4.337 | 137.52 | 137.52 | 134.98 | -2.54 | -1.85 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.796 | 11.63 | 168.46 | 168.46 | 166.22 | -2.25 | -1.33 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 4.337 | 172.55 | 172.55 | 169.39 | -3.16 | -1.83 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.796 | 11.63 | 206.88 | 206.88 | 204.17 | -2.70 | -1.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 4.337 | 192.94 | 192.94 | 189.43 | -3.51 | -1.82 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 7.796 | 11.63 | 229.28 | 229.27 | 226.31 | -2.96 | -1.29 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 4.337 | 217.64 | 217.64 | 213.73 | -3.91 | -1.80 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.796 | 11.63 | 256.41 | 256.41 | 253.15 | -3.25 | -1.27 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 4.337 | 29.79 | 29.79 | 28.87 | -0.92 | -2.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.796 | 11.63 | 73.52 | 73.52 | 72.80 | -0.72 | -0.98 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 4.337 | 33.62 | 33.62 | 32.66 | -0.96 | -2.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.796 | 11.63 | 77.35 | 77.35 | 76.57 | -0.78 | -1.01 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 4.337 | 40.67 | 40.67 | 39.38 | -1.29 | -3.18 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.796 | 11.63 | 84.56 | 84.56 | 83.56 | -0.99 | -1.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 4.337 | 49.32 | 49.32 | 47.26 | -2.06 | -4.17 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.796 | 11.63 | 98.35 | 98.35 | 97.16 | -1.19 | -1.21 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 4.337 | 56.49 | 56.49 | 53.27 | -3.22 | -5.70 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.796 | 11.63 | 122.98 | 122.98 | 121.39 | -1.60 | -1.30 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 4.337 | 54.28 | 54.28 | 49.80 | -4.48 | -8.25 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.796 | 11.63 | 139.69 | 139.69 | 137.70 | -1.99 | -1.43 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 4.337 | 44.33 | 44.33 | 38.41 | -5.92 | -13.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.796 | 11.63 | 152.06 | 152.06 | 149.62 | -2.44 | -1.61 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 4.337 | 15.87 | 15.87 | 7.83 | -8.03 | -20.08 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.796 | 11.63 | 159.95 | 159.95 | 156.72 | -3.23 | -2.02 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 4.337 | -6.91 | -6.91 | -16.22 | -9.31 | -23.28 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 7.796 | 11.63 | 158.68 | 158.68 | 154.85 | -3.83 | -2.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 4.337 | -39.77 | -39.77 | -50.47 | -10.70 | -26.75 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.796 | 11.63 | 151.59 | 151.59 | 147.26 | -4.32 | -2.85 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 0.5 | 4.337 | 13.52 | 13.52 | 13.50 | -0.02 | -0.05 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.01 | 7.796 | 11.63 | 48.93 | 48.93 | 48.83 | -0.10 | -0.20 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 0.5 | 4.337 | 13.51 | 13.51 | 13.49 | -0.01 | -0.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0230506 | 7.796 | 11.63 | 48.92 | 48.92 | 48.82 | -0.10 | -0.20 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 0.5 | 4.337 | 13.52 | 13.52 | 13.54 | +0.02 | +0.05 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.0531329 | 7.796 | 11.63 | 48.93 | 48.93 | 48.82 | -0.11 | -0.22 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 0.5 | 4.337 | 15.07 | 15.07 | 15.21 | +0.15 | +0.37 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.122474 | 7.796 | 11.63 | 49.57 | 49.57 | 49.54 | -0.03 | -0.06 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 0.5 | 4.337 | 18.34 | 18.34 | 18.67 | +0.33 | +0.82 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.282311 | 7.796 | 11.63 | 51.66 | 51.66 | 51.77 | +0.11 | +0.21 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 0.5 | 4.337 | 21.07 | 21.07 | 21.49 | +0.42 | +1.05 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.45 | 7.796 | 11.63 | 53.53 | 53.53 | 53.78 | +0.25 | +0.46 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 0.5 | 4.337 | 23.87 | 23.87 | 24.41 | +0.54 | +1.34 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 0.650743 | 7.796 | 11.63 | 55.82 | 55.82 | 56.17 | +0.36 | +0.64 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 0.5 | 4.337 | 28.19 | 28.19 | 28.95 | +0.76 | +1.89 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1 | 7.796 | 11.63 | 59.84 | 59.84 | 60.46 | +0.62 | +1.03 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 0.5 | 4.337 | 30.68 | 30.68 | 31.64 | +0.96 | +2.41 | +0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.22 | 7.796 | 11.63 | 62.49 | 62.49 | 63.09 | +0.60 | +0.97 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 0.5 | 4.337 | 33.75 | 33.75 | 34.82 | +1.06 | +2.66 | -0.00 |
| ebufn_2__TE_B_Z_enable_A0 | 1.5 | 7.796 | 11.63 | 65.73 | 65.73 | 66.34 | +0.61 | +0.93 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 0.5 | 4.337 | 31.20 | 31.20 | 31.69 | +0.49 | +1.23 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.01 | 7.796 | 11.63 | 112.64 | 112.64 | 112.68 | +0.04 | +0.04 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 0.5 | 4.337 | 31.14 | 31.14 | 31.65 | +0.51 | +1.27 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0230506 | 7.796 | 11.63 | 112.64 | 112.64 | 112.68 | +0.04 | +0.03 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 0.5 | 4.337 | 32.56 | 32.56 | 33.45 | +0.89 | +2.23 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.0531329 | 7.796 | 11.63 | 112.69 | 112.69 | 112.75 | +0.06 | +0.06 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 0.5 | 4.337 | 42.46 | 42.46 | 43.97 | +1.52 | +3.57 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.122474 | 7.796 | 11.63 | 115.88 | 115.88 | 116.29 | +0.41 | +0.35 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 0.5 | 4.337 | 64.28 | 64.28 | 67.85 | +3.57 | +5.55 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.282311 | 7.796 | 11.63 | 137.93 | 137.93 | 139.28 | +1.35 | +0.98 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 0.5 | 4.337 | 88.49 | 88.49 | 93.75 | +5.27 | +5.95 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.45 | 7.796 | 11.63 | 165.41 | 165.41 | 167.57 | +2.16 | +1.31 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 0.5 | 4.337 | 116.28 | 116.28 | 123.70 | +7.42 | +6.38 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 0.650743 | 7.796 | 11.63 | 198.44 | 198.44 | 201.56 | +3.12 | +1.57 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 0.5 | 4.337 | 162.93 | 162.93 | 174.53 | +11.61 | +7.12 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1 | 7.796 | 11.63 | 254.16 | 254.16 | 258.73 | +4.57 | +1.80 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 0.5 | 4.337 | 191.48 | 191.48 | 205.31 | +13.83 | +7.22 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.22 | 7.796 | 11.63 | 287.91 | 287.91 | 293.43 | +5.53 | +1.92 | +0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 0.5 | 4.337 | 227.17 | 227.17 | 243.78 | +16.61 | +7.31 | -0.00 |
| ebufn_2__TE_B_Z_enable_A1 | 1.5 | 7.796 | 11.63 | 329.78 | 329.78 | 336.30 | +6.52 | +1.98 | +0.00 |

## sg13g2_stdcell typ

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.477 | 48.25 | 48.25 | 46.50 | -1.75 | -3.62 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 30 | 35.48 | 111.95 | 111.95 | 110.25 | -1.70 | -1.52 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.477 | 64.41 | 64.41 | 62.60 | -1.81 | -2.80 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 30 | 35.48 | 128.15 | 128.15 | 126.40 | -1.75 | -1.37 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.477 | 77.01 | 77.01 | 74.91 | -2.10 | -2.73 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 30 | 35.48 | 141.28 | 141.28 | 139.36 | -1.93 | -1.36 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.477 | 94.71 | 94.71 | 92.07 | -2.63 | -2.78 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 30 | 35.48 | 160.57 | 160.57 | 158.25 | -2.32 | -1.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.477 | 118.27 | 118.27 | 114.70 | -3.58 | -3.02 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 30 | 35.48 | 186.94 | 186.94 | 183.93 | -3.01 | -1.61 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.477 | 134.74 | 134.74 | 130.36 | -4.38 | -3.25 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 30 | 35.48 | 206.34 | 206.34 | 202.76 | -3.59 | -1.74 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.477 | 147.51 | 147.51 | 142.41 | -5.09 | -3.45 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 30 | 35.48 | 222.06 | 222.06 | 218.00 | -4.06 | -1.83 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.477 | 166.73 | 166.73 | 160.37 | -6.35 | -3.81 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 30 | 35.48 | 247.12 | 247.12 | 242.26 | -4.87 | -1.97 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.477 | 180.91 | 180.91 | 173.45 | -7.46 | -4.12 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 30 | 35.48 | 266.98 | 266.98 | 261.44 | -5.54 | -2.08 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.477 | 191.93 | 191.93 | 183.47 | -8.46 | -4.41 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 30 | 35.48 | 283.48 | 283.48 | 277.33 | -6.15 | -2.17 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.477 | 200.77 | 200.77 | 191.38 | -9.39 | -4.68 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 30 | 35.48 | 297.59 | 297.59 | 290.91 | -6.69 | -2.25 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.477 | 207.95 | 207.95 | 197.70 | -10.25 | -4.93 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 30 | 35.48 | 309.88 | 309.88 | 302.69 | -7.20 | -2.32 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.477 | 213.87 | 213.87 | 202.79 | -11.08 | -5.18 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 30 | 35.48 | 320.75 | 320.75 | 313.10 | -7.65 | -2.39 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.477 | 30.84 | 30.84 | 29.27 | -1.57 | -3.92 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 30 | 35.48 | 115.50 | 115.50 | 114.31 | -1.19 | -1.03 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.477 | 43.74 | 43.74 | 41.40 | -2.34 | -5.36 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 30 | 35.48 | 129.30 | 129.30 | 127.73 | -1.57 | -1.22 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.477 | 51.94 | 51.94 | 48.92 | -3.03 | -5.83 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 30 | 35.48 | 141.80 | 141.80 | 140.07 | -1.74 | -1.23 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.477 | 62.08 | 62.08 | 57.83 | -4.25 | -6.84 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 30 | 35.48 | 166.03 | 166.03 | 164.15 | -1.88 | -1.13 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.477 | 69.65 | 69.65 | 63.20 | -6.44 | -9.25 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 30 | 35.48 | 208.60 | 208.60 | 206.30 | -2.30 | -1.10 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.477 | 68.00 | 68.00 | 59.60 | -8.40 | -12.35 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 30 | 35.48 | 240.88 | 240.88 | 238.14 | -2.73 | -1.14 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.477 | 60.84 | 60.84 | 50.58 | -10.27 | -16.87 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 30 | 35.48 | 266.28 | 266.28 | 263.17 | -3.11 | -1.17 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.477 | 35.92 | 35.92 | 22.22 | -13.70 | -34.26 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 30 | 35.48 | 302.95 | 302.94 | 299.05 | -3.89 | -1.29 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.477 | 1.51 | 1.51 | -15.37 | -16.88 | -42.21 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 30 | 35.48 | 326.35 | 326.35 | 321.73 | -4.62 | -1.42 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.477 | -39.44 | -39.44 | -59.34 | -19.89 | -49.73 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 30 | 35.48 | 340.26 | 340.26 | 334.92 | -5.34 | -1.57 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.477 | -85.38 | -85.38 | -108.24 | -22.86 | -26.78 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 30 | 35.48 | 346.88 | 346.88 | 340.87 | -6.01 | -1.73 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.477 | -135.23 | -135.23 | -160.93 | -25.70 | -19.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 30 | 35.48 | 347.67 | 347.67 | 341.00 | -6.68 | -1.92 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.477 | -188.50 | -188.50 | -216.88 | -28.38 | -15.06 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 30 | 35.48 | 343.60 | 343.60 | 336.30 | -7.29 | -2.12 | -0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.477 | 14.96 | 14.96 | 14.92 | -0.04 | -0.10 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 30 | 35.48 | 92.97 | 92.97 | 92.97 | -0.00 | -0.00 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.477 | 14.99 | 14.99 | 14.98 | -0.01 | -0.02 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 30 | 35.48 | 92.97 | 92.97 | 92.97 | -0.00 | -0.00 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.477 | 15.63 | 15.63 | 15.81 | +0.18 | +0.45 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 30 | 35.48 | 93.02 | 93.02 | 93.03 | +0.01 | +0.01 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.477 | 16.82 | 16.82 | 17.21 | +0.40 | +0.99 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 30 | 35.48 | 93.51 | 93.51 | 93.58 | +0.06 | +0.07 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.477 | 19.38 | 19.38 | 20.06 | +0.69 | +1.71 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 30 | 35.48 | 94.45 | 94.45 | 94.57 | +0.11 | +0.12 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.477 | 21.76 | 21.76 | 22.77 | +1.01 | +2.52 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 30 | 35.48 | 95.39 | 95.39 | 95.55 | +0.17 | +0.18 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.477 | 24.03 | 24.03 | 25.38 | +1.35 | +3.36 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 30 | 35.48 | 96.40 | 96.40 | 96.62 | +0.22 | +0.23 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.477 | 28.20 | 28.20 | 29.98 | +1.78 | +4.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 30 | 35.48 | 98.90 | 98.90 | 99.36 | +0.45 | +0.46 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.477 | 32.04 | 32.04 | 34.23 | +2.19 | +5.46 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 30 | 35.48 | 101.58 | 101.58 | 102.41 | +0.82 | +0.81 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.477 | 35.63 | 35.63 | 38.24 | +2.61 | +6.52 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 30 | 35.48 | 104.72 | 104.72 | 105.58 | +0.86 | +0.82 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.477 | 39.05 | 39.05 | 41.99 | +2.94 | +7.36 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 30 | 35.48 | 107.75 | 107.75 | 108.96 | +1.21 | +1.12 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.477 | 42.29 | 42.29 | 45.63 | +3.33 | +7.88 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 30 | 35.48 | 110.99 | 110.99 | 112.15 | +1.16 | +1.05 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.477 | 45.39 | 45.39 | 49.19 | +3.81 | +8.39 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 30 | 35.48 | 114.11 | 114.11 | 115.57 | +1.46 | +1.28 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.477 | 18.96 | 18.96 | 19.28 | +0.32 | +0.81 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 30 | 35.48 | 134.54 | 134.54 | 134.55 | +0.00 | +0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.477 | 20.81 | 20.81 | 21.86 | +1.04 | +2.61 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 30 | 35.48 | 134.54 | 134.54 | 134.55 | +0.01 | +0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.477 | 25.11 | 25.11 | 26.70 | +1.59 | +3.98 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 30 | 35.48 | 134.68 | 134.67 | 134.74 | +0.07 | +0.05 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.477 | 33.93 | 33.93 | 36.77 | +2.84 | +7.10 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 30 | 35.48 | 139.38 | 139.38 | 139.89 | +0.51 | +0.37 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.477 | 52.28 | 52.28 | 57.34 | +5.06 | +9.68 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 30 | 35.48 | 160.89 | 160.89 | 162.25 | +1.37 | +0.85 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.477 | 70.20 | 70.20 | 77.23 | +7.03 | +10.01 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 30 | 35.48 | 187.81 | 187.81 | 189.76 | +1.95 | +1.04 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.477 | 87.42 | 87.42 | 96.39 | +8.97 | +10.27 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 30 | 35.48 | 213.93 | 213.93 | 216.57 | +2.65 | +1.24 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.477 | 120.15 | 120.15 | 132.70 | +12.56 | +10.45 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 30 | 35.48 | 264.70 | 264.70 | 268.49 | +3.79 | +1.43 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.477 | 150.94 | 150.94 | 167.37 | +16.44 | +10.89 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 30 | 35.48 | 313.49 | 313.49 | 318.17 | +4.69 | +1.49 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.477 | 180.93 | 180.93 | 200.96 | +20.03 | +11.07 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 30 | 35.48 | 360.46 | 360.46 | 366.13 | +5.67 | +1.57 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.477 | 210.16 | 210.16 | 233.84 | +23.68 | +11.27 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 30 | 35.48 | 405.88 | 405.88 | 412.54 | +6.66 | +1.64 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.477 | 238.74 | 238.74 | 265.93 | +27.20 | +11.39 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 30 | 35.48 | 450.06 | 450.06 | 457.58 | +7.53 | +1.67 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.477 | 266.93 | 266.93 | 297.61 | +30.68 | +11.49 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 30 | 35.48 | 493.15 | 493.15 | 501.53 | +8.38 | +1.70 | +0.00 |

## sg13g2_stdcell slow

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.445 | 72.65 | 72.65 | 69.96 | -2.68 | -3.69 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 30 | 35.44 | 176.85 | 176.85 | 174.25 | -2.60 | -1.47 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.445 | 89.89 | 89.89 | 87.19 | -2.70 | -3.00 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 30 | 35.44 | 194.10 | 194.10 | 191.48 | -2.62 | -1.35 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.445 | 106.66 | 106.66 | 103.89 | -2.77 | -2.60 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 30 | 35.44 | 210.92 | 210.92 | 208.25 | -2.66 | -1.26 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.445 | 132.99 | 132.99 | 129.69 | -3.29 | -2.48 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 30 | 35.44 | 238.27 | 238.27 | 235.28 | -2.99 | -1.26 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.445 | 169.64 | 169.64 | 165.34 | -4.30 | -2.54 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 30 | 35.44 | 277.93 | 277.93 | 274.18 | -3.76 | -1.35 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.445 | 196.16 | 196.16 | 190.92 | -5.24 | -2.67 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 30 | 35.44 | 307.24 | 307.24 | 302.81 | -4.43 | -1.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.445 | 217.13 | 217.13 | 211.04 | -6.09 | -2.80 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 30 | 35.44 | 331.20 | 331.20 | 326.19 | -5.01 | -1.51 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.445 | 249.48 | 249.48 | 241.88 | -7.60 | -3.05 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 30 | 35.44 | 369.69 | 369.69 | 363.66 | -6.03 | -1.63 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.445 | 274.17 | 274.17 | 265.25 | -8.91 | -3.25 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 30 | 35.44 | 400.58 | 400.58 | 393.71 | -6.87 | -1.72 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.445 | 294.10 | 294.10 | 284.00 | -10.10 | -3.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 30 | 35.44 | 426.68 | 426.67 | 419.06 | -7.61 | -1.78 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.445 | 310.74 | 310.74 | 299.55 | -11.19 | -3.60 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 30 | 35.44 | 449.38 | 449.38 | 441.12 | -8.26 | -1.84 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.445 | 324.90 | 324.90 | 312.69 | -12.20 | -3.76 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 30 | 35.44 | 469.50 | 469.50 | 460.65 | -8.85 | -1.88 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.445 | 337.16 | 337.16 | 323.98 | -13.19 | -3.91 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 30 | 35.44 | 487.62 | 487.62 | 478.23 | -9.39 | -1.93 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.445 | 44.14 | 44.14 | 41.84 | -2.30 | -5.22 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 30 | 35.44 | 177.15 | 177.15 | 175.42 | -1.73 | -0.98 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.445 | 60.27 | 60.27 | 57.55 | -2.72 | -4.51 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 30 | 35.44 | 193.41 | 193.41 | 191.35 | -2.06 | -1.06 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.445 | 73.09 | 73.09 | 69.63 | -3.46 | -4.74 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 30 | 35.44 | 207.64 | 207.64 | 205.33 | -2.31 | -1.11 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.445 | 91.18 | 91.18 | 86.48 | -4.71 | -5.16 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 30 | 35.44 | 234.71 | 234.71 | 232.12 | -2.60 | -1.11 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.445 | 113.52 | 113.52 | 106.50 | -7.02 | -6.19 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 30 | 35.44 | 287.81 | 287.81 | 284.97 | -2.84 | -0.99 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.445 | 125.39 | 125.39 | 116.17 | -9.22 | -7.35 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 30 | 35.44 | 335.82 | 335.82 | 332.52 | -3.30 | -0.98 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.445 | 130.72 | 130.72 | 119.43 | -11.30 | -8.64 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 30 | 35.44 | 376.59 | 376.59 | 372.86 | -3.73 | -0.99 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.445 | 128.55 | 128.55 | 113.34 | -15.22 | -11.84 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 30 | 35.44 | 443.17 | 443.17 | 438.64 | -4.53 | -1.02 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.445 | 114.79 | 114.79 | 95.88 | -18.91 | -16.48 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 30 | 35.44 | 495.54 | 495.54 | 490.21 | -5.33 | -1.08 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.445 | 92.93 | 92.93 | 70.40 | -22.53 | -24.24 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 30 | 35.44 | 537.43 | 537.43 | 531.34 | -6.09 | -1.13 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.445 | 64.78 | 64.78 | 38.75 | -26.03 | -40.18 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 30 | 35.44 | 571.17 | 571.17 | 564.32 | -6.85 | -1.20 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.445 | 31.72 | 31.72 | 2.28 | -29.44 | -73.60 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 30 | 35.44 | 598.21 | 598.21 | 590.62 | -7.58 | -1.27 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.445 | -5.59 | -5.59 | -38.33 | -32.74 | -81.84 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 30 | 35.44 | 619.71 | 619.71 | 611.41 | -8.30 | -1.34 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.445 | 23.91 | 23.91 | 23.88 | -0.03 | -0.06 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 30 | 35.44 | 152.32 | 152.32 | 152.32 | +0.00 | +0.00 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.445 | 23.92 | 23.92 | 23.89 | -0.03 | -0.09 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 30 | 35.44 | 152.32 | 152.32 | 152.32 | +0.00 | +0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.445 | 23.93 | 23.93 | 23.96 | +0.03 | +0.08 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 30 | 35.44 | 152.33 | 152.33 | 152.33 | -0.00 | -0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.445 | 25.09 | 25.09 | 25.41 | +0.32 | +0.80 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 30 | 35.44 | 152.41 | 152.41 | 152.43 | +0.02 | +0.02 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.445 | 27.61 | 27.61 | 28.34 | +0.73 | +1.82 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 30 | 35.44 | 153.39 | 153.39 | 153.47 | +0.08 | +0.05 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.445 | 30.27 | 30.27 | 31.47 | +1.20 | +2.99 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 30 | 35.44 | 154.23 | 154.23 | 154.45 | +0.23 | +0.15 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.445 | 32.96 | 32.96 | 34.45 | +1.49 | +3.73 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 30 | 35.44 | 154.99 | 154.99 | 155.13 | +0.14 | +0.09 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.445 | 38.07 | 38.07 | 39.95 | +1.88 | +4.70 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 30 | 35.44 | 156.81 | 156.81 | 157.19 | +0.37 | +0.24 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.445 | 42.72 | 42.72 | 45.17 | +2.45 | +5.74 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 30 | 35.44 | 159.12 | 159.12 | 159.57 | +0.45 | +0.28 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.445 | 47.13 | 47.13 | 50.14 | +3.01 | +6.39 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 30 | 35.44 | 161.70 | 161.70 | 162.37 | +0.68 | +0.42 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.445 | 51.33 | 51.33 | 54.80 | +3.46 | +6.75 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 30 | 35.44 | 164.51 | 164.51 | 165.48 | +0.97 | +0.59 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.445 | 55.25 | 55.25 | 59.26 | +4.01 | +7.26 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 30 | 35.44 | 167.43 | 167.43 | 168.71 | +1.28 | +0.77 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.445 | 59.05 | 59.05 | 63.55 | +4.50 | +7.61 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 30 | 35.44 | 170.55 | 170.55 | 171.98 | +1.43 | +0.84 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.445 | 29.23 | 29.23 | 29.74 | +0.51 | +1.28 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 30 | 35.44 | 208.48 | 208.48 | 208.48 | +0.01 | +0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.445 | 29.17 | 29.17 | 30.08 | +0.91 | +2.28 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 30 | 35.44 | 208.47 | 208.47 | 208.48 | +0.01 | +0.00 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.445 | 32.15 | 32.15 | 33.77 | +1.62 | +4.05 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 30 | 35.44 | 208.48 | 208.48 | 208.49 | +0.01 | +0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.445 | 40.57 | 40.57 | 43.25 | +2.68 | +6.60 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 30 | 35.44 | 208.93 | 208.93 | 209.11 | +0.18 | +0.09 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.445 | 58.62 | 58.62 | 63.71 | +5.09 | +8.68 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 30 | 35.44 | 220.43 | 220.43 | 221.49 | +1.06 | +0.48 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.445 | 77.31 | 77.31 | 84.64 | +7.33 | +9.48 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 30 | 35.44 | 241.97 | 241.97 | 243.84 | +1.87 | +0.77 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.445 | 95.86 | 95.86 | 105.27 | +9.41 | +9.82 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 30 | 35.44 | 268.88 | 268.88 | 271.58 | +2.70 | +1.01 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.445 | 131.99 | 131.99 | 145.68 | +13.70 | +10.38 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 30 | 35.44 | 323.00 | 323.00 | 326.78 | +3.78 | +1.17 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.445 | 167.24 | 167.24 | 184.88 | +17.64 | +10.55 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 30 | 35.44 | 375.91 | 375.91 | 380.85 | +4.94 | +1.31 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.445 | 201.59 | 201.59 | 223.16 | +21.58 | +10.70 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 30 | 35.44 | 427.71 | 427.71 | 433.79 | +6.08 | +1.42 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.445 | 235.17 | 235.17 | 260.89 | +25.73 | +10.94 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 30 | 35.44 | 478.51 | 478.51 | 485.64 | +7.13 | +1.49 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.445 | 268.09 | 268.09 | 298.10 | +30.01 | +11.20 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 30 | 35.44 | 528.26 | 528.26 | 536.42 | +8.16 | +1.54 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.445 | 300.79 | 300.79 | 335.14 | +34.35 | +11.42 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 30 | 35.44 | 577.21 | 577.21 | 586.33 | +9.13 | +1.58 | +0.00 |

## sg13g2_stdcell fast

### Delay

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.575 | 33.69 | 33.69 | 32.69 | -1.01 | -2.51 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 23.8 | 29.37 | 68.62 | 68.62 | 67.64 | -0.99 | -1.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.575 | 46.40 | 46.40 | 45.19 | -1.21 | -2.60 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 23.8 | 29.37 | 81.67 | 81.67 | 80.55 | -1.12 | -1.37 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.575 | 54.41 | 54.41 | 52.96 | -1.45 | -2.66 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 23.8 | 29.37 | 90.45 | 90.45 | 89.15 | -1.30 | -1.43 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.575 | 65.31 | 65.31 | 63.45 | -1.86 | -2.85 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 23.8 | 29.37 | 102.61 | 102.61 | 101.00 | -1.61 | -1.57 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.575 | 79.19 | 79.19 | 76.64 | -2.54 | -3.21 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 23.8 | 29.37 | 119.15 | 119.15 | 117.07 | -2.08 | -1.74 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.575 | 88.40 | 88.40 | 85.27 | -3.12 | -3.53 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 23.8 | 29.37 | 131.04 | 131.04 | 128.57 | -2.47 | -1.88 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.575 | 95.16 | 95.16 | 91.51 | -3.65 | -3.84 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 23.8 | 29.37 | 140.41 | 140.41 | 137.61 | -2.80 | -1.99 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.575 | 104.46 | 104.46 | 99.88 | -4.58 | -4.38 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 23.8 | 29.37 | 154.70 | 154.70 | 151.32 | -3.38 | -2.18 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.575 | 110.35 | 110.35 | 104.95 | -5.40 | -4.89 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 23.8 | 29.37 | 165.29 | 165.29 | 161.42 | -3.87 | -2.34 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.575 | 114.09 | 114.09 | 107.94 | -6.15 | -5.39 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 23.8 | 29.37 | 173.48 | 173.48 | 169.17 | -4.31 | -2.48 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.575 | 116.33 | 116.33 | 109.49 | -6.84 | -5.88 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 23.8 | 29.37 | 179.98 | 179.97 | 175.27 | -4.70 | -2.61 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.575 | 117.44 | 117.44 | 109.95 | -7.49 | -6.38 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 23.8 | 29.37 | 185.17 | 185.17 | 180.11 | -5.06 | -2.73 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.575 | 117.67 | 117.67 | 109.56 | -8.11 | -6.89 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 23.8 | 29.37 | 189.36 | 189.36 | 183.96 | -5.40 | -2.85 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.575 | 21.67 | 21.67 | 20.67 | -1.00 | -2.49 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 23.8 | 29.37 | 64.11 | 64.11 | 63.41 | -0.69 | -1.08 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.575 | 29.45 | 29.45 | 27.79 | -1.66 | -4.14 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 23.8 | 29.37 | 75.13 | 75.13 | 74.23 | -0.90 | -1.20 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.575 | 32.76 | 32.76 | 30.57 | -2.19 | -5.47 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 23.8 | 29.37 | 85.60 | 85.60 | 84.61 | -0.99 | -1.15 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.575 | 33.43 | 33.43 | 30.31 | -3.12 | -7.80 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 23.8 | 29.37 | 102.28 | 102.28 | 101.04 | -1.24 | -1.22 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.575 | 23.14 | 23.14 | 18.36 | -4.77 | -11.93 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 23.8 | 29.37 | 122.46 | 122.46 | 120.78 | -1.68 | -1.37 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.575 | 4.69 | 4.69 | -1.56 | -6.25 | -15.63 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 23.8 | 29.37 | 132.30 | 132.30 | 130.23 | -2.07 | -1.57 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.575 | -18.54 | -18.54 | -26.13 | -7.59 | -18.97 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 23.8 | 29.37 | 135.52 | 135.52 | 133.07 | -2.45 | -1.81 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.575 | -74.06 | -74.06 | -84.07 | -10.01 | -13.51 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 23.8 | 29.37 | 128.78 | 128.78 | 125.63 | -3.15 | -2.45 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.575 | -137.57 | -137.57 | -149.80 | -12.23 | -8.89 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 23.8 | 29.37 | 110.13 | 110.13 | 106.33 | -3.79 | -3.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.575 | -206.61 | -206.61 | -220.97 | -14.36 | -6.95 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 23.8 | 29.37 | 83.19 | 83.19 | 78.78 | -4.41 | -5.30 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.575 | -279.89 | -279.89 | -296.13 | -16.24 | -5.80 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 23.8 | 29.37 | 50.02 | 50.02 | 44.95 | -5.07 | -10.14 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.575 | -356.32 | -356.32 | -374.44 | -18.12 | -5.09 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 23.8 | 29.37 | 11.79 | 11.79 | 6.20 | -5.59 | -13.99 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.575 | -435.64 | -435.64 | -455.55 | -19.91 | -4.57 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 23.8 | 29.37 | -30.57 | -30.57 | -36.67 | -6.11 | -15.27 | +0.00 |

### Slew

| Group | Slew (ns) | Load (fF) | Index (fF) | Written (ps) | DC (ps) | Driven (ps) | Driven less DC (ps) | Driven less DC (%) | DC against written (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 1 | 6.575 | 10.34 | 10.34 | 10.33 | -0.01 | -0.03 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0186 | 23.8 | 29.37 | 53.35 | 53.35 | 53.35 | -0.00 | -0.00 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 1 | 6.575 | 10.80 | 10.80 | 10.90 | +0.10 | +0.24 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0576 | 23.8 | 29.37 | 53.39 | 53.39 | 53.40 | +0.01 | +0.02 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 1 | 6.575 | 11.40 | 11.40 | 11.60 | +0.20 | +0.49 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.0966 | 23.8 | 29.37 | 53.70 | 53.70 | 53.75 | +0.04 | +0.08 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 1 | 6.575 | 12.66 | 12.66 | 13.00 | +0.34 | +0.84 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.174 | 23.8 | 29.37 | 54.24 | 54.24 | 54.32 | +0.08 | +0.15 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 1 | 6.575 | 15.05 | 15.05 | 15.62 | +0.57 | +1.42 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.3294 | 23.8 | 29.37 | 55.36 | 55.36 | 55.47 | +0.11 | +0.20 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 1 | 6.575 | 17.24 | 17.24 | 18.08 | +0.84 | +2.10 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.4851 | 23.8 | 29.37 | 56.61 | 56.61 | 56.85 | +0.23 | +0.41 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 1 | 6.575 | 19.24 | 19.24 | 20.29 | +1.05 | +2.62 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.6408 | 23.8 | 29.37 | 58.17 | 58.17 | 58.54 | +0.37 | +0.63 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 1 | 6.575 | 22.98 | 22.98 | 24.44 | +1.46 | +3.65 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 0.9519 | 23.8 | 29.37 | 61.43 | 61.43 | 62.01 | +0.58 | +0.95 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 1 | 6.575 | 26.47 | 26.47 | 28.30 | +1.83 | +4.58 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.263 | 23.8 | 29.37 | 64.68 | 64.68 | 65.41 | +0.73 | +1.13 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 1 | 6.575 | 29.73 | 29.73 | 31.86 | +2.12 | +5.31 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.574 | 23.8 | 29.37 | 67.98 | 67.98 | 68.82 | +0.84 | +1.23 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 1 | 6.575 | 32.81 | 32.81 | 35.30 | +2.49 | +6.22 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 1.8852 | 23.8 | 29.37 | 71.19 | 71.19 | 72.25 | +1.06 | +1.49 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 1 | 6.575 | 35.71 | 35.71 | 38.60 | +2.88 | +7.21 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.196 | 23.8 | 29.37 | 74.37 | 74.37 | 75.84 | +1.47 | +1.97 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 1 | 6.575 | 38.56 | 38.56 | 41.77 | +3.21 | +8.02 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A0 | 2.5074 | 23.8 | 29.37 | 77.66 | 77.66 | 79.19 | +1.54 | +1.98 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 1 | 6.575 | 12.63 | 12.63 | 12.91 | +0.28 | +0.69 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0186 | 23.8 | 29.37 | 70.35 | 70.35 | 70.37 | +0.03 | +0.04 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 1 | 6.575 | 16.60 | 16.60 | 17.43 | +0.84 | +2.09 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0576 | 23.8 | 29.37 | 70.76 | 70.76 | 70.88 | +0.12 | +0.17 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 1 | 6.575 | 21.30 | 21.30 | 22.71 | +1.41 | +3.52 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.0966 | 23.8 | 29.37 | 74.02 | 74.02 | 74.35 | +0.33 | +0.44 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 1 | 6.575 | 31.16 | 31.16 | 33.53 | +2.36 | +5.91 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.174 | 23.8 | 29.37 | 85.90 | 85.90 | 86.67 | +0.77 | +0.90 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 1 | 6.575 | 50.16 | 50.16 | 54.21 | +4.05 | +8.08 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.3294 | 23.8 | 29.37 | 112.77 | 112.77 | 114.14 | +1.37 | +1.21 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 1 | 6.575 | 67.67 | 67.67 | 73.44 | +5.77 | +8.53 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.4851 | 23.8 | 29.37 | 138.54 | 138.54 | 140.62 | +2.08 | +1.50 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 1 | 6.575 | 84.39 | 84.39 | 91.90 | +7.52 | +8.91 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.6408 | 23.8 | 29.37 | 163.31 | 163.31 | 165.85 | +2.53 | +1.55 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 1 | 6.575 | 116.17 | 116.17 | 126.66 | +10.49 | +9.03 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 0.9519 | 23.8 | 29.37 | 210.35 | 210.35 | 213.78 | +3.42 | +1.63 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 1 | 6.575 | 146.10 | 146.10 | 159.42 | +13.31 | +9.11 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.263 | 23.8 | 29.37 | 254.39 | 254.39 | 258.68 | +4.29 | +1.69 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 1 | 6.575 | 174.79 | 174.79 | 190.85 | +16.06 | +9.19 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.574 | 23.8 | 29.37 | 296.27 | 296.27 | 301.32 | +5.05 | +1.71 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 1 | 6.575 | 202.60 | 202.60 | 221.31 | +18.71 | +9.24 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 1.8852 | 23.8 | 29.37 | 336.46 | 336.46 | 342.27 | +5.81 | +1.73 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 1 | 6.575 | 229.65 | 229.65 | 250.99 | +21.34 | +9.29 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.196 | 23.8 | 29.37 | 375.23 | 375.23 | 381.74 | +6.51 | +1.73 | +0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 1 | 6.575 | 256.16 | 256.16 | 280.08 | +23.92 | +9.34 | -0.00 |
| sg13g2_ebufn_2__TE_B_Z_enable_A1 | 2.5074 | 23.8 | 29.37 | 412.84 | 412.84 | 420.09 | +7.25 | +1.76 | -0.00 |

## Inputs

Each written library was read for its C_Z and its tables at the points. Its run record names the commit it was written at.

| Library | Corner | Configuration | Written library | Written at | C_Z (fF) |
|---|---|---|---|---|---:|
| sky130_fd_sc_hd | tt | configs/tt.toml | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | `1af51aa` | 3.081 |
| sky130_fd_sc_hd | ss | configs/ss.toml | `build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` | `1af51aa` | 3.166 |
| sky130_fd_sc_hd | ff | configs/ff.toml | `build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` | `1af51aa` | 2.998 |
| sky130_fd_sc_hd | tt_extracted | configs/tt_extracted.toml | `build/lib/sky130_fd_sc_hd/tt_extracted/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | `760acdd+changes` | 5.002 |
| sky130_fd_sc_hd | ss_extracted | configs/ss_extracted.toml | `build/lib/sky130_fd_sc_hd/ss_extracted/emrix_sky130_fd_sc_hd__ss_100C_1v60.lib` | `760acdd+changes` | 5.252 |
| sky130_fd_sc_hd | ff_extracted | configs/ff_extracted.toml | `build/lib/sky130_fd_sc_hd/ff_extracted/emrix_sky130_fd_sc_hd__ff_n40C_1v95.lib` | `760acdd+changes` | 4.774 |
| sky130_fd_sc_hdll | tt | configs/hdll_tt.toml | `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib` | `1af51aa` | 3.452 |
| sky130_fd_sc_hdll | ss | configs/hdll_ss.toml | `build/lib/sky130_fd_sc_hdll/ss/emrix_sky130_fd_sc_hdll__ss_n40C_1v44.lib` | `1af51aa` | 2.751 |
| sky130_fd_sc_hdll | ff | configs/hdll_ff.toml | `build/lib/sky130_fd_sc_hdll/ff/emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib` | `1af51aa` | 3.837 |
| sg13g2_stdcell | typ | configs/ihp_typ.toml | `build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell_typ_1p20V_25C.lib` | `1af51aa` | 5.477 |
| sg13g2_stdcell | slow | configs/ihp_slow.toml | `build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell_slow_1p08V_125C.lib` | `1af51aa` | 5.445 |
| sg13g2_stdcell | fast | configs/ihp_fast.toml | `build/lib/sg13g2_stdcell/fast/emrix_sg13g2_stdcell_fast_1p32V_m40C.lib` | `1af51aa` | 5.575 |

## Decks

Of the 48 decks, 48 were simulated in 240 core-seconds of ngspice and 0 were read from the cache.

| Deck | Points | Run |
|---|---:|---|
| sky130_fd_sc_hd/tt/ebufn_2__TE_B_Z_enable_A0_dc | 18 | simulated |
| sky130_fd_sc_hd/tt/ebufn_2__TE_B_Z_enable_A0_driven | 18 | simulated |
| sky130_fd_sc_hd/tt/ebufn_2__TE_B_Z_enable_A1_dc | 18 | simulated |
| sky130_fd_sc_hd/tt/ebufn_2__TE_B_Z_enable_A1_driven | 18 | simulated |
| sky130_fd_sc_hd/ss/ebufn_2__TE_B_Z_enable_A0_dc | 22 | simulated |
| sky130_fd_sc_hd/ss/ebufn_2__TE_B_Z_enable_A0_driven | 22 | simulated |
| sky130_fd_sc_hd/ss/ebufn_2__TE_B_Z_enable_A1_dc | 22 | simulated |
| sky130_fd_sc_hd/ss/ebufn_2__TE_B_Z_enable_A1_driven | 22 | simulated |
| sky130_fd_sc_hd/ff/ebufn_2__TE_B_Z_enable_A0_dc | 20 | simulated |
| sky130_fd_sc_hd/ff/ebufn_2__TE_B_Z_enable_A0_driven | 20 | simulated |
| sky130_fd_sc_hd/ff/ebufn_2__TE_B_Z_enable_A1_dc | 20 | simulated |
| sky130_fd_sc_hd/ff/ebufn_2__TE_B_Z_enable_A1_driven | 20 | simulated |
| sky130_fd_sc_hd/tt_extracted/ebufn_2__TE_B_Z_enable_A0_dc | 18 | simulated |
| sky130_fd_sc_hd/tt_extracted/ebufn_2__TE_B_Z_enable_A0_driven | 18 | simulated |
| sky130_fd_sc_hd/tt_extracted/ebufn_2__TE_B_Z_enable_A1_dc | 18 | simulated |
| sky130_fd_sc_hd/tt_extracted/ebufn_2__TE_B_Z_enable_A1_driven | 18 | simulated |
| sky130_fd_sc_hd/ss_extracted/ebufn_2__TE_B_Z_enable_A0_dc | 22 | simulated |
| sky130_fd_sc_hd/ss_extracted/ebufn_2__TE_B_Z_enable_A0_driven | 22 | simulated |
| sky130_fd_sc_hd/ss_extracted/ebufn_2__TE_B_Z_enable_A1_dc | 22 | simulated |
| sky130_fd_sc_hd/ss_extracted/ebufn_2__TE_B_Z_enable_A1_driven | 22 | simulated |
| sky130_fd_sc_hd/ff_extracted/ebufn_2__TE_B_Z_enable_A0_dc | 20 | simulated |
| sky130_fd_sc_hd/ff_extracted/ebufn_2__TE_B_Z_enable_A0_driven | 20 | simulated |
| sky130_fd_sc_hd/ff_extracted/ebufn_2__TE_B_Z_enable_A1_dc | 20 | simulated |
| sky130_fd_sc_hd/ff_extracted/ebufn_2__TE_B_Z_enable_A1_driven | 20 | simulated |
| sky130_fd_sc_hdll/tt/ebufn_2__TE_B_Z_enable_A0_dc | 18 | simulated |
| sky130_fd_sc_hdll/tt/ebufn_2__TE_B_Z_enable_A0_driven | 18 | simulated |
| sky130_fd_sc_hdll/tt/ebufn_2__TE_B_Z_enable_A1_dc | 18 | simulated |
| sky130_fd_sc_hdll/tt/ebufn_2__TE_B_Z_enable_A1_driven | 18 | simulated |
| sky130_fd_sc_hdll/ss/ebufn_2__TE_B_Z_enable_A0_dc | 20 | simulated |
| sky130_fd_sc_hdll/ss/ebufn_2__TE_B_Z_enable_A0_driven | 20 | simulated |
| sky130_fd_sc_hdll/ss/ebufn_2__TE_B_Z_enable_A1_dc | 20 | simulated |
| sky130_fd_sc_hdll/ss/ebufn_2__TE_B_Z_enable_A1_driven | 20 | simulated |
| sky130_fd_sc_hdll/ff/ebufn_2__TE_B_Z_enable_A0_dc | 20 | simulated |
| sky130_fd_sc_hdll/ff/ebufn_2__TE_B_Z_enable_A0_driven | 20 | simulated |
| sky130_fd_sc_hdll/ff/ebufn_2__TE_B_Z_enable_A1_dc | 20 | simulated |
| sky130_fd_sc_hdll/ff/ebufn_2__TE_B_Z_enable_A1_driven | 20 | simulated |
| sg13g2_stdcell/typ/sg13g2_ebufn_2__TE_B_Z_enable_A0_dc | 26 | simulated |
| sg13g2_stdcell/typ/sg13g2_ebufn_2__TE_B_Z_enable_A0_driven | 26 | simulated |
| sg13g2_stdcell/typ/sg13g2_ebufn_2__TE_B_Z_enable_A1_dc | 26 | simulated |
| sg13g2_stdcell/typ/sg13g2_ebufn_2__TE_B_Z_enable_A1_driven | 26 | simulated |
| sg13g2_stdcell/slow/sg13g2_ebufn_2__TE_B_Z_enable_A0_dc | 26 | simulated |
| sg13g2_stdcell/slow/sg13g2_ebufn_2__TE_B_Z_enable_A0_driven | 26 | simulated |
| sg13g2_stdcell/slow/sg13g2_ebufn_2__TE_B_Z_enable_A1_dc | 26 | simulated |
| sg13g2_stdcell/slow/sg13g2_ebufn_2__TE_B_Z_enable_A1_driven | 26 | simulated |
| sg13g2_stdcell/fast/sg13g2_ebufn_2__TE_B_Z_enable_A0_dc | 26 | simulated |
| sg13g2_stdcell/fast/sg13g2_ebufn_2__TE_B_Z_enable_A0_driven | 26 | simulated |
| sg13g2_stdcell/fast/sg13g2_ebufn_2__TE_B_Z_enable_A1_dc | 26 | simulated |
| sg13g2_stdcell/fast/sg13g2_ebufn_2__TE_B_Z_enable_A1_driven | 26 | simulated |

## Run

You can repeat the run with these commands from the repository root. The libraries need only be written once.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix characterize --config configs/ss.toml
python3 -m emrix characterize --config configs/ff.toml
python3 -m emrix characterize --config configs/tt_extracted.toml
python3 -m emrix characterize --config configs/ss_extracted.toml
python3 -m emrix characterize --config configs/ff_extracted.toml
python3 -m emrix characterize --config configs/hdll_tt.toml
python3 -m emrix characterize --config configs/hdll_ss.toml
python3 -m emrix characterize --config configs/hdll_ff.toml
python3 -m emrix characterize --config configs/ihp_typ.toml
python3 -m emrix characterize --config configs/ihp_slow.toml
python3 -m emrix characterize --config configs/ihp_fast.toml
python3 -m emrix report enable --jobs 3
```
