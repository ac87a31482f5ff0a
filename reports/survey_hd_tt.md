<!-- Written by `python3 -m emrix report survey --config configs/tt.toml` at commit eb6f4b1. Run the command again rather than editing this file. -->
# Table cell survey at tt

This report compares every delay, slew and receiver table of the tt library with a direct ngspice run of EMRIX's arc deck at the middle of each table cell. The figures come from build/survey/sky130_fd_sc_hd/tt/survey.json and build/lib/sky130_fd_sc_hd/tt/run.json.

## Run

You can repeat the run with these commands from the repository root. The commit is the one that run.json recorded for the characterisation, because survey.json records none of its own.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix survey --config configs/tt.toml
python3 -m emrix report survey --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Timing groups | 54 |
| Values compared | 27352 |
| Values missed | 0 |
| Proof decks simulated | 54 |
| Proof decks from the cache | 0 |
| Proof core-seconds | 752.3 |
| Characterisation core-seconds | 1069.7 |

Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Method

The survey takes the slew and load index of each written timing group, which every compared table of the group must share, and places a point at the arithmetic middle of every interval of both indexes. A group with n slews and m loads thus gets (n - 1)(m - 1) points, each run on every input edge of the group. Bilinear interpolation strays furthest from a bending surface there, so a grid that is too coarse shows there first. One run of EMRIX's own arc deck, the deck that the characterisation runs, simulates the group at all its points. Its load capacitor is the middle load less the output's own capacitance, because the written load index carries that capacitance.

At each point the survey reads every compared table of the group by bilinear interpolation and sets it against the direct run. The compared tables are cell_rise and cell_fall, rise_transition and fall_transition, and receiver_capacitance1 and receiver_capacitance2 of each input edge. A three_state_disable group writes no transition of its own, so its slew is not compared. A delay or slew misses where the two differ by more than 5% of the direct value or 2 ps, whichever is larger. A receiver value misses where they differ by more than 5% or 0.1 fF, whichever is larger.

The share of its bound is |written - direct| over the bound that governs the value, so a value misses once its share passes 1. The error is |written - direct| / |direct|.

## Delay and slew tables

Each line gives the value of one table kind with the largest share of its bound, its difference |written - direct| in ps, the bound that governs it and its place.

| Table | Values | Missed | Worst share of its bound | Worst error | Difference (ps) | Bound | Worst group | Input slew (ns) | Load (pF) |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 3431 | 0 | 0.58 | 2.91 % | 3.3 | 5% | clkinv_8__A_Y | 0.2024 | 0.03859 |
| cell_fall | 3431 | 0 | 0.83 | 8.97 % | 1.66 | 2 ps | clkinv_8__A_Y | 1.25 | 0.004445 |
| rise_transition | 3383 | 0 | 0.59 | 2.97 % | 1.31 | 5% | clkinv_8__A_Y | 0.0878 | 0.03859 |
| fall_transition | 3383 | 0 | 0.69 | 3.45 % | 1.88 | 5% | nor3b_4__B_Y_A0_C_N1 | 0.0878 | 0.03945 |

## Receiver tables

Each line gives the value of one table kind with the largest share of its bound, its difference |written - direct| in fF, the bound that governs it and its place.

| Table | Values | Missed | Worst share of its bound | Worst error | Difference (fF) | Bound | Worst group | Input slew (ns) | Load (pF) |
|---|---|---|---|---|---|---|---|---|---|
| receiver_capacitance1_rise | 3431 | 0 | 0.30 | 1.51 % | 0.248 | 5% | clkinv_8__A_Y | 0.01653 | 0.001186 |
| receiver_capacitance1_fall | 3431 | 0 | 0.13 | 0.63 % | 0.0181 | 5% | fa_2__CIN_SUM_A1_B0 | 0.01653 | 0.0009713 |
| receiver_capacitance2_rise | 3431 | 0 | 0.93 | 4.63 % | 0.123 | 5% | a221oi_1__C1_Y_A10_A21_B10_B20 | 0.0878 | 0.0006199 |
| receiver_capacitance2_fall | 3431 | 0 | 0.76 | 3.80 % | 0.138 | 5% | fa_2__CIN_COUT_A0_B1 | 1.25 | 0.1971 |

## Missed values

None of the 27352 values missed.
