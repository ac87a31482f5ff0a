"""Design-rule limits from every table kind"""

from dataclasses import dataclass

from emrix.liberty import number

NLDM_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LimitError(Exception):
    pass


@dataclass
class Limit:
    """A limit in library units and the table kind that set it."""

    value: float
    kind: str


def table_kind(name):
    """Family of a table for the record: nldm, output_current, receiver_capacitance1 or 2."""
    if name in NLDM_KINDS:
        return "nldm"
    if name.startswith("output_current"):
        return "output_current"
    if name.startswith("receiver_capacitance1"):
        return "receiver_capacitance1"
    if name.startswith("receiver_capacitance2"):
        return "receiver_capacitance2"
    raise LimitError(f"unknown table kind {name}")


TIE = 1e-9


def least(ranges, what):
    """The least of the largest indexes, with every kind that holds it."""
    if not ranges:
        raise LimitError(f"no table indexes {what}")
    value = min(entry[0] for entry in ranges)

    # Split kinds already joined by an earlier least, so that each is named once
    kinds = sorted({part for limit, kind in ranges if limit - value <= TIE * max(abs(value), 1.0)
                    for part in kind.split(", ")})
    return Limit(value, ", ".join(kinds))


def outside_load(index, own):
    """Load outside a pin whose index holds its own capacitance, from the two numbers as the writer gives them.

    Taken from the exact values, a limit plus the written capacitance could pass the
    written index by one digit in the seventh place.
    """
    if not own:
        return float(index)
    return float(number(index)) - float(number(own))


def load_ranges(pin):
    """Largest load index, less the pin's own capacitance, of every table indexed by the pin's load."""
    ranges = []
    for group in pin.timing:
        for name, table in group.tables.items():
            if len(table.index_2):
                ranges.append((outside_load(table.index_2.max(), table.load_offset), table_kind(name)))
        for name, vectors in group.vectors.items():
            if vectors:
                ranges.append((outside_load(max(vector.load for vector in vectors) * 1e12, pin.own_capacitance),
                               table_kind(name)))
    return ranges


def slew_ranges(name, pins):
    """Largest slew index of every table indexed by the named input's transition."""
    ranges = []
    for pin in pins.values():
        for group in pin.timing:
            if group.arc.related_pin != name:
                continue
            for kind, table in group.tables.items():
                if len(table.index_1):
                    ranges.append((float(table.index_1.max()), table_kind(kind)))
            for kind, vectors in group.vectors.items():
                if vectors:
                    ranges.append((max(vector.slew for vector in vectors) * 1e9, table_kind(kind)))
    for kind, table in pins[name].receiver.items():
        ranges.append((float(table.index_1.max()), table_kind(kind)))
    return ranges


def derive(cells):
    """max_capacitance of each output and max_transition of each pin, on the in-memory model.

    max_capacitance is the least largest load index over every table the output's
    load indexes, read as the load outside the pin. max_transition of an input is
    the least largest slew index over every table its transition indexes, both
    receiver tables among them. An output's transition indexes the tables of the
    cells it drives, so its max_transition is the least largest slew index of the
    whole library.
    """
    library_slews = []
    for cell in cells:
        for pin in cell.pins.values():
            if pin.direction == "input":
                pin.max_transition = least(slew_ranges(pin.name, cell.pins), f"{cell.name} {pin.name} slew")
                library_slews.append((pin.max_transition.value, pin.max_transition.kind))
            else:
                pin.max_capacitance = least(load_ranges(pin), f"{cell.name} {pin.name} load")
    for cell in cells:
        for pin in cell.pins.values():
            if pin.direction == "output":
                pin.max_transition = least(library_slews, "any input slew of the library")
    return cells
