"""Report of the hdll and sg13g2 corners"""

import argparse
import hashlib
import importlib.util
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Read Liberty with this checkout's reader rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix import reader, reports  # noqa: E402

# Share the reference and signoff readers of the hd corner report
SPEC = importlib.util.spec_from_file_location("report_corners", Path(__file__).resolve().parent / "report_corners.py")
corners_hd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners_hd)

REPORT = Path("reports/corners_release3.md")
STEPS = Path("build/ci_steps.jsonl")
PENDING = Path("signoff/pending")

RUN_KEYS = ("commit", "corner", "library", "cells", "decks", "transients", "simulated_decks", "cached_decks",
            "core_seconds", "wall_seconds", "jobs")
PROOF_KEYS = ("summary", "library", "core_seconds")
PLAYBACK_SUMMARY_KEYS = ("classes", "points", "failed", "vectors", "worst_charge", "charge_failed")
RECEIVER_SUMMARY_KEYS = ("classes", "points", "failed", "pin_failed")
STEP_KEYS = ("step", "core_seconds", "wall_seconds", "status", "commit", "changed_files", "command")
PIN_LIMITS = ("max_capacitance", "max_transition")
UNITS = {"max_capacitance": "pF", "max_transition": "ns"}


class ReportError(Exception):
    pass


# Errors of the shared readers, reported alike
ERRORS = (ReportError, reports.ReportError, corners_hd.ReportError, reader.LibertyError)


@dataclass(frozen=True)
class Corner:
    name: str
    config: str
    signoff: str
    pending: str = ""


@dataclass(frozen=True)
class Library:
    name: str
    title: str
    base: str
    limits: str
    corners: tuple


LIBRARIES = (
    Library("sky130_fd_sc_hdll", "hdll twins", "tt", "signoff/emrix_hdll.limits.toml", (
        Corner("tt", "configs/hdll_tt.toml", "emrix_hdll_full"),
        Corner("ss", "configs/hdll_ss.toml", "emrix_hdll_ss_full", "next:hdll:corner:ss"),
        Corner("ff", "configs/hdll_ff.toml", "emrix_hdll_corners_full", "next:hdll:corner:ff"),
    )),
    Library("sg13g2_stdcell", "sg13g2 cells", "typ", "signoff/emrix_ihp.limits.toml", (
        Corner("typ", "configs/ihp_typ.toml", "emrix_ihp_full"),
        Corner("slow", "configs/ihp_slow.toml", "emrix_ihp_corners_full", "next:kit:ihp-sg13g2:slow"),
        Corner("fast", "configs/ihp_fast.toml", "emrix_ihp_corners_full", "next:kit:ihp-sg13g2:fast"),
    )),
)


def shown(path, root):
    return corners_hd.shown(path, root)


def config_stem(corner):
    return Path(corner.config).stem


def read_steps(path, root):
    """The last record of each step name in a file of step records."""
    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    steps = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{shown(path, root)}:{line_number}"
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ReportError(f"{where}: not JSON: {error}") from error
        reports.fields(record, STEP_KEYS, where)
        reports.number(record, "core_seconds", where)
        steps[record["step"]] = record
    return steps


def step(steps, name, path, root):
    if name not in steps:
        raise ReportError(f"{shown(path, root)} holds no step {name}")
    return steps[name]


def read_limits(path):
    """max_capacitance and max_transition of every pin, keyed by cell, pin and limit."""
    library = reader.read(path)
    limits = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for name in PIN_LIMITS:
                value = getattr(pin, name)
                if value is not None:
                    limits[(cell.name, pin.name, name)] = float(value)
    if not limits:
        raise ReportError(f"{path}: holds no pin limit")
    return limits


def move_sign(base, value):
    """Sign of a limit's move from the base corner: +, - or 0."""
    if value > base:
        return "+"
    if value < base:
        return "-"
    return "0"


