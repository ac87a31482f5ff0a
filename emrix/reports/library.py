"""Library of one configuration"""

import os
from pathlib import Path

import pandas as pd

from emrix import lint, reader
from emrix.playback import CHARGE_PCT, ERROR_PCT, ERROR_PS
from emrix.receiver import ERROR_FF, ERROR_PCT as RECEIVER_PCT
from emrix.reports import ReportError, frame_table, number, opening, report_path, run_section, shown, write_report
from emrix.reports.records import (PLAYBACK_SUMMARY_KEYS, RECEIVER_SUMMARY_KEYS, add_config_arguments,
                                   check_items, configuration, judged_configuration, kit_of, move_sign,
                                   pending_rows, pin_limits, read_library, read_proof, read_reference, read_run,
                                   read_signoff, reference_bound, signoff_figure)

NAME = "library"
DISABLE_KINDS = ("cell_rise", "cell_fall")


def full_names(cells, kit, errors, where):
    """Kit names of the run's cells, each with entries in the reference and no others there."""
    present = set(errors["cell"])
    names = {cell: kit.full_name(cell) for cell in cells}
    missing = [name for name in names.values() if name not in present]
    if missing:
        raise ReportError(f"{where} holds no entries of {', '.join(missing)}")
    extra = sorted(present - set(names.values()))
    if extra:
        raise ReportError(f"{where} holds cells the run did not make: {', '.join(extra)}")
    return names


def error_rows(errors, names, where):
    """Count and median |error| of the delay and of the slew entries of each cell and of all cells."""
    rows = []
    for label, members in [(name, errors[errors["cell"] == name]) for name in names.values()] + [
            ("All cells", errors[errors["cell"].isin(names.values())])]:
        row = {"cell": label}
        for kind in ("delay", "slew"):
            values = members.loc[members["kind"] == kind, "error_pct"].abs()
            if values.empty:
                raise ReportError(f"{where}: {label} has no {kind} entries")
            row.update({f"{kind}_entries": len(values), f"{kind}_median": f"{values.median():.1f} %"})
        rows.append(row)
    return pd.DataFrame(rows)


def cell_rows(library, names):
    """Outputs, timing groups and grid size of each cell of the written library."""
    rows = []
    for name in names.values():
        cell = library.cell(name)
        outputs, groups, grids = [], {}, set()
        for pin in cell.pins.values():
            if pin.direction != "output":
                continue
            outputs.append(pin.name)
            for timing in pin.timing:
                groups[timing.timing_type] = groups.get(timing.timing_type, 0) + 1
                grids |= {(len(table.slews), len(table.loads)) for kind, table in timing.tables.items()
                          if kind.startswith("cell_") and table.values.ndim == 2}
        rows.append({"cell": name, "outputs": ", ".join(outputs),
                     "groups": ", ".join(f"{count} {kind}" for kind, count in sorted(groups.items())),
                     "grid": ", ".join(f"{slews} by {loads}" for slews, loads in sorted(grids))})
    return pd.DataFrame(rows)


def check_rows(signoff):
    rows = []
    for name, check in signoff["checks"].items():
        items = check.get("items", []) if isinstance(check, dict) else []
        rows.append({"check": name, "status": check.get("status", "missing") if isinstance(check, dict) else "missing",
                     "items": len(items),
                     "failed": sum(1 for item in items if isinstance(item, dict) and item.get("status") == "fail")})
    return pd.DataFrame(rows)


def class_rows(summary, where, quantities):
    """Points, worst and median of each class of a proof, in percent."""
    rows = []
    for entry in summary["classes"] if isinstance(summary["classes"], list) else []:
        place = f"{where}: class {entry.get('class')} {entry.get('edge')}"
        row = {"class": entry.get("class"), "edge": entry.get("edge"), "points": number(entry, "points", place)}
        for quantity in quantities:
            row[quantity] = f"{number(entry, quantity, place):.2f} %"
        rows.append(row)
    if not rows:
        raise ReportError(f"{where}: no class rows")
    return pd.DataFrame(rows)


def left_out_text(groups, pending, config_path):
    """The timing groups written without vectors, each of which must stand in the list of open items."""
    if not groups:
        return "Every timing group except three_state_disable carries output_current vectors."
    unlisted = [group for group in groups if not any(group in row for row in pending)]
    if unlisted:
        raise ReportError(f"{config_path} writes {', '.join(unlisted)} without vectors, but signoff/pending "
                          "names no such group")
    names = ", ".join(f"`{group}`" for group in groups)
    return (f"{len(groups)} timing groups are written without output_current vectors, as the run configuration "
            f"says, and stand in `signoff/pending` by name: {names}.")


