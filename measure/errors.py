"""Measurement errors"""


class MeasurementError(ValueError):
    """A figure cannot be taken from the data given."""


class RawFileError(MeasurementError):
    """A rawfile is missing, empty, truncated or garbled."""


class CosimLoadError(RuntimeError):
    """ngspice ran without the cosimulated logic."""


class BenchError(RuntimeError):
    """A bench cannot run or its simulation failed."""
