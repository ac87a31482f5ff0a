"""Report of the CCS playback at tt"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import the playback gates from this checkout rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix.playback import CHARGE_PCT, ERROR_PCT, ERROR_PS  # noqa: E402

PLAYBACK = Path("build/playback/sky130_fd_sc_hd/tt/playback.json")
RUN = Path("build/lib/sky130_fd_sc_hd/tt/run.json")
REPORT = Path("reports/ccs_tt.md")

CHARACTERIZE = "python3 -m emrix characterize --corner tt"
PLAYBACK_COMMAND = "python3 -m emrix playback --corner tt"
KNOTS = "largest_knot_count"

PLAYBACK_KEYS = ("summary", "rows", "library", "cells", "core_seconds", "simulated_decks", "cached_decks")
SUMMARY_KEYS = ("classes", "points", "failed", "vectors", "worst_charge", "charge_failed")
RUN_KEYS = ("commit", "ngspice", "library")
CLASS_KEYS = ("class", "edge", "points", "delay_worst_pct", "delay_median_pct", "slew_worst_pct", "slew_median_pct")
MISSED_KEYS = ("group", "edge", "slew", "load", "delay", "direct_delay", "transition", "direct_transition")
CHARGE_KEYS = ("cell", "group", "kind", "slew", "load", "error_pct")


class ReportError(Exception):
    pass


def shown(path):
    """A path as the report names it, from the repository root where it lies inside."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_json(path, keys):
    """A JSON object that must hold every named key."""
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(path)}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{shown(path)}: not a JSON object")
    return fields(data, keys, str(shown(path)))


def fields(entry, keys, where):
    """The entry itself once every named key is there."""
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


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


def percent(value):
    return f"{value:.2f} %"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def largest_knots(playback, run, playback_path, run_path):
    """The largest knot count and the file that holds it, or None where neither does."""
    for data, where in ((playback, playback_path), (playback["summary"], playback_path), (run, run_path)):
        if KNOTS in data:
            return number(data, KNOTS, str(where)), where
    return None


def charge_name(charge):
    """Cell, group and kind of a vector, single-spaced where the group has no when condition."""
    return " ".join(f"{charge['cell']} {charge['group']} {charge['kind']}".split())


