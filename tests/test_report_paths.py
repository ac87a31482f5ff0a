"""Timed paths report"""

import json

import pytest

from emrix.reports import ReportError
from emrix.reports.paths import read_chain
from report_cases import report, write, write_json

ROW_NUMBERS = ("ngspice_ns", "ccs_ceff_ns", "ccs_ceff_error_pct", "dmp_ceff_elmore_ns", "dmp_ceff_elmore_error_pct")


def chain_record(name="light", error=0.1):
    """A chain record with one net and one row, every field present."""
    row = {key: 0.1 for key in ROW_NUMBERS}
    row.update(launch="rise", stage="s1", cell="clkinv_8", arc="A -> Y", edge="fall", ccs_ceff_error_pct=error)
    net = {"net": "n1", "driver": "s1/Y", "receiver": "s2/A", "loads": [], "resistance_ohm": 25.0, "wire_pf": 0.005,
           "total_pf": 0.007}
    record = {key: "tt" for key in ("description", "corner", "commit", "ngspice")}
    record.update(chain=name, library="build/lib/sky130_fd_sc_hd/tt/emrix_sky130_fd_sc_hd__tt_025C_1v80.lib",
                  library_name="emrix_sky130_fd_sc_hd__tt_025C_1v80", bound_pct=10.0, input_transition_ns=0.1,
                  output_load_pf=0.005, segments=3, pi_wire=None, nets=[net], rows=[row, dict(row, launch="fall")],
                  worst={"ccs_ceff": row, "dmp_ceff_elmore": row}, passed=abs(error) <= 10.0, core_seconds=1.0,
                  sdf_check={"cell": "clkinv_8", "arc": "A -> Y", "instance": "s1", "edges": {"fall": {
                      "slew_ns": 0.05, "ceff_pf": 0.004, "lookup_ns": 0.021, "delay_ns": 0.021, "sdf_ns": 0.021}}})
    return record


def test_read_chain_and_refuse_a_broken_one(tmp_path):
    print("\nreport paths: a complete record reads; a missing file, a row without a field or no row fails",
          flush=True)
    path = tmp_path / "light.json"
    with pytest.raises(ReportError, match="not found; run the paths command first"):
        read_chain(path)
    path.write_text(json.dumps(chain_record()))
    assert read_chain(path)["rows"][0]["cell"] == "clkinv_8"

    broken = chain_record()
    del broken["rows"][0]["ccs_ceff_ns"]
    path.write_text(json.dumps(broken))
    with pytest.raises(ReportError, match=r"rows\[0\]: missing ccs_ceff_ns"):
        read_chain(path)
    path.write_text(json.dumps(dict(chain_record(), rows=[])))
    with pytest.raises(ReportError, match="no stage was timed"):
        read_chain(path)
    path.write_text("{")
    with pytest.raises(ReportError, match="not JSON"):
        read_chain(path)


def chains(root, records):
    """Chain descriptions and their records of one run at tt; the options that read them."""
    for record in records:
        write(root / "chains" / f"{record['chain']}.toml", "")
        write_json(root / "build" / "paths" / "tt" / f"{record['chain']}.json", record)
    return ["--chains", str(root / "chains"), "--build", str(root / "build"), "--output", str(root / "paths.md")]


def test_report_of_two_chains(tmp_path):
    print("\nreport paths: two chains give the summary, the stages and the SDF arc of each", flush=True)
    assert report("paths", *chains(tmp_path, [chain_record("light"), chain_record("heavy", error=-12.5)])) == 0
    text = (tmp_path / "paths.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report paths --chains ")
    for line in ("| heavy | 1 | -12.50 | +0.10 | miss |", "| light | 1 | +0.10 | +0.10 | pass |",
                 "At least one chain misses the gate", "| `n1` | s1/Y | s2/A | 25 | 5 | 7 |",
                 "| fall | 0.05 | 4 | 0.021000 | 0.021000 | 0.021000 |"):
        print(f"  has: {line}", flush=True)
        assert line in text


def test_pi_wire_and_added_loads(tmp_path):
    print("\nreport paths: a pi wire with added loads is named as such; a garbled pi_wire or a net without "
          "its loads fails", flush=True)
    record = chain_record("pi_fanout")
    record.update(segments=None, pi_wire={"near": 0.002, "resistance": 100.0, "far": 0.004})
    record["nets"][0]["loads"] = ["s1_load1:A", "s1_load2:A"]
    assert report("paths", *chains(tmp_path, [record, chain_record("light")])) == 0
    text = (tmp_path / "paths.md").read_text()
    for line in ("Each net is a pi wire of 2 fF at the driver, 100 ohm and 4 fF at the far end. Each added load "
                 "hangs on the far end of its net.", "| `n1` | s1/Y | s2/A and 2 added loads | 25 | 5 | 7 |",
                 "Each net is a ladder of 3 sections.\n"):
        print(f"  has: {line.strip()}", flush=True)
        assert line in text
    assert text.count("Each added load") == 1

    path = tmp_path / "pi_fanout.json"
    path.write_text(json.dumps(dict(record, pi_wire={"near": 0.002, "far": 0.004})))
    with pytest.raises(ReportError, match="pi_wire: resistance is None, not a number"):
        read_chain(path)
    del record["nets"][0]["loads"]
    path.write_text(json.dumps(record))
    with pytest.raises(ReportError, match=r"nets\[0\]: missing loads"):
        read_chain(path)


@pytest.mark.parametrize("change, words", [
    (lambda records: records[1].update(commit="4567def"), "differ in commit"),
    (lambda records: [record.update(corner="ss") for record in records], "the run is for corner ss, not tt"),
])
def test_chains_of_another_run_fail(tmp_path, capsys, change, words):
    print(f"\nreport paths: chains that fail with '{words}'", flush=True)
    records = [chain_record("light"), chain_record("heavy")]
    change(records)
    assert report("paths", *chains(tmp_path, records)) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "paths.md").exists()


def test_chain_without_a_record_fails(tmp_path, capsys):
    print("\nreport paths: a chain of chains/ without its record fails", flush=True)
    arguments = chains(tmp_path, [chain_record("light")])
    write(tmp_path / "chains" / "heavy.toml", "")
    assert report("paths", *arguments) == 1
    assert "heavy.json not found" in capsys.readouterr().err


def test_default_file_named_by_the_cell_library():
    from emrix.reports.paths import default_output
    record = chain_record("light")
    print(f"\nreport paths: a chain of {record['library']} goes to {default_output(record, 'tt')}", flush=True)
    assert str(default_output(record, "tt")).endswith("paths_hd_tt.md")
