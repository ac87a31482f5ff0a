"""Measurements from arc runs"""

import math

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
