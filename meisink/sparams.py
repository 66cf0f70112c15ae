"""S-parameter band figures and two-port stability."""

import os
import warnings

import numpy as np

from .band import band_mask
from .errors import MeasurementError


def read_s2p(path):
    """Frequencies (Hz) and S matrices (n x 2 x 2) of a Touchstone file."""
    # skrf takes a quarter second to import, so only the Touchstone commands load it
    import skrf

    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise MeasurementError(f"{path}: empty file")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as exc:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({exc})") from None

    frequency = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"{path}: not a two-port file")
    if frequency.size == 0:
        raise MeasurementError(f"{path}: no frequency points")
    if not (np.isfinite(frequency).all() and np.isfinite(s).all()):
        raise MeasurementError(f"{path}: NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not increase")
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, 50):
        raise MeasurementError(f"{path}: reference impedance is not 50 ohm")
    return frequency, s


def _db(magnitude, name):
    if np.any(magnitude == 0):
        raise MeasurementError(f"|{name}| is exactly zero, its level in dB is not defined")
    return 20 * np.log10(magnitude)


def band_figures(frequency, s, band):
    """s21_min_db, s21_window_db and s11_max_db over the band."""
    mask = band_mask(frequency, band)
    s = np.asarray(s)[mask]
    s21_db = _db(np.abs(s[:, 1, 0]), "S21")
    s11_db = _db(np.abs(s[:, 0, 0]), "S11")
    return {
        "s21_min_db": float(s21_db.min()),
        "s21_window_db": float(s21_db.max() - s21_db.min()),
        "s11_max_db": float(s11_db.max()),
    }


def delta(s):
    """Determinant S11 S22 - S12 S21 of each S matrix."""
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def rollett_k(s):
    """Rollett stability factor K of each S matrix."""
    s = np.asarray(s)
    s11 = np.abs(s[..., 0, 0])
    s22 = np.abs(s[..., 1, 1])
    transfer = np.abs(s[..., 0, 1]) * np.abs(s[..., 1, 0])
    if np.any(transfer == 0):
        raise MeasurementError("S12 S21 is exactly zero, Rollett K is not defined")
    numerator = 1 - s11**2 - s22**2 + np.abs(delta(s)) ** 2
    with np.errstate(over="ignore"):
        k = numerator / (2 * transfer)
    if not np.isfinite(k).all():
        raise MeasurementError("S12 S21 is too small for a finite Rollett K")
    return k


def stability_figures(frequency, s, band):
    """k_min and delta_max over the band."""
    mask = band_mask(frequency, band)
    s = np.asarray(s)[mask]
    return {
        "k_min": float(rollett_k(s).min()),
        "delta_max": float(np.abs(delta(s)).max()),
    }
