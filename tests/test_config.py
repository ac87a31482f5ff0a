"""Run configuration tests"""

from argparse import Namespace
from pathlib import Path

import pytest

from emrix.characterize import ConfigError, library_folder, load_config, proof_setup, run_name

ROOT = Path(__file__).resolve().parents[1]
HD_KIT = ROOT / "configs" / "kits" / "sky130_fd_sc_hd.toml"

BASE = f"""corner = "ss"
cells = ["clkinv_8", "a221oi_1", "ebufn_2"]
ccs_left_out = ["a221oi_1__C1_Y_A10_A21_B10_B20"]

[kit]
file = "{HD_KIT}"

[grid.clkinv_8]
extra_slews = [0.45, 1.0]
"""

SAMPLE = """base = "base.toml"
name = "ss_sample"
cells = ["clkinv_8", "ebufn_2"]
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def arguments(**given):
    fields = {"corner": None, "config": None, "cells": None, "lib": None, "build": "build"}
    fields.update(given)
    return Namespace(**fields)


def test_sample_takes_grid_of_base(tmp_path):
    write(tmp_path, "base.toml", BASE)
    config = load_config(write(tmp_path, "sample.toml", SAMPLE))
    print(f"sample: {config['cells']} at {config['corner']}, written as {run_name(config)}")
    assert config["corner"] == "ss"
    assert config["cells"] == ["clkinv_8", "ebufn_2"]
    assert config["grid"]["clkinv_8"]["extra_slews"] == [0.45, 1.0]

    # groups of cells outside the sample leave the list
    assert config["ccs_left_out"] == []
    assert run_name(config) == "ss_sample"
    assert library_folder("build", config) == Path("build/lib/sky130_fd_sc_hd/ss_sample")


def test_folder_defaults_to_corner(tmp_path):
    config = load_config(write(tmp_path, "base.toml", BASE))
    print(f"no name: the library goes to {library_folder('build', config)}")
    assert library_folder("build", config) == Path("build/lib/sky130_fd_sc_hd/ss")


def test_shipped_samples_stay_apart():
    for corner in ("ss", "ff"):
        full = load_config(ROOT / "configs" / f"{corner}.toml")
        sample = load_config(ROOT / "configs" / f"{corner}_sample.toml")
        print(f"{corner}: full run in {run_name(full)}, sample {sample['cells']} in {run_name(sample)}")
        assert run_name(full) == corner
        assert run_name(sample) == f"{corner}_sample"
        assert sample["cells"] == ["clkinv_8", "nor3b_4", "ebufn_2"]
        assert sample["grid"] == full["grid"]
        assert sample.get("options") == full.get("options")


# name: (sample text, words the message must hold)
BAD_SAMPLES = {
    "own_grid": (SAMPLE + "[grid.clkinv_8]\nextra_slews = [0.2]\n", "sets only"),
    "own_corner": (SAMPLE + 'corner = "ff"\n', "sets only"),
    "no_name": (SAMPLE.replace('name = "ss_sample"\n', ""), "name of its own"),
    "name_of_base": (SAMPLE.replace('"ss_sample"', '"ss"'), "name of its own"),
    "cell_outside": (SAMPLE.replace('"ebufn_2"', '"fa_2"'), "not in its base"),
    "missing_base": (SAMPLE.replace('"base.toml"', '"absent.toml"'), "absent.toml not found"),
    "name_with_slash": (SAMPLE.replace('"ss_sample"', '"../ss"'), "not a plain folder name"),
    "garbled": (SAMPLE.replace('"ebufn_2"]', '"ebufn_2"'), "sample.toml"),
}


@pytest.mark.parametrize("case", sorted(BAD_SAMPLES))
def test_bad_sample(tmp_path, case):
    text, words = BAD_SAMPLES[case]
    write(tmp_path, "base.toml", BASE)
    path = write(tmp_path, "sample.toml", text)
    print(f"{case}: load_config raises ConfigError with '{words}'")
    with pytest.raises(ConfigError, match=words.replace(".", r"\.")):
        load_config(path)


def test_base_of_base(tmp_path):
    write(tmp_path, "first.toml", BASE)
    write(tmp_path, "base.toml", 'base = "first.toml"\nname = "middle"\n')
    path = write(tmp_path, "sample.toml", SAMPLE)
    print("a base that names a base: ConfigError")
    with pytest.raises(ConfigError, match="names a base of its own"):
        load_config(path)


def test_typed_supply_refused(tmp_path):
    path = write(tmp_path, "typed.toml", BASE.replace('corner = "ss"\n', 'corner = "ss"\nvdd = 1.6\ntemp = 100\n'))
    print("VDD and temperature typed into a configuration: ConfigError")
    with pytest.raises(ConfigError, match="unknown keys"):
        load_config(path)


def test_proof_reads_own_folder(tmp_path):
    write(tmp_path, "base.toml", BASE)
    sample = write(tmp_path, "sample.toml", SAMPLE)
    build = tmp_path / "build"
    folder = build / "lib" / "sky130_fd_sc_hd"
    (folder / "ss").mkdir(parents=True)
    (folder / "ss" / "full.lib").write_text("")
    print("proof_setup: the sample's proofs read build/lib/sky130_fd_sc_hd/ss_sample, never .../ss")
    with pytest.raises(ConfigError, match="no written library in .*ss_sample"):
        proof_setup(arguments(config=str(sample), build=str(build)))

    (folder / "ss_sample").mkdir()
    (folder / "ss_sample" / "sample.lib").write_text("")
    config, library = proof_setup(arguments(config=str(sample), build=str(build)))
    assert Path(library) == folder / "ss_sample" / "sample.lib"
    assert config["corner"] == "ss"

    # the full configuration keeps the corner's folder
    config, library = proof_setup(arguments(config=str(tmp_path / "base.toml"), build=str(build)))
    assert Path(library) == folder / "ss" / "full.lib"


def test_corner_against_configuration(tmp_path):
    write(tmp_path, "base.toml", BASE)
    sample = write(tmp_path, "sample.toml", SAMPLE)
    print("--corner ff with an ss configuration: ConfigError")
    with pytest.raises(ConfigError, match="for corner ss, not ff"):
        proof_setup(arguments(config=str(sample), corner="ff"))


def test_write_leaves_hard_links(tmp_path):
    from emrix.characterize import write_new

    path = tmp_path / "library.lib"
    path.write_text("old")
    (tmp_path / "linked.lib").hardlink_to(path)
    write_new(path, "new")
    print("write_new: the written file is new and a hard link to the old one keeps the old text")
    assert path.read_text() == "new"
    assert (tmp_path / "linked.lib").read_text() == "old"
    assert not (tmp_path / "library.lib.part").exists()


CASE = '{ group = "a221oi_1__B1_Y_A10_A20_B21_C10", edge = "rise", slew = 0.2152, load = 0.0005687 }'


def test_receiver_cases_follow_their_cells(tmp_path):
    print("receiver cases: a sample keeps the cases of its own cells only")
    write(tmp_path, "base.toml", BASE.replace("[kit]", f"receiver_cases = [{CASE}]\n\n[kit]"))
    config = load_config(tmp_path / "base.toml")
    assert config["receiver_cases"][0]["slew"] == 0.2152
    assert load_config(write(tmp_path, "sample.toml", SAMPLE))["receiver_cases"] == []


@pytest.mark.parametrize("case, message", [
    ('{ group = "a221oi_1__B1_Y_A10_A20_B21_C10", edge = "rise", slew = 0.2152 }', "needs exactly"),
    ('{ group = "a221oi_1__B1_Y_A10_A20_B21_C10", edge = "up", slew = 0.2152, load = 0.0005687 }', "rise or fall"),
    ('{ group = "a221oi_1__B1_Y_A10_A20_B21_C10", edge = "rise", slew = -0.2, load = 0.0005687 }', "positive"),
    ('{ group = "a221oi_1__B1_Y_A10_A20_B21_C10", edge = "rise", slew = 0.2152, load = "light" }', "positive"),
])
def test_bad_receiver_case(tmp_path, case, message):
    print(f"receiver cases: {message}")
    write(tmp_path, "base.toml", BASE.replace("[kit]", f"receiver_cases = [{case}]\n\n[kit]"))
    with pytest.raises(ConfigError, match=message):
        load_config(tmp_path / "base.toml")
