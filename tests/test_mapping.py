"""Mapping onto a written library"""

import json
import re
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from emrix import mapping
from emrix.cells import Function
from emrix.mapping import LibraryCell, MappingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "mapping"
LIBRARY = CASES / "six_cells.lib"
TWO_CELLS = CASES / "two_cells.lib"
SMALL = CASES / "small.v"
DESIGN = ROOT / "synth" / "adder4.v"
DRIVER = ROOT / "synth" / "driver4.v"
SCRIPT = ROOT / "synth" / "map.tcl"

ADDER_CELLS = {"sky130_fd_sc_hd__clkinv_8": 1, "sky130_fd_sc_hd__ebufn_2": 5, "sky130_fd_sc_hd__fa_2": 4}

# Two-cell CI samples: library, configuration, inverter, three-state buffer
SAMPLES = {
    "hdll_tt_sample": (ROOT / "build" / "lib" / "sky130_fd_sc_hdll" / "tt_sample"
                       / "emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib",
                       "sky130_fd_sc_hdll__clkinv_8", "sky130_fd_sc_hdll__ebufn_2"),
    "ihp_typ_sample": (ROOT / "build" / "lib" / "sg13g2_stdcell" / "typ_sample"
                       / "emrix_sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_inv_8", "sg13g2_ebufn_2"),
}

# one inverter for each data bit and one for the enable
DRIVER_VECTORS = 2 ** 5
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


@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    """The driver bus mapped onto the two-cell case library."""
    build = tmp_path_factory.mktemp("build")
    print("mapping: driver4 onto the two-cell case", flush=True)
    summary = mapping.map_library(TWO_CELLS, build=build, design=DRIVER, script=SCRIPT)
    return summary, Path(summary["netlist"]).read_text()


def check(tmp_path, text):
    netlist = tmp_path / "adder4_mapped.v"
    netlist.write_text(text)
    return mapping.check_netlist(LIBRARY, DESIGN, "adder4", netlist, tmp_path / "check")


def check_driver(tmp_path, text):
    netlist = tmp_path / "driver4_mapped.v"
    netlist.write_text(text)
    return mapping.check_netlist(TWO_CELLS, DRIVER, "driver4", netlist, tmp_path / "check")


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


# Designs a library can carry

def test_design_chosen_by_the_gates_of_the_library():
    inverter = cell("inv", 1.0, ["A"], {"Y": "(!A)"})
    buffer = cell("ebufn", 2.0, ["A", "TE_B"], {"Z": "(A)"}, {"Z": "(TE_B)"})
    nand = cell("nand2", 1.5, ["A", "B"], {"Y": "(!(A&B))"})
    two = mapping.choose_design({"inv": inverter, "ebufn": buffer})
    three = mapping.choose_design({"inv": inverter, "ebufn": buffer, "nand2": nand})
    print(f"mapping: two cells take {two[1]}, with a NAND {three[1]}", flush=True)
    assert two[:2] == (mapping.DRIVER, "driver4")
    assert three[:2] == (mapping.ADDER, "adder4")
    with pytest.raises(MappingError, match="no combinational gate of two inputs"):
        mapping.gate_library({"inv": inverter, "ebufn": buffer})


def test_inverter_of_least_area_in_both_orders():
    small = cell("inv_1", 1.0, ["A"], {"Y": "(!A)"})
    large = cell("inv_8", 8.0, ["A"], {"Y": "(!A)"})
    buffer = cell("buf_1", 0.5, ["A"], {"X": "(A)"})
    for order in ([small, large, buffer], [buffer, large, small]):
        rules, (found, output) = mapping.inverter_map({entry.name: entry for entry in order})
        assert found.name == "inv_1" and output == "Y"
        assert "inv_1 cell (.A(A), .Y(Y));" in rules

    # a library without an inverter gets no rule
    rules, found = mapping.inverter_map({"buf_1": buffer})
    assert found is None and "techmap_celltype" not in rules


