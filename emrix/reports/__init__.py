"""Reports"""

import importlib
import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


STEP_RECORD_KEYS = {"step": str, "core_seconds": (int, float), "wall_seconds": (int, float), "status": int,
                    "commit": str, "cores": int, "command": str}


# Reports that python3 -m emrix report writes, each a module of this package
REPORTS = {
    "ccs": "CCS playback and charge check of the library of one configuration",
    "ci_budget": "time of make test projected onto a CI machine with 2 cores",
    "convergence": "delay, slew, vectors and receiver capacitance at half and a quarter of the time step",
    "corners": "the corners of one cell library side by side",
    "enable": "enable delay and slew of the three-state cells after the DC and the driven preparation",
    "extraction": "the plain and extracted views of the hd cells against the kit's tables at each corner",
    "kit_error": "histograms of the delay and slew error against the kit's tables",
    "library": "the library of one configuration with its run, proofs, lint and signoff",
    "lint_kit": "lint of the kits' shipped hd, hdll and sg13g2 Liberty",
    "model_sets": "the hd cells on the extracted view with the combined and the older sky130 model sets against "
                  "the kit's tables",
    "paths": "OpenSTA's arrivals along the timed chains against ngspice",
    "power": "leakage and internal energy of the library of one configuration against the kit's Liberty",
    "receiver": "receiver capacitance proof of the library of one configuration",
    "sample": "the header and one cell of a written library as a small Liberty file",
    "survey": "every delay, slew and receiver table of the library of one configuration against a direct run at the "
              "middle of each table cell",
    "twins": "the hdll twins beside their hd cells at tt on the plain and the extracted view",
}

# Short name of each cell library in the names of report files
SHORT_NAMES = {"sky130_fd_sc_hd": "hd", "sky130_fd_sc_hdll": "hdll", "sg13g2_stdcell": "sg13g2"}


class ReportError(Exception):
    pass


def report_module(name):
    if name not in REPORTS:
        raise ReportError(f"no report {name}; the reports are {', '.join(REPORTS)}")
    return importlib.import_module(f"emrix.reports.{name}")


def short_name(library):
    if library not in SHORT_NAMES:
        raise ReportError(f"no report names the cell library {library}; the known ones are "
                          f"{', '.join(SHORT_NAMES)}")
    return SHORT_NAMES[library]


def report_path(subject, library=None, run=None):
    """reports/SUBJECT.md, reports/SUBJECT_LIBRARY.md or reports/SUBJECT_LIBRARY_RUN.md, by short library name."""
    words = [subject] + ([short_name(library)] if library else []) + ([str(run)] if run else [])
    return Path("reports") / ("_".join(words) + ".md")


def shown(path):
    """A path as a report names it, from the working folder or the repository root where it lies inside."""
    path = Path(path)
    if not path.is_absolute():
        return path
    for base in (Path.cwd(), ROOT):
        if path.is_relative_to(base):
            return path.relative_to(base)
    return path


def first_line(command, commit):
    """The first line of a Markdown report: the command that wrote it and the commit it ran at."""
    return f"<!-- Written by `{command}` at commit {commit}. Run the command again rather than editing this file. -->"


def opening(command, commit, title):
    """The first lines of a Markdown report: the command and commit that wrote it, then its title."""
    return [first_line(command, commit), f"# {title}", ""]


def run_section(commands, note=""):
    """The Run heading of a report with the commands that repeat its runs, the report's own last."""
    return ["## Run", "", "You can repeat the run with these commands from the repository root."
            + (f" {note}" if note else ""), "", "```", *commands, "```", ""]


def write_report(path, text, name):
    """Write a new file and move it into place, so that a failed run leaves no half report."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)
    print(f"report {name}: wrote {shown(path)}", flush=True)
    return path


def read_json(path, keys):
    """A run record or proof summary: a JSON object that must hold every named key."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path)}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{shown(path)}: not a JSON object")
    return fields(data, keys, str(shown(path)))


def fields(entry, keys, where):
    """The entry itself once every named key is there."""
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


def number(entry, key, where):
    """A finite number of an entry, never a boolean or a text."""
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ReportError(f"{where}: {key} is {value!r}, not a number")
    return value


