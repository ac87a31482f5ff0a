"""Liberty reader"""

import gzip
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString
from scipy.interpolate import RegularGridInterpolator

# template variables of each axis role
ROLES = {
    "slew": ("input_net_transition", "input_transition_time"),
    "load": ("total_output_net_capacitance",),
    "time": ("time",),
}
CURRENT_KINDS = ("output_current_rise", "output_current_fall")

# tables of a timing group, read even where their values are missing
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                 "fall_constraint", *(f"receiver_capacitance{window}_{edge}" for window in (1, 2)
                                      for edge in ("rise", "fall")))
UNITS = {
    "time": "time_unit",
    "voltage": "voltage_unit",
    "current": "current_unit",
    "capacitance": "capacitive_load_unit",
    "resistance": "pulling_resistance_unit",
    "leakage_power": "leakage_power_unit",
}
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition")
LIMITS = ("max_capacitance", "max_transition")
POWER_TABLES = ("rise_power", "fall_power", "power")

# lines that the text cuts and the limit records look for
CELL_START = re.compile(r'^[ \t]*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.MULTILINE)
PIN_START = re.compile(r'^\s*pin\s*\(\s*"?([^"\s)]+)"?\s*\)')
LIMIT_RECORD = re.compile(r"^\s*/\*\s*set by\s+(.*?)\s*\*/\s*$")
LIMIT_LINE = re.compile(r"^\s*(max_capacitance|max_transition)\s*:")


# SI value of each prefix of a Liberty unit, and the base unit of each quantity
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASE_UNITS = {"time": "s", "voltage": "v", "current": "a", "capacitance": "f", "resistance": "ohm",
              "leakage_power": "w"}
UNIT = re.compile(r"^\s*([0-9.eE+-]+)?\s*([kmunpf]?)(s|v|a|f|ohm|w)\s*$", re.IGNORECASE)


class LibertyError(Exception):
    pass


class OutsideTable(LibertyError):
    """A lookup at a point outside a table's index; the table never extrapolates."""

    def __init__(self, table, point):
        self.table = table
        self.point = dict(point)
        where = ", ".join(f"{role} {value:g}" for role, value in self.point.items())
        super().__init__(f"{table}: the point at {where} lies outside the table")


@dataclass
class Template:
    kind: str
    name: str
    variables: tuple
    indexes: dict = field(default_factory=dict)


@dataclass
class Table:
    """One table: an index for each template variable and values shaped to fit them."""

    name: str
    variables: tuple
    indexes: tuple
    values: np.ndarray
    template: str = ""

    def axis(self, role):
        """Position of the axis that a role's variable indexes, or None."""
        found = [position for position, variable in enumerate(self.variables) if variable in ROLES[role]]
        if len(found) > 1:
            raise LibertyError(f"{self.name}: two {role} axes")
        return found[0] if found else None

    def index(self, role):
        """Index of a role's axis, empty where the table has none."""
        position = self.axis(role)
        return np.array([]) if position is None else self.indexes[position]

    @property
    def slews(self):
        return self.index("slew")

    @property
    def loads(self):
        return self.index("load")

    def at(self, **point):
        """Value at a point given by role, linear between index points on every axis.

        A point outside the index raises OutsideTable, which a caller counts and names.
        """
        coordinates = [None] * len(self.indexes)
        for role, value in point.items():
            position = self.axis(role)
            if position is None:
                raise LibertyError(f"{self.name}: no {role} axis")
            coordinates[position] = value
        if any(value is None for value in coordinates):
            raise LibertyError(f"{self.name}: a point needs a value on each axis of {', '.join(self.variables)}")
        if not all(np.isfinite(coordinates)):
            raise LibertyError(f"{self.name}: the point {point} is not a number")
        if any(not index[0] <= value <= index[-1] for index, value in zip(self.indexes, coordinates)):
            raise OutsideTable(self.name, point)
        try:
            interpolator = RegularGridInterpolator(self.indexes, self.values, method="linear")
        except ValueError as error:
            raise LibertyError(f"{self.name}: {error}") from error
        return float(interpolator(coordinates)[0])


@dataclass
class Vector:
    """One output_current vector: a slew, a load and the current over time."""

    slew: float
    load: float
    reference_time: float
    times: np.ndarray
    currents: np.ndarray


@dataclass
class TimingGroup:
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    attributes: dict
    tables: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)


