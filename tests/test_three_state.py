"""ebufn_2 three-state model against second simulations"""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from emrix import decks, measure, model
from emrix.standin import enabling_edge
from emrix.cells import load_cell
from emrix.runs import RunError, Runner
from helpers import SETTLE, START, STEP, WORKERS, check_within, header, read_written, side_state, table
from spice import run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "emrix.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "ebufn_2"
CELL = "sky130_fd_sc_hd__ebufn_2"

TIMING_BOUND = 0.01
CAPACITANCE_BOUND = 0.05

# interior grid point of the hand-set decks
SLEW_INDEX = 3
LOAD_INDEX = 4
POINT_LOAD_PF = 0.01988875

# a settled or started output lies within this fraction of VDD from its rail
RAIL_FRACTION = 0.01

# Allow 0.5% of the charge in the last 0.5 ns of the capacitance hold. The stack
# nodes of the off driver keep drifting by subthreshold current, so the charge
# still grows by about 1.5% for each tenfold of time after the ramp.
TAIL_FRACTION = 5e-3

# written index_2 less the written capacitance against the kit's bare loads, in pF
LOAD_TOLERANCE = 1e-6

LOAD_LINE = re.compile(r"^cload\s+z\s+0\s+(\S+)f\s*$", re.IGNORECASE)


def group(parent, kind, name):
    """A cell of a library or a pin of a cell, by name."""
    return parent.cell(name) if kind == "cell" else parent.pin(name)


def z_pin(library):
    return group(group(library, "cell", CELL), "pin", "Z")


def indexed(timing, kind):
    """True when the group has a table of this kind with both indices."""
    return kind in timing.tables and len(timing.tables[kind].slews) > 0 and len(timing.tables[kind].loads) > 0


def z_capacitance(pin):
    assert pin.capacitance is not None, "pin Z has no capacitance"
    return pin.capacitance


def timing_group(pin, related, timing_type, when):
    found = [timing for timing in pin.timing
             if timing.related_pin == related and timing.timing_type == timing_type and timing.when == when]
    assert len(found) == 1, f"expected one {timing_type} group from {related} when {when}, found {len(found)}"
    return found[0]


def deck_load(deck):
    """Load capacitor of a hand-set deck in pF."""
    loads = [LOAD_LINE.match(line) for line in deck.splitlines()]
    loads = [match for match in loads if match]
    assert len(loads) == 1, f"expected one load line on z, found {len(loads)}"
    return float(loads[0].group(1)) * 1e-3


def check_start_at_rail(output_start, rail, vdd):
    """Z at t=0 of an enable run must lie within 1% of VDD of the rail opposite its driven level."""
    assert isinstance(output_start, float) and math.isfinite(output_start), (
        f"output_start {output_start!r} is no number")
    distance = abs(output_start - rail)
    print(f"  output_start {output_start:.6g} V, {distance / vdd * 100:.3f}% of VDD from the {rail:g} V rail",
          flush=True)
    assert distance <= RAIL_FRACTION * vdd, (
        f"Z starts at {output_start:.6g} V, {distance / vdd * 100:.3f}% of VDD from the {rail:g} V rail, "
        f"bound {RAIL_FRACTION * 100:g}%")


def floating_starts(log):
    """output_start of every point record in an ngspice log."""
    starts = []
    for line in log.splitlines():
        if not line.strip().startswith("EMRIX_POINT"):
            continue
        fields = dict(pair.partition("=")[::2] for pair in line.split()[5:])
        if "output_start" not in fields:
            raise ValueError(f"point record without output_start: {line.strip()}")
        starts.append(float(fields["output_start"]))
    if not starts:
        raise ValueError("no point record in the log")
    return starts


def mean_of_largest(rise, fall):
    """Mean of the largest rise and the largest fall capacitance over the side states."""
    if not rise or not fall:
        raise ValueError("a rise and a fall capacitance are needed")
    return (max(rise.values()) + max(fall.values())) / 2


def arc_limits():
    """Arc error limits of the signoff specification: percent and picoseconds."""
    limits = tomllib.loads(LIMITS.read_text())["limits"]
    return float(limits["arc_error_pct"]), float(limits["arc_error_ps"])


def arc_error(library_ns, simulated_ns, percent, picoseconds):
    """Difference, the allowed difference (5% or 2 ps, whichever is larger) and whether it passes."""
    allowed = max(percent / 100 * abs(simulated_ns), picoseconds * 1e-3)
    difference = library_ns - simulated_ns
    return difference, allowed, abs(difference) <= allowed


