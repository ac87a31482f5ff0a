<!-- Written by `python3 -m emrix report lint_kit --jobs 2` at commit 760acdd. Run the command again rather than editing this file. -->
# Lint of the kits' shipped Liberty

This report gives the design-rule limits of the shipped Liberty of three cell libraries that pass the largest index of a table that uses them. These are sky130_fd_sc_hd of the sky130A kit, sky130_fd_sc_hdll as released on its own and sg13g2_stdcell of the ihp-sg13g2 kit, each at every corner and voltage shipped. Each library was read by the EMRIX Liberty reader and linted as `emrix lint` does. Lint compares every pin's max_capacitance and max_transition, or the library default where the pin has none, with the least largest index of each table kind (NLDM, output_current, receiver_capacitance1 and receiver_capacitance2). A table that gives no index of its own on an axis takes its template's. An output's max_transition is compared with the slew indexes of every input of the library, because its net may drive any of them. Findings here are the kit's and are not required to be zero.

A limit counts as past an index when it exceeds it by more than 1e-07 of the index. Findings are ranked by how far the limit passes, relative to the index. One at or past 1% of its index lets delay calculation run well past the end of a table. One under 1e-05 of its index is a limit rounded up from the index in its last digit. Limits and indexes stay in each library's own units. The reader reads the compressed hdll libraries as they are. None of the libraries holds an output_current or receiver_capacitance table, so every comparison was against NLDM tables. The ccsnoise libraries add noise tables, which lint does not read.

## Run

You can repeat the run from the repository root with this command.

```
python3 -m emrix report lint_kit --jobs 2
```

