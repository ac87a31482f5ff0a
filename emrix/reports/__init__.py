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
    "convergence": "delay, slew, vectors and receiver capacitance at half and a quarter of the time step",
}


class ReportError(Exception):
    pass


def report_module(name):
    if name not in REPORTS:
        raise ReportError(f"no report {name}; the reports are {', '.join(REPORTS)}")
    return importlib.import_module(f"emrix.reports.{name}")


def shown(path):
    """A path as a report names it, from the repository root where it lies inside."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def read_json(path, keys):
    """A run record or proof summary: a JSON object that must hold every named key.

    A relative path is read from the repository root.
    """
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    if not full.is_file():
        raise ReportError(f"{shown(full)} not found")
    try:
        data = json.loads(full.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(full)}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{shown(full)}: not a JSON object")
    return fields(data, keys, str(shown(full)))


def fields(entry, keys, where):
    """The entry itself once every named key is there."""
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


def number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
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


def table(header, rows):
    """A Markdown table; a bar inside a cell is escaped."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def frame_table(frame, columns):
    """A Markdown table of a pandas frame; columns maps each column shown to its heading."""
    missing = [name for name in columns if name not in frame.columns]
    if missing:
        raise ReportError(f"no column {', '.join(missing)} to write")
    return table(list(columns.values()), frame[list(columns)].itertuples(index=False, name=None))


def commit_state(allow_changes=False):
    """The short commit of the checkout; a checkout with changed tracked files is refused unless allowed."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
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


def read_step_records(path):
    """Step records of one run, keyed by step name in run order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make test first")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path} line {number}"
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
        raise ReportError(f"{path} holds no step record")

    # Require one run of one commit
    for key in ("commit", "cores"):
        values = sorted({str(record[key]) for record in records.values()})
        if len(values) > 1:
            raise ReportError(f"{path} mixes runs: {key} is {' and '.join(values)}")
    failed = [f"{name} (exit status {record['status']})" for name, record in records.items() if record["status"]]
    if failed:
        raise ReportError(f"{path} records failed steps: {', '.join(failed)}; the budget needs a passing run")
    return records
