"""Record trees and Liberty text for the report tests"""

import hashlib
import json
import os
from pathlib import Path

import pandas as pd

from emrix import cli, standin
from emrix.reports.records import LIBRARIES

ROOT = Path(__file__).resolve().parent.parent

# Kit name of the test cell in each cell library, and its name in a run configuration
CELLS = {"sky130_fd_sc_hd": ("sky130_fd_sc_hd__inv", "inv"), "sky130_fd_sc_hdll": ("sky130_fd_sc_hdll__inv", "inv"),
         "sg13g2_stdcell": ("sg13g2_inv", "sg13g2_inv")}

# Header name, VDD and temperature of each corner, and the limits of its library:
# max_capacitance of Y and max_transition of A. The slow corners grow, the fast ones shrink
CORNERS = {"tt": ("tt_025C_1v80", 1.8, 25, 1.38, 1.5), "ss": ("ss_100C_1v60", 1.6, 100, 2.82, 5.0),
           "ff": ("ff_n40C_1v95", 1.95, -40, 0.91, 1.5), "typ": ("typ_1p20V_25C", 1.2, 25, 0.6, 2.5),
           "slow": ("slow_1p08V_125C", 1.08, 125, 0.75, 2.5), "fast": ("fast_1p32V_m40C", 1.32, -40, 0.45, 2.0)}

LIBRARY = """library ("emrix_{library}__{name}") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    default_operating_conditions : "{name}";
    operating_conditions ("{name}") {{
        voltage : {vdd};
        process : 1.0;
        temperature : {temperature};
        tree_type : "balanced_tree";
    }}
    nom_process : 1;
    nom_temperature : {temperature};
    nom_voltage : {vdd};
    slew_derate_from_library : 1;
    lu_table_template ("delay_2x2") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    cell ("{cell}") {{
        area : 1.0;
        pin ("A") {{
            direction : "input";
            max_transition : {transition};
        }}
        pin ("Y") {{
            direction : "output";
            function : "!A";
            max_capacitance : {capacitance};
            max_transition : {transition};
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {{
                    index_1 ("0.01, {transition}");
                    index_2 ("0.001, {capacitance}");
                    values ("0.01, 0.05", "0.02, 0.06");
                }}
            }}
        }}
    }}
}}
"""

