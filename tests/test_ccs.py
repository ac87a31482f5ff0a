"""CCS vector and playback tests"""

import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from emrix import ccs, playback
from emrix.ccs import CcsError, cumulative
from emrix.playback import PlaybackError, VectorTable
from report_cases import proof_tree, report

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ccs"

VDD = 1.8

# bounds of a reduced vector
CHARGE_BOUND = 0.005
CROSSING_BOUND = 0.005
CROSSING_FLOOR = 0.3e-12
LEVELS = (0.2, 0.5, 0.8)

# two exponentials into 10 fF, 70% of the charge in the fast one
CAPACITANCE = 10e-15
FAST_SHARE = 0.7
FAST_TAU = 30e-12
SLOW_TAU = 90e-12
SAMPLE = 0.1e-12
REFERENCE = -20e-12

# staircase of alternating 10 ps steps sampled every 0.5 ps
STEP_SAMPLES = 20
STAIR_SAMPLE = 0.5e-12
HIGH = 1e-3
LOW = 0.3e-3

# Size each staircase load for a final level just under VDD. The mean current
# is 0.65 mA, so 40 steps deliver 260 fC and 60 steps 390 fC.
STAIR_40_CAPACITANCE = 144e-15
STAIR_60_CAPACITANCE = 216e-15
LARGE_LIMIT = 200

# relative agreement of floating-point hand calculations
EXACT = 1e-9


# Test waveforms

def exponential_charge(time):
    """Charge delivered by the two exponentials from zero until a time."""
    total = CAPACITANCE * VDD
    return total * (FAST_SHARE * (1 - math.exp(-time / FAST_TAU))
                    + (1 - FAST_SHARE) * (1 - math.exp(-time / SLOW_TAU)))


def bisect(function, target, low, high):
    """Time at which a rising function reaches a target, to well under a femtosecond."""
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def exponential_wave():
    """Samples of the two exponentials until the output settles within 1% of VDD."""
    total = CAPACITANCE * VDD
    end = bisect(exponential_charge, 0.99 * total, 0.0, 100 * SLOW_TAU)
    times = np.arange(0.0, end, SAMPLE)
    currents = total * (FAST_SHARE / FAST_TAU * np.exp(-times / FAST_TAU)
                        + (1 - FAST_SHARE) / SLOW_TAU * np.exp(-times / SLOW_TAU))
    return times, currents


