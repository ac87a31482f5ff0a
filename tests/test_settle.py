"""Settling of the arc and enable decks and the end of a vector"""

import numpy as np
import pytest

from emrix import ccs, decks, model
from emrix.cells import load_cell
from emrix.characterize import cell_grid, load_config
from emrix.runs import simulate
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CAPACITANCE = 5e-15
TAU = 20e-12
STEP = 1e-12
START = 20e-12

# A deck that stopped at the first sample within 1% of the rail, 0.012 V here, would
# leave the window short. A discharge of 20 ps sampled every 1 ps that ends with a
# sample of 0.0119 V has 0.01251 V before it, so the mean of the last step, 0.01221 V,
# still lies outside the band.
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


def test_vector_needs_a_settled_last_step():
    print("build_vector: a run whose last sample alone lies inside the band raises")
    with pytest.raises(ccs.CcsError, match="does not settle"):
        ccs.build_vector({"wave": discharge(LAST)}, 1e-11, CAPACITANCE, CAPACITANCE, VDD, False, START)


def test_settled_last_step_ends_the_vector():
    print("build_vector: a run whose last step mean lies inside the band ends the vector on that step")
    wave = discharge(SETTLED / 2)
    times, means, _ = ccs.step_means(wave[:, 0], wave[:, 1], wave[:, 2])
    assert means[-1] <= SETTLED
    vector = ccs.build_vector({"wave": wave}, 1e-11, CAPACITANCE, CAPACITANCE, VDD, False, START)
    assert vector.times[-1] <= times[-1]

    # the swing down to the band lies in the vector
    charge = ccs.charge(vector.times, vector.currents)
    expected = -CAPACITANCE * (VDD - SETTLED)
    print(f"  charge {charge * 1e15:.4f} fC against {expected * 1e15:.4f} fC by hand")
    assert charge == pytest.approx(expected, rel=0.02)


def test_decks_test_the_mean_of_the_last_step(kit):
    config = load_config(ROOT / "configs" / "tt.toml")
    header = kit.header()
    for name, timing_type in (("clkinv_8", "combinational"), ("ebufn_2", "three_state_enable")):
        cell = load_cell(ROOT / "cells" / f"{name}.toml")
        arc = next(arc for arc in cell.timing_arcs() if arc.timing_type == timing_type)
        grid = cell_grid(kit, name, arc.output, config)
        text = decks.arc_deck(arc, cell, kit, header, grid)
        print(f"{arc.label}: the settle test takes the mean of the last two samples, 10 uV inside 1% of the rail")
        assert "let final = (v(%s)[last] + v(%s)[last - 1]) / 2" % (arc.output, arc.output) in text
        rising = arc.output_edge(arc.edges[0]) == "rise"
        level = "> 1.78201" if rising else "< 0.01799"
        assert f"if final {level}\n" in text


def test_run_stops_with_a_settled_last_step(kit, tmp_path):
    print("arc deck: clkinv_8 at its largest load and fastest slew stops with its last step settled")
    header = kit.header()
    cell = load_cell(ROOT / "cells" / "clkinv_8.toml")
    (arc,) = cell.timing_arcs()
    slews, loads = kit.grid("clkinv_8", "Y")
    grid = decks.Grid([slews[0]], [loads[-1]])
    result = simulate("settle", decks.arc_deck(arc, cell, kit, header, grid), tmp_path)
    for point in result["points"]:
        wave = point["wave"].astype(float)
        rising = arc.output_edge(point["edge"]) == "rise"
        mean = (wave[-1, 1] + wave[-2, 1]) / 2
        print(f"  {point['edge']} input: last step mean {mean:.6f} V")
        assert mean >= 0.99 * header.vdd if rising else mean <= 0.01 * header.vdd
        ccs.build_vector(point, slews[0] * 1e-9, loads[-1] * 1e-12, loads[-1] * 1e-12, header.vdd, rising,
                         model.reference_time(slews[0] * 1e-9, point["edge"], header))
