"""Table cell survey"""

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from emrix import model, survey
from emrix.cells import load_cell
from emrix.characterize import load_config
from emrix.reader import Cell, Library, Pin, Table, TimingGroup
from emrix.survey import SurveyError
from report_cases import proof_tree, report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "survey"
SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")

# Written index of the case groups in ns and pF, and the middles of its intervals
SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.002, 0.01, 0.05]
SLEW_MIDDLES = [0.2, 0.5]
LOAD_MIDDLES = [0.006, 0.03]

# Written values on that index, the four corners of each table and of each cell all different
DELAY = [[0.02, 0.05, 0.21], [0.04, 0.08, 0.27], [0.09, 0.15, 0.40]]
RECEIVER = [[0.0020, 0.0024, 0.0032], [0.0022, 0.0027, 0.0036], [0.0025, 0.0031, 0.0042]]

# At the middle of a cell in both axes, bilinear interpolation is the mean of the cell's four corners
DELAY_MIDDLES = {(0.2, 0.006): 0.0475, (0.2, 0.03): 0.1525, (0.5, 0.006): 0.09, (0.5, 0.03): 0.225}
RECEIVER_MIDDLES = {(0.2, 0.006): 0.002325, (0.2, 0.03): 0.002975, (0.5, 0.006): 0.002625, (0.5, 0.03): 0.0034}

# Scale of each table of the case arc, so that no two tables of a group are alike
SCALES = {"cell_fall": 1.0, "fall_transition": 0.5, "receiver_capacitance1_rise": 1.0,
          "receiver_capacitance2_rise": 2.0}

# float bound of a hand calculation
EXACT = 1e-12


def case_arc(timing_type="combinational"):
    """An arc whose rising input gives a falling output, as kinds and group_rows read it."""
    return SimpleNamespace(cell="case", label="case__A_Y", edges=("rise",), timing_type=timing_type,
                           output_edge=lambda edge: "fall")


def case_group(kinds=tuple(SCALES), slews=SLEWS, loads=LOADS):
    """A written group with a table of each kind on one index, each kind's values scaled by SCALES."""
    tables = {}
    for kind in kinds:
        base = RECEIVER if kind.startswith("receiver_capacitance") else DELAY
        tables[kind] = Table(kind, SLEW_LOAD, (np.array(slews), np.array(loads)),
                             np.array(base) * SCALES.get(kind, 1.0))
    return TimingGroup("A", "combinational", "negative_unate", "", {}, tables)


def hand_value(kind, slew, load):
    middles = RECEIVER_MIDDLES if kind.startswith("receiver_capacitance") else DELAY_MIDDLES
    return middles[(slew, load)] * SCALES[kind]


# Middles of an index

def test_middles_of_a_good_index():
    print("\nmiddles: the middle of each interval of 0.1, 0.3 and 0.7 ns", flush=True)
    found = survey.middles(SLEWS)
    print(f"  {[float(value) for value in found]} ns", flush=True)
    assert found == pytest.approx(SLEW_MIDDLES, rel=EXACT)
    assert survey.middles(LOADS) == pytest.approx(LOAD_MIDDLES, rel=EXACT)


@pytest.mark.parametrize("index", [[0.1], [], [0.3, 0.1], [0.1, 0.3, 0.2], [0.1, 0.1, 0.3]],
                         ids=["one point", "empty", "falling", "falls at the end", "repeated"])
def test_middles_of_a_bad_index(index):
    print(f"\nmiddles: the index {index} fails", flush=True)
    with pytest.raises(SurveyError, match="does not rise through two points or more"):
        survey.middles(index)


# Comparison rule

