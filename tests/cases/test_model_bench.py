"""Model bench calculations"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def sine_edges(frequency, start=0.0, stop=40e-9, steps=50):
    t = np.arange(start, stop, 1 / (frequency * steps))
    v = 0.9 + 0.9 * np.sin(2 * math.pi * frequency * t + 0.3)
    return measure.crossings(t, v, 0.9, "rise")


# frequency over whole periods

def test_window_frequency_of_a_sine():
    print("750 MHz sine, four periods")
    edges = sine_edges(750e6)
    assert blocks.window_frequency(edges, 5e-9, 20e-9, 4) == pytest.approx(750e6, rel=1e-4)


def test_window_frequency_even_count():
    print("largest even count of periods in the window")
    edges = np.arange(0, 10) * 1e-9
    assert blocks.window_frequency(edges, 0.5e-9, 8.5e-9) == pytest.approx(1e9)


def test_window_frequency_sees_a_factor_of_two():
    print("a sine at twice the frequency reads twice")
    low = blocks.window_frequency(sine_edges(400e6), 5e-9, 30e-9, 4)
    high = blocks.window_frequency(sine_edges(800e6), 5e-9, 30e-9, 4)
    assert high / low == pytest.approx(2, rel=1e-3)


def test_window_frequency_too_few_edges_fails():
    print("a window with too few edges must fail")
    with pytest.raises(SimulationError):
        blocks.window_frequency(np.array([1e-9, 2e-9]), 0, 3e-9, 4)


def test_check_steps_fails_when_coarse():
    print("20 ps steps are too coarse for 50 a cycle at 1.25 GHz")
    with pytest.raises(SimulationError):
        blocks.check_steps(np.arange(10) * 0.8e-9, 20e-12, 50, "test")
    blocks.check_steps(np.arange(10) * 0.8e-9, 16e-12, 50, "test")


# band choice, crossing and gain

def test_lock_band_falling_bank():
    print("frequency falls with the code: the largest code still at or above 750 MHz")
    frequencies = [900e6, 820e6, 760e6, 740e6, 700e6]
    assert blocks.lock_band(range(5), frequencies) == 2


def test_lock_band_rising_bank():
    print("frequency rises with the code: the smallest code at or above 750 MHz")
    frequencies = [700e6, 740e6, 760e6, 820e6, 900e6]
    assert blocks.lock_band(range(5), frequencies) == 2


def test_lock_band_exactly_on_target():
    print("a band exactly on 750 MHz is chosen over a faster one")
    assert blocks.lock_band(range(3), [800e6, 750e6, 700e6]) == 1


def test_lock_band_none_reaches_fails():
    print("no band reaches 750 MHz")
    with pytest.raises(ValueError):
        blocks.lock_band(range(3), [700e6, 690e6, 680e6])


def test_crossing_and_gain():
    print("a band of 200 MHz/V through 750 MHz at 0.8 V")
    voltages = [0.45, 0.65, 0.85, 1.05, 1.25]
    frequencies = [750e6 + 200e6 * (level - 0.8) for level in voltages]
    assert blocks.crossing(voltages, frequencies) == pytest.approx(0.8)
    assert blocks.local_gain(740e6, 760e6) == pytest.approx(200e6)
    assert blocks.local_gain(760e6, 740e6) == pytest.approx(-200e6)


def test_crossing_falling_band_fails():
    print("a band whose frequency falls with vctrl must fail")
    with pytest.raises(ValueError):
        blocks.crossing([0.5, 0.9, 1.2], [800e6, 750e6, 700e6])


def test_crossing_passes_a_flat_start():
    print("a band flat below 0.65 V still crosses 750 MHz where it rises")
    voltages = [0.45, 0.65, 0.85, 1.05]
    assert blocks.crossing(voltages, [671e6, 671e6, 735e6, 800e6]) == pytest.approx(0.85 + 0.2 * 15 / 65)


def test_crossing_outside_band_fails():
    print("750 MHz outside the band must fail")
    with pytest.raises(ValueError):
        blocks.crossing([0.5, 0.9, 1.2], [600e6, 650e6, 700e6])


# band table assembly

def test_chains_cover_every_code_setting_bits_only():
    print("ten chains over 32 codes, each step sets bits")
    chains = blocks.symmetric_chains()
    assert len(chains) == 10
    assert sorted(code for chain in chains for code in chain) == list(range(32))
    for chain in chains:
        assert all(before & after == before and before != after for before, after in zip(chain, chain[1:]))


def bank(base=1e-9, steps=(0.02e-9, 0.04e-9, 0.08e-9, 0.16e-9, 0.32e-9)):
    """A binary bank whose period adds one step a set bit."""
    return {code: 1 / (base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)) for code in blocks.CODES}


def test_bit_period_model_adds_each_bit():
    print("codes off the chain follow each bit's step")
    frequencies = bank()
    chain = [0, 1, 3, 7, 15, 31]
    model = blocks.bit_period_model({code: frequencies[code] for code in chain}, chain)
    for code in (2, 4, 8, 16, 21, 26):
        assert model(code) == pytest.approx(1 / frequencies[code], rel=1e-12)
    assert model(16) == pytest.approx(1.32e-9)
    assert model(16) != pytest.approx(1.16e-9)


def test_bit_period_model_takes_the_chain_in_any_bit_order():
    print("a chain that sets bit 4 first gives the same steps")
    frequencies = bank()
    chain = [0, 16, 24, 28, 30, 31]
    model = blocks.bit_period_model({code: frequencies[code] for code in chain}, chain)
    assert model(5) == pytest.approx(1 / frequencies[5], rel=1e-12)


@pytest.mark.parametrize("chain", [[0, 1, 3, 7, 15], [0, 3, 7, 15, 31, 31], [1, 3, 7, 15, 31, 0], [0, 1, 2, 7, 15, 31]])
def test_bit_period_model_refuses_a_bad_chain(chain):
    print(f"chain {chain} cannot give one step a bit")
    frequencies = bank()
    with pytest.raises(ValueError):
        blocks.bit_period_model({code: frequencies[code] for code in chain}, chain)


def test_period_model_interpolates_over_units():
    print("periods between measured codes follow the count of unit plates")
    measured = {0: 1e9, 15: 0.5e9, 31: 0.4e9}
    model = blocks.period_model(measured)
    assert model(15) == pytest.approx(2e-9)
    assert model(23) == pytest.approx(2e-9 + 0.5 * 0.5e-9)


def test_period_model_needs_both_ends():
    print("codes that miss the end of the bank cannot predict it")
    with pytest.raises(ValueError):
        blocks.period_model({0: 1e9, 1: 0.9e9, 3: 0.8e9, 7: 0.7e9, 15: 0.6e9})


def test_search_codes_follow_clear_decisions():
    print("a bank falling 40 MHz a code from 1.4 GHz: one path, from 16 down to 17")
    frequencies = {code: 1.4e9 - 40e6 * code for code in blocks.CODES}
    assert blocks.search_codes(frequencies, band=0.01) == {16, 24, 20, 18, 17}


def test_search_codes_follow_both_branches_near_the_target():
    print("code 14 just above or just below 750 MHz: with a 1% band the search may try 13 and 15")
    frequencies = {code: 900e6 - 10e6 * code for code in blocks.CODES}
    frequencies[14] = 751e6
    assert blocks.search_codes(frequencies, band=0.001) == {16, 8, 12, 14, 15}
    assert blocks.search_codes(frequencies, band=0.01) == {16, 8, 12, 14, 15, 13}
    frequencies[14] = 749e6
    assert blocks.search_codes(frequencies, band=0.001) == {16, 8, 12, 14, 13}
    assert blocks.search_codes(frequencies, band=0.01) == {16, 8, 12, 14, 15, 13}


def test_search_codes_of_a_slow_bank_reach_code_31():
    print("a bank above the target everywhere ends on code 31")
    frequencies = {code: 2e9 - code for code in blocks.CODES}
    assert blocks.search_codes(frequencies) == {16, 24, 28, 30, 31}


def test_chain_prefixes_stop_at_the_last_wanted_code():
    print("chains cut after their last wanted code, unwanted chains dropped")
    chains = [[0, 1, 3, 7], [2, 6, 14], [4, 5, 13]]
    assert blocks.chain_prefixes(chains, {1, 6}) == [[0, 1], [2, 6]]
    assert blocks.chain_prefixes(chains, {13}) == [[4, 5, 13]]
    assert blocks.chain_prefixes(chains, set()) == []


def fake_chains(monkeypatch, frequencies):
    """run_chains replaced by the given bank, each chain it is asked for recorded."""
    asked = []

    def run(chains, periods, name, steps):
        asked.append([list(chain) for chain in chains])
        found = {code: frequencies[code] for chain in chains for code in chain}
        return found, [0.85] * len(chains), 1.0

    monkeypatch.setattr(blocks, "run_chains", run)
    return asked


def test_band_table_measures_the_search_and_the_codes_near_the_target(monkeypatch):
    print("a predictable bank: the chain, the search's codes and the codes within 2.5% of 750 MHz")
    frequencies = bank()
    asked = fake_chains(monkeypatch, frequencies)
    table, vmid, cpu = blocks.band_table_at_vmid()
    chains = blocks.symmetric_chains()
    near = {code for code in blocks.CODES if abs(frequencies[code] / 750e6 - 1) <= blocks.NEAR_TARGET}
    wanted = near | blocks.search_codes(frequencies)
    assert asked[0] == chains[:1]
    assert asked[1] == blocks.chain_prefixes(chains[1:], wanted - set(chains[0]))
    measured = {code for run in asked for chain in run for code in chain}
    assert wanted <= measured and len(measured) < 24
    assert table == pytest.approx([frequencies[code] for code in blocks.CODES], rel=1e-12)
    assert blocks.lock_band(blocks.CODES, table) == 16
    assert vmid == 0.85 and cpu == 2.0


@pytest.mark.parametrize("share", [1.03, 0.97])
def test_band_table_measures_every_code_when_the_prediction_misses(monkeypatch, share):
    print(f"a code {(share - 1) * 100:+.0f}% off the bit model: every code is measured")
    frequencies = bank()
    frequencies[24] *= share
    asked = fake_chains(monkeypatch, frequencies)
    table, _, _ = blocks.band_table_at_vmid()
    measured = sorted({code for run in asked for chain in run for code in chain})
    assert measured == blocks.CODES
    assert table == pytest.approx([frequencies[code] for code in blocks.CODES], rel=1e-12)


def test_chain_schedule_windows_follow_periods():
    print("windows of a chain start after the settling periods")
    switches, windows, stop = blocks.chain_schedule([1e-9, 2e-9])
    assert switches[0] == 0
    assert windows[0][0] == pytest.approx(blocks.START_PERIODS * 1e-9)
    assert windows[1][0] - switches[1] == pytest.approx(blocks.SETTLE_PERIODS * 2e-9)
    assert stop == pytest.approx(windows[1][1])


def test_code_levels_step_one_bit():
    print("bit 1 through codes 0, 2, 3, 1")
    points = blocks.code_levels([0, 2, 3, 1], [0, 1e-9, 2e-9, 3e-9], 1.8, 1)
    assert points[0] == (0.0, 0.0)
    assert (1e-9, 0.0) in points and (1e-9 + blocks.EDGE, 1.8) in points
    assert (3e-9, 1.8) in points and (3e-9 + blocks.EDGE, 0.0) in points


def test_table_grid_and_rows():
    print("grid holds the lock points; the lock band stays as measured, others scale")
    grid = bench.table_grid(0.80)
    assert grid == sorted(grid) and {0.75, 0.80, 0.85}.issubset({round(level, 6) for level in grid})
    assert 0.85 in [round(level, 6) for level in grid] and grid.count(0.85) <= 1
    curve = [700e6 + 100e6 * level for level in grid]
    rows = bench.band_rows([0, 1, 2], [800e6, 750e6, 700e6], 0.85, grid, 1, curve)
    assert rows[1] == curve
    ratio = 800e6 / np.interp(0.85, grid, curve)
    assert rows[0] == pytest.approx([value * ratio for value in curve])


# impulse sensitivity

def kicked_edges(kicks, delays, count=60, creep=0.0):
    period = 1 / 750e6
    index = np.arange(count)
    edges = 0.2e-9 + index * period * (1 + creep * index)
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    return edges, period


def test_phase_shifts_recover_kicks():
    print("edges of a 1.333 ns clock delayed by known kicks")
    period = 1 / 750e6
    kicks = np.array([10.3, 13.6, 16.1, 19.8]) * period
    delays = np.array([1.5e-12, -0.8e-12, 0.4e-12, 2.0e-12])
    edges, _ = kicked_edges(kicks, delays)
    found, measured = blocks.phase_shifts(edges, kicks, period)
    assert found == pytest.approx(delays, abs=1e-15)
    assert measured == pytest.approx(period, rel=1e-9)


def test_phase_shifts_keep_a_common_delay_under_drift():
    print("alternating kicks of one sensitivity on a clock whose period creeps")
    period = 1 / 750e6
    plan = blocks.kick_plan(period)
    kicks = np.array([time for _, time, _ in plan])
    signs = np.array([sign for _, _, sign in plan])
    delays = 2e-12 * signs
    edges, _ = kicked_edges(kicks, delays, count=int(kicks[-1] / period) + 10, creep=2e-6)
    found, _ = blocks.phase_shifts(edges, kicks, period)
    assert found * signs == pytest.approx(np.full(kicks.size, 2e-12), abs=0.05e-12)


def test_phase_shifts_kicks_too_close_fail():
    print("two kicks with no clean edge between them must fail")
    period = 1e-9
    edges = np.arange(20) * period
    with pytest.raises(ValueError):
        blocks.phase_shifts(edges, np.array([5.3e-9, 5.6e-9]), period)


def test_kick_plan_spreads_phases():
    print("each node's kicks spread evenly over the cycle, signs alternating")
    period = 1e-9
    plan = blocks.kick_plan(period)
    for node, count in blocks.KICKS.items():
        phases = sorted((time / period) % 1 for name, time, _ in plan if name == node)
        assert len(phases) == count
        assert np.diff(phases) == pytest.approx(np.full(count - 1, 1 / count))
    assert [sign for _, _, sign in plan[:4]] == [1, -1, 1, -1]
    gaps = np.diff([time for _, time, _ in plan])
    assert np.min(gaps) >= 2.0 * period


def test_kick_source_charge():
    print("the triangle carries the charge, with its sign")
    points = np.array(blocks.kick_source("n1", 5e-9, -5e-15))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(-5e-15)


def test_periodic_interpolate_wraps():
    print("interpolation across the end of the cycle")
    value = blocks.periodic_interpolate([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], 0.0)
    assert value == pytest.approx(1.5)


# noise

def test_gated_noise():
    print("white scales with the share, flicker with its square")
    psd = blocks.gated_noise(np.array([4.0]), np.array([9.0]), 0.1)
    assert psd == pytest.approx([0.4 + 0.09])
    with pytest.raises(ValueError):
        blocks.gated_noise([1.0], [1.0], 0)
    with pytest.raises(ValueError):
        blocks.gated_noise([1.0], [1.0], 1.5)


def test_cycle_noise_known_density():
    print("a constant weighted white density W gives f0^2 W of frequency noise")
    frequency = np.array([1e4, 1e6])
    white = 1e-20
    devices = {
        "m.xvco.xmn1.msky130_fd_pr__nfet_01v8": ([np.full(2, white)] * 4, [np.zeros(2)] * 4),
        "m.xbias.xm1.msky130_fd_pr__nfet_01v8": ([np.zeros(2)] * 4, [np.full(2, 1e-10)] * 4),
    }
    _, oscillator, bias = blocks.cycle_noise(frequency, devices, 750e6)
    assert oscillator == pytest.approx(750e6 ** 2 * white)
    assert bias == pytest.approx(750e6 ** 2 * 1e-20)


def test_cycle_noise_flicker_averages_amplitude():
    print("flicker on at half the cycle counts a quarter of its power")
    frequency = np.array([1e4])
    amplitude = [np.array([2.0]), np.array([0.0])]
    devices = {"m.xbias.xm1.m": ([np.zeros(1)] * 2, amplitude)}
    _, _, bias = blocks.cycle_noise(frequency, devices, 1.0)
    assert bias == pytest.approx([1.0])


def test_cycle_noise_without_bias_fails():
    print("a run with no bias device must fail")
    devices = {"m.xvco.xmn1.m": ([np.ones(1)], [np.zeros(1)])}
    with pytest.raises(SimulationError):
        blocks.cycle_noise(np.array([1e4]), devices, 1.0)


def test_bias_grouping():
    print("bias block and the oscillator's bias mirror go to the bias source")
    assert blocks.group_of("m.xbias.xm3.msky130_fd_pr__pfet_01v8") == "bias"
    assert blocks.group_of("r.xvco.xrf1.rbody") == "bias"
    assert blocks.group_of("m.xvco.xmt5.msky130_fd_pr__pfet_01v8") == "bias"
    assert blocks.group_of("r.xvco.xrb2.rbody") == "oscillator"
    assert blocks.group_of("m.xvco.xmf1.msky130_fd_pr__nfet_01v8") == "oscillator"
    assert blocks.group_of("m.xvco.xmn2.msky130_fd_pr__nfet_01v8") == "oscillator"


NOISE_TABLE = """frequency frequency onoise.m.x1.m1 onoise.m.x1.m1.1overf onoise.m.x1.m1.id onoise_r.x2.r1 onoise_r.x2.r1_thermal onoise_r.x2.r1_1overf onoise_spectrum inoise_spectrum
1e3 1e3 5e-12 4e-12 3e-12 2e-12 2e-12 0 5.385164807e-12 1
1e6 1e6 3e-12 0 3e-12 2e-12 2e-12 0 3.605551275e-12 1
"""


def test_noise_table_split(tmp_path):
    print("per-device output noise split into white and flicker power")
    path = tmp_path / "noise.dat"
    path.write_text(NOISE_TABLE)
    spectra = blocks.device_spectra(blocks.read_noise_table(path))
    assert set(spectra) == {"m.x1.m1", "r.x2.r1"}
    white, flicker = spectra["m.x1.m1"]
    assert flicker == pytest.approx([16e-24, 0])
    assert white == pytest.approx([9e-24, 9e-24])


def test_noise_table_not_adding_up_fails(tmp_path):
    print("a total that the devices do not make must fail")
    path = tmp_path / "noise.dat"
    path.write_text(NOISE_TABLE.replace("5.385164807e-12", "9e-12"))
    with pytest.raises(SimulationError):
        blocks.device_spectra(blocks.read_noise_table(path))


def test_noise_table_garbled_fails(tmp_path):
    print("a garbled or short noise file must fail")
    path = tmp_path / "noise.dat"
    path.write_text(NOISE_TABLE.replace("3e-12 0 3e-12", "3e-12 nan? 3e-12"))
    with pytest.raises(SimulationError):
        blocks.read_noise_table(path)
    path.write_text(NOISE_TABLE.splitlines()[0] + "\n")
    with pytest.raises(SimulationError):
        blocks.read_noise_table(path)
    with pytest.raises(OSError):
        blocks.read_noise_table(tmp_path / "missing.dat")


# pump

def pump_wave(source=50e-6, sink=49e-6, width=330e-12):
    t = np.arange(0, blocks.PUMP_STOP, 20e-12)
    current = np.zeros_like(t)
    current[(t > blocks.PUMP_UP[0] + 1e-9) & (t < blocks.PUMP_UP[1])] = source
    current[(t > blocks.PUMP_DOWN[0] + 1e-9) & (t < blocks.PUMP_DOWN[1])] = -sink
    start = blocks.PUMP_PAIR + 1e-9
    pulse = np.interp(t, [0, start - 20e-12, start + 20e-12, start + width - 20e-12, start + width + 20e-12, 1],
                      [0, 0, 1.8, 1.8, 0, 0])
    return t, current, pulse


def test_pump_figures_known_answer():
    print("50 uA source, 49 uA sink, 330 ps pulses")
    t, current, pulse = pump_wave()
    result = blocks.pump_figures(t, current, pulse, pulse, 1.8)
    assert result["source"] == pytest.approx(50e-6)
    assert result["sink"] == pytest.approx(49e-6)
    assert result["up_width"] == pytest.approx(330e-12, abs=1e-12)


def test_pump_figures_swapped_sign_fails():
    print("a pump that sinks while up is on must fail")
    t, current, pulse = pump_wave()
    with pytest.raises(SimulationError):
        blocks.pump_figures(t, -current, pulse, pulse, 1.8)


def test_pump_figures_missing_pulse_fails():
    print("no pulse on the locked edge pair must fail")
    t, current, pulse = pump_wave()
    with pytest.raises(SimulationError):
        blocks.pump_figures(t, current, np.zeros_like(pulse), pulse, 1.8)


# simulator output

def test_printed_value():
    print("one printed value is read; none or two must fail")
    assert blocks.printed("i(vx) = -1.5e-05\n", "i(vx)") == -1.5e-5
    with pytest.raises(SimulationError):
        blocks.printed("nothing here\n", "i(vx)")
    with pytest.raises(SimulationError):
        blocks.printed("i(vx) = 1\ni(vx) = 2\n", "i(vx)")


def test_model_figures_parse():
    print("the model's printed figures are read by name")
    text = "loop: crossover 1.1 MHz\nmodel.crossover_mhz = 1.104\nmodel.rj_rms_ps = 7.5e+00\n"
    assert dict(bench.MODEL_FIGURE.findall(text)) == {"crossover_mhz": "1.104", "rj_rms_ps": "7.5e+00"}


def test_missing_environment_fails(monkeypatch):
    print("without signoff's header and netlist the bench must fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        bench.measure({})


def test_sampled_edge_noise_known_answer():
    print("white node noise folds to 2 sigma^2 / f_ref; flicker passes over the slew squared")
    frequency = np.array([1e3, 1e9])
    white = np.full(2, 1e-16)
    flicker = np.array([1e-14, 0.0])
    slew = 1e10
    psd = blocks.sampled_edge_noise(frequency, white, flicker, slew, 37.5e6, np.array([1e3]))
    variance = 1e-16 * (1e9 - 1e3) / slew ** 2
    expected = (2 * math.pi * 37.5e6) ** 2 * (2 * variance / 37.5e6 + 1e-14 / slew ** 2)
    assert psd == pytest.approx([expected])
    doubled = blocks.sampled_edge_noise(frequency, white, flicker, 2 * slew, 37.5e6, np.array([1e3]))
    assert doubled == pytest.approx(psd / 4)
    with pytest.raises(ValueError):
        blocks.sampled_edge_noise(frequency, white, flicker, -slew, 37.5e6, np.array([1e3]))


def test_edge_slew():
    print("a 1.8 V edge over 150 ps has a slope of 12 V/ns")
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.4e-9) / 150e-12, 0, 1) * 1.8
    assert blocks.edge_slew(t, v, 0.9, 0.1e-9) == pytest.approx(1.2e10, rel=1e-3)
    with pytest.raises(SimulationError):
        blocks.edge_slew(t, v, 0.9, 0.8e-9)


def test_edge_slew_of_a_falling_edge():
    print("a falling edge gives its steepness as a positive slew, and a rising one is not taken for it")
    t = np.linspace(0, 1e-9, 1001)
    v = 1.8 - np.clip((t - 0.4e-9) / 300e-12, 0, 1) * 1.8
    assert blocks.edge_slew(t, v, 0.9, 0.1e-9, "fall") == pytest.approx(6e9, rel=1e-3)
    with pytest.raises(SimulationError):
        blocks.edge_slew(t, v, 0.9, 0.1e-9, "rise")


def test_transition_slew_of_each_direction():
    print("a 150 ps rise and a 300 ps fall over the whole supply give 12 and 6 V/ns between 30 and 70%")
    t = np.linspace(0, 2e-9, 2001)
    v = np.clip((t - 0.2e-9) / 150e-12, 0, 1) * 1.8 - np.clip((t - 1.0e-9) / 300e-12, 0, 1) * 1.8
    assert blocks.transition_slew(t, v, 1.8, 0.1e-9, "rise") == pytest.approx(1.2e10, rel=1e-3)
    assert blocks.transition_slew(t, v, 1.8, 0.1e-9, "fall") == pytest.approx(6e9, rel=1e-3)


def test_transition_slew_takes_the_first_edge_after_the_time_given():
    t = np.linspace(0, 2e-9, 2001)
    v = np.clip((t - 0.2e-9) / 150e-12, 0, 1) * 1.8 - np.clip((t - 0.6e-9) / 150e-12, 0, 1) * 1.8
    v += np.clip((t - 1.0e-9) / 300e-12, 0, 1) * 1.8
    assert blocks.transition_slew(t, v, 1.8, 0.5e-9, "rise") == pytest.approx(6e9, rel=1e-3)


def test_transition_slew_fails_without_a_whole_edge():
    t = np.linspace(0, 1e-9, 1001)
    rising = np.clip((t - 0.2e-9) / 150e-12, 0, 1) * 1.8
    with pytest.raises(SimulationError):
        blocks.transition_slew(t, rising, 1.8, 0.1e-9, "fall")
    with pytest.raises(SimulationError):
        blocks.transition_slew(t, np.clip((t - 0.2e-9) / 150e-12, 0, 0.5) * 1.8, 1.8, 0.1e-9, "rise")
    with pytest.raises(SimulationError):
        blocks.transition_slew(t, rising, 1.8, 0.5e-9, "rise")


def test_corrector_path_alternates_to_the_pin():
    print("ten inverting stages from the input stage to clk_out")
    assert blocks.CORRECTOR_PATH[0] == "x1" and blocks.CORRECTOR_PATH[-1] == "clk_out"
    assert len(blocks.CORRECTOR_PATH) % 2 == 0


# Edge noise of gate stages

def stage_table(white, flicker_at_1k):
    """A noise table with one device whose white and 1/f power are given, on the sweep's grid."""
    start, stop, per_decade = blocks.NOISE_FREQUENCIES
    count = int(round(math.log10(blocks.REFERENCE_NOISE_STOP / start) * per_decade)) + 1
    frequency = start * 10 ** (np.arange(count) / per_decade)
    flicker = flicker_at_1k * 1e3 / frequency
    total = np.sqrt(white + flicker)
    rows = ["frequency onoise_spectrum onoise_m.x1.m1 onoise_m.x1.m1_id onoise_m.x1.m1_1overf"]
    rows += [f"{f:.8e} {value:.8e} {value:.8e} {np.sqrt(white):.8e} {np.sqrt(tail):.8e}"
             for f, value, tail in zip(frequency, total, flicker)]
    return "\n".join(rows) + "\n"


