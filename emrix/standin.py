"""Three-state tables against ngspice"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from emrix import decks, reader
from emrix.cells import CellError, load_cell
from emrix.characterize import config_kit, options_of, templates_of
from emrix.kit import KitError
from emrix.runs import Runner

ERROR_PCT = 5.0
ERROR_PS = 2.0

# A run starts and ends within this fraction of VDD of its rails
RAIL_FRACTION = 0.01

# Timing groups that carry delay and slew tables of a three-state output
TIMED_TYPES = ("combinational", "three_state_enable")
QUANTITIES = (("delay", "cell_{}"), ("slew", "{}_transition"))

# Load of each run: the index less the pin's own capacitance, as the table means it,
# or the index itself, as signoff's arcs check simulates it
ROLES = ("stand-in", "index")

# Header attributes the decks take from the kit, which the library must carry unchanged
HEADER_NUMBERS = ("nom_voltage", "nom_temperature", "slew_derate_from_library",
                  *(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct",
                                                  "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                    for edge in ("rise", "fall")))

# A deck's slew and load points are written with 6 significant digits
MATCH_TOLERANCE = 1e-5

ONE_PIN = re.compile(r"\s*\(?\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*(')?\s*\)?\s*")


class StandinError(Exception):
    pass


@dataclass
class Group:
    """One timed group of a three-state output, with its written delay and slew tables."""

    cell: object
    arc: object
    timing: object
    own: float
    tables: dict = field(default_factory=dict)


@dataclass
class Place:
    """Slews (ns) and load indexes (pF) of one kind of point; a deck runs every pair of them."""

    name: str
    slews: list
    loads: list


@dataclass
class Point:
    """One compared point of a group: an input edge, a slew and a load index, and the table values there."""

    group: Group
    place: str
    edge: str
    slew: float
    index: float
    own: float
    values: dict
    simulated: dict = field(default_factory=dict)


@dataclass
class Run:
    """One deck: a group at one place, loaded as the table means it or by the index itself."""

    label: str
    text: str
    role: str
    grid: object
    points: dict


@dataclass
class Plan:
    """Every deck of a stand-in and the points they time."""

    header: object
    options: object
    points: list
    runs: list
    roles: tuple


def allowed_ns(simulated):
    """The difference a value may have from ngspice's: 5% of ngspice's value or 2 ps, whichever is larger."""
    return max(ERROR_PCT / 100 * abs(simulated), ERROR_PS * 1e-3)


def judge(table, simulated):
    """Difference, allowed difference and verdict of a table value against ngspice's, all in ns.

    An enable delay can be negative, where the output crosses its threshold before the
    input does, so the bound takes the magnitude of ngspice's value.
    """
    for name, value in (("table", table), ("ngspice", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StandinError(f"the {name} value {value!r} is not a number")
    difference = table - simulated
    allowed = allowed_ns(simulated)
    return difference, allowed, abs(difference) <= allowed


def percent(difference, reference):
    """A difference in percent of the magnitude of its reference value."""
    if reference == 0:
        raise StandinError(f"a difference of {difference:g} ns from a value of zero has no percent")
    return 100 * difference / abs(reference)


def middle_points(slews, loads):
    """The grid point at the middle of both indexes, and the middle of the middle interval of both."""
    for name, index in (("slew", slews), ("load", loads)):
        if len(index) < 2:
            raise StandinError(f"a {name} index of {len(index)} points has no interval")
    row, column = len(slews) // 2, len(loads) // 2
    first, second = (len(slews) - 2) // 2, (len(loads) - 2) // 2
    return [Place("grid point", [float(slews[row])], [float(loads[column])]),
            Place("between points", [float(slews[first] + slews[first + 1]) / 2],
                  [float(loads[second] + loads[second + 1]) / 2])]


def interval_middles(slews, loads):
    """The middle of every slew interval with the middle of every load interval."""
    middle = [float(low + high) / 2 for low, high in zip(slews[:-1], slews[1:])]
    across = [float(low + high) / 2 for low, high in zip(loads[:-1], loads[1:])]
    if not middle or not across:
        raise StandinError("an index of one point has no interval")
    return [Place("between points", middle, across)]


def table_value(table, slew, load, where):
    """A table's value at a point in library units; a point outside the table is an error."""
    try:
        return table.at(slew=slew, load=load)
    except reader.OutsideTable as error:
        raise StandinError(f"{where}: {error}") from error
    except reader.LibertyError as error:
        raise StandinError(f"{where}: {error}") from error


