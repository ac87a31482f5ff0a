"""Measurements from arc runs"""

import math
import re

import numpy as np

class MeasureError(Exception):
    pass


def grid_position(value, grid, scale, what):
    """Position of a deck value in a grid given in library units."""
    for position, point in enumerate(grid):
        if math.isclose(value, point * scale, rel_tol=1e-5):
            return position
    raise MeasureError(f"{what} {value:g} is not a grid point")


def point_tables(points, grid, edge, names=("cell_delay", "transition", "pin_charge")):
    """Arrays (slew by load) of the named measures of one input edge.

    Every grid point must have exactly one measured point with every name.
    """
    shape = (len(grid.slews), len(grid.loads))
    tables = {name: np.full(shape, np.nan) for name in names}
    seen = np.zeros(shape, dtype=int)
    for point in points:
        if point["edge"] != edge:
            continue
        values = point["values"]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"point {point['index']}: no measure {', '.join(missing)}")
        row = grid_position(point["slew"], grid.slews, 1e-9, "slew")
        column = grid_position(point["load"], grid.loads, 1e-12, "load")
        seen[row, column] += 1
        for name in names:
            tables[name][row, column] = values[name]
    if (seen != 1).any():
        missing = int((seen == 0).sum())
        repeated = int((seen > 1).sum())
        raise MeasureError(f"{edge} edge: {missing} grid points missing, {repeated} measured twice")
    for name, table in tables.items():
        if not np.isfinite(table).all():
            raise MeasureError(f"{edge} edge: {name} is not finite everywhere")
    return tables


def delay_ns(seconds):
    return np.asarray(seconds) * 1e9


def slew_ns(seconds, derate):
    """Measured threshold-to-threshold time as a Liberty slew."""
    transition = np.asarray(seconds) / derate
    if (transition <= 0).any():
        raise MeasureError("a transition time is zero or negative")
    return transition * 1e9


def pin_capacitance_pf(charge, edge, vdd):
    """Charge delivered into the pin over the swing, in pF.

    ngspice counts a source's current positive into its + terminal, so the charge
    the ramp source delivers is minus its integral on a rise and plus on a fall.
    """
    delivered = -charge if edge == "rise" else charge
    delivered = np.asarray(delivered)
    if (delivered <= 0).any():
        raise MeasureError(f"{edge} edge: the pin drew no charge from its source")
    return delivered / vdd * 1e12


def receiver_capacitance_pf(charge, edge, step, vdd):
    """Charge delivered into the pin over one half of its edge, over that half's voltage step.

    step is the share of VDD that the half spans.
    """
    delivered = np.asarray(-charge if edge == "rise" else charge)
    if not np.isfinite(delivered).all() or (delivered <= 0).any():
        raise MeasureError(f"{edge} edge: a receiver window drew no charge from its source")
    return delivered / (step * vdd) * 1e12


# Power

# Prefixes of the header's power, voltage and load units
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT = re.compile(r"^\s*([0-9.]+(?:e[+-]?[0-9]+)?)?\s*([munpf]?)(w|v|f)\s*$", re.IGNORECASE)

# Where the output rises, the supply must deliver the load's charge at the largest
# load less at most this share of it; an edge swapped with its opposite delivers none
SENSE_SHARE = 0.05


def unit_si(text, base, what):
    """SI value of a header unit such as 1nW, 1V or pf, whose base letter is w, v or f."""
    match = UNIT.match(str(text).strip('"'))
    if not match or match.group(3).lower() != base:
        raise MeasureError(f"{what} {text!r} is not a unit of {dict(w='power', v='voltage', f='capacitance')[base]}")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * PREFIXES[match.group(2).lower()]


def leakage_unit_watts(header):
    return unit_si(header.attributes["leakage_power_unit"], "w", "leakage_power_unit")


def energy_unit_joules(header):
    """The unit of internal_power tables: the capacitive_load_unit times the voltage_unit squared."""
    value, unit = header.attributes["capacitive_load_unit"]
    farads = float(value) * unit_si(unit, "f", "capacitive_load_unit")
    volts = unit_si(header.attributes["voltage_unit"], "v", "voltage_unit")
    return farads * volts * volts


def leakage_watts(supply_current, vdd):
    """Power that the supplies deliver at DC.

    ngspice counts a source's current positive into its + terminal, so a supply
    that delivers has a negative branch current.
    """
    current = np.asarray(supply_current, dtype=float)
    if not np.isfinite(current).all() or (current >= 0).any():
        raise MeasureError(f"a leakage state drew no current from the supplies: {current}")
    return -current * vdd


def supply_energy(supply_charge, vdd):
    """Energy drawn from the power supplies over a window: VDD times the charge they delivered."""
    charge = np.asarray(supply_charge, dtype=float)
    if not np.isfinite(charge).all():
        raise MeasureError("a supply charge is not finite")
    return -charge * vdd


def leakage_energy(before, after, start, middle, stop):
    """Energy that the leakage of the state before the edge draws up to its middle, and the state after beyond it.

    before and after are in watts, the times in seconds.
    """
    middle, stop = np.asarray(middle, dtype=float), np.asarray(stop, dtype=float)
    if (middle <= start).any() or (stop <= middle).any():
        raise MeasureError("a window does not hold the middle of its input edge")
    return before * (middle - start) + after * (stop - middle)


def load_energy(load_charge, output_edge, vdd, scale=1.0):
    """Energy that the supply carried into the load: VDD times the load's charge on a rising output.

    On a falling output the load gives its charge to ground and the supply carries
    none. The load's charge must have the sign of the output's edge. scale takes
    the charge of the deck's load to that of the written index, where the index
    carries the pin's own capacitance as well.
    """
    charge = np.asarray(load_charge, dtype=float)
    if not np.isfinite(charge).all():
        raise MeasureError("a load charge is not finite")
    if output_edge == "rise":
        if (charge <= 0).any():
            raise MeasureError("a rising output's load took no charge")
        return charge * vdd * scale
    if (charge >= 0).any():
        raise MeasureError("a falling output's load gave no charge")
    return np.zeros_like(charge)


def check_sense(supply, leakage, load, what):
    """The supply of a rising output must carry the load's charge at the largest load.

    The arrays are slew by load; a falling output has no load energy and passes.
    """
    drawn = (np.asarray(supply) - np.asarray(leakage))[:, -1]
    carried = np.asarray(load)[:, -1]
    short = carried > 0
    if (drawn[short] < (1 - SENSE_SHARE) * carried[short]).any():
        worst = np.argmin(np.where(short, drawn - carried, np.inf))
        raise MeasureError(f"{what}: the supplies delivered {drawn[worst]:.4g} J where the load took "
                           f"{carried[worst]:.4g} J at the largest load; the edges of the run and the table differ")
