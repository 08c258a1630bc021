"""Block measurements for the phase-domain model"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402

F_REF = 37.5e6
N_INTEGER = 20
F_TARGET = F_REF * N_INTEGER
BITS = 5
CODES = list(range(2 ** BITS))
CONTROL_RANGE = (0.45, 1.25)
TABLE_VCTRL = (0.45, 0.65, 0.85, 1.05, 1.25)
GAIN_STEP = 0.05
TRIM_CODE = 32
EDGE = 100e-12

# Band sweep at 50 time steps a cycle. A cleared plate takes tens of nanoseconds to settle at vmid
# while a set bit settles in two or three periods, so each transient only sets bits, and the codes
# are covered by chains that start from an operating point.
STEPS_PER_CYCLE = 50
START_PERIODS = 4
SETTLE_PERIODS = 2
COUNT_PERIODS = 2
SLOT_MARGIN = 0.8
FASTEST_GUESS = 1.25e9
SLOWEST_GUESS = 650e6
STEP_MARGIN = 1.08
PREDICTION_MARGIN = 1.1
NEAR_TARGET = 0.025
SEARCH_BAND = 0.03
PREDICTION_TOLERANCE = 0.015
CURVE_SLOW = 1.15
CURVE_FAST = 1.2

# Settled frequency at the lock band and voltage, counted over whole periods after the start
LOCK_PERIODS = 8

# Impulse sensitivity at 200 time steps a cycle
ISF_STEPS = 200
KICK_NODES = ("n1", "n2", "n3", "vgnd")
KICKS = {"n1": 6, "n2": 6, "n3": 6, "vgnd": 3}
KICK_SPACING = 3
LEAD_PERIODS = 8
KICK_WIDTH = 10e-12

KITCELLS = "kitcells.spice"


def log(message):
    print(message, file=sys.stderr, flush=True)


# Deck parts

def kit_cells():
    """Kit buffers copied into the work folder, for driving digital inputs."""
    folder = spicerun.work_folder()
    path = (folder / KITCELLS).resolve()
    if not path.is_file():
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "kitcells.py"), str(path)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not path.is_file():
            raise SimulationError(f"tools/kitcells.py did not write {path}: {done.stderr.strip()[-300:]}")
    return path


def subckt_ports(name, files=()):
    """Port list of a cell in the netlist that signoff hands over, or in schematic files a deck includes."""
    _, netlist = spicerun.environment_files()
    text = re.sub(r"\n\+", " ", "\n".join(path.read_text() for path in [netlist, *(ROOT / file for file in files)]))
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", text)
    if not match:
        raise SimulationError(f"the netlist has no cell {name}")
    return [word for word in match[1].split() if "=" not in word]


def netlist_cells(text):
    """Port list and element lines of every subcircuit in a netlist, keyed by lower-case name."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = found[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current[1].append(words)
    return found


def element_nets(words):
    """Nets of one element line: every word before an X line's model, or a two-terminal element's pair."""
    plain = [word.lower() for word in words if "=" not in word]
    if plain[0].startswith("x"):
        return plain[1:-1]
    if plain[0][0] == "m":
        return plain[1:5]
    return plain[1:3]


def inner_net(cell, instance, path, files=()):
    """An inner net of an instance of cell, named as the netlist (or schematic files a deck includes) holds it.

    A schematic keeps the hierarchy (xpfdcp.xpfd.xup.qb). An extracted cell is flat, and its nets keep
    the schematic's path with underscores (xpfdcp.xpfd_xup_qb). A net the netlist lacks fails.
    """
    _, netlist = spicerun.environment_files()
    subckts = netlist_cells("\n".join(path.read_text() for path in [netlist, *(ROOT / file for file in files)]))
    current, parts = cell.lower(), path.lower().split(".")
    if current not in subckts:
        raise SimulationError(f"the netlist has no cell {cell}")
    walked = []
    while len(parts) > 1:
        children = {words[0].lower(): words for words in subckts[current][1] if words[0].lower().startswith("x")}
        child = children.get(parts[0])
        model = [word.lower() for word in child if "=" not in word][-1] if child else None
        if model not in subckts:
            break
        walked.append((parts.pop(0), current, element_nets(child)))
        current = model
    net = "_".join(parts)
    ports, elements = subckts[current]
    if net not in ports and not any(net in element_nets(words) for words in elements):
        raise SimulationError(f"{cell} has no net {path} (looked for {net} in {current})")

    # Name a port by the net it meets one level up, as ngspice does
    while walked and net in subckts[current][0]:
        position = subckts[current][0].index(net)
        _, current, nets = walked.pop()
        net = nets[position]
    return ".".join([instance.lower()] + [name for name, _, _ in walked] + [net])


def netlist_kind():
    """Which cells the netlist holds as extracted, in words for a figure's source."""
    _, netlist = spicerun.environment_files()
    drawn = re.findall(r"(?m)^\* (\w+), extracted by Magic$", netlist.read_text())
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, other blocks schematic"


def connect(cell, nets, instance, files=()):
    """Instance line of a cell with its ports taken by name from nets."""
    ports = subckt_ports(cell, files)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"no net given for port {', '.join(missing)} of {cell}")
    return f"{instance} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def code_levels(codes, times, supply, bit):
    """Points of one band bit's source stepping through codes at the given times."""
    points = [(0.0, supply if codes[0] >> bit & 1 else 0.0)]
    for code, time in zip(codes[1:], times[1:]):
        level = supply if code >> bit & 1 else 0.0
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def oscillator_deck(title, band_sources, vctrl_lines, settle, extra="", analysis=""):
    """Bias, oscillator and its loads (first divider cell, corrector at mid trim)."""
    kit = kit_cells()
    lines = [spicerun.deck_head(title), f'.include "{kit}"\n', ".options method=trap\n",
             "* supplies, the IP's and the bench drivers'\nVdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n",
             "* static controls through kit buffers\n"
             "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\n"
             "Xlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2\n"]
    bits = {}
    for bit, source in enumerate(band_sources):
        if source in ("high", "low"):
            bits[f"b{bit}"] = source
        else:
            lines.append(f"Vb{bit} b{bit}_src 0 {source}\n"
                         f"Xb{bit} b{bit}_src 0 0 drv drv b{bit} sky130_fd_sc_hd__buf_2\n")
            bits[f"b{bit}"] = f"b{bit}"
    if settle in ("high", "low"):
        settle_net = settle
    else:
        lines.append(f"Vsettle settle_src 0 {settle}\n"
                     "Xsettle settle_src 0 0 drv drv settle sky130_fd_sc_hd__buf_2\n")
        settle_net = "settle"
    lines.append(vctrl_lines)
    lines.append("* bias, its pump output into a reference diode\n")
    lines.append(connect("bias", {"vdd": "vdd", "vss": "0", "en": "high", "icp": "icp", "ivco": "ivco",
                                  "idcc": "idcc", "vmid": "vmid"}, "Xbias"))
    lines.append("XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58\n")
    lines.append("* oscillator\n")
    lines.append(connect("vco", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", **bits, "ibias": "ivco",
                                 "settle": settle_net, "vmid": "vmid", "out": "out"}, "Xvco"))
    lines.append("* loads: first divider cell and the corrector at mid trim\n")
    lines.append(connect("div23_tspc", {"vdd": "vdd", "vss": "0", "in": "out", "p": "low", "modin": "low",
                                        "out": "div_out", "modout": "div_modout"}, "Xdiv"))
    trim = {f"t{bit}": "high" if TRIM_CODE >> bit & 1 else "low" for bit in range(6)}
    lines.append(connect("dcc", {"vdd": "vdd", "vss": "0", "in": "out", **trim, "ibias": "idcc", "clk": "low",
                                 "vmid": "vmid", "sns": "dcc_out", "cmp": "dcc_cmp", "out": "dcc_out", "side": "high",
                                 "vloc": "dcc_vloc"}, "Xdcc"))
    lines.append(extra)
    lines.append(".control\nset num_threads=1\n" + analysis + "\nquit\n.endc\n.end\n")
    return "".join(lines)


# Edge arithmetic

def window_frequency(edges, start, stop, periods=None):
    """Mean frequency over whole periods from the first edge inside a window.

    With no count given, the largest even number of periods is used, because the first divider
    cell loads alternate periods differently.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    count = inside.size - 1 if periods is None else periods
    if periods is None:
        count -= count % 2
    if count < 1 or inside.size < count + 1:
        raise SimulationError(f"{inside.size} edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                              f"{max(count, 1) + 1} needed")
    return count / (inside[count] - inside[0])


def check_steps(edges, step, steps_per_cycle, name):
    fastest = 1 / np.min(np.diff(edges))
    if fastest * steps_per_cycle * step > 1.0001:
        raise SimulationError(f"{name}: {step * 1e12:.2f} ps steps give under {steps_per_cycle} a cycle "
                              f"at {fastest / 1e6:.0f} MHz")


def lock_band(codes, frequencies, target=F_TARGET):
    """Band the search settles on: the slowest code still at or above the target at vmid.

    The search keeps a trial bit when the band runs at or above the target, so it ends on the
    code whose vmid frequency is nearest above it, whichever way the bank runs.
    """
    codes, frequencies = list(codes), np.asarray(frequencies, dtype=float)
    if len(codes) != frequencies.size or not codes:
        raise ValueError("one frequency a code is needed")
    above = [(frequency, code) for code, frequency in zip(codes, frequencies) if frequency >= target]
    if not above:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz at vmid")
    return min(above)[1]


def crossing(voltages, frequencies, target=F_TARGET):
    """Control voltage where a band curve first rises through the target, by linear interpolation.

    Flat stretches (the control transistor still off) are passed over.
    """
    voltages, frequencies = np.asarray(voltages, dtype=float), np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or voltages.size != frequencies.size or np.any(np.diff(voltages) <= 0):
        raise ValueError("a band curve needs two or more rising voltages, one frequency each")
    for index in range(voltages.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= target <= high and high > low:
            share = (target - low) / (high - low)
            return float(voltages[index] + share * (voltages[index + 1] - voltages[index]))
    raise ValueError(f"the band does not rise through {target / 1e6:.1f} MHz between "
                     f"{frequencies.min() / 1e6:.1f} and {frequencies.max() / 1e6:.1f} MHz")


def local_gain(low, high, step=GAIN_STEP):
    """Slope from the frequencies at step below and above the lock voltage."""
    if step <= 0:
        raise ValueError("the gain step must be positive")
    return (high - low) / (2 * step)


def scaled_table(codes, vmid_frequencies, vmid, curve_voltages, curve_frequencies):
    """Every code over the control grid, from its vmid frequency and the lock band's shape.

    The controlled current adds to the ring's fixed current whatever the band, so each code's
    curve is the lock band's curve scaled by the ratio of the two at vmid.
    """
    curve_frequencies = np.asarray(curve_frequencies, dtype=float)
    at_vmid = float(np.interp(vmid, curve_voltages, curve_frequencies))
    return [list(float(frequency) * curve_frequencies / at_vmid) for frequency in vmid_frequencies]



def symmetric_chains(bits=BITS):
    """Codes split into chains along which every step only sets bits, fewest chains possible."""
    chains = [[0, 1]]
    for bit in range(1, bits):
        weight = 1 << bit
        grown = []
        for chain in chains:
            grown.append(chain + [chain[-1] | weight])
            if len(chain) > 1:
                grown.append([code | weight for code in chain[:-1]])
        chains = grown
    return sorted(chains, key=len, reverse=True)


def period_model(frequencies):
    """Period of every code from measured codes, interpolated over the code's count of unit plates."""
    codes = sorted(frequencies)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODES[-1]:
        raise ValueError("the measured codes must include both ends of the bank")
    periods = [1 / frequencies[code] for code in codes]
    return lambda code: float(np.interp(code, codes, periods))


