import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gmid_tables as gt  # noqa: E402

K_OVER_Q = 8.617333262e-5


def exponential(vgs, eta, temp_c, i0=1e-15, vt=0.0):
    return i0 * np.exp((np.asarray(vgs) - vt) / (eta * gt.thermal_voltage(temp_c)))


def synthetic_curves(eta=1.4, temp=27.0, early=8.0, slope=-1e-3, floor=0.0,
                     geometry=gt.Geometry("nfet_01v8", 4, 8)):
    """Weak-inversion device: ID = I0 (W/L) exp((VGS - VT(T))/(eta UT)) (1 + VDS/early)."""
    vgs = np.round(np.arange(gt.VGS_START, gt.VGS_STOP + 1e-9, gt.VGS_STEP), 6)

    def current(t, vds):
        vt = 0.45 + slope * (t - 27.0)
        return (1e-7 * geometry.w_over_l * exponential(vgs, eta, t, i0=1.0, vt=vt)
                * (1 + vds / early) + floor)

    by_vds = {v: current(temp, v) for v in gt.EARLY_VDS}
    cold, hot = temp - gt.TEMP_STEP, temp + gt.TEMP_STEP
    return gt.Curves(geometry, "tt", temp, vgs, by_vds, current(cold, gt.VDS),
                     current(hot, gt.VDS), cold, hot)


# device measures

@pytest.mark.parametrize("eta, temp", [(1.0, 27.0), (1.35, 0.0), (1.6, 70.0)])
def test_gm_over_id_and_eta_of_exponential(eta, temp):
    vgs = np.linspace(0.0, 0.4, 201)
    gm_id = gt.gm_over_id(vgs, exponential(vgs, eta, temp))
    ut = K_OVER_Q * (temp + 273.15)
    assert gm_id == pytest.approx(1 / (eta * ut), rel=0.01)
    assert gt.slope_factor(gm_id, temp) == pytest.approx(eta, rel=0.01)


def test_gm_over_id_rejects_zero_current():
    with pytest.raises(ValueError):
        gt.gm_over_id([0.0, 0.1], [0.0, 1e-9])


def test_early_voltage_of_linear_output():
    vds = np.array(gt.EARLY_VDS)
    current = 10e-9 * (1 + vds / 8.0)
    assert gt.early_voltage(vds, current) == pytest.approx(8.0 + vds.mean(), rel=1e-9)


def test_early_voltage_without_slope_is_infinite():
    assert gt.early_voltage([0.3, 0.9], [1e-9, 1e-9]) == math.inf


def test_saturation_voltage_is_four_ut_in_weak_inversion():
    temp = 0.0
    eta = 1.4
    gm_id = 1 / (eta * gt.thermal_voltage(temp))
    assert gt.saturation_voltage(gm_id, eta, temp) == pytest.approx(
        4 * gt.thermal_voltage(temp), rel=1e-9)
    assert gt.saturation_voltage(gm_id / 4, eta, temp) > 0.2


def test_vgs_at_current_inside_and_outside():
    vgs = np.linspace(0.0, 0.5, 251)
    current = exponential(vgs, 1.4, 27.0, i0=1e-12)
    target = 1e-12 * math.exp(0.3 / (1.4 * gt.thermal_voltage(27.0)))
    assert gt.vgs_at_current(vgs, current, target) == pytest.approx(0.3, abs=1e-6)
    assert math.isnan(gt.vgs_at_current(vgs, current, current[-1] * 2))
    assert math.isnan(gt.vgs_at_current(vgs, current, current[0] / 2))


def test_leakage_floor_is_cut_off():
    vgs = np.linspace(-0.2, 0.6, 401)
    current = exponential(vgs, 1.4, 27.0, i0=1e-12) + 1e-12
    assert gt.vgs_at_current(vgs, current, 2e-12) != pytest.approx(0.0, abs=0.01)
    assert math.isnan(gt.vgs_at_current(vgs, current, 2e-12))
    assert gt.vgs_at_current(vgs, current, 1e-8) == pytest.approx(
        1.4 * gt.thermal_voltage(27.0) * math.log(1e4), abs=1e-3)


def test_point_of_synthetic_device():
    eta, early, slope = 1.4, 8.0, -1e-3
    curves = synthetic_curves(eta=eta, early=early, slope=slope)
    base = 1e-7 * curves.geometry.w_over_l * (1 + gt.VDS / early)
    current = 10e-9
    p = curves.point(current)
    assert p["density"] == pytest.approx(current / 0.5)
    assert p["gm_id"] == pytest.approx(1 / (eta * gt.thermal_voltage(27.0)), rel=0.01)
    assert p["eta"] == pytest.approx(eta, rel=0.01)
    assert p["va"] == pytest.approx(early + np.mean(gt.EARLY_VDS), rel=0.01)
    expected = slope + eta * K_OVER_Q * math.log(current / base)
    assert expected < 0
    assert p["dvgs_dt"] == pytest.approx(expected, rel=0.01)


def test_point_outside_sweep_is_none():
    curves = synthetic_curves()
    swept = curves.by_vds[gt.VDS]
    assert curves.point(swept[0] / 10) is None
    assert curves.point(swept[-1] * 10) is None


def test_weak_eta():
    assert synthetic_curves(eta=1.3).weak_eta() == pytest.approx(1.3, rel=0.01)


# ngspice output

