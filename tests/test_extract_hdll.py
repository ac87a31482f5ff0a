"""Extracted view tests of the hdll twins"""

import hashlib
import math
import os
import shutil
import struct
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from emrix import decks, extract
from emrix.cells import load_cell
from emrix.characterize import library_folder, load_config, run_name
from emrix.extract import ExtractError
from emrix.kit import Kit, kit_form
from emrix.runs import deck_key

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
CONFIGS = ROOT / "configs"
HDLL = "sky130_fd_sc_hdll"
TWINS = ["clkinv_8", "nor3b_4", "a221oi_1", "mux2i_1", "ebufn_2"]

# The hdll clkinv_1 written out of the kit's GDS by KLayout, as it stands and with one fault each
CLKINV_1 = CASES / "hdll_clkinv_1.gds"

# A netlist written by extract.py from the kit's clkinv_8, which each garbled case edits
CLKINV_8 = CASES / "hdll_clkinv_8.spice"


def fresh(name):
    """An empty build folder of one test; extraction tests work under build/, never in the kit."""
    folder = ROOT / "build" / "tests" / "extract_hdll" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def hdll_kit(build, **keys):
    return Kit("tt", form={**kit_form(HDLL), **keys}, build=build)


def listing(folder):
    """Name, size and modification time of each file in a folder."""
    return sorted((path.name, path.stat().st_size, path.stat().st_mtime_ns) for path in Path(folder).iterdir())


def record(kind, body=b""):
    """One GDS record of a type and its data."""
    return struct.pack(">HBB", len(body) + 4, kind, 0) + body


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


