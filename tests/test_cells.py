"""Arc derivation tests"""

import re
from pathlib import Path

import pytest

from emrix.cells import CellError, Function, check_ports, load_cell, when

CELLS = Path(__file__).resolve().parents[1] / "cells"

# combinational groups from A to Z only, enable and disable groups excluded
GROUP_COUNTS = {
    "clkinv_8": 1,
    "nor3b_4": 3,
    "a221oi_1": 21,
    "mux2i_1": 6,
    "fa_2": 18,
    "ebufn_2": 1,
}

# One arc of each cell with the two rows of its truth table that the arc spans.
# Each row names every input and the output level written out for that row.
TRUTH_ROWS = {
    "clkinv_8": ("Y", "A", [({"A": 0}, 1), ({"A": 1}, 0)]),
    "nor3b_4": ("Y", "C_N", [({"A": 0, "B": 0, "C_N": 0}, 0), ({"A": 0, "B": 0, "C_N": 1}, 1)]),
    "a221oi_1": ("Y", "A1", [({"A1": 0, "A2": 1, "B1": 0, "B2": 0, "C1": 0}, 1),
                             ({"A1": 1, "A2": 1, "B1": 0, "B2": 0, "C1": 0}, 0)]),
    "mux2i_1": ("Y", "S", [({"A0": 1, "A1": 0, "S": 0}, 0), ({"A0": 1, "A1": 0, "S": 1}, 1)]),
    "fa_2": ("COUT", "A", [({"A": 0, "B": 1, "CIN": 0}, 0), ({"A": 1, "B": 1, "CIN": 0}, 1)]),
    "ebufn_2": ("Z", "A", [({"A": 0, "TE_B": 0}, 0), ({"A": 1, "TE_B": 0}, 1)]),
}


def cell(name):
    return load_cell(CELLS / f"{name}.toml")


def when_levels(when):
    """Pin levels of a when string such as A&!B, in order."""
    levels = []
    for term in when.split("&") if when else []:
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        assert match, f"when term {term!r} of {when!r} is no pin or negated pin"
        levels.append((match.group(2), 0 if match.group(1) else 1))
    return levels


def sdf_levels(sdf_cond):
    """Pin levels of an sdf_cond string such as A == 1'b1 && B == 1'b0, in order."""
    levels = []
    for term in sdf_cond.split(" && ") if sdf_cond else []:
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) == 1'b([01])", term)
        assert match, f"sdf_cond term {term!r} of {sdf_cond!r} does not read"
        levels.append((match.group(1), int(match.group(2))))
    return levels


@pytest.mark.parametrize("name", sorted(GROUP_COUNTS))
def test_group_count(name):
    arcs = cell(name).arcs()
    print(f"{name}: {len(arcs)} combinational timing groups, expected {GROUP_COUNTS[name]}")
    assert len(arcs) == GROUP_COUNTS[name]
    assert all(arc.timing_type == "combinational" for arc in arcs)


@pytest.mark.parametrize("name", sorted(GROUP_COUNTS))
def test_when_complete_and_distinct(name):
    described = cell(name)
    arcs = described.arcs()
    print(f"{name}: each when names every other input once and is distinct per pin and output")
    for arc in arcs:
        names = [pin for pin, _ in when_levels(arc.when)]
        others = sorted(set(described.inputs) - {arc.related_pin})
        assert sorted(names) == others, f"{arc.label}: when {arc.when!r} does not name {others} once each"
        assert len(names) == len(set(names)), f"{arc.label}: when {arc.when!r} repeats a pin"

    # group by related pin and output
    seen = {}
    for arc in arcs:
        key = (arc.related_pin, arc.output)
        assert arc.when not in seen.setdefault(key, set()), f"{arc.label}: when {arc.when!r} given twice"
        seen[key].add(arc.when)


@pytest.mark.parametrize("name", sorted(TRUTH_ROWS))
def test_sense_against_truth_table(name):
    output, related, rows = TRUTH_ROWS[name]
    described = cell(name)
    (low_row, low_output), (high_row, high_output) = rows
    side = {pin: level for pin, level in low_row.items() if pin != related}
    expected = "positive_unate" if high_output > low_output else "negative_unate"
    print(f"{name}: {related} to {output} with {side} is {expected}")

    # check the described function against the written rows
    function = described.pins[output].function
    assert int(function(low_row)) == low_output
    assert int(function(high_row)) == high_output

    matches = [arc for arc in described.arcs()
               if arc.related_pin == related and arc.output == output and arc.side == side]
    assert len(matches) == 1, f"{name}: {len(matches)} arcs from {related} to {output} under {side}"
    assert matches[0].sense == expected


def test_full_adder_sum_both_senses():
    arcs = [arc for arc in cell("fa_2").arcs() if arc.output == "SUM"]
    print("fa_2 SUM: every input has two positive and two negative groups, each with its own when")
    assert len(arcs) == 12

    # positive when the other two inputs are equal, a hand calculation of A^B^CIN
    for related in ("A", "B", "CIN"):
        groups = [arc for arc in arcs if arc.related_pin == related]
        positive = {arc.when for arc in groups if arc.sense == "positive_unate"}
        negative = {arc.when for arc in groups if arc.sense == "negative_unate"}
        first, second = [pin for pin in ("A", "B", "CIN") if pin != related]
        assert positive == {f"!{first}&!{second}", f"{first}&{second}"}, f"{related}: positive {positive}"
        assert negative == {f"!{first}&{second}", f"{first}&!{second}"}, f"{related}: negative {negative}"
        assert len({arc.when for arc in groups}) == 4


