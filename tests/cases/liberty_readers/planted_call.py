"""Planted case that calls parse_liberty by name and through its module"""

import parsers


def cells(text):
    library = parse_liberty(text)
    again = parsers.parse_liberty(text)
    return library.get_groups("cell"), again
