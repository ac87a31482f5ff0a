"""Kit ngspice initialisation"""

import os
import tomllib

import pytest

from emrix.kit import KIT_FOLDER, Kit, KitError, kit_form
from emrix.runs import NO_INIT, Runner, RunError, deck_key, init_text
from spice import run

# Sets hsa to 1 when ngspice runs in HSPICE compatibility mode for all devices
BEHAVIOR_PROBE = """
v1 a 0 1
r1 a 0 1k
.control
op
let hsa = 0
if $?ngbehavior
  if $ngbehavior eq hsa
    let hsa = 1
  end
end
echo "EMRIX_POINT 0 rise 0 0 hsa=$&hsa"
.endc
.end
"""


def probe(models):
    return "* ngbehavior probe\n" + models + BEHAVIOR_PROBE


def behavior(tmp_path, deck, name):
    result = Runner(build=tmp_path / name, jobs=1).run([(name, deck)])[name]
    return result["points"][0]["values"]["hsa"]


def test_kit_files_name_the_spinit():
    print("hd and hdll kit files: ngspice_init is libs.tech/ngspice/spinit under the sky130A root")
    for name in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        form = tomllib.loads((KIT_FOLDER / f"{name}.toml").read_text())
        assert form["ngspice_init"] == "libs.tech/ngspice/spinit"
        kit = Kit("tt", name)
        assert kit.ngspice_init == kit.root / "libs.tech" / "ngspice" / "spinit"
        assert "ngbehavior=hsa" in kit.ngspice_init.read_text()


def test_deck_with_kit_init_runs_in_hsa(kit, tmp_path):
    print("Runner: a deck with the hd kit's model lines runs with ngbehavior=hsa")
    assert behavior(tmp_path, probe(kit.model_lines()), "kit_init") == 1.0


def test_deck_without_init_runs_plain(tmp_path):
    print("Runner: a deck that names no initialisation runs without hsa")
    assert behavior(tmp_path, probe("* no models"), "no_init") == 0.0


def test_home_spiceinit_cannot_leak(kit, tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(home))
    print(f"HOME and SPICE_USERINIT_DIR hold a .spiceinit with hsa: a deck without init still runs plain")
    assert behavior(tmp_path, probe("* no models"), "home_leak") == 0.0

    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    print("HOME's .spiceinit sets ps: a deck with the kit's init still runs in hsa")
    assert behavior(tmp_path, probe(kit.model_lines()), "home_kit") == 1.0


def test_kit_without_init_names_none(kit):
    form = kit_form("sky130_fd_sc_hd")
    del form["ngspice_init"]
    plain = Kit("tt", form=form)
    print(f"kit form without ngspice_init: model lines {plain.model_lines()!r}")
    assert plain.ngspice_init is None
    assert "ngspice_init" not in plain.model_lines()
    assert init_text(plain.model_lines()) == NO_INIT


def test_missing_init_file_fails(tmp_path):
    form = kit_form("sky130_fd_sc_hd")
    form["ngspice_init"] = str(tmp_path / "absent" / "spinit")
    kit = Kit("tt", form=form)
    print("kit form naming an absent init file: model_lines raises KitError naming it")
    with pytest.raises(KitError, match=r"names ngspice_init .*absent/spinit, which is not found"):
        kit.model_lines()


def test_deck_naming_missing_init_fails(tmp_path):
    deck = probe(f'* ngspice_init "{tmp_path / "absent"}"')
    print("deck naming an absent init file: deck_key and the runner raise RunError")
    with pytest.raises(RunError, match="ngspice initialisation file .*absent not found"):
        deck_key(deck)
    with pytest.raises(RunError, match="ngspice initialisation file .*absent not found"):
        Runner(build=tmp_path / "build", jobs=1).run([("absent", deck)])


