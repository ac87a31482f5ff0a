"""OSDI modules in the cache key"""

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from emrix import decks
from emrix.runs import RunError, deck_key, included_files

CASES = Path(__file__).resolve().parent / "cases"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
PSP = KIT_ROOT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
NQS = KIT_ROOT / "libs.tech" / "ngspice" / "osdi" / "psp103_nqs.osdi"

# byte of the copied module that the tests change, well inside its code
CHANGED_OFFSET = 100_000


@dataclass
class ModuleKit:
    """Stand-in for a kit: only the OSDI modules that decks load."""

    osdi_modules: list


@pytest.fixture
def tree(tmp_path):
    """The OSDI deck beside a copy of the kit's PSP module, and the small model tree it reads."""
    shutil.copytree(CASES / "cache_tree", tmp_path / "cache_tree")
    folder = tmp_path / "ihp"
    folder.mkdir()
    shutil.copy(CASES / "ihp" / "osdi_deck.sp", folder / "deck.sp")
    shutil.copy(PSP, folder / "module.osdi")
    return folder


def flip_byte(path, offset):
    """Invert one byte of a file, keeping its size and its time stamp."""
    stamp = path.stat()
    data = bytearray(path.read_bytes())
    data[offset] ^= 0xFF
    path.write_bytes(bytes(data))
    os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert path.stat().st_size == stamp.st_size


def key(folder):
    return deck_key((folder / "deck.sp").read_text(), base=folder)


def test_module_is_an_included_file(tree):
    print("included_files: the pre_osdi module stands beside the model library and its include")
    found = included_files((tree / "deck.sp").read_text().splitlines(), tree)
    assert ((tree / "module.osdi").resolve(), "osdi") in found
    assert ((tree.parent / "cache_tree" / "lib" / "models.lib").resolve(), "tt") in found


def test_one_changed_byte_of_the_module_misses(tree):
    print(f"deck_key: one byte of a copy of psp103.osdi changed at offset {CHANGED_OFFSET} gives a new key")
    before = key(tree)
    flip_byte(tree / "module.osdi", CHANGED_OFFSET)
    after = key(tree)
    assert after != before

    print("deck_key: the same byte changed back gives the first key again")
    flip_byte(tree / "module.osdi", CHANGED_OFFSET)
    assert key(tree) == before


def test_missing_module_fails(tree):
    print("deck_key: a pre_osdi line naming no file raises RunError")
    (tree / "module.osdi").unlink()
    with pytest.raises(RunError, match="OSDI module"):
        key(tree)


def test_osdi_line_without_pre_counts_too(tree):
    print("deck_key: a plain osdi line, as in the kit's .spiceinit, is followed as well")
    text = (tree / "deck.sp").read_text().replace("pre_osdi", "osdi")
    before = deck_key(text, base=tree)
    flip_byte(tree / "module.osdi", CHANGED_OFFSET)
    assert deck_key(text, base=tree) != before


def test_rendered_deck_loads_every_module_first():
    print("with_osdi: both PSP modules load in a control block right after the title line")
    kit = ModuleKit([PSP, NQS])
    text = decks.with_osdi("* title\n.lib models.lib tt\n.end\n", kit)
    lines = text.splitlines()
    assert lines[:5] == ["* title", ".control", f"pre_osdi {PSP}", f"pre_osdi {NQS}", ".endc"]
    assert lines[5] == ".lib models.lib tt"


def test_kit_without_modules_keeps_its_deck_text():
    print("with_osdi: a kit without OSDI modules keeps the deck text, and so its cache keys")
    text = "* title\n.lib models.lib tt\n.end\n"
    assert decks.with_osdi(text, ModuleKit([])) == text
    assert decks.with_osdi(text, object()) == text


def test_rendered_deck_key_follows_the_module(tmp_path):
    print("deck_key: a deck rendered for a kit with a copied module misses after one changed byte")
    module = tmp_path / "psp103.osdi"
    shutil.copy(PSP, module)
    text = decks.with_osdi("* title\nvsupply vdd 0 1.2\nrload vdd 0 1k\n.end\n", ModuleKit([module]))
    before = deck_key(text, base=tmp_path)
    flip_byte(module, CHANGED_OFFSET)
    assert deck_key(text, base=tmp_path) != before
