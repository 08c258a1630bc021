#!/usr/bin/env python3
"""Oscillator bands and local gain"""

import csv
import io
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BITS = 5
CODES = list(range(2 ** BITS))
VCTRL_V = [0.45, 0.65, 0.85, 1.05, 1.25]
TARGET_MHZ = 750.0
SLOPE_STEP_V = 0.05

# Each point is a transient from the operating point: the ring is kicked, runs START_NS, then
# PERIODS periods are counted
START_NS = 2.0
PERIODS = 10
STEPS_PER_CYCLE = 50

# Two workers run one deck a code, from code 0 up and from code 31 down. A worker's first code is run
# one voltage at a time, the first with a step and window that fit FIRST_MHZ and each later one
# sized from the one before with NEXT_MARGIN. Later codes are predicted from the codes before them,
# with NEXT_MARGIN after one code and MARGIN after two.
WORKERS = 2
FIRST_MHZ = (350.0, 1400.0)
NEXT_MARGIN = 0.12
MARGIN = 0.03

RING_KICK = ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4"


class TableError(ValueError):
    pass


# band table calculations


def read_table(text):
    """Band table from CSV text: a header 'code' plus control voltages, then one row a code."""
    rows = [row for row in csv.reader(io.StringIO(text)) if row and not row[0].startswith("#")]
    if len(rows) < 3:
        raise TableError("the band table has fewer than two bands")
    header = rows[0]
    if header[0].strip() != "code":
        raise TableError(f"the band table's first column is {header[0]!r}, not 'code'")
    try:
        voltages = [float(name.strip().removeprefix("f_").removesuffix("v").replace("p", ".")) for name in header[1:]]
    except ValueError as error:
        raise TableError(f"unreadable control voltage in the header {header}") from error
    if len(voltages) < 2 or sorted(voltages) != voltages or len(set(voltages)) != len(voltages):
        raise TableError(f"the header's control voltages {voltages} are not rising")
    table = {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise TableError(f"row {row} has {len(row)} fields, not {len(header)}")
        try:
            code = int(row[0])
            frequencies = [float(value) for value in row[1:]]
        except ValueError as error:
            raise TableError(f"unreadable row {row}") from error
        if code in table:
            raise TableError(f"code {code} appears twice")
        if not all(value > 0 for value in frequencies):
            raise TableError(f"code {code} has a frequency that is not positive")
        table[code] = frequencies
    codes = sorted(table)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TableError(f"the codes {codes} are not consecutive")
    return voltages, table


def write_table(voltages, table):
    """CSV text of a band table, frequencies in MHz."""
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["code"] + [f"f_{voltage:.2f}v" for voltage in voltages])
    for code in sorted(table):
        writer.writerow([code] + [f"{value:.4f}" for value in table[code]])
    return out.getvalue()


def check_table(voltages, table):
    if len(table) < 2:
        raise TableError("the band table has fewer than two bands")
    for code, frequencies in table.items():
        if len(frequencies) != len(voltages):
            raise TableError(f"code {code} has {len(frequencies)} frequencies for {len(voltages)} control voltages")
        if not all(value > 0 for value in frequencies):
            raise TableError(f"code {code} has a frequency that is not positive")


def band_edges(voltages, table):
    """Lowest band at the lowest control voltage and highest band at the highest, in the table's unit."""
    check_table(voltages, table)
    return min(row[0] for row in table.values()), max(row[-1] for row in table.values())


def band_overlap(voltages, table):
    """Least overlap of adjacent codes over the control range, in percent, and the pair that sets it.

    The slower of two codes is the one with the lower mean frequency over the control range, so the
    bank may run either way with the code.
    """
    check_table(voltages, table)
    codes = sorted(table)
    worst = None
    for low, high in zip(codes, codes[1:]):
        first, second = table[low], table[high]
        slow, fast = (first, second) if sum(first) <= sum(second) else (second, first)
        overlap = (max(slow) - min(fast)) / min(fast) * 100
        if worst is None or overlap < worst[0]:
            worst = (overlap, low, high)
    return worst


def crossing(voltages, frequencies, target):
    """Control voltage where a band's curve passes the target, by linear interpolation."""
    if len(voltages) != len(frequencies) or len(voltages) < 2:
        raise TableError("a band curve needs matching voltages and frequencies, two at least")
    for index in range(len(voltages) - 1):
        f0, f1 = frequencies[index], frequencies[index + 1]
        if f0 == f1:
            continue
        if min(f0, f1) <= target <= max(f0, f1):
            v0, v1 = voltages[index], voltages[index + 1]
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise TableError(f"the band runs from {min(frequencies):.1f} to {max(frequencies):.1f}, "
                     f"not through {target:.1f}")


def lock_band(voltages, table, target, at):
    """Code whose frequency at the control voltage 'at' is nearest the target, and where it meets the target."""
    check_table(voltages, table)
    if at not in voltages:
        raise TableError(f"the table has no column at {at} V")
    column = voltages.index(at)
    code = min(sorted(table), key=lambda code: abs(table[code][column] - target))
    return code, crossing(voltages, table[code], target)


