"""Liberty reader and table lookup"""

import gzip
import math
import re
from pathlib import Path

import numpy as np
import pytest

from emrix import reader
from emrix.reader import LibertyError, Table

CASES = Path(__file__).resolve().parent / "cases"
LINT = CASES / "lint"
CCS = CASES / "ccs"

SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")
LOAD_SLEW = SLEW_LOAD[::-1]

# indexes of the templates of the template cases
DELAY_SLEWS = [0.01, 0.5, 1.5]
DELAY_LOADS = [0.001, 0.1, 0.35]
RECEIVER_SLEWS = [0.01, 0.6, 1.2]

# float bound of a hand calculation
EXACT = 1e-12


def edited(tmp_path, case, old, new, count=1):
    """A copy of a case with one text replaced, after checking how often it occurs."""
    text = case.read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {case.name}"
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


# Library header

def test_header_units_and_defaults():
    print("\nreader: femtofarad.lib keeps its units, defaults and indexes as written", flush=True)
    library = reader.read(LINT / "femtofarad.lib")
    assert library.name == "femtofarad"
    assert library.units["capacitance"] == "1ff" and library.units["time"] == "1ps"
    assert library.unit("capacitance") == "fF" and library.unit("time") == "ps"
    assert library.default_max_capacitance == 300.0 and library.default_max_transition == 1500.0
    assert library.number("default_max_capacitance") == 300.0

    pin = library.cell("femtofarad__buf_1").pin("Y")
    assert pin.max_capacitance == 310.0 and pin.max_transition == 1500.0
    table = pin.timing[0].tables["receiver_capacitance2_rise"]
    assert table.loads.tolist() == [1.0, 100.0, 280.0] and table.slews.tolist() == [10.0, 700.0, 1500.0]
    print(f"  units {library.units}, Y receiver_capacitance2_rise loads {table.loads.tolist()} fF", flush=True)

    print("reader: a library without defaults has none", flush=True)
    plain = reader.read(LINT / "practical_example.lib")
    assert plain.default_max_capacitance is None and plain.default_max_transition is None
    assert plain.unit("capacitance") == "pF" and plain.unit("time") == "ns"


# Indexes from templates