def entries(entry, key, where, keys):
    """A list field whose every item holds the named keys."""
    items = entry[key]
    if not isinstance(items, list):
        raise ReportError(f"{where}: {key} is not a list")
    return [fields(item, keys, f"{where}: {key}[{index}]") for index, item in enumerate(items)]


def numbers(items, keys, where):
    """Check that the named fields of every item are numbers."""
    for index, item in enumerate(items):
        for key in keys:
            number(item, key, f"{where}[{index}]")
    return items


def frame_table(frame, columns, right=()):
    """A Markdown table of a pandas frame.

    columns maps each column shown to its heading, and right names the columns
    aligned to the right. A bar inside a heading or a cell is escaped.
    """
    missing = [name for name in columns if name not in frame.columns]
    if missing:
        raise ReportError(f"no column {', '.join(missing)} to write")
    lines = ["| " + " | ".join(str(heading).replace("|", "\\|") for heading in columns.values()) + " |",
             "|" + "".join("---:|" if name in right else "---|" for name in columns)]
    for row in frame[list(columns)].itertuples(index=False, name=None):
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return "\n".join(lines)


# Written by the reports themselves, so a change there leaves the code that writes them as committed
WRITTEN = ("reports", "samples")


def commit_state(allow_changes=False):
    """The short commit of the checkout; a checkout with changed tracked files is refused unless allowed.

    Changes to written reports and samples do not count, so that one report can follow another.
    """
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    outside = [f":(exclude){folder}" for folder in WRITTEN]
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no", "--", ".", *outside).splitlines()
               if line.strip()]
    if not changed:
        return commit
    if not allow_changes:
        raise ReportError(f"the checkout has {len(changed)} changed tracked files; a report names a clean commit, "
                          "so commit them or give --allow-changes")
    return f"{commit} with {len(changed)} tracked files changed"


def worst_and_median(frame, by, column, keep=()):
    """Points, worst and median of a column for each class of a pandas frame, sorted by class.

    The worst is the largest value, the first such row where two are equal, and
    keep names further fields to take from that row.
    """
    if frame.empty:
        return []
    result = []
    for key, members in frame.groupby(list(by), sort=True):
        worst = members.loc[members[column].idxmax()]
        entry = dict(zip(by, key if isinstance(key, tuple) else (key,)))
        entry.update({"points": int(len(members)), "worst": float(worst[column]),
                      "median": float(members[column].median())})
        entry.update({name: worst[name].item() if hasattr(worst[name], "item") else worst[name] for name in keep})
        result.append(entry)
    return result


def check_fields(entry, keys, where):
    for key, kind in keys.items():
        if key not in entry:
            raise ReportError(f"{where} has no {key}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise ReportError(f"{where} has {key} = {value!r}, not a {getattr(kind, '__name__', 'number')}")
        if kind != str and kind != int and value < 0:
            raise ReportError(f"{where} has a negative {key}")


def read_step_records(path, passing=True):
    """Step records of one run, keyed by step name in run order.

    With passing, a record of a failed step is refused as well.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} is missing; run make test first")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{shown(path)} line {number}"
        if not line.strip():
            raise ReportError(f"{where} is empty")
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ReportError(f"{where} is not JSON: {error}") from error
        if not isinstance(record, dict):
            raise ReportError(f"{where} is not a step record")
        check_fields(record, STEP_RECORD_KEYS, where)
        if record["step"] in records:
            raise ReportError(f"{where} records step {record['step']} a second time")
        records[record["step"]] = record
    if not records:
        raise ReportError(f"{shown(path)} holds no step record")

    # Require one run of one commit
    for key in ("commit", "cores"):
        values = sorted({str(record[key]) for record in records.values()})
        if len(values) > 1:
            raise ReportError(f"{shown(path)} mixes runs: {key} is {' and '.join(values)}")
    failed = [f"{name} (exit status {record['status']})" for name, record in records.items() if record["status"]]
    if failed and passing:
        raise ReportError(f"{shown(path)} records failed steps: {', '.join(failed)}; the budget needs a passing run")
    return records
