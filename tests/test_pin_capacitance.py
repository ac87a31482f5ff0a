"""Input pin capacitance by edge and over the swing"""

import math
from pathlib import Path

import pytest

from emrix import decks, model
from emrix.cells import load_cell

ROOT = Path(__file__).resolve().parent.parent


def charges(rise_threshold, rise_swing, fall_threshold, fall_swing):
    return {"rise": {"threshold": rise_threshold, "swing": rise_swing},
            "fall": {"threshold": fall_threshold, "swing": fall_swing}}


@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_largest_of_each_edge_and_kind_in_both_orders(order):
    print(f"\nmodel: the largest capacitance of each edge and kind, {order}", flush=True)
    small, large = charges(0.020, 0.017, 0.013, 0.018), charges(0.021, 0.016, 0.012, 0.019)
    states = [large, small] if order == "first larger" else [small, large]
    pin = model.PinModel("A", "input")
    for state in states:
        model.take_largest_capacitance(pin, state)

    # each attribute takes its own largest, whichever state gives it
    assert (pin.rise_capacitance, pin.fall_capacitance) == (0.021, 0.013)
    assert (pin.rise_swing_capacitance, pin.fall_swing_capacitance) == (0.017, 0.019)
    assert math.isclose(pin.capacitance, 0.018)


def test_timing_group_takes_the_first_window_at_the_pin_charge_point(kit):
    print("\nmodel: rise_capacitance is receiver_capacitance1 at the middle slew and least load", flush=True)
    header = kit.header()
    (arc,) = load_cell(ROOT / "cells" / "clkinv_8.toml", kit.supplies).timing_arcs()
    grid = decks.Grid([0.05, 0.2, 0.8], [0.001, 0.01])

    # records whose charges differ at every point and edge
    points = []
    for edge, sign in (("rise", -1.0), ("fall", 1.0)):
        for row, slew in enumerate(grid.slews):
            for column, load in enumerate(grid.loads):
                scale = 1 + 0.1 * (3 * row + column) + (0.05 if edge == "fall" else 0.0)
                points.append({"index": len(points), "edge": edge, "slew": slew * 1e-9, "load": load * 1e-12,
                               "values": {"cell_delay": 1e-11 * scale, "transition": 2e-11 * scale,
                                          "pin_charge": sign * 18e-15 * scale,
                                          "receiver_charge1": sign * 0.3 * 1.8 * 20e-15 * scale,
                                          "receiver_charge2": sign * 0.3 * 1.8 * 15e-15 * scale}})
    assert model.pin_charge_point(grid) == (1, 0)
    group, charges = model.timing_group(arc, points, grid, header)

    # the point at (1, 0) scales every charge by 1.3, and 1.35 on the fall edge
    for edge, scale in (("rise", 1.3), ("fall", 1.35)):
        print(f"  {edge}: {charges[edge]['threshold'] * 1e3:.4f} fF to the delay threshold, "
              f"{charges[edge]['swing'] * 1e3:.4f} fF over the swing", flush=True)
        assert math.isclose(charges[edge]["threshold"], 0.020 * scale, rel_tol=1e-9)
        assert math.isclose(charges[edge]["swing"], 0.018 * scale / 1.8, rel_tol=1e-9)
        table = group.tables[f"receiver_capacitance1_{edge}"].values
        assert charges[edge]["threshold"] == table[1, 0] and len(set(table.ravel())) == table.size
