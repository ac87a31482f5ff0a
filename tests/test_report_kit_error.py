"""Kit error report"""

import hashlib
from pathlib import Path

import pytest

from emrix.reports import ReportError
from emrix.reports.kit_error import arc_classes, classify, summary, timing_groups
from emrix.reports.records import read_library, read_reference
from report_cases import ROOT, report, write, write_json

CASES = Path(__file__).resolve().parent / "cases" / "kit_error"
GROUPS = CASES / "groups.lib"
REFERENCE = CASES / "reference.csv"
FIGURE = "kit_median_error_tt_plain_pct"

# classes of the case rows, in file order
CLASSES = ["combinational rise", "combinational fall", "combinational rise", "combinational fall",
           "combinational rise", "non-unate", "non-unate", "combinational rise", "three-state", "three-state"]

# median |error| of the ten case rows: 10 10 10 20 20 25 25 25 30 30
MEDIAN_PCT = 22.5


def write_inputs(tmp_path, reference_text=None, median=MEDIAN_PCT, digest=None):
    """run.json, signoff's report.json and the reference csv of the case library, in a build tree of tt."""
    library = write(tmp_path / "case.lib", GROUPS.read_text())
    build = tmp_path / "build"
    write_json(build / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json",
               {"commit": "0123abc", "library": str(library), "cells": ["case_inv", "case_mux", "case_ebuf"]})
    write_json(build / "signoff" / "emrix" / "report.json", {
        "verdict": "OPEN", "figures": {FIGURE: {"value": median}}, "checks": {"reference": {}},
        "inputs": {str(library): digest or hashlib.sha256(library.read_bytes()).hexdigest()}})
    if reference_text is not None:
        write(build / "signoff" / "emrix" / "models" / "reference.tt.csv", reference_text)
    return ["--config", str(ROOT / "configs" / "tt.toml"), "--build", str(build),
            "--output", str(tmp_path / "kit_error_tt.md")]


def groups_of(path):
    return timing_groups(read_library(path), path)


def classified(text=None, tmp_path=None):
    path = REFERENCE
    if text is not None:
        path = write(tmp_path / "reference.csv", text)
    frame, _ = read_reference(path)
    return classify(frame, groups_of(GROUPS), path)


def test_arc_classes_of_the_case():
    print("\nreport kit_error: each case row takes the class of its timing group", flush=True)
    assert list(classified()["class"]) == CLASSES


def test_both_senses_make_a_related_pin_non_unate_in_either_order(tmp_path):
    print("\nreport kit_error: a related pin with groups of both senses is non-unate in either order", flush=True)
    library = GROUPS.read_text()
    negative = 'timing () { related_pin : "S"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "!A0&A1"; }'
    positive = 'timing () { related_pin : "S"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "A0&!A1"; }'
    assert negative in library and positive in library
    swapped = library.replace(negative, "SWAP").replace(positive, negative).replace("SWAP", positive)
    for path in (GROUPS, write(tmp_path / "swapped.lib", swapped)):
        classes = arc_classes(groups_of(path))
        assert classes[("case_mux", "Y", "S", "!A0&A1", "combinational")]["rise"] == "non-unate"
        assert classes[("case_mux", "Y", "A0", "!A1&!S", "combinational")]["rise"] == "combinational rise"


def test_medians_and_worst_against_a_hand_calculation():
    print("\nreport kit_error: medians and the worst entry of each class against a hand calculation", flush=True)
    rows = {(row["class"], row["kind"]): row for row in summary(classified())}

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
    print("\nreport kit_error: the worst entry is found in either order of the rows", flush=True)
    lines = REFERENCE.read_text().splitlines()
    header, body = lines[0], lines[1:]
    for order in (body, body[::-1]):
        rows = {(row["class"], row["kind"]): row for row in summary(classified("\n".join([header] + order) + "\n",
                                                                               tmp_path))}
        assert rows[("combinational rise", "delay")]["worst_pct"] == pytest.approx(-30.0)
        assert rows[("non-unate", "delay")]["worst_pct"] in (pytest.approx(-25.0), pytest.approx(25.0))

    # a larger positive error wins over the negative one
    raised = REFERENCE.read_text().replace("case_mux,A0-Y@!A1&!S,combinational,cell_rise,1 0,12,10",
                                           "case_mux,A0-Y@!A1&!S,combinational,cell_rise,1 0,14,10")
    rows = {(row["class"], row["kind"]): row for row in summary(classified(raised, tmp_path))}
    assert rows[("combinational rise", "delay")]["worst_pct"] == pytest.approx(40.0)


