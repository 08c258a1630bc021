"""Event-driven plant against closed forms"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402
from model.plant import LoopPlant  # noqa: E402

# The plan's first-cut values stand in until the model bench commits corner files.
PLAN = corner_params.plan()
F_REF = PLAN["f_ref_hz"]
T_REF = 1 / F_REF


def second_order(r2_ohm=13e3, icp_a=12.5e-6):
    """Plan parameters with C2 and C3 made negligible and straight bands, so the loop is second order.

    A quarter of the plan's current keeps the natural frequency near 4.5% of the reference's, where the
    sampled loop is within about 2% of the continuous closed form.
    """
    params = corner_params.plan()
    params["filter"].update(c2_f=1e-16, r3_ohm=1.0, c3_f=1e-16, r2_ohm=r2_ohm)
    params["icp_up_a"] = params["icp_dn_a"] = icp_a
    params["vco_pole_hz"] = None
    grid = np.asarray(params["band_table"]["vctrl_v"])
    rows = np.asarray(params["band_table"]["freq_hz"])
    centre = np.interp(0.85, grid, rows[17])
    rows[:] = rows[:, [8]] + params["kvco_hz_per_v"] * (grid - 0.85)
    rows[17] = centre + params["kvco_hz_per_v"] * (grid - 0.85)
    params["band_table"]["freq_hz"] = rows.tolist()
    return params


def closed_form_error(params, times, step_s):
    """fb minus ref after the reference is delayed by step_s, from the continuous-time loop."""
    loop_filter = params["filter"]
    gain = params["kvco_hz_per_v"] * params["icp_up_a"] / params["n_integer"]
    natural = np.sqrt(gain / (loop_filter["c1_f"] + loop_filter["c2_f"]))
    damping = gain * loop_filter["r2_ohm"] / (2 * natural)
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * times)
    return -step_s * decay * (np.cos(damped * times) - damping * natural / damped * np.sin(damped * times))


def step_errors(params, step_s=1e-9, at_cycle=20, cycles=400):
    plant = LoopPlant(params, start="lock")
    plant.step_reference_delay(at_cycle, step_s)
    plant.run((at_cycle + cycles) * T_REF)
    times, errors = np.array(plant.errors).T
    after = times > at_cycle * T_REF
    return times[after] - plant.reference_time(at_cycle), errors[after]


# filter solution

def test_modes_match_the_matrix_exponential():
    plant = LoopPlant(PLAN, start="zero")
    voltages = np.array([0.3, 0.9, 0.6, 0.45])
    z = plant._to_modes(voltages)
    current = 37e-6
    for span in (1e-10, 3e-9, 4e-8):
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = plant.matrix
        augmented[:4, 4] = plant.input * current
        expected = (linalg.expm(augmented * span) @ np.append(voltages, 1.0))[:4]
        found = plant._out @ plant._modes_after(z, current, span)[0]
        print(f"span {span:.1e} s: {found} against {expected}")
        assert np.allclose(found, expected, rtol=1e-9, atol=1e-12)


def test_vco_pole_follows_vctrl():
    params = corner_params.plan()
    plant = LoopPlant(params, start="zero")
    z = plant._to_modes(np.array([0.9, 0.9, 0.9, 0.5]))
    rate = 2 * np.pi * params["vco_pole_hz"]
    for span in (5e-9, 20e-9, 80e-9):
        plant._z = plant._modes_after(z, 0.0, span)[0]
        expected = 0.9 - 0.4 * np.exp(-rate * span)
        print(f"{span * 1e9:.0f} ns: V-to-I control {plant.control:.6f} V against {expected:.6f} V, vctrl {plant.vctrl:.6f} V")
        assert plant.control == pytest.approx(expected, abs=1e-9)
        assert plant.vctrl == pytest.approx(0.9, abs=1e-12)

    # A pole twice as fast must not pass
    params["vco_pole_hz"] *= 2
    faster = LoopPlant(params, start="zero")
    faster._z = faster._modes_after(faster._to_modes(np.array([0.9, 0.9, 0.9, 0.5])), 0.0, 20e-9)[0]
    assert abs(faster.control - (0.9 - 0.4 * np.exp(-rate * 20e-9))) > 0.01


def test_charge_is_conserved_through_the_filter():
    plant = LoopPlant(PLAN, start="zero")
    capacitance = np.array([PLAN["filter"][key] for key in ("c1_f", "c2_f", "c3_f")])
    z = plant._modes_after(plant._z, 50e-6, 5e-9)[0]
    charge = capacitance @ (plant._out @ z)[:3]
    print(f"charge {charge:.4e} C against {50e-6 * 5e-9:.4e} C")
    assert charge == pytest.approx(50e-6 * 5e-9, rel=1e-9)


# loop behaviour

def test_second_order_step_matches_the_closed_form():
    params = second_order()
    times, errors = step_errors(params)
    expected = closed_form_error(params, times, 1e-9)
    worst = np.max(np.abs(errors - expected)) / 1e-9
    print(f"largest difference from the closed form: {100 * worst:.2f}% of the step")
    assert worst < 0.03
    assert errors[0] == pytest.approx(-1e-9, rel=0.01)


def test_closed_form_catches_a_doubled_pump_current():
    times, errors = step_errors(second_order(icp_a=25e-6))
    expected = closed_form_error(second_order(), times, 1e-9)
    worst = np.max(np.abs(errors - expected)) / 1e-9
    print(f"doubled current differs by {100 * worst:.1f}% of the step")
    assert worst > 0.1


def test_lock_from_one_nanosecond():
    plant = LoopPlant(PLAN, start="lock", ref_delay_s=1e-9)
    plant.run(300 * T_REF)
    errors = np.array(plant.errors)[:, 1]
    print(f"first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.4f} ps")
    assert errors[0] == pytest.approx(-1e-9, rel=1e-6)
    assert abs(errors[-1]) < 1e-13
    assert np.all(np.abs(errors[-100:]) < 1e-12)


def test_feedback_period_is_twenty_oscillator_periods_in_lock():
    plant = LoopPlant(PLAN, start="lock", ref_delay_s=0.3e-9)
    plant.run(300 * T_REF)
    period = np.diff(plant.fb_edges[-5:])
    print(f"fb period {period[-1] * 1e9:.6f} ns at {plant.frequency_hz / 1e6:.6f} MHz")
    assert np.allclose(period, 20 / plant.frequency_hz, rtol=1e-9)
    assert np.allclose(period, T_REF, rtol=1e-9)


def test_up_current_raises_vctrl():
    plant = LoopPlant(PLAN, start="lock", ref_delay_s=-1e-9)
    start = plant.vctrl
    plant.advance(1.5 * T_REF)
    print(f"vctrl {start:.4f} V to {plant.vctrl:.4f} V with fb late")
    shared = 50e-6 * 1e-9 / sum(PLAN["filter"][key] for key in ("c1_f", "c2_f", "c3_f"))
    assert plant.vctrl - start == pytest.approx(shared, rel=0.2)
    assert plant.phase_error_s == pytest.approx(1e-9, rel=1e-6)


# controls

def test_modulus_is_latched_at_the_feedback_edge():
    plant = LoopPlant(PLAN, start="lock")
    plant.set_controls(loop_en=False)
    first = plant.advance(1e-6)
    plant.set_controls(modulus=23)
    second = plant.advance(1e-6)
    plant.set_controls(modulus=17)
    third = plant.advance(1e-6)
    period = 1 / plant.frequency_hz
    print(f"counts {first / period:.6f}, {(second - first) / period:.6f}, {(third - second) / period:.6f}")
    assert first == pytest.approx(20 * period, rel=1e-9)
    assert second - first == pytest.approx(23 * period, rel=1e-9)
    assert third - second == pytest.approx(17 * period, rel=1e-9)


def test_preset_holds_vmid_against_a_fast_feedback():
    plant = LoopPlant(PLAN, start="zero")
    plant.set_controls(band=10, preset=True, loop_en=True)
    plant.run(64 * T_REF)
    print(f"vctrl {plant.vctrl:.6f} V after 64 cycles of preset, fb {plant.frequency_hz / 20e6:.2f} MHz")
    assert plant.vctrl == pytest.approx(PLAN["vmid_v"], abs=1e-12)
    plant.set_controls(preset=False)
    plant.run(70 * T_REF)
    print(f"vctrl {plant.vctrl:.3f} V six cycles after release")
    assert plant.vctrl < PLAN["vmid_v"] - 0.01


def test_zero_start_clips_to_the_control_range():
    plant = LoopPlant(PLAN, start="zero")
    plant.set_controls(loop_en=False, band=17)
    low = PLAN["band_table"]["freq_hz"][17][0]
    print(f"{plant.frequency_hz / 1e6:.3f} MHz at 0 V, table low end {low / 1e6:.3f} MHz")
    assert plant.vctrl == 0.0
    assert plant.frequency_hz == pytest.approx(low, rel=1e-12)


def test_band_change_moves_the_frequency():
    plant = LoopPlant(PLAN, start="lock")
    plant.set_controls(band=16)
    higher = plant.frequency_hz
    plant.set_controls(band=18)
    lower = plant.frequency_hz
    print(f"band 16 {higher / 1e6:.2f} MHz, band 18 {lower / 1e6:.2f} MHz")
    assert higher > 750e6 > lower


def test_settling_term_starts_when_settle_falls():
    params = corner_params.plan()
    params["settling"] = {"start_error_pct": 0.5, "drift_ppm_per_us": 20.0, "tau_s": 100e-9}
    plant = LoopPlant(params, start="lock")
    plant.set_controls(loop_en=False, settle=True)
    plant.run(1e-6)
    assert plant.frequency_hz == pytest.approx(750e6, rel=1e-9)
    plant.set_controls(settle=False)
    assert plant.frequency_hz == pytest.approx(750e6 * 1.005, rel=1e-9)
    plant.run(2e-6)
    expected = 0.005 * np.exp(-10) + 20e-6
    print(f"error 1 us after settle fell: {(plant.frequency_hz / 750e6 - 1) * 1e6:.2f} ppm")
    assert plant.frequency_hz / 750e6 - 1 == pytest.approx(expected, rel=1e-6)


def test_settling_offset_builds_up_where_its_rise_is_given():
    params = corner_params.plan()
    params["settling"] = {"start_error_pct": -0.4, "drift_ppm_per_us": 0.0, "tau_s": 20e-6, "offset_rise_s": 20e-9}
    plant = LoopPlant(params, start="lock")
    plant.set_controls(loop_en=False, settle=True)
    plant.set_controls(settle=False)
    assert plant.frequency_hz == pytest.approx(750e6, rel=1e-12)
    plant.advance(20e-9)
    expected = -0.004 * (1 - np.exp(-1)) * np.exp(-1e-3)
    print(f"error one rise time after settle fell: {(plant.frequency_hz / 750e6 - 1) * 1e6:.1f} ppm")
    assert plant.frequency_hz / 750e6 - 1 == pytest.approx(expected, rel=1e-6)


def test_bias_off_stops_the_oscillator():
    plant = LoopPlant(PLAN, start="lock")
    plant.set_controls(bias_en=False)
    assert plant.frequency_hz == 0.0
    assert plant.advance(1e-6) is None
    assert plant.fb_edges == []


def test_reference_delay_step_moves_later_edges():
    plant = LoopPlant(PLAN, start="lock", ref_delay_s=0.2e-9)
    plant.step_reference_delay(5, 1e-9)
    plant.set_controls(loop_en=False)
    plant.run(7.5 * T_REF)
    edges = np.array(plant.ref_edges)
    print(f"reference edges {edges * 1e9}")
    assert edges[3] == pytest.approx(4 * T_REF + 0.2e-9, rel=1e-12)
    assert edges[4] == pytest.approx(5 * T_REF + 1.2e-9, rel=1e-12)


def test_pfd_reset_delay_adds_mismatch_current():
    params = corner_params.plan()
    params["icp_dn_a"] = 0.95 * params["icp_up_a"]
    plant = LoopPlant(params, start="lock", pfd_reset_s=250e-12)
    plant.run(600 * T_REF)
    expected = -0.05 * 250e-12 / 0.95
    print(f"static phase error {plant.phase_error_s * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert plant.phase_error_s == pytest.approx(expected, rel=0.02)


# bad input

def test_missing_key_fails():
    params = corner_params.plan()
    del params["icp_dn_a"]
    with pytest.raises(KeyError):
        LoopPlant(params)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", "f_ref_hz": 37.5e6,')
    with pytest.raises(ValueError):
        LoopPlant(path)
    with pytest.raises(FileNotFoundError):
        LoopPlant(tmp_path / "missing.json")


def test_ragged_band_table_fails(tmp_path):
    params = json.loads(json.dumps(corner_params.plan()))
    params["band_table"]["freq_hz"][3] = params["band_table"]["freq_hz"][3][:-1]
    with pytest.raises(ValueError):
        LoopPlant(params)


def test_bad_controls_fail():
    plant = LoopPlant(PLAN)
    with pytest.raises(ValueError):
        plant.set_controls(band=40)
    with pytest.raises(ValueError):
        plant.set_controls(modulus=19.5)
    plant.run(2e-7)
    with pytest.raises(ValueError):
        plant.advance(1e-7)
    with pytest.raises(ValueError):
        plant.step_reference_delay(2, 1e-9)
