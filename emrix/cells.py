"""Cell descriptions and arc derivation"""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"name", "ports", "pins", "description"}
PIN_KEYS = {"direction", "function", "three_state"}


class CellError(Exception):
    pass


class Function:
    """A Liberty Boolean function, parsed once and evaluated on pin states."""

    TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'()&|^*+]))")

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.inputs = sorted(self._names(self.tree))

    def _tokenise(self, text):
        tokens, position = [], 0
        text = text.strip()
        while position < len(text):
            match = self.TOKEN.match(text, position)
            if not match or match.end() == position:
                raise CellError(f"function {text!r}: cannot read at {text[position:]!r}")
            position = match.end()
            kind = match.lastgroup
            tokens.append((kind, match.group(kind)))
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    # or: xor ( (| or +) xor )*
    def _or(self):
        node = self._xor()
        while self._peek()[1] in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek()[1] == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    # and: explicit & or *, or two factors side by side
    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if value in ("&", "*"):
                self._take()
                node = ("and", node, self._unary())
            elif kind in ("name", "const") or value in ("!", "("):
                node = ("and", node, self._unary())
            else:
                return node

    def _unary(self):
        kind, value = self._peek()
        if value == "!":
            self._take()
            return self._postfix(("not", self._unary()))
        return self._postfix(self._atom())

    def _postfix(self, node):
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value == "1")
        if value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise CellError(f"function {self.text!r}: missing )")
            return node
        raise CellError(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, state):
        return self._evaluate(self.tree, state)

    def _evaluate(self, node, state):
        kind = node[0]
        if kind == "pin":
            return bool(state[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self._evaluate(node[1], state)
        left, right = self._evaluate(node[1], state), self._evaluate(node[2], state)
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right


def when(state):
    """Liberty when of a state of pins: each pin, inverted where it is low, joined by &."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


@dataclass
class Pin:
    name: str
    direction: str
    function: Function = None
    three_state: Function = None


@dataclass
class Arc:
    """One timing group: an input switching under one side state.

    A three-state group is measured on one input edge only, and its output
    moves between the driven level and high impedance.
    """

    cell: str
    related_pin: str
    output: str
    side: dict
    sense: str
    timing_type: str = "combinational"
    edges: tuple = ("rise", "fall")
    level: int = None

    @property
    def when(self):
        return when(self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{int(level)}" for name, level in self.side.items())

    @property
    def label(self):
        side = "".join(f"_{name}{int(level)}" for name, level in self.side.items())
        kind = {"combinational": ""}.get(self.timing_type, "_" + self.timing_type.removeprefix("three_state_"))
        return f"{self.cell}__{self.related_pin}_{self.output}{kind}{side}"

    def output_edge(self, input_edge):
        """Liberty edge of the output tables that an input edge fills."""
        if input_edge not in self.edges:
            raise CellError(f"{self.label}: no {input_edge} input edge")
        if self.timing_type == "three_state_enable":
            return "rise" if self.level else "fall"
        if self.timing_type == "three_state_disable":
            return "fall" if self.level else "rise"
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass
class Cell:
    name: str
    ports: list
    pins: dict = field(default_factory=dict)
    description: str = ""

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]

    def arcs(self):
        """Derive the combinational timing groups from the output functions.

        An input has an arc under every assignment of the other inputs for which the
        Boolean difference of the function with respect to that input is 1.
        """
        arcs = []
        for output in self.outputs:
            function = self.pins[output].function
            for related in self.inputs:
                others = [name for name in self.inputs if name != related]
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    three_state = self.pins[output].three_state
                    if three_state and (three_state({**side, related: 0}) or three_state({**side, related: 1})):
                        continue
                    low = function({**side, related: 0})
                    high = function({**side, related: 1})
                    if low == high:
                        continue
                    sense = "positive_unate" if high else "negative_unate"
                    arcs.append(Arc(self.name, related, output, side, sense))
        return arcs

    def three_state_arcs(self):
        """Enable and disable groups of each three-state output.

        An input of the three_state expression has a pair of groups under every
        assignment of the other inputs for which it alone switches the output
        between driven and high impedance. The enabling edge is the one that makes
        the expression false; the output then drives its function's level.
        """
        arcs = []
        for output in self.outputs:
            pin = self.pins[output]
            if not pin.three_state:
                continue
            for related in self.inputs:
                others = [name for name in self.inputs if name != related]
                for levels in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, levels))
                    off_low = pin.three_state({**side, related: 0})
                    off_high = pin.three_state({**side, related: 1})
                    if off_low == off_high:
                        continue
                    enable = "fall" if off_high else "rise"
                    disable = "rise" if enable == "fall" else "fall"
                    level = int(pin.function({**side, related: 0 if off_high else 1}))
                    arcs.append(Arc(self.name, related, output, side,
                                    "positive_unate" if enable == "rise" else "negative_unate",
                                    "three_state_enable", (enable,), level))
                    arcs.append(Arc(self.name, related, output, side,
                                    "positive_unate" if disable == "rise" else "negative_unate",
                                    "three_state_disable", (disable,), level))
        return arcs

    def driver_off_states(self):
        """Each three-state output with every input state that turns its driver off."""
        states = []
        for output in self.outputs:
            three_state = self.pins[output].three_state
            if not three_state:
                continue
            for levels in itertools.product((0, 1), repeat=len(self.inputs)):
                state = dict(zip(self.inputs, levels))
                if three_state(state):
                    states.append((output, state))
        return states

    def timing_arcs(self):
        return self.arcs() + self.three_state_arcs()

    def input_states(self):
        """Every assignment of the inputs, the first input the slowest to change."""
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def quiet_states(self, related):
        """Assignments of the other inputs under which no output moves when one input switches.

        An output stays still where it is off at both levels of the input, or
        driven at both with the same level.
        """
        others = [name for name in self.inputs if name != related]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = {**side, related: 0}, {**side, related: 1}
            still = True
            for output in self.outputs:
                pin = self.pins[output]
                off = [bool(pin.three_state and pin.three_state(state)) for state in (low, high)]
                if all(off):
                    continue
                if any(off) or pin.function(low) != pin.function(high):
                    still = False
            if still:
                states.append(side)
        return states


def load_cell(path, supplies=SUPPLY_PORTS):
    """Read cells/NAME.toml into a Cell; ports other than the kit's supply pins are its pins."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from error
    unknown = set(data) - CELL_KEYS
    if unknown:
        raise CellError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("name", "ports", "pins"):
        if key not in data:
            raise CellError(f"{path}: missing {key}")

    cell = Cell(name=data["name"], ports=list(data["ports"]), description=data.get("description", ""))
    for name, entry in data["pins"].items():
        unknown = set(entry) - PIN_KEYS
        if unknown:
            raise CellError(f"{path}: pin {name}: unknown keys {sorted(unknown)}")
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise CellError(f"{path}: pin {name}: direction must be input or output")
        pin = Pin(name, direction)
        if direction == "output":
            if "function" not in entry:
                raise CellError(f"{path}: output {name} has no function")
            pin.function = Function(entry["function"])
            if "three_state" in entry:
                pin.three_state = Function(entry["three_state"])
        cell.pins[name] = pin

    signals = [port for port in cell.ports if port not in supplies]
    if sorted(signals) != sorted(cell.pins):
        raise CellError(f"{path}: ports {signals} and pins {sorted(cell.pins)} differ")
    for output in cell.outputs:
        used = set(cell.pins[output].function.inputs)
        if cell.pins[output].three_state:
            used |= set(cell.pins[output].three_state.inputs)
        if not used <= set(cell.inputs):
            raise CellError(f"{path}: {output} reads pins that are no inputs: {sorted(used - set(cell.inputs))}")
    return cell


def check_ports(cell, subckt_ports):
    """Pins and their order must equal the kit netlist's .subckt line."""
    if list(cell.ports) != list(subckt_ports):
        raise CellError(f"{cell.name}: ports {cell.ports} differ from the netlist's {list(subckt_ports)}")
