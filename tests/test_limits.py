"""Design-rule limits from every table kind"""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from emrix import ccs, liberty, model
from emrix.cells import Arc
from emrix.limits import Limit, LimitError, derive, least

CASES = Path(__file__).resolve().parent / "cases" / "limits"

KINDS = ("nldm", "output_current", "receiver_capacitance1", "receiver_capacitance2")
TABLES = {
    "nldm": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "receiver_capacitance1": ("receiver_capacitance1_rise", "receiver_capacitance1_fall"),
    "receiver_capacitance2": ("receiver_capacitance2_rise", "receiver_capacitance2_fall"),
}
EVERY_KIND = ", ".join(KINDS)

# largest slew (ns) and load (pF) of every kind unless a test says otherwise
SLEW = 1.5
LOAD = 0.35
SHORT_SLEW = 1.2
SHORT_LOAD = 0.28

# three-state output's own capacitance, in pF
OWN_CAPACITANCE = 0.003

# relative step that sets one range apart from another
STEP = 1e-6

# float bound of a derived limit
BOUND = 1e-12


# Model builders

def index(largest):
    """Three index points ending at the largest."""
    return [largest * fraction for fraction in (0.01, 0.3, 1.0)]


def vectors(slews, loads):
    """One output_current vector per grid point, in seconds and farads."""
    return [ccs.Vector(slew * 1e-9, load * 1e-12, 1e-10, np.array([1e-10, 2e-10]), np.zeros(2))
            for slew in slews for load in loads]


def buffer_cell(slews, loads, own=None, name="buffer"):
    """One cell A to Y holding the table kinds named in loads, on the given indexes.

    slews and loads map a kind to its index; loads are the deck's loads, and a pin
    with its own capacitance gets it added as model.add_pin_capacitance does.
    slews["pin_receiver"] is the index of A's own receiver tables.
    """
    group = model.TimingGroup(Arc(name, "A", "Y", {}, "positive_unate"))
    for kind, names in TABLES.items():
        if kind in loads:
            for table in names:
                group.tables[table] = model.Table(table, slews[kind], loads[kind],
                                                  np.zeros((len(slews[kind]), len(loads[kind]))))

    # vectors carry the total net capacitance, as model.add_vectors writes them
    if "output_current" in loads:
        total = [load + (own or 0.0) for load in loads["output_current"]]
        for edge in ("rise", "fall"):
            group.vectors[f"output_current_{edge}"] = vectors(slews["output_current"], total)

    output = model.PinModel("Y", "output", function="A", timing=[group])
    if own is not None:
        model.add_pin_capacitance(output, own)
    pin = model.PinModel("A", "input", rise_capacitance=0.002, fall_capacitance=0.002,
                         rise_swing_capacitance=0.002, fall_swing_capacitance=0.002)
    if "pin_receiver" in slews:
        pin.receiver = {kind: model.Table(kind, slews["pin_receiver"], [], np.zeros(len(slews["pin_receiver"])))
                        for kind in model.RECEIVER_KINDS}
    return model.CellModel(name, f"case__{name}", 1.0, {"A": pin, "Y": output})


def ranges_cell(slew=None, load=None, own=None, name="buffer"):
    """A buffer whose every kind ends at SLEW and LOAD but for the kinds given."""
    slew = {kind: SLEW for kind in KINDS + ("pin_receiver",)} | (slew or {})
    load = {kind: LOAD for kind in KINDS} | (load or {})
    return buffer_cell({kind: index(value) for kind, value in slew.items()},
                       {kind: index(value) for kind, value in load.items()}, own, name)


def derived(*cells):
    derive(list(cells))
    return cells


def assert_limit(limit, value, kind):
    assert isinstance(limit, Limit)
    assert limit.value == pytest.approx(value, rel=BOUND), f"limit {limit.value} against {value}"
    assert limit.kind == kind, f"set by {limit.kind!r}, expected {kind!r}"


# Practical Example

