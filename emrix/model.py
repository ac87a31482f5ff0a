"""Timing model of a cell"""

import math
from dataclasses import dataclass, field

import numpy as np

from emrix import ccs, decks, measure


@dataclass
class Table:
    """One Liberty table: values indexed by input_net_transition (ns) and load (pF).

    A table with no index is a scalar. load_offset is the pin's own capacitance
    that index_2 carries on top of the deck's load capacitor.
    """

    kind: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    load_offset: float = 0.0

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if not len(self.index_1) and not len(self.index_2):
            if self.values.shape != ():
                raise ValueError(f"{self.kind}: a scalar table holds one value")
        elif not len(self.index_2):
            if self.values.shape != (len(self.index_1),):
                raise ValueError(f"{self.kind}: values {self.values.shape} do not fit the index {len(self.index_1)}")
        elif self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"{self.kind}: values {self.values.shape} do not fit the index "
                             f"{len(self.index_1)} by {len(self.index_2)}")


@dataclass
class TimingGroup:
    """Tables of one timing group; vectors maps output_current_rise or _fall to ccs.Vector lists."""

    arc: object
    tables: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)


@dataclass
class PinModel:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    own_capacitance: float = None
    timing: list = field(default_factory=list)
    receiver: dict = field(default_factory=dict)
    max_capacitance: object = None
    max_transition: object = None

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class CellModel:
    name: str
    full_name: str
    area: float
    pins: dict


def add_pin_capacitance(pin, capacitance):
    """Give an output pin its own capacitance and write every load index as the total.

    OpenSTA adds a driver pin's capacitance to its net, so a table must be read at
    the deck's load capacitor plus that capacitance.
    """
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise measure.MeasureError(f"{pin.name}: own capacitance {capacitance} pF is not positive")
    pin.own_capacitance = capacitance
    for group in pin.timing:
        for table in group.tables.values():
            if len(table.index_2):
                table.index_2 = table.index_2 + capacitance
                table.load_offset += capacitance


def pin_charge_point(grid):
    """Grid point whose input charge gives the pin capacitance: middle slew, least load."""
    return len(grid.slews) // 2, 0


def three_state_capacitance(results, labels, vdd):
    """Own capacitance of a three-state output with its driver off, worst side state.

    The mean of the largest rise and the largest fall charge over swing, in pF.
    """
    rise, fall = [], []
    for label in labels:
        points = {point["edge"]: point for point in results[label]["points"]}
        if set(points) != {"rise", "fall"}:
            raise measure.MeasureError(f"{label}: expected one rise and one fall charge")
        rise.append(measure.pin_capacitance_pf(points["rise"]["values"]["pin_charge"], "rise", vdd).item())
        fall.append(measure.pin_capacitance_pf(points["fall"]["values"]["pin_charge"], "fall", vdd).item())
    if not rise:
        raise measure.MeasureError("no capacitance run for a three-state output")
    return (max(rise) + max(fall)) / 2


def timing_group(arc, points, grid, header):
    """Tables of one timing group, and the pin charge of each input edge."""
    group = TimingGroup(arc)
    charges = {}
    charge_row, charge_column = pin_charge_point(grid)
    for input_edge in arc.edges:
        output_edge = arc.output_edge(input_edge)
        if arc.timing_type == "three_state_disable":
            tables = measure.point_tables(points, grid, input_edge, ("cell_delay", "pin_charge"))

            # A released output drives no edge of its own, so its transition is zero
            group.tables[f"{output_edge}_transition"] = Table(f"{output_edge}_transition", [], [], 0.0)
        else:
            tables = measure.point_tables(points, grid, input_edge, ("cell_delay", "transition", "pin_charge",
                                                                      "receiver_charge1", "receiver_charge2"))
            group.tables[f"{output_edge}_transition"] = Table(
                f"{output_edge}_transition", grid.slews, grid.loads,
                measure.slew_ns(tables["transition"], header.slew_derate))
        group.tables[f"cell_{output_edge}"] = Table(
            f"cell_{output_edge}", grid.slews, grid.loads, measure.delay_ns(tables["cell_delay"]))
        if arc.timing_type == "three_state_disable":
            tables.update(measure.point_tables(points, grid, input_edge, ("receiver_charge1", "receiver_charge2")))

        # receiver windows in time order, each over its own voltage step
        levels = header.thresholds(input_edge)
        steps = (abs(levels["input"] - levels["slew_first"]), abs(levels["slew_second"] - levels["input"]))
        for number, step in zip((1, 2), steps):
            kind = f"receiver_capacitance{number}_{input_edge}"
            group.tables[kind] = Table(kind, grid.slews, grid.loads, measure.receiver_capacitance_pf(
                tables[f"receiver_charge{number}"], input_edge, step, header.vdd))
        charges[input_edge] = measure.pin_capacitance_pf(
            tables["pin_charge"][charge_row, charge_column], input_edge, header.vdd).item()
    return group, charges


