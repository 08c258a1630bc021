"""Corrector over temperature: the deck's order, tracking as the logic's, held and tracked duty, the record"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1 / 750e6

sys.path.insert(0, str(ROOT / "benches"))
import dcc_temperature as bench  # noqa: E402


def steps(codes, start=50e-9, length=20 * PERIOD, aboves=None):
    """Simulated tracking decisions at the given codes, one window after another, sides alternating from high."""
    aboves = aboves or [0] * len(codes)
    return [{"code": code, "side": 1 - index % 2, "above": above, "fresh": 1,
             "window": (start + index * length, start + (index + 1) * length)}
            for index, (code, above) in enumerate(zip(codes, aboves))]


def output(duties, start=50e-9, length=20 * PERIOD, per_window=15):
    """Cycles, a flat waveform and the level, per_window cycles in each window at the given duty."""
    ends, values = [], []
    for index, duty in enumerate(duties):
        first = start + index * length + PERIOD
        ends += list(first + PERIOD * np.arange(per_window))
        values += [duty / 100] * per_window
    wave = (np.array([0.0, start + (len(duties) + 1) * length]), np.zeros(2))
    return (np.array(ends), np.array(values)), wave, 0.9


@pytest.fixture
def environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".temp 125\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_tracking_deck(environment):
    print("a tracking deck at -40 C: .temp after the header, the trim search deck's chain, both start codes")
    header, netlist = environment
    text = bench.deck("run", -40.0, starts={"42": 40, "58": 20})
    lines = text.splitlines()
    assert lines.index(f'.include "{header}"') < lines.index(".temp -40") < lines.index(f'.include "{netlist}"')
    assert bench.chain_subcircuit() in text
    assert "let start42 = 40" in lines and "let start58 = 20" in lines
    assert "foreach duty 42 58" in lines
    assert "trim_final" not in text
    assert "  while (decision < 400) and (ended eq 0) and (simulated < 40)" in lines
    assert "let stop_time = read + 104*refperiod + 1e-9" in lines
    assert ".ic v(xchain.xdcc.r)=0.8 v(xchain.xdcc.q)=1.2" in lines
    assert "chain load=150f" in text


def test_search_deck(environment):
    print("a search deck for both inputs from code 32 with side high")
    text = bench.deck("run", -40.0)
    lines = text.splitlines()
    assert "let start42 = 32" in lines and "let start58 = 32" in lines
    assert "let stop_time = read + 38*refperiod + 1e-9" in lines
    assert "track_step" not in text and "alter vside dc = 0" in text
    assert ".ic v(xchain.xdcc.r)=0.8 v(xchain.xdcc.q)=1.2" in lines


@pytest.mark.parametrize("above, move", [(1, -1), (0, 1)])
def test_replay_steps_after_four_like_votes(above, move):
    print(f"cmp {'high' if above else 'low'} at every decision moves the code by {move} after four votes")
    # side high votes down on cmp high at decisions 0, 2, 4, 6; side low votes up on cmp low at 1, 3, 5, 7
    last_vote = 6 if above else 7
    codes = [30] * (last_vote + 1) + [30 + move]
    result = bench.replay(steps(codes, aboves=[above] * len(codes)), 30)
    assert result == (30 + move, False, False)
    assert bench.replay(steps(codes[:-1], aboves=[above] * last_vote), 30) == (30, False, False)


def test_replay_ends_in_the_band():
    print("side high with cmp low and side low with cmp high end tracking at once")
    assert bench.replay(steps([30, 30], aboves=[0, 1]), 30) == (30, True, False)


def test_replay_run_of_votes_broken_by_the_other_side():
    print("three votes down, one up, then three more down: no move yet")
    aboves = [1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert bench.replay(steps([30] * len(aboves), aboves=aboves), 30) == (30, False, False)


def test_replay_off_the_bank():
    print("four votes up at code 63 run off the bank")
    aboves = [0] * 8
    assert bench.replay(steps([63] * 8, aboves=aboves), 63) == (63, True, True)


@pytest.mark.parametrize("broken", ["side", "code"])
def test_tracking_off_the_logic_fails(broken):
    print(f"a recorded tracking with a wrong {broken}")
    recorded = steps([30, 30, 30], aboves=[1, 1, 1])
    if broken == "side":
        recorded[1]["side"] = 1
    else:
        recorded[2]["code"] = 29
    with pytest.raises(bench.RecordError):
        bench.replay(recorded, 30)
    with pytest.raises(bench.RecordError):
        bench.check_tracking(steps([30, 30], aboves=[0, 1]), {"code": 31, "ended": 1, "failed": 0}, 30)


def test_replay_takes_repeated_and_implied_outcomes():
    print("cmp high at code 30 on side high, simulated once, then repeated and implied on side low")
    recorded = steps([30] * 7, aboves=[1] * 7)
    for step in recorded[1:]:
        step["fresh"] = 0
    assert bench.replay(recorded, 30) == (29, False, False)


@pytest.mark.parametrize("broken", ["repeated", "implied"])
def test_replay_refuses_an_outcome_no_simulation_gives(broken):
    print(f"a {broken} outcome that differs from the simulated one")
    recorded = steps([30] * 4, aboves=[1, 1, 1, 1])
    for step in recorded[1:]:
        step["fresh"] = 0
    recorded[2 if broken == "repeated" else 1]["above"] = 0
    with pytest.raises(bench.RecordError):
        bench.replay(recorded, 30)


def test_duty_read_in_simulated_windows_only():
    print("the held and tracked duty come from simulated decisions, not from repeated ones")
    codes = [40] * 7 + [41, 41, 41]
    recorded = steps(codes)
    for index in (1, 3, 5, 9):
        recorded[index]["fresh"] = 0
    duties = [47.0] * 7 + [49.6, 49.9, 20.0]
    figures, _, _ = bench.track_figures(recorded, {"ended": 1, "failed": 0, "code": 41}, output(duties), "hot", "58")
    assert figures["duty_held_hot_58_pct"] == pytest.approx(47.0)
    assert figures["duty_track_hot_58_pct"] == pytest.approx(49.9)
    assert figures["track_simulated_hot_58"] == 6
    assert bench.latest_at(recorded, 39) is None
    with pytest.raises(bench.RecordError):
        bench.track_figures([dict(step, fresh=0) for step in recorded], {"ended": 1, "failed": 0, "code": 41},
                            output(duties), "hot", "58")


@pytest.mark.parametrize("order", [(51.0, 51.6), (51.6, 51.0)])
def test_toggling_takes_the_worse_code(order):
    print(f"tracking that steps between codes 52 and 53 at {order[0]} and {order[1]}% to its limit")
    codes = ([52] * 8 + [53] * 8) * 2
    duties = [order[0]] * 8 + [order[1]] * 8
    duties = duties * 2
    recorded = steps(codes)
    end = {"ended": 0, "failed": 0, "code": 52}
    assert bench.end_codes(recorded, end) == [52, 53]
    figures, _, _ = bench.track_figures(recorded, end, output(duties), "cold", "42")
    assert figures["duty_track_cold_42_pct"] == pytest.approx(51.6)
    assert figures["code_track_cold_42"] == (53 if order[1] == 51.6 else 52)
    assert bench.end_codes(recorded, dict(end, ended=1)) == [52]


@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_held_and_tracked_duty(order):
    print(f"held at code 40 with 47%, tracked to 41 with 49.6%, the last decision at 41 ({order})")
    codes = [40] * 7 + [41, 41]
    duties = [47.0] * 7 + ([49.6, 50.2] if order == "worse_first" else [50.2, 49.6])
    figures, failed, stopped = bench.track_figures(steps(codes), {"ended": 1, "failed": 0, "code": 41},
                                                   output(duties), "hot", "42")
    assert figures["duty_held_hot_42_pct"] == pytest.approx(47.0)
    assert figures["duty_track_hot_42_pct"] == pytest.approx(duties[-1])
    assert figures["code_track_hot_42"] == 41
    assert figures["track_steps_hot_42"] == 9
    assert not failed and stopped == 0


def test_stopped_pin_counts_its_level():
    print("a pin held low through the held window and the last one")
    cycles = (np.array([]), np.array([]))
    wave = (np.array([0.0, 1e-6]), np.zeros(2))
    figures, failed, stopped = bench.track_figures(steps([63, 63]), {"ended": 1, "failed": 1, "code": 63},
                                                   (cycles, wave, 0.9), "cold", "42")
    assert figures["duty_held_cold_42_pct"] == 0.0
    assert figures["duty_track_cold_42_pct"] == 0.0
    assert failed and stopped == 2


def record(search=True, track=True, move=0.0003):
    lines = ["temperature 125", f"reference 42 1.0E-08 3.0E-08 {move}", "reference 58 1.0E-08 3.0E-08 0.0002"]
    if search:
        lines += ["trim_final 42 50 0 1.0E-08 2.0E-08", "trim_final 58 12 0 1.0E-08 2.0E-08"]
    if track:
        lines += ["track_step 42 0 40 1 0 1 3.0E-08 4.0E-08", "track_step 58 0 20 1 1 1 3.0E-08 4.0E-08",
                  "track_end 42 1 0 41", "track_end 58 0 0 19"]
    return "\n".join(lines) + "\n"


def test_record_reads_back():
    print("a search and one tracking decision for each input")
    finals, track, ends = bench.read_run(record(), search=True, track=True)
    assert finals["42"]["code"] == 50 and finals["58"]["code"] == 12
    assert track["58"][0]["above"] == 1 and track["42"][0]["code"] == 40 and track["42"][0]["side"] == 1
    assert track["42"][0]["fresh"] == 1
    assert ends["42"] == {"ended": 1, "failed": 0, "code": 41}
    assert ends["58"] == {"ended": 0, "failed": 0, "code": 19}


@pytest.mark.parametrize("broken", ["no_search", "no_track", "garbled", "short", "no_end_code", "unsettled",
                                    "old_step"])
def test_broken_record_fails(broken):
    print(f"a record with {broken.replace('_', ' ')}")
    text = {
        "no_search": record(search=False),
        "no_track": record(track=False),
        "garbled": record().replace("track_step 42 0 40", "track_step 42 0 forty"),
        "short": record().replace("track_end 58 0 0 19", "track_end 58 0"),
        "no_end_code": record().replace("track_end 42 1 0 41", "track_end 42 1 0"),
        "unsettled": record(move=0.0015),
        "old_step": record().replace("track_step 42 0 40 1 0 1", "track_step 42 0 40 1 0"),
    }[broken]
    with pytest.raises(bench.RecordError):
        bench.read_run(text, search=True, track=True)


def test_fails_outside_signoff(tmp_path):
    print("the command bench without signoff's header and netlist")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dcc_temperature.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "duty_swing_pct" not in done.stdout
