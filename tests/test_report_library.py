"""Library report tests"""

import pytest

from emrix import reader
from emrix.reports import ReportError
from emrix.reports.library import disable_rows, disable_section, limit_rows, ratio
from emrix.reports.records import configuration, kit_of
from report_cases import ROOT, change_json, library_tree, report, write

HD, SG13G2 = "sky130_fd_sc_hd", "sg13g2_stdcell"
TYP = "reports/library_sg13g2_typ.md"
CELL = "sky130_fd_sc_hd__ebufn_2"


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """The sg13g2 records at every corner, read from the working folder as from a repository root."""
    monkeypatch.chdir(tmp_path)
    return library_tree(tmp_path, SG13G2)


def run(*words):
    print(f"  python3 -m emrix report library {' '.join(words)}", flush=True)
    return report("library", *words)


def test_report_of_the_typical_corner(tree):
    print("\nreport library: the records give the median, the worst proof figures, the cells and the lint count",
          flush=True)
    assert run("--config", "configs/ihp_typ.toml") == 0
    text = (tree / TYP).read_text()
    for line in ("kit median error of 17.50 % at typ", "where the bound is 25 %",
                 "| combinational | fall | 4 | 1.50 % | 0.50 % | 2.50 % | 1.00 % |",
                 "| combinational | rise | 4 | 3.25 % | 0.25 % | 0.50 % | 0.12 % |",
                 "| input | rise | 8 | 3.12 % | 1.50 % |", "| sg13g2_inv | Y | 1 combinational | 2 by 2 |",
                 "current_unit of 1mA", "at -2.61 %", "gives 0 findings",
                 "| sg13g2_stdcell__buf/typ/delay/A-Y/rise | the table gives 10 ps | tool: a reason |",
                 "| reference | pass | 1 | 0 |", "| arcs | open | 3 | 1 |", "The 2 open items of the project"):
        print(f"  has: {line}", flush=True)
        assert line in text, f"the report lacks: {line}"
    assert "## Limits against" not in text


def test_kit_error_per_cell_by_hand(tree):
    # Delay errors 10, 20, 30, 50 and 60 % give a median of 30 %, slew errors 4 and 8 % one of 6 %,
    # and the power row stands apart
    print("\nreport library: the medians of the delay and slew entries of each cell against a hand calculation",
          flush=True)
    assert run("--config", "configs/ihp_typ.toml") == 0
    text = (tree / TYP).read_text()
    assert "| sg13g2_inv | 5 | 30.0 % | 2 | 6.0 % |" in text
    assert "| All cells | 5 | 30.0 % | 2 | 6.0 % |" in text
    assert "1 entries of other tables in build/signoff/emrix_ihp_full/models/reference.typ.csv" in text


def test_limits_against_the_base_corner(tree):
    print("\nreport library: a slow library sets its limits beside typ's with the sign of each move", flush=True)
    assert run("--config", "configs/ihp_slow.toml") == 0
    text = (tree / "reports" / "library_sg13g2_slow.md").read_text()
    assert "## Limits against typ" in text
    assert "| sg13g2_inv | Y | max_capacitance | 0.6 | 0.75 | + |" in text
    assert "| sg13g2_inv | A | max_transition | 2.5 | 2.5 | 0 |" in text


def test_limit_moves_in_both_orders():
    print("\nlimit_rows: a limit above, below and equal to typ gets +, - and 0, in either order of the keys", flush=True)
    key_up, key_down, key_same = ("c", "Y", "max_capacitance"), ("c", "A", "max_transition"), ("d", "Z", "max_capacitance")
    base = {key_up: 0.3, key_down: 2.5, key_same: 0.6}
    corner = {key_same: 0.6, key_down: 1.5, key_up: 0.35}
    rows = limit_rows(corner, base, "typ")
    moves = {(row.cell, row.pin, row.limit): row.move for row in rows.itertuples()}
    assert moves == {key_up: "+", key_down: "-", key_same: "0"}
    assert [(row.cell, row.pin, row.limit) for row in rows.itertuples()] == sorted(moves)


