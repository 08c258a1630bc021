"""Figures of the phase-domain model"""

import re
import sys
import time

import numpy as np

from model import charge
from model import mash
from model import params as corner_params
from model import spread as spreading
from model.linear import JITTER_BAND_HZ, LinearLoop

SPECTRUM_PERIODS = 8
CHECK_CYCLES = 1 << 16
PLANT_CHECK_CYCLES = 1 << 14
PLANT_CHECK_BAND_HZ = (1e6, 10e6)
PLANT_FLOOR_BAND_HZ = (50e3, 150e3)


def source_key(name):
    return "rj_" + re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + "_ps"


def linear_output_phase(moduli, closed_loop, f_ref):
    """Output phase in cycles at the reference edges, from the divider's demand through the linear loop."""
    moduli = np.asarray(moduli, dtype=float)
    demand = np.cumsum(moduli - moduli.mean())
    demand -= demand.mean()
    frequency = np.fft.rfftfreq(demand.size, 1 / f_ref)
    transfer = np.ones(frequency.size, dtype=complex)
    transfer[1:] = closed_loop(frequency[1:])
    return np.fft.irfft(np.fft.rfft(demand) * transfer, n=demand.size)


def figures(params, spread=True, log=print):
    """Loop, jitter, spread and check figures of one corner, as a flat dict of numbers."""
    params = corner_params.load(params)
    if params.get("vco_pole_hz") is None:
        raise ValueError("the parameters hold no V-to-I pole (vco_pole_hz), so the margin would be overstated")
    f_ref = params["f_ref_hz"]
    n = params["n_integer"]
    result = {}

    # Measure the linear loop
    loop = LinearLoop(params)
    result["crossover_mhz"] = loop.crossover_hz() / 1e6
    result["phase_margin_deg"] = loop.phase_margin_deg()
    result["bandwidth_mhz"] = loop.bandwidth_hz() / 1e6
    log(f"loop: crossover {result['crossover_mhz']:.3f} MHz, margin {result['phase_margin_deg']:.1f} deg, "
        f"closed-loop -3 dB {result['bandwidth_mhz']:.3f} MHz, with the V-to-I's pole at "
        f"{params['vco_pole_hz'] / 1e6:.2f} MHz")

    # Compare the pump's measured gain near zero error with its long-pulse current
    if params.get("pump_charge") is not None:
        errors, charges = charge.curve(params["pump_charge"])
        result["pump_gain_zero_ua"] = charge.gain_near_zero(errors, charges) * 1e6
        result["pump_current_ua"] = (params["icp_up_a"] + params["icp_dn_a"]) / 2 * 1e6
        log(f"pump: {result['pump_gain_zero_ua']:.1f} uA of gain within {charge.ZERO_SPAN_S * 1e12:g} ps of zero "
            f"error against {result['pump_current_ua']:.1f} uA for long pulses; the plant follows the measured charge")
    else:
        log("pump: no measured charge curve, so the plant's pump is ideal pulses")

    # Integrate the random jitter in integer mode, or leave its figures out where a noise kind is missing
    missing = loop.missing_kinds()
    if missing:
        log(f"random jitter not estimated: the parameters hold no noise source of kind {', '.join(missing)}")
    else:
        total, shares = loop.jitter()
        result["rj_rms_ps"] = total * 1e12
        for name, value in shares.items():
            result[source_key(name)] = value * 1e12

        # Name the path after the loop on its own, as it adds to the loop's figure directly
        outside = [shares[entry["name"]] for entry in params.get("noise", []) if entry["kind"] == "output_phase"]
        if outside:
            result["rj_dcc_ps"] = float(np.sqrt(sum(value ** 2 for value in outside))) * 1e12
        log(f"random jitter {result['rj_rms_ps']:.2f} ps rms (estimate from device noise and the impulse "
            "sensitivity): " + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in shares.items()))

    # Check the modulator's divide ratio and the linear output phase against theory
    moduli = mash.run(CHECK_CYCLES + 8, fractional=1, spread=0)["modulus"][8:]
    result["ratio_check_db"] = spreading.ratio_check_db(moduli, f_ref)
    linear = linear_output_phase(moduli, loop.closed_loop, f_ref)
    result["output_check_db"] = spreading.output_check_db(linear, f_ref, loop.closed_loop)
    log(f"checks: divide ratio {result['ratio_check_db']:+.2f} dB over "
        f"{spreading.CHECK_BAND_HZ[0] / 1e6:g} to {spreading.CHECK_BAND_HZ[1] / 1e6:g} MHz, "
        f"output phase {result['output_check_db']:+.2f} dB over "
        f"{spreading.OUTPUT_BAND_HZ[0] / 1e6:g} to {spreading.OUTPUT_BAND_HZ[1] / 1e6:g} MHz")
    if not spread:
        return result

    # Run the plant with spread on and in integer mode
    cycles = SPECTRUM_PERIODS * spreading.PROFILE_CYCLES
    times, output, moduli = spreading.modulated_run(params, cycles)
    on = spreading.peak_db(spreading.carrier_phase(output[:-1], n), f_ref)
    _, steady, _ = spreading.modulated_run(params, cycles, fractional=0, spread=0)
    off = spreading.peak_db(spreading.carrier_phase(steady[:-1], n), f_ref)
    result["peak_reduction_db"] = off - on
    log(f"peak at {spreading.RBW_HZ / 1e3:g} kHz Gaussian RBW, rectangular window over {SPECTRUM_PERIODS} whole "
        f"profile periods: {off:.2f} dB spread off, {on:.2f} dB spread on, "
        f"reduction {result['peak_reduction_db']:.2f} dB")

    # Fit the triangle to the cycle-averaged output frequency
    depth, rate = spreading.spread_depth(times, output, spreading.PROFILE_CYCLES / f_ref)
    result["spread_ppm"] = depth
    result["modulation_khz"] = rate / 1e3
    log(f"spread {depth:.1f} ppm at {rate / 1e3:.3f} kHz")

    # Integrate the jitter with spread on
    result |= spread_jitter(params, loop, output, moduli, missing, log)

    # Check the plant's output phase in fractional mode above its folded floor
    _, fractional, _ = spreading.modulated_run(params, PLANT_CHECK_CYCLES, spread=0)
    result["plant_check_db"] = spreading.output_check_db(fractional, f_ref, loop.closed_loop,
                                                         band=PLANT_CHECK_BAND_HZ)
    log(f"plant output phase {result['plant_check_db']:+.2f} dB over "
        f"{PLANT_CHECK_BAND_HZ[0] / 1e6:g} to {PLANT_CHECK_BAND_HZ[1] / 1e6:g} MHz")

    # Measure the floor below the check band, where the pump's pulse timing folds in the modulator's noise
    result["plant_floor_dbc_hz"], result["plant_floor_excess_db"] = spreading.band_level_db(
        fractional, f_ref, loop.closed_loop, PLANT_FLOOR_BAND_HZ)
    log(f"plant output phase floor {result['plant_floor_dbc_hz']:.1f} dBc/Hz over "
        f"{PLANT_FLOOR_BAND_HZ[0] / 1e3:g} to {PLANT_FLOOR_BAND_HZ[1] / 1e3:g} kHz, "
        f"{result['plant_floor_excess_db']:+.1f} dB over the linear loop")
    return result


