"""Design mapping onto a written library"""

import itertools
import json
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from emrix import reader
from emrix.cells import CellError, Function

SCRIPT = Path("synth/map.tcl")

# designs, the adder where ABC has gates and the driver bus elsewhere
ADDER = Path("synth/adder4.v")
DRIVER = Path("synth/driver4.v")

# exhaustive simulation stays below a million vectors
MOST_INPUT_BITS = 20

BENCH_LINE = re.compile(r"^bench: (\d+) vectors, (\d+) misses$", re.MULTILINE)
MAPPING_FILES = ("cells.genlib", "cells_map.v", "tied_map.v", "inverter_map.v")


class MappingError(Exception):
    pass


@dataclass
class LibraryCell:
    name: str
    area: float
    inputs: list
    functions: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    sequential: bool = False


def read_cells(path):
    """Cells of a Liberty file with their areas, input pins and output functions."""
    if not Path(path).is_file():
        raise MappingError(f"{path}: library not found")
    try:
        library = reader.read(path)
    except reader.LibertyError as error:
        raise MappingError(f"{error}") from error

    cells = {}
    for group in library.cells.values():
        if "area" not in group.attributes:
            raise MappingError(f"{path}: cell {group.name} has no area")
        try:
            area = reader.number(group.attributes["area"], f"{path}: cell {group.name} area")
        except reader.LibertyError as error:
            raise MappingError(str(error)) from error
        cell = LibraryCell(group.name, area, [], sequential=group.sequential)
        for pin in group.pins.values():
            try:
                if pin.direction == "input":
                    cell.inputs.append(pin.name)
                elif pin.direction == "output" and "function" in pin.attributes:
                    cell.functions[pin.name] = Function(pin.attributes["function"])
                    if "three_state" in pin.attributes:
                        cell.three_state[pin.name] = Function(pin.attributes["three_state"])
            except CellError as error:
                raise MappingError(f"{path}: cell {group.name} pin {pin.name}: {error}") from error
        cells[group.name] = cell
    if not cells:
        raise MappingError(f"{path}: holds no cell")
    return cells


# Truth tables and genlib text

def truth_table(function, inputs, tie=None):
    """Output bits over every input state, in counting order of the inputs.

    With tie, each pin of the function takes the level of the input it names.
    """
    tie = tie or {name: name for name in inputs}
    bits = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        bits.append(int(function({pin: state[source] for pin, source in tie.items()})))
    return tuple(bits)


def genlib_expression(node, names):
    """A function tree in genlib's operators, with each pin renamed by names."""
    kind = node[0]
    if kind == "pin":
        return names[node[1]]
    if kind == "const":
        return "CONST1" if node[1] else "CONST0"
    if kind == "not":
        return f"!{genlib_expression(node[1], names)}"
    left, right = genlib_expression(node[1], names), genlib_expression(node[2], names)
    if kind == "and":
        return f"({left}*{right})"
    if kind == "or":
        return f"({left}+{right})"
    return f"(({left}*!{right})+(!{left}*{right}))"


def simple_cells(cells):
    """Combinational cells with one output that drives at all times."""
    return [cell for cell in cells.values()
            if not cell.sequential and len(cell.functions) == 1 and not cell.three_state]


def abc_gates(cells):
    """Simple cells of two inputs or more, from which ABC can build logic."""
    return [cell for cell in simple_cells(cells) if len(cell.inputs) >= 2]


def inverter(cells):
    """The simple cell of least area whose output is the inverse of its one input, with that output."""
    found = [cell for cell in simple_cells(cells)
             if len(cell.inputs) == 1
             and literal(next(iter(cell.functions.values())), cell.inputs) == (cell.inputs[0], False)]
    chosen = least_area(found)
    return (chosen, next(iter(chosen.functions))) if chosen else None


def choose_design(cells):
    """The design a library can carry, its top module and the reason.

    A library with a gate of two inputs or more takes the adder. One whose
    combinational cells are inverters and three-state buffers alone takes the
    driver bus, whose logic is one inverter on each data bit and one on the enable.
    """
    if abc_gates(cells):
        return ADDER, "adder4", "the library has gates of two inputs for ABC"
    return DRIVER, "driver4", "the library has no gate of two inputs, so ABC cannot build the adder's logic"


