"""Oscillator bench calculations"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[2]


def load_bench():
    spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load_bench()

VOLTS = [0.45, 0.65, 0.85, 1.05, 1.25]


def band(start, step):
    """A band rising linearly with the control voltage: start MHz at 0.45 V, step MHz per 0.2 V."""
    return [start + step * index for index in range(len(VOLTS))]


def rising_bank():
    """Three codes, frequency rising with the code; codes 1 and 2 overlap least."""
    return {0: band(500, 20), 1: band(560, 20), 2: band(630, 20)}


def falling_bank():
    """The same bands with the code running the other way."""
    rising = rising_bank()
    return {0: rising[2], 1: rising[1], 2: rising[0]}


# overlap of bands (560..640) and (630..710): (640 - 630) / 630
LEAST_OVERLAP = (640 - 630) / 630 * 100


def test_overlap_rising_bank():
    print("overlap, frequency rising with the code")
    overlap, first, second = vco.band_overlap(VOLTS, rising_bank())
    assert overlap == pytest.approx(LEAST_OVERLAP, rel=1e-9)
    assert (first, second) == (1, 2)


def test_overlap_falling_bank():
    print("overlap, frequency falling with the code")
    overlap, first, second = vco.band_overlap(VOLTS, falling_bank())
    assert overlap == pytest.approx(LEAST_OVERLAP, rel=1e-9)
    assert (first, second) == (0, 1)


def test_overlap_gap_is_negative():
    print("a gap between two bands")
    table = {0: band(500, 10), 1: band(600, 10)}
    overlap, _, _ = vco.band_overlap(VOLTS, table)
    assert overlap == pytest.approx((540 - 600) / 600 * 100, rel=1e-9)
    table = {0: table[1], 1: table[0]}
    assert vco.band_overlap(VOLTS, table)[0] == pytest.approx((540 - 600) / 600 * 100, rel=1e-9)


def test_overlap_takes_the_worst_pair_in_either_place():
    print("least overlap at the start and at the end of the bank")
    wide, narrow = {0: band(500, 40), 1: band(560, 40), 2: band(700, 10)}, {0: band(500, 10), 1: band(530, 40), 2: band(590, 40)}
    assert vco.band_overlap(VOLTS, wide)[1:] == (1, 2)
    assert vco.band_overlap(VOLTS, narrow)[1:] == (0, 1)
    assert vco.band_overlap(VOLTS, wide)[0] == pytest.approx((720 - 700) / 700 * 100, rel=1e-9)
    assert vco.band_overlap(VOLTS, narrow)[0] == pytest.approx((540 - 530) / 530 * 100, rel=1e-9)


def test_band_edges():
    print("lowest band at 0.45 V and highest at 1.25 V, both bank directions")
    for table in (rising_bank(), falling_bank()):
        assert vco.band_edges(VOLTS, table) == (500, 710)


def test_lock_band_and_crossing():
    print("lock band nearest 750 MHz at 0.85 V, and where it crosses")
    table = {0: band(700, 40), 1: band(720, 40), 2: band(760, 40)}
    # 780, 800 and 840 MHz at 0.85 V; code 0 passes 750 MHz halfway from 0.65 V (740) to 0.85 V (780)
    assert vco.lock_band(VOLTS, table, 750.0, 0.85) == (0, pytest.approx(0.70, abs=1e-9))
    reversed_table = {0: table[2], 1: table[1], 2: table[0]}
    assert vco.lock_band(VOLTS, reversed_table, 750.0, 0.85) == (2, pytest.approx(0.70, abs=1e-9))


def test_lock_band_between_columns():
    print("lock band from a table with only the ends of the control range")
    ends = [0.45, 1.25]
    # 740 and 760 MHz at 0.85 V, interpolated, are both 10 MHz from 750, and the tie goes to the lower code
    table = {0: [700.0, 780.0], 1: [720.0, 800.0], 2: [600.0, 700.0]}
    assert vco.lock_band(ends, table, 750.0, 0.85) == (0, pytest.approx(0.45 + 50 / 80 * 0.8))
    assert vco.lock_band(ends, table, 770.0, 0.85)[0] == 1
    with pytest.raises(vco.TableError):
        vco.lock_band(ends, table, 750.0, 1.30)


def test_crossing_on_a_falling_curve():
    print("crossing on a curve that falls with the voltage")
    assert vco.crossing([0.0, 1.0], [800.0, 700.0], 750.0) == pytest.approx(0.5)


def test_crossing_outside_the_band_fails():
    print("a band that never reaches the target")
    with pytest.raises(vco.TableError):
        vco.crossing(VOLTS, band(500, 10), 750.0)


def test_local_slope():
    print("local slope from points around the lock, in any order")
    points = [(0.85, 750.0), (0.80, 740.0), (0.90, 762.0)]
    assert vco.local_slope(points) == pytest.approx((762.0 - 740.0) / 0.10)
    assert vco.local_slope(list(reversed(points))) == pytest.approx(220.0)
    # a falling curve gives a negative slope, not its size
    assert vco.local_slope([(0.80, 762.0), (0.90, 740.0)]) == pytest.approx(-220.0)


def test_local_slope_needs_two_voltages():
    print("slope from a single voltage")
    with pytest.raises(vco.TableError):
        vco.local_slope([(0.85, 750.0)])
    with pytest.raises(vco.TableError):
        vco.local_slope([(0.85, 750.0), (0.85, 760.0)])


def test_table_round_trip():
    print("band table written and read back")
    text = vco.write_table(VOLTS, rising_bank())
    voltages, table = vco.read_table(text)
    assert voltages == VOLTS
    assert table == rising_bank()


@pytest.mark.parametrize("text", [
    "",
    "code,f_0.45v,f_1.25v\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n",
    "band,f_0.45v,f_1.25v\n0,500,600\n1,550,650\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n1,550\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n1,550,six hundred\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n2,550,650\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n0,550,650\n",
    "code,f_1.25v,f_0.45v\n0,500,600\n1,550,650\n",
    "code,f_0.45v,f_1.25v\n0,500,600\n1,0,650\n",
    "code,f_abc,f_1.25v\n0,500,600\n1,550,650\n",
])
def test_garbled_table_fails(text):
    print("garbled band table")
    with pytest.raises(vco.TableError):
        vco.read_table(text)


def test_missing_table_fails(tmp_path):
    print("missing band table")
    with pytest.raises(FileNotFoundError):
        vco.read_table((tmp_path / "vco_bands.csv").read_text())


def test_short_rows_fail_in_the_calculations():
    print("a band with a missing control voltage")
    table = rising_bank()
    table[1] = table[1][:-1]
    with pytest.raises(vco.TableError):
        vco.band_overlap(VOLTS, table)
    with pytest.raises(vco.TableError):
        vco.band_edges(VOLTS, table)
    with pytest.raises(vco.TableError):
        vco.band_overlap(VOLTS, {0: band(500, 10)})


def test_step_and_window():
    print("time step for 50 steps a cycle and a window for the counted periods")
    assert vco.step_for(1000.0) == pytest.approx(20.0)
    assert vco.step_for(1000.0) * 1e-12 * 1000e6 * vco.STEPS_PER_CYCLE <= 1
    assert vco.window_for(500.0) * 1e-9 >= (vco.PERIODS + 1) / 500e6


def load_start_bench():
    spec = importlib.util.spec_from_file_location("vco_start_bench", ROOT / "benches" / "vco_start.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco_start = load_start_bench()


def test_window_frequency():
    print("frequency of edges inside a window")
    edges = np.arange(0, 2000) / 750e6
    assert vco_start.window_frequency(edges, 0.1e-6, 1.8e-6) == pytest.approx(750e6, rel=1e-9)
    # a slower half after the window's end does not count
    slow = np.concatenate([edges, edges[-1] + np.arange(1, 500) / 500e6])
    assert vco_start.window_frequency(slow, 0.1e-6, 2.0e-6) == pytest.approx(750e6, rel=1e-9)
    assert vco_start.window_frequency(np.arange(0, 2000) / 375e6, 0.1e-6, 1.8e-6) == pytest.approx(375e6, rel=1e-9)


def test_window_frequency_spreads_edge_errors():
    print("edge errors that repeat every ten periods, as the step grid leaves them")
    pattern = np.array([1.42, -0.85, 0.49, -0.43, 0.18, -0.42, 1.1, -1.44, 1.38, -1.49]) * 1e-12
    edges = np.arange(0, 1000) / 750e6 + np.resize(pattern, 1000)
    # a count from the first to the last edge of this window is 17 ppm off
    inside = edges[(edges >= 0) & (edges <= 0.1e-6)]
    assert abs((inside.size - 1) / (inside[-1] - inside[0]) / 750e6 - 1) > 10e-6
    assert abs(vco_start.window_frequency(edges, 0, 0.1e-6) / 750e6 - 1) < 3e-6


def test_window_without_edges_fails():
    print("a window with too few edges")
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.window_frequency(np.array([1e-9, 2e-9, 3e-9]), 1e-6, 2e-6)


@pytest.mark.parametrize("edges", [[1e-9, 3e-9, 2e-9, 4e-9], [1e-9, 2e-9, float("nan"), 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail_the_window(edges):
    print("edge times out of order, missing or not a list")
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.window_frequency(np.array(edges), 0, 1e-6)


def test_bias_start_steps(monkeypatch):
    print("steps a cycle of the bias start, from the default or the environment")
    monkeypatch.delenv(vco_start.STEPS_VARIABLE, raising=False)
    assert vco_start.coarse_steps() == vco_start.COARSE_STEPS_PER_CYCLE
    monkeypatch.setenv(vco_start.STEPS_VARIABLE, "50")
    assert vco_start.coarse_steps() == 50
    for text in ("", "ten", "12.5", "4", "51"):
        monkeypatch.setenv(vco_start.STEPS_VARIABLE, text)
        with pytest.raises(vco_start.spicerun.SimulationError):
            vco_start.coarse_steps()


def test_start_error_both_ways():
    print("start error above and below the settled frequency")
    assert vco_start.error_pct(757.5, 750.0) == pytest.approx(1.0)
    assert vco_start.error_pct(742.5, 750.0) == pytest.approx(1.0)


RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(xvco.gf)\tvoltage
\t4\tv(xvco.xmn1.m#body)\tvoltage
Values:
 0\t1.0e-09
\t1.8
\t-1e-3
\t0.80
\t0.1
 1\t2.0e-09
\t1.8
\t-1e-3
\t0.81
\t0.2
"""


