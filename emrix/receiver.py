"""Receiver capacitance proof"""

import json
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas

from emrix import decks, reader, reports
from emrix.cells import load_cell
from emrix.characterize import proof_setup, run_folder
from emrix.kit import Kit
from emrix.playback import PlaybackError, unseen_points
from emrix.runs import Runner, child_seconds

SEED = 11
ERROR_PCT = 5.0
ERROR_FF = 0.1
STEPS_PER_RAMP = 300
STOP_PER_RAMP = 1.1
KINDS = tuple(f"receiver_capacitance{window}_{edge}" for window in (1, 2) for edge in ("rise", "fall"))
MISS = "receiver miss"

# Pin class of every configured input, for the summary
PIN_CLASSES = {
    "clkinv_8": {"A": "clock inverter input"},
    "nor3b_4": {"A": "data input", "B": "data input", "C_N": "data input"},
    "a221oi_1": {"A1": "data input", "A2": "data input", "B1": "data input", "B2": "data input",
                 "C1": "data input"},
    "mux2i_1": {"A0": "data input", "A1": "data input", "S": "select input"},
    "fa_2": {"A": "data input", "B": "data input", "CIN": "carry input"},
    "ebufn_2": {"A": "data input", "TE_B": "enable input"},
    "sg13g2_inv_8": {"A": "inverter input"},
    "sg13g2_nor3_2": {"A": "data input", "B": "data input", "C": "data input"},
    "sg13g2_a221oi_1": {"A1": "data input", "A2": "data input", "B1": "data input", "B2": "data input",
                        "C1": "data input"},
    "sg13g2_mux2_1": {"A0": "data input", "A1": "data input", "S": "select input"},
    "sg13g2_xor2_1": {"A": "data input", "B": "data input"},
    "sg13g2_ebufn_2": {"A": "data input", "TE_B": "enable input"},
}


class ReceiverError(Exception):
    pass


@dataclass
class GroupTables:
    """The receiver tables of one timing group, slew by load, with the output's own capacitance."""

    cell: str
    output: str
    related_pin: str
    timing_type: str
    when: str
    own_capacitance: float = 0.0
    tables: dict = field(default_factory=dict)


def checked(table, where, axes):
    """A receiver table with exactly the given axes and positive values (index in ns and pF, values in pF)."""
    place = f"{where} {table.name}"
    found = tuple(role for role in ("slew", "load") if table.axis(role) is not None)
    if found != axes or len(table.variables) != len(axes):
        raise ReceiverError(f"{place}: indexed by {', '.join(table.variables) or 'nothing'}, "
                            f"expected {' and '.join(axes)}")
    if not np.isfinite(table.values).all() or (table.values <= 0).any():
        raise ReceiverError(f"{place}: a value is not a positive number")
    return table


