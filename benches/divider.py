#!/usr/bin/env python3
"""Divider chain counts"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

# Input frequency for the count runs, by process: 1.15 times the highest band's frequency
TEST_MHZ = {"tt": 1500.0, "ss": 1400.0, "ff": 1750.0, "sf": 1500.0, "fs": 1500.0}
POWER_MHZ = 750.0
POWER_P = 4
WARMUP_PERIODS = 2
STATIC_PERIODS = 2
EXTREMES = [31, 16, 31, 16, 24, 31, 17, 30, 16]
MASH_LENGTH = 34
LEAST_CHANGES = 40
P_DELAY_LIMITS_NS = (1.0, 1.5)
STEPS_PER_CYCLE = 60
EDGE_PS = 60


def mash_moduli(count, fraction=0.55, bits=24):
    """Moduli of a MASH 1-1-1 on 19 + fraction, from cleared accumulators (16 to 23)."""
    modulus = 1 << bits
    step = int(round(fraction * modulus))
    first = second = third = 0
    carry2_last = carry3_last = carry3_before = 0
    moduli = []
    for _ in range(count):
        first += step
        carry1, first = divmod(first, modulus)
        second += first
        carry2, second = divmod(second, modulus)
        third += second
        carry3, third = divmod(third, modulus)
        correction = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
        moduli.append(19 + correction)
    return moduli


def modulus_sequence():
    """Warm-up, every static modulus, then a modulator-like sequence with the extremes side by side."""
    warmup = [20] * (WARMUP_PERIODS + 1)

    # Hold each modulus, taking them from both ends so that every step is a large one
    order = [modulus for low in range(16, 24) for modulus in (low, 47 - low)]
    static = [modulus for modulus in order for _ in range(STATIC_PERIODS)]

    changing = mash_moduli(MASH_LENGTH) + EXTREMES
    changes = sum(1 for before, after in zip(static[-1:] + changing, changing) if before != after)
    if changes < LEAST_CHANGES:
        raise ValueError(f"the changing part has {changes} changes, fewer than {LEAST_CHANGES}")
    return warmup + static + changing


def state_table(moduli):
    """d_state file: state k drives p = moduli[k] - 16 and steps to k + 1 on every fb edge."""
    lines = ["* modulus sequencer, one state a period"]
    last = len(moduli) - 1
    for state, modulus in enumerate(moduli):
        p = modulus - 16
        if not 0 <= p <= 15:
            raise ValueError(f"modulus {modulus} is outside 16..31")
        outputs = " ".join(f"{(p >> bit) & 1}s" for bit in range(4))
        following = min(state + 1, last)
        for level in "01":
            lines.append(f"{state} {outputs} {level} -> {following}")
    return "\n".join(lines) + "\n"


def rising_edges(time, wave, threshold):
    """Times where wave rises through threshold, interpolated between samples."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    index = np.nonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _check_edges(edges, name, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{name} needs at least {least} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds an edge that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not in order")
    return edges


def period_counts(clock, fb):
    """Clock rising edges in each fb period.

    Each window opens half a clock period away from the clock edge that launched its fb edge, so a
    few picoseconds of change in the chain's delay can never move an edge into the next window.
    """
    clock = _check_edges(clock, "clock", 3)
    fb = _check_edges(fb, "fb", 2)
    period = float(np.median(np.diff(clock)))

    # Place the window edges mid-way between clock edges
    previous = np.searchsorted(clock, fb, side="right") - 1
    if previous[0] < 0 or fb[-1] > clock[-1]:
        raise ValueError("the clock does not span every fb edge")
    phase = 2 * np.pi * (fb - clock[previous]) / period
    lag = (np.angle(np.mean(np.exp(1j * phase))) % (2 * np.pi)) / (2 * np.pi) * period
    bounds = fb - lag + period / 2
    if bounds[0] < clock[0]:
        raise ValueError("the clock does not span every fb edge")

    return np.diff(np.searchsorted(clock, bounds)).astype(int).tolist()