@dataclass
class Receiver:
    """A pin's receiver_capacitance group, its 1-D tables by kind."""

    when: str
    tables: dict = field(default_factory=dict)


@dataclass
class PowerGroup:
    """A pin's internal_power group, its tables by kind.

    An output's group names the input that switches in related_pin; an input's
    group has none.
    """

    related_pin: str
    when: str
    tables: dict = field(default_factory=dict)
    attributes: dict = field(default_factory=dict)


@dataclass
class Leakage:
    """A cell's leakage_power group: its value in leakage_power_unit and the state it holds in."""

    when: str
    value: float
    attributes: dict = field(default_factory=dict)


@dataclass
class Pin:
    """One pin; records holds, for each limit, the table kinds that its record comment names."""

    name: str
    direction: str
    attributes: dict
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    max_transition: float = None
    timing: list = field(default_factory=list)
    receivers: list = field(default_factory=list)
    power: list = field(default_factory=list)
    records: dict = field(default_factory=dict)


@dataclass
class Cell:
    """One cell; leakage holds its leakage_power groups in file order, in leakage_power_unit like
    cell_leakage_power."""

    name: str
    attributes: dict
    pins: dict = field(default_factory=dict)
    groups: tuple = ()
    leakage: list = field(default_factory=list)
    cell_leakage_power: float = None

    @property
    def sequential(self):
        return any(name in self.groups for name in ("ff", "latch", "ff_bank", "latch_bank", "statetable"))

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.name}: no pin {name}")
        return self.pins[name]


@dataclass
class Library:
    """One library.

    attributes holds the simple header attributes as text, complex_attributes each
    complex one (such as voltage_map) as a list of its occurrences, each a list of
    text, and operating_conditions the attributes of each such group by name.
    """

    name: str
    path: str
    attributes: dict
    units: dict
    default_max_transition: float
    default_max_capacitance: float
    templates: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)
    complex_attributes: dict = field(default_factory=dict)
    operating_conditions: dict = field(default_factory=dict)

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def unit(self, kind):
        """Unit of a quantity as engineers write it, such as ns or fF; empty where the library gives none."""
        written = self.units.get(kind, "")
        match = re.fullmatch(r"1\s*([a-zA-Z]+)", written)
        if not match:
            return written
        name = match.group(1)
        return name[:-1].lower() + "F" if name.lower().endswith("f") and len(name) == 2 else name

    def si(self, kind):
        """SI value of one unit of a quantity, such as 1e-9 for a time_unit of 1ns.

        energy is the unit of internal_power tables in joules, capacitive_load_unit
        times voltage_unit squared, as Liberty defines it. A unit the header does not
        give, or cannot be read, is an error.
        """
        if kind == "energy":
            return self.si("capacitance") * self.si("voltage") ** 2
        if kind not in BASE_UNITS:
            raise LibertyError(f"no unit of {kind}; the quantities are {', '.join(BASE_UNITS)} and energy")
        written = self.units.get(kind)
        if written is None:
            raise LibertyError(f"{self.path}: no {UNITS[kind]}")
        words = [word.strip() for word in written.replace('"', "").split(",")] if "," in written else None
        match = UNIT.match(words[0] + words[1] if words else written)
        if not match or match.group(3).lower() != BASE_UNITS[kind]:
            raise LibertyError(f"{self.path}: {UNITS[kind]} {written!r} is not a unit of {kind}")
        scale = float(match.group(1)) if match.group(1) else 1.0
        return scale * PREFIXES[match.group(2).lower()]

    def number(self, name):
        """A header attribute as a number."""
        if name not in self.attributes:
            raise LibertyError(f"{self.path}: no {name}")
        return number(self.attributes[name], f"{self.path} {name}")