def local_slope(points):
    """Slope (frequency per volt) from the lowest and highest of (voltage, frequency) points around the lock."""
    if len(points) < 2:
        raise TableError("the slope needs two points at least")
    ordered = sorted(points)
    (v_low, f_low), (v_high, f_high) = ordered[0], ordered[-1]
    if v_high - v_low <= 0:
        raise TableError("the slope's points are at one voltage")
    return (f_high - f_low) / (v_high - v_low)


# decks


def circuit(kitcells, code, nodeset):
    """Bias, oscillator at one code and its real loads."""
    bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(BITS))
    return f""".include "{kitcells}"
.options method=trap

* supplies, the oscillator's own for its power
Vdd vdd 0 {{vdd}}
Vvco vddvco 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* control voltage through a 10 kOhm source
Vc vcsrc 0 {VCTRL_V[0]}
Rc vcsrc vctrl 10k

* digital inputs through kit buffers
Vhigh high_raw 0 {{vdd}}
Vlow low_raw 0 0
Xhigh high_raw 0 0 vdrive vdrive high sky130_fd_sc_hd__buf_2
Xlow low_raw 0 0 vdrive vdrive low sky130_fd_sc_hd__buf_2

* bias and the pump's reference diode
Xbias vdd 0 high icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* oscillator, band code {code}, bypass off
Xvco vddvco 0 vctrl {bits} ivco low vmid out vco

* loads: first divider cell and the corrector at mid-scale trim
Xdiv vdd 0 out low low div_out div_modout div23_tspc
Xdcc vdd 0 out low low low low low high idcc low vmid dcc_cmp dcc_out dcc

* The ring is kicked and vgnd started near its running level, because from the ring's balanced
* operating point the sink sits in triode and its gate charge would shift the filtered gate by 20 mV.
{RING_KICK}
{nodeset}
"""


def point_name(code, voltage):
    return f"c{code}_{round(voltage * 1000)}"


