"""Kit and header tests"""

from pathlib import Path

import pytest

from emrix.kit import CORNERS, HEADER_ATTRIBUTES, Kit, KitError, read_header

WRITTEN = Path(__file__).resolve().parents[1] / "build" / "lib" / "tt"

# A small library with the header a shipped Liberty carries and one cell
HEADER = """library ("small_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    cell ("inv") {
        area : 1.0;
    }
}
"""

# name: (text replaced, replacement, words the message must hold)
GARBLED = {
    "unclosed_group": ("        tree_type : \"balanced_tree\";\n    }\n", "        tree_type : \"balanced_tree\";\n",
                       "does not parse"),
    "no_nom_voltage": ("    nom_voltage : 1.8;\n", "", "header lacks nom_voltage"),
    "no_operating_temperature": ("        temperature : 25.0;\n", "", "operating_conditions lacks temperature"),
    "two_operating_groups": ("    voltage_map(\"VPWR\", 1.8);\n",
                             "    operating_conditions (\"second\") {\n        voltage : 1.8;\n    }\n"
                             "    voltage_map(\"VPWR\", 1.8);\n",
                             "found 2"),
    "no_cell": ("    cell (\"inv\") {\n        area : 1.0;\n    }\n", "", "no cell group"),
    "text_nom_voltage": ("    nom_voltage : 1.8;\n", "    nom_voltage : high;\n", "nom_voltage"),
}


def test_shipped_header(kit):
    header = read_header(kit.shipped_liberty)
    print(f"{kit.shipped_liberty.name}: {header.vdd} V, {header.temperature} C, "
          f"operating_conditions {header.operating_name}")
    assert header.vdd == 1.8
    assert header.temperature == 25.0
    assert header.slew_derate == 1.0
    assert header.operating_name == "tt_025C_1v80"
    assert header.operating == {"voltage": 1.8, "process": 1.0, "temperature": 25.0, "tree_type": "balanced_tree"}

    # delay at 50%, slew between 20% and 80%, in crossing order
    assert header.thresholds("rise") == {"input": 0.5, "output": 0.5, "slew_first": 0.2, "slew_second": 0.8}
    assert header.thresholds("fall") == {"input": 0.5, "output": 0.5, "slew_first": 0.8, "slew_second": 0.2}


def test_kit_header_is_shipped_header(kit):
    print("Kit('tt').header() reads the shipped tt_025C_1v80 library")
    assert kit.shipped_liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.header() == read_header(kit.shipped_liberty)


def test_written_header_equals_shipped(kit):
    written = sorted(WRITTEN.glob("*.lib"))
    assert written, f"no library in {WRITTEN}; run python3 -m emrix characterize --corner tt first"
    shipped = read_header(kit.shipped_liberty)
    for path in written:
        header = read_header(path)
        print(f"{path.name}: {len(HEADER_ATTRIBUTES)} header attributes and operating_conditions "
              f"against {kit.shipped_liberty.name}")
        for name in HEADER_ATTRIBUTES:
            assert header.attributes[name] == shipped.attributes[name], \
                f"{name}: written {header.attributes[name]!r}, shipped {shipped.attributes[name]!r}"
        assert header.operating_name == shipped.operating_name
        assert header.operating == shipped.operating


