"""Power against the kit"""

import math
import os
from pathlib import Path

import numpy as np
import pandas as pd

from emrix import bench, kit as kits, reader
from emrix.reports import ReportError, commit_state, frame_table, opening, report_path, run_section, shown, write_report
from emrix.reports.kit_error import THREE_STATE, arc_classes, timing_groups
from emrix.reports.records import RUN_KEYS, add_config_arguments, configuration, kit_of, read_library, read_run

NAME = "power"
CLASSES = ("combinational rise", "combinational fall", "non-unate", "three-state", "input pins")
EDGES = {"rise_power": "rise", "fall_power": "fall"}
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")

# Take a ratio only where the kit's energy exceeds 1 fJ. The kit's tables cross zero (the six hd
# cells hold 671 negative values of 2,226 at tt), and a ratio to a value near zero or below it says
# nothing, so those points keep their difference alone
RATIO_FLOOR_J = 1e-15

# Histogram axis of the ratio to the kit, in equal steps of its logarithm; ratios beyond it
# are counted in the outer bins
AXIS_RATIO = (0.125, 8.0)
BINS = 48

# Units of the tables and figures of the report
PICOWATT = 1e-12
FEMTOJOULE = 1e-15


# States and groups

def inputs_of(cell):
    return {pin.name for pin in cell.pins.values() if pin.direction == "input"}


def leakage_states(library, cell, where):
    """Value in watts and when of each leakage state of a written cell, keyed by the levels of its input pins.

    Two groups of one state are an error.
    """
    inputs = inputs_of(cell)
    scale = unit(library, "leakage_power", where)
    found = {}
    for entry in cell.leakage:
        try:
            levels = reader.state(entry.when, f"{where} {cell.name} leakage_power when")
        except reader.LibertyError as error:
            raise ReportError(str(error)) from error
        key = frozenset((pin, level) for pin, level in levels.items() if pin in inputs)
        if key in found:
            raise ReportError(f"{where}: {cell.name} has two leakage_power groups of one state, when "
                              f"{found[key][1]} and when {entry.when}")
        found[key] = (entry.value * scale, entry.when)
    return found


def products(when, where):
    try:
        return reader.states(when, where)
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error


def covers(terms, levels, inputs):
    """Whether a product of a when holds in a state, given as the levels of input pins.

    A when may name the output as well, as the sg13g2 library's do, so only its
    input pins count, and each of them must have a level in the state.
    """
    levels = dict(levels)
    return any(all(levels.get(pin) == level for pin, level in term.items() if pin in inputs) for term in terms)


def kit_leakage(kit_cell, key, where):
    """The kit's leakage group that holds in a state, None where none does; two that hold are an error."""
    inputs = inputs_of(kit_cell)
    found = [entry for entry in kit_cell.leakage
             if covers(products(entry.when, f"{where} {kit_cell.name} leakage_power when"), key, inputs)]
    if len(found) > 1:
        raise ReportError(f"{where}: {kit_cell.name} leakage_power when {found[0].when} and when {found[1].when} "
                          "both hold in one state")
    return found[0] if found else None


def unit(library, kind, where):
    """SI value of one unit of a library, the error named by the library."""
    try:
        return library.si(kind)
    except reader.LibertyError as error:
        raise ReportError(f"{where}: {error}") from error


def power_state(power, where):
    try:
        return frozenset(reader.state(power.when, f"{where} internal_power when").items())
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error


def group_name(pin, power):
    """Name of an internal_power group: the pin, the related pin of an output and the condition."""
    words = [pin.name]
    if power.related_pin:
        words += ["from", power.related_pin]
    if power.when:
        words += ["when", power.when]
    return " ".join(words)


