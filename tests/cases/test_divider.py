"""Divider bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import divider  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 0.6e-9
MODULI = [20, 17, 23, 19, 16, 24, 21, 18, 31, 16, 22, 16, 31]


def edge_trains(moduli, lag, jitter=0.0, seed=3):
    """Clock edges and the fb edges that a chain with the given moduli launches lag after its clock edge."""
    clock = np.arange(sum(moduli) + 40) * PERIOD + 1e-9
    starts = 5 + np.concatenate(([0], np.cumsum(moduli)))
    noise = np.random.default_rng(seed).uniform(-jitter, jitter, starts.size)
    return clock, clock[starts] + lag + noise


@pytest.mark.parametrize("lag", [0.0, 0.1e-9, 0.55e-9, 1.37e-9])
def test_counts_follow_the_moduli(lag):
    print(f"fb {lag * 1e9:.2f} ns after its clock edge")
    clock, fb = edge_trains(MODULI, lag, jitter=0.1e-9)
    counts = divider.period_counts(clock, fb)
    assert counts == MODULI
    assert divider.count_errors(counts, MODULI) == 0


def test_a_missing_fb_edge_is_caught():
    clock, fb = edge_trains(MODULI, 0.3e-9)
    counts = divider.period_counts(clock, np.delete(fb, 4))
    print("counts with one fb edge left out", counts)
    assert counts[3] == MODULI[3] + MODULI[4]
    assert divider.count_errors(counts, MODULI) >= 2


def test_an_extra_fb_edge_is_caught():
    clock, fb = edge_trains(MODULI, 0.3e-9)
    counts = divider.period_counts(clock, np.insert(fb, 6, fb[5] + 7.3 * PERIOD))
    print("counts with one fb edge added", counts)
    assert counts[5] == 7
    assert divider.count_errors(counts, MODULI) >= 2


def test_an_fb_edge_after_the_last_clock_edge_is_dropped():
    clock, fb = edge_trains(MODULI, 0.3e-9)
    clock = clock[clock < fb[-1]]
    kept = divider.covered(fb, clock)
    print(f"{fb.size} fb edges, {kept.size} kept")
    assert np.array_equal(kept, fb[:-1])
    assert divider.period_counts(clock, kept) == MODULI[:-1]
    assert np.array_equal(divider.covered(fb, np.append(clock, fb[-1] + PERIOD)), fb)
    with pytest.raises(ValueError):
        divider.covered(fb, np.array([]))


def test_a_missing_clock_edge_is_caught():
    clock, fb = edge_trains(MODULI, 0.3e-9)
    counts = divider.period_counts(np.delete(clock, 60), fb)
    print("counts with one clock edge left out", counts)
    assert divider.count_errors(counts, MODULI) == 1


def test_a_count_off_by_one_either_way_is_wrong():
    assert divider.count_errors([20, 17, 23], [20, 17, 23]) == 0
    assert divider.count_errors([20, 18, 23], [20, 17, 23]) == 1
    assert divider.count_errors([20, 17, 22], [20, 17, 23]) == 1
    assert divider.count_errors([40, 17], [20, 17]) == 1
    assert divider.count_errors([20, 17], [20, 17, 23]) == 1
    with pytest.raises(ValueError):
        divider.count_errors([20], [])


@pytest.mark.parametrize("garble", ["unsorted", "nan", "short", "uncovered", "shape"])
def test_garbled_edges_fail(garble):
    clock, fb = edge_trains(MODULI, 0.3e-9)
    if garble == "unsorted":
        fb[[2, 3]] = fb[[3, 2]]
    elif garble == "nan":
        clock[10] = np.nan
    elif garble == "short":
        fb = fb[:1]
    elif garble == "uncovered":
        clock = clock[: len(clock) // 2]
    else:
        fb = np.vstack((fb, fb))
    with pytest.raises(ValueError):
        divider.period_counts(clock, fb)


def test_rising_edges_of_a_known_square_wave():
    time = np.linspace(0, 10e-9, 2001)
    wave = np.where((time % 2e-9) < 0.5e-9, 1.8, 0.0)
    edges = divider.rising_edges(time, wave, 0.9)
    print("rising edges", edges)
    assert np.allclose(edges, [2e-9, 4e-9, 6e-9, 8e-9], atol=5e-12)
    falling = divider.rising_edges(time, -wave, -0.9)
    assert np.allclose(falling, [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9, 8.5e-9], atol=5e-12)


def test_rising_edges_rejects_bad_waves():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        divider.rising_edges(time, np.zeros(10), 0.9)
    with pytest.raises(ValueError):
        divider.rising_edges(time[::-1], np.zeros(11), 0.9)
    wave = np.zeros(11)
    wave[4] = np.inf
    with pytest.raises(ValueError):
        divider.rising_edges(time, wave, 0.9)


def test_waveform_file(tmp_path):
    path = tmp_path / "counts.txt"
    rows = "\n".join(f" {k * 1e-11:.6e} {0.018 * k:.6e} {1.8:.6e}" for k in range(120))
    path.write_text(" time v(in) v(fb)\n" + rows + "\n")
    time, waves = divider.read_waves(path, ["in", "fb"])
    assert time.size == 120 and waves["fb"][0] == 1.8 and waves["in"][100] == pytest.approx(1.8)


@pytest.mark.parametrize("garble", ["missing", "header", "text", "columns"])
def test_garbled_waveform_file_fails(tmp_path, garble):
    path = tmp_path / "counts.txt"
    rows = [f" {k * 1e-11:.6e} {0.018 * k:.6e} {1.8:.6e}" for k in range(120)]
    header = " time v(in) v(fb)"
    if garble == "header":
        header = " time v(fb) v(in)"
    elif garble == "text":
        rows[50] = " 5.0e-10 nan? 1.8"
    elif garble == "columns":
        rows[50] = " 5.0e-10 0.9"
    if garble != "missing":
        path.write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(spicerun.SimulationError):
        divider.read_waves(path, ["in", "fb"])


def test_state_table_drives_p_with_bit_0_first():
    table = divider.state_table([16, 31, 20, 17])
    lines = [line.split() for line in table.split("\n") if line and not line.startswith("*")]
    print(table)
    assert lines[0] == ["0", "0s", "0s", "0s", "0s", "0", "->", "1"]
    assert lines[2][:5] == ["1", "1s", "1s", "1s", "1s"]
    assert lines[4][:5] == ["2", "0s", "0s", "1s", "0s"]
    assert lines[6][:5] == ["3", "1s", "0s", "0s", "0s"]
    assert lines[-1][-1] == "3"
    with pytest.raises(ValueError):
        divider.state_table([20, 32])
    with pytest.raises(ValueError):
        divider.state_table([15])


def test_mash_moduli_average_the_fraction():
    moduli = divider.mash_moduli(4000, fraction=0.9009)
    print("mean modulus", np.mean(moduli))
    assert min(moduli) >= 16 and max(moduli) <= 23
    assert np.mean(moduli) == pytest.approx(19.9009, abs=2e-3)
    assert np.mean(divider.mash_moduli(4000, fraction=0.25)) == pytest.approx(19.25, abs=2e-3)


def test_the_two_runs_count_every_modulus_once():
    orders = divider.EARLY_ORDER + divider.LATE_ORDER
    print("early", divider.EARLY_ORDER, "late", divider.LATE_ORDER)
    assert sorted(orders) == list(range(16, 32))
    assert divider.early_sequence()[1:] == divider.EARLY_ORDER
    assert divider.late_sequence()[1:1 + len(divider.LATE_ORDER)] == divider.LATE_ORDER
    assert divider.late_sequence()[-divider.MASH_LENGTH:] == divider.mash_moduli(divider.MASH_LENGTH)


def test_soonest_read_flips():
    assert divider.soonest_read_flips([16, 24]) == {(3, 1)}
    assert divider.soonest_read_flips([16, 31]) == {(0, 1)}
    assert divider.soonest_read_flips([31, 16]) == {(0, 0), (1, 0), (2, 0), (3, 0)}
    assert divider.soonest_read_flips([17, 28]) == {(0, 0), (2, 1)}
    assert divider.soonest_read_flips([20, 20]) == set()


def test_late_run_sets_every_bit_both_ways_where_it_is_read_soonest():
    flips = divider.soonest_read_flips(divider.late_sequence())
    print("late run flips", sorted(flips))
    assert flips == {(bit, value) for bit in range(4) for value in (0, 1)}


def test_early_run_sets_every_bit_both_ways():
    moduli = [modulus - 16 for modulus in divider.early_sequence()]
    for bit in range(4):
        levels = [p >> bit & 1 for p in moduli]
        changes = {(before, after) for before, after in zip(levels, levels[1:]) if before != after}
        assert changes == {(0, 1), (1, 0)}, f"bit {bit}"


def test_expected_counts_add_whole_spare_periods():
    moduli = [20, 16, 19, 27]
    assert divider.expected_counts(moduli, 16 + 19 + 27 + 2) == [16, 19, 27]
    assert divider.expected_counts(moduli, 16 + 19 + 27 + 2 + 26.9) == [16, 19, 27]
    assert divider.expected_counts(moduli, 16 + 19 + 27 + 2 + 27) == [16, 19, 27, 27]
    assert divider.expected_counts(moduli, 16 + 19 + 27 + 2 + 55) == [16, 19, 27, 27, 27]
    with pytest.raises(ValueError):
        divider.expected_counts(moduli, 60)


def test_read_edges_are_the_clock_edges_that_end_modout():
    clock = np.arange(1, 30) * 1e-9
    rises = np.array([3.05e-9, 20.05e-9])
    falls = np.array([4.06e-9, 21.06e-9])
    reads = divider.read_edges(clock, rises, falls)
    print("reads", reads)
    assert np.allclose(reads, [4e-9, 21e-9])


def test_read_edges_of_a_longer_high_time_and_an_open_end():
    clock = np.arange(1, 30) * 1e-9
    reads = divider.read_edges(clock, np.array([3.05e-9, 27.05e-9]), np.array([6.06e-9]))
    assert np.allclose(reads, [4e-9, 5e-9, 6e-9, 28e-9, 29e-9])


@pytest.mark.parametrize("garble", ["double", "empty", "unsorted"])
def test_read_edges_refuse_garbled_edges(garble):
    clock = np.arange(1, 30) * 1e-9
    rises, falls = np.array([3.05e-9, 20.05e-9]), np.array([4.06e-9, 21.06e-9])
    if garble == "double":
        falls = falls[1:]
    elif garble == "empty":
        clock = np.array([])
    else:
        rises = rises[::-1]
    with pytest.raises(ValueError):
        divider.read_edges(clock, rises, falls)


@pytest.mark.parametrize("worst_first", [True, False])
def test_p_window_takes_the_nearest_reads_on_both_sides(worst_first):
    fb = np.array([0.0, 20e-9, 40e-9, 60e-9, 80e-9])
    first = [5.1e-9, 4.6e-9] if worst_first else [4.6e-9, 5.1e-9]
    last = [-5.5e-9, -7.0e-9] if worst_first else [-7.0e-9, -5.5e-9]
    reads_bit0 = np.array([fb[1] + first[0], fb[2] + first[1], fb[3] + 4.8e-9])
    reads_bit3 = np.array([fb[1] + last[0], fb[2] + last[1], fb[3] + 6e-9, fb[4] - 6e-9])
    opens, closes = divider.p_window(fb, [reads_bit0, reads_bit3])
    print(f"window {opens * 1e9:.2f} to {closes * 1e9:.2f} ns")
    assert opens == pytest.approx(-5.5e-9)
    assert closes == pytest.approx(4.6e-9)


def test_p_window_refuses_a_period_without_reads():
    fb = np.array([0.0, 20e-9, 40e-9, 60e-9])
    with pytest.raises(ValueError):
        divider.p_window(fb, [np.array([fb[1] + 5e-9, fb[2] - 6e-9])])
    with pytest.raises(ValueError):
        divider.p_window(fb[:2], [np.array([5e-9])])


@pytest.mark.parametrize("late_bit", [0, 3])
def test_p_delays_measure_every_bit_from_its_fb_edge(late_bit):
    time = np.linspace(0, 40e-9, 40001)
    fb = np.array([5e-9, 25e-9])
    waves = {}
    for bit in range(4):
        delay = 1.45e-9 if bit == late_bit else 1.1e-9
        waves[f"p{bit}"] = np.where((time > fb[0] + delay) & (time < fb[1] + delay), 1.8, 0.0)
    delays = divider.p_delays(time, waves, fb, 0.9)
    print(f"bit {late_bit} late: delays {np.round(delays * 1e9, 3)} ns")
    assert delays.size == 8
    assert delays.min() == pytest.approx(1.1e-9, abs=2e-12)
    assert delays.max() == pytest.approx(1.45e-9, abs=2e-12)
