from pathlib import Path

import numpy as np
import pytest

from meisink import MeasurementError
from meisink import fit, modelbench, tones
from meisink.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]


def test_top_level_leaves_the_cells_to_the_netlist():
    text = modelbench.top_level(ROOT)
    assert ".subckt meisink" in text
    for cell in modelbench.CELL_FILES:
        assert cell not in text
    inductor = [line for line in text.splitlines() if "ind_q10.spice" in line]
    assert inductor and Path(inductor[0].split()[1]).is_absolute()


@pytest.mark.parametrize("values, expected", [([2.4, 3.1, 2.9], (2.4, 1.9)), ([3.1, 2.9, 2.4], (2.4, 2.1))])
def test_lowest_in_either_order(values, expected):
    assert modelbench.lowest(values, (1.9, 2.0, 2.1)) == expected


def test_lowest_needs_a_value_for_each_frequency():
    with pytest.raises(MeasurementError):
        modelbench.lowest([1.0, 2.0], (1.9, 2.0, 2.1))
    with pytest.raises(MeasurementError):
        modelbench.lowest([], ())


def test_printed_takes_the_last_value():
    text = "drain_v = 1.71\nnoise\ndrain_v = 1.72\ncore_ma = 7.5\n"
    assert modelbench.printed(text, "drain_v") == 1.72
    with pytest.raises(MeasurementError, match="no sinker_ua"):
        modelbench.printed(text, "sinker_ua")
    with pytest.raises(MeasurementError, match="not a number"):
        modelbench.printed("core_ma = nan-ish\n", "core_ma")


def _deck(folder, body):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "probe.sp").write_text("probe\nV1 a 0 1\nR1 a 0 1\n.control\n" + body + ".endc\n.end\n")


def test_simulate_fails_without_its_output(tmp_path):
    _deck(tmp_path, "op\n")
    with pytest.raises(MeasurementError, match="wrote no probe.raw"):
        modelbench.simulate(tmp_path, "probe.sp", ["probe.raw"])


@pytest.mark.parametrize("line", ["nosuchcommand", "write other.raw v(nosuch)"])
def test_simulate_fails_on_an_error(tmp_path, line):
    _deck(tmp_path, f"op\nwrite probe.raw v(a)\n{line}\n")
    with pytest.raises(MeasurementError, match="failed"):
        modelbench.simulate(tmp_path, "probe.sp", ["probe.raw"])


def test_simulate_removes_an_old_output(tmp_path):
    (tmp_path / "probe.raw").write_text("left from an earlier run")
    _deck(tmp_path, "op\n")
    with pytest.raises(MeasurementError, match="wrote no"):
        modelbench.simulate(tmp_path, "probe.sp", ["probe.raw"])


def test_nothing_to_simulate(tmp_path):
    assert modelbench.simulate_all(tmp_path, []) == []


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the transistor two-tone ladder, without ngspice

def level_record(pin, im3_offset=0.0, iip3=5.0):
    # 20 dB of gain; im3_offset moves the IM3 product alone
    fundamental = pin + 20
    im3 = fundamental - 2 * (iip3 - pin) + im3_offset
    return tones.TwoTone(pin, fundamental, im3, pin + (fundamental - im3) / 2, None, im3 - 40)


@pytest.fixture
def fake_runs(monkeypatch):
    """Records from a table of IM3 offsets, and a list of the simulations asked for."""
    offsets = {}
    runs = []

    def two_tone(run, name, vector, pin, *rest):
        off = name.startswith("transistor_off_")
        assert name == (modelbench._off_record(pin) if off else modelbench._on_record(pin))
        return level_record(pin, offsets.get((vector, pin), 0.0), iip3=3.0 if off else 5.0)

    monkeypatch.setattr(modelbench, "_two_tone", two_tone)
    monkeypatch.setattr(modelbench, "simulate_all", lambda run, jobs: runs.append(jobs) or [""] * len(jobs))
    return offsets, runs


FIRST = (-30.0, -25.0)


def test_ladder_runs_nothing_more_when_both_nodes_pass(fake_runs, tmp_path):
    _, runs = fake_runs
    pairs = modelbench.settle_ladder(tmp_path, FIRST)
    assert runs == []
    assert {vector: pair.lower.pin for vector, pair in pairs.items()} == {"v(rfout)": -30, "v(xdut.d)": -30}


@pytest.mark.parametrize("failing, passing", [("v(xdut.d)", "v(rfout)"), ("v(rfout)", "v(xdut.d)")])
def test_ladder_runs_the_level_below_for_the_node_that_fails(fake_runs, tmp_path, failing, passing):
    offsets, runs = fake_runs
    offsets[(failing, -25.0)] = -2.0
    pairs = modelbench.settle_ladder(tmp_path, FIRST)
    assert runs == [[modelbench.twotone_job(-35.0), modelbench.twotone_job(-35.0, off=True)]]
    assert (pairs[failing].lower.pin, pairs[failing].upper.pin) == (-35, -30)
    assert pairs[passing].lower.pin == -30


def test_ladder_with_no_pair_fails_and_names_the_node(fake_runs, tmp_path):
    offsets, runs = fake_runs
    for level in tones.LADDER:
        offsets[("v(xdut.d)", level)] = (level + 40) * 0.8
    with pytest.raises(MeasurementError, match="at v\\(xdut.d\\): no pair of the ladder passes"):
        modelbench.settle_ladder(tmp_path, FIRST)
    assert [job[0][2]["level"] for job in runs] == ["-35", "-40"]


