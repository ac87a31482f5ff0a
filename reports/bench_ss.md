# Regression bench ss

This report was written by `emrix bench configs/tt.toml configs/ss_bench.toml --name ss --jobs 3 --out build/reports_out` at commit c8f29ab with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate moves the corner, so the drift is reported with its sign and not judged against the option bound. The median delay of every timing group must move the way the corner does.

| Side | Configuration | Corner | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | none | `emrix/decks` | 56 | 0 | 56 | 0 |
| candidate | `configs/ss_bench.toml` | ss | none | `emrix/decks` | 56 | 45 | 11 | 1208 |

Result: every timing group's median delay moved slower, as the corner should.

The load index of each pin below is the deck load plus the pin's own capacitance C_Z of its run, and C_Z differs between runs. Its tables are therefore compared on the deck grid, the index less that run's C_Z on each side, and C_Z's own move is the pin's capacitance drift.

| Pin | Baseline C_Z (fF) | Candidate C_Z (fF) | Drift % |
|---|---|---|---|
| ebufn_2 Z | 3.0811 | 3.1662 | +2.76 |

686 tables have other indexes in the candidate, so the candidate was looked up bilinearly at the baseline's points. Every baseline point lies inside the candidate's tables.

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Direction |
|---|---|---|---|---|
| delay | 8244 | +398.44 | +45.77 | slower |
| slew | 8120 | +68.83 | +38.73 | slower |
| output_current | 16236 | +397.27 | +42.47 | slower |
| receiver_capacitance1 | 8566 | -17.60 | -3.76 | smaller |
| receiver_capacitance2 | 8566 | -23.73 | -5.22 | smaller |
| capacitance | 52 | -3.53 | -2.50 | smaller |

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

