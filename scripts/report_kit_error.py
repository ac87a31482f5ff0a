"""Report of the error against the kit's tables at tt"""

import argparse
import hashlib
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402
from liberty.parser import parse_liberty  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/lib/sky130_fd_sc_hd/tt/run.json")
SIGNOFF_REPORT = Path("build/signoff/emrix/report.json")
REFERENCE = Path("build/signoff/emrix/models/reference.tt.csv")
REPORT = Path("reports/kit_error_tt.md")

CHARACTERIZE = "python3 -m emrix characterize --corner tt"
SIGNOFF = "signoff run signoff/emrix.toml"
FIGURE = "kit_median_error_tt_plain_pct"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("slew", "rise"), "fall_transition": ("slew", "fall")}
CLASSES = ("combinational rise", "combinational fall", "non-unate", "three-state")
THREE_STATE = ("three_state_enable", "three_state_disable")
KINDS = ("delay", "slew")
FIGURE_HEADER = ["Class", "Kind", "Entries", "Median", "Median |error|", "Worst", "Worst entry"]

# signoff's median and the one recomputed here differ only by the csv's rounding
AGREEMENT_PCT = 0.01

# histogram axis in percent; entries beyond it are counted in the outer bins
AXIS_PCT = (-100.0, 50.0)
BIN_PCT = 2.5


class ReportError(Exception):
    pass


def shown(path):
    """A path as the report names it, from the repository root where it lies inside."""
    path = Path(path)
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
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{shown(path)}: missing {', '.join(missing)}")
    return data


def read_timing_groups(path):
    """Sense of each timing group, keyed by cell, pin, related pin, when and timing type."""
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReportError(f"{shown(path)}: does not parse as Liberty: {error}") from error

    def plain(value):
        return "" if value is None else str(getattr(value, "value", value)).strip()

    groups = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = plain(timing["timing_type"]) or "combinational"
                when = plain(timing["when"]).replace(" ", "")
                for related in plain(timing["related_pin"]).split():
                    groups[(plain(cell.args[0]), plain(pin.args[0]), related, when, timing_type)] = \
                        plain(timing["timing_sense"])
    if not groups:
        raise ReportError(f"{shown(path)}: holds no timing group")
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


def read_reference(path):
    """The reference rows with their kind, output edge and signed error in percent."""
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found. Run '{SIGNOFF}' first")
    try:
        frame = pd.read_csv(path, dtype={"index": str})
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path)}: does not read as csv: {error}") from error
    missing = [column for column in COLUMNS if column not in frame.columns]
    if missing:
        raise ReportError(f"{shown(path)}: missing columns {', '.join(missing)}")

    # keep delay and slew tables, and count the others
    known = frame["table"].isin(list(TABLES))
    other = int((~known).sum())
    frame = frame[known].copy()
    if frame.empty:
        raise ReportError(f"{shown(path)}: no delay or slew entries")
    for column in ("own_ps", "kit_ps"):
        values = pd.to_numeric(frame[column], errors="coerce")
        bad = values.isna() | ~np.isfinite(values)
        if bad.any():
            line = int(frame.index[bad.to_numpy()][0]) + 2
            raise ReportError(f"{shown(path)}:{line}: unreadable {column}")
        frame[column] = values

    # refuse a kit entry that gives no relative error
    if (frame["kit_ps"] <= 0).any():
        line = int(frame.index[(frame["kit_ps"] <= 0).to_numpy()][0]) + 2
        raise ReportError(f"{shown(path)}:{line}: kit_ps is not positive, so no relative error exists")

    frame["kind"] = frame["table"].map(lambda table: TABLES[table][0])
    frame["edge"] = frame["table"].map(lambda table: TABLES[table][1])
    frame["error_pct"] = (frame["own_ps"] - frame["kit_ps"]) / frame["kit_ps"] * 100
    return frame, other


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
    frame = frame.copy()
    frame["class"] = result
    return frame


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


def signoff_median(signoff):
    """signoff's median figure, given either as a number or as an object with a value."""
    if FIGURE not in signoff["figures"]:
        raise ReportError(f"{SIGNOFF_REPORT}: figure {FIGURE} missing")
    figure = signoff["figures"][FIGURE]
    value = figure.get("value") if isinstance(figure, dict) else figure
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{SIGNOFF_REPORT}: figure {FIGURE} is {figure!r}, not a number")
    return float(value)


def percent(value):
    return f"{value:+.1f} %"


