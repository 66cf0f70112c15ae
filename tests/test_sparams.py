import numpy as np
import pytest

from meisink import MeasurementError
from meisink.sparams import band_figures, delta, read_s2p, rollett_k, stability_figures

BAND = (1.9e9, 2.4e9)


def write_s2p(path, frequency, s):
    # same layout as ngspice's wrs2p
    lines = ["!2-port S-parameter file", "!Title: meas test", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for point, matrix in zip(frequency, s):
        cells = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f" {point:.9e}" + "".join(f" {c.real:.9e} {c.imag:.9e}" for c in cells))
    path.write_text("\n".join(lines) + "\n")
    return path


def matrices(s11, s21, s12, s22, count=1):
    count = max([count] + [np.size(value) for value in (s11, s21, s12, s22)])
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def db(value):
    return 20 * np.log10(np.abs(value))


# 3 dB matched pad

def test_pad_stability(tmp_path, cli):
    frequency = np.linspace(0.1e9, 10e9, 12)
    transfer = 10 ** (-3 / 20)
    s = matrices(0, transfer, transfer, 0, count=12)
    write_s2p(tmp_path / "pad.s2p", frequency, s)

    # loss L = 1/|S21|^2: |Delta| = 1/L and K = (L + 1/L) / 2
    loss = 1 / transfer**2
    code, figures, error = cli("stab", "pad.s2p", "--dir", tmp_path)
    assert code == 0, error
    assert figures["delta_max"] == pytest.approx(1 / loss, rel=1e-5)
    assert figures["k_min"] == pytest.approx((loss + 1 / loss) / 2, rel=1e-5)


def test_delta_sign_and_k():
    # S11 S22 and S12 S21 cancel, so a sign slip shows as |Delta| = 0.5
    s = matrices(0.5, 0.5, 0.5, 0.5)
    assert abs(delta(s)[0]) == pytest.approx(0, abs=1e-15)
    assert rollett_k(s)[0] == pytest.approx((1 - 0.25 - 0.25) / (2 * 0.25))

    s = matrices(0.5j, 2.0, 0.1, -0.5j)
    assert delta(s)[0] == pytest.approx(0.25 - 0.2)
    assert rollett_k(s)[0] == pytest.approx((1 - 0.25 - 0.25 + 0.05**2) / 0.4)


# frequency-dependent cases

def sloped(frequency, low_db, high_db):
    return 10 ** (np.interp(frequency, [1.9e9, 2.4e9], [low_db, high_db]) / 20)


@pytest.mark.parametrize("low_db, high_db", [(11.0, 14.0), (14.0, 11.0)])
def test_s21_worst_at_either_end(tmp_path, cli, low_db, high_db):
    frequency = np.linspace(1.8e9, 2.5e9, 15)
    s21 = sloped(frequency, low_db, high_db)
    s11 = sloped(frequency, -9.0, -7.0) if low_db < high_db else sloped(frequency, -7.0, -9.0)
    # out-of-band points far off, so including them shows
    s21[[0, -1]] = 0.1
    s11[[0, -1]] = 0.9
    s = matrices(s11 * np.exp(1j * frequency / 1e9), s21 * 1j, 0.01, 0.2)
    write_s2p(tmp_path / "amp.s2p", frequency, s)

    code, figures, error = cli("sp", "--dir", tmp_path, "amp.s2p")
    assert code == 0, error
    assert figures["s21_min_db"] == pytest.approx(11.0, abs=1e-4)
    assert figures["s21_window_db"] == pytest.approx(3.0, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-7.0, abs=1e-4)


def test_band_edges_inclusive():
    frequency = np.array([1.8e9, 1.9e9, 2.1e9, 2.4e9, 2.5e9])
    s21 = np.array([1.0, 3.0, 5.0, 4.0, 1.0])
    figures = band_figures(frequency, matrices(0.1, s21, 0.0, 0.1), BAND)
    assert figures["s21_min_db"] == pytest.approx(db(3.0))
    assert figures["s21_window_db"] == pytest.approx(db(5.0) - db(3.0))


