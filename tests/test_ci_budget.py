"""CI step timing and budget report"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from emrix.reports import ci_budget as report
from emrix.reports import read_step_records
from report_cases import report as run_report

ROOT = Path(__file__).resolve().parent.parent
STEP_SCRIPT = ROOT / "scripts" / "ci_step.py"

MAKEFILE = """\
STEP := python3 scripts/ci_step.py

library:
\t$(STEP) characterisation python3 -m emrix characterize --corner tt

step-records:
\trm -f build/ci_steps.jsonl

test: step-records library
\t$(STEP) pytest python3 -m pytest -q
\t$(STEP) signoff signoff run signoff/emrix.toml | tee build/signoff.log
\t@echo done

mapping:
\t$(STEP) mapping python3 -m emrix map build/lib/tt/*.lib
"""

# Hand figures: each step takes max(core / 2, wall) on two cores
#   characterisation  core 1000, wall 520  ->  500 vs 520  ->  520
#   pytest            core  300, wall 100  ->  150 vs 100  ->  150
#   signoff           core  200, wall 180  ->  100 vs 180  ->  180
#   measured                                                  850
# and each estimate core / min(parallelism, 2)
#   bench             core  600, parallelism 4.0  ->  300
#   hdll              core  120, parallelism 1.5  ->   80
#   all                                               1230
STEPS = [("characterisation", 1000.0, 520.0), ("pytest", 300.0, 100.0), ("signoff", 200.0, 180.0)]
MEASURED_TWO_CORE = 850.0
PROJECTION = 1230.0
LOWER_BOUND = (1000 + 300 + 200 + 600 + 120) / 2

ESTIMATES = """\
[[estimate]]
step = "bench"
part = "bench sample"
core_seconds = 600
parallelism = 4.0
basis = "hand figure"

[[estimate]]
step = "hdll"
part = "hdll sample"
core_seconds = 120
parallelism = 1.5
basis = "hand figure"
"""


def record(step, core, wall, status=0, commit="0123abc", cores=8):
    return json.dumps({"step": step, "core_seconds": core, "wall_seconds": wall, "status": status,
                       "commit": commit, "cores": cores, "command": f"python3 -m {step} --jobs 2"})


def write_inputs(tmp_path, lines=None, estimates=ESTIMATES, makefile=MAKEFILE, ngspice=950.0):
    lines = [record(*step) for step in STEPS] if lines is None else lines
    (tmp_path / "ci_steps.jsonl").write_text("".join(line + "\n" for line in lines))
    (tmp_path / "ci_estimates.toml").write_text(estimates)
    (tmp_path / "Makefile").write_text(makefile)
    (tmp_path / "run.json").write_text(json.dumps({"core_seconds": ngspice}))
    return ["--records", str(tmp_path / "ci_steps.jsonl"), "--estimates", str(tmp_path / "ci_estimates.toml"),
            "--makefile", str(tmp_path / "Makefile"), "--output", str(tmp_path / "ci_budget.md"),
            "--run", str(tmp_path / "run.json")]


def run_step(tmp_path, *command):
    return subprocess.run([sys.executable, str(STEP_SCRIPT), *command], cwd=tmp_path,
                          capture_output=True, text=True)


def test_step_passes_exit_status_on(tmp_path):
    print("\ncheck: a step that exits 3 makes the wrapper exit 3, and its record says so")
    result = run_step(tmp_path, "failing", sys.executable, "-c", "import sys; sys.exit(3)")
    assert result.returncode == 3
    assert "step failing:" in result.stderr
    saved = json.loads((tmp_path / "build" / "ci_steps.jsonl").read_text())
    assert saved["step"] == "failing" and saved["status"] == 3

    print("check: a step that passes exits 0 and appends a second record")
    result = run_step(tmp_path, "passing", sys.executable, "-c", "pass")
    assert result.returncode == 0
    assert len((tmp_path / "build" / "ci_steps.jsonl").read_text().splitlines()) == 2


def test_step_keeps_stdout_for_a_pipe(tmp_path):
    print("\ncheck: the summary goes to stderr, so the step's own last line stays last on stdout")
    result = run_step(tmp_path, "echo", sys.executable, "-c", "print('SIGNOFF OPEN')")
    assert result.stdout.splitlines()[-1] == "SIGNOFF OPEN"


def test_step_that_cannot_start_fails(tmp_path):
    print("\ncheck: a missing command fails with 127 and is recorded")
    result = run_step(tmp_path, "missing", "nokit-command-that-does-not-exist")
    assert result.returncode == 127
    assert json.loads((tmp_path / "build" / "ci_steps.jsonl").read_text())["status"] == 127


def test_step_counts_grandchildren(tmp_path):
    print("\ncheck: processor time of a grandchild is counted in the step")
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass"
    parent = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {busy!r}])"
    result = run_step(tmp_path, "nested", sys.executable, "-c", parent)
    assert result.returncode == 0
    saved = json.loads((tmp_path / "build" / "ci_steps.jsonl").read_text())
    assert 0.4 <= saved["core_seconds"] < 5
    assert saved["wall_seconds"] >= 0.4


def test_step_without_command_is_refused(tmp_path):
    print("\ncheck: the wrapper refuses a name without a command")
    result = run_step(tmp_path, "lonely")
    assert result.returncode == 2
    assert not (tmp_path / "build" / "ci_steps.jsonl").exists()


def test_makefile_steps_in_run_order(tmp_path):
    print("\ncheck: the steps of make test come from its prerequisites first, then its recipe")
    write_inputs(tmp_path)
    steps = report.makefile_steps(tmp_path / "Makefile")
    assert steps == ["characterisation", "pytest", "signoff"]


def test_projection_by_hand(tmp_path):
    print("\ncheck: the projection equals the hand figures")
    arguments = write_inputs(tmp_path)
    records = read_step_records(tmp_path / "ci_steps.jsonl")
    result = report.budget(records, report.makefile_steps(tmp_path / "Makefile"),
                           report.read_estimates(tmp_path / "ci_estimates.toml")[0])
    assert result["measured_two_core_seconds"] == pytest.approx(MEASURED_TWO_CORE)
    assert result["projection_seconds"] == pytest.approx(PROJECTION)
    assert result["lower_bound_seconds"] == pytest.approx(LOWER_BOUND)
    assert result["longest"]["step"] == "characterisation"

    print("check: the written report carries the figures and marks the estimates")
    assert run_report("ci_budget", *arguments) == 0
    text = (tmp_path / "ci_budget.md").read_text()
    assert f"{PROJECTION / 60:.1f} min" in text
    assert "estimates, not measurements" in text
    assert "of commit 0123abc" in text and "--jobs 2" in text
    assert "is within 45 minutes, so the tt characterisation in CI stays as it is" in text


def test_longest_step_in_both_orders(tmp_path):
    print("\ncheck: the longest step is found whichever comes first")
    write_inputs(tmp_path)
    steps = report.makefile_steps(tmp_path / "Makefile")
    for order in ((300.0, 900.0), (900.0, 300.0)):
        lines = [record("characterisation", order[0], order[0] / 2), record("pytest", order[1], order[1] / 2),
                 record("signoff", 10.0, 10.0)]
        write_inputs(tmp_path, lines)
        result = report.budget(read_step_records(tmp_path / "ci_steps.jsonl"), steps, [])
        longest = "characterisation" if order[0] > order[1] else "pytest"
        assert result["longest"]["step"] == longest


def test_sample_rule_just_past_45_minutes(tmp_path):
    print("\ncheck: 45 minutes exactly stays within the rule, one second more passes it")
    write_inputs(tmp_path)
    steps = report.makefile_steps(tmp_path / "Makefile")
    for seconds, passes in ((2700.0, False), (2701.0, True)):
        lines = [record("characterisation", 2 * (seconds - 200), (seconds - 200) / 2),
                 record("pytest", 100.0, 100.0), record("signoff", 100.0, 100.0)]
        write_inputs(tmp_path, lines)
        result = report.budget(read_step_records(tmp_path / "ci_steps.jsonl"), steps, [])
        assert result["projection_seconds"] == pytest.approx(seconds)
        assert result["passes_sample_rule"] is passes


def test_built_part_replaces_its_estimate(tmp_path):
    print("\ncheck: a measured step of an estimated part takes the estimate's place")
    makefile = MAKEFILE.replace("\t@echo done", "\t$(STEP) hdll python3 -m emrix characterize --corner tt\n\t@echo done")
    lines = [record(*step) for step in STEPS] + [record("hdll", 50.0, 40.0)]
    write_inputs(tmp_path, lines, makefile=makefile)
    result = report.budget(read_step_records(tmp_path / "ci_steps.jsonl"),
                           report.makefile_steps(tmp_path / "Makefile"),
                           report.read_estimates(tmp_path / "ci_estimates.toml")[0])
    assert result["built"] == ["hdll"]
    assert [row["step"] for row in result["to_come"]] == ["bench"]
    assert result["projection_seconds"] == pytest.approx(MEASURED_TWO_CORE + 40.0 + 300.0)


@pytest.mark.parametrize("case", ["missing step", "garbled line", "missing key", "text figure", "empty line",
                                  "second record", "two commits", "failed step", "unknown step", "no file"])
def test_bad_records_fail(tmp_path, case):
    print(f"\ncheck: {case} fails the report")
    lines = [record(*step) for step in STEPS]
    if case == "missing step":
        del lines[1]
    elif case == "garbled line":
        lines[1] = lines[1][:25]
    elif case == "missing key":
        lines[1] = json.dumps({key: value for key, value in json.loads(lines[1]).items() if key != "core_seconds"})
    elif case == "text figure":
        lines[1] = lines[1].replace('"core_seconds": 300.0', '"core_seconds": "300"')
    elif case == "empty line":
        lines.insert(1, "")
    elif case == "second record":
        lines.append(record("pytest", 1.0, 1.0))
    elif case == "two commits":
        lines[2] = record("signoff", 200.0, 180.0, commit="4567def")
    elif case == "failed step":
        lines[2] = record("signoff", 200.0, 180.0, status=1)
    elif case == "unknown step":
        lines.append(record("nokit", 1.0, 1.0))
    arguments = write_inputs(tmp_path, lines)
    if case == "no file":
        (tmp_path / "ci_steps.jsonl").unlink()
    assert run_report("ci_budget", *arguments) == 1
    assert not (tmp_path / "ci_budget.md").exists()


@pytest.mark.parametrize("case", ["no file", "no entry", "negative figure", "garbled toml", "parallelism below 1"])
def test_bad_estimates_fail(tmp_path, case):
    print(f"\ncheck: an estimate table with {case} fails the report")
    estimates = {"no entry": "# nothing\n", "negative figure": ESTIMATES.replace("core_seconds = 600", "core_seconds = -600"),
                 "garbled toml": ESTIMATES.replace("[[estimate]]", "[[estimate", 1),
                 "parallelism below 1": ESTIMATES.replace("parallelism = 1.5", "parallelism = 0.5")}.get(case, ESTIMATES)
    arguments = write_inputs(tmp_path, estimates=estimates)
    if case == "no file":
        (tmp_path / "ci_estimates.toml").unlink()
    assert run_report("ci_budget", *arguments) == 1


def test_print_steps(tmp_path, capsys):
    print("\ncheck: printing the steps of a whole run passes and gives each step's figures")
    arguments = write_inputs(tmp_path)
    assert run_report("ci_budget", *arguments, "--print-steps") == 0
    printed = capsys.readouterr().out
    assert "characterisation" in printed and "1000.0" in printed and "1500.0" in printed

    print("check: printing fails when a step has no record")
    write_inputs(tmp_path, [record(*step) for step in STEPS[:2]])
    assert run_report("ci_budget", *arguments, "--print-steps") == 1
    assert "no record" in capsys.readouterr().out


def test_print_steps_refuses_garbled_records(tmp_path):
    print("\ncheck: printing the steps fails on a garbled line and on a missing file")
    arguments = write_inputs(tmp_path, [record(*STEPS[0]), "{\"step\": \"pytest\""])
    assert run_report("ci_budget", *arguments, "--print-steps") == 1
    (tmp_path / "ci_steps.jsonl").unlink()
    assert run_report("ci_budget", *arguments, "--print-steps") == 1


def test_failing_step_fails_make(tmp_path):
    print("\ncheck: a failing timed step stops make with an error, also when piped through tee")
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    (scripts / "ci_step.py").write_text(STEP_SCRIPT.read_text())
    makefile = (
        "SHELL := /bin/bash\n"
        ".SHELLFLAGS := -euo pipefail -c\n"
        f"STEP := {sys.executable} scripts/ci_step.py\n"
        "piped:\n"
        f"\t$(STEP) piped {sys.executable} -c 'import sys; sys.exit(3)' | tee piped.log\n"
        "\ttouch after_piped\n"
        "plain:\n"
        f"\t$(STEP) plain {sys.executable} -c 'import sys; sys.exit(4)'\n"
        "\ttouch after_plain\n"
    )
    (tmp_path / "Makefile").write_text(makefile)
    for target in ("piped", "plain"):
        result = subprocess.run(["make", target], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode != 0
        assert not (tmp_path / f"after_{target}").exists()
    statuses = [json.loads(line)["status"] for line in (tmp_path / "build" / "ci_steps.jsonl").read_text().splitlines()]
    assert statuses == [3, 4]


@pytest.mark.parametrize("ngspice, passes", [(1000.0, True), (1000.5, False)])
def test_characterisation_against_its_own_count(tmp_path, ngspice, passes):
    print(f"\ncheck: a characterisation step of 1000 core-s against {ngspice} core-s of ngspice in run.json")
    arguments = write_inputs(tmp_path, ngspice=ngspice)
    assert run_report("ci_budget", *arguments) == (0 if passes else 1)


@pytest.mark.parametrize("case", ["no file", "garbled", "no figure"])
def test_characterisation_count_unreadable(tmp_path, case):
    print(f"\ncheck: run.json with {case} fails the report")
    arguments = write_inputs(tmp_path)
    if case == "no file":
        (tmp_path / "run.json").unlink()
    else:
        (tmp_path / "run.json").write_text("{\"core_seconds\": " if case == "garbled" else "{\"decks\": 56}")
    assert run_report("ci_budget", *arguments) == 1


def test_empty_estimate_list_means_every_part_built(tmp_path):
    print("\ncheck: an empty estimate list projects the measured steps alone")
    write_inputs(tmp_path, estimates='note = ""\nestimate = []\n')
    result = report.budget(read_step_records(tmp_path / "ci_steps.jsonl"),
                           report.makefile_steps(tmp_path / "Makefile"),
                           report.read_estimates(tmp_path / "ci_estimates.toml")[0])
    assert result["to_come"] == []
    assert result["projection_seconds"] == pytest.approx(MEASURED_TWO_CORE)


def test_steps_of_macros_and_sub_makes(tmp_path):
    print("\ncheck: steps in a define called from a rule and in a target that make runs again are counted")
    makefile = ("STEP := python3 scripts/ci_step.py\n\n"
                "define sample\n\t$(STEP) characterisation_$(1) true $(2)\nendef\n\n"
                "test: library\n\t$(MAKE) --no-print-directory corners\n\t$(STEP) pytest true\n\n"
                "library:\n\t$(STEP) characterisation true\n\n"
                "corners:\n\t$(call sample,ss_sample,$(HD)/ss_sample)\n")
    (tmp_path / "Makefile").write_text(makefile)
    assert report.makefile_steps(tmp_path / "Makefile") == ["characterisation", "characterisation_ss_sample", "pytest"]
