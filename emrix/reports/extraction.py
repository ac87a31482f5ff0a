"""Plain and extracted views against the kit"""

from pathlib import Path

import numpy as np
import pandas as pd

from emrix.kit import VIEWS
from emrix.reports import (ReportError, commit_state, frame_table, number, opening, report_path, run_section, shown,
                           write_report)
from emrix.reports.kit_error import AGREEMENT_PCT, AXIS_PCT, BIN_PCT, CLASSES, classify, percent, timing_groups
from emrix.reports.records import (VIEW_RUNS, configuration, kit_median_name, read_library, read_reference, read_run,
                                   read_signoff, signoff_figure)

NAME = "extraction"
LIBRARY = "sky130_fd_sc_hd"
RUN_KEYS = ("commit", "corner", "view", "library", "cells", "decks", "transients", "core_seconds")

# Fields that name one entry of signoff's reference csv
KEY = ["cell", "arc", "timing_type", "table", "index"]

# Colour of each view in the histograms
COLOURS = {"plain": "tab:blue", "extracted": "tab:orange"}

# Headings of the figures of each view and of the moves
FIGURE_COLUMNS = {
    "plain_entries": "Plain entries", "plain_median_abs": "Plain median |error|",
    "plain_median": "Plain median error", "extracted_entries": "Extracted entries",
    "extracted_median_abs": "Extracted median |error|", "extracted_median": "Extracted median error",
    "pairs": "Pairs", "median_move": "Median move"}


def read_view(run, build):
    """The run record, signoff's judgement and the classified entries of one view at one corner."""
    build = Path(build)
    label = f"{run.corner} {run.view}"
    _, _, folder = configuration(run.config)
    run_path = build / "lib" / folder / "run.json"
    signoff_path = build / "signoff" / run.signoff / "report.json"
    reference_path = build / "signoff" / run.signoff / "models" / f"reference.{run.corner}.csv"
    signoff_command = f"signoff run signoff/{run.signoff}.toml"
    leave_out = f"or leave {run.corner} out with --corners"

    # Read the run record
    print(f"report extraction: {label}: reading {shown(run_path)}", flush=True)
    if not run_path.is_file():
        raise ReportError(f"{shown(run_path)} not found. Write the {run.view} library of {run.corner} with "
                          f"'python3 -m emrix characterize --config {run.config}', {leave_out}")
    record, library_file = read_run(run_path, RUN_KEYS)
    where = str(shown(run_path))
    for key in ("decks", "transients"):
        number(record, key, where)
    for key, value in (("corner", run.corner), ("view", run.view)):
        if record[key] != value:
            raise ReportError(f"{where} records {key} {record[key]!r}, not {value!r}")

    # Check signoff's judgement and its figure
    print(f"report extraction: {label}: reading {shown(signoff_path)}", flush=True)
    if not signoff_path.is_file():
        raise ReportError(f"{shown(signoff_path)} not found. Run '{signoff_command}', {leave_out}")
    signoff = read_signoff(signoff_path, record, library_file, run.signoff)
    figure_name = kit_median_name(run.corner, run.view)
    figure = signoff_figure(signoff, figure_name, str(shown(signoff_path)))

    # Read and classify the entries
    print(f"report extraction: {label}: reading {shown(reference_path)}", flush=True)
    if not reference_path.is_file():
        raise ReportError(f"{shown(reference_path)} not found. Run '{signoff_command}' first")
    frame, other = read_reference(reference_path)
    twice = frame.duplicated(KEY)
    if twice.any():
        line = int(frame.index[twice.to_numpy()][0]) + 2
        raise ReportError(f"{shown(reference_path)}:{line}: a second entry of the same cell, arc, timing type, "
                          "table and index")
    print(f"report extraction: {label}: reading the timing groups of {record['library']}", flush=True)
    groups = timing_groups(read_library(library_file), record["library"])
    frame = classify(frame, groups, shown(reference_path))

    # Recompute signoff's median as a second calculation
    median = float(frame["error_pct"].abs().median())
    if abs(median - figure) > AGREEMENT_PCT:
        raise ReportError(f"the median |error| of {shown(reference_path)} is {median:.4f} %, "
                          f"but {shown(signoff_path)} gives {figure:.4f} % as {figure_name}")
    digest = signoff["inputs"][str(record["library"])]
    return {"run": run, "record": record, "run_path": shown(run_path), "signoff": signoff, "digest": digest,
            "figure": figure, "median": median, "entries": frame, "other": other,
            "reference_path": shown(reference_path)}


