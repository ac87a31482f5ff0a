"""Enable study of the three-state cells"""

from pathlib import Path

import pandas as pd

from emrix import decks, enable, reader
from emrix.cells import CellError, load_cell
from emrix.characterize import ConfigError, config_kit, narrow, run_name
from emrix.kit import KitError
from emrix.measure import MeasureError
from emrix.reports import (ReportError, commit_state, frame_table, opening, report_path, run_section, shown,
                           write_report)
from emrix.reports.records import configuration, read_run
from emrix.runs import RunError

NAME = "enable"
RUN_KEYS = ("commit", "corner", "library", "cells")

# Every configuration that writes a library with a three-state cell, by cell library and corner
CONFIGS = ("configs/tt.toml", "configs/ss.toml", "configs/ff.toml", "configs/tt_extracted.toml",
           "configs/ss_extracted.toml", "configs/ff_extracted.toml", "configs/hdll_tt.toml", "configs/hdll_ss.toml",
           "configs/hdll_ff.toml", "configs/ihp_typ.toml", "configs/ihp_slow.toml", "configs/ihp_fast.toml")


def three_state_cells(config, kit):
    """Names of the configuration's cells that have a three-state output."""
    names = []
    for name in config["cells"]:
        try:
            cell = load_cell(Path("cells") / f"{name}.toml", kit.supplies)
        except CellError as error:
            raise ReportError(str(error)) from error
        if any(pin.three_state for pin in cell.pins.values()):
            names.append(name)
    return names


def written_tables(config, folder, build, kit, cells):
    """The run record of a configuration's written library and the library's three-state cells."""
    run_path = Path(build) / "lib" / folder / "run.json"
    print(f"report enable: reading {shown(run_path)}", flush=True)
    run, path = read_run(run_path, RUN_KEYS)
    if run["corner"] != config["corner"]:
        raise ReportError(f"{shown(run_path)} records corner {run['corner']}, not {config['corner']}")
    if not isinstance(run["commit"], str) or not run["commit"]:
        raise ReportError(f"{shown(run_path)}: commit is {run['commit']!r}, not a commit")
    if path.resolve().parent != run_path.resolve().parent:
        raise ReportError(f"{shown(run_path)} names {path}, which lies outside its own folder")
    missing = [name for name in cells if not isinstance(run["cells"], list) or name not in run["cells"]]
    if missing:
        raise ReportError(f"{shown(run_path)} names no run of {', '.join(missing)}")
    try:
        library = reader.parse_cells(reader.read_text(path), [kit.full_name(name) for name in cells], path)
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error
    return run, path, library


def ps(value):
    return f"{value:.2f}"


def signed(value):
    return f"{value:+.2f}"


def femtofarads(value):
    return f"{value * 1e3:.4g}"


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def largest_rows(points):
    """For each library, corner and quantity, the largest difference in ps and in percent, and the greatest excess."""
    rows = []
    for (library, corner), members in points.groupby(["library", "corner"], sort=False):
        for quantity in enable.QUANTITIES:
            by_ps = enable.largest(members, f"{quantity}_difference")
            by_percent = enable.largest(members, f"{quantity}_percent")
            excess = enable.greatest(members, f"{quantity}_difference")
            rows.append({"library": library, "corner": corner, "quantity": quantity,
                         "points": len(members),
                         "difference": by_ps[f"{quantity}_difference"], "difference_at": place(by_ps),
                         "percent": by_percent[f"{quantity}_percent"], "percent_at": place(by_percent),
                         "excess": excess[f"{quantity}_difference"], "excess_at": place(excess)})
    return pd.DataFrame(rows)


def place(row):
    """A point named by group, slew and deck load."""
    return f"{row['group']} at {row['slew']:g} ns, {femtofarads(row['load'])} fF"


def point_table(members, quantity):
    """Every point of one corner with both preparations of one quantity and the written value."""
    shown_rows = pd.DataFrame({
        "group": members["group"],
        "slew": [f"{value:g}" for value in members["slew"]],
        "load": [femtofarads(value) for value in members["load"]],
        "index": [femtofarads(value) for value in members["index"]],
        "written": [ps(value) for value in members[f"{quantity}_written"]],
        "dc": [ps(value) for value in members[f"{quantity}_dc"]],
        "driven": [ps(value) for value in members[f"{quantity}_driven"]],
        "difference": [signed(value) for value in members[f"{quantity}_difference"]],
        "percent": [signed(value) for value in members[f"{quantity}_percent"]],
        "written_percent": [signed(value) for value in members[f"{quantity}_written_percent"]],
    })
    columns = {"group": "Group", "slew": "Slew (ns)", "load": "Load (fF)", "index": "Index (fF)",
               "written": "Written (ps)", "dc": "DC (ps)", "driven": "Driven (ps)",
               "difference": "Driven less DC (ps)", "percent": "Driven less DC (%)",
               "written_percent": "DC against written (%)"}
    return frame_table(shown_rows, columns, right=[name for name in columns if name != "group"])


