"""Leakage and internal power"""

import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from emrix import decks, liberty, measure, model, reader
from emrix.cells import load_cell, when
from emrix.kit import Kit
from emrix.runs import RunError, parse_output, simulate
from helpers import TT_LIBRARY, WORKERS, grid_index, read_written
from spice import run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "power"

# library and second simulation agree within this share
BOUND = 0.05

# clkinv_8 rising into its largest load at one slew of its grid, in ns and pF
RISE_SLEW = 0.0531329
LARGEST_LOAD = 1.38154

# ebufn_2 points of the hand-set decks, in ns and pF: the bare least load of Z, the
# fastest and slowest slew of a disable, and the slew of the input run
LEAST_LOAD = 0.0005
DISABLE_SLEWS = (0.01, 1.5)
INPUT_SLEW = 0.122474

# window of the hand-set decks after the edge starts, in seconds
EDGE_START = 100e-12
LONG_STOP = 30e-9
DISABLE_STOPS = (3.1e-9, 5.6e-9)
INPUT_STOP = 3.3e-9

# The long run ends with its output this close to the rail
LONG_SETTLED = 1e-4

# the output line of the disable energy template, which the holding-source copy adds a source to
LOAD_LINE = "cload ${output} 0 1e-15"


@pytest.fixture(scope="module")
def header(kit):
    return kit.header()


@pytest.fixture(scope="module")
def clkinv_8(kit):
    return load_cell(ROOT / "cells" / "clkinv_8.toml", kit.supplies)


@pytest.fixture(scope="module")
def ebufn_2(kit):
    return load_cell(ROOT / "cells" / "ebufn_2.toml", kit.supplies)


def check_near(name, value, reference, sides):
    """A value within BOUND of its reference; sides names the two."""
    difference = (value - reference) / abs(reference)
    print(f"  {name}: {sides[0]} {value:.6g}, {sides[1]} {reference:.6g}, difference {difference * 100:+.3f}%",
          flush=True)
    assert abs(difference) <= BOUND, f"{name}: {sides[0]} {value:.6g} and {sides[1]} {reference:.6g} differ by " \
                                     f"{difference * 100:+.3f}%, bound {BOUND * 100:g}%"


def run_all(texts, folder):
    """Run (label, deck text) pairs of the product's decks, at most WORKERS at a time; results by label."""
    def one(label, text):
        print(f"  running {label}", flush=True)
        return label, simulate(label, text, folder)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(lambda pair: one(*pair), texts))


def leakage_run(cell, kit, header):
    states = cell.input_states()
    return model.PowerRuns(f"{cell.name}__leakage", states), decks.leakage_deck(cell, states, kit, header)


@pytest.fixture(scope="module")
def clkinv_8_point(kit, header, clkinv_8, tmp_path_factory):
    """The product's arc and leakage runs of clkinv_8 at the rise slew and the largest load."""
    (arc,) = clkinv_8.timing_arcs()
    grid = decks.Grid([RISE_SLEW], [LARGEST_LOAD])
    power, leakage_text = leakage_run(clkinv_8, kit, header)
    print(f"\nclkinv_8 at slew {RISE_SLEW} ns and load {LARGEST_LOAD} pF", flush=True)
    results = run_all([(arc.label, decks.arc_deck(arc, clkinv_8, kit, header, grid)),
                       (power.leakage, leakage_text)], tmp_path_factory.mktemp("clkinv_8_point"))
    watts = model.leakage_power(clkinv_8, power, results, header)
    return SimpleNamespace(arc=arc, grid=grid, points=results[arc.label]["points"], watts=watts)


def whole_energy(cell, arc, input_edge, points, grid, header, watts):
    """Energy (J) that the supplies deliver for one input edge beyond leakage: internal plus the load's."""
    output_edge = arc.output_edge(input_edge)
    internal = model.energy(cell, arc.side, arc.related_pin, input_edge, output_edge, points, grid, header, watts,
                            arc.label)
    charge = measure.point_tables(points, grid, input_edge, ("load_charge",))["load_charge"]
    return float((internal + measure.load_energy(charge, output_edge, header.vdd))[0, 0])