def class_of(cell, pin, power, table, groups, classes, where):
    """The arc class of one table of an internal_power group, from the timing groups beside it.

    An output's group takes the class of the timing groups of its related pin and
    when; a group beside none is an error.
    """
    if pin.direction == "input":
        return "input pins"
    when = power.when.replace(" ", "")
    beside = [key for key in groups if key[:4] == (cell.name, pin.name, power.related_pin, when)]
    if not beside:
        raise ReportError(f"{where}: {cell.name} internal_power of {group_name(pin, power)} stands beside no "
                          "timing group of that related pin and when")
    if table not in EDGES:
        raise ReportError(f"{where}: {cell.name} {group_name(pin, power)} holds a {table} table, and the report "
                          f"compares {' and '.join(EDGES)} alone")
    if any(key[4] in THREE_STATE for key in beside):
        return "three-state"
    combinational = [key for key in beside if key in classes]
    if not combinational:
        raise ReportError(f"{where}: {cell.name} {group_name(pin, power)}: no arc class for timing_type "
                          f"{beside[0][4]}")
    return classes[combinational[0]][EDGES[table]]


def kit_group(kit_cell, kit_pin, power, state, where):
    """The kit's group that an internal_power group compares with: the one of the same related pin whose when
    holds in the group's state, else the one of that related pin without a when, else None.

    Two groups whose whens hold in one state are an error.
    """
    inputs = inputs_of(kit_cell)
    candidates = [entry for entry in kit_pin.power if entry.related_pin == power.related_pin]
    found = [entry for entry in candidates
             if entry.when and covers(products(entry.when, f"{where} {kit_cell.name} internal_power when"), state,
                                      inputs)]
    if len(found) > 1:
        raise ReportError(f"{where}: {kit_cell.name} {group_name(kit_pin, found[0])} and "
                          f"{group_name(kit_pin, found[1])} both hold when {power.when}")
    if found:
        return found[0]
    return next((entry for entry in candidates if not entry.when), None)


def deck_table(table, library, pin, where):
    """A table in ns, pF and pJ on the deck's loads: a written index less the pin's own capacitance."""
    own = 0.0
    if pin.direction == "output" and pin.capacitance is not None and table.axis("load") is not None:
        own = pin.capacitance * unit(library, "capacitance", where) / bench.PICOFARAD
    try:
        return bench.on_deck_grid(table, library, "internal_power", own, where)
    except bench.BenchError as error:
        raise ReportError(str(error)) from error


def kit_deck_table(table, library, pin, where):
    """A kit table in ns, pF and pJ on bare loads, as the kit reads its grid.

    The sg13g2 library indexes a three-state output's internal_power by the load
    plus the pin's capacitance; its loads are moved down as the kit's grid moves them.
    """
    position = table.axis("load")
    offset = 0.0
    if position is not None:
        loads = [float(load) for load in table.indexes[position]]
        try:
            bare = kits.bare_loads(pin, loads, where)
        except kits.KitError as error:
            raise ReportError(str(error)) from error
        offset = (loads[0] - bare[0]) * unit(library, "capacitance", where) / bench.PICOFARAD
    try:
        return bench.on_deck_grid(table, library, "internal_power", offset, where)
    except bench.BenchError as error:
        raise ReportError(str(error)) from error


def roles(table):
    return ["slew" if variable in reader.ROLES["slew"] else "load" for variable in table.variables]


def compare_table(own, kit, where):
    """The kit's points that lie inside the written table, each with both values in joules, and those outside.

    A kit point within the written digits of an end of the written index is read
    as that end. The lookup never extrapolates.
    """
    if sorted(roles(own)) != sorted(roles(kit)):
        raise ReportError(f"{where}: a table over {', '.join(own.variables) or 'no axis'} against the kit's over "
                          f"{', '.join(kit.variables) or 'no axis'}")
    if not own.variables:
        return [((), float(own.values) * bench.PICOJOULE, float(kit.values) * bench.PICOJOULE)], []
    inside, outside = [], []
    grid = np.meshgrid(*kit.indexes, indexing="ij")
    for number, point in enumerate(zip(*(axis.reshape(-1) for axis in grid))):
        at = {name: bench.snapped(value, own.indexes[own.axis(name)], 0.0) for name, value in zip(roles(kit), point)}
        try:
            value = own.at(**at)
        except reader.OutsideTable:
            outside.append(tuple(float(value) for value in point))
            continue
        except reader.LibertyError as error:
            raise ReportError(f"{where}: {error}") from error
        inside.append((tuple(float(value) for value in point), value * bench.PICOJOULE,
                       float(kit.values.reshape(-1)[number]) * bench.PICOJOULE))
    return inside, outside


# Reading both libraries