def observed_sense(start, end, vdd):
    """Timing sense of an output from its levels before and after a rising input."""
    low, high = RAIL_FRACTION * vdd, (1 - RAIL_FRACTION) * vdd
    for level in (start, end):
        if not (isinstance(level, float) and math.isfinite(level)):
            raise ValueError(f"output level {level!r} is no number")
    if start < low and end > high:
        return "positive_unate"
    if start > high and end < low:
        return "negative_unate"
    raise ValueError(f"output went from {start:.6g} V to {end:.6g} V, not from one rail to the other")


def number(value):
    return f"{value:.9g}"


def transient_deck(title, cell, ports, held, related, edge, slew_ns, output, load_pf, initial, library):
    """A deck of one input ramp with the other inputs held and .measure lines on the output.

    initial sets the output's starting level by .ic, or None for a driven output.
    """
    vdd, temperature, derate, span = header(library)
    ramp = slew_ns * 1e-9 * derate / span
    stop = START + ramp + SETTLE
    first, last = (0, vdd) if edge == "rise" else (vdd, 0)
    lines = [
        f"* {title}",
        '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt',
        '.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        f".temp {number(temperature)}",
        ".option seed=1",
        "",
        "* supplies and wells",
        f"vvpwr vpwr 0 {number(vdd)}",
        "vvgnd vgnd 0 0",
        f"vvpb vpb 0 {number(vdd)}",
        "vvnb vnb 0 0",
        "",
        "* inputs held",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {number(vdd if level else 0)}" for pin, level in held.items()]
    lines += [
        "",
        f"* input ramp of {number(ramp * 1e9)} ns from 0 to 100%",
        f"v{related.lower()} {related.lower()} 0 pwl(0 {number(first)} {number(START)} {number(first)} "
        f"{number(START + ramp)} {number(last)})",
        "",
        f"x{cell} {' '.join(port.lower() for port in ports)} sky130_fd_sc_hd__{cell}",
        "",
        "* load capacitor",
        f"cload {output.lower()} 0 {number(load_pf * 1e-12)}",
    ]
    if initial is not None:
        lines += ["", "* start the floating output at the rail", f".ic v({output.lower()})={number(initial)}"]
    lines += [
        "",
        f".tran {number(STEP)} {number(stop)} 0 {number(STEP)}",
        "",
        "* output levels before the ramp and at the end",
        f".measure tran output_start find v({output.lower()}) at={number(START)}",
        f".measure tran output_end find v({output.lower()}) at={number(stop)}",
        "",
        "* input slew",
    ]
    low, high = 0.2 * vdd, 0.8 * vdd
    lower, upper = (low, high) if edge == "rise" else (high, low)
    lines.append(f".measure tran input_slew trig v({related.lower()}) val={number(lower)} {edge}=1 "
                 f"targ v({related.lower()}) val={number(upper)} {edge}=1")
    return lines


def point_deck(cell, ports, held, related, edge, output_edge, slew_ns, load_pf, initial, library):
    """Deck of one arc point: delay from input 50% to output 50%, transition from 20% to 80%."""
    vdd = header(library)[0]
    title = f"{cell} {related} {edge} to Z {output_edge}, slew {slew_ns:.6g} ns, load {load_pf:.6g} pF"
    lines = transient_deck(title, cell, ports, held, related, edge, slew_ns, "z", load_pf, initial, library)
    first, second = (0.2 * vdd, 0.8 * vdd) if output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    lines += [
        "",
        "* delay and transition",
        f".measure tran delay trig v({related.lower()}) val={number(vdd / 2)} {edge}=1 "
        f"targ v(z) val={number(vdd / 2)} {output_edge}=1",
        f".measure tran transition trig v(z) val={number(first)} {output_edge}=1 "
        f"targ v(z) val={number(second)} {output_edge}=1",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# 1. enable and disable points against hand-set decks

def test_enable_point_against_hand_set_deck(tmp_path):
    library = read_written()
    vdd, _, _, _ = header(library)
    pin = z_pin(library)
    capacitance = z_capacitance(pin)
    print(f"written Z capacitance {capacitance:.7g} pF", flush=True)
    deck_name, timing_type, when, kind = "enable_A1_point.sp", "three_state_enable", "A", "cell_rise"
    timing = timing_group(pin, "TE_B", timing_type, when)
    slews, loads, values = table(timing, kind)
    slew, load = float(slews[SLEW_INDEX]), float(loads[LOAD_INDEX])
    written = float(values[SLEW_INDEX, LOAD_INDEX])
    print(f"{timing_type} when {when}: {kind} at slew {slew:g} ns (index {SLEW_INDEX}), "
          f"index_2 {load:.7g} pF (index {LOAD_INDEX})", flush=True)

    # check the deck sits on that point
    deck = (CASES / deck_name).read_text()
    assert math.isclose(deck_load(deck), POINT_LOAD_PF, rel_tol=1e-9), f"{deck_name}: load line changed"
    print(f"  deck load {POINT_LOAD_PF:.7g} pF against index_2 less Z capacitance {load - capacitance:.7g} pF",
          flush=True)
    assert abs(load - capacitance - POINT_LOAD_PF) <= LOAD_TOLERANCE, (
        f"{deck_name}: load {POINT_LOAD_PF:.7g} pF is not index_2 less the Z capacitance, "
        f"{load - capacitance:.7g} pF")

    # run the hand-set deck
    print(f"  running {deck_name}", flush=True)
    names = ["cell_rise", "input_slew", "output_start", "output_end", "rise_transition"]
    result = run(with_kit_root(deck), tmp_path / deck_name.removesuffix(".sp"), names)
    assert math.isclose(result["input_slew"] * 1e9, slew, rel_tol=1e-4), (
        f"input slew {result['input_slew'] * 1e9:g} ns is not the grid slew {slew:g} ns")

    # check the levels the delay starts from
    check_start_at_rail(result["output_start"], 0.0, vdd)
    assert result["output_end"] > (1 - RAIL_FRACTION) * vdd, f"Z ends at {result['output_end']:g} V"
    check_within(f"{timing_type} {when} {kind}", written, result["cell_rise"] * 1e9, TIMING_BOUND)


# The disable decks pull Z to the opposite rail through 100 Ohm and time Z back
# to 10% of its driven drop, which is the driver current at 10% of its driven
# value. Each names the driven level of Z that a run of it gave.
DISABLE_DECKS = {
    "disable_A0_point.sp": ("!A", "cell_rise", 1.8, 1.764902),
    "disable_A1_point.sp": ("A", "cell_fall", 0.0, 0.01212001),
}
DRIVEN_TOLERANCE = 1e-5


def disable_run(deck_name, kind, folder):
    deck = with_kit_root((CASES / deck_name).read_text())
    return deck_name, run(deck, folder, [kind, "input_slew", "driven", "driven_before_edge"])


def test_disable_points_against_a_stiff_pull(tmp_path):
    library = read_written()
    vdd, _, _, _ = header(library)
    percent, picoseconds = arc_limits()
    pin = z_pin(library)
    capacitance = z_capacitance(pin)
    print(f"written Z capacitance {capacitance:.7g} pF; limits {percent:g}% or {picoseconds:g} ps", flush=True)

    # written value of each group at the decks' point
    written = {}
    for deck_name, (when, kind, _, _) in DISABLE_DECKS.items():
        timing = timing_group(pin, "TE_B", "three_state_disable", when)
        slews, loads, values = table(timing, kind)
        slew, load = float(slews[SLEW_INDEX]), float(loads[0])
        written[deck_name] = float(values[SLEW_INDEX, 0])
        deck = (CASES / deck_name).read_text()
        print(f"{deck_name}: {kind} when {when} at slew {slew:g} ns, index_2 {load:.7g} pF less Z capacitance "
              f"{load - capacitance:.7g} pF against deck load {deck_load(deck):.7g} pF", flush=True)
        assert abs(load - capacitance - deck_load(deck)) <= LOAD_TOLERANCE, (
            f"{deck_name}: load {deck_load(deck):.7g} pF is not the least index_2 less the Z capacitance")

    # run both decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(disable_run, deck_name, kind, tmp_path / deck_name.removesuffix(".sp"))
                   for deck_name, (_, kind, _, _) in DISABLE_DECKS.items()]
        results = dict(future.result() for future in futures)

    # compare each run with its own group, twice and half its value and the other group
    for deck_name, (when, kind, rail, driven) in DISABLE_DECKS.items():
        result = results[deck_name]
        slew = float(table(timing_group(pin, "TE_B", "three_state_disable", when), kind)[0][SLEW_INDEX])
        assert math.isclose(result["input_slew"] * 1e9, slew, rel_tol=1e-4), (
            f"{deck_name}: input slew {result['input_slew'] * 1e9:g} ns is not the grid slew {slew:g} ns")
        for name in ("driven", "driven_before_edge"):
            assert abs(result[name] - driven) <= DRIVEN_TOLERANCE, (
                f"{deck_name}: {name} {result[name]:.6g} V is not the deck's driven level {driven:g} V")
        assert 0 < abs(rail - driven) < 0.05 * vdd, f"{deck_name}: the pull lets Z sit {abs(rail - driven):g} V off"
        simulated = result[kind] * 1e9
        other = next(value for name, value in written.items() if name != deck_name)
        print(f"  {deck_name}: driven level {result['driven']:.6g} V, {kind} {simulated * 1e3:.2f} ps", flush=True)
        for label, value, expected in (("written", written[deck_name], True),
                                       ("twice the written", 2 * written[deck_name], False),
                                       ("half the written", written[deck_name] / 2, False),
                                       ("the other group's", other, False)):
            difference, allowed, passed = arc_error(value, simulated, percent, picoseconds)
            print(f"    {label} value {value * 1e3:.2f} ps: difference {difference * 1e3:+.2f} ps, "
                  f"allowed {allowed * 1e3:.2f} ps, {'passes' if passed else 'misses'}", flush=True)
            assert passed == expected, (
                f"{deck_name}: {label} value {value:.6g} ns against the pull's {simulated:.6g} ns "
                f"{'misses' if expected else 'passes, so the point cannot tell it'}")


# 2. enable decks start at the opposite rail

def test_enable_deck_starts_at_opposite_rail(tmp_path, kit):
    header_values = kit.header()
    vdd = header_values.vdd
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml")
    [arc] = [arc for arc in cell.three_state_arcs() if arc.timing_type == "three_state_enable" and arc.level == 1]
    slews, loads = kit.grid("ebufn_2", "Z")
    grid = decks.Grid([slews[SLEW_INDEX]], [loads[LOAD_INDEX]])
    rail = 0.0
    print(f"{arc.label} on a 1 by 1 grid: slew {grid.slews[0]:g} ns, load {grid.loads[0]:g} pF", flush=True)

    # run the product's enable deck
    deck = decks.enable_deck(arc, cell, kit, header_values, grid)
    result = Runner(build=tmp_path / "with_ic", jobs=1).run([(arc.label, deck)])
    points = result[arc.label]["points"]
    assert len(points) == 1, f"expected one point, found {len(points)}"
    for point in points:
        check_start_at_rail(point["values"]["output_start"], rail, vdd)

    # remove the .ic line
    lines = deck.splitlines()
    kept = [line for line in lines if not line.lower().startswith(".ic")]
    assert len(lines) - len(kept) == 1, f"expected one .ic line, found {len(lines) - len(kept)}"
    floating = "\n".join(kept) + "\n"

    # The floating Z starts above the 50% level and never crosses it rising, so the
    # delay measures fail and the run keeps its log.
    print("running the same deck without its .ic line", flush=True)
    with pytest.raises(RunError, match="cell_delay"):
        Runner(build=tmp_path / "floating", jobs=1).run([(arc.label, floating)])
    logs = list((tmp_path / "floating" / "runs").glob("run-*/ngspice.log"))
    assert len(logs) == 1, f"expected one kept run log, found {len(logs)}"
    starts = floating_starts(logs[0].read_text())
    assert len(starts) == 1, f"expected one point record, found {len(starts)}"
    print(f"  floating Z starts at {starts[0]:.6g} V", flush=True)
    with pytest.raises(AssertionError):
        check_start_at_rail(starts[0], rail, vdd)


def test_start_check_limits():
    vdd = 1.8
    for rail, inward in ((0.0, 1), (vdd, -1)):
        check_start_at_rail(rail, rail, vdd)
        check_start_at_rail(rail + inward * 0.999 * RAIL_FRACTION * vdd, rail, vdd)
        for past in (rail + inward * 1.001 * RAIL_FRACTION * vdd, rail - inward * 1.001 * RAIL_FRACTION * vdd):
            print(f"  {past:.6g} V against the {rail:g} V rail must fail", flush=True)
            with pytest.raises(AssertionError):
                check_start_at_rail(past, rail, vdd)
    for floating, rail in ((1.35, 0.0), (0.45, vdd)):
        with pytest.raises(AssertionError):
            check_start_at_rail(floating, rail, vdd)
    for garbled in (float("nan"), None, "0"):
        with pytest.raises(AssertionError):
            check_start_at_rail(garbled, 0.0, vdd)


def test_floating_start_reading():
    log = "EMRIX_POINT 0 fall 1.2e-10 2e-14 cell_delay= transition= output_start=1.34466\n"
    assert floating_starts(log) == [1.34466]
    for garbled in ("EMRIX_POINT 0 fall 1.2e-10 2e-14 cell_delay=1e-10\n",
                    "EMRIX_POINT 0 fall 1.2e-10 2e-14 output_start=high\n",
                    "Total analysis time (seconds) = 0.36\n"):
        with pytest.raises(ValueError):
            floating_starts(garbled)


# 3. Z capacitance against slow ramps

def capacitance_run(name, folder, vdd):
    """Charge over swing of one slow-ramp deck, in pF."""
    edge = name.rsplit("_", 1)[1]
    deck = with_kit_root((CASES / f"{name}.sp").read_text())
    result = run(deck, folder, ["charge", "tail", "output_end"])

    # check that Z reached its rail and the charge has nearly stopped
    target = vdd if edge == "rise" else 0.0
    assert abs(result["output_end"] - target) < RAIL_FRACTION * vdd, f"{name}: Z ends at {result['output_end']:g} V"
    assert abs(result["tail"]) < TAIL_FRACTION * abs(result["charge"]), (
        f"{name}: {result['tail']:g} C still flows in the last 0.5 ns")

    # charge the source delivered
    delivered = -result["charge"] if edge == "rise" else result["charge"]
    assert delivered > 0, f"{name}: the source delivered {delivered:g} C"
    return edge, delivered / vdd * 1e12


def test_z_capacitance_against_slow_ramp(tmp_path):
    library = read_written()
    vdd = header(library)[0]
    written = z_capacitance(z_pin(library))
    print(f"written Z capacitance {written:.7g} pF; slow ramps of 2 ns with TE_B high", flush=True)

    # run a rise and a fall deck for A low and A high
    names = [f"z_capacitance_A{level}_{edge}" for level in (0, 1) for edge in ("rise", "fall")]
    capacitance = {"rise": {}, "fall": {}}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(capacitance_run, name, tmp_path / name, vdd) for name in names}
        for name, future in futures.items():
            edge, value = future.result()
            capacitance[edge][name] = value
            print(f"  {name}: {value:.6g} pF", flush=True)

    # mean of the largest rise and the largest fall
    simulated = mean_of_largest(capacitance["rise"], capacitance["fall"])
    check_within("Z capacitance", written, simulated, CAPACITANCE_BOUND)


