#!/usr/bin/env python3
"""Duty after the trim search"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

INPUTS = ("0.42", "0.50", "0.58")
WAVES = ["din", "dout", "clk"]
SKIP = 5e-9

# The deck sets each input duty at the restorer's output from a calibration run, and a duty further
# than this from its target means the calibration failed.
INPUT_TOLERANCE = 0.5
NUMBER = r"[-+0-9.eE]+"


class RecordError(ValueError):
    pass


def analysis_seconds(text):
    """ngspice's analysis time from rusage's report."""
    match = re.search(rf"^\s*Total analysis time \(seconds\) = ({NUMBER})\s*$", text, re.M)
    if not match:
        raise RecordError("no analysis time in the record")
    try:
        return float(match[1])
    except ValueError as error:
        raise RecordError(f"unparsed analysis time {match[1]!r}") from error


def supply_level(text):
    """The supply that the deck read from its drive node."""
    lines = [line.split() for line in text.splitlines() if line.startswith("supply")]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise RecordError("no single supply record")
    try:
        level = float(lines[0][1])
    except ValueError as error:
        raise RecordError(f"unparsed supply record {lines[0]!r}") from error
    if not level > 0:
        raise RecordError(f"supply of {level} V")
    return level


def read_record(text):
    """Final code, trim failure and window of every search, keyed by input duty."""
    finals = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "trim_final":
            continue
        if len(words) != 6:
            raise RecordError(f"unparsed trim record: {line!r}")
        if words[1] not in INPUTS:
            raise RecordError(f"trim record for an unknown input: {line!r}")
        if words[1] in finals:
            raise RecordError(f"second trim record for input {words[1]}")
        try:
            finals[words[1]] = {"code": int(float(words[2])), "failed": int(float(words[3])),
                                "window": (float(words[4]), float(words[5]))}
        except ValueError as error:
            raise RecordError(f"unparsed trim record: {line!r}") from error
    missing = [duty for duty in INPUTS if duty not in finals]
    if missing:
        raise RecordError(f"no trim result for {', '.join(missing)}")
    return finals, supply_level(text), analysis_seconds(text)


def cycle_duties(time, volts, level):
    """Falling edge and duty of every whole cycle, rising edge to rising edge."""
    rises = measure.crossings(time, volts, level, "rise")
    falls = measure.crossings(time, volts, level, "fall")
    ends, duties = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            continue
        ends.append(inside[0])
        duties.append((inside[0] - first) / (second - first))
    return np.array(ends), np.array(duties)


def window_duty(ends, duties, window):
    """Mean duty in percent of the cycles that fall inside a window.

    A cycle belongs to the code that set its falling edge, whatever the moment of its rise.
    """
    inside = (ends >= window[0]) & (ends < window[1])
    if not np.any(inside):
        raise RecordError(f"no whole output cycle falls from {window[0]:.4e} to {window[1]:.4e} s")
    return 100.0 * float(np.mean(duties[inside]))


def high_time(time, volts, level, window):
    """Share of a window in percent that a waveform spends above level, for an output that stopped."""
    if not (time[0] <= window[0] < window[1] <= time[-1]):
        raise RecordError(f"the waveform does not cover {window[0]:.4e} to {window[1]:.4e} s")
    samples = np.interp(np.linspace(window[0], window[1], 2000), time, volts)
    return 100.0 * float(np.mean(samples > level))


def case_duty(cycles, wave, level, window):
    """Mean duty of the whole cycles in a window, or its share of high time where the output stopped.

    Returns the duty and whether the output stopped.
    """
    try:
        return window_duty(*cycles, window), False
    except RecordError:
        return high_time(*wave, level, window), True


def edge_times(time, volts, supply, edge):
    """20 to 80% time of every whole edge in the given direction."""
    low, high = 0.2 * supply, 0.8 * supply
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, volts, first, edge)
    ends = measure.crossings(time, volts, last, edge)
    spans = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            spans.append(end - before[-1])
    if not spans:
        raise RecordError(f"no whole {edge} edge in the waveform")
    return np.array(spans)


def input_duty(cycles, window, target):
    """Duty in percent at the restorer's output in a window, which must be near its target."""
    value = window_duty(*cycles, window)
    if abs(value - target) > INPUT_TOLERANCE:
        raise RecordError(f"the input duty is {value:.2f}% where {target:g}% was set")
    return value


def worst(values):
    """The value furthest from 50%."""
    return max(values, key=lambda value: abs(value - 50.0))


def figures(record, waves):
    finals, supply, seconds = record
    half = supply / 2
    cycles = {name: cycle_duties(*waves[name], half) for name in WAVES}

    # trimmed duty at both nodes for each input, and the input it saw
    results, pins, stopped = {}, [], 0
    for duty in INPUTS:
        final = finals[duty]
        tag = duty[2:]
        results[f"duty_in_{tag}_pct"] = input_duty(cycles["din"], final["window"], 100 * float(duty))
        for node, name in (("dout", "out"), ("clk", "clk")):
            value, held = case_duty(cycles[node], waves[node], half, final["window"])
            results[f"duty_{name}_{tag}_pct"] = value
            stopped += held
        results[f"code_{tag}"] = final["code"]
        pins.append(results[f"duty_clk_{tag}_pct"])
    results["duty_pct"] = worst(pins)
    results["trim_fails"] = sum(final["failed"] for final in finals.values())
    results["stopped_windows"] = stopped

    # pin edges after the start
    time, volts = waves["clk"]
    late = time > SKIP
    results["clk_out_rise_ps"] = 1e12 * float(np.max(edge_times(time[late], volts[late], supply, "rise")))
    results["clk_out_fall_ps"] = 1e12 * float(np.max(edge_times(time[late], volts[late], supply, "fall")))
    results["cpu_minutes"] = seconds / 60
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the dcc record in {folder}", file=sys.stderr)
    try:
        record = read_record((folder / "run.log").read_text())
        waves = measure.read_wrdata(folder / "dcc_wave.dat", WAVES)
        results = figures(record, waves)
    except (OSError, ValueError) as error:
        print(f"dcc_post: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
