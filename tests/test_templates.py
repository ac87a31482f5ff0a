"""Liberty templates with their indexes"""

import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from emrix import liberty, reader
from emrix.model import CellModel, PinModel, Table, TimingGroup

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "emrix_sky130_fd_sc_hd__tt_025C_1v80.lib"
SAMPLE = ROOT / "samples" / "emrix_clkinv_8_tt.lib"

# two grids of one size that differ in their loads, in ns and pF
SLEWS = [0.01, 0.5, 1.5]
LIGHT_LOADS = [0.0005, 0.01]
HEAVY_LOADS = [0.0005, 0.03]
NLDM_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def limit(value):
    return SimpleNamespace(kind="nldm", value=value)


def cell_model(name, function, inputs, loads, area):
    """A cell model whose tables of every kind share one grid and whose corners all differ."""
    values = np.array([[0.02 + slew + 3 * load for load in loads] for slew in SLEWS])
    sense = "negative_unate" if function.startswith("!") else "positive_unate"
    groups = []
    for related in inputs:
        arc = SimpleNamespace(related_pin=related, sense=sense, timing_type="combinational", side={}, sdf_cond="",
                              when="")
        group = TimingGroup(arc, {kind: Table(kind, SLEWS, loads, values) for kind in NLDM_KINDS})
        for window in (1, 2):
            for edge in ("rise", "fall"):
                kind = f"receiver_capacitance{window}_{edge}"
                group.tables[kind] = Table(kind, SLEWS, loads, np.full((len(SLEWS), len(loads)), 0.002))
        groups.append(group)
    receiver = {kind: Table(kind, SLEWS, [], np.array([0.0021, 0.0022, 0.0023]))
                for kind in groups[0].tables if kind.startswith("receiver")}
    pins = {pin: PinModel(pin, "input", rise_capacitance=0.002, fall_capacitance=0.0021,
                          rise_swing_capacitance=0.002, fall_swing_capacitance=0.0021, receiver=receiver,
                          max_transition=limit(SLEWS[-1])) for pin in inputs}
    pins["Y"] = PinModel("Y", "output", function=function, timing=groups, max_capacitance=limit(loads[-1]),
                         max_transition=limit(SLEWS[-1]))
    return CellModel(name, f"nokit__{name}", area, pins)


@pytest.fixture(scope="module")
def written(kit, tmp_path_factory):
    """A library of three cells, two of whose 3 by 2 grids differ in their loads.

    ABC refuses a library of fewer than three function classes, so the cells
    have three functions.
    """
    path = tmp_path_factory.mktemp("templates") / "two_grids.lib"
    cells = [cell_model("inv_1", "!A", ["A"], LIGHT_LOADS, 3.75), cell_model("buf_1", "A", ["A"], HEAVY_LOADS, 3.75),
             cell_model("nand2_1", "!(A&B)", ["A", "B"], LIGHT_LOADS, 5.0)]
    path.write_text(liberty.library_text(kit.header(), cells, "emrix test"))
    return path


def check_templates(library):
    """Every table's indexes against its template's, and the count of tables checked."""
    checked = 0
    for cell in library.cells.values():
        for pin in cell.pins.values():
            tables = [table for timing in pin.timing for table in timing.tables.values()]
            tables += [table for receiver in pin.receivers for table in receiver.tables.values()]
            for table in tables:
                if table.template == "scalar":
                    continue
                template = library.templates[("lu_table_template", table.template)]
                assert sorted(template.indexes) == list(range(len(table.variables))), (
                    f"{cell.name} {pin.name} {table.name}: template {table.template} lacks an index")
                for position, index in enumerate(table.indexes):
                    assert np.array_equal(template.indexes[position], index), (
                        f"{cell.name} {pin.name} {table.name}: index_{position + 1} differs from template "
                        f"{table.template}")
                checked += 1
    return checked


def test_template_names_of_distinct_indexes():
    print("\ntemplates: one template for each distinct index set, whatever the order of the tables", flush=True)
    light = liberty.template_key(Table("cell_rise", SLEWS, LIGHT_LOADS, np.zeros((3, 2))))
    heavy = liberty.template_key(Table("cell_fall", SLEWS, HEAVY_LOADS, np.zeros((3, 2))))
    pin = liberty.template_key(Table("receiver_capacitance1_rise", SLEWS, [], np.zeros(3)))
    for keys in ([light, heavy, light, pin], [pin, heavy, light, heavy]):
        names = liberty.template_names(keys)
        print(f"  {[names[key] for key in keys]}", flush=True)
        assert names == {light: "del_3x2_1", heavy: "del_3x2_2", pin: "receiver_3_1"}

    # a load that differs in the seventh digit makes a template of its own
    close = liberty.template_key(Table("cell_rise", SLEWS, [0.0005, 0.01000001], np.zeros((3, 2))))
    assert len(liberty.template_names([light, close])) == 2


