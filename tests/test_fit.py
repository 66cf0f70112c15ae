import numpy as np
import pytest

from meisink import MeasurementError
from meisink import fit
from meisink.tones import tone_amplitudes

FREQUENCY = np.linspace(1.9e9, 2.4e9, 26)
NETWORK = {"rin": 42.0, "lin": 7.3e-9, "cin": 0.71e-12}
TANK = {"gm": 0.062, "rd": 310.0, "cd": 0.55e-12, "ld": 8e-9}
FOLLOWER = {"af": 0.83, "rout": 21.0, "cout": 10e-12}
LOAD = 1 / (1 / 50 + 2j * np.pi * FREQUENCY * 150e-15)


def test_input_network_recovered():
    zin = fit.input_impedance(FREQUENCY, NETWORK)
    network = fit.fit_input_network(FREQUENCY, zin)
    for name, value in NETWORK.items():
        assert network[name] == pytest.approx(value, rel=1e-9)


def test_input_network_needs_a_capacitance():
    zin = NETWORK["rin"] + 2j * np.pi * FREQUENCY * NETWORK["lin"]
    zin = zin + 1j / (2 * np.pi * FREQUENCY * 1e-12)
    with pytest.raises(MeasurementError, match="positive"):
        fit.fit_input_network(FREQUENCY, zin)


def test_core_recovered():
    drain = -fit.drain_gain(FREQUENCY, TANK) * fit.control_transfer(FREQUENCY, NETWORK)
    core = fit.fit_core(FREQUENCY, drain, NETWORK, TANK["ld"])
    for name, value in TANK.items():
        assert core[name] == pytest.approx(value, rel=1e-9)


def test_core_of_inverted_drain_fails():
    # a drain in phase with the control voltage has no positive gm
    drain = fit.drain_gain(FREQUENCY, TANK) * fit.control_transfer(FREQUENCY, NETWORK)
    with pytest.raises(MeasurementError):
        fit.fit_core(FREQUENCY, drain, NETWORK, TANK["ld"])


ZOUT = FOLLOWER["rout"] + 1 / (2j * np.pi * FREQUENCY * FOLLOWER["cout"])


def test_follower_recovered():
    transfer = fit.output_transfer(FREQUENCY, FOLLOWER, LOAD)
    follower = fit.fit_follower(FREQUENCY, transfer, LOAD, FOLLOWER["cout"], ZOUT)
    for name, value in FOLLOWER.items():
        assert follower[name] == pytest.approx(value, rel=1e-9)


def test_follower_gain_follows_the_output_impedance():
    # the same transfer with twice the output resistance needs more gain behind it
    transfer = fit.output_transfer(FREQUENCY, FOLLOWER, LOAD)
    follower = fit.fit_follower(FREQUENCY, transfer, LOAD, FOLLOWER["cout"], ZOUT + FOLLOWER["rout"])
    assert follower["rout"] == pytest.approx(2 * FOLLOWER["rout"])
    assert follower["af"] > FOLLOWER["af"] * 1.2


def _cubic_record(coefficient, transfer=0.7 * np.exp(0.4j), amplitude=0.05):
    """Tones through y = T (x + c x^3) on a 5 MHz grid, sampled over one grid period."""
    f1, f2 = 2.135e9, 2.145e9
    time = np.arange(25001) * 8e-12
    x = amplitude * np.cos(2 * np.pi * f1 * time + 0.3) + 1.1 * amplitude * np.cos(2 * np.pi * f2 * time - 0.2)
    # a flat complex transfer at every tone: magnitude and a phase shift of each component
    y_memoryless = x + coefficient * x**3
    frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    inputs = tone_amplitudes(time, x, frequencies)
    outputs = transfer * tone_amplitudes(time, y_memoryless, frequencies)
    return inputs, outputs, transfer


@pytest.mark.parametrize("coefficient", [2.5, -2.5, 0.8, -40.0])
def test_cubic_recovered_with_its_sign(coefficient):
    inputs, outputs, transfer = _cubic_record(coefficient)
    value = fit.cubic_coefficient(inputs[:2], outputs[2:], [transfer, transfer])
    assert value.real == pytest.approx(coefficient, rel=1e-3)
    assert abs(value.imag) < 1e-3 * abs(coefficient)


@pytest.mark.parametrize("angle", [-170.0, -60.0, 0.0, 45.0, 143.0, 180.0])
def test_all_pass_gives_the_angle(angle):
    coefficient = 0.7 * np.exp(1j * np.radians(angle))
    value, lag = fit.all_pass_cubic(coefficient, 2.14e9)
    assert abs(value) == pytest.approx(0.7)
    assert lag >= 0
    phase = np.angle(value) - 2 * np.arctan(2 * np.pi * 2.14e9 * lag)
    assert np.exp(1j * phase) == pytest.approx(np.exp(1j * np.radians(angle)), abs=1e-9)


def test_cubic_without_products_fails():
    inputs, outputs, transfer = _cubic_record(0.0)
    with pytest.raises(MeasurementError, match="no IM3"):
        fit.cubic_coefficient(inputs[:2], [0, 0], [transfer, transfer])


