"""Deck rendering"""

from dataclasses import dataclass
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"

# Simulation settings that hold for every arc deck
SEED = 1
STEPS_PER_SLEW = 50
MIN_STEP = 1e-12
MAX_STEP = 10e-12
START = 20e-12
SETTLE_FLOOR = 50e-12
MAX_TRIES = 10
SETTLED_FRACTION = 0.01


@dataclass
class Grid:
    """Slew (ns) and load (pF) index points of one table kind."""

    slews: list
    loads: list


def number(value):
    return f"{value:.6g}"


class DeckTemplate(Template):
    """Only ${name} is a placeholder, so ngspice's $variables pass through."""

    pattern = r"\$(?:(?P<escaped>(?!))|(?P<named>(?!))|\{(?P<braced>[_a-z][_a-z0-9]*)\}|(?P<invalid>(?!)))"


def template(name, folder=None):
    path = Path(folder or DECKS) / name
    if not path.is_file():
        raise FileNotFoundError(f"deck template {path} not found")
    return DeckTemplate(path.read_text())


def edge_fields(prefix, input_edge, output_edge, header):
    """Levels, directions and settle test for one input edge."""
    vdd = header.vdd
    rising = output_edge == "rise"
    out_levels = header.thresholds(output_edge)
    in_levels = header.thresholds(input_edge)
    lower = header.pct("slew_lower_threshold_pct", input_edge)
    upper = header.pct("slew_upper_threshold_pct", input_edge)
    settle_level = (1 - SETTLED_FRACTION) * vdd if rising else SETTLED_FRACTION * vdd
    return {
        f"{prefix}_out": output_edge,
        f"{prefix}_input_level": number(in_levels["input"] * vdd),
        f"{prefix}_output_level": number(out_levels["output"] * vdd),
        f"{prefix}_slew_first": number(out_levels["slew_first"] * vdd),
        f"{prefix}_slew_second": number(out_levels["slew_second"] * vdd),
        f"{prefix}_settle_level": number(settle_level),
        f"{prefix}_settled": ("> " if rising else "< ") + number(settle_level),
        f"{prefix}_ramp_per_slew": number(header.slew_derate / (upper - lower)),
    }


def arc_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render arc.sp for one timing group over every slew and load point."""
    side_sources = "\n".join(
        f"vside_{name} {name} 0 {number(header.vdd if level else 0)}" for name, level in arc.side.items()
    )
    fields = {
        "label": arc.label,
        "model_library": kit.model_library,
        "section": kit.section,
        "netlist": kit.netlist,
        "temperature": number(header.temperature),
        "seed": SEED,
        "options": options,
        "vdd": number(header.vdd),
        "related": arc.related_pin,
        "output": arc.output,
        "side_sources": side_sources or "* none",
        "ports": " ".join(cell.ports),
        "cell": kit.full_name(cell.name),
        "start": number(START),
        "settle_floor": number(SETTLE_FLOOR),
        "first_load": number(grid.loads[0] * 1e-12),
        "loads": " ".join(number(load * 1e-12) for load in grid.loads),
        "slews": " ".join(number(slew * 1e-9) for slew in grid.slews),
        "steps_per_slew": STEPS_PER_SLEW,
        "min_step": number(MIN_STEP),
        "max_step": number(MAX_STEP),
        "max_tries": MAX_TRIES,
    }
    for input_edge in ("rise", "fall"):
        fields.update(edge_fields(input_edge, input_edge, arc.output_edge(input_edge), header))
    return template("arc.sp", folder).substitute(fields)
