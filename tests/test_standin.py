"""Three-state stand-in against ngspice"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from emrix import reader, standin
from emrix.characterize import config_kit, library_folder, load_config, narrow
from helpers import WORKERS

ROOT = Path(__file__).resolve().parent.parent

# Configurations whose written library the stand-in judges: the full hd tt run and the CI samples
CONFIGS = ("tt.toml", "ss_sample.toml", "ff_sample.toml", "hdll_tt_sample.toml", "hdll_ff_sample.toml",
           "ihp_typ_sample.toml", "ihp_slow_sample.toml", "ihp_fast_sample.toml")

# A three-state output carries one combinational group timed on two edges and two enable
# groups on one edge each, so four edges, two points, a delay and a slew
GROUPS = 3
VALUES = 4 * 2 * 2

# The load cause that ngspice gives must lie within these ratios of the table's own rise over
# C_Z, which a factor of 2 or a swapped sign falls outside
LOAD_CAUSE_RATIOS = (0.8, 1.25)

# Index of the small test library, in ns and pF
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.004, 0.01, 0.05)
OWN = 0.003

TEMPLATE = """library ("test_ebufn_2") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
{header}
    lu_table_template ("delay_3x3") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{slews}");
        index_2 ("{loads}");
    }}
    cell ("sky130_fd_sc_hd__ebufn_2") {{
        pin ("Z") {{
            direction : "output";
            function : "(A)";
            three_state : "{three_state}";
{capacitance}{groups}
        }}
    }}
}}
"""

# related pin, timing type, when and edges of the Z groups
GROUP_SPECS = (("A", "combinational", "!TE_B", ("rise", "fall")), ("TE_B", "three_state_enable", "!A", ("fall",)),
               ("TE_B", "three_state_enable", "A", ("rise",)))


def values_text(scale):
    rows = [", ".join(f"{scale * (0.02 + slew + 2 * load):.6g}" for load in LOADS) for slew in SLEWS]
    return ", ".join(f'"{row}"' for row in rows)


def group_text(related, timing_type, when, edges, drop=()):
    lines = ["            timing () {", f'                related_pin : "{related}";',
             f'                timing_type : "{timing_type}";', f'                when : "{when}";']
    for edge in edges:
        for kind, scale in ((f"cell_{edge}", 1.0), (f"{edge}_transition", 0.5)):
            if kind in drop:
                continue
            lines += [f'                {kind} ("delay_3x3") {{', f"                    values ({values_text(scale)});",
                      "                }"]
    lines.append("            }")
    return "\n".join(lines)


def library_text(kit, specs=GROUP_SPECS, drop=(), header=None, own=OWN, three_state="(TE_B)"):
    """A small library of the ebufn_2 Z groups on a 3 by 3 index, with the kit's header numbers."""
    numbers = {name: kit.header().attributes[name] for name in standin.HEADER_NUMBERS}
    numbers.update(header or {})
    lines = "\n".join(f"    {name} : {value};" for name, value in numbers.items())
    capacitance = "" if own is None else f"            capacitance : {own};\n"
    groups = "\n".join(group_text(*spec, drop=drop) for spec in specs)
    return TEMPLATE.format(header=lines, slews=", ".join(map(str, SLEWS)), loads=", ".join(map(str, LOADS)),
                           three_state=three_state, capacitance=capacitance, groups=groups)


@pytest.fixture(scope="module")
def tt_config():
    return narrow(load_config(ROOT / "configs" / "tt.toml"), ["ebufn_2"])


@pytest.fixture
def small(tmp_path, tt_config):
    """Write a variant of the small library and return its path."""
    kit = config_kit(tt_config, tmp_path)

    def write(**changes):
        path = tmp_path / "small.lib"
        path.write_text(library_text(kit, **changes))
        return path
    return write


def planned(config, path, tmp_path, **options):
    return standin.plan(config, path, build=tmp_path, cells_dir=ROOT / "cells", **options)


# 1. the bound

def test_bound_just_inside_and_just_past():
    print("\nstand-in bound: 5% governs above 40 ps, 2 ps below, with the table above and below ngspice", flush=True)
    for simulated, allowed in ((0.2, 0.010), (0.02, 0.002)):
        for sign in (1, -1):
            inside = standin.judge(simulated + sign * 0.999 * allowed, simulated)
            past = standin.judge(simulated + sign * 1.001 * allowed, simulated)
            print(f"  ngspice {simulated * 1e3:g} ps, allowed {allowed * 1e3:g} ps, sign {sign:+d}: "
                  f"inside {inside[2]}, past {past[2]}", flush=True)
            assert inside[2] and not past[2]
            assert math.isclose(inside[1], allowed) and math.isclose(past[1], allowed)