def test_cubic_rejects_nan():
    with pytest.raises(MeasurementError, match="NaN"):
        fit.cubic_coefficient([1, np.nan], [1e-3, 1e-3], [1, 1])


@pytest.mark.parametrize("en2, in2", [(2e-19, 3e-24), (5e-19, 0.0), (0.0, 8e-24)])
def test_noise_recovered(en2, in2):
    nf_db = fit.model_noise_figure_db(FREQUENCY, {"en2": en2, "in2": in2}, NETWORK, TANK["gm"])
    noise = fit.fit_noise(FREQUENCY, nf_db, NETWORK, TANK["gm"])
    assert noise["en2"] == pytest.approx(en2, rel=1e-6, abs=1e-24)
    assert noise["in2"] == pytest.approx(in2, rel=1e-6, abs=1e-30)


def test_noise_of_a_3_db_pad():
    # F = 2 with all of it at the input: en2 equals the source's own 4 k T0 Rs
    nf_db = np.full(FREQUENCY.size, 10 * np.log10(2))
    noise = fit.fit_noise(FREQUENCY, nf_db, NETWORK, TANK["gm"])
    assert noise["en2"] == pytest.approx(4 * 1.380649e-23 * 290 * 50, rel=1e-6)
    assert noise["in2"] == pytest.approx(0, abs=1e-30)


def test_wake_time_constant():
    tau = fit.fit_wake(0.5e-6)["tau"]
    x = 0.5e-6 / tau
    # two equal poles have 1% left at the settling time
    assert (1 + x) * np.exp(-x) == pytest.approx(0.01, rel=1e-5)


@pytest.mark.parametrize("settle", [0.0, -1e-7, np.nan])
def test_wake_rejects_a_bad_time(settle):
    with pytest.raises(MeasurementError):
        fit.fit_wake(settle)


def _compressed_gain(pin, p1db=-12.0):
    # a cubic whose gain falls 1 dB at p1db: 1 - k a^2 = 10^(-1/20)
    power = 10 ** (np.asarray(pin) / 10)
    k = (1 - 10 ** (-1 / 20)) / 10 ** (p1db / 10)
    return 15 + 20 * np.log10(1 - k * power)


def test_compression_point_in_either_order():
    pin = np.arange(-30.0, -6.0, 1.0)
    gain = _compressed_gain(pin)
    forward = fit.compression_point(pin, gain)
    backward = fit.compression_point(pin[::-1], gain[::-1])
    assert forward == pytest.approx(-12.0, abs=0.1)
    assert backward == forward


def test_compression_point_shifts_with_the_curve():
    pin = np.arange(-30.0, 0.0, 1.0)
    assert fit.compression_point(pin, _compressed_gain(pin, -6.0)) == pytest.approx(-6.0, abs=0.1)


def test_compression_point_needs_a_drop():
    pin = np.arange(-30.0, -20.0, 1.0)
    with pytest.raises(MeasurementError, match="falls by"):
        fit.compression_point(pin, _compressed_gain(pin))


@pytest.mark.parametrize("reverse", [False, True])
def test_compressed_in_either_order(reverse):
    pin = np.array([-30.0, -12.0, -10.0, -8.0])
    gain = np.array([15.0, 14.6, 14.1, 13.9])
    order = slice(None, None, -1) if reverse else slice(None)
    assert fit.compressed(pin[order], gain[order])
    assert not fit.compressed(pin[order], gain[order], drop=1.2)
    # a gain that rises first still counts from the lowest level
    assert not fit.compressed(pin[order], (gain + np.array([0.0, 0.5, 0.5, 0.5]))[order])


# the model's tone gain, with no cubic and no clip within reach unless a test sets them
MODEL = NETWORK | TANK | FOLLOWER | {"c3": 0.0, "tc3": 0.0, "b3": 0.0, "tb3": 0.0, "vclip": 1e3}
TONE = 2.14e9
TONE_LOAD = 1 / (1 / 50 + 2j * np.pi * TONE * 150e-15)


def _linear_gain_db(parameters=MODEL):
    transfer = (
        fit.control_transfer(TONE, parameters)
        * fit.drain_gain(TONE, parameters)
        * fit.output_transfer(TONE, parameters, TONE_LOAD)
    )
    # the source's open-circuit peak is twice the matched one
    return 20 * np.log10(abs(2 * transfer))


def _control_peak(pin):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)) * abs(fit.control_transfer(TONE, MODEL))


def test_model_gain_without_clip_or_cubic():
    gain = fit.model_tone_gain_db([-30.0, -10.0, 5.0], TONE, MODEL, TONE_LOAD)
    assert gain == pytest.approx(np.full(3, _linear_gain_db()), abs=1e-6)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_model_gain_of_the_core_cubic(sign):
    # a memoryless cubic scales the fundamental by 1 + 3/4 c3 A^2
    pin = -10.0
    c3 = sign * 0.2 / (0.75 * _control_peak(pin) ** 2)
    gain = fit.model_tone_gain_db([pin], TONE, MODEL | {"c3": c3}, TONE_LOAD)[0]
    assert gain - _linear_gain_db() == pytest.approx(20 * np.log10(1 + sign * 0.2), abs=1e-3)