def test_practical_example():
    case = tomllib.loads((CASES / "practical_example.toml").read_text())
    print(f"\ncheck: Practical Example, NLDM loads to {case['loads']['nldm'][-1]} pF and receiver_capacitance2 "
          f"to {case['loads']['receiver_capacitance2'][-1]} pF give max_capacitance {case['max_capacitance']} pF "
          f"set by {case['set_by']}")
    (cell,) = derived(buffer_cell(case["slews"], case["loads"], name=case["cell"]))
    output = cell.pins[case["output"]]
    assert_limit(output.max_capacitance, case["max_capacitance"], case["set_by"])

    print(f"check: a net of {case['net']} pF is past that limit")
    assert case["net"] > output.max_capacitance.value

    print(f"check: the NLDM tables alone give {case['nldm_max_capacitance']} pF, which the same net passes")
    nldm = {"nldm": case["slews"]["nldm"]}
    (alone,) = derived(buffer_cell(nldm, {"nldm": case["loads"]["nldm"]}, name=case["cell"]))
    assert_limit(alone.pins[case["output"]].max_capacitance, case["nldm_max_capacitance"], "nldm")
    assert case["net"] <= alone.pins[case["output"]].max_capacitance.value

    print("check: the writer gives the limit and names receiver_capacitance2")
    writer = liberty.Writer()
    liberty.write_limit(writer, "max_capacitance", output.max_capacitance)
    assert writer.lines == ["/* set by receiver_capacitance2 */", "max_capacitance : 0.28;"]


# Unequal ranges in both orders

@pytest.mark.parametrize("kind", ["output_current", "receiver_capacitance1", "receiver_capacitance2"])
def test_load_shorter_than_nldm(kind):
    print(f"\ncheck: {kind} loads to {SHORT_LOAD} pF, NLDM to {LOAD} pF: max_capacitance {SHORT_LOAD} by {kind}")
    (cell,) = derived(ranges_cell(load={kind: SHORT_LOAD}))
    assert_limit(cell.pins["Y"].max_capacitance, SHORT_LOAD, kind)


@pytest.mark.parametrize("kind", ["output_current", "receiver_capacitance1", "receiver_capacitance2"])
def test_nldm_load_shorter(kind):
    print(f"\ncheck: NLDM loads to {SHORT_LOAD} pF, {kind} to {LOAD} pF: max_capacitance {SHORT_LOAD} by nldm")
    (pair,) = derived(buffer_cell({"nldm": index(SLEW), kind: index(SLEW)},
                                  {"nldm": index(SHORT_LOAD), kind: index(LOAD)}))
    assert_limit(pair.pins["Y"].max_capacitance, SHORT_LOAD, "nldm")


@pytest.mark.parametrize("kind", ["output_current", "receiver_capacitance1", "receiver_capacitance2"])
def test_slew_shorter_than_nldm(kind):
    print(f"\ncheck: {kind} slews to {SHORT_SLEW} ns, NLDM to {SLEW} ns: max_transition {SHORT_SLEW} by {kind} "
          "on the input and the output")
    (cell,) = derived(ranges_cell(slew={kind: SHORT_SLEW}))
    assert_limit(cell.pins["A"].max_transition, SHORT_SLEW, kind)
    assert_limit(cell.pins["Y"].max_transition, SHORT_SLEW, kind)


@pytest.mark.parametrize("kind", ["output_current", "receiver_capacitance1", "receiver_capacitance2"])
def test_nldm_slew_shorter(kind):
    print(f"\ncheck: NLDM slews to {SHORT_SLEW} ns, {kind} to {SLEW} ns: max_transition {SHORT_SLEW} by nldm")
    (pair,) = derived(buffer_cell({"nldm": index(SHORT_SLEW), kind: index(SLEW)},
                                  {"nldm": index(LOAD), kind: index(LOAD)}))
    assert_limit(pair.pins["A"].max_transition, SHORT_SLEW, "nldm")
    assert_limit(pair.pins["Y"].max_transition, SHORT_SLEW, "nldm")


