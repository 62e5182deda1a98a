"""Exceptions of placid-meas."""


class MeasureError(ValueError):
    """A measurement could not give a trustworthy figure."""


class RawError(MeasureError):
    """An ngspice raw file is missing, garbled, truncated or lacks a vector."""