def test_read_wrdata():
    data = gt.read_wrdata(CASES / "wrdata_good.dat", 2)
    assert data.shape == (3, 3)
    assert data[0, 0] == -0.2


@pytest.mark.parametrize("case, columns, message", [
    ("wrdata_empty.dat", 2, "empty"),
    ("wrdata_garbled.dat", 2, "cannot parse"),
    ("wrdata_good.dat", 3, "does not name"),
    ("absent.dat", 2, "not found"),
])
def test_bad_wrdata_fails(case, columns, message):
    with pytest.raises(gt.NgspiceError, match=message):
        gt.read_wrdata(CASES / case, columns)


def test_log_with_error_fails():
    gt.check_log("Doing analysis at TEMP = 27\nNo. of Data Rows : 1001\n", "log")
    with pytest.raises(gt.NgspiceError, match="no such variable"):
        gt.check_log("Error: t.dat: no such variable.\n", "log")


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


GEOMETRIES = [gt.Geometry("nfet_01v8", 4, 8)]


def test_run_without_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(gt.NgspiceError, match="not found"):
        gt.run_corner(ngspice, "nfet_01v8", "tt", GEOMETRIES, "models.lib", tmp_path / "run")


def test_failed_run_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'fatal' >&2; exit 1")
    with pytest.raises(gt.NgspiceError, match="exited with 1"):
        gt.run_corner(ngspice, "nfet_01v8", "tt", GEOMETRIES, "models.lib", tmp_path / "run")


def test_short_run_fails(tmp_path):
    body = "for f in vds_0p3 vds_0p6 vds_0p9 cold hot; do cp {} $f.dat; done".format(
        CASES / "wrdata_short.dat")
    ngspice = fake_ngspice(tmp_path, body)
    with pytest.raises(gt.NgspiceError, match="3 points where 1001"):
        gt.run_corner(ngspice, "nfet_01v8", "tt", GEOMETRIES, "models.lib", tmp_path / "run")


def test_missing_ngspice_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "gmid_tables.py"), "--out", str(tmp_path / "out")],
        capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "ngspice not found" in result.stderr
    assert not (tmp_path / "out").exists()


# deck and stacks

def test_deck_stacks_segments_and_turns_pfet_round():
    geometries = [gt.Geometry("nfet_01v8", 1, 150, 8), gt.Geometry("nfet_01v8", 4, 2)]
    deck = gt.write_deck("nfet_01v8", "ss", geometries, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice ss" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8 w=1 l=18.75") == 8
    assert "option temp=-10" in deck and "option temp=10" in deck
    pdeck = gt.write_deck("pfet_01v8", "ff", [gt.Geometry("pfet_01v8", 5, 5)], "lib")
    assert "Vg 0 g" in pdeck and "Vs0 d0 d 0" in pdeck


def test_stacks_file_loads():
    config = gt.load_config(ROOT / "tools" / "stacks.toml")
    flavours = {g.flavour for g in config.geometries}
    assert flavours == set(gt.FLAVOURS)
    assert all(g.segment_l <= 20 for g in config.geometries)
    md = config.device("Md")
    assert md.density / config.device("M17").density > config.tail["min_ratio"]


def test_long_segment_is_refused():
    with pytest.raises(gt.ConfigError, match="segment length"):
        gt.load_config(CASES / "stacks_long_segment.toml")


def test_table_text_header_and_rows():
    curves = synthetic_curves()
    text = gt.table_text("nfet_01v8", "tt", {curves.geometry: curves})
    lines = text.splitlines()
    assert lines[0] == "# generated by tools/gmid_tables.py, do not edit by hand"
    assert lines[2].startswith("w_um,l_um,segments,id_per_sq_a")
    assert len(lines) - 3 >= gt.MIN_ROWS


def test_negative_headroom_is_flagged(capsys):
    geometry = gt.Geometry("nfet_01v8", 4, 8)
    curves = synthetic_curves(geometry=geometry)
    curves.corner, curves.temp = "ss", 0.0
    diode = gt.Device("Mdiode", "diode", geometry, 10e-9)
    stack = gt.Stack("tall", (diode,) * 5)
    config = gt.Config(stacks=[stack], geometries=[geometry], headroom_vdd=1.6)
    flagged = gt.headroom_report(config, {("nfet_01v8", "ss"): {geometry: curves}})
    assert flagged == ["tall"]
    assert "NEGATIVE" in capsys.readouterr().out


# real run

@pytest.mark.slow
def test_real_run_on_one_stack(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "gmid_tables.py"),
         "--stacks", str(CASES / "stacks_one.toml"), "--corners", "tt", "ss",
         "--flavours", "nfet_01v8", "--out", str(tmp_path / "tables"),
         "--work", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "headroom at ss" in result.stdout
    table = tmp_path / "tables" / "gmid_nfet_01v8_tt.csv"
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/gmid_tables.py")
    assert len(lines) > 3 + 2 * gt.MIN_ROWS
    rows = np.genfromtxt(table, delimiter=",", skip_header=2, names=True)
    weak = rows[(rows["w_um"] == 4) & (rows["id_per_sq_a"] < 1e-9)]
    assert np.all((weak["eta"] > 1.1) & (weak["eta"] < 1.8))
    assert np.all((weak["va_v"] > 3) & (weak["va_v"] < 30))
    assert np.all(weak["dvgs_dt_mv_per_k"] < 0)
