"""Figures of the phase-domain model"""

import re
import sys
import time

import numpy as np

from model import mash
from model import params as corner_params
from model import spread as spreading
from model.linear import LinearLoop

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

    # Integrate the random jitter in integer mode, or leave its figures out where a noise kind is missing
    missing = loop.missing_kinds()
    if missing:
        log(f"random jitter not estimated: the parameters hold no noise source of kind {', '.join(missing)}")
    else:
        total, shares = loop.jitter()
        result["rj_rms_ps"] = total * 1e12
        for name, value in shares.items():
            result[source_key(name)] = value * 1e12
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
    times, output, _ = spreading.modulated_run(params, cycles)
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
