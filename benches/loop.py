#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import importlib
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "cosim"))
sys.path.insert(0, str(HERE / "logic"))

import blocks  # noqa: E402
import logic_trace  # noqa: E402
import measure  # noqa: E402
import modulus_log  # noqa: E402
import spicerun  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402

F_REF = 37.5e6
T_REF = 1 / F_REF
F_TARGET = 750e6
N_INTEGER = 20
N_FRACTIONAL = 19 + (2**24 - 1 - 600 * 2771) / 2**24
HOLD_CODE = 600
TRIM_CODE = 32

KITCELLS = ROOT / "build" / "kitcells.spice"
MODULATOR = ROOT / "build" / "rtl" / "modulator.vvp"
LOGIC = ROOT / "build" / "rtl" / "sscg_logic.vvp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"
KIT_INVERTER = "sky130_fd_sc_hd__inv_2"
FB_INVERTER = "sky130_fd_sc_hd__inv_1"

# The accumulator's own fb edge, about 0.37 ns from 10 to 90%, is slow enough for the solver to follow
# at the settling run's step; the inverters after it give the PFD a real edge.
FB_SHARPNESS = 20
FB_SOURCE_RISE = 0.45e-9
FB_MARKS = np.arange(-0.7e-9, 0.35e-9, 0.1e-9)

# Settling run, in reference cycles from the first compared edge
INITIAL_ERROR = 1e-9
SETTLE_CYCLES = 48
LOCK_CYCLES = 32
GROUP = 8
PHASE_STEP = 1e-9
PHASE_CYCLES = 40
DIVIDE_CYCLES = 48
DIVIDE_BEFORE = 32
SETTLING_STEP = 500e-12
ENABLE_LEAD = 4e-9
ACCUMULATOR_START = 1.99

# The logic closes the loop on the sixth reference edge after its reset falls. fb leads at the first
# compared edge, because a lagging fb edge would reach the PFD just after the edge that enables it.
CLOSE_EDGES = 6
CLOSED_START_ERROR = -1e-9
LOGIC_RESET = 1e-9
LOCKED_LEAST = 130

# Transistor check run, started in lock from the settling run's state
# The check deck runs at its largest step throughout, so its cost goes as the step. 100 steps a cycle
# keep the edge times within about 1 ps; the lock run uses the same step, so both carry the same
# integration error in frequency.
CHECK_STEP = 1 / F_TARGET / 100
CHECK_OFFSET = 15e-12
SIGN_CYCLES = 3
JITTER_START = 5
JITTER_CYCLES = 5
PROBE = 35e-9
PROBE_WINDOW = 15e-9
CHECK_SETTLE = 2e-9
RETUNE_MOVE = 8e-3

# Trim tracking in the check run: one decision inside the jitter window that moves the code across the
# worst carry and turns the side, as the logic does in ready, through its register and a kit buffer
TRACK_EDGE = JITTER_START + 2
TRACK_CODE = TRIM_CODE - 1
TRACK_DELAY = 0.5e-9
IP_OUTPUTS = ("vctrl", "fb", "clk_out", "cmp")

# Offset and ramp run, in reference cycles from its first compared edge. Each span starts close to
# its own settled error, so that its last HELD_CYCLES carry only a small share of the start.
OFFSET_FIRST = 2
OFFSET_CYCLES = 96
HELD_CYCLES = 32
RAMP_CYCLES = 64
RAMP_WINDOW = (16, 64)
RAMP_MODEL_CYCLES = 560
RAMP_MODEL_WINDOW = (100, 500)
TAIL_MARGIN = 1.5
MODEL_DOUBT = 0.3

# Chip start: settle high and the bypass on from the operating point, as after bias start
BYPASS_END = 2e-9
VGND_GUESS = {"vgnd": 0.4}

# Oscillator runs for the band search and fit, 50 steps a cycle at 900 MHz
BAND_STEP = 22e-12
BAND_RUN = 30e-9
BAND_WINDOW = 15e-9
LOCK_RUN = 80e-9
LOCK_WINDOW = 45e-9

# Whole transistor run from the chip's start, outside CI
WHOLE_STEP = 1 / F_TARGET / 50
WHOLE_RELEASE = 0.15e-6
WHOLE_CYCLES = 200
WHOLE_FIT_FIRST = 80
WHOLE_SAVES = ["v(ref)", "v(fb)", "v(vctrl)", "v(xip.xvco.gf)", "v(xip.xvco.gn)"]
WHOLE_FOLDER = Path(os.environ.get("LOOP_WHOLE_FOLDER", ROOT / "build" / "work" / "loop" / "whole-tt"))


def ns(seconds):
    """A time for a deck, to the femtosecond."""
    return f"{seconds * 1e9:.6f}n"


def log(message):
    print(message, file=sys.stderr, flush=True)


def prerequisites():
    """Kit buffers and the modulator's d_cosim object, built by make."""
    for path, target in ((KITCELLS, "kit"), (MODULATOR, "rtl"), (LOGIC, "rtl")):
        if not path.is_file():
            log(f"building {path.name} with make {target}")
            done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True,
                                  preexec_fn=spicerun.cpu_limit(5)[0])
            if done.returncode != 0 or not path.is_file():
                raise SimulationError(f"make {target} did not build {path}: {done.stderr.strip()[-300:]}")


# Top levels

