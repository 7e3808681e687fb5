import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
import typical_table as tt  # noqa: E402

CONFIG = CASES / "typical_config.toml"


def run_copy(tmp_path):
    run = tmp_path / "typical"
    shutil.copytree(CASES / "typical_run", run)
    return run


def test_table_of_two_runs():
    notes, table, faults = tt.report(crossings.read_config(CONFIG), CASES / "typical_run", ["iout", "startup"])
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in table.splitlines()]
    assert rows[0] == tt.HEADER
    assert rows[2:] == [
        ["function_typical", "iout.err_pct", "at most 2", "0.4217", "%", "", "met on the schematic"],
        ["accuracy", "iout.err_pct", "at most 12.5", "1.8275", "%", "temp=0 vdd=1.95, worst of 9",
         "met on the schematic"],
        ["startup", "startup.t90_ms", "at most 2", "1.2408", "ms", "", "met on the schematic"],
        ["startup_ramp", "startup.t90_ms", "at most 2", "1.2424", "ms", "ramp=1u, worst of 4", "met on the schematic"],
        ["startup_peak", "startup.peak_ratio", "at most 3", "37.968", "", "ramp=10u, worst of 2",
         "missed on the schematic"],
    ]
    assert "Not run here, over mismatch samples: mismatch." in notes
    assert "Not run here, rows of other testbenches: model." in notes
    assert "startup: exit 1, 246 s" in notes
    assert faults == [f"startup: signoff sim exit 1, see {CASES / 'typical_run' / 'startup.log'}",
                      "startup_peak: missed on the schematic"]


def test_met_runs_pass():
    assert tt.main([str(CONFIG), str(CASES / "typical_run"), "iout"]) == 0


def test_a_missed_row_prints_the_table_then_fails(capsys):
    assert tt.main([str(CONFIG), str(CASES / "typical_run"), "iout", "startup"]) == 1
    out, err = capsys.readouterr()
    assert out.rstrip().splitlines()[-1].startswith("| startup_peak ")
    assert "signoff sim exit 1" in err and "startup_peak: missed on the schematic" in err


def test_missing_run_folder_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.rmtree(run / "startup")
    assert tt.main([str(CONFIG), str(run), "iout"]) == 0
    assert tt.main([str(CONFIG), str(run), "iout", "startup"]) == 1
    assert f"startup: missing {run / 'startup' / 'spec' / 'table.md'}" in capsys.readouterr().err


def test_missing_status_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    (run / "iout.status").unlink()
    assert tt.main([str(CONFIG), str(run), "iout"]) == 1
    assert f"iout: missing {run / 'iout.status'}" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.copy(CASES / "typical_table_garbled.md", run / "iout" / "spec" / "table.md")
    assert tt.main([str(CONFIG), str(run), "iout"]) == 1
    assert "worst value of function_typical unreadable: 'nan%'" in capsys.readouterr().err


def test_ragged_table_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.copy(CASES / "crossing_table_ragged.md", run / "iout" / "spec" / "table.md")
    assert tt.main([str(CONFIG), str(run), "iout"]) == 1
    assert "row with 7 cells, 8 expected" in capsys.readouterr().err


def test_row_without_a_figure_fails(tmp_path, capsys):
    run = run_copy(tmp_path)
    shutil.copy(CASES / "typical_values_no_figure.csv", run / "iout" / "spec" / "values.csv")
    assert tt.main([str(CONFIG), str(run), "iout"]) == 1
    out, err = capsys.readouterr()
    assert "function_typical: no figure in the run of iout" in err
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in out.splitlines() if line.startswith("|")]
    assert ["function_typical", "iout.err_pct", "at most 2", "not measured", "%", "", "not measured"] in rows


def test_unknown_testbench_fails(capsys):
    assert tt.main([str(CONFIG), str(CASES / "typical_run"), "iout", "startup_ramp1ms"]) == 1
    assert "the configuration has no testbench startup_ramp1ms" in capsys.readouterr().err
