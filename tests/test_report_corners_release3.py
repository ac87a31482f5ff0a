"""Release 3 corner report tests"""

import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("report_corners_release3",
                                              ROOT / "scripts" / "report_corners_release3.py")
release3 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(release3)

# max_capacitance of Y and max_transition of A at each corner; the slow corners grow, the fast ones shrink
LIMITS = {"tt": (1.38, 1.5), "ss": (2.82, 5.0), "ff": (0.91, 1.5),
          "typ": (0.6, 2.5), "slow": (0.75, 2.5), "fast": (0.45, 2.0)}

LIBRARY = """library ("emrix_{library}__{corner}") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "{corner}_case";
    operating_conditions ("{corner}_case") {{
        voltage : 1.5;
        process : 1.0;
        temperature : 25;
    }}
    cell ("{library}__inv") {{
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
        }}
    }}
}}
"""

# Delay entries of |error| 10, 20, 30, 50 and 60 %, the last against a negative kit delay, slew
# entries of 4 and 8 %, and a power entry that the report leaves out
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
inv,A-Y,combinational,cell_rise,0 0,110,100
inv,A-Y,combinational,cell_rise,0 1,160,200
inv,A-Y,combinational,cell_fall,0 0,130,100
inv,A-Y,combinational,cell_fall,1 0,150,100
inv,A-Y,combinational,cell_fall,1 1,-4,-10
inv,A-Y,combinational,rise_transition,0 0,104,100
inv,A-Y,combinational,fall_transition,0 0,92,100
inv,A-Y,combinational,rise_power,0 0,1,100
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def step_record(name, command, core_seconds=10.0, status=0):
    return json.dumps({"step": name, "core_seconds": core_seconds, "wall_seconds": 4.0, "status": status,
                       "commit": "abc1234def", "changed_files": 0, "command": command})


def project(root, missed=("ss",)):
    """A repository root with the records of both libraries at all their corners."""
    steps, signoffs = [], {}
    pending = ["# open items"]
    for library in release3.LIBRARIES:
        write(root / library.limits, '[limits]\nreference_plain_pct = 25\n')
        for corner in library.corners:
            capacitance, transition = LIMITS[corner.name]
            written = f"build/lib/{library.name}/{corner.name}/emrix_{library.name}__{corner.name}.lib"
            text = LIBRARY.format(library=library.name, corner=corner.name, capacitance=capacitance,
                                  transition=transition)
            write(root / written, text)
            folder = root / "build" / "lib" / library.name / corner.name
            write(folder / "run.json", json.dumps({
                "commit": "abc1234", "corner": corner.name, "library": written, "cells": ["inv"], "decks": 1,
                "transients": 100, "simulated_decks": 1, "cached_decks": 0, "core_seconds": 12.4,
                "wall_seconds": 5.0, "jobs": 3}))

            # signoff's report of the configuration that judges the corner
            report = signoffs.setdefault(corner.signoff, {"verdict": "OPEN", "figures": {}, "inputs": {},
                                                          "checks": {"reference": {"items": []},
                                                                     "arcs": {"items": []}}})
            status = "fail" if corner.name in missed else "pass"
            if status == "fail":
                report["verdict"] = "FAIL"
            report["figures"][f"kit_median_error_{corner.name}_plain_pct"] = {"value": 17.5}
            report["checks"]["reference"]["items"].append({"name": f"{corner.name}/plain", "status": status})
            report["checks"]["arcs"]["items"] += [
                {"name": f"{library.name}__inv/{corner.name}/delay/A-Y/rise", "status": "pass"},
                {"name": f"{library.name}__buf/{corner.name}/delay/A-Y/rise", "status": "fail"},
                {"name": f"{library.name}__inv/{corner.name}/slew/A-Y/rise", "status": "pass"}]
            report["inputs"][written] = hashlib.sha256(text.encode()).hexdigest()
            write(root / "build" / "signoff" / corner.signoff / "models" / f"reference.{corner.name}.csv",
                  REFERENCE)

            # proof records
            write(root / "build" / "playback" / library.name / corner.name / "playback.json", json.dumps({
                "library": written, "core_seconds": 30.5, "summary": {
                    "classes": [{"delay_worst_pct": 1.5, "slew_worst_pct": 2.5},
                                {"delay_worst_pct": 3.25, "slew_worst_pct": 0.5}],
                    "points": 8, "failed": [], "vectors": 20, "worst_charge": {"error_pct": -2.61},
                    "charge_failed": []}}))
            write(root / "build" / "receiver" / library.name / corner.name / "receiver.json", json.dumps({
                "library": written, "core_seconds": 20.0, "summary": {
                    "classes": [{"worst_pct": 0.75}, {"worst_pct": 3.12}], "points": 16, "failed": [],
                    "pin_failed": []}}))

            # step records of the runs
            stem = Path(corner.config).stem
            for kind in ("characterisation", "playback", "receivers"):
                steps.append(step_record(f"{kind}_{stem}", f"python3 -m emrix {kind} --config {corner.config}"))
            steps.append(step_record(f"lint_{stem}", f"python3 -m emrix lint --strict {written}", 2.0))
            if corner.pending:
                pending.append(f"{corner.pending}  the corner's open item")
    for name, report in signoffs.items():
        write(root / "build" / "signoff" / name / "report.json", json.dumps(report))
        steps.append(step_record(f"signoff_{name}", f"signoff run signoff/{name}.toml", 55.0))
    write(root / "build" / "ci_steps.jsonl", "\n".join(steps) + "\n")
    write(root / "signoff" / "pending", "\n".join(pending) + "\n")
    return root


