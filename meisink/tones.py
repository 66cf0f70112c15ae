"""Tone amplitudes, gain and IIP3 from uniformly sampled transient records."""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError

GRID = 5e6
STEP_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-3
IM3_SLOPE = (3.0, 0.3)
FUNDAMENTAL_SLOPE = (1.0, 0.1)
FLOOR_MARGIN = 20.0
LADDER = (-25.0, -30.0, -35.0, -40.0)


class TwoTone(namedtuple("TwoTone", "pin fundamental_dbm im3_dbm iip3_dbm amplitudes floor_dbm")):
    """Levels of one two-tone record.

    fundamental_dbm is the weaker fundamental, im3_dbm the stronger IM3
    product, and iip3_dbm the IIP3 they give. amplitudes holds the complex
    amplitudes at f1, f2, 2f1-f2 and 2f2-f1. floor_dbm is the highest of
    the empty bins half a tone spacing below f1, between the tones and
    above f2, where no intermodulation product of any order falls.
    """

    __slots__ = ()

    @property
    def floor_margin_db(self):
        return self.im3_dbm - self.floor_dbm


Pair = namedtuple("Pair", "lower upper im3_slope floor_margin_db")
Pair.__doc__ = """Two records that passed the slope and floor checks, lower and upper by input power."""

Rung = namedtuple("Rung", "pair needed failures")
Rung.__doc__ = """Where a walk down the ladder stopped.

pair is the first Pair that passed, or None when the walk reached a level
with no record yet, which needed then holds. failures lists the reason of
every pair above.
"""


def _period_error(span, frequencies):
    cycles = span * np.asarray(frequencies, dtype=float)
    return np.abs(cycles - np.round(cycles)), np.round(cycles)


def coherent_samples(time, frequencies, grid=GRID):
    """Number of leading samples that hold whole periods of every frequency.

    The step must be uniform. The record may either end on the first
    sample of the next period (as ngspice's linearize writes it), in which
    case that last sample is dropped, or one step before it.
    """
    time = np.asarray(time, dtype=float)
    count = time.size
    if count < 4:
        raise MeasurementError(f"record has {count} time points")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (count - 1)
    if not step > 0 or np.any(steps <= 0):
        raise MeasurementError("time does not increase")
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        worst = np.max(np.abs(steps - step)) / step
        raise MeasurementError(
            f"time step is not uniform (off by {worst:.2g} of the step, limit {STEP_TOLERANCE:g}); "
            "the deck must linearize the record before writing it"
        )

    frequencies = [float(frequency) for frequency in frequencies] + [float(grid)]
    choices = []
    for used, span in ((count - 1, time[-1] - time[0]), (count, count * step)):
        error, cycles = _period_error(span, frequencies)
        if np.all(error <= PERIOD_TOLERANCE) and np.all(cycles >= 1):
            choices.append((error.max(), used))
    if not choices:
        cycles = (time[-1] - time[0]) * np.asarray(frequencies)
        listing = ", ".join(f"{c:.4f} of {f:g} Hz" for c, f in zip(cycles, frequencies))
        raise MeasurementError(
            f"record of {time[-1] - time[0]:g} s is not a whole number of periods ({listing})"
        )
    return min(choices)[1]


def tone_amplitudes(time, signal, frequencies, grid=GRID):
    """Complex peak amplitudes of the signal at the given frequencies.

    The FFT is taken with no window over whole periods, so every tone
    must fall exactly on a bin.
    """
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        raise MeasurementError("transient signal is complex")
    time = np.asarray(time, dtype=float)
    if signal.shape != time.shape:
        raise MeasurementError("signal and time differ in length")

    for frequency in frequencies:
        if not frequency > 0:
            raise MeasurementError(f"tone frequency must be positive, not {frequency:g} Hz")
    used = coherent_samples(time, frequencies, grid)
    span = used * (time[-1] - time[0]) / (time.size - 1)
    spectrum = np.fft.rfft(signal[:used].astype(float))

    amplitudes = []
    for frequency in frequencies:
        bin_index = int(round(frequency * span))
        if 2 * bin_index >= used:
            raise MeasurementError(
                f"{frequency:g} Hz is not below half the sample rate {used / span / 2:g} Hz"
            )
        amplitudes.append(2 * spectrum[bin_index] / used)
    return np.array(amplitudes)


def power_dbm(amplitude, load):
    """Power (dBm) of a sine of peak amplitude (V) into a resistive load."""
    if not load > 0:
        raise MeasurementError(f"load must be positive, not {load:g} ohm")
    power = np.abs(np.asarray(amplitude)) ** 2 / (2 * load)
    if np.any(power == 0):
        raise MeasurementError("a tone has zero amplitude")
    return 10 * np.log10(power / 1e-3)


def iip3_dbm(pin, fundamentals_dbm, im3_dbm):
    """IIP3 (dBm) from the weaker fundamental and the stronger IM3 product."""
    fundamental = float(np.min(fundamentals_dbm))
    im3 = float(np.max(im3_dbm))
    return pin + (fundamental - im3) / 2


def empty_bins(f1, f2):
    """Frequencies half a tone spacing below the lower tone, between the tones and above the upper."""
    low, high = sorted((f1, f2))
    half = (high - low) / 2
    return [low - half, low + half, high + half]


