"""Logic through Verilator's lint and a Yosys synthesis"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def test_lint_and_synthesis_are_clean():
    for tool in ("make", "verilator", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    done = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    log = (ROOT / "build" / "lint" / "yosys.log").read_text()
    print(log.splitlines()[-1] if log else "empty Yosys log")

    # Yosys prints its own warnings with this prefix; ABC's notes are not Yosys warnings
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert not warnings, warnings[:5]
    assert "Found and reported 0 problems" in log
