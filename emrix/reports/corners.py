"""Corners of one cell library"""

from pathlib import Path

import pandas as pd

from emrix import reader, standin
from emrix.reports import (ReportError, commit_state, fields, frame_table, number, opening, read_step_records,
                           report_path, shown, write_report)
from emrix.reports.records import (PLAYBACK_SUMMARY_KEYS, RECEIVER_SUMMARY_KEYS, LIMIT_UNITS, arcs_items,
                                   cell_library, configuration, move_sign, pending_rows, pin_limits, read_library,
                                   read_proof, read_reference, read_run, read_signoff, reference_bound,
                                   reference_status, signoff_figure, worst)

NAME = "corners"
STEP_KINDS = ("characterisation", "playback", "receivers", "lint")

# Columns of a stand-in frame that the report writes
STANDIN_COLUMNS = ("group", "table", "place", "slew_ns", "index_pf", "own_pf", "deck_load_pf", "table_ns", "ngspice_ns",
                   "difference_ns", "difference_pct", "allowed_ns", "passed", "index_ngspice_ns",
                   "index_difference_ns", "index_difference_pct")


def step(steps, name, path):
    if name not in steps:
        raise ReportError(f"{shown(path)} holds no step {name}")
    return steps[name]


def read_corner(library, corner, build, steps, steps_path):
    """Everything the report says about one corner, read and cross-checked."""
    build = Path(build)
    folder = Path(library.name) / corner.name
    run_path = build / "lib" / folder / "run.json"
    print(f"report corners: {library.name} {corner.name}: reading {shown(run_path)}", flush=True)
    run, library_file = read_run(run_path)
    if run["corner"] != corner.name:
        raise ReportError(f"{shown(run_path)} records corner {run['corner']}, not {corner.name}")

    # Check signoff's judgement
    signoff_path = build / "signoff" / corner.signoff / "report.json"
    print(f"report corners: {library.name} {corner.name}: reading {shown(signoff_path)}", flush=True)
    signoff = read_signoff(signoff_path, run, library_file, corner.signoff)
    where = str(shown(signoff_path))
    median = signoff_figure(signoff, f"kit_median_error_{corner.name}_plain_pct", where)
    status = reference_status(signoff, corner.name, where)
    arcs = arcs_items(signoff, corner.name, where)
    reference_path = build / "signoff" / corner.signoff / "models" / f"reference.{corner.name}.csv"
    print(f"report corners: {library.name} {corner.name}: reading {shown(reference_path)}", flush=True)
    entries, _ = read_reference(reference_path)

    # Read the proofs
    playback = read_proof(build / "playback" / folder / "playback.json", PLAYBACK_SUMMARY_KEYS, run, run_path)
    receiver = read_proof(build / "receiver" / folder / "receiver.json", RECEIVER_SUMMARY_KEYS, run, run_path)
    charge = fields(playback["summary"]["worst_charge"], ("error_pct",), f"{folder} playback worst_charge")
    number(charge, "error_pct", f"{folder} playback worst_charge")

    # Find the step records
    stem = Path(corner.config).stem
    runs = {kind: step(steps, f"{kind}_{stem}", steps_path) for kind in STEP_KINDS}
    runs["signoff"] = step(steps, f"signoff_{corner.signoff}", steps_path)

    print(f"report corners: {library.name} {corner.name}: reading {run['library']}", flush=True)
    written = read_library(library_file)
    if "default_operating_conditions" not in written.attributes:
        raise ReportError(f"{run['library']}: no default_operating_conditions")
    try:
        header = {"operating": written.attributes["default_operating_conditions"],
                  "vdd": written.number("nom_voltage"), "temperature": written.number("nom_temperature")}
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error
    return {"corner": corner, "run": run, "library_file": library_file, "signoff": signoff, "median": median,
            "status": status, "arcs": arcs, "entries": entries, "playback": playback["summary"],
            "receiver": receiver["summary"], "charge": charge["error_pct"], "runs": runs, "header": header,
            "limits": pin_limits(written, run["library"])}