def test_rise_energy_against_hand_calculation(clkinv_8, header, clkinv_8_point):
    point = clkinv_8_point
    vdd = header.vdd

    # The internal share of this rise is a few tens of fJ against 4.48 pJ, under 1%
    hand = LARGEST_LOAD * 1e-12 * vdd ** 2
    rise = whole_energy(clkinv_8, point.arc, "fall", point.points, point.grid, header, point.watts)
    fall = whole_energy(clkinv_8, point.arc, "rise", point.points, point.grid, header, point.watts)
    print(f"clkinv_8 Y rising into {LARGEST_LOAD} pF at slew {RISE_SLEW} ns: the supplies give {rise * 1e15:.2f} fJ, "
          f"C VDD^2 is {hand * 1e15:.2f} fJ ({(rise / hand - 1) * 100:+.2f}%)", flush=True)
    check_near("rise energy", rise, hand, ("product", "hand calculation"))

    # half the rise, and the falling output's energy in its place, both miss
    print(f"  Y falling: the supplies give {fall * 1e15:.2f} fJ", flush=True)
    for name, wrong in (("half the rise", rise / 2), ("the fall", fall)):
        assert abs(wrong / hand - 1) > BOUND, f"{name} ({wrong * 1e15:.2f} fJ) passes the hand calculation"


def test_internal_energy_against_a_long_run(clkinv_8, header, clkinv_8_point, tmp_path):
    library = read_written()
    vdd = header.vdd
    (group,) = library.cell("sky130_fd_sc_hd__clkinv_8").pin("Y").power
    table = group.tables["rise_power"]
    assert group.related_pin == "A" and not group.when
    row = grid_index(table.slews, RISE_SLEW, "slew")
    column = grid_index(table.loads, LARGEST_LOAD, "load")
    written = float(table.values[row, column]) * measure.energy_unit_joules(header)

    # the hand-set deck runs until Y is within 0.01% of VDD, and takes the load's charge from its voltage
    deck = (CASES / "clkinv_8_rise_long.sp").read_text()
    assert f"cload y 0 {LARGEST_LOAD}p" in deck
    names = ["q_vpwr", "q_vpb", "y_start", "y_end", "i_vpwr_before", "i_vpb_before", "i_vpwr_after", "i_vpb_after"]
    print(f"running {CASES.name}/clkinv_8_rise_long.sp", flush=True)
    result = run(with_kit_root(deck), tmp_path, names)
    assert result["y_end"] > (1 - LONG_SETTLED) * vdd, f"Y ends at {result['y_end']} V, short of 0.01% of VDD"
    assert result["y_start"] < 1e-3 * vdd, f"Y starts at {result['y_start']} V, not at 0"
    supply = -(result["q_vpwr"] + result["q_vpb"]) * vdd
    load = LARGEST_LOAD * 1e-12 * (result["y_end"] - result["y_start"]) * vdd
    middle = EDGE_START + RISE_SLEW * 1e-9 / 0.6 / 2
    leakage = (-(result["i_vpwr_before"] + result["i_vpb_before"]) * vdd * (middle - EDGE_START)
               - (result["i_vpwr_after"] + result["i_vpb_after"]) * vdd * (LONG_STOP - middle))
    second = supply - load - leakage
    print(f"  clkinv_8 Y rise at slew {RISE_SLEW} ns, load {LARGEST_LOAD} pF: library {written * 1e15:.3f} fJ, "
          f"run to {result['y_end'] / vdd * 100:.4f}% of VDD {second * 1e15:.3f} fJ", flush=True)
    check_near("internal rise energy", written, second, ("library", "long run"))

    # the product's window less the whole C VDD^2 misses, as the run stops at 99% of the rail
    window = measure.point_tables(clkinv_8_point.points, clkinv_8_point.grid, "fall", ("supply_charge",))
    whole = measure.supply_energy(window["supply_charge"], vdd)[0, 0] - LARGEST_LOAD * 1e-12 * vdd ** 2
    print(f"  the product's window less C VDD^2 gives {whole * 1e15:.3f} fJ", flush=True)
    assert abs(whole / second - 1) > BOUND


def disable_arc(cell, level):
    (arc,) = [arc for arc in cell.timing_arcs() if arc.timing_type == "three_state_disable" and arc.level == level]
    return arc


