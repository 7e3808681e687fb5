import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
import mc_summary as mc  # noqa: E402


# sample run

def test_good_run():
    summary = mc.summarize(CASES / "mc_run_good")
    assert summary["count"] == 3
    assert summary["source_pct"] == pytest.approx(10.0)
    assert summary["sink_sigma_pct"] == pytest.approx(0.8)
    source, sink1, sink2 = summary["outputs"]
    assert (source["port"], source["mean"], source["sigma"]) == ("ISRC", pytest.approx(10.0), pytest.approx(1.0))
    assert sink1["ratio_pct"] == pytest.approx(5.0)
    assert sink2["mean"] == pytest.approx(10.0)
    assert sink2["sigma"] == pytest.approx(math.sqrt(0.03))


def test_netlists_of_the_run():
    summary = mc.summarize(CASES / "mc_run_good")
    assert summary["schematic"] == ["oguey_bias", "startup"]
    assert summary["extracted"] == ["ref_mos"]
    text = mc.render(summary, {"command": "c", "target": "mc300", "date": "d", "commit": "x", "changed": []}, 30.0)
    assert "with ref_mos extracted from its layout and oguey_bias and startup as schematics" in text


def test_run_at_another_corner_reads_its_own_samples(tmp_path):
    shutil.copytree(CASES / "mc_run_good", tmp_path / "run")
    folder = tmp_path / "run" / "spec" / "iout"
    for index in (1, 2, 3):
        (folder / f"tt_sample_{index}").rename(folder / f"ss_cold_sample_{index}")
    summary = mc.summarize(tmp_path / "run", "ss_cold")
    assert summary["outputs"][1]["ratio_pct"] == pytest.approx(5.0)
    text = mc.render(summary, {"command": "c", "target": "t", "date": "d", "commit": "x", "changed": []}, 30.0)
    assert text.startswith("Mismatch run at ss_cold\n=======================\n")
    assert "iout testbench at ss, 1.6 V and 0 C," in text
    with pytest.raises(mc.SummaryError, match="missing"):
        mc.summarize(tmp_path / "run", "ff_hot")


def test_unknown_corner_fails():
    with pytest.raises(mc.SummaryError, match="unknown corner nominal"):
        mc.summarize(CASES / "mc_run_good", "nominal")


def test_run_without_netlists_fails(tmp_path):
    shutil.copytree(CASES / "mc_run_good", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "netlists")
    with pytest.raises(mc.SummaryError, match="no netlists"):
        mc.summarize(tmp_path / "run")


def test_sigma_uses_the_sample_count_less_one():
    assert mc.mean_sigma([1.0, 3.0]) == (pytest.approx(2.0), pytest.approx(math.sqrt(2.0)))
    assert mc.mean_sigma([3.0, 1.0]) == (pytest.approx(2.0), pytest.approx(math.sqrt(2.0)))


def test_one_sample_has_no_sigma():
    with pytest.raises(mc.SummaryError):
        mc.mean_sigma([1.0])


def test_garbled_sample_log_fails():
    with pytest.raises(mc.SummaryError, match="isnk1_na unreadable.*tt_sample_2"):
        mc.summarize(CASES / "mc_run_garbled")


def test_garbled_values_file_fails():
    with pytest.raises(mc.SummaryError, match="value of mismatch unreadable"):
        mc.read_rows(CASES / "mismatch_values_garbled.csv")


def test_missing_sample_fails(tmp_path):
    shutil.copytree(CASES / "mc_run_good", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "iout" / "tt_sample_3")
    with pytest.raises(mc.SummaryError, match="missing"):
        mc.summarize(tmp_path / "run")


def test_sample_beyond_the_stated_count_fails(tmp_path):
    shutil.copytree(CASES / "mc_run_good", tmp_path / "run")
    shutil.copytree(tmp_path / "run" / "spec" / "iout" / "tt_sample_3", tmp_path / "run" / "spec" / "iout" / "tt_sample_4")
    with pytest.raises(mc.SummaryError, match="beyond"):
        mc.summarize(tmp_path / "run")


def test_row_without_samples_fails():
    with pytest.raises(mc.SummaryError, match="not over samples"):
        mc.sampled_row({"mismatch": [("tt", 0.1)]}, "mismatch")