def reference_time(slew, input_edge, header):
    """Time in seconds at which a deck's input ramp crosses its delay threshold."""
    lower = header.pct("slew_lower_threshold_pct", input_edge)
    upper = header.pct("slew_upper_threshold_pct", input_edge)
    ramp = slew * header.slew_derate / (upper - lower)
    threshold = header.pct("input_threshold_pct", input_edge)
    return decks.START + ramp * (threshold if input_edge == "rise" else 1 - threshold)


def add_vectors(group, points, grid, header, own_capacitance=0.0):
    """Reduce the load current of every point of a group to an output_current vector.

    Where the index carries the pin's own capacitance, the deck's current is scaled
    up so that the vector delivers the charge of the whole index.
    """
    arc = group.arc
    for input_edge in arc.edges:
        output_edge = arc.output_edge(input_edge)
        vectors = []
        for point in sorted((point for point in points if point["edge"] == input_edge),
                            key=lambda point: (point["slew"], point["load"])):
            # write the grid's own index values, not the deck's rounded echo of them
            slew = grid.slews[measure.grid_position(point["slew"], grid.slews, 1e-9, "slew")] * 1e-9
            load = grid.loads[measure.grid_position(point["load"], grid.loads, 1e-12, "load")] * 1e-12
            total = load + own_capacitance * 1e-12
            try:
                vector = ccs.build_vector(point, slew, total, total, header.vdd, output_edge == "rise",
                                          reference_time(slew, input_edge, header), scale=total / load)
            except ccs.CcsError as error:
                raise ccs.CcsError(f"{arc.label} {input_edge} at slew {point['slew']:g} s, "
                                   f"load {point['load']:g} F: {error}") from error
            vectors.append(vector)
        if len(vectors) != len(grid.slews) * len(grid.loads):
            raise measure.MeasureError(f"{arc.label}: {len(vectors)} vectors for a "
                                       f"{len(grid.slews)} by {len(grid.loads)} grid")
        group.vectors[f"output_current_{output_edge}"] = vectors


RECEIVER_KINDS = tuple(f"receiver_capacitance{number}_{edge}" for number in (1, 2) for edge in ("rise", "fall"))


def pin_receiver(name, pins):
    """1-D receiver tables of an input pin: at each slew, the largest over its groups and loads."""
    receiver = {}
    for kind in RECEIVER_KINDS:
        tables = [group.tables[kind] for pin in pins.values() for group in pin.timing
                  if group.arc.related_pin == name and kind in group.tables]
        if not tables:
            raise measure.MeasureError(f"{name}: no timing group measured {kind}")
        slews = tables[0].index_1
        if any(not np.array_equal(table.index_1, slews) for table in tables):
            raise measure.MeasureError(f"{name}: the groups of {kind} differ in slew index")
        receiver[kind] = Table(kind, slews, [], np.max([table.values.max(axis=1) for table in tables], axis=0))
    return receiver


def build_cell(cell, kit, header, grids, arcs, results, capacitance_labels=None, ccs_left_out=(), failures=None):
    """Tables per timing group and capacitance per pin from the runs of one cell.

    grids maps each output to its grid; capacitance_labels maps each three-state
    output to the labels of its driver-off capacitance runs. Groups named in
    ccs_left_out get no output_current vectors. Where a failures list is given, a
    group whose vectors cannot be built goes into it and the others carry on.
    """
    pins = {}
    for name, pin in cell.pins.items():
        pins[name] = PinModel(
            name=name,
            direction=pin.direction,
            function=pin.function.text if pin.function else None,
            three_state=pin.three_state.text if pin.three_state else None,
        )

    own = {output: three_state_capacitance(results, labels, header.vdd)
           for output, labels in (capacitance_labels or {}).items()}
    for arc in arcs:
        points = results[arc.label]["points"]
        group, charges = timing_group(arc, points, grids[arc.output], header)
        if arc.timing_type != "three_state_disable" and arc.label not in ccs_left_out:
            try:
                add_vectors(group, points, grids[arc.output], header, own.get(arc.output, 0.0))
            except ccs.CcsError as error:
                if failures is None:
                    raise
                failures.append(str(error))
        pins[arc.output].timing.append(group)

        # take the worst side state for the pin
        pin = pins[arc.related_pin]
        for input_edge, capacitance in charges.items():
            attribute = f"{input_edge}_capacitance"
            if getattr(pin, attribute) is None or capacitance > getattr(pin, attribute):
                setattr(pin, attribute, capacitance)

    for output, capacitance in own.items():
        add_pin_capacitance(pins[output], capacitance)
    for pin in pins.values():
        if pin.direction == "input":
            pin.receiver = pin_receiver(pin.name, pins)

    for pin in pins.values():
        if pin.direction == "input" and (pin.rise_capacitance is None or pin.fall_capacitance is None):
            raise measure.MeasureError(f"{cell.name} {pin.name}: no arc measured its capacitance")
    return CellModel(cell.name, kit.full_name(cell.name), kit.area(cell.name), pins)
