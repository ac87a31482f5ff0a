"""Lint of design-rule limits against table ranges"""

import gzip
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from emrix import reader
from emrix.lint import LintError, lint

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "lint"
LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
PRACTICAL = CASES / "practical_example.lib"
THREE_STATE = CASES / "three_state.lib"
TEMPLATE_INDEX = CASES / "template_index.lib"
OVERRIDE = CASES / "override_one_axis.lib"
FEMTOFARAD = CASES / "femtofarad.lib"

# ranges of the Practical Example, in pF and ns
NLDM_LOAD = 0.35
RECEIVER2_LOAD = 0.28
NET = 0.31
SLEW = 1.5
SHORT_SLEW = 1.2

# index vectors of each kind in the Practical Example
NLDM_LOADS = '"0.001, 0.1, 0.35"'
RECEIVER2_LOADS = '"0.001, 0.1, 0.28"'
NLDM_SLEWS = '"0.01, 0.5, 1.5"'
RECEIVER1_SLEWS = '"0.01, 0.6, 1.5"'
RECEIVER2_SLEWS = '"0.01, 0.7, 1.5"'
PIN_RECEIVER_SLEWS = '"0.01, 0.8, 1.5"'
VECTOR_SLEW = 'index_1("1.5")'
VECTOR_LOAD = 'index_2("0.35")'

# three-state case: own capacitance and last total load index, in pF
OWN_CAPACITANCE = 0.003
THREE_STATE_INDEX = 0.1285

# relative step just past a range
STEP = 1e-6

# float bound of a reported figure
BOUND = 1e-9

# ranges of the template cases, in pF and ns
TEMPLATE_LOAD = 0.35
RECEIVER_TEMPLATE_SLEW = 1.2
OWN_LOAD = 0.28
OWN_SLEW = 1.2

# ranges and limit of the femtofarad case, in fF and ps
FEMTO_NET = 310.0
FEMTO_RECEIVER2_LOAD = 280.0
FEMTO_SLEW = 1500.0

EVERY_KIND = ("nldm", "output_current", "receiver_capacitance1", "receiver_capacitance2")
FINDING_PHRASE = "exceeds the largest index"


# Case editing

def replaced(text, old, new, expected):
    """Every occurrence of old replaced, after checking how many there are."""
    count = text.count(old)
    assert count == expected, f"{old!r} occurs {count} times in the case, expected {expected}"
    return text.replace(old, new)


def replaced_at(text, old, new, occurrence):
    """Only the given occurrence of old replaced, counting from 0; -1 is the last."""
    starts = [match.start() for match in re.finditer(re.escape(old), text)]
    start = starts[occurrence]
    return text[:start] + new + text[start + len(old):]


def pin_limit(text, pin, name, value):
    """Set or remove (value None) the first line of a limit that follows a pin's opening line."""
    opening = f'pin ("{pin}") {{'
    assert opening in text, f"no pin {pin}"
    start = text.find(f"{name} : ", text.index(opening))
    assert start >= 0, f"pin {pin} has no {name}"
    first, last = text.rindex("\n", 0, start), text.index(";", start) + 1
    line = "" if value is None else f"\n{' ' * 12}{name} : {value:.9g};"
    return text[:first] + line + text[last:]


def library_default(text, name, value):
    return replaced(text, 'delay_model : "table_lookup";',
                    f'delay_model : "table_lookup";\n    default_{name} : {value:.9g};', 1)


def without_receivers(text):
    """NLDM view of a library: every receiver_capacitance group and table left out."""
    kept, depth = [], 0
    for line in text.splitlines():
        if depth:
            depth += line.count("{") - line.count("}")
            continue
        if line.strip().startswith("receiver_capacitance") and line.rstrip().endswith("{"):
            depth = 1
            continue
        kept.append(line)
    assert depth == 0, "a receiver group does not close"
    return "\n".join(kept) + "\n"


