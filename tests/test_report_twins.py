"""Twin report tests"""

import numpy as np
import pytest

from emrix import reader
from emrix.reports import ReportError
from emrix.reports.twins import Twin, compare, left_out_text, limit_rows, twin_medians, twin_rows
from report_cases import ROOT, change_json, report, write, write_json

SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")

# A table whose four corners of every interval differ
TABLE = reader.Table("cell_rise", SLEW_LOAD, (np.array([0.1, 0.2, 0.4]), np.array([0.01, 0.02, 0.05])),
                     np.array([[1.0, 2.0, 4.0],
                               [3.0, 5.0, 9.0],
                               [6.0, 10.0, 17.0]]))


class Units:
    """A twin's units for compare: ns, pF and a derate."""

    def __init__(self, derate):
        self.derate, self.time, self.capacitance = derate, 1e-9, 1e-12

    def physical(self, value, kind):
        return Twin.physical(self, value, kind)


def one_point(slew, load, value):
    return reader.Table("cell_rise", SLEW_LOAD, (np.array([slew]), np.array([load])), np.array([[value]]))


def test_lookup_off_grid_in_the_last_interval():
    # slew 0.3 is halfway from 0.2 to 0.4, load 0.035 halfway from 0.02 to 0.05:
    # (5 + 9 + 10 + 17) / 4 = 10.25
    value = TABLE.at(slew=0.3, load=0.035)
    print(f"\nlookup at 0.3 ns, 0.035 pF: {value}; by hand 10.25", flush=True)
    assert value == pytest.approx(10.25)


def test_lookup_off_grid_in_each_axis_alone():
    # slew 0.15 between rows 1 and 2 at load 0.02: (2 + 5) / 2 = 3.5
    # slew 0.4 on the last row, load 0.0125 a quarter into the first interval: 6 + 0.25 * 4 = 7
    print("\nlookup off grid in slew alone, then in load alone", flush=True)
    assert TABLE.at(slew=0.15, load=0.02) == pytest.approx(3.5)
    assert TABLE.at(slew=0.4, load=0.0125) == pytest.approx(7.0)
    assert TABLE.at(slew=0.1, load=0.01) == 1.0 and TABLE.at(slew=0.4, load=0.05) == 17.0


@pytest.mark.parametrize("slew, load", [(0.09, 0.02), (0.41, 0.02), (0.2, 0.0099), (0.2, 0.051)])
def test_lookup_outside_the_index_fails(slew, load):
    print(f"\nlookup at {slew} ns, {load} pF: outside the index, OutsideTable", flush=True)
    with pytest.raises(reader.OutsideTable, match="outside the table"):
        TABLE.at(slew=slew, load=load)


def test_compare_at_equal_input_times():
    # hdll index 0.2 with derate 0.75 is a 0.15 ns edge, which the hd table (derate 1.0)
    # reads halfway between its rows 0.1 and 0.2. At load 0.02 that is (2 + 5) / 2 = 3.5.
    ((row,), outside) = compare(one_point(0.2, 0.02, 4.2), TABLE, "cell_rise", Units(0.75), Units(1.0))
    print(f"\ndelay at hdll index 0.2: hdll {row['hdll']} ps, hd {row['hd']} ps, {row['pct']:+.2f}%", flush=True)
    assert outside == []
    assert row["hd"] == pytest.approx(3500.0)
    assert row["pct"] == pytest.approx((4.2 - 3.5) / 3.5 * 100)

    # a slew is compared as a 20 to 80% time: 4.2 * 0.75 = 3.15 against 3.5
    ((row,), _) = compare(one_point(0.2, 0.02, 4.2), TABLE, "rise_transition", Units(0.75), Units(1.0))
    print(f"slew at hdll index 0.2: hdll {row['hdll']} ps, hd {row['hd']} ps, {row['pct']:+.2f}%", flush=True)
    assert row["hdll"] == pytest.approx(3150.0)
    assert row["pct"] == pytest.approx((3.15 - 3.5) / 3.5 * 100)


