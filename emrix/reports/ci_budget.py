"""CI budget on two cores"""

import json
import re
import tomllib
from pathlib import Path

import pandas as pd

from emrix.reports import (STEP_RECORD_KEYS, ReportError, check_fields, commit_state, frame_table, opening,
                           read_step_records, report_path, shown, write_report)

NAME = "ci_budget"
CHARACTERISATION = "characterisation"
TARGET = "test"
TWO_CORES = 2
CI_LIMIT_MINUTES = 60
SAMPLE_RULE_MINUTES = 45

ESTIMATE_KEYS = {"step": str, "part": str, "core_seconds": (int, float), "parallelism": (int, float),
                 "basis": str}

STEP_LINE = re.compile(r"^\t.*\$\(STEP\)\s+(\S+)")
MAKE_LINE = re.compile(r"^\t\$\(MAKE\)(?:\s+-\S+)*\s+([A-Za-z0-9_.-]+)\s*$")
CALL_LINE = re.compile(r"^\t\$\(call\s+([A-Za-z0-9_]+),(.*)\)\s*$")
RULE_LINE = re.compile(r"^([A-Za-z0-9_.-]+)\s*:(?!=)\s*(.*)$")
JOBS_OPTION = re.compile(r"--jobs\s+(\d+)")


def makefile_steps(path, target=TARGET):
    """Names of the timed steps that make TARGET runs, in order."""
    if not Path(path).is_file():
        raise ReportError(f"{path} is missing")

    # Collect prerequisites and timed recipe lines per rule, and the timed lines of each define
    rules = {}
    macros = {}
    current = None
    macro = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("define "):
            macro = line.split()[1]
            macros[macro] = []
            continue
        if macro is not None:
            if line.strip() == "endef":
                macro = None
            else:
                step = STEP_LINE.match(line)
                if step:
                    macros[macro].append(step.group(1))
            continue
        submake = MAKE_LINE.match(line)
        if submake and current is not None:
            rules[current]["steps"].append(("make", submake.group(1)))
            continue
        call = CALL_LINE.match(line)
        if call and current is not None and call.group(1) in macros:
            arguments = [argument.strip() for argument in call.group(2).split(",")]
            for name in macros[call.group(1)]:
                for number, argument in enumerate(arguments, start=1):
                    name = name.replace(f"$({number})", argument)
                rules[current]["steps"].append(name)
            continue
        rule = RULE_LINE.match(line)
        if rule and not line.startswith("\t"):
            current = rule.group(1)
            prerequisites = rule.group(2).split("#")[0].split()
            rules[current] = {"prerequisites": prerequisites, "steps": []}
            continue
        step = STEP_LINE.match(line)
        if step and current is not None:
            rules[current]["steps"].append(step.group(1))

    if target not in rules:
        raise ReportError(f"{path} has no rule for {target}")

    # Walk the prerequisites first, as make does without -j
    steps = []
    seen = set()

    def visit(name):
        if name in seen or name not in rules:
            return
        seen.add(name)
        for prerequisite in rules[name]["prerequisites"]:
            visit(prerequisite)

        # Follow a recipe line that runs make on another target in its place
        for step in rules[name]["steps"]:
            if isinstance(step, tuple):
                visit(step[1])
            else:
                steps.append(step)

    visit(target)
    if not steps:
        raise ReportError(f"make {target} in {path} runs no timed step")
    duplicates = sorted({name for name in steps if steps.count(name) > 1})
    if duplicates:
        raise ReportError(f"{path} times more than one step as {', '.join(duplicates)}")
    return steps


