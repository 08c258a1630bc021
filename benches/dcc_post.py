#!/usr/bin/env python3
"""Duty after the trim search and the corrector's steps, from the dcc deck's record"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

INPUTS = ("0.42", "0.50", "0.58")
CODES = 64
NUMBER = r"[-+0-9.eE]+"


class RecordError(ValueError):
    pass


def read_record(text):
    """Trim results, sweep windows, supply and analysis time from the deck's printed lines."""
    finals, sweep, supply, seconds = {}, {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "trim_final":
                if len(words) != 6:
                    raise RecordError(f"unparsed trim record: {line!r}")
                finals[words[1]] = {"code": int(float(words[2])), "failed": int(float(words[3])),
                                    "window": (float(words[4]), float(words[5]))}
            elif words[0] == "sweep_code":
                if len(words) != 4:
                    raise RecordError(f"unparsed sweep record: {line!r}")
                sweep[int(float(words[1]))] = (float(words[2]), float(words[3]))
            elif words[0] == "supply":
                if len(words) != 2:
                    raise RecordError(f"unparsed supply record: {line!r}")
                supply = float(words[1])
        except ValueError as error:
            if isinstance(error, RecordError):
                raise
            raise RecordError(f"unparsed record: {line!r}") from error
        match = re.match(rf"\s*Total analysis time \(seconds\) = ({NUMBER})", line)
        if match:
            seconds = float(match[1])

    missing = [duty for duty in INPUTS if duty not in finals]
    if missing:
        raise RecordError(f"no trim result for input duty {', '.join(missing)}")
    if sorted(sweep) != list(range(CODES)):
        raise RecordError(f"the code sweep has {len(sweep)} of {CODES} codes")
    if supply is None or not supply > 0:
        raise RecordError("no supply level in the record")
    if seconds is None:
        raise RecordError("no analysis time in the record")
    return finals, sweep, supply, seconds


def read_wave(path):
    """Time and voltage columns of a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise RecordError(f"{path} holds no usable waveform")
    return data[:, 0], data[:, 1]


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


def worst(values):
    """The value furthest from 50%."""
    return max(values, key=lambda value: abs(value - 50.0))


def figures(record, wave):
    finals, sweep, supply, seconds = record
    ends, duties = cycle_duties(*wave, supply / 2)

    # trimmed duty at each input
    results = {}
    trimmed = []
    for duty in INPUTS:
        value = window_duty(ends, duties, finals[duty]["window"])
        trimmed.append(value)
        tag = duty[2:]
        results[f"duty_{tag}_pct"] = value
        results[f"code_{tag}"] = finals[duty]["code"]
    results["duty_pct"] = worst(trimmed)
    results["trim_fails"] = sum(final["failed"] for final in finals.values())

    # steps and range over the code
    curve = np.array([window_duty(ends, duties, sweep[code]) for code in range(CODES)])
    steps = np.diff(curve)
    results["step_max_pct"] = float(np.max(np.abs(steps)))
    results["step_min_pct"] = float(np.min(steps))
    results["step_mean_pct"] = float((curve[-1] - curve[0]) / (CODES - 1))
    results["range_low_pct"] = float(curve[0] - 50.0)
    results["range_high_pct"] = float(curve[-1] - 50.0)
    results["cpu_minutes"] = seconds / 60
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the dcc record in {folder}", file=sys.stderr)
    try:
        record = read_record((folder / "run.log").read_text())
        wave = read_wave(folder / "dcc_out.dat")
        results = figures(record, wave)
    except (OSError, ValueError) as error:
        print(f"dcc_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