def check_rails(wave, start, end, vdd, where):
    """A run's output must start at one rail and end at the other, within 1% of VDD."""
    if wave is None or len(wave) < 2:
        raise StandinError(f"{where}: no waveform")
    first, last = float(wave[0][1]), float(wave[-1][1])
    for name, level, rail in (("starts", first, start), ("ends", last, end)):
        if not math.isfinite(level) or abs(level - rail) > RAIL_FRACTION * vdd:
            raise StandinError(f"{where}: the output {name} at {level:.6g} V, more than "
                               f"{RAIL_FRACTION * 100:g}% of VDD from the {rail:g} V rail")


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise StandinError(f"{path} not found")
    try:
        return reader.read(path)
    except reader.LibertyError as error:
        raise StandinError(str(error)) from error


def check_header(library, header):
    """The library's header must be the kit's, since the decks take VDD, temperature and thresholds from it.

    Returns the factors that turn the library's time unit into ns and its capacitance unit into pF.
    """
    try:
        for name in HEADER_NUMBERS:
            written, shipped = library.number(name), float(header.attributes[name])
            if not math.isclose(written, shipped, rel_tol=1e-9, abs_tol=1e-12):
                raise StandinError(f"{library.path}: {name} is {written:g}, the kit's header gives {shipped:g}")
        return library.si("time") / 1e-9, library.si("capacitance") / 1e-12
    except reader.LibertyError as error:
        raise StandinError(str(error)) from error


def enabling_edge(three_state):
    """Pin and edge that turn on the driver of a three_state expression of one pin.

    Liberty writes the sense of three-state groups from the enable pin, so the
    enabling edge comes from the expression, not from timing_sense.
    """
    match = ONE_PIN.fullmatch(three_state)
    if not match:
        raise StandinError(f"three_state {three_state!r} is not one pin")
    inverted = bool(match.group(1)) != bool(match.group(3))
    return match.group(2), "rise" if inverted else "fall"


def three_state_groups(config, library, kit, cells_dir="cells"):
    """The combinational and enable groups of every three-state output of the configured cells."""
    groups = []
    for name in config["cells"]:
        try:
            cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        except CellError as error:
            raise StandinError(str(error)) from error
        outputs = [output for output in cell.outputs if cell.pins[output].three_state]
        if not outputs:
            continue
        try:
            written = library.cell(kit.full_name(name))
        except reader.LibertyError as error:
            raise StandinError(str(error)) from error
        for output in outputs:
            where = f"{written.name} {output}"
            if output not in written.pins:
                raise StandinError(f"{where}: no such pin in the library")
            pin = written.pins[output]
            if "three_state" not in pin.attributes:
                raise StandinError(f"{where}: no three_state attribute")
            own = pin.capacitance
            if own is None or not math.isfinite(own) or own <= 0:
                raise StandinError(f"{where}: the pin's own capacitance is {own!r}, so its index holds no C_Z")
            enable = enabling_edge(pin.attributes["three_state"])
            for arc in cell.timing_arcs():
                if arc.output != output or arc.timing_type not in TIMED_TYPES:
                    continue
                if arc.timing_type == "three_state_enable" and (arc.related_pin, *arc.edges) != enable:
                    raise StandinError(f"{where}: three_state {pin.attributes['three_state']} enables on "
                                       f"{' '.join(enable)}, the cell's enable group on {arc.related_pin} "
                                       f"{' '.join(arc.edges)}")
                groups.append(written_group(cell, arc, pin, own, where))
    if not groups:
        raise StandinError(f"the cells {', '.join(config['cells'])} have no three-state output, so the stand-in "
                           "would compare nothing")
    return groups


