"""Table cell survey"""

import pandas as pd

from emrix.playback import ERROR_PCT as TIME_PCT, ERROR_PS
from emrix.receiver import ERROR_FF, ERROR_PCT as RECEIVER_PCT, KINDS as RECEIVER_KINDS
from emrix.reports import ReportError, entries, frame_table, number, numbers
from emrix.reports.records import SURVEY_SUMMARY_KEYS, add_config_arguments, proof_head, write_proof_report

NAME = "survey"
RUN_KEYS = ("commit", "ngspice", "library", "core_seconds")
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIND_KEYS = ("kind", "values", "missed", "worst_share", "worst_pct", "worst_difference", "worst_bound", "worst_group",
             "worst_slew", "worst_load")
ROW_KEYS = ("group", "kind", "slew", "load", "written", "direct", "error_pct", "difference", "share", "bound",
            "passed")
MISSED_KEYS = ("group", "kind", "slew", "load", "written", "direct", "error_pct", "share", "bound")

# Section of each table kind and the unit of its differences
PARTS = (("Delay and slew tables", TIME_KINDS, "ps"), ("Receiver tables", RECEIVER_KINDS, "fF"))
MISSED_COLUMNS = {"group": "Group", "kind": "Table", "slew": "Input slew (ns)", "load": "Load (pF)",
                  "written": "Written", "direct": "Direct", "error": "Error", "share": "Share of its bound",
                  "bound": "Bound"}


def unit(kind, where):
    """Unit of a kind's values in the report, ps for delay and slew and fF for receiver capacitance."""
    for _, kinds, name in PARTS:
        if kind in kinds:
            return name
    raise ReportError(f"{where}: {kind!r} is not a table kind that the survey compares")


def kind_row(entry, where):
    """One line of a kind's table, its difference in ps or fF from ns or pF."""
    place = f"{where}: kinds {entry['kind']}"
    unit(entry["kind"], place)
    return {"kind": entry["kind"], "values": number(entry, "values", place), "missed": number(entry, "missed", place),
            "share": f"{number(entry, 'worst_share', place):.2f}", "error": f"{number(entry, 'worst_pct', place):.2f} %",
            "difference": f"{number(entry, 'worst_difference', place) * 1e3:.3g}",
            "bound": entry["worst_bound"], "group": entry["worst_group"],
            "slew": f"{number(entry, 'worst_slew', place):.4g}", "load": f"{number(entry, 'worst_load', place):.4g}"}


def missed_row(row, where):
    """One line of the table of missed values, written and direct in ps or fF."""
    place = f"{where}: failed {row['group']}"
    name = unit(row["kind"], place)
    return {"group": row["group"], "kind": row["kind"], "slew": f"{number(row, 'slew', place):.4g}",
            "load": f"{number(row, 'load', place):.4g}", "written": f"{number(row, 'written', place) * 1e3:.4g} {name}",
            "direct": f"{number(row, 'direct', place) * 1e3:.4g} {name}",
            "error": f"{number(row, 'error_pct', place):.2f} %", "share": f"{number(row, 'share', place):.2f}",
            "bound": row["bound"]}


def kind_columns(name):
    """Headings of a part's table, its differences in the unit given."""
    return {"kind": "Table", "values": "Values", "missed": "Missed", "share": "Worst share of its bound",
            "error": "Worst error", "difference": f"Difference ({name})", "bound": "Bound", "group": "Worst group",
            "slew": "Input slew (ns)", "load": "Load (pF)"}


