"""Report of the tt, ss and ff corners"""

import argparse
import hashlib
import json
import statistics
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

# Read headers with this checkout's kit reader rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix.kit import KitError, read_header  # noqa: E402

REPORT = Path("reports/corners.md")
LIMITS = Path("signoff/emrix.limits.toml")
LIBRARY = "sky130_fd_sc_hd"

# corner: signoff configuration that judged its full library
SIGNOFF = {"tt": "emrix", "ss": "emrix_ss_full", "ff": "emrix_corners_full"}
CORNERS = tuple(SIGNOFF)

RUN_KEYS = ("commit", "corner", "library", "cells", "decks", "transients", "simulated_decks", "cached_decks",
            "core_seconds", "wall_seconds", "jobs")
PLAYBACK_KEYS = ("summary", "library")
PLAYBACK_SUMMARY_KEYS = ("classes", "points", "failed", "vectors", "worst_charge", "charge_failed")
RECEIVER_KEYS = ("summary", "library")
RECEIVER_SUMMARY_KEYS = ("classes", "points", "failed", "pin_failed")
REFERENCE_COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
PIN_LIMITS = ("max_capacitance", "max_transition")


class ReportError(Exception):
    pass


def shown(path, root=ROOT):
    """A path as the report names it, from the repository root where it lies inside."""
    path = Path(path)
    return path.relative_to(root) if path.is_relative_to(root) else path


def read_json(path, keys, root):
    """A JSON object that must hold every named key."""
    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path, root)}: not JSON: {error}") from error
    return fields(data, keys, str(shown(path, root)))


def fields(entry, keys, where):
    """The entry itself once every named key is there."""
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


