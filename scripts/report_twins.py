"""hdll twin report at tt"""

import argparse
import json
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from emrix.kit import KitError, cell_group_text  # noqa: E402

HD = Path("build/lib/sky130_fd_sc_hd/tt")
HDLL = Path("build/lib/sky130_fd_sc_hdll/tt")
REPORT = Path("reports/twins_tt.md")
SAMPLE = Path("samples/emrix_hdll_clkinv_8_tt.lib")
SAMPLE_CELL = "sky130_fd_sc_hdll__clkinv_8"
TWINS = ["clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "ebufn_2"]

# Liberty table kind: (quantity, output or input edge, whether it is a slew)
KINDS = {
    "cell_rise": ("delay", "rise", False),
    "cell_fall": ("delay", "fall", False),
    "rise_transition": ("slew", "rise", True),
    "fall_transition": ("slew", "fall", True),
    "receiver_capacitance1_rise": ("receiver_capacitance1", "rise", False),
    "receiver_capacitance1_fall": ("receiver_capacitance1", "fall", False),
    "receiver_capacitance2_rise": ("receiver_capacitance2", "rise", False),
    "receiver_capacitance2_fall": ("receiver_capacitance2", "fall", False),
}

# Slew index of the reference point in the hdll tables, on the kit's own grid
REFERENCE_SLEW = 0.122474


class TwinError(Exception):
    pass


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Library:
    path: Path
    derate: float
    groups: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)


def _text(value):
    return str(value).strip('"')


def _numbers(value, where):
    if value is None:
        raise TwinError(f"{where}: missing")
    parts = value if isinstance(value, list) else [value]
    try:
        rows = [[float(word) for word in _text(part).replace("\\", "").split(",") if word.strip()]
                for part in parts]
    except ValueError as error:
        raise TwinError(f"{where}: not a list of numbers") from error
    if not rows or not all(rows):
        raise TwinError(f"{where}: empty")
    return rows


def read_table(group, where):
    index_1 = np.array(_numbers(group.get("index_1"), f"{where} index_1")[0])
    index_2 = np.array(_numbers(group.get("index_2"), f"{where} index_2")[0])
    rows = _numbers(group.get("values"), f"{where} values")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise TwinError(f"{where}: values do not fit the {len(index_1)} by {len(index_2)} index")
    values = np.array(rows)
    if not np.isfinite(values).all():
        raise TwinError(f"{where}: a value is not finite")
    return Table(index_1, index_2, values)


def read_library(path):
    """Two-axis delay, slew and receiver tables per timing group, and each pin's limits."""
    path = Path(path)
    if not path.is_file():
        raise TwinError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise TwinError(f"{path}: does not parse: {error}") from error
    derate = library.get("slew_derate_from_library")
    if derate is None:
        raise TwinError(f"{path}: no slew_derate_from_library")
    result = Library(path, float(derate))
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0]).split("__", 1)[-1]
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            for limit in ("max_capacitance", "max_transition"):
                if pin.get(limit) is not None:
                    result.limits[(cell_name, pin_name, limit)] = float(pin.get(limit))
            for timing in pin.get_groups("timing"):
                key = (cell_name, pin_name, _text(timing.get("related_pin")),
                       _text(timing.get("timing_type") or "combinational"), _text(timing.get("when") or ""))
                tables = {}
                for kind in KINDS:
                    found = timing.get_groups(kind)
                    # a released output's transition is a scalar, with no index to compare on
                    if len(found) == 1 and found[0].get("index_2") is not None:
                        tables[kind] = read_table(found[0], f"{path.name} {' '.join(key)} {kind}")
                if key in result.groups:
                    raise TwinError(f"{path}: two timing groups {key}")
                result.groups[key] = tables
    if not result.groups:
        raise TwinError(f"{path}: no timing group")
    return result