def written_group(cell, arc, pin, own, where):
    """The library's group of an arc with a delay and a slew table for each edge it times."""
    found = [timing for timing in pin.timing if (timing.related_pin, timing.timing_type, timing.when)
             == (arc.related_pin, arc.timing_type, arc.when)]
    place = f"{where} {arc.timing_type} from {arc.related_pin} when {arc.when}"
    if len(found) != 1:
        raise StandinError(f"{place}: {len(found)} timing groups in the library, not one")
    group = Group(cell, arc, found[0], own)
    for edge in arc.edges:
        for _, pattern in QUANTITIES:
            kind = pattern.format(arc.output_edge(edge))
            table = found[0].tables.get(kind)
            if table is None:
                raise StandinError(f"{place}: no {kind} table")
            if not len(table.slews) or not len(table.loads):
                raise StandinError(f"{place}: {kind} is not indexed by slew and load")
            if table.values.shape != (len(table.slews), len(table.loads)):
                raise StandinError(f"{place}: {kind} values do not fit its index")
            group.tables[kind] = table
    return group


def plan(config, library_path, build="build", cells_dir="cells", places=middle_points, roles=ROLES):
    """Points, table values and deck texts of the stand-in of one library, before any run."""
    try:
        kit = config_kit(config, build)
        header = kit.header()
    except KitError as error:
        raise StandinError(str(error)) from error
    library = read_library(library_path)
    time_scale, capacitance_scale = check_header(library, header)
    options, folder = options_of(config), templates_of(config)
    if "stand-in" not in roles or set(roles) - set(ROLES):
        raise StandinError(f"runs {list(roles)}: the stand-in run is needed, and the index run is the only other")

    points, runs = [], []
    for group in three_state_groups(config, library, kit, cells_dir):
        arc = group.arc
        first = group.tables[QUANTITIES[0][1].format(arc.output_edge(arc.edges[0]))]
        for place in places(first.slews, first.loads):
            where = f"{arc.label} {place.name}"

            # look up every table at every point
            found = {}
            for edge in arc.edges:
                for row, slew in enumerate(place.slews):
                    for column, index in enumerate(place.loads):
                        values = {}
                        for quantity, pattern in QUANTITIES:
                            kind = pattern.format(arc.output_edge(edge))
                            value = table_value(group.tables[kind], slew, index,
                                                f"{where}, {kind} at slew {slew:g}, index {index:g}")
                            values[quantity] = (kind, value * time_scale)
                        point = Point(group, place.name, edge, slew * time_scale, index * capacitance_scale,
                                      group.own * capacitance_scale, values)
                        found[(edge, row, column)] = point
                        points.append(point)

            # render one deck for each load
            slews = [slew * time_scale for slew in place.slews]
            indexes = [index * capacitance_scale for index in place.loads]
            own = group.own * capacitance_scale
            for role in roles:
                loads = [index - own for index in indexes] if role == "stand-in" else indexes
                if min(loads) <= 0:
                    raise StandinError(f"{where}: the index less C_Z leaves a load of {min(loads):g} pF")
                grid = decks.Grid(slews, loads)
                label = f"{arc.label}_{place.name.replace(' ', '_')}_{role}"
                text = decks.arc_deck(arc, group.cell, kit, header, grid, options, folder)
                runs.append(Run(label, text, role, grid, found))
    return Plan(header, options, points, runs, tuple(roles))


def position(value, index, what, where):
    matches = [number for number, point in enumerate(index) if math.isclose(value, point, rel_tol=MATCH_TOLERANCE)]
    if len(matches) != 1:
        raise StandinError(f"{where}: {what} {value:g} is not one point of the deck's grid")
    return matches[0]


def read_results(plan, results):
    """Delay and slew of every run's points, in ns, after the checks on the run."""
    vdd, derate = plan.header.vdd, plan.header.slew_derate
    for run in plan.runs:
        if run.label not in results:
            raise StandinError(f"{run.label}: no result")
        seen = set()
        for measured in results[run.label]["points"]:
            where = f"{run.label} {measured['edge']} at {measured['slew']:g} s, {measured['load']:g} F"
            row = position(measured["slew"] * 1e9, run.grid.slews, "slew", where)
            column = position(measured["load"] * 1e12, run.grid.loads, "load", where)
            key = (measured["edge"], row, column)
            if key not in run.points or key in seen:
                raise StandinError(f"{where}: not a point of the plan, or measured twice")
            seen.add(key)
            point = run.points[key]

            # check that the output went from rail to rail
            output_edge = point.group.arc.output_edge(point.edge)
            start, end = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
            check_rails(measured.get("wave"), start, end, vdd, where)

            values = measured["values"]
            missing = [name for name in ("cell_delay", "transition") if name not in values]
            if missing:
                raise StandinError(f"{where}: no {', '.join(missing)}")
            point.simulated[run.role] = {"delay": values["cell_delay"] * 1e9,
                                         "slew": values["transition"] / derate * 1e9}
        missing = set(run.points) - seen
        if missing:
            raise StandinError(f"{run.label}: {len(missing)} points not measured")


