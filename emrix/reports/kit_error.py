"""Error against the kit's tables"""

from pathlib import Path

import numpy as np
import pandas as pd

from emrix.reports import ReportError, frame_table, opening, read_json, report_path, run_section, shown, write_report
from emrix.reports.records import (add_config_arguments, judged_configuration, read_library, read_reference,
                                   read_signoff, signoff_figure)

NAME = "kit_error"
RUN_KEYS = ("commit", "library", "cells")
CLASSES = ("combinational rise", "combinational fall", "non-unate", "three-state")
THREE_STATE = ("three_state_enable", "three_state_disable")
KINDS = ("delay", "slew")

# signoff's median and the one recomputed here differ only by the csv's rounding
AGREEMENT_PCT = 0.01

# Histogram axis in percent; entries beyond it are counted in the outer bins
AXIS_PCT = (-100.0, 50.0)
BIN_PCT = 2.5


def timing_groups(library, where):
    """Sense of each timing group, keyed by cell, pin, related pin, when and timing type."""
    groups = {}
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timing:
                when = timing.when.replace(" ", "")
                for related in timing.related_pin.split():
                    groups[(cell.name, pin.name, related, when, timing.timing_type)] = timing.timing_sense
    if not groups:
        raise ReportError(f"{where}: holds no timing group")
    return groups


def arc_classes(groups):
    """The class of each timing group at each output edge.

    A related pin that has both senses for an output, across its groups, makes
    every group of that pair non-unate.
    """
    senses = {}
    for (cell, pin, related, _, timing_type), sense in groups.items():
        if timing_type == "combinational":
            senses.setdefault((cell, pin, related), set()).add(sense)

    classes = {}
    for key, sense in groups.items():
        timing_type = key[4]
        if timing_type in THREE_STATE:
            classes[key] = {"rise": "three-state", "fall": "three-state"}
        elif timing_type == "combinational":
            pair = senses[key[:3]]
            both = pair >= {"positive_unate", "negative_unate"} or "non_unate" in pair
            classes[key] = ({"rise": "non-unate", "fall": "non-unate"} if both
                            else {"rise": "combinational rise", "fall": "combinational fall"})
    return classes


def classify(frame, groups, where):
    """Give each row the class of the timing group that its arc names."""
    classes = arc_classes(groups)
    result = []
    for line, row in zip(frame.index, frame.itertuples(index=False)):
        head, _, when = str(row.arc).partition("@")
        related, _, output = head.partition("-")
        if not related or not output:
            raise ReportError(f"{where}:{line + 2}: arc {row.arc!r} is not RELATED-OUTPUT[@WHEN]")
        key = (row.cell, output, related, when.replace(" ", ""), row.timing_type)
        if key not in groups:
            raise ReportError(f"{where}:{line + 2}: {row.cell} {row.arc} {row.timing_type} has no timing group "
                              "in the library")
        if key not in classes:
            raise ReportError(f"{where}:{line + 2}: no arc class for timing_type {row.timing_type}")
        result.append(classes[key][row.edge])
    return frame.assign(**{"class": result})


def summary(frame):
    """Entries, medians and the worst entry of each class and kind."""
    rows = []
    for name in CLASSES:
        for kind in KINDS:
            part = frame[(frame["class"] == name) & (frame["kind"] == kind)]
            if part.empty:
                rows.append({"class": name, "kind": kind, "entries": 0})
                continue
            worst = part.loc[part["error_pct"].abs().idxmax()]
            rows.append({
                "class": name, "kind": kind, "entries": len(part),
                "median_pct": float(part["error_pct"].median()),
                "median_abs_pct": float(part["error_pct"].abs().median()),
                "worst_pct": float(worst["error_pct"]),
                "worst": f"{worst['cell']} {worst['arc']} {worst['table']} at index {worst['index']}",
                "outside": int(((part["error_pct"] < AXIS_PCT[0]) | (part["error_pct"] > AXIS_PCT[1])).sum()),
            })
    return rows


