"""Model sets against the kit"""

import statistics
from pathlib import Path

import pandas as pd

from emrix import bench
from emrix.characterize import model_set
from emrix.reports import (ReportError, commit_state, frame_table, number, opening, report_path, run_section, shown,
                           write_report)
from emrix.reports.extraction import spoken
from emrix.reports.kit_error import AGREEMENT_PCT, CLASSES, arc_classes, classify, percent, timing_groups
from emrix.reports.records import (MODEL_SET_RUNS, MODEL_SETS, check_items, configuration, kit_median_name, limit_of,
                                   read_reference, read_run, read_signoff, signoff_figure)

NAME = "model_sets"
LIBRARY = "sky130_fd_sc_hd"
VIEW = "extracted"
SIDES = tuple(MODEL_SETS)
RUN_KEYS = ("commit", "corner", "view", "library", "cells", "decks", "simulated_decks", "cached_decks",
            "core_seconds")
LIMITS = "signoff/emrix.limits.toml"
BOUND_KEY = "reference_extracted_pct"

# Fields that name one entry of signoff's reference csv
KEY = ["cell", "arc", "timing_type", "table", "index"]

# Output edge of each delay and slew table
EDGES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}

# Rows of the tables by class: the unate classes hold one edge, the others both
CLASS_EDGES = [("combinational rise", "rise"), ("combinational fall", "fall"), ("non-unate", "rise"),
               ("non-unate", "fall"), ("three-state", "rise"), ("three-state", "fall")]


def read_side(run, build):
    """The configuration, run record, signoff's figure and the classified entries of one model set at one corner."""
    build = Path(build)
    label = f"{run.corner} {run.models}"
    config, _, folder = configuration(run.config)
    run_path = build / "lib" / folder / "run.json"
    signoff_path = build / "signoff" / run.signoff / "report.json"
    reference_path = build / "signoff" / run.signoff / "models" / f"reference.{run.corner}.csv"
    only = " --only reference" if run.models == "older" else ""
    signoff_command = f"signoff run signoff/{run.signoff}.toml{only}"
    leave_out = f"or leave {run.corner} out with --corners"

    # Refuse a configuration that loads another model set or view than its side
    model_library, section = model_set(config).rsplit(" ", 1)
    if model_library != MODEL_SETS[run.models] or config["view"] != VIEW:
        raise ReportError(f"{run.config} loads {model_library} on the {config['view']} view, but the {run.models} "
                          f"side of the study is {MODEL_SETS[run.models]} on the {VIEW} view")

    # Read the run record
    print(f"report model_sets: {label}: reading {shown(run_path)}", flush=True)
    if not run_path.is_file():
        raise ReportError(f"{shown(run_path)} not found. Write the library with "
                          f"'python3 -m emrix characterize --config {run.config}', {leave_out}")
    record, library_file = read_run(run_path, RUN_KEYS)
    where = str(shown(run_path))
    for key in ("decks", "simulated_decks", "cached_decks"):
        number(record, key, where)
    for key, value in (("corner", run.corner), ("view", VIEW)):
        if record[key] != value:
            raise ReportError(f"{where} records {key} {record[key]!r}, not {value!r}")

    # Check signoff's judgement and take its figure
    print(f"report model_sets: {label}: reading {shown(signoff_path)}", flush=True)
    if not signoff_path.is_file():
        raise ReportError(f"{shown(signoff_path)} not found. Run '{signoff_command}', {leave_out}")
    signoff = read_signoff(signoff_path, record, library_file, run.signoff)
    figure_name = kit_median_name(run.corner, VIEW)
    figure = signoff_figure(signoff, figure_name, str(shown(signoff_path)))
    items = [item for item in check_items(signoff, "reference", str(shown(signoff_path)))
             if item["name"] == f"{run.corner}/{VIEW}"]
    if len(items) != 1:
        raise ReportError(f"{shown(signoff_path)}: {len(items)} reference items {run.corner}/{VIEW}, not one")

    # Read and classify the entries
    print(f"report model_sets: {label}: reading {shown(reference_path)}", flush=True)
    if not reference_path.is_file():
        raise ReportError(f"{shown(reference_path)} not found. Run '{signoff_command}' first")
    frame, other = read_reference(reference_path)
    twice = frame.duplicated(KEY)
    if twice.any():
        line = int(frame.index[twice.to_numpy()][0]) + 2
        raise ReportError(f"{shown(reference_path)}:{line}: a second entry of the same cell, arc, timing type, "
                          "table and index")
    print(f"report model_sets: {label}: reading {record['library']}", flush=True)
    try:
        library = bench.read_library(library_file)
    except bench.BenchError as error:
        raise ReportError(f"{record['library']}: {error}") from error
    frame = classify(frame, timing_groups(library, record["library"]), shown(reference_path))

    # Recompute signoff's median as a second calculation
    median = float(frame["error_pct"].abs().median())
    if abs(median - figure) > AGREEMENT_PCT:
        raise ReportError(f"the median |error| of {shown(reference_path)} is {median:.4f} %, "
                          f"but {shown(signoff_path)} gives {figure:.4f} % as {figure_name}")
    return {"run": run, "config": config, "model_library": model_library, "section": section, "record": record,
            "run_path": shown(run_path), "signoff": signoff, "status": items[0]["status"],
            "digest": signoff["inputs"][str(record["library"])], "figure": figure, "median": median,
            "entries": frame, "other": other, "library": library}