def test_bound_where_both_limits_meet():
    print("\nstand-in bound: at 40 ps the 5% and 2 ps limits are equal", flush=True)
    assert math.isclose(standin.allowed_ns(0.04), 0.002)
    assert math.isclose(standin.allowed_ns(0.039), 0.002)
    assert math.isclose(standin.allowed_ns(0.041), 0.00205)


def test_bound_is_the_arc_bound_of_every_library():
    for name in ("emrix", "emrix_hdll", "emrix_ihp"):
        limits = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())["limits"]
        print(f"  signoff/{name}.limits.toml: {limits['arc_error_pct']}% or {limits['arc_error_ps']} ps", flush=True)
        assert (float(limits["arc_error_pct"]), float(limits["arc_error_ps"])) == (standin.ERROR_PCT, standin.ERROR_PS)


def test_bound_of_a_negative_delay():
    print("\nstand-in bound: an enable delay below zero is judged on its magnitude", flush=True)
    for simulated, allowed in ((-0.2, 0.010), (-0.03, 0.002)):
        for sign in (1, -1):
            assert standin.judge(simulated + sign * 0.999 * allowed, simulated)[2]
            assert not standin.judge(simulated + sign * 1.001 * allowed, simulated)[2]
    assert math.isclose(standin.percent(0.01, -0.2), 5.0)
    assert math.isclose(standin.percent(-0.01, 0.2), -5.0)
    with pytest.raises(standin.StandinError):
        standin.percent(0.001, 0.0)


def test_garbled_values_fail():
    print("\nstand-in bound: a value that is no number fails", flush=True)
    for table, simulated in ((float("nan"), 0.1), (0.1, float("nan")), (None, 0.1), (0.1, "0.1"), (True, 0.1),
                             (0.1, None), (0.1, float("inf")), (float("-inf"), 0.1)):
        with pytest.raises(standin.StandinError):
            standin.judge(table, simulated)


# 2. points and rails

def test_middle_points():
    print("\nstand-in points: the middle grid point and the middle of the middle intervals", flush=True)
    slews = np.array([0.01, 0.02, 0.05, 0.12, 0.28, 0.45, 0.65, 1.0, 1.5])
    loads = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])
    grid, between = standin.middle_points(slews, loads)
    assert (grid.slews, grid.loads) == ([0.28], [8.0])
    assert (between.slews, between.loads) == ([(0.12 + 0.28) / 2], [(4.0 + 8.0) / 2])
    grid, between = standin.middle_points(np.array([0.1, 1.0]), np.array([1.0, 3.0, 5.0, 7.0]))
    assert (grid.slews, grid.loads) == ([1.0], [5.0])
    assert (between.slews, between.loads) == ([0.55], [4.0])
    for slews, loads in ((np.array([0.1]), loads), (slews, np.array([]))):
        with pytest.raises(standin.StandinError):
            standin.middle_points(slews, loads)


def test_interval_middles():
    [place] = standin.interval_middles(np.array([0.1, 0.3, 0.7]), np.array([1.0, 2.0]))
    assert (place.slews, place.loads) == ([0.2, 0.5], [1.5])
    with pytest.raises(standin.StandinError):
        standin.interval_middles(np.array([0.1]), np.array([1.0, 2.0]))


def wave(first, last):
    return np.array([[0.0, first, 0.0], [1e-10, (first + last) / 2, 0.0], [2e-10, last, 0.0]], dtype=np.float32)


def test_rails_just_inside_and_just_past():
    vdd = 1.8
    margin = standin.RAIL_FRACTION * vdd
    print(f"\nstand-in rails: a run starts and ends within {margin:g} V of its rails", flush=True)
    for start, end, inward in ((0.0, vdd, 1), (vdd, 0.0, -1)):
        standin.check_rails(wave(start, end), start, end, vdd, "inside")
        standin.check_rails(wave(start + inward * 0.99 * margin, end - inward * 0.99 * margin), start, end, vdd,
                            "just inside")
        for first, last in ((start + inward * 1.01 * margin, end), (start - inward * 1.01 * margin, end),
                            (start, end - inward * 1.01 * margin), (start, end + inward * 1.01 * margin),
                            (end, start), (vdd / 2, end)):
            with pytest.raises(standin.StandinError):
                standin.check_rails(wave(first, last), start, end, vdd, "past")
    for missing in (None, wave(0.0, vdd)[:1], wave(float("nan"), vdd)):
        with pytest.raises(standin.StandinError):
            standin.check_rails(missing, 0.0, vdd, vdd, "garbled")


