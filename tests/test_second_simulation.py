"""Written library against a second simulation"""

import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pytest
from emrix import decks
from emrix.kit import Kit
from helpers import START, STEP, WORKERS, check_within, grid_index, header, read_written, side_state, table
from spice import SpiceError, measures, run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
POINT_DECK = Path(__file__).resolve().parent / "cases" / "clkinv_8_point.sp"

TIMING_BOUND = 0.01
CAPACITANCE_BOUND = 0.02

# grid point written into the clkinv_8 deck
POINT_SLEW_NS = 0.122474
POINT_LOAD_LINE = "cload y 0 98.4538f"
POINT_LOAD_PF = 0.0984538

# pin capacitance run timing in seconds, besides the shared start and step
FINISH = 10e-12
TAIL = 0.5e-9

# Integrate 2 ns past the ramp. After A1 rises, the pmos stack nodes below the A1 and
# A2 pmos keep discharging by subthreshold current, so the rise charge still grows
# slowly there, by under 0.1% over the last TAIL.
HOLD = 2e-9

# a held output is within this fraction of VDD from its rail
SETTLED_FRACTION = 0.01

# charge over the last TAIL of a hold, as a fraction of the edge's charge
TAIL_FRACTION = 1e-3

# first slew threshold and delay threshold of both edges as shares of the ramp from its starting rail
FIRST = 0.2
THRESHOLD = 0.5


def check_own_edges(name, library, simulated):
    """Each library edge must lie nearer its own simulated edge than the other one."""
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        own = abs(library[edge] - simulated[edge])
        swapped = abs(library[edge] - simulated[other])
        assert own < swapped, (
            f"{name} {edge}: library {library[edge]:.6g} lies nearer the simulated {other} "
            f"{simulated[other]:.6g} than the simulated {edge} {simulated[edge]:.6g}")


def largest(values):
    """Side state label and value of the largest value."""
    if not values:
        raise ValueError("no side state measured")
    label = max(values, key=values.get)
    return label, values[label]


def header_shares(library):
    """First slew threshold and delay threshold of the input ramp as shares of it; both edges must agree."""
    rise = (library.number("slew_lower_threshold_pct_rise"), library.number("input_threshold_pct_rise"))
    fall = (100 - library.number("slew_upper_threshold_pct_fall"), 100 - library.number("input_threshold_pct_fall"))
    assert rise == fall, f"the thresholds of the two edges differ: {rise} and {fall} percent"
    return tuple(share / 100 for share in rise)


def timing_groups(cell, output, related):
    groups = [timing for timing in cell.pin(output).timing if timing.related_pin == related]
    assert groups, f"no timing group from {related} to {output}"
    return groups


def test_clkinv_8_point_against_hand_set_deck(tmp_path):
    library = read_written()
    vdd, _, derate, _ = header(library)
    cell = library.cell("sky130_fd_sc_hd__clkinv_8")
    [timing] = timing_groups(cell, "Y", "A")

    # library values at the deck's point
    written = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slews, loads, values = table(timing, kind)
        row = grid_index(slews, POINT_SLEW_NS, "slew")
        column = grid_index(loads, POINT_LOAD_PF, "load")
        written[kind] = float(values[row, column])
    slew = float(slews[row])
    load = float(loads[column])
    print(f"clkinv_8 A to Y at slew {slew:g} ns (index {row}), load {load:g} pF (index {column})", flush=True)

    # check the deck sits on that point
    deck = POINT_DECK.read_text()
    assert POINT_LOAD_LINE in deck.splitlines(), f"{POINT_DECK.name} lacks the load line {POINT_LOAD_LINE!r}"
    assert math.isclose(load, POINT_LOAD_PF, rel_tol=1e-6), f"grid load {load:g} pF is not the deck's load"

    # run the hand-set deck
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
             "input_rise_slew", "input_fall_slew", "settled_high_start", "settled_low", "settled_high_end"]
    print(f"running {POINT_DECK.name}", flush=True)
    result = run(with_kit_root(deck), tmp_path, names)
    for name in ("input_rise_slew", "input_fall_slew"):
        assert math.isclose(result[name] * 1e9, slew, rel_tol=1e-4), (
            f"{name} {result[name] * 1e9:g} ns is not the grid slew {slew:g} ns")
    for name in ("settled_high_start", "settled_high_end"):
        assert result[name] > (1 - SETTLED_FRACTION) * vdd, f"{name} {result[name]:g} V is not at VDD"
    assert result["settled_low"] < SETTLED_FRACTION * vdd, f"settled_low {result['settled_low']:g} V is not at 0"

    # compare in library units
    simulated = {
        "cell_rise": result["cell_rise"] * 1e9,
        "cell_fall": result["cell_fall"] * 1e9,
        "rise_transition": result["rise_transition"] / derate * 1e9,
        "fall_transition": result["fall_transition"] / derate * 1e9,
    }
    for kind in written:
        check_within(kind, written[kind], simulated[kind], TIMING_BOUND)
    for kind in ("cell_{}", "{}_transition"):
        pair = {edge: kind.format(edge) for edge in ("rise", "fall")}
        check_own_edges(kind.format("edge"), {edge: written[name] for edge, name in pair.items()},
                        {edge: simulated[name] for edge, name in pair.items()})


