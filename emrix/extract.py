"""Layout extraction in Magic"""

import hashlib
import os
import re
import shutil
import signal
import struct
import subprocess
import tempfile
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from joblib import Parallel, delayed

from emrix import cdl
from emrix.errors import KitError

SCRIPT = Path(__file__).parent / "extract" / "extract.tcl"
GDS_SCRIPT = Path(__file__).parent / "extract" / "read_gds.tcl"
MODES = {"c": "C only", "rc": "RC"}

# Seconds that one Magic run may take; a cell takes well under ten
MAGIC_SECONDS = 600

# Magic reports a failed command in its log and still exits 0
FAILURE = re.compile(r"\berror\b|cannot|can't|couldn't|not found|no such", re.IGNORECASE)
SOURCE = re.compile(r"^\s*source\s+(\S+)")
TECH_LOAD = re.compile(r"^\s*tech\s+load\s+(\S+)")
PDK_ROOT = re.compile(r"\$(?:\{PDK_ROOT\}|(?:::)?env\(PDK_ROOT\)|PDK_ROOT\b)")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}

# Device parameters: sizes, multipliers and the junction geometry of an extracted device
SIZES = ("w", "l")
MULTIPLIERS = ("m", "mult")
JUNCTION = ("ad", "as", "pd", "ps")

# Names that extresist gives the pieces of a net, such as Y.t14 and Y.n3
PIECE = re.compile(r"\.[nt]\d+$")

# GDS record types
HEADER, ENDLIB, BGNSTR, STRNAME, ENDSTR, SREF, AREF, SNAME = 0x00, 0x04, 0x05, 0x06, 0x07, 0x0A, 0x0B, 0x12

# What the cut of one cell keeps, written into the script as run and so into the key
CUT = "the library's records before its first structure, the cell's structure and ENDLIB, as the GDS holds them"

# Port names that a Tcl list carries as they stand
PORT_NAME = re.compile(r"^[A-Za-z0-9_.<>\[\]]+$")
MADE_PORT = re.compile(r"^Port (\S+) made from its label$", re.MULTILINE)
MADE_PORTS = "ports made from labels on no pin shape:"


class ExtractError(KitError):
    """A layout that cannot give a netlist, or a netlist that is not the kit's cell."""


@dataclass(eq=False)
class Device:
    """One MOS device line of a .subckt."""

    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    count: int

    def terminals(self, ports):
        """Gate, bulk and the drain and source in either order, each a port or an inner net.

        Inner nets stay unnamed, because a layout may label a net that the kit's
        netlist names by its position (nor4bb_4 calls a_27_297# k).
        """
        drain, gate, source, bulk = (net if net in ports else "inner" for net in map(net_name, self.nodes))
        return gate, bulk, tuple(sorted((drain, source)))

    def identity(self, ports):
        return (self.model, *self.terminals(ports), round_size(self.width), round_size(self.length))

    def size(self):
        return f"w={self.width:g} l={self.length:g}"

    def described(self):
        return f"{self.name} {self.model} {self.size()} on {' '.join(self.nodes)}"


@dataclass
class Subckt:
    """A parsed extracted .subckt: its ports, devices and the text of each line."""

    ports: list
    devices: list
    device_lines: list
    resistor_lines: list
    capacitor_lines: list


@dataclass
class Extraction:
    cell: str
    mode: str
    path: Path
    key: str
    devices: int
    resistors: int
    capacitors: int
    cached: bool
    seconds: float
    made_ports: list


def round_size(value):
    return float(f"{value:.6g}")


def net_name(node):
    """A node's net as the kit names it: without extresist's piece suffix or Magic's trailing #."""
    return PIECE.sub("", node).rstrip("#")


def number(text, what):
    """A SPICE number with an optional scale suffix; anything else is an error."""
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"{what}: {text!r} is not a number")
    value = float(match.group(1))
    return value * SCALES[match.group(2).lower()] if match.group(2) else value