def lookup(table, slew, load):
    """Bilinear value of a table at a slew and load inside its index, grid points included."""
    weights = []
    for grid, value, name in ((table.index_1, slew, "slew"), (table.index_2, load, "load")):
        if not grid[0] <= value <= grid[-1]:
            raise TwinError(f"{name} {value:g} lies outside the index {grid[0]:g} to {grid[-1]:g}")
        position = min(int(np.searchsorted(grid, value, side="right")), len(grid) - 1)
        share = (value - grid[position - 1]) / (grid[position] - grid[position - 1])
        weights.append((position, share))
    (row, row_share), (column, column_share) = weights
    corners = table.values[row - 1:row + 1, column - 1:column + 1]
    return float(np.array([1 - row_share, row_share]) @ corners @ np.array([1 - column_share, column_share]))


def physical(value, kind, derate):
    """A slew table value as a 20 to 80% time in ns; other kinds as they stand."""
    return value * derate if KINDS[kind][2] else value


def compare(hdll_table, hd_table, kind, hdll_derate, hd_derate):
    """(hdll index slew, load, hdll value, hd value, difference in percent) at each hdll grid point.

    Both tables are read at the same physical input time: an hdll index s is a 20 to
    80% time of s times its derate, which the hd table indexes as that time over its
    own derate. Points whose time or load lies outside the hd index are left out.
    """
    rows = []
    for row, slew in enumerate(hdll_table.index_1):
        hd_slew = slew * hdll_derate / hd_derate
        for column, load in enumerate(hdll_table.index_2):
            if not (hd_table.index_1[0] <= hd_slew <= hd_table.index_1[-1]
                    and hd_table.index_2[0] <= load <= hd_table.index_2[-1]):
                continue
            ours = physical(hdll_table.values[row, column], kind, hdll_derate)
            twin = physical(lookup(hd_table, hd_slew, load), kind, hd_derate)
            if twin == 0:
                raise TwinError(f"{kind}: hd value is zero at slew {hd_slew:g}, load {load:g}")
            rows.append((float(slew), float(load), ours, twin, (ours - twin) / abs(twin) * 100))
    return rows