def test_model_gain_of_a_half_turn_all_pass():
    # a lag of nearly 180 degrees turns a compressing cubic into an expanding one
    pin = -10.0
    c3 = -0.2 / (0.75 * _control_peak(pin) ** 2)
    lag = 1e3 / (2 * np.pi * TONE)
    gain = fit.model_tone_gain_db([pin], TONE, MODEL | {"c3": c3, "tc3": lag}, TONE_LOAD)[0]
    assert gain - _linear_gain_db() == pytest.approx(20 * np.log10(1.2), abs=0.01)


def test_model_gain_of_a_hard_driven_clip():
    # far past the clip the drive is a square wave of vclip, whose fundamental is 4/pi vclip
    vclip = 1e-3
    parameters = MODEL | {"vclip": vclip}
    pin = 0.0
    gain = fit.model_tone_gain_db([pin], TONE, parameters, TONE_LOAD)[0]
    output = abs(4 / np.pi * vclip * TONE_LOAD / (TONE_LOAD + FOLLOWER["rout"] + 1 / (2j * np.pi * TONE * FOLLOWER["cout"])))
    assert gain == pytest.approx(10 * np.log10(output**2 / 100 / 1e-3) - pin, abs=0.05)


@pytest.mark.parametrize("reverse", [False, True])
def test_follower_clip_recovered(reverse):
    # transistor gains made by the model itself with a known clip, on a 0.5 dB grid
    vclip = 0.8
    pin = np.arange(-40.0, 0.0, 0.5)
    gain = fit.model_tone_gain_db(pin, TONE, MODEL | {"vclip": vclip}, TONE_LOAD)
    order = slice(None, None, -1) if reverse else slice(None)
    fitted, target = fit.fit_follower_clip(pin[order], gain[order], TONE, MODEL, TONE_LOAD)
    assert target == pytest.approx(fit.compression_point(pin, gain))
    assert fitted == pytest.approx(vclip, rel=0.02)


def test_follower_clip_follows_the_transistors():
    # transistors that compress 3 dB later need a clip 3 dB higher
    pin = np.arange(-40.0, 0.0, 0.25)
    gain = fit.model_tone_gain_db(pin, TONE, MODEL | {"vclip": 0.8}, TONE_LOAD)
    low, _ = fit.fit_follower_clip(pin, gain, TONE, MODEL, TONE_LOAD)
    high, _ = fit.fit_follower_clip(pin + 3.0, gain, TONE, MODEL, TONE_LOAD)
    assert 20 * np.log10(high / low) == pytest.approx(3.0, abs=0.1)


def test_follower_clip_fails_when_the_cubics_compress_first():
    # the core's cubic alone takes 1 dB at -25 dBm, before the transistors at about -20 dBm
    pin = np.arange(-40.0, 0.0, 0.5)
    gain = fit.model_tone_gain_db(pin, TONE, MODEL | {"vclip": 0.8}, TONE_LOAD)
    core = MODEL | {"c3": -(1 - 10 ** (-1 / 20)) / (0.75 * _control_peak(-25.0) ** 2)}
    with pytest.raises(MeasurementError, match="cubics compress it"):
        fit.fit_follower_clip(pin, gain, TONE, core, TONE_LOAD)


@pytest.mark.parametrize("pin, gain", [
    ([-30.0, -10.0], [15.0, 14.8]),
    ([-30.0, -10.0, -8.0], [15.0, np.nan, 13.0]),
    ([-30.0, -10.0, -8.0], [15.0, 14.0]),
    ([-30.0, -10.0, -8.0], ["15", "14", "x"]),
    ([], []),
])
def test_follower_clip_rejects_a_bad_sweep(pin, gain):
    with pytest.raises(MeasurementError):
        fit.fit_follower_clip(pin, gain, TONE, MODEL, TONE_LOAD)


@pytest.mark.parametrize("call", [
    lambda: fit.fit_input_network([], []),
    lambda: fit.fit_input_network(FREQUENCY[:2], fit.input_impedance(FREQUENCY[:2], NETWORK)),
    lambda: fit.fit_input_network(FREQUENCY, fit.input_impedance(FREQUENCY, NETWORK)[:-1]),
    lambda: fit.fit_core(FREQUENCY, np.full(FREQUENCY.size, np.nan), NETWORK, 8e-9),
    lambda: fit.fit_follower(FREQUENCY, np.zeros(5), LOAD, 10e-12, ZOUT),
    lambda: fit.fit_follower(FREQUENCY, np.ones(FREQUENCY.size), LOAD, 10e-12, ZOUT[:3]),
    lambda: fit.fit_noise(FREQUENCY, ["3.1"] * 3, NETWORK, 0.06),
    lambda: fit.compression_point([-30], [15]),
    lambda: fit.compressed([-30, -10], [15]),
    lambda: fit.compressed([-30, -30], [15, 13]),
    lambda: fit.model_tone_gain_db([np.nan], TONE, MODEL, TONE_LOAD),
])
def test_missing_truncated_or_garbled_input_fails(call):
    with pytest.raises(MeasurementError):
        call()
