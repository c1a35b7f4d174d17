"""Bandgap reference measurements"""


class MeasurementError(Exception):
    """A record or a signal that cannot be judged."""
