"""Kit table sanity"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import kit_tables  # noqa: E402

TABLES = ROOT / "tables"
CORNERS = ["tt", "ss", "ff"]
DEVICES = ["nfet_01v8", "pfet_01v8"]
BOLTZMANN_OVER_Q = 8.617333e-5


def load(name):
    path = TABLES / f"{name}.csv"
    print(f"reading {path.relative_to(ROOT)}")
    return kit_tables.read_table(path)


def curve(table, length, column):
    rows = np.isclose(table["l_um"], length)
    return table["vgs_v"][rows], table[column][rows]


def inverse_thermal_voltage(corner):
    return 1 / (BOLTZMANN_OVER_Q * (kit_tables.CORNERS[corner][1] + 273.15))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_grid_is_complete(device, corner):
    table = load(f"{device}_{corner}")
    assert list(table) == kit_tables.MOS_COLUMNS
    for length in kit_tables.MOS_LENGTHS:
        vgs, _ = curve(table, length, "gm_id_per_v")
        assert np.allclose(vgs, kit_tables.VGS), f"L={length}"
    assert len(table["l_um"]) == len(kit_tables.MOS_LENGTHS) * len(kit_tables.VGS)
    for column in kit_tables.MOS_COLUMNS[2:6]:
        assert np.all(table[column] > 0), column


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_below_thermal_limit(device, corner):
    table = load(f"{device}_{corner}")
    assert table["gm_id_per_v"].max() < inverse_thermal_voltage(corner)


@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_at_tt(device):
    table = load(f"{device}_tt")
    # the short PFET's subthreshold slope is poor in the kit, so it starts from 0.3 um
    lengths = [length for length in kit_tables.MOS_LENGTHS if device == "nfet_01v8" or length >= 0.3]
    for length in lengths:
        vgs, gm_id = curve(table, length, "gm_id_per_v")
        assert 20 < gm_id[0] < inverse_thermal_voltage("tt"), f"L={length}"
        assert gm_id[-1] < gm_id[0] / 5, f"L={length}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_falls_in_inversion(device, corner):
    table = load(f"{device}_{corner}")
    for length in kit_tables.MOS_LENGTHS:
        rows = np.isclose(table["l_um"], length) & (table["vov_v"] >= 0)
        assert rows.sum() > 10, f"L={length}"
        assert np.all(np.diff(table["gm_id_per_v"][rows]) < 0), f"L={length}"
        assert np.all(np.diff(table["id_per_w_ua_per_um"][rows]) > 0), f"L={length}"


@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_stronger_than_pmos(corner):
    nmos, pmos = load(f"nfet_01v8_{corner}"), load(f"pfet_01v8_{corner}")
    strong = nmos["vgs_v"] >= 0.9
    assert np.array_equal(nmos["l_um"], pmos["l_um"]) and np.array_equal(nmos["vgs_v"], pmos["vgs_v"])
    assert np.all(nmos["id_per_w_ua_per_um"][strong] > pmos["id_per_w_ua_per_um"][strong])


@pytest.mark.parametrize("corner", CORNERS)
def test_short_channel_ft(corner):
    for device, low, high in (("nfet_01v8", 30, 200), ("pfet_01v8", 10, 100)):
        table = load(f"{device}_{corner}")
        vgs, ft = curve(table, 0.15, "ft_ghz")
        peak = ft[vgs >= 1.2].max()
        assert low < peak < high, f"{device} fT {peak} GHz"
        _, long_ft = curve(table, 4.0, "ft_ghz")
        assert long_ft.max() < peak / 10, device


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_delay_grows_with_load_and_length(corner):
    table = load(f"inverter_{corner}")
    assert list(table) == kit_tables.INV_COLUMNS
    assert len(table["tpd_ps"]) == len(kit_tables.INV_LENGTHS) * len(kit_tables.INV_WIDTHS) * len(kit_tables.INV_LOADS)
    assert np.allclose(table["wp_um"], 2 * table["wn_um"])
    delay = table["tpd_ps"].reshape(len(kit_tables.INV_LENGTHS), len(kit_tables.INV_WIDTHS), len(kit_tables.INV_LOADS))
    assert np.all(np.diff(delay, axis=2) > 0)
    assert np.all(np.diff(delay, axis=0) > 0)
    assert 10 < delay.min() and delay.max() < 3000


def test_slow_corner_is_slower():
    slow, typical, fast = (load(f"inverter_{corner}")["tpd_ps"] for corner in ("ss", "tt", "ff"))
    assert np.all(slow > typical) and np.all(typical > fast)
    for device in DEVICES:
        slow, fast = (load(f"{device}_{corner}") for corner in ("ss", "ff"))
        # long PFETs sit near their zero-temperature-coefficient bias at 1.8 V, so compare short ones
        strong = (slow["vgs_v"] == 1.8) & (slow["l_um"] == 0.15)
        assert np.all(slow["id_per_w_ua_per_um"][strong] < fast["id_per_w_ua_per_um"][strong]), device


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_tables.read_table(tmp_path / "nokit.csv")


def test_garbled_table_fails(tmp_path):
    good = (TABLES / "nfet_01v8_tt.csv").read_text().split("\n")
    cases = {
        "no_banner": good[1:],
        "short_row": good[:5] + ["0.15,0.30,1.0"] + good[6:],
        "text_value": good[:5] + [good[5].replace(",", ",x", 1)] + good[6:],
        "empty": [],
        "nan": good[:5] + ["0.15,0.30,nan,1,1,1,1"] + good[6:],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(lines))
        with pytest.raises(ValueError):
            kit_tables.read_table(path)
        print(f"rejected {name}")
