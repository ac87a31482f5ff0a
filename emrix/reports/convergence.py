"""Time-step convergence"""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from emrix import decks, model
from emrix.cells import load_cell
from emrix.characterize import cell_grid, config_kit, library_folder, load_config, options_of
from emrix.ccs import CcsError, vector_times
from emrix import reader
from emrix.reports import ReportError, commit_state, frame_table, opening, read_step_records, shown, write_report
from emrix.runs import Runner, child_seconds

NAME = "convergence"
SCALES = (1.0, 0.5, 0.25)
QUANTITIES = ("delay", "slew", "current_delay", "current_slew", "receiver_capacitance2")
TIME_QUANTITIES = ("delay", "slew", "current_delay", "current_slew")
WORST = 10

# Bound of an option candidate, as the bench takes it: 5% of the value or 2 ps
BOUND_FRACTION = 0.05
BOUND_TIME_PS = 2.0

BENCH_COLUMNS = ("row", "table", "kind", "slew", "load", "pct")
BENCH_KINDS = ("delay", "slew", "output_current", "receiver_capacitance1", "receiver_capacitance2")


@dataclass(frozen=True)
class Point:
    """One timing group at one deck slew (ns) and load (pF), and why it was taken."""

    label: str
    row: str
    slew: float
    load: float
    reason: str


def arc_row(cell_name, arc):
    """The bench's name of a timing group."""
    words = [cell_name, arc.output, "from", arc.related_pin, arc.timing_type, arc.sense]
    return " ".join(words + (["when", arc.when] if arc.side else []))


def read_bench_points(path):
    """Compared points of a bench run, each with its drift in percent."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found; run the maxstep bench first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in BENCH_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{shown(path)}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{shown(path)}: no compared point")
    points = []
    for number, row in enumerate(rows, start=2):
        # Leave out the pin tables, which have no load
        if row["kind"] not in BENCH_KINDS or not row["load"].strip():
            continue
        try:
            points.append((row["row"], row["table"], float(row["slew"]), float(row["load"]), float(row["pct"])))
        except ValueError as error:
            raise ReportError(f"{shown(path)} line {number}: {error}") from error
    return points


def deck_load(load, loads, own):
    """The deck load of a written load index: the index itself, or the index less the pin's own capacitance."""
    for value in loads:
        if math.isclose(load, value, rel_tol=1e-5) or math.isclose(load - own, value, rel_tol=1e-5):
            return value
    raise ReportError(f"load index {load:g} pF is no grid point, with or without {own:g} pF of the pin")


def worst_points(bench_points, groups, count=WORST):
    """The points of largest drift, one for each timing group, slew and load."""
    chosen = {}
    for row, table, slew, load, pct in sorted(bench_points, key=lambda point: -abs(point[4])):
        if row not in groups:
            raise ReportError(f"bench row {row!r} is no timing group of the configuration")
        label, loads, own = groups[row]
        key = (row, round(slew, 9), deck_load(load, loads, own))
        if key in chosen:
            continue
        chosen[key] = Point(label, row, slew, key[2], f"bench {table} {pct:+.2f}%")
        if len(chosen) == count:
            break
    if len(chosen) < count:
        raise ReportError(f"the bench compared only {len(chosen)} distinct points, {count} needed")
    return list(chosen.values())


