"""Shared parts of the report scripts"""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ReportError(Exception):
    pass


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
