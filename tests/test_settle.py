"""End of a vector whose deck stopped just inside the settle band"""

import numpy as np
import pytest

from emrix import ccs

VDD = 1.2
CAPACITANCE = 5e-15
TAU = 20e-12
STEP = 1e-12
START = 20e-12

# The deck stops at the first sample within 1% of the rail, 0.012 V here. A discharge
# of 20 ps sampled every 1 ps that ends with a sample of 0.0119 V has 0.01251 V before
# it, so the mean of the last step, 0.01221 V, still lies outside the band.
SETTLED = 0.01 * VDD
LAST = 0.0119


def discharge(last_level):
    """A capacitor discharged from VDD, sampled every STEP back from the time it reaches last_level."""
    end = START + TAU * np.log(VDD / last_level)
    times = end - STEP * np.arange(int(end / STEP) + 1)[::-1]
    levels = np.where(times < START, VDD, VDD * np.exp(-(times - START) / TAU))
    currents = np.where(times < START, 0.0, -CAPACITANCE * VDD / TAU * np.exp(-(times - START) / TAU))
    return np.column_stack((times, levels, currents))


def test_case_stops_just_inside_the_band():
    wave = discharge(LAST)
    _, means, _ = ccs.step_means(wave[:, 0], wave[:, 1], wave[:, 2])
    print(f"case: last sample {wave[-1, 1]:.5f} V, last step mean {means[-1]:.5f} V, band {SETTLED:.3f} V")
    assert wave[-1, 1] <= SETTLED < means[-1]


def test_vector_ends_on_the_settled_sample():
    print("build_vector: the deck's last sample, inside the band, ends the vector")
    wave = discharge(LAST)
    vector = ccs.build_vector({"wave": wave}, 1e-11, CAPACITANCE, CAPACITANCE, VDD, False, START)
    assert vector.times[-1] == pytest.approx(wave[-1, 0], abs=1e-18)

    # the whole swing less the 1% left lies in the vector
    charge = ccs.charge(vector.times, vector.currents)
    expected = -CAPACITANCE * (VDD - wave[-1, 1])
    print(f"  charge {charge * 1e15:.4f} fC against {expected * 1e15:.4f} fC by hand")
    assert charge == pytest.approx(expected, rel=0.02)


def test_unsettled_last_sample_still_fails():
    print("build_vector: a deck whose last sample lies outside the band still raises")
    wave = discharge(LAST)[:-1]
    assert wave[-1, 1] > SETTLED
    with pytest.raises(ccs.CcsError, match="does not settle"):
        ccs.build_vector({"wave": wave}, 1e-11, CAPACITANCE, CAPACITANCE, VDD, False, START)


def test_settled_step_mean_keeps_the_means():
    print("end_on_settled_sample: where the last step mean has settled, the means stand unchanged")
    wave = discharge(SETTLED / 2)
    times, levels, currents = ccs.step_means(wave[:, 0], wave[:, 1], wave[:, 2])
    assert levels[-1] <= SETTLED
    result = ccs.end_on_settled_sample(times, levels, currents, wave, 1.0, VDD, False)
    assert all(np.array_equal(new, old) for new, old in zip(result, (times, levels, currents)))


def test_rising_case_mirrors():
    print("end_on_settled_sample: a rising output just inside 99% of VDD gets its last sample appended")
    wave = discharge(LAST)
    rising = np.column_stack((wave[:, 0], VDD - wave[:, 1], -wave[:, 2]))
    times, levels, currents = ccs.step_means(rising[:, 0], rising[:, 1], rising[:, 2])
    result = ccs.end_on_settled_sample(times, levels, currents, rising, 1.0, VDD, True)
    assert len(result[0]) == len(times) + 1 and result[1][-1] == rising[-1, 1]
