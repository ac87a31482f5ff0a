"""Enable study of the three-state cells"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from emrix import decks, measure, reader
from emrix.cells import load_cell
from emrix.characterize import ConfigError, cell_grid, config_kit, options_of, run_folder, run_name, templates_of
from emrix.runs import Runner, child_seconds, deck_key

# Preparations of the output before the enabling edge, each with its deck
PREPARATIONS = {"dc": decks.enable_deck, "driven": decks.enable_driven_deck}
QUANTITIES = ("delay", "slew")

# The driven preparation is slower at a point past 5% of the DC value or 2 ps, whichever is larger
BOUND_FRACTION = 0.05
BOUND_PS = 2.0

# Written tables of each quantity by output edge
WRITTEN_TABLES = {"delay": "cell_{}", "slew": "{}_transition"}

# A point lies on a written index within this relative distance
INDEX_TOLERANCE = 1e-5


@dataclass
class Deck:
    """One deck of the study: an enable group of a three-state cell under one preparation."""

    name: str
    cell: str
    arc: object
    preparation: str
    grid: decks.Grid
    text: str


@dataclass
class Plan:
    """The decks of one configuration, with what their results are read against."""

    config: dict
    kit: object
    header: object
    decks: list = field(default_factory=list)


@dataclass
class Study:
    """Points of a study, the points where the driven preparation is slower, and what the runs cost."""

    points: pd.DataFrame
    findings: pd.DataFrame
    decks: pd.DataFrame
    core_seconds: float


def study_grid(grid):
    """Every slew of a grid at its smallest and its middle load."""
    loads = sorted({grid.loads[0], grid.loads[len(grid.loads) // 2]})
    return decks.Grid(list(grid.slews), loads)


def plan(config, build="build", cells_dir="cells", labels=None, grid=None):
    """Decks of every enable group of the configuration's three-state cells, one for each preparation.

    labels narrows the groups and grid replaces the study's grid, for a run of a few points.
    """
    kit = config_kit(config, build)
    header = kit.header()
    options = options_of(config)
    folder = templates_of(config)
    result = Plan(config, kit, header)
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        arcs = [arc for arc in cell.timing_arcs() if arc.timing_type == "three_state_enable"
                and (labels is None or arc.label in labels)]
        for arc in arcs:
            points = grid or study_grid(cell_grid(kit, name, arc.output, config))
            for preparation, render in PREPARATIONS.items():
                result.decks.append(Deck(f"{run_folder(config)}/{arc.label}_{preparation}", name, arc, preparation,
                                         points, render(arc, cell, kit, header, points, options, folder)))
    if not result.decks:
        wanted = f" among {', '.join(sorted(labels))}" if labels is not None else ""
        raise ConfigError(f"{config['kit']['library']} {config['corner']}: no enable group of a three-state "
                          f"cell{wanted}")
    return result


def bound_ps(dc):
    """The largest excess of the driven value over the DC value that is no finding, in ps."""
    return max(BOUND_FRACTION * abs(dc), BOUND_PS)


def slower(dc, driven):
    return driven - dc > bound_ps(dc)


def percent(base, value):
    """Difference from a base value in percent of the base or 40 ps, whichever is larger.

    A difference then passes the bound exactly where it passes 5%, and a delay
    near zero gives no percentage out of all proportion.
    """
    return 100 * (value - base) / max(abs(base), BOUND_PS / BOUND_FRACTION)


def deck_values(deck, result, header):
    """Delay and slew of every point of one deck in ps, by slew and load, with the output level at the edge."""
    (edge,) = deck.arc.edges
    names = ("cell_delay", "transition", "output_start")
    tables = measure.point_tables(result["points"], deck.grid, edge, names)
    delay = measure.delay_ns(tables["cell_delay"]) * 1e3
    slew = measure.slew_ns(tables["transition"], header.slew_derate) * 1e3
    values = {}
    for row, slew_ns in enumerate(deck.grid.slews):
        for column, load_pf in enumerate(deck.grid.loads):
            values[(slew_ns, load_pf)] = {"delay": float(delay[row, column]), "slew": float(slew[row, column]),
                                          "start": float(tables["output_start"][row, column])}
    return values


def position(index, value, what, where):
    """Position of a point in a written index."""
    found = [number for number, point in enumerate(index) if math.isclose(point, value, rel_tol=INDEX_TOLERANCE)]
    if len(found) != 1:
        raise reader.LibertyError(f"{where}: {what} {value:.7g} is no point of the written index")
    return found[0]


class Written:
    """The written tables of a configuration's enable groups, looked up at a deck point."""

    def __init__(self, library, kit):
        self.library = library
        self.kit = kit
        self.time = library.si("time")
        self.capacitance = library.si("capacitance")

    def own_capacitance(self, cell, output):
        """The output's own capacitance in pF, which its load index holds."""
        pin = self.library.cell(self.kit.full_name(cell)).pin(output)
        if pin.capacitance is None:
            raise reader.LibertyError(f"{self.library.path}: {self.kit.full_name(cell)} {output} has no capacitance")
        return pin.capacitance * self.capacitance * 1e12

    def group(self, cell, arc):
        pin = self.library.cell(self.kit.full_name(cell)).pin(arc.output)
        found = [timing for timing in pin.timing if timing.related_pin == arc.related_pin
                 and timing.timing_type == arc.timing_type and timing.when == arc.when]
        if len(found) != 1:
            raise reader.LibertyError(f"{self.library.path}: {len(found)} {arc.timing_type} groups of "
                                      f"{self.kit.full_name(cell)} {arc.output} from {arc.related_pin} when "
                                      f"{arc.when}, expected one")
        return found[0]

    def check(self, study_plan):
        """Look up every point of a plan, so that a library that cannot give one fails before any run."""
        for deck in study_plan.decks:
            own = self.own_capacitance(deck.cell, deck.arc.output)
            for slew in deck.grid.slews:
                for load in deck.grid.loads:
                    self.values(deck.cell, deck.arc, slew, load + own)

    def values(self, cell, arc, slew_ns, index_pf):
        """Written delay and slew in ps at a slew in ns and a load index in pF."""
        timing = self.group(cell, arc)
        edge = arc.output_edge(arc.edges[0])
        where = f"{self.library.path}: {arc.label}"
        result = {}
        for quantity, pattern in WRITTEN_TABLES.items():
            kind = pattern.format(edge)
            if kind not in timing.tables:
                raise reader.LibertyError(f"{where}: no {kind} table")
            table = timing.tables[kind]
            row = position(table.slews * self.time * 1e9, slew_ns, "slew", f"{where} {kind}")
            column = position(table.loads * self.capacitance * 1e12, index_pf, "load index", f"{where} {kind}")
            value = float(table.values[row, column]) * self.time * 1e12
            if not math.isfinite(value):
                raise reader.LibertyError(f"{where} {kind}: the value at slew {slew_ns:g} ns is not a number")
            result[quantity] = value
        return result


