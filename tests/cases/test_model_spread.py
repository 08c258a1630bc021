"""Spectrum, peak reduction, spread depth and the modulator checks"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402
from model import params as corner_params  # noqa: E402
from model import spread  # noqa: E402
from model.linear import LinearLoop  # noqa: E402
from model.report import linear_output_phase  # noqa: E402

F_REF = 37.5e6
PERIOD = spread.PROFILE_CYCLES / F_REF


def phase_modulated(index, rate_hz=500e3, samples=7500, offset_hz=0.0):
    """Phase in cycles of a tone with sinusoidal phase modulation of the given index in radians."""
    time = np.arange(samples) / F_REF
    return offset_hz * time + index / (2 * np.pi) * np.sin(2 * np.pi * rate_hz * time)


def triangle_record(depth_ppm, noise_ppm=0.0, periods=8, seed=3):
    """Frequency averaged per reference cycle of a triangle down-spread, with third-order shaped noise."""
    times = (np.arange(periods * spread.PROFILE_CYCLES) + 0.5) / F_REF
    frequency = 750e6 * (1 - depth_ppm * 1e-6 * spread._triangle(times, 7.1e-6, PERIOD))
    white = np.random.default_rng(seed).uniform(-0.5, 0.5, times.size + 3)
    return times, frequency + 750e6 * noise_ppm * 1e-6 * np.diff(white, 3)


# spectrum

def test_phase_modulation_lines_are_bessel_weights():
    offsets, power = spread.spectrum(phase_modulated(1.0), F_REF)
    for order in range(-3, 4):
        line = power[np.argmin(np.abs(offsets - order * 500e3))]
        print(f"line {order:+d}: {line:.6f} against {special.jv(order, 1.0) ** 2:.6f}")
        assert line == pytest.approx(special.jv(order, 1.0) ** 2, abs=1e-9)


def test_tone_sits_on_its_own_side_of_the_carrier():
    offsets, power = spread.spectrum(phase_modulated(0.0, offset_hz=-1e6), F_REF)
    print(f"strongest line at {offsets[np.argmax(power)] / 1e6:+.3f} MHz")
    assert offsets[np.argmax(power)] == pytest.approx(-1e6)


def test_peak_of_phase_modulated_tone():
    expected = 10 * np.log10(special.jv(0, 1.0) ** 2)
    found = spread.peak_db(phase_modulated(1.0), F_REF)
    doubled = spread.peak_db(phase_modulated(2.0), F_REF)
    print(f"index 1: {found:.3f} dB against {expected:.3f} dB; index 2: {doubled:.3f} dB")
    assert found == pytest.approx(expected, abs=0.2)
    assert abs(doubled - expected) > 1.0


def test_gaussian_filter_halves_a_tone_half_a_bandwidth_away():
    offsets, power = spread.spectrum(phase_modulated(0.0, samples=75000), F_REF)
    display = spread.analyser(offsets, power)
    for distance, expected in ((0.0, 1.0), (50e3, 0.5), (100e3, 1 / 16)):
        reading = display[np.argmin(np.abs(offsets - distance))]
        print(f"{distance / 1e3:g} kHz away: {reading:.4f}")
        assert reading == pytest.approx(expected, rel=1e-6)


def test_ideal_triangle_reduction():
    times = np.arange(8 * spread.PROFILE_CYCLES) / F_REF
    deviation = -750e6 * (20 - 19.9009) / 20 * spread._triangle(times, 0.0, PERIOD)
    reduction = -spread.peak_db(np.cumsum(deviation / F_REF), F_REF)
    print(f"ideal triangle of 4955 ppm: {reduction:.2f} dB")
    assert reduction == pytest.approx(13.5, abs=0.2)


@pytest.mark.parametrize("call", [
    lambda: spread.spectrum(np.zeros((4, 64)), F_REF),
    lambda: spread.spectrum(np.full(64, np.nan), F_REF),
    lambda: spread.spectrum(np.zeros(8), F_REF),
    lambda: spread.spectrum(np.zeros(64), 0),
    lambda: spread.analyser(np.linspace(0, 1e6, 100), np.ones(99)),
    lambda: spread.analyser(np.geomspace(1, 1e6, 100), np.ones(100)),
    lambda: spread.analyser(np.linspace(0, 1e7, 100), np.ones(100)),
])
def test_garbled_spectrum_input_fails(call):
    with pytest.raises(ValueError):
        call()


# spread depth

def test_triangle_depth_through_shaped_noise():
    times, frequency = triangle_record(4970, noise_ppm=1000)
    fitted = spread.fit_triangle(times, frequency, PERIOD * 1.01)
    depth = 1e6 * fitted["depth"] / fitted["top"]
    print(f"depth {depth:.2f} ppm, rate {1 / fitted['period'] / 1e3:.4f} kHz")
    assert depth == pytest.approx(4970, abs=2)
    assert 1 / fitted["period"] == pytest.approx(1 / PERIOD, rel=1e-3)

    # Twice the depth must miss by far more than the tolerance
    times, frequency = triangle_record(2 * 4970, noise_ppm=1000)
    fitted = spread.fit_triangle(times, frequency, PERIOD)
    assert abs(1e6 * fitted["depth"] / fitted["top"] - 4970) > 2


def test_depth_from_output_cycles():
    times, frequency = triangle_record(4970)
    edges = np.concatenate(([0.0], times + 0.5 / F_REF))
    cycles = np.concatenate(([0.0], np.cumsum(frequency / F_REF)))
    depth, rate = spread.spread_depth(edges, cycles, PERIOD)
    print(f"depth {depth:.3f} ppm at {rate / 1e3:.4f} kHz")
    assert depth == pytest.approx(4970, abs=0.01)
    assert rate == pytest.approx(31.25e3, rel=1e-6)


@pytest.mark.parametrize("call", [
    lambda: spread.fit_triangle(np.arange(100.0), np.ones(99), 10),
    lambda: spread.fit_triangle(np.arange(100.0)[::-1], np.ones(100), 10),
    lambda: spread.fit_triangle(np.arange(100.0), np.ones(100), 1000),
    lambda: spread.fit_triangle(np.arange(100.0), np.full(100, np.nan), 10),
    lambda: spread.fit_triangle(np.arange(100.0), np.ones((100, 1)), 10),
    lambda: spread.spread_depth(np.arange(5.0), np.arange(5.0), 2),
])
def test_garbled_triangle_input_fails(call):
    with pytest.raises(ValueError):
        call()


# modulator checks

def test_divide_ratio_check():
    moduli = mash.run((1 << 16) + 8, fractional=1, spread=0)["modulus"][8:]
    error = spread.ratio_check_db(moduli, F_REF)
    print(f"MASH sequence: worst band {error:+.2f} dB")
    assert abs(error) < 1.5

    # A second-order shaping must miss
    white = np.random.default_rng(5).uniform(-0.5, 0.5, 1 << 16)
    assert abs(spread.ratio_check_db(np.diff(white, 2), F_REF)) > 3


def test_output_phase_check_through_the_loop():
    loop = LinearLoop(corner_params.plan())
    moduli = mash.run((1 << 16) + 8, fractional=1, spread=0)["modulus"][8:]
    phase = linear_output_phase(moduli, loop.closed_loop, F_REF)
    error = spread.output_check_db(phase, F_REF, loop.closed_loop)
    print(f"output phase: worst band {error:+.2f} dB")
    assert abs(error) < 1.5

    # Leaving the loop out must miss
    assert abs(spread.output_check_db(phase, F_REF, lambda f: np.ones_like(f))) > 3


def test_output_check_rejects_a_short_record():
    with pytest.raises(ValueError):
        spread.output_check_db(np.zeros(1000), F_REF, lambda f: np.ones_like(f))


def test_band_level_of_white_phase_noise():
    print("white phase noise of a known density reads its level; four times the power reads 6 dB more")
    rng = np.random.default_rng(5)
    f_ref = 37.5e6
    sigma = 1e-4
    cycles = rng.normal(0, sigma, 1 << 15) / (2 * np.pi)
    flat = lambda frequency: np.ones_like(frequency)  # noqa: E731
    expected = 10 * np.log10(sigma ** 2 / f_ref)
    wide, _ = spread.band_level_db(cycles, f_ref, flat, (1e6, 15e6))
    level, excess = spread.band_level_db(cycles, f_ref, flat, (50e3, 150e3))
    theory = spread.output_theory(np.linspace(50e3, 150e3, 11), f_ref, np.ones(11)).mean()
    print(f"{wide:.2f} and {level:.2f} dB rad^2/Hz against {expected:.2f}, {excess:+.1f} dB over the modulator's noise")
    assert wide == pytest.approx(expected, abs=0.1)
    assert level == pytest.approx(expected, abs=1.0)
    assert excess == pytest.approx(level - 10 * np.log10(theory), abs=0.5)
    louder, _ = spread.band_level_db(2 * cycles, f_ref, flat, (50e3, 150e3))
    assert louder - level == pytest.approx(6.02, abs=0.05)


def test_band_level_needs_lines_in_the_band():
    cycles = np.random.default_rng(1).normal(0, 1e-5, 1 << 13)
    with pytest.raises(ValueError):
        spread.band_level_db(cycles, 37.5e6, lambda frequency: np.ones_like(frequency), (50e3, 55e3))
    with pytest.raises(ValueError):
        spread.band_level_db(cycles[:100], 37.5e6, lambda frequency: np.ones_like(frequency), (50e3, 150e3))
