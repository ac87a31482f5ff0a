"""Run, proof and signoff records"""

import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from emrix import reader
from emrix.characterize import ConfigError, config_kit, load_config, run_folder
from emrix.kit import KitError
from emrix.reports import (ReportError, commit_state, fields, frame_table, number, opening, read_json, report_path,
                           run_section, shown, write_report)

RUN_KEYS = ("commit", "ngspice", "corner", "library", "cells", "decks", "transients", "simulated_decks",
            "cached_decks", "core_seconds", "wall_seconds", "jobs")
PROOF_KEYS = ("summary", "rows", "library", "cells", "core_seconds", "simulated_decks", "cached_decks")
PLAYBACK_SUMMARY_KEYS = ("classes", "points", "failed", "vectors", "worst_charge", "charge_failed")
RECEIVER_SUMMARY_KEYS = ("classes", "points", "failed", "pin_failed")
SURVEY_SUMMARY_KEYS = ("kinds", "values", "failed")
SIGNOFF_KEYS = ("verdict", "figures", "inputs", "checks")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PIN_LIMITS = ("max_capacitance", "max_transition")
LIMIT_UNITS = {"max_capacitance": "pF", "max_transition": "ns"}

# Delay and slew tables of signoff's reference csv: kind and output edge
REFERENCE_TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
                    "rise_transition": ("slew", "rise"), "fall_transition": ("slew", "fall")}


@dataclass(frozen=True)
class Corner:
    """A corner's full run: its configuration, the signoff configuration that judges it and its open item."""

    name: str
    config: str
    signoff: str
    pending: str = ""


@dataclass(frozen=True)
class CellLibrary:
    """A cell library that EMRIX characterises, its corners and what its reports take from it."""

    name: str
    title: str
    base: str
    limits: str
    corners: tuple
    sample_cell: str
    sample_prefix: str = ""
    disable_cell: str = ""
    note: str = ""


LIBRARIES = {library.name: library for library in (
    CellLibrary("sky130_fd_sc_hd", "hd cells", "tt", "signoff/emrix.limits.toml", (
        Corner("tt", "configs/tt.toml", "emrix"),
        Corner("ss", "configs/ss.toml", "emrix_ss_full", "emrix_corners*:liberty:ss/present"),
        Corner("ff", "configs/ff.toml", "emrix_corners_full"),
    ), "clkinv_8", disable_cell="ebufn_2"),
    CellLibrary("sky130_fd_sc_hdll", "hdll twins", "tt", "signoff/emrix_hdll.limits.toml", (
        Corner("tt", "configs/hdll_tt.toml", "emrix_hdll_full"),
        Corner("ss", "configs/hdll_ss.toml", "emrix_hdll_ss_full", "next:hdll:corner:ss"),
        Corner("ff", "configs/hdll_ff.toml", "emrix_hdll_corners_full", "next:hdll:corner:ff"),
    ), "clkinv_8", "hdll_", note="The hd library's ss and ff corners are other corners, so the hdll twins are not "
                                  "compared with it here."),
    CellLibrary("sg13g2_stdcell", "sg13g2 cells", "typ", "signoff/emrix_ihp.limits.toml", (
        Corner("typ", "configs/ihp_typ.toml", "emrix_ihp_full"),
        Corner("slow", "configs/ihp_slow.toml", "emrix_ihp_corners_full", "next:kit:ihp-sg13g2:slow"),
        Corner("fast", "configs/ihp_fast.toml", "emrix_ihp_corners_full", "next:kit:ihp-sg13g2:fast"),
    ), "sg13g2_inv_8"),
)}


@dataclass(frozen=True)
class ViewRun:
    """A corner's full run on one netlist view and the signoff configuration that judges its library."""

    corner: str
    view: str
    config: str
    signoff: str


# Full runs of the libraries written in both netlist views, each corner plain then extracted
VIEW_RUNS = {"sky130_fd_sc_hd": (
    ViewRun("tt", "plain", "configs/tt.toml", "emrix"),
    ViewRun("tt", "extracted", "configs/tt_extracted.toml", "emrix_extracted_full"),
    ViewRun("ss", "plain", "configs/ss.toml", "emrix_ss_full"),
    ViewRun("ss", "extracted", "configs/ss_extracted.toml", "emrix_extracted_corners_full"),
    ViewRun("ff", "plain", "configs/ff.toml", "emrix_corners_full"),
    ViewRun("ff", "extracted", "configs/ff_extracted.toml", "emrix_extracted_corners_full"),
)}

