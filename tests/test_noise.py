import math

import numpy as np
import pytest

from meisink import MeasurementError, RawFileError
from meisink.noise import BOLTZMANN, T0, nf_max_db, noise_figure_db
from meisink.rawfile import read_raw, write_raw

SOURCE_NOISE = 4 * BOLTZMANN * T0 * 50


def test_source_noise_doubled_is_3db():
    # input noise equal to the source's own gives F = 2
    assert noise_figure_db(math.sqrt(SOURCE_NOISE)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise_figure_db(0.0) == 0
    assert noise_figure_db(math.sqrt(SOURCE_NOISE * 2), rs=100) == pytest.approx(3.0103, abs=1e-4)


def test_worst_point_in_band_either_end():
    # 1.8 to 2.5 GHz, the end points outside the band and noisier still
    frequency = np.linspace(1.8e9, 2.5e9, 8)
    rising = np.sqrt(SOURCE_NOISE) * np.linspace(0.5, 1.2, 8)
    expected = noise_figure_db(rising[6])

    assert nf_max_db(frequency, rising, (1.9e9, 2.4e9)) == pytest.approx(expected, abs=1e-12)
    assert nf_max_db(frequency, rising[::-1], (1.9e9, 2.4e9)) == pytest.approx(expected, abs=1e-12)


def test_band_not_covered():
    frequency = np.linspace(2.0e9, 2.4e9, 5)
    with pytest.raises(MeasurementError, match="not the band"):
        nf_max_db(frequency, np.ones(5) * 1e-9, (1.9e9, 2.4e9))


@pytest.mark.parametrize("celsius", [27, 85])
def test_pad_from_ngspice(ngspice, tmp_path, cli, celsius):
    folder = ngspice("meas_pad_noise.sp", tmp_path, replace={".temp 27": f".temp {celsius}"})

    loss = 10 ** (3 / 10)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)

    code, figures, error = cli("noise", "meas_pad_noise.raw", "--dir", folder)
    assert code == 0, error
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.05)


def test_cli_failures(tmp_path, cli):
    frequency = np.linspace(1.9e9, 2.4e9, 6)
    write_raw(tmp_path / "other.raw", {"frequency": frequency, "onoise_spectrum": np.ones(6)},
              plotname="Noise Spectral Density Curves")
    (tmp_path / "empty.raw").write_text("")

    for name, message in (
        ("other.raw", "no vector 'inoise_spectrum'"),
        ("empty.raw", "empty file"),
        ("absent.raw", "no such file"),
    ):
        code, figures, error = cli("noise", "--dir", tmp_path, name)
        assert code == 1 and figures == {}
        assert message in error


def test_cut_header(tmp_path):
    (tmp_path / "cut.raw").write_bytes(b"Title: x\nPlotname: Noise\nFlags: real\nNo. Var")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "cut.raw")
