"""Receiver capacitance proof"""

import pandas as pd

from emrix.receiver import ERROR_FF, ERROR_PCT, classes
from emrix.reports import ReportError, entries, frame_table, number, numbers
from emrix.reports.records import (RECEIVER_SUMMARY_KEYS, add_config_arguments, proof_head,
                                   write_proof_report)

NAME = "receiver"
RUN_KEYS = ("commit", "ngspice", "library", "core_seconds")
ROW_KEYS = ("class", "edge", "group", "kind", "written", "independent", "error_pct")
MISSED_KEYS = ("group", "kind", "slew", "load", "written", "independent", "error_pct")
PIN_KEYS = ("cell", "pin", "kind")


def render(command, commit, config_path, run_name, proof, run, receiver_path, run_path):
    """The proof's summary and the characterisation run as one Markdown text."""
    summary = proof["summary"]
    where = f"{receiver_path}: summary"
    points = number(summary, "points", where)
    missed = entries(summary, "failed", where, MISSED_KEYS)
    pin_missed = entries(summary, "pin_failed", where, PIN_KEYS)
    rows = numbers(entries(proof, "rows", str(receiver_path), ROW_KEYS), ROW_KEYS[4:], f"{receiver_path}: rows")
    if not rows:
        raise ReportError(f"{receiver_path}: no value was compared")
    if len(rows) != points:
        raise ReportError(f"{where}: {points} values, but {receiver_path} has {len(rows)} rows")

    # Gather the worst and median of each class from the rows
    class_rows = pd.DataFrame([{
        "class": entry["class"], "edge": entry["edge"], "points": entry["points"],
        "worst": f"{entry['worst_pct']:.2f} %", "ff": f"{entry['worst_ff']:.3g}", "bound": entry["worst_bound"],
        "median": f"{entry['median_pct']:.2f} %", "at": f"{entry['worst_group']} {entry['worst_kind']}"}
        for entry in classes(rows)])
    missed_rows = []
    for row in missed:
        slew, load, written, independent, error = (number(row, key, f"{where}: failed {row['group']}")
                                                   for key in MISSED_KEYS[2:])
        missed_rows.append({"group": row["group"], "kind": row["kind"], "slew": f"{slew:.4g}", "load": f"{load:.4g}",
                            "written": f"{written * 1e3:.4g}", "independent": f"{independent * 1e3:.4g}",
                            "error": f"{error:.2f} %"})
    lines = [
        *proof_head(command, commit, f"Receiver capacitance at {run_name}",
                    f"This report compares the receiver capacitance tables of the {run_name} library with an "
                    "independent measurement at slews and loads off the characterisation grid. The figures come from "
                    f"{receiver_path} and {run_path}.", config_path, "receivers", run, proof, receiver_path,
                    [("Values compared", points)],
                    [("Characterisation core-seconds", number(run, "core_seconds", str(run_path)))]),
        "Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from "
        "the cache add none.",
        "",
        "## Method",
        "",
        "Each timing group gets four points strictly between its grid points, drawn with a fixed seed. They lie at "
        "two slews, one in a random interval and one in the last, and at each slew at two loads drawn the same way. "
        "At each point and input edge the proof reads receiver_capacitance1 and receiver_capacitance2 from the "
        "written group by bilinear interpolation. A separate deck drives the related pin with a ramp under the "
        "group's side state, with the same three-state set-up as the characterisation, and ngspice's own measure "
        "lines integrate the current into the pin between the threshold crossings of each window. The measured "
        "charge over the window's voltage step is the independent value. A value misses when the two differ by more "
        f"than {ERROR_PCT:g} % of the independent value or {ERROR_FF:g} fF, whichever is larger. The error below is "
        "|written - independent| / independent.",
        "",
        "## Error per pin class and input edge",
        "",
        "The table gathers the rows of each pin class and input edge. Beside each worst error it gives that value's "
        "difference |written - independent| in femtofarads and the bound that governs it, "
        f"{ERROR_PCT:g}% where {ERROR_PCT:g}% of the independent value is the larger and {ERROR_FF:g} fF elsewhere.",
        "",
        frame_table(class_rows, {"class": "Pin class", "edge": "Input edge", "points": "Values", "worst": "Worst",
                                 "ff": "Difference (fF)", "bound": "Bound", "median": "Median", "at": "Worst at"}),
        "",
        "## Missed values",
        "",
    ]
    if missed_rows:
        lines += [f"{len(missed_rows)} of the {points} values missed.", "", frame_table(pd.DataFrame(missed_rows), {
            "group": "Group", "kind": "Table", "slew": "Input slew (ns)", "load": "Load (pF)",
            "written": "Written (fF)", "independent": "Independent (fF)", "error": "Error"}), ""]
    else:
        lines += [f"None of the {points} values missed.", ""]
    lines += ["## Pin tables", "", "The 1-D table of each input pin must hold, at each slew, the largest value of its "
              "timing groups over all loads.", ""]
    if pin_missed:
        lines += [f"{len(pin_missed)} pin tables do not.", "", frame_table(pd.DataFrame(pin_missed), {
            "cell": "Cell", "pin": "Pin", "kind": "Table"}), ""]
    else:
        lines += ["Every pin table does.", ""]
    return "\n".join(lines)


def add_arguments(parser):
    add_config_arguments(parser, NAME)


def write(arguments, command):
    return write_proof_report(arguments, command, NAME, "receiver", RECEIVER_SUMMARY_KEYS, RUN_KEYS, render)