def test_compare_counts_and_names_points_past_the_hd_index():
    # index 0.1 is a 0.075 ns edge and 0.6 a 0.45 ns one, both outside the hd slews 0.1 to 0.4,
    # and the load 0.08 lies past the hd loads 0.01 to 0.05
    hdll = reader.Table("cell_fall", SLEW_LOAD, (np.array([0.1, 0.2, 0.6]), np.array([0.02, 0.08])),
                        np.array([[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]))
    rows, outside = compare(hdll, TABLE, "cell_fall", Units(0.75), Units(1.0))
    print(f"\nhdll points inside the hd index: {[(row['slew'], row['load']) for row in rows]}; left out {outside}",
          flush=True)
    assert [(row["slew"], row["load"]) for row in rows] == [pytest.approx((0.2, 0.02))]
    assert len(outside) == 5
    text = left_out_text(outside, 2)
    print(f"  named: {text}", flush=True)
    assert text == "0.1 ns at every load; 0.2 ns at 0.08 pF; 0.6 ns at every load"
    assert left_out_text([], 2) == "none"


def test_limit_differences_in_both_orders():
    print("\nlimits: the difference of each hdll limit from its hd twin, max_transition as a 20 to 80% time",
          flush=True)
    hdll, hd = Units(0.75), Units(1.0)
    hdll.limits = {("inv", "Y", "max_capacitance"): 0.2, ("inv", "A", "max_transition"): 2.0}
    hd.limits = {("inv", "A", "max_transition"): 1.6, ("inv", "Y", "max_capacitance"): 0.1}
    rows = {row["key"][2]: row for row in limit_rows(hdll, hd)}
    print(f"  max_capacitance {rows['max_capacitance']['pct']:+.1f}%, "
          f"max_transition {rows['max_transition']['pct']:+.1f}%", flush=True)
    assert rows["max_capacitance"]["pct"] == pytest.approx(100.0)

    # 2.0 written with derate 0.75 is a 1.5 ns edge, below the hd 1.6 ns
    assert rows["max_transition"]["hdll"] == pytest.approx(1.5)
    assert rows["max_transition"]["pct"] == pytest.approx((1.5 - 1.6) / 1.6 * 100)


# A library with one two-axis table and a released output's scalar transition, which has no index
LIBRARY = """library ("case") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    slew_derate_from_library : 0.75;
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("lib__inv") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("1, 2, 4", "3, 5, 9", "6, 10, 17");
                }
                fall_transition ("scalar") {
                    values ("0.01");
                }
            }
        }
    }
}
"""


def test_library_reads(tmp_path):
    print("\ntwins: a library gives its derate, units, two-axis tables and limits", flush=True)
    twin = Twin(write(tmp_path / "case.lib", LIBRARY))
    print(f"  derate {twin.derate}, groups {list(twin.groups)}", flush=True)
    assert twin.derate == 0.75 and twin.time == 1e-9 and twin.capacitance == 1e-12
    tables = twin.groups[("inv", "Y", "A", "combinational", "")]
    assert list(tables) == ["cell_fall"]
    assert np.array_equal(tables["cell_fall"].values, TABLE.values)
    assert twin.limits == {("inv", "Y", "max_capacitance"): 0.05}


# name: (change to the case library, words the error must hold)
GARBLED = {
    "short_row": ('"6, 10, 17"', '"6, 10"', "do not fit"),
    "word_in_values": ('"3, 5, 9"', '"3, five, 9"', "not a list of numbers"),
    "no_derate": ("    slew_derate_from_library : 0.75;\n", "", "no slew_derate_from_library"),
    "no_time_unit": ('    time_unit : "1ns";\n', "", "no time_unit"),
    "open_group": ("    }\n}\n", "    }\n", "does not parse"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_library_fails(tmp_path, case):
    old, new, words = GARBLED[case]
    assert old in LIBRARY
    print(f"\n{case}: reading the library raises ReportError with '{words}'", flush=True)
    with pytest.raises(ReportError, match=words):
        Twin(write(tmp_path / f"{case}.lib", LIBRARY.replace(old, new, 1)))


def test_missing_library_and_twin(tmp_path):
    print("\ntwins: an absent file, and an hdll group without an hd twin, fail", flush=True)
    with pytest.raises(ReportError, match="not found"):
        Twin(tmp_path / "absent.lib")
    path = write(tmp_path / "case.lib", LIBRARY)
    hdll, other = Twin(path), Twin(path)
    other.groups = {("inv", "Y", "B", "combinational", ""): {}}
    with pytest.raises(ReportError, match="no hd twin"):
        twin_rows(hdll, other)


def test_report_needs_every_twin(tmp_path, capsys):
    print("\nreport twins: runs without the full set of twins fail", flush=True)
    for folder in ("sky130_fd_sc_hdll/tt", "sky130_fd_sc_hd/tt"):
        library = write(tmp_path / "build" / "lib" / folder / "case.lib", LIBRARY)
        write_json(tmp_path / "build" / "lib" / folder / "run.json", {
            "commit": "abc1234", "ngspice": "ngspice-45", "library": str(library), "cells": ["inv"], "decks": 1,
            "simulated_decks": 1, "cached_decks": 0})
    assert report("twins", "--build", str(tmp_path / "build"), "--output", str(tmp_path / "twins.md")) == 1
    assert "the runs lack twins" in capsys.readouterr().err
    assert not (tmp_path / "twins.md").exists()


def test_one_twin_figure_by_hand():
    """clkinv_8 cell_fall at the reference point, worked by hand from the two samples' tables.

    The hdll index 0.122474 ns at 0.07716227 pF holds 0.0982862 ns. Its 20 to 80% time is
    0.122474 * 0.75 = 0.0918555 ns, which lies between the hd slews 0.0531329 and 0.122474
    (fraction 0.0387226 / 0.0693411 = 0.558436). The load lies between the hd loads 0.0509
    and 0.09845378 (fraction 0.02626227 / 0.04755378 = 0.552265). The four hd entries are
    0.0618077 and 0.0929883 at the lower slew, 0.0862109 and 0.118703 at the upper one:
    lower row 0.0618077 + 0.552265 * 0.0311806 = 0.0790276,
    upper row 0.0862109 + 0.552265 * 0.0324921 = 0.1041551,
    hd delay 0.0790276 + 0.558436 * 0.0251275 = 0.0930598 ns, so the hdll twin is
    (0.0982862 - 0.0930598) / 0.0930598 = +5.62% slower.
    """
    hd = Twin(ROOT / "samples" / "emrix_clkinv_8_tt.lib")
    hdll = Twin(ROOT / "samples" / "emrix_hdll_clkinv_8_tt.lib")
    key = ("clkinv_8", "Y", "A", "combinational", "")
    rows, _ = compare(hdll.groups[key]["cell_fall"], hd.groups[key]["cell_fall"], "cell_fall", hdll, hd)
    (row,) = [row for row in rows if row["slew"] == pytest.approx(0.122474) and row["load"] == pytest.approx(0.07716227)]
    print(f"\nclkinv_8 cell_fall: hdll {row['hdll']:.4f} ps, hd {row['hd']:.4f} ps, {row['pct']:+.2f}%; "
          "by hand 98.2862, 93.0598, +5.62%", flush=True)
    assert row["hdll"] == pytest.approx(98.2862, abs=1e-4)
    assert row["hd"] == pytest.approx(93.0598, abs=2e-4)
    assert row["pct"] == pytest.approx(5.62, abs=0.01)

    # the committed report gives the same figure at its reference point
    committed = (ROOT / "reports" / "twins_hdll_tt.md").read_text()
    line = [line for line in committed.splitlines() if line.startswith("| clkinv_8 | A to Y | cell_fall |")]
    assert len(line) == 1
    cells = [cell.strip() for cell in line[0].strip("|").split("|")]
    print(f"  report row: {cells[3:7]}", flush=True)
    assert cells[3:7] == ["0.07716", "98.29", "93.06", "+5.6%"]


# A twin of one inverter with two delay tables and a slew table over the loads 0.01, 0.02 and 0.05 pF
TWIN_LIBRARY = """library ("case") {{
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    slew_derate_from_library : {derate};
    lu_table_template ("delay") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    cell ("lib__inv") {{
        pin ("A") {{
            direction : "input";
            max_transition : {transition};
        }}
        pin ("Y") {{
            direction : "output";
            max_capacitance : 0.05;
            max_transition : {transition};
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
{tables}
            }}
        }}
    }}
}}
"""
LOADS = (0.01, 0.02, 0.05)
HD_SLEWS = (0.05, 0.1, 0.2, 0.4)
HDLL_SLEWS = (0.1, 0.2, 0.4)


def delay(time, load):
    """Delay of the hd twin in ns, linear in the input's 20 to 80% time and the load, so bilinear reads it exactly."""
    return 0.1 + 0.5 * time + 2 * load


def output_slew(time, load):
    """20 to 80% time of the hd twin's output in ns, linear as the delay."""
    return 0.02 + 0.25 * time + load


def table_group(name, slews, value):
    rows = ", ".join('"' + ", ".join(f"{value(slew, load):.12g}" for load in LOADS) + '"' for slew in slews)
    return (f'                {name} ("delay") {{\n                    index_1 ("{", ".join(map(str, slews))}");\n'
            f'                    index_2 ("{", ".join(map(str, LOADS))}");\n'
            f"                    values ({rows});\n                }}")


def hd_library():
    tables = [table_group("cell_rise", HD_SLEWS, delay), table_group("cell_fall", HD_SLEWS, delay),
              table_group("fall_transition", HD_SLEWS, output_slew)]
    return TWIN_LIBRARY.format(derate=1, transition=1.5, tables="\n".join(tables))


def hdll_library(rise, fall, slew):
    """The hdll twin: each delay table is the hd delay at the same input edge times the factor of its slew row,
    and the slew table the hd slew times one factor, written over the derate 0.75."""
    tables = [table_group(name, HDLL_SLEWS, lambda index, load, factors=factors: factors[HDLL_SLEWS.index(index)]
                          * delay(0.75 * index, load)) for name, factors in (("cell_rise", rise), ("cell_fall", fall))]
    tables.append(table_group("fall_transition", HDLL_SLEWS,
                              lambda index, load: slew * output_slew(0.75 * index, load) / 0.75))
    return TWIN_LIBRARY.format(derate=0.75, transition=2.0, tables="\n".join(tables))


# Factors of each view: the rise and fall delay of each slew row and the slew
VIEW_FACTORS = {"plain": ((1.0, 1.02, 1.04), (1.1, 1.2, 1.3), 1.05),
                "extracted": ((1.05, 1.06, 1.07), (1.2, 1.3, 1.4), 1.08)}


def view_tree(root, views=("plain", "extracted")):
    """Run records and libraries of both twins in each view, under root/build/lib."""
    for view in views:
        suffix = "" if view == "plain" else f"_{view}"
        for library, text in (("sky130_fd_sc_hdll", hdll_library(*VIEW_FACTORS[view])),
                              ("sky130_fd_sc_hd", hd_library())):
            folder = root / "build" / "lib" / library / f"tt{suffix}"
            path = write(folder / "case.lib", text)
            write_json(folder / "run.json", {
                "commit": "abc1234", "ngspice": "ngspice-45", "view": view, "library": str(path),
                "cells": ["clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "ebufn_2"], "decks": 3,
                "simulated_decks": 3, "cached_decks": 0})
    return root / "build"


def row_of(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    print(f"  {rows}", flush=True)
    assert len(rows) == 1
    return rows[0]


def test_both_views_from_records(tmp_path):
    # The plain cell_fall at hdll index 0.1 ns and 0.02 pF is an edge of 0.075 ns, where the hd delay is
    # 0.1 + 0.5 * 0.075 + 2 * 0.02 = 0.1775 ns and the hdll one 1.1 times that, 195.25 ps, shown as 195.3:
    # +10 %. Its rows drift +10, +20 and +30 %, median +20 %, and the largest difference is 0.3 * 0.35 ns
    # = +105 ps at 0.4 ns and 0.05 pF. Pooled over cell_rise and cell_fall the plain delays drift 0 2 4 10 20 30 % three
    # times each, median (4 + 10) / 2 = +7 %, the extracted ones 5 6 7 20 30 40 %, median +13.5 %
    print("\nreport twins: both views of one twin, each in its own section, and side by side", flush=True)
    build = view_tree(tmp_path)
    output = tmp_path / "twins.md"
    assert report("twins", "--build", str(build), "--output", str(output)) == 0
    text = output.read_text()
    assert "It covers both netlist views" in text
    assert text.index("## Plain view") < text.index("## Extracted view") < text.index("## Both views")
    assert row_of(text, "| inv | A to Y | cell_fall |") == (
        "| inv | A to Y | cell_fall | 0.02 | 195.3 | 177.5 | +10.0% | +20.0% (9 points) | +105 ps (+30.0%) at 0.4 ns, "
        "0.05 pF | none |")
    assert row_of(text, "| inv (extracted) | A to Y | cell_fall |").startswith(
        "| inv (extracted) | A to Y | cell_fall | 0.02 | 213 | 177.5 | +20.0% | +30.0% (9 points) |")
    assert row_of(text, "| inv | Y | max_transition (ns) |") == (
        "| inv | Y | max_transition (ns) | 1.5 | 1.5 | +0.0% |")
    assert row_of(text, "| Twin |") == "| Twin | Delay, plain | Delay, extracted | Slew, plain | Slew, extracted |"
    assert row_of(text, "| inv | +") == ("| inv | +7.0% (18 points) | +13.5% (18 points) | +5.0% (9 points) | "
                                          "+8.0% (9 points) |")


def test_missing_extracted_view_fails_unless_left_out(tmp_path, capsys):
    print("\nreport twins: without the extracted libraries the report fails, and --views plain covers the plain "
          "view alone", flush=True)
    build = view_tree(tmp_path, views=("plain",))
    output = tmp_path / "twins.md"
    assert report("twins", "--build", str(build), "--output", str(output)) == 1
    message = capsys.readouterr().err
    print(f"  {message.strip()}", flush=True)
    assert "sky130_fd_sc_hdll/tt_extracted/run.json not found" in message and "--views plain" in message
    assert not output.exists()
    assert report("twins", "--build", str(build), "--output", str(output), "--views", "plain") == 0
    text = output.read_text()
    assert "It covers the plain view alone, as --views asks" in text
    assert "## Extracted view" not in text and "## Both views" not in text


def test_extracted_record_of_another_view_fails(tmp_path, capsys):
    print("\nreport twins: a run record under the extracted folder that records the plain view fails", flush=True)
    build = view_tree(tmp_path)
    change_json(build / "lib" / "sky130_fd_sc_hd" / "tt_extracted" / "run.json",
                lambda data: data.update(view="plain"))
    assert report("twins", "--build", str(build), "--output", str(tmp_path / "twins.md")) == 1
    assert "records view 'plain', not 'extracted'" in capsys.readouterr().err
    assert not (tmp_path / "twins.md").exists()


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_extracted_library_fails(tmp_path, capsys, case):
    old, new, words = GARBLED[case]
    print(f"\nreport twins: {case} in the extracted hd library fails with '{words}'", flush=True)
    build = view_tree(tmp_path)
    write(build / "lib" / "sky130_fd_sc_hd" / "tt_extracted" / "case.lib", LIBRARY.replace(old, new, 1))
    assert report("twins", "--build", str(build), "--output", str(tmp_path / "twins.md")) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "twins.md").exists()


def test_twin_medians_in_both_orders():
    print("\ntwins: the median of a twin pools every point of its delay tables, whatever their order", flush=True)
    first = {"key": ("inv", "Y", "A", "combinational", ""), "kind": "cell_rise", "pcts": [1.0, 9.0, 2.0]}
    second = {"key": ("inv", "Y", "A", "combinational", ""), "kind": "cell_fall", "pcts": [-4.0]}
    slew = {"key": ("inv", "Y", "A", "combinational", ""), "kind": "fall_transition", "pcts": [3.0, -1.0]}
    for rows in ([first, second, slew], [slew, second, first]):
        medians = twin_medians(rows)
        print(f"  {[row['kind'] for row in rows]}: {medians}", flush=True)
        assert medians[("inv", "delay")] == (1.5, 4) and medians[("inv", "slew")] == (1.0, 2)
    assert twin_medians([first])[("inv", "slew")] == (None, 0)
