"""Jitter with spread on and the pump's charge curve"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import charge, mash, report  # noqa: E402
from model import params as corner_params  # noqa: E402
from model import spread as spreading  # noqa: E402
from model.linear import LinearLoop  # noqa: E402
from model.plant import LoopPlant  # noqa: E402

import blocks  # noqa: E402
from spicerun import SimulationError  # noqa: E402

F_REF = 37.5e6
PERIODS = 2
BAND = (50e3, 18.75e6)
ERRORS = np.array([-2000, -300, -100, -50, -25, 0, 25, 50, 100, 300, 2000]) * 1e-12


def plan(reset=400e-12):
    return corner_params.load(dict(corner_params.plan(), pfd_reset_s=reset))


def with_curve(params, extra_gain=0.0, offset=0.0):
    """The parameters with a charge curve: ideal pulses plus extra gain within 50 ps of zero and an offset."""
    charges = charge.pulse_charge(ERRORS, params["icp_up_a"], params["icp_dn_a"], params["pfd_reset_s"])
    charges = charges + extra_gain * np.clip(ERRORS, -50e-12, 50e-12) + offset
    return dict(params, pump_charge={"phase_error_s": list(ERRORS), "charge_c": list(charges)})


def modulator_ps(params):
    cycles = PERIODS * spreading.PROFILE_CYCLES
    _, output, moduli = spreading.modulated_run(params, cycles)
    loop = LinearLoop(params)
    return spreading.spread_parts(params, output, moduli, loop.closed_loop, BAND)["modulator_s"] * 1e12


def linear_modulator_ps(params):
    loop = LinearLoop(params)
    frequency = np.geomspace(*BAND, 4000)
    density = 2 * spreading.output_theory(frequency, F_REF, loop.closed_loop(frequency))
    return np.sqrt(np.trapezoid(density, frequency)) / (2 * np.pi * loop.f_out) * 1e12


# band rms

def test_band_rms_of_a_tone():
    print("a 1 MHz tone of 0.01 cycles reads 0.01/sqrt(2); one at 5 kHz is outside the band")
    time = np.arange(8192)
    tone = 0.01 * np.sin(2 * np.pi * 1e6 / F_REF * time)
    assert spreading.band_rms(tone, F_REF, (20e3, 18.75e6)) == pytest.approx(0.01 / np.sqrt(2), rel=0.01)
    assert spreading.band_rms(2 * tone, F_REF, (20e3, 18.75e6)) == pytest.approx(0.02 / np.sqrt(2), rel=0.01)
    slow = 0.01 * np.sin(2 * np.pi * 5e3 / F_REF * time)
    assert spreading.band_rms(slow, F_REF, (50e3, 18.75e6)) < 1e-4


def test_band_rms_of_white_phase():
    print("white phase of 0.1 cycles rms over half the band reads 0.1/sqrt(2)")
    white = np.random.default_rng(5).normal(0, 0.1, 1 << 15)
    share = (F_REF / 4 - 10e3) / (F_REF / 2)
    assert spreading.band_rms(white, F_REF, (10e3, F_REF / 4)) == pytest.approx(0.1 * np.sqrt(share), rel=0.03)


@pytest.mark.parametrize("phase", [np.full(8192, np.nan), np.zeros((2, 4096)), np.zeros(10), ["a"] * 8192])
def test_band_rms_garbled_fails(phase):
    print("garbled phase must fail")
    with pytest.raises(ValueError):
        spreading.band_rms(phase, F_REF, BAND)


def test_band_rms_short_record_fails():
    print("a record too short for the band's low edge must fail")
    with pytest.raises(ValueError, match="too short"):
        spreading.band_rms(np.zeros(1000), F_REF, (10e3, 18.75e6))


# ideal triangle

def test_ideal_cycles_follow_the_moduli():
    print("the moduli stay within a few cycles of the ideal phase, and a one-edge shift does not")
    edges = 4 * spreading.PROFILE_CYCLES
    ideal = spreading.ideal_cycles(edges)
    moduli = mash.run(edges + 16)["modulus"]
    demanded = mash.BASE + mash.INTEGER_P + np.concatenate(([0], np.cumsum(moduli)))[:edges]
    assert np.max(np.abs(demanded - ideal)) < 4
    assert np.max(np.abs(demanded[1:] - ideal[:-1])) > 15
    assert ideal[1] - ideal[0] == 20
    assert (ideal[-1] - ideal[-1 - spreading.PROFILE_CYCLES]) / spreading.PROFILE_CYCLES == pytest.approx(
        19 + (mash.MODULUS - 1 - mash.STEP * mash.TOP / 2) / mash.MODULUS, abs=1e-4)


# modulator through the plant

def test_linear_pump_gives_the_linear_share():
    print("ideal pulses, with and without a curve saying so, give the linear loop's modulator share")
    params = plan()
    plain = modulator_ps(params)
    curved = modulator_ps(with_curve(params))
    expected = linear_modulator_ps(params)
    print(f"plant {plain:.2f} ps, with the ideal curve {curved:.2f} ps, linear loop {expected:.2f} ps")
    assert curved == pytest.approx(plain, rel=1e-6)
    assert plain == pytest.approx(expected, rel=0.05)


def test_gain_near_zero_raises_the_share():
    print("twice the pump's gain within 50 ps of zero raises the modulator share, and an offset barely moves it")
    params = plan()
    plain = modulator_ps(params)
    steep = modulator_ps(with_curve(params, extra_gain=params["icp_up_a"]))
    shifted = modulator_ps(with_curve(params, offset=0.5e-15))
    print(f"ideal {plain:.2f} ps, twice the gain near zero {steep:.2f} ps, 0.5 fC offset {shifted:.2f} ps")
    assert 1.01 * plain < steep < 2 * plain
    assert shifted == pytest.approx(plain, rel=0.05)


def test_spread_parts_need_whole_periods():
    print("a record that is not whole profile periods must fail")
    params = plan()
    loop = LinearLoop(params)
    with pytest.raises(ValueError, match="whole profile periods"):
        spreading.spread_parts(params, np.arange(1500.0) * 20, np.full(4000, 20), loop.closed_loop, BAND)
    with pytest.raises(ValueError, match="moduli"):
        spreading.spread_parts(params, np.arange(1201.0) * 20, np.full(100, 20), loop.closed_loop, BAND)


# charge curve

def test_gain_near_zero_known_answer():
    print("50 uA with 10 uA more within 50 ps reads 60 uA; a pump of the wrong sign fails")
    charges = 50e-6 * ERRORS + 10e-6 * np.clip(ERRORS, -50e-12, 50e-12)
    errors, charges = charge.curve({"phase_error_s": ERRORS, "charge_c": charges})
    assert charge.gain_near_zero(errors, charges) == pytest.approx(60e-6)
    with pytest.raises(ValueError, match="sign"):
        charge.curve({"phase_error_s": ERRORS, "charge_c": -charges})


@pytest.mark.parametrize("entry", [
    {"phase_error_s": list(ERRORS)},
    {"phase_error_s": list(ERRORS), "charge_c": [1.0] * 3},
    {"phase_error_s": list(ERRORS[::-1]), "charge_c": list(ERRORS * 50e-6)},
    {"phase_error_s": list(ERRORS), "charge_c": [np.nan] * ERRORS.size},
    {"phase_error_s": list(ERRORS), "charge_c": ["x"] * ERRORS.size},
    {"phase_error_s": list(ERRORS[4:]), "charge_c": list(ERRORS[4:] * 50e-6)},
    "curve",
])
def test_garbled_curve_fails(entry):
    print("a missing, ragged, unsorted, non-finite or one-sided curve must fail")
    with pytest.raises((KeyError, ValueError)):
        charge.curve(entry)


def test_garbled_curve_fails_in_the_parameters():
    print("the parameters refuse a garbled curve")
    with pytest.raises(ValueError):
        corner_params.load(dict(plan(), pump_charge={"phase_error_s": [0, 1], "charge_c": [0, 1]}))


def test_excess_of_ideal_pulses_is_zero():
    print("the excess over ideal pulses is zero for ideal pulses and the offset for an offset curve")
    excess = charge.Excess({"phase_error_s": ERRORS, "charge_c": charge.pulse_charge(ERRORS, 50e-6, 48e-6, 4e-10)},
                           50e-6, 48e-6, 4e-10)
    assert np.allclose(excess(np.array([-3e-9, -1e-10, 0, 3e-11, 3e-9])), 0, atol=1e-24)
    shifted = charge.Excess({"phase_error_s": ERRORS, "charge_c": 50e-6 * ERRORS + 1e-15}, 50e-6, 50e-6, 0)
    assert shifted(5e-9) == pytest.approx(1e-15)


def test_offset_charge_moves_the_lock_phase():
    print("a steady 1 fC of source charge a cycle locks fb early by 1 fC over the pump current")
    params = plan(reset=0.0)
    plant = LoopPlant(with_curve(params, offset=1e-15), start="lock")
    plant.run(400 / F_REF)
    settled = np.mean([error for _, error in plant.errors[-50:]])
    assert settled == pytest.approx(-1e-15 / params["icp_up_a"], rel=0.05)


def test_regated_density():
    print("twice the share doubles white density and quadruples flicker")
    white = np.full(5, 1e-24)
    assert np.allclose(charge.regated(white, 0.01, 0.02), 2e-24)
    flicker = white + np.array([4e-24, 3e-24, 2e-24, 1e-24, 0])
    assert np.allclose(charge.regated(flicker, 0.01, 0.02), 2e-24 + 4 * (flicker - 1e-24))
    with pytest.raises(ValueError):
        charge.regated(white, 0.0, 0.02)


# figures

def test_spread_jitter_adds_the_parts_in_power(monkeypatch):
    print("the spread figure is the modulator and device shares in power, the device share at least integer mode's")
    monkeypatch.setattr(report, "JITTER_BAND_HZ", BAND)
    params = plan()
    loop = LinearLoop(params)
    _, output, moduli = spreading.modulated_run(params, PERIODS * spreading.PROFILE_CYCLES)
    result = report.spread_jitter(params, loop, output, moduli, [], log=print)
    total, _ = loop.jitter()
    assert result["rj_spread_ps"] == pytest.approx(np.hypot(result["rj_spread_modulator_ps"],
                                                            result["rj_spread_random_ps"]))
    assert result["rj_spread_random_ps"] >= total * 1e12
    assert result["rj_spread_random_ps"] < 1.5 * total * 1e12


def test_spread_jitter_without_noise_leaves_the_total_out(monkeypatch):
    print("without a noise kind or the reset width the random and total figures are left out, and said so")
    monkeypatch.setattr(report, "JITTER_BAND_HZ", BAND)
    params = plan()
    loop = LinearLoop(params)
    _, output, moduli = spreading.modulated_run(params, PERIODS * spreading.PROFILE_CYCLES)
    lines = []
    result = report.spread_jitter(params, loop, output, moduli, ["vco_phase"], log=lines.append)
    bare = report.spread_jitter(corner_params.plan(), loop, output, moduli, [], log=lines.append)
    for figures in (result, bare):
        assert "rj_spread_ps" not in figures and "rj_spread_modulator_ps" in figures
    assert any("vco_phase" in line for line in lines) and any("pfd_reset_s" in line for line in lines)


def test_bench_requires_the_spread_figures():
    print("the model bench refuses a report without the spread and pump figures")
    text = (ROOT / "benches" / "model.py").read_text()
    for name in ("rj_spread_ps", "rj_spread_modulator_ps", "rj_spread_random_ps", "pump_gain_zero_ua",
                 "pump_current_ua"):
        assert f'"{name}"' in text


# charge per cycle from a pump record

def pulse_record(errors, current=50e-6, period=1 / F_REF, start=20e-9):
    """Current pulses of the given widths, one a period, with the reference edges and fb edges."""
    reference = start + period * np.arange(len(errors))
    feedback = reference + np.asarray(errors)
    t = np.arange(0, reference[-1] + period, 5e-12)
    wave = np.zeros_like(t)
    for ref, fb in zip(reference, feedback):
        sign = 1 if fb > ref else -1
        wave[(t >= min(ref, fb)) & (t < max(ref, fb))] = sign * current
    return t, wave, reference, feedback


def test_charge_curve_known_answer():
    print("pulses of 50 uA for 300, -100 and 50 ps give 15, -5 and 2.5 fC, sorted by error")
    t, wave, reference, feedback = pulse_record([300e-12, -100e-12, 50e-12])
    errors, charges = blocks.charge_curve(t, wave, reference, feedback, reference)
    assert np.allclose(errors, [-100e-12, 50e-12, 300e-12])
    assert np.allclose(charges, [-5e-15, 2.5e-15, 15e-15], rtol=0.02)


def test_charge_curve_swapped_edges_change_sign():
    print("swapped ref and fb edges give the charges of the other sign against the other error")
    t, wave, reference, feedback = pulse_record([300e-12, -100e-12, 50e-12])
    errors, _ = blocks.charge_curve(t, wave, feedback, reference, reference)
    assert np.allclose(errors, [-300e-12, -50e-12, 100e-12])


def test_charge_curve_missing_edge_or_record_fails():
    print("a missing edge, a doubled edge or a short record must fail")
    t, wave, reference, feedback = pulse_record([300e-12, -100e-12, 50e-12])
    with pytest.raises(SimulationError):
        blocks.charge_curve(t, wave, reference, feedback[:-1], reference)
    with pytest.raises(SimulationError):
        blocks.charge_curve(t, wave, np.sort(np.append(reference, reference[0] + 1e-9)), feedback, reference)
    with pytest.raises(SimulationError):
        blocks.charge_curve(t[: t.size // 2], wave[: t.size // 2], reference, feedback, reference)
    with pytest.raises(SimulationError):
        blocks.charge_curve(t, np.full_like(wave, np.nan), reference, feedback, reference)


def test_charge_rises_follow_the_errors():
    print("one comparison a reference period, the first ones aligned")
    reference, feedback = blocks.charge_rises()
    assert np.allclose(np.diff(reference), 1 / F_REF)
    assert np.allclose((feedback - reference)[blocks.CHARGE_ALIGNED:], blocks.CHARGE_ERRORS)
    assert np.all((feedback - reference)[: blocks.CHARGE_ALIGNED] == 0)


# loop variants

def test_slower_loop_halves_the_bandwidth_and_keeps_the_shape():
    print("time constants twice as long and a quarter of the pump current halve the crossover, margin kept")
    from model import study
    params = with_curve(plan())
    params["vco_pole_hz"] = 1e12
    slower = study.slower_loop(params)
    fast, slow = LinearLoop(dict(params, vco_pole_hz=None)), LinearLoop(dict(slower, vco_pole_hz=None))
    fast.sampling_delay = slow.sampling_delay = False
    assert slow.crossover_hz() == pytest.approx(fast.crossover_hz() / 2, rel=1e-3)
    assert slow.phase_margin_deg() == pytest.approx(fast.phase_margin_deg(), abs=0.1)
    assert slower["pump_charge"]["charge_c"][-1] == pytest.approx(params["pump_charge"]["charge_c"][-1] / 4)
    assert slower["filter"]["c1_f"] == params["filter"]["c1_f"]
    assert params["filter"]["r2_ohm"] == plan()["filter"]["r2_ohm"]


def test_current_for_bandwidth_and_quieter_oscillator():
    print("the pump current found for 1 MHz gives 1 MHz; the quieter oscillator is 3 dB down and nothing else")
    from model import study
    params = plan()
    current = study.current_for_bandwidth(params)
    found = LinearLoop(dict(params, icp_up_a=current, icp_dn_a=current)).bandwidth_hz()
    assert found == pytest.approx(1e6, rel=1e-3)
    curved = with_curve(params)
    set_up = study.set_bandwidth(curved)
    assert LinearLoop(set_up).bandwidth_hz() == pytest.approx(1e6, rel=1e-3)
    scale = set_up["icp_up_a"] / params["icp_up_a"]
    assert set_up["pump_charge"]["charge_c"][0] == pytest.approx(curved["pump_charge"]["charge_c"][0] * scale)
    quiet = study.quieter_oscillator(params)
    for before, after in zip(params["noise"], quiet["noise"]):
        ratio = np.asarray(after["psd"]) / np.asarray(before["psd"])
        assert np.allclose(ratio, 0.5012 if before["name"] == "oscillator" else 1.0, rtol=1e-3)