def pin_cap_deck(kit, cell, related, output, side, edge, slew_ns, load_pf, vdd, temperature, ramp_per_slew):
    """Render pin_cap.sp for one side state and one input edge."""
    ramp = slew_ns * 1e-9 * ramp_per_slew
    stop = START + ramp + HOLD
    initial, final = (0, vdd) if edge == "rise" else (vdd, 0)
    label = f"{cell}__{related}_{edge}" + "".join(f"_{pin}{level}" for pin, level in side.items())
    fields = {
        "label": label,
        "model_library": kit.model_library,
        "section": kit.section,
        "netlist": kit.netlist,
        "temperature": decks.number(temperature),
        "seed": decks.SEED,
        "vdd": decks.number(vdd),
        "related": related,
        "output": output,
        "side_sources": "\n".join(f"vside_{pin} {pin} 0 {decks.number(vdd if level else 0)}"
                                  for pin, level in side.items()),
        "ports": " ".join(kit.subckt_ports(cell)),
        "cell": kit.full_name(cell),
        "load": decks.number(load_pf * 1e-12),
        "initial": decks.number(initial),
        "final": decks.number(final),
        "start": decks.number(START),
        "end": decks.number(START + ramp),
        "first": decks.number(START + ramp * FIRST),
        "middle": decks.number(START + ramp * THRESHOLD),
        "step": decks.number(STEP),
        "stop": decks.number(stop),
        "finish": decks.number(stop + FINISH),
        "tail": decks.number(stop - TAIL),
    }
    return label, decks.template("pin_cap.sp").substitute(fields)


def pin_capacitance(label, deck, folder, edge, output_level, vdd):
    """Charge over swing, and charge from the first slew threshold to the delay threshold over that step,
    of one pin_cap.sp run, in pF."""
    result = run(deck, folder, ["charge", "threshold", "tail", "output"])

    # check that the output and the charge have settled
    assert abs(result["output"] - output_level) < SETTLED_FRACTION * vdd, (
        f"{label}: output at {result['output']:g} V, not at {output_level:g} V")
    assert abs(result["tail"]) < TAIL_FRACTION * abs(result["charge"]), (
        f"{label}: {result['tail']:g} C still flows in the last {TAIL * 1e9:g} ns")

    # charge the source delivered
    sign = -1.0 if edge == "rise" else 1.0
    delivered, threshold = sign * result["charge"], sign * result["threshold"]
    assert delivered > 0 and threshold > 0, f"{label}: the source delivered {delivered:g} and {threshold:g} C"
    return {"swing": delivered / vdd * 1e12, "threshold": threshold / ((THRESHOLD - FIRST) * vdd) * 1e12}


