"""Bandgap reference measurements"""


class MeasurementError(Exception):
    """A record or a signal that cannot be judged."""


COMMAND_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def missing_variables(names=COMMAND_VARIABLES):
    """The variables of a command bench that signoff has not set."""
    import os
    return [name for name in names if not os.environ.get(name)]
