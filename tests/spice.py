"""ngspice runs for tests"""

import os
import re
import subprocess
from pathlib import Path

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


def run(text, folder, names, deck="deck.sp"):
    """Run one deck in batch mode on one thread and return the named measures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {tail}")
    return measures(output, names)
