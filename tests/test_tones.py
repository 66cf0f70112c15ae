import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meisink import MeasurementError, RawFileError
from meisink.rawfile import read_raw, write_raw
from meisink.tones import (
    LADDER,
    TwoTone,
    check_floor,
    check_pair,
    check_slopes,
    coherent_samples,
    ladder_pairs,
    climb,
    tone_amplitudes,
    tone_gain_db,
    two_tone,
    walk_ladder,
)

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
    assert list(figures) == ["iip3_dbm", "iip3_floor_db"]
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


def test_ngspice_ladder(ngspice, tmp_path, cli):
    root = Path(__file__).resolve().parents[1]
    folder = ngspice("meas_ladder.sp", tmp_path, replace={"$ROOT": str(root), "python3": sys.executable})
    assert read_raw(folder / "ladder_needs_-35.raw")["needed"].tolist() == [1.0]
    assert read_raw(folder / "ladder_needs_-40.raw")["needed"].tolist() == [0.0]
    assert not (folder / "ladder_-40.raw").exists()

    records = [arg for level in LADDER for arg in (f"ladder_{level:g}.raw", f"{level:g}")]
    code, figures, error = cli(
        "twotone", "--dir", folder, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm", *records,
    )
    assert code == 0, error
    assert figures["iip3_pin_dbm"] == -35
    assert figures["iip3_dbm_im3_slope"] == pytest.approx(2.88, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(0.13, abs=0.1)
    assert "-30/-25 dBm: IM3 slope is 2.5" in error


# numerical floor

EMPTY_BINS = (F1 - 5e6, F1 + 5e6, F2 + 5e6)


def cubic_wave(time, pin, a1=A1, a3=A3):
    tone = amplitude_of(pin)
    x = tone * np.cos(2 * np.pi * F1 * time) + tone * np.cos(2 * np.pi * F2 * time + 0.7)
    return a1 * x + a3 * x**3


def white(amplitude, skip, samples=SAMPLES, seed=5):
    # the same amplitude in every bin but DC, Nyquist and the skipped ones, random phases
    rng = np.random.default_rng(seed)
    spectrum = amplitude * samples / 2 * np.exp(2j * np.pi * rng.uniform(size=samples // 2 + 1))
    spectrum[0] = spectrum[-1] = 0
    for frequency in skip:
        spectrum[int(round(frequency * SPAN))] = 0
    wave = np.fft.irfft(spectrum, n=samples)
    return np.append(wave, wave[0])


def im3_amplitude(pin, a3=A3):
    return 0.75 * abs(a3) * amplitude_of(pin) ** 3


@pytest.mark.parametrize("margin", [34.0, 24.0])
def test_floor_margin_of_a_white_floor(margin):
    time = sample_times()
    floor = im3_amplitude(-30) * 10 ** (-margin / 20)
    signal = cubic_wave(time, -30) + white(floor, [F1, F2, 2 * F1 - F2, 2 * F2 - F1])
    record = two_tone(time, signal, F1, F2, -30, LOAD)
    assert record.floor_dbm == pytest.approx(dbm(floor), abs=1e-6)
    assert record.floor_margin_db == pytest.approx(margin, abs=1e-6)
    assert record.iip3_dbm == pytest.approx(closed_form_iip3(A1, A3), abs=0.1)
    assert check_floor(record) == pytest.approx(margin, abs=1e-6)


def test_floor_too_close_fails():
    time = sample_times()
    floor = im3_amplitude(-30) * 10 ** (-15 / 20)
    signal = cubic_wave(time, -30) + white(floor, [F1, F2, 2 * F1 - F2, 2 * F2 - F1])
    close = two_tone(time, signal, F1, F2, -30, LOAD)
    clean = two_tone(time, cubic_wave(time, -25), F1, F2, -25, LOAD)
    with pytest.raises(MeasurementError, match="15.0 dB under the IM3 product, less than 20 dB"):
        check_floor(close)
    with pytest.raises(MeasurementError, match="floor at -30 dBm"):
        check_pair(clean, close)
    assert check_floor(close, margin=10) == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("loudest", range(3))
def test_floor_is_the_highest_empty_bin(loudest):
    time = sample_times()
    levels = dict.fromkeys(EMPTY_BINS, 1e-6)
    levels[EMPTY_BINS[loudest]] = 4e-6
    # a product of no order sits at f2 + 15 MHz either, but it is not one of the three bins
    levels[F2 + 15e6] = 1e-3
    record = two_tone(time, cubic_wave(time, -30) + tones(time, levels), F1, F2, -30, LOAD)
    assert record.floor_dbm == pytest.approx(dbm(4e-6), abs=1e-6)


# pairs and the ladder, on levels alone

def level_record(pin, im3_offset=0.0, margin=40.0):
    # 20 dB of gain and an IIP3 of +5 dBm; im3_offset moves the IM3 product alone
    fundamental = pin + 20
    im3 = fundamental - 2 * (5 - pin) + im3_offset
    return TwoTone(pin, fundamental, im3, pin + (fundamental - im3) / 2, None, im3 - margin)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_pair_margin_is_the_smaller(worse):
    margins = {"lower": (25.0, 45.0), "upper": (45.0, 25.0)}[worse]
    lower, upper = level_record(-30, margin=margins[0]), level_record(-25, margin=margins[1])
    for first, second in ((lower, upper), (upper, lower)):
        pair = check_pair(first, second)
        assert (pair.lower.pin, pair.upper.pin) == (-30, -25)
        assert pair.floor_margin_db == pytest.approx(25.0)
        assert pair.im3_slope == pytest.approx(3.0)


def test_ladder_pairs():
    assert ladder_pairs(LADDER) == [(-30, -25), (-35, -30), (-40, -35)]
    assert ladder_pairs([-40, -25, -35, -30]) == ladder_pairs(LADDER)
    with pytest.raises(MeasurementError, match="repeats"):
        ladder_pairs([-30, -25, -30])
    with pytest.raises(MeasurementError, match="at least two"):
        ladder_pairs([-30])


@pytest.mark.parametrize("order", ["top first", "bottom first"])
def test_ladder_takes_the_second_pair_when_the_first_fails_its_slope(order):
    # -25 dBm 2 dB short: a slope of 2.6 from -30
    records = {-30.0: level_record(-30), -25.0: level_record(-25, im3_offset=-2)}
    rung = walk_ladder(dict(records))
    assert rung.pair is None and rung.needed == -35
    assert len(rung.failures) == 1 and "IM3 slope is 2.600" in rung.failures[0]

    records[-35.0] = level_record(-35)
    if order == "bottom first":
        records = dict(reversed(list(records.items())))
    rung = walk_ladder(records)
    assert (rung.pair.lower.pin, rung.pair.upper.pin) == (-35, -30)
    assert rung.needed is None
    assert climb(lambda level: None, records=dict(records)).pair == rung.pair


def test_ladder_stops_at_the_first_pair_that_passes():
    records = {level: level_record(level) for level in LADDER}
    records[-40.0] = level_record(-40, im3_offset=5)
    rung = walk_ladder(records)
    assert (rung.pair.lower.pin, rung.pair.upper.pin) == (-30, -25)
    assert rung.failures == []
    assert walk_ladder({-30.0: level_record(-30), -25.0: level_record(-25)}).pair.lower.pin == -30


def test_ladder_moves_down_on_the_floor():
    records = {level: level_record(level) for level in LADDER}
    records[-25.0] = level_record(-25, margin=18)
    assert walk_ladder(records).pair.lower.pin == -35
    # a floor too close at -30 fails both pairs that hold it
    records[-25.0] = level_record(-25)
    records[-30.0] = level_record(-30, margin=18)
    pair = walk_ladder(records).pair
    assert (pair.lower.pin, pair.upper.pin) == (-40, -35)


def test_no_pair_passes():
    records = {level: level_record(level, im3_offset=(level + 40) * 0.8) for level in LADDER}
    with pytest.raises(MeasurementError, match="no pair of the ladder passes") as failure:
        walk_ladder(records)
    for pair in ("-30/-25", "-35/-30", "-40/-35"):
        assert pair in str(failure.value)


def test_climb_stops_where_a_record_is_missing():
    records = {-30.0: level_record(-30), -25.0: level_record(-25, im3_offset=-2)}
    rung = climb(lambda level: None, records=records)
    assert rung.pair is None and rung.needed == -35
    assert len(rung.failures) == 1 and rung.failures[0].startswith("-30/-25 dBm")


def test_climb_reads_only_the_levels_that_the_walk_reaches():
    available = {-30.0: level_record(-30), -25.0: level_record(-25, im3_offset=-2), -35.0: level_record(-35),
                 -40.0: level_record(-40)}
    read = []

    def reader(level):
        read.append(level)
        return available[level]

    records = {}
    rung = climb(reader, records=records)
    assert (rung.pair.lower.pin, rung.pair.upper.pin) == (-35, -30)
    assert read == [-25.0, -30.0, -35.0]
    assert set(records) == {-25.0, -30.0, -35.0}


def test_record_filed_at_another_level():
    with pytest.raises(MeasurementError, match="filed at -30 dBm is at -35 dBm"):
        walk_ladder({-30.0: level_record(-35), -25.0: level_record(-25)})


# the ladder on the command line

def ladder_files(folder, offsets, vectors=("v(rfout)",)):
    # a pure cubic at each level, its IM3 moved by offsets[level] dB
    time = sample_times()
    for level, offset in offsets.items():
        waves = {"time": time}
        for vector in vectors:
            scale = 10 ** (offset.get(vector, 0.0) / 20) if isinstance(offset, dict) else 10 ** (offset / 20)
            waves[vector] = cubic_wave(time, level, a3=A3 * scale)
        write_raw(folder / f"tt_{level:g}.raw", waves)


RECORDS = [arg for level in LADDER for arg in (f"tt_{level:g}.raw", f"{level:g}")]


def twotone_ladder(cli, folder, *extra, records=RECORDS):
    return cli(
        "twotone", "--dir", folder, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--vector", "v(rfout)", "--name", "iip3_dbm", *extra, *records,
    )


@pytest.mark.parametrize("order", ["top first", "bottom first"])
def test_twotone_ladder_command(tmp_path, cli, order):
    ladder_files(tmp_path, {-30: 0.0, -25: -2.0, -35: 0.0})
    records = RECORDS if order == "top first" else [
        arg for level in reversed(LADDER) for arg in (f"tt_{level:g}.raw", f"{level:g}")
    ]
    code, figures, error = twotone_ladder(cli, tmp_path, records=records)
    assert code == 0, error
    assert figures["iip3_pin_dbm"] == -35
    assert figures["iip3_dbm"] == pytest.approx(closed_form_iip3(A1, A3), abs=0.1)
    assert figures["iip3_dbm_im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["iip3_floor_db"] > 100
    assert "-30/-25 dBm: IM3 slope is 2.6" in error


def test_twotone_ladder_reads_no_record_below_the_pair_that_passes(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0, -25: 0.0})
    (tmp_path / "tt_-35.raw").write_bytes(b"garbled")
    code, figures, error = twotone_ladder(cli, tmp_path)
    assert code == 0, error
    assert figures["iip3_pin_dbm"] == -30


@pytest.mark.parametrize("content", [None, b"Title: cut\nNo. Variables: 2\n"])
def test_twotone_ladder_needs_the_record_below(tmp_path, cli, content):
    ladder_files(tmp_path, {-30: 0.0, -25: -2.0})
    if content is not None:
        (tmp_path / "tt_-35.raw").write_bytes(content)
    code, figures, error = twotone_ladder(cli, tmp_path)
    assert code == 1 and figures == {}
    assert "tt_-35.raw" in error


def test_twotone_ladder_with_no_pair_reports_nothing(tmp_path, cli):
    ladder_files(tmp_path, {level: (level + 40) * 0.8 for level in LADDER})
    code, figures, error = twotone_ladder(cli, tmp_path)
    assert code == 1 and figures == {}
    assert "no pair of the ladder passes" in error


def test_twotone_ladder_takes_the_off_record_at_its_pair(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0, -25: -2.0, -35: 0.0})
    # off records whose IIP3 differ by 6 dB, so the wrong one shows
    cubic_record(tmp_path / "off_-30.raw", -30, a3=2 * A3)
    cubic_record(tmp_path / "off_-35.raw", -35, a3=4 * A3)
    for offs in (["off_-30.raw", "-30", "off_-35.raw", "-35"], ["off_-35.raw", "-35", "off_-30.raw", "-30"]):
        extra = ["--off-name", "iip3_off_dbm", "--gain-name", "gain_db"]
        extra += ["--off", offs[0], offs[1], "--off", offs[2], offs[3]]
        code, figures, error = twotone_ladder(cli, tmp_path, *extra)
        assert code == 0, error
        assert figures["gain_db"] == pytest.approx(10 * math.log10(4), abs=0.1)
        assert figures["iip3_off_floor_db"] > 100

    code, figures, error = twotone_ladder(
        cli, tmp_path, "--off-name", "iip3_off_dbm", "--gain-name", "gain_db", "--off", "off_-30.raw", "-30",
    )
    assert code == 1 and figures == {}
    assert "no --off record at -35 dBm" in error


def test_twotone_records_at_one_level_rejected(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0, -25: 0.0})
    code, figures, error = twotone_ladder(cli, tmp_path, records=["tt_-30.raw", "-30", "tt_-25.raw", "-30"])
    assert code == 1 and "both at -30 dBm" in error


# the deck's question to the ladder

def needs(cli, folder, level, records=RECORDS):
    return cli(
        "needs", "--dir", folder, "--f1", F1, "--f2", F2, "--load", LOAD,
        "--level", level, "--write", f"needs_{level}.raw", *records,
    )


def answer(folder, level):
    return read_raw(folder / f"needs_{level}.raw")["needed"].tolist()


@pytest.mark.parametrize("failing", ["v(rfout)", "v(xdut.d)"])
def test_needs_asks_for_the_level_below_at_any_vector(tmp_path, cli, failing):
    vectors = ("v(rfout)", "v(xdut.d)")
    ladder_files(tmp_path, {-30: {}, -25: {failing: -2.0}}, vectors)
    code, figures, error = needs(cli, tmp_path, -35)
    assert code == 0, error
    assert answer(tmp_path, -35) == [1.0]

    ladder_files(tmp_path, {-35: {}}, vectors)
    code, figures, error = needs(cli, tmp_path, -40)
    assert code == 0, error
    assert answer(tmp_path, -40) == [0.0]


def test_needs_nothing_below_a_pair_that_passes(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0, -25: 0.0})
    code, figures, error = needs(cli, tmp_path, -35)
    assert code == 0, error
    assert answer(tmp_path, -35) == [0.0]


def test_needs_refuses_an_out_of_order_question(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0, -25: -2.0})
    code, _, error = needs(cli, tmp_path, -40)
    assert code == 1 and "needs a record at -35 dBm first" in error
    assert not (tmp_path / "needs_-40.raw").exists()

    code, _, error = needs(cli, tmp_path, -25)
    assert code == 1 and "already there" in error
    code, _, error = needs(cli, tmp_path, -45)
    assert code == 1 and "not a level of the ladder" in error


def test_needs_fails_on_a_garbled_record(tmp_path, cli):
    ladder_files(tmp_path, {-30: 0.0})
    (tmp_path / "tt_-25.raw").write_bytes(b"Title: cut\nNo. Variables: 2\n")
    code, _, error = needs(cli, tmp_path, -35)
    assert code == 1 and "tt_-25.raw" in error
    assert not (tmp_path / "needs_-35.raw").exists()
