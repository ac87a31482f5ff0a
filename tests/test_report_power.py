"""Power report"""

import json
import subprocess

import numpy as np
import pandas as pd
import pytest

from emrix import cli, reader, reports
from emrix.reports import ReportError, power
from report_cases import POWER_CASES, WRITTEN as WRITTEN_NAME, power_tree, report

WRITTEN = POWER_CASES / "written.lib"
KIT = POWER_CASES / "kit.lib"
INV, XOR, EBUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__ebufn_1"

# float bound of a hand calculation
EXACT = 1e-12


def frames(written=None, kit=None):
    """Leakage and energy frames of the case, or of texts given in its place."""
    own = reader.parse(written, "written") if written else reader.read(WRITTEN)
    shipped = reader.parse(kit, "kit") if kit else reader.read(KIT)
    return power.leakage_frame(own, shipped, "written", "kit"), power.energy_frame(own, shipped, "written", "kit")


def rows_of(summary):
    return {row["class"]: row for row in summary}


# Leakage

def test_leakage_ratio_against_a_hand_calculation():
    print("\nreport power: inv_1 when A leaks 2 nW in the written library and 2500 pW in the kit, 0.8 by hand",
          flush=True)
    (leakage, own_only, kit_only, totals), _ = frames()
    row = leakage[(leakage["cell"] == INV) & (leakage["when"] == "A")].iloc[0]
    assert row["kit_when"] == "A&!Y"
    assert row["own_w"] == pytest.approx(2e-9, rel=EXACT) and row["kit_w"] == pytest.approx(2.5e-9, rel=EXACT)
    assert row["ratio"] == pytest.approx(0.8, rel=EXACT)
    assert len(leakage) == 10 and own_only == [] and kit_only == []

    # cell_leakage_power: 2.5 nW against 2450 pW
    total = totals[totals["cell"] == INV].iloc[0]
    print(f"  cell_leakage_power ratio {total['ratio']:.6f}, by hand {2.5 / 2.45:.6f}", flush=True)
    assert total["ratio"] == pytest.approx(2.5 / 2.45, rel=EXACT)


def test_median_leakage_ratio_against_a_hand_calculation():
    print("\nreport power: the median and quartiles of the ten leakage ratios of the case by hand", flush=True)
    (leakage, *_), _ = frames()

    # Sorted: 1.5/4.0487, 3/3.9655, 0.8, 0.8, 2/2.3765, 1, 3.5/3.0441, 1.2, 1.25, 1.4. The median
    # lies halfway between the fifth and sixth, the third quartile three quarters from the
    # seventh to the eighth
    ratios = sorted([1.5 / 4.0487, 3 / 3.9655, 0.8, 0.8, 2 / 2.3765, 1.0, 3.5 / 3.0441, 1.2, 1.25, 1.4])
    q1, median, q3 = power.quartiles(leakage["ratio"])
    print(f"  {q1:.6f}, {median:.6f}, {q3:.6f}", flush=True)
    assert median == pytest.approx((2 / 2.3765 + 1.0) / 2, rel=EXACT)
    assert q1 == pytest.approx(ratios[2] + 0.25 * (ratios[3] - ratios[2]), rel=EXACT)
    assert q3 == pytest.approx(ratios[6] + 0.75 * (ratios[7] - ratios[6]), rel=EXACT)