# Values

def text(value):
    """Plain text of a liberty-parser value."""
    if isinstance(value, list):
        return ", ".join(text(item) for item in value)
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value).strip('"')


def number(value, where):
    try:
        return float(text(value))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: not a number: {text(value)}") from None


def rows(value, where):
    """Numbers of a list attribute, one list for each quoted string."""
    items = value if isinstance(value, list) else [value]
    found = []
    for item in items:
        words = [word.strip() for word in text(item).replace("\\\n", "").split(",")]
        try:
            found.append([float(word) for word in words if word])
        except ValueError:
            raise LibertyError(f"{where}: not a list of numbers: {text(item)[:80]!r}") from None
    if not any(found):
        raise LibertyError(f"{where}: empty")
    return found


def index_vector(value, where):
    """A strictly increasing index of finite numbers."""
    numbers = np.array([number for row in rows(value, where) for number in row])
    if not np.isfinite(numbers).all():
        raise LibertyError(f"{where}: not finite")
    if (np.diff(numbers) <= 0).any():
        raise LibertyError(f"{where}: does not increase")
    return numbers


def attributes(group):
    return {attribute.name: attribute.value for attribute in group.attributes}


def state(when, where="when"):
    """The pin levels of a when that is a conjunction of pins and negated pins, such as !A&B or (A0 * !A1).

    An empty when gives no levels. An operator other than AND, or a pin given two
    levels, is an error, since such a when names no single state.
    """
    words = when.replace("(", " ").replace(")", " ").replace("&", " ").replace("*", " ").split()
    if any(mark in when for mark in "|+^"):
        raise LibertyError(f"{where} {when!r}: not a conjunction of pins")
    levels = {}
    for word in words:
        level = 1
        if word.startswith("!"):
            word, level = word[1:], 0
        elif word.endswith("'"):
            word, level = word[:-1], 0
        if not word or not (word[0].isalpha() or word[0] == "_") or not all(
                character.isalnum() or character in "_[]" for character in word):
            raise LibertyError(f"{where} {when!r}: {word!r} is not a pin")
        if levels.get(word, level) != level:
            raise LibertyError(f"{where} {when!r}: {word} is both high and low")
        levels[word] = level
    return levels


def states(when, where="when"):
    """The levels of each product of a when that is a sum of products, such as A1&!A2+!A1&A2.

    An empty when gives one product without levels, which holds in every state. A
    product that opens a parenthesis it does not close, as in A&(B|C), is an error.
    """
    if not when.strip():
        return [{}]
    products = when.replace("|", "+").split("+")
    if any(product.count("(") != product.count(")") or not product.strip() for product in products):
        raise LibertyError(f"{where} {when!r}: not a sum of products")
    return [state(product, where) for product in products]


# Groups

def read_template(group, kind):
    name = text(group.args[0]) if group.args else ""
    where = f"{kind} {name}"
    values = attributes(group)
    variables = []
    for position in (1, 2, 3):
        variable = values.get(f"variable_{position}")
        if variable is not None:
            variables.append(text(variable))
    indexes = {position: index_vector(values[f"index_{position + 1}"], f"{where} index_{position + 1}")
               for position in range(len(variables)) if f"index_{position + 1}" in values}
    return Template(kind, name, tuple(variables), indexes)


