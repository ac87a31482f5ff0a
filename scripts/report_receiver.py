"""Report of the receiver capacitance proof at tt"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import the proof's bounds from this checkout rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix.receiver import ERROR_FF, ERROR_PCT  # noqa: E402

RECEIVER = Path("build/receiver/sky130_fd_sc_hd/tt/receiver.json")
RUN = Path("build/lib/sky130_fd_sc_hd/tt/run.json")
REPORT = Path("reports/receiver_tt.md")

CHARACTERIZE = "python3 -m emrix characterize --corner tt"
RECEIVERS = "python3 -m emrix receivers --corner tt"

RECEIVER_KEYS = ("summary", "rows", "library", "cells", "core_seconds", "simulated_decks", "cached_decks")
SUMMARY_KEYS = ("classes", "points", "failed", "pin_failed")
RUN_KEYS = ("commit", "ngspice", "library", "core_seconds")
CLASS_KEYS = ("class", "edge", "points", "worst_pct", "median_pct", "worst_group", "worst_kind")
MISSED_KEYS = ("group", "kind", "slew", "load", "written", "independent", "error_pct")
PIN_KEYS = ("cell", "pin", "kind")


class ReportError(Exception):
    pass


def shown(path):
    """A path as the report names it, from the repository root where it lies inside."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def fields(entry, keys, where):
    """The entry itself once every named key is there."""
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


def read_json(path, keys):
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(path)}: not JSON: {error}") from error
    return fields(data, keys, str(shown(path)))


def number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    return value


