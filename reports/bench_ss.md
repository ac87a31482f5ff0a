# Regression bench ss

This report was written by `emrix bench configs/tt.toml configs/ss_bench.toml --name ss --out reports --jobs 2` at commit eb6f4b1 with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate moves the corner, so the drift is reported with its sign and not judged against the option bound. The median delay of every timing group must move the way the corner does.

| Side | Configuration | Corner | View | Models | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | plain | `libs.tech/combined/sky130.lib.spice` tt | none | `emrix/decks` | 76 | 0 | 76 | 0 |
| candidate | `configs/ss_bench.toml` | ss | plain | `libs.tech/combined/sky130.lib.spice` ss | none | `emrix/decks` | 76 | 0 | 76 | 0 |

Result: every timing group's median delay moved slower, as the corner should.

The load index of each pin below is the deck load plus the pin's own capacitance C_Z of its run, and C_Z differs between runs. Its tables are therefore compared on the deck grid, the index less that run's C_Z on each side, and C_Z's own move is the pin's capacitance drift.

| Pin | Baseline C_Z (fF) | Candidate C_Z (fF) | Drift % |
|---|---|---|---|
| ebufn_2 Z | 3.0811 | 3.1662 | +2.76 |

814 tables have other indexes in the candidate, so the candidate was looked up bilinearly at the baseline's points. Every baseline point lies inside the candidate's tables.

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time. Internal energy crosses zero inside a table, so an energy is taken against the baseline or 1 fJ and a leakage against the baseline or 0.01 pW, whichever is larger.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Direction |
|---|---|---|---|---|
| delay | 8652 | +398.44 | +45.58 | slower |
| slew | 8528 | +68.83 | +38.58 | slower |
| output_current | 17052 | +397.27 | +42.38 | slower |
| receiver_capacitance1 | 8986 | -17.60 | -3.76 | smaller |
| receiver_capacitance2 | 8986 | -23.73 | -5.23 | smaller |
| capacitance | 52 | -8.78 | -2.53 | smaller |
| leakage_power | 68 | +1938.31 | +24.07 | larger |
| internal_power | 8896 | -262.46 | -20.67 | smaller |

## Limits that moved

| Cell | Pin | Limit | Baseline | Set by | Candidate | Set by |
|---|---|---|---|---|---|---|
| a221oi_1 | A1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | A2 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | B1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | B2 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | C1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | Y | max_capacitance | 0.05494162 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.1182656 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | Y | max_capacitance | 1.38154 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 2.825175 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | TE_B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | Z | max_capacitance | 0.1254372 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.263987 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | Z | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | CIN | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | COUT | max_capacitance | 0.2929786 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.629435 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | COUT | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | SUM | max_capacitance | 0.288401 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.6210426 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | SUM | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | A0 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | A1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | S | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | Y | max_capacitance | 0.06867453 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.1426797 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | C_N | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | Y | max_capacitance | 0.1464943 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.3196816 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |

## Points outside the candidate's tables

