import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_sweeps as ms  # noqa: E402

SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.6, "temp": 0}


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{v:.8e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# known answers

def test_box_tempco_over_its_own_span():
    temps = ms.TEMP_SWEEP
    current = np.where((temps >= 0) & (temps <= 70), 10.0 + 0.1 * (temps - 35) / 35, 12.0)
    assert ms.box_tempco_ppm(temps, current, 0, 70) == pytest.approx(0.2 / 10.0 / 70 * 1e6)
    assert ms.box_tempco_ppm(temps, current, -40, 125) == pytest.approx((12.0 - 9.9) / current.mean() / 165 * 1e6)


def test_box_tempco_needs_the_whole_span():
    with pytest.raises(ms.SweepError, match="does not cover 0 to 70 C"):
        ms.box_tempco_ppm([10, 20, 70], [10.0, 10.1, 10.2], 0, 70)


def test_start_supply_interpolates():
    # 0 up to 0.9 V, a ramp to 10 nA at 1.0 V, flat beyond: 9 nA at 0.99 V
    vdd = ms.SUPPLY_SWEEP
    current = np.clip((vdd - 0.9) * 100, 0, 10)
    assert ms.start_supply(vdd, current) == pytest.approx(0.99)


def test_start_supply_takes_the_last_rise():
    vdd = ms.SUPPLY_SWEEP
    current = np.clip((vdd - 0.9) * 100, 0, 10)
    current[(vdd > 0.5) & (vdd < 0.55)] = 9.5
    assert ms.start_supply(vdd, current) == pytest.approx(0.99)


def test_start_supply_never_reached_fails():
    vdd = ms.SUPPLY_SWEEP
    current = np.where(vdd > 1.9, 5.0, 10.0)
    with pytest.raises(ms.SweepError, match="ends below 90%"):
        ms.start_supply(vdd, current)


def test_worst_of_unequal_corners_either_order():
    corners = [("ss_cold", 380.0), ("ff_hot", 167.0)]
    assert ms.worst(corners) == ("ss_cold", 380.0)
    assert ms.worst(corners[::-1]) == ("ss_cold", 380.0)


def test_model_difference_is_signed():
    assert ms.difference_pct(10.3, 10.0) == pytest.approx(3.0)
    assert ms.difference_pct(9.7, 10.0) == pytest.approx(-3.0)
    with pytest.raises(ms.SweepError, match="did not start"):
        ms.difference_pct(10.0, 0.0)


# transistor runs

def test_printed_outputs_by_point():
    points = ms.parse_spot_lines((CASES / "model_sweeps_iout.log").read_text(), SS_COLD)
    assert set(points) == {(0, 1.2), (0, 1.4)}
    assert points[(0, 1.2)] == {"ISRC": 6.7434, "ISNK1": 10.195, "ISNK2": 10.195}


def test_a_point_printed_twice_differently_fails():
    text = (CASES / "model_sweeps_iout.log").read_text().replace("temp=0 vdd=1.2: src=6.7434e-09, snk1=1.0195e-08,"
                                                                  " snk2=1.0195e-08, vx=0.040065, iout_na=6.7434",
                                                                  "temp=0 vdd=1.2: iout_na=7.5")
    with pytest.raises(ms.SweepError, match="printed twice"):
        ms.parse_spot_lines(text, SS_COLD)


def test_a_missing_output_fails():
    text = (CASES / "model_sweeps_iout.log").read_text().replace("isnk1_na=", "isnk1=")
    with pytest.raises(ms.SweepError, match="isnk1_na not printed"):
        ms.parse_spot_lines(text, SS_COLD)


# tables

def test_sweep_tables_read_in_nanoamperes(tmp_path):
    names = ["isrc", "isnk1", "isnk2"]
    current = np.full(len(ms.TEMP_SWEEP), 1e-8)
    write_table(tmp_path / "sweep_temp.dat", ["temp-sweep"] + names, [ms.TEMP_SWEEP] + [current] * 3)
    current = np.full(len(ms.SUPPLY_SWEEP), 1e-8)
    write_table(tmp_path / "sweep_supply.dat", ["v-sweep"] + names, [ms.SUPPLY_SWEEP] + [current] * 3)
    vdd = np.tile(ms.MAP_SUPPLIES, len(ms.MAP_TEMPS))
    temp = np.repeat(ms.MAP_TEMPS, len(ms.MAP_SUPPLIES))
    write_table(tmp_path / "sweep_map.dat", ["v-sweep", "temp_c"] + names, [vdd, temp] + [np.full(300, 1e-8)] * 3)
    sweeps = ms.read_sweeps(tmp_path)
    assert sweeps["temp"]["isrc"][0] == pytest.approx(10.0)
    assert len(sweeps["map"]["isnk2"]) == 300
    assert ms.model_value(sweeps, SS_COLD, (125, 1.6))["ISNK1"] == pytest.approx(10.0)
    assert ms.model_value(sweeps, SS_COLD, (0, 1.4))["ISRC"] == pytest.approx(10.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ms.SweepError, match="sweep_temp.dat: sweep table missing"):
        ms.read_sweeps(tmp_path)


def test_garbled_table_fails():
    with pytest.raises(ms.SweepError, match="not a number"):
        ms.read_table(CASES / "model_sweeps_garbled.dat", ["isrc"], [-40, -39])


def test_short_table_fails():
    with pytest.raises(ms.SweepError, match="2 points, 1 x 166 expected"):
        ms.read_table(CASES / "model_sweeps_short.dat", ["isrc"], ms.TEMP_SWEEP)


def test_deck_takes_every_placeholder():
    values = {key: "x" for key in ("OSDI", "HEADER", "CARD", "MODEL", "VDD", "TEMP", "OUT", "MAP_TEMPS")}
    assert "@" not in ms.fill(ms.DECK, values)
    with pytest.raises(ms.SweepError, match="@MAP_TEMPS@"):
        ms.fill(ms.DECK, {key: value for key, value in values.items() if key != "MAP_TEMPS"})


def test_an_exit_without_a_missed_row_fails():
    run = {"code": 1, "text": "iout tt temp=-40.0: iout_na=10.6, isnk1_na=10.6, isnk2_na=10.6\n"}
    assert ms.run_status(run) == ("exit 1, no row missed", False)
    run["text"] += "row accuracy, missed on the schematic: 49.8 % (at most 12.5) at tt temp=125.0 vdd=1.95\n"
    assert ms.run_status(run) == ("exit 1, accuracy missed", True)
    assert ms.run_status({"code": None, "text": ""})[1] is False
