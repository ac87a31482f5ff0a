"""Extracted view tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from emrix import decks, extract
from emrix.cells import load_cell
from emrix.characterize import ConfigError, load_config, library_folder, run_name
from emrix.extract import ExtractError
from emrix.kit import Kit, KitError, kit_form, read_form
from emrix.runs import deck_key

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
CONFIGS = ROOT / "configs"
HD = "sky130_fd_sc_hd"

# A netlist written by extract.py from the kit's clkinv_1, which each garbled case edits
CLKINV_1 = CASES / "clkinv_1.spice"


def fresh(name):
    """An empty build folder of one test; extraction tests work under build/, never in the kit."""
    folder = ROOT / "build" / "tests" / "extract" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def hd_kit(build, **keys):
    return Kit("tt", form={**kit_form(HD), **keys}, build=build)


def listing(folder):
    """Name, size and modification time of each file in a folder."""
    return sorted((path.name, path.stat().st_size, path.stat().st_mtime_ns) for path in Path(folder).iterdir())


def net_totals(lines):
    """Total capacitance of each net over the capacitor lines of a netlist, in farads."""
    totals = {}
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "C":
            value = extract.number(words[3], line)
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def device_lines(lines, rename=lambda net: net):
    """Each device line as its name, nodes, model and parameters, with nets renamed."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        first = next(index for index, word in enumerate(words) if "=" in word)
        parameters = {key: extract.number(value, line) for key, value in (word.split("=") for word in words[first:])}
        found.append((words[0], tuple(map(rename, words[1:first - 1])), words[first - 1], parameters))
    return sorted(found)


def signoff_name(net):
    """A net as signoff's extraction names it: x1/n becomes x1_n, and Magic's trailing # goes."""
    return net.replace("/", "_").rstrip("#")


# Checks of written netlists, without Magic

def test_case_netlist_passes(kit):
    subckt = extract.parse_subckt(CLKINV_1, f"{HD}__clkinv_1")
    ports = extract.check(subckt, kit, "clkinv_1", "c", CLKINV_1)
    print(f"clkinv_1: {len(subckt.devices)} devices and {len(subckt.capacitor_lines)} capacitors on ports {ports}")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.devices) == 3 and len(subckt.capacitor_lines) == 15


def test_wrapped_port_list(kit):
    ports = kit.subckt_ports("sdfbbp_1")
    print(f"sdfbbp_1: the kit wraps its port list, read as {ports}")
    assert len(ports) == 12 and ports[-2:] == ["Q", "Q_N"]