def entries(entry, key, where, keys):
    """A list field whose every item holds the named keys."""
    items = entry[key]
    if not isinstance(items, list):
        raise ReportError(f"{where}: {key} is not a list")
    return [fields(item, keys, f"{where}: {key}[{index}]") for index, item in enumerate(items)]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(receiver_file, run_file):
    """Gather the proof's summary and the characterisation run into one Markdown text."""
    receiver_path, run_path = shown(receiver_file), shown(run_file)
    print(f"report_receiver: reading {receiver_path}", flush=True)
    proof = read_json(receiver_file, RECEIVER_KEYS)
    where = f"{receiver_path}: summary"
    summary = fields(proof["summary"], SUMMARY_KEYS, where)
    print(f"report_receiver: reading {run_path}", flush=True)
    run = read_json(run_file, RUN_KEYS)

    # refuse a proof of another library, or of one written before the present run
    if proof["library"] != run["library"]:
        raise ReportError(f"{receiver_path} checked {proof['library']}, but {run_path} names {run['library']}")
    if receiver_file.stat().st_mtime_ns < run_file.stat().st_mtime_ns:
        raise ReportError(f"{receiver_path} is older than {run_path}. Run '{RECEIVERS}' again")

    points = number(summary, "points", where)
    classes = entries(summary, "classes", where, CLASS_KEYS)
    missed = entries(summary, "failed", where, MISSED_KEYS)
    pin_missed = entries(summary, "pin_failed", where, PIN_KEYS)
    if not isinstance(proof["rows"], list):
        raise ReportError(f"{receiver_path}: rows is not a list")
    if not classes:
        raise ReportError(f"{where}: no pin class was checked")
    counted = sum(number(entry, "points", f"{where}: classes") for entry in classes)
    if counted != points or len(proof["rows"]) != points:
        raise ReportError(f"{where}: {points} values, but the classes hold {counted} "
                          f"and {receiver_path} has {len(proof['rows'])} rows")
    cells = proof["cells"]
    if not isinstance(cells, list) or not cells:
        raise ReportError(f"{receiver_path}: cells is not a list of cell names")

    class_rows = []
    for entry in classes:
        place = f"{where}: class {entry['class']} {entry['edge']}"
        class_rows.append([entry["class"], entry["edge"], entry["points"],
                           f"{number(entry, 'worst_pct', place):.2f} %", f"{number(entry, 'median_pct', place):.2f} %",
                           f"{entry['worst_group']} {entry['worst_kind']}"])
    missed_rows = []
    for row in missed:
        place = f"{where}: failed {row['group']}"
        slew, load, written, independent, error = (number(row, key, place) for key in MISSED_KEYS[2:])
        missed_rows.append([row["group"], row["kind"], f"{slew:.4g}", f"{load:.4g}", f"{written * 1e3:.4g}",
                            f"{independent * 1e3:.4g}", f"{error:.2f} %"])
    pin_rows = [[entry["cell"], entry["pin"], entry["kind"]] for entry in pin_missed]
    core_seconds = number(proof, "core_seconds", str(receiver_path))
    characterisation_seconds = number(run, "core_seconds", str(run_path))

    text = f"""<!-- Generated by scripts/report_receiver.py. Run the script again rather than editing this file. -->
# Receiver capacitance at tt

This report compares the receiver capacitance tables of the tt library with an independent measurement at slews and loads off the characterisation grid. The figures come from {receiver_path} and {run_path}.

## Run

You can repeat the run with these commands from the repository root. The commit is the one that run.json recorded for the characterisation, because receiver.json records none of its own.

```
{CHARACTERIZE}
{RECEIVERS}
python3 scripts/report_receiver.py
```

{table(["Item", "Value"], [
        ["Commit", f"`{run['commit']}`"],
        ["ngspice", run["ngspice"]],
        ["Cells", ", ".join(map(str, cells))],
        ["Library", f"`{proof['library']}`"],
        ["Values compared", points],
        ["Proof decks simulated", proof["simulated_decks"]],
        ["Proof decks from the cache", proof["cached_decks"]],
        ["Proof core-seconds", core_seconds],
        ["Characterisation core-seconds", characterisation_seconds],
    ])}

Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none.

## Method

Each timing group gets four points strictly between its grid points, drawn with a fixed seed. They lie at two slews, one in a random interval and one in the last, and at each slew at two loads drawn the same way. At each point and input edge the proof reads receiver_capacitance1 and receiver_capacitance2 from the written group by bilinear interpolation. A separate deck drives the related pin with a ramp under the group's side state, with the same three-state set-up as the characterisation, and ngspice's own measure lines integrate the current into the pin between the threshold crossings of each window. The measured charge over the window's voltage step is the independent value. A value misses when the two differ by more than {ERROR_PCT:g} % of the independent value or {ERROR_FF:g} fF, whichever is larger. The error below is |written - independent| / independent.

## Error per pin class and input edge

{table(["Pin class", "Input edge", "Values", "Worst", "Median", "Worst at"], class_rows)}

## Missed values

"""
    if missed_rows:
        text += f"{len(missed_rows)} of the {points} values missed.\n\n" + table(
            ["Group", "Table", "Input slew (ns)", "Load (pF)", "Written (fF)", "Independent (fF)", "Error"],
            missed_rows) + "\n"
    else:
        text += f"None of the {points} values missed.\n"
    text += "\n## Pin tables\n\nThe 1-D table of each input pin must hold, at each slew, the largest value of its timing groups over all loads.\n\n"
    if pin_rows:
        text += f"{len(pin_rows)} pin tables do not.\n\n" + table(["Cell", "Pin", "Table"], pin_rows) + "\n"
    else:
        text += "Every pin table does.\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the receiver capacitance report of the tt corner.")
    parser.add_argument("--receiver", type=Path, default=RECEIVER, help=f"proof summary (default {RECEIVER})")
    parser.add_argument("--run", type=Path, default=RUN, help=f"characterisation record (default {RUN})")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report to write (default {REPORT})")
    arguments = parser.parse_args(argv)

    # read relative paths from the repository root
    receiver_path, run_path, output = (path if path.is_absolute() else ROOT / path
                                       for path in (arguments.receiver, arguments.run, arguments.output))
    try:
        text = report(receiver_path, run_path)
    except ReportError as error:
        print(f"report_receiver: error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"report_receiver: wrote {shown(output)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