def group_classes(library, where):
    """The arc class of each timing group of a library at each output edge, by the bench's name of the group."""
    classes = arc_classes(timing_groups(library, where))
    found = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timing:
                when = timing.when.replace(" ", "")
                named = {tuple(sorted(classes[(cell.name, pin.name, related, when, timing.timing_type)].items()))
                         for related in timing.related_pin.split()
                         if (cell.name, pin.name, related, when, timing.timing_type) in classes}
                if len(named) != 1:
                    raise ReportError(f"{where}: {cell.name} {pin.name} from {timing.related_pin} "
                                      f"{timing.timing_type} has no single arc class")
                found[bench.group_row(cell.name, pin.name, timing)] = dict(named.pop())
    return found


def drift(combined, older, corner, where):
    """Every delay and slew point of the older set's library against the combined set's, with its class and edge.

    The bench compares the two libraries, so a three-state output is compared at
    equal deck loads, the index less each side's own capacitance, and a time is
    taken against the combined value or 40 ps, whichever is larger. A delay or
    slew table on one side only fails.
    """
    model_sets = tuple(f"{MODEL_SETS[side]} {corner}" for side in SIDES)

    # Let either side leave out output_current vectors, which this report does not compare
    groups = frozenset(bench.group_row(cell.name, pin.name, timing) for library in (combined, older)
                       for cell in library.cells.values() for pin in cell.pins.values() for timing in pin.timing)
    try:
        comparison = bench.compare(combined, older, corner, corner, left_out=(groups, groups), views=(VIEW, VIEW),
                                   models=model_sets)
    except bench.BenchError as error:
        raise ReportError(f"{where}: {error}") from error
    classes = group_classes(combined, where)
    rows = []
    for row, table, kind, slew, load, old, new, pct, _ in comparison.points:
        if kind not in ("delay", "slew"):
            continue
        if row not in classes:
            raise ReportError(f"{where}: {row} has no timing group in the combined library")
        edge = EDGES[table]
        rows.append({"row": row, "table": table, "kind": kind, "class": classes[row][edge], "edge": edge,
                     "slew": slew, "load": load, "combined": old, "older": new, "pct": pct})
    if not rows:
        raise ReportError(f"{where}: no delay or slew point to compare")
    return pd.DataFrame(rows), comparison


def median_and_worst(values):
    """Points, median and worst of signed percentages; the worst is the largest in size, the first of equals."""
    values = [float(value) for value in values]
    if not values:
        return 0, None, None
    return len(values), statistics.median(values), max(values, key=abs)


def drift_rows(points):
    """Median and worst drift of delay and slew for each arc class and output edge that holds a point."""
    rows = []
    for name, edge in CLASS_EDGES:
        part = points[(points["class"] == name) & (points["edge"] == edge)]
        row = {"class": name, "edge": edge}
        for kind in ("delay", "slew"):
            count, median, worst = median_and_worst(part[part["kind"] == kind]["pct"])
            row.update({f"{kind}_points": count, f"{kind}_median": median, f"{kind}_worst": worst})
        if row["delay_points"] or row["slew_points"]:
            rows.append(row)
    return rows