def test_limit_without_base_fails():
    print("\nlimit_rows: a pin that the typ library lacks raises", flush=True)
    with pytest.raises(ReportError, match="no value at typ"):
        limit_rows({("c", "Y", "max_capacitance"): 0.3}, {}, "typ")


def test_groups_without_vectors_stand_in_the_open_items(tree, capsys):
    print("\nreport library: a group written without vectors is named, and one missing from the open items fails",
          flush=True)
    config = tree / "configs" / "ihp_typ.toml"
    write(config, config.read_text().replace("\n[kit]", 'ccs_left_out = ["sg13g2_inv__A_Y"]\n\n[kit]'))
    assert run("--config", "configs/ihp_typ.toml") == 1
    assert "writes sg13g2_inv__A_Y without vectors, but signoff/pending names no such group" in capsys.readouterr().err
    with (tree / "signoff" / "pending").open("a") as pending:
        pending.write("next:kit:ihp-sg13g2:typ:ccs:sg13g2_inv__A_Y  written without vectors\n")
    assert run("--config", "configs/ihp_typ.toml") == 0
    assert "stand in `signoff/pending` by name: `sg13g2_inv__A_Y`" in (tree / TYP).read_text()


def test_failed_arc_without_a_row_fails(tree, capsys):
    print("\nreport library: an arc that signoff failed with no pending row fails", flush=True)
    change_json(tree / "build" / "signoff" / "emrix_ihp_full" / "report.json",
                lambda data: data["checks"]["arcs"]["items"][1].pop("pending"))
    assert run("--config", "configs/ihp_typ.toml") == 1
    assert "no row in signoff/pending" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["build/lib/sg13g2_stdcell/typ/run.json",
                                  "build/playback/sg13g2_stdcell/typ/playback.json",
                                  "build/receiver/sg13g2_stdcell/typ/receiver.json",
                                  "build/signoff/emrix_ihp_full/report.json",
                                  "build/signoff/emrix_ihp_full/models/reference.typ.csv",
                                  "build/lib/sg13g2_stdcell/typ/emrix_sg13g2_stdcell__typ.lib",
                                  "signoff/emrix_ihp.limits.toml", "signoff/pending"])
def test_missing_input_fails(tree, capsys, name):
    print(f"\nreport library: without {name} the report fails", flush=True)
    (tree / name).unlink()
    assert run("--config", "configs/ihp_typ.toml") == 1
    assert "not found" in capsys.readouterr().err
    assert not (tree / TYP).exists()


def test_missing_base_run_fails(tree, capsys):
    print("\nreport library: a slow library without the typ run to compare its limits with fails", flush=True)
    (tree / "build" / "lib" / SG13G2 / "typ" / "run.json").unlink()
    assert run("--config", "configs/ihp_slow.toml") == 1
    assert "typ/run.json not found" in capsys.readouterr().err


