"""Regression bench tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from emrix import bench, decks
from emrix.bench import BenchError, Library, Table, aligned, compare, read_library
from emrix.characterize import ConfigError, load_config

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "template_thresholds.patch"

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
DELAY = [[0.020, 0.030, 0.100], [0.040, 0.050, 0.120], [0.300, 0.310, 0.400]]
RECEIVER = [[0.0020, 0.0021, 0.0022], [0.0023, 0.0024, 0.0025], [0.0026, 0.0027, 0.0028]]


def table(values, slews=SLEWS, loads=LOADS):
    return Table(np.array(slews, float), np.array(loads, float), np.array(values, float))


def library(delay_rise=DELAY, delay_fall=DELAY, receiver=RECEIVER, limit=1.0, limit_kinds="nldm", corner_row="inv Y"):
    """A hand-made model of one timing group, its input pin and one limit."""
    result = Library("hand-made", 1.8)
    row = f"{corner_row} from A combinational negative_unate"
    result.tables[(row, "cell_rise")] = ("delay", table(delay_rise))
    result.tables[(row, "cell_fall")] = ("delay", table(delay_fall))
    result.tables[(row, "receiver_capacitance2_rise")] = ("receiver_capacitance2", table(receiver))
    result.tables[("inv A", "capacitance")] = ("capacitance", Table(np.array([]), np.array([]), np.array(0.002)))
    result.limits[("inv", "Y", "max_capacitance")] = (limit, limit_kinds)
    result.limits[("inv", "A", "max_transition")] = (1.0, "nldm")
    return result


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
        drift = result.rows[("inv Y from A combinational negative_unate", "delay")]
        print(f"  rise {rise}, fall {fall}: worst {drift.worst:+.3f}%")
        assert drift.worst == pytest.approx(6.0)


def test_drift_against_a_hand_calculation():
    print("drift: delay 0.050 to 0.0535 ns at the middle point is +7% by hand, and beyond 5% and 2 ps")
    values = np.array(DELAY)
    values[1, 1] = 0.0535
    result = compare(library(), library(delay_rise=values))
    assert result.rows[("inv Y from A combinational negative_unate", "delay")].worst == pytest.approx(7.0)
    assert result.kinds["delay"].beyond == 1
    assert result.failed


def test_table_on_one_side_only_is_an_error():
    base, candidate = library(), library()
    del candidate.tables[("inv Y from A combinational negative_unate", "receiver_capacitance2_rise")]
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


def test_interpolation_off_the_grid():
    print("aligned: a candidate whose corners all differ, read at points off its grid and in its last interval")
    slews, loads = np.array([0.01, 0.2, 1.5]), np.array([0.001, 0.05, 0.3])
    values = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [7.0, 13.0, 17.0]])
    base = table(np.ones((2, 2)), slews=[0.1, 1.2], loads=[0.02, 0.25])
    _, found, _, left_out, interpolated = aligned(base, table(values, slews, loads))
    assert interpolated and left_out == 0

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
    print("aligned: a baseline point past the candidate's range is left out")
    base = table(np.ones((2, 2)), slews=[0.1, 3.0], loads=[0.02, 0.25])
    _, found, _, left_out, _ = aligned(base, table(values, slews, loads))
    assert left_out == 2 and len(found) == 2
    print("aligned: 1% of the last slew interval past the end is extrapolated, 3% is left out")
    past = [1.5 + 0.01 * 1.3, 1.5 + 0.03 * 1.3]
    _, found, _, left_out, _ = aligned(table(np.ones((2, 1)), slews=past, loads=[0.02]), table(values, slews, loads))
    assert left_out == 1 and found[0] == pytest.approx(by_hand(1.2, 0.02) + (by_hand(1.5, 0.02) - by_hand(1.2, 0.02))
                                                       * (past[0] - 1.2) / 0.3)


VECTOR = """vector ("ccs_current") {{
    reference_time : {reference};
    index_1("{slew}");
    index_2("{load}");
    index_3("{times}");
    values("{currents}");
}}"""

LIBERTY = """library ("hand_made") {{
    time_unit : "1ns";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    cell ("lib__inv") {{
        pin ("A") {{
            capacitance : 0.002;
            direction : "input";
            /* set by nldm */
            max_transition : 1;
        }}
        pin ("Y") {{
            direction : "output";
            {record}
            max_capacitance : 0.1;
            /* set by nldm */
            max_transition : 1;
            timing () {{
                cell_rise ("del_1_2_2") {{
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("{values}");
                }}
                output_current_rise () {{
                    {vectors}
                }}
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }}
        }}
    }}
}}
"""


def liberty_text(values='0.02, 0.1", "0.3, 0.4', record="/* set by nldm */"):
    """A hand-made library; each vector is a square current pulse of 0.1 ns from 1 ns."""
    vectors = []
    for slew in (0.01, 1):
        for load in (0.001, 0.1):
            # a pulse that charges the load to the supply over its length
            amplitude = load * 1.8 / 0.1
            vectors.append(VECTOR.format(reference=0.95, slew=slew, load=load, times="1, 1.0001, 1.1, 1.1001",
                                         currents=f"0, {amplitude:.7g}, {amplitude:.7g}, 0"))
    return LIBERTY.format(values=values, record=record, vectors="\n".join(vectors))


def test_read_library_and_current_against_a_hand_calculation(tmp_path):
    path = tmp_path / "hand.lib"
    path.write_text(liberty_text())
    found = read_library(path)
    row = "inv Y from A combinational negative_unate"
    assert found.tables[(row, "cell_rise")][1].values.tolist() == [[0.02, 0.1], [0.3, 0.4]]
    assert found.limits[("inv", "Y", "max_capacitance")] == (0.1, "nldm")

    # The pulse rises over 0.1 ps and then holds, so 50% of its charge has flowed
    # at 1.0001 + 0.04995 ns, and 20 to 80% takes 60% of the flat part's 0.1 ns
    delay = found.tables[(row, "output_current_rise delay")][1].values
    slew = found.tables[(row, "output_current_rise slew")][1].values
    print(f"output_current: delay {delay.ravel()}, slew {slew.ravel()}; by hand 0.10005 and 0.06 ns")
    assert delay == pytest.approx(1.0001 + 0.04995 - 0.95, abs=1e-6)
    assert slew == pytest.approx(0.06, abs=1e-6)


def test_current_of_few_knots_against_a_hand_calculation(tmp_path):
    print("output_current: a triangle of three knots, 0.1 ns up and 0.1 ns down, charging the load to the supply")
    text = liberty_text()
    triangle = '"0, {peak:.7g}, 0"'
    for load in (0.001, 0.1):
        peak = 2 * load * 1.8 / 0.2
        text = text.replace(f'index_2("{load}");\n    index_3("1, 1.0001, 1.1, 1.1001");',
                            f'index_2("{load}");\n    index_3("1, 1.1, 1.2");')
        text = text.replace(f'values("0, {load * 1.8 / 0.1:.7g}, {load * 1.8 / 0.1:.7g}, 0");',
                            f'values({triangle.format(peak=peak)});')
    path = tmp_path / "triangle.lib"
    path.write_text(text)
    found = read_library(path)
    row = "inv Y from A combinational negative_unate"
    delay = found.tables[(row, "output_current_rise delay")][1].values
    slew = found.tables[(row, "output_current_rise slew")][1].values

    # The charge grows as the square of time on the way up: 20% at 0.1 ns times
    # the root of 0.4, 50% at the peak, and 80% as far before the end
    first = 0.1 * 0.4 ** 0.5
    print(f"  delay {delay.ravel()}, slew {slew.ravel()}; by hand 0.15 and {0.2 - 2 * first:.5f} ns")
    assert delay == pytest.approx(1.1 - 0.95, abs=1e-6)
    assert slew == pytest.approx(0.2 - 2 * first, abs=1e-6)


def test_garbled_or_incomplete_library_fails(tmp_path):
    path = tmp_path / "hand.lib"
    print("read_library: a missing file, a garbled value, a limit without its record and an unparsed file fail")
    with pytest.raises(BenchError, match="not found"):
        read_library(path)
    path.write_text(liberty_text(values='0.02, x", "0.3, 0.4'))
    with pytest.raises(BenchError, match="not a list of numbers"):
        read_library(path)
    path.write_text(liberty_text(record=""))
    with pytest.raises(BenchError, match="no record of the table kind"):
        read_library(path)
    path.write_text(liberty_text().replace("cell (", "cell ((", 1))
    with pytest.raises(BenchError, match="does not parse"):
        read_library(path)
    path.write_text(liberty_text(values='0.02, 0.1, 0.2", "0.3, 0.4, 0.5'))
    with pytest.raises(BenchError, match="do not fit"):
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
    base, candidate = library(), library()
    row = "inv Y from A combinational negative_unate"
    vectors = table(DELAY)
    base.tables[(row, "output_current_rise delay")] = ("output_current", vectors)
    print("compare: vectors that the candidate's configuration leaves out are not compared, and are listed")
    result = compare(base, candidate, left_out=(frozenset(), frozenset({row})))
    assert result.left_out == [(row, "output_current_rise delay", "candidate")]
    assert len(result.kinds["output_current"].pct) == 0
    print("compare: the same vectors missing without that entry, or left out by the other side, are an error")
    with pytest.raises(BenchError, match="one side only"):
        compare(base, candidate)
    with pytest.raises(BenchError, match="one side only"):
        compare(base, candidate, left_out=(frozenset({row}), frozenset()))
