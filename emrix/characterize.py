"""Characterisation of a library at one corner"""

import json
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

from emrix import decks, liberty, limits, model
from emrix.ccs import CcsError
from emrix.cells import check_ports, load_cell
from emrix.kit import VIEWS, Kit, KitError, read_form
from emrix.runs import Runner, child_seconds

CONFIG_KEYS = {"corner", "cells", "kit", "options", "templates", "grid", "grid_size", "ccs_left_out", "name",
               "receiver_cases", "view"}
CASE_KEYS = {"group", "edge", "slew", "load"}
GRID_KEYS = {"extra_slews", "extra_loads"}
SAMPLE_KEYS = {"base", "name", "cells", "kit", "options", "templates", "grid_size", "ccs_left_out", "view"}
OPTION_KEYS = {"reltol", "method", "max_step_scale"}
METHODS = ("trap", "gear")
NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")

# Templates that a characterisation and the enable study render
TEMPLATES = ("arc.sp", "enable.sp", "enable_driven.sp", "disable.sp", "tristate_cap.sp", "leakage.sp",
             "disable_power.sp", "input_power.sp")


class ConfigError(Exception):
    pass


def tool_versions():
    """The ngspice version and the source commit, for the run record."""
    ngspice = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", ngspice)
    version = match.group(0) if match else "unknown"
    commit = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], capture_output=True, text=True)
    return version, commit.stdout.strip() if commit.returncode == 0 else "not a git checkout"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error


def narrow(config, cells):
    """Keep only the named cells, and the groups left out of CCS that belong to them."""
    config["cells"] = list(cells)
    config["ccs_left_out"] = [label for label in config.get("ccs_left_out", []) if label.split("__")[0] in cells]
    config["receiver_cases"] = [case for case in config.get("receiver_cases", [])
                                if case["group"].split("__")[0] in cells]
    return config


def read_cases(cases, path):
    """Fixed points of the receiver proof: a timing group's label, an input edge, a slew (ns) and a load (pF)."""
    if not isinstance(cases, list):
        raise ConfigError(f"{path}: receiver_cases is a list of tables")
    for number, case in enumerate(cases, start=1):
        where = f"{path}: receiver case {number}"
        if not isinstance(case, dict) or set(case) != CASE_KEYS:
            raise ConfigError(f"{where} needs exactly {', '.join(sorted(CASE_KEYS))}")
        if not isinstance(case["group"], str) or case["edge"] not in ("rise", "fall"):
            raise ConfigError(f"{where}: group is a label and edge is rise or fall")
        for key in ("slew", "load"):
            value = case[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ConfigError(f"{where}: {key} must be a positive number, not {value!r}")
    return cases


def read_options(table, path):
    """ngspice options of a configuration's [options] table."""
    if not isinstance(table, dict):
        raise ConfigError(f"{path}: options is a table of {', '.join(sorted(OPTION_KEYS))}")
    unknown = set(table) - OPTION_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown options {sorted(unknown)}; known are {sorted(OPTION_KEYS)}")
    for name in ("reltol", "max_step_scale"):
        value = table.get(name)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0):
            raise ConfigError(f"{path}: options.{name} must be a positive number, not {value!r}")
    if table.get("max_step_scale", 1.0) > 1.0:
        raise ConfigError(f"{path}: options.max_step_scale {table['max_step_scale']} would lengthen the time step")
    if "method" in table and table["method"] not in METHODS:
        raise ConfigError(f"{path}: options.method must be one of {', '.join(METHODS)}, not {table['method']!r}")
    return decks.Options(reltol=table.get("reltol"), method=table.get("method"),
                         max_step_scale=float(table.get("max_step_scale", 1.0)))


def read_templates(value, path):
    """Deck template folder, relative to the configuration's own folder."""
    folder = (Path(path).parent / str(value)).resolve()
    if not folder.is_dir():
        raise ConfigError(f"{path}: deck template folder {folder} not found")
    missing = [name for name in TEMPLATES if not (folder / name).is_file()]
    if missing:
        raise ConfigError(f"{path}: deck template folder {folder} lacks {', '.join(missing)}")
    return folder