@lru_cache(maxsize=1)
def magic_version():
    """Magic's version as `magic --version` prints it."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH; the extracted view needs Magic")
    result = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d+(\.\d+)?", version):
        raise ExtractError(f"magic --version printed {version!r} and exited with {result.returncode}")
    return version


def setup_files(magicrc, pdk_root):
    """The magicrc and every file that it sources or loads as technology, followed through each file read."""
    found = []

    def follow(path, where):
        path = Path(path)
        if path in found:
            return
        if not path.is_file():
            raise ExtractError(f"{where}: {path} not found")
        found.append(path)
        for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            match = SOURCE.match(line) or TECH_LOAD.match(line)
            if not match:
                continue
            word = PDK_ROOT.sub(str(pdk_root), match.group(1).strip("\"{}"))
            if "$" in word or "[" in word or not Path(word).is_absolute():
                raise ExtractError(f"{path}:{line_number}: cannot tell which file {match.group(1)} names")
            follow(word, f"{path}:{line_number}")

    follow(magicrc, "magicrc")
    return found


def read_script(script):
    script = Path(script)
    if not script.is_file():
        raise ExtractError(f"extraction script {script} not found")
    return script.read_text()


def script_text(full_name, mode, script=SCRIPT, gds=None, ports=(), gds_script=GDS_SCRIPT):
    """The Tcl script as Magic runs it: the cell and the mode, then the script.

    A cell cut from a GDS adds the cut's file, what the cut keeps and the kit's ports,
    and the script that reads the cell before the extraction script.
    """
    text = f"set cell {full_name}\nset mode {mode}\n"
    if gds is not None:
        wrong = [port for port in ports if not PORT_NAME.match(port)]
        if wrong or not ports:
            raise ExtractError(f"{full_name}: the ports {list(ports)} cannot be handed to Magic as a Tcl list")
        text += f"# {gds}: {CUT}\nset gds {gds}\nset ports {{{' '.join(ports)}}}\n" + read_script(gds_script)
    return text + read_script(script)


def gds_records(data, where):
    """Type, first byte and end of each record of a GDS stream, up to its ENDLIB; bytes after it are padding."""
    records, position = [], 0
    while position < len(data):
        if position + 4 > len(data):
            raise ExtractError(f"{where}: the record at byte {position} is cut short")
        length, kind = struct.unpack_from(">HB", data, position)
        if length < 4 or length % 2:
            raise ExtractError(f"{where}: the record at byte {position} gives the length {length}, "
                               "which no GDS record has")
        if position + length > len(data):
            raise ExtractError(f"{where}: the record at byte {position} of length {length} runs past the end "
                               f"of the {len(data)} bytes")
        if not records and kind != HEADER:
            raise ExtractError(f"{where}: no GDS stream, as its first record is no HEADER")
        records.append((kind, position, position + length))
        position += length
        if kind == ENDLIB:
            return records
    raise ExtractError(f"{where}: the GDS ends without ENDLIB" if records else f"{where}: the GDS is empty")


def record_text(data, record):
    _, start, end = record
    return data[start + 4:end].rstrip(b"\0").decode("ascii", errors="replace")


def cut_cell(data, full_name, where):
    """A GDS of one cell: the library's records before its first structure, the cell's structure and ENDLIB.

    Every record keeps its bytes, so the cut changes with the cell and with the
    library's header, and with nothing else in the GDS.
    """
    records = gds_records(data, where)

    # Find each structure by name, with the cells that it places
    structures, current = [], None
    for record in records:
        kind = record[0]
        if kind == BGNSTR:
            if current is not None:
                raise ExtractError(f"{where}: a structure begins at byte {record[1]} inside another")
            current = {"name": None, "start": record[1], "placed": []}
        elif current is None and kind in (STRNAME, ENDSTR, SREF, AREF, SNAME):
            raise ExtractError(f"{where}: a record of type {kind:#04x} at byte {record[1]} lies outside a structure")
        elif kind == STRNAME and current["name"] is None:
            current["name"] = record_text(data, record)
        elif kind == SNAME:
            current["placed"].append(record_text(data, record))
        elif kind == ENDSTR:
            structures.append({**current, "end": record[2]})
            current = None
    if current is not None:
        raise ExtractError(f"{where}: the structure {current['name']} has no ENDSTR")

    # Take the one structure of the cell
    found = [structure for structure in structures if structure["name"] == full_name]
    if not found:
        raise ExtractError(f"{where}: the GDS holds no cell {full_name} among its {len(structures)} cells")
    if len(found) > 1:
        raise ExtractError(f"{where}: the GDS holds {len(found)} cells named {full_name}")
    cell = found[0]
    placed = sorted(set(cell["placed"]))
    if placed:
        named = ", ".join(placed[:3]) + (f" and {len(placed) - 3} more" if len(placed) > 3 else "")
        raise ExtractError(f"{where}: {full_name} places {len(placed)} other cells ({named}), "
                           "which a cut of one cell does not hold")
    first = structures[0]["start"]
    _, start, end = records[-1]
    return data[:first] + data[cell["start"]:cell["end"]] + data[start:end]


def netlist_key(layout, script, mode, setup, version):
    """SHA-256 of the layout's bytes, the script as run, its mode, each set-up file and Magic's version."""
    digest = hashlib.sha256()
    for label, data in (("layout", layout), ("script", script.encode()), ("mode", mode.encode()),
                        ("magic", version.encode())):
        digest.update(f"\n{label}:{len(data)}:".encode())
        digest.update(data)
    for path in setup:
        digest.update(f"\nsetup {path.name}:".encode())
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    return digest.hexdigest()


def parse_device(line, where, prefix="", extracted=True):
    """A MOS device of an X or M line with its drain, gate, source and bulk.

    An extracted device carries w, l, ad, as, pd and ps and may carry a multiplier,
    and nothing else. A kit device needs w and l and may carry more.
    """
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    name, nodes, model = words[0], tuple(words[1:first - 1]), words[first - 1] if first > 1 else ""
    if len(nodes) != 4:
        raise ExtractError(f"{where}: {name} has {len(nodes)} nodes, where a MOS device has drain, gate, "
                           f"source and bulk: {line.strip()!r}")
    if name[0].upper() == "M" and not model.startswith(prefix):
        model = prefix + model
    parameters = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ExtractError(f"{where}: {name}: {word!r} is no name=value parameter")
        parameters[key.lower()] = value
    needed = SIZES + JUNCTION if extracted else SIZES
    missing = [key for key in needed if key not in parameters]
    if missing:
        rule = "; every extracted device needs w, l, ad, as, pd and ps" if extracted else ""
        raise ExtractError(f"{where}: {name} lacks {', '.join(missing)}{rule}")
    unknown = sorted(set(parameters) - set(SIZES + JUNCTION + MULTIPLIERS))
    if extracted and unknown:
        raise ExtractError(f"{where}: {name} carries {', '.join(unknown)}, which an extracted device should not")
    values = {key: number(parameters[key], f"{where}: {name} {key}")
              for key in SIZES + JUNCTION + MULTIPLIERS if key in parameters}
    if any(values[key] <= 0 for key in SIZES + JUNCTION if key in values):
        raise ExtractError(f"{where}: {name} has a size or junction that is not positive: {line.strip()!r}")

    # Count a device with a multiplier as that many devices
    count = 1.0
    for key in MULTIPLIERS:
        count *= values.get(key, 1.0)
    if count < 1 or count != int(count):
        raise ExtractError(f"{where}: {name} has the multiplier {count:g}, which is no whole number of devices")
    return Device(name, model, nodes, values["w"], values["l"], int(count))


def parse_two_terminal(line, where):
    words = line.split()
    if len(words) != 4:
        raise ExtractError(f"{where}: expected a name, two nodes and a value: {line.strip()!r}")
    number(words[3], where)
    return words


def parse_subckt(path, full_name):
    """The one .subckt of an extracted netlist; a line of any other kind is an error."""
    try:
        lines = cdl.logical_lines(Path(path).read_text(errors="replace"))
    except (OSError, cdl.CdlError) as error:
        raise ExtractError(f"{path}: extracted netlist cannot be read: {error}") from error
    subckt, state = None, "before"
    for line_number, line in enumerate(lines, start=1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if state == "before" and keyword == ".subckt":
            if len(words) < 2 or words[1] != full_name:
                raise ExtractError(f"{where}: the .subckt is {' '.join(words[1:2])!r}, not {full_name}")
            subckt, state = Subckt(words[2:], [], [], [], []), "inside"
        elif state == "inside" and keyword == ".ends":
            state = "after"
        elif state == "inside" and keyword[0] == "x":
            subckt.devices.append(parse_device(line, where))
            subckt.device_lines.append(" ".join(words))
        elif state == "inside" and keyword[0] == "r":
            subckt.resistor_lines.append(" ".join(parse_two_terminal(line, where)))
        elif state == "inside" and keyword[0] == "c":
            subckt.capacitor_lines.append(parse_two_terminal(line, where))
        else:
            raise ExtractError(f"{where}: unexpected line {line.strip()!r}")
    if state != "after":
        raise ExtractError(f"{path}: no whole .subckt {full_name} with its .ends")
    return subckt


def kit_devices(kit, full_name):
    """The MOS devices of a cell in the kit's plain netlist, a CDL cell as the plain view converts it."""
    prefix = kit.form.get("device_prefix", "")
    where = f"{kit.netlist}: {full_name}"
    if kit.netlist_format == "cdl":
        lines = cdl.logical_lines(cdl.cell_text(kit.netlist, full_name, prefix))[1:]
        where += " as converted"
    else:
        lines = cdl.subckt_lines(kit.netlist, full_name)
    devices = []
    for line_number, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() not in "XM":
            raise ExtractError(f"{where} line {line_number}: no device to compare: {line.strip()!r}")
        devices.append(parse_device(line, where, prefix, extracted=False))
    return devices


