"""Parameters of the Verilog-A model fitted to transistor runs."""

import numpy as np

from .errors import MeasurementError
from .noise import BOLTZMANN, T0

# two equal first-order stages reach 1% of their final value at 6.638 time constants
TWO_POLE_SETTLE = 6.638352

MIN_POINTS = 3

# the follower's clip, x / (1 + (x/L)^8)^(1/8), as in model/meisink.va
CLIP_ORDER = 8
TONE_SAMPLES = 512
HARMONICS = 32
CLIP_RANGE = (1e-3, 10.0)
CLIP_STEPS = 40
CLIP_GRID = 0.05
CLIP_SEARCH_SPAN = 10.0
CLIP_TOLERANCE = 0.05


def _finite(name, values):
    try:
        values = np.asarray(values)
        numbers = values.astype(complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds values that are not numbers") from None
    if values.dtype.kind not in "biufc":
        raise MeasurementError(f"{name} holds values that are not numbers")
    values = numbers if values.dtype.kind == "c" else values.astype(float)
    if values.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def _frequency(frequency):
    frequency = np.asarray(_finite("frequency", frequency), dtype=float)
    if frequency.ndim != 1 or frequency.size < MIN_POINTS:
        raise MeasurementError(f"a fit needs at least {MIN_POINTS} frequency points")
    if np.any(frequency <= 0):
        raise MeasurementError("frequencies must be positive")
    return frequency


def _complex(name, values, frequency):
    values = np.asarray(_finite(name, values), dtype=complex)
    if values.shape != frequency.shape:
        raise MeasurementError(f"{name} has {values.size} points and frequency {frequency.size}")
    return values


def _least_squares(matrix, target):
    # columns differ by twenty decades (1 against omega and 1/omega), so each is scaled first
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasurementError("a fit column is zero")
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    return solution / scale


def _solve(columns, target):
    """Real least squares of complex equations, real and imaginary parts stacked."""
    matrix = np.column_stack(columns).astype(complex)
    target = np.asarray(target, dtype=complex)
    stacked = np.vstack((matrix.real, matrix.imag))
    return _least_squares(stacked, np.concatenate((target.real, target.imag)))


def _positive(values):
    bad = [name for name, value in values.items() if not value > 0]
    if bad:
        listing = ", ".join(f"{name} = {values[name]:g}" for name in bad)
        raise MeasurementError(f"fit gave a value that must be positive: {listing}")
    return values


# input network

def input_impedance(frequency, network):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return network["rin"] + 1j * omega * network["lin"] + 1 / (1j * omega * network["cin"])


def fit_input_network(frequency, zin):
    """Series rin, lin and cin fitted to the input impedance."""
    frequency = _frequency(frequency)
    zin = _complex("input impedance", zin, frequency)
    omega = 2 * np.pi * frequency
    inductance, elastance = _least_squares(np.column_stack((omega, -1 / omega)), zin.imag)
    network = {"rin": float(np.mean(zin.real)), "lin": float(inductance)}
    network["cin"] = 1 / float(elastance) if elastance > 0 else -1.0
    return _positive(network)


def control_transfer(frequency, network, rs=50.0):
    """Control voltage (across cin) per volt of source behind rs."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1j * omega * network["cin"] * (rs + input_impedance(frequency, network)))


# core and drain tank

def drain_gain(frequency, tank):
    """gm times the tank impedance, so drain voltage = -drain_gain * control voltage."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / tank["rd"] + 1j * omega * tank["cd"] + 1 / (1j * omega * tank["ld"])
    return tank["gm"] / admittance


def fit_core(frequency, drain, network, ld, rs=50.0):
    """gm, rd and cd from the drain voltage per volt of source.

    ld is the drain inductor, which fixes the scale between gm and the tank.
    """
    frequency = _frequency(frequency)
    drain = _complex("drain gain", drain, frequency)
    if not ld > 0:
        raise MeasurementError(f"drain inductance must be positive, not {ld:g}")
    if np.any(drain == 0):
        raise MeasurementError("drain gain is zero at some frequency")
    omega = 2 * np.pi * frequency
    gain = -drain / control_transfer(frequency, network, rs)
    conductance, capacitance, reciprocal = _solve(
        (np.ones_like(omega), 1j * omega, -1j / omega), 1 / gain
    )
    if not reciprocal > 0:
        raise MeasurementError(f"fit gave a drain tank without inductance (1/(gm ld) = {reciprocal:g})")
    gm = 1 / (reciprocal * ld)
    tank = {"gm": gm, "rd": 1 / (gm * conductance) if conductance > 0 else -1.0,
            "cd": gm * capacitance, "ld": float(ld)}
    return _positive(tank)


# follower

def output_transfer(frequency, follower, zload):
    """Output voltage per volt of drain."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    coupling = 1 / (1j * omega * follower["cout"])
    return follower["af"] * zload / (zload + follower["rout"] + coupling)


def fit_follower(frequency, transfer, zload, cout, zout):
    """af and rout from the output voltage per volt of drain into zload through cout.

    zout is the output impedance, which sets rout; the transfer alone
    gives only af / (rout + zload).
    """
    frequency = _frequency(frequency)
    transfer = _complex("output transfer", transfer, frequency)
    zout = _complex("output impedance", zout, frequency)
    zload = np.broadcast_to(np.asarray(zload, dtype=complex), frequency.shape)
    if not cout > 0:
        raise MeasurementError(f"output capacitance must be positive, not {cout:g}")
    coupling = 1 / (2j * np.pi * frequency * cout)
    resistance = float(np.mean(zout.real))
    (gain,) = _solve((zload,), transfer * (zload + resistance + coupling))
    return _positive({"af": float(gain), "rout": resistance, "cout": float(cout)})


# cubic terms

def cubic_coefficient(inputs, products, transfers):
    """Complex c of y = T (x + c x^3) from the two tones x and the IM3 products of y.

    inputs are the complex amplitudes of the tones at f1 and f2 where the
    cubic acts, products those of the output at 2f1-f2 and 2f2-f1 (less
    any product that the input already carried), and transfers T at those
    two frequencies. c is the mean over both products; its angle is the
    phase of the products against that of a memoryless cubic.
    """
    first, second = (complex(value) for value in _finite("tone amplitudes", inputs))
    lower, upper = (complex(value) for value in _finite("IM3 amplitudes", products))
    t_lower, t_upper = (complex(value) for value in _finite("IM3 transfers", transfers))
    if first == 0 or second == 0:
        raise MeasurementError("a tone has zero amplitude")
    if t_lower == 0 or t_upper == 0:
        raise MeasurementError("zero transfer at an IM3 frequency")
    estimates = (
        lower / (t_lower * 0.75 * first**2 * np.conj(second)),
        upper / (t_upper * 0.75 * second**2 * np.conj(first)),
    )
    mean = (estimates[0] + estimates[1]) / 2
    if mean == 0:
        raise MeasurementError("no IM3 product in the record")
    return complex(mean)


def all_pass_cubic(coefficient, frequency):
    """Real c and all-pass time constant with the products of the complex coefficient at frequency.

    The cubic acts on x through (1 - s t) / (1 + s t), whose phase runs
    from 0 to -180 degrees, and a negative c adds the other half turn.
    """
    coefficient = complex(coefficient)
    if coefficient == 0 or not np.isfinite(coefficient):
        raise MeasurementError(f"cubic coefficient {coefficient} has no phase")
    if not frequency > 0:
        raise MeasurementError(f"frequency must be positive, not {frequency:g} Hz")
    angle = np.angle(coefficient)
    sign = 1.0 if angle <= 0 else -1.0
    lag = -angle if angle <= 0 else np.pi - angle
    return sign * abs(coefficient), float(np.tan(lag / 2) / (2 * np.pi * frequency))


# noise

def noise_factor_terms(frequency, network, gm, rs=50.0):
    """Columns of F - 1 per unit en2 (V^2/Hz) and per unit in2 (A^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    scale = 4 * BOLTZMANN * T0 * rs
    referred = np.abs(1 / control_transfer(frequency, network, rs)) ** 2 / gm**2
    return np.full_like(frequency, 1 / scale), referred / scale


def fit_noise(frequency, nf_db, network, gm, rs=50.0):
    """Input voltage noise en2 and drain current noise in2 from the noise figure."""
    frequency = _frequency(frequency)
    nf_db = np.asarray(_finite("noise figure", nf_db), dtype=float)
    if nf_db.shape != frequency.shape:
        raise MeasurementError(f"noise figure has {nf_db.size} points and frequency {frequency.size}")
    if np.any(nf_db <= 0):
        raise MeasurementError("noise figure must be above 0 dB")
    excess = 10 ** (nf_db / 10) - 1
    voltage, current = noise_factor_terms(frequency, network, gm, rs)
    en2, in2 = _least_squares(np.column_stack((voltage, current)), excess)
    # the two columns must not go negative; the better one-term fit stands in
    if en2 < 0 or in2 < 0:
        only_voltage = np.sum(excess * voltage) / np.sum(voltage**2)
        only_current = np.sum(excess * current) / np.sum(current**2)
        error_voltage = np.sum((excess - only_voltage * voltage) ** 2)
        error_current = np.sum((excess - only_current * current) ** 2)
        en2, in2 = (only_voltage, 0.0) if error_voltage <= error_current else (0.0, only_current)
    return {"en2": float(en2), "in2": float(in2)}


def model_noise_figure_db(frequency, noise, network, gm, rs=50.0):
    voltage, current = noise_factor_terms(frequency, network, gm, rs)
    return 10 * np.log10(1 + noise["en2"] * voltage + noise["in2"] * current)


# wake-up

def fit_wake(settle_time):
    """Time constant of the two-stage envelope with the same 1% settling time."""
    if not np.isfinite(settle_time) or not settle_time > 0:
        raise MeasurementError(f"settling time must be positive, not {settle_time:g} s")
    return {"tau": float(settle_time) / TWO_POLE_SETTLE}


# compression

def _compression_curve(pin, gain_db):
    pin = np.asarray(_finite("input levels", pin), dtype=float)
    gain_db = np.asarray(_finite("gains", gain_db), dtype=float)
    if pin.shape != gain_db.shape or pin.ndim != 1 or pin.size < 2:
        raise MeasurementError("compression needs at least two levels with a gain each")
    order = np.argsort(pin)
    pin, gain_db = pin[order], gain_db[order]
    if np.any(np.diff(pin) == 0):
        raise MeasurementError("two gains at the same input level")
    return pin, gain_db


def compressed(pin, gain_db, drop=1.0):
    """Whether the gain has fallen by drop dB from its value at the lowest level."""
    pin, gain_db = _compression_curve(pin, gain_db)
    return bool(np.any(gain_db <= gain_db[0] - drop))


def compression_point(pin, gain_db, drop=1.0):
    """Input level (dBm) where the gain has fallen by drop dB from its value at the lowest level."""
    pin, gain_db = _compression_curve(pin, gain_db)
    target = gain_db[0] - drop
    below = np.flatnonzero(gain_db <= target)
    if below.size == 0:
        raise MeasurementError(
            f"gain falls by {gain_db[0] - gain_db.min():.2f} dB at most up to {pin[-1]:g} dBm, "
            f"not {drop:g} dB"
        )
    last = below[0]
    fraction = (gain_db[last - 1] - target) / (gain_db[last - 1] - gain_db[last])
    return float(pin[last - 1] + fraction * (pin[last] - pin[last - 1]))


def soft_clip(x, limit, order=CLIP_ORDER):
    return x / (1 + (x / limit) ** order) ** (1 / order)


def _all_pass(omega, lag):
    return (1 - 1j * omega * lag) / (1 + 1j * omega * lag)


def _periods(harmonics, samples):
    """One period of x(t) = Re sum A_k exp(j k w t), sampled at samples points."""
    spectrum = np.zeros(harmonics.shape[:-1] + (samples // 2 + 1,), dtype=complex)
    spectrum[..., : harmonics.shape[-1]] = harmonics
    spectrum[..., 1:] /= 2
    return np.fft.irfft(spectrum * samples, n=samples, axis=-1)


def _harmonics(waveform, count):
    spectrum = np.fft.rfft(waveform, axis=-1) / waveform.shape[-1]
    spectrum[..., 1:] *= 2
    return spectrum[..., :count]


def model_tone_gain_db(pin, frequency, parameters, zload, rs=50.0, load=50.0, samples=TONE_SAMPLES):
    """Gain (dB) of the model for one tone of available power pin (dBm) at frequency.

    The model runs forward from source to output with nothing loading back, so
    its steady state follows in one pass: the control voltage is a sine, and
    the core's harmonics pass through the tank and the follower's all-pass
    one at a time.
    """
    pin = np.atleast_1d(np.asarray(_finite("input levels", pin), dtype=float))
    omega = 2 * np.pi * float(frequency)
    harmonic = np.arange(HARMONICS)
    source = np.sqrt(8 * rs * 1e-3 * 10 ** (pin / 10))
    control = source * control_transfer(frequency, parameters, rs)

    tone = np.zeros((pin.size, HARMONICS), dtype=complex)
    tone[:, 1] = control
    vc = _periods(tone, samples)
    wc = _periods(tone * _all_pass(omega, parameters["tc3"]), samples)
    core = parameters["gm"] * (vc + parameters["c3"] * wc**3)

    tank = np.zeros(HARMONICS, dtype=complex)
    tank[1:] = drain_gain(harmonic[1:] * frequency, parameters | {"gm": 1.0})
    drain = -_harmonics(core, HARMONICS) * tank
    vd = _periods(drain, samples)
    wd = _periods(drain * _all_pass(harmonic * omega, parameters["tb3"]), samples)
    drive = soft_clip(parameters["af"] * (vd + parameters["b3"] * wd**3), parameters["vclip"])

    fundamental = _harmonics(drive, 2)[:, 1]
    coupling = 1 / (1j * omega * parameters["cout"])
    output = fundamental * zload / (zload + parameters["rout"] + coupling)
    return 10 * np.log10(np.abs(output) ** 2 / (2 * load) / 1e-3) - pin


def fit_follower_clip(pin, gain_db, frequency, parameters, zload, drop=1.0):
    """Follower clip vclip that gives the model the transistors' compression point.

    pin and gain_db are the transistors' tone gains at frequency, the lowest
    level being small-signal. The model's point is found on a fine grid of
    levels from the same lowest level, by the same interpolation.
    """
    target = compression_point(pin, gain_db, drop)
    levels = np.arange(float(np.min(pin)), target + CLIP_SEARCH_SPAN, CLIP_GRID)

    def point(vclip):
        gains = model_tone_gain_db(levels, frequency, parameters | {"vclip": vclip}, zload)
        if not compressed(levels, gains, drop):
            return np.inf
        return compression_point(levels, gains, drop)

    low, high = CLIP_RANGE
    unclipped = point(high)
    if unclipped < target + CLIP_TOLERANCE:
        raise MeasurementError(
            f"the model's cubics compress it at {unclipped:.2f} dBm even with a clip of {high:g} V, "
            f"at or before the transistors' {target:.2f} dBm"
        )
    if point(low) > target:
        raise MeasurementError(f"a clip of {low:g} V leaves the model's compression above {target:.2f} dBm")
    # the point rises with the clip, so bisect on its logarithm
    for _ in range(CLIP_STEPS):
        middle = np.sqrt(low * high)
        if point(middle) < target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high)), target