def run(root):
    return release3.main(["--root", str(root)])


def text_of(root):
    return (root / "reports" / "corners_release3.md").read_text()


def test_report_from_records(tmp_path):
    print("report_corners_release3: records of two libraries at three corners each")
    root = project(tmp_path)
    assert run(root) == 0
    text = text_of(root)
    assert "## hdll twins" in text and "## sg13g2 cells" in text
    assert "`signoff/emrix_hdll_ss_full.toml`" in text
    assert "| 17.50 % |" in text
    assert "| 2 of 3, misses in sky130_fd_sc_hdll__buf |" in text


def test_delay_median_by_hand(tmp_path):
    # Delay errors |110-100|/100, |160-200|/200, |130-100|/100, |150-100|/100 and |-4+10|/10 are
    # 10, 20, 30, 50 and 60 %, so the median is 30 %; the slew errors 4 and 8 % give 6 %
    print("report_corners_release3: median of the delay and slew entries against a hand calculation")
    root = project(tmp_path)
    assert run(root) == 0
    row = next(line for line in text_of(root).splitlines() if line.startswith("| tt | tt_case"))
    print(f"  {row}")
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[5] == "30.0 %"
    assert cells[6] == "6.0 %"


def test_proof_worst_figures(tmp_path):
    print("report_corners_release3: the worst of two classes is taken in either order")
    root = project(tmp_path)
    assert run(root) == 0
    row = next(line for line in text_of(root).splitlines() if line.startswith("| slow | 8, 0 missed"))
    print(f"  {row}")
    assert "| 3.25 % | 2.50 % |" in row
    assert "| -2.61 % |" in row
    assert "| 3.12 % |" in row


def test_missed_corner_is_left_out(tmp_path):
    print("report_corners_release3: a corner that misses the kit median is marked left out with its row")
    root = project(tmp_path, missed=("ss", "fast"))
    assert run(root) == 0
    text = text_of(root)
    ss = next(line for line in text.splitlines() if line.startswith("| ss | ss_case"))
    assert "left out, listed as `next:hdll:corner:ss`" in ss
    fast = next(line for line in text.splitlines() if line.startswith("| fast | fast_case"))
    assert "left out, listed as `next:kit:ihp-sg13g2:fast`" in fast
    ff = next(line for line in text.splitlines() if line.startswith("| ff | ff_case"))
    assert "meets the kit median" in ff
    assert "`next:hdll:corner:ff` still stands" in text