def device_lines(lines):
    """Each device line as its name, nodes, model and parameters, in the order of the netlist."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        first = next(index for index, word in enumerate(words) if "=" in word)
        parameters = {key: extract.number(value, line) for key, value in (word.split("=") for word in words[first:])}
        found.append((words[0], tuple(words[1:first - 1]), words[first - 1], parameters))
    return found


def net_map(ours, theirs, ports):
    """Our net of each of signoff's, read line by line from the two device lists.

    signoff names inner nets after the kit's netlist, where Magic names them by
    position, so a net maps to one other net throughout, and a port to itself.
    """
    mapping = {}
    for own, other in zip(ours, theirs):
        for mine, its in zip(own[1], other[1]):
            if mapping.setdefault(mine, its) != its:
                raise AssertionError(f"{own[0]}: net {mine} is {its} here and {mapping[mine]} elsewhere")
    assert len(set(mapping.values())) == len(mapping), "two nets map to one"
    assert all(mapping.get(port, port) == port for port in ports), "a port maps to another net"
    return mapping


# The kit's layout

def test_kit_names_the_gds(kit):
    hdll = Kit("tt", HDLL)
    print(f"hdll: layout {hdll.layout_format} {hdll.layout('clkinv_8')}; hd: layout {kit.layout_format} "
          f"{kit.layout('clkinv_8').name}")
    assert hdll.layout_format == "gds"
    assert hdll.layout("clkinv_8") == hdll.layout("ebufn_2") == hdll.layout_folder / f"{HDLL}.gds"
    assert hdll.layout_folder.name == "gds"
    assert kit.layout_format == "mag" and kit.layout("clkinv_8") == kit.layout_folder / "sky130_fd_sc_hd__clkinv_8.mag"


def test_kit_gds_holds_the_twins():
    data = Kit("tt", HDLL).layout("clkinv_8").read_bytes()
    for cell in TWINS:
        cut = extract.cut_cell(data, f"{HDLL}__{cell}", "kit")
        kinds = [kind for kind, _, _ in extract.gds_records(cut, cell)]
        print(f"{cell}: cut of {len(cut)} bytes, {len(kinds)} records, {kinds.count(extract.BGNSTR)} structure")
        assert kinds.count(extract.BGNSTR) == kinds.count(extract.ENDSTR) == 1
        assert kinds[0] == extract.HEADER and kinds[-1] == extract.ENDLIB


# Cutting one cell from a GDS, without Magic

def test_cut_keeps_the_bytes():
    data = CLKINV_1.read_bytes()
    cut = extract.cut_cell(data, f"{HDLL}__clkinv_1", CLKINV_1)
    padded = extract.cut_cell(data + bytes(2048 - len(data) % 2048), f"{HDLL}__clkinv_1", CLKINV_1)
    print(f"the cut of a one-cell GDS of {len(data)} bytes is the file itself; zero padding after ENDLIB is ignored")
    assert cut == data == padded


def test_cut_of_one_cell_ignores_the_others():
    """A byte of another cell leaves the cut alone; a byte of the cell changes it."""
    data = Kit("tt", HDLL).layout("clkinv_8").read_bytes()
    records = extract.gds_records(data, "kit")
    names = [extract.record_text(data, entry) for entry in records if entry[0] == extract.STRNAME]
    starts = {name: entry[1] for name, entry in zip(names, (entry for entry in records if entry[0] == extract.BGNSTR))}
    cut = extract.cut_cell(data, f"{HDLL}__clkinv_8", "kit")

    # Change a byte of the modification year in the BGNSTR record of each cell
    def stamped(name):
        position = starts[f"{HDLL}__{name}"] + 4
        return data[:position] + bytes([data[position] ^ 1]) + data[position + 1:]

    print("a date byte of clkinv_1 leaves the cut of clkinv_8 unchanged; one of clkinv_8 changes it")
    assert extract.cut_cell(stamped("clkinv_1"), f"{HDLL}__clkinv_8", "kit") == cut
    assert extract.cut_cell(stamped("clkinv_8"), f"{HDLL}__clkinv_8", "kit") != cut


def garbled(case):
    """The case GDS of clkinv_1 with one fault."""
    data = CLKINV_1.read_bytes()
    records = extract.gds_records(data, CLKINV_1)
    first = next(entry for entry in records if entry[0] == extract.BGNSTR)
    last = next(entry for entry in records if entry[0] == extract.ENDSTR)
    header, structure, endlib = data[:first[1]], data[first[1]:last[2]], data[last[2]:]
    if case == "empty":
        return b""
    if case == "endlib_missing":
        return data[:-4]
    if case == "cut_inside_a_record":
        return data[:-2]
    if case == "length_past_the_end":
        return data[:-4] + struct.pack(">HBB", 6, extract.ENDLIB, 0)
    if case == "odd_length":
        return struct.pack(">H", 7) + data[2:]
    if case == "length_below_4":
        return header + struct.pack(">H", 2) + structure[2:] + endlib
    if case == "no_header":
        return data[:2] + bytes([0x01]) + data[3:]
    if case == "cell_twice":
        return header + structure + structure + endlib
    if case == "endstr_missing":
        return header + structure[:-4] + endlib
    if case == "endstr_outside":
        return header + record(extract.ENDSTR) + structure + endlib
    if case == "places_a_cell":
        reference = record(extract.SREF) + record(extract.SNAME, b"sky130_fd_sc_hdll__inv_1\0\0") + \
            record(0x10, struct.pack(">2i", 0, 0)) + record(0x11)
        return header + structure[:-4] + reference + structure[-4:] + endlib
    raise AssertionError(case)


GARBLED_GDS = {
    "empty": "the GDS is empty",
    "endlib_missing": "the GDS ends without ENDLIB",
    "cut_inside_a_record": "the record at byte 4102 is cut short",
    "length_past_the_end": "the record at byte 4102 of length 6 runs past the end of the 4106 bytes",
    "odd_length": "the record at byte 0 gives the length 7, which no GDS record has",
    "length_below_4": "the record at byte 76 gives the length 2, which no GDS record has",
    "no_header": "no GDS stream, as its first record is no HEADER",
    "cell_twice": f"the GDS holds 2 cells named {HDLL}__clkinv_1",
    "endstr_missing": f"the structure {HDLL}__clkinv_1 has no ENDSTR",
    "endstr_outside": "a record of type 0x07 at byte 76 lies outside a structure",
    "places_a_cell": f"{HDLL}__clkinv_1 places 1 other cells \\({HDLL}__inv_1\\)",
}


@pytest.mark.parametrize("case", sorted(GARBLED_GDS))
def test_garbled_gds(case):
    words = GARBLED_GDS[case]
    print(f"{case}: the cut raises ExtractError with '{words}'")
    with pytest.raises(ExtractError, match=words):
        extract.cut_cell(garbled(case), f"{HDLL}__clkinv_1", "case")


def test_cut_refuses_cells_that_place_others():
    data = Kit("tt", HDLL).layout("clkinv_8").read_bytes()
    print("the kit's muxb, which places twelve cells, cannot be cut alone")
    with pytest.raises(ExtractError, match=rf"{HDLL}__muxb places 12 other cells \({HDLL}__clkmux2_1, "
                                           rf"{HDLL}__clkmux2_2, {HDLL}__clkmux2_4 and 9 more\)"):
        extract.cut_cell(data, f"{HDLL}__muxb", "kit")


def test_script_as_run():
    """The GDS route reads the cut and names the kit's ports before the extraction script; the .mag route does not."""
    ports = Kit("tt", HDLL).subckt_ports("ebufn_2")
    script = extract.script_text(f"{HDLL}__ebufn_2", "c", gds=f"{HDLL}__ebufn_2.gds", ports=ports)
    plain = extract.script_text("sky130_fd_sc_hd__ebufn_2", "c")
    print(script.splitlines()[:5])
    assert script.startswith(f"set cell {HDLL}__ebufn_2\nset mode c\n# {HDLL}__ebufn_2.gds: {extract.CUT}\n"
                             f"set gds {HDLL}__ebufn_2.gds\nset ports {{A TE_B VGND VNB VPB VPWR Z}}\n")
    assert script.endswith(extract.GDS_SCRIPT.read_text() + extract.SCRIPT.read_text())
    assert plain == "set cell sky130_fd_sc_hd__ebufn_2\nset mode c\n" + extract.SCRIPT.read_text()

    # Refuse ports that a Tcl list would not carry as they stand
    print("a port named with a brace, and no ports at all, raise ExtractError")
    for wrong in (["A", "B}"], []):
        with pytest.raises(ExtractError, match="cannot be handed to Magic as a Tcl list"):
            extract.script_text(f"{HDLL}__ebufn_2", "c", gds=f"{HDLL}__ebufn_2.gds", ports=wrong)