def holding_copy(folder, level, header):
    """A copy of the disable energy template whose output is held at the opposite rail, as the timing deck holds it."""
    text = (decks.DECKS / "disable_power.sp").read_text()
    assert text.count(LOAD_LINE) == 1, "the disable energy template has no single load line"
    opposite = decks.number(0 if level else header.vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "disable_power.sp").write_text(
        text.replace(LOAD_LINE, f"{LOAD_LINE}\nvprobe ${{output}} hold 0\nvhold hold 0 {opposite}"))
    return folder


@pytest.mark.parametrize("level", [1, 0], ids=["A_high", "A_low"])
def test_disable_energy_against_floating_load_run(kit, header, ebufn_2, level, tmp_path):
    vdd = header.vdd
    arc = disable_arc(ebufn_2, level)
    (edge,) = arc.edges
    kind = f"{arc.output_edge(edge)}_power"

    # the written disable energy at the least load, whose index carries C_Z
    z = read_written().cell("sky130_fd_sc_hd__ebufn_2").pin("Z")
    (group,) = [group for group in z.power if group.related_pin == "TE_B" and group.when == arc.when]
    table = group.tables[kind]
    assert math.isclose(table.loads[0] - z.capacitance, LEAST_LOAD, rel_tol=1e-4), "the least index is not 0.5 fF"
    unit = measure.energy_unit_joules(header)
    written = [float(table.values[grid_index(table.slews, slew, "slew"), 0]) * unit for slew in DISABLE_SLEWS]

    # the same pipeline on a copy of the template that holds Z at the opposite rail
    grid = decks.Grid(list(DISABLE_SLEWS), [LEAST_LOAD])
    power, leakage_text = leakage_run(ebufn_2, kit, header)
    held = holding_copy(tmp_path / "held", level, header)
    print(f"\n{arc.label} {kind} at slews {DISABLE_SLEWS} ns, load {LEAST_LOAD} pF", flush=True)
    results = run_all([("held", decks.disable_power_deck(arc, ebufn_2, kit, header, grid, folder=held)),
                       (power.leakage, leakage_text)], tmp_path / "runs")
    watts = model.leakage_power(ebufn_2, power, results, header)
    holding = model.energy(ebufn_2, arc.side, arc.related_pin, edge, None, results["held"]["points"], grid, header,
                           watts, "held")[:, 0]

    # the hand-set deck holds Z on its load alone
    deck = (CASES / f"ebufn_2_disable_A{level}_float.sp").read_text()
    names = [f"q_{speed}_{supply}" for speed in ("fast", "slow") for supply in ("vpwr", "vpb")]
    names += [f"i_{speed}_{supply}_{moment}" for speed in ("fast", "slow") for supply in ("vpwr", "vpb")
              for moment in ("before", "after")]
    names += ["z_fast", "z_slow"]
    print(f"running {CASES.name}/ebufn_2_disable_A{level}_float.sp", flush=True)
    result = run(with_kit_root(deck), tmp_path / "float", names)
    for position, (speed, slew, stop) in enumerate(zip(("fast", "slow"), DISABLE_SLEWS, DISABLE_STOPS)):
        assert abs(result[f"z_{speed}"] - level * vdd) < 0.01 * vdd, f"Z starts at {result[f'z_{speed}']} V"
        middle = EDGE_START + slew * 1e-9 / 0.6 / 2
        before = -(result[f"i_{speed}_vpwr_before"] + result[f"i_{speed}_vpb_before"]) * vdd
        after = -(result[f"i_{speed}_vpwr_after"] + result[f"i_{speed}_vpb_after"]) * vdd
        second = (-(result[f"q_{speed}_vpwr"] + result[f"q_{speed}_vpb"]) * vdd
                  - before * (middle - EDGE_START) - after * (stop - middle))
        check_near(f"disable energy at {slew} ns", written[position], second, ("library", "floating load"))

        # the holding source draws the driver's current until it lets go
        print(f"  holding source at {slew} ns: {holding[position] * 1e15:.3f} fJ", flush=True)
        assert abs(holding[position] / second - 1) > BOUND, f"the holding-source deck passes at {slew} ns"


