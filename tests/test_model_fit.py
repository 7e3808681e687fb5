import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

# known parameters, near a real corner but with every term switched on
KNOWN = {
    "von0": 1.05, "von_t": -0.002, "vwid": 0.05,
    "ib0": 11e-9, "ib_xt": 0.43, "ib_t2": 5e-6, "ib_t3": 2e-8, "ib_vdd": 0.003, "ib_tv": -1e-5,
    "md_units": 2.0, "ar0": 1.19, "ar_v": 0.0119, "ar_t2": 3e-6, "ar_t3": -2e-8, "ar_x": 0.02, "ar_vdd": 0.004,
    "vx_n": 1.69, "vx_t1": -5e-4, "vx_t2": 4e-6, "vx_i": 0.06, "vx_vdd": 0.0025,
    "kc0": 0.93, "kc_t1": 3e-5, "kc_t2": 6e-7, "kc_vdd": -0.0016,
    "kb_src": 0.998, "kb_src_t": 2e-5, "gb_src": -4e-4, "vb0_src": 1.35,
    "kb_snk1": 1.002, "kb_snk1_t": -1e-5, "gb_snk1": 7e-4, "vb0_snk1": 1.3,
    "kb_snk2": 1.001, "kb_snk2_t": -2e-5, "gb_snk2": 6e-4, "vb0_snk2": 1.3,
    "qb_bias": 5.0, "qb_core": 2.9, "qb_bank": 1.0, "vsat": fit.VSAT,
}
QB_OGUEY = 3.7
TEMPS = [-40, -20, 0, 20, 35, 50, 65, 80]
SUPPLY = np.array([1.5, 1.65, 1.8, 1.95])