def tied_variants(cell):
    """Two-input gates made of a cell whose pins are tied to two signals a and b.

    Each variant that depends on both signals is kept once for each truth table,
    counting a and b swapped as the same gate.
    """
    output, function = next(iter(cell.functions.items()))
    seen, variants = set(), []
    for sources in itertools.product("ab", repeat=len(cell.inputs)):
        if len(set(sources)) < 2:
            continue
        tie = dict(zip(cell.inputs, sources))
        table = truth_table(function, ["a", "b"], tie)
        swapped = truth_table(function, ["b", "a"], tie)

        # drop ties that leave one signal without effect
        depends_a = table[0:2] != table[2:4]
        depends_b = table[0::2] != table[1::2]
        if not (depends_a and depends_b) or min(table, swapped) in seen:
            continue
        seen.add(min(table, swapped))
        variants.append((f"{cell.name}__tied{len(variants) + 1}", output, tie))
    return variants


def least_area(candidates):
    """The cell of least area, the first name breaking a tie."""
    return min(candidates, key=lambda cell: (cell.area, cell.name), default=None)


def full_adder(cells):
    """The smallest cell with a majority and a three-input XOR output of the same three inputs."""
    ones = [sum(levels) for levels in itertools.product((0, 1), repeat=3)]
    found = []
    for cell in cells.values():
        if cell.sequential or cell.three_state or len(cell.inputs) != 3 or len(cell.functions) != 2:
            continue
        roles = {}
        for output, function in cell.functions.items():
            table = truth_table(function, cell.inputs)
            if table == tuple(int(count >= 2) for count in ones):
                roles["carry"] = output
            elif table == tuple(count % 2 for count in ones):
                roles["sum"] = output
        if len(roles) == 2:
            found.append((cell, roles))
    chosen = least_area([cell for cell, _ in found])
    return next(((cell, roles) for cell, roles in found if cell is chosen), None)


def literal(function, inputs):
    """The input and polarity of a function that is one input or its inverse, else None."""
    table = truth_table(function, inputs)
    for name in inputs:
        levels = [state[inputs.index(name)] for state in itertools.product((0, 1), repeat=len(inputs))]
        if table == tuple(levels):
            return name, True
        if table == tuple(1 - level for level in levels):
            return name, False
    return None


def three_state_buffer(cells):
    """The smallest two-input cell whose three-state output passes or inverts one input under the other."""
    found = []
    for cell in cells.values():
        if cell.sequential or len(cell.inputs) != 2 or len(cell.functions) != 1 or not cell.three_state:
            continue
        output, function = next(iter(cell.functions.items()))
        if output not in cell.three_state:
            continue
        data = literal(function, cell.inputs)
        disable = literal(cell.three_state[output], cell.inputs)
        if data and disable and data[0] != disable[0]:
            found.append((cell, output, data, disable))
    chosen = least_area([entry[0] for entry in found])
    return next((entry for entry in found if entry[0] is chosen), None)


def gate_library(cells):
    """The genlib text of the simple cells and their tied two-input variants, and the variants.

    Give it only a library with a gate of two inputs or more, since ABC stops on
    a gate library of inverters alone.
    """
    lines, variants = [], []
    for cell in simple_cells(cells):
        output, function = next(iter(cell.functions.items()))
        names = {name: name for name in cell.inputs}
        lines.append(f"GATE {cell.name} {cell.area:g} {output}={genlib_expression(function.tree, names)};")
        lines.append("PIN * UNKNOWN 1 999 1 0 1 0")
        for name, output, tie in tied_variants(cell):
            lines.append(f"GATE {name} {cell.area:g} {output}={genlib_expression(function.tree, tie)};")
            lines.append("PIN * UNKNOWN 1 999 1 0 1 0")
            variants.append((name, cell, output, tie))
    if not abc_gates(cells):
        raise MappingError("the library has no combinational gate of two inputs or more for ABC")
    return "\n".join(lines) + "\n", variants