def test_input_energy_against_a_second_simulation(header, ebufn_2, tmp_path):
    library = read_written()
    vdd = header.vdd
    (group,) = library.cell("sky130_fd_sc_hd__ebufn_2").pin("A").power
    assert not group.related_pin and not group.when
    unit = measure.energy_unit_joules(header)
    written = {}
    for edge in ("rise", "fall"):
        table = group.tables[f"{edge}_power"]
        assert table.template.startswith("power_inputs_") and table.axis("load") is None
        written[edge] = float(table.values[grid_index(table.slews, INPUT_SLEW, "slew")]) * unit

    deck = (CASES / "ebufn_2_input_A.sp").read_text()
    names = [f"q_{edge}_{supply}" for edge in ("rise", "fall") for supply in ("vpwr", "vpb")]
    names += [f"i_{edge}_{supply}_{moment}" for edge in ("rise", "fall") for supply in ("vpwr", "vpb")
              for moment in ("before", "after")]
    print(f"running {CASES.name}/ebufn_2_input_A.sp", flush=True)
    result = run(with_kit_root(deck), tmp_path, names)
    middle = EDGE_START + INPUT_SLEW * 1e-9 / 0.6 / 2
    second = {}
    for edge in ("rise", "fall"):
        before = -(result[f"i_{edge}_vpwr_before"] + result[f"i_{edge}_vpb_before"]) * vdd
        after = -(result[f"i_{edge}_vpwr_after"] + result[f"i_{edge}_vpb_after"]) * vdd
        second[edge] = (-(result[f"q_{edge}_vpwr"] + result[f"q_{edge}_vpb"]) * vdd
                        - before * (middle - EDGE_START) - after * (INPUT_STOP - middle))
        print(f"  A {edge} at slew {INPUT_SLEW} ns with TE_B high: library {written[edge] * 1e15:.3f} fJ, "
              f"second simulation {second[edge] * 1e15:.3f} fJ", flush=True)
        check_near(f"A {edge} energy", written[edge], second[edge], ("library", "second simulation"))
    assert abs(written["rise"] / second["fall"] - 1) > BOUND, "the rise energy passes for the fall"


def test_leakage_state_against_operating_point(kit, header, ebufn_2, tmp_path):
    vdd = header.vdd
    power, text = leakage_run(ebufn_2, kit, header)
    print("\nebufn_2 leakage of every input state", flush=True)
    results = run_all([(power.leakage, text)], tmp_path / "runs")
    watts = model.leakage_power(ebufn_2, power, results, header)
    for state in power.states:
        print(f"  {when(state):<10} {watts[model.state_key(ebufn_2, state)] * 1e12:.4f} pW", flush=True)

    # the written library carries each state and their mean in its unit
    library = read_written()
    unit = measure.leakage_unit_watts(header)
    cell = library.cell("sky130_fd_sc_hd__ebufn_2")
    mean = np.mean(list(watts.values())) / unit
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(mean, rel=1e-6)
    written = TT_LIBRARY.read_text()
    for state in power.states:
        value = liberty.number(watts[model.state_key(ebufn_2, state)] / unit)
        assert f'value : {value};\n{" " * 12}when : "{when(state)}";' in written, f"no leakage {value} for {when(state)}"

    # the disabled state with A high against a plain .op of its own
    print(f"running {CASES.name}/ebufn_2_leakage.sp", flush=True)
    result = run(with_kit_root((CASES / "ebufn_2_leakage.sp").read_text()), tmp_path / "op",
                 ["i_vpwr", "i_vpb", "i_vgnd", "i_vnb"])
    second = -(result["i_vpwr"] + result["i_vpb"]) * vdd
    product = watts[model.state_key(ebufn_2, {"A": 1, "TE_B": 1})]
    print(f"  the grounds take {(result['i_vgnd'] + result['i_vnb']) * 1e12:.4f} pA", flush=True)
    check_near("leakage A&TE_B", product, second, ("product", "plain .op"))

    # another state's figure misses it
    other = watts[model.state_key(ebufn_2, {"A": 0, "TE_B": 0})]
    assert abs(other / second - 1) > BOUND, "the state !A&!TE_B passes for A&TE_B"


