import numpy as np
import pytest

from meisink import MeasurementError, RawFileError
from meisink.rawfile import read_raw, write_raw


@pytest.fixture(scope="module")
def spice_files(ngspice, tmp_path_factory):
    return ngspice("meas_raw_reader.sp", tmp_path_factory.mktemp("raw"))


# files written by ngspice

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_real_transient(spice_files, form):
    plot = read_raw(spice_files / f"meas_tran_{form}.raw")

    assert plot.name == "Transient Analysis"
    assert plot.flags == ("real",)
    assert plot.names[0] == "time"
    assert sorted(plot.names) == ["i(v1)", "time", "v(half)", "v(in)", "v(lp)"]
    time = plot["time"]
    assert time.dtype == float and time[0] == 0 and time[-1] == pytest.approx(2e-6)
    assert np.all(np.diff(time) > 0)

    source = np.sin(2 * np.pi * 1e6 * time)
    np.testing.assert_allclose(plot["v(in)"], source, atol=1e-9)
    np.testing.assert_allclose(plot["V(HALF)"], source / 2, atol=1e-9)
    assert "I(V1)" in plot and "v(nothing)" not in plot


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_complex_ac(spice_files, form):
    plot = read_raw(spice_files / f"meas_ac_{form}.raw")

    assert plot.name == "AC Analysis"
    assert plot.is_complex
    frequency = plot["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)

    low_pass = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    np.testing.assert_allclose(plot["v(lp)"], low_pass, rtol=1e-9)
    np.testing.assert_allclose(plot["v(half)"], 0.5, rtol=1e-9)
    assert np.iscomplexobj(plot["v(lp)"])


def test_binary_and_ascii_agree(spice_files):
    binary = read_raw(spice_files / "meas_tran_binary.raw")
    ascii_plot = read_raw(spice_files / "meas_tran_ascii.raw")
    for name in binary.names:
        np.testing.assert_allclose(ascii_plot[name], binary[name], rtol=1e-14, atol=1e-300)


def test_first_plot_only(spice_files, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes(
        (spice_files / "meas_tran_binary.raw").read_bytes()
        + (spice_files / "meas_ac_binary.raw").read_bytes()
    )
    plot = read_raw(both)
    assert plot.name == "Transient Analysis"
    assert "frequency" not in plot


def test_truncated_spice_file(spice_files, tmp_path):
    for form in ("binary", "ascii"):
        whole = (spice_files / f"meas_tran_{form}.raw").read_bytes()
        cut = tmp_path / f"cut_{form}.raw"
        cut.write_bytes(whole[: len(whole) - 200])
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(cut)


# files written here

@pytest.mark.parametrize("form", [False, True], ids=["binary", "ascii"])
def test_write_round_trip(tmp_path, form):
    rng = np.random.default_rng(7)
    frequency = np.linspace(1e9, 3e9, 9)
    gain = rng.normal(size=9) + 1j * rng.normal(size=9)
    path = tmp_path / "round.raw"
    write_raw(path, {"frequency": frequency, "v(out)": gain}, plotname="AC Analysis", ascii=form)

    plot = read_raw(path)
    np.testing.assert_allclose(plot["frequency"], frequency, rtol=1e-15)
    np.testing.assert_allclose(plot["V(out)"], gain, rtol=1e-14)


def test_missing_vector_is_reported(tmp_path):
    path = tmp_path / "one.raw"
    write_raw(path, {"time": np.arange(3.0), "v(out)": np.ones(3)})
    with pytest.raises(RawFileError, match="no vector 'v\\(rfout\\)'"):
        read_raw(path).vector("v(rfout)")


HEADER = """Title: hand made
Date: Thu Jan  1 00:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
"""

VALUES = """Values:
 0\t0.0
\t1.0

 1\t1.0e-9
\t2.0

 2\t2.0e-9
\t3.0

"""


BROKEN = {
    "empty": ("", "empty"),
    "blank": ("\n\n  \n", "empty"),
    "garbled count": (HEADER.replace("No. Points: 3", "No. Points: three") + VALUES, "No. Points"),
    "garbled line": (HEADER.replace("Flags: real", "Flags real") + VALUES, "garbled header"),
    "binary junk": ("\x00\x17\x9c\xff\n" + HEADER + VALUES, "garbled header"),
    "no data marker": (HEADER, "header ends"),
    "header cut": (HEADER[:70], "header ends"),
    "no variables": (
        HEADER.replace("No. Variables: 2", "No. Variables: 0").split("Variables:\n")[0]
        + "Variables:\n" + VALUES,
        "no variables",
    ),
    "variable missing": (HEADER.replace("\t1\tv(out)\tvoltage\n", "") + VALUES, "variable 1"),
    "no points": (HEADER.replace("No. Points: 3", "No. Points: 0") + "Values:\n", "no points"),
    "no flags": (HEADER.replace("Flags: real\n", "") + VALUES, "Flags"),
    "truncated": (HEADER + VALUES[:-12], "truncated, 2 of 3 points"),
    "unparsable": (HEADER + VALUES.replace("2.0e-9", "2.0e-9x"), "unparsable"),
    "bad index": (HEADER + VALUES.replace(" 1\t", " 7\t"), "point 1 has index '7'"),
    "nan": (HEADER + VALUES.replace("\t2.0\n", "\tnan\n"), "nan in v\\(out\\) at point 1"),
    "infinite": (HEADER + VALUES.replace("\t3.0\n", "\tinf\n"), "inf in v\\(out\\) at point 2"),
    "complex without pair": (HEADER.replace("Flags: real", "Flags: complex") + VALUES, "unparsable"),
}


# each broken case differs from this good one in one place
def test_hand_made_reference(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(HEADER + VALUES)
    plot = read_raw(path)
    np.testing.assert_array_equal(plot["time"], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(plot["v(out)"], [1, 2, 3])


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_ascii(tmp_path, case):
    text, message = BROKEN[case]
    path = tmp_path / "broken.raw"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_broken_binary(tmp_path):
    path = tmp_path / "binary.raw"
    write_raw(path, {"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.array([1.0, np.nan, 3.0])})
    with pytest.raises(RawFileError, match="nan in v\\(out\\) at point 1"):
        read_raw(path)

    write_raw(path, {"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.array([1.0, 2.0, 3.0])})
    whole = path.read_bytes()
    path.write_bytes(whole[:-1])
    with pytest.raises(RawFileError, match="truncated, 2 of 3 points"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_error_is_the_package_error():
    assert issubclass(RawFileError, MeasurementError)