def _with_kit(config, path):
    """The configuration with its [kit] table read into a whole kit form."""
    if "kit" not in config:
        return config
    try:
        form = read_form(config["kit"], Path(path).parent)
    except KitError as error:
        raise ConfigError(f"{path}: {error}") from error
    return {**config, "kit": form}


def load_config(path):
    """A run configuration; one that names a base is a sample of the base's cells on its grid.

    A sample may set its own options, template folder, grid size and netlist view.
    The view also goes into the kit form, so that every kit built from it
    includes the view's cell netlists.
    """
    path = Path(path)
    config = _read(path)
    own = {}
    if "base" in config:
        unknown = set(config) - SAMPLE_KEYS
        if unknown:
            raise ConfigError(f"{path}: a configuration with a base sets only {', '.join(sorted(SAMPLE_KEYS))}, "
                              f"not {sorted(unknown)}")
        base_path = path.parent / str(config["base"])
        base = _read(base_path)
        if "base" in base:
            raise ConfigError(f"{base_path}: the base of {path} names a base of its own")

        # kit keys of the sample, such as another root, replace those of the base
        if "kit" in config:
            if not isinstance(config["kit"], dict) or "file" in config["kit"]:
                raise ConfigError(f"{path}: the [kit] table of a sample replaces keys of its base's kit, "
                                  "and names no kit file")
            base["kit"] = {**base.get("kit", {}), **config["kit"]}
        base = _with_kit(base, base_path)

        # A sample written into its base's folder would mix with the full library
        if "name" not in config or config["name"] == base.get("name", base.get("corner")):
            raise ConfigError(f"{path}: a configuration with a base needs a name of its own")
        cells = config.get("cells", base.get("cells", []))
        outside = [cell for cell in cells if cell not in base.get("cells", [])]
        if outside:
            raise ConfigError(f"{path}: cells {outside} are not in its base {base_path}")
        own = {key: config[key] for key in ("options", "templates", "grid_size", "view") if key in config}
        for key in ("options", "templates"):
            if key in base:
                base[key] = (read_options if key == "options" else read_templates)(base[key], base_path)
        left_out = config.get("ccs_left_out", [])
        config = narrow({**base, "name": config["name"]}, cells)

        # groups the sample leaves out of CCS, beside those of its base
        config["ccs_left_out"] += [label for label in left_out if label not in config["ccs_left_out"]]
    else:
        config = _with_kit(config, path)
    unknown = set(config) - CONFIG_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("corner", "cells", "kit"):
        if key not in config:
            raise ConfigError(f"{path}: missing {key}")
    if config["corner"] not in config["kit"]["corners"]:
        raise ConfigError(f"{path}: unknown corner {config['corner']}; known corners of {config['kit']['library']} "
                          f"are {', '.join(config['kit']['corners'])}")
    read_cases(config.get("receiver_cases", []), path)
    if "name" in config and not NAME.match(str(config["name"])):
        raise ConfigError(f"{path}: name {config['name']!r} is not a plain folder name")
    for cell, entry in config.get("grid", {}).items():
        unknown = set(entry) - GRID_KEYS
        if unknown:
            raise ConfigError(f"{path}: grid.{cell}: unknown keys {sorted(unknown)}")

    # options and templates of the file itself, over those of its base
    if "options" in own:
        config["options"] = read_options(own["options"], path)
    elif "options" in config and not isinstance(config["options"], decks.Options):
        config["options"] = read_options(config["options"], path)
    if "templates" in own:
        config["templates"] = read_templates(own["templates"], path)
    elif "templates" in config and not isinstance(config["templates"], Path):
        config["templates"] = read_templates(config["templates"], path)
    if "grid_size" in own:
        config["grid_size"] = own["grid_size"]
    view = own.get("view", config.get("view", "plain"))
    if view not in VIEWS:
        raise ConfigError(f"{path}: view {view!r} is not one of {', '.join(VIEWS)}")
    config["view"] = view
    config["kit"] = {**config["kit"], "view": view}
    size = config.get("grid_size")
    if size is not None and (isinstance(size, bool) or not isinstance(size, int) or size < 2):
        raise ConfigError(f"{path}: grid_size must be a whole number of at least 2, not {size!r}")
    return config


