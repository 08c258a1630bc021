"""Agreement of two loop runs and the lock-time measure"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import agreement, mash  # noqa: E402
from model import params as corner_params  # noqa: E402

# The plan's first-cut values stand in until the model bench commits corner files.
PLAN = corner_params.plan()
STEP = 300
CYCLES = 700
LIMIT_PCT = 20


def offset(params, share):
    """The same loop with every band's frequency raised by share."""
    shifted = corner_params.load(params)
    shifted["band_table"]["freq_hz"] = (np.asarray(shifted["band_table"]["freq_hz"]) * (1 + share)).tolist()
    return shifted


def divide_step_moduli():
    """Integer mode, then the modulator's 0.5% lower ratio from reference cycle STEP on."""
    fractional = np.r_[np.zeros(STEP, dtype=int), np.ones(CYCLES + 100 - STEP, dtype=int)]
    return mash.run(CYCLES + 100, fractional=fractional, spread=0)["modulus"]


# step comparison

def test_phase_step_with_an_oscillator_offset_agrees():
    steady = np.full(CYCLES + 100, 20)
    reference = agreement.drive(PLAN, steady, CYCLES, delay_steps=[(STEP + 1, 1e-9)])
    model = agreement.drive(offset(PLAN, 0.002), steady, CYCLES, delay_steps=[(STEP + 1, 1e-9)])
    difference = agreement.step_difference_pct(reference["errors"], model["errors"], STEP, step_s=1e-9)
    print(f"0.2% offset: {difference:.3f}% of the step")
    assert difference < LIMIT_PCT
    assert np.min(agreement.deviation(reference["errors"], STEP, 4)) < -0.5e-9


def test_divide_step_with_an_oscillator_offset_agrees():
    moduli = divide_step_moduli()
    reference = agreement.drive(PLAN, moduli, CYCLES)
    model = agreement.drive(offset(PLAN, 0.002), moduli, CYCLES)
    difference = agreement.step_difference_pct(reference["errors"], model["errors"], STEP)
    print(f"0.2% offset: {difference:.3f}% of the largest deviation")
    assert difference < LIMIT_PCT


def test_divide_step_with_a_slipped_sequence_fails():
    moduli = divide_step_moduli()
    reference = agreement.drive(PLAN, moduli, CYCLES)
    slipped = agreement.drive(PLAN, np.r_[20, moduli[:-1]], CYCLES)
    difference = agreement.step_difference_pct(reference["errors"], slipped["errors"], STEP)
    print(f"one-cycle slip: {difference:.1f}% of the largest deviation")
    assert difference > LIMIT_PCT


def test_deviation_removes_the_pre_step_line():
    cycles = np.arange(400)
    response = np.where(cycles >= 200, -1e-9 * np.exp(-(cycles - 200) / 40.0), 0.0)
    errors = 3e-12 + 0.02e-12 * cycles + response
    found = agreement.deviation(errors, 200, 20)
    expected = response[200:360].reshape(-1, 8).mean(axis=1)
    assert np.allclose(found, expected, atol=1e-18)

    # A model late by one group differs by much of the step, in either order
    late = 3e-12 + 0.02e-12 * cycles + np.roll(response, 8)
    forward = agreement.step_difference_pct(errors, late, 200, step_s=1e-9)
    backward = agreement.step_difference_pct(late, errors, 200, step_s=1e-9)
    print(f"one group late: {forward:.1f}% and {backward:.1f}%")
    assert forward == pytest.approx(backward) and forward > LIMIT_PCT


def test_paired_errors_are_positive_when_fb_lags():
    ref = np.arange(1, 6) * 26.7e-9
    errors = agreement.paired_errors(ref, ref + np.array([1, -2, 3, -4, 5]) * 1e-10)
    assert np.allclose(errors, np.array([1, -2, 3, -4, 5]) * 1e-10)


@pytest.mark.parametrize("call", [
    lambda: agreement.step_difference_pct(np.zeros(100), np.zeros(100), 80),
    lambda: agreement.step_difference_pct(np.zeros(400), np.zeros(400), 20),
    lambda: agreement.step_difference_pct(np.zeros(400), np.full(400, np.nan), 200),
    lambda: agreement.step_difference_pct(np.zeros(400), np.zeros(400), 200),
    lambda: agreement.step_difference_pct(np.zeros((2, 400)), np.zeros(400), 200),
    lambda: agreement.drive(PLAN, np.array([20.0, 20.0]), 10),
    lambda: agreement.drive(PLAN, np.array([20, 20]), 10),
    lambda: agreement.paired_errors([1.0, 0.5], [1.0]),
])
def test_garbled_agreement_input_fails(call):
    with pytest.raises(ValueError):
        call()


# lock time

def test_lock_cycle_of_a_decaying_error():
    errors = 1e-9 * np.exp(-np.arange(400) / 20.0)
    found = agreement.lock_cycle(errors, 10e-12, 32)
    print(f"locked from cycle {found}")
    assert found == 93
    assert agreement.lock_cycle(-errors, 10e-12, 32) == 93

    # A slip inside the hold window restarts it, one after it does not
    errors[110] = -50e-12
    assert agreement.lock_cycle(errors, 10e-12, 32) == 111
    errors[110], errors[130] = 0.0, 50e-12
    assert agreement.lock_cycle(errors, 10e-12, 32) == 93


def test_lock_cycle_of_the_plant():
    plant_run = agreement.drive(PLAN, np.full(500, 20), 400, ref_delay_s=2e-9)
    found = agreement.lock_cycle(plant_run["errors"], 10e-12, 32)
    print(f"plant from a 2 ns error locked within 10 ps at cycle {found}")
    assert 20 < found < 200


@pytest.mark.parametrize("call", [
    lambda: agreement.lock_cycle(np.full(100, 1e-9), 10e-12, 32),
    lambda: agreement.lock_cycle(np.zeros(100), 0, 32),
    lambda: agreement.lock_cycle(np.zeros(100), 1e-12, 0),
    lambda: agreement.lock_cycle([np.nan] * 100, 1e-12, 4),
])
def test_garbled_lock_input_fails(call):
    with pytest.raises(ValueError):
        call()