def test_pin_receiver_slew_shorter():
    print(f"\ncheck: A's own receiver tables to {SHORT_SLEW} ns, every timing table to {SLEW} ns: "
          "max_transition set by both receiver kinds")
    (cell,) = derived(ranges_cell(slew={"pin_receiver": SHORT_SLEW}))
    receivers = "receiver_capacitance1, receiver_capacitance2"
    assert_limit(cell.pins["A"].max_transition, SHORT_SLEW, receivers)
    assert_limit(cell.pins["Y"].max_transition, SHORT_SLEW, receivers)


def test_receiver_capacitance1_alone_shortest():
    print(f"\ncheck: receiver_capacitance1 alone to {SHORT_LOAD} pF and {SHORT_SLEW} ns sets max_capacitance, "
          "the input's max_transition and the output's")
    (cell,) = derived(ranges_cell(slew={"receiver_capacitance1": SHORT_SLEW},
                                  load={"receiver_capacitance1": SHORT_LOAD}))
    assert_limit(cell.pins["Y"].max_capacitance, SHORT_LOAD, "receiver_capacitance1")
    assert_limit(cell.pins["A"].max_transition, SHORT_SLEW, "receiver_capacitance1")
    assert_limit(cell.pins["Y"].max_transition, SHORT_SLEW, "receiver_capacitance1")


@pytest.mark.parametrize("shorter", ["first", "second"])
def test_output_transition_over_library(shorter):
    print(f"\ncheck: the {shorter} cell's input has NLDM slews to {SHORT_SLEW} ns; both outputs get {SHORT_SLEW} ns "
          "while each input keeps its own")
    slews = {"first": {}, "second": {}}
    slews[shorter] = {"nldm": SHORT_SLEW}
    cells = derived(ranges_cell(slew=slews["first"], name="first"), ranges_cell(slew=slews["second"], name="second"))
    for cell in cells:
        assert_limit(cell.pins["Y"].max_transition, SHORT_SLEW, "nldm")
        expected = (SHORT_SLEW, "nldm") if cell.name == shorter else (SLEW, EVERY_KIND)
        assert_limit(cell.pins["A"].max_transition, *expected)


# Own capacitance of the pin

def test_own_capacitance_taken_off():
    print(f"\ncheck: an output with {OWN_CAPACITANCE} pF of its own, index to {LOAD + OWN_CAPACITANCE:g} pF of "
          f"total capacitance: max_capacitance {LOAD} pF")
    (cell,) = derived(ranges_cell(own=OWN_CAPACITANCE))
    output = cell.pins["Y"]
    assert output.timing[0].tables["cell_rise"].index_2.max() == pytest.approx(LOAD + OWN_CAPACITANCE)
    assert_limit(output.max_capacitance, LOAD, EVERY_KIND)


def test_own_capacitance_as_written():
    # The index 0.1253825455 pF is written 0.1253825 and the own capacitance 0.0038348455 pF
    # 0.003834846, so the deck's 0.1215477 pF plus the written capacitance would pass the
    # written index by 4.6e-8 pF, 3.7e-7 of it, beyond lint's allowance of 1e-7
    deck, own = 0.1215477, 0.0038348455
    print(f"\ncheck: deck load {deck} pF and {own} pF of its own: the written limit and capacitance stay "
          "within the written index")
    (cell,) = derived(buffer_cell({kind: index(SLEW) for kind in KINDS}, {kind: index(deck) for kind in KINDS},
                                  own=own))
    written_index = float(liberty.number(deck + own))
    written_own = float(liberty.number(own))
    written_limit = float(liberty.number_down(cell.pins["Y"].max_capacitance.value))
    print(f"  limit {written_limit} + {written_own} against {written_index}")
    assert written_limit + written_own <= written_index
    assert float(liberty.number_down(deck)) + written_own > written_index * (1 + 1e-7)