def error_rows(sides):
    """Signed median and median |error| of each model set for each arc class, output edge and kind.

    A class, edge and kind without an entry on either side has no row.
    """
    rows = []
    for name, edge in CLASS_EDGES:
        for kind in ("delay", "slew"):
            row = {"class": name, "edge": edge, "kind": kind}
            for side in SIDES:
                entries = sides[side]["entries"]
                errors = entries[(entries["class"] == name) & (entries["edge"] == edge)
                                 & (entries["kind"] == kind)]["error_pct"]
                row.update({f"{side}_entries": len(errors),
                            f"{side}_median": float(errors.median()) if len(errors) else None,
                            f"{side}_median_abs": float(errors.abs().median()) if len(errors) else None})
            if any(row[f"{side}_entries"] for side in SIDES):
                rows.append(row)
    return rows


def conclusion(corner, sides, bound):
    """Which model set lies nearer the kit at a corner, by how much, and which meets the bound."""
    combined, older = (sides[side]["figure"] for side in SIDES)
    if combined == older:
        words = [f"At {corner} both model sets lie equally far from the kit, at {combined:.1f} %."]
    else:
        near, far = ("combined", "older") if combined < older else ("older", "combined")
        words = [f"At {corner} the {near} model set lies nearer the kit's tables, with a kit median of "
                 f"{sides[near]['figure']:.1f} % against {sides[far]['figure']:.1f} % for the {far} set, "
                 f"{abs(combined - older):.1f} points nearer."]
    meeting = [side for side in SIDES if sides[side]["figure"] <= bound]
    if len(meeting) == 2:
        words.append(f"Both sets meet the bound of {bound:g} %.")
    elif meeting:
        other = next(side for side in SIDES if side not in meeting)
        words.append(f"The {meeting[0]} set meets the bound of {bound:g} % and the {other} set does not.")
    else:
        words.append(f"Neither set meets the bound of {bound:g} %.")
    return " ".join(words)


def shown_percent(value):
    return "none" if value is None else percent(value)


def shown_size(value):
    return "none" if value is None else f"{value:.1f} %"