def staircase(steps, opening=False):
    """Alternating high and low steps, and with opening one sample of the next step."""
    count = steps * STEP_SAMPLES + (1 if opening else 0)
    index = np.arange(count)
    currents = np.where((index // STEP_SAMPLES) % 2 == 0, HIGH, LOW)
    return index * STAIR_SAMPLE, currents


# Own integration of a piecewise-linear current

def linear_charge(times, currents):
    """Charge of a current that is a line between samples."""
    return sum((first + last) / 2 * (end - start)
               for start, end, first, last in zip(times[:-1], times[1:], currents[:-1], currents[1:]))


def linear_crossing(times, currents, target):
    """First time the charge of a piecewise-linear current reaches a target.

    Within a step the charge is quadratic in time, and the root is taken in the
    form that stays exact when the current is flat.
    """
    delivered = 0.0
    for start, end, first, last in zip(times[:-1], times[1:], currents[:-1], currents[1:]):
        length = end - start
        step = (first + last) / 2 * length
        if delivered + step >= target:
            need = target - delivered
            slope = (last - first) / length
            return start + 2 * need / (first + math.sqrt(first * first + 2 * slope * need))
        delivered += step
    raise AssertionError(f"the current never delivers {target:.4g} C")


def check_reduced(label, times, currents, knots, capacitance, full_charge, full_crossings, reference):
    """Assert the charge and crossing bounds of the knots by own integration."""
    knot_times, knot_currents = times[knots], np.abs(currents[knots])
    assert knots[0] == 0 and knots[-1] == len(times) - 1, f"{label}: the first and last samples are not knots"
    assert (np.diff(knots) > 0).all(), f"{label}: knots do not increase"

    charge = linear_charge(knot_times, knot_currents)
    charge_error = abs(charge - full_charge) / full_charge
    print(f"  {label}: {len(knots)} knots, charge off by {charge_error * 100:.3f}% "
          f"(bound {CHARGE_BOUND * 100:g}%)", flush=True)
    assert charge_error <= CHARGE_BOUND, f"{label}: charge off by {charge_error * 100:.3f}%"

    # The 50% crossing is held to its time from the reference, the 20 and 80% crossings to their span from it
    middle = full_crossings[1]
    for level, full_time in zip(LEVELS, full_crossings):
        reduced_time = linear_crossing(knot_times, knot_currents, level * capacitance * VDD)
        origin = reference if level == 0.5 else middle
        bound = max(CROSSING_BOUND * abs(full_time - origin), CROSSING_FLOOR)
        print(f"  {label}: {level:.0%} crossing at {full_time * 1e12:.3f} ps, reduced off by "
              f"{(reduced_time - full_time) * 1e12:+.4f} ps (bound {bound * 1e12:.4f} ps)", flush=True)
        assert abs(reduced_time - full_time) <= bound, f"{label}: {level:.0%} crossing out of bound"


def staircase_reference(times, currents, capacitance):
    full_charge = linear_charge(times, currents)
    crossings = [linear_crossing(times, currents, level * capacitance * VDD) for level in LEVELS]
    return full_charge, crossings


# Knot selection

def test_knots_of_two_exponentials():
    print("\nknots: two exponentials keep the charge and the 20, 50 and 80% crossings", flush=True)
    times, currents = exponential_wave()
    full_charge = exponential_charge(times[-1])
    full_crossings = [bisect(exponential_charge, level * CAPACITANCE * VDD, 0.0, times[-1]) for level in LEVELS]
    print(f"  {len(times)} samples over {times[-1] * 1e12:.1f} ps, crossings at "
          f"{', '.join(f'{time * 1e12:.3f}' for time in full_crossings)} ps", flush=True)

    for label, sign, rising in (("rise", 1.0, True), ("fall", -1.0, False)):
        knots = ccs.select_knots(times, sign * currents, CAPACITANCE, VDD, rising, REFERENCE)
        assert len(knots) <= ccs.MAX_KNOTS
        check_reduced(label, times, sign * currents, knots, CAPACITANCE, full_charge, full_crossings, REFERENCE)


def test_knots_just_inside_the_default_limit():
    print(f"\nknots: a 40-step staircase needs exactly {ccs.MAX_KNOTS} knots and passes the default limit",
          flush=True)
    assert ccs.MAX_KNOTS == 40
    times, currents = staircase(40)
    knots = ccs.select_knots(times, currents, STAIR_40_CAPACITANCE, VDD, True, REFERENCE)
    assert len(knots) == 40, f"the staircase needs {len(knots)} knots, expected 40"
    full_charge, full_crossings = staircase_reference(times, currents, STAIR_40_CAPACITANCE)
    check_reduced("40 steps", times, currents, knots, STAIR_40_CAPACITANCE, full_charge, full_crossings, REFERENCE)


def test_knots_past_the_greedy_limit():
    print("\nknots: a staircase whose greedy knots are 41 is thinned to the default limit of 40", flush=True)
    times, currents = staircase(40, opening=True)
    greedy = ccs.select_knots(times, currents, STAIR_40_CAPACITANCE, VDD, True, REFERENCE, max_knots=LARGE_LIMIT)
    print(f"  greedy knots: {len(greedy)} under a limit of {LARGE_LIMIT}", flush=True)
    assert len(greedy) == 41
    at_41 = ccs.select_knots(times, currents, STAIR_40_CAPACITANCE, VDD, True, REFERENCE, max_knots=41)
    assert list(at_41) == list(greedy)

    knots = ccs.select_knots(times, currents, STAIR_40_CAPACITANCE, VDD, True, REFERENCE)
    print(f"  at the default limit: {len(knots)} knots", flush=True)
    assert len(knots) <= ccs.MAX_KNOTS
    full_charge, full_crossings = staircase_reference(times, currents, STAIR_40_CAPACITANCE)
    check_reduced("thinned", times, currents, knots, STAIR_40_CAPACITANCE, full_charge, full_crossings, REFERENCE)


def sawtooth(samples):
    """Currents alternating between 0.3 and 1 mA at every 1 ps sample, each sample a corner."""
    index = np.arange(samples)
    return index * 1e-12, np.where(index % 2 == 0, LOW, HIGH)


def test_knots_one_past_the_limit_of_the_placement():
    print("\nknots: a 43-sample sawtooth needs 41 knots, fails at the default limit and passes at 41", flush=True)
    times, currents = sawtooth(43)

    # Every sample is a corner, so no knot can move, and one taken out moves 1.3% of the charge
    capacitance = linear_charge(times, currents) / VDD * 1.001
    with pytest.raises(CcsError, match="more than 40 points"):
        ccs.select_knots(times, currents, capacitance, VDD, True, REFERENCE)
    print("  the default limit of 40 raises CcsError", flush=True)
    knots = ccs.select_knots(times, currents, capacitance, VDD, True, REFERENCE, max_knots=41)
    assert len(knots) == 41
    full_charge, full_crossings = staircase_reference(times, currents, capacitance)
    check_reduced("41 knots", times, currents, knots, capacitance, full_charge, full_crossings, REFERENCE)


def test_knots_of_a_long_staircase():
    print("\nknots: a 60-step staircase needs 120 greedy knots, and four are taken out at a limit of 116", flush=True)
    times, currents = staircase(60)
    greedy = ccs.select_knots(times, currents, STAIR_60_CAPACITANCE, VDD, True, REFERENCE, max_knots=LARGE_LIMIT)
    print(f"  greedy knots: {len(greedy)}", flush=True)
    assert len(greedy) == 120
    knots = ccs.select_knots(times, currents, STAIR_60_CAPACITANCE, VDD, True, REFERENCE, max_knots=116)
    assert len(knots) == 116
    full_charge, full_crossings = staircase_reference(times, currents, STAIR_60_CAPACITANCE)
    check_reduced("116 knots", times, currents, knots, STAIR_60_CAPACITANCE, full_charge, full_crossings, REFERENCE)


def test_bounds_of_a_reduced_vector():
    print("\nwithin: charge and crossings just inside and just past their bounds, in both directions", flush=True)
    relative = (1.0, [100e-12, 200e-12, 300e-12])
    floor = (1.0, [10e-12, 20e-12, 30e-12])

    # charge bound of 0.5%
    for reduced, expected in ((1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)):
        assert ccs.within(relative, (reduced, relative[1]), 0.0) is expected, f"charge {reduced}"

    # 0.5% of 200 ps from the reference is 1 ps
    for shift, expected in ((0.99e-12, True), (1.01e-12, False), (-0.99e-12, True), (-1.01e-12, False)):
        times = [relative[1][0], relative[1][1] + shift, relative[1][2]]
        assert ccs.within(relative, (1.0, times), 0.0) is expected, f"50% crossing moved {shift:g} s"

    # 0.5% of the 100 ps between the 50 and the 80% crossing is 0.5 ps, on both sides of the edge
    for position in (0, 2):
        for shift, expected in ((0.49e-12, True), (0.51e-12, False), (-0.49e-12, True), (-0.51e-12, False)):
            times = list(relative[1])
            times[position] += shift
            assert ccs.within(relative, (1.0, times), 0.0) is expected, f"crossing {position} moved {shift:g} s"

    # the 0.3 ps floor holds where 0.5% of the time is less
    for shift, expected in ((0.29e-12, True), (0.31e-12, False), (-0.29e-12, True), (-0.31e-12, False)):
        times = [floor[1][0] + shift, floor[1][1], floor[1][2]]
        assert ccs.within(floor, (1.0, times), 0.0) is expected, f"20% crossing moved {shift:g} s"
    print("  0.5% charge, 0.5% of the delay for the 50% crossing, 0.5% of its span from the 50% crossing for the "
          "20 and 80% crossings, and the 0.3 ps floor hold", flush=True)


def test_crossings_of_a_constant_current():
    print("\ncrossings: 1 mA into 50 fF passes 20, 50 and 80% of 1.8 V at 18, 45 and 72 ps", flush=True)
    times = np.linspace(0.0, 100e-12, 101)
    currents = np.full_like(times, 1e-3)
    expected = [18e-12, 45e-12, 72e-12]
    for label, sign, rising in (("rise", 1.0, True), ("fall", -1.0, False)):
        found = ccs.crossings(times, sign * currents, 50e-15, VDD, rising)
        print(f"  {label}: {', '.join(f'{time * 1e12:.6f}' for time in found)} ps", flush=True)
        assert np.allclose(found, expected, rtol=EXACT, atol=0.0)
    assert np.isclose(ccs.cumulative(times, currents)[-1], 1e-13, rtol=EXACT)

    # 100 fC into 80 fF stops at 1.25 V, short of 80%
    with pytest.raises(CcsError, match="does not pass 1.44 V"):
        ccs.crossings(times, currents, 80e-15, VDD, True)
    print("  a current that stops short of 80% raises CcsError", flush=True)


def test_step_means():
    print("\nstep_means: a current alternating about its mean becomes the mean at each step's middle", flush=True)
    times = np.array([0.0, 1.0, 2.0, 3.0])
    middles, voltages, currents = ccs.step_means(times, np.array([0.0, 1.0, 2.0, 3.0]), np.array([1.0, 3.0, 1.0, 3.0]))
    assert list(middles) == [0.5, 1.5, 2.5]
    assert list(voltages) == [0.5, 1.5, 2.5]
    assert list(currents) == [2.0, 2.0, 2.0]


def test_window():
    print("\nwindow: starts above 1% of the peak or at the last sample past the rail, ends once settled",
          flush=True)
    currents = np.array([0.0, -0.5, -0.2, 0.1, 0.3, 1.0, 2.0, 1.0, 0.5, 0.2, 0.05, 0.0, 0.0])
    dipped = np.array([0.0, -0.02, -0.05, -0.04, -0.01, 0.2, 0.9, 1.4, 1.7, 1.78, 1.79, 1.795, 1.8])
    level = np.maximum(dipped, 0.0)
    times = np.arange(len(currents), dtype=float)

    # 1% of the 2.0 peak first passes at sample 3, the output is last below the rail
    # at sample 4, and 1.782 V first holds at sample 10
    cases = (("rise", currents, level, True, slice(3, 11)),
             ("rise after a dip", currents, dipped, True, slice(4, 11)),
             ("fall", -currents, VDD - level, False, slice(3, 11)),
             ("fall after a rise past VDD", -currents, VDD - dipped, False, slice(4, 11)))
    for label, current, voltage, rising, expected in cases:
        found = ccs.window(times, voltage, current, VDD, rising)
        print(f"  {label}: samples {found.start} to {found.stop - 1}", flush=True)
        assert found == expected, f"{label}: {found}"

    # no current in the edge's direction, or no settling in the run
    with pytest.raises(CcsError, match="never flows"):
        ccs.window(times, level, -np.abs(currents), VDD, True)
    unsettled = level.copy()
    unsettled[-1] = 1.7
    with pytest.raises(CcsError, match="does not settle"):
        ccs.window(times, unsettled, currents, VDD, True)
    print("  a current against the edge and an output that never settles raise CcsError", flush=True)


def test_from_rail():
    print("\nfrom_rail: a first sample past the starting rail moves to the rail crossing", flush=True)
    times = np.array([4.0, 5.0, 6.0])
    currents = np.array([0.3, 1.0, 2.0])

    # -0.01 V to 0.2 V crosses 0 V at a share of 0.01 / 0.21 of the step
    share = 0.01 / 0.21
    for label, voltages, current, rising in (("rise", np.array([-0.01, 0.2, 0.9]), currents, True),
                                             ("fall", VDD - np.array([-0.01, 0.2, 0.9]), -currents, False)):
        moved_times, moved_currents = ccs.from_rail(times, voltages, current, VDD, rising)
        print(f"  {label}: first sample at {moved_times[0]:.6f} with {moved_currents[0]:+.6f}", flush=True)
        assert math.isclose(moved_times[0], 4.0 + share, rel_tol=EXACT)
        assert math.isclose(moved_currents[0], current[0] + share * (current[1] - current[0]), rel_tol=EXACT)
        assert list(moved_times[1:]) == [5.0, 6.0] and list(times) == [4.0, 5.0, 6.0]

    # a first sample on the rail stays
    kept_times, kept_currents = ccs.from_rail(times, np.array([0.0, 0.2, 0.9]), currents, VDD, True)
    assert list(kept_times) == list(times) and list(kept_currents) == list(currents)


# Interpolation off the grid

def constant_table(kind, corners, sign=1.0):
    """Vectors of constant current: (slew, load) -> (reference, start, end, current)."""
    table = VectorTable(kind)
    for point, (reference, start, end, current) in corners.items():
        table.vectors[point] = (reference, np.array([start, end]), sign * np.array([current, current]))
    return table


def check_interpolated(label, table, slew, load, start, duration, total, half_time, sign=1.0):
    """Compare an interpolated vector of constant corners with a hand calculation.

    Constant corners give a constant current total / duration from start to start +
    duration after the reference, in 200 steps of equal charge.
    """
    times, currents = playback.interpolate(table, slew, load)
    print(f"  {label}: a staircase of {len(times) // 2} held steps", flush=True)
    assert len(times) % 2 == 0 and np.array_equal(currents[0::2], currents[1::2])
    assert (np.diff(times) > 0).all()
    assert math.isclose(times[0], start, rel_tol=EXACT) and math.isclose(times[-1], start + duration, rel_tol=1e-4)
    assert np.allclose(currents, sign * total / duration, rtol=1e-3, atol=0.0)

    # charge of the drawn line and the time half of it is in
    charges = cumulative(times, currents)
    delivered = float(charges[-1])
    half_found = float(np.interp(0.5, charges / charges[-1], times))
    print(f"  {label}: charge {delivered:.7g} against {sign * total:.7g} pC, half the charge at "
          f"{half_found:.7g} against {half_time:.7g} ns", flush=True)
    assert math.isclose(delivered, sign * total, rel_tol=EXACT)
    assert math.isclose(half_found, half_time, rel_tol=1e-5)
    return times, currents


# 2 x 2 corners, each (reference, start, end, current) in ns and mA
SQUARE = {
    (0.1, 0.01): (0.05, 0.06, 0.16, 0.2),
    (0.5, 0.01): (0.25, 0.27, 0.45, 0.15),
    (0.1, 0.05): (0.06, 0.07, 0.47, 0.25),
    (0.5, 0.05): (0.26, 0.29, 0.99, 0.2),
}


def test_interpolation_inside_a_square():
    print("\ninterpolate: slew share 0.25 and load share 0.75 on a 2 x 2 table of unequal corners", flush=True)

    # Hand calculation at slew 0.2 ns and load 0.04 pF. The weights are
    # (1 - 0.25)(1 - 0.75) = 0.1875 for the low slew and low load,
    # 0.25 (1 - 0.75) = 0.0625 for the high slew and low load,
    # (1 - 0.25) 0.75 = 0.5625 for the low slew and high load, 0.25 x 0.75 = 0.1875 for both high.
    # Charges are 0.2 x 0.1 = 0.02, 0.15 x 0.18 = 0.027, 0.25 x 0.4 = 0.1 and 0.2 x 0.7 = 0.14 pC.
    total = 0.1875 * 0.02 + 0.0625 * 0.027 + 0.5625 * 0.1 + 0.1875 * 0.14
    assert math.isclose(total, 0.0879375, rel_tol=EXACT)

    # Half the charge is delivered at the middle of each window, from its reference,
    # at 0.11 - 0.05 = 0.06, 0.36 - 0.25 = 0.11, 0.27 - 0.06 = 0.21 and 0.64 - 0.26 = 0.38 ns.
    half_time = 0.1875 * 0.06 + 0.0625 * 0.11 + 0.5625 * 0.21 + 0.1875 * 0.38
    assert math.isclose(half_time, 0.2075, rel_tol=EXACT)

    # Starts from the reference are 0.01, 0.02, 0.01 and 0.03 ns; windows 0.1, 0.18, 0.4 and 0.7 ns.
    start = 0.1875 * 0.01 + 0.0625 * 0.02 + 0.5625 * 0.01 + 0.1875 * 0.03
    duration = 0.1875 * 0.1 + 0.0625 * 0.18 + 0.5625 * 0.4 + 0.1875 * 0.7

    check_interpolated("rise", constant_table("output_current_rise", SQUARE), 0.2, 0.04,
                       start, duration, total, half_time)
    check_interpolated("fall", constant_table("output_current_fall", SQUARE, sign=-1.0), 0.2, 0.04,
                       start, duration, total, half_time, sign=-1.0)


# 3 x 3 corners; the last interval in both axes uses the four with slew 0.5 or 1.5 and load 0.05 or 0.2
NINE = {
    (0.1, 0.01): (0.05, 0.06, 0.16, 0.2),
    (0.5, 0.01): (0.25, 0.27, 0.45, 0.15),
    (1.5, 0.01): (0.74, 0.78, 1.0, 0.12),
    (0.1, 0.05): (0.06, 0.07, 0.47, 0.25),
    (0.5, 0.05): (0.25, 0.28, 0.58, 0.3),
    (1.5, 0.05): (0.75, 0.8, 1.4, 0.16),
    (0.1, 0.2): (0.07, 0.08, 1.28, 0.3),
    (0.5, 0.2): (0.26, 0.3, 1.5, 0.3),
    (1.5, 0.2): (0.76, 0.85, 2.45, 0.25),
}


def test_interpolation_in_the_last_interval():
    print("\ninterpolate: slew share 0.75 and load share 0.2 in the last interval of a 3 x 3 table", flush=True)

    # Hand calculation at slew 1.25 ns and load 0.08 pF. The weights are
    # (1 - 0.75)(1 - 0.2) = 0.2 for slew 0.5 and load 0.05, 0.75 (1 - 0.2) = 0.6 for slew 1.5 and load 0.05,
    # (1 - 0.75) 0.2 = 0.05 for slew 0.5 and load 0.2, 0.75 x 0.2 = 0.15 for slew 1.5 and load 0.2.
    # Charges are 0.3 x 0.3 = 0.09, 0.16 x 0.6 = 0.096, 0.3 x 1.2 = 0.36 and 0.25 x 1.6 = 0.4 pC.
    total = 0.2 * 0.09 + 0.6 * 0.096 + 0.05 * 0.36 + 0.15 * 0.4
    assert math.isclose(total, 0.1536, rel_tol=EXACT)

    # Half-charge times from the reference are 0.43 - 0.25 = 0.18, 1.1 - 0.75 = 0.35,
    # 0.9 - 0.26 = 0.64 and 1.65 - 0.76 = 0.89 ns.
    half_time = 0.2 * 0.18 + 0.6 * 0.35 + 0.05 * 0.64 + 0.15 * 0.89
    assert math.isclose(half_time, 0.4115, rel_tol=EXACT)

    # Starts from the reference are 0.03, 0.05, 0.04 and 0.09 ns; windows 0.3, 0.6, 1.2 and 1.6 ns.
    start = 0.2 * 0.03 + 0.6 * 0.05 + 0.05 * 0.04 + 0.15 * 0.09
    duration = 0.2 * 0.3 + 0.6 * 0.6 + 0.05 * 1.2 + 0.15 * 1.6
    check_interpolated("rise", constant_table("output_current_rise", NINE), 1.25, 0.08,
                       start, duration, total, half_time)


def test_interpolation_refuses_grid_lines_and_outside_points():
    print("\ninterpolate: a point on a grid line or outside the grid raises PlaybackError", flush=True)
    table = constant_table("output_current_rise", NINE)
    cases = ((0.5, 0.08, "slew 0.5 is not strictly inside"), (1.25, 0.05, "load 0.05 is not strictly inside"),
             (0.1, 0.08, "slew 0.1 is not strictly inside"), (1.25, 0.2, "load 0.2 is not strictly inside"),
             (0.05, 0.08, "slew 0.05 is not strictly inside"), (2.0, 0.08, "slew 2 is not strictly inside"),
             (1.25, 0.005, "load 0.005 is not strictly inside"), (1.25, 0.3, "load 0.3 is not strictly inside"))
    for slew, load, message in cases:
        with pytest.raises(PlaybackError, match=message):
            playback.interpolate(table, slew, load)
        print(f"  slew {slew:g}, load {load:g}: {message}", flush=True)

    # a missing corner vector
    holed = constant_table("output_current_rise", {point: value for point, value in NINE.items()
                                                   if point != (1.5, 0.2)})
    with pytest.raises(PlaybackError, match="no vector at slew 1.5, load 0.2"):
        playback.interpolate(holed, 1.25, 0.08)
    print("  a table without the corner at slew 1.5, load 0.2 raises PlaybackError", flush=True)


def test_played_vector_delivers_the_interpolated_charge():
    print("\ninterpolate: the line through the returned points, as the playback deck drives it, "
          "delivers the interpolated charge", flush=True)
    middles, currents = playback.interpolate(constant_table("output_current_rise", SQUARE), 0.2, 0.04)
    total = 0.0879375
    played = linear_charge(middles, currents)
    print(f"  played charge {played:.7g} against {total:.7g} pC, off by {(played / total - 1) * 100:+.3f}%",
          flush=True)
    assert math.isclose(played, total, rel_tol=1e-6), "the played vector loses charge at its ends"


# Charge check

def test_charge_against_a_hand_calculation():
    print("\ncheck_charge: 0.95 mA for 0.2 ns into 0.1 pF at 1.8 V is 0.19 against 0.18 pC, +5.556%", flush=True)
    expected = (0.95 * 0.2 / (0.1 * VDD) - 1) * 100
    assert math.isclose(expected, 5.5555555556, rel_tol=1e-9)

    # a second vector at another load: 0.9 mA for 0.4 ns into 0.2 pF is exact
    corners = {(0.1, 0.1): (0.05, 0.1, 0.3, 0.95), (0.5, 0.2): (0.2, 0.25, 0.65, 0.9)}
    for kind, sign in (("output_current_rise", 1.0), ("output_current_fall", -1.0)):
        errors = dict(playback.check_charge(constant_table(kind, corners, sign=sign), VDD))
        print(f"  {kind}: {errors[(0.1, 0.1)]:+.4f}% and {errors[(0.5, 0.2)]:+.4f}%", flush=True)
        assert math.isclose(errors[(0.1, 0.1)], expected, rel_tol=1e-9)
        assert abs(errors[(0.5, 0.2)]) < 1e-9


def test_charge_of_a_rise_vector_under_fall():
    print("\ncheck_charge: a rise vector written under output_current_fall is off by about -200%", flush=True)
    table = constant_table("output_current_fall", {(0.1, 0.1): (0.05, 0.1, 0.3, 0.95)})
    [(point, error)] = playback.check_charge(table, VDD)
    expected = (-0.95 * 0.2 / (0.1 * VDD) - 1) * 100
    print(f"  error {error:+.3f}% against {expected:+.3f}% from a hand calculation", flush=True)
    assert math.isclose(error, expected, rel_tol=1e-9)
    assert abs(error) > playback.CHARGE_PCT


def charge_entry(name, error):
    return {"cell": "case_inv", "group": name, "kind": "output_current_rise", "slew": 0.1, "load": 0.01,
            "error_pct": error}


def test_summary_picks_the_worst_and_the_misses():
    print(f"\nsummary: worst charge in both orders, misses just past {playback.CHARGE_PCT:g}%", flush=True)
    for errors, worst in (([4.99, -5.01, 3.0], -5.01), ([5.01, -4.99], 5.01)):
        for ordered in (errors, errors[::-1]):
            charges = [charge_entry(f"v{index}", error) for index, error in enumerate(ordered)]
            result = playback.summary([], charges)
            failed = [charge["error_pct"] for charge in result["charge_failed"]]
            print(f"  errors {ordered}: worst {result['worst_charge']['error_pct']:+g}%, missed {failed}", flush=True)
            assert result["worst_charge"]["error_pct"] == worst
            assert failed == [worst]

    # worst and median delay and slew error of one class, in both orders
    rows = [{"class": "combinational", "edge": "rise", "delay": 1.0 + error / 100, "direct_delay": 1.0,
             "transition": 0.5, "direct_transition": 0.5, "passed": True} for error in (1.0, 3.0, 2.0)]
    for ordered in (rows, rows[::-1]):
        [entry] = playback.summary(ordered, [charge_entry("v", 0.0)])["classes"]
        assert math.isclose(entry["delay_worst_pct"], 3.0, rel_tol=1e-9)
        assert math.isclose(entry["delay_median_pct"], 2.0, rel_tol=1e-9)
        assert entry["slew_worst_pct"] == 0.0 and entry["points"] == 3


def test_error_gate():
    print(f"\nerror_ok: {playback.ERROR_PCT:g}% of the direct value or {playback.ERROR_PS:g} ps, "
          "just inside and just past", flush=True)
    cases = ((1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
             (0.0119, 0.01, True), (0.0121, 0.01, False), (0.0081, 0.01, True), (0.0079, 0.01, False))
    for ours, direct, expected in cases:
        assert bool(playback.error_ok(ours, direct)) is expected, f"{ours} against {direct}"


@pytest.mark.parametrize("order", [1, -1], ids=["given", "reversed"])
def test_governing_bound(order):
    print(f"\nbound: {playback.ERROR_PCT:g}% governs above a 40 ps direct value and {playback.ERROR_PS:g} ps below, "
          f"rows in {'given' if order > 0 else 'reversed'} order", flush=True)
    crossover = playback.ERROR_PS * 1e-3 / (playback.ERROR_PCT / 100)
    assert math.isclose(crossover, 0.04, rel_tol=EXACT)
    above, below = crossover * (1 + 1e-6), crossover * (1 - 1e-6)
    assert playback.bound(above) == (pytest.approx(0.05 * above, rel=EXACT), "5%")
    assert playback.bound(below) == (pytest.approx(0.002, rel=EXACT), "2 ps")
    assert playback.bound(-above)[1] == "5%" and playback.bound(crossover)[1] == "5%"

    # The worst delay and the worst slew lie in different points under different bounds
    rows = [{"class": "combinational", "edge": "rise", "delay": below + 0.0015, "direct_delay": below,
             "transition": below + 0.0019, "direct_transition": below},
            {"class": "combinational", "edge": "rise", "delay": above * 1.049, "direct_delay": above,
             "transition": above * 1.01, "direct_transition": above}][::order]
    [entry] = playback.classes(rows)
    print(f"  delay worst {entry['delay_worst_pct']:.3f}% at {entry['delay_worst_ps']:.4g} ps under "
          f"{entry['delay_worst_bound']}, slew worst {entry['slew_worst_pct']:.3f}% at "
          f"{entry['slew_worst_ps']:.4g} ps under {entry['slew_worst_bound']}", flush=True)
    assert entry["delay_worst_pct"] == pytest.approx(4.9, rel=1e-9)
    assert entry["delay_worst_ps"] == pytest.approx(above * 49, rel=1e-9) and entry["delay_worst_bound"] == "5%"
    assert entry["slew_worst_pct"] == pytest.approx(0.0019 / below * 100, rel=1e-9)
    assert entry["slew_worst_ps"] == pytest.approx(1.9, rel=1e-9) and entry["slew_worst_bound"] == "2 ps"


def test_summary_file_writes_booleans(tmp_path):
    print("\nwrite_summary: a missed point's passed field is a JSON boolean", flush=True)
    passed = playback.error_ok(np.float64(1.06), np.float64(1.0)) and playback.error_ok(0.5, 0.5)
    row = {"cell": "case_inv", "group": "case_inv__A_Y", "class": "combinational", "edge": "rise",
           "slew": 0.2, "load": 0.04, "delay": 1.06, "direct_delay": 1.0, "transition": 0.5,
           "direct_transition": 0.5, "passed": passed}
    data = playback.write_summary(tmp_path / "playback.json", [row], [charge_entry("v", 0.0)], {})
    assert data["summary"]["failed"], "the point should miss"
    written = json.loads((tmp_path / "playback.json").read_text())["rows"][0]["passed"]
    print(f"  passed is written as {written!r}", flush=True)
    assert written is False


# Liberty vectors

def test_read_good_vectors():
    print("\nread_vectors: the 2 x 2 rise and fall vectors of good.lib", flush=True)
    [group] = playback.read_vectors(CASES / "good.lib")
    assert (group.cell, group.output, group.related_pin, group.timing_type, group.when) == \
        ("case_inv", "Y", "A", "combinational", "")
    assert sorted(group.tables) == ["output_current_fall", "output_current_rise"]
    for kind, table in group.tables.items():
        slews, loads = [float(slew) for slew in table.slews], [float(load) for load in table.loads]
        print(f"  {kind}: slews {slews}, loads {loads}", flush=True)
        assert table.slews == [0.1, 0.5] and table.loads == [0.01, 0.05]
    reference, times, currents = group.tables["output_current_rise"].vectors[(0.5, 0.05)]
    assert reference == 0.26
    assert list(times) == [0.29, 0.4, 0.6, 0.8, 0.99]
    assert list(currents) == [0.04, 0.2, 0.25, 0.08, 0.01]
    assert (group.tables["output_current_fall"].vectors[(0.1, 0.01)][2] < 0).all()


@pytest.mark.parametrize("name, message", [
    ("no_index_3.lib", "case_inv Y timing from A output_current_rise vector: no index_3 of its own or in template"),
    ("garbled_values.lib", "output_current_rise vector values: not a list of numbers: '0.1, 0.3, 0.2e, 0.05'"),
    ("times_not_increasing.lib", "output_current_rise vector index_3: does not increase"),
    ("absent.lib", "absent.lib: Liberty file not found"),
    ("no_output_current.lib", "no_output_current.lib: no output_current group"),
    ("garbled_reference_time.lib", "reference_time"),
])
def test_read_bad_vectors(name, message):
    print(f"\nread_vectors: {name} raises PlaybackError naming '{message}'", flush=True)
    if name == "absent.lib":
        assert not (CASES / name).exists()
    with pytest.raises(PlaybackError) as raised:
        playback.read_vectors(CASES / name)
    print(f"  {raised.value}", flush=True)
    assert message in str(raised.value)


@pytest.mark.parametrize("old, new, message", [
    ('index_3("0.06, 0.07, 0.09, 0.12");\n                        values("0.1, 0.3, 0.2, 0.05");',
     'index_3("0.06");\n                        values("0.1");', "a vector needs two times or more"),
    ('index_1("0.5");\n                        index_2("0.01");\n                        index_3("0.27',
     'index_1("0.1");\n                        index_2("0.01");\n                        index_3("0.27',
     "two vectors at slew 0.1, load 0.01"),
], ids=["one_time", "repeated_point"])
def test_read_vectors_refuses_a_short_or_repeated_vector(tmp_path, old, new, message):
    print(f"\nread_vectors: good.lib edited to fail with '{message}'", flush=True)
    text = (CASES / "good.lib").read_text()
    assert text.count(old) == 1, f"case text {old!r} not found once"
    (tmp_path / "edited.lib").write_text(text.replace(old, new))
    with pytest.raises(PlaybackError, match=message):
        playback.read_vectors(tmp_path / "edited.lib")


# Unseen points

SLEWS = [0.01, 0.05, 0.1, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.05, 0.2, 0.5]


def test_unseen_points():
    print(f"\nunseen_points: seed {playback.SEED} gives points strictly between grid points, "
          "some in each last interval, and the same points again", flush=True)
    points = playback.unseen_points(SLEWS, LOADS, np.random.default_rng(playback.SEED))
    again = playback.unseen_points(SLEWS, LOADS, np.random.default_rng(playback.SEED))
    print(f"  {', '.join(f'({slew:.4g}, {load:.4g})' for slew, load in points)}", flush=True)
    assert points == again

    # the property over further fixed seeds as well
    for seed in [playback.SEED] + list(range(20)):
        found = playback.unseen_points(SLEWS, LOADS, np.random.default_rng(seed))
        assert found
        for slew, load in found:
            for value, grid in ((slew, SLEWS), (load, LOADS)):
                assert value not in grid
                assert any(low < value < high for low, high in zip(grid[:-1], grid[1:])), f"seed {seed}: {value}"
        assert any(SLEWS[-2] < slew < SLEWS[-1] for slew, _ in found), f"seed {seed}: no slew in the last interval"
        assert any(LOADS[-2] < load < LOADS[-1] for _, load in found), f"seed {seed}: no load in the last interval"

    with pytest.raises(PlaybackError, match="three points"):
        playback.unseen_points([0.1, 0.5], LOADS, np.random.default_rng(playback.SEED))
    with pytest.raises(PlaybackError, match="three points"):
        playback.unseen_points(SLEWS, [0.01, 0.05], np.random.default_rng(playback.SEED))
    print("  a grid of two points an axis raises PlaybackError", flush=True)


# Report

def summary_file():
    """A small playback summary with one missed point and one missed vector.

    The missed fall point is 4.1 ps or 7.18% off a 57.1 ps delay, where 5% governs. The
    kept rise point is 0.1 ps or 0.33% off a 30.1 ps delay, where 2 ps governs, and
    0.1 ps or 0.12% off an 80.1 ps slew, where 5% governs.
    """
    missed = {"cell": "case_inv", "group": "case_inv__A_Y", "class": "combinational", "edge": "fall",
              "slew": 0.75, "load": 0.03, "delay": 0.0612, "direct_delay": 0.0571, "transition": 0.081,
              "direct_transition": 0.0802, "passed": False}
    kept = dict(missed, edge="rise", delay=0.03, direct_delay=0.0301, transition=0.0802, direct_transition=0.0801,
                passed=True)
    worst = {"cell": "case_inv", "group": "Y A combinational ", "kind": "output_current_fall",
             "slew": 0.5, "load": 0.05, "error_pct": -6.25}
    rows = [missed, kept]
    data = {
        "summary": {"classes": playback.classes(rows), "points": 2, "failed": [missed], "vectors": 8,
                    "worst_charge": worst, "charge_failed": [worst]},
        "rows": rows, "library": "build/lib/sky130_fd_sc_hd/tt/case.lib", "cells": ["case_inv"],
        "core_seconds": 12.5, "simulated_decks": 2, "cached_decks": 0,
    }
    return data


RUN_FILE = {"commit": "0123abc", "ngspice": "ngspice-45", "library": "build/lib/sky130_fd_sc_hd/tt/case.lib"}


def test_report_of_a_small_summary(tmp_path):
    print("\nreport ccs: a small summary gives every section, point and vector", flush=True)
    arguments = proof_tree(tmp_path, "playback", summary_file(), RUN_FILE)
    assert report("ccs", *arguments) == 0
    text = (tmp_path / "playback.md").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Written by `python3 -m emrix report ccs --config ")
    expected = [
        f"python3 -m emrix characterize --config {ROOT / 'configs' / 'tt.toml'}",
        f"python3 -m emrix playback --config {ROOT / 'configs' / 'tt.toml'}",
        "| Commit | `0123abc` |", "| Points played back | 2 |", "| Vectors checked for charge | 8 |",
        "| Playback core-seconds | 12.5 |", "| Largest knot count | not recorded |",
        "records the largest knot count of a vector, so this report gives none.",
        "| combinational | fall | 1 | 7.18 % | 4.1 | 5% | 7.18 % | 1.00 % | 0.8 | 5% | 1.00 % |",
        "| combinational | rise | 1 | 0.33 % | 0.1 | 2 ps | 0.33 % | 0.12 % | 0.1 | 5% | 0.12 % |",
        "The worst of the 8 vectors is case_inv Y A combinational output_current_fall at slew 0.5 ns "
        "and load 0.05 pF, with an error of -6.25 %.",
        "| case_inv__A_Y | fall | 0.75 | 0.03 | 0.0612 | 0.0571 | 0.081 | 0.0802 |",
        "| case_inv Y A combinational output_current_fall | 0.5 | 0.05 | -6.25 % |",
    ]
    for line in expected:
        print(f"  has: {line}", flush=True)
        assert line in text, f"the report lacks: {line}"

    # a knot count and vector count that run.json records
    arguments = proof_tree(tmp_path, "playback", summary_file(), dict(RUN_FILE, largest_knot_count=31, vectors=8))
    assert report("ccs", *arguments) == 0
    text = (tmp_path / "playback.md").read_text()
    assert "| Largest knot count | 31 (from " in text and "run.json) |" in text
    assert "records the largest knot count" not in text
    print("  a largest_knot_count of 31 in run.json is reported", flush=True)


def without(data, *path):
    """A copy of nested data with the key at the path removed."""
    data = json.loads(json.dumps(data))
    parent = data
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    return data


def test_report_refuses_missing_and_garbled_inputs(tmp_path, capsys):
    print("\nreport ccs: a missing file or field, a garbled number and another library each fail", flush=True)
    garbled = summary_file()
    garbled["rows"][1]["direct_delay"] = "0.0301x"
    other = dict(RUN_FILE, library="build/lib/sky130_fd_sc_hd/tt/other.lib")
    cases = (
        ("no playback.json", None, RUN_FILE, "playback.json not found"),
        ("no run.json", summary_file(), None, "run.json not found"),
        ("no summary vectors", without(summary_file(), "summary", "vectors"), RUN_FILE, "summary: missing vectors"),
        ("no core_seconds", without(summary_file(), "core_seconds"), RUN_FILE, "missing core_seconds"),
        ("no commit", summary_file(), without(RUN_FILE, "commit"), "run.json: missing commit"),
        ("no missed point slew", without(summary_file(), "summary", "failed", 0, "slew"), RUN_FILE,
         "failed[0]: missing slew"),
        ("garbled direct delay", garbled, RUN_FILE, "rows[1]: direct_delay is '0.0301x', not a number"),
        ("no row class", without(summary_file(), "rows", 0, "class"), RUN_FILE, "rows[0]: missing class"),
        ("another library", summary_file(), other, "checked build/lib/sky130_fd_sc_hd/tt/case.lib, but"),
        ("other vector count", summary_file(), dict(RUN_FILE, vectors=9), "8 vectors checked, but"),
        ("older playback", summary_file(), RUN_FILE, "playback.json is older than"),
    )
    for label, playback_data, run_data, message in cases:
        arguments = proof_tree(tmp_path, "playback", playback_data, run_data)
        if label == "older playback":
            folder = tmp_path / "build"
            stamp = (folder / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json").stat().st_mtime_ns
            os.utime(folder / "playback" / "sky130_fd_sc_hd" / "tt" / "playback.json",
                     ns=(stamp - 1_000_000_000, stamp - 1_000_000_000))
        assert report("ccs", *arguments) == 1, label
        error = capsys.readouterr().err
        with capsys.disabled():
            print(f"  {label}: {error.strip()}", flush=True)
        assert message in error, f"{label}: {error}"
        assert not (tmp_path / "playback.md").exists()


def test_every_group_without_vectors_is_named(monkeypatch):
    from emrix import model
    from emrix.characterize import characterize, load_config
    print("\ncharacterize: two groups whose vectors fail are named together, and the run writes nothing", flush=True)
    config = load_config(ROOT / "configs" / "bench_sample.toml")
    failing = {"clkinv_8__A_Y", "ebufn_2__TE_B_Z_enable_A1"}
    add_vectors = model.add_vectors

    def failing_vectors(group, *arguments):
        if group.arc.label in failing:
            raise CcsError(f"{group.arc.label}: the waveform needs more than 40 points")
        return add_vectors(group, *arguments)

    monkeypatch.setattr(model, "add_vectors", failing_vectors)
    with pytest.raises(CcsError, match="2 timing groups cannot carry") as raised:
        characterize({**config, "name": "vector_failures"}, build=ROOT / "build", jobs=2)
    assert all(label in str(raised.value) for label in failing)
    assert not (ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "vector_failures").exists()

    print("characterize: the same groups named in ccs_left_out are written without vectors", flush=True)
    path, models, _ = characterize({**config, "name": "vector_failures", "ccs_left_out": sorted(failing)},
                                   build=ROOT / "build", jobs=2)
    groups = {group.arc.label: group for cell in models for pin in cell.pins.values() for group in pin.timing}
    assert all(not groups[label].vectors for label in failing)
    assert groups["ebufn_2__A_Z_TE_B0"].vectors
    shutil.rmtree(path.parent)
