"""Planted case that brings in liberty-parser four ways"""

import importlib
import liberty.parser
from liberty.parser import parse_liberty as parse
from liberty import types


def parser():
    return importlib.import_module("liberty.parser"), parse, types, liberty.parser