def report(playback_file, run_file):
    """Gather the playback summary and the characterisation run into one Markdown text."""
    playback_path, run_path = shown(playback_file), shown(run_file)
    print(f"report_ccs: reading {playback_path}", flush=True)
    playback = read_json(playback_file, PLAYBACK_KEYS)
    summary = fields(playback["summary"], SUMMARY_KEYS, f"{playback_path}: summary")
    print(f"report_ccs: reading {run_path}", flush=True)
    run = read_json(run_file, RUN_KEYS)

    # refuse a playback of another library, or of one written before the present run
    if playback["library"] != run["library"]:
        raise ReportError(f"{playback_path} played back {playback['library']}, "
                          f"but {run_path} names {run['library']}")
    if playback_file.stat().st_mtime_ns < run_file.stat().st_mtime_ns:
        raise ReportError(f"{playback_path} is older than {run_path}. Run '{PLAYBACK_COMMAND}' again")

    where = f"{playback_path}: summary"
    points = number(summary, "points", where)
    vectors = number(summary, "vectors", where)
    classes = entries(summary, "classes", where, CLASS_KEYS)
    missed = entries(summary, "failed", where, MISSED_KEYS)
    charge_missed = entries(summary, "charge_failed", where, CHARGE_KEYS)
    worst = fields(summary["worst_charge"], CHARGE_KEYS, f"{where}: worst_charge")
    if not isinstance(playback["rows"], list):
        raise ReportError(f"{playback_path}: rows is not a list")

    # check that the counts agree with each other
    if not classes:
        raise ReportError(f"{where}: no arc class was played back")
    counted = sum(number(entry, "points", f"{where}: classes") for entry in classes)
    if counted != points or len(playback["rows"]) != points:
        raise ReportError(f"{where}: {points} points, but the classes hold {counted} "
                          f"and {playback_path} has {len(playback['rows'])} rows")
    if not vectors:
        raise ReportError(f"{where}: no vector was checked for charge")
    if "vectors" in run and number(run, "vectors", str(run_path)) != vectors:
        raise ReportError(f"{where}: {vectors} vectors checked, but {run_path} records {run['vectors']} written")

    class_rows = []
    for entry in classes:
        place = f"{where}: class {entry['class']} {entry['edge']}"
        class_rows.append([entry["class"], entry["edge"], entry["points"]] +
                          [percent(number(entry, key, place)) for key in CLASS_KEYS[3:]])
    missed_rows = []
    for row in missed:
        place = f"{where}: failed {row['group']}"
        values = [number(row, key, place) for key in MISSED_KEYS[2:]]
        missed_rows.append([row["group"], row["edge"]] + [f"{value:.4g}" for value in values])
    charge_rows = [[charge_name(charge), f"{number(charge, 'slew', where):.4g}", f"{number(charge, 'load', where):.4g}",
                    f"{number(charge, 'error_pct', where):+.2f} %"] for charge in charge_missed]
    worst_values = [number(worst, key, f"{where}: worst_charge") for key in ("slew", "load", "error_pct")]
    core_seconds = number(playback, "core_seconds", str(playback_path))
    knots = largest_knots(playback, run, playback_path, run_path)
    cells = playback["cells"]
    if not isinstance(cells, list) or not cells:
        raise ReportError(f"{playback_path}: cells is not a list of cell names")

    text = f"""<!-- Generated by scripts/report_ccs.py. Run the script again rather than editing this file. -->
# CCS playback at tt

This report gives the playback of the CCS driver vectors of the tt library at slews and loads off the characterisation grid, and the charge check of every vector. The figures come from {playback_path} and {run_path}.

## Run

You can repeat the run with these commands from the repository root. The commit is the one that run.json recorded for the characterisation, because playback.json records none of its own.

```
{CHARACTERIZE}
{PLAYBACK_COMMAND}
python3 scripts/report_ccs.py
```

{table(["Item", "Value"], [
        ["Commit", f"`{run['commit']}`"],
        ["ngspice", run["ngspice"]],
        ["Cells", ", ".join(map(str, cells))],
        ["Library", f"`{playback['library']}`"],
        ["Points played back", points],
        ["Vectors checked for charge", vectors],
        ["Largest knot count", f"{knots[0]} (from {knots[1]})" if knots else "not recorded"],
        ["Playback decks simulated", playback["simulated_decks"]],
        ["Playback decks from the cache", playback["cached_decks"]],
        ["Playback core-seconds", core_seconds],
    ])}

Core-seconds are the processor time of the ngspice processes that the playback ran, so decks taken from the cache add none.
"""
    if not knots:
        text += (f"\nNeither {playback_path} nor {run_path} records the largest knot count of a vector, "
                 "so this report gives none.\n")

    text += f"""
## Delay and slew

A point is one input edge at a slew and a load strictly between grid points. The playback drives the vector interpolated from the four neighbouring vectors into the load capacitor, and the direct run simulates the cell at the same point. The error is |playback - direct| / direct. A point misses when its delay or slew differs from the direct run by more than {ERROR_PCT:g} % or {ERROR_PS:g} ps, whichever is larger.

{table(["Arc class", "Output edge", "Points", "Delay worst", "Delay median", "Slew worst", "Slew median"], class_rows)}

## Charge

The charge of each vector is compared with its load index times VDD. A vector misses when the two differ by more than {CHARGE_PCT:g} %. The worst of the {vectors} vectors is {charge_name(worst)} at slew {worst_values[0]:.4g} ns and load {worst_values[1]:.4g} pF, with an error of {worst_values[2]:+.2f} %.

## Missed points

"""
    if missed_rows:
        text += f"{len(missed_rows)} of the {points} points missed.\n\n" + table(
            ["Group", "Output edge", "Input slew (ns)", "Load (pF)", "Delay (ns)", "Direct delay (ns)",
             "Output slew (ns)", "Direct output slew (ns)"], missed_rows) + "\n"
    else:
        text += f"None of the {points} points missed.\n"
    text += "\n## Missed vectors\n\n"
    if charge_rows:
        text += f"{len(charge_rows)} of the {vectors} vectors missed.\n\n" + table(
            ["Vector", "Input slew (ns)", "Load (pF)", "Charge error"], charge_rows) + "\n"
    else:
        text += f"None of the {vectors} vectors missed.\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the CCS playback report of the tt corner.")
    parser.add_argument("--playback", type=Path, default=PLAYBACK, help=f"playback summary (default {PLAYBACK})")
    parser.add_argument("--run", type=Path, default=RUN, help=f"characterisation record (default {RUN})")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report to write (default {REPORT})")
    arguments = parser.parse_args(argv)

    # read relative paths from the repository root
    playback_path, run_path, output = (path if path.is_absolute() else ROOT / path
                                       for path in (arguments.playback, arguments.run, arguments.output))
    try:
        text = report(playback_path, run_path)
    except ReportError as error:
        print(f"report_ccs: error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"report_ccs: wrote {shown(output)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