@pytest.mark.parametrize("kind, direct, written, passed, governs", [
    # 5% of 100 ps is 5 ps
    ("cell_rise", 0.1, 0.1049, True, "5%"), ("cell_rise", 0.1, 0.1051, False, "5%"),
    ("cell_rise", 0.1, 0.0951, True, "5%"), ("cell_rise", 0.1, 0.0949, False, "5%"),
    # 5% of 20 ps is 1 ps, so 2 ps governs
    ("fall_transition", 0.02, 0.02199, True, "2 ps"), ("fall_transition", 0.02, 0.02201, False, "2 ps"),
    ("fall_transition", 0.02, 0.01801, True, "2 ps"), ("fall_transition", 0.02, 0.01799, False, "2 ps"),
    # 5% of 10 fF is 0.5 fF
    ("receiver_capacitance1_rise", 0.01, 0.010499, True, "5%"),
    ("receiver_capacitance1_rise", 0.01, 0.010501, False, "5%"),
    # 5% of 1 fF is 0.05 fF, so 0.1 fF governs
    ("receiver_capacitance2_fall", 0.001, 0.001099, True, "0.1 fF"),
    ("receiver_capacitance2_fall", 0.001, 0.001101, False, "0.1 fF"),
    ("receiver_capacitance2_fall", 0.001, 0.000901, True, "0.1 fF"),
    ("receiver_capacitance2_fall", 0.001, 0.000899, False, "0.1 fF"),
    # The same two numbers pass as a delay and miss as a capacitance
    ("cell_fall", 0.001, 0.0025, True, "2 ps"), ("receiver_capacitance1_fall", 0.001, 0.0025, False, "0.1 fF"),
])
def test_compare_at_each_limit(kind, direct, written, passed, governs):
    row = survey.compare(kind, written, direct)
    print(f"\ncompare: {kind} written {written:g} against {direct:g} direct: share {row['share']:.3f} of "
          f"{row['bound']}, {'passes' if row['passed'] else 'misses'}", flush=True)
    assert row["passed"] is passed and row["bound"] == governs
    allowed = {"5%": 0.05 * direct, "2 ps": 0.002, "0.1 fF": 1e-4}[governs]
    assert row["difference"] == pytest.approx(abs(written - direct), rel=EXACT)
    assert row["share"] == pytest.approx(abs(written - direct) / allowed, rel=EXACT)
    assert row["error_pct"] == pytest.approx(abs(written - direct) / direct * 100, rel=EXACT)
    assert survey.bound(kind, direct) == (pytest.approx(allowed, rel=EXACT), governs)


@pytest.mark.parametrize("written, direct", [(float("nan"), 0.1), (0.1, float("nan")), (0.0, 0.0)],
                         ids=["written", "direct", "zero"])
def test_compare_refuses_a_value_that_is_not_a_number(written, direct):
    print(f"\ncompare: written {written} against direct {direct} fails", flush=True)
    with pytest.raises(SurveyError, match="a value is not a number or the direct one is zero"):
        survey.compare("cell_rise", written, direct)


# Summary

def row(group, kind, written, direct):
    return {"cell": "case", "group": group, "timing_type": "combinational", "edge": "rise", "slew": 0.2,
            "load": 0.006, **survey.compare(kind, written, direct)}


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_summary_takes_the_largest_share(order):
    print(f"\nsummary: the worst row is the largest share of its bound, rows in "
          f"{'given' if order > 0 else 'reversed'} order", flush=True)

    # 4 ps off 100 ps is 0.8 of 5 ps, and 0.4 ps off 1 ps is 40% but 0.2 of 2 ps
    rows = [row("near", "cell_rise", 0.104, 0.1), row("far", "cell_rise", 0.0014, 0.001),
            row("missed", "receiver_capacitance1_rise", 0.0106, 0.01)][::order]
    result = survey.summary(rows)
    data = {entry["kind"]: entry for entry in result["kinds"]}
    worst = data["cell_rise"]
    print(f"  cell_rise worst {worst['worst_group']}: share {worst['worst_share']:.3f}, {worst['worst_pct']:.2f}%",
          flush=True)
    assert worst["worst_group"] == "near" and worst["worst_bound"] == "5%"
    assert worst["worst_share"] == pytest.approx(0.8, rel=1e-9)
    assert worst["worst_pct"] == pytest.approx(4.0, rel=1e-9)
    assert worst["worst_difference"] == pytest.approx(0.004, rel=1e-9)
    assert (worst["values"], worst["missed"]) == (2, 0)
    assert (data["receiver_capacitance1_rise"]["values"], data["receiver_capacitance1_rise"]["missed"]) == (1, 1)
    assert result["values"] == 3 and [entry["group"] for entry in result["failed"]] == ["missed"]


def test_summary_refuses_no_rows():
    print("\nsummary: no compared value fails", flush=True)
    with pytest.raises(SurveyError, match="no table cell was compared"):
        survey.summary([])


# Kinds and plan of a group

