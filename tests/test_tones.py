import math

import numpy as np
import pytest

from meisink import MeasurementError, RawFileError
from meisink.rawfile import read_raw, write_raw
from meisink.tones import check_slopes, coherent_samples, tone_amplitudes, tone_gain_db, two_tone

F1 = 2.135e9
F2 = 2.145e9
LOAD = 50.0
SPAN = 200e-9
SAMPLES = 4096


def sample_times(span=SPAN, samples=SAMPLES, endpoint=True):
    # ngspice's linearize ends on the first sample of the next period
    return np.arange(samples + endpoint) * (span / samples)


def tones(time, levels, phases=None):
    phases = phases or [0.0] * len(levels)
    return sum(
        amplitude * np.cos(2 * np.pi * frequency * time + phase)
        for (frequency, amplitude), phase in zip(levels.items(), phases)
    )


def amplitude_of(pin_dbm, resistance=50.0):
    # peak voltage across a matched port that takes pin_dbm
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (pin_dbm / 10))


def dbm(amplitude, load=LOAD):
    return 10 * math.log10(amplitude**2 / (2 * load) / 1e-3)


# a cubic y = a1 x + a3 x^3, where x is the voltage of each tone across a matched
# 50 ohm input, so a tone of peak x has an available power of x^2 / (2 * 50)

A1 = 10.0
IIP3 = 3.0
A3 = -(4 / 3) * A1 / amplitude_of(IIP3) ** 2


def closed_form_iip3(a1, a3):
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * 50) / 1e-3)


def cubic_record(path, pin, a1=A1, a3=A3, ascii=False):
    time = sample_times()
    tone = amplitude_of(pin)
    x = tone * np.cos(2 * np.pi * F1 * time) + tone * np.cos(2 * np.pi * F2 * time + 0.7)
    write_raw(path, {"time": time, "v(rfout)": a1 * x + a3 * x**3}, ascii=ascii)
    return path


def test_closed_form_matches_chosen_iip3():
    assert closed_form_iip3(A1, A3) == pytest.approx(IIP3, abs=1e-12)


def test_cubic_iip3(tmp_path):
    plot = read_raw(cubic_record(tmp_path / "low.raw", -30))
    result = two_tone(plot["time"], plot["v(rfout)"], F1, F2, -30, LOAD)
    assert result.iip3_dbm == pytest.approx(closed_form_iip3(A1, A3), abs=0.1)
    assert result.im3_dbm == pytest.approx(dbm(0.75 * abs(A3) * amplitude_of(-30) ** 3), abs=0.01)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_twotone_command_with_slope(tmp_path, cli, order):
    cubic_record(tmp_path / "low.raw", -30)
    cubic_record(tmp_path / "high.raw", -20, ascii=True)
    records = ["low.raw", "-30", "high.raw", "-20"]
    if order == "high first":
        records = records[2:] + records[:2]

    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm", *records,
    )
    assert code == 0, error
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3(A1, A3), abs=0.1)
    assert figures["iip3_dbm_im3_slope"] == pytest.approx(3.0, abs=0.05)


def test_twotone_single_record(tmp_path, cli):
    cubic_record(tmp_path / "low.raw", -25)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "V(RFOUT)", "--name", "iip3_dbm", "low.raw", "-25",
    )
    assert code == 0, error
    assert list(figures) == ["iip3_dbm"]
    assert figures["iip3_dbm"] == pytest.approx(IIP3, abs=0.1)


# sinker's gain against an off record

@pytest.mark.parametrize("order", ["on better", "off better"])
def test_off_record_gain(tmp_path, cli, order):
    # a3 four times larger lowers the IIP3 by 10 log10(4) = 6.02 dB
    weak, strong = A3, 4 * A3
    on, off = (weak, strong) if order == "on better" else (strong, weak)
    cubic_record(tmp_path / "on_low.raw", -30, a3=on)
    cubic_record(tmp_path / "on_high.raw", -25, a3=on)
    cubic_record(tmp_path / "off.raw", -30, a3=off)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm",
        "--off", "off.raw", "-30", "--off-name", "iip3_off_dbm", "--gain-name", "gain_db",
        "on_high.raw", "-25", "on_low.raw", "-30",
    )
    assert code == 0, error
    sign = 1 if order == "on better" else -1
    assert figures["gain_db"] == pytest.approx(sign * 10 * math.log10(4), abs=0.1)
    assert figures["iip3_dbm"] - figures["iip3_off_dbm"] == pytest.approx(figures["gain_db"], abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3(A1, on), abs=0.1)


