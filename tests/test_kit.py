"""Kit and header tests"""

from pathlib import Path

import pytest

from emrix.kit import HEADER_ATTRIBUTES, Kit, KitError, kit_form, read_header

WRITTEN = Path(__file__).resolve().parents[1] / "build" / "lib" / "sky130_fd_sc_hd" / "tt"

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
        name = Path(kit_form("sky130_fd_sc_hd")["corners"][corner]["header"]).name
        (lib / name).symlink_to(shipped / name)
    return folder


def test_corner_missing_from_kit_tree(tmp_path):
    root = kit_tree(tmp_path / "sky130A", ["tt", "ff"])
    print("kit tree without the ss Liberty: Kit('ss') raises KitError, tt and ff still read")
    assert Kit("ff", root=root).header().vdd == 1.95
    with pytest.raises(KitError, match=r"corner ss has no shipped header: .*sky130_fd_sc_hd__ss_100C_1v60\.lib "
                                       r"not found"):
        Kit("ss", root=root)


def test_made_up_corner_without_header():
    form = kit_form("sky130_fd_sc_hd")
    form["corners"] = {**form["corners"], "xx": {"section": "tt",
                                                 "header": "libs.ref/sky130_fd_sc_hd/lib/xx_025C_1v80.lib"}}
    print("corner xx mapped to a header the kit does not ship: KitError")
    with pytest.raises(KitError, match=r"corner xx has no shipped header: .*xx_025C_1v80\.lib not found"):
        Kit("xx", form=form)


# name: (configuration text, words the error must hold)
HD_KIT = Path(__file__).resolve().parents[1] / "configs" / "kits" / "sky130_fd_sc_hd.toml"
FAILED_RUNS = {
    "wrong_kit": ('corner = "ss"\ncells = ["clkinv_8"]\n[kit]\nfile = "nokit.toml"\n', "nokit.toml not found"),
    "made_up_corner": (f'corner = "xx"\ncells = ["clkinv_8"]\n[kit]\nfile = "{HD_KIT}"\n', "unknown corner xx"),
    "no_kit": ('corner = "tt"\ncells = ["clkinv_8"]\n', "missing kit"),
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


def test_kit_table_replaces_root(tmp_path):
    from emrix.kit import read_form

    copy = tmp_path / "copy"
    copy.mkdir()
    form = read_form({"file": HD_KIT.name, "root": str(copy)}, HD_KIT.parent)
    print(f"[kit] with file and root: root {form['root']}, the rest from {HD_KIT.name}")
    assert form["root"] == str(copy)
    assert form["library"] == "sky130_fd_sc_hd"
    with pytest.raises(KitError, match="corner tt has no shipped header"):
        Kit("tt", form=form)


def test_relative_root_is_taken_from_project_root(tmp_path, monkeypatch):
    shipped = Kit("tt").shipped_liberty
    folder = tmp_path / "copies" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    (folder / shipped.name).symlink_to(shipped)
    monkeypatch.chdir(tmp_path)
    form = kit_form("sky130_fd_sc_hd")
    form["root"] = "copies/sky130A"
    kit = Kit("tt", form=form)
    print(f"relative root copies/sky130A: {kit.root}")
    assert kit.root == tmp_path / "copies" / "sky130A"
    assert kit.model_library == tmp_path / "copies" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def test_deck_lines_of_the_kit(kit):
    print("hd kit: the .lib line and four supply sources in deck order")
    assert kit.model_lines() == f'.lib "{kit.model_library}" tt\n* ngspice_init "{kit.ngspice_init}"'
    assert kit.supply_lines("1.8") == "vvpwr VPWR 0 1.8\nvvgnd VGND 0 0\nvvpb VPB 0 1.8\nvvnb VNB 0 0"


def test_osdi_modules_load_first(tmp_path):
    # ngspice reads a quoted pre_osdi path with its quotes, so the modules stand bare
    first = tmp_path / "first.osdi"
    first.write_bytes(b"module")
    form = kit_form("sky130_fd_sc_hd")
    form["root"] = str(tmp_path / "root")
    (tmp_path / "root").mkdir()
    (tmp_path / "root" / "second.osdi").write_bytes(b"module")
    form["corners"]["tt"]["header"] = str(Kit("tt").shipped_liberty)
    form["osdi"] = [str(first), "second.osdi"]
    form["supplies"] = {"VDD": "power", "VSS": "ground"}
    form.pop("ngspice_init")
    kit = Kit("tt", form=form)
    lines = kit.model_lines().splitlines()
    print(f"kit with two OSDI modules: {lines}")
    assert lines[:4] == [".control", f"pre_osdi {first}", f"pre_osdi {kit.root}/second.osdi", ".endc"]
    assert lines[4].startswith(".lib ")
    assert kit.supply_lines("1.2") == "vvdd VDD 0 1.2\nvvss VSS 0 0"


# name: (change to the hd kit form, words the error must hold)
BAD_FORMS = {
    "unknown_key": ({"vdd": 1.8}, "unknown kit keys"),
    "no_library": ({"library": None}, "kit lacks library"),
    "no_supplies": ({"supplies": None}, "kit lacks supplies"),
    "supply_role": ({"supplies": {"VPWR": "power", "VGND": "well"}}, "role 'well'"),
    "netlist_format": ({"netlist_format": "verilog"}, "netlist_format 'verilog'"),
    "cdl_without_prefix": ({"netlist_format": "cdl"}, "needs device_prefix"),
    "corner_without_header": ({"corners": {"tt": {"section": "tt"}}}, "corners.tt lacks header"),
    "corner_key": ({"corners": {"tt": {"section": "tt", "header": "x.lib", "vdd": 1.8}}}, "unknown keys"),
}


@pytest.mark.parametrize("case", sorted(BAD_FORMS))
def test_bad_kit_form(case):
    from emrix.kit import check_form

    change, words = BAD_FORMS[case]
    form = kit_form("sky130_fd_sc_hd")
    for key, value in change.items():
        if value is None:
            form.pop(key)
        else:
            form[key] = value
    print(f"{case}: the kit form is refused with '{words}'")
    with pytest.raises(KitError, match=words):
        check_form(form, case)


def test_unset_variable_in_a_path(monkeypatch):
    monkeypatch.delenv("EMRIX_NO_SUCH_ROOT", raising=False)
    form = kit_form("sky130_fd_sc_hd")
    form["root"] = "$EMRIX_NO_SUCH_ROOT/sky130A"
    print("root with an unset variable: KitError")
    with pytest.raises(KitError, match="EMRIX_NO_SUCH_ROOT is not set"):
        Kit("tt", form=form)


def test_shipped_configurations_name_their_kit():
    from emrix.characterize import load_config

    root = Path(__file__).resolve().parents[1]
    for name in ("tt", "ss", "ff", "ss_sample", "ff_sample"):
        config = load_config(root / "configs" / f"{name}.toml")
        print(f"configs/{name}.toml: kit {config['kit']['library']}, signoff kit {config['kit']['signoff_kit']}")
        assert config["kit"]["library"] == "sky130_fd_sc_hd"
        assert config["kit"]["signoff_kit"] == "sky130hd"
