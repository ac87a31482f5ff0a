"""Receiver capacitance windows, tables and proof"""

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from emrix import decks, measure, model, receiver, runs
from emrix.cells import Cell, Function, Pin, load_cell
from emrix.characterize import cell_grid, load_config
from emrix.measure import MeasureError
from emrix.reader import Table
from emrix.receiver import GroupTables, ReceiverError
from emrix.runs import RunError, Runner
from helpers import WORKERS
from report_cases import proof_tree, report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "receiver"
LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
RUN_RECORD = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json"

# Edge levels in crossing order, as fractions of VDD
RISE_LEVELS = (0.2, 0.5, 0.8)
FALL_LEVELS = (0.8, 0.5, 0.2)

# A 0.36 ns slew over the 20 to 80% span is a 0.6 ns ramp
SLEW_NS = 0.36
LOAD_PF = 0.01
RAMP = 0.6e-9

# Take the deck's charge within 0.5% of the hand integral. The halves of each
# test cell differ by far more, so an exchange of the windows cannot pass.
WINDOW_BOUND = 0.005
HALVES_APART = 0.3

# point of the written library, clkinv_8 at 0.282311 ns and 0.02628251 pF
CELL = "clkinv_8"
SLEW_INDEX = 4
LOAD_INDEX = 3

# Written tables keep 7 significant digits and ngspice prints 6
WRITTEN_BOUND = 1e-5

# template variables of a receiver table in a timing group
SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")

SUFFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PWL = re.compile(r"^\.subckt\s+(\S+).*?pwl\(time,([^)]*)\)", re.IGNORECASE | re.MULTILINE | re.DOTALL)


# Hand calculations