def test_written_library_carries_power(kit, header):
    library = read_written()
    for name, inputs, outputs in (("clkinv_8", ["A"], ["Y"]), ("ebufn_2", ["A", "TE_B"], ["Z"])):
        cell = library.cell(kit.full_name(name))
        print(f"{cell.name}: {cell.groups.count('leakage_power')} leakage states, "
              f"cell_leakage_power {cell.attributes['cell_leakage_power']}", flush=True)
        assert cell.groups.count("leakage_power") == 2 ** len(inputs)
        assert float(cell.attributes["cell_leakage_power"]) > 0
        for output in outputs:
            pin = cell.pin(output)
            keys = {(timing.related_pin, timing.when) for timing in pin.timing}
            assert {(group.related_pin, group.when) for group in pin.power} == keys
            for group in pin.power:
                timings = [timing for timing in pin.timing if (timing.related_pin, timing.when) ==
                           (group.related_pin, group.when)]
                for kind, table in group.tables.items():
                    assert table.template.startswith("power_outputs_")
                    delay = kind.replace("_power", "").join(("cell_", ""))
                    (timing,) = [timing for timing in timings if delay in timing.tables]
                    index = timing.tables[delay]
                    assert np.array_equal(table.slews, index.slews) and np.array_equal(table.loads, index.loads)
        quiet = [pin for pin in inputs if cell.pin(pin).power]
        print(f"  inputs with internal_power: {quiet}", flush=True)
        assert quiet == (["A"] if name == "ebufn_2" else [])

    # each disable group shares its power group with the enable group of its state
    z = library.cell(kit.full_name("ebufn_2")).pin("Z")
    for when, enable, disable in (("A", "rise_power", "fall_power"), ("!A", "fall_power", "rise_power")):
        (group,) = [group for group in z.power if group.related_pin == "TE_B" and group.when == when]
        assert set(group.tables) == {enable, disable}


def test_swapped_edges_fail_the_sense_check(clkinv_8, header, clkinv_8_point):
    point = clkinv_8_point
    arc = point.arc

    # the product's own runs pass
    for edge in ("rise", "fall"):
        model.energy(clkinv_8, arc.side, arc.related_pin, edge, arc.output_edge(edge), point.points, point.grid,
                     header, point.watts, arc.label)

    # each run under the other edge's name fails
    swapped = [{**one, "edge": "fall" if one["edge"] == "rise" else "rise"} for one in point.points]
    for edge in ("rise", "fall"):
        print(f"clkinv_8 input {edge} read from the other edge's run must fail", flush=True)
        with pytest.raises(measure.MeasureError):
            model.energy(clkinv_8, arc.side, arc.related_pin, edge, arc.output_edge(edge), swapped, point.grid,
                         header, point.watts, arc.label)

    # rise and fall energies exchanged while the load's charge stays fails the supply test
    exchanged = []
    by_edge = {one["edge"]: one for one in point.points}
    for one in point.points:
        other = by_edge["fall" if one["edge"] == "rise" else "rise"]
        exchanged.append({**one, "values": {**one["values"], "supply_charge": other["values"]["supply_charge"]}})
    with pytest.raises(measure.MeasureError, match="the supplies delivered"):
        model.energy(clkinv_8, arc.side, arc.related_pin, "fall", "rise", exchanged, point.grid, header,
                     point.watts, arc.label)


def test_own_capacitance_takes_its_share_of_the_load_energy(clkinv_8, header, clkinv_8_point):
    point = clkinv_8_point
    arc = point.arc
    vdd = header.vdd

    # Give the output the C_Z of ebufn_2 Z at tt, so that its charge comes off the internal energy
    own = 0.0030791
    print(f"clkinv_8 Y rise at {LARGEST_LOAD} pF with an own capacitance of {own * 1e3:.4f} fF", flush=True)
    bare = model.energy(clkinv_8, arc.side, arc.related_pin, "fall", "rise", point.points, point.grid, header,
                        point.watts, arc.label)[0, 0]
    whole = model.energy(clkinv_8, arc.side, arc.related_pin, "fall", "rise", point.points, point.grid, header,
                         point.watts, arc.label, own)[0, 0]
    charge = measure.point_tables(point.points, point.grid, "fall", ("load_charge",))["load_charge"][0, 0]
    hand = vdd * charge * own / LARGEST_LOAD
    print(f"  internal energy {bare * 1e15:.4f} fJ bare, {whole * 1e15:.4f} fJ with the own capacitance, "
          f"hand calculation of the difference {hand * 1e15:.4f} fJ", flush=True)
    assert bare - whole == pytest.approx(hand, rel=1e-9)

    # a falling output carries no load energy, so its table does not move
    falls = [model.energy(clkinv_8, arc.side, arc.related_pin, "rise", "fall", point.points, point.grid, header,
                          point.watts, arc.label, capacitance)[0, 0] for capacitance in (0.0, own)]
    assert falls[0] == falls[1]