def finding_table(members):
    shown_rows = pd.DataFrame({
        "group": members["group"], "quantity": members["quantity"],
        "slew": [f"{value:g}" for value in members["slew"]],
        "load": [femtofarads(value) for value in members["load"]],
        "dc": [ps(value) for value in members["dc"]], "driven": [ps(value) for value in members["driven"]],
        "difference": [signed(value) for value in members["difference"]],
        "percent": [signed(value) for value in members["percent"]],
        "bound": [ps(value) for value in members["bound"]],
    })
    columns = {"group": "Group", "quantity": "Quantity", "slew": "Slew (ns)", "load": "Load (fF)", "dc": "DC (ps)",
               "driven": "Driven (ps)", "difference": "Driven less DC (ps)", "percent": "Driven less DC (%)",
               "bound": "Bound (ps)"}
    return frame_table(shown_rows, columns, right=[name for name in columns if name not in ("group", "quantity")])


def render(command, commit, study, inputs):
    """The text of the report."""
    times = decks.driven_times()
    nanoseconds = {name: f"{value * 1e9:g}" for name, value in times.items()}
    lines = [
        *opening(command, commit, "Enable study of the three-state cells"),
        "EMRIX times each three_state_enable group from the DC state of the disabled cell. The enable deck starts "
        "the output at the rail opposite its driven level with `.ic` and then ramps the enable pin. This study "
        "times every enable group a second time after a driven preparation, which is the way signoff's arcs check "
        "prepares the output. The cell drives the output from its operating point, the enable pin disables it "
        f"with an edge from {nanoseconds['disable_start']} to {nanoseconds['disable_end']} ns, and from "
        f"{nanoseconds['pull_start']} ns a conductance of {decks.PULL_CONDUCTANCE * 1e3:g} mS pulls the output to "
        f"the opposite rail. The pull is released at {nanoseconds['release']} ns, and the enabling edge starts "
        f"{decks.RELEASE_TIME * 1e9:g} ns later, at {nanoseconds['enable_start']} ns. The deck checks that the "
        "output stood within 1% of VDD of its driven level when the disabling edge started and when the pull "
        "started, and within 1% of the opposite rail at the release. Both decks share the time step, the "
        "truncation control, the settle test, the thresholds and the measures.",
        "",
        "Each corner's points are every slew of its grid at the smallest and the middle deck load. The load is the "
        "deck's capacitor, and the written index is that load plus the output's own capacitance C_Z of the written "
        "library, where the written table is read. A difference is the driven value less the DC value, in ps and "
        f"in percent of the DC value or {enable.BOUND_PS / enable.BOUND_FRACTION:g} ps, whichever is larger. "
        "A point is slower under the driven preparation when the driven value exceeds the DC value by more than "
        f"{enable.BOUND_FRACTION * 100:g}% of the DC value or {enable.BOUND_PS:g} ps, whichever is larger, which is "
        f"a difference past {enable.BOUND_FRACTION * 100:g}%. The last column "
        "of each point table compares the DC preparation with the written table in the same way.",
        "",
        "## Largest differences",
        "",
        "The largest difference in size is given in ps and in percent, each at its own point. The greatest excess "
        "is the largest amount by which the driven value exceeds the DC value, and it is negative where the driven "
        "preparation is faster at every point.",
        "",
    ]
    largest = largest_rows(study.points)
    shown_largest = largest.assign(difference=[signed(value) for value in largest.difference],
                                   percent=[signed(value) for value in largest.percent],
                                   excess=[signed(value) for value in largest.excess])
    points = study.points
    faster = {quantity: int((points[f"{quantity}_difference"] < 0).sum()) for quantity in enable.QUANTITIES}
    slower = {quantity: int((study.findings.quantity == quantity).sum()) for quantity in enable.QUANTITIES}
    lines += [f"Over all corners, the driven preparation gives the smaller delay at {faster['delay']} of "
              f"{len(points)} points and the smaller slew at {faster['slew']}. It is slower past the bound in "
              f"delay at {counted(slower['delay'], 'point')} and in slew at {counted(slower['slew'], 'point')}.", ""]
    lines += [frame_table(shown_largest, {
        "library": "Library", "corner": "Corner", "quantity": "Quantity", "points": "Points",
        "difference": "Largest (ps)", "difference_at": "At", "percent": "Largest (%)", "percent_at": "At",
        "excess": "Greatest excess (ps)", "excess_at": "At"}, right=("points", "difference", "percent", "excess")),
        ""]

    lines += ["## Points slower under the driven preparation", ""]
    findings = study.findings
    for (library, corner), _ in study.points.groupby(["library", "corner"], sort=False):
        members = findings[(findings.library == library) & (findings.corner == corner)]
        if members.empty:
            lines += [f"{library} {corner} has no such point.", ""]
        else:
            count = "one such value" if len(members) == 1 else f"{len(members)} such values"
            lines += [f"{library} {corner} has {count}.", "", finding_table(members), ""]

    for (library, corner), members in study.points.groupby(["library", "corner"], sort=False):
        lines += [f"## {library} {corner}", ""]
        for quantity in enable.QUANTITIES:
            lines += [f"### {quantity.capitalize()}", "", point_table(members, quantity), ""]

    own = study.points.groupby(["library", "corner"], sort=False)["own"].agg(
        lambda values: ", ".join(sorted({femtofarads(value) for value in values})))
    inputs = inputs.assign(own=[own[(row.library, row.corner)] for row in inputs.itertuples()])
    lines += [
        "## Inputs",
        "",
        "Each written library was read for its C_Z and its tables at the points. Its run record names the commit "
        "it was written at.",
        "",
        frame_table(inputs, {"library": "Library", "corner": "Corner", "config": "Configuration",
                             "written": "Written library", "commit": "Written at", "own": "C_Z (fF)"},
                    right=("own",)),
        "",
        "## Decks",
        "",
    ]
    simulated = study.decks[~study.decks.cached]
    cached = study.decks[study.decks.cached]
    lines += [f"Of the {len(study.decks)} decks, {len(simulated)} were simulated in {study.core_seconds:.0f} "
              f"core-seconds of ngspice and {len(cached)} were read from the cache.", ""]
    deck_rows = study.decks.assign(state=["read from the cache" if value else "simulated"
                                          for value in study.decks.cached])
    lines += [frame_table(deck_rows, {"deck": "Deck", "points": "Points", "state": "Run"}, right=("points",)), ""]
    commands = [f"python3 -m emrix characterize --config {config}" for config in inputs.config] + [command]
    lines += run_section(commands, "The libraries need only be written once.")
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--configs", nargs="+", default=list(CONFIGS),
                        help="configurations to study (default every one whose library has a three-state cell)")
    parser.add_argument("--output", help="report to write (default reports/enable.md)")


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)
    build = Path(arguments.build)

    # plan the decks of every configuration and read its written library
    plans, written, inputs = [], {}, []
    for path in arguments.configs:
        config, _, folder = configuration(path)
        try:
            kit = config_kit(config, build)
            cells = three_state_cells(config, kit)
            if not cells:
                raise ReportError(f"{path}: no cell of the configuration has a three-state output")
            narrow(config, cells)
            study_plan = enable.plan(config, build)
        except (ConfigError, KitError) as error:
            raise ReportError(f"{path}: {error}") from error
        run, library_path, library = written_tables(config, folder, build, kit, cells)
        try:
            written[len(plans)] = enable.Written(library, study_plan.kit)
            written[len(plans)].check(study_plan)
        except reader.LibertyError as error:
            raise ReportError(str(error)) from error
        plans.append(study_plan)
        inputs.append({"library": config["kit"]["library"], "corner": run_name(config), "config": path,
                       "written": f"`{shown(library_path)}`", "commit": f"`{run['commit']}`"})
        print(f"report enable: {path}: {len(study_plan.decks)} decks of {', '.join(cells)}", flush=True)

    # run both preparations
    try:
        study = enable.run_plans(plans, build, arguments.jobs, written)
    except (MeasureError, RunError, reader.LibertyError) as error:
        raise ReportError(str(error)) from error
    for row in largest_rows(study.points).itertuples():
        print(f"  {row.library} {row.corner} {row.quantity}: largest {row.difference:+.2f} ps, "
              f"{row.percent:+.2f}%, greatest excess {row.excess:+.2f} ps", flush=True)
    print(f"  {len(study.findings)} values slower under the driven preparation past the bound", flush=True)

    text = render(command, commit, study, pd.DataFrame(inputs))
    write_report(arguments.output or report_path(NAME), text, NAME)
    return 0