def read_table(group, templates, kind, where):
    """A table with each index its own or, where it gives none, its template's."""
    name = group.group_name
    place = f"{where} {name}"
    values = attributes(group)
    template_name = text(group.args[0]) if group.args else ""
    if template_name == "scalar":
        template = Template(kind, "scalar", ())
    elif (kind, template_name) in templates:
        template = templates[(kind, template_name)]
    else:
        raise LibertyError(f"{place}: template {template_name!r} is not a {kind} of the library")

    # each axis from the table, else from the template
    indexes = []
    for position in range(len(template.variables)):
        key = f"index_{position + 1}"
        if key in values:
            indexes.append(index_vector(values[key], f"{place} {key}"))
        elif position in template.indexes:
            indexes.append(template.indexes[position])
        else:
            raise LibertyError(f"{place}: no {key} of its own or in template {template_name}")
    extra = [key for key in values if key.startswith("index_") and int(key[6:] or 0) > len(template.variables)]
    if extra:
        raise LibertyError(f"{place}: {', '.join(extra)} beyond the {len(template.variables)} variables "
                           f"of template {template_name}")

    # values shaped to the indexes
    if "values" not in values:
        raise LibertyError(f"{place}: no values")
    found = rows(values["values"], f"{place} values")
    shape = tuple(len(index) for index in indexes)
    flat = [number for row in found for number in row]
    if len(shape) >= 2:
        fits = len(found) == math.prod(shape[:-1]) and all(len(row) == shape[-1] for row in found)
    else:
        fits = len(flat) == math.prod(shape)
    if not fits:
        size = " by ".join(map(str, shape)) or "scalar"
        raise LibertyError(f"{place}: values do not fit the {size} index")
    return Table(name, template.variables, tuple(indexes), np.array(flat).reshape(shape), template_name)


def read_vector(group, templates, where):
    """An output_current vector: one slew, one load and a current for each time."""
    table = read_table(group, templates, "output_current_template", where)
    place = f"{where} vector"
    for role in ("slew", "load", "time"):
        if table.axis(role) is None:
            raise LibertyError(f"{place}: template {table.template} has no {role} variable")
    if len(table.slews) != 1 or len(table.loads) != 1:
        raise LibertyError(f"{place}: a vector needs one slew and one load")
    reference = attributes(group).get("reference_time")
    if reference is None:
        raise LibertyError(f"{place}: no reference_time")
    return Vector(float(table.slews[0]), float(table.loads[0]), number(reference, f"{place} reference_time"),
                  table.index("time"), table.values.ravel())


def read_timing(group, templates, where):
    values = attributes(group)
    timing = TimingGroup(text(values.get("related_pin", "")), text(values.get("timing_type", "combinational")),
                         text(values.get("timing_sense", "")), text(values.get("when", "")),
                         {name: text(value) for name, value in values.items()})
    place = f"{where} timing from {timing.related_pin}"
    if timing.timing_type != "combinational":
        place += f" {timing.timing_type}"
    if timing.when:
        place += f" when {timing.when}"

    for child in group.groups:
        name = child.group_name
        if name in timing.tables or name in timing.currents:
            raise LibertyError(f"{place}: two {name} groups")
        if name in CURRENT_KINDS:
            vectors = [read_vector(vector, templates, f"{place} {name}") for vector in child.get_groups("vector")]
            if not vectors:
                raise LibertyError(f"{place}: {name} holds no vector")
            timing.currents[name] = vectors
        elif name in TIMING_TABLES or "values" in child:
            timing.tables[name] = read_table(child, templates, "lu_table_template", place)
    return timing


def read_pin(group, templates, cell):
    name = text(group.args[0]) if group.args else ""
    where = f"{cell} {name}"
    values = attributes(group)
    pin = Pin(name, text(values.get("direction", "")), {key: text(value) for key, value in values.items()})
    for key in PIN_NUMBERS:
        if key in values:
            setattr(pin, key, number(values[key], f"{where} {key}"))
    for timing in group.get_groups("timing"):
        pin.timing.append(read_timing(timing, templates, where))
    for receiver in group.get_groups("receiver_capacitance"):
        entry = Receiver(text(attributes(receiver).get("when", "")))
        for table in receiver.groups:
            if table.group_name in entry.tables:
                raise LibertyError(f"{where} receiver_capacitance: two {table.group_name} tables")
            entry.tables[table.group_name] = read_table(table, templates, "lu_table_template",
                                                        f"{where} receiver_capacitance")
        pin.receivers.append(entry)
    for group_of_power in group.get_groups("internal_power"):
        pin.power.append(read_power(group_of_power, templates, where))
    return pin