def arcs_text(arcs):
    passed, total, missed = arcs
    text = f"{passed} of {total}"
    return text + f", misses in {', '.join(missed)}" if missed else text


def median_text(entries, kind):
    values = entries.loc[entries["kind"] == kind, "error_pct"].abs()
    return "none" if values.empty else f"{values.median():.1f} %"


def commit_text(record):
    changed = record.get("changed_files", 0)
    return record["commit"][:7] + (f" with {changed} changed files" if changed else "")


def limit_rows(library, corners):
    """Each limit at every corner, with the sign of its move from the base corner."""
    base = next(entry for entry in corners if entry["corner"].name == library.base)
    others = [entry for entry in corners if entry is not base]
    rows = []
    for cell, pin, name in sorted({key for entry in corners for key in entry["limits"]}):
        reference = base["limits"].get((cell, pin, name))
        row = {"cell": cell, "pin": pin, "limit": f"{name} ({LIMIT_UNITS[name]})",
               library.base: "not written" if reference is None else f"{reference:g}"}
        for entry in others:
            value = entry["limits"].get((cell, pin, name))
            if value is None:
                row[entry["corner"].name] = "not written"
            elif reference is None:
                row[entry["corner"].name] = f"{value:g}"
            else:
                row[entry["corner"].name] = f"{value:g} ({move_sign(reference, value)})"
        rows.append(row)
    names = [library.base] + [entry["corner"].name for entry in others]
    return pd.DataFrame(rows), {"cell": "Cell", "pin": "Pin", "limit": "Limit", **{name: name for name in names}}


def standin_frame(corner, library_file, build, jobs):
    """The stand-in of a corner's three-state tables, run in ngspice on its written library."""
    config, _, _ = configuration(corner.config)
    print(f"report corners: {corner.name}: stand-in of the three-state tables of {shown(library_file)}", flush=True)
    try:
        return standin.compare(config, library_file, build=build, jobs=jobs)
    except standin.StandinError as error:
        raise ReportError(f"stand-in of {corner.config}: {error}") from error


def difference_text(value_ns, value_pct):
    return f"{value_ns * 1e3:+.2f} ps ({value_pct:+.1f} %)"


