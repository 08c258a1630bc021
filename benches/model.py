#!/usr/bin/env python3
"""Model bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import spicerun  # noqa: E402
from blocks import log  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# The oscillator's settling after settle falls enters the lock time as the bounds that the vco_start
# bench's own rows hold it to in the same run: the start error in either sign at the row's largest, and
# the drift at either end of its row. It decays with the bias filter's time constant, measured here. A
# reading of the release in this bench needs the band plates at their running levels first, which costs
# as much fine simulation as the vco_start bench's own start (see the note on the model bench's start).
CONFIGURATION = "signoff/sscg.toml"
SETTLING_ROWS = {"vco_start": "vco_start.start_error_pct", "vco_drift": "vco_start.drift_ppm_per_us"}

MODEL_FIGURES = ("peak_reduction_db", "rj_rms_ps", "spread_ppm", "modulation_khz", "crossover_mhz",
                 "phase_margin_deg", "bandwidth_mhz", "rj_spread_ps", "rj_spread_modulator_ps", "rj_spread_random_ps",
                 "pump_gain_zero_ua", "pump_current_ua", "rj_dcc_ps")


def corner_environment(environment):
    """Take the corner from a mapping of SIGNOFF_ variables, as signoff hands them to a command bench."""
    for key, value in (environment or {}).items():
        if key.startswith("SIGNOFF_"):
            os.environ[key] = str(value)
    spicerun.environment_files()
    return spicerun.corner()


def table_grid(lock_v, step=blocks.GAIN_STEP, grid=blocks.TABLE_VCTRL, spacing=0.01):
    """Control grid of the band table: the plain grid plus the lock voltage and the points around it."""
    extra = [lock_v - step, lock_v, lock_v + step]
    kept = [level for level in grid if all(abs(level - point) > spacing for point in extra)]
    return sorted(kept + extra)


def band_rows(codes, vmid_frequencies, vmid, voltages, lock_code, lock_row):
    """Rows of the band table: the lock band as measured, every other code scaled from its vmid frequency."""
    rows = blocks.scaled_table(codes, vmid_frequencies, vmid, voltages, lock_row)
    rows[codes.index(lock_code)] = list(lock_row)
    return rows


def measure(environment=None, noise=True):
    """Corner parameters from block simulations at the corner that signoff hands over.

    Without noise the impulse-sensitivity, device-noise and charge-curve runs are left out, and so
    are the parameters they give.
    """
    corner = corner_environment(environment)
    start = os.times()
    log(f"model bench at {corner}: block measurements" + ("" if noise else " without noise"))

    # bands at vmid, then the lock band over the control range
    vmid_frequencies, vmid, _ = blocks.band_table_at_vmid()
    lock_code = blocks.lock_band(blocks.CODES, vmid_frequencies)
    log(f"lock band {lock_code}: {vmid_frequencies[lock_code] / 1e6:.2f} MHz at vmid, the slowest code at or above "
        f"{blocks.F_TARGET / 1e6:.0f} MHz")
    curve, _ = blocks.lock_curve(lock_code, vmid_frequencies[lock_code])
    guess = blocks.crossing(blocks.TABLE_VCTRL, curve)

    # gain at the lock voltage, impulse sensitivity, pump and filter elements beside them
    jobs = [(blocks.lock_point, (lock_code, guess, blocks.F_TARGET)),
            (blocks.isf_run, (lock_code, guess, blocks.F_TARGET)),
            (blocks.pump, (guess,)),
            (blocks.passives, (guess,)),
            (blocks.pump_charge, (guess,))]
    if not noise:
        del jobs[4], jobs[1]
    results = blocks.parallel(jobs)
    if not noise:
        results[1:1] = [None]
        results.append(None)
    point, isf, pump, (elements, _), pump_charge = results
    gain = blocks.local_gain(point["low"], point["high"])
    lock_v = guess + (blocks.F_TARGET - point["settled"]) / gain
    log(f"lock at {lock_v:.4f} V, local gain {gain / 1e6:.1f} MHz/V")

    # device noise at the cycle's bias points and at the pump output
    sources = noise_sources(lock_code, guess, isf, pump) if noise else []

    # assemble the band table
    voltages = table_grid(guess)
    measured = dict(zip(blocks.TABLE_VCTRL, curve))
    measured |= {guess - blocks.GAIN_STEP: point["low"], guess: point["settled"], guess + blocks.GAIN_STEP: point["high"]}
    lock_row = [measured[level] for level in voltages]
    rows = band_rows(blocks.CODES, vmid_frequencies, vmid, voltages, lock_code, lock_row)

    used = os.times()
    cpu = (used.children_user - start.children_user) + (used.children_system - start.children_system)
    params = {
        "generator": f"benches/model.py, from signoff sim signoff/sscg.toml model --corner {corner}",
        "corner": corner,
        "source": f"model bench, signoff sim at {corner}, {blocks.netlist_kind()}",
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", 25)),
        "vdd_v": spicerun.vdd(),
        "f_ref_hz": blocks.F_REF,
        "n_integer": blocks.N_INTEGER,
        "icp_up_a": pump["source"],
        "icp_dn_a": pump["sink"],
        "pump_mismatch_pct": (pump["source"] - pump["sink"]) / (0.5 * (pump["source"] + pump["sink"])) * 100,
        "pfd_reset_s": 0.5 * (pump["up_width"] + pump["down_width"]),
        "filter": {key: elements[key] for key in ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")},
        "vco_input_f": elements["vco_input_f"],
        "vco_pole_hz": elements["vco_pole_hz"],
        "vmid_v": vmid,
        "control_range_v": list(blocks.CONTROL_RANGE),
        "band_table": {"codes": blocks.CODES, "vctrl_v": voltages, "freq_hz": rows,
                       "measured": f"at vmid the chain 0, 1, 3, 7, 15, 31, the search's codes and the codes within "
                                   f"{blocks.NEAR_TARGET * 100:g}% of the target, the others predicted bit by bit from "
                                   f"the chain; band {lock_code} at every control voltage; the other codes scaled "
                                   f"from band {lock_code}"},
        "lock_band": lock_code,
        "vctrl_lock_v": lock_v,
        "kvco_hz_per_v": gain,
        "settling": {"start_error_pct": 0.0, "drift_ppm_per_us": 0.0, "tau_s": elements["bias_filter_tau_s"],
                     "taken": "settled at the release; the lock time runs at the bounds of the vco_start rows, "
                              "decaying with the bias filter's time constant"},
    }
    if noise:
        params |= {
            "noise": sources,
            "noise_method": "estimates from device noise (.noise at the cycle's bias points) and simulated "
                            "sensitivities (impulse sensitivity from charge kicks, pump conducting share)",
            "isf_ps_per_fc": {node: {"phase": list(map(float, phases)), "value": list(map(float, values * 1e-3))}
                              for node, (phases, values) in isf["isf"].items()},
        }
        params["pump_charge"] = {key: pump_charge[key] for key in ("phase_error_s", "charge_c")}
        params["pump_charge"]["measured"] = (f"net charge into the lock voltage over one reference period, one "
                                             f"comparison a cycle, {blocks.netlist_kind()} PFD and pump")
    else:
        params["source"] += ", without noise runs"
    params["measure_cpu_minutes"] = cpu / 60
    return params


def loop_parameters(environment=None):
    """The parameters that the closed loop and its model comparison use: no noise runs."""
    return measure(environment, noise=False)


def noise_sources(lock_code, guess, isf, pump):
    """Noise densities of the oscillator, its bias, the pump and the gate stages on the reference and fb edges."""
    conducting = 0.5 * (pump["up_width"] + pump["down_width"]) * blocks.F_REF
    grid = blocks.noise_grid()
    (frequency, oscillator, bias, _), (pump_frequency, pump_psd, _), (reference, _), (flops, _), (divider, _), \
        (corrector, _) = blocks.parallel([
            (blocks.oscillator_noise, (lock_code, guess, isf)),
            (blocks.pump_noise, (guess, conducting)),
            (blocks.reference_noise, (pump["ref_slews"], grid)),
            (blocks.pfd_noise, (pump["flop_slews"], grid)),
            (blocks.divider_noise, (grid,)),
            (blocks.corrector_noise, (grid,)),
        ])
    if not np.allclose(frequency, blocks.noise_grid(), rtol=1e-6):
        raise SimulationError("the oscillator's noise sweep is not on the expected grid")
    sources = [
        {"name": "oscillator", "kind": "vco_phase", "freq_hz": list(frequency), "psd": list(oscillator / frequency ** 2)},
        {"name": "bias", "kind": "vco_frequency", "freq_hz": list(frequency), "psd": list(bias)},
        {"name": "pump", "kind": "pump_current", "freq_hz": list(pump_frequency), "psd": list(pump_psd)},
        {"name": "reference buffer", "kind": "ref_phase", "freq_hz": list(frequency), "psd": list(reference)},
        {"name": "PFD flip-flops", "kind": "ref_phase", "freq_hz": list(frequency), "psd": list(flops)},
        {"name": "divider last cell", "kind": "ref_phase", "freq_hz": list(frequency), "psd": list(divider)},
        {"name": "corrector and output buffer", "kind": "output_phase", "freq_hz": list(frequency),
         "psd": list(corrector)},
    ]
    for entry in sources:
        log(f"noise {entry['name']} ({entry['kind']}): " + ", ".join(
            f"{value:.3g} at {f:g} Hz" for f, value in list(zip(entry["freq_hz"], entry["psd"]))[::10]))
    return sources


def write_params(params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path


MODEL_FIGURE = re.compile(r"^model\.(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
LOCK_FIGURE = re.compile(r"^lock_cycle\s*=\s*(\d+)\s*$", re.M)


def run_python(arguments, name, minutes):
    """A Python step of the model in its own process, its log passed on; a failure is fatal."""
    folder = spicerun.work_folder()
    limit, seconds = spicerun.cpu_limit(minutes)
    before = os.times()
    done = subprocess.run([sys.executable] + arguments, cwd=spicerun.ROOT, capture_output=True, text=True,
                          preexec_fn=limit)
    after = os.times()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if spicerun.stopped(done.returncode, after.children_user - before.children_user, seconds):
        raise RuntimeError(f"{name} ran past {minutes} CPU minutes")
    for line in (done.stdout + done.stderr).splitlines():
        if not MODEL_FIGURE.match(line):
            log(f"  {line}")
    if done.returncode != 0:
        raise RuntimeError(f"{name} exited with {done.returncode}; see {folder / (name + '.log')}")
    return done.stdout


def model_figures(params):
    """The phase-domain model's figures for a parameter set (model/report.py)."""
    path = write_params(params, spicerun.work_folder() / "model_params.json")
    text = run_python(["-m", "model.report", str(path)], "model_report", 20)
    figures = {name: float(value) for name, value in MODEL_FIGURE.findall(text)}
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"the model printed no {', '.join(missing)}")
    return figures


