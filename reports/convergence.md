<!-- Written by `python3 -m emrix report convergence --jobs 8 --note The two runs were made at the same time, each in a clean clone.` at commit 78f4bd4. Run the command again rather than editing this file. -->
# Time-step convergence

Every deck that times or samples an output bounds its maximum time step by the input ramp, at most slew/50 and 10 ps, and lets ngspice's truncation-error control refine the step where the output moves, with trtol=0.1 and chgtol=1e-16 on the `.option` line. Halving the step halves the bounds and divides trtol by four, because the step that the trapezoidal rule's error allows grows with the square root of trtol. A quarter of the step divides trtol by sixteen.

The points are the 10 of largest drift in the bench `build/bench/bench_maxstep_points.csv`, each timing group, slew and load taken once, and the middle of the grid of each cell of `configs/tt.toml` and of each kind of its three-state groups. Each point runs in its own deck at the chosen setting, at half and at a quarter of its step, both input edges. A vector is rebuilt from the run as the characteriser builds it, on the deck load, and timed by the voltage it drives into that load. A change is taken in percent of the value at the chosen setting, a time against that value or 40 ps, whichever is larger, so that 5% is the option bound of 5% or 2 ps.

## Worst change per quantity

| Quantity | Values | Half step % | Quarter step % | Share of the bound |
|---|---|---|---|---|
| delay (ps) | 31 | -0.25 | -0.47 | 9% |
| slew (ps) | 30 | -0.30 | -0.42 | 8% |
| vector 50% time (ps) | 30 | -1.66 | -1.53 | 33% |
| vector 20 to 80% time (ps) | 30 | +1.33 | -1.47 | 29% |
| receiver_capacitance2 (fF) | 31 | +0.20 | +0.17 | 4% |

## Points

Slews are in ns and loads in pF, the deck's own load.

| Point | Timing group | Slew | Load | Taken as |
|---|---|---|---|---|
| 1 | a221oi_1 Y from C1 combinational negative_unate when A1&!A2&B1&!B2 | 1.5 | 0.0007397 | bench output_current_fall delay -1.66% |
| 2 | ebufn_2 Z from TE_B three_state_enable negative_unate when A | 0.0230506 | 0.001255681 | bench output_current_rise slew +1.33% |
| 3 | a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&!B2 | 0.0230506 | 0.0005 | bench output_current_rise slew +1.27% |
| 4 | fa_2 SUM from CIN combinational negative_unate when A&!B | 0.45 | 0.004162098 | bench output_current_rise slew -1.21% |
| 5 | mux2i_1 Y from A1 combinational negative_unate when !A0&S | 0.122474 | 0.001135728 | bench output_current_fall slew +1.19% |
| 6 | ebufn_2 Z from TE_B three_state_enable negative_unate when !A | 1.5 | 0.0005 | bench output_current_fall slew -1.17% |
| 7 | a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&!B1&B2 | 0.122474 | 0.0007397 | bench output_current_rise slew -1.17% |
| 8 | a221oi_1 Y from C1 combinational negative_unate when !A1&!A2&B1&!B2 | 0.0531329 | 0.001619 | bench output_current_fall slew +1.15% |
| 9 | ebufn_2 Z from TE_B three_state_enable negative_unate when A | 0.0230506 | 0.0005 | bench output_current_rise slew +1.12% |
| 10 | mux2i_1 Y from S combinational positive_unate when A0&!A1 | 1.5 | 0.001135728 | bench output_current_fall slew -1.02% |
| 11 | clkinv_8 Y from A combinational negative_unate | 0.282311 | 0.09845378 | middle of the grid |
| 12 | nor3b_4 Y from A combinational negative_unate when !B&C_N | 0.282311 | 0.008558456 | middle of the grid |
| 13 | a221oi_1 Y from A1 combinational negative_unate when A2&!B1&!B2&!C1 | 0.282311 | 0.003543 | middle of the grid |
| 14 | mux2i_1 Y from A0 combinational negative_unate when !A1&!S | 0.282311 | 0.005859801 | middle of the grid |
| 15 | fa_2 COUT from A combinational positive_unate when !B&CIN | 0.282311 | 0.01210328 | middle of the grid |
| 16 | ebufn_2 Z from A combinational positive_unate when !TE_B | 0.282311 | 0.007919507 | middle of the grid |
| 17 | ebufn_2 Z from TE_B three_state_enable negative_unate when !A | 0.282311 | 0.007919507 | middle of the grid |
| 18 | ebufn_2 Z from TE_B three_state_disable positive_unate when !A | 0.282311 | 0.007919507 | middle of the grid |

