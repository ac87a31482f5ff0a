"""Lint report of the kit's shipped Liberty"""

import gzip
from pathlib import Path

import pandas
import pytest

from emrix.reports import lint_kit as report
from report_cases import report as run_report

CASES = Path(__file__).resolve().parent / "cases" / "lint"

# the kit's sg13g2 typ library at 1.2 V, and its ebufn_2 Z limit, capacitance and largest load index in pF
SG13G2_TYP = "sg13g2_stdcell_typ_1p20V_25C.lib"
EBUFN_LIMIT = 0.6
EBUFN_CAPACITANCE = 0.00595145
EBUFN_LARGEST = 0.604499

# relative step just across a band edge
STEP = 1e-9


def finding(library, cell, pin, limit, largest, relative, unit="ns"):
    value = largest * (1 + relative)
    return {"library": library, "cell": cell, "pin": pin, "limit": limit, "value": value, "source": "pin",
            "kind": "nldm", "largest": largest, "amount": value - largest, "relative": relative, "unit": unit}


def frame(rows):
    return pandas.DataFrame(rows, columns=report.COLUMNS)


def test_bands_at_and_past_each_edge():
    print(f"\nreport lint_kit: a share at {report.MATTERS:g} counts as at or past 1%, one just under it does not; "
          f"a share at {report.ROUNDING:g} leaves the rounding band", flush=True)
    rows = [
        finding("a.lib", "c1", "X", "max_transition", 1.5, report.MATTERS),
        finding("a.lib", "c2", "X", "max_transition", 1.5, report.MATTERS * (1 - STEP)),
        finding("a.lib", "c3", "X", "max_transition", 1.5, report.ROUNDING),
        finding("a.lib", "c4", "X", "max_transition", 1.5, report.ROUNDING * (1 - STEP)),
        finding("a.lib", "c5", "Y", "max_capacitance", 0.3, 2e-7, "pF"),
    ]
    for order in (rows, rows[::-1]):
        bands = {row[0]: row[1:] for row in report.limit_rows(frame(order))}
        print(f"  {bands}", flush=True)
        assert bands["max_transition"][:4] == [4, 1, 2, 1]
        assert bands["max_transition"][4:] == ["1 %", report.share((report.MATTERS * (1 - STEP)
                                                                     + report.ROUNDING) / 2)]
        assert bands["max_capacitance"][:4] == [1, 1, 0, 0]

    # a limit with no finding is a row of zeros
    bands = {row[0]: row[1:] for row in report.limit_rows(frame(rows[:1]))}
    assert bands["max_capacitance"] == [0, 0, 0, 0, "none", "none"]


def test_pins_largest_first_in_either_order():
    print("\nreport lint_kit: pins at or past 1% come largest first, each at the library where it passes most",
          flush=True)
    rows = [
        finding("a.lib", "buf_8", "X", "max_transition", 1.5, 4.1),
        finding("b.lib", "buf_8", "X", "max_transition", 5.0, 9.9),
        finding("a.lib", "a22oi_1", "Y", "max_transition", 1.5, 0.3),
        finding("b.lib", "a22oi_1", "Y", "max_transition", 1.5, 0.02),
        finding("a.lib", "inv_1", "Y", "max_transition", 1.5, 0.005),
    ]
    for order in (rows, rows[::-1]):
        largest, pins = report.pin_rows(frame(order))
        print(f"  {[(row[0], row[6], row[7], row[8]) for row in largest]}", flush=True)
        assert pins == 2
        assert [row[0] for row in largest] == ["buf_8", "a22oi_1"]
        assert largest[0][4:9] == [f"{5.0 * 10.9:.7g} ns", "5 ns", "990 %", "`b.lib`", 2]
        assert largest[1][6:9] == ["30 %", "`a.lib`", 2]
    assert report.pin_rows(frame(rows[-1:])) == ([], 0)


def test_lint_one_reads_plain_and_compressed(tmp_path):
    print("\nreport lint_kit: lint_one gives the same rows for a plain and a gzip copy of the Practical Example",
          flush=True)
    packed = tmp_path / "practical_example.lib.gz"
    with gzip.open(packed, "wt") as handle:
        handle.write((CASES / "practical_example.lib").read_text())
    plain, cells, ccs, _ = report.lint_one(CASES / "practical_example.lib")
    compressed, *_ = report.lint_one(packed)
    assert [dict(row, library="") for row in plain] == [dict(row, library="") for row in compressed]
    assert cells == 1 and ccs > 0 and len(plain) == 1
    assert plain[0]["relative"] == pytest.approx(0.03 / 0.28, rel=1e-9)


@pytest.mark.parametrize("name", ["no_index.lib", "garbled_file.lib"])
def test_unreadable_library_fails(name):
    print(f"\nreport lint_kit: {name} stops the report", flush=True)
    with pytest.raises(report.LintError):
        report.lint_one(CASES / name)


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("\nreport lint_kit: no PDK_ROOT, or a kit root with no shipped Liberty, fails", flush=True)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(report.ReportError, match="PDK_ROOT"):
        report.kit_root()
    with pytest.raises(report.ReportError, match="no sky130_fd_sc_hd Liberty"):
        report.shipped(tmp_path / "nokit")


