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

# The operating point may leave fb high, so the first fb edge can take a whole period of the first
# modulus; that modulus only fills the time before it.
WARMUP = [20]
FIRST_FB_PERIODS = WARMUP[0] + 4
MASH_LENGTH = 3
STEPS_PER_CYCLE = 50

# Every modulus once, split between the runs. The late run's first steps set each bit both ways
# into a modulus whose lower bits are clear, where that bit's cell reads it soonest after fb.
EARLY_ORDER = [19, 27, 20, 26, 21, 25, 22, 23]
LATE_ORDER = [31, 16, 24, 30, 17, 28, 18, 29]

# Modulus sequencer timing. The early run loads p as fast as the bench's path allows; the late run
# puts the last p edge SETUP_GUARD_NS ahead of the chain's first read after fb. At tt the TSPC cell
# misses a rising p0 that comes 0.09 ns ahead of that read and takes one 0.14 ns ahead, so the guard
# leaves room for the slower corners.
EARLY_CLOCK_DELAY_NS = 0.001
EARLY_LIMIT_NS = 0.5
SETUP_GUARD_NS = 0.25
LATE_TOLERANCE_NS = 0.03

# Cell clocks and modulus outputs inside the chain, by cell
CELL_CLOCKS = ["in", "xmmd.out0", "xmmd.out1", "xmmd.out2"]
CELL_MODOUTS = ["xmmd.mod0", "xmmd.mod1", "xmmd.mod2", "fb"]
WAVES = ["in", "fb", "p0", "p1", "p2", "p3", "xmmd.out0", "xmmd.out1", "xmmd.out2",
         "xmmd.mod0", "xmmd.mod1", "xmmd.mod2"]


def log(message):
    print(message, file=sys.stderr, flush=True)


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


def early_sequence():
    return WARMUP + EARLY_ORDER


def late_sequence():
    return WARMUP + LATE_ORDER + mash_moduli(MASH_LENGTH)


def soonest_read_flips(moduli):
    """(bit, new value) for every change of a p bit into a modulus whose lower p bits are clear."""
    flips = set()
    for before, after in zip(moduli, moduli[1:]):
        old, new = before - 16, after - 16
        for bit in range(4):
            lower_clear = new & ((1 << bit) - 1) == 0
            if (old ^ new) >> bit & 1 and lower_clear:
                flips.add((bit, new >> bit & 1))
    return flips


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


def covered(fb, clock):
    """fb edges up to the last clock edge; one at the very end of the record closes no period that is counted."""
    fb = _check_edges(fb, "fb", 1)
    return fb[fb <= _check_edges(clock, "clock", 1)[-1]]


def expected_counts(moduli, span):
    """Moduli of the periods from the first fb edge in a run that goes on for span input periods after
    it. The first modulus only fills the time before that edge, and whole periods after the sequence
    repeat its last modulus."""
    if span < sum(moduli[1:]):
        raise ValueError(f"a span of {span:.1f} input periods is shorter than the sequence")
    spare = int(span - 2 - sum(moduli[1:])) // moduli[-1]
    return moduli[1:] + [moduli[-1]] * max(spare, 0)


def count_errors(counts, expected):
    """Periods whose count differs from the expected modulus, plus any period missing or extra."""
    counts, expected = list(counts), list(expected)
    if not expected:
        raise ValueError("no expected periods")
    wrong = sum(1 for count, modulus in zip(counts, expected) if count != modulus)
    return wrong + abs(len(counts) - len(expected))


def read_edges(clock_rises, modout_rises, modout_falls):
    """Clock rising edges that fall while the cell's modout is high, where the cell samples its p bit.

    modout changes only after a clock edge, so the edge that raises it lies outside its high time and
    the edge that ends it lies inside.
    """
    clock = _check_edges(clock_rises, "cell clock", 1)
    rises = _check_edges(modout_rises, "modout rises", 1)
    falls = _check_edges(modout_falls, "modout falls", 0)

    # Pair each rise with the first fall after it; a high time still open runs to the record's end
    after = np.searchsorted(falls, rises)
    ends = np.where(after < falls.size, falls[np.minimum(after, falls.size - 1)], np.inf)
    if np.any(ends[:-1] > rises[1:]):
        raise ValueError("modout rises twice without falling")
    inside = np.zeros(clock.size, dtype=bool)
    for start, end in zip(rises, ends):
        inside |= (clock > start) & (clock < end)
    return clock[inside]