# Checks against the converted CDL, without Magic

def test_converted_devices():
    kit = Kit("tt", HDLL)
    devices = extract.kit_devices(kit, f"{HDLL}__clkinv_8")
    counts = {device.model: device.count for device in devices}
    print(f"clkinv_8 in the CDL as converted: {[(device.name, device.model, device.count) for device in devices]}")
    assert counts == {"sky130_fd_pr__nfet_01v8": 8, "sky130_fd_pr__pfet_01v8_hvt": 12}
    assert [device.name for device in devices] == ["XMIN0", "XMIP0"]


# name: (text replaced, its replacement, words of the error; None where the netlist passes)
GARBLED_NETLIST = {
    "as_written": ("", "", None),
    "one_nfet_short_of_m8": ("X19 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15\n",
                             "", "the kit's XMIN0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 on Y A VGND VNB is missing"),
    "one_nfet_past_m8": ("C0 ", "X20 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nC0 ",
                         "X20 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 on VGND A Y VNB is not in the kit"),
    "multiplier_past_m12": ("ps=1.29 w=1 l=0.18\nX1 ", "ps=1.29 w=1 l=0.18 m=2\nX1 ",
                            r"X\d+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 on Y A VPWR VPB is not in the kit"),
    "pfet_narrower": ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 ",
                      "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=0.99999 ",
                      "X0 sky130_fd_pr__pfet_01v8_hvt on Y A VPWR VPB is w=0.99999 l=0.18 where the kit's XMIP0 is "
                      "w=1 l=0.18"),
    "pfet_not_hvt": ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ", "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ",
                     "X0 sky130_fd_pr__pfet_01v8 .* is not in the kit"),
    "no_source_area": ("ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18\nX1 ", "ad=0.145 pd=1.29 ps=1.29 w=1 l=0.18\nX1 ",
                       "X0 lacks as; every extracted device needs w, l, ad, as, pd and ps"),
    "ports_out_of_order": (".subckt sky130_fd_sc_hdll__clkinv_8 A VGND VNB VPB VPWR Y",
                           ".subckt sky130_fd_sc_hdll__clkinv_8 VNB VPB VGND VPWR A Y", None),
    "port_missing": ("VPWR Y\n", "VPWR\n", r"missing \['Y'\], not in the kit none"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_NETLIST))
