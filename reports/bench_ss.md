# Regression bench ss

This report was written by `emrix bench configs/tt.toml configs/ss_bench.toml --jobs 2 --out reports --name ss` at commit d5ca338+changes with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate moves the corner, so the drift is reported with its sign and not judged against the option bound. The median delay of every timing group must move the way the corner does.

| Side | Configuration | Corner | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | none | `emrix/decks` | 56 | 0 | 56 | 0 |
| candidate | `configs/ss_bench.toml` | ss | none | `emrix/decks` | 56 | 0 | 56 | 0 |

Result: every timing group's median delay moved slower, as the corner should.

662 tables have other indexes in the candidate, so the candidate was interpolated bilinearly at the baseline's points. 270 baseline points lie outside the candidate's tables and were not compared.

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time.

The candidate configuration writes 6 timing groups without output_current vectors (ccs_left_out), so their vectors on the other side are not compared: a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1; a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1; a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1; a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1; fa_2 COUT from B combinational positive_unate when A&!CIN; nor3b_4 Y from A combinational negative_unate when !B&C_N.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Direction |
|---|---|---|---|---|
| delay | 7770 | +398.71 | +45.68 | slower |
| slew | 7664 | +68.83 | +38.71 | slower |
| output_current | 13380 | +398.27 | +42.01 | slower |
| receiver_capacitance1 | 8082 | -17.64 | -3.81 | smaller |
| receiver_capacitance2 | 8082 | -23.84 | -5.28 | smaller |
| capacitance | 52 | -3.51 | -2.50 | smaller |

## Limits that moved