def test_sense_share_at_its_limit():
    carried = np.array([[1e-12, 4e-12], [1e-12, 4e-12]])
    leakage = np.zeros_like(carried)
    limit = 1 - measure.SENSE_SHARE
    inside = carried * (limit + 1e-6)
    measure.check_sense(inside, leakage, carried, "inside")
    measure.check_sense(carried * 1.3, leakage, carried, "beyond the load")

    # just past the limit, in either row, fails; the smaller load is not judged
    for row in (0, 1):
        short = inside.copy()
        short[row, -1] = carried[row, -1] * (limit - 1e-6)
        with pytest.raises(measure.MeasureError, match="largest load"):
            measure.check_sense(short, leakage, carried, f"row {row}")
    light = inside.copy()
    light[:, 0] = 0.0
    measure.check_sense(light, leakage, carried, "light")

    # leakage counts against the supply, and a falling output carries no load energy
    with pytest.raises(measure.MeasureError):
        measure.check_sense(inside, carried * 1e-3, carried, "leaky")
    measure.check_sense(np.zeros_like(carried), leakage, np.zeros_like(carried), "falling")


def test_load_energy_takes_the_sense_of_its_edge():
    vdd = 1.8
    assert measure.load_energy(np.array([2e-12]), "rise", vdd) == pytest.approx([3.6e-12])
    assert measure.load_energy(np.array([2e-12]), "rise", vdd, 1.5) == pytest.approx([5.4e-12])
    assert measure.load_energy(np.array([-2e-12]), "fall", vdd, 1.5) == pytest.approx([0.0])
    assert measure.load_energy(np.array([-2e-12]), "fall", vdd) == pytest.approx([0.0])
    for charge, edge in (([2e-12, -1e-15], "rise"), ([-2e-12, 1e-15], "fall"), ([0.0], "rise"), ([0.0], "fall"),
                         ([math.nan], "rise")):
        with pytest.raises(measure.MeasureError):
            measure.load_energy(np.array(charge), edge, vdd)


def test_leakage_energy_splits_the_window():
    # 1 nW for 10 ps before the middle and 3 nW for 90 ps after it
    energy = measure.leakage_energy(1e-9, 3e-9, 20e-12, np.array([30e-12]), np.array([120e-12]))
    assert energy == pytest.approx([1e-9 * 10e-12 + 3e-9 * 90e-12])
    for middle, stop in ((20e-12, 120e-12), (30e-12, 30e-12)):
        with pytest.raises(measure.MeasureError):
            measure.leakage_energy(1e-9, 3e-9, 20e-12, np.array([middle]), np.array([stop]))


