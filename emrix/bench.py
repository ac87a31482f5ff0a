"""Regression bench"""

import csv
import io
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from emrix import ccs, reader

KINDS = ("delay", "slew", "output_current", "receiver_capacitance1", "receiver_capacitance2", "capacitance",
         "leakage_power", "internal_power")
TIME_KINDS = ("delay", "slew", "output_current")
POWER_KINDS = ("leakage_power", "internal_power")
TABLE_KINDS = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "slew", "fall_transition": "slew",
    "receiver_capacitance1_rise": "receiver_capacitance1", "receiver_capacitance1_fall": "receiver_capacitance1",
    "receiver_capacitance2_rise": "receiver_capacitance2", "receiver_capacitance2_fall": "receiver_capacitance2",
}
CURRENT_KINDS = reader.CURRENT_KINDS
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
LIMITS = reader.LIMITS
LIMIT_UNITS = {"max_capacitance": "capacitance", "max_transition": "time"}
SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")

# The bench compares in ns, pF, pJ and nW, whatever units a library states
NANOSECOND = 1e-9
PICOFARAD = 1e-12
PICOJOULE = 1e-12
NANOWATT = 1e-9

# Bound of an option candidate: 5% of the baseline or 2 ps
BOUND_FRACTION = 0.05
BOUND_TIME_NS = 0.002

# Take an energy (pJ) or a leakage (nW) against the baseline or this floor, whichever is larger.
# Internal energy crosses zero where the supply's energy and the load's nearly cancel, and a percent
# of a value near zero says nothing: the kit's hd tables of the six cells hold 671 negative values
# of 2,226 at tt, and 77 whose size is under the energy floor of 1 fJ. The leakage floor of 0.01 pW
# lies under their least leakage state, 0.034 pW at ff, and keeps a state of 0 from an infinite drift
POWER_FLOORS = {"internal_power": 0.001, "leakage_power": 1e-5}

# Speed order of the model corners, slow positive
SPEED = {"ff": -1, "tt": 0, "ss": 1}

# Speed order of the netlist views: extraction adds junction and wiring capacitance
VIEW_SPEED = {"plain": 0, "extracted": 1}

# Written numbers carry seven significant digits
SAME_INDEX = 1e-6
SAME_LIMIT = 1e-6


class BenchError(Exception):
    pass


def short_name(cell):
    return cell.split("__", 1)[-1]


def group_row(cell, pin, timing):
    """Name of a timing group: cell, output, related pin, type, sense and condition."""
    words = [short_name(cell), pin, "from", timing.related_pin, timing.timing_type, timing.timing_sense]
    if timing.when:
        words += ["when", timing.when]
    return " ".join(words)


def group_rows(models, labels):
    """Row names of the timing groups with the given labels in in-memory cell models."""
    rows = []
    for cell in models:
        for pin in cell.pins.values():
            for group in pin.timing:
                arc = group.arc
                if arc.label in labels:
                    words = [cell.name, pin.name, "from", arc.related_pin, arc.timing_type, arc.sense]
                    rows.append(" ".join(words + (["when", arc.when] if arc.side else [])))
    return rows


# Reading a written library

def read_library(path):
    """A written Liberty file, read by the reader.

    The library must state nom_voltage and the units the bench converts, and every
    table and limit must read here, so that a garbled library fails before it is compared.
    """
    try:
        library = reader.read(path)
        library.number("nom_voltage")
        for kind in ("time", "current", "capacitance"):
            library.si(kind)
    except reader.LibertyError as error:
        raise BenchError(str(error)) from error
    tables(library)
    limits(library)
    return library


def scales(library):
    """Nanoseconds in one time_unit and picofarads in one capacitive_load_unit of a library."""
    try:
        return library.si("time") / NANOSECOND, library.si("capacitance") / PICOFARAD
    except reader.LibertyError as error:
        raise BenchError(str(error)) from error


def own_capacitances(library):
    """C_Z in pF of each output whose load index holds its own capacitance, by short cell name and pin."""
    _, load = scales(library)
    return {(short_name(cell.name), pin.name): pin.capacitance * load for cell in library.cells.values()
            for pin in cell.pins.values() if pin.direction == "output" and pin.capacitance is not None}


def value_scale(library, kind):
    """The bench's unit of a table kind in the library's unit: ns, pF, pJ or nW."""
    if kind in TIME_KINDS:
        return scales(library)[0]
    unit, bench_unit = {"internal_power": ("energy", PICOJOULE),
                        "leakage_power": ("leakage_power", NANOWATT)}.get(kind, ("capacitance", PICOFARAD))
    try:
        return library.si(unit) / bench_unit
    except reader.LibertyError as error:
        raise BenchError(str(error)) from error


def on_deck_grid(table, library, kind, own, where):
    """A table in the bench's units whose load index is the deck's: the written index less the pin's own
    capacitance.

    own is 0 for a pin without a capacitance attribute, whose index is the deck load already.
    """
    time, load = scales(library)
    indexes = []
    for variable, index in zip(table.variables, table.indexes):
        if variable in reader.ROLES["slew"]:
            indexes.append(index * time)
        elif variable in reader.ROLES["load"]:
            indexes.append(index * load - own)
            if indexes[-1][0] <= 0:
                raise BenchError(f"{where}: the load index starts at {index[0] * load:.7g} pF, not past the pin's "
                                 f"own {own:.7g} pF")
        else:
            raise BenchError(f"{where}: axis {variable} is neither a slew nor a load")
    values = table.values * value_scale(library, kind)
    return reader.Table(table.name, table.variables, tuple(indexes), values, table.template)


