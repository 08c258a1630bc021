"""Corrector bench: duty from the output waveform, the worst trimmed input, the record"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1 / 750e6
SUPPLY = 1.8
EDGE = 50e-12


sys.path.insert(0, str(ROOT / "benches"))
import dcc_post as post  # noqa: E402


def pulses(duties, start=0.1e-9, points=60):
    """Trapezoid clock, one cycle for each duty, rising at the start of each period."""
    t, v = [], []
    for index, duty in enumerate(duties):
        base = start + index * PERIOD
        corners = [base, base + EDGE, base + duty * PERIOD, base + duty * PERIOD + EDGE]
        for left, right, low, high in [(base, corners[1], 0, SUPPLY), (corners[1], corners[2], SUPPLY, SUPPLY),
                                       (corners[2], corners[3], SUPPLY, 0), (corners[3], base + PERIOD, 0, 0)]:
            span = np.linspace(left, right, points // 4, endpoint=False)
            t.append(span)
            v.append(low + (high - low) * (span - left) / (right - left))
    return np.concatenate(t), np.concatenate(v)


def record(finals=None, codes=range(64), supply=SUPPLY, seconds=42.0):
    """Deck output with a trim result per input and one sweep window per code."""
    finals = finals or {"0.42": (55, 0), "0.58": (9, 0), "0.50": (31, 0)}
    lines = ["Circuit: dcc"]
    for duty, (code, failed) in finals.items():
        lines.append(f"trim_final {duty} {code} {failed} 1.0E-08 2.0E-08")
    for code in codes:
        start = 30e-9 + code * PERIOD
        lines.append(f"sweep_code {code} {start:.6E} {start + PERIOD:.6E}")
    if supply is not None:
        lines.append(f"supply {supply}")
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    return "\n".join(lines) + "\n"


def test_known_duty_and_swapped_edges():
    print("pulses of 40% and 55% duty, then the same wave inverted")
    t, v = pulses([0.40] * 5 + [0.55] * 5)
    ends, duties = post.cycle_duties(t, v, SUPPLY / 2)
    assert duties[:4] == pytest.approx(0.40, abs=1e-4)
    assert duties[5:9] == pytest.approx(0.55, abs=1e-4)
    ends, inverted = post.cycle_duties(t, SUPPLY - v, SUPPLY / 2)
    assert inverted[1:4] == pytest.approx(0.60, abs=1e-4)


def test_window_takes_cycles_that_fall_inside():
    print("a window over the falls of the last five cycles of ten")
    t, v = pulses([0.30] * 5 + [0.60] * 5)
    ends, duties = post.cycle_duties(t, v, SUPPLY / 2)
    value = post.window_duty(ends, duties, (5 * PERIOD, 9.5 * PERIOD))
    assert value == pytest.approx(60.0, abs=0.01)
    with pytest.raises(post.RecordError):
        post.window_duty(ends, duties, (20 * PERIOD, 21 * PERIOD))


@pytest.mark.parametrize("position", range(3))
def test_worst_input_in_each_position(position):
    print(f"the worst trimmed duty at position {position}")
    values = [50.2, 49.7, 50.4]
    values[position] = 48.1
    assert post.worst(values) == 48.1
    values[position] = 51.9
    assert post.worst(values) == 51.9


@pytest.mark.parametrize("values", [[48.9, 51.5, 50.0], [51.5, 48.9, 50.0]])
def test_worst_is_furthest_from_half_either_side(values):
    print(f"worst of {values}")
    assert post.worst(values) == 51.5


def test_figures_from_a_known_sweep():
    print("a sweep whose steps are 0.3% with one of 0.6% between codes 40 and 41")
    curve = 0.40 + 0.003 * np.arange(64)
    curve[41:] += 0.003
    first = 10e-9
    lead_t, lead_v = pulses([0.5] * 8, start=first - PERIOD)
    t_trim, v_trim = pulses([0.503] * 7 + [0.5] * 8, start=first)
    trim_end = first + 15 * PERIOD
    sweep_start = 30e-9
    t_sweep, v_sweep = pulses(list(curve) + [0.5], start=sweep_start)
    t = np.concatenate([lead_t[lead_t < first], t_trim, t_sweep[t_sweep > trim_end]])
    v = np.concatenate([lead_v[lead_t < first], v_trim, v_sweep[t_sweep > trim_end]])
    text = record().replace("1.0E-08 2.0E-08", f"{first:.6E} {first + 7 * PERIOD:.6E}")
    lines = [line for line in text.splitlines() if not line.startswith("sweep_code")]
    for code in range(64):
        start = sweep_start + code * PERIOD
        lines.append(f"sweep_code {code} {start - 0.2e-9:.6E} {start + PERIOD - 0.2e-9:.6E}")
    results = post.figures(post.read_record("\n".join(lines)), (t, v))
    assert results["duty_pct"] == pytest.approx(50.3, abs=0.01)
    assert results["step_max_pct"] == pytest.approx(0.6, abs=0.01)
    assert results["step_mean_pct"] == pytest.approx(0.3 * 64 / 63, abs=0.01)
    assert results["range_high_pct"] == pytest.approx(100 * curve[63] - 50, abs=0.01)
    assert results["range_low_pct"] == pytest.approx(-10.0, abs=0.01)
    assert results["cpu_minutes"] == pytest.approx(0.7)


@pytest.mark.parametrize("broken", ["no_input", "short_sweep", "no_supply", "no_time", "garbled"])
def test_broken_record_fails(broken):
    print(f"a record with {broken.replace('_', ' ')}")
    text = {
        "no_input": record(finals={"0.42": (55, 0), "0.50": (31, 0)}),
        "short_sweep": record(codes=range(63)),
        "no_supply": record(supply=None),
        "no_time": record(seconds=None),
        "garbled": record().replace("trim_final 0.58 9 0", "trim_final 0.58 nine 0"),
    }[broken]
    with pytest.raises(post.RecordError):
        post.read_record(text)


def test_missing_files_fail(tmp_path):
    print("post script in an empty folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "duty" not in done.stdout
