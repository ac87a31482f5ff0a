"""Enable study of the three-state cells"""

import math
import re
from pathlib import Path

import pandas as pd
import pytest

from emrix import decks, enable, reader
from emrix.cells import load_cell
from emrix.characterize import load_config, narrow
from emrix.kit import Kit
from emrix.measure import MeasureError
from emrix.reports import enable as enable_report
from emrix.runs import RunError, init_text
from helpers import WORKERS, read_written
from report_cases import report, write, write_json
from spice import run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ebufn_2"
JOBS = min(WORKERS, 2)

# grid point of hd ebufn_2 at tt whose written table the study's DC preparation repeats
TT_SLEW_NS = 0.122474
TT_LOAD_PF = 0.007919507
WRITTEN_BOUND = 0.005

# grid point of the hand-set deck of sg13g2_ebufn_2 at typ
HAND_DECK = "sg13g2_enable_driven_A1_point.sp"
HAND_SLEW_NS = 1.574
HAND_LOAD_PF = 0.0068
HAND_BOUND_PS = 1.0

# a preparation must move the delay past this for the hand-set deck to tell them apart
DISTINCT_PS = 2.0
SETTLED_FRACTION = 0.01

PWL = re.compile(r"pwl\(([^)]*)\)")


def point(group="ebufn_2__TE_B_Z_enable_A1", slew=0.1, load=0.001, delay=(100.0, 90.0), slew_values=(50.0, 50.0)):
    """One row of a study's points, with DC and driven values of delay and slew in ps."""
    row = {"library": "sky130_fd_sc_hd", "corner": "tt", "cell": "ebufn_2", "group": group, "when": "A",
           "edge": "rise", "slew": slew, "load": load}
    for quantity, (dc, driven) in (("delay", delay), ("slew", slew_values)):
        row.update({f"{quantity}_dc": dc, f"{quantity}_driven": driven, f"{quantity}_difference": driven - dc,
                    f"{quantity}_percent": enable.percent(dc, driven)})
    return row


# 1. the bound and the picks

@pytest.mark.parametrize("dc, excess, expected", [
    (100.0, 5.0 + 1e-6, True), (100.0, 5.0 - 1e-6, False), (100.0, -(5.0 + 1e-6), False),
    (-100.0, 5.0 + 1e-6, True), (-100.0, 5.0 - 1e-6, False),
])
def test_bound_just_past_five_percent(dc, excess, expected):
    found = enable.slower(dc, dc + excess)
    print(f"\nDC {dc} ps, driven {dc + excess:.6f} ps: bound {enable.bound_ps(dc)} ps, slower {found}", flush=True)
    assert enable.bound_ps(dc) == pytest.approx(5.0)
    assert found is expected


@pytest.mark.parametrize("dc, excess, expected", [
    (20.0, 2.0 + 1e-6, True), (20.0, 2.0 - 1e-6, False), (20.0, -(2.0 + 1e-6), False),
    (-20.0, 2.0 + 1e-6, True), (0.0, 2.0 - 1e-6, False),
])
def test_bound_just_past_two_ps(dc, excess, expected):
    found = enable.slower(dc, dc + excess)
    print(f"\nDC {dc} ps, driven {dc + excess:.6f} ps: bound {enable.bound_ps(dc)} ps, slower {found}", flush=True)
    assert enable.bound_ps(dc) == 2.0
    assert found is expected


def test_percent_passes_five_where_the_bound_passes():
    # 5% of 100 ps and 2 ps over 40 ps are both the bound
    print(f"\n{enable.percent(100.0, 105.0)}% at 100 ps, {enable.percent(20.0, 22.0)}% at 20 ps", flush=True)
    assert enable.percent(100.0, 105.0) == pytest.approx(5.0)
    assert enable.percent(20.0, 22.0) == pytest.approx(5.0)
    assert enable.percent(-100.0, -110.0) == pytest.approx(-10.0)