def current_tables(name, vectors, library, where):
    """Delay and slew of the voltage that each output_current vector drives into its own load.

    Vectors are reduced differently in every run, so they are compared by what an STA
    tool makes of them: the 50% crossing after reference_time and the 20 to 80% time.
    Each vector drives its written load index, which holds the pin's own capacitance
    where the pin has one.
    """
    scale = library.si("current") * library.si("time") / library.si("capacitance")
    vdd = library.number("nom_voltage")
    rising = name.endswith("rise")
    points = {}
    for vector in vectors:
        point = (vector.slew, vector.load)
        if len(vector.times) < 2:
            raise BenchError(f"{where} vector at {point[0]:g}, {point[1]:g}: a vector needs two times or more")
        if point in points:
            raise BenchError(f"{where}: two vectors at {point[0]:g}, {point[1]:g}")
        try:
            points[point] = ccs.vector_times(vector.times, vector.currents * scale, vector.load, vdd, rising,
                                             vector.reference_time)
        except ccs.CcsError as error:
            raise BenchError(f"{where} vector at {point[0]:g}, {point[1]:g}: {error}") from error
    slews = np.array(sorted({slew for slew, _ in points}))
    loads = np.array(sorted({load for _, load in points}))
    if len(points) != slews.size * loads.size:
        raise BenchError(f"{where}: {len(points)} vectors do not fill a {slews.size} by {loads.size} grid")
    found = []
    for position, measure in enumerate(("delay", "slew")):
        values = np.array([[points[(slew, load)][position] for load in loads] for slew in slews])
        found.append(reader.Table(f"{name} {measure}", SLEW_LOAD, (slews, loads), values))
    return found


def power_row(cell, pin, power):
    """Name of an internal_power group: cell, pin, the related pin of an output and the condition."""
    words = [short_name(cell), pin, "internal_power"]
    if power.related_pin:
        words += ["from", power.related_pin]
    if power.when:
        words += ["when", power.when]
    return " ".join(words)


def tables(library):
    """Every compared table of a library in the bench's units, by (row, table name), each with its kind and the
    C_Z in pF taken off its load index.

    A row is a timing group, a pin, an internal_power group or a cell, whose
    leakage_power tables are named by their when. The tables of a pin with its own
    capacitance stand on the deck grid; every other table has a C_Z of 0.
    """
    found = {}
    own = own_capacitances(library)
    _, load = scales(library)

    def add(key, kind, table, offset=0.0):
        if key in found:
            raise BenchError(f"{library.path}: {key[0]} holds {key[1]} twice")
        found[key] = (kind, table, offset)

    for cell in library.cells.values():
        leakage = value_scale(library, "leakage_power") if cell.leakage or cell.cell_leakage_power is not None else 0
        for entry in cell.leakage:
            name = "leakage_power" + (f" when {entry.when}" if entry.when else "")
            add((short_name(cell.name), name), "leakage_power",
                reader.Table(name, (), (), np.array(entry.value * leakage)))
        if cell.cell_leakage_power is not None:
            add((short_name(cell.name), "cell_leakage_power"), "leakage_power",
                reader.Table("cell_leakage_power", (), (), np.array(cell.cell_leakage_power * leakage)))
        for pin in cell.pins.values():
            row = f"{short_name(cell.name)} {pin.name}"
            for name in PIN_CAPACITANCES:
                if getattr(pin, name) is not None:
                    add((row, name), "capacitance", reader.Table(name, (), (), np.array(getattr(pin, name) * load)))
            for receiver in pin.receivers:
                for name, table in receiver.tables.items():
                    if name not in TABLE_KINDS:
                        raise BenchError(f"{library.path}: {row} {name}: unknown table")
                    add((row, name), TABLE_KINDS[name], on_deck_grid(table, library, TABLE_KINDS[name], 0.0,
                                                                     f"{row} {name}"))
            offset = own.get((short_name(cell.name), pin.name), 0.0)
            for power in pin.power:
                group = power_row(cell.name, pin.name, power)
                for name, table in power.tables.items():
                    add((group, name), "internal_power",
                        on_deck_grid(table, library, "internal_power", offset, f"{group} {name}"), offset)
            for timing in pin.timing:
                group = group_row(cell.name, pin.name, timing)
                for name, table in timing.tables.items():
                    if name not in TABLE_KINDS:
                        raise BenchError(f"{library.path}: {group} {name}: unknown table")
                    add((group, name), TABLE_KINDS[name], on_deck_grid(table, library, TABLE_KINDS[name], offset,
                                                                       f"{group} {name}"), offset)
                for name, vectors in timing.currents.items():
                    for table in current_tables(name, vectors, library, f"{group} {name}"):
                        add((group, table.name), "output_current",
                            on_deck_grid(table, library, "output_current", offset, f"{group} {table.name}"), offset)
    if not found:
        raise BenchError(f"{library.path}: no table")
    return found


def limits(library):
    """Every max_capacitance and max_transition in pF and ns, with the table kinds that its record names."""
    scale = dict(zip(("time", "capacitance"), scales(library)))
    found = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for limit in LIMITS:
                value = getattr(pin, limit)
                if value is None:
                    continue
                if limit not in pin.records:
                    raise BenchError(f"{library.path}: {short_name(cell.name)} {pin.name} {limit} has no record of "
                                     "the table kind that set it")
                found[(short_name(cell.name), pin.name, limit)] = (value * scale[LIMIT_UNITS[limit]],
                                                                  pin.records[limit])
    return found


# Comparing tables

def _same(first, second, slack):
    """Equal indexes, within the written digits of each point and slack."""
    return first.shape == second.shape and np.allclose(first, second, rtol=SAME_INDEX, atol=slack)