def spread_jitter(params, loop, output, moduli, missing, log=print):
    """Jitter figures with spread on: the plant's output against the ideal triangle through the linear
    loop, and the device sources in power beside it, the pump's at its longer conducting share."""
    parts = spreading.spread_parts(params, output, moduli, loop.closed_loop, JITTER_BAND_HZ)
    result = {"rj_spread_modulator_ps": parts["modulator_s"] * 1e12, "spread_tracking_ps": parts["tracking_s"] * 1e12}
    log(f"spread on: modulator through the plant {result['rj_spread_modulator_ps']:.2f} ps rms over "
        f"{JITTER_BAND_HZ[0] / 1e3:g} kHz to {JITTER_BAND_HZ[1] / 1e6:g} MHz, with the linear loop's response to "
        f"the unquantised triangle taken out; that response lags the ideal triangle by "
        f"{result['spread_tracking_ps']:.2f} ps rms in the band (deterministic, not counted)")
    if missing or params.get("pfd_reset_s") is None:
        log("random jitter with spread on not estimated: the parameters hold no "
            + (f"noise source of kind {', '.join(missing)}" if missing else "PFD reset width (pfd_reset_s)"))
        return result

    # Move the pump's density to the share of each cycle that it conducts with spread on
    f_ref = params["f_ref_hz"]
    share = params["pfd_reset_s"] * f_ref
    spread_share = min(1.0, (params["pfd_reset_s"] + parts["mean_error_s"] / 2) * f_ref)
    spread = corner_params.load(params)
    for entry in spread["noise"]:
        if entry["kind"] == "pump_current":
            entry["psd"] = list(charge.regated(entry["psd"], share, spread_share))
    total, _ = LinearLoop(spread).jitter()
    result["rj_spread_random_ps"] = total * 1e12
    result["rj_spread_ps"] = np.hypot(result["rj_spread_modulator_ps"], result["rj_spread_random_ps"])
    log(f"spread on: device sources {result['rj_spread_random_ps']:.2f} ps rms with the pump conducting "
        f"{spread_share * 100:.2f}% of each cycle (mean |error| {parts['mean_error_s'] * 1e12:.0f} ps, one source "
        f"counted over it) against {share * 100:.2f}% in integer mode; in all {result['rj_spread_ps']:.2f} ps rms")
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.report PARAMS.json", file=sys.stderr)
        return 2
    start = time.process_time()
    result = figures(arguments[0])
    for name, value in result.items():
        print(f"model.{name} = {value:.6g}")
    print(f"model cpu_minutes = {(time.process_time() - start) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