| Cell | Pin | Limit | Baseline | Set by | Candidate | Set by |
|---|---|---|---|---|---|---|
| a221oi_1 | A1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | A2 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | B1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | B2 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | C1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | Y | max_capacitance | 0.05494162 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.1182656 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| a221oi_1 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | Y | max_capacitance | 1.38154 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 2.825175 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| clkinv_8 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | TE_B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | Z | max_capacitance | 0.1254372 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.263987 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| ebufn_2 | Z | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | CIN | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | COUT | max_capacitance | 0.2929786 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.629435 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | COUT | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | SUM | max_capacitance | 0.288401 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.6210426 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| fa_2 | SUM | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | A0 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | A1 | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | S | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | Y | max_capacitance | 0.06867453 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.1426797 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| mux2i_1 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | A | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | B | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | C_N | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | Y | max_capacitance | 0.1464943 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 0.3196816 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 |
| nor3b_4 | Y | max_transition | 1.5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2 | 5 | nldm, output_current, receiver_capacitance1, receiver_capacitance2, nldm, receiver_capacitance1, receiver_capacitance2 |

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance |
|---|---|---|---|---|---|---|
| a221oi_1 A1 |  |  |  | -9.14 / -3.17 | -19.73 / -5.64 | -2.54 / -2.45 |
| a221oi_1 A2 |  |  |  | -10.79 / -3.34 | -11.94 / -5.19 | -2.55 / -2.45 |
| a221oi_1 B1 |  |  |  | -10.72 / -3.15 | -15.22 / -5.48 | -2.50 / -2.44 |
| a221oi_1 B2 |  |  |  | -10.56 / -3.75 | -15.10 / -5.00 | -2.58 / -2.45 |
| a221oi_1 C1 |  |  |  | -17.64 / -3.15 | -17.79 / -5.67 | -2.61 / -2.53 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +138.84 / +45.03 | +66.59 / +40.45 |  | -8.64 / -3.59 | -21.24 / -5.28 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +166.61 / +45.68 | +65.89 / +41.44 |  | -9.14 / -3.64 | -21.56 / -5.47 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | +156.72 / +45.42 | +67.98 / +40.85 |  | -9.14 / -3.38 | -19.30 / -5.50 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +128.22 / +46.22 | +66.00 / +40.02 | +128.64 / +42.63 | -10.82 / -3.37 | -12.39 / -5.05 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +149.77 / +46.55 | +65.89 / +41.04 | +150.26 / +43.15 | -10.82 / -3.43 | -11.94 / -5.10 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | +143.54 / +46.50 | +67.24 / +40.53 | +142.67 / +43.18 | -10.82 / -3.42 | -11.54 / -5.07 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +293.19 / +44.23 | +66.10 / +34.95 |  | -10.63 / -3.63 | -19.57 / -4.96 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +300.86 / +45.58 | +66.10 / +35.81 | +301.20 / +42.44 | -10.72 / -3.60 | -19.39 / -4.45 |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | +271.01 / +45.19 | +66.46 / +40.55 | +270.36 / +42.36 | -10.70 / -3.27 | -18.04 / -4.52 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +231.87 / +46.01 | +66.13 / +37.58 | +230.65 / +42.37 | -10.69 / -3.57 | -15.10 / -4.69 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +233.56 / +46.69 | +66.12 / +38.42 | +231.73 / +43.04 | -10.69 / -3.45 | -14.53 / -4.23 |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | +219.00 / +46.70 | +66.46 / +40.13 | +219.18 / +42.93 | -10.69 / -3.45 | -15.91 / -4.20 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +348.84 / +37.89 | +54.69 / +20.77 | +349.69 / +31.15 | -17.40 / -3.76 | -17.79 / -4.83 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +351.01 / +39.25 | +54.69 / +22.39 | +351.69 / +32.38 | -17.52 / -3.68 | -18.33 / -4.55 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | +348.03 / +39.76 | +54.91 / +20.99 | +349.30 / +33.70 | -14.51 / -3.43 | -21.56 / -4.31 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +350.96 / +39.10 | +54.69 / +22.12 | +351.62 / +32.47 | -17.55 / -3.68 | -17.42 / -4.70 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +352.89 / +40.34 | +54.69 / +24.00 | +353.41 / +34.00 | -17.64 / -3.61 | -18.75 / -4.43 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | +349.92 / +40.57 | +54.91 / +22.41 | +351.14 / +34.91 | -14.59 / -3.38 | -21.62 / -4.14 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | +347.99 / +39.60 | +54.91 / +20.80 | +349.11 / +33.55 | -14.58 / -3.48 | -20.45 / -4.41 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | +349.92 / +40.57 | +54.91 / +22.41 | +351.14 / +34.91 | -14.59 / -3.38 | -21.62 / -4.14 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | +346.26 / +40.76 | +55.16 / +26.03 | +348.00 / +35.92 | -14.14 / -3.20 | -23.22 / -4.16 |  |
| clkinv_8 A |  |  |  | -17.63 / -3.42 | -15.55 / -4.36 | -2.21 / -2.18 |
| clkinv_8 Y from A combinational negative_unate | +398.71 / +36.15 | +68.83 / +25.51 | +398.27 / +31.47 | -17.63 / -4.37 | +18.57 / -4.99 |  |
| ebufn_2 A |  |  |  | -12.82 / -4.40 | -18.79 / -7.59 | -3.44 / -3.37 |
| ebufn_2 TE_B |  |  |  | -8.30 / -3.16 | -11.85 / -4.74 | -2.23 / -2.15 |
| ebufn_2 Z |  |  |  |  |  | +2.79 / +2.79 |
| ebufn_2 Z from A combinational positive_unate when !TE_B | +118.68 / +47.29 | +65.64 / +41.80 | +118.39 / +43.15 | -12.82 / -4.49 | -18.82 / -7.58 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | +309.15 / +71.68 | +0.00 / +0.00 |  | -8.30 / -6.83 | -8.11 / -3.06 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | +40.03 / +22.81 | +0.00 / +0.00 |  | -7.93 / -6.35 | -9.21 / -2.90 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +63.04 / +41.05 | +65.64 / +59.57 | +65.83 / +45.83 | -1.89 / -1.07 | -9.41 / -6.80 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +44.87 / +33.84 | +42.17 / +40.47 | +44.95 / +35.20 | -2.74 / -2.40 | -12.54 / -6.74 |  |
| fa_2 A |  |  |  | -8.82 / -4.66 | -8.20 / -6.20 | -3.38 / -3.37 |
| fa_2 B |  |  |  | -8.38 / -4.21 | -9.16 / -6.07 | -3.02 / -2.76 |
| fa_2 CIN |  |  |  | -8.04 / -3.74 | -15.34 / -5.32 | -3.51 / -3.12 |
| fa_2 COUT from A combinational positive_unate when !B&CIN | +90.36 / +49.75 | +54.74 / +39.16 | +90.78 / +42.24 | -9.54 / -4.90 | -7.79 / -6.42 |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | +89.77 / +49.84 | +54.75 / +39.22 | +90.17 / +42.83 | -8.37 / -5.10 | -7.91 / -6.04 |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | +97.41 / +49.55 | +54.73 / +39.93 | +97.63 / +42.28 | -8.38 / -4.20 | -9.19 / -6.11 |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +85.14 / +49.49 | +54.84 / +38.92 |  | -9.43 / -4.75 | -8.91 / -5.97 |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | +89.83 / +49.20 | +54.75 / +39.50 | +90.28 / +43.21 | -8.19 / -3.98 | +17.00 / -5.20 |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | +87.32 / +49.52 | +54.86 / +38.79 | +87.35 / +45.20 | -8.35 / -3.89 | +18.11 / -5.34 |  |
| fa_2 SUM from A combinational negative_unate when !B&CIN | +73.49 / +55.43 | +54.38 / +43.12 | +73.40 / +47.33 | -9.54 / -4.90 | -7.79 / -6.42 |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | +74.57 / +56.00 | +54.54 / +41.68 | +74.51 / +47.61 | -8.37 / -5.10 | -7.91 / -6.04 |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | +92.32 / +51.54 | +54.53 / +39.94 | +92.72 / +45.11 | -10.24 / -4.91 | -8.57 / -6.38 |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | +94.88 / +50.35 | +54.38 / +40.23 | +94.45 / +44.02 | -8.17 / -5.19 | -8.58 / -5.96 |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +76.23 / +55.55 | +54.41 / +41.49 | +76.84 / +45.85 | -8.38 / -4.19 | -7.74 / -6.11 |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | +71.24 / +55.32 | +54.58 / +42.08 | +71.31 / +48.57 | -9.43 / -4.76 | -7.65 / -5.79 |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | +98.73 / +51.39 | +54.57 / +39.14 | +98.32 / +44.33 | -7.40 / -3.63 | -7.04 / -5.47 |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | +86.48 / +50.36 | +55.04 / +40.54 | +86.14 / +45.63 | -7.51 / -4.26 | -8.88 / -5.92 |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | +73.23 / +54.27 | +54.38 / +40.60 | +73.52 / +45.99 | -8.19 / -3.98 | +16.77 / -5.19 |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | +72.03 / +55.23 | +54.43 / +41.05 | +71.96 / +47.61 | -8.35 / -3.88 | +17.75 / -5.28 |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +108.79 / +51.50 | +54.55 / +39.83 | +109.00 / +44.56 | -8.04 / -3.79 | -17.59 / -5.31 |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | +83.10 / +50.99 | +54.49 / +40.33 | +82.79 / +46.41 | -9.84 / -4.36 | -18.53 / -5.23 |  |
| mux2i_1 A0 |  |  |  | -14.02 / -3.09 | -17.55 / -7.99 | -2.55 / -2.50 |
| mux2i_1 A1 |  |  |  | -14.04 / -3.09 | -17.55 / -8.00 | -2.56 / -2.50 |
| mux2i_1 S |  |  |  | -11.28 / -3.84 | -12.66 / -6.49 | -2.51 / -2.47 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +310.02 / +42.79 | +66.31 / +37.19 | +309.25 / +41.51 | -11.02 / -3.79 | -23.82 / -4.49 |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | +337.37 / +42.48 | +67.33 / +38.95 | +339.24 / +40.86 | -14.02 / -3.60 | -21.72 / -4.30 |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +310.04 / +42.88 | +66.20 / +37.12 | +309.28 / +41.41 | -11.02 / -3.79 | -23.84 / -4.46 |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | +337.37 / +42.50 | +67.28 / +38.97 | +339.25 / +40.78 | -14.04 / -3.60 | -21.73 / -4.34 |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +247.08 / +44.13 | +66.06 / +40.27 | +247.96 / +41.63 | -11.29 / -3.80 | -12.66 / -6.07 |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +152.04 / +46.13 | +66.02 / +41.82 | +151.18 / +44.57 | -10.35 / -3.97 | -11.14 / -6.20 |  |
| nor3b_4 A |  |  |  | -11.44 / -3.55 | -15.84 / -6.04 | -2.47 / -2.42 |
| nor3b_4 B |  |  |  | -14.04 / -3.72 | -15.50 / -5.96 | -2.62 / -2.52 |
| nor3b_4 C_N |  |  |  | -9.61 / -3.30 | -15.67 / -5.99 | -2.67 / -2.58 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +358.13 / +41.46 | +54.48 / +24.55 |  | -11.44 / -3.68 | -15.84 / -5.59 |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +355.18 / +41.45 | +54.67 / +20.19 | +354.11 / +35.34 | -14.04 / -3.69 | -15.58 / -5.08 |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | +85.88 / +43.86 | +53.81 / +43.68 | +86.22 / +43.71 | -9.61 / -3.35 | -16.50 / -5.84 |  |
