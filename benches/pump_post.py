#!/usr/bin/env python3
"""Reference spur from the pump bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

F_REF_HZ = 37.5e6
HARMONICS = 10

# Largest local gain of the oscillator at any band and corner, from the vco bench's
# kvco_max_mhz_per_v rounded up; that bench's own row keeps the oscillator under it.
KVCO_HZ_PER_V = 400e6

RECORD = "vctrl.dat"
RECORD_CYCLES = 2
LOG = "run.log"
POINTS_PER_CYCLE = 8000
CYCLE_TOLERANCE = 1e-3
# A record flatter than this carries no pump ripple at all
LEAST_RIPPLE_V = 1e-9
# The deck's secant slope rests on the first cycle, which still carries the start. The lock phase
# is found again from the second cycle and the locked cycles, whose charges are both settled,
# where their phases lie far enough apart and the slope is a pump current; else from the locked
# cycles and the pump's nominal current.
PUMP_CURRENT = 50e-6
LEAST_SPAN = 10e-12
SLOPE_RANGE = (20e-6, 100e-6)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(ValueError):
    pass


def read_record(path):
    """Time and control voltage from a two-column wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise RecordError(f"{path} line {number} is not a time and a voltage: {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 20:
        raise RecordError(f"{path} holds {len(rows)} points")
    t, v = np.array(rows).T
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise RecordError(f"{path} is not one finite waveform in rising time")
    return t, v


def last_cycles(t, v, f_ref=F_REF_HZ, cycles=RECORD_CYCLES):
    """The part of the record that spans its last whole reference cycles."""
    start = t[-1] - cycles / f_ref
    if t[0] > start + CYCLE_TOLERANCE / f_ref:
        raise RecordError(f"the record spans {(t[-1] - t[0]) * f_ref:.4f} reference cycles, not {cycles}")
    inside = t >= start - CYCLE_TOLERANCE / f_ref
    return t[inside], v[inside]


def ripple(t, v, f_ref=F_REF_HZ, harmonics=HARMONICS):
    """Peak amplitude of the ripple at each harmonic of the reference, and the drift taken out.

    The drift is the change of the cycle mean from the first to the last cycle, which a periodic
    ripple does not move, so only a straight line is removed.
    """
    cycles = RECORD_CYCLES
    t, v = last_cycles(t, v, f_ref, cycles)
    period = 1 / f_ref
    grid = t[-1] - np.arange(cycles * POINTS_PER_CYCLE, -1, -1) * period / POINTS_PER_CYCLE
    level = np.interp(grid, t, v)

    # take out the drift between the first and the last cycle
    first = np.trapezoid(level[:POINTS_PER_CYCLE + 1], grid[:POINTS_PER_CYCLE + 1]) / period
    last = np.trapezoid(level[-POINTS_PER_CYCLE - 1:], grid[-POINTS_PER_CYCLE - 1:]) / period
    drift = (last - first) / ((cycles - 1) * period)
    level = level - drift * (grid - grid[0])

    # project onto each harmonic over the whole cycles
    orders = np.arange(1, harmonics + 1)
    phase = 2 * np.pi * f_ref * np.outer(orders, grid - grid[0])
    amplitudes = np.abs(np.trapezoid(level * np.exp(-1j * phase), grid, axis=1)) * 2 / (cycles * period)
    return amplitudes, drift


def spur_dbc(amplitudes, gain=KVCO_HZ_PER_V, f_ref=F_REF_HZ):
    """Largest narrow-band FM sideband of the harmonics, in dBc, and its harmonic number."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)) or amplitudes.max() < LEAST_RIPPLE_V:
        raise RecordError("the record shows no ripple at any harmonic of the reference")
    orders = np.arange(1, amplitudes.size + 1)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(gain * amplitudes / (2 * orders * f_ref))
    worst = int(np.argmax(levels))
    return float(levels[worst]), worst + 1


def logged_value(text, name):
    """The one value that the deck's log gives a name."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
    if len(found) != 1:
        raise RecordError(f"the deck's log holds {len(found)} values of {name}")
    return float(found[0])


def lock_phase(step, step_charge, skew, charge):
    """fb's lag where the net charge a cycle is zero, and the slope used (A).

    step and step_charge are the second cycle's phase and charge, skew and charge the locked
    cycles' phase and charge a cycle.
    """
    if not all(np.isfinite([step, step_charge, skew, charge])):
        raise RecordError("a phase or charge of the deck is not a number")
    slope = PUMP_CURRENT
    if abs(skew - step) >= LEAST_SPAN:
        secant = (charge - step_charge) / (skew - step)
        if SLOPE_RANGE[0] <= secant <= SLOPE_RANGE[1]:
            slope = secant
    return skew - charge / slope, slope


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / RECORD}", file=sys.stderr, flush=True)
    t, v = read_record(folder / RECORD)
    cycles = RECORD_CYCLES
    amplitudes, drift = ripple(t, v)
    spur, order = spur_dbc(amplitudes)

    # the locked run's net charge over its recorded cycles
    text = (folder / LOG).read_text()
    charge = logged_value(text, "charge_locked") / cycles
    skew = logged_value(text, "skew_ps")
    aligned = logged_value(text, "charge_aligned")
    lock, slope = lock_phase(logged_value(text, "step_ps") * 1e-12, logged_value(text, "charge_step"),
                             skew * 1e-12, charge)

    print(f"last {cycles} cycles to {t[-1] * 1e9:.2f} ns, mean {np.mean(v):.4f} V, drift {drift * 1e-3:.4f} mV/us; "
          f"fb {skew:.2f} ps after ref, zero charge at {lock * 1e12:.2f} ps on {slope * 1e6:.1f} uA; "
          "ripple " + ", ".join(f"{value * 1e6:.3g}" for value in amplitudes)
          + f" uV at 1 to {amplitudes.size} times the reference; largest sideband at harmonic {order}",
          file=sys.stderr, flush=True)
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"kvco_used_mhz_per_v = {KVCO_HZ_PER_V / 1e6:g}")
    for index, value in enumerate(amplitudes[:3], 1):
        print(f"ripple_{index}_uv = {value * 1e6:.4g}")
    print(f"net_charge_fc = {charge * 1e15:.4g}")
    print(f"zero_error_charge_fc = {aligned * 1e15:.4g}")
    print(f"lock_phase_ps = {lock * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError, ValueError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
