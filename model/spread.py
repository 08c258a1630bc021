"""Spread spectrum, depth and the modulator checks"""

import numpy as np
from scipy import optimize, signal

from model import mash
from model.linear import LinearLoop
from model.plant import LoopPlant

RBW_HZ = 100e3
PROFILE_CYCLES = 2 * mash.TOP
CHECK_BAND_HZ = (375e3, 18.75e6)
OUTPUT_BAND_HZ = (200e3, 5e6)


# loop runs

def modulated_run(params, cycles, fractional=1, spread=1, hold=mash.TOP, skip=PROFILE_CYCLES):
    """Output cycles at each reference edge of a plant driven by the modulator twin, after skip edges.

    Returns the reference times, the output cycles completed at each and the moduli in use.
    """
    last = skip + cycles + 1
    moduli = mash.run(last + 16, fractional=fractional, spread=spread, hold=hold)["modulus"]
    plant = LoopPlant(params, start="lock")

    # Write each modulus at its fb edge, as the divider's register does
    plant.set_controls(modulus=mash.BASE + mash.INTEGER_P)
    stop = plant.reference_time(last)
    for modulus in moduli:
        if plant.advance(stop) is None:
            break
        plant.set_controls(modulus=int(modulus))
    else:
        raise RuntimeError("the plant ran more fb edges than the modulator twin made")
    if len(plant.ref_edges) < last:
        raise RuntimeError(f"the plant ran {len(plant.ref_edges)} reference edges, not {last}")
    times = np.array(plant.ref_edges[skip:last])
    output = np.array(plant.output_cycles[skip:last])
    return times, output, moduli[: len(plant.fb_edges)]


def carrier_phase(output_cycles, n_carrier, start_edge=0):
    """Output phase in cycles against a carrier of n_carrier cycles a reference period."""
    output_cycles = _sequence(output_cycles, "output_cycles")
    return output_cycles - n_carrier * (start_edge + np.arange(output_cycles.size))


# spectrum

def _sequence(values, name, minimum=2):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < minimum or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be a one-dimensional numeric sequence of at least {minimum}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def spectrum(phase_cycles, sample_hz):
    """Power of each FFT line of exp(j 2 pi phase), 1 for a carrier on a line.

    The window is rectangular, so the record must hold whole periods of the modulation for its
    lines to fall on bins. Returns offsets from the carrier in Hz, ascending, and powers.
    """
    phase = _sequence(phase_cycles, "phase_cycles", 16)
    if not sample_hz > 0:
        raise ValueError("sample_hz must be positive")
    lines = np.fft.fftshift(np.fft.fft(np.exp(2j * np.pi * phase))) / phase.size
    offsets = np.fft.fftshift(np.fft.fftfreq(phase.size, 1 / sample_hz))
    return offsets, np.abs(lines) ** 2


def analyser(offsets, power, rbw_hz=RBW_HZ):
    """Display of a swept analyser with a Gaussian filter of rbw_hz at its -3 dB points."""
    offsets = _sequence(offsets, "offsets", 16)
    power = _sequence(power, "power", 16)
    if offsets.shape != power.shape:
        raise ValueError("offsets and power must be of one length")
    spacing = np.diff(offsets)
    if np.any(spacing <= 0) or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("offsets must rise evenly")
    if spacing[0] > rbw_hz / 8:
        raise ValueError(f"bins of {spacing[0]:.4g} Hz are too wide for {rbw_hz:.4g} Hz RBW")

    # Weight the lines by the filter's power response, four RBW either side
    reach = int(np.ceil(4 * rbw_hz / spacing[0]))
    kernel = np.exp(-4 * np.log(2) * (np.arange(-reach, reach + 1) * spacing[0] / rbw_hz) ** 2)
    return np.convolve(power, kernel, mode="same")


def peak_db(phase_cycles, sample_hz, rbw_hz=RBW_HZ):
    offsets, power = spectrum(phase_cycles, sample_hz)
    return 10 * np.log10(analyser(offsets, power, rbw_hz).max())


# spread depth

def _triangle(times, start, period):
    """Unit triangle, 0 at start and 1 half a period later."""
    position = np.mod((times - start) / period, 1.0)
    return 2 * np.minimum(position, 1 - position)


