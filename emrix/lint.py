"""Lint of design-rule limits against table ranges"""

import math
from dataclasses import dataclass

from emrix import reader
from emrix.limits import table_kind

# Written numbers carry seven significant digits, so a limit at its index may read
# a few parts in 10^8 past it
TOLERANCE = 1e-7
NLDM_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_KINDS = tuple(f"receiver_capacitance{number}_{edge}" for number in (1, 2) for edge in ("rise", "fall"))
CURRENT_KINDS = reader.CURRENT_KINDS
UNITS = {"max_capacitance": "capacitance", "max_transition": "time"}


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
    unit: str = ""

    @property
    def amount(self):
        return self.value - self.largest

    @property
    def relative(self):
        """Amount as a fraction of the index it passes."""
        return self.amount / abs(self.largest) if self.largest else math.inf

    def __str__(self):
        unit = f" {self.unit}" if self.unit else ""
        return (f"{self.cell} {self.pin}: {self.limit} {self.value:.7g}{unit} ({self.source}) exceeds the largest "
                f"index {self.largest:.7g}{unit} of {self.kind} by {self.amount:.4g}{unit}, "
                f"{self.relative:.3%} of the index")


def read_library(path):
    try:
        return reader.read(path)
    except reader.LibertyError as error:
        raise LintError(str(error)) from error


def table_ranges(tables, vectors=None):
    """(axis, largest, kind) of every NLDM and receiver table, and of output_current vectors."""
    ranges = []
    for name, table in tables.items():
        if name not in NLDM_KINDS + RECEIVER_KINDS:
            continue
        for axis in ("slew", "load"):
            index = table.index(axis)
            if len(index):
                ranges.append((axis, float(index.max()), table_kind(name)))

    # each vector holds one point, so the group's range is the largest over its vectors
    for name, group in (vectors or {}).items():
        ranges.append(("slew", max(vector.slew for vector in group), table_kind(name)))
        ranges.append(("load", max(vector.load for vector in group), table_kind(name)))
    return ranges


def check(cell, pin, limit, value, source, ranges, offset=0.0, unit=""):
    """One finding for each table kind whose least largest index the limit passes.

    offset is the pin's own capacitance, which a total_output_net_capacitance
    index carries on top of the load outside the pin.
    """
    least = {}
    for _, largest, kind in ranges:
        least[kind] = min(largest, least.get(kind, largest))
    return [Finding(cell, pin, limit, value + offset, kind, largest, source, unit)
            for kind, largest in sorted(least.items()) if value + offset > largest * (1 + TOLERANCE)]


def ranked(findings):
    """Findings by how far each limit passes its index, relative to the index, largest first."""
    return sorted(findings, key=lambda finding: (-finding.relative, finding.cell, finding.pin, finding.limit,
                                                 finding.kind))


def lint(path):
    """Every pin whose limit, or the library default, passes a table that uses it, largest first."""
    return findings_of(read_library(path))


def findings_of(library):
    """The findings of a library that the reader has read, largest first."""
    defaults = {"max_capacitance": library.default_max_capacitance,
                "max_transition": library.default_max_transition}
    units = {limit: library.unit(unit) for limit, unit in UNITS.items()}

    # slew ranges of each input, and of the whole library for outputs
    findings, library_slews, outputs = [], [], []
    for cell in library.cells.values():
        slews = {}
        for pin in cell.pins.values():
            for timing in pin.timing:
                ranges = table_ranges(timing.tables, timing.currents)
                slews.setdefault(timing.related_pin, []).extend(entry for entry in ranges if entry[0] == "slew")
            for receiver in pin.receivers:
                ranges = table_ranges(receiver.tables)
                slews.setdefault(pin.name, []).extend(entry for entry in ranges if entry[0] == "slew")

        for pin in cell.pins.values():
            # limits of the pin, or the library's defaults
            limits = {}
            for name in ("max_capacitance", "max_transition"):
                if getattr(pin, name) is not None:
                    limits[name] = (getattr(pin, name), "pin")
                elif defaults[name] is not None:
                    limits[name] = (defaults[name], "library default")

            if pin.direction == "input" and "max_transition" in limits:
                value, source = limits["max_transition"]
                findings += check(cell.name, pin.name, "max_transition", value, source, slews.get(pin.name, []),
                                  unit=units["max_transition"])
            if pin.direction == "input":
                library_slews += slews.get(pin.name, [])
            if pin.direction == "output":
                loads = [entry for timing in pin.timing for entry in table_ranges(timing.tables, timing.currents)
                         if entry[0] == "load"]
                if "max_capacitance" in limits:
                    value, source = limits["max_capacitance"]
                    findings += check(cell.name, pin.name, "max_capacitance", value, source, loads,
                                      pin.capacitance or 0.0, units["max_capacitance"])
                if "max_transition" in limits:
                    outputs.append((cell.name, pin.name, *limits["max_transition"]))

    # an output's transition indexes the tables of every cell it may drive
    for cell_name, pin_name, value, source in outputs:
        findings += check(cell_name, pin_name, "max_transition", value, source, library_slews,
                          unit=units["max_transition"])
    return ranked(findings)
