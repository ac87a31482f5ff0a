"""CCS playback and charge proofs"""

import json
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas

from emrix import decks, reader, reports
from emrix.ccs import cumulative
from emrix.cells import load_cell
from emrix.kit import Kit
from emrix.runs import Runner

SEED = 7
ERROR_PCT = 5.0
ERROR_PS = 2.0
CHARGE_PCT = 5.0
FRACTIONS = np.linspace(0.0, 1.0, 201)
RESAMPLE = 4001
CORNER = 1e-6
KINDS = ("output_current_rise", "output_current_fall")
MILLIAMPERE = 1e-3


class PlaybackError(Exception):
    pass


@dataclass
class VectorTable:
    """The vectors of one output_current group, keyed by slew (ns) and load (pF)."""

    kind: str
    vectors: dict = field(default_factory=dict)

    @property
    def slews(self):
        return sorted({slew for slew, _ in self.vectors})

    @property
    def loads(self):
        return sorted({load for _, load in self.vectors})


@dataclass
class GroupVectors:
    cell: str
    output: str
    related_pin: str
    timing_type: str
    when: str
    tables: dict = field(default_factory=dict)
    own_capacitance: float = 0.0


def library_milliamperes(library, path):
    """Milliamperes in one current_unit of a library; the unit must be stated and readable."""
    try:
        return library.si("current") / MILLIAMPERE
    except reader.LibertyError as error:
        raise PlaybackError(f"{path}: {error}; its vectors cannot be read") from error


def read_vectors(path):
    """Every output_current group of a Liberty file, by cell, output and timing group.

    Currents come back in mA, whatever the library's current_unit.
    """
    try:
        library = reader.read(path)
    except reader.LibertyError as error:
        raise PlaybackError(str(error)) from error
    scale = library_milliamperes(library, path)
    groups = []
    for cell in library.cells.values():
        for pin in cell.pins.values():
            own = pin.capacitance if pin.direction == "output" and pin.capacitance is not None else 0.0
            for timing in pin.timing:
                group = GroupVectors(cell.name, pin.name, timing.related_pin, timing.timing_type, timing.when,
                                     own_capacitance=float(own))
                where = f"{cell.name} {group.output} from {group.related_pin} when {group.when or 'always'}"
                for kind in KINDS:
                    if kind not in timing.currents:
                        continue
                    table = VectorTable(kind)
                    for vector in timing.currents[kind]:
                        point = (vector.slew, vector.load)
                        if len(vector.times) < 2:
                            raise PlaybackError(f"{where} {kind}: a vector needs two times or more")
                        if point in table.vectors:
                            raise PlaybackError(f"{where} {kind}: two vectors at slew {point[0]:g}, "
                                                f"load {point[1]:g}")
                        table.vectors[point] = (vector.reference_time, vector.times, vector.currents * scale)
                    group.tables[kind] = table
                if group.tables:
                    groups.append(group)
    if not groups:
        raise PlaybackError(f"{path}: no output_current group")
    return groups


def check_charge(table, vdd):
    """Charge of each vector against its load index times VDD, as percent error."""
    errors = []
    sign = 1.0 if table.kind == "output_current_rise" else -1.0
    for (slew, load), (_, times, currents) in sorted(table.vectors.items()):
        charge = sign * cumulative(times, currents)[-1]
        errors.append(((slew, load), (charge / (load * vdd) - 1) * 100))
    return errors


def charge_profile(reference, times, currents):
    """Times from the reference at fixed fractions of the delivered charge, and that charge.

    The current is resampled finely first, because the charge of a line between two
    knots grows as a parabola, not a line.
    """
    fine = np.union1d(times, np.linspace(times[0], times[-1], RESAMPLE))
    times, currents = fine, np.interp(fine, times, currents)
    delivered = cumulative(times, currents)
    total = delivered[-1]
    if total == 0:
        raise PlaybackError("a vector delivers no charge")
    fraction = np.maximum.accumulate(delivered / total)
    return np.interp(FRACTIONS, fraction, times) - reference, total


