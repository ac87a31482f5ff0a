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

# An output's last step is settled this far inside the vector window's level, since
# the waveform is stored in single precision
SETTLE_MARGIN = 1e-5

# Truncation-error control of every transient. At its default of 10 fC, chgtol
# exceeds the whole charge of a femtofarad node, so trtol would never shorten a
# step there; it is set below the charge of the smallest load instead.
TRTOL = 0.1
CHGTOL = 1e-16

# A run that times no output edge ends once the supply current has fallen below
# this share of its peak. At 0.01, hd ebufn_2 with A rising and TE_B high left 5%
# of its energy in a tail of a few nA after the window.
QUIET_FRACTION = 1e-3

# Shunt conductance of the leakage deck in siemens. clkinv_8 with A low draws
# 14.7 pA at ngspice's default of 1e-12 S, 0.34 pA at 1e-15 and 0.32 pA at 1e-18.
# At 1e-17 the states of nor3b_4 and fa_2 at ff on the extracted view agree with
# 1e-18 within 0.01%, and their operating points converge more readily.
LEAKAGE_GMIN = 1e-17

# Three-state settings: a disable delay ends when the driver current falls to this fraction
RELEASE_FRACTION = 0.1
PROBE = "vprobe"
CAPACITANCE_STEP = 1e-12
CAPACITANCE_SETTLE = 1e-9

# Phases of the driven preparation of an enable group, in seconds

# enabled cell driving its output from its operating point
DRIVE_TIME = 1e-9

# disabling edge of the enable pin
DISABLE_RAMP = 100e-12

# driver letting go before the pull
DISABLE_TIME = 500e-12

# pull switching on and off
PULL_RAMP = 20e-12

# pull holding the output at the opposite rail, with its conductance in siemens
PULL_TIME = 1.5e-9
PULL_CONDUCTANCE = 2e-3

# Release the pull this long before the enabling edge starts, as signoff's arcs
# check does. The stack node of the driver keeps its charge over that time.
RELEASE_TIME = 1.5e-9


@dataclass
class Grid:
    """Slew (ns) and load (pF) index points of one table kind."""

    slews: list
    loads: list


def number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Options:
    """ngspice options of a run: reltol and method go on the .option line, max_step_scale scales every time step.

    The text of the default is empty, so a run without options renders the decks it always did.
    """

    reltol: float = None
    method: str = None
    max_step_scale: float = 1.0

    def __str__(self):
        words = []
        if self.reltol is not None:
            words.append(f"reltol={number(self.reltol)}")
        if self.method is not None:
            words.append(f"method={self.method}")
        return " ".join(words)


def truncation(options):
    """trtol and chgtol of a deck's .option line.

    trtol shrinks with the square of max_step_scale, because the step that the
    trapezoidal rule's error allows grows with the square root of trtol.
    """
    scale = getattr(options, "max_step_scale", 1.0)
    return f"trtol={number(TRTOL * scale * scale)} chgtol={number(CHGTOL)}"


def step_fields(options):
    """Time step settings of a deck; the maximum step shrinks with max_step_scale."""
    scale = getattr(options, "max_step_scale", 1.0)
    return {
        "steps_per_slew": number(STEPS_PER_SLEW / scale),
        "min_step": number(MIN_STEP * scale),
        "max_step": number(MAX_STEP * scale),
    }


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
        f"{prefix}_settled": (f"> {number(settle_level + SETTLE_MARGIN)}" if rising
                              else f"< {number(settle_level - SETTLE_MARGIN)}"),
        f"{prefix}_ramp_per_slew": number(header.slew_derate / (upper - lower)),
        f"{prefix}_receiver_first": number(in_levels["slew_first"] * vdd),
        f"{prefix}_receiver_second": number(in_levels["slew_second"] * vdd),
    }


def side_sources(side, header):
    lines = [f"vside_{name} {name} 0 {number(header.vdd if level else 0)}" for name, level in side.items()]
    return "\n".join(lines) or "* none"


def supply_current(kit):
    """Sum of the branch currents of the kit's power supplies, negative while they deliver.

    The wells of a power role count as well, since a well supply may draw
    current of its own.
    """
    lines = kit.supply_lines("0").splitlines()
    sources = []
    for pin, role in kit.supplies.items():
        if role != "power":
            continue
        source = f"v{pin.lower()}"
        if not any(line.split()[:2] == [source, pin] for line in lines):
            raise ValueError(f"kit {kit.library}: no supply source {source} on {pin}")
        sources.append(f"i({source})")
    if not sources:
        raise ValueError(f"kit {kit.library}: no supply pin of the power role")
    return " + ".join(sources)


