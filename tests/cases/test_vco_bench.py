"""Oscillator bench calculations"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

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


def test_prediction_of_the_next_code():
    print("next code's frequencies from the codes before it")
    expected, margin = vco.extrapolate([[800.0, 1000.0]])
    assert expected == pytest.approx([800.0, 1000.0])
    assert margin == vco.NEXT_MARGIN
    # a geometric step, falling or rising with the code
    expected, margin = vco.extrapolate([[800.0, 1000.0], [760.0, 950.0]])
    assert expected == pytest.approx([722.0, 902.5])
    assert margin == vco.MARGIN
    assert vco.extrapolate([[760.0, 950.0], [800.0, 1000.0]])[0] == pytest.approx([800.0 * 800 / 760, 1000.0 * 1000 / 950])
    # only the last two codes count
    assert vco.extrapolate([[1.0, 1.0], [800.0, 1000.0], [760.0, 950.0]])[0] == pytest.approx([722.0, 902.5])


def test_prediction_needs_a_code():
    print("prediction with no code before it")
    with pytest.raises(vco.TableError):
        vco.extrapolate([])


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
    print("mean frequency of edges inside a count window")
    edges = np.arange(0, 2000) / 750e6
    assert vco_start.mean_frequency(edges, 0.1e-6, 1.8e-6) == pytest.approx(750e6, rel=1e-9)
    # a slower half after the window's end does not count
    slow = np.concatenate([edges, edges[-1] + np.arange(1, 500) / 500e6])
    assert vco_start.mean_frequency(slow, 0.1e-6, 2.0e-6) == pytest.approx(750e6, rel=1e-9)


def test_window_without_edges_fails():
    print("a count window with too few edges")
    with pytest.raises(vco_start.spicerun.SimulationError):
        vco_start.mean_frequency(np.array([1e-9, 2e-9, 3e-9]), 1e-6, 2e-6)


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
