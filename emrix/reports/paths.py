"""Timed paths"""

from pathlib import Path

import pandas as pd

from emrix.reports import (ReportError, commit_state, entries, fields, frame_table, number, opening, read_json,
                           report_path, run_section, shown, write_report)

NAME = "paths"
CHAIN_KEYS = ("chain", "description", "corner", "library", "library_name", "commit", "ngspice", "bound_pct",
              "input_transition_ns", "output_load_pf", "segments", "pi_wire", "nets", "rows", "worst", "passed",
              "sdf_check", "core_seconds")
ROW_KEYS = ("launch", "stage", "cell", "arc", "edge", "ngspice_ns", "ccs_ceff_ns", "ccs_ceff_error_pct",
            "dmp_ceff_elmore_ns", "dmp_ceff_elmore_error_pct")
NET_KEYS = ("net", "driver", "receiver", "loads", "resistance_ohm", "wire_pf", "total_pf")
PI_KEYS = ("near", "resistance", "far")
RUN_KEYS = ("corner", "library", "library_name", "commit", "ngspice", "bound_pct")

# Headings of the tables of a chain
NET_COLUMNS = {"net": "Net", "driver": "Driver", "receiver": "Receiver", "r": "Wire R (ohm)", "wire": "Wire C (fF)",
               "total": "Total C (fF)"}
STAGE_COLUMNS = {"launch": "Launch", "stage": "Stage", "cell": "Cell", "arc": "Arc", "edge": "Output edge",
                 "ngspice": "ngspice", "ccs": "ccs_ceff", "ccs_error": "Error", "dmp": "dmp_ceff_elmore",
                 "dmp_error": "Error"}
EDGE_COLUMNS = {"edge": "Output edge", "slew": "Slew (ns)", "ceff": "Ceff (fF)", "lookup": "Lookup (ns)",
                "dcalc": "report_dcalc (ns)", "sdf": "SDF (ns)"}


def read_chain(path):
    """One chain's record, with every row and net complete."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found; run the paths command first")
    data = read_json(path, CHAIN_KEYS)
    where = str(shown(path))
    entries(data, "rows", where, ROW_KEYS)
    entries(data, "nets", where, NET_KEYS)
    if data["pi_wire"] is not None:
        for key in PI_KEYS:
            number(data["pi_wire"], key, f"{where}: pi_wire")
    if not data["rows"]:
        raise ReportError(f"{where}: no stage was timed")
    return data


def receivers(net):
    """The receiving pin of a net, and how many added loads it drives besides."""
    count = len(net["loads"])
    if not count:
        return net["receiver"]
    return f"{net['receiver']} and {count} added load" + ("s" if count > 1 else "")


def wire_sentence(data):
    """How the chain's nets are built."""
    pi = data["pi_wire"]
    if pi is not None:
        text = (f"Each net is a pi wire of {pi['near'] * 1e3:g} fF at the driver, {pi['resistance']:g} ohm and "
                f"{pi['far'] * 1e3:g} fF at the far end.")
    else:
        text = f"Each net is a ladder of {data['segments']} sections."
    if any(net["loads"] for net in data["nets"]):
        text += " Each added load hangs on the far end of its net."
    return text


def listed_sentences(data):
    """The limit violations that a row of the open items lists for the chain, if any."""
    listed = data.get("listed_limits")
    if not listed:
        return []
    if not isinstance(listed, dict) or not listed.get("row") or not listed.get("violations"):
        raise ReportError(f"{data['chain']}: listed_limits is garbled")
    pins = "; ".join(" ".join(line.split()[:3]) for line in listed["violations"])
    return [f"OpenSTA reports limit violations, which `signoff/pending` lists under `{listed['row']}`. Each gives "
            f"the pin, its limit and OpenSTA's value in ns: {pins}.", ""]


