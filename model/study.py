"""Loop variants against spread-mode jitter"""

import argparse
import copy
import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from model import params as corner_params
from model import report
from model import spread as spreading
from model.linear import LinearLoop

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
TARGET_BANDWIDTH_HZ = 1e6


def resized_filter(params, r3_factor=1.0):
    """R3 scaled, so the R3-C3 pole moves down by the factor."""
    params = copy.deepcopy(params)
    params["filter"]["r3_ohm"] *= r3_factor
    return params


def slower_loop(params, ratio=2.0):
    """Every filter time constant longer by the ratio and the loop gain lower by it, on the same capacitors.

    The resistors grow by the ratio and the pump current falls by its square. The pump cell is taken
    as scaled with its current, so its measured charge curve and its noise current density scale with it.
    """
    params = copy.deepcopy(params)
    params["filter"]["r2_ohm"] *= ratio
    params["filter"]["r3_ohm"] *= ratio
    return scaled_pump(params, 1 / ratio ** 2)


def scaled_pump(params, scale):
    """Pump current, charge curve and noise current density scaled together, as for a pump cell of
    scaled widths."""
    params = copy.deepcopy(params)
    params["icp_up_a"] *= scale
    params["icp_dn_a"] *= scale
    if params.get("pump_charge") is not None:
        params["pump_charge"]["charge_c"] = [value * scale for value in params["pump_charge"]["charge_c"]]
    for entry in params.get("noise", []):
        if entry["kind"] == "pump_current":
            entry["psd"] = [value * scale for value in entry["psd"]]
    return params


def set_bandwidth(params, target=TARGET_BANDWIDTH_HZ):
    """The pump scaled so that the closed loop's -3 dB point falls at the target."""
    mean = (params["icp_up_a"] + params["icp_dn_a"]) / 2
    return scaled_pump(params, current_for_bandwidth(params, target) / mean)


def quieter_oscillator(params, db=3.0):
    """The ring's own phase noise lower by db; its bias is left as it is."""
    params = copy.deepcopy(params)
    for entry in params["noise"]:
        if entry["name"] == "oscillator":
            entry["psd"] = [value * 10 ** (-db / 10) for value in entry["psd"]]
    return params


def linear_pump(params):
    params = copy.deepcopy(params)
    params.pop("pump_charge", None)
    return params


VARIANTS = {
    "a": ("present loop", lambda params: params),
    "b5": ("R3 five times larger", lambda params: resized_filter(params, 5)),
    "b10": ("R3 ten times larger", lambda params: resized_filter(params, 10)),
    "c": ("loop gain halved, filter scaled", slower_loop),
    "d": ("(c) and the oscillator 3 dB quieter", lambda params: quieter_oscillator(slower_loop(params))),
    "e": ("(c) with a linear pump", lambda params: linear_pump(slower_loop(params))),
    "f": ("(c) with the pump current set for 1 MHz at the corner", lambda params: set_bandwidth(slower_loop(params))),
    "g": ("(f) and the oscillator 3 dB quieter", lambda params: quieter_oscillator(set_bandwidth(slower_loop(params)))),
    "h": ("(g) with R3 three times larger",
          lambda params: quieter_oscillator(set_bandwidth(resized_filter(slower_loop(params), 3)))),
}


def current_for_bandwidth(params, target=TARGET_BANDWIDTH_HZ):
    """Pump current (both sources alike) at which the closed loop's -3 dB point falls at the target."""
    mean = (params["icp_up_a"] + params["icp_dn_a"]) / 2

    def miss(log_scale):
        trial = dict(params, icp_up_a=mean * np.exp(log_scale), icp_dn_a=mean * np.exp(log_scale))
        return np.log(LinearLoop(trial).bandwidth_hz() / target)

    return mean * np.exp(optimize.brentq(miss, np.log(0.05), np.log(20), xtol=1e-4))