def dropped_receiver_point(text):
    """Each two-axis receiver_capacitance2 table without its last load point."""
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("receiver_capacitance2_") and "x" in stripped.partition('("')[2]:
            inside = True
        elif inside and stripped == "}":
            inside = False
        elif inside and stripped.startswith("index_2("):
            line = line.rpartition(", ")[0] + '");'
        elif inside and (stripped.startswith("values(") or stripped.startswith('"')):
            # drop the last number of each quoted row
            parts = line.split('"')
            line = '"'.join(part.rpartition(", ")[0] if number % 2 else part for number, part in enumerate(parts))
        lines.append(line)
    return "\n".join(lines) + "\n"


def lint_text(text, tmp_path, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return lint(path)


def summary(findings):
    return {(finding.pin, finding.limit, finding.kind) for finding in findings}


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "emrix", "lint", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    shown = [str(argument.relative_to(ROOT)) if isinstance(argument, Path) and argument.is_relative_to(ROOT)
             else str(argument) for argument in arguments]
    print(f"  emrix lint {' '.join(shown)}: exit {result.returncode}")
    return result


# Practical Example

def test_practical_example():
    print(f"\ncheck: Practical Example, max_capacitance {NET} pF against receiver_capacitance2 to {RECEIVER2_LOAD} pF "
          f"is one finding of {NET - RECEIVER2_LOAD:.2f} pF")
    findings = lint(PRACTICAL)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}
    (finding,) = findings
    assert finding.cell == "practical_example__buf_1"
    assert finding.source == "pin"
    assert finding.value == pytest.approx(NET, rel=BOUND)
    assert finding.largest == pytest.approx(RECEIVER2_LOAD, rel=BOUND)
    assert finding.amount == pytest.approx(NET - RECEIVER2_LOAD, rel=BOUND)
    assert FINDING_PHRASE in str(finding)


def test_nldm_only_view_is_clean(tmp_path):
    print("\ncheck: the same file with its receiver tables left out has no finding")
    text = without_receivers(PRACTICAL.read_text())
    pins = [pin for cell in reader.parse(text).cells.values() for pin in cell.pins.values()]
    assert not any(pin.receivers or any(name.startswith("receiver") for timing in pin.timing for name in timing.tables)
                   for pin in pins)
    assert lint_text(text, tmp_path) == []


# Limits at and just past a range

def test_max_capacitance_at_and_past(tmp_path):
    text = PRACTICAL.read_text()
    print(f"\ncheck: max_capacitance at {RECEIVER2_LOAD} pF, the least range, is no finding")
    assert lint_text(pin_limit(text, "Y", "max_capacitance", RECEIVER2_LOAD), tmp_path) == []

    past = RECEIVER2_LOAD * (1 + STEP)
    print(f"check: max_capacitance at {past:.9g} pF, one part in 10^6 past it, is a finding of receiver_capacitance2")
    findings = lint_text(pin_limit(text, "Y", "max_capacitance", past), tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}


def test_max_transition_at_and_past(tmp_path):
    text = pin_limit(PRACTICAL.read_text(), "Y", "max_capacitance", RECEIVER2_LOAD)
    print(f"\ncheck: max_transition at {SLEW} ns on A and Y, every range's end, is no finding")
    assert lint_text(text, tmp_path) == []

    past = SLEW * (1 + STEP)
    for pin in ("A", "Y"):
        print(f"check: {pin} max_transition at {past:.9g} ns is a finding of every kind")
        findings = lint_text(pin_limit(text, pin, "max_transition", past), tmp_path)
        assert summary(findings) == {(pin, "max_transition", kind) for kind in EVERY_KIND}


# Unequal ranges in both orders

