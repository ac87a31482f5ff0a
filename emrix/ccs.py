"""CCS driver vectors"""

import math
import re
from dataclasses import dataclass

import numpy as np

MAX_KNOTS = 40
CHARGE_BOUND = 0.005
CROSSING_BOUND = 0.005
CROSSING_FLOOR = 0.3e-12
LEVELS = (0.2, 0.5, 0.8)
START_FRACTION = 0.01

# Points of a vector's current between its first and last time, for its crossings
RESAMPLED = 4001


CURRENT_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
CURRENT_UNIT = re.compile(r"^\s*(1|10|100)\s*([munp]?)A\s*$")


class CcsError(Exception):
    pass


def current_unit_amperes(text):
    """Amperes in one current_unit of a Liberty header, such as "1mA" or "1uA"."""
    match = CURRENT_UNIT.match(str(text).strip('"'))
    if not match:
        raise CcsError(f"current_unit {text!r} is not one of 1, 10 or 100 A, mA, uA, nA or pA")
    return float(match.group(1)) * CURRENT_PREFIXES[match.group(2)]


@dataclass
class Vector:
    """One output_current vector in seconds and amperes, with its grid point."""

    slew: float
    load: float
    reference_time: float
    times: np.ndarray
    currents: np.ndarray


def charge(times, currents):
    """Trapezoidal integral of a current."""
    return float(np.trapezoid(currents, times))


