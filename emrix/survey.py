"""Table cell survey"""

import json
from pathlib import Path

import numpy as np
import pandas

from emrix import decks, model, playback, reader, receiver
from emrix.cells import load_cell
from emrix.characterize import options_of, proof_setup, run_folder, templates_of
from emrix.kit import Kit
from emrix.runs import Runner, child_seconds

MISS = "table cell miss"


class SurveyError(Exception):
    pass


def middles(index):
    """The middle of each interval of an index."""
    index = np.asarray(index, dtype=float)
    if len(index) < 2 or not np.all(np.diff(index) > 0):
        raise SurveyError(f"index {[float(value) for value in index]} does not rise through two points or more")
    return list((index[:-1] + index[1:]) / 2)


def kinds(arc):
    """Written table kinds of a group that the survey compares, by input edge."""
    found = {}
    for input_edge in arc.edges:
        output_edge = arc.output_edge(input_edge)
        timing = [f"cell_{output_edge}"]
        if arc.timing_type != "three_state_disable":
            timing.append(f"{output_edge}_transition")
        found[input_edge] = timing + [f"receiver_capacitance{window}_{input_edge}" for window in (1, 2)]
    return found


def bound(kind, direct):
    """Allowed difference and the bound that governs: time tables in ns, receiver tables in pF."""
    if kind.startswith("receiver_capacitance"):
        return receiver.bound(direct)
    return playback.bound(direct)


def compare(kind, written, direct):
    """One row of the survey's comparison of a written value with its direct run."""
    if not (np.isfinite(written) and np.isfinite(direct)) or direct == 0:
        raise SurveyError(f"{kind}: a value is not a number or the direct one is zero (written {written}, "
                          f"direct {direct})")
    allowed, governs = bound(kind, direct)
    difference = written - direct
    return {"kind": kind, "written": float(written), "direct": float(direct),
            "error_pct": float(abs(difference) / abs(direct) * 100),
            "difference": float(abs(difference)), "bound": governs, "share": float(abs(difference) / allowed),
            "passed": bool(abs(difference) <= allowed)}


def written_group(library, key, label):
    """The written timing group of a survey key (cell, output, related_pin, timing_type, when)."""
    cell_name, output, related_pin, timing_type, when = key
    cell = library.cells.get(cell_name)
    if cell is None or output not in cell.pins:
        raise SurveyError(f"{label}: no pin {output} of {cell_name} in {library.path}")
    pin = cell.pins[output]
    found = [group for group in pin.timing
             if (group.related_pin, group.timing_type, group.when) == (related_pin, timing_type, when)]
    if len(found) != 1:
        raise SurveyError(f"{label}: {len(found)} written timing groups, expected one")
    return found[0], pin.capacitance or 0.0


def plan_group(arc, group, own):
    """Middle slews, middle load indexes and the deck's grid of one group.

    Every compared table must share the index of the group's first one.
    """
    needed = [kind for edge_kinds in kinds(arc).values() for kind in edge_kinds]
    missing = [kind for kind in needed if kind not in group.tables]
    if missing:
        raise SurveyError(f"{arc.label}: no {', '.join(missing)} in the written timing group")
    first = group.tables[needed[0]]
    for kind in needed:
        table = group.tables[kind]
        if not (np.array_equal(table.slews, first.slews) and np.array_equal(table.loads, first.loads)):
            raise SurveyError(f"{arc.label}: {kind} differs in index from {needed[0]}")
    slews, loads = middles(first.slews), middles(first.loads)
    deck_loads = [load - own for load in loads]
    if min(deck_loads) <= 0:
        raise SurveyError(f"{arc.label}: a middle load leaves no capacitor beside the pin's own {own:g} pF")
    return slews, loads, decks.Grid(slews, deck_loads)


def group_rows(arc, group, slews, loads, grid, points, header):
    """Rows of one group: every compared table at every middle against the direct run."""
    direct, _ = model.timing_group(arc, points, grid, header)
    rows = []
    for input_edge, edge_kinds in kinds(arc).items():
        for kind in edge_kinds:
            values = direct.tables[kind].values
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    written = group.tables[kind].at(slew=slew, load=load)
                    rows.append({"cell": arc.cell, "group": arc.label, "timing_type": arc.timing_type,
                                 "edge": input_edge, "slew": slew, "load": load,
                                 **compare(kind, written, float(values[row, column]))})
    return rows