def settling_bounds(path=None):
    """Largest start error (%) and the drift's lower and upper bounds (ppm/us) of the vco_start rows."""
    path = Path(path or spicerun.ROOT / CONFIGURATION)
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuntimeError(f"cannot read the settling rows from {path}: {error}") from None
    for name, figure in SETTLING_ROWS.items():
        if name not in rows or rows[name].get("figure") != figure:
            raise RuntimeError(f"{path} has no row {name} on {figure}")
    start, drift = rows["vco_start"], rows["vco_drift"]
    bounds = start.get("max"), drift.get("min"), drift.get("max")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in bounds):
        raise RuntimeError(f"the settling rows in {path} need a max start error and a min and max drift")
    if "min" in start or bounds[0] <= 0 or bounds[1] >= bounds[2]:
        raise RuntimeError(f"the settling rows in {path} give no range: {bounds}")
    return tuple(float(value) for value in bounds)


def settling_cases(tau_s, bounds):
    """The settling terms at the corners of the bounds: start error in each sign, each drift bound."""
    start, low, high = bounds
    return [{"start_error_pct": sign * start, "drift_ppm_per_us": drift, "tau_s": tau_s}
            for sign in (1, -1) for drift in (high, low)]


def lock_cycle_run(params, name):
    """Reset to lock with the logic in Icarus around the loop plant (benches/logic/lock_time.py)."""
    path = write_params(params, spicerun.work_folder() / f"{name}_params.json")
    folder = spicerun.work_folder() / name
    text = run_python([str(spicerun.ROOT / "benches" / "logic" / "lock_time.py"), str(path), "--folder", str(folder)],
                      name, 20)
    found = LOCK_FIGURE.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"the {name} run printed no lock_cycle")
    return int(found[0])


