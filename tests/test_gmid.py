import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from trimlna import gmid

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    start = time.monotonic()
    gmid.generate(out)
    assert time.monotonic() - start < 180
    return out


@pytest.fixture(scope="module")
def tables(folder):
    return {(device, corner): gmid.load(device, corner, folder)
            for device in gmid.DEVICES for corner in gmid.CORNERS}


def curves(table):
    for i in range(table.l.size):
        for j in range(table.vds.size):
            for k in range(table.vsb.size):
                for m in range(table.finger.size):
                    yield {name: values[i, j, k, m] for name, values in table.fields.items()}


def test_every_table_present(tables):
    # two devices at the four sign-off corners and at ff, 85 C for the hot crossing
    assert len(tables) == 10
    assert {corner for _, corner in tables} == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    for (device, corner), table in tables.items():
        assert table.device == device and table.corner == corner
        assert table.vgs[0] == 0 and table.vgs[-1] == pytest.approx(1.32)
        assert table.vgs.size == 265


def test_gm_id_falls_above_threshold(tables):
    for table in tables.values():
        for curve in curves(table):
            ratio = curve["gm"] / curve["id"]
            above = table.vgs > curve["vth"] + 0.05
            assert np.all(np.diff(ratio[above]) < 0)


def test_gm_id_below_thermal_limit(tables):
    for table in tables.values():
        limit = 1 / (BOLTZMANN_OVER_Q * (table.temperature + 273.15))
        peak = max(np.max(curve["gm"] / curve["id"]) for curve in curves(table))
        assert 0.6 * limit < peak < limit
    for device in gmid.DEVICES:
        peak = max(np.max(c["gm"] / c["id"]) for c in curves(tables[(device, "tt")]))
        assert 25 < peak < 35


def test_current_grows_with_vgs(tables):
    for table in tables.values():
        for curve in curves(table):
            assert np.all(curve["id"] > 0)
            assert np.all(np.diff(curve["id"]) > 0)


def test_model_gm_matches_slope_of_current(tables):
    for table in tables.values():
        for curve in curves(table):
            slope = np.gradient(curve["id"], table.vgs)
            inner = slice(20, -20)
            assert np.allclose(slope[inner], curve["gm"][inner], rtol=0.02)


def test_fitted_derivatives_of_gm(tables):
    for table in tables.values():
        for curve in curves(table):
            slope = np.gradient(curve["gm"], table.vgs)
            strong = (table.vgs > curve["vth"] + 0.1) & (table.vgs < 1.25)
            scale = np.max(np.abs(slope[strong]))
            assert np.allclose(curve["gm1"][strong], slope[strong], atol=0.03 * scale)
            curvature = np.gradient(curve["gm1"], table.vgs)
            scale = np.max(np.abs(curvature[strong]))
            assert np.allclose(curve["gm2"][strong], curvature[strong], atol=0.05 * scale)


def test_fit_derivatives_exact_on_cubic():
    x = np.arange(40) * 0.005
    y = 2 + 3 * x - 5 * x**2 + 7 * x**3
    first, second = gmid.fit_derivatives(np.stack([y, -y]), 0.005)
    assert np.allclose(first[0], 3 - 10 * x + 21 * x**2)
    assert np.allclose(second[0], -10 + 42 * x)
    assert np.allclose(first[1], -first[0])


def test_nmos_and_pmos_differ(tables):
    nmos = tables[("sg13_lv_nmos", "tt")].at(0.13, 0.9, vgs=1.2)
    pmos = tables[("sg13_lv_pmos", "tt")].at(0.13, 0.9, vgs=1.2)
    assert nmos["id_per_um"] > 1.5 * pmos["id_per_um"]
    for point in (nmos, pmos):
        assert 0.25 < point["vth"] < 0.6
        assert 0.5e-15 < point["cgg_per_um"] < 3e-15


def test_corners_order_current(tables):
    for device in gmid.DEVICES:
        fast = tables[(device, "ff_cold")].at(0.13, 0.6, vgs=0.7)["id_per_um"]
        typical = tables[(device, "tt")].at(0.13, 0.6, vgs=0.7)["id_per_um"]
        slow = tables[(device, "ss_hot")].at(0.13, 0.6, vgs=0.7)["id_per_um"]
        assert fast > typical > slow


