"""Timing model of a cell"""

import math
from dataclasses import dataclass, field

import numpy as np

from emrix import ccs, decks, measure
from emrix.cells import when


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
class PowerGroup:
    """Energy tables of one internal_power group by edge, in the header's energy unit.

    An output's group shares the index, related_pin and when of its timing groups;
    an input's group has a slew index alone, and neither related_pin nor when.
    """

    related_pin: str = None
    when: str = ""
    tables: dict = field(default_factory=dict)


@dataclass
class LeakageState:
    """Leakage of one state of the cell's inputs, in the header's leakage_power_unit."""

    when: str
    value: float


@dataclass
class PowerRuns:
    """Labels of the power runs of one cell.

    states lists the input states of the leakage deck in its order, disable maps
    each disable group's label to its energy run, and inputs maps each input pin
    that can switch without moving an output to the side state and the label of
    its run.
    """

    leakage: str
    states: list
    disable: dict = field(default_factory=dict)
    inputs: dict = field(default_factory=dict)


@dataclass
class PinModel:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    rise_swing_capacitance: float = None
    fall_swing_capacitance: float = None
    own_capacitance: float = None
    timing: list = field(default_factory=list)
    receiver: dict = field(default_factory=dict)
    power: list = field(default_factory=list)
    max_capacitance: object = None
    max_transition: object = None

    @property
    def capacitance(self):
        """Mean charge over swing of the two edges, which a power tool takes for switching energy."""
        return (self.rise_swing_capacitance + self.fall_swing_capacitance) / 2


@dataclass
class CellModel:
    name: str
    full_name: str
    area: float
    pins: dict
    leakage: list = field(default_factory=list)

    @property
    def cell_leakage_power(self):
        """Mean leakage over the states, or None where the cell has none."""
        if not self.leakage:
            return None
        return float(np.mean([state.value for state in self.leakage]))


def add_pin_capacitance(pin, capacitance):
    """Give an output pin its own capacitance and write every load index as the total.

    OpenSTA adds a driver pin's capacitance to its net, so a table must be read at
    the deck's load capacitor plus that capacitance.
    """
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise measure.MeasureError(f"{pin.name}: own capacitance {capacitance} pF is not positive")
    pin.own_capacitance = capacitance
    for group in pin.timing + pin.power:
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


def take_largest_capacitance(pin, charges):
    """Keep on an input pin the largest capacitance of each edge and kind over its side states."""
    for input_edge, capacitance in charges.items():
        for attribute, value in ((f"{input_edge}_capacitance", capacitance["threshold"]),
                                 (f"{input_edge}_swing_capacitance", capacitance["swing"])):
            if getattr(pin, attribute) is None or value > getattr(pin, attribute):
                setattr(pin, attribute, value)


def timing_group(arc, points, grid, header):
    """Tables of one timing group, and the pin capacitances of each input edge.

    At the pin charge point each edge gives the charge from the slew threshold it crosses
    first to the delay threshold over that step, which is receiver_capacitance1 there and
    becomes rise_capacitance or fall_capacitance, and the charge over the whole swing, in pF.
    """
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
        charges[input_edge] = {
            "threshold": float(group.tables[f"receiver_capacitance1_{input_edge}"].values[charge_row, charge_column]),
            "swing": measure.pin_capacitance_pf(tables["pin_charge"][charge_row, charge_column], input_edge,
                                                header.vdd).item(),
        }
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


def state_key(cell, state):
    """Levels of a full input state in the order of the cell's inputs."""
    if sorted(state) != sorted(cell.inputs):
        raise measure.MeasureError(f"{cell.name}: state {state} does not set exactly the inputs {cell.inputs}")
    return tuple(int(state[pin]) for pin in cell.inputs)


def leakage_power(cell, runs, results, header):
    """Leakage in watts of each input state, by state key, from the cell's leakage run.

    Each state line must echo the input levels that the deck was rendered with.
    """
    points = results[runs.leakage]["points"]
    if [point["index"] for point in points] != list(range(len(runs.states))):
        raise measure.MeasureError(f"{runs.leakage}: {len(points)} states where {len(runs.states)} were run")
    leakage = {}
    for point, state in zip(points, runs.states):
        values = point["values"]
        missing = [name for name in [*cell.inputs, "supply_current"] if name not in values]
        if missing:
            raise measure.MeasureError(f"{runs.leakage} state {point['index']}: no {', '.join(missing)}")
        for pin in cell.inputs:
            if not math.isclose(values[pin], header.vdd * state[pin], abs_tol=1e-6):
                raise measure.MeasureError(f"{runs.leakage} state {point['index']}: {pin} at {values[pin]} V, "
                                           f"not at level {state[pin]}")
        leakage[state_key(cell, state)] = measure.leakage_watts(values["supply_current"], header.vdd).item()
    return leakage


def edge_states(cell, side, related, input_edge):
    """State keys before and after an input edge."""
    low, high = state_key(cell, {**side, related: 0}), state_key(cell, {**side, related: 1})
    return (low, high) if input_edge == "rise" else (high, low)


