"""Liberty writer"""

import math
from dataclasses import dataclass

from emrix.ccs import current_unit_amperes
from emrix.kit import HEADER_ATTRIBUTES

INDENT = "    "

# pg_pin groups of every sky130 cell, whose wells are pins of their own
SKY130_SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}
PG_PINS = (
    ("VGND", {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"}),
    ("VNB", {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"}),
    ("VPB", {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"}),
    ("VPWR", {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"}),
)

# Supply name that OpenSTA's delay calculators read the voltage from
SUPPLY_NAME = "VDD"

PG_TYPES = {"power": "primary_power", "ground": "primary_ground"}

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")

# Template prefixes of the power tables, by the number of their indexes, and the
# variables of each template kind
POWER_PREFIXES = {1: "power_inputs", 2: "power_outputs"}
POWER_KINDS = ("rise_power", "fall_power")
VARIABLES = {
    "lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
    "power_lut_template": ("input_transition_time", "total_output_net_capacitance"),
}


@dataclass(frozen=True)
class Layout:
    """Where a kit's shipped Liberty places its power groups.

    leakage_first puts the leakage_power groups before the cell's area, power_last
    puts a pin's internal_power groups after its timing groups, and power_order
    gives the attributes and tables of an internal_power group in order.
    """

    leakage_first: bool
    power_last: bool
    power_order: tuple


# sky130 writes every group's attributes in alphabetical order, sg13g2 its own way
ALPHABETICAL = Layout(True, False, ("fall_power", "related_pin", "rise_power", "when"))
SG13G2 = Layout(False, True, ("related_pin", "when", "rise_power", "fall_power"))
LAYOUTS = {"sg13g2_stdcell": SG13G2}


def layout(library):
    """The power layout of a kit's cell library."""
    return LAYOUTS.get(library, ALPHABETICAL)


def number(value):
    """Seven significant digits."""
    text = f"{float(value):.7g}"
    return "0" if text == "-0" else text


def number_down(value):
    """Seven significant digits, rounded toward zero so that a limit never passes its table."""
    text = number(value)
    if abs(float(text)) > abs(value):
        digits = 6 - math.floor(math.log10(abs(value)))
        text = number(math.trunc(value * 10 ** digits) / 10 ** digits)
    return text


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class Writer:
    def __init__(self, templates=None):
        self.lines = []
        self.depth = 0
        self.templates = templates or {}

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, name, value):
        if isinstance(value, str):
            self.line(f'{name} : "{value}";')
        else:
            self.line(f"{name} : {number(value)};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def template_key(table):
    """Kind and indexes of a table as written, which pick its template."""
    if table.kind in POWER_KINDS:
        prefix = POWER_PREFIXES[2 if len(table.index_2) else 1]
    else:
        prefix = "receiver" if table.kind.startswith("receiver_capacitance") else "del"
    return prefix, tuple(number(value) for value in table.index_1), tuple(number(value) for value in table.index_2)


def template_kind(prefix):
    return "power_lut_template" if prefix.startswith("power") else "lu_table_template"


def template_names(keys):
    """One template name for each distinct set of indexes.

    A name gives the kind, the size and a count within that size, such as
    del_9x7_2 or power_outputs_9x7_1. The names come in order of kind, size and
    index values.
    """
    def order(key):
        prefix, first, second = key
        return prefix, len(first), len(second), [float(value) for value in first], [float(value) for value in second]

    names, counts = {}, {}
    for key in sorted(set(keys), key=order):
        prefix, first, second = key
        size = f"{len(first)}x{len(second)}" if second else f"{len(first)}"
        counts[(prefix, size)] = counts.get((prefix, size), 0) + 1
        names[key] = f"{prefix}_{size}_{counts[(prefix, size)]}"
    return names


class Supplies:
    """pg_pin groups and the supply names of signal pins, from a kit's supply pins and their roles."""

    def __init__(self, supplies=None):
        supplies = dict(SKY130_SUPPLIES if supplies is None else supplies)
        if supplies == SKY130_SUPPLIES:
            self.pg_pins = PG_PINS
            self.power, self.ground = "VPWR", "VGND"
            return

        # Cells with their bulk tied inside have one power and one ground pin
        power = [pin for pin, role in supplies.items() if role == "power"]
        ground = [pin for pin, role in supplies.items() if role == "ground"]
        if len(power) != 1 or len(ground) != 1 or len(supplies) != 2:
            raise ValueError(f"supplies {supplies}: expected the sky130 four or one power and one ground pin")
        self.power, self.ground = power[0], ground[0]
        self.pg_pins = tuple((pin, {"pg_type": PG_TYPES[supplies[pin]], "voltage_name": pin})
                             for pin in sorted(supplies))

    def voltages(self, vdd):
        """Supply voltage of each pg_pin's voltage_name."""
        return {pin: (vdd if pin == self.power or attributes.get("pg_type") == "nwell" else 0.0)
                for pin, attributes in self.pg_pins}


def library_name(header):
    return f"emrix_{header.library}"


def write_table(writer, table):
    if not len(table.index_1):
        writer.open(f'{table.kind} ("scalar")')
        writer.line(f'values("{number(table.values)}");')
        writer.close()
        return
    writer.open(f'{table.kind} ("{writer.templates[template_key(table)]}")')
    writer.line(f"index_1({quoted(table.index_1)});")
    if not len(table.index_2):
        writer.line(f"values({quoted(table.values)});")
        writer.close()
        return
    writer.line(f"index_2({quoted(table.index_2)});")
    rows = [quoted(row) for row in table.values]
    writer.line("values(" + (", \\\n" + INDENT * (writer.depth + 1)).join(rows) + ");")
    writer.close()


CURRENT_TEMPLATE = "ccs_current"


def write_vectors(writer, kind, vectors, amperes):
    """One output_current group, a vector per grid point, in ns and the header's current_unit."""
    writer.open(f"{kind} ()")
    for vector in vectors:
        writer.open(f'vector ("{CURRENT_TEMPLATE}")')
        writer.attribute("reference_time", vector.reference_time * 1e9)
        writer.line(f"index_1({quoted([vector.slew * 1e9])});")
        writer.line(f"index_2({quoted([vector.load * 1e12])});")
        writer.line(f"index_3({quoted(vector.times * 1e9)});")
        writer.line(f"values({quoted(vector.currents / amperes)});")
        writer.close()
    writer.close()


def write_timing(writer, group, amperes):
    arc = group.arc
    entries = [(kind, table) for kind, table in group.tables.items()]
    entries += [(kind, vectors) for kind, vectors in group.vectors.items()]
    entries += [("related_pin", arc.related_pin), ("timing_sense", arc.sense), ("timing_type", arc.timing_type)]
    if arc.side:
        entries += [("sdf_cond", arc.sdf_cond), ("when", arc.when)]
    writer.open("timing ()")
    for name, value in sorted(entries, key=lambda entry: entry[0]):
        if isinstance(value, str):
            writer.attribute(name, value)
        elif isinstance(value, list):
            write_vectors(writer, name, value, amperes)
        else:
            write_table(writer, value)
    writer.close()


def write_power(writer, group, layout):
    """One internal_power group, its attributes and tables in the kit's order."""
    entries = dict(group.tables)
    if group.related_pin:
        entries["related_pin"] = group.related_pin
    if group.when:
        entries["when"] = group.when
    unknown = set(entries) - set(layout.power_order)
    if unknown:
        raise ValueError(f"internal_power of {group.related_pin}: no place for {sorted(unknown)}")
    writer.open("internal_power ()")
    for name in layout.power_order:
        if name not in entries:
            continue
        if isinstance(entries[name], str):
            writer.attribute(name, entries[name])
        else:
            write_table(writer, entries[name])
    writer.close()


def write_power_groups(writer, pin, layout):
    for group in pin.power:
        write_power(writer, group, layout)


def write_limit(writer, name, limit):
    """A limit that limits.derive set; the writer never derives one."""
    if limit is None:
        raise ValueError(f"{name} was not derived")
    writer.line(f"/* set by {limit.kind} */")
    writer.line(f"{name} : {number_down(limit.value)};")


def write_pin(writer, pin, amperes, supplies, layout=ALPHABETICAL):
    """One pin, its internal_power groups in their alphabetical place or after everything else."""
    writer.open(f'pin ("{pin.name}")')
    if pin.direction == "input":
        writer.attribute("capacitance", pin.capacitance)
        writer.attribute("direction", "input")
        writer.attribute("fall_capacitance", pin.fall_capacitance)
        if not layout.power_last:
            write_power_groups(writer, pin, layout)
        write_limit(writer, "max_transition", pin.max_transition)
        if pin.receiver:
            writer.open("receiver_capacitance ()")
            for kind in sorted(pin.receiver):
                write_table(writer, pin.receiver[kind])
            writer.close()
        writer.attribute("related_ground_pin", supplies.ground)
        writer.attribute("related_power_pin", supplies.power)
        writer.attribute("rise_capacitance", pin.rise_capacitance)
    else:
        if pin.own_capacitance is not None:
            writer.attribute("capacitance", pin.own_capacitance)
        writer.attribute("direction", "output")
        writer.attribute("function", pin.function)
        if not layout.power_last:
            write_power_groups(writer, pin, layout)
        write_limit(writer, "max_capacitance", pin.max_capacitance)
        write_limit(writer, "max_transition", pin.max_transition)
        writer.attribute("power_down_function", f"(!{supplies.power} + {supplies.ground})")
        writer.attribute("related_ground_pin", supplies.ground)
        writer.attribute("related_power_pin", supplies.power)
        if pin.three_state:
            writer.attribute("three_state", pin.three_state)
        for group in pin.timing:
            write_timing(writer, group, amperes)
    if layout.power_last:
        write_power_groups(writer, pin, layout)
    writer.close()


def write_leakage(writer, cell):
    for state in cell.leakage:
        writer.open("leakage_power ()")
        writer.attribute("value", state.value)
        if state.when:
            writer.attribute("when", state.when)
        writer.close()


def write_cell(writer, cell, amperes, supplies, layout=ALPHABETICAL):
    writer.open(f'cell ("{cell.full_name}")')
    if layout.leakage_first:
        write_leakage(writer, cell)
    writer.attribute("area", cell.area)
    if cell.leakage:
        writer.attribute("cell_leakage_power", cell.cell_leakage_power)
    if not layout.leakage_first:
        write_leakage(writer, cell)
    for name, attributes in supplies.pg_pins:
        writer.open(f'pg_pin ("{name}")')
        for key, value in attributes.items():
            writer.attribute(key, value)
        writer.close()
    for name in sorted(cell.pins):
        write_pin(writer, cell.pins[name], amperes, supplies, layout)
    writer.close()


def write_header(writer, header, supplies):
    attributes = header.attributes
    writer.line("technology(\"cmos\");")
    writer.attribute("delay_model", "table_lookup")
    for name in UNIT_ATTRIBUTES:
        writer.attribute(name, attributes[name])
    load_value, load_unit = attributes["capacitive_load_unit"]
    writer.line(f'capacitive_load_unit({number(load_value)}, "{load_unit}");')
    writer.attribute("default_operating_conditions", header.operating_name)
    writer.open(f'operating_conditions ("{header.operating_name}")')
    for name, value in header.operating.items():
        writer.attribute(name, value)
    writer.close()

    # Give each template the indexes of its tables, since some readers take
    # a table's shape from its template alone
    for (prefix, first, second), name in writer.templates.items():
        kind = template_kind(prefix)
        writer.open(f'{kind} ("{name}")')
        writer.attribute("variable_1", VARIABLES[kind][0])
        if second:
            writer.attribute("variable_2", VARIABLES[kind][1])
        writer.line(f'index_1("{", ".join(first)}");')
        if second:
            writer.line(f'index_2("{", ".join(second)}");')
        writer.close()
    writer.open(f'output_current_template ("{CURRENT_TEMPLATE}")')
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "total_output_net_capacitance")
    writer.attribute("variable_3", "time")
    writer.close()
    for name, volts in header.voltage_map.items():
        writer.line(f'voltage_map("{name}", {number(volts)});')

    # Map every pg_pin's voltage_name that the shipped header leaves out
    for name, volts in supplies.voltages(header.vdd).items():
        if name not in header.voltage_map:
            writer.line(f'voltage_map("{name}", {number(volts)});')

    # Name the supply VDD as well, since OpenSTA's ccs_ceff looks up the
    # supply voltage under that name and stops without it
    if SUPPLY_NAME not in header.voltage_map and SUPPLY_NAME not in supplies.voltages(header.vdd):
        writer.line(f'voltage_map("{SUPPLY_NAME}", {number(header.vdd)});')

    for name in sorted(HEADER_ATTRIBUTES):
        if name in UNIT_ATTRIBUTES or name == "capacitive_load_unit":
            continue
        writer.attribute(name, attributes[name])


def library_text(header, cells, command, supplies=None, layout=ALPHABETICAL):
    """The whole library: header matched to the shipped one, then each cell.

    supplies maps the kit's supply pins to their roles; the default is sky130's four.
    layout places the power groups as the kit's shipped library does.
    """
    supplies = Supplies(supplies)
    keys = []
    for cell in cells:
        for pin in cell.pins.values():
            tables = [table for group in pin.timing + pin.power for table in group.tables.values()]
            keys += [template_key(table) for table in tables + list(pin.receiver.values()) if len(table.index_1)]
    writer = Writer(template_names(keys))
    writer.line(f"/* Generated by EMRIX with '{command}'. Do not edit. */")
    writer.open(f'library ("{library_name(header)}")')
    write_header(writer, header, supplies)
    amperes = current_unit_amperes(header.attributes["current_unit"])
    for cell in cells:
        write_cell(writer, cell, amperes, supplies, layout)
    writer.close()
    return writer.text()