def test_off_record_at_another_level_rejected(tmp_path, cli):
    cubic_record(tmp_path / "on.raw", -30)
    cubic_record(tmp_path / "off.raw", -25)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm",
        "--off", "off.raw", "-25", "--off-name", "iip3_off_dbm", "--gain-name", "gain_db", "on.raw", "-30",
    )
    assert code == 1 and figures == {}
    assert "one input level" in error


@pytest.mark.parametrize("content", [None, b"", b"Title: cut\nNo. Variables: 2\n"])
def test_off_record_missing_or_truncated(tmp_path, cli, content):
    cubic_record(tmp_path / "on.raw", -30)
    if content is not None:
        (tmp_path / "off.raw").write_bytes(content)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm",
        "--off", "off.raw", "-30", "--off-name", "iip3_off_dbm", "--gain-name", "gain_db", "on.raw", "-30",
    )
    assert code == 1 and figures == {}
    assert "off.raw" in error


def test_off_record_needs_names(tmp_path, cli):
    cubic_record(tmp_path / "on.raw", -30)
    cubic_record(tmp_path / "off.raw", -30)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm", "--off", "off.raw", "-30", "on.raw", "-30",
    )
    assert code == 1 and figures == {}
    assert "--off-name" in error


@pytest.mark.parametrize(
    "a1_scale, a3_scale, message",
    [(1.0, 2.0, "IM3 slope is 3.6"), (1.2, 1.2, "fundamental slope is 1.1")],
)
def test_slope_check_rejects(tmp_path, cli, a1_scale, a3_scale, message):
    cubic_record(tmp_path / "low.raw", -30)
    cubic_record(tmp_path / "high.raw", -20, a1=A1 * a1_scale, a3=A3 * a3_scale)
    code, figures, error = cli(
        "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm", "low.raw", "-30", "high.raw", "-20",
    )
    assert code == 1 and figures == {}
    assert message in error


def test_slope_values():
    time = sample_times()
    results = []
    for pin in (-30, -20):
        x = amplitude_of(pin) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
        results.append(two_tone(time, A1 * x + A3 * x**3, F1, F2, pin, LOAD))
    im3_slope, fundamental_slope = check_slopes(*results)
    assert im3_slope == pytest.approx(3.0, abs=0.02)
    assert fundamental_slope == pytest.approx(1.0, abs=0.02)
    with pytest.raises(MeasurementError, match="same input power"):
        check_slopes(results[0], results[0])


# worst side

@pytest.mark.parametrize("swap", [False, True])
def test_weaker_fundamental_and_stronger_im3(swap):
    fundamentals = [1.0, 0.8]
    products = [1e-3, 3e-3]
    if swap:
        fundamentals.reverse()
        products.reverse()
    levels = {F1: fundamentals[0], F2: fundamentals[1], 2 * F1 - F2: products[0], 2 * F2 - F1: products[1]}
    time = sample_times()
    result = two_tone(time, tones(time, levels, [0.3, -1.0, 2.0, 0.1]), F1, F2, -20, LOAD)

    assert result.fundamental_dbm == pytest.approx(dbm(0.8), abs=1e-9)
    assert result.im3_dbm == pytest.approx(dbm(3e-3), abs=1e-9)
    assert result.iip3_dbm == pytest.approx(-20 + (dbm(0.8) - dbm(3e-3)) / 2, abs=1e-9)


# record checks

def test_complex_amplitude_and_phase():
    time = sample_times()
    signal = 0.25 + tones(time, {F1: 0.5, 3 * F1: 0.2}, [0.4, 0.0])
    amplitude = tone_amplitudes(time, signal, [F1])[0]
    assert amplitude == pytest.approx(0.5 * np.exp(0.4j), abs=1e-12)


def test_record_without_end_sample():
    time = sample_times(endpoint=False)
    assert coherent_samples(time, [F1, F2]) == SAMPLES
    assert coherent_samples(sample_times(), [F1, F2]) == SAMPLES
    amplitude = tone_amplitudes(time, tones(time, {F2: 0.3}), [F2])[0]
    assert abs(amplitude) == pytest.approx(0.3, abs=1e-12)


