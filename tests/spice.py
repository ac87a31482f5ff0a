"""ngspice runs for tests"""

import os
import re
import subprocess
from pathlib import Path

from emrix.kit import Kit
from emrix.runs import init_file

TIMEOUT = 600
FAILURE = re.compile(r"\berror\b|failed|no such vector|simulation interrupted|timestep too small", re.IGNORECASE)
MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)(.*)$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def with_kit_root(text, root=None):
    """Put the kit root of the environment in place of $PDK_ROOT."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    if "$PDK_ROOT" not in text:
        raise SpiceError("deck names no $PDK_ROOT path")
    return text.replace("$PDK_ROOT", root)


def measures(output, names):
    """Values of the named .measure results in ngspice output.

    Each name must appear exactly once with a number, and no measure may have failed.
    """
    bad = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise SpiceError("ngspice reported: " + " | ".join(bad[:5]))

    # collect the result lines of the wanted names
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise SpiceError(f"measure {name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError as error:
            raise SpiceError(f"unparsed measure line: {line.strip()}") from error

    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"no result for measures {', '.join(missing)}")
    return found


def kit_init(text):
    """The ngspice initialisation a hand-set deck runs with.

    That is the file the deck names, else the hd kit's, since every hand-set deck
    loads the sky130A models that the characteriser runs with that file.
    """
    path = init_file(text) or Kit("tt").ngspice_init
    if path is None:
        raise SpiceError("the hd kit names no ngspice initialisation file")
    return path.read_text()


def run(text, folder, names, deck="deck.sp", init=None):
    """Run one deck in batch mode on one thread and return the named measures.

    Pass init to give the .spiceinit text; by default it is the kit's, as in
    the characteriser's runs, so a second simulation runs in the same mode.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text(kit_init(text) if init is None else init)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {tail}")
    return measures(output, names)
