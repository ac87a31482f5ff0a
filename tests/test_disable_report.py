"""Disable groups beside the kit's tables in the tt report"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT_SCRIPT = ROOT / "scripts" / "report_tt.py"
CELL = "sky130_fd_sc_hd__ebufn_2"


def report_module():
    spec = importlib.util.spec_from_file_location("report_tt", REPORT_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    return ('library (test) {\n  cell ("other") {\n    area : 1;\n  }\n'
            f'  cell ("{CELL}") {{\n    pin ("Z") {{\n      direction : output;\n'
            + "".join(groups) + "    }\n  }\n}\n")


def rows_of(report, written, kit):
    return report.disable_rows(report.cell_group(written, CELL, "written"), report.cell_group(kit, CELL, "kit"))


WRITTEN = library([
    disable("!A", [delay("cell_rise", [0.01, 0.05, 0.1], [[0.030, 0.030], [0.035, 0.035], [0.040, 0.040]])]),
    disable("A", [delay("cell_fall", [0.01, 0.05, 0.1], [[0.020, 0.020], [0.010, 0.010], [-0.010, -0.010]])]),
])
KIT = library([disable("", [
    delay("cell_rise", [0.01, 0.1], [[0.045, 0.047], [0.060, 0.060]]),
    delay("cell_fall", [0.01, 0.1], [[0.040, 0.040], [-0.020, -0.030]]),
])])


def test_rows_against_hand_calculation():
    report = report_module()
    rows, unmatched = rows_of(report, WRITTEN, KIT)
    print(f"\ndisable report: {len(rows)} rows, slews left out {unmatched}", flush=True)
    assert unmatched == [0.05]
    assert [(row["group"], row["table"], row["slew"]) for row in rows] == [
        ("!A", "cell_rise", 0.01), ("!A", "cell_rise", 0.1), ("A", "cell_fall", 0.01), ("A", "cell_fall", 0.1)]

    # kit means over the loads: 46, 60, 40 and -25 ps
    assert [row["kit"] for row in rows] == pytest.approx([0.046, 0.060, 0.040, -0.025])
    assert [row["written"] for row in rows] == pytest.approx([0.030, 0.040, 0.020, -0.010])
    assert [row["kit_spread"] for row in rows] == pytest.approx([0.002, 0.0, 0.0, 0.010])
    assert report.ratio(rows[0]["written"], rows[0]["kit"]) == "0.65"
    assert report.ratio(rows[3]["written"], rows[3]["kit"]) == "0.40"
    assert report.ratio(0.01, 0.0) == "none"


def test_group_of_the_same_when_is_taken_first():
    report = report_module()
    own = delay("cell_rise", [0.01, 0.1], [[0.1, 0.1], [0.2, 0.2]])
    apart = disable("!A", [delay("cell_rise", [0.01, 0.1], [[0.3, 0.3], [0.4, 0.4]])])
    shared = disable("", [delay("cell_rise", [0.01, 0.1], [[0.5, 0.5], [0.6, 0.6]])])

    # either order of the kit's groups
    for groups in ((apart, shared), (shared, apart)):
        rows, _ = rows_of(report, library([disable("!A", [own])]), library(list(groups)))
        assert [row["kit"] for row in rows] == pytest.approx([0.3, 0.4])
    rows, _ = rows_of(report, library([disable("A", [own])]), library([apart, shared]))
    assert [row["kit"] for row in rows] == pytest.approx([0.5, 0.6])


def test_missing_and_garbled_inputs_fail():
    report = report_module()
    rise = [delay("cell_rise", [0.01, 0.1], [[0.1, 0.1], [0.2, 0.2]])]
    cases = {
        "no written disable group": (library([]), KIT),
        "no kit group": (WRITTEN, library([disable("B", rise)])),
        "no delay table": (library([disable("!A", [])]), KIT),
        "no shared slew": (library([disable("!A", [delay("cell_rise", [0.02, 0.2], [[0.1, 0.1], [0.2, 0.2]])])]),
                           KIT),
        "garbled values": (WRITTEN.replace('"0.03, 0.03"', '"0.03, fast"'), KIT),
        "short values": (WRITTEN.replace('"0.04, 0.04"', '"0.04"'), KIT),
        "two groups of one when": (library([disable("!A", rise), disable("!A", rise)]), KIT),
    }
    for name, (written, kit) in cases.items():
        print(f"  {name} must fail", flush=True)
        with pytest.raises(report.ReportError):
            rows_of(report, written, kit)
    with pytest.raises(report.ReportError):
        report.cell_group(WRITTEN, "sky130_fd_sc_hd__nokit_1", "written")


def test_section_needs_the_kit_root(tmp_path, monkeypatch):
    report = report_module()
    written = tmp_path / "written.lib"
    written.write_text(WRITTEN)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(report.ReportError, match="PDK_ROOT"):
        report.disable_section(written)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(report.ReportError, match="not found"):
        report.disable_section(written)
