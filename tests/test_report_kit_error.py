"""Kit error report"""

import hashlib
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kit_error"
REPORT_SCRIPT = ROOT / "scripts" / "report_kit_error.py"
GROUPS = CASES / "groups.lib"
REFERENCE = CASES / "reference.csv"

# classes of the case rows, in file order
CLASSES = ["combinational rise", "combinational fall", "combinational rise", "combinational fall",
           "combinational rise", "non-unate", "non-unate", "combinational rise", "three-state", "three-state"]

# median |error| of the ten case rows: 10 10 10 20 20 25 25 25 30 30
MEDIAN_PCT = 22.5


def load_report():
    spec = importlib.util.spec_from_file_location("report_kit_error", REPORT_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load_report()


def write_inputs(tmp_path, reference_text=None, median=MEDIAN_PCT, digest=None):
    """run.json, signoff's report.json and the reference csv of the case library."""
    library = tmp_path / "case.lib"
    library.write_text(GROUPS.read_text())
    digest = digest or hashlib.sha256(library.read_bytes()).hexdigest()
    (tmp_path / "run.json").write_text(json.dumps(
        {"commit": "0123abc", "library": str(library), "cells": ["case_inv", "case_mux", "case_ebuf"]}))
    (tmp_path / "report.json").write_text(json.dumps(
        {"verdict": "OPEN", "figures": {report.FIGURE: {"value": median}}, "inputs": {str(library): digest}}))
    if reference_text is not None:
        (tmp_path / "reference.csv").write_text(reference_text)
    return ["--run", str(tmp_path / "run.json"), "--signoff", str(tmp_path / "report.json"),
            "--reference", str(tmp_path / "reference.csv"), "--output", str(tmp_path / "kit_error_tt.md")]


def classified(text=None, tmp_path=None):
    path = REFERENCE
    if text is not None:
        path = tmp_path / "reference.csv"
        path.write_text(text)
    frame, _ = report.read_reference(path)
    return report.classify(frame, report.read_timing_groups(GROUPS), path)


def test_arc_classes_of_the_case():
    print("\nreport_kit_error: each case row takes the class of its timing group", flush=True)
    frame = classified()
    assert list(frame["class"]) == CLASSES


def test_both_senses_make_a_related_pin_non_unate_in_either_order(tmp_path):
    library = GROUPS.read_text()
    negative = 'timing () { related_pin : "S"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "!A0&A1"; }'
    positive = 'timing () { related_pin : "S"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "A0&!A1"; }'
    assert negative in library and positive in library
    swapped = library.replace(negative, "SWAP").replace(positive, negative).replace("SWAP", positive)
    (tmp_path / "swapped.lib").write_text(swapped)
    for path in (GROUPS, tmp_path / "swapped.lib"):
        classes = report.arc_classes(report.read_timing_groups(path))
        assert classes[("case_mux", "Y", "S", "!A0&A1", "combinational")]["rise"] == "non-unate"
        assert classes[("case_mux", "Y", "A0", "!A1&!S", "combinational")]["rise"] == "combinational rise"


def test_medians_and_worst_against_a_hand_calculation():
    rows = {(row["class"], row["kind"]): row for row in report.summary(classified())}

    # combinational rise delays are +10 %, +20 % and -30 %
    rise = rows[("combinational rise", "delay")]
    assert rise["entries"] == 3
    assert rise["median_pct"] == pytest.approx(10.0)
    assert rise["median_abs_pct"] == pytest.approx(20.0)
    assert rise["worst_pct"] == pytest.approx(-30.0)
    assert rise["worst"] == "case_ebuf A-Z@!TE_B cell_rise at index 2 1"
    assert rows[("three-state", "slew")]["worst_pct"] == pytest.approx(-25.0)
    assert rows[("non-unate", "slew")]["entries"] == 0


def test_worst_is_the_largest_error_in_both_orders(tmp_path):
    lines = REFERENCE.read_text().splitlines()
    header, body = lines[0], lines[1:]
    for order in (body, body[::-1]):
        frame = classified("\n".join([header] + order) + "\n", tmp_path)
        rows = {(row["class"], row["kind"]): row for row in report.summary(frame)}
        assert rows[("combinational rise", "delay")]["worst_pct"] == pytest.approx(-30.0)
        assert rows[("non-unate", "delay")]["worst_pct"] in (pytest.approx(-25.0), pytest.approx(25.0))

    # a larger positive error wins over the negative one
    raised = REFERENCE.read_text().replace("case_mux,A0-Y@!A1&!S,combinational,cell_rise,1 0,12,10",
                                           "case_mux,A0-Y@!A1&!S,combinational,cell_rise,1 0,14,10")
    frame = classified(raised, tmp_path)
    rows = {(row["class"], row["kind"]): row for row in report.summary(frame)}
    assert rows[("combinational rise", "delay")]["worst_pct"] == pytest.approx(40.0)


def test_report_of_the_case(tmp_path):
    print("\nreport_kit_error: the case gives the report and two histograms", flush=True)
    assert report.main(write_inputs(tmp_path, REFERENCE.read_text())) == 0
    text = (tmp_path / "kit_error_tt.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/report_kit_error.py.")
    for line in ("| Commit of the characterisation | `0123abc` |",
                 "| The same median recomputed from the csv | 22.500 % |",
                 "| combinational rise | delay | 3 | +10.0 % | 20.0 % | -30.0 % | "
                 "case_ebuf A-Z@!TE_B cell_rise at index 2 1 |",
                 "| non-unate | slew | 0 | none | none | none | none |",
                 "![Delay error per arc class](kit_error_tt_delay.png)"):
        assert line in text
    for kind in ("delay", "slew"):
        picture = tmp_path / f"kit_error_tt_{kind}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_csv_fails(tmp_path, capsys):
    with pytest.raises(report.ReportError, match="not found"):
        report.read_reference(tmp_path / "reference.csv")
    assert report.main(write_inputs(tmp_path)) == 1
    assert "reference.csv not found" in capsys.readouterr().err
    assert not (tmp_path / "kit_error_tt.md").exists()


@pytest.mark.parametrize("column", ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
def test_csv_lacking_a_column_fails(tmp_path, capsys, column):
    lines = REFERENCE.read_text().splitlines()
    position = lines[0].split(",").index(column)
    text = "\n".join(",".join(field for number, field in enumerate(line.split(",")) if number != position)
                     for line in lines) + "\n"
    assert report.main(write_inputs(tmp_path, text)) == 1
    assert f"missing columns {column}" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (",11,10", ",eleven,10", "unreadable own_ps"),
    (",11,10", ",11,0", "kit_ps is not positive"),
    ("case_mux,S-Y@A0&!A1", "case_mux,S-Y@A0&A1", "has no timing group"),
    ("TE_B-Z@A,three_state_enable,cell_rise", "TE_B-Z@A,combinational,cell_rise", "has no timing group"),
    ("case_inv,A-Y,combinational,cell_fall", "case_inv,AY,combinational,cell_fall", "is not RELATED-OUTPUT"),
])
def test_garbled_csv_fails(tmp_path, capsys, old, new, message):
    text = REFERENCE.read_text()
    assert text.count(old) == 1
    assert report.main(write_inputs(tmp_path, text.replace(old, new))) == 1
    assert message in capsys.readouterr().err


def test_median_that_differs_from_signoff_fails(tmp_path, capsys):
    assert report.main(write_inputs(tmp_path, REFERENCE.read_text(), median=MEDIAN_PCT + 0.1)) == 1
    assert f"gives {MEDIAN_PCT + 0.1:.4f} %" in capsys.readouterr().err


def test_signoff_report_of_another_library_fails(tmp_path, capsys):
    assert report.main(write_inputs(tmp_path, REFERENCE.read_text(), digest="0" * 64)) == 1
    assert "did not judge the present" in capsys.readouterr().err