def snapped(value, index, slack):
    """A point within the written digits of an end of an index, and slack, read as that end."""
    for end in (index[0], index[-1]):
        if abs(value - end) <= SAME_INDEX * abs(end) + slack:
            return float(end)
    return float(value)


def role(variable):
    return "slew" if variable in reader.ROLES["slew"] else "load"


def aligned(base, candidate, own=0.0):
    """Baseline values, candidate values at the baseline's points, those points, the points outside the
    candidate's table and whether the candidate was interpolated.

    Equal indexes compare point by point. Otherwise the candidate is looked up
    bilinearly at each baseline point; a point outside its table is not compared.
    own is the larger C_Z in pF taken off the two load indexes.
    """
    if base.values.ndim != candidate.values.ndim or base.variables != candidate.variables:
        raise BenchError(f"a table over {', '.join(base.variables) or 'no axis'} against one over "
                         f"{', '.join(candidate.variables) or 'no axis'}")
    none = np.zeros((0, base.values.ndim))
    if base.values.ndim == 0:
        return np.atleast_1d(base.values), np.atleast_1d(candidate.values), np.zeros((1, 0)), none, False
    grid = np.meshgrid(*base.indexes, indexing="ij")
    points = np.stack([axis.reshape(-1) for axis in grid], axis=-1)
    # Allow a deck load the rounding of C_Z on both sides, besides that of its written index
    roles = [role(variable) for variable in candidate.variables]
    slacks = [2 * SAME_INDEX * own if name == "load" else 0.0 for name in roles]
    if all(_same(first, second, slack) for first, second, slack in zip(base.indexes, candidate.indexes, slacks)):
        return base.values.reshape(-1), candidate.values.reshape(-1), points, none, False

    kept, found, outside = [], [], []
    for number, point in enumerate(points):
        at = {name: snapped(value, index, slack)
              for name, value, index, slack in zip(roles, point, candidate.indexes, slacks)}
        try:
            found.append(candidate.at(**at))
            kept.append(number)
        except reader.OutsideTable:
            outside.append(point)
        except reader.LibertyError as error:
            raise BenchError(str(error)) from error
    if not kept:
        raise BenchError("no baseline point lies inside the candidate's table")
    outside = np.array(outside).reshape(-1, base.values.ndim)
    return base.values.reshape(-1)[kept], np.array(found), points[kept], outside, True


def drift_pct(kind, base, candidate):
    """Signed change in percent of the baseline; a change from zero is infinite.

    A time is taken against the baseline or 40 ps, whichever is larger, so that a
    drift of 5% is the bound of 5% or 2 ps, and a delay near zero does not swamp the worst.
    An energy or a leakage is taken against the baseline or its floor in the same way.
    """
    base = np.asarray(base, dtype=float)
    change = np.asarray(candidate, dtype=float) - base
    scale = np.abs(base)
    if kind in TIME_KINDS:
        scale = np.maximum(scale, BOUND_TIME_NS / BOUND_FRACTION)
    elif kind in POWER_FLOORS:
        scale = np.maximum(scale, POWER_FLOORS[kind])
    with np.errstate(divide="ignore", invalid="ignore"):
        pct = np.where(scale != 0, 100.0 * change / scale, np.where(change == 0, 0.0, np.inf * np.sign(change)))
    return pct


def beyond_bound(kind, base, candidate):
    """Points past 5% of the baseline, for a time also past 2 ps, and for an energy or a leakage past 5% of
    its floor."""
    change = np.abs(np.asarray(candidate, dtype=float) - np.asarray(base, dtype=float))
    allowed = BOUND_FRACTION * np.abs(np.asarray(base, dtype=float))
    if kind in TIME_KINDS:
        allowed = np.maximum(allowed, BOUND_TIME_NS)
    elif kind in POWER_FLOORS:
        allowed = np.maximum(allowed, BOUND_FRACTION * POWER_FLOORS[kind])
    return change > allowed


@dataclass
class Drift:
    """Drift of one kind in one row, or over the whole library."""

    row: str
    kind: str
    pct: list = field(default_factory=list)
    beyond: int = 0
    outside: int = 0

    @property
    def worst(self):
        return max(self.pct, key=abs) if self.pct else float("nan")

    @property
    def median(self):
        return statistics.median(self.pct) if self.pct else float("nan")


@dataclass
class Comparison:
    """What the bench found.

    outside holds each baseline point that lies outside the candidate's table, as
    (row, table, kind, slew, load); own holds each pin whose load index holds its own
    capacitance, as (row, baseline C_Z, candidate C_Z) in pF.
    """

    mode: str
    expected_sign: int
    rows: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    limits: list = field(default_factory=list)
    wrong_sign: list = field(default_factory=list)
    interpolated: int = 0
    left_out: list = field(default_factory=list)
    outside: list = field(default_factory=list)
    own: list = field(default_factory=list)

    @property
    def beyond_rows(self):
        return [drift for drift in self.rows.values() if drift.beyond]

    @property
    def failed(self):
        """An option candidate fails on a point past the bound or one it could not compare.

        A move of the corner or the view fails on a timing group that moves the wrong
        way, and a move of the model set is not judged.
        """
        if self.mode == "option":
            return bool(self.beyond_rows or self.outside)
        if self.mode == "models":
            return False
        return bool(self.wrong_sign)


def library_of(models):
    """The model library of a model set, without the section that its corner selects."""
    return models.rsplit(" ", 1)[0] if models else models


