"""CCS playback and charge proofs"""

import json
import zlib
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from emrix import decks
from emrix.ccs import CcsError, cumulative, current_unit_amperes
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


def _text(value):
    return str(value).strip('"')


def _numbers(value, where):
    """Floats of a Liberty list such as index_3("1, 2, 3")."""
    if value is None:
        raise PlaybackError(f"{where}: missing")
    if hasattr(value, "tolist"):
        value = value.tolist()
    items = value if isinstance(value, list) else [value]
    text = ",".join(_text(item) if not isinstance(item, list) else ",".join(map(str, item)) for item in items)
    try:
        return np.array([float(number) for number in text.split(",") if number.strip()])
    except ValueError as error:
        raise PlaybackError(f"{where}: not a list of numbers: {text[:80]!r}") from error


def _single(value, where):
    numbers = _numbers(value, where)
    if len(numbers) != 1:
        raise PlaybackError(f"{where}: expected one number")
    return float(numbers[0])


def library_milliamperes(library, path):
    """Milliamperes in one current_unit of a parsed library; the unit must be stated."""
    unit = library.get("current_unit")
    if unit is None:
        raise PlaybackError(f"{path}: no current_unit, so its vectors cannot be read")
    try:
        return current_unit_amperes(_text(unit)) / MILLIAMPERE
    except CcsError as error:
        raise PlaybackError(f"{path}: {error}") from error


def read_vectors(path):
    """Every output_current group of a Liberty file, by cell, output and timing group.

    Currents come back in mA, whatever the library's current_unit.
    """
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PlaybackError(f"{path}: does not parse: {error}") from error
    scale = library_milliamperes(library, path)
    groups = []
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            own = None
            if _text(pin.get("direction")) == "output" and pin.get("capacitance") is not None:
                own = _single(pin.get("capacitance"), f"{cell_name} {_text(pin.args[0])} capacitance")
            for timing in pin.get_groups("timing"):
                group = GroupVectors(cell_name, _text(pin.args[0]), _text(timing.get("related_pin")),
                                     _text(timing.get("timing_type") or "combinational"),
                                     _text(timing.get("when") or ""), own_capacitance=float(own or 0.0))
                where = f"{cell_name} {group.output} from {group.related_pin} when {group.when or 'always'}"
                for kind in KINDS:
                    for current in timing.get_groups(kind):
                        table = VectorTable(kind)
                        for vector in current.get_groups("vector"):
                            place = f"{where} {kind}"
                            slew = _numbers(vector.get("index_1"), f"{place} index_1")
                            load = _numbers(vector.get("index_2"), f"{place} index_2")
                            times = _numbers(vector.get("index_3"), f"{place} index_3")
                            currents = _numbers(vector.get("values"), f"{place} values")
                            reference = _single(vector.get("reference_time"), f"{place} reference_time")
                            if len(slew) != 1 or len(load) != 1:
                                raise PlaybackError(f"{place}: a vector needs one slew and one load")
                            if len(times) != len(currents) or len(times) < 2:
                                raise PlaybackError(f"{place}: {len(times)} times for {len(currents)} currents")
                            if (np.diff(times) <= 0).any():
                                raise PlaybackError(f"{place}: times do not increase")
                            table.vectors[(slew[0], load[0])] = (float(reference), times, currents * scale)
                        if not table.vectors:
                            raise PlaybackError(f"{where}: {kind} holds no vector")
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


def error_ok(ours, direct):
    """Within ERROR_PCT of the direct run or ERROR_PS, whichever is larger."""
    return bool(abs(ours - direct) <= max(ERROR_PCT / 100 * abs(direct), ERROR_PS * 1e-3))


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


def percent(ours, direct):
    return abs(ours - direct) / abs(direct) * 100 if direct else float("inf")


def summary(rows, charges):
    """Worst and median error per arc class and edge, and the worst charge error."""
    classes = {}
    for row in rows:
        key = (row["class"], row["edge"])
        entry = classes.setdefault(key, {"points": 0, "delay": [], "slew": []})
        entry["points"] += 1
        entry["delay"].append(percent(row["delay"], row["direct_delay"]))
        entry["slew"].append(percent(row["transition"], row["direct_transition"]))
    table = []
    for (kind, edge), entry in sorted(classes.items()):
        table.append({"class": kind, "edge": edge, "points": entry["points"],
                      "delay_worst_pct": max(entry["delay"]), "delay_median_pct": statistics.median(entry["delay"]),
                      "slew_worst_pct": max(entry["slew"]), "slew_median_pct": statistics.median(entry["slew"])})
    worst_charge = max(charges, key=lambda charge: abs(charge["error_pct"]))
    return {"classes": table, "points": len(rows), "failed": [row for row in rows if not row["passed"]],
            "vectors": len(charges), "worst_charge": worst_charge,
            "charge_failed": [charge for charge in charges if abs(charge["error_pct"]) > CHARGE_PCT]}


def write_summary(path, rows, charges, extra):
    data = {"summary": summary(rows, charges), "rows": rows, **extra}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, default=float) + "\n")
    return data