def read_power(group, templates, where):
    """An internal_power group with its rise_power, fall_power or power tables.

    A group that holds no table, or a group of another name, is an error, so that
    no energy goes missing without a word.
    """
    values = attributes(group)
    power = PowerGroup(text(values.get("related_pin", "")), text(values.get("when", "")),
                       attributes={name: text(value) for name, value in values.items()})
    place = f"{where} internal_power"
    if power.related_pin:
        place += f" from {power.related_pin}"
    if power.when:
        place += f" when {power.when}"
    for table in group.groups:
        if table.group_name not in POWER_TABLES:
            raise LibertyError(f"{place}: {table.group_name} is not one of {', '.join(POWER_TABLES)}")
        if table.group_name in power.tables:
            raise LibertyError(f"{place}: two {table.group_name} tables")
        power.tables[table.group_name] = read_table(table, templates, "power_lut_template", place)
    if not power.tables:
        raise LibertyError(f"{place}: holds no {', '.join(POWER_TABLES)} table")
    return power


def read_leakage(group, cell):
    """The leakage_power groups and cell_leakage_power of a cell, each value a finite number.

    Two groups of one when are an error, since a tool would take either.
    """
    found = []
    for leakage in group.get_groups("leakage_power"):
        values = attributes(leakage)
        when = text(values.get("when", ""))
        place = f"{cell} leakage_power" + (f" when {when}" if when else "")
        if "value" not in values:
            raise LibertyError(f"{place}: no value")
        value = number(values["value"], f"{place} value")
        if not math.isfinite(value):
            raise LibertyError(f"{place} value: not finite")
        if any(entry.when.replace(" ", "") == when.replace(" ", "") for entry in found):
            raise LibertyError(f"{cell}: two leakage_power groups" + (f" when {when}" if when else " without when"))
        found.append(Leakage(when, value, {name: text(item) for name, item in values.items()}))
    total = attributes(group).get("cell_leakage_power")
    if total is None:
        return found, None
    total = number(total, f"{cell} cell_leakage_power")
    if not math.isfinite(total):
        raise LibertyError(f"{cell} cell_leakage_power: not finite")
    return found, total


def read_group(library, path):
    """A parsed library group as a Library."""
    values = attributes(library)
    templates = {}
    for group in library.groups:
        if group.group_name.endswith("_template"):
            template = read_template(group, group.group_name)
            templates[(template.kind, template.name)] = template

    # units as written, such as 1ns or 1ff
    units = {}
    for unit, key in UNITS.items():
        if key in values:
            value = values[key]
            units[unit] = "".join(text(item) for item in value) if isinstance(value, list) else text(value)
    defaults = {key: number(values[key], f"{path} {key}") if key in values else None
                for key in ("default_max_transition", "default_max_capacitance")}

    result = Library(text(library.args[0]) if library.args else "", str(path),
                     {key: text(value) for key, value in values.items() if not isinstance(value, list)}, units,
                     defaults["default_max_transition"], defaults["default_max_capacitance"], templates)
    for attribute in library.attributes:
        if isinstance(attribute.value, list):
            result.complex_attributes.setdefault(attribute.name, []).append([text(item) for item in attribute.value])
    for group in library.get_groups("operating_conditions"):
        name = text(group.args[0]) if group.args else ""
        if name in result.operating_conditions:
            raise LibertyError(f"{path}: two operating_conditions {name}")
        result.operating_conditions[name] = {key: text(value) for key, value in attributes(group).items()}
    for group in library.get_groups("cell"):
        cell = Cell(text(group.args[0]) if group.args else "", {key: text(value) for key, value in
                                                                 attributes(group).items()})
        cell.groups = tuple(child.group_name for child in group.groups)
        cell.leakage, cell.cell_leakage_power = read_leakage(group, cell.name)
        if cell.name in result.cells:
            raise LibertyError(f"{path}: two cells {cell.name}")
        for pin_group in group.get_groups("pin"):
            pin = read_pin(pin_group, templates, cell.name)
            if pin.name in cell.pins:
                raise LibertyError(f"{cell.name}: two pins {pin.name}")
            cell.pins[pin.name] = pin
        result.cells[cell.name] = cell
    return result


