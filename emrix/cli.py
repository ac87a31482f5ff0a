"""EMRIX command line"""

import argparse
import sys

from emrix.bench import BenchError
from emrix.ccs import CcsError
from emrix.cells import CellError
from emrix.limits import LimitError
from emrix.characterize import ConfigError, characterize, command_config, config_kit, proof_setup, run_folder
from emrix.errors import KitError
from emrix.measure import MeasureError
from emrix.paths import PathError, command as paths_command
from emrix.lint import LintError
from emrix.playback import PlaybackError
from emrix.reader import LibertyError
from emrix.receiver import ReceiverError, command as receivers_command
from emrix.runs import RunError, child_seconds
from emrix.survey import SurveyError


def lint_command(arguments):
    """Lint each file; with --strict any finding exits 1."""
    from emrix import lint
    total = 0
    for path in arguments.files:
        try:
            findings = lint.lint(path)
        except lint.LintError as error:
            raise lint.LintError(f"{path}: {error}" if str(path) not in str(error) else str(error)) from error
        total += len(findings)
        print(f"lint: {path}: {len(findings)} findings", flush=True)
        for finding in findings:
            print(f"  {finding}")
    return 1 if arguments.strict and total else 0


def extract_command(arguments):
    """Extract the configuration's cells and print each netlist with its device count."""
    from emrix import extract
    config = command_config(arguments)
    kit = config_kit(config, arguments.build)
    print(f"extract: {len(config['cells'])} cells of {kit.library}, {extract.MODES[arguments.mode]}, "
          f"Magic {extract.magic_version()}", flush=True)
    results = extract.extract_cells(kit, config["cells"], arguments.mode, arguments.jobs)
    for result in results:
        print(f"{result.path}: {result.devices} devices")
    kept = sum(result.cached for result in results)
    print(f"extract: {len(results)} netlists, {len(results) - kept} extracted, {kept} kept", flush=True)
    return 0