# name: (change to the tree, words the error must hold)
BROKEN = {
    "signoff of another library": (
        lambda root: change_json(root / "build/signoff/emrix_ihp_full/report.json",
                                 lambda data: data.update(inputs={key: "0" * 64 for key in data["inputs"]})),
        "did not judge the present"),
    "signoff without median": (
        lambda root: change_json(root / "build/signoff/emrix_ihp_full/report.json",
                                 lambda data: data["figures"].clear()), "kit_median_error_typ_plain_pct missing"),
    "garbled proof figure": (
        lambda root: change_json(root / "build/playback/sg13g2_stdcell/typ/playback.json",
                                 lambda data: data["summary"]["classes"][0].update(delay_worst_pct="large")),
        "not a number"),
    "receiver without classes": (
        lambda root: change_json(root / "build/receiver/sg13g2_stdcell/typ/receiver.json",
                                 lambda data: data["summary"].update(classes=[])), "no class rows"),
    "reference of another cell": (
        lambda root: write(root / "build/signoff/emrix_ihp_full/models/reference.typ.csv",
                           (root / "build/signoff/emrix_ihp_full/models/reference.typ.csv").read_text().replace(
                               "sg13g2_inv,", "sg13g2_buf,")), "holds no entries of sg13g2_inv"),
    "run of another corner": (
        lambda root: change_json(root / "build/lib/sg13g2_stdcell/typ/run.json",
                                 lambda data: data.update(corner="slow")), "records corner slow, not typ"),
    "reference item without text": (
        lambda root: change_json(root / "build/signoff/emrix_ihp_full/report.json",
                                 lambda data: data["checks"]["reference"]["items"][0].pop("text")),
        "reference items without their text"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tree, capsys, case):
    change, words = BROKEN[case]
    change(tree)
    status = run("--config", "configs/ihp_typ.toml")
    error = capsys.readouterr().err
    print(f"{case}: report library exits {status}: {error.strip()}", flush=True)
    assert status == 1
    assert words in error
    assert not (tree / TYP).exists()


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    print("\nreport library: a configuration of corner nokit is refused", flush=True)
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "configs" / "nokit.toml", f'corner = "nokit"\ncells = ["sg13g2_inv"]\n\n[kit]\n'
                                               f'file = "{ROOT / "configs" / "kits" / SG13G2}.toml"\n')
    assert run("--config", "configs/nokit.toml", "--signoff", "emrix_ihp") == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_configuration_without_signoff_fails(tree, capsys):
    print("\nreport library: a configuration that no signoff configuration is known to judge needs --signoff",
          flush=True)
    write(tree / "configs" / "case.toml", (tree / "configs" / "ihp_typ.toml").read_text())
    assert run("--config", "configs/case.toml") == 1
    assert "give --signoff" in capsys.readouterr().err


# Disable groups beside the kit's tables

def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def delay(kind, slews, rows):
    lines = ", \\\n".join(f'"{numbers(row)}"' for row in rows)
    return (f'        {kind} ("del") {{\n          index_1 ("{numbers(slews)}");\n'
            f'          index_2 ("{numbers([0.001 * (column + 1) for column in range(len(rows[0]))])}");\n'
            f'          values ({lines});\n        }}\n')


def disable(when, tables):
    when_line = f'        when : "{when}";\n' if when else ""
    return ('      timing () {\n        related_pin : "TE_B";\n        timing_type : three_state_disable;\n'
            + when_line + "".join(tables) + "      }\n")


def library(groups):
    return ('library (test) {\n  lu_table_template ("del") {\n    variable_1 : input_net_transition;\n'
            '    variable_2 : total_output_net_capacitance;\n  }\n  cell ("other") {\n    area : 1;\n  }\n'
            f'  cell ("{CELL}") {{\n    pin ("Z") {{\n      direction : output;\n'
            + "".join(groups) + "    }\n  }\n}\n")


def rows_of(written, kit):
    return disable_rows(reader.parse(written).cell(CELL), reader.parse(kit).cell(CELL))


WRITTEN = library([
    disable("!A", [delay("cell_rise", [0.01, 0.05, 0.1], [[0.030, 0.030], [0.035, 0.035], [0.040, 0.040]])]),
    disable("A", [delay("cell_fall", [0.01, 0.05, 0.1], [[0.020, 0.020], [0.010, 0.010], [-0.010, -0.010]])]),
])
KIT = library([disable("", [
    delay("cell_rise", [0.01, 0.1], [[0.045, 0.047], [0.060, 0.060]]),
    delay("cell_fall", [0.01, 0.1], [[0.040, 0.040], [-0.020, -0.030]]),
])])


def test_disable_rows_against_hand_calculation():
    rows, unmatched = rows_of(WRITTEN, KIT)
    print(f"\ndisable groups: {len(rows)} rows, slews left out {unmatched}", flush=True)
    assert unmatched == pytest.approx([0.05])
    assert [(row["group"], row["table"]) for row in rows] == [
        ("!A", "cell_rise"), ("!A", "cell_rise"), ("A", "cell_fall"), ("A", "cell_fall")]
    assert [row["slew"] for row in rows] == pytest.approx([0.01, 0.1, 0.01, 0.1])

    # kit means over the loads: 46, 60, 40 and -25 ps
    assert [row["kit"] for row in rows] == pytest.approx([46.0, 60.0, 40.0, -25.0])
    assert [row["written"] for row in rows] == pytest.approx([30.0, 40.0, 20.0, -10.0])
    assert [row["kit_spread"] for row in rows] == pytest.approx([2.0, 0.0, 0.0, 10.0])
    assert ratio(rows[0]["written"], rows[0]["kit"]) == "0.65"
    assert ratio(rows[3]["written"], rows[3]["kit"]) == "0.40"
    assert ratio(0.01, 0.0) == "none"