def pair(plain, extracted, where):
    """Entries of both views side by side, with the move from plain to extracted where both hold one.

    The move is (extracted - plain) / |plain| in percent, and side names the
    view that holds an entry alone.
    """
    columns = [*KEY, "class", "own_ps", "error_pct"]
    both = plain[columns].merge(extracted[columns], on=KEY, how="outer", suffixes=("_plain", "_extracted"),
                                indicator="side")
    both["side"] = both["side"].astype(str).map({"both": "both", "left_only": "plain", "right_only": "extracted"})
    paired = both["side"] == "both"

    # Refuse a pair whose views give it different classes or whose plain entry is 0
    differ = paired & (both["class_plain"] != both["class_extracted"])
    if differ.any():
        row = both[differ].iloc[0]
        raise ReportError(f"{where}: {row['cell']} {row['arc']} {row['table']} at index {row['index']} is "
                          f"{row['class_plain']} in the plain library but {row['class_extracted']} in the "
                          "extracted one")
    zero = paired & (both["own_ps_plain"] == 0)
    if zero.any():
        row = both[zero].iloc[0]
        raise ReportError(f"{where}: the plain entry of {row['cell']} {row['arc']} {row['table']} at index "
                          f"{row['index']} is 0, which gives no relative move")
    both["class"] = both["class_plain"].fillna(both["class_extracted"])
    both["move_pct"] = (both["own_ps_extracted"] - both["own_ps_plain"]) / both["own_ps_plain"].abs() * 100
    return both.sort_values(KEY, ignore_index=True)


def figures(part):
    """Entries and medians of each view and the moves of the pairs in a part of the paired entries.

    The largest move is the largest in size, the first in the order of cell, arc,
    timing type, table and index where two are equal.
    """
    row = {}
    for view in VIEWS:
        errors = part[f"error_pct_{view}"].dropna()
        row[f"{view}_entries"] = len(errors)
        row[f"{view}_median_abs"] = float(errors.abs().median()) if len(errors) else None
        row[f"{view}_median"] = float(errors.median()) if len(errors) else None
    moves = part[part["side"] == "both"].sort_values(KEY)
    row.update(pairs=len(moves), median_move=None, largest_move=None, largest="none")
    if len(moves):
        largest = moves.loc[moves["move_pct"].abs().idxmax()]
        row.update(median_move=float(moves["move_pct"].median()), largest_move=float(largest["move_pct"]),
                   largest=f"{largest['cell']} {largest['arc']} {largest['table']} at index {largest['index']}")
    return row


def class_figures(both):
    """Figures of each arc class over every cell, then of all entries."""
    rows = [{"class": name, **figures(both[both["class"] == name])} for name in CLASSES]
    return rows + [{"class": "all classes", **figures(both)}]


def cell_figures(both):
    """Figures of each cell and arc class that holds an entry in either view."""
    return [{"cell": cell, "class": name, **figures(both[(both["cell"] == cell) & (both["class"] == name)])}
            for cell in sorted(both["cell"].unique()) for name in CLASSES
            if ((both["cell"] == cell) & (both["class"] == name)).any()]


def figure_text(row):
    """A row of figures as the tables show it."""
    text = dict(row)
    for view in VIEWS:
        size, signed = row[f"{view}_median_abs"], row[f"{view}_median"]
        text[f"{view}_median_abs"] = "none" if size is None else f"{size:.1f} %"
        text[f"{view}_median"] = "none" if signed is None else percent(signed)
    for key in ("median_move", "largest_move"):
        text[key] = "none" if row[key] is None else percent(row[key])
    return text