def bracket(grid, value, name):
    """Neighbouring grid points strictly around a value, and the value's share between them."""
    position = int(np.searchsorted(grid, value))
    if position == 0 or position == len(grid) or value in grid:
        raise PlaybackError(f"{name} {value:g} is not strictly inside the grid")
    low, high = grid[position - 1], grid[position]
    return low, high, (value - low) / (high - low)


def interpolate(table, slew, load):
    """A vector at an unseen point from its four neighbours at equal charge fractions.

    The time at which each fraction of the charge has been delivered, and the whole
    charge, are interpolated bilinearly. The current of each step between fractions
    is then the step's charge over its time, so the vector delivers the interpolated
    charge exactly: the current is held over each step, a staircase whose corners
    lie one femtosecond apart. Returns times from the reference (ns) and currents (mA).
    """
    slew_low, slew_high, slew_share = bracket(table.slews, slew, "slew")
    load_low, load_high, load_share = bracket(table.loads, load, "load")
    times = np.zeros_like(FRACTIONS)
    total = 0.0
    for corner_slew, slew_weight in ((slew_low, 1 - slew_share), (slew_high, slew_share)):
        for corner_load, load_weight in ((load_low, 1 - load_share), (load_high, load_share)):
            if (corner_slew, corner_load) not in table.vectors:
                raise PlaybackError(f"{table.kind}: no vector at slew {corner_slew:g}, load {corner_load:g}")
            corner_times, corner_total = charge_profile(*table.vectors[(corner_slew, corner_load)])
            times += slew_weight * load_weight * corner_times
            total += slew_weight * load_weight * corner_total

    # merge steps too short to hold a corner into the next
    edges = [times[0]]
    for time in times[1:]:
        if time - edges[-1] > 2 * CORNER:
            edges.append(time)
    edges = np.array(edges)
    if len(edges) < 2:
        raise PlaybackError(f"{table.kind}: the interpolated vector has no length")
    fractions = np.interp(edges, times, FRACTIONS)
    currents = total * np.diff(fractions) / np.diff(edges)
    starts, ends = edges[:-1], edges[1:] - CORNER
    times, currents = np.column_stack((starts, ends)).ravel(), np.repeat(currents, 2)

    # restore the charge that the corners cut
    return times, currents * total / cumulative(times, currents)[-1]


def unseen_points(slews, loads, rng):
    """Two slews and two loads strictly between grid points, one pair in each last interval."""
    def pick(grid):
        interior = int(rng.integers(0, len(grid) - 2))
        last = len(grid) - 2
        return [grid[index] + (grid[index + 1] - grid[index]) * rng.uniform(0.25, 0.75)
                for index in (interior, last)]
    if len(slews) < 3 or len(loads) < 3:
        raise PlaybackError("a grid needs three points an axis for unseen points")
    return [(slew, load) for slew in pick(slews) for load in pick(loads)]


