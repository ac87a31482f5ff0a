"""Extraction report tests"""

from pathlib import Path

import pytest

from emrix.reports.extraction import figures, pair
from emrix.reports.kit_error import classify, timing_groups
from emrix.reports.records import LIBRARIES, VIEW_RUNS, configuration, read_library, read_reference
from report_cases import (ROOT, VIEW_LIBRARY, VIEW_MEDIANS, VIEW_REFERENCES, change_json, report, view_tree,
                          write)

HD = "sky130_fd_sc_hd"
OUTPUT = Path("reports") / "extraction_hd.md"
CORNERS = ("tt", "ss", "ff")
INVERTER = "sky130_fd_sc_hd__inv"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A folder that the report reads as a repository root."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(*options):
    print(f"  python3 -m emrix report extraction {' '.join(options)}", flush=True)
    return report("extraction", *options)


def row_of(text, start):
    row = next(line for line in text.splitlines() if line.startswith(start))
    print(f"  {row}", flush=True)
    return row


def entries(tmp_path, view, text=None):
    """The classified entries of one view's csv, as the report reads them."""
    path = write(tmp_path / f"{view}.csv", VIEW_REFERENCES[view] if text is None else text)
    library = write(tmp_path / "views.lib", VIEW_LIBRARY)
    frame, _ = read_reference(path)
    return classify(frame, timing_groups(read_library(library), library), path)


def reversed_rows(text):
    """A csv with its entries in the opposite order."""
    header, *body = text.splitlines()
    return "\n".join([header, *body[::-1]]) + "\n"


def failure(capsys, *options):
    """Run the report, which must fail and write nothing, and return its message."""
    assert run(*options) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}", flush=True)
    assert not OUTPUT.exists()
    assert not list(Path().glob("reports/*.png"))
    return message


def test_view_table():
    print("\nreport extraction: each corner has a plain and an extracted run, the plain ones those of the corner "
          "report, and each configuration writes its view's folder", flush=True)
    runs = VIEW_RUNS[HD]
    for corner in LIBRARIES[HD].corners:
        plain = [run for run in runs if run.corner == corner.name and run.view == "plain"]
        extracted = [run for run in runs if run.corner == corner.name and run.view == "extracted"]
        assert len(plain) == 1 and len(extracted) == 1
        assert (plain[0].config, plain[0].signoff) == (corner.config, corner.signoff)
        for entry in (plain[0], extracted[0]):
            config, _, folder = configuration(ROOT / entry.config)
            print(f"  {entry.corner} {entry.view}: {entry.config} writes {folder}, judged by {entry.signoff}",
                  flush=True)
            assert config["view"] == entry.view
            assert folder == Path(HD) / (corner.name if entry.view == "plain" else f"{corner.name}_extracted")


