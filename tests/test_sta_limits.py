"""OpenSTA on an ebufn_2 net at max_capacitance"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from emrix import lint

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = Path(__file__).resolve().parent / "cases" / "sta" / "ebufn_2_net.v"
SCRIPT = ROOT / "sta" / "max_capacitance.tcl"
CELL = "sky130_fd_sc_hd__ebufn_2"

# OpenSTA keeps capacitances in single precision, so each figure it reads or adds
# moves by up to one step of 2^-23 of its value; allow three steps
PRECISION = 3 * 2.0 ** -23

NUMBER = r"([-+0-9.eE]+)"
CASE = re.compile(r"^emrix case (\w+): load on port z " + NUMBER + r" pF$(.*?)^emrix end \1$", re.MULTILINE | re.DOTALL)
TOTAL = re.compile(r"^\s*Total capacitance: " + NUMBER + r"$", re.MULTILINE)
DRIVER = re.compile(r"^\s*driver/Z tristate \(" + CELL + r"\) " + NUMBER + r"$", re.MULTILINE)
LOOKUP = re.compile(r"total_output_net_capacitance = " + NUMBER + r"\s*\n\|\s+" + NUMBER + r"\s+" + NUMBER)
VIOLATOR = re.compile(r"^driver/Z\s+" + NUMBER + r"\s+" + NUMBER + r"\s+" + NUMBER + r" \(VIOLATED\)$", re.MULTILINE)


def close(value, expected):
    return abs(value - expected) <= PRECISION * abs(expected)


def written_z():
    """max_capacitance, capacitance and the least last load index of ebufn_2 Z as written."""
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run python3 -m emrix characterize --corner tt"
    library = lint.read_library(LIBRARY)
    variables = lint.templates(library)
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == CELL]
    assert len(cells) == 1, f"{CELL} is not in the written library"
    pins = [pin for pin in cells[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Z"]
    assert len(pins) == 1, f"{CELL} has no pin Z"
    pin = pins[0]
    loads = [largest for timing in pin.get_groups("timing")
             for axis, largest, _ in lint.table_ranges(timing, variables, f"{CELL} Z") if axis == "load"]
    assert loads, f"{CELL} Z has no table indexed by its load"
    return float(pin["max_capacitance"]), float(pin["capacitance"]), min(loads)


def run_sta(environment):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    result = subprocess.run([sta, "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(f"  sta -no_splash -exit {SCRIPT.relative_to(ROOT)}: exit {result.returncode}")
    return result


def sta_environment(max_capacitance):
    return os.environ | {"EMRIX_LIBERTY": str(LIBRARY), "EMRIX_NETLIST": str(NETLIST),
                         "EMRIX_MAX_CAPACITANCE": f"{max_capacitance:.9g}"}


def one(pattern, text, what):
    found = pattern.findall(text)
    assert len(found) == 1, f"expected one {what} in the OpenSTA report, found {len(found)}"
    return found[0]


def test_ebufn_2_net_at_and_past_max_capacitance():
    max_capacitance, own, last_index = written_z()
    print(f"\nwritten Z: max_capacitance {max_capacitance} pF, capacitance {own} pF, "
          f"least last load index {last_index} pF")
    result = run_sta(sta_environment(max_capacitance))
    assert result.returncode == 0, result.stdout + result.stderr
    cases = {name: (float(load), text) for name, load, text in CASE.findall(result.stdout)}
    assert set(cases) == {"at_limit", "over_limit"}, f"OpenSTA printed the cases {sorted(cases)}"

    # net at max_capacitance
    load, text = cases["at_limit"]
    total = float(one(TOTAL, text, "total capacitance"))
    driver = float(one(DRIVER, text, "driver pin"))
    print(f"check: port load {load:.9g} pF plus C_Z {driver:.9g} pF gives the net total {total:.9g} pF, "
          f"max_capacitance plus C_Z")
    assert close(load, max_capacitance)
    assert close(driver, own)
    assert close(total, max_capacitance + own)

    lookups = LOOKUP.findall(text)
    print(f"check: the {len(lookups)} table lookups of report_dcalc read {total:.9g} pF within the last index "
          f"{last_index} pF, with no extrapolation")
    assert len(lookups) == 4, f"expected delay and slew lookups for both edges, found {len(lookups)}"
    for capacitance, lower, upper in lookups:
        capacitance, lower, upper = float(capacitance), float(lower), float(upper)
        assert close(capacitance, total)
        assert close(upper, last_index)
        assert lower <= capacitance <= upper * (1 + PRECISION)
    assert total <= last_index * (1 + PRECISION)

    flagged = VIOLATOR.findall(text)
    if flagged:
        limit, capacitance, slack = map(float, flagged[0])
        print(f"  note: OpenSTA compares max_capacitance {limit:.9g} pF with the total {capacitance:.9g} pF, "
              f"C_Z included, and reports a slack of {slack:.9g} pF at the limit")

    # net past max_capacitance
    load, text = cases["over_limit"]
    total = float(one(TOTAL, text, "total capacitance"))
    print(f"check: port load {load:.9g} pF, {load / max_capacitance:.3f} times max_capacitance, is flagged by "
          "report_check_types -max_capacitance -violators")
    assert load > max_capacitance * (1 + PRECISION)
    assert total > last_index
    limit, capacitance, slack = map(float, one(VIOLATOR, text, "max_capacitance violation of driver/Z"))
    assert close(limit, max_capacitance)
    assert close(capacitance, total)
    assert slack < 0


def test_script_without_limit_fails():
    print("\ncheck: the script stops with an error when EMRIX_MAX_CAPACITANCE is not set")
    environment = sta_environment(0.0)
    del environment["EMRIX_MAX_CAPACITANCE"]
    result = run_sta(environment)
    assert result.returncode != 0
    assert "EMRIX_MAX_CAPACITANCE is not set" in result.stdout + result.stderr


def test_script_with_missing_library_fails(tmp_path):
    print("\ncheck: the script fails on a library that does not exist")
    environment = sta_environment(0.1) | {"EMRIX_LIBERTY": str(tmp_path / "nokit.lib")}
    result = run_sta(environment)
    assert result.returncode != 0
    assert "emrix end" not in result.stdout
