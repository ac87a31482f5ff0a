# Regression bench maxstep

This report was written by `emrix bench configs/tt.toml configs/maxstep.toml --jobs 2 --out reports` at commit d5ca338+changes with ngspice-45. That run built both libraries, and it read a deck's results from the cache only where the deck's text, every file it includes and the options were the same.

The candidate keeps the baseline's corner, so every table must stay within 5% or 2 ps of the baseline at every point. Capacitances have no time allowance.

| Side | Configuration | Corner | Options | Templates | Decks | Simulated | Cached | Core-seconds |
|---|---|---|---|---|---|---|---|---|
| baseline | `configs/tt.toml` | tt | none | `emrix/decks` | 56 | 0 | 56 | 0 |
| candidate | `configs/maxstep.toml` | tt | none, time step times 0.5 | `emrix/decks` | 56 | 0 | 56 | 0 |

Result: 10 points of output_current in 6 rows beyond the option bound of 5% or 2 ps.

30 tables have other indexes in the candidate, so the candidate was interpolated bilinearly at the baseline's points. 0 baseline points lie outside the candidate's tables and were not compared.

A drift is the candidate's change in percent of the baseline. A time is taken against the baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current is compared by the voltage each vector drives into its own load: the 50% crossing after reference_time and the 20 to 80% time.

## Drift per table kind

| Table kind | Points | Worst % | Median % | Beyond the bound |
|---|---|---|---|---|
| delay | 7824 | -1.55 | +0.00 | 0 |
| slew | 7700 | -4.35 | -0.02 | 0 |
| output_current | 15396 | -9.95 | -0.00 | 10 |
| receiver_capacitance1 | 8136 | -0.48 | +0.00 | 0 |
| receiver_capacitance2 | 8136 | -0.89 | -0.03 | 0 |
| capacitance | 52 | -0.12 | -0.00 | 0 |

## Limits that moved

No max_capacitance or max_transition moved.

## Findings

Each point beyond the bound, with its slew (ns) and load (pF) index. Delay, slew and output_current values are in ns, capacitances in pF.

| Row | Table | Slew | Load | Baseline | Candidate | Drift % |
|---|---|---|---|---|---|---|
| fa_2 SUM from A combinational negative_unate when !B&CIN | output_current_rise slew | 0.650743 | 0.0005 | 0.02975484 | 0.02680212 | -7.38 |
| fa_2 SUM from A combinational negative_unate when !B&CIN | output_current_rise slew | 1 | 0.004162098 | 0.04749551 | 0.04490976 | -5.44 |
| fa_2 SUM from A combinational negative_unate when !B&CIN | output_current_rise slew | 1.5 | 0.001442584 | 0.0365363 | 0.03316953 | -8.42 |
| fa_2 SUM from A combinational negative_unate when B&!CIN | output_current_rise slew | 1.5 | 0.004162098 | 0.04541724 | 0.04314536 | -5.00 |
| fa_2 SUM from B combinational negative_unate when !A&CIN | output_current_rise slew | 0.45 | 0.0005 | 0.02751619 | 0.02545051 | -5.16 |
| fa_2 SUM from B combinational negative_unate when !A&CIN | output_current_rise slew | 1 | 0.0005 | 0.03033219 | 0.02680298 | -8.82 |
| fa_2 SUM from B combinational negative_unate when !A&CIN | output_current_rise slew | 1.5 | 0.001442584 | 0.0374229 | 0.03344171 | -9.95 |
| fa_2 SUM from B combinational negative_unate when A&!CIN | output_current_rise slew | 0.650743 | 0.004162098 | 0.04582132 | 0.0427356 | -6.73 |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | output_current_rise slew | 1 | 0.0005 | 0.03554407 | 0.03342235 | -5.30 |
| fa_2 SUM from CIN combinational negative_unate when A&!B | output_current_rise slew | 0.45 | 0.004162098 | 0.04545059 | 0.04309794 | -5.18 |

## Drift per timing group and pin

Each cell gives the worst and the median drift in percent.