# name: (text replaced, its replacement, words of the error; None where the netlist passes)
GARBLED = {
    "width_within_rounding": ("ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.84 ", "ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.8400001 ",
                              None),
    "width_just_past_rounding": ("ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.84 ",
                                 "ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.84001 ",
                                 "X0 sky130_fd_pr__pfet_01v8_hvt on Y A VPWR VPB is w=0.84001 l=0.15 where the kit's "
                                 "X2 is w=0.84 l=0.15"),
    "longer_channel": ("ps=1.36 w=0.42 l=0.15", "ps=1.36 w=0.42 l=0.18", "X1 .* is w=0.42 l=0.18 where the kit's X1 is "
                                                                          "w=0.42 l=0.15"),
    "missing_device": ("X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1092 ps=1.36 w=0.42 l=0.15\n", "",
                       "the kit's X1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 on Y A VGND VNB is missing"),
    "extra_device": ("C0 ", "X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nC0 ",
                     "X9 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 on VGND A Y VNB is not in the kit"),
    "multiplier_doubles_device": ("ps=1.36 w=0.42 l=0.15", "ps=1.36 w=0.42 l=0.15 m=2", "X1 .* is not in the kit"),
    "other_model": ("VNB sky130_fd_pr__nfet_01v8 ", "VNB sky130_fd_pr__nfet_01v8_lvt ",
                    "X1 sky130_fd_pr__nfet_01v8_lvt .* is not in the kit"),
    "gate_on_another_port": ("X1 VGND A Y VNB", "X1 VGND Y A VNB", "the kit's X1 .* is missing"),
    "no_drain_area": ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 ", "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ",
                      "X0 lacks ad; every extracted device needs w, l, ad, as, pd and ps"),
    "zero_perimeter": ("pd=1.41", "pd=0", "X1 has a size or junction that is not positive"),
    "other_parameter": ("ps=1.36 w=0.42 l=0.15", "ps=1.36 w=0.42 l=0.15 nf=2", "X1 carries nf"),
    "garbled_width": ("ps=1.36 w=0.42 ", "ps=1.36 w=0.42x ", "X1 w: '0.42x' is not a number"),
    "three_nodes": ("X1 VGND A Y VNB", "X1 VGND A Y", "X1 has 3 nodes"),
    "unparsed_line": ("C0 ", ".param x=1\nC0 ", "unexpected line '.param x=1'"),
    "garbled_capacitor": ("C0 A VGND 0.0438f", "C0 A VGND", "expected a name, two nodes and a value"),
    "no_ends": (".ends sky130_fd_sc_hd__clkinv_1\n", "", "no whole .subckt"),
    "other_cell": (".subckt sky130_fd_sc_hd__clkinv_1 ", ".subckt sky130_fd_sc_hd__clkinv_2 ",
                   "the .subckt is 'sky130_fd_sc_hd__clkinv_2'"),
    "port_missing": ("VPWR Y\n", "VPWR\n", r"missing \['Y'\], not in the kit none"),
    "port_twice": ("VPWR Y\n", "VPWR Y Y\n", "a port is named twice"),
    "resistor_in_c_only": ("C0 ", "R0 Y VPWR 10\nC0 ", "the C-only netlist holds 1 resistors"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist(case, kit, tmp_path):
    old, new, words = GARBLED[case]
    text = CLKINV_1.read_text()
    assert old in text, f"{case}: the case netlist lacks {old!r}"
    path = tmp_path / "clkinv_1.spice"
    path.write_text(text.replace(old, new, 1))
    if words is None:
        print(f"{case}: passes")
        extract.check(extract.parse_subckt(path, f"{HD}__clkinv_1"), kit, "clkinv_1", "c", path)
        return
    print(f"{case}: raises ExtractError with '{words}'")
    with pytest.raises(ExtractError, match=words):
        extract.check(extract.parse_subckt(path, f"{HD}__clkinv_1"), kit, "clkinv_1", "c", path)


def test_no_capacitor_fails(kit, tmp_path):
    text = "".join(line + "\n" for line in CLKINV_1.read_text().splitlines() if not line.startswith("C"))
    path = tmp_path / "clkinv_1.spice"
    path.write_text(text)
    print("a netlist without capacitors raises ExtractError in either mode")
    for mode in extract.MODES:
        with pytest.raises(ExtractError, match="holds no capacitor"):
            extract.check(extract.parse_subckt(path, f"{HD}__clkinv_1"), kit, "clkinv_1", mode, path)


def test_rc_netlist_without_resistor_fails(kit):
    print("the C-only case netlist taken as an RC netlist raises ExtractError")
    with pytest.raises(ExtractError, match="the RC netlist holds no resistor"):
        extract.check(extract.parse_subckt(CLKINV_1, f"{HD}__clkinv_1"), kit, "clkinv_1", "rc", CLKINV_1)


def test_ports_take_kit_order(kit, tmp_path):
    path = tmp_path / "clkinv_1.spice"
    path.write_text(CLKINV_1.read_text().replace("clkinv_1 A VGND VNB VPB VPWR Y", "clkinv_1 Y VPWR VPB VNB VGND A"))
    subckt = extract.parse_subckt(path, f"{HD}__clkinv_1")
    ports = extract.check(subckt, kit, "clkinv_1", "c", path)
    text = extract.netlist_text(subckt, ports, f"{HD}__clkinv_1", "c", "8.3.629", "0" * 64)
    print(f"ports {subckt.ports} are written as {ports}")
    assert f".subckt {HD}__clkinv_1 A VGND VNB VPB VPWR Y\n" in text


def test_capacitors_written_in_one_order(kit, tmp_path):
    """Magic lists capacitors and their nodes in any order; both orders give one text."""
    subckt = extract.parse_subckt(CLKINV_1, f"{HD}__clkinv_1")
    forward = extract.netlist_text(subckt, subckt.ports, f"{HD}__clkinv_1", "c", "8.3.629", "0" * 64)
    subckt.capacitor_lines = [[words[0], words[2], words[1], words[3]] for words in reversed(subckt.capacitor_lines)]
    backward = extract.netlist_text(subckt, subckt.ports, f"{HD}__clkinv_1", "c", "8.3.629", "0" * 64)
    print("capacitors reversed, with each pair of nodes swapped, give the same netlist")
    assert forward == backward
    assert "C0 A VGND 0.0438f\n" in forward


def test_kit_multiplier_counts_devices():
    kit_side = [extract.parse_device("XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2", "kit",
                                     extracted=False)]
    extracted = [extract.parse_device(f"X{index} Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 "
                                      f"w=0.42 l=0.15", "extracted") for index in range(3)]
    print("a kit device with m=2 equals two extracted devices; a third is extra")
    assert extract.compare_devices(kit_side, extracted[:2], {"Y", "A", "VGND", "VNB"}) == []
    assert extract.compare_devices(kit_side, extracted, {"Y", "A", "VGND", "VNB"}) == [
        "X2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 on Y A VGND VNB is not in the kit"]
    with pytest.raises(ExtractError, match="multiplier 1.5"):
        extract.parse_device("XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1.5", "kit", extracted=False)


def test_inner_nets_may_take_other_names():
    """A layout may label an inner net that the kit names by position; ports must agree."""
    kit_side = [extract.parse_device("X0 a_27_297# C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "kit",
                                     extracted=False)]
    labelled = [extract.parse_device("X0 k C_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=0.65 "
                                     "l=0.15", "extracted")]
    pieces = [extract.parse_device("X0 a_27_297.t1 C_N.t0 VGND.t3 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 "
                                   "ps=1 w=0.65 l=0.15", "extracted")]
    ports = {"C_N", "VGND", "VNB"}
    print("an inner net named k, and the pieces that extresist names, match the kit's device")
    assert extract.compare_devices(kit_side, labelled, ports) == []
    assert extract.compare_devices(kit_side, pieces, ports) == []


# Key of a netlist, without Magic

def test_setup_follows_the_magicrc(kit):
    files = extract.setup_files(kit.magicrc, kit.root.parent)
    print(f"the kit's magicrc reads {[path.name for path in files]}")
    assert [path.name for path in files] == ["sky130A.magicrc", "sky130A.tech", "sky130A.tcl"]


def test_setup_refuses_unknown_files(tmp_path):
    missing = tmp_path / "missing.magicrc"
    missing.write_text("# start-up\nsource $PDK_ROOT/sky130A/libs.tech/magic/nosuch.tcl\n")
    unresolved = tmp_path / "unresolved.magicrc"
    unresolved.write_text("tech load $TECH_HOME/sky130A.tech\n")
    print("a sourced file that is missing, and a path that names an unknown variable, raise ExtractError")
    with pytest.raises(ExtractError, match="missing.magicrc:2: .*nosuch.tcl not found"):
        extract.setup_files(missing, tmp_path)
    with pytest.raises(ExtractError, match=r"unresolved.magicrc:1: cannot tell which file \$TECH_HOME"):
        extract.setup_files(unresolved, tmp_path)
    with pytest.raises(ExtractError, match="nosuch.magicrc not found"):
        extract.setup_files(tmp_path / "nosuch.magicrc", tmp_path)


def test_key_holds_every_input(kit):
    """One byte of each input, the mode and Magic's version each give a key of their own."""
    folder = fresh("key")
    for path in extract.setup_files(kit.magicrc, kit.root.parent):
        shutil.copy(path, folder / path.name)
    setup = [folder / name for name in ("sky130A.magicrc", "sky130A.tech", "sky130A.tcl")]
    layout = kit.layout("clkinv_1").read_bytes()
    script = extract.script_text(f"{HD}__clkinv_1", "c")
    base = extract.netlist_key(layout, script, "c", setup, "8.3.629")
    keys = {"base": base}

    # Change one input at a time
    keys["layout"] = extract.netlist_key(layout.replace(b"timestamp 1", b"timestamp 2"), script, "c", setup, "8.3.629")
    keys["script"] = extract.netlist_key(layout, script.replace("cthresh 0", "cthresh 0.0"), "c", setup, "8.3.629")
    keys["mode"] = extract.netlist_key(layout, script, "rc", setup, "8.3.629")
    keys["magic"] = extract.netlist_key(layout, script, "c", setup, "8.3.630")
    for path in setup:
        original = path.read_bytes()
        path.write_bytes(original[:-1] + bytes([original[-1] ^ 1]))
        keys[path.name] = extract.netlist_key(layout, script, "c", setup, "8.3.629")
        path.write_bytes(original)
    print(f"{len(keys)} keys: {', '.join(keys)}")
    assert extract.netlist_key(layout, script, "c", setup, "8.3.629") == base
    assert len(set(keys.values())) == len(keys)


# Configurations

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_configurations(corner):
    config = load_config(CONFIGS / f"{corner}_extracted.toml")
    plain = load_config(CONFIGS / f"{corner}.toml")
    print(f"{corner}_extracted: {len(config['cells'])} cells, view {config['view']}, "
          f"written to {library_folder('build', config)}")
    assert config["view"] == config["kit"]["view"] == "extracted"
    assert plain["view"] == plain["kit"]["view"] == "plain"
    assert config["cells"] == plain["cells"] and len(config["cells"]) == 6
    assert config["grid"] == plain["grid"] and config["corner"] == corner
    assert library_folder("build", config) == Path(f"build/lib/{HD}/{corner}_extracted")


def test_extracted_sample():
    config = load_config(CONFIGS / "tt_extracted_sample.toml")
    print(f"sample: {config['cells']}, view {config['view']}, grid of tt")
    assert config["cells"] == ["clkinv_8"] and config["kit"]["view"] == "extracted"
    assert config["grid"]["clkinv_8"] == load_config(CONFIGS / "tt.toml")["grid"]["clkinv_8"]
    assert "grid_size" not in config
    assert run_name(config) == "tt_extracted_sample"


def test_view_names(tmp_path):
    base = tmp_path / "base.toml"
    base.write_text(f'corner = "tt"\ncells = ["clkinv_8"]\n\n[kit]\nfile = "{CONFIGS / "kits" / "sky130_fd_sc_hd.toml"}"\n')
    extracted = tmp_path / "extracted.toml"
    extracted.write_text(base.read_text().replace('cells = ', 'view = "extracted"\ncells = '))
    print("an extracted configuration without a name is written to tt_extracted, beside the plain tt")
    assert run_name(load_config(base)) == "tt"
    assert run_name(load_config(extracted)) == "tt_extracted"

    # Refuse other views, and a view in the kit table
    print("view 'rc', view 'Extracted' and a view in [kit] raise errors")
    for wrong in ("rc", "Extracted"):
        path = tmp_path / f"{wrong}.toml"
        path.write_text(base.read_text().replace('cells = ', f'view = "{wrong}"\ncells = '))
        with pytest.raises(ConfigError, match=f"view '{wrong}' is not one of plain, extracted"):
            load_config(path)
    inside = tmp_path / "inside.toml"
    inside.write_text(base.read_text() + 'view = "extracted"\n')
    with pytest.raises(ConfigError, match="view is a key of the run configuration, not of its kit"):
        load_config(inside)
    with pytest.raises(KitError, match="view 'rc' is not one of"):
        Kit("tt", form={**kit_form(HD), "view": "rc"})
    with pytest.raises(KitError, match="view is a key of the run configuration"):
        read_form({"file": "kits/sky130_fd_sc_hd.toml", "view": "plain"}, CONFIGS)


# Extraction in Magic

def test_kit_layouts_unchanged():
    build = fresh("kit_unchanged")
    kit = hd_kit(build)
    before = listing(kit.layout_folder)
    result = extract.extract(kit, "clkinv_1")
    after = listing(kit.layout_folder)
    print(f"the kit's {len(before)} layouts keep their names, sizes and times after an extraction into "
          f"{result.path.relative_to(ROOT)}")
    assert not result.cached
    assert result.path.is_relative_to(build)
    assert (build / "extracted" / HD / "c" / "clkinv_1" / f"{HD}__clkinv_1.ext").is_file()
    assert before == after


@pytest.mark.parametrize("case, words", [
    ("removed_device", "the kit's X2 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 on VPWR A Y VPB is missing"),
    ("renamed_port", r"the extracted ports \['IN', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'\] are not the kit's "
                     r"\['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'\]: missing \['A'\], not in the kit \['IN'\]"),
])
def test_faulty_layout(case, words):
    kit = hd_kit(fresh(case), layout=str(CASES / case))
    print(f"{case}: extraction raises ExtractError with '{words}'")
    with pytest.raises(ExtractError, match=words):
        extract.extract(kit, "clkinv_1")


def test_missing_layout():
    build = fresh("missing_layout")
    kit = hd_kit(build, layout=str(build))
    print("a cell without a .mag raises ExtractError and runs no Magic")
    with pytest.raises(ExtractError, match=rf"clkinv_1: the kit has no layout .*{HD}__clkinv_1.mag"):
        extract.extract(kit, "clkinv_1")
    assert not (build / "extracted").exists()


def test_magic_missing(monkeypatch):
    monkeypatch.setenv("PATH", str(fresh("no_magic")))
    extract.magic_version.cache_clear()
    print("without magic on PATH, extraction raises ExtractError")
    try:
        with pytest.raises(ExtractError, match="magic is not on PATH"):
            extract.extract(hd_kit(fresh("no_magic_build")), "clkinv_1")
    finally:
        extract.magic_version.cache_clear()


def test_equals_signoff_extraction():
    """ebufn_2 against signoff's extraction: same device lines, each net's capacitance within 1%."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    build = fresh("signoff")
    result = extract.extract(hd_kit(build), "ebufn_2")
    command = ["signoff", "extract", "signoff/emrix_extracted.toml", f"{HD}__ebufn_2", "-j", "1",
               "--to", str(build / "signoff"), "--out", str(build / "signoff_log")]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff extract failed: {run.stdout}{run.stderr}"
    theirs = (build / "signoff" / f"{HD}__ebufn_2.spice").read_text().splitlines()
    ours = result.path.read_text().splitlines()

    # Compare devices with nets named as signoff names them
    own_devices = device_lines(ours, signoff_name)
    print(f"{len(own_devices)} devices against signoff's {len(device_lines(theirs))}")
    assert own_devices == device_lines(theirs)

    # Compare each net's total capacitance
    own = {signoff_name(net): value for net, value in net_totals(ours).items()}
    reference = net_totals(theirs)
    assert sorted(own) == sorted(reference)
    for net in sorted(reference):
        print(f"  {net}: {own[net] * 1e15:.5f} fF against {reference[net] * 1e15:.5f} fF")
        assert math.isclose(own[net], reference[net], rel_tol=0.01), f"{net} differs by more than 1%"


def test_cache_and_deck_keys():
    """One byte of the layout, a line of the script and the other mode each miss and move the deck key."""
    build = fresh("cache")
    layouts = build / "layouts"
    layouts.mkdir()
    layout = layouts / f"{HD}__clkinv_8.mag"
    shutil.copy(Kit("tt").layout("clkinv_8"), layout)

    def deck(kit):
        """The arc deck of clkinv_8 at one point, with the view's netlist included."""
        cell = load_cell(ROOT / "cells" / "clkinv_8.toml", kit.supplies)
        return decks.arc_deck(cell.timing_arcs()[0], cell, kit, kit.header(), decks.Grid([0.01], [0.001]))

    # First extraction misses, a second kit hits
    first = hd_kit(build, layout=str(layouts), view="extracted")
    text = deck(first)
    path = first.cell_netlist("clkinv_8")
    assert f'.include "{path}"' in text
    base = deck_key(text)
    print(f"first extraction into {path.relative_to(ROOT)}, deck key {base[:12]}", flush=True)
    again = extract.extract(hd_kit(build, layout=str(layouts)), "clkinv_8")
    assert again.cached and deck_key(deck(hd_kit(build, layout=str(layouts), view="extracted"))) == base

    # One byte of the layout
    layout.write_bytes(layout.read_bytes().replace(b"timestamp 1", b"timestamp 2", 1))
    changed = extract.extract(hd_kit(build, layout=str(layouts)), "clkinv_8")
    layout_key = deck_key(text)
    print(f"layout byte: extracted afresh {not changed.cached}, deck key {layout_key[:12]}", flush=True)
    assert not changed.cached and changed.path == path and layout_key != base

    # One line of the script
    script = build / "extract.tcl"
    script.write_text(extract.SCRIPT.read_text().replace("extresist tolerance 10", "extresist tolerance 5"))
    edited = extract.extract(hd_kit(build, layout=str(layouts)), "clkinv_8", script=script)
    script_key = deck_key(text)
    print(f"script line: extracted afresh {not edited.cached}, deck key {script_key[:12]}", flush=True)
    assert not edited.cached and script_key not in (base, layout_key)

    # The other mode, in its own folder
    resistive = extract.extract(hd_kit(build, layout=str(layouts)), "clkinv_8", "rc")
    rc_key = deck_key(text.replace(str(path), str(resistive.path)))
    print(f"RC: extracted afresh {not resistive.cached} into {resistive.path.relative_to(ROOT)} with "
          f"{resistive.resistors} resistors, deck key {rc_key[:12]}", flush=True)
    assert not resistive.cached and resistive.path != path and resistive.resistors > 0
    assert rc_key not in (base, layout_key, script_key)
    assert deck_key(text) == script_key


def test_rc_without_selected_cell_fails():
    """Without select top cell, extresist writes no resistor, and Magic only says so in its log and exits 0."""
    build = fresh("rc_unselected")
    script = build / "extract.tcl"
    text = extract.SCRIPT.read_text()
    assert "    select top cell\n" in text
    script.write_text(text.replace("    select top cell\n", ""))
    print("RC extraction of clkinv_1 without select top cell raises ExtractError")
    with pytest.raises(ExtractError, match="Magic exited with 0 .*: Couldn't find def corresponding to box"):
        extract.extract(hd_kit(build), "clkinv_1", "rc", script=script)
    netlist = build / "extracted" / HD / "rc" / "clkinv_1" / f"{HD}__clkinv_1.spice"
    print(f"Magic still wrote {netlist.name}, with no resistor")
    assert netlist.is_file() and not [line for line in netlist.read_text().splitlines() if line.startswith("R")]


def test_extract_command():
    build = fresh("command")
    command = [sys.executable, "-m", "emrix", "extract", "--config", "configs/tt_extracted_sample.toml",
               "--cells", "clkinv_8", "--jobs", "1", "--build", str(build)]
    print(" ".join(command[1:]), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert f"{build}/extracted/{HD}/c/clkinv_8.spice: 20 devices\n" in run.stdout