def read_receivers(path):
    """Receiver tables of a Liberty file: per timing group, and per input pin.

    Returns ({(cell, output, related_pin, timing_type, when): GroupTables},
    {(cell, pin): {kind: Table}}).
    """
    try:
        library = reader.read(path)
    except reader.LibertyError as error:
        raise ReceiverError(str(error)) from error
    groups, pins = {}, {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            where = f"{cell.name} {pin.name}"
            if pin.direction == "input":
                if len(pin.receivers) != 1:
                    raise ReceiverError(f"{where}: {len(pin.receivers)} receiver_capacitance groups, expected one")
                tables = pin.receivers[0].tables
                missing = [kind for kind in KINDS if kind not in tables]
                if missing:
                    raise ReceiverError(f"{where}: no {', '.join(missing)} table")
                pins[(cell.name, pin.name)] = {kind: checked(tables[kind], where, ("slew",)) for kind in KINDS}
                continue
            for timing in pin.timing:
                group = GroupTables(cell.name, pin.name, timing.related_pin, timing.timing_type, timing.when,
                                    pin.capacitance or 0.0)
                place = f"{where} from {group.related_pin} {group.timing_type} when {group.when or 'always'}"
                for kind in KINDS:
                    if kind in timing.tables:
                        group.tables[kind] = checked(timing.tables[kind], place, ("slew", "load"))
                key = (cell.name, pin.name, group.related_pin, group.timing_type, group.when)
                if key in groups:
                    raise ReceiverError(f"{place}: two timing groups")
                groups[key] = group
    if not groups:
        raise ReceiverError(f"{path}: no timing group")
    return groups, pins


def window_levels(header, edge):
    """Pin voltages that open, split and close the two windows of an edge, in time order."""
    lower = header.pct("slew_lower_threshold_pct", edge)
    upper = header.pct("slew_upper_threshold_pct", edge)
    middle = header.pct("input_threshold_pct", edge)
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    return tuple(level * header.vdd for level in (first, middle, second))


def window_capacitance(charge, edge, volts):
    """Charge the source delivered into the pin over a window, over the window's voltage step, in pF.

    ngspice counts the source current positive into its + terminal, so the pin
    takes minus the integral on a rising input and plus the integral on a falling one.
    """
    delivered = -charge if edge == "rise" else charge
    if not np.isfinite(delivered) or delivered <= 0:
        raise ReceiverError(f"{edge} edge: the pin took {delivered!r} C over a window, not a positive charge")
    if volts <= 0:
        raise ReceiverError(f"{edge} edge: a window spans {volts} V")
    return delivered / volts * 1e12


def three_state_setup(arc, header):
    """Output start or hold source of a three-state group, as in its characterisation deck."""
    if arc.timing_type == "three_state_enable":
        level = decks.number(0 if arc.level else header.vdd)
        return f".ic v({arc.output})={level}"
    if arc.timing_type == "three_state_disable":
        return decks.hold_source(arc, header)
    return "* none"


def receiver_deck(arc, cell, kit, header, points, own_capacitance=0.0, options="", folder=None):
    """Render receiver_charge.sp for (edge, slew in ns, load index in pF) points."""
    rising, slews, loads, ramps = [], [], [], []
    for edge, slew, load in points:
        deck_load = load - own_capacitance
        if deck_load <= 0:
            raise ReceiverError(f"{arc.label}: load {load:g} pF leaves no capacitor beside "
                                f"the pin's own {own_capacitance:g} pF")
        span = header.pct("slew_upper_threshold_pct", edge) - header.pct("slew_lower_threshold_pct", edge)
        rising.append("1" if edge == "rise" else "0")
        slews.append(decks.number(slew * 1e-9))
        loads.append(decks.number(deck_load * 1e-12))
        ramps.append(decks.number(slew * 1e-9 * header.slew_derate / span))
    fields = {
        "label": arc.label,
        **decks.kit_fields(cell, kit, header, options),
        "related": arc.related_pin,
        "output": arc.output,
        "side_sources": decks.side_sources(arc.side, header),
        "three_state": three_state_setup(arc, header),
        "start": decks.number(decks.START),
        "count": len(points),
        "rising": " ".join(rising),
        "slews": " ".join(slews),
        "loads": " ".join(loads),
        "ramps": " ".join(ramps),
        "steps_per_ramp": STEPS_PER_RAMP,
        "stop_per_ramp": decks.number(STOP_PER_RAMP),
    }
    for edge in ("rise", "fall"):
        for name, level in zip(("first", "middle", "second"), window_levels(header, edge)):
            fields[f"{edge}_{name}"] = decks.number(level)
    return decks.template("receiver_charge.sp", folder).substitute(fields)


def point_charges(result, points, label):
    """receiver_charge1 and receiver_charge2 of each point of a deck's result, by point index."""
    records = {}
    for record in result["points"]:
        index = record["index"]
        if index in records:
            raise ReceiverError(f"{label}: point {index} printed twice")
        if not 0 <= index < len(points):
            raise ReceiverError(f"{label}: point {index} was never asked for")
        edge, slew, load = points[index]
        if record["edge"] != edge:
            raise ReceiverError(f"{label}: point {index} ran a {record['edge']} edge, expected {edge}")
        values = record["values"]
        missing = [name for name in ("receiver_charge1", "receiver_charge2") if name not in values]
        if missing:
            raise ReceiverError(f"{label}: point {index} has no {', '.join(missing)}")
        charges = (values["receiver_charge1"], values["receiver_charge2"])
        if not all(np.isfinite(charges)):
            raise ReceiverError(f"{label}: point {index} has a charge that is not a number")
        records[index] = charges
    if len(records) != len(points):
        raise ReceiverError(f"{label}: {len(points) - len(records)} of {len(points)} points printed no record")
    return records


def bound(independent):
    """Allowed difference from an independent value in pF, ERROR_PCT of it or ERROR_FF, whichever is larger,
    and the name of the bound that governs. The percentage governs where the two are equal."""
    relative, floor = ERROR_PCT / 100 * abs(independent), ERROR_FF * 1e-3
    return (relative, f"{ERROR_PCT:g}%") if relative >= floor else (floor, f"{ERROR_FF:g} fF")


def passes(written, independent):
    """Within ERROR_PCT of the independent value or ERROR_FF, whichever is larger (values in pF)."""
    return bool(abs(written - independent) <= bound(independent)[0])


def pin_class(cell, pin):
    try:
        return PIN_CLASSES[cell][pin]
    except KeyError:
        raise ReceiverError(f"{cell} {pin}: no pin class in the receiver proof's table") from None


def plan_group(arc, group, header, cases=()):
    """Four unseen points of a group's written index for each edge and then its fixed cases, as the deck's
    (edge, slew, load) list, and the number of unseen points."""
    missing = [f"receiver_capacitance{window}_{edge}" for edge in arc.edges for window in (1, 2)
               if f"receiver_capacitance{window}_{edge}" not in group.tables]
    if missing:
        raise ReceiverError(f"{arc.label}: no {', '.join(missing)} in the written timing group")
    first = group.tables[f"receiver_capacitance1_{arc.edges[0]}"]
    for table in group.tables.values():
        if not (np.array_equal(table.slews, first.slews) and np.array_equal(table.loads, first.loads)):
            raise ReceiverError(f"{arc.label}: the receiver tables of the group differ in index")

    # Draw each group's points from its own stream, so that no group moves another's
    rng = np.random.default_rng([SEED, zlib.crc32(arc.label.encode())])
    try:
        grid = unseen_points(list(first.slews), list(first.loads), rng)
    except PlaybackError as error:
        raise ReceiverError(f"{arc.label}: {error}") from error
    points = [(edge, slew, load) for edge in arc.edges for slew, load in grid]
    for case in cases:
        if case["edge"] not in arc.edges:
            raise ReceiverError(f"{arc.label}: a receiver case on a {case['edge']} edge, which the group lacks")
        if not (first.slews[0] < case["slew"] < first.slews[-1] and first.loads[0] < case["load"] < first.loads[-1]):
            raise ReceiverError(f"{arc.label}: the receiver case at {case['slew']:g} ns and {case['load']:g} pF "
                                "lies outside the written table")
        points.append((case["edge"], float(case["slew"]), float(case["load"])))
    return points, len(points) - len(cases)


def check_pin_tables(groups, pins):
    """Each pin table against the largest of its groups' values at each slew, as the writer's rounding allows."""
    misses = []
    for (cell, pin), tables in sorted(pins.items()):
        related = [group for group in groups.values() if group.cell == cell and group.related_pin == pin]
        for kind, table in tables.items():
            rows = [group.tables[kind].values for group in related if kind in group.tables]
            if not rows:
                raise ReceiverError(f"{cell} {pin}: a pin {kind} table but no timing group holds one")
            if any(not np.array_equal(group.tables[kind].slews, table.slews)
                   for group in related if kind in group.tables):
                raise ReceiverError(f"{cell} {pin} {kind}: pin and timing group slew indexes differ")
            largest = np.max([values.max(axis=1) for values in rows], axis=0)
            if not np.allclose(table.values, largest, rtol=1e-6, atol=0):
                misses.append({"cell": cell, "pin": pin, "kind": kind,
                               "written": table.values.tolist(), "largest": largest.tolist()})
    return misses


def run(config, library, build="build", jobs=None, cells_dir="cells"):
    """Compare every written receiver table at unseen points with an independent deck.

    Returns the rows, the pin tables that are not the largest of their groups, and the runner.
    """
    kit = Kit(config["corner"], form=config["kit"], build=build)
    header = kit.header()
    options = config.get("options", "")
    groups, pins = read_receivers(library)
    print(f"receivers: {len(groups)} timing groups and {len(pins)} input pins in {library}", flush=True)

    # unseen points, fixed cases and one deck per group
    cases = {}
    for case in config.get("receiver_cases", []):
        cases.setdefault(case["group"], []).append(case)
    plans, deck_texts = [], []
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        full_name = kit.full_name(name)
        for pin in cell.inputs:
            if (full_name, pin) not in pins:
                raise ReceiverError(f"{full_name} {pin}: no receiver_capacitance group in {library}")
        for arc in cell.timing_arcs():
            key = (full_name, arc.output, arc.related_pin, arc.timing_type, arc.when)
            if key not in groups:
                raise ReceiverError(f"{arc.label}: no timing group in {library}")
            group = groups[key]
            points, drawn = plan_group(arc, group, header, cases.pop(arc.label, ()))
            deck_texts.append((arc.label + "__receiver",
                               receiver_deck(arc, cell, kit, header, points, group.own_capacitance, options)))
            plans.append((arc, group, points, drawn, pin_class(name, arc.related_pin)))

    if cases:
        raise ReceiverError(f"receiver cases name no timing group of the run: {', '.join(sorted(cases))}")

    # pin tables of the configured cells against their groups
    names = {kit.full_name(name) for name in config["cells"]}
    pin_misses = check_pin_tables({key: group for key, group in groups.items() if key[0] in names},
                                  {key: tables for key, tables in pins.items() if key[0] in names})

    runner = Runner(build=build, jobs=jobs)
    results = runner.run(deck_texts, options)

    # compare the written tables with the independent charges
    rows = []
    for arc, group, points, drawn, kind_of_pin in plans:
        label = arc.label + "__receiver"
        charges = point_charges(results[label], points, label)
        for index, (edge, slew, load) in enumerate(points):
            first, middle, second = window_levels(header, edge)
            for window, (charge, volts) in enumerate(zip(charges[index], (abs(first - middle),
                                                                          abs(middle - second))), start=1):
                kind = f"receiver_capacitance{window}_{edge}"
                written = group.tables[kind].at(slew=slew, load=load)
                independent = window_capacitance(charge, edge, volts)
                rows.append({
                    "cell": arc.cell, "group": arc.label, "timing_type": arc.timing_type,
                    "pin": arc.related_pin, "class": kind_of_pin, "edge": edge, "kind": kind,
                    "slew": slew, "load": load, "point": "drawn" if index < drawn else "fixed",
                    "written": written, "independent": independent,
                    "error_pct": abs(written - independent) / independent * 100,
                    "passed": passes(written, independent),
                })
    return rows, pin_misses, runner


def errors(rows):
    """Rows as a pandas frame, with the difference in fF and the bound that governs each value."""
    frame = pandas.DataFrame(list(rows))
    frame["difference_ff"] = (frame["written"] - frame["independent"]).abs() * 1e3
    frame["bound"] = [bound(value)[1] for value in frame["independent"]]
    return frame


def classes(rows):
    """Worst and median percent error per pin class and input edge, each worst with its difference and bound."""
    return [{"class": entry["class"], "edge": entry["edge"], "points": entry["points"], "worst_pct": entry["worst"],
             "worst_ff": entry["difference_ff"], "worst_bound": entry["bound"], "median_pct": entry["median"],
             "worst_group": entry["group"], "worst_kind": entry["kind"]}
            for entry in reports.worst_and_median(errors(rows), ("class", "edge"), "error_pct",
                                                  ("difference_ff", "bound", "group", "kind"))]


def summary(rows, pin_misses=()):
    """Worst and median percent error per pin class and input edge, and the misses."""
    if not rows:
        raise ReceiverError("no receiver point was compared")
    return {"classes": classes(rows), "points": len(rows), "failed": [row for row in rows if not row["passed"]],
            "pin_failed": list(pin_misses)}


def write_summary(path, rows, pin_misses, extra):
    data = {"summary": summary(rows, pin_misses), "rows": rows, **extra}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, default=float) + "\n")
    return data