def worst_lock(cycles):
    """Index and cycle of the latest lock among the cases."""
    if not cycles:
        raise RuntimeError("no lock-time case ran")
    index = int(np.argmax(cycles))
    return index, int(cycles[index])


def lock_time_us(params, bounds=None):
    """The latest lock over the settling cases, in microseconds from reset."""
    bounds = bounds or settling_bounds()
    cases = settling_cases(params["settling"]["tau_s"], bounds)
    cycles = []
    for index, settling in enumerate(cases):
        cycles.append(lock_cycle_run(dict(params, settling=settling), f"lock_time_{index}"))
        log(f"lock at cycle {cycles[-1]} with the ring {settling['start_error_pct']:+.3g}% off at the release, "
            f"drifting {settling['drift_ppm_per_us']:+.3g} ppm/us, decaying over {settling['tau_s'] * 1e6:.1f} us")
    index, cycle = worst_lock(cycles)
    return cycle / params["f_ref_hz"] * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true", help="stop after the block measurements")
    arguments = parser.parse_args()
    start = time.process_time()

    params = measure()
    path = write_params(params, spicerun.work_folder() / f"{params['corner']}.json")
    log(f"corner parameters in {path}")
    values = {
        "lock_band": params["lock_band"],
        "vmid_v": params["vmid_v"],
        "vctrl_lock_v": params["vctrl_lock_v"],
        "kvco_mhz_per_v": params["kvco_hz_per_v"] / 1e6,
        "vco_pole_mhz": params["vco_pole_hz"] / 1e6,
        "icp_up_ua": params["icp_up_a"] * 1e6,
        "icp_dn_ua": params["icp_dn_a"] * 1e6,
        "pump_mismatch_pct": params["pump_mismatch_pct"],
    }
    if not arguments.params_only:
        values |= model_figures(params)
        values["lock_time_us"] = lock_time_us(params)

    # Name the run behind each figure
    used = os.times()
    values["measure_cpu_minutes"] = params["measure_cpu_minutes"]
    values["cpu_minutes"] = (time.process_time() - start + used.children_user + used.children_system) / 60
    print(f"# block figures from block runs at {params['corner']} ({blocks.netlist_kind()}); model figures from the "
          "phase-domain model with those parameters; lock time from the logic in Icarus around the loop plant, the "
          "latest over the oscillator's settling at the bounds of the vco_start rows")
    print("# rj_* are estimates from device noise (.noise at the cycle's bias points) and simulated sensitivities "
          "(impulse sensitivity from charge kicks, the pump's conducting share); the reference buffer, the PFD's "
          "flip-flops, the divider's last cell and the stages of the corrector and output buffer are each their output "
          "noise at their switching point over their edge's slew, the corrector's added at clk_out outside the loop "
          "(rj_dcc_ps, the worse edge); schematic estimates: the pump's noise, from the pump's schematic alone with both sources on, and "
          "the PFD's stages and loads in those gate runs, on the PFD's schematic")
    print("# rj_spread_ps: with spread on, the model's plant driven by the modulator twin with the pump's charge "
          f"against phase error from a transistor run of the PFD and pump ({blocks.netlist_kind()}), less the linear "
          "loop's response to the unquantised triangle, and the device sources in power beside it")
    spicerun.report(values)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
