#!/usr/bin/env python3
"""Start-up check with three times the gate area on the PB line and the Oguey triode gate, on a patched copy."""

import argparse
import csv
import difflib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETS = ["kaobi:PB", "kaobi:TG"]
CONFIG = "signoff/kaobi.toml"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"

AREA_TARGET = 3.0
AREA_RANGE = (2.8, 3.4)
RATIO_TOLERANCE = 0.02
GRID_NM = 5
SEGMENT_MAX_NM = 20000
MAX_PARALLEL = 8
MAX_SERIES = 120
JUNCTIONS = ("ad", "as", "pd", "ps")

BENCH = "startup"
ROWS = ["startup", "startup_ramp", "startup_peak", "dip_recovery"]

# elements other than subcircuit calls, by first letter, and how many nodes each has
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4}


class AreaError(Exception):
    pass


@dataclass
class Element:
    index: int
    name: str
    kind: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    lines: list
    elements: list


@dataclass
class Device:
    cell: str
    label: str
    segments: list
    drain: str
    source: str
    joints: list


# netlists

def size(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise AreaError(f"{where}: {text!r} is not a size")
    return value


def is_transistor(model):
    return bool(re.match(r"sky130_fd_pr__[np]fet_", model, re.I))


def parse_element(words, index, where):
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        named = [word for word in words[1:] if "=" in word]
        if len(positional) < 2 or words[1:len(positional) + 1] != positional:
            raise AreaError(f"{where}: unreadable instance {words[0]}")
        model = positional[-1]
        params = {}
        for word in named:
            key, _, value = word.partition("=")
            if not key or not value or key.lower() in {k.lower() for k in params}:
                raise AreaError(f"{where}: unreadable parameter {word!r}")
            params[key] = value
        if not is_transistor(model):
            return Element(index, words[0], "instance", positional[:-1], model, params)
        if len(positional) != 5:
            raise AreaError(f"{where}: {words[0]} needs drain, gate, source and body")
        keys = {key.lower() for key in params}
        if keys != {"w", "l", *JUNCTIONS}:
            raise AreaError(f"{where}: {words[0]} must give exactly W, L, ad, as, pd and ps")
        for key, value in params.items():
            number = size(value, f"{where} {words[0]} {key}")
            if key.lower() in ("w", "l") and number <= 0:
                raise AreaError(f"{where}: {words[0]} has {key}={value}")
        return Element(index, words[0], "fet", positional[:-1], model, params)
    if letter not in NODE_COUNTS or len(words) < NODE_COUNTS[letter] + 1:
        raise AreaError(f"{where}: unreadable line {' '.join(words)!r}")
    return Element(index, words[0], letter, words[1:NODE_COUNTS[letter] + 1])


def parse_cell(path):
    path = Path(path)
    if not path.exists():
        raise AreaError(f"missing netlist {path}")
    lines = path.read_text().splitlines(keepends=True)
    name = None
    ports = []
    elements = []
    ended = False
    for index, line in enumerate(lines):
        where = f"{path}:{index + 1}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword.startswith("+"):
            raise AreaError(f"{where}: continuation lines are not read here")
        if keyword == ".subckt":
            if name is not None:
                raise AreaError(f"{path} holds more than one .subckt")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise AreaError(f"{where}: unreadable .subckt line")
            name, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise AreaError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if name is None or ended:
            raise AreaError(f"{where}: line outside the .subckt")
        if keyword.startswith("."):
            raise AreaError(f"{where}: {words[0]} is not read here")
        elements.append(parse_element(words, index, where))
    if name is None or not ended:
        raise AreaError(f"{path} holds no complete .subckt")
    names = [element.name.lower() for element in elements]
    if len(names) != len(set(names)):
        raise AreaError(f"{path} repeats an instance name")
    return Cell(name, path, ports, lines, elements)


def read_library(spice):
    folder = Path(spice)
    if not folder.is_dir():
        raise AreaError(f"missing netlist folder {folder}")
    library = {}
    for path in sorted(folder.glob("*.sp")):
        cell = parse_cell(path)
        if cell.name.lower() in library:
            raise AreaError(f"{cell.name} is defined twice")
        library[cell.name.lower()] = cell
    if not library:
        raise AreaError(f"no netlist in {folder}")
    return library


def fet_params(element):
    return {key.lower(): float(value) for key, value in element.params.items()}


# kit bins

def read_bins(path):
    """Length and width bins of each transistor subcircuit of the kit, in nm, as lmin <= L < lmax."""
    path = Path(path)
    if not path.exists():
        raise AreaError(f"missing model file {path}")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bins = {}
    incomplete = set()
    subckt = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".model" and subckt and is_transistor(subckt):
            found = dict(re.findall(r"(?<![\w])(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", line, re.I))
            found = {key.lower(): value for key, value in found.items()}
            if len(found) != 4:
                incomplete.add(subckt)
                continue
            bounds = tuple(round(float(found[key]) * 1e9) for key in ("lmin", "lmax", "wmin", "wmax"))
            bins.setdefault(subckt, []).append(bounds)
    for subckt in incomplete:
        bins[subckt] = None
    if not bins:
        raise AreaError(f"{path} holds no transistor bins")
    return bins


# ngspice puts a size on a bin edge into the upper bin, so W = 0.55 um is inside the 0.55 to 1 um bin
def bin_of(bins, model, width_nm, length_nm):
    if model.lower() in bins and bins[model.lower()] is None:
        raise AreaError(f"the kit's {model} has a model without lmin, lmax, wmin and wmax")
    for bounds in bins.get(model.lower()) or []:
        lmin, lmax, wmin, wmax = bounds
        if lmin <= length_nm < lmax and wmin <= width_nm < wmax:
            return bounds
    return None


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AreaError("PDK_ROOT is not set, so the kit's bins cannot be read")
    return Path(pdk) / KIT_MODELS


# nets and devices

def traced_nets(library, specs):
    """Nets of each cell joined to the named ones, down through the instances."""
    found = {}
    pending = []
    for spec in specs:
        cell, _, net = spec.partition(":")
        if not cell or not net:
            raise AreaError(f"net {spec!r} is not CELL:NET")
        if cell.lower() not in library:
            raise AreaError(f"no netlist defines {cell}, named in {spec}")
        nodes = {node.lower() for element in library[cell.lower()].elements for node in element.nodes}
        if net.lower() not in nodes | {port.lower() for port in library[cell.lower()].ports}:
            raise AreaError(f"{cell} has no net {net}")
        pending.append((cell.lower(), net.lower()))
    while pending:
        cell, net = pending.pop()
        if net in found.setdefault(cell, set()):
            continue
        found[cell].add(net)
        for element in library[cell].elements:
            if element.kind != "instance" or is_primitive(element.model):
                continue
            child = instance_cell(library, cell, element)
            for node, port in zip(element.nodes, child.ports):
                if node.lower() == net:
                    pending.append((child.name.lower(), port.lower()))

    # a cell is patched for all its instances, so each must see traced nets on those ports
    for parent in library.values():
        for element in parent.elements:
            if element.kind != "instance" or is_primitive(element.model):
                continue
            child = instance_cell(library, parent.name, element)
            for node, port in zip(element.nodes, child.ports):
                if port.lower() in found.get(child.name.lower(), set()) \
                        and node.lower() not in found.get(parent.name.lower(), set()):
                    raise AreaError(f"{parent.name} {element.name} ties {node} to port {port} of {child.name}, "
                                    f"whose patched devices would then load {node} too")
    return found


def is_primitive(model):
    return model.lower().startswith("sky130_fd_pr__")


def instance_cell(library, parent, element):
    child = library.get(element.model.lower())
    if child is None:
        raise AreaError(f"{parent} {element.name} calls {element.model}, which no netlist defines")
    if len(element.nodes) != len(child.ports):
        raise AreaError(f"{parent} {element.name} gives {len(element.nodes)} nodes to {child.name}, "
                        f"which has {len(child.ports)} ports")
    return child


def label_of(names):
    if len(names) == 1:
        return names[0]
    return os.path.commonprefix(names).rstrip("_") or names[0]


def devices_of(cell, nets):
    """Transistors gated by the nets, series segments on consecutive lines joined into one device."""
    uses = {}
    for element in cell.elements:
        if element.kind == "c":
            continue
        for node in element.nodes:
            uses[node.lower()] = uses.get(node.lower(), 0) + 1
    ports = {port.lower() for port in cell.ports}

    def alike(a, b):
        pa, pb = fet_params(a), fet_params(b)
        return (a.model.lower(), a.nodes[1].lower(), a.nodes[3].lower(), pa["w"], pa["l"]) == \
               (b.model.lower(), b.nodes[1].lower(), b.nodes[3].lower(), pb["w"], pb["l"])

    def joint(a, b, direction):
        node = a.nodes[2] if direction == "down" else a.nodes[0]
        other = b.nodes[0] if direction == "down" else b.nodes[2]
        if node.lower() != other.lower():
            return None
        if node.lower() in ports or node.lower() in nets or uses.get(node.lower(), 0) != 2:
            return None
        return node

    gated = [e for e in cell.elements if e.kind == "fet" and e.nodes[1].lower() in nets]
    groups = []
    for element in gated:
        extended = False
        if groups and element.index == groups[-1]["members"][-1].index + 1:
            group = groups[-1]
            last = group["members"][-1]
            directions = [group["direction"]] if group["direction"] else ["down", "up"]
            for direction in directions:
                if alike(last, element) and joint(last, element, direction):
                    group["direction"] = direction
                    group["members"].append(element)
                    extended = True
                    break
        if not extended:
            groups.append({"members": [element], "direction": None})

    labels = [label_of([segment.name for segment in group["members"]]) for group in groups]
    devices = []
    for group, label in zip(groups, labels):
        segments = group["members"]
        if group["direction"] == "up":
            segments = segments[::-1]
        junctions = {tuple(fet_params(segment)[key] for key in JUNCTIONS) for segment in segments}
        if labels.count(label) > 1:
            label = group["members"][0].name
        if len(junctions) != 1:
            raise AreaError(f"{cell.name} {label}: segments differ in ad, as, pd or ps")
        devices.append(Device(cell.name, label, segments, segments[0].nodes[0], segments[-1].nodes[2],
                              [segment.nodes[2] for segment in segments[:-1]]))
    return devices


# replacement

def to_nm(um):
    return round(um * 1000)


def grid_up(nm):
    return math.ceil(nm / GRID_NM - 1e-9) * GRID_NM


def grid_down(nm):
    return math.floor(nm / GRID_NM + 1e-9) * GRID_NM


def grid_near(nm):
    return round(nm / GRID_NM) * GRID_NM


# W/L sets the operating point, so it is matched first, in steps of 0.1%, then the area
# ratio in steps of 1%, then the segments are kept near the original's
def score(area_ratio, width_ratio, width, length, old_width, old_length, segments):
    return (round(abs(math.log(width_ratio)) / 0.001), round(abs(math.log(area_ratio / AREA_TARGET)) / 0.01),
            math.log(width / old_width) ** 2 + math.log(length / old_length) ** 2, segments)


def plan(device, bins):
    """Parallel strings of series segments in the original's bin, about three times its gate area at its W/L."""
    first = device.segments[0]
    params = fet_params(first)
    width, length = to_nm(params["w"]), to_nm(params["l"])
    count = len(device.segments)
    total = length * count
    bounds = bin_of(bins, first.model, width, length)
    where = f"{device.cell} {device.label} ({first.model} W={number(params['w'])} L={number(params['l'])})"
    if bounds is None:
        raise AreaError(f"{where}: its segments lie in no bin of {first.model}")
    lmin, lmax, wmin, wmax = bounds
    area = width * total
    best = None
    for parallel in range(1, MAX_PARALLEL + 1):
        low = grid_up(max(wmin, width * math.sqrt(AREA_RANGE[0] * (1 - RATIO_TOLERANCE)) / parallel))
        high = grid_down(min(wmax - 1, width * math.sqrt(AREA_RANGE[1] * (1 + RATIO_TOLERANCE)) / parallel))
        if low > high:
            continue
        ideal = min(max(grid_near(width * math.sqrt(AREA_TARGET) / parallel), low), high)
        for new_width in sorted({low, ideal, high}):
            effective_width = parallel * new_width
            ideal_length = effective_width * total / width
            length_low = max(AREA_RANGE[0] * area / effective_width, ideal_length / (1 + RATIO_TOLERANCE))
            length_high = min(AREA_RANGE[1] * area / effective_width, ideal_length / (1 - RATIO_TOLERANCE))
            for series in range(1, MAX_SERIES + 1):
                segment_low = grid_up(max(lmin, length_low / series))
                segment_high = grid_down(min(lmax - 1, SEGMENT_MAX_NM, length_high / series))
                if segment_low > segment_high:
                    continue
                segment_ideal = min(max(grid_near(ideal_length / series), segment_low), segment_high)
                for new_length in sorted({segment_low, segment_ideal, segment_high}):
                    effective_length = series * new_length
                    area_ratio = effective_width * effective_length / area
                    width_ratio = (effective_width / effective_length) / (width / total)
                    if not (AREA_RANGE[0] <= area_ratio <= AREA_RANGE[1]
                            and abs(width_ratio - 1) <= RATIO_TOLERANCE):
                        continue
                    rank = score(area_ratio, width_ratio, new_width, new_length, width, length, parallel * series)
                    if best is None or rank < best[0]:
                        best = (rank, parallel, series, new_width, new_length, area_ratio, width_ratio)
    if best is None:
        raise AreaError(f"{where}: no split into segments of at most {SEGMENT_MAX_NM / 1000:g} um inside its bin "
                        f"(W {wmin / 1000:g} to {wmax / 1000:g} um, L {lmin / 1000:g} to {lmax / 1000:g} um) "
                        f"gives {AREA_RANGE[0]:g} to {AREA_RANGE[1]:g} times its area within "
                        f"{RATIO_TOLERANCE:.0%} of its W/L")
    _, parallel, series, new_width, new_length, area_ratio, width_ratio = best
    return {"device": device, "width": width, "length": length, "count": count, "bin": bounds,
            "parallel": parallel, "series": series, "new_width": new_width, "new_length": new_length,
            "area_ratio": area_ratio, "width_ratio": width_ratio}


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def unique(base, taken):
    name = base
    while name.lower() in taken:
        name += "x"
    taken.add(name.lower())
    return name


def replacement_lines(item, cell, taken_names, taken_nets):
    """New segment lines of one device, the old joint names kept so that wire loads on them stay tied."""
    device = item["device"]
    first = device.segments[0]
    gate, body = first.nodes[1], first.nodes[3]
    old = fet_params(first)
    width_um, length_um = item["new_width"] / 1000, item["new_length"] / 1000
    values = {
        "w": number(width_um), "l": number(length_um),
        "ad": number(old["ad"] / old["w"] * width_um), "as": number(old["as"] / old["w"] * width_um),
        "pd": number(old["pd"] + 2 * (width_um - old["w"]) if old["pd"] else 0),
        "ps": number(old["ps"] + 2 * (width_um - old["w"]) if old["ps"] else 0),
    }
    for key in ("pd", "ps"):
        if old[key] and float(values[key]) <= 0:
            raise AreaError(f"{device.cell} {device.label}: {key} would not stay positive")
    params = " ".join(f"{key}={values[key.lower()]}" for key in first.params)

    stem = device.label[1:] if device.label.lower().startswith("x") else device.label
    stem = stem.lower() or "joint"
    spare = list(device.joints)
    ending = cell.lines[first.index][len(cell.lines[first.index].rstrip("\r\n")):] or "\n"
    lines = []
    names = []
    new_joints = []
    for string in range(1, item["parallel"] + 1):
        nodes = [device.drain]
        for joint in range(1, item["series"]):
            if spare:
                nodes.append(spare.pop(0))
            else:
                nodes.append(unique(f"{stem}_{string}_{joint}", taken_nets))
                new_joints.append(nodes[-1])
        nodes.append(device.source)
        for segment in range(1, item["series"] + 1):
            name = unique(f"{device.label}_{string}_{segment}", taken_names)
            names.append(name)
            lines.append(f"{name} {nodes[segment - 1]} {gate} {nodes[segment]} {body} {first.model} {params}{ending}")

    # new joints get the 1 fF of an abutted joint, as the old ones have
    for joint in new_joints:
        lines.append(f"{unique(f'Cw_{joint}', taken_names)} {joint} VSS 1f{ending}")
    if spare:
        raise AreaError(f"{device.cell} {device.label}: fewer joints than before, so the wire loads on "
                        f"{' '.join(spare)} would float")
    return lines, names


def patch_cell(cell, items):
    taken_names = {element.name.lower() for element in cell.elements}
    taken_nets = {node.lower() for element in cell.elements for node in element.nodes}
    taken_nets |= {port.lower() for port in cell.ports}
    lines = list(cell.lines)
    added = {}
    for item in sorted(items, key=lambda item: -item["device"].segments[0].index):
        device = item["device"]
        indices = sorted(segment.index for segment in device.segments)
        new, names = replacement_lines(item, cell, taken_names, taken_nets)
        lines[indices[0]:indices[-1] + 1] = new
        added[indices[0]] = names
    return lines, added


def diff_text(cell, new_lines, root):
    relative = cell.path.resolve().relative_to(Path(root).resolve()).as_posix()
    text = ""
    for line in difflib.unified_diff(cell.lines, new_lines, f"a/{relative}", f"b/{relative}"):
        text += line if line.endswith("\n") else line + "\n\\ No newline at end of file\n"
    return text


def drawn_cells(config):
    """Cells that the configuration simulates from a layout, where a netlist patch does not reach."""
    path = Path(config)
    if not path.exists():
        raise AreaError(f"missing configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path} unreadable: {error}") from None
    return {entry["name"].lower() for entry in data.get("cell", []) if "layout" in entry}


def build_patch(root, nets=NETS, models=None, config=None):
    """Plans of every gated device and the patch text, from the netlists under root/spice."""
    library = read_library(Path(root) / "spice")
    bins = read_bins(models if models else kit_models())
    found = traced_nets(library, nets)
    drawn = drawn_cells(config) if config else set()
    plans = []
    patch = ""
    for name in sorted(found):
        cell = library[name]
        items = [plan(device, bins) for device in devices_of(cell, found[name])]
        if not items:
            continue
        if name in drawn:
            raise AreaError(f"{cell.name} is simulated from its layout, which this patch does not change")
        new_lines, added = patch_cell(cell, items)
        for item in items:
            item["names"] = added[min(segment.index for segment in item["device"].segments)]
        plans += items
        patch += diff_text(cell, new_lines, root)
    if not plans:
        raise AreaError(f"no transistor has its gate on {', '.join(nets)}")
    return plans, patch


def table(plans):
    header = ["net", "cell", "device", "old W/L (um)", "segments", "area (um2)",
              "new W/L (um)", "strings x segments", "area (um2)", "ratio", "W/L change"]
    rows = []
    totals = {}
    for item in plans:
        device = item["device"]
        width, length, count = item["width"] / 1000, item["length"] / 1000, item["count"]
        new_width, new_length = item["new_width"] / 1000, item["new_length"] / 1000
        old_area = width * length * count
        new_area = old_area * item["area_ratio"]
        net = device.segments[0].nodes[1]
        rows.append([net, device.cell, device.label[1:] if device.label.lower().startswith("x") else device.label,
                     f"{number(width)}/{number(length * count)}", f"{count} x {number(length)}",
                     f"{old_area:.0f}",
                     f"{number(new_width * item['parallel'])}/{number(new_length * item['series'])}",
                     f"{item['parallel']} x {item['series']} x {number(new_width)}/{number(new_length)}",
                     f"{new_area:.0f}", f"{item['area_ratio']:.2f}",
                     f"{round((item['width_ratio'] - 1) * 100, 2) + 0:+.2f}%"])
        old_total, new_total = totals.get(net, (0.0, 0.0))
        totals[net] = (old_total + old_area, new_total + new_area)
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    text = "\n".join("  ".join(str(row[k]).ljust(widths[k]) for k in range(len(header))).rstrip()
                     for row in [header] + rows)
    for net, (old_total, new_total) in totals.items():
        text += (f"\n{net}: {old_total:.0f} um2 of gate before, {new_total:.0f} um2 after, "
                 f"{new_total / old_total:.2f} times")
    return text


# project copy

def git(*args):
    result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def copy_project(destination, config=CONFIG):
    """Tracked files as they stand in the work tree, and the drawn layouts that the configuration reads."""
    destination = Path(destination)
    if destination.exists():
        raise AreaError(f"{destination} exists already")
    files = [name for name in git("ls-files", "-z").split("\0") if name]
    layouts = []
    for name in [config]:
        data = tomllib.loads((ROOT / name).read_text())
        layouts += [entry["layout"] for entry in data.get("cell", []) if "layout" in entry]
    for name in layouts:
        if not (ROOT / name).exists():
            raise AreaError(f"missing layout {name}; run make layout")
    for name in files + layouts:
        source = ROOT / name
        if not source.exists() and not source.is_symlink():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    stamp = {"commit": git("rev-parse", "--short", "HEAD").strip(), "changed": changed}
    (destination / "stamp.json").write_text(json.dumps(stamp, indent=1) + "\n")
    return stamp


# summary

def load_config(root, name):
    parts = []
    path = Path(root) / name
    if not path.exists():
        raise AreaError(f"missing configuration {path}")
    data = tomllib.loads(path.read_text())
    parts.append(data)
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts += load_config(root, include)
    return parts


def bench_rows(root, config=CONFIG):
    """Rows of the configuration read from the start-up testbench, each with its number of at-values."""
    rows = {}
    for part in load_config(root, config):
        for row in part.get("spec", []):
            if row["figure"].split(".")[0] != BENCH or "samples" in row:
                continue
            combinations = 1
            for values in row.get("at", {}).values():
                combinations *= len(values) if isinstance(values, list) else 1
            limit = " ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
            rows[row["name"]] = {"combinations": combinations, "unit": row.get("unit", ""), "limit": limit}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise AreaError(f"{config} has no row {', '.join(missing)} on the {BENCH} testbench")
    return rows


def patched_names(patch):
    added, removed = set(), set()
    for line in Path(patch).read_text().splitlines():
        if re.match(r"[+-]X", line, re.I) and not line.startswith(("+++", "---")):
            (added if line[0] == "+" else removed).add(line[1:].split()[0].lower())
    if not added:
        raise AreaError(f"{patch} adds no device")
    return added, removed - added


def check_netlists(folder, added, removed):
    """Every run must have simulated the patched devices, not the project's own netlists."""
    runs = sorted(path.parent for path in Path(folder, "spec", BENCH).glob("*/run.sp"))
    if not runs:
        raise AreaError(f"{folder} holds no run of {BENCH}")
    for run in runs:
        names = set()
        for name in ("run.sp", "cells.spice"):
            path = run / name
            if path.exists():
                names |= {line.split()[0].lower() for line in path.read_text().splitlines() if line.strip()}
        if added - names:
            raise AreaError(f"{run} did not simulate the patched devices ({sorted(added - names)[0]} is missing)")
        if removed & names:
            raise AreaError(f"{run} still holds {sorted(removed & names)[0]}")
    return len(runs)


def read_values(folder, corner, rows):
    """Figures of each row by its at-values, and what is missing."""
    path = Path(folder, "spec", "values.csv")
    if not path.exists():
        return {}, [f"{corner}: no {path}"]
    values = {}
    problems = []
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            where = (entry.get("where") or "").split()
            if not where or where[0] != corner or entry.get("row") not in rows:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                problems.append(f"{corner}: row {entry['row']} at {' '.join(where)} has no figure")
                continue
            values.setdefault(entry["row"], {})[" ".join(where[1:])] = value
    for name, row in rows.items():
        count = len(values.get(name, {}))
        if count != row["combinations"]:
            problems.append(f"{corner}: row {name} has {count} figures of {row['combinations']} in {path}")
    return values, problems


def summarize(copy, corners, command, patch):
    """Summary text, with every figure that the runs left, and the reasons it is incomplete."""
    copy = Path(copy)
    stamp = json.loads((copy / "stamp.json").read_text())
    rows = bench_rows(copy)
    added, removed = patched_names(patch)
    figures = {}
    statuses = {}
    problems = []
    for corner in corners:
        figures[corner] = {}
        status_path = copy / f"runs.{corner}.status"
        try:
            statuses[corner] = int(status_path.read_text())
        except (OSError, ValueError):
            statuses[corner] = "none"
            problems.append(f"{corner}: no readable exit status in {status_path}, the run did not finish")
            continue
        if statuses[corner] not in (0, 1):
            problems.append(f"{corner}: signoff sim exited with {statuses[corner]}, see {copy}/runs.{corner}.log")
        run = copy / "runs" / corner
        try:
            check_netlists(run, added, removed)
        except AreaError as error:
            problems.append(f"{corner}: {error}")
            continue
        figures[corner], missing = read_values(run, corner, rows)
        problems += [f"{problem}, see {copy}/runs.{corner}.log" for problem in missing]

    order = ROWS + [name for name in rows if name not in ROWS]
    header = ["Row", "At", "Unit", "Limit"] + corners
    lines = []
    for name in order:
        places = []
        for corner in corners:
            places += [at for at in figures[corner].get(name, {}) if at not in places]
        for at in places or [""]:
            cells = [name, at, rows[name]["unit"], rows[name]["limit"]]
            for corner in corners:
                value = figures[corner].get(name, {}).get(at)
                cells.append("missing" if value is None else f"{value:.4g}")
            lines.append(cells)
    widths = [max(len(row[k]) for row in [header] + lines) for k in range(len(header))]
    rendered = "\n".join("  ".join(row[k].ljust(widths[k]) for k in range(len(header))).rstrip()
                         for row in [header] + lines)
    changed = ", ".join(stamp["changed"]) or "none"
    exits = ", ".join(f"{corner} {statuses[corner]}" for corner in corners)
    text = (f"Start-up testbench with three times the gate area on the PB line and on the Oguey triode gate\n\n"
            f"Commit {stamp['commit']}, tracked files changed in the work tree: {changed}.\n"
            f"Patch {patch}, {len(added)} segments in place of {len(removed)}, applied to a copy in {copy}.\n"
            f"Command in {copy}, one corner a run: {command}\n"
            f"signoff sim exit status (1 when a row is missed): {exits}.\n\n"
            f"{rendered}\n")
    if problems:
        text += "\nIncomplete:\n" + "".join(f"{problem}\n" for problem in problems)
    return text, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    patch = actions.add_parser("patch", help="write the patch and print the devices it changes")
    patch.add_argument("--root", default=".", help="project folder whose spice/ is read")
    patch.add_argument("--out", required=True, help="patch file, applied with patch -p1 in the root")
    patch.add_argument("--net", action="append", help=f"CELL:NET, default {' and '.join(NETS)}")
    patch.add_argument("--models", help="kit model file with the transistor bins")
    patch.add_argument("--config", help=f"configuration whose drawn cells must stay untouched, default ROOT/{CONFIG}")
    copy = actions.add_parser("copy", help="copy the tracked files and drawn layouts")
    copy.add_argument("destination")
    summary = actions.add_parser("summary", help="write and print the figures of the runs in a copy")
    summary.add_argument("copy")
    summary.add_argument("--patch", required=True)
    summary.add_argument("--command", required=True, help="the signoff sim command of each run")
    summary.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)

    try:
        if args.action == "patch":
            config = args.config or Path(args.root) / CONFIG
            plans, text = build_patch(args.root, args.net or NETS, args.models, config)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(table(plans))
            print(f"patch: {args.out}")
        elif args.action == "copy":
            stamp = copy_project(args.destination)
            changed = ", ".join(stamp["changed"]) or "none"
            print(f"copy of {stamp['commit']} in {args.destination}, tracked files changed: {changed}")
        else:
            text, problems = summarize(args.copy, args.corners, args.command, args.patch)
            Path(args.copy, "summary.txt").write_text(text)
            print(text, end="")
            if problems:
                raise AreaError(f"the summary is incomplete, with {len(problems)} missing runs or figures "
                                "listed under Incomplete")
    except (AreaError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"area3x: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