def expected_sign(base_corner, candidate_corner, base_view="plain", candidate_view="plain", models=(None, None)):
    """+1 when the candidate is slower, -1 when faster, 0 for the same corner and view.

    A candidate that moves both the corner and the view is refused, since the two
    moves can pull the delays opposite ways and no direction can be judged. So is
    a candidate that loads another model set beside a move of the corner or the view,
    since the drift would mix the two changes.
    """
    for corner in (base_corner, candidate_corner):
        if corner not in SPEED:
            raise BenchError(f"corner {corner} has no known speed; known are {', '.join(SPEED)}")
    for view in (base_view, candidate_view):
        if view not in VIEW_SPEED:
            raise BenchError(f"view {view} has no known speed; known are {', '.join(VIEW_SPEED)}")
    corner = int(np.sign(SPEED[candidate_corner] - SPEED[base_corner]))
    view = int(np.sign(VIEW_SPEED[candidate_view] - VIEW_SPEED[base_view]))
    if corner and view:
        raise BenchError("the candidate moves both the corner and the netlist view; bench one change at a time")
    if library_of(models[0]) != library_of(models[1]) and (corner or view):
        moved = "corner" if corner else "netlist view"
        raise BenchError(f"the candidate loads the model set {models[1]} in place of {models[0]} and moves the "
                         f"{moved} as well; bench one change at a time")
    return corner or view


def move_of(base_corner, candidate_corner, base_view="plain", candidate_view="plain", models=(None, None)):
    """The kind of candidate: an option at the baseline's corner, view and model set, or a move of one of them."""
    if library_of(models[0]) != library_of(models[1]):
        return "models"
    if base_view != candidate_view:
        return "view"
    return "option" if base_corner == candidate_corner else "corner"


def index_of(point, position):
    """Slew and load of a compared point, None where its table has no such axis."""
    values = [float(value) for value in point] + [None] * (2 - len(point))
    return values[position]


def compare(base, candidate, base_corner="tt", candidate_corner="tt", left_out=(frozenset(), frozenset()),
            views=("plain", "plain"), models=(None, None)):
    """Drift of every table and every moved limit, baseline against candidate, two libraries of the reader.

    left_out holds, for each side, the timing groups that its configuration writes
    without output_current vectors; their vectors on the other side are not compared.
    models names the model set of each side, as model_set gives it.
    """
    sign = expected_sign(base_corner, candidate_corner, *views, models=models)
    result = Comparison(move_of(base_corner, candidate_corner, *views, models=models), sign)
    base_tables, candidate_tables = tables(base), tables(candidate)

    # power on one side only is named before its tables
    powered = [any(kind in POWER_KINDS for kind, *_ in found.values()) for found in (base_tables, candidate_tables)]
    if powered[0] != powered[1]:
        bare = ("baseline", "candidate")[powered.index(False)]
        raise BenchError(f"the {bare} library {(base, candidate)[powered.index(False)].path} carries no "
                         "leakage_power or internal_power group, while the other library does")
    only = []
    for key in sorted(set(base_tables) ^ set(candidate_tables)):
        row, name = key
        lacking = 1 if key in base_tables else 0
        if name.startswith("output_current") and row in left_out[lacking]:
            result.left_out.append((row, name, ("baseline", "candidate")[lacking]))
        else:
            only.append(key)
    if only:
        sides = ["baseline" if key in base_tables else "candidate" for key in only]
        named = "; ".join(f"{row} {name} ({side} only)" for (row, name), side in zip(only[:6], sides))
        raise BenchError(f"{len(only)} tables are on one side only: {named}")

    # each pin whose index holds its own capacitance, on both sides
    base_own, candidate_own = own_capacitances(base), own_capacitances(candidate)
    if set(base_own) != set(candidate_own):
        named = ", ".join(" ".join(key) for key in sorted(set(base_own) ^ set(candidate_own)))
        raise BenchError(f"pins with their own capacitance on one side only: {named}")
    result.own = [(" ".join(key), base_own[key], candidate_own[key]) for key in sorted(base_own)]

    for kind in KINDS:
        result.kinds[kind] = Drift("library", kind)
    for key in sorted(set(base_tables) & set(candidate_tables)):
        row, name = key
        kind, base_table, base_offset = base_tables[key]
        candidate_kind, candidate_table, candidate_offset = candidate_tables[key]
        if kind != candidate_kind:
            raise BenchError(f"{row} {name}: kind {kind} against {candidate_kind}")
        try:
            base_values, candidate_values, where, outside, interpolated = aligned(
                base_table, candidate_table, max(base_offset, candidate_offset))
        except BenchError as error:
            raise BenchError(f"{row} {name}: {error}") from error
        result.interpolated += int(interpolated)
        result.outside += [(row, name, kind, index_of(point, 0), index_of(point, 1)) for point in outside]
        pct = drift_pct(kind, base_values, candidate_values)
        beyond = beyond_bound(kind, base_values, candidate_values)
        for drift in (result.rows.setdefault((row, kind), Drift(row, kind)), result.kinds[kind]):
            drift.pct.extend(float(value) for value in pct)
            drift.beyond += int(beyond.sum())
            drift.outside += len(outside)
        for number, (old, new) in enumerate(zip(base_values, candidate_values)):
            result.points.append((row, name, kind, index_of(where[number], 0), index_of(where[number], 1),
                                  float(old), float(new), float(pct[number]), bool(beyond[number])))

    # every limit, moved or not, must be on both sides
    base_limits, candidate_limits = limits(base), limits(candidate)
    only = sorted(set(base_limits) ^ set(candidate_limits))
    if only:
        raise BenchError(f"limits on one side only: {', '.join(' '.join(key) for key in only[:6])}")
    for key in sorted(base_limits):
        old, old_kinds = base_limits[key]
        new, new_kinds = candidate_limits[key]
        if abs(new - old) > SAME_LIMIT * max(abs(old), abs(new)):
            result.limits.append((*key, old, old_kinds, new, new_kinds))

    # a corner move must change each delay in the expected direction
    if sign:
        for (row, kind), drift in sorted(result.rows.items()):
            if kind == "delay" and np.sign(drift.median) != sign:
                result.wrong_sign.append(drift)
    return result