def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", text)
    if not match:
        raise SimulationError(f"{path} defines no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word]


def instance_lines(text):
    """Instance lines of a subcircuit body joined with their continuations, keyed by lower-case name."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0].lower(): line.split() for line in joined.splitlines()
            if line.split() and line.split()[0].lower().startswith("x")}


def settling_top(vco_fit, phase0=ACCUMULATOR_START, driven_fb=False):
    """The sscg subcircuit with oscillator and divider as one phase accumulator, and no output path.

    The corrector and output buffer lie outside the loop, so they are left out; the nets they drove
    are tied down through 1 MOhm. With driven_fb the accumulator's fb reaches the PFD through two
    kit inverters, the last of them close to the divider's own output inverter, so that the PFD sees
    a real edge; the deck must then set time points across each fb edge (edge_marks).
    """
    text = (ROOT / "spice" / "sscg.sp").read_text()
    instances = instance_lines(text)
    if "xvco" not in instances or "xmmd" not in instances:
        raise SimulationError("spice/sscg.sp has no Xvco or Xmmd instance")
    vco_nets = dict(zip(subckt_ports(ROOT / "spice" / "vco.sp", "vco"), instances["xvco"][1:-1]))
    mmd_nets = dict(zip(subckt_ports(ROOT / "spice" / "mmd.sp", "mmd"), instances["xmmd"][1:-1]))
    wanted = ["vdd", "vss", "vctrl", "b0", "b1", "b2", "b3", "b4", "ibias", "settle"]
    missing = [port for port in wanted if port not in vco_nets]
    missing += [port for port in ("p0", "p1", "p2", "p3", "fb") if port not in mmd_nets]
    if missing:
        raise SimulationError(f"the oscillator or divider lacks ports {', '.join(missing)}")
    nets = [vco_nets[port] for port in wanted] + [vco_nets.get("vmid", vco_nets["vss"])]
    nets += [mmd_nets[port] for port in ("p0", "p1", "p2", "p3", "fb")]
    shape = {"phase0": phase0} | ({"sharpness": FB_SHARPNESS} if driven_fb else {})
    parameters = " ".join(f"{name}={value:.9g}" for name, value in (vco_fit | shape).items())
    if driven_fb:
        supply, ground, fb = vco_nets["vdd"], vco_nets["vss"], nets[-1]
        nets[-1] = "fb_accumulator"
        accumulator = (f"Xvcodiv {' '.join(nets)} vcodiv_beh {parameters}\n"
                       f"Xfb_first fb_accumulator {ground} {ground} {supply} {supply} fb_inverted {FB_INVERTER}\n"
                       f"Xfb_last fb_inverted {ground} {ground} {supply} {supply} {fb} {FB_INVERTER}")
    else:
        accumulator = f"Xvcodiv {' '.join(nets)} vcodiv_beh {parameters}"

    dropped = {"xvco", "xmmd", "xdcc", "xoutbuf"}
    lines = []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in dropped:
            if name == "xvco":
                lines.append(accumulator)
            continue
        if name == ".ends":
            lines += ["Rclk_out clk_out vss 1meg", "Rcmp cmp vss 1meg"]
        lines.append(line)
    body = "\n".join(lines) + "\n"
    body = re.sub(r"(?im)^(\.subckt\s+)sscg\b", r"\1sscg_settling", body)
    body = re.sub(r"(?im)^(\.ends\s+)sscg\b", r"\1sscg_settling", body)
    return f'.include "{BEHAVIOURAL / "vcodiv.sp"}"\n' + body, "sscg_settling"


# Bench drivers

def code_bits(prefix, code, width):
    return {f"{prefix}{bit}": "high" if code >> bit & 1 else "low" for bit in range(width)}


def drivers(levels):
    """Kit buffers for the control inputs, and the node that drives each input.

    Inputs held at one level share a buffer; an input fed from a source node gets its own.
    """
    lines, nodes = [], {}
    for net, level in levels.items():
        if level in ("high", "low"):
            nodes[net] = f"ctl_{level}"
        else:
            nodes[net] = net
            lines.append(f"Xdrive_{net} {level} 0 0 drv drv {net} {KIT_BUFFER}\n")
    for level, rail in (("high", "drv"), ("low", "0")):
        if f"ctl_{level}" in nodes.values():
            lines.append(f"Xdrive_{level} {rail} 0 0 drv drv ctl_{level} {KIT_BUFFER}\n")
    return "".join(lines), nodes


def controls(band, p, bias_en="high", loop_en="high", preset="low", settle="low"):
    levels = {"bias_en": bias_en, "loop_en": loop_en, "preset": preset, "settle": settle}
    levels |= code_bits("b", band, 5) | code_bits("t", TRIM_CODE, 6) | {"side": "high"} | p
    return drivers(levels)


PORTS = ("vdd", "0", "ref", "bias_en", "loop_en", "preset", "settle", "b0", "b1", "b2", "b3", "b4",
         "p0", "p1", "p2", "p3", "t0", "t1", "t2", "t3", "t4", "t5", "side", "fb", "clk_out", "cmp", "vctrl")


def instance(nodes, top_name):
    return "Xip " + " ".join(nodes.get(port, port) for port in PORTS) + f" {top_name}\n"


def supplies():
    return ("* supplies, the IP's own and the bench drivers'\n"
            "Vdd vdd 0 {vdd}\n"
            "Vdrv drv 0 {vdd}\n")


def pwl(points):
    """A PWL source's value list, four points a line."""
    pairs = [f"{ns(t)} {value}" for t, value in points]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def step_source(name, node, t_change, rising=True):
    """A control that changes level once, with a 100 ps edge."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"V{name} {node} 0 {pwl([(0, low), (t_change, low), (t_change + 100e-12, high)])}\n"


def reference_source(edges):
    """The reference through a kit buffer, one 100 ps rising edge at each time given."""
    width = T_REF / 2 - 100e-12
    points = [(0, 0)]
    for edge in edges:
        start = edge - 50e-12
        points += [(start, 0), (start + 100e-12, "{vdd}"), (start + 100e-12 + width, "{vdd}"),
                   (start + 200e-12 + width, 0)]
    return ("* reference through a kit buffer\n"
            f"Vrefsource refsource 0 {pwl(points)}\n"
            f"Xdrive_ref refsource 0 0 drv drv ref {KIT_BUFFER}\n")


# Bridges between the d_cosim logic and the deck, and its fixed inputs
BRIDGES = """.model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown
"""


def modulator(t_step, release, hold_code=HOLD_CODE, t_spread=None):
    """The d_cosim modulator on fb, with p back through bridges and kit buffers.

    fb reaches the logic through a kit buffer's input. The modulator's reset must see an fb edge to
    take effect, so it is held past the first one. p is undefined until then, and its bridges give 0.
    Without a release time the reset is a pulse source for the control block to alter.
    """
    hold = [(hold_code >> bit) & 1 for bit in range(9, -1, -1)]
    held = " ".join("one" if bit else "zero" for bit in hold)
    if release is None:
        reset = "pulse({vdd} 0 1 100p 100p 1 2)"
    else:
        reset = f"pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + 100e-12)} 0)"
    spread = "0" if t_spread is None else f"pwl(0 0 {ns(t_spread)} 0 {ns(t_spread + 100e-12)} {{vdd}})"
    # Copy the object beside the deck, because ngspice lowercases the path in sim_args
    shutil.copyfile(MODULATOR, spicerun.work_folder() / MODULATOR.name)
    return f"""* modulator in d_cosim, clocked from fb through a kit buffer
Xfb_logic fb 0 0 drv drv fb_logic {KIT_BUFFER}
Vmreset mreset 0 {reset}
Vmfractional mfractional 0 pwl(0 0 {ns(t_step)} 0 {ns(t_step + 100e-12)} {{vdd}})
Vmspread mspread 0 {spread}
afront [fb_logic mreset mfractional mspread] [dfb dreset dfractional dspread] tobits
{BRIDGES}amod [dfb dreset dfractional dspread {held}] [dp3 dp2 dp1 dp0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["{MODULATOR.name}"] delay=100p
aback [dp3 dp2 dp1 dp0] [vp3 vp2 vp1 vp0] toanalog
"""


def logic_block(band, release, t_write):
    """The whole logic in d_cosim, its controls through kit cells, and the node that drives each input.

    The logic sees the buffered reference and fb through a kit buffer. Its reset is raised after time
    zero and falls before the first of the CLOSE_EDGES reference edges that bring it to a closed start
    on band. A rise of the step input at t_write holds the profile at HOLD_CODE through the profile
    register. bias_en is taken from the wrapper's inverted copy through a kit inverter, because every
    d_cosim output is 0 at the operating point, where the bias must already run.
    """
    band_bits = " ".join("one" if band >> bit & 1 else "zero" for bit in range(4, -1, -1))
    hold_bits = " ".join("one" if HOLD_CODE >> bit & 1 else "zero" for bit in range(9, -1, -1))
    outputs = ["bias_en", "settle", "preset", "loop_en"] + [f"b{bit}" for bit in range(4, -1, -1)]
    outputs += [f"p{bit}" for bit in range(3, -1, -1)] + [f"t{bit}" for bit in range(5, -1, -1)]
    outputs += ["locked", "ready", "cal_fail", "trim_fail", "bias_off", "side"]
    bridged = ["bias_off", "settle", "preset", "loop_en"] + [f"b{bit}" for bit in range(5)]
    bridged += [f"p{bit}" for bit in range(4)] + ["side"]
    reset = pwl([(0, 0), (LOGIC_RESET, 0), (LOGIC_RESET + 100e-12, "{vdd}"), (release, "{vdd}"),
                 (release + 100e-12, 0)])

    # Copy the object beside the deck, because ngspice lowercases the path in sim_args
    shutil.copyfile(LOGIC, spicerun.work_folder() / LOGIC.name)
    text = f"""* logic in d_cosim on the reference and on fb through a kit buffer, closed start on band {band}
Xfb_logic fb 0 0 drv drv fb_logic {KIT_BUFFER}
Vlreset lreset 0 {reset}
Vlstep lstep 0 {pwl([(0, 0), (t_write, 0), (t_write + 100e-12, "{vdd}")])}
afront [ref fb_logic lreset lstep] [dref dfb dreset dstep] tobits
{BRIDGES}alogic [dref dfb dreset zero one zero dstep {band_bits} {hold_bits}]
+ [{" ".join(f"d{name}" for name in outputs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{LOGIC.name}"] delay=100p
aback [{" ".join(f"d{name}" for name in bridged)}] [{" ".join(f"v{name}" for name in bridged)}] toanalog
Xdrive_bias_en vbias_off 0 0 drv drv bias_en {KIT_INVERTER}
"""
    levels = {name: f"v{name}" for name in bridged if name != "bias_off"} | code_bits("t", TRIM_CODE, 6)
    lines, nodes = drivers(levels)
    return text + lines, nodes | {"bias_en": "bias_en"}


def control_block(lines):
    # KLU takes about 30% off the closed-loop decks with the extracted PFD and pump, on the same time points
    return ".options method=trap klu\n.control\nset num_threads=1\n" + lines + "quit\n.endc\n.end\n"


def transient(step, t_stop, vectors, name):
    return control_block(f"save {vectors}\ntran {step:.4e} {ns(t_stop)} 0 {step:.4e}\n"
                         "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
                         f"wrdata {name}.dat {vectors}\n")


def run_deck(deck, name, minutes):
    text, cpu = spicerun.run(deck, name, minutes)
    log(f"{name}: {cpu / 60:.1f} CPU minutes")
    return text, cpu


def slow_nodes():
    """The oscillator's starved ground and band plates, which settle far slower than the ring."""
    text = (ROOT / "spice" / "vco.sp").read_text()
    plates = sorted(set(re.findall(r"(?m)^X\S+\s+\S+\s+(n\d_\d)\s", text)))
    return ["vgnd"] + plates


def start_conditions(prefix, levels):
    """Starved ground and band plates at their running levels, as the chip starts.

    The ring starts on its own from the operating point within a few ns. A kick on a ring node
    would move the plates behind its cleared bits by the ring's swing, which then relax through
    their parks for over 100 ns.
    """
    return ".ic " + " ".join(f"v({prefix}xvco.{node})={value:.4f}" for node, value in levels.items())


def corrector_start(prefix, levels):
    """The corrector's reference at the running levels of a run of its chain alone."""
    return f".ic v({prefix}xdcc.r)={levels['reference']:.5f} v({prefix}xdcc.q)={levels['amplifier']:.5f}"


def search_levels(levels):
    """Running levels for a run in another band: every plate at the level of the cleared ones."""
    plates = [value for node, value in levels.items() if node != "vgnd" and value > 0.2]
    if not plates:
        return {"vgnd": levels["vgnd"]}
    level = float(np.mean(plates))
    return {node: (value if node == "vgnd" else level) for node, value in levels.items()}


# Band search and oscillator fit

def oscillator_deck(band, vctrl=None, t_stop=BAND_RUN, levels=VGND_GUESS, name="oscillator"):
    """Bias and oscillator loaded by the divider and corrector: vctrl on vmid, or forced."""
    body = spicerun.deck_head(f"oscillator in band {band}", ["spice/mmd.sp"])
    body += f'.include "{KITCELLS}"\n'
    body += supplies()
    body += step_source("settle_source", "settle_source", BYPASS_END, rising=False)
    inputs = {"bias_en": "high", "settle": "settle_source"} | code_bits("b", band, 5)
    inputs |= code_bits("t", TRIM_CODE, 6) | code_bits("p", N_INTEGER - 16, 4) | {"side": "high"}
    lines, nodes = drivers(inputs)
    body += lines
    control = "vmid"
    if vctrl is not None:
        control = "vctrl"
        body += f"Vforce vctrl 0 {vctrl:.5f}\n"
    nets = {"vdd": "vdd", "vss": "0", "vctrl": control, "ibias": "ivco", "settle": nodes["settle"],
            "vmid": "vmid", "out": "vco_out"}
    nets |= {f"b{bit}": nodes[f"b{bit}"] for bit in range(5)}
    ports = subckt_ports(ROOT / "spice" / "vco.sp", "vco")
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise SimulationError(f"the oscillator has ports this bench does not drive: {', '.join(unknown)}")
    p = " ".join(nodes[f"p{bit}"] for bit in range(4))
    trim = " ".join(nodes[f"t{bit}"] for bit in range(6))
    body += (f"Xbias vdd 0 {nodes['bias_en']} vdd ivco idcc vmid bias\n"
             f"Xvco {' '.join(nets[port] for port in ports)} vco\n"
             f"Xmmd vdd 0 vco_out {p} fb mmd\n"
             f"Xdcc vdd 0 vco_out {trim} idcc 0 vmid dcc_out cmp dcc_out {nodes['side']} dcc_vloc dcc\n")
    body += start_conditions("", levels) + "\n"
    vectors = f"v(vco_out) v({control}) " + " ".join(f"v(xvco.{node})" for node in slow_nodes())
    body += transient(BAND_STEP, t_stop, vectors, name)
    return body


def oscillator_frequency(band, vctrl=None, t_stop=BAND_RUN, window=BAND_WINDOW, levels=VGND_GUESS):
    """Frequency over the last window of a short run, the control voltage and the slow nodes' levels there."""
    name = f"oscillator_band{band}" + ("" if vctrl is None else f"_v{vctrl * 1000:.0f}")
    run_deck(oscillator_deck(band, vctrl, t_stop, levels, name), name, 10)
    control = "v(vmid)" if vctrl is None else "v(vctrl)"
    slow = [f"v(xvco.{node})" for node in slow_nodes()]
    data = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", ["v(vco_out)", control] + slow)
    frequency, level, running = running_state(data, "v(vco_out)", control, "", [t_stop - window, t_stop])
    log(f"band {band}: {frequency / 1e6:.2f} MHz at vctrl {level:.4f} V, vgnd {running['vgnd']:.3f} V")
    return frequency, level, running


def running_state(data, output, control, prefix, bounds, pick=lambda values: values[-1]):
    """Oscillator frequency, mean control voltage and slow nodes' levels over the windows between bounds."""
    t, v = data[output]
    rises = measure.crossings(t, v, 0.5 * spicerun.vdd(), "rise")
    frequencies = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = rises[(rises > start) & (rises <= stop)]
        if inside.size < 5:
            raise SimulationError(f"the oscillator gave {inside.size} edges from {start * 1e9:.0f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    means = {}
    for vector in [control] + [f"v({prefix}xvco.{node})" for node in slow_nodes()]:
        t, value = data[vector]
        means[vector] = [float(np.mean(value[(t > start) & (t <= stop)])) for start, stop in zip(bounds[:-1], bounds[1:])]
    running = {node: pick(means[f"v({prefix}xvco.{node})"]) for node in slow_nodes()}
    return pick(frequencies), float(np.mean(means[control])), running


def lock_run(band, lock, state=None, name="lock", corrector=None):
    """The whole deck with the loop open and the filter at the lock voltage, and the IP's state at its end.

    The frequency and the slow nodes' levels are the asymptotes of their means over three windows,
    which takes out the tail of a start from levels that are not yet the running ones. The check run
    starts from the node voltages at the end. Given a state, the run continues from it with settle
    low and only the filter moved to the lock voltage. A run from the start takes the corrector's
    reference levels from a run of its chain alone, because from a guess its loop takes up to 300 ns.
    """
    saves = ["v(xip.vco_out)", "v(vctrl)"] + [f"v(xip.xvco.{node})" for node in slow_nodes()]
    ic = {"v(xip.vcp)": lock, "v(xip.xlf.v1)": lock, "v(vctrl)": lock}
    deck = loop_deck(band, [], LOCK_RUN, 1.0, saves, top_text="", top_name="sscg", ic=None, step=CHECK_STEP,
                     name=name)
    settle = step_source("settle_source", "settle_source", BYPASS_END, rising=False)
    if deck.count("\nquit\n") != 1 or deck.count(settle) != 1 or deck.count(".options method=trap") != 1:
        raise SimulationError("the lock deck has no single quit, settle source or options line")
    if state is None:
        start = start_conditions("xip.", VGND_GUESS) + "\n" + ".ic " + " ".join(f"{node}={value:.6f}"
                                                                              for node, value in ic.items())
        start += "\n" + corrector_start("xip.", corrector)
    else:
        deck = deck.replace(settle, "Vsettle_source settle_source 0 0\n")
        start = "".join(f".ic {node}={value:.6g}\n" for node, value in (state | ic).items())
    deck = deck.replace(".options method=trap", start + "\n.options method=trap")
    path = spicerun.work_folder() / f"{name}_state.ic"
    deck = deck.replace("\nquit\n", f"\nwrnodev {path.name}\nquit\n")
    path.unlink(missing_ok=True)
    run_deck(deck, name, 15)
    state = ip_state(path, LOCK_RUN)
    data = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", saves)
    bounds = LOCK_RUN - LOCK_WINDOW + LOCK_WINDOW / 3 * np.arange(4)
    first, _, _ = running_state(data, "v(xip.vco_out)", "v(vctrl)", "xip.", bounds[:2])
    frequency, level, running = running_state(data, "v(xip.vco_out)", "v(vctrl)", "xip.", bounds, settled_value)
    log(f"{name} run: {frequency / 1e6:.3f} MHz at vctrl {level:.4f} V, settling from {first / 1e6:.3f} MHz, "
        f"vgnd {running['vgnd']:.3f} V, {len(state)} nodes of the IP kept")
    return frequency, level, running, state


def ip_state(path, t_recorded):
    """The IP's node voltages from an ngspice node file, keyed as v(node).

    Only the IP's own nodes and outputs are kept, because the bench's sources differ between decks.
    The file must be recorded at t_recorded and hold the oscillator's and the filter's nodes.
    """
    lines = Path(path).read_text().splitlines()
    times = [float(line.split(":")[1]) for line in lines[:4] if line.startswith("* Recorded at simulation time:")]
    if len(times) != 1 or abs(times[0] - t_recorded) > 1e-12:
        raise ValueError(f"{path} is not recorded at {t_recorded * 1e9:.1f} ns")
    state = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a node voltage: '{line}'")
        value = float(match[2])
        if not np.isfinite(value):
            raise ValueError(f"{path}:{number}: {value} is not a voltage")
        if match[1].startswith("xip.") or match[1] in IP_OUTPUTS:
            state[f"v({match[1]})"] = value
    wanted = ["v(xip.xvco.vgnd)", "v(xip.vcp)", "v(xip.xlf.v1)", "v(vctrl)", "v(xip.vco_out)"]
    missing = [node for node in wanted if node not in state]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return state


def settled_value(means):
    """Asymptote of three means over equal successive windows of an exponential settling.

    Aitken's delta-squared step; where the three do not settle monotonically, or settle too slowly
    to extrapolate, the last mean stands.
    """
    first, second, third = (float(value) for value in means)
    if not all(np.isfinite([first, second, third])):
        raise ValueError("the window means are not finite")
    if first == second:
        return third
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 0.8:
        return third
    return third + (third - second) * ratio / (1 - ratio)


def band_search():
    """Largest code still at or above 750 MHz, binary over five bits; a higher code is slower."""
    measured = {}
    levels = VGND_GUESS

    def frequency(code):
        nonlocal levels
        if code not in measured:
            measured[code] = oscillator_frequency(code, levels=search_levels(levels))
            levels = measured[code][2]
        return measured[code][0]

    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if frequency(trial) >= F_TARGET:
            code = trial
    frequency(code)
    codes = sorted(measured)
    slower = [measured[a][0] > measured[b][0] for a, b in zip(codes, codes[1:])]
    if not all(slower):
        raise SimulationError("band frequency does not fall with the code: "
                              + ", ".join(f"{c}: {measured[c][0] / 1e6:.1f} MHz" for c in codes))
    return code, measured[code][0], measured[code][1], measured[code][2]


def fitted_frequency(fit, vctrl):
    offset = vctrl - fit["v0"]
    return fit["f0"] + fit["kvco"] * offset + fit["kquad"] * offset**2


# Loop decks

def loop_deck(band, ref_edges, t_stop, t_step, saves, *, top_text, top_name, ic, step, name,
              settle_fall=BYPASS_END, preset_fall=None, logic_release=None, hold_code=HOLD_CODE, t_spread=None):
    """The IP in its bench: buffered controls and reference, modulator with fb through a kit buffer.

    With a logic release time the whole logic drives the controls and p instead, from a closed start.
    """
    body = spicerun.deck_head(f"closed loop, {name}", ["spice/mmd.sp", "spice/sscg.sp"])
    body += f'.include "{KITCELLS}"\n' + top_text
    body += supplies()
    if logic_release is not None:
        lines, nodes = logic_block(band, logic_release, t_step)
        body += lines + reference_source(ref_edges)
        return body + closing(nodes, top_name, ic, step, t_stop, saves, name)
    sources = {"loop_en": "enable", "settle": "settle_source"}
    enable = (ref_edges[0] if ref_edges else 1.0) - ENABLE_LEAD
    body += "* loop enable, raised just before the first compared reference edge\n"
    body += step_source("enable", "enable", enable)
    body += "* settle high from the start, as through bias start and preset\n"
    body += step_source("settle_source", "settle_source", settle_fall, rising=False)
    if preset_fall is not None:
        body += "* preset held until the loop closes\n"
        body += step_source("preset_source", "preset_source", preset_fall, rising=False)
        sources["preset"] = "preset_source"
    lines, nodes = controls(band, {f"p{bit}": f"vp{bit}" for bit in range(4)}, **sources)
    body += lines
    body += reference_source(ref_edges)
    first = ref_edges[0] if ref_edges else 1.0
    body += modulator(t_step, first + T_REF / 2, hold_code, t_spread)
    return body + closing(nodes, top_name, ic, step, t_stop, saves, name)


def closing(nodes, top_name, ic, step, t_stop, saves, name):
    """The IP's instance and load, its initial conditions and the transient."""
    body = instance(nodes, top_name) + "Cload clk_out 0 100f\n"
    if ic:
        body += ".ic " + " ".join(f"{node}={value:.6f}" for node, value in ic.items()) + "\n"
    return body + transient(step, t_stop, " ".join(saves), name)


def buffer_delay():
    """Delays into the PFD: the kit buffer that drives the reference, and the inverters after the accumulator's fb."""
    body = spicerun.deck_head("reference buffer and fb inverter delays")
    body += f'.include "{KITCELLS}"\n' + supplies()
    body += ("Vsource source 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)\n"
             f"Xdrive source 0 0 drv drv out {KIT_BUFFER}\nCin out 0 10f\n"
             f"Vfb_source fb_source 0 pulse(0 {{vdd}} 1n {FB_SOURCE_RISE * 1e12:.0f}p 100p 5n 10n)\n"
             f"Xfb_first fb_source 0 0 drv drv inverted {FB_INVERTER}\n"
             f"Xfb_last inverted 0 0 drv drv fb {FB_INVERTER}\nCfb fb 0 10f\n")
    half = 0.5 * spicerun.vdd()
    body += control_block(f"tran 1p 4n\nmeas tran delay trig v(source) val={half} rise=1 "
                          f"targ v(out) val={half} rise=1\n"
                          f"meas tran fb_delay trig v(fb_source) val={half} rise=1 targ v(fb) val={half} rise=1\n"
                          "print delay fb_delay\n")
    text, _ = run_deck(body, "buffer_delay", 5)
    found = spicerun.figures(text, ["delay", "fb_delay"])
    return found["delay"], found["fb_delay"]


def edges(data, name):
    t, v = data[name]
    return measure.crossings(t, v, 0.5 * spicerun.vdd(), "rise")


# Measurements

def grouped_lock_error(ref_edges, fb_edges, cycles=LOCK_CYCLES, group=GROUP):
    """Largest absolute phase error over the last cycles, each averaged over its group of edges."""
    cycles, group = int(cycles), int(group)
    if group < 1 or cycles < group or cycles % group:
        raise ValueError(f"{cycles} cycles do not split into groups of {group}")
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} phase errors, {cycles} needed")
    numbers = np.searchsorted(np.asarray(ref_edges, dtype=float), ref_times)
    if np.any(np.diff(numbers[-cycles:]) != 1):
        raise ValueError("the last cycles miss a feedback edge")
    return float(np.max(np.abs(errors[-cycles:].reshape(-1, group).mean(axis=1))))


def cycle_errors(ref_edges, fb_edges):
    """Phase error of every reference edge, NaN where no feedback edge pairs with it."""
    ref = np.asarray(ref_edges, dtype=float)
    ref_times, errors = measure.phase_errors(ref, fb_edges)
    numbers = np.searchsorted(ref, ref_times)
    result = np.full(ref.size, np.nan)
    result[numbers] = errors
    return result


def fractional_mean(path, t_step):
    """Mean modulus from the third fb edge after the mode change, and the cycles it covers."""
    table = modulus_log.read(path)
    later = np.nonzero(table["time"] > t_step)[0]
    if later.size < 3 + LOCK_CYCLES:
        raise SimulationError(f"the modulus log holds {later.size} edges after the divide step")
    if np.any(table["modulus"][:later[0]] != N_INTEGER):
        raise SimulationError("the modulus left 20 before the divide step")
    moduli = table["modulus"][later[2]:]
    return float(np.mean(moduli)), int(moduli.size)


def count_errors(fb_edges, clock_edges, modulus=N_INTEGER):
    """Feedback periods that do not hold exactly modulus output cycles."""
    fb = np.asarray(fb_edges, dtype=float)
    clock = np.asarray(clock_edges, dtype=float)
    if clock.size < modulus:
        raise ValueError(f"{clock.size} output edges, at least {modulus} needed")
    fb = fb[(fb > clock[0]) & (fb < clock[-1])]
    if fb.size < 2:
        raise ValueError("the output record covers fewer than two feedback edges")
    counts = np.diff(np.searchsorted(clock, fb))
    return int(np.count_nonzero(counts != modulus))


def correction_sign(ref_edges, fb_edges, t, vcp, settle=2e-9, lead=0.5e-9):
    """Sign of the pump's correction against the phase error, +1 when a lagging fb raises vcp.

    Each cycle's step of vcp is taken from just before the earlier edge to settle after the later
    one. The sign is that of the slope of a straight line through the steps against the phase
    errors, so neither the charge that every cycle adds at zero error (reset pulses, feedthrough)
    nor the error at which the loop balances can turn it.
    """
    ref_times, errors = measure.phase_errors(ref_edges, fb_edges)
    t, vcp = np.asarray(t, dtype=float), np.asarray(vcp, dtype=float)
    if t.shape != vcp.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(vcp))):
        raise ValueError("the vcp record is garbled")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the vcp record's time does not increase")
    first = np.minimum(ref_times, ref_times + errors) - lead
    last = np.maximum(ref_times, ref_times + errors) + settle
    inside = (first > t[0]) & (last < t[-1])
    if inside.sum() < 3:
        raise ValueError(f"{inside.sum()} whole cycles in the record, at least 3 needed")
    if np.ptp(errors[inside]) < 1e-12:
        raise ValueError("the phase errors vary by less than 1 ps, too little to show a correction")
    steps = np.interp(last[inside], t, vcp) - np.interp(first[inside], t, vcp)
    slope = float(np.polyfit(errors[inside], steps, 1)[0])
    if slope == 0:
        raise ValueError("the pump made no correction")
    return int(np.sign(slope))


def window_frequency_error(clock_edges, start, cycles, per_cycle=N_INTEGER):
    """Relative error of the output's mean frequency against 750 MHz over whole reference cycles from start."""
    clock = np.asarray(clock_edges, dtype=float)
    if clock.ndim != 1 or not np.all(np.isfinite(clock)) or np.any(np.diff(clock) <= 0):
        raise ValueError("the output edges are garbled")
    window = clock[clock >= start][:int(cycles) * int(per_cycle) + 1]
    if int(cycles) < 1 or window.size < int(cycles) * int(per_cycle) + 1:
        raise ValueError(f"{window.size} output edges after the start, {int(cycles) * int(per_cycle) + 1} needed")
    return (window.size - 1) / (window[-1] - window[0]) / F_TARGET - 1


def locked_jitter(clock_edges, start, cycles, per_cycle=N_INTEGER):
    """Peak-to-peak time interval error over whole reference cycles from start, about a straight line.

    Returns the jitter and the trend left in it: the peak-to-peak of the error averaged over each
    reference cycle, which a pattern repeating every cycle does not move and a slow curve does.
    """
    clock = np.asarray(clock_edges, dtype=float)
    if clock.ndim != 1 or not np.all(np.isfinite(clock)) or np.any(np.diff(clock) <= 0):
        raise ValueError("the output edges are garbled")
    cycles, per_cycle = int(cycles), int(per_cycle)
    if cycles < 2:
        raise ValueError("at least two reference cycles are needed")
    window = clock[clock >= start][:cycles * per_cycle]
    if window.size < cycles * per_cycle:
        raise ValueError(f"{window.size} output edges after the start, {cycles * per_cycle} needed")

    # Fit the line to the cycle means, so that a pattern repeating every cycle does not tilt it
    index = np.arange(window.size, dtype=float)
    slope, offset = np.polyfit(index.reshape(cycles, per_cycle).mean(axis=1),
                               window.reshape(cycles, per_cycle).mean(axis=1), 1)
    residual = window - (offset + slope * index)
    trend = residual.reshape(cycles, per_cycle).mean(axis=1)
    return float(np.ptp(residual)), float(np.ptp(trend))


def locked_cycle(rows, ref_edges, band):
    """Reference edges from the one on which the logic closes the loop to the one on which it raises locked.

    rows is the logic's output log. Each of the two changes must follow a reference edge within 3 ns,
    the logic must close the loop on band with the bias on, settle and preset low, and it must keep
    the loop closed after, and locked cannot rise before four windows and the sequencer's register
    (LOCKED_LEAST edges). A log in which locked never rises raises LockMissing.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("the reference edges are garbled")
    closed = next((row for row in rows if row["loop_en"] == 1), None)
    if closed is None:
        raise ValueError("the logic never closed the loop")
    if (closed["bias_en"], closed["settle"], closed["preset"], closed["band"]) != (1, 0, 0, band):
        raise ValueError(f"the logic closed the loop with bias_en {closed['bias_en']}, settle {closed['settle']}, "
                         f"preset {closed['preset']} on band {closed['band']}, not band {band}")
    after = [row for row in rows if row["time"] >= closed["time"]]
    opened = next((row for row in after if row["loop_en"] == 0 or row["preset"] == 1), None)
    if opened is not None:
        raise ValueError(f"the logic opened the loop again at {opened['time'] * 1e9:.1f} ns")

    def edge(row, name):
        number = int(np.searchsorted(ref, row["time"]))
        if number == 0 or row["time"] - ref[number - 1] > 3e-9:
            raise ValueError(f"{name} changed at {row['time'] * 1e9:.2f} ns, not just after a reference edge")
        return number

    locked = next((row for row in after if row["locked"] == 1), None)
    if locked is None:
        raise LockMissing(f"locked never rose in the {ref.size - edge(closed, 'loop_en')} reference cycles "
                          "after the loop closed")
    cycles = edge(locked, "locked") - edge(closed, "loop_en")
    if cycles < LOCKED_LEAST:
        raise ValueError(f"locked rose {cycles} reference edges after the loop closed, before four whole windows")
    return cycles


class LockMissing(ValueError):
    pass


# Settling run

def accumulator_edge(frequency, number):
    """Time of the accumulator's fb rising edge of that number, the first being 0, at a steady frequency."""
    return ((2 - ACCUMULATOR_START) * 8 + N_INTEGER * number) / frequency


def settling_run(band, start, fit, delay):
    """Closed start of the logic, settling, integer lock, a reference phase step and the divide step.

    The oscillator and divider are the accumulator. The logic's reset falls half a cycle before the
    first of CLOSE_EDGES reference edges, and the last of them closes the loop one cycle ahead of the
    first compared edge, which the accumulator's fb edge leads by CLOSED_START_ERROR. The profile
    register takes the held count on the divide step's edge.
    """
    frequency = fitted_frequency(fit, start)
    t_first_fb = accumulator_edge(frequency, CLOSE_EDGES + 1)
    first_ref = t_first_fb - CLOSED_START_ERROR - delay
    phase_edge = SETTLE_CYCLES + LOCK_CYCLES
    divide_edge = phase_edge + PHASE_CYCLES
    total = divide_edge + DIVIDE_CYCLES
    ref_edges = [first_ref + k * T_REF + (PHASE_STEP if k >= phase_edge else 0) for k in range(total + 1)]
    opening = [first_ref - k * T_REF for k in range(CLOSE_EDGES, 0, -1)]
    release = opening[0] - T_REF / 2
    t_write = ref_edges[divide_edge - 2] + T_REF / 2
    t_step = ref_edges[divide_edge] - T_REF / 2
    t_stop = ref_edges[total] + T_REF / 2
    log(f"settling run: logic reset falls at {release * 1e9:.1f} ns, loop closed {CLOSE_EDGES} edges later, "
        f"{total} compared reference cycles, phase step at edge {phase_edge}, divide step at edge "
        f"{divide_edge}, {t_stop * 1e6:.2f} us")

    top_text, top_name = settling_top(fit)
    saves = ["v(ref)", "v(fb)", "v(vctrl)", "v(xip.vcp)", "v(xip.xlf.v1)"]
    ic = {"v(xip.vcp)": start, "v(xip.xlf.v1)": start, "v(vctrl)": start}
    deck = loop_deck(band, opening + ref_edges, t_stop, t_write, saves, top_text=top_text, top_name=top_name,
                     ic=ic, step=SETTLING_STEP, name="settling", logic_release=release)
    run_deck(deck, "settling", 30)
    folder = spicerun.work_folder()
    data = measure.read_wrdata(folder / "settling.dat", saves)
    shutil.copyfile(folder / "modulus.log", folder / "settling_modulus.log")
    shutil.copyfile(folder / "logic.log", folder / "settling_logic.log")

    every, fb = edges(data, "v(ref)"), edges(data, "v(fb)")
    if every.size != CLOSE_EDGES + total + 1:
        raise SimulationError(f"the settling run shows {every.size} reference edges, {CLOSE_EDGES + total + 1} expected")
    ref = every[CLOSE_EDGES:]
    errors = cycle_errors(ref, fb)
    values = {"initial_phase_error_ps": errors[0] * 1e12}
    values["lock_error_ps"] = measure.lock_error(ref[:phase_edge], fb[fb < ref[phase_edge] - T_REF / 2],
                                                 LOCK_CYCLES) * 1e12
    settled = errors[phase_edge - GROUP:phase_edge]
    if np.any(np.isnan(settled)):
        raise SimulationError("the settling run misses a feedback edge before the phase step")
    values["settled_error_ps"] = float(np.mean(settled)) * 1e12
    values["step_settled_ps"] = grouped_lock_error(ref, fb[fb < ref[-1] + T_REF / 2]) * 1e12
    mean, count = fractional_mean(folder / "settling_modulus.log", t_step)
    values |= {"modulus_mean": mean, "modulus_cycles": count,
               "modulus_count_error": (mean - N_FRACTIONAL) * count}
    rows = logic_trace.read_logic_log(folder / "settling_logic.log")
    miss = None
    try:
        values["locked_cycle"] = locked_cycle(rows, every, band)
    except LockMissing as error:
        miss = str(error)

    # State handed to the check run, 3 ns before the last edge ahead of the phase step
    t_hand = ref[phase_edge - 1] - 3e-9
    state = {}
    for node in ("v(xip.vcp)", "v(xip.xlf.v1)", "v(vctrl)"):
        t, v = data[node]
        state[node] = float(np.interp(t_hand, t, v))
    t, vctrl = data["v(vctrl)"]
    values["vctrl_lock_v"] = float(np.mean(vctrl[(t > ref[phase_edge - LOCK_CYCLES]) & (t < ref[phase_edge])]))
    record = {"vctrl_mean": values["vctrl_lock_v"], "ref": ref, "errors": errors, "phase_edge": phase_edge, "divide_edge": divide_edge,
              "t_step": t_step, "state": state, "handoff_error": float(errors[phase_edge - 1]),
              "first_fb": float(fb[fb > ref[0] - T_REF / 2][0]),
              "modulus_log": folder / "settling_modulus.log", "lock_miss": miss}
    return values, record


# Offset and ramp run

def step_response(params, cycles):
    """The model's phase error after a reference step, as a share of the error in the step's cycle."""
    agreement = model_module("agreement")
    errors = agreement.drive(params, np.full(cycles + 8, N_INTEGER), cycles + 4, first_modulus=N_INTEGER,
                             start="lock", delay_steps=[(1, PHASE_STEP)],
                             pfd_reset_s=params.get("pfd_reset_s"))["errors"]
    first = int(np.flatnonzero(np.abs(errors) > PHASE_STEP / 2)[0])
    response = errors[first:first + cycles] / errors[first]
    if response.size < cycles or np.any(np.isnan(response)):
        raise SimulationError("the model's step response misses a cycle")
    return response


def offset_estimate(record, response):
    """The settling run's error before its phase step, less the model's tail of the run's start there."""
    errors = record["errors"]
    settled = slice(record["phase_edge"] - GROUP, record["phase_edge"])
    share = float(np.mean(response[settled]) / response[0])
    return float((np.mean(errors[settled]) - share * errors[0]) / (1 - share))


def modulator_plan(fb_times, release, t_spread, hold_code):
    """Moduli and ideal ratios at the given fb edges, from the modulator's model.

    The modulator counts from the first fb edge after its reset is released, with the profile held
    at hold_code until fractional mode and spread are both raised at t_spread.
    """
    mash = model_module("mash")
    fb = np.asarray(fb_times, dtype=float)
    counted = fb > release
    spread = (fb[counted] > t_spread).astype(int)
    run = mash.run(int(counted.sum()), fractional=spread, spread=spread, hold=hold_code)
    before = np.concatenate(([0], run["count"][:-1]))

    # Fractional mode takes effect two edges after the input is sampled, as in the modulator's model
    active = np.zeros(spread.size, dtype=bool)
    active[mash.SETTLE + 2:] = spread[mash.SETTLE:spread.size - 2] == 1
    moduli = np.full(fb.size, N_INTEGER, dtype=np.int64)
    ratios = np.full(fb.size, float(N_INTEGER))
    moduli[counted] = run["modulus"]
    ratios[counted] = np.where(active, mash.BASE + mash.INTEGER_P - 1 + mash.fraction(before) / mash.MODULUS,
                               N_INTEGER)
    return moduli, ratios


def ramp_plan(params, fb_times, release, hold_code=None):
    """Spread start, reference shift and the model's run of the same start, for the offset run's ramp.

    The spread input is placed so that the first period off 20 ends on fb edge OFFSET_CYCLES. From
    that edge the reference moves with fb, by the long-run mean of the cycles that the divider's
    pattern leaves out, and by the model's ramp error. In a steady ramp the filter's integrating current
    drops R2 C1 times the control's slope across R2, so the ramp starts that many reference cycles
    down the profile, where the divider asks for the frequency that the drop gives at once.
    """
    agreement = model_module("agreement")
    if hold_code is None:
        hold_code = int(round(params["filter"]["r2_ohm"] * params["filter"]["c1_f"] * F_REF))
    for lead in range(2, 8):
        t_spread = fb_times[OFFSET_CYCLES - lead] + T_REF / 2
        moduli, ratios = modulator_plan(fb_times, release, t_spread, hold_code)
        residual = measure.divider_residual(moduli, ratios)
        moved = np.flatnonzero(np.abs(residual) > 0.5)
        if moved.size and moved[0] == OFFSET_CYCLES:
            break
    else:
        raise SimulationError(f"no spread start moves the divider first on fb edge {OFFSET_CYCLES}")
    cycles = fb_times.size - 1

    def model_errors(shift):
        padded = np.concatenate([moduli, np.full(4, moduli[-1])])
        steps = [(OFFSET_CYCLES + 1, shift)] if shift else []
        errors = agreement.drive(params, padded, cycles, first_modulus=N_INTEGER, start="lock", delay_steps=steps,
                                 pfd_reset_s=params.get("pfd_reset_s"))["errors"]
        if errors.size < cycles or np.any(np.isnan(errors[:cycles])):
            raise SimulationError("the model's ramp run misses an fb edge")
        return errors[:cycles]

    # The model's settled ramp error, then what its run from the shifted reference holds in the window
    held = (OFFSET_CYCLES - HELD_CYCLES, OFFSET_CYCLES)
    free = model_errors(0.0)
    static = measure.settled_offset(free, *held)
    model_ramp = measure.settled_offset(free, *(OFFSET_CYCLES + np.array(RAMP_MODEL_WINDOW))) - static
    shift = float(np.mean(residual[OFFSET_CYCLES:])) * T_REF / N_INTEGER - model_ramp
    started = model_errors(shift)
    window = OFFSET_CYCLES + np.array(RAMP_WINDOW)
    share = measure.settled_offset(started, *window) - static - model_ramp
    return {"t_spread": t_spread, "hold_code": hold_code, "moduli": moduli, "ratios": ratios, "residual": residual,
            "shift": shift, "model_ramp": model_ramp, "model_share": share, "model_errors": started - static}


def offset_run(band, start, fit, delay, fb_delay, params, estimate, response):
    """Integer lock started at the estimated offset, then the triangle's ramp started at its model error.

    Behavioural oscillator and divider, with the filter at the control voltage for 750 MHz and the
    modulator on fb as in the lock run; no logic.
    """
    frequency = fitted_frequency(fit, start)
    total = OFFSET_CYCLES + RAMP_CYCLES
    fb_planned = np.array([accumulator_edge(frequency, OFFSET_FIRST + k) for k in range(total + RAMP_MODEL_CYCLES)])
    fb_planned += fb_delay
    first = fb_planned[0] - estimate - delay
    release = first + T_REF / 2
    plan = ramp_plan(params, fb_planned, release)
    ref_edges = [first + k * T_REF + (plan["shift"] if k >= OFFSET_CYCLES else 0) for k in range(total + 1)]
    t_stop = ref_edges[-1] + T_REF / 2
    log(f"offset run: start {estimate * 1e12:+.1f} ps, spread from {plan['t_spread'] * 1e9:.1f} ns at count "
        f"{plan['hold_code']}, reference moved {plan['shift'] * 1e12:+.1f} ps on edge {OFFSET_CYCLES}, model ramp "
        f"error {plan['model_ramp'] * 1e12:+.1f} ps, {plan['model_share'] * 1e12:+.1f} ps of it in the window from "
        f"the pattern and the start, {t_stop * 1e6:.2f} us")

    top_text, top_name = settling_top(fit, driven_fb=True)
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    ic = {"v(xip.vcp)": start, "v(xip.xlf.v1)": start, "v(vctrl)": start}
    deck = loop_deck(band, ref_edges, t_stop, plan["t_spread"], saves, top_text=top_text, top_name=top_name, ic=ic,
                     step=SETTLING_STEP, name="offset", hold_code=plan["hold_code"],
                     t_spread=plan["t_spread"])
    expected = np.array(ref_edges) + delay + estimate + plan["model_errors"][:total + 1]
    deck = deck.replace(".options method=trap", edge_marks(expected) + ".options method=trap", 1)
    run_deck(deck, "offset", 20)
    folder = spicerun.work_folder()
    shutil.copyfile(folder / "modulus.log", folder / "offset_modulus.log")
    return offset_figures(folder, plan, response)


def edge_marks(times):
    """A source that only sets time points across each expected fb edge, on a node of its own.

    With the step at its largest between edges, the solver may step from before the accumulator's
    edge into the middle of the inverters' switching, which moves that fb edge by up to 100 ps.
    """
    points = sorted({round(float(time) + lead, 13) for time in times for lead in FB_MARKS})
    return f"* time points across the fb edges\nVmarks marks 0 {pwl([(time, 0) for time in points])}\nRmarks marks 0 1k\n"


def offset_figures(folder, plan, response):
    """Static offset and ramp error of the offset run, with the share of each start left in its window."""
    total = OFFSET_CYCLES + RAMP_CYCLES
    data = measure.read_wrdata(folder / "offset.dat", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref, fb = edges(data, "v(ref)"), edges(data, "v(fb)")
    if ref.size != total + 1:
        raise SimulationError(f"the offset run shows {ref.size} reference edges, {total + 1} expected")
    errors = cycle_errors(ref, fb)
    first_fb = float(fb[fb > ref[0] - T_REF / 2][0])
    logged = logged_moduli(folder / "offset_modulus.log", first_fb)[:total]
    planned = plan["moduli"][:total]
    if logged.size != total or np.any(logged != planned):
        wrong = int(np.flatnonzero(logged != planned[:logged.size])[0]) if logged.size else 0
        raise SimulationError(f"the offset run's moduli leave the plan at fb edge {wrong}: logged "
                              f"{logged[wrong:wrong + 8].tolist()}, planned {planned[wrong:wrong + 8].tolist()}")

    held = (OFFSET_CYCLES - HELD_CYCLES, OFFSET_CYCLES)
    static = measure.settled_offset(errors, *held)
    # Near the top of the triangle the modulator's pattern is slow enough for the loop to follow, and it
    # moves a mean over the window by 10 to 20 ps. The window leaves out the ramp's first 16 cycles,
    # where a start off the settled error is largest, and the model's run of the same moduli and start
    # gives what the pattern and the start hold in it, which is taken out.
    window = OFFSET_CYCLES + np.array(RAMP_WINDOW)
    raw = measure.ramp_error(errors, *window, static)
    ramp = measure.ramp_error(errors, *window, static, plan["model_share"])
    static_tail = TAIL_MARGIN * measure.tail_bound(errors[0], static, response, *held)
    ramp_tail = MODEL_DOUBT * abs(plan["model_share"])
    ramp_tail += TAIL_MARGIN * measure.tail_bound(plan["model_ramp"], ramp, response, *RAMP_WINDOW)
    for k in range(0, total + 1, 8):
        log(f"offset run cycle {k}: phase error {errors[k] * 1e12:+.1f} ps")
    return {"offset_start_error_ps": errors[0] * 1e12, "static_offset_ps": static * 1e12,
            "static_offset_tail_ps": static_tail * 1e12, "spread_ramp_error_ps": ramp * 1e12,
            "spread_ramp_raw_ps": raw * 1e12, "spread_ramp_model_share_ps": plan["model_share"] * 1e12,
            "spread_ramp_tail_ps": ramp_tail * 1e12, "spread_ramp_model_ps": plan["model_ramp"] * 1e12}


# Transistor check run

def check_deck(band, state, start_error, offset, delay, cycles, saves):
    """Every block on transistors with the loop open until an fb edge is seen, then closed on the next one.

    Every node of the IP starts from state, with settle low. The run stops at PROBE, takes the last fb
    rising edge before it and alters the reference, the loop enable and the modulator's reset so that
    the next fb edge meets the reference with start_error, then resumes. This places the reference
    without a second run up to that edge. Only that first reference edge carries offset, which
    start_error includes; the later ones follow it by whole periods less offset, from a second
    source in series.
    """
    supply = spicerun.vdd()
    width = T_REF / 2 - 100e-12
    body = spicerun.deck_head("closed loop, check", ["spice/mmd.sp", "spice/sscg.sp"])
    body += f'.include "{KITCELLS}"\n' + supplies()
    body += ("* loop enable, reference and modulator reset, timed by the control block\n"
             "Venable enable 0 pulse(0 {vdd} 1 100p 100p 1 2)\n"
             f"Vrefsource refsource refgrid pulse(0 {{vdd}} 1 100p 100p {ns(width)} 2)\n"
             f"Vrefgrid refgrid 0 pulse(0 {{vdd}} 1 100p 100p {ns(width)} {ns(T_REF)})\n"
             f"Xdrive_ref refsource 0 0 drv drv ref {KIT_BUFFER}\n")
    tracking = tracking_sources(supply)
    lines, nodes = controls(band, {f"p{bit}": f"vp{bit}" for bit in range(4)} | tracking["nodes"], loop_en="enable")
    body += tracking["sources"] + lines
    body += modulator(1.0, None)
    body += instance(nodes, "sscg") + "Cload clk_out 0 100f\n"
    body += "* the IP as at the end of the lock run, the filter as in the settling run\n"
    body += "".join(f".ic {node}={value:.6g}\n" for node, value in state.items())
    vectors = " ".join(saves)
    lead = 50e-12
    body += control_block(
        f"save {vectors}\n"
        f"stop when time > {PROBE:.4e}\n"
        f"tran {CHECK_STEP:.4e} {PROBE + (cycles + 3) * T_REF:.4e} 0 {CHECK_STEP:.4e}\n"
        f"meas tran probe_fb when v(fb)={0.5 * supply} rise=last\n"
        f"let reference_start = probe_fb + {T_REF:.6e} - {start_error + delay + lead:.6e}\n"
        f"let enable_start = reference_start - {ENABLE_LEAD:.4e}\n"
        f"let release_start = reference_start + {T_REF / 2:.6e}\n"
        f"let grid_start = reference_start + {T_REF + offset:.6e}\n"
        f"let check_end = reference_start + {(cycles + 0.5) * T_REF:.6e}\n"
        f"alter @vrefsource[pulse] = [ 0 {supply} $&reference_start 100p 100p {width:.6e} 2 ]\n"
        f"alter @vrefgrid[pulse] = [ 0 {supply} $&grid_start 100p 100p {width:.6e} {T_REF:.6e} ]\n"
        f"alter @venable[pulse] = [ 0 {supply} $&enable_start 100p 100p 1 2 ]\n"
        f"alter @vmreset[pulse] = [ {supply} 0 $&release_start 100p 100p 1 2 ]\n"
        f"let decision = reference_start + {TRACK_EDGE * T_REF + offset + TRACK_DELAY:.6e}\n"
        + tracking["alters"] +
        "print probe_fb reference_start\n"
        "delete all\n"
        "stop when time > $&check_end\n"
        "resume\n"
        "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
        f"wrdata check.dat {vectors}\n")
    return body


def tracking_sources(supply):
    """Side and trim sources held at the search's result until the control block places the decision."""
    levels = {"side": (supply, 0.0)}
    levels |= {f"t{bit}": (supply * (TRIM_CODE >> bit & 1), supply * (TRACK_CODE >> bit & 1)) for bit in range(6)}
    sources, alters, nodes = "* trim tracking: side and code from the logic's register\n", "", {}
    for net, (before, after) in levels.items():
        sources += f"V{net}_source {net}_source 0 pulse({before:.4f} {after:.4f} 1 100p 100p 1 2)\n"
        alters += f"alter @v{net}_source[pulse] = [ {before:.4f} {after:.4f} $&decision 100p 100p 1 2 ]\n"
        nodes[net] = f"{net}_source"
    return {"sources": sources, "alters": alters, "nodes": nodes}


def output_jitter(rises, falls, start, cycles, per_cycle=N_INTEGER):
    """Peak-to-peak time interval error of each edge of the output about its own straight line, the worst first."""
    if len(rises) == 0 or len(falls) == 0:
        raise ValueError("the output record lacks rising or falling edges")
    rise = locked_jitter(rises, start, cycles, per_cycle)[0]
    fall = locked_jitter(falls, start, cycles, per_cycle)[0]
    return max(rise, fall), rise, fall


def check_run(band, record, fit, target, delay, lock_state):
    """Transistors from the lock run's end, with the settling run's filter state and phase error plus a small offset.

    The filter state is moved to the fitted control voltage for 750 MHz, which takes out the
    accumulator's own small frequency error. Every other node of the IP continues from the end of the
    lock run, so the ring starts at its running levels.
    """
    shift = target - record["vctrl_mean"]
    state = lock_state | {node: value + shift for node, value in record["state"].items()}
    offset = CHECK_OFFSET if record["handoff_error"] >= 0 else -CHECK_OFFSET
    start_error = record["handoff_error"] + offset
    cycles = JITTER_START + JITTER_CYCLES
    saves = ["v(ref)", "v(fb)", "v(clk_out)", "i(vdd)", "v(xip.vcp)", "v(xip.vco_out)", "v(xip.xdcc.gp)"]
    text, _ = run_deck(check_deck(band, state, start_error, offset, delay, cycles, saves), "check", 30)
    placed = spicerun.figures(text, ["probe_fb", "reference_start"])
    data = measure.read_wrdata(spicerun.work_folder() / "check.dat", saves)

    # The probed fb edge must be clean and the next one the first compared
    fb = edges(data, "v(fb)")
    probed = fb[fb <= PROBE]
    if probed.size == 0 or abs(probed[-1] - placed["probe_fb"]) > 1e-12:
        raise SimulationError("the check run's probed fb edge is not in its record")
    if probed[-1] < BYPASS_END + ENABLE_LEAD + 2e-9 or (probed.size > 1 and probed[-1] - probed[-2] < T_REF / 2):
        raise SimulationError(f"the fb edge at {probed[-1] * 1e9:.2f} ns is too early or not clean")
    output = edges(data, "v(xip.vco_out)")
    output = output[(output > max(probed[-1] - PROBE_WINDOW, CHECK_SETTLE)) & (output < probed[-1])]
    if output.size < 5:
        raise SimulationError(f"{output.size} oscillator edges before the probed fb edge")
    frequency = (output.size - 1) / (output[-1] - output[0])
    error_ppm = (frequency / F_TARGET - 1) * 1e6
    log(f"check: transistor oscillator at {frequency / 1e6:.4f} MHz ({error_ppm:+.0f} ppm) at {state['v(vctrl)']:.4f} V "
        "before the loop closes")

    ref, clock = edges(data, "v(ref)"), edges(data, "v(clk_out)")
    if ref.size != cycles + 1:
        raise SimulationError(f"the check run shows {ref.size} reference edges, {cycles + 1} expected")
    fb = fb[fb > ref[0] - T_REF / 2]
    errors = cycle_errors(ref, fb)
    values = {"check_start_error_ps": errors[0] * 1e12, "check_final_error_ps": errors[-1] * 1e12,
              "check_count_errors": count_errors(fb, clock)}
    values["check_frequency_error_ppm"] = window_frequency_error(clock, ref[JITTER_START], JITTER_CYCLES) * 1e6
    t, vcp = data["v(xip.vcp)"]
    sign_end = ref[SIGN_CYCLES] + 2e-9
    inside = (t > ref[0] - 5e-9) & (t < sign_end)
    values["check_correction_sign"] = correction_sign(ref[:SIGN_CYCLES], fb[fb < sign_end], t[inside], vcp[inside])
    jitter, trend = locked_jitter(clock, ref[JITTER_START], JITTER_CYCLES)
    values["dj_pp_ps"] = jitter * 1e12
    values["dj_trend_pp_ps"] = trend * 1e12

    # Both edges at the pin, with the code moved by tracking inside the window
    t, gate = data["v(xip.xdcc.gp)"]
    moved = blocks.gate_line_settled(t, gate, ref[JITTER_START])
    t, v = data["v(clk_out)"]
    falls = measure.crossings(t, v, 0.5 * spicerun.vdd(), "fall")
    worst, rise, fall = output_jitter(clock, falls, ref[JITTER_START], JITTER_CYCLES)
    values |= {"dj_clk_out_ps": worst * 1e12, "dj_clk_out_rise_ps": rise * 1e12, "dj_clk_out_fall_ps": fall * 1e12}
    log(f"check: corrector gate line moved {moved * 1e3:.3f} mV over the {blocks.GATE_LINE_SPAN * 1e9:.0f} ns before the "
        f"window; code {TRIM_CODE} to {TRACK_CODE} and side low after reference edge {TRACK_EDGE}; clk_out "
        f"{rise * 1e12:.2f} ps rising, {fall * 1e12:.2f} ps falling")
    t, current = data["i(vdd)"]
    values["power_mw"] = measure.supply_power(t, current, spicerun.vdd(), ref[JITTER_START],
                                              ref[JITTER_START + JITTER_CYCLES]) * 1e3
    for k, error in enumerate(errors):
        log(f"check cycle {k}: phase error {error * 1e12:+.1f} ps")
    return values


# Whole transistor run from the chip's start

def whole_deck(band, levels, ref_edges, t_stop, name):
    """Every block on transistors from the operating point with settle and preset high, as after bias start."""
    release = ref_edges[0] - ENABLE_LEAD - 2e-9 if ref_edges else 1.0
    deck = loop_deck(band, ref_edges, t_stop, 1.0, WHOLE_SAVES, top_text="", top_name="sscg", ic=None,
                     step=WHOLE_STEP, name=name,
                     settle_fall=WHOLE_RELEASE - 30e-9, preset_fall=release)
    return deck.replace(".options method=trap", start_conditions("xip.", levels) + "\n.options method=trap", 1)


def whole_prepare(band, levels, delay):
    """Find the first fb edge after the release and write the whole deck with its header and cells."""
    t_pre = WHOLE_RELEASE + 50e-9
    deck = whole_deck(band, levels, [], t_pre, "whole_prerun")
    run_deck(deck, "whole_prerun", 30)
    data = measure.read_wrdata(spicerun.work_folder() / "whole_prerun.dat", WHOLE_SAVES)
    fb = edges(data, "v(fb)")
    fb = fb[fb > WHOLE_RELEASE + ENABLE_LEAD + INITIAL_ERROR + 2e-9]
    if fb.size == 0:
        raise SimulationError("no fb edge after the release")
    first_ref = float(fb[0]) - INITIAL_ERROR - delay
    ref_edges = [first_ref + k * T_REF for k in range(WHOLE_CYCLES + 1)]
    deck = whole_deck(band, levels, ref_edges, ref_edges[-1] + T_REF / 2, "whole")

    # Copy the header and cells, which signoff empties with its folder
    WHOLE_FOLDER.mkdir(parents=True, exist_ok=True)
    header, netlist = spicerun.environment_files()
    for source in (header, netlist):
        copy = WHOLE_FOLDER / source.name
        shutil.copyfile(source, copy)
        deck = deck.replace(f'"{source}"', f'"{copy}"')
    shutil.copyfile(MODULATOR, WHOLE_FOLDER / MODULATOR.name)
    (WHOLE_FOLDER / "whole.sp").write_text(deck)
    log(f"wrote {WHOLE_FOLDER / 'whole.sp'}: band {band}, {WHOLE_CYCLES} cycles from {first_ref * 1e9:.2f} ns")
    return {"whole_band": band, "whole_first_ref_ns": first_ref * 1e9}


def whole_run(folder):
    """Run the whole deck written by whole_prepare, outside signoff and its time limit."""
    folder = Path(folder).resolve()
    deck = folder / "whole.sp"
    if not deck.is_file():
        raise SimulationError(f"no whole deck in {folder}; run the prepare step first")
    before = os.times()
    log(f"running {deck}, about two CPU hours")
    with open(folder / "whole.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = os.times()
    text = (folder / "whole.log").read_text()
    bad = [line.strip() for line in text.splitlines() if spicerun.ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"the whole run failed: {(bad or ['exit ' + str(done.returncode)])[0][:200]}")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return cpu / 60


def whole_figures(folder):
    """Lock error of the whole run over its last cycles, and the drift of the filtered gate."""
    data = measure.read_wrdata(Path(folder) / "whole.dat", WHOLE_SAVES)
    ref, fb = edges(data, "v(ref)"), edges(data, "v(fb)")
    errors = cycle_errors(ref, fb)
    t, vctrl = data["v(vctrl)"]
    last = t > ref[-LOCK_CYCLES]
    values = {"whole_initial_error_ps": errors[0] * 1e12,
              "whole_lock_error_ps": measure.lock_error(ref, fb, LOCK_CYCLES) * 1e12,
              "whole_mean_error_ps": float(np.nanmean(errors[-LOCK_CYCLES:])) * 1e12,
              "whole_vctrl_v": float(np.mean(vctrl[last])),
              "whole_vctrl_slope_mv_per_us": float(np.polyfit(t[last], vctrl[last], 1)[0]) * 1e-3}

    # Settled error of a run still creeping, for the comparison with the static offset
    settled, tau, left = measure.fitted_settled_error(errors, WHOLE_FIT_FIRST)
    values |= {"whole_settled_error_ps": settled * 1e12, "whole_tail_tau_cycles": tau,
               "whole_tail_left_ps": left * 1e12}
    for k in range(0, errors.size, 10):
        log(f"whole run cycle {k}: phase error {errors[k] * 1e12:+.1f} ps")
    return values


# Model against the settling run

def model_measurements():
    """The model bench's block measurements at this corner without its noise runs, as the loop's parameters."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    # Run its block simulations one at a time, as every other run of this bench is
    parallel = bench.blocks.parallel
    bench.blocks.parallel = lambda jobs, workers=1: parallel(jobs, workers=1)
    return bench.loop_parameters()


def model_module(name):
    """A module of the model package, imported from the root past the model bench's script of the same name."""
    saved = sys.path[:]
    sys.path[:] = [str(ROOT)] + [entry for entry in saved if not Path(entry or ".").resolve().is_relative_to(HERE)]
    try:
        return importlib.import_module(f"model.{name}")
    finally:
        sys.path[:] = saved


def logged_moduli(path, first_fb):
    """Moduli logged from the fb edge that starts the first compared cycle on, one an fb edge."""
    table = modulus_log.read(path)
    row = int(np.searchsorted(table["time"], first_fb - 0.2e-9))
    if row >= table["time"].size or table["time"][row] - first_fb > 2e-9:
        raise SimulationError("the modulus log has no entry for the first compared fb edge")
    return table["modulus"][row:]


def model_comparison(params, record):
    """Largest differences of the model from the settling run after the phase and divide steps, in percent."""
    agreement = model_module("agreement")

    # Drive the model with the run's reference steps and logged moduli
    moduli = logged_moduli(record["modulus_log"], record["first_fb"])
    errors = record["errors"]

    # The last moduli set counts past the run's end, which the model still reads
    padded = np.concatenate([moduli, np.full(4, moduli[-1])])
    model = agreement.drive(params, padded, errors.size, first_modulus=N_INTEGER, start="lock",
                            delay_steps=[(record["phase_edge"] + 1, PHASE_STEP)],
                            pfd_reset_s=params.get("pfd_reset_s"))["errors"]
    if model.size != errors.size or np.any(np.isnan(model)):
        raise SimulationError("the model run does not pair every reference edge with an fb edge")

    # Compare each step against its own pre-step line
    divide_edge = record["divide_edge"]
    phase = agreement.step_difference_pct(errors[:divide_edge], model[:divide_edge], record["phase_edge"],
                                          step_s=PHASE_STEP)
    changed = np.flatnonzero(moduli != N_INTEGER)
    if changed.size == 0:
        raise SimulationError("the logged moduli never leave 20")
    divide = agreement.step_difference_pct(errors, model, int(changed[0]) + 1, before=DIVIDE_BEFORE)
    return {"phase_step_error_pct": float(phase), "divide_step_error_pct": float(divide)}


# Bench

RUNS = {
    "lock_error_ps": "settling run, behavioural oscillator and divider, the whole logic from its closed start",
    "step_settled_ps": "settling run, behavioural oscillator and divider, the whole logic from its closed start",
    "modulus_mean": "settling run, behavioural oscillator and divider, the profile held by the logic's register",
    "initial_phase_error_ps": "settling run, behavioural oscillator and divider, the whole logic from its closed start",
    "locked_cycle": "settling run's logic, reference edges from the one on which it closes the loop to the one "
                    "on which it raises locked (130 at the least)",
    "static_offset_ps": "offset run, behavioural oscillator and divider, integer lock started at the offset "
                        "estimated from the settling run, its cycles 64 to 96",
    "spread_ramp_error_ps": "offset run, behavioural oscillator and divider, triangle started with the reference "
                            "moved by the model's ramp error, its cycles 16 to 64 less the model's share of the "
                            "divider's pattern and the start",
    "dj_pp_ps": "check run on transistors, in lock",
    "dj_trend_pp_ps": "check run on transistors, in lock",
    "dj_clk_out_ps": "check run on transistors, in lock, both edges at clk_out, each about its own straight line, "
                     "with trim tracking moving the code from 32 to 31 and the side low on reference edge 7",
    "power_mw": "check run on transistors, in lock",
    "check_count_errors": "check run on transistors",
    "check_frequency_error_ppm": "check run on transistors, the output against 750 MHz over the jitter window",
    "check_correction_sign": "check run on transistors, first cycles",
    "phase_step_error_pct": "settling run against the model driven by the same reference step",
    "divide_step_error_pct": "settling run against the model driven by the logged moduli",
}


def cpu_minutes():
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", choices=["prepare", "run", "figures"],
                        help="write the whole transistor deck from the chip's start, run it, or read its result")
    parser.add_argument("--folder", default=str(WHOLE_FOLDER), help="folder of the whole run's record")
    arguments = parser.parse_args()
    run = arguments.whole or os.environ.get("LOOP_WHOLE")
    if run in ("run", "figures"):
        values = {"whole_cpu_minutes": whole_run(arguments.folder)} if run == "run" else {}
        spicerun.report(whole_figures(arguments.folder) | values)
        return

    corner = spicerun.corner()
    log(f"loop at {corner}: {'whole deck from the chip start' if run else 'settling and check runs'}")
    prerequisites()
    if run == "prepare":
        band, frequency, vmid, levels = band_search()
        values = {"band": band, "band_mhz": frequency / 1e6, "vmid_v": vmid}
        values |= whole_prepare(band, levels, buffer_delay()[0])
        values["cpu_minutes"] = cpu_minutes()
        spicerun.report(values)
        return

    # Band, lock voltage and gain from the model bench's measurements
    params = model_measurements()
    band, lock, kvco = params["lock_band"], params["vctrl_lock_v"], params["kvco_hz_per_v"]
    log(f"model bench: band {band}, lock at {lock:.4f} V, {kvco / 1e6:.1f} MHz/V; {cpu_minutes():.1f} CPU minutes")

    # Fit the accumulator to the transistor oscillator in the whole deck, started as the check run is
    corrector = blocks.corrector_cycle()
    frequency, level, _, lock_state = lock_run(band, lock, corrector=corrector)
    fit = {"f0": frequency, "kvco": kvco, "kquad": 0.0, "v0": level, "fstep": 0.0, "code0": band,
           "fpole": params["vco_pole_hz"]}
    start = level + (F_TARGET - frequency) / kvco
    values = {"band": band, "kvco_mhz_per_v": kvco / 1e6, "lock_run_mhz": frequency / 1e6, "vctrl_start_v": start}
    log(f"start at {start:.4f} V; {cpu_minutes():.1f} CPU minutes so far")

    # Continue the lock run at the start voltage where the move is large, because the move reaches the
    # ring only through the starved ground's pole
    target = start
    if abs(start - level) > RETUNE_MOVE:
        retuned, level, _, lock_state = lock_run(band, start, lock_state, name="retune")
        target = level + (F_TARGET - retuned) / kvco
        values |= {"retune_run_mhz": retuned / 1e6, "vctrl_check_v": target}
        log(f"check at {target:.4f} V; {cpu_minutes():.1f} CPU minutes so far")

    # Settling run and its comparison with the model
    delay, fb_delay = buffer_delay()
    settled, record = settling_run(band, start, fit, delay)
    values |= settled
    log(f"settling run done; {cpu_minutes():.1f} CPU minutes so far")
    try:
        values |= model_comparison(params, record)
    except (SimulationError, ValueError, KeyError, ImportError) as error:
        log(f"loop: the model comparison failed, so its figures are not printed: {error}")

    # Static offset and ramp error, each from a start close to its settled value
    response = step_response(params, max(SETTLE_CYCLES + LOCK_CYCLES, OFFSET_CYCLES, RAMP_CYCLES))
    estimate = offset_estimate(record, response)
    values |= offset_run(band, start, fit, delay, fb_delay, params, estimate, response)
    log(f"offset run done; {cpu_minutes():.1f} CPU minutes so far")

    # Transistor check in lock
    values |= check_run(band, record, fit, target, delay, lock_state)
    values["two_run"] = 1
    values["cpu_minutes"] = cpu_minutes()
    for name, source in RUNS.items():
        print(f"# {name} from the {source}")
    print(f"# cells: {blocks.netlist_kind()}")
    spicerun.report(values)
    if record["lock_miss"]:
        raise SimulationError(f"the logic did not lock in the settling run: {record['lock_miss']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
