import math

import numpy as np
import pytest

from meisink import MeasurementError
from meisink.rawfile import write_raw
from meisink.wake import settling_time, time_mean, wake_edges, wake_figures

FIRST_WAKE = 1e-6
POWER_DOWN = 4e-6
SECOND_WAKE = 6e-6
END = 9e-6
CORE = -5e-3
BUFFER = -2e-3
SINKER = 40e-6
TAU = 0.1e-6


def sample_times(end=END):
    # uneven steps, dense after each PD edge, as a transient run writes them
    rng = np.random.default_rng(11)
    coarse = np.arange(0, end, 10e-9)
    coarse[1:] += rng.uniform(-3e-9, 3e-9, coarse.size - 1)
    dense = [edge + np.linspace(-2e-9, 50e-9, 400) for edge in (FIRST_WAKE, POWER_DOWN, SECOND_WAKE)]
    corners = [edge + side for edge in (FIRST_WAKE, POWER_DOWN, SECOND_WAKE) for side in (-0.5e-9, 0.5e-9)]
    return np.unique(np.concatenate([coarse, *dense, corners, [end]]))


def pd_wave(time, edges=(FIRST_WAKE, POWER_DOWN, SECOND_WAKE), high=1.8):
    # 1 ns ramps centred on each edge
    points, levels = [0.0], [high]
    level = high
    for edge in edges:
        points += [edge - 0.5e-9, edge + 0.5e-9]
        levels += [level, high - level]
        level = high - level
    return np.interp(time, points, levels)


def wake_current(time, final, tau, first=None, off_tau=20e-9):
    # settles after each wake, collapses after the power-down
    first = final if first is None else first
    current = np.zeros_like(time)
    waking = (time >= FIRST_WAKE) & (time < POWER_DOWN)
    current[waking] = first * (1 - np.exp(-(time[waking] - FIRST_WAKE) / 20e-9))
    off = (time >= POWER_DOWN) & (time < SECOND_WAKE)
    current[off] = first * np.exp(-(time[off] - POWER_DOWN) / off_tau)
    on = time >= SECOND_WAKE
    current[on] = final * (1 - np.exp(-(time[on] - SECOND_WAKE) / tau))
    return current


def record(core_final=CORE, buffer_tau=50e-9, end=END, core_tau=TAU, sinker_tau=TAU):
    time = sample_times(end)
    return (
        time,
        pd_wave(time),
        wake_current(time, core_final, core_tau, first=CORE),
        wake_current(time, BUFFER, buffer_tau),
        wake_current(time, SINKER, sinker_tau),
    )


