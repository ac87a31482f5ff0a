"""Kit and header reader"""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from emrix import reader
from emrix.errors import KitError

# Kit files shipped with EMRIX, one per cell library
KIT_FOLDER = Path(__file__).resolve().parents[1] / "configs" / "kits"
DEFAULT_KIT = "sky130_fd_sc_hd"

KIT_KEYS = {"file", "library", "signoff_kit", "root", "model_library", "ngspice_init", "osdi", "netlist",
            "netlist_format", "device_prefix", "cell_prefix", "lef", "supplies", "corners", "layout", "magicrc",
            "view"}
REQUIRED_KIT_KEYS = ("library", "signoff_kit", "root", "model_library", "netlist", "netlist_format", "lef",
                     "supplies", "corners")
CORNER_KEYS = {"section", "header", "model_library"}
NETLIST_FORMATS = ("spice", "cdl")
VIEWS = ("plain", "extracted")
SUPPLY_ROLES = ("power", "ground")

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

# The sg13g2 headers give no tree_type; a header without it is written without it
OPTIONAL_OPERATING = ("tree_type",)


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


def _number(path, name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} is not a number: {value!r}") from None


def read_header(path):
    """Read the header attributes of a shipped Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: shipped Liberty not found")
    try:
        library = reader.read_header(path)
    except reader.LibertyError as error:
        raise KitError(str(error)) from error

    # units as written, the load unit as its number and unit
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        if name == "capacitive_load_unit":
            written = library.complex_attributes.get(name, [])
            if len(written) != 1 or len(written[0]) != 2:
                raise KitError(f"{path}: header lacks {name} as one number and one unit")
            attributes[name] = [_number(path, name, written[0][0]), written[0][1]]
            continue
        if name not in library.attributes:
            raise KitError(f"{path}: header lacks {name}")
        attributes[name] = library.attributes[name]
        if not name.endswith("_unit"):
            attributes[name] = _number(path, name, attributes[name])

    groups = library.operating_conditions
    if len(groups) != 1:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(groups)}")
    [(operating_name, values)] = groups.items()
    operating = {}
    for name in OPERATING_ATTRIBUTES:
        if name not in values and name in OPTIONAL_OPERATING:
            continue
        if name not in values:
            raise KitError(f"{path}: operating_conditions lacks {name}")
        operating[name] = values[name]
        if name != "tree_type":
            operating[name] = _number(path, f"operating_conditions {name}", operating[name])

    voltage_map = {}
    for entry in library.complex_attributes.get("voltage_map", []):
        if len(entry) != 2:
            raise KitError(f"{path}: voltage_map {entry} is not a name and a voltage")
        voltage_map[entry[0]] = _number(path, f"voltage_map {entry[0]}", entry[1])

    return Header(
        library=library.name,
        attributes=attributes,
        operating_name=operating_name,
        operating=operating,
        voltage_map=voltage_map,
    )


def bare_loads(pin, loads, where):
    """Load capacitors of a pin's index, without the pin's own capacitance.

    The sg13g2 library writes even the internal_power index of a three-state pin as
    the load plus the pin's capacitance, starting at min_capacitance plus that
    capacitance. Such an index is moved down by its first point less
    min_capacitance, so that the grid starts at the least load the kit allows.
    """
    if "three_state" not in pin.attributes or "min_capacitance" not in pin.attributes:
        return loads
    least = _number(where, "min_capacitance", pin.attributes["min_capacitance"])
    offset = loads[0] - least
    if offset <= 1e-9:
        return loads

    # Round to the six digits that the shipped index carries
    return [float(f"{load - offset:.6g}") for load in loads]


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from error


def read_form(table, folder="."):
    """The kit form of a configuration's [kit] table.

    A table that names a kit file takes every key from it; a key given in the
    table as well replaces the file's value, so a configuration can point the
    same kit at another root.
    """
    if not isinstance(table, dict):
        raise KitError(f"kit must be a table of kit keys, not {table!r}")
    form = {}
    if "file" in table:
        path = Path(folder) / str(table["file"])
        form = _read_toml(path)
        if "file" in form:
            raise KitError(f"{path}: a kit file names no other kit file")
        where = str(path)
    else:
        where = "kit table"
    form.update({key: value for key, value in table.items() if key != "file"})
    if "view" in form:
        raise KitError(f"{where}: view is a key of the run configuration, not of its kit")
    check_form(form, where)
    return form


def check_form(form, where):
    """Refuse unknown and missing keys, unknown netlist formats and supply roles."""
    unknown = set(form) - KIT_KEYS
    if unknown:
        raise KitError(f"{where}: unknown kit keys {sorted(unknown)}")
    missing = [key for key in REQUIRED_KIT_KEYS if key not in form]
    if missing:
        raise KitError(f"{where}: kit lacks {', '.join(missing)}")
    if form.get("view", "plain") not in VIEWS:
        raise KitError(f"{where}: view {form['view']!r} is not one of {', '.join(VIEWS)}")
    if form["netlist_format"] not in NETLIST_FORMATS:
        raise KitError(f"{where}: netlist_format {form['netlist_format']!r} is not one of "
                       f"{', '.join(NETLIST_FORMATS)}")
    if form["netlist_format"] == "cdl" and "device_prefix" not in form:
        raise KitError(f"{where}: a CDL netlist needs device_prefix, the name that turns its device "
                       "models into the model library's subcircuits")
    supplies = form["supplies"]
    if not isinstance(supplies, dict) or not supplies:
        raise KitError(f"{where}: supplies must name each supply pin with its role")
    for pin, role in supplies.items():
        if role not in SUPPLY_ROLES:
            raise KitError(f"{where}: supply {pin} has role {role!r}, not one of {', '.join(SUPPLY_ROLES)}")
    corners = form["corners"]
    if not isinstance(corners, dict) or not corners:
        raise KitError(f"{where}: corners must hold a table for each corner")
    for corner, entry in corners.items():
        unknown = set(entry) - CORNER_KEYS
        if unknown:
            raise KitError(f"{where}: corners.{corner}: unknown keys {sorted(unknown)}")
        for key in ("section", "header"):
            if key not in entry:
                raise KitError(f"{where}: corners.{corner} lacks {key}")


def kit_form(name):
    """The kit form of a kit file shipped with EMRIX, by library name."""
    path = KIT_FOLDER / f"{name}.toml"
    if not path.is_file():
        known = sorted(kit.stem for kit in KIT_FOLDER.glob("*.toml"))
        raise KitError(f"unknown kit {name}; this machine has {', '.join(known)}")
    return read_form({"file": path.name}, KIT_FOLDER)


def expand(value, what):
    """A path with its $VARIABLES filled in from the environment."""
    for variable in re.findall(r"\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?", str(value)):
        if not os.environ.get(variable):
            raise KitError(f"{what} {value} names {variable}, but {variable} is not set")
    return os.path.expandvars(str(value))


class Kit:
    """Paths of one kit at one corner.

    Paths of the kit form that are relative lie under its root; a relative root
    lies under the folder that EMRIX runs from, the project's root.
    """

    def __init__(self, corner, name=DEFAULT_KIT, root=None, form=None, build="build"):
        form = dict(kit_form(name) if form is None else form)
        check_form(form, f"kit {form.get('library', name)}")
        if root is not None:
            form["root"] = str(root)
        if corner not in form["corners"]:
            raise KitError(f"unknown corner {corner}; known corners of {form['library']} are "
                           f"{', '.join(form['corners'])}")
        self.form = form
        self.corner = corner
        self.library = form["library"]
        self.name = form["library"]
        self.signoff_kit = form["signoff_kit"]
        self.netlist_format = form["netlist_format"]
        self.supplies = dict(form["supplies"])
        self.view = form.get("view", "plain")
        self.build = Path(build)
        self.root = Path(os.path.abspath(expand(form["root"], "kit root")))
        entry = form["corners"][corner]
        self.section = entry["section"]
        if not self.root.is_dir():
            raise KitError(f"kit root {self.root} not found")

        # VDD and temperature come from this file alone, so a corner without it cannot run
        if not self.shipped_liberty.is_file():
            raise KitError(f"corner {corner} has no shipped header: {self.shipped_liberty} not found")
        self._converted = {}
        self._extracted = {}

    def path(self, value, what):
        """A kit path: absolute or with a variable as it stands, else under the root."""
        text = expand(value, what)
        path = Path(text)
        return path if path.is_absolute() else self.root / path

    @property
    def model_library(self):
        entry = self.form["corners"][self.corner]
        return self.path(entry.get("model_library", self.form["model_library"]), "model library")

    @property
    def ngspice_init(self):
        """The kit's ngspice initialisation file, or None where the kit has none."""
        if "ngspice_init" not in self.form:
            return None
        return self.path(self.form["ngspice_init"], "ngspice initialisation file")

    @property
    def osdi(self):
        return [self.path(module, "OSDI module") for module in self.form.get("osdi", [])]

    @property
    def netlist(self):
        return self.path(self.form["netlist"], "netlist")

    @property
    def shipped_liberty(self):
        return self.path(self.form["corners"][self.corner]["header"], "shipped header")

    @property
    def lef(self):
        return self.path(self.form["lef"], "LEF")

    @property
    def layout_path(self):
        """The kit's layouts: a folder of Magic layouts, one CELL.mag for each cell, or the library's GDS."""
        return self.path(self.form.get("layout", f"libs.ref/{self.library}/mag"), "layout")

    @property
    def layout_format(self):
        """gds where the layout key names a .gds file, else mag."""
        return "gds" if self.layout_path.suffix.lower() == ".gds" else "mag"

    @property
    def layout_folder(self):
        """The folder that holds the kit's layouts."""
        return self.layout_path.parent if self.layout_format == "gds" else self.layout_path

    def layout(self, cell):
        """The file of a cell's layout: its CELL.mag, or the library's GDS, from which the cell is cut."""
        if self.layout_format == "gds":
            return self.layout_path
        return self.layout_folder / f"{self.full_name(cell)}.mag"

    @property
    def magicrc(self):
        """The kit's Magic start-up file, named after the kit's root folder as the kits ship it."""
        return self.path(self.form.get("magicrc", f"libs.tech/magic/{self.root.name}.magicrc"), "magicrc")

    def model_lines(self):
        """Deck lines that load the device models, OSDI modules first.

        A kit with an ngspice initialisation file gets a last comment line that
        names it. The runner writes that file as .spiceinit beside the deck, since
        ngspice takes settings such as ngbehavior only before it reads a deck.
        """
        lines = []

        # Write each module bare, since pre_osdi keeps quotes as part of the file name
        modules = self.osdi
        for module in modules:
            if not module.is_file():
                raise KitError(f"OSDI module {module} not found")
            if re.search(r"\s", str(module)):
                raise KitError(f"OSDI module {module}: pre_osdi cannot load a path with white space")
        if modules:
            lines += [".control"] + [f"pre_osdi {module}" for module in modules] + [".endc"]
        lines.append(f'.lib "{self.model_library}" {self.section}')

        # Refuse a missing file here, since the kit's settings change every device result
        init = self.ngspice_init
        if init is not None:
            if not init.is_file():
                raise KitError(f"kit {self.library} names ngspice_init {init}, which is not found")
            lines.append(f'* ngspice_init "{init}"')
        return "\n".join(lines)

    def supply_lines(self, vdd):
        """One DC source for each supply pin, at VDD for power and 0 for ground."""
        return "\n".join(f"v{pin.lower()} {pin} 0 {vdd if role == 'power' else '0'}"
                         for pin, role in self.supplies.items())

    def full_name(self, cell):
        """Name of a cell in the kit: the library name and two underscores before it, or the kit's cell_prefix."""
        return f"{self.form.get('cell_prefix', self.library + '__')}{cell}"

    def cell_netlist(self, cell):
        """The netlist a deck includes for a cell.

        That is the cell extracted from the kit's layout with capacitance only in the
        extracted view, else the kit's SPICE or the cell converted from its CDL.
        """
        if self.view == "extracted":
            if cell not in self._extracted:
                from emrix import extract
                self._extracted[cell] = extract.extract(self, cell, "c").path
            return self._extracted[cell]
        if self.netlist_format == "spice":
            return self.netlist
        if cell not in self._converted:
            from emrix import cdl
            self._converted[cell] = cdl.write_cell(self.netlist, self.full_name(cell), self.form["device_prefix"],
                                                   self.build / "netlists" / self.library)
        return self._converted[cell]

    def header(self):
        return read_header(self.shipped_liberty)

    def shipped_text(self):
        if not hasattr(self, "_shipped_text"):
            try:
                self._shipped_text = reader.read_text(self.shipped_liberty)
            except reader.LibertyError as error:
                raise KitError(str(error)) from error
        return self._shipped_text

    def grid(self, cell, output):
        """Slew and bare load index points of one output pin of a cell.

        The slews come from the first table of the pin's first timing group. The loads
        come from the first table of its first internal_power group, whose index is
        the load capacitor alone even where the timing index adds the pin's own
        capacitance. Only index vectors are read; they place the grid, they are no values.
        """
        name = self.full_name(cell)
        try:
            shipped = reader.parse_cells(self.shipped_text(), [name], self.shipped_liberty)
            pin = shipped.cell(name).pin(output)
        except reader.LibertyError as error:
            raise KitError(f"{cell}: the shipped Liberty cannot give a grid: {error}") from error
        if not pin.timing or not pin.timing[0].tables or not pin.power or not pin.power[0].tables:
            raise KitError(f"{cell} {output}: the shipped pin lacks a timing or internal_power table")
        slews = next(iter(pin.timing[0].tables.values())).slews
        loads = next(iter(pin.power[0].tables.values())).loads
        if not len(slews) or not len(loads):
            raise KitError(f"{cell} {output}: the first timing table has no slew index or the first "
                           "internal_power table no load index")
        return [float(slew) for slew in slews], bare_loads(pin, [float(load) for load in loads], f"{cell} {output}")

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
        ports = None
        with open(self.netlist, errors="replace") as netlist:
            for line in netlist:
                words = line.split()

                # Take the ports of continuation lines too, as a long port list wraps
                if ports is not None:
                    if not line.lstrip().startswith("+"):
                        return ports
                    ports += line.lstrip()[1:].split()
                elif len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                    ports = words[2:]
        if ports is not None:
            return ports
        raise KitError(f"{name}: no .subckt line in {self.netlist}")
