# EMRIX

EMRIX characterises sky130 standard cells in ngspice. It simulates each cell from the kit's own transistor netlist and device models and writes Liberty with NLDM tables and CCS driver and receiver tables. It derives max_capacitance for every output pin and max_transition for every pin, each as the lowest largest index over every table kind that uses the pin, so that delay calculation within those limits never runs past the end of a table. It also lints any Liberty for limits that exceed its table ranges. Its regression bench shows which tables and limits moved after a change of device model, ngspice option or corner. EMRIX covers the sky130 hd cells at tt, ss and ff, their hdll twins at the same three corners and six IHP SG13G2 cells at typ, slow and fast. Whatever does not pass yet is listed in `signoff/pending` with its measured figures.

You would use EMRIX as a PDK maintainer, or as a library or timing engineer who builds on the kit.

## Getting started

You need these tools on the machine.

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every simulation (the 44.2 that apt offers does not serve) |
| sky130A kit | in `$PDK_ROOT` | device models, hd cell netlists, the shipped Liberty headers, the ngspice initialisation |
| sky130_fd_sc_hdll | in `$PDK_ROOT` | the CDL netlists and Liberty headers of the hdll twins |
| ihp-sg13g2 | in `$PDK_ROOT` | the PSP models compiled to OSDI, the sg13g2 cell netlists and Liberty headers |
| OpenSTA | 3.1.0, as `sta` | the timed paths and the limit checks |
| Python | 3.11 with numpy, scipy, pandas, joblib, liberty-parser and pytest, and matplotlib for the histograms of one report | EMRIX itself, its reports and its tests |
| Yosys | 0.69 | mapping a design onto a written library |
| Icarus Verilog | 13 | simulating the mapped design |
| signoff | on `PATH` | the project's sign-off checks |
| Magic | 8.3.629 | extracting the kit's layouts for the extracted view |

Run these two commands from the root of the repository.

```
make characterize
make test
```

The first command installs EMRIX and its Python packages into the `python3` on your `PATH` with `python3 -m pip install -e ".[test]"`, since EMRIX is not on PyPI. It then characterises the tt library with `python3 -m emrix characterize --corner tt`. A full run of the six cells is 76 decks and 9,088 transients. The run recorded in `reports/library_hd_tt.md` gives its core-seconds. It writes these files.

