#!/usr/bin/env python3
"""Oscillator start-up with the bias filter bypassed"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

REF_HZ = 37.5e6
SETTLE_S = (32 + 64) / REF_HZ
WINDOW_S = 64 / REF_HZ
VCTRL_V = 0.85
EDGE_S = 100e-12

# Lock band of the vco bench at tt; the error is relative, so the code is kept at every corner
LOCK_CODE = 10
BITS = 5

# Time steps. The count window runs at 50 steps a cycle up to 900 MHz, or up to 250 MHz without the
# bypass, where the ring runs on the controlled current alone; both are checked against the edges.
# The 2.56 us before the window is counted in no figure and runs at about 15 steps a cycle, then
# hands every node voltage to the window's run as its initial condition.
STEPS_PER_CYCLE = 50
STEP_S = 22e-12
SLOW_STEP_S = 80e-12
COARSE_STEP_S = 75e-12
SLOW_COARSE_STEP_S = 250e-12

# The settled run starts from an operating point with the bias on and holds the bypass for
# BYPASS_S, so that the gate charge moved by the ring's start is taken up, then counts over
# REFERENCE_S. Its two halves must agree within STEADY_PCT.
BYPASS_S = 0.3e-6
REFERENCE_START_S = 0.35e-6
REFERENCE_S = 0.25e-6
STEADY_PCT = 0.02

# Nets driven by ideal sources, left out of a handed-over state, and the fewest nodes it may hold
SOURCE_NETS = {"vdd", "vddvco", "vdrive", "vcsrc"}
MIN_NODES = 50


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def deck(kitcells, name, en, settle, initial, analysis):
    """Bias, oscillator at the lock band and its loads, with en and settle as given."""
    bits = " ".join("high" if (LOCK_CODE >> bit) & 1 else "low" for bit in range(BITS))
    return spicerun.deck_head(f"oscillator start-up, {name}") + f""".include "{kitcells}"
.options method=trap

* supplies, already up
Vdd vdd 0 {{vdd}}
Vvco vddvco 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}

* control voltage through a 10 kOhm source
Vc vcsrc 0 {VCTRL_V}
Rc vcsrc vctrl 10k

* digital inputs through kit buffers
Ven en_raw 0 {en}
Vsettle settle_raw 0 {settle}
Vhigh high_raw 0 {{vdd}}
Vlow low_raw 0 0
Xen en_raw 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_2
Xsettle settle_raw 0 0 vdrive vdrive settle sky130_fd_sc_hd__buf_2
Xhigh high_raw 0 0 vdrive vdrive high sky130_fd_sc_hd__buf_2
Xlow low_raw 0 0 vdrive vdrive low sky130_fd_sc_hd__buf_2

* bias and the pump's reference diode
Xbias vdd 0 en icp ivco idcc vmid bias
XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* oscillator at band code {LOCK_CODE} and its loads
Xvco vddvco 0 vctrl {bits} ivco settle vmid out vco
Xdiv vdd 0 out low low div_out div_modout div23_tspc
Xdcc vdd 0 out low low low low low high idcc low vmid dcc_cmp dcc_out dcc

{initial}

.control
set num_threads=1
{analysis}
.endc
.end
"""


def count_analysis(name, step, stop):
    return f"save v(out)\ntran {step:.4e} {stop:.5e} 0 {step:.4e}\nwrdata {name}.txt v(out)"


def handover_analysis(name, step, stop):
    return f"set filetype=ascii\ntran {step:.4e} {stop:.5e} {stop - 1e-9:.5e} {step:.4e}\nwrite {name}.raw"


def read_state(path):
    """Node voltages at the last point of an ASCII raw file, as .ic lines."""
    text = Path(path).read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise spicerun.SimulationError(f"{path} is not an ASCII raw file")
    head = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not head:
        raise spicerun.SimulationError(f"{path} is not an ASCII raw file")
    count, points = int(head[1]), int(head[2])
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+(\S+)\s*$", text.split("\nValues:")[0].split("\nVariables:")[1])
    values = text.split("\nValues:")[1].split()
    if len(names) != count or points < 1 or len(values) != points * (count + 1):
        raise spicerun.SimulationError(f"{path} holds {len(values)} numbers for {count} variables and {points} points")
    last = [float(value) for value in values[-count:]]
    lines = []
    for (name, kind), value in zip(names, last):
        node = re.fullmatch(r"v\((.*)\)", name)
        node = node[1] if node else name
        if kind != "voltage" or "#" in node or node in SOURCE_NETS or node.endswith("_raw"):
            continue
        lines.append(f".ic v({node})={value:.9e}")
    if len(lines) < MIN_NODES:
        raise spicerun.SimulationError(f"{path} hands over only {len(lines)} node voltages")
    return "\n".join(lines)


def rising_edges(path):
    waves = measure.read_wrdata(path, ["v(out)"])
    t, v = waves["v(out)"]
    return measure.crossings(t, v, spicerun.vdd() / 2, "rise")


def mean_frequency(edges, start, stop):
    """Whole cycles between the first and last rising edge inside the window, over their span."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise spicerun.SimulationError(f"{inside.size} rising edges from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return (inside.size - 1) / (inside[-1] - inside[0])


