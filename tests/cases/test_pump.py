"""Pump bench spur and the oscillator's largest gain"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
F_REF = 37.5e6
PERIOD = 1 / F_REF


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("pump_post", "benches/pump_post.py")
vco = load("vco_bench", "benches/vco.py")
GAIN = post.KVCO_HZ_PER_V


def times(cycles=2, start=2 * PERIOD):
    """Uneven time points over whole cycles, dense near each cycle's edges as a simulator leaves them."""
    parts = []
    for cycle in range(cycles):
        base = start + cycle * PERIOD
        parts += [base + np.linspace(0, 0.25, 40, endpoint=False) * PERIOD,
                  base + np.linspace(0.25, 0.30, 400, endpoint=False) * PERIOD,
                  base + np.linspace(0.30, 1.0, 90, endpoint=False) * PERIOD]
    return np.concatenate(parts + [[start + cycles * PERIOD]])


def ripple(t, harmonics):
    """0.83 V plus sines of the given {order: (peak volts, phase)}."""
    v = np.full_like(t, 0.83)
    for order, (amplitude, phase) in harmonics.items():
        v += amplitude * np.sin(2 * np.pi * order * F_REF * t + phase)
    return v


def closed_form(amplitude, order):
    return 20 * math.log10(GAIN * amplitude / (2 * order * F_REF))


def spur_of(t, v):
    amplitudes, drift = post.ripple(t, v)
    return post.spur_dbc(amplitudes), amplitudes, drift


def test_sine_spur_matches_closed_form():
    print("known sinusoidal ripple at the reference rate")
    t = times()
    (spur, order), amplitudes, _ = spur_of(t, ripple(t, {1: (50e-6, 0.4)}))
    assert order == 1
    assert amplitudes[0] == pytest.approx(50e-6, rel=2e-3)
    assert spur == pytest.approx(closed_form(50e-6, 1), abs=0.1)


def test_twice_the_ripple_is_six_db():
    print("twice the amplitude reads 6 dB higher")
    t = times()
    (low, _), _, _ = spur_of(t, ripple(t, {1: (50e-6, 1.1)}))
    (high, _), _, _ = spur_of(t, ripple(t, {1: (100e-6, 1.1)}))
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("harmonics, worst, amplitude", [
    ({1: (10e-6, 0.0), 3: (60e-6, 0.5)}, 3, 60e-6),
    ({1: (60e-6, 0.0), 3: (10e-6, 0.5)}, 1, 60e-6),
    ({2: (80e-6, 0.2), 5: (10e-6, 0.0)}, 2, 80e-6),
    ({2: (10e-6, 0.2), 5: (80e-6, 0.0)}, 5, 80e-6),
])
def test_largest_sideband_is_picked(harmonics, worst, amplitude):
    print(f"harmonics {sorted(harmonics)}, the larger sideband at {worst}")
    t = times()
    (spur, order), _, _ = spur_of(t, ripple(t, harmonics))
    assert order == worst
    assert spur == pytest.approx(closed_form(amplitude, worst), abs=0.1)


def test_sideband_order_of_amplitudes():
    print("largest sideband from amplitudes in either order")
    assert post.spur_dbc([1e-6, 6e-6])[1] == 2
    assert post.spur_dbc([6e-6, 1e-6])[1] == 1
    # a harmonic needs more amplitude than the fundamental for the same deviation
    assert post.spur_dbc([2e-6, 3e-6])[1] == 1


def test_straight_drift_is_removed():
    print("ripple on a straight drift")
    t = times(cycles=3)
    slope = 2e3
    clean = ripple(t, {1: (40e-6, 0.3)})
    (spur, _), _, drift = spur_of(t, clean + slope * (t - t[0]))
    assert drift == pytest.approx(slope, rel=1e-3)
    assert spur == pytest.approx(closed_form(40e-6, 1), abs=0.1)


def test_flat_record_fails():
    print("a record with no ripple")
    t = times()
    with pytest.raises(post.RecordError):
        spur_of(t, np.full_like(t, 0.83))


def test_part_cycle_fails():
    print("a record that does not span whole cycles")
    t = times()
    t = t[t < t[0] + 1.5 * PERIOD]
    with pytest.raises(post.RecordError):
        post.ripple(t, ripple(t, {1: (40e-6, 0.0)}))


def test_last_whole_cycles_are_taken():
    print("a record that starts part of a cycle early")
    t = times()
    early = np.concatenate([t[0] - np.linspace(0.3, 0.01, 30) * PERIOD, t])
    (spur, _), amplitudes, _ = spur_of(early, ripple(early, {1: (50e-6, 0.4)}))
    assert amplitudes[0] == pytest.approx(50e-6, rel=2e-3)
    assert spur == pytest.approx(closed_form(50e-6, 1), abs=0.1)


LOG = ("charge_aligned = -2.1e-15 from= 0 to= 2.62e-08\nstep_ps = 4.2e+01\n"
       "charge_step = 1.45e-15 from= 2.6667e-08 to= 5.29e-08\nskew_ps = 1.5e+01\n"
       "charge_locked = 2.0e-16 from= 8e-08 to= 1.33333e-07\n")


