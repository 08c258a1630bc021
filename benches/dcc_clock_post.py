#!/usr/bin/env python3
"""Missed output cycles at the code and duty ends"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcc_post  # noqa: E402
import measure  # noqa: E402

WAVES = ["din", "clk", "xchain.xdcc.gp"]
DUTIES = ("0.42", "0.58")
CODES = (0, 32, 63)
PERIOD = 1.333333e-9

# The input must run at its own period within this share in every cycle, and a window must hold
# at least this many input cycles.
PERIOD_TOLERANCE = 0.02
LEAST_CYCLES = 8

# The unit reference must move less than GP_DRIFT over GP_SPAN before a window, each side averaged
# over GP_CYCLES input periods to drop its switching ripple.
GP_DRIFT = 1e-3
GP_SPAN = 20e-9
GP_CYCLES = 4

# An output edge counts only when it swings from below LOW_SHARE of the supply to above
# HIGH_SHARE, or back, so that a runt pulse is a missed cycle.
LOW_SHARE, HIGH_SHARE = 0.2, 0.8

RecordError = dcc_post.RecordError


def read_cases(text):
    """Input duty, code and counted window of every case, one for each duty and code."""
    cases = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "clock_case":
            continue
        if len(words) != 5:
            raise RecordError(f"unparsed case record: {line!r}")
        try:
            duty, code, start, stop = words[1], int(float(words[2])), float(words[3]), float(words[4])
        except ValueError as error:
            raise RecordError(f"unparsed case record: {line!r}") from error
        if duty not in DUTIES or code not in CODES or not stop > start:
            raise RecordError(f"case record out of range: {line!r}")
        cases.append((duty, code, start, stop))
    wanted = {(duty, code) for duty in DUTIES for code in CODES}
    found = [(duty, code) for duty, code, _, _ in cases]
    if sorted(found) != sorted(wanted):
        raise RecordError(f"the cases are {sorted(found)}, not every duty at every code once")
    return cases


def swing_edges(time, volts, low, high):
    """Rising edges at their crossing of high after the wave was below low, and falling edges the other way."""
    ups = measure.crossings(time, volts, high, "rise")
    downs = measure.crossings(time, volts, low, "fall")
    events = sorted([(moment, 1) for moment in ups] + [(moment, 0) for moment in downs])
    rises, falls = [], []
    state = 1 if volts[0] > high else 0 if volts[0] < low else None
    for moment, up in events:
        if up and state != 1:
            if state is not None:
                rises.append(moment)
            state = 1
        elif not up and state != 0:
            if state is not None:
                falls.append(moment)
            state = 0
    return np.array(rises), np.array(falls)


def input_rises(time, volts, level, window):
    """Rising edges of the input inside a window, which must run at the input's period."""
    rises = measure.crossings(time, volts, level, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if rises.size < LEAST_CYCLES + 1:
        raise RecordError(f"{rises.size} input rises from {window[0]:.4e} to {window[1]:.4e} s, "
                          f"{LEAST_CYCLES + 1} needed")
    spans = np.diff(rises)
    if np.any(np.abs(spans / PERIOD - 1) > PERIOD_TOLERANCE):
        raise RecordError(f"an input period of {1e12 * spans[np.argmax(np.abs(spans - PERIOD))]:.0f} ps "
                          f"from {window[0]:.4e} s")
    return rises


def lag(rises, edges):
    """Mean delay of edges behind the input rise before each, taken on the circle of one period."""
    inside = edges[(edges >= rises[0]) & (edges < rises[-1])]
    if inside.size == 0:
        return None
    index = np.searchsorted(rises, inside, side="right") - 1
    phase = (inside - rises[index]) / (rises[index + 1] - rises[index])
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase)))
    return (angle / (2 * np.pi)) % 1.0


def missed_cycles(rises, out_rises, out_falls):
    """Input cycles, rise to rise, that do not give exactly one output rise and one output fall.

    Each cycle's output edges are looked for within half a period of their mean place.
    """
    cycles = rises.size - 1
    phases = [lag(rises, edges) for edges in (out_rises, out_falls)]
    if any(phase is None for phase in phases):
        return cycles
    missed = 0
    for start, stop in zip(rises[:-1], rises[1:]):
        span = stop - start
        good = True
        for phase, edges in zip(phases, (out_rises, out_falls)):
            centre = start + phase * span
            count = np.count_nonzero((edges >= centre - span / 2) & (edges < centre + span / 2))
            good = good and count == 1
        missed += not good
    return missed


def drift(time, volts, moment, span=GP_SPAN, cycles=GP_CYCLES, period=PERIOD):
    """Change of a node's average over a few periods between moment - span and moment."""
    if not time[0] <= moment - span - cycles * period or moment > time[-1]:
        raise RecordError(f"the record does not cover {span * 1e9:.0f} ns before {moment:.4e} s")

    def average(end):
        points = np.linspace(end - cycles * period, end, 400 * cycles)
        return float(np.mean(np.interp(points, time, volts)))

    return average(moment) - average(moment - span)


def figures(text, waves):
    cases = read_cases(text)
    supply = dcc_post.supply_level(text)
    seconds = dcc_post.analysis_seconds(text)
    results, total = {}, 0
    din_cycles = dcc_post.cycle_duties(*waves["din"], supply / 2)
    clk_cycles = dcc_post.cycle_duties(*waves["clk"], supply / 2)
    out_rises, out_falls = swing_edges(*waves["clk"], LOW_SHARE * supply, HIGH_SHARE * supply)

    # The reference must have settled from the deck's start before the first window. Later cases
    # start on a code change, which moves gp by about a millivolt as it would on the chip.
    first = min(start for _, _, start, _ in cases)
    moved = drift(*waves["xchain.xdcc.gp"], first)
    if abs(moved) > GP_DRIFT:
        raise RecordError(f"gp moved {moved * 1e3:.2f} mV in the {GP_SPAN * 1e9:.0f} ns before {first:.4e} s")

    for duty, code, start, stop in cases:
        # input toggling at its duty
        rises = input_rises(*waves["din"], supply / 2, (start, stop))
        dcc_post.input_duty(din_cycles, (start, stop), 100 * float(duty))

        # output cycles against input cycles
        missed = missed_cycles(rises, out_rises, out_falls)
        print(f"input {100 * float(duty):.0f}%, code {code}: {rises.size - 1} cycles, {missed} missed",
              file=sys.stderr)
        results[f"missed_{duty[2:]}_code{code}"] = missed
        results[f"duty_{duty[2:]}_code{code}_pct"] = dcc_post.case_duty(
            clk_cycles, waves["clk"], supply / 2, (start, stop))[0]
        total += missed
    results["missed_cycles"] = total
    results["gp_drift_mv"] = 1e3 * moved
    results["cpu_seconds"] = seconds
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the dcc_clock record in {folder}", file=sys.stderr)
    try:
        text = (folder / "run.log").read_text()
        waves = measure.read_wrdata(folder / "dcc_clock.dat", WAVES)
        results = figures(text, waves)
    except (OSError, ValueError) as error:
        print(f"dcc_clock_post: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