def test_load_ranges_both_orders(tmp_path):
    text = PRACTICAL.read_text()
    print(f"\ncheck: NLDM loads to {RECEIVER2_LOAD} pF and receiver_capacitance2 to {NLDM_LOAD} pF is a finding "
          "of nldm only")
    swapped = replaced(text, NLDM_LOADS, "SWAPPED", 4)
    swapped = replaced(swapped, RECEIVER2_LOADS, NLDM_LOADS, 2)
    swapped = replaced(swapped, "SWAPPED", RECEIVER2_LOADS, 4)
    findings = lint_text(swapped, tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "nldm")}
    assert findings[0].amount == pytest.approx(NET - RECEIVER2_LOAD, rel=BOUND)

    nldm_view = without_receivers(text)
    print(f"check: without receivers, output_current loads to {RECEIVER2_LOAD} pF are a finding of output_current")
    shorter = replaced(nldm_view, VECTOR_LOAD, 'index_2("0.28")', 2)
    assert summary(lint_text(shorter, tmp_path)) == {("Y", "max_capacitance", "output_current")}

    print(f"check: without receivers, NLDM loads to {RECEIVER2_LOAD} pF under output_current are a finding of nldm")
    shorter = replaced(nldm_view, NLDM_LOADS, RECEIVER2_LOADS, 4)
    assert summary(lint_text(shorter, tmp_path)) == {("Y", "max_capacitance", "nldm")}


@pytest.mark.parametrize("index, new, count, kinds", [
    (NLDM_SLEWS, '"0.01, 0.5, 1.2"', 4, ("nldm",)),
    (VECTOR_SLEW, 'index_1("1.2")', 2, ("output_current",)),
    (RECEIVER1_SLEWS, '"0.01, 0.6, 1.2"', 2, ("receiver_capacitance1",)),
    (RECEIVER2_SLEWS, '"0.01, 0.7, 1.2"', 2, ("receiver_capacitance2",)),
    (PIN_RECEIVER_SLEWS, '"0.01, 0.8, 1.2"', 4, ("receiver_capacitance1", "receiver_capacitance2")),
], ids=["nldm", "output_current", "receiver_capacitance1", "receiver_capacitance2", "pin_receiver"])
def test_slew_ranges_each_kind_shortest(tmp_path, index, new, count, kinds):
    print(f"\ncheck: slews of {', '.join(kinds)} to {SHORT_SLEW} ns, the others to {SLEW} ns: "
          "A and Y max_transition are findings of those kinds only")
    text = replaced(PRACTICAL.read_text(), index, new, count)
    findings = [finding for finding in lint_text(text, tmp_path) if finding.limit == "max_transition"]
    assert summary(findings) == {(pin, "max_transition", kind) for pin in ("A", "Y") for kind in kinds}
    for finding in findings:
        assert finding.largest == pytest.approx(SHORT_SLEW, rel=BOUND)
        assert finding.amount == pytest.approx(SLEW - SHORT_SLEW, rel=BOUND)


@pytest.mark.parametrize("occurrence, table", [(0, "cell_fall"), (-1, "rise_transition")])
def test_one_nldm_table_shorter(tmp_path, occurrence, table):
    shorter = 0.3
    print(f"\ncheck: only {table} loads to {shorter} pF: max_capacitance {NET} pF is a finding against {shorter} pF")
    text = without_receivers(PRACTICAL.read_text())
    text = replaced_at(text, NLDM_LOADS, '"0.001, 0.1, 0.3"', occurrence)
    findings = lint_text(text, tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "nldm")}
    assert findings[0].largest == pytest.approx(shorter, rel=BOUND)


# Library defaults

def test_library_default(tmp_path):
    text = PRACTICAL.read_text()
    print(f"\ncheck: with no pin limit, default_max_capacitance {NET} pF is a finding from the library default")
    moved = library_default(pin_limit(text, "Y", "max_capacitance", None), "max_capacitance", NET)
    findings = lint_text(moved, tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}
    assert findings[0].source == "library default"

    print(f"check: a pin's own max_capacitance {RECEIVER2_LOAD} pF stands over the default {NET} pF")
    kept = library_default(pin_limit(text, "Y", "max_capacitance", RECEIVER2_LOAD), "max_capacitance", NET)
    assert lint_text(kept, tmp_path) == []

    past = SLEW * (1 + STEP)
    print(f"check: with no pin limit, default_max_transition {past:.9g} ns is a finding on A and Y")
    text = pin_limit(pin_limit(text, "A", "max_transition", None), "Y", "max_transition", None)
    findings = [finding for finding in lint_text(library_default(text, "max_transition", past), tmp_path)
                if finding.limit == "max_transition"]
    assert summary(findings) == {(pin, "max_transition", kind) for pin in ("A", "Y") for kind in EVERY_KIND}
    assert {finding.source for finding in findings} == {"library default"}