def playback_command(arguments):
    """Run the playback and charge proofs and report them; non-zero when a gate misses."""
    from emrix import playback
    config, library = proof_setup(arguments)
    before = child_seconds()
    rows, charges, runner = playback.run(config, library, build=arguments.build, jobs=arguments.jobs)
    core_seconds = child_seconds() - before
    path = f"{arguments.build}/playback/{run_folder(config)}/playback.json"
    data = playback.write_summary(path, rows, charges, {
        "library": library, "cells": config["cells"], "core_seconds": round(core_seconds, 1),
        "simulated_decks": runner.misses, "cached_decks": runner.hits})
    result = data["summary"]
    for row in result["classes"]:
        print(f"  {row['class']} {row['edge']}: {row['points']} points, "
              f"delay worst {row['delay_worst_pct']:.2f}% ({row['delay_worst_ps']:.3g} ps, "
              f"{row['delay_worst_bound']} governs) median {row['delay_median_pct']:.2f}%, "
              f"slew worst {row['slew_worst_pct']:.2f}% ({row['slew_worst_ps']:.3g} ps, "
              f"{row['slew_worst_bound']} governs) median {row['slew_median_pct']:.2f}%")
    worst = result["worst_charge"]
    print(f"  charge: {result['vectors']} vectors, worst {worst['error_pct']:+.2f}% ({worst['group']}, {worst['kind']})")
    for row in result["failed"]:
        print(f"  missed: {row['group']} {row['edge']} at slew {row['slew']:.4g} ns, load {row['load']:.4g} pF: "
              f"delay {row['delay']:.5g} against {row['direct_delay']:.5g} ns, "
              f"slew {row['transition']:.5g} against {row['direct_transition']:.5g} ns")
    for charge in result["charge_failed"]:
        print(f"  charge missed: {charge['group']} {charge['kind']} at slew {charge['slew']:.4g} ns, "
              f"load {charge['load']:.4g} pF: {charge['error_pct']:+.2f}%")
    print(f"playback: {result['points']} points, {len(result['failed'])} missed; "
          f"{len(result['charge_failed'])} vectors off in charge; {round(core_seconds, 1)} core-seconds; wrote {path}")
    return 1 if result["failed"] or result["charge_failed"] else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emrix", description="Characterise sky130 cells in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="characterise the configured cells at one corner")
    run.add_argument("--corner", help="corner name (tt, ss, ff); default the configuration's, else tt")
    run.add_argument("--config", help="run configuration (default configs/CORNER.toml)")
    run.add_argument("--cells", nargs="+", help="characterise only these cells")
    run.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
    run.add_argument("--build", default="build", help="build folder")

    layout = commands.add_parser("extract", help="extract the configured cells from the kit's layout with Magic")
    layout.add_argument("--corner", help="corner name (tt, ss, ff); default the configuration's, else tt")
    layout.add_argument("--config", help="run configuration (default configs/CORNER.toml)")
    layout.add_argument("--cells", nargs="+", help="extract only these cells")
    layout.add_argument("--mode", choices=("c", "rc"), default="c",
                        help="c: capacitance only, as the extracted view uses (default); rc: resistors as well")
    layout.add_argument("--jobs", type=int, help="Magic processes (default: the number of cores)")
    layout.add_argument("--build", default="build", help="build folder")

    # proofs on a written library share their options
    for name, summary in (("playback", "play back the CCS vectors of a written library at unseen points"),
                          ("receivers", "compare the written receiver capacitances with an independent deck "
                                        "at unseen points"),
                          ("survey", "compare every written delay, slew and receiver table with a direct run at "
                                     "the middle of each table cell")):
        proof = commands.add_parser(name, help=summary)
        proof.add_argument("--corner", help="corner name (tt, ss, ff); default the configuration's, else tt")
        proof.add_argument("--config", help="run configuration (default configs/CORNER.toml)")
        proof.add_argument("--lib", help="Liberty file (default the library the configuration wrote)")
        proof.add_argument("--cells", nargs="+", help="check only these cells")
        proof.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
        proof.add_argument("--build", default="build", help="build folder")

    timed = commands.add_parser("paths", help="time chains of written cells with RC wires in OpenSTA against ngspice")
    timed.add_argument("--corner", default="tt", help="corner name (tt, ss, ff)")
    timed.add_argument("--lib", help="Liberty file (default the library written for the corner)")
    timed.add_argument("--chains", nargs="+", help="time only these chains of chains/")
    timed.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
    timed.add_argument("--build", default="build", help="build folder")

    check = commands.add_parser("lint", help="report limits that pass a table's range in any Liberty")
    check.add_argument("files", nargs="+", help="Liberty files")
    check.add_argument("--strict", action="store_true", help="exit non-zero on any finding")

    bench = commands.add_parser("bench", help="characterise two configurations and report which tables and "
                                               "limits moved")
    bench.add_argument("baseline", help="baseline configuration")
    bench.add_argument("candidate", help="candidate configuration")
    bench.add_argument("--name", help="report name (default the candidate's run name)")
    bench.add_argument("--out", help="folder of the report (default BUILD/bench)")
    bench.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
    bench.add_argument("--build", default="build", help="build folder")

    proof = commands.add_parser("cache-proof", help="prove the cache key on a copy of the kit tree")
    proof.add_argument("config", help="configuration whose decks the proof runs")
    proof.add_argument("--out", help="folder of the report (default BUILD/bench)")
    proof.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
    proof.add_argument("--build", default="build", help="build folder")

    design = commands.add_parser("map", help="map synth/adder4.v, or synth/driver4.v where a library has no gate of two inputs, onto Liberty files and check its function")
    design.add_argument("libraries", nargs="+", help="Liberty files")
    design.add_argument("--build", default="build", help="build folder")

    # one sub-command for each report, with the options they share
    from emrix.reports import REPORTS, ReportError, report_module
    report = commands.add_parser("report", help="write one of the reports")
    names = report.add_subparsers(dest="report", required=True)
    for name, summary in REPORTS.items():
        one = names.add_parser(name, help=summary)
        one.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
        one.add_argument("--build", default="build", help="build folder")
        one.add_argument("--allow-changes", action="store_true",
                         help="run on a checkout with changed tracked files, and say so in the report")
        report_module(name).add_arguments(one)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterize":
            config = command_config(arguments)
            command = "emrix " + " ".join(argv if argv is not None else sys.argv[1:])
            characterize(config, build=arguments.build, jobs=arguments.jobs, command=command)
        elif arguments.command == "extract":
            return extract_command(arguments)
        elif arguments.command == "playback":
            return playback_command(arguments)
        elif arguments.command == "receivers":
            return receivers_command(arguments)
        elif arguments.command == "survey":
            from emrix import survey
            return survey.command(arguments)
        elif arguments.command == "paths":
            return paths_command(arguments)
        elif arguments.command == "lint":
            return lint_command(arguments)
        elif arguments.command in ("bench", "cache-proof"):
            from emrix import bench
            command = "emrix " + " ".join(argv if argv is not None else sys.argv[1:])
            if arguments.command == "bench":
                result = bench.run(arguments.baseline, arguments.candidate, build=arguments.build,
                                   jobs=arguments.jobs, out=arguments.out, name=arguments.name, command=command)
            else:
                result = bench.cache_proof(arguments.config, build=arguments.build, jobs=arguments.jobs,
                                           out=arguments.out, command=command)
            return 1 if result.failed else 0
        elif arguments.command == "map":
            from emrix import mapping
            return mapping.command(arguments)
        elif arguments.command == "report":
            command = "python3 -m emrix " + " ".join(argv if argv is not None else sys.argv[1:])
            return report_module(arguments.report).write(arguments, command)
    except ReportError as error:
        print(f"emrix report: error: {error}", file=sys.stderr)
        return 1
    except (BenchError, CcsError, CellError, ConfigError, KitError, LibertyError, LimitError, MeasureError,
            PathError, PlaybackError, ReceiverError, RunError, SurveyError, FileNotFoundError) as error:
        print(f"emrix: error: {error}", file=sys.stderr)
        return 1
    except LintError as error:
        print(f"emrix lint: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
