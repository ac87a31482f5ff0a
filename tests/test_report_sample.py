"""Liberty sample of one cell"""

import pytest

from emrix import reader
from emrix.reports import ReportError
from emrix.reports.sample import cut
from report_cases import ROOT, library_text, report, write, write_json

TITLE = "/* A title. */\n"


def two_cells():
    """The test library of the hd tt corner with a second cell after the first."""
    text = library_text("sky130_fd_sc_hd", "tt")
    other = ('    cell ("sky130_fd_sc_hd__other") {\n        area : 2.0;\n'
             '        pin ("A") {\n            direction : "input";\n        }\n    }\n')
    return text[:text.rindex("}")] + other + "}\n"


def test_cut_keeps_the_header_and_one_cell():
    print("\nsample: the cut holds the header and the named cell alone, read back by the reader", flush=True)
    text = two_cells()
    for name in ("sky130_fd_sc_hd__inv", "sky130_fd_sc_hd__other"):
        result = cut(text, name, TITLE)
        assert result.startswith(TITLE + 'library ("emrix_sky130_fd_sc_hd__tt_025C_1v80")')
        assert list(reader.parse(result).cells) == [name]
        assert 'default_operating_conditions : "tt_025C_1v80";' in result


@pytest.mark.parametrize("text, cell, words", [
    (two_cells, "nokit_1", "0 cell groups sky130_fd_sc_hd__nokit_1, expected one"),
    (lambda: two_cells().replace("__other", "__inv"), "inv", "2 cell groups sky130_fd_sc_hd__inv, expected one"),
    (lambda: two_cells()[:-len("    }\n}\n")], "other", "cell sky130_fd_sc_hd__other is not closed"),
    (lambda: 'library ("x") {\n}\n', "inv", "no cell group"),
])
def test_cut_of_a_missing_cell_or_garbled_text_fails(text, cell, words):
    print(f"\nsample: cutting {cell} fails with '{words}'", flush=True)
    with pytest.raises(ReportError, match=words):
        cut(text(), f"sky130_fd_sc_hd__{cell}", TITLE)


def test_report_writes_the_sample(tmp_path):
    print("\nreport sample: the sample of the tt run names the command that wrote it", flush=True)
    library = write(tmp_path / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "case.lib", two_cells())
    write_json(tmp_path / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json", {"library": str(library)})
    output = tmp_path / "sample.lib"
    assert report("sample", "--config", str(ROOT / "configs" / "tt.toml"), "--cell", "inv", "--build",
                  str(tmp_path / "build"), "--output", str(output)) == 0
    text = output.read_text()
    assert text.startswith("/* Written by `python3 -m emrix report sample --config ")
    assert f"which keeps the header and sky130_fd_sc_hd__inv of {library}. Do not edit. */\n" in text
    assert list(reader.parse(text).cells) == ["sky130_fd_sc_hd__inv"]