def test_uneven_step_rejected():
    time = sample_times()
    time[100] += 1e-3 * (time[1] - time[0])
    with pytest.raises(MeasurementError, match="not uniform"):
        tone_amplitudes(time, np.zeros_like(time), [F1])


@pytest.mark.parametrize("span", [210e-9, 200.5e-9])
def test_partial_period_rejected(span):
    time = sample_times(span=span)
    with pytest.raises(MeasurementError, match="whole number of periods"):
        tone_amplitudes(time, np.zeros_like(time), [F1, F2])


def test_off_grid_span_rejected():
    # 100 ns holds whole periods of both tones, but not of the 5 MHz grid
    time = sample_times(span=100e-9, samples=2048)
    with pytest.raises(MeasurementError, match="5e\\+06 Hz"):
        tone_amplitudes(time, np.zeros_like(time), [2.14e9])


def test_tone_above_nyquist_rejected():
    time = sample_times(samples=256)
    with pytest.raises(MeasurementError, match="half the sample rate"):
        tone_amplitudes(time, np.zeros_like(time), [F1])


# tone gain

def test_tone_gain():
    time = sample_times()
    # 1 V peak into 50 ohm is 10 dBm
    signal = tones(time, {2.14e9: 1.0, 4.28e9: 0.3, 2.135e9: 0.2}, [1.0, 0.0, 0.0]) - 0.4
    assert tone_gain_db(time, signal, 2.14e9, -10.0, 50.0) == pytest.approx(20.0, abs=1e-9)
    assert tone_gain_db(time, signal, 2.14e9, -10.0, 100.0) == pytest.approx(20.0 - 3.0103, abs=1e-4)


def test_tone_command(tmp_path, cli):
    time = sample_times()
    write_raw(tmp_path / "tone.raw", {"time": time, "v(rfout)": tones(time, {2.14e9: 0.1})})
    code, figures, error = cli(
        "tone", "--dir", tmp_path, "--f", 2.14e9, "--pin", -25, "--load", 50,
        "--vector", "v(rfout)", "tone.raw",
    )
    assert code == 0, error
    assert figures == {"gain_db": pytest.approx(dbm(0.1) + 25, abs=1e-5)}

    code, figures, error = cli(
        "tone", "--dir", tmp_path, "--f", 2.14e9, "--pin", -25, "--load", 50,
        "--vector", "v(out)", "tone.raw",
    )
    assert code == 1 and "no vector 'v(out)'" in error


# broken raw files

def test_empty_and_truncated_records(tmp_path, cli):
    (tmp_path / "empty.raw").write_bytes(b"")
    cubic_record(tmp_path / "whole.raw", -30)
    whole = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[: len(whole) // 2])

    for name, message in (("empty.raw", "empty file"), ("cut.raw", "truncated")):
        with pytest.raises(RawFileError, match=message):
            read_raw(tmp_path / name)
        code, figures, error = cli(
            "twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
            "--vector", "v(rfout)", "--name", "iip3_dbm", "whole.raw", "-30", name, "-20",
        )
        assert code == 1 and figures == {}
        assert message in error


def test_bad_record_arguments(tmp_path, cli):
    cubic_record(tmp_path / "low.raw", -30)
    base = ["twotone", "--dir", tmp_path, "--f1", F1, "--f2", F2, "--load", LOAD,
            "--vector", "v(rfout)", "--name", "iip3_dbm"]
    code, figures, error = cli(*base, "low.raw", "-30", "low.raw")
    assert code == 1 and "FILE PIN" in error
    code, figures, error = cli(*base, "low.raw", "minus30")
    assert code == 1 and "not a number" in error


# records written by ngspice

def test_ngspice_two_tone(ngspice, tmp_path, cli):
    low = ngspice("meas_two_tone.sp", tmp_path / "low")
    high = ngspice("meas_two_tone.sp", tmp_path / "high", replace={".param tone=0.01": ".param tone=0.031623"})

    code, figures, error = cli(
        "twotone", "--f1", F1, "--f2", F2, "--load", LOAD, "--vector", "v(rfout)",
        "--name", "iip3_dbm", low / "meas_two_tone.raw", -30, high / "meas_two_tone.raw", -20,
    )
    assert code == 0, error
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3(10, -133.33), abs=0.1)
    assert figures["iip3_dbm_im3_slope"] == pytest.approx(3.0, abs=0.05)