def run(config, library, build="build", jobs=None, cells_dir="cells"):
    """A direct run at the middle of every table cell of every group, against the written tables."""
    kit = Kit(config["corner"], form=config["kit"], build=build)
    header = kit.header()
    options = options_of(config)
    folder = templates_of(config)
    try:
        written = reader.read(library)
    except reader.LibertyError as error:
        raise SurveyError(str(error)) from error

    # one deck of middles for each group
    plans, texts = [], []
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        arcs = cell.timing_arcs()
        for arc in arcs:
            group, own = written_group(written, (kit.full_name(name), arc.output, arc.related_pin, arc.timing_type,
                                                 arc.when), arc.label)
            slews, loads, grid = plan_group(arc, group, own)
            texts.append((arc.label + "__middles", decks.arc_deck(arc, cell, kit, header, grid, options, folder)))
            plans.append((arc, group, slews, loads, grid))

        # every written group of the cell must have an arc
        written_count = sum(len(pin.timing) for pin in written.cells[kit.full_name(name)].pins.values())
        if written_count != len(arcs):
            raise SurveyError(f"{name}: {written_count} written timing groups, but the cell derives {len(arcs)}")
    print(f"survey: {len(plans)} timing groups of {library}, "
          f"{sum(len(p[2]) * len(p[3]) * len(p[0].edges) for p in plans)} middles", flush=True)

    runner = Runner(build=build, jobs=jobs)
    results = runner.run(texts, options)

    # compare every middle
    rows = []
    for arc, group, slews, loads, grid in plans:
        rows += group_rows(arc, group, slews, loads, grid, results[arc.label + "__middles"]["points"], header)
    return rows, runner


def summary(rows):
    """Count and worst row of each table kind, and the misses.

    The worst row is the one whose difference takes the largest share of its bound.
    """
    if not rows:
        raise SurveyError("no table cell was compared")
    frame = pandas.DataFrame(rows)
    worst = []
    for kind, part in frame.groupby("kind", sort=True):
        top = part.loc[part["share"].idxmax()]
        worst.append({"kind": kind, "values": int(len(part)), "missed": int((~part["passed"]).sum()),
                      "worst_share": float(top["share"]), "worst_pct": float(top["error_pct"]),
                      "worst_difference": float(top["difference"]),
                      "worst_bound": top["bound"], "worst_group": top["group"], "worst_slew": float(top["slew"]),
                      "worst_load": float(top["load"])})
    return {"kinds": worst, "values": len(rows), "failed": [row for row in rows if not row["passed"]]}


def command(arguments):
    """The survey sub-command: run, print and record it; 1 on any miss."""
    config, library = proof_setup(arguments)
    before = child_seconds()
    rows, runner = run(config, library, build=arguments.build, jobs=arguments.jobs)
    core_seconds = child_seconds() - before

    # record the rows and their summary
    result = summary(rows)
    path = Path(arguments.build) / "survey" / run_folder(config) / "survey.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"summary": result, "rows": rows, "library": library, "cells": config["cells"],
                                "core_seconds": round(core_seconds, 1), "simulated_decks": runner.misses,
                                "cached_decks": runner.hits}, indent=1) + "\n")

    for entry in result["kinds"]:
        print(f"  {entry['kind']}: {entry['values']} values, {entry['missed']} missed, worst "
              f"{entry['worst_share']:.2f} of its bound, {entry['worst_pct']:.2f}% ({entry['worst_bound']} governs) in {entry['worst_group']} at "
              f"{entry['worst_slew']:.4g} ns, {entry['worst_load']:.4g} pF")
    for row in result["failed"]:
        print(f"  {MISS}: {row['group']} {row['kind']} at {row['slew']:.4g} ns, {row['load']:.4g} pF: written "
              f"{row['written']:.5g} against {row['direct']:.5g} direct ({row['error_pct']:.2f}%)")
    print(f"survey: {result['values']} values, {len(result['failed'])} missed; {round(core_seconds, 1)} "
          f"core-seconds; wrote {path}")
    return 1 if result["failed"] else 0