Every baseline point lies inside the candidate's tables.

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent. A row of a cell alone holds its leakage_power states and cell_leakage_power, and a row with internal_power holds that group's rise_power and fall_power.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance | leakage_power | internal_power |
|---|---|---|---|---|---|---|---|---|
| a221oi_1 |  |  |  |  |  |  | +1938.31 / +69.80 |  |
| a221oi_1 A1 |  |  |  | -9.12 / -3.24 | -19.71 / -5.56 | -3.92 / -2.44 |  |  |
| a221oi_1 A1 internal_power |  |  |  |  |  |  |  | +23.62 / -1.20 |
| a221oi_1 A2 |  |  |  | -10.76 / -3.32 | -11.99 / -5.10 | -5.23 / -2.40 |  |  |
| a221oi_1 A2 internal_power |  |  |  |  |  |  |  | -22.12 / +0.29 |
| a221oi_1 B1 |  |  |  | -10.69 / -3.27 | -20.68 / -6.35 | -4.68 / -2.44 |  |  |
| a221oi_1 B1 internal_power |  |  |  |  |  |  |  | +23.34 / -0.22 |
| a221oi_1 B2 |  |  |  | -10.43 / -3.77 | -15.18 / -5.65 | -5.44 / -2.43 |  |  |
| a221oi_1 B2 internal_power |  |  |  |  |  |  |  | -22.11 / +0.13 |
| a221oi_1 C1 |  |  |  | -17.60 / -3.19 | -18.00 / -5.63 | -7.07 / -2.54 |  |  |
| a221oi_1 C1 internal_power |  |  |  |  |  |  |  | +19.10 / +1.51 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +138.51 / +44.63 | +66.78 / +40.65 | +138.27 / +42.48 | -8.62 / -3.50 | -21.60 / -5.18 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +166.40 / +45.76 | +66.14 / +41.49 | +166.51 / +43.35 | -9.12 / -3.50 | -21.67 / -5.27 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | +157.21 / +45.60 | +67.95 / +41.43 | +156.66 / +42.89 | -9.11 / -3.26 | -19.54 / -5.37 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +128.12 / +45.66 | +66.19 / +40.64 | +128.25 / +43.26 | -10.83 / -3.35 | -12.44 / -4.78 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +149.69 / +46.29 | +65.88 / +41.67 | +149.66 / +43.62 | -10.83 / -3.43 | -11.99 / -5.09 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | +144.17 / +46.08 | +67.21 / +41.19 | +144.52 / +43.59 | -10.81 / -3.42 | -11.60 / -5.10 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +292.32 / +44.42 | +66.09 / +34.71 | +292.84 / +42.17 | -10.61 / -3.45 | -21.01 / -5.08 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +300.04 / +45.69 | +66.09 / +35.19 | +300.93 / +42.65 | -10.69 / -3.47 | -20.68 / -4.71 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | +271.79 / +45.55 | +66.41 / +40.49 | +272.43 / +42.78 | -10.67 / -3.30 | -18.21 / -4.75 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +232.01 / +45.95 | +66.12 / +37.76 | +231.98 / +42.89 | -10.79 / -3.60 | -15.18 / -4.85 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +233.69 / +46.30 | +66.11 / +39.23 | +233.97 / +43.05 | -10.79 / -3.47 | -15.09 / -4.43 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | +220.84 / +46.29 | +66.40 / +40.64 | +220.66 / +43.36 | -10.79 / -3.46 | -16.19 / -4.30 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +353.73 / +38.33 | +54.69 / +21.19 | +353.72 / +31.54 | -17.38 / -3.57 | -18.71 / -4.96 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +355.97 / +39.77 | +54.68 / +23.32 | +355.53 / +32.85 | -17.49 / -3.59 | -19.14 / -4.56 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | +353.21 / +40.08 | +54.97 / +22.05 | +353.36 / +33.96 | -14.51 / -3.37 | -22.15 / -4.33 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +355.91 / +39.36 | +54.69 / +22.79 | +355.54 / +32.88 | -17.52 / -3.48 | -18.44 / -4.71 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +357.90 / +40.74 | +54.68 / +24.42 | +357.98 / +34.53 | -17.60 / -3.51 | -19.40 / -4.37 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | +355.14 / +40.94 | +54.97 / +23.48 | +355.46 / +35.50 | -14.59 / -3.32 | -22.45 / -4.13 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | +353.14 / +40.05 | +54.97 / +21.83 | +353.74 / +33.92 | -14.60 / -3.30 | -21.03 / -4.36 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | +355.10 / +40.94 | +54.97 / +23.45 | +355.32 / +35.50 | -14.59 / -3.34 | -22.45 / -4.13 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | +351.21 / +41.00 | +55.20 / +27.05 | +352.22 / +37.10 | -14.14 / -3.24 | -23.31 / -4.15 |  |  |  |
| a221oi_1 Y internal_power from A1 when A2&!B1&!B2&!C1 |  |  |  |  |  |  |  | -36.40 / -20.71 |
| a221oi_1 Y internal_power from A1 when A2&!B1&B2&!C1 |  |  |  |  |  |  |  | -39.88 / -20.24 |
| a221oi_1 Y internal_power from A1 when A2&B1&!B2&!C1 |  |  |  |  |  |  |  | -39.89 / -20.68 |
| a221oi_1 Y internal_power from A2 when A1&!B1&!B2&!C1 |  |  |  |  |  |  |  | -30.79 / -21.26 |
| a221oi_1 Y internal_power from A2 when A1&!B1&B2&!C1 |  |  |  |  |  |  |  | -33.47 / -20.88 |
| a221oi_1 Y internal_power from A2 when A1&B1&!B2&!C1 |  |  |  |  |  |  |  | -33.48 / -21.21 |
| a221oi_1 Y internal_power from B1 when !A1&!A2&B2&!C1 |  |  |  |  |  |  |  | -76.25 / -19.30 |
| a221oi_1 Y internal_power from B1 when !A1&A2&B2&!C1 |  |  |  |  |  |  |  | -71.10 / -19.29 |
| a221oi_1 Y internal_power from B1 when A1&!A2&B2&!C1 |  |  |  |  |  |  |  | -70.94 / -20.10 |
| a221oi_1 Y internal_power from B2 when !A1&!A2&B1&!C1 |  |  |  |  |  |  |  | -43.34 / -20.53 |
| a221oi_1 Y internal_power from B2 when !A1&A2&B1&!C1 |  |  |  |  |  |  |  | -40.73 / -20.51 |
| a221oi_1 Y internal_power from B2 when A1&!A2&B1&!C1 |  |  |  |  |  |  |  | -40.79 / -20.94 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | -101.48 / -18.17 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&B2 |  |  |  |  |  |  |  | -93.18 / -18.19 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&B1&!B2 |  |  |  |  |  |  |  | -88.15 / -19.64 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&!B2 |  |  |  |  |  |  |  | -93.20 / -18.18 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&B2 |  |  |  |  |  |  |  | -85.95 / -18.18 |
| a221oi_1 Y internal_power from C1 when !A1&A2&B1&!B2 |  |  |  |  |  |  |  | -81.25 / -19.58 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | -88.11 / -19.61 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&B2 |  |  |  |  |  |  |  | -81.24 / -19.58 |
| a221oi_1 Y internal_power from C1 when A1&!A2&B1&!B2 |  |  |  |  |  |  |  | -78.08 / -20.30 |
| clkinv_8 |  |  |  |  |  |  | +132.13 / -56.12 |  |
| clkinv_8 A |  |  |  | -17.58 / -3.38 | -15.12 / -4.29 | -8.78 / -2.21 |  |  |
| clkinv_8 Y from A combinational negative_unate | +398.44 / +36.23 | +68.83 / +25.11 | +397.27 / +29.24 | -17.58 / -4.32 | +18.60 / -5.12 |  |  |  |
| clkinv_8 Y internal_power from A |  |  |  |  |  |  |  | -262.46 / -20.02 |
| ebufn_2 |  |  |  |  |  |  | +234.19 / -18.27 |  |
| ebufn_2 A |  |  |  | -12.81 / -4.41 | -18.77 / -7.51 | -8.12 / -3.40 |  |  |
| ebufn_2 A internal_power |  |  |  |  |  |  |  | -38.05 / -21.91 |
| ebufn_2 TE_B |  |  |  | -8.30 / -3.15 | -11.89 / -4.71 | -5.25 / -2.14 |  |  |
| ebufn_2 Z |  |  |  |  |  | +2.76 / +2.76 |  |  |
| ebufn_2 Z from A combinational positive_unate when !TE_B | +125.86 / +47.77 | +65.75 / +42.56 | +125.93 / +42.74 | -12.82 / -4.43 | -18.81 / -7.50 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | +307.94 / +72.51 | +0.00 / +0.00 |  | -8.30 / -6.91 | -8.09 / -3.10 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | +40.49 / +23.49 | +0.00 / +0.00 |  | -7.91 / -6.09 | -9.31 / -2.89 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +63.13 / +40.59 | +65.75 / +52.93 | +65.78 / +41.40 | -1.46 / -1.18 | -9.35 / -6.73 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +46.31 / +34.72 | +43.43 / +35.28 | +46.17 / +35.17 | -2.74 / -2.43 | -12.84 / -6.61 |  |  |  |
| ebufn_2 Z internal_power from A when !TE_B |  |  |  |  |  |  |  | -102.46 / -22.16 |
| ebufn_2 Z internal_power from TE_B when !A |  |  |  |  |  |  |  | -26.46 / -6.12 |
| ebufn_2 Z internal_power from TE_B when A |  |  |  |  |  |  |  | -32.32 / -8.72 |
| fa_2 |  |  |  |  |  |  | +143.10 / +51.14 |  |
| fa_2 A |  |  |  | -8.93 / -4.67 | -8.09 / -6.19 | -7.00 / -3.35 |  |  |
| fa_2 B |  |  |  | -8.39 / -4.33 | -9.19 / -6.00 | -6.37 / -2.96 |  |  |
| fa_2 CIN |  |  |  | -8.03 / -3.96 | -15.18 / -5.28 | -5.37 / -3.16 |  |  |
| fa_2 COUT from A combinational positive_unate when !B&CIN | +90.46 / +49.76 | +54.74 / +39.62 | +90.56 / +43.20 | -9.79 / -4.91 | -7.72 / -6.36 |  |  |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | +89.84 / +49.84 | +54.75 / +39.63 | +89.80 / +43.34 | -8.32 / -5.21 | -7.79 / -5.98 |  |  |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | +97.53 / +49.61 | +54.73 / +40.23 | +97.57 / +42.78 | -8.40 / -4.28 | -9.22 / -6.01 |  |  |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +85.23 / +49.61 | +54.84 / +39.41 | +85.31 / +44.81 | -9.43 / -4.93 | -8.97 / -5.82 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | +89.96 / +49.27 | +54.75 / +39.87 | +89.97 / +43.17 | -8.19 / -4.12 | +16.98 / -4.91 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | +87.41 / +49.53 | +54.87 / +39.00 | +87.36 / +44.83 | -8.38 / -3.97 | +18.16 / -5.21 |  |  |  |
| fa_2 COUT internal_power from A when !B&CIN |  |  |  |  |  |  |  | -66.43 / -22.57 |
| fa_2 COUT internal_power from A when B&!CIN |  |  |  |  |  |  |  | -67.11 / -22.40 |
| fa_2 COUT internal_power from B when !A&CIN |  |  |  |  |  |  |  | -69.12 / -23.20 |
| fa_2 COUT internal_power from B when A&!CIN |  |  |  |  |  |  |  | -64.50 / -22.32 |
| fa_2 COUT internal_power from CIN when !A&B |  |  |  |  |  |  |  | -62.66 / -23.32 |
| fa_2 COUT internal_power from CIN when A&!B |  |  |  |  |  |  |  | -60.77 / -22.82 |
| fa_2 SUM from A combinational negative_unate when !B&CIN | +73.51 / +55.43 | +54.38 / +43.40 | +73.49 / +47.43 | -9.57 / -4.91 | -7.72 / -6.36 |  |  |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | +74.58 / +56.00 | +54.54 / +42.02 | +74.63 / +48.59 | -8.21 / -5.21 | -7.79 / -5.98 |  |  |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | +92.38 / +51.54 | +54.53 / +40.56 | +92.39 / +44.20 | -10.32 / -4.94 | -8.50 / -6.30 |  |  |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | +94.95 / +50.50 | +54.38 / +40.74 | +94.95 / +44.94 | -8.04 / -5.18 | -8.47 / -5.87 |  |  |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +76.22 / +55.56 | +54.41 / +41.64 | +76.20 / +45.74 | -8.38 / -4.28 | -7.73 / -6.08 |  |  |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | +71.23 / +55.33 | +54.58 / +42.31 | +71.28 / +49.12 | -9.42 / -4.93 | -7.71 / -5.70 |  |  |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | +98.84 / +51.52 | +54.57 / +39.82 | +98.79 / +44.08 | -7.50 / -3.60 | -7.04 / -5.28 |  |  |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | +86.56 / +50.41 | +55.33 / +40.89 | +86.61 / +45.69 | -7.67 / -4.42 | -8.89 / -5.93 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | +73.25 / +54.28 | +54.38 / +40.84 | +73.25 / +46.01 | -8.18 / -4.15 | +16.69 / -4.89 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | +72.04 / +55.26 | +54.43 / +41.54 | +72.08 / +46.93 | -8.38 / -3.98 | +17.76 / -5.16 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +108.92 / +51.51 | +54.55 / +40.25 | +108.90 / +43.96 | -8.03 / -3.82 | -17.44 / -5.17 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | +83.21 / +51.22 | +54.66 / +40.81 | +83.20 / +46.26 | -9.85 / -4.54 | -18.55 / -5.10 |  |  |  |
| fa_2 SUM internal_power from A when !B&!CIN |  |  |  |  |  |  |  | -35.66 / -21.70 |
| fa_2 SUM internal_power from A when !B&CIN |  |  |  |  |  |  |  | -36.74 / -22.78 |
| fa_2 SUM internal_power from A when B&!CIN |  |  |  |  |  |  |  | -38.67 / -22.59 |
| fa_2 SUM internal_power from A when B&CIN |  |  |  |  |  |  |  | -38.19 / -21.65 |
| fa_2 SUM internal_power from B when !A&!CIN |  |  |  |  |  |  |  | -37.35 / -21.72 |
| fa_2 SUM internal_power from B when !A&CIN |  |  |  |  |  |  |  | -36.99 / -22.80 |
| fa_2 SUM internal_power from B when A&!CIN |  |  |  |  |  |  |  | -40.79 / -22.11 |
| fa_2 SUM internal_power from B when A&CIN |  |  |  |  |  |  |  | -32.16 / -20.68 |
| fa_2 SUM internal_power from CIN when !A&!B |  |  |  |  |  |  |  | -37.55 / -21.85 |
| fa_2 SUM internal_power from CIN when !A&B |  |  |  |  |  |  |  | -38.22 / -22.63 |
| fa_2 SUM internal_power from CIN when A&!B |  |  |  |  |  |  |  | -36.01 / -22.36 |
| fa_2 SUM internal_power from CIN when A&B |  |  |  |  |  |  |  | -35.45 / -21.17 |
| mux2i_1 |  |  |  |  |  |  | +1824.93 / +101.64 |  |
| mux2i_1 A0 |  |  |  | -13.95 / -3.18 | -17.48 / -8.11 | -5.69 / -2.51 |  |  |
| mux2i_1 A0 internal_power |  |  |  |  |  |  |  | +24.62 / +0.40 |
| mux2i_1 A1 |  |  |  | -13.99 / -3.14 | -17.52 / -8.10 | -5.59 / -2.50 |  |  |
| mux2i_1 A1 internal_power |  |  |  |  |  |  |  | +23.46 / +0.15 |
| mux2i_1 S |  |  |  | -11.24 / -3.71 | -12.76 / -6.50 | -5.52 / -2.48 |  |  |
| mux2i_1 S internal_power |  |  |  |  |  |  |  | -106.41 / -20.97 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +309.19 / +43.31 | +66.28 / +34.41 | +310.79 / +41.19 | -11.00 / -3.76 | -23.73 / -4.59 |  |  |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | +351.54 / +42.78 | +67.33 / +35.30 | +350.05 / +40.74 | -13.95 / -3.56 | -21.77 / -4.44 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +308.59 / +43.40 | +66.18 / +34.41 | +309.59 / +41.22 | -10.99 / -3.75 | -23.73 / -4.59 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | +351.74 / +42.78 | +67.27 / +35.33 | +350.99 / +40.67 | -13.99 / -3.58 | -21.82 / -4.53 |  |  |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +246.79 / +44.50 | +66.06 / +38.79 | +245.20 / +42.17 | -11.26 / -3.67 | -12.76 / -6.09 |  |  |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +151.90 / +46.64 | +66.03 / +42.48 | +151.71 / +44.53 | -10.35 / -3.82 | -11.30 / -6.13 |  |  |  |
| mux2i_1 Y internal_power from A0 when !A1&!S |  |  |  |  |  |  |  | -66.10 / -19.78 |
| mux2i_1 Y internal_power from A0 when A1&!S |  |  |  |  |  |  |  | -91.98 / -19.82 |
| mux2i_1 Y internal_power from A1 when !A0&S |  |  |  |  |  |  |  | -70.35 / -19.66 |
| mux2i_1 Y internal_power from A1 when A0&S |  |  |  |  |  |  |  | -91.97 / -19.83 |
| mux2i_1 Y internal_power from S when !A0&A1 |  |  |  |  |  |  |  | -59.56 / -21.69 |
| mux2i_1 Y internal_power from S when A0&!A1 |  |  |  |  |  |  |  | -35.92 / -21.15 |
| nor3b_4 |  |  |  |  |  |  | +928.10 / -19.59 |  |
| nor3b_4 A |  |  |  | -11.42 / -3.55 | -16.06 / -6.09 | -5.23 / -2.43 |  |  |
| nor3b_4 A internal_power |  |  |  |  |  |  |  | +23.35 / +0.94 |
| nor3b_4 B |  |  |  | -14.03 / -3.76 | -15.59 / -5.96 | -6.14 / -2.46 |  |  |
| nor3b_4 B internal_power |  |  |  |  |  |  |  | +27.47 / +0.09 |
| nor3b_4 C_N |  |  |  | -9.59 / -3.29 | -15.54 / -6.73 | -5.09 / -2.44 |  |  |
| nor3b_4 C_N internal_power |  |  |  |  |  |  |  | -28.26 / -22.37 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +357.85 / +41.37 | +54.47 / +25.45 | +357.47 / +37.67 | -11.42 / -3.57 | -16.06 / -5.57 |  |  |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +354.87 / +41.72 | +54.67 / +21.84 | +354.80 / +35.80 | -14.03 / -3.70 | -15.71 / -5.16 |  |  |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | +86.06 / +43.73 | +53.86 / +44.46 | +85.96 / +44.08 | -9.61 / -3.29 | -16.61 / -6.55 |  |  |  |
| nor3b_4 Y internal_power from A when !B&C_N |  |  |  |  |  |  |  | +62.84 / -20.45 |
| nor3b_4 Y internal_power from B when !A&C_N |  |  |  |  |  |  |  | -177.49 / -19.71 |
| nor3b_4 Y internal_power from C_N when !A&!B |  |  |  |  |  |  |  | -31.35 / -20.24 |
