"""Report of the timed paths"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHAINS = ROOT / "chains"
COMMAND = "python3 -m emrix paths --corner {corner}"
CHAIN_KEYS = ("chain", "description", "corner", "library", "library_name", "commit", "ngspice", "bound_pct",
              "input_transition_ns", "output_load_pf", "segments", "nets", "rows", "worst", "passed", "sdf_check",
              "core_seconds")
ROW_KEYS = ("launch", "stage", "cell", "arc", "edge", "ngspice_ns", "ccs_ceff_ns", "ccs_ceff_error_pct",
            "dmp_ceff_elmore_ns", "dmp_ceff_elmore_error_pct")
NET_KEYS = ("net", "driver", "receiver", "resistance_ohm", "wire_pf", "total_pf")
RUN_KEYS = ("corner", "library", "library_name", "commit", "ngspice", "bound_pct")


class ReportError(Exception):
    pass


def fields(entry, keys, where):
    if not isinstance(entry, dict):
        raise ReportError(f"{where}: not an object")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise ReportError(f"{where}: missing {', '.join(missing)}")
    return entry


def read_chain(path):
    if not path.is_file():
        raise ReportError(f"{path.relative_to(ROOT)} not found; run the paths command first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path.relative_to(ROOT)}: not JSON: {error}") from error
    where = str(path.relative_to(ROOT))
    fields(data, CHAIN_KEYS, where)
    for index, row in enumerate(data["rows"]):
        fields(row, ROW_KEYS, f"{where}: rows[{index}]")
    for index, net in enumerate(data["nets"]):
        fields(net, NET_KEYS, f"{where}: nets[{index}]")
    if not data["rows"]:
        raise ReportError(f"{where}: no stage was timed")
    return data


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def chain_section(data):
    """Nets, stage arrivals and the SDF arc of one chain."""
    name = data["chain"]
    worst = {calculator: fields(data["worst"][calculator], ROW_KEYS, f"{name}: worst")
             for calculator in ("ccs_ceff", "dmp_ceff_elmore")}
    lines = [f"## Chain {name}", "",
             f"The chain `chains/{name}.toml` holds {data['description']}. Its input port is driven with a "
             f"transition of {data['input_transition_ns']:g} ns and its output port carries "
             f"{data['output_load_pf'] * 1e3:g} fF. Each net is a ladder of {data['segments']} sections.", ""]

    # nets
    nets = [(f"`{net['net']}`", net["driver"], net["receiver"], f"{net['resistance_ohm']:.4g}",
             f"{net['wire_pf'] * 1e3:.4g}", f"{net['total_pf'] * 1e3:.4g}") for net in data["nets"]]
    lines += ["The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pin and, on "
              "ebufn_2 Z, the driver pin's own capacitance.", "",
              table(("Net", "Driver", "Receiver", "Wire R (ohm)", "Wire C (fF)", "Total C (fF)"), nets), ""]

    # stages
    rows = []
    for row in data["rows"]:
        rows.append((row["launch"], row["stage"], row["cell"], row["arc"], row["edge"], f"{row['ngspice_ns']:.4f}",
                     f"{row['ccs_ceff_ns']:.4f}", f"{row['ccs_ceff_error_pct']:+.2f}",
                     f"{row['dmp_ceff_elmore_ns']:.4f}", f"{row['dmp_ceff_elmore_error_pct']:+.2f}"))
    verdict = "within" if data["passed"] else "outside"
    ccs, dmp = worst["ccs_ceff"], worst["dmp_ceff_elmore"]
    lines += ["Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are "
              "against ngspice in percent.", "",
              table(("Launch", "Stage", "Cell", "Arc", "Output edge", "ngspice", "ccs_ceff", "Error",
                     "dmp_ceff_elmore", "Error"), rows), "",
              f"The largest ccs_ceff error is {ccs['ccs_ceff_error_pct']:+.2f}% at {ccs['stage']} "
              f"({ccs['cell']}) on the {ccs['launch']} launch, {verdict} the bound of {data['bound_pct']:g}%. "
              f"The largest dmp_ceff_elmore error is {dmp['dmp_ceff_elmore_error_pct']:+.2f}% at {dmp['stage']} "
              f"({dmp['cell']}) on the {dmp['launch']} launch.", ""]

    # SDF arc
    check = data["sdf_check"]
    edges = [(edge, f"{delay['slew_ns']:g}", f"{delay['ceff_pf'] * 1e3:.4g}", f"{delay['lookup_ns']:.6f}",
              f"{delay['delay_ns']:.6f}", f"{delay['sdf_ns']:.6f}") for edge, delay in sorted(check["edges"].items())]
    lines += [f"The SDF arc checked is {check['cell']} {check['arc']} of {check['instance']} under dmp_ceff_elmore. "
              "The lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the "
              "slew and effective capacitance it prints.", "",
              table(("Output edge", "Slew (ns)", "Ceff (fF)", "Lookup (ns)", "report_dcalc (ns)", "SDF (ns)"),
                    edges), "",
              f"The chain took {data['core_seconds']:g} core-seconds of ngspice and OpenSTA.", ""]
    return lines


def report(corner):
    folder = ROOT / "build" / "paths" / corner
    names = sorted(path.stem for path in CHAINS.glob("*.toml"))
    if not names:
        raise ReportError(f"no chain in {CHAINS.relative_to(ROOT)}")
    chains = []
    for name in names:
        path = folder / f"{name}.json"
        print(f"report_paths: reading {path.relative_to(ROOT)}", flush=True)
        chains.append(read_chain(path))

    # every chain must come from one run
    run = {key: chains[0][key] for key in RUN_KEYS}
    for data in chains[1:]:
        for key in RUN_KEYS:
            if data[key] != run[key]:
                raise ReportError(f"chains {chains[0]['chain']} and {data['chain']} differ in {key}: "
                                  f"{run[key]} and {data[key]}")
    if run["corner"] != corner:
        raise ReportError(f"the run is for corner {run['corner']}, not {corner}")

    passed = all(data["passed"] for data in chains)
    summary = [(data["chain"], len(data["rows"]) // 2, f"{data['worst']['ccs_ceff']['ccs_ceff_error_pct']:+.2f}",
                f"{data['worst']['dmp_ceff_elmore']['dmp_ceff_elmore_error_pct']:+.2f}",
                "pass" if data["passed"] else "miss") for data in chains]
    lines = ["<!-- Generated by scripts/report_paths.py. Run the script again rather than editing this file. -->",
             f"# Timed paths at {corner}", "",
             "This report compares OpenSTA's arrivals along chains of written cells with RC wires against "
             "ngspice on the same chains at transistor level. OpenSTA times each chain with ccs_ceff, which "
             "drives the wires with the CCS output_current vectors, and with dmp_ceff_elmore, which uses the "
             "NLDM tables alone. The gate holds every ccs_ceff arrival within "
             f"{run['bound_pct']:g}% of ngspice.", "",
             "## Run", "",
             "You can repeat the run with these commands from the repository root.", "",
             "```", f"python3 -m emrix characterize --corner {corner}", COMMAND.format(corner=corner),
             "python3 scripts/report_paths.py", "```", "",
             table(("Item", "Value"), [("Commit", f"`{run['commit']}`"), ("ngspice", run["ngspice"]),
                                       ("Library", f"`{run['library']}` ({run['library_name']})"),
                                       ("Chains", ", ".join(names)),
                                       ("Core-seconds", f"{sum(data['core_seconds'] for data in chains):g}")]),
             "",
             table(("Chain", "Stages", "Worst ccs_ceff error (%)", "Worst dmp_ceff_elmore error (%)", "Gate"),
                   summary), ""]
    if not passed:
        lines += ["At least one chain misses the gate, so the paths command exits non-zero.", ""]
    for data in chains:
        lines += chain_section(data)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write reports/paths_CORNER.md from the timed paths of a run.")
    parser.add_argument("--corner", default="tt", help="corner name (default tt)")
    arguments = parser.parse_args(argv)
    try:
        text = report(arguments.corner)
    except ReportError as error:
        print(f"report_paths: error: {error}", file=sys.stderr)
        return 1
    path = ROOT / "reports" / f"paths_{arguments.corner}.md"
    path.write_text(text)
    print(f"report_paths: wrote {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
