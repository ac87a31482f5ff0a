"""Lint of the kits' shipped Liberty"""

import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pandas as pd

from emrix import reader
from emrix.lint import RECEIVER_KINDS, TOLERANCE, LintError, findings_of
from emrix.reports import ReportError, commit_state, frame_table, opening, report_path, worst_and_median, write_report

NAME = "lint_kit"

# Shipped libraries under $PDK_ROOT, by cell library
LIBRARIES = (
    ("sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib"),
    ("sky130_fd_sc_hdll", "sky130_fd_sc_hdll/nldm/*.lib.gz"),
    ("sg13g2_stdcell", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/*.lib"),
)

# A finding at or past 1% of its index is one a kit maintainer acts on. Below
# 1e-5 of the index it is a limit rounded up from its index in the last digit.
MATTERS = 0.01
ROUNDING = 1e-5
LARGEST = 30

COLUMNS = ("library", "cell", "pin", "limit", "value", "source", "kind", "largest", "amount", "relative", "unit")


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


def ccs_tables(library):
    """Count of output_current groups and receiver_capacitance tables in a library."""
    count = 0
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timing:
                count += len(timing.currents) + sum(1 for name in timing.tables if name in RECEIVER_KINDS)
            count += sum(len(receiver.tables) for receiver in pin.receivers)
    return count


def lint_one(path):
    """Findings of one library as plain rows, its cell count, its CCS tables and the seconds it took."""
    started = time.monotonic()
    try:
        library = reader.read(path)
    except reader.LibertyError as error:
        raise LintError(str(error)) from error
    rows = [{"library": path.name, "cell": finding.cell, "pin": finding.pin, "limit": finding.limit,
             "value": finding.value, "source": finding.source, "kind": finding.kind, "largest": finding.largest,
             "amount": finding.amount, "relative": finding.relative, "unit": finding.unit}
            for finding in findings_of(library)]
    return rows, len(library.cells), ccs_tables(library), time.monotonic() - started


def share(value):
    """A fraction of an index as a percentage."""
    return f"{value * 100:.3g} %"


def library_rows(results, findings, columns):
    """Findings of each library: total, at or past 1%, by limit and table kind, and from the default."""
    rows, totals = [], [0] * (len(columns) + 5)
    for _, path, cells, ccs in results:
        own = findings[findings["library"] == path.name]
        counts = [int(((own["limit"] == limit) & (own["kind"] == kind)).sum()) for limit, kind in columns]
        figures = [cells, ccs, len(own), int((own["relative"] >= MATTERS).sum()), *counts,
                   int((own["source"] == "library default").sum())]
        totals = [total + figure for total, figure in zip(totals, figures)]
        rows.append([f"`{path.name}`", *figures])
    return rows + [["Total", *totals]]


def family_rows(results, findings):
    """Libraries and findings of each cell library, with the worst and the median share of its index."""
    rows = []
    for family, _ in LIBRARIES:
        names = [path.name for own, path, _, _ in results if own == family]
        relative = findings.loc[findings["library"].isin(names), "relative"]
        if relative.empty:
            rows.append([family, len(names), 0, 0, "none", "none"])
            continue
        rows.append([family, len(names), len(relative), int((relative >= MATTERS).sum()), share(relative.max()),
                     share(relative.median())])
    return rows


def limit_rows(findings):
    """Findings of each limit in three bands of their relative amount, with the worst and the median."""
    rows = []
    gathered = {entry["limit"]: entry for entry in worst_and_median(findings, ("limit",), "relative")}
    for limit in ("max_capacitance", "max_transition"):
        own = findings[findings["limit"] == limit]
        if limit not in gathered:
            rows.append([limit, 0, 0, 0, 0, "none", "none"])
            continue
        relative = own["relative"]
        rows.append([limit, len(own), int((relative < ROUNDING).sum()),
                     int(((relative >= ROUNDING) & (relative < MATTERS)).sum()), int((relative >= MATTERS).sum()),
                     share(gathered[limit]["worst"]), share(gathered[limit]["median"])])
    return rows


def pin_rows(findings):
    """Each cell, pin, limit and table kind at or past 1% in any library, the largest first.

    Returns the rows of the largest and the count of all such pins.
    """
    past = findings[findings["relative"] >= MATTERS]
    if past.empty:
        return [], 0
    ranked = past.sort_values(["relative", "library"], ascending=[False, True], kind="stable")
    pins = ranked.groupby(["cell", "pin", "limit", "kind"], sort=False)
    rows = []
    for (cell, pin, limit, kind), members in list(pins)[:LARGEST]:
        largest = members.iloc[0]
        rows.append([cell, pin, limit, kind, f"{largest['value']:.7g} {largest['unit']}",
                     f"{largest['largest']:.7g} {largest['unit']}", share(largest["relative"]),
                     f"`{largest['library']}`", len(members)])
    return rows, pins.ngroups


def listed(rows, headings):
    """A table of plain rows, each a list of cells in the order of the headings."""
    names = [f"column{number}" for number in range(len(headings))]
    return frame_table(pd.DataFrame(rows, columns=names), dict(zip(names, headings)))


def render(results, findings, command, commit, seconds):
    """Markdown of the findings of every library."""
    columns = sorted(set(zip(findings["limit"], findings["kind"])))
    families = ", ".join(f"$PDK_ROOT/{pattern}" for _, pattern in LIBRARIES)
    kinds = sorted(set(findings["kind"]))
    past = int((findings["relative"] >= MATTERS).sum())
    largest, pins = pin_rows(findings)
    if sum(ccs for _, _, _, ccs in results):
        ccs_text = "The CCS column counts the output_current groups and receiver_capacitance tables of each library."
    else:
        ccs_text = ("None of the libraries holds an output_current or receiver_capacitance table, so every "
                    "comparison was against NLDM tables. The ccsnoise libraries add noise tables, which lint "
                    "does not read.")

    text = [
        *opening(command, commit, "Lint of the kits' shipped Liberty"),
        "This report gives the design-rule limits of the shipped Liberty of three cell libraries that pass the "
        "largest index of a table that uses them. These are sky130_fd_sc_hd of the sky130A kit, sky130_fd_sc_hdll "
        "as released on its own and sg13g2_stdcell of the ihp-sg13g2 kit, each at every corner and voltage "
        "shipped. Each library was read by the EMRIX Liberty reader and linted as "
        "`emrix lint` does. Lint compares every pin's max_capacitance and max_transition, or the library default "
        "where the pin has none, with the least largest index of each table kind (NLDM, output_current, "
        "receiver_capacitance1 and receiver_capacitance2). A table that gives no index of its own on an axis "
        "takes its template's. An output's max_transition is compared with the slew indexes of every input of "
        "the library, because its net may drive any of them. Findings here are the kit's and are not required "
        "to be zero.",
        "",
        f"A limit counts as past an index when it exceeds it by more than {TOLERANCE:g} of the index. Findings "
        f"are ranked by how far the limit passes, relative to the index. One at or past {MATTERS:.0%} of its "
        f"index lets delay calculation run well past the end of a table. One under {ROUNDING:g} of its index is "
        f"a limit rounded up from the index in its last digit. Limits and indexes stay in each library's own "
        f"units. The reader reads the compressed hdll libraries as they are. {ccs_text}",
        "",
        "## Run",
        "",
        "You can repeat the run from the repository root with this command.",
        "",
        "```",
        command,
        "```",
        "",
        listed([["Commit", f"`{commit}`"], ["Libraries read", f"{len(results)} ({families})"],
                ["Findings", len(findings)], [f"Findings at or past {MATTERS:.0%} of the index", past],
                ["Table kinds with findings", ", ".join(kinds) or "none"], ["Wall time", f"{seconds:.0f} s"]],
               ["Item", "Value"]),
        "",
        "## Findings by cell library",
        "",
        "The worst and the median are the amounts by which a limit passes its index, as a share of that index.",
        "",
        listed(family_rows(results, findings), ["Cell library", "Libraries", "Findings", f"At or past {MATTERS:.0%}",
                                                "Worst", "Median"]),
        "",
        "## Findings by library",
        "",
        f"The column at or past {MATTERS:.0%} counts the findings that pass their index by that share of it or "
        "more. Each limit column counts the findings of one limit against one table kind. The last column counts "
        "the findings whose limit came from the library default.",
        "",
        listed(library_rows(results, findings, columns),
               ["Library", "Cells", "CCS tables", "Findings", f"At or past {MATTERS:.0%}",
                *(f"{limit} against {kind}" for limit, kind in columns), "From the default"]),
        "",
        "## Findings by limit",
        "",
        "Each finding falls in one band of its amount, the limit less the index it passes, as a share of that "
        "index. The worst and the median are such shares.",
        "",
        listed(limit_rows(findings), ["Limit", "Findings", f"Under {ROUNDING:g}", f"{ROUNDING:g} to {MATTERS:.0%}",
                                      f"At or past {MATTERS:.0%}", "Worst", "Median"]),
        "",
        f"## Pins at or past {MATTERS:.0%}",
        "",
    ]
    if largest:
        counted = f"the {len(largest)} largest of the {pins}" if pins > len(largest) else f"all {pins}"
        text += [
            f"This table lists {counted} pins whose limit passes a table kind by {MATTERS:.0%} of its index or more "
            "in at least one library, the largest first. Each row gives the library where the pin passes most, "
            "its limit and index there, and the number of libraries in which it passes by that share or more. "
            "Where the load index is the total net capacitance and the pin has a capacitance of its own, the "
            "limit is taken with that capacitance added.",
            "",
            listed(largest, ["Cell", "Pin", "Limit", "Table kind", "Limit value", "Largest index", "Past the index by",
                             "Library", "Libraries"]),
            "",
        ]
    else:
        text += [f"No finding passes its index by {MATTERS:.0%} or more.", ""]
    return "\n".join(text)


def add_arguments(parser):
    parser.add_argument("--output", help="report to write (default reports/lint_kit.md)")


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)
    libraries = shipped(kit_root())
    counts = ", ".join(f"{sum(1 for own, _ in libraries if own == family)} {family}" for family, _ in LIBRARIES)
    print(f"report lint_kit: {len(libraries)} libraries, {counts}", flush=True)

    # Lint every library, largest first so that the long ones start early
    started = time.monotonic()
    outcomes = {}
    with ProcessPoolExecutor(max_workers=arguments.jobs or os.cpu_count()) as pool:
        order = sorted((path for _, path in libraries), key=lambda path: -path.stat().st_size)
        futures = {path: pool.submit(lint_one, path) for path in order}
        for path in order:
            try:
                rows, cells, ccs, seconds = futures[path].result()
            except LintError as error:
                raise ReportError(f"{path.name}: {error}") from error
            outcomes[path] = (rows, cells, ccs)
            past = sum(1 for row in rows if row["relative"] >= MATTERS)
            print(f"  {path.name}: {len(rows)} findings, {past} at or past {MATTERS:.0%}, {cells} cells "
                  f"in {seconds:.1f} s", flush=True)
    results = [(family, path, outcomes[path][1], outcomes[path][2]) for family, path in libraries]
    findings = pd.DataFrame([row for _, path in libraries for row in outcomes[path][0]], columns=COLUMNS)
    text = render(results, findings, command, commit, time.monotonic() - started)
    write_report(arguments.output or report_path(NAME), text, NAME)
    return 0