def write(path, names, columns):
    """A table as ngspice's wrdata appends it: a header before each temperature's sweep."""
    columns = [np.asarray(c, dtype=float) for c in columns]
    temps = columns[1]
    lines = []
    for t in np.unique(temps):
        lines.append(" ".join(names))
        for row in zip(*(c[temps == t] for c in columns)):
            lines.append(" ".join(f"{v:.12e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


def grid(sweep, temps=TEMPS):
    s, t = np.meshgrid(sweep, np.array(temps, dtype=float))
    return s.ravel(), t.ravel()


def synthetic_runs(folder, p):
    v, t = grid(SUPPLY)
    ib = fit.bias_current(v, t, p)
    write(folder / "oguey.dat", ["v-sweep", "temp_c", "ibias", "idd"], [v, t, ib, QB_OGUEY * ib])
    v, t = grid(np.arange(0.6, 1.46, 0.05), [-40.0, 20.0, 80.0])
    ib = fit.bias_current(v, t, p)
    write(folder / "oguey_turn_on.dat", ["v-sweep", "temp_c", "ibias", "idd"], [v, t, ib, QB_OGUEY * ib])

    rows = []
    for temp in TEMPS:
        ut = fit.K_Q * fit.kelvin(temp)
        for x in np.arange(1.55, 1.86, 0.05):
            rows.append((x * ut, temp))
    vx, t = np.array(rows).T
    imd = p["md_units"] * fit.bias_current(1.8, t, p)
    iref = fit.reference_ratio(vx, 1.8, t, p) * imd
    write(folder / "ref.dat", ["v-sweep", "temp_c", "vdd_v", "imd", "iref", "idd"],
          [vx, t, np.full_like(t, 1.8), imd, iref, p["qb_bias"] * imd / p["md_units"]])

    v, t = grid(SUPPLY)
    vx = 1.7 * fit.K_Q * fit.kelvin(t)
    imd = p["md_units"] * fit.bias_current(v, t, p)
    iref = fit.reference_ratio(vx, v, t, p) * imd
    write(folder / "ref_supply.dat", ["v-sweep", "temp_c", "vx_v", "imd", "iref", "idd"],
          [v, t, vx, imd, iref, p["qb_bias"] * imd / p["md_units"]])

    ix, t = grid(np.arange(6e-9, 16.1e-9, 2e-9))
    vx = fit.core_vx(ix, 1.8, t, p)
    iout = fit.core_copy(1.8, t, p) * ix
    write(folder / "core.dat", ["i-sweep", "temp_c", "vdd_v", "vx_v", "iout", "idd"],
          [ix, t, np.full_like(t, 1.8), vx, iout, 3 * ix])

    v, t = grid(SUPPLY)
    ix = np.full_like(t, fit.I0)
    vx = fit.core_vx(ix, v, t, p)
    iout = fit.core_copy(v, t, p) * ix
    idd = QB_OGUEY * fit.bias_current(v, t, p) + p["qb_core"] * ix
    write(folder / "core_supply.dat", ["v-sweep", "temp_c", "ix_a", "vx_v", "iout", "idd"],
          [v, t, ix, vx, iout, idd])

    for name in ("src", "snk1", "snk2"):
        vout, t = grid(np.arange(0.15, 1.65, 0.2))
        iout = fit.bank_copy(name, vout, t, p) * fit.I0
        idd = fit.I0 + iout + p["qb_bank"] * fit.I0
        write(folder / f"bank_{name}.dat", ["v-sweep", "temp_c", "vdd_v", "vout", "iout", "idd"],
              [vout, t, np.full_like(t, 1.8), vout, iout, idd])


@pytest.fixture
def runs(tmp_path):
    synthetic_runs(tmp_path, KNOWN)
    return tmp_path


# a fit gives back the parameters that made its data

def test_synthetic_parameters_come_back(runs):
    p, residuals = fit.fit_all(runs)
    for key, value in KNOWN.items():
        assert p[key] == pytest.approx(value, rel=1e-3, abs=1e-9), key
    assert max(residuals.values()) < 1e-3


def test_a_doubled_bias_comes_back_doubled(tmp_path):
    doubled = dict(KNOWN, ib0=2 * KNOWN["ib0"])
    synthetic_runs(tmp_path, doubled)
    p, _ = fit.fit_all(tmp_path)
    assert p["ib0"] == pytest.approx(22e-9, rel=1e-3)


def test_a_swapped_sign_comes_back_swapped(tmp_path):
    swapped = dict(KNOWN, vx_t1=-KNOWN["vx_t1"], ar_vdd=-KNOWN["ar_vdd"])
    synthetic_runs(tmp_path, swapped)
    p, _ = fit.fit_all(tmp_path)
    assert p["vx_t1"] == pytest.approx(5e-4, rel=1e-3)
    assert p["ar_vdd"] == pytest.approx(-0.004, rel=1e-3)


def test_model_current_follows_the_equations():
    # 27 C, 1.8 V: Iref = A (1 - exp(-VX/UT)) Imd, Imd = md_units Ibias, IIN = kc0 Iref
    p = dict(KNOWN, vx_i=0.0, ar_x=0.0)
    ut = fit.K_Q * fit.T0
    ibias = p["ib0"] / (1 + np.exp(-(1.8 - p["von0"]) / p["vwid"]))
    expected = p["kc0"] * p["ar0"] * (1 - np.exp(-p["vx_n"])) * p["md_units"] * ibias
    assert fit.output_current(1.8, 27.0, p) == pytest.approx(expected, rel=1e-9)
    assert fit.core_vx(fit.I0, 1.8, 27.0, p) == pytest.approx(p["vx_n"] * ut, rel=1e-9)


# worst cases, in either order

def test_worst_of_unequal_corners_either_order():
    low = ("ss_cold", [10.0], [10.1])
    high = ("ff_hot", [10.0], [9.5])
    assert fit.worst_pct([low, high]) == ("ff_hot", pytest.approx(100 * (10 / 9.5 - 1)))
    assert fit.worst_pct([high, low]) == ("ff_hot", pytest.approx(100 * (10 / 9.5 - 1)))


def test_residual_counts_either_sign():
    assert fit.residual_pct([9.0, 10.0], [10.0, 10.0]) == pytest.approx(10.0)
    assert fit.residual_pct([10.0, 11.0], [10.0, 10.0]) == pytest.approx(10.0)


def test_box_tempco_known_answer_either_order():
    t = np.array([0.0, 35.0, 70.0])
    i = np.array([9.9, 10.0, 10.1])
    assert fit.box_tempco_ppm(t, i) == pytest.approx(0.2 / 10.0 / 70 * 1e6)
    assert fit.box_tempco_ppm(t[::-1], i) == pytest.approx(0.2 / 10.0 / 70 * 1e6)


def test_supply_slope_ignores_offsets_between_temperatures():
    v = np.tile([1.6, 1.8, 1.95], 2)
    t = np.repeat([0.0, 70.0], 3)
    y = 0.01 * v + np.where(t > 0, 5.0, 0.0)
    assert fit.supply_slope(v, t, y, "test") == pytest.approx(0.01)


def test_comparison_grid():
    points = bench.grid(1.6)
    assert (0, 1.6) in points and (70, 1.6) in points and (27, 1.95) in points and (70, 1.8) in points
    assert len(points) == 15 and len(set(points)) == 15


# missing or garbled block runs fail

def test_missing_table_fails(runs):
    (runs / "core.dat").unlink()
    with pytest.raises(fit.FitError, match="core.dat: block-run table missing"):
        fit.fit_all(runs)


def test_garbled_table_fails(runs):
    shutil.copy(CASES / "model_block_garbled.dat", runs / "ref.dat")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.fit_all(runs)


def test_ragged_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="fields, header has"):
        fit.read_table(CASES / "model_block_ragged.dat", ["temp_c"])


def test_empty_table_fails():
    with pytest.raises(fit.FitError, match="no data"):
        fit.read_table(CASES / "model_block_header_only.dat", ["temp_c"])


def test_missing_column_fails():
    with pytest.raises(fit.FitError, match="column idd missing"):
        fit.read_table(CASES / "model_block_no_idd.dat", ["temp_c", "idd"])


def test_dead_block_fails(runs):
    text = (runs / "oguey.dat").read_text().replace("e-08", "e-30").replace("e-09", "e-31")
    (runs / "oguey.dat").write_text(text.replace(" 1.1", " -1.1"))
    with pytest.raises(fit.FitError):
        fit.fit_all(runs)


def test_garbled_transistor_table_fails(tmp_path):
    path = tmp_path / "circuit.dat"
    path.write_text("temp_c vdd_v isrc isnk1 isnk2 idd\n0 1.8 1e-8 1e-8 x -1e-7\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_circuit(path, [(0, 1.8)])


def test_missing_transistor_point_fails(tmp_path):
    path = tmp_path / "circuit.dat"
    path.write_text("temp_c vdd_v isrc isnk1 isnk2 idd\n0 1.8 1e-8 1e-8 1e-8 -1e-7\n")
    with pytest.raises(bench.BenchError, match="no result at"):
        bench.read_circuit(path, [(0, 1.8), (70, 1.8)])


def test_dead_transistor_circuit_fails(tmp_path):
    path = tmp_path / "circuit.dat"
    path.write_text("temp_c vdd_v isrc isnk1 isnk2 idd\n0 1.8 1e-13 1e-13 1e-13 -1e-12\n")
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.read_circuit(path, [(0, 1.8)])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.main()


def test_a_point_off_the_equation_fails(runs):
    # one core point at ten times its copy, as a second operating point would give
    lines = (runs / "core.dat").read_text().splitlines()
    fields = lines[3].split()
    fields[4] = f"{10 * float(fields[4]):.12e}"
    lines[3] = " ".join(fields)
    (runs / "core.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="from the fitted equation"):
        fit.fit_all(runs)
