import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402


def linear_current(temps, tc_ppm, nominal=10e-9):
    return nominal * (1 + tc_ppm * 1e-6 * (np.asarray(temps) - 27.0))


# box coefficient

def test_box_tc_of_linear_current():
    temps = np.linspace(0, 70, 15)
    tc = budget.box_tc_ppm(temps, linear_current(temps, 300))
    assert tc == pytest.approx(300, rel=0.01)


def test_box_tc_negative_slope_is_the_same_magnitude():
    temps = np.linspace(0, 70, 15)
    rising = budget.box_tc_ppm(temps, linear_current(temps, 300))
    falling = budget.box_tc_ppm(temps, linear_current(temps, -300))
    assert falling > 0
    assert falling == pytest.approx(rising, rel=0.01)


def test_slope_keeps_its_sign():
    temps = np.linspace(0, 70, 15)
    assert budget.slope_ppm(temps, linear_current(temps, 300)) == pytest.approx(300, rel=0.01)
    assert budget.slope_ppm(temps, linear_current(temps, -300)) == pytest.approx(-300, rel=0.01)


def test_box_tc_ignores_point_order_and_scale():
    temps = np.array([70.0, 0.0, 27.0, 35.0])
    amps = linear_current(temps, 200)
    assert budget.box_tc_ppm(temps, amps) == pytest.approx(
        budget.box_tc_ppm(temps, amps * 1e9), rel=1e-12)
    assert budget.box_tc_ppm(temps, amps) == pytest.approx(200, rel=0.01)


def test_box_tc_rejects_flat_temperature():
    with pytest.raises(ValueError):
        budget.box_tc_ppm([27, 27, 27], [1.0, 1.1, 1.2])


# worst pick

@pytest.mark.parametrize("values, expected", [
    ([3.0, 7.5], 7.5),
    ([7.5, 3.0], 7.5),
    ([-9.0, 4.0], -9.0),
    ([4.0, -9.0], -9.0),
    ([-2.0, 6.0, -5.0], 6.0),
])
def test_worst_picks_largest_magnitude(values, expected):
    assert budget.worst(values) == expected


def test_worst_about_a_reference():
    assert budget.worst([9.2, 10.5], reference=10.0) == 9.2
    assert budget.worst([10.5, 9.2], reference=10.0) == 9.2


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        budget.worst([])


# sweep files

def test_read_sweep_case_file():
    names, temps, currents = budget.read_sweep(CASES / "sweep_two_outputs.csv")
    assert names == ["isrc", "isnk1", "isnk2"]
    assert temps[0] == 0 and temps[-1] == 70
    assert currents.shape == (8, 3)
    tcs = [budget.box_tc_ppm(temps, currents[:, k]) for k in range(3)]
    assert tcs == pytest.approx([300, 300, 150], rel=0.01)
    assert budget.worst_index(tcs) == 1


def test_read_sweep_without_header(tmp_path):
    path = tmp_path / "plain.csv"
    path.write_text("0, 1.0\n70, 1.07\n")
    names, temps, currents = budget.read_sweep(path)
    assert names == ["out1"]
    assert budget.box_tc_ppm(temps, currents[:, 0]) == pytest.approx(0.07 / 1.035 / 70 * 1e6)


def test_missing_sweep_fails_with_path(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(budget.SweepError, match="absent.csv.*not found"):
        budget.read_sweep(path)


@pytest.mark.parametrize("case, message", [
    ("sweep_garbled.csv", "cannot parse"),
    ("sweep_empty.csv", "no data"),
    ("sweep_header_only.csv", "no data"),
    ("sweep_ragged.csv", "columns"),
])
def test_bad_sweep_fails(case, message):
    with pytest.raises(budget.SweepError, match=message) as caught:
        budget.read_sweep(CASES / case)
    assert case in str(caught.value)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.csv"
    path.write_text("0,1.0\n70,nan\n")
    with pytest.raises(budget.SweepError, match="non-finite"):
        budget.read_sweep(path)


# command line

def run_budget(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "budget.py"), *args],
                          capture_output=True, text=True, timeout=60)


def test_command_prints_budget():
    result = run_budget()
    assert result.returncode == 0
    assert "rss" in result.stdout
    assert "OVER" not in result.stdout


def test_command_sweep_reports_worst():
    result = run_budget("--sweep", str(CASES / "sweep_two_outputs.csv"))
    assert result.returncode == 0
    assert "worst isnk1" in result.stdout


def test_command_fails_on_missing_sweep(tmp_path):
    result = run_budget("--sweep", str(tmp_path / "absent.csv"))
    assert result.returncode != 0
    assert "absent.csv" in result.stderr


def test_command_fails_on_garbled_sweep():
    result = run_budget("--sweep", str(CASES / "sweep_garbled.csv"))
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
