#!/usr/bin/env python3
"""Threshold-mismatch breakdown of the KAOBI source output.

Every transistor of the top level gets a zero-volt source in series with its
gate. Each source is stepped by 1 mV in turn from the running operating point,
and the change of the source output gives that device's sensitivity S in
percent per mV. Its share of the output's sigma/mu is |S| times the kit's
threshold sigma for its size. The table is written as reStructuredText and is
generated: edit this script, not the table.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_FILES = ["oguey_bias", "ctat_gen", "ctat_pair", "ref_mos", "ptat_core",
               "mirror_bank", "startup", "kaobi"]
TOP = "kaobi"
STEP_MV = 1.0

# kit's threshold matching constants, mV um (models_global.spice)
PELGROM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}

# only the nfet_01v8 subcircuit scales its mismatch draw by the geometry terms
GEOMETRY_FACTOR = {
    "sky130_fd_pr__nfet_01v8": (0.008 * 8, 0.992, 0.035 * 7, 0.965, 0.001 * 56, 0.999),
}

HEADER = """* threshold-mismatch sensitivity, {corner}
.param MC_MM_SWITCH=0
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

Vdd vdd 0 dc 1.8 pwl(0 0 10u 1.8)
Vrx vrx 0 dc 1.8 pwl(0 0 10u 1.8)
Xdut vdd 0 isrc isnk1 isnk2 kaobi
Vsrc isrc src 0
XLsrc src src 0 0 sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk1 rx1 isnk1 0
XLsnk1 rx1 rx1 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsnk2 rx2 isnk2 0
XLsnk2 rx2 rx2 vrx vrx sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* the operating point starts from the settled state
{nodeset}

.control
set num_threads=1
save i(vsrc)
tran 1u 4m 0 5u
meas tran settled avg i(vsrc) from=3.5m to=4m
let tran_na = settled*1e9
print tran_na

