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
HOLD = 3
GAP = 15
START = 0.1e-9
DELAY = 0.2 * PERIOD
MIXED = 5.0

sys.path.insert(0, str(ROOT / "benches"))
import dcc_post  # noqa: E402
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


def first_load(index):
    """Number of the out cycle whose rise loads code 0 of an input."""
    return 2 + index * (64 * HOLD + GAP)


def sweep(curves, stopped=(), lead=0.5):
    """Record and waveforms of a sweep whose settled duties follow curves, one for each input.

    Out rises at the start of every period and loads a code changed lead periods earlier. The pin
    follows DELAY later, and its first cycle under each code is MIXED% high, as it starts from a
    rise that the previous code timed. Stopped (input, code) pairs hold the pin high.
    """
    cycles = first_load(len(post.INPUTS)) + 4
    rises = START + PERIOD * np.arange(cycles)
    duty = np.full(cycles, 0.5)
    high = np.zeros(cycles, dtype=bool)
    lines = [f"hold {HOLD}"]
    for index, name in enumerate(post.INPUTS):
        first = first_load(index)
        lines.append(f"reference {name} 1.0E-08 3.0E-08 0.0003")
        for code in range(64):
            cycle = first + code * HOLD
            duty[cycle:cycle + HOLD] = curves[index][code] / 100
            duty[cycle] += MIXED / 100
            high[cycle:cycle + HOLD] = (name, code) in stopped
            lines.append(f"sweep_code {name} {code} {rises[cycle] - lead * PERIOD:.6E}")
        lines.append(f"sweep_end {name} {rises[first + 64 * HOLD] - lead * PERIOD:.6E}")
    lines += [f"supply {SUPPLY}", "Total analysis time (seconds) = 120"]

    stop = rises[-1] + PERIOD
    din = wave([edge for rise in rises for edge in ((rise - 0.3 * PERIOD, SUPPLY), (rise + 0.2 * PERIOD, 0.0))], stop)
    dout = wave([edge for rise in rises for edge in ((rise, SUPPLY), (rise + 0.5 * PERIOD, 0.0))], stop)
    clk_edges = []
    for rise, value, held in zip(rises + DELAY, duty, high):
        if not clk_edges or clk_edges[-1][1] != SUPPLY:
            clk_edges.append((rise, SUPPLY))
        if not held:
            clk_edges.append((rise + value * PERIOD, 0.0))
    clk = wave(clk_edges, stop)
    return "\n".join(lines) + "\n", {"din": din, "dout": dout, "clk": clk}


def curves():
    codes = np.arange(64)
    low = 30 + 0.4 * codes
    middle = 36 + 0.45 * codes
    middle[41:] += 0.25
    high = 44 + 0.42 * codes
    high[11:] -= 0.52
    return [low, middle, high]


def test_settled_steps_and_range():
    print("known curves with a 0.7% step at code 41 and a -0.1% step at code 11, mixed first cycles")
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
    assert results["cpu_seconds"] == pytest.approx(120)


@pytest.mark.parametrize("lead", [0.3, 0.8])
def test_any_change_clear_of_the_rise_loads_there(lead):
    print(f"codes changed {lead} periods ahead of out's rise give the same curves")
    low, middle, high = curves()
    text, waves = sweep([low, middle, high], lead=lead)
    results = post.figures(post.read_record(text), waves, HOLD)
    assert results["step_max_pct"] == pytest.approx(0.70, abs=0.01)
    assert results["duty_42_code63_pct"] == pytest.approx(low[63], abs=0.01)
    assert results["settling_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("lead", [0.05, 0.95])
def test_change_next_to_a_rise_fails(lead):
    print(f"codes changed {lead} periods ahead of out's rise")
    text, waves = sweep(curves(), lead=lead)
    with pytest.raises(post.RecordError):
        post.figures(post.read_record(text), waves, HOLD)


def test_stopped_code_is_counted_not_stepped():
    print("the pin held high at code 63 with the 42% input")
    text, waves = sweep(curves(), stopped={("0.42", 63)})
    results = post.figures(post.read_record(text), waves, HOLD)
    assert results["stopped_codes"] == 1
    assert results["duty_42_code63_pct"] == 100.0
    assert results["step_max_pct"] == pytest.approx(0.70, abs=0.01)


def test_settled_cycles_drop_the_first():
    print("cycles of 55, 50 and 50.4% give 50.2%, and a missing first cycle changes nothing")
    assert post.settled([{0: 55.0, 1: 50.0, 2: 50.4}], HOLD) == [pytest.approx(50.2)]
    assert post.settled([{1: 50.0, 2: 50.4}], HOLD) == [pytest.approx(50.2)]
    assert post.settled([{0: 55.0, 3: 49.5}], HOLD) == [None]
    with pytest.raises(post.RecordError):
        post.settled([{0: 51.0, 1: 50.0}], 1)


@pytest.mark.parametrize("broken", ["no_code", "no_end", "garbled", "out_of_order", "no_hold", "no_reference",
                                    "unsettled"])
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
    elif broken == "no_reference":
        lines = [line for line in lines if not line.startswith("reference 0.50")]
    elif broken == "unsettled":
        lines = [line.replace("0.0003", "0.0011") if line.startswith("reference 0.58") else line for line in lines]
    text = "\n".join(lines)
    with pytest.raises(post.RecordError):
        post.figures(post.read_record(text), waves, post.hold_cycles(text))


def test_missing_files_fail(tmp_path):
    print("post script in an empty folder")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc_sweep_post.py")], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "step" not in done.stdout