def write_run(folder, t, v, log=LOG):
    (folder / "vctrl.dat").write_text("".join(f" {a:.10e}  {b:.10e} \n" for a, b in zip(t, v)))
    (folder / "run.log").write_text(log)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pump_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    print("the script on a written record")
    t = times()
    write_run(tmp_path, t, ripple(t, {1: (50e-6, 0.4)}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["ref_spur_dbc"]) == pytest.approx(closed_form(50e-6, 1), abs=0.1)
    assert float(figures["kvco_used_mhz_per_v"]) == GAIN / 1e6
    assert float(figures["ripple_1_uv"]) == pytest.approx(50, rel=2e-3)
    assert float(figures["net_charge_fc"]) == pytest.approx(0.1)
    assert float(figures["zero_error_charge_fc"]) == pytest.approx(-2.1)

    # 1.35 fC over 27 ps is 50 uA, so 0.1 fC a cycle puts the zero 2 ps before the locked 15 ps
    assert float(figures["lock_phase_ps"]) == pytest.approx(13.0)


def test_missing_record_fails(tmp_path):
    print("no record")
    (tmp_path / "run.log").write_text("charge_locked = 1e-17\nskew_ps = 1\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ref_spur_dbc" not in done.stdout


@pytest.mark.parametrize("garble", ["word", "columns", "order", "short", "nan"])
def test_garbled_record_fails(tmp_path, garble):
    print(f"garbled record: {garble}")
    t = times()
    v = ripple(t, {1: (50e-6, 0.4)})
    write_run(tmp_path, t, v)
    lines = (tmp_path / "vctrl.dat").read_text().splitlines()
    if garble == "word":
        lines[100] = " 5.0e-08  ripple"
    elif garble == "columns":
        lines[100] += " 0.83"
    elif garble == "order":
        lines[100], lines[101] = lines[101], lines[100]
    elif garble == "short":
        lines = lines[:10]
    else:
        lines[100] = f" {t[100]:.10e}  nan"
    (tmp_path / "vctrl.dat").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ref_spur_dbc" not in done.stdout


@pytest.mark.parametrize("log", ["", "skew_ps = 1.5e+01\n", "charge_locked = failed\nskew_ps = 1\n",
                                 "charge_locked = 1e-17\ncharge_locked = 2e-17\nskew_ps = 1\n",
                                 LOG.replace("charge_aligned", "charge_lined"),
                                 LOG.replace("charge_aligned = -2.1e-15", "charge_aligned = failed"),
                                 LOG.replace("skew_ps = 1.5e+01", "skew_ps = nan"),
                                 LOG.replace("step_ps = 4.2e+01\n", ""),
                                 LOG.replace("charge_step", "charge_stop")])
def test_missing_charge_fails(tmp_path, log):
    print("the deck's log without one net charge")
    t = times()
    write_run(tmp_path, t, ripple(t, {1: (50e-6, 0.4)}), log)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ref_spur_dbc" not in done.stdout


@pytest.mark.parametrize("step, step_charge, skew, charge, lock, slope", [
    (-13e-12, 0.52e-15, -63e-12, -1.72e-15, -24.6e-12, 44.8e-6),
    (-63e-12, -1.72e-15, -13e-12, 0.52e-15, -24.6e-12, 44.8e-6),
    (30e-12, 0.6e-15, 10e-12, 0.5e-15, 0.0, 50e-6),
    (15e-12, 1e-16, 10e-12, -1e-16, 12e-12, 50e-6),
    (40e-12, 1e-15, 10e-12, 2e-15, -30e-12, 50e-6),
])
def test_lock_phase_from_the_settled_cycles(step, step_charge, skew, charge, lock, slope):
    print(f"second cycle {step * 1e12:+.0f} ps, locked {skew * 1e12:+.0f} ps with {charge * 1e15:+.2f} fC")
    found, used = post.lock_phase(step, step_charge, skew, charge)
    assert found == pytest.approx(lock, abs=0.1e-12)
    assert used == pytest.approx(slope, rel=1e-2)


def test_lock_phase_refuses_a_missing_number():
    print("a phase or charge that is not a number")
    for values in ((float("nan"), 0.0, 15e-12, 1e-16), (0.0, 0.0, 15e-12, float("inf"))):
        with pytest.raises(post.RecordError):
            post.lock_phase(*values)


# the oscillator's largest gain

def test_largest_slope_in_either_order():
    print("largest slope between neighbouring points, points in either order")
    points = [(0.65, 900.0), (0.75, 930.0), (0.85, 968.0), (0.95, 1000.0)]
    assert vco.largest_slope(points) == (pytest.approx(380.0), 0.75, 0.85)
    assert vco.largest_slope(points[::-1]) == (pytest.approx(380.0), 0.75, 0.85)
    steep_first = [(0.65, 900.0), (0.75, 945.0), (0.85, 975.0)]
    assert vco.largest_slope(steep_first) == (pytest.approx(450.0), 0.65, 0.75)
    assert vco.largest_slope(steep_first[::-1])[0] == pytest.approx(450.0)


def test_largest_slope_needs_points():
    print("a slope from too few or repeated points")
    with pytest.raises(vco.TableError):
        vco.largest_slope([(0.85, 750.0)])
    with pytest.raises(vco.TableError):
        vco.largest_slope([(0.85, 750.0), (0.85, 760.0)])
    with pytest.raises(vco.TableError):
        vco.largest_slope([(0.85, 750.0), (0.95, float("nan"))])


def test_steepest_band_in_either_order():
    print("band that rises most, bank in either direction")
    ends = [0.45, 1.25]
    table = {0: [500.0, 620.0], 1: [800.0, 1100.0], 2: [650.0, 820.0]}
    assert vco.steepest_band(ends, table) == (1, pytest.approx(375.0))
    flipped = {0: table[2], 1: table[0], 2: table[1]}
    assert vco.steepest_band(ends, flipped) == (2, pytest.approx(375.0))
