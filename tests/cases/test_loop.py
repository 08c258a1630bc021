"""Calculations of the closed-loop bench"""

import re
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


def test_correction_sign_ignores_the_charge_of_every_cycle():
    print("checking the correction sign when every cycle adds a large step of its own")
    ref, fb, t, vcp = pumped([50e-12, 45e-12, 40e-12, 35e-12], +1)
    ramp = np.interp(t, ref + 0.5e-9, 3e-3 * np.arange(ref.size))
    assert loop.correction_sign(ref, fb, t, vcp + ramp) == 1
    assert loop.correction_sign(ref, fb, t, 1.6 - vcp + ramp) == -1


def test_correction_sign_rejects_errors_that_do_not_vary():
    ref, fb, t, vcp = pumped([30e-12, 30e-12, 30e-12], +1)
    with pytest.raises(ValueError):
        loop.correction_sign(ref, fb, t, vcp)


def test_correction_sign_rejects_a_still_pump():
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12], 0)
    with pytest.raises(ValueError):
        loop.correction_sign(ref, fb, t, vcp)


def test_correction_sign_rejects_garbled_record():
    ref, fb, t, vcp = pumped([100e-12, 80e-12, 60e-12], +1)
    vcp[100] = np.nan
    with pytest.raises(ValueError):
        loop.correction_sign(ref, fb, t, vcp)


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


# Deterministic jitter in lock

def locked_edges(ripple=5e-12, cycles=12, period=T_VCO, curvature=0.0, start=200e-9):
    """Output edges, 20 a reference cycle, with a ripple that repeats every reference cycle."""
    index = np.arange(cycles * 20 + 5)
    pattern = ripple * np.sin(2 * np.pi * index / 20)
    return start + period * index + pattern + curvature * index**2


def test_locked_jitter_measures_reference_ripple():
    print("checking the jitter of a 10 ps peak-to-peak ripple at the reference rate")
    jitter, trend = loop.locked_jitter(locked_edges(), 199e-9, 10)
    assert jitter == pytest.approx(10e-12, rel=0.05)
    assert trend < 0.1e-12


def test_locked_jitter_sees_twice_the_ripple():
    jitter, _ = loop.locked_jitter(locked_edges(ripple=10e-12), 199e-9, 10)
    assert jitter == pytest.approx(20e-12, rel=0.05)


def test_locked_jitter_removes_a_straight_line():
    print("checking that a 0.1% frequency offset is taken out as a straight line")
    jitter, trend = loop.locked_jitter(locked_edges(period=T_VCO * 1.001), 199e-9, 10)
    assert jitter == pytest.approx(10e-12, rel=0.05)
    assert trend < 0.1e-12


def test_locked_jitter_keeps_a_curve_and_shows_its_trend():
    print("checking that a slow bend of about 20 ps is not hidden")
    edges = locked_edges(curvature=1e-15)
    jitter, trend = loop.locked_jitter(edges, 199e-9, 10)
    bend = 1e-15 * 200**2 / 4
    assert jitter > 10e-12 + 0.5 * bend
    assert 0.7 * bend < trend < 1.1 * bend


def test_locked_jitter_counts_from_the_start_given():
    edges = locked_edges()
    edges[:20] += np.linspace(0, 50e-12, 20)
    jitter, _ = loop.locked_jitter(edges, edges[20] - 1e-12, 10)
    assert jitter == pytest.approx(10e-12, rel=0.05)
    later, _ = loop.locked_jitter(edges, 199e-9, 10)
    assert later > 30e-12


def test_locked_jitter_rejects_short_and_garbled_records():
    edges = locked_edges(cycles=6)
    with pytest.raises(ValueError):
        loop.locked_jitter(edges, 199e-9, 10)
    edges = locked_edges()
    edges[50] = np.nan
    with pytest.raises(ValueError):
        loop.locked_jitter(edges, 199e-9, 10)
    with pytest.raises(ValueError):
        loop.locked_jitter(locked_edges()[::-1], 199e-9, 10)
    with pytest.raises(ValueError):
        loop.locked_jitter(locked_edges(), 199e-9, 1)


# Both edges at the pin