def test_furthest_state_of_unequal_ratios_in_both_orders(tmp_path):
    print("\nreport power: the state furthest from the kit on a log scale, in either order of the states", flush=True)
    frame = pd.DataFrame({"cell": ["a", "b"], "when": ["A", "!A"], "ratio": [2.0, 0.4]})
    for order in (frame, frame.iloc[::-1]):
        assert power.furthest(order)["when"] == "!A"
    assert power.furthest(pd.DataFrame({"cell": ["a", "b"], "when": ["A", "!A"], "ratio": [2.6, 0.4]}))["when"] == "A"
    print("report power: ebufn_1 when !A&TE_B, at 1.5 against 4.0487 nW, is furthest with the groups reversed too",
          flush=True)
    text = WRITTEN.read_text()
    first, second = "            value : 2;\n            when : \"A&TE_B\";", "            value : 1.5;\n            when : \"!A&TE_B\";"
    assert text.count(first) == 1 and text.count(second) == 1
    swapped = text.replace(first, "SWAP").replace(second, first).replace("SWAP", second)
    for written in (None, swapped):
        (leakage, *_), _ = frames(written)
        far = power.furthest(leakage)
        assert (far["cell"], far["when"]) == (EBUF, "!A&TE_B")
        assert far["ratio"] == pytest.approx(1.5 / 4.0487, rel=EXACT)


def test_kit_state_of_several_products_and_states_of_one_side(tmp_path):
    print("\nreport power: a kit when of two products holds in both states, and a kit without a state lists it",
          flush=True)
    kit = KIT.read_text()
    for old in ('            value : 1000;\n            when : "!A&!B";\n', '            value : 1000;\n            when : "!A&B";\n'):
        assert kit.count(old) == 1
    merged = kit.replace('            value : 1000;\n            when : "!A&!B";\n',
                         '            value : 1000;\n            when : "!A&!B+!A&B";\n')
    merged = merged.replace("        leakage_power () {\n            value : 1000;\n            when : \"!A&B\";\n"
                            "        }\n", "")
    (leakage, own_only, kit_only, _), _ = frames(kit=merged)
    xor = leakage[leakage["cell"] == XOR]
    assert list(xor["kit_when"]) == ["!A&!B+!A&B", "!A&!B+!A&B", "A&!B", "A&B"]
    assert list(xor["ratio"]) == pytest.approx([1.0, 1.2, 1.4, 0.8], rel=EXACT)
    print("report power: a state on one side only is listed, the kit's A&B and then the written one", flush=True)
    group = '        leakage_power () {\n            value : VALUE;\n            when : "A&B";\n        }\n'
    kit_less = kit.replace(group.replace("VALUE", "2000"), "")
    written_less = WRITTEN.read_text().replace(group.replace("VALUE", "1.6"), "")
    assert kit_less != kit and written_less != WRITTEN.read_text()
    (leakage, own_only, kit_only, _), _ = frames(kit=kit_less)
    assert own_only == [f"{XOR} when A&B"] and kit_only == [] and len(leakage) == 9
    (leakage, own_only, kit_only, _), _ = frames(written=written_less)
    assert own_only == [] and kit_only == [f"{XOR} when A&B"] and len(leakage) == 9


def test_kit_without_leakage_has_no_ratio():
    print("\nreport power: a kit cell without leakage_power groups and a cell_leakage_power of 0, as the hdll "
          "library gives at ss, has no ratio and says so", flush=True)
    kit = KIT.read_text()
    start = kit.index('    cell ("sky130_fd_sc_hd__inv_1") {')
    end = kit.index("        pin (", start)
    bare = kit[:start] + '    cell ("sky130_fd_sc_hd__inv_1") {\n        cell_leakage_power : 0;\n' + kit[end:]
    (leakage, own_only, kit_only, totals), _ = frames(kit=bare)
    assert INV not in set(leakage["cell"]) and own_only == [f"every state of {INV}, since the kit gives none"]
    assert np.isnan(totals[totals["cell"] == INV].iloc[0]["ratio"])
    assert power.ratio_text(float("nan")) == "none, the kit gives 0"