def test_a221oi_1_a1_capacitance_against_pin_cap_deck(tmp_path):
    library = read_written()
    vdd, temperature, derate, span = header(library)
    cell = library.cell("sky130_fd_sc_hd__a221oi_1")
    pin = cell.pin("A1")
    written = {"rise": pin.rise_capacitance, "fall": pin.fall_capacitance}
    assert header_shares(library) == (FIRST, THRESHOLD)

    # side states the library took for A1
    timings = timing_groups(cell, "Y", "A1")
    sides = [side_state(timing.when) for timing in timings]
    expected = [{"A2": 1, "B1": b1, "B2": b2, "C1": 0} for b1, b2 in ((0, 0), (0, 1), (1, 0))]
    assert sorted(map(sorted, map(dict.items, sides))) == sorted(map(sorted, map(dict.items, expected))), (
        f"A1 side states {sides} differ from the hand derivation {expected}")
    senses = {timing.timing_sense for timing in timings}
    assert senses == {"negative_unate"}, f"A1 timing senses {senses}"
    output_level = {"rise": 0.0, "fall": vdd}

    # middle slew and least load of the grid
    slews, loads, _ = table(timings[0], "cell_rise")
    for timing in timings[1:]:
        other_slews, other_loads, _ = table(timing, "cell_rise")
        assert list(other_slews) == list(slews) and list(other_loads) == list(loads), "A1 groups differ in grid"
    slew = float(slews[len(slews) // 2])
    load = float(loads[0])
    print(f"a221oi_1 A1 at slew {slew:g} ns, load {load:g} pF, {len(sides)} side states", flush=True)

    # run pin_cap.sp for each side state and edge
    kit = Kit("tt")
    runs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for side in sides:
            for edge in ("rise", "fall"):
                label, deck = pin_cap_deck(kit, "a221oi_1", "A1", "Y", side, edge, slew, load, vdd,
                                           temperature, derate / span)
                print(f"running pin_cap.sp for {label}", flush=True)
                runs[pool.submit(pin_capacitance, label, deck, tmp_path / label, edge, output_level[edge],
                                 vdd)] = (label, edge)
        capacitance = {(edge, kind): {} for edge in ("rise", "fall") for kind in ("swing", "threshold")}
        for future in as_completed(runs):
            label, edge = runs[future]
            for kind, value in future.result().items():
                capacitance[(edge, kind)][label] = value
            print(f"  {label}: {capacitance[(edge, 'swing')][label]:.6g} pF over the swing, "
                  f"{capacitance[(edge, 'threshold')][label]:.6g} pF from the first slew threshold to the delay "
                  "threshold", flush=True)

    # worst side state against the library, edge by edge up to the delay threshold
    simulated, swing = {}, {}
    for edge in ("rise", "fall"):
        label, simulated[edge] = largest(capacitance[(edge, "threshold")])
        print(f"largest {edge} charge up to the delay threshold under {label}", flush=True)
        check_within(f"{edge}_capacitance", written[edge], simulated[edge], CAPACITANCE_BOUND)
        swing[edge] = largest(capacitance[(edge, "swing")])[1]
    check_own_edges("capacitance", written, simulated)

    # capacitance as the mean charge over swing of the two edges
    check_within("capacitance", pin.capacitance, (swing["rise"] + swing["fall"]) / 2, CAPACITANCE_BOUND)


def test_check_within_limits():
    for simulated in (1.0, -1.0):
        check_within("inside above", simulated * (1 + 0.999 * TIMING_BOUND), simulated, TIMING_BOUND)
        check_within("inside below", simulated * (1 - 0.999 * TIMING_BOUND), simulated, TIMING_BOUND)
        with pytest.raises(AssertionError):
            check_within("past above", simulated * (1 + 1.001 * TIMING_BOUND), simulated, TIMING_BOUND)
        with pytest.raises(AssertionError):
            check_within("past below", simulated * (1 - 1.001 * TIMING_BOUND), simulated, TIMING_BOUND)
    with pytest.raises(AssertionError):
        check_within("double", 2.0, 1.0, CAPACITANCE_BOUND)
    with pytest.raises(AssertionError):
        check_within("half", 0.5, 1.0, CAPACITANCE_BOUND)


def test_check_own_edges():
    simulated = {"rise": 2.0, "fall": 2.02}
    check_own_edges("kept", {"rise": 2.001, "fall": 2.019}, simulated)
    with pytest.raises(AssertionError):
        check_own_edges("swapped", {"rise": 2.019, "fall": 2.001}, simulated)
    with pytest.raises(AssertionError):
        check_own_edges("equal", {"rise": 2.01, "fall": 2.01}, simulated)


def test_largest_side_state_in_both_orders():
    assert largest({"low": 1.0, "high": 2.0}) == ("high", 2.0)
    assert largest({"high": 2.0, "low": 1.0}) == ("high", 2.0)
    with pytest.raises(ValueError):
        largest({})


def test_side_state_reading():
    assert side_state("A2&!B1&B2&!C1") == {"A2": 1, "B1": 0, "B2": 1, "C1": 0}
    for garbled in ("A2&&B1", "A2|B1", "A2&!A2", ""):
        with pytest.raises(ValueError):
            side_state(garbled)


def test_measure_reading():
    output = "cell_rise           =  1.250656e-10 targ=  1.7e-09 trig=  1.6e-09\n"
    assert measures(output, ["cell_rise"]) == {"cell_rise": 1.250656e-10}
    bad_outputs = {
        "failed": output + " .measure tran cell_fall trig v(a) val=0.9 rise=1 failed!\n",
        "error": output + "Error: measure  cell_fall  trig(TARG) : out of interval\n",
        "missing": "Total analysis time (seconds) = 0.36\n",
        "twice": output + output,
        "garbled": "cell_rise = 1.2.5e-10\n",
    }
    for name, text_output in bad_outputs.items():
        print(f"  {name} output must raise", flush=True)
        with pytest.raises(SpiceError):
            measures(text_output, ["cell_rise"])


def test_kit_root_substitution():
    assert with_kit_root('.lib "$PDK_ROOT/sky130A/x" tt', "/kit") == '.lib "/kit/sky130A/x" tt'
    with pytest.raises(SpiceError):
        with_kit_root('.lib "/kit/sky130A/x" tt', "/kit")