def pending_keys(path, root):
    """Keys of the rows of the list of open items."""
    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def arcs_items(signoff, corner, where):
    """Passed and all arcs items of one corner, and the cells of those that did not pass."""
    try:
        items = [item for item in signoff["checks"]["arcs"]["items"] if item["name"].split("/")[1] == corner]
        missed = sorted({item["name"].split("/")[0] for item in items if item["status"] != "pass"})
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise ReportError(f"{where}: no readable arcs items: {error}") from error
    if not items:
        raise ReportError(f"{where}: no arcs item of corner {corner}")
    return len(items) - sum(1 for item in items if item["status"] != "pass"), len(items), missed


def read_proof(path, summary_keys, library, library_file, root):
    """Summary of one proof record of the present library."""
    data = reports.read_json(path, PROOF_KEYS)
    if str(data["library"]) != str(library):
        raise ReportError(f"{shown(path, root)} checked {data['library']}, not {library}")
    if path.stat().st_mtime < library_file.stat().st_mtime:
        raise ReportError(f"{shown(path, root)} is older than {library}")
    reports.number(data, "core_seconds", shown(path, root))
    return {**reports.fields(data["summary"], summary_keys, f"{shown(path, root)}: summary"),
            "core_seconds": data["core_seconds"]}


def read_corner(library, corner, steps, steps_path, root):
    """Everything the report says about one corner, read and cross-checked."""
    build = root / "build"
    folder = Path(library.name) / corner.name
    run_path = build / "lib" / folder / "run.json"
    print(f"report_corners_release3: {library.name} {corner.name}: reading {shown(run_path, root)}", flush=True)
    run = reports.read_json(run_path, RUN_KEYS)
    if run["corner"] != corner.name:
        raise ReportError(f"{shown(run_path, root)} records corner {run['corner']}, not {corner.name}")
    for key in ("core_seconds", "wall_seconds"):
        reports.number(run, key, shown(run_path, root))
    written = Path(run["library"])
    library_file = written if written.is_absolute() else root / written
    if not library_file.is_file():
        raise ReportError(f"{written}, named in {shown(run_path, root)}, not found")
    digest = hashlib.sha256(library_file.read_bytes()).hexdigest()
    header = reader.read(library_file)

    # signoff's judgement of this very library
    signoff_path = build / "signoff" / corner.signoff / "report.json"
    print(f"report_corners_release3: {library.name} {corner.name}: reading {shown(signoff_path, root)}", flush=True)
    signoff = reports.read_json(signoff_path, ("verdict", "figures", "inputs", "checks"))
    if not isinstance(signoff["inputs"], dict) or signoff["inputs"].get(str(written)) != digest:
        raise ReportError(f"{shown(signoff_path, root)} did not judge the present {written}. "
                          f"Run 'signoff run signoff/{corner.signoff}.toml' again")
    where = str(shown(signoff_path, root))
    median = corners_hd.figure_value(signoff, f"kit_median_error_{corner.name}_plain_pct", where)
    reference_status = corners_hd.reference_item(signoff, corner.name, where)
    arcs = arcs_items(signoff, corner.name, where)
    entries = corners_hd.read_reference(build / "signoff" / corner.signoff / "models" /
                                        f"reference.{corner.name}.csv", root)

    # proofs of the same library
    playback = read_proof(build / "playback" / folder / "playback.json", PLAYBACK_SUMMARY_KEYS, written,
                          library_file, root)
    receiver = read_proof(build / "receiver" / folder / "receiver.json", RECEIVER_SUMMARY_KEYS, written,
                          library_file, root)
    charge = reports.fields(playback["worst_charge"], ("error_pct",), f"{folder} playback worst_charge")
    reports.number(charge, "error_pct", f"{folder} playback worst_charge")

    # runs by their step records
    stem = config_stem(corner)
    runs = {kind: step(steps, f"{kind}_{stem}", steps_path, root)
            for kind in ("characterisation", "playback", "receivers", "lint")}
    runs["signoff"] = step(steps, f"signoff_{corner.signoff}", steps_path, root)

    print(f"report_corners_release3: {library.name} {corner.name}: reading the limits of {written}", flush=True)
    return {"corner": corner, "run": run, "library": written, "operating": header.attributes.get(
                "default_operating_conditions", ""), "signoff": signoff, "median": median,
            "reference_status": reference_status, "arcs": arcs, "entries": entries, "playback": playback, "receiver": receiver,
            "charge": charge["error_pct"], "runs": runs, "limits": read_limits(library_file)}


