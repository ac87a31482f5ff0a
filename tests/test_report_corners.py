"""Corner report tests"""

import json
import os

import pandas as pd
import pytest

from emrix.reports import corners
from emrix.reports.records import LIBRARIES, Corner, move_sign
from report_cases import (STANDIN_VALUES, change_json, change_run, library_text, library_tree, report,
                          rewrite_library, standin_frame, write)

HD, HDLL, SG13G2 = "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "sg13g2_stdcell"
OUTPUTS = {HD: "reports/corners_hd.md", HDLL: "reports/corners_hdll.md", SG13G2: "reports/corners_sg13g2.md"}

# The report's own stand-in, which the tests of a tree replace
REAL_STANDIN = corners.standin_frame


class FakeStandin:
    """The stand-in of each corner without ngspice: it records the call and gives a fixed frame."""

    def __init__(self):
        self.calls, self.frames = [], {}

    def __call__(self, corner, library_file, build, jobs):
        self.calls.append((corner.name, str(library_file), str(build), jobs))
        return self.frames.get(corner.name, standin_frame())


@pytest.fixture
def stand_in(monkeypatch):
    fake = FakeStandin()
    monkeypatch.setattr(corners, "standin_frame", fake)
    return fake


@pytest.fixture
def tree(tmp_path, monkeypatch, stand_in):
    """A tree of records, which the report reads from the working folder as from a repository root.

    The stand-in of its corners gives fixed frames, since the tree's libraries hold no three-state cell.
    """
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(library):
    print(f"  python3 -m emrix report corners --library {library}", flush=True)
    return report("corners", "--library", library)


def text_of(root, library):
    return (root / OUTPUTS[library]).read_text()


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def report_row(tree, library, start):
    """Write the records of a library and its corner report, and return the report's row that starts so."""
    library_tree(tree, library)
    assert run(library) == 0
    row = line_of(text_of(tree, library), start)
    print(f"  {row}", flush=True)
    return row


@pytest.mark.parametrize("library", [HD, HDLL, SG13G2])
def test_report_from_records(tree, library):
    print(f"\nreport corners: records of {library} at its three corners give the report", flush=True)
    library_tree(tree, library)
    assert run(library) == 0
    text = text_of(tree, library)
    assert text.splitlines()[0].startswith(f"<!-- Written by `python3 -m emrix report corners --library {library} "
                                           "--allow-changes` at commit ")
    assert "| 17.50 % |" in text
    assert f"| 2 of 3, misses in {library}__buf |" in text


def test_header_of_each_written_library(tree):
    print("\nreport corners: the operating conditions, VDD and temperature come from each written library",
          flush=True)
    library_tree(tree, HD)
    assert run(HD) == 0
    text = text_of(tree, HD)
    assert "| ss | ss_100C_1v60 | 1.6 V | 100 C |" in text
    assert "| ff | ff_n40C_1v95 | 1.95 V | -40 C |" in text
    assert "| ff | 1 | 1 | 0 | 100 | 12 | 5 | 3 |" in text


def test_delay_median_by_hand(tree):
    # Delay errors |110-100|/100, |160-200|/200, |130-100|/100, |150-100|/100 and |-4+10|/10 are
    # 10, 20, 30, 50 and 60 %, so the median is 30 %; the slew errors 4 and 8 % give 6 %, and the
    # power row is not counted
    print("\nreport corners: median of the delay and slew entries against a hand calculation", flush=True)
    row = report_row(tree, HDLL, "| tt | 7 |")
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[3] == "30.0 %"
    assert cells[4] == "6.0 %"