| Path | Content |
|---|---|
| `build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | the tt library, with units, thresholds and operating conditions from the header of the kit's tt_025C_1v80 Liberty and every table from EMRIX's own ngspice runs |
| `build/lib/sky130_fd_sc_hd/tt/run.json` | the run's cells, decks, transients, simulated and cached decks, core-seconds and wall time |
| `build/cache/` | ngspice results keyed by deck text, every included model file and the options |

When you run the command again and no deck, model file or option has changed, every deck is read from the cache.

The second command runs the whole test in this order, and fails at the first step that fails.

| Step | Command |
|---|---|
| tt library | `python3 -m emrix characterize --corner tt`, which reads every deck from the cache when nothing has changed |
| CCS and receiver proofs | `python3 -m emrix playback --corner tt` and `python3 -m emrix receivers --corner tt` |
| lint, timed paths, mapping | `python3 -m emrix lint --strict`, `python3 -m emrix paths --corner tt` and `python3 -m emrix map` on the tt library |
| bench and cache proof | `make bench` |
| tt signoff | `signoff run signoff/emrix.toml` in full |
| samples of the other libraries and corners | `make corners`, `make hdll`, `make hdll-corners`, `make ihp` and `make ihp-corners`, each signed off in full by its own signoff configuration |
| tests | `python3 -m pytest -q`, the unit tests and the second simulations in `tests/`, some of which read the written libraries. `EMRIX_TEST_WORKERS=2` limits the second simulations to two ngspice runs at a time |

Each signoff step passes only when the last line of signoff is SIGNOFF PASS or SIGNOFF OPEN. The test then prints the open items in `signoff/pending`, and fails when that file is missing or when `build/` holds more than 1 GB. A library is signed off only when the last line of signoff is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Configurations and kits

A run configuration in `configs/` names the corner, the cells, the points added to the kit's grids and the kit. `python3 -m emrix characterize --corner tt` reads `configs/tt.toml`, and `--config FILE` reads any other. Each library is written under its own folder, `build/lib/LIBRARY/NAME/`, where NAME is the configuration's `name`, else its corner. The proofs write under `build/playback/LIBRARY/NAME/` and `build/receiver/LIBRARY/NAME/` in the same way, so that no library and no signoff configuration reads another's files.

| Configuration key | Meaning |
|---|---|
| `corner` | the kit corner to run, one of the kit's `corners` |
| `cells` | the cells to characterise, each described in `cells/NAME.toml` |
| `name` | the folder name of the written library (default: the corner) |
| `[kit]` | the kit, as a table of the kit keys below |
| `[grid.CELL]` | `extra_slews` (ns) and `extra_loads` (pF) added to the kit's index points of the cell |
| `[options]` | ngspice options: `reltol`, `method` (`trap` or `gear`) and `max_step_scale`, which multiplies every deck's bounds on the time step and trtol by its square, so that every step the solver takes shrinks by that factor (default 1) |
| `templates` | the folder of deck templates, from the configuration's folder (default: the package's `emrix/decks/`) |
| `grid_size` | thin each axis of the kit's index to this many points, the first, the last and evenly spaced ones between, with no points added |
| `ccs_left_out` | timing groups written without output_current vectors |
| `receiver_cases` | fixed points of the receiver proof beside the drawn ones, each a table of `group`, `edge`, `slew` (ns) and `load` (pF) |
| `view` | the cell netlists that every deck includes: `plain`, the kit's netlist as shipped (default), or `extracted`, each cell's layout extracted by Magic with capacitance only. Without a `name`, an extracted run is written to `CORNER_extracted` |
| `base` | a sample: a configuration that sets `base`, `name` and some of `cells`, `[kit]`, `[options]`, `view`, `templates` and `grid_size` runs those cells of its base on the base's grid. Its `[kit]` keys replace those of the base's kit, such as `root` |

The `[kit]` table usually names a kit file with `file`, a path from the configuration's folder, such as `file = "kits/sky130_fd_sc_hd.toml"`. Any other kit key that you give in the table replaces the file's value. To run the same kit from a copied kit tree, for instance, you set `root` beside `file`. A kit file holds these keys.

| Kit key | Meaning |
|---|---|
| `library` | the cell library, the prefix of every cell name and the folder name under `build/lib/` |
| `signoff_kit` | the kit name that the library's signoff configuration gives (sky130hd, sky130hdll, ihp-sg13g2) |
| `root` | the kit tree. `$VARIABLES` are filled in from the environment, and a relative root is taken from the project's root |
| `model_library` | the device model library that each deck loads with `.lib` |
| `ngspice_init` | the kit's ngspice initialisation file, which each run folder gets as `.spiceinit` (optional) |
| `osdi` | OSDI modules that each deck loads with `pre_osdi` before the models (optional) |
| `netlist` | the kit's cell netlist |
| `netlist_format` | `spice`, included as it stands, or `cdl`, whose cells EMRIX converts into SPICE under `build/netlists/LIBRARY/` |
| `device_prefix` | for a CDL netlist, the prefix that turns a CDL device model into the model library's subcircuit, such as `sky130_fd_pr__` |
| `cell_prefix` | what stands before a cell description's name in the kit (default: the library name and two underscores; `""` where the descriptions carry the kit's whole names) |
| `lef` | the LEF that gives each cell's area |
| `layout` | the layouts that the extracted view extracts: a folder of Magic layouts with one `CELL.mag` for each cell (default `libs.ref/LIBRARY/mag`), or the library's GDS, a path ending in `.gds`, from which each cell is cut |
| `magicrc` | the kit's Magic start-up file (default `libs.tech/magic/ROOT.magicrc`, where ROOT is the name of the kit's root folder) |
| `supplies` | each supply pin in deck order with its role, `power` (held at VDD) or `ground` (held at 0 V) |
| `[corners.CORNER]` | `section` of the model library, `header`, the shipped Liberty whose header the library takes, and optionally a `model_library` of its own |

A path in a kit file is taken as it stands when it is absolute or starts with a variable, and from `root` otherwise. VDD and temperature always come from the corner's shipped header, and a gzipped header is read as well.

The sky130A kit files name `libs.tech/ngspice/spinit` as `ngspice_init`. It sets the compatibility mode `hsa`, which changes the kit's device results, and ngspice takes that mode only from an initialisation file, so EMRIX writes the file as `.spiceinit` beside every deck, keys the run cache on its text, and keeps a `.spiceinit` of your home folder out of the runs.

| Kit file | Library | signoff kit | Netlist | Corners |
|---|---|---|---|---|
| `configs/kits/sky130_fd_sc_hd.toml` | sky130_fd_sc_hd | sky130hd | `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` (SPICE) | tt, ss, ff |
| `configs/kits/sky130_fd_sc_hdll.toml` | sky130_fd_sc_hdll | sky130hdll | `$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl` (CDL) | tt, ss, ff |
| `configs/kits/sg13g2_stdcell.toml` | sg13g2_stdcell | ihp-sg13g2 | `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (SPICE) | typ, slow, fast |
| `configs/kits/sg13g2_stdcell.toml` | sg13g2_stdcell | ihp-sg13g2 | `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (SPICE) | typ, slow, fast |

### Libraries and corners

Each written library comes from one configuration and is judged by one signoff configuration. The run column names the run that made the library that the figures in this README come from.

| Library | Corner | Configuration | signoff configuration | Run |
|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | `configs/tt.toml` | `signoff/emrix.toml` | the run named in `reports/library_hd_tt.md` |
| sky130_fd_sc_hd | ff_n40C_1v95 | `configs/ff.toml` | `signoff/emrix_corners_full.toml`, CI sample `signoff/emrix_corners.toml` | the run named in `reports/corners_hd.md` |
| sky130_fd_sc_hd | ss_100C_1v60 | `configs/ss.toml` | none, the corner stays out | the run named in `reports/corners_hd.md`; it misses the kit median, see `signoff/pending` |
| sky130_fd_sc_hdll | tt_025C_1v80 | `configs/hdll_tt.toml` | `signoff/emrix_hdll_full.toml`, CI sample `signoff/emrix_hdll.toml` | run record 964a646 with uncommitted edits outside `emrix/` and `configs/`, 38 decks simulated in 359.9 core-seconds |
| sky130_fd_sc_hdll | ff_100C_1v95 | `configs/hdll_ff.toml` | `signoff/emrix_hdll_corners_full.toml`, CI sample `signoff/emrix_hdll_corners.toml` | run record a53cbe5 with uncommitted edits, on the configuration of commit 8859647; 6 decks simulated in 69.5 core-seconds and 32 read from the cache of earlier runs of the same decks |
| sky130_fd_sc_hdll | ss_n40C_1v44 | `configs/hdll_ss.toml` | none, the corner stays out | run record a53cbe5 with uncommitted edits, on the configuration of that commit; it misses signoff, see `signoff/pending` |
| sg13g2_stdcell | typ_1p20V_25C | `configs/ihp_typ.toml` | `signoff/emrix_ihp_full.toml`, CI sample `signoff/emrix_ihp.toml` | the run recorded in `reports/library_sg13g2_typ.md`, 42 decks simulated from an empty cache in 768.8 core-seconds |
| sg13g2_stdcell | slow_1p08V_125C, fast_1p32V_m40C | `configs/ihp_slow.toml`, `configs/ihp_fast.toml` | `signoff/emrix_ihp_corners_full.toml`, CI samples `signoff/emrix_ihp_corners.toml` | the runs recorded in `reports/library_sg13g2_slow.md` and `reports/library_sg13g2_fast.md` |

## The tt library

The tt library holds six cells. Each is described in `cells/NAME.toml` and listed in `configs/tt.toml`.

| Cell | Outputs | Timing groups |
|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | Y | 1 |
| sky130_fd_sc_hd__nor3b_4 | Y | 3 |
| sky130_fd_sc_hd__a221oi_1 | Y | 21 |
| sky130_fd_sc_hd__mux2i_1 | Y | 6 |
| sky130_fd_sc_hd__fa_2 | COUT, SUM | 18 |
| sky130_fd_sc_hd__ebufn_2 | Z | 1 combinational, 2 three_state_enable, 2 three_state_disable |

EMRIX derives every timing group from the cell's Boolean functions. Each side state under which an input switches an output gives one group with a complete `when` and a matching `sdf_cond`. The full adder's SUM is non-unate, so each of its inputs has positive and negative groups.

### Three-state output

The three-state buffer needs three things that a plain output does not.

| Measurement | How EMRIX takes it |
|---|---|
| three_state_enable | TE_B falls while Z starts at the rail opposite its driven level, set by `.ic`. With the driver off Z floats between the rails and would never cross its thresholds. |
| three_state_disable | TE_B rises while an ideal source behind a zero-volt probe holds Z at the rail opposite its driven level. The delay runs to the point where the current that the driver sends into Z has fallen to 10% of its value before the edge. The load capacitor cannot move Z, so the tables come out flat in load. The transition of a released output is a scalar zero, and the group carries no output_current vectors. |
| Z capacitance | Charge over swing into Z from a ramp source with TE_B high, in its own deck. |

A disable deck that pulled Z through a resistor and waited for Z to move would time the resistor and the load capacitor, not the cell. The current criterion leaves nothing in the circuit that could set the delay. `tests/test_three_state.py` runs the disable deck at the smallest and the largest load of one slew and requires the two delays to agree, and compares one point of each disable group with a second deck that pulls Z through 100 Ohm and times it by voltage. The independent receiver deck holds Z with the same source, so the receiver proof of TE_B compares like with like. The library report sets each disable group beside the kit's table in `reports/library_hd_tt.md`, per slew, with the ratio. The kit does not say how it times these groups, so that ratio is a report and not a gate.

OpenSTA adds the capacitance of a driver pin to its net, so every load index of Z is written as total_output_net_capacitance, the deck's load capacitor plus the Z capacitance. signoff's arcs check simulates an index as the deck's capacitor and so cannot judge the Z tables. It also prepares an enabled Z another way, as the enable study below shows. Those items stand in `signoff/pending` under rows whose reason starts with `tool:` and names both causes with their size at that corner. `emrix/standin.py` stands in for them. It runs the product's arc and enable decks for the A group and both enable groups at the middle grid point and at the middle of the middle slew and load interval, with the index less C_Z as the load, and requires 5% or 2 ps. It runs the same points with the index itself as the capacitor, as signoff does, so that you see the size of that cause. `tests/test_standin.py` runs it on the tt library and on every CI sample with a three-state cell, and the corner report of each library runs it on every full corner. `tests/test_three_state.py::test_ebufn_2_arcs_against_separate_runs` compares the same tables with hand-built decks that share no template with the characteriser.

### Enable study

EMRIX times each three-state enable group from the DC state of the disabled cell, with the output started at the opposite rail by `.ic`. The node between the stacked output devices keeps the charge of whatever the cell did before, so the enable depends on that history. The enable study times every enable group a second time after the preparation that signoff's arcs check uses. The cell drives the output, is disabled, a conductance pulls the output to the opposite rail, and the pull is released 1.5 ns before the enabling edge (`emrix/decks/enable_driven.sp`). The study runs every slew of each grid at the smallest and the middle deck load, and gives delay and slew under both preparations beside the written table, with their difference. It lists every value where the driven preparation is slower than the DC one by more than 5% or 2 ps, whichever is larger. You run it with `python3 -m emrix report enable`, and it writes `reports/enable.md` for the twelve configurations whose libraries hold a three-state cell. After the driven preparation every enable delay is faster, so the DC state that the tables keep is the slower one for delay. The slew, however, comes out larger at most points, and past the bound at the smallest load, as `reports/enable.md` lists and `signoff/pending` holds under `next:three_state:enable_slew`.

## The hdll twins

The sky130_fd_sc_hdll library has twins of five of the six hd cells. They share the cell descriptions in `cells/`, since their pins, functions and side states are the same. hdll has no full adder, so fa_2 has no twin. `configs/hdll_tt.toml` runs the five twins at tt_025C_1v80 and writes `build/lib/sky130_fd_sc_hdll/tt/emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib`.

| hd cell | hdll twin | Timing groups |
|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | sky130_fd_sc_hdll__clkinv_8 | 1 |
| sky130_fd_sc_hd__nor3b_4 | sky130_fd_sc_hdll__nor3b_4 | 3 |
| sky130_fd_sc_hd__a221oi_1 | sky130_fd_sc_hdll__a221oi_1 | 21 |
| sky130_fd_sc_hd__mux2i_1 | sky130_fd_sc_hdll__mux2i_1 | 6 |
| sky130_fd_sc_hd__fa_2 | none | |
| sky130_fd_sc_hd__ebufn_2 | sky130_fd_sc_hdll__ebufn_2 | 1 combinational, 2 three_state_enable, 2 three_state_disable |

### Cells from CDL

The kit ships hdll only as CDL, whose devices are M cards of models such as `nfet_01v8`. The combined model library defines each device as a subcircuit named with the prefix `sky130_fd_pr__`, so `emrix/cdl.py` turns each M card into an X card of the prefixed subcircuit and writes the converted cell to `build/netlists/sky130_fd_sc_hdll/CELL.spice`, which the decks include. Every parameter of the card stays as written. The multiplier `m=` stays on the kit's own device subcircuit, where ngspice multiplies the device, and sa, sb and sd stay because the models' stress terms read them. The layout annotations topography, area and perim stay too, and ngspice ignores them, since the device subcircuits do not declare them.

`tests/test_cdl.py` checks the conversion at one device each, nfet_01v8 at 1.8 V gate and drain in the tt models.

| Test | Result of the last run |
|---|---|
| the m=8 card of clkinv_8 against eight cards with m=1 | 1411.43 uA against 1411.43 uA |
| `w=420000u l=150000u` as in the hd netlist against `w=0.42 l=0.15` as in the CDL | 185.37 uA against 185.37 uA |
| a card with sa=0.265, sb=0.265 and sd=0.28 against one without | 176.43 uA against 185.37 uA |
| every converted card of the five twins | keeps the nodes and all parameters of its M card |
| clkinv_8 and ebufn_2 against the netlists that signoff simulated for them | the same devices, nodes and parameters, less the three layout annotations, which signoff drops |

### The slew derate of hdll

The hdll headers give slew_derate_from_library 0.75, where hd gives 1.0. A table's slew index times 0.75 is the input's 20 to 80% time, so a deck's ramp runs from 0 to 100% in the index times 0.75 over 0.6. A written output slew is the measured 20 to 80% time over 0.75. At an index of 0.2 ns the ramp takes 0.25 ns, and a measured 0.09 ns is written as 0.12 ns. `tests/test_hdll.py` checks both figures in the arc, receiver and three-state capacitance decks. signoff's arcs check simulates the hdll tables with the library's own thresholds and derate, and agrees with them within its bounds on every cell but ebufn_2 Z, which the next paragraph explains.

### Proofs and signoff

The hdll library gets the same proofs as the hd library.

| Step | Command |
|---|---|
| characterise | `python3 -m emrix characterize --config configs/hdll_tt.toml` |
| CCS playback and charge | `python3 -m emrix playback --config configs/hdll_tt.toml` |
| receivers | `python3 -m emrix receivers --config configs/hdll_tt.toml` |
| lint | `python3 -m emrix lint --strict build/lib/sky130_fd_sc_hdll/tt/*.lib` |
| signoff | `signoff run signoff/emrix_hdll_full.toml` |

`signoff/emrix_hdll.toml` (kit sky130hdll) judges the CI sample, clkinv_8 and ebufn_2 from `configs/hdll_tt_sample.toml`, written to `build/lib/sky130_fd_sc_hdll/tt_sample/`. `signoff/emrix_hdll_full.toml` judges the full library. Both include the locked `signoff/emrix_hdll.limits.toml` and name their library's file and cells exactly. `make hdll` characterises the sample, runs its playback, receivers and lint, runs `signoff run signoff/emrix_hdll.toml` whole, and prints the core-seconds of each step. `make test` runs it after the hd corner samples, and fails when any step fails. `make hdll JOBS=2` runs at most two ngspice processes.

As with hd ebufn_2, the Z load index of hdll ebufn_2 is the deck load plus the Z capacitance (3.44 fF at tt), and signoff simulates the index as the capacitor. Its Z items stand in `signoff/pending` under `tool:` rows, and the stand-in of `tests/test_standin.py` compares the Z tables of the tt and ff samples with ngspice at the index less the Z capacitance, as the corner report does for the full tt, ss and ff libraries. `tests/test_hdll_three_state.py` compares the samples with hand-built decks as well.

### Corners of the hdll twins

`configs/hdll_ss.toml` and `configs/hdll_ff.toml` run the twins at ss_n40C_1v44 and ff_100C_1v95, with VDD and temperature from each shipped header. hd and hdll have different ss and ff corners, so the twins are compared at tt alone. The grids carry the points added at tt, with the load points placed in each corner's own index. Points were added where a proof missed, and the configuration says which.

| Figure | tt | ff | ss |
|---|---|---|---|
| Transients of the full run | 5,560 | 6,154 | 6,588 |
| Playback, points missed | 0 of 264 | 0 of 256 | 0 of 264 |
| Playback, worst delay and slew | 2.74%, 3.70% | 11.60% (within 2 ps), 7.07% (within 2 ps) | 1.95%, 3.64% |
| Charge, worst vector | -4.17% | -1.58% | -2.61% |
| Receivers, values missed and worst | 0 of 544, 3.21% | 0 of 544, 4.94% | 0 of 544, 3.12% |
| Lint findings | 0 | 0 | 0 |
| signoff kit median error | 20.10% | 15.11% | 28.42%, past 25% |
| signoff verdict | OPEN, ebufn_2 Z alone | OPEN, ebufn_2 Z alone | misses, see below |

At ff both enable groups of ebufn_2 are written without output_current vectors. The vector of one point could not be built and two others missed the charge check, as `signoff/pending` details.

The ss library stays out of the signoff configurations. With the kit's ngspice initialisation, which sets the compatibility mode `hsa` that signoff also uses, its arcs items pass except those of ebufn_2 Z, but its kit median error is 28.42% where 25% is allowed. Before the runs read that file, its rising outputs came out 5.0 to 11.3% faster than signoff's ngspice. `reports/corners_hdll.md`, written by `python3 -m emrix report corners --library sky130_fd_sc_hdll`, gives the figures of the full runs of all three corners with the kit's initialisation.

`make hdll-corners` writes the ff sample of clkinv_8 and ebufn_2 from `configs/hdll_ff_sample.toml`, runs its proofs and `signoff run signoff/emrix_hdll_corners.toml` whole, and prints its core-seconds. `make test` runs it after `make hdll`.

| CI step, from an empty build folder, two ngspice workers | Core-seconds | Wall time |
|---|---|---|
| `make hdll` | 105 | 57 s |
| `make hdll-corners` | 101 | 55 s |

### Extracted view of the hdll twins

The kit ships no Magic layouts of hdll, so its kit file names the library's GDS as `layout`, and the extracted view cuts each twin from it, as the section on the extracted view describes. `configs/hdll_tt_extracted.toml`, `configs/hdll_ss_extracted.toml` and `configs/hdll_ff_extracted.toml` run the five twins on the grids of the plain runs and write to `build/lib/sky130_fd_sc_hdll/CORNER_extracted/`. `configs/hdll_tt_extracted_sample.toml` is the CI sample at tt, which `make hdll-extracted` extracts, characterises, proves and lints, and which it then signs off whole with `signoff run signoff/emrix_hdll_extracted.toml`. `make test` runs it after `make extracted`. `signoff/emrix_hdll_extracted_full.toml` judges the full tt library, and `signoff/emrix_hdll_extracted_corners_full.toml` measures ss and ff.

Magic makes a port of a GDS text label only where the label lies on a pin shape of its layer. The TE_B label of hdll ebufn_2 lies 15 nm beside its pin shape, so `emrix/extract/read_gds.tcl` makes a port of each kit port that the cell carries only as such a label, and the written netlist names these ports in a comment line. A port that has no label at all stays missing, and the port check fails.

### Twin report

`python3 -m emrix report twins` writes `reports/twins_hdll_tt.md` from the full hdll and hd runs at tt on both netlist views. The plain view compares `build/lib/sky130_fd_sc_hdll/tt/` with `build/lib/sky130_fd_sc_hd/tt/`, and the extracted view compares `tt_extracted/` with `tt_extracted/`. Each view has its own section with the same tables, the rows of the extracted view name the view after the cell, and a last table sets each twin's median difference of delay and slew in both views side by side. The report fails when an extracted library is missing, unless you leave that view out with `--views plain`, and it says which views it covers. It sets every hdll table beside the same table of its hd twin, with the difference in percent, and gives max_capacitance and max_transition of every pin. It compares at equal input edges, since the hdll index is the 20 to 80% time over 0.75 and the hd index the same time over 1.0. At each point of an hdll table it reads the hd table at the same 20 to 80% time and load, by bilinear interpolation, and it gives slews and max_transition as 20 to 80% times. It compares the twins only over the input times and loads that both grids cover. A point outside the hd index is left out, never extrapolated, and the report counts such points and names them beside each table. `tests/test_report_twins.py` checks the clkinv_8 cell_fall figure at the reference point by hand from the two samples in `samples/`. `python3 -m emrix report sample --config configs/hdll_tt.toml` cuts the header and clkinv_8 of the hdll library into `samples/emrix_hdll_clkinv_8_tt.lib`.

## The extracted view

The kit's plain hd netlist gives its transistors no source and drain areas and holds no wiring, so the plain tables come out fast against the kit's. When you set `view = "extracted"` in a configuration, EMRIX extracts each cell's layout with Magic and the kit's magicrc, with capacitance only, and every deck of the run and of its proofs includes that netlist in place of the kit's.

| Configuration | Cells | Library |
|---|---|---|
| `configs/tt_extracted.toml`, `ss_extracted.toml`, `ff_extracted.toml` | the six hd cells on the grid of the plain run | `build/lib/sky130_fd_sc_hd/CORNER_extracted/` |
| `configs/tt_extracted_sample.toml` | the CI sample at tt on the full grid | `build/lib/sky130_fd_sc_hd/tt_extracted_sample/` |

`python3 -m emrix characterize` extracts what it needs by itself. You can also run `python3 -m emrix extract --config FILE`, which prints each netlist with its device count, and `--mode rc` adds resistors for a bench candidate. EMRIX never runs Magic in the kit. It copies each layout to `build/extracted/LIBRARY/MODE/CELL/`, where Magic writes its files, and keeps the checked netlist as `build/extracted/LIBRARY/MODE/CELL.spice`. The script, `emrix/extract/extract.tcl`, loads the cell, runs `extract all`, `ext2spice lvs`, `ext2spice cthresh 0` and `ext2spice`, and in RC mode `select top cell` and `extresist` before the last step. Without `select top cell` extresist writes no resistor, so an RC netlist with no resistor is an error.

A netlist must have the kit netlist's ports, which it takes in the kit's order, and the same devices with the same models, widths, lengths and multipliers. Every device must carry ad, as, pd and ps. A C-only netlist must hold capacitors and no resistor, and an RC netlist must hold resistors. Anything else stops the run with a message that names the device, port or line. A netlist is kept until its layout, the script as run, the mode, the kit's magicrc or a file it reads, or Magic's version changes. Its key stands in its second line, so the decks that include it follow it through their own cache key.

For a GDS, EMRIX cuts the cell first: it copies the GDS records before the first structure, the cell's structure and the closing ENDLIB record, each as the GDS holds it, and Magic reads that cut with `gds read`. The extraction stops before Magic runs if the GDS lacks the cell, holds it twice or has it place other cells, or if the stream is cut short or garbled. Because the key of a GDS cell holds only its own cut, a change to another cell of the GDS leaves its netlist as it is. Magic runs under a limit of 600 s in its own process group, which is killed when the limit passes.

`make extracted`, which `make test` runs, characterises the CI sample, runs its proofs and lint, and runs `signoff run signoff/emrix_extracted.toml` whole with `parasitics = "c"`. signoff then simulates its own extraction of the kit's layout and bounds the kit median at 10%. `signoff/emrix_extracted_full.toml` judges the full tt library and `signoff/emrix_extracted_corners_full.toml` the ss and ff libraries, which `make full` writes.

### Which model set the kit's tables follow

The sky130A kit ships two device model sets, each with the sections tt, ss and ff. EMRIX writes every library with `libs.tech/combined/sky130.lib.spice`, as the kit's documents name it. The older set, `libs.tech/ngspice/sky130.lib.spice`, appears only as a bench candidate of this study, which shows the kit's maintainers which set each shipped corner follows on the extracted view.

| Configuration | Model library | Library |
|---|---|---|
| `configs/tt_extracted.toml`, `ss_extracted.toml`, `ff_extracted.toml` | combined | `build/lib/sky130_fd_sc_hd/CORNER_extracted/` |
| `configs/model_sets/CORNER_extracted_ngspice.toml` | older | `build/lib/sky130_fd_sc_hd/CORNER_extracted_ngspice/` |

Each candidate is a sample of the corner's plain configuration with `view = "extracted"`, and its `[kit]` table sets `model_library` alone, so its cells, grid, decks, sections and ngspice initialisation are those of the combined run. `make model-sets` runs the whole study after `make full`.

| Step | Command |
|---|---|
| characterise each candidate | `python3 -m emrix characterize --config configs/model_sets/CORNER_extracted_ngspice.toml` |
| bench each corner | `python3 -m emrix bench configs/CORNER_extracted.toml configs/model_sets/CORNER_extracted_ngspice.toml` |
| kit medians of the combined set | `signoff run signoff/emrix_extracted_full.toml` and `signoff run signoff/emrix_extracted_corners_full.toml` |
| kit medians of the older set | `signoff run signoff/study_model_sets.toml --only reference` |
| report | `python3 -m emrix report model_sets`, which writes `reports/model_sets_hd.md` |

signoff's arcs check simulates a library with the combined models, so it cannot judge tables made with the older set, and the study runs only its reference check on them. That check fails while a corner's kit median passes 10%, so `make model-sets` accepts exit status 1 from it and stops on any other. A bench writes both of its libraries again, so signoff runs after the benches. The report gives, for each corner, the kit median of each set with its signed median, the errors by arc class and output edge, and the drift from the combined to the older set at equal points, names the runs it read, and ends with a conclusion per corner.

The study of `make full` and `make model-sets` at commit 760acdd gave these kit medians on the extracted view.

| Corner | Combined set | Older set | Nearer the kit |
|---|---:|---:|---|
| tt | 5.063% | 10.167% | combined |
| ss | 16.218% | 7.506% | older |
| ff | 18.026% | 10.939% | older |

The kit's tt tables follow the combined set, and its ss and ff tables lie nearer the older set. At ss the older set meets the bound of 10% and at ff neither set does. EMRIX keeps the combined set at every corner, so the hd ss and ff corners on the extracted view stay out of the signed-off configurations and stand in `signoff/pending` with their medians.

## Time steps

Every deck that times or samples an output converges in time, so that a table moves when the cell or its models move and not when the solver's step does. A deck bounds its largest time step by the input ramp, at most the slew over 50 and 10 ps, and ngspice's truncation-error control shortens the step where the output moves, with `trtol=0.1` and `chgtol=1e-16` on the `.option` line of every template. At its default of 10 fC, chgtol exceeds the whole charge of a femtofarad node, and trtol alone then shortens no step. `python3 -m emrix report convergence` runs chosen points again at half and at a quarter of every step and writes `reports/convergence.md`, and the maxstep bench below halves every step of the six cells.

## CCS driver tables

Every timing group except three_state_disable carries output_current_rise and output_current_fall, one `vector` for each slew and load point of its grid. A vector is the current into the load, kept from the first sample above 1% of its peak (or from the output's return to its starting rail, if the input pushed it past the rail first) until the output has settled within 1% of the rail. EMRIX reduces it to the fewest time points, at most 40, for which the charge and the 20%, 50% and 80% crossings of the rebuilt output voltage each stay within 0.5% or 0.3 ps of the full waveform. The 50% crossing is held to 0.5% of its time after reference_time, which is the vector's delay, and the 20% and 80% crossings to 0.5% of their distance from the 50% crossing, which is the vector's slew. Held to their time after reference_time instead, a crossing half a nanosecond after a slow input could move 2.5 ps and the 20 to 80% time 5 ps, more than a change of the solver's step moved the waveform itself. Knots are added one at a time where the current misses most, so that they follow its shape, and knots that the bounds can spare are then dropped. Where more than 40 remain, EMRIX takes knots out one at a time, each time the one that leaves the least error once the two knots beside the gap have moved to their best samples, until 40 are left. A waveform from which no knot can go while more than 40 remain stops the characterisation, which names every such timing group in one message. You then name the groups in the configuration's `ccs_left_out`, which writes them without vectors, and `signoff/pending` lists each with the count it needed. An arc or enable deck runs on until the mean of the output's last time step lies within 1% of the rail, 10 uV inside it, because the vector's window tests that mean and the waveform is kept in single precision. The reference_time of a vector is the time at which the input crosses its delay threshold. For ebufn_2 Z the current is scaled by (deck load + C_Z) / deck load, so that the vector delivers the charge of its whole index.

`python3 -m emrix playback --corner tt` proves the vectors of the written library in two ways.

| Proof | What it does | Bound |
|---|---|---|
| Playback | At four unseen points of each group, strictly between grid points and drawn once with a fixed seed, it interpolates a vector from the four neighbours at equal fractions of delivered charge, drives it into the point's total_output_net_capacitance through a PWL source in `emrix/decks/playback.sp`, and compares delay and slew with a direct transistor-level run at that point. | 5% or 2 ps, whichever is larger |
| Charge | The integral of each vector against its load index times VDD. | 5% |

The command writes `build/playback/sky130_fd_sc_hd/tt/playback.json` and exits non-zero when a point or a vector misses. `make test` runs it, so CI fails on a miss. `reports/ccs_hd_tt.md`, written by `python3 -m emrix report ccs`, gives the figures of a full run.

## Receiver capacitance

Each input pin gets receiver_capacitance1 and receiver_capacitance2 for a rising and a falling edge. The arc deck integrates the current into the pin over the two halves of its edge in time order, with `.measure ... integ` lines between the pin's threshold crossings, and divides each charge by the voltage step of its half.

| Edge | receiver_capacitance1 | receiver_capacitance2 |
|---|---|---|
| rise | 20% to 50% of VDD | 50% to 80% of VDD |
| fall | 80% to 50% of VDD | 50% to 20% of VDD |

The tables stand in every timing group of the related pin, indexed by input_net_transition and total_output_net_capacitance, and as 1-D tables in the pin's `receiver_capacitance` group, the largest over its groups and loads at each slew. `python3 -m emrix receivers --corner tt` compares every written value, interpolated at four unseen points of each group, with an independent run of `emrix/decks/receiver_charge.sp` that measures the same charges with ngspice's own `.measure` lines. A value passes within 5% or 0.1 fF, whichever is larger, and the command exits non-zero on a miss.

## Pin capacitance

A delay calculator loads a net with the capacitance of every input pin on it, rise_capacitance where the input rises and fall_capacitance where it falls. A driver's delay depends on the charge that its load takes up to the delay threshold, and an input pin takes much of its charge late in the edge, where the cell behind it switches. EMRIX therefore writes each pin's rise_capacitance and fall_capacitance as receiver_capacitance1 of that edge at the middle slew and the least load of the grid, the largest over the pin's timing groups. That is the charge that the pin takes from its first slew threshold to its delay threshold, over that voltage step. The capacitance attribute is the mean of the charge over the full swing of both edges, over VDD, which a power tool takes for the switching energy of a net.

| clkinv_8 A at tt | Value (fF) |
|---|---|
| rise_capacitance | 20.18 |
| fall_capacitance | 13.92 |
| capacitance | 17.98 |
| charge from the rail to the delay threshold, rising | 19.57 |
| charge from the rail to the delay threshold, falling | 13.17 |

The charge from the rail to the delay threshold lies further from the charge over the swing on a falling edge, by a factor of 1.365 on clkinv_8 A and 1.43 on ebufn_2 TE_B, past the factor of 1.35 within which signoff compares each of rise_capacitance and fall_capacitance with the charge over the swing. The window from the first slew threshold stays within 1.32 on every pin of the hd CI samples and the hd tt library. On hdll clkinv_8 A of the extracted view at tt it comes to 1.364, and `signoff/pending` holds that item under a row whose reason starts with `tool:`. With the full-swing charge as rise_capacitance and fall_capacitance, the timed paths below missed 10% as soon as a stage drove clkinv_8 inputs.

| Chain | Full-swing charge | Charge up to the delay threshold |
|---|---|---|
| pi_fanout | +14.92% | +2.75% |
| fanout | +17.79% | +8.22% |

Each figure is the worst ccs_ceff arrival against ngspice, from `python3 -m emrix paths --corner tt` on the tt library of `make characterize`. `tests/test_second_simulation.py` runs `emrix/decks/pin_cap.sp` under each side state of a221oi_1 A1 and compares rise_capacitance, fall_capacitance and capacitance with its charges within 2%.

A single capacitance cannot serve every edge. A rising clkinv_8 A takes 15.3 fF up to the delay threshold at a 10 ps slew and 23.2 fF at 1.5 ns, and a falling one takes 13.9 fF before the delay threshold and up to 25 fF after it. A driver's slew past the threshold therefore comes out too slow into rising inputs and too fast into falling ones. `signoff/pending` lists the case where this carries a slew past max_transition.

## Table cells between grid points

The proofs above draw four points of each group, so they visit only a few table cells. `python3 -m emrix survey --corner tt` visits every one. For each timing group it runs the group's own arc deck at the middle of every slew interval and every load interval of the written index, and compares cell_rise, cell_fall, rise_transition, fall_transition and both receiver tables of each edge, interpolated bilinearly at that middle, with the direct run. Delay and slew pass within 5% or 2 ps, and receiver capacitance within 5% or 0.1 fF, whichever is larger in each case. The command writes `build/survey/sky130_fd_sc_hd/tt/survey.json` and exits non-zero on a miss. `python3 -m emrix report survey --config configs/tt.toml` turns that record into `reports/survey_hd_tt.md`.

The survey costs about as much ngspice time as the characterisation itself, so `make test` does not run it. It has run on the tt library only. Where it missed, `configs/tt.toml` splits the interval and says why.

| Table kind | Values | Missed | Worst share of its bound |
|---|---|---|---|
| cell_rise, cell_fall | 6,862 | 0 | 0.83 |
| rise_transition, fall_transition | 6,766 | 0 | 0.69 |
| receiver_capacitance1 | 6,862 | 0 | 0.30 |
| receiver_capacitance2 | 6,862 | 0 | 0.93 |

The worst share is the largest difference from the direct run over the bound that governs it. `reports/survey_hd_tt.md` gives the run and each worst value with its place. `tests/test_table_cells.py` compares cell_fall of clkinv_8 at 1.383 ns and 11.9 fF, and of mux2i_1 A1 when A0&S at 1.275 ns and 1.58 fF, with the arc deck run at that point alone, and `configs/tt.toml` names two receiver points of nor3b_4 and mux2i_1 that the receiver proof runs beside its drawn ones.

## Power

Every written library carries leakage and internal power in the header's units, with each group's attributes in the order that the kit's shipped Liberty of the same library writes them. The sky130 libraries state leakage in nW and the sg13g2 library in pW, and the unit of an internal_power table is the header's capacitive_load_unit times its voltage_unit squared, pJ in both kits.

| Table | Run | Value |
|---|---|---|
| leakage_power, one for each state of the inputs, with the state's complete `when` | `leakage.sp`, an operating point for each state in one `.control` loop, at gmin 1e-17 and up to 2000 Newton iterations | the DC current of the supplies times VDD |
| cell_leakage_power | | the mean of the cell's leakage_power values |
| internal_power of an output, beside each timing group, with its related_pin and `when` | `arc.sp` and `enable.sp`, the decks that time the group | the energy from the supplies over the energy window, less the leakage over the window, less VDD times the charge through the load's probe where the output rises, taken to the whole index on a pin with its own capacitance |
| internal_power of a three_state_disable group | `disable_power.sp`, in which Z drives a bare load capacitor and floats on it after the edge | the energy from the supplies over the energy window, less the leakage |
| internal_power of an input pin, 1-D in input_transition_time | `input_power.sp`, in the first state in which an edge of the pin moves no output | the energy from the supplies over the energy window, less the leakage |

Each energy is integrated over an energy window that starts with the input edge. In an arc or enable run it ends where the output settles within 1% of the rail, or where the input ramp ends if that is later. An arc window does not end at the simulated window's end, since that moves by doublings of the settling time, and the energy would move with them. An input or disable run has no output edge, so it doubles its simulated window, starting at the ramp's length, until the mean supply current of its last time step lies within 0.1% of its peak of the quiet level, and its energy window is the whole simulated window. The quiet level of an input run is the DC current of the supplies in the state after its edge, and that of a disable run is zero. A tail below that mark can last nanoseconds and hold several percent of the energy, which is why these runs keep it. The leakage of the window is that of the state before the edge up to the middle of the input's ramp and that of the state after it beyond. A node that an input charges through a transistor in subthreshold draws a tail that falls as 1/t, such as the node between the A1 and A2 devices of a221oi_1 when A1 rises with A2 low, so the energy of such an edge depends on where its window ends.

The enable and the disable group of one state share one internal_power group, as the kits write them, the enable run filling the table of its output edge and the disable run the other. ngspice's default gmin of 1e-12 S puts shunts across every junction that carry more current than the devices leak, so the leakage deck sets gmin to 1e-17 S. An operating point whose homotopies all fail stops the run, since ngspice's transient fallback then gave fa_2 at ff on the extracted view a supply current of +659 nA in a state that draws 11.5 pA.

The load's energy is taken from the current through its probe and not as C times VDD squared, because a run ends when the output is within 1% of the rail. For clkinv_8 rising into 1.38 pF the missing 1% is 44.8 fJ, more than the kit's whole internal energy there. A three-state output such as ebufn_2 Z writes its index as the deck load plus C_Z, and a power tool charges that whole index as switching energy, so the load's energy of such a pin is scaled by (deck load + C_Z) / deck load, as its vectors are. A disable run of its own is needed because the timing deck holds Z with an ideal source, into which the driver pushes its full current until it lets go. A rising output whose supplies deliver less than 95% of the load's energy at the largest load stops the run, since its rise and fall tables would be swapped.

signoff's arcs check compares three leakage states of each cell and each pin's rise plus fall energy with its own runs within a factor of 1.35. It runs each load index of a three-state output as a capacitor beside the cell's own C_Z and takes only that capacitor's energy off, so the charge of C_Z counts as internal energy in its run, about 10 fJ for ebufn_2 Z at tt, and its energy items of ebufn_2 Z stand under 'tool:' rows of `signoff/pending`. `tests/test_power.py` stands in for them. `python3 -m emrix report power --config FILE` sets the leakage of each state and the internal energy of each arc class beside the kit's shipped Liberty of the same corner, at the kit's index points inside the written tables, and draws histograms of the ratio. A ratio is taken only where the kit's energy exceeds 1 fJ, since the kit's energies cross zero.

The committed power reports came from the full libraries of `make full` at commit 1af51aa, every written library of hd, hdll and sg13g2 on both views. The hdll ss library on the extracted view is not written, as `signoff/pending` says. Each report names its run. The table gives the median ratio of the written value to the kit's at tt and typ.

| Library | Leakage states | Combinational rise | Combinational fall | Three-state | Input pins |
|---|---:|---:|---:|---:|---:|
| hd, plain | 0.909 | 0.400 | 0.225 | 0.357 | 0.778 |
| hd, extracted | 0.904 | 0.635 | 0.854 | 0.362 | 0.940 |
| hdll, plain | 0.978 | 0.577 | 0.086 | 0.390 | 0.854 |
| sg13g2 | 0.691 | 1.630 | 0.137 | 0.180 | 1.054 |

The internal energies lie well below the kit's on most arc classes, while signoff's own runs agree with them within its factor of 1.35 except on ebufn_2 Z. The kits do not state the window or the load convention of their energies, so the gap is reported and not gated.

## Limits and lint

EMRIX derives the design-rule limits on the in-memory model before it writes anything, and records in a comment beside each limit the table kinds that set it.

| Limit | Derived as |
|---|---|
| max_capacitance of an output | the least largest load index over its NLDM, output_current and both receiver_capacitance tables, less the pin's own capacitance where the index is total_output_net_capacitance |
| max_transition of an input | the least largest slew index over every table that its transition indexes, both receiver tables and the pin's own receiver tables included |
| max_transition of an output | the least max_transition of the library's inputs, since the output's transition indexes the tables of the cells it drives |

OpenSTA checks max_capacitance against the whole net, the pin's own capacitance included, so on ebufn_2 Z it flags a net C_Z before the net reaches the last index. That check errs on the safe side, and a net at the written limit stays within every table, as `sta/max_capacitance.tcl` shows.

`python3 -m emrix lint [--strict] FILE...` reads any Liberty file, plain or compressed with gzip, and reports each pin whose limit, or the library default where the pin has none, passes the least largest index of a table kind that uses it, with the kind, the amount and the amount as a share of the index. Limits and indexes stay in the library's own units. The findings come largest share first, so that a limit that lets delay calculation run well past a table stands above one rounded up from its index in the last digit. With `--strict` it exits 1 on any finding. A file that does not read, or a table with no index of its own and none in its template, stops lint with exit status 2 and a message that names the cell, pin and table. `make test` lints the written library this way. `reports/lint_kit.md`, written by `python3 -m emrix report lint_kit`, gives the findings on the shipped Liberty of three cell libraries at every corner and voltage that the kits ship, sky130_fd_sc_hd of sky130A, sky130_fd_sc_hdll, and sg13g2_stdcell of ihp-sg13g2. It ranks the findings by amount and sums them for each cell library, with the count at or past 1% of the index beside the total.

Lint, the proofs, the timed paths, the mapping, the reports and the tests all read Liberty through `emrix/reader.py`. It reads the header, units and defaults, every cell, pin and timing group, and each table as numpy arrays of values and indexes. A table that gives no index of its own on an axis takes its template's, as the Liberty format allows, and a table's own index replaces the template's on its axis alone. Every lookup of a table at a point is linear in each axis through scipy's RegularGridInterpolator.

| Table | Read as |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | 2-D, input_net_transition by total_output_net_capacitance in either order |
| receiver_capacitance1 and receiver_capacitance2 of a timing group | 2-D, as the delay tables |
| receiver_capacitance1 and receiver_capacitance2 of a pin's receiver_capacitance group | 1-D, input_net_transition |
| output_current_rise and output_current_fall | one vector for each slew and load, with its reference_time and its current over time |

The written library gives each lu_table_template the indexes of the tables that name it, one template for each distinct set of indexes, and every table its own indexes as well.

## Timed paths

A timed path shows that OpenSTA, reading the written library, times a chain of these cells with RC wires as ngspice does at transistor level. Each chain is described in `chains/NAME.toml`. A stage names a cell, the input that carries the edge and the output that passes it on, and ties every other input to 0 or 1, so that each stage propagates one edge. Ties enable the three-state buffer.

| Chain | Stages | Wires |
|---|---|---|
| light | clkinv_8, nor3b_4 A, a221oi_1 A1, mux2i_1 A0, fa_2 A to SUM, ebufn_2 A | 5 fF and 25 ohm on every net |
| heavy | clkinv_8, nor3b_4 C_N, a221oi_1 B1, mux2i_1 S, fa_2 A to COUT, ebufn_2 A | each net's total capacitance at 75% of its driver's max_capacitance, 750 ohm per pF of wire |
| fanout | clkinv_8, nor3b_4 C_N, a221oi_1 C1, mux2i_1 S, fa_2 CIN to COUT, ebufn_2 A, each also driving two clkinv_8 inputs and the last stage four | 1 fF and 5 ohm on every net |
| pi_fanout | a221oi_1 C1 alone, also driving one clkinv_8 input | a pi wire of 2 fF, 100 ohm and 4 fF |

The heavy chain stays at 75% because at 80% the rising output of a221oi_1 passes its max_transition of 1.5 ns, and OpenSTA would then extrapolate the tables of the next cell.

The fanout and pi_fanout chains load their stages with clkinv_8 inputs, whose charge up to the delay threshold differs from their charge over the full swing on each input edge, as the section on pin capacitance describes.

A chain describes its wires with exactly one of three keys.

| Key | Every net |
|---|---|
| `wire_capacitance` | a ladder of `segments` equal sections holding this much wire capacitance in pF and `ohm_per_pf` times it in ohm |
| `net_fraction` | the same ladder, its wire sized so that the net's total capacitance comes to this share of the driver's max_capacitance |
| `pi_wire` | one resistance between two capacitances, given as an inline table of `near` in pF at the driver, `resistance` in ohm and `far` in pF at the far end |

A chain with `pi_wire` takes no `ohm_per_pf` or `segments`. A chain may have a single stage, and then the output port sits on the far end of its one net.

A stage's `loads` key names added receivers that its output drives besides the next stage or the output port, for example `loads = [{ cell = "clkinv_8", input = "A", count = 2 }]`. An entry's optional `ties` ties every other input of the load cell to 0 or 1, as a stage's ties do, and `count` defaults to 1. Each load is an instance of its own with its outputs left open. Because SPEF names every pin as a node of its own, each load joins the far end of the net through 1 ohm without capacitance, in the SPEF and in the deck alike. The loads' input capacitance counts in the net's total and in sizing by `net_fraction`.

Run `python3 -m emrix paths --corner tt`, or `make paths`. For each chain the command writes these files into `build/paths/tt/NAME/`.

| File | Content |
|---|---|
| `NAME.v` | the chain in Verilog, its ties written as 1'b0 and 1'b1 |
| `NAME.spef` | every net as a ladder of R and C sections or a pi wire, with the branch to each added load, pin capacitances left to the library |
| `deck.sp` | the same chain for ngspice from `emrix/decks/chain.sp`, with the kit's netlist and models, the same wires and added loads, the same port load and the ties as DC sources |
| `ccs_ceff.sdf`, `dmp_ceff_elmore.sdf` | the SDF that OpenSTA writes under each delay calculator |
| `sta.log` | the output of `sta/path.tcl` |

It also writes `build/paths/tt/NAME.json` with the arrival of every stage in ngspice, ccs_ceff and dmp_ceff_elmore.

The deck drives the chain input with the ramp that `set_input_transition` stands for in OpenSTA. Its 0 to 100% time is the transition times slew_derate_from_library, divided by the span between the slew thresholds, all read from the written library. Both a rising and a falling launch are timed. An arrival runs from the input's delay threshold to the stage output pin's delay threshold.

`sta/path.tcl` reads the written library, the Verilog and the SPEF, sets the input transition and the port load, and reports both launches under dmp_ceff_elmore and then under ccs_ceff. The written library declares its supply voltage under the name VDD as well as VPWR, because ccs_ceff looks the voltage up under that name and stops without it. These checks stand around the comparison.

| Check | Fails when |
|---|---|
| OpenSTA run | OpenSTA prints any warning or error, exits non-zero or stops before its last report |
| Limits | `report_check_types -max_capacitance -max_slew -violators` lists a pin under ccs_ceff |
| SDF read back | arrivals with either written SDF read back differ from the calculated ones by more than 0.02 ps |
| SDF arc | the IOPATH of the second stage, or of the only stage of a one-stage chain, differs from report_dcalc, or report_dcalc from a bilinear lookup of the four table values it prints |

The SDF arc is checked under dmp_ceff_elmore only, because report_dcalc of the installed OpenSTA 3.1.0 stops with a segmentation fault under ccs_ceff. report_dcalc prints the two index points on each side of its lookup. A point outside that excerpt means that OpenSTA read past the table, so the check names it as a finding of its chain, gives no bilinear value for it, and the chain fails.

A chain fails when OpenSTA reports a limit violation, unless its `listed_limits` key names a row of `signoff/pending` that lists those violations. Such a chain still fails when the row is missing or when OpenSTA reports no violation, and its arrivals are compared like any other. The fanout chain names `release4:paths:fanout:limits`, because OpenSTA times the rising output of its a221oi_1 stage at 1.518 ns, past the max_transition of 1.5 ns, where ngspice gives 0.918 ns.

The gate holds every ccs_ceff arrival within 10% of ngspice on every chain, and the command exits 1 when a stage misses it. dmp_ceff_elmore's arrivals stand beside them so that you can see what the CCS vectors change. `reports/paths_hd_tt.md` gives the figures of a run, written by `python3 -m emrix report paths --corner tt`.

## Mapping a design

`python3 -m emrix map LIBRARY...` maps one of two designs onto each Liberty file you give, with the cells of that file alone, and checks the mapped netlist against it. A library with a combinational gate of two inputs or more takes `synth/adder4.v`, a four-bit adder with carry in whose sum and carry out are three-state outputs, driven while `oe` is high. A library whose only cells are an inverter and a three-state buffer takes `synth/driver4.v`, a bus of four three-state drivers, each driving the inverse of its input while `oe` is high, which maps to one inverter on each data bit, one on the enable and four active-low three-state buffers. The command prints which design it mapped and why, and writes both into `map.json`. CI maps the adder onto the hd tt library and the hd ss and ff samples, and the driver bus onto the hdll samples at tt and ff and the sg13g2 samples at typ, slow and fast. `make mapping` maps a design onto every full library written. The command exits 1 when a library is missing or unreadable, when Yosys fails, when the netlist holds any cell that is not in the library, or when its function differs from the design.

Yosys runs `synth/map.tcl` in these steps.

| Step | What Yosys does |
|---|---|
| Elaborate | reads the library's cells as black boxes, turns each `z` assignment into a three-state buffer with `tribuf` and runs its coarse synthesis |
| Find full adders | restructures the logic into AND, OR and XOR gates with ABC and extracts full adders with `extract_fa` |
| Map full adders and buffers | maps each full adder onto the library's cell whose outputs are the majority and the XOR of its three inputs, and each three-state buffer onto the cell whose output passes one input under an enable, with an inverter where that enable is active low. Where the library has no full adder, the adders become gates. |
| Map the gates | maps the remaining gates with ABC's `map` onto a genlib gate library that EMRIX writes from the Liberty functions of the cells with one output |

EMRIX picks the cell of least area where several qualify, and writes the gate library and the techmap rules into `build/map/LIBRARY/`.

ABC's Liberty mapping, `abc -liberty`, cannot serve these six cells. These are the answers of Yosys 0.69 on the adder.

| Library given to ABC | Result |
|---|---|
| The written tt library, or the kit's Liberty of the same six cells | "ABC failed with status B", a crash of ABC's default mapper `&nf` |
| The same libraries, mapped with `map` | "Could not match both phases", since no cell is a two-input NAND or AND |
| The kit's Liberty of clkinv_8 and a221oi_1 | "Library with only 2 cell classes cannot be used" |

These answers come from the cell set, since the kit's own Liberty gives them too. ABC's Liberty reader, `yosys-abc -c "read_lib FILE"`, reads the written library, because every lu_table_template in it carries the indexes of its tables. The reader stops with a segmentation fault on templates without indexes. `tests/test_templates.py` reads the written library, the sample and a case of three cells with ABC and with OpenSTA, and shows the fault on the same case with the template indexes taken out.

The gate library works round both limits. Its mapper is `map`, because `&nf` crashes on the gate library too. Beside each cell it holds every two-input gate that the cell forms with its pins tied to two signals, so that `map` finds a NAND2 and a NOR2. The mux2i_1 with A0 and S on one signal and A1 on the other is a NAND2, for instance. After ABC, Yosys replaces each such gate by its cell with the pins tied.

The check has two parts. The mapped netlist must hold cells of the library alone, so a generic gate such as `$_AND_` or `$_NOT_` fails it. Icarus Verilog then drives every input vector into the design and into the netlist, and compares every output bit in four-valued logic, so a released output must be `z` in both. The cell models come from the same Liberty file through Yosys's `read_liberty`, which builds each cell from its `function` and `three_state` attributes.

For a library of an inverter and a three-state buffer EMRIX writes no gate library, because ABC stops on one of inverters alone. Yosys then maps each inverter directly onto the library's smallest inverter with `inverter_map.v`.

These are the results of `make mapping` on the tt library that commit 8e45311 wrote.

| Result on the tt library | Value |
|---|---|
| Cells | 4 fa_2, 5 ebufn_2, 1 clkinv_8 |
| Input vectors simulated | 1024, all matching |
| Time | about 8 s, most of it spent reading the 4 MB Liberty file |

On each two-cell sample the driver bus maps to 5 inverters and 4 three-state buffers, 137.632 um2 on hdll and 163.296 um2 on sg13g2, and its 32 input vectors all match in under a second.

It writes these files into `build/map/LIBRARY/`.

| File | Content |
|---|---|
| `adder4_mapped.v` | the mapped netlist |
| `map.json` | the library, the cell counts, the area, the vectors simulated and the time |
| `cells.genlib`, `cells_map.v`, `tied_map.v`, `inverter_map.v` | the gate library and the techmap rules written from the Liberty functions |
| `models.v`, `bench.v`, `yosys.log`, `vvp.log` | the cell models, the bench and the logs of the check |

## Error against the kit

`python3 -m emrix report kit_error` writes `reports/kit_error_hd_tt.md` with histograms of the delay and slew error of the tt library against the kit's tables, one for each arc class, in `reports/kit_error_hd_tt_delay.png` and `reports/kit_error_hd_tt_slew.png`. It reads every compared table entry from signoff's `build/signoff/emrix/models/reference.tt.csv` and the class of each arc from the timing groups of the written library. Run `signoff run signoff/emrix.toml` first. Each error is taken against the magnitude of the kit's entry, as signoff takes it. The report fails when the csv is missing, lacks a column, holds a kit entry of zero or names an arc that the library does not hold, and when its own median of all entries differs from signoff's by more than 0.01%.

| Class | Timing groups |
|---|---|
| combinational rise | combinational groups of a related pin with one sense for its output, rise tables |
| combinational fall | the same groups, fall tables |
| non-unate | combinational groups of a related pin with both senses for its output, such as every input of fa_2 SUM and the S input of mux2i_1 |
| three-state | three_state_enable and three_state_disable groups |

## CI budget

CI runs `.ci/run`, which installs what EMRIX uses and then calls `make test`. It must end within 60 minutes on a machine with 2 cores. Each step of `make test` runs under `scripts/ci_step.py NAME COMMAND...`, which passes on the command's exit status, prints the step's core-seconds (the user and system time of the step and of every process it waited for) and its wall time, and appends a record to `build/ci_steps.jsonl`. `make test` starts that file afresh, and `.ci/run` prints every step's figures at its end and fails when a step has no record. To time a step that you add, start its Makefile line with `$(STEP) NAME`. `make test JOBS=2` caps the ngspice workers of each EMRIX step at two.

`python3 -m emrix report ci_budget` writes `reports/ci_budget.md` from the records of a run and projects them to 2 cores. A step takes half its core-seconds there, or its measured wall time where it kept fewer than two cores busy. Parts not built yet are added as estimates from `reports/ci_estimates.toml`, each under the step name that its Makefile line will carry, and the measured step takes the estimate's place once the part is built. Every part that CI needs is built now, so that list is empty. The report fails when a step of `make test` has no record, when a line is garbled, when the records come from a failed run or from more than one commit, or when the characterisation step counts fewer core-seconds than the ngspice runs that `build/lib/sky130_fd_sc_hd/tt/run.json` records. Give it `--where "a worktree"` when the run was not made in a clean clone. `python3 -m emrix report ci_budget --print-steps` prints the figures of each step, as `.ci/run` does, and writes no report. When the projection passes 45 minutes, the tt characterisation in CI moves to a fixed sample of cells with its own library name and signoff configuration, and the six cells stay the main command.

## The ss and ff corners

EMRIX characterises the six cells at the kit's slow and fast corners as well as at tt. Each corner takes the model section of its own name from the kit's combined model library, and reads its VDD, temperature, thresholds and operating conditions from the header of the kit's shipped Liberty of that corner. No configuration states VDD or temperature, and EMRIX refuses a configuration that tries.

| Corner | Model section | Shipped header | VDD | Temperature | Configuration | Written library |
|---|---|---|---|---|---|---|
| tt | tt | sky130_fd_sc_hd tt_025C_1v80 | 1.80 V | 25 C | `configs/tt.toml` | `build/lib/sky130_fd_sc_hd/tt/` |
| ss | ss | sky130_fd_sc_hd ss_100C_1v60 | 1.60 V | 100 C | `configs/ss.toml` | `build/lib/sky130_fd_sc_hd/ss/` |
| ff | ff | sky130_fd_sc_hd ff_n40C_1v95 | 1.95 V | -40 C | `configs/ff.toml` | `build/lib/sky130_fd_sc_hd/ff/` |

The ss corner is not signed off. Its tables lie below the kit's ss tables by a median of 27.5%, where signoff allows at most 25%, as `reports/corners_hd.md` shows for the full runs. The ss libraries are still written, and pass playback, the receiver proof and the lint. `signoff/emrix_corners.toml` leaves ss out, and `signoff/pending` holds the corner with its error.

You characterise, prove and sign off a corner with the commands of tt and the corner's name.

```
python3 -m emrix characterize --corner ss
python3 -m emrix playback --corner ss
python3 -m emrix receivers --corner ss
python3 -m emrix lint --strict build/lib/sky130_fd_sc_hd/ss/*.lib
signoff run signoff/emrix_corners_full.toml
```

Each library carries every table kind of the tt library, with its limits derived the same way. When the kit ships no Liberty for a corner, `characterize` stops before any simulation with an error that names the missing file.

The grid of each corner starts from the kit's own index at that corner. The load index differs from tt's at both corners, and at ss the slew index reaches 5 ns. Each configuration adds points of the tt grid at the matching places of its own index, and splits further intervals at their geometric middles where playback or the receiver proof missed between the points.

| Corner | Slew points added to every cell | Why |
|---|---|---|
| ss | 0.45, 1.0, 2.98 and 3.86 ns | 2.98 ns is the geometric middle of the last interval. With it alone, playback missed seven points between 2.98 and 5 ns by up to 38 ps, and with 3.86 ns none |
| ff | 0.45, 1.0 and 1.22 ns | the last interval of the tt index split once more |

At the slowest slews of both corners, the falling delay and receiver_capacitance2 of nor3b_4, a221oi_1 and mux2i_1 bend in load, because the output starts to fall before the input has passed its midpoint. There, bilinear interpolation of the NLDM and receiver tables is as far from a direct run as the played-back vectors, so the configurations split those load intervals too. Each configuration names the points and the misses behind them.

A few timing groups are written without output_current vectors. Each stands in `signoff/pending` under `release1:corner:ss:ccs` or `release1:corner:ff:ccs` with its reason and figures, and keeps its NLDM and receiver tables.

| Corner | Groups | Reason |
|---|---|---|
| ss | one of nor3b_4 and five of a221oi_1 | at the slowest slews and lightest loads the load current needs more than the 40 points that a vector may hold |
| ss | fa_2 B to COUT with A high | one run stops a few microvolts past its settle level, earlier than the vector's window needs |
| ff | fa_2 A and B to SUM, one group each | playback misses the rise transition by 2.2 and 3.4 ps at slews above 1.22 ns, while the NLDM tables hold there |

### The corner sample

signoff judges every cell of a configuration at each of its corners. CI therefore runs the slow and fast corners on a sample of three cells, with a signoff configuration of its own, `signoff/emrix_corners.toml`. It judges the ff sample and leaves the ss sample out, as above.

| Cell | What it covers |
|---|---|
| sky130_fd_sc_hd__clkinv_8 | the strongest driver and the largest load index |
| sky130_fd_sc_hd__nor3b_4 | a stack of three devices and an inverted input |
| sky130_fd_sc_hd__ebufn_2 | the three-state output with its enable and disable groups |

`configs/ss_sample.toml` and `configs/ff_sample.toml` name the full configuration of their corner as a base and take its grid, so that a sample's tables are those of the full run. Each sample writes into a folder of its own, `build/lib/sky130_fd_sc_hd/ss_sample/` and `build/lib/sky130_fd_sc_hd/ff_sample/`, so that it never mixes with a full library.

`make corners` characterises both samples, runs playback, the receiver proof and the strict lint on each, and then runs `signoff run signoff/emrix_corners.toml` in full. It fails unless the last line of signoff is SIGNOFF PASS or SIGNOFF OPEN, and prints the core-seconds of each step. `make test` runs it after the tt signoff. `make corners JOBS=3` limits the ngspice workers to three.

These are the core-seconds of each step of `make corners JOBS=3` from an empty cache, at commit 4436bcd, with three ngspice workers. The whole target took 438 core-seconds and 2 min 42 s.

| Step | Core-seconds |
|---|---|
| ss_sample characterisation, 11 decks | 159.2 |
| ss_sample playback, 40 points | 39.8 |
| ss_sample receiver proof, 112 values | 36.8 |
| ff_sample characterisation, 11 decks | 112.0 |
| ff_sample playback, 48 points | 40.3 |
| ff_sample receiver proof, 112 values | 41.7 |
| signoff of the samples | 6.0 |

`signoff/emrix_corners_full.toml` judges the six cells of the full runs at both corners. It keeps the ss library in, so that every run measures the ss error against the kit, and its verdict stays FAIL until ss meets the kit median. `python3 -m emrix report corners --library sky130_fd_sc_hd` writes `reports/corners_hd.md` after `make full`. It sets the three corners side by side, with the kit median error that signoff gives, the proofs, the steps and characterisation core-seconds and the limits of every pin with the sign of each move from tt. It reads the full runs of the three corners, their proofs, the reports of `signoff run signoff/emrix.toml`, `signoff run signoff/emrix_ss_full.toml` and `signoff run signoff/emrix_corners_full.toml` and the step records of `make full`, and fails when any of them is missing, unreadable, or made from another library.

## Regression bench

The bench shows you which tables and limits moved when a model file, an ngspice option, a deck template or the corner changes. You give it a baseline and a candidate configuration.

```
python3 -m emrix bench configs/tt.toml configs/reltol.toml
```

It characterises both in the one run, writes each library under its own folder and reads the two written libraries back. A deck comes from the cache only when its text, every file it includes and the options are the same, so the tt baseline reads every deck of `make characterize` from the cache. The run writes these files.

| Path | Content |
|---|---|
| `build/bench/bench_NAME.md` | runs, result, drift per table kind, C_Z of each pin compared on the deck grid, points outside the candidate's tables, limits that moved, findings and drift per timing group and pin |
| `build/bench/bench_NAME.csv` | worst and median drift of each timing group or pin and table kind |
| `build/bench/bench_NAME_points.csv` | every compared point with its baseline and candidate value |

NAME is the candidate's run name unless you give `--name`, and `--out reports` puts the report and the small CSV into `reports/`. The drift of a point is the candidate's change in percent of the baseline, with its sign. A time is taken against the baseline or 40 ps, whichever is larger, so that a drift of 5% is the bound of 5% or 2 ps. For each table kind the bench gives the worst, the change of largest size, and the median.

| Table kind | Liberty tables |
|---|---|
| delay | cell_rise, cell_fall |
| slew | rise_transition, fall_transition |
| output_current | each vector, by the voltage it drives into its own load: the 50% crossing after reference_time and the 20 to 80% time |
| receiver_capacitance1, receiver_capacitance2 | the tables of each timing group and the 1-D tables of each input pin |
| capacitance | capacitance, rise_capacitance and fall_capacitance of each pin |

Each max_capacitance and max_transition that moved is listed with its old and new value and the table kinds that set each, read from the record that the writer puts beside the limit. The bench compares in ns and pF, whatever units the libraries state. A three-state output such as ebufn_2 Z writes its load index as the deck load plus its own capacitance C_Z of that run, and C_Z differs between runs (the kit's ebufn_2 C_Z is 2.754 fF at tt and 2.605 fF at ss). The bench therefore compares the tables of such a pin on the deck grid, the written index less that run's C_Z on each side, and reports C_Z's own move as the capacitance drift of that pin, with both values in a table of the report. Deck loads that agree within the written digits of the index and of C_Z are the same point.

When the two sides index a table differently, as the ss grid and the tt grid do, the candidate is looked up bilinearly at each baseline point. The lookup never extrapolates. A baseline point outside the candidate's table is counted, named with its slew and deck load in the report's section "Points outside the candidate's tables", and not compared. A candidate at the baseline's corner fails on such a point, because the bound cannot be judged there. A candidate at another corner counts and names it. A table or a limit on one side only is an error, except the vectors of a timing group that the other side's configuration names in `ccs_left_out`, which the report lists.

A candidate at the baseline's corner must stay within 5% or 2 ps of the baseline at every point of every table, and capacitances within 5%. A candidate beyond that fails the bench, and the report names each timing group or pin and table kind past the bound. A candidate at another corner is not judged against that bound. Its drift is reported with its direction, and the median delay of every timing group must move the way the corner does, slower at ss and faster at ff. A timing group that moves the other way fails the bench. A candidate of the other netlist view, such as `configs/tt_extracted.toml` against `configs/tt.toml`, is judged the same way: its drift is what the layout moves, and since extraction adds junction and wiring capacitance, the median delay of every timing group must move slower from the plain view to the extracted one. A candidate that moves both the corner and the view is refused, since the two moves can pull the delays opposite ways. A candidate that loads another model library at the baseline's corner and view, such as `configs/model_sets/tt_extracted_ngspice.toml` against `configs/tt_extracted.toml`, moves the model set. Its drift is reported with its sign and not judged, since the option bound does not apply to another set of models and no direction is known beforehand. The runs table names each side's model library and section, and the run ends with NOT JUDGED. A candidate that changes the model library together with the corner or the view is refused. A candidate run from a copied kit tree keeps the `model_library` key of its baseline, so it stays an option candidate and is judged against the bound.

| Configuration | Candidate |
|---|---|
| `configs/tt.toml` | the baseline, the six cells at tt |
| `configs/reltol.toml` | reltol 1e-4 |
| `configs/gear.toml` | the gear integration method |
| `configs/maxstep.toml` | every time step halved, the bounds on the step and the step that trtol allows |
| `configs/ss_bench.toml`, `configs/ff.toml` | the ss and ff corners, each on the grid of its own shipped tables |
| `configs/tt_extracted.toml` | the extracted view at tt, which shows what the layout moves |
| `configs/model_sets/CORNER_extracted_ngspice.toml` | the older model set on the extracted view, against `configs/CORNER_extracted.toml` |

The committed reports of the six cells came from `python3 -m emrix bench configs/tt.toml CANDIDATE` at commit eb6f4b1 in a clean clone for the two option candidates and ss, with `--name ss` for the ss candidate, and at commit 760acdd for the extracted view, with `--name extracted`. The baseline's 76 decks, and the decks of the ss and extracted candidates, came from the cache of `make full` at commit 1af51aa, which the clones of these runs shared, since their decks are the same. The maxstep candidate's 76 decks took 1,509 core-seconds of ngspice and the reltol candidate's 1,225.

| Report | Candidate | Result |
|---|---|---|
| `reports/bench_reltol.md` | reltol 1e-4 | within the bound: delay moves at most 0.39%, slew 0.68%, output_current 1.35%, the receiver tables 0.58%, leakage_power 0.02% and internal_power 2.27% |
| `reports/bench_maxstep.md` | every time step halved | within the bound: delay moves at most 0.25%, slew 0.63%, output_current 1.66%, the receiver tables 0.72%, leakage_power 0.00% and internal_power 2.25% |
| `reports/bench_ss.md` | ss | every timing group slower, with a median drift of +45.6% on delay and +38.6% on slew, -3.8% on receiver_capacitance1 and -5.2% on receiver_capacitance2. Every limit moves to the ss index |
| `reports/bench_extracted.md` | the extracted view at tt | every timing group slower, with a median drift of +22.6% on delay and +18.4% on slew, +21.6% and +23.5% on the receiver tables and +53.7% on internal_power |

`configs/ss_bench.toml` runs ss on the grid of `configs/ss.toml` and writes six timing groups without output_current vectors, which `signoff/pending` lists under `release2:bench:ss`.

To compare a model file, copy the kit tree, edit the copy and give the candidate a `[kit]` table with the copy's `root`. To compare deck templates, copy `emrix/decks/`, edit the copy and give the candidate its folder in `templates`.

### CI sample and cache proof

`make bench`, which `make test` runs before the tt signoff, benches clkinv_8 and ebufn_2 on the kit's first, middle and last index points at tt (`configs/bench_sample.toml`). That grid differs from the main run's, so its baseline runs afresh and is counted.

| Step | Candidate or check |
|---|---|
| `emrix bench configs/bench_sample.toml configs/reltol_sample.toml` | reltol 1e-4, judged against the bound |
| `emrix bench configs/bench_sample.toml configs/maxstep_sample.toml` | every time step halved, judged against the bound |
| `emrix bench configs/bench_sample.toml configs/ss_bench_sample.toml` | the ss corner on the first, middle and last points of the kit's ss index, interpolated at the tt points and judged by its direction |
| `emrix bench configs/shipped_sample.toml configs/bench_sample.toml --name templates` | the templates in `emrix/decks/` against the copy that `make bench` keeps in `build/bench/shipped_decks/` |
| `emrix cache-proof configs/bench_sample.toml` | the cache key on a copy of the kit |

The cache proof copies every file that a section of the model library reads, with the netlist, the LEF and the tt header, into a temporary folder with the kit's layout, since the corner files include libs.ref/sky130_fd_pr by relative paths. It characterises the sample from the copy with a cache of its own and counts hits and misses by asking the cache for each deck's key. Run twice with no change, the second run must hit on every deck. After one comment byte changes in a file that only the tt section reads, every deck must miss. After one byte changes in a file that only the ss section reads, every deck must hit. It writes `build/bench/cache_proof.md`.

In the `make test` run of commit 8efebe0 in a clean clone, with four ngspice workers, these five steps took 311 core-seconds: 97 for the reltol step with the baseline it runs first, 56 for the maxstep step and 56 for the ss step, which read the baseline from the cache, 5 for the templates step, whose decks all come from the cache, and 97 for the cache proof. The committed `reports/cache_proof.md` gives the counts of one proof run.

The template fault `template_thresholds` in `signoff/emrix.toml` applies `tests/faults/template_thresholds.patch`, which moves the receiver windows of `arc.sp` to 30% and 70% of the supply, and runs the templates step. The bench must report receiver_capacitance1 and receiver_capacitance2 beyond the bound while delay and slew stay within it. `tests/test_bench.py` applies the same patch to a copy of the templates.

## The sg13g2 library

The second kit is IHP SG13G2 at typ_1p20V_25C. `configs/ihp_typ.toml` characterises six of its cells through the kit file `configs/kits/sg13g2_stdcell.toml`, with the same decks, proofs and limits as the hd library. The cells cover the same kinds as the hd set, since the kit has no mux2i, nor3b or full adder. The cells tie their bulk inside, so sg13g2_inv_8 has four ports and every cell has VDD and VSS as its only supply pins. The library writes them as primary_power and primary_ground pg_pins.

| Cell | Kind | hd cell of the same kind | Outputs | Timing groups |
|---|---|---|---|---|
| sg13g2_inv_8 | inverter, strong drive | clkinv_8 | Y | 1 |
| sg13g2_nor3_2 | three-input NOR | nor3b_4 | Y | 3 |
| sg13g2_a221oi_1 | AND-OR-invert | a221oi_1 | Y | 21 |
| sg13g2_mux2_1 | two-input multiplexer | mux2i_1 | X | 6 |
| sg13g2_xor2_1 | non-unate arcs | fa_2 | X | 4 |
| sg13g2_ebufn_2 | three-state buffer | ebufn_2 | Z | 1 combinational, 2 three_state_enable, 2 three_state_disable |

The kit differs from sky130 in four ways that EMRIX handles as follows.

| Difference | How EMRIX handles it |
|---|---|
| The devices are PSP 103 models compiled to OSDI | Each deck loads `psp103.osdi` and `psp103_nqs.osdi` with `pre_osdi` in a control block before the model library, so that ngspice knows the devices when it reads the netlist. The paths stand without quotes, because ngspice takes quotes as part of the file name there. The cache key includes the bytes of every module a deck loads, as of any model file, so a changed module runs every deck again. |
| The header gives current_unit 1uA, where sky130 gives 1mA | The output_current vectors are written in the header's unit, and the charge check and playback read the unit of the library they are given. |
| The shipped index of a three-state pin, even its internal_power index, already holds the pin's capacitance | The kit reader moves such an index down so that it starts at the pin's min_capacitance, which gives sg13g2_ebufn_2 Z the same bare loads as the other 0.6 pF outputs. EMRIX then writes each Z index as the deck load plus its own C_Z and scales the vectors to the charge of the whole index, as for hd ebufn_2. |
| The operating conditions carry no tree_type | The written library carries none either. |

The kit's first load interval spans a factor of 23 to 187, over which the delay bends too much for bilinear interpolation at slow input slews, so `configs/ihp_typ.toml` splits it and adds the middles of the last slew intervals. sg13g2_ebufn_2 gets more load and slew points, because its enable delay with Z rising bends in load over the whole light range and crosses zero at slow slews. Two groups of sg13g2_a221oi_1 are written without output_current vectors, since one of their vectors needs 41 time points where the limit is 40. They stand on `signoff/pending` by name.

You run the CI sample, sg13g2_inv_8 and sg13g2_ebufn_2 on the grid of the full run, with `make ihp`, which `make test` runs, and which fails when any step fails. `make ihp JOBS=2` runs at most two ngspice processes. The target prints the core-seconds of each step.

| Step | Command |
|---|---|
| characterisation | `python3 -m emrix characterize --config configs/ihp_typ_sample.toml` |
| CCS proofs | `python3 -m emrix playback --config configs/ihp_typ_sample.toml` |
| receiver proof | `python3 -m emrix receivers --config configs/ihp_typ_sample.toml` |
| lint | `python3 -m emrix lint --strict` on the written sample |
| signoff | `signoff run signoff/emrix_ihp.toml`, which names exactly the sample and includes the locked `signoff/emrix_ihp.limits.toml` |

`tests/test_ihp_library.py` reads the sample by default and the library that `EMRIX_IHP_LIBRARY` names otherwise. It compares sg13g2_inv_8 at one grid point with a hand-set deck, plays the vectors of sg13g2_ebufn_2 Z at its smallest index into that index against a direct run at the deck load, and compares the Z tables at the middle of every slew and load interval with ngspice at the index less C_Z, through the same stand-in as `tests/test_standin.py`, which also checks the typ, slow and fast samples at their two points. The stand-in takes the place of signoff's arcs check on Z, which simulates each index as the deck's capacitor and so runs every Z point about 5.5 fF heavier than the table means.

`signoff/emrix_ihp_full.toml` judges the full library with the same locked limits and names its file and cells exactly. For the full library you run the commands that `reports/library_sg13g2_typ.md` lists, which end with `signoff run signoff/emrix_ihp_full.toml` and `python3 -m emrix report library --config configs/ihp_typ.toml`. The report gives the cells, groups, transients and core-seconds of the run, the kit median error that signoff gives, and the proofs' worst figures per arc class. `python3 -m emrix report sample --config configs/ihp_typ.toml` cuts `samples/emrix_sg13g2_inv_8_typ.lib` from the written library.

### Corners of the sg13g2 cells

`configs/ihp_slow.toml` and `configs/ihp_fast.toml` run the six cells at slow_1p08V_125C (section mos_ss) and fast_1p32V_m40C (section mos_ff) on the typ grid. The fast grid has one more slew point for sg13g2_xor2_1 and two more load points for sg13g2_ebufn_2, whose enable delay crosses zero at heavier loads there. `signoff/emrix_ihp_corners_full.toml` judges both full libraries and `signoff/emrix_ihp_corners.toml` both CI samples, sg13g2_inv_8 and sg13g2_ebufn_2. `make ihp-corners` writes, proves and signs off the samples, and prints the core-seconds of each step. The pytest step of `make test` then runs `tests/test_ihp_corners.py`, which checks the Z tables of both samples at every interval as at typ, `tests/test_standin.py` on both samples, and the tests of `tests/test_ihp*.py` on the typ sample. `make test` runs it after `make ihp`.

| Corner | Kit median error | Playback misses | Receiver misses | Lint findings | Groups without vectors |
|---|---|---|---|---|---|
| typ_1p20V_25C | 3.45 % | 0 of 280 points | 0 of 608 values | 0 | 2 |
| slow_1p08V_125C | 3.09 % | 0 of 296 points | 0 of 608 values | 0 | 0 |
| fast_1p32V_m40C | 3.59 % | 0 of 240 points | 0 of 608 values | 0 | 7 |

The figures come from the runs that `reports/library_sg13g2_typ.md`, `reports/library_sg13g2_slow.md` and `reports/library_sg13g2_fast.md` record, where each limit of slow and fast also stands beside typ's. `reports/corners_sg13g2.md`, written by `python3 -m emrix report corners --library sg13g2_stdcell`, sets the three corners side by side. At fast seven groups of sg13g2_nor3_2 and sg13g2_a221oi_1 are written without output_current vectors, because at the two slowest slews and the lightest loads a rising input gives a vector that needs 41 to 48 time points. They stand on `signoff/pending` by name.

From an empty build folder with two ngspice workers, `make ihp` took 137 core-seconds and `make ihp-corners` 314.

## Reports

One command writes every report, `python3 -m emrix report NAME`, and each report is a module of `emrix/reports/`. You run it from the repository root after the runs it reads. It reads the run, proof, signoff and step records under `build/`, the run configurations and `signoff/` from the folder it runs in, and the kit from `$PDK_ROOT`. A report that finds a record missing, unreadable, or made from another library than the run wrote stops with a message that names the file, and writes nothing.

| Report | Command | File | Reads |
|---|---|---|---|
| library | `python3 -m emrix report library --config configs/tt.toml` | `reports/library_hd_tt.md` | the run, both proofs, signoff's report and reference csv, the written library, and for the hd cells the kit's shipped disable tables of ebufn_2 |
| corners | `python3 -m emrix report corners --library sky130_fd_sc_hd` | `reports/corners_hd.md` | the full run of every corner, its proofs and signoff reports, and the step records of `make full` |
| ccs | `python3 -m emrix report ccs` | `reports/ccs_hd_tt.md` | run.json and playback.json |
| receiver | `python3 -m emrix report receiver` | `reports/receiver_hd_tt.md` | run.json and receiver.json |
| survey | `python3 -m emrix report survey` | `reports/survey_hd_tt.md` | run.json and survey.json |
| kit_error | `python3 -m emrix report kit_error` | `reports/kit_error_hd_tt.md` and its two histograms | run.json, signoff's report and reference csv, and the written library |
| extraction | `python3 -m emrix report extraction` | `reports/extraction_hd.md` and a histogram of each corner | the plain and extracted run of each corner that `--corners` names (tt, ss and ff unless you name fewer), signoff's report and reference csv of each, and the written libraries |
| paths | `python3 -m emrix report paths --corner tt` | `reports/paths_hd_tt.md` | the chain records of `python3 -m emrix paths` |
| twins | `python3 -m emrix report twins` | `reports/twins_hdll_tt.md` | the full hdll and hd runs at tt on the plain and the extracted view, or the plain view alone with `--views plain` |
| model_sets | `python3 -m emrix report model_sets` | `reports/model_sets_hd.md` | the extracted run of each corner with the combined and with the older model set, signoff's report and reference csv of each, and the written libraries |
| enable | `python3 -m emrix report enable` | `reports/enable.md` | the written library of every configuration with a three-state cell, and it runs ngspice itself |
| power | `python3 -m emrix report power --config configs/tt.toml` | `reports/power_hd_tt.md` and its histograms | the run, the written library and the kit's shipped Liberty of its corner |
| lint_kit | `python3 -m emrix report lint_kit` | `reports/lint_kit.md` | the kits' shipped hd, hdll and sg13g2 Liberty |
| ci_budget | `python3 -m emrix report ci_budget` | `reports/ci_budget.md` | the step records of `make test`, `reports/ci_estimates.toml` and the tt run |
| convergence | `python3 -m emrix report convergence` | `reports/convergence.md` | the points of the maxstep bench in `build/bench/`, and the step records of `make test` before and after the time-step rule, kept in `reports/convergence_before.jsonl` and `reports/convergence_after.jsonl`, and it runs ngspice itself |
| sample | `python3 -m emrix report sample --config configs/tt.toml` | `samples/emrix_clkinv_8_tt.lib` | the written library |

A file is named by the report's subject, the short name of the cell library (hd, hdll or sg13g2) and the run. The library, ccs, receiver, survey, kit_error and sample reports take `--config`, configs/tt.toml unless you give another, so `python3 -m emrix report library --config configs/ihp_slow.toml` writes `reports/library_sg13g2_slow.md`. The corner report takes `--library` and writes `reports/corners_hd.md`, `reports/corners_hdll.md` or `reports/corners_sg13g2.md`. The library report of a slow or fast corner sets each limit beside the limit of the typical corner's full run, or of the configuration that `--base-config` names. A report finds the signoff configuration that judged a configuration's library in the table of libraries and corners above, and a configuration of your own takes `--signoff NAME`.

The first line of each report names the command that wrote it and the commit it ran at. A report refuses to run on a checkout with changed tracked files, since that commit would not describe the code that wrote it. Changes to the files under `reports/` and `samples/` do not count, since reports write them, so that you can write one report after another. Give `--allow-changes` to run it anyway, and the first line then says how many tracked files were changed. Every report takes `--build` for another build folder and `--output` for another file. `--jobs` caps the ngspice workers of the convergence report and the processes of the kit lint.

## Repository layout

| Folder | Content |
|---|---|
| `emrix/` | the Python package, one module per stage from kit reader to Liberty writer |
| `emrix/decks/` | ngspice deck templates, one for each kind of run |
| `cells/` | one description per cell with its pins and Boolean functions |
| `chains/` | the chains of cells and wires that the timed paths use |
| `sta/` | OpenSTA scripts |
| `configs/` | run configurations with the cells of a corner and their added grid points |
| `configs/kits/` | one kit file for each cell library, with its models, netlist, headers and supply pins |
| `signoff/` | the signoff configuration, its limits and the list of open items |
| `synth/` | the design that is mapped onto each written library and the Yosys script that maps it |
| `emrix/reports/` | one module for each report that `python3 -m emrix report` writes |
| `scripts/` | `ci_step.py`, which times each step of `make test` |
| `tests/` | unit tests, own test inputs in `tests/cases/` and files from elsewhere in `tests/fixtures/` |
| `reports/` | written reports on libraries and runs |
| `doc/` | design documents |