# Delay entries of |error| 10, 20, 30, 50 and 60 %, the last against a negative kit delay, slew
# entries of 4 and 8 %, and a power entry that the reports leave out
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
{cell},A-Y,combinational,cell_rise,0 0,110,100
{cell},A-Y,combinational,cell_rise,0 1,160,200
{cell},A-Y,combinational,cell_fall,0 0,130,100
{cell},A-Y,combinational,cell_fall,1 0,150,100
{cell},A-Y,combinational,cell_fall,1 1,-4,-10
{cell},A-Y,combinational,rise_transition,0 0,104,100
{cell},A-Y,combinational,fall_transition,0 0,92,100
{cell},A-Y,combinational,rise_power,0 0,1,100
"""


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_json(path, data):
    return write(path, json.dumps(data))


def change_json(path, change):
    data = json.loads(Path(path).read_text())
    change(data)
    Path(path).write_text(json.dumps(data))


def report(*words):
    """Run python3 -m emrix report on a checkout that may hold changes, as the tests of a tree do."""
    return cli.main(["report", *words, "--allow-changes"])


def step_record(name, command, core_seconds=10.0, status=0):
    return json.dumps({"step": name, "core_seconds": core_seconds, "wall_seconds": 4.0, "status": status,
                       "commit": "abc1234def", "cores": 8, "changed_files": 0, "command": command})


def library_text(library, corner):
    name, vdd, temperature, capacitance, transition = CORNERS[corner]
    return LIBRARY.format(library=library, name=name, vdd=vdd, temperature=temperature, cell=CELLS[library][0],
                          capacitance=capacitance, transition=transition)


def proofs(written):
    """Playback and receiver records of a written library, each with two classes."""
    common = {"library": written, "rows": [], "cells": ["inv"], "simulated_decks": 2, "cached_decks": 0}
    playback = {**common, "core_seconds": 30.5, "summary": {
        "classes": [{"class": "combinational", "edge": "fall", "points": 4, "delay_worst_pct": 1.5,
                     "delay_median_pct": 0.5, "slew_worst_pct": 2.5, "slew_median_pct": 1.0},
                    {"class": "combinational", "edge": "rise", "points": 4, "delay_worst_pct": 3.25,
                     "delay_median_pct": 0.25, "slew_worst_pct": 0.5, "slew_median_pct": 0.125}],
        "points": 8, "failed": [], "vectors": 20, "charge_failed": [],
        "worst_charge": {"cell": "inv", "group": "Y A", "kind": "output_current_rise", "error_pct": -2.61}}}
    receiver = {**common, "core_seconds": 20.0, "summary": {
        "classes": [{"class": "input", "edge": "fall", "points": 8, "worst_pct": 0.75, "median_pct": 0.5},
                    {"class": "input", "edge": "rise", "points": 8, "worst_pct": 3.12, "median_pct": 1.5}],
        "points": 16, "failed": [], "pin_failed": []}}
    return playback, receiver


def library_tree(root, library_name, missed=()):
    """A tree with the run, proof, signoff and step records of one cell library at all its corners.

    Every record agrees with the library it names, and a corner in missed fails
    signoff's kit median.
    """
    root = Path(root)
    library = LIBRARIES[library_name]
    cell, run_cell = CELLS[library_name]
    steps, signoffs, pending = [], {}, ["# open items"]
    write(root / library.limits, "[limits]\nreference_plain_pct = 25\n")
    for corner in library.corners:
        stem = Path(corner.config).stem
        write(root / corner.config, f'corner = "{corner.name}"\ncells = ["{run_cell}"]\n\n[kit]\n'
                                    f'file = "{ROOT / "configs" / "kits" / library_name}.toml"\n')
        folder = Path(library_name) / corner.name
        written = f"build/lib/{folder}/emrix_{library_name}__{corner.name}.lib"
        text = write(root / written, library_text(library_name, corner.name)).read_text()
        write_json(root / "build" / "lib" / folder / "run.json", {
            "commit": "abc1234", "ngspice": "ngspice-45", "corner": corner.name, "library": written,
            "cells": [run_cell], "decks": 1, "transients": 100, "simulated_decks": 1, "cached_decks": 0,
            "core_seconds": 12.4, "wall_seconds": 5.0, "jobs": 3})

        # Write signoff's report
        signoff = signoffs.setdefault(corner.signoff, {"verdict": "OPEN", "figures": {}, "inputs": {}, "checks": {
            "reference": {"status": "pass", "items": []}, "arcs": {"status": "open", "items": []}}})
        status = "fail" if corner.name in missed else "pass"
        if status == "fail":
            signoff["verdict"] = "FAIL"
        signoff["figures"][f"kit_median_error_{corner.name}_plain_pct"] = {"value": 17.5}
        signoff["checks"]["reference"]["items"].append({"name": f"{corner.name}/plain", "status": status,
                                                        "text": "17.5 % (at most 25)"})
        signoff["checks"]["arcs"]["items"] += [
            {"name": f"{cell}/{corner.name}/delay/A-Y/rise", "status": "pass"},
            {"name": f"{library_name}__buf/{corner.name}/delay/A-Y/rise", "status": "fail",
             "text": "the table gives 10 ps", "pending": "tool: a reason. More words"},
            {"name": f"{cell}/{corner.name}/slew/A-Y/rise", "status": "pass"}]
        signoff["inputs"][written] = hashlib.sha256(text.encode()).hexdigest()
        write(root / "build" / "signoff" / corner.signoff / "models" / f"reference.{corner.name}.csv",
              REFERENCE.format(cell=cell))

        # Write the proofs after the run
        playback, receiver = proofs(written)
        write_json(root / "build" / "playback" / folder / "playback.json", playback)
        write_json(root / "build" / "receiver" / folder / "receiver.json", receiver)

        # Record the steps
        for kind, verb in (("characterisation", "characterize"), ("playback", "playback"), ("receivers", "receivers")):
            steps.append(step_record(f"{kind}_{stem}", f"python3 -m emrix {verb} --config {corner.config}"))
        steps.append(step_record(f"lint_{stem}", f"python3 -m emrix lint --strict {written}", 2.0))
        if corner.pending:
            pending.append(f"{corner.pending}  the corner's open item")
    for name, signoff in signoffs.items():
        write_json(root / "build" / "signoff" / name / "report.json", signoff)
        steps.append(step_record(f"signoff_{name}", f"signoff run signoff/{name}.toml", 55.0))
    write(root / "build" / "ci_steps.jsonl", "\n".join(steps) + "\n")
    write(root / "signoff" / "pending", "\n".join(pending) + "\n")
    return root


def change_run(root, library_name, corner, change):
    """Change a corner's run record and keep its proofs a second newer, as after running them again."""
    path = Path(root) / "build" / "lib" / library_name / corner / "run.json"
    change_json(path, change)
    later = path.stat().st_mtime + 1
    for proof in ("playback", "receiver"):
        os.utime(Path(root) / "build" / proof / library_name / corner / f"{proof}.json", (later, later))