def disable_groups(cell, where):
    """three_state_disable groups of a cell by output, related pin and when."""
    groups = {}
    for pin in cell.pins.values():
        for timing in pin.timing:
            if timing.timing_type != "three_state_disable":
                continue
            key = (pin.name, timing.related_pin, timing.when)
            if key in groups:
                raise ReportError(f"{where}: two disable groups of {key[0]} from {key[1]} when {key[2] or 'always'}")
            groups[key] = timing
    return groups


def load_means(timing, kind, where):
    """Slew index, mean over the loads and spread over the loads of one table."""
    if kind not in timing.tables:
        raise ReportError(f"{where}: no {kind} table")
    table = timing.tables[kind]
    values = table.values
    if table.axis("slew") != 0 or table.axis("load") != 1 or not values.size:
        raise ReportError(f"{where}: {kind} is not a slew by load table")
    return table.slews, values.mean(axis=1), values.max(axis=1) - values.min(axis=1)


def disable_rows(written, kit, written_unit=1e-9, kit_unit=1e-9):
    """Each disable table of a written cell beside the kit's, at every slew that both index.

    written and kit are cells that the reader has read, and each unit is the
    library's time unit in seconds. A written group is matched with the kit's group
    of the same output, related pin and when, or else with the kit's group that has
    no when. Returns rows with slews in ns and times in ps, and the written slews
    in ns that the kit does not index.
    """
    own_groups = disable_groups(written, "written library")
    kit_groups = disable_groups(kit, "kit library")
    if not own_groups:
        raise ReportError("the written library holds no three_state_disable group")
    rows, unmatched = [], set()
    for (output, related, when), timing in sorted(own_groups.items()):
        kinds = [kind for kind in DISABLE_KINDS if kind in timing.tables]
        if not kinds:
            raise ReportError(f"written disable group of {output} when {when or 'always'} holds no delay table")
        match = kit_groups.get((output, related, when)) or kit_groups.get((output, related, ""))
        if match is None:
            raise ReportError(f"the kit has no disable group of {output} from {related} to set beside "
                              f"the written group when {when or 'always'}")
        for kind in kinds:
            where = f"{output} from {related} when {when or 'always'}"
            slews, means, spreads = load_means(timing, kind, f"written {where}")
            kit_slews, kit_means, kit_spreads = load_means(match, kind, f"kit {where}")
            kit_slews = kit_slews * kit_unit / 1e-9
            for slew, mean, spread in zip(slews * written_unit / 1e-9, means, spreads):
                found = [index for index, point in enumerate(kit_slews) if abs(point - slew) <= 1e-6 * slew]
                if not found:
                    unmatched.add(float(slew))
                    continue
                index = found[0]
                rows.append({"group": when or "always", "table": kind, "slew": float(slew),
                             "written": float(mean) * written_unit / 1e-12,
                             "kit": float(kit_means[index]) * kit_unit / 1e-12,
                             "written_spread": float(spread) * written_unit / 1e-12,
                             "kit_spread": float(kit_spreads[index]) * kit_unit / 1e-12})
    if not rows:
        raise ReportError("no slew of a written disable table is in the kit's index")
    return rows, sorted(unmatched)


def ratio(written, kit):
    return f"{written / kit:.2f}" if kit else "none"