def chain_schedule(periods):
    """Switch times and count windows of a chain, from the expected period of each code."""
    switches, windows, time = [], [], 0.0
    for index, period in enumerate(periods):
        switches.append(time)
        settle = (START_PERIODS if index == 0 else SETTLE_PERIODS) * period
        slot = settle + (COUNT_PERIODS + SLOT_MARGIN) * period
        windows.append((time + settle, time + slot))
        time += slot
    return switches, windows, time


def pwl_values(points):
    return "[ " + " ".join(f"{t:.6e} {v}" for t, v in points) + " ]"


def run_chains(chains, periods, name, steps):
    """Frequencies along chains of codes, one transient a chain in one deck, vctrl at vmid through
    the filter's preset switches."""
    supply = spicerun.vdd()
    schedules = [chain_schedule(chain_periods) for chain_periods in periods]
    levels = [[code_levels(chain, switches, supply, bit) for bit in range(BITS)]
              for chain, (switches, _, _) in zip(chains, schedules)]
    sources = [pwl(points) for points in levels[0]]
    preset = ("* filter in preset holds vctrl at vmid\n"
              + connect("lf", {"vdd": "vdd", "vss": "0", "preset": "high", "vmid": "vmid", "vcp": "vcp",
                               "vctrl": "vctrl"}, "Xlf"))
    analysis = ["save v(out) v(vmid)", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, ((_, _, stop), step) in enumerate(zip(schedules, steps)):
        if index:
            analysis += [f"alter @vb{bit}[pwl] = {pwl_values(levels[index][bit])}" for bit in range(BITS)]
        analysis += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}_{index}.dat v(out) v(vmid)",
                     "destroy all"]
    deck = oscillator_deck(f"band chains from code {chains[0][0]}", sources, preset, "high",
                           ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4\n", "\n".join(analysis))
    _, cpu = spicerun.run(deck, name, minutes=15)
    frequencies, vmid = {}, []
    for index, (chain, (_, windows, _), step) in enumerate(zip(chains, schedules, steps)):
        data = measure.read_wrdata(spicerun.work_folder() / f"{name}_{index}.dat", ["v(out)", "v(vmid)"])
        t, v = data["v(out)"]
        edges = measure.crossings(t, v, supply / 2, "rise")
        check_steps(edges[edges >= windows[0][0]], step, STEPS_PER_CYCLE, f"{name}, chain {chain}")
        for code, (start, end) in zip(chain, windows):
            frequencies[code] = window_frequency(edges, start, end, COUNT_PERIODS)
        t, level = data["v(vmid)"]
        vmid.append(float(np.mean(level[t > windows[0][0]])))
    return frequencies, vmid, cpu


def bit_period_model(frequencies, chain):
    """Period of every code as the first code's period plus one step for each set bit, the steps taken
    along a chain that sets one bit at a time."""
    if sorted(frequencies) != sorted(chain) or len(chain) != BITS + 1 or chain[0] != 0:
        raise ValueError("the chain must run from code 0 through one more bit a step, one frequency a code")
    steps = {}
    for before, after in zip(chain, chain[1:]):
        added = after & ~before
        if before & ~after or added == 0 or added & (added - 1):
            raise ValueError(f"the chain steps from {before} to {after}, not by one added bit")
        steps[added.bit_length() - 1] = 1 / frequencies[after] - 1 / frequencies[before]
    if sorted(steps) != list(range(BITS)):
        raise ValueError("the chain must set every bit once")
    start = 1 / frequencies[chain[0]]
    return lambda code: start + sum(step for bit, step in steps.items() if code >> bit & 1)


def search_codes(frequencies, target=F_TARGET, band=SEARCH_BAND):
    """Every code that the band search may try or keep, from the top bit down.

    A trial bit stays where the band runs at or above the target, because a higher code is a slower
    ring. The search counts 64 fb edges, so a trial within band of the target may go either way, and
    both branches are followed.
    """
    found = set()

    def walk(code, bit):
        if bit < 0:
            found.add(code)
            return
        trial = code | 1 << bit
        found.add(trial)
        share = frequencies[trial] / target - 1
        if share >= -band:
            walk(trial, bit - 1)
        if share < band:
            walk(code, bit - 1)

    walk(0, BITS - 1)
    return found


def chain_prefixes(chains, wanted):
    """Each chain up to its last wanted code; a chain without one is left out."""
    prefixes = []
    for chain in chains:
        last = max((index for index, code in enumerate(chain) if code in wanted), default=None)
        if last is not None:
            prefixes.append(chain[:last + 1])
    return prefixes


def measure_chains(chains, period, name):
    """Frequencies along chains at vmid, each chain's step sized from its predicted periods."""
    periods = [[period(code) * PREDICTION_MARGIN for code in chain] for chain in chains]
    steps = [min(chain_periods) / (STEPS_PER_CYCLE * PREDICTION_MARGIN ** 2) for chain_periods in periods]
    return run_chains(chains, periods, name, steps)


def band_table_at_vmid(target=F_TARGET):
    """Every code's frequency at vmid, measured where the search or the lock band depends on it.

    The longest chain sets one more bit a step, so it gives each bit's share of the period. Every
    code that the search may try, and every code predicted near the target, is then read on its own
    chain of the full decomposition, run only as far as it needs, with the step that the whole chain
    takes, so that it reads as it would in the full table. The other codes keep their prediction.
    A measured code off its prediction by more than PREDICTION_TOLERANCE measures the whole bank.
    """
    chains = symmetric_chains()
    guess = [(1 + 0.025 * code) / SLOWEST_GUESS for code in chains[0]]
    frequencies, levels, cpu = run_chains(chains[:1], [guess], "band_first", [1 / (STEPS_PER_CYCLE * FASTEST_GUESS)])
    log(f"band chain {chains[0]}: " + ", ".join(f"{frequencies[c] / 1e6:.1f}" for c in chains[0]) + " MHz")
    period = period_model(frequencies)
    bits = bit_period_model(frequencies, chains[0])
    predicted = {code: 1 / bits(code) for code in CODES}

    # Measure the search's codes and those near the target until the search stays on measured codes
    wanted = {code for code in CODES if abs(predicted[code] / target - 1) <= NEAR_TARGET}
    runs = 0
    while True:
        known = predicted | frequencies
        wanted |= search_codes(known, target) | {lock_band(CODES, [known[code] for code in CODES], target)}
        missing = wanted - set(frequencies)
        if not missing:
            break
        runs += 1
        found, more, used = measure_chains(chain_prefixes(chains[1:], missing), period, f"band_near_{runs}")
        frequencies |= found
        levels += more
        cpu += used
        worst = max(abs(found[code] / predicted[code] - 1) for code in found)
        if worst > PREDICTION_TOLERANCE:
            log(f"a measured code is {worst * 100:.2f}% off its prediction, so every code is measured")
            rest = set(CODES) - set(frequencies)
            found, more, used = measure_chains(chain_prefixes(chains[1:], rest), period, "band_rest")
            frequencies |= found
            levels += more
            cpu += used
            break

    log(f"band table at vmid {np.mean(levels):.4f} V, {len(frequencies)} codes measured, {cpu / 60:.2f} CPU minutes")
    for code in CODES:
        if code in frequencies:
            log(f"  code {code:2d}: {frequencies[code] / 1e6:8.2f} MHz "
                f"({(frequencies[code] / predicted[code] - 1) * 100:+.2f}% from the prediction)")
        else:
            log(f"  code {code:2d}: {predicted[code] / 1e6:8.2f} MHz predicted")
    return [frequencies.get(code, predicted[code]) for code in CODES], float(np.mean(levels)), cpu


def control_runs(code, levels, stops, step, settle, name):
    """Rising output edges of one band at each control voltage, one transient from the operating
    point a voltage, because the control path's 12 MHz pole would need tens of nanoseconds a step."""
    bits = ["high" if code >> bit & 1 else "low" for bit in range(BITS)]
    control = f"* control voltage through 1 kOhm\nVc vcsrc 0 dc {levels[0]:.5f}\nRc vcsrc vctrl 1k\n"
    analysis = ["save v(out)", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, (level, stop) in enumerate(zip(levels, stops)):
        if index:
            analysis.append(f"alter vc dc = {level:.5f}")
        analysis += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}_{index}.dat v(out)", "destroy all"]
    deck = oscillator_deck(f"band {code} at {len(levels)} control voltages", bits, control, settle,
                           ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4\n", "\n".join(analysis))
    _, cpu = spicerun.run(deck, name, minutes=15)
    runs = []
    for index in range(len(levels)):
        t, v = measure.read_wrdata(spicerun.work_folder() / f"{name}_{index}.dat", ["v(out)"])["v(out)"]
        runs.append(measure.crossings(t, v, spicerun.vdd() / 2, "rise"))
    return runs, cpu


def lock_curve(code, expected):
    """Frequency of the lock band over the control grid, settle high."""
    period = CURVE_SLOW / expected
    start, stop = START_PERIODS * period, (START_PERIODS + COUNT_PERIODS + SLOT_MARGIN) * period
    step = 1 / (STEPS_PER_CYCLE * CURVE_FAST * expected)
    runs, cpu = control_runs(code, TABLE_VCTRL, [stop] * len(TABLE_VCTRL), step, "high", "lock_curve")
    frequencies = []
    for edges in runs:
        check_steps(edges[edges >= start], step, STEPS_PER_CYCLE, "lock curve")
        frequencies.append(window_frequency(edges, start, stop, COUNT_PERIODS))
    log(f"band {code}: " + ", ".join(f"{f / 1e6:.1f} MHz at {v:.2f} V" for v, f in zip(TABLE_VCTRL, frequencies))
        + f"; {cpu / 60:.2f} CPU minutes")
    return frequencies, cpu


def lock_point(code, lock_v, expected):
    """Gain at the lock voltage from runs at plus and minus 50 mV, and the frequency at it, settle high.

    The frequency after settle falls is left to the vco_start bench, which starts the bias as the
    chip does. Started from an operating point with the ring kicked, as here, the cleared bits'
    plates take about 300 ns to reach their running levels, and the ring's frequency moves by up to
    0.3% at ss while they do.
    """
    period = 1 / expected
    levels = [lock_v - GAIN_STEP, lock_v + GAIN_STEP, lock_v]
    start = START_PERIODS * period * CURVE_SLOW
    short = (START_PERIODS + COUNT_PERIODS + SLOT_MARGIN) * period * CURVE_SLOW
    stop = (START_PERIODS + LOCK_PERIODS) * period
    step = period / (STEPS_PER_CYCLE * CURVE_FAST)
    runs, cpu = control_runs(code, levels, [short, short, stop], step, "high", "lock_point")
    for edges in runs:
        check_steps(edges[edges >= start], step, STEPS_PER_CYCLE, "lock point")
    low, high = (window_frequency(edges, start, short, COUNT_PERIODS) for edges in runs[:2])
    settled = window_frequency(runs[2], start, stop)
    log(f"band {code}: {low / 1e6:.2f} and {high / 1e6:.2f} MHz at {levels[0]:.3f} and {levels[1]:.3f} V, "
        f"{settled / 1e6:.2f} MHz at {lock_v:.3f} V; {cpu / 60:.2f} CPU minutes")
    return {"low": low, "high": high, "settled": settled, "cpu": cpu}


def parallel(jobs, workers=None):
    """Run (function, arguments) jobs on two workers at most, results in order.

    MODEL_BENCH_WORKERS=1 runs them one at a time, for running two corners side by side.
    """
    workers = workers or max(1, min(2, int(os.environ.get("MODEL_BENCH_WORKERS", "2"))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# Pump

PUMP_UP = (20e-9, 40e-9, (28e-9, 39e-9))
PUMP_DOWN = (48e-9, 68e-9, (56e-9, 67e-9))
PUMP_PAIR = 80e-9
PUMP_IDLE = (12e-9, 19e-9)
PUMP_STOP = 88e-9
PUMP_WIDTH = 5e-9
PUMP_STEP = 25e-12
PFD_FLOP_NODES = ("xpfd.xup.qb", "xpfd.qup")
PFD_OUTPUTS = ("up", "dn")
BUFFER_INNER = "a_27_47#"
REFERENCE_INNER = f"xref.{BUFFER_INNER}"


def edge_train(rises, width):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, "{vdd}"), (rise + width - EDGE / 2, "{vdd}"),
                   (rise + width + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def pulse_widths(t, v, level, start):
    """Widths of the high pulses that begin after start."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[rises > start]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.asarray(widths)


def pump_fixture(ref, fb, lock_v, enable="pwl(0 0 10n 0 10.1n {vdd})"):
    """Deck lines around the PFD and pump: supplies, kit-buffered inputs, the bias with its other
    mirrors into diodes, and the pump's output held at the lock voltage."""
    return ["Vdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n",
            "* reference, feedback and loop enable through kit buffers\n",
            f"Vref ref_src 0 {ref}\nXref ref_src 0 0 drv drv ref sky130_fd_sc_hd__buf_2\n",
            f"Vfb fb_src 0 {fb}\nXfb fb_src 0 0 drv drv fb sky130_fd_sc_hd__buf_2\n",
            f"Ven en_src 0 {enable}\nXen en_src 0 0 drv drv en sky130_fd_sc_hd__buf_2\n",
            "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\n",
            connect("bias", {"vdd": "vdd", "vss": "0", "en": "high", "icp": "icp", "ivco": "ivco", "idcc": "idcc",
                             "vmid": "vmid"}, "Xbias"),
            "* the oscillator and corrector mirrors into diodes\n"
            "XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
            "XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n",
            connect("pfdcp", {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "en": "en", "iref": "icp",
                              "out": "vcp"}, "Xpfdcp"),
            f"* pump output held at the lock voltage\nVout vcp 0 {lock_v:.5f}\n"]


def pump(lock_v):
    """Source and sink current into the lock voltage, and the pulse width of a locked PFD."""
    supply = spicerun.vdd()
    kit = kit_cells()
    ref = edge_train([PUMP_UP[0], PUMP_DOWN[1], PUMP_PAIR], PUMP_WIDTH)
    fb = edge_train([PUMP_UP[1], PUMP_DOWN[0], PUMP_PAIR], PUMP_WIDTH)
    up, down = (inner_net("pfdcp", "Xpfdcp", node) for node in PFD_OUTPUTS)
    flops = [inner_net("pfdcp", "Xpfdcp", node) for node in PFD_FLOP_NODES]
    saves = [f"v({up})", f"v({down})", "v(ref)", "i(vout)", f"v({REFERENCE_INNER})"] + [f"v({node})" for node in flops]
    body = [spicerun.deck_head("pump currents at the lock voltage"), f'.include "{kit}"\n', ".options method=trap\n",
            *pump_fixture(ref, fb, lock_v)]
    data, cpu = transient_run(body, "pump", PUMP_STEP, PUMP_STEP, PUMP_STOP, saves, 10)
    t, current = data["i(vout)"]
    result = pump_figures(t, current, data[f"v({up})"][1], data[f"v({down})"][1], supply, cpu)

    # Read the slews of the reference buffer's and the up flop's stages on a rising reference edge
    level, after = supply / 2, PUMP_UP[0] - 1e-9
    slews = {"ref_slews": [edge_slew(*data[f"v({REFERENCE_INNER})"], level, after, "fall"),
                           edge_slew(*data["v(ref)"], level, after, "rise")],
             "flop_slews": [edge_slew(*data[f"v({flops[0]})"], level, after, "fall"),
                            edge_slew(*data[f"v({flops[1]})"], level, after, "rise")]}
    log("edge slews: reference buffer " + ", ".join(f"{slew * 1e-9:.2f}" for slew in slews["ref_slews"])
        + " V/ns, up flop " + ", ".join(f"{slew * 1e-9:.2f}" for slew in slews["flop_slews"]) + " V/ns")
    return result | slews


def transient_run(body, name, first, largest, stop, saves, minutes):
    """A transient of the deck lines given, its saved vectors read back from wrdata, and its CPU seconds."""
    body = body + [f".control\nset num_threads=1\nsave {' '.join(saves)}\n"
                   f"tran {first:.3e} {stop:.4e} 0 {largest:.3e}\n"
                   f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata {name}.dat {' '.join(saves)}\n"
                   "quit\n.endc\n.end\n"]
    _, cpu = spicerun.run("".join(body), name, minutes=minutes)
    return measure.read_wrdata(spicerun.work_folder() / f"{name}.dat", saves), cpu


def edge_slew(t, v, level, after, edge="rise"):
    """Steepness of the first crossing of level in the given direction after a time, from the samples
    around it, positive either way."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    crossings = measure.crossings(t, v, level, edge)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise SimulationError(f"no {edge} edge after {after * 1e9:.1f} ns")
    index = int(np.searchsorted(t, crossings[0]))
    low, high = max(index - 2, 0), min(index + 2, t.size - 1)
    slope = (v[high] - v[low]) / (t[high] - t[low]) * (1 if edge == "rise" else -1)
    if slope <= 0:
        raise SimulationError(f"the edge at {crossings[0] * 1e9:.3f} ns does not {edge}")
    return float(slope)


def window_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise SimulationError(f"{inside.sum()} points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def pump_figures(t, current, up, down, supply, cpu=0.0):
    """Currents and locked pulse widths from the pump run; current into the held output is positive
    when the pump sources."""
    idle = window_mean(t, current, *PUMP_IDLE)
    source = window_mean(t, current, *PUMP_UP[2]) - idle
    sink = idle - window_mean(t, current, *PUMP_DOWN[2])
    if source <= 0 or sink <= 0:
        raise SimulationError(f"the pump sources {source * 1e6:.2f} uA and sinks {sink * 1e6:.2f} uA")
    widths = [pulse_widths(t, wave, supply / 2, PUMP_PAIR - 1e-9) for wave in (up, down)]
    if any(width.size != 1 for width in widths):
        raise SimulationError("the locked edge pair did not give one up and one down pulse")
    log(f"pump: sources {source * 1e6:.2f} uA, sinks {sink * 1e6:.2f} uA, idle {idle * 1e9:.1f} nA, "
        f"locked pulses {widths[0][0] * 1e12:.0f} and {widths[1][0] * 1e12:.0f} ps; {cpu / 60:.2f} CPU minutes")
    return {"source": source, "sink": sink, "idle": idle, "up_width": float(widths[0][0]),
            "down_width": float(widths[1][0]), "cpu": cpu}


# Pump charge against phase error

# fb minus ref of each comparison, alternating in sign so that a pulse's after-effects fall on both sides.
# The excess over ideal pulses is close to a straight line from -100 to 100 ps, so the grid is sparse there.
CHARGE_ERRORS = (0e-12, 50e-12, -50e-12, 100e-12, -100e-12, 150e-12, -150e-12, 300e-12, -300e-12, 1000e-12,
                 -1000e-12, 2000e-12, -2000e-12)
CHARGE_ALIGNED = 1
CHARGE_START = 20e-9
CHARGE_STEP = 200e-12


def charge_rises(errors=CHARGE_ERRORS, aligned=CHARGE_ALIGNED, start=CHARGE_START, period=1 / F_REF):
    """Reference and fb source edges: aligned comparisons first, then one a cycle for each error."""
    reference = start + period * np.arange(aligned + len(errors))
    feedback = reference + np.concatenate((np.zeros(aligned), errors))
    return reference, feedback


def charge_curve(t, current, ref_edges, fb_edges, centres, period=1 / F_REF):
    """Net charge into the output over one reference period around each comparison, against the
    measured fb minus ref edge at the cell's inputs, sorted by that error."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 10 or not np.all(np.isfinite(current)):
        raise SimulationError("the pump record is empty, ragged or not finite")
    if np.any(np.diff(t) <= 0):
        raise SimulationError("the pump record's time does not rise")
    errors, charges = [], []
    for centre in centres:
        near_ref = ref_edges[np.abs(ref_edges - centre) < period / 4]
        near_fb = fb_edges[np.abs(fb_edges - centre) < period / 4]
        if near_ref.size != 1 or near_fb.size != 1:
            raise SimulationError(f"{near_ref.size} reference and {near_fb.size} fb edges near {centre * 1e9:.2f} ns")
        start, stop = near_ref[0] - period / 2, near_ref[0] + period / 2
        if start < t[0] or stop > t[-1]:
            raise SimulationError(f"the record does not hold the cycle around {centre * 1e9:.2f} ns")
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        charges.append(float(np.trapezoid(np.interp(grid, t, current), grid)))
        errors.append(float(near_fb[0] - near_ref[0]))
    order = np.argsort(errors)
    errors, charges = np.asarray(errors)[order], np.asarray(charges)[order]
    if np.any(np.diff(errors) <= 0):
        raise SimulationError("two comparisons have the same phase error")
    return errors, charges


def pump_charge(lock_v):
    """Charge that the PFD and pump deliver in one reference cycle against the phase error, into the
    lock voltage, one comparison a cycle as in the running loop."""
    supply = spicerun.vdd()
    kit = kit_cells()
    period = 1 / F_REF
    reference, feedback = charge_rises()
    stop = reference[-1] + period / 2 + 1e-9
    saves = ["v(ref)", "v(fb)", "i(vout)"]
    body = [spicerun.deck_head("pump charge against phase error"), f'.include "{kit}"\n',
            "* The default charge tolerance of 10 fC would hide the fraction of a femtocoulomb that is sought.\n"
            ".options method=trap chgtol=1e-17\n",
            *pump_fixture(edge_train(reference, PUMP_WIDTH), edge_train(feedback, PUMP_WIDTH), lock_v),
            f".control\nset num_threads=1\nsave {' '.join(saves)}\n"
            f"tran {CHARGE_STEP:.3e} {stop:.4e} 0 {CHARGE_STEP:.3e}\n"
            f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata pump_charge.dat {' '.join(saves)}\n"
            "quit\n.endc\n.end\n"]
    _, cpu = spicerun.run("".join(body), "pump_charge", minutes=10)
    data = measure.read_wrdata(spicerun.work_folder() / "pump_charge.dat", saves)
    t, current = data["i(vout)"]
    edges = [measure.crossings(*data[name], supply / 2, "rise") for name in ("v(ref)", "v(fb)")]
    centres = reference[CHARGE_ALIGNED:] + EDGE
    errors, charges = charge_curve(t, current, *edges, centres, period)
    log("pump charge, fC at ps of fb minus ref: " + ", ".join(
        f"{charge * 1e15:.3f} at {error * 1e12:.0f}" for error, charge in zip(errors, charges))
        + f"; {cpu / 60:.2f} CPU minutes")
    return {"phase_error_s": list(map(float, errors)), "charge_c": list(map(float, charges)), "cpu": cpu}


# Filter elements

FILTER_ELEMENTS = {"r2_ohm": "XR2", "r3_ohm": "XR3", "c1_f": "XC1", "c2_f": "XC2", "c3_f": "XC3"}
BIAS_FILTER_ELEMENTS = ("XRF1", r"XCF\d+")
AC_HZ = 1e6
POLE_NODE = "nv"
POLE_SWEEP = (1e5, 1e8, 20)
POLE_FIT_HZ = (1e5, 1e7)


def cell_elements(cell, names):
    """Kit resistor and capacitor lines of a cell whose instance names match the patterns given."""
    _, netlist = spicerun.environment_files()
    text = re.sub(r"\n\+", " ", netlist.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise SimulationError(f"the netlist has no cell {cell}")
    found = {}
    for line in body[0].splitlines():
        words = line.split("$")[0].split()
        if words and any(re.fullmatch(name, words[0], re.I) for name in names):
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            if model not in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"):
                raise SimulationError(f"{cell} {words[0]} is {model}, not a kit resistor or MIM capacitor")
            found[words[0].upper()] = (model, sizes)
    missing = [name for name in names if not any(re.fullmatch(name, key, re.I) for key in found)]
    if missing:
        raise SimulationError(f"{cell} has no element {', '.join(missing)}")
    return found


def passives(lock_v):
    """Filter elements at the corner, the oscillator's bias filter, its control input capacitance and its
    V-to-I pole."""
    elements = {("lf", name): value for name, value in cell_elements("lf", FILTER_ELEMENTS.values()).items()}
    elements |= {("vco", name): value for name, value in cell_elements("vco", BIAS_FILTER_ELEMENTS).items()}
    lines = [spicerun.deck_head("filter elements at the corner"), f'.include "{kit_cells()}"\n',
             "Vdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n", "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\n",
             "Xlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2\n"]
    probes = []
    for (cell, name), (model, sizes) in elements.items():
        node = f"{cell}_{name.lower()}"
        size = " ".join(f"{key}={value}" for key, value in sizes.items())
        if model.endswith("res_high_po"):
            lines.append(f"V{node} {node} 0 dc 0.1 ac 0\nX{node} {node} 0 0 {model} {size}\n")
        else:
            lines.append(f"V{node} {node} 0 dc 0 ac 1\nX{node} {node} 0 {model} {size}\n")
        probes.append((cell, name, model, node))

    # oscillator control input in its bias, ring at its operating point
    lines.append(f"Vvctrl vctrl 0 dc {lock_v:.5f} ac 1\n")
    lines.append(connect("bias", {"vdd": "vdd", "vss": "0", "en": "high", "icp": "icp", "ivco": "ivco",
                                  "idcc": "idcc", "vmid": "vmid"}, "Xbias"))
    lines.append("XMicp icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
                 "XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")
    lines.append(connect("vco", {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "b0": "low", "b1": "low", "b2": "low",
                                 "b3": "low", "b4": "low", "ibias": "ivco", "settle": "low", "vmid": "vmid",
                                 "out": "out"}, "Xvco"))
    resistors = [node for _, _, model, node in probes if model.endswith("res_high_po")]
    capacitors = [node for _, _, model, node in probes if not model.endswith("res_high_po")] + ["vctrl"]
    control = ["set num_threads=1", "op"] + [f"print i(v{node})" for node in resistors]
    control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + [f"print imag(i(v{node}))" for node in capacitors]

    # Sweep the V-to-I's gate node for its pole
    start, stop, per_decade = POLE_SWEEP
    control += ["set wr_singlescale", "set wr_vecnames", "set numdgt=8", f"ac dec {per_decade} {start:g} {stop:g}",
                f"let nv_real = real(v(xvco.{POLE_NODE}))", f"let nv_imag = imag(v(xvco.{POLE_NODE}))",
                "wrdata vi_pole.dat nv_real nv_imag"]
    lines.append(".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")
    text, cpu = spicerun.run("".join(lines), "passives", minutes=5)
    values = {}
    for node in resistors:
        values[node] = 0.1 / -printed(text, f"i(v{node})")
    for node in capacitors:
        values[node] = abs(printed(text, f"imag(i(v{node}))")) / (2 * math.pi * AC_HZ)
    result = {key: values[f"lf_{name.lower()}"] for key, name in FILTER_ELEMENTS.items()}
    result["vco_input_f"] = values["vctrl"]
    result["c3_f"] += values["vctrl"]
    filter_capacitance = sum(value for node, value in values.items() if re.fullmatch(r"vco_xcf\d+", node))
    result["bias_filter_tau_s"] = values["vco_xrf1"] * filter_capacitance
    data = measure.read_wrdata(spicerun.work_folder() / "vi_pole.dat", ["nv_real", "nv_imag"])
    frequency, real = data["nv_real"]
    result["vco_pole_hz"] = fit_pole(frequency, real + 1j * data["nv_imag"][1])
    log("filter: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items()) + f"; {cpu / 60:.2f} CPU minutes")
    return result, cpu


def fit_pole(frequency, response, band=POLE_FIT_HZ):
    """Single real pole that best fits a low-pass response over the band, gain fitted with it.

    The V-to-I has further poles far above the loop, so the fit is kept to the band where the
    loop's margin and bandwidth are set.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise SimulationError("the pole sweep needs one finite response a frequency")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 5 or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"the pole sweep holds {inside.sum()} rising points from {band[0]:g} to {band[1]:g} Hz")
    frequency, response = frequency[inside], response[inside]
    if abs(response[0].real) <= 0 or abs(np.angle(response[0] / abs(response[0]))) > 0.2:
        raise SimulationError("the V-to-I does not follow the control voltage in phase at low frequency")

    def misfit(log_pole):
        shape = 1 / (1 + 1j * frequency / 10 ** log_pole)
        gain = np.real(np.vdot(shape, response)) / np.vdot(shape, shape).real
        return np.sum(np.abs(response - gain * shape) ** 2) / np.sum(np.abs(response) ** 2)

    found = optimize.minimize_scalar(misfit, bounds=(np.log10(band[0]), np.log10(band[1]) + 2), method="bounded",
                                     options={"xatol": 1e-5})
    pole = 10 ** found.x
    if not band[0] * 1.01 < pole < band[1] * 99 or misfit(found.x) > 1e-2:
        raise SimulationError(f"no single pole fits the V-to-I from {band[0]:g} to {band[1]:g} Hz "
                              f"(best {pole / 1e6:.2f} MHz, misfit {misfit(found.x):.2g})")
    return float(pole)


def printed(text, name):
    """A value that ngspice printed as 'name = number'; absent or repeated is an error."""
    pattern = re.compile(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {len(found)} values for {name}")
    return float(found[0])


# Impulse sensitivity and device noise of the oscillator

KICK_CHARGES = {"n1": 20e-15, "n2": 20e-15, "n3": 20e-15, "vgnd": 60e-15}
DRIFT_ORDER = 3
EXCLUDE_BEFORE = 0.1
EXCLUDE_AFTER = 1.0
NOISE_PHASES = 12
NOISE_FREQUENCIES = (1e3, 1e8, 5)
BIAS_DEVICES = ("xbias.",)
BIAS_MIRROR = ("xvco.xmb", "xvco.xrb1.", "xvco.xmt", "xvco.xrt", "xvco.xrf1.", "xvco.xms")


def kick_plan(period, kicks=KICKS, spacing=KICK_SPACING, lead=LEAD_PERIODS):
    """Node, centre time and sign of every kick, phases spread over the cycle for each node.

    Successive kicks alternate in sign, so that their shifts do not add up to a ramp that a change
    of period could mimic.
    """
    order = []
    for node, count in kicks.items():
        order += [(node, (index + 0.5) / count) for index in range(count)]
    order.sort(key=lambda item: (item[1], item[0]))
    return [(node, (lead + slot * spacing + phase) * period, 1 - 2 * (slot % 2))
            for slot, (node, phase) in enumerate(order)]


def kick_source(node, centre, charge, width=KICK_WIDTH):
    """A triangular current pulse of the given charge into an oscillator node."""
    peak = 2 * charge / width
    return (0.0, 0.0), (centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)


def phase_shifts(edges, kick_times, period, order=DRIFT_ORDER):
    """Delay of the oscillator's edges caused by each kick, by least squares over the unperturbed edges.

    Each edge is a polynomial in its number, for the period and its slow drift, plus the shifts of
    the kicks before it; edges close after a kick are left out while the ring recovers.
    """
    edges, kick_times = np.asarray(edges, dtype=float), np.asarray(kick_times, dtype=float)
    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        index = np.arange(edges.size, dtype=float)
    scaled = index / max(index[-1], 1)
    since = edges[:, None] - kick_times[None, :]
    near = np.any((since > -EXCLUDE_BEFORE * period) & (since < EXCLUDE_AFTER * period), axis=1)
    after = (since >= EXCLUDE_AFTER * period).astype(float)
    rows = np.column_stack([scaled ** power for power in range(order + 1)] + [after])[~near]
    if rows.shape[0] <= rows.shape[1] or np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError("some kick has no clean edge after it before the next")
    solution, *_ = np.linalg.lstsq(rows, edges[~near], rcond=None)
    return solution[order + 1:], solution[1] / max(index[-1], 1)


def kick_phases(edges, kick_times, period):
    """Phase of each kick in cycles after the last rising output edge before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for time in kick_times:
        before = edges[edges <= time]
        if before.size == 0:
            raise ValueError("a kick comes before the first output edge")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.asarray(phases)


def periodic_interpolate(phases, values, at):
    """Values at phases 'at' by linear interpolation around the cycle."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.tile(values, 3))


def isf_run(code, lock_v, frequency):
    """Charge kicks at spread phases on each ring node and the starved ground, settle high."""
    period = 1 / frequency
    plan = kick_plan(period)
    stop = plan[-1][1] + (KICK_SPACING + 4) * period
    step = period / (ISF_STEPS * STEP_MARGIN)
    sources = []
    for number, (node, centre, sign) in enumerate(plan):
        points = kick_source(node, centre, sign * KICK_CHARGES[node])
        sources.append(f"Ikick{number} 0 xvco.{node} {pwl(points)}\n")
    bits = ["high" if code >> bit & 1 else "low" for bit in range(BITS)]
    control = f"* control voltage through 1 kOhm\nVc vcsrc 0 {lock_v:.5f}\nRc vcsrc vctrl 1k\n"
    saves = "v(out) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vgnd)"
    analysis = (f"save {saves}\ntran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
                f"set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata isf.dat {saves}")
    deck = oscillator_deck(f"impulse sensitivity of band {code}", bits, control, "high",
                           ".ic v(xvco.n1)=0 v(xvco.vgnd)=0.4\n* charge kicks\n" + "".join(sources), analysis)
    _, cpu = spicerun.run(deck, "isf", minutes=15)
    result = isf_analysis(spicerun.work_folder() / "isf.dat", plan, period, step)
    log(f"impulse sensitivity: {len(plan)} kicks, period {result['period'] * 1e12:.2f} ps; {cpu / 60:.2f} CPU minutes")
    return result | {"cpu": cpu}


def isf_analysis(path, plan, period, step):
    """Impulse sensitivity of each node and the bias points of one clean cycle, from the kick run."""
    supply = spicerun.vdd()
    names = ["v(out)"] + [f"v(xvco.{node})" for node in KICK_NODES]
    data = measure.read_wrdata(path, names)
    t, v = data["v(out)"]
    edges = measure.crossings(t, v, supply / 2, "rise")
    times = np.array([centre for _, centre, _ in plan])
    check_steps(edges[edges > times[0] - 2 * period], step, ISF_STEPS, "impulse sensitivity")
    shifts, measured_period = phase_shifts(edges, times, period)
    phases = kick_phases(edges, times, measured_period)
    isf = {}
    for node in KICK_NODES:
        chosen = [number for number, (name, _, _) in enumerate(plan) if name == node]
        signs = np.array([plan[number][2] for number in chosen])
        isf[node] = (phases[chosen], shifts[chosen] / (signs * KICK_CHARGES[node]))
        log(f"isf {node}: " + ", ".join(f"{p:.2f}:{h * 1e-3:+.2f}" for p, h in zip(*isf[node])) + " ps/fC")

    # node voltages over the clean cycle before the first kick, for the noise bias points
    reference = edges[edges <= times[0] - 1.05 * measured_period]
    if reference.size < 2:
        raise SimulationError("no clean cycle before the first kick")
    start = reference[-1]
    bias = []
    for phase in np.arange(NOISE_PHASES) / NOISE_PHASES:
        at = start + phase * measured_period
        bias.append({node: float(np.interp(at, *data[f"v(xvco.{node})"])) for node in KICK_NODES})
    return {"isf": isf, "bias": bias, "period": float(measured_period)}


def read_noise_table(path):
    """Spectra written by wrdata in a noise plot: {name: array}, frequency first; anything odd is an error."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {len(lines)} lines")
    header, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise SimulationError(f"{path} has a line that is not numeric") from None
    if table.shape[1] != len(header) or header[0] != "frequency":
        raise SimulationError(f"{path} names {len(header)} columns for {table.shape[1]} values")
    result = {}
    for name, column in zip(header, table.T):
        result.setdefault(name, column)
    if "onoise_spectrum" not in result:
        raise SimulationError(f"{path} has no onoise_spectrum")
    return result


NOISE_PARTS = ("1overf", "id", "ig", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
               "thermal", "flicker")


def device_spectra(table):
    """White and flicker power of every device from ngspice's per-device output noise.

    Devices are named onoise_NAME or onoise.NAME, their generators NAME_PART or NAME.PART.
    """
    names = [name for name in table if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    present = set(names)

    def split(name):
        for separator in "._":
            base, _, part = name.rpartition(separator)
            if part in NOISE_PARTS and base in present:
                return base, part
        return name, None

    spectra = {}
    for name in names:
        base, part = split(name)
        if part is None:
            spectra.setdefault(base, [table[name] ** 2, np.zeros_like(table[name])])
    for name in names:
        base, part = split(name)
        if part in ("1overf", "flicker"):
            spectra[base][1] = spectra[base][1] + table[name] ** 2
    result = {}
    for base, (total, flicker) in spectra.items():
        flicker = np.minimum(flicker, total)
        result[base[len("onoise_"):]] = (total - flicker, flicker)
    if not result:
        raise SimulationError("the noise run listed no device contributions")
    total = sum(white + flicker for white, flicker in result.values())
    if not np.allclose(total, table["onoise_spectrum"] ** 2, rtol=0.02, atol=0):
        raise SimulationError("the device contributions do not add up to the total output noise")
    return result


def group_of(device):
    """Noise source a device belongs to, from its instance path without the element letter."""
    path = device.lower().split(".", 1)[-1]
    return "bias" if path.startswith(BIAS_DEVICES + BIAS_MIRROR) else "oscillator"


def noise_deck(code, lock_v, bias, weights):
    """Oscillator frozen at each bias point by sources on its ring nodes, settle low, the forced
    currents weighted by the impulse sensitivity into one output a phase."""
    bits = ["high" if code >> bit & 1 else "low" for bit in range(BITS)]
    lines = [f"* control voltage\nVc vctrl 0 dc {lock_v:.5f} ac 1\n", "* ring held at its first bias point\n"]
    lines += [f"Vforce_{node} xvco.{node} 0 dc {bias[0][node]:.6f}\n" for node in KICK_NODES]
    for phase, gains in enumerate(weights):
        previous = "0"
        for number, node in enumerate(KICK_NODES):
            out = f"sum{phase}_{number}"
            lines.append(f"Hw{phase}_{number} {out} {previous} Vforce_{node} {gains[node]:.6e}\n")
            previous = out
    start, stop, per_decade = NOISE_FREQUENCIES
    analysis = ["set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
    for phase, levels in enumerate(bias):
        analysis += [f"alter vforce_{node} dc = {levels[node]:.6f}" for node in KICK_NODES]
        last = f"sum{phase}_{len(KICK_NODES) - 1}"
        analysis += [f"noise v({last}) vc dec {per_decade} {start:g} {stop:g} 1",
                     f"setplot noise{2 * phase + 1}", f"wrdata noise_{phase}.dat all"]
    return oscillator_deck(f"device noise of band {code} at {len(bias)} bias points", bits, "".join(lines), "low",
                           "", "\n".join(analysis))


def oscillator_noise(code, lock_v, run):
    """Phase noise of the free-running oscillator and the bias's frequency noise, from device noise at
    the cycle's bias points weighted by the impulse sensitivity."""
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    weights = [{node: float(periodic_interpolate(*run["isf"][node], phase)) for node in KICK_NODES}
               for phase in phases]
    text, cpu = spicerun.run(noise_deck(code, lock_v, run["bias"], weights), "oscillator_noise", minutes=10)
    frequency, groups = None, {}
    for phase in range(NOISE_PHASES):
        table = read_noise_table(spicerun.work_folder() / f"noise_{phase}.dat")
        if frequency is None:
            frequency = table["frequency"]
        elif not np.allclose(frequency, table["frequency"]):
            raise SimulationError("the noise runs used different frequencies")
        for device, (white, flicker) in device_spectra(table).items():
            entry = groups.setdefault(device, [[], []])
            entry[0].append(white)
            entry[1].append(np.sqrt(flicker))
    return cycle_noise(frequency, groups, 1 / run["period"]) + (cpu,)


def cycle_noise(frequency, devices, f0):
    """Frequency noise of the oscillator and of its bias (Hz^2/Hz) from per-phase device spectra.

    White noise adds over the cycle in power; a device's flicker noise moves slowly, so its weighted
    amplitude is averaged over the cycle first. The magnitude of each phase's weight is used, which
    bounds the flicker term from above.
    """
    totals = {"oscillator": np.zeros(len(frequency)), "bias": np.zeros(len(frequency))}
    for device, (white, flicker_amplitude) in devices.items():
        white = np.mean(np.asarray(white), axis=0)
        flicker = np.mean(np.asarray(flicker_amplitude), axis=0) ** 2
        totals[group_of(device)] += f0 ** 2 * (white + flicker)
    if not np.any(totals["bias"]):
        raise SimulationError("no device of the bias or the oscillator's bias mirror was found in the noise run")
    return np.asarray(frequency, dtype=float), totals["oscillator"], totals["bias"]


def pump_noise(lock_v, conducting):
    """Output current noise of the pump and its bias with both sources switched to the output, weighted
    by the share of each reference cycle that they conduct in lock."""
    kit = kit_cells()
    start, stop, per_decade = NOISE_FREQUENCIES
    schematic = schematic_files("cp")
    body = [spicerun.deck_head("pump output noise", schematic), f'.include "{kit}"\n',
            "Vdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n",
            "* both switches on through kit buffers\n"
            "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\nXlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2\n",
            connect("bias", {"vdd": "vdd", "vss": "0", "en": "high", "icp": "icp", "ivco": "ivco", "idcc": "idcc",
                             "vmid": "vmid"}, "Xbias"),
            "XMivco ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
            "XMidcc idcc idcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n",
            connect("cp", {"vdd": "vdd", "vss": "0", "up": "high", "upb": "low", "dn": "high", "dnb": "low",
                           "en": "high", "iref": "icp", "out": "vcp"}, "Xcp", schematic),
            f"* output held at the lock voltage, its current read as a voltage\nVout vcp 0 dc {lock_v:.5f} ac 1\n"
            "Hout current 0 Vout 1\n",
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=8\n"
            f"noise v(current) vout dec {per_decade} {start:g} {stop:g} 1\nsetplot noise1\nwrdata pump_noise.dat all\n"
            "quit\n.endc\n.end\n"]
    _, cpu = spicerun.run("".join(body), "pump_noise", minutes=5)
    table = read_noise_table(spicerun.work_folder() / "pump_noise.dat")
    white = np.zeros(table["frequency"].size)
    flicker = np.zeros_like(white)
    for part_white, part_flicker in device_spectra(table).values():
        white += part_white
        flicker += part_flicker
    psd = gated_noise(white, flicker, conducting)
    log(f"pump noise, schematic estimate: {np.sqrt(white[-1] + flicker[-1]) * 1e12:.2f} pA/rtHz at "
        f"{table['frequency'][-1]:g} Hz and "
        f"{np.sqrt(white[0] + flicker[0]) * 1e12:.2f} at {table['frequency'][0]:g} Hz with both sources on, "
        f"conducting {conducting * 100:.2f}% of each cycle; {cpu / 60:.2f} CPU minutes")
    return table["frequency"], psd, cpu


def schematic_files(cell):
    """The cell's own schematic where the netlist holds it only inside an extracted parent."""
    _, netlist = spicerun.environment_files()
    if cell.lower() in netlist_cells(netlist.read_text()):
        return []
    path = ROOT / "spice" / f"{cell}.sp"
    if not path.is_file():
        raise SimulationError(f"the netlist has no cell {cell} and there is no {path}")
    return [f"spice/{cell}.sp"]


def gated_noise(white, flicker, share):
    """Noise of a source switched on for a share of each cycle: white power scales with the share,
    slow flicker with its square."""
    if not 0 < share <= 1:
        raise ValueError(f"the conducting share must be in (0, 1], not {share}")
    return np.asarray(white) * share + np.asarray(flicker) * share ** 2


# Reference path

def noise_grid():
    """Frequencies of the .noise sweeps, as ngspice steps them."""
    start, stop, per_decade = NOISE_FREQUENCIES
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


REFERENCE_NOISE_STOP = 1e10


def reference_noise(slews, frequency):
    """Phase noise that the reference buffer adds to the reference edge, from each of its two
    inverters at its switching point over its edge's slew, the PFD's reference input as the load.

    Held at the switching point as one, the buffer's second inverter would amplify the first one's
    noise by its small-signal gain, while a time shift passes through it unchanged.
    """
    body = (static_head()
            + "* first inverter: the buffer's input swept\n"
            "Vina ina 0 dc 0 ac 1\nXrefa ina 0 0 drv drv refa sky130_fd_sc_hd__buf_2\n"
            + pfd_load("Xpfda", "refa", "low")
            + "* second inverter: the buffer's inner node swept\n"
            f"Xrefb low 0 0 drv drv refb sky130_fd_sc_hd__buf_2\nVinnerb xrefb.{BUFFER_INNER} 0 dc 0 ac 1\n"
            + pfd_load("Xpfdb", "refb", "low"))
    stages = [("vina", "ina", f"xrefa.{BUFFER_INNER}", slews[0]),
              ("vinnerb", f"xrefb.{BUFFER_INNER}", "refb", slews[1])]
    total, _, cpu = stage_noise("reference buffer's inverters at their switching points", "reference_noise", body,
                                stages, frequency)
    return total, cpu


def sampled_edge_noise(noise_frequency, white, flicker, slew, f_ref, frequency):
    """Phase noise (rad^2/Hz) of an edge sampled once a reference cycle, from its node's voltage noise.

    Flicker moves the crossing slowly and passes as it is; white noise over the node's whole
    bandwidth folds into the band up to f_ref / 2.
    """
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    if slew <= 0 or f_ref <= 0:
        raise ValueError("slew and reference frequency must be positive")
    variance = np.trapezoid(np.asarray(white, dtype=float), noise_frequency) / slew ** 2
    folded = 2 * variance / f_ref
    slow = np.interp(np.log(frequency), np.log(noise_frequency), np.asarray(flicker, dtype=float)) / slew ** 2
    return (2 * np.pi * f_ref) ** 2 * (folded + slow)


# Edges of the PFD's flip-flops and the divider's last cell

def static_head():
    """Kit buffers, supplies, static high and low levels and the PFD's schematic for a noise deck."""
    schematic = "".join(f'.include "{ROOT / file}"\n' for file in schematic_files("pfd"))
    return (f'.include "{kit_cells()}"\n' + schematic + "Vdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n"
            "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\nXlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2\n")


# The noise decks hold the PFD at static points by sweeps, where the extracted cell's unbiased pump
# half made gmin stepping run past the deck's time limit at ff. They take the PFD's schematic.
def pfd_instance(instance, ref, fb):
    """A schematic PFD, enabled, with its outputs on nets of its own."""
    own = instance.lower()
    return connect("pfd", {"vdd": "vdd", "vss": "0", "ref": ref, "fb": fb, "en": "high", "up": f"{own}_up",
                           "upb": f"{own}_upb", "dn": f"{own}_dn", "dnb": f"{own}_dnb"}, instance,
                   schematic_files("pfd"))


def pfd_net(instance, path):
    """A net inside a schematic PFD."""
    return inner_net("pfd", instance, path, schematic_files("pfd"))


def pfd_load(instance, ref, fb):
    """A PFD as the load of a swept input, its flip-flops held in the state they keep while an edge
    passes their inputs."""
    own = instance.lower()
    holds = "".join(f"V{own}_{flop}m {pfd_net(instance, f'x{flop}.m')} 0 dc {{vdd}}\n"
                    f"V{own}_{flop}q {pfd_net(instance, f'q{flop}')} 0 dc 0\n" for flop in ("up", "dn"))
    return pfd_instance(instance, ref, fb) + holds


TRIP_COARSE_V = 0.1
TRIP_WINDOW_V = 0.05
TRIP_FINE_V = 0.005
DIVIDER_CLOCK = 400e6
DIVIDER_STOP = 32e-9
DIVIDER_STEP = 10e-12
DIVIDER_SETTLE = 12e-9


def stage_noise(title, name, body, stages, frequency, rate=F_REF):
    """Phase noise of the edges of gate stages, each held at its switching point by sweeping its
    input source, its own output noise there over the slew its edge has.

    stages lists (input source, input node, output node, slew); the sources must be in the body. The
    edges come at rate, the reference's unless given. Returns the sum over the stages and each stage's
    density.
    """
    start, _, per_decade = NOISE_FREQUENCIES
    supply = spicerun.vdd()
    analysis = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=8"]
    # Find each switching point coarsely, then finely around it. With ngspice's HSPICE compatibility
    # at ff, a PFD in the deck needs gmin stepping at every point of a sweep.
    for number, (source, node, output, _) in enumerate(stages):
        analysis += [f"dc {source} 0 {supply:.4f} {TRIP_COARSE_V}",
                     f"meas dc coarse{number} find v({node}) when v({output})={supply / 2:.4f}",
                     f"let low{number} = coarse{number} - {TRIP_WINDOW_V}",
                     f"let high{number} = coarse{number} + {TRIP_WINDOW_V}",
                     f"dc {source} $&low{number} $&high{number} {TRIP_FINE_V}",
                     f"meas dc trip{number} find v({node}) when v({output})={supply / 2:.4f}",
                     f"alter {source} dc = $&trip{number}"]
    # Each noise run leaves its integrated plot current, the spectra one before it
    for number, (source, _, output, _) in enumerate(stages):
        analysis += [f"noise v({output}) {source} dec {per_decade} {start:g} {REFERENCE_NOISE_STOP:g} 1",
                     "setplot previous", f"wrdata {name}_{number}.dat all"]
    deck = spicerun.deck_head(title) + body + ".control\n" + "\n".join(analysis) + "\nquit\n.endc\n.end\n"
    text, cpu = spicerun.run(deck, name, minutes=5)
    shares = []
    for number, (_, _, output, slew) in enumerate(stages):
        trip = printed(text, f"trip{number}")
        table = read_noise_table(spicerun.work_folder() / f"{name}_{number}.dat")
        spectra = device_spectra(table)
        white = sum(part for part, _ in spectra.values())
        flicker = sum(part for _, part in spectra.values())
        shares.append(sampled_edge_noise(table["frequency"], white, flicker, slew, rate, frequency))
        log(f"{name}: {output} at its switching point with its input at {trip:.3f} V, slew {slew * 1e-9:.2f} V/ns, "
            f"{np.sqrt(shares[-1][0]) * 1e6:.3g} urad/rtHz at {frequency[0]:g} Hz")
    log(f"{name}: {cpu / 60:.2f} CPU minutes")
    return sum(shares), shares, cpu


def pfd_noise(slews, frequency):
    """Phase noise that the PFD's two flip-flops add, from the up flop's clocked stage and its output
    NOR; the down flop is the same cell and adds as much on the fb edge.

    Each stage is a copy of the PFD with its latch opened by sources on its internal nodes, held in
    the state before a reference edge (master set, output low, reset low).
    """
    clocked = {name: pfd_net("Xpfda", name) for name in ("xup.m", "qup", "xup.qb")}
    output = {name: pfd_net("Xpfdb", name) for name in ("xup.qb", "qdn", "qup")}
    body = (static_head()
            + "* clocked stage: reference swept, master set and output held low\n"
            + pfd_instance("Xpfda", "refa", "low")
            + f"Vrefa refa 0 dc 0 ac 1\nVma {clocked['xup.m']} 0 dc {{vdd}}\nVqa {clocked['qup']} 0 dc 0\n"
            "* output stage: its input swept, the down flop held low\n"
            + pfd_instance("Xpfdb", "low", "low")
            + f"Vqbb {output['xup.qb']} 0 dc 0 ac 1\nVdnb {output['qdn']} 0 dc 0\n")
    stages = [("vrefa", "refa", clocked["xup.qb"], slews[0]), ("vqbb", output["xup.qb"], output["qup"], slews[1])]
    total, shares, cpu = stage_noise("PFD flip-flop stages at their switching points", "pfd_noise", body, stages,
                                     frequency)
    return 2 * total, cpu


def divider_noise(frequency):
    """Phase noise that the divider's last cell adds to the fb edge, from the two inverters behind
    its modulus latch, with the edge's slews from a run of the last two cells into the PFD."""
    supply = spicerun.vdd()
    period = 1 / DIVIDER_CLOCK
    clock = f"pulse(0 {supply} {period / 2:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})"
    cell = {"vdd": "vdd", "vss": "0", "p": "low"}
    lines = [spicerun.deck_head("divider's last cell: edges into the PFD"), ".options method=trap\n", static_head(),
             f"* clock through a kit buffer into the third cell, which clocks the last\nVclk clk_src 0 {clock}\n"
             "Xclk clk_src 0 0 drv drv clk sky130_fd_sc_hd__buf_2\n",
             connect("div23_cmos", cell | {"in": "clk", "modin": "fb", "out": "out2", "modout": "mod2"}, "Xcell2"),
             connect("div23_cmos", cell | {"in": "out2", "modin": "high", "out": "out3", "modout": "fb"}, "Xcell3"),
             "* the PFD's fb input as the load\n",
             pfd_instance("Xpfd", "low", "fb"),
             f".control\nset num_threads=1\nsave v(fb) v(xcell3.mq)\n"
             f"tran {DIVIDER_STEP:.3e} {DIVIDER_STOP:.4e} 0 {DIVIDER_STEP:.3e}\n"
             "set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata divider_edges.dat v(fb) v(xcell3.mq)\n"
             "quit\n.endc\n.end\n"]
    _, cpu = spicerun.run("".join(lines), "divider_edges", minutes=5)
    data = measure.read_wrdata(spicerun.work_folder() / "divider_edges.dat", ["v(fb)", "v(xcell3.mq)"])
    t, fb = data["v(fb)"]
    rises = measure.crossings(t, fb, supply / 2, "rise")
    rises = rises[rises > DIVIDER_SETTLE]
    if rises.size == 0:
        raise SimulationError("the divider's last cell gave no fb edge")
    slews = [edge_slew(*data["v(xcell3.mq)"], supply / 2, rises[0] - period / 2, "fall"),
             edge_slew(t, fb, supply / 2, rises[0] - period / 2, "rise")]

    # Hold the same cells at each inverter's switching point
    body = (static_head()
            + "* latch output inverter: the latch node swept\n"
            + connect("div23_cmos", cell | {"in": "high", "modin": "high", "out": "outa", "modout": "fba"}, "Xlasta")
            + "Vmba xlasta.mb 0 dc 0 ac 1\n"
            "* fb inverter: its input swept, loaded as in the chain\n"
            + connect("div23_cmos", cell | {"in": "high", "modin": "high", "out": "outb", "modout": "fbb"}, "Xlastb")
            + connect("div23_cmos", cell | {"in": "low", "modin": "fbb", "out": "out2b", "modout": "mod2b"}, "Xloadb")
            + pfd_load("Xpfdl", "low", "fbb")
            + "Vmqb xlastb.mq 0 dc 0 ac 1\n")
    stages = [("vmba", "xlasta.mb", "xlasta.mq", slews[0]), ("vmqb", "xlastb.mq", "fbb", slews[1])]
    total, _, used = stage_noise("divider's last cell at its switching points", "divider_noise", body, stages,
                                 frequency)
    return total, cpu + used


# Corrector and output buffer

CORRECTOR_RUN = 300e-9
CORRECTOR_STEP = 40e-12
CORRECTOR_LOAD = "100f"
CORRECTOR_REFERENCE = 0.6
CORRECTOR_AMPLIFIER = 1.2
CORRECTOR_BIAS = "10u"
GATE_LINE_SPAN = 20e-9
GATE_LINE_MOVE = 1e-3
GATE_LINE_POINTS = 40
SLEW_LEVELS = (0.3, 0.7)
CORRECTOR_TRIP_STEP_V = 0.01

# Every stage inverts, so the outputs alternate in direction along the path of one clk_out edge
CORRECTOR_PATH = ("x1", "a1", "b1", "c1", "a2", "b2", "c2", "out", "mid", "clk_out")


def gate_line_settled(t, gate, end, span=GATE_LINE_SPAN, move=GATE_LINE_MOVE):
    """Drift of the corrector's unit gate line over the span before end; more than move fails.

    The drift is that of a straight line through the line's mean over each clock period, so that the
    ripple of every clock edge, about 1 mV at ss, does not count as movement.
    """
    t, gate = np.asarray(t, dtype=float), np.asarray(gate, dtype=float)
    if t.ndim != 1 or t.shape != gate.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(gate))):
        raise ValueError("the gate line's record is garbled")
    period = 1 / F_TARGET
    inside = (t >= end - span) & (t <= end)
    if t.size == 0 or t[0] > end - span - period or inside.sum() < 10:
        raise ValueError(f"the gate line's record does not cover {span * 1e9:.0f} ns before {end * 1e9:.1f} ns")
    step = period / GATE_LINE_POINTS
    grid = end - span - period + step * np.arange(round((span + period) / step) + 1)
    means = np.convolve(np.interp(grid, t, gate), np.full(GATE_LINE_POINTS, 1 / GATE_LINE_POINTS), "valid")
    centres = grid[:means.size] + period / 2
    moved = abs(float(np.polyfit(centres - centres[0], means, 1)[0])) * span
    if moved > move:
        raise ValueError(f"the corrector's gate line moved {moved * 1e3:.2f} mV over the {span * 1e9:.0f} ns before "
                         f"{end * 1e9:.1f} ns, more than {move * 1e3:.1f} mV, so its reference has not settled")
    return moved


def transition_slew(t, v, supply, after, edge, levels=SLEW_LEVELS):
    """Mean steepness between two fractions of the supply on the first edge of that direction after a time."""
    low, high = (fraction * supply for fraction in levels)
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    starts = starts[starts > after]
    if starts.size == 0:
        raise SimulationError(f"no {edge} edge after {after * 1e9:.1f} ns")
    ends = measure.crossings(t, v, second, edge)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise SimulationError(f"the {edge} edge at {starts[0] * 1e9:.2f} ns does not finish")
    return float((high - low) / (ends[0] - starts[0]))


def corrector_nets(instance, buffer, ports):
    """The nets of the clock path in a corrector instance and its output buffer, by stage name."""
    nets = {}
    for stage in ("in",) + CORRECTOR_PATH:
        if stage in ports:
            nets[stage] = ports[stage]
        elif stage == "mid":
            nets[stage] = inner_net("outbuf", buffer, "mid")
        else:
            nets[stage] = inner_net("dcc", instance, stage)
    return nets


def corrector_instance(instance, buffer, nets):
    """A corrector at trim code 32, side high and its comparator idle, with its output buffer on vloc."""
    trim = {f"t{bit}": "high" if TRIM_CODE >> bit & 1 else "low" for bit in range(6)}
    ports = {"vdd": "vdd", "vss": "0", **trim, "clk": "low", "vmid": "0", "cmp": nets["cmp"], "side": "high",
             "in": nets["in"], "out": nets["out"], "sns": nets["clk_out"], "ibias": nets["ibias"],
             "vloc": nets["vloc"]}
    return (connect("dcc", ports, instance)
            + connect("outbuf", {"vdd": nets["vloc"], "vss": "0", "in": nets["out"], "out": nets["clk_out"]}, buffer)
            + f"C{instance[1:]}_load {nets['clk_out']} 0 {CORRECTOR_LOAD}\n"
            + f"I{instance[1:]}_bias {nets['ibias']} 0 {CORRECTOR_BIAS}\n")


def corrector_cycle():
    """A run of the corrector chain at 750 MHz: the settled levels of its reference and local supply, and
    every stage's slew on the path of each clk_out edge."""
    supply = spicerun.vdd()
    period = 1 / F_TARGET
    ports = {"in": "in", "out": "dout", "clk_out": "clk_out", "cmp": "cmp", "ibias": "ibias", "vloc": "vloc"}
    nets = corrector_nets("Xdcc", "Xout", ports)
    q, gate = inner_net("dcc", "Xdcc", "q"), inner_net("dcc", "Xdcc", "gp")
    r = inner_net("dcc", "Xdcc", "r")
    source = f"pulse(0 {supply} {period / 4:.4e} {EDGE / 2:.3e} {EDGE / 2:.3e} {period / 2 - EDGE / 2:.4e} {period:.4e})"
    vectors = [f"v({nets[stage]})" for stage in CORRECTOR_PATH] + [f"v({q})", f"v({r})", f"v({gate})", "v(vloc)"]
    body = [spicerun.deck_head("corrector chain at 750 MHz"), f'.include "{kit_cells()}"\n', ".options method=trap\n",
            "Vdd vdd 0 {vdd}\nVdrv drv 0 {vdd}\n",
            "Xhigh drv 0 0 drv drv high sky130_fd_sc_hd__buf_2\nXlow 0 0 0 drv drv low sky130_fd_sc_hd__buf_2\n",
            f"* input through a kit buffer\nVin in_src 0 {source}\nXin in_src 0 0 drv drv in sky130_fd_sc_hd__buf_2\n",
            corrector_instance("Xdcc", "Xout", ports),
            f".ic v({r})={CORRECTOR_REFERENCE * supply:.4f} v({q})={CORRECTOR_AMPLIFIER:.4f}\n"]
    data, cpu = transient_run(body, "corrector_cycle", CORRECTOR_STEP / 4, CORRECTOR_STEP, CORRECTOR_RUN, vectors, 5)
    moved = gate_line_settled(*data[f"v({gate})"], CORRECTOR_RUN)
    levels = {}
    for name, vector in (("amplifier", f"v({q})"), ("reference", f"v({r})"), ("vloc", "v(vloc)")):
        t, level = data[vector]
        levels[name] = float(np.mean(level[t >= CORRECTOR_RUN - GATE_LINE_SPAN]))

    # Read each stage on the last whole cycle, in the direction it takes on each clk_out edge
    after = CORRECTOR_RUN - 2.5 * period
    rise, fall = [], []
    for number, stage in enumerate(CORRECTOR_PATH):
        t, v = data[f"v({nets[stage]})"]
        on_rise = "fall" if number % 2 == 0 else "rise"
        on_fall = "rise" if on_rise == "fall" else "fall"
        rise.append(transition_slew(t, v, supply, after, on_rise))
        fall.append(transition_slew(t, v, supply, after, on_fall))
    log(f"corrector chain: gate line moved {moved * 1e3:.3f} mV over its last {GATE_LINE_SPAN * 1e9:.0f} ns, amplifier "
        f"at {levels['amplifier']:.4f} V, local supply at {levels['vloc']:.4f} V; slews on the rising clk_out edge " + ", ".join(
            f"{stage} {slew * 1e-9:.2f}" for stage, slew in zip(CORRECTOR_PATH, rise))
        + " V/ns, on the falling one " + ", ".join(f"{stage} {slew * 1e-9:.2f}" for stage, slew in zip(CORRECTOR_PATH, fall))
        + f" V/ns; {cpu / 60:.2f} CPU minutes")
    return levels | {"rise": rise, "fall": fall, "cpu": cpu}


def corrector_noise(frequency):
    """Phase noise at clk_out from the corrector and output buffer, the worse of the two edges at each
    frequency: each stage of the clock path held at its switching point, its output noise over the
    slew it has on that edge, with the edges at 750 MHz.

    The amplifier's output is held at its running level, because the switched-capacitor reference has
    no operating point of its own while its clock stands still. The unit gate line and the units stay
    free, so their noise is counted. The local supply is held at its running level too, because five
    stages at their switching points at once would draw five times the crossing current through it.
    """
    cycle = corrector_cycle()
    supply = spicerun.vdd()
    start, _, per_decade = NOISE_FREQUENCIES
    driven = ("in",) + CORRECTOR_PATH

    # Hold alternate stages' inputs in each of two correctors from one swept node, each through an offset
    # for its own trip point, so that every held stage drives a free one
    body, outputs = static_head(), {}
    for group, instance in enumerate(("Xeven", "Xodd")):
        own = instance[1:].lower()
        ports = {"in": f"in_{own}" if group == 0 else "low", "out": f"dout_{own}", "clk_out": f"clk_{own}",
                 "cmp": f"cmp_{own}", "ibias": f"ibias_{own}", "vloc": f"vloc_{own}"}
        nets = corrector_nets(instance, f"{instance}_out", ports)
        body += corrector_instance(instance, f"{instance}_out", ports)
        body += (f"Vq_{own} {inner_net('dcc', instance, 'q')} 0 dc {cycle['amplifier']:.5f}\n"
                 f"Vloc_{own} vloc_{own} 0 dc {cycle['vloc']:.5f}\n")
        for number in range(group, len(CORRECTOR_PATH), 2):
            body += f"E{number} e{number} 0 sweep 0 1\nVo{number} {nets[driven[number]]} e{number} dc 0 ac 1\n"
            outputs[number] = nets[CORRECTOR_PATH[number]]
    body += "Vsweep sweep 0 dc 0\n"
    analysis = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=8",
                f"dc vsweep 0 {supply:.4f} {TRIP_COARSE_V}"]
    for number in range(len(CORRECTOR_PATH)):
        analysis.append(f"meas dc coarse{number} find v(sweep) when v({outputs[number]})={cycle['vloc'] / 2:.4f}")
    analysis += ["let least = coarse0", "let most = coarse0"]
    for number in range(1, len(CORRECTOR_PATH)):
        analysis += [f"if coarse{number} < least", f"let least = coarse{number}", "end",
                     f"if coarse{number} > most", f"let most = coarse{number}", "end"]
    analysis += [f"let low = least - {TRIP_WINDOW_V}", f"let high = most + {TRIP_WINDOW_V}",
                 f"dc vsweep $&low $&high {CORRECTOR_TRIP_STEP_V}"]
    for number in range(len(CORRECTOR_PATH)):
        analysis.append(f"meas dc trip{number} find v(sweep) when v({outputs[number]})={cycle['vloc'] / 2:.4f}")
    analysis += [f"alter vo{number} dc = $&trip{number}" for number in range(len(CORRECTOR_PATH))]
    for number in range(len(CORRECTOR_PATH)):
        analysis += [f"noise v({outputs[number]}) vo{number} dec {per_decade} {start:g} {REFERENCE_NOISE_STOP:g} 1",
                     "setplot previous", f"wrdata corrector_noise_{number}.dat all"]
    deck = (spicerun.deck_head("corrector and output buffer at their switching points") + body + ".control\n"
            + "\n".join(analysis) + "\nquit\n.endc\n.end\n")
    text, cpu = spicerun.run(deck, "corrector_noise", minutes=5)

    # Take each stage's output noise over its slew on either edge
    rising, falling = np.zeros(len(frequency)), np.zeros(len(frequency))
    for number, stage in enumerate(CORRECTOR_PATH):
        trip = printed(text, f"trip{number}")
        table = read_noise_table(spicerun.work_folder() / f"corrector_noise_{number}.dat")
        spectra = device_spectra(table)
        white = sum(part for part, _ in spectra.values())
        flicker = sum(part for _, part in spectra.values())
        unit = sampled_edge_noise(table["frequency"], white, flicker, 1.0, F_TARGET, frequency)
        rising += unit / cycle["rise"][number] ** 2
        falling += unit / cycle["fall"][number] ** 2
        log(f"corrector noise: {stage} at its switching point with its input at {trip:.3f} V, "
            f"{np.sqrt(unit[0]) / cycle['rise'][number] * 1e6:.3g} and {np.sqrt(unit[0]) / cycle['fall'][number] * 1e6:.3g} "
            f"urad/rtHz at {frequency[0]:g} Hz on the rising and falling edge")
    log(f"corrector noise: {np.sqrt(rising[0]) * 1e6:.3g} and {np.sqrt(falling[0]) * 1e6:.3g} urad/rtHz on the rising "
        f"and falling edge at {frequency[0]:g} Hz, {np.sqrt(rising[-1]) * 1e6:.3g} and {np.sqrt(falling[-1]) * 1e6:.3g} "
        f"at {frequency[-1]:g} Hz; {(cpu + cycle['cpu']) / 60:.2f} CPU minutes")
    return np.maximum(rising, falling), cpu + cycle["cpu"]
