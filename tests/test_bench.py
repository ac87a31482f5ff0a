"""Regression bench tests"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from emrix import bench, decks, reader
from emrix.bench import BenchError, aligned, compare, read_library
from emrix.characterize import ConfigError, load_config, model_set

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "template_thresholds.patch"

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
DELAY = [[0.020, 0.030, 0.100], [0.040, 0.050, 0.120], [0.300, 0.310, 0.400]]
RECEIVER = [[0.0020, 0.0021, 0.0022], [0.0023, 0.0024, 0.0025], [0.0026, 0.0027, 0.0028]]
SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")
ROW = "inv Y from A combinational negative_unate"
VDD = 1.8

# the kit's C_Z of ebufn_2 at tt and at ss, in pF
OWN_TT = 0.002754
OWN_SS = 0.002605


def table(values, slews=SLEWS, loads=LOADS):
    return reader.Table("cell_rise", SLEW_LOAD, (np.array(slews, float), np.array(loads, float)),
                        np.array(values, float))


def quoted(values):
    return '"' + ", ".join(f"{value:.12g}" for value in values) + '"'


def table_text(name, values, slews, loads):
    """A table group; values given as text stand as written."""
    rows = values if isinstance(values, str) else ", ".join(quoted(row) for row in values)
    return (f'                {name} ("slew_load") {{\n                    index_1({quoted(slews)});\n'
            f'                    index_2({quoted(loads)});\n                    values({rows});\n'
            "                }")


def vector_text(slew, load, shape):
    """One vector that charges its load to VDD: a square pulse of 0.1 ns or a triangle of 0.2 ns from 1 ns."""
    if shape == "square":
        times, amplitude = [1, 1.0001, 1.1, 1.1001], load * VDD / 0.1
        currents = [0, amplitude, amplitude, 0]
    else:
        times, currents = [1, 1.1, 1.2], [0, 2 * load * VDD / 0.2, 0]
    return (f'                    vector ("ccs_current") {{\n                        reference_time : 0.95;\n'
            f'                        index_1("{slew:.12g}");\n                        index_2("{load:.12g}");\n'
            f'                        index_3({quoted(times)});\n                        values({quoted(currents)});\n'
            "                    }")


def power_text(power, slews, index):
    """The cell's leakage groups, the input pin's internal_power and that of Y, each as a text or None.

    power maps leakage to the value of each state by its when, total to
    cell_leakage_power, input to the 1-D rise_power of A, and rise and fall to the
    tables of Y from A; a key left out leaves its group out.
    """
    if not power:
        return "", "", ""
    cell = "".join(f'        leakage_power () {{\n            value : {value:.12g};\n            when : "{when}";\n'
                   "        }\n" for when, value in power.get("leakage", {}).items())
    if "total" in power:
        cell += f"        cell_leakage_power : {power['total']:.12g};\n"
    pin = ""
    if "input" in power:
        pin = (f'            internal_power () {{\n                rise_power ("energy_slew") {{\n'
               f'                    index_1({quoted(slews)});\n                    values({quoted(power["input"])});\n'
               "                }\n            }\n")
    groups = [table_text(name, power[edge], slews, index).replace('("slew_load")', '("energy_slew_load")')
              for name, edge in (("rise_power", "rise"), ("fall_power", "fall")) if edge in power]
    output = ""
    if groups:
        output = ('            internal_power () {\n                related_pin : "A";\n' + "\n".join(groups)
                  + "\n            }\n")
    return cell, pin, output


def liberty_text(delay_rise=DELAY, delay_fall=DELAY, receiver=RECEIVER, slews=SLEWS, loads=LOADS, own=None,
                 limit=1.0, limit_kinds="nldm", vectors=None, power=None):
    """A hand-made library of one inverter: its input pin, one timing group of Y and their limits.

    The tables are given on the deck loads. With own, Y carries that capacitance and
    writes each load index as the deck load plus it, as the writer does for a
    three-state output. vectors, square or triangle, adds output_current_rise, and
    power the power groups of power_text.
    """
    index = [load + (own or 0.0) for load in loads]
    cell_power, input_power, output_power = power_text(power, slews, index)
    groups = [table_text(name, values, slews, index) for name, values in
              (("cell_rise", delay_rise), ("cell_fall", delay_fall), ("receiver_capacitance2_rise", receiver))
              if values is not None]
    if vectors:
        groups.append("                output_current_rise () {\n"
                      + "\n".join(vector_text(slew, load, vectors) for slew in slews for load in index)
                      + "\n                }")
    record = f"            /* set by {limit_kinds} */\n" if limit_kinds else ""
    capacitance = f"            capacitance : {own:.12g};\n" if own is not None else ""
    timing = "\n".join(groups)
    return f"""library ("hand_made") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    nom_voltage : {VDD};
    lu_table_template ("slew_load") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    power_lut_template ("energy_slew_load") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }}
    power_lut_template ("energy_slew") {{
        variable_1 : "input_transition_time";
    }}
    output_current_template ("ccs_current") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }}
    cell ("lib__inv") {{
{cell_power}        pin ("A") {{
            capacitance : 0.002;
            direction : "input";
{input_power}            /* set by nldm */
            max_transition : 1;
        }}
        pin ("Y") {{
            direction : "output";
{capacitance}{record}            max_capacitance : {limit:.12g};
            /* set by nldm */
            max_transition : 1;
{output_power}            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
{timing}
            }}
        }}
    }}
}}
"""


def library(delay_rise=DELAY, delay_fall=DELAY, **choices):
    """A hand-made library read by the reader; see liberty_text for the choices."""
    return reader.parse(liberty_text(delay_rise, delay_fall, **choices), "hand-made")


def changed(values, changes):
    """Values with (row, column, percent) changes."""
    values = np.array(values, float)
    for row, column, pct in changes:
        values[row, column] *= 1 + pct / 100
    return values


def test_worst_of_unequal_changes_in_both_orders():
    print("drift: +3% and -7% on two points, then on the other points, then across the two delay tables")
    for changes in ([(1, 1, 3.0), (2, 2, -7.0)], [(1, 1, -7.0), (2, 2, 3.0)]):
        result = compare(library(), library(delay_rise=changed(DELAY, changes)))
        drift = result.kinds["delay"]
        print(f"  changes {changes}: worst {drift.worst:+.3f}%, median {drift.median:+.3f}%")
        assert drift.worst == pytest.approx(-7.0)
        assert drift.median == pytest.approx(0.0)
    print("drift: a delay of 20 ps that moves 1.5 ps is 3.75% of 40 ps, within the bound of 2 ps")
    result = compare(library(), library(delay_rise=changed(DELAY, [(0, 0, 7.5)])))
    assert result.kinds["delay"].worst == pytest.approx(3.75)
    assert result.kinds["delay"].beyond == 0
    print("drift: a capacitance has no time floor, 0.0020 to 0.0021 pF is +5%")
    assert bench.drift_pct("receiver_capacitance2", [0.002], [0.0021])[0] == pytest.approx(5.0)
    for rise, fall in (([(1, 1, 4.0)], [(1, 1, 6.0)]), ([(1, 1, 6.0)], [(1, 1, 4.0)])):
        result = compare(library(), library(delay_rise=changed(DELAY, rise), delay_fall=changed(DELAY, fall)))
        drift = result.rows[(ROW, "delay")]
        print(f"  rise {rise}, fall {fall}: worst {drift.worst:+.3f}%")
        assert drift.worst == pytest.approx(6.0)


def test_drift_against_a_hand_calculation():
    print("drift: delay 0.050 to 0.0535 ns at the middle point is +7% by hand, and beyond 5% and 2 ps")
    values = np.array(DELAY)
    values[1, 1] = 0.0535
    result = compare(library(), library(delay_rise=values))
    assert result.rows[(ROW, "delay")].worst == pytest.approx(7.0)
    assert result.kinds["delay"].beyond == 1
    assert result.failed


def test_table_on_one_side_only_is_an_error():
    base, candidate = library(), library(receiver=None)
    print("compare: receiver_capacitance2_rise missing from the candidate, then from the baseline")
    with pytest.raises(BenchError, match="receiver_capacitance2_rise .candidate only|baseline only"):
        compare(base, candidate)
    with pytest.raises(BenchError, match="one side only"):
        compare(candidate, base)


def test_limit_moved_by_one_index():
    kinds = "nldm, output_current, receiver_capacitance1, receiver_capacitance2"
    base = library(limit=LOADS[-1], limit_kinds=kinds)
    candidate = library(limit=LOADS[-2], limit_kinds="receiver_capacitance2")
    result = compare(base, candidate)
    print(f"limits: {result.limits}")
    assert result.limits == [("inv", "Y", "max_capacitance", LOADS[-1], kinds, LOADS[-2], "receiver_capacitance2")]
    print("limits: an unchanged max_transition is not reported, nor a limit within the written digits")
    assert compare(base, library(limit=LOADS[-1] * (1 + 1e-8), limit_kinds=kinds)).limits == []
    print("limits: a move of 1e-5 of the value, past the written digits, is reported")
    assert len(compare(base, library(limit=LOADS[-1] * (1 + 1e-5), limit_kinds=kinds)).limits) == 1


def test_bound_just_past_each_limit():
    print("bound: 5% of a long delay, 2 ps of a short one, 5% of a capacitance, each just inside and just past")
    base = np.array([1.0, 0.010, 0.002])
    assert not bench.beyond_bound("delay", base[:1], base[:1] * 1.0499).any()
    assert bench.beyond_bound("delay", base[:1], base[:1] * 1.0501).all()
    assert not bench.beyond_bound("slew", base[1:2], base[1:2] + 0.00199).any()
    assert bench.beyond_bound("slew", base[1:2], base[1:2] - 0.00201).all()
    assert not bench.beyond_bound("capacitance", base[2:], base[2:] * 0.9501).any()
    assert bench.beyond_bound("receiver_capacitance1", base[2:], base[2:] * 0.9499).all()


def test_corner_move_of_wrong_sign_is_flagged():
    slower = changed(DELAY, [(row, column, 30.0) for row in range(3) for column in range(3)])
    faster = changed(DELAY, [(row, column, -20.0) for row in range(3) for column in range(3)])
    print("corner: ss slower and ff faster pass; ss faster and ff slower are flagged")
    assert not compare(library(), library(slower, slower), "tt", "ss").failed
    assert not compare(library(), library(faster, faster), "tt", "ff").failed
    wrong = compare(library(), library(faster, faster), "tt", "ss")
    assert wrong.failed and [drift.row for drift in wrong.wrong_sign] == ["inv Y from A combinational negative_unate"]
    assert compare(library(), library(slower, slower), "tt", "ff").failed
    print("corner: from ss to tt the delay must fall")
    assert not compare(library(slower, slower), library(), "ss", "tt").failed
    print("corner: a corner move is not judged against the option bound")
    assert compare(library(), library(slower, slower), "tt", "ss").mode == "corner"


def test_view_move_must_run_slower():
    slower = changed(DELAY, [(row, column, 30.0) for row in range(3) for column in range(3)])
    faster = changed(DELAY, [(row, column, -20.0) for row in range(3) for column in range(3)])
    print("view: plain to extracted slower passes and faster is flagged, extracted to plain the other way")
    moved = compare(library(), library(slower, slower), "tt", "tt", views=("plain", "extracted"))
    assert moved.mode == "view" and not moved.failed
    wrong = compare(library(), library(faster, faster), "tt", "tt", views=("plain", "extracted"))
    assert wrong.failed and [drift.row for drift in wrong.wrong_sign] == ["inv Y from A combinational negative_unate"]
    assert not compare(library(slower, slower), library(), "tt", "tt", views=("extracted", "plain")).failed
    assert compare(library(), library(slower, slower), "tt", "tt", views=("extracted", "plain")).failed
    print("view: a move of both the corner and the view is refused, and so is an unknown view")
    with pytest.raises(BenchError, match="one change at a time"):
        compare(library(), library(slower, slower), "tt", "ss", views=("plain", "extracted"))
    with pytest.raises(BenchError, match="view layout has no known speed"):
        compare(library(), library(), "tt", "tt", views=("plain", "layout"))


# the model sets of sky130A at tt, as the configurations name them
COMBINED = "libs.tech/combined/sky130.lib.spice tt"
OLDER = "libs.tech/ngspice/sky130.lib.spice tt"


def test_model_set_move_is_reported_and_not_judged():
    slower = changed(DELAY, [(row, column, 30.0) for row in range(3) for column in range(3)])
    faster = changed(DELAY, [(row, column, -20.0) for row in range(3) for column in range(3)])
    print("models: another model set at the same corner and view is reported with its sign, slower or faster")
    for values, median in ((slower, 30.0), (faster, -20.0)):
        moved = compare(library(), library(values, values), "tt", "tt", views=("extracted", "extracted"),
                        models=(COMBINED, OLDER))
        print(f"  median delay drift {moved.kinds['delay'].median:+.2f}%, mode {moved.mode}, "
              f"failed {moved.failed}")
        assert moved.mode == "models" and moved.expected_sign == 0
        assert not moved.failed and moved.wrong_sign == []
        assert moved.kinds["delay"].median == pytest.approx(median)
        assert "not judged" in bench.verdict(moved)
    print("models: the older set as baseline and the combined one as candidate is the same kind of move")
    back = compare(library(slower, slower), library(), "ss", "ss", models=(OLDER, COMBINED))
    assert back.mode == "models" and not back.failed
    print("models: a drift far past the option bound is reported, not failed")
    far = changed(DELAY, [(1, 1, 40.0)])
    moved = compare(library(), library(far), models=(COMBINED, OLDER))
    assert moved.kinds["delay"].worst == pytest.approx(40.0) and not moved.failed
    assert compare(library(), library(far), models=(COMBINED, COMBINED)).failed
    print("models: a change of the model set with the corner or the view is refused")
    with pytest.raises(BenchError, match="moves the corner as well; bench one change at a time"):
        compare(library(), library(slower, slower), "tt", "ss", models=(COMBINED, OLDER))
    with pytest.raises(BenchError, match="moves the netlist view as well; bench one change at a time"):
        compare(library(), library(slower, slower), "tt", "tt", views=("plain", "extracted"),
                models=(COMBINED, OLDER))


def test_corner_move_in_one_model_library_is_judged_as_a_corner():
    print("models: the ss sample loads the ss section of the combined library, which is a move of the corner alone")
    configs = ROOT / "configs"
    pair = [load_config(configs / name) for name in ("bench_sample.toml", "ss_bench_sample.toml")]
    sets = tuple(model_set(config) for config in pair)
    assert sets == ("libs.tech/combined/sky130.lib.spice tt", "libs.tech/combined/sky130.lib.spice ss")
    assert bench.expected_sign("tt", "ss", models=sets) == 1
    assert bench.move_of("tt", "ss", models=sets) == "corner"
    slower = changed(DELAY, [(row, column, 30.0) for row in range(3) for column in range(3)])
    moved = compare(library(), library(slower, slower), "tt", "ss", models=sets)
    assert moved.mode == "corner" and not moved.failed
    print("models: the same sections in two libraries are still a model set move")
    assert bench.move_of("tt", "tt", models=(COMBINED, OLDER)) == "models"


def test_model_set_report_names_both_sets():
    print("models: the report names each side's model set and says that the drift is not judged; one of 18 "
          "delay points moves 0.050 to 0.055 ns, +10%, and the median stays 0")
    base, candidate = library(), library(changed(DELAY, [(1, 1, 10.0)]))
    result = compare(base, candidate, views=("extracted", "extracted"), models=(COMBINED, OLDER))
    sides = []
    for side, path in (("baseline", "configs/tt_extracted.toml"),
                       ("candidate", "configs/model_sets/tt_extracted_ngspice.toml")):
        config = load_config(ROOT / path)
        summary = {"corner": "tt", "decks": 7, "simulated_decks": 7, "cached_decks": 0, "core_seconds": 12.0}
        sides.append((side, path, config, summary))
    text = bench.report_text("tt_extracted_ngspice", "emrix bench", sides, result, ("ngspice-45", "abc1234"))
    for line in ("| baseline | `configs/tt_extracted.toml` | tt | extracted | "
                 "`libs.tech/combined/sky130.lib.spice` tt |",
                 "| candidate | `configs/model_sets/tt_extracted_ngspice.toml` | tt | extracted | "
                 "`libs.tech/ngspice/sky130.lib.spice` tt |",
                 "The candidate loads another model set at the baseline's corner and netlist view",
                 "Result: the candidate loads another model set, so its drift is reported with its sign and not "
                 "judged.",
                 "| delay | 18 | +10.00 | +0.00 | none |"):
        print(f"  has: {line}")
        assert line in text
    assert "## Findings" not in text


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_set_candidates_load_the_older_library(corner):
    from emrix.cells import load_cell
    from emrix.characterize import cell_grid, config_kit
    print(f"model sets: the {corner} candidate is its extracted configuration with the older model library")
    baseline = load_config(ROOT / "configs" / f"{corner}_extracted.toml")
    candidate = load_config(ROOT / "configs" / "model_sets" / f"{corner}_extracted_ngspice.toml")
    assert candidate["name"] == f"{corner}_extracted_ngspice" and candidate["view"] == "extracted"
    assert {key: value for key, value in candidate.items() if key not in ("name", "kit")} == \
        {key: value for key, value in baseline.items() if key not in ("name", "kit")}
    assert {**candidate["kit"], "model_library": baseline["kit"]["model_library"]} == baseline["kit"]
    assert model_set(baseline) == f"libs.tech/combined/sky130.lib.spice {corner}"
    assert model_set(candidate) == f"libs.tech/ngspice/sky130.lib.spice {corner}"

    # every deck of a three-state cell loads the older library's section and no other
    kit = config_kit(candidate, ROOT / "build")
    older = kit.root / "libs.tech" / "ngspice" / "sky130.lib.spice"
    assert kit.model_library == older and older.is_file() and kit.section == corner
    assert kit.ngspice_init == config_kit(baseline, ROOT / "build").ngspice_init
    header = kit.header()
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml", kit.supplies)
    grid = cell_grid(kit, "ebufn_2", "Z", candidate)
    texts = [decks.arc_deck(arc, cell, kit, header, grid) for arc in cell.timing_arcs()]
    texts += [decks.tristate_cap_deck(cell, "Z", side, kit, header, grid.slews[0])
              for _, side in cell.driver_off_states()]
    print(f"  {len(texts)} decks of ebufn_2, each loading {older.name} {corner} through {kit.model_library.parent}")
    for text in texts:
        lines = [line for line in text.splitlines() if line.lower().startswith(".lib")]
        assert lines == [f'.lib "{older}" {corner}']
        assert "extracted" in text and "combined" not in text


def test_model_set_with_a_corner_or_view_move_is_refused_before_a_run(tmp_path):
    print("bench: the older set at ss against the combined set at tt, and on the extracted view against the "
          "plain one, are refused before any deck runs")
    configs = ROOT / "configs"
    with pytest.raises(BenchError, match="moves the corner as well"):
        bench.run(configs / "tt_extracted.toml", configs / "model_sets" / "ss_extracted_ngspice.toml", build=tmp_path)
    with pytest.raises(BenchError, match="moves the netlist view as well"):
        bench.run(configs / "tt.toml", configs / "model_sets" / "tt_extracted_ngspice.toml", build=tmp_path)
    assert not (tmp_path / "lib").exists()


def test_interpolation_off_the_grid():
    print("aligned: a candidate whose corners all differ, read at points off its grid and in its last interval")
    slews, loads = np.array([0.01, 0.2, 1.5]), np.array([0.001, 0.05, 0.3])
    values = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [7.0, 13.0, 17.0]])
    base = table(np.ones((2, 2)), slews=[0.1, 1.2], loads=[0.02, 0.25])
    _, found, _, outside, interpolated = aligned(base, table(values, slews, loads))
    assert interpolated and len(outside) == 0

    # bilinear by hand in each cell
    def by_hand(slew, load):
        i = 0 if slew <= 0.2 else 1
        j = 0 if load <= 0.05 else 1
        u = (slew - slews[i]) / (slews[i + 1] - slews[i])
        v = (load - loads[j]) / (loads[j + 1] - loads[j])
        return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])

    expected = [by_hand(slew, load) for slew in (0.1, 1.2) for load in (0.02, 0.25)]
    print(f"  found {np.round(found, 4)}, by hand {np.round(expected, 4)}")
    assert found == pytest.approx(expected, rel=1e-12)
    print("aligned: a baseline point past the candidate's range is outside and not compared")
    base = table(np.ones((2, 2)), slews=[0.1, 3.0], loads=[0.02, 0.25])
    _, found, where, outside, _ = aligned(base, table(values, slews, loads))
    assert outside.tolist() == [[3.0, 0.02], [3.0, 0.25]] and len(found) == 2
    assert where.tolist() == [[0.1, 0.02], [0.1, 0.25]]
    print("aligned: 1% of the last slew interval past the end, which the bench once extrapolated, is outside")
    past = [1.2, 1.5 + 0.01 * 1.3]
    _, found, _, outside, _ = aligned(table(np.ones((2, 1)), slews=past, loads=[0.02]), table(values, slews, loads))
    assert outside.tolist() == [[past[1], 0.02]] and found == pytest.approx([by_hand(1.2, 0.02)], rel=1e-12)


# a 2 by 2 library whose vectors a hand calculation times
SMALL = {"delay_fall": None, "receiver": None, "slews": [0.01, 1.0], "loads": [0.001, 0.1], "limit": 0.1}
SMALL_DELAY = [[0.02, 0.1], [0.3, 0.4]]


def test_read_library_and_current_against_a_hand_calculation(tmp_path):
    path = tmp_path / "hand.lib"
    path.write_text(liberty_text(SMALL_DELAY, vectors="square", **SMALL))
    found = bench.tables(read_library(path))
    row = ROW
    assert found[(row, "cell_rise")][1].values.tolist() == SMALL_DELAY and found[(row, "cell_rise")][2] == 0.0
    assert bench.limits(read_library(path))[("inv", "Y", "max_capacitance")] == (0.1, "nldm")

    # The pulse rises over 0.1 ps and then holds, so 50% of its charge has flowed
    # at 1.0001 + 0.04995 ns, and 20 to 80% takes 60% of the flat part's 0.1 ns
    delay = found[(row, "output_current_rise delay")][1].values
    slew = found[(row, "output_current_rise slew")][1].values
    print(f"output_current: delay {delay.ravel()}, slew {slew.ravel()}; by hand 0.10005 and 0.06 ns")
    assert delay == pytest.approx(1.0001 + 0.04995 - 0.95, abs=1e-6)
    assert slew == pytest.approx(0.06, abs=1e-6)


def test_current_of_few_knots_against_a_hand_calculation(tmp_path):
    print("output_current: a triangle of three knots, 0.1 ns up and 0.1 ns down, charging the load to the supply")
    path = tmp_path / "triangle.lib"
    path.write_text(liberty_text(SMALL_DELAY, vectors="triangle", **SMALL))
    found = bench.tables(read_library(path))
    delay = found[(ROW, "output_current_rise delay")][1].values
    slew = found[(ROW, "output_current_rise slew")][1].values

    # The charge grows as the square of time on the way up: 20% at 0.1 ns times
    # the root of 0.4, 50% at the peak, and 80% as far before the end
    first = 0.1 * 0.4 ** 0.5
    print(f"  delay {delay.ravel()}, slew {slew.ravel()}; by hand 0.15 and {0.2 - 2 * first:.5f} ns")
    assert delay == pytest.approx(1.1 - 0.95, abs=1e-6)
    assert slew == pytest.approx(0.2 - 2 * first, abs=1e-6)


def test_garbled_or_incomplete_library_fails(tmp_path):
    path = tmp_path / "hand.lib"
    print("read_library: a missing file, a garbled value, a limit without its record, an unparsed file, values "
          "that do not fit, a missing unit and an unknown receiver table fail")
    with pytest.raises(BenchError, match="not found"):
        read_library(path)
    path.write_text(liberty_text('"0.02, x", "0.3, 0.4"', **SMALL))
    with pytest.raises(BenchError, match="not a list of numbers"):
        read_library(path)
    path.write_text(liberty_text(SMALL_DELAY, **{**SMALL, "limit_kinds": None}))
    with pytest.raises(BenchError, match="no record of the table kind"):
        read_library(path)
    path.write_text(liberty_text(SMALL_DELAY, **SMALL).replace("cell (", "cell ((", 1))
    with pytest.raises(BenchError, match="does not parse"):
        read_library(path)
    path.write_text(liberty_text('"0.02, 0.1, 0.2", "0.3, 0.4, 0.5"', **SMALL))
    with pytest.raises(BenchError, match="do not fit"):
        read_library(path)
    path.write_text(liberty_text(SMALL_DELAY, **SMALL).replace('    current_unit : "1mA";\n', ""))
    with pytest.raises(BenchError, match="no current_unit"):
        read_library(path)
    unknown = table_text("receiver_capacitance3_rise", SMALL_DELAY, SMALL["slews"], SMALL["loads"])
    group = f"            receiver_capacitance () {{\n{unknown}\n            }}\n"
    path.write_text(liberty_text(SMALL_DELAY, **SMALL).replace(
        "            max_transition : 1;\n        }\n", f"            max_transition : 1;\n{group}        }}\n", 1))
    with pytest.raises(BenchError, match="inv A receiver_capacitance3_rise: unknown table"):
        read_library(path)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_configuration_errors(tmp_path):
    tt = ROOT / "configs" / "tt.toml"
    kit = ROOT / "configs" / "kits" / "sky130_fd_sc_hd.toml"
    print("config: an unknown key, an unknown option, a missing template folder and the corner nokit fail")
    with pytest.raises(ConfigError, match=r"sets only .* not \['reltol'\]"):
        load_config(write(tmp_path, "a.toml", f'base = "{tt}"\nname = "a"\nreltol = 1e-4\n'))
    with pytest.raises(ConfigError, match=r"unknown keys \['template'\]"):
        load_config(write(tmp_path, "g.toml", f'corner = "tt"\ncells = ["clkinv_8"]\ntemplate = "decks"\n'
                                              f'[kit]\nfile = "{kit}"\n'))
    with pytest.raises(ConfigError, match="unknown options"):
        load_config(write(tmp_path, "b.toml", f'base = "{tt}"\nname = "b"\n[options]\nabstol = 1e-12\n'))
    with pytest.raises(ConfigError, match="template folder .* not found"):
        load_config(write(tmp_path, "c.toml", f'base = "{tt}"\nname = "c"\ntemplates = "no_such_folder"\n'))
    with pytest.raises(ConfigError, match="unknown corner nokit"):
        load_config(write(tmp_path, "d.toml", f'corner = "nokit"\ncells = ["clkinv_8"]\n[kit]\nfile = "{kit}"\n'))
    with pytest.raises(ConfigError, match="method must be one of"):
        load_config(write(tmp_path, "e.toml", f'base = "{tt}"\nname = "e"\n[options]\nmethod = "euler"\n'))
    (tmp_path / "half").mkdir()
    shutil.copy(decks.DECKS / "arc.sp", tmp_path / "half" / "arc.sp")
    with pytest.raises(ConfigError, match="lacks enable.sp"):
        load_config(write(tmp_path, "f.toml", f'base = "{tt}"\nname = "f"\ntemplates = "half"\n'))
    print("bench: two configurations that write one library fail")
    with pytest.raises(BenchError, match="both write"):
        bench.run(ROOT / "configs" / "tt.toml", ROOT / "configs" / "tt.toml", build=tmp_path)


def test_options_change_only_their_lines(kit):
    from emrix.cells import load_cell
    from emrix.characterize import cell_grid, options_of
    cell = load_cell(ROOT / "cells" / "clkinv_8.toml")
    (arc,) = cell.timing_arcs()
    header = kit.header()
    base = load_config(ROOT / "configs" / "tt.toml")
    grid = cell_grid(kit, "clkinv_8", "Y", base)
    shipped = decks.arc_deck(arc, cell, kit, header, grid, options_of(base))
    print("decks: the tt run renders the truncation control and the step rule of the tt decks")
    assert decks.arc_deck(arc, cell, kit, header, grid, "") == shipped
    line = ".option seed=1 trtol=0.1 chgtol=1e-16 \n"
    assert line in shipped and "let tmax = $slew / 50\n" in shipped
    assert "if tmax < 1e-12" in shipped and "if tmax > 1e-11" in shipped
    for name, new in (("reltol", line.replace(" \n", " reltol=0.0001\n")),
                      ("gear", line.replace(" \n", " method=gear\n"))):
        text = decks.arc_deck(arc, cell, kit, header, grid, options_of(load_config(ROOT / "configs" / f"{name}.toml")))
        print(f"decks: {name} changes the option line alone")
        assert text == shipped.replace(line, new)
    text = decks.arc_deck(arc, cell, kit, header, grid, options_of(load_config(ROOT / "configs" / "maxstep.toml")))
    print("decks: maxstep halves the step bounds and quarters trtol, whose step grows with its square root")
    assert text == (shipped.replace("$slew / 50\n", "$slew / 100\n").replace("< 1e-12", "< 5e-13")
                    .replace("= 1e-12", "= 5e-13").replace("> 1e-11", "> 5e-12").replace("= 1e-11", "= 5e-12")
                    .replace("trtol=0.1 ", "trtol=0.025 "))


def test_sample_grid_is_three_by_three(kit):
    from emrix.characterize import cell_grid
    config = load_config(ROOT / "configs" / "bench_sample.toml")
    grid = cell_grid(kit, "clkinv_8", "Y", config)
    slews, loads = kit.grid("clkinv_8", "Y")
    print(f"bench_sample: clkinv_8 on slews {grid.slews} and loads {grid.loads}")
    assert grid.slews == [slews[0], slews[3], slews[6]] and grid.loads == [loads[0], loads[3], loads[6]]


def test_template_fault_moves_receiver_tables_only(tmp_path):
    print("template fault: arc.sp patched in a copy, benched against the shipped templates on the CI sample")
    folder = shutil.copytree(decks.DECKS, tmp_path / "decks")
    head = FAULT.read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head
    subprocess.run(["patch", "--quiet", str(folder / "arc.sp"), str(FAULT)], check=True)
    candidate = write(tmp_path, "moved.toml", f'base = "{ROOT}/configs/tt.toml"\nname = "moved_thresholds"\n'
                      'cells = ["clkinv_8", "ebufn_2"]\ngrid_size = 3\ntemplates = "decks"\n')
    result = bench.run(ROOT / "configs" / "bench_sample.toml", candidate, build=ROOT / "build", jobs=1,
                       out=tmp_path, command="pytest template fault")
    for kind in bench.KINDS:
        drift = result.kinds[kind]
        print(f"  {kind}: worst {drift.worst:+.2f}%, {drift.beyond} points beyond the bound")
    assert result.failed
    assert result.kinds["receiver_capacitance1"].beyond and result.kinds["receiver_capacitance2"].beyond
    for kind in ("delay", "slew"):
        assert result.kinds[kind].beyond == 0


def test_sample_names_another_kit_root(tmp_path):
    print("config: a sample of tt.toml with its own kit root keeps the kit file's other keys")
    config = load_config(write(tmp_path, "copy.toml", f'base = "{ROOT}/configs/tt.toml"\nname = "copied"\n'
                                                      f'[kit]\nroot = "{tmp_path}"\n'))
    assert config["kit"]["root"] == str(tmp_path)
    assert config["kit"]["model_library"] == "libs.tech/combined/sky130.lib.spice"
    with pytest.raises(ConfigError, match="names no kit file"):
        load_config(write(tmp_path, "file.toml", f'base = "{ROOT}/configs/tt.toml"\nname = "other"\n'
                                                 '[kit]\nfile = "kits/sky130_fd_sc_hdll.toml"\n'))


def test_vectors_left_out_by_a_configuration():
    base, candidate = library(vectors="square"), library()
    row = ROW
    print("compare: vectors that the candidate's configuration leaves out are not compared, and are listed")
    result = compare(base, candidate, left_out=(frozenset(), frozenset({row})))
    assert result.left_out == [(row, "output_current_rise delay", "candidate"),
                               (row, "output_current_rise slew", "candidate")]
    assert len(result.kinds["output_current"].pct) == 0
    print("compare: the same vectors missing without that entry, or left out by the other side, are an error")
    with pytest.raises(BenchError, match="one side only"):
        compare(base, candidate)
    with pytest.raises(BenchError, match="one side only"):
        compare(base, candidate, left_out=(frozenset({row}), frozenset()))


def test_unequal_own_capacitance_compares_equal_deck_loads():
    print(f"deck grid: Y writes its index as the deck load plus C_Z, {OWN_TT * 1e3} fF on one side and "
          f"{OWN_SS * 1e3} fF on the other, over the same deck loads and values")
    tt, ss = library(own=OWN_TT, vectors="square"), library(own=OWN_SS, vectors="square")

    # the written index of one side runs past the other's last point
    written = tt.cell("lib__inv").pin("Y").timing[0].tables["cell_rise"]
    with pytest.raises(reader.OutsideTable):
        ss.cell("lib__inv").pin("Y").timing[0].tables["cell_rise"].at(slew=SLEWS[0], load=written.loads[-1])

    for base, candidate, old, new in ((tt, ss, OWN_TT, OWN_SS), (ss, tt, OWN_SS, OWN_TT)):
        result = compare(base, candidate)
        own = (new - old) / old * 100
        capacitance = result.rows[("inv Y", "capacitance")]
        print(f"  C_Z {old * 1e3} to {new * 1e3} fF: {result.interpolated} tables looked up, "
              f"{len(result.outside)} points outside, C_Z drift {capacitance.worst:+.3f}% (by hand {own:+.3f}%)")
        assert result.interpolated == 0 and result.outside == []
        assert result.own == [("inv Y", old, new)]
        assert capacitance.pct == [pytest.approx(own, rel=1e-9)]
        for kind in ("delay", "receiver_capacitance2", "output_current"):
            assert result.kinds[kind].pct == pytest.approx([0.0] * len(result.kinds[kind].pct), abs=1e-9), kind
            assert result.kinds[kind].pct, kind

        # every compared point stands at a deck load
        loads = {load for row, name, kind, slew, load, *_ in result.points if load is not None}
        assert sorted(loads) == pytest.approx(LOADS, rel=1e-9)
        assert "capacitance drift" in "\n".join(bench.own_lines(result))


def test_index_less_own_capacitance_must_stay_positive():
    print("deck grid: a written index of Y that starts at 1.5 fF below its own 2 fF is garbled and fails")
    with pytest.raises(BenchError, match="not past the pin's own"):
        bench.tables(library(own=0.002, loads=[-0.0005, 0.008, 0.098]))


@pytest.mark.parametrize("end, candidate, expected", [
    ("last load", {"loads": [LOADS[0], LOADS[1], LOADS[2] * (1 - 1e-5)]}, [(slew, LOADS[2]) for slew in SLEWS]),
    ("first load", {"loads": [LOADS[0] * (1 + 1e-3), LOADS[1], LOADS[2]]}, [(slew, LOADS[0]) for slew in SLEWS]),
    ("first slew", {"slews": [SLEWS[0] * (1 + 1e-4), SLEWS[1], SLEWS[2]]}, [(SLEWS[0], load) for load in LOADS]),
    ("last slew", {"slews": [SLEWS[0], SLEWS[1], SLEWS[2] * (1 - 1e-5)]}, [(SLEWS[2], load) for load in LOADS]),
], ids=["last_load", "first_load", "first_slew", "last_slew"])
def test_baseline_point_just_outside_is_counted_and_named(end, candidate, expected):
    print(f"outside: the candidate's {end} moves just inside the baseline's, so those baseline points lie outside")
    result = compare(library(), library(**candidate))
    tables = ["cell_fall", "cell_rise", "receiver_capacitance2_rise"]
    named = sorted((name, slew, load) for row, name, kind, slew, load in result.outside)
    print(f"  {len(result.outside)} points outside: {named[:3]} ...")
    assert named == sorted((name, *point) for name in tables for point in expected)
    assert all(row == ROW for row, *_ in result.outside)
    assert result.kinds["delay"].outside == 2 * len(expected) and len(result.kinds["delay"].pct) == 2 * 6
    assert not any((slew, load) in expected for _, _, _, slew, load, *_ in result.points)

    print("outside: the report names each point, and an option candidate fails on it")
    lines = "\n".join(bench.outside_lines(result))
    assert f"| {ROW} | cell_rise | " in lines and "lie outside the candidate's tables" in lines
    assert result.failed and "outside the candidate's tables" in bench.verdict(result)
    print("outside: a corner candidate counts and names the same points without failing on them")
    slower = changed(DELAY, [(row, column, 30.0) for row in range(3) for column in range(3)])
    corner = compare(library(), library(slower, slower, **candidate), "tt", "ss")
    assert len(corner.outside) == len(result.outside) and not corner.failed


def test_point_within_the_written_digits_of_an_end_is_compared():
    print("outside: a candidate with another middle load, whose last load is 5e-7 short of the baseline's, within "
          "the written digits, compares every point; 2e-6 short leaves the last loads outside")
    inside = compare(library(), library(loads=[LOADS[0], 0.02, LOADS[2] * (1 - 5e-7)]))
    assert inside.outside == [] and inside.interpolated == 3
    past = compare(library(), library(loads=[LOADS[0], 0.02, LOADS[2] * (1 - 2e-6)]))
    assert len(past.outside) == 3 * len(SLEWS) and past.interpolated == 3

    print("outside: on the deck grid a first load 1e-9 pF off, the rounding of a written index and C_Z, is the same "
          "point; 1e-8 pF inside leaves the first loads outside")
    rounded = compare(library(own=OWN_TT), library(own=OWN_SS, loads=[LOADS[0] - 1e-9, LOADS[1], LOADS[2]]))
    assert rounded.outside == [] and rounded.interpolated == 0
    past = compare(library(own=OWN_TT), library(own=OWN_SS, loads=[LOADS[0] + 1e-8, LOADS[1], LOADS[2]]))
    assert len(past.outside) == 3 * len(SLEWS) and {load for *_, load in past.outside} == {LOADS[0]}


# Leakage and internal power

# Energies of Y from A in pJ on the deck loads: the rise grows with the load, the fall
# crosses zero as the kit's do, and A's own energy grows with its slew
ENERGY_RISE = [[0.010, 0.020, 0.090], [0.011, 0.021, 0.091], [0.012, 0.022, 0.092]]
ENERGY_FALL = [[0.0004, -0.002, -0.030], [0.0005, -0.0019, -0.029], [0.0006, -0.0018, -0.028]]
INPUT_ENERGY = [0.003, 0.0031, 0.0035]

# Leakage of the two states in nW, and their mean
LEAKAGE = {"A": 0.0023765, "!A": 0.0040487}
POWER = {"leakage": LEAKAGE, "total": (LEAKAGE["A"] + LEAKAGE["!A"]) / 2, "input": INPUT_ENERGY,
         "rise": ENERGY_RISE, "fall": ENERGY_FALL}
POWER_ROW = "inv Y internal_power from A"


def powered(**changes):
    """The hand-made library with power, its groups changed or left out (None)."""
    power = {**POWER, **changes}
    return library(power={key: value for key, value in power.items() if value is not None})


def test_power_tables_read_in_the_bench_units():
    print("\npower: leakage in nW, energies in pJ, each group a row, the leakage of each state under its when",
          flush=True)
    found = bench.tables(powered())
    kinds = {key: kind for key, (kind, _, _) in found.items() if kind in bench.POWER_KINDS}
    assert kinds == {("inv", "leakage_power when A"): "leakage_power", ("inv", "leakage_power when !A"): "leakage_power",
                     ("inv", "cell_leakage_power"): "leakage_power", ("inv A internal_power", "rise_power"):
                     "internal_power", (POWER_ROW, "rise_power"): "internal_power",
                     (POWER_ROW, "fall_power"): "internal_power"}
    assert float(found[("inv", "leakage_power when !A")][1].values) == LEAKAGE["!A"]
    assert found[(POWER_ROW, "fall_power")][1].values.tolist() == ENERGY_FALL

    # the same leakage written in pW reads the same in nW
    picowatt = {"leakage": {when: value * 1000 for when, value in LEAKAGE.items()}, "total": POWER["total"] * 1000}
    text = liberty_text(power={**POWER, **picowatt}).replace('leakage_power_unit : "1nW";',
                                                             'leakage_power_unit : "1pW";')
    in_picowatt = bench.tables(reader.parse(text, "picowatt"))
    assert float(in_picowatt[("inv", "leakage_power when A")][1].values) == pytest.approx(LEAKAGE["A"], rel=1e-12)
    print("power: the same leakage in pW compares with no drift, in both orders", flush=True)
    for base, candidate in ((powered(), reader.parse(text, "picowatt")), (reader.parse(text, "picowatt"), powered())):
        drift = compare(base, candidate).rows[("inv", "leakage_power")]
        assert len(drift.pct) == 3 and max(abs(value) for value in drift.pct) < 1e-9


@pytest.mark.parametrize("factor, beyond", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)],
                         ids=["up_inside", "up_past", "down_inside", "down_past"])
def test_power_bound_just_inside_and_just_past(factor, beyond):
    print(f"\npower: one energy and one leakage state times {factor}, {beyond} point past 5% each", flush=True)
    rise = changed(ENERGY_RISE, [(1, 1, (factor - 1) * 100)])
    leakage = {"A": LEAKAGE["A"] * factor, "!A": LEAKAGE["!A"]}
    result = compare(powered(), powered(rise=rise, leakage=leakage))
    for kind in ("internal_power", "leakage_power"):
        drift = result.kinds[kind]
        print(f"  {kind}: worst {drift.worst:+.3f}%, {drift.beyond} beyond", flush=True)
        assert drift.worst == pytest.approx((factor - 1) * 100, rel=1e-6)
        assert drift.beyond == beyond
    assert result.failed == bool(beyond)


def test_power_drift_against_a_hand_calculation():
    print("\npower: a leakage state of 4.0487 pW that reads 4.2 pW drifts by +3.737%", flush=True)
    result = compare(powered(), powered(leakage={"A": LEAKAGE["A"], "!A": 0.0042}))
    expected = (0.0042 - 0.0040487) / 0.0040487 * 100
    assert result.rows[("inv", "leakage_power")].pct[1] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.737, abs=5e-4)

    # 0.4 fJ to 0.44 fJ is 0.04 of the 1 fJ floor, 4%, although it is 10% of 0.4 fJ
    print("power: a fall energy of 0.4 fJ moves 0.04 fJ (4% of the 1 fJ floor), 0.0499 fJ, 0.0501 fJ and 0.06 fJ",
          flush=True)
    for change, drift, beyond in ((0.00004, 4.0, 0), (0.0000499, 4.99, 0), (0.0000501, 5.01, 1), (0.00006, 6.0, 1)):
        fall = np.array(ENERGY_FALL)
        fall[0, 0] += change
        result = compare(powered(), powered(fall=fall))
        found = result.kinds["internal_power"]
        print(f"  +{change * 1e3:g} fJ: worst {found.worst:+.3f}%, {found.beyond} beyond", flush=True)
        assert found.worst == pytest.approx(drift, rel=1e-6) and found.beyond == beyond

    # a state that leaks nothing drifts against the 0.01 pW floor
    print("power: a state of 0 that reads 0.000499 pW is within the bound, 0.000501 pW is past it", flush=True)
    for value, beyond in ((4.99e-7, 0), (5.01e-7, 1)):
        result = compare(powered(leakage={"A": 0.0, "!A": LEAKAGE["!A"]}),
                         powered(leakage={"A": value, "!A": LEAKAGE["!A"]}))
        assert result.kinds["leakage_power"].worst == pytest.approx(value / 1e-5 * 100, rel=1e-6)
        assert result.kinds["leakage_power"].beyond == beyond

    # a negative energy is taken by its size: -2 fJ to -2.09 fJ is -4.5%
    fall = np.array(ENERGY_FALL)
    fall[0, 1] = -0.00209
    assert compare(powered(), powered(fall=fall)).kinds["internal_power"].worst == pytest.approx(-4.5, rel=1e-6)


def test_worst_power_drift_of_unequal_changes_in_both_orders():
    print("\npower: +3% and -7% on the two leakage states, then the other way round", flush=True)
    for first, second in ((3.0, -7.0), (-7.0, 3.0)):
        leakage = {"A": LEAKAGE["A"] * (1 + first / 100), "!A": LEAKAGE["!A"] * (1 + second / 100)}
        drift = compare(powered(), powered(leakage=leakage)).kinds["leakage_power"]
        print(f"  A {first:+}%, !A {second:+}%: worst {drift.worst:+.3f}%", flush=True)
        assert drift.worst == pytest.approx(-7.0, rel=1e-9)
    # the fall energy there is negative, so a growth of its size is a negative drift
    print("power: rise +4% and fall -6% of one group, then +6% and -4%", flush=True)
    for rise, fall, worst in ((4.0, 6.0, -6.0), (6.0, 4.0, 6.0)):
        result = compare(powered(), powered(rise=changed(ENERGY_RISE, [(2, 2, rise)]),
                                            fall=changed(ENERGY_FALL, [(2, 2, fall)])))
        drift = result.rows[(POWER_ROW, "internal_power")]
        print(f"  worst {drift.worst:+.3f}%", flush=True)
        assert drift.worst == pytest.approx(worst, rel=1e-9) and drift.beyond == 1


@pytest.mark.parametrize("changes, message", [
    ({"fall": None}, f"{POWER_ROW} fall_power (baseline only)"),
    ({"leakage": {"A": LEAKAGE["A"]}}, "inv leakage_power when !A (baseline only)"),
    ({"input": None}, "inv A internal_power rise_power (baseline only)"),
    ({"total": None}, "inv cell_leakage_power (baseline only)"),
], ids=["fall_power", "leakage_state", "input_pin", "cell_leakage_power"])
def test_power_group_on_one_side_only_fails(changes, message):
    print(f"\npower: the candidate lacks {message.split(' (')[0]}, then the baseline does", flush=True)
    with pytest.raises(BenchError, match=re.escape(message)):
        compare(powered(), powered(**changes))
    with pytest.raises(BenchError, match=re.escape(message.replace("baseline only", "candidate only"))):
        compare(powered(**changes), powered())


def test_library_without_power_on_one_side_fails():
    print("\npower: a library without power against one with it fails in both orders", flush=True)
    with pytest.raises(BenchError, match="the candidate library hand-made carries no leakage_power or "
                                         "internal_power group"):
        compare(powered(), library())
    with pytest.raises(BenchError, match="the baseline library hand-made carries no"):
        compare(library(), powered())
    print("power: two libraries without power compare as before", flush=True)
    assert len(compare(library(), library()).kinds["internal_power"].pct) == 0


def test_power_units_must_be_given(tmp_path):
    print("\npower: a library with power but no voltage_unit or leakage_power_unit fails", flush=True)
    path = tmp_path / "units.lib"
    for unit in ('    voltage_unit : "1V";\n', '    leakage_power_unit : "1nW";\n'):
        path.write_text(liberty_text(power=POWER).replace(unit, ""))
        with pytest.raises(BenchError, match=f"no {unit.split(':')[0].strip()}"):
            read_library(path)
    print("power: a garbled energy fails", flush=True)
    path.write_text(liberty_text(power={**POWER, "rise": '"0.01, 0.02, 0.09", "0.011, 0.0x21, 0.091", '
                                                       '"0.012, 0.022, 0.092"'}))
    with pytest.raises(BenchError, match="internal_power from A rise_power values: not a list of numbers"):
        read_library(path)


def test_unequal_own_capacitance_compares_power_on_deck_loads():
    print(f"\npower: Y's energies indexed by the deck load plus C_Z of {OWN_TT * 1e3} fF and of {OWN_SS * 1e3} fF "
          "compare at equal deck loads in both orders", flush=True)
    tt, ss = library(own=OWN_TT, power=POWER), library(own=OWN_SS, power=POWER)
    for base, candidate in ((tt, ss), (ss, tt)):
        result = compare(base, candidate)
        drift = result.kinds["internal_power"]
        assert result.interpolated == 0 and result.outside == []
        assert len(drift.pct) == 2 * 9 + 3 and drift.pct == pytest.approx([0.0] * len(drift.pct), abs=1e-9)
        loads = {load for row, name, kind, slew, load, *_ in result.points if row == POWER_ROW}
        assert sorted(loads) == pytest.approx(LOADS, rel=1e-9)
    print("power: C_Z on one side only is an error, as it is for the timing tables", flush=True)
    with pytest.raises(BenchError, match="inv Y capacitance .candidate only"):
        compare(library(power=POWER), library(own=OWN_TT, power=POWER))


def test_power_in_the_report_and_the_tables_of_points():
    print("\npower: the per-kind table, the per-row table and both csv files carry leakage and internal power",
          flush=True)
    leakage = {"A": LEAKAGE["A"] * 1.06, "!A": LEAKAGE["!A"]}
    result = compare(powered(), powered(leakage=leakage, input=[0.003, 0.0031, 0.0035 * 1.02]))
    text = bench.report_text("power", "pytest", [], result, ("ngspice-45", "abc1234"))
    assert "| leakage_power | 3 | +6.00 | +0.00 | 1 |" in text
    assert "| internal_power | 21 | +2.00 | +0.00 | 0 |" in text
    assert "| inv |  |  |  |  |  |  | +6.00 / +0.00 |  |" in text
    assert "| inv A internal_power |  |  |  |  |  |  |  | +2.00 / +0.00 |" in text
    assert "| inv | leakage_power when A |  |  | 0.0023765 | 0.00251909 | +6.00 |" in text
    assert "1 fJ and a leakage against the baseline or 0.01 pW" in text
    points = bench.points_csv(result).splitlines()
    assert "inv,leakage_power when A,leakage_power,,,0.0023765,0.00251909,6,1" in points
    assert "inv A internal_power,rise_power,internal_power,1,,0.0035,0.00357,2,0" in points
    rows = bench.rows_csv(result).splitlines()
    assert "inv,leakage_power,3,6,0,1,0" in rows and f"{POWER_ROW},internal_power,18,0,0,0,0" in rows