def test_mean_of_largest_in_both_orders():
    assert mean_of_largest({"A0": 2.0, "A1": 3.0}, {"A0": 5.0, "A1": 4.0}) == 4.0
    assert mean_of_largest({"A1": 3.0, "A0": 2.0}, {"A1": 4.0, "A0": 5.0}) == 4.0
    for rise, fall in (({}, {"A0": 1.0}), ({"A0": 1.0}, {})):
        with pytest.raises(ValueError):
            mean_of_largest(rise, fall)


def test_capacitance_bound_limits():
    check_within("inside", 1 + 0.999 * CAPACITANCE_BOUND, 1.0, CAPACITANCE_BOUND)
    check_within("inside", 1 - 0.999 * CAPACITANCE_BOUND, 1.0, CAPACITANCE_BOUND)
    for past in (1 + 1.001 * CAPACITANCE_BOUND, 1 - 1.001 * CAPACITANCE_BOUND):
        with pytest.raises(AssertionError):
            check_within("past", past, 1.0, CAPACITANCE_BOUND)


# 4. load index of Z is the deck load plus the Z capacitance

def output_pin(groups):
    pin = model.PinModel("Z", "output", function="(A)", three_state="(TE_B)")
    for loads in groups:
        values = np.arange(2 * len(loads), dtype=float).reshape(2, len(loads))
        pin.timing.append(model.TimingGroup(None, {
            "cell_rise": model.Table("cell_rise", [0.01, 0.1], loads, values),
            "rise_transition": model.Table("rise_transition", [], [], 0.0),
        }))
    return pin