def frame(plan):
    """Every compared value: the table's, ngspice's at the index less C_Z and, where run, at the index itself."""
    rows = []
    for point in plan.points:
        group, arc = point.group, point.group.arc
        for quantity, (kind, value) in point.values.items():
            simulated = point.simulated["stand-in"][quantity]
            difference, allowed, passed = judge(value, simulated)
            row = {"cell": group.cell.name, "output": arc.output, "group": arc.label,
                   "timing_type": arc.timing_type, "when": arc.when, "related_pin": arc.related_pin,
                   "input_edge": point.edge, "table": kind, "quantity": quantity, "place": point.place,
                   "slew_ns": point.slew, "index_pf": point.index, "own_pf": point.own,
                   "deck_load_pf": point.index - point.own, "table_ns": value, "ngspice_ns": simulated,
                   "difference_ns": difference, "difference_pct": percent(difference, simulated),
                   "allowed_ns": allowed, "passed": passed}
            if "index" in plan.roles:
                heavy = point.simulated["index"][quantity]
                row.update({"index_ngspice_ns": heavy, "index_difference_ns": value - heavy,
                            "index_difference_pct": percent(value - heavy, heavy)})
            rows.append(row)
    return pd.DataFrame(rows)


def compare(config, library_path, build="build", jobs=None, cells_dir="cells", places=middle_points,
            roles=ROLES):
    """Compare the Z tables of one library with ngspice at the index less C_Z, and at the index where asked.

    Returns a frame of every compared value; a value past the bound is a row with passed False.
    """
    planned = plan(config, library_path, build, cells_dir, places, roles)
    print(f"stand-in: {len(planned.points)} points of {len({point.group.arc.label for point in planned.points})} "
          f"groups, {len(planned.runs)} decks", flush=True)
    results = Runner(build=build, jobs=jobs).run([(run.label, run.text) for run in planned.runs],
                                                 planned.options)
    read_results(planned, results)
    return frame(planned)


def misses(frame):
    """A line for every value past the bound."""
    return [f"{row.group} {row.table} at {row.place} (slew {row.slew_ns:.4g} ns, index {row.index_pf * 1e3:.4g} "
            f"fF): table {row.table_ns * 1e3:.2f} ps, ngspice {row.ngspice_ns * 1e3:.2f} ps, "
            f"{row.difference_pct:+.2f}%" for row in frame.itertuples() if not row.passed]


def summary(frame):
    """Counts, the worst value against its bound and the size of the load cause of one stand-in frame.

    The worst is the value nearest its bound or furthest past it. The load cause is
    the table against ngspice at the index itself: its worst keeps its sign, its
    typical size is the median magnitude.
    """
    if frame.empty:
        raise StandinError("the stand-in compared no value")
    share = frame["difference_ns"].abs() / frame["allowed_ns"]
    worst = frame.loc[share.idxmax()]
    result = {"values": int(len(frame)), "missed": int((~frame["passed"]).sum()),
              "worst_ps": float(worst["difference_ns"]) * 1e3, "worst_pct": float(worst["difference_pct"]),
              "worst_share": float(share.max()),
              "worst_value": f"{worst['group']} {worst['table']} at {worst['place']}"}
    result["verdict"] = "pass" if result["missed"] == 0 else "fail"
    if "index_difference_ns" in frame:
        heavy_ps, heavy_pct = frame["index_difference_ns"] * 1e3, frame["index_difference_pct"]
        result.update({"load_worst_ps": float(heavy_ps.loc[heavy_ps.abs().idxmax()]),
                       "load_median_ps": float(heavy_ps.abs().median()),
                       "load_worst_pct": float(heavy_pct.loc[heavy_pct.abs().idxmax()]),
                       "load_median_pct": float(heavy_pct.abs().median())})
    return result