def test_handed_over_state(tmp_path, monkeypatch):
    print("node voltages at the last point of a raw file")
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    monkeypatch.setattr(vco_start, "MIN_NODES", 1)
    assert vco_start.read_state(path) == ".ic v(xvco.gf)=8.100000000e-01"


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("No. Points: 2", "No. Points: 3"),
    RAW.replace("Values:", "Numbers:"),
    RAW.replace("\t0.81\n", "\n"),
])
def test_garbled_state_fails(tmp_path, monkeypatch, text):
    print("garbled raw file")
    path = tmp_path / "state.raw"
    path.write_text(text)
    monkeypatch.setattr(vco_start, "MIN_NODES", 1)
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.read_state(path)


def test_missing_state_fails(tmp_path):
    print("missing raw file")
    with pytest.raises(OSError):
        vco_start.read_state(tmp_path / "state.raw")


# supply ripple spur

CARRIER_HZ = 750e6
TONE_HZ = 37.5e6


def modulated_edges(beta, tone_hz=TONE_HZ, periods=4, samples=50):
    """Rising zero crossings of sin(2 pi f0 t + beta sin(2 pi fm t)), and the waveform they come from."""
    step = 1 / (samples * CARRIER_HZ)
    t = np.arange(round(periods / TONE_HZ / step)) * step
    v = np.sin(2 * np.pi * CARRIER_HZ * t + beta * np.sin(2 * np.pi * tone_hz * t))
    edges = vco.measure.crossings(t, v, 0.0, "rise")
    return edges, t, v