def test_add_pin_capacitance_offsets_every_table():
    first, second = [0.0005, 0.002], [0.001, 0.01, 0.1]
    for capacitance in (0.003, 0.005):
        for groups in ((first, second), (second, first)):
            pin = output_pin(groups)
            print(f"  Z capacitance {capacitance} pF on tables with index_2 {groups}", flush=True)
            model.add_pin_capacitance(pin, capacitance)
            assert pin.own_capacitance == capacitance
            for loads, timing in zip(groups, pin.timing):
                delay = timing.tables["cell_rise"]
                assert np.allclose(delay.index_2 - capacitance, loads, rtol=0, atol=1e-15), (
                    f"index_2 {delay.index_2} is not {loads} plus {capacitance}")
                assert delay.load_offset == capacitance
                scalar = timing.tables["rise_transition"]
                assert len(scalar.index_2) == 0 and scalar.load_offset == 0.0, "a scalar table took a load offset"


def test_add_pin_capacitance_refuses_nonpositive():
    model.add_pin_capacitance(output_pin([[0.001, 0.01]]), 1e-9)
    for capacitance in (0.0, -1e-9, -0.003):
        print(f"  Z capacitance {capacitance} pF must raise", flush=True)
        with pytest.raises(measure.MeasureError):
            model.add_pin_capacitance(output_pin([[0.001, 0.01]]), capacitance)