def playback_deck(label, points, header):
    """Render playback.sp for (index, edge, slew, load, times, currents) points."""
    circuits, measures = [], []
    stop = 0.0
    offset = 0.2e-9
    for index, edge, slew, load, times, currents in points:
        rising = currents.sum() > 0
        seconds = times * 1e-9
        offset = max(offset, 0.2e-9 - seconds.min())
        stop = max(stop, seconds.max())
        circuits.append((index, edge, slew, load, seconds, currents * 1e-3, rising))
    lines, vdd = [], header.vdd
    edge_time = 1e-15
    for index, edge, slew, load, seconds, amperes, rising in circuits:
        # Hold the source at zero outside the vector, which starts and ends where its window does
        times = np.concatenate(([0.0, seconds[0] + offset - edge_time], seconds + offset,
                                [seconds[-1] + offset + edge_time]))
        values = np.concatenate(([0.0, 0.0], amperes, [0.0]))
        pairs = " ".join(f"{time:.9e} {current:.6e}" for time, current in zip(times, values))
        output_edge = "rise" if rising else "fall"
        levels = header.thresholds(output_edge)
        lines += [f"ipb{index} 0 out{index} pwl({pairs})",
                  f"cpb{index} out{index} 0 {decks.number(load * 1e-12)}",
                  f".ic v(out{index})={decks.number(0 if rising else vdd)}"]
        measures += [
            f"meas tran delay{index} when v(out{index})={decks.number(levels['output'] * vdd)} {output_edge}=1",
            f"meas tran slew{index} trig v(out{index}) val={decks.number(levels['slew_first'] * vdd)} "
            f"{output_edge}=1 targ v(out{index}) val={decks.number(levels['slew_second'] * vdd)} {output_edge}=1",
            f"echo EMRIX_POINT {index} {edge} {decks.number(slew * 1e-9)} {decks.number(load * 1e-12)} "
            f"cell_delay=$&delay{index} transition=$&slew{index}",
        ]
    stop = stop + offset + 0.5e-9
    step = max(0.1e-12, stop / 50000)
    text = decks.template("playback.sp").substitute({
        "label": label, "circuits": "\n".join(lines), "measures": "\n".join(measures),
        "step": decks.number(step), "stop": decks.number(stop)})
    return text, offset


def bound(direct):
    """Allowed difference from a direct value in ns, ERROR_PCT of it or ERROR_PS, whichever is larger,
    and the name of the bound that governs. The percentage governs where the two are equal."""
    relative, floor = ERROR_PCT / 100 * abs(direct), ERROR_PS * 1e-3
    return (relative, f"{ERROR_PCT:g}%") if relative >= floor else (floor, f"{ERROR_PS:g} ps")


def error_ok(ours, direct):
    """Within ERROR_PCT of the direct run or ERROR_PS, whichever is larger."""
    return bool(abs(ours - direct) <= bound(direct)[0])


def arc_class(arc, arcs):
    if arc.timing_type != "combinational":
        return arc.timing_type
    senses = {other.sense for other in arcs if other.related_pin == arc.related_pin and other.output == arc.output}
    return "non-unate" if len(senses) > 1 else "combinational"