def test_proof_worst_figures(tree):
    print("\nreport corners: the worst of two classes is taken in either order", flush=True)
    library_tree(tree, SG13G2)
    path = tree / "build" / "playback" / SG13G2 / "fast" / "playback.json"
    change_json(path, lambda data: data["summary"]["classes"].reverse())
    assert run(SG13G2) == 0
    text = text_of(tree, SG13G2)
    for corner in ("slow", "fast"):
        row = line_of(text, f"| {corner} | 8, 0 missed")
        print(f"  {row}", flush=True)
        assert "| 3.25 % | 2.50 % |" in row
        assert "| -2.61 % |" in row
        assert "| 3.12 % |" in row


def test_cached_run_is_named(tree):
    library_tree(tree, HD)
    change_run(tree, HD, "ss", lambda data: data.update(cached_decks=1))
    print("\nreport corners: a run that took decks from the cache: the report says its core-seconds are partial",
          flush=True)
    assert run(HD) == 0
    assert "The runs of ss took decks from the cache" in text_of(tree, HD)


def test_missed_corner_is_left_out(tree):
    print("\nreport corners: a corner that misses the kit median is marked left out with its row", flush=True)
    library_tree(tree, HDLL, missed=("ss",))
    assert run(HDLL) == 0
    text = text_of(tree, HDLL)
    ss = line_of(text, "| ss | 7 |")
    assert "| fail |" in ss and "left out, listed as `next:hdll:corner:ss`" in ss
    assert "meets the kit median" in line_of(text, "| ff | 7 |")
    assert "`next:hdll:corner:ff` still stands" in text

    library_tree(tree, SG13G2, missed=("fast",))
    assert run(SG13G2) == 0
    assert "left out, listed as `next:kit:ihp-sg13g2:fast`" in line_of(text_of(tree, SG13G2), "| fast | 7 |")


def test_missed_corner_without_a_row(tree):
    print("\nreport corners: a corner that misses with no row in signoff/pending is marked not yet listed",
          flush=True)
    library_tree(tree, HD, missed=("ss",))
    write(tree / "signoff" / "pending", "# open items\n")
    assert run(HD) == 0
    assert "left out, not yet listed" in line_of(text_of(tree, HD), "| ss | 7 |")


def test_move_sign_both_orders():
    print("\nmove_sign: a larger and a smaller limit in both orders, and an equal one", flush=True)
    assert move_sign(1.38, 2.82) == "+"
    assert move_sign(2.82, 1.38) == "-"
    assert move_sign(1.5, 1.5) == "0"


def test_limit_moves_in_the_report(tree):
    print("\nreport corners: limit rows carry the sign of the move from tt and typ", flush=True)
    assert "| 1.38 | 2.82 (+) | 0.91 (-) |" in report_row(tree, HD, "| sky130_fd_sc_hd__inv | Y | max_capacitance (pF)")
    assert "| 2.5 | 2.5 (0) | 2 (-) |" in report_row(tree, SG13G2, "| sg13g2_inv | A | max_transition (ns)")


def test_unknown_library_fails(tree, capsys):
    print("\nreport corners: the library nokit is refused", flush=True)
    assert run("nokit") == 1
    assert "unknown cell library nokit" in capsys.readouterr().err


def remove(path):
    return lambda root: os.remove(root / path)