def command(arguments):
    """The receivers sub-command: run the proof, print and record it; 1 on any miss."""
    config, library = proof_setup(arguments)

    # count the processor time of the ngspice processes
    before = child_seconds()
    rows, pin_misses, runner = run(config, library, build=arguments.build, jobs=arguments.jobs)
    core_seconds = child_seconds() - before

    path = f"{arguments.build}/receiver/{run_folder(config)}/receiver.json"
    data = write_summary(path, rows, pin_misses, {
        "library": library, "cells": config["cells"], "core_seconds": round(core_seconds, 1),
        "simulated_decks": runner.misses, "cached_decks": runner.hits})
    result = data["summary"]
    for entry in result["classes"]:
        print(f"  {entry['class']} {entry['edge']}: {entry['points']} values, worst {entry['worst_pct']:.2f}% "
              f"({entry['worst_ff']:.3g} fF, {entry['worst_bound']} governs; {entry['worst_group']} "
              f"{entry['worst_kind']}), median {entry['median_pct']:.2f}%")
    for row in result["failed"]:
        print(f"  {MISS}: {row['group']} {row['kind']} at slew {row['slew']:.4g} ns, load {row['load']:.4g} pF: "
              f"written {row['written'] * 1e3:.4g} fF against {row['independent'] * 1e3:.4g} fF measured "
              f"({row['error_pct']:.2f}%)")
    for entry in result["pin_failed"]:
        print(f"  {MISS}: {entry['cell']} {entry['pin']} pin {entry['kind']} is not the largest of its "
              f"timing groups at each slew")
    failed = len(result["failed"]) + len(result["pin_failed"])
    print(f"receivers: {result['points']} values, {failed} missed; {round(core_seconds, 1)} core-seconds; "
          f"wrote {path}")
    return 1 if failed else 0
