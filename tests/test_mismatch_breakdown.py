import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_breakdown as mb  # noqa: E402


def case_blocks(*names):
    return mb.parse_blocks({name: (CASES / name).read_text() for name in names})


# netlist parsing

def test_transistors_instances_and_other_lines():
    blocks = case_blocks("mismatch_netlist.sp")
    assert set(blocks) == {"pair", "kaobi"}
    assert [d["name"] for d in blocks["pair"]["devices"]] == ["XMa1", "XMa2", "XMs_1", "XMs_2", "XMp_1", "XMp_2"]
    assert blocks["kaobi"]["instances"] == [("xp", "pair")]
    assert any(line.startswith("XCc") for line in blocks["kaobi"]["lines"])
    assert any(line.startswith("Vprobe") for line in blocks["pair"]["lines"])


def test_continuation_line_keeps_the_length():
    device = case_blocks("mismatch_netlist.sp")["kaobi"]["devices"][0]
    assert (device["w"], device["l"]) == (0.5, 4.0)
    assert (device["drain"], device["gate"], device["source"]) == ("nin", "vss", "vss")


def test_paths_follow_the_hierarchy():
    paths = [path for path, _block, _group, _device in mb.devices_by_path(case_blocks("mismatch_netlist.sp"))]
    assert paths[0] == "xdut.vmm_xmb"
    assert "xdut.xp.vmm_xms_2" in paths
    assert len(paths) == 7


def test_fingers_and_stack_segments_join_but_not_across_a_probe():
    groups = sorted(sorted(g) for g in mb.device_groups(case_blocks("mismatch_netlist.sp")["pair"]))
    assert groups == [["XMa1", "XMa2"], ["XMp_1"], ["XMp_2"], ["XMs_1", "XMs_2"]]
    assert mb.group_label(["XMa1", "XMa2"]) == "Ma"
    assert mb.group_label(["XMs_1", "XMs_2"]) == "Ms"
    assert mb.group_label(["XMp_1"]) == "Mp_1"


def test_finger_groups_on_other_drains_stay_apart():
    text = """.subckt kaobi VDD VSS A B C
XMa1 A G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8
XMa2 A G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8
XMb1 B G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8
XMb2 B G VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8
.ends
"""
    groups = sorted(sorted(g) for g in mb.device_groups(mb.parse_blocks({"kaobi.sp": text})["kaobi"]))
    assert groups == [["XMa1", "XMa2"], ["XMb1", "XMb2"]]


def test_gate_area_by_block():
    areas = mb.gate_areas(case_blocks("mismatch_netlist.sp"))
    assert areas["kaobi"] == pytest.approx(2.0)
    assert areas["pair"] == pytest.approx(2 * 32 + 2 * 400 + 2 * 8)


def test_gate_source_goes_in_series_with_the_gate(tmp_path):
    blocks = case_blocks("mismatch_netlist.sp")
    mb.write_netlist(blocks, tmp_path / "blocks.spice")
    text = (tmp_path / "blocks.spice").read_text()
    assert "XMa1 OUT mmg_xma1 VSS VSS sky130_fd_pr__nfet_01v8" in text
    assert "Vmm_xma1 mmg_xma1 IN 0" in text


def test_transistor_without_a_constant_fails():
    with pytest.raises(mb.BreakdownError, match="no matching constant"):
        case_blocks("mismatch_netlist_no_constant.sp")


def test_size_with_a_suffix_fails():
    text = ".subckt kaobi VDD VSS A B C\nXM1 A VDD VSS VSS sky130_fd_pr__nfet_01v8 W=4u L=8\n.ends\n"
    with pytest.raises(mb.BreakdownError, match="plain number"):
        mb.parse_blocks({"kaobi.sp": text})


def test_multiplier_fails():
    text = ".subckt kaobi VDD VSS A B C\nXM1 A VDD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 m=2\n.ends\n"
    with pytest.raises(mb.BreakdownError, match="multiplier"):
        mb.parse_blocks({"kaobi.sp": text})


def test_missing_top_fails():
    with pytest.raises(mb.BreakdownError, match="top level"):
        mb.parse_blocks({"pair.sp": ".subckt pair A B\n.ends\n"})


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(mb.BreakdownError, match="missing block file"):
        mb.read_blocks(tmp_path)


# threshold sigma

def test_pfet_sigma_has_no_geometry_factor():
    device = {"model": "sky130_fd_pr__pfet_01v8", "w": 4.0, "l": 8.0}
    assert mb.sigma_mv(device) == pytest.approx(5.856 / math.sqrt(32), rel=1e-9)


def test_nfet_sigma_carries_the_geometry_factor():
    device = {"model": "sky130_fd_pr__nfet_01v8", "w": 4.0, "l": 8.0}
    factor = (0.064 / 8 + 0.992) * (0.245 / 4 + 0.965) * (0.056 / 32 + 0.999)
    assert mb.sigma_mv(device) == pytest.approx(3.356 / math.sqrt(32) * factor, rel=1e-9)
    assert mb.sigma_mv(device) == pytest.approx(0.6093, abs=1e-4)