def sideband_dbc(beta):
    return 20 * np.log10(special.j1(beta) / special.j0(beta))


def test_spur_of_a_known_tone():
    print("spur from phase modulation of known index")
    for beta in (0.005, 0.02, 0.1):
        edges, _, _ = modulated_edges(beta)
        assert vco.spur_dbc(edges, TONE_HZ) == pytest.approx(sideband_dbc(beta), abs=0.1)
    # -46 dBc at beta 0.01: twice the index reads 6 dB higher
    small, _, _ = modulated_edges(0.01)
    large, _, _ = modulated_edges(0.02)
    assert vco.spur_dbc(large, TONE_HZ) - vco.spur_dbc(small, TONE_HZ) == pytest.approx(6.02, abs=0.1)


def test_spur_matches_the_spectrum():
    print("spur from the edges against the sideband in the waveform's spectrum")
    edges, t, v = modulated_edges(0.04)
    spectrum = np.abs(np.fft.rfft(v))
    frequencies = np.fft.rfftfreq(t.size, t[1] - t[0])
    carrier = spectrum[np.argmin(np.abs(frequencies - CARRIER_HZ))]
    upper = spectrum[np.argmin(np.abs(frequencies - CARRIER_HZ - TONE_HZ))]
    lower = spectrum[np.argmin(np.abs(frequencies - CARRIER_HZ + TONE_HZ))]
    assert 20 * np.log10(upper / carrier) == pytest.approx(vco.spur_dbc(edges, TONE_HZ), abs=0.2)
    assert 20 * np.log10(lower / carrier) == pytest.approx(vco.spur_dbc(edges, TONE_HZ), abs=0.2)


