# Cache proof on a copy of the kit

This report was written by `emrix cache-proof configs/bench_sample.toml --jobs 4` at commit 22eedb2 with ngspice-45, on the decks of `configs/bench_sample.toml`. The run copied 198 files of the kit into a temporary folder: every file that a section of the model library reads, since ngspice looks for all of them, with the cell netlist, the LEF, the kit's ngspice initialisation file and the shipped tt header, each at its place under the copied root, because the corner files include libs.ref/sky130_fd_pr by relative paths. The run then characterised from the copy with a cache of its own, emptied first, and counted hits and misses by asking the cache for each deck's key before the deck ran.

The file that only the tt section reads and that was changed is `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`, and the file that only the ss section reads is `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__ss.pm3.spice`. Each change swaps the case of one letter in a comment, so the size stays and the simulation does not change.

| Case | Change | Decks | Hits | Misses | Required | Result |
|---|---|---|---|---|---|---|
| first run from the copy | none | 8 | 0 | 8 | not judged | counted |
| second run from the copy | none | 8 | 8 | 0 | every deck hits | passed |
| one byte of a tt file | `C` to `c` at byte 2 | 8 | 0 | 8 | every deck misses | passed |
| one byte of an ss file | `C` to `c` at byte 2 | 8 | 8 | 0 | every deck hits | passed |

The first run from the copy misses because the copy's paths are in the deck text, so it is counted and not judged.

Result: PASS, with 66 core-seconds of ngspice in the four runs.