def falling_edges(rises, step=0.0, at=None, period=T_VCO):
    """Falling edges half a period after the rises, moved by step from the edge at index at on."""
    falls = np.asarray(rises) + period / 2
    if at is not None:
        falls[at:] += step
    return falls


def test_output_jitter_reads_a_step_on_the_falling_edge():
    print("checking a 4 ps step of the falling edges with clean rising edges")
    rises = locked_edges(ripple=0.0)
    worst, rise, fall = loop.output_jitter(rises, falling_edges(rises, 4e-12, 100), 199e-9, 10)
    assert rise < 0.01e-12
    assert fall == pytest.approx(4e-12, rel=0.15)
    assert worst == fall


def test_output_jitter_takes_the_worse_edge_in_either_order():
    print("checking that the worst of the two edges is printed whichever edge it is")
    rises, clean = locked_edges(ripple=3e-12), locked_edges(ripple=0.0)
    worst, rise, fall = loop.output_jitter(rises, falling_edges(clean), 199e-9, 10)
    assert rise == pytest.approx(6e-12, rel=0.05)
    assert fall < 0.01e-12
    assert worst == rise
    worst, rise, fall = loop.output_jitter(clean, falling_edges(rises), 199e-9, 10)
    assert fall == pytest.approx(6e-12, rel=0.05)
    assert rise < 0.01e-12
    assert worst == fall


def test_output_jitter_doubles_with_the_step():
    rises = locked_edges(ripple=0.0)
    worst, _, _ = loop.output_jitter(rises, falling_edges(rises, 8e-12, 100), 199e-9, 10)
    assert worst == pytest.approx(8e-12, rel=0.15)


def test_output_jitter_rejects_missing_and_short_edges():
    rises = locked_edges()
    with pytest.raises(ValueError):
        loop.output_jitter(rises, [], 199e-9, 10)
    with pytest.raises(ValueError):
        loop.output_jitter([], falling_edges(rises), 199e-9, 10)
    with pytest.raises(ValueError):
        loop.output_jitter(rises, falling_edges(rises)[:150], 199e-9, 10)


def test_gate_line_settled_reads_the_drift_under_the_ripple():
    print("checking that 0.5 mV of drift over 20 ns reads as such under 2 mV of 750 MHz ripple")
    t = np.linspace(0, 200e-9, 40001)
    ripple = 1e-3 * np.sin(2 * np.pi * 750e6 * t)
    moved = loop.blocks.gate_line_settled(t, 0.9 + ripple - 25e3 * t, 200e-9)
    assert moved == pytest.approx(0.5e-3, rel=0.05)
    assert loop.blocks.gate_line_settled(t, 0.9 + ripple + 25e3 * t, 200e-9) == pytest.approx(0.5e-3, rel=0.05)


def test_gate_line_settled_fails_a_line_still_moving():
    print("checking that a gate line still falling 2 mV over the last 20 ns fails")
    t = np.linspace(0, 200e-9, 40001)
    with pytest.raises(ValueError, match="not settled"):
        loop.blocks.gate_line_settled(t, 0.9 - 1e5 * t, 200e-9)
    with pytest.raises(ValueError, match="not settled"):
        loop.blocks.gate_line_settled(t, 0.9 + 1e5 * t, 200e-9)


def test_gate_line_settled_rejects_short_and_garbled_records():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError):
        loop.blocks.gate_line_settled(t[t > 190e-9], np.full((t > 190e-9).sum(), 0.9), 200e-9)
    gate = np.full(t.size, 0.9)
    gate[1990] = np.nan
    with pytest.raises(ValueError):
        loop.blocks.gate_line_settled(t, gate, 200e-9)
    with pytest.raises(ValueError):
        loop.blocks.gate_line_settled([], [], 200e-9)


def test_tracking_sources_cross_the_worst_carry_and_turn_the_side():
    sources = loop.tracking_sources(1.8)
    print(sources["sources"])
    assert sources["nodes"]["side"] == "side_source"
    assert "Vside_source side_source 0 pulse(1.8000 0.0000 1 " in sources["sources"]
    assert "Vt5_source t5_source 0 pulse(1.8000 0.0000 1 " in sources["sources"]
    for bit in range(5):
        assert f"alter @vt{bit}_source[pulse] = [ 0.0000 1.8000 $&decision " in sources["alters"]


