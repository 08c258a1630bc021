"""Waveform measurement checks"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

PERIOD = 1 / 750e6
REF_PERIOD = 1 / 37.5e6


def square(duty_percent, cycles=20, delay=0.1e-9, edge=40e-12, points=200):
    """Trapezoid clock between 0 and 1.8 V with a known duty at the half-supply level."""
    high = duty_percent / 100 * PERIOD
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        start = delay + cycle * PERIOD
        corners_t += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        corners_v += [0.0, 1.8, 1.8, 0.0]
    t = np.linspace(0, delay + cycles * PERIOD, cycles * points)
    return t, np.interp(t, corners_t, corners_v)


# edge detection

def test_sine_crossings():
    phase = 0.7
    t = np.linspace(0, 10 * PERIOD, 5000)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD + phase)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    first_rise = (2 * np.pi - phase) / (2 * np.pi) * PERIOD
    assert rises[0] == pytest.approx(first_rise, abs=1e-3 * PERIOD)
    assert falls[0] == pytest.approx(first_rise - PERIOD / 2, abs=1e-3 * PERIOD)
    assert np.allclose(measure.periods(rises), PERIOD, rtol=1e-4)

    # above mid-level the rising crossing moves later by asin(1/3)
    late = measure.crossings(t, v, 1.2, "rise")
    assert late[0] == pytest.approx(first_rise + np.arcsin(1 / 3) / (2 * np.pi) * PERIOD, abs=1e-3 * PERIOD)
    print(f"sine: first rise {rises[0] * 1e12:.2f} ps")


def test_square_crossings():
    t, v = square(50, delay=0.3e-9)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises.size == 20 and falls.size == 20
    assert np.allclose(rises, 0.3e-9 + PERIOD * np.arange(20), atol=0.1e-12)
    assert np.allclose(falls, rises + PERIOD / 2, atol=0.1e-12)
    assert np.allclose(measure.periods(falls), PERIOD, atol=0.1e-12)


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    assert np.allclose(measure.crossings(t, [0, 1, 1, 2, 0], 1, "rise"), [1])
    assert np.allclose(measure.crossings(t, [0, 1, 1, 2, 0], 1, "fall"), [3.5])


def test_duty_and_its_inverse():
    t, v = square(30)
    assert measure.duty(t, v, 0.9) == pytest.approx(30, abs=0.05)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(70, abs=0.05)
    t, v = square(50)
    assert measure.duty(t, v, 0.9) == pytest.approx(50, abs=0.05)


def test_duty_needs_a_whole_period():
    t, v = square(30, cycles=1)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.9)
    with pytest.raises(ValueError):
        measure.duty(t, np.zeros_like(t), 0.9)


# jitter

def test_tie_of_sinusoidal_phase_modulation():
    amplitude = 7e-12
    index = np.arange(20000)
    modulation = amplitude * np.sin(2 * np.pi * index / 200 + 0.3)
    edges = index * PERIOD + modulation
    assert measure.tie_pp(edges) == pytest.approx(2 * amplitude, rel=0.02)
    assert measure.tie_pp(edges, PERIOD) == pytest.approx(2 * amplitude, rel=0.02)
    assert np.max(np.abs(measure.tie(edges) - modulation)) < 0.02 * amplitude


def test_tie_of_a_phase_jump():
    jump = 20e-12
    index = np.arange(1000)
    edges = 5e-9 + index * PERIOD + jump * (index >= 500)
    assert measure.tie_pp(edges) == pytest.approx(jump, rel=0.02)
    assert measure.tie_pp(edges, PERIOD) == pytest.approx(jump, rel=1e-6)
    errors = measure.tie(edges, PERIOD)
    assert errors[-1] - errors[0] == pytest.approx(jump, rel=1e-6)


def test_tie_with_a_wrong_period_ramps():
    edges = np.arange(100) * PERIOD
    assert measure.tie_pp(edges, PERIOD * 1.001) == pytest.approx(99 * PERIOD * 0.001, rel=1e-6)
    assert measure.tie_pp(edges) < 1e-18


# phase detector errors

def edge_trains(errors, extra_ref=0):
    ref = 10e-9 + REF_PERIOD * np.arange(len(errors) + extra_ref)
    return ref, ref[:len(errors)] + np.asarray(errors)


@pytest.mark.parametrize("offset", [50e-12, -80e-12])
def test_phase_error_sign(offset):
    ref, fb = edge_trains(np.full(40, offset))
    ref_times, errors = measure.phase_errors(ref, fb)
    assert np.allclose(ref_times, ref)
    assert np.allclose(errors, offset, atol=1e-15)


def test_phase_error_pairs_to_the_nearest_edge():
    ref, fb = edge_trains([0.3 * REF_PERIOD, -0.3 * REF_PERIOD, 0.45 * REF_PERIOD])
    ref_times, errors = measure.phase_errors(ref, fb)
    assert np.allclose(errors, [0.3 * REF_PERIOD, -0.3 * REF_PERIOD, 0.45 * REF_PERIOD])
    assert np.allclose(ref_times, ref)

    # past half a period the next reference edge is nearer, and beyond the record there is none
    ref, fb = edge_trains([0.3 * REF_PERIOD, 0.6 * REF_PERIOD])
    ref_times, errors = measure.phase_errors(ref, fb)
    assert ref_times.size == 1 and errors[0] == pytest.approx(0.3 * REF_PERIOD)
    ref, fb = edge_trains([0.0, 0.0, 0.0, 0.6 * REF_PERIOD], extra_ref=2)
    _, errors = measure.phase_errors(ref, fb)
    assert errors[-1] == pytest.approx(-0.4 * REF_PERIOD)


@pytest.mark.parametrize("early, late", [(-80e-12, 50e-12), (50e-12, -80e-12), (80e-12, -50e-12),
                                         (-50e-12, 80e-12)])
def test_lock_error_takes_the_largest_magnitude(early, late):
    errors = np.full(100, 10e-12)
    errors[20] = 400e-12
    errors[100 - 32] = early
    errors[-1] = late
    ref, fb = edge_trains(errors)
    assert measure.lock_error(ref, fb, 32) == pytest.approx(80e-12, abs=1e-15)


def test_lock_error_window_ends_at_the_last_paired_edge():
    errors = np.full(40, 20e-12)
    errors[5] = -300e-12
    ref, fb = edge_trains(errors, extra_ref=1)
    assert measure.lock_error(ref, fb, 32) == pytest.approx(20e-12, abs=1e-15)
    assert measure.lock_error(ref, fb, 35) == pytest.approx(300e-12, abs=1e-15)


def test_lock_error_fails_short_or_slipping():
    ref, fb = edge_trains(np.full(20, 10e-12))
    with pytest.raises(ValueError):
        measure.lock_error(ref, fb, 32)
    ref, fb = edge_trains(np.full(60, 10e-12))
    with pytest.raises(ValueError):
        measure.lock_error(ref, np.delete(fb, 50), 32)
    with pytest.raises(ValueError):
        measure.lock_error(ref, [], 32)


# supply power

def test_supply_power_constant():
    t = np.linspace(0, 1e-6, 101)
    current = np.full_like(t, -2e-3)
    assert measure.supply_power(t, current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(3.6e-3, rel=1e-9)
    assert measure.supply_power(t, -current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(-3.6e-3, rel=1e-9)


def test_supply_power_ramp():
    t = np.linspace(0, 1e-6, 7)
    current = -4e-3 * t / 1e-6
    assert measure.supply_power(t, current, 1.8, 0.25e-6, 0.75e-6) == pytest.approx(3.6e-3, rel=1e-9)
    assert measure.supply_power(t, current, 1.8, 0.0, 0.5e-6) == pytest.approx(1.8e-3, rel=1e-9)
    assert measure.supply_power(t, current, np.full_like(t, 1.71), 0.5e-6, 1e-6) == pytest.approx(5.13e-3, rel=1e-9)


def test_supply_power_window_outside_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.supply_power(t, -np.ones_like(t), 1.8, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.supply_power(t, -np.ones_like(t), 1.8, 0.6e-6, 0.5e-6)


# bad input

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_bad_waveforms_fail(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rise")
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.supply_power(t, v, 1.8, 0, 0.5)


def test_bad_edges_fail():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    for edges in ([], [1.0], [1.0, np.nan, 3.0], [2.0, 1.0, 3.0]):
        with pytest.raises(ValueError):
            measure.periods(edges)
        with pytest.raises(ValueError):
            measure.tie(edges)
    with pytest.raises(ValueError):
        measure.tie([1.0, 2.0])
    with pytest.raises(ValueError):
        measure.tie([1.0, 2.0, 3.0], period=-1)
    with pytest.raises(ValueError):
        measure.phase_errors([1.0], [1.0])


# wrdata files

WAVES = {"v(clk)": lambda t: np.sin(t * 1e9), "v(out)": lambda t: np.cos(t * 1e9), "i(vdd)": lambda t: -1e-3 - t}


def write_wrdata(path, single, names=False, rows=50):
    t = np.linspace(0, 1e-9, rows)
    columns = [t] if single else []
    header = ["time"] if single else []
    for name, wave in WAVES.items():
        columns += [wave(t)] if single else [t, wave(t)]
        header += [name] if single else ["time", name]
    lines = [" ".join(f"{value:.8e}" for value in row) for row in np.column_stack(columns)]
    if names:
        lines.insert(0, " ".join(header))
    path.write_text("\n".join(lines) + "\n")
    return t


@pytest.mark.parametrize("single", [False, True])
@pytest.mark.parametrize("names", [False, True])
def test_read_wrdata_layouts(tmp_path, single, names):
    path = tmp_path / "wave.txt"
    t = write_wrdata(path, single, names)
    data = measure.read_wrdata(path, list(WAVES))
    for name, wave in WAVES.items():
        assert np.allclose(data[name][0], t, rtol=1e-7)
        assert np.allclose(data[name][1], wave(t), rtol=1e-7, atol=1e-12)


def test_read_wrdata_bad_files(tmp_path):
    path = tmp_path / "wave.txt"
    write_wrdata(path, single=False)
    good = path.read_text().split("\n")
    cases = {
        "truncated": "\n".join(good[:20]) + "\n" + good[20][:40],
        "garbled": "\n".join(good[:10] + ["0.0 1.0 abc 2.0 3.0 4.0"] + good[11:]),
        "empty": "",
        "header_only": "time v(clk) time v(out) time i(vdd)\n",
        "backwards": "\n".join(good[:10] + [good[12], good[11]] + good[13:]),
        "nan": "\n".join(good[:10] + [" ".join(["nan"] * 6)] + good[11:]),
    }
    for name, text in cases.items():
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_wrdata(path, list(WAVES))
        print(f"rejected {name}")

    # a file for other vectors, or with them in another order
    write_wrdata(path, single=False)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(clk)", "v(out)"])
    write_wrdata(path, single=True, names=True)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(out)", "v(clk)", "i(vdd)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "missing.txt", list(WAVES))


def test_read_wrdata_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "rc.sp"
    deck.write_text("\n".join([
        "rc clock", "vdd a 0 pulse(0 1.8 1n 50p 50p 1.283n 2.666n)", "r1 a b 1k", "c1 b 0 100f",
        ".control", "set num_threads=1", "tran 5p 12n",
        "wrdata pairs.txt v(a) v(b) i(vdd)", "set wr_singlescale", "set wr_vecnames",
        "wrdata single.txt v(a) v(b) i(vdd)", ".endc", ".end"]) + "\n")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    names = ["v(a)", "v(b)", "i(vdd)"]
    pairs = measure.read_wrdata(tmp_path / "pairs.txt", names)
    single = measure.read_wrdata(tmp_path / "single.txt", names)
    for name in names:
        assert np.array_equal(pairs[name][0], single[name][0])
        assert np.array_equal(pairs[name][1], single[name][1])

    # the pulse is high 1.333 ns of every 2.666 ns and the source delivers the charging current
    t, v = pairs["v(a)"]
    assert measure.duty(t, v, 0.9) == pytest.approx(50, abs=0.2)
    assert np.allclose(measure.periods(measure.crossings(t, v, 0.9, "rise")), 2.666e-9, rtol=1e-4)
    t, current = pairs["i(vdd)"]
    assert measure.supply_power(t, current, 1.8, 1e-9, 1.1e-9) > 0


# Static offset, start tail and ramp error

def test_settled_offset_is_the_window_mean():
    print("checking the mean of a window that follows a 1 ns start")
    errors = np.concatenate([np.full(16, 1e-9), np.full(8, 30e-12), np.full(8, 50e-12)])
    assert measure.settled_offset(errors, 16, 32) == pytest.approx(40e-12, abs=1e-18)
    assert measure.settled_offset(-errors, 16, 32) == pytest.approx(-40e-12, abs=1e-18)


def test_settled_offset_rejects_a_missing_cycle_and_a_bad_window():
    errors = np.full(32, 20e-12)
    errors[20] = np.nan
    with pytest.raises(ValueError):
        measure.settled_offset(errors, 16, 32)
    assert measure.settled_offset(errors, 0, 16) == pytest.approx(20e-12)
    for start, stop in ((16, 16), (-1, 10), (20, 40)):
        with pytest.raises(ValueError):
            measure.settled_offset(np.zeros(32), start, stop)


def exponential_response(cycles=64, tau=30.0):
    index = np.arange(cycles)
    return np.where(index < 4, 1.0 - index / 4, -0.3 * np.exp(-(index - 4) / tau))


def test_tail_bound_scales_with_the_start_distance():
    print("checking the tail left by a start 10 ps and 20 ps off its settled error")
    response = exponential_response()
    largest = 0.3 * np.exp(-28 / 30)
    assert measure.tail_bound(50e-12, 40e-12, response, 32, 64) == pytest.approx(10e-12 * largest, rel=1e-9)
    assert measure.tail_bound(20e-12, 40e-12, response, 32, 64) == pytest.approx(20e-12 * largest, rel=1e-9)
    earlier = measure.tail_bound(50e-12, 40e-12, response, 8, 64)
    assert earlier == pytest.approx(10e-12 * 0.3 * np.exp(-4 / 30), rel=1e-9)


def test_tail_bound_rejects_a_garbled_response():
    response = exponential_response()
    with pytest.raises(ValueError):
        measure.tail_bound(50e-12, 40e-12, 2 * response, 32, 64)
    with pytest.raises(ValueError):
        measure.tail_bound(50e-12, 40e-12, response, 32, 80)
    with pytest.raises(ValueError):
        measure.tail_bound(np.nan, 40e-12, response, 32, 64)
    bad = response.copy()
    bad[40] = np.inf
    with pytest.raises(ValueError):
        measure.tail_bound(50e-12, 40e-12, bad, 32, 64)


def test_divider_residual_counts_cycles_ahead():
    print("checking the divider's lead over an ideal 19.5 divider")
    moduli = np.array([19, 20, 19, 20, 19, 20])
    residual = measure.divider_residual(moduli, np.full(6, 19.5))
    assert residual == pytest.approx([0, -0.5, 0, -0.5, 0, -0.5])
    assert measure.divider_residual(np.array([21, 21, 20]), np.full(3, 20.0)) == pytest.approx([0, 1, 2])


def test_divider_residual_rejects_garbled_moduli():
    with pytest.raises(ValueError):
        measure.divider_residual([20, 20.5, 20], [20, 20, 20])
    with pytest.raises(ValueError):
        measure.divider_residual([20, 20], [20, 20, 20])
    with pytest.raises(ValueError):
        measure.divider_residual([20, np.nan], [20, 20])
    with pytest.raises(ValueError):
        measure.divider_residual([20, 20], [0.5, 20])


def test_ramp_error_takes_out_the_offset_and_the_model_share():
    print("checking a -30 ps ramp error over a 20 ps offset, with and without a model share of +8 ps")
    errors = 20e-12 + np.where(np.arange(96) >= 32, -30e-12, 0.0)
    assert measure.ramp_error(errors, 48, 96, 20e-12) == pytest.approx(-30e-12, abs=1e-18)
    assert measure.ramp_error(errors, 48, 96, 20e-12, 8e-12) == pytest.approx(-38e-12, abs=1e-18)
    rising = 20e-12 + np.where(np.arange(96) >= 32, 30e-12, 0.0)
    assert measure.ramp_error(rising, 48, 96, 20e-12, -8e-12) == pytest.approx(38e-12, abs=1e-18)
    assert measure.ramp_error(errors, 16, 48, 20e-12) == pytest.approx(-15e-12, abs=1e-18)


def test_ramp_error_rejects_garbled_records():
    errors = np.zeros(64)
    with pytest.raises(ValueError):
        measure.ramp_error(errors, 32, 64, np.nan)
    with pytest.raises(ValueError):
        measure.ramp_error(errors, 32, 64, 0.0, np.inf)
    with pytest.raises(ValueError):
        measure.ramp_error(errors, 32, 80, 0.0)
    errors[40] = np.nan
    with pytest.raises(ValueError):
        measure.ramp_error(errors, 32, 64, 0.0)


def test_fitted_settled_error_finds_the_constant_under_a_tail():
    cycles = np.arange(200.0)
    errors = -12e-12 + 30e-12 * np.exp(-(cycles - 80) / 36.0)
    settled, tau, left = measure.fitted_settled_error(errors, 80)
    assert settled == pytest.approx(-12e-12, abs=0.05e-12)
    assert tau == pytest.approx(36.0, rel=0.01)
    assert left == pytest.approx(30e-12 * np.exp(-119 / 36.0), rel=0.02)


def test_fitted_settled_error_keeps_the_sign_of_a_falling_tail():
    cycles = np.arange(200.0)
    errors = 20e-12 - 40e-12 * np.exp(-(cycles - 80) / 50.0)
    settled, _, left = measure.fitted_settled_error(errors, 80)
    assert settled == pytest.approx(20e-12, abs=0.1e-12)
    assert left < 0


def test_fitted_settled_error_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        measure.fitted_settled_error(np.zeros(90), 80)
    errors = np.zeros(200)
    errors[150] = np.nan
    with pytest.raises(ValueError):
        measure.fitted_settled_error(errors, 80)
