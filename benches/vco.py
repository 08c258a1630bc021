#!/usr/bin/env python3
"""Oscillator bands, local gain, supply ripple and temperature"""

import csv
import io
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
from scipy import special

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

BITS = 5
CODES = list(range(2 ** BITS))
SWEEP_V = [0.45, 1.25]
TARGET_MHZ = 750.0
SPREAD_LOW_MHZ = 746.25
SLOPE_STEP_V = 0.05

# Look for the largest local gain on the band that rises most over the sweep. Below 0.65 V every band
# of the model's table rises at about half its slope higher up, so the steps start there.
GAIN_V = [0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]

# Each point is a transient from the operating point: the ring is kicked, runs START_NS, then
# PERIODS periods are counted at STEPS_PER_CYCLE steps a cycle
START_NS = 1.5
PERIODS = 4
STEPS_PER_CYCLE = 50

# Two workers run one deck each, from code 0 up and from code 31 down. Each point's step and window
# are set inside the deck from the point before it at the same voltage, allowing MARGIN either way.
# A worker's first code starts from FIRST_MHZ and its higher voltage may run up to FIRST_RISE faster.
WORKERS = 2
FIRST_MHZ = (350.0, 1400.0)
FIRST_RISE = 0.6
MARGIN = 0.06

# Supply: the source resistance, the DC step for the supply sensitivity, and the ripple case
SOURCE_OHM = 1.0
SUPPLY_STEP_V = 0.05
RIPPLE_V = 0.01
RIPPLE_HZ = 37.5e6
RIPPLE_PERIODS = 2

# Temperature case: a band found at one end of the range must hold the spread at the other
TEMPERATURES_C = (-40.0, 125.0)
CONTROL_RANGE_V = (0.45, 1.25)
COARSE_V = [0.45, 0.85, 1.25]
TEMPERATURE_SPREAD = 0.15
SEARCH_CODES = 1
SEARCH_ROUNDS = 4

RING_KICK = ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4"

# The corrector loads out only in the lock point's deck. Its input inverter sits behind the level
# restorer and moved the ring's frequency by under 0.01%, while its 85 devices would add a third
# to every point of the sweep and the temperature probes.
CORRECTOR = "Xdcc vdd 0 out low low low low low high idcc low vmid dcc_out dcc_cmp dcc_out high dcc_vloc dcc"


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
    if not voltages[0] <= at <= voltages[-1]:
        raise TableError(f"{at} V is outside the table's {voltages[0]} to {voltages[-1]} V")
    code = min(sorted(table), key=lambda code: abs(np.interp(at, voltages, table[code]) - target))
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


def steepest_band(voltages, table):
    """Code whose frequency rises most from the first to the last control voltage, with that rise per volt."""
    check_table(voltages, table)
    code = max(sorted(table), key=lambda code: (table[code][-1] - table[code][0]) / (voltages[-1] - voltages[0]))
    return code, (table[code][-1] - table[code][0]) / (voltages[-1] - voltages[0])


def largest_slope(points):
    """Largest slope between neighbouring (voltage, frequency) points, and the two voltages it lies between."""
    if len(points) < 2:
        raise TableError("the slope needs two points at least")
    ordered = sorted(points)
    voltages = [voltage for voltage, _ in ordered]
    if len(set(voltages)) != len(voltages):
        raise TableError("two points at one control voltage")
    if not all(math.isfinite(frequency) and frequency > 0 for _, frequency in ordered):
        raise TableError("a frequency that is not positive")
    slopes = [((f1 - f0) / (v1 - v0), v0, v1) for (v0, f0), (v1, f1) in zip(ordered, ordered[1:])]
    return max(slopes)