def disable_section(written, cell, kit):
    """The disable groups of a written cell beside the kit's shipped tables, per slew.

    The kit's values are read for this comparison alone and never enter the model.
    """
    shipped = kit.shipped_liberty
    if not Path(shipped).is_file():
        raise ReportError(f"{shipped} not found")
    print(f"report library: reading the disable groups of {cell} in {shipped}", flush=True)
    try:
        kit_library = reader.parse_cells(reader.read_text(shipped), [cell], shipped)
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error
    try:
        rows, unmatched = disable_rows(written.cell(cell), kit_library.cell(cell), written.si("time"),
                                       kit_library.si("time"))
    except reader.LibertyError as error:
        raise ReportError(f"disable groups of {cell}: {error}") from error
    frame = pd.DataFrame(rows)
    shown_rows = frame.assign(slew=[f"{value:g}" for value in frame.slew],
                              written=[f"{value:.1f}" for value in frame.written],
                              kit=[f"{value:.1f}" for value in frame.kit],
                              difference=[f"{mine - theirs:+.1f}" for mine, theirs in zip(frame.written, frame.kit)],
                              ratio=[ratio(mine, theirs) for mine, theirs in zip(frame.written, frame.kit)])
    left_out = ""
    if unmatched:
        names = [f"{slew:g}" for slew in unmatched]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        left_out = f" The written slews {listed} ns have no row in the kit's table and are left out."
    where = str(shipped)
    if os.environ.get("PDK_ROOT") and Path(shipped).is_relative_to(os.environ["PDK_ROOT"]):
        where = f"$PDK_ROOT/{Path(shipped).relative_to(os.environ['PDK_ROOT'])}"
    return [
        "## Disable groups against the kit",
        "",
        f"A three_state_disable delay of {cell} ends when the current that the driver sends into Z, held at the rail "
        "opposite its driven level, has fallen to 10% of its driven value. The kit does not say how it times these "
        "groups, so this comparison is a report and not a gate. The kit's values come from its shipped Liberty of "
        f"the corner, `{where}`, and are read for this table only.",
        "",
        "The kit writes one disable group for both levels of A, so each written group stands beside the kit's table "
        "of the same edge. Each value is the mean over the loads of its table at one slew. Over the loads the "
        f"written values vary by at most {frame.written_spread.max():.2f} ps and the kit's by at most "
        f"{frame.kit_spread.max():.2f} ps. The ratio is the written value over the kit's.{left_out}",
        "",
        frame_table(shown_rows, {"group": "When", "table": "Table", "slew": "Slew (ns)", "written": "EMRIX (ps)",
                                 "kit": "Kit (ps)", "difference": "Difference (ps)", "ratio": "Ratio"}),
        "",
    ]


def limit_rows(limits, base, base_name):
    """Each limit beside the base corner's, with the sign of its move."""
    rows = []
    for key in sorted(limits):
        if key not in base:
            raise ReportError(f"{' '.join(key)} has no value at {base_name} to compare with")
        rows.append({"cell": key[0], "pin": key[1], "limit": key[2], "base": f"{base[key]:.7g}",
                     "value": f"{limits[key]:.7g}", "move": move_sign(base[key], limits[key])})
    return pd.DataFrame(rows)


def add_arguments(parser):
    add_config_arguments(parser, NAME, signoff=True)
    parser.add_argument("--base-config", help="configuration of the base corner whose limits a corner's stand "
                                              "beside (default the base corner's full run)")
    parser.add_argument("--pending", default="signoff/pending", help="list of open items")