def collect(study_plan, results, written=None):
    """One row for each group, slew and load with both preparations and their difference.

    With the written library, each row adds the load index, the deck load plus
    the output's own capacitance, and the written delay and slew there.
    """
    header = study_plan.header
    library = study_plan.config["kit"]["library"]
    values = {}
    for deck in study_plan.decks:
        if deck.name not in results:
            raise measure.MeasureError(f"no result of deck {deck.name}")
        try:
            values[(deck.arc.label, deck.preparation)] = deck_values(deck, results[deck.name], header)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"deck {deck.name}: {error}") from error

    rows = []
    for deck in study_plan.decks:
        if deck.preparation != "dc":
            continue
        arc = deck.arc
        dc, driven = values[(arc.label, "dc")], values[(arc.label, "driven")]
        own = written.own_capacitance(deck.cell, arc.output) if written is not None else None
        for (slew, load), base in dc.items():
            other = driven[(slew, load)]
            row = {"library": library, "corner": run_name(study_plan.config), "cell": deck.cell, "group": arc.label,
                   "when": arc.when, "edge": arc.output_edge(arc.edges[0]), "slew": slew, "load": load}
            for quantity in QUANTITIES:
                row[f"{quantity}_dc"] = base[quantity]
                row[f"{quantity}_driven"] = other[quantity]
                row[f"{quantity}_difference"] = other[quantity] - base[quantity]
                row[f"{quantity}_percent"] = percent(base[quantity], other[quantity])
            row["start_dc"], row["start_driven"] = base["start"], other["start"]
            if written is not None:
                row["own"], row["index"] = own, load + own
                for quantity, value in written.values(deck.cell, arc, slew, load + own).items():
                    row[f"{quantity}_written"] = value
                    row[f"{quantity}_written_percent"] = percent(value, base[quantity])
            rows.append(row)
    return pd.DataFrame(rows)


