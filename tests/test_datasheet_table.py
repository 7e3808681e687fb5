import hashlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table as dt  # noqa: E402
from mc_summary import SummaryError  # noqa: E402


def test_spread_of_unequal_corners_either_order():
    assert dt.spread({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}) == (1.0, 2.0, 3.0)
    assert dt.spread({"ff_hot": 3.0, "tt": 2.0, "ss_cold": 1.0}) == (1.0, 2.0, 3.0)


def test_spread_without_a_corner_fails():
    with pytest.raises(SummaryError, match="no figure at ff_hot"):
        dt.spread({"tt": 2.0, "ss_cold": 3.0})


def test_corner_values_and_a_repeated_corner():
    rows = {"tc": [("tt", 245.0), ("ss_cold", 383.0)], "mismatch": [("tt, sigma/mean of 30 samples", 0.0296)]}
    assert dt.corner_values(rows, "tc") == {"tt": 245.0, "ss_cold": 383.0}
    assert dt.corner_values(rows, "mismatch", 100)["tt"] == pytest.approx(2.96)
    with pytest.raises(SummaryError, match="more than one figure"):
        dt.corner_values({"tc": [("tt", 1.0), ("tt", 2.0)]}, "tc")


def test_power_from_a_grid(tmp_path):
    run = tmp_path / "run"
    for corner in dt.CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "circuit.dat").write_text(
            "temp_c vdd_v isrc isnk1 isnk2 idd\n0 1.6 1e-8 1e-8 1e-8 -1e-7\n70 1.95 1e-8 1e-8 1e-8 -2e-7\n")
    power = dt.supply_power(run)
    assert power["tt"] == (pytest.approx(160.0), pytest.approx(390.0))


def test_garbled_grid_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "circuit.dat").write_text("temp_c vdd_v isrc isnk1 isnk2 idd\n0 1.6 1e-8 x 1e-8 -1e-7\n")
    with pytest.raises(SummaryError, match="not a number"):
        dt.supply_power(tmp_path / "run")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SummaryError, match="missing"):
        dt.printed(tmp_path / "run.log", ["err_pct"])


def test_a_changed_input_is_stale():
    path = "tests/cases/datasheet_circuit_good.dat"
    digest = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()
    dt.check_inputs({"inputs": {path: digest, "build/gds/x.gds": "0"}})
    with pytest.raises(SummaryError, match="older than"):
        dt.check_inputs({"inputs": {path: "0" * 64}})


def test_same_circuit_as_head():
    head = dt.mc.git_text("rev-parse", "HEAD")
    dt.same_circuit(head)


def test_limits_come_from_the_configuration():
    limits = dt.read_limits()
    assert limits["function_typical"] == ("2 max", 2)
    assert limits["pm_ctat"] == ("45 min", 45)
    assert limits["model_current"] == ("12.5 max (own)", 12.5)
    assert limits["model"][0] == "3 max"


def test_a_row_at_several_values():
    rows = {"startup_ramp": [("tt ramp=1u", 1.9), ("tt ramp=1m", 1.07), ("ss_cold ramp=1m", 1.27),
                             ("ff_hot ramp=1m", 0.9)],
            "sag_recovery": [("tt dip_hold=1m dip_level=0.6", 4.6), ("tt dip_hold=1m dip_level=0.8", 3.1)]}
    assert dt.point_values(rows, "startup_ramp", "ramp=1m") == {"tt": 1.07, "ss_cold": 1.27, "ff_hot": 0.9}
    assert dt.point_values(rows, "sag_recovery", "dip_level=0.8 dip_hold=1m") == {"tt": 3.1}
    assert dt.point_values(rows, "startup_ramp", "ramp=10m") == {}
    with pytest.raises(SummaryError, match="more than one figure at tt ramp=1m"):
        dt.point_values({"startup_ramp": [("tt ramp=1m", 1.0), ("tt ramp=1m", 2.0)]}, "startup_ramp", "ramp=1m")


def test_a_value_without_a_line_fails_the_table():
    rows = {"startup_ramp": [("tt ramp=1u", 1.9), ("tt ramp=1m", 1.07), ("tt ramp=50m", 0.0)]}
    assert dt.unlisted_points(rows, [("startup_ramp", "ramp=1u"), ("startup_ramp", "ramp=1m")]) == [
        "startup_ramp at ramp=50m"]
    assert dt.unlisted_points(rows, [("startup_ramp", p) for p in ("ramp=1u", "ramp=1m", "ramp=50m")]) == []


def test_garbled_parameters_fail():
    with pytest.raises(SummaryError, match="parameters unreadable"):
        dt.point_values({"startup_ramp": [("tt ramp", 1.0)]}, "startup_ramp", "ramp=1m")


def test_every_row_at_several_values_is_in_the_configuration():
    limits = dt.read_limits()
    assert {row for _n, _c, row, _u, _p in dt.POINT_ROWS} <= set(limits)
    assert limits["startup_peak"] == ("3 max (own)", 3)


def test_samples_of_a_sampled_row_in_either_order():
    rows = {"startup_mismatch": [("ff_hot sample 2", 1.43), ("ff_hot sample 1", 1.30), ("ff_hot sample 3", 1.35)]}
    assert dt.sample_values(rows, "startup_mismatch", "ff_hot", 3) == [1.30, 1.43, 1.35]
    rows = {"startup_mismatch": [("ff_hot sample 3", 1.35), ("ff_hot sample 1", 1.43), ("ff_hot sample 2", 1.30)]}
    assert max(dt.sample_values(rows, "startup_mismatch", "ff_hot", 3)) == 1.43


@pytest.mark.parametrize("where, message", [
    (["ff_hot sample 1", "ff_hot sample 2"], "2 samples at ff_hot, not 3"),
    (["ff_hot sample 1", "ff_hot sample 1", "ff_hot sample 2"], "sample 1 twice"),
    (["ff_hot sample 1", "tt sample 2", "ff_hot sample 3"], "a sample at tt, not ff_hot"),
    (["ff_hot sample 1", "ff_hot 2", "ff_hot sample 3"], "not a sample"),
])
def test_missing_or_garbled_samples_fail(where, message):
    rows = {"startup_mismatch": [(w, 1.0) for w in where]}
    with pytest.raises(SummaryError, match=message):
        dt.sample_values(rows, "startup_mismatch", "ff_hot", 3)
