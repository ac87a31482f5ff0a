"""Time-step convergence tests"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from emrix import ccs, decks
from emrix.reports import ReportError, read_step_records
from emrix.reports.convergence import (Point, change_pct, cost, deck_load, measure_points, read_bench_points,
                                       summary, worst_points)

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ("arc.sp", "enable.sp", "enable_driven.sp", "disable.sp", "receiver_charge.sp", "tristate_cap.sp", "chain.sp",
             "disable_power.sp", "input_power.sp")
HEADER = "row,table,kind,slew,load,baseline,candidate,pct,beyond_bound\n"
GROUPS = {"inv Y from A combinational negative_unate": ("inv__A_Y", [0.001, 0.01, 0.1], 0.0),
          "buf Z from A combinational positive_unate when !EN": ("buf__A_Z_EN0", [0.001, 0.01], 0.003)}


def bench_csv(tmp_path, lines):
    path = tmp_path / "points.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_every_timing_template_carries_the_truncation_control():
    for name in TEMPLATES:
        text = (decks.DECKS / name).read_text()
        print(f"{name}: the .option line carries the truncation control")
        assert re.search(r"^\.option seed=\$\{seed\} \$\{truncation\} \$\{options\}$", text, re.MULTILINE)


def test_truncation_control_scales_with_the_step():
    print("truncation: trtol 0.1 at the chosen step, a quarter of it at half the step, chgtol unchanged")
    assert decks.truncation(decks.Options()) == "trtol=0.1 chgtol=1e-16"
    assert decks.truncation(decks.Options(max_step_scale=0.5)) == "trtol=0.025 chgtol=1e-16"
    assert decks.truncation(decks.Options(max_step_scale=0.25)) == "trtol=0.00625 chgtol=1e-16"
    assert decks.truncation("") == "trtol=0.1 chgtol=1e-16"


def test_vector_times_against_a_hand_calculation():
    # A constant 100 uA into 10 fF from 0 V rises 10 V per ns, so at 1.8 V the 20, 50
    # and 80% crossings fall at 36, 90 and 144 ps after the current starts
    times = np.array([100e-12, 400e-12])
    currents = np.array([100e-6, 100e-6])
    delay, span = ccs.vector_times(times, currents, 10e-15, 1.8, True, 50e-12)
    print(f"vector: 50% at {delay * 1e12:.3f} ps after the reference, 20 to 80% in {span * 1e12:.3f} ps")
    assert delay == pytest.approx(140e-12, rel=1e-6) and span == pytest.approx(108e-12, rel=1e-6)

    # a falling edge from the rail, with the reference after the start
    delay, span = ccs.vector_times(times, -currents, 10e-15, 1.8, False, 150e-12)
    assert delay == pytest.approx(40e-12, rel=1e-6) and span == pytest.approx(108e-12, rel=1e-6)


def test_change_is_taken_against_40_ps_or_the_value():
    print("change: 1 ps on 20 ps is 2.5% of 40 ps, on 100 ps it is 1%; capacitance has no floor")
    assert change_pct("delay", 20.0, 21.0) == pytest.approx(2.5)
    assert change_pct("current_slew", 100.0, 99.0) == pytest.approx(-1.0)
    assert change_pct("receiver_capacitance2", 2.0, 2.1) == pytest.approx(5.0)
    with pytest.raises(ReportError, match="zero"):
        change_pct("receiver_capacitance2", 0.0, 0.1)


def test_worst_points_take_largest_drift_in_either_order(tmp_path):
    lines = ["inv Y from A combinational negative_unate,cell_rise,delay,0.1,0.01,1,1,-4.5,0",
             "inv Y from A combinational negative_unate,rise_transition,slew,0.1,0.01,1,1,3.0,0",
             "inv Y from A combinational negative_unate,cell_fall,delay,1,0.1,1,1,2.0,0",
             "inv A,capacitance,capacitance,,,1,1,9.0,0",
             "inv A,receiver_capacitance2_rise,receiver_capacitance2,0.1,,1,1,8.0,0"]
    for order in (lines, lines[::-1]):
        points = read_bench_points(bench_csv(tmp_path, order))
        chosen = worst_points(points, GROUPS, count=2)
        print(f"worst points: {[(point.slew, point.load, point.reason) for point in chosen]}")
        assert [(point.slew, point.load) for point in chosen] == [(0.1, 0.01), (1.0, 0.1)]
        assert chosen[0].reason == "bench cell_rise -4.50%"
    print("worst points: too few distinct points fail")
    with pytest.raises(ReportError, match="only 2 distinct points"):
        worst_points(read_bench_points(bench_csv(tmp_path, lines)), GROUPS, count=3)


def test_three_state_index_maps_to_its_deck_load():
    print("deck load: an index of 0.013 pF with 0.003 pF of the pin's own is the deck load 0.01 pF")
    assert deck_load(0.013, [0.001, 0.01], 0.003) == 0.01
    assert deck_load(0.01, [0.001, 0.01], 0.0) == 0.01
    with pytest.raises(ReportError, match="no grid point"):
        deck_load(0.02, [0.001, 0.01], 0.003)


def test_bench_points_refuse_missing_and_garbled_input(tmp_path):
    print("bench points: a missing file, a missing column, a garbled number and an unknown group fail")
    with pytest.raises(ReportError, match="not found"):
        read_bench_points(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,table,kind,slew\ninv Y,cell_rise,delay,0.1\n")
    with pytest.raises(ReportError, match="no column"):
        read_bench_points(bad)
    with pytest.raises(ReportError, match="line 2"):
        read_bench_points(bench_csv(tmp_path, ["inv Y from A combinational negative_unate,cell_rise,delay,x,0.01,"
                                               "1,1,2,0"]))
    with pytest.raises(ReportError, match="no timing group"):
        worst_points(read_bench_points(bench_csv(tmp_path, ["nand Y from A,cell_rise,delay,0.1,0.01,1,1,2,0"])),
                     GROUPS, count=1)


def test_summary_takes_the_worst_of_either_sign():
    import pandas as pd
    rows = [{"quantity": quantity, "half_pct": half, "quarter_pct": quarter}
            for quantity in ("delay", "slew", "current_delay", "current_slew", "receiver_capacitance2")
            for half, quarter in ((0.5, -1.5), (-2.0, 1.0))]
    for order in (rows, rows[::-1]):
        totals = summary(pd.DataFrame(order)).set_index("quantity")
        print(f"summary: delay worst {totals.loc['delay', 'half']} at half, {totals.loc['delay', 'quarter']} "
              f"at a quarter, {totals.loc['delay', 'share']:.2f} of the bound")
        assert totals.loc["delay", "half"] == -2.0 and totals.loc["delay", "quarter"] == -1.5
        assert totals.loc["delay", "share"] == pytest.approx(0.4)


def test_cost_of_two_runs(tmp_path):
    def records(name, steps):
        path = tmp_path / name
        path.write_text("".join(json.dumps({"step": step, "core_seconds": seconds, "wall_seconds": 1.0,
                                            "status": 0, "commit": name, "cores": 2, "command": step}) + "\n"
                                for step, seconds in steps))
        return read_step_records(path)
    before = records("before", [("characterisation", 800.0), ("pytest", 500.0)])
    after = records("after", [("characterisation", 1000.0), ("pytest", 500.0), ("report", 10.0)])
    rows = cost(before, after).set_index("step")
    print(rows)
    assert rows.loc["characterisation", "ratio"] == pytest.approx(1.25)
    assert math.isnan(rows.loc["report", "before"]) and rows.loc["total", "after"] == 1510.0


def test_middle_point_of_clkinv_8_matches_the_written_library(tmp_path):
    from emrix import reader
    from emrix.characterize import cell_grid, config_kit, library_folder, load_config
    config = load_config(ROOT / "configs" / "tt.toml")
    (written,) = sorted(library_folder(ROOT / "build", config).glob("*.lib"))
    library = reader.read(written)
    kit = config_kit(config)
    grid = cell_grid(kit, "clkinv_8", "Y", config)
    slew, load = grid.slews[len(grid.slews) // 2], grid.loads[len(grid.loads) // 2]
    point = Point("clkinv_8__A_Y", "clkinv_8 Y from A combinational negative_unate", slew, load, "test")

    # The one-point deck is a second simulation of one point of the full deck
    frame, _ = measure_points({**config, "cells": ["clkinv_8"]}, [point], build=tmp_path, jobs=1)
    chosen = frame.set_index(["edge", "quantity"])["chosen"]
    (timing,) = library.cell("sky130_fd_sc_hd__clkinv_8").pin("Y").timing
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        written_delay = timing.tables[f"cell_{output_edge}"].at(slew=slew, load=load) * 1e3
        written_slew = timing.tables[f"{output_edge}_transition"].at(slew=slew, load=load) * 1e3
        print(f"clkinv_8 {input_edge} at {slew} ns, {load} pF: delay {chosen[(input_edge, 'delay')]:.3f} against "
              f"{written_delay:.3f} ps, slew {chosen[(input_edge, 'slew')]:.3f} against {written_slew:.3f} ps")
        assert chosen[(input_edge, "delay")] == pytest.approx(written_delay, rel=0.005)
        assert chosen[(input_edge, "slew")] == pytest.approx(written_slew, rel=0.005)
        assert frame.set_index(["edge", "quantity"]).loc[(input_edge, "delay"), "half_pct"] < 5