def reference_point(table):
    """The reference slew and the middle load of an hdll table's index."""
    slew = table.index_1[int(np.argmin(abs(table.index_1 - REFERENCE_SLEW)))]
    return float(slew), float(table.index_2[len(table.index_2) // 2])


def twin_rows(hdll, hd):
    """One row per hdll timing group and table kind, beside its hd twin."""
    rows = []
    for key, tables in sorted(hdll.groups.items()):
        if key not in hd.groups:
            raise TwinError(f"{' '.join(key)}: no hd twin in {hd.path}")
        for kind, table in tables.items():
            if kind not in hd.groups[key]:
                raise TwinError(f"{' '.join(key)} {kind}: the hd twin has no such table")
            points = compare(table, hd.groups[key][kind], kind, hdll.derate, hd.derate)
            if not points:
                raise TwinError(f"{' '.join(key)} {kind}: no point inside both indexes")
            slew, load = reference_point(table)
            (at,) = [point for point in points if point[0] == slew and point[1] == load]
            # A delay near zero at a slow edge gives a large percentage from a small
            # difference, so the largest difference is taken in ps or fF
            worst = max(points, key=lambda point: abs(point[2] - point[3]))
            rows.append({"key": key, "kind": kind, "points": len(points), "reference": at,
                         "median_pct": statistics.median(point[4] for point in points), "worst": worst})
    return rows


def limit_rows(hdll, hd):
    rows = []
    for key, value in sorted(hdll.limits.items()):
        if key not in hd.limits:
            raise TwinError(f"{' '.join(key)}: no hd twin limit")
        ours = value * hdll.derate if key[2] == "max_transition" else value
        twin = hd.limits[key] * hd.derate if key[2] == "max_transition" else hd.limits[key]
        rows.append({"key": key, "hdll": ours, "hd": twin, "pct": (ours - twin) / twin * 100})
    return rows


def group_name(key):
    cell, output, related, timing_type, when = key
    kind = "" if timing_type == "combinational" else f" {timing_type}"
    return f"{related} to {output}{kind}" + (f" when {when}" if when else "")


def scale(kind):
    """Unit and factor of a kind in the report: ps for times, fF for capacitances."""
    return ("fF", 1e3) if KINDS[kind][0].startswith("receiver") else ("ps", 1e3)


def run_record(folder, library):
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise TwinError(f"{path}: run record not found")
    record = json.loads(path.read_text())
    if Path(record.get("library", "")).name != library.path.name:
        raise TwinError(f"{path}: names {record.get('library')}, not {library.path}")
    return record


def report(hdll, hd, hdll_run, hd_run):
    rows, limits = twin_rows(hdll, hd), limit_rows(hdll, hd)
    lines = [
        "# hdll twins beside their hd cells at tt",
        "",
        "<!-- Generated by python3 scripts/report_twins.py. Do not edit. -->",
        "",
        "This report sets every timing group of the hdll twins at tt beside the same group of its hd cell. "
        f"The figures come from {hdll.path} and {hd.path}, each from a full run, and their run records.",
        "",
        "| Run | hdll | hd |",
        "|---|---|---|",
        f"| Library | `{hdll.path}` | `{hd.path}` |",
        f"| Commit | {hdll_run['commit']} | {hd_run['commit']} |",
        f"| ngspice | {hdll_run['ngspice']} | {hd_run['ngspice']} |",
        f"| Cells | {', '.join(hdll_run['cells'])} | {', '.join(hd_run['cells'])} |",
        f"| Decks (simulated, cached) | {hdll_run['decks']} ({hdll_run['simulated_decks']}, "
        f"{hdll_run['cached_decks']}) | {hd_run['decks']} ({hd_run['simulated_decks']}, {hd_run['cached_decks']}) |",
        f"| slew_derate_from_library | {hdll.derate:g} | {hd.derate:g} |",
        "",
        "## How the twins are compared",
        "",
        f"The hdll tables divide the 20 to 80% time by {hdll.derate:g} and the hd tables by {hd.derate:g}, so equal "
        "indexes are not equal input edges. At each point of an hdll table, the input's 20 to 80% time is its index "
        f"times {hdll.derate:g}. The hd table is read at that time over {hd.derate:g} and at the same load, by "
        "bilinear interpolation, and points outside the hd index are left out. Output slews are given as 20 to 80% "
        "times, the table value times its library's derate. Delays and receiver capacitances are compared as "
        "written. The difference is (hdll - hd) / hd, so a positive figure means that the hdll twin is slower or "
        "has the larger capacitance.",
        "",
        f"The reference point of each table is the hdll slew index {REFERENCE_SLEW:g} ns "
        f"({REFERENCE_SLEW * hdll.derate:.4g} ns from 20 to 80%) and the middle load of its index.",
        "",
        "## Delay and slew",
        "",
        "Each row gives one table at the reference point, the median difference over every point that both "
        "indexes hold, and the largest difference in ps with the hdll index and load where it lies.",
        "",
        "| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if KINDS[row["kind"]][0] not in ("delay", "slew"):
            continue
        lines.append(table_line(row))
    lines += [
        "",
        "Delays and slews are in ps. A slew is the 20 to 80% time of the output.",
        "",
        "## Receiver capacitance",
        "",
        "The rows read as those of delay and slew, with the largest difference in fF.",
        "",
        "| Cell | Timing group | Table | Load (pF) | hdll | hd | Difference | Median over points | Largest |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if KINDS[row["kind"]][0] in ("delay", "slew"):
            continue
        lines.append(table_line(row))
    lines += [
        "",
        "Receiver capacitances are in fF.",
        "",
        "## Limits",
        "",
        "max_transition is given as a 20 to 80% time, the written limit times its library's derate.",
        "",
        "| Cell | Pin | Limit | hdll | hd | Difference |",
        "|---|---|---|---|---|---|",
    ]
    for row in limits:
        cell, pin, limit = row["key"]
        unit = "pF" if limit == "max_capacitance" else "ns"
        lines.append(f"| {cell} | {pin} | {limit} ({unit}) | {row['hdll']:.5g} | {row['hd']:.5g} | "
                     f"{row['pct']:+.1f}% |")
    lines += [
        "",
        "hdll has no full adder, so fa_2 has no twin and stands in the hd library alone.",
        "",
    ]
    return "\n".join(lines), rows, limits


def table_line(row):
    cell = row["key"][0]
    unit, factor = scale(row["kind"])
    slew, load, ours, twin, pct = row["reference"]
    worst = row["worst"]
    return (f"| {cell} | {group_name(row['key'])} | {row['kind']} | {load:.4g} | {ours * factor:.4g} | "
            f"{twin * factor:.4g} | {pct:+.1f}% | {row['median_pct']:+.1f}% ({row['points']} points) | "
            f"{(worst[2] - worst[3]) * factor:+.3g} {unit} ({worst[4]:+.1f}%) at {worst[0]:.4g} ns, "
            f"{worst[1]:.4g} pF |")


def sample(library):
    """The header of the hdll library and its clkinv_8, as a small Liberty file."""
    text = Path(library).read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not first:
        raise TwinError(f"{library}: no cell group")
    try:
        cell = cell_group_text(text, SAMPLE_CELL)
    except KitError as error:
        raise TwinError(f"{library}: {error}") from error
    title = (f"/* Generated by 'python3 scripts/report_twins.py --sample', which keeps the header and "
             f"{SAMPLE_CELL} of {library}. Do not edit. */\n")
    result = title + text[:first.start()] + cell + "\n}\n"
    cells = [str(group.args[0]).strip('"') for group in parse_liberty(result).get_groups("cell")]
    if cells != [SAMPLE_CELL]:
        raise TwinError(f"the sample holds cells {cells}, expected {SAMPLE_CELL} alone")
    return result


def write(path, text):
    """Write a new file and move it into place."""
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write reports/twins_tt.md from the hdll and hd tt runs.")
    parser.add_argument("--hdll", default=str(HDLL), help="folder of the hdll tt library")
    parser.add_argument("--hd", default=str(HD), help="folder of the hd tt library")
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    parser.add_argument("--sample", action="store_true", help=f"write {SAMPLE} instead of the report")
    arguments = parser.parse_args(argv)
    if arguments.sample:
        try:
            written = sorted(Path(arguments.hdll).glob("*.lib"))
            if len(written) != 1:
                raise TwinError(f"{arguments.hdll}: expected one Liberty file, found {len(written)}")
            print(f"report_twins: cutting {SAMPLE_CELL} from {written[0]}", flush=True)
            text = sample(written[0])
        except TwinError as error:
            print(f"report_twins: error: {error}", file=sys.stderr)
            return 1
        write(SAMPLE, text)
        print(f"report_twins: wrote {SAMPLE}", flush=True)
        return 0
    try:
        libraries = []
        for folder in (arguments.hdll, arguments.hd):
            written = sorted(Path(folder).glob("*.lib"))
            if len(written) != 1:
                raise TwinError(f"{folder}: expected one Liberty file, found {len(written)}")
            print(f"report_twins: reading {written[0]}", flush=True)
            libraries.append(read_library(written[0]))
        hdll, hd = libraries
        hdll_run, hd_run = run_record(arguments.hdll, hdll), run_record(arguments.hd, hd)
        missing = [cell for cell in TWINS if cell not in hdll_run["cells"] or cell not in hd_run["cells"]]
        if missing:
            raise TwinError(f"the runs lack twins {missing}; the report needs full runs")
        text, rows, limits = report(hdll, hd, hdll_run, hd_run)
    except TwinError as error:
        print(f"report_twins: error: {error}", file=sys.stderr)
        return 1
    write(Path(arguments.out), text)
    print(f"report_twins: {len(rows)} tables and {len(limits)} limits compared; wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