def kit_fields(cell, kit, header, options):
    """Fields that every deck of a cell shares: models, netlist, corner and ports."""
    return {
        "models": kit.model_lines(),
        "netlist": kit.cell_netlist(cell.name),
        "supplies": kit.supply_lines(number(header.vdd)),
        "supply_current": supply_current(kit),
        "temperature": number(header.temperature),
        "seed": SEED,
        "truncation": truncation(options),
        "options": options,
        "vdd": number(header.vdd),
        "ports": " ".join(cell.ports),
        "cell": kit.full_name(cell.name),
    }


def common_fields(arc, cell, kit, header, grid, options):
    return {
        **kit_fields(cell, kit, header, options),
        "label": arc.label,
        "related": arc.related_pin,
        "output": arc.output,
        "side_sources": side_sources(arc.side, header),
        "start": number(START),
        "settle_floor": number(SETTLE_FLOOR),
        "first_load": number(grid.loads[0] * 1e-12),
        "loads": " ".join(number(load * 1e-12) for load in grid.loads),
        "slews": " ".join(number(slew * 1e-9) for slew in grid.slews),
        **step_fields(options),
        "max_tries": MAX_TRIES,
    }


def arc_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render the deck of one timing group over every slew and load point."""
    if arc.timing_type == "three_state_enable":
        return enable_deck(arc, cell, kit, header, grid, options, folder)
    if arc.timing_type == "three_state_disable":
        return disable_deck(arc, cell, kit, header, grid, options, folder)
    fields = common_fields(arc, cell, kit, header, grid, options)
    for input_edge in ("rise", "fall"):
        fields.update(edge_fields(input_edge, input_edge, arc.output_edge(input_edge), header))
    return template("arc.sp", folder).substitute(fields)


def single_edge_fields(arc, cell, kit, header, grid, options):
    """Fields of a deck that times one input edge of a three-state group."""
    (edge,) = arc.edges
    fields = common_fields(arc, cell, kit, header, grid, options)
    fields.update(edge_fields("edge", edge, arc.output_edge(edge), header))
    rising = edge == "rise"
    fields.update({
        "edge": edge,
        "from_level": number(0 if rising else header.vdd),
        "to_level": number(header.vdd if rising else 0),
    })
    return fields


def enable_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render enable.sp: the output starts at the rail opposite its driven level."""
    fields = single_edge_fields(arc, cell, kit, header, grid, options)
    fields["output_start"] = number(0 if arc.level else header.vdd)
    return template("enable.sp", folder).substitute(fields)


def driven_times():
    """Times of the driven preparation: disabling edge, pull on and off, release and enabling edge."""
    disable_end = DRIVE_TIME + DISABLE_RAMP
    pull_start = disable_end + DISABLE_TIME
    pull_on = pull_start + PULL_RAMP
    pull_off = pull_on + PULL_TIME
    release = pull_off + PULL_RAMP
    return {
        "disable_start": DRIVE_TIME,
        "disable_end": disable_end,
        "pull_start": pull_start,
        "pull_on": pull_on,
        "pull_off": pull_off,
        "release": release,
        "enable_start": release + RELEASE_TIME,
    }


def enable_driven_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render enable_driven.sp: the cell drives the output, lets go, and a pull takes it to the opposite rail.

    The pull is released RELEASE_TIME before the enabling edge, and each earlier
    phase is checked in the run to have left the output at its level.
    """
    fields = single_edge_fields(arc, cell, kit, header, grid, options)
    times = driven_times()
    driven_high = bool(arc.level)
    high = number((1 - SETTLED_FRACTION) * header.vdd)
    low = number(SETTLED_FRACTION * header.vdd)
    fields.update({name: number(value) for name, value in times.items()})
    fields.update({
        "enable_end": number(times["enable_start"] + 1e-11),
        "pull_level": number(0 if driven_high else header.vdd),
        "pull_conductance": number(PULL_CONDUCTANCE),
        "driven_unsettled": f"< {high}" if driven_high else f"> {low}",
        "pulled_unsettled": f"> {low}" if driven_high else f"< {high}",
    })
    return template("enable_driven.sp", folder).substitute(fields)


def hold_source(arc, header):
    """Ideal source that holds a released output at the rail opposite its driven level, behind a probe."""
    level = number(0 if arc.level else header.vdd)
    return f"{PROBE} {arc.output} hold 0\nvhold hold 0 {level}"


def disable_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render disable.sp: the delay runs until the driver current into the held output has fallen."""
    fields = single_edge_fields(arc, cell, kit, header, grid, options)
    fields.update({
        "hold": hold_source(arc, header),
        "probe": PROBE,
        "release_fraction": number(RELEASE_FRACTION),
    })
    return template("disable.sp", folder).substitute(fields)


