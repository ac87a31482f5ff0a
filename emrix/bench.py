"""Regression bench"""

import csv
import io
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy.interpolate import RegularGridInterpolator

from emrix import ccs

KINDS = ("delay", "slew", "output_current", "receiver_capacitance1", "receiver_capacitance2", "capacitance")
TIME_KINDS = ("delay", "slew", "output_current")
TABLE_KINDS = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "slew", "fall_transition": "slew",
    "receiver_capacitance1_rise": "receiver_capacitance1", "receiver_capacitance1_fall": "receiver_capacitance1",
    "receiver_capacitance2_rise": "receiver_capacitance2", "receiver_capacitance2_fall": "receiver_capacitance2",
}
CURRENT_KINDS = ("output_current_rise", "output_current_fall")
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
LIMITS = ("max_capacitance", "max_transition")

# Bound of an option candidate: 5% of the baseline or 2 ps
BOUND_FRACTION = 0.05
BOUND_TIME_NS = 0.002

# Speed order of the model corners, slow positive
SPEED = {"ff": -1, "tt": 0, "ss": 1}

# Written numbers carry seven significant digits
SAME_INDEX = 1e-6
SAME_LIMIT = 1e-6

# A baseline point this far past the candidate's last interval, as a share of it, is still compared
EXTRAPOLATION = 0.02

LIMIT_RECORD = re.compile(r"/\*\s*set by\s+(.*?)\s*\*/")
LIMIT_LINE = re.compile(r"^\s*(max_capacitance|max_transition)\s*:")
CELL_LINE = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)')
PIN_LINE = re.compile(r'^\s*pin\s*\(\s*"?([^"\s)]+)"?\s*\)')

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
         "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9,
         "f": 1.0, "pf": 1e-12, "ff": 1e-15}


class BenchError(Exception):
    pass


@dataclass
class Table:
    """Values over input_net_transition (index_1) and total_output_net_capacitance (index_2)."""

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Library:
    """The tables and limits of one written library, in library units.

    tables maps (row, table name) to (kind, Table); a row is a timing group or a pin.
    limits maps (cell, pin, limit) to (value, table kinds that set it).
    """

    path: str
    vdd: float
    tables: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)


def _text(value):
    return str(value).strip().strip('"')


def _numbers(value, where):
    items = value if isinstance(value, list) else [value]
    try:
        return [[float(number) for number in _text(item).split(",") if number.strip()] for item in items]
    except ValueError:
        raise BenchError(f"{where}: not a list of numbers: {str(value)[:60]!r}") from None


def _vector(group, name, where):
    value = group.get(name)
    if value is None:
        raise BenchError(f"{where}: no {name}")
    rows = _numbers(value, f"{where} {name}")
    return np.array([number for row in rows for number in row])


def _table(group, where):
    """A table group as a Table; a scalar has no index."""
    values = group.get("values")
    if values is None:
        raise BenchError(f"{where}: no values")
    rows = np.array(_numbers(values, f"{where} values"), dtype=float)
    if group.get("index_1") is None:
        if rows.size != 1:
            raise BenchError(f"{where}: a table without index holds {rows.size} values")
        return Table(np.array([]), np.array([]), rows.reshape(()))
    index_1 = _vector(group, "index_1", where)
    if group.get("index_2") is None:
        values = rows.reshape(-1)
        if values.shape != index_1.shape:
            raise BenchError(f"{where}: {values.size} values for an index of {index_1.size}")
        return Table(index_1, np.array([]), values)
    index_2 = _vector(group, "index_2", where)
    if rows.shape != (index_1.size, index_2.size):
        raise BenchError(f"{where}: values {rows.shape} do not fit the index {index_1.size} by {index_2.size}")
    return Table(index_1, index_2, rows)


