"""Model on the committed corner parameters"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as corner_params  # noqa: E402
from model import report  # noqa: E402
from model.plant import LoopPlant  # noqa: E402

CORNERS = sorted((ROOT / "model" / "corners").glob("*.json"))


def test_corner_files_are_there():
    names = [path.stem for path in CORNERS]
    print(f"corner files: {', '.join(names)}")
    assert {"tt", "ss", "ff"} <= set(names)


@pytest.mark.parametrize("path", CORNERS, ids=[path.stem for path in CORNERS])
def test_corner_holds_the_pole_and_the_reference_path(path):
    params = corner_params.load(path)
    names = {entry["name"] for entry in params["noise"] if entry["kind"] == "ref_phase"}
    print(f"{path.stem}: V-to-I pole {params['vco_pole_hz'] / 1e6:.2f} MHz, reference path {', '.join(sorted(names))}")
    assert 3e6 < params["vco_pole_hz"] < 30e6
    assert names == {"reference buffer", "PFD flip-flops", "divider last cell"}


@pytest.mark.parametrize("path", CORNERS, ids=[path.stem for path in CORNERS])
def test_loop_figures_of_the_corner(path):
    params = corner_params.load(path)
    assert params["corner"] == path.stem
    result = report.figures(params, spread=False)
    assert 0.4 < result["crossover_mhz"] < 2.5
    assert result["phase_margin_deg"] > 40
    assert result["bandwidth_mhz"] < 3.75


@pytest.mark.parametrize("path", CORNERS, ids=[path.stem for path in CORNERS])
def test_plant_locks_from_one_nanosecond(path):
    params = corner_params.load(path)
    plant = LoopPlant(params, start="lock", ref_delay_s=1e-9)
    first = params["n_integer"] / plant.frequency_hz - (1 / params["f_ref_hz"] + 1e-9)
    plant.run(400 / params["f_ref_hz"])
    errors = np.array(plant.errors)[:, 1]
    static = plant.pfd_reset_s * (params["icp_dn_a"] - params["icp_up_a"]) / params["icp_up_a"]
    print(f"{path.stem}: last error {errors[-1] * 1e12:.3f} ps, static offset {static * 1e12:.3f} ps")
    assert errors[0] == pytest.approx(first, abs=1e-15)
    assert abs(errors[-1] - static) < 0.1e-12