def tristate_cap_deck(cell, output, side, kit, header, slew, options="", folder=None):
    """Render tristate_cap.sp: charge into a three-state output with its driver off."""
    ramp = slew * 1e-9 * header.slew_derate / (header.pct("slew_upper_threshold_pct", "rise")
                                               - header.pct("slew_lower_threshold_pct", "rise"))
    fields = {
        **kit_fields(cell, kit, header, options),
        "output": output,
        "side_sources": side_sources(side, header),
        "start": number(START),
        "slew": number(slew * 1e-9),
        "ramp": number(ramp),
        "step": step_fields(options)["min_step"],
        "stop": number(START + ramp + CAPACITANCE_SETTLE),
    }
    return template("tristate_cap.sp", folder).substitute(fields)


def vector_name(pin):
    """ngspice vector of one input's levels in the leakage deck."""
    return f"levels_{pin.lower()}"


def leakage_deck(cell, states, kit, header, options="", folder=None):
    """Render leakage.sp: one operating point for each state of the cell's inputs.

    states is a list of {input: level} in the order of the echoed states.
    """
    if not states:
        raise ValueError(f"{cell.name}: no input state to run")
    inputs = cell.inputs
    if any(sorted(state) != sorted(inputs) for state in states):
        raise ValueError(f"{cell.name}: every state must set exactly the inputs {inputs}")
    levels = {pin: " ".join(number(header.vdd if state[pin] else 0) for state in states) for pin in inputs}
    fields = {
        **kit_fields(cell, kit, header, options),
        "gmin": number(LEAKAGE_GMIN),
        "input_sources": "\n".join(f"vin_{pin.lower()} {pin} 0 0" for pin in inputs),
        "input_levels": "\n".join(f"compose {vector_name(pin)} values {levels[pin]}" for pin in inputs),
        "states": len(states),
        "set_inputs": "\n".join(f"  let level_{pin.lower()} = {vector_name(pin)}[state]\n"
                                 f"  alter vin_{pin.lower()} $&level_{pin.lower()}" for pin in inputs),
        "state_levels": " ".join(f"{pin}=$&level_{pin.lower()}" for pin in inputs),
    }
    return template("leakage.sp", folder).substitute(fields)


def disable_power_deck(arc, cell, kit, header, grid, options="", folder=None):
    """Render disable_power.sp: the output drives its load capacitor and floats on it after the edge."""
    if arc.timing_type != "three_state_disable":
        raise ValueError(f"{arc.label}: the disable energy deck takes a three_state_disable group")
    fields = single_edge_fields(arc, cell, kit, header, grid, options)
    fields["quiet_fraction"] = number(QUIET_FRACTION)
    return template("disable_power.sp", folder).substitute(fields)


def input_power_deck(cell, related, side, kit, header, grids, options="", folder=None):
    """Render input_power.sp: an input switching in a state where no output moves.

    The slews are those of the first output's grid, and each output carries the
    least load of its own grid.
    """
    outputs = cell.outputs
    grid = grids[outputs[0]]
    fields = {
        **kit_fields(cell, kit, header, options),
        "related": related,
        "side_sources": side_sources(side, header),
        "output_loads": "\n".join(f"cload_{output.lower()} {output} 0 {number(grids[output].loads[0] * 1e-12)}"
                                   for output in outputs),
        "start": number(START),
        "settle_floor": number(SETTLE_FLOOR),
        "slews": " ".join(number(slew * 1e-9) for slew in grid.slews),
        **step_fields(options),
        "max_tries": MAX_TRIES,
        "quiet_fraction": number(QUIET_FRACTION),
    }
    for edge in ("rise", "fall"):
        fields.update(edge_fields(edge, edge, edge, header))
    return template("input_power.sp", folder).substitute(fields)