def kit_name(path):
    """The kit's Liberty as a report names it: under $PDK_ROOT where it lies there."""
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).is_relative_to(root):
        return f"$PDK_ROOT/{Path(path).relative_to(root)}"
    return str(shown(path))


def kit_cells(path, names):
    """The named cells of the kit's shipped Liberty, with its header."""
    try:
        return reader.parse_cells(reader.read_text(path), names, path)
    except reader.LibertyError as error:
        raise ReportError(f"the kit's Liberty: {error}") from error


def ratio_to(value, kit_value, where):
    """Own over kit, NaN where the kit gives 0; a negative kit value is garbled."""
    if kit_value < 0:
        raise ReportError(f"{where} is {kit_value:g} W, and leakage is never negative")
    return value / kit_value if kit_value > 0 else float("nan")


def leakage_frame(own, kit, where, kit_where):
    """Each leakage state of each cell with both values in watts, the states of one side only, and
    cell_leakage_power of both.

    The ratio of a state or cell whose kit value is 0 is NaN. The hdll library at ss
    holds no leakage_power group and gives every cell_leakage_power as 0.
    """
    rows, own_only, kit_only, totals = [], [], [], []
    for cell in own.cells.values():
        kit_cell = kit.cell(cell.name)
        own_states = leakage_states(own, cell, where)
        if not own_states:
            raise ReportError(f"{where}: {cell.name} holds no leakage_power group")
        kit_scale = unit(kit, "leakage_power", kit_where)
        taken = set()
        if not kit_cell.leakage:
            own_only.append(f"every state of {cell.name}, since the kit gives none")
        for key, (value, when) in own_states.items():
            entry = kit_leakage(kit_cell, key, kit_where)
            if entry is None:
                if kit_cell.leakage:
                    own_only.append(f"{cell.name} when {when}")
                continue
            taken.add(id(entry))
            kit_value = entry.value * kit_scale
            rows.append({"cell": cell.name, "when": when, "kit_when": entry.when, "own_w": value, "kit_w": kit_value,
                         "ratio": ratio_to(value, kit_value, f"{kit_where}: {cell.name} leakage_power when "
                                                             f"{entry.when}")})
        kit_only += [f"{cell.name} when {entry.when}" for entry in kit_cell.leakage if id(entry) not in taken]
        if cell.cell_leakage_power is None or kit_cell.cell_leakage_power is None:
            side = where if cell.cell_leakage_power is None else kit_where
            raise ReportError(f"{side}: {cell.name} has no cell_leakage_power")
        own_total = cell.cell_leakage_power * unit(own, "leakage_power", where)
        kit_total = kit_cell.cell_leakage_power * kit_scale
        totals.append({"cell": cell.name, "own_w": own_total, "kit_w": kit_total,
                       "ratio": ratio_to(own_total, kit_total, f"{kit_where}: {cell.name} cell_leakage_power")})
    columns = ["cell", "when", "kit_when", "own_w", "kit_w", "ratio"]
    return pd.DataFrame(rows, columns=columns), own_only, kit_only, pd.DataFrame(totals)