def test_enabling_edge_reading():
    assert standin.enabling_edge("(TE_B)") == ("TE_B", "fall")
    assert standin.enabling_edge("!TE") == ("TE", "rise")
    assert standin.enabling_edge("(TE')") == ("TE", "rise")
    for garbled in ("(TE_B&A)", "", "(!)"):
        with pytest.raises(standin.StandinError):
            standin.enabling_edge(garbled)


# 3. plans of the small library

def test_plan_of_the_small_library(small, tt_config, tmp_path):
    print("\nstand-in plan: three groups at two points, looked up in the small library", flush=True)
    plan = planned(tt_config, small(), tmp_path)
    groups = {point.group.arc.label for point in plan.points}
    print(f"  groups {sorted(groups)}, {len(plan.points)} points, {len(plan.runs)} decks", flush=True)
    assert len(groups) == GROUPS
    assert len(plan.points) == VALUES // 2
    assert len(plan.runs) == GROUPS * 2 * 2

    # The grid point of the 3 by 3 index is its middle, and the values there are the written ones
    point = next(point for point in plan.points if point.place == "grid point" and point.edge == "rise"
                 and point.group.arc.timing_type == "combinational")
    assert (point.slew, point.index, point.own) == (0.1, 0.01, OWN)
    assert math.isclose(point.values["delay"][1], 0.02 + 0.1 + 0.02)
    assert math.isclose(point.values["slew"][1], 0.5 * (0.02 + 0.1 + 0.02))

    # Each stand-in deck runs the index less C_Z, each index deck the index itself
    for run in plan.runs:
        (index,) = {point.index for point in run.points.values()}
        expected = index - OWN if run.role == "stand-in" else index
        assert run.grid.loads == [pytest.approx(expected)], run.label
        assert f"foreach load {expected * 1e-12:.6g}" in run.text, run.label


def test_decks_take_the_grid_slew(small, tt_config, tmp_path):
    """Each deck's ramp makes the grid slew between the slew thresholds, as the hand-set decks measured it."""
    header = config_kit(tt_config, tmp_path).header()
    span = header.pct("slew_upper_threshold_pct", "rise") - header.pct("slew_lower_threshold_pct", "rise")
    plan = planned(tt_config, small(), tmp_path)
    print(f"\nstand-in decks: ramp per slew {header.slew_derate / span:g} from derate {header.slew_derate:g} "
          f"and threshold span {span:g}", flush=True)
    for run in plan.runs:
        [slews] = re.findall(r"^\s*foreach slew (.+)$", run.text, re.MULTILINE)[:1]
        assert [float(word) * 1e9 for word in slews.split()] == [pytest.approx(slew) for slew in run.grid.slews]
        factors = [float(word) for word in re.findall(r"let ramp = \$slew \* (\S+)", run.text)]
        assert factors and all(math.isclose(factor, header.slew_derate / span, rel_tol=1e-5) for factor in factors)


def test_enable_decks_start_at_the_opposite_rail(small, tt_config, tmp_path):
    plan = planned(tt_config, small(), tmp_path)
    for run in plan.runs:
        arc = next(iter(run.points.values())).group.arc
        if arc.timing_type == "three_state_enable":
            rail = 0 if arc.level else config_kit(tt_config, tmp_path).header().vdd
            print(f"  {run.label}: starts at {rail:g} V", flush=True)
            assert f".ic v(Z)={rail:g} v(load)={rail:g}" in run.text


@pytest.mark.parametrize("case", ["missing_group", "missing_delay", "missing_slew", "missing_capacitance",
                                  "other_voltage", "other_derate", "inverted_enable", "garbled_enable"])
def test_plan_refuses_a_broken_library(small, tt_config, tmp_path, case):
    changes = {
        "missing_group": {"specs": GROUP_SPECS[:2]},
        "missing_delay": {"drop": ("cell_fall",)},
        "missing_slew": {"drop": ("rise_transition",)},
        "missing_capacitance": {"own": None},
        "other_voltage": {"header": {"nom_voltage": 1.6}},
        "other_derate": {"header": {"slew_derate_from_library": 0.75}},
        "inverted_enable": {"three_state": "(!TE_B)"},
        "garbled_enable": {"three_state": "(TE_B&A)"},
    }[case]
    with pytest.raises(standin.StandinError) as error:
        planned(tt_config, small(**changes), tmp_path)
    print(f"\n{case}: {error.value}", flush=True)


