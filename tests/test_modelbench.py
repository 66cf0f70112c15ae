from pathlib import Path

import pytest

from meisink import MeasurementError
from meisink import modelbench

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
    with pytest.raises(MeasurementError, match="no sink_ma"):
        modelbench.printed(text, "sink_ma")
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


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