def standin_section(corners):
    """The stand-in of every corner: a summary row each, the values past the bound, and every value."""
    summary_rows, value_rows, findings = [], [], []
    for entry in corners:
        name, frame = entry["corner"].name, entry["standin"]
        missing = [column for column in STANDIN_COLUMNS if column not in frame.columns]
        if missing:
            raise ReportError(f"stand-in of {name}: no {', '.join(missing)}")
        try:
            figures = standin.summary(frame)
        except standin.StandinError as error:
            raise ReportError(f"stand-in of {name}: {error}") from error
        own = ", ".join(f"{value * 1e3:.3f}" for value in sorted(frame["own_pf"].unique()))
        summary_rows.append({
            "corner": name, "own": own, "values": figures["values"], "missed": figures["missed"],
            "worst": f"{figures['worst_ps']:+.2f} ps ({figures['worst_pct']:+.2f} %)",
            "share": f"{100 * figures['worst_share']:.0f} %", "verdict": figures["verdict"],
            "load_worst_ps": f"{figures['load_worst_ps']:+.2f}",
            "load_worst_pct": f"{figures['load_worst_pct']:+.1f}",
            "load_median_ps": f"{figures['load_median_ps']:.2f}",
            "load_median_pct": f"{figures['load_median_pct']:.1f}"})
        findings += [f"{name}: {line}" for line in standin.misses(frame)]
        for row in frame.itertuples():
            value_rows.append({
                "corner": name, "group": f"`{row.group}`", "table": row.table, "place": row.place,
                "slew": f"{row.slew_ns:.4g}", "index": f"{row.index_pf * 1e3:.4g}",
                "load": f"{row.deck_load_pf * 1e3:.4g}", "written": f"{row.table_ns * 1e3:.2f}",
                "ngspice": f"{row.ngspice_ns * 1e3:.2f}",
                "difference": difference_text(row.difference_ns, row.difference_pct),
                "verdict": "passes" if row.passed else "misses", "heavy": f"{row.index_ngspice_ns * 1e3:.2f}",
                "cause": difference_text(row.index_difference_ns, row.index_difference_pct)})

    lines = [
        "## Three-state stand-in",
        "",
        "EMRIX writes each load index of a three-state output as the deck's load capacitor plus the pin's own "
        "capacitance C_Z, because OpenSTA adds a driver pin's capacitance to its net. signoff's arcs check runs each "
        "index as the capacitor itself and prepares an enabled output otherwise, so its items of these tables stand "
        "in `signoff/pending` under 'tool:' rows. The stand-in takes their place. For each three-state output it "
        "runs the characteriser's own decks, with the DC preparation of the tables, for the combinational group and "
        "both enable groups at the middle grid point and at the middle of the middle slew and load interval, with "
        "the index less C_Z as the load. A value passes within "
        f"{standin.ERROR_PCT:g} % or {standin.ERROR_PS:g} ps, whichever is larger, and the worst difference is the "
        "value nearest its bound. The same points run once more with the index itself as the capacitor, as "
        "signoff's check runs them. The load cause is the table against that run, its largest value in ps and in "
        "percent with their signs and the median of its size. The report runs these decks on the library of each "
        "corner named under Runs.",
        "",
        frame_table(pd.DataFrame(summary_rows), {
            "corner": "Corner", "own": "C_Z (fF)", "values": "Values", "missed": "Past the bound",
            "worst": "Worst difference", "share": "Share of its bound", "verdict": "Verdict",
            "load_worst_ps": "Load cause, largest (ps)", "load_worst_pct": "Largest (%)",
            "load_median_ps": "Median size (ps)", "load_median_pct": "Median size (%)"}),
        "",
    ]
    if findings:
        count = "One value lies" if len(findings) == 1 else f"{len(findings)} values lie"
        lines += [f"{count} past the bound:", "", *[f"- {line}" for line in findings], ""]
    else:
        lines += ["Every value lies within the bound.", ""]
    lines += [
        "Times are in ps, slews in ns and loads in fF. A difference is the table less ngspice, in percent of "
        "ngspice's value.",
        "",
        frame_table(pd.DataFrame(value_rows), {
            "corner": "Corner", "group": "Group", "table": "Table", "place": "Point", "slew": "Slew",
            "index": "Index", "load": "Deck load", "written": "Table", "ngspice": "ngspice",
            "difference": "Difference", "verdict": "Verdict", "heavy": "ngspice at the index",
            "cause": "Load cause"}),
        "",
    ]
    return lines


