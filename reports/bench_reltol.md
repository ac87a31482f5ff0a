# Regression bench reltol

This report was written by `emrix bench configs/tt.toml configs/reltol.toml --jobs 2 --out reports` at commit d5ca338 with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate keeps the baseline's corner, so every table must stay within 5% or 2 ps of the baseline at every point. Capacitances have no time allowance.

| Side | Configuration | Corner | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | none | `emrix/decks` | 56 | 0 | 56 | 0 |
| candidate | `configs/reltol.toml` | tt | reltol=0.0001 | `emrix/decks` | 56 | 0 | 56 | 0 |

Result: every table within 5% or 2 ps of the baseline.

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Beyond the bound |
|---|---|---|---|---|
| delay | 7824 | -0.01 | +0.00 | 0 |
| slew | 7700 | -0.16 | +0.00 | 0 |
| output_current | 15396 | -3.13 | +0.00 | 0 |
| receiver_capacitance1 | 8136 | +0.01 | +0.00 | 0 |
| receiver_capacitance2 | 8136 | +0.01 | +0.00 | 0 |
| capacitance | 52 | +0.00 | +0.00 | 0 |

## Limits that moved

No max_capacitance or max_transition moved.

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance |
|---|---|---|---|---|---|---|
| a221oi_1 A1 |  |  |  | +0.00 / +0.00 | -0.00 / +0.00 | +0.00 / +0.00 |
| a221oi_1 A2 |  |  |  | +0.00 / +0.00 | +0.01 / -0.00 | +0.00 / +0.00 |
| a221oi_1 B1 |  |  |  | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |
| a221oi_1 B2 |  |  |  | +0.00 / +0.00 | +0.00 / -0.00 | +0.00 / +0.00 |
| a221oi_1 C1 |  |  |  | -0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | +1.17 / +0.00 | +0.00 / +0.00 | -0.01 / +0.00 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | +0.15 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | -0.00 / +0.00 | +0.01 / +0.00 | +0.37 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | -0.15 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | +0.20 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | -0.00 / +0.00 | +0.01 / +0.00 | +0.23 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | -0.01 / +0.00 | -0.01 / +0.00 | +0.66 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | -0.01 / +0.00 | -0.01 / +0.00 | +1.12 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | -0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | -0.49 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | -0.01 / +0.00 | +0.01 / +0.00 | +0.22 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | -0.00 / +0.00 | +0.01 / +0.00 | -0.75 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | -0.01 / +0.00 | +0.00 / +0.00 | -0.01 / +0.00 | -0.00 / +0.00 | +0.00 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | -0.01 / +0.00 | +0.00 / +0.00 | -0.01 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | -0.01 / +0.00 | +0.01 / +0.00 | -0.35 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | -0.01 / +0.00 | +0.00 / +0.00 | +0.34 / +0.00 | -0.00 / +0.00 | -0.00 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | -0.01 / +0.00 | +0.01 / +0.00 | -0.60 / +0.00 | -0.00 / +0.00 | -0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | -0.01 / +0.00 | +0.00 / +0.00 | -0.26 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | -0.01 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | -0.01 / +0.00 | +0.00 / +0.00 | -0.67 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | +0.01 / +0.00 | +0.01 / +0.00 | -0.09 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| clkinv_8 A |  |  |  | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |
| clkinv_8 Y from A combinational negative_unate | -0.00 / +0.00 | +0.00 / +0.00 | -0.63 / +0.00 | -0.00 / +0.00 | -0.01 / +0.00 |  |
| ebufn_2 A |  |  |  | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 |
| ebufn_2 TE_B |  |  |  | +0.00 / +0.00 | -0.00 / +0.00 | +0.00 / +0.00 |
| ebufn_2 Z |  |  |  |  |  | -0.00 / -0.00 |
| ebufn_2 Z from A combinational positive_unate when !TE_B | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | -0.00 / -0.00 | +0.00 / +0.00 |  | -0.00 / +0.00 | -0.00 / +0.00 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | -0.00 / +0.00 | +0.00 / +0.00 |  | -0.00 / +0.00 | -0.00 / +0.00 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +0.00 / +0.00 | +0.02 / +0.00 | +0.68 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +0.01 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |  |
| fa_2 A |  |  |  | +0.01 / +0.00 | -0.00 / +0.00 | +0.00 / +0.00 |
| fa_2 B |  |  |  | +0.00 / +0.00 | -0.00 / +0.00 | +0.00 / +0.00 |
| fa_2 CIN |  |  |  | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |
| fa_2 COUT from A combinational positive_unate when !B&CIN | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | +0.00 / +0.00 | +0.01 / +0.00 | -0.44 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | -0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +0.00 / +0.00 | +0.00 / +0.00 | -0.08 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | -0.00 / +0.00 | +0.00 / +0.00 | -3.13 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | -0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from A combinational negative_unate when !B&CIN | -0.00 / +0.00 | +0.01 / +0.00 | +0.02 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | +0.00 / +0.00 | +0.00 / +0.00 | +0.05 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | +0.00 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | -0.00 / +0.00 | +0.00 / +0.00 | -0.05 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | -0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | -0.00 / -0.00 |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | +0.00 / +0.00 | +0.01 / +0.00 | +0.65 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | -0.00 / +0.00 |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | +0.00 / +0.00 | +0.01 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 |  |
| mux2i_1 A0 |  |  |  | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 |
| mux2i_1 A1 |  |  |  | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |
| mux2i_1 S |  |  |  | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | -0.01 / +0.00 | +0.01 / +0.00 | -0.01 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | +0.00 / +0.00 | +0.01 / +0.00 | -1.08 / -0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | -0.01 / +0.00 | +0.01 / +0.00 | -0.01 / +0.00 | +0.00 / +0.00 | -0.01 / +0.00 |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | -0.00 / +0.00 | +0.00 / +0.00 | -0.47 / -0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | -0.01 / +0.00 | +0.01 / +0.00 | -0.06 / +0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +0.00 / +0.00 | -0.01 / +0.00 | +1.12 / +0.00 | +0.00 / +0.00 | +0.01 / +0.00 |  |
| nor3b_4 A |  |  |  | -0.00 / +0.00 | +0.00 / -0.00 | -0.00 / -0.00 |
| nor3b_4 B |  |  |  | +0.00 / +0.00 | -0.01 / +0.00 | -0.00 / -0.00 |
| nor3b_4 C_N |  |  |  | +0.00 / +0.00 | +0.01 / +0.00 | +0.00 / +0.00 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 | -0.00 / +0.00 | +0.00 / -0.00 |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | -0.00 / +0.00 | +0.00 / +0.00 | -0.02 / +0.00 | +0.00 / +0.00 | -0.01 / +0.00 |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | -0.00 / +0.00 | -0.16 / +0.00 | +1.49 / -0.00 | -0.00 / +0.00 | +0.01 / +0.00 |  |