def load_bench():
    """The model bench's lock-time run, which takes the logic in Icarus around the plant."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def variant_figures(params, folder=None, log=print):
    """Loop, integer-mode and spread-mode jitter figures of one parameter set, and the lock time
    where a work folder is given."""
    loop = LinearLoop(params)
    result = {"bandwidth_mhz": loop.bandwidth_hz() / 1e6, "crossover_mhz": loop.crossover_hz() / 1e6,
              "phase_margin_deg": loop.phase_margin_deg()}
    total, shares = loop.jitter()
    result["rj_rms_ps"] = total * 1e12
    result["rj_oscillator_ps"] = shares["oscillator"] * 1e12

    # Run the plant with spread on, as the report does
    cycles = report.SPECTRUM_PERIODS * spreading.PROFILE_CYCLES
    _, output, moduli = spreading.modulated_run(params, cycles)
    result |= report.spread_jitter(params, loop, output, moduli, loop.missing_kinds(), log=lambda line: None)

    # Run the logic to lock
    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["SIGNOFF_DIR"] = str(folder)
        result["lock_time_us"] = load_bench().lock_time_us(params)
    log(", ".join(f"{name} {value:.3g}" for name, value in result.items()))
    return result


def corner_set(corner, curve_path):
    """Committed corner parameters with the pump's charge curve from a model bench's parameter file."""
    params = corner_params.load(ROOT / "model" / "corners" / f"{corner}.json")
    measured = json.loads(Path(curve_path).read_text())
    if measured.get("corner") != corner or "pump_charge" not in measured:
        raise ValueError(f"{curve_path} holds no charge curve measured at {corner}")
    params["pump_charge"] = measured["pump_charge"]
    return corner_params.load(params)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs=3, metavar="PARAMS.json",
                        help="the model bench's parameter files at tt, ss and ff, for their charge curves")
    parser.add_argument("--folder", help="work folder for the lock-time runs (none: no lock time)")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--sweep", help="comma-separated time-constant ratios of the slower loop, run without "
                                        "lock time in place of the variants")
    options = parser.parse_args(arguments)
    start = os.times()
    rows = []
    for corner, path in zip(CORNERS, options.curves):
        base = corner_set(corner, path)
        slower = slower_loop(base)
        icp = current_for_bandwidth(slower)
        print(f"{corner}: (c) pump {(slower['icp_up_a'] + slower['icp_dn_a']) / 2 * 1e6:.2f} uA, R2 "
              f"{slower['filter']['r2_ohm'] / 1e3:.2f} kOhm, C1 {slower['filter']['c1_f'] * 1e12:.2f} pF, C2 "
              f"{slower['filter']['c2_f'] * 1e12:.3f} pF, R3 {slower['filter']['r3_ohm'] / 1e3:.2f} kOhm, C3 "
              f"{slower['filter']['c3_f'] * 1e12:.3f} pF; {icp * 1e6:.2f} uA for "
              f"{TARGET_BANDWIDTH_HZ / 1e6:g} MHz, Kvco {base['kvco_hz_per_v'] / 1e6:.1f} MHz/V", flush=True)
        if options.sweep:
            for ratio in (float(value) for value in options.sweep.split(",")):
                print(f"{corner} ratio {ratio:g}: ", end="", flush=True)
                figures = variant_figures(slower_loop(base, ratio), log=lambda line: print(line, flush=True))
                rows.append({"corner": corner, "ratio": ratio} | figures)
            continue
        for name in options.variants.split(","):
            label, make = VARIANTS[name]
            folder = Path(options.folder) / corner / name if options.folder else None
            print(f"{corner} {name} ({label}): ", end="", flush=True)
            figures = variant_figures(make(base), folder, log=lambda line: print(line, flush=True))
            rows.append({"corner": corner, "variant": name} | figures)
    print(json.dumps(rows))
    used = os.times()
    cpu = sum(getattr(used, key) - getattr(start, key) for key in ("user", "system", "children_user", "children_system"))
    print(f"study cpu_minutes = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
