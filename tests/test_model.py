import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meisink import fit, tones
from meisink.noise import noise_figure_db
from meisink.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
KNOWN = {"rin": 50.0, "lin": 6e-9, "cin": 0.9e-12, "gm": 0.06, "rd": 300.0, "cd": 0.6e-12, "ld": 8e-9}
FOLLOWER = {"af": 0.85, "rout": 20.0, "cout": 10e-12}
F1, F2 = 2.135e9, 2.145e9


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("model") / "meisink.osdi"
    result = subprocess.run(
        ["openvaf", str(ROOT / "model/meisink.va"), "-o", str(target)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.fixture
def model(ngspice, osdi, tmp_path):
    def run(**parameters):
        shutil.copyfile(osdi, tmp_path / "meisink.osdi")
        replace = {}
        for name, value in parameters.items():
            old = next(word for word in _card_words() if word.startswith(f"{name}="))
            replace[f" {old}"] = f" {name}={value}"
        return ngspice("model_known.sp", tmp_path, replace)
    return run


def _card_words():
    text = (ROOT / "tests/cases/model_known.sp").read_text()
    card = text.split(".model", 1)[1].split(".param", 1)[0]
    return card.replace("+", " ").split()


def _expected_gain(frequency):
    load = 1 / (1 / 50 + 2j * np.pi * frequency * 150e-15)
    return (
        fit.control_transfer(frequency, KNOWN)
        * -fit.drain_gain(frequency, KNOWN)
        * fit.output_transfer(frequency, FOLLOWER, load)
    )


def _two_tone(folder, pin=-30):
    plot = read_raw(folder / "model_twotone.raw")
    return tones.two_tone(np.real(plot.vector("time")), np.real(plot.vector("v(rfout)")), F1, F2, pin, 50)


def test_gain_equals_its_parameters(model):
    folder = model()
    plot = read_raw(folder / "model_ac.raw")
    frequency = np.real(plot.vector("frequency"))
    gain = np.asarray(plot.vector("v(rfout)"))
    expected = _expected_gain(frequency)
    assert 20 * np.log10(np.abs(gain)) == pytest.approx(20 * np.log10(np.abs(expected)), abs=0.01)
    # twice the transconductance is 6 dB more
    doubled = model(gm="120m")
    gain_doubled = np.asarray(read_raw(doubled / "model_ac.raw").vector("v(rfout)"))
    assert 20 * np.log10(np.abs(gain_doubled / gain)) == pytest.approx(6.02, abs=0.01)


def test_no_cubic_gives_no_im3(model):
    # what is left is the transient's own floor at reltol 1e-5, about -96 dBc
    record = _two_tone(model())
    assert record.fundamental_dbm - record.im3_dbm > 80


@pytest.mark.parametrize("c3", ["-0.8", "0.8"])
def test_core_cubic_gives_its_intercept(model, c3):
    record = _two_tone(model(c3=c3))
    # the control voltage reaches 4 / (3 |c3|) squared at the intercept
    control = abs(fit.control_transfer(np.array([F1, F2]), KNOWN)).min()
    expected = 10 * np.log10((4 / (3 * 0.8)) / control**2 / (8 * 50) / 1e-3)
    assert record.iip3_dbm == pytest.approx(expected, abs=0.3)


def test_follower_cubic_sign_matters(model):
    # the core and follower terms add when their signs agree and cancel in part when not
    # b3 puts the follower's intercept near the core's, about 8 dBm
    same = _two_tone(model(c3="-0.8", b3="-0.0013"))
    opposite = _two_tone(model(c3="-0.8", b3="0.0013"))
    assert opposite.iip3_dbm - same.iip3_dbm > 3


def test_input_noise_gives_its_noise_figure(model):
    en2 = 8e-19
    folder = model(en2=en2)
    plot = read_raw(folder / "model_noise.raw")
    nf_db = noise_figure_db(plot.vector("inoise_spectrum"))
    assert nf_db == pytest.approx(np.full(nf_db.size, 10 * np.log10(1 + en2 / (4 * 1.380649e-23 * 290 * 50))), abs=0.01)


def test_all_pass_moves_the_phase_alone(model):
    # alone, the core's cubic keeps its intercept through the all-pass
    plain = _two_tone(model(c3="-0.8"))
    lagged = _two_tone(model(c3="-0.8", tc3="1e-10"))
    assert lagged.iip3_dbm == pytest.approx(plain.iip3_dbm, abs=0.1)
    # beside the follower's cubic, a half-turn lag turns addition into cancellation
    same = _two_tone(model(c3="-0.8", b3="-0.0013"))
    turned = _two_tone(model(c3="-0.8", tc3="1e-8", b3="-0.0013"))
    assert turned.iip3_dbm - same.iip3_dbm > 3