def draw(both, path, title):
    """One histogram of the signed error of all entries of both views, overlaid."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = np.arange(AXIS_PCT[0], AXIS_PCT[1] + BIN_PCT / 2, BIN_PCT)
    figure, axis = plt.subplots(figsize=(10, 5))
    for view in VIEWS:
        errors = both[f"error_pct_{view}"].dropna().to_numpy()
        median = float(np.median(errors))
        axis.hist(np.clip(errors, edges[0], edges[-1]), bins=edges, color=COLOURS[view], alpha=0.5,
                  label=f"{view}, {len(errors)} entries")
        axis.axvline(median, color=COLOURS[view], linestyle="--", label=f"{view} median {median:+.1f} %")
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlim(edges[0], edges[-1])
    axis.set_xlabel("(own - kit) / |kit| (%)")
    axis.set_ylabel("entries")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(title, fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def outside(both, view):
    errors = both[f"error_pct_{view}"].dropna()
    return int(((errors < AXIS_PCT[0]) | (errors > AXIS_PCT[1])).sum())


def spoken(words):
    """Words joined as a sentence lists them: a, b and c."""
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def corner_section(corner, both, picture):
    """The histogram, the figures of each class and cell, and the entries of one view alone, at one corner."""
    figures_right = list(FIGURE_COLUMNS)
    classes = pd.DataFrame([figure_text(row) for row in class_figures(both)])
    cells = pd.DataFrame([figure_text(row) for row in cell_figures(both)])
    alone = both[both["side"] != "both"]
    lines = [
        f"## Corner {corner}",
        "",
        f"![Error of both views against the kit at {corner}]({picture.name})",
        "",
    ]
    beyond = {view: outside(both, view) for view in VIEWS}
    if any(beyond.values()):
        counts = spoken([f"{count} {view}" for view, count in beyond.items() if count])
        noun = "entry" if sum(beyond.values()) == 1 else "entries"
        lines += [f"The histogram draws {counts} {noun} from beyond its axis, which runs from {AXIS_PCT[0]:g} % to "
                  f"{AXIS_PCT[1]:+g} %, in its outer bins.", ""]
    lines += [
        frame_table(classes, {"class": "Class", **FIGURE_COLUMNS, "largest_move": "Largest move",
                              "largest": "Entry of the largest move"}, right=figures_right + ["largest_move"]),
        "",
        frame_table(cells, {"cell": "Cell", "class": "Class", **FIGURE_COLUMNS}, right=figures_right),
        "",
    ]
    if alone.empty:
        lines += ["Every entry of one view has its pair in the other.", ""]
        return lines
    count = "One entry stands" if len(alone) == 1 else f"{len(alone)} entries stand"
    rows = alone.assign(order=alone["side"].map(VIEWS.index)).sort_values(["order", *KEY])
    lines += [
        f"{count} in one view alone, {int((alone['side'] == 'plain').sum())} plain and "
        f"{int((alone['side'] == 'extracted').sum())} extracted. They count in their view's figures and have no move.",
        "",
        frame_table(rows, {"side": "View", "cell": "Cell", "arc": "Arc", "timing_type": "Timing type",
                           "table": "Table", "index": "Index"}),
        "",
    ]
    return lines


def render(command, commit, corners, left_out, pictures):
    """Markdown of both views at every corner covered."""
    views = [view for entry in corners for view in entry["views"].values()]
    run_rows, median_rows = [], []
    for view in views:
        run, record = view["run"], view["record"]
        run_rows.append({
            "corner": run.corner, "view": run.view, "config": f"`{run.config}`", "record": f"`{view['run_path']}`",
            "commit": f"`{record['commit']}`", "decks": record["decks"], "transients": record["transients"],
            "core": f"{record['core_seconds']:.0f}", "signoff": f"`signoff/{run.signoff}.toml`",
            "judged": f"library of `{record['commit']}`, SHA-256 `{view['digest'][:12]}`",
            "verdict": view["signoff"]["verdict"]})
        entries = view["entries"]
        median_rows.append({
            "corner": run.corner, "view": run.view, "entries": len(entries),
            "figure": f"{view['figure']:.3f} %", "median": f"{view['median']:.3f} %",
            "signed": percent(float(entries["error_pct"].median())), "other": view["other"]})

    names = [entry["corner"] for entry in corners]
    if left_out:
        covered = f"It covers the corners {spoken(names)} and leaves out {spoken(left_out)}, as --corners asks."
    else:
        covered = f"It covers the corners {spoken(names)}."
    commands = [f"python3 -m emrix characterize --config {view['run'].config}" for view in views]
    commands += [f"signoff run signoff/{name}.toml" for name in dict.fromkeys(view["run"].signoff for view in views)]
    commits = sorted({str(view["record"]["commit"]) for view in views})

    lines = [
        *opening(command, commit, "Plain and extracted views of the hd cells against the kit"),
        f"EMRIX writes each corner of the {LIBRARY} library in two netlist views. The plain view simulates the kit's "
        "SPICE netlist as shipped, whose transistors carry no source and drain areas and which holds no wiring. The "
        "extracted view simulates the kit's layout of each cell, extracted by Magic with capacitance only. This "
        f"report sets both views beside the kit's own tables, so that you see what the layout moves. {covered}",
        "",
        "Each entry is one delay or slew table entry that signoff's reference check compared with the kit's table "
        "of the same corner, and its error is (own - kit) / |kit|, so a negative error means that the written table "
        "is faster than the kit's. The move of an entry is (extracted - plain) / |plain| of the two written entries "
        "of the same cell, arc, timing type, table and index, so a positive move means that the extracted netlist "
        "made the entry larger. A plain entry near zero, as the delays are where the output moves before the "
        "input's midpoint, gives a large move for a small change. A three-state table's load index holds the deck's "
        "load plus the output's own capacitance in its view, so a pair at the same index position shares the deck's "
        "load.",
        "",
        "Each entry takes the arc class of the timing group that its arc names in its view's written library, as in "
        "the kit error report. Unate combinational arcs fall into combinational rise or fall by the "
        "output's edge, an output and related pin with groups of both senses are non-unate, and the enable and "
        "disable groups are three-state.",
        "",
        f"The report reads the run record of each library in `build/lib/{LIBRARY}/RUN/run.json`, signoff's "
        "`report.json` and `models/reference.CORNER.csv` of each signoff configuration, and the timing groups of "
        "each written library. It fails when any of them is missing or unreadable, when signoff judged another "
        "library than the run wrote, or when its own median |error| of a view's entries differs from signoff's "
        f"figure by more than {AGREEMENT_PCT:g} %.",
        "",
        *run_section([*commands, command]),
        "signoff's report holds the SHA-256 digest of every file it read. The report checks that each written "
        "library has the digest that signoff recorded, so signoff judged the library of the commit in its row.",
        "",
        frame_table(pd.DataFrame(run_rows), {
            "corner": "Corner", "view": "View", "config": "Configuration", "record": "Run record",
            "commit": "Commit", "decks": "Decks", "transients": "Transients", "core": "ngspice core-seconds",
            "signoff": "Signoff configuration", "judged": "signoff judged", "verdict": "Its verdict"},
            right=("decks", "transients", "core")),
        "",
    ]
    if len(commits) > 1:
        lines += [f"The libraries were written at the commits {', '.join(commits)}, so a move holds the changes "
                  "between those commits as well as those of the netlist.", ""]
    lines += [
        "## Kit median",
        "",
        "signoff bounds the median |error| of all delay and slew entries of a library, and gives it as the figure "
        "kit_median_error_CORNER_VIEW_pct. The report takes the same median from the csv as a second calculation, "
        "beside the median of the signed error. Entries of other tables, such as power, are not counted.",
        "",
        frame_table(pd.DataFrame(median_rows), {
            "corner": "Corner", "view": "View", "entries": "Entries", "figure": "Kit median, signoff's figure",
            "median": "The same median from the csv", "signed": "Median error", "other": "Other entries"},
            right=("entries", "figure", "median", "signed", "other")),
        "",
    ]
    for entry in corners:
        lines += corner_section(entry["corner"], entry["pairs"], pictures[entry["corner"]])
    return "\n".join(lines)


def add_arguments(parser):
    corners = list(dict.fromkeys(run.corner for run in VIEW_RUNS[LIBRARY]))
    parser.add_argument("--corners", nargs="+", choices=corners, default=corners,
                        help=f"corners to report (default {' '.join(corners)})")
    parser.add_argument("--output", help=f"report to write (default {report_path(NAME, LIBRARY)})")


def write(arguments, command):
    """Read both views of every corner asked for, draw the histograms and write the text."""
    commit = commit_state(arguments.allow_changes)
    runs = VIEW_RUNS[LIBRARY]
    asked = set(arguments.corners)
    names = [name for name in dict.fromkeys(run.corner for run in runs) if name in asked]
    left_out = [name for name in dict.fromkeys(run.corner for run in runs) if name not in asked]
    output = Path(arguments.output or report_path(NAME, LIBRARY))

    # Read every record before anything is written
    corners = []
    for name in names:
        views = {run.view: read_view(run, arguments.build) for run in runs if run.corner == name}
        where = f"{views['plain']['reference_path']} and {views['extracted']['reference_path']}"
        both = pair(views["plain"]["entries"], views["extracted"]["entries"], where)
        corners.append({"corner": name, "views": views, "pairs": both})

    # Draw the histograms beside the report
    output.parent.mkdir(parents=True, exist_ok=True)
    pictures = {}
    for entry in corners:
        picture = output.with_name(f"{output.stem}_{entry['corner']}.png")
        draw(entry["pairs"], picture,
             f"Error against the kit's tables at {entry['corner']}, plain and extracted views")
        pictures[entry["corner"]] = picture
        print(f"report extraction: drew {shown(picture)}", flush=True)

    write_report(output, render(command, commit, corners, left_out, pictures), NAME)
    return 0