def test_move_sign_both_orders():
    print("move_sign: a larger and a smaller limit in both orders, and an equal one")
    assert release3.move_sign(1.38, 2.82) == "+"
    assert release3.move_sign(2.82, 1.38) == "-"
    assert release3.move_sign(1.5, 1.5) == "0"


def test_limit_moves_in_the_report(tmp_path):
    print("report_corners_release3: limit rows carry the sign of the move from tt and typ")
    root = project(tmp_path)
    assert run(root) == 0
    lines = text_of(root).splitlines()
    hdll = next(line for line in lines if line.startswith("| sky130_fd_sc_hdll__inv | Y | max_capacitance"))
    print(f"  {hdll}")
    assert "| 1.38 | 2.82 (+) | 0.91 (-) |" in hdll
    sg13g2 = next(line for line in lines if line.startswith("| sg13g2_stdcell__inv | A | max_transition"))
    print(f"  {sg13g2}")
    assert "| 2.5 | 2.5 (0) | 2 (-) |" in sg13g2


@pytest.mark.parametrize("missing", [
    "build/receiver/sg13g2_stdcell/fast/receiver.json",
    "build/signoff/emrix_hdll_ss_full/report.json",
    "build/signoff/emrix_ihp_corners_full/models/reference.slow.csv",
    "build/lib/sky130_fd_sc_hdll/ff/run.json",
    "build/ci_steps.jsonl",
    "signoff/emrix_ihp.limits.toml",
])
def test_missing_file_fails(tmp_path, capsys, missing):
    print(f"report_corners_release3: without {missing} the script fails")
    root = project(tmp_path)
    (root / missing).unlink()
    assert run(root) == 1
    assert Path(missing).name in capsys.readouterr().err
    assert not (root / "reports" / "corners_release3.md").exists()


def test_missing_step_fails(tmp_path, capsys):
    print("report_corners_release3: a step records file without the signoff step of a corner fails")
    root = project(tmp_path)
    path = root / "build" / "ci_steps.jsonl"
    kept = [line for line in path.read_text().splitlines() if '"signoff_emrix_ihp_full"' not in line]
    path.write_text("\n".join(kept) + "\n")
    assert run(root) == 1
    assert "signoff_emrix_ihp_full" in capsys.readouterr().err


@pytest.mark.parametrize("garbled, text", [
    ("build/playback/sky130_fd_sc_hdll/tt/playback.json", '{"library": '),
    ("build/ci_steps.jsonl", "step characterisation_hdll_tt took 10 s\n"),
    ("build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell__typ.lib", "library (x) { cell ( \n"),
    ("build/signoff/emrix_hdll_full/models/reference.tt.csv", "cell,arc,table,own_ps,kit_ps\ninv,A-Y,cell_rise,x,1\n"),
])
def test_garbled_input_fails(tmp_path, capsys, garbled, text):
    print(f"report_corners_release3: a garbled {garbled} fails")
    root = project(tmp_path)
    write(root / garbled, text)
    assert run(root) == 1
    assert capsys.readouterr().err.startswith("report_corners_release3: error:")


def test_signoff_of_another_library_fails(tmp_path, capsys):
    print("report_corners_release3: a library rewritten after signoff fails")
    root = project(tmp_path)
    path = root / "build" / "lib" / "sg13g2_stdcell" / "slow" / "emrix_sg13g2_stdcell__slow.lib"
    path.write_text(path.read_text().replace("area : 1.0;", "area : 2.0;"))
    assert run(root) == 1
    assert "did not judge the present" in capsys.readouterr().err
