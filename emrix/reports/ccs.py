"""CCS playback"""

import pandas as pd

from emrix.playback import CHARGE_PCT, ERROR_PCT, ERROR_PS, classes
from emrix.reports import ReportError, entries, fields, frame_table, number, numbers
from emrix.reports.records import (PLAYBACK_SUMMARY_KEYS, add_config_arguments, proof_head,
                                   write_proof_report)

NAME = "ccs"
KNOTS = "largest_knot_count"
RUN_KEYS = ("commit", "ngspice", "library")
ROW_KEYS = ("class", "edge", "delay", "direct_delay", "transition", "direct_transition")
MISSED_KEYS = ("group", "edge", "slew", "load", "delay", "direct_delay", "transition", "direct_transition")
CHARGE_KEYS = ("cell", "group", "kind", "slew", "load", "error_pct")


def percent(value):
    return f"{value:.2f} %"


def largest_knots(playback, run, playback_path, run_path):
    """The largest knot count and the file that holds it, or None where neither does."""
    for data, where in ((playback, playback_path), (playback["summary"], playback_path), (run, run_path)):
        if KNOTS in data:
            return number(data, KNOTS, str(where)), where
    return None


def charge_name(charge):
    """Cell, group and kind of a vector, single-spaced where the group has no when condition."""
    return " ".join(f"{charge['cell']} {charge['group']} {charge['kind']}".split())


def render(command, commit, config_path, run_name, playback, run, playback_path, run_path):
    """The playback summary and the characterisation run as one Markdown text."""
    summary = playback["summary"]
    where = f"{playback_path}: summary"
    points = number(summary, "points", where)
    vectors = number(summary, "vectors", where)
    missed = entries(summary, "failed", where, MISSED_KEYS)
    charge_missed = entries(summary, "charge_failed", where, CHARGE_KEYS)
    worst = fields(summary["worst_charge"], CHARGE_KEYS, f"{where}: worst_charge")
    rows = numbers(entries(playback, "rows", str(playback_path), ROW_KEYS), ROW_KEYS[2:], f"{playback_path}: rows")

    # Check that the counts agree with each other
    if not rows:
        raise ReportError(f"{playback_path}: no point was played back")
    if len(rows) != points:
        raise ReportError(f"{where}: {points} points, but {playback_path} has {len(rows)} rows")
    if not vectors:
        raise ReportError(f"{where}: no vector was checked for charge")
    if "vectors" in run and number(run, "vectors", str(run_path)) != vectors:
        raise ReportError(f"{where}: {vectors} vectors checked, but {run_path} records {run['vectors']} written")

    # Gather the worst and median of each class from the rows
    class_rows = pd.DataFrame([{"class": entry["class"], "edge": entry["edge"], "points": entry["points"], **{
        f"{name}_{item}": value for name in ("delay", "slew") for item, value in (
            ("worst", percent(entry[f"{name}_worst_pct"])), ("ps", f"{entry[f'{name}_worst_ps']:.3g}"),
            ("bound", entry[f"{name}_worst_bound"]), ("median", percent(entry[f"{name}_median_pct"])))}}
        for entry in classes(rows)])
    missed_rows = []
    for row in missed:
        place = f"{where}: failed {row['group']}"
        missed_rows.append({"group": row["group"], "edge": row["edge"],
                            **{key: f"{number(row, key, place):.4g}" for key in MISSED_KEYS[2:]}})
    missed_rows = pd.DataFrame(missed_rows)
    charge_rows = pd.DataFrame([{"vector": charge_name(charge), "slew": f"{number(charge, 'slew', where):.4g}",
                                 "load": f"{number(charge, 'load', where):.4g}",
                                 "error": f"{number(charge, 'error_pct', where):+.2f} %"} for charge in charge_missed])
    worst_values = [number(worst, key, f"{where}: worst_charge") for key in ("slew", "load", "error_pct")]
    knots = largest_knots(playback, run, playback_path, run_path)
    counts = [("Points played back", points), ("Vectors checked for charge", vectors),
              ("Largest knot count", f"{knots[0]} (from {knots[1]})" if knots else "not recorded")]

    lines = [
        *proof_head(command, commit, f"CCS playback at {run_name}",
                    f"This report gives the playback of the CCS driver vectors of the {run_name} library at slews and "
                    "loads off the characterisation grid, and the charge check of every vector. The figures come from "
                    f"{playback_path} and {run_path}.", config_path, "playback", run, playback, playback_path, counts),
        "Core-seconds are the processor time of the ngspice processes that the playback ran, so decks taken from "
        "the cache add none.",
        "",
    ]
    if not knots:
        lines += [f"Neither {playback_path} nor {run_path} records the largest knot count of a vector, so this "
                  "report gives none.", ""]
    lines += [
        "## Delay and slew",
        "",
        "A point is one input edge at a slew and a load strictly between grid points. The playback drives the vector "
        "interpolated from the four neighbouring vectors into the load capacitor, and the direct run simulates the "
        "cell at the same point. The error is |playback - direct| / direct. A point misses when its delay or slew "
        f"differs from the direct run by more than {ERROR_PCT:g} % or {ERROR_PS:g} ps, whichever is larger.",
        "",
        "The table gathers the rows of each arc class and output edge. Beside each worst error it gives that point's "
        "difference |playback - direct| in picoseconds and the bound that governs it, "
        f"{ERROR_PCT:g}% where {ERROR_PCT:g}% of the direct value is the larger and {ERROR_PS:g} ps elsewhere.",
        "",
        frame_table(class_rows, {"class": "Arc class", "edge": "Output edge", "points": "Points",
                                 "delay_worst": "Delay worst", "delay_ps": "Difference (ps)", "delay_bound": "Bound",
                                 "delay_median": "Delay median", "slew_worst": "Slew worst",
                                 "slew_ps": "Difference (ps)", "slew_bound": "Bound", "slew_median": "Slew median"}),
        "",
        "## Charge",
        "",
        f"The charge of each vector is compared with its load index times VDD. A vector misses when the two differ by "
        f"more than {CHARGE_PCT:g} %. The worst of the {vectors} vectors is {charge_name(worst)} at slew "
        f"{worst_values[0]:.4g} ns and load {worst_values[1]:.4g} pF, with an error of {worst_values[2]:+.2f} %.",
        "",
        "## Missed points",
        "",
    ]
    if missed_rows.empty:
        lines += [f"None of the {points} points missed.", ""]
    else:
        lines += [f"{len(missed_rows)} of the {points} points missed.", "", frame_table(missed_rows, {
            "group": "Group", "edge": "Output edge", "slew": "Input slew (ns)", "load": "Load (pF)",
            "delay": "Delay (ns)", "direct_delay": "Direct delay (ns)", "transition": "Output slew (ns)",
            "direct_transition": "Direct output slew (ns)"}), ""]
    lines += ["## Missed vectors", ""]
    if charge_rows.empty:
        lines += [f"None of the {vectors} vectors missed.", ""]
    else:
        lines += [f"{len(charge_rows)} of the {vectors} vectors missed.", "", frame_table(charge_rows, {
            "vector": "Vector", "slew": "Input slew (ns)", "load": "Load (pF)", "error": "Charge error"}), ""]
    return "\n".join(lines)


def add_arguments(parser):
    add_config_arguments(parser, NAME)


def write(arguments, command):
    return write_proof_report(arguments, command, NAME, "playback", PLAYBACK_SUMMARY_KEYS, RUN_KEYS, render)