def test_every_template_carries_the_indexes_of_its_tables(written):
    print(f"\ntemplates: {written.name} gives each template the indexes of the tables that name it", flush=True)
    text = written.read_text()
    library = reader.read(written)
    names = sorted(name for kind, name in library.templates if kind == "lu_table_template")
    print(f"  templates {names}", flush=True)
    assert names == ["del_3x2_1", "del_3x2_2", "receiver_3_1", "receiver_3x2_1", "receiver_3x2_2"]
    assert check_templates(library) == 4 * (4 + 4) + 4 * 4
    assert library.cell("nokit__buf_1").pin("Y").timing[0].tables["cell_rise"].template == "del_3x2_2"
    assert library.cell("nokit__nand2_1").pin("Y").timing[1].tables["cell_fall"].template == "del_3x2_1"

    # the tables read the same with their own indexes taken out
    bare = written.with_name("bare.lib")
    start = text.index("    cell (")
    kept = [line for line in text[start:].splitlines(keepends=True)
            if not line.lstrip().startswith(("index_1(", "index_2("))]
    bare.write_text(text[:start] + "".join(kept))
    assert bare.read_text().count("index_1(") == len(names)
    again = reader.read(bare)
    for cell in ("nokit__inv_1", "nokit__buf_1", "nokit__nand2_1"):
        first, second = library.cell(cell).pin("Y").timing[0], again.cell(cell).pin("Y").timing[0]
        for kind, table in first.tables.items():
            assert all(np.array_equal(a, b) for a, b in zip(table.indexes, second.tables[kind].indexes))


def abc_reads(path):
    abc = shutil.which("yosys-abc")
    assert abc, "yosys-abc is not on the PATH"
    result = subprocess.run([abc, "-c", f"read_lib {path}; print_lib"], capture_output=True, text=True, timeout=300)
    print(f"  yosys-abc read_lib {path.name}: exit {result.returncode}", flush=True)
    return result


def sta_reads(path, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs \"emrix read\"\n")
    result = subprocess.run([sta, "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    print(f"  sta read_liberty {path.name}: exit {result.returncode}", flush=True)
    return result


def check_readers(path, tmp_path):
    """ABC's Liberty reader and OpenSTA read the file, OpenSTA with no warning."""
    result = abc_reads(path)
    assert result.returncode == 0, f"yosys-abc read_lib stopped with {result.returncode}: {result.stderr[-400:]}"
    read = re.search(r"Library .* from .* has (\d+) cells", result.stdout)
    assert read, result.stdout[-400:] + result.stderr[-400:]
    print(f"  yosys-abc took {read.group(1)} cells", flush=True)
    result = sta_reads(path, tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "emrix read" in output, output[-400:]
    assert not re.search(r"warning|error", output, re.IGNORECASE), output[-400:]


def test_readers_take_the_two_grid_case(written, tmp_path):
    print("\ntemplates: yosys-abc and OpenSTA read the two-grid case", flush=True)
    check_readers(written, tmp_path)


@pytest.mark.parametrize("path", [SAMPLE, LIBRARY], ids=["sample", "written_library"])
def test_readers_take_the_written_libraries(path, tmp_path):
    print(f"\ntemplates: {path.relative_to(ROOT)} names templates with its indexes and both readers take it",
          flush=True)
    assert path.is_file(), f"{path} is missing; run python3 -m emrix characterize --corner tt"
    print(f"  {check_templates(reader.read(path))} tables match their templates", flush=True)
    check_readers(path, tmp_path)


def test_abc_stops_on_templates_without_indexes(written, tmp_path):
    print("\ntemplates: yosys-abc fails on the case with the template indexes taken out, so the check has teeth",
          flush=True)
    stripped = tmp_path / "no_template_index.lib"
    lines, template = [], False
    for line in written.read_text().splitlines(keepends=True):
        words = line.strip()
        if words.startswith("lu_table_template ("):
            template = True
        elif template and words == "}":
            template = False
        elif template and words.startswith(("index_1(", "index_2(")):
            continue
        lines.append(line)
    text = "".join(lines)
    assert text.count("lu_table_template") == 5
    stripped.write_text(text)
    library = reader.read(stripped)
    assert all(not template.indexes for template in library.templates.values())
    result = abc_reads(stripped)
    assert result.returncode != 0 and not re.search(r"Library .* from .* has \d+ cells", result.stdout)
