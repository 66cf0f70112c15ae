"""Figures of the meisink LNA testbenches, computed from ngspice output files."""

from .errors import MeasurementError, RawFileError

__all__ = ["MeasurementError", "RawFileError"]