def count_errors(counts, expected):
    """Periods whose count differs from the expected modulus, plus any period missing or extra."""
    counts, expected = list(counts), list(expected)
    if not expected:
        raise ValueError("no expected periods")
    wrong = sum(1 for count, modulus in zip(counts, expected) if count != modulus)
    return wrong + abs(len(counts) - len(expected))


def read_waves(path, names):
    """Columns of a wrdata file written with a single time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"missing waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = ["time"] + [f"v({name})" for name in names]
    if [column.lower() for column in header] != wanted:
        raise spicerun.SimulationError(f"{path} has columns {header}, expected {wanted}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise spicerun.SimulationError(f"{path}: unreadable line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(wanted) or data.shape[0] < 100:
        raise spicerun.SimulationError(f"{path} holds no usable waveform")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}


def kit_cells(folder):
    path = folder / "kitcells.spice"
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(path)], check=True,
                   stdout=subprocess.DEVNULL)
    return path


def period_ps(mhz):
    """Clock period in whole picoseconds, rounded down so that the frequency is at least mhz."""
    return int(1e6 / mhz)


def count_deck(title, cells, table, mhz, stop):
    period = period_ps(mhz) * 1e-12
    return spicerun.deck_head(title, ["spice/mmd.sp"]) + f"""\
.include "{cells}"
.options method=trap minbreak=1e-15 bypass=1

* supplies
Vbench vbench 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}

* input clock through a kit buffer
Vclock raw 0 pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS * 1e-12:.4g} {period:.4g})
Xclock raw 0 0 vbench vbench in sky130_fd_sc_hd__buf_2

* chain under test
Xmmd vdiv 0 in p0 p1 p2 p3 fb mmd

* fb loads: the PFD input and the modulator's clock pin
Xpfdload fb 0 0 vbench vbench pfdin sky130_fd_sc_hd__buf_2
Clogicload fb 0 2f

* modulus sequencer on fb; its 1.1 ns clock delay puts p at the cells 1.0 to 1.5 ns after fb
Vzero zero 0 0
Asense [fb zero] [fb_d zero_d] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Asequence [zero_d] fb_d zero_d [q0 q1 q2 q3] sequencer
.model sequencer d_state(clk_delay=1.1n reset_delay=1.1n state_file="{table}" reset_state=0)
Adrive [q0 q1 q2 q3] [pa0 pa1 pa2 pa3] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
Xp0 pa0 0 0 vbench vbench p0 sky130_fd_sc_hd__buf_2
Xp1 pa1 0 0 vbench vbench p1 sky130_fd_sc_hd__buf_2
Xp2 pa2 0 0 vbench vbench p2 sky130_fd_sc_hd__buf_2
Xp3 pa3 0 0 vbench vbench p3 sky130_fd_sc_hd__buf_2

.tran {period / STEPS_PER_CYCLE:.4g} {stop:.5g} 0 {period / STEPS_PER_CYCLE:.4g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata counts.txt v(in) v(fb) v(p0) v(p1) v(p2) v(p3)
.endc
.end
"""


def power_deck(title, cells, periods, vdd):
    period = period_ps(POWER_MHZ) * 1e-12
    stop = (periods + 2) * (16 + POWER_P) * period
    bits = "\n".join(f"Vpa{bit} pa{bit} 0 {{vdd * {(POWER_P >> bit) & 1}}}\n"
                     f"Xp{bit} pa{bit} 0 0 vbench vbench p{bit} sky130_fd_sc_hd__buf_2" for bit in range(4))
    return spicerun.deck_head(title, ["spice/mmd.sp"]) + f"""\
.include "{cells}"
.options method=trap minbreak=1e-15 bypass=1

* supplies
Vbench vbench 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}

* input clock through a kit buffer
Vclock raw 0 pulse(0 {{vdd}} 0 {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS * 1e-12:.4g} {period:.4g})
Xclock raw 0 0 vbench vbench in sky130_fd_sc_hd__buf_2

* static modulus through kit buffers
{bits}

* chain and its fb loads
Xmmd vdiv 0 in p0 p1 p2 p3 fb mmd
Xpfdload fb 0 0 vbench vbench pfdin sky130_fd_sc_hd__buf_2
Clogicload fb 0 2f