def render(command, commit, library, corners, bound, pending, steps_path):
    """Markdown of the library at every corner."""
    keys = {row.split()[0] for row in pending}
    run_rows, error_rows, proof_rows, step_rows, time_rows, notes = [], [], [], [], [], []
    for entry in corners:
        corner, run, playback, receiver = entry["corner"], entry["run"], entry["playback"], entry["receiver"]
        where = f"{library.name} {corner.name}"
        listed = bool(corner.pending) and corner.pending in keys
        passed = entry["status"] == "pass"
        if passed:
            standing = "meets the kit median"
        else:
            standing = "left out" + (f", listed as `{corner.pending}`" if listed else ", not yet listed")
        if passed and listed:
            notes.append(f"`{corner.pending}` still stands in `signoff/pending`, although {corner.name} meets the "
                         "kit median.")
        header = entry["header"]
        run_rows.append({"corner": corner.name, "operating": header["operating"], "vdd": f"{header['vdd']:g} V",
                         "temperature": f"{header['temperature']:g} C", "config": f"`{corner.config}`",
                         "library": f"`{run['library']}`", "commit": f"`{run['commit']}`",
                         "signoff": f"`signoff/{corner.signoff}.toml`", "verdict": entry["signoff"]["verdict"]})
        error_rows.append({"corner": corner.name, "entries": len(entry["entries"]),
                           "median": f"{entry['median']:.2f} %",
                           "delay": median_text(entry["entries"], "delay"),
                           "slew": median_text(entry["entries"], "slew"), "bound": f"{bound:g} %",
                           "status": entry["status"], "arcs": arcs_text(entry["arcs"]), "standing": standing})
        lint = entry["runs"]["lint"]["status"]
        proof_rows.append({
            "corner": corner.name, "points": f"{playback['points']}, {len(playback['failed'])} missed",
            "delay": f"{worst(playback['classes'], 'delay_worst_pct', f'{where} playback'):.2f} %",
            "slew": f"{worst(playback['classes'], 'slew_worst_pct', f'{where} playback'):.2f} %",
            "vectors": f"{playback['vectors']}, {len(playback['charge_failed'])} off",
            "charge": f"{entry['charge']:+.2f} %",
            "values": f"{receiver['points']}, {len(receiver['failed']) + len(receiver['pin_failed'])} missed",
            "receiver": f"{worst(receiver['classes'], 'worst_pct', f'{where} receiver'):.2f} %",
            "lint": "passed" if lint == 0 else f"failed, exit {lint}"})
        for kind, record in entry["runs"].items():
            step_rows.append({"corner": corner.name, "step": kind, "command": f"`{record['command']}`",
                              "commit": commit_text(record), "core": f"{record['core_seconds']:.0f}",
                              "status": record["status"]})
        time_rows.append({"corner": corner.name, "decks": run["decks"], "simulated": run["simulated_decks"],
                          "cached": run["cached_decks"], "transients": run["transients"],
                          "core": f"{run['core_seconds']:.0f}", "wall": f"{run['wall_seconds']:.0f}",
                          "jobs": run["jobs"]})

    names = [entry["corner"].name for entry in corners]
    signoffs = list(dict.fromkeys(entry["corner"].signoff for entry in corners))
    commands = [f"python3 -m emrix {verb} --config {entry['corner'].config}" for entry in corners
                for verb in ("characterize", "playback", "receivers")]
    commands += [f"python3 -m emrix lint --strict {entry['run']['library']}" for entry in corners]
    commands += [f"signoff run signoff/{name}.toml" for name in signoffs] + [command]
    cached = [entry["corner"].name for entry in corners if entry["run"]["cached_decks"]]
    limits, limit_columns = limit_rows(library, corners)

    lines = [
        *opening(command, commit, f"Corners of the {library.title}"),
        f"This report sets the {library.name} library at its corners {', '.join(names)} side by side. Each library "
        "takes its VDD, temperature and thresholds from the header of the kit's shipped Liberty of its corner, and "
        "its device models from the kit's model section of the same name." + (f" {library.note}" if library.note
                                                                              else ""),
        "",
        f"The figures come from the full run of each corner. The report reads the run records in "
        f"`build/lib/{library.name}/CORNER/run.json`, the proof records in `build/playback/{library.name}/` and "
        f"`build/receiver/{library.name}/`, signoff's `report.json` and `models/reference.CORNER.csv` of each "
        f"signoff configuration, the step records in `{shown(steps_path)}` and the written libraries. It fails when "
        "any of them is missing or unreadable, or when signoff or a proof judged another library than the run wrote.",
        "",
        "## Runs",
        "",
        "You can repeat the runs with these commands from the repository root.",
        "",
        "```",
        *commands,
        "```",
        "",
        frame_table(pd.DataFrame(run_rows), {
            "corner": "Corner", "operating": "Operating conditions", "vdd": "VDD", "temperature": "Temperature",
            "config": "Configuration", "library": "Library", "commit": "Commit", "signoff": "Signoff configuration",
            "verdict": "Its verdict"}),
        "",
        "## Error against the kit",
        "",
        "signoff's reference check compares every delay and slew table with the kit's table of the same corner, and "
        "bounds the median |error| of all entries. The medians of the delay and of the slew entries alone are taken "
        "here from its csv. Each error is relative to the magnitude of the kit's entry, since the kit holds negative "
        "delays where the output moves before the input's midpoint. The arcs column counts signoff's arcs items of "
        "the corner alone and names the cells of those that did not pass.",
        "",
        "A corner whose median misses the bound is left out of the signoff configurations that CI runs and stands in "
        "`signoff/pending` with its error. Its library is still written and proved, and its own signoff "
        "configuration judges it. The verdict of a signoff configuration covers every check and every corner it "
        "names, so a corner that passes shares the verdict of one that misses.",
        "",
        frame_table(pd.DataFrame(error_rows), {
            "corner": "Corner", "entries": "Entries", "median": "Kit median, signoff's figure",
            "delay": "Median of delays", "slew": "Median of slews", "bound": "Bound", "status": "signoff's item",
            "arcs": "Arcs items passed", "standing": "Standing"}),
        "",
    ]
    if notes:
        lines += [" ".join(notes), ""]
    lines += [
        "## Proofs",
        "",
        "Playback drives the interpolated CCS vectors into unseen points and compares delay and slew with a direct "
        "run. The charge proof integrates every vector against its load. The receiver proof compares every written "
        "receiver capacitance at unseen points with an independent deck. Each gate is the one of the tt library, and "
        "a playback point passes within 5% or 2 ps, whichever is larger, so a worst delay error above 5% can pass on "
        "a short delay.",
        "",
        frame_table(pd.DataFrame(proof_rows), {
            "corner": "Corner", "points": "Playback points", "delay": "Worst delay", "slew": "Worst slew",
            "vectors": "Vectors in charge", "charge": "Worst charge", "values": "Receiver values",
            "receiver": "Worst receiver", "lint": "Strict lint"}),
        "",
        "## Steps",
        "",
        "Core-seconds of a step are those of the whole step, Python and ngspice together, and the commit is the one "
        "checked out when the step ran.",
        "",
        frame_table(pd.DataFrame(step_rows), {
            "corner": "Corner", "step": "Step", "command": "Command", "commit": "Commit", "core": "Core-seconds",
            "status": "Exit status"}),
        "",
        "## Characterisation time",
        "",
        "The run records give the decks of each characterisation. Their core-seconds are the processor time of the "
        "ngspice processes alone, so decks taken from the cache add none.",
        "",
        frame_table(pd.DataFrame(time_rows), {
            "corner": "Corner", "decks": "Decks", "simulated": "Simulated", "cached": "From the cache",
            "transients": "Transients", "core": "ngspice core-seconds", "wall": "Wall seconds", "jobs": "Jobs"}),
        "",
    ]
    if cached:
        lines += [f"The runs of {', '.join(cached)} took decks from the cache, so their core-seconds cover the "
                  "simulated decks alone.", ""]
    lines += [
        "## Limits per pin",
        "",
        "EMRIX derives each limit as the least largest index over every table kind that uses the pin. "
        f"max_capacitance is in pF and max_transition in ns. Each sign gives the move from {library.base}, + for a "
        "larger limit and - for a smaller one.",
        "",
        frame_table(limits, limit_columns),
        "",
        *standin_section(corners),
    ]
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--library", required=True, help="cell library, such as sky130_fd_sc_hd")
    parser.add_argument("--steps", help="step records of the runs (default BUILD/ci_steps.jsonl)")
    parser.add_argument("--pending", default="signoff/pending", help="list of open items")
    parser.add_argument("--output", help="report to write (default reports/corners_LIBRARY.md)")


def write(arguments, command):
    library = cell_library(arguments.library)
    commit = commit_state(arguments.allow_changes)
    steps_path = Path(arguments.steps or Path(arguments.build) / "ci_steps.jsonl")
    print(f"report corners: reading {shown(steps_path)}", flush=True)
    steps = read_step_records(steps_path, passing=False)
    pending = pending_rows(arguments.pending)
    bound = reference_bound(library.limits)
    corners = [read_corner(library, corner, arguments.build, steps, steps_path) for corner in library.corners]

    # Run the stand-ins once every record has been read
    for entry in corners:
        entry["standin"] = standin_frame(entry["corner"], entry["library_file"], arguments.build, arguments.jobs)
    text = render(command, commit, library, corners, bound, pending, steps_path)
    write_report(arguments.output or report_path(NAME, library.name), text, NAME)
    return 0
