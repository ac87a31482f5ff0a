# Regression bench maxstep

This report was written by `emrix bench configs/tt.toml configs/maxstep.toml --out reports --jobs 3` at commit eb6f4b1 with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate keeps the baseline's corner, so every table must stay within 5% or 2 ps of the baseline at every point. Capacitances, energies and leakage have no time allowance.

| Side | Configuration | Corner | View | Models | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | plain | `libs.tech/combined/sky130.lib.spice` tt | none | `emrix/decks` | 76 | 0 | 76 | 0 |
| candidate | `configs/maxstep.toml` | tt | plain | `libs.tech/combined/sky130.lib.spice` tt | none, time step times 0.5 | `emrix/decks` | 76 | 70 | 6 | 1509 |

Result: every table within 5% of the baseline, or 2 ps for a time.

The load index of each pin below is the deck load plus the pin's own capacitance C_Z of its run, and C_Z differs between runs. Its tables are therefore compared on the deck grid, the index less that run's C_Z on each side, and C_Z's own move is the pin's capacitance drift.

| Pin | Baseline C_Z (fF) | Candidate C_Z (fF) | Drift % |
|---|---|---|---|
| ebufn_2 Z | 3.0811 | 3.0811 | +0.00 |

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time. Internal energy crosses zero inside a table, so an energy is taken against the baseline or 1 fJ and a leakage against the baseline or 0.01 pW, whichever is larger.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Beyond the bound |
|---|---|---|---|---|
| delay | 8652 | -0.25 | +0.00 | 0 |
| slew | 8528 | -0.63 | -0.02 | 0 |
| output_current | 17052 | -1.66 | -0.00 | 0 |
| receiver_capacitance1 | 8986 | -0.61 | -0.01 | 0 |
| receiver_capacitance2 | 8986 | -0.72 | +0.00 | 0 |
| capacitance | 52 | +0.34 | -0.00 | 0 |
| leakage_power | 68 | +0.00 | +0.00 | 0 |
| internal_power | 8896 | -2.25 | +0.00 | 0 |

## Limits that moved

No max_capacitance or max_transition moved.

## Points outside the candidate's tables