def findings(points):
    """Points where the driven preparation is slower than the DC one past the bound, one row per quantity."""
    rows = []
    for point in points.itertuples(index=False):
        for quantity in QUANTITIES:
            dc, driven = getattr(point, f"{quantity}_dc"), getattr(point, f"{quantity}_driven")
            if not (math.isfinite(dc) and math.isfinite(driven)):
                raise measure.MeasureError(f"{point.group} at slew {point.slew:g} ns, load {point.load:g} pF: "
                                           f"{quantity} is not a number")
            if slower(dc, driven):
                rows.append({"library": point.library, "corner": point.corner, "group": point.group,
                             "slew": point.slew, "load": point.load, "quantity": quantity, "dc": dc,
                             "driven": driven, "difference": driven - dc, "percent": percent(dc, driven),
                             "bound": bound_ps(dc)})
    columns = ["library", "corner", "group", "slew", "load", "quantity", "dc", "driven", "difference", "percent",
               "bound"]
    return pd.DataFrame(rows, columns=columns)


def largest(points, column):
    """The row whose column is largest in size, the first of equal ones."""
    if points.empty:
        raise measure.MeasureError(f"no point to take the largest {column} from")
    sizes = points[column].abs()
    if sizes.isna().any():
        raise measure.MeasureError(f"{column} is not a number at {int(sizes.isna().sum())} points")
    return points.loc[sizes.idxmax()]


def greatest(points, column):
    """The row whose column is greatest, the first of equal ones."""
    if points.empty:
        raise measure.MeasureError(f"no point to take the greatest {column} from")
    if points[column].isna().any():
        raise measure.MeasureError(f"{column} is not a number at {int(points[column].isna().sum())} points")
    return points.loc[points[column].idxmax()]


def run_plans(plans, build="build", jobs=None, written=None):
    """Run the decks of several plans in one pool and collect each plan's points.

    written maps a plan's position to its written tables, or holds None.
    """
    for number, tables in (written or {}).items():
        tables.check(plans[number])
    runner = Runner(build=build, jobs=jobs)

    # note which decks the cache holds before any runs
    digests, cached, batches = {}, {}, {}
    for study_plan in plans:
        options = str(options_of(study_plan.config))
        for deck in study_plan.decks:
            cached[deck.name] = runner.is_cached(deck_key(deck.text, options, digests=digests))
            batches.setdefault(options, []).append((deck.name, deck.text))
    print(f"enable study: {len(cached)} decks, {sum(cached.values())} of them in the cache", flush=True)

    # run the decks of each set of ngspice options in one pool
    started = child_seconds()
    results = {}
    for options, texts in batches.items():
        results.update(runner.run(texts, options))
    core_seconds = child_seconds() - started

    points = pd.concat([collect(study_plan, results, (written or {}).get(number))
                        for number, study_plan in enumerate(plans)], ignore_index=True)
    states = pd.DataFrame([{"library": study_plan.config["kit"]["library"], "corner": run_name(study_plan.config),
                            "deck": deck.name, "points": len(deck.grid.slews) * len(deck.grid.loads),
                            "cached": cached[deck.name]}
                           for study_plan in plans for deck in study_plan.decks])
    return Study(points, findings(points), states, core_seconds)


def run(config, build="build", jobs=None, cells_dir="cells", labels=None, grid=None, library=None):
    """The study of one configuration; with a written library, each point adds the written table's values."""
    study_plan = plan(config, build, cells_dir, labels, grid)
    written = {0: Written(library, study_plan.kit)} if library is not None else None
    return run_plans([study_plan], build, jobs, written)
