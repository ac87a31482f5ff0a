"""Mapping onto a written library"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from emrix import mapping
from emrix.cells import Function
from emrix.mapping import LibraryCell, MappingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "mapping"
LIBRARY = CASES / "six_cells.lib"
SMALL = CASES / "small.v"
DESIGN = ROOT / "synth" / "adder4.v"
SCRIPT = ROOT / "synth" / "map.tcl"

ADDER_CELLS = {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__ebufn_2": 5, "sky130_fd_sc_hd__fa_2": 4}
NAND = (1, 1, 1, 0)
NOR = (1, 0, 0, 0)
INSTANCE = re.compile(r"^  (\S+) (\S+) \((.*?)\n  \);", re.MULTILINE | re.DOTALL)


def cell(name, area, inputs, functions, three_state=None):
    return LibraryCell(name, area, inputs, {pin: Function(text) for pin, text in functions.items()},
                       {pin: Function(text) for pin, text in (three_state or {}).items()})


def instances(text, kind):
    return [match for match in INSTANCE.finditer(text) if match.group(1) == kind]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The adder mapped onto the six-cell case library."""
    build = tmp_path_factory.mktemp("build")
    print("mapping: adder4 onto the six-cell case", flush=True)
    summary = mapping.map_library(LIBRARY, build=build, design=DESIGN, script=SCRIPT)
    return summary, Path(summary["netlist"]).read_text()


def check(tmp_path, text):
    netlist = tmp_path / "adder4_mapped.v"
    netlist.write_text(text)
    return mapping.check_netlist(LIBRARY, DESIGN, "adder4", netlist, tmp_path / "check")


# Gate library

def test_tied_variants_of_the_inverting_multiplexer():
    mux = cell("mux2i", 10.0, ["A0", "A1", "S"], {"Y": "(!A0&!S) | (!A1&S)"})
    variants = mapping.tied_variants(mux)
    tables = [mapping.truth_table(mux.functions["Y"], ["a", "b"], tie) for _, _, tie in variants]
    print(f"mapping: mux2i variants {[tie for _, _, tie in variants]}", flush=True)
    assert sorted(tables) == sorted([NAND, NOR])
    nand = variants[tables.index(NAND)][2]
    assert nand == {"A0": "a", "A1": "b", "S": "a"}


def test_tied_variants_drop_ties_that_lose_a_signal():
    inverter = cell("inv", 1.0, ["A"], {"Y": "(!A)"})
    nor3b = cell("nor3b", 2.0, ["A", "B", "C_N"], {"Y": "(!A&!B&C_N)"})
    assert mapping.tied_variants(inverter) == []

    # C_N with A or with B gives constant 0, so !a&b is the only variant
    tables = [mapping.truth_table(nor3b.functions["Y"], ["a", "b"], tie) for _, _, tie in mapping.tied_variants(nor3b)]
    assert tables == [(0, 1, 0, 0)]


def test_genlib_expression_of_xor_and_constants():
    function = Function("(A^B) | 1")
    text = mapping.genlib_expression(function.tree, {"A": "A", "B": "B"})
    assert text == "(((A*!B)+(!A*B))+CONST1)"


def test_full_adder_of_least_area_in_both_orders():
    functions = {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A^B^CIN)"}
    small = cell("fa_1", 20.0, ["A", "B", "CIN"], functions)
    large = cell("fa_2", 22.5, ["A", "B", "CIN"], functions)
    for order in ([small, large], [large, small]):
        found, roles = mapping.full_adder({entry.name: entry for entry in order})
        assert found.name == "fa_1"
        assert roles == {"carry": "COUT", "sum": "SUM"}


def test_three_state_buffer_of_least_area_in_both_orders():
    small = cell("ebufn_1", 10.0, ["A", "TE_B"], {"Z": "(A)"}, {"Z": "(TE_B)"})
    large = cell("ebufn_2", 11.3, ["A", "TE_B"], {"Z": "(A)"}, {"Z": "(TE_B)"})
    for order in ([small, large], [large, small]):
        found = mapping.three_state_buffer({entry.name: entry for entry in order})
        assert found[0].name == "ebufn_1"