@pytest.mark.parametrize("kind", ["output_current", "receiver_capacitance2"])
def test_own_capacitance_both_orders(kind):
    print(f"\ncheck: with {OWN_CAPACITANCE} pF of its own, {kind} shorter gives {SHORT_LOAD} pF by {kind}")
    (cell,) = derived(ranges_cell(load={kind: SHORT_LOAD}, own=OWN_CAPACITANCE))
    assert_limit(cell.pins["Y"].max_capacitance, SHORT_LOAD, kind)

    print(f"check: with {OWN_CAPACITANCE} pF of its own, NLDM shorter gives {SHORT_LOAD} pF by nldm")
    (pair,) = derived(buffer_cell({"nldm": index(SLEW), kind: index(SLEW)},
                                  {"nldm": index(SHORT_LOAD), kind: index(LOAD)}, own=OWN_CAPACITANCE))
    assert_limit(pair.pins["Y"].max_capacitance, SHORT_LOAD, "nldm")


# Ties

def test_ties_name_every_kind():
    print(f"\ncheck: every kind to {LOAD} pF and {SLEW} ns: each limit names all four kinds")
    (cell,) = derived(ranges_cell())
    assert_limit(cell.pins["Y"].max_capacitance, LOAD, EVERY_KIND)
    assert_limit(cell.pins["A"].max_transition, SLEW, EVERY_KIND)
    assert_limit(cell.pins["Y"].max_transition, SLEW, EVERY_KIND)

    print("check: two receiver kinds tie below NLDM and output_current")
    (pair,) = derived(ranges_cell(load={"receiver_capacitance1": SHORT_LOAD, "receiver_capacitance2": SHORT_LOAD}))
    assert_limit(pair.pins["Y"].max_capacitance, SHORT_LOAD, "receiver_capacitance1, receiver_capacitance2")


def test_one_part_in_a_million_is_no_tie():
    longer = LOAD * (1 + STEP)
    print(f"\ncheck: receiver_capacitance2 at {longer:.9g} pF, one part in 10^6 past the others, is not named")
    (cell,) = derived(ranges_cell(load={"receiver_capacitance2": longer}))
    assert_limit(cell.pins["Y"].max_capacitance, LOAD, "nldm, output_current, receiver_capacitance1")

    print(f"check: NLDM at {longer:.9g} pF is not named")
    (other,) = derived(ranges_cell(load={"nldm": longer}))
    assert_limit(other.pins["Y"].max_capacitance, LOAD, "output_current, receiver_capacitance1, receiver_capacitance2")


def test_least_both_orders():
    print("\ncheck: least() gives the smaller range whichever comes first")
    assert least([(0.35, "nldm"), (0.28, "receiver_capacitance2")], "load") == Limit(0.28, "receiver_capacitance2")
    assert least([(0.28, "receiver_capacitance2"), (0.35, "nldm")], "load") == Limit(0.28, "receiver_capacitance2")
    assert least([(0.28, "nldm"), (0.35, "receiver_capacitance2")], "load") == Limit(0.28, "nldm")
    assert least([(0.35, "receiver_capacitance2"), (0.28, "nldm")], "load") == Limit(0.28, "nldm")


# Missing tables

def test_output_without_table_raises():
    print("\ncheck: an output with no timing group raises LimitError")
    cell = ranges_cell()
    cell.pins["Y"].timing = []
    with pytest.raises(LimitError, match="buffer Y load"):
        derive([cell])


def test_input_without_table_raises():
    print("\ncheck: an input that no table is indexed by raises LimitError")
    cell = ranges_cell()
    cell.pins["B"] = model.PinModel("B", "input", rise_capacitance=0.002, fall_capacitance=0.002,
                                    rise_swing_capacitance=0.002, fall_swing_capacitance=0.002)
    with pytest.raises(LimitError, match="buffer B slew"):
        derive([cell])


def test_empty_ranges_raise():
    print("\ncheck: least() of no range raises LimitError")
    with pytest.raises(LimitError, match="no table indexes"):
        least([], "nothing")


def test_least_names_each_kind_once():
    print("\ncheck: least() over limits that already name several kinds names each kind once")
    ranges = [(1.5, "nldm, receiver_capacitance1"), (1.5, "nldm, receiver_capacitance2"), (2.0, "output_current")]
    assert least(ranges, "library slew") == Limit(1.5, "nldm, receiver_capacitance1, receiver_capacitance2")