def test_disable_rows_in_the_kit_unit():
    print("\ndisable groups: a kit in ps is read in its own unit", flush=True)
    rows, _ = rows_of(WRITTEN, KIT)
    kit_in_ps = KIT.replace('index_1 ("0.01, 0.1")', 'index_1 ("10, 100")')
    for old, new in (("0.045, 0.047", "45, 47"), ("0.06, 0.06", "60, 60"), ("0.04, 0.04", "40, 40"),
                     ("-0.02, -0.03", "-20, -30")):
        kit_in_ps = kit_in_ps.replace(old, new)
    scaled, _ = disable_rows(reader.parse(WRITTEN).cell(CELL), reader.parse(kit_in_ps).cell(CELL), 1e-9, 1e-12)
    assert [row["kit"] for row in scaled] == pytest.approx([row["kit"] for row in rows])


def test_group_of_the_same_when_is_taken_first():
    print("\ndisable groups: the kit's group of the same when comes before its group without one, in either order",
          flush=True)
    own = delay("cell_rise", [0.01, 0.1], [[0.1, 0.1], [0.2, 0.2]])
    apart = disable("!A", [delay("cell_rise", [0.01, 0.1], [[0.3, 0.3], [0.4, 0.4]])])
    shared = disable("", [delay("cell_rise", [0.01, 0.1], [[0.5, 0.5], [0.6, 0.6]])])
    for groups in ((apart, shared), (shared, apart)):
        rows, _ = rows_of(library([disable("!A", [own])]), library(list(groups)))
        assert [row["kit"] for row in rows] == pytest.approx([300.0, 400.0])
    rows, _ = rows_of(library([disable("A", [own])]), library([apart, shared]))
    assert [row["kit"] for row in rows] == pytest.approx([500.0, 600.0])


def test_missing_and_garbled_disable_groups_fail():
    rise = [delay("cell_rise", [0.01, 0.1], [[0.1, 0.1], [0.2, 0.2]])]
    cases = {
        "no written disable group": (library([]), KIT),
        "no kit group": (WRITTEN, library([disable("B", rise)])),
        "no delay table": (library([disable("!A", [])]), KIT),
        "no kit table of the edge": (WRITTEN, library([disable("", rise)])),
        "no shared slew": (library([disable("!A", [delay("cell_rise", [0.02, 0.2], [[0.1, 0.1], [0.2, 0.2]])])]),
                           KIT),
        "garbled values": (WRITTEN.replace('"0.03, 0.03"', '"0.03, fast"'), KIT),
        "short values": (WRITTEN.replace('"0.04, 0.04"', '"0.04"'), KIT),
        "two groups of one when": (library([disable("!A", rise), disable("!A", rise)]), KIT),
    }
    for name, (written, kit) in cases.items():
        print(f"  {name} must fail", flush=True)
        with pytest.raises((ReportError, reader.LibertyError)):
            rows_of(written, kit)
    with pytest.raises(reader.LibertyError):
        reader.parse(WRITTEN).cell("sky130_fd_sc_hd__nokit_1")


def test_disable_section_needs_the_kit(tmp_path, monkeypatch):
    print("\ndisable groups: no PDK_ROOT, a kit root that is not there and a missing shipped Liberty each fail",
          flush=True)
    config, _, _ = configuration(ROOT / "configs" / "tt.toml")
    written = reader.parse(WRITTEN)
    kit = kit_of(config, tmp_path / "build")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ReportError, match="PDK_ROOT"):
        kit_of(config, tmp_path / "build")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ReportError, match="not found"):
        kit_of(config, tmp_path / "build")
    monkeypatch.setattr(type(kit), "shipped_liberty", property(lambda self: tmp_path / "nokit.lib"))
    with pytest.raises(ReportError, match="nokit.lib not found"):
        disable_section(written, CELL, kit)
