"""MASH twin against the RTL and the theory"""

import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

F_REF = 37.5e6
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "benches" / "cosim" / "modulator_tb.sv"
TOLERANCE_DB = 1.5


def schedule():
    """Mode words for each edge: spread, then held counts, integer mode and a return to spread."""
    stretches = [
        (3000, 1, 1, 600),
        (500, 1, 0, 600),
        (200, 0, 1, 600),
        (300, 1, 0, 137),
        (100, 1, 0, 1000),
        (400, 1, 1, 600),
    ]
    fractional, spread, hold = [], [], []
    for length, fraction_on, spread_on, held in stretches:
        fractional += [fraction_on] * length
        spread += [spread_on] * length
        hold += [held] * length
    return np.array(fractional), np.array(spread), np.array(hold)


def run_rtl(folder, fractional, spread, hold):
    """Trace p and the profile count after each edge in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = folder / "modulator_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "modulator_tb",
                            "-o", str(binary), str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not build.stderr.strip(), build.stderr

    # Pack {fractional, spread, hold} into one word an edge
    words = (fractional << 11) | (spread << 10) | hold
    stimulus = folder / "stimulus.hex"
    stimulus.write_text("".join(f"{word:03x}\n" for word in words))
    trace = folder / "trace.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+trace={trace}",
                           f"+edges={words.size}"], capture_output=True, text=True, timeout=300)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr
    assert "reset check passed" in done.stdout
    table = np.loadtxt(trace, dtype=np.int64, ndmin=2)
    assert table.shape == (words.size, 3), f"trace has shape {table.shape}"
    assert np.array_equal(table[:, 0], np.arange(words.size))
    return done.stdout, table[:, 1], table[:, 2]


def test_rtl_matches_model(tmp_path):
    fractional, spread, hold = schedule()
    output, p_rtl, count_rtl = run_rtl(tmp_path, fractional, spread, hold)
    twin = mash.run(fractional.size, fractional, spread, hold)

    # Compare edge by edge
    for name, rtl, model in (("count", count_rtl, twin["count"]), ("p", p_rtl, twin["p"])):
        wrong = np.flatnonzero(rtl != model)
        assert wrong.size == 0, f"{name} differs first at edge {wrong[0]}: RTL {rtl[wrong[0]]}, model {model[wrong[0]]}"
    print(f"RTL and model agree on {p_rtl.size} edges")

    # Check that the schedule reached every case
    assert np.all(p_rtl[3502:3702] == 4)
    assert np.any(p_rtl[3704:] != 4)
    assert count_rtl[:3000].min() == 0 and count_rtl[:3000].max() == 600
    assert np.all(count_rtl[3002:3500] == 600)
    assert np.all(count_rtl[3702:4000] == 137)
    assert np.all(count_rtl[4000:4100] == 600)
    assert count_rtl[4102:].min() < 400
    assert 0 <= p_rtl.min() <= 1 and 6 <= p_rtl.max() <= 7


def test_first_outputs_after_reset():
    # Two edges release reset and two bring the mode bits across. At edge 4 all three stages
    # are clear and F(600) is below 2^24, so y = 0. At edge 5 F(600) + F(599) carries out of
    # each stage, so y = 1 + 1 + 1.
    p = mash.run(6, fractional=1, spread=0, hold=600)["p"]
    assert list(p) == [4, 4, 4, 4, 3, 6]

    assert int(mash.fraction(600)) == 2**24 - 1 - 600 * 2771
    fractions = mash.fraction([600, 599])
    assert fractions.sum() >= 2**24 > fractions[0]


@pytest.mark.parametrize("held", [600, 300, 1])
def test_mean_modulus(held):
    twin = mash.run(100_000, fractional=1, spread=0, hold=held)
    expected = 19 + int(mash.fraction(held)) / 2**24
    mean = twin["modulus"][4:].mean()
    print(f"count {held}: mean modulus {mean:.7f}, expected {expected:.7f}")
    assert abs(mean - expected) < 1e-4


def test_mean_of_half():
    y = mash.mash(np.full(10_000, 2**23))
    assert abs(y.mean() - 0.5) < 1e-3
    assert np.all(mash.mash(np.zeros(100, dtype=np.int64)) == 0)


def test_long_run_is_fast():
    start = time.perf_counter()
    twin = mash.run(100_000)
    elapsed = time.perf_counter() - start
    print(f"100000 edges in {elapsed:.2f} s")
    assert twin["p"].size == 100_000
    assert elapsed < 5


def test_triangle_period():
    count = mash.run(5000, fractional=1, spread=1, hold=0)["count"]
    assert count.min() == 0 and count.max() == 600
    assert set(np.abs(np.diff(count[3:]))) == {1}

    # Peaks every 1200 cycles
    peaks = np.flatnonzero(count == 600)
    assert np.all(np.diff(peaks) == 1200)
    troughs = np.flatnonzero(count[3:] == 0)
    assert np.all(np.diff(troughs) == 1200)

    # Free-running profile from 0
    assert np.array_equal(count[3:], mash.triangle(count.size - 3))
    assert list(mash.triangle(1202)[[0, 600, 1199, 1200, 1201]]) == [0, 600, 1, 0, 1]


def test_integer_mode_is_twenty():
    for spread in (0, 1):
        twin = mash.run(5000, fractional=0, spread=spread)
        assert np.all(twin["modulus"] == 20)


def test_spread_range():
    twin = mash.run(20_000, fractional=1, spread=1)
    p = twin["p"][4:]
    assert p.min() == 0 and p.max() == 7
    assert twin["fraction"].min() == int(mash.fraction(600))


def test_psd_of_white_noise():
    # Uniform noise of one cycle's width has the flat PSD 1/(12 f_ref); one difference shapes it
    generator = np.random.default_rng(20)
    white = generator.uniform(-0.5, 0.5, 1 << 17)
    for order, sequence in ((0, white), (1, np.diff(white))):
        frequency, density = mash.ratio_psd(sequence, F_REF)
        expected = mash.theory_psd(frequency, F_REF, order)
        _, errors = mash.band_errors_db(frequency, density, expected, F_REF / 100, F_REF / 2)
        print(f"order {order}: worst band {np.abs(errors).max():.2f} dB")
        assert np.abs(errors).max() < 0.5
        _, doubled = mash.band_errors_db(frequency, density, 2 * expected, F_REF / 100, F_REF / 2)
        assert np.all(doubled < -2.5)


def test_mash_spectrum():
    fraction = int(mash.fraction(600))
    ratio = 19 + mash.mash(np.full(1 << 17, fraction))
    frequency, density = mash.ratio_psd(ratio, F_REF)
    low, high = F_REF / 100, F_REF / 2

    edges, errors = mash.band_errors_db(frequency, density, mash.theory_psd(frequency, F_REF), low, high)
    for start, stop, error in zip(edges[:-1], edges[1:], errors):
        print(f"{start / 1e6:7.3f} to {stop / 1e6:7.3f} MHz: {error:+.2f} dB")
    assert np.abs(errors).max() <= TOLERANCE_DB

    # The same check must reject the wrong exponent or scale
    _, fourth = mash.band_errors_db(frequency, density, mash.theory_psd(frequency, F_REF, 2), low, high)
    _, doubled = mash.band_errors_db(frequency, density, 2 * mash.theory_psd(frequency, F_REF), low, high)
    assert np.abs(fourth).max() > TOLERANCE_DB
    assert np.abs(doubled).max() > TOLERANCE_DB


@pytest.mark.parametrize("call", [
    lambda: mash.fraction(-1),
    lambda: mash.fraction(601),
    lambda: mash.fraction(2.5),
    lambda: mash.fraction("600"),
    lambda: mash.mash([2**24]),
    lambda: mash.mash([-1]),
    lambda: mash.mash([1.5]),
    lambda: mash.mash([np.nan]),
    lambda: mash.mash([]),
    lambda: mash.mash([[1, 2], [3, 4]]),
    lambda: mash.run(0),
    lambda: mash.run(10, fractional=2),
    lambda: mash.run(10, hold=1024),
    lambda: mash.run(10, spread=[1, 0]),
    lambda: mash.triangle(0),
    lambda: mash.ratio_psd(np.full(10_000, np.nan), F_REF),
    lambda: mash.ratio_psd(np.zeros(100), F_REF),
    lambda: mash.ratio_psd(np.zeros((2, 10_000)), F_REF),
    lambda: mash.ratio_psd(np.zeros(10_000), 0),
    lambda: mash.theory_psd([1e6], -1),
    lambda: mash.band_errors_db([1.0, 2.0], [1.0], [1.0, 1.0], 1, 2),
    lambda: mash.band_errors_db([1.0, 2.0], [1.0, 1.0], [1.0, 1.0], 3, 2),
    lambda: mash.band_errors_db([1.0, 2.0], [1.0, 1.0], [1.0, 1.0], 5, 9),
])
def test_garbled_input_raises(call):
    with pytest.raises((ValueError, TypeError)):
        call()
