"""Calculations of the closed-loop bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

T_REF = loop.T_REF
T_VCO = T_REF / 20


def reference(cycles, start=100e-9):
    return start + T_REF * np.arange(cycles)


def grouped_errors(means, group=8, swing=2e-9):
    """Phase errors whose groups average to means, with a large alternating swing inside each group."""
    pattern = swing * np.array([1, -1] * (group // 2))
    return np.concatenate([mean + pattern for mean in means])


# Grouped lock error

def test_grouped_lock_error_removes_swing_within_groups():
    print("checking the grouped lock error on a 2 ns swing around 30 ps")
    ref = reference(40)
    errors = np.concatenate([np.zeros(8), grouped_errors([30e-12] * 4)])
    value = loop.grouped_lock_error(ref, ref + errors)
    assert value == pytest.approx(30e-12, abs=1e-15)


def test_grouped_lock_error_takes_magnitude_of_leading_feedback():
    ref = reference(40)
    errors = np.concatenate([np.zeros(8), grouped_errors([-30e-12] * 4)])
    assert loop.grouped_lock_error(ref, ref + errors) == pytest.approx(30e-12, abs=1e-15)


@pytest.mark.parametrize("means", [[10e-12, -40e-12, 20e-12, 5e-12], [5e-12, 20e-12, -40e-12, 10e-12]])
def test_grouped_lock_error_picks_worst_group_in_either_order(means):
    print(f"checking that the worst of {means} is found")
    ref = reference(40)
    errors = np.concatenate([np.zeros(8), grouped_errors(means)])
    assert loop.grouped_lock_error(ref, ref + errors) == pytest.approx(40e-12, abs=1e-15)


def test_grouped_lock_error_ignores_cycles_before_window():
    ref = reference(40)
    errors = np.concatenate([np.full(8, 5e-9), grouped_errors([20e-12] * 4, swing=0)])
    assert loop.grouped_lock_error(ref, ref + errors) == pytest.approx(20e-12, abs=1e-15)


def test_grouped_lock_error_rejects_bad_grouping():
    ref = reference(40)
    with pytest.raises(ValueError):
        loop.grouped_lock_error(ref, ref, cycles=30, group=8)


def test_grouped_lock_error_rejects_short_record():
    ref = reference(20)
    with pytest.raises(ValueError):
        loop.grouped_lock_error(ref, ref)


def test_grouped_lock_error_rejects_missing_feedback_edge():
    ref = reference(40)
    fb = np.delete(ref + 10e-12, 35)
    with pytest.raises(ValueError):
        loop.grouped_lock_error(ref, fb)


def test_grouped_lock_error_rejects_garbled_edges():
    ref = reference(40)
    fb = ref.copy()
    fb[20] = np.nan
    with pytest.raises(ValueError):
        loop.grouped_lock_error(ref, fb)


# Modulus log after the divide step

def write_log(path, moduli, start=10e-9):
    times = start + T_REF * np.arange(len(moduli))
    lines = ["# cycle time_ps p modulus"]
    lines += [f"{n + 1} {t * 1e12:.0f} {m - 16} {m}" for n, (t, m) in enumerate(zip(times, moduli))]
    path.write_text("\n".join(lines) + "\n")
    return times


def test_fractional_mean_starts_three_edges_after_the_step(tmp_path):
    print("checking the mean modulus of a known sequence after the step")
    sequence = [19, 21, 18, 22] * 20
    moduli = [20] * 10 + [20, 20] + sequence
    times = write_log(tmp_path / "modulus.log", moduli)
    mean, count = loop.fractional_mean(tmp_path / "modulus.log", times[9] + 1e-9)
    assert mean == pytest.approx(20.0)
    assert count == len(sequence)


def test_fractional_mean_sees_a_low_mean(tmp_path):
    sequence = [19, 20, 20, 19, 20, 20, 20, 20, 20, 19] * 8
    moduli = [20] * 10 + [20, 20] + sequence
    times = write_log(tmp_path / "modulus.log", moduli)
    mean, _ = loop.fractional_mean(tmp_path / "modulus.log", times[9] + 1e-9)
    assert mean == pytest.approx(19.7)


def test_fractional_mean_rejects_change_before_step(tmp_path):
    moduli = [20] * 5 + [21] + [20] * 4 + [19] * 40
    times = write_log(tmp_path / "modulus.log", moduli)
    with pytest.raises(loop.SimulationError):
        loop.fractional_mean(tmp_path / "modulus.log", times[9] + 1e-9)


def test_fractional_mean_rejects_short_log(tmp_path):
    moduli = [20] * 10 + [19] * 10
    times = write_log(tmp_path / "modulus.log", moduli)
    with pytest.raises(loop.SimulationError):
        loop.fractional_mean(tmp_path / "modulus.log", times[9] + 1e-9)


def test_fractional_mean_rejects_missing_and_garbled_logs(tmp_path):
    with pytest.raises((OSError, ValueError)):
        loop.fractional_mean(tmp_path / "absent.log", 0)
    (tmp_path / "modulus.log").write_text("# cycle time_ps p modulus\n1 100 4\n")
    with pytest.raises(ValueError):
        loop.fractional_mean(tmp_path / "modulus.log", 0)


# Count of output cycles in each feedback period

def output_edges(cycles, period=T_VCO, start=90e-9):
    return start + period * np.arange(cycles)


def test_count_errors_none_for_division_by_20():
    print("checking the cycle count of a clean division by 20")
    clock = output_edges(230)
    fb = clock[5:220:20] + 0.3e-9
    assert loop.count_errors(fb, clock) == 0


def test_count_errors_finds_a_short_and_a_long_period():
    clock = output_edges(260)
    fb = np.concatenate([clock[5:105:20], [clock[104], clock[125]], clock[145:245:20]]) + 0.3e-9
    assert loop.count_errors(fb, clock) == 2


def test_count_errors_finds_division_by_21():
    clock = output_edges(260)
    fb = clock[5:240:21] + 0.3e-9
    assert loop.count_errors(fb, clock) == len(fb) - 1


def test_count_errors_skips_feedback_edges_outside_the_output_record():
    clock = output_edges(230)
    fb = np.concatenate([[clock[0] - 5e-9], clock[5:220:20] + 0.3e-9])
    assert loop.count_errors(fb, clock) == 0


def test_count_errors_rejects_record_that_misses_the_feedback():
    clock = output_edges(100)
    fb = np.array([clock[50], clock[99] + 1e-9])
    with pytest.raises(ValueError):
        loop.count_errors(fb, clock)


# Sign of the pump's correction

def pumped(errors, sign, size=1e-3):
    """A vcp record that steps by sign * size * error / 100 ps just after each reference edge."""
    ref = reference(len(errors))
    t = np.linspace(ref[0] - 5e-9, ref[-1] + 10e-9, 20000)
    vcp = 0.8 + np.zeros_like(t)
    for edge, error in zip(ref, errors):
        vcp += sign * size * error / 100e-12 * (t > edge + abs(error) + 0.3e-9)
    return ref, ref + np.asarray(errors), t, vcp


def test_correction_sign_right_for_lagging_feedback():
    print("checking the correction sign on a pump that raises vcp while fb lags")
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12, 40e-12], +1)
    assert loop.correction_sign(ref, fb, t, vcp) == 1


def test_correction_sign_wrong_when_pump_is_swapped():
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12, 40e-12], -1)
    assert loop.correction_sign(ref, fb, t, vcp) == -1


def test_correction_sign_right_for_leading_feedback():
    ref, fb, t, vcp = pumped([-100e-12, -80e-12, -60e-12], +1)
    assert loop.correction_sign(ref, fb, t, vcp) == 1


def test_correction_sign_rejects_a_still_pump():
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12], 0)
    with pytest.raises(ValueError):
        loop.correction_sign(ref, fb, t, vcp)


def test_correction_sign_rejects_garbled_record():
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12], +1)
    vcp[100] = np.nan
    with pytest.raises(ValueError):
        loop.correction_sign(ref, fb, t, vcp)


# Top level with stand-ins

def test_top_swaps_named_blocks_only():
    text, name = loop.top(("vco", "mmd"), {"f0": 7.5e8, "kvco": 2e8})
    assert name == "sscg_mixed"
    assert ".subckt sscg_mixed" in text and ".ends sscg_mixed" in text
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["Xvco"].split()[-3:] == ["vco_beh", "f0=7.5e+08", "kvco=2e+08"]
    assert lines["Xmmd"].endswith(" mmd_beh")
    assert lines["Xcp"].endswith(" cp")


def test_top_unchanged_without_stand_ins():
    assert loop.top(()) == ("", "sscg")


def test_top_rejects_unknown_block():
    with pytest.raises(loop.SimulationError):
        loop.top(("pll",))


# Behavioural divider used in the settling run

DIVIDER_DECK = """behavioural divider count
.include "{path}"
vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0 50p 50p 617p 1.334n)
vp0 p0 0 {p0}
vp1 p1 0 {p1}
vp2 p2 0 {p2}
vp3 p3 0 {p3}
x1 vdd 0 in p0 p1 p2 p3 fb mmd_beh
.control
tran 5p 300n
set wr_singlescale
set numdgt=15
wrdata {out} v(fb)
quit
.endc
.end
"""


@pytest.mark.parametrize("modulus", [16, 21, 31])
def test_behavioural_divider_counts_16_plus_p(tmp_path, modulus):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print(f"checking the behavioural divider at modulus {modulus}")
    p = modulus - 16
    bits = {f"p{bit}": 1.8 * (p >> bit & 1) for bit in range(4)}
    out = tmp_path / "fb.dat"
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER_DECK.format(path=loop.BEHAVIOURAL / "mmd.sp", out=out, **bits))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-500:]
    data = np.loadtxt(out)
    edges = loop.measure.crossings(data[:, 0], data[:, 1], 0.9, "rise")
    periods = np.diff(edges[1:]) / 1.334e-9
    assert periods.size >= 3
    assert np.allclose(periods, modulus, atol=0.01)


# Time interval error about the check run's slow trajectory

def check_edges(ripple, curvature=2e-15, count=200):
    """Output edges with a slow quadratic phase and a ripple at the reference rate, 20 edges a cycle."""
    index = np.arange(count)
    return (1e-8 + T_VCO * index + curvature * index**2
            + ripple * np.sin(2 * np.pi * index / 20))


def test_detrended_tie_keeps_reference_ripple():
    print("checking the detrended TIE on a 10 ps peak-to-peak ripple under a slow phase bend")
    edges = check_edges(5e-12)
    assert loop.detrended_tie_pp(edges) == pytest.approx(10e-12, rel=0.1)
    assert loop.measure.tie_pp(edges) > 20e-12


def test_detrended_tie_sees_twice_the_ripple():
    assert loop.detrended_tie_pp(check_edges(10e-12)) == pytest.approx(20e-12, rel=0.1)


def test_detrended_tie_rejects_short_and_garbled_records():
    with pytest.raises(ValueError):
        loop.detrended_tie_pp(check_edges(5e-12)[:5])
    edges = check_edges(5e-12)
    edges[50] = np.nan
    with pytest.raises(ValueError):
        loop.detrended_tie_pp(edges)
    with pytest.raises(ValueError):
        loop.detrended_tie_pp(edges[::-1])
