"""OSDI modules in the cache key"""

import os
import shutil
from pathlib import Path

import pytest

from emrix import decks
from emrix.cells import load_cell
from emrix.kit import Kit, KitError, kit_form
from emrix.runs import RunError, deck_key, included_files

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
PSP = KIT_ROOT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
NQS = KIT_ROOT / "libs.tech" / "ngspice" / "osdi" / "psp103_nqs.osdi"

# byte of the copied module that the tests change, well inside its code
CHANGED_OFFSET = 100_000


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


def ihp_kit(tmp_path, module=None):
    """The sg13g2 kit at typ, its first OSDI module replaced by a copy when given one."""
    form = kit_form("sg13g2_stdcell")
    if module is not None:
        form["osdi"] = [str(module)] + form["osdi"][1:]
    return Kit("typ", form=form, build=tmp_path)


def test_kit_deck_lines_load_every_module_first(tmp_path):
    print("model_lines: both PSP modules load bare in a control block before the model library")
    lines = ihp_kit(tmp_path).model_lines().splitlines()
    assert lines[:4] == [".control", f"pre_osdi {PSP}", f"pre_osdi {NQS}", ".endc"]
    assert lines[4].startswith(".lib ") and lines[4].endswith(" mos_tt")


def test_kit_without_modules_has_no_control_block(tmp_path):
    print("model_lines: the hd kit loads no module, so its decks keep their text")
    lines = Kit("tt", form=kit_form("sky130_fd_sc_hd"), build=tmp_path).model_lines().splitlines()
    assert lines[0].startswith(".lib ")
    assert all(not line.lower().startswith((".control", "pre_osdi")) for line in lines)


def test_missing_kit_module_fails(tmp_path):
    print("model_lines: a kit naming an OSDI module that is not there raises KitError")
    with pytest.raises(KitError, match="OSDI module"):
        ihp_kit(tmp_path, tmp_path / "absent.osdi").model_lines()


def test_rendered_deck_key_follows_the_module(tmp_path):
    print("deck_key: an arc deck of sg13g2_inv_8 rendered with a copied module misses after one changed byte")
    module = tmp_path / "psp103.osdi"
    shutil.copy(PSP, module)
    kit = ihp_kit(tmp_path, module)
    cell = load_cell(CELLS / "sg13g2_inv_8.toml", kit.supplies)
    [arc] = cell.timing_arcs()
    grid = decks.Grid([0.0186, 0.0966, 0.174], [0.001, 0.1872, 0.312])
    text = decks.arc_deck(arc, cell, kit, kit.header(), grid)
    assert f"pre_osdi {module}" in text.splitlines()
    before = deck_key(text)
    flip_byte(module, CHANGED_OFFSET)
    assert deck_key(text) != before