def compare_devices(kit_list, extracted_list, ports):
    """Each extracted device that is missing, extra or resized against the kit, by name."""
    groups = {"kit": {}, "extracted": {}}
    for side, devices in (("kit", kit_list), ("extracted", extracted_list)):
        for device in devices:
            groups[side].setdefault(device.identity(ports), []).extend([device] * device.count)

    # Keep the devices of each side beyond the other side's count
    missing, extra = {}, {}
    for key in set(groups["kit"]) | set(groups["extracted"]):
        kit_side, extracted = groups["kit"].get(key, []), groups["extracted"].get(key, [])
        missing[key], extra[key] = kit_side[len(extracted):], extracted[len(kit_side):]

    # Pair a missing and an extra device on the same nets as one resized device
    problems = []
    for key in sorted(extra):
        for other in sorted(missing):
            while key[:4] == other[:4] and extra[key] and missing[other]:
                device, twin = extra[key].pop(0), missing[other].pop(0)
                problems.append(f"{device.name} {device.model} on {' '.join(device.nodes)} is {device.size()} "
                                f"where the kit's {twin.name} is {twin.size()}")
    for leftovers, state in ((missing, "is missing"), (extra, "is not in the kit")):
        for key in sorted(leftovers):
            for device in dict.fromkeys(leftovers[key]):
                count = leftovers[key].count(device)
                owner = "the kit's " if leftovers is missing else ""
                problems.append(f"{owner}{device.described()} {state}" + (f" ({count} devices)" if count > 1 else ""))
    return problems