## Values

Times are in ps and capacitances in fF.

| Point | Input edge | Quantity | Chosen | Half step | Quarter step | Half % | Quarter % |
|---|---|---|---|---|---|---|---|
| 1 | rise | delay (ps) | -23.3095 | -23.4078 | -23.4957 | -0.25 | -0.47 |
| 1 | rise | slew (ps) | 220.839 | 220.814 | 220.792 | -0.01 | -0.02 |
| 1 | rise | vector 50% time (ps) | -23.071 | -23.7361 | -23.6819 | -1.66 | -1.53 |
| 1 | rise | vector 20 to 80% time (ps) | 221.837 | 221.597 | 221.531 | -0.11 | -0.14 |
| 1 | rise | receiver_capacitance2 (fF) | 2.09611 | 2.09606 | 2.09615 | -0.00 | +0.00 |
| 1 | fall | delay (ps) | 525.147 | 525.232 | 525.237 | +0.02 | +0.02 |
| 1 | fall | slew (ps) | 260.908 | 260.732 | 260.714 | -0.07 | -0.07 |
| 1 | fall | vector 50% time (ps) | 525.131 | 525.05 | 525.38 | -0.02 | +0.05 |
| 1 | fall | vector 20 to 80% time (ps) | 260.043 | 260.412 | 260.011 | +0.14 | -0.01 |
| 1 | fall | receiver_capacitance2 (fF) | 2.75352 | 2.75372 | 2.75383 | +0.01 | +0.01 |
| 2 | fall | delay (ps) | 48.2817 | 48.2788 | 48.2813 | -0.01 | -0.00 |
| 2 | fall | slew (ps) | 32.1263 | 32.1243 | 32.1229 | -0.00 | -0.01 |
| 2 | fall | vector 50% time (ps) | 48.409 | 48.3989 | 48.4002 | -0.02 | -0.02 |
| 2 | fall | vector 20 to 80% time (ps) | 31.7677 | 32.3012 | 32.2975 | +1.33 | +1.32 |
| 2 | fall | receiver_capacitance2 (fF) | 3.2612 | 3.26604 | 3.26593 | +0.15 | +0.14 |
| 3 | rise | delay (ps) | 16.717 | 16.7208 | 16.7218 | +0.01 | +0.01 |
| 3 | rise | slew (ps) | 8.33738 | 8.32321 | 8.31721 | -0.04 | -0.05 |
| 3 | rise | vector 50% time (ps) | 16.7706 | 16.7561 | 16.7511 | -0.04 | -0.05 |
| 3 | rise | vector 20 to 80% time (ps) | 8.40853 | 8.39586 | 8.39579 | -0.03 | -0.03 |
| 3 | rise | receiver_capacitance2 (fF) | 2.19698 | 2.19683 | 2.1967 | -0.01 | -0.01 |
| 3 | fall | delay (ps) | 37.9458 | 37.9476 | 37.9484 | +0.00 | +0.01 |
| 3 | fall | slew (ps) | 36.3028 | 36.3004 | 36.2996 | -0.01 | -0.01 |
| 3 | fall | vector 50% time (ps) | 37.9999 | 37.9571 | 37.957 | -0.11 | -0.11 |
| 3 | fall | vector 20 to 80% time (ps) | 35.9833 | 36.4934 | 36.4869 | +1.28 | +1.26 |
| 3 | fall | receiver_capacitance2 (fF) | 1.68326 | 1.68487 | 1.6848 | +0.10 | +0.09 |
| 4 | rise | delay (ps) | 409.946 | 409.967 | 409.968 | +0.01 | +0.01 |
| 4 | rise | slew (ps) | 41.4485 | 41.3829 | 41.3481 | -0.16 | -0.24 |
| 4 | rise | vector 50% time (ps) | 410.111 | 410.114 | 410.084 | +0.00 | -0.01 |
| 4 | rise | vector 20 to 80% time (ps) | 41.808 | 41.7308 | 41.7383 | -0.18 | -0.17 |
| 4 | rise | receiver_capacitance2 (fF) | 3.35628 | 3.36141 | 3.36093 | +0.15 | +0.14 |
| 4 | fall | delay (ps) | 552.738 | 552.707 | 552.697 | -0.01 | -0.01 |
| 4 | fall | slew (ps) | 42.1259 | 41.9975 | 41.9494 | -0.30 | -0.42 |
| 4 | fall | vector 50% time (ps) | 552.99 | 552.881 | 552.843 | -0.02 | -0.03 |
| 4 | fall | vector 20 to 80% time (ps) | 42.7108 | 42.1924 | 42.0827 | -1.21 | -1.47 |
| 4 | fall | receiver_capacitance2 (fF) | 3.54967 | 3.5517 | 3.55065 | +0.06 | +0.03 |
| 5 | rise | delay (ps) | 60.3289 | 60.3415 | 60.347 | +0.02 | +0.03 |
| 5 | rise | slew (ps) | 36.0907 | 36.0554 | 36.0528 | -0.09 | -0.09 |
| 5 | rise | vector 50% time (ps) | 60.1132 | 60.3634 | 60.3462 | +0.42 | +0.39 |
| 5 | rise | vector 20 to 80% time (ps) | 35.8259 | 36.3034 | 36.0491 | +1.19 | +0.56 |
| 5 | rise | receiver_capacitance2 (fF) | 1.98789 | 1.98802 | 1.98826 | +0.01 | +0.02 |
| 5 | fall | delay (ps) | 93.6015 | 93.5981 | 93.5978 | -0.00 | -0.00 |
| 5 | fall | slew (ps) | 85.6023 | 85.5852 | 85.5813 | -0.02 | -0.02 |
| 5 | fall | vector 50% time (ps) | 93.7664 | 93.8159 | 93.816 | +0.05 | +0.05 |
| 5 | fall | vector 20 to 80% time (ps) | 85.4377 | 85.406 | 85.4983 | -0.04 | +0.07 |
| 5 | fall | receiver_capacitance2 (fF) | 1.77114 | 1.76977 | 1.76981 | -0.08 | -0.08 |
| 6 | fall | delay (ps) | 360.032 | 360.046 | 360.051 | +0.00 | +0.01 |
| 6 | fall | slew (ps) | 32.2352 | 32.1611 | 32.1458 | -0.19 | -0.22 |
| 6 | fall | vector 50% time (ps) | 360.134 | 360.11 | 360.197 | -0.01 | +0.02 |
| 6 | fall | vector 20 to 80% time (ps) | 32.6276 | 32.1593 | 32.3371 | -1.17 | -0.73 |
| 6 | fall | receiver_capacitance2 (fF) | 4.31406 | 4.31402 | 4.31404 | -0.00 | -0.00 |
| 7 | rise | delay (ps) | 31.4797 | 31.4826 | 31.4845 | +0.01 | +0.01 |
| 7 | rise | slew (ps) | 24.8355 | 24.8011 | 24.7928 | -0.09 | -0.11 |
| 7 | rise | vector 50% time (ps) | 31.5762 | 31.5781 | 31.5675 | +0.00 | -0.02 |
| 7 | rise | vector 20 to 80% time (ps) | 25.0215 | 25.0022 | 24.9968 | -0.05 | -0.06 |
| 7 | rise | receiver_capacitance2 (fF) | 2.6438 | 2.64906 | 2.64754 | +0.20 | +0.14 |
| 7 | fall | delay (ps) | 90.8653 | 90.8673 | 90.8679 | +0.00 | +0.00 |
| 7 | fall | slew (ps) | 63.2295 | 63.1982 | 63.1942 | -0.05 | -0.06 |
| 7 | fall | vector 50% time (ps) | 90.9158 | 91.1655 | 91.1696 | +0.27 | +0.28 |
| 7 | fall | vector 20 to 80% time (ps) | 63.6007 | 62.8578 | 62.8355 | -1.17 | -1.20 |
| 7 | fall | receiver_capacitance2 (fF) | 1.73021 | 1.7289 | 1.72889 | -0.08 | -0.08 |
| 8 | rise | delay (ps) | 30.0955 | 30.0947 | 30.0943 | -0.00 | -0.00 |
| 8 | rise | slew (ps) | 22.2064 | 22.1985 | 22.1965 | -0.02 | -0.02 |
| 8 | rise | vector 50% time (ps) | 30.3845 | 30.2614 | 30.2494 | -0.31 | -0.34 |
| 8 | rise | vector 20 to 80% time (ps) | 21.8714 | 22.3316 | 22.3257 | +1.15 | +1.14 |
| 8 | rise | receiver_capacitance2 (fF) | 2.2167 | 2.21693 | 2.21685 | +0.01 | +0.01 |
| 8 | fall | delay (ps) | 103.7 | 103.702 | 103.703 | +0.00 | +0.00 |
| 8 | fall | slew (ps) | 96.6238 | 96.6224 | 96.6215 | -0.00 | -0.00 |
| 8 | fall | vector 50% time (ps) | 103.308 | 103.329 | 103.309 | +0.02 | +0.00 |
| 8 | fall | vector 20 to 80% time (ps) | 96.5671 | 96.5788 | 96.5645 | +0.01 | -0.00 |
| 8 | fall | receiver_capacitance2 (fF) | 1.62002 | 1.6209 | 1.62084 | +0.05 | +0.05 |
| 9 | fall | delay (ps) | 41.9739 | 41.9702 | 41.9729 | -0.01 | -0.00 |
| 9 | fall | slew (ps) | 24.142 | 24.1446 | 24.1429 | +0.01 | +0.00 |
| 9 | fall | vector 50% time (ps) | 42.0773 | 42.0522 | 42.0522 | -0.06 | -0.06 |
| 9 | fall | vector 20 to 80% time (ps) | 23.9189 | 24.367 | 23.8178 | +1.12 | -0.25 |
| 9 | fall | receiver_capacitance2 (fF) | 3.26122 | 3.26606 | 3.26594 | +0.15 | +0.14 |
| 10 | rise | delay (ps) | 121.589 | 121.585 | 121.585 | -0.00 | -0.00 |
| 10 | rise | slew (ps) | 69.6642 | 69.5604 | 69.5112 | -0.15 | -0.22 |
| 10 | rise | vector 50% time (ps) | 121.682 | 121.686 | 121.644 | +0.00 | -0.03 |
| 10 | rise | vector 20 to 80% time (ps) | 69.5496 | 69.1704 | 69.3381 | -0.55 | -0.30 |
| 10 | rise | receiver_capacitance2 (fF) | 3.82006 | 3.81972 | 3.8198 | -0.01 | -0.01 |
| 10 | fall | delay (ps) | 392.487 | 392.497 | 392.502 | +0.00 | +0.00 |
| 10 | fall | slew (ps) | 37.5471 | 37.4913 | 37.4683 | -0.14 | -0.20 |
| 10 | fall | vector 50% time (ps) | 392.449 | 392.337 | 392.286 | -0.03 | -0.04 |
| 10 | fall | vector 20 to 80% time (ps) | 37.9843 | 37.5744 | 37.5782 | -1.02 | -1.02 |
| 10 | fall | receiver_capacitance2 (fF) | 4.84896 | 4.84931 | 4.84946 | +0.01 | +0.01 |
| 11 | rise | delay (ps) | 170.776 | 170.794 | 170.797 | +0.01 | +0.01 |
| 11 | rise | slew (ps) | 125.262 | 125.162 | 125.141 | -0.08 | -0.10 |
| 11 | rise | vector 50% time (ps) | 170.779 | 170.798 | 170.87 | +0.01 | +0.05 |
| 11 | rise | vector 20 to 80% time (ps) | 125.594 | 125.511 | 125.487 | -0.07 | -0.08 |
| 11 | rise | receiver_capacitance2 (fF) | 15.9504 | 15.9534 | 15.9482 | +0.02 | -0.01 |
| 11 | fall | delay (ps) | 195.348 | 195.352 | 195.356 | +0.00 | +0.00 |
| 11 | fall | slew (ps) | 121.267 | 121.152 | 121.134 | -0.09 | -0.11 |
| 11 | fall | vector 50% time (ps) | 195.297 | 195.307 | 195.299 | +0.01 | +0.00 |
| 11 | fall | vector 20 to 80% time (ps) | 121.632 | 121.66 | 121.544 | +0.02 | -0.07 |
| 11 | fall | receiver_capacitance2 (fF) | 18.0295 | 18.0301 | 18.0295 | +0.00 | +0.00 |
| 12 | rise | delay (ps) | 78.6149 | 78.6578 | 78.6632 | +0.05 | +0.06 |
| 12 | rise | slew (ps) | 61.998 | 61.9176 | 61.8923 | -0.13 | -0.17 |
| 12 | rise | vector 50% time (ps) | 78.365 | 78.3175 | 78.4223 | -0.06 | +0.07 |
| 12 | rise | vector 20 to 80% time (ps) | 62.2906 | 62.3375 | 62.4553 | +0.08 | +0.26 |
| 12 | rise | receiver_capacitance2 (fF) | 9.57596 | 9.58633 | 9.57619 | +0.11 | +0.00 |
| 12 | fall | delay (ps) | 224.796 | 224.787 | 224.787 | -0.00 | -0.00 |
| 12 | fall | slew (ps) | 124.243 | 124.189 | 124.182 | -0.04 | -0.05 |
| 12 | fall | vector 50% time (ps) | 225.006 | 224.981 | 224.928 | -0.01 | -0.03 |
| 12 | fall | vector 20 to 80% time (ps) | 124.157 | 124.018 | 123.753 | -0.11 | -0.33 |
| 12 | fall | receiver_capacitance2 (fF) | 8.17107 | 8.17209 | 8.17307 | +0.01 | +0.02 |
| 13 | rise | delay (ps) | 126.117 | 126.153 | 126.164 | +0.03 | +0.04 |
| 13 | rise | slew (ps) | 88.8355 | 88.7339 | 88.7077 | -0.11 | -0.14 |
| 13 | rise | vector 50% time (ps) | 125.983 | 126.039 | 126.064 | +0.04 | +0.06 |
| 13 | rise | vector 20 to 80% time (ps) | 89.2579 | 89.2903 | 89.2563 | +0.04 | -0.00 |
| 13 | rise | receiver_capacitance2 (fF) | 1.90483 | 1.90469 | 1.90531 | -0.01 | +0.03 |
| 13 | fall | delay (ps) | 261.541 | 261.53 | 261.529 | -0.00 | -0.00 |
| 13 | fall | slew (ps) | 139.859 | 139.808 | 139.799 | -0.04 | -0.04 |
| 13 | fall | vector 50% time (ps) | 261.76 | 261.643 | 261.63 | -0.04 | -0.05 |
| 13 | fall | vector 20 to 80% time (ps) | 139.361 | 139.984 | 139.909 | +0.45 | +0.39 |
| 13 | fall | receiver_capacitance2 (fF) | 1.95337 | 1.95089 | 1.95154 | -0.13 | -0.09 |
| 14 | rise | delay (ps) | 131.868 | 131.883 | 131.888 | +0.01 | +0.02 |
| 14 | rise | slew (ps) | 96.5619 | 96.5146 | 96.4821 | -0.05 | -0.08 |
| 14 | rise | vector 50% time (ps) | 131.419 | 131.409 | 131.457 | -0.01 | +0.03 |
| 14 | rise | vector 20 to 80% time (ps) | 96.3943 | 96.2417 | 96.3035 | -0.16 | -0.09 |
| 14 | rise | receiver_capacitance2 (fF) | 1.94457 | 1.94307 | 1.9435 | -0.08 | -0.06 |
| 14 | fall | delay (ps) | 235.449 | 235.449 | 235.45 | +0.00 | +0.00 |
| 14 | fall | slew (ps) | 191.939 | 191.918 | 191.906 | -0.01 | -0.02 |
| 14 | fall | vector 50% time (ps) | 235.39 | 235.971 | 235.418 | +0.25 | +0.01 |
| 14 | fall | vector 20 to 80% time (ps) | 192.269 | 191.707 | 192.121 | -0.29 | -0.08 |
| 14 | fall | receiver_capacitance2 (fF) | 1.72382 | 1.72573 | 1.72529 | +0.11 | +0.09 |
| 15 | rise | delay (ps) | 237.042 | 237.021 | 237.014 | -0.01 | -0.01 |
| 15 | rise | slew (ps) | 80.6238 | 80.5025 | 80.4926 | -0.15 | -0.16 |
| 15 | rise | vector 50% time (ps) | 237.248 | 237.131 | 237.097 | -0.05 | -0.06 |
| 15 | rise | vector 20 to 80% time (ps) | 80.8472 | 80.6966 | 80.6703 | -0.19 | -0.22 |
| 15 | rise | receiver_capacitance2 (fF) | 4.76454 | 4.76819 | 4.76787 | +0.08 | +0.07 |
| 15 | fall | delay (ps) | 376.166 | 376.165 | 376.168 | -0.00 | +0.00 |
| 15 | fall | slew (ps) | 68.5829 | 68.4921 | 68.4694 | -0.13 | -0.17 |
| 15 | fall | vector 50% time (ps) | 376.296 | 376.29 | 376.29 | -0.00 | -0.00 |
| 15 | fall | vector 20 to 80% time (ps) | 68.9105 | 68.8355 | 68.909 | -0.11 | -0.00 |
| 15 | fall | receiver_capacitance2 (fF) | 5.09346 | 5.09607 | 5.09559 | +0.05 | +0.04 |
| 16 | rise | delay (ps) | 190.401 | 190.394 | 190.393 | -0.00 | -0.00 |
| 16 | rise | slew (ps) | 105.068 | 105.022 | 105.01 | -0.04 | -0.06 |
| 16 | rise | vector 50% time (ps) | 190.552 | 190.53 | 190.523 | -0.01 | -0.01 |
| 16 | rise | vector 20 to 80% time (ps) | 105.142 | 105.102 | 104.872 | -0.04 | -0.26 |
| 16 | rise | receiver_capacitance2 (fF) | 1.61299 | 1.61534 | 1.61562 | +0.15 | +0.16 |
| 16 | fall | delay (ps) | 234.314 | 234.316 | 234.314 | +0.00 | +0.00 |
| 16 | fall | slew (ps) | 45.3142 | 45.2161 | 45.1855 | -0.22 | -0.28 |
| 16 | fall | vector 50% time (ps) | 234.435 | 234.487 | 234.428 | +0.02 | -0.00 |
| 16 | fall | vector 20 to 80% time (ps) | 45.4507 | 45.3702 | 45.2785 | -0.18 | -0.38 |
| 16 | fall | receiver_capacitance2 (fF) | 1.3307 | 1.33009 | 1.3298 | -0.05 | -0.07 |
| 17 | fall | delay (ps) | 181.689 | 181.664 | 181.654 | -0.01 | -0.02 |
| 17 | fall | slew (ps) | 43.0267 | 43.0046 | 42.9567 | -0.05 | -0.16 |
| 17 | fall | vector 50% time (ps) | 181.922 | 181.866 | 181.752 | -0.03 | -0.09 |
| 17 | fall | vector 20 to 80% time (ps) | 43.405 | 43.1292 | 43.1222 | -0.64 | -0.65 |
| 17 | fall | receiver_capacitance2 (fF) | 3.97759 | 3.98072 | 3.98089 | +0.08 | +0.08 |
| 18 | rise | delay (ps) | 69.3567 | 69.2583 | 69.2164 | -0.14 | -0.20 |
| 18 | rise | receiver_capacitance2 (fF) | 3.0525 | 3.0557 | 3.05765 | +0.10 | +0.17 |