def test_spur_ignores_a_steady_drift():
    print("a frequency ramp without the tone gives no spur")
    count = np.arange(300)
    edges = count / CARRIER_HZ * (1 - 1e-4 * count / count[-1])
    assert vco.spur_dbc(edges, TONE_HZ) < -100


def test_spur_at_another_tone_reads_low():
    print("modulation at twice the tone is not read as the tone's spur")
    edges, _, _ = modulated_edges(0.05, tone_hz=2 * TONE_HZ)
    assert vco.spur_dbc(edges, TONE_HZ) < sideband_dbc(0.05) - 20


@pytest.mark.parametrize("edges", [
    [],
    [1e-9, 2e-9, 3e-9],
    list(np.arange(40) / CARRIER_HZ),
    list(np.arange(200)[::-1] / CARRIER_HZ),
    list(np.arange(200) / CARRIER_HZ)[:-1] + [float("nan")],
])
def test_garbled_edges_fail_the_spur(edges):
    print("too few, too short, reversed or broken edges")
    with pytest.raises(vco.TableError):
        vco.spur_dbc(edges, TONE_HZ)


def settling_edges(beta, deficit=0.03, settle_s=10e-9, periods=2.1, samples=50):
    """Rising zero crossings of a carrier that starts a deficit slow and settles, with a tone of index beta."""
    step = 1 / (samples * CARRIER_HZ)
    t = np.arange(round(periods / TONE_HZ / step)) * step
    phase = 2 * np.pi * CARRIER_HZ * (t - deficit * settle_s * (1 - np.exp(-t / settle_s)))
    v = np.sin(phase + beta * np.sin(2 * np.pi * TONE_HZ * t))
    return vco.measure.crossings(t, v, 0.0, "rise")