@dataclass(frozen=True)
class ModelSetRun:
    """A corner's full run on the extracted view with one model set, and the signoff configuration that measures it."""

    corner: str
    models: str
    config: str
    signoff: str


# Model library of each side of the model-set study, as the kit key names it
MODEL_SETS = {"combined": "libs.tech/combined/sky130.lib.spice", "older": "libs.tech/ngspice/sky130.lib.spice"}

# Full runs of the model-set study, each corner with the combined then the older set
MODEL_SET_RUNS = {"sky130_fd_sc_hd": (
    ModelSetRun("tt", "combined", "configs/tt_extracted.toml", "emrix_extracted_full"),
    ModelSetRun("tt", "older", "configs/model_sets/tt_extracted_ngspice.toml", "study_model_sets"),
    ModelSetRun("ss", "combined", "configs/ss_extracted.toml", "emrix_extracted_corners_full"),
    ModelSetRun("ss", "older", "configs/model_sets/ss_extracted_ngspice.toml", "study_model_sets"),
    ModelSetRun("ff", "combined", "configs/ff_extracted.toml", "emrix_extracted_corners_full"),
    ModelSetRun("ff", "older", "configs/model_sets/ff_extracted_ngspice.toml", "study_model_sets"),
)}

# Signoff configuration that judges the library of each CI sample
SAMPLE_SIGNOFF = {"ff_sample": "emrix_corners", "hdll_tt_sample": "emrix_hdll", "hdll_ff_sample": "emrix_hdll_corners",
                  "ihp_typ_sample": "emrix_ihp", "ihp_slow_sample": "emrix_ihp_corners",
                  "ihp_fast_sample": "emrix_ihp_corners"}


def cell_library(name):
    if name not in LIBRARIES:
        raise ReportError(f"unknown cell library {name}; the libraries are {', '.join(LIBRARIES)}")
    return LIBRARIES[name]


def configuration(path):
    """A run configuration, with its cell library and the folder of its run under each stage."""
    try:
        config = load_config(path)
    except (ConfigError, KitError, OSError) as error:
        raise ReportError(f"{path}: {error}" if str(path) not in str(error) else str(error)) from error
    return config, cell_library(config["kit"]["library"]), run_folder(config)


def add_config_arguments(parser, name, signoff=False):
    """The options of a report on the library of one configuration."""
    parser.add_argument("--config", default="configs/tt.toml", help="run configuration (default configs/tt.toml)")
    if signoff:
        parser.add_argument("--signoff", help="signoff configuration that judged the library "
                                              "(default the one that judges the configuration's corner)")
    parser.add_argument("--output", help=f"report to write (default reports/{name}_LIBRARY_RUN.md)")


def judged_configuration(arguments):
    """The commit, the configuration, its cell library and run folder, and the signoff configuration of a report."""
    commit = commit_state(arguments.allow_changes)
    config, library, folder = configuration(arguments.config)
    return commit, config, library, folder, signoff_name(arguments.config, arguments.signoff)


def kit_of(config, build):
    """The kit of a configuration, whose shipped Liberty some reports read."""
    try:
        return config_kit(config, build)
    except KitError as error:
        raise ReportError(f"kit {config['kit']['library']}: {error}") from error


def signoff_name(config_path, given=None):
    """The signoff configuration that judges a configuration's library: given, else the one its corner names."""
    if given:
        return given
    stem = Path(config_path).stem
    for library in LIBRARIES.values():
        for corner in library.corners:
            if Path(corner.config).stem == stem:
                return corner.signoff
    if stem in SAMPLE_SIGNOFF:
        return SAMPLE_SIGNOFF[stem]
    raise ReportError(f"no signoff configuration is known to judge {config_path}; give --signoff")


def read_run(path, keys=RUN_KEYS):
    """A run record and the written library it names, which must be there."""
    path = Path(path)
    run = read_json(path, keys)
    for key in ("core_seconds", "wall_seconds"):
        if key in keys:
            number(run, key, str(shown(path)))
    library = Path(str(run["library"]))
    if not library.is_file():
        raise ReportError(f"{library}, named in {shown(path)}, not found")
    return run, library


def read_library(path):
    try:
        return reader.read(path)
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error


