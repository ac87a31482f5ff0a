"""Liberty sample of one cell"""

from pathlib import Path

from emrix import reader
from emrix.reports import ReportError, commit_state, write_report
from emrix.reports.records import configuration, kit_of, read_run

NAME = "sample"


def cut(text, name, title, where="<text>"):
    """The title, the library's header and one cell as a Liberty text, read back before it is returned."""
    try:
        result = title + reader.header_text(text, where)[:-2] + reader.cell_text(text, name, where) + "}\n"
        cells = list(reader.parse(result, where).cells)
    except reader.LibertyError as error:
        raise ReportError(str(error)) from error
    if cells != [name]:
        raise ReportError(f"the sample holds cells {cells}, expected {name} alone")
    return result


def add_arguments(parser):
    parser.add_argument("--config", default="configs/tt.toml", help="run configuration (default configs/tt.toml)")
    parser.add_argument("--cell", help="cell to keep (default the library's sample cell)")
    parser.add_argument("--output", help="file to write (default samples/emrix_CELL_RUN.lib)")


def write(arguments, command):
    commit = commit_state(arguments.allow_changes)
    config, library, folder = configuration(arguments.config)
    cell = arguments.cell or library.sample_cell
    name = kit_of(config, arguments.build).full_name(cell)
    run, path = read_run(Path(arguments.build) / "lib" / folder / "run.json", ("library",))
    print(f"report sample: cutting {name} from {run['library']}", flush=True)
    title = (f"/* Written by `{command}` at commit {commit}, which keeps the header and {name} of "
             f"{run['library']}. Do not edit. */\n")
    text = cut(path.read_text(), name, title, run["library"])
    output = arguments.output or Path("samples") / f"emrix_{library.sample_prefix}{cell}_{folder.name}.lib"
    write_report(output, text, NAME)
    return 0