def test_add_pin_capacitance_refuses_garbled():
    for garbled in (float("nan"), None):
        print(f"  Z capacitance {garbled!r} must raise", flush=True)
        pin = output_pin([[0.001, 0.01]])
        with pytest.raises((measure.MeasureError, TypeError)):
            model.add_pin_capacitance(pin, garbled)


def test_written_z_load_index_is_bare_grid_plus_capacitance(kit):
    library = read_written()
    pin = z_pin(library)
    capacitance = z_capacitance(pin)
    bare = np.array(kit.grid("ebufn_2", "Z")[1])
    print(f"kit bare load grid {', '.join(f'{load:.7g}' for load in bare)} pF, "
          f"written Z capacitance {capacitance:.7g} pF", flush=True)
    checked = 0
    for timing in pin.timing:
        for name, written in timing.tables.items():
            loads = written.loads
            if not len(loads):
                continue
            worst = float(np.max(np.abs(loads - capacitance - bare))) if len(loads) == len(bare) else math.inf
            print(f"  {timing.timing_type} when {timing.when} {name}: largest difference {worst:.3g} pF", flush=True)
            assert worst <= LOAD_TOLERANCE, f"index_2 {list(loads)} less {capacitance} is not the bare grid"
            checked += 1

    # delay and slew tables: four combinational, four enable and two disable;
    # receiver tables: four combinational and two in each of the four three-state groups
    assert checked == 22, f"{checked} Z tables carry a load index, expected 22"