def model_set(config):
    """The model library and section that a configuration's decks load at its corner, as its kit names them.

    The library is taken as the kit key gives it, relative to the kit's root, so that
    a candidate run from a copied kit tree loads the same model set as its baseline.
    """
    kit = config["kit"]
    entry = kit["corners"][config["corner"]]
    return f"{entry.get('model_library', kit['model_library'])} {entry['section']}"


def options_of(config):
    return config.get("options") or decks.Options()


def templates_of(config):
    return config.get("templates") or decks.DECKS


def run_name(config):
    """Name of the written library's folder: the configuration's name, else its corner and any view but plain."""
    view = config.get("view", "plain")
    return config.get("name", config["corner"] + ("" if view == "plain" else f"_{view}"))


def run_folder(config):
    """Folder of a run under each stage's build folder: the kit's library, then the run's name."""
    return Path(config["kit"]["library"]) / run_name(config)


def library_folder(build, config):
    return Path(build) / "lib" / run_folder(config)


def config_kit(config, build="build"):
    """The kit of a configuration at its corner."""
    return Kit(config["corner"], form=config["kit"], build=build)


def command_config(arguments):
    """The configuration of a sub-command: --config, else configs/CORNER.toml, narrowed to --cells."""
    corner = arguments.corner or "tt"
    config = load_config(arguments.config or f"configs/{corner}.toml")
    if arguments.corner and config["corner"] != arguments.corner:
        raise ConfigError(f"configuration is for corner {config['corner']}, not {arguments.corner}")
    if arguments.cells:
        narrow(config, arguments.cells)
    return config


def proof_setup(arguments):
    """Configuration and written library of a proof sub-command."""
    config = command_config(arguments)
    if arguments.lib:
        return config, arguments.lib
    folder = library_folder(arguments.build, config)
    written = sorted(folder.glob("*.lib"))
    if not written:
        raise ConfigError(f"no written library in {folder}")
    return config, str(written[0])


def write_new(path, text):
    """Write a file as a new one and move it into place.

    A build folder seeded with hard links shares each file with other checkouts,
    and writing into the old file would change all of them.
    """
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    os.replace(part, path)


def thinned(points, size):
    """The first, the last and evenly spaced points between them."""
    if size >= len(points):
        return list(points)
    return [points[round(position * (len(points) - 1) / (size - 1))] for position in range(size)]


def cell_grid(kit, name, output, config):
    """The kit's index points of a cell output with the configuration's added points.

    With grid_size, each axis is the kit's index thinned to that many points and no point is added.
    """
    slews, loads = kit.grid(name, output)
    size = config.get("grid_size")
    if size is not None:
        return decks.Grid(thinned(slews, size), thinned(loads, size))
    extra = config.get("grid", {}).get(name, {})
    slews = sorted(set(slews) | set(extra.get("extra_slews", [])))
    loads = sorted(set(loads) | set(extra.get("extra_loads", [])))
    return decks.Grid(slews, loads)


def power_decks(cell, kit, header, grids, arcs, options, folder):
    """Labels and texts of a cell's power runs.

    That is one leakage deck over every input state, an energy deck for each
    disable group, and a deck for each input that can switch without moving an
    output, in the first such state.
    """
    states = cell.input_states()
    runs = model.PowerRuns(f"{cell.name}__leakage", states)
    texts = [(runs.leakage, decks.leakage_deck(cell, states, kit, header, options, folder))]
    for arc in arcs:
        if arc.timing_type == "three_state_disable":
            runs.disable[arc.label] = f"{arc.label}_energy"
            texts.append((runs.disable[arc.label],
                          decks.disable_power_deck(arc, cell, kit, header, grids[arc.output], options, folder)))
    for pin in cell.inputs:
        quiet = cell.quiet_states(pin)
        if not quiet:
            continue
        side = quiet[0]
        runs.inputs[pin] = (side, f"{cell.name}__{pin}_power" + "".join(f"_{name}{level}"
                                                                          for name, level in side.items()))
        texts.append((runs.inputs[pin][1], decks.input_power_deck(cell, pin, side, kit, header, grids, options,
                                                                  folder)))
    return runs, texts