# Phase error of every reference cycle

def test_cycle_errors_marks_a_missing_feedback_edge():
    print("checking the per-cycle phase errors with one feedback edge missing")
    ref = reference(10)
    fb = np.delete(ref + np.linspace(100e-12, -80e-12, 10), 4)
    errors = loop.cycle_errors(ref, fb)
    assert np.isnan(errors[4])
    assert errors[0] == pytest.approx(100e-12, abs=1e-15)
    assert errors[9] == pytest.approx(-80e-12, abs=1e-15)


# Settling run's top level

FIT = {"f0": 7.5e8, "kvco": 2e8, "kquad": 0.0, "v0": 0.85, "fstep": 0.0, "code0": 13}


def test_settling_top_joins_oscillator_and_divider():
    print("checking the settling run's top level")
    text, name = loop.settling_top(FIT, driven_fb=True)
    assert name == "sscg_settling"
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.split() and line.split()[0].startswith(("X", "R"))}
    assert "Xvco" not in lines and "Xmmd" not in lines and "Xdcc" not in lines and "Xoutbuf" not in lines
    accumulator = lines["Xvcodiv"]
    assert accumulator[1:4] == ["vdd", "vss", "vctrl"]
    assert accumulator[12:17] == ["p0", "p1", "p2", "p3", "fb_accumulator"]
    assert accumulator[17] == "vcodiv_beh"
    assert "kvco=200000000" in accumulator
    assert lines["Xfb_first"][1] == "fb_accumulator" and lines["Xfb_first"][-2] == lines["Xfb_last"][1]
    assert lines["Xfb_last"][-2:] == ["fb", loop.FB_INVERTER]
    assert lines["Xpfdcp"][-1] == "pfdcp"


def test_settling_top_drives_the_pfd_from_the_accumulator_unless_asked():
    text, _ = loop.settling_top(FIT)
    accumulator = next(line.split() for line in text.splitlines() if line.startswith("Xvcodiv"))
    assert accumulator[16] == "fb" and "sharpness" not in " ".join(accumulator)
    assert "Xfb_last" not in text


def test_subckt_ports_reads_continuations(tmp_path):
    path = tmp_path / "block.sp"
    path.write_text(".subckt block a b\n+ c d w=1\nR1 a b 1k\n.ends block\n")
    assert loop.subckt_ports(path, "block") == ["a", "b", "c", "d"]
    with pytest.raises(loop.SimulationError):
        loop.subckt_ports(path, "other")


# Phase accumulator used in the settling run

ACCUMULATOR_DECK = """phase accumulator count
.include "{path}"
vdd vdd 0 1.8
vc vctrl 0 0.85
vp0 p0 0 {p0}
vp1 p1 0 {p1}
vp2 p2 0 {p2}
vp3 p3 0 {p3}
x1 vdd 0 vctrl 0 0 0 0 0 ib 0 0 p0 p1 p2 p3 fb vcodiv_beh f0=750e6 code0=0
.options method=trap
.control
tran {step} 300n 0 {step}
set wr_singlescale
set numdgt=15
wrdata {out} v(x1.phase)
quit
.endc
.end
"""


@pytest.mark.parametrize("modulus", [16, 20, 23, 31])
def test_accumulator_counts_16_plus_p_at_the_settling_step(tmp_path, modulus):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    step = f"{loop.SETTLING_STEP * 1e12:.0f}p"
    print(f"checking the phase accumulator at modulus {modulus} with {step} steps")
    p = modulus - 16
    bits = {f"p{bit}": 1.8 * (p >> bit & 1) for bit in range(4)}
    out = tmp_path / "phase.dat"
    deck = tmp_path / "accumulator.sp"
    deck.write_text(ACCUMULATOR_DECK.format(path=loop.BEHAVIOURAL / "vcodiv.sp", out=out, step=step, **bits))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-500:]
    data = np.loadtxt(out)
    phase = data[:, 1] + loop.ACCUMULATOR_START
    rises = np.interp(np.arange(2, phase[-1] - 1, 2), phase, data[:, 0])
    cycles = np.diff(rises) * 750e6
    assert cycles.size >= 3
    assert np.allclose(cycles, modulus, atol=0.003)


