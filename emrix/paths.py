"""Timed paths with RC wires"""

import json
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from emrix import decks, reader
from emrix.cells import check_ports, load_cell
from emrix.characterize import tool_versions
from emrix.kit import DEFAULT_KIT, Kit
from emrix.runs import Runner, child_seconds

CHAINS = Path("chains")
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "path.tcl"
BOUND_PCT = 10.0
CALCULATORS = ("ccs_ceff", "dmp_ceff_elmore")
LAUNCHES = ("rise", "fall")
STA_TIMEOUT = 300

# SDF and report_dcalc print six decimals, so a sum of a dozen arcs read back
# from SDF may move by a few parts in 10^6 ns
SDF_TOLERANCE = 2e-5
DCALC_TOLERANCE = 2e-6

# Allow the bilinear lookup 0.05 ps, since report_dcalc prints slew and Ceff to
# six decimals and a table slope of 25 ns/pF turns 5e-7 pF into 1.3e-5 ns
LOOKUP_TOLERANCE = 5e-5

# Open items, whose rows a chain may name for limit violations it shows
PENDING = Path("signoff") / "pending"

# Start the settling window at this much per stage and double it until the last output settles
SETTLE_PER_STAGE = 0.5e-9

CHAIN_KEYS = {"name", "description", "input_transition", "output_load", "wire_capacitance", "net_fraction",
              "pi_wire", "ohm_per_pf", "segments", "stages", "listed_limits"}
WIRE_KEYS = ("wire_capacitance", "net_fraction", "pi_wire")
PI_KEYS = ("near", "resistance", "far")
STAGE_KEYS = {"cell", "input", "output", "ties", "loads"}
LOAD_KEYS = {"cell", "input", "count", "ties"}

# SPEF names every pin as a node of its own, so join each added load to the
# far end through this resistance with no capacitance, in the SPEF and the deck
BRANCH_OHM = 1.0

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class PathError(Exception):
    pass


@dataclass
class Load:
    """An added receiver on a stage's net, one instance with its other inputs tied and its outputs open."""

    name: str
    cell: str
    input: str
    ties: dict

    @property
    def pin(self):
        return f"{self.name}:{self.input}"


@dataclass
class Stage:
    name: str
    cell: str
    input: str
    output: str
    ties: dict
    sense: str = ""
    loads: list = field(default_factory=list)


@dataclass
class Chain:
    name: str
    description: str
    input_transition: float
    output_load: float
    ohm_per_pf: float
    segments: int
    stages: list
    wire_capacitance: float = None
    net_fraction: float = None
    pi_wire: dict = None
    listed_limits: str = None


@dataclass
class Net:
    """One wire from a stage output to the next stage input or the output port, and on to the added loads.

    A pi wire holds its near and far capacitances in pF, and a ladder has none.
    """

    name: str
    driver: str
    receiver: str
    resistance: float
    capacitance: float
    total: float
    loads: list = field(default_factory=list)
    pi_wire: tuple = None


@dataclass
class Library:
    """What the chain needs of a written library: header figures and pin capacitances, in pF."""

    path: str
    name: str
    vdd: float
    temperature: float
    slew_derate: float
    thresholds: dict
    capacitance: dict = field(default_factory=dict)
    max_capacitance: dict = field(default_factory=dict)

    def level(self, name, edge):
        return self.thresholds[f"{name}_{edge}"] * self.vdd


def read_library(path):
    """Header thresholds, pin capacitances and max_capacitance of a written Liberty file."""
    try:
        library = reader.read(path)
    except reader.LibertyError as error:
        raise PathError(str(error)) from error

    # header figures, each present and a number
    try:
        header = {name: library.number(name)
                  for name in THRESHOLDS + ("nom_voltage", "nom_temperature", "slew_derate_from_library")}
    except reader.LibertyError as error:
        raise PathError(f"the header lacks a number: {error}") from error
    facts = Library(str(path), library.name, header["nom_voltage"], header["nom_temperature"],
                    header["slew_derate_from_library"], {name: header[name] / 100.0 for name in THRESHOLDS})

    # pin capacitances and limits
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for name, table in (("capacitance", facts.capacitance), ("max_capacitance", facts.max_capacitance)):
                if getattr(pin, name) is not None:
                    table[(cell.name, pin.name)] = getattr(pin, name)
    return facts


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_ties(where, ties):
    """A table of input pins, each tied to 0 or 1."""
    if not isinstance(ties, dict) or any(not isinstance(level, int) or isinstance(level, bool) or level not in (0, 1)
                                         for level in ties.values()):
        raise PathError(f"{where}: tie each input to 0 or 1")
    return dict(ties)


def read_pi_wire(path, entry):
    """The near capacitance, resistance and far capacitance of a pi wire."""
    if not isinstance(entry, dict) or set(entry) != set(PI_KEYS) or not all(is_number(entry[key]) for key in PI_KEYS):
        raise PathError(f"{path}: pi_wire needs the numbers near, resistance and far, and nothing else")
    if entry["near"] < 0 or entry["far"] < 0 or entry["resistance"] <= 0:
        raise PathError(f"{path}: pi_wire needs capacitances of 0 or more and a resistance above 0")
    return {key: float(entry[key]) for key in PI_KEYS}


