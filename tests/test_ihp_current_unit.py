"""Vectors in the header's current_unit"""

import math

import numpy as np
import pytest

from emrix import liberty, playback
from emrix.ccs import CcsError, Vector, current_unit_amperes
from emrix.playback import PlaybackError

VDD = 1.2

# Two vectors of one group, each a trapezoid in the deck's own units (s, A, F).
# Hand calculation: 0 to 600 uA in 10 ps, held 190 ps, back to 0 in 10 ps delivers
# 600e-6 * (190e-12 + 10e-12) = 120 fC, which is 0.1 pF times 1.2 V.
# The second rises to 300 uA and holds 90 ps: 300e-6 * 100e-12 = 30 fC into 0.025 pF.
TRAPEZOIDS = (
    # slew (s), load (F), peak current (A), hold (s)
    (0.1e-9, 0.1e-12, 600e-6, 190e-12),
    (0.1e-9, 0.025e-12, 300e-6, 90e-12),
)
EDGE = 10e-12
START = 50e-12


def vectors():
    built = []
    for slew, load, peak, hold in TRAPEZOIDS:
        times = START + np.array([0.0, EDGE, EDGE + hold, 2 * EDGE + hold])
        built.append(Vector(slew, load, 40e-12, times, np.array([0.0, peak, peak, 0.0])))
    return built


def library(unit, written):
    """A one-group library around written output_current_rise vectors."""
    writer = liberty.Writer()
    writer.depth = 4
    liberty.write_vectors(writer, "output_current_rise", written, current_unit_amperes(unit))
    body = "\n".join(writer.lines)
    return f"""library ("unit_cases") {{
    time_unit : "1ns";
    current_unit : "{unit}";
    capacitive_load_unit(1, "pf");
    output_current_template ("ccs_current") {{
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }}
    cell ("case_inv") {{
        pin ("Y") {{
            direction : "output";
            function : "!A";
            timing () {{
                related_pin : "A";
{body}
            }}
        }}
    }}
}}
"""


def charge_errors(path):
    [group] = playback.read_vectors(path)
    return dict(playback.check_charge(group.tables["output_current_rise"], VDD))


def test_units_of_the_two_kits():
    print("current_unit_amperes: 1mA is 1e-3 A (sky130), 1uA is 1e-6 A (sg13g2), 10uA is 1e-5 A")
    assert current_unit_amperes("1mA") == 1e-3
    assert current_unit_amperes('"1uA"') == 1e-6
    assert math.isclose(current_unit_amperes("10uA"), 1e-5, rel_tol=1e-12)
    assert current_unit_amperes("1A") == 1.0


@pytest.mark.parametrize("text", ["1 furlong", "2mA", "1kA", "", "mA", "1ua"])
def test_garbled_unit_fails(text):
    print(f"current_unit_amperes: {text!r} raises CcsError")
    with pytest.raises(CcsError):
        current_unit_amperes(text)


@pytest.mark.parametrize("unit, peak_text", [("1uA", "600"), ("1mA", "0.6")])
def test_written_values_against_a_hand_calculation(unit, peak_text):
    print(f"write_vectors: a 600 uA peak is written as {peak_text} under current_unit {unit}")
    text = library(unit, vectors()[:1])
    assert f'values("0, {peak_text}, {peak_text}, 0");' in text


@pytest.mark.parametrize("unit", ["1uA", "1mA"])
def test_charge_reads_the_unit_back(unit, tmp_path):
    print(f"check_charge: under {unit} both vectors deliver their index times VDD, 120 fC and 30 fC, within 1e-9")
    path = tmp_path / "unit.lib"
    path.write_text(library(unit, vectors()))
    errors = charge_errors(path)
    assert set(errors) == {(0.1, 0.1), (0.1, 0.025)}
    for point, error in errors.items():
        print(f"  {point}: {error:+.2e}%")
        assert abs(error) < 1e-9


def test_factor_of_1000_on_one_vector_is_caught(tmp_path):
    print("check_charge: the 0.025 pF vector written 1000 times too small under 1uA (as if in mA) "
          "is off by -99.9%, the other stays exact")
    written = vectors()
    wrong = written[1]
    written[1] = Vector(wrong.slew, wrong.load, wrong.reference_time, wrong.times, wrong.currents * 1e-3)
    path = tmp_path / "unit.lib"
    path.write_text(library("1uA", written))
    errors = charge_errors(path)

    # 30 fC less a factor of 1000 is 0.03 fC against the 30 fC that the index needs
    expected = (30e-3 * 1e-3 / 30e-3 - 1) * 100
    print(f"  0.025 pF: {errors[(0.1, 0.025)]:+.3f}% against {expected:+.3f}% by hand; "
          f"0.1 pF: {errors[(0.1, 0.1)]:+.2e}%")
    assert math.isclose(errors[(0.1, 0.025)], expected, rel_tol=1e-9)
    assert abs(errors[(0.1, 0.025)]) > playback.CHARGE_PCT
    assert abs(errors[(0.1, 0.1)]) < 1e-9


def test_vectors_read_under_the_wrong_unit_miss(tmp_path):
    print("check_charge: vectors written in uA but declared 1mA are 1000 times too large, +99900%")
    path = tmp_path / "unit.lib"
    path.write_text(library("1uA", vectors()).replace('current_unit : "1uA"', 'current_unit : "1mA"'))
    for point, error in charge_errors(path).items():
        print(f"  {point}: {error:+.1f}%")
        assert math.isclose(error, 99900.0, rel_tol=1e-9)


@pytest.mark.parametrize("line, message", [
    ("", "no current_unit"),
    ('    current_unit : "1 furlong";\n', "'1 furlong' is not a unit of current"),
], ids=["missing", "garbled"])
def test_library_without_a_readable_current_unit_fails(tmp_path, line, message):
    print(f"read_vectors: a library whose current_unit gives '{message}' raises PlaybackError")
    path = tmp_path / "unit.lib"
    path.write_text(library("1uA", vectors()).replace('    current_unit : "1uA";\n', line))
    with pytest.raises(PlaybackError, match=message):
        playback.read_vectors(path)