POLE_DECK = """phase accumulator lag
.include "{path}"
vdd vdd 0 1.8
vc vctrl 0 pwl(0 0.85 20n 0.85 20.01n 0.95)
x1 vdd 0 vctrl 0 0 0 0 0 ib 0 0 0 0 0 0 fb vcodiv_beh f0=750e6 kvco=200e6 code0=0 fpole={pole}
.options method=trap
.control
tran 50p 160n 0 50p
set wr_singlescale
set numdgt=15
wrdata {out} v(x1.freq)
quit
.endc
.end
"""


@pytest.mark.parametrize("pole", [4e6, 12e6])
def test_accumulator_follows_a_control_step_through_the_pole(tmp_path, pole):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print(f"checking the accumulator's frequency after a 0.1 V control step with its pole at {pole / 1e6:g} MHz")
    out = tmp_path / "freq.dat"
    deck = tmp_path / "lag.sp"
    deck.write_text(POLE_DECK.format(path=loop.BEHAVIOURAL / "vcodiv.sp", out=out, pole=pole))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-500:]
    data = np.loadtxt(out)
    tau = 1 / (2 * np.pi * pole)
    for elapsed in (0.5 * tau, tau, 3 * tau):
        found = np.interp(20.01e-9 + elapsed, data[:, 0], data[:, 1]) * 1e9
        expected = 750e6 + 20e6 * (1 - np.exp(-elapsed / tau))
        assert abs(found - expected) < 0.2e6, (elapsed, found, expected)


# Moduli handed to the model

def test_logged_moduli_start_at_the_first_compared_edge(tmp_path):
    print("checking that the logged moduli are taken from the first compared fb edge")
    moduli = [20, 20, 20, 19, 21, 18]
    times = write_log(tmp_path / "modulus.log", moduli, start=0.4e-9)
    found = loop.logged_moduli(tmp_path / "modulus.log", times[1] - 0.3e-9)
    assert list(found) == moduli[1:]


def test_logged_moduli_reject_a_log_without_the_edge(tmp_path):
    times = write_log(tmp_path / "modulus.log", [20] * 6, start=0.4e-9)
    with pytest.raises(loop.SimulationError):
        loop.logged_moduli(tmp_path / "modulus.log", times[-1] + 5e-9)
    with pytest.raises(loop.SimulationError):
        loop.logged_moduli(tmp_path / "modulus.log", times[2] - 10e-9)
    (tmp_path / "garbled.log").write_text("# cycle time_ps p modulus\n1 100 4 21\n")
    with pytest.raises(ValueError):
        loop.logged_moduli(tmp_path / "garbled.log", 0.1e-9)


# Asymptote of a settling start

def test_settled_value_of_an_exponential():
    print("checking the extrapolated level of an exponential settling to 1.3 V")
    means = [1.3 - 0.4 * np.exp(-k * 20e-9 / 40e-9) for k in range(3)]
    assert loop.settled_value(means) == pytest.approx(1.3, abs=1e-9)
    falling = [1.3 + 0.4 * np.exp(-k * 0.5) for k in range(3)]
    assert loop.settled_value(falling) == pytest.approx(1.3, abs=1e-9)


def test_settled_value_keeps_the_last_mean_when_not_settling():
    assert loop.settled_value([1.0, 1.0, 1.0]) == 1.0
    assert loop.settled_value([1.0, 1.1, 1.2]) == pytest.approx(1.2)
    assert loop.settled_value([1.0, 1.2, 1.1]) == pytest.approx(1.1)


def test_settled_value_rejects_garbled_means():
    with pytest.raises(ValueError):
        loop.settled_value([1.0, np.nan, 1.2])
    with pytest.raises(ValueError):
        loop.settled_value([1.0, 1.1])


# Comparison of the settling run with the model

