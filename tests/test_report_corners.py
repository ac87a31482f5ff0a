"""Corner report tests"""

import hashlib
import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("report_corners", ROOT / "scripts" / "report_corners.py")
report_corners = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report_corners)

# corner: header name, VDD, temperature, max_capacitance of Y, max_transition of A
CORNERS = {
    "tt": ("tt_025C_1v80", 1.8, 25, 1.38, 1.5),
    "ss": ("ss_100C_1v60", 1.6, 100, 2.82, 5.0),
    "ff": ("ff_n40C_1v95", 1.95, -40, 1.77, 1.5),
}

LIBRARY = """library ("emrix_case__{name}") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    operating_conditions ("{name}") {{
        voltage : {vdd};
        process : 1.0;
        temperature : {temp};
        tree_type : "balanced_tree";
    }}
    voltage_map("VPWR", {vdd});
    voltage_map("VGND", 0);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : {temp};
    nom_voltage : {vdd};
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    cell ("sky130_fd_sc_hd__clkinv_8") {{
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

# Five delay entries of |error| 10, 20, 30, 50 and 60 %, the last of a negative kit delay, two slew
# entries of 4 and 8 %, one other table
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_rise,0 0,110,100
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_rise,0 1,160,200
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,0 0,130,100
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,1 0,150,100
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,cell_fall,1 1,-4,-10
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,rise_transition,0 0,104,100
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,fall_transition,0 0,92,100
sky130_fd_sc_hd__clkinv_8,A-Y,combinational,rise_power,0 0,1,100
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def project(root):
    """A repository root with the records of three corners, each consistent with its library."""
    write(root / "signoff" / "emrix.limits.toml", '[limits]\nreference_plain_pct = 25\n')
    reports = {}
    for corner, (name, vdd, temp, capacitance, transition) in CORNERS.items():
        library = f"build/lib/sky130_fd_sc_hd/{corner}/emrix_case__{name}.lib"
        text = LIBRARY.format(name=name, vdd=vdd, temp=temp, capacitance=capacitance, transition=transition)
        write(root / library, text)
        write(root / "build" / "lib" / "sky130_fd_sc_hd" / corner / "run.json", json.dumps({
            "commit": "abc1234", "corner": corner, "library": library, "cells": ["clkinv_8"], "decks": 1,
            "transients": 100, "simulated_decks": 1, "cached_decks": 0, "core_seconds": 12.4,
            "wall_seconds": 5.0, "jobs": 3}))
        signoff = SIGNOFF_NAMES[corner]
        report = reports.setdefault(signoff, {"verdict": "OPEN", "figures": {}, "inputs": {},
                                              "checks": {"reference": {"items": []}}})
        report["figures"][f"kit_median_error_{corner}_plain_pct"] = {"value": 17.5}
        report["checks"]["reference"]["items"].append({"name": f"{corner}/plain", "status": "pass"})
        report["inputs"][library] = hashlib.sha256(text.encode()).hexdigest()
        write(root / "build" / "signoff" / signoff / "models" / f"reference.{corner}.csv", REFERENCE)
        write(root / "build" / "playback" / "sky130_fd_sc_hd" / corner / "playback.json", json.dumps({"library": library, "summary": {
            "classes": [{"delay_worst_pct": 1.5, "slew_worst_pct": 2.5}, {"delay_worst_pct": 3.25,
                                                                         "slew_worst_pct": 0.5}],
            "points": 8, "failed": [], "vectors": 20, "worst_charge": {}, "charge_failed": []}}))
        write(root / "build" / "receiver" / "sky130_fd_sc_hd" / corner / "receiver.json", json.dumps({"library": library, "summary": {
            "classes": [{"worst_pct": 0.75}], "points": 16, "failed": [], "pin_failed": []}}))
    for signoff, report in reports.items():
        write(root / "build" / "signoff" / signoff / "report.json", json.dumps(report))
    return root


SIGNOFF_NAMES = report_corners.SIGNOFF


def run(root):
    return report_corners.main(["--root", str(root), "--output", "reports/corners.md"])


def test_report_from_three_corners(tmp_path):
    root = project(tmp_path)
    print("three consistent corners: the report is written")
    assert run(root) == 0
    text = (root / "reports" / "corners.md").read_text()

    # the header of each written library, read back
    assert "| ss | ss_100C_1v60 | 1.6 V | 100 C |" in text
    assert "| ff | ff_n40C_1v95 | 1.95 V | -40 C |" in text

    # by hand: delay |errors| 10, 20, 30, 50 and |-4 + 10| / 10 = 60 give 30.0, slews 4 and 8 give 6.0;
    # the power row is not counted
    assert "| tt | 7 | 17.5 % | 30.0 % | 6.0 % | 25 % | pass |" in text
    assert "misses the bound" not in text

    # limits side by side in the corners' order
    assert "| sky130_fd_sc_hd__clkinv_8 | Y | max_capacitance (pF) | 1.38 | 2.82 | 1.77 |" in text
    assert "| sky130_fd_sc_hd__clkinv_8 | A | max_transition (ns) | 1.5 | 5 | 1.5 |" in text

    # the worst class of each proof, taken in both orders of the rows
    assert "| tt | 8, 0 missed | 3.25 % | 2.50 % | 20, 0 off | 16, 0 missed | 0.75 % |" in text
    assert "| ff | 1 | 1 | 0 | 100 | 12 | 5 | 3 |" in text


def test_cached_run_is_named(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "lib" / "sky130_fd_sc_hd" / "ss" / "run.json"
    data = json.loads(path.read_text())
    data["cached_decks"] = 1
    path.write_text(json.dumps(data))
    print("a run that took decks from the cache: the report says its core-seconds are partial")
    assert run(root) == 0
    assert "The runs of ss took decks from the cache" in (root / "reports" / "corners.md").read_text()


def rewrite_library(root, corner, text):
    """Replace a corner's library and give signoff's report its new digest."""
    library = f"build/lib/sky130_fd_sc_hd/{corner}/emrix_case__{CORNERS[corner][0]}.lib"
    write(root / library, text)
    change_json(root / "build" / "signoff" / SIGNOFF_NAMES[corner] / "report.json",
                lambda data: data["inputs"].update({library: hashlib.sha256(text.encode()).hexdigest()}))

    # keep the proofs newer than the library
    later = (root / library).stat().st_mtime + 1
    for proof in ("playback", "receiver"):
        os.utime(root / "build" / proof / "sky130_fd_sc_hd" / corner / f"{proof}.json", (later, later))


def change_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_missed_median_is_named(tmp_path):
    root = project(tmp_path)
    change_json(root / "build" / "signoff" / SIGNOFF_NAMES["ss"] / "report.json",
                lambda data: data["checks"]["reference"]["items"][0].update(status="fail"))
    print("a corner whose median misses: the report names it")
    assert run(root) == 0
    text = (root / "reports" / "corners.md").read_text()
    assert "| ss | 7 | 17.5 % | 30.0 % | 6.0 % | 25 % | fail |" in text
    assert "The median of ss misses the bound" in text


# name: (change to the project, words the error must hold)
BROKEN = {
    "missing_run": (lambda root: os.remove(root / "build/lib/sky130_fd_sc_hd/ff/run.json"), "build/lib/sky130_fd_sc_hd/ff/run.json not found"),
    "garbled_run": (lambda root: write(root / "build/lib/sky130_fd_sc_hd/ss/run.json", '{"commit": '), "not JSON"),
    "run_without_core_seconds": (lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/tt/run.json",
                                                          lambda data: data.pop("core_seconds")),
                                 "missing core_seconds"),
    "text_core_seconds": (lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/tt/run.json",
                                                   lambda data: data.update(core_seconds="12 s")), "not a number"),
    "run_of_other_corner": (lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/ss/run.json",
                                                     lambda data: data.update(corner="ff")), "not ss"),
    "missing_library": (lambda root: os.remove(root / "build/lib/sky130_fd_sc_hd/ss/emrix_case__ss_100C_1v60.lib"), "not found"),
    "changed_library": (lambda root: write(root / "build/lib/sky130_fd_sc_hd/ff/emrix_case__ff_n40C_1v95.lib",
                                           (root / "build/lib/sky130_fd_sc_hd/ff/emrix_case__ff_n40C_1v95.lib").read_text()
                                           + "\n"), "did not judge the present"),
    "missing_signoff": (lambda root: os.remove(root / "build/signoff/emrix_corners_full/report.json"),
                        "report.json not found"),
    "missing_median": (lambda root: change_json(root / "build/signoff/emrix/report.json",
                                                lambda data: data["figures"].clear()),
                       "figure kit_median_error_tt_plain_pct missing"),
    "text_median": (lambda root: change_json(root / "build/signoff/emrix/report.json",
                                             lambda data: data["figures"].update(
                                                 kit_median_error_tt_plain_pct={"value": "17.5"})),
                    "not a number"),
    "no_reference_item": (lambda root: change_json(root / "build/signoff/emrix/report.json",
                                                   lambda data: data["checks"]["reference"]["items"].clear()),
                          "0 reference items tt/plain"),
    "missing_reference": (lambda root: os.remove(root / "build/signoff/emrix_corners_full/models/reference.ff.csv"),
                          "reference.ff.csv not found"),
    "reference_without_column": (lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv",
                                                    REFERENCE.replace(",kit_ps\n", ",kit\n", 1)),
                                 "missing columns kit_ps"),
    "garbled_reference_value": (lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv",
                                                   REFERENCE.replace("160,200", "16o,200")),
                                "reference.tt.csv:3: unreadable"),
    "zero_kit_value": (lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv",
                                          REFERENCE.replace("160,200", "160,0")), "gives no relative error"),
    "missing_playback": (lambda root: os.remove(root / "build/playback/sky130_fd_sc_hd/ss/playback.json"), "playback.json not found"),
    "playback_of_sample": (lambda root: change_json(root / "build/playback/sky130_fd_sc_hd/ss/playback.json",
                                                    lambda data: data.update(library="build/lib/sky130_fd_sc_hd/ss_sample/x.lib")),
                           "checked build/lib/sky130_fd_sc_hd/ss_sample/x.lib"),
    "older_receiver": (lambda root: os.utime(root / "build/receiver/sky130_fd_sc_hd/tt/receiver.json", (0, 0)),
                       "receiver.json is older than"),
    "receiver_without_summary": (lambda root: change_json(root / "build/receiver/sky130_fd_sc_hd/ff/receiver.json",
                                                          lambda data: data.pop("summary")), "missing summary"),
    "garbled_limit": (lambda root: rewrite_library(root, "tt", LIBRARY.format(
        name="tt_025C_1v80", vdd=1.8, temp=25, capacitance='"big"', transition=1.5)), "Y max_capacitance"),
    "garbled_header": (lambda root: rewrite_library(root, "ff", LIBRARY.format(
        name="ff_n40C_1v95", vdd=1.95, temp=-40, capacitance=1.77, transition=1.5).replace(
        "    nom_voltage : 1.95;\n", "")), "header lacks nom_voltage"),
    "unparsed_library": (lambda root: rewrite_library(root, "ss", LIBRARY.format(
        name="ss_100C_1v60", vdd=1.6, temp=100, capacitance=2.82, transition=5.0)[:-4]), "does not parse"),
    "missing_limits_file": (lambda root: os.remove(root / "signoff/emrix.limits.toml"), "emrix.limits.toml not found"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, capsys, case):
    change, words = BROKEN[case]
    root = project(tmp_path)
    change(root)
    status = run(root)
    error = capsys.readouterr().err
    print(f"{case}: report_corners exits {status}: {error.strip()}")
    assert status == 1
    assert words in error
    assert not (root / "reports" / "corners.md").exists()