def control_voltage(voltages, frequencies, target):
    """Control voltage for the target on a band's curve, extended along its end segment beyond the ends."""
    try:
        return crossing(voltages, frequencies, target)
    except TableError:
        pass
    ends = [(0, 1), (len(voltages) - 2, len(voltages) - 1)]
    first, second = min(ends, key=lambda pair: min(abs(frequencies[index] - target) for index in pair))
    f0, f1 = frequencies[first], frequencies[second]
    if f0 == f1:
        raise TableError("the band's end segment is flat")
    v0, v1 = voltages[first], voltages[second]
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def control_margin_mv(points, targets, low_v, high_v):
    """Least distance, in mV, from the control voltages of every target to the ends of the range.

    Negative when a target falls outside the range. The points are (voltage, frequency) pairs of one band.
    """
    if len(points) < 2:
        raise TableError("the margin needs two points at least")
    ordered = sorted(points)
    voltages = [voltage for voltage, _ in ordered]
    frequencies = [frequency for _, frequency in ordered]
    if len(set(voltages)) != len(voltages):
        raise TableError("two points at one control voltage")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise TableError("a frequency that is not positive")
    levels = [control_voltage(voltages, frequencies, target) for target in targets]
    return min(min(levels) - low_v, high_v - max(levels)) * 1e3


def least_margin(cases):
    """The case with the least margin, from (margin, label) pairs."""
    cases = list(cases)
    if not cases:
        raise TableError("no temperature case")
    return min(cases, key=lambda case: case[0])