def test_kinds_of_real_arcs():
    print("\nkinds: clkinv_8 compares 8 tables, a disable group of ebufn_2 no transition", flush=True)
    (arc,) = load_cell(ROOT / "cells" / "clkinv_8.toml").timing_arcs()
    assert survey.kinds(arc) == {
        "rise": ["cell_fall", "fall_transition", "receiver_capacitance1_rise", "receiver_capacitance2_rise"],
        "fall": ["cell_rise", "rise_transition", "receiver_capacitance1_fall", "receiver_capacitance2_fall"]}
    arcs = {arc.label: arc for arc in load_cell(ROOT / "cells" / "ebufn_2.toml").timing_arcs()}
    assert survey.kinds(arcs["ebufn_2__TE_B_Z_disable_A1"]) == {
        "rise": ["cell_fall", "receiver_capacitance1_rise", "receiver_capacitance2_rise"]}


def test_plan_of_a_good_group():
    print("\nplan: middles of both indexes, deck loads less the own 1 fF", flush=True)
    slews, loads, grid = survey.plan_group(case_arc(), case_group(), 0.001)
    print(f"  slews {[float(value) for value in slews]} ns, loads {[float(value) for value in loads]} pF, "
          f"deck loads {[float(value) for value in grid.loads]} pF", flush=True)
    assert slews == pytest.approx(SLEW_MIDDLES, rel=EXACT) and loads == pytest.approx(LOAD_MIDDLES, rel=EXACT)
    assert grid.slews == slews
    assert grid.loads == pytest.approx([0.005, 0.029], rel=EXACT)

    print("plan: a real arc of clkinv_8 with its 8 tables and no own capacitance", flush=True)
    (arc,) = load_cell(ROOT / "cells" / "clkinv_8.toml").timing_arcs()
    kinds = [kind for edge_kinds in survey.kinds(arc).values() for kind in edge_kinds]
    slews, loads, grid = survey.plan_group(arc, case_group(kinds), 0.0)
    assert slews == pytest.approx(SLEW_MIDDLES, rel=EXACT) and grid.loads == pytest.approx(LOAD_MIDDLES, rel=EXACT)

    print("plan: a disable group needs no transition", flush=True)
    survey.plan_group(case_arc("three_state_disable"), case_group(
        ("cell_fall", "receiver_capacitance1_rise", "receiver_capacitance2_rise")), 0.001)


@pytest.mark.parametrize("kind", list(SCALES))
def test_plan_refuses_a_missing_table(kind):
    print(f"\nplan: a group without {kind} fails", flush=True)
    group = case_group()
    del group.tables[kind]
    with pytest.raises(SurveyError, match=f"case__A_Y: no {kind} in the written timing group"):
        survey.plan_group(case_arc(), group, 0.0)


@pytest.mark.parametrize("slews, loads", [(SLEWS, [0.002, 0.01, 0.06]), ([0.1, 0.35, 0.7], LOADS),
                                          (SLEWS[:2], LOADS)], ids=["load", "slew", "slew points"])
def test_plan_refuses_tables_on_another_index(slews, loads):
    print(f"\nplan: receiver_capacitance2_rise on slews {slews} and loads {loads} fails", flush=True)
    group = case_group()
    group.tables["receiver_capacitance2_rise"] = case_group(["receiver_capacitance2_rise"], slews, loads).tables[
        "receiver_capacitance2_rise"]
    with pytest.raises(SurveyError, match="receiver_capacitance2_rise differs in index from cell_fall"):
        survey.plan_group(case_arc(), group, 0.0)


def test_plan_refuses_an_own_capacitance_that_leaves_no_load():
    smallest = survey.middles(LOADS)[0]
    print(f"\nplan: an own capacitance at or past the smallest middle load, {smallest} pF, fails", flush=True)
    survey.plan_group(case_arc(), case_group(), smallest * 0.999)
    for own in (smallest, smallest * 1.001):
        with pytest.raises(SurveyError, match="leaves no capacitor beside the pin's own"):
            survey.plan_group(case_arc(), case_group(), own)
        print(f"  own {own:g} pF: refused", flush=True)


# Rows of a group

