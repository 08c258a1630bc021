#!/usr/bin/env python3
"""Duty after the trim search"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

INPUTS = ("0.42", "0.58")
WAVES = ["din", "dout", "clk"]
SKIP = 5e-9
ROOT = Path(__file__).resolve().parents[1]

# The corrector's reference must move less than this over the 20 ns before a search or sweep reads it.
REFERENCE_MOVE = 1e-3
PORTS = ("din", "xchain.t0", "xchain.t1", "xchain.t2", "xchain.t3", "xchain.t4", "xchain.t5", "idcc", "xchain.ref",
         "vmid", "clk", "cmp", "dout", "xchain.side", "xchain.vloc")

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


def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist, by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def inner_nodes(cells, name="dcc"):
    """Every node inside a subcircuit and the subcircuits it holds, as paths below its instance.

    Nodes inside the kit's devices are not the block's and are left out.
    """
    if name not in cells:
        raise RecordError(f"the netlist holds no subcircuit {name}")
    ports, body = cells[name]
    nodes = set()
    for words in body:
        if words[0].startswith("x"):
            args = [word for word in words[1:] if "=" not in word]
            if len(args) < 2:
                raise RecordError(f"unparsed instance in {name}: {' '.join(words)}")
            nodes.update(args[:-1])
            if args[-1] in cells:
                nodes.update(f"{words[0]}.{node}" for node in inner_nodes(cells, args[-1]))
        elif words[0][0] in "rcliv" and len(words) >= 3:
            nodes.update(words[1:3])
    return nodes - set(ports) - {"0"}


def netlist_text(folder):
    """The cells a run simulated, or the project's corrector where the run folder holds none."""
    cells = folder / "cells.spice"
    if cells.is_file():
        return cells.read_text()
    return "\n".join((ROOT / "spice" / name).read_text() for name in ("dcc.sp", "wires/dcc.sp"))


def reference_moves(text, inputs):
    """The reference's movement before each input's first reading, which must be under REFERENCE_MOVE."""
    moves = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "reference":
            continue
        if len(words) != 5 or words[1] not in inputs or words[1] in moves:
            raise RecordError(f"unparsed reference record: {line!r}")
        try:
            moves[words[1]] = float(words[4])
        except ValueError as error:
            raise RecordError(f"unparsed reference record: {line!r}") from error
    for duty in inputs:
        if duty not in moves:
            raise RecordError(f"no reference record before input {duty}")
        if not abs(moves[duty]) < REFERENCE_MOVE:
            raise RecordError(f"the corrector's reference moved {1e3 * moves[duty]:.3g} mV over the 20 ns "
                              f"before input {duty} was read; it has not settled")
    return moves


def lowest_node(text, nodes, ports=PORTS):
    """Lowest level of any corrector node and port, each of which the deck must have measured.

    Returns the level and the node's name.
    """
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("node_min", "port_min"):
            continue
        if len(words) != 3:
            raise RecordError(f"unparsed node record: {line!r}")
        name = words[1].lower() if words[0] == "node_min" else f"port {words[1].lower()}"
        if name in levels:
            raise RecordError(f"second record for node {name}")
        try:
            levels[name] = float(words[2])
        except ValueError as error:
            raise RecordError(f"unparsed node record: {line!r}") from error
    wanted = set(nodes) | {f"port {port}" for port in ports}
    missing = sorted(wanted - set(levels))
    if missing:
        raise RecordError(f"no lowest level for {len(missing)} corrector nodes, {', '.join(missing[:5])}")
    extra = sorted(set(levels) - wanted)
    if extra:
        raise RecordError(f"lowest levels for nodes the corrector does not have, {', '.join(extra[:5])}")
    # A failed measure leaves its preset of 1e9 V.
    bad = sorted(name for name, level in levels.items() if not -10.0 < level < 10.0)
    if bad:
        raise RecordError(f"no measured level for {', '.join(bad[:5])}")
    name = min(levels, key=levels.get)
    return levels[name], name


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
    reference_moves(text, INPUTS)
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
    results["cpu_seconds"] = seconds
    results["cpu_minutes"] = seconds / 60
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the dcc record in {folder}", file=sys.stderr)
    try:
        text = (folder / "run.log").read_text()
        record = read_record(text)
        waves = measure.read_wrdata(folder / "dcc_wave.dat", WAVES)
        results = figures(record, waves)
        results["node_low_v"], node = lowest_node(text, inner_nodes(subcircuits(netlist_text(folder))))
        print(f"lowest corrector node: {node}", file=sys.stderr)
    except (OSError, ValueError) as error:
        print(f"dcc_post: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