def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)([pnum]?)", text.strip())
    if not match:
        raise AssertionError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def case_currents():
    """Knot times and currents of each test cell's pin current, from its netlist."""
    text = (CASES / "pin_current.spice").read_text()
    currents = {}
    for name, pairs in PWL.findall(text):
        numbers = [spice_number(word) for word in pairs.split(",")]
        currents[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    if set(currents) != {"receiver_early", "receiver_late"}:
        raise AssertionError(f"pin_current.spice holds {sorted(currents)}")
    return currents


def window_charge(times, currents, start, end):
    """Charge of a piecewise-linear current between two times, a trapezoid for each piece."""
    cuts = [start] + [time for time in times if start < time < end] + [end]
    values = [float(np.interp(cut, times, currents)) for cut in cuts]
    return sum((first + last) / 2 * (right - left)
               for left, right, first, last in zip(cuts[:-1], cuts[1:], values[:-1], values[1:]))


def crossing_time(level, edge):
    """Time at which the test ramp passes a fraction of VDD."""
    return decks.START + RAMP * (level if edge == "rise" else 1 - level)


def hand_windows(name, edge):
    """Charge into the pin over the two windows of an edge, in time order."""
    times, currents = case_currents()[name]
    levels = RISE_LEVELS if edge == "rise" else FALL_LEVELS
    first, middle, second = (crossing_time(level, edge) for level in levels)
    return window_charge(times, currents, first, middle), window_charge(times, currents, middle, second)


def close(measured, expected, bound):
    return abs(measured - expected) <= bound * abs(expected)


# Test cells with a known pin current

@pytest.fixture(scope="module")
def header(kit):
    header = kit.header()
    assert header.thresholds("rise")["slew_first"] == RISE_LEVELS[0]
    assert header.thresholds("fall")["slew_first"] == FALL_LEVELS[0]
    assert header.pct("input_threshold_pct", "rise") == 0.5 == header.pct("input_threshold_pct", "fall")
    assert math.isclose(SLEW_NS * 1e-9 * header.slew_derate / 0.6, RAMP)
    return header


def case_cell(name):
    return Cell(name, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"],
                {"A": Pin("A", "input"), "Y": Pin("Y", "output", Function("!A"))})


@pytest.fixture(scope="module")
def case_runs(kit, header, tmp_path_factory):
    """The product's arc deck and the proof's deck on both test cells."""
    print("\ncase cells: running arc.sp and receiver_charge.sp on receiver_early and receiver_late", flush=True)
    case_kit = SimpleNamespace(model_lines=kit.model_lines, supply_lines=kit.supply_lines, supplies=kit.supplies,
                               library=kit.library, cell_netlist=lambda name: CASES / "pin_current.spice",
                               full_name=lambda name: name)
    texts = []
    for name in ("receiver_early", "receiver_late"):
        cell = case_cell(name)
        (arc,) = cell.arcs()
        grid = decks.Grid([SLEW_NS], [LOAD_PF])
        texts.append((f"{name}__arc", decks.arc_deck(arc, cell, case_kit, header, grid)))
        points = [("rise", SLEW_NS, LOAD_PF), ("fall", SLEW_NS, LOAD_PF)]
        texts.append((f"{name}__receiver", receiver.receiver_deck(arc, cell, case_kit, header, points)))
    results = Runner(tmp_path_factory.mktemp("receiver_build"), jobs=WORKERS).run(texts)
    return results


def test_hand_windows_are_unequal_in_both_orders():
    print("\nhand windows: receiver_early holds more charge first, receiver_late second", flush=True)
    for name, more_first in (("receiver_early", True), ("receiver_late", False)):
        for edge in ("rise", "fall"):
            first, second = hand_windows(name, edge)
            print(f"  {name} {edge}: {first * 1e15:.4f} fC then {second * 1e15:.4f} fC", flush=True)
            larger, smaller = (first, second) if more_first else (second, first)
            assert larger > smaller * (1 + HALVES_APART), f"{name} {edge}: the halves are too close to catch a swap"


@pytest.mark.parametrize("name", ["receiver_early", "receiver_late"])
def test_arc_deck_windows_in_time_order(case_runs, header, name):
    print(f"\narc.sp on {name}: receiver_charge1 is the first half of the edge in time", flush=True)
    points = case_runs[f"{name}__arc"]["points"]
    (arc,) = case_cell(name).arcs()
    group, _ = model.timing_group(arc, points, decks.Grid([SLEW_NS], [LOAD_PF]), header)
    for point in points:
        edge = point["edge"]
        expected = hand_windows(name, edge)

        # A rising pin draws charge from its source and a falling one returns it
        sign = -1.0 if edge == "rise" else 1.0
        for window, charge in zip((1, 2), expected):
            measured = point["values"][f"receiver_charge{window}"]
            print(f"  {edge} window {window}: {measured:.6g} C against {sign * charge:.6g} C", flush=True)
            assert close(measured, sign * charge, WINDOW_BOUND), f"{name} {edge}: window {window} out of order"

            # charge over the 0.3 VDD step of the window, in pF
            capacitance = charge / (0.3 * header.vdd) * 1e12
            table = group.tables[f"receiver_capacitance{window}_{edge}"]
            print(f"  {table.kind}: {table.values[0, 0] * 1e3:.5f} fF against {capacitance * 1e3:.5f} fF",
                  flush=True)
            assert close(table.values[0, 0], capacitance, WINDOW_BOUND)


@pytest.mark.parametrize("name", ["receiver_early", "receiver_late"])
def test_proof_deck_windows_in_time_order(case_runs, header, name):
    print(f"\nreceiver_charge.sp on {name}: the windows in time order", flush=True)
    points = [("rise", SLEW_NS, LOAD_PF), ("fall", SLEW_NS, LOAD_PF)]
    charges = receiver.point_charges(case_runs[f"{name}__receiver"], points, name)
    for index, (edge, _, _) in enumerate(points):
        for window, (measured, charge) in enumerate(zip(charges[index], hand_windows(name, edge)), start=1):
            capacitance = receiver.window_capacitance(measured, edge, 0.3 * header.vdd)
            expected = charge / (0.3 * header.vdd) * 1e12
            print(f"  {edge} window {window}: {capacitance * 1e3:.5f} fF against {expected * 1e3:.5f} fF", flush=True)
            assert close(capacitance, expected, WINDOW_BOUND), f"{name} {edge}: window {window} out of order"


# Written library against its own record

def test_written_values_from_own_record(kit):
    print(f"\nwritten library: {CELL} receiver values at one point against its deck's record", flush=True)
    if not LIBRARY.is_file() or not RUN_RECORD.is_file():
        raise AssertionError(f"{LIBRARY.relative_to(ROOT)} or its run.json is missing; run the tt characterisation")
    assert CELL in json.loads(RUN_RECORD.read_text())["cells"], f"the written library has no {CELL}"

    # rerun the product's deck of the group, from the cache where it is there
    config = load_config(ROOT / "configs" / "tt.toml")
    header = kit.header()
    assert header.vdd == 1.8
    cell = load_cell(ROOT / "cells" / f"{CELL}.toml")
    (arc,) = cell.timing_arcs()
    grid = cell_grid(kit, CELL, arc.output, config)
    text = decks.arc_deck(arc, cell, kit, header, grid, config.get("options", ""))
    runner = Runner(ROOT / "build", jobs=WORKERS)
    points = runner.run([(arc.label, text)], config.get("options", ""))[arc.label]["points"]
    slew = grid.slews[SLEW_INDEX]

    groups, pins = receiver.read_receivers(LIBRARY)
    group = groups[(kit.full_name(CELL), arc.output, arc.related_pin, arc.timing_type, arc.when)]
    pin = pins[(kit.full_name(CELL), arc.related_pin)]
    for edge in ("rise", "fall"):
        records = [point for point in points if point["edge"] == edge and math.isclose(point["slew"], slew * 1e-9,
                                                                                        rel_tol=1e-5)]
        assert len(records) == len(grid.loads), f"{edge}: {len(records)} records at slew {slew} ns"

        # charge delivered into the pin over 0.3 VDD, in pF, at every load of the slew
        sign = -1.0 if edge == "rise" else 1.0
        by_hand = {window: {point["load"]: sign * point["values"][f"receiver_charge{window}"] / (0.3 * 1.8) * 1e12
                            for point in records} for window in (1, 2)}
        load = grid.loads[LOAD_INDEX] * 1e-12
        point_values = {window: next(value for deck_load, value in by_hand[window].items()
                                     if math.isclose(deck_load, load, rel_tol=1e-5)) for window in (1, 2)}
        apart = abs(point_values[1] - point_values[2]) / min(point_values.values())
        print(f"  {edge} at {slew} ns, {grid.loads[LOAD_INDEX]} pF: windows {point_values[1] * 1e3:.4f} and "
              f"{point_values[2] * 1e3:.4f} fF, {apart * 100:.1f}% apart", flush=True)
        assert apart > 10 * WRITTEN_BOUND, f"{edge}: the windows are too close to catch a swap"

        # The planted swap needs the fall windows apart beyond the proof's rule
        if edge == "fall":
            assert not receiver.passes(point_values[1], point_values[2])
            assert not receiver.passes(point_values[2], point_values[1])
        for window in (1, 2):
            kind = f"receiver_capacitance{window}_{edge}"
            written = group.tables[kind].values[SLEW_INDEX, LOAD_INDEX]
            print(f"  {kind}: written {written * 1e3:.6f} fF, hand calculation {point_values[window] * 1e3:.6f} fF",
                  flush=True)
            assert close(written, point_values[window], WRITTEN_BOUND), f"{kind}: written value differs"

            # the pin table holds the largest over the loads of the only group
            largest = max(by_hand[window].values())
            print(f"  pin {kind}: written {pin[kind].values[SLEW_INDEX] * 1e3:.6f} fF, largest over loads "
                  f"{largest * 1e3:.6f} fF", flush=True)
            assert close(pin[kind].values[SLEW_INDEX], largest, WRITTEN_BOUND), f"pin {kind}: not the largest"


# Missing and garbled records

def record(values, index=0, edge="fall"):
    return {"index": index, "edge": edge, "slew": SLEW_NS * 1e-9, "load": LOAD_PF * 1e-12, "values": values}


NAMES = ("cell_delay", "transition", "pin_charge", "receiver_charge1", "receiver_charge2")
GOOD = {"cell_delay": 1e-10, "transition": 2e-10, "pin_charge": 1e-14, "receiver_charge1": 5e-15,
        "receiver_charge2": 6e-15}


def test_point_tables_refuse_missing_and_garbled_charge():
    print("\npoint records: a missing or non-finite receiver charge fails", flush=True)
    grid = decks.Grid([SLEW_NS], [LOAD_PF])
    tables = measure.point_tables([record(GOOD)], grid, "fall", NAMES)
    assert tables["receiver_charge2"][0, 0] == GOOD["receiver_charge2"]

    missing = {name: value for name, value in GOOD.items() if name != "receiver_charge2"}
    with pytest.raises(MeasureError, match="no measure receiver_charge2"):
        measure.point_tables([record(missing)], grid, "fall", NAMES)
    print("  a record without receiver_charge2: refused", flush=True)
    with pytest.raises(MeasureError, match="receiver_charge1 is not finite"):
        measure.point_tables([record({**GOOD, "receiver_charge1": float("nan")})], grid, "fall", NAMES)
    print("  a NaN receiver_charge1: refused", flush=True)


def test_deck_output_refuses_a_non_numeric_charge(tmp_path):
    print("\nngspice output: a non-numeric receiver charge fails", flush=True)
    line = "EMRIX_POINT 0 fall 3.6e-10 1e-14 receiver_charge1=4.8e-15 receiver_charge2={}"
    points = runs.parse_output(line.format("2.5e-15"), tmp_path)
    assert points[0]["values"]["receiver_charge2"] == 2.5e-15
    with pytest.raises(RunError, match="unparsed measure line"):
        runs.parse_output(line.format("garbled"), tmp_path)
    print("  receiver_charge2=garbled: refused", flush=True)


@pytest.mark.parametrize("edge, charge", [("rise", 1e-15), ("rise", 0.0), ("fall", -1e-15), ("fall", 0.0),
                                          ("fall", float("nan")), ("rise", float("nan"))])
def test_receiver_capacitance_refuses_non_positive_charge(edge, charge):
    print(f"\nmeasure: a {edge} window that delivers {-charge if edge == 'rise' else charge} C fails", flush=True)
    with pytest.raises(MeasureError, match="drew no charge"):
        measure.receiver_capacitance_pf(np.array([[charge]]), edge, 0.3, 1.8)
    with pytest.raises(ReceiverError, match="not a positive charge"):
        receiver.window_capacitance(charge, edge, 0.54)


def test_receiver_capacitance_of_a_good_window():
    print("\nmeasure: 5.4 fC over 0.3 of 1.8 V is 10 fF on either edge", flush=True)
    assert math.isclose(measure.receiver_capacitance_pf(np.array(5.4e-15), "fall", 0.3, 1.8), 0.01)
    assert math.isclose(measure.receiver_capacitance_pf(np.array(-5.4e-15), "rise", 0.3, 1.8), 0.01)
    assert math.isclose(receiver.window_capacitance(-5.4e-15, "rise", 0.54), 0.01)


def test_proof_records_refuse_missing_and_garbled_charge():
    print("\nproof records: a missing, repeated, NaN or absent point fails", flush=True)
    points = [("rise", SLEW_NS, LOAD_PF), ("fall", SLEW_NS, LOAD_PF)]
    good = [record({"receiver_charge1": -1e-15, "receiver_charge2": -2e-15}, 0, "rise"),
            record({"receiver_charge1": 1e-15, "receiver_charge2": 2e-15}, 1, "fall")]
    assert receiver.point_charges({"points": good}, points, "case") == {0: (-1e-15, -2e-15), 1: (1e-15, 2e-15)}
    cases = {
        "no receiver_charge2": [good[0], record({"receiver_charge1": 1e-15}, 1, "fall")],
        "not a number": [good[0], record({"receiver_charge1": 1e-15, "receiver_charge2": float("nan")}, 1, "fall")],
        "printed no record": good[:1],
        "printed twice": good + good[1:],
        "expected fall": [good[0], {**good[1], "edge": "rise"}],
    }
    for message, records in cases.items():
        with pytest.raises(ReceiverError, match=message):
            receiver.point_charges({"points": records}, points, "case")
        print(f"  {message}: refused", flush=True)


# Written tables

def test_reader_takes_a_good_library():
    print("\nreader: the small case library gives its group and pin tables", flush=True)
    groups, pins = receiver.read_receivers(CASES / "small.lib")
    group = groups[("receiver_case__inv", "Y", "A", "combinational", "")]
    assert sorted(group.tables) == sorted(receiver.KINDS)
    assert group.tables["receiver_capacitance2_rise"].values[1, 2] == 0.005
    assert pins[("receiver_case__inv", "A")]["receiver_capacitance1_fall"].values.tolist() == [0.0021, 0.0022, 0.0023]
    assert receiver.check_pin_tables(groups, pins) == []


@pytest.mark.parametrize("old, new, message", [
    ('values("0.0041, 0.004, 0.0039"', 'values("0.0041, 0.00x4, 0.0039"', "not a list of numbers"),
    ('values("0.0051, 0.0052, 0.0053")', 'values("0.0051, 0.0052")', "do not fit"),
    ('index_2("0.001, 0.01, 0.1");\n                    values("0.0031',
     'index_2("0.001, 0.1, 0.01");\n                    values("0.0031', "does not increase"),
    ('receiver_capacitance2_fall ("receiver_1_3") {', 'receiver_capacitance3_fall ("receiver_1_3") {',
     "no receiver_capacitance2_fall table"),
    ('"0.0023, 0.0022, 0.0021"', '"0.0023, 0.0022, -0.0021"', "not a positive number"),
    ('receiver_capacitance1_rise ("receiver_1_3_3")', 'receiver_capacitance1_rise ("receiver_1_3")',
     "index_2 beyond the 1 variables of template receiver_1_3"),
])
def test_reader_refuses_a_garbled_library(tmp_path, old, new, message):
    print(f"\nreader: a library with {new.splitlines()[0]!r} fails with '{message}'", flush=True)
    text = (CASES / "small.lib").read_text()
    assert text.count(old) == 1, f"case text {old!r} not found once"
    (tmp_path / "garbled.lib").write_text(text.replace(old, new))
    with pytest.raises(ReceiverError, match=message):
        receiver.read_receivers(tmp_path / "garbled.lib")


def test_tables_on_the_wrong_axes():
    print("\nreader: a group table indexed by slew alone and a pin table indexed by slew and load fail", flush=True)
    slews, loads = np.array([0.1, 0.2]), np.array([0.01, 0.02])
    pin_table = Table("receiver_capacitance1_rise", SLEW_LOAD[:1], (slews,), np.array([0.001, 0.002]))
    group_table = Table("receiver_capacitance1_rise", SLEW_LOAD, (slews, loads), np.full((2, 2), 0.001))
    assert receiver.checked(pin_table, "case", ("slew",)) is pin_table
    assert receiver.checked(group_table, "case", ("slew", "load")) is group_table
    with pytest.raises(ReceiverError, match="indexed by input_net_transition, expected slew and load"):
        receiver.checked(pin_table, "case", ("slew", "load"))
    with pytest.raises(ReceiverError, match="expected slew$"):
        receiver.checked(group_table, "case", ("slew",))


def test_reader_refuses_a_missing_library(tmp_path):
    print("\nreader: a missing library fails", flush=True)
    with pytest.raises(ReceiverError, match="not found"):
        receiver.read_receivers(tmp_path / "missing.lib")


def test_reader_takes_indexes_from_templates(tmp_path):
    print("\nreader: receiver tables with no index of their own take their template's", flush=True)
    text = (CASES / "small.lib").read_text()
    for template in ('lu_table_template ("receiver_1_3") {\n', 'lu_table_template ("receiver_1_3_3") {\n'):
        assert text.count(template) == 1
        text = text.replace(template, template + '        index_1("0.01, 0.1, 1");\n')
    text = text.replace('                    index_1("0.01, 0.1, 1");\n', "")
    assert 'index_1("0.01, 0.1, 1");' in text and text.count("index_1(") == 2
    (tmp_path / "templates.lib").write_text(text)
    groups, pins = receiver.read_receivers(tmp_path / "templates.lib")
    group = groups[("receiver_case__inv", "Y", "A", "combinational", "")]
    assert group.tables["receiver_capacitance2_rise"].slews.tolist() == [0.01, 0.1, 1.0]
    assert group.tables["receiver_capacitance2_rise"].loads.tolist() == [0.001, 0.01, 0.1]
    assert pins[("receiver_case__inv", "A")]["receiver_capacitance1_fall"].slews.tolist() == [0.01, 0.1, 1.0]


# Comparison rule

@pytest.mark.parametrize("independent, written, expected", [
    (0.01, 0.01 * 1.0499, True), (0.01, 0.01 * 1.0501, False),
    (0.01, 0.01 * 0.9501, True), (0.01, 0.01 * 0.9499, False),
    (0.001, 0.001 + 0.099e-3, True), (0.001, 0.001 + 0.101e-3, False),
    (0.001, 0.001 - 0.099e-3, True), (0.001, 0.001 - 0.101e-3, False),
])
def test_comparison_rule(independent, written, expected):
    print(f"\nrule: written {written * 1e3:.5f} fF against {independent * 1e3:.5f} fF "
          f"{'passes' if expected else 'misses'}", flush=True)
    assert receiver.passes(written, independent) is expected


def row(group, edge, error, passed=True, kind_of_pin="data input", independent=0.01):
    """A compared value whose written value lies error percent above the independent one."""
    return {"group": group, "class": kind_of_pin, "edge": edge, "kind": f"receiver_capacitance1_{edge}",
            "written": independent * (1 + error / 100), "independent": independent, "error_pct": error,
            "passed": passed}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    print(f"\nsummary: worst and median of unequal errors, {'given' if order > 0 else 'reversed'} order", flush=True)
    rows = [row("a", "rise", 1.0), row("b", "rise", 6.0, passed=False), row("c", "rise", 2.0),
            row("d", "fall", 0.5, kind_of_pin="select input")][::order]
    result = receiver.summary(rows)
    data = {(entry["class"], entry["edge"]): entry for entry in result["classes"]}
    assert data[("data input", "rise")]["worst_pct"] == 6.0
    assert data[("data input", "rise")]["worst_group"] == "b"
    assert data[("data input", "rise")]["median_pct"] == 2.0
    assert data[("select input", "fall")]["points"] == 1
    assert [entry["group"] for entry in result["failed"]] == ["b"]
    with pytest.raises(ReceiverError, match="no receiver point"):
        receiver.summary([])


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_governing_bound(order):
    print(f"\nbound: {receiver.ERROR_PCT:g}% governs above a 2 fF independent value and {receiver.ERROR_FF:g} fF "
          f"below, rows in {'given' if order > 0 else 'reversed'} order", flush=True)
    crossover = receiver.ERROR_FF * 1e-3 / (receiver.ERROR_PCT / 100)
    assert math.isclose(crossover, 0.002, rel_tol=1e-12)
    above, below = crossover * (1 + 1e-6), crossover * (1 - 1e-6)
    assert receiver.bound(above) == (pytest.approx(0.05 * above, rel=1e-12), "5%")
    assert receiver.bound(below) == (pytest.approx(1e-4, rel=1e-12), "0.1 fF")
    assert receiver.bound(crossover)[1] == "5%"

    # the worst of each class keeps its own difference and bound
    rows = [row("a", "rise", 4.0, independent=below), row("b", "rise", 3.0, independent=above),
            row("c", "fall", 2.0, independent=below), row("d", "fall", 4.5, independent=above)][::order]
    data = {entry["edge"]: entry for entry in receiver.summary(rows)["classes"]}
    print(f"  rise worst {data['rise']['worst_pct']:g}% at {data['rise']['worst_ff']:.4g} fF under "
          f"{data['rise']['worst_bound']}, fall worst {data['fall']['worst_pct']:g}% at "
          f"{data['fall']['worst_ff']:.4g} fF under {data['fall']['worst_bound']}", flush=True)
    assert data["rise"]["worst_group"] == "a" and data["rise"]["worst_bound"] == "0.1 fF"
    assert data["rise"]["worst_ff"] == pytest.approx(0.04 * below * 1e3, rel=1e-9)
    assert data["fall"]["worst_group"] == "d" and data["fall"]["worst_bound"] == "5%"
    assert data["fall"]["worst_ff"] == pytest.approx(0.045 * above * 1e3, rel=1e-9)


def pin_case(first, second, written):
    """Two groups of one pin and a pin table, one slew row each over two loads."""
    def group(values, when):
        tables = {kind: Table(kind, SLEW_LOAD, (np.array([0.1, 0.2]), np.array([0.01, 0.02])), np.array(values))
                  for kind in receiver.KINDS}
        return GroupTables("cell", "Y", "A", "combinational", when, 0.0, tables)
    groups = {("cell", "Y", "A", "combinational", "B"): group(first, "B"),
              ("cell", "Y", "A", "combinational", "!B"): group(second, "!B")}
    pins = {("cell", "A"): {kind: Table(kind, SLEW_LOAD[:1], (np.array([0.1, 0.2]),), np.array(written))
                            for kind in receiver.KINDS}}
    return groups, pins


@pytest.mark.parametrize("swap", [False, True])
def test_pin_table_is_the_largest_of_its_groups(swap):
    print(f"\npin tables: the largest of two unequal groups, groups {'swapped' if swap else 'in order'}", flush=True)
    first, second = [[1.0, 4.0], [2.0, 1.0]], [[3.0, 2.0], [1.0, 5.0]]
    if swap:
        first, second = second, first
    groups, pins = pin_case(first, second, [4.0, 5.0])
    assert receiver.check_pin_tables(groups, pins) == []
    groups, pins = pin_case(first, second, [3.0, 2.0])
    assert len(receiver.check_pin_tables(groups, pins)) == len(receiver.KINDS)


# Proof deck set-up

def test_unseen_points_of_a_group(kit):
    print("\npoints: four a group and edge, strictly inside, one in each last interval, reproducible", flush=True)
    header = kit.header()
    groups, _ = receiver.read_receivers(CASES / "small.lib")
    group = groups[("receiver_case__inv", "Y", "A", "combinational", "")]
    (arc,) = case_cell("receiver_case").arcs()
    points, drawn = receiver.plan_group(arc, group, header)
    assert (points, drawn) == receiver.plan_group(arc, group, header)
    assert drawn == len(points) == 8 and [edge for edge, _, _ in points] == ["rise"] * 4 + ["fall"] * 4
    slews = sorted({slew for _, slew, _ in points})
    assert 0.01 < slews[0] < 0.1 < slews[1] < 1.0

    # each slew has its own two loads, one in each interval
    for slew in slews:
        loads = sorted({load for _, point_slew, load in points if point_slew == slew})
        assert len(loads) == 2 and 0.001 < loads[0] < 0.01 < loads[1] < 0.1

    print("points: a fixed case comes after the drawn points, which stay as they are", flush=True)
    case = {"group": arc.label, "edge": "rise", "slew": 0.2, "load": 0.005}
    with_case, drawn = receiver.plan_group(arc, group, header, [case])
    assert drawn == 8 and with_case == points + [("rise", 0.2, 0.005)]

    print("points: a case on an edge the group lacks, or outside the table, fails", flush=True)
    with pytest.raises(ReceiverError, match="lacks"):
        receiver.plan_group(arc, group, header, [{**case, "edge": "sideways"}])
    for outside in ({"slew": 1.5}, {"load": 0.0005}, {"slew": 0.01}):
        with pytest.raises(ReceiverError, match="outside the written table"):
            receiver.plan_group(arc, group, header, [{**case, **outside}])

    del group.tables["receiver_capacitance2_fall"]
    with pytest.raises(ReceiverError, match="no receiver_capacitance2_fall"):
        receiver.plan_group(arc, group, header)


def test_three_state_decks(kit):
    print("\ndecks: ebufn_2 enable starts Z at the opposite rail, disable holds it there, loads less C_Z", flush=True)
    header = kit.header()
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml")
    arcs = {arc.label: arc for arc in cell.timing_arcs()}
    own = 0.002
    points = [("fall", 0.2, 0.012)]
    enable = receiver.receiver_deck(arcs["ebufn_2__TE_B_Z_enable_A1"], cell, kit, header, points, own)
    assert ".ic v(Z)=0\n" in enable and "vhold" not in enable
    assert "compose loads values 1e-14\n" in enable
    rising = [("rise", 0.2, 0.012)]
    disable = receiver.receiver_deck(arcs["ebufn_2__TE_B_Z_disable_A1"], cell, kit, header, rising, own)
    assert "vprobe Z hold 0\nvhold hold 0 0\n" in disable and ".ic" not in disable
    characterisation = decks.disable_deck(arcs["ebufn_2__TE_B_Z_disable_A1"], cell, kit, header,
                                          decks.Grid([0.2], [0.01]))
    assert "vprobe Z hold 0\nvhold hold 0 0\n" in characterisation, "the two decks hold Z differently"
    low = receiver.receiver_deck(arcs["ebufn_2__TE_B_Z_disable_A0"], cell, kit, header, rising, own)
    assert "vprobe Z hold 0\nvhold hold 0 1.8\n" in low
    plain = receiver.receiver_deck(arcs["ebufn_2__A_Z_TE_B0"], cell, kit, header, points + rising, own)
    assert "* none" in plain and "compose rising values 0 1\n" in plain
    print("  enable, disable and A to Z decks rendered as expected", flush=True)
    with pytest.raises(ReceiverError, match="leaves no capacitor"):
        receiver.receiver_deck(arcs["ebufn_2__A_Z_TE_B0"], cell, kit, header, [("rise", 0.2, own)], own)


def test_unknown_pin_class():
    print("\nclasses: a pin outside the class table fails", flush=True)
    assert receiver.pin_class("mux2i_1", "S") == "select input"
    with pytest.raises(ReceiverError, match="no pin class"):
        receiver.pin_class("nokit_cell", "A")


# Report

def report_inputs():
    rows = [{**row("clkinv_8__A_Y", "fall", 1.2), "slew": 0.5, "load": 0.01, "written": 0.0140,
             "independent": 0.01383},
            {**row("mux2i_1__A0_Y_A10_S0", "rise", 6.8, passed=False), "slew": 0.17, "load": 0.00083,
             "written": 0.001602, "independent": 0.0015}]
    proof = {"summary": receiver.summary(rows), "rows": rows, "library": "build/lib/sky130_fd_sc_hd/tt/case.lib",
             "cells": ["clkinv_8", "mux2i_1"], "core_seconds": 12.5, "simulated_decks": 2, "cached_decks": 0}
    run = {"commit": "abc1234", "ngspice": "ngspice-45", "library": "build/lib/sky130_fd_sc_hd/tt/case.lib",
           "core_seconds": 99.0}
    return proof, run


def test_report(tmp_path, capsys):
    print("\nreport receiver: written from the two files, and a missing file or field fails", flush=True)
    proof, run = report_inputs()
    arguments = proof_tree(tmp_path, "receiver", proof, run)
    assert report("receiver", *arguments) == 0
    text = (tmp_path / "receiver.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report receiver --config ")
    assert "mux2i_1__A0_Y_A10_S0" in text and "1 of the 2 values missed" in text and "12.5" in text

    # 0.17 fF off 13.83 fF, where 5% governs, and 0.102 fF off 1.5 fF, where 0.1 fF governs
    for line in ("| data input | fall | 1 | 1.20 % | 0.17 | 5% | 1.20 % | clkinv_8__A_Y receiver_capacitance1_fall |",
                 "| data input | rise | 1 | 6.80 % | 0.102 | 0.1 fF | 6.80 % | mux2i_1__A0_Y_A10_S0 "
                 "receiver_capacitance1_rise |"):
        print(f"  has: {line}", flush=True)
        assert line in text, f"the report lacks: {line}"
    print("  report written", flush=True)

    missing = json.loads(json.dumps(proof))
    del missing["rows"][1]["independent"]
    garbled = json.loads(json.dumps(proof))
    garbled["rows"][1]["independent"] = "0.0015x"
    for label, data, message in (("missing file", None, "receiver.json not found"),
                                 ("missing independent value", missing, "rows[1]: missing independent"),
                                 ("garbled independent value", garbled, "independent is '0.0015x', not a number")):
        arguments = proof_tree(tmp_path, "receiver", data, run)
        assert report("receiver", *arguments) == 1, label
        error = capsys.readouterr().err
        with capsys.disabled():
            print(f"  {label}: {error.strip()}", flush=True)
        assert message in error
        assert not (tmp_path / "receiver.md").exists()