def fit_triangle(times, frequency, period_guess):
    """Least-squares triangle of a frequency record: top, depth below the top, start of a period, period.

    The record should hold whole periods of the triangle.
    """
    times = _sequence(times, "times", 16)
    frequency = _sequence(frequency, "frequency", 16)
    if times.shape != frequency.shape:
        raise ValueError("times and frequency must be of one length")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    span = times[-1] - times[0]
    if not 0 < period_guess <= span:
        raise ValueError("the record must hold at least one period of the guess")

    # Start from the fundamental, whose peak marks the top of the triangle
    cosine = np.cos(2 * np.pi * times / period_guess)
    sine = np.sin(2 * np.pi * times / period_guess)
    centred = frequency - frequency.mean()
    start_guess = np.arctan2(centred @ sine, centred @ cosine) / (2 * np.pi) * period_guess

    def linear(start, period):
        basis = np.column_stack([np.ones_like(times), -_triangle(times, start, period)])
        solution, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
        return solution, frequency - basis @ solution

    def residual(values):
        return linear(values[0] * period_guess, values[1] * period_guess)[1]

    found = optimize.least_squares(residual, [start_guess / period_guess, 1.0], x_scale=[1e-3, 1e-4],
                                   diff_step=[1e-6, 1e-7], xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise RuntimeError(f"triangle fit failed: {found.message}")
    start, period = found.x * period_guess
    (top, depth), _ = linear(start, period)
    if depth <= 0:
        raise ValueError("the record holds no downward triangle")
    return {"top": top, "depth": depth, "start": start, "period": period}


def spread_depth(times, output_cycles, period_guess):
    """Depth in ppm of the top and rate in Hz of a triangle fitted to the cycle-averaged frequency."""
    times = _sequence(times, "times", 17)
    output_cycles = _sequence(output_cycles, "output_cycles", 17)
    if times.shape != output_cycles.shape:
        raise ValueError("times and output_cycles must be of one length")
    frequency = np.diff(output_cycles) / np.diff(times)
    middle = (times[1:] + times[:-1]) / 2
    fitted = fit_triangle(middle, frequency, period_guess)
    return 1e6 * fitted["depth"] / fitted["top"], 1 / fitted["period"]


# jitter with spread on

def ideal_cycles(edges, hold=mash.TOP):
    """Output cycles that an ideal loop completes by each reference edge from 1 to edges, with the
    modulator's unquantised ratio: its input F over 2^24 in fractional mode, the integer modulus before."""
    result = mash.run(edges + 16, hold=hold)
    before = np.concatenate(([0], result["count"][:-1]))
    ratio = mash.BASE + 3 + mash.fraction(before) / mash.MODULUS

    # Hold the integer modulus until the mode bit has crossed, as the modulator does
    ratio[: mash.SETTLE + 2] = mash.BASE + mash.INTEGER_P
    return mash.BASE + mash.INTEGER_P + np.concatenate(([0.0], np.cumsum(ratio)))[:edges]


def band_rms(phase_cycles, f_ref, band):
    """rms of a phase sampled once a reference cycle over a band, its line taken out first.

    One Hann-windowed periodogram of the whole record, so the record should span many periods of
    the band's lowest frequency.
    """
    phase = _sequence(phase_cycles, "phase_cycles", 64)
    if not f_ref > 0 or not 0 <= band[0] < band[1]:
        raise ValueError("band_rms needs a positive f_ref and a rising band")
    if band[0] < 2 * f_ref / phase.size:
        raise ValueError(f"{phase.size} samples are too short for a band from {band[0]:g} Hz")
    time = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(time, phase, 1), time)
    window = np.hanning(phase.size)
    power = np.abs(np.fft.rfft(phase * window)) ** 2 / (window ** 2).sum()
    frequency = np.fft.rfftfreq(phase.size, 1 / f_ref)
    power[1:-1 if phase.size % 2 == 0 else None] *= 2
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(power[inside].sum() / phase.size))