def _unit(text, where):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", _text(text))
    if not match or match.group(2).lower() not in UNITS:
        raise BenchError(f"{where}: unit {text!r} not understood")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def _current_tables(group, vdd, units, where):
    """Delay and slew of the voltage that each output_current vector drives into its own load.

    Vectors are reduced differently in every run, so they are compared by what an STA
    tool makes of them: the 50% crossing after reference_time and the 20 to 80% time.
    """
    time_unit, current_unit, capacitance_unit = units
    rising = group.group_name.endswith("rise")
    points = {}
    for vector in group.get_groups("vector"):
        place = f"{where} vector"
        slew = _vector(vector, "index_1", place)
        load = _vector(vector, "index_2", place)
        times = _vector(vector, "index_3", place)
        currents = _vector(vector, "values", place)
        reference = vector.get("reference_time")
        if slew.size != 1 or load.size != 1 or times.size != currents.size or times.size < 2 or reference is None:
            raise BenchError(f"{place}: garbled vector")

        scale = current_unit * time_unit / capacitance_unit
        try:
            points[(slew[0], load[0])] = ccs.vector_times(times, currents * scale, load[0], vdd, rising,
                                                          float(_text(reference)))
        except ccs.CcsError as error:
            raise BenchError(f"{place} at {slew[0]:g}, {load[0]:g}: {error}") from error
    if not points:
        raise BenchError(f"{where}: no vector")
    slews = np.array(sorted({slew for slew, _ in points}))
    loads = np.array(sorted({load for _, load in points}))
    if len(points) != slews.size * loads.size:
        raise BenchError(f"{where}: {len(points)} vectors do not fill a {slews.size} by {loads.size} grid")
    delay = np.array([[points[(slew, load)][0] for load in loads] for slew in slews])
    slew_times = np.array([[points[(slew, load)][1] for load in loads] for slew in slews])
    return Table(slews, loads, delay), Table(slews, loads, slew_times)


def _limit_records(text):
    """Table kinds that set each limit, from the record the writer puts above it."""
    records, cell, pin, kinds = {}, None, None, None
    for line in text.splitlines():
        if match := CELL_LINE.match(line):
            cell, pin = match.group(1), None
        elif match := PIN_LINE.match(line):
            pin = match.group(1)
        elif match := LIMIT_RECORD.search(line):
            kinds = match.group(1)
        elif match := LIMIT_LINE.match(line):
            if kinds is None:
                raise BenchError(f"{cell} {pin}: {match.group(1)} has no record of the table kind that set it")
            records[(cell, pin, match.group(1))] = kinds
            kinds = None
    return records


def short_name(cell):
    return cell.split("__", 1)[-1]


def group_row(cell, pin, timing):
    """Name of a timing group: cell, output, related pin, type, sense and condition."""
    words = [short_name(cell), pin, "from", _text(timing.get("related_pin")), _text(timing.get("timing_type")),
             _text(timing.get("timing_sense"))]
    when = timing.get("when")
    if when is not None:
        words += ["when", _text(when)]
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


