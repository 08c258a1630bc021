#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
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
CONTROL_RANGE = (0.45, 1.25)

KITCELLS = ROOT / "build" / "kitcells.spice"
MODULATOR = ROOT / "build" / "rtl" / "modulator.vvp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
CELLS = ("bias", "pfd", "cp", "lf", "vco", "mmd", "dcc", "outbuf")

# Timeline of the loop run, from the first reference edge
INITIAL_ERROR = 1e-9
SETTLE = 2.0e-6
HOLD = 1.5e-6
AFTER_STEP = 3.0e-6
LOCK_CYCLES = 32
GROUP = 8
MAX_STEP = 1 / F_TARGET / 200
SETTLING_STEP = 1 / F_TARGET / 50
PRERUN = 80e-9
ENABLE_LEAD = 4e-9
SAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)"]
STATE = ["v(xip.vcp)", "v(xip.xlf.v1)", "v(vctrl)"]

# Short oscillator runs for the band search
BAND_RUN = 40e-9
BAND_WINDOW = 20e-9
FIT_RUN = 240e-9
FIT_WINDOW = 200e-9
SLOPE_STEP = 0.05

# A whole transistor run takes near two CPU hours, so every corner uses the two-run method
METHOD = {"tt": "two-run", "ss": "two-run", "ff": "two-run"}
CHECK_CYCLES = 10
OUTSIDE_SETTLING = {"vco", "mmd", "dcc", "outbuf"}
CHECK_ERROR = 50e-12


def ns(seconds):
    """A time for a deck, to the femtosecond."""
    return f"{seconds * 1e9:.6f}n"


def log(message):
    print(message, file=sys.stderr, flush=True)


def prerequisites():
    """Kit buffers and the modulator's d_cosim object, built by make."""
    for path, target in ((KITCELLS, "kit"), (MODULATOR, "rtl")):
        if not path.is_file():
            log(f"building {path.name} with make {target}")
            done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True, timeout=300)
            if done.returncode != 0 or not path.is_file():
                raise SimulationError(f"make {target} did not build {path}: {done.stderr.strip()[-300:]}")


