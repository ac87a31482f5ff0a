"""Delay between grid points against a direct run"""

from pathlib import Path

import pytest

from emrix import decks, model, playback
from emrix.cells import load_cell
from emrix.characterize import load_config, options_of
from emrix.runs import Runner
from helpers import ROOT, WORKERS, read_written

# Points inside table cells where delay bends in load at slow input: (group, input edge, slew ns, load pF)
POINTS = [
    ("clkinv_8__A_Y", "rise", 1.383, 0.0119),
    ("mux2i_1__A1_Y_A01_S1", "rise", 1.275, 0.00158),
]


@pytest.fixture(scope="module")
def direct(kit):
    """cell_fall of each point from EMRIX's arc deck, run at that point alone."""
    config = load_config(ROOT / "configs" / "tt.toml")
    header = kit.header()
    texts, arcs = [], {}
    for label, _, slew, load in POINTS:
        name = label.split("__")[0]
        cell = load_cell(ROOT / "cells" / f"{name}.toml", kit.supplies)
        (arc,) = [arc for arc in cell.timing_arcs() if arc.label == label]
        arcs[label] = arc
        texts.append((label + "__point", decks.arc_deck(arc, cell, kit, header, decks.Grid([slew], [load]),
                                                        options_of(config))))
    print(f"\ndirect runs: {len(texts)} decks of one point each", flush=True)
    results = Runner(ROOT / "build", jobs=WORKERS).run(texts, options_of(config))
    values = {}
    for label, _, slew, load in POINTS:
        group, _ = model.timing_group(arcs[label], results[label + "__point"]["points"],
                                      decks.Grid([slew], [load]), header)
        values[label] = group.tables["cell_fall"].values[0, 0]
    return values


@pytest.mark.parametrize("label, edge, slew, load", POINTS)
def test_cell_fall_between_grid_points(direct, kit, label, edge, slew, load):
    library = read_written()
    name = label.split("__")[0]
    cell = load_cell(ROOT / "cells" / f"{name}.toml", kit.supplies)
    (arc,) = [arc for arc in cell.timing_arcs() if arc.label == label]
    assert arc.output_edge(edge) == "fall"

    # read the written group of the point
    pin = library.cell(kit.full_name(name)).pin(arc.output)
    (group,) = [group for group in pin.timing if (group.related_pin, group.timing_type, group.when)
                == (arc.related_pin, arc.timing_type, arc.when)]
    table = group.tables["cell_fall"]
    assert table.slews[0] < slew < table.slews[-1] and table.loads[0] < load < table.loads[-1]
    assert slew not in table.slews and load not in table.loads

    # compare the interpolated table with the direct run
    written = table.at(slew=slew, load=load)
    allowed, governs = playback.bound(direct[label])
    print(f"  {label} cell_fall at {slew} ns, {load * 1e3:.2f} fF: written {written * 1e3:.3f} ps, direct "
          f"{direct[label] * 1e3:.3f} ps, {(written / direct[label] - 1) * 100:+.2f}%, allowed "
          f"{allowed * 1e3:.3f} ps ({governs})", flush=True)
    assert abs(written - direct[label]) <= allowed
