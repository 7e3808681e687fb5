#!/usr/bin/env python3
"""Long sweeps of the KAOBI Verilog-A model at each corner, beside transistor runs outside its fitted range."""

import argparse
import datetime
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mc_summary import SummaryError, block_list, git_text, netlist_kinds, table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

DECK = ROOT / "benches" / "model" / "sweeps.sp"
LIMITS = ROOT / "signoff" / "kaobi.limits.toml"
CONFIG = "signoff/kaobi.toml"
OUTPUTS = [("ISRC", "isrc", "iout_na"), ("ISNK1", "isnk1", "isnk1_na"), ("ISNK2", "isnk2", "isnk2_na")]
NOMINAL_NA = 10.0

TEMP_SWEEP = np.arange(-40, 126, 1.0)
SUPPLY_SWEEP = np.round(np.arange(0, 1.951, 0.01), 3)
MAP_TEMPS = np.round(np.linspace(0, 70, 20), 3)
MAP_SUPPLIES = np.round(np.arange(1.6, 1.951, 0.025), 3)
TEMPCO_SPANS = [(0, 70), (-40, 125)]
REFERENCE_VDD = 1.8
START_FRACTION = 0.9

# the block runs that the cards are fitted to, and the range that the model row holds
FITTED_TEMPS = (min(bench.BLOCK_TEMPS), max(bench.BLOCK_TEMPS))
FITTED_SUPPLIES = (1.5, 1.95)
AGREEMENT_TEMPS = (0, 70)
AGREEMENT_SUPPLIES = (1.6, 1.95)

SPOT_TEMPS = [-40, 100, 125]
SPOT_SUPPLIES = [1.2, 1.4]

# folders whose changes alter these runs
SOURCES = ["model", "benches", "spice", "signoff", "tools/model_sweeps.py"]

NGSPICE_TIMEOUT = 600
SIGNOFF_TIMEOUT = 3600


class SweepError(Exception):
    pass