def test_report_on_a_kit_without_leakage(tmp_path):
    print("\nreport power: a kit without any leakage_power group gives the energies and no leakage histogram",
          flush=True)
    kit = KIT.read_text()
    while "        leakage_power () {" in kit:
        start = kit.index("        leakage_power () {")
        kit = kit[:start] + kit[kit.index("        }\n", start) + len("        }\n"):]
    for total in ("2450", "1250", "3358.7"):
        kit = kit.replace(f"cell_leakage_power : {total};", "cell_leakage_power : 0;")
    assert report("power", *power_tree(tmp_path, kit=kit)) == 0
    text = (tmp_path / "power_hd_tt.md").read_text()
    assert "No state has a ratio to the kit, so no histogram is drawn." in text
    assert "| sky130_fd_sc_hd__inv_1 | 2500 | 0 | none, the kit gives 0 |" in text
    assert "| Median leakage ratio, quartiles | none |" in text
    assert not (tmp_path / "power_hd_tt_leakage.png").exists() and (tmp_path / "power_hd_tt_energy.png").exists()


# Internal energy

def test_class_median_against_a_hand_calculation():
    print("\nreport power: combinational fall of the case by hand", flush=True)
    _, (energy, outside, lacking, unused) = frames()
    rows = rows_of(power.class_summary(energy, outside, lacking))

    # points: 6 of inv_1 A, 8 of its Y inside the written slews, 32 of the XOR, 6 of ebufn_1 A
    # and 24 of its Z; the four of inv_1 Y at slew 1.5 lie outside
    assert len(energy) == 6 + 8 + 32 + 6 + 24 and len(outside) == 4

    # inv_1 Y fall: the kit's 0.5 fJ and -4 fJ lie at or under the 1 fJ floor, 5 against
    # 4 fJ and 3 against 2 fJ give 1.25 and 1.5, and slew 1.5 lies past the written 1 ns.
    # ebufn_1 Z from A fall: 10/8, 12/10, 11/11 and 13/13 give 1.25, 1.2, 1 and 1.
    # Sorted 1, 1, 1.2, 1.25, 1.25, 1.5: the median is (1.2 + 1.25) / 2, the first quartile
    # a quarter from 1 to 1.2, the third three quarters from 1.25 to 1.25
    fall = rows["combinational fall"]
    print(f"  {fall}", flush=True)
    assert (fall["points"], fall["ratios"], fall["floor"], fall["outside"]) == (8, 6, 2, 2)
    assert fall["ratio_median"] == pytest.approx(1.225, rel=EXACT)
    assert fall["ratio_q1"] == pytest.approx(1.05, rel=EXACT) and fall["ratio_q3"] == pytest.approx(1.25, rel=EXACT)

    # differences in fJ: 3.5, 6, 1, 1, 2, 2, 0, 0, median (1 + 2) / 2
    assert fall["difference_median"] == pytest.approx(1.5, rel=1e-9)
    print("report power: an XOR point between the kit's loads, read bilinearly: 0.01 + 0.049 / 0.099 * 0.02 pJ "
          "against 0.02 pJ", flush=True)
    point = energy[(energy["cell"] == XOR) & (energy["group"] == "X from A when !B")
                   & (energy["table"] == "rise_power") & (energy["point"] == (0.01, 0.05))].iloc[0]
    assert point["own_j"] == pytest.approx((0.01 + 0.049 / 0.099 * 0.02) * 1e-12, rel=1e-9)
    assert point["class"] == "non-unate"


def test_classes_of_the_case():
    print("\nreport power: every table of the case takes its class", flush=True)
    _, (energy, outside, lacking, unused) = frames()
    classes = dict(zip(zip(energy["cell"], energy["group"], energy["table"]), energy["class"]))
    assert classes[(INV, "Y from A", "rise_power")] == "combinational rise"
    assert classes[(INV, "Y from A", "fall_power")] == "combinational fall"
    assert classes[(XOR, "X from B when A", "fall_power")] == "non-unate"
    assert classes[(EBUF, "Z from TE_B when A", "fall_power")] == "three-state"
    assert classes[(EBUF, "Z from A when !TE_B", "rise_power")] == "combinational rise"
    assert classes[(INV, "A", "rise_power")] == "input pins"
    print("report power: the written A and B groups of the XOR find the kit's groups of their state and the "
          "one without a when, and the kit's A group without a when is left over", flush=True)
    kit_groups = dict(zip(energy["group"], energy["kit_group"]))
    assert kit_groups["X from A when !B"] == "X from A when (!B)" and kit_groups["X from B when A"] == "X from B"
    assert unused == [f"{XOR} X from A"]
    assert list(lacking["group"]) == ["TE_B", "TE_B"] and list(lacking["table"]) == ["rise_power", "fall_power"]