def tied_map(variants):
    """Yosys techmap rules that turn each tied variant back into its cell."""
    text = ["// Tied two-input variants back to their cells"]
    for name, cell, output, tie in variants:
        pins = ", ".join(f".{pin}({source})" for pin, source in tie.items())
        text += [
            "",
            f'(* techmap_celltype = "{name}" *)',
            f"module map_{name} (a, b, {output});",
            "    input a, b;",
            f"    output {output};",
            f"    {cell.name} cell ({pins}, .{output}({output}));",
            "endmodule",
        ]
    return "\n".join(text) + "\n"


def inverter_map(cells):
    """Yosys techmap rules that put each inverter on the library's own, where ABC does not run."""
    text = ["// Inverters onto the library's inverter"]
    found = inverter(cells)
    if found:
        cell, output = found
        text += [
            "",
            '(* techmap_celltype = "$_NOT_" *)',
            "module map_inverter (A, Y);",
            "    input A;",
            "    output Y;",
            f"    {cell.name} cell (.{cell.inputs[0]}(A), .{output}(Y));",
            "endmodule",
        ]
    return "\n".join(text) + "\n", found


def cells_map(cells):
    """Yosys techmap rules for full adders and three-state buffers, where the library has them."""
    text = ["// Full adders and three-state buffers onto library cells"]
    adder = full_adder(cells)
    if adder:
        cell, roles = adder
        a, b, c = cell.inputs
        text += [
            "",
            '(* techmap_celltype = "$fa" *)',
            "module map_full_adder (A, B, C, X, Y);",
            "    parameter WIDTH = 1;",
            "    input [WIDTH-1:0] A, B, C;",
            "    output [WIDTH-1:0] X, Y;",
            "    genvar i;",
            "    generate",
            "        for (i = 0; i < WIDTH; i = i + 1) begin : slice",
            f"            {cell.name} cell (.{a}(A[i]), .{b}(B[i]), .{c}(C[i]), "
            f".{roles['carry']}(X[i]), .{roles['sum']}(Y[i]));",
            "        end",
            "    endgenerate",
            "endmodule",
        ]
    buffer = three_state_buffer(cells)
    if buffer:
        cell, output, (data, data_true), (disable, disable_true) = buffer

        # invert the data or the enable where the cell's own polarity differs
        text += [
            "",
            '(* techmap_celltype = "$_TBUF_" *)',
            "module map_three_state (A, E, Y);",
            "    input A, E;",
            "    output Y;",
            "    wire data, off;",
        ]
        text.append("    assign data = A;" if data_true else "    \\$_NOT_ data_inverter (.A(A), .Y(data));")
        text.append("    \\$_NOT_ enable_inverter (.A(E), .Y(off));" if disable_true
                    else "    assign off = E;")
        text += [f"    {cell.name} cell (.{data}(data), .{disable}(off), .{output}(Y));", "endmodule"]
    return "\n".join(text) + "\n", adder, buffer


# Tool runs

def run_tool(command, log, what):
    """Run a tool, keep its output in log, and fail on a missing tool or a non-zero exit."""
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise MappingError(f"{what} exited with {result.returncode}; see {log}\n{tail}")
    return result.stdout


def netlist_json(netlist, folder):
    """A Verilog netlist as Yosys's JSON, read without resolving its cells."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"{netlist}: netlist not found")
    output = Path(folder) / f"{netlist.stem}.json"
    run_tool(["yosys", "-q", "-p", f"read_verilog {netlist}; write_json {output}"],
             Path(folder) / f"{netlist.stem}_read.log", f"yosys reading {netlist}")
    return json.loads(output.read_text())


def check_cells(netlist, top, cells, folder):
    """Count the cells of the netlist's top module; fail on any that is not a library cell."""
    modules = netlist_json(netlist, folder)["modules"]
    if top not in modules:
        raise MappingError(f"{netlist}: no module {top}")
    counts = {}
    for instance in modules[top]["cells"].values():

        # read an escaped Verilog name as the name itself
        kind = instance["type"].removeprefix("\\")
        counts[kind] = counts.get(kind, 0) + 1
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        listed = ", ".join(f"{counts[kind]} {kind}" for kind in foreign)
        raise MappingError(f"{netlist}: cells left unmapped or not in the library: {listed}")
    if not counts:
        raise MappingError(f"{netlist}: {top} holds no cell")
    return dict(sorted(counts.items())), modules[top]["ports"]


