"""Lint of design-rule limits against table ranges"""

import gzip
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from emrix.limits import table_kind

# Written numbers carry seven significant digits, so a limit at its index may read
# a few parts in 10^8 past it
TOLERANCE = 1e-7
NLDM_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_KINDS = tuple(f"receiver_capacitance{number}_{edge}" for number in (1, 2) for edge in ("rise", "fall"))
CURRENT_KINDS = ("output_current_rise", "output_current_fall")


class LintError(Exception):
    pass


@dataclass
class Finding:
    cell: str
    pin: str
    limit: str
    value: float
    kind: str
    largest: float
    source: str

    @property
    def amount(self):
        return self.value - self.largest

    def __str__(self):
        return (f"{self.cell} {self.pin}: {self.limit} {self.value:.7g} ({self.source}) exceeds the largest "
                f"index {self.largest:.7g} of {self.kind} by {self.amount:.4g}")


def _text(value):
    return str(value).strip('"')


def _number(value, where):
    try:
        return float(_text(value))
    except (TypeError, ValueError):
        raise LintError(f"{where}: not a number: {value!r}") from None


def _index(group, name, where):
    """Largest value of an index vector."""
    value = group.get(name)
    if value is None:
        raise LintError(f"{where}: no {name}")
    items = value if isinstance(value, list) else [value]
    text = ",".join(_text(item) for item in items)
    try:
        numbers = [float(number) for number in text.split(",") if number.strip()]
    except ValueError:
        raise LintError(f"{where}: {name} is not a list of numbers: {text[:60]!r}") from None
    if not numbers:
        raise LintError(f"{where}: {name} is empty")
    return max(numbers)


def _axes(group, template_variables, where):
    """Which index of a table holds the slew and which the load."""
    name = _text(group.args[0]) if group.args else ""
    if name == "scalar":
        return {}
    variables = template_variables.get(name)
    if variables is None:
        raise LintError(f"{where}: template {name!r} is not in the library")
    axes = {}
    for position, variable in enumerate(variables, start=1):
        if variable in ("input_net_transition", "input_transition_time"):
            axes["slew"] = f"index_{position}"
        elif variable == "total_output_net_capacitance":
            axes["load"] = f"index_{position}"
    return axes


def read_library(path):
    path = Path(path)
    try:
        text = gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text()
    except (OSError, EOFError) as error:
        raise LintError(f"{path}: cannot be read: {error}") from error
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LintError(f"{path}: does not parse: {error}") from error


def templates(library):
    variables = {}
    for kind in ("lu_table_template", "output_current_template"):
        for group in library.get_groups(kind):
            names = [_text(group.get(f"variable_{number}")) for number in (1, 2, 3)
                     if group.get(f"variable_{number}") is not None]
            variables[_text(group.args[0])] = names
    return variables


def table_ranges(group, template_variables, where):
    """(axis, largest, kind) of every table in a timing or receiver group."""
    ranges = []
    for kind in NLDM_KINDS + RECEIVER_KINDS:
        for table in group.get_groups(kind):
            place = f"{where} {kind}"
            for axis, index in _axes(table, template_variables, place).items():
                ranges.append((axis, _index(table, index, place), table_kind(kind)))
    # each vector holds one point, so the group's range is the largest over its vectors
    for kind in CURRENT_KINDS:
        for current in group.get_groups(kind):
            largest = {}
            for vector in current.get_groups("vector"):
                place = f"{where} {kind} vector"
                for axis, index in _axes(vector, template_variables, place).items():
                    largest[axis] = max(largest.get(axis, float("-inf")), _index(vector, index, place))
            if not largest:
                raise LintError(f"{where} {kind}: no vector")
            ranges += [(axis, value, table_kind(kind)) for axis, value in largest.items()]
    return ranges


def check(cell, pin, limit, value, source, ranges, offset=0.0):
    """One finding for each table kind whose least largest index the limit passes.

    offset is the pin's own capacitance, which a total_output_net_capacitance
    index carries on top of the load outside the pin.
    """
    least = {}
    for _, largest, kind in ranges:
        least[kind] = min(largest, least.get(kind, largest))
    return [Finding(cell, pin, limit, value + offset, kind, largest, source)
            for kind, largest in sorted(least.items()) if value + offset > largest * (1 + TOLERANCE)]


def lint(path):
    """Every pin whose limit, or the library default, passes a table that uses it."""
    library = read_library(path)
    variables = templates(library)
    defaults = {}
    for name in ("max_capacitance", "max_transition"):
        value = library.get(f"default_{name}")
        defaults[name] = None if value is None else _number(value, f"{path} default_{name}")

    # slew ranges of each input, and of the whole library for outputs
    findings, library_slews, outputs = [], [], []
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        slews = {}
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            for timing in pin.get_groups("timing"):
                where = f"{cell_name} {pin_name} timing from {_text(timing.get('related_pin'))}"
                ranges = table_ranges(timing, variables, where)
                slews.setdefault(_text(timing.get("related_pin")), []).extend(
                    entry for entry in ranges if entry[0] == "slew")
            for receiver in pin.get_groups("receiver_capacitance"):
                ranges = table_ranges(receiver, variables, f"{cell_name} {pin_name} receiver_capacitance")
                slews.setdefault(pin_name, []).extend(entry for entry in ranges if entry[0] == "slew")

        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            direction = _text(pin.get("direction"))

            # limits of the pin, or the library's defaults
            limits = {}
            for name in ("max_capacitance", "max_transition"):
                value = pin.get(name)
                if value is not None:
                    limits[name] = (_number(value, f"{cell_name} {pin_name} {name}"), "pin")
                elif defaults[name] is not None:
                    limits[name] = (defaults[name], "library default")

            if direction == "input" and "max_transition" in limits:
                value, source = limits["max_transition"]
                findings += check(cell_name, pin_name, "max_transition", value, source, slews.get(pin_name, []))
            if direction == "input":
                library_slews += slews.get(pin_name, [])
            if direction == "output":
                loads = []
                for timing in pin.get_groups("timing"):
                    where = f"{cell_name} {pin_name} timing from {_text(timing.get('related_pin'))}"
                    loads += [entry for entry in table_ranges(timing, variables, where) if entry[0] == "load"]
                own = pin.get("capacitance")
                offset = _number(own, f"{cell_name} {pin_name} capacitance") if own is not None else 0.0
                if "max_capacitance" in limits:
                    value, source = limits["max_capacitance"]
                    findings += check(cell_name, pin_name, "max_capacitance", value, source, loads, offset)
                if "max_transition" in limits:
                    outputs.append((cell_name, pin_name, *limits["max_transition"]))

    # an output's transition indexes the tables of every cell it may drive
    for cell_name, pin_name, value, source in outputs:
        findings += check(cell_name, pin_name, "max_transition", value, source, library_slews)
    return findings