# 5. ebufn_2 arcs against separate runs in hand-built decks

def arc_points(slews, loads):
    """One grid point and one point amid an interval of both axes, in the last slew interval."""
    grid = (float(slews[SLEW_INDEX]), float(loads[LOAD_INDEX]))
    between = ((float(slews[-2]) + float(slews[-1])) / 2,
               (float(loads[LOAD_INDEX - 1]) + float(loads[LOAD_INDEX])) / 2)
    return {"grid point": grid, "between points": between}


def arc_run(key, deck, folder):
    result = run(with_kit_root(deck), folder, ["delay", "transition", "input_slew", "output_start", "output_end"])
    return key, result


def test_ebufn_2_arcs_against_separate_runs(tmp_path, kit):
    library = read_written()
    vdd, _, derate, _ = header(library)
    percent, picoseconds = arc_limits()
    pin = z_pin(library)
    capacitance = z_capacitance(pin)
    ports = kit.subckt_ports("ebufn_2")
    print(f"limits {percent:g}% or {picoseconds:g} ps, whichever is larger; "
          f"written Z capacitance {capacitance:.7g} pF", flush=True)

    # groups with delay and slew tables, and each edge they time
    enable_pin, enable_edge = enabling_edge(pin.attributes["three_state"])
    cases = []
    for timing in pin.timing:
        related, when = timing.related_pin, timing.when
        timing_type, sense = timing.timing_type, timing.timing_sense
        for output_edge in ("rise", "fall"):
            if not (indexed(timing, f"cell_{output_edge}") and indexed(timing, f"{output_edge}_transition")):
                continue
            edge = output_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_edge]
            initial = None
            if timing_type == "three_state_enable":
                assert related == enable_pin, f"enable group related to {related}, not {enable_pin}"
                edge = enable_edge
                initial = 0.0 if output_edge == "rise" else vdd
            cases.append((timing, related, when, timing_type, output_edge, edge, initial))
    kinds = sorted({(case[3], case[2]) for case in cases})
    print(f"{len(cases)} timed edges in groups {kinds}", flush=True)
    assert len(cases) == 4 and len(kinds) == 3, "expected A to Z rise and fall and two enable edges"

    # render one deck per edge and point
    runs = {}
    for timing, related, when, timing_type, output_edge, edge, initial in cases:
        slews, loads, _ = table(timing, f"cell_{output_edge}")
        held = side_state(when)
        for place, (slew, load) in arc_points(slews, loads).items():
            key = (timing_type, when, output_edge, place)
            deck = point_deck("ebufn_2", ports, held, related, edge, output_edge, slew, load - capacitance,
                            initial, library)
            runs[key] = (deck, timing, slew, load)

    # simulate in parallel
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(arc_run, key, deck, tmp_path / f"run{number}")
                   for number, (key, (deck, _, _, _)) in enumerate(runs.items())]
        for future in futures:
            key, result = future.result()
            results[key] = result

    # compare each table with its run
    misses = []
    for key, (deck, timing, slew, load) in runs.items():
        timing_type, when, output_edge, place = key
        result = results[key]
        assert math.isclose(result["input_slew"] * 1e9, slew, rel_tol=1e-4), f"{key}: input slew differs"
        start, end = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
        assert abs(result["output_start"] - start) < RAIL_FRACTION * vdd, f"{key}: Z starts at {result['output_start']:g} V"
        assert abs(result["output_end"] - end) < RAIL_FRACTION * vdd, f"{key}: Z ends at {result['output_end']:g} V"
        simulated = {f"cell_{output_edge}": result["delay"] * 1e9,
                     f"{output_edge}_transition": result["transition"] / derate * 1e9}
        print(f"{timing_type} when {when}, Z {output_edge}, {place}: slew {slew:.6g} ns, index_2 {load:.7g} pF, "
              f"deck load {load - capacitance:.7g} pF", flush=True)
        for kind, value in simulated.items():
            written = timing.tables[kind].at(slew=slew, load=load)
            difference, allowed, passed = arc_error(written, value, percent, picoseconds)
            print(f"  {kind:<16} table {written:.6g} ns  simulation {value:.6g} ns  difference "
                  f"{difference * 1e3:+.2f} ps ({difference / value * 100:+.2f}%), allowed {allowed * 1e3:.2f} ps"
                  f"{'' if passed else '  MISS'}", flush=True)
            if not passed:
                misses.append(f"{timing_type} when {when} {kind} at {place}: table {written:.6g} ns, "
                              f"simulation {value:.6g} ns, {difference / value * 100:+.2f}%")
    assert not misses, "arc points outside the limits: " + "; ".join(misses)