def test_three_state_polarity_of_enable_and_data():
    low = cell("ebufn", 1.0, ["A", "TE_B"], {"Z": "(A)"}, {"Z": "(TE_B)"})
    high = cell("einv", 1.0, ["A", "TE"], {"Z": "(!A)"}, {"Z": "(!TE)"})
    low_rules = mapping.cells_map({"ebufn": low})[0]
    high_rules = mapping.cells_map({"einv": high})[0]
    assert "enable_inverter (.A(E), .Y(off))" in low_rules and "assign data = A;" in low_rules
    assert "assign off = E;" in high_rules and "data_inverter (.A(A), .Y(data))" in high_rules


# Whole mapping

def test_adder_maps_onto_library_cells_alone(mapped):
    summary, _ = mapped
    print(f"mapping: {summary['cells']}, {summary['vectors']} vectors", flush=True)
    assert summary["cells"] == ADDER_CELLS
    assert summary["vectors"] == 2 ** 10
    assert summary["misses"] == 0


def test_small_logic_maps_through_the_tied_cells(tmp_path):
    summary = mapping.map_library(LIBRARY, build=tmp_path, design=SMALL, top="small", script=SCRIPT)
    print(f"mapping: small onto {summary['cells']}", flush=True)
    assert summary["vectors"] == 2 ** 4
    assert "sky130_fd_sc_hd__mux2i_1" in summary["cells"]
    assert not [kind for kind in summary["cells"] if "__tied" in kind]


def test_unchanged_netlist_passes_the_check(mapped, tmp_path):
    counts, vectors = check(tmp_path, mapped[1])
    assert counts == ADDER_CELLS and vectors == 2 ** 10


def test_swapped_gate_fails_the_function_check(mapped, tmp_path):
    text = mapped[1]
    adder = instances(text, "sky130_fd_sc_hd__fa_2")[0]

    # swap carry and sum of one full adder
    body = adder.group(3)
    swapped = body.replace(".COUT(", ".HOLD(").replace(".SUM(", ".COUT(").replace(".HOLD(", ".SUM(")
    assert swapped != body
    text = text[:adder.start(3)] + swapped + text[adder.end(3):]
    with pytest.raises(MappingError, match="differs from"):
        check(tmp_path, text)


def test_swapped_cell_type_fails_the_function_check(mapped, tmp_path):
    text = mapped[1]
    inverter = instances(text, "sky130_fd_sc_hd__clkinv_8")[0]

    # an enable buffer in place of the inverter, its data pin on the inverter's input
    body = inverter.group(3).replace(".Y(", ".Z(")
    replacement = f"  sky130_fd_sc_hd__ebufn_2 {inverter.group(2)} ({body}, .TE_B(1'b0)\n  );"
    text = text[:inverter.start()] + replacement + text[inverter.end():]
    with pytest.raises(MappingError, match="differs from"):
        check(tmp_path, text)


def test_unmapped_generic_gate_fails(mapped, tmp_path):
    text = mapped[1]
    inverter = instances(text, "sky130_fd_sc_hd__clkinv_8")[0]
    text = text[:inverter.start(1)] + "\\$_NOT_" + text[inverter.end(1):]
    with pytest.raises(MappingError, match=r"left unmapped .*1 \$_NOT_"):
        check(tmp_path, text)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="library not found"):
        mapping.map_library(tmp_path / "nokit.lib", build=tmp_path, design=DESIGN, script=SCRIPT)
    result = subprocess.run([sys.executable, "-m", "emrix", "map", str(tmp_path / "nokit.lib"),
                             "--build", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(f"mapping: command on a missing library exited {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "library not found" in result.stderr


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = LIBRARY.read_text()
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match="does not parse"):
        mapping.map_library(garbled, build=tmp_path, design=DESIGN, script=SCRIPT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        mapping.check_netlist(LIBRARY, DESIGN, "adder4", tmp_path / "absent.v", tmp_path)


def test_library_without_full_adder_still_maps(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__fa_2")')
    end = text.index('    cell ("sky130_fd_sc_hd__ebufn_2")')
    reduced = tmp_path / "five_cells.lib"
    reduced.write_text(text[:start] + text[end:])
    summary = mapping.map_library(reduced, build=tmp_path, design=DESIGN, script=SCRIPT)
    print(f"mapping: without a full adder {summary['cells']}", flush=True)
    assert "sky130_fd_sc_hd__fa_2" not in summary["cells"]
    assert summary["vectors"] == 2 ** 10
