#!/usr/bin/env python3
"""Threshold-mismatch breakdown of the KAOBI source output, first cut against the current netlists."""

import argparse
import csv
import datetime
import hashlib
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_FILES = ["oguey_bias", "ctat_gen", "ctat_bias", "ctat_pair", "ref_mos", "ptat_core",
               "mirror_bank", "startup", "kaobi"]
BLOCK_ORDER = ["oguey_bias", "ctat_gen", "ctat_bias", "ctat_pair", "ref_mos", "ptat_core",
               "mirror_bank", "startup"]
TOP = "kaobi"
# blocks split out of another after the first cut; an older commit has no file for them
LATER_BLOCKS = {"ctat_bias"}
CORNER = "tt"
STEP_MV = 1.0
SETTLE_MS = 12.0
WINDOW_MS = 0.5
LARGEST = 15

# the operating point must land on the settled transient, else a loop rests elsewhere
AGREEMENT = 0.01
# a 1 mV step moves the output by a few percent, and more means another state
STEP_JUMP = 0.3

MISMATCH_LIMIT_PCT = 3.0
MISMATCH_STRETCH_PCT = 1.5
SAMPLES = 30

# threshold matching constants of the PDK's Monte Carlo model, mV um
PELGROM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}

# only the nfet_01v8 subcircuit scales its mismatch draw by the geometry terms
GEOMETRY_FACTOR = {
    "sky130_fd_pr__nfet_01v8": (0.008 * 8, 0.992, 0.035 * 7, 0.965, 0.001 * 56, 0.999),
}

MODELS = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{corner}.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{corner}.spice
.temp 27
.option method=gear
.include blocks.spice
"""

# same supply ramp and receiver loads as the iout testbench
TESTBENCH = """Vdd vdd 0 {supply}
Vrx vrx 0 {supply}
Xdut vdd 0 isrc isnk1 isnk2 kaobi
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""

SETTLE = """* kaobi settled state after power-up, {corner}
{models}
{testbench}
.control
set num_threads=1
set filetype=ascii
tran 1u {stop}m {start}m 5u
write settle.raw
meas tran settled avg i(vsrc) from={start}m to={stop}m
let tran_na = settled*1e9
print tran_na
.endc
.end
"""

STEPS = """* threshold-mismatch sensitivity, {corner}
{models}
{testbench}
* every node starts from the end of the power-up transient
{nodeset}

* most steps move the output by far less than the default reltol of 0.1%
.option reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
set num_threads=1
set numdgt=10
op
let base_na = i(vsrc)*1e9
print base_na
{steps}
.endc
.end
"""

STEP = """alter @v.{path}[dc] = {step}m
op
let s{index} = i(vsrc)*1e9
print s{index}
alter @v.{path}[dc] = 0
"""

# ngspice goes on after these, with a result that cannot be trusted
SIMULATION_FAULTS = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*gmin stepping failed"
    r"|.*source stepping failed|.*transient op)", re.I | re.M)


class BreakdownError(Exception):
    pass


