import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as ds  # noqa: E402


def test_corners_of_the_datasheet_configuration():
    corners = ds.read_corners(ds.CONFIG)
    assert corners["tt"] == ("tt", 1.8, 27.0)
    assert corners["ss_cold"] == ("ss", 1.6, 0.0)
    assert corners["ff_hot"] == ("ff", 1.95, 70.0)


def test_circuit_points_at_a_supply():
    path = CASES / "datasheet_circuit_good.dat"
    points = ds.sweep(ds.select(ds.read_circuit(path), path, vdd_v=1.8), "temp_c", path, ds.TEMPS)
    assert [p["temp_c"] for p in points] == [0, 27, 70]
    assert [p["isrc"] for p in points] == pytest.approx([1.0e-8, 1.02e-8, 1.04e-8])
    assert points[0]["isnk2"] == pytest.approx(1.2e-8)
    assert points[2]["idd"] == pytest.approx(-1.1e-7)


def test_circuit_points_short_of_the_range_fail():
    path = CASES / "datasheet_circuit_good.dat"
    points = ds.select(ds.read_circuit(path), path, vdd_v=1.6)
    with pytest.raises(ds.DatasheetError, match="runs from 0 to 27, not over 0 to 70"):
        ds.sweep(points, "temp_c", path, ds.TEMPS)


def test_one_point_is_no_curve():
    path = CASES / "datasheet_circuit_good.dat"
    with pytest.raises(ds.DatasheetError, match="1 points at vdd_v = 1.8, temp_c = 70"):
        ds.select(ds.read_circuit(path), path, vdd_v=1.8, temp_c=70)


def test_model_grid_at_a_supply_and_at_a_temperature():
    path = CASES / "datasheet_model_grid_good.dat"
    grid = ds.read_model_grid(path)
    assert len(grid) == 6
    at_supply = ds.sweep(ds.select(grid, path, vdd_v=1.95), "temp_c", path, ds.TEMPS)
    assert [(p["temp_c"], p["isrc"]) for p in at_supply] == [(0, pytest.approx(1.002e-8)),
                                                             (70, pytest.approx(1.032e-8))]
    at_temp = ds.sweep(ds.select(grid, path, temp_c=70), "vdd_v", path, ds.SUPPLIES)
    assert [p["vdd_v"] for p in at_temp] == [1.6, 1.8, 1.95]
    assert at_temp[1]["isnk1"] == pytest.approx(1.041e-8)


def test_wave_table():
    wave = ds.read_wave(CASES / "datasheet_wave_good.dat", 1e-3)
    assert len(wave["time"]) == 11
    assert wave["vdd_v"][-1] == pytest.approx(1.8)
    assert wave["isnk1_a"][5] == pytest.approx(1.01e-8)


def test_printed_figures():
    figures = ds.read_printed(CASES / "datasheet_run_good.log", ["t90_ms", "release_ms"])
    assert figures == {"t90_ms": pytest.approx(1.2509), "release_ms": pytest.approx(0.2107)}


def test_mismatch_samples():
    mc = ds.read_mc(CASES / "mc_run_good", CASES / "datasheet_mc_stamp.json")
    assert len(mc["samples"]) == 3
    assert mc["mean"] == pytest.approx(10.0)
    assert mc["sigma"] == pytest.approx(1.0)
    assert mc["ratio"] == pytest.approx(0.1)
    assert mc["stamp"]["commit"] == "abc1234"


@pytest.mark.parametrize("read", [
    lambda p: ds.read_circuit(p),
    lambda p: ds.read_model_grid(p),
    lambda p: ds.read_wave(p, 1e-3),
    lambda p: ds.read_printed(p, ["t90_ms"]),
])
def test_missing_file_fails(tmp_path, read):
    with pytest.raises(ds.DatasheetError, match="missing"):
        read(tmp_path / "none.dat")


@pytest.mark.parametrize("read, name, message", [
    (lambda p: ds.read_circuit(p), "datasheet_circuit_garbled.dat", r"garbled.dat:3: not finite: 'nan'"),
    (lambda p: ds.read_circuit(p), "datasheet_model_grid_good.dat", "header is not"),
    (lambda p: ds.read_model_grid(p), "datasheet_model_grid_garbled.dat", r"garbled.dat:4: header differs"),
    (lambda p: ds.read_model_grid(p), "datasheet_circuit_good.dat", "no column temp_c"),
    (lambda p: ds.read_wave(p, 1e-3), "datasheet_wave_short.dat",
     "8 points ending at 0.7 ms, the transient runs to 1 ms"),
    (lambda p: ds.read_wave(p, 1e-3), "datasheet_wave_falling.dat", "datasheet_wave_falling.dat: time does not rise"),
    (lambda p: ds.read_printed(p, ["t90_ms"]), "datasheet_run_garbled.log", "t90_ms printed 2 times"),
])
def test_garbled_file_fails(read, name, message):
    with pytest.raises(ds.DatasheetError, match=message):
        read(CASES / name)