# name: (library, change to the tree, words the error must hold)
BROKEN = {
    "missing_run": (HD, remove("build/lib/sky130_fd_sc_hd/ff/run.json"), "build/lib/sky130_fd_sc_hd/ff/run.json not found"),
    "missing_hdll_run": (HDLL, remove("build/lib/sky130_fd_sc_hdll/ff/run.json"), "run.json not found"),
    "garbled_run": (HD, lambda root: write(root / "build/lib/sky130_fd_sc_hd/ss/run.json", '{"commit": '), "not JSON"),
    "run_without_core_seconds": (HD, lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/tt/run.json",
                                                              lambda data: data.pop("core_seconds")),
                                 "missing core_seconds"),
    "text_core_seconds": (HD, lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/tt/run.json",
                                                       lambda data: data.update(core_seconds="12 s")), "not a number"),
    "run_of_other_corner": (HD, lambda root: change_json(root / "build/lib/sky130_fd_sc_hd/ss/run.json",
                                                         lambda data: data.update(corner="ff")), "not ss"),
    "missing_library": (HD, remove("build/lib/sky130_fd_sc_hd/ss/emrix_sky130_fd_sc_hd__ss.lib"), "not found"),
    "changed_library": (HD, lambda root: write(root / "build/lib/sky130_fd_sc_hd/ff/emrix_sky130_fd_sc_hd__ff.lib",
                                               library_text(HD, "ff") + "\n"), "did not judge the present"),
    "changed_sg13g2_library": (SG13G2, lambda root: write(
        root / "build/lib/sg13g2_stdcell/slow/emrix_sg13g2_stdcell__slow.lib",
        library_text(SG13G2, "slow").replace("area : 1.0;", "area : 2.0;")), "did not judge the present"),
    "missing_signoff": (HD, remove("build/signoff/emrix_corners_full/report.json"), "report.json not found"),
    "missing_hdll_signoff": (HDLL, remove("build/signoff/emrix_hdll_ss_full/report.json"), "report.json not found"),
    "missing_median": (HD, lambda root: change_json(root / "build/signoff/emrix/report.json",
                                                    lambda data: data["figures"].clear()),
                       "figure kit_median_error_tt_plain_pct missing"),
    "text_median": (HD, lambda root: change_json(root / "build/signoff/emrix/report.json",
                                                 lambda data: data["figures"].update(
                                                     kit_median_error_tt_plain_pct={"value": "17.5"})),
                    "not a number"),
    "no_reference_item": (HD, lambda root: change_json(root / "build/signoff/emrix/report.json",
                                                       lambda data: data["checks"]["reference"]["items"].clear()),
                          "0 reference items tt/plain"),
    "no_arcs_item": (HDLL, lambda root: change_json(root / "build/signoff/emrix_hdll_full/report.json",
                                                    lambda data: data["checks"]["arcs"]["items"].clear()),
                     "no arcs item of corner tt"),
    "missing_reference": (HD, remove("build/signoff/emrix_corners_full/models/reference.ff.csv"),
                          "reference.ff.csv not found"),
    "missing_slow_reference": (SG13G2, remove("build/signoff/emrix_ihp_corners_full/models/reference.slow.csv"),
                               "reference.slow.csv not found"),
    "reference_without_column": (HD, lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv", (
        root / "build/signoff/emrix/models/reference.tt.csv").read_text().replace(",kit_ps\n", ",kit\n", 1)),
                                 "missing columns kit_ps"),
    "garbled_reference_value": (HD, lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv", (
        root / "build/signoff/emrix/models/reference.tt.csv").read_text().replace("160,200", "16o,200")),
                                "reference.tt.csv:3: unreadable"),
    "reference_of_three_columns": (HDLL, lambda root: write(root / "build/signoff/emrix_hdll_full/models/reference.tt.csv",
                                                            "cell,arc,table,own_ps,kit_ps\ninv,A-Y,cell_rise,x,1\n"),
                                   "missing columns timing_type, index"),
    "zero_kit_value": (HD, lambda root: write(root / "build/signoff/emrix/models/reference.tt.csv", (
        root / "build/signoff/emrix/models/reference.tt.csv").read_text().replace("160,200", "160,0")),
                       "gives no relative error"),
    "missing_playback": (HD, remove("build/playback/sky130_fd_sc_hd/ss/playback.json"), "playback.json not found"),
    "garbled_playback": (HDLL, lambda root: write(root / "build/playback/sky130_fd_sc_hdll/tt/playback.json",
                                                  '{"library": '), "not JSON"),
    "playback_of_sample": (HD, lambda root: change_json(root / "build/playback/sky130_fd_sc_hd/ss/playback.json",
                                                        lambda data: data.update(
                                                            library="build/lib/sky130_fd_sc_hd/ss_sample/x.lib")),
                           "checked build/lib/sky130_fd_sc_hd/ss_sample/x.lib"),
    "missing_receiver": (SG13G2, remove("build/receiver/sg13g2_stdcell/fast/receiver.json"), "receiver.json not found"),
    "older_receiver": (HD, lambda root: os.utime(root / "build/receiver/sky130_fd_sc_hd/tt/receiver.json", (0, 0)),
                       "receiver.json is older than"),
    "receiver_without_summary": (HD, lambda root: change_json(root / "build/receiver/sky130_fd_sc_hd/ff/receiver.json",
                                                              lambda data: data.pop("summary")), "missing summary"),
    "garbled_limit": (HD, lambda root: rewrite_library(root, HD, "tt", library_text(HD, "tt").replace(
        "max_capacitance : 1.38;", 'max_capacitance : "big";')), "max_capacitance: not a number"),
    "garbled_header": (HD, lambda root: rewrite_library(root, HD, "ff", library_text(HD, "ff").replace(
        "    nom_voltage : 1.95;\n", "")), "no nom_voltage"),
    "unparsed_library": (HD, lambda root: rewrite_library(root, HD, "ss", library_text(HD, "ss")[:-4]),
                         "does not parse"),
    "unparsed_sg13g2_library": (SG13G2, lambda root: rewrite_library(root, SG13G2, "typ", "library (x) { cell ( \n"),
                                "does not parse"),
    "missing_limits_file": (HD, remove("signoff/emrix.limits.toml"), "emrix.limits.toml not found"),
    "missing_ihp_limits_file": (SG13G2, remove("signoff/emrix_ihp.limits.toml"), "emrix_ihp.limits.toml not found"),
    "missing_pending": (HD, remove("signoff/pending"), "pending not found"),
    "missing_steps": (HDLL, remove("build/ci_steps.jsonl"), "ci_steps.jsonl is missing"),
    "garbled_steps": (HDLL, lambda root: write(root / "build/ci_steps.jsonl", "step characterisation_hdll_tt took 10 s\n"),
                      "is not JSON"),
    "missing_signoff_step": (SG13G2, lambda root: write(root / "build/ci_steps.jsonl", "\n".join(
        line for line in (root / "build/ci_steps.jsonl").read_text().splitlines()
        if '"signoff_emrix_ihp_full"' not in line) + "\n"), "holds no step signoff_emrix_ihp_full"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tree, capsys, case):
    library, change, words = BROKEN[case]
    library_tree(tree, library)
    change(tree)
    status = run(library)
    error = capsys.readouterr().err
    print(f"{case}: report corners exits {status}: {error.strip()}", flush=True)
    assert status == 1
    assert words in error
    assert not (tree / OUTPUTS[library]).exists()