def test_tables_take_their_indexes_from_the_template():
    print("\nreader: 2-D timing tables and 1-D pin receiver tables with no index of their own", flush=True)
    cell = reader.read(LINT / "template_index.lib").cell("template_index__buf_1")
    timing = cell.pin("Y").timing[0]
    assert sorted(timing.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for name, table in timing.tables.items():
        print(f"  {name}: slews {table.slews.tolist()}, loads {table.loads.tolist()}", flush=True)
        assert table.variables == SLEW_LOAD and table.template == "delay_3_3"
        assert table.slews.tolist() == DELAY_SLEWS and table.loads.tolist() == DELAY_LOADS
        assert table.values.shape == (3, 3)
    assert timing.tables["cell_rise"].values[2, 1] == 0.6

    [receiver] = cell.pin("A").receivers
    assert sorted(receiver.tables) == sorted(f"receiver_capacitance{window}_{edge}" for window in (1, 2)
                                             for edge in ("rise", "fall"))
    for name, table in receiver.tables.items():
        assert table.slews.tolist() == RECEIVER_SLEWS and len(table.loads) == 0 and table.values.shape == (3,)
    assert receiver.tables["receiver_capacitance2_rise"].values.tolist() == [0.0022, 0.0023, 0.0024]
    print(f"  pin receiver tables: slews {RECEIVER_SLEWS}", flush=True)


def test_own_index_overrides_one_axis_only():
    print("\nreader: a table's own index replaces the template's on its axis and keeps the other", flush=True)
    timing = reader.read(LINT / "override_one_axis.lib").cell("override_one_axis__buf_1").pin("Y").timing[0]
    rise, fall = timing.tables["cell_rise"], timing.tables["cell_fall"]
    print(f"  cell_rise: slews {rise.slews.tolist()}, loads {rise.loads.tolist()}", flush=True)
    assert rise.slews.tolist() == DELAY_SLEWS and rise.loads.tolist() == [0.001, 0.2, 0.28]
    print(f"  cell_fall: slews {fall.slews.tolist()}, loads {fall.loads.tolist()}", flush=True)
    assert fall.slews.tolist() == [0.01, 0.6, 1.2] and fall.loads.tolist() == DELAY_LOADS
    assert timing.tables["rise_transition"].slews.tolist() == DELAY_SLEWS


def test_vectors_and_a_time_index_from_the_template(tmp_path):
    print("\nreader: output_current vectors of good.lib, and an index_3 taken from the template", flush=True)
    [timing] = reader.read(CCS / "good.lib").cell("case_inv").pin("Y").timing
    vectors = timing.currents["output_current_rise"]
    assert [(vector.slew, vector.load) for vector in vectors] == [(0.1, 0.01), (0.5, 0.01), (0.1, 0.05), (0.5, 0.05)]
    last = vectors[-1]
    assert last.reference_time == 0.26
    assert last.times.tolist() == [0.29, 0.4, 0.6, 0.8, 0.99]
    assert last.currents.tolist() == [0.04, 0.2, 0.25, 0.08, 0.01]

    # the template's index_3 stands in for a vector that gives none
    path = edited(tmp_path, CCS / "no_index_3.lib", '        variable_3 : "time";\n',
                  '        variable_3 : "time";\n        index_3("0.06, 0.07, 0.09, 0.12");\n')
    [vector] = reader.read(path).cell("case_inv").pin("Y").timing[0].currents["output_current_rise"]
    print(f"  times from the template: {vector.times.tolist()}", flush=True)
    assert vector.times.tolist() == [0.06, 0.07, 0.09, 0.12]


def test_compressed_library_reads_the_same(tmp_path):
    print("\nreader: a gzip copy of template_index.lib reads the same as the plain file", flush=True)
    packed = tmp_path / "template_index.lib.gz"
    with gzip.open(packed, "wt") as handle:
        handle.write((LINT / "template_index.lib").read_text())
    plain, compressed = reader.read(LINT / "template_index.lib"), reader.read(packed)
    first = plain.cell("template_index__buf_1").pin("Y").timing[0].tables["cell_fall"]
    second = compressed.cell("template_index__buf_1").pin("Y").timing[0].tables["cell_fall"]
    assert np.array_equal(first.values, second.values) and np.array_equal(first.loads, second.loads)


# Missing and garbled input

@pytest.mark.parametrize("case, message", [
    (LINT / "no_index.lib",
     "no_index__buf_1 Y timing from A cell_rise: no index_1 of its own or in template delay_2_2"),
    (LINT / "missing_index.lib",
     "missing_index__buf_1 Y timing from A cell_rise: no index_2 of its own or in template delay_2_2"),
    (LINT / "garbled_file.lib", "garbled_file.lib: does not parse"),
    (LINT / "garbled_index.lib", "garbled_index__buf_1 Y timing from A cell_rise index_2: not a list of numbers"),
    (LINT / "garbled_limit.lib", "garbled_limit__buf_1 Y max_capacitance: not a number: 0.1O"),
    (CCS / "no_index_3.lib", "case_inv Y timing from A output_current_rise vector: no index_3 of its own or in "
                             "template ccs_current"),
    (CCS / "times_not_increasing.lib", "output_current_rise vector index_3: does not increase"),
    (CCS / "garbled_reference_time.lib", "reference_time: not a number"),
    (CASES / "nokit.lib", "nokit.lib: Liberty file not found"),
    (CASES, "cannot be read"),
], ids=["no_index", "missing_index", "garbled_file", "garbled_index", "garbled_limit", "no_index_3",
        "times_not_increasing", "garbled_reference_time", "absent", "folder"])
def test_refuses_missing_and_garbled_input(case, message):
    print(f"\nreader: {case.name} fails naming '{message}'", flush=True)
    with pytest.raises(LibertyError, match=re.escape(message)):
        reader.read(case)


@pytest.mark.parametrize("old, new, message", [
    ('values("0.02, 0.31, 0.98", "0.09, 0.38, 1.05", "0.18, 0.47, 1.14")',
     'values("0.02, 0.31, 0.98", "0.09, 0.38, 1.05")', "cell_fall: values do not fit the 3 by 3 index"),
    ('index_1("0.01, 0.5, 1.5");\n        index_2', 'index_1("0.01, 1.5, 0.5");\n        index_2',
     "lu_table_template delay_3_3 index_1: does not increase"),
    ('cell_rise ("delay_3_3")', 'cell_rise ("delay_4_4")', "template 'delay_4_4' is not a lu_table_template"),
    ('receiver_capacitance1_rise ("receiver_3") {\n', 'receiver_capacitance1_rise ("receiver_3") {\n'
     '                    index_2("0.001, 0.1");\n', "index_2 beyond the 1 variables of template receiver_3"),
    ('receiver_capacitance2_rise ("receiver_3") {', 'receiver_capacitance1_rise ("receiver_3") {',
     "two receiver_capacitance1_rise tables"),
], ids=["values", "template_index", "template", "extra_index", "repeated_table"])
def test_refuses_garbled_tables(tmp_path, old, new, message):
    print(f"\nreader: template_index.lib edited to fail with '{message}'", flush=True)
    path = edited(tmp_path, LINT / "template_index.lib", old, new)
    with pytest.raises(LibertyError, match=re.escape(message)):
        reader.read(path)


# Lookup between index points

def grid(slews, loads, values, variables=SLEW_LOAD):
    indexes = (np.array(slews), np.array(loads))
    values = np.array(values)
    if variables == LOAD_SLEW:
        indexes, values = indexes[::-1], values.T
    return Table("cell_rise", variables, indexes, values)


# 3 x 2 table whose corners all differ, in ns and pF
SLEWS, LOADS = [0.1, 0.5, 1.5], [0.001, 0.011]
VALUES = [[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]]


@pytest.mark.parametrize("variables", [SLEW_LOAD, LOAD_SLEW], ids=["slew_first", "load_first"])
def test_lookup_against_hand_calculation(variables):
    print(f"\nlookup: {' by '.join(variables)} table of unequal corners against hand calculations", flush=True)
    table = grid(SLEWS, LOADS, VALUES, variables)

    # grid points return the table values
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert table.at(slew=slew, load=load) == pytest.approx(VALUES[row][column], rel=EXACT)

    # middle of the last slew interval and of the load interval: (3 + 5 + 4 + 9) / 4
    assert table.at(slew=1.0, load=0.006) == pytest.approx(5.25, rel=EXACT)

    # a quarter along the first slew interval and three quarters along the loads:
    # 1 + 0.75 (2 - 1) = 1.75 at slew 0.1, 3 + 0.75 (5 - 3) = 4.5 at slew 0.5
    expected = 1.75 + 0.25 * (4.5 - 1.75)
    found = table.at(slew=0.2, load=0.0085)
    print(f"  slew 0.2 ns, load 0.0085 pF: {found} against {expected}", flush=True)
    assert found == pytest.approx(expected, rel=EXACT)

    # a point past the table on either axis, or not a number
    for slew, load in ((0.05, 0.006), (1.6, 0.006), (1.0, 0.0), (1.0, 0.02), (float("nan"), 0.006)):
        with pytest.raises(LibertyError):
            table.at(slew=slew, load=load)
    with pytest.raises(LibertyError, match="needs a value on each axis"):
        table.at(slew=1.0)


def test_lookup_of_a_pin_table():
    print("\nlookup: a 1-D receiver table a third into its last interval", flush=True)
    table = Table("receiver_capacitance1_rise", ("input_net_transition",), (np.array(RECEIVER_SLEWS),),
                  np.array([0.0018, 0.0019, 0.0021]))
    assert math.isclose(table.at(slew=0.8), 0.0019 + (0.2 / 0.6) * 0.0002, rel_tol=EXACT)
    with pytest.raises(LibertyError, match="no load axis"):
        table.at(slew=0.8, load=0.01)


# Lookup at the ends of each axis

# step past or short of an end, in ns and pF
NEAR = 1e-9


@pytest.mark.parametrize("variables", [SLEW_LOAD, LOAD_SLEW], ids=["slew_first", "load_first"])
def test_lookup_at_each_end_of_each_axis(variables):
    print(f"\nlookup: {' by '.join(variables)} table, {NEAR:g} inside and past both ends of each axis", flush=True)
    table = grid(SLEWS, LOADS, VALUES, variables)

    # Middle of the loads is (1 + 2) / 2 = 1.5 at slew 0.1, 4 at slew 0.5 and 6.5 at
    # slew 1.5; halfway between slews 0.5 and 1.5 it is 3.5 at load 0.001 and 7 at 0.011
    middle_load, middle_slew = 0.006, 1.0
    inside = {
        "first slew": ((SLEWS[0] + NEAR, middle_load), 1.5 + NEAR / 0.4 * (4.0 - 1.5)),
        "last slew": ((SLEWS[-1] - NEAR, middle_load), 6.5 - NEAR / 1.0 * (6.5 - 4.0)),
        "first load": ((middle_slew, LOADS[0] + NEAR), 3.5 + NEAR / 0.01 * (7.0 - 3.5)),
        "last load": ((middle_slew, LOADS[-1] - NEAR), 7.0 - NEAR / 0.01 * (7.0 - 3.5)),
    }
    for end, ((slew, load), expected) in inside.items():
        found = table.at(slew=slew, load=load)
        print(f"  just inside the {end}: {found!r}, by hand {expected!r}", flush=True)
        assert found == pytest.approx(expected, rel=EXACT)

    past = {"first slew": (SLEWS[0] - NEAR, middle_load), "last slew": (SLEWS[-1] + NEAR, middle_load),
            "first load": (middle_slew, LOADS[0] - NEAR), "last load": (middle_slew, LOADS[-1] + NEAR)}
    for end, (slew, load) in past.items():
        with pytest.raises(reader.OutsideTable) as refused:
            table.at(slew=slew, load=load)
        print(f"  just past the {end}: {refused.value}", flush=True)
        assert refused.value.table == "cell_rise" and refused.value.point == {"slew": slew, "load": load}
        assert isinstance(refused.value, LibertyError)


# Header alone, cells cut from the text, power tables and limit records

TWO_CELLS = CASES / "reader" / "two_cells.lib"


def test_header_alone_with_its_groups():
    print("\nreader: the header of two_cells.lib without its cells, with operating conditions and voltage_map",
          flush=True)
    header = reader.read_header(TWO_CELLS)
    assert header.name == "two_cells" and header.cells == {}
    assert header.operating_conditions == {"typical": {"voltage": "1.2", "process": "1", "temperature": "25"}}
    assert header.complex_attributes["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]
    assert header.complex_attributes["capacitive_load_unit"] == [["1", "pf"]]
    assert ("power_lut_template", "power_2_2") in header.templates
    assert header.si("current") == 1e-6 and header.number("nom_voltage") == 1.2


def test_one_cell_cut_from_the_text(tmp_path):
    text = reader.read_text(TWO_CELLS)
    print("\nreader: two_cells__buf_1 cut from the text reads alone behind the header", flush=True)
    part = reader.parse_cells(text, ["two_cells__buf_1"], TWO_CELLS)
    assert list(part.cells) == ["two_cells__buf_1"]
    assert sorted(part.templates) == sorted(reader.read(TWO_CELLS).templates)
    cut = reader.cell_text(text, "two_cells__buf_1")
    assert cut.lstrip().startswith('cell ("two_cells__buf_1") {') and cut.rstrip().endswith("}")

    print("reader: a cell that is absent or not closed, and a library without cells, fail", flush=True)
    with pytest.raises(LibertyError, match="0 cell groups two_cells__nokit_1"):
        reader.parse_cells(text, ["two_cells__nokit_1"])
    with pytest.raises(LibertyError, match="two_cells__buf_1 is not closed"):
        reader.cell_text(text[:text.rindex("}", 0, text.rindex("}"))], "two_cells__buf_1")
    with pytest.raises(LibertyError, match="no cell group"):
        reader.header_text(text[:text.index("    cell (")] + "}\n")


def test_internal_power_tables():
    print("\nreader: internal_power of two_cells__inv_1 Y, one table on its template's index and one with its "
          "own load index", flush=True)
    [power] = reader.read(TWO_CELLS).cell("two_cells__inv_1").pin("Y").power
    assert power.related_pin == "A" and sorted(power.tables) == ["fall_power", "rise_power"]
    fall, rise = power.tables["fall_power"], power.tables["rise_power"]
    assert fall.slews.tolist() == [0.01, 1.0] and fall.loads.tolist() == [0.001, 0.1]
    assert rise.slews.tolist() == [0.01, 1.0] and rise.loads.tolist() == [0.002, 0.2]
    assert rise.values.tolist() == [[0.1, 0.2], [0.3, 0.4]]


def test_limit_records(tmp_path):
    print("\nreader: the record above each limit of two_cells__inv_1, and none where the line above is no record",
          flush=True)
    cell = reader.read(TWO_CELLS).cell("two_cells__inv_1")
    assert cell.pin("A").records == {"max_transition": "nldm, receiver_capacitance2"}
    assert cell.pin("Y").records == {"max_capacitance": "receiver_capacitance2"}

    print("reader: a record above no limit, or above a limit of another pin, fails", flush=True)
    path = edited(tmp_path, TWO_CELLS, '            function : "!A";\n',
                  '            /* set by nldm */\n            function : "!A";\n')
    with pytest.raises(LibertyError, match="stands above no limit"):
        reader.read(path)
    path = edited(tmp_path, TWO_CELLS, '            function : "A";\n',
                  '            /* set by nldm */\n            max_transition : 1;\n            function : "A";\n')
    assert reader.read(path).cell("two_cells__buf_1").pin("Y").records == {"max_transition": "nldm"}
    with pytest.raises(LibertyError, match="stands above no limit"):
        reader.limit_records("/* set by nldm */\n}\n")
    path = edited(tmp_path, TWO_CELLS, "        area : 3.75;\n",
                  "        area : 3.75;\n        /* set by nldm */\n        max_transition : 1;\n")
    with pytest.raises(LibertyError, match="names the cell two_cells__buf_1, which has no such limit"):
        reader.read(path)


# Leakage and internal power

POWER = CASES / "reader" / "power.lib"
POWER_CELL = "power__ebufn_1"


def test_leakage_of_each_state_in_watts():
    print("\nreader: the four leakage states of power__ebufn_1 in pW, and in watts through the library's unit",
          flush=True)
    library = reader.read(POWER)
    cell = library.cell(POWER_CELL)
    found = {entry.when: entry.value for entry in cell.leakage}
    print(f"  {found}, cell_leakage_power {cell.cell_leakage_power}", flush=True)
    assert found == {"A&TE_B": 186.5, "!A&TE_B": 138.5, "A&!TE_B": 289.0, "!A&!TE_B": 311.0}
    assert library.si("leakage_power") == 1e-12

    # 186.5 pW is 1.865e-10 W, and the mean of the four states is 925 / 4 = 231.25 pW
    assert cell.leakage[0].value * library.si("leakage_power") == pytest.approx(1.865e-10, rel=EXACT)
    assert cell.cell_leakage_power == pytest.approx(sum(found.values()) / 4, rel=EXACT) == 231.25


def test_internal_power_of_outputs_and_inputs_in_joules():
    print("\nreader: internal_power of Z from A and from TE_B under each level of A, and of the inputs A and TE_B",
          flush=True)
    library = reader.read(POWER)
    cell = library.cell(POWER_CELL)
    groups = [(group.related_pin, group.when, sorted(group.tables)) for group in cell.pin("Z").power]
    assert groups == [("A", "", ["fall_power", "rise_power"]), ("TE_B", "A", ["rise_power"]),
                      ("TE_B", "!A", ["fall_power"])]

    # one unit of energy is 1 fF times (1 V) squared
    assert library.si("energy") == pytest.approx(1e-15, rel=EXACT)
    rise = cell.pin("Z").power[0].tables["rise_power"]
    assert rise.variables == ("input_transition_time", "total_output_net_capacitance")
    assert rise.slews.tolist() == [0.02, 1.0] and rise.loads.tolist() == [1.0, 100.0]

    # the middle of the table is (9 + 9.5 + 10 + 11) / 4 = 9.875 fF V^2, 9.875e-15 J
    middle = rise.at(slew=0.51, load=50.5) * library.si("energy")
    print(f"  Z rise_power from A at its middle: {middle:.6g} J, by hand 9.875e-15 J", flush=True)
    assert middle == pytest.approx(9.875e-15, rel=EXACT)
    assert cell.pin("Z").power[0].tables["fall_power"].loads.tolist() == [5.0, 104.0]

    [one_dimension] = cell.pin("A").power
    assert one_dimension.related_pin == "" and one_dimension.when == ""
    assert one_dimension.tables["rise_power"].slews.tolist() == [0.02, 1.0]
    assert one_dimension.tables["fall_power"].slews.tolist() == [0.05, 1.5]
    assert one_dimension.tables["rise_power"].at(slew=0.51) == pytest.approx((3.5 + 4.25) / 2, rel=EXACT)
    [scalar] = cell.pin("TE_B").power
    assert scalar.when == "A" and scalar.tables["fall_power"].values.shape == ()
    assert float(scalar.tables["fall_power"].values) == -0.25


def test_energy_unit_follows_capacitance_and_voltage(tmp_path):
    print("\nreader: pF and mV give an energy unit of 1e-18 J; a library without voltage_unit has none", flush=True)
    path = edited(tmp_path, POWER, 'capacitive_load_unit(1, "ff");', 'capacitive_load_unit(1, "pf");')
    path.write_text(path.read_text().replace('voltage_unit : "1V";', 'voltage_unit : "1mV";'))
    assert reader.read(path).si("energy") == pytest.approx(1e-18, rel=EXACT)
    path = edited(tmp_path, POWER, '    voltage_unit : "1V";\n', "")
    with pytest.raises(LibertyError, match="no voltage_unit"):
        reader.read(path).si("energy")


@pytest.mark.parametrize("when, levels", [
    ("", {}), ("A", {"A": 1}), ("!A&TE_B", {"A": 0, "TE_B": 1}), ("(A0 * !A1)", {"A0": 1, "A1": 0}),
    ("(!A1&!S)", {"A1": 0, "S": 0}), ("A' B", {"A": 0, "B": 1}), ("A&A", {"A": 1}),
], ids=["empty", "one_pin", "and", "star", "parentheses", "prime", "repeated"])
def test_state_of_a_when(when, levels):
    print(f"\nreader: when {when!r} holds {levels}", flush=True)
    assert reader.state(when) == levels


@pytest.mark.parametrize("when, message", [
    ("A|B", "not a conjunction"), ("A+B", "not a conjunction"), ("A^B", "not a conjunction"),
    ("A&!A", "A is both high and low"), ("!(A&B)", "'' is not a pin"), ("A&1", "'1' is not a pin"),
], ids=["or", "plus", "xor", "both_levels", "negated_group", "constant"])
def test_state_of_a_garbled_when_fails(when, message):
    print(f"\nreader: when {when!r} names no single state and fails with '{message}'", flush=True)
    with pytest.raises(LibertyError, match=re.escape(message)):
        reader.state(when, "case")


def test_states_of_a_sum_of_products():
    print("\nreader: the products of an sg13g2 leakage when, and an empty when that holds in every state", flush=True)
    assert reader.states("A1&!A2&!C1+!A1&A2&!C1|B1") == [{"A1": 1, "A2": 0, "C1": 0}, {"A1": 0, "A2": 1, "C1": 0},
                                                         {"B1": 1}]
    assert reader.states("(A0 * !A1)") == [{"A0": 1, "A1": 0}] and reader.states("") == [{}]
    print("reader: a product that opens a parenthesis it does not close, or an empty product, fails", flush=True)
    for when in ("A&(B|C)", "A+", "(A+B)&C"):
        with pytest.raises(LibertyError, match="not a sum of products"):
            reader.states(when, "case")


@pytest.mark.parametrize("old, new, message", [
    ("            value : 186.5;\n", "", "power__ebufn_1 leakage_power when A&TE_B: no value"),
    ("value : 186.5;", "value : 18x6.5;", "leakage_power when A&TE_B value: not a number: 18x6.5"),
    ('when : "!A&TE_B";', 'when : "A & TE_B";', "power__ebufn_1: two leakage_power groups when A & TE_B"),
    ("cell_leakage_power : 231.25;", "cell_leakage_power : 2x31;", "cell_leakage_power: not a number: 2x31"),
    ('rise_power ("energy_2") {', 'rise_powr ("energy_2") {',
     "power__ebufn_1 A internal_power: rise_powr is not one of rise_power, fall_power, power"),
    ('fall_power ("energy_2") {', 'rise_power ("energy_2") {', "A internal_power: two rise_power tables"),
    ('values("12, 13", "14, 15.5");', 'values("12, 13", "14");',
     "Z internal_power from TE_B when A rise_power: values do not fit the 2 by 2 index"),
    ('rise_power ("scalar") {\n                    values("0.5");\n                }\n'
     '                fall_power ("scalar") {\n                    values("-0.25");\n                }\n', "",
     "TE_B internal_power when A: holds no rise_power, fall_power, power table"),
    ('fall_power ("energy_2_2") {\n                    index_2("5, 104");',
     'fall_power ("energy_2_2") {\n                    index_2("5, 104, 3");', "index_2: does not increase"),
    ('rise_power ("energy_2")', 'rise_power ("delay_2_2")', "template 'delay_2_2' is not a power_lut_template"),
], ids=["no_value", "garbled_value", "two_states", "garbled_total", "unknown_table", "two_tables", "values",
        "no_table", "index", "template"])
def test_refuses_garbled_power_groups(tmp_path, old, new, message):
    print(f"\nreader: power.lib edited to fail with '{message}'", flush=True)
    path = edited(tmp_path, POWER, old, new)
    with pytest.raises(LibertyError, match=re.escape(message)):
        reader.read(path)