def test_off_records_follow_each_node_pair(fake_runs, tmp_path):
    offsets, _ = fake_runs
    offsets[("v(xdut.d)", -25.0)] = -2.0
    pairs = modelbench.settle_ladder(tmp_path, FIRST)
    # off records lie 2 dB under the on ones, but 4 dB under at D at -35 dBm, so an off record
    # at the wrong level shows
    offsets[("v(xdut.d)", -35.0)] = 4.0
    text = "sinker_ua = 265\ncore_ma = 7.8\n"
    figures = modelbench.transistor_figures(tmp_path, text, pairs)
    assert figures["transistor_iip3_pin_dbm"] == -30
    assert figures["transistor_iip3_d_pin_dbm"] == -35
    assert figures["sinker_gain_db"] == pytest.approx(2.0)
    assert figures["sinker_gain_d_db"] == pytest.approx(4.0)
    assert figures["transistor_iip3_d_off_dbm"] == pytest.approx(1.0)
    assert (figures["sinker_ua"], figures["core_ma"]) == (265, 7.8)
    assert figures["transistor_iip3_floor_db"] == pytest.approx(40.0)


def test_workers_follow_the_limit(monkeypatch):
    monkeypatch.delenv(modelbench.JOBS, raising=False)
    assert modelbench.workers(5) == 5
    monkeypatch.setenv(modelbench.JOBS, "3")
    assert modelbench.workers(5) == 3 and modelbench.workers(2) == 2
    for value in ("0", "three"):
        monkeypatch.setenv(modelbench.JOBS, value)
        with pytest.raises(MeasurementError, match=modelbench.JOBS):
            modelbench.workers(5)


# the transistor compression sweep, without ngspice

def _falling_gain(p1db):
    # 15 dB, falling 1 dB at p1db as a cubic does
    return lambda level: 15 + 20 * np.log10(1 - (1 - 10 ** (-1 / 20)) * 10 ** ((level - p1db) / 10))


@pytest.fixture
def fake_tones(monkeypatch):
    """Tone gains from a curve that a test sets, and the levels that were simulated."""
    curve = {"gain": _falling_gain(-9.0)}
    runs = []

    def simulate_all(run, jobs):
        for deck, outputs, defines in jobs:
            assert deck == "transistor_compression.sp"
            assert outputs == [modelbench._tone_record(float(defines["level"]))]
            runs.append(float(defines["level"]))
        return [""] * len(jobs)

    monkeypatch.setattr(modelbench, "simulate_all", simulate_all)
    monkeypatch.setattr(modelbench, "transistor_gain", lambda run, level: curve["gain"](level))
    return curve, runs


BATCHES = ((-30.0, -13.0, -11.0, -9.0), (-7.0, -5.0, -3.0), (-1.0, 1.0, 3.0))


def test_sweep_stops_at_the_batch_that_falls_1_db(fake_tones, tmp_path):
    curve, runs = fake_tones
    curve["gain"] = _falling_gain(-6.0)
    gains = modelbench.compression_sweep(tmp_path, batches=BATCHES)
    assert runs == [-30, -13, -11, -9, -7, -5, -3]
    assert sorted(gains) == runs
    # interpolated across 2 dB, a cubic's point comes out about 0.1 dB low
    assert fit.compression_point(list(gains), list(gains.values())) == pytest.approx(-6.1, abs=0.05)


def test_sweep_runs_no_level_twice(fake_tones, tmp_path):
    curve, runs = fake_tones
    curve["gain"] = _falling_gain(-10.0)
    gains = modelbench.compression_sweep(tmp_path, ran=BATCHES[0], batches=BATCHES)
    assert runs == []
    assert sorted(gains) == sorted(BATCHES[0])


def test_sweep_that_never_falls_1_db_fails(fake_tones, tmp_path):
    curve, runs = fake_tones
    curve["gain"] = _falling_gain(10.0)
    with pytest.raises(MeasurementError, match="less than 1 dB up to 3 dBm"):
        modelbench.compression_sweep(tmp_path, batches=BATCHES)
    assert len(runs) == sum(len(batch) for batch in BATCHES)


def test_sweep_with_a_garbled_gain_fails(fake_tones, tmp_path):
    curve, _ = fake_tones
    curve["gain"] = lambda level: np.nan if level == -11.0 else 15.0
    with pytest.raises(MeasurementError, match="NaN"):
        modelbench.compression_sweep(tmp_path, batches=BATCHES)


def test_transistor_gain_of_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="transistor_tone_-9.raw"):
        modelbench.transistor_gain(tmp_path, -9.0)


@pytest.mark.parametrize("steps, cycles", [(6250, 107.0), (6200, 107.0 * 6200 / 6250)])
def test_transistor_gain_of_a_known_tone(tmp_path, steps, cycles):
    # 2.14 GHz over 50 ns is exactly 107 periods, and 49.6 ns is not
    time = np.arange(steps + 1) * 8e-12
    amplitude = 10 ** ((15.0 - 10.0 + 10 * np.log10(2 * 50 * 1e-3)) / 20)
    write_raw(tmp_path / "transistor_tone_-10.raw",
              {"time": time, "v(rfout)": amplitude * np.cos(2 * np.pi * 2.14e9 * time + 0.4)})
    if cycles == int(cycles):
        assert modelbench.transistor_gain(tmp_path, -10.0) == pytest.approx(15.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="whole number of periods"):
            modelbench.transistor_gain(tmp_path, -10.0)
