"""Figures of the logic bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_trace as measure  # noqa: E402
from logic_loop import Comparator, band_extremes  # noqa: E402

WIDTHS = {"band": 5, "p": 4, "locked": 1}


# lock cycle

def test_first_rise_finds_the_edge():
    cycles = list(range(1, 11))
    levels = [0, 0, 0, 0, 0, 0, 1, 1, 0, 1]
    assert measure.first_rise(cycles, levels) == 7
    assert measure.first_rise([10, 20, 40], [0, 0, 1]) == 40


def test_first_rise_ignores_a_falling_edge():
    assert measure.first_rise([1, 2, 3, 4, 5], [0, 1, 0, 0, 1]) == 2
    with pytest.raises(ValueError, match="never rises"):
        measure.first_rise([1, 2, 3], [0, 0, 0])


@pytest.mark.parametrize("cycles, levels", [
    ([], []),
    ([1, 2], [0]),
    ([1, 1, 2], [0, 0, 1]),
    ([3, 2, 1], [0, 0, 1]),
    ([1, 2, 3], [0, 2, 1]),
    ([1, 2, 3], [1, 1, 1]),
])
def test_first_rise_rejects_garbled_traces(cycles, levels):
    with pytest.raises(ValueError):
        measure.first_rise(cycles, levels)


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(f"{measure.TRACE_HEADER}\n1 0 0\n2 0 0\n3 1 0\n")
    cycles, locked, failed = measure.read_trace(path)
    assert (cycles, locked, failed) == ([1, 2, 3], [0, 0, 1], [0, 0, 0])
    assert measure.first_rise(cycles, locked) == 3


@pytest.mark.parametrize("text", [
    "",
    "1 0 0\n",
    f"{measure.TRACE_HEADER}\n",
    f"{measure.TRACE_HEADER}\n1 0\n",
    f"{measure.TRACE_HEADER}\n1 x 0\n",
    f"{measure.TRACE_HEADER}\none 0 0\n",
    f"{measure.TRACE_HEADER}\n1 0 0 0\n",
])
def test_trace_reader_rejects_garbled(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_trace(path)


def test_trace_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_trace(tmp_path / "trace.txt")


# unknown outputs

def test_unknown_bits_counts_each_bit():
    assert measure.unknown_bits({"band": "10000", "p": "0100", "locked": "0"}, WIDTHS) == 0
    assert measure.unknown_bits({"band": "1x0z0", "p": "XXXX", "locked": "0"}, WIDTHS) == 6
    assert measure.unknown_bits({"band": "10000", "p": "0100", "locked": "U"}, WIDTHS) == 1


@pytest.mark.parametrize("values", [
    {"band": "10000", "p": "0100"},
    {"band": "10000", "p": "0100", "locked": "0", "ready": "0"},
    {"band": "1000", "p": "0100", "locked": "0"},
    {"band": "10a00", "p": "0100", "locked": "0"},
    {"band": "", "p": "0100", "locked": "0"},
])
def test_unknown_bits_rejects_garbled(values):
    with pytest.raises((KeyError, ValueError)):
        measure.unknown_bits(values, WIDTHS)


# case results

def junit(cases):
    body = "".join(f'<testcase classname="cases" name="{name}">{extra}</testcase>' for name, extra in cases)
    return f'<?xml version="1.0"?><testsuites><testsuite name="cases">{body}</testsuite></testsuites>'


def test_results_count_failures_and_absent_cases(tmp_path):
    path = tmp_path / "cases.xml"
    path.write_text(junit([("one", ""), ("two", '<failure message="no lock"/>'), ("three", "")]))
    results = measure.read_results(path, ("one", "two", "three"))
    assert results["cases"] == 3 and results["failed"] == ["two"]
    results = measure.read_results(path, ("one", "two", "three", "four"))
    assert results["cases"] == 4 and results["failed"] == ["two", "four"] and results["absent"] == ["four"]


@pytest.mark.parametrize("extra", ['<error message="crash"/>', '<skipped/>'])
def test_results_count_errors_and_skips_as_failures(tmp_path, extra):
    path = tmp_path / "cases.xml"
    path.write_text(junit([("one", extra)]))
    assert measure.read_results(path, ("one",))["failed"] == ["one"]


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite>",
    junit([("one", ""), ("one", "")]),
    junit([("one", ""), ("five", "")]),
    junit([("", "")]),
])
def test_results_reject_garbled(tmp_path, text):
    path = tmp_path / "cases.xml"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_results(path, ("one",))


def test_results_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_results(tmp_path / "cases.xml", ("one",))


# d_cosim output log

def test_logic_log_reader(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(f"{measure.LOG_HEADER}\n1450 0 1 1 0 16 4 32 0 0 0 0\n147116 1 0 0 1 17 4 32 0 0 0 0\n")
    rows = measure.read_logic_log(path)
    assert [row["band"] for row in rows] == [16, 17]
    assert rows[1]["loop_en"] == 1 and rows[1]["preset"] == 0
    assert rows[1]["time"] == pytest.approx(147.116e-9)


@pytest.mark.parametrize("line", [
    "1450 0 1 1 0 16 4 32 0 0 0",
    "1450 0 1 1 0 x 4 32 0 0 0 0",
    "1450 0 1 1 0 32 4 32 0 0 0 0",
    "1450 0 2 1 0 16 4 32 0 0 0 0",
])
def test_logic_log_reader_rejects_garbled(tmp_path, line):
    path = tmp_path / "logic.log"
    path.write_text(f"{measure.LOG_HEADER}\n{line}\n")
    with pytest.raises(ValueError):
        measure.read_logic_log(path)


def test_logic_log_reader_rejects_time_going_back(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(f"{measure.LOG_HEADER}\n2000 0 1 1 0 16 4 32 0 0 0 0\n1000 1 1 1 0 16 4 32 0 0 0 0\n")
    with pytest.raises(ValueError):
        measure.read_logic_log(path)


# trim code moves

def test_code_moves_give_cycle_and_sign():
    cycles = list(range(100, 110))
    codes = [40, 40, 41, 41, 41, 40, 40, 42, 42, 42]
    assert measure.code_moves(cycles, codes) == [(102, 1), (105, -1), (107, 2)]
    assert measure.code_moves(cycles, codes[::-1]) == [(103, -2), (105, 1), (108, -1)]
    assert measure.code_moves([1, 2, 3], [5, 5, 5]) == []


def test_least_spacing_of_moves():
    assert measure.least_spacing([(100, 1), (228, -1), (300, 1)]) == 72
    assert measure.least_spacing([(100, 1), (172, -1), (300, 1)]) == 72
    assert measure.least_spacing([(100, 1)]) is None


@pytest.mark.parametrize("cycles, codes", [
    ([], []),
    ([1, 2], [40]),
    ([1, 1, 2], [40, 40, 41]),
    ([1, 2, 3], [40, 64, 63]),
    ([1, 2, 3], [40, -1, 0]),
    ([1, 2, 3], [40, 40.5, 41]),
])
def test_code_moves_reject_garbled(cycles, codes):
    with pytest.raises(ValueError):
        measure.code_moves(cycles, codes)


# bench models

def test_bank_extremes_either_way_round():
    table = {"codes": [0, 1], "vctrl_v": [0.4, 0.8, 1.2], "freq_hz": [[900e6, 1000e6, 1100e6], [600e6, 700e6, 800e6]]}
    params = {"band_table": table, "control_range_v": [0.4, 1.2]}
    assert band_extremes(params) == (1100e6, 600e6)
    table["freq_hz"].reverse()
    assert band_extremes(params) == (1100e6, 600e6)
    params["control_range_v"] = [0.8, 1.2]
    assert band_extremes(params) == (1100e6, 700e6)


def test_comparator_follows_the_code():
    comparator = Comparator(0.42, step=0.0025, lag_cycles=1.0)
    assert comparator.duty(32) == pytest.approx(0.42)
    assert comparator.duty(63) == pytest.approx(0.42 + 31 * 0.0025)
    assert comparator.clock(32, 1) == 0 and comparator.clock(32, 0) == 0
    high = Comparator(0.58, lag_cycles=1.0)
    assert high.clock(32, 1) == 1 and high.clock(0, 1) == 0
    assert Comparator(0.58, stuck=0).clock(32, 1) == 0


def test_comparator_threshold_follows_the_side():
    comparator = Comparator(0.5, step=0.0025, lag_cycles=1.0, delta=0.004)
    assert comparator.threshold(1) == pytest.approx(0.504)
    assert comparator.threshold(0) == pytest.approx(0.496)

    # 0.5025 and 0.4975 lie inside the band, 0.505 and 0.495 outside it
    assert comparator.clock(33, 1) == 0 and comparator.clock(33, 0) == 1
    assert comparator.clock(31, 1) == 0 and comparator.clock(31, 0) == 1
    assert comparator.clock(34, 1) == 1 and comparator.clock(34, 0) == 1
    assert comparator.clock(30, 1) == 0 and comparator.clock(30, 0) == 0
    for side in (2, -1, None):
        with pytest.raises(ValueError):
            comparator.clock(32, side)


def test_comparator_ramp_moves_the_input():
    comparator = Comparator(0.47, step=0.0025, lag_cycles=1.0, delta=0.001)
    assert comparator.best() == pytest.approx(44.0)
    comparator.ramp(-0.01, 100)
    for _ in range(50):
        comparator.clock(44, 1)
    assert comparator.input_duty == pytest.approx(0.465)
    for _ in range(80):
        comparator.clock(44, 0)
    assert comparator.input_duty == pytest.approx(0.46)
    assert comparator.best() == pytest.approx(48.0)
    assert comparator.clock(44, 0) == 0 and comparator.clock(52, 1) == 1
    with pytest.raises(ValueError):
        comparator.ramp(0.01, 0)