@pytest.mark.parametrize("name", sorted(GROUP_COUNTS))
def test_sdf_cond_matches_when(name):
    arcs = cell(name).arcs()
    print(f"{name}: sdf_cond names the pins and levels of when")
    for arc in arcs:
        assert sdf_levels(arc.sdf_cond) == when_levels(arc.when), f"{arc.label}: {arc.sdf_cond!r} against {arc.when!r}"
        assert dict(when_levels(arc.when)) == arc.side


def test_function_forms_parse():
    print("function: Liberty forms !, ', implicit and, +, ^ and parentheses evaluate as written")
    state = {"A": 1, "B": 0}
    assert Function("!A")(state) is False
    assert Function("A'")(state) is False
    assert Function("A B")(state) is False
    assert Function("A+B")(state) is True
    assert Function("A^B")(state) is True
    assert Function("(A*!B)")(state) is True


@pytest.mark.parametrize("text", ["(A&B", "A&", "A $ B", "A B)", "!", ""])
def test_function_syntax_error(text):
    print(f"function {text!r}: raises CellError")
    with pytest.raises(CellError, match="function"):
        Function(text)


def test_function_syntax_error_in_cell(tmp_path):
    text = (CELLS / "clkinv_8.toml").read_text()
    assert 'function = "(!A)"' in text
    path = tmp_path / "clkinv_8.toml"
    path.write_text(text.replace('function = "(!A)"', 'function = "(!A"'))
    print("clkinv_8 with function (!A: load_cell raises CellError")
    with pytest.raises(CellError, match=r"missing \)"):
        load_cell(path)


@pytest.mark.parametrize("name", sorted(GROUP_COUNTS))
def test_ports_equal_netlist(kit, name):
    print(f"{name}: ports equal the kit netlist's .subckt line")
    check_ports(cell(name), kit.subckt_ports(name))


def test_ports_out_of_order(kit, tmp_path):
    text = (CELLS / "a221oi_1.toml").read_text()
    shipped = '["A1", "A2", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]'
    assert shipped in text
    path = tmp_path / "a221oi_1.toml"
    path.write_text(text.replace(shipped, '["A2", "A1", "B1", "B2", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]'))
    print("a221oi_1 with A1 and A2 exchanged in ports: check_ports raises CellError")

    # the description alone still loads, only the netlist tells the order
    described = load_cell(path)
    with pytest.raises(CellError, match="differ from the netlist"):
        check_ports(described, kit.subckt_ports("a221oi_1"))


def test_ports_renamed(kit, tmp_path):
    text = (CELLS / "clkinv_8.toml").read_text()
    assert "[pins.Y]" in text
    renamed = text.replace('"Y"]', '"Z"]').replace("[pins.Y]", "[pins.Z]")
    path = tmp_path / "clkinv_8.toml"
    path.write_text(renamed)
    print("clkinv_8 with output Y renamed Z: check_ports raises CellError")
    with pytest.raises(CellError, match="differ from the netlist"):
        check_ports(load_cell(path), kit.subckt_ports("clkinv_8"))


def test_unknown_cell_key(tmp_path):
    path = tmp_path / "clkinv_8.toml"
    path.write_text((CELLS / "clkinv_8.toml").read_text().replace('name = "clkinv_8"', 'name = "clkinv_8"\ndrive = 8'))
    print("clkinv_8 with a top-level key drive: load_cell raises CellError")
    with pytest.raises(CellError, match=r"unknown keys \['drive'\]"):
        load_cell(path)


def test_unknown_pin_key(tmp_path):
    path = tmp_path / "clkinv_8.toml"
    text = (CELLS / "clkinv_8.toml").read_text()
    assert '[pins.A]\ndirection = "input"' in text
    path.write_text(text.replace('[pins.A]\ndirection = "input"', '[pins.A]\ndirection = "input"\ncapacitance = 0.02'))
    print("clkinv_8 with a pin key capacitance: load_cell raises CellError")
    with pytest.raises(CellError, match=r"pin A: unknown keys \['capacitance'\]"):
        load_cell(path)


def test_garbled_toml(tmp_path):
    path = tmp_path / "clkinv_8.toml"
    path.write_text((CELLS / "clkinv_8.toml").read_text() + "\n[pins.Y\n")
    print("clkinv_8 with an unclosed table header: load_cell raises CellError")
    with pytest.raises(CellError, match="clkinv_8.toml"):
        load_cell(path)


def test_missing_cell_file(tmp_path):
    print("absent cell file: load_cell raises CellError")
    with pytest.raises(CellError, match="absent.toml"):
        load_cell(tmp_path / "absent.toml")


def test_input_states_and_quiet_states_by_hand():
    print("states: every input assignment in order, and the side states in which a pin moves no output")
    ebufn_2 = load_cell(CELLS / "ebufn_2.toml")
    assert [when(state) for state in ebufn_2.input_states()] == ["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]

    # A moves nothing while the driver is off, and TE_B always turns the output on or off
    assert ebufn_2.quiet_states("A") == [{"TE_B": 1}]
    assert ebufn_2.quiet_states("TE_B") == []
    assert load_cell(CELLS / "clkinv_8.toml").quiet_states("A") == []
    mux = load_cell(CELLS / "mux2i_1.toml")
    print(f"  mux2i_1: A0 still under {mux.quiet_states('A0')}, S under {mux.quiet_states('S')}")
    assert mux.quiet_states("A0") == [{"A1": 0, "S": 1}, {"A1": 1, "S": 1}]
    assert mux.quiet_states("S") == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]

    # each output of the full adder follows every input in some state of the others
    fa_2 = load_cell(CELLS / "fa_2.toml")
    assert all(fa_2.quiet_states(pin) == [] for pin in fa_2.inputs)