def percent(value):
    if value != value:
        return "n/a"
    if abs(value) == float("inf"):
        return "+inf" if value > 0 else "-inf"
    return f"{value:+.2f}"


def direction(value, kind):
    if value != value or value == 0:
        return "none"
    if kind in ("delay", "slew", "output_current"):
        return "slower" if value > 0 else "faster"
    return "larger" if value > 0 else "smaller"


def index_text(value):
    return "" if value is None else f"{value:.7g}"


def rows_csv(comparison):
    """Worst and median drift of each row and kind."""
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "kind", "points", "worst_pct", "median_pct", "beyond_bound", "outside"])
    for (row, kind), drift in sorted(comparison.rows.items()):
        writer.writerow([row, kind, len(drift.pct), f"{drift.worst:.4g}", f"{drift.median:.4g}", drift.beyond,
                         drift.outside])
    return out.getvalue()


def points_csv(comparison):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["row", "table", "kind", "slew", "load", "baseline", "candidate", "pct", "beyond_bound"])
    for row, name, kind, slew, load, old, new, pct, beyond in comparison.points:
        writer.writerow([row, name, kind, index_text(slew), index_text(load), f"{old:.7g}", f"{new:.7g}",
                         f"{pct:.4g}", int(beyond)])
    return out.getvalue()


def verdict(comparison):
    """One line that says whether the candidate passed."""
    outside = len(comparison.outside)
    if comparison.mode == "option":
        if not comparison.failed:
            return f"every table within {BOUND_FRACTION:.0%} of the baseline, or {BOUND_TIME_NS * 1e3:g} ps for a time"
        words = []
        if comparison.beyond_rows:
            kinds = sorted({drift.kind for drift in comparison.beyond_rows}, key=KINDS.index)
            words.append(f"{sum(drift.beyond for drift in comparison.beyond_rows)} points of {', '.join(kinds)} in "
                         f"{len({drift.row for drift in comparison.beyond_rows})} rows beyond the option bound of "
                         f"{BOUND_FRACTION:.0%}, or {BOUND_TIME_NS * 1e3:g} ps for a time")
        if outside:
            words.append(f"{outside} baseline points outside the candidate's tables, where the bound cannot be "
                         "judged")
        return " and ".join(words)
    if comparison.mode == "models":
        return "the candidate loads another model set, so its drift is reported with its sign and not judged"
    expected = "slower" if comparison.expected_sign > 0 else "faster"
    if not comparison.failed:
        return f"every timing group's median delay moved {expected}, as the {comparison.mode} should"
    return (f"{len(comparison.wrong_sign)} timing groups moved against the {comparison.mode}, which should be "
            f"{expected}")


def outside_lines(comparison):
    """The report's section on baseline points outside the candidate's tables."""
    lines = ["", "## Points outside the candidate's tables", ""]
    if not comparison.outside:
        return lines + ["Every baseline point lies inside the candidate's tables."]
    lines += [f"{len(comparison.outside)} baseline points lie outside the candidate's tables, so they were not "
              "compared. The lookup never extrapolates. Each point is given as its slew (ns) and deck load (pF).",
              "", "| Row | Table | Points |", "|---|---|---|"]
    named = {}
    for row, name, _, slew, load in comparison.outside:
        named.setdefault((row, name), []).append(f"{index_text(slew)}, {index_text(load)}" if load is not None
                                                 else index_text(slew))
    for (row, name), points in named.items():
        lines.append(f"| {row} | {name} | " + "; ".join(points) + " |")
    return lines


def own_lines(comparison):
    """The report's paragraph on tables compared on the deck grid, with each pin's C_Z."""
    if not comparison.own:
        return []
    lines = ["The load index of each pin below is the deck load plus the pin's own capacitance C_Z of its run, "
             "and C_Z differs between runs. Its tables are therefore compared on the deck grid, the index less "
             "that run's C_Z on each side, and C_Z's own move is the pin's capacitance drift.", "",
             "| Pin | Baseline C_Z (fF) | Candidate C_Z (fF) | Drift % |", "|---|---|---|---|"]
    for row, old, new in comparison.own:
        lines.append(f"| {row} | {old * 1e3:.4f} | {new * 1e3:.4f} | "
                     f"{percent(drift_pct('capacitance', [old], [new])[0])} |")
    return lines + [""]


def side_row(side, path, config, summary):
    """One row of the runs table."""
    from emrix.characterize import model_set, options_of, templates_of
    options = options_of(config)
    folder = templates_of(config)
    try:
        folder = folder.relative_to(Path.cwd())
    except ValueError:
        pass
    words = str(options) or "none"
    if options.max_step_scale != 1.0:
        words += f", time step times {options.max_step_scale:g}"
    library, section = model_set(config).rsplit(" ", 1)
    return (f"| {side} | `{path}` | {summary['corner']} | {config.get('view', 'plain')} | `{library}` {section} | "
            f"{words} | `{folder}` | {summary['decks']} | "
            f"{summary['simulated_decks']} | {summary['cached_decks']} | {summary['core_seconds']:.0f} |")


