"""Linear loop, noise transfers and jitter"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402
from model.linear import LinearLoop, integrated_jitter  # noqa: E402

# The plan's first-cut values stand in until the model bench commits corner files.
PLAN = corner_params.plan()


def second_order(icp_a=50e-6, r2_ohm=6.5e3):
    params = corner_params.plan()
    params["filter"].update(c2_f=1e-18, r3_ohm=1e-3, c3_f=1e-18, r2_ohm=r2_ohm)
    params["icp_up_a"] = params["icp_dn_a"] = icp_a
    params["vco_pole_hz"] = None
    return params


def constants(params):
    """Natural frequency in rad/s and damping of the second-order loop."""
    gain = params["icp_up_a"] * params["kvco_hz_per_v"] / params["n_integer"]
    capacitance = params["filter"]["c1_f"]
    natural = np.sqrt(gain / capacitance)
    return natural, gain * params["filter"]["r2_ohm"] / (2 * natural)


def closed_form(params, frequency):
    natural, damping = constants(params)
    s = 2j * np.pi * frequency
    return (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)


# second-order loop

def test_second_order_transfer_matches_the_closed_form():
    params = second_order()
    frequency = np.geomspace(1e4, 1e7, 60)
    found = LinearLoop(params, sampling_delay=False).closed_loop(frequency)
    expected = closed_form(params, frequency)
    worst = np.max(np.abs(found / expected - 1))
    print(f"largest relative difference {worst:.2e}, damping {constants(params)[1]:.3f}")
    assert worst < 1e-4

    # Double the current and the difference must show
    doubled = LinearLoop(second_order(icp_a=100e-6), sampling_delay=False).closed_loop(frequency)
    assert np.max(np.abs(doubled / expected - 1)) > 0.1


def test_second_order_crossover_margin_and_bandwidth():
    params = second_order()
    natural, damping = constants(params)
    rc = params["filter"]["r2_ohm"] * params["filter"]["c1_f"]
    a = natural ** 2
    crossover = np.sqrt((a ** 2 * rc ** 2 + np.sqrt(a ** 4 * rc ** 4 + 4 * a ** 2)) / 2)
    margin = np.degrees(np.arctan(crossover * rc))
    width = natural * np.sqrt(1 + 2 * damping ** 2 + np.sqrt((1 + 2 * damping ** 2) ** 2 + 1))

    loop = LinearLoop(params, sampling_delay=False)
    print(f"crossover {loop.crossover_hz():.1f} Hz against {crossover / 2 / np.pi:.1f} Hz, "
          f"margin {loop.phase_margin_deg():.3f} against {margin:.3f} deg, "
          f"bandwidth {loop.bandwidth_hz():.1f} against {width / 2 / np.pi:.1f} Hz")
    assert loop.crossover_hz() == pytest.approx(crossover / (2 * np.pi), rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth_hz() == pytest.approx(width / (2 * np.pi), rel=1e-4)

    # Take the half-period sampling delay off the margin
    delayed = LinearLoop(params)
    lost = 360 * delayed.crossover_hz() / (2 * params["f_ref_hz"])
    print(f"sampling delay costs {lost:.2f} deg")
    assert delayed.phase_margin_deg() == pytest.approx(margin - lost, abs=0.01)


def pole_margin(params, pole_hz):
    """Crossover and margin of the second-order loop behind one V-to-I pole, solved apart from the model."""
    natural, _ = constants(params)
    rc = params["filter"]["r2_ohm"] * params["filter"]["c1_f"]

    def gain(omega):
        return natural ** 2 * np.sqrt(1 + (omega * rc) ** 2) / omega ** 2 / np.sqrt(1 + (omega / (2 * np.pi * pole_hz)) ** 2)

    crossover = optimize.brentq(lambda omega: np.log(gain(omega)), 1e4, 1e9)
    margin = np.degrees(np.arctan(crossover * rc) - np.arctan(crossover / (2 * np.pi * pole_hz)))
    return crossover / (2 * np.pi), margin


def test_vco_pole_matches_the_closed_form():
    params = second_order()
    params["vco_pole_hz"] = 8e6
    crossover, margin = pole_margin(params, 8e6)
    loop = LinearLoop(params, sampling_delay=False)
    print(f"8 MHz pole: crossover {loop.crossover_hz() / 1e6:.4f} MHz against {crossover / 1e6:.4f}, "
          f"margin {loop.phase_margin_deg():.3f} against {margin:.3f} deg")
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)

    # Halve the pole and the margin must move
    params["vco_pole_hz"] = 4e6
    halved = LinearLoop(params, sampling_delay=False).phase_margin_deg()
    print(f"4 MHz pole: margin {halved:.3f} deg")
    assert margin - halved > 2
    assert halved == pytest.approx(pole_margin(params, 4e6)[1], abs=0.01)


def test_vco_pole_in_the_noise_transfer():
    loop = LinearLoop(PLAN)
    frequency = np.array([PLAN["vco_pole_hz"]])
    without = LinearLoop(dict(PLAN, vco_pole_hz=None))
    ratio = loop.output_psd("vctrl_voltage", frequency, np.ones(1)) / without.output_psd(
        "vctrl_voltage", frequency, np.ones(1))
    bias = loop.output_psd("vco_frequency", frequency, np.ones(1)) / without.output_psd(
        "vco_frequency", frequency, np.ones(1))
    print(f"at the pole the control noise is {ratio[0]:.3f} of its level without the pole, with the loop's own change")
    assert abs(np.abs(loop.vco_input(frequency)[0]) ** 2 - 0.5) < 1e-12
    assert 0.3 < ratio[0] < 0.7
    assert bias[0] == pytest.approx(np.abs(loop.error(frequency)[0]) ** 2 / np.abs(without.error(frequency)[0]) ** 2)


@pytest.mark.parametrize("value", [0, -8e6, "fast", float("nan")])
def test_garbled_vco_pole_fails(value):
    params = corner_params.plan()
    params["vco_pole_hz"] = value
    with pytest.raises(ValueError):
        LinearLoop(params)


def test_plan_loop_figures():
    loop = LinearLoop(PLAN)
    print(f"crossover {loop.crossover_hz() / 1e6:.3f} MHz, margin {loop.phase_margin_deg():.1f} deg, "
          f"bandwidth {loop.bandwidth_hz() / 1e6:.3f} MHz")
    assert 0.9e6 < loop.crossover_hz() < 1.2e6
    assert 45 < loop.phase_margin_deg() < 56

    # The V-to-I's 12 MHz pole costs about atan(1/12) at the crossover
    without = LinearLoop(dict(PLAN, vco_pole_hz=None)).phase_margin_deg()
    print(f"margin without the pole {without:.1f} deg")
    assert 3 < without - loop.phase_margin_deg() < 7
    assert loop.bandwidth_hz() < 3.75e6


# noise transfers

def test_transfers_at_the_band_edges():
    loop = LinearLoop(PLAN)
    n, icp = PLAN["n_integer"], PLAN["icp_up_a"]
    low, high = np.array([1e3]), np.array([30e6])
    ones = np.ones(1)
    assert loop.output_psd("vco_phase", high, ones)[0] == pytest.approx(1, rel=0.05)
    assert loop.output_psd("vco_phase", low, ones)[0] < 1e-4
    assert loop.output_psd("ref_phase", low, ones)[0] == pytest.approx(n ** 2, rel=1e-3)
    assert loop.output_psd("pump_current", low, ones)[0] == pytest.approx((2 * np.pi * n / icp) ** 2, rel=1e-3)
    assert loop.output_psd("vco_frequency", high, ones)[0] == pytest.approx(1 / 30e6 ** 2, rel=0.05)
    assert loop.output_psd("vctrl_voltage", high, ones)[0] == pytest.approx(
        (PLAN["kvco_hz_per_v"] / 30e6) ** 2 / (1 + (30e6 / PLAN["vco_pole_hz"]) ** 2), rel=0.05)
    with pytest.raises(ValueError):
        loop.output_psd("flicker", low, ones)


def test_resistor_transfers_divide_across_the_capacitors():
    loop = LinearLoop(PLAN)
    c1, c2, c3 = (PLAN["filter"][key] for key in ("c1_f", "c2_f", "c3_f"))
    transfer = loop.resistor_transfer(np.array([10.0]))
    print(f"R2 {abs(transfer['r2'][0]):.4f}, R3 {abs(transfer['r3'][0]):.4f} at 10 Hz")
    assert abs(transfer["r2"][0]) == pytest.approx(c1 / (c1 + c2 + c3), rel=1e-4)
    assert abs(transfer["r3"][0]) == pytest.approx((c1 + c2) / (c1 + c2 + c3), rel=1e-4)


# jitter

def test_flat_density_integrates_to_its_area():
    frequency = np.linspace(10e3, 18.75e6, 5000)
    density = np.full(frequency.size, 1e-12)
    expected = np.sqrt(1e-12 * (18.75e6 - 10e3)) / (2 * np.pi * 750e6)
    found = integrated_jitter(frequency, density, 750e6)
    print(f"{found * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-9)
    assert integrated_jitter(frequency, 4 * density, 750e6) == pytest.approx(2 * expected, rel=1e-9)


def test_plan_jitter_by_source():
    total, shares = LinearLoop(PLAN).jitter()
    print(f"total {total * 1e12:.2f} ps: " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in shares.items()))
    assert set(shares) == {"oscillator", "bias", "pump", "reference path", "filter resistors"}
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in shares.values())), rel=1e-12)
    assert 5e-12 < total < 15e-12


@pytest.mark.parametrize("call", [
    lambda: integrated_jitter([1.0, 2.0], [1.0], 750e6),
    lambda: integrated_jitter([2.0, 1.0], [1.0, 1.0], 750e6),
    lambda: integrated_jitter([1.0, 2.0], [1.0, np.nan], 750e6),
    lambda: integrated_jitter([1.0, 2.0], [1.0, -1.0], 750e6),
    lambda: integrated_jitter([1.0, 2.0], [1.0, 1.0], 0),
])
def test_garbled_jitter_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_noise_short_of_the_band_fails():
    params = corner_params.plan()
    params["noise"][0]["freq_hz"] = list(np.geomspace(1e5, 1e9, 61))
    with pytest.raises(ValueError):
        LinearLoop(params).jitter()


def test_missing_noise_kind_fails():
    params = corner_params.plan()
    params["noise"] = [entry for entry in params["noise"] if entry["kind"] != "pump_current"]
    with pytest.raises(ValueError, match="pump_current"):
        LinearLoop(params).jitter()


def test_unknown_noise_kind_fails():
    params = corner_params.plan()
    params["noise"][0]["kind"] = "phase"
    with pytest.raises(ValueError):
        LinearLoop(params)