def corner_section(entry, bound):
    """The kit medians, the errors by class, the drift between the sets and the conclusion of one corner."""
    corner, sides, points, comparison = entry["corner"], entry["sides"], entry["points"], entry["comparison"]
    medians = pd.DataFrame([{
        "side": side, "models": f"`{sides[side]['model_library']}` {sides[side]['section']}",
        "entries": len(sides[side]["entries"]), "figure": f"{sides[side]['figure']:.3f} %",
        "median": f"{sides[side]['median']:.3f} %",
        "signed": percent(float(sides[side]["entries"]["error_pct"].median())),
        "bound": "yes" if sides[side]["figure"] <= bound else "no", "other": sides[side]["other"],
        "status": sides[side]["status"]}
        for side in SIDES])
    errors = pd.DataFrame([{**row, **{f"{side}_{name}": (shown_size if name == "median_abs" else shown_percent)(
        row[f"{side}_{name}"]) for side in SIDES for name in ("median", "median_abs")}} for row in error_rows(sides)])
    drifts = pd.DataFrame([{**row, **{f"{kind}_{name}": shown_percent(row[f"{kind}_{name}"])
                                      for kind in ("delay", "slew") for name in ("median", "worst")}}
                           for row in drift_rows(points)])
    lines = [
        f"## Corner {corner}",
        "",
        "### Kit median",
        "",
        frame_table(medians, {"side": "Model set", "models": "Model library", "entries": "Entries",
                              "figure": "Kit median, signoff's figure", "median": "The same median from the csv",
                              "signed": "Median error", "bound": f"Within {bound:g} %",
                              "other": "Other entries", "status": "signoff's reference item"},
                    right=("entries", "figure", "median", "signed", "other")),
        "",
        "### Error by arc class and edge",
        "",
        frame_table(errors, {"class": "Class", "edge": "Output edge", "kind": "Kind",
                             "combined_entries": "Combined entries", "combined_median": "Combined median",
                             "combined_median_abs": "Combined median |error|", "older_entries": "Older entries",
                             "older_median": "Older median", "older_median_abs": "Older median |error|"},
                    right=("combined_entries", "combined_median", "combined_median_abs", "older_entries",
                           "older_median", "older_median_abs")),
        "",
        "### Drift from the combined to the older set",
        "",
        frame_table(drifts, {"class": "Class", "edge": "Output edge", "delay_points": "Delay points",
                             "delay_median": "Delay median", "delay_worst": "Delay worst",
                             "slew_points": "Slew points", "slew_median": "Slew median", "slew_worst": "Slew worst"},
                    right=("delay_points", "delay_median", "delay_worst", "slew_points", "slew_median",
                           "slew_worst")),
        "",
    ]
    if comparison.own:
        own = pd.DataFrame([{"pin": row, "combined": f"{old * 1e3:.4f}", "older": f"{new * 1e3:.4f}"}
                            for row, old, new in comparison.own])
        lines += ["The tables of each pin below are compared at equal deck loads, the written index less the pin's "
                  "own capacitance in each library.", "",
                  frame_table(own, {"pin": "Pin", "combined": "Combined C_Z (fF)", "older": "Older C_Z (fF)"},
                              right=("combined", "older")), ""]
    outside = [(row, table, slew, load) for row, table, kind, slew, load in comparison.outside
               if kind in ("delay", "slew")]
    if outside:
        named = pd.DataFrame([{"row": row, "table": table, "slew": f"{slew:.7g}",
                               "load": "" if load is None else f"{load:.7g}"} for row, table, slew, load in outside])
        lines += [f"{len(outside)} points of the combined set's tables lie outside the older set's tables, so they "
                  "were not compared. The lookup never extrapolates.", "",
                  frame_table(named, {"row": "Timing group", "table": "Table", "slew": "Slew (ns)",
                                      "load": "Deck load (pF)"}), ""]
    return lines