def test_findings_name_each_slower_value():
    points = pd.DataFrame([
        point("ebufn_2__TE_B_Z_enable_A0", 0.01, 0.0005, (100.0, 105.5), (30.0, 31.0)),
        point("ebufn_2__TE_B_Z_enable_A1", 1.5, 0.0079, (100.0, 104.5), (30.0, 32.5)),
        point("ebufn_2__TE_B_Z_enable_A1", 0.45, 0.0005, (100.0, 80.0), (30.0, 20.0)),
    ])
    found = enable.findings(points)
    print(f"\n{found[['group', 'slew', 'load', 'quantity', 'dc', 'driven']]}", flush=True)
    assert list(zip(found.group, found.slew, found.load, found.quantity)) == [
        ("ebufn_2__TE_B_Z_enable_A0", 0.01, 0.0005, "delay"), ("ebufn_2__TE_B_Z_enable_A1", 1.5, 0.0079, "slew")]
    assert list(found.dc) == [100.0, 30.0] and list(found.driven) == [105.5, 32.5]


def test_findings_refuse_a_value_that_is_no_number():
    points = pd.DataFrame([point(delay=(100.0, math.nan))])
    with pytest.raises(MeasureError, match="delay is not a number"):
        enable.findings(points)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_and_greatest_in_both_orders(order):
    rows = [point(slew=0.01, delay=(100.0, 97.0)), point(slew=1.5, delay=(100.0, 102.0))]
    points = pd.DataFrame([rows[number] for number in order]).reset_index(drop=True)
    largest = enable.largest(points, "delay_difference")
    greatest = enable.greatest(points, "delay_difference")
    print(f"\norder {order}: largest {largest.delay_difference} at {largest.slew} ns, "
          f"greatest {greatest.delay_difference} at {greatest.slew} ns", flush=True)
    assert (largest.slew, largest.delay_difference) == (0.01, -3.0)
    assert (greatest.slew, greatest.delay_difference) == (1.5, 2.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_picks_the_largest_in_both_orders(order):
    rows = [point(slew=0.01, delay=(100.0, 96.0), slew_values=(40.0, 41.0)),
            point(slew=1.5, delay=(20.0, 17.5), slew_values=(40.0, 38.0))]
    points = pd.DataFrame([rows[number] for number in order]).reset_index(drop=True)
    largest = enable_report.largest_rows(points).set_index("quantity")
    print(f"\norder {order}:\n{largest[['difference', 'difference_at', 'percent', 'percent_at', 'excess']]}",
          flush=True)

    # -4 ps is 4% of 100 ps, -2.5 ps is 6.25% of 40 ps
    assert largest.loc["delay", "difference"] == -4.0 and "at 0.01 ns" in largest.loc["delay", "difference_at"]
    assert largest.loc["delay", "percent"] == pytest.approx(-6.25)
    assert "at 1.5 ns" in largest.loc["delay", "percent_at"]
    assert largest.loc["slew", "difference"] == -2.0 and largest.loc["slew", "excess"] == 1.0
    assert "at 0.01 ns" in largest.loc["slew", "excess_at"]


def test_picks_refuse_an_empty_or_unnumbered_column():
    with pytest.raises(MeasureError, match="no point"):
        enable.largest(pd.DataFrame(columns=["delay_difference"]), "delay_difference")
    with pytest.raises(MeasureError, match="not a number"):
        enable.greatest(pd.DataFrame([point(delay=(100.0, math.nan))]), "delay_difference")


# 2. missing and garbled results and inputs

def hd_plan(tmp_path, slews=(TT_SLEW_NS,), loads=(TT_LOAD_PF,)):
    config = narrow(load_config(ROOT / "configs" / "tt.toml"), ["ebufn_2"])
    return enable.plan(config, tmp_path, ROOT / "cells", grid=decks.Grid(list(slews), list(loads)))


def measured(deck, delay=50e-12, transition=30e-12):
    """A deck's result as the runner returns it, one point for each slew and load."""
    (edge,) = deck.arc.edges
    points = [{"index": number, "edge": edge, "slew": slew * 1e-9, "load": load * 1e-12,
               "values": {"cell_delay": delay, "transition": transition, "output_start": 0.0}}
              for number, (slew, load) in enumerate((slew, load) for slew in deck.grid.slews
                                                    for load in deck.grid.loads)]
    return {"points": points}


def test_collect_of_whole_results(tmp_path):
    study_plan = hd_plan(tmp_path, loads=(0.0005, TT_LOAD_PF))
    results = {deck.name: measured(deck, 60e-12 if deck.preparation == "dc" else 50e-12)
               for deck in study_plan.decks}
    points = enable.collect(study_plan, results)
    print(f"\n{points[['group', 'slew', 'load', 'delay_dc', 'delay_driven', 'delay_difference']]}", flush=True)
    assert len(points) == 4
    assert points.delay_difference.tolist() == pytest.approx([-10.0] * 4)


def test_collect_fails_on_a_missing_point(tmp_path):
    study_plan = hd_plan(tmp_path, loads=(0.0005, TT_LOAD_PF))
    results = {deck.name: measured(deck) for deck in study_plan.decks}
    results[study_plan.decks[1].name]["points"].pop()
    with pytest.raises(MeasureError, match="1 grid points missing"):
        enable.collect(study_plan, results)


def test_collect_fails_on_a_missing_measure_or_deck(tmp_path):
    study_plan = hd_plan(tmp_path)
    results = {deck.name: measured(deck) for deck in study_plan.decks}
    del results[study_plan.decks[0].name]["points"][0]["values"]["transition"]
    with pytest.raises(MeasureError, match="no measure transition"):
        enable.collect(study_plan, results)
    del results[study_plan.decks[0].name]
    with pytest.raises(MeasureError, match="no result of deck"):
        enable.collect(study_plan, results)


def test_collect_fails_on_a_transition_of_zero(tmp_path):
    study_plan = hd_plan(tmp_path)
    results = {deck.name: measured(deck, transition=0.0) for deck in study_plan.decks}
    with pytest.raises(MeasureError, match="zero or negative"):
        enable.collect(study_plan, results)


def written_tt():
    library = read_written()
    return enable.Written(library, Kit("tt"))


def test_written_tables_refuse_a_point_off_the_index(tmp_path):
    written = written_tt()
    study_plan = hd_plan(tmp_path)
    written.check(study_plan)
    deck = study_plan.decks[0]
    with pytest.raises(reader.LibertyError, match="slew 0.13 is no point"):
        written.values(deck.cell, deck.arc, 0.13, TT_LOAD_PF + written.own_capacitance("ebufn_2", "Z"))
    with pytest.raises(reader.LibertyError, match="load index 0.007919507 is no point"):
        written.values(deck.cell, deck.arc, TT_SLEW_NS, TT_LOAD_PF)


def without_first_capacitance(text):
    """The text with its first capacitance attribute line taken out."""
    lines = text.split("\n")
    first = next(number for number, line in enumerate(lines) if line.strip().startswith("capacitance :"))
    return "\n".join(lines[:first] + lines[first + 1:])


def test_written_tables_refuse_an_output_without_capacitance():
    text = written_text()
    cell = reader.cell_text(text, "sky130_fd_sc_hd__ebufn_2")
    z = cell.index('pin ("Z")')
    changed = cell[:z] + without_first_capacitance(cell[z:])
    library = reader.parse(reader.header_text(text)[:-2] + changed + "}\n")
    with pytest.raises(reader.LibertyError, match="Z has no capacitance"):
        enable.Written(library, Kit("tt")).own_capacitance("ebufn_2", "Z")


def run_record(build, corner="tt", library=None, **changes):
    folder = Path(build) / "lib" / "sky130_fd_sc_hd" / "tt"
    library = library or write(folder / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib", "library (x) {\n")
    record = {"commit": "abc1234", "corner": corner, "library": str(library), "cells": ["ebufn_2"], **changes}
    write_json(folder / "run.json", record)
    return folder


def no_run(build):
    return None


def garbled_record(build):
    write(Path(build) / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json", '{"commit": "abc1234", ')


def other_corner(build):
    run_record(build, corner="ss")


def no_cells(build):
    folder = run_record(build)
    write_json(folder / "run.json", {"commit": "abc1234", "corner": "tt",
                                     "library": str(folder / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib")})


def written_text():
    return reader.read_text(ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" /
                            "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib")


def cut_library(build):
    # end the library inside the three-state cell, as a write that stopped would
    text = written_text()
    cut = text.index('cell ("sky130_fd_sc_hd__ebufn_2")') + 5000
    folder = Path(build) / "lib" / "sky130_fd_sc_hd" / "tt"
    run_record(build, library=write(folder / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib", text[:cut]))


def garbled_value(build):
    # spoil the first row of the first enable table of Z
    text = written_text()
    start = text.index('cell ("sky130_fd_sc_hd__ebufn_2")')
    group = text.rindex("timing () {", 0, text.index('timing_type : "three_state_enable"', start))
    end = text.index("values", group)
    folder = Path(build) / "lib" / "sky130_fd_sc_hd" / "tt"
    garbled = text[:end] + text[end:].replace('values("', 'values("x', 1)
    run_record(build, library=write(folder / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib", garbled))


def library_elsewhere(build):
    run_record(build, library=write(Path(build) / "elsewhere.lib", "library (x) {}\n"))


def without_capacitance(build):
    text = written_text()
    cell = reader.cell_text(text, "sky130_fd_sc_hd__ebufn_2")
    z = cell.index('pin ("Z")')
    changed = cell[:z] + without_first_capacitance(cell[z:])
    folder = Path(build) / "lib" / "sky130_fd_sc_hd" / "tt"
    run_record(build, library=write(folder / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib",
                                    reader.header_text(text)[:-2] + changed + "}\n"))


@pytest.mark.parametrize("prepare, message", [
    (no_run, "run.json not found"),
    (garbled_record, "not JSON"),
    (other_corner, "records corner ss, not tt"),
    (no_cells, "missing cells"),
    (cut_library, "is not closed"),
    (garbled_value, "Z timing from TE_B three_state_enable"),
    (library_elsewhere, "lies outside its own folder"),
    (without_capacitance, "Z has no capacitance"),
])
def test_report_fails_on_a_missing_or_garbled_input(tmp_path, monkeypatch, capsys, prepare, message):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    prepare(build)
    status = report("enable", "--configs", "configs/tt.toml", "--build", str(build), "--jobs", "1",
                    "--output", str(tmp_path / "enable.md"))
    error = capsys.readouterr().err
    print(f"\n{prepare.__name__}: exit status {status}, {error.strip()}", flush=True)
    assert status == 1 and message in error
    assert not (tmp_path / "enable.md").exists()
    assert not (build / "runs").exists(), "a deck ran before the inputs were read"


def test_report_fails_on_a_configuration_without_three_state_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = write(tmp_path / "inverter.toml",
                   f'base = "{ROOT / "configs" / "tt.toml"}"\nname = "inverter"\ncells = ["clkinv_8"]\n')
    status = report("enable", "--configs", str(config), "--build", str(tmp_path / "build"), "--jobs", "1",
                    "--output", str(tmp_path / "enable.md"))
    error = capsys.readouterr().err
    print(f"\nexit status {status}, {error.strip()}", flush=True)
    assert status == 1 and "no cell of the configuration has a three-state output" in error


def test_report_says_when_a_corner_has_no_slower_point():
    rows = [point(slew=0.01, delay=(100.0, 96.0)), point(slew=1.5, delay=(100.0, 106.0))]
    other = {**point(slew=0.01, delay=(50.0, 49.0)), "corner": "ss"}
    points = pd.DataFrame(rows + [other])
    points["own"], points["index"] = 0.003, points["load"] + 0.003
    for quantity in enable.QUANTITIES:
        points[f"{quantity}_written"] = points[f"{quantity}_dc"]
        points[f"{quantity}_written_percent"] = 0.0
    study = enable.Study(points, enable.findings(points),
                         pd.DataFrame([{"deck": "sky130_fd_sc_hd/tt/ebufn_2__TE_B_Z_enable_A1_dc", "points": 2,
                                        "cached": True}]), 12.0)
    inputs = pd.DataFrame([{"library": "sky130_fd_sc_hd", "corner": corner, "config": f"configs/{corner}.toml",
                            "written": "`written.lib`", "commit": "`abc1234`"} for corner in ("tt", "ss")])
    text = enable_report.render("python3 -m emrix report enable", "abc1234", study, inputs)
    print(f"\n{text[text.index('## Points slower'):text.index('## sky130_fd_sc_hd tt')]}", flush=True)
    assert "sky130_fd_sc_hd ss has no such point." in text
    assert "sky130_fd_sc_hd tt has one such value." in text
    assert "smaller delay at 2 of 3 points and the smaller slew at 0" in text
    assert "in delay at 1 point and in slew at 0 points" in text
    assert "| ebufn_2__TE_B_Z_enable_A1 | delay | 1.5 | 1 | 100.00 | 106.00 | +6.00 | +6.00 | 5.00 |" in text
    assert "read from the cache" in text


# 3. the driven deck's text

def pairs(text):
    """Time and value pairs of a pwl list."""
    words = [float(word) for word in text.replace(",", " ").split()]
    return list(zip(words[::2], words[1::2]))


def driven_deck(arc_suffix):
    kit = Kit("tt")
    cell = load_cell(ROOT / "cells" / "ebufn_2.toml", kit.supplies)
    (arc,) = [arc for arc in cell.timing_arcs() if arc.label == f"ebufn_2__TE_B_Z_enable_{arc_suffix}"]
    return arc, decks.enable_driven_deck(arc, cell, kit, kit.header(), decks.Grid([TT_SLEW_NS], [TT_LOAD_PF]))


@pytest.mark.parametrize("arc_suffix, pull_level", [("A1", 0.0), ("A0", 1.8)])
def test_driven_deck_phases_in_order(arc_suffix, pull_level):
    arc, text = driven_deck(arc_suffix)
    (enable_line,) = [line for line in text.splitlines() if line.startswith("vin TE_B 0 pwl(")]
    (pull_line,) = [line for line in text.splitlines() if line.startswith("bpull Z 0 ")]
    enable_pin = pairs(PWL.search(enable_line).group(1))
    match = re.search(r"i=\(v\(Z\) - (\S+)\) \* pwl\(time, (.*)\)$", pull_line)
    assert match, f"pull line not read: {pull_line}"
    level, pull = float(match.group(1)), pairs(match.group(2))
    print(f"\n{arc.label}: TE_B {enable_pin}\n  pull to {level} V: {pull}", flush=True)

    # TE_B low enables: drive, disabling edge, hold, enabling edge
    (start, on), (disable_start, on_again), (disable_end, off), (enable_start, off_again), (_, on_last) = enable_pin
    assert start == 0 and on == on_again == on_last == 0.0 and off == off_again == 1.8

    # pull off, ramped on after the disabling edge, held, released before the enabling edge
    (_, zero), (pull_start, zero_again), (pull_on, conductance), (pull_off, held), (release, off_value), _ = pull
    assert zero == zero_again == off_value == 0 and conductance == held > 0
    assert level == pull_level
    order = [0.0, disable_start, disable_end, pull_start, pull_on, pull_off, release, enable_start]
    assert order == sorted(order) and len(set(order)) == len(order), f"phases out of order: {order}"
    assert enable_start - release == pytest.approx(1.5e-9, rel=1e-9)
    print(f"  release {release * 1e9:g} ns, enabling edge {enable_start * 1e9:g} ns", flush=True)

    # The alter line keeps the phase times; each phase is checked where it ends
    (alter,) = [line for line in text.splitlines() if "alter @vin[pwl]" in line]
    assert alter.split("[")[2].split()[:8] == enable_line.split("pwl(")[1].split()[:8]
    for name, time in (("driven_level", disable_start), ("disabled_level", pull_start), ("pulled_level", release)):
        assert f"meas tran {name} find v(Z) at={decks.number(time)}" in text
    for name in ("cell_delay", "transition"):
        (line,) = [line for line in text.splitlines() if line.strip().startswith(f"meas tran {name} ")]
        assert line.count(f"td={decks.number(enable_start)}") == 2, f"{name} is not timed after the enabling edge"


# 4. runs of one point

def ihp_config():
    return narrow(load_config(ROOT / "configs" / "ihp_typ.toml"), ["sg13g2_ebufn_2"])


def test_unpulled_output_is_an_error(tmp_path, monkeypatch):
    # A pull too weak to move Z leaves it at its driven level, and the deck must stop
    monkeypatch.setattr(decks, "PULL_CONDUCTANCE", 1e-9)
    with pytest.raises(RunError, match="EMRIX_UNSETTLED pull"):
        enable.run(ihp_config(), tmp_path, JOBS, ROOT / "cells", ["sg13g2_ebufn_2__TE_B_Z_enable_A1"],
                   decks.Grid([HAND_SLEW_NS], [HAND_LOAD_PF]))


def test_dc_preparation_repeats_the_written_table(tmp_path):
    library = read_written()
    config = narrow(load_config(ROOT / "configs" / "tt.toml"), ["ebufn_2"])
    study = enable.run(config, tmp_path, JOBS, ROOT / "cells", ["ebufn_2__TE_B_Z_enable_A1"],
                       decks.Grid([TT_SLEW_NS], [TT_LOAD_PF]), library)
    (row,) = study.points.itertuples()
    print(f"\n{row.group} at {row.slew} ns, deck load {row.load} pF, index {row.index:.7g} pF", flush=True)
    assert row.index == pytest.approx(TT_LOAD_PF + library.cell("sky130_fd_sc_hd__ebufn_2").pin("Z").capacitance)
    for quantity in enable.QUANTITIES:
        dc, written = getattr(row, f"{quantity}_dc"), getattr(row, f"{quantity}_written")
        difference = (dc - written) / written
        print(f"  {quantity}: DC {dc:.4f} ps, written {written:.4f} ps, {difference * 100:+.4f}%", flush=True)
        assert abs(difference) <= WRITTEN_BOUND


def test_driven_preparation_against_hand_set_deck(tmp_path):
    study_plan = enable.plan(ihp_config(), tmp_path / "build", ROOT / "cells", ["sg13g2_ebufn_2__TE_B_Z_enable_A1"],
                             decks.Grid([HAND_SLEW_NS], [HAND_LOAD_PF]))
    study = enable.run_plans([study_plan], tmp_path / "build", JOBS)
    (row,) = study.points.itertuples()
    vdd = study_plan.header.vdd

    # run the hand-set deck with the ngspice initialisation of the study's decks
    deck = (CASES / HAND_DECK).read_text()
    print(f"\nrunning {HAND_DECK}", flush=True)
    names = ["cell_rise", "rise_transition", "input_slew", "driven", "pulled", "output_start"]
    result = run(with_kit_root(deck), tmp_path / "hand", names, init=init_text(study_plan.decks[0].text))
    assert math.isclose(result["input_slew"] * 1e9, HAND_SLEW_NS, rel_tol=1e-4)
    assert result["driven"] > (1 - SETTLED_FRACTION) * vdd, f"Z was driven only to {result['driven']:g} V"
    assert result["pulled"] < SETTLED_FRACTION * vdd, f"Z was pulled only to {result['pulled']:g} V"

    # compare the two, and check that the DC preparation lies apart from both
    hand = {"delay": result["cell_rise"] * 1e12, "slew": result["rise_transition"] * 1e12}
    for quantity in enable.QUANTITIES:
        driven, dc = getattr(row, f"{quantity}_driven"), getattr(row, f"{quantity}_dc")
        print(f"  {quantity}: driven {driven:.3f} ps, hand-set {hand[quantity]:.3f} ps, DC {dc:.3f} ps", flush=True)
        assert abs(driven - hand[quantity]) <= HAND_BOUND_PS
        assert abs(dc - hand[quantity]) > DISTINCT_PS, f"the DC preparation gives the hand-set {quantity} too"