def check(subckt, kit, cell, mode, path):
    """Hold the extracted cell to the kit's: ports, devices and their sizes, and the parasitics of the mode."""
    full_name = kit.full_name(cell)
    ports = kit.subckt_ports(cell)
    where = f"{full_name} ({MODES[mode]}, {path})"
    if len(set(subckt.ports)) != len(subckt.ports):
        raise ExtractError(f"{where}: a port is named twice in {subckt.ports}")
    if set(subckt.ports) != set(ports):
        missing = [port for port in ports if port not in subckt.ports]
        extra = [port for port in subckt.ports if port not in ports]
        raise ExtractError(f"{where}: the extracted ports {subckt.ports} are not the kit's {ports}: "
                           f"missing {missing or 'none'}, not in the kit {extra or 'none'}")
    problems = compare_devices(kit_devices(kit, full_name), subckt.devices, set(ports))
    if problems:
        raise ExtractError(f"{where}: the devices differ from the kit's netlist: " + "; ".join(problems))
    if not subckt.capacitor_lines:
        raise ExtractError(f"{where}: the netlist holds no capacitor")
    if mode == "rc" and not subckt.resistor_lines:
        raise ExtractError(f"{where}: the RC netlist holds no resistor")
    if mode == "c" and subckt.resistor_lines:
        raise ExtractError(f"{where}: the C-only netlist holds {len(subckt.resistor_lines)} resistors")
    return ports