def rewrite_library(root, library_name, corner, text):
    """Replace a corner's library and give signoff's report its new digest."""
    library = LIBRARIES[library_name]
    signoff = next(entry.signoff for entry in library.corners if entry.name == corner)
    written = f"build/lib/{library_name}/{corner}/emrix_{library_name}__{corner}.lib"
    write(Path(root) / written, text)
    change_json(Path(root) / "build" / "signoff" / signoff / "report.json",
                lambda data: data["inputs"].update({written: hashlib.sha256(text.encode()).hexdigest()}))


def proof_tree(root, stage, proof, run):
    """The tt run record and one proof record of it, a second newer, under root/build; None leaves a file out.

    Returns the options of python3 -m emrix report that read them and write root/STAGE.md.
    """
    build = Path(root) / "build"
    run_path = build / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json"
    proof_path = build / stage / "sky130_fd_sc_hd" / "tt" / f"{stage}.json"
    for path, data in ((run_path, run), (proof_path, proof)):
        path.unlink(missing_ok=True)
        if data is not None:
            write_json(path, data)
    if run is not None and proof is not None:
        later = run_path.stat().st_mtime + 1
        os.utime(proof_path, (later, later))
    (Path(root) / f"{stage}.md").unlink(missing_ok=True)
    return ["--config", str(ROOT / "configs" / "tt.toml"), "--build", str(build),
            "--output", str(Path(root) / f"{stage}.md")]


# Table, ngspice at the index less C_Z and ngspice at the index itself of the stand-in's
# values of one enable group, in ns. The delay is 3 ps (1.96 %) under ngspice and the slew
# 0.2 ps over; at the index the table lies 30 ps (16.7 %) and 15 ps (20 %) under
STANDIN_VALUES = (("cell_rise", 0.150, 0.153, 0.180), ("rise_transition", 0.060, 0.0598, 0.075))


def standin_frame(values=STANDIN_VALUES):
    """A stand-in frame of one enable group at its grid point, each row built as the stand-in builds it."""
    rows = []
    for table, written, simulated, heavy in values:
        difference, allowed, passed = standin.judge(written, simulated)
        rows.append({"cell": "ebufn_2", "output": "Z", "group": "ebufn_2__TE_B_Z_enable_A1",
                     "timing_type": "three_state_enable", "when": "A", "related_pin": "TE_B", "input_edge": "fall",
                     "table": table, "quantity": "delay" if table.startswith("cell") else "slew",
                     "place": "grid point", "slew_ns": 0.2823, "index_pf": 0.011, "own_pf": 0.003,
                     "deck_load_pf": 0.008, "table_ns": written, "ngspice_ns": simulated, "difference_ns": difference,
                     "difference_pct": standin.percent(difference, simulated), "allowed_ns": allowed,
                     "passed": passed, "index_ngspice_ns": heavy, "index_difference_ns": written - heavy,
                     "index_difference_pct": standin.percent(written - heavy, heavy)})
    return pd.DataFrame(rows)


# A written library with power and the kit's Liberty of the same cells, at hd tt
POWER_CASES = ROOT / "tests" / "cases" / "power"
POWER_CELLS = ["inv_1", "xor2_1", "ebufn_1"]
KIT_HEADER = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
WRITTEN = "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"


def power_tree(root, written=None, kit=None, run=None):
    """A configuration at hd tt whose kit root holds only the kit's Liberty, with the run record and the written
    library under root/build; None takes the case's text, and run changes the run record.

    Returns the options of python3 -m emrix report power that read them and write root/power_hd_tt.md.
    """
    root = Path(root)
    kit_root = root / "kit"
    write(kit_root / KIT_HEADER, kit if kit is not None else (POWER_CASES / "kit.lib").read_text())
    config = write(root / "power.toml", f'corner = "tt"\ncells = {json.dumps(POWER_CELLS)}\n\n[kit]\n'
                                        f'file = "{ROOT / "configs" / "kits" / "sky130_fd_sc_hd.toml"}"\n'
                                        f'root = "{kit_root}"\n')
    folder = root / "build" / "lib" / "sky130_fd_sc_hd" / "tt"
    library = write(folder / WRITTEN, written if written is not None else (POWER_CASES / "written.lib").read_text())
    record = {"commit": "abc1234", "ngspice": "ngspice-45", "corner": "tt", "library": str(library),
              "cells": POWER_CELLS, "decks": 21, "transients": 900, "simulated_decks": 21, "cached_decks": 0,
              "core_seconds": 812.4, "wall_seconds": 130.0, "jobs": 2}
    if run is not None:
        run(record)
    write_json(folder / "run.json", record)
    (root / "power_hd_tt.md").unlink(missing_ok=True)
    return ["--config", str(config), "--build", str(root / "build"), "--output", str(root / "power_hd_tt.md")]