# Three-state output

def test_three_state_output(tmp_path):
    text = THREE_STATE.read_text()
    at = THREE_STATE_INDEX - OWN_CAPACITANCE
    print(f"\ncheck: Z max_capacitance {at:g} pF plus its own {OWN_CAPACITANCE} pF meets the last index "
          f"{THREE_STATE_INDEX} pF, no finding")
    assert lint(THREE_STATE) == []

    past = at + THREE_STATE_INDEX * STEP
    print(f"check: Z max_capacitance {past:.9g} pF, one part in 10^6 of the index past it, is a finding")
    findings = lint_text(pin_limit(text, "Z", "max_capacitance", past), tmp_path)
    assert summary(findings) == {("Z", "max_capacitance", "nldm")}

    under = 0.127
    print(f"check: Z max_capacitance {under} pF is under the index alone but {under + OWN_CAPACITANCE:g} pF with "
          "the pin's own, a finding")
    findings = lint_text(pin_limit(text, "Z", "max_capacitance", under), tmp_path)
    assert summary(findings) == {("Z", "max_capacitance", "nldm")}
    assert findings[0].value == pytest.approx(under + OWN_CAPACITANCE, rel=BOUND)
    assert findings[0].amount == pytest.approx(under + OWN_CAPACITANCE - THREE_STATE_INDEX, rel=BOUND)

    print("check: the same limit with no capacitance attribute on Z is no finding")
    bare = replaced(pin_limit(text, "Z", "max_capacitance", under), "capacitance : 0.003;\n", "", 1)
    assert lint_text(bare, tmp_path) == []


# Indexes from templates

def test_template_indexes(tmp_path):
    text = TEMPLATE_INDEX.read_text()
    print(f"\ncheck: tables that take every index from their template; Y max_capacitance {TEMPLATE_LOAD} pF and "
          f"A and Y max_transition {RECEIVER_TEMPLATE_SLEW} ns meet the template ends, no finding")
    lines = text.split("cell (")[1].splitlines()
    assert not any(line.lstrip().startswith("index_") for line in lines), "a table of the case has an index of its own"
    assert lint(TEMPLATE_INDEX) == []
    result = run_cli("--strict", TEMPLATE_INDEX)
    assert result.returncode == 0 and "0 findings" in result.stdout

    past = TEMPLATE_LOAD * (1 + STEP)
    print(f"check: Y max_capacitance {past:.9g} pF is a finding against the 2-D template's loads")
    findings = lint_text(pin_limit(text, "Y", "max_capacitance", past), tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "nldm")}
    assert findings[0].largest == pytest.approx(TEMPLATE_LOAD, rel=BOUND)

    past = RECEIVER_TEMPLATE_SLEW * (1 + STEP)
    print(f"check: A max_transition {past:.9g} ns is a finding against the 1-D receiver template's slews only")
    findings = lint_text(pin_limit(text, "A", "max_transition", past), tmp_path)
    assert summary(findings) == {("A", "max_transition", kind)
                                 for kind in ("receiver_capacitance1", "receiver_capacitance2")}
    assert {finding.largest for finding in findings} == {RECEIVER_TEMPLATE_SLEW}


