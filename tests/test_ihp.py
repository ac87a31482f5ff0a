"""The sg13g2 kit: form, header, grid, cells and supply pins"""

import math
from pathlib import Path

import pytest

from emrix import liberty, reader
from emrix.cells import check_ports, load_cell
from emrix.kit import Kit, KitError, bare_loads, kit_form
from helpers import check_signoff_configuration

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sg13g2_inv_8", "sg13g2_nor3_2", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_ebufn_2"]

# load points of every sg13g2 output whose max_capacitance is 0.6 pF
BARE_06 = [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]


@pytest.fixture(scope="module")
def ihp():
    return Kit("typ", form=kit_form("sg13g2_stdcell"))


def test_header_of_typ(ihp):
    print("typ header: 1.2 V, 25 C, current_unit 1uA, operating conditions without tree_type")
    header = ihp.header()
    assert header.vdd == 1.2 and header.temperature == 25.0
    assert header.attributes["current_unit"] == "1uA"
    assert header.operating == {"voltage": 1.2, "process": 1.0, "temperature": 25.0}


@pytest.mark.parametrize("corner, vdd, temperature", [("slow", 1.08, 125.0), ("fast", 1.32, -40.0)])
def test_headers_of_the_other_corners(corner, vdd, temperature):
    print(f"{corner} header: {vdd} V, {temperature} C, from mos_{corner[0]}{corner[0]}")
    kit = Kit(corner, form=kit_form("sg13g2_stdcell"))
    assert (kit.header().vdd, kit.header().temperature) == (vdd, temperature)
    assert kit.section == f"mos_{'ss' if corner == 'slow' else 'ff'}"


def test_cells_match_the_netlist(ihp):
    print("cells/: each sg13g2 description has its subcircuit's ports in order, VDD and VSS as supplies")
    for name in CELLS:
        cell = load_cell(ROOT / "cells" / f"{name}.toml", ihp.supplies)
        check_ports(cell, ihp.subckt_ports(name))
        assert [port for port in cell.ports if port in ("VDD", "VSS")] == ["VDD", "VSS"]
        assert ihp.full_name(name) == name


def test_cell_with_sky130_supplies_fails(ihp):
    print("load_cell: an sg13g2 description read with sky130's supply pins raises")
    with pytest.raises(Exception, match="ports"):
        load_cell(ROOT / "cells" / "sg13g2_inv_8.toml")


def test_three_state_grid_is_bare(ihp):
    print(f"grid: sg13g2_ebufn_2 Z loads start at min_capacitance, {BARE_06}, as nor3_2 Y's do")
    slews, loads = ihp.grid("sg13g2_ebufn_2", "Z")
    _, plain = ihp.grid("sg13g2_nor3_2", "Y")
    assert plain == BARE_06
    assert all(math.isclose(load, bare, abs_tol=1e-9) for load, bare in zip(loads, BARE_06))
    assert len(loads) == len(BARE_06) and slews[0] == 0.0186 and slews[-1] == 2.5074


def test_hd_three_state_grid_unchanged():
    print("grid: hd ebufn_2 Z keeps its shipped loads, which carry no pin capacitance")
    _, loads = Kit("tt").grid("ebufn_2", "Z")
    assert loads[0] == 0.0005 and loads[-1] == 0.1254372


def pin_group(text):
    """A pin read from a library that holds it alone."""
    [pin] = reader.parse("library (x) { cell (c) { " + text + " } }").cell("c").pins.values()
    return pin


@pytest.mark.parametrize("text, expected", [
    ('pin (Z) { three_state : "EN"; min_capacitance : 0.001; }', [0.001, 0.0101, 0.1001]),
    ('pin (Y) { min_capacitance : 0.001; }', [0.0045, 0.0136, 0.1036]),
    ('pin (Z) { three_state : "EN"; }', [0.0045, 0.0136, 0.1036]),
])
def test_bare_loads_cases(text, expected):
    print(f"bare_loads: {text} gives {expected}")
    result = bare_loads(pin_group(text), [0.0045, 0.0136, 0.1036], "case")
    assert all(math.isclose(value, want, abs_tol=1e-12) for value, want in zip(result, expected))


def test_bare_loads_garbled_minimum():
    print("bare_loads: a min_capacitance that is no number raises KitError")
    with pytest.raises(KitError, match="min_capacitance"):
        bare_loads(pin_group('pin (Z) { three_state : "EN"; min_capacitance : "small"; }'), [0.0045], "case")


def test_pg_pins_of_two_supplies():
    print("Supplies: VDD primary_power, VSS primary_ground, no bias pins; signal pins relate to them")
    supplies = liberty.Supplies({"VDD": "power", "VSS": "ground"})
    assert supplies.pg_pins == (("VDD", {"pg_type": "primary_power", "voltage_name": "VDD"}),
                                ("VSS", {"pg_type": "primary_ground", "voltage_name": "VSS"}))
    assert (supplies.power, supplies.ground) == ("VDD", "VSS")
    assert supplies.voltages(1.2) == {"VDD": 1.2, "VSS": 0.0}


def test_pg_pins_of_sky130_unchanged():
    print("Supplies: sky130's four pins keep their well pins and bias relations")
    supplies = liberty.Supplies({"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"})
    assert supplies.pg_pins == liberty.PG_PINS
    assert supplies.voltages(1.8) == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}


@pytest.mark.parametrize("supplies", [{"VDD": "power", "VDD2": "power", "VSS": "ground"}, {"VDD": "power"}])
def test_pg_pins_refuse_other_supplies(supplies):
    print(f"Supplies: {supplies} is neither sky130's four nor one power and one ground")
    with pytest.raises(ValueError):
        liberty.Supplies(supplies)


# run configuration: the signoff configuration that judges its library
SIGNOFF_PAIRS = {
    "ihp_typ.toml": "emrix_ihp_full.toml",
    "ihp_typ_sample.toml": "emrix_ihp.toml",
    "ihp_slow.toml": "emrix_ihp_corners_full.toml",
    "ihp_fast.toml": "emrix_ihp_corners_full.toml",
    "ihp_slow_sample.toml": "emrix_ihp_corners.toml",
    "ihp_fast_sample.toml": "emrix_ihp_corners.toml",
}


@pytest.mark.parametrize("name", sorted(SIGNOFF_PAIRS))
def test_signoff_configuration_names_its_library(name):
    assert check_signoff_configuration(name, SIGNOFF_PAIRS[name]) == "ihp-sg13g2"