def test_both_senses_make_a_group_non_unate_in_either_order():
    print("\nreport power: the XOR's A groups are non-unate whichever sense stands first", flush=True)
    text = WRITTEN.read_text()
    positive = 'timing_sense : "positive_unate";\n                timing_type : "combinational";\n                when : "!B";'
    negative = 'timing_sense : "negative_unate";\n                timing_type : "combinational";\n                when : "B";'
    assert text.count(positive) == 1 and text.count(negative) == 1
    swapped = text.replace(positive, "SWAP").replace(negative, positive.replace('"!B"', '"B"')).replace(
        "SWAP", negative.replace('"B"', '"!B"'))
    for written in (None, swapped):
        _, (energy, *_) = frames(written)
        assert set(energy[energy["group"].str.startswith("X from A")]["class"]) == {"non-unate"}


def test_ratio_floor_and_axis_just_past_each_limit():
    print("\nreport power: a kit energy just over 1 fJ has a ratio, one at 1 fJ has none", flush=True)
    kit = KIT.read_text().replace('values("0.0005, -0.004", "0.004, 0.002", "0.006, 0.004");',
                                  'values("0.0010001, 0.001", "0.004, 0.002", "0.006, 0.004");')
    _, (energy, *_) = frames(kit=kit)
    fall = energy[(energy["cell"] == INV) & (energy["group"] == "Y from A") & (energy["table"] == "fall_power")]
    assert fall["ratio"].iloc[0] == pytest.approx(0.004 / 0.0010001, rel=1e-9) and np.isnan(fall["ratio"].iloc[1])
    print("report power: a ratio just past 8 or under 1/8 lies beyond the histogram's axis, 8 itself does not",
          flush=True)
    assert power.beyond_axis([8.0, 0.125, 1.0]) == 0
    assert power.beyond_axis([8.001, 0.1249, float("nan")]) == 2


def test_kit_point_just_past_the_written_index_is_outside():
    print("\nreport power: a kit slew 1e-6 past the written 1 ns, within its digits, is read at 1 ns; 1e-5 past "
          "is outside and named", flush=True)
    kit = KIT.read_text()
    old = 'index_1("0.01, 1, 1.5");'
    assert kit.count(old) == 2
    _, (energy, outside, *_) = frames(kit=kit.replace(old, 'index_1("0.01, 1.0000001, 1.5");'))
    assert len(outside) == 4
    _, (energy, outside, *_) = frames(kit=kit.replace(old, 'index_1("0.01, 1.00001, 1.5");'))
    assert len(outside) == 8 and set(outside["point"]) == {(1.00001, 0.001), (1.00001, 0.1), (1.5, 0.001),
                                                          (1.5, 0.1)}


def test_three_state_tables_on_the_deck_loads():
    print("\nreport power: Z's written index less its 2 fF meets the kit's bare loads point for point", flush=True)
    _, (energy, outside, *_) = frames()
    z = energy[(energy["cell"] == EBUF) & (energy["group"].str.startswith("Z"))]
    assert {point[1] for point in z["point"]} == {0.001, 0.1} and len(outside) == 4
    print("report power: an sg13g2 index of load plus the pin's capacitance moves down to min_capacitance", flush=True)
    table = reader.Table("rise_power", ("input_transition_time", "total_output_net_capacitance"),
                         (np.array([0.0186, 0.0966]), np.array([0.0054993, 0.0512993])), np.array([[1.0, 2.0],
                                                                                                   [3.0, 4.0]]))
    library = reader.read(KIT)
    pin = reader.Pin("Z", "output", {"three_state": "TE_B", "min_capacitance": "0.001"})
    moved = power.kit_deck_table(table, library, pin, "kit")
    assert moved.loads.tolist() == pytest.approx([0.001, 0.0468], rel=1e-9)
    assert moved.values.tolist() == [[1.0, 2.0], [3.0, 4.0]]


