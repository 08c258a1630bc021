"""Corrector code sweep: settled duty of each code, steps, stopped codes, the record"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1 / 750e6
SUPPLY = 1.8
EDGE = 30e-12
HOLD = 4
SPAN = (64 * HOLD + 3) * PERIOD
START = 0.1e-9
DELAY = 0.25 * PERIOD

sys.path.insert(0, str(ROOT / "benches"))
import dcc_sweep_post as post  # noqa: E402


def wave(edges, stop):
    """Clock with 30 ps ramps through the given (time, level) edges, from low."""
    t, v = [0.0], [0.0]
    for time, level in edges:
        t += [time - EDGE / 2, time + EDGE / 2]
        v += [v[-1], level]
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def change_time(index, code):
    """When the deck changes to a code: 0.15 periods after the restorer rises for even codes, 0.05 before for odd."""
    rise = START + index * SPAN + (code * HOLD + 2) * PERIOD
    return rise + (0.15 if code % 2 == 0 else -0.05) * PERIOD


def sweep(curves, stopped=()):
    """Record and waveforms of a sweep whose settled duties follow curves, one for each input.

    The first cycle after each change is 1% high and the last one before an odd code's change 0.5%
    low, as the deck's first and last cycles may be. Stopped (input, code) pairs hold the pin high.
    """
    cycles = len(post.INPUTS) * (64 * HOLD + 3) + 4
    rises = START + PERIOD * np.arange(cycles)
    duty = np.full(cycles, 0.5)
    high = np.zeros(cycles, dtype=bool)
    lines = [f"hold {HOLD}"]
    for index, name in enumerate(post.INPUTS):
        first = index * (64 * HOLD + 3) + 2
        for code in range(64):
            cycle = first + code * HOLD
            duty[cycle:cycle + HOLD] = curves[index][code] / 100
            duty[cycle] += 0.01
            if code < 63 and code % 2 == 0:
                duty[cycle + HOLD - 1] -= 0.005
            high[cycle:cycle + HOLD] = (name, code) in stopped
            lines.append(f"sweep_code {name} {code} {change_time(index, code):.6E}")
        lines.append(f"sweep_end {name} {START + (index + 1) * SPAN + 0.15 * PERIOD:.6E}")
    lines += [f"supply {SUPPLY}", "Total analysis time (seconds) = 120"]

    stop = rises[-1] + PERIOD
    din = wave([edge for rise in rises for edge in ((rise, SUPPLY), (rise + 0.5 * PERIOD, 0.0))], stop)
    clk_edges = []
    for rise, value, held in zip(rises + DELAY, duty, high):
        if held:
            if not clk_edges or clk_edges[-1][1] != SUPPLY:
                clk_edges.append((rise, SUPPLY))
            continue
        if not clk_edges or clk_edges[-1][1] != SUPPLY:
            clk_edges.append((rise, SUPPLY))
        clk_edges.append((rise + value * PERIOD, 0.0))
    clk = wave(clk_edges, stop)
    return "\n".join(lines) + "\n", {"din": din, "clk": clk}


def curves():
    codes = np.arange(64)
    low = 30 + 0.4 * codes
    middle = 36 + 0.45 * codes
    middle[41:] += 0.25
    high = 44 + 0.42 * codes
    high[11:] -= 0.52
    return [low, middle, high]


def test_settled_steps_and_range():
    print("known curves with a 0.7% step at code 41 and a -0.1% step at code 11, unsettled first cycles")
    low, middle, high = curves()
    text, waves = sweep([low, middle, high])
    results = post.figures(post.read_record(text), waves, post.hold_cycles(text))
    assert results["step_max_pct"] == pytest.approx(0.70, abs=0.01)
    assert results["step_min_pct"] == pytest.approx(-0.10, abs=0.01)
    assert results["duty_58_code0_pct"] == pytest.approx(44.0, abs=0.01)
    assert results["duty_42_code63_pct"] == pytest.approx(low[63], abs=0.01)
    assert results["range_low_pct"] == pytest.approx(-14.0, abs=0.01)
    assert results["range_high_pct"] == pytest.approx(middle[63] - 50, abs=0.01)
    assert results["stopped_codes"] == 0
    assert results["settling_pct"] == pytest.approx(0.0, abs=0.01)
    assert results["cpu_minutes"] == pytest.approx(2.0)


def test_stopped_code_is_counted_not_stepped():
    print("the pin held high at code 63 with the 42% input")
    text, waves = sweep(curves(), stopped={("0.42", 63)})
    results = post.figures(post.read_record(text), waves, HOLD)
    assert results["stopped_codes"] == 1
    assert results["duty_42_code63_pct"] == 100.0
    assert results["step_max_pct"] == pytest.approx(0.70, abs=0.01)


def test_settled_cycles_drop_first_and_last():
    print("cycles of 51, 50, 50 and 49.5% give 50%, and a missing first cycle changes nothing")
    assert post.settled([{0: 51.0, 1: 50.0, 2: 50.0, 3: 49.5}], HOLD) == [pytest.approx(50.0)]
    assert post.settled([{1: 50.0, 2: 50.0, 3: 49.5}], HOLD) == [pytest.approx(50.0)]
    assert post.settled([{0: 51.0, 3: 49.5}], HOLD) == [None]
    with pytest.raises(post.RecordError):
        post.settled([{0: 51.0, 1: 50.0}], 2)


@pytest.mark.parametrize("broken", ["no_code", "no_end", "garbled", "out_of_order", "no_hold"])
def test_broken_record_fails(broken):
    print(f"a record with {broken.replace('_', ' ')}")
    text, waves = sweep(curves())
    lines = text.splitlines()
    if broken == "no_code":
        lines = [line for line in lines if not line.startswith("sweep_code 0.50 17 ")]
    elif broken == "no_end":
        lines = [line for line in lines if not line.startswith("sweep_end 0.58")]
    elif broken == "garbled":
        lines = [line.replace("sweep_code 0.42 5 ", "sweep_code 0.42 five ") for line in lines]
    elif broken == "out_of_order":
        lines = [line.replace("sweep_code 0.42 5 ", "sweep_code 0.42 6 ") if line.startswith("sweep_code 0.42 5 ")
                 else line.replace("sweep_code 0.42 6 ", "sweep_code 0.42 5 ") for line in lines]
    elif broken == "no_hold":
        lines = [line for line in lines if not line.startswith("hold")]
    text = "\n".join(lines)
    with pytest.raises(post.RecordError):
        post.figures(post.read_record(text), waves, post.hold_cycles(text))


def test_missing_files_fail(tmp_path):
    print("post script in an empty folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc_sweep_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "step" not in done.stdout