def write(arguments, command):
    commit, config, library, folder, signoff_config = judged_configuration(arguments)
    corner, run_name = config["corner"], folder.name
    build = Path(arguments.build)
    kit = kit_of(config, build)

    # Read the run and its proofs
    run_path = build / "lib" / folder / "run.json"
    print(f"report library: reading {shown(run_path)}", flush=True)
    run, library_file = read_run(run_path)
    if run["corner"] != corner:
        raise ReportError(f"{shown(run_path)} records corner {run['corner']}, not {corner}")
    playback_path = build / "playback" / folder / "playback.json"
    receiver_path = build / "receiver" / folder / "receiver.json"
    print(f"report library: reading {shown(playback_path)} and {shown(receiver_path)}", flush=True)
    playback = read_proof(playback_path, PLAYBACK_SUMMARY_KEYS, run, run_path)
    receiver = read_proof(receiver_path, RECEIVER_SUMMARY_KEYS, run, run_path)

    # Check signoff's judgement
    signoff_path = build / "signoff" / signoff_config / "report.json"
    reference_path = build / "signoff" / signoff_config / "models" / f"reference.{corner}.csv"
    print(f"report library: reading {shown(signoff_path)} and {shown(reference_path)}", flush=True)
    signoff = read_signoff(signoff_path, run, library_file, signoff_config)
    figure = f"kit_median_error_{corner}_plain_pct"
    median = signoff_figure(signoff, figure, str(shown(signoff_path)))
    bound = reference_bound(library.limits)
    errors, other = read_reference(reference_path)
    names = full_names(run["cells"], kit, errors, shown(reference_path))
    pending = pending_rows(arguments.pending)

    # Read and lint the library
    print(f"report library: reading and linting {run['library']}", flush=True)
    written = read_library(library_file)
    if sorted(written.cells) != sorted(names.values()):
        raise ReportError(f"{run['library']} holds {sorted(written.cells)}, but {shown(run_path)} names "
                          f"{sorted(run['cells'])}")
    if "default_operating_conditions" not in written.attributes:
        raise ReportError(f"{run['library']}: no default_operating_conditions")
    try:
        written.si("current")
        findings = lint.findings_of(written)
    except (reader.LibertyError, lint.LintError) as error:
        raise ReportError(f"{run['library']}: {error}") from error

    # Require an open item of each failed arc
    failed_arcs = [item for item in check_items(signoff, "arcs", shown(signoff_path)) if item["status"] == "fail"]
    unlisted = [item["name"] for item in failed_arcs if not item.get("pending")]
    if unlisted:
        raise ReportError(f"{shown(signoff_path)}: failed arcs with no row in signoff/pending: {', '.join(unlisted)}")
    reference_items = [item for item in check_items(signoff, "reference", shown(signoff_path))]
    missing_text = [item["name"] for item in reference_items if "text" not in item]
    if missing_text:
        raise ReportError(f"{shown(signoff_path)}: reference items without their text: {', '.join(missing_text)}")

    summary = playback["summary"]
    charge = summary["worst_charge"]
    charge_error = number(charge, "error_pct", f"{shown(playback_path)}: worst_charge")
    receiver_misses = len(receiver["summary"]["failed"]) + len(receiver["summary"]["pin_failed"])
    commands = [f"python3 -m emrix {verb} --config {arguments.config}" for verb in ("characterize", "playback",
                                                                                      "receivers")]
    commands += [f"python3 -m emrix lint --strict {run['library']}", f"signoff run signoff/{signoff_config}.toml",
                 command]
    item_rows = pd.DataFrame([
        ("Commit", f"`{run['commit']}`"), ("ngspice", run["ngspice"]), ("Cells", ", ".join(map(str, run["cells"]))),
        ("Library", f"`{run['library']}`"), ("Decks", run["decks"]), ("Points", run["transients"]),
        ("Decks simulated and from the cache", f"{run['simulated_decks']} and {run['cached_decks']}"),
        ("ngspice workers", run["jobs"]), ("Characterisation core-seconds", run["core_seconds"]),
        ("Playback core-seconds", playback["core_seconds"]), ("Receiver proof core-seconds", receiver["core_seconds"]),
        ("Characterisation wall time", f"{run['wall_seconds']} s")], columns=["item", "value"])
    playback_rows = class_rows(summary, shown(playback_path), ("delay_worst_pct", "delay_median_pct",
                                                                "slew_worst_pct", "slew_median_pct"))
    receiver_rows = class_rows(receiver["summary"], shown(receiver_path), ("worst_pct", "median_pct"))

    lines = [
        *opening(command, commit, f"The {library.name} library at {run_name}"),
        f"This report gives the library that EMRIX wrote from `{arguments.config}` at "
        f"{written.attributes['default_operating_conditions']}, with its proofs, its lint and signoff's judgement. "
        f"The figures come from {shown(run_path)}, {shown(playback_path)}, {shown(receiver_path)}, "
        f"{shown(signoff_path)}, {shown(reference_path)} and the written library as it stands.",
        "",
        *run_section(commands, "The commit and the ngspice version are those that run.json recorded for the "
                               "characterisation."),
        frame_table(item_rows, {"item": "Item", "value": "Value"}),
        "",
        "A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the "
        "ngspice processes that each command ran, so decks taken from the cache add none.",
        "",
        "## Cells",
        "",
        frame_table(cell_rows(written, names), {"cell": "Cell", "outputs": "Outputs", "groups": "Timing groups",
                                                "grid": "Grid (slews by loads)"}),
        "",
        "## Error against the kit",
        "",
        "Each entry is |own - kit| / |kit| of one table entry, as signoff's reference check lists it. Delay covers "
        "cell_rise and cell_fall, slew covers rise_transition and fall_transition.",
        "",
        frame_table(error_rows(errors, names, shown(reference_path)), {
            "cell": "Cell", "delay_entries": "Delay entries", "delay_median": "Delay median",
            "slew_entries": "Slew entries", "slew_median": "Slew median"}),
        "",
    ]
    if other:
        lines += [f"{other} entries of other tables in {shown(reference_path)} are not counted above.", ""]

    lines += [
        "## Signoff",
        "",
        f"`signoff run signoff/{signoff_config}.toml` ended with the verdict {signoff['verdict']}. It gives a kit "
        f"median error of {median:.2f} % at {corner} ({figure}), the median |error| of every delay and slew entry "
        f"against the kit's {corner} tables, where the bound is {bound:g} %. The checks below cover every corner of "
        "that configuration.",
        "",
        frame_table(pd.DataFrame([{"name": item["name"], "text": item["text"]} for item in reference_items]),
                    {"name": "Reference item", "text": "What signoff says"}),
        "",
        frame_table(check_rows(signoff), {"check": "Check", "status": "Status", "items": "Items", "failed": "Failed"}),
        "",
    ]
    if failed_arcs:
        lines += [
            "The arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason starts as "
            "shown.",
            "",
            frame_table(pd.DataFrame([{"name": item["name"], "text": item.get("text", ""),
                                       "pending": item["pending"].split(". ")[0][:120]} for item in failed_arcs]),
                        {"name": "Item", "text": "What signoff saw", "pending": "Open under"}),
            "",
        ]
    lines += [
        f"The verdict covers the cells in the library. The {len(pending)} open items of the project stand in "
        f"{arguments.pending}.",
        "",
        "## Proofs",
        "",
        "The playback drives the vector interpolated at four unseen points of each timing group into the point's "
        "total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond "
        f"{ERROR_PCT:g} % or {ERROR_PS:g} ps, whichever is larger. {len(summary['failed'])} points missed.",
        "",
        frame_table(playback_rows, {"class": "Arc class", "edge": "Output edge", "points": "Points",
                                    "delay_worst_pct": "Delay worst", "delay_median_pct": "Delay median",
                                    "slew_worst_pct": "Slew worst", "slew_median_pct": "Slew median"}),
        "",
        "The charge of each vector is compared with its load index times VDD, in the library's current_unit of "
        f"{written.units['current']}. The worst vector is {charge.get('cell')} {charge.get('group')} "
        f"{charge.get('kind')} at {charge_error:+.2f} %, and {len(summary['charge_failed'])} vectors lie outside the "
        f"bound of {CHARGE_PCT:g} %.",
        "",
        "The receiver proof compares every written receiver capacitance at four unseen points of each group with an "
        f"independent deck. A value misses beyond {RECEIVER_PCT:g} % or {ERROR_FF:g} fF, whichever is larger. "
        f"{receiver_misses} values or pin tables missed.",
        "",
        frame_table(receiver_rows, {"class": "Pin class", "edge": "Input edge", "points": "Values",
                                    "worst_pct": "Worst", "median_pct": "Median"}),
        "",
        left_out_text(config.get("ccs_left_out", []), pending, arguments.config),
        "",
        "## Lint",
        "",
        f"`python3 -m emrix lint --strict` gives {len(findings)} findings on the written library.",
        "",
    ]
    if findings:
        lines += [f"- {finding}" for finding in findings] + [""]

    if library.disable_cell and library.disable_cell in run["cells"]:
        lines += disable_section(written, kit.full_name(library.disable_cell), kit)

    # Set the limits beside the base corner's
    if corner != library.base:
        base_config = arguments.base_config or next(item.config for item in library.corners
                                                    if item.name == library.base)
        _, _, base_folder = configuration(base_config)
        base_run_path = build / "lib" / base_folder / "run.json"
        base_run, base_file = read_run(base_run_path, ("library",))
        print(f"report library: reading the limits of {base_run['library']}", flush=True)
        base_limits = pin_limits(read_library(base_file), base_run["library"])
        rows = limit_rows(pin_limits(written, run["library"]), base_limits, library.base)
        lines += [
            f"## Limits against {library.base}",
            "",
            f"Each limit of this library beside the same limit of the {library.base} library `{base_run['library']}`, "
            "with the sign of its move. max_capacitance is in pF and max_transition in ns.",
            "",
            frame_table(rows, {"cell": "Cell", "pin": "Pin", "limit": "Limit", "base": library.base,
                               "value": run_name, "move": "Move"}),
            "",
        ]
    write_report(arguments.output or report_path(NAME, library.name, run_name), "\n".join(lines), NAME)
    return 0