def render(command, commit, config_path, run_name, survey, run, survey_path, run_path):
    """The survey's summary and the characterisation run as one Markdown text."""
    summary = survey["summary"]
    where = f"{survey_path}: summary"
    values = number(summary, "values", where)
    kinds = entries(summary, "kinds", where, KIND_KEYS)
    missed = entries(summary, "failed", where, MISSED_KEYS)
    rows = numbers(entries(survey, "rows", str(survey_path), ROW_KEYS), ROW_KEYS[2:9], f"{survey_path}: rows")

    # Check that the counts agree with the rows
    if not rows:
        raise ReportError(f"{survey_path}: no table cell was compared")
    if len(rows) != values:
        raise ReportError(f"{where}: {values} values, but {survey_path} has {len(rows)} rows")
    if sum(number(entry, "values", where) for entry in kinds) != values:
        raise ReportError(f"{where}: the kinds count {sum(entry['values'] for entry in kinds)} values, not {values}")
    passed = [row["passed"] for row in rows]
    if not all(isinstance(flag, bool) for flag in passed):
        raise ReportError(f"{survey_path}: rows: passed is not true or false in every row")
    if passed.count(False) != len(missed) or sum(number(entry, "missed", where) for entry in kinds) != len(missed):
        raise ReportError(f"{where}: {len(missed)} values failed, but the rows or the kinds count another number")

    kind_rows = [kind_row(entry, where) for entry in kinds]
    missed_rows = [missed_row(row, where) for row in missed]
    groups = len({row["group"] for row in rows})
    lines = [
        *proof_head(command, commit, f"Table cell survey at {run_name}",
                    f"This report compares every delay, slew and receiver table of the {run_name} library with a "
                    "direct ngspice run of EMRIX's arc deck at the middle of each table cell. The figures come from "
                    f"{survey_path} and {run_path}.", config_path, "survey", run, survey, survey_path,
                    [("Timing groups", groups), ("Values compared", values), ("Values missed", len(missed))],
                    [("Characterisation core-seconds", number(run, "core_seconds", str(run_path)))]),
        "Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from "
        "the cache add none.",
        "",
        "## Method",
        "",
        "The survey takes the slew and load index of each written timing group, which every compared table of the "
        "group must share, and places a point at the arithmetic middle of every interval of both indexes. A group "
        "with n slews and m loads thus gets (n - 1)(m - 1) points, each run on every input edge of the group. "
        "Bilinear interpolation strays furthest from a bending surface there, so a grid that is too coarse shows "
        "there first. One run of "
        "EMRIX's own arc deck, the deck that the characterisation runs, simulates the group at all its points. Its "
        "load capacitor is the middle load less the output's own capacitance, because the written load index "
        "carries that capacitance.",
        "",
        "At each point the survey reads every compared table of the group by bilinear interpolation and sets it "
        "against the direct run. The compared tables are cell_rise and cell_fall, rise_transition and "
        "fall_transition, and receiver_capacitance1 and receiver_capacitance2 of each input edge. A "
        "three_state_disable group writes no transition of its own, so its slew is not compared. A delay or slew "
        f"misses where the two differ by more than {TIME_PCT:g}% of the direct value or {ERROR_PS:g} ps, whichever "
        f"is larger. A receiver value misses where they differ by more than {RECEIVER_PCT:g}% or {ERROR_FF:g} fF, "
        "whichever is larger.",
        "",
        "The share of its bound is |written - direct| over the bound that governs the value, so a value misses once "
        "its share passes 1. The error is |written - direct| / |direct|.",
        "",
    ]

    # One table of delay and slew, one of receiver capacitance
    for title, part_kinds, name in PARTS:
        part = sorted((row for row in kind_rows if row["kind"] in part_kinds),
                      key=lambda row: part_kinds.index(row["kind"]))
        if not part:
            raise ReportError(f"{where}: no value of {', '.join(part_kinds)} was compared")
        lines += [f"## {title}", "", "Each line gives the value of one table kind with the largest share of its "
                  f"bound, its difference |written - direct| in {name}, the bound that governs it and its place.", "",
                  frame_table(pd.DataFrame(part), kind_columns(name)), ""]

    lines += ["## Missed values", ""]
    if missed_rows:
        lines += [f"{len(missed_rows)} of the {values} values missed.", "",
                  frame_table(pd.DataFrame(missed_rows), MISSED_COLUMNS), ""]
    else:
        lines += [f"None of the {values} values missed.", ""]
    return "\n".join(lines)


def add_arguments(parser):
    add_config_arguments(parser, NAME)


def write(arguments, command):
    return write_proof_report(arguments, command, NAME, "survey", SURVEY_SUMMARY_KEYS, RUN_KEYS, render)