def report_text(name, command, sides, comparison, versions):
    """The bench report in Markdown; versions are the ngspice version and commit at the run's start."""
    ngspice, commit = versions
    lines = [f"# Regression bench {name}", ""]
    lines.append(f"This report was written by `{command}` at commit {commit} with {ngspice}. "
                 "That run built both libraries, and it read a deck's results from the cache only where the "
                 "deck's text, every file it includes and the options were the same.")
    lines.append("")
    if comparison.mode == "option":
        lines.append(f"The candidate keeps the baseline's corner, so every table must stay within "
                     f"{BOUND_FRACTION:.0%} or {BOUND_TIME_NS * 1e3:g} ps of the baseline at every point. "
                     "Capacitances, energies and leakage have no time allowance.")
    elif comparison.mode == "corner":
        lines.append("The candidate moves the corner, so the drift is reported with its sign and not judged "
                     "against the option bound. The median delay of every timing group must move the way the "
                     "corner does.")
    elif comparison.mode == "view":
        lines.append("The candidate moves the netlist view, so the drift is what the layout moves, reported with its "
                     "sign and not judged against the option bound. Extraction adds junction and wiring capacitance, "
                     "so the median delay of every timing group must move slower from the plain view to the "
                     "extracted one.")
    else:
        lines.append("The candidate loads another model set at the baseline's corner and netlist view, so the drift "
                     "is what the device models move. It is reported with its sign and not judged. The option bound "
                     "does not apply to another set of models, and no direction is known beforehand, since either "
                     "set may be the slower.")
    lines += ["", "| Side | Configuration | Corner | View | Models | Options | Templates | Decks | Simulated | "
                  "Cached | Core-seconds |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    lines += [side_row(*side) for side in sides]
    lines += ["", f"Result: {verdict(comparison)}.", ""]
    lines += own_lines(comparison)
    if comparison.interpolated:
        where = (f"{len(comparison.outside)} baseline points lie outside the candidate's tables and were not "
                 "compared; they are named below." if comparison.outside else
                 "Every baseline point lies inside the candidate's tables.")
        lines += [f"{comparison.interpolated} tables have other indexes in the candidate, so the candidate was "
                  f"looked up bilinearly at the baseline's points. {where}", ""]
    lines += ["A drift is the candidate's change in percent of the baseline. A time is taken against the "
              "baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current "
              "is compared by the voltage each vector drives into its own load: the 50% crossing after "
              "reference_time and the 20 to 80% time. Internal energy crosses zero inside a table, so an "
              f"energy is taken against the baseline or {POWER_FLOORS['internal_power'] * 1e3:g} fJ and a leakage "
              f"against the baseline or {POWER_FLOORS['leakage_power'] * 1e3:g} pW, whichever is larger.", ""]
    if comparison.left_out:
        groups = sorted({(row, side) for row, _, side in comparison.left_out})
        lines += [f"The {groups[0][1]} configuration writes {len(groups)} timing groups without output_current "
                  "vectors (ccs_left_out), so their vectors on the other side are not compared: "
                  + "; ".join(row for row, _ in groups) + ".", ""]

    # drift per table kind
    lines += ["## Drift per table kind", "",
              "| Table kind | Points | Worst % | Median % | " +
              ("Beyond the bound |" if comparison.mode == "option" else "Direction |"),
              "|---|---|---|---|---|"]
    for kind in KINDS:
        drift = comparison.kinds[kind]
        last = str(drift.beyond) if comparison.mode == "option" else direction(drift.median, kind)
        lines.append(f"| {kind} | {len(drift.pct)} | {percent(drift.worst)} | {percent(drift.median)} | {last} |")

    # limits
    lines += ["", "## Limits that moved", ""]
    if comparison.limits:
        lines += ["| Cell | Pin | Limit | Baseline | Set by | Candidate | Set by |", "|---|---|---|---|---|---|---|"]
        for cell, pin, limit, old, old_kinds, new, new_kinds in comparison.limits:
            lines.append(f"| {cell} | {pin} | {limit} | {old:.7g} | {old_kinds} | {new:.7g} | {new_kinds} |")
    else:
        lines.append("No max_capacitance or max_transition moved.")
    lines += outside_lines(comparison)

    # failures named
    if comparison.beyond_rows if comparison.mode == "option" else comparison.wrong_sign:
        lines += ["", "## Findings", ""]
        if comparison.mode == "option":
            lines += ["Each point beyond the bound, with its slew (ns) and load (pF) index. Delay, slew and "
                      "output_current values are in ns, capacitances in pF, internal energies in pJ and leakage "
                      "in nW.", "",
                      "| Row | Table | Slew | Load | Baseline | Candidate | Drift % |", "|---|---|---|---|---|---|---|"]
            for row, name, _, slew, load, old, new, pct, beyond in comparison.points:
                if beyond:
                    lines.append(f"| {row} | {name} | {index_text(slew)} | {index_text(load)} | {old:.7g} | "
                                 f"{new:.7g} | {percent(pct)} |")
        else:
            lines += ["| Timing group | Median delay % |", "|---|---|"]
            for drift in comparison.wrong_sign:
                lines.append(f"| {drift.row} | {percent(drift.median)} |")

    # every row
    lines += ["", "## Drift per timing group and pin", "",
              "Each cell gives the worst and the median drift in percent. A row of a cell alone holds its "
              "leakage_power states and cell_leakage_power, and a row with internal_power holds that group's "
              "rise_power and fall_power.", "",
              "| Row | " + " | ".join(KINDS) + " |", "|---|" + "---|" * len(KINDS)]
    for row in sorted({row for row, _ in comparison.rows}):
        cells = []
        for kind in KINDS:
            drift = comparison.rows.get((row, kind))
            cells.append(f"{percent(drift.worst)} / {percent(drift.median)}" if drift else "")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run(baseline, candidate, build="build", jobs=None, out=None, name=None, command="emrix bench"):
    """Characterise both configurations, compare the written libraries and write the report.

    Returns the comparison; the report goes to out (default build/bench) and the
    table of every point to build/bench.
    """
    from emrix.characterize import characterize, load_config, model_set, run_name, tool_versions, write_new
    versions = tool_versions()
    configs = [load_config(baseline), load_config(candidate)]
    if run_name(configs[0]) == run_name(configs[1]):
        raise BenchError(f"{baseline} and {candidate} both write the library {run_name(configs[0])}")
    views = tuple(config.get("view", "plain") for config in configs)
    model_sets = tuple(model_set(config) for config in configs)
    expected_sign(configs[0]["corner"], configs[1]["corner"], *views, models=model_sets)
    name = name or run_name(configs[1])

    sides, libraries, left_out = [], [], []
    for side, path, config in zip(("baseline", "candidate"), (baseline, candidate), configs):
        print(f"bench: {side} {path}", flush=True)
        try:
            library, models, summary = characterize(config, build=build, jobs=jobs, command=f"{command} ({side})")
        except ccs.CcsError as error:
            raise BenchError(f"{side} {path}: {error}") from error
        left_out.append(frozenset(group_rows(models, config.get("ccs_left_out", []))))
        print(f"bench: {side}: {summary['decks']} decks, {summary['simulated_decks']} simulated, "
              f"{summary['cached_decks']} read from the cache", flush=True)
        sides.append((side, path, config, summary))
        libraries.append(read_library(library))

    comparison = compare(*libraries, configs[0]["corner"], configs[1]["corner"], tuple(left_out), views,
                         model_sets)
    folder = Path(out or Path(build) / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    points = Path(build) / "bench"
    points.mkdir(parents=True, exist_ok=True)
    write_new(folder / f"bench_{name}.md", report_text(name, command, sides, comparison, versions))
    write_new(folder / f"bench_{name}.csv", rows_csv(comparison))
    write_new(points / f"bench_{name}_points.csv", points_csv(comparison))

    for kind in KINDS:
        drift = comparison.kinds[kind]
        print(f"  {kind}: {len(drift.pct)} points, worst {percent(drift.worst)}%, median {percent(drift.median)}%"
              + (f", {drift.beyond} beyond the bound" if comparison.mode == "option" and drift.beyond else ""))
    for cell, pin, limit, old, old_kinds, new, new_kinds in comparison.limits:
        print(f"  moved: {cell} {pin} {limit} {old:.7g} ({old_kinds}) to {new:.7g} ({new_kinds})")
    for drift in comparison.beyond_rows if comparison.mode == "option" else comparison.wrong_sign:
        print(f"  finding: {drift.row} {drift.kind}: worst {percent(drift.worst)}%, median {percent(drift.median)}%")
    for row, old, new in comparison.own:
        print(f"  deck grid: {row} C_Z {old * 1e3:.4f} fF to {new * 1e3:.4f} fF")
    if comparison.outside:
        tables_outside = len({(row, name) for row, name, *_ in comparison.outside})
        print(f"  outside: {len(comparison.outside)} baseline points in {tables_outside} tables lie outside the "
              "candidate's tables and were not compared")
    seconds = sum(side[3]["core_seconds"] for side in sides)
    outcome = "FAIL" if comparison.failed else "NOT JUDGED" if comparison.mode == "models" else "PASS"
    print(f"bench: {outcome}: {verdict(comparison)}; {seconds:.0f} core-seconds of ngspice; wrote "
          f"{folder}/bench_{name}.md", flush=True)
    return comparison


@dataclass
class ProofCase:
    """One case of the cache proof: what changed, the counts and what they had to be."""

    name: str
    change: str
    decks: int
    hits: int
    misses: int
    must: str

    @property
    def passed(self):
        if self.must == "any":
            return True
        return self.hits == self.decks if self.must == "hit" else self.misses == self.decks

    @property
    def outcome(self):
        if self.must == "any":
            return "counted"
        return "passed" if self.passed else "FAILED"

    @property
    def required(self):
        return {"hit": "every deck hits", "miss": "every deck misses", "any": "not judged"}[self.must]


@dataclass
class CacheProof:
    cases: list = field(default_factory=list)
    copied: int = 0
    core_seconds: float = 0.0

    @property
    def failed(self):
        return len(self.cases) != 4 or not all(case.passed for case in self.cases)

    @property
    def verdict(self):
        return "FAIL" if self.failed else "PASS"


def section_files(kit, section):
    """Every file that one section of the kit's model library reads."""
    from emrix.runs import included_files
    return [path for path, _ in included_files([f'.lib "{kit.model_library}" {section}'], ".")]


def library_files(kit):
    """Every file that any section of the kit's model library reads.

    ngspice looks for the includes of every section while it reads the library,
    not only those of the section it loads.
    """
    from emrix.runs import SECTION
    sections = []
    for line in kit.model_library.read_text(errors="replace").splitlines():
        match = SECTION.match(line)
        if match and match.group(1) not in sections:
            sections.append(match.group(1))
    files = {kit.model_library}
    for section in sections:
        files.update(section_files(kit, section))
    return files


def change_one_byte(path):
    """Change the case of the first letter on the file's first comment line, keeping its size.

    A comment byte changes the file's content and not the simulation, so a
    miss can come only from the key.
    """
    data = bytearray(path.read_bytes())
    start = 0
    for line in bytes(data).split(b"\n"):
        if line.startswith(b"*"):
            for offset, byte in enumerate(line):
                if chr(byte).isalpha():
                    position = start + offset
                    old = data[position]
                    data[position] = ord(chr(old).swapcase())
                    path.write_bytes(bytes(data))
                    return position, chr(old), chr(data[position])
        start += len(line) + 1
    raise BenchError(f"{path}: no comment line with a letter to change")


def restore_byte(path, position, old):
    data = bytearray(path.read_bytes())
    data[position] = ord(old)
    path.write_bytes(bytes(data))


def copy_kit(kit, files, copy_root):
    """Copy the named kit files under a new root, each at its place relative to the kit's root."""
    import shutil
    root = kit.root.resolve()
    for path in files:
        try:
            relative = Path(path).resolve().relative_to(root)
        except ValueError:
            raise BenchError(f"{path} lies outside the kit root {root}, so a copy of the root would not hold it")
        target = Path(copy_root) / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)


def proof_text(command, config_path, proof, chosen, corners, versions):
    ngspice, commit = versions
    lines = ["# Cache proof on a copy of the kit", ""]
    own, other = corners
    lines.append(f"This report was written by `{command}` at commit {commit} with {ngspice}, on the decks of "
                 f"`{config_path}`. The run copied {proof.copied} files of the kit into a temporary folder: every "
                 "file that a section of the model library reads, since ngspice looks for all of them, with the "
                 f"cell netlist, the LEF, the kit's ngspice initialisation file and the shipped {own} header, each at its place "
                 "under the copied root, because the corner "
                 "files include libs.ref/sky130_fd_pr by relative paths. The run then characterised from the copy "
                 "with a cache of its own, emptied first, and counted hits and misses by asking the cache for "
                 "each deck's key before the deck ran.")
    lines += ["", f"The file that only the {own} section reads and that was changed is `{chosen[own]}`, and the "
                  f"file that only the {other} section reads is `{chosen[other]}`. Each change swaps the case of "
                  "one letter in a comment, so the size stays and the simulation does not change.", ""]
    lines += ["| Case | Change | Decks | Hits | Misses | Required | Result |", "|---|---|---|---|---|---|---|"]
    for case in proof.cases:
        lines.append(f"| {case.name} | {case.change} | {case.decks} | {case.hits} | {case.misses} | "
                     f"{case.required} | {case.outcome} |")
    lines += ["", "The first run from the copy misses because the copy's paths are in the deck text, so it is "
                  "counted and not judged.", "",
              f"Result: {proof.verdict}, with {proof.core_seconds:.0f} core-seconds of ngspice in the four runs.", ""]
    return "\n".join(lines)


def cache_proof(config_path, build="build", jobs=None, out=None, command="emrix cache-proof", other="ss"):
    """Prove the cache key on a copy of the kit: no change hits, a tt byte misses, an ss byte hits."""
    import shutil
    import tempfile
    from emrix.characterize import characterize, config_kit, load_config, run_name, tool_versions, write_new

    versions = tool_versions()
    config = load_config(config_path)
    kit = config_kit(config, build)
    if other not in config["kit"]["corners"] or other == config["corner"]:
        raise BenchError(f"the proof needs a second corner besides {config['corner']}; {other} is not one")
    other_section = config["kit"]["corners"][other]["section"]
    own = section_files(kit, kit.section)
    others = section_files(kit, other_section)
    own_only = [path for path in own if path not in others]
    other_only = [path for path in others if path not in own]
    if not own_only or not other_only:
        raise BenchError(f"sections {kit.section} and {other_section} share every file, so nothing can be proven")

    # prefer files that the corner files reach by relative paths into libs.ref
    def pick(paths):
        deep = [path for path in paths if "libs.ref" in path.parts]
        return (deep or paths)[0]

    proof_folder = Path(build) / "cache_proof"
    if proof_folder.exists():
        shutil.rmtree(proof_folder)
    proof = CacheProof()
    with tempfile.TemporaryDirectory(prefix="emrix-kit-copy-") as copy_root:
        files = {kit.netlist, kit.lef, kit.shipped_liberty} | library_files(kit)
        if kit.ngspice_init is not None:
            files.add(kit.ngspice_init)
        files = sorted(files)
        copy_kit(kit, files, copy_root)
        proof.copied = len(files)
        root = kit.root.resolve()
        chosen = {corner: pick(paths).resolve().relative_to(root)
                  for corner, paths in ((config["corner"], own_only), (other, other_only))}
        print(f"cache proof: {proof.copied} kit files copied to {copy_root}; {chosen[config['corner']]} is read "
              f"by {kit.section} only, {chosen[other]} by {other_section} only", flush=True)
        copied = {**config, "kit": {**config["kit"], "root": copy_root},
                  "name": f"{run_name(config)}_kit_copy"}

        def case(name, change, must):
            _, _, summary = characterize(copied, build=proof_folder, jobs=jobs, command=f"{command} ({name})")
            result = ProofCase(name, change, summary["decks"], summary["cached_decks"], summary["simulated_decks"],
                               must)
            proof.core_seconds += summary["core_seconds"]
            print(f"cache proof: {name}: {result.decks} decks, {result.hits} hits, {result.misses} misses; "
                  f"{result.required}: {result.outcome}", flush=True)
            proof.cases.append(result)

        case("first run from the copy", "none", "any")
        case("second run from the copy", "none", "hit")
        path = Path(copy_root) / chosen[config["corner"]]
        position, old, new = change_one_byte(path)
        case(f"one byte of a {config['corner']} file", f"`{old}` to `{new}` at byte {position}", "miss")
        restore_byte(path, position, old)
        path = Path(copy_root) / chosen[other]
        position, old, new = change_one_byte(path)
        case(f"one byte of an {other} file", f"`{old}` to `{new}` at byte {position}", "hit")

    folder = Path(out or Path(build) / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    write_new(folder / "cache_proof.md", proof_text(command, config_path, proof, chosen, (config["corner"], other),
                                                         versions))
    print(f"cache proof: {proof.verdict}; {proof.core_seconds:.0f} core-seconds of ngspice; wrote "
          f"{folder}/cache_proof.md", flush=True)
    return proof
