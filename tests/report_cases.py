"""Record trees and Liberty text for the report tests"""

import hashlib
import json
import os
from pathlib import Path

import pandas as pd

from emrix import cli, standin
from emrix.reports.records import LIBRARIES, MODEL_SET_RUNS, MODEL_SETS, VIEW_RUNS, kit_median_name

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


# Timing groups without tables of an inverter and a three-state buffer, written alike in both views
VIEW_LIBRARY = """library ("emrix_views") {
    cell ("sky130_fd_sc_hd__inv") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational"; }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () { related_pin : "A"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "!TE_B"; }
            timing () { related_pin : "TE_B"; timing_sense : "negative_unate"; timing_type : "three_state_enable"; when : "A"; }
        }
    }
}
"""

# Entries of the plain and the extracted view at every corner. Plain errors are +10, -20, +4, +30,
# +60, -10 and +10 %, extracted ones +21, -10, -6, +43, +50, -1 and +37.5 %. The inverter's cell_fall
# at 1 1 is plain alone and at 0 1 extracted alone; the other five pairs move by +10, +12.5,
# -9.6, +10, +10 and +25 %
VIEW_REFERENCES = {"plain": """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 0,110,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 1,160,200
sky130_fd_sc_hd__inv,A-Y,combinational,rise_transition,0 0,104,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,0 0,130,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,1 1,-4,-10
sky130_fd_sc_hd__ebufn,A-Z@!TE_B,combinational,cell_rise,0 0,90,100
sky130_fd_sc_hd__ebufn,TE_B-Z@A,three_state_enable,cell_rise,0 0,44,40
sky130_fd_sc_hd__inv,A-Y,combinational,rise_power,0 0,1,100
""", "extracted": """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 0,121,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 1,180,200
sky130_fd_sc_hd__inv,A-Y,combinational,rise_transition,0 0,94,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,0 0,143,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,0 1,150,100
sky130_fd_sc_hd__ebufn,A-Z@!TE_B,combinational,cell_rise,0 0,99,100
sky130_fd_sc_hd__ebufn,TE_B-Z@A,three_state_enable,cell_rise,0 0,55,40
"""}

# Median |error| of all delay and slew entries of each view: 4 10 10 [10] 20 30 60 and 1 6 10 [21] 37.5 43 50
VIEW_MEDIANS = {"plain": 10.0, "extracted": 21.0}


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


def view_tree(root, corners=("tt", "ss", "ff"), references=None, libraries=None):
    """A tree with the configurations, run, signoff and reference records of both views of the hd cells.

    references and libraries map a view to its csv and Liberty text, VIEW_REFERENCES
    and VIEW_LIBRARY unless given, and signoff's figure of each view is VIEW_MEDIANS.
    Every record agrees with the library it names.
    """
    root = Path(root)
    references = {**VIEW_REFERENCES, **(references or {})}
    libraries = {"plain": VIEW_LIBRARY, "extracted": VIEW_LIBRARY, **(libraries or {})}
    kit = ROOT / "configs" / "kits" / "sky130_fd_sc_hd.toml"
    runs = [run for run in VIEW_RUNS["sky130_fd_sc_hd"] if run.corner in corners]
    signoffs = {}
    for run in runs:
        name = Path(run.config).stem
        if run.view == "plain":
            write(root / run.config, f'corner = "{run.corner}"\ncells = ["inv", "ebufn_2"]\n\n[kit]\nfile = "{kit}"\n')
        else:
            base = next(other for other in runs if other.corner == run.corner and other.view == "plain")
            write(root / run.config, f'base = "{Path(base.config).name}"\nname = "{name}"\nview = "extracted"\n')

        # Write the library and its run record
        written = f"build/lib/sky130_fd_sc_hd/{name}/emrix_sky130_fd_sc_hd__{CORNERS[run.corner][0]}.lib"
        text = write(root / written, libraries[run.view]).read_text()
        write_json(root / "build" / "lib" / "sky130_fd_sc_hd" / name / "run.json", {
            "commit": "abc1234", "ngspice": "ngspice-45", "corner": run.corner, "view": run.view,
            "library": written, "cells": ["inv", "ebufn_2"], "decks": 4, "transients": 120, "simulated_decks": 4,
            "cached_decks": 0, "core_seconds": 20.4, "wall_seconds": 6.0, "jobs": 3})

        # Write signoff's report and its reference csv
        signoff = signoffs.setdefault(run.signoff, {"verdict": "OPEN", "figures": {}, "inputs": {}, "checks": {
            "reference": {"status": "pass", "items": []}}})
        signoff["figures"][kit_median_name(run.corner, run.view)] = VIEW_MEDIANS[run.view]
        signoff["checks"]["reference"]["items"].append({"name": f"{run.corner}/{run.view}", "status": "pass"})
        signoff["inputs"][written] = hashlib.sha256(text.encode()).hexdigest()
        write(root / "build" / "signoff" / run.signoff / "models" / f"reference.{run.corner}.csv",
              references[run.view])
    for name, signoff in signoffs.items():
        write_json(root / "build" / "signoff" / name / "report.json", signoff)
    return root


