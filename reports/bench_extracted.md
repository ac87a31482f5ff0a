# Regression bench extracted

This report was written by `emrix bench configs/tt.toml configs/tt_extracted.toml --name extracted --out reports --jobs 4` at commit 760acdd with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate moves the netlist view, so the drift is what the layout moves, reported with its sign and not judged against the option bound. Extraction adds junction and wiring capacitance, so the median delay of every timing group must move slower from the plain view to the extracted one.

| Side | Configuration | Corner | View | Models | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | plain | `libs.tech/combined/sky130.lib.spice` tt | none | `emrix/decks` | 76 | 0 | 76 | 0 |
| candidate | `configs/tt_extracted.toml` | tt | extracted | `libs.tech/combined/sky130.lib.spice` tt | none | `emrix/decks` | 76 | 0 | 76 | 0 |

Result: every timing group's median delay moved slower, as the view should.

The load index of each pin below is the deck load plus the pin's own capacitance C_Z of its run, and C_Z differs between runs. Its tables are therefore compared on the deck grid, the index less that run's C_Z on each side, and C_Z's own move is the pin's capacitance drift.

| Pin | Baseline C_Z (fF) | Candidate C_Z (fF) | Drift % |
|---|---|---|---|
| ebufn_2 Z | 3.0811 | 5.0017 | +62.34 |

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time. Internal energy crosses zero inside a table, so an energy is taken against the baseline or 1 fJ and a leakage against the baseline or 0.01 pW, whichever is larger.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Direction |
|---|---|---|---|---|
| delay | 8652 | +196.28 | +22.61 | slower |
| slew | 8528 | +131.06 | +18.44 | slower |
| output_current | 17052 | +196.58 | +20.69 | slower |
| receiver_capacitance1 | 8986 | +73.51 | +21.57 | larger |
| receiver_capacitance2 | 8986 | +110.33 | +23.47 | larger |
| capacitance | 52 | +76.27 | +22.61 | larger |
| leakage_power | 68 | -39.74 | -2.31 | smaller |
| internal_power | 8896 | +474.20 | +53.74 | larger |

## Limits that moved

No max_capacitance or max_transition moved.

## Points outside the candidate's tables