def model_record(tmp_path, shift=0):
    """A settling record made by the model itself, its modulus log shifted by shift fb edges."""
    agreement, mash = loop.model_module("agreement"), loop.model_module("mash")
    params = loop.model_module("params").plan()
    phase_edge, divide_edge, total = 96, 144, 208
    fractional = np.r_[np.zeros(divide_edge, dtype=int), np.ones(total + 20 - divide_edge, dtype=int)]
    moduli = mash.run(total + 20, fractional=fractional, spread=0)["modulus"]
    run = agreement.drive(params, moduli, total, delay_steps=[(phase_edge + 1, 1e-9)])
    fb = run["fb"]
    logged = np.r_[np.full(shift, 20), moduli][:fb.size]
    path = tmp_path / "modulus.log"
    lines = ["# cycle time_ps p modulus"]
    lines += [f"{n + 1} {(t + 0.4e-9) * 1e12:.0f} {m - 16} {m}" for n, (t, m) in enumerate(zip(fb, logged))]
    path.write_text("\n".join(lines) + "\n")
    record = {"errors": run["errors"], "phase_edge": phase_edge, "divide_edge": divide_edge,
              "first_fb": float(fb[0]), "modulus_log": path}
    return params, record


def test_model_comparison_of_the_model_with_itself(tmp_path):
    print("checking the model comparison on a record that the model made")
    params, record = model_record(tmp_path)
    figures = loop.model_comparison(params, record)
    assert figures["phase_step_error_pct"] < 1
    assert figures["divide_step_error_pct"] < 1


def test_model_comparison_fails_a_log_one_edge_late(tmp_path):
    print("checking that a modulus log shifted by one fb edge fails the divide step")
    params, record = model_record(tmp_path, shift=1)
    figures = loop.model_comparison(params, record)
    assert figures["phase_step_error_pct"] < 1
    assert figures["divide_step_error_pct"] > 20


def test_model_comparison_rejects_a_missing_log(tmp_path):
    params, record = model_record(tmp_path)
    record["modulus_log"] = tmp_path / "absent.log"
    with pytest.raises((OSError, ValueError)):
        loop.model_comparison(params, record)


# Reference cycle at which the logic locks

LOG_HEADER = "# time_ps bias_en settle preset loop_en band p trim locked ready cal_fail trim_fail"


def logic_log(path, changes, band=11, lag=0.15e-9):
    """A logic log with one row at each (reference edge, field, value) change, lag after that edge."""
    ref = reference(180)
    state = {"bias_en": 0, "settle": 1, "preset": 1, "loop_en": 0, "band": 16, "p": 4, "trim": 32, "locked": 0,
             "ready": 0, "cal_fail": 0, "trim_fail": 0}
    fields = LOG_HEADER[2:].split()[1:]
    lines = [LOG_HEADER, "1000 " + " ".join(str(state[name]) for name in fields)]
    for edge, updates in changes:
        state |= updates
        lines.append(f"{(ref[edge] + lag) * 1e12:.0f} " + " ".join(str(state[name]) for name in fields))
    path.write_text("\n".join(lines) + "\n")
    return ref


CLOSE = {"bias_en": 1, "settle": 0, "preset": 0, "loop_en": 1, "band": 11}


