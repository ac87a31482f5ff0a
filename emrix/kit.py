"""Kit and header reader"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KITS = {"sky130A": "sky130_fd_sc_hd"}

# Compiled device modules that each deck of a kit loads before its netlist is read.
# The sg13g2 MOS models name psp103va and, in their RF variants, pspnqs103va.
OSDI_MODULES = {
    "ihp-sg13g2": ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi"),
}

# corner name: model section and shipped header of the same corner
CORNERS = {
    "tt": ("tt", "tt_025C_1v80"),
    "ss": ("ss", "ss_100C_1v60"),
    "ff": ("ff", "ff_n40C_1v95"),
}

HEADER_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)

OPERATING_ATTRIBUTES = ("voltage", "process", "temperature", "tree_type")


class KitError(Exception):
    pass


@dataclass
class Header:
    """Header attributes of a shipped Liberty, as written in the library."""

    library: str
    attributes: dict
    operating_name: str
    operating: dict
    voltage_map: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return float(self.attributes["nom_voltage"])

    @property
    def temperature(self):
        return float(self.attributes["nom_temperature"])

    def pct(self, name, edge):
        return float(self.attributes[f"{name}_{edge}"]) / 100.0

    def thresholds(self, edge):
        """Delay and slew levels of an edge as fractions of VDD, in crossing order."""
        lower = self.pct("slew_lower_threshold_pct", edge)
        upper = self.pct("slew_upper_threshold_pct", edge)
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        return {
            "input": self.pct("input_threshold_pct", edge),
            "output": self.pct("output_threshold_pct", edge),
            "slew_first": first,
            "slew_second": second,
        }

    @property
    def slew_derate(self):
        return float(self.attributes["slew_derate_from_library"])


def _clean(value):
    """Turn a liberty-parser value into plain Python."""
    if isinstance(value, list):
        return [_clean(item) for item in value]
    if isinstance(value, (int, float)):
        return value
    return str(value).strip('"')


def _number(path, name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} is not a number: {value!r}") from None


def _header_text(text, path):
    """Cut the library text at its first cell and close the group."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no cell group, so no header can be cut from it")
    return text[: match.start()] + "\n}\n"


def read_header(path):
    """Read the header attributes of a shipped Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: shipped Liberty not found")
    text = _header_text(path.read_text(errors="replace"), path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse: {error}") from error
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")

    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise KitError(f"{path}: header lacks {name}")
        attributes[name] = _clean(value)
        if not name.endswith("_unit"):
            attributes[name] = _number(path, name, attributes[name])

    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(groups)}")
    operating = {}
    for name in OPERATING_ATTRIBUTES:
        value = groups[0].get(name)
        if value is None:
            raise KitError(f"{path}: operating_conditions lacks {name}")
        operating[name] = _clean(value)
        if name != "tree_type":
            operating[name] = _number(path, f"operating_conditions {name}", operating[name])

    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, volts = _clean(attribute.value)
            voltage_map[name] = _number(path, f"voltage_map {name}", volts)

    return Header(
        library=_clean(library.args[0]),
        attributes=attributes,
        operating_name=_clean(groups[0].args[0]),
        operating=operating,
        voltage_map=voltage_map,
    )


def _index(group, name, where):
    """First index vector of the tables in a group."""
    for table in group.groups:
        value = table.get(name)
        if value is not None:
            value = _clean(value)
            text = ",".join(value) if isinstance(value, list) else str(value)
            return [float(point) for point in text.split(",")]
    raise KitError(f"{where}: no {name}")


def cell_group_text(text, cell):
    """Return the text of one cell group of a Liberty file."""
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.MULTILINE)
    if not match:
        raise KitError(f"cell {cell} not in the shipped Liberty")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): position + 1]
    raise KitError(f"cell {cell}: group is not closed")


class Kit:
    """Paths of one kit at one corner."""

    def __init__(self, corner, name="sky130A", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name}; this machine has {', '.join(KITS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner}; known corners are {', '.join(CORNERS)}")
        if root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
            root = Path(pdk_root) / name
        self.name = name
        self.root = Path(root)
        self.corner = corner
        self.library = KITS[name]
        self.section, self.header_corner = CORNERS[corner]
        if not self.root.is_dir():
            raise KitError(f"kit root {self.root} not found")

        # VDD and temperature come from this file alone, so a corner without it cannot run
        if not self.shipped_liberty.is_file():
            raise KitError(f"corner {corner} has no shipped header: {self.shipped_liberty} not found")

    @property
    def model_library(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def osdi_modules(self):
        """Paths of the OSDI modules every deck loads, none for a kit of plain SPICE models."""
        modules = [self.root / module for module in OSDI_MODULES.get(self.name, ())]
        missing = [str(module) for module in modules if not module.is_file()]
        if missing:
            raise KitError(f"OSDI module not found: {', '.join(missing)}")
        return modules

    @property
    def netlist(self):
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def shipped_liberty(self):
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{self.header_corner}.lib"

    @property
    def lef(self):
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    def full_name(self, cell):
        return f"{self.library}__{cell}"

    def header(self):
        return read_header(self.shipped_liberty)

    def shipped_cell_text(self):
        if not hasattr(self, "_shipped_text"):
            path = self.shipped_liberty
            if not path.is_file():
                raise KitError(f"{path}: shipped Liberty not found")
            self._shipped_text = path.read_text(errors="replace")
        return self._shipped_text

    def grid(self, cell, output):
        """Slew and bare load index points of one output pin of a cell.

        The slews come from the pin's first timing table. The loads come from its
        internal_power table, whose index is the load capacitor alone even where the
        timing index adds the pin's own capacitance. Only index vectors are read;
        they place the grid, they are no values.
        """
        text = cell_group_text(self.shipped_cell_text(), self.full_name(cell))
        try:
            group = parse_liberty("library (shipped) {\n" + text + "\n}\n").get_groups("cell")[0]
        except Exception as error:
            raise KitError(f"{cell}: shipped cell group does not parse: {error}") from error
        pins = [pin for pin in group.get_groups("pin") if _clean(pin.args[0]) == output]
        if len(pins) != 1:
            raise KitError(f"{cell}: no pin {output} in the shipped Liberty")
        timing = pins[0].get_groups("timing")
        power = pins[0].get_groups("internal_power")
        if not timing or not power:
            raise KitError(f"{cell} {output}: the shipped pin lacks a timing or internal_power group")
        slews = _index(timing[0], "index_1", f"{cell} {output} timing")
        loads = _index(power[0], "index_2", f"{cell} {output} internal_power")
        return slews, loads

    def area(self, cell):
        """Cell area in square microns from the LEF SIZE."""
        text = self.lef.read_text()
        match = re.search(r"^MACRO %s\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(self.full_name(cell)),
                          text, re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"{cell}: no SIZE in {self.lef}")
        return round(float(match.group(1)) * float(match.group(2)), 6)

    def subckt_ports(self, cell):
        """Port names of the cell's .subckt line in the kit netlist."""
        name = self.full_name(cell)
        with open(self.netlist) as netlist:
            for line in netlist:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                    return words[2:]
        raise KitError(f"{name}: no .subckt line in {self.netlist}")
