"""Modulator in ngspice through d_cosim"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

import modulus_log  # noqa: E402
from model import mash  # noqa: E402

DECK = ROOT / "benches" / "cosim" / "smoke.sp"
VVP = ROOT / "build" / "rtl" / "modulator.vvp"
FOLDER = ROOT / "build" / "cosim"
T_REF = 1 / 37.5e6

# Source times in the smoke deck, in reference periods
RESET_RELEASE = 4.5
FRACTIONAL_ON = 40.5

# ngspice exits with 0, or never finishes, when the vvp cannot be loaded
FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator", "error", "Error", "aborted")


def build():
    """Compile the d_cosim object, failing if the tools or the result are missing."""
    for tool in ("make", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    done = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert VVP.is_file(), f"make rtl left no {VVP}"


def simulate(deck, folder):
    """Run a deck in folder and return the modulus log and the p bits as sampled by the DAC bridges."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True, exist_ok=True)

    # Check the vvp before ngspice can hang on it
    found = re.findall(r'(?im)^\.model\s.*\bsim_args\s*=\s*\[\s*"([^"]+)"', deck.read_text())
    if len(found) != 1:
        raise ValueError(f"{deck} names {len(found)} d_cosim objects, expected 1")
    if not (folder / found[0]).is_file():
        raise FileNotFoundError(f"d_cosim object {folder / found[0]} is missing; run make rtl")

    for name in ("modulus.log", "smoke.dat"):
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=120)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran {deck} past 120 s") from None
    text = done.stdout + done.stderr
    (folder / "smoke.out").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode}")
    for failure in FAILURES:
        if failure in text:
            raise RuntimeError(f"ngspice reported '{failure}'; see {folder / 'smoke.out'}")
    log = modulus_log.read(folder / "modulus.log")
    table = np.loadtxt(folder / "smoke.dat", ndmin=2)
    if table.shape[1] != 8:
        raise RuntimeError(f"smoke.dat has {table.shape[1]} columns, expected 8")
    return log, table


def sample_p(table, times):
    """p from the four DAC outputs (p3 first) at the given times."""
    time = table[:, 0]
    if times.max() > time[-1]:
        raise ValueError("sample time past the end of the run")
    bits = [np.interp(times, time, table[:, column]) > 0.9 for column in (1, 3, 5, 7)]
    return 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]


def test_smoke_deck_follows_model():
    build()
    log, table = simulate(DECK, FOLDER)
    cycles = log["cycle"].size
    print(f"{cycles} fb edges logged")
    assert cycles >= 440

    # The DAC outputs half a cycle after each edge must show the logged p
    sampled = sample_p(table, log["time"] + T_REF / 2)
    wrong = np.flatnonzero(sampled != log["p"])
    assert wrong.size == 0, f"DAC shows {sampled[wrong[0]]} at cycle {log['cycle'][wrong[0]]}, log {log['p'][wrong[0]]}"

    # Held in reset, then integer mode
    released = log["time"] > RESET_RELEASE * T_REF
    assert np.all(log["p"][~released] == 4)
    fractional = log["time"][released] > FRACTIONAL_ON * T_REF
    assert np.count_nonzero(~fractional) >= 30
    assert np.all(log["modulus"][released][: np.count_nonzero(~fractional)] == 20)

    # Fractional with the count held at 600, edge for edge
    twin = mash.run(fractional.size, fractional=fractional.astype(int), spread=0, hold=600)
    wrong = np.flatnonzero(twin["p"] != log["p"][released])
    assert wrong.size == 0, f"p differs from the model first at edge {wrong[0]} after reset"
    mean = log["modulus"][released][fractional][2:].mean()
    print(f"mean modulus {mean:.4f} over {np.count_nonzero(fractional) - 2} fractional edges")
    assert abs(mean - (19 + int(mash.fraction(600)) / 2**24)) < 0.02


def test_missing_vvp_fails(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text(DECK.read_text().replace("../rtl/modulator.vvp", str(tmp_path / "absent.vvp")))
    assert str(tmp_path / "absent.vvp") in deck.read_text()
    with pytest.raises(FileNotFoundError, match="absent.vvp"):
        simulate(deck, tmp_path)


def test_log_reader(tmp_path):
    good = tmp_path / "good.log"
    good.write_text(f"{modulus_log.HEADER}\n1 164 4 20\n2 26831 3 19\n3 53497 7 23\n")
    log = modulus_log.read(good)
    assert list(log["p"]) == [4, 3, 7]
    assert list(log["modulus"]) == [20, 19, 23]
    assert log["time"][1] == pytest.approx(26.831e-9)


@pytest.mark.parametrize("text", [
    "",
    "1 164 4 20\n",
    f"{modulus_log.HEADER}\n",
    f"{modulus_log.HEADER}\n1 164 4\n",
    f"{modulus_log.HEADER}\n1 164 four 20\n",
    f"{modulus_log.HEADER}\n1 164 4 21\n",
    f"{modulus_log.HEADER}\n1 164 4 20\n3 26831 3 19\n",
    f"{modulus_log.HEADER}\n1 164 4 20\n2 164 3 19\n",
])
def test_log_reader_rejects_garbled(tmp_path, text):
    path = tmp_path / "modulus.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        modulus_log.read(path)


def test_log_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        modulus_log.read(tmp_path / "modulus.log")
