<!-- Written by `python3 -m emrix report ccs --config configs/tt.toml` at commit 760acdd. Run the command again rather than editing this file. -->
# CCS playback at tt

This report gives the playback of the CCS driver vectors of the tt library at slews and loads off the characterisation grid, and the charge check of every vector. The figures come from build/playback/sky130_fd_sc_hd/tt/playback.json and build/lib/sky130_fd_sc_hd/tt/run.json.

## Run

You can repeat the run with these commands from the repository root. The commit is the one that run.json recorded for the characterisation, because playback.json records none of its own.

```
python3 -m emrix characterize --config configs/tt.toml
python3 -m emrix playback --config configs/tt.toml
python3 -m emrix report ccs --config configs/tt.toml
```

| Item | Value |
|---|---|
| Commit | `1af51aa` |
| ngspice | ngspice-45 |
| Cells | clkinv_8, nor3b_4, a221oi_1, mux2i_1, fa_2, ebufn_2 |
| Library | `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| Points played back | 408 |
| Vectors checked for charge | 8526 |
| Largest knot count | 29 (from build/lib/sky130_fd_sc_hd/tt/run.json) |
| Playback decks simulated | 104 |
| Playback decks from the cache | 0 |
| Playback core-seconds | 315.5 |

Core-seconds are the processor time of the ngspice processes that the playback ran, so decks taken from the cache add none.

## Delay and slew

A point is one input edge at a slew and a load strictly between grid points. The playback drives the vector interpolated from the four neighbouring vectors into the load capacitor, and the direct run simulates the cell at the same point. The error is |playback - direct| / direct. A point misses when its delay or slew differs from the direct run by more than 5 % or 2 ps, whichever is larger.

The table gathers the rows of each arc class and output edge. Beside each worst error it gives that point's difference |playback - direct| in picoseconds and the bound that governs it, 5% where 5% of the direct value is the larger and 2 ps elsewhere.

| Arc class | Output edge | Points | Delay worst | Difference (ps) | Bound | Delay median | Slew worst | Difference (ps) | Bound | Slew median |
|---|---|---|---|---|---|---|---|---|---|---|
| combinational | fall | 144 | 20.47 % | 1.04 | 2 ps | 1.15 % | 6.47 % | 0.483 | 2 ps | 0.53 % |
| combinational | rise | 144 | 1.72 % | 11.5 | 5% | 0.13 % | 2.09 % | 21 | 5% | 0.26 % |
| non-unate | fall | 56 | 2.87 % | 6.74 | 5% | 0.35 % | 1.29 % | 1.06 | 5% | 0.71 % |
| non-unate | rise | 56 | 1.32 % | 7.71 | 5% | 0.12 % | 1.72 % | 2.26 | 5% | 0.17 % |
| three_state_enable | fall | 4 | 0.65 % | 2.63 | 5% | 0.33 % | 0.67 % | 1.07 | 5% | 0.48 % |
| three_state_enable | rise | 4 | 0.99 % | 2.38 | 5% | 0.36 % | 1.81 % | 16 | 5% | 0.57 % |

## Charge

The charge of each vector is compared with its load index times VDD. A vector misses when the two differ by more than 5 %. The worst of the 8526 vectors is sky130_fd_sc_hd__mux2i_1 Y A0 combinational A1&!S output_current_fall at slew 1 ns and load 0.0005 pF, with an error of -1.45 %.

## Missed points

None of the 408 points missed.

## Missed vectors

None of the 8526 vectors missed.
