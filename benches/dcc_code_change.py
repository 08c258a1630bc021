#!/usr/bin/env python3
"""Corrector output edges across a code change"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcc_clock_post  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1.333333e-9
PAIRS = ((15, 16), (31, 32), (47, 48))
PHASES = 16
BITS = 6

# The code is held HOLD cycles after each change. The old code's edges are read from the two
# cycles that end a cycle before the change, the new code's from the last two before the next
# change, and every cycle from the one before the change to those is checked.
HOLD = 5
SETTLED = 2
START = 240e-9
BIT_EDGE = 100e-12

# The logic changes the code just after the reference rises, and the corrector loads it only while the
# reference is low, so the comparator clock rises CLOCK_LEAD before each change and falls CLOCK_HIGH later.
CLOCK_LEAD = 0.7e-9
CLOCK_HIGH = 1.5 * 1.333333e-9

# r and q start near their running levels at tt, r at vref, a PMOS source-gate voltage
REFERENCE_START = ".ic v({chain}.xdcc.r)=0.8 v({chain}.xdcc.q)=1.2"

# input near 50% at the restorer's output at tt: n1 low for WIDTH in each period
WIDTH = 0.3667e-9
RUN_MINUTES = 8
WAVES = ["din", "clk", "xchain.xdcc.gp"]


class RecordError(ValueError):
    pass


def schedule():
    """Every change as (time, old code, new code, counted), counted False for a change between pairs.

    Each pair changes up and back down at each of PHASES phases of the clock period, the phase
    moving by a sixteenth of a period from one up and down to the next.
    """
    changes, at, code = [], START, PAIRS[0][0]
    for low, high in PAIRS:
        if code != low:
            changes.append((at, code, low, False))
            at += HOLD * PERIOD
            code = low
        for phase in range(PHASES):
            for old, new in ((low, high), (high, low)):
                changes.append((at + phase * PERIOD / PHASES, old, new, True))
                at += HOLD * PERIOD
        at += PERIOD
    return changes, at + PERIOD


def bit_sources(changes, level, edge=BIT_EDGE):
    """PWL lines for the bit sources, each inverted because a kit inverter drives the bit."""
    first = changes[0][1]
    lines = []
    for bit in range(BITS):
        value = level * (1 - (first >> bit & 1))
        points = [(0.0, value)]
        for at, old, new, _ in changes:
            if (old >> bit & 1) == (new >> bit & 1):
                continue
            after = level * (1 - (new >> bit & 1))
            points += [(at, points[-1][1]), (at + edge, after)]
        text = " ".join(f"{moment:.6e} {volts:.4f}" for moment, volts in points)
        lines.append(f"Vt{bit} t{bit}_src 0 pwl({text})")
    return lines


def clock_source(changes, level, edge=BIT_EDGE):
    """PWL line for the comparator clock, high from CLOCK_LEAD before each change for CLOCK_HIGH."""
    points = [(0.0, 0.0)]
    for at, *_ in changes:
        rise = at - CLOCK_LEAD
        if rise <= points[-1][0] + edge:
            raise RecordError(f"the clock cannot rise before the change at {at:.4e} s")
        points += [(rise, 0.0), (rise + edge, level), (rise + CLOCK_HIGH, level), (rise + CLOCK_HIGH + edge, 0.0)]
    text = " ".join(f"{moment:.6e} {volts:.4f}" for moment, volts in points)
    return f"Vref ref_src 0 pwl({text})"


def chain_subcircuit():
    """The corrector chain of the clock deck, so that both benches drive the same circuit."""
    text = (ROOT / "benches" / "dcc_clock.sp").read_text()
    match = re.search(r"^\.subckt chain .*?^\.ends chain\s*$", text, re.M | re.S)
    if not match:
        raise spicerun.SimulationError("benches/dcc_clock.sp holds no chain subcircuit")
    return match[0]


def deck(kitcells, changes, stop):
    level = spicerun.vdd()
    delay = 1e-9 - 330e-12 - WIDTH
    lines = [spicerun.deck_head("Duty-cycle corrector code changes"), f'.include "{kitcells}"',
             ".options method=trap klu", "", chain_subcircuit(), "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vdrv drv 0 {vdd}", "",
             "* bias enabled through a kit buffer, the pump's and oscillator's mirrors as diodes",
             "Vhigh high_src 0 {vdd}", "Xhigh high_src 0 0 drv drv high sky130_fd_sc_hd__buf_2",
             "Xbias vdd 0 high icp ivco idcc vmid bias",
             "XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
             "XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58", "",
             "* ring node n1, comparator clock as the reference around each change, side high",
             f"Vring n1 0 pulse(0.35 {{vdd}} {delay:.4e} 330p 215p {WIDTH:.4e} {PERIOD:.6e})",
             clock_source(changes, level), "Vside side_src 0 {vdd}", "",
             "* trim code from PWL sources, inverted"] + bit_sources(changes, level) + [
             "",
             "* chain into 150 fF at the pin",
             "Xchain vdd drv n1 ref_src side_src t0_src t1_src t2_src t3_src t4_src t5_src din dout clk cmp "
             "idcc vmid vloc chain load=150f",
             REFERENCE_START.format(chain="xchain"), "",
             ".control", "set num_threads=1", "save v(din) v(clk) v(xchain.xdcc.gp)",
             f"tran 5p {stop:.6e} 0 20p",
             "wrdata dcc_code_change.dat v(din) v(clk) v(xchain.xdcc.gp)",
             "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def matched(rises, edges, phase, cycles):
    """Offset of each cycle's edge from its input rise, the edge sought within half a period of phase.

    A cycle with no edge or more than one there gives NaN.
    """
    offsets = []
    for index in cycles:
        span = rises[index + 1] - rises[index]
        centre = rises[index] + phase * span
        found = edges[(edges >= centre - span / 2) & (edges < centre + span / 2)]
        offsets.append(found[0] - rises[index] if found.size == 1 else np.nan)
    return np.array(offsets)


def displacement(rises, edges, change, hold=HOLD, settled=SETTLED):
    """Largest distance of an edge outside the span of the settled edges of the old and new codes.

    Cycles are counted from the last input rise at or before the change. A missing or doubled edge
    counts as a whole period.
    """
    last = int(np.searchsorted(rises, change, side="right")) - 1
    old = list(range(last - 1 - settled, last - 1))
    new = list(range(last + hold - settled, last + hold))
    if old[0] < 0 or new[-1] + 1 >= rises.size:
        raise RecordError(f"the record does not cover the cycles around the change at {change:.4e} s")
    phase = dcc_clock_post.lag(rises[old[0]:old[-1] + 2], edges)
    if phase is None:
        return PERIOD
    steady = matched(rises, edges, phase, old + new)
    if np.any(np.isnan(steady)):
        return PERIOD
    around = matched(rises, edges, phase, range(last - 1, last + hold))
    if np.any(np.isnan(around)):
        return PERIOD
    beyond = np.maximum(around - steady.max(), steady.min() - around)
    return float(max(0.0, beyond.max()))


def figures(waves, changes, supply):
    """Largest displacement of either output edge over all counted changes, and each pair's."""
    time, volts = waves["din"]
    rises = measure.crossings(time, volts, supply / 2, "rise")
    spans = np.diff(rises[rises > START / 2])
    if spans.size == 0 or np.any(np.abs(spans / PERIOD - 1) > dcc_clock_post.PERIOD_TOLERANCE) \
            or rises[-1] < time[-1] - 2 * PERIOD:
        raise RecordError("the input does not toggle at its period")
    out_rises, out_falls = dcc_clock_post.swing_edges(*waves["clk"], dcc_clock_post.LOW_SHARE * supply,
                                                      dcc_clock_post.HIGH_SHARE * supply)
    moved = dcc_clock_post.drift(*waves["xchain.xdcc.gp"], START)
    if abs(moved) > dcc_clock_post.GP_DRIFT:
        raise RecordError(f"gp moved {moved * 1e3:.2f} mV in the 20 ns before the first change")
    results = {}
    for at, old, new, counted in changes:
        if not counted:
            continue
        worst = max(displacement(rises, out_rises, at), displacement(rises, out_falls, at))
        key = f"displacement_{min(old, new)}_{max(old, new)}_ps"
        results[key] = max(results.get(key, 0.0), 1e12 * worst)
    results["displacement_ps"] = max(results.values())
    results["input_duty_pct"] = measure.duty(time[time > START], volts[time > START], supply / 2)
    results["gp_drift_mv"] = 1e3 * moved
    return results


def kit_cells(folder):
    """Copy the kit's driver cells into the run's folder."""
    path = (folder / "kitcells.spice").resolve()
    subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(path)], check=True, stdout=sys.stderr)
    return path


def main():
    folder = spicerun.work_folder()
    kitcells = kit_cells(folder)
    changes, stop = schedule()
    print(f"{sum(counted for *_, counted in changes)} code changes to {stop * 1e9:.0f} ns at {spicerun.corner()}",
          file=sys.stderr, flush=True)
    text, cpu = spicerun.run(deck(kitcells, changes, stop), "dcc_code_change", minutes=RUN_MINUTES)
    waves = measure.read_wrdata(folder / "dcc_code_change.dat", WAVES)
    results = figures(waves, changes, spicerun.vdd())
    results["cpu_seconds"] = cpu
    spicerun.report(results)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, RecordError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"dcc_code_change: {error}", file=sys.stderr)
        sys.exit(1)