def test_stamp_holds_command_and_commit(tmp_path, monkeypatch):
    answers = {"rev-parse": "b9b6a41", "status": " M spice/ctat_pair.sp\n?? benches/step.sp"}
    monkeypatch.setattr(mc, "git_text", lambda *args: answers[args[0]])
    mc.write_stamp(tmp_path / "stamp.json", ["signoff", "sim", "a b"], "mc300")
    stamp = json.loads((tmp_path / "stamp.json").read_text())
    assert stamp["command"] == "signoff sim 'a b'"
    assert stamp["commit"] == "b9b6a41"
    assert stamp["changed"] == ["spice/ctat_pair.sp", "benches/step.sp"]
    assert mc.read_stamp(tmp_path / "stamp.json")["target"] == "mc300"


def test_stamp_without_its_keys_fails(tmp_path):
    (tmp_path / "stamp.json").write_text('{"command": "x"}')
    with pytest.raises(mc.SummaryError, match="has no"):
        mc.read_stamp(tmp_path / "stamp.json")


# crossing records, which read the same files

def test_crossing_table():
    rows = crossings.read_table(CASES / "crossing_table_good.md")
    row = rows["supply power with the sourced output, without the sinks' current"]
    assert (row["Worst"], row["Status"]) == ("175", "met on the schematic")


def test_ragged_crossing_table_fails():
    with pytest.raises(mc.SummaryError, match="7 cells"):
        crossings.read_table(CASES / "crossing_table_ragged.md")


def test_crossing_status_file(tmp_path):
    (tmp_path / "ok.status").write_text("1 100 145\n")
    assert crossings.read_status(tmp_path / "ok.status") == (1, 45)
    (tmp_path / "bad.status").write_text("1 100\n")
    with pytest.raises(mc.SummaryError):
        crossings.read_status(tmp_path / "bad.status")


def test_rows_stated_at_tt_or_stretch_gate_nothing_at_a_crossing():
    assert crossings.gates({"name": "tc"}, "sf_0c_1v6")
    assert not crossings.gates({"name": "power", "corners": ["tt"]}, "sf_0c_1v6")
    assert not crossings.gates({"name": "tc_typical", "stretch": True}, "sf_0c_1v6")


def test_crossing_configuration_lists_its_own_corners():
    config = crossings.read_config(ROOT / "signoff" / "outside_ci" / "crossings.toml")
    assert config["crossings"][:2] == ["ss_0c_1v95", "ff_70c_1v6"]
    assert len(config["crossings"]) == 45
    assert "tt_70c_1v6" in config["crossings"] and "sf_70c_1v6" in config["crossings"]
    assert "tt" in config["corners"] and "tt" not in config["crossings"]
    assert "iout" in config["benches"]


def test_crossing_rows_at_several_values(tmp_path):
    config = crossings.read_config(CASES / "typical_config.toml")
    shutil.copytree(CASES / "typical_run" / "startup", tmp_path / "startup" / "tt")
    shutil.copy(CASES / "typical_run" / "startup.status", tmp_path / "startup.tt.status")
    [entry] = crossings.collect(config, tmp_path, ["startup"], ["tt"])
    assert entry["code"] == 1 and entry["seconds"] == 246 and "error" not in entry
    figures = {figure["row"]: figure for figure in entry["figures"]}
    assert list(figures) == ["startup", "startup_ramp", "startup_peak"]
    ramp = figures["startup_ramp"]
    assert (ramp["worst"], ramp["where"], ramp["points"], ramp["met"]) == ("1.2424", "ramp=1u", 4, True)
    assert crossings.point_text(ramp) == "ramp=1u, worst of 4"
    assert crossings.point_text(figures["startup"]) == ""
    peak = figures["startup_peak"]
    assert (peak["worst"], peak["points"], peak["status"], peak["met"]) == ("37.968", 2, "missed on the schematic",
                                                                            False)


def test_crossing_run_at_another_corner_fails(tmp_path):
    config = crossings.read_config(CASES / "typical_config.toml")
    with pytest.raises(mc.SummaryError, match="not at ss_0c_1v95"):
        crossings.bench_figures(config, "startup", "ss_0c_1v95", CASES / "typical_run" / "startup")
