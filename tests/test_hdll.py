"""hdll twin tests"""

import re
from pathlib import Path

import pytest

from emrix import decks, measure, model, receiver
from emrix.cells import load_cell
from emrix.characterize import load_config
from emrix.kit import Kit
from helpers import check_signoff_configuration

ROOT = Path(__file__).resolve().parents[1]

# One point worked on paper with the hdll header: thresholds 20% and 80%, derate 0.75.
# An index of 0.2 ns is a 20 to 80% input time of 0.2 * 0.75 = 0.15 ns, so the ramp runs
# from 0 to 100% in 0.15 / 0.6 = 0.25 ns. A measured output 20 to 80% time of 0.09 ns is
# written as 0.09 / 0.75 = 0.12 ns.
INDEX_NS = 0.2
RAMP_NS = 0.25
MEASURED_OUTPUT_NS = 0.09
WRITTEN_OUTPUT_NS = 0.12


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    kit = Kit("tt", name="sky130_fd_sc_hdll", build=tmp_path_factory.mktemp("hdll_build"))
    return kit, kit.header()


def test_header_gives_derate(hdll):
    kit, header = hdll
    print(f"{kit.shipped_liberty.name}: slew_derate_from_library {header.slew_derate}, "
          f"thresholds {header.thresholds('rise')}")
    assert header.slew_derate == 0.75
    assert header.pct("slew_lower_threshold_pct", "rise") == 0.2
    assert header.pct("slew_upper_threshold_pct", "fall") == 0.8


def test_input_ramp_on_paper(hdll):
    kit, header = hdll
    cell = load_cell(ROOT / "cells" / "clkinv_8.toml")
    (arc,) = cell.timing_arcs()
    text = decks.arc_deck(arc, cell, kit, header, decks.Grid([INDEX_NS], [0.01]))
    ramps = re.findall(r"let ramp = \$slew \* (\S+)", text)
    print(f"arc deck: ramp = slew times {ramps}; paper: {RAMP_NS} ns for index {INDEX_NS} ns")
    assert len(ramps) == 2
    for per_slew in ramps:
        assert INDEX_NS * float(per_slew) == pytest.approx(RAMP_NS, rel=1e-6)

    # the reference time of a vector sits at the middle of the same ramp
    start = model.reference_time(INDEX_NS * 1e-9, "rise", header) - decks.START
    print(f"reference time: {start * 1e9:.4f} ns after the ramp starts")
    assert start == pytest.approx(RAMP_NS * 1e-9 / 2, rel=1e-9)


def test_proof_decks_take_the_same_ramp(hdll):
    kit, header = hdll
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml")
    arc = next(arc for arc in cell.timing_arcs() if arc.timing_type == "combinational")
    text = receiver.receiver_deck(arc, cell, kit, header, [("rise", INDEX_NS, 0.02), ("fall", INDEX_NS, 0.02)])
    found = re.search(r"^compose ramps values (.*)$", text, re.MULTILINE).group(1).split()
    print(f"receiver deck ramps: {found}")
    assert len(found) == 2
    assert all(float(value) == pytest.approx(RAMP_NS * 1e-9, rel=1e-6) for value in found)

    (output, side), *_ = cell.driver_off_states()
    text = decks.tristate_cap_deck(cell, output, side, kit, header, INDEX_NS)
    print("three-state capacitance deck: ramp of 0.25 ns")
    assert "2.5e-10" in text


def test_written_output_slew_on_paper():
    written = measure.slew_ns(MEASURED_OUTPUT_NS * 1e-9, 0.75)
    print(f"measured {MEASURED_OUTPUT_NS} ns 20 to 80%: written {float(written):.6f} ns; paper {WRITTEN_OUTPUT_NS} ns")
    assert float(written) == pytest.approx(WRITTEN_OUTPUT_NS, rel=1e-9)

    # derate 1.0 writes the time as measured, so a swapped factor would show
    assert float(measure.slew_ns(MEASURED_OUTPUT_NS * 1e-9, 1.0)) == pytest.approx(MEASURED_OUTPUT_NS)


def test_twins_share_the_hd_descriptions(hdll):
    kit, _ = hdll
    hd = load_config(ROOT / "configs" / "tt.toml")
    twins = load_config(ROOT / "configs" / "hdll_tt.toml")
    print(f"hdll twins: {twins['cells']}; hd cells: {hd['cells']}")
    assert twins["cells"] == [cell for cell in hd["cells"] if cell != "fa_2"]
    assert twins["kit"]["library"] == "sky130_fd_sc_hdll"
    assert twins["kit"]["signoff_kit"] == "sky130hdll"
    for name in twins["cells"]:
        cell = load_cell(ROOT / "cells" / f"{name}.toml", kit.supplies)
        assert cell.ports == kit.subckt_ports(name)


def test_hdll_has_no_full_adder():
    text = Path(Kit("tt", name="sky130_fd_sc_hdll").netlist).read_text()
    print("the hdll CDL holds no fa cell")
    assert not re.search(r"^\.SUBCKT sky130_fd_sc_hdll__fa_", text, re.MULTILINE | re.IGNORECASE)


# run configuration: the signoff configuration that judges its library
SIGNOFF_PAIRS = {
    "tt.toml": "emrix.toml",
    "hdll_tt.toml": "emrix_hdll_full.toml",
    "hdll_tt_sample.toml": "emrix_hdll.toml",
    "hdll_ff.toml": "emrix_hdll_corners_full.toml",
    "hdll_ff_sample.toml": "emrix_hdll_corners.toml",
}


@pytest.mark.parametrize("name", sorted(SIGNOFF_PAIRS))
def test_signoff_configuration_names_its_library(name):
    check_signoff_configuration(name, SIGNOFF_PAIRS[name])
