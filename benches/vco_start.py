#!/usr/bin/env python3
"""Oscillator start-up and drift after settle falls"""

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
DRIFT_S = 1e-6
WINDOW_S = 0.1e-6
VCTRL_V = 0.85
EDGE_S = 100e-12

# A band that runs near 750 MHz at 0.85 V at tt; the error is relative, so the code is kept at every corner
LOCK_CODE = 10
BITS = 5

# Time steps. Frequencies are read over WINDOW_S at 50 steps a cycle, just after settle falls and at
# the end of the first microsecond. The settled and the start runs take one step, so that the
# integration's own frequency error cancels in the start error. The bias start before them is counted
# in no figure and runs at 20 steps a cycle. At 5, the truncation check at -40 C rejected a step on
# every edge and the handed-over ring ran 0.2% fast. The fine run takes over LEAD_S before settle falls.
STEPS_PER_CYCLE = 50
COARSE_STEPS_PER_CYCLE = 20
HIGHEST_HZ = 1.3e9
LEAD_S = 0.3e-6
STEP_MARGIN = 1.03

# The bias start's steps a cycle may be set from the environment. At 50 it is integrated as the fine runs.
STEPS_VARIABLE = "VCO_START_STEPS"

# Coarse runs take a loose truncation check
COARSE_TRTOL = 40

# The settled run starts from an operating point with the bias on and the bypass held, so that the
# filtered gate sits on its diode. A short coarse run before it gives a rough frequency over its last
# PROBE_S, which sizes every step, and the settled frequency is read after SETTLED_LEAD_S.
PROBE_RUN_S = 60e-9
PROBE_S = 20e-9
ROUGH_MARGIN = 1.01
SETTLED_LEAD_S = 0.3e-6
RING_KICK = ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4"

# Nets driven by ideal sources, left out of a handed-over state, and the fewest nodes it may hold
SOURCE_NETS = {"vdd", "vddvco", "vdrive", "vcsrc"}
MIN_NODES = 50

GATE = "v(xvco.gf)"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def deck(kitcells, name, en, settle, initial, analysis):
    """Bias, oscillator at the lock band and its loads, with en and settle as given."""
    bits = " ".join("high" if (LOCK_CODE >> bit) & 1 else "low" for bit in range(BITS))
    return spicerun.deck_head(f"oscillator start-up, {name}") + f""".include "{kitcells}"
.options method=trap klu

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

* oscillator at band code {LOCK_CODE} and the first divider cell
* The corrector is left off. With it as the load the bench took 8.5 CPU minutes at tt and 19.2 at ff,
* against 4.5 and 6.0, and its start figures moved by under 0.0005% and 2.1 ppm/us.
Xvco vddvco 0 vctrl {bits} ivco settle vmid out vco
Xdiv vdd 0 out low low div_out div_modout div23_tspc

{initial}

.control
set num_threads=1
{analysis}
.endc
.end
"""


def count_analysis(name, step, stop):
    """Fine run that writes the output and the filtered gate."""
    return f"save v(out) {GATE}\ntran {step:.4e} {stop:.5e} 0 {step:.4e}\nwrdata {name}.txt v(out) {GATE}"


def handover_analysis(name, step, stop, loose):
    """Bias start run that writes every node at its end, with the coarse runs' loose check if asked."""
    lines = ["set filetype=ascii"] + ([f"option trtol={COARSE_TRTOL}"] if loose else [])
    lines += [f"tran {step:.4e} {stop:.5e} {stop - 1e-9:.5e} {step:.4e}", f"write {name}.raw"]
    return "\n".join(lines)


def probe_analysis(step, stop):
    """Coarse run that prints the time of eight periods over its last PROBE_S."""
    threshold = spicerun.vdd() / 2
    start = stop - PROBE_S
    return "\n".join([f"option trtol={COARSE_TRTOL}", "save v(out)",
                      f"tran {step:.4e} {stop:.5e} {start:.5e} {step:.4e}",
                      f"meas tran rough trig v(out) val={threshold:.4f} td={start:.5e} rise=1 "
                      f"targ v(out) val={threshold:.4f} td={start:.5e} rise=9",
                      "echo rough = $&rough"])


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