def p_window(fb, reads):
    """Last read before each fb edge and first read after it, relative to that edge, over every period.

    Returns (opens, closes): the latest of the last reads (negative) and the earliest of the first
    reads. Only fb edges with a whole period on both sides are used.
    """
    fb = _check_edges(fb, "fb", 3)
    reads = np.sort(np.concatenate([_check_edges(bit, "reads", 0) for bit in reads]))
    lasts, firsts = [], []
    for before, edge, after in zip(fb[:-2], fb[1:-1], fb[2:]):
        previous = reads[(reads > before) & (reads < edge)]
        following = reads[(reads > edge) & (reads < after)]
        if previous.size == 0 or following.size == 0:
            raise ValueError(f"the period around the fb edge at {edge * 1e9:.3f} ns holds no read")
        lasts.append(previous[-1] - edge)
        firsts.append(following[0] - edge)
    return max(lasts), min(firsts)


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


def kit_cells(folder):
    path = folder / "kitcells.spice"
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(path)], check=True,
                   stdout=subprocess.DEVNULL)
    return path


def period_ps(mhz):
    """Clock period in whole picoseconds, rounded down so that the frequency is at least mhz."""
    return int(1e6 / mhz)


def clock_source(period):
    """Input clock: a sine squared up by a kit buffer, so the source adds no breakpoints."""
    return (f"Vclock raw 0 sin({{vdd / 2}} {{vdd / 2}} {1 / period:.8g} 0 0 -90)\n"
            f"Xclock raw 0 0 vbench vbench in sky130_fd_sc_hd__buf_2\n")


def count_deck(title, cells, table, period, stop, clock_delay):
    step = period / STEPS_PER_CYCLE
    columns = " ".join(f"v({name})" for name in WAVES)
    threshold = f"{spicerun.vdd() / 2:.4g}"
    return spicerun.deck_head(title, ["spice/mmd.sp"]) + f"""\
.include "{cells}"
.options method=trap bypass=1

* supplies
Vbench vbench 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}

* input clock
{clock_source(period)}
* chain under test
Xmmd vdiv 0 in p0 p1 p2 p3 fb mmd

* fb loads: the PFD input and the modulator's clock pin
Xpfdload fb 0 0 vbench vbench pfdin sky130_fd_sc_hd__buf_2
Clogicload fb 0 2f

* modulus sequencer on fb, through kit buffers
Vzero zero 0 0
Asense [fb zero] [fb_d zero_d] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Asequence [zero_d] fb_d zero_d [q0 q1 q2 q3] sequencer
.model sequencer d_state(clk_delay={clock_delay:.4g} reset_delay={clock_delay:.4g} state_file="{table}" reset_state=0)
Adrive [q0 q1 q2 q3] [pa0 pa1 pa2 pa3] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
Xp0 pa0 0 0 vbench vbench p0 sky130_fd_sc_hd__buf_2
Xp1 pa1 0 0 vbench vbench p1 sky130_fd_sc_hd__buf_2
Xp2 pa2 0 0 vbench vbench p2 sky130_fd_sc_hd__buf_2
Xp3 pa3 0 0 vbench vbench p3 sky130_fd_sc_hd__buf_2

.tran {step:.4g} {stop:.5g} 0 {step:.4g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata counts.txt {columns}
meas tran supply_from when v(fb)={threshold} rise=1
meas tran supply_to when v(fb)={threshold} rise=last
meas tran supply_current avg i(Vdiv) from=supply_from to=supply_to
print supply_from supply_to supply_current
.endc
.end
"""