def spur_dbc(edges, tone_hz, reference=None):
    """Level of each sideband that a tone puts on a clock, from its rising edges, in dBc.

    The edges' time error after a straight line and a parabola are removed is fitted with the tone,
    which gives the phase modulation index beta; a sideband stands J1(beta)/J0(beta) below the carrier.
    Given the edges of the same run without the tone, the fit takes the time difference of paired
    edges, so that the ring's own settling from its start cancels.
    """
    edges = checked_edges(edges, tone_hz)
    count = np.arange(edges.size, dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    error = edges
    if reference is not None:
        reference = checked_edges(reference, tone_hz)
        if abs(reference.size - edges.size) > 1:
            raise TableError(f"{edges.size} edges with the tone against {reference.size} without")
        size = min(edges.size, reference.size)
        error = edges[:size] - reference[:size]
        if np.max(np.abs(error)) > period / 4:
            raise TableError(f"paired edges lie up to {np.max(np.abs(error)) * 1e12:.0f} ps apart, "
                             f"over a quarter of the {period * 1e12:.0f} ps period")
        count, edges = count[:size], reference[:size]
    nominal = edges[0] + period * count
    scaled = count / count[-1]
    basis = np.column_stack([np.ones_like(count), scaled, scaled ** 2,
                             np.cos(2 * np.pi * tone_hz * nominal), np.sin(2 * np.pi * tone_hz * nominal)])
    fit = np.linalg.lstsq(basis, error, rcond=None)[0]
    beta = 2 * np.pi * math.hypot(fit[3], fit[4]) / period
    return 20 * math.log10(special.j1(beta) / special.j0(beta))


def checked_edges(edges, tone_hz):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise TableError("the spur needs eight rising edges at least, in order")
    if (edges[-1] - edges[0]) * tone_hz < 2:
        raise TableError(f"the edges span {(edges[-1] - edges[0]) * tone_hz:.2f} periods of the tone, two needed")
    return edges


# decks


def circuit(kitcells, nodeset, corrector):
    """Bias, oscillator with its bits on sources and its real loads."""
    bits = "\n".join(f"Vb{bit} b{bit}_raw 0 0\nXb{bit} b{bit}_raw 0 0 vdrive vdrive b{bit} sky130_fd_sc_hd__buf_2"
                     for bit in range(BITS))
    return f""".include "{kitcells}"
.options method=trap

* supply behind its source resistance, ripple off; the oscillator's own ammeter for its power
Vsup vsrc 0 sin({{vdd}} 0 {RIPPLE_HZ:.6e})
Rsup vsrc vdd {SOURCE_OHM}
Vvco vdd vddvco 0
Vdrive vdrive 0 {{vdd}}

* control voltage through a 10 kOhm source
Vc vcsrc 0 {SWEEP_V[0]}
Rc vcsrc vctrl 10k

* digital inputs through kit buffers
{bits}
Vhigh high_raw 0 {{vdd}}
Vlow low_raw 0 0
Xhigh high_raw 0 0 vdrive vdrive high sky130_fd_sc_hd__buf_2
Xlow low_raw 0 0 vdrive vdrive low sky130_fd_sc_hd__buf_2

* bias and the pump's reference diode
Xbias vdd 0 high icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* oscillator, bypass off
Xvco vddvco 0 vctrl b0 b1 b2 b3 b4 ivco low vmid out vco

* loads: first divider cell, and the corrector at mid-scale trim where asked
{CORRECTOR if corrector else ""}
Xdiv vdd 0 out low low div_out div_modout div23_tspc

* The ring is kicked and vgnd started near its running level, because from the ring's balanced
* operating point the sink sits in triode and its gate charge would shift the filtered gate by 20 mV.
{RING_KICK}
{nodeset}
"""


def point_name(code, voltage, tag=""):
    return f"c{code}_{round(voltage * 1000)}{tag}"


def code_lines(code):
    supply = spicerun.vdd()
    return [f"alter vb{bit} dc = {supply if (code >> bit) & 1 else 0}" for bit in range(BITS)]


def supply_line(level, ripple=0.0):
    return f"alter @vsup[sin] = [ {level:.4f} {ripple:.4f} {RIPPLE_HZ:.6e} ]"


def count_lines(name, step, stop, power=False):
    """Transient and period count of one point; step and stop are numbers or deck expressions."""
    threshold = spicerun.vdd() / 2
    td = START_NS * 1e-9
    lines = [f"let step = {step}", f"let stop = {stop}", "tran $&step $&stop 0 $&step",
             f"meas tran p_{name} trig v(out) val={threshold:.4f} td={td:.4e} rise=1 "
             f"targ v(out) val={threshold:.4f} td={td:.4e} rise={PERIODS + 1}",
             f"echo p_{name} = $&p_{name}", f"echo s_{name} = $&step", f"echo w_{name} = $&stop"]
    if power:
        lines += [f"meas tran i_{name} avg i(vvco) from={td:.4e} to=$&stop", f"echo i_{name} = $&i_{name}"]
    return lines


def step_for(fastest_mhz):
    """Time step in ps for STEPS_PER_CYCLE steps a cycle up to the given frequency."""
    return math.floor(1e6 / (STEPS_PER_CYCLE * fastest_mhz) * 100) / 100


def window_for(slowest_mhz):
    """Run length in ns after the start for the counted periods down to the given frequency."""
    return math.ceil((PERIODS + 1) / slowest_mhz * 1e3 * 4) / 4


def fixed_lines(name, fastest_mhz, slowest_mhz, power=False):
    return count_lines(name, f"{step_for(fastest_mhz) * 1e-12:.4e}",
                       f"{(START_NS + window_for(slowest_mhz)) * 1e-9:.4e}", power)


def sweep_control(codes):
    """Every code of one worker at the sweep voltages, each point sized from the point before it."""
    td = START_NS * 1e-9
    lines = ["set num_threads=1", "save v(out)"]
    for index, code in enumerate(codes):
        lines += code_lines(code)
        for column, voltage in enumerate(SWEEP_V):
            name = point_name(code, voltage)
            lines.append(f"alter vc dc = {voltage:.4f}")
            if index == 0 and column == 0:
                lines += fixed_lines(name, FIRST_MHZ[1], FIRST_MHZ[0])
            else:
                base = f"$f{column}" if index else f"$f{column - 1}"
                rise = MARGIN if index else FIRST_RISE
                lines += count_lines(name, f"1/({STEPS_PER_CYCLE}*{base}*{1 + rise})",
                                     f"{td:.4e}+{PERIODS + 1}/({base}*{1 - MARGIN})")
            lines += [f"let frequency = {PERIODS}/p_{name}", f"set f{column} = $&frequency"]
    return lines


def deck(kitcells, nodeset, title, control, corrector=False):
    return (spicerun.deck_head(title) + circuit(kitcells, nodeset, corrector)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def point_frequency(values, name, periods=PERIODS):
    """Frequency in Hz of a counted point, checked against its step and window."""
    span, step, stop = values[f"p_{name}"], values[f"s_{name}"], values[f"w_{name}"]
    if not 0 < span <= stop - START_NS * 1e-9:
        raise spicerun.SimulationError(f"{name}: {periods} periods took {span * 1e9:.2f} ns, "
                                       f"outside the {(stop - START_NS * 1e-9) * 1e9:.2f} ns window")
    frequency = periods / span
    if frequency * STEPS_PER_CYCLE * step > 1 + 1e-6:
        raise spicerun.SimulationError(f"{name}: {step * 1e12:.2f} ps steps give under {STEPS_PER_CYCLE} a cycle "
                                       f"at {frequency / 1e6:.0f} MHz")
    return frequency


def point_values(text, names, power=()):
    wanted = [f"{kind}_{name}" for name in names for kind in ("p", "s", "w")] + [f"i_{name}" for name in power]
    return spicerun.figures(text, wanted)


# runs


def operating_point(kitcells):
    """Node voltages inside the blocks as a .nodeset that saves gmin stepping later, and vmid."""
    text, _ = spicerun.run(deck(kitcells, "", "oscillator operating point", ["set num_threads=1", "op", "print all"]),
                           "vco_op", minutes=5)
    nodes = re.findall(r"(?m)^\s*(x[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(nodes) < 20:
        raise spicerun.SimulationError(f"the operating point printed {len(nodes)} block nodes")
    vmid = spicerun.figures(text, ["vmid"])["vmid"]
    return "\n".join(f".nodeset v({name})={value}" for name, value in nodes), vmid


def sweep(kitcells, nodeset):
    """Frequency in MHz of every code at the sweep voltages, two workers meeting in the middle of the bank."""
    half = len(CODES) // 2
    orders = [CODES[:half], CODES[half:][::-1]]
    table, failures = {}, []

    def work(number, order):
        try:
            text, _ = spicerun.run(deck(kitcells, nodeset, f"oscillator bands, worker {number}", sweep_control(order)),
                                   f"vco_bands_{number}", minutes=10)
            names = [point_name(code, voltage) for code in order for voltage in SWEEP_V]
            values = point_values(text, names)
        except spicerun.SimulationError as error:
            failures.append(error)
            return
        for code in order:
            table[code] = [point_frequency(values, point_name(code, voltage)) / 1e6 for voltage in SWEEP_V]
            print(f"code {code:2d}: " + " ".join(f"{value:7.1f}" for value in table[code]) + " MHz",
                  file=sys.stderr, flush=True)

    threads = [threading.Thread(target=work, args=(number, order)) for number, order in enumerate(orders[:WORKERS])]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return table


def lock_runs(kitcells, nodeset, code, guess, row):
    """Local slope, power and supply sensitivity at the lock guess, and the edges under supply ripple."""
    supply = spicerun.vdd()
    levels = [guess - SLOPE_STEP_V, guess, guess + SLOPE_STEP_V]
    spread = (max(row) - min(row)) / (SWEEP_V[-1] - SWEEP_V[0]) * SLOPE_STEP_V * 2
    fastest, slowest = (TARGET_MHZ + spread) * (1 + MARGIN), (TARGET_MHZ - spread) * (1 - MARGIN)
    supplies = [supply - SUPPLY_STEP_V, supply + SUPPLY_STEP_V]
    control = ["set num_threads=1", "save v(out) i(vvco)"] + code_lines(code)
    for level in levels:
        control += [f"alter vc dc = {level:.4f}"] + fixed_lines(point_name(code, level), fastest, slowest, power=True)
    for index, level in enumerate(supplies):
        control += [supply_line(level), f"alter vc dc = {guess:.4f}"]
        control += fixed_lines(point_name(code, guess, f"_s{index}"), fastest, slowest)

    # The ripple run is repeated without the ripple, because the ring is still settling from its kick
    # over the whole run. With no ripple at all, the edges alone read -35.6 dBc at ss_cold.
    ripple_stop = START_NS * 1e-9 + (RIPPLE_PERIODS + 0.1) / RIPPLE_HZ
    ripple_tran = f"tran {step_for(fastest) * 1e-12:.4e} {ripple_stop:.4e} 0 {step_for(fastest) * 1e-12:.4e}"
    for name, level in (("clean", 0.0), ("ripple", RIPPLE_V)):
        control += [supply_line(supply, level), f"alter vc dc = {guess:.4f}", ripple_tran, f"wrdata {name}.txt v(out)"]
    text, _ = spicerun.run(deck(kitcells, nodeset, f"oscillator lock point, code {code}", control, corrector=True),
                           "vco_lock", minutes=10)
    names = [point_name(code, level) for level in levels] + [point_name(code, guess, f"_s{i}") for i in range(2)]
    values = point_values(text, names, power=names[:3])
    frequencies = [point_frequency(values, name) / 1e6 for name in names]
    current = values[f"i_{names[1]}"]

    # edges after the start, with and without the ripple, at the same step
    runs = []
    for name in ("ripple", "clean"):
        waves = measure.read_wrdata(spicerun.work_folder() / f"{name}.txt", ["v(out)"])
        t, v = waves["v(out)"]
        edges = measure.crossings(t, v, supply / 2, "rise")
        edges = edges[edges >= START_NS * 1e-9]
        if edges.size > 1 and 1 / np.min(np.diff(edges)) * STEPS_PER_CYCLE * step_for(fastest) * 1e-12 > 1:
            raise spicerun.SimulationError(f"the {name} run's steps give under 50 a cycle")
        runs.append(edges)

    # raw duty of the output stage without the ripple
    late = t >= START_NS * 1e-9
    duty = measure.duty(t[late], v[late], supply / 2)
    return levels, frequencies[:3], current, supplies, frequencies[3:], runs, duty


def gain_curve(kitcells, nodeset, code, row):
    """Frequency in MHz of one band at each of GAIN_V."""
    control = ["set num_threads=1", "save v(out)"] + code_lines(code)
    names = []
    for level in GAIN_V:
        names.append(point_name(code, level, "_gain"))
        control += [f"alter vc dc = {level:.4f}"] + fixed_lines(names[-1], max(row) * (1 + MARGIN),
                                                                min(row) * (1 - MARGIN))
    text, _ = spicerun.run(deck(kitcells, nodeset, f"oscillator gain, code {code}", control), "vco_gain", minutes=10)
    values = point_values(text, names)
    return [point_frequency(values, name) / 1e6 for name in names]


def probe(kitcells, nodeset, points, name):
    """Frequency in MHz at each (code, voltage, temperature, fastest MHz, slowest MHz) point."""
    control = ["set num_threads=1", "save v(out)"]
    names = []
    for index, (code, voltage, temp, fastest, slowest) in enumerate(points):
        names.append(point_name(code, voltage, f"_{index}"))
        control += code_lines(code) + [f"alter vc dc = {voltage:.4f}", f"option temp={temp:g}"]
        control += fixed_lines(names[-1], fastest, slowest)
    text, _ = spicerun.run(deck(kitcells, nodeset, f"oscillator probe, {name}", control), f"vco_{name}", minutes=10)
    values = point_values(text, names)
    return [point_frequency(values, point) / 1e6 for point in names]


def band_at(kitcells, nodeset, table, vmid, temp):
    """Band that a search at vmid finds at the temperature: the code nearest the target there."""
    estimate = {code: float(np.interp(vmid, SWEEP_V, row)) for code, row in table.items()}
    centre = min(CODES, key=lambda code: abs(estimate[code] - TARGET_MHZ))
    found = {}
    for round_number in range(SEARCH_ROUNDS):
        codes = [code for code in range(centre - SEARCH_CODES, centre + SEARCH_CODES + 1)
                 if code in table and code not in found]
        scale = float(np.mean([found[code] / estimate[code] for code in found])) if found else 1.0
        points = [(code, vmid, temp, estimate[code] * scale * (1 + TEMPERATURE_SPREAD),
                   estimate[code] * scale * (1 - TEMPERATURE_SPREAD)) for code in codes]
        for code, frequency in zip(codes, probe(kitcells, nodeset, points, f"search_{temp:g}_{round_number}")):
            found[code] = frequency
        above = [code for code in found if found[code] >= TARGET_MHZ]
        below = [code for code in found if found[code] <= TARGET_MHZ]
        slower = 1 if sum(table[CODES[-1]]) < sum(table[CODES[0]]) else -1
        toward = slower if above else -slower
        end = CODES[-1] if toward > 0 else CODES[0]
        if (above and below) or end in found:
            # a search that runs out of bank settles on its last code
            return min(found, key=lambda code: abs(found[code] - TARGET_MHZ)), found

        # scale the table by what the probes found, and try the codes nearest the target that way
        ratio = float(np.mean([found[code] / estimate[code] for code in found]))
        untried = [code for code in CODES if code not in found]
        centre = min(untried, key=lambda code: abs(estimate[code] * ratio - TARGET_MHZ))
    raise spicerun.SimulationError(f"no band brackets {TARGET_MHZ:.0f} MHz at {temp:g} C: {found}")


def temperature_cases(kitcells, nodeset, table, vmid):
    """Margin of the spread's control voltages to the range when the temperature crosses the range after the search."""
    targets = (SPREAD_LOW_MHZ, TARGET_MHZ)
    searches = {temp: band_at(kitcells, nodeset, table, vmid, temp) for temp in TEMPERATURES_C}
    cases = [(searched, checked, searches[searched][0]) for searched, checked in
             (TEMPERATURES_C, TEMPERATURES_C[::-1])]

    # coarse curves of each band at the other end, then one point at each target's estimate
    points = [(code, level, checked, max(table[code]) * (1 + TEMPERATURE_SPREAD), min(table[code]) * (1 - TEMPERATURE_SPREAD))
              for _, checked, code in cases for level in COARSE_V]
    coarse = probe(kitcells, nodeset, points, "temperature_coarse")
    curves = []
    for index, (_, checked, code) in enumerate(cases):
        curve = list(zip(COARSE_V, coarse[index * len(COARSE_V):(index + 1) * len(COARSE_V)]))
        fit = np.polyfit([v for v, _ in curve], [f for _, f in curve], 2)
        estimates = []
        for target in targets:
            roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
                     if abs(root.imag) < 1e-9 and 0.2 <= root.real <= 1.5]
            estimates.append(min(roots, key=lambda root: abs(root - 0.85)) if roots
                             else control_voltage(COARSE_V, [f for _, f in curve], target))
        curves.append((curve, estimates))
    points = [(code, level, checked, TARGET_MHZ * (1 + MARGIN), SPREAD_LOW_MHZ * (1 - MARGIN))
              for (_, checked, code), (_, estimates) in zip(cases, curves) for level in estimates]
    fine = probe(kitcells, nodeset, points, "temperature_fine")

    results = []
    for index, ((searched, checked, code), (curve, estimates)) in enumerate(zip(cases, curves)):
        near = list(zip(estimates, fine[index * 2:index * 2 + 2]))
        merged = dict(curve)
        merged.update(near)
        margin = control_margin_mv(list(merged.items()), targets, *CONTROL_RANGE_V)
        print(f"band {code} found at {searched:g} C ({searches[searched][1][code]:.2f} MHz at {vmid:.3f} V): at "
              f"{checked:g} C " + ", ".join(f"{f:.2f} MHz at {v:.3f} V" for v, f in sorted(merged.items()))
              + f"; margin {margin:.1f} mV", file=sys.stderr, flush=True)
        results.append((margin, f"band {code} from {searched:g} C at {checked:g} C"))
    return least_margin(results), [code for _, _, code in cases]


def main():
    folder = spicerun.work_folder()
    before = os.times()
    kitcells = (folder / "kitcells.spice").resolve()
    print(f"copying kit buffers to {kitcells}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(kitcells)],
                   check=True, stdout=sys.stderr)

    # operating point for the nodesets, then every band
    nodeset, vmid = operating_point(kitcells)
    print(f"band sweep at {spicerun.corner()}: {len(CODES)} codes at {SWEEP_V} V, vmid {vmid:.4f} V",
          file=sys.stderr, flush=True)
    table = sweep(kitcells, nodeset)
    (folder / "vco_bands.csv").write_text(write_table(SWEEP_V, table))

    # the figures come from the table as written
    voltages, table = read_table((folder / "vco_bands.csv").read_text())
    if voltages != SWEEP_V or sorted(table) != CODES:
        raise TableError("vco_bands.csv does not read back as written")
    low, high = band_edges(SWEEP_V, table)
    overlap, first, second = band_overlap(SWEEP_V, table)
    code, guess = lock_band(SWEEP_V, table, TARGET_MHZ, vmid)
    print(f"least overlap {overlap:.2f}% between codes {first} and {second}; "
          f"code {code} passes {TARGET_MHZ:.0f} MHz near {guess:.3f} V", file=sys.stderr, flush=True)

    # local slope, supply sensitivity and ripple around the lock voltage
    levels, frequencies, current, supplies, supply_frequencies, (edges, clean), duty_raw = lock_runs(
        kitcells, nodeset, code, guess, table[code])
    slope = local_slope(list(zip(levels, frequencies)))
    lock_v = crossing(levels, frequencies, TARGET_MHZ) if min(frequencies) <= TARGET_MHZ <= max(frequencies) \
        else guess + (TARGET_MHZ - frequencies[1]) / slope
    supply_slope = local_slope(list(zip(supplies, supply_frequencies)))
    power_mw = current * spicerun.vdd() * 1e3
    spur = spur_dbc(edges, RIPPLE_HZ, reference=clean)
    print(f"code {code}: {frequencies[0]:.2f}, {frequencies[1]:.2f}, {frequencies[2]:.2f} MHz at "
          f"{levels[0]:.3f}, {levels[1]:.3f}, {levels[2]:.3f} V; {power_mw:.3f} mW; "
          f"{supply_frequencies[0]:.2f} and {supply_frequencies[1]:.2f} MHz at {supplies[0]:.3f} and "
          f"{supplies[1]:.3f} V supply; {RIPPLE_V * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.1f} MHz gives {spur:.1f} dBc; "
          f"duty at out {duty_raw:.2f}%", file=sys.stderr, flush=True)

    # largest local gain, on the band that rises most over the sweep
    steep, chord = steepest_band(SWEEP_V, table)
    curve = gain_curve(kitcells, nodeset, steep, table[steep])
    gain_max, gain_low, gain_high = largest_slope(list(zip(GAIN_V, curve)))
    print(f"code {steep} rises {chord:.1f} MHz/V from {SWEEP_V[0]} to {SWEEP_V[-1]} V, the most of any band; "
          + ", ".join(f"{value:.2f}" for value in curve) + f" MHz at {GAIN_V} V; largest gain {gain_max:.1f} MHz/V "
          f"from {gain_low:.2f} to {gain_high:.2f} V", file=sys.stderr, flush=True)

    # a band chosen at one end of the temperature range, held at the other
    (margin, case), bands = temperature_cases(kitcells, nodeset, table, vmid)
    print(f"least control margin over temperature {margin:.1f} mV, {case}", file=sys.stderr, flush=True)

    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    spicerun.report({
        "band_low_mhz": low,
        "band_high_mhz": high,
        "band_overlap_pct": overlap,
        "kvco_mhz_per_v": slope,
        "kvco_max_mhz_per_v": gain_max,
        "lock_band": code,
        "lock_vctrl_v": lock_v,
        "power_mw": power_mw,
        "supply_mhz_per_v": supply_slope,
        "ripple_spur_dbc": spur,
        "duty_raw_pct": duty_raw,
        "cold_band": bands[0],
        "hot_band": bands[1],
        "temperature_margin_mv": margin,
        "cpu_minutes": cpu / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, TableError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