def top(behavioural=(), vco_fit=None):
    """The sscg subcircuit with some blocks behavioural, renamed sscg_mixed, or the plain name."""
    if not behavioural:
        return "", "sscg"
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        raise SimulationError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    text = (ROOT / "spice" / "sscg.sp").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in behavioural:
            words[-1] += "_beh"
            if words[-1] == "vco_beh" and vco_fit:
                words += [f"{name}={value:.6g}" for name, value in vco_fit.items()]
            line = " ".join(words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = re.sub(r"(?im)^(\.subckt\s+)sscg\b", r"\1sscg_mixed", text)
    text = re.sub(r"(?im)^(\.ends\s+)sscg\b", r"\1sscg_mixed", text)
    includes = "".join(f'.include "{BEHAVIOURAL / (cell + ".sp")}"\n' for cell in sorted(behavioural))
    return includes + text, "sscg_mixed"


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
            lines.append(f"Xdrive_{net} {level} 0 0 drv drv {net} sky130_fd_sc_hd__buf_2\n")
    for level, rail in (("high", "drv"), ("low", "0")):
        if f"ctl_{level}" in nodes.values():
            lines.append(f"Xdrive_{level} {rail} 0 0 drv drv ctl_{level} sky130_fd_sc_hd__buf_2\n")
    return "".join(lines), nodes


def controls(band, p, bias_en="high", loop_en="high", preset="low", settle="low"):
    levels = {"bias_en": bias_en, "loop_en": loop_en, "preset": preset, "settle": settle}
    levels |= code_bits("b", band, 5) | code_bits("t", TRIM_CODE, 6) | p
    return drivers(levels)


PORTS = ("vdd", "0", "ref", "bias_en", "loop_en", "preset", "settle", "b0", "b1", "b2", "b3", "b4",
         "p0", "p1", "p2", "p3", "t0", "t1", "t2", "t3", "t4", "t5", "fb", "clk_out", "cmp", "vctrl")


def instance(nodes, top_name):
    return "Xip " + " ".join(nodes.get(port, port) for port in PORTS) + f" {top_name}\n"


def head(title, behavioural=(), vco_fit=None):
    text = spicerun.deck_head(title, ["spice/mmd.sp", "spice/sscg.sp"])
    text += f'.include "{KITCELLS}"\n'
    extra, name = top(behavioural, vco_fit)
    return text + extra, name


def supplies():
    return ("* supplies, the IP's own and the bench drivers'\n"
            "Vdd vdd 0 {vdd}\n"
            "Vdrv drv 0 {vdd}\n")


def modulator(t_step, release):
    """The d_cosim modulator on fb, with p back through bridges and kit buffers.

    Its reset must see an fb edge to take effect, so it is held past the first one. p is undefined
    until then, and its bridges give 0.
    """
    hold = [(HOLD_CODE >> bit) & 1 for bit in range(9, -1, -1)]
    held = " ".join("one" if bit else "zero" for bit in hold)
    return f"""* modulator in d_cosim
Vmreset mreset 0 pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + 100e-12)} 0)
Vmfractional mfractional 0 pwl(0 0 {ns(t_step)} 0 {ns(t_step + 100e-12)} {{vdd}})
Vmspread mspread 0 0
afront [fb mreset mfractional mspread] [dfb dreset dfractional dspread] tobits
.model tobits adc_bridge in_low=0.8 in_high=1.0 rise_delay=100p fall_delay=100p
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown
amod [dfb dreset dfractional dspread {held}] [dp3 dp2 dp1 dp0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["{MODULATOR}"] delay=100p
aback [dp3 dp2 dp1 dp0] [vp3 vp2 vp1 vp0] toanalog
.model toanalog dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise=100p t_fall=100p
"""


def control_block(lines):
    return ".options method=trap\n.control\nset num_threads=1\n" + lines + "quit\n.endc\n.end\n"


def run_deck(deck, name, minutes):
    text, cpu = spicerun.run(deck, name, minutes)
    log(f"{name}: {cpu / 60:.1f} CPU minutes")
    return text, cpu


# Band search and oscillator fit

def oscillator_deck(band, vctrl=None, t_stop=BAND_RUN, behavioural=(), name="oscillator"):
    """Bias and oscillator loaded by the divider and corrector: vctrl on vmid, or forced."""
    body = spicerun.deck_head(f"oscillator in band {band}", ["spice/mmd.sp"])
    body += f'.include "{KITCELLS}"\n'
    names = {cell: cell + ("_beh" if cell in behavioural else "") for cell in ("bias", "vco", "mmd", "dcc")}
    body += "".join(f'.include "{BEHAVIOURAL / (cell + ".sp")}"\n' for cell in ("bias", "vco", "mmd", "dcc")
                    if cell in behavioural)
    body += supplies()
    levels = {"bias_en": "high", "settle": "low"} | code_bits("b", band, 5) | code_bits("t", TRIM_CODE, 6)
    levels |= code_bits("p", N_INTEGER - 16, 4)
    lines, nodes = drivers(levels)
    body += lines
    control = "vmid"
    if vctrl is not None:
        control = "vctrl"
        body += f"Vforce vctrl 0 {vctrl:.4f}\n"
    ports = {name: " ".join(nodes[net] for net in nets.split()) for name, nets in
             (("en", "bias_en"), ("settle", "settle"), ("band", "b0 b1 b2 b3 b4"), ("p", "p0 p1 p2 p3"),
              ("trim", "t0 t1 t2 t3 t4 t5"))}
    body += (f"Xbias vdd 0 {ports['en']} vdd ivco idcc vmid {names['bias']}\n"
             f"Xvco vdd 0 {control} {ports['band']} ivco {ports['settle']} vco_out {names['vco']}\n"
             f"Xmmd vdd 0 vco_out {ports['p']} fb {names['mmd']}\n"
             f"Xdcc vdd 0 vco_out {ports['trim']} idcc 0 vmid cmp dcc_out {names['dcc']}\n")
    vectors = f"v(vco_out) v({control})"
    body += control_block(f"save {vectors}\ntran {MAX_STEP:.4e} {ns(t_stop)} 0 {MAX_STEP:.4e}\n"
                          f"set wr_singlescale\nset wr_vecnames\nset numdgt=15\nwrdata {name}.dat {vectors}\n")
    return body


def oscillator_frequency(band, vctrl=None, behavioural=(), t_stop=BAND_RUN, window=BAND_WINDOW):
    """Frequency over the last window of a short run, and the control voltage it ran at."""
    name = f"oscillator_band{band}" + ("" if vctrl is None else f"_v{vctrl * 1000:.0f}")
    run_deck(oscillator_deck(band, vctrl, t_stop, behavioural, name), name, 10)
    control = "v(vmid)" if vctrl is None else "v(vctrl)"
    data = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", ["v(vco_out)", control])
    t, v = data["v(vco_out)"]
    rises = measure.crossings(t, v, 0.5 * spicerun.vdd(), "rise")
    rises = rises[rises > t_stop - window]
    if rises.size < 10:
        raise SimulationError(f"the oscillator gave {rises.size} edges in band {band}")
    frequency = 1 / np.mean(measure.periods(rises))
    t, control = data[control]
    level = float(np.mean(control[t > t_stop - window]))
    log(f"band {band}: {frequency / 1e6:.1f} MHz at vctrl {level:.3f} V")
    return frequency, level


def band_search(behavioural=()):
    """Largest code still at or above 750 MHz, binary over five bits; a higher code is slower."""
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = oscillator_frequency(code, behavioural=behavioural)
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
    return code, measured[code][0], measured[code][1]


def control_for_target(band, vmid, behavioural=()):
    """Fit of the chosen band around vmid, its local slope and the control voltage for 750 MHz.

    The oscillator's frequency creeps up for a few hundred nanoseconds after its operating point,
    so these runs are longer than the search's and are read over the span of the check run.
    """
    points = [vmid - SLOPE_STEP, vmid, vmid + SLOPE_STEP]
    low, middle, high = (oscillator_frequency(band, level, behavioural, FIT_RUN, FIT_WINDOW)[0]
                         for level in points)
    slope = (high - low) / (2 * SLOPE_STEP)
    if slope <= 0:
        raise SimulationError(f"oscillator gain is {slope / 1e6:.1f} MHz/V in band {band}")
    curvature = (high + low - 2 * middle) / SLOPE_STEP**2
    fit = {"f0": middle, "kvco": slope, "kquad": curvature / 2, "v0": vmid, "fstep": 0.0, "code0": band}
    target = vmid + (F_TARGET - middle) / slope
    if not CONTROL_RANGE[0] <= target <= CONTROL_RANGE[1]:
        target = vmid
    return target, slope, fit


# Loop runs

def loop_deck(band, start, ref_edge, t_stop, t_step, saves, behavioural=(), vco_fit=None, ic=None,
              max_step=MAX_STEP, name="loop", release=None):
    """The whole IP in its bench: buffered controls and reference, modulator, load."""
    body, top_name = head(f"closed loop, {name}", behavioural, vco_fit)
    body += supplies()
    lines, nodes = controls(band, {f"p{bit}": f"vp{bit}" for bit in range(4)}, loop_en="enable")
    body += lines
    enable = ref_edge - ENABLE_LEAD
    body += ("* loop enable, raised just before the first reference edge\n"
             f"Venable enable 0 pwl(0 0 {ns(enable)} 0 {ns(enable + 100e-12)} {{vdd}})\n")
    width = T_REF / 2 - 100e-12
    body += ("* reference through a kit buffer\n"
             f"Vrefsource refsource 0 pulse(0 {{vdd}} {ns(ref_edge - 50e-12)} 100p 100p {ns(width)} "
             f"{ns(T_REF)})\n"
             "Xdrive_ref refsource 0 0 drv drv ref sky130_fd_sc_hd__buf_2\n")
    body += modulator(t_step, ref_edge + T_REF / 2 if release is None else release)
    body += instance(nodes, top_name) + "Cload clk_out 0 100f\n"
    conditions = {"v(xip.vcp)": start, "v(xip.xlf.v1)": start, "v(vctrl)": start}
    conditions |= ic or {}
    body += ".ic " + " ".join(f"{node}={value:.5f}" for node, value in conditions.items()) + "\n"
    vectors = " ".join(saves)
    body += control_block(f"save {vectors}\ntran {max_step:.4e} {ns(t_stop)} 0 {max_step:.4e}\n"
                          "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
                          f"wrdata {name}.dat {vectors}\n")
    return body


def buffer_delay():
    """Delay of the kit buffer that drives the reference, into the PFD's and corrector's inputs."""
    body = spicerun.deck_head("reference buffer delay")
    body += f'.include "{KITCELLS}"\n' + supplies()
    body += ("Vsource source 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)\n"
             "Xdrive source 0 0 drv drv out sky130_fd_sc_hd__buf_2\nCin out 0 10f\n")
    half = 0.5 * spicerun.vdd()
    body += control_block(f"tran 1p 4n\nmeas tran delay trig v(source) val={half} rise=1 "
                          f"targ v(out) val={half} rise=1\nprint delay\n")
    text, _ = run_deck(body, "buffer_delay", 5)
    return spicerun.figures(text, ["delay"])["delay"]


def first_feedback_edge(band, start, behavioural, vco_fit, ic=None, name="prerun", max_step=MAX_STEP):
    """First clean fb rising edge with the loop disabled, so the loop has seen nothing yet.

    The edge must come late enough for the loop enable and the reference edge to precede it, and
    well after any earlier edge, which the divider's start from its operating point can produce.
    """
    deck = loop_deck(band, start, 1.0, PRERUN, 1.0, ["v(fb)"], behavioural, vco_fit, ic=ic, name=name,
                     max_step=max_step)
    run_deck(deck, name, 15)
    t, v = measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", ["v(fb)"])["v(fb)"]
    rises = measure.crossings(t, v, 0.5 * spicerun.vdd(), "rise")
    gaps = np.diff(np.concatenate(([-1.0], rises)))
    rises = rises[(rises > ENABLE_LEAD + INITIAL_ERROR + 2e-9) & (gaps > ENABLE_LEAD + INITIAL_ERROR + 1e-9)]
    if rises.size == 0:
        raise SimulationError(f"no fb edge in the first {PRERUN * 1e9:.0f} ns")
    return float(rises[0])


def edges(data, name):
    t, v = data[name]
    return measure.crossings(t, v, 0.5 * spicerun.vdd(), "rise")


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
    one, and weighted by that cycle's phase error.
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
    if inside.sum() < 2:
        raise ValueError(f"{inside.sum()} whole cycles in the record, at least 2 needed")
    steps = np.interp(last[inside], t, vcp) - np.interp(first[inside], t, vcp)
    weight = float(np.sum(errors[inside] * steps))
    if weight == 0:
        raise ValueError("the pump made no correction")
    return int(np.sign(weight))


def detrended_tie_pp(edges):
    """Peak-to-peak time interval error about a quadratic in edge number.

    The check run is too short for the loop to pull in its starting error, and the quadratic takes
    out that slow phase trajectory while keeping anything at the reference rate and above.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise ValueError(f"{edges.size} edges, at least 8 needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges are garbled")
    index = np.arange(edges.size, dtype=float)
    residual = edges - np.polyval(np.polyfit(index, edges - edges[0], 2), index) - edges[0]
    return float(np.ptp(residual))


def lock_figures(data, t_step, t_stop, folder):
    """Figures of a settling run: phase errors, integer hold and divide step."""
    ref, fb, clock = edges(data, "v(ref)"), edges(data, "v(fb)"), edges(data, "v(clk_out)")
    hold_start = t_step - HOLD
    values = {}
    _, errors = measure.phase_errors(ref, fb)
    values["initial_phase_error_ps"] = errors[0] * 1e12
    before = t_step + 0.5 * T_REF
    values["lock_error_ps"] = measure.lock_error(ref[ref < before], fb[fb < before], LOCK_CYCLES) * 1e12
    window = clock[(clock > hold_start) & (clock < t_step)]
    values["dj_pp_ps"] = measure.tie_pp(window) * 1e12
    t, current = data["i(vdd)"]
    hold_end = min(t_step, t[-1])
    values["power_mw"] = measure.supply_power(t, current, spicerun.vdd(), hold_start, hold_end) * 1e3
    if t_stop > t_step + LOCK_CYCLES * T_REF:
        values["step_settled_ps"] = grouped_lock_error(ref[ref < t_stop - T_REF], fb) * 1e12
        mean, count = fractional_mean(folder / "modulus.log", t_step)
        values["modulus_mean"] = mean
        values["modulus_cycles"] = count
        values["modulus_count_error"] = (mean - N_FRACTIONAL) * count
    t, vctrl = data["v(vctrl)"]
    values["vctrl_lock_v"] = float(np.mean(vctrl[(t > hold_start) & (t < t_step)]))
    return values


def check_figures(data, first_ref, t_stop):
    """Figures of the short transistor run started in lock."""
    ref, fb, clock = edges(data, "v(ref)"), edges(data, "v(fb)"), edges(data, "v(clk_out)")
    values = {}
    _, errors = measure.phase_errors(ref, fb)
    values["check_cycles"] = errors.size
    values["check_initial_error_ps"] = errors[0] * 1e12
    values["check_final_error_ps"] = errors[-1] * 1e12
    values["check_count_errors"] = count_errors(fb, clock)
    t, vcp = data["v(xip.vcp)"]
    values["check_correction_sign"] = correction_sign(ref, fb, t, vcp)
    window = clock[clock > first_ref + T_REF]
    values["dj_pp_ps"] = measure.tie_pp(window) * 1e12
    values["dj_detrended_pp_ps"] = detrended_tie_pp(window) * 1e12
    t, current = data["i(vdd)"]
    end = min(t_stop, t[-1])
    values["power_mw"] = measure.supply_power(t, current, spicerun.vdd(), first_ref + T_REF, end) * 1e3
    return values


def whole_run(band, start, behavioural, settle, after=AFTER_STEP, max_step=MAX_STEP, fit=None):
    """Settling, integer hold and divide step on one deck."""
    fit = fit if "vco" in behavioural else None
    first_fb = first_feedback_edge(band, start, behavioural, fit, max_step=max_step)
    first_ref = first_fb - INITIAL_ERROR - buffer_delay()
    t_step = first_ref + settle + HOLD
    t_stop = t_step + after
    deck = loop_deck(band, start, first_ref, t_stop, t_step, SAVES, behavioural, fit, max_step=max_step)
    run_deck(deck, "loop", 80)
    data = measure.read_wrdata(spicerun.work_folder() / "loop.dat", SAVES)
    return lock_figures(data, t_step, t_stop, spicerun.work_folder())


def two_runs(band, start, behavioural, settle, fit, settling_step=SETTLING_STEP):
    """Settling run with the fitted oscillator and dividers, then ten cycles on transistors."""
    settling = tuple(sorted(set(behavioural) | OUTSIDE_SETTLING))
    first_fb = first_feedback_edge(band, start, settling, fit, max_step=settling_step)
    delay = buffer_delay()
    first_ref = first_fb - INITIAL_ERROR - delay
    t_step = first_ref + settle + HOLD
    t_stop = t_step + AFTER_STEP
    saves = SAVES + [node for node in STATE if node not in SAVES]
    deck = loop_deck(band, start, first_ref, t_stop, t_step, saves, settling, fit, name="settling",
                     max_step=settling_step)
    run_deck(deck, "settling", 60)
    folder = spicerun.work_folder()
    data = measure.read_wrdata(folder / "settling.dat", saves)
    settled = lock_figures(data, t_step, t_stop, folder)

    # Keep the settling run's modulus sequence, which the check run's modulator would overwrite
    shutil.copyfile(folder / "modulus.log", folder / "settling_modulus.log")
    state = {}
    for node in STATE:
        t, v = data[node]
        state[node] = float(np.interp(t_step, t, v))

    # Transistor check from the settled filter state, with a small phase error to correct
    first_fb = first_feedback_edge(band, state["v(vctrl)"], behavioural, None, ic=state, name="check_prerun")
    first_ref = first_fb - CHECK_ERROR - delay
    t_check = first_ref + (CHECK_CYCLES + 0.5) * T_REF
    saves = SAVES + ["v(xip.vcp)"]
    deck = loop_deck(band, state["v(vctrl)"], first_ref, t_check, 1.0, saves, behavioural, ic=state,
                     name="check")
    run_deck(deck, "check", 30)
    data = measure.read_wrdata(spicerun.work_folder() / "check.dat", saves)
    checked = check_figures(data, first_ref, t_check)

    values = {name: settled[name] for name in settled if name not in ("dj_pp_ps", "power_mw")}
    values |= checked
    return values


RUNS = {
    "whole": {"lock_error_ps": "loop run on transistors", "dj_pp_ps": "loop run on transistors",
              "power_mw": "loop run on transistors"},
    "two-run": {"lock_error_ps": "settling run, behavioural oscillator and dividers",
                "step_settled_ps": "settling run, behavioural oscillator and dividers",
                "modulus_mean": "settling run, behavioural oscillator and dividers",
                "initial_phase_error_ps": "settling run, behavioural oscillator and dividers",
                "dj_pp_ps": "ten-cycle check on transistors",
                "dj_detrended_pp_ps": "ten-cycle check on transistors",
                "power_mw": "ten-cycle check on transistors",
                "check_count_errors": "ten-cycle check on transistors",
                "check_correction_sign": "ten-cycle check on transistors"},
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="blocks to run as stand-ins, comma-separated")
    parser.add_argument("--method", choices=["whole", "two-run"], help="override the corner's method")
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--settle", type=float, default=SETTLE, help="settling time in seconds")
    parser.add_argument("--timing", type=float, help="only time this span of the loop deck, in seconds")
    parser.add_argument("--band-only", action="store_true", help="stop after the band search and fit")
    parser.add_argument("--after", type=float, default=AFTER_STEP, help="run time after the divide step")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of a whole run")
    parser.add_argument("--settling-step", type=float, default=SETTLING_STEP,
                        help="largest time step of the settling run")
    arguments = parser.parse_args()
    behavioural = tuple(cell for cell in arguments.behavioural.split(",") if cell)
    corner = spicerun.corner()
    method = arguments.method or METHOD.get(corner, "two-run")
    log(f"loop at {corner}, {method}, behavioural: {', '.join(behavioural) or 'none'}")

    prerequisites()

    # Band and starting voltage from the oscillator alone
    if arguments.band is None:
        band, frequency, vmid = band_search(behavioural)
    else:
        band = arguments.band
        frequency, vmid = oscillator_frequency(band, behavioural=behavioural)
    start, slope, fit = control_for_target(band, vmid, behavioural)
    log(f"band {band}, {frequency / 1e6:.1f} MHz at vmid, {slope / 1e6:.0f} MHz/V, start at {start:.3f} V")
    values = {"band": band, "band_mhz": frequency / 1e6, "vmid_v": vmid, "kvco_mhz_per_v": slope / 1e6,
              "vctrl_start_v": start}

    # Closed loop
    if arguments.band_only:
        spicerun.report(values)
        return
    if arguments.timing:
        first_ref = first_feedback_edge(band, start, behavioural, None) - INITIAL_ERROR
        deck = loop_deck(band, start, first_ref, arguments.timing, 1.0, SAVES, behavioural, name="timing")
        _, cpu = run_deck(deck, "timing", 80)
        spicerun.report({"timing_span_ns": arguments.timing * 1e9, "timing_cpu_minutes": cpu / 60})
        return
    if method == "whole":
        values |= whole_run(band, start, behavioural, arguments.settle, arguments.after, arguments.max_step,
                            fit)
    else:
        values |= two_runs(band, start, behavioural, arguments.settle, fit, arguments.settling_step)
    values["two_run"] = int(method == "two-run")

    times = os.times()
    values["cpu_minutes"] = (times.user + times.system + times.children_user + times.children_system) / 60
    for name, run in RUNS[method].items():
        print(f"# {name} from the {run}")
    spicerun.report(values)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