def check_steps(edges, step, name):
    fastest = 1 / np.min(np.diff(edges))
    if fastest * STEPS_PER_CYCLE * step > 1:
        raise spicerun.SimulationError(f"{name}: {step * 1e12:.0f} ps steps give under {STEPS_PER_CYCLE} a cycle "
                                       f"at {fastest / 1e6:.0f} MHz")


def error_pct(frequency, final):
    return abs(frequency - final) / final * 100


def start_up(kitcells, folder, name, settle, released, coarse, step):
    """Mean frequency in the count window after en rises at t = 0, with settle as given before and in the window."""
    supply = spicerun.vdd()
    enable = pwl([(0, 0), (EDGE_S, supply)])
    spicerun.run(deck(kitcells, f"{name}, bias start", enable, settle, ".ic v(xvco.n1)=0",
                      handover_analysis(f"{name}_start", coarse, SETTLE_S)), f"vco_start_{name}_start", minutes=15)
    state = read_state(folder / f"{name}_start.raw")

    # the window's run starts at SETTLE_S
    spicerun.run(deck(kitcells, f"{name}, count window", f"{supply}", released, state,
                      count_analysis(f"{name}_window", step, WINDOW_S)), f"vco_start_{name}_window", minutes=15)
    edges = rising_edges(folder / f"{name}_window.txt")
    check_steps(edges, step, name)
    return mean_frequency(edges, 0, WINDOW_S)


def settled(kitcells, folder):
    """Frequency with the bias on from an operating point and the filter taken up through the bypass."""
    supply = spicerun.vdd()
    settle = pwl([(0, supply), (BYPASS_S, supply), (BYPASS_S + EDGE_S, 0)])
    stop = REFERENCE_START_S + REFERENCE_S
    spicerun.run(deck(kitcells, "settled", f"{supply}", settle, ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4",
                      count_analysis("settled", STEP_S, stop)), "vco_start_settled", minutes=15)
    edges = rising_edges(folder / "settled.txt")
    check_steps(edges, STEP_S, "settled")
    half = REFERENCE_START_S + REFERENCE_S / 2
    first = mean_frequency(edges, REFERENCE_START_S, half)
    second = mean_frequency(edges, half, stop)
    if error_pct(second, first) > STEADY_PCT:
        raise spicerun.SimulationError(f"the settled run moves from {first / 1e6:.3f} to {second / 1e6:.3f} MHz")
    return mean_frequency(edges, REFERENCE_START_S, stop)


def main():
    folder = spicerun.work_folder()
    before = os.times()
    kitcells = (folder / "kitcells.spice").resolve()
    print(f"copying kit buffers to {kitcells}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(kitcells)],
                   check=True, stdout=sys.stderr)
    supply = spicerun.vdd()
    print(f"start-up at {spicerun.corner()}: code {LOCK_CODE}, vctrl {VCTRL_V} V, settle released at "
          f"{SETTLE_S * 1e6:.2f} us, count window to {(SETTLE_S + WINDOW_S) * 1e6:.3f} us", file=sys.stderr, flush=True)

    # settled frequency
    final = settled(kitcells, folder)
    print(f"settled: {final / 1e6:.3f} MHz", file=sys.stderr, flush=True)

    # bias start with the bypass through bias start and preset
    start = start_up(kitcells, folder, "bypass", f"{supply}", pwl([(0, supply), (EDGE_S, 0)]),
                     COARSE_STEP_S, STEP_S)
    print(f"with the bypass: {start / 1e6:.3f} MHz in the window", file=sys.stderr, flush=True)

    # the same with the bypass never asserted
    settle_off = start_up(kitcells, folder, "no_bypass", "0", "0", SLOW_COARSE_STEP_S, SLOW_STEP_S)
    print(f"without the bypass: {settle_off / 1e6:.3f} MHz in the window", file=sys.stderr, flush=True)

    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    spicerun.report({
        "start_error_pct": error_pct(start, final),
        "settle_off_error_pct": error_pct(settle_off, final),
        "final_mhz": final / 1e6,
        "start_mhz": start / 1e6,
        "settle_off_mhz": settle_off / 1e6,
        "cpu_minutes": cpu / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"vco_start: {error}", file=sys.stderr)
        sys.exit(1)