def test_netlist_against_converted_cdl(case, tmp_path):
    old, new, words = GARBLED_NETLIST[case]
    text = CLKINV_8.read_text()
    assert old in text, f"{case}: the case netlist lacks {old!r}"
    path = tmp_path / "clkinv_8.spice"
    path.write_text(text.replace(old, new, 1))
    kit = Kit("tt", HDLL)
    if words is None:
        print(f"{case}: passes")
        assert extract.check(extract.parse_subckt(path, f"{HDLL}__clkinv_8"), kit, "clkinv_8", "c", path) == \
            ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        return
    print(f"{case}: raises ExtractError with '{words}'")
    with pytest.raises(ExtractError, match=words):
        extract.check(extract.parse_subckt(path, f"{HDLL}__clkinv_8"), kit, "clkinv_8", "c", path)


# Configurations

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_configurations(corner):
    config = load_config(CONFIGS / f"hdll_{corner}_extracted.toml")
    plain = load_config(CONFIGS / f"hdll_{corner}.toml")
    print(f"hdll_{corner}_extracted: {config['cells']}, view {config['view']}, written to "
          f"{library_folder('build', config)}")
    assert config["view"] == config["kit"]["view"] == "extracted" and plain["view"] == "plain"
    assert config["cells"] == plain["cells"] == TWINS
    assert config["grid"] == plain["grid"] and config["corner"] == corner
    assert library_folder("build", config) == Path(f"build/lib/{HDLL}/{corner}_extracted")


def test_extracted_sample():
    config = load_config(CONFIGS / "hdll_tt_extracted_sample.toml")
    print(f"sample: {config['cells']}, view {config['view']}, grid of hdll_tt")
    assert config["cells"] == ["clkinv_8"] and config["kit"]["view"] == "extracted"
    full = load_config(CONFIGS / "hdll_tt.toml")["grid"]
    assert all(config["grid"][cell] == full[cell] for cell in config["cells"])
    assert "grid_size" not in config
    assert run_name(config) == "tt_extracted_sample"


@pytest.mark.parametrize("name, configurations", [
    ("emrix_hdll_extracted", ["hdll_tt_extracted_sample"]),
    ("emrix_hdll_extracted_full", ["hdll_tt_extracted"]),
    ("emrix_hdll_extracted_corners_full", ["hdll_ff_extracted"]),
])
def test_signoff_configurations_name_the_libraries(name, configurations):
    """Each signoff configuration reads the libraries that its run configurations write, with parasitics c.

    A corner without a library must stand in signoff/pending as left out.
    """
    signoff = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    for corner in signoff["corner"]:
        if "lib" not in corner:
            print(f"{name}: corner {corner['name']} has no library")
            assert any(line.startswith(f"{name}:liberty:{corner['name']}/present ") for line in pending)
    written = []
    for config in map(load_config, (CONFIGS / f"{each}.toml" for each in configurations)):
        header = Kit(config["corner"], HDLL).shipped_liberty.name.removesuffix(".gz").removesuffix(".lib")
        written.append(str(library_folder("build", config) / f"emrix_{header}.lib"))
        cells = [f"{HDLL}__{cell}" for cell in config["cells"]]
    print(f"{name}: {written}")
    assert [lib for corner in signoff["corner"] for lib in corner.get("lib", [])] == written
    assert signoff["library"] == {"cells": cells, "parasitics": "c"}
    assert signoff["include"] == "signoff/emrix_hdll.limits.toml"


# Extraction in Magic