# 6. arc error bound

def test_arc_error_limits():
    percent, picoseconds = 5.0, 2.0

    # 2 ps governs below 40 ps, 5% above
    for simulated, allowed in ((0.02, 0.002), (0.2, 0.01)):
        for sign in (1, -1):
            assert arc_error(simulated + sign * 0.999 * allowed, simulated, percent, picoseconds)[2]
            assert not arc_error(simulated + sign * 1.001 * allowed, simulated, percent, picoseconds)[2]
    assert arc_limits() == (5.0, 2.0)


# 7. fa_2 SUM senses from A

def sense_run(when, deck, folder, vdd):
    result = run(with_kit_root(deck), folder, ["output_start", "output_end", "input_slew"])
    return when, result, observed_sense(result["output_start"], result["output_end"], vdd)


def test_fa_2_sum_senses_from_a(tmp_path, kit):
    library = read_written()
    vdd = header(library)[0]
    cell = group(library, "cell", "sky130_fd_sc_hd__fa_2")
    groups = [timing for timing in group(cell, "pin", "SUM").timing if timing.related_pin == "A"]
    senses = {timing.when: timing.timing_sense for timing in groups}
    print(f"fa_2 A to SUM groups: {senses}", flush=True)
    assert set(senses.values()) == {"positive_unate", "negative_unate"}, "expected a positive and a negative group"

    # one rising ramp on A under each side state
    ports = kit.subckt_ports("fa_2")
    slews, loads = kit.grid("fa_2", "SUM")
    slew, load = slews[SLEW_INDEX], loads[3]
    decks_by_when = {}
    for when in senses:
        title = f"fa_2 A rising to SUM when {when}, slew {slew:g} ns, load {load:g} pF"
        lines = transient_deck(title, "fa_2", ports, side_state(when), "A", "rise", slew, "sum", load, None,
                                  library)
        decks_by_when[when] = "\n".join(lines + ["", ".control", "set num_threads=1", ".endc", ".end"]) + "\n"
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(sense_run, when, deck, tmp_path / f"run{number}", vdd)
                   for number, (when, deck) in enumerate(decks_by_when.items())]
        outcomes = [future.result() for future in futures]

    # compare each group's sense with its run
    for when, result, observed in outcomes:
        print(f"  when {when}: SUM {result['output_start']:.4g} V to {result['output_end']:.4g} V, "
              f"observed {observed}, written {senses[when]}", flush=True)
        assert math.isclose(result["input_slew"] * 1e9, slew, rel_tol=1e-4), f"when {when}: input slew differs"
        assert observed == senses[when], f"when {when}: written {senses[when]}, simulated {observed}"