def test_known_exponential():
    figures = wake_figures(*record())
    assert figures["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert figures["sinker_settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=2e-3)
    assert figures["core_ma"] == pytest.approx(5.0, rel=1e-6)
    assert figures["buffer_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["sinker_ua"] == pytest.approx(40.0, rel=1e-6)


@pytest.mark.parametrize("core_tau, sinker_tau", [(0.1e-6, 0.25e-6), (0.25e-6, 0.1e-6)])
def test_sinker_settles_on_its_own(core_tau, sinker_tau):
    figures = wake_figures(*record(core_tau=core_tau, sinker_tau=sinker_tau))
    assert figures["settle_us"] == pytest.approx(core_tau * math.log(100) * 1e6, abs=2e-3)
    assert figures["sinker_settle_us"] == pytest.approx(sinker_tau * math.log(100) * 1e6, abs=2e-3)


def test_sinker_still_moving_at_the_end():
    time, pd, core, buffer, sinker = record()
    # a 3 % step over the last 20 ns, which the final mean hardly sees
    sinker = np.where(time > END - 20e-9, sinker * 1.03, sinker)
    with pytest.raises(MeasurementError, match="sinker current is still outside its settling band"):
        wake_figures(time, pd, core, buffer, sinker)


def test_edges():
    time = sample_times()
    edges = wake_edges(time, pd_wave(time))
    assert edges == pytest.approx((FIRST_WAKE, POWER_DOWN, SECOND_WAKE), abs=1e-12)
    edges = wake_edges(time, pd_wave(time), threshold=1.35)
    assert edges.power_down == pytest.approx(POWER_DOWN + 0.25e-9, abs=1e-12)
    assert edges.second_wake == pytest.approx(SECOND_WAKE - 0.25e-9, abs=1e-12)


@pytest.mark.parametrize(
    "edges, message",
    [
        ((FIRST_WAKE,), "no power-down"),
        ((FIRST_WAKE, POWER_DOWN), "no second wake"),
        ((FIRST_WAKE, POWER_DOWN, SECOND_WAKE, 8e-6), "rises again"),
    ],
)
def test_edge_failures(edges, message):
    time = sample_times()
    with pytest.raises(MeasurementError, match=message):
        wake_edges(time, pd_wave(time, edges))


def test_inverted_pd():
    time = sample_times()
    with pytest.raises(MeasurementError, match="PD starts low"):
        wake_edges(time, 1.8 - pd_wave(time))


def test_core_final_off_by_two_percent():
    with pytest.raises(MeasurementError, match="final core current"):
        wake_figures(*record(core_final=CORE * 1.02))
    # 0.5 % is inside the limit
    assert wake_figures(*record(core_final=CORE * 1.005))["core_ma"] == pytest.approx(5.025, rel=1e-6)


def test_buffer_not_back():
    with pytest.raises(MeasurementError, match="buffer current"):
        wake_figures(*record(buffer_tau=2e-6))


def test_record_too_short():
    with pytest.raises(MeasurementError, match="record ends"):
        wake_figures(*record(end=SECOND_WAKE + 1.3e-6))


def test_time_weighted_mean():
    # a ramp sampled densely in its first half, whose sample count mean is 0.256
    time = np.concatenate([np.linspace(0, 0.5, 401), np.linspace(0.5, 1, 5)[1:]])
    ramp = time.copy()
    assert np.mean(ramp) == pytest.approx(0.2556, abs=1e-3)
    assert time_mean(time, ramp, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert time_mean(time, ramp, 0.55, 0.95) == pytest.approx(0.75, abs=1e-12)
    with pytest.raises(MeasurementError, match="outside the record"):
        time_mean(time, ramp, 0.5, 1.5)


def test_settling_uses_last_exit():
    # enters the band at 0.2, leaves at 0.3 and is back at 0.5
    time = np.array([0.0, 0.2, 0.3, 0.4, 0.5, 1.0])
    wave = np.array([0.0, 0.99, 1.0, 1.03, 1.01, 1.0])
    assert settling_time(time, wave, 0.0, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert settling_time(time, wave, 0.0, 1.0, band=0.04) == pytest.approx(0.2 * 0.96 / 0.99, abs=1e-12)
    assert settling_time(time, -wave, 0.0, -1.0) == pytest.approx(0.5, abs=1e-12)
    assert settling_time(time, np.ones(6), 0.0, 1.0) == 0
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(time, wave * np.array([1, 1, 1, 1, 1, 1.5]), 0.0, 1.0)


def test_wake_command(tmp_path, cli):
    time, pd, core, buffer, sinker = record()
    write_raw(tmp_path / "wake.raw", {
        "time": time, "v(pd)": pd, "i(vcore)": core, "i(vbuf)": buffer, "i(vsink)": sinker,
    }, types={"i(vcore)": "current", "i(vbuf)": "current", "i(vsink)": "current"})
    arguments = ["wake", "--dir", tmp_path, "wake.raw", "--pd", "v(pd)", "--core", "i(vcore)",
                 "--buffer", "i(vbuf)", "--sinker", "i(vsink)"]

    code, figures, error = cli(*arguments)
    assert code == 0, error
    assert list(figures) == ["settle_us", "sinker_settle_us", "core_ma", "buffer_ma", "sinker_ua"]
    assert figures["settle_us"] == pytest.approx(0.4605, abs=2e-3)
    assert figures["sinker_settle_us"] == pytest.approx(0.4605, abs=2e-3)

    code, figures, error = cli(*arguments, "--tail", "4e-6")
    assert code == 1 and figures == {}
    assert "shorter than the tail" in error

    (tmp_path / "wake.raw").write_bytes((tmp_path / "wake.raw").read_bytes()[:-4000])
    code, figures, error = cli(*arguments)
    assert code == 1 and figures == {} and "truncated" in error