.tran {period / STEPS_PER_CYCLE:.4g} {stop:.5g} 0 {period / STEPS_PER_CYCLE:.4g}
.control
set num_threads=1
run
meas tran power_first when v(fb)={vdd / 2:.4g} rise=2
meas tran power_last when v(fb)={vdd / 2:.4g} rise={periods + 2}
meas tran power_current avg i(Vdiv) from=power_first to=power_last
print power_current
.endc
.end
"""


def p_delays(time, waves, fb, threshold):
    """Delay from each fb rising edge to every p edge that follows it."""
    delays = []
    for bit in range(4):
        wave = waves[f"p{bit}"]
        edges = np.concatenate((rising_edges(time, wave, threshold), rising_edges(time, -wave, -threshold)))
        for edge in edges:
            before = fb[fb < edge]
            if before.size:
                delays.append(edge - before[-1])
    return np.array(delays)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", type=float, help="input frequency for the count run instead of the table's")
    arguments = parser.parse_args()

    process = os.environ.get("SIGNOFF_PROCESS", spicerun.corner())
    if arguments.mhz:
        mhz = arguments.mhz
    elif process in TEST_MHZ:
        mhz = TEST_MHZ[process]
    else:
        raise SystemExit(f"no test frequency for process {process}")
    vdd = spicerun.vdd()
    folder = spicerun.work_folder()
    cells = kit_cells(folder)

    # Count run
    moduli = modulus_sequence()
    table = folder / "moduli.txt"
    table.write_text(state_table(moduli))
    mhz = 1e6 / period_ps(mhz)
    stop = (31 + sum(moduli) + 8) / (mhz * 1e6)
    print(f"counting {len(moduli)} periods at {mhz:.1f} MHz", file=sys.stderr, flush=True)
    _, count_cpu = spicerun.run(count_deck("divider counts", cells, table, mhz, stop), "divider_counts", minutes=15)
    time, waves = read_waves(folder / "counts.txt", ["in", "fb", "p0", "p1", "p2", "p3"])
    clock = rising_edges(time, waves["in"], vdd / 2)
    fb = rising_edges(time, waves["fb"], vdd / 2)

    # Compare every period after the warm-up; period k starts on the fb edge that loads moduli[k + 1]
    counts = period_counts(clock, fb)[WARMUP_PERIODS:]
    expected = moduli[WARMUP_PERIODS + 1:]
    counts = counts[: len(expected)] if len(counts) > len(expected) else counts
    errors = count_errors(counts, expected)
    for number, (count, modulus) in enumerate(zip(counts, expected)):
        if count != modulus:
            print(f"period {number}: counted {count}, expected {modulus}", file=sys.stderr)
    print(f"{len(counts)} periods counted, {errors} wrong", file=sys.stderr, flush=True)

    # Check the sequencer's timing
    delays = p_delays(time, waves, fb, vdd / 2)
    if delays.size == 0:
        raise spicerun.SimulationError("p never changed")
    low, high = delays.min() * 1e9, delays.max() * 1e9
    print(f"p reaches the cells {low:.2f} to {high:.2f} ns after fb rises", file=sys.stderr, flush=True)
    if low < P_DELAY_LIMITS_NS[0] or high > P_DELAY_LIMITS_NS[1]:
        raise spicerun.SimulationError(f"p delay {low:.2f} to {high:.2f} ns is outside the bench's window")

    # Power run
    text, power_cpu = spicerun.run(power_deck("divider power", cells, 3, vdd), "divider_power", minutes=10)
    power = spicerun.figures(text, ["power_first", "power_last", "power_current"])
    if power["power_last"] <= power["power_first"]:
        raise spicerun.SimulationError("power window is empty")
    power_mw = -power["power_current"] * vdd * 1000

    spicerun.report({
        "count_errors": errors,
        "max_input_mhz": mhz,
        "power_mw": power_mw,
        "cpu_minutes": (count_cpu + power_cpu) / 60,
    })


if __name__ == "__main__":
    main()