def bound_of(path, root):
    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        return corners_hd.number(limits["reference_plain_pct"], f"{shown(path, root)}: reference_plain_pct")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{shown(path, root)}: no readable reference_plain_pct: {error}") from error


def worst(rows, key, where):
    return corners_hd.worst(rows, key, where)


def run_text(record):
    commit = record["commit"][:7]
    if record["changed_files"]:
        commit += f" with {record['changed_files']} changed files"
    return commit


def arcs_text(arcs):
    passed, total, missed = arcs
    text = f"{passed} of {total}"
    return text + f", misses in {', '.join(missed)}" if missed else text


def library_section(library, entries, bound, pending):
    """Markdown of one library: runs, kit error, proofs and limits."""
    base = next(entry for entry in entries if entry["corner"].name == library.base)
    error_rows, proof_rows, run_rows, time_rows, notes = [], [], [], [], []
    for entry in entries:
        corner, playback, receiver = entry["corner"], entry["playback"], entry["receiver"]
        where = f"{library.name} {corner.name}"
        passed = entry["reference_status"] == "pass"
        listed = corner.pending in pending if corner.pending else False
        if passed:
            standing = "meets the kit median"
        else:
            standing = "left out" + (f", listed as `{corner.pending}`" if listed else ", not yet listed")
        error_rows.append([corner.name, entry["operating"], f"`signoff/{corner.signoff}.toml`",
                           len(entry["entries"]), f"{entry['median']:.2f} %",
                           corners_hd.pct(corners_hd.kind_median(entry["entries"], "delay")),
                           corners_hd.pct(corners_hd.kind_median(entry["entries"], "slew")),
                           f"{bound:g} %", arcs_text(entry["arcs"]), entry["signoff"]["verdict"], standing])
        proof_rows.append([
            corner.name, f"{playback['points']}, {len(playback['failed'])} missed",
            f"{worst(playback['classes'], 'delay_worst_pct', f'{where} playback'):.2f} %",
            f"{worst(playback['classes'], 'slew_worst_pct', f'{where} playback'):.2f} %",
            f"{playback['vectors']}, {len(playback['charge_failed'])} off", f"{entry['charge']:+.2f} %",
            f"{receiver['points']}, {len(receiver['failed']) + len(receiver['pin_failed'])} missed",
            f"{worst(receiver['classes'], 'worst_pct', f'{where} receiver'):.2f} %",
            "passed" if entry["runs"]["lint"]["status"] == 0 else f"failed, exit {entry['runs']['lint']['status']}"])
        run = entry["run"]
        time_rows.append([corner.name, run["decks"], run["simulated_decks"], run["cached_decks"], run["transients"],
                          f"{run['core_seconds']:.0f}", run["jobs"]])
        for kind, record in entry["runs"].items():
            run_rows.append([corner.name, kind, f"`{record['command']}`", run_text(record),
                             f"{record['core_seconds']:.0f}", record["status"]])
        if passed and listed:
            notes.append(f"`{corner.pending}` still stands in `signoff/pending`, although {corner.name} meets the "
                         "kit median.")

    # limits with the sign of their move from the base corner
    others = [entry for entry in entries if entry is not base]
    keys = sorted({key for entry in entries for key in entry["limits"]})
    limit_rows = []
    for cell, pin, name in keys:
        base_value = base["limits"].get((cell, pin, name))
        row = [cell, pin, f"{name} ({UNITS[name]})", "not written" if base_value is None else f"{base_value:g}"]
        for entry in others:
            value = entry["limits"].get((cell, pin, name))
            if value is None:
                row.append("not written")
            elif base_value is None:
                row.append(f"{value:g}")
            else:
                row.append(f"{value:g} ({move_sign(base_value, value)})")
        limit_rows.append(row)

    corner_names = [entry["corner"].name for entry in others]
    text = f"""## {library.title}

### Error against the kit

{reports.table(["Corner", "Operating conditions", "signoff configuration", "Entries", "Kit median, signoff's figure",
                "Median of delays", "Median of slews", "Bound", "Arcs items passed", "Verdict", "Standing"],
               error_rows)}
"""
    if notes:
        text += "\n" + " ".join(notes) + "\n"
    text += f"""
### Proofs

{reports.table(["Corner", "Playback points", "Worst delay", "Worst slew", "Vectors in charge", "Worst charge",
                "Receiver values", "Worst receiver", "Strict lint"], proof_rows)}

### Limits per pin

Each sign gives the move from {library.base}, + for a larger limit and - for a smaller one.

{reports.table(["Cell", "Pin", "Limit", library.base] + corner_names, limit_rows)}

### Runs

{reports.table(["Corner", "Run", "Command", "Commit", "Core-seconds", "Exit status"], run_rows)}

The run records give the decks of each characterisation. Their core-seconds count the ngspice processes alone, so a deck taken from the cache adds none.

{reports.table(["Corner", "Decks", "Simulated", "From the cache", "Transients", "ngspice core-seconds", "Jobs"],
               time_rows)}
"""
    return text