def test_garbled_or_missing_supply_measures_fail(clkinv_8, header, clkinv_8_point, tmp_path):
    point = clkinv_8_point
    arc = point.arc
    line = (f"EMRIX_POINT 0 rise {RISE_SLEW * 1e-9:g} {LARGEST_LOAD * 1e-12:g} "
            "cell_delay=1e-10 supply_charge=-2.5e-12 load_charge=2.4e-12 energy_stop=2e-9 tstop=3e-9")
    parse_output(line, tmp_path)

    # garbled or failed measures stop the run
    for bad in (line.replace("supply_charge=-2.5e-12", "supply_charge=-2.5e-1x"),
                line.replace("supply_charge=-2.5e-12", "supply_charge="),
                line + "\nmeas tran supply_charge integ supply from=2e-11 to=3e-09 failed!",
                "EMRIX_STATE 0 A=1.8 supply_current=-1.2e-1x",
                "EMRIX_STATE x A=1.8 supply_current=-1.2e-11"):
        print(f"  must fail: {bad.splitlines()[-1][:70]}", flush=True)
        with pytest.raises(RunError):
            parse_output(bad, tmp_path)

    # a point without a supply or load measure, or with a supply charge that is no number
    for name in ("supply_charge", "load_charge", "energy_stop"):
        missing = [{**one, "values": {key: value for key, value in one["values"].items() if key != name}}
                   for one in point.points]
        with pytest.raises(measure.MeasureError, match=name):
            model.energy(clkinv_8, arc.side, arc.related_pin, "fall", "rise", missing, point.grid, header,
                         point.watts, arc.label)
    garbled = [{**one, "values": {**one["values"], "supply_charge": math.nan}} for one in point.points]
    with pytest.raises(measure.MeasureError):
        model.energy(clkinv_8, arc.side, arc.related_pin, "fall", "rise", garbled, point.grid, header,
                     point.watts, arc.label)

    # a leakage run without a state, without its supply current, at other levels or drawing nothing
    power = model.PowerRuns("leak", clkinv_8.input_states())
    good = [{"index": 0, "values": {"A": 0.0, "supply_current": -3.2e-13}},
            {"index": 1, "values": {"A": 1.8, "supply_current": -1.8e-11}}]
    watts = model.leakage_power(clkinv_8, power, {"leak": {"points": good}}, header)
    assert watts[(1,)] == pytest.approx(1.8e-11 * header.vdd)
    for name, points in (("missing state", good[:1]),
                         ("missing current", [good[0], {"index": 1, "values": {"A": 1.8}}]),
                         ("other level", [good[0], {"index": 1, "values": {"A": 0.9, "supply_current": -1e-11}}]),
                         ("drawing nothing", [good[0], {"index": 1, "values": {"A": 1.8, "supply_current": 1e-12}}])):
        print(f"  leakage run with a {name} must fail", flush=True)
        with pytest.raises(measure.MeasureError):
            model.leakage_power(clkinv_8, power, {"leak": {"points": points}}, header)


def test_disable_run_must_start_driven():
    points = [{"index": 0, "values": {"output_start": 1.79}}]
    model.check_driven(points, 1, 1.8, "high")
    for start, level in ((1.78, 1), (0.019, 0), (1.8, 0)):
        with pytest.raises(measure.MeasureError):
            model.check_driven([{"index": 0, "values": {"output_start": start}}], level, 1.8, "case")
    with pytest.raises(measure.MeasureError):
        model.check_driven([{"index": 0, "values": {}}], 1, 1.8, "missing")


def test_units_of_the_headers(kit):
    header = kit.header()
    assert measure.energy_unit_joules(header) == pytest.approx(1e-12)
    assert measure.leakage_unit_watts(header) == pytest.approx(1e-9)
    ihp = Kit("typ", name="sg13g2_stdcell").header()
    print(f"sg13g2: leakage_power_unit {ihp.attributes['leakage_power_unit']}, "
          f"capacitive_load_unit {ihp.attributes['capacitive_load_unit']}", flush=True)
    assert measure.leakage_unit_watts(ihp) == pytest.approx(1e-12)
    assert measure.energy_unit_joules(ihp) == pytest.approx(1e-12)

    # a load unit in femtofarads gives energy in fJ; garbled units fail
    femto = SimpleNamespace(attributes={**header.attributes, "capacitive_load_unit": [1.0, "ff"]})
    assert measure.energy_unit_joules(femto) == pytest.approx(1e-15)
    for unit, name, value in ((measure.energy_unit_joules, "voltage_unit", "1A"),
                              (measure.energy_unit_joules, "voltage_unit", "one volt"),
                              (measure.energy_unit_joules, "capacitive_load_unit", [1.0, "ph"]),
                              (measure.leakage_unit_watts, "leakage_power_unit", "1nV")):
        garbled = SimpleNamespace(attributes={**header.attributes, name: value})
        with pytest.raises(measure.MeasureError):
            unit(garbled)