def test_negative_kit_entry_is_taken_by_its_magnitude(tmp_path):
    # (-8 - -10) / |-10| is +20 %: the written delay is later than the kit's
    print("\nreport kit_error: a negative kit delay gives its error against its magnitude, as signoff takes it",
          flush=True)
    text = REFERENCE.read_text().replace("case_inv,A-Y,combinational,cell_fall,0 0,8,10",
                                         "case_inv,A-Y,combinational,cell_fall,0 0,-8,-10")
    frame = classified(text, tmp_path)
    assert frame["error_pct"].iloc[1] == pytest.approx(20.0)


def test_report_of_the_case(tmp_path):
    print("\nreport kit_error: the case gives the report and two histograms", flush=True)
    assert report("kit_error", *write_inputs(tmp_path, REFERENCE.read_text())) == 0
    text = (tmp_path / "kit_error_tt.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report kit_error --config ")
    for line in ("| Commit of the characterisation | `0123abc` |",
                 "| The same median recomputed from the csv | 22.500 % |",
                 "| combinational rise | delay | 3 | +10.0 % | 20.0 % | -30.0 % | "
                 "case_ebuf A-Z@!TE_B cell_rise at index 2 1 |",
                 "| non-unate | slew | 0 | none | none | none | none |",
                 "![Delay error per arc class](kit_error_tt_delay.png)"):
        print(f"  has: {line}", flush=True)
        assert line in text
    for kind in ("delay", "slew"):
        picture = tmp_path / f"kit_error_tt_{kind}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_csv_fails(tmp_path, capsys):
    print("\nreport kit_error: without the reference csv the report fails", flush=True)
    with pytest.raises(ReportError, match="not found"):
        read_reference(tmp_path / "reference.csv")
    assert report("kit_error", *write_inputs(tmp_path)) == 1
    assert "reference.tt.csv not found" in capsys.readouterr().err
    assert not (tmp_path / "kit_error_tt.md").exists()


@pytest.mark.parametrize("column", ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
def test_csv_lacking_a_column_fails(tmp_path, capsys, column):
    print(f"\nreport kit_error: a csv without {column} fails", flush=True)
    lines = REFERENCE.read_text().splitlines()
    position = lines[0].split(",").index(column)
    text = "\n".join(",".join(field for number, field in enumerate(line.split(",")) if number != position)
                     for line in lines) + "\n"
    assert report("kit_error", *write_inputs(tmp_path, text)) == 1
    assert f"missing columns {column}" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (",11,10", ",eleven,10", "unreadable own_ps"),
    (",11,10", ",11,0", "gives no relative error"),
    ("case_mux,S-Y@A0&!A1", "case_mux,S-Y@A0&A1", "has no timing group"),
    ("TE_B-Z@A,three_state_enable,cell_rise", "TE_B-Z@A,combinational,cell_rise", "has no timing group"),
    ("case_inv,A-Y,combinational,cell_fall", "case_inv,AY,combinational,cell_fall", "is not RELATED-OUTPUT"),
])
def test_garbled_csv_fails(tmp_path, capsys, old, new, message):
    print(f"\nreport kit_error: {new!r} in place of {old!r} fails", flush=True)
    text = REFERENCE.read_text()
    assert text.count(old) == 1
    assert report("kit_error", *write_inputs(tmp_path, text.replace(old, new))) == 1
    assert message in capsys.readouterr().err


def test_median_that_differs_from_signoff_fails(tmp_path, capsys):
    print("\nreport kit_error: a median 0.1 % away from signoff's fails", flush=True)
    assert report("kit_error", *write_inputs(tmp_path, REFERENCE.read_text(), median=MEDIAN_PCT + 0.1)) == 1
    assert f"gives {MEDIAN_PCT + 0.1:.4f} %" in capsys.readouterr().err


def test_signoff_report_of_another_library_fails(tmp_path, capsys):
    print("\nreport kit_error: a signoff report of another library fails", flush=True)
    assert report("kit_error", *write_inputs(tmp_path, REFERENCE.read_text(), digest="0" * 64)) == 1
    assert "did not judge the present" in capsys.readouterr().err