def test_geometry_factor_grows_for_a_narrow_nfet():
    narrow = mb.sigma_mv({"model": "sky130_fd_pr__nfet_01v8", "w": 0.5, "l": 20.0})
    wide = mb.sigma_mv({"model": "sky130_fd_pr__nfet_01v8", "w": 20.0, "l": 0.5})
    assert narrow / wide == pytest.approx((0.245 / 0.5 + 0.965) * (0.064 / 20 + 0.992)
                                          / ((0.245 / 20 + 0.965) * (0.064 / 0.5 + 0.992)), rel=1e-9)
    assert narrow > 1.3 * wide


# root sum

def test_root_sum():
    assert mb.root_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert mb.root_sum([4.0, 3.0]) == pytest.approx(5.0)
    assert mb.root_sum([-3.0, 4.0]) == pytest.approx(5.0)
    assert mb.root_sum([]) == 0.0


def test_shares_add_by_block_and_device():
    rows = [
        {"block": "a", "group": "M1", "device": {"model": "sky130_fd_pr__pfet_01v8", "w": 4.0, "l": 8.0}, "sens": 2.0},
        {"block": "a", "group": "M1", "device": {"model": "sky130_fd_pr__pfet_01v8", "w": 4.0, "l": 8.0}, "sens": -2.0},
        {"block": "b", "group": "M2", "device": {"model": "sky130_fd_pr__pfet_01v8", "w": 16.0, "l": 8.0}, "sens": 3.0},
    ]
    mb.shares(rows)
    sigma = 5.856 / math.sqrt(32)
    blocks = mb.by_block(rows)
    assert blocks["a"] == pytest.approx(2 * sigma * math.sqrt(2))
    assert blocks["b"] == pytest.approx(3 * sigma / 2)
    devices = mb.by_device(rows)
    assert [d["name"] for d in devices] == ["M1", "M2"]
    assert devices[0]["count"] == 2 and devices[0]["area"] == pytest.approx(64)


# ngspice output

def test_printed_values():
    values = mb.parse_printed((CASES / "mismatch_steps_good.log").read_text(), ["base_na", "s0", "s1"])
    assert values == {"base_na": 9.688255123, "s0": 10.11782418, "s1": 9.65710193}


def test_garbled_printed_value_fails():
    with pytest.raises(mb.BreakdownError, match="s1 unreadable"):
        mb.parse_printed((CASES / "mismatch_steps_garbled.log").read_text(), ["base_na", "s0", "s1"])


def test_missing_printed_value_fails():
    with pytest.raises(mb.BreakdownError, match="s2 not printed"):
        mb.parse_printed((CASES / "mismatch_steps_good.log").read_text(), ["s2"])


def test_value_printed_as_nan_fails():
    with pytest.raises(mb.BreakdownError, match="s0 is nan"):
        mb.parse_printed("s0 = nan\n", ["s0"])


def test_value_printed_twice_fails():
    with pytest.raises(mb.BreakdownError, match="printed 2 times"):
        mb.parse_printed("s0 = 1.0\ns0 = 2.0\n", ["s0"])


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vsrc)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
    "Note: Transient op started",
    "Warning: gmin stepping failed",
])
def test_simulation_fault_in_the_log_fails(line):
    with pytest.raises(mb.BreakdownError):
        mb.check_log(f"Circuit: x\n{line}\nbase_na = 1.0\n", "run.log")


def test_clean_log_passes():
    mb.check_log((CASES / "mismatch_steps_good.log").read_text(), "run.log")


def test_last_point_of_a_raw_file():
    voltages = mb.last_voltages((CASES / "mismatch_settle_good.raw").read_text())
    assert voltages == {"vdd": 1.8, "xdut.pb": 0.872}
    assert mb.nodeset_lines(voltages) == ".nodeset v(vdd)=1.8\n.nodeset v(xdut.pb)=0.872"


@pytest.mark.parametrize("name", ["mismatch_settle_short.raw", "mismatch_settle_garbled.raw"])
def test_bad_raw_file_fails(name):
    with pytest.raises(mb.BreakdownError):
        mb.last_voltages((CASES / name).read_text())


# sampled figure

def test_sampled_run_on_layouts_is_refused(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists" / "oguey_bias.schematic.spice").write_text("")
    mb.run_started(tmp_path / "spec" / "values.csv")
    (tmp_path / "netlists" / "ref_mos.spice").write_text("")
    with pytest.raises(mb.BreakdownError, match="ref_mos.spice from layout"):
        mb.run_started(tmp_path / "spec" / "values.csv")


def test_netlist_newer_than_the_sampled_run_fails(tmp_path):
    for name in mb.BLOCK_FILES:
        (tmp_path / f"{name}.sp").write_text("")
    mb.check_unchanged(tmp_path, (tmp_path / "kaobi.sp").stat().st_mtime + 1, "the run")
    with pytest.raises(mb.BreakdownError, match="changed after the run"):
        mb.check_unchanged(tmp_path, (tmp_path / "kaobi.sp").stat().st_mtime - 1, "the run")


def test_sampled_sigma_in_percent():
    assert mb.sampled_sigma_pct(CASES / "mismatch_values_good.csv") == pytest.approx(2.7629086)


@pytest.mark.parametrize("name, message", [
    ("mismatch_values_300.csv", "not of 30 samples"),
    ("mismatch_values_garbled.csv", "unreadable"),
    ("no_such_values.csv", "missing"),
])
def test_bad_sampled_file_fails(name, message):
    with pytest.raises(mb.BreakdownError, match=message):
        mb.sampled_sigma_pct(CASES / name)