def characterize(config, build="build", jobs=None, cells_dir="cells", command="emrix characterize"):
    """Run every deck of the configured cells and write one Liberty file."""
    kit = config_kit(config, build)
    header = kit.header()
    options = options_of(config)
    folder = templates_of(config)
    print(f"emrix: {kit.library} corner {kit.corner}, {header.vdd} V, {header.temperature} C, "
          f"header of {kit.shipped_liberty.name}, {kit.view} netlists", flush=True)
    if str(options) or options.max_step_scale != 1.0 or folder != decks.DECKS:
        print(f"  options '{options}', time step scale {options.max_step_scale:g}, templates {folder}", flush=True)

    # derive arcs and render decks
    plans, deck_texts = [], []
    for name in config["cells"]:
        cell = load_cell(Path(cells_dir) / f"{name}.toml", kit.supplies)
        check_ports(cell, kit.subckt_ports(name))
        grids = {output: cell_grid(kit, name, output, config) for output in cell.outputs}
        arcs = cell.timing_arcs()
        for arc in arcs:
            deck_texts.append((arc.label, decks.arc_deck(arc, cell, kit, header, grids[arc.output], options,
                                                                 folder)))
        capacitance_labels = {}
        for output, side in cell.driver_off_states():
            label = f"{name}__{output}_capacitance" + "".join(f"_{pin}{level}" for pin, level in side.items())
            slew = grids[output].slews[model.pin_charge_point(grids[output])[0]]
            deck_texts.append((label, decks.tristate_cap_deck(cell, output, side, kit, header, slew, options,
                                                                      folder)))
            capacitance_labels.setdefault(output, []).append(label)
        power, texts = power_decks(cell, kit, header, grids, arcs, options, folder)
        deck_texts += texts
        sizes = ", ".join(f"{output} {len(grid.slews)} by {len(grid.loads)}" for output, grid in grids.items())
        print(f"  {name}: {len(arcs)} timing groups, grids {sizes}, {len(texts)} power decks", flush=True)
        plans.append((cell, grids, arcs, capacitance_labels, power))

    # simulate
    runner = Runner(build=build, jobs=jobs)
    before = child_seconds()
    started = time.time()
    results = runner.run(deck_texts, options)
    core_seconds = child_seconds() - before

    # build models and write
    left_out = set(config.get("ccs_left_out", []))
    known = {arc.label for _, _, arcs, _, _ in plans for arc in arcs}
    if left_out - known:
        raise ConfigError(f"ccs_left_out names no timing group of the run: {sorted(left_out - known)}")
    failures = []
    models = [model.build_cell(cell, kit, header, grids, arcs, results, capacitance_labels, left_out, failures,
                               power)
              for cell, grids, arcs, capacitance_labels, power in plans]
    if failures:
        raise CcsError(f"{len(failures)} timing groups cannot carry output_current vectors; each stays out only "
                       "when ccs_left_out names it:\n  " + "\n  ".join(failures))
    limits.derive(models)
    out = library_folder(build, config)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{liberty.library_name(header)}.lib"
    write_new(path, liberty.library_text(header, models, command, kit.supplies, liberty.layout(kit.library)))

    transients = sum(len(result["points"]) for result in results.values())
    knots = [len(vector.times) for cell in models for pin in cell.pins.values() for group in pin.timing
             for vectors in group.vectors.values() for vector in vectors]
    ngspice, commit = tool_versions()
    summary = {
        "commit": commit,
        "ngspice": ngspice,
        "library_name": kit.library,
        "corner": kit.corner,
        "name": run_name(config),
        "view": kit.view,
        "model_library": model_set(config),
        "library": str(path),
        "cells": list(config["cells"]),
        "decks": len(deck_texts),
        "transients": transients,
        "simulated_decks": runner.misses,
        "cached_decks": runner.hits,
        "core_seconds": round(core_seconds, 1),
        "vectors": len(knots),
        "largest_knot_count": max(knots, default=0),
        "wall_seconds": round(time.time() - started, 1),
        "jobs": runner.jobs,
    }
    write_new(out / "run.json", json.dumps(summary, indent=2) + "\n")
    print(f"emrix: wrote {path}: {len(deck_texts)} decks, {transients} points, {len(knots)} vectors of at most "
          f"{summary['largest_knot_count']} points, {summary['core_seconds']} core-seconds of ngspice", flush=True)
    return path, models, summary