def test_samples_that_are_not_the_rows_fail():
    with pytest.raises(ds.DatasheetError, match="isnk1_na unreadable"):
        ds.read_mc(CASES / "mc_run_garbled", CASES / "datasheet_mc_stamp.json")


def test_a_missing_run_stops_the_script_before_any_plot(tmp_path, capsys):
    out = tmp_path / "plots"
    with pytest.raises(SystemExit) as stop:
        ds.main(["plots", "--model-runs", str(tmp_path / "runs"), "--out", str(out)])
    assert "datasheet_plots:" in str(stop.value.code)
    assert "runs/tt/spec/model/tt: missing; make model-cards makes it" in str(stop.value.code)
    assert not out.exists()


def test_layout_index_without_a_cell_fails(tmp_path):
    (tmp_path / "cells.json").write_text('{"ctat_pair": {"width_um": 37.62, "height_um": 134.225}}\n')
    with pytest.raises(ds.DatasheetError, match="no width_um and height_um of kaobi"):
        ds.read_layout(tmp_path)


def test_garbled_layout_index_fails(tmp_path):
    (tmp_path / "cells.json").write_text('{"ref_mos": {"width_um": 22.29,\n')
    with pytest.raises(ds.DatasheetError, match="cells.json: "):
        ds.read_layout(tmp_path)


def test_waveform_folders_follow_the_run_names():
    assert ds.wave_folder("base", "startup", "tt") == Path("base/startup/tt/spec/startup/tt")
    assert ds.wave_folder("base", "startup_ramp_1m", "ss_cold") == Path(
        "base/startup_ramp_1m/ss_cold/spec/startup/ss_cold_ramp_1m")
    assert ds.point_name("tt", {"ramp": "1m", "dip_level": "0.6"}) == "tt_dip_level_0.6_ramp_1m"
    assert "--at ramp=1m --out build/datasheet/startup_ramp_1m/CORNER: spec/startup/CORNER_ramp_1m/startup.dat" \
        in ds.wave_run("startup_ramp_1m")


def test_dip_run_is_found_by_its_folder_name():
    run = ds.load_wave(CASES / "datasheet_waves", "startup_dip_level_0_dip_hold_1m", "tt")
    assert run["figures"] == {"t90_ms": pytest.approx(0.988), "release_ms": pytest.approx(0.591)}
    assert min(run["table"]["vdd_v"][3:]) == 0
    assert ds.wave_folder("base", "startup_dip_level_0_dip_hold_1m", "ff_hot") == Path(
        "base/startup_dip_level_0_dip_hold_1m/ff_hot/spec/startup/ff_hot_dip_hold_1m_dip_level_0.0")
    assert "-j 1 --at dip_level=0 --at dip_hold=1m --out build/datasheet/startup_dip_level_0_dip_hold_1m/CORNER: " \
        "spec/startup/CORNER_dip_hold_1m_dip_level_0.0/startup.dat" in ds.wave_run("startup_dip_level_0_dip_hold_1m")


def test_a_missing_dip_run_fails():
    with pytest.raises(ds.DatasheetError, match="startup_dip_level_0_dip_hold_1m/ss_cold/spec/startup/"
                                                "ss_cold_dip_hold_1m_dip_level_0.0: missing; make datasheet makes it"):
        ds.load_wave(CASES / "datasheet_waves", "startup_dip_level_0_dip_hold_1m", "ss_cold")


def test_every_parameter_run_of_make_datasheet_is_drawn():
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("DATASHEET_AT :=")]
    assert len(lines) == 1
    entries = lines[0].split(":=", 1)[1].split()
    assert entries
    for entry in entries:
        bench, *pairs = entry.split(":")
        name = "_".join([bench] + [pair.replace("=", "_") for pair in pairs])
        assert ds.WAVES[name]["bench"] == bench
        assert ds.WAVES[name]["at"] == dict(pair.split("=", 1) for pair in pairs)