def deck(kitcells, code, points, nodeset=""):
    """One deck for a code, with a transient for each (voltage, step in ps, window in ns) in turn."""
    threshold = spicerun.vdd() / 2
    td = START_NS * 1e-9
    control = ["set num_threads=1", "save v(out) i(vvco)"]
    for voltage, step_ps, window_ns in points:
        name = point_name(code, voltage)
        stop = (START_NS + window_ns) * 1e-9
        control += [
            f"alter vc {voltage:.4f}",
            f"tran {step_ps:.2f}p {stop:.4e} 0 {step_ps:.2f}p",
            f"meas tran p_{name} trig v(out) val={threshold:.4f} td={td:.4e} rise=1 "
            f"targ v(out) val={threshold:.4f} td={td:.4e} rise={PERIODS + 1}",
            f"meas tran i_{name} avg i(vvco) from={td:.4e} to={stop:.4e}",
            f"echo p_{name} = $&p_{name}",
            f"echo i_{name} = $&i_{name}",
            "destroy all",
        ]
    return (spicerun.deck_head(f"oscillator band {code}") + circuit(kitcells, code, nodeset)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def point_results(text, code, points):
    """Frequency (MHz) and oscillator supply current (A) at each voltage, checked for its window and step."""
    names = [f"{kind}_{point_name(code, voltage)}" for voltage, _, _ in points for kind in ("p", "i")]
    values = spicerun.figures(text, names)
    results = []
    for voltage, step_ps, window_ns in points:
        name = point_name(code, voltage)
        span = values[f"p_{name}"]
        if not 0 < span <= window_ns * 1e-9:
            raise spicerun.SimulationError(f"code {code} at {voltage:.3f} V: {PERIODS} periods took "
                                           f"{span * 1e9:.2f} ns, outside the {window_ns:.2f} ns window")
        frequency = PERIODS / span
        if frequency * STEPS_PER_CYCLE * step_ps * 1e-12 > 1:
            raise spicerun.SimulationError(f"code {code} at {voltage:.3f} V: {step_ps:.2f} ps steps give under "
                                           f"{STEPS_PER_CYCLE} a cycle at {frequency / 1e6:.0f} MHz")
        results.append((frequency / 1e6, -values[f"i_{name}"]))
    return results


def window_for(slowest_mhz):
    return math.ceil((PERIODS + 1) / slowest_mhz * 1e3 * 4) / 4


def step_for(fastest_mhz):
    return math.floor(1e6 / (STEPS_PER_CYCLE * fastest_mhz) * 100) / 100


def extrapolate(history):
    """Expected frequencies of the next code and the margin to allow, from the codes before it (oldest first).

    Two codes give a geometric step; one gives no step and a wider margin.
    """
    if not history:
        raise TableError("no code to predict from")
    if len(history) == 1:
        return list(history[-1]), NEXT_MARGIN
    before, last = history[-2], history[-1]
    return [value * value / previous for previous, value in zip(before, last)], MARGIN


# runs


def operating_point(kitcells):
    """Node voltages inside the blocks at one operating point, as a .nodeset that saves gmin stepping later."""
    text, _ = spicerun.run(spicerun.deck_head("oscillator operating point") + circuit(kitcells, CODES[0], "")
                           + ".control\nset num_threads=1\nop\nprint all\n.endc\n.end\n", "vco_op", minutes=5)
    nodes = re.findall(r"(?m)^\s*(x[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(nodes) < 20:
        raise spicerun.SimulationError(f"the operating point printed {len(nodes)} block nodes")
    return "\n".join(f".nodeset v({name})={value}" for name, value in nodes)


def run_code(kitcells, code, points, nodeset, name):
    text, _ = spicerun.run(deck(kitcells, code, points, nodeset), name, minutes=10)
    return point_results(text, code, points)


def sweep(kitcells, nodeset):
    """Frequency of every code at every control voltage, two workers meeting in the middle of the bank."""
    half = len(CODES) // 2
    orders = [CODES[:half], CODES[half:][::-1]]
    table, failures = {}, []

    def first_row(code):
        # one deck a voltage, each sized from the voltage before it
        row = []
        for index, voltage in enumerate(VCTRL_V):
            if row:
                point = (voltage, step_for(row[-1] * (1 + NEXT_MARGIN)), window_for(row[-1] * (1 - NEXT_MARGIN)))
            else:
                point = (voltage, step_for(FIRST_MHZ[1]), window_for(FIRST_MHZ[0]))
            row.append(run_code(kitcells, code, [point], nodeset, f"vco_band_{code}_{index}")[0][0])
        return row

    def work(order):
        history = []
        for code in order:
            try:
                if history:
                    expected, margin = extrapolate(history)
                    points = [(voltage, step_for(value * (1 + margin)), window_for(value * (1 - margin)))
                              for voltage, value in zip(VCTRL_V, expected)]
                    row = [frequency for frequency, _ in run_code(kitcells, code, points, nodeset, f"vco_band_{code}")]
                else:
                    row = first_row(code)
            except spicerun.SimulationError as error:
                failures.append(error)
                return
            table[code] = row
            history.append(row)
            print(f"code {code:2d}: " + " ".join(f"{value:7.1f}" for value in row) + " MHz",
                  file=sys.stderr, flush=True)
            if failures:
                return

    threads = [threading.Thread(target=work, args=(order,)) for order in orders[:WORKERS]]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return table


def main():
    folder = spicerun.work_folder()
    before = os.times()
    kitcells = (folder / "kitcells.spice").resolve()
    print(f"copying kit buffers to {kitcells}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(kitcells)],
                   check=True, stdout=sys.stderr)

    # operating point for the nodesets, then every band
    nodeset = operating_point(kitcells)
    print(f"band sweep at {spicerun.corner()}: {len(CODES)} codes at {VCTRL_V} V", file=sys.stderr, flush=True)
    table = sweep(kitcells, nodeset)
    (folder / "vco_bands.csv").write_text(write_table(VCTRL_V, table))

    # the figures come from the table as written
    voltages, table = read_table((folder / "vco_bands.csv").read_text())
    if voltages != VCTRL_V or sorted(table) != CODES:
        raise TableError("vco_bands.csv does not read back as written")

    # find the band and voltage for 750 MHz
    low, high = band_edges(VCTRL_V, table)
    overlap, first, second = band_overlap(VCTRL_V, table)
    code, guess = lock_band(VCTRL_V, table, TARGET_MHZ, 0.85)
    print(f"least overlap {overlap:.2f}% between codes {first} and {second}; "
          f"code {code} passes {TARGET_MHZ:.0f} MHz near {guess:.3f} V", file=sys.stderr, flush=True)

    # local slope around the lock voltage
    levels = [guess - SLOPE_STEP_V, guess, guess + SLOPE_STEP_V]
    fastest, slowest = max(table[code]) * (1 + MARGIN), min(table[code]) * (1 - MARGIN)
    points = [(level, step_for(fastest), window_for(slowest)) for level in levels]
    results = run_code(kitcells, code, points, nodeset, "vco_lock")
    frequencies = [frequency for frequency, _ in results]
    slope = local_slope(list(zip(levels, frequencies)))
    lock_v = crossing(levels, frequencies, TARGET_MHZ) if min(frequencies) <= TARGET_MHZ <= max(frequencies) \
        else guess + (TARGET_MHZ - frequencies[1]) / slope
    power_mw = results[1][1] * spicerun.vdd() * 1e3
    print(f"code {code}: {frequencies[0]:.2f}, {frequencies[1]:.2f}, {frequencies[2]:.2f} MHz at "
          f"{levels[0]:.3f}, {levels[1]:.3f}, {levels[2]:.3f} V; {power_mw:.3f} mW at {frequencies[1]:.1f} MHz",
          file=sys.stderr, flush=True)

    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    spicerun.report({
        "band_low_mhz": low,
        "band_high_mhz": high,
        "band_overlap_pct": overlap,
        "kvco_mhz_per_v": slope,
        "lock_band": code,
        "lock_vctrl_v": lock_v,
        "power_mw": power_mw,
        "cpu_minutes": cpu / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, TableError, OSError, subprocess.CalledProcessError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