def report(root, steps_path):
    steps = read_steps(steps_path, root)
    pending = pending_keys(root / PENDING, root)
    sections = []
    for library in LIBRARIES:
        bound = bound_of(root / library.limits, root)
        entries = [read_corner(library, corner, steps, steps_path, root) for corner in library.corners]
        sections.append(library_section(library, entries, bound, pending))
    body = "\n".join(sections)
    return f"""<!-- Generated by scripts/report_corners_release3.py. Run the script again rather than editing this file. -->
# Corners of the hdll twins and the sg13g2 cells

This report sets each library's slow and fast corners beside its typical one. The hdll twins run at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 and the sg13g2 cells at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. The hd library's ss and ff corners are other corners, so the hdll twins are not compared with it here.

The figures come from the full runs of each corner. The script reads the run records in `build/lib/LIBRARY/CORNER/run.json`, the proof records in `build/playback/` and `build/receiver/`, signoff's `report.json` and `models/reference.CORNER.csv` of each full signoff configuration, the step records in `{shown(steps_path, root)}` and the written libraries. It fails when any of them is missing or unreadable, or when signoff or a proof judged another library than the run wrote.

The verdict of a signoff configuration covers every check and every corner it names. The arcs column counts signoff's arcs items of the corner alone and names the cells of those that did not pass. signoff's kit median is the median |error| of every delay and slew entry against the kit's table of the same corner, with each error relative to the magnitude of the kit's entry. A corner whose median misses the bound is marked left out, as the accuracy gates ask. Its library is still written and proved, and its signoff configuration judges it alone. A playback point passes within 5% or 2 ps, whichever is larger, so a worst delay above 5% can pass on a short delay. Core-seconds are those of the whole step, Python and ngspice together, and the commit is the one checked out when the step ran.

{body}"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the report of the hdll and sg13g2 corners.")
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root that holds build/ (default this one)")
    parser.add_argument("--steps", type=Path, default=STEPS, help=f"step records of the runs (default {STEPS})")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report to write (default {REPORT})")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    steps = arguments.steps if arguments.steps.is_absolute() else root / arguments.steps
    output = arguments.output if arguments.output.is_absolute() else root / arguments.output
    try:
        text = report(root, steps)
    except ERRORS as error:
        print(f"report_corners_release3: error: {error}", file=sys.stderr)
        return 1

    # Write a new file and move it into place
    output.parent.mkdir(parents=True, exist_ok=True)
    part = output.with_name(output.name + ".part")
    part.write_text(text)
    part.replace(output)
    print(f"report_corners_release3: wrote {shown(output, root)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
