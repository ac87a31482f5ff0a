"""CDL cell conversion"""

import os
import re
import tempfile
from pathlib import Path

from emrix.errors import KitError

PARAMETER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")


class CdlError(KitError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuation lines joined and inline $ comments cut."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise CdlError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(line.split(" $")[0].rstrip())
    return lines


def subckt_lines(path, name):
    """The .SUBCKT line, body and .ENDS line of one cell of a CDL netlist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CdlError(f"{path}: CDL netlist cannot be read: {error}") from error
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                inside = True
                body.append(line)
            continue
        body.append(line)
        if words and words[0].lower() == ".ends":
            return body
    if inside:
        raise CdlError(f"{path}: {name} has no .ENDS line")
    raise CdlError(f"{path}: no .SUBCKT {name}")


def convert_card(card, prefix):
    """Turn a CDL M card into an X card of the model library's device subcircuit.

    Every parameter stays as the card gives it, m= and sa, sb and sd among them,
    since the device subcircuit takes m= as ngspice's instance multiplier and
    the models' stress terms read sa, sb and sd.
    """
    words = card.split()
    if len(words) < 6 or words[0][0].upper() != "M":
        raise CdlError(f"not a MOS card with four nodes and a model: {card.strip()!r}")
    name, nodes, model, parameters = words[0], words[1:5], words[5], words[6:]
    for parameter in parameters:
        if not PARAMETER.match(parameter):
            raise CdlError(f"{name}: {parameter!r} is no name=value parameter")
    device = model if model.startswith(prefix) else prefix + model
    return " ".join(["X" + name[1:], *nodes, device, *parameters])


def cell_text(path, name, prefix):
    """The SPICE text of one CDL cell, its M cards turned into X cards."""
    lines = subckt_lines(path, name)
    ports = lines[0].split()[2:]
    out = [f"* {name} converted from {Path(path).name}: each M card is an X card of the {prefix} device",
           f".subckt {name} {' '.join(ports)}"]
    for line in lines[1:-1]:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            out.append(stripped)
            continue
        if stripped[0].upper() != "M":
            raise CdlError(f"{name}: no conversion for the card {stripped!r}")
        out.append(convert_card(stripped, prefix))
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def write_cell(path, name, prefix, folder):
    """Write the converted cell to FOLDER/NAME.spice as a new file and return its absolute path."""
    text = cell_text(path, name, prefix)
    folder = Path(os.path.abspath(folder))
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.spice"
    if target.is_file() and target.read_text() == text:
        return target

    # Write beside the target, then move it in place, so no hard link sees a half-written file
    handle, part = tempfile.mkstemp(prefix=f"{name}.", suffix=".part", dir=folder)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(part, target)
    return target
