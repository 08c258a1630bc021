"""Logic in ngspice through d_cosim, and the lock-time runner"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import lock_time  # noqa: E402
import logic_trace as measure  # noqa: E402
import modulus_log  # noqa: E402
from model import mash  # noqa: E402
from model import params as corner_params  # noqa: E402

sys.path.append(str(ROOT / "benches"))
import loop  # noqa: E402

DECK = ROOT / "benches" / "cosim" / "logic_smoke.sp"
VVP = ROOT / "build" / "rtl" / "sscg_logic.vvp"
FOLDER = ROOT / "build" / "cosim"
T_REF = 1 / 37.5e6
FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator", "error", "Error", "aborted")

# Reference edges of the smoke deck fall at (k - 1/2) periods; reset falls 0.2 periods in
CLOSED_EDGE = 6
SMOKE_BAND = 17
RESET_FALL = 0.2 * T_REF

# step rises before edge 201, the wrapper writes on it and the profile register takes it on edge 202
HELD_EDGE = 202
HELD_COUNT = 600


def smoke():
    for tool in ("make", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    done = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert VVP.is_file(), f"make rtl left no {VVP}"
    found = re.findall(r'(?im)^\.model\s.*\bsim_args\s*=\s*\[\s*"([^"]+)"', DECK.read_text())
    assert len(found) == 1 and (FOLDER / found[0]).resolve() == VVP.resolve(), found
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in ("logic.log", "modulus.log"):
        (FOLDER / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=FOLDER, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice ran the logic smoke deck past 120 s")
    text = done.stdout + done.stderr
    (FOLDER / "logic_smoke.out").write_text(text)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}"
    for failure in FAILURES:
        assert failure not in text, f"ngspice reported '{failure}'"
    return measure.read_logic_log(FOLDER / "logic.log"), modulus_log.read(FOLDER / "modulus.log")


def test_smoke_deck_starts_closed():
    rows, _ = smoke()
    print(f"{len(rows)} output changes logged")

    # Known outputs from reset, in the idle state
    first = rows[0]
    assert first["time"] < 5e-9
    assert (first["bias_en"], first["settle"], first["preset"], first["loop_en"]) == (0, 1, 1, 0)
    assert (first["band"], first["p"], first["trim"]) == (16, 4, 32)

    # Loop closed on the written band at the sixth reference edge
    closed = next(row for row in rows if row["loop_en"] == 1)
    edge = (CLOSED_EDGE - 0.5) * T_REF
    print(f"loop closed at {closed['time'] * 1e9:.1f} ns, edge {CLOSED_EDGE} at {edge * 1e9:.1f} ns")
    assert edge < closed["time"] < edge + 2e-9
    assert (closed["preset"], closed["settle"], closed["band"]) == (0, 0, SMOKE_BAND)

    # fb in step with the reference locks after four windows
    locked = next(row for row in rows if row["locked"] == 1)
    windows = (locked["time"] - closed["time"]) / T_REF / 32
    print(f"locked {windows:.2f} windows after the loop closed")
    assert 4 <= windows < 4.3
    assert all(row["cal_fail"] == 0 and row["band"] == SMOKE_BAND for row in rows if row["time"] >= closed["time"])


def test_smoke_deck_holds_the_profile():
    rows, log = smoke()

    # Integer until the profile register takes the held count, then the MASH edge for edge
    released = log["time"] > RESET_FALL
    held = log["time"][released] > (HELD_EDGE - 0.5) * T_REF
    print(f"{np.count_nonzero(held)} fb edges after the profile write")
    assert np.count_nonzero(held) >= 120
    assert np.all(log["modulus"][released][~held] == 20)
    twin = mash.run(held.size, fractional=held.astype(int), spread=0, hold=HELD_COUNT)
    wrong = np.flatnonzero(twin["p"] != log["p"][released])
    assert wrong.size == 0, f"p differs from the model first at edge {wrong[0]} after reset"
    mean = log["modulus"][released][held][2:].mean()
    expected = 19 + int(mash.fraction(HELD_COUNT)) / 2**24
    print(f"mean modulus {mean:.4f} held at {HELD_COUNT}, {expected:.4f} expected")
    assert abs(mean - expected) < 0.02
    assert all(row["locked"] == 1 for row in rows if row["time"] > HELD_EDGE * T_REF)


def test_lock_time_runner(tmp_path):
    cycle = lock_time.lock_cycle(corner_params.plan(), folder=tmp_path)
    print(f"plan values lock at cycle {cycle}")

    # Bias, preset, six counts and four lock windows come first
    assert 32 + 64 + 6 * 72 + 4 * 32 < cycle < 720


def test_lock_time_runner_fails_on_cal_fail(tmp_path):
    params = corner_params.plan()
    params["band_table"]["freq_hz"] = (0.6 * np.asarray(params["band_table"]["freq_hz"])).tolist()
    with pytest.raises(RuntimeError, match="cal_fail"):
        lock_time.lock_cycle(params, folder=tmp_path)


def test_lock_time_runner_fails_without_lock(tmp_path):
    with pytest.raises(ValueError, match="never rises"):
        lock_time.lock_cycle(corner_params.plan(), folder=tmp_path, limit=300)


def test_lock_time_runner_missing_params(tmp_path):
    with pytest.raises(FileNotFoundError):
        lock_time.lock_cycle(tmp_path / "absent.json", folder=tmp_path)


def test_loop_deck_bridges_the_side(tmp_path, monkeypatch):
    print("checking that the loop deck takes the wrapper's last output to the node side through a kit buffer")
    wrapper = (ROOT / "benches" / "cosim" / "sscg_logic_cosim.sv").read_text()
    assert re.search(r"(?m)^\s*assign outputs = \{deck, !deck\[22\], trim_side\};", wrapper)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop.shutil, "copyfile", lambda source, target: None)
    text, nodes = loop.logic_block(11, 20e-9, 50e-9)
    joined = re.sub(r"\n\+", " ", text)

    # Last output bit, through a bridge and a kit buffer, to the node side
    outputs = re.search(r"(?m)^alogic \[[^\]]*\]\s+\[([^\]]*)\]", joined)[1].split()
    assert outputs[-2:] == ["dbias_off", "dside"]
    bridged, analog = re.search(r"(?m)^aback \[([^\]]*)\]\s+\[([^\]]*)\]\s+toanalog", joined).groups()
    assert dict(zip(bridged.split(), analog.split()))["dside"] == "vside"
    assert f"Xdrive_side vside 0 0 drv drv side {loop.KIT_BUFFER}" in text
    assert nodes["side"] == "side"