# A written library of an inverter and a three-state buffer with tables, whose three-state
# load index is the deck load plus the buffer's own capacitance {own} in pF
MODEL_SET_LIBRARY = """library ("emrix_model_sets") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    slew_derate_from_library : 1;
    lu_table_template ("slew_load") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    cell ("sky130_fd_sc_hd__inv") {{
        pin ("A") {{
            direction : "input";
            capacitance : 0.002;
            /* set by nldm */
            max_transition : 1;
        }}
        pin ("Y") {{
            direction : "output";
            function : "(!A)";
            /* set by nldm */
            max_capacitance : 0.1;
            /* set by nldm */
            max_transition : 1;
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
{inverter}
            }}
        }}
    }}
    cell ("sky130_fd_sc_hd__ebufn") {{
        pin ("A") {{
            direction : "input";
            capacitance : 0.002;
            /* set by nldm */
            max_transition : 1;
        }}
        pin ("TE_B") {{
            direction : "input";
            capacitance : 0.003;
            /* set by nldm */
            max_transition : 1;
        }}
        pin ("Z") {{
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : {own};
            /* set by nldm */
            max_capacitance : 0.1;
            /* set by nldm */
            max_transition : 1;
            timing () {{
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
{buffer}
            }}
            timing () {{
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                when : "A";
{enable}
            }}
        }}
    }}
}}
"""

# Slew and deck load index of every table of the model-set libraries, in ns and pF
MODEL_SET_INDEX = ((0.01, 1.0), (0.001, 0.1))

# Tables of each side in ns. From the combined set to the older one, the inverter's cell_rise
# drifts +10, -5, +10 and 0 %, its cell_fall -10 % at every point, its rise_transition -10, 0, 0
# and +12 %, its fall_transition not at all, the buffer's cell_rise -8 % and the enable's
# cell_rise +10 % at every point
MODEL_SET_TABLES = {
    "combined": {"inverter": {"cell_rise": [[0.100, 0.200], [0.300, 0.400]],
                              "cell_fall": [[0.100, 0.200], [0.300, 0.400]],
                              "rise_transition": [[0.050, 0.100], [0.150, 0.200]],
                              "fall_transition": [[0.050, 0.100], [0.150, 0.200]]},
                 "buffer": {"cell_rise": [[0.100, 0.100], [0.100, 0.100]]},
                 "enable": {"cell_rise": [[0.040, 0.060], [0.080, 0.100]]}},
    "older": {"inverter": {"cell_rise": [[0.110, 0.190], [0.330, 0.400]],
                           "cell_fall": [[0.090, 0.180], [0.270, 0.360]],
                           "rise_transition": [[0.045, 0.100], [0.150, 0.224]],
                           "fall_transition": [[0.050, 0.100], [0.150, 0.200]]},
              "buffer": {"cell_rise": [[0.092, 0.092], [0.092, 0.092]]},
              "enable": {"cell_rise": [[0.044, 0.066], [0.088, 0.110]]}},
}

# Own capacitance of the buffer's output in each set, the kit's C_Z of ebufn_2 at tt and at ss
MODEL_SET_OWN = {"combined": 0.002754, "older": 0.002605}

# Entries of each set at every corner. Combined errors are +10, -10, -6, +4, -5 and +5 %: |error|
# 4 5 [5 6] 10 10, median 5.5. Older ones are +20, -15, -12, +10, +3 and +20 %: |error| 3 10
# [12 15] 20 20, median 13.5
MODEL_SET_REFERENCES = {"combined": """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 0,110,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 1,180,200
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,0 0,94,100
sky130_fd_sc_hd__inv,A-Y,combinational,rise_transition,0 0,104,100
sky130_fd_sc_hd__ebufn,A-Z@!TE_B,combinational,cell_rise,0 0,95,100
sky130_fd_sc_hd__ebufn,TE_B-Z@A,three_state_enable,cell_rise,0 0,42,40
""", "older": """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 0,120,100
sky130_fd_sc_hd__inv,A-Y,combinational,cell_rise,0 1,170,200
sky130_fd_sc_hd__inv,A-Y,combinational,cell_fall,0 0,88,100
sky130_fd_sc_hd__inv,A-Y,combinational,rise_transition,0 0,110,100
sky130_fd_sc_hd__ebufn,A-Z@!TE_B,combinational,cell_rise,0 0,103,100
sky130_fd_sc_hd__ebufn,TE_B-Z@A,three_state_enable,cell_rise,0 0,48,40
sky130_fd_sc_hd__inv,A-Y,combinational,rise_power,0 0,1,100
"""}