def energy_frame(own, kit, where, kit_where):
    """Each compared point of every internal_power table, with its class, both energies in joules and the
    ratio; the kit's points outside the written tables; and the tables the kit lacks."""
    groups = timing_groups(own, where)
    classes = arc_classes(groups)
    rows, outside, lacking, taken = [], [], [], set()
    seen = set()
    for cell in own.cells.values():
        kit_cell = kit.cell(cell.name)
        for pin in cell.pins.values():
            if pin.power and pin.name not in kit_cell.pins:
                raise ReportError(f"{kit_where}: {cell.name} has no pin {pin.name}")
            for power in pin.power:
                state = power_state(power, where)
                name = group_name(pin, power)
                match = kit_group(kit_cell, kit_cell.pins[pin.name], power, state, kit_where)
                if match is not None:
                    taken.add((cell.name, pin.name, id(match)))
                for table_name, table in power.tables.items():
                    place = f"{cell.name} {name} {table_name}"
                    if (cell.name, pin.name, power.related_pin, state, table_name) in seen:
                        raise ReportError(f"{where}: two internal_power groups of {cell.name} {name} hold "
                                          f"{table_name}")
                    seen.add((cell.name, pin.name, power.related_pin, state, table_name))
                    arc_class = class_of(cell, pin, power, table_name, groups, classes, where)
                    if match is None or table_name not in match.tables:
                        lacking.append({"class": arc_class, "cell": cell.name, "group": name, "table": table_name,
                                        "reason": "no group of that related pin and state" if match is None
                                        else f"its group {group_name(pin, match)} has no {table_name}"})
                        continue
                    inside, off = compare_table(deck_table(table, own, pin, f"{where} {place}"),
                                                kit_deck_table(match.tables[table_name], kit,
                                                               kit_cell.pins[pin.name], f"{kit_where} {place}"),
                                                place)
                    for point, own_j, kit_j in inside:
                        rows.append({"class": arc_class, "cell": cell.name, "group": name, "kit_group":
                                     group_name(pin, match), "table": table_name, "point": point,
                                     "own_j": own_j, "kit_j": kit_j})
                    outside += [{"class": arc_class, "cell": cell.name, "group": name, "table": table_name,
                                 "point": point} for point in off]
    if not rows:
        raise ReportError(f"{where}: no internal_power table has a point to compare with the kit")
    unused = [f"{cell.name} {group_name(pin, entry)}" for cell in own.cells.values()
              for pin in kit.cell(cell.name).pins.values() for entry in pin.power
              if (cell.name, pin.name, id(entry)) not in taken]
    frame = pd.DataFrame(rows)
    frame["difference_j"] = frame["own_j"] - frame["kit_j"]
    frame["ratio"] = (frame["own_j"] / frame["kit_j"]).where(frame["kit_j"] > RATIO_FLOOR_J)
    return frame, pd.DataFrame(outside), pd.DataFrame(lacking), unused


# Figures

def quartiles(values):
    """First quartile, median and third quartile, linear between the sorted values."""
    return tuple(float(value) for value in np.quantile(np.asarray(values, dtype=float), (0.25, 0.5, 0.75)))


def furthest(frame):
    """The row whose ratio lies furthest from 1 on a logarithmic scale; the first of equals, None where no row
    has a ratio."""
    frame = frame.dropna(subset=["ratio"])
    if frame.empty:
        return None
    distance = frame["ratio"].map(lambda ratio: abs(math.log(ratio)) if ratio > 0 else math.inf)
    return frame.loc[distance.idxmax()]


def class_summary(frame, outside, lacking):
    """Points, ratio and difference quartiles, points of the kit under the floor, points outside and tables the kit
    lacks, for each class."""
    rows = []
    for name in CLASSES:
        part = frame[frame["class"] == name]
        ratios = part["ratio"].dropna()
        row = {"class": name, "points": len(part), "ratios": len(ratios), "floor": int(part["ratio"].isna().sum()),
               "outside": int((outside["class"] == name).sum()) if len(outside) else 0,
               "lacking": int((lacking["class"] == name).sum()) if len(lacking) else 0}
        if len(ratios):
            row["ratio_q1"], row["ratio_median"], row["ratio_q3"] = quartiles(ratios)
        if len(part):
            row["difference_q1"], row["difference_median"], row["difference_q3"] = quartiles(
                part["difference_j"] / FEMTOJOULE)
        rows.append(row)
    return rows