def read_estimates(path):
    """Estimated steps of parts not built yet, in file order, and the table's note."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} is not TOML: {error}") from error

    # Take an empty list as every part built; a missing list is an error
    parts = table.get("estimate")
    if not isinstance(parts, list):
        raise ReportError(f"{path} has no estimate list")
    note = table.get("note", "")
    if not isinstance(note, str):
        raise ReportError(f"{path} has a note that is not text")
    estimates = []
    names = set()
    for number, part in enumerate(parts, start=1):
        where = f"{path} estimate {number}"
        check_fields(part, ESTIMATE_KEYS, where)
        if part["parallelism"] < 1:
            raise ReportError(f"{where} has a parallelism below 1")
        if part["step"] in names:
            raise ReportError(f"{where} names step {part['step']} a second time")
        names.add(part["step"])
        estimates.append(part)
    return estimates, note


def cross_check(records, run_path):
    """Compare the characterisation step with the ngspice core-seconds that the characteriser counts itself."""
    run_path = Path(run_path)
    if CHARACTERISATION not in records:
        raise ReportError(f"no step record for {CHARACTERISATION}")
    if not run_path.is_file():
        raise ReportError(f"{run_path} is missing; it holds the characteriser's own count")
    try:
        run = json.loads(run_path.read_text())
        ngspice = float(run["core_seconds"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{run_path} has no readable core_seconds: {error}") from error
    step = records[CHARACTERISATION]["core_seconds"]

    # Fail when the wrapper counts less than the ngspice runs within the step
    if step < ngspice:
        raise ReportError(f"the {CHARACTERISATION} step counts {step:.1f} core-s, less than the {ngspice:.1f} "
                          f"core-s of ngspice that {run_path} records")
    return {"step": step, "ngspice": ngspice, "run": run_path}


def measured_row(record):
    core = record["core_seconds"]
    wall = record["wall_seconds"]

    # A step that kept fewer than two cores busy takes its measured wall time
    parallelism = core / wall if wall > 0 else 1.0
    return {"step": record["step"], "part": "", "core_seconds": core, "wall_seconds": wall,
            "parallelism": parallelism, "two_core_seconds": max(core / TWO_CORES, wall), "basis": "",
            "measured": True}


def estimated_row(part):
    return {"step": part["step"], "part": part["part"], "core_seconds": part["core_seconds"],
            "wall_seconds": None, "parallelism": part["parallelism"],
            "two_core_seconds": part["core_seconds"] / min(part["parallelism"], TWO_CORES),
            "basis": part["basis"], "measured": False}


def budget(records, steps, estimates):
    """Rows of make test and of the parts to come, with the two-core projection."""
    missing = [name for name in steps if name not in records]
    if missing:
        raise ReportError(f"no step record for {', '.join(missing)}")
    unknown = [name for name in records if name not in steps]
    if unknown:
        raise ReportError(f"records of steps that make test does not run: {', '.join(unknown)}")

    # Let a built part replace its estimate with its measured step
    rows = [measured_row(records[name]) for name in steps]
    built = [part["step"] for part in estimates if part["step"] in records]
    to_come = [estimated_row(part) for part in estimates if part["step"] not in records]

    measured_core = sum(row["core_seconds"] for row in rows)
    estimated_core = sum(row["core_seconds"] for row in to_come)
    longest = max(rows + to_come, key=lambda row: row["two_core_seconds"])
    projection = sum(row["two_core_seconds"] for row in rows + to_come)
    return {
        "rows": rows,
        "to_come": to_come,
        "built": built,
        "measured_core_seconds": measured_core,
        "measured_wall_seconds": sum(row["wall_seconds"] for row in rows),
        "measured_two_core_seconds": sum(row["two_core_seconds"] for row in rows),
        "estimated_core_seconds": estimated_core,
        "estimated_two_core_seconds": sum(row["two_core_seconds"] for row in to_come),
        "lower_bound_seconds": (measured_core + estimated_core) / TWO_CORES,
        "projection_seconds": projection,
        "longest": longest,
        "passes_sample_rule": projection > SAMPLE_RULE_MINUTES * 60,
        "passes_limit": projection > CI_LIMIT_MINUTES * 60,
    }


def run_jobs(records):
    jobs = sorted({match.group(1) for record in records.values() for match in JOBS_OPTION.finditer(record["command"])})
    if not jobs:
        return "as many ngspice workers as cores"
    return f"--jobs {' and '.join(jobs)} for ngspice"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def step_rows(rows):
    """Rows of measured or estimated steps as text."""
    return [{"part": row["part"], "step": row["step"], "core": f"{row['core_seconds']:.0f}",
             "wall": "" if row["wall_seconds"] is None else f"{row['wall_seconds']:.0f}",
             "busy": f"{row['parallelism']:.2f}", "projected": f"{row['two_core_seconds']:.0f} s",
             "basis": row["basis"]} for row in rows]


def total_row(core, wall, projected):
    """The total row of a step table, in the step and the part column alike."""
    return {"part": "total", "step": "total", "core": f"{core:.0f}", "wall": "" if wall is None else f"{wall:.0f}",
            "busy": "", "projected": f"{projected:.0f} s ({minutes(projected)})", "basis": ""}


def render(command, commit, result, records, records_path, estimates_path, where, note="", estimates_note="",
           check=None):
    first = next(iter(records.values()))
    changed = max(record.get("changed_files", 0) for record in records.values())
    state = f", with {changed} tracked files changed from the commit" if changed else ""
    machine = first.get("machine_cores")
    cores = f"{first['cores']} cores"
    if machine and machine != first["cores"]:
        cores = f"{first['cores']} of {machine} cores"
    run = f"`make test` in {where} of commit {first['commit'][:7]}{state}, on {cores} with {run_jobs(records)}"
    lines = [
        *opening(command, commit, "CI budget on two cores"),
        "CI must end within 60 minutes on a machine with 2 cores. This report projects the time of "
        "`make test` on such a machine from the core-seconds and wall time of each of its steps, and adds "
        "estimates for the parts that open issues bring into CI.",
        "",
        f"It was written from `{shown(records_path)}` of {run}, and from the estimates in "
        f"`{shown(estimates_path)}`." + (f" {note}" if note else ""),
        "",
        "## Measured steps",
        "",
        "Each step of `make test` runs under `scripts/ci_step.py`, which counts the user and system time of "
        "the step and of every process it waited for. A step that kept fewer than two cores busy on "
        "average takes its measured wall time on two cores, and any other takes half its core-seconds.",
        "",
        f"The {CHARACTERISATION} step counts {check['step']:.1f} core-seconds, of which the characteriser "
        f"itself counts {check['ngspice']:.1f} in ngspice runs in `{shown(check['run'])}`. The report fails "
        "when the step counts less than that.",
        "",
    ]
    measured = pd.DataFrame(step_rows(result["rows"]) + [total_row(
        result["measured_core_seconds"], result["measured_wall_seconds"], result["measured_two_core_seconds"])])
    lines += [frame_table(measured, {"step": "Step", "core": "Core-seconds", "wall": "Wall seconds",
                                     "busy": "Cores kept busy", "projected": "Projected on 2 cores"},
                          right=("core", "wall", "busy", "projected")), "", "## Parts to come", ""]
    if result["to_come"]:
        to_come = pd.DataFrame(step_rows(result["to_come"]) + [dict(total_row(
            result["estimated_core_seconds"], None, result["estimated_two_core_seconds"]), step="")])
        lines += [
            "These figures are estimates, not measurements. Each becomes the measured figure of its step once "
            "the part is built and `make test` runs it under the step name given here.",
            "",
            frame_table(to_come, {"part": "Part", "step": "Step", "core": "Estimated core-seconds",
                                  "busy": "Cores it keeps busy", "projected": "Projected on 2 cores",
                                  "basis": "Basis of the estimate"}, right=("core", "busy", "projected")),
        ]
        if estimates_note:
            lines += ["", estimates_note]
    else:
        lines.append(f"Every part of `{shown(estimates_path)}` is built and measured above.")
    if result["built"]:
        lines += ["", f"Built and measured in place of their estimates: {', '.join(result['built'])}."]

    longest = result["longest"]
    kind = "measured" if longest["measured"] else "estimated"
    if result["passes_sample_rule"]:
        verdict = (f"passes {SAMPLE_RULE_MINUTES} minutes, so the tt characterisation in CI is due to move to a "
                   "fixed sample")
    else:
        verdict = f"is within {SAMPLE_RULE_MINUTES} minutes, so the tt characterisation in CI stays as it is"
    limit = "passes" if result["passes_limit"] else "is within"
    figures = pd.DataFrame([
        ("Measured steps on 2 cores", minutes(result["measured_two_core_seconds"])),
        ("Estimated parts on 2 cores", minutes(result["estimated_two_core_seconds"])),
        ("Projection of `make test` on 2 cores", minutes(result["projection_seconds"])),
        ("Least possible time, all core-seconds over 2", minutes(result["lower_bound_seconds"])),
        (f"Longest step on 2 cores ({longest['step']}, {kind})", minutes(longest["two_core_seconds"]))],
        columns=["figure", "value"])
    lines += [
        "",
        "## Projection",
        "",
        frame_table(figures, {"figure": "Figure", "value": "Value"}, right=("value",)),
        "",
        f"The rule is this. CI must end within {CI_LIMIT_MINUTES} minutes on 2 cores. When the projection passes "
        f"{SAMPLE_RULE_MINUTES} minutes, the tt characterisation in CI moves to a fixed sample of cells named in "
        "its configuration, written under its own library name, with a signoff configuration that lists exactly "
        "those cells, and the full six cells stay the main command of the README. Until then the tt "
        "characterisation in CI stays as it is.",
        "",
        f"The projection of {minutes(result['projection_seconds'])} {verdict}. It {limit} the limit of "
        f"{CI_LIMIT_MINUTES} minutes. It covers `make test` alone. The apt and pip steps of `.ci/run` come on top "
        "and are not measured here.",
        "",
    ]
    return "\n".join(lines)


def print_steps(records, steps):
    """Print the figures of each step, as .ci/run does at its end; returns the steps without a record."""
    total_core = 0.0
    total_wall = 0.0
    print(f"{'step':<18} {'core-s':>10} {'wall s':>10} {'status':>7}")
    for name in steps + [name for name in records if name not in steps]:
        if name not in records:
            print(f"{name:<18} {'no record':>10}")
            continue
        record = records[name]
        print(f"{name:<18} {record['core_seconds']:>10.1f} {record['wall_seconds']:>10.1f} {record['status']:>7}")
        total_core += record["core_seconds"]
        total_wall += record["wall_seconds"]
    print(f"{'total':<18} {total_core:>10.1f} {total_wall:>10.1f}")
    print(f"on 2 cores no less than {minutes(total_core / TWO_CORES)}, the core-seconds over 2")
    return [name for name in steps if name not in records]


def read_lines(path):
    """Records as they stand, for printing after a failed run."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise ReportError(f"{path} line {number} is not JSON: {error}") from error
        check_fields(record, STEP_RECORD_KEYS, f"{path} line {number}")
        records[record["step"]] = record
    return records