op
let base_na = i(vsrc)*1e9
print base_na
{steps}
.endc
.end
"""

STEP = """alter @v.{path}[dc] = {step}
op
let s{index} = i(vsrc)*1e9
print s{index}
alter @v.{path}[dc] = 0
"""


class BreakdownError(Exception):
    pass


def parse_value(text):
    """SPICE number with an engineering suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", text.lower())
    if not match:
        raise BreakdownError(f"not a number: {text}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def read_blocks(folder):
    """Subcircuits as lists of lines, with their devices and instances."""
    blocks = {}
    for name in BLOCK_FILES:
        path = folder / f"{name}.sp"
        if not path.exists():
            raise BreakdownError(f"missing block file {path}")
        current = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                blocks[current] = {"header": line, "lines": [], "devices": [], "instances": []}
                continue
            if words[0].lower() == ".ends":
                current = None
                continue
            if current is None:
                continue
            block = blocks[current]
            if words[0][0].lower() == "x":
                model = next((w for w in words[1:] if "=" not in w and w.lower().startswith("sky130_fd_pr__")), None)
                if model and model.lower() in PELGROM:
                    params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                    block["devices"].append({
                        "name": words[0].lower(), "model": model.lower(),
                        "w": parse_value(params["w"]), "l": parse_value(params["l"]),
                        "words": words,
                    })
                    continue
                if not model:
                    nodes = [w for w in words[1:] if "=" not in w]
                    block["instances"].append((words[0].lower(), nodes[-1].lower()))
            block["lines"].append(line)
    if TOP not in blocks:
        raise BreakdownError("top level kaobi not found")
    return blocks


def sigma_mv(device):
    w, l = device["w"], device["l"]
    sigma = PELGROM[device["model"]] / math.sqrt(w * l)
    terms = GEOMETRY_FACTOR.get(device["model"])
    if terms:
        a, b, c, d, e, f = terms
        sigma *= (a / l + b) * (c / w + d) * (e / (w * l) + f)
    return sigma


def devices_by_path(blocks, name=TOP, prefix="xdut"):
    """Every device under the top, with the path of its gate source."""
    found = [(f"{prefix}.vmm_{device['name']}", device) for device in blocks[name]["devices"]]
    for instance, child in blocks[name]["instances"]:
        if child not in blocks:
            raise BreakdownError(f"{name} instantiates unknown block {child}")
        found += devices_by_path(blocks, child, f"{prefix}.{instance}")
    return found


def write_netlist(blocks, path):
    text = []
    for name, block in blocks.items():
        text.append(block["header"])
        text += block["lines"]
        for device in block["devices"]:
            words = list(device["words"])
            gate = words[2]
            words[2] = f"mmg_{device['name']}"
            text.append(" ".join(words))
            text.append(f"Vmm_{device['name']} mmg_{device['name']} {gate} 0")
        text.append(".ends")
        text.append("")
    path.write_text("\n".join(text))


def read_nodeset(bench):
    for line in bench.read_text().splitlines():
        if line.lower().startswith(".nodeset"):
            return line
    raise BreakdownError(f"no .nodeset line in {bench}")


def run_chunk(work, index, chunk, corner, nodeset):
    folder = work / f"chunk{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "blocks.spice").write_text((work / "blocks.spice").read_text())
    steps = "".join(STEP.format(path=path, step=f"{STEP_MV}m", index=k)
                    for k, (path, _block, _device) in enumerate(chunk))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    deck = HEADER.format(corner=corner, kit=kit, nodeset=nodeset, steps=steps)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice failed in {folder}")
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    for key in ["tran_na", "base_na"] + [f"s{k}" for k in range(len(chunk))]:
        if key not in values:
            raise BreakdownError(f"{key} not printed in {folder}/run.log")
    tran, base = float(values["tran_na"]), float(values["base_na"])
    if abs(base / tran - 1) > 0.01:
        raise BreakdownError(f"operating point {base:.4g} nA is not the settled {tran:.4g} nA ({folder})")
    return [(path, block, device, 100 * (float(values[f"s{k}"]) / base - 1) / STEP_MV)
            for k, (path, block, device) in enumerate(chunk)], base


def leaf_of(path):
    parts = path.split(".")
    names = {"xbias": "oguey_bias", "xctat": "ctat_gen", "xpair": "ctat_pair", "xref": "ref_mos",
             "xcore": "ptat_core", "xbank": "mirror_bank", "xstart": "startup"}
    return names.get(parts[-2], "kaobi")


def sampled_sigma(values_csv):
    """sigma/mu of the mismatch row from a signoff sim values.csv."""
    import csv
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if "mismatch" in (row.get("row") or row.get("spec") or "") and "sink" not in (row.get("row") or row.get("spec") or ""):
                return float(row["value"])
    raise BreakdownError(f"no mismatch row in {values_csv}")


def write_table(rows, base, out, sampled, corner):
    blocks = {}
    for path, block, device, sens in rows:
        share = abs(sens) * sigma_mv(device)
        blocks.setdefault(block, []).append((path, device, sens, share))
    total = math.sqrt(sum(share ** 2 for items in blocks.values() for *_rest, share in items))
    area = {name: sum(d["w"] * d["l"] for _p, d, _s, _h in items) for name, items in blocks.items()}

    lines = ["Mismatch breakdown", "==================", "",
             f".. generated by tools/mismatch_breakdown.py ({corner}, 1.8 V, 27 C); do not edit", "",
             f"The source output is {base:.3f} nA at the operating point. Each device's sensitivity S",
             "is the change of the source output for a 1 mV step of a source in series with its gate.",
             "Its share is abs(S) times the kit's threshold sigma for its size. The root sum of squares",
             f"of all shares is {total:.2f}%."]
    if sampled is not None:
        lines += ["", f"The mismatch row of the same netlist, 30 fixed-seed samples at {corner}, reads",
                  f"sigma/mu = {sampled:.2f}% (signoff sim, iout)."]
    lines += ["", "By block", "--------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Devices", "     - Gate area (um2)", "     - sigma/mu (%)"]
    for name in sorted(blocks, key=lambda n: -sum(h ** 2 for *_r, h in blocks[n])):
        share = math.sqrt(sum(h ** 2 for *_r, h in blocks[name]))
        lines += [f"   * - {name}", f"     - {len(blocks[name])}", f"     - {area[name]:.0f}", f"     - {share:.2f}"]
    lines += ["", "By device, largest first, down to 0.1%", "--------------------------------------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Device", "     - Block", "     - W/L (um)", "     - sigma (mV)", "     - S (%/mV)", "     - Share (%)"]
    every = [(share, path, block, device, sens) for block, items in blocks.items()
             for path, device, sens, share in items]
    for share, path, block, device, sens in sorted(every, key=lambda r: -r[0]):
        if share < 0.1:
            break
        name = path.replace(".vmm_", ".").replace("xdut.", "")
        lines += [f"   * - {name}", f"     - {block}", f"     - {device['w']:g}/{device['l']:g}",
                  f"     - {sigma_mv(device):.3f}", f"     - {sens:+.3f}", f"     - {share:.2f}"]
    out.write_text("\n".join(lines) + "\n")
    return total, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--bench", default=str(ROOT / "benches/stability.sp"),
                        help="deck whose .nodeset seeds the operating point")
    parser.add_argument("--work", default=str(ROOT / "build/mismatch"))
    parser.add_argument("--out", default=str(ROOT / "doc/mismatch_breakdown.rst"))
    parser.add_argument("--sampled", help="values.csv of a signoff sim iout run with samples")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        blocks = read_blocks(Path(args.spice))
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        write_netlist(blocks, work / "blocks.spice")
        nodeset = read_nodeset(Path(args.bench))
        devices = [(path, leaf_of(path), device) for path, device in devices_by_path(blocks)]
        chunks = [devices[k::args.jobs] for k in range(args.jobs)]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: run_chunk(work, item[0], item[1], args.corner, nodeset),
                                    enumerate(chunks)))
        rows = [row for chunk_rows, _base in results for row in chunk_rows]
        base = results[0][1]
        sampled = sampled_sigma(args.sampled) if args.sampled else None
        total, by_block = write_table(rows, base, Path(args.out), sampled, args.corner)
    except BreakdownError as error:
        print(f"mismatch_breakdown: {error}", file=sys.stderr)
        return 1
    print(f"{len(rows)} devices, root sum {total:.2f}%" + (f", sampled {sampled:.2f}%" if sampled else ""))
    for name, items in sorted(by_block.items()):
        print(f"  {name:12s} {math.sqrt(sum(h ** 2 for *_r, h in items)):.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