def test_twins_extract():
    """Each twin's cut extracts into a netlist with the kit's ports and devices; TE_B of ebufn_2 takes its label."""
    build = fresh("twins")
    results = extract.extract_cells(hdll_kit(build), TWINS, jobs=2)
    made = {result.cell: result.made_ports for result in results}
    print(f"devices {[(result.cell, result.devices) for result in results]}, ports made from labels {made}")
    assert [result.devices for result in results] == [20, 26, 10, 10, 12]
    assert made == {"clkinv_8": [], "nor3b_4": [], "a221oi_1": [], "mux2i_1": [], "ebufn_2": ["TE_B"]}
    folder = build / "extracted" / HDLL / "c" / "ebufn_2"
    assert (folder / f"{HDLL}__ebufn_2.gds").read_bytes() == \
        extract.cut_cell(Kit("tt", HDLL).layout("ebufn_2").read_bytes(), f"{HDLL}__ebufn_2", "kit")

    # Name the made port again from a kept netlist
    kept = extract.extract(hdll_kit(build), "ebufn_2")
    print(f"kept: {kept.cached}, made ports {kept.made_ports}")
    assert kept.cached and kept.made_ports == ["TE_B"]


def test_kit_gds_unchanged():
    build = fresh("kit_unchanged")
    kit = hdll_kit(build)
    gds = kit.layout("ebufn_2")
    before, digest = listing(kit.layout_folder), hashlib.sha256(gds.read_bytes()).hexdigest()
    result = extract.extract(kit, "ebufn_2")
    after = listing(kit.layout_folder)
    print(f"the kit's GDS folder keeps {before} after an extraction into {result.path.relative_to(ROOT)}")
    assert not result.cached and result.path.is_relative_to(build)
    assert (build / "extracted" / HDLL / "c" / "ebufn_2" / f"{HDLL}__ebufn_2.ext").is_file()
    assert before == after and hashlib.sha256(gds.read_bytes()).hexdigest() == digest


def test_cell_missing_from_gds():
    build = fresh("missing_cell")
    kit = hdll_kit(build, layout=str(CLKINV_1))
    print("clkinv_8 from a GDS that holds clkinv_1 alone raises ExtractError and runs no Magic")
    with pytest.raises(ExtractError, match=rf"hdll_clkinv_1.gds: the GDS holds no cell {HDLL}__clkinv_8 among its "
                                           "1 cells"):
        extract.extract(kit, "clkinv_8")
    assert not (build / "extracted").exists()


def test_gds_missing():
    build = fresh("missing_gds")
    kit = hdll_kit(build, layout=str(build / f"{HDLL}.gds"))
    print("a kit whose GDS is missing raises ExtractError and runs no Magic")
    with pytest.raises(ExtractError, match=rf"clkinv_8: the kit has no layout .*{HDLL}.gds"):
        extract.extract(kit, "clkinv_8")
    assert not (build / "extracted").exists()


@pytest.mark.parametrize("case, words", [
    ("hdll_clkinv_1", None),
    ("hdll_clkinv_1_removed_device", "the kit's XMIP0 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 on Y A VPWR VPB is "
                                     "missing"),
    ("hdll_clkinv_1_removed_port_label", r"the extracted ports \['VNB', 'VPB', 'VGND', 'VPWR', 'Y'\] are not the "
                                         r"kit's \['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'\]: missing \['A'\], not in "
                                         r"the kit none"),
])
def test_gds_cases(case, words):
    kit = hdll_kit(fresh(case), layout=str(CASES / f"{case}.gds"))
    if words is None:
        result = extract.extract(kit, "clkinv_1")
        print(f"{case}: {result.devices} devices, {result.capacitors} capacitors")
        assert result.devices == 3 and not result.made_ports
        return
    print(f"{case}: extraction raises ExtractError with '{words}'")
    with pytest.raises(ExtractError, match=words):
        extract.extract(kit, "clkinv_1")


