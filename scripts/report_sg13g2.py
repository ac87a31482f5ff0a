"""Report of the sg13g2 library at one corner"""

import argparse
import hashlib
import json
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

# Import the gates and the lint from this checkout rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix import lint  # noqa: E402
from emrix.kit import KitError, cell_group_text  # noqa: E402
from emrix.playback import CHARGE_PCT, ERROR_PCT, ERROR_PS  # noqa: E402
from emrix.receiver import ERROR_FF, ERROR_PCT as RECEIVER_PCT  # noqa: E402

# Shipped header and full signoff configuration of each corner
CORNERS = {"typ": ("typ_1p20V_25C", "emrix_ihp_full"),
           "slow": ("slow_1p08V_125C", "emrix_ihp_corners_full"),
           "fast": ("fast_1p32V_m40C", "emrix_ihp_corners_full")}
BASE = "typ"
SAMPLE = Path("samples/emrix_sg13g2_inv_8_typ.lib")
LIMITS = ("max_capacitance", "max_transition")
SAMPLE_CELL = "sg13g2_inv_8"



class ReportError(Exception):
    pass


class Corner:
    """Default paths, commands and figure name of one corner's run."""

    def __init__(self, name):
        if name not in CORNERS:
            raise ReportError(f"unknown corner {name}; the sg13g2 corners are {', '.join(CORNERS)}")
        self.name = name
        self.header, self.signoff = CORNERS[name]
        self.config = f"configs/ihp_{name}.toml"
        self.run = Path(f"build/lib/sg13g2_stdcell/{name}/run.json")
        self.playback = Path(f"build/playback/sg13g2_stdcell/{name}/playback.json")
        self.receiver = Path(f"build/receiver/sg13g2_stdcell/{name}/receiver.json")
        self.signoff_report = Path(f"build/signoff/{self.signoff}/report.json")
        self.report = Path(f"reports/sg13g2_{name}.md")
        self.figure = f"kit_median_error_{name}_plain_pct"
        self.commands = (f"python3 -m emrix characterize --config {self.config}",
                         f"python3 -m emrix playback --config {self.config}",
                         f"python3 -m emrix receivers --config {self.config}",
                         f"python3 -m emrix lint --strict build/lib/sg13g2_stdcell/{name}/*.lib",
                         f"signoff run signoff/{self.signoff}.toml",
                         "python3 scripts/report_sg13g2.py" + ("" if name == BASE else f" --corner {name}"))

RUN_KEYS = ("commit", "ngspice", "library", "cells", "decks", "transients", "simulated_decks", "cached_decks",
            "core_seconds", "wall_seconds", "jobs")
PROOF_KEYS = ("summary", "rows", "library", "cells", "core_seconds", "simulated_decks", "cached_decks")
SIGNOFF_KEYS = ("verdict", "name", "checks", "inputs", "figures")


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