def spread_parts(params, output, moduli, closed_loop, band, skip=PROFILE_CYCLES):
    """Output phase of a spread run against the ideal triangle, over the band.

    output holds the output cycles at reference edges skip + 1 onwards, over whole profile periods
    and one edge more. The ideal loop follows the unquantised ratio through the linear closed loop,
    so what is left is the modulator's quantisation and the pump's nonlinearity. Returns the rms of
    that rest in seconds, the rms of the linear loop's own lag behind the ideal triangle (which is
    deterministic, and left out of the jitter), and the mean absolute phase error at the PFD.
    """
    output = _sequence(output, "output", PROFILE_CYCLES + 1)
    cycles = output.size - 1
    if cycles % PROFILE_CYCLES:
        raise ValueError(f"{cycles} cycles are not whole profile periods of {PROFILE_CYCLES}")
    f_out = params["n_integer"] * params["f_ref_hz"]
    ideal = ideal_cycles(skip + cycles + 1)[skip:]

    # Run the periodic part of the ideal phase through the linear loop, less itself
    periodic = ideal[:cycles] - (ideal[cycles] - ideal[0]) / cycles * np.arange(cycles)
    frequency = np.fft.rfftfreq(cycles, 1 / params["f_ref_hz"])
    transfer = np.zeros(frequency.size, dtype=complex)
    transfer[1:] = closed_loop(frequency[1:]) - 1
    lag = np.fft.irfft(np.fft.rfft(periodic) * transfer, n=cycles)

    # Take the phase error at the PFD from the moduli
    moduli = np.asarray(moduli, dtype=float)
    if moduli.size < skip + cycles:
        raise ValueError(f"{moduli.size} moduli do not cover {skip + cycles} edges")
    demanded = (mash.BASE + mash.INTEGER_P + np.concatenate(([0.0], np.cumsum(moduli))))[skip: skip + cycles]
    error = (demanded - output[:cycles]) / f_out

    rest = output[:cycles] - ideal[:cycles] - lag
    return {"modulator_s": band_rms(rest, params["f_ref_hz"], band) / f_out,
            "tracking_s": band_rms(lag, params["f_ref_hz"], band) / f_out,
            "mean_error_s": float(np.mean(np.abs(error)))}


# modulator checks

def ratio_check_db(ratio, f_ref, band=CHECK_BAND_HZ):
    """Worst band error in dB of a divide-ratio PSD against (1/(12 f_ref)) [2 sin(pi f/f_ref)]^6."""
    frequency, density = mash.ratio_psd(ratio, f_ref)
    _, errors = mash.band_errors_db(frequency, density, mash.theory_psd(frequency, f_ref), *band)
    return errors[np.argmax(np.abs(errors))]


def output_theory(frequency, f_ref, closed_loop):
    """Two-sided output phase PSD in rad^2/Hz of a MASH 1-1-1 through the loop."""
    frequency = np.asarray(frequency, dtype=float)
    shaped = (2 * np.sin(np.pi * frequency / f_ref)) ** 6 * f_ref / (12 * frequency ** 2)
    return shaped * np.abs(closed_loop) ** 2


def phase_density(phase_cycles, f_ref, segment=4096):
    """Two-sided density in rad^2/Hz of an output phase sampled once a reference cycle, its line taken out."""
    phase = _sequence(phase_cycles, "phase_cycles", 2 * segment)
    time = np.arange(phase.size)
    phase = 2 * np.pi * (phase - np.polyval(np.polyfit(time, phase, 1), time))
    frequency, density = signal.welch(phase, fs=f_ref, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="constant", scaling="density")
    return frequency[1:], density[1:] / 2


def band_level_db(phase_cycles, f_ref, closed_loop, band, segment=4096):
    """Mean two-sided phase density over a band in dB rad^2/Hz (dBc/Hz for small phase), and its
    excess in dB over the modulator's noise through the linear loop there."""
    frequency, density = phase_density(phase_cycles, f_ref, segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise ValueError(f"the record holds {inside.sum()} lines from {band[0]:g} to {band[1]:g} Hz")
    expected = output_theory(frequency[inside], f_ref, closed_loop(frequency[inside]))
    level = density[inside].mean()
    return 10 * np.log10(level), 10 * np.log10(level / expected.mean())


def output_check_db(phase_cycles, f_ref, closed_loop, band=OUTPUT_BAND_HZ, segment=4096):
    """Worst band error in dB of the output phase PSD against the theory through the loop.

    closed_loop is a function of frequency giving the loop's output over demanded phase.
    """
    frequency, density = phase_density(phase_cycles, f_ref, segment)
    expected = output_theory(frequency, f_ref, closed_loop(frequency))
    _, errors = mash.band_errors_db(frequency, density, expected, *band)
    return errors[np.argmax(np.abs(errors))]


def closed_loop_of(params):
    return LinearLoop(params).closed_loop