def energy(cell, side, related, input_edge, output_edge, points, grid, header, leakage, label, own_capacitance=0.0):
    """Internal energy (J) of each point of one input edge, slew by load.

    That is the energy drawn from the power supplies over the run's window, less
    the leakage of the states before and after the edge over the same window, less
    the energy that the supply carried into the load where the output rises. An
    output_edge of None marks a run whose load takes no charge from the supplies.
    Where the written index adds the pin's own capacitance (pF) to the deck's load,
    the load's energy is that of the whole index, as for the vectors.
    """
    names = ("supply_charge", "energy_stop") + (("load_charge",) if output_edge else ())
    tables = measure.point_tables(points, grid, input_edge, names)
    before, after = (leakage[key] for key in edge_states(cell, side, related, input_edge))
    middle = np.array([[reference_time(slew * 1e-9, input_edge, header)] for slew in grid.slews])
    supply = measure.supply_energy(tables["supply_charge"], header.vdd)
    drawn = measure.leakage_energy(before, after, decks.START, middle, tables["energy_stop"])
    if output_edge is None:
        return supply - drawn
    loads = np.asarray(grid.loads, dtype=float)
    load = measure.load_energy(tables["load_charge"], output_edge, header.vdd, (loads + own_capacitance) / loads)
    measure.check_sense(supply, drawn, load, f"{label} {input_edge}")
    return supply - drawn - load


def check_driven(points, level, vdd, label):
    """The output of a disable energy run must start at its driven rail."""
    for point in points:
        start = point["values"].get("output_start")
        if start is None or not math.isfinite(start):
            raise measure.MeasureError(f"{label} point {point['index']}: no output_start")
        if abs(start - level * vdd) > decks.SETTLED_FRACTION * vdd:
            raise measure.MeasureError(f"{label} point {point['index']}: the output starts at {start} V, "
                                       f"not at its driven level {level * vdd} V")


def output_power(cell, arcs, results, grids, header, leakage, runs, own=None):
    """internal_power groups of each output, one for each related pin and when.

    The enable and the disable group of one state share a power group, the one
    filling the table of its output edge, as the kits write them. own gives the
    own capacitance (pF) of each output whose index carries it.
    """
    own = own or {}
    unit = measure.energy_unit_joules(header)
    groups = {}
    for arc in arcs:
        grid = grids[arc.output]
        if arc.timing_type == "three_state_disable":
            label = runs.disable[arc.label]
            points = results[label]["points"]
            check_driven(points, arc.level, header.vdd, label)
        else:
            label = arc.label
            points = results[label]["points"]
        key = (arc.output, arc.related_pin, arc.when)
        group = groups.setdefault(key, PowerGroup(arc.related_pin, arc.when))
        for input_edge in arc.edges:
            output_edge = arc.output_edge(input_edge)
            kind = f"{output_edge}_power"
            if kind in group.tables:
                raise measure.MeasureError(f"{arc.label}: a second {kind} for {arc.related_pin} when {arc.when!r}")
            charged = None if arc.timing_type == "three_state_disable" else output_edge
            values = energy(cell, arc.side, arc.related_pin, input_edge, charged, points, grid, header, leakage,
                            label, own.get(arc.output, 0.0))
            group.tables[kind] = Table(kind, grid.slews, grid.loads, values / unit)
    return groups


def input_power(cell, related, runs, results, grid, header, leakage):
    """internal_power group of an input from its run in a state where it moves no output."""
    unit = measure.energy_unit_joules(header)
    side, label = runs.inputs[related]
    slews = decks.Grid(list(grid.slews), [0.0])
    group = PowerGroup()
    for input_edge in ("rise", "fall"):
        values = energy(cell, side, related, input_edge, None, results[label]["points"], slews, header, leakage,
                        label)[:, 0]
        kind = f"{input_edge}_power"
        group.tables[kind] = Table(kind, grid.slews, [], values / unit)
    return group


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


def build_cell(cell, kit, header, grids, arcs, results, capacitance_labels=None, ccs_left_out=(), failures=None,
               power=None):
    """Tables per timing group and capacitance per pin from the runs of one cell.

    grids maps each output to its grid; capacitance_labels maps each three-state
    output to the labels of its driver-off capacitance runs. Groups named in
    ccs_left_out get no output_current vectors. Where a failures list is given, a
    group whose vectors cannot be built goes into it and the others carry on.
    power gives the labels of the cell's power runs; without it the cell carries
    no leakage and no internal_power.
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

        take_largest_capacitance(pins[arc.related_pin], charges)

    leakage = []
    if power is not None:
        # take leakage by state, then internal energy
        watts = leakage_power(cell, power, results, header)
        unit = measure.leakage_unit_watts(header)
        leakage = [LeakageState(when(state), watts[state_key(cell, state)] / unit) for state in power.states]
        for (output, _, _), group in output_power(cell, arcs, results, grids, header, watts, power, own).items():
            pins[output].power.append(group)
        for name in power.inputs:
            pins[name].power.append(input_power(cell, name, power, results, grids[cell.outputs[0]], header, watts))

    for output, capacitance in own.items():
        add_pin_capacitance(pins[output], capacitance)
    for pin in pins.values():
        if pin.direction == "input":
            pin.receiver = pin_receiver(pin.name, pins)

    for pin in pins.values():
        if pin.direction == "input" and None in (pin.rise_capacitance, pin.fall_capacitance,
                                                 pin.rise_swing_capacitance, pin.fall_swing_capacitance):
            raise measure.MeasureError(f"{cell.name} {pin.name}: no arc measured its capacitance")
    return CellModel(cell.name, kit.full_name(cell.name), kit.area(cell.name), pins, leakage)
