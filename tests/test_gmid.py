"""gm/Id curve tests."""

from __future__ import annotations


import numpy as np
import pytest

from conftest import BENCH_CASES, ROOT
from withhold import bench, gmid
from withhold.gmid import GmidError, read_curve

CASES = ROOT / "tests" / "cases" / "gmid"


# Reader

def test_reader_takes_a_bench_file():
    curve = read_curve(CASES / "good.txt", "n050")
    assert curve.vgs[0] == pytest.approx(0.8)
    assert curve.id[0] == pytest.approx(3.9181674666e-05)
    assert curve.gm_id[0] == pytest.approx(3.9189210901e-04 / 3.9181674666e-05)
    assert curve.jd[0] == pytest.approx(3.918, rel=1e-3)
    print(f"good.txt: gm/Id {curve.gm_id[0]:.3f} /V at {curve.jd[0]:.3f} uA/um")


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a row of numbers"),
    ("cut.txt", "ends inside a line"),
    ("empty.txt", "is empty"),
    ("header_only.txt", "too few"),
    ("short_row.txt", "5 values for 6 columns"),
    ("nan.txt", "not finite"),
    ("zero_current.txt", "drain current"),
    ("falling_vgs.txt", "does not rise"),
    ("swapped.txt", "header"),
    ("other_device.txt", "header"),
])
def test_reader_refuses_a_bad_file(case, message):
    with pytest.raises(GmidError, match=message):
        read_curve(CASES / case, "n050")
    print(f"{case}: refused")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(GmidError, match="no curve file"):
        read_curve(tmp_path / "gmid_n050.txt", "n050")


# Read-off

def test_read_off_interpolates_on_the_strong_side():
    vgs = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    curve = gmid.Curve("n050", vgs, id=np.array([1e-9, 1e-7, 1e-5, 4e-5, 1e-4]),
                       gm=np.array([2e-8, 3e-6, 2e-4, 4e-4, 5e-4]), gds=np.full(5, 1e-6),
                       cgg=np.full(5, 2e-14), vth=np.full(5, 0.6))
    # gm/Id runs 20, 30, 20, 10, 5: the peak is at 0.4 V, so 15 /V lies between 0.6 and 0.8 V
    point = curve.at_gm_id(15.0)
    assert point["vgs"] == pytest.approx(0.7)
    assert point["jd"] == pytest.approx(2.5)
    with pytest.raises(GmidError, match="outside"):
        curve.at_gm_id(40.0)


# Kit runs

@pytest.fixture(scope="module")
def tt_curves(tmp_path_factory):
    print("gmid bench at tt")
    figures, curves = gmid.run_corner("tt", tmp_path_factory.mktemp("gmid"))
    return figures, curves


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GmidError, match="models are not under"):
        gmid.kit_env("tt", tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GmidError, match="ngspice is not on PATH"):
        gmid.kit_env("tt", tmp_path / "run")


def test_gm_id_falls_as_current_density_rises(tt_curves):
    for name in ("n050", "p050"):
        curve = tt_curves[1][name]
        side = curve.strong_side()
        assert np.all(np.diff(curve.jd[side]) > 0)
        assert np.all(np.diff(curve.gm_id[side]) < 0)
        low, high = (curve.at_vgs(vgs)["gm_id"] for vgs in (0.7, 1.0))
        assert low > 1.5 * high, f"{name}: gm/Id {low:.2f} /V at 0.7 V, {high:.2f} /V at 1.0 V"
        print(f"{name}: gm/Id {low:.2f} /V at VGS 0.7 V, {high:.2f} /V at 1.0 V")


def test_gm_column_is_the_slope_of_id(tt_curves):
    curve = tt_curves[1]["n050"]
    slope = np.gradient(curve.id, curve.vgs)
    inside = (curve.vgs > 0.6) & (curve.vgs < 1.5)
    error = np.max(np.abs(slope[inside] / curve.gm[inside] - 1))
    assert error < 0.01, f"dId/dVGS and gm differ by {error:.2%}"
    print(f"n050: dId/dVGS within {error:.2%} of gm from 0.6 to 1.5 V")


def test_nmos_gm_id_against_a_second_op_point(tt_curves, tmp_path):
    env = gmid.kit_env("tt", tmp_path / "op")
    op = bench.run("gmid_op", env, BENCH_CASES)
    point = tt_curves[1]["n050"].at_vgs(0.8)
    assert point["gm_id"] == pytest.approx(op["op_gm_id"], rel=0.002)
    assert point["jd"] == pytest.approx(op["op_jd_ua_um"], rel=0.002)
    assert point["ft_ghz"] == pytest.approx(op["op_fug_ghz"], rel=0.002)  # PSP's own fT
    print(f"n050 at 0.8 V: curve {point['gm_id']:.4f} /V, op {op['op_gm_id']:.4f} /V; "
          f"fT {point['ft_ghz']:.3f} GHz, PSP fug {op['op_fug_ghz']:.3f} GHz")


def test_bench_figures_agree_with_the_curves(tt_curves):
    figures, curves = tt_curves
    for name in ("n050", "p050"):
        curve = curves[name]
        side = curve.strong_side()
        for density in (1, 10):
            read = float(np.interp(density, curve.jd[side], curve.gm_id[side]))
            assert figures[f"gmid_{name}_j{density}"] == pytest.approx(read, rel=0.01)
    assert 50 < figures["dvth_nb050_mv"] < 200  # VSB = 0.5 V raises the threshold
    print(" ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
