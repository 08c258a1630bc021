"""Corner parameters of the loop"""

import copy
import json
from pathlib import Path

import numpy as np

from model import charge

NOISE_KINDS = ("vco_phase", "vco_frequency", "pump_current", "vctrl_voltage", "ref_phase", "output_phase")
FILTER_KEYS = ("c1_f", "r2_ohm", "c2_f", "r3_ohm", "c3_f")
SCALARS = ("temp_c", "vdd_v", "f_ref_hz", "icp_up_a", "icp_dn_a", "vmid_v", "vctrl_lock_v", "kvco_hz_per_v")


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _curve(entry, name):
    frequency = np.asarray(entry.get("freq_hz", []), dtype=float)
    psd = np.asarray(entry.get("psd", []), dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != psd.shape:
        raise ValueError(f"noise source {name} needs freq_hz and psd of one equal length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError(f"noise source {name} holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"noise source {name} needs positive, rising frequencies")
    if np.any(psd < 0):
        raise ValueError(f"noise source {name} has a negative density")
    return frequency, psd


def load(source):
    """Checked copy of the parameters of one corner, from a dict or a JSON file."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise FileNotFoundError(f"no parameter file {path}")
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
    elif isinstance(source, dict):
        params = copy.deepcopy(source)
    else:
        raise TypeError("parameters must be a dict or a path to a JSON file")
    if not isinstance(params, dict):
        raise ValueError("parameters must be one JSON object")

    # Check scalars and the filter
    missing = [key for key in SCALARS + ("n_integer", "filter", "control_range_v", "band_table", "lock_band")
               if key not in params]
    if missing:
        raise KeyError(f"parameters lack {', '.join(missing)}")
    for key in SCALARS:
        params[key] = _positive(params[key], key)
    for key in ("f_ref_hz", "icp_up_a", "icp_dn_a", "kvco_hz_per_v"):
        if params[key] <= 0:
            raise ValueError(f"{key} must be positive")
    if int(params["n_integer"]) != params["n_integer"] or params["n_integer"] < 1:
        raise ValueError("n_integer must be a positive integer")
    params["n_integer"] = int(params["n_integer"])
    loop_filter = params["filter"]
    if not isinstance(loop_filter, dict) or any(key not in loop_filter for key in FILTER_KEYS):
        raise KeyError(f"filter needs {', '.join(FILTER_KEYS)}")
    for key in FILTER_KEYS:
        loop_filter[key] = _positive(loop_filter[key], f"filter.{key}")
        if loop_filter[key] <= 0:
            raise ValueError(f"filter.{key} must be positive")
    low, high = (_positive(value, "control_range_v") for value in params["control_range_v"])
    if not low < high:
        raise ValueError("control_range_v must rise")
    params["control_range_v"] = [low, high]

    # Check the band table
    table = params["band_table"]
    codes = np.asarray(table.get("codes", []))
    vctrl = np.asarray(table.get("vctrl_v", []), dtype=float)
    frequency = np.asarray(table.get("freq_hz", []), dtype=float)
    if codes.ndim != 1 or codes.size == 0 or vctrl.ndim != 1 or vctrl.size < 2:
        raise ValueError("band_table needs codes and at least two vctrl_v points")
    if frequency.shape != (codes.size, vctrl.size):
        raise ValueError(f"band_table.freq_hz must be {codes.size} rows of {vctrl.size}")
    if np.any(np.diff(vctrl) <= 0) or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("band_table needs rising vctrl_v and positive, finite frequencies")
    if int(params["lock_band"]) not in [int(code) for code in codes]:
        raise ValueError(f"lock_band {params['lock_band']} is not in the band table")
    params["lock_band"] = int(params["lock_band"])

    # Check the V-to-I pole, which an older file lacks and the report then refuses
    if params.get("vco_pole_hz") is not None:
        params["vco_pole_hz"] = _positive(params["vco_pole_hz"], "vco_pole_hz")
        if params["vco_pole_hz"] <= 0:
            raise ValueError("vco_pole_hz must be positive")

    if "pfd_reset_s" in params:
        params["pfd_reset_s"] = _positive(params["pfd_reset_s"], "pfd_reset_s")
        if params["pfd_reset_s"] < 0:
            raise ValueError("pfd_reset_s must not be negative")

    # Check the pump's measured charge curve, where there is one
    if params.get("pump_charge") is not None:
        errors, charges = charge.curve(params["pump_charge"])
        params["pump_charge"] = dict(params["pump_charge"], phase_error_s=list(errors), charge_c=list(charges))

    # Check the settling term and the noise sources
    settling = params.setdefault("settling", {"start_error_pct": 0.0, "drift_ppm_per_us": 0.0, "tau_s": 1e-6})
    for key in ("start_error_pct", "drift_ppm_per_us", "tau_s"):
        settling[key] = _positive(settling.get(key), f"settling.{key}")
    if settling["tau_s"] <= 0:
        raise ValueError("settling.tau_s must be positive")
    if "offset_rise_s" in settling:
        settling["offset_rise_s"] = _positive(settling["offset_rise_s"], "settling.offset_rise_s")
        if settling["offset_rise_s"] <= 0:
            raise ValueError("settling.offset_rise_s must be positive")
    names = set()
    for entry in params.get("noise", []):
        name = entry.get("name")
        if not name or entry.get("kind") not in NOISE_KINDS:
            raise ValueError(f"noise source {name!r} needs a name and a kind among {', '.join(NOISE_KINDS)}")
        if name in names:
            raise ValueError(f"noise source {name} is listed twice")
        names.add(name)
        _curve(entry, name)
    return params


def plan():
    """Parameters at tt from the plan's first-cut values, with a made-up band table and noise."""
    f_ref = 37.5e6
    vctrl = np.round(np.linspace(0.45, 1.25, 17), 3)

    # Space the bands geometrically from about 940 MHz at code 0 to 625 MHz at code 31
    ratio = 0.987
    slope, curvature = 2.1e8, -6e7
    rows = []
    for code in range(32):
        centre = 750e6 * ratio ** (code - 17)
        rows.append(list(centre + slope * (vctrl - 0.85) + curvature * (vctrl - 0.85) ** 2))

    # Shape the noise sources to the plan's jitter budget
    frequency = list(np.geomspace(1e3, 1e9, 61))
    offset = np.asarray(frequency)
    noise = [
        {"name": "oscillator", "kind": "vco_phase", "freq_hz": frequency,
         "psd": list(2 * 10 ** (-96 / 10) * (1e6 / offset) ** 2 * (1 + 2e5 / offset))},
        {"name": "bias", "kind": "vco_frequency", "freq_hz": frequency,
         "psd": list(70.0 * (1 + 1e5 / offset))},
        {"name": "pump", "kind": "pump_current", "freq_hz": frequency,
         "psd": list(1.25e-23 * (1 + 3e5 / offset))},
        {"name": "reference path", "kind": "ref_phase", "freq_hz": frequency,
         "psd": list(np.full(offset.size, 8.5e-14))},
    ]
    return load({
        "corner": "tt", "source": "plan values, band table and noise made up for tests",
        "temp_c": 25, "vdd_v": 1.8, "f_ref_hz": f_ref, "n_integer": 20,
        "icp_up_a": 50e-6, "icp_dn_a": 50e-6,
        "filter": {"c1_f": 45e-12, "r2_ohm": 13.5e3, "c2_f": 2.5e-12, "r3_ohm": 10e3, "c3_f": 1e-12},
        "vmid_v": 0.85, "control_range_v": [0.45, 1.25], "vco_pole_hz": 12e6,
        "band_table": {"codes": list(range(32)), "vctrl_v": list(vctrl), "freq_hz": rows},
        "lock_band": 17, "vctrl_lock_v": 0.85, "kvco_hz_per_v": slope,
        "settling": {"start_error_pct": 0.0, "drift_ppm_per_us": 0.0, "tau_s": 1e-6},
        "noise": noise,
    })