def netlist_text(subckt, ports, full_name, mode, version, key, made_ports=()):
    """The checked netlist: the kit's port order, and capacitors sorted, since Magic lists them in any order.

    Ports that Magic made from labels on no pin shape are named in a third comment line.
    """
    capacitors = sorted((*sorted(words[1:3]), words[3]) for words in subckt.capacitor_lines)
    lines = [f"* {full_name} extracted from the kit's layout by Magic {version}, {MODES[mode]}",
             f"* key {key}",
             *([f"* {MADE_PORTS} {' '.join(made_ports)}"] if made_ports else []),
             f".subckt {full_name} {' '.join(ports)}",
             *subckt.device_lines,
             *subckt.resistor_lines,
             *(f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)),
             f".ends {full_name}"]
    return "\n".join(lines) + "\n"


def stored_key(path):
    """The key in the second line of a written netlist, or None."""
    try:
        with open(path) as netlist:
            netlist.readline()
            words = netlist.readline().split()
    except OSError:
        return None
    return words[2] if words[:2] == ["*", "key"] and len(words) == 3 else None


def stored_made_ports(path):
    """The ports that a written netlist names as made from labels."""
    with open(path) as netlist:
        for line in netlist:
            if line.startswith(f"* {MADE_PORTS} "):
                return line.split(":", 1)[1].split()
            if not line.startswith("*"):
                return []
    return []