def test_driver_maps_onto_the_two_cell_case(driven):
    summary, text = driven
    print(f"mapping: {summary['cells']}, {summary['vectors']} vectors", flush=True)
    assert summary["cells"] == {"sky130_fd_sc_hdll__clkinv_8": 5, "sky130_fd_sc_hdll__ebufn_2": 4}
    assert summary["vectors"] == DRIVER_VECTORS and summary["misses"] == 0
    assert len(instances(text, "sky130_fd_sc_hdll__ebufn_2")) == 4


@pytest.mark.parametrize("sample", SAMPLES)
def test_driver_maps_onto_each_two_cell_sample(sample, tmp_path, monkeypatch, capsys):
    library, inverter, buffer = SAMPLES[sample]
    if not library.is_file():
        pytest.fail(f"{library.relative_to(ROOT)} not found; run python3 -m emrix characterize "
                    f"--config configs/{sample}.toml")

    # run the command as make does, from the repository root
    monkeypatch.chdir(ROOT)
    result = mapping.command(Namespace(libraries=[str(library)], build=str(tmp_path)))
    output = capsys.readouterr()
    with capsys.disabled():
        print(f"\nmapping: {sample}\n{output.out}{output.err}", end="", flush=True)
    assert result == 0 and not output.err
    assert f"design driver4 from {Path('synth') / 'driver4.v'}" in output.out
    summary = json.loads((tmp_path / "map" / library.stem / "map.json").read_text())
    assert (summary["design"], summary["top"]) == (str(Path("synth") / "driver4.v"), "driver4")
    assert summary["cells"] == {inverter: 5, buffer: 4}
    assert summary["vectors"] == DRIVER_VECTORS and summary["misses"] == 0


def test_adder_onto_two_cells_leaves_generic_gates(tmp_path):
    print("mapping: the adder given for the two-cell case keeps gates that ABC could not map", flush=True)
    with pytest.raises(MappingError, match="left unmapped"):
        mapping.map_library(TWO_CELLS, build=tmp_path, design=DESIGN, script=SCRIPT)


def test_driver_with_a_generic_inverter_fails(driven, tmp_path):
    text = driven[1]
    inverter = instances(text, "sky130_fd_sc_hdll__clkinv_8")[0]
    text = text[:inverter.start(1)] + "\\$_NOT_" + text[inverter.end(1):]
    with pytest.raises(MappingError, match=r"left unmapped .*1 \$_NOT_"):
        check_driver(tmp_path, text)


def test_driver_with_two_data_bits_swapped_fails(driven, tmp_path):
    text = driven[1]
    assert ".A(a[0])" in text and ".A(a[1])" in text
    swapped = text.replace(".A(a[0])", ".A(HOLD)").replace(".A(a[1])", ".A(a[0])").replace(".A(HOLD)", ".A(a[1])")

    # the bus differs where it drives and the two bits differ, a quarter of the vectors
    with pytest.raises(MappingError, match=f"differs from .* in 8 of {DRIVER_VECTORS}"):
        check_driver(tmp_path, swapped)


def test_driver_with_the_enable_inverter_left_out_fails(driven, tmp_path):
    text = driven[1]

    # drive TE_B from oe itself, so each bit is released where it should drive
    enable = [match for match in instances(text, "sky130_fd_sc_hdll__clkinv_8") if ".A(oe)" in match.group(3)]
    assert len(enable) == 1
    net = re.search(r"\.Y\(([^)]*)\)", enable[0].group(3)).group(1)
    planted = text.replace(f".TE_B({net})", ".TE_B(oe)")
    assert planted.count(".TE_B(oe)") == 4
    with pytest.raises(MappingError, match=f"differs from .* in {DRIVER_VECTORS} of {DRIVER_VECTORS}"):
        check_driver(tmp_path, planted)


def test_driver_released_bit_must_be_z(driven, tmp_path):
    text = driven[1]

    # a design copy that pulls the released bus low instead of releasing it
    design = tmp_path / "driver4.v"
    design.write_text(DRIVER.read_text().replace("4'bz", "4'b0000"))
    assert design.read_text() != DRIVER.read_text()
    netlist = tmp_path / "driver4_mapped.v"
    netlist.write_text(text)
    with pytest.raises(MappingError, match=f"differs from .* in 16 of {DRIVER_VECTORS}"):
        mapping.check_netlist(TWO_CELLS, design, "driver4", netlist, tmp_path / "check")