Every baseline point lies inside the candidate's tables.

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent. A row of a cell alone holds its leakage_power states and cell_leakage_power, and a row with internal_power holds that group's rise_power and fall_power.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance | leakage_power | internal_power |
|---|---|---|---|---|---|---|---|---|
| a221oi_1 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| a221oi_1 A1 |  |  |  | -0.24 / -0.04 | -0.17 / -0.01 | +0.11 / -0.00 |  |  |
| a221oi_1 A1 internal_power |  |  |  |  |  |  |  | +0.02 / +0.01 |
| a221oi_1 A2 |  |  |  | -0.14 / -0.01 | +0.13 / +0.01 | +0.04 / +0.02 |  |  |
| a221oi_1 A2 internal_power |  |  |  |  |  |  |  | -0.05 / -0.00 |
| a221oi_1 B1 |  |  |  | -0.24 / -0.03 | -0.12 / -0.01 | +0.17 / +0.02 |  |  |
| a221oi_1 B1 internal_power |  |  |  |  |  |  |  | -0.08 / +0.01 |
| a221oi_1 B2 |  |  |  | +0.26 / -0.01 | +0.18 / -0.00 | +0.03 / -0.00 |  |  |
| a221oi_1 B2 internal_power |  |  |  |  |  |  |  | +0.05 / +0.01 |
| a221oi_1 C1 |  |  |  | -0.17 / -0.05 | +0.21 / +0.02 | -0.10 / -0.04 |  |  |
| a221oi_1 C1 internal_power |  |  |  |  |  |  |  | +1.23 / +0.01 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +0.07 / +0.00 | -0.29 / -0.02 | +0.76 / -0.00 | -0.36 / -0.01 | -0.23 / +0.00 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +0.07 / +0.00 | -0.19 / -0.02 | -0.75 / -0.00 | +0.36 / -0.01 | +0.19 / +0.00 |  |  |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | -0.05 / +0.00 | -0.16 / -0.01 | +0.79 / -0.00 | -0.25 / -0.01 | +0.19 / +0.00 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +0.04 / +0.00 | -0.24 / -0.02 | -0.89 / -0.00 | -0.29 / -0.02 | -0.30 / +0.00 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +0.04 / +0.00 | -0.21 / -0.02 | +0.62 / -0.00 | -0.29 / -0.01 | +0.28 / +0.00 |  |  |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | +0.02 / +0.00 | -0.17 / -0.01 | -0.53 / +0.00 | -0.30 / -0.02 | +0.34 / +0.00 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +0.13 / +0.00 | -0.19 / -0.02 | +0.81 / -0.00 | -0.37 / -0.01 | +0.45 / +0.00 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +0.12 / +0.00 | -0.23 / -0.02 | -0.90 / -0.00 | -0.37 / -0.01 | -0.43 / +0.01 |  |  |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | -0.06 / +0.00 | -0.18 / -0.02 | +0.71 / -0.00 | -0.33 / -0.01 | -0.42 / +0.01 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +0.04 / +0.00 | -0.27 / -0.02 | +0.94 / -0.00 | -0.29 / -0.01 | -0.64 / +0.01 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +0.04 / +0.00 | -0.22 / -0.02 | +0.65 / -0.00 | -0.29 / -0.01 | -0.48 / +0.00 |  |  |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | -0.03 / +0.00 | -0.18 / -0.01 | -0.93 / -0.00 | -0.35 / -0.01 | -0.51 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +0.17 / +0.00 | -0.25 / -0.04 | +1.28 / -0.01 | +0.26 / -0.01 | +0.33 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +0.19 / +0.00 | -0.25 / -0.03 | -1.17 / -0.01 | -0.61 / -0.01 | +0.32 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | -0.20 / +0.00 | -0.17 / -0.02 | +1.15 / -0.00 | -0.33 / -0.02 | +0.41 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +0.14 / +0.00 | -0.24 / -0.03 | -0.83 / -0.00 | -0.25 / -0.01 | +0.30 / +0.00 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +0.16 / +0.00 | -0.22 / -0.03 | -0.66 / -0.00 | -0.59 / -0.01 | +0.37 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | -0.16 / +0.00 | -0.14 / -0.02 | +0.95 / -0.00 | -0.33 / -0.01 | +0.40 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | -0.18 / +0.00 | -0.16 / -0.02 | -0.88 / -0.00 | -0.33 / -0.01 | +0.30 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | -0.24 / +0.00 | -0.14 / -0.02 | +1.00 / -0.00 | -0.59 / -0.01 | +0.37 / +0.01 |  |  |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | -0.25 / +0.00 | -0.15 / -0.02 | -1.66 / -0.00 | -0.37 / -0.01 | +0.37 / +0.01 |  |  |  |
| a221oi_1 Y internal_power from A1 when A2&!B1&!B2&!C1 |  |  |  |  |  |  |  | -0.64 / +0.01 |
| a221oi_1 Y internal_power from A1 when A2&!B1&B2&!C1 |  |  |  |  |  |  |  | +0.44 / +0.01 |
| a221oi_1 Y internal_power from A1 when A2&B1&!B2&!C1 |  |  |  |  |  |  |  | -0.22 / +0.00 |
| a221oi_1 Y internal_power from A2 when A1&!B1&!B2&!C1 |  |  |  |  |  |  |  | -0.47 / +0.01 |
| a221oi_1 Y internal_power from A2 when A1&!B1&B2&!C1 |  |  |  |  |  |  |  | -0.73 / +0.01 |
| a221oi_1 Y internal_power from A2 when A1&B1&!B2&!C1 |  |  |  |  |  |  |  | -0.73 / +0.00 |
| a221oi_1 Y internal_power from B1 when !A1&!A2&B2&!C1 |  |  |  |  |  |  |  | +0.31 / +0.01 |
| a221oi_1 Y internal_power from B1 when !A1&A2&B2&!C1 |  |  |  |  |  |  |  | +0.40 / +0.00 |
| a221oi_1 Y internal_power from B1 when A1&!A2&B2&!C1 |  |  |  |  |  |  |  | -0.86 / +0.00 |
| a221oi_1 Y internal_power from B2 when !A1&!A2&B1&!C1 |  |  |  |  |  |  |  | +0.64 / +0.00 |
| a221oi_1 Y internal_power from B2 when !A1&A2&B1&!C1 |  |  |  |  |  |  |  | +0.76 / +0.00 |
| a221oi_1 Y internal_power from B2 when A1&!A2&B1&!C1 |  |  |  |  |  |  |  | -0.77 / +0.00 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | -0.39 / -0.00 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&!B1&B2 |  |  |  |  |  |  |  | -0.30 / -0.00 |
| a221oi_1 Y internal_power from C1 when !A1&!A2&B1&!B2 |  |  |  |  |  |  |  | -0.35 / -0.00 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&!B2 |  |  |  |  |  |  |  | +0.38 / -0.00 |
| a221oi_1 Y internal_power from C1 when !A1&A2&!B1&B2 |  |  |  |  |  |  |  | -0.20 / -0.00 |
| a221oi_1 Y internal_power from C1 when !A1&A2&B1&!B2 |  |  |  |  |  |  |  | +0.23 / -0.00 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&!B2 |  |  |  |  |  |  |  | +0.36 / -0.00 |
| a221oi_1 Y internal_power from C1 when A1&!A2&!B1&B2 |  |  |  |  |  |  |  | +0.27 / -0.00 |
| a221oi_1 Y internal_power from C1 when A1&!A2&B1&!B2 |  |  |  |  |  |  |  | -0.33 / +0.00 |
| clkinv_8 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| clkinv_8 A |  |  |  | +0.20 / +0.03 | -0.24 / +0.01 | +0.20 / +0.11 |  |  |
| clkinv_8 Y from A combinational negative_unate | +0.11 / +0.00 | -0.35 / -0.03 | +0.67 / -0.00 | +0.21 / +0.01 | +0.33 / +0.00 |  |  |  |
| clkinv_8 Y internal_power from A |  |  |  |  |  |  |  | -0.25 / -0.00 |
| ebufn_2 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| ebufn_2 A |  |  |  | +0.20 / -0.01 | +0.17 / -0.01 | +0.12 / -0.01 |  |  |
| ebufn_2 A internal_power |  |  |  |  |  |  |  | +0.16 / +0.01 |
| ebufn_2 TE_B |  |  |  | +0.18 / +0.00 | +0.15 / +0.00 | +0.16 / -0.01 |  |  |
| ebufn_2 Z |  |  |  |  |  | +0.00 / +0.00 |  |  |
| ebufn_2 Z from A combinational positive_unate when !TE_B | -0.03 / +0.00 | -0.44 / -0.02 | -0.85 / -0.01 | +0.20 / +0.01 | +0.35 / -0.00 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | -0.25 / -0.05 | +0.00 / +0.00 |  | -0.09 / +0.00 | -0.13 / +0.01 |  |  |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | -0.12 / -0.05 | +0.00 / +0.00 |  | +0.22 / +0.03 | +0.12 / +0.01 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +0.02 / -0.00 | -0.52 / -0.05 | -1.17 / -0.02 | -0.30 / +0.00 | +0.14 / -0.00 |  |  |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +0.02 / +0.00 | -0.23 / -0.01 | +1.33 / +0.00 | +0.18 / +0.01 | +0.15 / -0.00 |  |  |  |
| ebufn_2 Z internal_power from A when !TE_B |  |  |  |  |  |  |  | -0.98 / +0.00 |
| ebufn_2 Z internal_power from TE_B when !A |  |  |  |  |  |  |  | -0.11 / +0.01 |
| ebufn_2 Z internal_power from TE_B when A |  |  |  |  |  |  |  | +0.08 / +0.01 |
| fa_2 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| fa_2 A |  |  |  | -0.33 / -0.02 | -0.11 / -0.01 | -0.12 / +0.03 |  |  |
| fa_2 B |  |  |  | -0.36 / +0.00 | +0.28 / -0.00 | -0.28 / -0.03 |  |  |
| fa_2 CIN |  |  |  | -0.40 / -0.02 | -0.21 / -0.00 | -0.04 / -0.03 |  |  |
| fa_2 COUT from A combinational positive_unate when !B&CIN | -0.02 / +0.00 | -0.43 / -0.02 | -0.88 / -0.01 | -0.30 / -0.02 | -0.13 / -0.00 |  |  |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | -0.02 / +0.00 | -0.40 / -0.02 | -0.87 / -0.00 | -0.44 / +0.01 | +0.28 / -0.00 |  |  |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | -0.01 / +0.00 | -0.37 / -0.02 | -0.56 / -0.00 | -0.26 / -0.00 | +0.25 / +0.00 |  |  |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | -0.02 / +0.00 | -0.35 / -0.02 | -0.71 / -0.01 | -0.36 / +0.00 | +0.24 / -0.00 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | -0.02 / +0.00 | -0.63 / -0.02 | -0.67 / -0.00 | -0.40 / -0.00 | +0.34 / +0.02 |  |  |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | -0.02 / +0.00 | -0.48 / -0.02 | -0.70 / -0.00 | -0.32 / +0.00 | +0.30 / +0.03 |  |  |  |
| fa_2 COUT internal_power from A when !B&CIN |  |  |  |  |  |  |  | -0.12 / -0.00 |
| fa_2 COUT internal_power from A when B&!CIN |  |  |  |  |  |  |  | -0.08 / -0.00 |
| fa_2 COUT internal_power from B when !A&CIN |  |  |  |  |  |  |  | +0.22 / +0.00 |
| fa_2 COUT internal_power from B when A&!CIN |  |  |  |  |  |  |  | +0.10 / -0.00 |
| fa_2 COUT internal_power from CIN when !A&B |  |  |  |  |  |  |  | +0.09 / -0.00 |
| fa_2 COUT internal_power from CIN when A&!B |  |  |  |  |  |  |  | -0.10 / -0.00 |
| fa_2 SUM from A combinational negative_unate when !B&CIN | -0.01 / -0.00 | -0.35 / -0.02 | -0.70 / -0.01 | -0.30 / -0.02 | -0.10 / -0.00 |  |  |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | -0.01 / -0.00 | -0.35 / -0.02 | -0.85 / -0.00 | -0.44 / +0.01 | +0.28 / +0.00 |  |  |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | -0.02 / -0.00 | -0.51 / -0.03 | -0.83 / -0.01 | -0.30 / -0.02 | +0.07 / +0.00 |  |  |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | -0.02 / -0.00 | -0.45 / -0.02 | +0.76 / -0.01 | -0.40 / +0.01 | +0.27 / -0.01 |  |  |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +0.01 / -0.00 | -0.34 / -0.03 | -0.85 / -0.01 | -0.27 / -0.01 | +0.19 / +0.01 |  |  |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | -0.01 / -0.00 | -0.42 / -0.02 | -0.60 / -0.01 | -0.35 / +0.00 | +0.24 / -0.00 |  |  |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | -0.02 / +0.00 | -0.49 / -0.02 | -0.69 / -0.00 | -0.51 / -0.00 | +0.28 / +0.02 |  |  |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | -0.02 / +0.00 | -0.40 / -0.02 | -0.77 / -0.01 | -0.31 / -0.00 | +0.20 / +0.00 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | -0.01 / -0.00 | -0.36 / -0.03 | -0.50 / -0.00 | -0.40 / -0.01 | +0.21 / +0.01 |  |  |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | -0.01 / -0.00 | -0.42 / -0.02 | -1.21 / -0.00 | -0.32 / -0.00 | +0.28 / +0.03 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +0.02 / +0.00 | -0.43 / -0.03 | -0.70 / -0.00 | -0.35 / -0.02 | +0.22 / -0.00 |  |  |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | -0.02 / +0.00 | -0.47 / -0.02 | -0.78 / -0.01 | -0.41 / +0.01 | +0.48 / +0.03 |  |  |  |
| fa_2 SUM internal_power from A when !B&!CIN |  |  |  |  |  |  |  | -0.16 / +0.00 |
| fa_2 SUM internal_power from A when !B&CIN |  |  |  |  |  |  |  | -0.09 / -0.00 |
| fa_2 SUM internal_power from A when B&!CIN |  |  |  |  |  |  |  | -0.11 / -0.00 |
| fa_2 SUM internal_power from A when B&CIN |  |  |  |  |  |  |  | -0.21 / +0.00 |
| fa_2 SUM internal_power from B when !A&!CIN |  |  |  |  |  |  |  | -0.24 / +0.01 |
| fa_2 SUM internal_power from B when !A&CIN |  |  |  |  |  |  |  | -0.09 / +0.00 |
| fa_2 SUM internal_power from B when A&!CIN |  |  |  |  |  |  |  | -0.10 / -0.00 |
| fa_2 SUM internal_power from B when A&CIN |  |  |  |  |  |  |  | +0.12 / +0.00 |
| fa_2 SUM internal_power from CIN when !A&!B |  |  |  |  |  |  |  | -0.10 / +0.00 |
| fa_2 SUM internal_power from CIN when !A&B |  |  |  |  |  |  |  | -0.06 / +0.00 |
| fa_2 SUM internal_power from CIN when A&!B |  |  |  |  |  |  |  | -0.11 / -0.00 |
| fa_2 SUM internal_power from CIN when A&B |  |  |  |  |  |  |  | +0.09 / +0.00 |
| mux2i_1 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| mux2i_1 A0 |  |  |  | -0.29 / -0.01 | +0.13 / +0.01 | -0.29 / -0.02 |  |  |
| mux2i_1 A0 internal_power |  |  |  |  |  |  |  | +0.04 / +0.02 |
| mux2i_1 A1 |  |  |  | +0.34 / -0.01 | -0.12 / -0.01 | +0.34 / +0.00 |  |  |
| mux2i_1 A1 internal_power |  |  |  |  |  |  |  | +0.05 / +0.01 |
| mux2i_1 S |  |  |  | -0.16 / +0.00 | -0.15 / +0.02 | -0.32 / +0.00 |  |  |
| mux2i_1 S internal_power |  |  |  |  |  |  |  | +0.16 / +0.02 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +0.09 / +0.00 | -0.17 / -0.02 | -0.89 / -0.00 | -0.29 / -0.00 | +0.45 / +0.00 |  |  |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | -0.22 / +0.00 | -0.18 / -0.02 | -0.75 / -0.00 | -0.33 / -0.01 | +0.33 / +0.01 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +0.08 / +0.00 | -0.20 / -0.02 | +1.19 / -0.00 | +0.31 / -0.00 | -0.24 / -0.00 |  |  |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | -0.13 / +0.00 | -0.15 / -0.02 | -0.76 / -0.00 | -0.37 / -0.01 | -0.43 / +0.00 |  |  |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +0.04 / +0.00 | -0.16 / -0.02 | +0.77 / -0.00 | +0.33 / +0.01 | +0.19 / +0.00 |  |  |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +0.02 / +0.00 | -0.22 / -0.01 | -1.03 / -0.00 | +0.18 / -0.01 | -0.16 / -0.01 |  |  |  |
| mux2i_1 Y internal_power from A0 when !A1&!S |  |  |  |  |  |  |  | +0.35 / +0.00 |
| mux2i_1 Y internal_power from A0 when A1&!S |  |  |  |  |  |  |  | +0.83 / -0.00 |
| mux2i_1 Y internal_power from A1 when !A0&S |  |  |  |  |  |  |  | -0.32 / +0.00 |
| mux2i_1 Y internal_power from A1 when A0&S |  |  |  |  |  |  |  | -0.46 / -0.00 |
| mux2i_1 Y internal_power from S when !A0&A1 |  |  |  |  |  |  |  | +0.63 / +0.01 |
| mux2i_1 Y internal_power from S when A0&!A1 |  |  |  |  |  |  |  | +0.11 / +0.01 |
| nor3b_4 |  |  |  |  |  |  | +0.00 / +0.00 |  |
| nor3b_4 A |  |  |  | -0.11 / -0.01 | +0.11 / -0.00 | +0.04 / -0.01 |  |  |
| nor3b_4 A internal_power |  |  |  |  |  |  |  | +0.02 / +0.01 |
| nor3b_4 B |  |  |  | -0.20 / -0.02 | +0.20 / +0.00 | +0.18 / -0.01 |  |  |
| nor3b_4 B internal_power |  |  |  |  |  |  |  | +0.02 / +0.01 |
| nor3b_4 C_N |  |  |  | -0.21 / -0.03 | -0.28 / +0.00 | +0.09 / +0.00 |  |  |
| nor3b_4 C_N internal_power |  |  |  |  |  |  |  | +0.05 / +0.01 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +0.17 / +0.00 | -0.21 / -0.04 | -0.88 / -0.00 | +0.26 / -0.00 | +0.26 / -0.00 |  |  |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +0.15 / +0.00 | -0.20 / -0.03 | -0.78 / -0.00 | -0.27 / +0.00 | -0.72 / -0.00 |  |  |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | -0.03 / +0.00 | -0.40 / -0.02 | -0.95 / -0.01 | +0.24 / -0.01 | -0.34 / -0.00 |  |  |  |
| nor3b_4 Y internal_power from A when !B&C_N |  |  |  |  |  |  |  | -2.25 / +0.01 |
| nor3b_4 Y internal_power from B when !A&C_N |  |  |  |  |  |  |  | +0.63 / +0.00 |
| nor3b_4 Y internal_power from C_N when !A&!B |  |  |  |  |  |  |  | +0.08 / +0.00 |
