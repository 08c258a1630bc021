"""Model figures of one corner"""

import json
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402
from model import report  # noqa: E402

# The plan's first-cut values stand in until the model bench commits corner files.
PLAN = corner_params.plan()
LOOP_KEYS = {"crossover_mhz", "phase_margin_deg", "bandwidth_mhz", "rj_rms_ps", "rj_oscillator_ps", "rj_bias_ps",
             "rj_pump_ps", "rj_reference_path_ps", "rj_filter_resistors_ps", "ratio_check_db", "output_check_db"}
SPREAD_KEYS = {"peak_reduction_db", "spread_ppm", "modulation_khz", "plant_check_db", "plant_floor_dbc_hz",
               "plant_floor_excess_db", "rj_spread_modulator_ps", "spread_tracking_ps"}
# The plan gives no PFD reset width, so the pump's share with spread on and the total are left out.


def test_figures_without_spread():
    result = report.figures(PLAN, spread=False)
    assert set(result) == LOOP_KEYS
    assert abs(result["ratio_check_db"]) < 1.5 and abs(result["output_check_db"]) < 1.5


def test_figures_without_the_vco_pole_fail():
    with pytest.raises(ValueError, match="pole"):
        report.figures(dict(PLAN, vco_pole_hz=None), spread=False)


def test_whole_figures_of_the_plan():
    start = time.process_time()
    result = report.figures(PLAN)
    minutes = (time.process_time() - start) / 60
    print(f"figures took {minutes:.2f} CPU minutes")
    assert set(result) == LOOP_KEYS | SPREAD_KEYS
    assert minutes < 1.5

    # The plan's figures for the plain triangle through the loop
    assert result["peak_reduction_db"] == pytest.approx(13.6, abs=0.2)
    assert 4970 <= result["spread_ppm"] <= 4986
    assert result["modulation_khz"] == pytest.approx(31.25, rel=1e-3)
    assert abs(result["plant_check_db"]) < 3

    # The pump's pulse timing leaves a floor far below the oscillator's noise in the loop band
    assert result["plant_floor_dbc_hz"] < -110


def test_missing_noise_kind_leaves_jitter_out():
    params = corner_params.plan()
    params["noise"] = [entry for entry in params["noise"] if entry["kind"] != "vco_frequency"]
    lines = []
    result = report.figures(params, spread=False, log=lines.append)
    assert not any(key.startswith("rj_") for key in result)
    assert any("vco_frequency" in line for line in lines)


def test_source_keys():
    assert report.source_key("reference path") == "rj_reference_path_ps"
    assert report.source_key("Bias (VCO) ") == "rj_bias_vco_ps"


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(PLAN))
    monkeypatch.setattr(report, "figures", lambda params: {"crossover_mhz": 1.0})
    assert report.main([str(path)]) == 0
    assert "model.crossover_mhz = 1" in capsys.readouterr().out


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.figures(tmp_path / "none.json", spread=False)
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        report.figures(path, spread=False)
    assert report.main([]) == 2
