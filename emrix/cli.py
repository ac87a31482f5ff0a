"""EMRIX command line"""

import argparse
import sys

from emrix.cells import CellError
from emrix.characterize import ConfigError, characterize, load_config
from emrix.kit import KitError
from emrix.measure import MeasureError
from emrix.runs import RunError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emrix", description="Characterise sky130 cells in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterize", help="characterise the configured cells at one corner")
    run.add_argument("--corner", default="tt", help="corner name (tt, ss, ff)")
    run.add_argument("--config", help="run configuration (default configs/CORNER.toml)")
    run.add_argument("--cells", nargs="+", help="characterise only these cells")
    run.add_argument("--jobs", type=int, help="ngspice workers (default: the number of cores)")
    run.add_argument("--build", default="build", help="build folder")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterize":
            config = load_config(arguments.config or f"configs/{arguments.corner}.toml")
            if config["corner"] != arguments.corner:
                raise ConfigError(f"configuration is for corner {config['corner']}, not {arguments.corner}")
            if arguments.cells:
                config["cells"] = arguments.cells
            command = "emrix " + " ".join(argv if argv is not None else sys.argv[1:])
            characterize(config, build=arguments.build, jobs=arguments.jobs, command=command)
    except (CellError, ConfigError, KitError, MeasureError, RunError, FileNotFoundError) as error:
        print(f"emrix: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
