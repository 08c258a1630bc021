"""ngspice run limits"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

DECK = """cpu limit
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran {step} {stop}
print mean(v(b))
quit
.endc
.end
"""


def test_short_run_returns_its_output(tmp_path, monkeypatch):
    print("a short run passes within its limit")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text, cpu = spicerun.run(DECK.format(step="1p", stop="10n"), "short", minutes=1)
    assert "mean(v(b))" in text
    assert cpu >= 0


def test_run_past_its_cpu_limit_fails(tmp_path, monkeypatch):
    print("a run past its processor time is stopped and fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spicerun.SimulationError, match="CPU minutes"):
        spicerun.run(DECK.format(step="0.01p", stop="1u"), "long", minutes=0.02)