def test_own_index_overrides_one_axis(tmp_path):
    text = OVERRIDE.read_text()
    print(f"\ncheck: cell_rise loads to {OWN_LOAD} pF and cell_fall slews to {OWN_SLEW} ns override the template's "
          f"{TEMPLATE_LOAD} pF and {SLEW} ns; limits at them are no finding")
    assert lint(OVERRIDE) == []

    past = OWN_LOAD * (1 + STEP)
    print(f"check: Y max_capacitance {past:.9g} pF is a finding against cell_rise's own {OWN_LOAD} pF")
    findings = lint_text(pin_limit(text, "Y", "max_capacitance", past), tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "nldm")}
    assert findings[0].largest == pytest.approx(OWN_LOAD, rel=BOUND)

    past = OWN_SLEW * (1 + STEP)
    print(f"check: A max_transition {past:.9g} ns is a finding against cell_fall's own {OWN_SLEW} ns")
    findings = lint_text(pin_limit(text, "A", "max_transition", past), tmp_path)
    assert summary(findings) == {("A", "max_transition", "nldm")}
    assert findings[0].largest == pytest.approx(OWN_SLEW, rel=BOUND)


def test_opensta_reads_the_template_cases(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    for case in (TEMPLATE_INDEX, OVERRIDE, FEMTOFARAD):
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {case}\nputs \"cells [get_name [get_lib_cells */*]]\"\nexit\n")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=120)
        output = result.stdout + result.stderr
        print(f"\ncheck: OpenSTA reads {case.name} with no warning: exit {result.returncode}, "
              f"{output.strip().splitlines()[-1] if output.strip() else 'no output'}")
        assert result.returncode == 0 and f"cells {case.stem}__buf_1" in output
        assert not re.search(r"warning|error", output, re.IGNORECASE), output


# Library units

def test_library_units_stay(tmp_path):
    text = FEMTOFARAD.read_text()
    print(f"\ncheck: in fF and ps, max_capacitance {FEMTO_NET:g} fF against receiver_capacitance2 to "
          f"{FEMTO_RECEIVER2_LOAD:g} fF is one finding of {FEMTO_NET - FEMTO_RECEIVER2_LOAD:g} fF")
    findings = lint(FEMTOFARAD)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}
    (finding,) = findings
    assert finding.value == FEMTO_NET and finding.largest == FEMTO_RECEIVER2_LOAD and finding.unit == "fF"
    assert finding.relative == pytest.approx((FEMTO_NET - FEMTO_RECEIVER2_LOAD) / FEMTO_RECEIVER2_LOAD, rel=BOUND)
    assert "310 fF" in str(finding) and "by 30 fF" in str(finding)

    print(f"check: max_capacitance at {FEMTO_RECEIVER2_LOAD:g} fF is no finding, one part in 10^6 past it is one")
    text = pin_limit(text, "Y", "max_capacitance", FEMTO_RECEIVER2_LOAD)
    assert lint_text(text, tmp_path) == []
    past = FEMTO_RECEIVER2_LOAD * (1 + STEP)
    findings = lint_text(pin_limit(text, "Y", "max_capacitance", past), tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}

    past = FEMTO_SLEW * (1 + STEP)
    print(f"check: A max_transition {past:.9g} ps is a finding of every kind in ps")
    findings = lint_text(pin_limit(text, "A", "max_transition", past), tmp_path)
    assert summary(findings) == {("A", "max_transition", kind) for kind in ("nldm", "receiver_capacitance1",
                                                                             "receiver_capacitance2")}
    assert {finding.unit for finding in findings} == {"ps"}
    assert {finding.largest for finding in findings} == {FEMTO_SLEW}

    print("check: the library defaults of 300 fF and 1500 ps stand where the pins give none")
    bare = pin_limit(pin_limit(text, "Y", "max_capacitance", None), "Y", "max_transition", None)
    findings = lint_text(bare, tmp_path)
    assert summary(findings) == {("Y", "max_capacitance", "receiver_capacitance2")}
    assert findings[0].value == 300.0 and findings[0].source == "library default"


# Ranking

@pytest.mark.parametrize("capacitance, first", [(0.31, "max_capacitance"), (0.29, "max_transition")])
def test_findings_ranked_by_relative_amount(tmp_path, capacitance, first):
    transition = SLEW * 1.1
    relative = (capacitance - RECEIVER2_LOAD) / RECEIVER2_LOAD
    print(f"\ncheck: max_capacitance {capacitance} pF passes by {relative:.2%} and A max_transition {transition:g} ns "
          f"by 10%, so {first} comes first, whatever the amounts in ns and pF")
    text = pin_limit(PRACTICAL.read_text(), "Y", "max_capacitance", capacitance)
    findings = lint_text(pin_limit(text, "A", "max_transition", transition), tmp_path)
    assert findings[0].limit == first
    relatives = [finding.relative for finding in findings]
    assert relatives == sorted(relatives, reverse=True)
    result = run_cli(tmp_path / "case.lib")
    listed = [line for line in result.stdout.splitlines() if FINDING_PHRASE in line]
    assert first in listed[0] and "% of the index" in listed[0]