def test_observed_sense_limits():
    vdd = 1.8
    low, high = 0.999 * RAIL_FRACTION * vdd, (1 - 0.999 * RAIL_FRACTION) * vdd
    assert observed_sense(low, high, vdd) == "positive_unate"
    assert observed_sense(high, low, vdd) == "negative_unate"
    past_low, past_high = 1.001 * RAIL_FRACTION * vdd, (1 - 1.001 * RAIL_FRACTION) * vdd
    for start, end in ((past_low, high), (low, past_high), (past_high, low), (high, past_low),
                       (low, low), (high, high), (float("nan"), high), (low, None)):
        with pytest.raises(ValueError):
            observed_sense(start, end, vdd)


# 8. disable delays do not depend on the load

def disable_delays(arcs, kit, header_values, grid, folder):
    """cell_delay of each disable arc at every load of a one-slew grid, in ns, from the product's deck."""
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml")
    texts = [(arc.label, decks.disable_deck(arc, cell, kit, header_values, grid)) for arc in arcs]
    results = Runner(build=folder, jobs=2).run(texts)
    delays = {}
    for arc in arcs:
        (edge,) = arc.edges
        tables = measure.point_tables(results[arc.label]["points"], grid, edge, ("cell_delay",))
        delays[arc.label] = measure.delay_ns(tables["cell_delay"][0])
    return delays


def test_disable_delay_is_flat_in_load(tmp_path, kit):
    header_values = kit.header()
    percent, picoseconds = arc_limits()
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml")
    arcs = [arc for arc in cell.three_state_arcs() if arc.timing_type == "three_state_disable"]
    assert len(arcs) == 2, f"expected two disable groups, found {len(arcs)}"
    slews, loads = kit.grid("ebufn_2", "Z")
    grid = decks.Grid([slews[0]], [loads[0], loads[-1]])
    print(f"disable decks at slew {grid.slews[0]:g} ns, smallest load {grid.loads[0]:g} pF and largest "
          f"{grid.loads[-1]:g} pF; limits {percent:g}% or {picoseconds:g} ps", flush=True)

    # The fixture holds Z by an ideal source and has no setting of its own to vary
    misses = []
    for label, (smallest, largest) in disable_delays(arcs, kit, header_values, grid, tmp_path).items():
        difference, allowed, passed = arc_error(largest, smallest, percent, picoseconds)
        print(f"  {label}: {smallest * 1e3:.2f} ps at the smallest load, {largest * 1e3:.2f} ps at the largest, "
              f"difference {difference * 1e3:+.2f} ps, allowed {allowed * 1e3:.2f} ps"
              f"{'' if passed else '  MISS'}", flush=True)
        if not passed:
            misses.append(f"{label}: {smallest:.6g} ns against {largest:.6g} ns")
    assert not misses, "disable delays depend on the load: " + "; ".join(misses)
