"""Lint report of the kit's shipped Liberty"""

import argparse
import gzip
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import lint from this checkout rather than an installed copy
sys.path.insert(0, str(ROOT))
from emrix.lint import TOLERANCE, LintError, lint  # noqa: E402

REPORT = Path("reports/lint_kit.md")

# shipped libraries under $PDK_ROOT, by cell library
LIBRARIES = (
    ("sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib"),
    ("sky130_fd_sc_hdll", "sky130_fd_sc_hdll/nldm/*.lib.gz"),
)
UNITS = {"max_capacitance": "pF", "max_transition": "ns"}
LARGEST = 10

# group names that mark CCS tables in a library's text
CCS_GROUPS = ("output_current_rise", "output_current_fall", "receiver_capacitance1_", "receiver_capacitance2_")


class ReportError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set")
    return Path(root)


def shipped(root):
    """Every shipped library of each cell library, which must hold at least one."""
    found = []
    for family, pattern in LIBRARIES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise ReportError(f"no {family} Liberty at $PDK_ROOT/{pattern}")
        found += [(family, path) for path in paths]
    return found


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ReportError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def lint_one(path):
    """Findings of one library as plain tuples, its cell count and its CCS groups.

    A compressed library is read from a decompressed copy, because lint reads text.
    """
    started = time.monotonic()
    with tempfile.TemporaryDirectory() as folder:
        if path.suffix == ".gz":
            plain = Path(folder) / path.stem
            with gzip.open(path, "rb") as source, open(plain, "wb") as target:
                shutil.copyfileobj(source, target)
        else:
            plain = path
        findings = lint(plain)

        # count cells and CCS groups in the same text
        cells, ccs = 0, 0
        with open(plain) as handle:
            for line in handle:
                stripped = line.lstrip()
                cells += stripped.startswith("cell (")
                ccs += stripped.startswith(CCS_GROUPS)
    rows = [(finding.cell, finding.pin, finding.limit, finding.value, finding.source, finding.kind,
             finding.largest, finding.amount) for finding in findings]
    return rows, cells, ccs, time.monotonic() - started


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def library_rows(results, columns):
    """Findings of each library by limit and table kind, with a total row."""
    rows, totals = [], [0] * (len(columns) + 4)
    for _, path, findings, cells, ccs in results:
        counts = [sum(1 for row in findings if (row[2], row[5]) == column) for column in columns]
        defaults = sum(1 for row in findings if row[4] == "library default")
        figures = [cells, ccs, len(findings), *counts, defaults]
        totals = [total + figure for total, figure in zip(totals, figures)]
        rows.append([f"`{path.name}`", *figures])
    return rows + [["Total", *totals]]


def limit_rows(findings):
    """Count, largest and median amount of the findings of each limit."""
    rows = []
    for limit, unit in UNITS.items():
        amounts = sorted(row[8] for row in findings if row[3] == limit)
        if amounts:
            middle = len(amounts) // 2
            median = amounts[middle] if len(amounts) % 2 else (amounts[middle - 1] + amounts[middle]) / 2
            rows.append([limit, len(amounts), f"{amounts[-1]:.4g} {unit}", f"{median:.4g} {unit}"])
        else:
            rows.append([limit, 0, "none", "none"])
    return rows


def largest_tables(findings):
    """The largest findings of each limit, apart, since ns and pF do not compare."""
    lines = []
    for limit, unit in UNITS.items():
        ranked = sorted((row for row in findings if row[3] == limit), key=lambda row: (-row[8], row[0], row[1]))
        rows = [[f"`{name}`", cell, pin, f"{value:.7g}", source, kind, f"{index:.7g}", f"{amount:.4g}"]
                for name, cell, pin, _, value, source, kind, index, amount in ranked[:LARGEST]]
        lines += [f"### {limit}", ""]
        lines += [table(["Library", "Cell", "Pin", f"Limit ({unit})", "Source", "Table kind",
                         f"Largest index ({unit})", f"Amount ({unit})"], rows) if rows else "No finding.", ""]
    return lines


