"""Flow report reading"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

FIXTURES = ROOT / "tests" / "fixtures" / "flow"

# Figures of the run that the fixtures were trimmed from
KNOWN = {
    "route_violations": 0,
    "setup_slack_ns": 0.4286,
    "hold_slack_ns": 0.1330,
    "setup_slack_slow_ns": 0.4286,
    "hold_slack_slow_ns": 0.3580,
    "setup_slack_fast_ns": 2.0549,
    "hold_slack_fast_ns": 0.1330,
    "derate_pct": 5.0,
    "power_mw": 1.776472,
    "cells": 1993,
    "area_um2": 20913.8,
}


def work_home(folder):
    """Lay the fixtures out as the flow leaves its reports."""
    paths = report.Paths(folder)
    for directory in (paths.logs, paths.reports, paths.results):
        directory.mkdir(parents=True)
    shutil.copy(FIXTURES / "5_2_route.log", paths.route_log)
    shutil.copy(FIXTURES / "6_final.sdc", paths.final_sdc)
    for corner in ("slow", "fast", "typical"):
        shutil.copy(FIXTURES / f"final_{corner}.rpt", paths.final(corner))
    return paths


def rewrite(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {path.name}"
    path.write_text(text.replace(old, new))


def test_known_reports(tmp_path):
    print("reading the fixture run")
    figures = report.read_figures(work_home(tmp_path))
    assert set(figures) == set(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("order", ["slow worse", "fast worse"])
def test_worst_slack_of_two_corners(tmp_path, order):
    paths = work_home(tmp_path)
    worse, better = ("slow", "fast") if order == "slow worse" else ("fast", "slow")
    print(f"setup and hold worse at the {worse} corner")

    # Give both corners unequal slacks, the worse of each at one corner
    for corner, setup, hold in ((worse, "-0.3000", "-0.0200"), (better, "0.7000", "0.0400")):
        text = paths.final(corner).read_text()
        lines = [line for line in text.splitlines() if line.startswith("worst slack")]
        rewrite(paths.final(corner), lines[0], f"worst slack max {setup}")
        rewrite(paths.final(corner), lines[1], f"worst slack min {hold}")

    figures = report.read_figures(paths)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)
    assert figures[f"setup_slack_{better}_ns"] == pytest.approx(0.7)


def test_worst_slacks_pick_least():
    first = {"slow": {"setup": 0.2, "hold": 0.5}, "fast": {"setup": 1.0, "hold": -0.1}}
    second = {"slow": {"setup": 1.0, "hold": -0.1}, "fast": {"setup": 0.2, "hold": 0.5}}
    assert report.worst_slacks(first) == (0.2, -0.1)
    assert report.worst_slacks(second) == (0.2, -0.1)


def test_route_violations_take_the_last_count():
    log = "Number of violations = 0.\nNumber of violations = 3.\nFound 0 net violations.\n"
    assert report.route_violations(log) == 3
    log = "Number of violations = 12.\nNumber of violations = 0.\nFound 2 net violations.\n"
    assert report.route_violations(log) == 2


def test_derate_takes_the_least_margin():
    both = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert report.derate_pct(both) == pytest.approx(5.0)
    early_short = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    assert report.derate_pct(early_short) == pytest.approx(3.0)
    late_short = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0200\n"
    assert report.derate_pct(late_short) == pytest.approx(2.0)
    net_short = (
        "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9900\n"
        "set_timing_derate -late -cell_delay 1.0500\nset_timing_derate -late -net_delay 1.0500\n"
    )
    assert report.derate_pct(net_short) == pytest.approx(1.0)


def test_power_in_milliwatts():
    text = "Total                1.0e-03 7.0e-04 1.0e-08 1.776472e-03 100.0%\n"
    assert report.power_mw(text) == pytest.approx(1.776472)


# Missing or garbled report text for each reader
DAMAGED = [
    (report.route_violations, "Found 0 net violations.\n"),
    (report.route_violations, "Number of violations = 0.\n"),
    (report.route_violations, "Number of violations = none.\nFound 0 net violations.\n"),
    (report.derate_pct, "set_timing_derate -early 0.9500\n"),
    (report.derate_pct, "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n"),
    (report.derate_pct, "set_timing_derate -early 0.9500\nset_timing_derate -late five\n"),
    (report.derate_pct, "set_timing_derate 1.0500\n"),
    (report.derate_pct, ""),
    (report.power_mw, ""),
    (report.power_mw, "Total                1.0e-03 7.0e-04\n"),
    (report.power_mw, "Total                1.0e-03 7.0e-04 1.0e-08 n/a 100.0%\n"),
]


@pytest.mark.parametrize("reader, text", DAMAGED)
def test_damaged_text_fails(reader, text):
    with pytest.raises(report.ReportError):
        reader(text)


@pytest.mark.parametrize("damage", ["missing", "garbled", "doubled", "wrong corner"])
def test_corner_report_damage_fails(tmp_path, damage):
    paths = work_home(tmp_path)
    fast = paths.final("fast")
    print(f"fast corner report {damage}")
    if damage == "missing":
        fast.unlink()
    elif damage == "garbled":
        rewrite(fast, "worst slack min 0.1330", "worst slack min 0.13x")
    elif damage == "doubled":
        rewrite(fast, "worst slack max 2.0549", "worst slack max 2.0549\nworst slack max 1.0")
    else:
        rewrite(fast, "corner fast", "corner slow")
    with pytest.raises(report.ReportError):
        report.read_figures(paths)


@pytest.mark.parametrize("name", ["route_log", "final_sdc"])
def test_missing_flow_report_fails(tmp_path, name):
    paths = work_home(tmp_path)
    getattr(paths, name).unlink()
    with pytest.raises(report.ReportError):
        report.read_figures(paths)


def test_script_prints_nothing_on_a_missing_report(tmp_path):
    paths = work_home(tmp_path)
    paths.final("typical").unlink()
    done = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "report.py"), str(tmp_path)],
        capture_output=True, text=True, timeout=60,
    )
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_run_fails_when_the_flow_fails(tmp_path):
    # Give the run a flow tree whose make has no rule for the design
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("nothing:\n\t@true\n")
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "out"))
    done = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run.py")],
        capture_output=True, text=True, timeout=120, env=env, cwd=ROOT,
    )
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert " = " not in done.stdout
