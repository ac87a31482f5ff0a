"""Model-set report tests"""

import hashlib
import tomllib
from pathlib import Path

import pandas as pd
import pytest

from emrix import reader
from emrix.reports.model_sets import conclusion, drift, drift_rows, median_and_worst
from emrix.reports.records import MODEL_SET_RUNS, MODEL_SETS, VIEW_RUNS, configuration, read_library
from report_cases import (CORNERS, MODEL_SET_MEDIANS, MODEL_SET_REFERENCES, MODEL_SET_TABLES, ROOT, change_json,
                          model_set_library, model_set_tree, report, write)

HD = "sky130_fd_sc_hd"
OUTPUT = Path("reports") / "model_sets_hd.md"
COMBINED = f"`{MODEL_SETS['combined']}`"
OLDER = f"`{MODEL_SETS['older']}`"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A folder that the report reads as a repository root."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(*options):
    print(f"  python3 -m emrix report model_sets {' '.join(options)}", flush=True)
    return report("model_sets", *options)


def row_of(text, start):
    row = next(line for line in text.splitlines() if line.startswith(start))
    print(f"  {row}", flush=True)
    return row


def failure(capsys, *options):
    """Run the report, which must fail and write nothing, and return its message."""
    assert run(*options) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}", flush=True)
    assert not OUTPUT.exists()
    return message


def library_path(corner, side):
    name = f"{corner}_extracted" + ("_ngspice" if side == "older" else "")
    return Path("build/lib") / HD / name / f"emrix_{HD}__{CORNERS[corner][0]}.lib"


def signoff_of(corner, side):
    return next(run.signoff for run in MODEL_SET_RUNS[HD] if run.corner == corner and run.models == side)


def rewrite_library(corner, side, text):
    """Replace one side's library and give signoff's report its new digest, as a new signoff run would."""
    path = library_path(corner, side)
    write(path, text)
    change_json(Path("build/signoff") / signoff_of(corner, side) / "report.json",
                lambda data: data["inputs"].update({str(path): hashlib.sha256(text.encode()).hexdigest()}))


def test_run_table_and_study_configuration():
    print("\nreport model_sets: each corner has a combined and an older run; the combined ones are the extracted "
          "runs of the extraction report, and the study's signoff configuration names every older library",
          flush=True)
    runs = MODEL_SET_RUNS[HD]
    study = tomllib.loads((ROOT / "signoff" / "study_model_sets.toml").read_text())
    libraries = {corner["name"]: corner["lib"] for corner in study["corner"]}
    assert study["library"]["parasitics"] == "c" and study["include"] == "signoff/emrix.limits.toml"
    for corner in ("tt", "ss", "ff"):
        combined = [run for run in runs if run.corner == corner and run.models == "combined"]
        older = [run for run in runs if run.corner == corner and run.models == "older"]
        assert len(combined) == 1 and len(older) == 1
        (extracted,) = [run for run in VIEW_RUNS[HD] if run.corner == corner and run.view == "extracted"]
        assert (combined[0].config, combined[0].signoff) == (extracted.config, extracted.signoff)
        assert older[0].signoff == "study_model_sets"
        for entry in (combined[0], older[0]):
            config, _, folder = configuration(ROOT / entry.config)
            kit = config["kit"]
            print(f"  {corner} {entry.models}: {entry.config} writes {folder} with {kit['model_library']}",
                  flush=True)
            assert kit["model_library"] == MODEL_SETS[entry.models] and config["view"] == "extracted"
        assert libraries[corner] == [str(library_path(corner, "older"))]
        assert study["library"]["cells"] == [f"{HD}__{cell}" for cell in config["cells"]]


