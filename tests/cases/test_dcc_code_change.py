"""Corrector code change bench: the schedule, the bit sources and the edge displacement"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]

sys.path.insert(0, str(ROOT / "benches"))
import dcc_code_change as bench  # noqa: E402

PERIOD = bench.PERIOD


def test_schedule_covers_every_pair_phase_and_direction():
    print("16 phases up and down for each pair, phases a sixteenth apart")
    changes, stop = bench.schedule()
    counted = [(old, new) for _, old, new, counted in changes if counted]
    for low, high in bench.PAIRS:
        assert counted.count((low, high)) == bench.PHASES
        assert counted.count((high, low)) == bench.PHASES
    assert len(counted) == 2 * bench.PHASES * len(bench.PAIRS)
    ups = [at for at, old, new, counted in changes if counted and (old, new) == (15, 16)]
    phases = sorted(((at - bench.START) / PERIOD) % 1 for at in ups)
    assert phases == pytest.approx([index / bench.PHASES for index in range(bench.PHASES)], abs=1e-6)
    times = [at for at, *_ in changes]
    assert all(later - earlier > (bench.HOLD - 0.5) * PERIOD for earlier, later in zip(times, times[1:]))
    assert stop > times[-1] + bench.HOLD * PERIOD


def test_code_runs_on_between_changes():
    print("each change starts from the code the last one left")
    changes, _ = bench.schedule()
    assert changes[0][1] == bench.PAIRS[0][0]
    for (_, _, new, _), (_, old, _, _) in zip(changes, changes[1:]):
        assert old == new


def pwl_value(line, moment):
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return float(np.interp(moment, numbers[0::2], numbers[1::2]))


def test_bit_sources_hold_the_inverted_code():
    print("each source, read between changes, is the inverted bit of the code")
    changes, _ = bench.schedule()
    lines = bench.bit_sources(changes, 1.8)
    assert len(lines) == bench.BITS
    for (at, _, new, _), following in zip(changes, changes[1:] + [(changes[-1][0] + 5 * PERIOD,)]):
        moment = (at + following[0]) / 2
        code = sum((pwl_value(line, moment) < 0.9) << bit for bit, line in enumerate(lines))
        assert code == new


def edges_at(offsets, start=0.0):
    """Input rises a period apart and one output edge at each offset behind its rise."""
    rises = start + PERIOD * np.arange(len(offsets) + 1)
    return rises, rises[:-1] + np.array(offsets)


# The measurement cases hold each code seven cycles, whatever the bench's own hold.
CASE_HOLD = 7


def displacement(rises, edges, change):
    return bench.displacement(rises, edges, change, hold=CASE_HOLD)


def case(around, old=700e-12, new=690e-12, hold=CASE_HOLD, before=6):
    """Offsets of the cycles before, around and after a change that comes just after rise number before."""
    offsets = [old] * (before - 1) + list(around) + [new] * 4
    assert len(around) == hold + 1
    rises, edges = edges_at(offsets)
    return rises, edges, rises[before] + 0.3 * PERIOD


def test_settled_move_is_no_displacement():
    print("a clean step from old to new, both directions")
    for old, new in ((700e-12, 690e-12), (690e-12, 700e-12)):
        around = [old, old, new, new, new, new, new, new]
        rises, edges, change = case(around, old, new)
        assert displacement(rises, edges, change) == pytest.approx(0, abs=1e-15)


def test_overshoot_counts_on_either_side():
    print("an edge 12 ps past the new code, and 7 ps before the old, in both directions")
    around = [700e-12, 700e-12, 678e-12, 690e-12, 690e-12, 690e-12, 690e-12, 690e-12]
    rises, edges, change = case(around)
    assert displacement(rises, edges, change) == pytest.approx(12e-12, abs=1e-14)
    around = [700e-12, 707e-12, 690e-12, 690e-12, 690e-12, 690e-12, 690e-12, 690e-12]
    rises, edges, change = case(around)
    assert displacement(rises, edges, change) == pytest.approx(7e-12, abs=1e-14)
    around = [690e-12, 690e-12, 712e-12, 700e-12, 700e-12, 700e-12, 700e-12, 700e-12]
    rises, edges, change = case(around, 690e-12, 700e-12)
    assert displacement(rises, edges, change) == pytest.approx(12e-12, abs=1e-14)


def test_edges_near_the_period_wrap():
    print("edges a few picoseconds either side of the next input rise")
    around = [PERIOD - 2e-12] * 2 + [PERIOD + 9e-12] + [PERIOD + 3e-12] * 5
    rises, edges, change = case(around, PERIOD - 2e-12, PERIOD + 3e-12)
    assert displacement(rises, edges, change) == pytest.approx(6e-12, abs=1e-14)


def test_missing_or_doubled_edge_is_a_whole_period():
    print("an edge dropped, then one doubled")
    around = [700e-12, 700e-12, 690e-12, 690e-12, 690e-12, 690e-12, 690e-12, 690e-12]
    rises, edges, change = case(around)
    assert displacement(rises, np.delete(edges, 7), change) == PERIOD
    assert displacement(rises, np.sort(np.append(edges, edges[7] + 0.1 * PERIOD)), change) == PERIOD
    assert displacement(rises, np.array([]), change) == PERIOD


def test_short_record_fails():
    print("a change too near the end of the record")
    around = [700e-12] * 8
    rises, edges, change = case(around)
    with pytest.raises(bench.RecordError):
        displacement(rises[:-6], edges[:-6], change)
    with pytest.raises(bench.RecordError):
        displacement(rises, edges, rises[1])


def clock_wave(rises, falls, stop, step=5e-12, supply=1.8):
    """Clock with 40 ps ramps centred on the given edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v = np.maximum(v, supply * np.clip((t - rise) / 40e-12 + 0.5, 0, 1) * np.clip((fall - t) / 40e-12 + 0.5, 0, 1))
    return t, v


