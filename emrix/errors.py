"""Kit errors"""


class KitError(Exception):
    """A kit, its header or its netlist that cannot serve a run."""