Every baseline point lies inside the candidate's tables.

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent. A row of a cell alone holds its leakage_power states and cell_leakage_power, and a row with internal_power holds that group's rise_power and fall_power.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance | leakage_power | internal_power |
|---|---|---|---|---|---|---|---|---|
| a221oi_1 |  |  |  |  |  |  | -39.74 / -3.39 |  |
| a221oi_1 A1 |  |  |  | +23.47 / +21.69 | +29.76 / +19.83 | +24.13 / +23.35 |  |  |
| a221oi_1 A1 internal_power |  |  |  |  |  |  |  | +13.94 / +6.94 |
| a221oi_1 A2 |  |  |  | +20.86 / +19.40 | +32.64 / +17.36 | +22.63 / +20.43 |  |  |
| a221oi_1 A2 internal_power |  |  |  |  |  |  |  | +16.43 / -0.04 |
| a221oi_1 B1 |  |  |  | +25.32 / +22.62 | +33.06 / +19.24 | +25.58 / +24.50 |  |  |
| a221oi_1 B1 internal_power |  |  |  |  |  |  |  | +14.97 / +4.42 |
| a221oi_1 B2 |  |  |  | +23.53 / +21.17 | +33.58 / +19.54 | +24.13 / +22.65 |  |  |
| a221oi_1 B2 internal_power |  |  |  |  |  |  |  | +14.92 / -0.32 |
| a221oi_1 C1 |  |  |  | +21.30 / +19.13 | +24.83 / +15.86 | +20.76 / +20.45 |  |  |
| a221oi_1 C1 internal_power |  |  |  |  |  |  |  | +73.52 / +24.37 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +64.69 / +25.57 | +102.22 / +27.01 | +101.88 / +26.19 | +24.99 / +21.73 | +31.07 / +20.77 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +80.46 / +28.21 | +106.68 / +29.34 | +106.42 / +28.91 | +25.00 / +22.14 | +31.65 / +20.56 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | +75.40 / +26.54 | +84.67 / +24.24 | +84.82 / +25.51 | +24.50 / +22.13 | +31.65 / +20.47 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +54.20 / +24.54 | +83.88 / +25.93 | +84.39 / +25.21 | +20.91 / +19.43 | +33.10 / +17.91 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +67.50 / +26.60 | +85.78 / +28.46 | +85.98 / +27.45 | +21.03 / +19.40 | +33.30 / +17.87 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | +64.51 / +25.11 | +71.92 / +24.89 | +72.52 / +24.84 | +21.03 / +19.39 | +33.31 / +17.62 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +164.69 / +30.80 | +113.00 / +29.73 | +164.59 / +30.27 | +26.47 / +22.67 | +36.59 / +21.96 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +168.84 / +31.10 | +106.61 / +30.13 | +169.23 / +30.93 | +26.97 / +23.24 | +36.68 / +22.56 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | +151.90 / +29.07 | +85.81 / +25.40 | +152.85 / +27.33 | +26.67 / +23.26 | +36.60 / +22.74 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +118.01 / +27.10 | +88.49 / +28.09 | +118.26 / +27.68 | +23.78 / +21.18 | +35.07 / +20.75 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +118.81 / +27.99 | +84.59 / +28.64 | +119.21 / +28.28 | +24.30 / +21.32 | +35.24 / +21.45 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | +111.51 / +26.16 | +71.91 / +25.17 | +111.66 / +25.78 | +24.19 / +21.31 | +35.09 / +21.78 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +190.20 / +25.02 | +116.47 / +22.93 | +190.50 / +23.56 | +28.20 / +20.21 | +39.41 / +20.54 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +192.16 / +25.53 | +120.74 / +23.18 | +191.80 / +23.76 | +30.18 / +20.34 | +39.78 / +21.27 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | +196.28 / +23.22 | +90.95 / +19.85 | +196.58 / +20.89 | +30.10 / +20.38 | +34.89 / +21.50 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +191.68 / +25.50 | +131.06 / +23.28 | +191.44 / +23.66 | +28.33 / +20.30 | +39.74 / +21.08 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +193.48 / +25.82 | +121.26 / +23.47 | +193.31 / +23.78 | +30.29 / +20.44 | +40.06 / +21.63 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | +193.98 / +23.54 | +88.58 / +19.96 | +194.85 / +21.00 | +30.21 / +20.47 | +35.01 / +21.81 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | +195.75 / +23.62 | +97.10 / +20.25 | +196.25 / +21.20 | +28.34 / +20.34 | +34.83 / +21.11 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | +193.89 / +23.99 | +89.86 / +20.76 | +194.91 / +21.71 | +30.21 / +20.47 | +34.98 / +21.74 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | +188.92 / +22.44 | +74.43 / +17.04 | +188.98 / +19.82 | +30.21 / +20.49 | +34.27 / +21.98 |  |  |  |
| a221oi_1 Y internal_power from A1 when A2&!B1&!B2&!C1 |  |  |  |  |  |  |  | +206.21 / +72.37 |
| a221oi_1 Y internal_power from A1 when A2&!B1&B2&!C1 |  |  |  |  |  |  |  | +281.20 / +84.90 |
| a221oi_1 Y internal_power from A1 when A2&B1&!B2&!C1 |  |  |  |  |  |  |  | +283.28 / +80.86 |
| a221oi_1 Y internal_power from A2 when A1&!B1&!B2&!C1 |  |  |  |  |  |  |  | +192.95 / +78.59 |
| a221oi_1 Y internal_power from A2 when A1&!B1&B2&!C1 |  |  |  |  |  |  |  | +277.14 / +95.71 |
| a221oi_1 Y internal_power from A2 when A1&B1&!B2&!C1 |  |  |  |  |  |  |  | +279.39 / +93.06 |
| a221oi_1 Y internal_power from B1 when !A1&!A2&B2&!C1 |  |  |  |  |  |  |  | +279.10 / +150.72 |
| a221oi_1 Y internal_power from B1 when !A1&A2&B2&!C1 |  |  |  |  |  |  |  | +275.74 / +151.38 |
| a221oi_1 Y internal_power from B1 when A1&!A2&B2&!C1 |  |  |  |  |  |  |  | +275.88 / +145.63 |
| a221oi_1 Y internal_power from B2 when !A1&!A2&B1&!C1 |  |  |  |  |  |  |  | +282.87 / +150.59 |
| a221oi_1 Y internal_power from B2 when !A1&A2&B1&!C1 |  |  |  |  |  |  |  | +279.43 / +151.11 |
| a221oi_1 Y internal_power from B2 when A1&!A2&B1&!C1 |  |  |  |  |  |  |  | +279.58 / +147.70 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | +163.85 / +92.41 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&B2 |  |  |  |  |  |  |  | +174.54 / +93.09 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&B1&!B2 |  |  |  |  |  |  |  | +174.45 / +81.02 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&!B2 |  |  |  |  |  |  |  | +172.32 / +93.23 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&B2 |  |  |  |  |  |  |  | +174.08 / +94.43 |
| a221oi_1 Y internal_power from C1 when !A1&A2&B1&!B2 |  |  |  |  |  |  |  | +174.16 / +82.61 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | +172.33 / +81.82 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&B2 |  |  |  |  |  |  |  | +174.08 / +83.32 |
| a221oi_1 Y internal_power from C1 when A1&!A2&B1&!B2 |  |  |  |  |  |  |  | +174.15 / +76.66 |
| clkinv_8 |  |  |  |  |  |  | -24.43 / -1.07 |  |
| clkinv_8 A |  |  |  | +21.29 / +17.93 | +35.72 / +27.90 | +23.22 / +20.81 |  |  |
| clkinv_8 Y from A combinational negative_unate | +97.38 / +6.07 | +33.62 / +4.61 | +97.38 / +5.47 | +21.31 / +18.59 | +40.99 / +21.91 |  |  |  |
| clkinv_8 Y internal_power from A |  |  |  |  |  |  |  | +33.26 / +25.02 |
| ebufn_2 |  |  |  |  |  |  | -4.59 / -2.24 |  |
| ebufn_2 A |  |  |  | +49.96 / +46.73 | +61.33 / +45.40 | +50.43 / +49.21 |  |  |
| ebufn_2 A internal_power |  |  |  |  |  |  |  | +133.93 / +77.87 |
| ebufn_2 TE_B |  |  |  | +34.35 / +26.98 | +47.26 / +31.73 | +32.88 / +30.60 |  |  |
| ebufn_2 Z |  |  |  |  |  | +62.34 / +62.34 |  |  |
| ebufn_2 Z from A combinational positive_unate when !TE_B | +43.39 / +17.42 | +34.25 / +15.22 | +43.32 / +17.12 | +50.18 / +46.75 | +61.45 / +45.66 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | +118.33 / +43.54 | +0.00 / +0.00 |  | +29.61 / +22.68 | +47.26 / +46.10 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | +19.34 / +12.92 | +0.00 / +0.00 |  | +24.55 / +23.30 | +45.58 / +44.48 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +68.92 / +28.12 | +30.26 / +15.02 | +68.88 / +17.58 | +34.68 / +33.95 | +29.56 / +22.72 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +36.74 / +9.64 | +31.39 / +3.35 | +36.60 / +5.63 | +34.03 / +32.84 | +36.00 / +25.10 |  |  |  |
| ebufn_2 Z internal_power from A when !TE_B |  |  |  |  |  |  |  | -268.59 / -30.17 |
| ebufn_2 Z internal_power from TE_B when !A |  |  |  |  |  |  |  | +35.88 / +22.26 |
| ebufn_2 Z internal_power from TE_B when A |  |  |  |  |  |  |  | +10.58 / +2.04 |
| fa_2 |  |  |  |  |  |  | -2.41 / -2.31 |  |
| fa_2 A |  |  |  | +67.67 / +64.04 | +110.18 / +62.18 | +76.27 / +66.00 |  |  |
| fa_2 B |  |  |  | +65.42 / +61.98 | +64.39 / +57.40 | +63.00 / +59.80 |  |  |
| fa_2 CIN |  |  |  | +67.65 / +64.28 | +65.94 / +60.78 | +66.89 / +61.98 |  |  |
| fa_2 COUT from A combinational positive_unate when !B&CIN | +58.98 / +28.99 | +43.46 / +21.13 | +59.02 / +25.53 | +68.11 / +64.45 | +110.33 / +65.08 |  |  |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | +58.21 / +29.37 | +42.00 / +20.92 | +58.23 / +25.98 | +68.54 / +65.78 | +109.88 / +64.04 |  |  |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | +46.56 / +25.02 | +43.42 / +20.35 | +46.54 / +22.07 | +71.11 / +63.97 | +67.03 / +57.74 |  |  |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +45.31 / +25.14 | +41.32 / +19.60 | +45.29 / +23.37 | +66.81 / +62.64 | +75.58 / +60.48 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | +48.11 / +24.45 | +42.29 / +19.68 | +48.25 / +21.54 | +71.25 / +67.38 | +106.77 / +64.03 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | +46.54 / +23.78 | +41.39 / +19.20 | +46.57 / +21.51 | +71.45 / +67.70 | +106.75 / +63.66 |  |  |  |
| fa_2 COUT internal_power from A when !B&CIN |  |  |  |  |  |  |  | +62.04 / +46.23 |
| fa_2 COUT internal_power from A when B&!CIN |  |  |  |  |  |  |  | +73.92 / +46.19 |
| fa_2 COUT internal_power from B when !A&CIN |  |  |  |  |  |  |  | +53.12 / +43.03 |
| fa_2 COUT internal_power from B when A&!CIN |  |  |  |  |  |  |  | +55.75 / +39.77 |
| fa_2 COUT internal_power from CIN when !A&B |  |  |  |  |  |  |  | +52.76 / +38.81 |
| fa_2 COUT internal_power from CIN when A&!B |  |  |  |  |  |  |  | +56.26 / +40.41 |
| fa_2 SUM from A combinational negative_unate when !B&CIN | +52.59 / +30.71 | +36.67 / +21.62 | +52.58 / +28.32 | +68.03 / +64.46 | +109.78 / +65.10 |  |  |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | +51.14 / +31.26 | +36.55 / +20.34 | +51.12 / +28.54 | +68.54 / +65.78 | +109.34 / +64.05 |  |  |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | +41.69 / +22.79 | +51.88 / +20.12 | +51.70 / +22.38 | +68.34 / +64.01 | +76.43 / +61.48 |  |  |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | +41.68 / +21.21 | +37.26 / +17.47 | +41.58 / +20.84 | +69.90 / +66.98 | +77.35 / +63.07 |  |  |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +43.18 / +29.25 | +38.74 / +21.89 | +43.17 / +27.08 | +71.11 / +63.96 | +67.42 / +57.66 |  |  |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | +42.84 / +28.78 | +36.42 / +20.36 | +42.85 / +27.07 | +66.80 / +62.63 | +72.49 / +60.74 |  |  |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | +41.44 / +22.43 | +51.80 / +20.12 | +51.60 / +21.61 | +73.51 / +65.30 | +76.55 / +60.48 |  |  |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | +40.84 / +20.91 | +36.33 / +17.16 | +40.95 / +20.48 | +72.64 / +65.78 | +67.44 / +63.03 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | +43.28 / +28.89 | +40.19 / +21.75 | +43.26 / +26.89 | +71.24 / +67.34 | +106.91 / +64.07 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | +43.43 / +28.63 | +37.95 / +21.93 | +43.41 / +26.84 | +71.44 / +67.67 | +106.98 / +63.66 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +41.15 / +22.57 | +52.47 / +20.04 | +51.92 / +21.22 | +73.15 / +64.46 | +67.15 / +60.87 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | +38.44 / +20.63 | +35.93 / +16.18 | +38.59 / +20.03 | +70.52 / +67.09 | +74.59 / +65.45 |  |  |  |
| fa_2 SUM internal_power from A when !B&!CIN |  |  |  |  |  |  |  | +49.28 / +41.67 |
| fa_2 SUM internal_power from A when !B&CIN |  |  |  |  |  |  |  | +54.93 / +47.57 |
| fa_2 SUM internal_power from A when B&!CIN |  |  |  |  |  |  |  | +62.67 / +47.94 |
| fa_2 SUM internal_power from A when B&CIN |  |  |  |  |  |  |  | +147.67 / +54.30 |
| fa_2 SUM internal_power from B when !A&!CIN |  |  |  |  |  |  |  | +73.99 / +44.69 |
| fa_2 SUM internal_power from B when !A&CIN |  |  |  |  |  |  |  | +49.97 / +46.28 |
| fa_2 SUM internal_power from B when A&!CIN |  |  |  |  |  |  |  | +50.67 / +46.21 |
| fa_2 SUM internal_power from B when A&CIN |  |  |  |  |  |  |  | +67.28 / +45.79 |
| fa_2 SUM internal_power from CIN when !A&!B |  |  |  |  |  |  |  | +65.35 / +48.64 |
| fa_2 SUM internal_power from CIN when !A&B |  |  |  |  |  |  |  | +50.27 / +43.57 |
| fa_2 SUM internal_power from CIN when A&!B |  |  |  |  |  |  |  | +50.30 / +44.35 |
| fa_2 SUM internal_power from CIN when A&B |  |  |  |  |  |  |  | +55.69 / +44.85 |
| mux2i_1 |  |  |  |  |  |  | -15.05 / -2.51 |  |
| mux2i_1 A0 |  |  |  | +22.29 / +19.73 | +23.44 / +16.11 | +20.67 / +18.74 |  |  |
| mux2i_1 A0 internal_power |  |  |  |  |  |  |  | +40.16 / +25.16 |
| mux2i_1 A1 |  |  |  | +29.37 / +26.40 | +37.21 / +27.43 | +30.45 / +27.91 |  |  |
| mux2i_1 A1 internal_power |  |  |  |  |  |  |  | +28.70 / +20.58 |
| mux2i_1 S |  |  |  | +21.73 / +20.19 | +30.28 / +20.30 | +22.59 / +21.00 |  |  |
| mux2i_1 S internal_power |  |  |  |  |  |  |  | +94.41 / +46.29 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +71.08 / +6.59 | +34.94 / +6.96 | +71.56 / +6.86 | +23.87 / +20.48 | +23.66 / +20.28 |  |  |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | +82.83 / +7.86 | +47.45 / +10.37 | +83.32 / +9.15 | +27.46 / +20.51 | +23.94 / +20.45 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +111.78 / +8.90 | +62.26 / +11.23 | +112.13 / +9.75 | +30.56 / +27.45 | +39.80 / +29.73 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | +84.86 / +9.01 | +46.16 / +10.31 | +85.06 / +9.29 | +32.99 / +27.75 | +37.66 / +29.55 |  |  |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +74.57 / +11.80 | +43.26 / +7.71 | +74.30 / +8.66 | +21.88 / +20.20 | +32.59 / +21.99 |  |  |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +73.78 / +20.26 | +46.45 / +14.22 | +73.71 / +17.42 | +24.33 / +21.44 | +33.14 / +22.70 |  |  |  |
| mux2i_1 Y internal_power from A0 when !A1&!S |  |  |  |  |  |  |  | +128.21 / +49.45 |
| mux2i_1 Y internal_power from A0 when A1&!S |  |  |  |  |  |  |  | +114.11 / +55.80 |
| mux2i_1 Y internal_power from A1 when !A0&S |  |  |  |  |  |  |  | +217.54 / +84.24 |
| mux2i_1 Y internal_power from A1 when A0&S |  |  |  |  |  |  |  | +63.03 / +41.51 |
| mux2i_1 Y internal_power from S when !A0&A1 |  |  |  |  |  |  |  | +297.31 / +49.52 |
| mux2i_1 Y internal_power from S when A0&!A1 |  |  |  |  |  |  |  | +80.49 / +43.60 |
| nor3b_4 |  |  |  |  |  |  | -9.81 / -2.33 |  |
| nor3b_4 A |  |  |  | +16.04 / +14.13 | +18.65 / +13.07 | +15.48 / +15.15 |  |  |
| nor3b_4 A internal_power |  |  |  |  |  |  |  | -18.68 / -0.78 |
| nor3b_4 B |  |  |  | +15.57 / +12.79 | +16.93 / +12.04 | +14.07 / +13.95 |  |  |
| nor3b_4 B internal_power |  |  |  |  |  |  |  | -12.48 / +0.08 |
| nor3b_4 C_N |  |  |  | +21.57 / +20.05 | +32.12 / +19.76 | +23.72 / +21.52 |  |  |
| nor3b_4 C_N internal_power |  |  |  |  |  |  |  | +115.09 / +62.34 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +92.11 / +13.94 | +58.43 / +11.27 | +91.47 / +12.59 | +16.40 / +14.15 | +20.41 / +13.72 |  |  |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +96.78 / +14.17 | +58.50 / +11.63 | +96.77 / +12.04 | +16.27 / +13.03 | +21.06 / +13.44 |  |  |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | +48.96 / +17.92 | +62.34 / +25.29 | +62.42 / +22.24 | +21.68 / +19.93 | +32.37 / +19.81 |  |  |  |
| nor3b_4 Y internal_power from A when !B&C_N |  |  |  |  |  |  |  | +474.20 / +49.30 |
| nor3b_4 Y internal_power from B when !A&C_N |  |  |  |  |  |  |  | +399.98 / +75.43 |
| nor3b_4 Y internal_power from C_N when !A&!B |  |  |  |  |  |  |  | +60.30 / +48.61 |