def read_library(path):
    """Read the tables and limits of a written Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: library not found")
    text = path.read_text(errors="replace")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise BenchError(f"{path}: does not parse: {error}") from error
    try:
        vdd = float(_text(library.get("nom_voltage")))
        units = (_unit(library.get("time_unit"), path), _unit(library.get("current_unit"), path))
        load_unit = library.get("capacitive_load_unit")
        capacitance = _unit(f"{_text(load_unit[0])}{_text(load_unit[1])}", path)
    except (TypeError, ValueError, IndexError):
        raise BenchError(f"{path}: the header lacks nom_voltage or a unit") from None
    result = Library(str(path), vdd)
    records = _limit_records(text)

    def add(key, kind, table):
        if key in result.tables:
            raise BenchError(f"{path}: {key[0]} holds {key[1]} twice")
        result.tables[key] = (kind, table)

    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            row = f"{short_name(cell_name)} {pin_name}"
            for name in PIN_CAPACITANCES:
                if pin.get(name) is not None:
                    value = float(_text(pin.get(name)))
                    add((row, name), "capacitance", Table(np.array([]), np.array([]), np.array(value)))
            for name in LIMITS:
                if pin.get(name) is not None:
                    kinds = records.get((cell_name, pin_name, name))
                    if kinds is None:
                        raise BenchError(f"{path}: {row} {name} has no record of the table kind that set it")
                    result.limits[(short_name(cell_name), pin_name, name)] = (float(_text(pin.get(name))), kinds)
            for receiver in pin.get_groups("receiver_capacitance"):
                for table in receiver.groups:
                    kind = TABLE_KINDS.get(table.group_name)
                    if kind is None:
                        raise BenchError(f"{path}: {row}: unknown table {table.group_name}")
                    add((row, table.group_name), kind, _table(table, f"{row} {table.group_name}"))
            for timing in pin.get_groups("timing"):
                row = group_row(cell_name, pin_name, timing)
                for table in timing.groups:
                    where = f"{row} {table.group_name}"
                    if table.group_name in CURRENT_KINDS:
                        delay, slew = _current_tables(table, vdd, (units[0], units[1], capacitance), where)
                        add((row, f"{table.group_name} delay"), "output_current", delay)
                        add((row, f"{table.group_name} slew"), "output_current", slew)
                    elif table.group_name in TABLE_KINDS:
                        add((row, table.group_name), TABLE_KINDS[table.group_name], _table(table, where))
                    else:
                        raise BenchError(f"{path}: {where}: unknown table")
    if not result.tables:
        raise BenchError(f"{path}: no table")
    return result


def _same(first, second):
    return first.shape == second.shape and np.allclose(first, second, rtol=SAME_INDEX, atol=0)


def _inside(points, index):
    """Which points lie within the index, or past its end by a small share of the end interval."""
    if index.size < 2:
        return np.isclose(points, index[0], rtol=SAME_INDEX, atol=0) if index.size else np.ones(points.shape, bool)
    low = index[0] - EXTRAPOLATION * (index[1] - index[0])
    high = index[-1] + EXTRAPOLATION * (index[-1] - index[-2])
    return (points >= low) & (points <= high)


def aligned(base, candidate):
    """Baseline values, candidate values at the baseline's points, the points' indexes, the points left out and
    whether the candidate was interpolated.

    Equal indexes compare point by point. Otherwise the candidate is interpolated
    bilinearly at each baseline point inside its own range.
    """
    if base.values.ndim != candidate.values.ndim:
        raise BenchError(f"a table of {base.values.ndim} axes against one of {candidate.values.ndim}")
    if base.values.ndim == 0:
        return np.atleast_1d(base.values), np.atleast_1d(candidate.values), np.zeros((1, 0)), 0, False
    axes_base = [base.index_1] + ([base.index_2] if base.values.ndim == 2 else [])
    axes_candidate = [candidate.index_1] + ([candidate.index_2] if candidate.values.ndim == 2 else [])
    grid = np.meshgrid(*axes_base, indexing="ij")
    points = np.stack([axis.reshape(-1) for axis in grid], axis=-1)
    if all(_same(first, second) for first, second in zip(axes_base, axes_candidate)):
        return base.values.reshape(-1), candidate.values.reshape(-1), points, 0, False
    keep = np.ones(len(points), bool)
    for number, index in enumerate(axes_candidate):
        keep &= _inside(points[:, number], index)
    if not keep.any():
        raise BenchError("no baseline point lies inside the candidate's table")
    if any(index.size < 2 for index in axes_candidate):
        raise BenchError("a candidate index of one point cannot be interpolated")
    interpolate = RegularGridInterpolator(axes_candidate, candidate.values, method="linear", bounds_error=False,
                                          fill_value=None)
    return base.values.reshape(-1)[keep], interpolate(points[keep]), points[keep], int((~keep).sum()), True


def drift_pct(kind, base, candidate):
    """Signed change in percent of the baseline; a change from zero is infinite.

    A time is taken against the baseline or 40 ps, whichever is larger, so that a
    drift of 5% is the bound of 5% or 2 ps, and a delay near zero does not swamp the worst.
    """
    base = np.asarray(base, dtype=float)
    change = np.asarray(candidate, dtype=float) - base
    scale = np.abs(base)
    if kind in TIME_KINDS:
        scale = np.maximum(scale, BOUND_TIME_NS / BOUND_FRACTION)
    with np.errstate(divide="ignore", invalid="ignore"):
        pct = np.where(scale != 0, 100.0 * change / scale, np.where(change == 0, 0.0, np.inf * np.sign(change)))
    return pct


def beyond_bound(kind, base, candidate):
    """Points past 5% of the baseline, and for a time also past 2 ps."""
    change = np.abs(np.asarray(candidate, dtype=float) - np.asarray(base, dtype=float))
    allowed = BOUND_FRACTION * np.abs(np.asarray(base, dtype=float))
    if kind in TIME_KINDS:
        allowed = np.maximum(allowed, BOUND_TIME_NS)
    return change > allowed


@dataclass
class Drift:
    """Drift of one kind in one row, or over the whole library."""

    row: str
    kind: str
    pct: list = field(default_factory=list)
    beyond: int = 0
    left_out: int = 0

    @property
    def worst(self):
        return max(self.pct, key=abs) if self.pct else float("nan")

    @property
    def median(self):
        return statistics.median(self.pct) if self.pct else float("nan")


@dataclass
class Comparison:
    mode: str
    expected_sign: int
    rows: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)
    points: list = field(default_factory=list)
    limits: list = field(default_factory=list)
    wrong_sign: list = field(default_factory=list)
    interpolated: int = 0
    left_out: list = field(default_factory=list)

    @property
    def beyond_rows(self):
        return [drift for drift in self.rows.values() if drift.beyond]

    @property
    def failed(self):
        return bool(self.beyond_rows) if self.mode == "option" else bool(self.wrong_sign)


def expected_sign(base_corner, candidate_corner):
    """+1 when the candidate corner is slower, -1 when faster, 0 for the same corner."""
    for corner in (base_corner, candidate_corner):
        if corner not in SPEED:
            raise BenchError(f"corner {corner} has no known speed; known are {', '.join(SPEED)}")
    return int(np.sign(SPEED[candidate_corner] - SPEED[base_corner]))


def compare(base, candidate, base_corner="tt", candidate_corner="tt", left_out=(frozenset(), frozenset())):
    """Drift of every table and every moved limit, baseline against candidate.

    left_out holds, for each side, the timing groups that its configuration writes
    without output_current vectors; their vectors on the other side are not compared.
    """
    sign = expected_sign(base_corner, candidate_corner)
    result = Comparison("option" if sign == 0 else "corner", sign)
    only = []
    for key in sorted(set(base.tables) ^ set(candidate.tables)):
        row, name = key
        lacking = 1 if key in base.tables else 0
        if name.startswith("output_current") and row in left_out[lacking]:
            result.left_out.append((row, name, ("baseline", "candidate")[lacking]))
        else:
            only.append(key)
    if only:
        sides = ["baseline" if key in base.tables else "candidate" for key in only]
        named = "; ".join(f"{row} {name} ({side} only)" for (row, name), side in zip(only[:6], sides))
        raise BenchError(f"{len(only)} tables are on one side only: {named}")
    for kind in KINDS:
        result.kinds[kind] = Drift("library", kind)
    for key in sorted(set(base.tables) & set(candidate.tables)):
        row, name = key
        kind, base_table = base.tables[key]
        candidate_kind, candidate_table = candidate.tables[key]
        if kind != candidate_kind:
            raise BenchError(f"{row} {name}: kind {kind} against {candidate_kind}")
        try:
            base_values, candidate_values, where, left_out, interpolated = aligned(base_table, candidate_table)
        except BenchError as error:
            raise BenchError(f"{row} {name}: {error}") from error
        result.interpolated += int(interpolated)
        pct = drift_pct(kind, base_values, candidate_values)
        beyond = beyond_bound(kind, base_values, candidate_values)
        for drift in (result.rows.setdefault((row, kind), Drift(row, kind)), result.kinds[kind]):
            drift.pct.extend(float(value) for value in pct)
            drift.beyond += int(beyond.sum())
            drift.left_out += left_out
        for number, (old, new) in enumerate(zip(base_values, candidate_values)):
            index = [float(value) for value in where[number]] + [None] * (2 - where.shape[1])
            result.points.append((row, name, kind, *index, float(old), float(new), float(pct[number]),
                                  bool(beyond[number])))

    # every limit, moved or not, must be on both sides
    only = sorted(set(base.limits) ^ set(candidate.limits))
    if only:
        raise BenchError(f"limits on one side only: {', '.join(' '.join(key) for key in only[:6])}")
    for key in sorted(base.limits):
        old, old_kinds = base.limits[key]
        new, new_kinds = candidate.limits[key]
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
    writer.writerow(["row", "kind", "points", "worst_pct", "median_pct", "beyond_bound", "left_out"])
    for (row, kind), drift in sorted(comparison.rows.items()):
        writer.writerow([row, kind, len(drift.pct), f"{drift.worst:.4g}", f"{drift.median:.4g}", drift.beyond,
                         drift.left_out])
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
    if comparison.mode == "option":
        if not comparison.failed:
            return f"every table within {BOUND_FRACTION:.0%} or {BOUND_TIME_NS * 1e3:g} ps of the baseline"
        kinds = sorted({drift.kind for drift in comparison.beyond_rows}, key=KINDS.index)
        return (f"{sum(drift.beyond for drift in comparison.beyond_rows)} points of {', '.join(kinds)} in "
                f"{len({drift.row for drift in comparison.beyond_rows})} rows beyond the option bound of "
                f"{BOUND_FRACTION:.0%} or {BOUND_TIME_NS * 1e3:g} ps")
    expected = "slower" if comparison.expected_sign > 0 else "faster"
    if not comparison.failed:
        return f"every timing group's median delay moved {expected}, as the corner should"
    return f"{len(comparison.wrong_sign)} timing groups moved against the corner, which should be {expected}"


def side_row(side, path, config, summary):
    """One row of the runs table."""
    from emrix.characterize import options_of, templates_of
    options = options_of(config)
    folder = templates_of(config)
    try:
        folder = folder.relative_to(Path.cwd())
    except ValueError:
        pass
    words = str(options) or "none"
    if options.max_step_scale != 1.0:
        words += f", time step times {options.max_step_scale:g}"
    return (f"| {side} | `{path}` | {summary['corner']} | {words} | `{folder}` | {summary['decks']} | "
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
                     "Capacitances have no time allowance.")
    else:
        lines.append("The candidate moves the corner, so the drift is reported with its sign and not judged "
                     "against the option bound. The median delay of every timing group must move the way the "
                     "corner does.")
    lines += ["", "| Side | Configuration | Corner | Options | Templates | Decks | Simulated | Cached | "
                  "Core-seconds |", "|---|---|---|---|---|---|---|---|---|"]
    lines += [side_row(*side) for side in sides]
    lines += ["", f"Result: {verdict(comparison)}.", ""]
    if comparison.interpolated:
        left_out = sum(drift.left_out for drift in comparison.kinds.values())
        lines += [f"{comparison.interpolated} tables have other indexes in the candidate, so the candidate was "
                  f"interpolated bilinearly at the baseline's points. {left_out} baseline points lie outside the "
                  "candidate's tables and were not compared.", ""]
    lines += ["A drift is the candidate's change in percent of the baseline. A time is taken against the "
              "baseline or 40 ps, whichever is larger, so that 5% of it is the bound of 5% or 2 ps. output_current "
              "is compared by the voltage each vector drives into its own load: the 50% crossing after "
              "reference_time and the 20 to 80% time.", ""]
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

    # failures named
    if comparison.failed:
        lines += ["", "## Findings", ""]
        if comparison.mode == "option":
            lines += ["Each point beyond the bound, with its slew (ns) and load (pF) index. Delay, slew and "
                      "output_current values are in ns, capacitances in pF.", "",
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
              "Each cell gives the worst and the median drift in percent.", "",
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
    from emrix.characterize import characterize, load_config, run_name, tool_versions, write_new
    versions = tool_versions()
    configs = [load_config(baseline), load_config(candidate)]
    if run_name(configs[0]) == run_name(configs[1]):
        raise BenchError(f"{baseline} and {candidate} both write the library {run_name(configs[0])}")
    expected_sign(configs[0]["corner"], configs[1]["corner"])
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

    comparison = compare(*libraries, configs[0]["corner"], configs[1]["corner"], tuple(left_out))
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
    seconds = sum(side[3]["core_seconds"] for side in sides)
    print(f"bench: {'FAIL' if comparison.failed else 'PASS'}: {verdict(comparison)}; {seconds:.0f} core-seconds "
          f"of ngspice; wrote {folder}/bench_{name}.md", flush=True)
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
