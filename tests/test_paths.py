"""Timed paths: chain files, OpenSTA reports and the comparison"""

import re
import shutil
from pathlib import Path

import pytest

from emrix import liberty, paths, reader
from emrix.cells import load_cell
from emrix.runs import Runner, RunError
from spice import run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
CASES = Path(__file__).resolve().parent / "cases" / "paths"
RC_NET = CASES / "rc_net.toml"
TWO_LOADS = CASES / "two_loads.toml"
PI_FANOUT = ROOT / "chains" / "pi_fanout.toml"
SECOND_DECK = CASES / "rc_net_second.sp"

# The chain deck and the second deck differ only in time step and source form
SECOND_BOUND = 0.01


@pytest.fixture(scope="module")
def library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run python3 -m emrix characterize --corner tt"
    print(f"\nreading {LIBRARY.name}", flush=True)
    return paths.read_library(LIBRARY)


@pytest.fixture(scope="module")
def cells():
    return {name: load_cell(ROOT / "cells" / f"{name}.toml")
            for name in ("clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "fa_2", "ebufn_2")}


@pytest.fixture(scope="module")
def rc_net(library, cells, kit, tmp_path_factory):
    """The two-stage chain written and timed in OpenSTA once."""
    folder = tmp_path_factory.mktemp("rc_net")
    chain = paths.load_chain(RC_NET)
    paths.write_files(chain, library, kit, cells, folder)
    print(f"\nsta: timing {chain.name} in {folder}", flush=True)
    output = paths.run_sta(chain, folder, LIBRARY, ("s2/A", "s2/Y"))
    return chain, folder, output


def stage_rows(errors, calculator="ccs_ceff"):
    return [{"stage": f"s{index}", "launch": "rise", f"{calculator}_error_pct": error}
            for index, error in enumerate(errors, start=1)]


def copy_chain(chain, source, target):
    for name in (f"{chain.name}.v", f"{chain.name}.spef"):
        shutil.copy(source / name, target / name)


# written library header

def test_library_declares_vdd(kit):
    header = kit.header()
    text = liberty.library_text(header, [], "emrix test")
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith('voltage_map("VDD"')]
    print(f"\ncheck: the header names VDD once, with nom_voltage {header.vdd} V: {lines}")
    assert lines == [f'voltage_map("VDD", {liberty.number(header.vdd)});']

    header.voltage_map = {**header.voltage_map, "VDD": header.vdd}
    text = liberty.library_text(header, [], "emrix test")
    assert text.count('voltage_map("VDD"') == 1


def test_read_library(library):
    print(f"\ncheck: {library.name}: {library.vdd} V, thresholds {library.thresholds}")
    assert library.vdd == 1.8
    assert library.thresholds["slew_upper_threshold_pct_rise"] == 0.8
    assert library.max_capacitance[("sky130_fd_sc_hd__ebufn_2", "Z")] > 0
    assert library.capacitance[("sky130_fd_sc_hd__ebufn_2", "Z")] > 0


def test_missing_or_garbled_library_fails(tmp_path):
    print("\ncheck: a missing library and one without a threshold both fail")
    with pytest.raises(paths.PathError, match="not found"):
        paths.read_library(tmp_path / "nokit.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("nokit") {\n  nom_voltage : 1.8;\n  nom_temperature : 25;\n'
                       '  slew_derate_from_library : 1;\n}\n')
    with pytest.raises(paths.PathError, match="input_threshold_pct_rise"):
        paths.read_library(garbled)


# chain descriptions

def test_chain_keys(tmp_path):
    print("\ncheck: a chain with both wire_capacitance and net_fraction, or an unknown key, fails")
    text = RC_NET.read_text()
    both = tmp_path / "both.toml"
    both.write_text(text.replace("segments = 3", "segments = 3\nnet_fraction = 0.5"))
    with pytest.raises(paths.PathError, match="exactly one of wire_capacitance, net_fraction, pi_wire"):
        paths.load_chain(both)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text(text.replace("segments = 3", "segments = 3\nlength = 10"))
    with pytest.raises(paths.PathError, match="unknown keys"):
        paths.load_chain(unknown)


def test_listed_limits_key(tmp_path):
    print("\ncheck: listed_limits takes the key of one row of the open items")
    text = RC_NET.read_text()
    listed = tmp_path / "listed.toml"
    listed.write_text(text.replace("segments = 3", 'segments = 3\nlisted_limits = "release4:paths:case"'))
    assert paths.load_chain(listed).listed_limits == "release4:paths:case"
    for value in ('""', '"two words"', "3"):
        garbled = tmp_path / "garbled.toml"
        garbled.write_text(text.replace("segments = 3", f"segments = 3\nlisted_limits = {value}"))
        with pytest.raises(paths.PathError, match="listed_limits is the key of one row"):
            paths.load_chain(garbled)


@pytest.mark.parametrize("listed, violations, keys, message", [
    (None, ["s3/Y 1.5 1.52 -0.02 (VIOLATED)"], set(), "OpenSTA reports limit violations"),
    ("release4:paths:case", ["s3/Y 1.5 1.52 -0.02 (VIOLATED)"], {"release4:other"}, "which signoff/pending lacks"),
    ("release4:paths:case", [], {"release4:paths:case"}, "remove the row"),
], ids=["unlisted", "row missing", "nothing to list"])
def test_limit_violations_fail_unless_listed(tmp_path, listed, violations, keys, message):
    print(f"\ncheck: limits {listed or 'unlisted'} with {len(violations)} violations and rows {sorted(keys)} fail")
    chain = paths.load_chain(RC_NET)
    chain.listed_limits = listed
    with pytest.raises(paths.PathError, match=message):
        paths.judge_limits(chain, violations, keys)


def test_listed_limit_violations_are_kept(tmp_path):
    print("\ncheck: a listed chain keeps its violations, and an unlisted one without any passes")
    chain = paths.load_chain(RC_NET)
    assert paths.judge_limits(chain, [], set()) == []
    chain.listed_limits = "release4:paths:case"
    violations = ["s3/Y 1.5 1.52 -0.02 (VIOLATED)"]
    assert paths.judge_limits(chain, violations, {"release4:paths:case"}) == violations

    # read the keys of a list of open items, and refuse a missing one
    pending = tmp_path / "pending"
    pending.write_text("# open items\nrelease4:paths:case  reason\n\nrelease4:other  reason\n")
    assert paths.pending_keys(pending) == {"release4:paths:case", "release4:other"}
    with pytest.raises(paths.PathError, match="not found"):
        paths.pending_keys(tmp_path / "missing")


def write_case(folder, name, text):
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


def test_pi_wire_keys(tmp_path):
    text = PI_FANOUT.read_text()
    pi_line = "pi_wire = { near = 0.002, resistance = 100.0, far = 0.004 }"
    assert pi_line in text
    chain = paths.load_chain(PI_FANOUT)
    print(f"\ncheck: {chain.name} reads as one stage on a pi wire {chain.pi_wire}")
    assert len(chain.stages) == 1 and chain.segments is None and chain.ohm_per_pf is None
    assert chain.pi_wire == {"near": 0.002, "resistance": 100.0, "far": 0.004}

    print("check: pi_wire beside wire_capacitance or net_fraction, with ladder keys, garbled or absent, fails")
    cases = [
        (text.replace(pi_line, pi_line + "\nwire_capacitance = 0.005"), "exactly one of"),
        (text.replace(pi_line, pi_line + "\nnet_fraction = 0.5"), "exactly one of"),
        (text.replace(pi_line, ""), "exactly one of"),
        (text.replace(pi_line, pi_line + "\nsegments = 3"), "takes no ohm_per_pf or segments"),
        (text.replace(pi_line, pi_line + "\nohm_per_pf = 750.0"), "takes no ohm_per_pf or segments"),
        (text.replace(", far = 0.004", ""), "needs the numbers near, resistance and far"),
        (text.replace("far = 0.004", "far = 0.004, length = 10"), "needs the numbers near, resistance and far"),
        (text.replace("near = 0.002", 'near = "2 fF"'), "needs the numbers near, resistance and far"),
        (text.replace("resistance = 100.0", "resistance = 0.0"), "a resistance above 0"),
        (text.replace("near = 0.002", "near = -0.001"), "capacitances of 0 or more"),
    ]
    for number, (changed, words) in enumerate(cases):
        assert changed != text
        with pytest.raises(paths.PathError, match=words):
            paths.load_chain(write_case(tmp_path, f"pi_{number}", changed))

    # no capacitance at either end still reads
    bare = text.replace("near = 0.002", "near = 0.0").replace("far = 0.004", "far = 0")
    assert paths.load_chain(write_case(tmp_path, "pi_bare", bare)).pi_wire == {"near": 0.0, "resistance": 100.0,
                                                                                "far": 0.0}


def test_stage_counts(tmp_path):
    text = RC_NET.read_text()
    second = text.index("\n[[stages]]", text.index("[[stages]]") + 1)
    one = paths.load_chain(write_case(tmp_path, "one", text[:second] + "\n"))
    print(f"\ncheck: a chain of {len(one.stages)} stage reads, its checked stage is {paths.checked_stage(one).name}; "
          "a chain of none fails")
    assert [stage.name for stage in one.stages] == ["s1"] and paths.checked_stage(one).name == "s1"
    assert paths.checked_stage(paths.load_chain(RC_NET)).name == "s2"
    with pytest.raises(paths.PathError, match="one stage or more"):
        paths.load_chain(write_case(tmp_path, "none", text[:text.index("[[stages]]")] + "stages = []\n"))


def test_load_keys(tmp_path):
    chain = paths.load_chain(ROOT / "chains" / "fanout.toml")
    print(f"\ncheck: fanout gives {[len(stage.loads) for stage in chain.stages]} added loads per stage, each named")
    assert [len(stage.loads) for stage in chain.stages] == [2, 2, 2, 2, 2, 4]
    assert [load.name for load in chain.stages[5].loads] == [f"s6_load{index}" for index in range(1, 5)]
    assert chain.stages[5].loads[3].pin == "s6_load4:A"

    text = PI_FANOUT.read_text()
    load = '{ cell = "clkinv_8", input = "A", count = 1 }'
    assert load in text
    print("check: count 1 reads, and no count means one; count 0, a fraction, an unknown key or no input fails")
    for changed, expected in ((load, 1), (load.replace(", count = 1", ""), 1), (load.replace("1 }", "3 }"), 3)):
        stage = paths.load_chain(write_case(tmp_path, "counted", text.replace(load, changed))).stages[0]
        assert len(stage.loads) == expected
    cases = [
        (load.replace("count = 1", "count = 0"), "count must be a whole number of 1 or more"),
        (load.replace("count = 1", "count = -2"), "count must be a whole number of 1 or more"),
        (load.replace("count = 1", "count = 1.5"), "count must be a whole number of 1 or more"),
        (load.replace("count = 1", "count = true"), "count must be a whole number of 1 or more"),
        (load.replace("count = 1", "count = 1, m = 2"), "needs cell and input"),
        (load.replace('input = "A", ', ""), "needs cell and input"),
        (load.replace("count = 1", 'ties = { B = "low" }'), "tie each input to 0 or 1"),
    ]
    for number, (changed, words) in enumerate(cases):
        with pytest.raises(paths.PathError, match=words):
            paths.load_chain(write_case(tmp_path, f"load_{number}", text.replace(load, changed)))
    with pytest.raises(paths.PathError, match="loads must be a list"):
        paths.load_chain(write_case(tmp_path, "loads_table", text.replace(f"[{load}]", load)))


def test_load_ties(cells):
    chain = paths.load_chain(TWO_LOADS)
    paths.stage_senses(chain, cells)
    print(f"\ncheck: {chain.name} loads {[(load.name, load.cell, load.ties) for load in chain.stages[0].loads]} "
          "pass; a missing, extra, repeated or out-of-range tie or an unknown input fails")
    nor3b = chain.stages[0].loads[1]
    assert (nor3b.name, nor3b.input, nor3b.ties) == ("s1_load2", "B", {"A": 0, "C_N": 1})
    for ties in ({"A": 0}, {"A": 0, "C_N": 1, "B": 0}, {"A": 0, "C_N": 2}, {"B": 0, "C_N": 1}):
        nor3b.ties = ties
        with pytest.raises(paths.PathError, match="s1_load2: tie A, C_N to 0 or 1, each once"):
            paths.stage_senses(chain, cells)
    nor3b.ties = {"A": 0, "C_N": 1}
    chain.stages[0].loads[0].ties = {"A": 1}
    with pytest.raises(paths.PathError, match="s1_load1: clkinv_8 has no input to tie besides A"):
        paths.stage_senses(chain, cells)
    chain.stages[0].loads[0] = paths.Load("s1_load1", "clkinv_8", "B", {})
    with pytest.raises(paths.PathError, match="clkinv_8 has no input B"):
        paths.stage_senses(chain, cells)


def test_ties_must_propagate_one_edge(cells):
    print("\ncheck: a stage with a missing tie, a disabled three-state output or a blocked input fails")
    chain = paths.load_chain(RC_NET)
    paths.stage_senses(chain, cells)
    assert [stage.sense for stage in chain.stages] == ["negative_unate", "negative_unate"]
    assert paths.edges(chain, "rise") == ["fall", "rise"]
    assert paths.edges(chain, "fall") == ["rise", "fall"]

    chain.stages[1].ties = {"B": 0}
    with pytest.raises(paths.PathError, match="tie B, C_N"):
        paths.stage_senses(chain, cells)
    chain.stages[1].ties = {"B": 1, "C_N": 1}
    with pytest.raises(paths.PathError, match="does not follow"):
        paths.stage_senses(chain, cells)
    chain.stages[1] = paths.Stage("s2", "ebufn_2", "A", "Z", {"TE_B": 1})
    with pytest.raises(paths.PathError, match="not enabled"):
        paths.stage_senses(chain, cells)


def test_net_fraction_of_max_capacitance(library, kit):
    chain = paths.load_chain(ROOT / "chains" / "heavy.toml")
    wires = paths.nets(chain, library, kit)
    print(f"\ncheck: each heavy net totals {chain.net_fraction} of its driver's max_capacitance")
    for stage, net in zip(chain.stages, wires):
        limit = library.max_capacitance[(kit.full_name(stage.cell), stage.output)]
        print(f"  {net.name}: {net.total:.6g} pF of {limit:.6g} pF, wire {net.capacitance:.6g} pF, "
              f"{net.resistance:.4g} ohm")
        assert net.total == pytest.approx(chain.net_fraction * limit, rel=1e-12)
        assert net.resistance == pytest.approx(chain.ohm_per_pf * net.capacitance, rel=1e-12)

    # a fraction whose pin loads alone pass it
    clkinv = library.max_capacitance[("sky130_fd_sc_hd__clkinv_8", "Y")]
    pin = library.capacitance[(kit.full_name(chain.stages[1].cell), chain.stages[1].input)]
    chain.net_fraction = pin / clkinv * 0.999
    with pytest.raises(paths.PathError, match="pin loads alone"):
        paths.nets(chain, library, kit)


def test_ladder_keeps_totals():
    net = paths.Net("n1", "s1:Y", "s2:A", 300.0, 0.05, 0.06)
    for segments in (1, 3, 4):
        resistors, capacitors = paths.ladder(net, segments)
        print(f"\ncheck: {segments} sections hold {sum(r for _, _, r in resistors):g} ohm and "
              f"{sum(c for _, c in capacitors):g} pF")
        assert sum(value for _, _, value in resistors) == pytest.approx(300.0)
        assert sum(value for _, value in capacitors) == pytest.approx(0.05)
        assert capacitors[0][0] == "s1:Y" and capacitors[-1][0] == "s2:A"


def test_added_loads_count_in_the_net(library, kit):
    chain = paths.load_chain(TWO_LOADS)
    first, _ = paths.nets(chain, library, kit)
    pins = [library.capacitance[(kit.full_name(cell), pin)]
            for cell, pin in (("nor3b_4", "A"), ("clkinv_8", "A"), ("nor3b_4", "B"))]
    print(f"\ncheck: n1 totals {first.total:.6g} pF, its wire and the pins {pins} pF")
    assert first.total == pytest.approx(chain.wire_capacitance + sum(pins), rel=1e-12)
    assert first.loads == ["s1_load1:A", "s1_load2:B"]

    # size the net by a fraction of clkinv_8 max_capacitance
    chain.wire_capacitance, chain.net_fraction = None, 0.05
    limit = library.max_capacitance[("sky130_fd_sc_hd__clkinv_8", "Y")]
    sized = paths.nets(chain, library, kit)[0]
    print(f"check: at net_fraction 0.05 of {limit} pF the wire is {sized.capacitance:.6g} pF with the loads taken off")
    assert sized.total == pytest.approx(0.05 * limit, rel=1e-12)
    assert sized.capacitance == pytest.approx(0.05 * limit - sum(pins), rel=1e-12)

    # a fraction that the next input alone fits but the loads do not
    chain.net_fraction = (pins[0] + pins[1]) / limit
    with pytest.raises(paths.PathError, match="pin loads alone"):
        paths.nets(chain, library, kit)


def test_added_loads_in_spef_verilog_and_deck(library, kit, cells, tmp_path):
    chain = paths.load_chain(TWO_LOADS)
    paths.write_files(chain, library, kit, cells, tmp_path)
    verilog = (tmp_path / "two_loads.v").read_text()
    spef = (tmp_path / "two_loads.spef").read_text()
    deck = (tmp_path / "deck.sp").read_text()
    print("\ncheck: the Verilog holds each added load with its outputs open and its ties")
    for line in ("  sky130_fd_sc_hd__clkinv_8 s1_load1 (.A(n1), .Y());",
                 "  sky130_fd_sc_hd__nor3b_4 s1_load2 (.B(n1), .Y(), .A(1'b0), .C_N(1'b1));"):
        print(f"  has: {line.strip()}")
        assert line in verilog.splitlines()

    print("check: the SPEF names the load pins in *CONN and joins them to the far end through 1 ohm")
    net = spef[spef.index("*D_NET n1"):spef.index("*END", spef.index("*D_NET n1"))]
    assert net.splitlines() == [
        "*D_NET n1 0.01", "*CONN", "*I s1:Y O", "*I s2:A I", "*I s1_load1:A I", "*I s1_load2:B I",
        "*CAP", "1 s1:Y 0.0025", "2 n1:1 0.005", "3 s2:A 0.0025",
        "*RES", "1 s1:Y n1:1 15", "2 n1:1 s2:A 15", "3 s2:A s1_load1:A 1", "4 s2:A s1_load2:B 1"]
    assert "s1_load" not in spef[spef.index("*D_NET out"):]

    print("check: the deck repeats the instances, leaves each output on a node of its own and has the same branches")
    for line in ("xs1_load1 s1_load1_A VGND VNB VPB VPWR s1_load1_Y sky130_fd_sc_hd__clkinv_8",
                 "xs1_load2 tie0 s1_load2_B tie1 VGND VNB VPB VPWR s1_load2_Y sky130_fd_sc_hd__nor3b_4",
                 "r_s2_A_2 s2_A s1_load1_A 1", "r_s2_A_3 s2_A s1_load2_B 1"):
        print(f"  has: {line}")
        assert line in deck.splitlines()
    for node in ("s1_load1_Y", "s1_load2_Y"):
        assert len(re.findall(rf"\b{node}\b", deck)) == 1
    assert not re.search(r"\bm\s*=", deck, re.IGNORECASE)
    assert not any(line.startswith("c_s1_load") for line in deck.splitlines())


def test_pi_wire_elements(library, kit, cells, tmp_path):
    chain = paths.load_chain(PI_FANOUT)
    (net,) = paths.nets(chain, library, kit)
    resistors, capacitors = paths.ladder(net, chain.segments)
    print(f"\ncheck: the pi wire gives {capacitors} pF and {resistors} ohm")
    assert capacitors == [("s1:Y", 0.002), ("out", 0.004)]
    assert resistors == [("s1:Y", "out", 100.0), ("out", "s1_load1:A", paths.BRANCH_OHM)]
    clkinv = library.capacitance[("sky130_fd_sc_hd__clkinv_8", "A")]
    assert net.capacitance == pytest.approx(0.006) and net.resistance == 100.0
    assert net.total == pytest.approx(0.006 + clkinv + chain.output_load, rel=1e-12)

    print("check: the SPEF and the deck hold the same pi wire, and a single stage declares no wire in Verilog")
    paths.write_files(chain, library, kit, cells, tmp_path)
    spef = (tmp_path / "pi_fanout.spef").read_text()
    assert "*CAP\n1 s1:Y 0.002\n2 out 0.004\n*RES\n1 s1:Y out 100\n2 out s1_load1:A 1\n*END" in spef
    deck = (tmp_path / "deck.sp").read_text().splitlines()
    for line in ("r_s1_Y_0 s1_Y out 100", "r_out_1 out s1_load1_A 1", "c_s1_Y s1_Y 0 2e-15", "c_out out 0 4e-15"):
        assert line in deck
    verilog = (tmp_path / "pi_fanout.v").read_text()
    assert "wire" not in verilog and "  sky130_fd_sc_hd__clkinv_8 s1_load1 (.A(out), .Y());" in verilog


# comparison

def test_worst_stage_in_both_orders():
    print("\ncheck: the worst stage is the largest error in size, whichever order the stages come in")
    for errors, expected in (([3.0, -5.0], "s2"), ([-5.0, 3.0], "s1"), ([4.0, -2.0], "s1"), ([-2.0, 4.0], "s2")):
        assert paths.worst(stage_rows(errors), "ccs_ceff")["stage"] == expected
    with pytest.raises(paths.PathError):
        paths.worst([], "ccs_ceff")


def test_bound_just_past():
    print(f"\ncheck: {paths.BOUND_PCT}% passes and just past it misses, early or late")
    assert paths.within_bound(stage_rows([1.0, paths.BOUND_PCT]))
    assert paths.within_bound(stage_rows([-paths.BOUND_PCT, 1.0]))
    assert not paths.within_bound(stage_rows([1.0, paths.BOUND_PCT + 0.01]))
    assert not paths.within_bound(stage_rows([-paths.BOUND_PCT - 0.01, 1.0]))


def test_compare_rejects_a_swapped_edge(cells):
    chain = paths.load_chain(RC_NET)
    paths.stage_senses(chain, cells)
    spice = {launch: {"s1": (0.1, 0.05), "s2": (0.3, 0.1)} for launch in paths.LAUNCHES}
    sta = {}
    for calculator in paths.CALCULATORS:
        for launch in paths.LAUNCHES:
            first, second = paths.edges(chain, launch)
            sta[(calculator, launch)] = {"s1": (first, 0.11, 0.05), "s2": (second, 0.33, 0.1)}
    rows = paths.compare(chain, spice, sta)
    print(f"\ncheck: errors {[round(row['ccs_ceff_error_pct'], 3) for row in rows]}; a swapped edge fails")
    assert [row["ccs_ceff_error_pct"] for row in rows] == pytest.approx([10.0] * 4)

    sta[("ccs_ceff", "fall")]["s2"] = ("rise", 0.33, 0.1)
    with pytest.raises(paths.PathError, match="where ngspice sees it fall"):
        paths.compare(chain, spice, sta)


def test_spice_result_without_a_stage_fails():
    chain = paths.load_chain(RC_NET)
    point = {"edge": "rise", "values": {"s1": 1e-10, "slew_s1": 5e-11, "s2": 3e-10, "slew_s2": 1e-10}}
    found = paths.spice_arrivals(chain, {"points": [point, {**point, "edge": "fall"}]}, 1.0)
    assert found["rise"]["s2"] == pytest.approx((0.3, 0.1))
    print("\ncheck: an ngspice result that lacks a stage or a launch fails")
    with pytest.raises(paths.PathError, match="no arrival for s2"):
        paths.spice_arrivals(chain, {"points": [{"edge": "rise", "values": {"s1": 1e-10, "slew_s1": 5e-11}}]}, 1.0)
    with pytest.raises(paths.PathError, match="launches"):
        paths.spice_arrivals(chain, {"points": [point]}, 1.0)


def test_bilinear_off_grid():
    print("\ncheck: the lookup of a report_dcalc excerpt against hand calculations off the grid and at a corner")
    slews, loads = (0.05, 0.12), (0.01, 0.03)
    values = ((0.10, 0.17), (0.13, 0.26))

    # slew 2/7 and load 0.65 along: 0.1455 at the first slew, 0.2145 at the second
    assert paths.bilinear(0.07, 0.023, slews, loads, values) == pytest.approx(0.1455 + 2 / 7 * 0.069, rel=1e-12)
    assert paths.bilinear(0.12, 0.01, slews, loads, values) == pytest.approx(0.13, rel=1e-12)

    print("check: a point past a corner of the excerpt on either axis is refused, not extrapolated")
    for slew, load in ((0.14, 0.035), (0.12 + 1e-9, 0.02), (0.07, 0.01 - 1e-9)):
        with pytest.raises(reader.OutsideTable):
            paths.bilinear(slew, load, slews, loads, values)


# report_dcalc of nor3b_4 A to Y in the light chain, as OpenSTA printed it
DCALC = CASES / "dcalc_nor3b_4.txt"


def test_dcalc_point_outside_its_excerpt_is_a_finding():
    text = DCALC.read_text()
    print("\ncheck: report_dcalc of nor3b_4 reads both edges inside their excerpts", flush=True)
    delays = paths.dcalc_delays(text)
    for edge, delay in sorted(delays.items()):
        print(f"  output {edge}: lookup {delay['lookup_ns']:.6f} ns, report_dcalc {delay['delay_ns']} ns", flush=True)
        assert delay["outside"] is None
        assert abs(delay["lookup_ns"] - delay["delay_ns"]) <= paths.LOOKUP_TOLERANCE

    # the rising output's delay lookup, moved just inside and just past the last slew of its excerpt
    old = "------- input_net_transition = 0.027517\n"
    assert text.count(old) == 2
    for slew, outside in (("0.053132", False), ("0.053134", True)):
        moved = text.replace(old, f"------- input_net_transition = {slew}\n", 1)
        rise = paths.dcalc_delays(moved)["rise"]
        print(f"check: the rising output at slew {slew} ns against the last excerpt slew 0.053133 ns: "
              f"{rise['outside'] or 'inside'}", flush=True)
        assert (rise["outside"] is not None) == outside and (rise["lookup_ns"] is None) == outside
        if outside:
            assert "slew 0.053134 ns and Ceff 0.007008 pF lie outside the printed excerpt" in rise["outside"]


# ngspice

def test_chain_deck_against_second_simulation(library, cells, kit, tmp_path):
    chain = paths.load_chain(RC_NET)
    _, deck = paths.write_files(chain, library, kit, cells, tmp_path / "files")
    runner = Runner(build=tmp_path / "build", jobs=1)
    result = runner.run([("rc_net", deck)])["rc_net"]
    arrivals = paths.spice_arrivals(chain, result, library.slew_derate)
    second = run(with_kit_root(SECOND_DECK.read_text()), tmp_path / "second",
                 ["rise_y1", "rise_y2", "fall_y1", "fall_y2", "y2_low_start", "y2_high", "y2_low_end"])
    assert second["y2_low_start"] < 0.01 * library.vdd and second["y2_low_end"] < 0.01 * library.vdd
    assert second["y2_high"] > 0.99 * library.vdd
    print("\ncheck: chain deck against a second deck of the same circuit")
    for launch in paths.LAUNCHES:
        for stage, node in (("s1", "y1"), ("s2", "y2")):
            chain_ns, reference = arrivals[launch][stage][0], second[f"{launch}_{node}"] * 1e9
            difference = (chain_ns - reference) / reference
            print(f"  {launch} launch {stage}: chain deck {chain_ns:.5f} ns, second deck {reference:.5f} ns, "
                  f"{difference * 100:+.3f}%")
            assert abs(difference) <= SECOND_BOUND


def test_failing_chain_run_fails(library, cells, kit, tmp_path):
    chain = paths.load_chain(RC_NET)
    _, deck = paths.write_files(chain, library, kit, cells, tmp_path / "files")
    broken = deck.replace("targ v(s2_Y)", "targ v(s2_nowhere)", 1)
    assert broken != deck
    print("\ncheck: a chain deck whose measure names no node fails the run")
    with pytest.raises(RunError):
        Runner(build=tmp_path / "build", jobs=1).run([("rc_net_broken", broken)])


# OpenSTA

def test_ccs_ceff_times_an_rc_net(rc_net):
    chain, _, output = rc_net
    found = paths.sta_paths(chain, output)
    print("\ncheck: OpenSTA timed the RC net with ccs_ceff and dmp_ceff_elmore with no warning or error")
    for launch in paths.LAUNCHES:
        ccs = found[("ccs_ceff", launch)]["s1"][1]
        dmp = found[("dmp_ceff_elmore", launch)]["s1"][1]
        print(f"  {launch} launch s1: ccs_ceff {ccs:.6f} ns, dmp_ceff_elmore {dmp:.6f} ns")
        # ccs_ceff gives the NLDM arrival when it cannot use the vectors
        assert abs(ccs - dmp) > 1e-4
    assert paths.limit_violations(output) == []


def test_sta_reads_added_loads(library, cells, kit, tmp_path):
    chain = paths.load_chain(TWO_LOADS)
    wires, _ = paths.write_files(chain, library, kit, cells, tmp_path)
    print(f"\nsta: timing {chain.name} in {tmp_path}", flush=True)
    output = paths.run_sta(chain, tmp_path, LIBRARY, ("s2/A", "s2/Y"))
    found = paths.sta_paths(chain, output)
    assert paths.limit_violations(output) == []

    # sum the wire and the edge's pin capacitance of each receiver of n1 by hand
    written = reader.read(LIBRARY)
    receivers = [("nor3b_4", "A"), ("clkinv_8", "A"), ("nor3b_4", "B")]
    expected = {edge: wires[0].capacitance + sum(getattr(written.cell(kit.full_name(cell)).pin(pin),
                                                         f"{edge}_capacitance") for cell, pin in receivers)
                for edge in ("rise", "fall")}
    assert abs(expected["rise"] / expected["fall"] - 1) > 0.05

    # compare the Cap column, which holds the sum of the receivers' edge, within 1%
    caps = [float(line.split()[0]) for line in output.splitlines() if re.search(r"\ss1/Y \(", line)]
    print(f"check: OpenSTA read the added loads with no warning and sums {sorted(set(caps))} pF on n1, "
          f"against {expected['rise']:.6g} pF rising and {expected['fall']:.6g} pF falling; s1 arrives at "
          f"{found[('ccs_ceff', 'rise')]['s1'][1]} ns")
    assert len(caps) == 8
    for edge in ("rise", "fall"):
        assert any(cap == pytest.approx(expected[edge], rel=0.01) for cap in caps), f"no sum of the {edge} edge"
    assert all(min(abs(cap / value - 1) for value in expected.values()) <= 0.01 for cap in caps)


def test_library_without_vdd_fails(rc_net, tmp_path):
    chain, folder, _ = rc_net
    text = LIBRARY.read_text()
    stripped = text.replace('    voltage_map("VDD", 1.8);\n', "")
    assert stripped != text
    copy = tmp_path / "no_vdd.lib"
    copy.write_text(stripped)
    copy_chain(chain, folder, tmp_path)
    print("\ncheck: without voltage_map VDD, ccs_ceff stops and the run fails")
    with pytest.raises(paths.PathError, match="VDD"):
        paths.run_sta(chain, tmp_path, copy, ("s2/A", "s2/Y"))


def test_garbled_spef_fails(rc_net, tmp_path):
    chain, folder, _ = rc_net
    copy_chain(chain, folder, tmp_path)
    spef = tmp_path / f"{chain.name}.spef"
    text = spef.read_text()
    spef.write_text(text.replace("*RES\n1 s1:Y n1:1", "*RES\n1 s1:Y n1:1 garbled", 1))
    assert spef.read_text() != text
    print("\ncheck: a SPEF with a garbled line makes read_spef and the run fail")
    with pytest.raises(paths.PathError, match="(?i)error"):
        paths.run_sta(chain, tmp_path, LIBRARY, ("s2/A", "s2/Y"))


def test_report_without_a_stage_fails(rc_net):
    chain, _, output = rc_net
    lines = output.splitlines(keepends=True)
    dropped = [index for index, line in enumerate(lines) if re.search(r"\ss2/Y \(", line)][0]
    print(f"\ncheck: a report without its line {lines[dropped].strip()!r} fails")
    with pytest.raises(paths.PathError, match="lacks s2/Y"):
        paths.sta_paths(chain, "".join(lines[:dropped] + lines[dropped + 1:]))


def test_sdf_read_back(rc_net):
    chain, _, output = rc_net
    found = paths.sta_paths(chain, output)
    print("\ncheck: the SDF read back gives the calculated arrivals; a moved arrival fails")
    paths.check_sdf_paths(chain, found)
    edge, arrival, slew = found[("sdf_ccs_ceff", "fall")]["s2"]
    found[("sdf_ccs_ceff", "fall")]["s2"] = (edge, arrival + 10 * paths.SDF_TOLERANCE, slew)
    with pytest.raises(paths.PathError, match="SDF read back"):
        paths.check_sdf_paths(chain, found)


def test_sdf_arc_against_report_dcalc(rc_net, tmp_path):
    chain, folder, output = rc_net
    check = paths.check_sdf_arc(chain, output, folder / "dmp_ceff_elmore.sdf")
    for edge, delay in check["edges"].items():
        print(f"\n  {check['arc']} output {edge}: slew {delay['slew_ns']} ns, Ceff {delay['ceff_pf']} pF, "
              f"bilinear {delay['lookup_ns']:.6f} ns, report_dcalc {delay['delay_ns']} ns, SDF {delay['sdf_ns']} ns")
    assert check["edges"]["rise"]["delay_ns"] > 2 * check["edges"]["fall"]["delay_ns"]

    # exchange rise and fall of the checked IOPATH
    text = (folder / "dmp_ceff_elmore.sdf").read_text()
    swapped = re.sub(r"(\(IOPATH A Y )(\([^)]*\)) (\([^)]*\))\)", r"\1\3 \2)", text)
    assert swapped != text
    (tmp_path / "swapped.sdf").write_text(swapped)
    print("check: the SDF with rise and fall exchanged fails")
    with pytest.raises(paths.PathError, match="SDF"):
        paths.check_sdf_arc(chain, output, tmp_path / "swapped.sdf")

    # a lookup outside its excerpt
    moved = output.replace(f"input_net_transition = {check['edges']['fall']['slew_ns']:.6f}\n",
                           "input_net_transition = 9.999999\n", 1)
    assert moved != output
    print("check: a report_dcalc point moved past its excerpt is a finding, with no lookup")
    found = paths.check_sdf_arc(chain, moved, folder / "dmp_ceff_elmore.sdf")
    assert found["edges"]["fall"]["lookup_ns"] is None and len(found["findings"]) == 1
    assert "output fall: slew 10 ns" in found["findings"][0] and check["findings"] == []

    # a report_dcalc block without its delay line
    garbled = re.sub(r"^Delay = .*\n", "", output, count=1, flags=re.MULTILINE)
    print("check: a report_dcalc block without its delay line fails")
    with pytest.raises(paths.PathError, match="expected one delay lookup"):
        paths.check_sdf_arc(chain, garbled, folder / "dmp_ceff_elmore.sdf")