def count_run(name, cells, folder, moduli, mhz, clock_delay_ns, vdd, first_fb_periods=FIRST_FB_PERIODS):
    """Run one modulus sequence and return its counts, p delays and read window.

    The first fb edge comes within first_fb_periods of the start; the sequencer holds its last modulus
    after that, so any whole period past the sequence counts as that modulus.
    """
    table = folder / f"{name}_moduli.txt"
    table.write_text(state_table(moduli))
    period = period_ps(mhz) * 1e-12
    stop = (first_fb_periods + sum(moduli[1:]) + 3) * period
    log(f"{name} run: {len(moduli)} periods at {1e-6 / period:.1f} MHz, sequencer delay {clock_delay_ns:.3f} ns")
    deck = count_deck(f"divider counts, p {name}", cells, table, period, stop, clock_delay_ns * 1e-9)
    text, cpu = spicerun.run(deck, f"divider_{name}", minutes=8)
    supply = spicerun.figures(text, ["supply_from", "supply_to", "supply_current"])
    if supply["supply_to"] - supply["supply_from"] < 16 * period:
        raise spicerun.SimulationError(f"{name} run: the supply window holds no whole period")
    waves_path = folder / f"{name}_counts.txt"
    (folder / "counts.txt").replace(waves_path)
    time, waves = read_waves(waves_path, WAVES)

    # Count every period; period k starts on the fb edge that loads moduli[k + 1]
    threshold = vdd / 2
    clock = rising_edges(time, waves["in"], threshold)
    fb = rising_edges(time, waves["fb"], threshold)
    if fb.size == 0 or fb[0] > first_fb_periods * period:
        raise spicerun.SimulationError(f"{name} run: no fb edge in the first {first_fb_periods} input periods")
    counts = period_counts(clock, covered(fb, clock))
    expected = expected_counts(moduli, (stop - fb[0]) / period)
    counts = counts[: len(expected)]
    errors = count_errors(counts, expected)
    for number, (count, modulus) in enumerate(zip(counts, expected)):
        if count != modulus:
            log(f"{name} period {number}: counted {count}, expected {modulus}")
    if len(counts) != len(expected):
        log(f"{name} run: {len(counts)} periods found, {len(expected)} expected")
    log(f"{name} run: {len(counts)} periods counted, {errors} wrong, {cpu / 60:.2f} CPU minutes")

    # Time the p edges and the cells' reads against fb
    delays = p_delays(time, waves, fb, threshold)
    if delays.size == 0:
        raise spicerun.SimulationError(f"{name} run: p never changed")
    reads = []
    for clock_name, modout_name in zip(CELL_CLOCKS, CELL_MODOUTS):
        reads.append(read_edges(rising_edges(time, waves[clock_name], threshold),
                                rising_edges(time, waves[modout_name], threshold),
                                rising_edges(time, -waves[modout_name], -threshold)))
    opens, closes = p_window(fb, reads)
    log(f"{name} run: p reaches the cells {delays.min() * 1e9:.3f} to {delays.max() * 1e9:.3f} ns after fb; "
        f"the cells read p from {closes * 1e9:.3f} ns after fb to {-opens * 1e9:.3f} ns before the next")
    return {"errors": errors, "delays": delays, "opens": opens, "closes": closes, "cpu": cpu,
            "power_mw": -supply["supply_current"] * vdd * 1000,
            "first_fb_periods": fb[0] / period}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", type=float, help="input frequency for the count runs instead of the table's")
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

    # Load p as soon as the bench can after fb
    early = count_run("early", cells, folder, early_sequence(), mhz, EARLY_CLOCK_DELAY_NS, vdd)
    if not 0 < early["delays"].min() <= early["delays"].max() < EARLY_LIMIT_NS * 1e-9:
        raise spicerun.SimulationError(f"early p edges are not within {EARLY_LIMIT_NS} ns after fb")

    # Load p just ahead of the first read, through the same path
    path_ns = early["delays"].max() * 1e9 - EARLY_CLOCK_DELAY_NS
    target_ns = early["closes"] * 1e9 - SETUP_GUARD_NS
    late = count_run("late", cells, folder, late_sequence(), mhz, target_ns - path_ns, vdd,
                     int(np.ceil(early["first_fb_periods"])) + 1)
    latest_ns = late["delays"].max() * 1e9
    if abs(latest_ns - target_ns) > LATE_TOLERANCE_NS:
        raise spicerun.SimulationError(f"late p edges end {latest_ns:.3f} ns after fb, not {target_ns:.3f} ns")
    closes_ns = min(early["closes"], late["closes"]) * 1e9
    if latest_ns >= closes_ns:
        raise spicerun.SimulationError(f"late p edges at {latest_ns:.3f} ns fall after the first read "
                                       f"at {closes_ns:.3f} ns")

    spicerun.report({
        "count_errors": early["errors"] + late["errors"],
        "max_input_mhz": 1e6 / period_ps(mhz),
        "p_early_ns": early["delays"].min() * 1e9,
        "p_late_ns": latest_ns,
        "window_close_ns": closes_ns,
        "window_open_ns": max(early["opens"], late["opens"]) * 1e9,
        "count_power_mw": late["power_mw"],
        "cpu_minutes": (early["cpu"] + late["cpu"]) / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, subprocess.CalledProcessError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
