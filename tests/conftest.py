"""Shared test helpers"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def run_ngspice():
    """Return a function that runs a deck in ngspice batch mode and returns the rawfile path."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, directory, filetype="binary"):
        directory = Path(directory)
        directory.mkdir(parents=True, exist_ok=True)

        # Set the format here, since a .spiceinit in the working directory
        # is read instead of the one in the home directory
        (directory / ".spiceinit").write_text(f"set filetype={filetype}\n")
        raw = directory / f"{Path(deck).stem}.raw"
        print(f"running ngspice on {Path(deck).name}, {filetype} rawfile")
        result = subprocess.run(
            [program, "-b", "-r", str(raw), str(CASES / deck)],
            cwd=directory,
            capture_output=True,
            text=True,
            timeout=120,
        )
        if result.returncode != 0 or not raw.exists():
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return raw

    return run
