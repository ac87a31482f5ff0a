"""Written sg13g2 library against second simulations"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from emrix import decks, playback, standin
from emrix.cells import load_cell
from emrix.characterize import config_kit, load_config
from emrix.runs import Runner
from helpers import WORKERS, grid_index, read_written
from spice import run, with_kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ihp"
SAMPLE = ROOT / "configs" / "ihp_typ_sample.toml"

# The CI sample by default; EMRIX_IHP_LIBRARY names the full library instead
LIBRARY = Path(os.environ.get("EMRIX_IHP_LIBRARY", ROOT / "build" / "lib" / "sg13g2_stdcell" / "typ_sample"
                              / "emrix_sg13g2_stdcell_typ_1p20V_25C.lib"))

TIMING_BOUND = 0.01
ERROR_PCT = 5.0
ERROR_PS = 2.0
CHARGE_PCT = 5.0

# grid point of the hand-set deck
POINT_SLEW_NS = 0.174
POINT_LOAD_PF = 0.312
SETTLED_FRACTION = 0.01


def read_library():
    return read_written(LIBRARY, f"run python3 -m emrix characterize --config {SAMPLE.relative_to(ROOT)}")


def test_inv_8_point_against_hand_set_deck(tmp_path):
    library = read_library()
    derate = library.number("slew_derate_from_library")
    vdd = library.number("nom_voltage")
    [timing] = library.cell("sg13g2_inv_8").pin("Y").timing

    # library values at the deck's point
    written = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = timing.tables[kind]
        row, column = grid_index(table.slews, POINT_SLEW_NS, "slew"), grid_index(table.loads, POINT_LOAD_PF, "load")
        written[kind] = float(table.values[row, column])
    print(f"sg13g2_inv_8 A to Y at slew {POINT_SLEW_NS} ns, load {POINT_LOAD_PF} pF", flush=True)

    # run the hand-set deck
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "input_rise_slew",
             "input_fall_slew", "settled_high_start", "settled_low", "settled_high_end"]
    result = run(with_kit_root((CASES / "inv_8_point.sp").read_text()), tmp_path, names)
    for name in ("input_rise_slew", "input_fall_slew"):
        assert math.isclose(result[name] * 1e9, POINT_SLEW_NS, rel_tol=1e-4), f"{name} is not the grid slew"
    assert result["settled_high_start"] > (1 - SETTLED_FRACTION) * vdd
    assert result["settled_high_end"] > (1 - SETTLED_FRACTION) * vdd
    assert result["settled_low"] < SETTLED_FRACTION * vdd

    # compare in library units; each edge must lie nearer its own edge than the other
    simulated = {"cell_rise": result["cell_rise"] * 1e9, "cell_fall": result["cell_fall"] * 1e9,
                 "rise_transition": result["rise_transition"] / derate * 1e9,
                 "fall_transition": result["fall_transition"] / derate * 1e9}
    for kind, value in written.items():
        difference = (value - simulated[kind]) / simulated[kind]
        print(f"  {kind:<16} library {value:.6g} ns, hand deck {simulated[kind]:.6g} ns, {difference * 100:+.3f}%")
        assert abs(difference) <= TIMING_BOUND
    for pattern in ("cell_{}", "{}_transition"):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            own = abs(written[pattern.format(edge)] - simulated[pattern.format(edge)])
            swapped = abs(written[pattern.format(edge)] - simulated[pattern.format(other)])
            assert own < swapped, f"{pattern.format(edge)} lies nearer the other edge"


def smallest_vectors(group):
    """The vectors of the least load index at the least slew, by output_current kind."""
    found = {}
    for kind, table in group.tables.items():
        slew, load = min(table.slews), min(table.loads)
        found[kind] = (slew, load, table.vectors[(slew, load)])
    return found


def test_ebufn_2_smallest_load_delivers_the_whole_index(tmp_path):
    """R3-2: the Z vectors at the smallest load carry the charge of deck load plus C_Z.

    Each vector is played as it stands into its index capacitance and timed against
    a direct run at the deck load alone, where the pin's own capacitance is inside
    the cell.
    """
    library = read_library()
    vdd = library.number("nom_voltage")
    own = library.cell("sg13g2_ebufn_2").pin("Z").capacitance
    groups = [group for group in playback.read_vectors(LIBRARY)
              if group.cell == "sg13g2_ebufn_2" and group.timing_type == "combinational"]
    assert len(groups) == 1, "expected one combinational group of sg13g2_ebufn_2 with vectors"
    vectors = smallest_vectors(groups[0])
    assert set(vectors) == set(playback.KINDS)

    config = load_config(SAMPLE)
    kit = config_kit(config, build=tmp_path)
    header = kit.header()
    cell = load_cell(ROOT / "cells" / "sg13g2_ebufn_2.toml", kit.supplies)
    [arc] = [arc for arc in cell.timing_arcs() if arc.timing_type == "combinational"]
    input_edge = {arc.output_edge(edge): edge for edge in arc.edges}

    # charge against the whole index, and what the deck load alone would have given
    played, points = [], []
    for kind, (slew, load, (reference, times, currents)) in sorted(vectors.items()):
        deck_load = load - own
        sign = 1.0 if kind == "output_current_rise" else -1.0
        charge = sign * float(np.trapezoid(currents, times))
        error = (charge / (load * vdd) - 1) * 100
        short = (deck_load / load - 1) * 100
        print(f"{kind}: index {load * 1e3:.4g} fF = deck {deck_load * 1e3:.4g} fF + C_Z {own * 1e3:.4g} fF; "
              f"charge {charge * 1e3:.4g} fC against {load * vdd * 1e3:.4g} fC, {error:+.2f}%; "
              f"unscaled it would be {short:+.1f}%", flush=True)
        assert abs(error) <= CHARGE_PCT
        assert abs(short) > CHARGE_PCT, "C_Z is too small here to show the scaling"
        edge = input_edge["rise" if kind == "output_current_rise" else "fall"]
        played.append((len(played), edge, slew, load, times - reference, currents))
        points.append((edge, slew, deck_load))

    # direct run at the deck load, and the vectors played into the index
    slews = sorted({slew for _, slew, _ in points})
    loads = sorted({load for _, _, load in points})
    assert len(slews) == 1 and len(loads) == 1
    direct = decks.arc_deck(arc, cell, kit, header, decks.Grid(slews, loads), config.get("options", ""))
    text, offset = playback.playback_deck("ebufn_2_smallest", played, header)
    results = Runner(build=tmp_path, jobs=1).run([("direct", direct), ("playback", text)])
    measured = {point["edge"]: point["values"] for point in results["direct"]["points"]}
    replayed = {point["index"]: point["values"] for point in results["playback"]["points"]}
    for index, edge, slew, load, _, _ in played:
        output_edge = arc.output_edge(edge)
        delay = (replayed[index]["cell_delay"] - offset) * 1e9
        direct_delay = measured[edge]["cell_delay"] * 1e9
        transition = replayed[index]["transition"] / header.slew_derate * 1e9
        direct_transition = measured[edge]["transition"] / header.slew_derate * 1e9
        print(f"  {output_edge}: played delay {delay * 1e3:.2f} ps against {direct_delay * 1e3:.2f} ps, "
              f"slew {transition * 1e3:.2f} ps against {direct_transition * 1e3:.2f} ps", flush=True)
        for ours, theirs in ((delay, direct_delay), (transition, direct_transition)):
            assert abs(ours - theirs) <= max(ERROR_PCT / 100 * abs(theirs), ERROR_PS * 1e-3)


def test_ebufn_2_z_tables_between_points(tmp_path):
    # check that the sample is written
    read_library()
    check_z_between(LIBRARY, SAMPLE, tmp_path)


def check_z_between(library, sample, tmp_path):
    """The Z tables at the middle of every slew and load interval against ngspice at the index less C_Z.

    signoff simulates a load index as the deck's capacitor, so its runs of these tables
    stand C_Z heavier than the tables mean. The stand-in runs the arc and enable decks
    at the deck load that each index means, here at every interval rather than at its
    two points, and compares the bilinear value.
    """
    frame = standin.compare(load_config(sample), library, build=tmp_path, jobs=WORKERS, cells_dir=ROOT / "cells",
                            places=standin.interval_middles, roles=("stand-in",))
    print(f"sg13g2_ebufn_2 Z: C_Z {frame['own_pf'].iloc[0] * 1e3:.4g} fF, {frame['group'].nunique()} timed groups, "
          f"{len(frame)} values", flush=True)

    # the worst point of each table against its bound
    worst = {}
    for (label, kind), values in frame.groupby(["group", "table"]):
        row = values.loc[(values["difference_ns"].abs() / values["allowed_ns"]).idxmax()]
        worst[(label, kind)] = row
        print(f"  {label} {kind}: worst at {row.slew_ns:.4g} ns, index {row.index_pf * 1e3:.4g} fF, table "
              f"{row.table_ns * 1e3:.2f} ps against {row.ngspice_ns * 1e3:.2f} ps, "
              f"{100 * abs(row.difference_ns) / row.allowed_ns:.0f}% of the bound", flush=True)
    assert len(worst) == 8, "expected delay and slew of A to Z rise and fall and of two enable edges"
    misses = standin.misses(frame)
    assert not misses, f"{len(misses)} points outside 5% or 2 ps: " + "; ".join(misses[:5])