def test_plan_refuses_missing_and_garbled_files(small, tt_config, tmp_path):
    for path in (tmp_path / "none.lib", tmp_path / "garbled.lib"):
        if path.name == "garbled.lib":
            path.write_text(small().read_text()[:-40])
        with pytest.raises(standin.StandinError) as error:
            planned(tt_config, path, tmp_path)
        print(f"\n{path.name}: {error.value}", flush=True)


def test_plan_refuses_a_library_without_the_cell(small, tt_config, tmp_path):
    path = small()
    path.write_text(path.read_text().replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__ebufn_4"))
    with pytest.raises(standin.StandinError, match="no cell sky130_fd_sc_hd__ebufn_2"):
        planned(tt_config, path, tmp_path)


def test_plan_refuses_a_configuration_without_three_state_output(small, tt_config, tmp_path):
    config = narrow(dict(tt_config), ["clkinv_8"])
    with pytest.raises(standin.StandinError, match="compare nothing"):
        planned(config, small(), tmp_path)


def test_point_outside_a_table_fails(small, tt_config, tmp_path):
    print("\nstand-in plan: a point past the last slew or below the first load index fails", flush=True)
    for place in (standin.Place("past the slews", [1.5], [0.01]), standin.Place("below the loads", [0.1], [0.002])):
        with pytest.raises(standin.StandinError, match="outside the table") as error:
            planned(tt_config, small(), tmp_path, places=lambda slews, loads: [place])
        print(f"  {error.value}", flush=True)


# 4. reading runs

def fake_results(plan, delay=0.15e-9, transition=0.05e-9, drop=0, extra=False):
    """Results as the runner gives them, every output from rail to rail."""
    vdd = plan.header.vdd
    results = {}
    for run in plan.runs:
        points = []
        for number, ((edge, row, column), point) in enumerate(run.points.items()):
            start, end = (0.0, vdd) if point.group.arc.output_edge(edge) == "rise" else (vdd, 0.0)
            points.append({"index": number, "edge": edge, "slew": run.grid.slews[row] * 1e-9,
                           "load": run.grid.loads[column] * 1e-12, "wave": wave(start, end),
                           "values": {"cell_delay": delay, "transition": transition}})
        if extra:
            points.append(dict(points[0]))
        results[run.label] = {"points": points[drop:]}
    return results


def test_frame_of_fake_runs(small, tt_config, tmp_path):
    print("\nstand-in frame: every value with the table's, ngspice's and the index run's", flush=True)
    plan = planned(tt_config, small(), tmp_path)
    standin.read_results(plan, fake_results(plan))
    frame = standin.frame(plan)
    print(frame[["group", "table", "place", "table_ns", "ngspice_ns", "difference_pct", "passed"]].to_string(),
          flush=True)
    assert len(frame) == VALUES
    row = frame[(frame.table == "cell_rise") & (frame.place == "grid point")
                & (frame.timing_type == "combinational")].iloc[0]
    assert math.isclose(row.table_ns, 0.14) and math.isclose(row.ngspice_ns, 0.15)
    assert math.isclose(row.difference_pct, 100 * (0.14 - 0.15) / 0.15)
    assert not row.passed
    assert math.isclose(row.deck_load_pf, 0.01 - OWN)
    assert math.isclose(row.index_difference_ns, -0.01)


@pytest.mark.parametrize("case", ["missing_run", "missing_point", "extra_point", "missing_measure",
                                  "other_slew", "floating_start"])
def test_garbled_runs_fail(small, tt_config, tmp_path, case):
    plan = planned(tt_config, small(), tmp_path)
    results = fake_results(plan, drop=1 if case == "missing_point" else 0, extra=case == "extra_point")
    first = results[plan.runs[0].label]["points"][0]
    if case == "missing_run":
        results.pop(plan.runs[-1].label)
    elif case == "missing_measure":
        first["values"].pop("transition")
    elif case == "other_slew":
        first["slew"] *= 1.001
    elif case == "floating_start":
        first["wave"] = wave(plan.header.vdd * 0.75, first["wave"][-1][1])
    with pytest.raises(standin.StandinError) as error:
        standin.read_results(plan, results)
    print(f"\n{case}: {error.value}", flush=True)


def summary_frame(first, second):
    """Two compared values, in the given order."""
    rows = []
    for group, (table, simulated, heavy) in (("first", first), ("second", second)):
        difference, allowed, passed = standin.judge(table, simulated)
        rows.append({"group": group, "table": "cell_rise", "place": "grid point", "slew_ns": 0.1, "index_pf": 0.01,
                     "table_ns": table, "ngspice_ns": simulated, "difference_ns": difference,
                     "difference_pct": standin.percent(difference, simulated), "allowed_ns": allowed,
                     "passed": passed, "index_ngspice_ns": heavy, "index_difference_ns": table - heavy,
                     "index_difference_pct": standin.percent(table - heavy, heavy)})
    return pd.DataFrame(rows)


def test_summary_in_both_orders():
    print("\nstand-in summary: the worst value and the load cause do not depend on the order", flush=True)
    near, far = (0.100, 0.102, 0.110), (0.200, 0.215, 0.250)
    for first, second in ((near, far), (far, near)):
        figures = standin.summary(summary_frame(first, second))
        print(f"  {figures}", flush=True)
        assert figures["verdict"] == "fail" and figures["missed"] == 1
        assert figures["worst_value"].startswith("first" if first is far else "second")
        assert math.isclose(figures["worst_ps"], -15.0)
        assert math.isclose(figures["load_worst_ps"], -50.0)
        assert math.isclose(figures["load_worst_pct"], -20.0)
        assert math.isclose(figures["load_median_ps"], 30.0)
    assert standin.summary(summary_frame(near, near))["verdict"] == "pass"
    with pytest.raises(standin.StandinError):
        standin.summary(pd.DataFrame())


# 5. every three-state output of the written libraries against ngspice

@pytest.mark.parametrize("name", CONFIGS)
def test_z_tables_against_ngspice(name, tmp_path):
    config = load_config(ROOT / "configs" / name)
    folder = library_folder(ROOT / "build", config)
    written = sorted(folder.glob("*.lib"))
    if len(written) != 1:
        pytest.fail(f"{folder.relative_to(ROOT)} holds {len(written)} libraries, not one; run python3 -m emrix "
                    f"characterize --config configs/{name}")
    print(f"\nstand-in of configs/{name} on {written[0].relative_to(ROOT)}", flush=True)
    frame = standin.compare(config, written[0], build=tmp_path, jobs=WORKERS, cells_dir=ROOT / "cells")
    for row in frame.itertuples():
        print(f"  {row.group} {row.table:<16} {row.place:<14} slew {row.slew_ns:.4g} ns, index "
              f"{row.index_pf * 1e3:.4g} fF: table {row.table_ns * 1e3:8.2f} ps, ngspice {row.ngspice_ns * 1e3:8.2f} "
              f"ps, {row.difference_pct:+6.2f}%{'' if row.passed else '  MISS'}; at the index "
              f"{row.index_ngspice_ns * 1e3:8.2f} ps, {row.index_difference_pct:+6.2f}%", flush=True)
    figures = standin.summary(frame)
    print(f"  worst {figures['worst_value']}: {figures['worst_ps']:+.2f} ps ({figures['worst_pct']:+.2f}%), "
          f"{100 * figures['worst_share']:.0f}% of its bound; load cause worst {figures['load_worst_ps']:+.2f} ps "
          f"({figures['load_worst_pct']:+.1f}%), median {figures['load_median_ps']:.2f} ps "
          f"({figures['load_median_pct']:.1f}%)", flush=True)

    # check the load cause against the table's own rise over C_Z
    library, kit = reader.read(written[0]), config_kit(config, tmp_path)
    assert (library.si("time"), library.si("capacitance")) == (1e-9, 1e-12)
    for row in frame.itertuples():
        [timing] = [timing for timing in library.cell(kit.full_name(row.cell)).pin(row.output).timing
                    if (timing.related_pin, timing.timing_type, timing.when)
                    == (row.related_pin, row.timing_type, row.when)]
        table = timing.tables[row.table]
        predicted = (table.at(slew=row.slew_ns, load=row.index_pf + row.own_pf)
                     - table.at(slew=row.slew_ns, load=row.index_pf))
        ratio = (row.index_ngspice_ns - row.ngspice_ns) / predicted
        assert LOAD_CAUSE_RATIOS[0] <= ratio <= LOAD_CAUSE_RATIOS[1], (
            f"{row.group} {row.table} at {row.place}: the index run moves {row.index_ngspice_ns - row.ngspice_ns:.4g} "
            f"ns, the table rises {predicted:.4g} ns over C_Z")

    # four edges in three groups at two points, a delay and a slew each
    for output, values in frame.groupby(["cell", "output"]):
        assert values["group"].nunique() == GROUPS, f"{output}: groups {sorted(values['group'].unique())}"
        assert len(values) == VALUES, f"{output}: {len(values)} values"
    assert np.isfinite(frame[["table_ns", "ngspice_ns", "index_ngspice_ns"]].to_numpy(dtype=float)).all()
    misses = standin.misses(frame)
    assert not misses, f"{len(misses)} values past 5% or 2 ps: " + "; ".join(misses)
