"""hdll twins beside their hd cells"""

import statistics
from pathlib import Path

import pandas as pd

from emrix import reader
from emrix.reports import ReportError, commit_state, frame_table, opening, report_path, shown, write_report
from emrix.reports.records import read_library, read_run

NAME = "twins"
RUN_KEYS = ("commit", "ngspice", "library", "cells", "decks", "simulated_decks", "cached_decks")
TWINS = ["clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "ebufn_2"]

# Run folders of the hdll and the hd library at tt in each netlist view, under BUILD/lib
VIEW_FOLDERS = {"plain": ("sky130_fd_sc_hdll/tt", "sky130_fd_sc_hd/tt"),
                "extracted": ("sky130_fd_sc_hdll/tt_extracted", "sky130_fd_sc_hd/tt_extracted")}
VIEWS = tuple(VIEW_FOLDERS)

# Liberty table kind: quantity, and whether its values are times or capacitances
KINDS = {
    "cell_rise": ("delay", "time"),
    "cell_fall": ("delay", "time"),
    "rise_transition": ("slew", "time"),
    "fall_transition": ("slew", "time"),
    "receiver_capacitance1_rise": ("receiver_capacitance1", "capacitance"),
    "receiver_capacitance1_fall": ("receiver_capacitance1", "capacitance"),
    "receiver_capacitance2_rise": ("receiver_capacitance2", "capacitance"),
    "receiver_capacitance2_fall": ("receiver_capacitance2", "capacitance"),
}

# Report units of times and capacitances, ps and fF, in SI
SHOWN = {"time": 1e-12, "capacitance": 1e-15}

# Slew index of the reference point in the hdll tables, on the kit's own grid
REFERENCE_SLEW = 0.122474


class Twin:
    """A written library read for the comparison: its timing tables by group, its limits and its units."""

    def __init__(self, path):
        self.path = Path(path)
        self.library = read_library(path)
        try:
            self.derate = self.library.number("slew_derate_from_library")
            self.time = self.library.si("time")
            self.capacitance = self.library.si("capacitance")
        except reader.LibertyError as error:
            raise ReportError(str(error)) from error
        self.groups, self.limits = {}, {}
        for cell in self.library.cells.values():
            name = cell.name.split("__", 1)[-1]
            for pin in cell.pins.values():
                for limit in ("max_capacitance", "max_transition"):
                    if getattr(pin, limit) is not None:
                        self.limits[(name, pin.name, limit)] = getattr(pin, limit)
                for timing in pin.timing:
                    key = (name, pin.name, timing.related_pin, timing.timing_type, timing.when)
                    if key in self.groups:
                        raise ReportError(f"{self.path}: two timing groups {key}")

                    # A released output's transition is a scalar, with no index to compare on
                    self.groups[key] = {kind: timing.tables[kind] for kind in KINDS if kind in timing.tables
                                        and timing.tables[kind].axis("slew") is not None
                                        and timing.tables[kind].axis("load") is not None}
        if not self.groups:
            raise ReportError(f"{self.path}: no timing group")

    def physical(self, value, kind):
        """A table value in ps or fF; a slew as its 20 to 80% time."""
        unit = KINDS[kind][1]
        scale = self.time if unit == "time" else self.capacitance
        derate = self.derate if KINDS[kind][0] == "slew" else 1.0
        return value * derate * scale / SHOWN[unit]


def compare(hdll_table, hd_table, kind, hdll, hd):
    """Each point of an hdll table beside the hd table at the same input time and load.

    An hdll slew index s is a 20 to 80% time of s times its derate, which the hd
    table indexes as that time over its own derate. A point whose time or load lies
    outside the hd index is left out, never extrapolated. Returns the points compared,
    with slews in ns, loads in pF and values in ps or fF, and the hdll index points
    left out.
    """
    rows, outside = [], []
    for row, slew in enumerate(hdll_table.slews):
        time = slew * hdll.derate * hdll.time
        for column, load in enumerate(hdll_table.loads):
            farads = load * hdll.capacitance
            try:
                twin = hd_table.at(slew=time / hd.derate / hd.time, load=farads / hd.capacitance)
            except reader.OutsideTable:
                outside.append((slew * hdll.time / 1e-9, farads / 1e-12))
                continue
            ours = hdll.physical(float(hdll_table.values[row, column]), kind)
            twin = hd.physical(twin, kind)
            if twin == 0:
                raise ReportError(f"{kind}: hd value is zero at {time / 1e-9:g} ns, {farads / 1e-12:g} pF")
            rows.append({"slew": slew * hdll.time / 1e-9, "load": farads / 1e-12, "hdll": ours, "hd": twin,
                         "pct": (ours - twin) / abs(twin) * 100})
    return rows, outside


def reference_point(table, twin):
    """The reference slew and the middle load of an hdll table's index, in ns and pF."""
    slews = table.slews * twin.time / 1e-9
    slew = min(slews, key=lambda value: abs(value - REFERENCE_SLEW))
    return float(slew), float(table.loads[len(table.loads) // 2] * twin.capacitance / 1e-12)


def left_out_text(outside, loads):
    """Points left out, by hdll slew index: every load, or the loads named."""
    if not outside:
        return "none"
    parts = []
    for slew in sorted({point[0] for point in outside}):
        at = [load for point_slew, load in outside if point_slew == slew]
        parts.append(f"{slew:.4g} ns at every load" if len(at) == loads else
                     f"{slew:.4g} ns at {', '.join(f'{load:.4g}' for load in at)} pF")
    return "; ".join(parts)


def twin_rows(hdll, hd):
    """One row per hdll timing group and table kind, beside its hd twin."""
    rows = []
    for key, tables in sorted(hdll.groups.items()):
        if key not in hd.groups:
            raise ReportError(f"{' '.join(key)}: no hd twin in {shown(hd.path)}")
        for kind, table in tables.items():
            if kind not in hd.groups[key]:
                raise ReportError(f"{' '.join(key)} {kind}: the hd twin has no such table")
            points, outside = compare(table, hd.groups[key][kind], kind, hdll, hd)
            if not points:
                raise ReportError(f"{' '.join(key)} {kind}: no point inside both indexes")
            slew, load = reference_point(table, hdll)
            at = [point for point in points if point["slew"] == slew and point["load"] == load]
            if len(at) != 1:
                raise ReportError(f"{' '.join(key)} {kind}: the reference point {slew:g} ns, {load:g} pF lies "
                                  "outside the hd index")

            # A delay near zero at a slow edge gives a large percentage from a small
            # difference, so the largest difference is taken in ps or fF
            worst = max(points, key=lambda point: abs(point["hdll"] - point["hd"]))
            rows.append({"key": key, "kind": kind, "points": len(points), "reference": at[0],
                         "median_pct": statistics.median(point["pct"] for point in points), "worst": worst,
                         "outside": len(outside), "left_out": left_out_text(outside, len(table.loads)),
                         "pcts": [point["pct"] for point in points]})
    return rows


def limit_rows(hdll, hd):
    """max_capacitance in pF and max_transition as a 20 to 80% time in ns, of each hdll pin beside its twin."""
    rows = []
    for key, value in sorted(hdll.limits.items()):
        if key not in hd.limits:
            raise ReportError(f"{' '.join(key)}: no hd twin limit")
        if key[2] == "max_transition":
            ours, twin = value * hdll.derate * hdll.time / 1e-9, hd.limits[key] * hd.derate * hd.time / 1e-9
        else:
            ours, twin = value * hdll.capacitance / 1e-12, hd.limits[key] * hd.capacitance / 1e-12
        rows.append({"key": key, "hdll": ours, "hd": twin, "pct": (ours - twin) / twin * 100})
    return rows


def group_name(key):
    cell, output, related, timing_type, when = key
    kind = "" if timing_type == "combinational" else f" {timing_type}"
    return f"{related} to {output}{kind}" + (f" when {when}" if when else "")


def cell_text(cell, view):
    """A twin's name in a table; rows of the extracted view name the view after the cell."""
    return cell if view == "plain" else f"{cell} ({view})"


def table_frame(rows, view="plain"):
    """Rows of one section as text: reference point, median, largest difference and the points left out."""
    lines = []
    for row in rows:
        unit = "ps" if KINDS[row["kind"]][1] == "time" else "fF"
        at, worst = row["reference"], row["worst"]
        lines.append({
            "cell": cell_text(row["key"][0], view), "group": group_name(row["key"]), "kind": row["kind"],
            "load": f"{at['load']:.4g}", "hdll": f"{at['hdll']:.4g}", "hd": f"{at['hd']:.4g}",
            "difference": f"{at['pct']:+.1f}%", "median": f"{row['median_pct']:+.1f}% ({row['points']} points)",
            "largest": f"{worst['hdll'] - worst['hd']:+.3g} {unit} ({worst['pct']:+.1f}%) at {worst['slew']:.4g} ns, "
                       f"{worst['load']:.4g} pF",
            "left_out": row["left_out"]})
    return pd.DataFrame(lines)


TABLE_COLUMNS = {"cell": "Cell", "group": "Timing group", "kind": "Table", "load": "Load (pF)", "hdll": "hdll",
                 "hd": "hd", "difference": "Difference", "median": "Median over points", "largest": "Largest",
                 "left_out": "Left out (hdll index)"}


def twin_medians(rows):
    """Median difference in percent of delay and of slew of each twin, over every point of its tables."""
    medians = {}
    for cell in sorted({row["key"][0] for row in rows}):
        for quantity in ("delay", "slew"):
            pcts = [pct for row in rows if row["key"][0] == cell and KINDS[row["kind"]][0] == quantity
                    for pct in row["pcts"]]
            medians[(cell, quantity)] = (statistics.median(pcts), len(pcts)) if pcts else (None, 0)
    return medians


def views_frame(views):
    """One row per twin with the median difference of delay and slew in each view, side by side."""
    medians = {view: twin_medians(entry["rows"]) for view, entry in views.items()}
    cells = sorted({cell for found in medians.values() for cell, _ in found})
    lines = []
    for cell in cells:
        line = {"cell": cell}
        for quantity in ("delay", "slew"):
            for view in views:
                median, count = medians[view].get((cell, quantity), (None, 0))
                line[f"{view}_{quantity}"] = "none" if median is None else f"{median:+.1f}% ({count} points)"
        lines.append(line)
    columns = {"cell": "Twin"}
    columns.update({f"{view}_{quantity}": f"{quantity.capitalize()}, {view}" for quantity in ("delay", "slew")
                    for view in views})
    return pd.DataFrame(lines), columns


def runs_frame(hdll_run, hd_run, hdll, hd):
    return pd.DataFrame([
        ("Library", f"`{hdll_run['library']}`", f"`{hd_run['library']}`"),
        ("Commit", hdll_run["commit"], hd_run["commit"]), ("ngspice", hdll_run["ngspice"], hd_run["ngspice"]),
        ("Cells", ", ".join(hdll_run["cells"]), ", ".join(hd_run["cells"])),
        ("Decks (simulated, cached)", f"{hdll_run['decks']} ({hdll_run['simulated_decks']}, "
                                      f"{hdll_run['cached_decks']})",
         f"{hd_run['decks']} ({hd_run['simulated_decks']}, {hd_run['cached_decks']})"),
        ("slew_derate_from_library", f"{hdll.derate:g}", f"{hd.derate:g}")], columns=["run", "hdll", "hd"])


def view_section(view, entry):
    """The delay, slew, receiver and limit tables of one netlist view."""
    rows, limits = entry["rows"], entry["limits"]
    timing = [row for row in rows if KINDS[row["kind"]][0] in ("delay", "slew")]
    receiver = [row for row in rows if KINDS[row["kind"]][0] not in ("delay", "slew")]
    limit_frame = pd.DataFrame([{
        "cell": cell_text(row["key"][0], view), "pin": row["key"][1],
        "limit": f"{row['key'][2]} ({'pF' if row['key'][2] == 'max_capacitance' else 'ns'})",
        "hdll": f"{row['hdll']:.5g}", "hd": f"{row['hd']:.5g}", "pct": f"{row['pct']:+.1f}%"} for row in limits])
    compared = sum(row["points"] for row in rows)
    outside = sum(row["outside"] for row in rows)

    # Name a kind of table that the hdll library does not hold, rather than draw an empty table
    def tables(found, what, units):
        if not found:
            return [f"The hdll library holds no {what} table on a slew and load index.", ""]
        return [frame_table(table_frame(found, view), TABLE_COLUMNS), "", units, ""]

    return [
        f"## {view.capitalize()} view",
        "",
        f"Of the {compared + outside} points of the hdll tables, {outside} lie outside the hd index.",
        "",
        "### Delay and slew",
        "",
        "Each row gives one table at the reference point, the median difference over every point that both indexes "
        "hold, and the largest difference in ps with the hdll index and load where it lies.",
        "",
        *tables(timing, "delay or slew", "Delays and slews are in ps. A slew is the 20 to 80% time of the output."),
        "### Receiver capacitance",
        "",
        "The rows read as those of delay and slew, with the largest difference in fF.",
        "",
        *tables(receiver, "receiver capacitance", "Receiver capacitances are in fF."),
        "### Limits",
        "",
        "max_transition is given as a 20 to 80% time, the written limit times its library's derate.",
        "",
        frame_table(limit_frame, {"cell": "Cell", "pin": "Pin", "limit": "Limit", "hdll": "hdll", "hd": "hd",
                                  "pct": "Difference"}),
        "",
    ]


def render(command, commit, views):
    """Markdown of every view covered; views maps a view to its libraries, run records, rows and limits."""
    names = list(views)
    first = views[names[0]]
    hdll, hd = first["hdll"], first["hd"]
    if len(names) == 1:
        covered = (f"It covers the {names[0]} view alone, as --views asks, so the two views are not set side by "
                   "side.")
    else:
        covered = ("It covers both netlist views: the plain view, the kit's netlists as shipped, and the extracted "
                   "view, each cell's layout extracted by Magic with capacitance only. Rows of the extracted view "
                   "name the view after the cell, so that a row read on its own says which netlists it compares.")
    lines = [
        *opening(command, commit, "hdll twins beside their hd cells at tt"),
        "This report sets every timing group of the hdll twins at tt beside the same group of its hd cell, each "
        f"library from a full run. {covered}",
        "",
    ]
    for view, entry in views.items():
        lines += [f"The {view} view's figures come from these libraries and their run records.", "",
                  frame_table(runs_frame(entry["hdll_run"], entry["hd_run"], entry["hdll"], entry["hd"]),
                              {"run": "Run", "hdll": "hdll", "hd": "hd"}), ""]
    lines += [
        "## How the twins are compared",
        "",
        f"The hdll tables divide the 20 to 80% time by {hdll.derate:g} and the hd tables by {hd.derate:g}, so equal "
        "indexes are not equal input edges. At each point of an hdll table, the input's 20 to 80% time is its index "
        f"times {hdll.derate:g}. The hd table is read at that time over {hd.derate:g} and at the same load, by "
        "bilinear interpolation. The twins are compared only over the input times and loads that both grids cover: "
        "a point whose time or load lies outside the hd index is left out and never extrapolated, and the last "
        "column of each table names the hdll index points left out. Output slews are given as 20 to 80% times, the "
        "table value times its library's derate. Delays and receiver capacitances are compared as written. The "
        "difference is (hdll - hd) / hd, so a positive figure means that the hdll twin is slower or has the larger "
        "capacitance. Each view compares an hdll library with the hd library of the same view.",
        "",
        f"The reference point of each table is the hdll slew index {REFERENCE_SLEW:g} ns "
        f"({REFERENCE_SLEW * hdll.derate:.4g} ns from 20 to 80%) and the middle load of its index.",
        "",
    ]
    for view, entry in views.items():
        lines += view_section(view, entry)
    if len(names) > 1:
        frame, columns = views_frame(views)
        lines += [
            "## Both views",
            "",
            "Each row gives the median difference of one twin over every point of its delay tables and of its slew "
            "tables that both indexes hold, in each view.",
            "",
            frame_table(frame, columns),
            "",
        ]
    lines += ["hdll has no full adder, so fa_2 has no twin and stands in the hd library alone.", ""]
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS),
                        help=f"netlist views to report (default {' '.join(VIEWS)})")
    for view, (hdll, hd) in VIEW_FOLDERS.items():
        suffix = "" if view == "plain" else f"-{view}"
        parser.add_argument(f"--hdll{suffix}", default=hdll, help=f"run folder of the {view} hdll library under "
                                                                  f"BUILD/lib (default {hdll})")
        parser.add_argument(f"--hd{suffix}", default=hd, help=f"run folder of the {view} hd library under BUILD/lib "
                                                              f"(default {hd})")
    parser.add_argument("--output", help="report to write (default reports/twins_hdll_tt.md)")


def read_view(arguments, view):
    """The libraries, run records, compared tables and limits of one view, each run holding every twin."""
    suffix = "" if view == "plain" else f"_{view}"
    folders = (getattr(arguments, f"hdll{suffix}"), getattr(arguments, f"hd{suffix}"))
    twins, runs = [], []
    for folder in folders:
        path = Path(arguments.build) / "lib" / folder / "run.json"
        print(f"report twins: {view}: reading {shown(path)}", flush=True)
        if not path.is_file():
            hint = "" if view == "plain" else ", or leave the view out with --views plain"
            raise ReportError(f"{shown(path)} not found; write the {view} library of tt first{hint}")
        run, library = read_run(path, RUN_KEYS)
        if run.get("view", "plain") != view:
            raise ReportError(f"{shown(path)} records view {run.get('view')!r}, not {view!r}")
        print(f"report twins: {view}: reading {run['library']}", flush=True)
        twins.append(Twin(library))
        runs.append(run)
    missing = [cell for cell in TWINS if cell not in runs[0]["cells"] or cell not in runs[1]["cells"]]
    if missing:
        raise ReportError(f"the runs lack twins {missing} on the {view} view; the report needs full runs")
    rows, limits = twin_rows(*twins), limit_rows(*twins)
    print(f"report twins: {view}: {len(rows)} tables and {len(limits)} limits compared", flush=True)
    return {"hdll": twins[0], "hd": twins[1], "hdll_run": runs[0], "hd_run": runs[1], "rows": rows,
            "limits": limits}


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)

    # Read every view asked for before anything is written
    views = {view: read_view(arguments, view) for view in VIEWS if view in arguments.views}
    write_report(arguments.output or report_path(NAME, "sky130_fd_sc_hdll", "tt"), render(command, commit, views),
                 NAME)
    return 0