def number(value, where):
    """A finite number, never a boolean or a text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ReportError(f"{where} is {value!r}, not a number")
    return float(value)


def read_reference(path, root):
    """Entries of the delay and slew tables with their kind and |error| in percent."""
    import csv

    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [column for column in REFERENCE_COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise ReportError(f"{shown(path, root)}: missing columns {', '.join(missing)}")
            rows = list(reader)
    except (csv.Error, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path, root)}: does not read as csv: {error}") from error

    entries = []
    for line, row in enumerate(rows, start=2):
        kind = TABLES.get(row["table"])
        if kind is None:
            continue
        where = f"{shown(path, root)}:{line}"
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (TypeError, ValueError) as error:
            raise ReportError(f"{where}: unreadable own_ps or kit_ps") from error
        # take a negative delay of the kit by its magnitude, as signoff does
        if kit == 0 or kit != kit or own != own:
            raise ReportError(f"{where}: kit_ps {row['kit_ps']} gives no relative error")
        entries.append((kind, abs(own - kit) / abs(kit) * 100))
    if not entries:
        raise ReportError(f"{shown(path, root)}: no delay or slew entries")
    return entries


def read_limits(path, root):
    """max_capacitance and max_transition of every pin, keyed by cell and pin."""
    if not path.is_file():
        raise ReportError(f"{shown(path, root)} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReportError(f"{shown(path, root)}: does not parse as Liberty: {error}") from error

    limits = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for name in PIN_LIMITS:
                value = pin[name]
                if value is None:
                    continue
                limits[(cell_name, pin_name, name)] = number(value, f"{shown(path, root)}: {cell_name} "
                                                                   f"{pin_name} {name}")
    if not limits:
        raise ReportError(f"{shown(path, root)}: holds no pin limit")
    return limits


def figure_value(signoff, name, where):
    """A signoff figure, given either as a number or as an object with a value."""
    if name not in signoff["figures"]:
        raise ReportError(f"{where}: figure {name} missing")
    figure = signoff["figures"][name]
    return number(figure.get("value") if isinstance(figure, dict) else figure, f"{where}: figure {name}")


def reference_item(signoff, corner, where):
    """Status of signoff's reference item of one corner."""
    try:
        items = signoff["checks"]["reference"]["items"]
        statuses = [item["status"] for item in items if item["name"] == f"{corner}/plain"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{where}: no reference items: {error}") from error
    if len(statuses) != 1:
        raise ReportError(f"{where}: {len(statuses)} reference items {corner}/plain, not one")
    return statuses[0]


def read_corner(corner, root):
    """Everything the report says about one corner, read and cross-checked."""
    build = root / "build"
    run_path = build / "lib" / LIBRARY / corner / "run.json"
    print(f"report_corners: {corner}: reading {shown(run_path, root)}", flush=True)
    run = read_json(run_path, RUN_KEYS, root)
    if run["corner"] != corner:
        raise ReportError(f"{shown(run_path, root)} records corner {run['corner']}, not {corner}")
    library = Path(run["library"])
    library_file = library if library.is_absolute() else root / library
    if not library_file.is_file():
        raise ReportError(f"{library}, named in {shown(run_path, root)}, not found")
    digest = hashlib.sha256(library_file.read_bytes()).hexdigest()
    for key in ("core_seconds", "wall_seconds"):
        number(run[key], f"{shown(run_path, root)}: {key}")

    # header of the written library
    try:
        header = read_header(library_file)
    except KitError as error:
        raise ReportError(str(error)) from error

    # signoff's judgement of this very library
    name = SIGNOFF[corner]
    signoff_path = build / "signoff" / name / "report.json"
    command = f"signoff run signoff/{name}.toml"
    print(f"report_corners: {corner}: reading {shown(signoff_path, root)}", flush=True)
    signoff = read_json(signoff_path, ("verdict", "figures", "inputs", "checks"), root)
    if not isinstance(signoff["inputs"], dict) or signoff["inputs"].get(str(library)) != digest:
        raise ReportError(f"{shown(signoff_path, root)} did not judge the present {library}. Run '{command}' again")
    median = figure_value(signoff, f"kit_median_error_{corner}_plain_pct", shown(signoff_path, root))
    reference_status = reference_item(signoff, corner, shown(signoff_path, root))
    reference_path = build / "signoff" / name / "models" / f"reference.{corner}.csv"
    print(f"report_corners: {corner}: reading {shown(reference_path, root)}", flush=True)
    entries = read_reference(reference_path, root)

    # the proofs of the same library
    proofs = {}
    for proof, keys, summary_keys in (("playback", PLAYBACK_KEYS, PLAYBACK_SUMMARY_KEYS),
                                      ("receiver", RECEIVER_KEYS, RECEIVER_SUMMARY_KEYS)):
        path = build / proof / LIBRARY / corner / f"{proof}.json"
        print(f"report_corners: {corner}: reading {shown(path, root)}", flush=True)
        data = read_json(path, keys, root)
        if str(data["library"]) != str(library):
            raise ReportError(f"{shown(path, root)} checked {data['library']}, but {shown(run_path, root)} "
                              f"names {library}")
        if path.stat().st_mtime < library_file.stat().st_mtime:
            raise ReportError(f"{shown(path, root)} is older than {library}")
        proofs[proof] = fields(data["summary"], summary_keys, f"{shown(path, root)}: summary")

    print(f"report_corners: {corner}: reading the limits of {library}", flush=True)
    return {
        "corner": corner, "run": run, "library": library, "header": header, "signoff": signoff,
        "signoff_name": name, "median": median, "reference_status": reference_status, "entries": entries, "limits": read_limits(library_file, root),
        **proofs,
    }


def kind_median(entries, kind):
    values = [error for entry_kind, error in entries if entry_kind == kind]
    return statistics.median(values) if values else None


def worst(rows, key, where):
    """The largest value of a key over the class rows of a proof."""
    if not rows:
        raise ReportError(f"{where}: no class rows")
    return max(number(fields(row, (key,), where)[key], f"{where}: {key}") for row in rows)


def table(header, rows):
    lines = [header, ["---"] * len(header)] + rows
    return "\n".join("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines)


def pct(value):
    return "none" if value is None else f"{value:.1f} %"


def report(root):
    """Read the three corners and return the report's text."""
    limits_path = root / LIMITS
    if not limits_path.is_file():
        raise ReportError(f"{shown(limits_path, root)} not found")
    try:
        bound = number(tomllib.loads(limits_path.read_text())["limits"]["reference_plain_pct"],
                       f"{shown(limits_path, root)}: reference_plain_pct")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{shown(limits_path, root)}: no readable reference_plain_pct: {error}") from error

    corners = [read_corner(corner, root) for corner in CORNERS]

    run_rows, error_rows, proof_rows, time_rows = [], [], [], []
    for entry in corners:
        run, header, corner = entry["run"], entry["header"], entry["corner"]
        run_rows.append([corner, header.operating_name, f"{header.vdd:g} V", f"{header.temperature:g} C",
                         f"`configs/{corner}.toml`", f"`{entry['library']}`", f"`{run['commit']}`",
                         f"`signoff/{entry['signoff_name']}.toml`", entry["signoff"]["verdict"]])
        error_rows.append([corner, len(entry["entries"]), f"{entry['median']:.1f} %",
                           pct(kind_median(entry["entries"], "delay")), pct(kind_median(entry["entries"], "slew")),
                           f"{bound:g} %", entry["reference_status"]])
        playback, receiver = entry["playback"], entry["receiver"]
        proof_rows.append([
            corner, f"{playback['points']}, {len(playback['failed'])} missed",
            f"{worst(playback['classes'], 'delay_worst_pct', f'{corner} playback'):.2f} %",
            f"{worst(playback['classes'], 'slew_worst_pct', f'{corner} playback'):.2f} %",
            f"{playback['vectors']}, {len(playback['charge_failed'])} off",
            f"{receiver['points']}, {len(receiver['failed']) + len(receiver['pin_failed'])} missed",
            f"{worst(receiver['classes'], 'worst_pct', f'{corner} receiver'):.2f} %"])
        time_rows.append([corner, run["decks"], run["simulated_decks"], run["cached_decks"], run["transients"],
                          f"{run['core_seconds']:.0f}", f"{run['wall_seconds']:.0f}", run["jobs"]])

    # limits side by side; a pin absent at a corner says so
    keys = sorted({key for entry in corners for key in entry["limits"]})
    limit_rows = []
    for cell, pin, name in keys:
        unit = "pF" if name == "max_capacitance" else "ns"
        values = [entry["limits"].get((cell, pin, name)) for entry in corners]
        limit_rows.append([cell, pin, f"{name} ({unit})"] +
                          ["not written" if value is None else f"{value:g}" for value in values])

    cached = [entry["corner"] for entry in corners if entry["run"]["cached_decks"]]
    missed = [entry["corner"] for entry in corners if entry["reference_status"] != "pass"]
    commands = "\n".join(
        [f"python3 -m emrix characterize --corner {corner}\n"
         f"python3 -m emrix playback --corner {corner}\n"
         f"python3 -m emrix receivers --corner {corner}" for corner in CORNERS] +
        ["signoff run signoff/emrix.toml", "signoff run signoff/emrix_corners_full.toml",
         "python3 scripts/report_corners.py"])

    missed_text = ""
    if missed:
        missed_text = (f"The median of {', '.join(missed)} misses the bound, so that corner is left out of "
                       "`signoff/emrix_corners.toml`, which CI runs, and stands in `signoff/pending` with its error. "
                       "The verdict of a configuration covers all its corners, so a corner that passes shares the "
                       "verdict of one that misses.\n")
    text = f"""<!-- Generated by scripts/report_corners.py. Run the script again rather than editing this file. -->
# The tt, ss and ff corners

This report sets the libraries of the six cells at the three corners of the kit side by side. Each library takes its VDD, temperature and thresholds from the header of the kit's shipped Liberty of its corner, and its device models from the kit's model section of the same name. The figures come from the run records in `build/lib/sky130_fd_sc_hd/CORNER/run.json`, from the proof records in `build/playback/sky130_fd_sc_hd/CORNER/` and `build/receiver/sky130_fd_sc_hd/CORNER/`, from signoff's `report.json` and `models/reference.CORNER.csv`, and from the written libraries themselves.

## Runs

You can repeat the runs with these commands from the repository root.

```
{commands}
```

{table(["Corner", "Header", "VDD", "Temperature", "Configuration", "Library", "Commit", "Signoff configuration",
        "Its verdict"], run_rows)}

## Error against the kit

signoff's reference check compares every delay and slew table with the kit's table of the same corner, and bounds the median |error| of all entries. The medians of the delay and of the slew entries alone are taken here from its csv. Each error is relative to the magnitude of the kit's entry, since the kit holds negative delays where the output moves before the input's midpoint.

{table(["Corner", "Entries", "Median, signoff's figure", "Median of delays", "Median of slews", "Bound",
        "signoff's item"], error_rows)}

{missed_text}
## Proofs

Playback drives the interpolated CCS vectors into unseen points and compares delay and slew with a direct run. The charge proof integrates every vector against its load. The receiver proof compares every written receiver capacitance at unseen points with an independent deck. Each gate is the one of the tt library, and a playback point passes within 5% or 2 ps, whichever is larger, so a worst delay error above 5% can pass on a short delay.

{table(["Corner", "Playback points", "Worst delay error", "Worst slew error", "Vectors in charge",
        "Receiver values", "Worst receiver error"], proof_rows)}

## Characterisation time

Core-seconds are the processor time of the ngspice processes of each run, so decks taken from the cache add none.

{table(["Corner", "Decks", "Simulated", "From the cache", "Transients", "Core-seconds", "Wall seconds", "Jobs"],
       time_rows)}
"""
    if cached:
        text += (f"\nThe runs of {', '.join(cached)} took decks from the cache, so their core-seconds cover "
                 "the simulated decks alone.\n")
    text += f"""
## Limits per pin

EMRIX derives each limit as the least largest index over every table kind that uses the pin. max_capacitance is in pF and max_transition in ns.

{table(["Cell", "Pin", "Limit"] + list(CORNERS), limit_rows)}
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the report of the tt, ss and ff corners.")
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root that holds build/ (default this one)")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report to write (default {REPORT})")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    output = arguments.output if arguments.output.is_absolute() else root / arguments.output
    try:
        text = report(root)
    except ReportError as error:
        print(f"report_corners: error: {error}", file=sys.stderr)
        return 1

    # write a new file and move it into place
    output.parent.mkdir(parents=True, exist_ok=True)
    part = output.with_name(output.name + ".part")
    part.write_text(text)
    part.replace(output)
    print(f"report_corners: wrote {shown(output, root)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