def test_group_rows_against_hand_interpolation(monkeypatch):
    print("\nrows: bilinear values at the middles of all four cells, the last interval of both axes among them",
          flush=True)
    arc, group = case_arc(), case_group()
    slews, loads, grid = survey.plan_group(arc, group, 0.001)

    # Give direct values 1% above the hand values, and one cell_fall 25 ps below
    direct = {kind: np.array([[hand_value(kind, slew, load) * 1.01 for load in LOAD_MIDDLES]
                              for slew in SLEW_MIDDLES]) for kind in SCALES}
    direct["cell_fall"][1, 1] = 0.2
    calls = []

    def timing_group(arc, points, grid, header):
        calls.append((points, grid, header))
        return SimpleNamespace(tables={kind: model.Table(kind, grid.slews, grid.loads, values)
                                       for kind, values in direct.items()}), {}

    monkeypatch.setattr(model, "timing_group", timing_group)
    rows = survey.group_rows(arc, group, slews, loads, grid, "points", "header")
    assert calls == [("points", grid, "header")]
    assert len(rows) == len(SCALES) * 4

    for entry in rows:
        slew, load = round(entry["slew"], 12), round(entry["load"], 12)
        column = (SLEW_MIDDLES.index(slew), LOAD_MIDDLES.index(load))
        expected = hand_value(entry["kind"], slew, load)
        print(f"  {entry['kind']} at {slew} ns, {load} pF: written {entry['written']:.6g}, hand {expected:.6g}, "
              f"direct {entry['direct']:.6g}", flush=True)
        assert entry["written"] == pytest.approx(expected, rel=EXACT)
        assert entry["direct"] == direct[entry["kind"]][column]
        assert (entry["cell"], entry["group"], entry["edge"], entry["timing_type"]) == (
            "case", "case__A_Y", "rise", "combinational")
        missed = (entry["kind"], slew, load) == ("cell_fall", 0.5, 0.03)
        assert entry["passed"] is not missed


# Written group of an arc

def case_library(groups, capacitance=0.002):
    pins = {"A": Pin("A", "input", {}), "Y": Pin("Y", "output", {}, capacitance=capacitance, timing=groups)}
    return Library("case", "case.lib", {}, {}, None, None, cells={"case": Cell("case", {}, pins=pins)})


def test_written_group_of_an_arc():
    print("\nwritten group: the one group of the key and the pin's own capacitance", flush=True)
    group, other = case_group(), case_group()
    other.when = "B"
    found, own = survey.written_group(case_library([other, group]), ("case", "Y", "A", "combinational", ""), "case")
    assert found is group and own == 0.002
    _, own = survey.written_group(case_library([group], None), ("case", "Y", "A", "combinational", ""), "case")
    assert own == 0.0


@pytest.mark.parametrize("key, groups, message", [
    (("nocell", "Y", "A", "combinational", ""), 1, "no pin Y of nocell in case.lib"),
    (("case", "Z", "A", "combinational", ""), 1, "no pin Z of case in case.lib"),
    (("case", "Y", "A", "combinational", ""), 2, "2 written timing groups, expected one"),
    (("case", "Y", "A", "combinational", "B"), 1, "0 written timing groups, expected one"),
], ids=["missing cell", "missing pin", "two groups", "no group"])
def test_written_group_refuses(key, groups, message):
    print(f"\nwritten group: {message}", flush=True)
    with pytest.raises(SurveyError, match=message):
        survey.written_group(case_library([case_group() for _ in range(groups)]), key, "case")


# Library given to the survey

@pytest.mark.parametrize("name, text, message", [
    ("missing.lib", None, "Liberty file not found"),
    ("garbled.lib", 'library ("case") {\n    cell ("case__inv") {\n        area : \n', "does not parse"),
    ("small.lib", (ROOT / "tests" / "cases" / "receiver" / "small.lib").read_text(),
     "no pin Y of sky130_fd_sc_hd__clkinv_8"),
], ids=["missing", "garbled", "without the cells"])
def test_run_refuses_a_bad_library_before_any_simulation(tmp_path, monkeypatch, name, text, message):
    print(f"\nrun: a {name} fails before ngspice starts", flush=True)

    def runner(*arguments, **options):
        raise AssertionError("the survey started ngspice")

    monkeypatch.setattr(survey, "Runner", runner)
    library = tmp_path / name
    if text is not None:
        library.write_text(text)
    config = load_config(ROOT / "configs" / "tt.toml")
    with pytest.raises(SurveyError, match=message) as error:
        survey.run(config, library, build=tmp_path / "build", cells_dir=ROOT / "cells")
    print(f"  {error.value}", flush=True)