def read_signoff(path, run, library, name):
    """signoff's report, which must have judged the library as it stands."""
    path = Path(path)
    signoff = read_json(path, SIGNOFF_KEYS)
    digest = hashlib.sha256(Path(library).read_bytes()).hexdigest()
    if not isinstance(signoff["inputs"], dict) or signoff["inputs"].get(str(run["library"])) != digest:
        raise ReportError(f"{shown(path)} did not judge the present {run['library']}. "
                          f"Run 'signoff run signoff/{name}.toml' again")
    if not isinstance(signoff["checks"], dict) or not signoff["checks"]:
        raise ReportError(f"{shown(path)}: no checks")
    return signoff


def kit_median_name(corner, view="plain"):
    """Name of signoff's figure of the kit median error of one corner and netlist view."""
    return f"kit_median_error_{corner}_{view}_pct"


def signoff_figure(signoff, name, where):
    """A signoff figure, given either as a number or as an object with a value."""
    if not isinstance(signoff["figures"], dict) or name not in signoff["figures"]:
        raise ReportError(f"{where}: figure {name} missing")
    figure = signoff["figures"][name]
    return number({name: figure.get("value") if isinstance(figure, dict) else figure}, name, f"{where}: figure")


def check_items(signoff, check, where):
    """Items of one check of signoff's report."""
    try:
        items = signoff["checks"][check]["items"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{where}: no {check} items: {error}") from error
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item and "status" in item
                                              for item in items):
        raise ReportError(f"{where}: the {check} items are not a list of named items with a status")
    return items


def reference_status(signoff, corner, where):
    """Status of signoff's reference item of one corner."""
    items = check_items(signoff, "reference", where)
    statuses = [item["status"] for item in items if item["name"] == f"{corner}/plain"]
    if len(statuses) != 1:
        raise ReportError(f"{where}: {len(statuses)} reference items {corner}/plain, not one")
    return statuses[0]


def arcs_items(signoff, corner, where):
    """Passed and all arcs items of one corner, and the cells of those that did not pass."""
    items = [item for item in check_items(signoff, "arcs", where) if item["name"].split("/")[1:2] == [corner]]
    if not items:
        raise ReportError(f"{where}: no arcs item of corner {corner}")
    missed = sorted({item["name"].split("/")[0] for item in items if item["status"] != "pass"})
    return len(items) - sum(1 for item in items if item["status"] != "pass"), len(items), missed


def read_proof(path, summary_keys, run, run_path):
    """A proof record of the library that the run wrote, made after the run."""
    path, run_path = Path(path), Path(run_path)
    data = read_json(path, PROOF_KEYS)
    if str(data["library"]) != str(run["library"]):
        raise ReportError(f"{shown(path)} checked {data['library']}, but {shown(run_path)} names {run['library']}")
    if path.stat().st_mtime_ns < run_path.stat().st_mtime_ns:
        raise ReportError(f"{shown(path)} is older than {shown(run_path)}; run the proof again")
    number(data, "core_seconds", str(shown(path)))
    fields(data["summary"], summary_keys, f"{shown(path)}: summary")
    return data


def proof_and_run(build, folder, stage, summary_keys, run_keys, name):
    """A proof record of one stage, such as playback, and the run record of the library it checked."""
    run_path = Path(build) / "lib" / folder / "run.json"
    path = Path(build) / stage / folder / f"{stage}.json"
    print(f"report {name}: reading {shown(path)} and {shown(run_path)}", flush=True)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    run = read_json(run_path, run_keys)
    return read_proof(path, summary_keys, run, run_path), run, shown(path), shown(run_path)


def write_proof_report(arguments, command, name, stage, summary_keys, run_keys, render):
    """Write the report of one proof of a configuration's library from its record and the run's."""
    commit = commit_state(arguments.allow_changes)
    _, library, folder = configuration(arguments.config)
    proof, run, proof_path, run_path = proof_and_run(arguments.build, folder, stage, summary_keys, run_keys, name)
    text = render(command, commit, arguments.config, folder.name, proof, run, proof_path, run_path)
    write_report(arguments.output or report_path(name, library.name, folder.name), text, name)
    return 0


