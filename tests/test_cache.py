"""Cache key and hit counts on a small kit tree"""

import shutil
from pathlib import Path

import pytest

from emrix import bench
from emrix.decks import DeckTemplate
from emrix.runs import Runner, RunError, deck_key, included_files

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def tree(tmp_path):
    """A copy of the small kit that a test may change."""
    return shutil.copytree(CASES / "cache_kit", tmp_path / "kit")


def models(tree):
    return tree / "libs.tech" / "combined" / "models.lib"


def deck(tree, section="tt"):
    text = (tree / "deck.sp").read_text()
    return DeckTemplate(text).substitute({"model_library": models(tree), "section": section})


def counts(runner, text):
    """Hits and misses of one run of the deck, as the runner counted them from the cache."""
    hits, misses = runner.hits, runner.misses
    result = runner.run([("load", text)])["load"]
    return runner.hits - hits, runner.misses - misses, result["points"][0]["values"]["current"]


def test_section_follows_two_levels_up(tree):
    found = [path for path, _ in included_files(deck(tree).splitlines(), ".")]
    print("included_files: the tt section reads corners/tt.spice and parts/load_tt.spice two levels up")
    assert found == [models(tree).resolve(), (tree / "libs.tech/combined/corners/tt.spice").resolve(),
                     (tree / "libs.tech/parts/load_tt.spice").resolve()]
    assert (tree / "libs.tech/parts/load_ss.spice").resolve() not in found


def test_missing_include_two_levels_up_fails(tree):
    missing = (tree / "libs.tech/parts/load_tt.spice").resolve()
    missing.unlink()
    print("deck_key: load_tt.spice removed, raises RunError naming it")
    with pytest.raises(RunError, match="included file .*load_tt.spice not found"):
        deck_key(deck(tree))
    print("deck_key: the ss section, which does not read it, still has a key")
    assert deck_key(deck(tree, "ss"))


def test_hits_and_misses_of_the_three_cases(tree, tmp_path):
    runner = Runner(build=tmp_path / "build", jobs=1)
    text = deck(tree)
    print("cache: first run of the tt deck misses, the second hits")
    assert counts(runner, text)[:2] == (0, 1)
    hits, misses, current = counts(runner, text)
    assert (hits, misses) == (1, 0)
    assert current == pytest.approx(1.8e-3)

    print("cache: one comment byte of load_tt.spice, read two levels up by tt, makes the deck miss")
    path = tree / "libs.tech/parts/load_tt.spice"
    position, old, _ = bench.change_one_byte(path)
    assert counts(runner, text)[:2] == (0, 1)
    bench.restore_byte(path, position, old)

    print("cache: one comment byte of load_ss.spice, read only by ss, leaves the deck hitting")
    bench.change_one_byte(tree / "libs.tech/parts/load_ss.spice")
    hits, misses, current = counts(runner, text)
    assert (hits, misses) == (1, 0)

    print("cache: the ss deck reads the 2 kOhm load, a second simulation of the section")
    assert counts(runner, deck(tree, "ss"))[1:] == (1, pytest.approx(0.9e-3))


def test_change_one_byte_keeps_size(tree):
    path = tree / "libs.tech/parts/load_tt.spice"
    before = path.read_bytes()
    position, old, new = bench.change_one_byte(path)
    after = path.read_bytes()
    print(f"change_one_byte: {old!r} to {new!r} at byte {position}, size kept, one byte differs")
    assert len(after) == len(before)
    assert sum(first != second for first, second in zip(before, after)) == 1
    bench.restore_byte(path, position, old)
    assert path.read_bytes() == before
    path.write_text(".param rload_value = 1k\n")
    with pytest.raises(bench.BenchError, match="no comment line"):
        bench.change_one_byte(path)