| Row | delay | slew | output_current | receiver_capacitance1 | receiver_capacitance2 | capacitance |
|---|---|---|---|---|---|---|
| a221oi_1 A1 |  |  |  | -0.32 / +0.00 | -0.34 / -0.02 | -0.00 / -0.00 |
| a221oi_1 A2 |  |  |  | -0.35 / +0.00 | -0.26 / -0.05 | +0.02 / +0.01 |
| a221oi_1 B1 |  |  |  | -0.32 / -0.00 | -0.28 / -0.03 | +0.05 / +0.02 |
| a221oi_1 B2 |  |  |  | -0.34 / +0.00 | -0.38 / -0.02 | +0.01 / +0.01 |
| a221oi_1 C1 |  |  |  | -0.32 / -0.00 | -0.36 / -0.02 | -0.02 / -0.01 |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | +0.15 / +0.00 | -0.50 / -0.02 | -1.08 / -0.00 | -0.38 / +0.00 | -0.50 / -0.04 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&!B1&B2&!C1 | +0.16 / +0.00 | -0.53 / -0.02 | -1.57 / -0.00 | -0.38 / +0.00 | -0.55 / -0.04 |  |
| a221oi_1 Y from A1 combinational negative_unate when A2&B1&!B2&!C1 | -0.31 / +0.00 | -0.31 / -0.01 | +1.29 / +0.00 | -0.36 / +0.00 | -0.35 / -0.04 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&!B2&!C1 | +0.15 / +0.00 | -0.65 / -0.02 | -1.13 / +0.00 | -0.35 / -0.00 | -0.28 / -0.02 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&!B1&B2&!C1 | +0.11 / +0.00 | -0.63 / -0.02 | +1.61 / +0.00 | -0.36 / +0.00 | -0.28 / -0.04 |  |
| a221oi_1 Y from A2 combinational negative_unate when A1&B1&!B2&!C1 | -0.30 / -0.00 | -0.48 / -0.01 | +1.30 / +0.00 | -0.36 / +0.00 | -0.30 / -0.04 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&!A2&B2&!C1 | +0.26 / +0.00 | -0.61 / -0.03 | +1.25 / -0.00 | -0.39 / -0.00 | +0.61 / -0.03 |  |
| a221oi_1 Y from B1 combinational negative_unate when !A1&A2&B2&!C1 | +0.27 / +0.00 | -0.60 / -0.02 | -1.41 / -0.00 | -0.39 / +0.00 | +0.41 / -0.02 |  |
| a221oi_1 Y from B1 combinational negative_unate when A1&!A2&B2&!C1 | -0.52 / +0.00 | -0.29 / -0.02 | +1.03 / -0.01 | -0.37 / +0.00 | -0.50 / -0.02 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&!A2&B1&!C1 | +0.18 / +0.00 | -0.61 / -0.02 | -1.41 / -0.00 | -0.35 / -0.00 | +0.28 / -0.02 |  |
| a221oi_1 Y from B2 combinational negative_unate when !A1&A2&B1&!C1 | +0.20 / +0.00 | -0.61 / -0.02 | -1.75 / -0.00 | -0.36 / -0.00 | -0.38 / -0.03 |  |
| a221oi_1 Y from B2 combinational negative_unate when A1&!A2&B1&!C1 | -0.50 / +0.00 | -0.47 / -0.02 | -1.35 / -0.01 | -0.36 / -0.00 | -0.28 / -0.03 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | +0.16 / +0.00 | -0.38 / -0.04 | -0.80 / -0.01 | -0.41 / -0.00 | +0.48 / -0.03 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | +0.16 / +0.00 | -0.40 / -0.04 | -1.28 / -0.01 | -0.48 / -0.00 | +0.49 / -0.02 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | -1.10 / +0.00 | -0.28 / -0.02 | -1.44 / -0.03 | -0.48 / -0.00 | +0.53 / -0.02 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&!B2 | +0.16 / +0.00 | -0.43 / -0.03 | -0.78 / -0.01 | -0.41 / -0.00 | -0.50 / -0.03 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&!B1&B2 | +0.16 / +0.00 | -0.38 / -0.03 | -0.70 / -0.00 | -0.48 / -0.00 | +0.56 / -0.03 |  |
| a221oi_1 Y from C1 combinational negative_unate when !A1&A2&B1&!B2 | -1.10 / +0.00 | -0.26 / -0.02 | -1.32 / -0.03 | -0.48 / -0.00 | -0.49 / -0.02 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&!B2 | -1.09 / +0.00 | -0.42 / -0.02 | -1.52 / -0.02 | -0.41 / -0.00 | -0.47 / -0.02 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&!B1&B2 | -1.10 / +0.00 | -0.26 / -0.02 | -1.32 / -0.03 | -0.48 / -0.00 | -0.49 / -0.02 |  |
| a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | -1.55 / +0.00 | -0.22 / -0.02 | -1.93 / -0.01 | -0.48 / -0.00 | -0.49 / -0.04 |  |
| clkinv_8 A |  |  |  | -0.35 / +0.01 | -0.62 / -0.04 | +0.06 / +0.03 |
| clkinv_8 Y from A combinational negative_unate | +0.16 / +0.00 | -0.74 / -0.03 | -1.04 / -0.01 | -0.38 / -0.00 | -0.89 / -0.04 |  |
| ebufn_2 A |  |  |  | -0.28 / -0.00 | -0.33 / -0.04 | -0.02 / -0.01 |
| ebufn_2 TE_B |  |  |  | -0.38 / -0.00 | -0.28 / -0.04 | -0.01 / -0.01 |
| ebufn_2 Z |  |  |  |  |  | +0.00 / +0.00 |
| ebufn_2 Z from A combinational positive_unate when !TE_B | -0.07 / -0.00 | -2.84 / -0.03 | -4.78 / -0.00 | -0.29 / +0.00 | -0.37 / -0.02 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when !A | -0.96 / -0.02 | +0.00 / +0.00 |  | -0.33 / +0.00 | -0.28 / +0.01 |  |
| ebufn_2 Z from TE_B three_state_disable positive_unate when A | -0.29 / -0.06 | +0.00 / +0.00 |  | -0.33 / +0.00 | -0.22 / -0.03 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when !A | +0.12 / +0.00 | -3.37 / -0.07 | -3.60 / -0.01 | -0.39 / +0.00 | -0.22 / -0.04 |  |
| ebufn_2 Z from TE_B three_state_enable negative_unate when A | +0.03 / +0.00 | -0.37 / -0.01 | -1.43 / +0.00 | -0.38 / -0.00 | -0.22 / -0.03 |  |
| fa_2 A |  |  |  | -0.31 / -0.00 | -0.22 / -0.02 | +0.00 / +0.00 |
| fa_2 B |  |  |  | -0.30 / +0.00 | -0.26 / -0.02 | +0.03 / +0.02 |
| fa_2 CIN |  |  |  | -0.31 / -0.00 | -0.27 / -0.04 | -0.04 / -0.02 |
| fa_2 COUT from A combinational positive_unate when !B&CIN | -0.03 / +0.00 | -2.87 / -0.02 | -2.65 / -0.00 | -0.30 / -0.00 | -0.22 / -0.02 |  |
| fa_2 COUT from A combinational positive_unate when B&!CIN | -0.03 / +0.00 | -2.88 / -0.02 | -3.99 / +0.00 | -0.30 / +0.00 | -0.24 / -0.02 |  |
| fa_2 COUT from B combinational positive_unate when !A&CIN | +0.04 / +0.00 | -3.19 / -0.03 | -4.17 / -0.00 | -0.29 / +0.00 | -0.26 / -0.04 |  |
| fa_2 COUT from B combinational positive_unate when A&!CIN | +0.03 / +0.00 | -2.86 / -0.02 | -4.21 / -0.00 | -0.29 / -0.00 | -0.29 / -0.02 |  |
| fa_2 COUT from CIN combinational positive_unate when !A&B | +0.05 / +0.00 | -2.84 / -0.02 | -3.88 / -0.00 | -0.29 / +0.00 | -0.28 / -0.03 |  |
| fa_2 COUT from CIN combinational positive_unate when A&!B | +0.04 / +0.00 | -2.81 / -0.02 | -4.50 / -0.00 | -0.29 / -0.00 | -0.27 / -0.03 |  |
| fa_2 SUM from A combinational negative_unate when !B&CIN | -0.02 / -0.00 | -3.78 / -0.02 | -8.42 / -0.00 | -0.30 / -0.00 | -0.22 / -0.02 |  |
| fa_2 SUM from A combinational negative_unate when B&!CIN | -0.02 / -0.00 | -3.92 / -0.03 | -5.00 / +0.00 | -0.30 / +0.00 | -0.24 / -0.02 |  |
| fa_2 SUM from A combinational positive_unate when !B&!CIN | -0.03 / +0.00 | -2.43 / -0.02 | -2.33 / -0.00 | -0.31 / -0.00 | -0.21 / -0.02 |  |
| fa_2 SUM from A combinational positive_unate when B&CIN | -0.02 / -0.00 | -2.44 / -0.02 | -2.69 / +0.00 | -0.30 / -0.00 | -0.25 / -0.04 |  |
| fa_2 SUM from B combinational negative_unate when !A&CIN | -0.02 / -0.00 | -4.35 / -0.02 | -9.95 / -0.00 | -0.29 / +0.00 | -0.26 / -0.02 |  |
| fa_2 SUM from B combinational negative_unate when A&!CIN | -0.02 / -0.00 | -3.34 / -0.02 | -6.73 / +0.00 | -0.29 / +0.00 | -0.29 / -0.02 |  |
| fa_2 SUM from B combinational positive_unate when !A&!CIN | -0.03 / +0.00 | -1.99 / -0.02 | -5.30 / +0.00 | -0.30 / +0.00 | -0.28 / -0.03 |  |
| fa_2 SUM from B combinational positive_unate when A&CIN | -0.03 / -0.00 | -2.63 / -0.03 | -2.78 / -0.00 | -0.31 / -0.00 | -0.31 / -0.02 |  |
| fa_2 SUM from CIN combinational negative_unate when !A&B | -0.02 / -0.00 | -3.70 / -0.03 | -4.78 / -0.00 | -0.29 / +0.00 | -0.28 / -0.03 |  |
| fa_2 SUM from CIN combinational negative_unate when A&!B | -0.02 / -0.00 | -4.14 / -0.02 | -5.18 / -0.00 | -0.29 / -0.00 | -0.27 / -0.03 |  |
| fa_2 SUM from CIN combinational positive_unate when !A&!B | +0.03 / -0.00 | -3.43 / -0.03 | -4.37 / -0.00 | -0.29 / -0.00 | -0.31 / -0.03 |  |
| fa_2 SUM from CIN combinational positive_unate when A&B | -0.02 / +0.00 | -2.65 / -0.02 | -3.16 / -0.01 | -0.31 / -0.00 | -0.30 / -0.03 |  |
| mux2i_1 A0 |  |  |  | -0.33 / +0.00 | -0.36 / -0.02 | -0.02 / -0.01 |
| mux2i_1 A1 |  |  |  | -0.32 / -0.00 | -0.33 / -0.04 | -0.03 / -0.02 |
| mux2i_1 S |  |  |  | -0.38 / +0.03 | -0.27 / -0.04 | -0.02 / -0.01 |
| mux2i_1 Y from A0 combinational negative_unate when !A1&!S | +0.27 / +0.00 | -0.48 / -0.01 | +1.01 / -0.00 | -0.39 / +0.01 | +0.42 / -0.04 |  |
| mux2i_1 Y from A0 combinational negative_unate when A1&!S | -1.24 / +0.00 | -0.30 / -0.02 | -1.43 / +0.00 | -0.43 / +0.01 | +0.58 / -0.03 |  |
| mux2i_1 Y from A1 combinational negative_unate when !A0&S | +0.27 / +0.00 | -0.48 / -0.02 | +1.01 / -0.00 | -0.39 / +0.01 | +0.43 / -0.04 |  |
| mux2i_1 Y from A1 combinational negative_unate when A0&S | -1.23 / +0.00 | -0.29 / -0.01 | +1.24 / -0.00 | -0.34 / +0.00 | +0.66 / -0.03 |  |
| mux2i_1 Y from S combinational negative_unate when !A0&A1 | +0.12 / +0.00 | -0.60 / -0.02 | -1.61 / -0.00 | -0.38 / +0.03 | -0.37 / -0.02 |  |
| mux2i_1 Y from S combinational positive_unate when A0&!A1 | +0.15 / -0.00 | -3.91 / -0.01 | -3.75 / +0.00 | -0.39 / +0.00 | -0.34 / -0.04 |  |
| nor3b_4 A |  |  |  | -0.34 / -0.00 | -0.22 / -0.00 | +0.10 / +0.05 |
| nor3b_4 B |  |  |  | -0.33 / +0.01 | -0.24 / -0.01 | -0.12 / -0.05 |
| nor3b_4 C_N |  |  |  | -0.32 / -0.00 | -0.25 / -0.04 | +0.01 / +0.00 |
| nor3b_4 Y from A combinational negative_unate when !B&C_N | +0.44 / +0.00 | -0.81 / -0.03 | -1.74 / +0.00 | -0.35 / -0.00 | +0.57 / -0.02 |  |
| nor3b_4 Y from B combinational negative_unate when !A&C_N | +0.72 / +0.00 | -0.66 / -0.04 | +1.04 / +0.00 | -0.36 / -0.00 | -0.66 / -0.02 |  |
| nor3b_4 Y from C_N combinational positive_unate when !A&!B | -0.07 / +0.00 | -1.78 / -0.03 | -2.09 / +0.00 | -0.33 / -0.00 | -0.27 / -0.04 |  |