def cumulative(times, currents):
    """Charge delivered up to each sample."""
    steps = np.diff(times) * (currents[1:] + currents[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def rebuilt_voltage(times, currents, capacitance, start_level):
    """Output voltage of a capacitor charged by the current, from its starting level."""
    return start_level + cumulative(times, currents) / capacitance


def crossing(times, voltage, level):
    """First time the voltage passes a level, by linear interpolation."""
    rising = voltage[-1] > voltage[0]
    above = voltage >= level if rising else voltage <= level
    if not above.any() or above[0]:
        raise CcsError(f"the rebuilt voltage does not pass {level:.4g} V")
    index = int(np.argmax(above))
    t0, t1 = times[index - 1], times[index]
    v0, v1 = voltage[index - 1], voltage[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(times, currents, capacitance, vdd, rising):
    start = 0.0 if rising else vdd
    voltage = rebuilt_voltage(times, currents, capacitance, start)
    return [crossing(times, voltage, level * vdd if rising else (1 - level) * vdd) for level in LEVELS]


def vector_times(times, currents, capacitance, vdd, rising, reference_time):
    """Delay and 20 to 80% time of the voltage that a vector drives into its capacitance.

    The current, a line between knots, is resampled finely before it is integrated.
    The voltage is a parabola between knots, so a line between the knots' voltages
    would misplace the crossings of a vector with few knots.
    """
    times = np.asarray(times, dtype=float)
    fine = np.union1d(times, np.linspace(times[0], times[-1], RESAMPLED))
    first, middle, last = crossings(fine, np.interp(fine, times, np.asarray(currents, dtype=float)),
                                    capacitance, vdd, rising)
    return middle - reference_time, last - first


def step_means(times, voltages, currents):
    """Mean current of each time step, placed at the step's middle.

    The trapezoidal rule makes a capacitor's current alternate about its mean from
    step to step. The mean of two samples is the charge of the step over its length.
    """
    middle = (times[1:] + times[:-1]) / 2
    return middle, (voltages[1:] + voltages[:-1]) / 2, (currents[1:] + currents[:-1]) / 2


def window(times, voltages, currents, vdd, rising):
    """Samples from the first above 1% of the peak current until the output has settled within 1%.

    The current is taken in the edge's own direction, so the charge that the input
    couples the other way at its start stays out.
    """
    signed = currents if rising else -currents
    peak = np.max(signed)
    if peak <= 0:
        raise CcsError("the load current never flows in the edge's direction")
    first = int(np.argmax(signed > START_FRACTION * peak))

    # Start no earlier than the output's return from beyond its starting rail. The
    # input couples charge that lifts the output past the rail before it turns, and
    # a vector integrated from the rail must not carry that charge.
    beyond = voltages < 0 if rising else voltages > vdd
    middle = voltages >= vdd / 2 if rising else voltages <= vdd / 2
    if middle.any():
        before = np.nonzero(beyond[: int(np.argmax(middle))])[0]
        if len(before):
            first = max(first, int(before[-1]))
    settled = voltages >= (1 - START_FRACTION) * vdd if rising else voltages <= START_FRACTION * vdd
    unsettled = np.nonzero(~settled)[0]
    if not len(unsettled) or unsettled[-1] + 1 >= len(times):
        raise CcsError("the output does not settle within 1% of its rail in the run")
    last = int(unsettled[-1]) + 1
    if last <= first:
        raise CcsError("the window of the load current is empty")
    return slice(first, last + 1)


def from_rail(times, voltages, currents, vdd, rising):
    """Move a window's first sample, where it lies beyond the starting rail, to the rail crossing."""
    rail = 0.0 if rising else vdd
    beyond = voltages[0] < rail if rising else voltages[0] > rail
    if not beyond or len(times) < 2:
        return times, currents
    share = (rail - voltages[0]) / (voltages[1] - voltages[0])
    times, currents = times.copy(), currents.copy()
    times[0] = times[0] + share * (times[1] - times[0])
    currents[0] = currents[0] + share * (currents[1] - currents[0])
    return times, currents


def crossing_bounds(full_times, reference_time):
    """Allowed move of the 20, 50 and 80% crossings: 0.5% of the span each one times, or 0.3 ps.

    The 50% crossing times the delay from the reference time. The 20 and 80%
    crossings time the slew, so each is held to its span from the 50% crossing; a
    crossing held to its time from the input would let a slow input's 20 to 80%
    time move by 5 ps.
    """
    first, middle, last = full_times
    spans = (middle - first, middle - reference_time, last - middle)
    return [max(CROSSING_BOUND * abs(span), CROSSING_FLOOR) for span in spans]


def worst_error(full, reduced, reference_time):
    """The largest of the charge and crossing errors, each over its bound; every bound holds up to 1."""
    full_charge, full_times = full
    reduced_charge, reduced_times = reduced
    errors = [abs(reduced_charge - full_charge) / (CHARGE_BOUND * abs(full_charge))]
    errors += [abs(reduced_time - full_time) / bound for full_time, reduced_time, bound
               in zip(full_times, reduced_times, crossing_bounds(full_times, reference_time))]
    return max(errors)


def within(full, reduced, reference_time):
    """Charge and the 20, 50 and 80% crossings within their bounds."""
    return worst_error(full, reduced, reference_time) <= 1


def moved(knots, position, error):
    """The knots with one moved to the sample between its neighbours that leaves the least worst error."""
    samples = range(knots[position - 1] + 1, knots[position + 1])
    if len(samples) < 2:
        return knots
    best = min(samples, key=lambda sample: error(knots[:position] + [sample] + knots[position + 1:]))
    return knots[:position] + [best] + knots[position + 1:]


def thinned(knots, error, max_knots):
    """Take knots out until max_knots are left; raise when no knot can go.

    Each round takes out the knot that leaves the least worst error once the two
    knots beside the gap have moved to their best samples, among those whose
    removal keeps every bound.
    """
    while len(knots) > max_knots:
        best = None
        for position in range(1, len(knots) - 1):
            trial = knots[:position] + knots[position + 1:]
            for neighbour in (position - 1, position):
                if 0 < neighbour < len(trial) - 1:
                    trial = moved(trial, neighbour, error)
            worst = error(trial)
            if worst <= 1 and (best is None or worst < best[0]):
                best = (worst, trial)
        if best is None:
            raise CcsError(f"the waveform needs more than {max_knots} points: it holds {len(knots)}, "
                           "none of which can go")
        knots = best[1]
    return knots


def select_knots(times, currents, capacitance, vdd, rising, reference_time, max_knots=MAX_KNOTS):
    """Fewest samples that keep the charge and crossings within bounds, at most max_knots.

    The reduced current is a line between knots, and the first and last samples are
    always knots. Each step splits the span between knots whose area between the
    full and the reduced current is largest, at the sample it misses most, so that
    the knots follow the current's shape. Knots that the bounds can spare are then
    dropped. Where more than max_knots are left, knots are taken out one at a time
    as thinned() does, and a waveform that still needs more raises.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    full = (charge(times, currents), crossings(times, currents, capacitance, vdd, rising))

    def error(knots):
        reduced_currents = np.interp(times, times[knots], currents[knots])
        try:
            reduced = (charge(times, reduced_currents),
                       crossings(times, reduced_currents, capacitance, vdd, rising))
        except CcsError:
            return math.inf
        return worst_error(full, reduced, reference_time)

    knots = [0, len(times) - 1]
    while error(knots) > 1:
        reduced_currents = np.interp(times, times[knots], currents[knots])

        # split the span with the largest area of error
        misses = np.abs(currents - reduced_currents)
        area = cumulative(times, misses)
        spans = [(area[last] - area[first], first, last) for first, last in zip(knots[:-1], knots[1:])
                 if last - first > 1]
        _, first, last = max(spans)
        knots = sorted(knots + [first + 1 + int(np.argmax(misses[first + 1:last]))])

    # drop each knot in turn that the bounds can spare
    for knot in list(knots[1:-1]):
        trial = [other for other in knots if other != knot]
        if error(trial) <= 1:
            knots = trial
    return np.array(thinned(knots, error, max_knots))


def build_vector(point, grid_slew, grid_load, capacitance, vdd, rising, reference_time, scale=1.0):
    """Reduce one point's load current to a vector.

    capacitance is the total load the vector is written against; scale multiplies
    the deck current where the index carries the pin's own capacitance too.
    """
    wave = point["wave"].astype(float)
    times, voltages, currents = step_means(wave[:, 0], wave[:, 1], wave[:, 2] * scale)
    span = window(times, voltages, currents, vdd, rising)
    times, currents = from_rail(times[span], voltages[span], currents[span], vdd, rising)
    knots = select_knots(times, currents, capacitance, vdd, rising, reference_time)
    return Vector(grid_slew, grid_load, reference_time, times[knots], currents[knots])
