import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meisink.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]


def run_module(*arguments, cwd=ROOT, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "meisink", *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=60,
    )


def noise_file(folder):
    frequency = np.linspace(1.9e9, 2.4e9, 6)
    inoise = np.full(6, 1e-9)
    write_raw(folder / "noise.raw", {"frequency": frequency, "inoise_spectrum": inoise},
              plotname="Noise Spectral Density Curves")


def test_module_prints_figure_lines(tmp_path):
    noise_file(tmp_path)
    result = run_module("noise", "noise.raw", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_max_db"
    expected = 10 * np.log10(1 + 1e-18 / (4 * 1.380649e-23 * 290 * 50))
    assert value == f"{expected:.6g}"
    assert result.stderr == ""


def test_dir_option_wins_over_environment(tmp_path):
    noise_file(tmp_path)
    result = run_module("noise", "--dir", tmp_path, "noise.raw", env={"SIGNOFF_DIR": "/nonexistent"})
    assert result.returncode == 0, result.stderr


def test_current_folder_is_the_default(tmp_path):
    noise_file(tmp_path)
    assert run_module("noise", "noise.raw", cwd=tmp_path).returncode == 0


def test_failure_prints_no_figure(tmp_path):
    result = run_module("noise", "--dir", tmp_path, "absent.raw")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "meisink noise:" in result.stderr and "no such file" in result.stderr


def test_usage_errors():
    result = run_module("tone", "--f", "2.14e9")
    assert result.returncode == 2 and result.stdout == ""
    assert "required" in result.stderr
    assert run_module().returncode == 2


def test_package_imports_no_plotting():
    code = (
        "import sys, meisink.cli, meisink.rawfile, meisink.sparams, meisink.noise, "
        "meisink.tones, meisink.wake; print('matplotlib' in sys.modules)"
    )
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.strip() == "False", result.stderr
