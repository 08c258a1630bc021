"""Corrector ripple bench: the edge shift at the tone, the spur of each edge and the worse of them"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]

sys.path.insert(0, str(ROOT / "benches"))
import dcc_ripple as bench  # noqa: E402

PERIOD = bench.PERIOD
TONE = bench.RIPPLE_HZ
SUPPLY = 1.8
START = bench.START
STOP = START + 60e-9


def edges(count=42, start=START, shift=0.0, phase=0.0, drift=0.0):
    """Edges a period apart, moved by a tone of peak shift and a slow drift common to both runs."""
    times = start + PERIOD * np.arange(count)
    return times + shift * np.cos(2 * np.pi * TONE * times + phase) + drift * ((times - start) / 50e-9) ** 2


def test_edge_shift_reads_the_tone_and_drops_the_drift():
    print("3 ps at the tone over a 20 ps drift that both runs share, at two phases")
    for phase in (0.0, 1.3):
        reference = edges(drift=20e-12)
        moved = edges(shift=3e-12, phase=phase, drift=20e-12)
        assert bench.edge_shift(moved, reference, TONE) == pytest.approx(3e-12, rel=0.02)
    assert bench.edge_shift(edges(), edges(), TONE) == pytest.approx(0, abs=1e-16)


def test_edge_shift_refuses_short_or_unpaired_records():
    print("too few edges, too short a span, edges half a period apart")
    with pytest.raises(ValueError):
        bench.edge_shift(edges(count=6), edges(count=6), TONE)
    with pytest.raises(ValueError):
        bench.edge_shift(edges(count=30), edges(count=30), TONE)
    with pytest.raises(ValueError):
        bench.edge_shift(edges() + PERIOD / 2, edges(), TONE)
    with pytest.raises(ValueError):
        bench.edge_shift(edges(), edges(count=30), TONE)


def square(rise_shift, fall_shift, duty=0.5, start=0.0, stop=STOP, step=5e-12):
    """Clock whose rising and falling edges carry their own peak shift at the tone."""
    t = np.arange(start, stop, step)
    base = PERIOD * np.floor(t / PERIOD)
    rise = base + 0.2 * PERIOD + rise_shift * np.cos(2 * np.pi * TONE * base)
    fall = base + (0.2 + duty) * PERIOD + fall_shift * np.cos(2 * np.pi * TONE * base)
    # 40 ps ramps centred on each edge, so that a crossing interpolates exactly
    v = SUPPLY * np.clip((t - rise) / 40e-12 + 0.5, 0, 1) * np.clip((fall - t) / 40e-12 + 0.5, 0, 1)
    return t, v


def waves(rise_shift, fall_shift, gp_step=0.0):
    t = np.arange(0, STOP, 5e-12)
    gp = 0.8 + np.where(t > START - 10e-9, gp_step, 0.0)
    return {"clk_clean": square(0, 0), "clk_ripple": square(rise_shift, fall_shift),
            "xclean.xdcc.gp": (t, gp), "xripple.xdcc.gp": (t, gp.copy())}


def test_figures_pick_the_worse_edge_in_either_order():
    print("5 ps on the rise and 2 ps on the fall, then swapped")
    first = bench.figures(waves(5e-12, 2e-12), SUPPLY)
    second = bench.figures(waves(2e-12, 5e-12), SUPPLY)
    assert first["rise_ps_per_mv"] == pytest.approx(0.5, rel=0.1)
    assert first["fall_ps_per_mv"] == pytest.approx(0.2, rel=0.1)
    assert first["spur_dbc"] == pytest.approx(first["spur_rise_dbc"])
    assert second["spur_dbc"] == pytest.approx(second["spur_fall_dbc"])
    assert first["spur_dbc"] == pytest.approx(second["spur_dbc"], abs=0.3)
    beta = 2 * np.pi * 5e-12 / PERIOD
    assert first["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_unsettled_reference_fails():
    print("gp steps 3 mV in the ripple period before the window")
    with pytest.raises(bench.RecordError):
        bench.figures(waves(5e-12, 2e-12, gp_step=3e-3), SUPPLY)


def test_missing_wave_fails():
    print("a chain's output that never toggles")
    broken = waves(5e-12, 2e-12)
    t, _ = broken["clk_ripple"]
    broken["clk_ripple"] = (t, np.zeros_like(t))
    with pytest.raises(ValueError):
        bench.figures(broken, SUPPLY)