| Item | Value |
|---|---|
| Commit | `760acdd` |
| Libraries read | 27 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib, $PDK_ROOT/sky130_fd_sc_hdll/nldm/*.lib.gz, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib) |
| Findings | 5170 |
| Findings at or past 1% of the index | 283 |
| Table kinds with findings | nldm |
| Wall time | 105 s |

## Findings by cell library

The worst and the median are the amounts by which a limit passes its index, as a share of that index.

| Cell library | Libraries | Findings | At or past 1% | Worst | Median |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | 18 | 4533 | 276 | 992 % | 0.238 % |
| sky130_fd_sc_hdll | 3 | 601 | 7 | 2.84 % | 0.15 % |
| sg13g2_stdcell | 6 | 36 | 0 | 0.291 % | 0.208 % |

## Findings by library

The column at or past 1% counts the findings that pass their index by that share of it or more. Each limit column counts the findings of one limit against one table kind. The last column counts the findings whose limit came from the library default.

| Library | Cells | CCS tables | Findings | At or past 1% | max_capacitance against nldm | max_transition against nldm | From the default |
|---|---|---|---|---|---|---|---|
| `sky130_fd_sc_hd__ff_100C_1v65.lib` | 428 | 0 | 282 | 7 | 36 | 246 | 0 |
| `sky130_fd_sc_hd__ff_100C_1v95.lib` | 428 | 0 | 246 | 7 | 21 | 225 | 0 |
| `sky130_fd_sc_hd__ff_n40C_1v56.lib` | 428 | 0 | 351 | 41 | 41 | 310 | 0 |
| `sky130_fd_sc_hd__ff_n40C_1v65.lib` | 428 | 0 | 333 | 23 | 38 | 295 | 0 |
| `sky130_fd_sc_hd__ff_n40C_1v76.lib` | 428 | 0 | 328 | 9 | 33 | 295 | 0 |
| `sky130_fd_sc_hd__ff_n40C_1v95.lib` | 428 | 0 | 332 | 7 | 34 | 298 | 0 |
| `sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib` | 428 | 0 | 332 | 7 | 34 | 298 | 0 |
| `sky130_fd_sc_hd__ss_100C_1v40.lib` | 428 | 0 | 310 | 13 | 66 | 244 | 0 |
| `sky130_fd_sc_hd__ss_100C_1v60.lib` | 428 | 0 | 3 | 3 | 0 | 3 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 428 | 0 | 290 | 18 | 86 | 204 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v35.lib` | 428 | 0 | 274 | 14 | 31 | 243 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v40.lib` | 428 | 0 | 248 | 14 | 26 | 222 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v44.lib` | 428 | 0 | 247 | 14 | 25 | 222 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v60.lib` | 428 | 0 | 3 | 3 | 0 | 3 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib` | 428 | 0 | 3 | 3 | 0 | 3 | 0 |
| `sky130_fd_sc_hd__ss_n40C_1v76.lib` | 428 | 0 | 336 | 47 | 64 | 272 | 0 |
| `sky130_fd_sc_hd__tt_025C_1v80.lib` | 428 | 0 | 330 | 24 | 30 | 300 | 0 |
| `sky130_fd_sc_hd__tt_100C_1v80.lib` | 428 | 0 | 285 | 22 | 30 | 255 | 0 |
| `sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` | 324 | 0 | 172 | 4 | 29 | 143 | 0 |
| `sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz` | 324 | 0 | 195 | 0 | 34 | 161 | 0 |
| `sky130_fd_sc_hdll__tt_025C_1v80.lib.gz` | 324 | 0 | 234 | 3 | 52 | 182 | 0 |
| `sg13g2_stdcell_fast_1p32V_m40C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| `sg13g2_stdcell_fast_1p65V_m40C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| `sg13g2_stdcell_slow_1p08V_125C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| `sg13g2_stdcell_slow_1p35V_125C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| `sg13g2_stdcell_typ_1p20V_25C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| `sg13g2_stdcell_typ_1p50V_25C.lib` | 84 | 0 | 6 | 0 | 6 | 0 | 0 |
| Total | 9180 | 0 | 5170 | 283 | 746 | 4424 | 0 |

## Findings by limit

Each finding falls in one band of its amount, the limit less the index it passes, as a share of that index. The worst and the median are such shares.

| Limit | Findings | Under 1e-05 | 1e-05 to 1% | At or past 1% | Worst | Median |
|---|---|---|---|---|---|---|
| max_capacitance | 746 | 673 | 73 | 0 | 0.291 % | 0.000329 % |
| max_transition | 4424 | 7 | 4134 | 283 | 992 % | 0.277 % |

## Pins at or past 1%

This table lists the 30 largest of the 99 pins whose limit passes a table kind by 1% of its index or more in at least one library, the largest first. Each row gives the library where the pin passes most, its limit and index there, and the number of libraries in which it passes by that share or more. Where the load index is the total net capacitance and the pin has a capacitance of its own, the limit is taken with that capacitance added.

| Cell | Pin | Limit | Table kind | Limit value | Largest index | Past the index by | Library | Libraries |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | X | max_transition | nldm | 54.59225 ns | 5 ns | 992 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 18 |
| sky130_fd_sc_hd__buf_12 | X | max_transition | nldm | 40.06228 ns | 5 ns | 701 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 18 |
| sky130_fd_sc_hd__buf_16 | X | max_transition | nldm | 32.26946 ns | 5 ns | 545 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 17 |
| sky130_fd_sc_hd__a222oi_1 | Y | max_transition | nldm | 2.179059 ns | 1.5 ns | 45.3 % | `sky130_fd_sc_hd__ss_n40C_1v76.lib` | 8 |
| sky130_fd_sc_hd__a32oi_1 | Y | max_transition | nldm | 6.70237 ns | 5 ns | 34 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 8 |
| sky130_fd_sc_hd__a32oi_2 | Y | max_transition | nldm | 13.37715 ns | 10 ns | 33.8 % | `sky130_fd_sc_hd__ss_n40C_1v35.lib` | 8 |
| sky130_fd_sc_hd__a32oi_4 | Y | max_transition | nldm | 6.615163 ns | 5 ns | 32.3 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 8 |
| sky130_fd_sc_hd__a22oi_2 | Y | max_transition | nldm | 1.972603 ns | 1.5 ns | 31.5 % | `sky130_fd_sc_hd__ss_n40C_1v76.lib` | 8 |
| sky130_fd_sc_hd__a22oi_4 | Y | max_transition | nldm | 1.93514 ns | 1.5 ns | 29 % | `sky130_fd_sc_hd__tt_100C_1v80.lib` | 9 |
| sky130_fd_sc_hd__a22oi_1 | Y | max_transition | nldm | 12.78401 ns | 10 ns | 27.8 % | `sky130_fd_sc_hd__ss_100C_1v40.lib` | 8 |
| sky130_fd_sc_hd__a221oi_2 | Y | max_transition | nldm | 6.192469 ns | 5 ns | 23.8 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 8 |
| sky130_fd_sc_hd__a221oi_4 | Y | max_transition | nldm | 6.127371 ns | 5 ns | 22.5 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 9 |
| sky130_fd_sc_hd__a221oi_1 | Y | max_transition | nldm | 6.074399 ns | 5 ns | 21.5 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 8 |
| sky130_fd_sc_hd__fahcin_1 | COUT | max_transition | nldm | 5.666433 ns | 5 ns | 13.3 % | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | 7 |
| sky130_fd_sc_hd__ebufn_8 | Z | max_transition | nldm | 1.552207 ns | 1.5 ns | 3.48 % | `sky130_fd_sc_hd__ff_100C_1v95.lib` | 7 |
| sky130_fd_sc_hd__ebufn_4 | Z | max_transition | nldm | 1.551195 ns | 1.5 ns | 3.41 % | `sky130_fd_sc_hd__ff_100C_1v95.lib` | 8 |
| sky130_fd_sc_hd__ebufn_2 | Z | max_transition | nldm | 1.550444 ns | 1.5 ns | 3.36 % | `sky130_fd_sc_hd__ff_100C_1v95.lib` | 8 |
| sky130_fd_sc_hd__ebufn_1 | Z | max_transition | nldm | 1.550119 ns | 1.5 ns | 3.34 % | `sky130_fd_sc_hd__ff_100C_1v95.lib` | 8 |
| sky130_fd_sc_hd__o22ai_4 | Y | max_transition | nldm | 1.548287 ns | 1.5 ns | 3.22 % | `sky130_fd_sc_hd__tt_100C_1v80.lib` | 3 |
| sky130_fd_sc_hd__o32ai_2 | Y | max_transition | nldm | 1.547588 ns | 1.5 ns | 3.17 % | `sky130_fd_sc_hd__ff_n40C_1v56.lib` | 1 |
| sky130_fd_sc_hd__o221ai_4 | Y | max_transition | nldm | 1.547402 ns | 1.5 ns | 3.16 % | `sky130_fd_sc_hd__tt_025C_1v80.lib` | 3 |
| sky130_fd_sc_hd__o221ai_2 | Y | max_transition | nldm | 1.542935 ns | 1.5 ns | 2.86 % | `sky130_fd_sc_hd__tt_025C_1v80.lib` | 3 |
| sky130_fd_sc_hdll__ebufn_4 | Z | max_transition | nldm | 1.542528 ns | 1.5 ns | 2.84 % | `sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` | 1 |
| sky130_fd_sc_hd__o32ai_4 | Y | max_transition | nldm | 1.542455 ns | 1.5 ns | 2.83 % | `sky130_fd_sc_hd__ff_n40C_1v56.lib` | 3 |
| sky130_fd_sc_hdll__ebufn_1 | Z | max_transition | nldm | 1.542024 ns | 1.5 ns | 2.8 % | `sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` | 1 |
| sky130_fd_sc_hdll__ebufn_8 | Z | max_transition | nldm | 1.539706 ns | 1.5 ns | 2.65 % | `sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` | 1 |
| sky130_fd_sc_hdll__ebufn_2 | Z | max_transition | nldm | 1.538601 ns | 1.5 ns | 2.57 % | `sky130_fd_sc_hdll__ff_100C_1v95.lib.gz` | 1 |
| sky130_fd_sc_hd__o32ai_1 | Y | max_transition | nldm | 1.534848 ns | 1.5 ns | 2.32 % | `sky130_fd_sc_hd__ff_n40C_1v56.lib` | 1 |
| sky130_fd_sc_hd__o221ai_1 | Y | max_transition | nldm | 1.528969 ns | 1.5 ns | 1.93 % | `sky130_fd_sc_hd__ss_n40C_1v76.lib` | 3 |
| sky130_fd_sc_hd__o22ai_1 | Y | max_transition | nldm | 1.524984 ns | 1.5 ns | 1.67 % | `sky130_fd_sc_hd__tt_100C_1v80.lib` | 2 |