def fake_stage_runs(monkeypatch, tmp_path, tables, trips=None):
    """ngspice replaced by a writer of the given noise tables and switching points."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(blocks.spicerun, "deck_head", lambda title: f"{title}\n")
    monkeypatch.setattr(blocks, "kit_cells", lambda: tmp_path / "kitcells.spice")
    monkeypatch.setattr(blocks, "connect", lambda cell, nets, instance, files=(): f"{instance} {cell}\n")
    monkeypatch.setattr(blocks, "inner_net", lambda cell, instance, path, files=(): f"{instance.lower()}.{path}")
    monkeypatch.setattr(blocks, "schematic_files", lambda cell: [])
    decks = []

    def run(deck, name, minutes=30):
        decks.append(deck)
        for number, table in enumerate(tables):
            (tmp_path / f"{name}_{number}.dat").write_text(table)
        values = trips if trips is not None else [0.9] * len(tables)
        return "".join(f"trip{number} = {value}\n" for number, value in enumerate(values)), 0.0
    monkeypatch.setattr(blocks.spicerun, "run", run)
    return decks


def test_stage_noise_adds_each_stage_over_its_own_slew(monkeypatch, tmp_path):
    print("two stages of known white noise: each over its own slew, the sum in power")
    grid = blocks.noise_grid()
    decks = fake_stage_runs(monkeypatch, tmp_path, [stage_table(1e-16, 0.0), stage_table(9e-16, 0.0)])
    stages = [("va", "a", "b", 1e10), ("vc", "c", "d", 2e10)]
    total, shares, _ = blocks.stage_noise("two stages", "stages", "", stages, grid)
    band = blocks.REFERENCE_NOISE_STOP - blocks.NOISE_FREQUENCIES[0]
    expected = [(2 * math.pi * blocks.F_REF) ** 2 * 2 * white * band / slew ** 2 / blocks.F_REF
                for white, slew in ((1e-16, 1e10), (9e-16, 2e10))]
    print(f"shares {shares[0][0]:.4g} and {shares[1][0]:.4g} rad^2/Hz against {expected[0]:.4g} and {expected[1]:.4g}")
    assert shares[0] == pytest.approx(np.full(grid.size, expected[0]), rel=1e-3)
    assert shares[1] == pytest.approx(np.full(grid.size, expected[1]), rel=1e-3)
    assert total == pytest.approx(shares[0] + shares[1])
    assert "dc va 0" in decks[0] and "noise v(d) vc" in decks[0]


def test_stage_noise_flicker_over_the_slew(monkeypatch, tmp_path):
    print("flicker passes at each offset over the slew squared")
    grid = blocks.noise_grid()
    fake_stage_runs(monkeypatch, tmp_path, [stage_table(0.0, 1e-12)])
    total, _, _ = blocks.stage_noise("flicker", "flicker", "", [("va", "a", "b", 1e10)], grid)
    expected = (2 * math.pi * blocks.F_REF) ** 2 * 1e-12 * 1e3 / grid / 1e20
    print(f"{total[0]:.4g} rad^2/Hz at {grid[0]:g} Hz against {expected[0]:.4g}")
    assert total[0] == pytest.approx(expected[0], rel=0.01)
    assert total[0] / total[5] == pytest.approx(grid[5] / grid[0], rel=0.05)


def test_pfd_noise_counts_both_flops(monkeypatch, tmp_path):
    print("the PFD's share is twice its up flop's, one flop on each edge")
    grid = blocks.noise_grid()
    fake_stage_runs(monkeypatch, tmp_path, [stage_table(1e-16, 0.0), stage_table(1e-16, 0.0)])
    flops, _ = blocks.pfd_noise([1e10, 1e10], grid)
    single, _, _ = blocks.stage_noise("one", "one", "", [("va", "a", "b", 1e10), ("vc", "c", "d", 1e10)], grid)
    assert flops == pytest.approx(2 * single)


def test_stage_noise_missing_trip_fails(monkeypatch, tmp_path):
    print("a switching point that ngspice did not print must fail")
    fake_stage_runs(monkeypatch, tmp_path, [stage_table(1e-16, 0.0)], trips=[])
    with pytest.raises(SimulationError):
        blocks.stage_noise("one", "one", "", [("va", "a", "b", 1e10)], blocks.noise_grid())


def test_stage_noise_garbled_table_fails(monkeypatch, tmp_path):
    print("a garbled noise table must fail")
    table = stage_table(1e-16, 0.0).replace("e-08 ", "e-08? ", 1)
    fake_stage_runs(monkeypatch, tmp_path, [table])
    with pytest.raises(SimulationError):
        blocks.stage_noise("one", "one", "", [("va", "a", "b", 1e10)], blocks.noise_grid())


def test_cell_elements_by_pattern(tmp_path, monkeypatch):
    print("capacitors found by a pattern however many there are; a missing element fails")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss gf gn\n"
                       "XRF1 gn gf vss sky130_fd_pr__res_high_po w=0.35 l=1932 $ filter\n"
                       "XCF1 gf vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55\n"
                       "XCF3 gf vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55\n"
                       ".ends vco\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(netlist))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    found = blocks.cell_elements("vco", ("XRF1", r"XCF\d+"))
    assert sorted(found) == ["XCF1", "XCF3", "XRF1"]
    assert found["XCF3"] == ("sky130_fd_pr__cap_mim_m3_1", {"w": "55", "l": "55"})
    with pytest.raises(SimulationError):
        blocks.cell_elements("vco", ("XRF2",))


# Loop parameters without the noise runs

def fake_blocks(monkeypatch, calls):
    """Block runs replaced by fixed results, each call recorded by name."""
    def record(name, result):
        def run(*arguments):
            calls.append(name)
            return result
        monkeypatch.setattr(blocks, name, run)

    grid = blocks.noise_grid()
    frequencies = [900e6 - 10e6 * code for code in blocks.CODES]
    record("band_table_at_vmid", (frequencies, 0.85, 0.0))
    record("lock_curve", ([700e6, 725e6, 750e6, 775e6, 800e6], 0.0))
    record("lock_point", {"low": 748e6, "high": 754e6, "settled": 751e6, "cpu": 0.0})
    record("isf_run", {"isf": {"n1": (np.array([0.0, 0.5]), np.array([1.0, 2.0]))}})
    record("pump", {"source": 101e-6, "sink": 99e-6, "up_width": 200e-12, "down_width": 300e-12,
                    "ref_slews": [2e10, 1e10], "flop_slews": [1e10, 1e10]})
    record("passives", ({"c1_f": 40e-12, "r2_ohm": 10e3, "c2_f": 4e-12, "r3_ohm": 2e3, "c3_f": 1e-12,
                         "vco_input_f": 0.1e-12, "vco_pole_hz": 8e6,
                         "bias_filter_tau_s": 34e-6}, 0.0))
    record("oscillator_noise", (grid, np.ones(grid.size), np.ones(grid.size), 0.0))
    record("pump_noise", (grid, np.ones(grid.size), 0.0))
    record("reference_noise", (np.ones(grid.size), 0.0))
    record("pfd_noise", (np.ones(grid.size), 0.0))
    record("divider_noise", (np.ones(grid.size), 0.0))
    record("corrector_noise", (np.ones(grid.size), 0.0))
    record("pump_charge", {"phase_error_s": [-1e-9, -50e-12, 0.0, 50e-12, 1e-9],
                           "charge_c": [-50e-15, -3e-15, 0.0, 3e-15, 50e-15], "cpu": 0.0})
    monkeypatch.setattr(blocks, "netlist_kind", lambda: "schematic")


def test_loop_parameters_skip_noise_runs(monkeypatch):
    print("the loop's parameters match the model bench's without the impulse-sensitivity, noise and charge runs")
    monkeypatch.setattr(bench, "corner_environment", lambda environment: "tt")
    full_calls, loop_calls = [], []
    fake_blocks(monkeypatch, full_calls)
    full = bench.measure()
    fake_blocks(monkeypatch, loop_calls)
    loop = bench.loop_parameters()

    noise_runs = {"isf_run", "oscillator_noise", "pump_noise", "reference_noise", "pfd_noise", "divider_noise",
                  "corrector_noise", "pump_charge"}
    assert noise_runs <= set(full_calls)
    assert not noise_runs & set(loop_calls)
    assert set(loop_calls) == set(full_calls) - noise_runs
    assert loop["vctrl_lock_v"] == pytest.approx(0.85 + (750e6 - 751e6) / 60e6)
    assert loop["kvco_hz_per_v"] == pytest.approx(60e6)
    assert "noise" in full and "isf_ps_per_fc" in full
    assert "noise" not in loop and "isf_ps_per_fc" not in loop and "pump_charge" not in loop
    assert full["pump_charge"]["charge_c"][3] == 3e-15
    assert full["settling"]["tau_s"] == loop["settling"]["tau_s"] == 34e-6
    assert full["settling"]["start_error_pct"] == full["settling"]["drift_ppm_per_us"] == 0.0
    shared = set(full) - {"noise", "noise_method", "isf_ps_per_fc", "pump_charge", "source", "measure_cpu_minutes"}
    assert set(loop) == shared | {"source", "measure_cpu_minutes"}
    for key in shared:
        assert loop[key] == full[key], key


# V-to-I pole

def test_fit_pole_of_one_pole():
    frequency = np.geomspace(1e5, 1e8, 61)
    found = blocks.fit_pole(frequency, 0.42 / (1 + 1j * frequency / 9e6))
    print(f"fitted {found / 1e6:.4f} MHz against 9 MHz")
    assert found == pytest.approx(9e6, rel=1e-4)
    assert blocks.fit_pole(frequency, 0.42 / (1 + 1j * frequency / 18e6)) == pytest.approx(18e6, rel=1e-4)


def test_fit_pole_keeps_to_the_loop_band():
    frequency = np.geomspace(1e5, 1e8, 61)
    response = 1 / (1 + 1j * frequency / 8e6) / (1 + 1j * frequency / 200e6)
    found = blocks.fit_pole(frequency, response)
    print(f"two poles: fitted {found / 1e6:.3f} MHz")
    assert 7.5e6 < found < 8e6


@pytest.mark.parametrize("response", [
    lambda f: -1 / (1 + 1j * f / 9e6),
    lambda f: 1j * f / (1 + 1j * f / 9e6),
    lambda f: np.full(f.size, np.nan + 0j),
    lambda f: (1 / (1 + 1j * f / 9e6))[:-1],
])
def test_fit_pole_garbled_fails(response):
    frequency = np.geomspace(1e5, 1e8, 61)
    with pytest.raises(SimulationError):
        blocks.fit_pole(frequency, response(frequency))


def test_fit_pole_short_sweep_fails():
    frequency = np.geomspace(1e7, 1e8, 11)
    with pytest.raises(SimulationError):
        blocks.fit_pole(frequency, 1 / (1 + 1j * frequency / 9e6))


# Settling bounds of the lock time

SETTLING_ROWS = '''
[[spec]]
name = "vco_start"
figure = "vco_start.start_error_pct"
max = 0.3

[[spec]]
name = "vco_drift"
figure = "vco_start.drift_ppm_per_us"
min = -40
max = 50
'''


def test_settling_bounds_of_the_project():
    assert bench.settling_bounds() == (0.3, -50.0, 50.0)


def test_settling_bounds_read_each_row(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(SETTLING_ROWS)
    assert bench.settling_bounds(path) == (0.3, -40.0, 50.0)


@pytest.mark.parametrize("text", [
    SETTLING_ROWS.replace('name = "vco_drift"', 'name = "vco_drift_old"'),
    SETTLING_ROWS.replace("vco_start.start_error_pct", "vco.start_error_pct"),
    SETTLING_ROWS.replace("min = -40", "min = 60"),
    SETTLING_ROWS.replace("max = 0.3", "min = 0.3"),
    SETTLING_ROWS.replace("max = 0.3", 'max = "0.3"'),
    SETTLING_ROWS.replace("[[spec]]", "[[spec]", 1),
])
def test_settling_bounds_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        bench.settling_bounds(path)


def test_settling_bounds_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.settling_bounds(tmp_path / "none.toml")


def test_settling_cases_take_each_sign_and_bound():
    cases = bench.settling_cases(34e-6, (0.3, -40.0, 50.0))
    pairs = {(case["start_error_pct"], case["drift_ppm_per_us"]) for case in cases}
    assert pairs == {(0.3, 50.0), (0.3, -40.0), (-0.3, 50.0), (-0.3, -40.0)}
    assert all(case["tau_s"] == 34e-6 for case in cases)


def test_worst_lock_is_the_latest_in_either_order():
    assert bench.worst_lock([663, 700, 650]) == (1, 700)
    assert bench.worst_lock([700, 663]) == (0, 700)
    assert bench.worst_lock([663, 700]) == (1, 700)


def test_worst_lock_of_no_case_fails():
    with pytest.raises(RuntimeError):
        bench.worst_lock([])