def floor_dbm(amplitudes, load):
    """Level (dBm) of the strongest of the empty bins."""
    strongest = np.max(np.abs(amplitudes))
    if strongest == 0:
        raise MeasurementError("the empty bins are exactly zero, which no simulated record gives")
    return float(power_dbm(strongest, load))


def two_tone(time, signal, f1, f2, pin, load, grid=GRID):
    """Levels, IIP3 and numerical floor of one two-tone record, PIN being each tone's level."""
    if f1 == f2:
        raise MeasurementError("f1 and f2 are equal")
    frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    found = tone_amplitudes(time, signal, frequencies + empty_bins(f1, f2), grid)
    amplitudes = found[:4]
    levels = power_dbm(amplitudes, load)
    fundamental = float(levels[:2].min())
    im3 = float(levels[2:].max())
    floor = floor_dbm(found[4:], load)
    return TwoTone(pin, fundamental, im3, iip3_dbm(pin, fundamental, im3), amplitudes, floor)


def check_floor(record, margin=FLOOR_MARGIN):
    """Fail unless the record's floor lies at least margin dB under its stronger IM3 product."""
    if not record.floor_margin_db >= margin:
        raise MeasurementError(
            f"the floor at {record.pin:g} dBm lies {record.floor_margin_db:.1f} dB under the IM3 "
            f"product, less than {margin:g} dB"
        )
    return record.floor_margin_db


def check_slopes(first, second):
    """IM3 slope (dB/dB) between two TwoTone records, checked with the fundamental's.

    Fails unless the IM3 slope is 3 +/- 0.3 and the fundamental slope
    1 +/- 0.1, which shows that both records are in the cubic region.
    """
    step = second.pin - first.pin
    if step == 0:
        raise MeasurementError("both records have the same input power")
    im3_slope = (second.im3_dbm - first.im3_dbm) / step
    fundamental_slope = (second.fundamental_dbm - first.fundamental_dbm) / step

    for name, slope, (nominal, margin) in (
        ("IM3", im3_slope, IM3_SLOPE),
        ("fundamental", fundamental_slope, FUNDAMENTAL_SLOPE),
    ):
        if abs(slope - nominal) > margin:
            raise MeasurementError(
                f"{name} slope is {slope:.3f} dB/dB between {first.pin:g} and "
                f"{second.pin:g} dBm, outside {nominal:g} +/- {margin:g}"
            )
    return im3_slope, fundamental_slope


def check_pair(first, second, margin=FLOOR_MARGIN):
    """Pair of two records, in either order, after the slope check and the floor check of each."""
    lower, upper = sorted((first, second), key=lambda record: record.pin)
    im3_slope, _ = check_slopes(lower, upper)
    floor = min(check_floor(lower, margin), check_floor(upper, margin))
    return Pair(lower, upper, im3_slope, floor)


def ladder_pairs(levels):
    """Pairs of neighbouring levels, (lower, upper), from the highest down."""
    ordered = sorted((float(level) for level in levels), reverse=True)
    if len(set(ordered)) != len(ordered):
        raise MeasurementError(f"the ladder repeats a level: {', '.join(f'{level:g}' for level in levels)}")
    if len(ordered) < 2:
        raise MeasurementError("a ladder needs at least two levels")
    return list(zip(ordered[1:], ordered[:-1]))


def walk_ladder(records, levels=LADDER, margin=FLOOR_MARGIN):
    """First pair of neighbouring levels, from the highest down, that passes both checks.

    records maps each level run so far to its TwoTone. The walk stops at
    that pair, or at the first pair that lacks a record. Fails when every
    pair fails.
    """
    for level, record in records.items():
        if record.pin != level:
            raise MeasurementError(f"the record filed at {level:g} dBm is at {record.pin:g} dBm")
    failures = []
    for lower, upper in ladder_pairs(levels):
        missing = [level for level in (upper, lower) if level not in records]
        if missing:
            return Rung(None, missing[0], failures)
        try:
            return Rung(check_pair(records[lower], records[upper], margin), None, failures)
        except MeasurementError as exc:
            failures.append(f"{lower:g}/{upper:g} dBm: {exc}")
    raise MeasurementError("no pair of the ladder passes (" + "; ".join(failures) + ")")


def climb(read, levels=LADDER, records=None, margin=FLOOR_MARGIN):
    """Walk down the ladder, reading each record only when the walk reaches it.

    read(level) returns the TwoTone at that level, or None where there is no
    record yet; the walk then stops with that level needed. records holds the
    records read before and gains those read now.
    """
    records = {} if records is None else records
    for _ in range(len(levels) + 1):
        rung = walk_ladder(records, levels, margin)
        if rung.pair is not None:
            return rung
        record = read(rung.needed)
        if record is None:
            return rung
        records[rung.needed] = record
    raise MeasurementError("the ladder did not settle")


def tone_gain_db(time, signal, frequency, pin, load, grid=GRID):
    """Transducer gain (dB): output power at the tone less the available input power."""
    amplitude = tone_amplitudes(time, signal, [frequency], grid)[0]
    return float(power_dbm(amplitude, load)) - pin