def test_small_header_reads(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(HEADER)
    header = read_header(path)
    print(f"small.lib: the well-formed header reads, {header.vdd} V, {header.temperature} C")
    assert header.library == "small_tt_025C_1v80"
    assert header.vdd == 1.8
    assert header.voltage_map == {"VPWR": 1.8, "VGND": 0.0}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_header(tmp_path, case):
    old, new, words = GARBLED[case]
    assert old in HEADER, f"{case}: text to replace not in the small header"
    path = tmp_path / f"{case}.lib"
    path.write_text(HEADER.replace(old, new, 1))
    print(f"{case}: read_header raises KitError naming the file and '{words}'")
    with pytest.raises(KitError) as error:
        read_header(path)
    assert path.name in str(error.value)
    assert words in str(error.value)


def test_missing_header_file(tmp_path):
    path = tmp_path / "absent.lib"
    print("absent Liberty: read_header raises KitError")
    with pytest.raises(KitError, match="absent.lib: shipped Liberty not found"):
        read_header(path)


def test_unknown_kit():
    print("Kit('tt', name='nokit'): raises KitError")
    with pytest.raises(KitError, match="unknown kit nokit"):
        Kit("tt", name="nokit")


@pytest.mark.parametrize("corner", ["xx", "TT", ""])
def test_unknown_corner(corner):
    print(f"Kit({corner!r}): raises KitError")
    with pytest.raises(KitError, match="unknown corner"):
        Kit(corner)


def test_missing_kit_root(tmp_path):
    print("Kit with an absent root folder: raises KitError")
    with pytest.raises(KitError, match="not found"):
        Kit("tt", root=tmp_path / "absent")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("Kit with PDK_ROOT unset: raises KitError")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit("tt")


# corner: VDD, temperature and operating_conditions of its shipped header
CORNER_HEADERS = {
    "ss": (1.60, 100.0, "ss_100C_1v60"),
    "ff": (1.95, -40.0, "ff_n40C_1v95"),
}


@pytest.mark.parametrize("corner", sorted(CORNER_HEADERS))
def test_corner_header(corner):
    vdd, temperature, name = CORNER_HEADERS[corner]
    kit = Kit(corner)
    header = kit.header()
    print(f"Kit({corner!r}): section {kit.section}, {kit.shipped_liberty.name}: {header.vdd} V, "
          f"{header.temperature} C")
    assert kit.section == corner
    assert kit.shipped_liberty.name == f"sky130_fd_sc_hd__{name}.lib"
    assert header.vdd == vdd
    assert header.temperature == temperature
    assert header.operating_name == name
    assert header.operating["voltage"] == vdd
    assert header.operating["temperature"] == temperature
    assert header.voltage_map["VPWR"] == vdd
    assert header.thresholds("rise") == {"input": 0.5, "output": 0.5, "slew_first": 0.2, "slew_second": 0.8}


@pytest.mark.parametrize("corner", sorted(CORNER_HEADERS))
def test_corner_deck_takes_header(corner):
    from emrix import decks
    from emrix.cells import load_cell

    vdd, temperature, _ = CORNER_HEADERS[corner]
    kit = Kit(corner)
    cell = load_cell(Path(__file__).resolve().parents[1] / "cells" / "clkinv_8.toml")
    (arc,) = cell.timing_arcs()
    text = decks.arc_deck(arc, cell, kit, kit.header(), decks.Grid([0.1], [0.01]))
    print(f"{corner} clkinv_8 deck: section, temperature, supplies and the 50% level from the header")
    assert f'.lib "{kit.model_library}" {corner}\n' in text
    assert f".temp {temperature:g}\n" in text
    assert f"vvpwr VPWR 0 {vdd:g}\n" in text
    assert f"vvpb VPB 0 {vdd:g}\n" in text
    assert f"val={vdd / 2:g} " in text


def kit_tree(folder, corners):
    """A kit tree that holds the shipped Liberty files of the given corners alone."""
    shipped = Kit("tt").shipped_liberty.parent
    lib = folder / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    for corner in corners:
        name = f"sky130_fd_sc_hd__{CORNERS[corner][1]}.lib"
        (lib / name).symlink_to(shipped / name)
    return folder


def test_corner_missing_from_kit_tree(tmp_path):
    root = kit_tree(tmp_path / "sky130A", ["tt", "ff"])
    print("kit tree without the ss Liberty: Kit('ss') raises KitError, tt and ff still read")
    assert Kit("ff", root=root).header().vdd == 1.95
    with pytest.raises(KitError, match=r"corner ss has no shipped header: .*sky130_fd_sc_hd__ss_100C_1v60\.lib "
                                       r"not found"):
        Kit("ss", root=root)


def test_made_up_corner_without_header(monkeypatch):
    monkeypatch.setitem(CORNERS, "xx", ("tt", "xx_025C_1v80"))
    print("corner xx mapped to a header the kit does not ship: KitError")
    with pytest.raises(KitError, match=r"corner xx has no shipped header: .*xx_025C_1v80\.lib not found"):
        Kit("xx")


# name: (configuration text, words the error must hold)
FAILED_RUNS = {
    "wrong_kit": ('corner = "ss"\nkit = "nokit"\ncells = ["clkinv_8"]\n', "unknown kit nokit"),
    "made_up_corner": ('corner = "xx"\ncells = ["clkinv_8"]\n', "unknown corner xx"),
}


@pytest.mark.parametrize("case", sorted(FAILED_RUNS))
def test_characterize_refuses(tmp_path, capsys, case):
    from emrix.cli import main

    text, words = FAILED_RUNS[case]
    path = tmp_path / f"{case}.toml"
    path.write_text(text)
    status = main(["characterize", "--config", str(path), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"{case}: characterize exits {status}: {error.strip()}")
    assert status == 1
    assert words in error
    assert not (tmp_path / "build").exists()


def test_characterize_unknown_corner_configuration(tmp_path, monkeypatch, capsys):
    from emrix.cli import main

    monkeypatch.chdir(tmp_path)
    status = main(["characterize", "--corner", "xx"])
    error = capsys.readouterr().err
    print(f"--corner xx: characterize exits {status}: {error.strip()}")
    assert status == 1
    assert "configs/xx.toml not found" in error


def test_characterize_corner_without_header(tmp_path, monkeypatch, capsys):
    from emrix.cli import main

    kit_tree(tmp_path / "kit" / "sky130A", ["tt", "ff"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    build = tmp_path / "build"
    status = main(["characterize", "--corner", "ss", "--config", str(Path(__file__).resolve().parents[1] / "configs"
                                                                        / "ss.toml"), "--build", str(build)])
    error = capsys.readouterr().err
    print(f"--corner ss on a kit tree without the ss Liberty: characterize exits {status}: {error.strip()}")
    assert status == 1
    assert "corner ss has no shipped header" in error
    assert "sky130_fd_sc_hd__ss_100C_1v60.lib not found" in error
    assert not build.exists()
