#!/usr/bin/env python3
"""Settled duty of every trim code, from the code sweep deck's record"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcc_post  # noqa: E402
import measure  # noqa: E402

INPUTS = ("0.42", "0.50", "0.58")
CODES = 64
PERIOD = 1 / 750e6
WAVES = ["din", "dout", "clk"]

# The register loads a code as out rises, so the deck changes it well clear of that rise.
LOAD_MARGIN = 0.2e-9

RecordError = dcc_post.RecordError


def read_record(text):
    """Change time of every code and the end of each input's sweep."""
    changes = {duty: {} for duty in INPUTS}
    ends = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("sweep_code", "sweep_end"):
            continue
        try:
            if words[0] == "sweep_code":
                if len(words) != 4 or words[1] not in INPUTS:
                    raise RecordError(f"unparsed sweep record: {line!r}")
                changes[words[1]][int(float(words[2]))] = float(words[3])
            else:
                if len(words) != 3 or words[1] not in INPUTS:
                    raise RecordError(f"unparsed sweep record: {line!r}")
                ends[words[1]] = float(words[2])
        except ValueError as error:
            raise RecordError(f"unparsed sweep record: {line!r}") from error
    for duty in INPUTS:
        if sorted(changes[duty]) != list(range(CODES)):
            raise RecordError(f"the sweep at input {duty} has {len(changes[duty])} of {CODES} codes")
        if duty not in ends:
            raise RecordError(f"the sweep at input {duty} has no end")
        times = [changes[duty][code] for code in range(CODES)] + [ends[duty]]
        if np.any(np.diff(times) <= 0):
            raise RecordError(f"the code changes at input {duty} are out of order")
    dcc_post.reference_moves(text, INPUTS)
    return changes, ends, dcc_post.supply_level(text), dcc_post.analysis_seconds(text)


def load_rise(out_rises, change, stop):
    """The rise of out that loads a code changed at a moment, or None where out has no rise before stop."""
    later = out_rises[(out_rises > change) & (out_rises < stop)]
    if not later.size:
        return None
    earlier = out_rises[out_rises <= change]
    if later[0] - change < LOAD_MARGIN or (earlier.size and change - earlier[-1] < LOAD_MARGIN):
        raise RecordError(f"the code change at {change:.4e} s comes within {LOAD_MARGIN * 1e12:.0f} ps "
                          f"of a rise of out, so the code it loads is unknown")
    return later[0]


def code_cycles(dout, clk, level, changes, end):
    """Duty in percent of the pin's cycles under every code, by cycle number after its load.

    Cycle 0 starts at the pin's rise after the out rise that loads the code, a rise that the previous
    code timed, and the last one ends at the pin's rise that loads the next code. Returns one dictionary
    for each code, from the cycle number to the duty.
    """
    out_rises = measure.crossings(*dout, level, "rise")
    rises = measure.crossings(*clk, level, "rise")
    falls = measure.crossings(*clk, level, "fall")
    bounds = [changes[code] for code in range(CODES)] + [end]
    stops = bounds[1:] + [end + 2 * PERIOD]
    loads = [load_rise(out_rises, change, stop) for change, stop in zip(bounds, stops)]

    cycles = [{} for _ in range(CODES)]
    for code in range(CODES):
        first, last = loads[code], loads[code + 1]
        if first is None or last is None:
            continue
        pins = rises[(rises > first) & (rises <= last + PERIOD)]
        pins = pins[: np.searchsorted(pins, last, side="right") + 1]
        for number, (start, stop) in enumerate(zip(pins[:-1], pins[1:])):
            inside = falls[(falls > start) & (falls < stop)]
            if len(inside) == 1 and stop - start < 1.5 * PERIOD:
                cycles[code][number] = 100.0 * (inside[0] - start) / (stop - start)
    return cycles


def settled(cycles, hold):
    """Mean of the settled cycles of each code, or None where the pin missed them all."""
    if hold < 2:
        raise RecordError(f"a hold of {hold} cycles leaves no settled cycle")
    values = []
    for duties in cycles:
        kept = [duties[number] for number in range(1, hold) if number in duties]
        values.append(float(np.mean(kept)) if kept else None)
    return values


def stopped_level(clk, level, start, stop):
    """Duty of a stopped output from its level: 100% while held high, 0% while held low."""
    time, volts = clk
    if not (time[0] <= start < stop <= time[-1]):
        raise RecordError(f"no waveform from {start:.4e} to {stop:.4e} s")
    mean = np.mean(np.interp(np.linspace(start, stop, 200), time, volts))
    return 100.0 if mean > level else 0.0


def figures(record, waves, hold):
    changes, ends, supply, seconds = record
    half = supply / 2
    curves, steps, stopped, settling = {}, [], 0, 0.0
    for duty in INPUTS:
        cycles = code_cycles(waves["dout"], waves["clk"], half, changes[duty], ends[duty])
        values = settled(cycles, hold)

        # spread of the settled cycles of each code
        for duties in cycles:
            kept = [duties[number] for number in range(1, hold) if number in duties]
            if len(kept) > 1:
                settling = max(settling, float(np.ptp(kept)))

        # a stopped code gets the level it stopped at, and no step
        bounds = [changes[duty][code] for code in range(CODES)] + [ends[duty]]
        switching = [value is not None for value in values]
        for code, value in enumerate(values):
            if value is None:
                stopped += 1
                values[code] = stopped_level(waves["clk"], half, bounds[code] + PERIOD, bounds[code + 1])
        for code in range(CODES - 1):
            if switching[code] and switching[code + 1]:
                steps.append(values[code + 1] - values[code])
        curves[duty] = values
    if not steps:
        raise RecordError("no two adjacent codes switch")

    return {
        "step_max_pct": float(np.max(np.abs(steps))),
        "step_min_pct": float(np.min(steps)),
        "duty_58_code0_pct": curves["0.58"][0],
        "duty_42_code63_pct": curves["0.42"][CODES - 1],
        "range_low_pct": curves["0.50"][0] - 50.0,
        "range_high_pct": curves["0.50"][CODES - 1] - 50.0,
        "stopped_codes": stopped,
        "settling_pct": settling,
        "cpu_seconds": seconds,
        "cpu_minutes": seconds / 60,
    }


def hold_cycles(text):
    """Cycles each code is held, from the deck's echo."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "hold":
            try:
                return int(float(words[1]))
            except ValueError as error:
                raise RecordError(f"unparsed hold record: {line!r}") from error
    raise RecordError("no hold record")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the dcc_sweep record in {folder}", file=sys.stderr)
    try:
        text = (folder / "run.log").read_text()
        record = read_record(text)
        waves = measure.read_wrdata(folder / "dcc_sweep.dat", WAVES)
        results = figures(record, waves, hold_cycles(text))
        nodes = dcc_post.inner_nodes(dcc_post.subcircuits(dcc_post.netlist_text(folder)))
        results["node_low_v"], node = dcc_post.lowest_node(text, nodes)
        print(f"lowest corrector node: {node}", file=sys.stderr)
    except (OSError, ValueError) as error:
        print(f"dcc_sweep_post: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
