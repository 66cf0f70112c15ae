"""Wake-up figures of the power-down testbench."""

from collections import namedtuple

import numpy as np

from .errors import MeasurementError

SETTLE_BAND = 0.01
CORE_MATCH = 0.01
RECOVERY_MATCH = 0.05
RECOVERY_DELAY = 1e-6
RECOVERY_WINDOW = 50e-9

Edges = namedtuple("Edges", "first_wake power_down second_wake")


def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("record has fewer than 2 time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time decreases in the record")
    return time


def crossings(time, wave, threshold, rising):
    """Times where the wave crosses the threshold, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_edges(time, pd, threshold=None):
    """First falling, following rising and second falling edge of PD."""
    time = _check_time(time)
    pd = np.asarray(pd, dtype=float)
    if threshold is None:
        if not pd.max() > 0:
            raise MeasurementError("PD never goes above 0 V, give --threshold")
        threshold = pd.max() / 2
    if pd[0] < threshold:
        raise MeasurementError(f"PD starts low ({pd[0]:g} V, threshold {threshold:g} V)")

    falling = crossings(time, pd, threshold, rising=False)
    rising = crossings(time, pd, threshold, rising=True)
    if falling.size == 0:
        raise MeasurementError("PD never falls (no first wake)")
    first = falling[0]
    later_rising = rising[rising > first]
    if later_rising.size == 0:
        raise MeasurementError("PD never rises after the first wake (no power-down)")
    power_down = later_rising[0]
    later_falling = falling[falling > power_down]
    if later_falling.size == 0:
        raise MeasurementError("PD never falls after the power-down (no second wake)")
    second = later_falling[0]
    if np.any(rising > second):
        raise MeasurementError(f"PD rises again at {rising[rising > second][0]:g} s after the second wake")
    return Edges(first, power_down, second)


def time_mean(time, wave, start, stop):
    """Mean of the wave from start to stop by trapezoidal integration over time."""
    time = _check_time(time)
    wave = np.asarray(wave, dtype=float)
    if not start < stop:
        raise MeasurementError(f"empty averaging window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"averaging window {start:g} to {stop:g} s is outside the record "
            f"({time[0]:g} to {time[-1]:g} s)"
        )
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)])
    )
    area = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def settling_time(time, wave, start, final, band=SETTLE_BAND, name="core current"):
    """Time from start until the wave last lies outside final +/- band |final|.

    Returns 0 when the wave stays in the band from start on. Fails when
    it is still outside at the end of the record.
    """
    time = _check_time(time)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"settling start {start:g} s is outside the record")
    after = time > start
    points = np.concatenate(([start], time[after]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[after]))

    excess = np.abs(values - final) - band * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == points.size - 1:
        raise MeasurementError(f"{name} is still outside its settling band at the end of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(points[last] + fraction * (points[last + 1] - points[last]) - start)


def _relative_error(value, reference):
    if reference == 0:
        return np.inf
    return abs(abs(value) - abs(reference)) / abs(reference)


def wake_figures(time, pd, core, buffer, sinker, threshold=None, tail=0.5e-6):
    """settle_us, sinker_settle_us, core_ma, buffer_ma and sinker_ua after the record checks."""
    time = _check_time(time)
    if not tail > 0:
        raise MeasurementError(f"tail must be positive, not {tail:g} s")
    edges = wake_edges(time, pd, threshold)

    if edges.power_down - tail < edges.first_wake:
        raise MeasurementError(
            f"first PD-low interval ({edges.power_down - edges.first_wake:g} s) is shorter than the tail {tail:g} s"
        )
    probe = edges.second_wake + RECOVERY_DELAY
    if time[-1] < probe + tail:
        raise MeasurementError(
            f"record ends at {time[-1]:g} s, it must run to {probe + tail:g} s "
            f"(second wake {edges.second_wake:g} s + {RECOVERY_DELAY:g} s + tail)"
        )

    currents = {"core": core, "buffer": buffer, "sinker": sinker}
    first = {}
    final = {}
    for name, wave in currents.items():
        first[name] = time_mean(time, wave, edges.power_down - tail, edges.power_down)
        final[name] = time_mean(time, wave, time[-1] - tail, time[-1])

    if _relative_error(final["core"], first["core"]) > CORE_MATCH:
        raise MeasurementError(
            f"final core current {abs(final['core']):.6g} A differs from the first PD-low "
            f"value {abs(first['core']):.6g} A by more than {CORE_MATCH:.0%}"
        )

    for name in ("buffer", "sinker"):
        recovered = time_mean(
            time, currents[name], probe - RECOVERY_WINDOW / 2, probe + RECOVERY_WINDOW / 2
        )
        if _relative_error(recovered, first[name]) > RECOVERY_MATCH:
            raise MeasurementError(
                f"{name} current {abs(recovered):.6g} A at {RECOVERY_DELAY:g} s after the "
                f"second wake is not within {RECOVERY_MATCH:.0%} of its first PD-low value "
                f"{abs(first[name]):.6g} A"
            )

    settle = settling_time(time, core, edges.second_wake, final["core"])
    sinker_settle = settling_time(time, sinker, edges.second_wake, final["sinker"], name="sinker current")
    return {
        "settle_us": settle * 1e6,
        "sinker_settle_us": sinker_settle * 1e6,
        "core_ma": abs(final["core"]) * 1e3,
        "buffer_ma": abs(final["buffer"]) * 1e3,
        "sinker_ua": abs(final["sinker"]) * 1e6,
    }