# Three-state stand-in

def section_text(frames):
    entries = [{"corner": Corner(name, f"configs/{name}.toml", "emrix"), "standin": frame}
               for name, frame in frames.items()]
    return "\n".join(corners.standin_section(entries))


def test_standin_section_by_hand():
    # cell_rise: 150 against 153 ps is -3 ps, -1.96 %, of an allowed 7.65 ps (39 %); the slew's
    # +0.2 ps of an allowed 2.99 ps is less. At the index: -30 ps (-16.7 %) and -15 ps (-20 %),
    # so the largest are -30 ps and -20 %, the medians 22.5 ps and 18.3 %
    print("\nreport corners: the stand-in section of one frame against a hand calculation, in both orders",
          flush=True)
    frame = standin_frame()
    for order in (frame, frame.iloc[::-1].reset_index(drop=True)):
        text = section_text({"tt": order})
        row = line_of(text, "| tt | 3.000 |")
        print(f"  {row}", flush=True)
        assert row == "| tt | 3.000 | 2 | 0 | -3.00 ps (-1.96 %) | 39 % | pass | -30.00 | -20.0 | 22.50 | 18.3 |"
        assert ("| tt | `ebufn_2__TE_B_Z_enable_A1` | cell_rise | grid point | 0.2823 | 11 | 8 | 150.00 | 153.00 "
                "| -3.00 ps (-2.0 %) | passes | 180.00 | -30.00 ps (-16.7 %) |") in text
        assert "Every value lies within the bound." in text


