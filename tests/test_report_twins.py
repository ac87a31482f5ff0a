"""Twin report tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import report_twins  # noqa: E402
from report_twins import Table, TwinError, compare, limit_rows, lookup, read_library, twin_rows  # noqa: E402

# A table whose four corners of every interval differ
TABLE = Table(np.array([0.1, 0.2, 0.4]), np.array([0.01, 0.02, 0.05]),
              np.array([[1.0, 2.0, 4.0],
                        [3.0, 5.0, 9.0],
                        [6.0, 10.0, 17.0]]))


def test_lookup_off_grid_in_the_last_interval():
    # slew 0.3 is halfway from 0.2 to 0.4, load 0.035 halfway from 0.02 to 0.05:
    # (5 + 9 + 10 + 17) / 4 = 10.25
    value = lookup(TABLE, 0.3, 0.035)
    print(f"lookup at 0.3 ns, 0.035 pF: {value}; by hand 10.25")
    assert value == pytest.approx(10.25)


def test_lookup_off_grid_in_each_axis_alone():
    # slew 0.15 between rows 1 and 2 at load 0.02: (2 + 5) / 2 = 3.5
    # slew 0.4 on the last row, load 0.0125 a quarter into the first interval: 6 + 0.25 * 4 = 7
    print("lookup off grid in slew alone, then in load alone")
    assert lookup(TABLE, 0.15, 0.02) == pytest.approx(3.5)
    assert lookup(TABLE, 0.4, 0.0125) == pytest.approx(7.0)
    assert lookup(TABLE, 0.1, 0.01) == 1.0 and lookup(TABLE, 0.4, 0.05) == 17.0


@pytest.mark.parametrize("slew, load", [(0.09, 0.02), (0.41, 0.02), (0.2, 0.0099), (0.2, 0.051)])
def test_lookup_outside_the_index_fails(slew, load):
    print(f"lookup at {slew} ns, {load} pF: outside the index, TwinError")
    with pytest.raises(TwinError, match="outside the index"):
        lookup(TABLE, slew, load)


def test_compare_at_equal_input_times():
    # hdll index 0.2 with derate 0.75 is a 0.15 ns edge, which the hd table (derate 1.0)
    # reads halfway between its rows 0.1 and 0.2. At load 0.02 that is (2 + 5) / 2 = 3.5.
    hdll = Table(np.array([0.2]), np.array([0.02]), np.array([[4.2]]))
    (row,) = compare(hdll, TABLE, "cell_rise", 0.75, 1.0)
    print(f"delay at hdll index 0.2: hdll {row[2]}, hd {row[3]}, {row[4]:+.2f}%")
    assert row[3] == pytest.approx(3.5)
    assert row[4] == pytest.approx((4.2 - 3.5) / 3.5 * 100)

    # a slew is compared as a 20 to 80% time: 4.2 * 0.75 = 3.15 against 3.5
    (row,) = compare(hdll, TABLE, "rise_transition", 0.75, 1.0)
    print(f"slew at hdll index 0.2: hdll {row[2]}, hd {row[3]}, {row[4]:+.2f}%")
    assert row[2] == pytest.approx(3.15)
    assert row[4] == pytest.approx((3.15 - 3.5) / 3.5 * 100)


def test_compare_leaves_out_points_past_the_hd_index():
    # index 0.1 is a 0.075 ns edge and 0.6 a 0.45 ns one, both outside the hd slews 0.1 to 0.4
    hdll = Table(np.array([0.1, 0.2, 0.6]), np.array([0.02, 0.08]),
                 np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]))
    rows = compare(hdll, TABLE, "cell_fall", 0.75, 1.0)
    print(f"hdll points inside the hd index: {[(row[0], row[1]) for row in rows]}")
    assert [(row[0], row[1]) for row in rows] == [(0.2, 0.02)]


def test_limit_differences_in_both_orders():
    hdll = report_twins.Library(Path("hdll.lib"), 0.75, limits={("inv", "Y", "max_capacitance"): 0.2,
                                                                 ("inv", "A", "max_transition"): 2.0})
    hd = report_twins.Library(Path("hd.lib"), 1.0, limits={("inv", "Y", "max_capacitance"): 0.1,
                                                           ("inv", "A", "max_transition"): 1.6})
    rows = {row["key"][2]: row for row in limit_rows(hdll, hd)}
    print(f"max_capacitance {rows['max_capacitance']['pct']:+.1f}%, "
          f"max_transition {rows['max_transition']['pct']:+.1f}%")
    assert rows["max_capacitance"]["pct"] == pytest.approx(100.0)

    # 2.0 written with derate 0.75 is a 1.5 ns edge, below the hd 1.6 ns
    assert rows["max_transition"]["hdll"] == pytest.approx(1.5)
    assert rows["max_transition"]["pct"] == pytest.approx((1.5 - 1.6) / 1.6 * 100)


LIBRARY = """library ("case") {
    slew_derate_from_library : 0.75;
    cell ("lib__inv") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                cell_rise ("table") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("1, 2, 4", "3, 5, 9", "6, 10, 17");
                }
            }
        }
    }
}
"""


def test_library_reads(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY)
    library = read_library(path)
    print(f"case.lib: derate {library.derate}, groups {list(library.groups)}")
    assert library.derate == 0.75
    table = library.groups[("inv", "Y", "A", "combinational", "")]["cell_rise"]
    assert np.array_equal(table.values, TABLE.values)
    assert library.limits == {("inv", "Y", "max_capacitance"): 0.05}


# name: (change to the case library, words the error must hold)
GARBLED = {
    "short_row": ('"6, 10, 17"', '"6, 10"', "do not fit"),
    "word_in_values": ('"3, 5, 9"', '"3, five, 9"', "not a list of numbers"),
    "no_derate": ("    slew_derate_from_library : 0.75;\n", "", "no slew_derate_from_library"),
    "open_group": ("    }\n}\n", "    }\n", "does not parse"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_library_fails(tmp_path, case):
    old, new, words = GARBLED[case]
    assert old in LIBRARY
    path = tmp_path / f"{case}.lib"
    path.write_text(LIBRARY.replace(old, new, 1))
    print(f"{case}: read_library raises TwinError with '{words}'")
    with pytest.raises(TwinError, match=words):
        read_library(path)


def test_missing_library_and_twin(tmp_path):
    print("absent file, and an hdll group without an hd twin: TwinError")
    with pytest.raises(TwinError, match="not found"):
        read_library(tmp_path / "absent.lib")
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY)
    hdll = read_library(path)
    other = read_library(path)
    other.groups = {("inv", "Y", "B", "combinational", ""): {}}
    with pytest.raises(TwinError, match="no hd twin"):
        twin_rows(hdll, other)


def test_one_twin_figure_by_hand():
    """clkinv_8 cell_fall at the reference point, worked by hand from the two samples' tables.

    The hdll index 0.122474 ns at 0.07716227 pF holds 0.0982794 ns. Its 20 to 80% time is
    0.122474 * 0.75 = 0.0918555 ns, which lies between the hd slews 0.0531329 and 0.122474
    (fraction 0.0387226 / 0.0693411 = 0.558436). The load lies between the hd loads 0.0509
    and 0.09845378 (fraction 0.02626227 / 0.04755378 = 0.552269). The four hd entries are
    0.0618076 and 0.0929885 at the lower slew, 0.0862059 and 0.118703 at the upper one:
    lower row 0.0618076 + 0.552269 * 0.0311809 = 0.0790279,
    upper row 0.0862059 + 0.552269 * 0.0324971 = 0.1041530,
    hd delay 0.0790279 + 0.558436 * 0.0251251 = 0.0930587 ns, so the hdll twin is
    (0.0982794 - 0.0930587) / 0.0930587 = +5.61% slower.
    """
    hd = read_library(ROOT / "samples" / "emrix_clkinv_8_tt.lib")
    hdll = read_library(ROOT / "samples" / "emrix_hdll_clkinv_8_tt.lib")
    key = ("clkinv_8", "Y", "A", "combinational", "")
    rows = compare(hdll.groups[key]["cell_fall"], hd.groups[key]["cell_fall"], "cell_fall", hdll.derate, hd.derate)
    (row,) = [row for row in rows if row[0] == 0.122474 and row[1] == 0.07716227]
    print(f"clkinv_8 cell_fall: hdll {row[2]:.7f} ns, hd {row[3]:.7f} ns, {row[4]:+.2f}%; "
          "by hand 0.0982794, 0.0930587, +5.61%")
    assert row[2] == pytest.approx(0.0982794, abs=1e-7)
    assert row[3] == pytest.approx(0.0930587, abs=2e-7)
    assert row[4] == pytest.approx(5.61, abs=0.01)

    # the committed report gives the same figure at its reference point
    report = (ROOT / "reports" / "twins_tt.md").read_text()
    line = [line for line in report.splitlines() if line.startswith("| clkinv_8 | A to Y | cell_fall |")]
    assert len(line) == 1
    cells = [cell.strip() for cell in line[0].strip("|").split("|")]
    print(f"report row: {cells[3:7]}")
    assert cells[3:7] == ["0.07716", "98.28", "93.06", "+5.6%"]