def render(command, commit, corners, left_out, bound):
    """Markdown of both model sets at every corner covered."""
    sides = [side for entry in corners for side in entry["sides"].values()]
    run_rows = [{
        "corner": side["run"].corner, "side": side["run"].models, "config": f"`{side['run'].config}`",
        "models": f"`{side['model_library']}` {side['section']}", "record": f"`{side['run_path']}`",
        "commit": f"`{side['record']['commit']}`", "decks": side["record"]["decks"],
        "simulated": side["record"]["simulated_decks"], "cached": side["record"]["cached_decks"],
        "core": f"{side['record']['core_seconds']:.0f}", "signoff": f"`signoff/{side['run'].signoff}.toml`",
        "judged": f"SHA-256 `{side['digest'][:12]}`"} for side in sides]
    names = [entry["corner"] for entry in corners]
    covered = f"It covers the corners {spoken(names)}"
    covered += f" and leaves out {spoken(left_out)}, as --corners asks." if left_out else "."
    commands = [f"python3 -m emrix characterize --config {side['run'].config}" for side in sides]
    for name in dict.fromkeys(side["run"].signoff for side in sides):
        older = any(side["run"].signoff == name and side["run"].models == "older" for side in sides)
        commands.append(f"signoff run signoff/{name}.toml" + (" --only reference" if older else ""))
    commits = sorted({str(side["record"]["commit"]) for side in sides})

    lines = [
        *opening(command, commit, "Model sets of the hd cells against the kit"),
        f"The sky130A kit ships two device model sets with the sections tt, ss and ff: `{MODEL_SETS['combined']}`, "
        f"which every library that EMRIX writes loads, and the older `{MODEL_SETS['older']}`. This report shows which "
        f"of the two the kit's own tables of the {LIBRARY} cells follow at each corner. Both sides run the six cells "
        "on the extracted view, each cell's layout extracted by Magic with capacitance only, on the same grid and "
        f"with the same decks and ngspice initialisation, so that only the model library differs. {covered}",
        "",
        "Each entry is one delay or slew table entry that signoff's reference check compared with the kit's table "
        "of the same corner, and its error is (own - kit) / |kit|, so a negative error means that the written table "
        "is faster than the kit's. The kit median is the median |error| of all entries, the figure that signoff "
        f"bounds at {bound:g} % on the extracted view. Each entry takes the arc class of its timing group, as in the "
        "kit error report.",
        "",
        "The drift is the older set's change in percent of the combined set's, read from the two written libraries "
        "through one reader at the same points, as the bench reads them. A time is taken against the combined value "
        "or 40 ps, whichever is larger, so that a delay near zero does not swamp the worst. A three-state output "
        "is compared at equal deck loads, since its load index holds its own capacitance, which differs between "
        "the sets. The worst is the drift of largest size, with its sign.",
        "",
        "The report reads the run record of each library, signoff's `report.json` and `models/reference.CORNER.csv` "
        "of each signoff configuration, and each written library. It fails when any of them is missing or "
        "unreadable, when a configuration loads another model library than its side, when signoff judged another "
        "library than the run wrote, or when its own median |error| differs from signoff's figure by more than "
        f"{AGREEMENT_PCT:g} %. signoff's arcs check would simulate the older set's libraries with the combined "
        "models, so the study runs only its reference check on them. The plain view of each corner stands in the "
        "extraction report.",
        "",
        *run_section([*commands, command]),
        "signoff's report holds the SHA-256 digest of every file it read, and the report checks that each written "
        "library still has it. A run record gives the core-seconds of the run that last wrote its library. Where "
        "that run read its decks from the cache, as a bench after the characterisation does, an earlier run spent "
        "the ngspice time.",
        "",
        frame_table(pd.DataFrame(run_rows), {
            "corner": "Corner", "side": "Model set", "config": "Configuration", "models": "Model library",
            "record": "Run record", "commit": "Commit", "decks": "Decks", "simulated": "Simulated",
            "cached": "From the cache", "core": "ngspice core-seconds", "signoff": "Signoff configuration",
            "judged": "signoff judged"}, right=("decks", "simulated", "cached", "core")),
        "",
    ]
    if len(commits) > 1:
        lines += [f"The libraries were written at the commits {', '.join(commits)}, so a drift holds the changes "
                  "between those commits as well as those of the models.", ""]
    for entry in corners:
        lines += corner_section(entry, bound)
    lines += ["## Conclusion", ""]
    lines += [f"- {conclusion(entry['corner'], entry['sides'], bound)}" for entry in corners]
    lines.append("")
    return "\n".join(lines)


def add_arguments(parser):
    corners = list(dict.fromkeys(run.corner for run in MODEL_SET_RUNS[LIBRARY]))
    parser.add_argument("--corners", nargs="+", choices=corners, default=corners,
                        help=f"corners to report (default {' '.join(corners)})")
    parser.add_argument("--output", help=f"report to write (default {report_path(NAME, LIBRARY)})")


def write(arguments, command):
    """Read both model sets of every corner asked for, compare them and write the text."""
    commit = commit_state(arguments.allow_changes)
    runs = MODEL_SET_RUNS[LIBRARY]
    every = list(dict.fromkeys(run.corner for run in runs))
    names = [name for name in every if name in arguments.corners]
    left_out = [name for name in every if name not in arguments.corners]
    bound = limit_of(LIMITS, BOUND_KEY)

    # Read every record before anything is written
    corners = []
    for name in names:
        sides = {run.models: read_side(run, arguments.build) for run in runs if run.corner == name}
        where = f"{sides['combined']['record']['library']} against {sides['older']['record']['library']}"
        print(f"report model_sets: {name}: comparing {where}", flush=True)
        points, comparison = drift(sides["combined"]["library"], sides["older"]["library"], name, where)
        corners.append({"corner": name, "sides": sides, "points": points, "comparison": comparison})
        print(f"report model_sets: {name}: {len(points)} delay and slew points; "
              + conclusion(name, sides, bound), flush=True)

    write_report(Path(arguments.output or report_path(NAME, LIBRARY)),
                 render(command, commit, corners, left_out, bound), NAME)
    return 0