def test_compressed_library(tmp_path):
    print("\ncheck: a gzip copy of the Practical Example gives the same finding")
    packed = tmp_path / "practical_example.lib.gz"
    with gzip.open(packed, "wt") as handle:
        handle.write(PRACTICAL.read_text())
    assert lint(packed) == lint(PRACTICAL)
    assert run_cli("--strict", packed).returncode == 1


# Garbled input

@pytest.mark.parametrize("name, message", [
    ("no_index.lib", "no_index__buf_1 Y timing from A cell_rise: no index_1 of its own or in template delay_2_2"),
    ("missing_index.lib",
     "missing_index__buf_1 Y timing from A cell_rise: no index_2 of its own or in template delay_2_2"),
    ("garbled_limit.lib", "garbled_limit__buf_1 Y max_capacitance: not a number: 0.1O"),
    ("garbled_index.lib", "garbled_index__buf_1 Y timing from A cell_rise index_2: not a list of numbers"),
    ("garbled_file.lib", "garbled_file.lib: does not parse"),
])
def test_garbled_library(name, message):
    print(f"\ncheck: {name} raises LintError naming the place, and the command exits 2")
    with pytest.raises(LintError, match=re.escape(message)):
        lint(CASES / name)
    result = run_cli(CASES / name)
    assert result.returncode == 2
    assert message in result.stderr


def test_unreadable_file(tmp_path):
    missing = tmp_path / "nokit.lib"
    print("\ncheck: a file that does not exist raises LintError, and the command exits 2")
    with pytest.raises(LintError, match="Liberty file not found"):
        lint(missing)
    result = run_cli(missing)
    assert result.returncode == 2
    assert "Liberty file not found" in result.stderr

    print("check: a folder in place of a file raises LintError")
    with pytest.raises(LintError, match="cannot be read"):
        lint(tmp_path)


# Command

def test_strict_exit_codes():
    print("\ncheck: --strict exits 1 on the Practical Example and prints the finding")
    result = run_cli("--strict", PRACTICAL)
    assert result.returncode == 1
    assert FINDING_PHRASE in result.stdout and "receiver_capacitance2" in result.stdout

    print("check: --strict exits 0 on a clean file")
    result = run_cli("--strict", THREE_STATE)
    assert result.returncode == 0
    assert "0 findings" in result.stdout

    print("check: without --strict a finding exits 0")
    assert run_cli(PRACTICAL).returncode == 0


# Written library

def test_written_library_clean():
    print(f"\ncheck: the written library {LIBRARY.relative_to(ROOT)} lints clean")
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run python3 -m emrix characterize --corner tt"
    assert lint(LIBRARY) == []
    assert run_cli("--strict", LIBRARY).returncode == 0


def test_written_library_dropped_receiver_point(tmp_path):
    print("\ncheck: the written library with the last load point of every receiver_capacitance2 table dropped "
          "gives a finding for every output, and its NLDM view none")
    text = LIBRARY.read_text()
    dropped = dropped_receiver_point(text)
    assert dropped != text
    findings = lint_text(dropped, tmp_path)
    assert {finding.kind for finding in findings} == {"receiver_capacitance2"}
    assert {finding.limit for finding in findings} == {"max_capacitance"}
    counted = sum(pin.max_capacitance is not None for cell in reader.read(LIBRARY).cells.values()
                  for pin in cell.pins.values())
    print(f"  {len(findings)} findings for {counted} outputs")
    assert len(findings) == counted
    assert lint_text(without_receivers(dropped), tmp_path) == []