def test_report_from_records(tree):
    print("\nreport model_sets: records of both sets at three corners give the report", flush=True)
    model_set_tree(tree)
    assert run() == 0
    text = OUTPUT.read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report model_sets --allow-changes` "
                                           "at commit ")
    assert "It covers the corners tt, ss and ff." in text

    # 20.4 and 31.6 core-seconds show as 20 and 32
    for line in (f"| ss | combined | `configs/ss_extracted.toml` | {COMBINED} ss | "
                 "`build/lib/sky130_fd_sc_hd/ss_extracted/run.json` | `abc1234` | 4 | 4 | 0 | 20 | "
                 "`signoff/emrix_extracted_corners_full.toml` | SHA-256 ",
                 f"| ff | older | `configs/model_sets/ff_extracted_ngspice.toml` | {OLDER} ff | "
                 "`build/lib/sky130_fd_sc_hd/ff_extracted_ngspice/run.json` | `abc1234` | 4 | 4 | 0 | 32 | "
                 "`signoff/study_model_sets.toml` | SHA-256 ",
                 "signoff run signoff/study_model_sets.toml --only reference"):
        print(f"  has: {line}", flush=True)
        assert line in text

    # The report ends with one conclusion for each corner
    tail = text[text.index("## Conclusion"):]
    assert text.index("## Corner ff") < text.index("## Conclusion")
    for corner in ("tt", "ss", "ff"):
        assert (f"- At {corner} the combined model set lies nearer the kit's tables, with a kit median of 5.5 % "
                f"against 13.5 % for the older set, 8.0 points nearer. The combined set meets the bound of 10 % and "
                "the older set does not.") in tail


def test_kit_medians_by_hand(tree):
    # Combined errors +10 -10 -6 +4 -5 +5: |error| 4 5 [5 6] 10 10, median 5.5, signed -10 -6 [-5 +4] +5 +10,
    # median -0.5. Older errors +20 -15 -12 +10 +3 +20: |error| 3 10 [12 15] 20 20, median 13.5, signed
    # -15 -12 [+3 +10] +20 +20, median +6.5. The older csv holds one power entry
    print("\nreport model_sets: each set's kit median, signed median and bound against a hand calculation",
          flush=True)
    model_set_tree(tree)
    assert run("--corners", "tt") == 0
    text = OUTPUT.read_text()
    assert row_of(text, "| combined | ") == (f"| combined | {COMBINED} tt | 6 | 5.500 % | 5.500 % | -0.5 % | yes | "
                                            "0 | pass |")
    assert row_of(text, "| older | ") == f"| older | {OLDER} tt | 6 | 13.500 % | 13.500 % | +6.5 % | no | 1 | fail |"
    assert "It covers the corners tt and leaves out ss and ff, as --corners asks." in text


def test_class_errors_by_hand(tree):
    # Combinational rise delays: combined +10, -10 (inverter) and -5 % (buffer), signed median -5, |error|
    # median 10; older +20, -15 and +3 %, signed median +3, |error| median 15. The enable's rise is +5
    # and +20 %. No entry is non-unate, so no non-unate row stands
    print("\nreport model_sets: errors by arc class, edge and kind against a hand calculation", flush=True)
    model_set_tree(tree)
    assert run("--corners", "tt") == 0
    text = OUTPUT.read_text()
    assert row_of(text, "| combinational rise | rise | delay |") == (
        "| combinational rise | rise | delay | 3 | -5.0 % | 10.0 % | 3 | +3.0 % | 15.0 % |")
    assert row_of(text, "| combinational fall | fall | delay |") == (
        "| combinational fall | fall | delay | 1 | -6.0 % | 6.0 % | 1 | -12.0 % | 12.0 % |")
    assert row_of(text, "| three-state | rise | delay |") == (
        "| three-state | rise | delay | 1 | +5.0 % | 5.0 % | 1 | +20.0 % | 20.0 % |")
    assert "| non-unate |" not in text and "| combinational fall | fall | slew |" not in text


def test_drift_by_hand(tree):
    # Combinational rise delays drift +10, -5, +10 and 0 % (inverter) and -8 % four times (buffer): sorted
    # -8 -8 -8 [-8 -5] 0 10 10, median -6.5, worst +10. Rise slews drift -10, 0, 0 and +12 %: median 0,
    # worst +12. Falls drift -10 % at every delay point and 0 at every slew point. The enable drifts +10 %
    # at every deck load, where its written index differs by C_Z between the sets
    print("\nreport model_sets: drift from the combined to the older set against a hand calculation", flush=True)
    model_set_tree(tree)
    assert run("--corners", "tt") == 0
    text = OUTPUT.read_text()
    assert row_of(text, "| combinational rise | rise | 8 |") == (
        "| combinational rise | rise | 8 | -6.5 % | +10.0 % | 4 | +0.0 % | +12.0 % |")
    assert row_of(text, "| combinational fall | fall | 4 |") == (
        "| combinational fall | fall | 4 | -10.0 % | -10.0 % | 4 | +0.0 % | +0.0 % |")
    assert row_of(text, "| three-state | rise | 4 |") == (
        "| three-state | rise | 4 | +10.0 % | +10.0 % | 0 | none | none |")
    assert row_of(text, "| ebufn Z |") == "| ebufn Z | 2.7540 | 2.6050 |"


def test_three_state_drift_at_equal_deck_loads(tmp_path):
    print("\ndrift: the enable's tables are compared at equal deck loads, so every point is compared and none lies "
          "outside, though the written load indexes differ by 0.149 fF", flush=True)
    combined = read_library(write(tmp_path / "combined.lib", model_set_library("combined")))
    older = read_library(write(tmp_path / "older.lib", model_set_library("older")))
    points, comparison = drift(combined, older, "tt", "case")
    enable = points[points["row"].str.contains("three_state_enable")]
    print(f"  {len(enable)} points at deck loads {sorted(set(enable['load']))}: {list(enable['pct'].round(6))}",
          flush=True)
    assert comparison.outside == [] and comparison.interpolated == 0
    assert sorted(set(enable["load"])) == pytest.approx([0.001, 0.1], rel=1e-9)
    assert list(enable["pct"]) == pytest.approx([10.0] * 4)
    assert set(enable["class"]) == {"three-state"} and set(enable["edge"]) == {"rise"}


def test_drift_of_a_near_zero_delay_takes_40_ps():
    print("\ndrift: a 20 ps delay that moves 2 ps drifts 5 % of 40 ps, not 10 % of itself", flush=True)
    tables = {side: {**MODEL_SET_TABLES[side], "inverter": {**MODEL_SET_TABLES[side]["inverter"]}}
              for side in MODEL_SET_TABLES}
    tables["combined"]["inverter"]["cell_fall"] = [[0.020, 0.200], [0.300, 0.400]]
    tables["older"]["inverter"]["cell_fall"] = [[0.022, 0.180], [0.270, 0.360]]
    libraries = {side: reader.parse(model_set_library(side, tables[side]), side) for side in tables}
    points, _ = drift(libraries["combined"], libraries["older"], "tt", "case")
    falls = points[(points["table"] == "cell_fall")].sort_values(["slew", "load"])
    print(f"  {list(falls['pct'].round(6))}", flush=True)
    assert list(falls["pct"]) == pytest.approx([5.0, -10.0, -10.0, -10.0])


def test_median_and_worst_in_both_orders():
    print("\ndrift: the worst is the largest in size with its sign, the median the middle, in either order",
          flush=True)
    for values in ([10.0, -12.0, 3.0], [3.0, -12.0, 10.0], [-12.0, 3.0, 10.0]):
        count, median, worst = median_and_worst(values)
        print(f"  {values}: median {median}, worst {worst}", flush=True)
        assert (count, median, worst) == (3, 3.0, -12.0)
    assert median_and_worst([]) == (0, None, None)
    for first, second in ((8.0, -9.0), (-9.0, 8.0)):
        points = pd.DataFrame([
            {"class": "combinational rise", "edge": "rise", "kind": "delay", "pct": first},
            {"class": "combinational rise", "edge": "rise", "kind": "delay", "pct": second},
            {"class": "combinational rise", "edge": "rise", "kind": "slew", "pct": 1.0}])
        (row,) = drift_rows(points)
        print(f"  delay {first}, {second}: median {row['delay_median']}, worst {row['delay_worst']}", flush=True)
        assert row["delay_worst"] == -9.0 and row["delay_median"] == -0.5 and row["delay_points"] == 2


def sides_of(combined, older):
    return {"combined": {"figure": combined}, "older": {"figure": older}}


def test_conclusion_in_both_orders():
    print("\nconclusion: the nearer set in both orders, equal sets, and each case of the bound", flush=True)
    assert conclusion("ss", sides_of(15.7, 9.1), 10) == (
        "At ss the older model set lies nearer the kit's tables, with a kit median of 9.1 % against 15.7 % for the "
        "combined set, 6.6 points nearer. The older set meets the bound of 10 % and the combined set does not.")
    assert conclusion("tt", sides_of(7.0, 11.9), 10) == (
        "At tt the combined model set lies nearer the kit's tables, with a kit median of 7.0 % against 11.9 % for "
        "the older set, 4.9 points nearer. The combined set meets the bound of 10 % and the older set does not.")
    assert conclusion("ff", sides_of(11.7, 13.8), 10).endswith("2.1 points nearer. Neither set meets the bound "
                                                               "of 10 %.")
    assert conclusion("tt", sides_of(4.0, 6.0), 10).endswith("Both sets meet the bound of 10 %.")
    assert conclusion("tt", sides_of(12.0, 12.0), 10) == (
        "At tt both model sets lie equally far from the kit, at 12.0 %. Neither set meets the bound of 10 %.")
    print("conclusion: a kit median just at the bound meets it, just past does not", flush=True)
    assert "The combined set meets" in conclusion("tt", sides_of(10.0, 10.01), 10)


def test_older_set_nearer_from_records(tree):
    print("\nreport model_sets: with the two csvs and figures exchanged, the older set is the nearer", flush=True)
    model_set_tree(tree, corners=("ss",), references={"combined": MODEL_SET_REFERENCES["older"],
                                                      "older": MODEL_SET_REFERENCES["combined"]},
                   medians={"combined": MODEL_SET_MEDIANS["older"], "older": MODEL_SET_MEDIANS["combined"]})
    assert run("--corners", "ss") == 0
    text = OUTPUT.read_text()
    assert ("- At ss the older model set lies nearer the kit's tables, with a kit median of 5.5 % against 13.5 % "
            "for the combined set, 8.0 points nearer. The older set meets the bound of 10 % and the combined set "
            "does not.") in text


# name: (path of a record under the tree, words the error must hold)
MISSING = {
    "combined_run": ("build/lib/sky130_fd_sc_hd/tt_extracted/run.json", "tt_extracted/run.json not found"),
    "older_run": ("build/lib/sky130_fd_sc_hd/tt_extracted_ngspice/run.json",
                  "characterize --config configs/model_sets/tt_extracted_ngspice.toml"),
    "older_library": (str(library_path("tt", "older")), "not found"),
    "study_signoff": ("build/signoff/study_model_sets/report.json",
                      "signoff run signoff/study_model_sets.toml --only reference"),
    "combined_csv": ("build/signoff/emrix_extracted_full/models/reference.tt.csv", "reference.tt.csv not found"),
    "older_csv": ("build/signoff/study_model_sets/models/reference.tt.csv", "reference.tt.csv not found"),
    "limits": ("signoff/emrix.limits.toml", "emrix.limits.toml not found"),
    "older_configuration": ("configs/model_sets/tt_extracted_ngspice.toml", "not found"),
}


@pytest.mark.parametrize("case", sorted(MISSING))
def test_missing_record_fails(tree, capsys, case):
    path, words = MISSING[case]
    print(f"\nreport model_sets: {path} missing fails with '{words}' and writes nothing", flush=True)
    model_set_tree(tree, corners=("tt",))
    (tree / path).unlink()
    assert words in failure(capsys, "--corners", "tt")


def test_missing_corner_fails_unless_left_out(tree, capsys):
    print("\nreport model_sets: a tree without the ss runs fails for ss, and passes with --corners tt ff",
          flush=True)
    model_set_tree(tree)
    for name in ("ss_extracted", "ss_extracted_ngspice"):
        (tree / "build" / "lib" / HD / name / "run.json").unlink()
    assert "or leave ss out with --corners" in failure(capsys)
    assert run("--corners", "tt", "ff") == 0
    assert "It covers the corners tt and ff and leaves out ss, as --corners asks." in OUTPUT.read_text()


def garble_csv(text):
    return text.replace("cell,arc,timing_type,table,index,own_ps,kit_ps", "cell,arc,timing_type,table,index,own_ps")


# name: (change to the tree, words the error must hold)
GARBLED = {
    "run_not_json": (lambda: write("build/lib/sky130_fd_sc_hd/tt_extracted_ngspice/run.json", "{corner"),
                     "not JSON"),
    "run_of_another_corner": (lambda: change_json("build/lib/sky130_fd_sc_hd/tt_extracted/run.json",
                                                  lambda data: data.update(corner="ss")), "records corner 'ss'"),
    "run_without_cached_decks": (lambda: change_json("build/lib/sky130_fd_sc_hd/tt_extracted_ngspice/run.json",
                                                     lambda data: data.pop("cached_decks")), "missing cached_decks"),
    "run_of_the_plain_view": (lambda: change_json("build/lib/sky130_fd_sc_hd/tt_extracted_ngspice/run.json",
                                                  lambda data: data.update(view="plain")), "records view 'plain'"),
    "library_changed_after_signoff": (lambda: write(library_path("tt", "older"), model_set_library("combined")),
                                      "did not judge the present"),
    "figure_missing": (lambda: change_json("build/signoff/study_model_sets/report.json",
                                           lambda data: data["figures"].clear()),
                       "figure kit_median_error_tt_extracted_pct missing"),
    "figure_off_the_csv": (lambda: change_json("build/signoff/study_model_sets/report.json", lambda data: data[
        "figures"].update(kit_median_error_tt_extracted_pct=13.6)), "gives 13.6000 %"),
    "reference_item_missing": (lambda: change_json("build/signoff/emrix_extracted_full/report.json", lambda data: data[
        "checks"]["reference"].update(items=[])), "0 reference items tt/extracted"),
    "csv_without_a_column": (lambda: write("build/signoff/study_model_sets/models/reference.tt.csv",
                                           garble_csv(MODEL_SET_REFERENCES["older"])), "missing columns kit_ps"),
    "csv_entry_twice": (lambda: write("build/signoff/study_model_sets/models/reference.tt.csv",
                                      MODEL_SET_REFERENCES["older"] + MODEL_SET_REFERENCES["older"].splitlines()[1]
                                      + "\n"), "a second entry of the same cell"),
    "csv_word_for_a_number": (lambda: write("build/signoff/emrix_extracted_full/models/reference.tt.csv",
                                            MODEL_SET_REFERENCES["combined"].replace(",110,100", ",x,100")),
                              "unreadable own_ps"),
    "library_values_do_not_fit": (lambda: rewrite_library("tt", "older", model_set_library("older").replace(
        '"0.11, 0.19", "0.33, 0.4"', '"0.11, 0.19", "0.33"')), "do not fit"),
    "table_on_one_side_only": (lambda: rewrite_library("tt", "older", model_set_library(
        "older", {**MODEL_SET_TABLES["older"], "inverter": {
            name: values for name, values in MODEL_SET_TABLES["older"]["inverter"].items()
            if name != "fall_transition"}})), "fall_transition (baseline only)"),
    "older_configuration_loads_the_combined_set": (lambda: write(
        "configs/model_sets/tt_extracted_ngspice.toml",
        'base = "../tt.toml"\nname = "tt_extracted_ngspice"\nview = "extracted"\n'),
        "loads libs.tech/combined/sky130.lib.spice on the extracted view, but the older side"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record_fails(tree, capsys, case):
    change, words = GARBLED[case]
    print(f"\nreport model_sets: {case} fails with '{words}' and writes nothing", flush=True)
    model_set_tree(tree, corners=("tt",))
    change()
    assert words in failure(capsys, "--corners", "tt")