def test_spur_against_a_clean_run():
    print("a start settling shared by both runs cancels; alone it reads as a spur")
    clean = settling_edges(0.0)
    for beta in (0.01, 0.04):
        edges = settling_edges(beta)
        assert vco.spur_dbc(edges, TONE_HZ, reference=clean) == pytest.approx(sideband_dbc(beta), abs=0.2)
        assert vco.spur_dbc(clean, TONE_HZ, reference=edges) == pytest.approx(sideband_dbc(beta), abs=0.2)
    assert vco.spur_dbc(clean, TONE_HZ) > sideband_dbc(0.01) + 6
    # twice the index reads 6 dB higher against the same clean run
    small = vco.spur_dbc(settling_edges(0.01), TONE_HZ, reference=clean)
    large = vco.spur_dbc(settling_edges(0.02), TONE_HZ, reference=clean)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_needs_paired_edges():
    print("a clean run shifted by an edge, or much shorter, is refused")
    clean = settling_edges(0.0)
    edges = settling_edges(0.02)
    with pytest.raises(vco.TableError):
        vco.spur_dbc(edges, TONE_HZ, reference=clean[1:])
    with pytest.raises(vco.TableError):
        vco.spur_dbc(edges, TONE_HZ, reference=clean[:-10])


@pytest.mark.parametrize("reference", [
    [],
    [1e-9, 2e-9, 3e-9],
    list(np.arange(200)[::-1] / CARRIER_HZ),
    list(np.arange(200) / CARRIER_HZ)[:-1] + [float("nan")],
])
def test_garbled_clean_run_fails_the_spur(reference):
    print("too few, reversed or broken edges of the clean run")
    edges = settling_edges(0.02)
    with pytest.raises(vco.TableError):
        vco.spur_dbc(edges, TONE_HZ, reference=reference)


# band held over temperature

def test_control_margin_of_a_line():
    print("margin of the spread's control voltages to the range's ends")
    # 200 MHz/V through 750 MHz at 0.85 V: 746.25 MHz at 0.83125 V, 750 at 0.85 V
    points = [(0.45, 670.0), (0.85, 750.0), (1.25, 830.0)]
    assert vco.control_margin_mv(points, (746.25, 750.0), 0.45, 1.25) == pytest.approx(381.25)
    # near the top of the range the upper end sets the margin
    high = [(0.45, 610.0), (1.25, 770.0)]
    assert vco.control_margin_mv(high, (746.25, 750.0), 0.45, 1.25) == pytest.approx(100.0)
    # a falling curve is read the same way
    falling = [(0.45, 830.0), (0.85, 750.0), (1.25, 670.0)]
    assert vco.control_margin_mv(falling, (746.25, 750.0), 0.45, 1.25) == pytest.approx(381.25)


def test_control_margin_outside_the_range_is_negative():
    print("a band that does not reach the spread inside the range")
    # 750 MHz would need 1.30 V on a 200 MHz/V band
    points = [(0.45, 580.0), (0.85, 660.0), (1.25, 740.0)]
    assert vco.control_margin_mv(points, (746.25, 750.0), 0.45, 1.25) == pytest.approx(-50.0)
    points = [(0.45, 760.0), (0.85, 840.0), (1.25, 920.0)]
    assert vco.control_margin_mv(points, (746.25, 750.0), 0.45, 1.25) == pytest.approx(-68.75)


def test_least_margin_in_both_orders():
    print("the worse temperature case, listed first or last")
    cold, hot = (120.0, "band 9 from -40 C at 125 C"), (35.0, "band 8 from 125 C at -40 C")
    assert vco.least_margin([cold, hot]) == hot
    assert vco.least_margin([hot, cold]) == hot
    assert vco.least_margin([(-5.0, "a"), (3.0, "b")]) == (-5.0, "a")
    assert vco.least_margin([(3.0, "b"), (-5.0, "a")]) == (-5.0, "a")


@pytest.mark.parametrize("points", [
    [],
    [(0.85, 750.0)],
    [(0.85, 750.0), (0.85, 760.0)],
    [(0.45, 700.0), (1.25, 0.0)],
    [(0.45, 700.0), (1.25, float("nan"))],
    [(0.45, 700.0), (1.25, 700.0)],
])
def test_garbled_margin_input_fails(points):
    print("margin from too few, repeated, flat or broken points")
    with pytest.raises(vco.TableError):
        vco.control_margin_mv(points, (746.25, 750.0), 0.45, 1.25)