def test_report_from_records(tree):
    # Signed medians are -20 -10 4 [10] 10 30 60 plain and -10 -6 -1 [21] 37.5 43 50 extracted. The plain csv
    # holds one power entry, its +60 % lies past the axis, and 20.4 core-seconds show as 20
    print("\nreport extraction: records of both views at three corners give the report and its histograms",
          flush=True)
    view_tree(tree)
    assert run() == 0
    text = OUTPUT.read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report extraction --allow-changes` "
                                           "at commit ")
    assert "It covers the corners tt, ss and ff." in text
    for line in ("| tt | extracted | `configs/tt_extracted.toml` | `build/lib/sky130_fd_sc_hd/tt_extracted/run.json` "
                 "| `abc1234` | 4 | 120 | 20 | `signoff/emrix_extracted_full.toml` | library of `abc1234`, SHA-256 ",
                 "| ss | extracted | 7 | 21.000 % | 21.000 % | +21.0 % | 0 |",
                 "| ff | plain | 7 | 10.000 % | 10.000 % | +10.0 % | 1 |",
                 "2 entries stand in one view alone, 1 plain and 1 extracted.",
                 "| plain | sky130_fd_sc_hd__inv | A-Y | combinational | cell_fall | 1 1 |",
                 "| extracted | sky130_fd_sc_hd__inv | A-Y | combinational | cell_fall | 0 1 |",
                 "The histogram draws 1 plain entry from beyond its axis"):
        print(f"  has: {line}", flush=True)
        assert line in text
    for corner in CORNERS:
        picture = OUTPUT.with_name(f"extraction_hd_{corner}.png")
        print(f"  drew {picture}", flush=True)
        assert f"]({picture.name})" in text
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_class_medians_by_hand(tree):
    # Plain errors of the inverter's rise entries are +10, -20 and +4 %: |error| 4 [10] 20, signed -20 [+4] +10.
    # Extracted ones are +21, -10 and -6 %: |error| 6 [10] 21, signed -10 [-6] +21. The moves are
    # (121 - 110) / 110 = +10 %, (180 - 160) / 160 = +12.5 % and (94 - 104) / 104 = -9.6 %: median +10 %
    print("\nreport extraction: medians of the inverter's combinational rise entries against a hand calculation",
          flush=True)
    view_tree(tree)
    assert run() == 0
    row = row_of(OUTPUT.read_text(), f"| {INVERTER} | combinational rise |")
    assert row == f"| {INVERTER} | combinational rise | 3 | 10.0 % | +4.0 % | 3 | 10.0 % | -6.0 % | 3 | +10.0 % |"

    # Over both cells the class adds the buffer's -10 % plain and -1 % extracted, and its move of +10 %
    row = row_of(OUTPUT.read_text(), "| combinational rise |")
    assert row == ("| combinational rise | 4 | 10.0 % | -3.0 % | 4 | 8.0 % | -3.5 % | 4 | +10.0 % | +12.5 % | "
                   f"{INVERTER} A-Y cell_rise at index 0 1 |")


def test_move_by_hand(tmp_path):
    print("\nreport extraction: the move of the inverter's rise slew is (94 - 104) / 104, and the cell_fall entries "
          "of one view alone have none", flush=True)
    both = pair(entries(tmp_path, "plain"), entries(tmp_path, "extracted"), "case")
    slew = both[(both["cell"] == INVERTER) & (both["table"] == "rise_transition")].iloc[0]
    print(f"  move {slew['move_pct']:.4f} %", flush=True)
    assert slew["move_pct"] == pytest.approx(-1000 / 104)
    alone = both[both["side"] != "both"]
    assert sorted(zip(alone["side"], alone["index"])) == [("extracted", "0 1"), ("plain", "1 1")]
    assert alone["move_pct"].isna().all()


def moved(tmp_path, rows):
    """Figures of all pairs of inverter rise delays, each row an index with its plain and extracted entry in ps."""
    header = "cell,arc,timing_type,table,index,own_ps,kit_ps"
    texts = {view: "\n".join([header, *(f"{INVERTER},A-Y,combinational,cell_rise,{row[0]},{row[column]},100"
                                        for row in rows)]) + "\n"
             for column, view in ((1, "plain"), (2, "extracted"))}
    return figures(pair(entries(tmp_path, "plain", texts["plain"]), entries(tmp_path, "extracted", texts["extracted"]),
                        "case"))


@pytest.mark.parametrize("moves, expected", [((12.5, -9.5), 12.5), ((12.5, -30.0), -30.0)])
def test_largest_move_in_both_orders(tmp_path, moves, expected):
    print(f"\nreport extraction: of moves {moves} the largest in size is {expected} %, in either order of the rows",
          flush=True)
    rows = [("0 0", 100, 100 + moves[0]), ("0 1", 100, 100 + moves[1])]
    for order in (rows, rows[::-1]):
        row = moved(tmp_path, order)
        print(f"  largest {row['largest_move']:+.2f} % at {row['largest']}, median {row['median_move']:+.2f} %",
              flush=True)
        assert row["largest_move"] == pytest.approx(expected)
        assert row["median_move"] == pytest.approx(sum(moves) / 2)


def test_equal_moves_name_the_first_entry_in_both_orders(tmp_path):
    print("\nreport extraction: moves of +20 and -20 % name the entry first by cell, arc, table and index, in "
          "either order", flush=True)
    rows = [("1 0", 100, 80), ("0 1", 100, 120)]
    for order in (rows, rows[::-1]):
        row = moved(tmp_path, order)
        assert row["largest_move"] == pytest.approx(20.0)
        assert row["largest"] == f"{INVERTER} A-Y cell_rise at index 0 1"


def test_report_is_the_same_in_both_orders(tree):
    print("\nreport extraction: each csv read in the opposite order gives the same report", flush=True)
    view_tree(tree)
    assert run() == 0
    forward = OUTPUT.read_text()
    view_tree(tree, references={view: reversed_rows(text) for view, text in VIEW_REFERENCES.items()})
    assert run() == 0
    assert OUTPUT.read_text() == forward


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_missing_csv_fails(tree, capsys, view):
    print(f"\nreport extraction: without the {view} reference csv of ss the report fails", flush=True)
    view_tree(tree)
    signoff = next(entry.signoff for entry in VIEW_RUNS[HD] if entry.corner == "ss" and entry.view == view)
    path = Path("build") / "signoff" / signoff / "models" / "reference.ss.csv"
    path.unlink()
    assert f"{path} not found. Run 'signoff run signoff/{signoff}.toml' first" in failure(capsys)


@pytest.mark.parametrize("column", ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
def test_csv_lacking_a_column_fails(tree, capsys, column):
    print(f"\nreport extraction: an extracted csv without {column} fails", flush=True)
    lines = VIEW_REFERENCES["extracted"].splitlines()
    position = lines[0].split(",").index(column)
    text = "\n".join(",".join(field for number, field in enumerate(line.split(",")) if number != position)
                     for line in lines) + "\n"
    view_tree(tree, references={"extracted": text})
    assert f"missing columns {column}" in failure(capsys)


@pytest.mark.parametrize("view, old, new, message", [
    ("plain", ",110,100", ",1l0,100", "reference.tt.csv:2: unreadable own_ps"),
    ("extracted", ",99,100", ",99,", "reference.tt.csv:7: unreadable kit_ps"),
    ("extracted", ",143,100", ",143,0", "gives no relative error"),
    ("plain", ",cell_rise,0 1,160,", ",cell_rise,0 0,160,", "a second entry of the same cell"),
    ("extracted", "A-Z@!TE_B", "A-Z@TE_B", "has no timing group"),
    ("plain", ",cell_rise,0 1,160,", ",cell_rise,0 1,0,", "is 0, which gives no relative move"),
])
def test_garbled_csv_fails(tree, capsys, view, old, new, message):
    print(f"\nreport extraction: {new!r} in place of {old!r} in the {view} csv fails", flush=True)
    assert VIEW_REFERENCES[view].count(old) == 1
    view_tree(tree, references={view: VIEW_REFERENCES[view].replace(old, new)})
    assert message in failure(capsys)


def test_classes_that_differ_between_views_fail(tree, capsys):
    print("\nreport extraction: an arc that is non-unate in the extracted library alone fails", flush=True)
    group = 'timing () { related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational"; }'
    assert VIEW_LIBRARY.count(group) == 1
    second = group.replace("negative_unate", "positive_unate").replace("}", 'when : "A"; }')
    view_tree(tree, libraries={"extracted": VIEW_LIBRARY.replace(group, f"{group}\n            {second}")})
    assert (f"{INVERTER} A-Y cell_fall at index 0 0 is combinational fall in the plain library but non-unate in "
            "the extracted one") in failure(capsys)


@pytest.mark.parametrize("view", ["plain", "extracted"])
def test_signoff_median_that_disagrees_fails(tree, capsys, view):
    print(f"\nreport extraction: a {view} figure of ff 0.02 % away from the csv's median fails", flush=True)
    view_tree(tree)
    signoff = next(entry.signoff for entry in VIEW_RUNS[HD] if entry.corner == "ff" and entry.view == view)
    name = f"kit_median_error_ff_{view}_pct"
    change_json(Path("build") / "signoff" / signoff / "report.json",
                lambda data: data["figures"].update({name: VIEW_MEDIANS[view] + 0.02}))
    message = failure(capsys)
    assert f"is {VIEW_MEDIANS[view]:.4f} %, but" in message
    assert f"gives {VIEW_MEDIANS[view] + 0.02:.4f} % as {name}" in message


def test_signoff_median_within_its_agreement_passes(tree):
    print("\nreport extraction: a figure 0.005 % away from the csv's median passes and is shown as signoff gives it",
          flush=True)
    view_tree(tree)
    change_json(Path("build") / "signoff" / "emrix_extracted_full" / "report.json",
                lambda data: data["figures"].update({"kit_median_error_tt_extracted_pct": 21.005}))
    assert run() == 0
    assert row_of(OUTPUT.read_text(), "| tt | extracted | 7 |") == \
        "| tt | extracted | 7 | 21.005 % | 21.000 % | +21.0 % | 0 |"


def test_signoff_report_of_another_library_fails(tree, capsys):
    print("\nreport extraction: a signoff report that judged another extracted tt library fails", flush=True)
    view_tree(tree)
    library = "build/lib/sky130_fd_sc_hd/tt_extracted/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
    change_json(Path("build") / "signoff" / "emrix_extracted_full" / "report.json",
                lambda data: data["inputs"].update({library: "0" * 64}))
    assert "did not judge the present" in failure(capsys)


@pytest.mark.parametrize("key, value", [("view", "plain"), ("corner", "tt")])
def test_run_record_of_another_run_fails(tree, capsys, key, value):
    print(f"\nreport extraction: the ss extracted run record with {key} {value} fails", flush=True)
    view_tree(tree)
    change_json(Path("build") / "lib" / HD / "ss_extracted" / "run.json", lambda data: data.update({key: value}))
    assert f"records {key} '{value}'" in failure(capsys)


@pytest.mark.parametrize("key", ["view", "commit", "decks", "transients", "core_seconds"])
def test_run_record_lacking_a_field_fails(tree, capsys, key):
    print(f"\nreport extraction: a plain ff run record without {key} fails", flush=True)
    view_tree(tree)
    change_json(Path("build") / "lib" / HD / "ff" / "run.json", lambda data: data.pop(key))
    assert f"missing {key}" in failure(capsys)


def test_run_record_with_a_garbled_count_fails(tree, capsys):
    print("\nreport extraction: a run record whose transients are a text fails", flush=True)
    view_tree(tree)
    change_json(Path("build") / "lib" / HD / "tt" / "run.json", lambda data: data.update({"transients": "many"}))
    assert "transients is 'many', not a number" in failure(capsys)


def test_missing_corner_fails_unless_left_out(tree, capsys):
    print("\nreport extraction: without the extracted library of ss the report fails, and --corners tt ff leaves "
          "ss out", flush=True)
    view_tree(tree)
    (Path("build") / "lib" / HD / "ss_extracted" / "run.json").unlink()
    message = failure(capsys)
    assert "build/lib/sky130_fd_sc_hd/ss_extracted/run.json not found" in message
    assert "or leave ss out with --corners" in message

    assert run("--corners", "tt", "ff") == 0
    text = OUTPUT.read_text()
    assert "It covers the corners tt and ff and leaves out ss, as --corners asks." in text
    assert "## Corner ss" not in text and "## Corner ff" in text
    assert not OUTPUT.with_name("extraction_hd_ss.png").exists()


def test_missing_signoff_record_fails_unless_left_out(tree, capsys):
    print("\nreport extraction: without signoff's report of the extracted ss and ff corners the report fails, and "
          "--corners tt leaves them out", flush=True)
    view_tree(tree)
    (Path("build") / "signoff" / "emrix_extracted_corners_full" / "report.json").unlink()
    message = failure(capsys)
    assert ("build/signoff/emrix_extracted_corners_full/report.json not found. Run 'signoff run "
            "signoff/emrix_extracted_corners_full.toml', or leave ss out with --corners") in message

    assert run("--corners", "tt") == 0
    assert "It covers the corners tt and leaves out ss and ff, as --corners asks." in OUTPUT.read_text()


def test_unknown_corner_is_refused(tree, capsys):
    print("\nreport extraction: --corners refuses a corner that has no runs", flush=True)
    view_tree(tree)
    with pytest.raises(SystemExit):
        run("--corners", "typ")
    assert "invalid choice: 'typ'" in capsys.readouterr().err
    assert not OUTPUT.exists()


def test_missing_library_fails(tree, capsys):
    print("\nreport extraction: a run record whose library is gone fails", flush=True)
    view_tree(tree)
    (Path("build") / "lib" / HD / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib").unlink()
    assert "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib, named in build/lib/sky130_fd_sc_hd/tt/run.json, not found" in \
        failure(capsys)
