import numpy as np

from .errors import MeasurementError

# a frequency printed with six digits still counts as the band edge
EDGE_TOLERANCE = 1e-9

MIN_POINTS = 3


def band_mask(frequency, band, what="the sweep"):
    """Mask of the points inside the band, edges included.

    Fails when the points do not reach both edges or when fewer than
    MIN_POINTS of them fall inside.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = (float(edge) for edge in band)
    if not (0 <= low < high) or not np.isfinite(high):
        raise MeasurementError(f"bad band {low:g} to {high:g} Hz")
    if frequency.size == 0:
        raise MeasurementError(f"{what} holds no frequency points")

    slack = EDGE_TOLERANCE * high
    if frequency.min() > low + slack or frequency.max() < high - slack:
        raise MeasurementError(
            f"{what} covers {frequency.min():g} to {frequency.max():g} Hz, "
            f"not the band {low:g} to {high:g} Hz"
        )

    mask = (frequency >= low - slack) & (frequency <= high + slack)
    if mask.sum() < MIN_POINTS:
        raise MeasurementError(
            f"{what} has {mask.sum()} points from {low:g} to {high:g} Hz, "
            f"at least {MIN_POINTS} are needed"
        )
    return mask