def limit_records(text_of_library, path="<text>"):
    """Table kinds that set each limit, by cell, pin and limit, from the record above the limit.

    The writer puts a comment such as /* set by nldm */ on the line above each
    max_capacitance and max_transition. liberty-parser drops comments, so they are
    read from the text. A record that no limit follows is an error.
    """
    records, cell, pin, pending = {}, None, None, None
    for number, line in enumerate(text_of_library.splitlines(), start=1):
        if pending is not None and line.strip():
            match = LIMIT_LINE.match(line)
            if not match:
                raise LibertyError(f"{path} line {number}: the record of line {number - 1} stands above no limit")
            records[(cell, pin, match.group(1))] = pending
            pending = None
            continue
        if match := CELL_START.match(line):
            cell, pin = match.group(1), None
        elif match := PIN_START.match(line):
            pin = match.group(1)
        elif match := LIMIT_RECORD.match(line):
            pending = match.group(1)
    if pending is not None:
        raise LibertyError(f"{path}: the last record stands above no limit")
    return records


def parse(text_of_library, path="<text>"):
    """A Library from Liberty text, with the limit records the writer put beside each limit."""
    try:
        library = parse_liberty(text_of_library)
    except Exception as error:
        raise LibertyError(f"{path}: does not parse: {error}") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")
    result = read_group(library, path)

    # attach each record to its pin, which must hold the limit
    for (cell, pin, limit), kinds in limit_records(text_of_library, path).items():
        found = result.cells.get(cell)
        if found is None or pin not in found.pins or getattr(found.pins[pin], limit) is None:
            named = f"{cell} {pin}" if pin else f"the cell {cell}"
            raise LibertyError(f"{path}: a record of {limit} names {named}, which has no such limit")
        found.pins[pin].records[limit] = kinds
    return result


def read_text(path):
    """Text of a Liberty file, plain or compressed with gzip."""
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: Liberty file not found")
    try:
        with open(path, "rb") as handle:
            compressed = handle.read(2) == b"\x1f\x8b"
        return gzip.open(path, "rt").read() if compressed else path.read_text()
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from error


def read(path):
    """A Library from a Liberty file, plain or compressed with gzip."""
    return parse(read_text(path), path)


# Parts of a large library

def header_text(text_of_library, path="<text>"):
    """The library's text up to its first cell, closed, so that a large library's header reads quickly."""
    match = CELL_START.search(text_of_library)
    if not match:
        raise LibertyError(f"{path}: no cell group, so no header can be cut from it")
    return text_of_library[:match.start()] + "}\n"


def cell_text(text_of_library, name, path="<text>"):
    """The text of one cell group, from its first line to its closing brace."""
    starts = [match for match in CELL_START.finditer(text_of_library) if match.group(1) == name]
    if len(starts) != 1:
        raise LibertyError(f"{path}: {len(starts)} cell groups {name}, expected one")
    depth = 0
    for position in range(starts[0].end() - 1, len(text_of_library)):
        if text_of_library[position] == "{":
            depth += 1
        elif text_of_library[position] == "}":
            depth -= 1
            if depth == 0:
                return text_of_library[starts[0].start():position + 1] + "\n"
    raise LibertyError(f"{path}: cell {name} is not closed")


def read_header(path):
    """A Library of the header alone: attributes, units, operating conditions and templates."""
    return parse(header_text(read_text(path), path), path)


def parse_cells(text_of_library, names, path="<text>"):
    """A Library of the header and the named cells alone, from the text of a whole library."""
    header = header_text(text_of_library, path)
    cells = "".join(cell_text(text_of_library, name, path) for name in names)
    return parse(header[:-2] + cells + "}\n", path)