def draw(parts, path, title, counted):
    """One histogram of the ratio to the kit on a logarithmic axis, stacked by the named parts.

    parts holds a name and its ratios for each colour; counted names what a bar counts.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    edges = np.geomspace(AXIS_RATIO[0], AXIS_RATIO[1], BINS + 1)
    figure, axis = plt.subplots(figsize=(9, 5))
    shown_parts, names, colours = [], [], []
    for (name, ratios), colour in zip(parts, COLOURS):
        ratios = np.asarray(ratios, dtype=float)
        ratios = ratios[~np.isnan(ratios)]
        if len(ratios):
            # Keep ratios past the axis, and those of zero or less, in the outer bins
            shown_parts.append(np.clip(ratios, edges[0] * 1.0001, edges[-1] / 1.0001))
            names.append(f"{name}, {len(ratios)}")
            colours.append(colour)
    axis.hist(shown_parts, bins=edges, stacked=True, label=names, color=colours)
    median = float(np.median(np.concatenate(shown_parts)))
    axis.axvline(median, color="black", linestyle="--", label=f"median {median:.3f}")
    axis.axvline(1.0, color="black", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlim(edges[0], edges[-1])
    ticks = np.geomspace(AXIS_RATIO[0], AXIS_RATIO[1], round(math.log2(AXIS_RATIO[1] / AXIS_RATIO[0])) + 1)
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.set_xticks([], minor=True)
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlabel("own / kit")
    axis.set_ylabel(counted)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(title, fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def beyond_axis(ratios):
    ratios = pd.Series(ratios).dropna()
    return int(((ratios < AXIS_RATIO[0]) | (ratios > AXIS_RATIO[1])).sum())


# Text

def counted(number, singular, plural):
    """A count with its noun, such as 1 state or 2 states."""
    return f"{number} {singular if number == 1 else plural}"


def picowatts(value):
    return f"{value / PICOWATT:.4g}"


def point_text(point):
    if not point:
        return "scalar"
    return ", ".join(f"{value:.7g}" for value in point)


def ratio_text(ratio):
    return "none, the kit gives 0" if ratio != ratio else f"{ratio:.3f}"


def quartile_text(row, key, form):
    if f"{key}_median" not in row:
        return "none", "none"
    return form(row[f"{key}_median"]), f"{form(row[f'{key}_q1'])} to {form(row[f'{key}_q3'])}"


def add_arguments(parser):
    add_config_arguments(parser, NAME)


def write(arguments, command):
    """Read the run, the written library and the kit's Liberty of its corner, draw the histograms and write the
    report."""
    commit = commit_state(arguments.allow_changes)
    config, library, folder = configuration(arguments.config)
    run_name = folder.name
    build = Path(arguments.build)
    run_path = build / "lib" / folder / "run.json"
    output = Path(arguments.output or report_path(NAME, library.name, run_name))

    print(f"report power: reading {shown(run_path)}", flush=True)
    run, library_file = read_run(run_path, RUN_KEYS)
    where = str(run["library"])
    print(f"report power: reading {where}", flush=True)
    own = read_library(library_file)
    if not own.cells:
        raise ReportError(f"{where}: holds no cell")
    kit_path = kit_of(config, arguments.build).shipped_liberty
    kit_where = kit_name(kit_path)
    print(f"report power: reading {', '.join(own.cells)} from {kit_where}", flush=True)
    kit = kit_cells(kit_path, list(own.cells))

    # Compare leakage and energies before anything is written
    leakage, own_only, kit_only, totals = leakage_frame(own, kit, where, kit_where)
    energy, outside, lacking, unused = energy_frame(own, kit, where, kit_where)
    summary = class_summary(energy, outside, lacking)
    print(f"report power: {len(leakage)} leakage states and {len(energy)} energy points compared, "
          f"{len(outside)} kit points outside the written tables", flush=True)

    # Draw the histograms beside the report
    output.parent.mkdir(parents=True, exist_ok=True)
    pictures = {}
    for kind, parts, title, counts in (
            ("leakage", [("leakage states", leakage["ratio"])], "Leakage", "states"),
            ("energy", [(name, energy.loc[energy["class"] == name, "ratio"]) for name in CLASSES], "Internal energy",
             "points")):
        picture = output.with_name(f"{output.stem}_{kind}.png")
        picture.unlink(missing_ok=True)
        if any(pd.Series(ratios).notna().any() for _, ratios in parts):
            draw(parts, picture, f"{title} against the kit at {run_name}, library of commit {run['commit']}", counts)
            pictures[kind] = picture
            print(f"report power: drew {shown(picture)}", flush=True)
    text = render(command, commit, arguments.config, run_name, run, shown(run_path), kit_where, leakage, own_only,
                  kit_only, totals, energy, outside, lacking, unused, summary, pictures)
    write_report(output, text, NAME)
    return 0


def render(command, commit, config_path, run_name, run, run_path, kit_where, leakage, own_only, kit_only, totals,
           energy, outside, lacking, unused, summary, pictures):
    """Markdown of the comparison."""
    ratios = leakage["ratio"].dropna()
    median_text, far_text = "none", "none"
    if len(ratios):
        q1, median, q3 = quartiles(ratios)
        median_text = f"{median:.3f}, {q1:.3f} to {q3:.3f}"
        far = furthest(leakage)
        far_text = f"{far['cell']} when {far['when']}, ratio {far['ratio']:.3f}"
    items = pd.DataFrame([
        ("Commit of the characterisation", f"`{run['commit']}`"), ("ngspice", run["ngspice"]),
        ("Library", f"`{run['library']}`"), ("Kit's Liberty", f"`{kit_where}`"),
        ("Cells", ", ".join(map(str, run["cells"]))), ("Decks", run["decks"]),
        ("ngspice core-seconds", f"{run['core_seconds']:.0f}"),
        ("Leakage states compared", len(ratios)),
        ("Median leakage ratio, quartiles", median_text), ("State furthest from the kit", far_text),
        ("Energy points compared", len(energy)),
        ("Kit points outside the written tables", len(outside))], columns=["item", "value"])

    state_rows = pd.DataFrame([{"cell": row.cell, "when": f"`{row.when}`", "kit_when": f"`{row.kit_when}`",
                                "own": picowatts(row.own_w), "kit": picowatts(row.kit_w),
                                "ratio": ratio_text(row.ratio)} for row in leakage.itertuples()],
                              columns=["cell", "when", "kit_when", "own", "kit", "ratio"])
    total_rows = pd.DataFrame([{"cell": row.cell, "own": picowatts(row.own_w), "kit": picowatts(row.kit_w),
                                "ratio": ratio_text(row.ratio)} for row in totals.itertuples()])
    class_rows = []
    for row in summary:
        ratio, ratio_spread = quartile_text(row, "ratio", lambda value: f"{value:.3f}")
        difference, difference_spread = quartile_text(row, "difference", lambda value: f"{value:+.3g}")
        class_rows.append({"class": row["class"], "points": row["points"], "ratios": row["ratios"],
                           "ratio": ratio, "ratio_spread": ratio_spread, "difference": difference,
                           "difference_spread": difference_spread, "floor": row["floor"],
                           "outside": row["outside"], "lacking": row["lacking"]})

    lines = [
        *opening(command, commit, f"Power against the kit at {run_name}"),
        f"This report sets the leakage and the internal energy of the {run_name} library beside the kit's shipped "
        f"Liberty of the same corner, `{kit_where}`, which the kit file names for its header. It reads the run "
        f"record `{run_path}`, the written library and the kit's cells of the same names, the Liberty through "
        "EMRIX's reader. It fails "
        "when any of them is missing or unreadable, before it writes anything.",
        "",
        *run_section([f"python3 -m emrix characterize --config {config_path}", command]),
        frame_table(items, {"item": "Item", "value": "Value"}),
        "",
        "## Leakage",
        "",
        "Each leakage_power state of the written library is set beside the kit's leakage_power group whose when "
        "holds in that state. Only the levels of the input pins count, since the sg13g2 library names the output "
        "as well, and a when of several products, as sg13g2_a221oi_1 has, holds in the state of each product. "
        "Leakage is in pW and the ratio is own over kit.",
        "",
    ]
    if "leakage" in pictures:
        lines += [f"![Leakage ratio to the kit]({pictures['leakage'].name})", ""]
    else:
        lines += ["No state has a ratio to the kit, so no histogram is drawn.", ""]
    if len(state_rows):
        lines += [frame_table(state_rows, {"cell": "Cell", "when": "State", "kit_when": "Kit's when",
                                           "own": "Own (pW)", "kit": "Kit (pW)", "ratio": "Ratio"},
                              right=("own", "kit", "ratio")), ""]
    if own_only:
        lines += [f"{counted(len(own_only), 'state', 'states')} of the written library "
                  f"{'has' if len(own_only) == 1 else 'have'} no state in the kit: " + "; ".join(own_only) + ".", ""]
    if kit_only:
        lines += [f"{counted(len(kit_only), 'state', 'states')} of the kit {'has' if len(kit_only) == 1 else 'have'} "
                  "no state in the written library: " + "; ".join(kit_only) + ".", ""]
    lines += [
        "cell_leakage_power of each cell, in pW:",
        "",
        frame_table(total_rows, {"cell": "Cell", "own": "Own (pW)", "kit": "Kit (pW)", "ratio": "Ratio"},
                    right=("own", "kit", "ratio")),
        "",
        "## Internal energy",
        "",
        "Each rise_power and fall_power table of the written library is read at the kit's index points of the "
        "table it compares with, and only at those that lie inside the written table, since the lookup never "
        "extrapolates. Both tables stand on the deck's loads: a written index less the pin's own capacitance "
        "where the pin carries one, and the kit's index as the kit's grid reads it. A group compares with the "
        "kit's group of the same related pin and state, or else with the kit's group of that related pin that "
        "has no when.",
        "",
        "An output's table takes the class of the timing groups beside it. A combinational group whose related "
        "pin has groups of both senses for the output is non-unate on both edges, the others are combinational "
        "rise for rise_power and combinational fall for fall_power, and the groups beside three_state_enable and "
        "three_state_disable are three-state. Input pins hold the energy of the edges that move no output.",
        "",
        f"The ratio is own over kit, taken only where the kit's energy exceeds {RATIO_FLOOR_J / FEMTOJOULE:g} fJ, "
        "because the kit's tables cross zero and hold negative values, and a ratio to a value near zero or below "
        "it says nothing. The difference, own less kit in fJ, covers every compared point. Each spread runs from "
        "the first to the third quartile.",
        "",
        f"![Internal energy ratio to the kit per class]({pictures['energy'].name})" if "energy" in pictures
        else "No compared point has a ratio to the kit, so no histogram is drawn.",
        "",
        frame_table(pd.DataFrame(class_rows), {
            "class": "Class", "points": "Points", "ratios": "Ratios", "ratio": "Median ratio",
            "ratio_spread": "Ratio spread", "difference": "Median difference (fJ)",
            "difference_spread": "Difference spread (fJ)", "floor": "Kit at or under the floor",
            "outside": "Kit points outside", "lacking": "Tables the kit lacks"},
            right=("points", "ratios", "ratio", "difference", "floor", "outside", "lacking")),
        "",
    ]
    beyond = beyond_axis(energy["ratio"]) + beyond_axis(leakage["ratio"])
    if beyond:
        lines += [f"{counted(beyond, 'ratio lies', 'ratios lie')} beyond the histograms' axis from "
                  f"{AXIS_RATIO[0]:g} to {AXIS_RATIO[1]:g}, and {'is' if beyond == 1 else 'are'} drawn in its outer "
                  "bins.", ""]
    lines += ["## Kit points outside the written tables", ""]
    if len(outside):
        named = {}
        for row in outside.itertuples():
            named.setdefault((row.cell, row.group, row.table), []).append(point_text(row.point))
        lines += [f"{counted(len(outside), 'index point', 'index points')} of the kit "
                  f"{'lies' if len(outside) == 1 else 'lie'} outside the written tables, so "
                  f"{'it was' if len(outside) == 1 else 'they were'} not compared. Each is given as its slew (ns) and "
                  "deck load (pF).", "",
                  frame_table(pd.DataFrame([{"cell": cell, "group": group, "table": table,
                                             "points": "; ".join(points)}
                                            for (cell, group, table), points in named.items()]),
                              {"cell": "Cell", "group": "Group", "table": "Table", "points": "Points"}), ""]
    else:
        lines += ["Every index point of the kit's compared tables lies inside the written tables.", ""]
    lines += ["## Tables without a counterpart", ""]
    if len(lacking):
        lines += [f"{counted(len(lacking), 'written table has', 'written tables have')} no table in the kit to "
                  "compare with.", "",
                  frame_table(lacking, {"class": "Class", "cell": "Cell", "group": "Group", "table": "Table",
                                        "reason": "In the kit"}), ""]
    else:
        lines += ["Every written table has a table in the kit.", ""]
    if unused:
        lines += [f"{counted(len(unused), 'internal_power group', 'internal_power groups')} of the kit "
                  f"{'stands' if len(unused) == 1 else 'stand'} beside no written group: " + "; ".join(unused) + ".",
                  ""]
    return "\n".join(lines)
