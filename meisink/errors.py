class MeasurementError(Exception):
    """A figure could not be computed from the files given."""


class RawFileError(MeasurementError):
    """An ngspice raw file is missing, broken or holds unusable data."""
