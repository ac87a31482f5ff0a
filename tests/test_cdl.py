"""CDL conversion tests"""

import re
from pathlib import Path

import pytest

from emrix.cdl import CdlError, cell_text, convert_card, write_cell
from emrix.kit import Kit
from spice import run

CDL = Path("/opt/pdk/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")
PREFIX = "sky130_fd_pr__"
TWINS = ["clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "ebufn_2"]

# The n device of hdll clkinv_8 as the kit's CDL writes it
CLKINV_N = ("MMIN0 Y A VGND VNB nfet_01v8 m=8 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 "
            "topography=normal area=0.063 perim=1.14")


def test_card_becomes_model_instance():
    card = convert_card(CLKINV_N, PREFIX)
    print(f"converted: {card}")
    assert card == ("XMIN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 "
                    "sd=0.28 topography=normal area=0.063 perim=1.14")


def test_prefixed_model_keeps_its_name():
    card = convert_card("MX d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18", PREFIX)
    print(f"already prefixed: {card}")
    assert card == "XX d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18"


# name: (card, words the error must hold)
BAD_CARDS = {
    "three_nodes": ("MA d g s nfet_01v8", "four nodes"),
    "resistor": ("R1 a b 100", "not a MOS card"),
    "bare_word": ("MA d g s b nfet_01v8 w=0.42 fast", "'fast' is no name=value"),
    "empty_value": ("MA d g s b nfet_01v8 w= l=0.15", "'w=' is no name=value"),
}


@pytest.mark.parametrize("case", sorted(BAD_CARDS))
def test_bad_card(case):
    card, words = BAD_CARDS[case]
    print(f"{case}: convert_card raises CdlError with '{words}'")
    with pytest.raises(CdlError, match=words):
        convert_card(card, PREFIX)


@pytest.mark.parametrize("cell", TWINS)
def test_twin_keeps_every_parameter(cell):
    """Each M card of the kit's CDL comes out as one X card with the same words after the model."""
    name = f"sky130_fd_sc_hdll__{cell}"
    source = CDL.read_text()
    start = source.index(f".SUBCKT {name} ")
    body = source[start: source.index(".ENDS", start)].replace("\n+", " ")
    cards = [line.split() for line in body.splitlines() if line.startswith("M")]
    converted = [line.split() for line in cell_text(CDL, name, PREFIX).splitlines() if line.startswith("X")]
    print(f"{cell}: {len(cards)} M cards, {len(converted)} X cards")
    assert len(cards) == len(converted) > 0
    for card, instance in zip(cards, converted):
        assert instance[0] == "X" + card[0][1:]
        assert instance[1:5] == card[1:5]
        assert instance[5] == PREFIX + card[5]
        assert instance[6:] == card[6:]
        parameters = dict(word.split("=") for word in instance[6:])
        assert (parameters["sa"], parameters["sb"], parameters["sd"]) == ("0.265", "0.265", "0.28")


def test_missing_and_garbled_cells(tmp_path):
    print("absent cell, cell without .ENDS, cell with an instance card: CdlError")
    with pytest.raises(CdlError, match="no .SUBCKT sky130_fd_sc_hdll__nosuch_1"):
        cell_text(CDL, "sky130_fd_sc_hdll__nosuch_1", PREFIX)
    open_cell = tmp_path / "open.cdl"
    open_cell.write_text(".SUBCKT cell A Y\nMN Y A 0 0 nfet_01v8 w=0.42 l=0.15\n")
    with pytest.raises(CdlError, match="no .ENDS"):
        cell_text(open_cell, "cell", PREFIX)
    nested = tmp_path / "nested.cdl"
    nested.write_text(".SUBCKT cell A Y\nXI0 A Y other\n.ENDS cell\n")
    with pytest.raises(CdlError, match="no conversion for the card"):
        cell_text(nested, "cell", PREFIX)


def test_converted_cell_written_under_build(tmp_path):
    kit = Kit("tt", name="sky130_fd_sc_hdll", build=tmp_path / "build")
    path = kit.cell_netlist("clkinv_8")
    print(f"hdll clkinv_8 converted into {path}")
    assert path == (tmp_path / "build" / "netlists" / "sky130_fd_sc_hdll" / "sky130_fd_sc_hdll__clkinv_8.spice")
    assert path.is_absolute()
    text = path.read_text()
    assert ".subckt sky130_fd_sc_hdll__clkinv_8 A VGND VNB VPB VPWR Y\n" in text
    assert "XMIP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=12 w=1.0 l=0.18" in text

    # writing again leaves an equal file in place
    again = write_cell(CDL, "sky130_fd_sc_hdll__clkinv_8", PREFIX, path.parent)
    assert again == path and again.read_text() == text
    assert not list(path.parent.glob("*.part"))


def device_deck(kit, cards):
    """Each card between its own drain source and ground, gate at VDD; prints every drain current."""
    lines = ["* single devices", f'.lib "{kit.model_library}" tt', ".temp 25"]
    prints = []
    for name, instances in cards.items():
        lines.append(f"vd_{name} d_{name} 0 1.8")
        lines += [card.format(d=f"d_{name}") for card in instances]
        prints.append(f"let {name} = -i(vd_{name})")
        prints.append(f"print {name}")
    lines += ["vg g 0 1.8", ".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def device_currents(kit, tmp_path_factory):
    """Drain currents of single nfet_01v8 cards at VGS = VDS = 1.8 V in the tt models."""
    inverter = CLKINV_N.replace("MMIN0 Y A VGND VNB", "M{name} {d} g 0 0")
    plain = "M{name} {d} g 0 0 nfet_01v8 w=0.42 l=0.15"
    cards = {
        # the clkinv_8 card with m=8, converted, against eight copies of it with m=1
        "multiplied": [convert_card(inverter, PREFIX).format(name="M8", d="{d}")],
        "repeated": [convert_card(inverter.replace("m=8", "m=1"), PREFIX).format(name=f"R{index}", d="{d}")
                     for index in range(8)],
        # an hd card and a CDL card that differ only in the notation of w and l
        "hd_card": ["X0 {d} g 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u"],
        "cdl_card": [convert_card(plain, PREFIX).format(name="C", d="{d}")],
        # the CDL card with the stress parameters that the kit gives it
        "stressed": [convert_card(plain + " sa=0.265 sb=0.265 sd=0.28", PREFIX).format(name="S", d="{d}")],
        # the m=8 card without the layout annotations topography, area and perim
        "unannotated": [convert_card(inverter.split(" topography")[0], PREFIX).format(name="U", d="{d}")],
    }
    names = list(cards)
    folder = tmp_path_factory.mktemp("cdl_devices")
    print(f"\nsingle devices: one op run of {len(names)} cards in {folder}", flush=True)
    return run(device_deck(kit, cards), folder, names)


def test_multiplier_equals_repeated_cards(device_currents):
    multiplied, repeated = device_currents["multiplied"], device_currents["repeated"]
    print(f"m=8: {multiplied * 1e6:.2f} uA, eight cards: {repeated * 1e6:.2f} uA")
    assert repeated > 1e-3
    assert multiplied == pytest.approx(repeated, rel=1e-6)


def test_width_notation_meets_the_model_scale(device_currents):
    hd_card, cdl_card = device_currents["hd_card"], device_currents["cdl_card"]
    print(f"w=420000u l=150000u: {hd_card * 1e6:.2f} uA, w=0.42 l=0.15: {cdl_card * 1e6:.2f} uA")
    assert hd_card > 1e-4
    assert cdl_card == pytest.approx(hd_card, rel=1e-6)


def test_layout_annotations_are_ignored(device_currents):
    annotated, bare = device_currents["multiplied"], device_currents["unannotated"]
    print(f"m=8 with topography, area and perim: {annotated * 1e6:.2f} uA, without: {bare * 1e6:.2f} uA")
    assert annotated == pytest.approx(bare, rel=1e-9)


def test_stress_parameters_reach_the_model(device_currents):
    plain, stressed = device_currents["cdl_card"], device_currents["stressed"]
    print(f"without sa, sb, sd: {plain * 1e6:.2f} uA, with them: {stressed * 1e6:.2f} uA")
    assert stressed < plain * 0.99

    # the m=8 card carries the stress parameters, so one of its eight devices draws the stressed current
    assert device_currents["multiplied"] / 8 == pytest.approx(stressed, rel=1e-6)


# Netlists that signoff simulated for the hdll cells, from build/signoff/emrix_hdll_full/netlists/
SIGNOFF_NETLISTS = Path(__file__).resolve().parent / "fixtures" / "signoff_hdll"

# CDL layout annotations that the device subcircuits do not declare; ngspice ignores them
ANNOTATIONS = {"topography", "area", "perim"}


def devices(text):
    """(nodes, model, parameters) of each X card of a netlist, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found.append((words[1:5], words[5], dict(word.split("=", 1) for word in words[6:])))
    return found


@pytest.mark.parametrize("cell", ["clkinv_8", "ebufn_2"])
def test_converted_cell_against_signoff_netlist(cell):
    name = f"sky130_fd_sc_hdll__{cell}"
    ours = devices(cell_text(CDL, name, PREFIX))
    theirs = devices((SIGNOFF_NETLISTS / f"{name}.schematic.spice").read_text())
    print(f"{cell}: {len(ours)} devices here, {len(theirs)} in the netlist signoff simulated")
    assert len(ours) == len(theirs) > 0
    for (nodes, model, parameters), (their_nodes, their_model, their_parameters) in zip(ours, theirs):
        assert nodes == their_nodes and model == their_model
        assert {key: value for key, value in parameters.items() if key not in ANNOTATIONS} == their_parameters
        assert set(parameters) - set(their_parameters) == ANNOTATIONS