def number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    return value


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def library_limits(path):
    """max_capacitance and max_transition of every pin of a written library, by cell, pin and limit."""
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReportError(f"{shown(path)}: does not parse as Liberty: {error}") from error
    limits = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for name in LIMITS:
                if pin.get(name) is not None:
                    key = (str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'), name)
                    limits[key] = float(pin.get(name))
    return limits


def limit_rows(limits, base):
    """Each limit beside the base corner's, with the sign of its move."""
    rows = []
    for key in sorted(limits):
        if key not in base:
            raise ReportError(f"{' '.join(key)} has no value at {BASE} to compare with")
        value, reference = limits[key], base[key]
        sign = "+" if value > reference else "-" if value < reference else "0"
        rows.append([key[0], key[1], key[2], f"{reference:.7g}", f"{value:.7g}", sign])
    return rows


def library_cells(path):
    """Outputs, timing groups and grid size of each cell of the written library."""
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReportError(f"{shown(path)}: does not parse as Liberty: {error}") from error
    cells = {}
    for cell in library.get_groups("cell"):
        outputs, groups, grids = [], {}, set()
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "output":
                continue
            name = str(pin.args[0]).strip('"')
            outputs.append(name)
            for timing in pin.get_groups("timing"):
                kind = str(timing["timing_type"]).strip('"') if timing["timing_type"] else "combinational"
                groups[kind] = groups.get(kind, 0) + 1
                for tables in timing.groups:
                    if tables.group_name.startswith("cell_") and tables.get("index_2") is not None:
                        grids.add((len(tables.get_array("index_1")[0]), len(tables.get_array("index_2")[0])))
        cells[str(cell.args[0]).strip('"')] = (outputs, groups, grids)
    if not cells:
        raise ReportError(f"{shown(path)}: holds no cell")
    unit = library.get("current_unit")
    if unit is None:
        raise ReportError(f"{shown(path)}: no current_unit")
    return cells, str(unit).strip('"')


def same_library(name, library, path):
    if str(ROOT / library) != str(ROOT / path) and Path(library).resolve() != Path(path).resolve():
        raise ReportError(f"{name} read {library}, but run.json names {path}")


def proof_rows(summary, where, worst_key, median_key):
    rows = []
    for entry in summary.get("classes", []):
        place = f"{where}: class {entry.get('class')} {entry.get('edge')}"
        rows.append([entry["class"], entry["edge"], number(entry, "points", place),
                     f"{number(entry, worst_key, place):.2f} %", f"{number(entry, median_key, place):.2f} %"])
    if not rows:
        raise ReportError(f"{where}: no arc class")
    return rows


def read_left_out(path):
    """Timing groups that the run configuration writes without output_current vectors."""
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{shown(path)}: {error}") from error
    return list(config.get("ccs_left_out", []))


def left_out_text(groups):
    if not groups:
        return "Every timing group except three_state_disable carries output_current vectors."
    names = ", ".join(f"`{group}`" for group in groups)
    return (f"{len(groups)} timing groups are written without output_current vectors, as the run configuration says, and "
            f"stand on `signoff/pending` by name: {names}.")


def report(corner, run_file, playback_file, receiver_file, signoff_file, base_run=None):
    """Gather the run, the proofs, the lint and signoff into one Markdown text."""
    print(f"report_sg13g2: reading {shown(run_file)}", flush=True)
    run = read_json(run_file, RUN_KEYS)
    library = Path(run["library"])
    library_path = library if library.is_absolute() else ROOT / library
    print(f"report_sg13g2: reading {shown(playback_file)}, {shown(receiver_file)} and {shown(signoff_file)}",
          flush=True)
    playback = read_json(playback_file, PROOF_KEYS)
    receiver = read_json(receiver_file, PROOF_KEYS)
    signoff = read_json(signoff_file, SIGNOFF_KEYS)

    # every part must have read the library that the run wrote
    same_library(shown(playback_file), playback["library"], run["library"])
    same_library(shown(receiver_file), receiver["library"], run["library"])
    digest = hashlib.sha256(library_path.read_bytes()).hexdigest() if library_path.is_file() else None
    if signoff["inputs"].get(str(run["library"])) != digest:
        raise ReportError(f"{shown(signoff_file)} did not judge the library of {shown(run_file)} as it stands; "
                          f"run '{corner.commands[4]}' again")
    for proof, path in ((playback, playback_file), (receiver, receiver_file)):
        if path.stat().st_mtime_ns < run_file.stat().st_mtime_ns:
            raise ReportError(f"{shown(path)} is older than {shown(run_file)}; run the proofs again")

    # cells of the written library
    cells, current_unit = library_cells(library_path)
    if sorted(cells) != sorted(run["cells"]):
        raise ReportError(f"{shown(library_path)} holds {sorted(cells)}, but run.json names {sorted(run['cells'])}")
    cell_rows = []
    for name in run["cells"]:
        outputs, groups, grids = cells[name]
        sizes = ", ".join(f"{slews} by {loads}" for slews, loads in sorted(grids))
        cell_rows.append([name, ", ".join(outputs), ", ".join(f"{count} {kind}" for kind, count in sorted(groups.items())),
                          sizes])

    # signoff's checks and the kit median error
    checks = signoff["checks"]
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{shown(signoff_file)}: no checks")
    reference = checks.get("reference", {})
    figure = reference.get("figures", {}).get(corner.figure)
    if not isinstance(figure, dict):
        raise ReportError(f"{shown(signoff_file)}: the reference check gives no {corner.figure}")
    median = number(figure, "value", f"{shown(signoff_file)}: {corner.figure}")
    check_rows = []
    for name, check in checks.items():
        items = check.get("items", []) if isinstance(check, dict) else []
        failed = [item["name"] for item in items if isinstance(item, dict) and item.get("status") == "fail"]
        check_rows.append([name, check.get("status", "missing"), len(items), len(failed)])
    failed_arcs = [item for item in checks.get("arcs", {}).get("items", []) if item.get("status") == "fail"]

    # proofs per arc class
    playback_rows = proof_rows(playback["summary"], shown(playback_file), "delay_worst_pct", "delay_median_pct")
    slew_rows = proof_rows(playback["summary"], shown(playback_file), "slew_worst_pct", "slew_median_pct")
    rows = [row[:3] + [row[3], row[4], slew[3], slew[4]] for row, slew in zip(playback_rows, slew_rows)]
    receiver_rows = proof_rows(receiver["summary"], shown(receiver_file), "worst_pct", "median_pct")
    worst_charge = playback["summary"].get("worst_charge", {})
    charge_error = number(worst_charge, "error_pct", f"{shown(playback_file)}: worst_charge")
    played_misses = len(playback["summary"].get("failed", []))
    charge_misses = len(playback["summary"].get("charge_failed", []))
    receiver_misses = len(receiver["summary"].get("failed", [])) + len(receiver["summary"].get("pin_failed", []))

    # lint of the written library, and the groups written without vectors
    findings = lint.lint(library_path)
    left_out = read_left_out(ROOT / corner.config)

    core = [number(run, "core_seconds", shown(run_file)), number(playback, "core_seconds", shown(playback_file)),
            number(receiver, "core_seconds", shown(receiver_file))]
    commands = "\n".join(corner.commands)
    text = f"""<!-- Generated by scripts/report_sg13g2.py. Run the script again rather than editing this file. -->
# sg13g2 library at {corner.name}

This report gives the sg13g2_stdcell library that EMRIX wrote at {corner.header} from the IHP SG13G2 kit, with its proofs and its signoff. The figures come from {shown(run_file)}, {shown(playback_file)}, {shown(receiver_file)}, {shown(signoff_file)} and a lint of the library as it stands.

## Run

You can repeat the run with these commands from the repository root.

```
{commands}
```

{table(["Item", "Value"], [
        ["Commit", f"`{run['commit']}`"],
        ["ngspice", run["ngspice"]],
        ["Library", f"`{run['library']}`"],
        ["Decks", run["decks"]],
        ["Transients", run["transients"]],
        ["Decks simulated and from the cache", f"{run['simulated_decks']} and {run['cached_decks']}"],
        ["ngspice workers", run["jobs"]],
        ["Characterisation core-seconds", core[0]],
        ["Playback core-seconds", core[1]],
        ["Receiver proof core-seconds", core[2]],
        ["Characterisation wall time", f"{run['wall_seconds']} s"],
    ])}

Core-seconds are the processor time of the ngspice processes that each command ran, so decks taken from the cache add none. A characterisation that read decks from the cache records fewer core-seconds than a run from an empty cache.

## Cells

{table(["Cell", "Outputs", "Timing groups", "Grid (slews by loads)"], cell_rows)}

## Signoff

`{corner.commands[4]}` ended with the verdict {signoff['verdict']}. It gives a kit median error of {median:.2f} % at {corner.name}, the median of the error of every delay and slew table entry against the kit's {corner.name} tables, where the limit is 25 %. The checks below cover every corner of that configuration.

{table(["Check", "Status", "Items", "Failed"], check_rows)}
"""
    if failed_arcs:
        unlisted = [item["name"] for item in failed_arcs if not item.get("pending")]
        if unlisted:
            raise ReportError(f"{shown(signoff_file)}: failed arcs with no row in signoff/pending: "
                              f"{', '.join(unlisted)}")
        text += ("\nThe arcs that signoff failed all stand open under a row of `signoff/pending`, whose reason "
                 "starts as shown.\n\n" + table(
                     ["Item", "What signoff saw", "Open under"],
                     [[item["name"], item.get("text", ""), item["pending"].split(". ")[0][:120]]
                      for item in failed_arcs]) + "\n")

    text += f"""
## Proofs

The playback drives the vector interpolated at four unseen points of each timing group into the point's total_output_net_capacitance and compares delay and slew with a direct run. A point misses beyond {ERROR_PCT:g} % or {ERROR_PS:g} ps, whichever is larger. {played_misses} points missed.

{table(["Arc class", "Output edge", "Points", "Delay worst", "Delay median", "Slew worst", "Slew median"], rows)}

The charge of each vector is compared with its load index times VDD, in the library's current_unit of {current_unit}. The worst vector is {worst_charge.get('cell')} {worst_charge.get('group')} {worst_charge.get('kind')} at {charge_error:+.2f} %, and {charge_misses} vectors lie outside the bound of {CHARGE_PCT:g} %.

The receiver proof compares every written receiver capacitance at four unseen points of each group with an independent deck. A value misses beyond {RECEIVER_PCT:g} % or {ERROR_FF:g} fF, whichever is larger. {receiver_misses} values or pin tables missed.

{table(["Pin class", "Input edge", "Values", "Worst", "Median"], receiver_rows)}

{left_out_text(left_out)}

## Lint

`python3 -m emrix lint --strict` gives {len(findings)} findings on the written library.
"""
    for finding in findings:
        text += f"\n- {finding}"
    if findings:
        text += "\n"

    # limits against the base corner
    if base_run is not None:
        base = read_json(base_run, ("library",))
        base_library = Path(base["library"])
        base_path = base_library if base_library.is_absolute() else ROOT / base_library
        if not base_path.is_file():
            raise ReportError(f"{base_library}, named in {shown(base_run)}, not found")
        rows = limit_rows(library_limits(library_path), library_limits(base_path))
        text += (f"\n## Limits against {BASE}\n\nEach limit of this library beside the same limit of the {BASE} "
                 f"library `{base_library}`, with the sign of its move.\n\n"
                 + table(["Cell", "Pin", "Limit", BASE, corner.name, "Move"], rows) + "\n")
    return text


def sample(run_file):
    """The written library's header and one cell, as a small Liberty file."""
    run = read_json(run_file, ("library",))
    library = Path(run["library"])
    path = library if library.is_absolute() else ROOT / library
    if not path.is_file():
        raise ReportError(f"{library}, named in {shown(run_file)}, not found")
    text = path.read_text()
    print(f"report_sg13g2: cutting {SAMPLE_CELL} from {library}", flush=True)
    try:
        cell = cell_group_text(text, SAMPLE_CELL)
    except KitError as error:
        raise ReportError(f"{library}: {error}") from error
    header = text[:text.index(cell)]
    header = header[:header.rfind("\n") + 1]
    title = (f"/* Generated by 'python3 scripts/report_sg13g2.py --sample', which keeps the header and "
             f"{SAMPLE_CELL} of {library}. Do not edit. */\n")
    result = title + header.split("    cell (", 1)[0] + "    " + cell.lstrip() + "\n}\n"

    # read the cut back before writing it
    try:
        cells = [str(group.args[0]).strip('"') for group in parse_liberty(result).get_groups("cell")]
    except Exception as error:
        raise ReportError(f"the sample does not parse as Liberty: {error}") from error
    if cells != [SAMPLE_CELL]:
        raise ReportError(f"the sample holds cells {cells}, expected {SAMPLE_CELL} alone")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the report of the sg13g2 library at one corner.")
    parser.add_argument("--corner", default=BASE, help=f"corner: {', '.join(CORNERS)} (default {BASE})")
    parser.add_argument("--run", type=Path, help="characterisation record (default the corner's run.json)")
    parser.add_argument("--playback", type=Path, help="playback summary (default the corner's)")
    parser.add_argument("--receiver", type=Path, help="receiver summary (default the corner's)")
    parser.add_argument("--signoff", type=Path, help="signoff report (default the corner's full configuration's)")
    parser.add_argument("--base-run", type=Path, help=f"run.json of the {BASE} library whose limits a corner's "
                                                       f"are set beside (default the {BASE} run's)")
    parser.add_argument("--output", type=Path, help="file to write (default reports/sg13g2_CORNER.md, "
                                                    f"or {SAMPLE} with --sample)")
    parser.add_argument("--sample", action="store_true", help=f"write the Liberty sample of {SAMPLE_CELL} instead")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner(arguments.corner)
    except ReportError as error:
        print(f"report_sg13g2: error: {error}", file=sys.stderr)
        return 1
    base_run = arguments.base_run or (None if corner.name == BASE else Corner(BASE).run)
    chosen = [arguments.run or corner.run, arguments.playback or corner.playback,
              arguments.receiver or corner.receiver, arguments.signoff or corner.signoff_report,
              arguments.output or (SAMPLE if arguments.sample else corner.report), base_run]

    # read relative paths from the repository root
    paths = [None if path is None else path if path.is_absolute() else ROOT / path for path in chosen]
    try:
        text = sample(paths[0]) if arguments.sample else report(corner, *paths[:4], base_run=paths[5])
    except (ReportError, lint.LintError) as error:
        print(f"report_sg13g2: error: {error}", file=sys.stderr)
        return 1
    output = paths[4]
    output.parent.mkdir(parents=True, exist_ok=True)
    part = output.with_name(output.name + ".part")
    part.write_text(text)
    part.replace(output)
    print(f"report_sg13g2: wrote {shown(output)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