def run(config, library, build="build", jobs=None, cells_dir="cells"):
    """Play back every group's vectors at unseen points and check each vector's charge."""
    kit = Kit(config["corner"], form=config["kit"], build=build)
    header = kit.header()
    groups = {(group.cell, group.output, group.related_pin, group.timing_type, group.when): group
              for group in read_vectors(library)}
    print(f"playback: {len(groups)} timing groups with vectors in {library}", flush=True)

    # charge of every vector
    charges = []
    for key, group in groups.items():
        for kind, table in group.tables.items():
            for point, error in check_charge(table, header.vdd):
                charges.append({"cell": group.cell, "group": " ".join(key[1:]), "kind": kind,
                                "slew": point[0], "load": point[1], "error_pct": error})

    # unseen points, direct runs and playback decks
    plans, direct_decks, playback_decks = [], [], []
    left_out = set(config.get("ccs_left_out", []))
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        arcs = [arc for arc in cell.timing_arcs() if arc.timing_type != "three_state_disable"]
        for arc in arcs:
            if arc.label in left_out:
                print(f"playback: {arc.label} is written without vectors, as the configuration says", flush=True)
                continue
            key = (kit.full_name(name), arc.output, arc.related_pin, arc.timing_type, arc.when)
            if key not in groups:
                raise PlaybackError(f"{arc.label}: no output_current group in {library}")
            group = groups[key]
            first = group.tables[next(iter(group.tables))]
            # Draw each group's points from its own stream, so that no group moves another's
            rng = np.random.default_rng([SEED, zlib.crc32(arc.label.encode())])
            points = unseen_points(first.slews, first.loads, rng)
            own = group.own_capacitance
            slews = sorted({slew for slew, _ in points})
            loads = sorted({load for _, load in points})
            grid = decks.Grid(slews, [load - own for load in loads])
            direct_decks.append((arc.label + "__direct", decks.arc_deck(arc, cell, kit, header, grid,
                                                                        config.get("options", ""))))
            played = []
            for input_edge in arc.edges:
                kind = f"output_current_{arc.output_edge(input_edge)}"
                if kind not in group.tables:
                    raise PlaybackError(f"{arc.label}: no {kind}")
                for slew, load in points:
                    times, currents = interpolate(group.tables[kind], slew, load)
                    played.append((len(played), input_edge, slew, load, times, currents))
            text, offset = playback_deck(arc.label, played, header)
            playback_decks.append((arc.label + "__playback", text))
            plans.append((arc, arc_class(arc, arcs), own, played, offset))

    runner = Runner(build=build, jobs=jobs)
    results = runner.run(direct_decks + playback_decks, config.get("options", ""))

    # compare playback with the direct runs
    rows = []
    for arc, kind, own, played, offset in plans:
        direct = {(point["edge"], round(point["slew"], 18), round(point["load"], 21)): point["values"]
                  for point in results[arc.label + "__direct"]["points"]}
        replay = {point["index"]: point["values"] for point in results[arc.label + "__playback"]["points"]}
        for index, edge, slew, load, _, _ in played:
            measured = direct.get((edge, round(float(decks.number(slew * 1e-9)), 18),
                                   round(float(decks.number((load - own) * 1e-12)), 21)))
            if measured is None or index not in replay:
                raise PlaybackError(f"{arc.label}: point {index} has no direct or playback result")
            delay = (replay[index]["cell_delay"] - offset) * 1e9
            transition = replay[index]["transition"] / header.slew_derate * 1e9
            direct_delay = measured["cell_delay"] * 1e9
            direct_transition = measured["transition"] / header.slew_derate * 1e9
            rows.append({
                "cell": arc.cell, "group": arc.label, "class": kind, "edge": arc.output_edge(edge),
                "slew": slew, "load": load,
                "delay": delay, "direct_delay": direct_delay,
                "transition": transition, "direct_transition": direct_transition,
                "passed": error_ok(delay, direct_delay) and error_ok(transition, direct_transition),
            })
    return rows, charges, runner


def errors(rows):
    """Rows as a pandas frame, with the percent and picosecond error of delay and slew and the bound that governs."""
    frame = pandas.DataFrame(list(rows))
    for name, ours, direct in (("delay", "delay", "direct_delay"), ("slew", "transition", "direct_transition")):
        difference = (frame[ours] - frame[direct]).abs()
        frame[f"{name}_pct"] = difference / frame[direct].abs() * 100
        frame[f"{name}_ps"] = difference * 1e3
        frame[f"{name}_bound"] = [bound(value)[1] for value in frame[direct]]
    return frame


def classes(rows):
    """Worst and median error per arc class and output edge, each worst with its difference and bound."""
    if not rows:
        return []
    frame = errors(rows)
    table = {}
    for name in ("delay", "slew"):
        for entry in reports.worst_and_median(frame, ("class", "edge"), f"{name}_pct",
                                              (f"{name}_ps", f"{name}_bound")):
            row = table.setdefault((entry["class"], entry["edge"]), {
                "class": entry["class"], "edge": entry["edge"], "points": entry["points"]})
            row.update({f"{name}_worst_pct": entry["worst"], f"{name}_worst_ps": entry[f"{name}_ps"],
                        f"{name}_worst_bound": entry[f"{name}_bound"], f"{name}_median_pct": entry["median"]})
    return list(table.values())


def summary(rows, charges):
    """Worst and median error per arc class and edge, and the worst charge error."""
    worst_charge = max(charges, key=lambda charge: abs(charge["error_pct"]))
    return {"classes": classes(rows), "points": len(rows), "failed": [row for row in rows if not row["passed"]],
            "vectors": len(charges), "worst_charge": worst_charge,
            "charge_failed": [charge for charge in charges if abs(charge["error_pct"]) > CHARGE_PCT]}


def write_summary(path, rows, charges, extra):
    data = {"summary": summary(rows, charges), "rows": rows, **extra}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, default=float) + "\n")
    return data
