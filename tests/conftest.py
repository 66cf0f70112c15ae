import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def ngspice():
    """Run a deck from tests/cases in a folder on one thread.

    ``replace`` maps deck text to the text that stands in for it.
    """

    def run(case, folder, replace=None):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")

        text = (CASES / case).read_text()
        for old, new in (replace or {}).items():
            assert old in text, f"{old!r} not in {case}"
            text = text.replace(old, new)
        (folder / case).write_text(text)

        result = subprocess.run(
            ["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=60
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return folder

    return run


@pytest.fixture
def cli(monkeypatch, capsys):
    """Run ``python3 -m meisink`` in process: returns (exit code, figures, stderr)."""
    from meisink.cli import main

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def run(*argv):
        code = main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        return code, _figures(captured.out), captured.err

    return run


def _figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(value)
    return values