def test_standin_value_past_the_bound_is_named():
    # 150 against 160 ps is -6.25 %, past the 8 ps that 5 % allows
    print("\nreport corners: a stand-in value past the bound is a finding with its point", flush=True)
    values = (("cell_rise", 0.150, 0.160, 0.180), STANDIN_VALUES[1])
    text = section_text({"tt": standin_frame(), "ff": standin_frame(values)})
    assert "| ff | 3.000 | 2 | 1 | -10.00 ps (-6.25 %) | 125 % | fail |" in text
    assert "| tt | 3.000 | 2 | 0 |" in text
    assert "One value lies past the bound:" in text
    assert ("- ff: ebufn_2__TE_B_Z_enable_A1 cell_rise at grid point (slew 0.2823 ns, index 11 fF): table 150.00 ps, "
            "ngspice 160.00 ps, -6.25%") in text
    assert "| 160.00 | -10.00 ps (-6.3 %) | misses |" in text


def test_report_runs_the_standin_on_each_corner(tree, stand_in):
    print("\nreport corners: the stand-in runs on the library that each corner's run record names", flush=True)
    library_tree(tree, HDLL)
    assert report("corners", "--library", HDLL, "--jobs", "2") == 0
    expected = []
    for corner in LIBRARIES[HDLL].corners:
        run_record = json.loads((tree / "build" / "lib" / HDLL / corner.name / "run.json").read_text())
        expected.append((corner.name, run_record["library"], "build", 2))
    print(f"  calls {stand_in.calls}", flush=True)
    assert stand_in.calls == expected
    text = text_of(tree, HDLL)
    assert "## Three-state stand-in" in text
    for corner in ("tt", "ss", "ff"):
        assert f"| {corner} | 3.000 | 2 | 0 | -3.00 ps (-1.96 %) |" in text


def test_standin_refuses_a_library_without_thresholds(tree, monkeypatch, capsys):
    # The tree's libraries carry no slew or delay thresholds, which the stand-in's decks take from the kit
    print("\nreport corners: the stand-in itself refuses a library whose header is not the kit's", flush=True)
    monkeypatch.setattr(corners, "standin_frame", REAL_STANDIN)
    library_tree(tree, SG13G2)
    assert run(SG13G2) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}", flush=True)
    assert "stand-in of configs/ihp_typ.toml: " in error and "no input_threshold_pct_rise" in error
    assert not (tree / OUTPUTS[SG13G2]).exists()


# name: frame the stand-in gives at ss, and words the error must hold
BROKEN_STANDIN = {
    "empty": (pd.DataFrame(), "stand-in of ss: no group"),
    "no_rows": (standin_frame().iloc[0:0], "stand-in of ss: the stand-in compared no value"),
    "no_index_run": (standin_frame().drop(columns=["index_ngspice_ns", "index_difference_ns",
                                                   "index_difference_pct"]), "no index_ngspice_ns"),
    "no_verdict": (standin_frame().drop(columns=["passed"]), "stand-in of ss: no passed"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_STANDIN))
def test_broken_standin_fails(tree, stand_in, capsys, case):
    frame, words = BROKEN_STANDIN[case]
    stand_in.frames["ss"] = frame
    library_tree(tree, HD)
    status = run(HD)
    error = capsys.readouterr().err
    print(f"{case}: report corners exits {status}: {error.strip()}", flush=True)
    assert status == 1
    assert words in error
    assert not (tree / OUTPUTS[HD]).exists()
