"""Shared test helpers"""

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from emrix import reader

ROOT = Path(__file__).resolve().parent.parent
TT_LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
TT_HINT = "run python3 -m emrix characterize --corner tt"

# transient runs of the hand-set decks, in seconds
START = 100e-12
SETTLE = 3e-9
STEP = 1e-12

# ngspice runs of one test at a time; EMRIX_TEST_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("EMRIX_TEST_WORKERS") or os.cpu_count() or 1)

WHEN_TERM = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")


def read_written(path=TT_LIBRARY, hint=TT_HINT):
    """A written library read by the reader; a missing one fails and says how to write it."""
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    if not path.is_file():
        pytest.fail(f"{shown} not found; {hint}")
    print(f"reading {shown}", flush=True)
    return reader.read(path)


def header(library):
    """VDD, temperature, slew derate and slew threshold span of a written header at 50, 20 and 80%."""
    vdd = library.number("nom_voltage")
    temperature = library.number("nom_temperature")
    derate = library.number("slew_derate_from_library")
    spans = [(library.number(f"slew_upper_threshold_pct_{edge}") - library.number(f"slew_lower_threshold_pct_{edge}"))
             / 100 for edge in ("rise", "fall")]
    assert math.isclose(*spans), "rise and fall slew thresholds span different fractions"

    # check the levels the decks here are written for
    for edge in ("rise", "fall"):
        for name, percent in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                              ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
            assert library.number(f"{name}_{edge}") == percent, f"{name}_{edge} is not {percent}"
    return vdd, temperature, derate, spans[0]


def table(timing, kind):
    """Slews, loads and values of one table of a timing group, which must fit its index."""
    assert kind in timing.tables, f"no {kind} table"
    found = timing.tables[kind]
    assert found.values.shape == (len(found.slews), len(found.loads)), f"{kind}: values do not fit the index"
    return found.slews, found.loads, found.values


def grid_index(index, value, name):
    """Position of a deck's point in a written index; the point must be a grid point."""
    matches = [position for position, point in enumerate(index) if math.isclose(point, value, rel_tol=1e-6)]
    assert len(matches) == 1, f"{name} {value:g} is not a grid point of {list(index)}"
    return matches[0]


def side_state(when):
    """Pin levels of a Liberty when condition that is a plain conjunction."""
    state = {}
    for term in when.split("&"):
        match = WHEN_TERM.match(term.strip())
        if not match:
            raise ValueError(f"when {when!r}: cannot read term {term!r}")
        inverted, pin = match.groups()
        if pin in state:
            raise ValueError(f"when {when!r}: pin {pin} named twice")
        state[pin] = 0 if inverted else 1
    return state


def check_within(name, library, simulated, bound):
    """A library value within a relative bound of its second simulation."""
    difference = (library - simulated) / abs(simulated)
    print(f"  {name:<28} library {library:.6g}  second simulation {simulated:.6g}  "
          f"difference {difference * 100:+.3f}%", flush=True)
    assert abs(difference) <= bound, (
        f"{name}: library {library:.6g} and second simulation {simulated:.6g} differ by "
        f"{difference * 100:+.3f}%, bound {bound * 100:g}%")


def check_signoff_configuration(name, signoff_name):
    """The signoff configuration names the kit, the one written file and exactly the cells of its run.

    Returns the signoff kit name that the configuration's limits file gives.
    """
    from emrix.characterize import library_folder, load_config
    from emrix.kit import Kit

    config = load_config(ROOT / "configs" / name)
    signoff = tomllib.loads((ROOT / "signoff" / signoff_name).read_text())
    limits = tomllib.loads((ROOT / signoff["include"]).read_text())
    kit = Kit(config["corner"], form=config["kit"])
    written = library_folder("build", config) / f"emrix_{kit.header().library}.lib"
    (corner,) = [corner for corner in signoff["corner"] if corner["name"] == config["corner"]]
    print(f"{name}: signoff/{signoff_name} reads {corner['lib']} with kit {limits['kit']}")
    assert limits["kit"] == config["kit"]["signoff_kit"]
    assert corner["lib"] == [str(written)]
    assert signoff["library"]["cells"] == [kit.full_name(cell) for cell in config["cells"]]
    assert corner["vdd"] == kit.header().vdd and corner["temp"] == kit.header().temperature
    return limits["kit"]
