"""Timing model of a cell"""

from dataclasses import dataclass, field

import numpy as np

from emrix import measure


@dataclass
class Table:
    """One Liberty table: values indexed by input_net_transition (ns) and load (pF)."""

    kind: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"{self.kind}: values {self.values.shape} do not fit the index "
                             f"{len(self.index_1)} by {len(self.index_2)}")


@dataclass
class TimingGroup:
    arc: object
    tables: dict = field(default_factory=dict)


@dataclass
class PinModel:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    timing: list = field(default_factory=list)

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class CellModel:
    name: str
    full_name: str
    area: float
    pins: dict


def pin_charge_point(grid):
    """Grid point whose input charge gives the pin capacitance: middle slew, least load."""
    return len(grid.slews) // 2, 0


def build_cell(cell, kit, header, grid, arcs, results):
    """Tables per timing group and capacitance per input pin from the arc runs."""
    pins = {}
    for name, pin in cell.pins.items():
        pins[name] = PinModel(
            name=name,
            direction=pin.direction,
            function=pin.function.text if pin.function else None,
            three_state=pin.three_state.text if pin.three_state else None,
        )

    charge_row, charge_column = pin_charge_point(grid)
    for arc in arcs:
        points = results[arc.label]["points"]
        group = TimingGroup(arc)
        for input_edge in ("rise", "fall"):
            tables = measure.point_tables(points, grid, input_edge)
            output_edge = arc.output_edge(input_edge)
            group.tables[f"cell_{output_edge}"] = Table(
                f"cell_{output_edge}", grid.slews, grid.loads, measure.delay_ns(tables["delay"]))
            group.tables[f"{output_edge}_transition"] = Table(
                f"{output_edge}_transition", grid.slews, grid.loads,
                measure.slew_ns(tables["transition"], header.slew_derate))

            # take the worst side state for the pin
            capacitance = measure.pin_capacitance_pf(
                tables["pin_charge"][charge_row, charge_column], input_edge, header.vdd).item()
            pin = pins[arc.related_pin]
            attribute = f"{input_edge}_capacitance"
            if getattr(pin, attribute) is None or capacitance > getattr(pin, attribute):
                setattr(pin, attribute, capacitance)
        pins[arc.output].timing.append(group)

    for pin in pins.values():
        if pin.direction == "input" and (pin.rise_capacitance is None or pin.fall_capacitance is None):
            raise measure.MeasureError(f"{cell.name} {pin.name}: no arc measured its capacitance")
    return CellModel(cell.name, kit.full_name(cell.name), kit.area(cell.name), pins)