def test_equals_signoff_extraction():
    """ebufn_2 against signoff's extraction: the same device lines, each net's capacitance within 1%."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    build = fresh("signoff")
    result = extract.extract(hdll_kit(build), "ebufn_2")
    command = ["signoff", "extract", "signoff/emrix_hdll_extracted.toml", f"{HDLL}__ebufn_2", "-j", "1",
               "--to", str(build / "signoff"), "--out", str(build / "signoff_log")]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"signoff extract failed: {run.stdout}{run.stderr}"
    theirs = (build / "signoff" / f"{HDLL}__ebufn_2.spice").read_text().splitlines()
    ours = result.path.read_text().splitlines()
    ports = next(line.split()[2:] for line in ours if line.startswith(".subckt"))
    assert ports == next(line.split()[2:] for line in theirs if line.startswith(".subckt"))

    # Compare devices line by line, with each inner net named as signoff names it
    own_devices, other_devices = device_lines(ours), device_lines(theirs)
    print(f"{len(own_devices)} devices against signoff's {len(other_devices)}")
    assert len(own_devices) == len(other_devices)
    mapping = net_map(own_devices, other_devices, ports)
    print(f"inner nets: {sorted((mine, its) for mine, its in mapping.items() if mine != its)}")
    renamed = [(name, tuple(mapping[net] for net in nodes), model, parameters)
               for name, nodes, model, parameters in own_devices]
    assert renamed == other_devices

    # Compare each net's total capacitance
    own = {mapping.get(net, net): value for net, value in net_totals(ours).items()}
    reference = net_totals(theirs)
    assert sorted(own) == sorted(reference)
    for net in sorted(reference):
        print(f"  {net}: {own[net] * 1e15:.5f} fF against {reference[net] * 1e15:.5f} fF")
        assert math.isclose(own[net], reference[net], rel_tol=0.01), f"{net} differs by more than 1%"


def test_net_map_refuses_other_wiring():
    ours = [("X0", ("Z", "a_1#", "VGND", "VNB"), "n", {}), ("X1", ("Z", "a_2#", "VGND", "VNB"), "n", {})]

    def theirs(first, second, output="Z"):
        return [("X0", (output, first, "VGND", "VNB"), "n", {}), ("X1", (output, second, "VGND", "VNB"), "n", {})]

    print("the same wiring maps; a net that maps to two nets, two nets that map to one and a port that maps to "
          "another net fail")
    assert net_map(ours, theirs("n1", "n2"), ["Z"]) == {"Z": "Z", "a_1#": "n1", "a_2#": "n2", "VGND": "VGND",
                                                         "VNB": "VNB"}
    with pytest.raises(AssertionError, match="X1: net a_1# is n2 here and n1 elsewhere"):
        net_map([ours[0], ("X1", ("Z", "a_1#", "VGND", "VNB"), "n", {})], theirs("n1", "n2"), ["Z"])
    with pytest.raises(AssertionError, match="two nets map to one"):
        net_map(ours, theirs("n1", "n1"), ["Z"])
    with pytest.raises(AssertionError, match="a port maps to another net"):
        net_map(ours, theirs("n1", "n2", output="n9"), ["Z"])


def test_cache_and_deck_keys():
    """One byte of the cell, a line of either script and the other mode each miss and move the deck key."""
    build = fresh("cache")
    gds = build / "layout" / f"{HDLL}.gds"
    gds.parent.mkdir()
    shutil.copy(Kit("tt", HDLL).layout("clkinv_8"), gds)

    def kit(**keys):
        return hdll_kit(build, layout=str(gds), **keys)

    def deck(view_kit):
        """The arc deck of clkinv_8 at one point, with the view's netlist included."""
        cell = load_cell(ROOT / "cells" / "clkinv_8.toml", view_kit.supplies)
        return decks.arc_deck(cell.timing_arcs()[0], cell, view_kit, view_kit.header(), decks.Grid([0.01], [0.001]))

    def bgnstr(name):
        """The byte offset of the year in the BGNSTR record of a cell in the copied GDS."""
        data = gds.read_bytes()
        records = extract.gds_records(data, gds)
        for index, entry in enumerate(records):
            if entry[0] == extract.STRNAME and extract.record_text(data, entry) == f"{HDLL}__{name}":
                return records[index - 1][1] + 5

    def flip(position):
        data = bytearray(gds.read_bytes())
        data[position] ^= 1
        gds.write_bytes(bytes(data))

    # First extraction misses, a second kit hits
    first = kit(view="extracted")
    text = deck(first)
    path = first.cell_netlist("clkinv_8")
    assert f'.include "{path}"' in text
    base = deck_key(text)
    print(f"first extraction into {path.relative_to(ROOT)}, deck key {base[:12]}", flush=True)
    assert extract.extract(kit(), "clkinv_8").cached and deck_key(deck(kit(view="extracted"))) == base

    # A byte of another cell of the GDS
    flip(bgnstr("clkinv_1"))
    other = extract.extract(kit(), "clkinv_8")
    print(f"byte of clkinv_1: kept {other.cached}, deck key {deck_key(text)[:12]}", flush=True)
    assert other.cached and deck_key(text) == base

    # One byte of the cell
    flip(bgnstr("clkinv_8"))
    changed = extract.extract(kit(), "clkinv_8")
    layout_key = deck_key(text)
    print(f"byte of clkinv_8: extracted afresh {not changed.cached}, deck key {layout_key[:12]}", flush=True)
    assert not changed.cached and changed.path == path and layout_key != base

    # One line of the extraction script, then one of the script that reads the GDS
    script = build / "extract.tcl"
    script.write_text(extract.SCRIPT.read_text().replace("extresist tolerance 10", "extresist tolerance 5"))
    edited = extract.extract(kit(), "clkinv_8", script=script)
    script_key = deck_key(text)
    print(f"extraction script line: extracted afresh {not edited.cached}, deck key {script_key[:12]}", flush=True)
    assert not edited.cached and script_key not in (base, layout_key)
    reading = build / "read_gds.tcl"
    reading.write_text(extract.GDS_SCRIPT.read_text().replace("box values 0 0 0 0", "box values 0 0 1 1"))
    read_edited = extract.extract(kit(), "clkinv_8", script=script, gds_script=reading)
    reading_key = deck_key(text)
    print(f"GDS script line: extracted afresh {not read_edited.cached}, deck key {reading_key[:12]}", flush=True)
    assert not read_edited.cached and reading_key not in (base, layout_key, script_key)

    # The other mode, in its own folder
    resistive = extract.extract(kit(), "clkinv_8", "rc", script=script, gds_script=reading)
    rc_key = deck_key(text.replace(str(path), str(resistive.path)))
    print(f"RC: extracted afresh {not resistive.cached} into {resistive.path.relative_to(ROOT)} with "
          f"{resistive.resistors} resistors, deck key {rc_key[:12]}", flush=True)
    assert not resistive.cached and resistive.path != path and resistive.resistors > 0
    assert rc_key not in (base, layout_key, script_key, reading_key)
    assert deck_key(text) == reading_key