def test_locked_cycle_counts_from_the_closing_edge(tmp_path):
    print("checking the lock cycle of a log that closes on edge 6 and locks on edge 136")
    ref = logic_log(tmp_path / "logic.log", [(3, {"bias_en": 1}), (6, CLOSE), (136, {"locked": 1, "ready": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    assert loop.locked_cycle(rows, ref, 11) == 130


def test_locked_cycle_sees_a_lock_one_edge_later(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (137, {"locked": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    assert loop.locked_cycle(rows, ref, 11) == 131


def test_locked_cycle_reads_locked_not_ready(tmp_path):
    print("checking that ready rising apart from locked does not move the lock cycle")
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (120, {"ready": 1}), (140, {"locked": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    assert loop.locked_cycle(rows, ref, 11) == 134


def test_locked_cycle_reads_loop_en_not_preset(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(5, {"bias_en": 1, "settle": 0, "preset": 0, "band": 11}),
                                             (8, {"loop_en": 1}), (138, {"locked": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    assert loop.locked_cycle(rows, ref, 11) == 130


def test_locked_cycle_rejects_a_lock_before_four_windows(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (135, {"locked": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    with pytest.raises(ValueError, match="four whole windows"):
        loop.locked_cycle(rows, ref, 11)


def test_locked_cycle_reports_a_lock_that_never_rises(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE)])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    with pytest.raises(loop.LockMissing, match="never rose"):
        loop.locked_cycle(rows, ref, 11)


@pytest.mark.parametrize("changes", [
    [(136, {"locked": 1})],
    [(6, CLOSE | {"band": 12}), (136, {"locked": 1})],
    [(6, CLOSE | {"preset": 1}), (136, {"locked": 1})],
    [(6, CLOSE), (100, {"loop_en": 0, "preset": 1}), (136, {"locked": 1})],
])
def test_locked_cycle_rejects_a_start_that_is_not_closed(tmp_path, changes):
    ref = logic_log(tmp_path / "logic.log", changes)
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    with pytest.raises(ValueError):
        loop.locked_cycle(rows, ref, 11)


def test_locked_cycle_rejects_a_change_away_from_a_reference_edge(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (136, {"locked": 1})], lag=10e-9)
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    with pytest.raises(ValueError, match="reference edge"):
        loop.locked_cycle(rows, ref, 11)


def test_locked_cycle_rejects_missing_and_garbled_logs(tmp_path):
    with pytest.raises(OSError):
        loop.logic_trace.read_logic_log(tmp_path / "absent.log")
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (136, {"locked": 1})])
    lines = (tmp_path / "logic.log").read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 4)[0] + " x 1 0 0"
    (tmp_path / "logic.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    with pytest.raises(ValueError):
        loop.locked_cycle([], ref, 11)


def test_locked_cycle_rejects_garbled_reference_edges(tmp_path):
    ref = logic_log(tmp_path / "logic.log", [(6, CLOSE), (136, {"locked": 1})])
    rows = loop.logic_trace.read_logic_log(tmp_path / "logic.log")
    for garbled in (ref[::-1], np.r_[ref[:50], np.nan, ref[51:]], ref[:1]):
        with pytest.raises(ValueError):
            loop.locked_cycle(rows, garbled, 11)


def test_logic_block_matches_the_wrapper(tmp_path, monkeypatch):
    print("checking the settling deck's d_cosim vectors against the wrapper's ports")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop.shutil, "copyfile", lambda source, target: None)
    text, nodes = loop.logic_block(11, 20e-9, 50e-9)
    wrapper = (ROOT / "benches" / "cosim" / "sscg_logic_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"(?m)^\s*(?:input|output)\s+wire\s+\[(\d+):0\]\s+(\w+)",
                                                                wrapper)}
    joined = re.sub(r"\n\+", " ", text)
    inputs, outputs = re.search(r"(?m)^alogic \[([^\]]*)\]\s+\[([^\]]*)\]", joined).groups()
    inputs, outputs = inputs.split(), outputs.split()
    assert (len(inputs), len(outputs)) == (widths["controls"], widths["outputs"])

    # Start band 11 and held count 600, most significant bit first, after the seven single inputs
    assert inputs[7:12] == ["zero", "one", "zero", "one", "one"]
    assert inputs[12:] == ["one", "zero", "zero", "one", "zero", "one", "one", "zero", "zero", "zero"]
    assert outputs[-2:] == ["dbias_off", "dside"] and "Xdrive_bias_en vbias_off" in text
    assert all(nodes[f"p{bit}"] == f"p{bit}" for bit in range(4)) and nodes["bias_en"] == "bias_en"


# IP state handed from the lock run to the check run

STATE_NODES = {"xip.xvco.vgnd": 0.4455, "xip.vcp": 0.8824, "xip.xlf.v1": 0.8825, "vctrl": 0.8823, "xip.vco_out": 1.89,
               "xip.xvco.n1_3": 1.3128, "fb": 0.0, "ref": 1.8, "vp2": 1.89}


def state_file(path, nodes=STATE_NODES, time=8e-08):
    lines = ["* Intermediate Transient Solution", "* Circuit: closed loop, lock", f"* Recorded at simulation time: {time:g}"]
    lines += [f".ic v({node}) = {value:g}" for node, value in nodes.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ip_state_keeps_the_ip_nodes_only(tmp_path):
    print("checking that the handed state holds the IP's nodes and outputs, not the bench's")
    state = loop.ip_state(state_file(tmp_path / "state.ic"), 80e-9)
    assert state["v(xip.xvco.n1_3)"] == pytest.approx(1.3128)
    assert state["v(vctrl)"] == pytest.approx(0.8823) and state["v(fb)"] == 0.0
    assert "v(ref)" not in state and "v(vp2)" not in state
    assert len(state) == len(STATE_NODES) - 2


def test_ip_state_rejects_another_time(tmp_path):
    with pytest.raises(ValueError, match="recorded"):
        loop.ip_state(state_file(tmp_path / "state.ic", time=4e-08), 80e-9)


@pytest.mark.parametrize("drop", ["xip.xvco.vgnd", "xip.vcp", "vctrl"])
def test_ip_state_rejects_a_state_without_the_loop_nodes(tmp_path, drop):
    nodes = {node: value for node, value in STATE_NODES.items() if node != drop}
    with pytest.raises(ValueError, match="lacks"):
        loop.ip_state(state_file(tmp_path / "state.ic", nodes), 80e-9)


def test_ip_state_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        loop.ip_state(tmp_path / "absent.ic", 80e-9)
    path = state_file(tmp_path / "state.ic")
    path.write_text(path.read_text().replace(".ic v(xip.vcp) = 0.8824", ".ic v(xip.vcp) 0.8824"))
    with pytest.raises(ValueError, match="not a node voltage"):
        loop.ip_state(path, 80e-9)
    path.write_text(path.read_text().replace("Recorded at", "Written at"))
    with pytest.raises(ValueError):
        loop.ip_state(path, 80e-9)


def test_check_deck_offsets_only_the_first_reference_edge(tmp_path, monkeypatch):
    print("checking that the check deck's later reference edges follow the first by whole periods less the offset")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop.shutil, "copyfile", lambda source, target: None)
    state = {"v(xip.vcp)": 0.8, "v(vctrl)": 0.8}
    deck = loop.check_deck(11, state, 40e-12, 15e-12, 120e-12, 4, ["v(ref)"])
    start = float(re.search(r"let reference_start = probe_fb \+ (\S+) - (\S+)", deck)[2])
    grid = float(re.search(r"let grid_start = reference_start \+ (\S+)", deck)[1])
    assert start == pytest.approx(40e-12 + 120e-12 + 50e-12, abs=1e-16)
    assert grid == pytest.approx(loop.T_REF + 15e-12, abs=1e-14)
    assert re.search(r"(?m)^Vrefsource refsource refgrid pulse\(", deck)
    assert re.search(r"alter @vrefgrid\[pulse\] = \[ 0 \S+ \$&grid_start 100p 100p \S+ 2\.666667e-08 \]", deck)
    assert "settle_source" not in deck
    assert ".ic v(xip.vcp)=0.8" in deck


def test_window_frequency_error_of_a_known_clock():
    print("checking the output frequency error over whole reference cycles")
    fast = 100e-9 + (T_VCO / (1 + 200e-6)) * np.arange(200)
    assert loop.window_frequency_error(fast, 100e-9, 3) == pytest.approx(200e-6, abs=1e-9)
    slow = 100e-9 + (T_VCO / (1 - 400e-6)) * np.arange(200)
    assert loop.window_frequency_error(slow, 100e-9, 3) == pytest.approx(-400e-6, abs=1e-9)


def test_window_frequency_error_counts_from_the_start_given():
    clock = np.r_[100e-9 + T_VCO / 2 * np.arange(40), 100e-9 + 20 * T_VCO + T_VCO * np.arange(100)]
    assert loop.window_frequency_error(clock, 100e-9 + 20 * T_VCO, 3) == pytest.approx(0, abs=1e-9)
    assert loop.window_frequency_error(clock, 100e-9, 1) > 0.5


def test_window_frequency_error_rejects_short_and_garbled_records():
    clock = 100e-9 + T_VCO * np.arange(50)
    with pytest.raises(ValueError):
        loop.window_frequency_error(clock, 100e-9, 3)
    garbled = 100e-9 + T_VCO * np.arange(100)
    garbled[30] = np.nan
    with pytest.raises(ValueError):
        loop.window_frequency_error(garbled, 100e-9, 3)


# Offset and ramp run

def test_accumulator_edges_are_20_output_cycles_apart():
    first, later = loop.accumulator_edge(750e6, 0), loop.accumulator_edge(750e6, 3)
    assert first == pytest.approx(0.08 / 750e6)
    assert later - first == pytest.approx(3 * T_REF)


def test_step_response_starts_whole_and_dies_away():
    print("checking the model's response to a reference step")
    response = loop.step_response(loop.model_module("params").plan(), 160)
    assert response[0] == pytest.approx(1, abs=0.05)
    assert np.max(np.abs(response[120:])) < 0.25 * np.max(np.abs(response[32:64]))


def test_offset_estimate_takes_out_the_start_tail():
    print("checking the offset estimate on a start tail of +1 ns and of -1 ns")
    response = np.r_[1.0, 0.5, np.linspace(0.2, 0.02, 118)]
    for start, offset in ((-1e-9, 30e-12), (1e-9, -20e-12)):
        record = {"errors": offset + start * response, "phase_edge": 80}
        assert loop.offset_estimate(record, response) == pytest.approx(offset, abs=1e-18)


def planned_edges(cycles=200):
    return np.array([loop.accumulator_edge(750e6, loop.OFFSET_FIRST + k) for k in range(cycles)])


def test_modulator_plan_holds_20_until_the_spread():
    print("checking the modulator's plan before and after spread is raised")
    fb = planned_edges()
    moduli, ratios = loop.modulator_plan(fb, fb[0] + T_REF / 2, fb[40] + T_REF / 2, 30)
    changed = np.flatnonzero(moduli != 20)
    assert changed[0] == 43
    assert np.all(ratios[:43] == 20)
    assert ratios[43] == pytest.approx(20 - (1 + 30 * 2771) / 2**24, abs=1e-12)
    assert np.all(np.diff(ratios[43:]) < 0)
    assert np.sum(moduli[43:] - ratios[43:]) == pytest.approx(0, abs=2)


def test_modulator_plan_holds_20_without_spread():
    fb = planned_edges(60)
    moduli, ratios = loop.modulator_plan(fb, fb[0] + T_REF / 2, fb[-1] + T_REF, 30)
    assert np.all(moduli == 20) and np.all(ratios == 20)


def test_ramp_plan_starts_on_its_edge_with_fb_early():
    print("checking that the planned ramp moves the divider first on its edge and leads with fb")
    fb = planned_edges(loop.OFFSET_CYCLES + loop.RAMP_CYCLES + loop.RAMP_MODEL_CYCLES)
    plan = loop.ramp_plan(loop.model_module("params").plan(), fb, fb[0] + T_REF / 2)
    residual = plan["residual"]
    assert np.all(residual[:loop.OFFSET_CYCLES] == residual[0])
    assert residual[loop.OFFSET_CYCLES] != residual[0]
    assert -150e-12 < plan["model_ramp"] < -10e-12
    assert abs(plan["model_share"]) < 0.8 * abs(plan["model_ramp"])
    mean = np.mean(plan["residual"][loop.OFFSET_CYCLES:])
    assert plan["shift"] == pytest.approx(mean * T_REF / 20 - plan["model_ramp"])
    assert plan["model_errors"].size == fb.size - 1


def test_ramp_plan_rejects_a_run_too_short_for_the_model():
    fb = planned_edges(loop.OFFSET_CYCLES + loop.RAMP_CYCLES)
    with pytest.raises(ValueError):
        loop.ramp_plan(loop.model_module("params").plan(), fb, fb[0] + T_REF / 2)


def test_edge_marks_cover_each_expected_fb_edge():
    print("checking the time points set across two fb edges")
    text = loop.edge_marks([100e-9, 100e-9 + T_REF])
    times = [float(word[:-1]) * 1e-9 for word in re.findall(r"(\d+\.\d+n) 0", text)]
    assert len(times) == 2 * len(loop.FB_MARKS)
    for edge in (100e-9, 100e-9 + T_REF):
        near = [time - edge for time in times if abs(time - edge) < 1e-9]
        assert min(near) <= -0.6e-9 and max(near) >= 0.3e-9
        assert np.max(np.diff(sorted(near))) <= 0.1e-9 + 1e-15
    assert "Rmarks marks 0" in text