def middle_points(cells):
    """One point in the middle of the grid of each cell, and of each kind of three-state group."""
    points = []
    for name, arcs, grids in cells:
        kinds = {}
        for arc in arcs:
            kinds.setdefault(arc.timing_type, arc)
        for arc in kinds.values():
            grid = grids[arc.output]
            points.append(Point(arc.label, arc_row(name, arc), grid.slews[len(grid.slews) // 2],
                                grid.loads[len(grid.loads) // 2], "middle of the grid"))
    return points


def point_values(arc, result, slew, load, header):
    """Delay, slew, vector times and receiver_capacitance2 of each input edge of a one-point run, in ps and fF."""
    grid = decks.Grid([slew], [load])
    group, _ = model.timing_group(arc, result["points"], grid, header)
    if arc.timing_type != "three_state_disable":
        model.add_vectors(group, result["points"], grid, header)
    values = {}
    for input_edge in arc.edges:
        output_edge = arc.output_edge(input_edge)
        entry = {"delay": group.tables[f"cell_{output_edge}"].values[0, 0] * 1e3,
                 "receiver_capacitance2": group.tables[f"receiver_capacitance2_{input_edge}"].values[0, 0] * 1e3}
        if arc.timing_type != "three_state_disable":
            entry["slew"] = group.tables[f"{output_edge}_transition"].values[0, 0] * 1e3
            (vector,) = group.vectors[f"output_current_{output_edge}"]
            try:
                delay, span = vector_times(vector.times, vector.currents, vector.load, header.vdd,
                                           output_edge == "rise", vector.reference_time)
            except CcsError as error:
                raise ReportError(f"{arc.label} {input_edge} at {slew:g} ns, {load:g} pF: {error}") from error
            entry["current_delay"], entry["current_slew"] = delay * 1e12, span * 1e12
        values[input_edge] = {quantity: entry[quantity] for quantity in QUANTITIES if quantity in entry}
    return values


def change_pct(quantity, base, value):
    """Change against the chosen setting in percent; a time against the value or 40 ps, whichever is larger."""
    floor = BOUND_TIME_PS / BOUND_FRACTION if quantity in TIME_QUANTITIES else 0.0
    scale = max(abs(base), floor)
    if scale == 0:
        raise ReportError(f"{quantity} is zero at the chosen setting")
    return 100 * (value - base) / scale


def measure_points(config, points, build="build", jobs=None, cells_dir="cells"):
    """Run each point at every scale of the step and tabulate the values and their changes."""
    kit = config_kit(config, build)
    header = kit.header()
    base = options_of(config)
    arcs = {}
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        arcs.update({arc.label: (cell, arc) for arc in cell.timing_arcs()})

    # one deck for each point and scale
    texts = []
    for number, point in enumerate(points):
        cell, arc = arcs[point.label]
        grid = decks.Grid([point.slew], [point.load])
        for scale in SCALES:
            options = decks.Options(base.reltol, base.method, base.max_step_scale * scale)
            texts.append((f"{number}_{point.label}_{scale:g}", decks.arc_deck(arc, cell, kit, header, grid, options)))
    print(f"report convergence: {len(points)} points at {len(SCALES)} step scales, {len(texts)} decks", flush=True)
    runner = Runner(build=build, jobs=jobs)
    results = runner.run(texts, str(base))

    rows = []
    for number, point in enumerate(points):
        _, arc = arcs[point.label]
        values = {scale: point_values(arc, results[f"{number}_{point.label}_{scale:g}"], point.slew, point.load,
                                      header) for scale in SCALES}
        for edge, chosen in values[1.0].items():
            for quantity, value in chosen.items():
                row = {"point": number + 1, "group": point.row, "slew": point.slew, "load": point.load,
                       "reason": point.reason, "edge": edge, "quantity": quantity, "chosen": value}
                for scale, name in zip(SCALES[1:], ("half", "quarter")):
                    row[name] = values[scale][edge][quantity]
                    row[f"{name}_pct"] = change_pct(quantity, value, values[scale][edge][quantity])
                rows.append(row)
    return pd.DataFrame(rows), runner


def summary(frame):
    """Worst change at half and at a quarter of the step for each quantity, against the bound."""
    rows = []
    for quantity in QUANTITIES:
        members = frame[frame.quantity == quantity]
        if members.empty:
            raise ReportError(f"no point measured {quantity}")
        worst = {name: members.loc[members[f"{name}_pct"].abs().idxmax()] for name in ("half", "quarter")}
        rows.append({"quantity": quantity, "values": len(members),
                     "half": worst["half"]["half_pct"], "quarter": worst["quarter"]["quarter_pct"],
                     "share": max(abs(worst[name][f"{name}_pct"]) for name in worst) / (100 * BOUND_FRACTION)})
    return pd.DataFrame(rows)


def cost(before, after):
    """Core-seconds of each step of two make test runs, and the totals."""
    rows = []
    for step in list(before) + [step for step in after if step not in before]:
        old = before.get(step, {}).get("core_seconds")
        new = after.get(step, {}).get("core_seconds")
        rows.append({"step": step, "before": old, "after": new,
                     "ratio": new / old if old and new is not None else None})
    old = sum(record["core_seconds"] for record in before.values())
    new = sum(record["core_seconds"] for record in after.values())
    rows.append({"step": "total", "before": old, "after": new, "ratio": new / old})
    return pd.DataFrame(rows)


def run_text(records):
    first = next(iter(records.values()))
    changed = max(record.get("changed_files", 0) for record in records.values())
    state = f" with {changed} tracked files changed" if changed else ""
    jobs = sorted({match for record in records.values() for match in re.findall(r"--jobs\s+(\d+)", record["command"])})
    workers = f", --jobs {' and '.join(jobs)}" if jobs else ""
    return f"commit {first['commit'][:7]}{state} on {first['cores']} cores{workers}"


QUANTITY_NAMES = {
    "delay": "delay (ps)", "slew": "slew (ps)", "current_delay": "vector 50% time (ps)",
    "current_slew": "vector 20 to 80% time (ps)", "receiver_capacitance2": "receiver_capacitance2 (fF)",
}


def render(command, commit, config_path, bench_path, frame, totals, costs, before_path, after_path, before,
           after, core_seconds, simulated, cached, note=""):
    def figure(value, digits=4):
        return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}g}"

    def signed(value):
        return f"{value:+.2f}"

    lines = [
        *opening(command, commit, "Time-step convergence"),
        "Every deck that times or samples an output bounds its maximum time step by the input ramp, at most "
        f"slew/{decks.STEPS_PER_SLEW} and {decks.MAX_STEP * 1e12:g} ps, and lets ngspice's truncation-error "
        f"control refine the step where the output moves, with trtol={decks.number(decks.TRTOL)} and "
        f"chgtol={decks.number(decks.CHGTOL)} on the `.option` line. Halving the step halves the bounds and "
        "divides trtol by four, because the step that the trapezoidal rule's error allows grows with the square "
        "root of trtol. A quarter of the step divides trtol by sixteen.",
        "",
        f"The points are the {WORST} of largest drift in the bench `{shown(bench_path)}`, each timing group, slew "
        f"and load taken once, and the middle of the grid of each cell of `{shown(config_path)}` and of each kind "
        "of its three-state groups. Each point runs in its own deck at the chosen setting, at half and at a "
        "quarter of its step, both input edges. A vector is rebuilt from the run as the characteriser builds it, "
        "on the deck load, and timed by the voltage it drives into that load. A change is taken in percent of the "
        "value at the chosen setting, a time against that value or 40 ps, whichever is larger, so that 5% is the "
        "option bound of 5% or 2 ps.",
        "",
        "## Worst change per quantity",
        "",
    ]
    shown_totals = totals.assign(
        quantity=[QUANTITY_NAMES[name] for name in totals.quantity],
        half=[signed(value) for value in totals.half], quarter=[signed(value) for value in totals.quarter],
        share=[f"{100 * value:.0f}%" for value in totals.share])
    lines += [frame_table(shown_totals, {"quantity": "Quantity", "values": "Values", "half": "Half step %",
                                         "quarter": "Quarter step %", "share": "Share of the bound"}), ""]

    lines += ["## Points", "", "Slews are in ns and loads in pF, the deck's own load.", ""]
    points = frame.drop_duplicates("point")[["point", "group", "slew", "load", "reason"]]
    lines += [frame_table(points.assign(slew=[figure(value, 7) for value in points.slew],
                                        load=[figure(value, 7) for value in points.load]),
                          {"point": "Point", "group": "Timing group", "slew": "Slew", "load": "Load",
                           "reason": "Taken as"}), ""]

    lines += ["## Values", "", "Times are in ps and capacitances in fF.", ""]
    values = frame.assign(quantity=[QUANTITY_NAMES[name] for name in frame.quantity],
                          chosen=[figure(value, 6) for value in frame.chosen],
                          half=[figure(value, 6) for value in frame.half],
                          quarter=[figure(value, 6) for value in frame.quarter],
                          half_pct=[signed(value) for value in frame.half_pct],
                          quarter_pct=[signed(value) for value in frame.quarter_pct])
    lines += [frame_table(values, {"point": "Point", "edge": "Input edge", "quantity": "Quantity",
                                   "chosen": "Chosen", "half": "Half step", "quarter": "Quarter step",
                                   "half_pct": "Half %", "quarter_pct": "Quarter %"}), ""]

    lines += [
        "## Cost",
        "",
        f"Of the {simulated + cached} decks above, {simulated} ran in {core_seconds:.0f} core-seconds of ngspice "
        f"and {cached} came from the cache of earlier runs of the same decks. The table gives the core-seconds of each "
        f"step of `make test` before the rule, from `{shown(before_path)}` ({run_text(before)}), and with it, from "
        f"`{shown(after_path)}` ({run_text(after)}). The characterisation step is the tt run of the six cells, and "
        "the other characterisation steps are the CI samples." + (f" {note}" if note else ""),
        "",
    ]
    shown_costs = costs.assign(before=[figure(value, 5) for value in costs.before],
                               after=[figure(value, 5) for value in costs.after],
                               ratio=[figure(value, 3) for value in costs.ratio])
    lines += [frame_table(shown_costs, {"step": "Step", "before": "Before, core-s", "after": "After, core-s",
                                        "ratio": "After over before"}), ""]
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--config", default="configs/tt.toml", help="configuration whose groups the points take")
    parser.add_argument("--bench", default="build/bench/bench_maxstep_points.csv",
                        help="compared points of the maxstep bench")
    parser.add_argument("--before", default="reports/convergence_before.jsonl",
                        help="step records of make test before the rule")
    parser.add_argument("--after", default="reports/convergence_after.jsonl",
                        help="step records of make test with the rule")
    parser.add_argument("--output", default="reports/convergence.md")
    parser.add_argument("--note", default="", help="a sentence on the two runs, such as how the machine was shared")


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)
    before = read_step_records(arguments.before)
    after = read_step_records(arguments.after)
    config = load_config(arguments.config)

    # timing groups by the bench's row names
    kit = config_kit(config, arguments.build)
    groups, cells = {}, []
    for name in config["cells"]:
        cell = load_cell(Path("cells") / f"{name}.toml", kit.supplies)
        arcs = cell.timing_arcs()
        grids = {output: cell_grid(kit, name, output, config) for output in cell.outputs}
        cells.append((name, arcs, grids))
        groups.update({arc_row(name, arc): (arc.label, grids[arc.output].loads, 0.0) for arc in arcs})

    # Take a three-state output's own capacitance from the written baseline, whose index holds it
    written = sorted(library_folder(arguments.build, config).glob("*.lib"))
    if len(written) != 1:
        raise ReportError(f"{library_folder(arguments.build, config)} holds {len(written)} Liberty files, not one")
    library = reader.read(written[0])
    for row, (label, loads, _) in list(groups.items()):
        name, output = row.split()[:2]
        own = library.cell(kit.full_name(name)).pin(output).capacitance
        groups[row] = (label, loads, own if own is not None else 0.0)

    points = worst_points(read_bench_points(arguments.bench), groups) + middle_points(cells)
    started = child_seconds()
    frame, runner = measure_points(config, points, build=arguments.build, jobs=arguments.jobs)
    core_seconds = child_seconds() - started
    totals = summary(frame)
    text = render(command, commit, arguments.config, arguments.bench, frame, totals, cost(before, after),
                  arguments.before, arguments.after, before, after, core_seconds, runner.misses, runner.hits,
                  arguments.note)
    for row in totals.itertuples():
        print(f"  {row.quantity}: {row.values} values, worst {row.half:+.2f}% at half, {row.quarter:+.2f}% "
              f"at a quarter of the step, {100 * row.share:.0f}% of the bound")
    write_report(arguments.output, text, NAME)
    return 0
