# EMRIX

EMRIX characterises sky130 standard cells in ngspice. It simulates each cell from the kit's own transistor netlist and device models and writes Liberty with NLDM tables, and with CCS tables as the project grows. EMRIX is built to derive max_capacitance for every output pin and max_transition for every pin, each as the lowest largest index over every table kind that uses the pin, so that delay calculation within those limits never runs past the end of a table. It is also built to lint any Liberty for limits that exceed its table ranges. A later release adds a regression bench that shows which tables and limits moved after a change of device model, ngspice option or corner. Whatever of this is not built yet is listed in `signoff/pending`.

You would use EMRIX as a PDK maintainer, or as a library or timing engineer who builds on the kit.

## Getting started

You need these tools on the machine.

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every simulation (the 44.2 that apt offers does not serve) |
| sky130A kit | in `$PDK_ROOT` | device models, cell netlists, the shipped Liberty headers |
| Python | 3.11 with numpy, joblib, liberty-parser and pytest | EMRIX itself and its tests |
| signoff | on `PATH` | the project's sign-off checks |

Run these two commands from the root of the repository.

```
make characterize
make test
```

The first command installs EMRIX and its Python packages into the `python3` on your `PATH` with `python3 -m pip install -e ".[test]"`, since EMRIX is not on PyPI. It then characterises the tt library with `python3 -m emrix characterize --corner tt`. A full run of the three cells is 25 decks and about 3,000 transients, which take 6 to 9 core-minutes of ngspice, or one to two minutes on 8 cores. It writes these files.

| Path | Content |
|---|---|
| `build/lib/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib` | the tt library, with units, thresholds and operating conditions from the header of the kit's tt_025C_1v80 Liberty and every table from EMRIX's own ngspice runs |
| `build/lib/tt/run.json` | the run's cells, decks, transients, simulated and cached decks, core-seconds and wall time |
| `build/cache/` | ngspice results keyed by deck text, every included model file and the options |

When you run the command again and no deck, model file or option has changed, every deck is read from the cache.

The second command characterises first, which reads every deck from the cache when nothing has changed. It then runs the unit tests and the second simulations in `tests/` with `python3 -m pytest -q`, and runs `signoff run signoff/emrix.toml` in full. It passes only when the last line of signoff is SIGNOFF PASS or SIGNOFF OPEN. It prints the open items in `signoff/pending` and fails when that file is missing or when `build/` holds more than 1 GB. A library is signed off only when the last line of signoff is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## The tt library

The tt library holds these cells now.

| Cell | Configured in |
|---|---|
| sky130_fd_sc_hd__clkinv_8 | `configs/tt.toml`, `cells/clkinv_8.toml` |
| sky130_fd_sc_hd__nor3b_4 | `configs/tt.toml`, `cells/nor3b_4.toml` |
| sky130_fd_sc_hd__a221oi_1 | `configs/tt.toml`, `cells/a221oi_1.toml` |

The library is planned to hold six cells. The other three, sky130_fd_sc_hd__mux2i_1, __fa_2 and __ebufn_2, are open items in `signoff/pending`.

## Repository layout

| Folder | Content |
|---|---|
| `emrix/` | the Python package, one module per stage from kit reader to Liberty writer |
| `emrix/decks/` | ngspice deck templates, one for each kind of run |
| `cells/` | one description per cell with its pins and Boolean functions |
| `configs/` | run configurations with the cells of a corner and their added grid points |
| `signoff/` | the signoff configuration, its limits and the list of open items |
| `tests/` | unit tests, own test inputs in `tests/cases/` and files from elsewhere in `tests/fixtures/` |
| `reports/` | written reports on libraries and runs |
| `doc/` | design documents |
