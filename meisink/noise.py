"""Noise figure from the input-referred noise of a .noise analysis."""

import numpy as np

from .band import band_mask
from .errors import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, rs=50.0):
    """Noise figure (dB) from input-referred noise (V/sqrt(Hz)).

    The noise must be referred to the source voltage and hold no
    contribution of the source resistor rs itself, which the testbench
    makes noiseless.
    """
    if not rs > 0:
        raise MeasurementError(f"source resistance must be positive, not {rs:g}")
    inoise = np.abs(np.asarray(inoise))
    return 10 * np.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * rs))


def nf_max_db(frequency, inoise, band, rs=50.0):
    """Highest noise figure (dB) over the band."""
    mask = band_mask(frequency, band)
    return float(noise_figure_db(np.asarray(inoise)[mask], rs).max())