## Cost

Of the 54 decks above, 54 ran in 246 core-seconds of ngspice and 0 came from the cache of earlier runs of the same decks. The table gives the core-seconds of each step of `make test` before the rule, from `reports/convergence_before.jsonl` (commit 0da86ca on 8 cores, --jobs 4), and with it, from `reports/convergence_after.jsonl` (commit 8efebe0 on 8 cores, --jobs 4). The characterisation step is the tt run of the six cells, and the other characterisation steps are the CI samples. The two runs were made at the same time, each in a clean clone.

| Step | Before, core-s | After, core-s | After over before |
|---|---|---|---|
| characterisation | 913.4 | 962.37 | 1.05 |
| playback | 405.75 | 399.52 | 0.985 |
| receivers | 291.72 | 293.19 | 1.01 |
| lint | 7.23 | 6.27 | 0.867 |
| paths | 25.22 | 22.91 | 0.908 |
| mapping | 6.11 | 6.62 | 1.08 |
| bench_reltol | 93.38 | 96.9 | 1.04 |
| bench_ss | 55.87 | 56.21 | 1.01 |
| bench_templates | 4.55 | 4.83 | 1.06 |
| cache_proof | 94.06 | 97.36 | 1.04 |
| signoff | 68.28 | 74.81 | 1.1 |
| characterisation_ss_sample | 217.84 | 204.66 | 0.939 |
| playback_ss_sample | 58.9 | 51.7 | 0.878 |
| receivers_ss_sample | 48.77 | 55.41 | 1.14 |
| lint_ss_sample | 2.65 | 3.27 | 1.23 |
| mapping_ss_sample | 3.15 | 3.52 | 1.12 |
| characterisation_ff_sample | 133.69 | 150.55 | 1.13 |
| playback_ff_sample | 48.87 | 64.66 | 1.32 |
| receivers_ff_sample | 59.74 | 53.9 | 0.902 |
| lint_ff_sample | 3.25 | 3.54 | 1.09 |
| mapping_ff_sample | 3.73 | 4.48 | 1.2 |
| signoff_emrix_corners | 7.86 | 9.24 | 1.18 |
| characterisation_hdll_tt_sample | 63.41 | 65.04 | 1.03 |
| playback_hdll_tt_sample | 33.89 | 32.93 | 0.972 |
| receivers_hdll_tt_sample | 35 | 43.52 | 1.24 |
| lint_hdll_tt_sample | 3.91 | 3.58 | 0.916 |
| signoff_emrix_hdll | 6.54 | 5.87 | 0.898 |
| characterisation_hdll_ff_sample | 62.21 | 66.81 | 1.07 |
| playback_hdll_ff_sample | 17.5 | 17.58 | 1 |
| receivers_hdll_ff_sample | 38.82 | 39.23 | 1.01 |
| lint_hdll_ff_sample | 3.34 | 3.76 | 1.13 |
| signoff_emrix_hdll_corners | 6.27 | 6.59 | 1.05 |
| characterisation_ihp_typ_sample | 129.84 | 108.67 | 0.837 |
| playback_ihp_typ_sample | 13.77 | 15.69 | 1.14 |
| receivers_ihp_typ_sample | 6.62 | 6.83 | 1.03 |
| lint_ihp_typ_sample | 2.64 | 3.78 | 1.43 |
| signoff_emrix_ihp | 5.11 | 5.49 | 1.07 |
| characterisation_ihp_slow_sample | 121.88 | 135.9 | 1.12 |
| playback_ihp_slow_sample | 14.55 | 15.92 | 1.09 |
| receivers_ihp_slow_sample | 5.73 | 6.94 | 1.21 |
| lint_ihp_slow_sample | 3.59 | 3.65 | 1.02 |
| characterisation_ihp_fast_sample | 102.71 | 88.96 | 0.866 |
| playback_ihp_fast_sample | 14.13 | 9.93 | 0.703 |
| receivers_ihp_fast_sample | 7.59 | 6.29 | 0.829 |
| lint_ihp_fast_sample | 3.68 | 3.24 | 0.88 |
| signoff_emrix_ihp_corners | 6.99 | 7.38 | 1.06 |
| pytest | 597.69 | 624.43 | 1.04 |
| bench_maxstep |  | 55.96 |  |
| total | 3861.4 | 4009.9 | 1.04 |