def add_arguments(parser):
    parser.add_argument("--records", help="step records of make test (default BUILD/ci_steps.jsonl)")
    parser.add_argument("--makefile", default="Makefile")
    parser.add_argument("--estimates", default="reports/ci_estimates.toml")
    parser.add_argument("--run", help="run.json of the characterisation "
                                      "(default BUILD/lib/sky130_fd_sc_hd/tt/run.json)")
    parser.add_argument("--output", help="report to write (default reports/ci_budget.md)")
    parser.add_argument("--where", default="a clean clone",
                        help="where the run was made, as in 'a clean clone' or 'a worktree'")
    parser.add_argument("--note", default="", help="a sentence on the run, such as the load of a shared machine")
    parser.add_argument("--print-steps", action="store_true",
                        help="print the recorded steps and write no report")


def write(arguments, command):
    build = Path(arguments.build)
    records_path = Path(arguments.records or build / "ci_steps.jsonl")

    # Print the records as they stand, which needs no clean commit, since nothing is written
    if arguments.print_steps:
        missing = print_steps(read_lines(records_path), makefile_steps(arguments.makefile))
        if missing:
            raise ReportError(f"no step record for {', '.join(missing)}")
        return 0

    # Read and check every input before writing
    commit = commit_state(arguments.allow_changes)
    run_path = Path(arguments.run or build / "lib" / "sky130_fd_sc_hd" / "tt" / "run.json")
    print(f"report ci_budget: reading {shown(records_path)}, {arguments.makefile}, {arguments.estimates} and "
          f"{shown(run_path)}", flush=True)
    steps = makefile_steps(arguments.makefile)
    records = read_step_records(records_path)
    estimates, estimates_note = read_estimates(arguments.estimates)
    result = budget(records, steps, estimates)
    check = cross_check(records, run_path)
    text = render(command, commit, result, records, records_path, arguments.estimates, arguments.where,
                  arguments.note, estimates_note, check)
    print(f"report ci_budget: {len(result['rows'])} measured steps, {len(result['to_come'])} estimated parts, "
          f"projection {minutes(result['projection_seconds'])} on 2 cores", flush=True)
    write_report(arguments.output or report_path(NAME), text, NAME)
    return 0