def test_custom_band(tmp_path, cli):
    frequency = np.linspace(1e9, 3e9, 21)
    s21 = np.linspace(2.0, 6.0, 21)
    write_s2p(tmp_path / "ramp.s2p", frequency, matrices(0.1, s21, 0.01, 0.1))
    code, figures, error = cli("sp", "--dir", tmp_path, "ramp.s2p", "--band", "2e9", "2.5e9")
    assert code == 0, error
    assert figures["s21_min_db"] == pytest.approx(db(4.0), abs=1e-6)
    assert figures["s21_window_db"] == pytest.approx(db(5.0) - db(4.0), abs=1e-6)


@pytest.mark.parametrize("worst", [0, -1])
def test_stability_worst_point(worst):
    frequency = np.linspace(0.1e9, 10e9, 7)
    s12 = np.full(7, 0.05)
    s12[worst] = 0.3
    s11 = np.full(7, 0.3)
    s11[-1 - worst] = 0.8
    s = matrices(s11, 2.0, s12, 0.4)
    figures = stability_figures(frequency, s, (0.1e9, 10e9))

    # worst point: Delta = 0.3 * 0.4 - 0.3 * 2 = -0.48
    assert figures["k_min"] == pytest.approx((1 - 0.09 - 0.16 + 0.48**2) / (2 * 0.3 * 2.0))
    assert figures["delta_max"] == pytest.approx(0.48)


def test_tiny_s12_gives_finite_k():
    frequency = np.linspace(0.1e9, 10e9, 5)
    s = matrices(0.2, 3.0, 1e-150, 0.3, count=5)
    k_min = stability_figures(frequency, s, (0.1e9, 10e9))["k_min"]
    assert np.isfinite(k_min)
    assert k_min == pytest.approx((1 - 0.04 - 0.09 + 0.06**2) / (2 * 3e-150))


def test_zero_s12_fails(tmp_path, cli):
    frequency = np.linspace(0.1e9, 10e9, 5)
    s12 = np.array([1e-3, 1e-3, 0, 1e-3, 1e-3])
    with pytest.raises(MeasurementError, match="exactly zero"):
        stability_figures(frequency, matrices(0.2, 3.0, s12, 0.3), (0.1e9, 10e9))

    write_s2p(tmp_path / "zero.s2p", frequency, matrices(0.2, 3.0, s12, 0.3))
    code, figures, error = cli("stab", "--dir", tmp_path, "zero.s2p")
    assert code == 1 and figures == {}
    assert "zero.s2p" in error and "exactly zero" in error


# coverage and broken files

def test_band_not_covered(tmp_path, cli):
    frequency = np.linspace(2.0e9, 2.5e9, 11)
    write_s2p(tmp_path / "short.s2p", frequency, matrices(0.1, 3.0, 0.01, 0.1, count=11))
    code, figures, error = cli("sp", "--dir", tmp_path, "short.s2p")
    assert code == 1 and figures == {}
    assert "not the band" in error


def test_too_few_points_in_band(tmp_path):
    frequency = np.array([1e9, 2e9, 2.3e9, 3e9])
    write_s2p(tmp_path / "sparse.s2p", frequency, matrices(0.1, 3.0, 0.01, 0.1, count=4))
    frequency, s = read_s2p(tmp_path / "sparse.s2p")
    with pytest.raises(MeasurementError, match="2 points"):
        band_figures(frequency, s, BAND)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "empty file"),
        ("# Hz S RI R 50\n1.9e9 0.1 0 3 0 0.01 0\n2.4e9 0.1 0 3 0\n", "Touchstone"),
        ("# Hz S RI R 50\n1.9e9 0.1 0 3 0 0.01 0 0.1 zero\n", "Touchstone"),
    ],
    ids=["missing", "empty", "truncated", "garbled"],
)
def test_broken_touchstone(tmp_path, cli, text, message):
    path = tmp_path / "broken.s2p"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_s2p(path)
    code, figures, error = cli("sp", str(path))
    assert code == 1 and figures == {} and message in error


def test_signoff_dir_from_environment(tmp_path, cli, monkeypatch):
    frequency = np.linspace(1.9e9, 2.4e9, 3)
    write_s2p(tmp_path / "env.s2p", frequency, matrices(0.5, 10.0, 0.01, 0.1, count=3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, error = cli("sp", "env.s2p")
    assert code == 0, error
    assert figures == {"s21_min_db": 20.0, "s21_window_db": 0.0, "s11_max_db": pytest.approx(db(0.5), abs=1e-5)}
