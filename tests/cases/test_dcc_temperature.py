"""Corrector over temperature: the deck's order, tracking's end codes, the record"""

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


def steps(codes, start=50e-9, length=20 * PERIOD):
    """Tracking decisions at the given codes, one window after another."""
    return [{"code": code, "above": 0, "window": (start + index * length, start + (index + 1) * length)}
            for index, code in enumerate(codes)]


def output(duties, start=50e-9, length=20 * PERIOD, per_window=15):
    """Cycles, a flat waveform and the level, per_window cycles in each window at the given duty."""
    ends, values = [], []
    for index, duty in enumerate(duties):
        first = start + index * length + PERIOD
        ends += list(first + PERIOD * np.arange(per_window))
        values += [duty / 100] * per_window
    wave = (np.array([0.0, start + (len(duties) + 1) * length]), np.zeros(2))
    return (np.array(ends), np.array(values)), wave, 0.9


def test_deck_sets_temperature_after_the_header(tmp_path, monkeypatch):
    print("the deck's .temp comes after the header's, and the chain is the trim search deck's")
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".temp 125\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = bench.deck("run", -40.0, search=False, start={"42": 40, "58": 20})
    lines = text.splitlines()
    assert lines.index(f'.include "{header}"') < lines.index(".temp -40") < lines.index(f'.include "{netlist}"')
    assert bench.chain_subcircuit() in text
    assert "let state42[0] = 40" in text and "let state58[0] = 20" in text
    assert "trim_final" not in text
    assert "while (decision < 12)" in text and "let stop_time = read + 12*refperiod" in text
    assert "chain load=150f" in text


def test_deck_for_one_input(tmp_path, monkeypatch):
    print("a tracking deck for the 58% input alone, on idcc, with a search deck beside it")
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".temp 125\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = bench.deck("run", 125.0, search=False, start={"58": 17}, inputs=("58",))
    assert "let state58[0] = 17" in text and "let busy = 1" in text
    assert "cmp58 idcc vmid chain" in text
    assert "din42" not in text and "cmp42" not in text and "state42" not in text
    search = bench.deck("run", -40.0, search=True, inputs=("42",))
    assert "let stop_time = read + 7*refperiod" in search and "foreach duty 42\n" in search
    assert "state42" not in search


@pytest.mark.parametrize("order", ["low_last", "high_last"])
def test_swing_takes_the_worse_toggle_code(order):
    print(f"tracking 40 up to 43 and back, toggling 42 and 43, with the worse duty at 43 ({order})")
    codes = [40, 41, 42, 43, 42, 43] if order == "high_last" else [40, 41, 42, 43, 42]
    duties = {40: 47.0, 41: 47.5, 42: 49.9, 43: 50.6}
    track = steps(codes)
    figures, failed, stopped = bench.track_figures(track, {"ended": 1, "failed": 0},
                                                   output([duties[code] for code in codes]), "hot", "42")
    assert figures["duty_held_hot_42_pct"] == pytest.approx(47.0)
    assert figures["duty_track_hot_42_pct"] == pytest.approx(50.6)
    assert figures["code_track_hot_42"] == 43
    assert figures["track_steps_hot_42"] == len(codes)
    assert not failed and stopped == 0


def test_stopped_pin_counts_its_level():
    print("a pin held low through the held window and both toggle codes")
    cycles = (np.array([]), np.array([]))
    wave = (np.array([0.0, 1e-6]), np.zeros(2))
    figures, failed, stopped = bench.track_figures(steps([63, 63]), {"ended": 1, "failed": 1}, (cycles, wave, 0.9),
                                                   "cold", "42")
    assert figures["duty_held_cold_42_pct"] == 0.0
    assert figures["duty_track_cold_42_pct"] == 0.0
    assert failed and stopped == 3


@pytest.mark.parametrize("duties", [(49.2, 50.5), (50.5, 49.2)])
def test_swing_below_half_either_order(duties):
    print(f"toggle codes at {duties[0]} and {duties[1]}%")
    codes = [30, 31, 30, 31]
    values = [duties[0], duties[1], duties[0], duties[1]]
    figures, _, _ = bench.track_figures(steps(codes), {"ended": 1, "failed": 0}, output(values), "cold", "58")
    assert figures["duty_track_cold_58_pct"] == pytest.approx(49.2)


def test_track_fail_at_the_end_of_the_bank():
    print("tracking that stops at code 63 with cmp low")
    figures, failed, _ = bench.track_figures(steps([62, 63]), {"ended": 1, "failed": 1}, output([47.0, 47.4]),
                                             "hot", "42")
    assert failed
    assert figures["duty_track_hot_42_pct"] == pytest.approx(47.0)


def record(search=True, track=True):
    lines = ["temperature 125"]
    if search:
        lines += ["trim_final 42 50 0 1.0E-08 2.0E-08", "trim_final 58 12 0 1.0E-08 2.0E-08"]
    if track:
        lines += ["track_step 42 0 40 0 3.0E-08 4.0E-08", "track_step 58 0 20 1 3.0E-08 4.0E-08",
                  "track_end 42 1 0 41", "track_end 58 0 0 19"]
    return "\n".join(lines) + "\n"


def test_record_reads_back():
    print("a search and one tracking decision for each input")
    finals, track, ends = bench.read_run(record(), search=True, track=True)
    assert finals["42"]["code"] == 50 and finals["58"]["code"] == 12
    assert track["58"][0]["above"] == 1 and track["42"][0]["code"] == 40
    assert ends["42"] == {"ended": 1, "failed": 0, "code": 41}
    assert ends["58"] == {"ended": 0, "failed": 0, "code": 19}


@pytest.mark.parametrize("broken", ["no_search", "no_track", "garbled", "short", "no_end_code"])
def test_broken_record_fails(broken):
    print(f"a record with {broken.replace('_', ' ')}")
    text = {
        "no_search": record(search=False),
        "no_track": record(track=False),
        "garbled": record().replace("track_step 42 0 40", "track_step 42 0 forty"),
        "short": record().replace("track_end 58 0 0 19", "track_end 58 0"),
        "no_end_code": record().replace("track_end 42 1 0 41", "track_end 42 1 0"),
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
