"""Cache key and run failure tests"""

import os
import shutil
from pathlib import Path

import pytest

from emrix.decks import template
from emrix.runs import Runner, RunError, deck_key, included_files, parse_output

CASES = Path(__file__).resolve().parent / "cases"

GOOD_NFET = "sky130_fd_pr__nfet_01v8"
ABSENT_NFET = "sky130_fd_pr__nfet_absent"


@pytest.fixture
def tree(tmp_path):
    """A copy of the small model tree that a test may change."""
    return shutil.copytree(CASES / "cache_tree", tmp_path / "tree")


def key(tree, options=""):
    return deck_key((tree / "deck.sp").read_text(), options, base=tree)


def change_byte(path, old, new, hold_stamp=False):
    """Replace one byte of a file, keeping its size."""
    data = path.read_bytes()
    assert data.count(old) == 1, f"{path.name}: {old!r} is not there once"
    stamp = path.stat()
    path.write_bytes(data.replace(old, new))
    assert path.stat().st_size == stamp.st_size

    # Set the stamp explicitly, because a coarse file clock may or may not move it
    if hold_stamp:
        os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    else:
        os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns + 1_000_000_000))


def inverter(kit, nfet=GOOD_NFET, target="0.9"):
    fields = {"model_library": kit.model_library, "nfet": nfet, "target": target}
    return template("inverter.sp", CASES / "failing_run").substitute(fields)


def test_included_files_follow_sections(tree):
    print("deck.sp: tt section reads a.spice and b.spice two levels down, not the ss file")
    found = included_files((tree / "deck.sp").read_text().splitlines(), tree)
    assert found == [
        ((tree / "lib" / "models.lib").resolve(), "tt"),
        ((tree / "lib" / "sub" / "a.spice").resolve(), None),
        ((tree / "deeper" / "b.spice").resolve(), None),
    ]


def test_key_equal_for_identical_inputs(tree, tmp_path):
    print("deck_key: equal for the same deck, files and options, also from a copy of the tree")
    assert key(tree) == key(tree)
    assert key(tree, "reltol=1e-4") == key(tree, "reltol=1e-4")
    copy = shutil.copytree(CASES / "cache_tree", tmp_path / "copy")
    assert key(copy) == key(tree)


def test_key_changes_with_deck_text(tree):
    text = (tree / "deck.sp").read_text()
    changed = text.replace("rload vdd 0 1k", "rload vdd 0 2k")
    assert changed != text and len(changed) == len(text)
    print("deck_key: changes for one byte of the deck text")
    assert deck_key(changed, "", base=tree) != deck_key(text, "", base=tree)


def test_key_changes_two_levels_down(tree):
    before = key(tree)
    change_byte(tree / "deeper" / "b.spice", b"second_level = 2", b"second_level = 3")
    print("deck_key: changes for one byte in b.spice, included two levels down")
    assert key(tree) != before


def test_key_changes_two_levels_down_same_stamp(tree):
    before = key(tree)
    change_byte(tree / "deeper" / "b.spice", b"second_level = 2", b"second_level = 3", hold_stamp=True)
    print("deck_key: changes for one byte in b.spice with its size and time stamp held")
    assert key(tree) != before, "key taken from a digest remembered for the old bytes"


def test_key_unchanged_for_other_section(tree):
    before = key(tree)
    change_byte(tree / "lib" / "ss" / "c.spice", b"slow_only = 3", b"slow_only = 4")
    print("deck_key: unchanged for one byte in c.spice, which only the ss section reads")
    assert key(tree) == before


def test_key_changes_with_options(tree):
    print("deck_key: changes with the option string, in both directions of a change")
    assert key(tree, "") != key(tree, "reltol=1e-4")
    assert key(tree, "reltol=1e-4") != key(tree, "reltol=1e-5")
    assert key(tree, "reltol=1e-5") != key(tree, "reltol=1e-4")


def test_missing_include(tree):
    missing = (tree / "deeper" / "b.spice").resolve()
    missing.unlink()
    print("deck_key: b.spice removed, raises RunError naming it")
    with pytest.raises(RunError) as error:
        key(tree)
    assert str(missing) in str(error.value)


def test_missing_model_library(tree):
    missing = (tree / "lib" / "models.lib").resolve()
    missing.unlink()
    print("deck_key: models.lib removed, raises RunError naming it")
    with pytest.raises(RunError) as error:
        key(tree)
    assert str(missing) in str(error.value)


