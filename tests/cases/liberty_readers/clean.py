"""Clean case with SDF, SPICE and report patterns and Liberty words in plain text"""

import re

from emrix import liberty, reader

IOPATH = re.compile(r"(?:\(COND ([^(]*?)\s*)?\(IOPATH (\S+) (\S+) \(([^)]*)\) \(([^)]*)\)\)")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
LOOKUP = re.compile(r"total_output_net_capacitance = (\d+\.\d+)")
HEADER = 'cell ("inv") { pin ("A") { capacitance : 0.002; } }'


def read(path, text):
    """Liberty goes through the reader; plain text may name Liberty groups such as cell (."""
    library = reader.read(path)
    ties = re.findall(r"(\w+) == 1'b([01])", text)
    words = text.split("cell (")
    return library, ties, words, HEADER, liberty.number(1.0), IOPATH, SUBCKT, LOOKUP