def test_lookup_on_grid_and_between(tables):
    table = tables[("sg13_lv_nmos", "tt")]
    index = 100
    point = table.at(0.5, 0.6, vsb=0.3, vgs=table.vgs[index], finger=5.0)
    assert point["id_per_um"] == pytest.approx(table.fields["id"][2, 2, 1, 2, index])
    assert point["gm_id"] == pytest.approx(
        table.fields["gm"][2, 2, 1, 2, index] / table.fields["id"][2, 2, 1, 2, index])
    narrow = table.at(0.5, 0.6, vsb=0.3, vgs=table.vgs[index], finger=1.0)
    assert narrow["id_per_um"] == pytest.approx(table.fields["id"][2, 2, 1, 0, index])

    for gm_id in (8.0, 15.0, 22.0):
        point = table.at(0.3, 0.5, vsb=0.1, gm_id=gm_id)
        assert point["gm_id"] == pytest.approx(gm_id, rel=1e-9)
    short = table.at(0.13, 0.6, gm_id=15)["id_per_um"]
    middle = table.at(0.18, 0.6, gm_id=15)["id_per_um"]
    long = table.at(0.25, 0.6, gm_id=15)["id_per_um"]
    assert short > middle > long

    low = table.at(0.5, 0.6, gm_id=20)
    high = table.at(0.5, 0.6, gm_id=10)
    assert high["vgs"] > low["vgs"] and high["id_per_um"] > low["id_per_um"]
    assert low["gm2_gm"] > 0 and high["gm1_gm"] > 0


def test_narrow_fingers_carry_less_current_per_um(tables):
    # at L = 0.13 um the kit's narrow-width effect is strong; at 2 um it is weak
    table = tables[("sg13_lv_nmos", "tt")]
    narrow = table.at(0.13, 0.4, vgs=0.6, finger=1.0)["id_per_um"]
    wide = table.at(0.13, 0.4, vgs=0.6, finger=10.0)["id_per_um"]
    assert 0.45 < narrow / wide < 0.85
    between = table.at(0.13, 0.4, vgs=0.6, finger=3.0)["id_per_um"]
    assert narrow < between < wide
    with pytest.raises(ValueError):
        table.at(0.13, 0.4, vgs=0.6, finger=0.5)


def test_width_for_scales_with_current(folder, tables):
    point = tables[("sg13_lv_nmos", "tt")].at(0.25, 0.4, gm_id=18)
    width = gmid.width_for("sg13_lv_nmos", "tt", 0.25, 0.4, 18, 10e-6, folder=folder)
    assert width == pytest.approx(10e-6 / point["id_per_um"])
    assert gmid.width_for("sg13_lv_nmos", "tt", 0.25, 0.4, 18, 20e-6, folder=folder) == pytest.approx(2 * width)


def test_lookup_rejects_bad_requests(tables):
    table = tables[("sg13_lv_pmos", "ss_cold")]
    with pytest.raises(ValueError):
        table.at(0.1, 0.6, vgs=0.5)
    with pytest.raises(ValueError):
        table.at(0.5, 1.0, vgs=0.5)
    with pytest.raises(ValueError):
        table.at(0.5, 0.6, gm_id=60)
    with pytest.raises(ValueError):
        table.at(0.5, 0.6)
    with pytest.raises(ValueError):
        table.at(0.5, 0.6, gm_id=10, vgs=0.5)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load("sg13_lv_nmos", "tt", tmp_path)
    with pytest.raises(ValueError):
        gmid.load("sg13_lv_nmos", "typical", tmp_path)
    with pytest.raises(ValueError):
        gmid.load("sg13_hv_nmos", "tt", tmp_path)


def test_generator_rejects_garbled_corner(tmp_path):
    with pytest.raises(ValueError):
        gmid.generate(tmp_path, corners=["tt", "ss_hott"])
    result = subprocess.run(
        [sys.executable, "-m", "trimlna.gmid", "--out", str(tmp_path / "out"), "--corners", "mos_tt"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not list(tmp_path.rglob("*.npz"))


def test_generator_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(FileNotFoundError):
        gmid.generate(tmp_path / "out", corners=["tt"])
    assert not list(tmp_path.rglob("*.npz"))


def test_generator_fails_with_the_kit_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        gmid.generate(tmp_path / "out", corners=["tt"])
    assert not list(tmp_path.rglob("*.npz"))