def renamed_module(text, old, new, path):
    text, count = re.subn(rf"^(\s*module\s+\\?){re.escape(old)}(\s*[(#;])", rf"\g<1>{new}\g<2>", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise MappingError(f"{path}: module {old} found {count} times, expected once")
    return text


def bench_text(top, ports):
    """A bench that drives every input vector into both designs and compares every output bit."""
    inputs = [(name, len(port["bits"])) for name, port in ports.items() if port["direction"] == "input"]
    outputs = [(name, len(port["bits"])) for name, port in ports.items() if port["direction"] == "output"]
    others = [name for name, port in ports.items() if port["direction"] not in ("input", "output")]
    if others:
        raise MappingError(f"{top}: ports {', '.join(others)} are neither input nor output")
    if not outputs:
        raise MappingError(f"{top}: no output to compare")
    width = sum(bits for _, bits in inputs)
    if not 0 < width <= MOST_INPUT_BITS:
        raise MappingError(f"{top}: {width} input bits, where exhaustive simulation takes 1 to {MOST_INPUT_BITS}")

    # slice the vector register into the input ports
    slices, position = [], 0
    for name, bits in inputs:
        slices.append(f".{name}(vector[{position + bits - 1}:{position}])")
        position += bits
    gold = ", ".join(slices + [f".{name}(gold_{name})" for name, _ in outputs])
    gate = ", ".join(slices + [f".{name}(gate_{name})" for name, _ in outputs])
    wires = "\n".join(f"    wire [{bits - 1}:0] gold_{name}, gate_{name};" for name, bits in outputs)
    gold_all = "{" + ", ".join(f"gold_{name}" for name, _ in outputs) + "}"
    gate_all = "{" + ", ".join(f"gate_{name}" for name, _ in outputs) + "}"
    return f"""// Every input vector into the design and its mapped netlist
`timescale 1ns / 1ps
module bench;
    reg [{width - 1}:0] vector;
{wires}
    integer count, misses;

    gold_{top} gold ({gold});
    gate_{top} gate ({gate});

    initial begin
        misses = 0;
        for (count = 0; count < {2 ** width}; count = count + 1) begin
            vector = count;
            #1;
            if ({gold_all} !== {gate_all}) begin
                misses = misses + 1;
                if (misses <= 10)
                    $display("miss: inputs %b, design %b, netlist %b", vector, {gold_all}, {gate_all});
            end
        end
        $display("bench: %0d vectors, %0d misses", count, misses);
        $finish;
    end
endmodule
"""


def cell_models(library, folder):
    """Verilog models of the library's cells from their Liberty functions."""
    models = Path(folder) / "models.v"
    run_tool(["yosys", "-q", "-p", f"read_liberty {library}; write_verilog -noattr {models}"],
             Path(folder) / "models.log", f"yosys reading the functions of {library}")
    return models


def check_function(design, top, netlist, library, folder):
    """Simulate every input vector through the design and the netlist; return vectors and misses."""
    folder = Path(folder)
    for path in (design, netlist):
        if not Path(path).is_file():
            raise MappingError(f"{path} not found")
    ports = netlist_json(design, folder)["modules"]
    if top not in ports:
        raise MappingError(f"{design}: no module {top}")
    bench = folder / "bench.v"
    bench.write_text(bench_text(top, ports[top]["ports"]))
    gold = folder / "gold.v"
    gold.write_text(renamed_module(Path(design).read_text(), top, f"gold_{top}", design))
    gate = folder / "gate.v"
    gate.write_text(renamed_module(Path(netlist).read_text(), top, f"gate_{top}", netlist))
    models = cell_models(library, folder)

    program = folder / "bench.vvp"
    run_tool(["iverilog", "-g2005", "-o", str(program), str(bench), str(gold), str(gate), str(models)],
             folder / "iverilog.log", "iverilog")
    output = run_tool(["vvp", "-n", str(program)], folder / "vvp.log", "vvp")
    match = BENCH_LINE.search(output)
    if not match:
        raise MappingError(f"the bench printed no summary line; see {folder / 'vvp.log'}")
    vectors, misses = int(match.group(1)), int(match.group(2))
    width = sum(len(port["bits"]) for port in ports[top]["ports"].values() if port["direction"] == "input")
    if vectors != 2 ** width:
        raise MappingError(f"the bench ran {vectors} vectors, expected {2 ** width}")
    shown = [line for line in output.splitlines() if line.startswith("miss:")]
    return vectors, misses, shown


def check_netlist(library, design, top, netlist, folder, cells=None):
    """Fail unless the netlist holds library cells alone and matches the design on every input vector."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells or read_cells(library)
    counts, _ = check_cells(netlist, top, cells, folder)
    print(f"map: {netlist}: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()), flush=True)
    vectors, misses, shown = check_function(design, top, netlist, library, folder)
    for line in shown:
        print(f"  {line}", flush=True)
    print(f"map: {vectors} input vectors, {misses} misses", flush=True)
    if misses:
        raise MappingError(f"{netlist} differs from {design} in {misses} of {vectors} input vectors")
    return counts, vectors


def map_library(library, build="build", design=None, top=None, script=SCRIPT):
    """Map a design onto one library, check its cells and its function, and write map.json.

    Without a design, take the one the library can carry. Without a top, take the
    design's file name.
    """
    library = Path(library)
    started = time.monotonic()
    cells = read_cells(library)
    if design is None:
        design, top, reason = choose_design(cells)
    else:
        reason = "as given"
    design = Path(design)
    top = top or design.stem
    folder = Path(build) / "map" / library.stem
    folder.mkdir(parents=True, exist_ok=True)
    for name in MAPPING_FILES + (f"{top}_mapped.v", "map.json"):
        (folder / name).unlink(missing_ok=True)
    print(f"map: {library}: design {top} from {design}, {reason}", flush=True)

    # gate library and techmap rules from the cells' functions
    rules, adder, buffer = cells_map(cells)
    (folder / "cells_map.v").write_text(rules)
    if abc_gates(cells):
        genlib, variants = gate_library(cells)
        (folder / "cells.genlib").write_text(genlib)
        (folder / "tied_map.v").write_text(tied_map(variants))
        gates = f"{len(simple_cells(cells))} cells and {len(variants)} tied variants for ABC"
    else:

        # leave cells.genlib out, which tells map.tcl to skip ABC
        inverters, found = inverter_map(cells)
        (folder / "inverter_map.v").write_text(inverters)
        gates = f"no gate for ABC, inverter {found[0].name if found else 'none'}"
    print(f"map: {library}: {gates}, full adder {adder[0].name if adder else 'none'}, "
          f"three-state buffer {buffer[0].name if buffer else 'none'}", flush=True)

    netlist = folder / f"{top}_mapped.v"
    if not Path(script).is_file():
        raise MappingError(f"{script} not found")
    run_tool(["yosys", "-c", str(script), "--", str(library), str(folder), str(design), top, str(netlist)],
             folder / "yosys.log", "yosys mapping")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no {netlist}; see {folder / 'yosys.log'}")

    counts, vectors = check_netlist(library, design, top, netlist, folder, cells)
    summary = {
        "library": str(library), "design": str(design), "top": top, "choice": reason, "netlist": str(netlist),
        "cells": counts, "area": round(sum(cells[kind].area * count for kind, count in counts.items()), 4),
        "vectors": vectors, "misses": 0, "seconds": round(time.monotonic() - started, 1),
    }
    (folder / "map.json").write_text(json.dumps(summary, indent=2) + "\n")
    return summary


def command(arguments):
    """Map the design each library can carry onto it; non-zero when any mapping or check fails."""
    failed = 0
    for library in arguments.libraries:
        try:
            summary = map_library(library, build=arguments.build)
        except MappingError as error:
            print(f"emrix map: error: {error}", file=sys.stderr, flush=True)
            failed += 1
            continue
        written = Path(arguments.build) / "map" / Path(library).stem / "map.json"
        print(f"map: {library}: {summary['top']} passed, {sum(summary['cells'].values())} cells, "
              f"area {summary['area']} um2, {summary['seconds']} s; wrote {written}", flush=True)
    return 1 if failed else 0