def test_report_without_a_kit_fails(tmp_path, monkeypatch, capsys):
    print("\nreport lint_kit: the command fails on a kit root with no shipped Liberty and writes nothing", flush=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_report("lint_kit", "--output", str(tmp_path / "lint_kit.md")) == 1
    assert "no sky130_fd_sc_hd Liberty" in capsys.readouterr().err
    assert not (tmp_path / "lint_kit.md").exists()


def kit_tree(root, families):
    """Empty shipped files of the named cell libraries under a made-up kit root."""
    for family, pattern in report.LIBRARIES:
        if family in families:
            path = root / pattern.replace("*", "nokit_tt")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root


def test_shipped_covers_three_cell_libraries(tmp_path):
    print("\nreport lint_kit: hd, hdll and sg13g2 are found in that order; a kit root without sg13g2 fails", flush=True)
    families = [family for family, _ in report.LIBRARIES]
    found = report.shipped(kit_tree(tmp_path / "full", families))
    print(f"  {[(family, path.name) for family, path in found]}", flush=True)
    assert [family for family, _ in found] == ["sky130_fd_sc_hd", "sky130_fd_sc_hdll", "sg13g2_stdcell"]
    with pytest.raises(report.ReportError, match=r"no sg13g2_stdcell Liberty at \$PDK_ROOT/ihp-sg13g2/libs.ref/"):
        report.shipped(kit_tree(tmp_path / "partial", families[:2]))


def test_sg13g2_shipped_libraries_and_three_state_limit():
    print("\nreport lint_kit: every sg13g2 corner of the kit is found, and the typ library's ebufn_2 Z limit with "
          "its capacitance passes its largest load index", flush=True)
    libraries = [path for family, path in report.shipped(report.kit_root()) if family == "sg13g2_stdcell"]
    print(f"  {[path.name for path in libraries]}", flush=True)
    assert {path.name.split("_")[2] for path in libraries} == {"typ", "slow", "fast"}
    typical = next(path for path in libraries if path.name == SG13G2_TYP)
    rows, cells, ccs, seconds = report.lint_one(typical)
    print(f"  {SG13G2_TYP}: {len(rows)} findings, {cells} cells, {ccs} CCS tables in {seconds:.1f} s", flush=True)
    assert cells > 2 and ccs == 0 and rows
    assert {row["library"] for row in rows} == {SG13G2_TYP}
    ebufn = [row for row in rows if (row["cell"], row["pin"], row["limit"]) == ("sg13g2_ebufn_2", "Z",
                                                                                 "max_capacitance")]
    assert len(ebufn) == 1
    assert ebufn[0]["value"] == pytest.approx(EBUFN_LIMIT + EBUFN_CAPACITANCE, rel=1e-9)
    assert ebufn[0]["largest"] == pytest.approx(EBUFN_LARGEST, rel=1e-9)
    assert ebufn[0]["relative"] == pytest.approx((EBUFN_LIMIT + EBUFN_CAPACITANCE) / EBUFN_LARGEST - 1, rel=1e-6)


def test_family_rows_of_each_cell_library():
    print("\nreport lint_kit: each cell library sums its own libraries, and one without findings reads none",
          flush=True)
    results = [("sky130_fd_sc_hd", Path("a.lib"), 10, 0), ("sky130_fd_sc_hd", Path("b.lib"), 10, 0),
               ("sky130_fd_sc_hdll", Path("c.lib.gz"), 8, 0), ("sg13g2_stdcell", Path("d.lib"), 84, 0)]
    rows = [
        finding("a.lib", "buf_8", "X", "max_transition", 1.5, 0.5),
        finding("b.lib", "buf_8", "X", "max_transition", 1.5, 0.002),
        finding("d.lib", "sg13g2_ebufn_2", "Z", "max_capacitance", 0.6, 0.0024, "pF"),
    ]
    for order in (rows, rows[::-1]):
        families = {row[0]: row[1:] for row in report.family_rows(results, frame(order))}
        print(f"  {families}", flush=True)
        assert list(families) == ["sky130_fd_sc_hd", "sky130_fd_sc_hdll", "sg13g2_stdcell"]
        assert families["sky130_fd_sc_hd"] == [2, 2, 1, "50 %", report.share((0.5 + 0.002) / 2)]
        assert families["sky130_fd_sc_hdll"] == [1, 0, 0, "none", "none"]
        assert families["sg13g2_stdcell"] == [1, 1, 0, "0.24 %", "0.24 %"]

    # the report names each cell library and each of its libraries
    text = report.render(results, frame(rows), "python3 -m emrix report lint_kit", "0000000", 1.0)
    assert "| sg13g2_stdcell | 1 | 1 | 0 | 0.24 % | 0.24 % |" in text
    assert "| `d.lib` | 84 | 0 | 1 | 0 | 1 | 0 | 0 |" in text