def power_cell(power_slews, loads):
    """A cell model with one output power group, one input power group and two leakage states."""
    values = np.array([[0.01 + slew + load for load in loads] for slew in power_slews])
    arc = SimpleNamespace(related_pin="A", sense="negative_unate", timing_type="combinational", side={},
                          sdf_cond="", when="")
    timing = model.TimingGroup(arc, {kind: model.Table(kind, power_slews, loads, values)
                                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
    output = model.PowerGroup("A", "", {kind: model.Table(kind, power_slews, loads, values * 10)
                                        for kind in ("rise_power", "fall_power")})
    quiet = model.PowerGroup(None, "", {kind: model.Table(kind, power_slews, [], values[:, 0])
                                        for kind in ("rise_power", "fall_power")})
    limit = SimpleNamespace(kind="nldm", value=loads[-1])
    slew_limit = SimpleNamespace(kind="nldm", value=power_slews[-1])
    pins = {"A": model.PinModel("A", "input", rise_capacitance=0.002, fall_capacitance=0.0021,
                                rise_swing_capacitance=0.002, fall_swing_capacitance=0.0021, power=[quiet],
                                max_transition=slew_limit),
            "Y": model.PinModel("Y", "output", function="!A", timing=[timing], power=[output],
                                max_capacitance=limit, max_transition=slew_limit)}
    leakage = [model.LeakageState("!A", 0.5), model.LeakageState("A", 1.5)]
    return model.CellModel("inv_1", "nokit__inv_1", 3.75, pins, leakage)


def order_of(text, words):
    """Positions of the first line holding each word, which must all be found."""
    lines = text.splitlines()
    positions = []
    for word in words:
        found = [number for number, line in enumerate(lines) if word in line]
        assert found, f"no line holds {word!r}"
        positions.append(found[0])
    return positions


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sg13g2_stdcell"])
def test_power_groups_in_the_kit_order(kit, library, tmp_path):
    cell = power_cell([0.01, 0.5, 1.5], [0.0005, 0.01])
    layout = liberty.layout(library)
    text = liberty.library_text(kit.header(), [cell], "emrix test", layout=layout)
    start = text.index('cell ("nokit__inv_1")')
    body = text[start:]
    y = body[body.index('pin ("Y")'):]
    group = y[y.index("internal_power"):]
    if library == "sky130_fd_sc_hd":
        cell_order = ["leakage_power ()", "area", "cell_leakage_power", "pg_pin"]
        pin_order = ["function", "internal_power", "max_capacitance", "timing"]
        group_order = ["fall_power", "related_pin", "rise_power"]
    else:
        cell_order = ["area", "cell_leakage_power", "leakage_power ()", "pg_pin"]
        pin_order = ["function", "max_capacitance", "timing", "internal_power"]
        group_order = ["related_pin", "rise_power", "fall_power"]
    print(f"{library}: cell {cell_order}, pin {pin_order}, internal_power {group_order}", flush=True)
    for part, words in ((body, cell_order), (y, pin_order), (group, group_order)):
        positions = order_of(part, words)
        assert positions == sorted(positions), f"{words} stand at lines {positions}"

    # cell_leakage_power is the mean of the states, and the templates hold the power indexes
    assert "cell_leakage_power : 1;" in body
    assert 'value : 0.5;\n' in body and 'when : "!A";' in body
    path = tmp_path / "power.lib"
    path.write_text(text)
    written = reader.read(path)
    names = sorted(name for kind, name in written.templates if kind == "power_lut_template")
    assert names == ["power_inputs_3_1", "power_outputs_3x2_1"]
    pin = written.cell("nokit__inv_1").pin("Y")
    (power,) = pin.power
    assert power.related_pin == "A" and power.tables["rise_power"].values[2, 1] == pytest.approx(10 * (0.01 + 1.5 + 0.01))
    assert written.cell("nokit__inv_1").pin("A").power[0].tables["fall_power"].variables == ("input_transition_time",)

    # OpenSTA reads the case with no warning
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs \"emrix read\"\n")
    result = subprocess.run([sta, "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(f"  sta read_liberty: exit {result.returncode}", flush=True)
    assert result.returncode == 0 and "emrix read" in output and "warning" not in output.lower(), output[-400:]


def test_power_template_names():
    rise = model.Table("rise_power", [0.01, 0.5], [0.001, 0.01], np.zeros((2, 2)))
    quiet = model.Table("fall_power", [0.01, 0.5], [], np.zeros(2))
    delay = model.Table("cell_rise", [0.01, 0.5], [0.001, 0.01], np.zeros((2, 2)))
    keys = [liberty.template_key(table) for table in (rise, quiet, delay)]
    names = liberty.template_names(keys)
    assert [names[key] for key in keys] == ["power_outputs_2x2_1", "power_inputs_2_1", "del_2x2_1"]
    assert [liberty.template_kind(key[0]) for key in keys] == ["power_lut_template", "power_lut_template",
                                                                "lu_table_template"]