def proof_head(command, commit, title, intro, config_path, verb, run, proof, where, counts, after=()):
    """The head of a proof report: title, introduction, the commands of the run and the table of its items.

    The table gives the run's commit and ngspice, the cells and library proved, the
    proof's own counts, its decks and core-seconds, and the rows given after them.
    """
    cells = proof["cells"]
    if not isinstance(cells, list) or not cells:
        raise ReportError(f"{where}: cells is not a list of cell names")
    label = "Playback" if verb == "playback" else "Proof"
    items = [("Commit", f"`{run['commit']}`"), ("ngspice", run["ngspice"]), ("Cells", ", ".join(map(str, cells))),
             ("Library", f"`{proof['library']}`"), *counts, (f"{label} decks simulated", proof["simulated_decks"]),
             (f"{label} decks from the cache", proof["cached_decks"]),
             (f"{label} core-seconds", number(proof, "core_seconds", str(where))), *after]
    return [*opening(command, commit, title), intro, "",
            *run_section([f"python3 -m emrix characterize --config {config_path}",
                          f"python3 -m emrix {verb} --config {config_path}", command],
                         "The commit is the one that run.json recorded for the characterisation, because "
                         f"{Path(str(where)).name} records none of its own."),
            frame_table(pd.DataFrame(items, columns=["item", "value"]), {"item": "Item", "value": "Value"}), ""]


def read_reference(path):
    """Delay and slew entries of signoff's reference csv, with their kind, output edge and signed error.

    An error is relative to the magnitude of the kit's entry, as signoff takes it,
    since the kit holds negative delays where the output moves before the input's
    midpoint. Returns the entries and the count of entries of other tables.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        frame = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise ReportError(f"{shown(path)}: does not read as csv: {error}") from error
    missing = [column for column in REFERENCE_COLUMNS if column not in frame.columns]
    if missing:
        raise ReportError(f"{shown(path)}: missing columns {', '.join(missing)}")

    # Keep delay and slew tables, and count the others
    known = frame["table"].isin(list(REFERENCE_TABLES))
    other = int((~known).sum())
    frame = frame[known].copy()
    if frame.empty:
        raise ReportError(f"{shown(path)}: no delay or slew entries")
    for column in ("own_ps", "kit_ps"):
        values = pd.to_numeric(frame[column], errors="coerce")
        bad = values.isna() | values.abs().eq(float("inf"))
        if bad.any():
            raise ReportError(f"{shown(path)}:{int(frame.index[bad.to_numpy()][0]) + 2}: unreadable {column}")
        frame[column] = values

    # Refuse a kit entry of zero, which gives no relative error
    zero = frame["kit_ps"] == 0
    if zero.any():
        raise ReportError(f"{shown(path)}:{int(frame.index[zero.to_numpy()][0]) + 2}: kit_ps is 0, "
                          "which gives no relative error")
    frame["kind"] = [REFERENCE_TABLES[name][0] for name in frame["table"]]
    frame["edge"] = [REFERENCE_TABLES[name][1] for name in frame["table"]]
    frame["error_pct"] = (frame["own_ps"] - frame["kit_ps"]) / frame["kit_ps"].abs() * 100
    return frame, other


def reference_bound(path):
    """The bound of the kit median error in percent, from a signoff limits file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{shown(path)}: no readable reference_plain_pct: {error}") from error
    return number(limits, "reference_plain_pct", str(shown(path)))


def limit_of(path, key):
    """One bound in percent from the [limits] table of a signoff limits file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{shown(path)}: no readable {key}: {error}") from error
    return number(limits, key, str(shown(path)))


def pending_rows(path):
    """Rows of the list of open items, each keyed by its first word."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{shown(path)} not found")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def worst(rows, key, where):
    """The largest value of a key over the class rows of a proof."""
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{where}: no class rows")
    return max(number(fields(row, (key,), where), key, where) for row in rows)


def pin_limits(library, where):
    """max_capacitance in pF and max_transition in ns of every pin, keyed by cell, pin and limit."""
    try:
        scales = {"max_capacitance": library.si("capacitance") / 1e-12, "max_transition": library.si("time") / 1e-9}
    except reader.LibertyError as error:
        raise ReportError(f"{where}: {error}") from error
    limits = {(cell.name, pin.name, name): float(getattr(pin, name)) * scales[name]
              for cell in library.cells.values() for pin in cell.pins.values()
              for name in PIN_LIMITS if getattr(pin, name) is not None}
    if not limits:
        raise ReportError(f"{where}: holds no pin limit")
    return limits


def move_sign(base, value):
    """Sign of a limit's move from the base corner: +, - or 0."""
    if value > base:
        return "+"
    if value < base:
        return "-"
    return "0"