def table(header, rows):
    lines = [header, ["---"] * len(header)] + rows
    return "\n".join("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines)


def report(run_file, signoff_file, reference_file, output):
    """Read the run, signoff's report and its reference csv, draw the histograms and return the text."""
    print(f"report_kit_error: reading {shown(run_file)}", flush=True)
    run = read_json(run_file, ("commit", "library", "cells"))
    library = Path(run["library"])
    library_file = library if library.is_absolute() else ROOT / library

    print(f"report_kit_error: reading {shown(signoff_file)}", flush=True)
    signoff = read_json(signoff_file, ("verdict", "figures", "inputs"))
    median_figure = signoff_median(signoff)

    # refuse a signoff report made from another library
    if not library_file.is_file():
        raise ReportError(f"{library}, named in {shown(run_file)}, not found")
    digest = hashlib.sha256(library_file.read_bytes()).hexdigest()
    if signoff["inputs"].get(str(library)) != digest:
        raise ReportError(f"{shown(signoff_file)} did not judge the present {library}. Run '{SIGNOFF}' again")

    print(f"report_kit_error: reading {shown(reference_file)}", flush=True)
    frame, other = read_reference(reference_file)
    print(f"report_kit_error: reading the timing groups of {library}", flush=True)
    groups = read_timing_groups(library_file)
    frame = classify(frame, groups, shown(reference_file))

    # recompute signoff's median as a second calculation
    median = float(frame["error_pct"].abs().median())
    if abs(median - median_figure) > AGREEMENT_PCT:
        raise ReportError(f"the median |error| of {shown(reference_file)} is {median:.4f} %, "
                          f"but {shown(signoff_file)} gives {median_figure:.4f} %")

    # histograms beside the report
    pictures = {}
    for kind in KINDS:
        picture = output.with_name(f"{output.stem}_{kind}.png")
        draw(frame, kind, picture, f"{kind.capitalize()} error against the kit's tables at tt, "
                                   f"library of commit {run['commit']}")
        pictures[kind] = picture
        print(f"report_kit_error: drew {shown(picture)}", flush=True)

    rows = summary(frame)
    class_rows = []
    for row in rows:
        if not row["entries"]:
            class_rows.append([row["class"], row["kind"], 0, "none", "none", "none", "none"])
            continue
        class_rows.append([row["class"], row["kind"], row["entries"], percent(row["median_pct"]),
                           f"{row['median_abs_pct']:.1f} %", percent(row["worst_pct"]), row["worst"]])
    outside = sum(row.get("outside", 0) for row in rows)
    arcs = frame.groupby("class").apply(lambda part: len(set(zip(part["cell"], part["arc"]))), include_groups=False)

    text = f"""<!-- Generated by scripts/report_kit_error.py. Run the script again rather than editing this file. -->
# Error against the kit at tt

This report shows how far the delay and slew tables of the tt library lie from the kit's own tables of the same cells, one histogram for each arc class. Each entry is one table entry that signoff's reference check compared, and its error is (own - kit) / kit, so a negative error means that the written table is faster than the kit's. The entries come from {shown(reference_file)}, the run from {shown(run_file)} and {shown(signoff_file)}.

## Run

You can repeat the run with these commands from the repository root.

```
{CHARACTERIZE}
{SIGNOFF}
python3 scripts/report_kit_error.py
```

{table(["Item", "Value"], [
        ["Commit of the characterisation", f"`{run['commit']}`"],
        ["Library", f"`{library}`"],
        ["Cells", ", ".join(map(str, run["cells"]))],
        ["Signoff verdict", signoff["verdict"]],
        [f"Median error of all delay and slew entries ({FIGURE})", f"{median_figure:.3f} %"],
        ["The same median recomputed from the csv", f"{median:.3f} %"],
    ])}

## Arc classes

The script reads the timing groups of the written library and gives each csv entry the class of the group that its arc names.

{table(["Class", "Timing groups", "Arcs in the csv"], [
        ["combinational rise", "combinational, with one sense for the pair of output and related pin; "
                               "cell_rise and rise_transition", arcs.get("combinational rise", 0)],
        ["combinational fall", "as combinational rise; cell_fall and fall_transition",
         arcs.get("combinational fall", 0)],
        ["non-unate", "combinational, where the related pin has groups of both senses for the output, "
                      "or a non_unate group; both edges", arcs.get("non-unate", 0)],
        ["three-state", "three_state_enable and three_state_disable; both edges", arcs.get("three-state", 0)],
    ])}

The unate arcs of combinational rise and fall count once in each class. The csv holds no three_state_disable entries, since signoff's reference check compares none, so the three-state class covers the enable groups alone.
"""
    if other:
        text += f"\n{other} entries of other tables in {shown(reference_file)} are not counted.\n"

    text += f"""
## Delay

![Delay error per arc class]({pictures['delay'].name})

## Slew

![Slew error per arc class]({pictures['slew'].name})

## Figures

The median and the worst are of the signed error. The median |error| is the figure that signoff bounds over all entries together.

{table(FIGURE_HEADER, class_rows)}

The index of an entry is the slew index and the load index of its table, counted from 0.
"""
    if outside:
        text += (f"\n{outside} entries lie beyond the histograms' axis from {AXIS_PCT[0]:g} % to {AXIS_PCT[1]:+g} %, "
                 "and are drawn in its outer bins.\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the report of the error against the kit's tables at tt.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"characterisation record (default {RUN})")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_REPORT,
                        help=f"signoff's report (default {SIGNOFF_REPORT})")
    parser.add_argument("--reference", type=Path, default=REFERENCE,
                        help=f"signoff's reference csv (default {REFERENCE})")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report to write (default {REPORT})")
    arguments = parser.parse_args(argv)

    # read relative paths from the repository root
    run, signoff, reference, output = (path if path.is_absolute() else ROOT / path for path in (
        arguments.run, arguments.signoff, arguments.reference, arguments.output))
    output.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = report(run, signoff, reference, output)
    except ReportError as error:
        print(f"report_kit_error: error: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"report_kit_error: wrote {shown(output)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