def report(results, command, revision, seconds):
    """Markdown of the findings of every library."""
    columns = sorted({(row[2], row[5]) for _, _, rows, _, _ in results for row in rows})
    findings = [(path.name, *row) for _, path, rows, _, _ in results for row in rows]
    families = ", ".join(f"$PDK_ROOT/{pattern}" for _, pattern in LIBRARIES)
    kinds = sorted({row[6] for row in findings})
    if sum(entry[4] for entry in results):
        ccs_text = "The CCS column counts the output_current and receiver_capacitance tables of each library."
    else:
        ccs_text = ("None of the libraries holds an output_current or receiver_capacitance table, so every "
                    "comparison was against NLDM tables. The ccsnoise libraries add noise tables, which lint "
                    "does not read.")

    text = [
        "<!-- Generated by scripts/report_lint_kit.py. Run the script again rather than editing this file. -->",
        "# Lint of the kit's shipped Liberty",
        "",
        "This report gives the design-rule limits of the kit's own hd and hdll libraries that pass the largest "
        "index of a table that uses them. Each library was read by `emrix lint`, which compares every pin's "
        "max_capacitance and max_transition, or the library default where the pin has none, with the least "
        "largest index of each table kind (NLDM, output_current, receiver_capacitance1 and "
        "receiver_capacitance2). An output's max_transition is compared with the slew indexes of every input "
        "of the library, because its net may drive any of them. Findings here are the kit's and are not "
        "required to be zero.",
        "",
        f"A limit counts as past an index when it exceeds it by more than {TOLERANCE:g} of the index. The "
        f"compressed hdll libraries were decompressed to a temporary copy before lint read them. {ccs_text}",
        "",
        "## Run",
        "",
        "You can repeat the run from the repository root with this command.",
        "",
        "```",
        command,
        "```",
        "",
        table(["Item", "Value"], [
            ["Commit", f"`{revision}`"],
            ["Libraries read", f"{len(results)} ({families})"],
            ["Findings", len(findings)],
            ["Table kinds with findings", ", ".join(kinds) or "none"],
            ["Wall time", f"{seconds:.0f} s"],
        ]),
        "",
        "## Findings by library",
        "",
        "Each limit column counts the findings of one limit against one table kind. The last column counts "
        "the findings whose limit came from the library default.",
        "",
        table(["Library", "Cells", "CCS tables", "Findings", *(f"{limit} against {kind}" for limit, kind in columns),
               "From the default"], library_rows(results, columns)),
        "",
        "## Findings by limit",
        "",
        "The amount of a finding is the limit less the largest index it passes.",
        "",
        table(["Limit", "Findings", "Largest amount", "Median amount"], limit_rows(findings)),
        "",
        f"## The {LARGEST} largest findings",
        "",
        "Where the load index is the total net capacitance and the pin has a capacitance of its own, the limit "
        "is taken with that capacitance added. "
        "Each limit has a table of its own, because its amounts are in its own unit.",
        "",
        *largest_tables(findings),
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lint the kit's shipped hd and hdll Liberty into a report.")
    parser.add_argument("--output", type=Path, default=REPORT, help=f"report file (default {REPORT})")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="libraries read at once")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "scripts/report_lint_kit.py", *(argv if argv is not None else sys.argv[1:])])

    try:
        libraries = shipped(kit_root())
        revision = commit()
        print(f"report_lint_kit: {len(libraries)} libraries at commit {revision}", flush=True)

        # lint every library, largest first so that the long ones start early
        started = time.monotonic()
        outcomes = {}
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            order = sorted((path for _, path in libraries), key=lambda path: -path.stat().st_size)
            futures = {path: pool.submit(lint_one, path) for path in order}
            for path in order:
                try:
                    rows, cells, ccs, seconds = futures[path].result()
                except LintError as error:
                    raise ReportError(f"{path.name}: {error}") from error
                outcomes[path] = (rows, cells, ccs)
                print(f"  {path.name}: {len(rows)} findings, {cells} cells in {seconds:.1f} s", flush=True)
        results = [(family, path, *outcomes[path]) for family, path in libraries]
        text = report(results, command, revision, time.monotonic() - started)
    except ReportError as error:
        print(f"report_lint_kit: error: {error}", file=sys.stderr)
        return 1

    output = arguments.output if arguments.output.is_absolute() else ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"report_lint_kit: wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