def read_corners(limits=LIMITS):
    """Corners of the specification, by name, with process, supply and temperature."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{limits} unreadable: {error}") from None
    return {corner["name"]: corner for corner in data.get("corner", [])}


def agreement_limit(limits=LIMITS):
    """The model row's limit on the model against the transistors, in percent."""
    data = tomllib.loads(Path(limits).read_text())
    rows = [row for row in data.get("spec", []) if row.get("name") == "model"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SweepError(f"{limits} has no model row with a max")
    return float(rows[0]["max"])


# tables

def read_table(path, columns, sweep, repeats=1):
    """A wrdata table as {name: array}, its first column under "sweep", holding the
    given sweep points exactly repeats times, as appended sweeps write it."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep table missing, ngspice did not write it")
    try:
        result = fit.read_table(path, columns)
    except fit.FitError as error:
        raise SweepError(str(error)) from None
    points = result["sweep"]
    sweep = np.asarray(sweep, dtype=float)
    if len(points) != repeats * len(sweep) or not np.allclose(points, np.tile(sweep, repeats), atol=1e-6):
        raise SweepError(f"{path}: {len(points)} points, {repeats} x {len(sweep)} expected "
                         f"from {sweep[0]:g} to {sweep[-1]:g}")
    return result


def read_sweeps(folder):
    """The three tables of one corner's deck, currents in nA."""
    folder = Path(folder)
    names = [name for _, name, _ in OUTPUTS]
    temp = read_table(folder / "sweep_temp.dat", names, TEMP_SWEEP)
    supply = read_table(folder / "sweep_supply.dat", names, SUPPLY_SWEEP)
    grid = read_table(folder / "sweep_map.dat", ["temp_c"] + names, MAP_SUPPLIES, len(MAP_TEMPS))
    temps = grid["temp_c"].reshape(len(MAP_TEMPS), len(MAP_SUPPLIES))
    if not np.allclose(temps, MAP_TEMPS[:, None], atol=1e-3):
        raise SweepError(f"{folder / 'sweep_map.dat'}: temperatures differ from the {len(MAP_TEMPS)} of the map")
    for table_ in (temp, supply, grid):
        for name in names:
            table_[name] = table_[name] * 1e9
    return {"temp": temp, "supply": supply, "map": grid}


# figures

def box_tempco_ppm(temp_c, current, low, high):
    """Box-method tempco in ppm/C over low to high: (max - min) / mean / span."""
    temp_c = np.asarray(temp_c, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (temp_c >= low - 1e-9) & (temp_c <= high + 1e-9)
    if not inside.any() or temp_c[inside].min() > low + 1e-9 or temp_c[inside].max() < high - 1e-9:
        raise SweepError(f"tempco: the sweep does not cover {low:g} to {high:g} C")
    part = current[inside]
    if np.any(part <= 0):
        raise SweepError(f"tempco: a current at or below zero between {low:g} and {high:g} C")
    return float((part.max() - part.min()) / part.mean() / (high - low) * 1e6)


def value_at(sweep, current, point, what):
    matches = np.flatnonzero(np.abs(np.asarray(sweep, dtype=float) - point) < 1e-6)
    if len(matches) != 1:
        raise SweepError(f"{what}: no single point at {point:g}")
    return float(np.asarray(current)[matches[0]])


def start_supply(vdd, current, fraction=START_FRACTION, reference=REFERENCE_VDD):
    """Lowest supply above which the output stays at or above fraction of its value
    at the reference supply, interpolated between sweep points."""
    vdd = np.asarray(vdd, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(vdd) <= 0):
        raise SweepError("start supply: the supply sweep does not rise")
    target = fraction * value_at(vdd, current, reference, "start supply")
    if target <= 0:
        raise SweepError(f"start supply: the output at {reference:g} V is not positive")
    below = np.flatnonzero(current < target)
    if len(below) == 0:
        return float(vdd[0])
    last = below[-1]
    if last == len(vdd) - 1:
        raise SweepError(f"start supply: the output ends below {fraction:.0%} of its value at {reference:g} V")
    v0, v1 = vdd[last], vdd[last + 1]
    i0, i1 = current[last], current[last + 1]
    return float(v0 + (target - i0) * (v1 - v0) / (i1 - i0))


def worst(entries):
    """The (label, value) with the largest value, the first one on a tie."""
    entries = list(entries)
    if not entries:
        raise SweepError("no figures to take a worst case from")
    best = entries[0]
    for entry in entries[1:]:
        if entry[1] > best[1]:
            best = entry
    return best


def map_extremes(grid):
    """Lowest and highest output over the map: (nA, output, temperature, supply) each."""
    points = []
    for port, name, _ in OUTPUTS:
        for temp, vdd, value in zip(grid["temp_c"], grid["sweep"], grid[name]):
            points.append((float(value), port, float(temp), float(vdd)))
    return min(points, key=lambda p: p[0]), max(points, key=lambda p: p[0])


def corner_figures(sweeps, corner):
    temp = sweeps["temp"]
    supply = sweeps["supply"]
    outputs = {}
    for port, name, _ in OUTPUTS:
        outputs[port] = {
            "at27": value_at(temp["sweep"], temp[name], 27, f"{corner} temperature sweep"),
            "tc": [box_tempco_ppm(temp["sweep"], temp[name], low, high) for low, high in TEMPCO_SPANS],
            "start": start_supply(supply["sweep"], supply[name]),
        }
    low, high = map_extremes(sweeps["map"])
    return {"outputs": outputs, "map_low": low, "map_high": high}


def model_value(sweeps, corner, point):
    """The model's three outputs in nA at a (temperature, supply) point of one of its sweeps."""
    temp, vdd = point
    if abs(vdd - corner["vdd"]) < 1e-6:
        table_ = sweeps["temp"]
        where = temp
    elif abs(temp - corner["temp"]) < 1e-6:
        table_ = sweeps["supply"]
        where = vdd
    else:
        raise SweepError(f"{corner['name']}: {temp:g} C, {vdd:g} V lies on neither sweep")
    return {port: value_at(table_["sweep"], table_[name], where, f"{corner['name']} model")
            for port, name, _ in OUTPUTS}


def difference_pct(model, transistors):
    if transistors <= 0:
        raise SweepError(f"transistor output {transistors:g} nA, the circuit did not start")
    return (model / transistors - 1) * 100


# transistor runs

PRINTED = re.compile(r"^iout (\S+)((?: [a-z_]+=\S+)*): (.*)$", re.M)
MISSED = re.compile(r"^row (\S+), missed", re.M)


def parse_spot_lines(text, corner):
    """Outputs of the iout testbench by (temperature, supply), from the lines that
    signoff sim prints, a point named twice only when both agree."""
    points = {}
    for match in PRINTED.finditer(text):
        if match.group(1) != corner["name"]:
            continue
        settings = dict(item.split("=", 1) for item in match.group(2).split())
        figures = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            figures[name.strip()] = value.strip()
        try:
            temp = float(settings.get("temp", corner["temp"]))
            vdd = float(settings.get("vdd", corner["vdd"]))
            values = {port: float(figures[name]) for port, _, name in OUTPUTS}
        except KeyError as missing:
            raise SweepError(f"{missing.args[0]} not printed in: {match.group(0)}") from None
        except ValueError:
            raise SweepError(f"unreadable figure in: {match.group(0)}") from None
        if not all(np.isfinite(list(values.values()))):
            raise SweepError(f"a figure is not finite in: {match.group(0)}")
        key = (round(temp, 3), round(vdd, 3))
        if key in points and any(abs(points[key][p] - values[p]) > 1e-3 * abs(values[p]) for p in values):
            raise SweepError(f"{temp:g} C, {vdd:g} V printed twice with different outputs")
        points[key] = values
    return points


def run_status(run):
    """Exit status of a signoff sim run in words, and whether it explains itself.

    A non-zero exit is expected only when a row of the testbench missed its limit."""
    if run.get("code") is None:
        return "time-out or not started", False
    if run["code"] == 0:
        return "exit 0", True
    missed = sorted(set(MISSED.findall(run["text"])))
    if not missed:
        return f"exit {run['code']}, no row missed", False
    return f"exit {run['code']}, {block_list(missed)} missed", True


def spot_runs(corners, work):
    runs = []
    for name in corners:
        for kind, setting in (("temp", "temp=" + ",".join(f"{t:g}" for t in SPOT_TEMPS)),
                              ("vdd", "vdd=" + ",".join(f"{v:g}" for v in SPOT_SUPPLIES))):
            out = Path(work) / f"iout_{name}_{kind}"
            command = ["signoff", "sim", CONFIG, "iout", "--corner", name, "--samples", "0", "-j", "1",
                       "--at", setting, "--out", str(out)]
            runs.append({"corner": name, "kind": kind, "out": out, "command": command})
    return runs


def spot_points(corner, kind):
    if kind == "temp":
        return [(float(t), corner["vdd"]) for t in SPOT_TEMPS]
    return [(float(corner["temp"]), v) for v in SPOT_SUPPLIES]


def run_signoff(run):
    log = run["out"].with_suffix(".log")
    start = time.time()
    try:
        result = subprocess.run(run["command"], cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
        text = result.stdout + result.stderr
        run["code"] = result.returncode
    except FileNotFoundError:
        text = "signoff is not installed"
        run["code"] = None
    except subprocess.TimeoutExpired as expired:
        text = f"signoff sim ran past {SIGNOFF_TIMEOUT} s\n{expired.stdout or ''}"
        run["code"] = None
    run["seconds"] = time.time() - start
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    run["log"] = log
    run["text"] = text
    return run


# model runs

def card_name(card):
    if not Path(card).is_file():
        raise SweepError(f"{card} missing, make model-cards writes it")
    names = re.findall(r"^\.model\s+(\S+)\s+kaobi\b", Path(card).read_text(), re.M)
    if len(names) != 1:
        raise SweepError(f"{card} holds {len(names)} kaobi model cards, one expected")
    return names[0]


def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SweepError(f"{Path(template).name}: placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def run_model(corner, osdi, cards, headers, work):
    name = corner["name"]
    folder = (Path(work) / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*.dat"):
        old.unlink()
    if not Path(osdi).is_file():
        raise SweepError(f"{osdi} missing, make model compiles it")
    card = Path(cards) / f"{name}.mod"
    model = card_name(card)
    header = Path(headers) / name / "spec" / "model" / name / "header.spice"
    if not header.is_file():
        raise SweepError(f"{header} missing, make model-cards leaves the kit header of each corner there")
    deck = folder / "sweeps.sp"
    deck.write_text(fill(DECK, {
        "OSDI": Path(osdi).resolve(), "HEADER": header.resolve(), "CARD": card.resolve(), "MODEL": model,
        "VDD": f"{corner['vdd']:g}", "TEMP": f"{corner['temp']:g}", "OUT": folder,
        "MAP_TEMPS": " ".join(f"{t:g}" for t in MAP_TEMPS)}))
    try:
        bench.ngspice(deck, folder)
    except bench.BenchError as error:
        raise SweepError(str(error)) from None
    return read_sweeps(folder), model


# the record

def commit_text():
    commit = git_text("rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in git_text("status", "--porcelain", "--", *SOURCES).splitlines() if line.strip()]
    return commit, changed


def interpreter():
    path = Path(sys.executable)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def describe_point(temp, vdd):
    return f"{round(temp, 1):g} C, {vdd:g} V"


def render(record):
    corners = record["corners"]
    limit = record["limit"]
    commit = record["commit"]
    lines = ["Model sweeps", "============", ""]
    lines += [
        "This page is generated by tools/model_sweeps.py from the run that ``make model-sweeps`` made, "
        "and is not edited by hand.", ""]
    lines += [
        "The Verilog-A model of KAOBI is run with the parameter card of each corner over temperature "
        "and over supply, beyond the ranges that its parameters were fitted over, and over a map of the "
        "specified supply and temperature ranges. Each output drives a receiver's mirror input as in the "
        "model testbench, and the kit's device models of the receiver loads are those of the corner. The "
        "kit header of each corner is the one that ``make model-cards`` left with the corner's fit.", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Card"],
                   [[name, c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                     record["models"].get(name, "not read")] for name, c in corners.items()])
    step = MAP_TEMPS[1] - MAP_TEMPS[0]
    lines += table(["Sweep", "Points", "Range"], [
        ["Temperature", str(len(TEMP_SWEEP)), "-40 to 125 C in 1 C steps, at the corner's supply"],
        ["Supply", str(len(SUPPLY_SWEEP)), "0 to 1.95 V in 10 mV steps, at the corner's temperature"],
        ["Map", str(len(MAP_TEMPS) * len(MAP_SUPPLIES)),
         f"{len(MAP_TEMPS)} temperatures evenly spaced from 0 to 70 C ({step:.2f} C apart) by "
         f"{len(MAP_SUPPLIES)} supplies from 1.6 to 1.95 V in 25 mV steps"],
    ])

    lines += ["Model figures", "-------------", ""]
    rows = []
    done = [name for name in corners if name in record["figures"]]
    for name in done:
        for port, _, _ in OUTPUTS:
            figure = record["figures"][name]["outputs"][port]
            rows.append([name, port, f"{figure['at27']:.3f}", f"{figure['tc'][0]:.0f}", f"{figure['tc'][1]:.0f}",
                         f"{figure['start']:.3f}"])
    if rows:
        lines += table(["Corner", "Output", "At 27 C (nA)", "Tempco 0 to 70 C (ppm/C)",
                        "Tempco -40 to 125 C (ppm/C)", "90% supply (V)"], rows)
    lines += [
        "The current at 27 C is read from the temperature sweep at the corner's supply. The box "
        "temperature coefficient is the spread of the output over the span, divided by its mean and by "
        "the span, as the tempco testbench takes it. The 90% supply is the lowest supply above which "
        "the output stays at 90% or more of its value at 1.8 V, at the corner's temperature, "
        "interpolated between the 10 mV steps.", ""]
    if done:
        entries = [(name, port, f) for name in done for port, f in record["figures"][name]["outputs"].items()]
        worst_rows = []
        for label, key, unit, digits in (
                ("Output at 27 C against 10 nA", lambda f: abs(f["at27"] / NOMINAL_NA - 1) * 100, "%", 2),
                ("Tempco, 0 to 70 C", lambda f: f["tc"][0], "ppm/C", 0),
                ("Tempco, -40 to 125 C", lambda f: f["tc"][1], "ppm/C", 0),
                ("90% supply", lambda f: f["start"], "V", 3)):
            corner, value = worst((name, key(f)) for name, _, f in entries)
            text = f"{value:.{digits}f}"
            ports = [port for name, port, f in entries if name == corner and f"{key(f):.{digits}f}" == text]
            worst_rows.append([label, f"{text} {unit}", f"{corner}, {block_list(ports)}"])
        lines += table(["Figure", "Worst", "Where"], worst_rows)

    lines += ["Map", "---", ""]
    rows = []
    for name in done:
        low, high = record["figures"][name]["map_low"], record["figures"][name]["map_high"]
        spread = (high[0] - low[0]) / NOMINAL_NA * 100
        rows.append([name, f"{low[0]:.3f}", f"{low[1]}, {describe_point(low[2], low[3])}",
                     f"{high[0]:.3f}", f"{high[1]}, {describe_point(high[2], high[3])}", f"{spread:.2f}"])
    if rows:
        lines += table(["Corner", "Lowest (nA)", "Where", "Highest (nA)", "Where", "Spread (% of 10 nA)"], rows)
    lines += [
        "The map covers the specified supply and temperature ranges at each corner's process, over "
        "all three outputs.", ""]

    lines += ["Model against the transistors", "-----------------------------", ""]
    lines += [
        f"The cards are fitted to block runs from {FITTED_TEMPS[0]} to {FITTED_TEMPS[1]} C and "
        f"{FITTED_SUPPLIES[0]:g} to {FITTED_SUPPLIES[1]:g} V, and the model row of the specification "
        f"holds the model within {limit:g}% of the transistors only over {AGREEMENT_TEMPS[0]} to "
        f"{AGREEMENT_TEMPS[1]} C and {AGREEMENT_SUPPLIES[0]:g} to {AGREEMENT_SUPPLIES[1]:g} V. The "
        "points below lie outside that range. The transistor values are the iout testbench's settled "
        "outputs after power-up, from ``signoff sim`` at each point, beside the model's DC value at the "
        "same point. The difference is the model's, in percent of the transistors.", ""]
    if record["netlists"]:
        schematic, extracted = record["netlists"]
        lines += [f"The transistor runs take {block_list(extracted)} from their extracted layouts and "
                  f"{block_list(schematic)} from their schematics.", ""]
    rows = []
    outside = []
    for name in corners:
        for point, entry in sorted(record["spots"].get(name, {}).items()):
            if "diff" not in entry:
                continue
            for port, _, _ in OUTPUTS:
                transistors, model, diff = entry["transistors"][port], entry["model"][port], entry["diff"][port]
                valid = abs(diff) <= limit
                rows.append([name, f"{point[0]:g}", f"{point[1]:g}", port, f"{transistors:.3f}", f"{model:.3f}",
                             f"{diff:+.2f}", "yes" if valid else "no"])
            beyond = [port for port, _, _ in OUTPUTS if abs(entry["diff"][port]) > limit]
            if beyond:
                largest = max((entry["diff"][port] for port in beyond), key=abs)
                outside.append([name, f"{point[0]:g}", f"{point[1]:g}", block_list(beyond), f"{largest:+.1f}"])
    if rows:
        lines += table(["Corner", "Temperature (C)", "Supply (V)", "Output", "Transistors (nA)", "Model (nA)",
                        "Difference (%)", f"Within {limit:g}%"], rows)
    if outside:
        lines += [f"The model differs from the transistors by more than {limit:g}% at the points below, "
                  "and is not valid there.", ""]
        lines += table(["Corner", "Temperature (C)", "Supply (V)", f"Outputs beyond {limit:g}%",
                        "Largest difference (%)"], outside)
    elif rows:
        lines += [f"Every difference above is within {limit:g}%, though no row holds the model there.", ""]

    lines += ["Plots", "-----", ""]
    for path, caption in (
            ("plots/model_sweep_temp.png",
             "Model outputs against temperature at each corner's supply, with the transistor runs marked"),
            ("plots/model_sweep_supply.png",
             "Model outputs against supply at each corner's temperature, with the transistor runs marked")):
        lines += [f".. figure:: {path}", "", f"   {caption}.", ""]

    lines += ["Run", "---", ""]
    changes = ", ".join(record["changed"]) if record["changed"] else "none"
    items = [
        ["Command", f"``{record['command']}``"],
        ["Started", record["date"]],
        ["Commit", commit],
        [f"Uncommitted changes in {', '.join(SOURCES)}", changes],
        ["Wall time", f"{record['elapsed'] / 60:.1f} min"],
    ]
    lines += table(["Item", "Value"], items)
    rows = [[f"``ngspice -b {Path(record['work']) / name / 'sweeps.sp'}``", "model", name,
             record["model_status"].get(name, "not run"), f"{record['model_seconds'].get(name, 0):.1f}"]
            for name in corners]
    for run in record["runs"]:
        rows.append([f"``{' '.join(shlex.quote(word) for word in run['command'])}``", "transistors", run["corner"],
                     run["status"], f"{run.get('seconds', 0):.0f}"])
    lines += table(["Command", "Circuit", "Corner", "Status", "Wall time (s)"], rows)
    lines += [
        "The model decks run one after the other, then the transistor runs with one core each and two "
        "at a time. ``signoff sim`` exits 1 when a row of the iout testbench misses its limit at one of "
        "the points, and with ``--corner`` it holds the function_typical row at every corner. Those "
        "rows are not judged here. The figures above are read from the lines that it prints, and an "
        "exit that no missed row explains counts as a failure.", ""]

    lines += ["Failures", "--------", ""]
    if record["failures"]:
        lines += table(["Part", "Corner", "Failure"], [[part, corner, message.replace("\n", " ")]
                                                       for part, corner, message in record["failures"]])
        lines += ["Every figure that a failed part would have given is left out above.", ""]
    else:
        lines += ["Every model deck and every transistor run finished, and every figure was read.", ""]
    return "\n".join(lines)


def plot(record, path, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    styles = {"ISRC": "-", "ISNK1": "--", "ISNK2": ":"}
    markers = {"ISRC": "o", "ISNK1": "s", "ISNK2": "^"}
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for index, (name, corner) in enumerate(record["corners"].items()):
        colour = colours.get(name, f"C{index}")
        sweeps = record["sweeps"].get(name)
        if sweeps:
            table_ = sweeps[kind]
            for port, column, _ in OUTPUTS:
                axes.plot(table_["sweep"], table_[column], styles[port], color=colour, linewidth=1.2)
        for point, entry in record["spots"].get(name, {}).items():
            on_sweep = abs(point[1] - corner["vdd"]) < 1e-6 if kind == "temp" else abs(point[0] - corner["temp"]) < 1e-6
            if "transistors" not in entry or not on_sweep:
                continue
            x = point[0] if kind == "temp" else point[1]
            for port, _, _ in OUTPUTS:
                axes.plot(x, entry["transistors"][port], markers[port], color=colour, markersize=5,
                          markerfacecolor="none" if port != "ISRC" else colour)
    if kind == "temp":
        axes.axvspan(*AGREEMENT_TEMPS, color="0.92", zorder=0)
        axes.set_xlabel("Temperature (C), at the corner's supply")
        axes.set_xlim(TEMP_SWEEP[0] - 5, TEMP_SWEEP[-1] + 5)
    else:
        axes.axvspan(*AGREEMENT_SUPPLIES, color="0.92", zorder=0)
        axes.set_xlabel("Supply (V), at the corner's temperature")
        axes.set_xlim(SUPPLY_SWEEP[0] - 0.05, SUPPLY_SWEEP[-1] + 0.05)
    axes.set_ylabel("Output current (nA)")
    axes.grid(True, linewidth=0.3)
    handles = [Line2D([], [], color=colours.get(name, f"C{i}"), label=name)
               for i, name in enumerate(record["corners"])]
    handles += [Line2D([], [], color="0.3", linestyle=styles[port], label=f"model {port}") for port in styles]
    handles += [Line2D([], [], color="0.3", linestyle="none", marker=markers[port],
                       markerfacecolor="none" if port != "ISRC" else "0.3", label=f"transistors {port}")
                for port in markers]
    axes.legend(handles=handles, fontsize=7, ncol=3, loc="upper center" if kind == "temp" else "center left")
    figure.text(0.01, 0.01, f"Generated by tools/model_sweeps.py (make model-sweeps), commit {record['commit']}. "
                "Shaded: range of the model row.", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", help="corners of the specification, every one by default")
    parser.add_argument("--osdi", default="build/model/kaobi.osdi")
    parser.add_argument("--cards", default="model/cards")
    parser.add_argument("--headers", default="build/model/runs", help="make model-cards run folders")
    parser.add_argument("--work", default="build/model_sweeps")
    parser.add_argument("--doc", default="doc/model_sweeps.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("-j", "--jobs", type=int, choices=[1, 2], default=2, help="transistor runs at a time")
    args = parser.parse_args(argv)

    start = time.time()
    try:
        known = read_corners()
        limit = agreement_limit()
        commit, changed = commit_text()
    except (SweepError, SummaryError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    names = args.corners or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"model_sweeps: no corner {', '.join(unknown)} in {LIMITS}", file=sys.stderr)
        return 1
    corners = {name: known[name] for name in names}
    words = [interpreter(), "tools/model_sweeps.py"] + [shlex.quote(word) for word in (argv or sys.argv[1:])]
    record = {
        "corners": corners, "limit": limit, "work": args.work,
        "commit": commit + (" with uncommitted changes" if changed else ""), "changed": changed,
        "command": " ".join(words),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "sweeps": {}, "figures": {}, "models": {}, "model_status": {}, "model_seconds": {},
        "spots": {}, "runs": [], "failures": [], "netlists": None,
    }

    # model decks
    for name, corner in corners.items():
        began = time.time()
        try:
            sweeps, model = run_model(corner, args.osdi, args.cards, args.headers, args.work)
            record["models"][name] = model
            record["sweeps"][name] = sweeps
            record["figures"][name] = corner_figures(sweeps, name)
            record["model_status"][name] = "done"
        except SweepError as error:
            record["model_status"][name] = "failed"
            record["failures"].append(("model sweeps", name, str(error)))
        record["model_seconds"][name] = time.time() - began

    # transistor runs
    Path(args.work).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        record["runs"] = list(pool.map(run_signoff, spot_runs(corners, args.work)))
    for run in record["runs"]:
        name = run["corner"]
        corner = corners[name]
        spots = record["spots"].setdefault(name, {})
        run["status"], explained = run_status(run)
        if not explained:
            record["failures"].append((f"transistors, {run['kind']}", name, f"signoff sim {run['status']}; "
                                       f"see {run['log']}"))
        try:
            printed = parse_spot_lines(run["text"], corner)
            if record["netlists"] is None:
                record["netlists"] = netlist_kinds(run["out"])
        except (SweepError, SummaryError) as error:
            record["failures"].append((f"transistors, {run['kind']}", name, f"{error}; see {run['log']}"))
            continue
        for point in spot_points(corner, run["kind"]):
            key = (round(point[0], 3), round(point[1], 3))
            if key not in printed:
                record["failures"].append((f"transistors, {run['kind']}", name,
                                           f"no output printed at {describe_point(*point)}; see {run['log']}"))
                continue
            entry = {"transistors": printed[key]}
            if name in record["sweeps"]:
                try:
                    entry["model"] = model_value(record["sweeps"][name], corner, point)
                    entry["diff"] = {port: difference_pct(entry["model"][port], printed[key][port])
                                     for port in entry["model"]}
                except SweepError as error:
                    record["failures"].append(("comparison", name, str(error)))
                    entry["error"] = str(error)
            else:
                entry["error"] = "no model sweeps"
            spots[key] = entry

    # plots and the page
    record["elapsed"] = time.time() - start
    for kind, file in (("temp", "model_sweep_temp.png"), ("supply", "model_sweep_supply.png")):
        try:
            plot(record, Path(args.plots) / file, kind)
        except (ImportError, OSError, ValueError, RuntimeError) as error:
            record["failures"].append(("plots", "all", f"{file}: {type(error).__name__}: {error}"))
    Path(args.doc).write_text(render(record) + "\n")

    for name in corners:
        figures = record["figures"].get(name)
        if figures:
            source = figures["outputs"]["ISRC"]
            print(f"{name}: ISRC {source['at27']:.3f} nA at 27 C, tempco {source['tc'][0]:.0f} / "
                  f"{source['tc'][1]:.0f} ppm/C, 90% at {source['start']:.3f} V")
        for point, entry in sorted(record["spots"].get(name, {}).items()):
            if "diff" in entry:
                print(f"  {describe_point(*point)}: " + ", ".join(
                    f"{port} {entry['transistors'][port]:.3f} / {entry['model'][port]:.3f} nA "
                    f"({entry['diff'][port]:+.2f}%)" for port in entry["diff"]))
    print(f"{args.doc} written in {record['elapsed'] / 60:.1f} min")
    if record["failures"]:
        print("model_sweeps: failed:\n  " + "\n  ".join(f"{part} at {corner}: {message}"
                                                        for part, corner, message in record["failures"]),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
