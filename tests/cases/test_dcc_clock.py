"""Corrector clock bench: missed cycles, swing edges, the reference's drift, the record"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1.333333e-9
SUPPLY = 1.8

sys.path.insert(0, str(ROOT / "benches"))
import dcc_clock_post as post  # noqa: E402


def clock(cycles, duty=0.5, delay=0.0, start=0.0, step=10e-12, skip=(), runt=(), extra=()):
    """Square wave of cycles periods with 30 ps edges; skipped cycles stay low, runt cycles reach half."""
    t = np.arange(start, start + cycles * PERIOD, step)
    v = np.zeros_like(t)
    for index in range(cycles):
        if index in skip:
            continue
        rise = start + delay + index * PERIOD
        fall = rise + duty * PERIOD
        high = 0.5 * SUPPLY if index in runt else SUPPLY
        shape = np.clip((t - rise) / 30e-12, 0, 1) * np.clip((fall + 30e-12 - t) / 30e-12, 0, 1)
        v = np.maximum(v, high * shape)
        if index in extra:
            v = np.where((t > rise + 0.2 * PERIOD) & (t < rise + 0.3 * PERIOD), 0.0, v)
    return t, v


def count(out, cycles=12, start=2 * PERIOD):
    rises = start + PERIOD * np.arange(cycles + 1)
    edges = post.swing_edges(*out, 0.2 * SUPPLY, 0.8 * SUPPLY)
    return post.missed_cycles(rises, *edges)


def test_clean_clock_misses_nothing_at_any_lag():
    for delay in (0.1e-9, 0.7e-9, 1.25e-9, 1.9e-9):
        print(f"a clean clock {delay * 1e12:.0f} ps behind its input")
        assert count(clock(16, delay=delay, duty=0.45)) == 0


def test_each_missing_cycle_counts():
    print("two cycles held low, then one at half swing")
    assert count(clock(16, delay=0.4e-9, skip=(3, 7))) == 2
    assert count(clock(16, delay=0.4e-9, runt=(5,))) == 1
    assert count(clock(16, delay=0.4e-9, skip=range(2, 16, 2))) == 6


def test_extra_pulse_counts():
    print("a cycle split in two by a notch")
    assert count(clock(16, delay=0.4e-9, extra=(4,))) == 1


def test_dead_output_counts_every_cycle():
    print("an output stuck low and one stuck high")
    t = np.arange(0, 16 * PERIOD, 10e-12)
    assert count((t, np.zeros_like(t))) == 12
    assert count((t, np.full_like(t, SUPPLY))) == 12


def test_swing_edges_alternate_and_follow_direction():
    print("a clock and its inverse give swapped edges")
    t, v = clock(6, delay=0.2e-9, duty=0.3)
    rises, falls = post.swing_edges(t, v, 0.2 * SUPPLY, 0.8 * SUPPLY)
    assert rises.size == 6 and falls.size == 6
    assert np.all(falls - rises == pytest.approx(0.3 * PERIOD, abs=2e-12))
    inverted = post.swing_edges(t, SUPPLY - v, 0.2 * SUPPLY, 0.8 * SUPPLY)
    assert inverted[0] == pytest.approx(falls[:inverted[0].size], abs=2e-12)


def test_lag_wraps_on_the_circle():
    print("edges either side of the input's rise average near it, not half a period away")
    rises = PERIOD * np.arange(5)
    edges = np.concatenate([rises[:2] + 0.01 * PERIOD, rises[2:4] - 0.01 * PERIOD])
    assert min(post.lag(rises, edges), 1 - post.lag(rises, edges)) < 0.02
    assert post.lag(rises, np.array([])) is None


def test_input_must_toggle():
    print("an input that stops, and one at twice the period")
    t, v = clock(20)
    assert post.input_rises(t, v, SUPPLY / 2, (0, 20 * PERIOD)).size == 20
    with pytest.raises(post.RecordError):
        post.input_rises(t, np.where(t > 5 * PERIOD, 0, v), SUPPLY / 2, (0, 20 * PERIOD))
    with pytest.raises(post.RecordError):
        post.input_rises(t, clock(20, skip=range(1, 20, 2))[1], SUPPLY / 2, (0, 20 * PERIOD))


def test_drift_reads_the_average_and_its_sign():
    print("a 3 mV step under 5 mV of ripple, up and down")
    t = np.arange(0, 100e-9, 5e-12)
    ripple = 5e-3 * np.sin(2 * np.pi * t / PERIOD)
    step = np.where(t > 70e-9, 3e-3, 0.0)
    assert post.drift(t, 0.8 + ripple + step, 90e-9) == pytest.approx(3e-3, abs=2e-4)
    assert post.drift(t, 0.8 + ripple - step, 90e-9) == pytest.approx(-3e-3, abs=2e-4)
    assert post.drift(t, 0.8 + ripple, 90e-9) == pytest.approx(0, abs=2e-4)
    with pytest.raises(post.RecordError):
        post.drift(t, 0.8 + ripple, 10e-9)


def record(cases=None, supply=SUPPLY, seconds=50.0):
    if cases is None:
        cases = [(duty, code) for duty in post.DUTIES for code in post.CODES]
    lines = ["Circuit: dcc_clock"]
    lines += [f"clock_case {duty} {code} {1e-8 + 3e-8 * index:.4e} {3e-8 + 3e-8 * index:.4e}"
              for index, (duty, code) in enumerate(cases)]
    if supply is not None:
        lines.append(f"supply {supply}")
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    return "\n".join(lines) + "\n"


def test_record_reads_every_case():
    print("six cases read back in order")
    cases = post.read_cases(record())
    assert [(duty, code) for duty, code, _, _ in cases] == [(d, c) for d in post.DUTIES for c in post.CODES]


def test_record_missing_or_garbled_fails():
    print("a missing case, a doubled one, an unknown code and a garbled line")
    full = [(duty, code) for duty in post.DUTIES for code in post.CODES]
    for cases in (full[:-1], full[:-1] + full[:1], full[:-1] + [("0.58", 5)]):
        with pytest.raises(post.RecordError):
            post.read_cases(record(cases))
    with pytest.raises(post.RecordError):
        post.read_cases(record() + "clock_case 0.42 zero 1e-8 2e-8\n")
    with pytest.raises(post.RecordError):
        post.figures(record(supply=None), {})