def test_least_margin_needs_a_case():
    print("no temperature case")
    with pytest.raises(vco.TableError):
        vco.least_margin([])


# drift after settle falls

def ramp_edges(rate_ppm_per_us, start_hz=750e6, span_s=1e-6):
    """Rising edges of a clock whose frequency moves linearly from start_hz by the given rate."""
    rate = rate_ppm_per_us * 1e-6 / 1e-6
    count = np.arange(int(start_hz * span_s))
    if rate == 0:
        return count / start_hz
    return (-1 + np.sqrt(1 + 2 * rate * count / start_hz)) / rate


def drift_from_windows(edges, span_s=1e-6, window_s=0.1e-6):
    early = vco_start.window_frequency(edges, 0, window_s)
    late = vco_start.window_frequency(edges, span_s - window_s, span_s)
    return vco_start.drift_ppm_per_us(early, late, span_s - window_s)


def test_drift_of_a_known_ramp():
    print("drift of a linear frequency ramp, rising and falling")
    assert drift_from_windows(ramp_edges(100.0)) == pytest.approx(100.0, rel=0.01)
    assert drift_from_windows(ramp_edges(-40.0)) == pytest.approx(-40.0, rel=0.01)
    assert abs(drift_from_windows(ramp_edges(0.0))) < 0.01


def test_drift_sign_and_size():
    print("drift from two window frequencies")
    assert vco_start.drift_ppm_per_us(750e6, 750.075e6, 1e-6) == pytest.approx(100.0)
    assert vco_start.drift_ppm_per_us(750.075e6, 750e6, 1e-6) == pytest.approx(-100.0 / 1.0001)
    assert vco_start.drift_ppm_per_us(750e6, 750.075e6, 0.5e-6) == pytest.approx(200.0)


@pytest.mark.parametrize("early, late, separation", [(0.0, 750e6, 1e-6), (750e6, -1.0, 1e-6), (750e6, 750e6, 0.0),
                                                     (float("nan"), 750e6, 1e-6)])
def test_drift_needs_frequencies(early, late, separation):
    print("drift from a missing frequency or window")
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.drift_ppm_per_us(early, late, separation)


def test_start_steps():
    print("fine and coarse steps of the start bench, and the check on the fastest cycle")
    fine = vco_start.step_for(750e6, vco_start.STEPS_PER_CYCLE)
    coarse = vco_start.step_for(750e6, vco_start.COARSE_STEPS_PER_CYCLE)
    assert fine * 750e6 * vco_start.STEPS_PER_CYCLE == pytest.approx(1 / vco_start.STEP_MARGIN)
    assert coarse / fine == pytest.approx(vco_start.STEPS_PER_CYCLE / vco_start.COARSE_STEPS_PER_CYCLE)
    edges = np.arange(100) / 750e6
    vco_start.check_steps(edges, fine, "steady")
    # one short cycle among steady ones
    fast = np.sort(np.append(edges, edges[50] + 0.5 / 750e6))
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.check_steps(fast, fine, "fast")
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.check_steps(edges, coarse, "coarse")


def test_bias_start_settings():
    print("the coarse bias start takes a loose truncation check; at the fine step it runs as the fine runs")
    loose = vco_start.handover_analysis("start", 50e-12, 2e-6, True)
    exact = vco_start.handover_analysis("start", 20e-12, 2e-6, False)
    assert f"trtol={vco_start.COARSE_TRTOL}" in loose and "trtol" not in exact
    assert "tran 5.0000e-11 2.00000e-06" in loose and "write start.raw" in exact


def test_gate_value_at_the_release():
    print("filtered gate read at the release, and outside its run")
    wave = (np.array([0.0, 1e-9, 2e-9]), np.array([0.80, 0.81, 0.83]))
    assert vco_start.value_at(wave, 1.5e-9) == pytest.approx(0.82)
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.value_at(wave, 3e-9)