def chain_section(data):
    """Nets, stage arrivals and the SDF arc of one chain."""
    name = data["chain"]
    worst = {calculator: fields(data["worst"][calculator], ROW_KEYS, f"{name}: worst")
             for calculator in ("ccs_ceff", "dmp_ceff_elmore")}
    nets = pd.DataFrame([{"net": f"`{net['net']}`", "driver": net["driver"], "receiver": receivers(net),
                          "r": f"{net['resistance_ohm']:.4g}", "wire": f"{net['wire_pf'] * 1e3:.4g}",
                          "total": f"{net['total_pf'] * 1e3:.4g}"} for net in data["nets"]])
    rows = pd.DataFrame([{
        "launch": row["launch"], "stage": row["stage"], "cell": row["cell"], "arc": row["arc"], "edge": row["edge"],
        "ngspice": f"{row['ngspice_ns']:.4f}", "ccs": f"{row['ccs_ceff_ns']:.4f}",
        "ccs_error": f"{row['ccs_ceff_error_pct']:+.2f}", "dmp": f"{row['dmp_ceff_elmore_ns']:.4f}",
        "dmp_error": f"{row['dmp_ceff_elmore_error_pct']:+.2f}"} for row in data["rows"]])
    check = data["sdf_check"]
    edges = pd.DataFrame([{"edge": edge, "slew": f"{delay['slew_ns']:g}", "ceff": f"{delay['ceff_pf'] * 1e3:.4g}",
                           "lookup": "outside its excerpt" if delay["lookup_ns"] is None else f"{delay['lookup_ns']:.6f}",
                           "dcalc": f"{delay['delay_ns']:.6f}",
                           "sdf": f"{delay['sdf_ns']:.6f}"} for edge, delay in sorted(check["edges"].items())])
    verdict = "within" if data["passed"] else "outside"
    ccs, dmp = worst["ccs_ceff"], worst["dmp_ceff_elmore"]
    return [
        f"## Chain {name}",
        "",
        f"The chain `chains/{name}.toml` holds {data['description']}. Its input port is driven with a transition of "
        f"{data['input_transition_ns']:g} ns and its output port carries {data['output_load_pf'] * 1e3:g} fF. "
        f"{wire_sentence(data)}",
        "",
        "The total is the capacitance that OpenSTA sums on the net: the wire, the receiving pins with any added "
        "loads and, on ebufn_2 Z, the driver pin's own capacitance.",
        "",
        frame_table(nets, NET_COLUMNS),
        "",
        "Arrivals are in ns at each stage output pin, from the input port's delay threshold. Errors are against "
        "ngspice in percent.",
        "",
        frame_table(rows, STAGE_COLUMNS),
        "",
        f"The largest ccs_ceff error is {ccs['ccs_ceff_error_pct']:+.2f}% at {ccs['stage']} ({ccs['cell']}) on the "
        f"{ccs['launch']} launch, {verdict} the bound of {data['bound_pct']:g}%. The largest dmp_ceff_elmore error "
        f"is {dmp['dmp_ceff_elmore_error_pct']:+.2f}% at {dmp['stage']} ({dmp['cell']}) on the {dmp['launch']} "
        "launch.",
        "",
        f"The SDF arc checked is {check['cell']} {check['arc']} of {check['instance']} under dmp_ceff_elmore. The "
        "lookup is a bilinear interpolation of the four table values that report_dcalc prints, at the slew and "
        "effective capacitance it prints.",
        "",
        frame_table(edges, EDGE_COLUMNS),
        "",
        *([f"Findings of the timed-path check: {'; '.join(check['findings'])}.", ""] if check.get("findings") else []),
        *listed_sentences(data),
        f"The chain took {data['core_seconds']:g} core-seconds of ngspice and OpenSTA.",
        "",
    ]


def default_output(record, corner):
    """The report's file, named by the cell library of the written library's folder, build/lib/LIBRARY/RUN/."""
    return report_path(NAME, Path(record["library"]).parent.parent.name, corner)


def render(command, commit, corner, names, chains):
    """Markdown of the chains of one run, which must share their corner, library and commit."""
    run = {key: chains[0][key] for key in RUN_KEYS}
    for data in chains[1:]:
        for key in RUN_KEYS:
            if data[key] != run[key]:
                raise ReportError(f"chains {chains[0]['chain']} and {data['chain']} differ in {key}: "
                                  f"{run[key]} and {data[key]}")
    if run["corner"] != corner:
        raise ReportError(f"the run is for corner {run['corner']}, not {corner}")

    summary = pd.DataFrame([{
        "chain": data["chain"], "stages": len(data["rows"]) // 2,
        "ccs": f"{data['worst']['ccs_ceff']['ccs_ceff_error_pct']:+.2f}",
        "dmp": f"{data['worst']['dmp_ceff_elmore']['dmp_ceff_elmore_error_pct']:+.2f}",
        "gate": "pass" if data["passed"] else "miss"} for data in chains])
    items = pd.DataFrame([("Commit", f"`{run['commit']}`"), ("ngspice", run["ngspice"]),
                          ("Library", f"`{run['library']}` ({run['library_name']})"), ("Chains", ", ".join(names)),
                          ("Core-seconds", f"{sum(data['core_seconds'] for data in chains):g}")],
                         columns=["item", "value"])
    lines = [
        *opening(command, commit, f"Timed paths at {corner}"),
        "This report compares OpenSTA's arrivals along chains of written cells with RC wires against ngspice on the "
        "same chains at transistor level. OpenSTA times each chain with ccs_ceff, which drives the wires with the CCS "
        "output_current vectors, and with dmp_ceff_elmore, which uses the NLDM tables alone. The gate holds every "
        f"ccs_ceff arrival within {run['bound_pct']:g}% of ngspice.",
        "",
        *run_section([f"python3 -m emrix characterize --corner {corner}", f"python3 -m emrix paths --corner {corner}",
                      command]),
        frame_table(items, {"item": "Item", "value": "Value"}),
        "",
        frame_table(summary, {"chain": "Chain", "stages": "Stages", "ccs": "Worst ccs_ceff error (%)",
                              "dmp": "Worst dmp_ceff_elmore error (%)", "gate": "Gate"}),
        "",
    ]
    if not all(data["passed"] for data in chains):
        lines += ["At least one chain misses the gate, so the paths command exits non-zero.", ""]
    for data in chains:
        lines += chain_section(data)
    return "\n".join(lines).rstrip() + "\n"


def add_arguments(parser):
    parser.add_argument("--corner", default="tt", help="corner of the paths run (default tt)")
    parser.add_argument("--chains", default="chains", help="folder of the chain descriptions")
    parser.add_argument("--output", help="report to write (default reports/paths_LIBRARY_CORNER.md)")


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)
    names = sorted(path.stem for path in Path(arguments.chains).glob("*.toml"))
    if not names:
        raise ReportError(f"no chain in {arguments.chains}")
    chains = []
    for name in names:
        path = Path(arguments.build) / "paths" / arguments.corner / f"{name}.json"
        print(f"report paths: reading {shown(path)}", flush=True)
        chains.append(read_chain(path))
    text = render(command, commit, arguments.corner, names, chains)
    write_report(arguments.output or default_output(chains[0], arguments.corner), text, NAME)
    return 0