def bench_waves(rise_glitch, fall_glitch):
    """Input, output and gp around two counted changes, each with a one-cycle glitch on one edge."""
    stop = bench.START + 24 * PERIOD
    cycles = int(stop / PERIOD)
    starts = PERIOD * np.arange(cycles)
    changes = [(bench.START + 0.3 * PERIOD, 15, 16, True), (bench.START + (bench.HOLD + 0.3) * PERIOD, 16, 31, True)]
    out_rises = starts + 0.5 * PERIOD
    out_falls = starts + 0.9 * PERIOD
    first = int(round(bench.START / PERIOD))
    out_rises[first + 1] += rise_glitch
    out_falls[first + bench.HOLD + 1] += fall_glitch
    t = np.arange(0, stop, 5e-12)
    return {"din": clock_wave(starts, starts + 0.5 * PERIOD, stop), "clk": clock_wave(out_rises, out_falls, stop),
            "xchain.xdcc.gp": (t, np.full_like(t, 0.8))}, changes


def test_figures_take_the_worst_edge_and_change_in_either_order():
    print("9 ps on a rise at the first change and 4 ps on a fall at the second, then swapped")
    waves, changes = bench_waves(9e-12, 4e-12)
    first = bench.figures(waves, changes, 1.8)
    assert first["displacement_ps"] == pytest.approx(9, abs=0.2)
    assert first["displacement_15_16_ps"] == pytest.approx(9, abs=0.2)
    assert first["displacement_16_31_ps"] == pytest.approx(4, abs=0.2)
    waves, changes = bench_waves(4e-12, 9e-12)
    second = bench.figures(waves, changes, 1.8)
    assert second["displacement_ps"] == pytest.approx(9, abs=0.2)
    assert second["displacement_16_31_ps"] == pytest.approx(9, abs=0.2)


def test_figures_refuse_an_input_that_stops():
    print("the input held low from the first change")
    waves, changes = bench_waves(0, 0)
    t, v = waves["din"]
    waves["din"] = (t, np.where(t > bench.START, 0.0, v))
    with pytest.raises(bench.RecordError):
        bench.figures(waves, changes, 1.8)


def test_clock_is_high_across_each_change_and_low_between():
    changes, _ = bench.schedule()
    line = bench.clock_source(changes, 1.8)
    for at, *_ in changes[:5]:
        assert pwl_value(line, at) == pytest.approx(1.8)
        assert pwl_value(line, at - bench.CLOCK_LEAD - 2 * bench.BIT_EDGE) == pytest.approx(0.0)
        assert pwl_value(line, at + bench.CLOCK_HIGH) == pytest.approx(0.0)


def test_clock_refuses_changes_too_close_together():
    with pytest.raises(bench.RecordError):
        bench.clock_source([(1e-9, 15, 16, True), (1.2e-9, 16, 15, True)], 1.8)