# Report

def report_case():
    """The survey record of tests/cases/survey and a run record of the library it names."""
    proof = json.loads((CASES / "survey.json").read_text())
    run = {"commit": "abc1234", "ngspice": "ngspice-45", "library": proof["library"], "core_seconds": 816.1}
    return proof, run


def report_text(tmp_path, proof, run):
    arguments = proof_tree(tmp_path, "survey", proof, run)
    assert report("survey", *arguments) == 0
    return (tmp_path / "survey.md").read_text()


def test_report(tmp_path, capsys):
    print("\nreport survey: written from the two files", flush=True)
    proof, run = report_case()
    text = report_text(tmp_path, proof, run)
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report survey --config ")
    assert "python3 -m emrix survey --config " in text and "| Characterisation core-seconds | 816.1 |" in text
    assert "2 of the 6 values missed." in text

    # 3.638 ps off 62.84 ps is 5.79%, 1.16 of 5%. The 2 ps row of cell_fall is 8.97% off but 0.83 of its bound.
    # 0.01156 fF off 1.623 fF is 0.71%, 0.12 of 0.1 fF. 0.4946 fF off 9.534 fF is 5.19%, 1.04 of 5%
    for line in ("| cell_fall | 2 | 1 | 1.16 | 5.79 % | 3.64 | 5% | clkinv_8__A_Y | 0.2024 | 0.01665 |",
                 "| receiver_capacitance1_fall | 1 | 0 | 0.12 | 0.71 % | 0.0116 | 0.1 fF | mux2i_1__A1_Y_A00_S1 | "
                 "0.03809 | 0.001424 |",
                 "| nor3b_4__A_Y_B0_C_N1 | receiver_capacitance2_rise | 0.2024 | 0.00594 | 9.039 fF | 9.534 fF | "
                 "5.19 % | 1.04 | 5% |",
                 "| clkinv_8__A_Y | cell_fall | 0.2024 | 0.01665 | 59.2 ps | 62.84 ps | 5.79 % | 1.16 | 5% |"):
        print(f"  has: {line}", flush=True)
        assert line in text, f"the report lacks: {line}"
    assert "8.97 %" not in text

    print("report survey: without its misses, cell_fall's worst is the 2 ps row and none missed", flush=True)
    passing = json.loads(json.dumps(proof))
    passing["rows"] = [entry for entry in passing["rows"] if entry["passed"]]
    passing["summary"] = survey.summary(passing["rows"])
    text = report_text(tmp_path, passing, run)
    assert "None of the 4 values missed." in text
    line = "| cell_fall | 1 | 0 | 0.83 | 8.97 % | 1.66 | 2 ps | clkinv_8__A_Y | 1.25 | 0.004445 |"
    print(f"  has: {line}", flush=True)
    assert line in text


def test_report_refuses_missing_and_garbled_records(tmp_path, capsys):
    print("\nreport survey: a missing file, summary key or row, or a garbled value fails", flush=True)
    proof, run = report_case()
    no_kinds = json.loads(json.dumps(proof))
    del no_kinds["summary"]["kinds"]
    short = json.loads(json.dumps(proof))
    del short["rows"][0]
    no_share = json.loads(json.dumps(proof))
    del no_share["rows"][0]["share"]
    garbled = json.loads(json.dumps(proof))
    garbled["rows"][1]["written"] = "0.059x"
    unknown = json.loads(json.dumps(proof))
    unknown["summary"]["kinds"][0]["kind"] = "cell_sideways"
    for label, data, message in (("missing file", None, "survey.json not found"),
                                 ("missing kinds", no_kinds, "survey.json: summary: missing kinds"),
                                 ("a row too few", short, "summary: 6 values, but"),
                                 ("a row without share", no_share, "rows[0]: missing share"),
                                 ("garbled written value", garbled, "written is '0.059x', not a number"),
                                 ("unknown table kind", unknown, "'cell_sideways' is not a table kind")):
        arguments = proof_tree(tmp_path, "survey", data, run)
        assert report("survey", *arguments) == 1, label
        error = capsys.readouterr().err
        with capsys.disabled():
            print(f"  {label}: {error.strip()}", flush=True)
        assert message in error
        assert not (tmp_path / "survey.md").exists()