def test_magic_time_out(monkeypatch):
    """A run past its time is stopped with its Tcl shell and fails; it never gives a netlist."""
    build = fresh("time_out")
    script = build / "extract.tcl"
    script.write_text("after 5000\n" + extract.SCRIPT.read_text())
    monkeypatch.setattr(extract, "MAGIC_SECONDS", 3)
    started = time.time()
    print("an extraction that waits 5 s, with 3 s allowed, raises ExtractError")
    with pytest.raises(ExtractError, match=r"Magic did not finish within 3 s"):
        extract.extract(hdll_kit(build), "clkinv_8", script=script)
    seconds = time.time() - started
    print(f"stopped after {seconds:.1f} s")
    assert seconds < 5
    assert not (build / "extracted" / HDLL / "c" / "clkinv_8.spice").exists()

    # Leave no Magic behind in the folder
    folder = str(build / "extracted" / HDLL / "c" / "clkinv_8")
    left = []
    for process in Path("/proc").iterdir():
        try:
            if process.name.isdigit() and os.readlink(process / "cwd") == folder:
                left.append(process.name)
        except OSError:
            continue
    assert not left, f"processes {left} still run in {folder}"


def test_extract_command():
    build = fresh("command")
    command = [sys.executable, "-m", "emrix", "extract", "--config", "configs/hdll_tt_extracted_sample.toml",
               "--cells", "ebufn_2", "--jobs", "1", "--build", str(build)]
    print(" ".join(command[1:]), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert f"{build}/extracted/{HDLL}/c/ebufn_2.spice: 12 devices\n" in run.stdout
    assert "ports made from labels on no pin shape: TE_B" in run.stdout