def draw(frame, kind, path, title):
    """One histogram of the signed error of each class, in a two by two grid."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = np.arange(AXIS_PCT[0], AXIS_PCT[1] + BIN_PCT / 2, BIN_PCT)
    figure, axes = plt.subplots(2, 2, figsize=(10, 7), sharex=True)
    for axis, name in zip(axes.flat, CLASSES):
        errors = frame[(frame["class"] == name) & (frame["kind"] == kind)]["error_pct"].to_numpy()
        if len(errors):
            axis.hist(np.clip(errors, edges[0], edges[-1]), bins=edges, color="tab:blue")
            axis.axvline(np.median(errors), color="tab:red", linestyle="--", label=f"median {np.median(errors):+.1f} %")
            axis.legend(loc="upper left", fontsize=8)
        else:
            axis.text(0.5, 0.5, "no entries", ha="center", va="center", transform=axis.transAxes)
        axis.set_title(f"{name}, {len(errors)} entries", fontsize=10)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_xlim(edges[0], edges[-1])
        axis.set_ylabel("entries")
    for axis in axes[1]:
        axis.set_xlabel("(own - kit) / kit (%)")
    figure.suptitle(title, fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def percent(value):
    return f"{value:+.1f} %"


def add_arguments(parser):
    add_config_arguments(parser, NAME, signoff=True)


def write(arguments, command):
    """Read the run, signoff's report and its reference csv, draw the histograms and write the text."""
    commit, config, library, folder, signoff_config = judged_configuration(arguments)
    corner, run_name = config["corner"], folder.name
    build = Path(arguments.build)
    run_path = build / "lib" / folder / "run.json"
    signoff_path = build / "signoff" / signoff_config / "report.json"
    reference_path = build / "signoff" / signoff_config / "models" / f"reference.{corner}.csv"
    output = Path(arguments.output or report_path(NAME, library.name, run_name))
    signoff_command = f"signoff run signoff/{signoff_config}.toml"
    figure_name = f"kit_median_error_{corner}_plain_pct"

    print(f"report kit_error: reading {shown(run_path)}", flush=True)
    run = read_json(run_path, RUN_KEYS)
    library_file = Path(str(run["library"]))
    if not library_file.is_file():
        raise ReportError(f"{run['library']}, named in {shown(run_path)}, not found")
    print(f"report kit_error: reading {shown(signoff_path)}", flush=True)
    signoff = read_signoff(signoff_path, run, library_file, signoff_config)
    median_figure = signoff_figure(signoff, figure_name, str(shown(signoff_path)))

    print(f"report kit_error: reading {shown(reference_path)}", flush=True)
    if not reference_path.is_file():
        raise ReportError(f"{shown(reference_path)} not found. Run '{signoff_command}' first")
    frame, other = read_reference(reference_path)
    print(f"report kit_error: reading the timing groups of {run['library']}", flush=True)
    frame = classify(frame, timing_groups(read_library(library_file), run["library"]), shown(reference_path))

    # Recompute signoff's median as a second calculation
    median = float(frame["error_pct"].abs().median())
    if abs(median - median_figure) > AGREEMENT_PCT:
        raise ReportError(f"the median |error| of {shown(reference_path)} is {median:.4f} %, "
                          f"but {shown(signoff_path)} gives {median_figure:.4f} %")

    # Draw the histograms beside the report
    output.parent.mkdir(parents=True, exist_ok=True)
    pictures = {}
    for kind in KINDS:
        picture = output.with_name(f"{output.stem}_{kind}.png")
        draw(frame, kind, picture, f"{kind.capitalize()} error against the kit's tables at {corner}, "
                                   f"library of commit {run['commit']}")
        pictures[kind] = picture
        print(f"report kit_error: drew {shown(picture)}", flush=True)

    rows = summary(frame)
    class_rows = []
    for row in rows:
        shown_row = {"class": row["class"], "kind": row["kind"], "entries": row["entries"], "median": "none",
                     "median_abs": "none", "worst_pct": "none", "worst": "none"}
        if row["entries"]:
            shown_row.update(median=percent(row["median_pct"]), median_abs=f"{row['median_abs_pct']:.1f} %",
                             worst_pct=percent(row["worst_pct"]), worst=row["worst"])
        class_rows.append(shown_row)
    class_rows = pd.DataFrame(class_rows)
    outside = sum(row.get("outside", 0) for row in rows)
    arcs = frame.groupby("class").apply(lambda part: len(set(zip(part["cell"], part["arc"]))), include_groups=False)
    disable = int((frame["timing_type"] == "three_state_disable").sum())
    items = pd.DataFrame([
        ("Commit of the characterisation", f"`{run['commit']}`"), ("Library", f"`{run['library']}`"),
        ("Cells", ", ".join(map(str, run["cells"]))), ("Signoff verdict", signoff["verdict"]),
        (f"Median error of all delay and slew entries ({figure_name})", f"{median_figure:.3f} %"),
        ("The same median recomputed from the csv", f"{median:.3f} %")], columns=["item", "value"])
    class_table = pd.DataFrame([
        ("combinational rise", "combinational, with one sense for the pair of output and related pin; cell_rise and "
                               "rise_transition", arcs.get("combinational rise", 0)),
        ("combinational fall", "as combinational rise; cell_fall and fall_transition",
         arcs.get("combinational fall", 0)),
        ("non-unate", "combinational, where the related pin has groups of both senses for the output, or a non_unate "
                      "group; both edges", arcs.get("non-unate", 0)),
        ("three-state", "three_state_enable and three_state_disable; both edges", arcs.get("three-state", 0))],
        columns=["class", "groups", "arcs"])
    if disable:
        three_state = f"The csv holds {disable} three_state_disable entries, which the three-state class counts."
    else:
        three_state = ("The csv holds no three_state_disable entries, since signoff's reference check compares none, "
                       "so the three-state class covers the enable groups alone.")

    lines = [
        *opening(command, commit, f"Error against the kit at {run_name}"),
        f"This report shows how far the delay and slew tables of the {run_name} library lie from the kit's own "
        "tables of the same cells, one histogram for each arc class. Each entry is one table entry that signoff's "
        "reference check compared, and its error is (own - kit) / |kit|, so a negative error means that the written "
        f"table is faster than the kit's. The entries come from {shown(reference_path)}, the run from "
        f"{shown(run_path)} and {shown(signoff_path)}.",
        "",
        *run_section([f"python3 -m emrix characterize --config {arguments.config}", signoff_command, command]),
        frame_table(items, {"item": "Item", "value": "Value"}),
        "",
        "## Arc classes",
        "",
        "The report reads the timing groups of the written library and gives each csv entry the class of the group "
        "that its arc names.",
        "",
        frame_table(class_table, {"class": "Class", "groups": "Timing groups", "arcs": "Arcs in the csv"}),
        "",
        f"The unate arcs of combinational rise and fall count once in each class. {three_state}",
        "",
    ]
    if other:
        lines += [f"{other} entries of other tables in {shown(reference_path)} are not counted.", ""]
    lines += [
        "## Delay",
        "",
        f"![Delay error per arc class]({pictures['delay'].name})",
        "",
        "## Slew",
        "",
        f"![Slew error per arc class]({pictures['slew'].name})",
        "",
        "## Figures",
        "",
        "The median and the worst are of the signed error. The median |error| is the figure that signoff bounds over "
        "all entries together.",
        "",
        frame_table(class_rows, {"class": "Class", "kind": "Kind", "entries": "Entries", "median": "Median",
                                 "median_abs": "Median |error|", "worst_pct": "Worst", "worst": "Worst entry"}),
        "",
        "The index of an entry is the slew index and the load index of its table, counted from 0.",
        "",
    ]
    if outside:
        lines += [f"{outside} entries lie beyond the histograms' axis from {AXIS_PCT[0]:g} % to {AXIS_PCT[1]:+g} %, "
                  "and are drawn in its outer bins.", ""]
    write_report(output, "\n".join(lines), NAME)
    return 0