def test_deck_naming_two_inits_fails(kit, tmp_path):
    other = tmp_path / "other_spinit"
    other.write_text("set ngbehavior=ps\n")
    deck = probe(kit.model_lines() + f'\n* ngspice_init "{other}"')
    print("deck naming two init files: RunError")
    with pytest.raises(RunError, match="names 2 ngspice initialisation files"):
        deck_key(deck)


def init_copy(kit, tmp_path):
    copy = tmp_path / "spinit"
    copy.write_text(kit.ngspice_init.read_text())
    return copy


def test_key_changes_with_init_text(kit, tmp_path):
    copy = init_copy(kit, tmp_path)
    deck = probe(f'* ngspice_init "{copy}"')
    before = deck_key(deck)
    copy.write_text(copy.read_text().replace("ngbehavior=hsa", "ngbehavior=hs "))
    print("init file edited from hsa to hs at the same path: key changes")
    assert deck_key(deck) != before


def test_key_unchanged_without_init_change(kit, tmp_path):
    copy = init_copy(kit, tmp_path)
    deck = probe(f'* ngspice_init "{copy}"')
    before = deck_key(deck)
    stamp = copy.stat()
    copy.write_text(copy.read_text())
    os.utime(copy, ns=(stamp.st_atime_ns, stamp.st_mtime_ns + 1_000_000_000))
    print("init file rewritten with the same text and a new stamp: key unchanged")
    assert deck_key(deck) == before


def test_key_differs_from_plain_deck(kit):
    plain = probe("\n".join(line for line in kit.model_lines().splitlines() if "ngspice_init" not in line))
    print("the same deck with and without the kit's init line: keys differ")
    assert deck_key(probe(kit.model_lines())) != deck_key(plain)


def test_cached_plain_result_is_not_reused(kit, tmp_path):
    copy = init_copy(kit, tmp_path)
    deck = probe(f'* ngspice_init "{copy}"')
    runner = Runner(build=tmp_path / "build", jobs=1)
    first = runner.run([("probe", deck)])["probe"]["points"][0]["values"]["hsa"]
    copy.write_text("* plain\n")
    second = runner.run([("probe", deck)])["probe"]["points"][0]["values"]["hsa"]
    print(f"same deck, init changed from the kit's to empty: hsa {first} then {second}, "
          f"{runner.hits} cached, {runner.misses} simulated")
    assert (first, second) == (1.0, 0.0)
    assert (runner.hits, runner.misses) == (0, 2)


def test_hand_set_deck_runs_with_kit_init(tmp_path):
    print("tests/spice.run: a hand-set deck gets the hd kit's init unless told otherwise")
    text = probe("* no models").replace('echo "EMRIX_POINT 0 rise 0 0 hsa=$&hsa"', 'echo "hsa = $&hsa"')
    assert run(text, tmp_path / "kit", ["hsa"]) == {"hsa": 1.0}
    assert run(text, tmp_path / "plain", ["hsa"], init=NO_INIT) == {"hsa": 0.0}


def test_mode_moves_pfet_current(tmp_path):
    deck = """* pfet_01v8_hvt of l=0.18 as in the hdll netlist, at ss
{models}
xp d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
vd d 0 -1.8
vg g 0 -1.8
.control
op
let current = i(vd)
echo "EMRIX_POINT 0 fall 0 0 drain_current=$&current"
.endc
.end
"""
    lines = Kit("ss").model_lines()
    plain_lines = "\n".join(line for line in lines.splitlines() if "ngspice_init" not in line)
    results = Runner(build=tmp_path, jobs=1).run([("kit", deck.format(models=lines)),
                                                  ("plain", deck.format(models=plain_lines))])
    kit_mode, plain = (results[name]["points"][0]["values"]["drain_current"] for name in ("kit", "plain"))
    change = kit_mode / plain - 1
    print(f"pfet_01v8_hvt w=1 l=0.18 at ss, drain current with the kit's init {kit_mode * 1e6:.3f} uA, "
          f"plain {plain * 1e6:.3f} uA, {change * 100:+.2f}%")
    assert abs(change) > 0.05