# The report

def test_report_of_the_case(tmp_path):
    print("\nreport power: the case tree gives the report and its two histograms", flush=True)
    assert report("power", *power_tree(tmp_path)) == 0
    text = (tmp_path / "power_hd_tt.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Written by `python3 -m emrix report power --config ")
    for line in ("| Commit of the characterisation | `abc1234` |", "| Decks | 21 |", "| ngspice core-seconds | 812 |",
                 "| sky130_fd_sc_hd__inv_1 | `A` | `A&!Y` | 2000 | 2500 | 0.800 |",
                 "| Median leakage ratio, quartiles | 0.921, 0.800 to 1.187 |", "| Energy points compared | 76 |",
                 "| combinational fall | 8 | 6 | 1.225 | 1.050 to 1.250 | +1.5 | +0.75 to +2.37 | 2 | 2 | 0 |",
                 "| sky130_fd_sc_hd__inv_1 | Y from A | rise_power | 1.5, 0.001; 1.5, 0.1 |",
                 "![Leakage ratio to the kit](power_hd_tt_leakage.png)",
                 "1 internal_power group of the kit stands beside no written group: sky130_fd_sc_hd__xor2_1 X from A."):
        print(f"  has: {line}", flush=True)
        assert line in text
    for kind in ("leakage", "energy"):
        assert (tmp_path / f"power_hd_tt_{kind}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def missing_run(root):
    (root / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json").unlink()


def missing_library(root):
    (root / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / WRITTEN_NAME).unlink()


def missing_kit(root):
    next((root / "kit").rglob("*.lib")).unlink()


@pytest.mark.parametrize("remove, message", [
    (missing_run, "run.json not found"),
    (missing_library, "named in"),
    (missing_kit, "has no shipped header"),
], ids=["run", "library", "kit"])
def test_missing_input_fails_before_anything_is_written(tmp_path, capsys, remove, message):
    print(f"\nreport power: without its {message.split()[0]} input the report fails and writes nothing", flush=True)
    options = power_tree(tmp_path)
    remove(tmp_path)
    assert report("power", *options) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("power_hd_tt*"))


@pytest.mark.parametrize("side, old, new, message", [
    ("written", "value : 1.4;", "value : 1.4x;", "not a number: 1.4x"),
    ("written", '            value : 3;\n            when : "!A";', '            value : 3;\n            when : "A";',
     "two leakage_power groups when A"),
    ("written", 'when : "!A&!TE_B";', 'when : "TE_B&A";', "two leakage_power groups of one state"),
    ("written", 'when : "!A&!B";\n        }', 'when : "!A|!B";\n        }', "not a conjunction of pins"),
    ("written", 'related_pin : "TE_B";\n                when : "!A";\n                rise_power',
     'related_pin : "TE_B";\n                when : "A";\n                rise_power', "two internal_power groups"),
    ("written", '                related_pin : "A";\n                when : "!TE_B";\n                rise_power',
     '                related_pin : "A";\n                when : "TE_B";\n                rise_power',
     "stands beside no timing group"),
    ("written", "cell_leakage_power : 1.3;", "", "xor2_1 has no cell_leakage_power"),
    ("kit", "value : 2400;", "value : -2400;", "leakage is never negative"),
    ("kit", 'when : "A&B";', 'when : "A&(B|C)";', "not a sum of products"),
    ("kit", 'cell ("sky130_fd_sc_hd__xor2_1")', 'cell ("sky130_fd_sc_hd__xnor2_1")',
     "0 cell groups sky130_fd_sc_hd__xor2_1"),
    ("kit", 'when : "!A&!B";', 'when : "!A";', "both hold in one state"),
    ("kit", 'values("0.002, 0.0022, 0.0024");', 'values("0.002, 0.0022");', "values do not fit"),
], ids=["garbled_value", "two_whens", "two_states", "disjunction", "two_groups", "no_timing_group",
        "no_total", "negative_kit", "kit_nested", "kit_cell", "kit_ambiguous", "kit_values"])
def test_garbled_input_fails(tmp_path, capsys, side, old, new, message):
    print(f"\nreport power: the {side} library with {new!r} in place of {old!r} fails naming '{message}'", flush=True)
    text = (WRITTEN if side == "written" else KIT).read_text()
    assert text.count(old) == 1, old
    options = power_tree(tmp_path, **{side: text.replace(old, new)})
    assert report("power", *options) == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("power_hd_tt*"))


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("decks"), "missing decks"),
    (lambda record: record.update(core_seconds="many"), "core_seconds is 'many'"),
], ids=["no_decks", "garbled_core_seconds"])
def test_garbled_run_record_fails(tmp_path, capsys, change, message):
    print(f"\nreport power: a run record that fails with '{message}'", flush=True)
    assert report("power", *power_tree(tmp_path, run=change)) == 1
    assert message in capsys.readouterr().err


