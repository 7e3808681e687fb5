import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "area3x"
MODELS = CASES / "models.spice"
NETS = ["top:PB", "blk:g"]
sys.path.insert(0, str(ROOT / "tools"))

import area3x  # noqa: E402


def patched(tmp_path):
    folder = tmp_path / "good"
    shutil.copytree(CASES / "good", folder)
    plans, text = area3x.build_patch(folder, NETS, MODELS)
    patch = tmp_path / "area3x.patch"
    patch.write_text(text)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder, check=True,
                   capture_output=True)
    before = area3x.parse_cell(CASES / "good" / "spice" / "blk.sp")
    return plans, before, area3x.parse_cell(folder / "spice" / "blk.sp")


def strings(segments, drain, source):
    """Lengths of the series strings from drain to source, each segment used once."""
    by_drain = {}
    for segment in segments:
        by_drain.setdefault(segment.nodes[0], []).append(segment)
    lengths = []
    used = 0
    for first in by_drain.pop(drain):
        count, node = 1, first.nodes[2]
        while node != source:
            following = by_drain.pop(node)
            assert len(following) == 1
            count, node = count + 1, following[0].nodes[2]
        lengths.append(count)
        used += count
    assert used == len(segments) and not by_drain
    return lengths


# replacement

def test_every_gated_device_is_replaced(tmp_path):
    plans, _, _ = patched(tmp_path)
    labels = {(item["device"].label, item["device"].segments[0].nodes[1]) for item in plans}
    assert labels == {("XMp1", "PB"), ("XMd", "PB"), ("XMf", "PB"), ("XMt", "g"), ("XMg", "g")}


def test_area_ratio_and_width_over_length(tmp_path):
    plans, _, cell = patched(tmp_path)
    bins = area3x.read_bins(MODELS)
    by_name = {element.name: element for element in cell.elements}
    for item in plans:
        old = item["device"]
        old_width = area3x.fet_params(old.segments[0])["w"]
        old_length = sum(area3x.fet_params(segment)["l"] for segment in old.segments)
        new = [by_name[name] for name in item["names"]]
        sizes = {(area3x.fet_params(segment)["w"], area3x.fet_params(segment)["l"]) for segment in new}
        assert len(sizes) == 1
        width, length = sizes.pop()
        lengths = strings(new, old.drain, old.source)
        assert len(set(lengths)) == 1
        effective_width, effective_length = len(lengths) * width, lengths[0] * length
        assert 2.8 <= effective_width * effective_length / (old_width * old_length) <= 3.4
        assert effective_width / effective_length == pytest.approx(old_width / old_length, rel=0.02)
        assert length <= 20
        old_bin = area3x.bin_of(bins, old.segments[0].model, round(old_width * 1000),
                                round(area3x.fet_params(old.segments[0])["l"] * 1000))
        assert area3x.bin_of(bins, new[0].model, round(width * 1000), round(length * 1000)) == old_bin
        assert all(segment.nodes[1] == old.segments[0].nodes[1] for segment in new)


def test_junction_areas_follow_the_width(tmp_path):
    _, _, cell = patched(tmp_path)
    segment = next(element for element in cell.elements if element.name == "XMp1_1_1")
    params = area3x.fet_params(segment)
    assert params["ad"] == pytest.approx(0.29 * params["w"])
    assert params["pd"] == pytest.approx(2 * (params["w"] + 0.29))


def test_other_lines_stay_as_they_are(tmp_path):
    plans, old, new = patched(tmp_path)
    removed = {segment.index for item in plans for segment in item["device"].segments}
    added = {name for item in plans for name in item["names"]}
    added |= {element.name for element in new.elements} - {element.name for element in old.elements}
    added_lines = {element.index for element in new.elements if element.name in added}
    kept_old = [line for index, line in enumerate(old.lines) if index not in removed]
    kept_new = [line for index, line in enumerate(new.lines) if index not in added_lines]
    assert kept_old == kept_new
    assert "XMn NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58\n" in kept_new


def test_wire_loads_stay_on_joints(tmp_path):
    _, old, cell = patched(tmp_path)
    tied = {node for element in cell.elements if element.kind != "c" for node in element.nodes}
    loads = [element for element in cell.elements if element.name.startswith("Cw_")]
    old_loads = [element.name for element in old.elements if element.name.startswith("Cw_")]
    assert len(old_loads) == 3
    assert set(old_loads) <= {load.name for load in loads}
    assert all(load.nodes[0] in tied for load in loads)

    # every joint of the new strings carries exactly one 1 fF load
    old_nets = {node for element in old.elements for node in element.nodes}
    new_joints = tied - old_nets
    assert new_joints
    loaded = [load.nodes[0] for load in loads]
    assert all(loaded.count(joint) == 1 for joint in new_joints)
    names = [element.name.lower() for element in cell.elements]
    assert len(names) == len(set(names))


# failures

def test_device_outside_any_reachable_split_fails():
    with pytest.raises(area3x.AreaError, match=r"XMp2 .*W=0\.42.*no split.*W 0\.42 to 0\.55 um"):
        area3x.build_patch(CASES / "bad_bin", ["blk:PB"], MODELS)


def test_garbled_device_line_fails():
    with pytest.raises(area3x.AreaError, match=r"blk\.sp:3: XMp2 needs drain, gate, source and body"):
        area3x.build_patch(CASES / "garbled", ["blk:PB"], MODELS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(area3x.AreaError, match="missing model file"):
        area3x.build_patch(CASES / "good", NETS, tmp_path / "models.spice")
    with pytest.raises(area3x.AreaError, match="missing netlist folder"):
        area3x.build_patch(tmp_path, NETS, MODELS)
    with pytest.raises(area3x.AreaError, match="no netlist defines kaobi"):
        area3x.build_patch(CASES / "good", ["kaobi:PB"], MODELS)


def test_drawn_cell_fails(tmp_path):
    config = tmp_path / "kaobi.toml"
    config.write_text('[[cell]]\nname = "blk"\nlayout = "build/gds/blk.gds"\n')
    with pytest.raises(area3x.AreaError, match="blk is simulated from its layout"):
        area3x.build_patch(CASES / "good", NETS, MODELS, config)


# summary

def test_row_short_of_its_figures_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nstartup_ramp,tt ramp=1u,1.2,ms,schematic\n")
    rows = {"startup_ramp": {"combinations": 2, "unit": "ms", "limit": "max 2"}}
    values, problems = area3x.read_values(tmp_path, "tt", rows)
    assert values == {"startup_ramp": {"ramp=1u": 1.2}}
    assert problems == [f"tt: row startup_ramp has 1 figures of 2 in {tmp_path / 'spec' / 'values.csv'}"]


def test_run_without_values_fails(tmp_path):
    rows = {"startup": {"combinations": 1, "unit": "ms", "limit": "max 2"}}
    values, problems = area3x.read_values(tmp_path, "ss_cold", rows)
    assert values == {} and problems == [f"ss_cold: no {tmp_path / 'spec' / 'values.csv'}"]