Each cell gives the worst and the median drift in percent.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance |
|---|---|---|---|---|---|---|
| a221oi_1 A1 |  |  |  | -9.12 / -3.24 | -19.71 / -5.56 | -2.46 / -2.44 |
| a221oi_1 A2 |  |  |  | -10.76 / -3.32 | -11.99 / -5.10 | -2.50 / -2.40 |
| a221oi_1 B1 |  |  |  | -10.69 / -3.27 | -20.68 / -6.35 | -2.49 / -2.44 |
| a221oi_1 B2 |  |  |  | -10.43 / -3.77 | -15.18 / -5.65 | -2.55 / -2.43 |
| a221oi_1 C1 |  |  |  | -17.60 / -3.19 | -18.00 / -5.63 | -2.56 / -2.54 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +138.51 / +44.63 | +66.78 / +40.65 | +138.27 / +42.48 | -8.62 / -3.50 | -21.60 / -5.18 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +166.40 / +45.76 | +66.14 / +41.49 | +166.51 / +43.35 | -9.12 / -3.50 | -21.67 / -5.27 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | +157.21 / +45.60 | +67.95 / +41.43 | +156.66 / +42.89 | -9.11 / -3.26 | -19.54 / -5.37 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +128.12 / +45.66 | +66.19 / +40.64 | +128.25 / +43.26 | -10.83 / -3.35 | -12.44 / -4.78 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +149.69 / +46.29 | +65.88 / +41.67 | +149.66 / +43.62 | -10.83 / -3.43 | -11.99 / -5.09 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | +144.17 / +46.08 | +67.21 / +41.19 | +144.52 / +43.59 | -10.81 / -3.42 | -11.60 / -5.10 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +292.32 / +44.42 | +66.09 / +34.71 | +292.84 / +42.17 | -10.61 / -3.45 | -21.01 / -5.08 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +300.04 / +45.69 | +66.09 / +35.19 | +300.93 / +42.65 | -10.69 / -3.47 | -20.68 / -4.71 |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | +271.79 / +45.55 | +66.41 / +40.49 | +272.43 / +42.78 | -10.67 / -3.30 | -18.21 / -4.75 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +232.01 / +45.95 | +66.12 / +37.76 | +231.98 / +42.89 | -10.79 / -3.60 | -15.18 / -4.85 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +233.69 / +46.30 | +66.11 / +39.23 | +233.97 / +43.05 | -10.79 / -3.47 | -15.09 / -4.43 |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | +220.84 / +46.29 | +66.40 / +40.64 | +220.66 / +43.36 | -10.79 / -3.46 | -16.19 / -4.30 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +353.73 / +38.33 | +54.69 / +21.19 | +353.72 / +31.54 | -17.38 / -3.57 | -18.71 / -4.96 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +355.97 / +39.77 | +54.68 / +23.32 | +355.53 / +32.85 | -17.49 / -3.59 | -19.14 / -4.56 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | +353.21 / +40.08 | +54.97 / +22.05 | +353.36 / +33.96 | -14.51 / -3.37 | -22.15 / -4.33 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +355.91 / +39.36 | +54.69 / +22.79 | +355.54 / +32.88 | -17.52 / -3.48 | -18.44 / -4.71 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +357.90 / +40.74 | +54.68 / +24.42 | +357.98 / +34.53 | -17.60 / -3.51 | -19.40 / -4.37 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | +355.14 / +40.94 | +54.97 / +23.48 | +355.46 / +35.50 | -14.59 / -3.32 | -22.45 / -4.13 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | +353.14 / +40.05 | +54.97 / +21.83 | +353.74 / +33.92 | -14.60 / -3.30 | -21.03 / -4.36 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | +355.10 / +40.94 | +54.97 / +23.45 | +355.32 / +35.50 | -14.59 / -3.34 | -22.45 / -4.13 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | +351.21 / +41.00 | +55.20 / +27.05 | +352.22 / +37.10 | -14.14 / -3.24 | -23.31 / -4.15 |  |
| clkinv_8 A |  |  |  | -17.58 / -3.38 | -15.12 / -4.29 | -2.23 / -2.21 |
| clkinv_8 Y from A combinational negative_unate | +398.44 / +36.64 | +68.83 / +25.80 | +397.27 / +31.44 | -17.58 / -4.32 | +18.60 / -5.11 |  |
| ebufn_2 A |  |  |  | -12.81 / -4.41 | -18.77 / -7.51 | -3.47 / -3.40 |
| ebufn_2 TE_B |  |  |  | -8.30 / -3.15 | -11.89 / -4.71 | -2.22 / -2.14 |
| ebufn_2 Z |  |  |  |  |  | +2.76 / +2.76 |
| ebufn_2 Z from A combinational positive_unate when !TE_B | +125.86 / +47.77 | +65.75 / +42.56 | +125.93 / +42.74 | -12.82 / -4.43 | -18.81 / -7.50 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | +307.94 / +72.51 | +0.00 / +0.00 |  | -8.30 / -6.91 | -8.09 / -3.10 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | +40.49 / +23.49 | +0.00 / +0.00 |  | -7.91 / -6.09 | -9.31 / -2.89 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +63.13 / +40.59 | +65.75 / +52.93 | +65.78 / +41.40 | -1.46 / -1.18 | -9.35 / -6.73 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +46.31 / +34.72 | +43.43 / +35.28 | +46.17 / +35.17 | -2.74 / -2.43 | -12.84 / -6.61 |  |
| fa_2 A |  |  |  | -8.93 / -4.67 | -8.09 / -6.19 | -3.36 / -3.35 |
| fa_2 B |  |  |  | -8.39 / -4.33 | -9.19 / -6.00 | -3.04 / -2.78 |
| fa_2 CIN |  |  |  | -8.03 / -3.96 | -15.18 / -5.28 | -3.53 / -3.16 |
| fa_2 COUT from A combinational positive_unate when !B&CIN | +90.46 / +49.76 | +54.74 / +39.62 | +90.56 / +43.20 | -9.79 / -4.91 | -7.72 / -6.36 |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | +89.84 / +49.84 | +54.75 / +39.63 | +89.80 / +43.34 | -8.32 / -5.21 | -7.79 / -5.98 |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | +97.53 / +49.61 | +54.73 / +40.23 | +97.57 / +42.78 | -8.40 / -4.28 | -9.22 / -6.01 |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +85.23 / +49.61 | +54.84 / +39.41 | +85.31 / +44.81 | -9.43 / -4.93 | -8.97 / -5.82 |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | +89.96 / +49.27 | +54.75 / +39.87 | +89.97 / +43.17 | -8.19 / -4.12 | +16.98 / -4.91 |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | +87.41 / +49.53 | +54.87 / +39.00 | +87.36 / +44.83 | -8.38 / -3.97 | +18.16 / -5.21 |  |
| fa_2 SUM from A combinational negative_unate when !B&CIN | +73.51 / +55.43 | +54.38 / +43.40 | +73.49 / +47.43 | -9.57 / -4.91 | -7.72 / -6.36 |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | +74.58 / +56.00 | +54.54 / +42.02 | +74.63 / +48.59 | -8.21 / -5.21 | -7.79 / -5.98 |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | +92.38 / +51.54 | +54.53 / +40.56 | +92.39 / +44.20 | -10.32 / -4.94 | -8.50 / -6.30 |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | +94.95 / +50.50 | +54.38 / +40.74 | +94.95 / +44.94 | -8.04 / -5.18 | -8.47 / -5.87 |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +76.22 / +55.56 | +54.41 / +41.64 | +76.20 / +45.74 | -8.38 / -4.28 | -7.73 / -6.08 |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | +71.23 / +55.33 | +54.58 / +42.31 | +71.28 / +49.12 | -9.42 / -4.93 | -7.71 / -5.70 |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | +98.84 / +51.52 | +54.57 / +39.82 | +98.79 / +44.08 | -7.50 / -3.60 | -7.04 / -5.28 |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | +86.56 / +50.41 | +55.33 / +40.89 | +86.61 / +45.69 | -7.67 / -4.42 | -8.89 / -5.93 |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | +73.25 / +54.28 | +54.38 / +40.84 | +73.25 / +46.01 | -8.18 / -4.15 | +16.69 / -4.89 |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | +72.04 / +55.26 | +54.43 / +41.54 | +72.08 / +46.93 | -8.38 / -3.98 | +17.76 / -5.16 |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +108.92 / +51.51 | +54.55 / +40.25 | +108.90 / +43.96 | -8.03 / -3.82 | -17.44 / -5.17 |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | +83.21 / +51.22 | +54.66 / +40.81 | +83.20 / +46.26 | -9.85 / -4.54 | -18.55 / -5.10 |  |
| mux2i_1 A0 |  |  |  | -13.95 / -3.18 | -17.48 / -8.11 | -2.51 / -2.51 |
| mux2i_1 A1 |  |  |  | -13.99 / -3.14 | -17.52 / -8.10 | -2.51 / -2.50 |
| mux2i_1 S |  |  |  | -11.24 / -3.71 | -12.76 / -6.50 | -2.55 / -2.48 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +309.19 / +43.44 | +66.28 / +37.10 | +310.79 / +41.93 | -11.00 / -3.76 | -23.73 / -4.51 |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | +337.45 / +43.25 | +67.33 / +37.91 | +338.60 / +41.42 | -13.95 / -3.55 | -21.77 / -4.22 |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +308.59 / +43.60 | +66.18 / +36.98 | +309.59 / +42.15 | -10.99 / -3.75 | -23.73 / -4.52 |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | +337.53 / +43.33 | +67.27 / +37.90 | +337.33 / +41.50 | -13.99 / -3.55 | -21.82 / -4.30 |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +246.79 / +44.48 | +66.06 / +40.88 | +245.20 / +42.35 | -11.26 / -3.67 | -12.76 / -6.12 |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +151.90 / +46.64 | +66.02 / +42.45 | +151.71 / +45.12 | -10.35 / -3.82 | -11.30 / -6.25 |  |
| nor3b_4 A |  |  |  | -11.42 / -3.55 | -16.06 / -6.09 | -2.51 / -2.44 |
| nor3b_4 B |  |  |  | -14.03 / -3.76 | -15.59 / -5.96 | -2.52 / -2.50 |
| nor3b_4 C_N |  |  |  | -9.59 / -3.29 | -15.54 / -5.92 | -2.73 / -2.60 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +357.85 / +41.62 | +54.47 / +24.62 | +357.47 / +37.75 | -11.42 / -3.57 | -16.06 / -5.59 |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +354.87 / +41.88 | +54.67 / +20.34 | +354.80 / +35.80 | -14.03 / -3.70 | -15.71 / -5.13 |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | +86.06 / +44.27 | +53.86 / +44.38 | +85.96 / +44.18 | -9.61 / -3.29 | -16.61 / -5.80 |  |