def test_unreadable_run_record_and_library_without_power_fail(tmp_path, capsys):
    print("\nreport power: a run.json that is no JSON, and a written library without power, fail", flush=True)
    options = power_tree(tmp_path)
    (tmp_path / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json").write_text("{")
    assert report("power", *options) == 1
    assert "not JSON" in capsys.readouterr().err
    text = WRITTEN.read_text()
    start, end = text.index("        leakage_power () {"), text.index("        cell_leakage_power : 2.5;")
    assert report("power", *power_tree(tmp_path, written=text[:start] + text[end:])) == 1
    assert "sky130_fd_sc_hd__inv_1 holds no leakage_power group" in capsys.readouterr().err
    assert json.loads((tmp_path / "build" / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json").read_text())["decks"] == 21


def test_tables_over_other_axes_fail():
    print("\nreport power: a lookup on a table of another shape names both tables", flush=True)
    own = reader.Table("rise_power", ("input_net_transition",), (np.array([0.01, 1.0]),), np.array([1.0, 2.0]))
    kit = reader.Table("rise_power", (), (), np.array(1.0))
    with pytest.raises(ReportError, match="a table over input_net_transition against the kit's over no axis"):
        power.compare_table(own, kit, "case")


def test_changed_checkout_is_refused_unless_allowed(tmp_path, monkeypatch, capsys):
    print("\nreport power: refused on a changed checkout without --allow-changes, and says so with it", flush=True)
    checkout = tmp_path / "checkout"
    checkout.mkdir()
    for words in (["init", "-q"], ["add", "tracked.txt"], ["commit", "-q", "-m", "first"]):
        if words[0] == "add":
            (checkout / "tracked.txt").write_text("first\n")
        subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost", *words], cwd=checkout,
                       check=True, capture_output=True)
    monkeypatch.setattr(reports, "ROOT", checkout)
    (checkout / "tracked.txt").write_text("second\n")
    options = power_tree(tmp_path / "tree")
    assert cli.main(["report", "power", *options]) == 1
    assert "give --allow-changes" in capsys.readouterr().err
    assert not list((tmp_path / "tree").glob("power_hd_tt*"))
    assert cli.main(["report", "power", *options, "--allow-changes"]) == 0
    assert "with 1 tracked files changed." in (tmp_path / "tree" / "power_hd_tt.md").read_text().splitlines()[0]
