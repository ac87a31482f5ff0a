"""Report of the first tt cells"""

import argparse
import csv
import hashlib
import json
import os
import re
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build/lib/sky130_fd_sc_hd/tt/run.json")
SIGNOFF_REPORT = Path("build/signoff/emrix/report.json")
REFERENCE = Path("build/signoff/emrix/models/reference.tt.csv")
PENDING = Path("signoff/pending")
REPORT = Path("reports/tt_first_cells.md")
SAMPLE = Path("samples/emrix_clkinv_8_tt.lib")
SAMPLE_CELL = "sky130_fd_sc_hd__clkinv_8"

CHARACTERIZE = "python3 -m emrix characterize --corner tt"
SIGNOFF = "signoff run signoff/emrix.toml"
FIGURE = "kit_median_error_tt_plain_pct"
RUN_KEYS = ("decks", "transients", "core_seconds", "wall_seconds", "jobs", "cells", "library", "commit", "ngspice")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CLASSES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


class ReportError(Exception):
    pass


def read_json(path, keys):
    """A JSON object that must hold every named key."""
    if not (ROOT / path).is_file():
        raise ReportError(f"{path} not found")
    try:
        data = json.loads((ROOT / path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from error
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return data








def read_reference(path):
    """Relative errors in percent of each cell and table class."""
    if not (ROOT / path).is_file():
        raise ReportError(f"{path} not found")
    errors, other = {}, 0
    with (ROOT / path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: missing columns {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            kind = CLASSES.get(row["table"])
            if kind is None:
                other += 1
                continue
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError) as error:
                raise ReportError(f"{path}:{line}: unreadable own_ps or kit_ps") from error

            # refuse a kit entry that gives no relative error
            if kit <= 0:
                raise ReportError(f"{path}:{line}: kit_ps is {kit}, so no relative error exists")
            errors.setdefault(row["cell"], {"delay": [], "slew": []})[kind].append(abs(own - kit) / kit * 100)
    if not errors:
        raise ReportError(f"{path}: no delay or slew entries")
    return errors, other


def full_names(cells, errors):
    """Kit names of the run's cells, each found once in the reference."""
    names = {}
    for cell in cells:
        found = [name for name in errors if name.endswith("__" + cell)]
        if len(found) != 1:
            raise ReportError(f"{cell} has {len(found)} entries of cells in {REFERENCE}, expected one")
        names[cell] = found[0]
    extra = sorted(set(errors) - set(names.values()))
    if extra:
        raise ReportError(f"{REFERENCE} holds cells the run did not make: {', '.join(extra)}")
    return names


def pending_rows(path):
    if not (ROOT / path).is_file():
        raise ReportError(f"{path} not found")
    return [line for line in (ROOT / path).read_text().splitlines() if line.strip() and not line.startswith("#")]


def percent(value):
    return f"{value:.1f} %"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report():
    """Gather the run and signoff's judgement into one Markdown text."""
    print(f"report: reading {RUN}", flush=True)
    run = read_json(RUN, RUN_KEYS)
    library = Path(run["library"])
    if not (ROOT / library).is_file():
        raise ReportError(f"{library}, named in {RUN}, not found")

    print(f"report: reading {SIGNOFF_REPORT}", flush=True)
    signoff = read_json(SIGNOFF_REPORT, ("verdict", "figures", "checks", "inputs"))
    if FIGURE not in signoff["figures"]:
        raise ReportError(f"{SIGNOFF_REPORT}: figure {FIGURE} missing")
    figure = signoff["figures"][FIGURE]
    if not isinstance(figure, (int, float)):
        raise ReportError(f"{SIGNOFF_REPORT}: figure {FIGURE} is {figure!r}, not a number")

    # refuse a signoff report made from another library
    digest = hashlib.sha256((ROOT / library).read_bytes()).hexdigest()
    if signoff["inputs"].get(str(library)) != digest:
        raise ReportError(f"{SIGNOFF_REPORT} did not judge the present {library}. Run '{SIGNOFF}' again")

    print(f"report: reading {REFERENCE}", flush=True)
    errors, other = read_reference(REFERENCE)
    names = full_names(run["cells"], errors)

    # medians per cell and over all cells
    rows, every = [], {"delay": [], "slew": []}
    for cell, name in names.items():
        entries = errors[name]
        for kind in ("delay", "slew"):
            if not entries[kind]:
                raise ReportError(f"{REFERENCE}: {name} has no {kind} entries")
            every[kind] += entries[kind]
        rows.append([name, len(entries["delay"]), percent(statistics.median(entries["delay"])),
                     len(entries["slew"]), percent(statistics.median(entries["slew"]))])
    rows.append(["All cells", len(every["delay"]), percent(statistics.median(every["delay"])),
                 len(every["slew"]), percent(statistics.median(every["slew"]))])

    head = run["commit"]
    version = run["ngspice"]
    pending = pending_rows(PENDING)
    if "reference" not in signoff["checks"] or not signoff["checks"]["reference"].get("items"):
        raise ReportError(f"{SIGNOFF_REPORT}: the reference check has no items")
    reference = []
    for item in signoff["checks"]["reference"]["items"]:
        if "name" not in item or "text" not in item:
            raise ReportError(f"{SIGNOFF_REPORT}: a reference item lacks its name or text")
        reference.append([item["name"], item["text"]])
    checks = []
    for name, check in signoff["checks"].items():
        if "status" not in check:
            raise ReportError(f"{SIGNOFF_REPORT}: check {name} has no status")
        checks.append([name, check["status"]])

    text = f"""<!-- Generated by scripts/report_tt.py. Run the script again rather than editing this file. -->
# First cells at tt

This report gives the typical-corner characterisation of the cells in configs/tt.toml and signoff's judgement of the library it wrote. The figures come from {RUN}, {SIGNOFF_REPORT} and {REFERENCE}.

## Run

You can repeat the run with these commands from the repository root. The commit and the ngspice version are those that run.json recorded for the characterisation.

```
{CHARACTERIZE}
{SIGNOFF}
python3 scripts/report_tt.py
```

{table(["Item", "Value"], [
        ["Commit", f"`{head}`"],
        ["ngspice", version],
        ["Cells", ", ".join(run["cells"])],
        ["Library", f"`{library}`"],
    ])}

{table(["Decks", "Simulated", "From the cache", "Points", "Core-seconds", "Wall seconds"], [[
        run["decks"], run.get("simulated_decks", "not recorded"), run.get("cached_decks", "not recorded"),
        run["transients"], run["core_seconds"], f"{run['wall_seconds']} on {run['jobs']} jobs",
    ]])}

A point is one transient at one slew, load and input edge. Core-seconds are the processor time of the ngspice processes that ran, so decks taken from the cache add none.

## Error against the kit

Each entry is |own - kit| / kit of one table entry, as signoff's reference check lists it. Delay covers cell_rise and cell_fall, slew covers rise_transition and fall_transition.

{table(["Cell", "Delay entries", "Delay median", "Slew entries", "Slew median"], rows)}
"""
    if other:
        text += f"\n{other} entries of other tables in {REFERENCE} are not counted above.\n"

    text += disable_section(ROOT / library)

    text += f"""
## Signoff

{table(["Item", "Value"], [
        ["Verdict", signoff["verdict"]],
        [f"Median error of all delay and slew entries ({FIGURE})", percent(figure)],
    ])}

{table(["Reference item", "What signoff says"], reference)}

{table(["Check", "Status"], checks)}

The verdict covers the cells in the library. The {len(pending)} open items of the project stand in {PENDING}.
"""
    return text


def cell_span(text, name):
    """Start and end of the named cell group at the library's top level, found by brace matching."""
    depth, index, opening = 0, 0, None
    group = re.compile(r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*$')
    while index < len(text):
        # skip comments and strings
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise ReportError("unclosed comment in the library")
            index = end + 2
            continue
        character = text[index]
        if character == '"':
            end = index + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise ReportError("unclosed string in the library")
            index = end + 1
            continue

        if character == "{":
            if depth == 1 and opening is None:
                line_start = text.rfind("\n", 0, index) + 1
                if group.search(text[line_start:index].strip()):
                    opening = line_start
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise ReportError("unbalanced braces in the library")
            if depth == 1 and opening is not None:
                return opening, text.find("\n", index) + 1
        index += 1
    if opening is not None:
        raise ReportError(f"cell {name} has no closing brace")
    raise ReportError(f"cell {name} not found at the library's top level")


def first_cell(text):
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not match:
        raise ReportError("the library holds no cell")
    return match.start()


def sample():
    """The library's header and one cell, as a small Liberty file."""
    run = read_json(RUN, ("library",))
    library = Path(run["library"])
    if not (ROOT / library).is_file():
        raise ReportError(f"{library}, named in {RUN}, not found")
    text = (ROOT / library).read_text()
    print(f"sample: cutting {SAMPLE_CELL} from {library}", flush=True)

    start, end = cell_span(text, SAMPLE_CELL)
    header = text[:first_cell(text)]
    title = (f"/* Generated by 'python3 scripts/report_tt.py --sample', which keeps the header and "
             f"{SAMPLE_CELL} of {library}. Do not edit. */\n")
    result = title + header + text[start:end] + "}\n"

    # read the cut back before writing it
    try:
        cells = [group.args[0] for group in parse_liberty(result).get_groups("cell")]
    except Exception as error:
        raise ReportError(f"the sample does not parse as Liberty: {error}") from error
    if [str(cell).strip('"') for cell in cells] != [SAMPLE_CELL]:
        raise ReportError(f"the sample holds cells {cells}, expected {SAMPLE_CELL} alone")
    return result


DISABLE_CELL = "sky130_fd_sc_hd__ebufn_2"
DISABLE_KINDS = ("cell_rise", "cell_fall")
KIT_LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def cell_group(text, name, where):
    """The named cell of a Liberty text, parsed on its own."""
    start, end = cell_span(text, name)
    try:
        cells = parse_liberty("library (cut) {\n" + text[start:end] + "}\n").get_groups("cell")
    except Exception as error:
        raise ReportError(f"{where}: cell {name} does not parse: {error}") from error
    return cells[0]


def disable_groups(cell, where):
    """three_state_disable groups of a cell by (output, related pin, when)."""
    groups = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') != "three_state_disable":
                continue
            key = tuple(str(value).strip('"') for value in (pin.args[0], timing["related_pin"], timing["when"] or ""))
            if key in groups:
                raise ReportError(f"{where}: two disable groups of {key[0]} from {key[1]} when {key[2] or 'always'}")
            groups[key] = timing
    return groups


def load_means(timing, kind, where):
    """Slew index, mean over the loads and spread over the loads of one table, in ns."""
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise ReportError(f"{where}: {len(tables)} {kind} tables, expected one")
    try:
        slews = tables[0].get_array("index_1")[0]
        values = tables[0].get_array("values")
    except Exception as error:
        raise ReportError(f"{where}: {kind} is not a table of numbers: {error}") from error
    if values.ndim != 2 or values.shape[0] != len(slews) or not values.size:
        raise ReportError(f"{where}: {kind} values do not fit a slew by load index")
    return slews, values.mean(axis=1), values.max(axis=1) - values.min(axis=1)


def disable_rows(written, kit):
    """Each disable table of a written cell beside the kit's, at every slew that both index.

    written and kit are parsed cell groups. A written group is matched with the kit's
    group of the same output, related pin and when, or else with the kit's group that
    has no when. Returns the rows and the written slews that the kit does not index.
    """
    own_groups = disable_groups(written, "written library")
    kit_groups = disable_groups(kit, "kit library")
    if not own_groups:
        raise ReportError("the written library holds no three_state_disable group")
    rows, unmatched = [], set()
    for (output, related, when), timing in sorted(own_groups.items()):
        kinds = [kind for kind in DISABLE_KINDS if timing.get_groups(kind)]
        if not kinds:
            raise ReportError(f"written disable group of {output} when {when or 'always'} holds no delay table")
        match = kit_groups.get((output, related, when)) or kit_groups.get((output, related, ""))
        if match is None:
            raise ReportError(f"the kit has no disable group of {output} from {related} to set beside "
                              f"the written group when {when or 'always'}")
        for kind in kinds:
            where = f"{output} from {related} when {when or 'always'}"
            slews, means, spreads = load_means(timing, kind, f"written {where}")
            kit_slews, kit_means, kit_spreads = load_means(match, kind, f"kit {where}")
            for slew, mean, spread in zip(slews, means, spreads):
                found = [index for index, point in enumerate(kit_slews) if abs(point - slew) <= 1e-6 * slew]
                if not found:
                    unmatched.add(float(slew))
                    continue
                index = found[0]
                rows.append({"group": when or "always", "table": kind, "slew": float(slew),
                             "written": float(mean), "kit": float(kit_means[index]),
                             "written_spread": float(spread), "kit_spread": float(kit_spreads[index])})
    if not rows:
        raise ReportError("no slew of a written disable table is in the kit's index")
    return rows, sorted(unmatched)


def ratio(written, kit):
    return f"{written / kit:.2f}" if kit else "none"


def disable_section(library):
    """The disable groups of the written library beside the kit's shipped tables, per slew.

    The kit's values are read for this comparison alone and never enter the model.
    """
    if "PDK_ROOT" not in os.environ:
        raise ReportError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    kit_path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    for path in (library, kit_path):
        if not Path(path).is_file():
            raise ReportError(f"{path} not found")
    print(f"report: reading the disable groups of {DISABLE_CELL} in {kit_path}", flush=True)
    rows, unmatched = disable_rows(cell_group(Path(library).read_text(), DISABLE_CELL, library),
                                   cell_group(kit_path.read_text(errors="replace"), DISABLE_CELL, kit_path))

    lines = [[row["group"], row["table"], f"{row['slew']:g}", f"{row['written'] * 1e3:.1f}",
              f"{row['kit'] * 1e3:.1f}", f"{(row['written'] - row['kit']) * 1e3:+.1f}",
              ratio(row["written"], row["kit"])] for row in rows]
    left_out = ""
    if unmatched:
        names = [f"{slew:g}" for slew in unmatched]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        left_out = f" The written slews {listed} ns have no row in the kit's table and are left out."
    return f"""
## Disable groups against the kit

A three_state_disable delay of {DISABLE_CELL} ends when the current that the driver sends into Z, held at the rail opposite its driven level, has fallen to 10% of its driven value. The kit does not say how it times these groups, so this comparison is a report and not a gate. The kit's values come from its shipped tt Liberty, `$PDK_ROOT/{KIT_LIBERTY}`, and are read for this table only.

The kit writes one disable group for both levels of A, so each written group stands beside the kit's table of the same edge. Each value is the mean over the loads of its table at one slew. Over the loads the written values vary by at most {max(row['written_spread'] for row in rows) * 1e3:.2f} ps and the kit's by at most {max(row['kit_spread'] for row in rows) * 1e3:.2f} ps. The ratio is the written value over the kit's.{left_out}

{table(["When", "Table", "Slew (ns)", "EMRIX (ps)", "Kit (ps)", "Difference (ps)", "Ratio"], lines)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tt report, or the Liberty sample of one cell.")
    parser.add_argument("--sample", action="store_true", help=f"write {SAMPLE} instead of the report")
    arguments = parser.parse_args(argv)
    try:
        path, text = (SAMPLE, sample()) if arguments.sample else (REPORT, report())
    except ReportError as error:
        print(f"report_tt: error: {error}", file=sys.stderr)
        return 1
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text(text)
    print(f"report_tt: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