def test_missing_section(tree):
    text = (tree / "deck.sp").read_text().replace('"lib/models.lib" tt', '"lib/models.lib" ff')
    print("deck_key: a section the library lacks raises RunError")
    with pytest.raises(RunError, match="no .lib section ff"):
        deck_key(text, "", base=tree)


def test_good_run_is_cached(kit, tmp_path):
    text = inverter(kit)
    runner = Runner(build=tmp_path, jobs=1)
    run_key = deck_key(text)
    assert not runner.is_cached(run_key)
    print("inverter deck with the kit's nfet: one point with two measures and a waveform, then cached")
    result = runner.run([("inverter", text)])["inverter"]
    points = result["points"]
    assert len(points) == 1
    assert sorted(points[0]["values"]) == ["cell_delay", "transition"]
    assert all(value > 0 for value in points[0]["values"].values())
    assert points[0]["wave"].shape[1] == 3
    assert runner.is_cached(run_key)


def test_absent_model_fails(kit, tmp_path):
    text = inverter(kit, nfet=ABSENT_NFET)
    runner = Runner(build=tmp_path, jobs=1)
    run_key = deck_key(text)
    print(f"inverter deck with {ABSENT_NFET}: raises RunError and leaves no cache entry")
    with pytest.raises(RunError) as error:
        runner.run([("absent_model", text)])
    assert not runner.is_cached(run_key)

    # find the cause in the log of the kept run folder
    folders = sorted((tmp_path / "runs").glob("run-*"))
    assert len(folders) == 1, f"{len(folders)} run folders kept"
    assert str(folders[0]) in str(error.value)
    log = (folders[0] / "ngspice.log").read_text()
    assert f"unknown subckt: xmn y a 0 0 {ABSENT_NFET}" in log
    print(f"  {folders[0].name}/ngspice.log names {ABSENT_NFET}")


def test_failed_measure_fails(kit, tmp_path):
    text = inverter(kit, target="2.5")
    runner = Runner(build=tmp_path, jobs=1)
    run_key = deck_key(text)
    print("inverter deck measuring a crossing at 2.5 V above VDD: raises RunError and leaves no cache entry")
    with pytest.raises(RunError) as error:
        runner.run([("failed_measure", text)])
    assert "cell_delay" in str(error.value) and "out of interval" in str(error.value)
    assert not runner.is_cached(run_key)
    print("  RunError names the failed measure cell_delay")


def test_state_lines_of_an_operating_point_deck(tmp_path):
    print("state lines: index and values of each operating point; garbled ones raise")
    text = "EMRIX_STATE 0 A=0 TE_B=1.8 supply_current=-7.87872E-12\nEMRIX_STATE 1 A=1.8 TE_B=1.8 supply_current=-9.3E-12\n"
    points = parse_output(text, tmp_path)
    assert points == [{"index": 0, "values": {"A": 0.0, "TE_B": 1.8, "supply_current": -7.87872e-12}},
                      {"index": 1, "values": {"A": 1.8, "TE_B": 1.8, "supply_current": -9.3e-12}}]
    for garbled in ("EMRIX_STATE 0.5 A=0 supply_current=-7.9E-12", "EMRIX_STATE 0 A= supply_current=-7.9E-12",
                    "EMRIX_STATE 0 A=0 supply_current=-7.9E-1x", "Total analysis time (seconds) = 0.1"):
        print(f"  {garbled}")
        with pytest.raises(RunError):
            parse_output(garbled, tmp_path)


def test_operating_point_fails_only_when_every_homotopy_fails(tmp_path):
    state = "EMRIX_STATE 0 A1=0 supply_current=-3.4972E-15\n"
    print("operating point: a failed gmin stepping that a later homotopy completes passes")
    for steps in ("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n",
                  "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                  "Note: Source stepping completed\n"):
        assert parse_output(steps + state, tmp_path) == [{"index": 0, "values": {"A1": 0.0,
                                                                                "supply_current": -3.4972e-15}}]

    # source stepping is the last homotopy before the transient fallback, whose state can be wrong
    print("operating point: a failed source stepping raises")
    with pytest.raises(RunError, match="source stepping failed"):
        parse_output("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                     "Warning: source stepping failed\nNote: Transient op started\n" + state, tmp_path)