def read_loads(path, stage, entries):
    """The added loads of one stage, each instance of a count on its own."""
    if not isinstance(entries, list):
        raise PathError(f"{path}: {stage} loads must be a list of tables")
    loads = []
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: {stage} load {number}"
        if not isinstance(entry, dict) or set(entry) - LOAD_KEYS or {"cell", "input"} - set(entry):
            raise PathError(f"{where} needs cell and input, with count and ties if wanted, and nothing else")
        count = entry.get("count", 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PathError(f"{where}: count must be a whole number of 1 or more, not {count!r}")
        ties = read_ties(where, entry.get("ties", {}))
        for _ in range(count):
            loads.append(Load(f"{stage}_load{len(loads) + 1}", entry["cell"], entry["input"], ties))
    return loads


def load_chain(path):
    """Read chains/NAME.toml into a Chain."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from error
    unknown = set(data) - CHAIN_KEYS
    if unknown:
        raise PathError(f"{path}: unknown keys {sorted(unknown)}")
    if sum(key in data for key in WIRE_KEYS) != 1:
        raise PathError(f"{path}: give exactly one of {', '.join(WIRE_KEYS)}")

    # a pi wire has one section of its own, a ladder takes its resistance and sections from the chain
    ladder_keys = {"ohm_per_pf", "segments"}
    if "pi_wire" in data and ladder_keys & set(data):
        raise PathError(f"{path}: a chain with pi_wire takes no ohm_per_pf or segments")
    required = {"name", "input_transition", "output_load", "stages"} | (set() if "pi_wire" in data else ladder_keys)
    missing = required - set(data)
    if missing:
        raise PathError(f"{path}: missing {sorted(missing)}")
    if not isinstance(data["stages"], list) or not data["stages"]:
        raise PathError(f"{path}: a chain needs one stage or more")
    if "segments" in data and int(data["segments"]) < 1:
        raise PathError(f"{path}: a ladder needs one segment or more per net")

    stages = []
    for number, entry in enumerate(data["stages"], start=1):
        name = f"s{number}"
        if not isinstance(entry, dict) or set(entry) - STAGE_KEYS or {"cell", "input", "output"} - set(entry):
            raise PathError(f"{path}: stage {number} needs cell, input, output and ties, with loads if wanted, "
                            "and nothing else")
        stages.append(Stage(name, entry["cell"], entry["input"], entry["output"],
                            read_ties(f"{path}: stage {number}", entry.get("ties", {})),
                            loads=read_loads(path, name, entry.get("loads", []))))
    pi_wire = read_pi_wire(path, data["pi_wire"]) if "pi_wire" in data else None
    ohm_per_pf = float(data["ohm_per_pf"]) if "ohm_per_pf" in data else None
    segments = int(data["segments"]) if "segments" in data else None
    listed = data.get("listed_limits")
    if listed is not None and (not isinstance(listed, str) or not listed.strip() or " " in listed):
        raise PathError(f"{path}: listed_limits is the key of one row of {PENDING}")
    return Chain(data["name"], data.get("description", ""), float(data["input_transition"]),
                 float(data["output_load"]), ohm_per_pf, segments, stages,
                 data.get("wire_capacitance"), data.get("net_fraction"), pi_wire, listed)


def check_ties(where, cell, driven, ties):
    """Every input of a cell but the driven one tied to 0 or 1, each once."""
    others = sorted(set(cell.inputs) - {driven})
    if sorted(ties) != others or set(ties.values()) - {0, 1}:
        if not others:
            raise PathError(f"{where}: {cell.name} has no input to tie besides {driven}")
        raise PathError(f"{where}: tie {', '.join(others)} to 0 or 1, each once")


def stage_senses(chain, cells):
    """Check each stage's ties and added loads, and set the sense its input has through the ties."""
    for stage in chain.stages:
        cell = cells[stage.cell]
        if stage.input not in cell.inputs or stage.output not in cell.outputs:
            raise PathError(f"{chain.name} {stage.name}: {stage.cell} has no input {stage.input} "
                            f"or output {stage.output}")
        check_ties(f"{chain.name} {stage.name}", cell, stage.input, stage.ties)
        for load in stage.loads:
            if load.input not in cells[load.cell].inputs:
                raise PathError(f"{chain.name} {load.name}: {load.cell} has no input {load.input}")
            check_ties(f"{chain.name} {load.name}", cells[load.cell], load.input, load.ties)
        pin = cell.pins[stage.output]
        if pin.three_state and any(pin.three_state({**stage.ties, stage.input: level}) for level in (0, 1)):
            raise PathError(f"{chain.name} {stage.name}: {stage.cell} {stage.output} is not enabled by its ties")
        low = pin.function({**stage.ties, stage.input: 0})
        high = pin.function({**stage.ties, stage.input: 1})
        if low == high:
            raise PathError(f"{chain.name} {stage.name}: {stage.output} does not follow {stage.input} under "
                            "its ties")
        stage.sense = "positive_unate" if high else "negative_unate"


def edges(chain, launch):
    """The output edge of every stage for one launch edge."""
    result, edge = [], launch
    for stage in chain.stages:
        if stage.sense == "negative_unate":
            edge = "fall" if edge == "rise" else "rise"
        result.append(edge)
    return result


def nets(chain, library, kit):
    """The wire of every stage output, sized by the chain and the written library."""
    def input_capacitance(cell, pin):
        value = library.capacitance.get((kit.full_name(cell), pin))
        if value is None:
            raise PathError(f"{library.path}: {cell} {pin} has no capacitance")
        return value

    result = []
    for position, stage in enumerate(chain.stages):
        full = kit.full_name(stage.cell)
        if position + 1 < len(chain.stages):
            following = chain.stages[position + 1]
            name, receiver = f"n{position + 1}", f"{following.name}:{following.input}"
            pin_load = input_capacitance(following.cell, following.input)
        else:
            name, receiver, pin_load = "out", "out", chain.output_load
        pin_load += sum(input_capacitance(load.cell, load.input) for load in stage.loads)
        own = library.capacitance.get((full, stage.output), 0.0)
        pi_wire = None
        if chain.pi_wire is not None:
            pi_wire = (chain.pi_wire["near"], chain.pi_wire["far"])
            capacitance, resistance = sum(pi_wire), chain.pi_wire["resistance"]
        elif chain.net_fraction is not None:
            limit = library.max_capacitance.get((full, stage.output))
            if limit is None:
                raise PathError(f"{library.path}: {stage.cell} {stage.output} has no max_capacitance")
            capacitance = chain.net_fraction * limit - own - pin_load
            if capacitance <= 0:
                raise PathError(f"{chain.name} {stage.name}: the pin loads alone pass {chain.net_fraction} of "
                                f"max_capacitance {limit} pF")
            resistance = chain.ohm_per_pf * capacitance
        else:
            capacitance = float(chain.wire_capacitance)
            resistance = chain.ohm_per_pf * capacitance
        result.append(Net(name, f"{stage.name}:{stage.output}", receiver, resistance, capacitance,
                          capacitance + own + pin_load, [load.pin for load in stage.loads], pi_wire))
    return result


def ladder(net, segments):
    """Resistors and capacitors of one net, with node names as in the SPEF. A pi wire takes no segments."""
    if net.pi_wire is not None:
        near, far = net.pi_wire
        resistors = [(net.driver, net.receiver, net.resistance)]
        capacitors = [(net.driver, near), (net.receiver, far)]
    else:
        nodes = [net.driver] + [f"{net.name}:{index}" for index in range(1, segments)] + [net.receiver]
        resistors = [(nodes[index], nodes[index + 1], net.resistance / segments) for index in range(segments)]
        share = net.capacitance / segments
        capacitors = [(node, share / 2 if index in (0, segments) else share) for index, node in enumerate(nodes)]

    # branch to each added load
    resistors += [(net.receiver, pin, BRANCH_OHM) for pin in net.loads]
    return resistors, capacitors


def verilog_text(chain, kit, cells):
    lines = [f"// Timed path {chain.name}, written by EMRIX", f"module {chain.name} (in, out);",
             "  input in;", "  output out;"]
    if len(chain.stages) > 1:
        lines.append("  wire " + ", ".join(f"n{index}" for index in range(1, len(chain.stages))) + ";")
    signal = "in"
    for position, stage in enumerate(chain.stages):
        output = "out" if position + 1 == len(chain.stages) else f"n{position + 1}"
        pins = [f".{stage.input}({signal})", f".{stage.output}({output})"]
        pins += [f".{pin}(1'b{level})" for pin, level in sorted(stage.ties.items())]
        lines.append(f"  {kit.full_name(stage.cell)} {stage.name} ({', '.join(pins)});")

        # added loads with open outputs
        for load in stage.loads:
            pins = [f".{load.input}({output})"] + [f".{pin}()" for pin in sorted(cells[load.cell].outputs)]
            pins += [f".{pin}(1'b{level})" for pin, level in sorted(load.ties.items())]
            lines.append(f"  {kit.full_name(load.cell)} {load.name} ({', '.join(pins)});")
        signal = output
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef_text(chain, wires):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{chain.name}"', '*DATE "none"', '*VENDOR "EMRIX"',
             '*PROGRAM "emrix paths"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS", "in I", "out O", ""]
    for net in wires:
        resistors, capacitors = ladder(net, chain.segments)
        receiver = "*P out O" if net.receiver == "out" else f"*I {net.receiver} I"
        lines += [f"*D_NET {net.name} {net.capacitance:.6g}", "*CONN", f"*I {net.driver} O", receiver]
        lines += [f"*I {pin} I" for pin in net.loads]
        lines.append("*CAP")
        lines += [f"{index} {node} {value:.6g}" for index, (node, value) in enumerate(capacitors, start=1)]
        lines.append("*RES")
        lines += [f"{index} {first} {second} {value:.6g}"
                  for index, (first, second, value) in enumerate(resistors, start=1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def spice_node(node):
    return node.replace(":", "_")


def measures(chain, library, launch):
    """Arrival and slew of every stage output for one launch edge, as .measure lines and echo fields."""
    names = [f"{kind}_{stage.name}" for kind in ("arrival", "slew") for stage in chain.stages]
    lines = ["unlet " + " ".join(names)]
    values = []
    start = decks.number(library.level("input_threshold_pct", launch))
    for stage, edge in zip(chain.stages, edges(chain, launch)):
        node = spice_node(f"{stage.name}:{stage.output}")
        first, second = ("lower", "upper") if edge == "rise" else ("upper", "lower")
        level = decks.number(library.level("output_threshold_pct", edge))
        first = decks.number(library.level(f"slew_{first}_threshold_pct", edge))
        second = decks.number(library.level(f"slew_{second}_threshold_pct", edge))
        lines.append(f"meas tran arrival_{stage.name} trig v(in) val={start} {launch}=1 "
                     f"targ v({node}) val={level} {edge}=1")
        lines.append(f"meas tran slew_{stage.name} trig v({node}) val={first} {edge}=1 "
                     f"targ v({node}) val={second} {edge}=1")
        values += [f"{stage.name}=$&arrival_{stage.name}", f"slew_{stage.name}=$&slew_{stage.name}"]
    return "\n".join(lines), " ".join(values)


def deck_text(chain, wires, library, kit, cells, options=""):
    """The chain at transistor level: kit netlist, the SPEF's ladders, the same ramp and ties."""
    instances = []
    signal = "in"
    for stage, net in zip(chain.stages, wires):
        cell = cells[stage.cell]
        nodes = {stage.input: signal, stage.output: spice_node(net.driver)}
        nodes |= {pin: f"tie{level}" for pin, level in stage.ties.items()}
        ports = [nodes.get(port, port if port in ("VGND", "VNB", "VPB", "VPWR") else f"{stage.name}_{port}")
                 for port in cell.ports]
        instances.append(f"x{stage.name} {' '.join(ports)} {kit.full_name(stage.cell)}")

        # added loads, every output on a node of its own
        for load, pin in zip(stage.loads, net.loads):
            nodes = {load.input: spice_node(pin)} | {name: f"tie{level}" for name, level in load.ties.items()}
            ports = [nodes.get(port, port if port in ("VGND", "VNB", "VPB", "VPWR") else f"{load.name}_{port}")
                     for port in cells[load.cell].ports]
            instances.append(f"x{load.name} {' '.join(ports)} {kit.full_name(load.cell)}")
        signal = spice_node(net.receiver)

    wires_text = []
    for net in wires:
        resistors, capacitors = ladder(net, chain.segments)
        if net.pi_wire is not None:
            near, far = net.pi_wire
            wires_text.append(f"* {net.name}: pi wire of {near * 1e3:.6g} fF, {net.resistance:.6g} ohm and "
                              f"{far * 1e3:.6g} fF")
        else:
            wires_text.append(f"* {net.name}: {net.resistance:.6g} ohm, {net.capacitance * 1e3:.6g} fF of wire")
        if net.loads:
            wires_text.append(f"* {net.name}: branches of {BRANCH_OHM:g} ohm to "
                              f"{', '.join(spice_node(pin) for pin in net.loads)}")
        wires_text += [f"r_{spice_node(first)}_{index} {spice_node(first)} {spice_node(second)} {value:.6g}"
                       for index, (first, second, value) in enumerate(resistors)]
        wires_text += [f"c_{spice_node(node)} {spice_node(node)} 0 {value * 1e-12:.6g}" for node, value in capacitors]

    # ramp from 0 to 100% over the slew scaled as the library measures it
    slew = chain.input_transition * 1e-9
    lower = library.thresholds["slew_lower_threshold_pct_rise"]
    upper = library.thresholds["slew_upper_threshold_pct_rise"]
    ramp = slew * library.slew_derate / (upper - lower)
    step = min(max(slew / decks.STEPS_PER_SLEW, decks.MIN_STEP), decks.MAX_STEP)
    last = spice_node(wires[-1].driver)
    fields = {
        "chain": chain.name,
        "models": kit.model_lines(),
        "netlist": kit.netlist,
        "temperature": decks.number(library.temperature),
        "seed": decks.SEED,
        "truncation": decks.truncation(options),
        "options": options,
        "vdd": decks.number(library.vdd),
        "input": "in",
        "start": decks.number(decks.START),
        "ramp": decks.number(ramp),
        "slew": decks.number(slew),
        "instances": "\n".join(instances),
        "wires": "\n".join(wires_text),
        "port": "out",
        "output_load": decks.number(chain.output_load * 1e-12),
        "settle": decks.number(SETTLE_PER_STAGE * len(chain.stages)),
        "step": decks.number(step),
        "last": last,
        "max_tries": decks.MAX_TRIES,
    }
    for launch in LAUNCHES:
        final = edges(chain, launch)[-1]
        settle_level = (1 - decks.SETTLED_FRACTION) * library.vdd if final == "rise" else \
            decks.SETTLED_FRACTION * library.vdd
        fields[f"{launch}_settled"] = ("> " if final == "rise" else "< ") + decks.number(settle_level)
        fields[f"{launch}_measures"], fields[f"{launch}_values"] = measures(chain, library, launch)
    return decks.template("chain.sp").substitute(fields)


def spice_arrivals(chain, result, derate):
    """Arrival and slew of each stage output in ns for each launch from a chain deck's result."""
    found = {}
    for point in result["points"]:
        values = point["values"]
        missing = [stage.name for stage in chain.stages
                   if stage.name not in values or f"slew_{stage.name}" not in values]
        if missing:
            raise PathError(f"{chain.name}: the ngspice run gave no arrival for {', '.join(missing)} "
                            f"on the {point['edge']} launch")
        found[point["edge"]] = {stage.name: (values[stage.name] * 1e9, values[f"slew_{stage.name}"] * 1e9 / derate)
                                for stage in chain.stages}
    if set(found) != set(LAUNCHES):
        raise PathError(f"{chain.name}: the ngspice run timed the launches {sorted(found)}")
    return found


# STA report parsing
NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
BLOCK = re.compile(r"^emrix (path|dcalc|limits) (.*?)\n(.*?)^emrix end$", re.MULTILINE | re.DOTALL)
POINT = re.compile(r"^((?:\s+" + NUMBER + r")+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$", re.MULTILINE)
TROUBLE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def run_sta(chain, folder, library_path, check_arc):
    """Run sta/path.tcl on the chain's files; any warning, error or missing end fails."""
    sta = shutil.which("sta")
    if not sta:
        raise PathError("OpenSTA (sta) is not on the PATH")
    folder = Path(folder).resolve()
    environment = os.environ | {
        "EMRIX_LIBERTY": str(Path(library_path).resolve()),
        "EMRIX_NETLIST": str(folder / f"{chain.name}.v"),
        "EMRIX_TOP": chain.name,
        "EMRIX_SPEF": str(folder / f"{chain.name}.spef"),
        "EMRIX_INPUT_TRANSITION": f"{chain.input_transition:.9g}",
        "EMRIX_OUTPUT_LOAD": f"{chain.output_load:.9g}",
        "EMRIX_SDF_FOLDER": str(folder),
        "EMRIX_DCALC_FROM": check_arc[0],
        "EMRIX_DCALC_TO": check_arc[1],
    }
    try:
        result = subprocess.run([sta, "-no_splash", "-exit", str(SCRIPT)], env=environment, capture_output=True,
                                text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise PathError(f"{chain.name}: OpenSTA did not end within {STA_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    log = folder / "sta.log"
    log.write_text(output)
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        tail = trouble or output.strip().splitlines()[-3:]
        raise PathError(f"{chain.name}: OpenSTA exited with {result.returncode}: {' | '.join(tail[:5])} (log in {log})")
    if not output.rstrip().endswith("emrix done"):
        raise PathError(f"{chain.name}: the OpenSTA report ends early (log in {log})")
    return output


def sta_paths(chain, output):
    """Edge, arrival and slew at each stage output, by calculator and launch, from a report's path blocks."""
    paths = {}
    for kind, label, text in BLOCK.findall(output):
        if kind != "path":
            continue
        calculator, launch = label.split()
        points = {}
        for numbers, edge, pin, _ in POINT.findall(text):
            values = [float(value) for value in numbers.split()]
            points[pin] = ("rise" if edge == "^" else "fall", values[-1], values[-3] if len(values) >= 3 else None)
        stages = {}
        for stage in chain.stages:
            pin = f"{stage.name}/{stage.output}"
            if pin not in points:
                raise PathError(f"{chain.name}: the {calculator} report of the {launch} launch lacks {pin}")
            stages[stage.name] = points[pin]
        paths[(calculator, launch)] = stages
    return paths


def compare(chain, spice, paths):
    """One row per launch and stage: ngspice against each calculator, errors in percent."""
    rows = []
    for launch in LAUNCHES:
        for stage, edge in zip(chain.stages, edges(chain, launch)):
            reference, reference_slew = spice[launch][stage.name]
            row = {"launch": launch, "stage": stage.name, "cell": stage.cell,
                   "arc": f"{stage.input} -> {stage.output}", "edge": edge,
                   "ngspice_ns": reference, "ngspice_slew_ns": reference_slew}
            for calculator in CALCULATORS:
                key = (calculator, launch)
                if key not in paths:
                    raise PathError(f"{chain.name}: no {calculator} report of the {launch} launch")
                sta_edge, arrival, slew = paths[key][stage.name]
                if sta_edge != edge:
                    raise PathError(f"{chain.name}: {calculator} times {stage.name} {stage.output} {sta_edge} "
                                    f"where ngspice sees it {edge}")
                row[f"{calculator}_ns"] = arrival
                row[f"{calculator}_slew_ns"] = slew
                row[f"{calculator}_error_pct"] = (arrival - reference) / reference * 100
            rows.append(row)
    return rows


def worst(rows, calculator):
    """The row whose arrival lies furthest from ngspice, early or late."""
    if not rows:
        raise PathError("no stage to compare")
    return max(rows, key=lambda row: abs(row[f"{calculator}_error_pct"]))


def within_bound(rows, calculator="ccs_ceff"):
    """The gate: every stage within BOUND_PCT of ngspice."""
    return abs(worst(rows, calculator)[f"{calculator}_error_pct"]) <= BOUND_PCT


def check_sdf_paths(chain, paths):
    """Arrivals with a written SDF read back must equal those its calculator gave."""
    for calculator in CALCULATORS:
        for launch in LAUNCHES:
            key = (f"sdf_{calculator}", launch)
            if key not in paths or (calculator, launch) not in paths:
                raise PathError(f"{chain.name}: no {calculator} report of the {launch} launch, calculated and "
                                "from SDF")
            for stage in chain.stages:
                computed = paths[(calculator, launch)][stage.name][1]
                annotated = paths[key][stage.name][1]
                if abs(annotated - computed) > SDF_TOLERANCE:
                    raise PathError(f"{chain.name}: {stage.name} arrives at {annotated} ns with the {calculator} "
                                    f"SDF read back and at {computed} ns as calculated")


# report_dcalc prints each table lookup this way
LOOKUP = re.compile(r"------- input_net_transition = (" + NUMBER + r")\s*\n"
                    r"\|\s+total_output_net_capacitance = (" + NUMBER + r")\s*\n"
                    r"\|\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s*\n"
                    r"v\s+-+\s*\n"
                    r"(" + NUMBER + r")\s+\|\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s*\n"
                    r"(" + NUMBER + r")\s+\|\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s*\n"
                    r"Table value = (" + NUMBER + r")\s*\n"
                    r"PVT scale factor = (" + NUMBER + r")\s*\n"
                    r"(Delay|Slew) = (" + NUMBER + r")")
DCALC_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$", re.MULTILINE)
SDF_CELL = re.compile(r"\(CELL\s*\(CELLTYPE \"[^\"]*\"\)\s*\(INSTANCE ([^)]*)\)(.*?)\n \)", re.DOTALL)
SDF_IOPATH = re.compile(r"(?:\(COND ([^(]*?)\s*)?\(IOPATH (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)")


def bilinear(slew, load, slews, loads, values):
    """Look up a 2 by 2 excerpt of a table; a point outside it raises reader.OutsideTable."""
    table = reader.Table("report_dcalc excerpt", ("input_net_transition", "total_output_net_capacitance"),
                         (np.array(slews, dtype=float), np.array(loads, dtype=float)), np.array(values, dtype=float))
    return table.at(slew=slew, load=load)


def dcalc_delays(text):
    """Delay of each output edge in a report_dcalc block, with the bilinear lookup of its printed table.

    OpenSTA prints the interval it reads; where the point lies outside it, OpenSTA
    has read past the table's end. Such an edge gets no lookup and names the point
    under outside, a finding of the timed-path check.
    """
    delays = {}
    for section in re.split(r"^\.{10,}$", text, flags=re.MULTILINE):
        edge = DCALC_EDGE.search(section)
        if not edge:
            continue
        output_edge = "rise" if edge.group(4) == "^" else "fall"
        lookups = [match for match in LOOKUP.finditer(section) if match.group(13) == "Delay"]
        if len(lookups) != 1:
            raise PathError(f"report_dcalc of {edge.group(0)}: expected one delay lookup, found {len(lookups)}")
        numbers = [float(value) for value in lookups[0].groups()[:12]] + [float(lookups[0].group(14))]
        slew, load, load_1, load_2, slew_1, v11, v12, slew_2, v21, v22, table, scale, delay = numbers
        try:
            hand = bilinear(slew, load, (slew_1, slew_2), (load_1, load_2), ((v11, v12), (v21, v22))) * scale
            outside = None
        except reader.OutsideTable:
            hand = None
            outside = (f"slew {slew:g} ns and Ceff {load:g} pF lie outside the printed excerpt, slews {slew_1:g} to "
                       f"{slew_2:g} ns and loads {load_1:g} to {load_2:g} pF, so OpenSTA read past the table")
        delays[output_edge] = {"slew_ns": slew, "ceff_pf": load, "lookup_ns": hand, "delay_ns": delay,
                               "outside": outside}
    if set(delays) != {"rise", "fall"}:
        raise PathError(f"report_dcalc gave the output edges {sorted(delays)}, expected rise and fall")
    return delays


def sdf_iopath(text, instance, input_pin, output_pin, ties):
    """Rise and fall delays, the largest of each triple, of one IOPATH under the chain's ties."""
    found = []
    for name, body in SDF_CELL.findall(text):
        if name.strip() != instance:
            continue
        for condition, source, target, rise, fall in SDF_IOPATH.findall(body):
            state = {pin: int(level) for pin, level in re.findall(r"(\w+) == 1'b([01])", condition or "")}
            if (source, target) == (input_pin, output_pin) and state == ties:
                found.append({"rise": float(rise.split(":")[-1]), "fall": float(fall.split(":")[-1])})
    if len(found) != 1:
        raise PathError(f"SDF: expected one IOPATH {input_pin} {output_pin} of {instance} under its ties, "
                        f"found {len(found)}")
    return found[0]


def checked_stage(chain):
    """The stage whose arc report_dcalc prints: the second, or the only one."""
    return chain.stages[1] if len(chain.stages) > 1 else chain.stages[0]


def check_sdf_arc(chain, output, sdf_path):
    """The checked stage's arc in the dmp_ceff_elmore SDF against report_dcalc and a bilinear lookup."""
    blocks = [text for kind, _, text in BLOCK.findall(output) if kind == "dcalc"]
    if len(blocks) != 1:
        raise PathError(f"{chain.name}: expected one report_dcalc block, found {len(blocks)}")
    stage = checked_stage(chain)
    delays = dcalc_delays(blocks[0])
    if not Path(sdf_path).is_file():
        raise PathError(f"{chain.name}: {sdf_path} was not written")
    written = sdf_iopath(Path(sdf_path).read_text(), stage.name, stage.input, stage.output, stage.ties)
    findings = []
    for edge, delay in delays.items():
        delay["sdf_ns"] = written[edge]
        where = f"{chain.name}: {stage.name} {stage.input} -> {stage.output} output {edge}"
        if delay["outside"]:
            findings.append(f"{where}: {delay['outside']}")
        lookup = f"{delay['lookup_ns']:.6f} ns" if delay["lookup_ns"] is not None else "none"
        if (delay["lookup_ns"] is not None and abs(delay["lookup_ns"] - delay["delay_ns"]) > LOOKUP_TOLERANCE) or \
                abs(delay["sdf_ns"] - delay["delay_ns"]) > DCALC_TOLERANCE:
            raise PathError(f"{where}: SDF {delay['sdf_ns']} ns, report_dcalc {delay['delay_ns']} ns, bilinear "
                            f"lookup {lookup}")
    return {"instance": stage.name, "cell": stage.cell, "arc": f"{stage.input} -> {stage.output}", "edges": delays,
            "findings": findings}


def limit_violations(output):
    """Pins that report_check_types -violators lists."""
    blocks = [text for kind, _, text in BLOCK.findall(output) if kind == "limits"]
    if len(blocks) != 1:
        raise PathError(f"expected one limits block in the OpenSTA report, found {len(blocks)}")
    return [line.strip() for line in blocks[0].splitlines() if "VIOLATED" in line]


def pending_keys(path=None):
    """Keys of the rows of the list of open items."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise PathError(f"{path} not found")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def judge_limits(chain, violations, keys):
    """The limit violations that a chain's row of open items lists; any other violation fails.

    A chain that names a row must still show the violations, so that a row under which
    nothing fails does not stay.
    """
    if chain.listed_limits is None:
        if violations:
            raise PathError(f"{chain.name}: OpenSTA reports limit violations: {' | '.join(violations)}")
        return []
    if chain.listed_limits not in keys:
        raise PathError(f"{chain.name}: listed_limits names {chain.listed_limits}, which {PENDING} lacks")
    if not violations:
        raise PathError(f"{chain.name}: OpenSTA reports no limit violation, so remove the row "
                        f"{chain.listed_limits} and the chain's listed_limits")
    return violations


def write_files(chain, library, kit, cells, folder, options=""):
    """Verilog, SPEF and ngspice deck of a chain; returns the nets and the deck text."""
    folder.mkdir(parents=True, exist_ok=True)
    stage_senses(chain, cells)
    wires = nets(chain, library, kit)
    (folder / f"{chain.name}.v").write_text(verilog_text(chain, kit, cells))
    (folder / f"{chain.name}.spef").write_text(spef_text(chain, wires))
    deck = deck_text(chain, wires, library, kit, cells, options)
    (folder / "deck.sp").write_text(deck)
    return wires, deck


def time_chain(chain, library, kit, cells, runner, folder, options=""):
    """Simulate a chain, time it in OpenSTA and compare stage by stage."""
    wires, deck = write_files(chain, library, kit, cells, folder, options)

    # ngspice
    label = f"path_{chain.name}"
    spice = spice_arrivals(chain, runner.run([(label, deck)], options)[label], library.slew_derate)

    # OpenSTA
    checked = checked_stage(chain)
    output = run_sta(chain, folder, library.path,
                     (f"{checked.name}/{checked.input}", f"{checked.name}/{checked.output}"))
    paths = sta_paths(chain, output)
    check_sdf_paths(chain, paths)
    listed = judge_limits(chain, limit_violations(output), pending_keys() if chain.listed_limits else set())
    sdf = check_sdf_arc(chain, output, folder / "dmp_ceff_elmore.sdf")

    rows = compare(chain, spice, paths)
    return {
        "chain": chain.name,
        "description": chain.description,
        "input_transition_ns": chain.input_transition,
        "output_load_pf": chain.output_load,
        "segments": chain.segments,
        "pi_wire": chain.pi_wire,
        "nets": [{"net": net.name, "driver": net.driver, "receiver": net.receiver, "loads": net.loads,
                  "resistance_ohm": net.resistance, "wire_pf": net.capacitance, "total_pf": net.total}
                 for net in wires],
        "rows": rows,
        "worst": {calculator: worst(rows, calculator) for calculator in CALCULATORS},
        "passed": within_bound(rows) and not sdf["findings"],
        "findings": sdf["findings"],
        "listed_limits": {"row": chain.listed_limits, "violations": listed} if listed else None,
        "sdf_check": sdf,
        "files": [str(folder / name) for name in (f"{chain.name}.v", f"{chain.name}.spef", "deck.sp",
                                                   "ccs_ceff.sdf", "dmp_ceff_elmore.sdf", "sta.log")],
    }


def written_library(build, corner, library=DEFAULT_KIT):
    written = sorted(Path(build, "lib", library, corner).glob("*.lib"))
    if not written:
        raise PathError(f"no written library in {build}/lib/{library}/{corner}")
    return written[0]


def print_chain(data, path):
    for row in data["rows"]:
        print(f"  {row['launch']} launch {row['stage']} {row['cell']} {row['arc']} {row['edge']}: ngspice "
              f"{row['ngspice_ns']:.4f} ns, ccs_ceff {row['ccs_ceff_ns']:.4f} ns "
              f"({row['ccs_ceff_error_pct']:+.2f}%), dmp_ceff_elmore {row['dmp_ceff_elmore_ns']:.4f} ns "
              f"({row['dmp_ceff_elmore_error_pct']:+.2f}%)")
    check = data["sdf_check"]
    for edge, delay in check["edges"].items():
        lookup = f"{delay['lookup_ns']:.6f} ns" if delay["lookup_ns"] is not None else "outside the printed excerpt"
        print(f"  SDF {check['instance']} {check['arc']} output {edge}: {delay['sdf_ns']:.6f} ns, report_dcalc "
              f"{delay['delay_ns']:.6f} ns, bilinear lookup {lookup}")
    for finding in data["findings"]:
        print(f"  finding: {finding}")
    if data["listed_limits"]:
        print(f"  listed under {data['listed_limits']['row']}: OpenSTA reports limit violations: "
              f"{' | '.join(data['listed_limits']['violations'])}")
    ccs = data["worst"]["ccs_ceff"]
    verdict = "within" if within_bound(data["rows"]) else "MISSES"
    print(f"paths: {data['chain']}: worst ccs_ceff stage {ccs['stage']} ({ccs['launch']} launch) "
          f"{ccs['ccs_ceff_error_pct']:+.2f}%, {verdict} {BOUND_PCT:g}%; {data['core_seconds']} core-seconds; "
          f"wrote {path}", flush=True)


def command(arguments):
    """Time every chain against ngspice; non-zero when a stage misses the bound."""
    kit = Kit(arguments.corner)
    library_path = Path(arguments.lib) if arguments.lib else written_library(arguments.build, arguments.corner)
    names = arguments.chains or sorted(path.stem for path in CHAINS.glob("*.toml"))
    if not names:
        raise PathError(f"no chain in {CHAINS}")
    print(f"paths: reading {library_path}", flush=True)
    library = read_library(library_path)
    chains = [load_chain(CHAINS / f"{name}.toml") for name in names]
    cells = {}
    used = {stage.cell for chain in chains for stage in chain.stages}
    used |= {load.cell for chain in chains for stage in chain.stages for load in stage.loads}
    for name in sorted(used):
        cells[name] = load_cell(Path("cells") / f"{name}.toml")
        check_ports(cells[name], kit.subckt_ports(name))

    runner = Runner(build=arguments.build, jobs=arguments.jobs)
    ngspice, commit = tool_versions()
    out = Path(arguments.build) / "paths" / arguments.corner
    missed = []
    for chain in chains:
        print(f"paths: chain {chain.name}, {len(chain.stages)} stages", flush=True)
        before = child_seconds()
        data = time_chain(chain, library, kit, cells, runner, out / chain.name)
        data.update({"corner": arguments.corner, "library": str(library_path), "library_name": library.name,
                     "commit": commit, "ngspice": ngspice, "bound_pct": BOUND_PCT,
                     "core_seconds": round(child_seconds() - before, 1)})
        path = out / f"{chain.name}.json"
        path.write_text(json.dumps(data, indent=2) + "\n")
        print_chain(data, path)
        if not data["passed"]:
            missed.append(chain.name)
    names = f": {', '.join(missed)}" if missed else ""
    print(f"paths: {len(chains)} chains, {len(missed)} past {BOUND_PCT:g}% or read past a table{names}", flush=True)
    return 1 if missed else 0