def size_um(text, where):
    """A width or length in um, as the kit's subcircuits take them: a plain number."""
    try:
        value = float(text)
    except ValueError:
        raise BreakdownError(f"{where}: size {text!r} is not a plain number of um") from None
    if not value > 0:
        raise BreakdownError(f"{where}: size {text!r} is not positive")
    return value


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise BreakdownError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_blocks(texts):
    """Subcircuits of {file name: text}, with their transistors, instances and other elements."""
    blocks = {}
    for source, text in texts.items():
        current = None
        for line in joined_lines(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                blocks[current] = {"header": line, "ports": [w.lower() for w in words[2:] if "=" not in w],
                                   "lines": [], "devices": [], "instances": [], "others": []}
                continue
            if keyword == ".ends":
                current = None
                continue
            if current is None:
                continue
            block = blocks[current]
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if keyword.startswith("m"):
                raise BreakdownError(f"{source}: {words[0]} is a bare MOSFET, which draws no mismatch")
            if keyword.startswith("x"):
                model = nodes[-1]
                if model.startswith("sky130_fd_pr__") and "fet" in model:
                    if model not in PELGROM:
                        raise BreakdownError(f"{source}: {words[0]} is a {model}, which has no matching constant here")
                    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                    for key in ("w", "l"):
                        if key not in params:
                            raise BreakdownError(f"{source}: {words[0]} has no {key.upper()}")
                    if "m" in params or "mult" in params or "nf" in params:
                        raise BreakdownError(f"{source}: {words[0]} has a multiplier, which shares one draw")
                    if len(nodes) != 5:
                        raise BreakdownError(f"{source}: {words[0]} does not have four terminals")
                    block["devices"].append({
                        "name": words[0], "model": model,
                        "w": size_um(params["w"], f"{source} {words[0]}"),
                        "l": size_um(params["l"], f"{source} {words[0]}"),
                        "drain": nodes[0], "gate": nodes[1], "source": nodes[2],
                        "words": words,
                    })
                    continue
                if not model.startswith("sky130_fd_pr__"):
                    block["instances"].append((words[0].lower(), model))
                block["others"].append((keyword[0], nodes[:-1]))
            else:
                block["others"].append((keyword[0], nodes[:2]))
            block["lines"].append(line)
    if TOP not in blocks:
        raise BreakdownError("top level kaobi not found")
    return blocks


def device_groups(block):
    """Names of a block's transistors joined into the devices they make up.

    Parallel fingers share gate, drain and source. Series segments share a gate
    and meet at a joint that nothing else touches but wire capacitance. Either
    kind is joined only between instances of one model and size.
    """
    devices = block["devices"]
    parent = list(range(len(devices)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def alike(a, b):
        return (a["model"], a["w"], a["l"], a["gate"]) == (b["model"], b["w"], b["l"], b["gate"])

    for i, a in enumerate(devices):
        for j in range(i + 1, len(devices)):
            b = devices[j]
            if alike(a, b) and {a["drain"], a["source"]} == {b["drain"], b["source"]}:
                parent[find(j)] = find(i)

    touching = {}
    for k, device in enumerate(devices):
        for node in {device["drain"], device["source"]}:
            touching.setdefault(node, []).append(k)
    blocked = set(block["ports"])
    for device in devices:
        blocked.add(device["gate"])
    for kind, nodes in block["others"]:
        if kind != "c":
            blocked.update(nodes)
    joints = set()
    for node, members in touching.items():
        if node in blocked or len(members) != 2:
            continue
        a, b = (devices[k] for k in members)
        if alike(a, b):
            parent[find(members[1])] = find(members[0])
            joints.add(node)

    # stacks in parallel
    ends = {}
    for k, device in enumerate(devices):
        ends.setdefault(find(k), set()).update({device["drain"], device["source"]} - joints)
    stacks = {}
    for root, terminals in ends.items():
        device = devices[root]
        size = sum(1 for k in range(len(devices)) if find(k) == root)
        key = (device["model"], device["w"], device["l"], device["gate"], frozenset(terminals), size)
        stacks.setdefault(key, []).append(root)
    for roots in stacks.values():
        for root in roots[1:]:
            parent[find(root)] = find(roots[0])

    groups = {}
    for k, device in enumerate(devices):
        groups.setdefault(find(k), []).append(device["name"])
    return list(groups.values())


def group_label(names):
    """Common stem of a group's names, without the X and a trailing separator."""
    stems = [name[1:] if name.lower().startswith("x") else name for name in names]
    if len(stems) == 1:
        return stems[0]
    prefix = os.path.commonprefix(stems).rstrip("_")
    return prefix or "+".join(stems)


def digest(folder):
    """Short digest of the block files, to tell uncommitted netlists apart."""
    text = b"".join((Path(folder) / f"{name}.sp").read_bytes() for name in BLOCK_FILES)
    return hashlib.sha1(text).hexdigest()[:10]


def read_blocks(folder):
    texts = {}
    for name in BLOCK_FILES:
        path = Path(folder) / f"{name}.sp"
        if not path.exists():
            raise BreakdownError(f"missing block file {path}")
        texts[path.name] = path.read_text()
    return parse_blocks(texts)


def export_blocks(revision, folder):
    """spice/ of a commit, by git show, so the working tree stays as it is."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in BLOCK_FILES:
        result = subprocess.run(["git", "show", f"{revision}:spice/{name}.sp"],
                                cwd=ROOT, capture_output=True, text=True)
        absent = "but not in" in result.stderr or "does not exist in" in result.stderr
        if result.returncode != 0 and name in LATER_BLOCKS and absent:
            (folder / f"{name}.sp").write_text("")
            continue
        if result.returncode != 0:
            raise BreakdownError(f"git show {revision}:spice/{name}.sp failed: {result.stderr.strip()}")
        (folder / f"{name}.sp").write_text(result.stdout)
    return folder


def sigma_mv(device):
    w, l = device["w"], device["l"]
    sigma = PELGROM[device["model"]] / math.sqrt(w * l)
    terms = GEOMETRY_FACTOR.get(device["model"])
    if terms:
        a, b, c, d, e, f = terms
        sigma *= (a / l + b) * (c / w + d) * (e / (w * l) + f)
    return sigma


def root_sum(values):
    return math.sqrt(sum(value ** 2 for value in values))


def devices_by_path(blocks, name=TOP, prefix="xdut"):
    """Every transistor under the top: its gate source, block, device group and netlist entry."""
    labels = {}
    for names in device_groups(blocks[name]):
        for device_name in names:
            labels[device_name] = group_label(names)
    found = [(f"{prefix}.vmm_{device['name'].lower()}", name, labels[device["name"]], device)
             for device in blocks[name]["devices"]]
    for instance, child in blocks[name]["instances"]:
        if child not in blocks:
            raise BreakdownError(f"{name} instantiates unknown block {child}")
        found += devices_by_path(blocks, child, f"{prefix}.{instance}")
    return found


def gate_areas(blocks):
    """Active gate area, sum of W L, of every block as placed under the top."""
    areas = {}
    for _path, block, _group, device in devices_by_path(blocks):
        areas[block] = areas.get(block, 0.0) + device["w"] * device["l"]
    return areas


def write_netlist(blocks, path):
    text = []
    for block in blocks.values():
        text.append(block["header"])
        text += block["lines"]
        for device in block["devices"]:
            words = list(device["words"])
            gate = words[2]
            source = f"mmg_{device['name'].lower()}"
            words[2] = source
            text.append(" ".join(words))
            text.append(f"Vmm_{device['name'].lower()} {source} {gate} 0")
        text.append(".ends")
        text.append("")
    path.write_text("\n".join(text))


def parse_printed(text, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*)$", text, re.M)
        if not lines:
            raise BreakdownError(f"{name} not printed")
        if len(lines) > 1:
            raise BreakdownError(f"{name} printed {len(lines)} times")
        try:
            values[name] = float(lines[0].strip())
        except ValueError:
            raise BreakdownError(f"{name} unreadable: {lines[0].strip()!r}") from None
        if not math.isfinite(values[name]):
            raise BreakdownError(f"{name} is {lines[0].strip()}")
    return values


def check_log(text, where):
    fault = SIMULATION_FAULTS.search(text)
    if fault:
        raise BreakdownError(f"ngspice reported '{fault.group(0).strip()}' in {where}")


def last_voltages(text):
    """Node voltages at the last point of an ascii raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BreakdownError("raw file without its header") from None
    variables = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise BreakdownError(f"raw file variable line unreadable: {line!r}")
        variables.append((words[1], words[2]))
    data = [line for line in lines[values_at:] if line.strip()]
    if points < 1 or len(data) < points * count:
        raise BreakdownError(f"raw file holds {len(data)} value lines, {points * count} expected")
    last = data[(points - 1) * count:points * count]
    voltages = {}
    for k, ((name, kind), line) in enumerate(zip(variables, last)):
        words = line.split()
        if k == 0:
            if len(words) != 2 or words[0] != str(points - 1):
                raise BreakdownError(f"raw file point line unreadable: {line!r}")
            words = words[1:]
        if len(words) != 1:
            raise BreakdownError(f"raw file value line unreadable: {line!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise BreakdownError(f"raw file value unreadable: {line!r}") from None
        # internal nodes of the kit's devices take no nodeset
        if kind == "voltage" and "#" not in name:
            voltages[name[2:-1] if name.startswith("v(") else name] = value
    if not voltages:
        raise BreakdownError("raw file holds no node voltage")
    return voltages


def nodeset_lines(voltages):
    nodes = sorted(node for node in voltages if node.lower() not in ("0", "gnd"))
    return "\n".join(f".nodeset v({node})={voltages[node]:.9g}" for node in nodes)


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise BreakdownError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    if not folder.is_dir():
        raise BreakdownError(f"no combined models in {folder}")
    return folder


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(output, folder / "run.log")
    return output


def settle(work, corner, models):
    folder = work / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    start = SETTLE_MS - WINDOW_MS
    # a power-up from 0 V as in the testbenches, since the operating point alone may rest elsewhere
    testbench = TESTBENCH.format(supply="pwl(0 0 10u 1.8)")
    deck = SETTLE.format(corner=corner, models=models, testbench=testbench, start=f"{start:g}", stop=f"{SETTLE_MS:g}")
    output = run_ngspice(folder, deck)
    try:
        tran = parse_printed(output, ["tran_na"])["tran_na"]
        raw = (folder / "settle.raw").read_text()
        voltages = last_voltages(raw)
    except BreakdownError as error:
        raise BreakdownError(f"{error} in {folder}") from None
    except OSError:
        raise BreakdownError(f"no settle.raw in {folder}") from None
    return tran, voltages


def run_chunk(work, index, chunk, corner, models, nodeset, tran):
    folder = work / f"chunk{index}"
    folder.mkdir(parents=True, exist_ok=True)
    steps = "".join(STEP.format(path=entry[0], step=f"{STEP_MV:g}", index=k) for k, entry in enumerate(chunk))
    testbench = TESTBENCH.format(supply="dc 1.8")
    deck = STEPS.format(corner=corner, models=models, testbench=testbench, nodeset=nodeset, steps=steps)
    output = run_ngspice(folder, deck)
    try:
        values = parse_printed(output, ["base_na"] + [f"s{k}" for k in range(len(chunk))])
    except BreakdownError as error:
        raise BreakdownError(f"{error} in {folder}/run.log") from None
    base = values["base_na"]
    if abs(base / tran - 1) > AGREEMENT:
        raise BreakdownError(f"operating point {base:.4g} nA is not the settled {tran:.4g} nA ({folder})")
    rows = []
    for k, (path, block, group, device) in enumerate(chunk):
        ratio = values[f"s{k}"] / base - 1
        if abs(ratio) > STEP_JUMP:
            raise BreakdownError(f"a {STEP_MV:g} mV step at {path} moves the output by {100 * ratio:.0f}% ({folder})")
        rows.append({"path": path, "block": block, "group": group, "device": device,
                     "sens": 100 * ratio / STEP_MV})
    return rows, base


def shares(rows):
    for row in rows:
        row["sigma"] = sigma_mv(row["device"])
        row["share"] = abs(row["sens"]) * row["sigma"]
    return rows


def breakdown(spice, work, corner, jobs):
    """Sensitivity and share of every transistor of one version of the netlists."""
    blocks = read_blocks(spice)
    work.mkdir(parents=True, exist_ok=True)
    write_netlist(blocks, work / "blocks.spice")
    for folder in ["settle"] + [f"chunk{k}" for k in range(jobs)]:
        (work / folder).mkdir(exist_ok=True)
        (work / folder / "blocks.spice").write_text((work / "blocks.spice").read_text())
    models = MODELS.format(kit=kit_folder(), corner=corner)

    tran, voltages = settle(work, corner, models)
    nodeset = nodeset_lines(voltages)

    devices = devices_by_path(blocks)
    chunks = [devices[k::jobs] for k in range(jobs)]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: run_chunk(work, item[0], item[1], corner, models, nodeset, tran),
                                enumerate(chunks)))
    rows = shares([row for chunk_rows, _base in results for row in chunk_rows])
    write_devices(rows, work / "devices.csv")
    return {"rows": rows, "tran": tran, "base": results[0][1], "areas": gate_areas(blocks)}


def write_devices(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["path", "block", "device", "model", "w_um", "l_um", "sigma_mv", "s_pct_per_mv", "share_pct"])
        for row in sorted(rows, key=lambda r: -r["share"]):
            device = row["device"]
            writer.writerow([row["path"], row["block"], row["group"], device["model"], device["w"], device["l"],
                             f"{row['sigma']:.5g}", f"{row['sens']:.6g}", f"{row['share']:.5g}"])


def sampled_sigma_pct(values_csv):
    """sigma/mu of the source output, the mismatch row of a signoff sim values.csv."""
    path = Path(values_csv)
    if not path.exists():
        raise BreakdownError(f"missing {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "mismatch"]
    if len(rows) != 1:
        raise BreakdownError(f"{path} holds {len(rows)} mismatch rows, one expected")
    if f"of {SAMPLES} samples" not in (rows[0].get("where") or ""):
        raise BreakdownError(f"{path}: mismatch row is not of {SAMPLES} samples ({rows[0].get('where')})")
    try:
        return 100 * float(rows[0]["value"])
    except (TypeError, ValueError):
        raise BreakdownError(f"{path}: mismatch value unreadable: {rows[0].get('value')!r}") from None


def check_unchanged(spice, since, what):
    """No netlist of the folder may be newer than a run that the page quotes beside it."""
    for name in BLOCK_FILES:
        path = Path(spice) / f"{name}.sp"
        if path.stat().st_mtime > since:
            raise BreakdownError(f"{path} changed after {what}; run make mismatch-breakdown again")


def run_started(values_csv):
    """Start of a signoff sim run on schematics alone, from the netlists it writes first."""
    netlists = Path(values_csv).resolve().parent.parent / "netlists"
    files = list(netlists.glob("*.spice"))
    if not files:
        raise BreakdownError(f"no netlists in {netlists} to date the sampled run")
    extracted = sorted(path.name for path in files if not path.name.endswith(".schematic.spice"))
    if extracted:
        raise BreakdownError(f"the sampled run simulated {', '.join(extracted)} from layout; run it with --schematic")
    return min(path.stat().st_mtime for path in files)


def by_block(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row["block"], []).append(row["share"])
    return {name: root_sum(values) for name, values in groups.items()}


def by_device(rows):
    """Shares of the device groups, largest first."""
    groups = {}
    for row in rows:
        groups.setdefault((row["block"], row["group"]), []).append(row)
    devices = []
    for (block, group), members in groups.items():
        device = members[0]["device"]
        devices.append({"block": block, "name": group, "count": len(members),
                        "size": f"{device['w']:g}/{device['l']:g}",
                        "area": sum(m["device"]["w"] * m["device"]["l"] for m in members),
                        "share": root_sum(m["share"] for m in members)})
    return sorted(devices, key=lambda d: -d["share"])


def git_text(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BreakdownError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.rstrip()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def agreement_sentence(versions):
    spread = 1 / math.sqrt(2 * (SAMPLES - 1))
    parts, outside = [], []
    for version in versions:
        total = root_sum(row["share"] for row in version["result"]["rows"])
        parts.append(f"the {version['label'].lower()} gives {total:.2f}% by sensitivity "
                     f"against {version['sampled']:.2f}% over {SAMPLES} samples")
        if abs(version["sampled"] / total - 1) > spread:
            outside.append(version["label"].lower())
    text = " and ".join(parts)
    text = text[0].upper() + text[1:] + "."
    if outside:
        return text + f" The {' and the '.join(outside)} lies outside the spread of a {SAMPLES}-sample sigma."
    return text + f" Both lie within the spread of a {SAMPLES}-sample sigma."


def render(versions, command, made):
    """The page, from the breakdown and sampled figure of each version."""
    first, resized = versions
    spread = 100 / math.sqrt(2 * (SAMPLES - 1))
    lines = ["Mismatch breakdown", "==================", ""]
    lines += [
        f"This page is generated by tools/mismatch_breakdown.py and is not edited by hand. "
        f"It was made on {made['date']} from commit {made['commit']}{made['dirty']} by "
        f"``make mismatch-breakdown``, which ran ``{command}``.", ""]

    lines += [
        "The source output of KAOBI varies from die to die with the threshold mismatch of its "
        "transistors. Each transistor of the top level gets a zero-volt source in series with its "
        f"gate, and each source in turn is stepped by {STEP_MV:g} mV from the settled operating point "
        "at tt, 1.8 V and 27 C. The change of the source output gives the sensitivity S of that "
        "transistor in percent per mV at its gate. Its share of the output's sigma/mu is abs(S) "
        "times its threshold sigma. Every instance draws its threshold on its own, so the shares "
        "add as a root sum of squares.", "",
        "The threshold sigma is the one that the PDK's Monte Carlo model draws, A/sqrt(W L) with "
        "W and L in um. A is 3.356 mV um for nfet_01v8, 5.456 mV um for nfet_01v8_lvt, 5.856 mV um "
        "for pfet_01v8 and 10.89 mV um for pfet_01v8_lvt. The nfet_01v8 subcircuit alone multiplies its draw by the small-geometry "
        "factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999).", "",
        f"The operating point starts from every node voltage at the end of a {SETTLE_MS:g} ms "
        f"power-up transient, because the circuit settles slowly at tt. Its source output must lie "
        f"within {100 * AGREEMENT:g}% of the transient's average over the last {WINDOW_MS:g} ms, "
        f"otherwise a loop rests in another state and the run fails.", "",
        f"The specification holds sigma/mu of the source output to {MISMATCH_LIMIT_PCT:g}% at 27 C, "
        f"with a stretch target of {MISMATCH_STRETCH_PCT:g}%.", ""]

    lines += ["Versions", "--------", ""]
    rows = []
    for version in versions:
        result = version["result"]
        total = root_sum(row["share"] for row in result["rows"])
        rows.append([version["label"], version["netlist"], f"{result['tran']:.3f}",
                     str(len(result["rows"])), f"{sum(result['areas'].values()):,.0f}",
                     f"{total:.2f}", version["sampled_text"]])
    lines += table(["Version", "Netlists", "Settled source output (nA)", "Transistors",
                    "Gate area (um2)", "By sensitivity (%)", f"{SAMPLES} samples (%)"], rows)
    lines += [
        "The gate area is the sum of W L over every transistor. The sampled figure is the mismatch "
        f"row of ``signoff sim`` over {SAMPLES} fixed-seed samples of the iout testbench at tt on "
        "the same netlists. The first cut's figure is the one recorded for its commit and is not "
        f"run again. A sigma taken from {SAMPLES} samples spreads by about {spread:.0f}% by itself. "
        + agreement_sentence(versions), ""]
    if "digest" in resized["netlist"]:
        lines += [
            "The digest tells uncommitted netlists apart. It is the first ten hex digits of the SHA-1 "
            f"of the block files taken in the order {', '.join(BLOCK_FILES)}.", ""]

    lines += ["By block", "--------", ""]
    first_blocks, resized_blocks = by_block(first["result"]["rows"]), by_block(resized["result"]["rows"])
    first_areas, resized_areas = first["result"]["areas"], resized["result"]["areas"]
    names = [n for n in BLOCK_ORDER if n in first_areas or n in resized_areas]
    names += sorted((set(first_areas) | set(resized_areas)) - set(names))
    rows = []
    for name in names:
        rows.append([name,
                     f"{first_blocks.get(name, 0):.2f}", f"{resized_blocks.get(name, 0):.2f}",
                     f"{first_areas.get(name, 0):,.0f}", f"{resized_areas.get(name, 0):,.0f}",
                     f"{resized_areas.get(name, 0) - first_areas.get(name, 0):,.0f}"])
    first_area = sum(first_areas.values())
    resized_area = sum(resized_areas.values())
    rows.append(["total", f"{root_sum(first_blocks.values()):.2f}", f"{root_sum(resized_blocks.values()):.2f}",
                 f"{first_area:,.0f}", f"{resized_area:,.0f}", f"{resized_area - first_area:,.0f}"])
    lines += table(["Block", "First cut (%)", "Resized (%)", "First cut area (um2)",
                    "Resized area (um2)", "Added area (um2)"], rows)
    lines += [
        "A block's figure is the root sum of the shares of its own transistors, and the total is "
        "the root sum over every block. Up to the split into drawn blocks, ctat_gen held the pfet "
        "copy of Ibias into Md (Mb1), its cascode and the pair's tail, which ctat_bias now holds.", ""]

    for version in versions:
        title = f"Largest devices, {version['label'].lower()}"
        lines += [title, "-" * len(title), ""]
        devices = by_device(version["result"]["rows"])
        top = devices[:LARGEST]
        total = root_sum(d["share"] for d in devices)
        covered = sum(d["share"] ** 2 for d in top) / total ** 2
        rows = [[d["name"], d["block"], str(d["count"]), d["size"], f"{d['area']:,.0f}", f"{d['share']:.2f}"]
                for d in top]
        lines += table(["Device", "Block", "Instances", "W/L (um)", "Gate area (um2)", "Share (%)"], rows)
        lines += [
            f"These {len(top)} of {len(devices)} devices hold {100 * covered:.0f}% of the variance.", ""]

    lines += [
        "A device here is a set of instances that act as one transistor. Parallel fingers share "
        "gate, drain and source, and the segments of a series stack share a gate and meet at joints "
        "that nothing else touches but wire capacitance. Every instance keeps its own draw, so a "
        "device's share is the root sum of its instances' shares. The figures of every instance "
        "are left in devices.csv in the work folder of each version.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--first-cut", default="252aea0", help="commit whose spice/ is the first cut")
    parser.add_argument("--first-cut-sampled", type=float, required=True,
                        help=f"sigma/mu in percent recorded for the first cut over {SAMPLES} samples")
    parser.add_argument("--spice", default="spice", help="folder of the resized netlists")
    parser.add_argument("--sampled", required=True,
                        help=f"values.csv of a signoff sim iout run with {SAMPLES} samples on --spice")
    parser.add_argument("--work", default="build/mismatch")
    parser.add_argument("--out", default="doc/mismatch_breakdown.rst")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args(argv)
    command = " ".join(["tools/mismatch_breakdown.py"] + [shlex.quote(a) for a in (sys.argv[1:] if argv is None else argv)])

    try:
        started = run_started(args.sampled)
        check_unchanged(args.spice, started, f"the sampled run in {args.sampled}")
        work = Path(args.work)
        first_spice = export_blocks(args.first_cut, work / "first_cut" / "spice")
        commit = git_text("rev-parse", "--short", "HEAD")
        changed = git_text("status", "--porcelain", "--", args.spice)
        made = {"date": datetime.date.today().isoformat(), "commit": commit,
                "dirty": f" with uncommitted changes in {args.spice}/" if changed else ""}
        resized_sampled = sampled_sigma_pct(args.sampled)

        versions = [
            {"label": "First cut", "netlist": f"spice/ at commit {args.first_cut}", "spice": first_spice,
             "work": work / "first_cut", "sampled": args.first_cut_sampled,
             "sampled_text": f"{args.first_cut_sampled:.1f} (recorded)"},
            {"label": "Resized",
             "netlist": (f"{args.spice}/ at commit {commit}, changed since, digest {digest(args.spice)}"
                         if changed else f"{args.spice}/ at commit {commit}"),
             "spice": Path(args.spice), "work": work / "resized", "sampled": resized_sampled,
             "sampled_text": f"{resized_sampled:.2f}"},
        ]
        for version in versions:
            version["result"] = breakdown(version["spice"], version["work"], CORNER, args.jobs)
        check_unchanged(args.spice, started, f"the sampled run in {args.sampled}")
        text = render(versions, command, made)
    except BreakdownError as error:
        print(f"mismatch_breakdown: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text + "\n")
    for version in versions:
        result = version["result"]
        total = root_sum(row["share"] for row in result["rows"])
        print(f"{version['label']}: {len(result['rows'])} transistors, {result['tran']:.3f} nA, "
              f"root sum {total:.2f}%, sampled {version['sampled']:.2f}%")
        for name, share in sorted(by_block(result["rows"]).items(), key=lambda item: -item[1]):
            print(f"  {name:12s} {share:.2f}%  {result['areas'].get(name, 0):8.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
