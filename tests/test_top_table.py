import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import mc_summary as mc  # noqa: E402
import top_table as tt  # noqa: E402
from mc_summary import SummaryError  # noqa: E402

SPECS = {
    "accuracy": {"max": 12.5, "unit": "%"},
    "mismatch": {"max": 0.03},
    "tail_headroom": {"min": 4, "unit": "UT"},
}


def rows():
    return mc.read_rows(CASES / "top_values_good.csv")


def test_worst_of_a_max_row_is_its_largest_point_at_the_corner():
    assert tt.worst(rows()["accuracy"], "tt", SPECS["accuracy"]) == 2.6
    assert tt.worst(rows()["accuracy"], "ss_cold", SPECS["accuracy"]) == 4.3


def test_worst_of_a_min_row_is_its_least():
    assert tt.worst(rows()["tail_headroom"], "ff_hot", SPECS["tail_headroom"]) == 4.2


def test_sampled_row_counts_at_its_corner_only():
    assert tt.worst(rows()["mismatch"], "tt", SPECS["mismatch"]) == 0.029
    assert tt.worst(rows()["mismatch"], "ss_cold", SPECS["mismatch"]) is None


def test_table_has_both_runs_side_by_side():
    text = tt.build(rows(), {"accuracy": [("tt", 2.1)]}, {"accuracy": SPECS["accuracy"]})
    assert "   * - accuracy\n     - at most 12.5\n     - %\n     - 2.6\n     - 4.3\n     - 1.1\n     - 2.1\n" in text


def test_row_without_figure_in_the_top_run_fails():
    with pytest.raises(SummaryError, match="power"):
        tt.build(rows(), {}, {"power": {"max": 250}})


def test_garbled_values_fail():
    with pytest.raises(SummaryError, match="unreadable"):
        mc.read_rows(CASES / "top_values_garbled.csv")


def test_missing_run_fails(tmp_path):
    assert tt.main(["--top", str(tmp_path), "--leaves", str(tmp_path), str(tmp_path / "out.rst")]) == 1
