"""hdll ebufn_2 Z tables against ngspice"""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import test_three_state as three_state
from emrix.kit import Kit
from helpers import START, SETTLE, STEP, read_written
from spice import run

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "build" / "lib" / "sky130_fd_sc_hdll"

# corner: the written library of each hdll CI sample; ss has none while it stays out
LIBRARIES = {
    "tt": SAMPLES / "tt_sample" / "emrix_sky130_fd_sc_hdll__tt_025C_1v80.lib",
    "ff": SAMPLES / "ff_sample" / "emrix_sky130_fd_sc_hdll__ff_100C_1v95.lib",
}
LIMITS = ROOT / "signoff" / "emrix_hdll.limits.toml"
CELL = "sky130_fd_sc_hdll__ebufn_2"

# Grid point and point between grid points of each table, by index position
GRID_POINT = (3, 4)
BETWEEN = ((2, 3), (3, 4))

WORKERS = 2


def deck(kit, held, related, edge, output_edge, slew_ns, load_pf, initial, vdd, temperature, derate, span):
    """One input ramp into the converted hdll cell, with delay and 20 to 80% transition measures."""
    ramp = slew_ns * 1e-9 * derate / span
    stop = START + ramp + SETTLE
    first, last = (0, vdd) if edge == "rise" else (vdd, 0)
    low, high = 0.2 * vdd, 0.8 * vdd
    start_level, end_level = (low, high) if output_edge == "rise" else (high, low)
    lines = [
        f"* {CELL} {related} {edge} to Z {output_edge}, slew {slew_ns:.6g} ns, load {load_pf:.6g} pF",
        f'.lib "{kit.model_library}" {kit.section}',
        f'.include "{kit.cell_netlist("ebufn_2")}"',
        f".temp {temperature}",
        ".option seed=1",
        f"vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
        f"vvpb vpb 0 {vdd}",
        "vvnb vnb 0 0",
    ]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd if level else 0}" for pin, level in held.items()]
    lines += [
        f"v{related.lower()} {related.lower()} 0 pwl(0 {first} {three_state.number(START)} {first} "
        f"{three_state.number(START + ramp)} {last})",
        f"x1 a te_b vgnd vnb vpb vpwr z {CELL}",
        f"cload z 0 {three_state.number(load_pf * 1e-12)}",
    ]
    if initial is not None:
        lines.append(f".ic v(z)={initial}")
    lines += [
        f".tran {three_state.number(STEP)} {three_state.number(stop)} 0 {three_state.number(STEP)}",
        f".measure tran delay trig v({related.lower()}) val={vdd / 2} {edge}=1 targ v(z) val={vdd / 2} "
        f"{output_edge}=1",
        f".measure tran transition trig v(z) val={start_level} {output_edge}=1 targ v(z) val={end_level} "
        f"{output_edge}=1",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def points(slews, loads):
    (row, column) = GRID_POINT
    (first_row, second_row), (first_column, second_column) = BETWEEN
    return {
        "grid point": (slews[row], loads[column]),
        "between": ((slews[first_row] + slews[second_row]) / 2, (loads[first_column] + loads[second_column]) / 2),
    }


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_z_tables_at_index_less_capacitance(tmp_path, corner):
    """Each Z table at a grid point and between points, simulated with the index less C_Z as capacitor."""
    library = read_written(LIBRARIES[corner], "run make hdll hdll-corners first")
    vdd, temperature, derate, span = three_state.header(library)
    limits = tomllib.loads(LIMITS.read_text())["limits"]
    percent, picoseconds = float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    pin = three_state.group(three_state.group(library, "cell", CELL), "pin", "Z")
    capacitance = three_state.z_capacitance(pin)
    kit = Kit(corner, name="sky130_fd_sc_hdll", build=tmp_path / "build")
    enable_pin, enable_edge = three_state.enabling_edge(pin.attributes["three_state"])
    print(f"{corner}: written Z capacitance {capacitance * 1e3:.4g} fF, {vdd:g} V, {temperature:g} C, "
          f"derate {derate:g}", flush=True)

    # one deck per timed edge and point
    runs = {}
    for timing in pin.timing:
        related, when = timing.related_pin, timing.when
        timing_type, sense = timing.timing_type, timing.timing_sense
        for output_edge in ("rise", "fall"):
            if not (three_state.indexed(timing, f"cell_{output_edge}")
                    and three_state.indexed(timing, f"{output_edge}_transition")):
                continue
            edge = output_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[output_edge]
            initial = None
            if timing_type == "three_state_enable":
                edge = enable_edge
                initial = 0.0 if output_edge == "rise" else vdd
            slews, loads, _ = three_state.table(timing, f"cell_{output_edge}")
            for place, (slew, load) in points(slews, loads).items():
                text = deck(kit, three_state.side_state(when), related, edge, output_edge, slew,
                            load - capacitance, initial, vdd, temperature, derate, span)
                runs[(timing_type, when, output_edge, place)] = (text, timing, slew, load)
    print(f"{len(runs)} points of {len({key[:3] for key in runs})} timed edges", flush=True)
    assert len(runs) == 8

    # simulate two at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run, text, tmp_path / f"run{number}", ["delay", "transition"])
                   for number, (key, (text, _, _, _)) in enumerate(runs.items())}
        results = {key: future.result() for key, future in futures.items()}

    # compare each table with its run
    misses = []
    for key, (_, timing, slew, load) in runs.items():
        timing_type, when, output_edge, place = key
        simulated = {f"cell_{output_edge}": results[key]["delay"] * 1e9,
                     f"{output_edge}_transition": results[key]["transition"] / derate * 1e9}
        for kind, value in simulated.items():
            written = timing.tables[kind].at(slew=slew, load=load)
            difference, allowed, passed = three_state.arc_error(written, value, percent, picoseconds)
            print(f"  {timing_type} when {when} {kind} {place} ({slew:.4g} ns, {load * 1e3:.4g} fF): table "
                  f"{written * 1e3:.2f} ps, ngspice {value * 1e3:.2f} ps, {difference / value * 100:+.2f}%"
                  f"{'' if passed else '  MISS'}", flush=True)
            assert math.isfinite(value)
            if not passed:
                misses.append(f"{timing_type} when {when} {kind} {place}: {difference / value * 100:+.2f}%")
    assert not misses, "Z points outside the limits: " + "; ".join(misses)