# signoff's kit median of each set, as the entries above give it
MODEL_SET_MEDIANS = {"combined": 5.5, "older": 13.5}


def liberty_tables(tables, own=0.0):
    """Table groups of one timing group on MODEL_SET_INDEX, the load index raised by own."""
    slews, loads = MODEL_SET_INDEX
    index = ", ".join(f"{load + own:.12g}" for load in loads)
    groups = []
    for name, values in tables.items():
        rows = ", ".join('"' + ", ".join(f"{value:.12g}" for value in row) + '"' for row in values)
        groups.append(f'                {name} ("slew_load") {{\n'
                      f'                    index_1("{slews[0]:g}, {slews[1]:g}");\n'
                      f'                    index_2("{index}");\n'
                      f"                    values({rows});\n                }}")
    return "\n".join(groups)


def model_set_library(side, tables=None, own=None):
    """The written library of one model set, with MODEL_SET_TABLES and MODEL_SET_OWN unless given."""
    tables = tables or MODEL_SET_TABLES[side]
    own = MODEL_SET_OWN[side] if own is None else own
    return MODEL_SET_LIBRARY.format(own=f"{own:.12g}", inverter=liberty_tables(tables["inverter"]),
                                    buffer=liberty_tables(tables["buffer"], own),
                                    enable=liberty_tables(tables["enable"], own))


def model_set_tree(root, corners=("tt", "ss", "ff"), references=None, libraries=None, medians=None):
    """A tree with the configurations, runs, signoff reports and reference csvs of both model sets.

    references, libraries and medians map a side to its csv, its Liberty text and
    signoff's figure, MODEL_SET_REFERENCES, model_set_library and MODEL_SET_MEDIANS
    unless given. Every record agrees with the library it names.
    """
    root = Path(root)
    references = {**MODEL_SET_REFERENCES, **(references or {})}
    libraries = {**{side: model_set_library(side) for side in MODEL_SET_TABLES}, **(libraries or {})}
    medians = {**MODEL_SET_MEDIANS, **(medians or {})}
    kit = ROOT / "configs" / "kits" / "sky130_fd_sc_hd.toml"
    write(root / "signoff" / "emrix.limits.toml", "[limits]\nreference_plain_pct = 25\nreference_extracted_pct = 10\n")
    signoffs = {}
    for run in MODEL_SET_RUNS["sky130_fd_sc_hd"]:
        if run.corner not in corners:
            continue
        name = Path(run.config).stem
        write(root / "configs" / f"{run.corner}.toml",
              f'corner = "{run.corner}"\ncells = ["inv", "ebufn_2"]\n\n[kit]\nfile = "{kit}"\n')
        if run.models == "combined":
            write(root / run.config, f'base = "{run.corner}.toml"\nname = "{name}"\nview = "extracted"\n')
        else:
            write(root / run.config, f'base = "../{run.corner}.toml"\nname = "{name}"\nview = "extracted"\n\n'
                                     f'[kit]\nmodel_library = "{MODEL_SETS["older"]}"\n')

        # Write the library and its run record
        written = f"build/lib/sky130_fd_sc_hd/{name}/emrix_sky130_fd_sc_hd__{CORNERS[run.corner][0]}.lib"
        text = write(root / written, libraries[run.models]).read_text()
        write_json(root / "build" / "lib" / "sky130_fd_sc_hd" / name / "run.json", {
            "commit": "abc1234", "ngspice": "ngspice-45", "corner": run.corner, "view": "extracted",
            "library": written, "cells": ["inv", "ebufn_2"], "decks": 4, "transients": 120, "simulated_decks": 4,
            "cached_decks": 0, "core_seconds": 20.4 if run.models == "combined" else 31.6, "wall_seconds": 6.0,
            "jobs": 2})

        # Write signoff's report and its reference csv
        signoff = signoffs.setdefault(run.signoff, {"verdict": "FAIL", "figures": {}, "inputs": {}, "checks": {
            "reference": {"status": "fail", "items": []}}})
        signoff["figures"][kit_median_name(run.corner, "extracted")] = {"value": medians[run.models]}
        signoff["checks"]["reference"]["items"].append({
            "name": f"{run.corner}/extracted", "status": "pass" if medians[run.models] <= 10 else "fail"})
        signoff["inputs"][written] = hashlib.sha256(text.encode()).hexdigest()
        write(root / "build" / "signoff" / run.signoff / "models" / f"reference.{run.corner}.csv",
              references[run.models])
    for name, signoff in signoffs.items():
        write_json(root / "build" / "signoff" / name / "report.json", signoff)
    return root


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