def run_magic(folder, magicrc, pdk_root, full_name, read_here, seconds=None):
    """Run the script in the folder and return Magic's log, which goes to magic.log beside it.

    read_here is the line by which Magic's log shows that it read the cell from the folder.
    """
    seconds = seconds or MAGIC_SECONDS
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"]

    # Give Magic an empty input, so that it leaves once the script ends. Start it in a
    # session of its own, since the magic wrapper leaves its Tcl shell running when killed alone
    process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        (folder / "magic.log").write_text(stdout + stderr)
        raise ExtractError(f"{full_name}: Magic did not finish within {seconds:g} s in {folder}; see magic.log")
    log = stdout + stderr
    (folder / "magic.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if process.returncode != 0 or failures:
        raise ExtractError(f"{full_name}: Magic exited with {process.returncode} in {folder}: "
                           + " | ".join((failures or log.strip().splitlines()[-3:])[:5]))

    # Refuse a run that found the cell anywhere but in its own folder
    if read_here not in log:
        raise ExtractError(f"{full_name}: Magic did not read the copy of the layout in {folder}; see magic.log")
    return log


def write_new(path, text):
    """Write beside the target and move it in place, so no reader sees half a netlist."""
    handle, part = tempfile.mkstemp(prefix=f"{path.name}.", suffix=".part", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(part, path)


def layout_input(kit, cell, mode, script, gds_script):
    """The bytes of the cell's layout, the file name of its copy, the script as run and the log line of its reading.

    A cell of a GDS is cut from the library's GDS, and the script as run reads the
    cut before it extracts.
    """
    full_name = kit.full_name(cell)
    layout = kit.layout(cell)
    if not layout.is_file():
        raise ExtractError(f"{cell}: the kit has no layout {layout}")
    if kit.layout_format == "gds":
        layout_bytes = cut_cell(layout.read_bytes(), full_name, layout)
        name = f"{full_name}.gds"
        text = script_text(full_name, mode, script, name, kit.subckt_ports(cell), gds_script)
        return layout_bytes, name, text, f'Reading "{full_name}".'
    layout_bytes = layout.read_bytes()

    # Refuse subcells, whose .ext files Magic would write beside their layouts in the kit
    subcells = re.findall(rb"^use\s+(\S+)", layout_bytes, re.MULTILINE)
    if subcells:
        raise ExtractError(f"{layout}: places subcells {', '.join(name.decode() for name in subcells)}, "
                           "which extraction does not copy")
    return layout_bytes, layout.name, script_text(full_name, mode, script), \
        f"Cell {full_name} read from current working directory"


def extract(kit, cell, mode="c", script=SCRIPT, gds_script=GDS_SCRIPT):
    """The checked netlist of one cell's layout, extracted afresh unless its key is unchanged.

    Magic runs in build/extracted/LIBRARY/MODE/CELL/ on a copy of the layout, since it
    writes its .ext files beside the layout it loads: the kit's CELL.mag, or the cell
    cut from the library's GDS where the kit names a GDS. The netlist goes to
    build/extracted/LIBRARY/MODE/CELL.spice with its key in its second line.
    """
    if mode not in MODES:
        raise ExtractError(f"extraction mode {mode!r} is not one of {', '.join(MODES)}")
    started = time.time()
    full_name = kit.full_name(cell)
    layout_bytes, layout_name, script, read_here = layout_input(kit, cell, mode, script, gds_script)

    # Build the key from everything that Magic reads
    pdk_root = kit.root.parent
    setup = setup_files(kit.magicrc, pdk_root)
    version = magic_version()
    key = netlist_key(layout_bytes, script, mode, setup, version)
    folder = Path(os.path.abspath(kit.build)) / "extracted" / kit.library / mode / cell
    path = folder.with_name(f"{cell}.spice")

    # Check a kept netlist again, since the kit's netlist may have changed since
    cached = stored_key(path) == key
    if not cached:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / layout_name).write_bytes(layout_bytes)
        (folder / "extract.tcl").write_text(script)
        log = run_magic(folder, setup[0], pdk_root, full_name, read_here)
        made_ports = MADE_PORT.findall(log)
        written = folder / f"{full_name}.spice"
        if not written.is_file():
            raise ExtractError(f"{full_name}: Magic wrote no {written.name} in {folder}; see magic.log")
        subckt = parse_subckt(written, full_name)
        ports = check(subckt, kit, cell, mode, written)
        write_new(path, netlist_text(subckt, ports, full_name, mode, version, key, made_ports))
    else:
        made_ports = stored_made_ports(path)
    subckt = parse_subckt(path, full_name)
    check(subckt, kit, cell, mode, path)
    result = Extraction(cell, mode, path, key, sum(device.count for device in subckt.devices),
                        len(subckt.resistor_lines), len(subckt.capacitor_lines), cached, time.time() - started,
                        made_ports)
    state = "kept" if cached else f"extracted in {result.seconds:.1f} s"
    labels = f"; {MADE_PORTS} {' '.join(made_ports)}" if made_ports else ""
    print(f"  extract: {cell} {MODES[mode]}, {state}: {result.devices} devices, {result.resistors} resistors, "
          f"{result.capacitors} capacitors in {path}{labels}", flush=True)
    return result


def extract_cells(kit, cells, mode="c", jobs=None):
    """Extract each cell, at most jobs Magic processes at a time; results in the order of cells."""
    jobs = jobs or os.cpu_count() or 1
    return Parallel(n_jobs=min(jobs, max(len(cells), 1)), prefer="threads")(
        delayed(extract)(kit, cell, mode) for cell in cells)