def read_run(path):
    """Rising output edges and the filtered gate's waveform of a counting run."""
    waves = measure.read_wrdata(path, ["v(out)", GATE])
    t, v = waves["v(out)"]
    return measure.crossings(t, v, spicerun.vdd() / 2, "rise"), waves[GATE]


def window_frequency(edges, start, stop):
    """Frequency over a window: the slope of a least-squares line through edge number and time.

    A count from the first to the last edge takes the interpolation error of two edges, which beats
    with the time step by up to 20 ppm over 0.1 us. The fit spreads it over every edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise spicerun.SimulationError("edge times must be finite and rising")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise spicerun.SimulationError(f"{inside.size} rising edges from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    time = inside - inside.mean()
    count = np.arange(inside.size) - (inside.size - 1) / 2
    return float(np.sum(time * count) / np.sum(time * time))


def drift_ppm_per_us(early_hz, late_hz, separation_s):
    """Change of frequency from one count window to a later one, relative to the first, per microsecond."""
    if not (early_hz > 0 and late_hz > 0 and separation_s > 0):
        raise spicerun.SimulationError(f"no drift from {early_hz} and {late_hz} Hz over {separation_s} s")
    return (late_hz / early_hz - 1) / separation_s


def value_at(wave, time):
    t, v = wave
    if not t[0] <= time <= t[-1]:
        raise spicerun.SimulationError(f"no gate voltage at {time * 1e9:.1f} ns")
    return float(np.interp(time, t, v))


def step_for(frequency, steps):
    return 1 / (steps * frequency * STEP_MARGIN)


def check_steps(edges, step, name):
    fastest = 1 / np.min(np.diff(edges))
    if fastest * STEPS_PER_CYCLE * step > 1:
        raise spicerun.SimulationError(f"{name}: {step * 1e12:.1f} ps steps give under {STEPS_PER_CYCLE} a cycle "
                                       f"at {fastest / 1e6:.0f} MHz")


def error_pct(value, final):
    return abs(value - final) / abs(final) * 100


def coarse_steps():
    text = os.environ.get(STEPS_VARIABLE, str(COARSE_STEPS_PER_CYCLE))
    try:
        steps = int(text)
    except ValueError:
        raise spicerun.SimulationError(f"{STEPS_VARIABLE}={text!r} is not a whole number of steps") from None
    if not 5 <= steps <= STEPS_PER_CYCLE:
        raise spicerun.SimulationError(f"{STEPS_VARIABLE}={steps} is outside 5 to {STEPS_PER_CYCLE}")
    return steps


def rough_frequency(kitcells):
    """Frequency over the last PROBE_S of a short coarse run from an operating point, bypass held."""
    supply = spicerun.vdd()
    text, _ = spicerun.run(deck(kitcells, "probe", f"{supply}", f"{supply}", RING_KICK,
                                probe_analysis(step_for(HIGHEST_HZ, COARSE_STEPS_PER_CYCLE), PROBE_RUN_S)),
                           "vco_start_probe", minutes=5)
    return 8 / spicerun.figures(text, ["rough"])["rough"]


def settled(kitcells, folder, step):
    """Frequency and filtered gate over WINDOW_S after SETTLED_LEAD_S, from an operating point with the
    bias on and the bypass held."""
    supply = spicerun.vdd()
    spicerun.run(deck(kitcells, "settled", f"{supply}", f"{supply}", RING_KICK,
                      count_analysis("settled", step, SETTLED_LEAD_S + WINDOW_S)), "vco_start_settled", minutes=10)
    edges, gate = read_run(folder / "settled.txt")
    check_steps(edges[edges >= SETTLED_LEAD_S], step, "settled")
    inside = gate[0] >= SETTLED_LEAD_S
    return (window_frequency(edges, SETTLED_LEAD_S, SETTLED_LEAD_S + WINDOW_S),
            float(np.mean(gate[1][inside])))


def start_up(kitcells, folder, coarse, fine):
    """Frequency over a window just after settle falls at SETTLE_S and over one ending DRIFT_S later, and the
    filtered gate at the release, from bias enable at t = 0."""
    supply = spicerun.vdd()

    # bias start with settle high
    enable = pwl([(0, 0), (EDGE_S, supply)])
    spicerun.run(deck(kitcells, "bias start", enable, f"{supply}", ".ic v(xvco.n1)=0",
                      handover_analysis("start", coarse, SETTLE_S - LEAD_S, coarse > fine)), "vco_start_bias", minutes=15)

    # release and the first microsecond: time zero is LEAD_S before settle falls
    release = pwl([(0, supply), (LEAD_S, supply), (LEAD_S + EDGE_S, 0)])
    spicerun.run(deck(kitcells, "release", f"{supply}", release, read_state(folder / "start.raw"),
                      count_analysis("release", fine, LEAD_S + DRIFT_S)), "vco_start_release", minutes=15)
    edges, gate = read_run(folder / "release.txt")
    check_steps(edges[edges >= LEAD_S], fine, "release")
    early = window_frequency(edges, LEAD_S, LEAD_S + WINDOW_S)
    late = window_frequency(edges, LEAD_S + DRIFT_S - WINDOW_S, LEAD_S + DRIFT_S)
    return early, late, value_at(gate, LEAD_S)


def main():
    folder = spicerun.work_folder()
    before = os.times()
    kitcells = (folder / "kitcells.spice").resolve()
    print(f"copying kit buffers to {kitcells}", file=sys.stderr, flush=True)
    subprocess.run([sys.executable, str(spicerun.ROOT / "tools" / "kitcells.py"), str(kitcells)],
                   check=True, stdout=sys.stderr)
    print(f"start-up at {spicerun.corner()}: code {LOCK_CODE}, vctrl {VCTRL_V} V, settle falls "
          f"{SETTLE_S * 1e6:.2f} us after bias enable", file=sys.stderr, flush=True)

    # one step for every fine run, from a rough frequency
    steps = coarse_steps()
    rough = rough_frequency(kitcells)
    fine = step_for(rough * ROUGH_MARGIN, STEPS_PER_CYCLE)
    coarse = step_for(rough * ROUGH_MARGIN, steps)
    print(f"rough frequency {rough / 1e6:.1f} MHz: fine step {fine * 1e12:.2f} ps, bias start at {steps} steps a "
          f"cycle ({coarse * 1e12:.1f} ps)", file=sys.stderr, flush=True)

    # settled frequency and gate
    final_hz, final_gate = settled(kitcells, folder, fine)
    print(f"settled: {final_hz / 1e6:.4f} MHz, filtered gate {final_gate:.5f} V", file=sys.stderr, flush=True)

    # start as the chip starts, then the first microsecond after settle falls
    early, late, release_gate = start_up(kitcells, folder, coarse, fine)
    drift = drift_ppm_per_us(early, late, DRIFT_S - WINDOW_S)
    print(f"after settle falls: {early / 1e6:.4f} MHz over the first {WINDOW_S * 1e6:.2f} us, {late / 1e6:.4f} MHz "
          f"over the last, drift {drift:+.2f} ppm/us; filtered gate {release_gate:.5f} V at the release",
          file=sys.stderr, flush=True)

    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    spicerun.report({
        "start_error_pct": error_pct(early, final_hz),
        "drift_ppm_per_us": drift,
        "gate_error_pct": error_pct(release_gate, final_gate),
        "final_mhz": final_hz / 1e6,
        "start_mhz": early / 1e6,
        "late_mhz": late / 1e6,
        "cpu_minutes": cpu / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, subprocess.CalledProcessError) as error:
        print(f"vco_start: {error}", file=sys.stderr)
        sys.exit(1)
