"""sg13g2 report script"""

import hashlib
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(__file__).resolve().parent / "cases" / "ccs" / "good.lib"
SPEC = importlib.util.spec_from_file_location("report_sg13g2", ROOT / "scripts" / "report_sg13g2.py")
report_sg13g2 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report_sg13g2)

MEDIAN_PCT = 2.5267


def case_files(folder):
    """A run, both proofs and a signoff report around the small CCS case library."""
    library = folder / "case.lib"
    shutil.copy(LIBRARY, library)
    digest = hashlib.sha256(library.read_bytes()).hexdigest()
    proof = {"library": str(library), "cells": ["case_inv"], "core_seconds": 1.5, "simulated_decks": 2,
             "cached_decks": 0, "rows": []}
    files = {
        "run": {"commit": "abc1234", "ngspice": "ngspice-45", "library": str(library), "cells": ["case_inv"],
                "decks": 1, "transients": 8, "simulated_decks": 1, "cached_decks": 0, "core_seconds": 3.0,
                "wall_seconds": 3.1, "jobs": 1},
        "playback": {**proof, "summary": {
            "classes": [{"class": "combinational", "edge": "rise", "points": 4, "delay_worst_pct": 1.25,
                         "delay_median_pct": 0.5, "slew_worst_pct": 2.75, "slew_median_pct": 1.0}],
            "worst_charge": {"cell": "case_inv", "group": "Y A", "kind": "output_current_rise",
                             "error_pct": -0.75},
            "failed": [], "charge_failed": []}},
        "receiver": {**proof, "summary": {
            "classes": [{"class": "input", "edge": "fall", "points": 8, "worst_pct": 3.5, "median_pct": 1.5}],
            "failed": [], "pin_failed": []}},
        "signoff": {"verdict": "PASS", "name": "emrix_ihp", "figures": {}, "inputs": {str(library): digest},
                    "checks": {"reference": {"status": "pass", "items": [{"name": "median", "status": "pass"}],
                                             "figures": {report_sg13g2.Corner("typ").figure: {"value": MEDIAN_PCT}}},
                               "arcs": {"status": "pass", "items": [{"name": "a", "status": "pass"}]}}},
    }
    paths = {}
    for name in ("run", "playback", "receiver", "signoff"):
        paths[name] = folder / f"{name}.json"
        paths[name].write_text(json.dumps(files[name]))
    return paths


def arguments(paths, output):
    return ["--run", str(paths["run"]), "--playback", str(paths["playback"]), "--receiver", str(paths["receiver"]),
            "--signoff", str(paths["signoff"]), "--output", str(output)]


def test_report_of_the_case(tmp_path):
    print("report_sg13g2: the case gives its median, worst proof figures, cells and lint count")
    paths = case_files(tmp_path)
    output = tmp_path / "report.md"
    assert report_sg13g2.main(arguments(paths, output)) == 0
    text = output.read_text()
    assert f"kit median error of {MEDIAN_PCT:.2f} %" in text
    assert "| combinational | rise | 4 | 1.25 % | 0.50 % | 2.75 % | 1.00 % |" in text
    assert "| input | fall | 8 | 3.50 % | 1.50 % |" in text
    assert "| case_inv | Y | 1 combinational |  |" in text
    assert "current_unit of 1mA" in text
    assert "-0.75 %" in text and "gives 0 findings" in text


@pytest.mark.parametrize("name", ["run", "playback", "receiver", "signoff"])
def test_missing_input_fails(tmp_path, capsys, name):
    print(f"report_sg13g2: a missing {name} file fails")
    paths = case_files(tmp_path)
    paths[name].unlink()
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 1
    assert "not found" in capsys.readouterr().err


def test_signoff_of_another_library_fails(tmp_path, capsys):
    print("report_sg13g2: a signoff report whose library digest differs fails")
    paths = case_files(tmp_path)
    data = json.loads(paths["signoff"].read_text())
    data["inputs"] = {key: "0" * 64 for key in data["inputs"]}
    paths["signoff"].write_text(json.dumps(data))
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 1
    assert "did not judge the library" in capsys.readouterr().err


def test_signoff_without_median_fails(tmp_path, capsys):
    print("report_sg13g2: a signoff report without the kit median error fails")
    paths = case_files(tmp_path)
    data = json.loads(paths["signoff"].read_text())
    data["checks"]["reference"]["figures"] = {}
    paths["signoff"].write_text(json.dumps(data))
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 1
    assert report_sg13g2.Corner("typ").figure in capsys.readouterr().err


def test_garbled_proof_figure_fails(tmp_path, capsys):
    print("report_sg13g2: a worst playback figure that is no number fails")
    paths = case_files(tmp_path)
    data = json.loads(paths["playback"].read_text())
    data["summary"]["classes"][0]["delay_worst_pct"] = "large"
    paths["playback"].write_text(json.dumps(data))
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 1
    assert "not a number" in capsys.readouterr().err


def test_failed_arc_without_a_row_fails(tmp_path, capsys):
    print("report_sg13g2: an arc that signoff failed with no pending row fails; one with a row is listed")
    paths = case_files(tmp_path)
    data = json.loads(paths["signoff"].read_text())
    data["checks"]["arcs"]["items"].append({"name": "case_inv/typ/delay/A-Y/rise", "status": "fail",
                                            "text": "the table gives 10 ps"})
    paths["signoff"].write_text(json.dumps(data))
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 1
    assert "no row in signoff/pending" in capsys.readouterr().err

    data["checks"]["arcs"]["items"][-1]["pending"] = "tool: a reason. More words"
    paths["signoff"].write_text(json.dumps(data))
    assert report_sg13g2.main(arguments(paths, tmp_path / "report.md")) == 0
    assert "| case_inv/typ/delay/A-Y/rise | the table gives 10 ps | tool: a reason |" in (tmp_path / "report.md").read_text()


def test_limit_moves_in_both_orders():
    print("limit_rows: a limit above, below and equal to typ gets +, - and 0, in either order of the keys")
    key_up, key_down, key_same = ("c", "Y", "max_capacitance"), ("c", "A", "max_transition"), ("d", "Z", "max_capacitance")
    base = {key_up: 0.3, key_down: 2.5, key_same: 0.6}
    corner = {key_same: 0.6, key_down: 1.5, key_up: 0.35}
    rows = report_sg13g2.limit_rows(corner, base)
    moves = {(row[0], row[1], row[2]): row[5] for row in rows}
    assert moves == {key_up: "+", key_down: "-", key_same: "0"}
    assert [row[:3] for row in rows] == sorted(row[:3] for row in rows)


def test_limit_without_base_fails():
    print("limit_rows: a pin that the typ library lacks raises")
    with pytest.raises(report_sg13g2.ReportError, match="no value at typ"):
        report_sg13g2.limit_rows({("c", "Y", "max_capacitance"): 0.3}, {})


def test_unknown_corner_fails(capsys):
    print("report_sg13g2: corner nokit is refused")
    assert report_sg13g2.main(["--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err
