#!/usr/bin/env python3
"""Datasheet plots of KAOBI in doc/plots, drawn from runs (make datasheet).

The cells are drawn with klayout ($PYTHON_EXE, step "layout") and the plots with
matplotlib (build/venv, step "plots"). A missing or garbled input stops the
script with the reason before any PNG is written.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

CONFIG = "signoff/outside_ci/datasheet.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
OUTPUTS = ["isrc", "isnk1", "isnk2"]
LABELS = {"isrc": "ISRC", "isnk1": "ISNK1", "isnk2": "ISNK2"}
CIRCUIT_HEADER = ["temp_c", "vdd_v", "isrc", "isnk1", "isnk2", "idd"]
WAVE_COLUMNS = ["time", "vdd_v", "isrc_a", "isnk1_a", "isnk2_a"]
CELLS = ["kaobi"]
TEMPS = (0.0, 70.0)
SUPPLIES = (1.6, 1.95)
SUPPLY_TEMPS = [0.0, 27.0, 70.0]

# waveform runs, by the folder of make datasheet: the testbench, its parameters (--at, in the
# order make datasheet passes them), the end of the transient and the figures it prints
WAVES = {
    "startup": {"bench": "startup", "at": {}, "stop": 6.01e-3, "figures": ["t90_ms", "release_ms"]},
    "startup_ramp_1m": {"bench": "startup", "at": {"ramp": "1m"}, "stop": 7e-3,
                        "figures": ["t90_ms", "release_ms"]},
    "startup_dip_level_0_dip_hold_1m": {"bench": "startup", "at": {"dip_level": "0", "dip_hold": "1m"},
                                        "stop": 10.01e-3, "figures": ["t90_ms", "release_ms"]},
    "step": {"bench": "step", "at": {}, "stop": 12e-3,
             "figures": ["up_pct", "settle_up_ms", "down_pct", "settle_down_ms"]},
}
STEP_UP, STEP_DOWN = 4e-3, 8e-3
# the dip run's supply: 10 us ramp, 3 ms settled, then 1 us down, 1 ms at 0 V and 1 us back
DIP_START_MS, DIP_BACK_MS = 3.01, 4.012

# the commands that make the runs, for the footers; CORNER stands for each corner
EXTRACTED_RUN = ("signoff sim signoff/kaobi.toml model --corner CORNER --samples 0 -j 1 "
                 "--out build/model/runs/CORNER (make model-cards)")
SCHEMATIC_RUN = (f"signoff sim {CONFIG} model --corner CORNER --samples 0 -j 1 --schematic "
                 "--out build/datasheet/model_sch/CORNER")

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.2, 100
# characters of a footer line at its size, in monospace, across the figure
FOOTER_CHARS = 124
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red",
           0.0: "tab:blue", 27.0: "tab:green", 70.0: "tab:red"}
# pixels a micron of the cell renders, the same for every cell so that they stay to scale
LAYOUT_PX_PER_UM = 8


class DatasheetError(Exception):
    pass


# inputs

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def read_corners(config):
    """{corner: (process, vdd, temp)} of a signoff configuration, following its includes."""
    corners = {}
    path = Path(config)
    seen = set()
    while path is not None:
        if path in seen:
            raise DatasheetError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(_text(ROOT / path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        for corner in data.get("corner", []):
            try:
                corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: corner without name, process, vdd and temp: {corner}") from None
        path = Path(data["include"]) if "include" in data else None
    return corners


def read_circuit(path):
    """Transistor points of the model testbench: a list of dicts with CIRCUIT_HEADER's keys."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != CIRCUIT_HEADER:
        raise DatasheetError(f"{path}: header is not '{' '.join(CIRCUIT_HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(CIRCUIT_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(CIRCUIT_HEADER)} expected")
        rows.append({name: _number(field, f"{path}:{number}") for name, field in zip(CIRCUIT_HEADER, fields)})
    if not rows:
        raise DatasheetError(f"{path}: no points")
    return rows


def read_wrdata(path, columns):
    """An ngspice wrdata table with vector names, its header repeated before each appended sweep.

    Returns {name: list of floats} for the first column (the scale, under its own name) and
    the named columns."""
    header, table = None, None
    for number, line in enumerate(_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            float(fields[0])
        except ValueError:
            if header is None:
                header = fields
                missing = [name for name in columns if name not in header[1:]]
                if missing:
                    raise DatasheetError(f"{path}: no column {', '.join(missing)} in '{line.strip()}'") from None
                table = {name: [] for name in [header[0]] + list(columns)}
            elif fields != header:
                raise DatasheetError(f"{path}:{number}: header differs from the first one") from None
            continue
        if header is None:
            raise DatasheetError(f"{path}:{number}: data before any header")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        values = [_number(field, f"{path}:{number}") for field in fields]
        for name in table:
            table[name].append(values[header.index(name)])
    if header is None or not table[header[0]]:
        raise DatasheetError(f"{path}: no data")
    return table


def read_model_grid(path):
    """The model testbench's model_grid.dat as points: dicts of vdd_v, temp_c and the outputs."""
    table = read_wrdata(path, ["temp_c"] + OUTPUTS)
    scale = next(iter(table))
    return [{"vdd_v": table[scale][i], "temp_c": table["temp_c"][i], **{o: table[o][i] for o in OUTPUTS}}
            for i in range(len(table[scale]))]


def model_grid_points(corner_vdd):
    """The (temp_c, vdd_v) points that the model testbench compares at a corner, from model/bench.py."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.grid(corner_vdd)


def check_points(points, expected, where):
    """Every expected (temp_c, vdd_v) point is in the table: a run cut short lacks some."""
    have = {(round(p["temp_c"], 3), round(p["vdd_v"], 3)) for p in points}
    missing = [f"{t:g} C {v:g} V" for t, v in expected if (round(t, 3), round(v, 3)) not in have]
    if missing:
        raise DatasheetError(f"{where}: no point at {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''}; the run did not finish")
    return points


def select(points, where, **fixed):
    """Points whose named fields equal the given values (to 1 mV or 1 mC), fewer than two is an error."""
    chosen = [p for p in points if all(abs(p[key] - value) < 1e-3 for key, value in fixed.items())]
    if len(chosen) < 2:
        wanted = ", ".join(f"{key} = {value:g}" for key, value in fixed.items())
        raise DatasheetError(f"{where}: {len(chosen)} points at {wanted}, two or more expected")
    return chosen


def sweep(points, scale, where, span):
    """Points sorted along one field, which must run over the whole span."""
    ordered = sorted(points, key=lambda p: p[scale])
    low, high = ordered[0][scale], ordered[-1][scale]
    if low > span[0] + 1e-3 or high < span[1] - 1e-3:
        raise DatasheetError(f"{where}: {scale} runs from {low:g} to {high:g}, not over {span[0]:g} to {span[1]:g}")
    for p in ordered:
        for output in OUTPUTS:
            if not 1e-9 < p[output] < 1e-7:
                raise DatasheetError(f"{where}: {output} is {p[output]:g} A at {scale} = {p[scale]:g}, "
                                     "not a current of a started reference")
    return ordered


def read_wave(path, stop):
    """Supply and outputs against time of a waveform testbench; time must rise and reach the end."""
    table = read_wrdata(path, WAVE_COLUMNS[1:])
    if next(iter(table)) != "time":
        raise DatasheetError(f"{path}: the first column is not time")
    time = table["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise DatasheetError(f"{path}: time does not rise")
    if len(time) < 10 or time[-1] < stop * (1 - 1e-6):
        raise DatasheetError(f"{path}: {len(time)} points ending at {time[-1] * 1e3:g} ms, "
                             f"the transient runs to {stop * 1e3:g} ms")
    return table


def read_printed(path, names):
    """Figures a deck printed as 'name = number' in its run.log, each exactly once."""
    values = {}
    lines = _text(path).splitlines()
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in lines
                 if "=" in line and line.split("=", 1)[0].strip() == name]
        if len(found) != 1:
            raise DatasheetError(f"{path}: {name} printed {len(found)} times, once expected")
        values[name] = _number(found[0], f"{path}: {name}")
    return values


def read_mc(run, stamp):
    """ISRC of every sample of the mismatch run, the sigma/mu row that signoff printed, and the stamp."""
    import mc_summary as mc
    try:
        stamp = mc.read_stamp(stamp)
        rows = mc.read_rows(Path(run) / "spec" / "values.csv")
        ratio, count = mc.sampled_row(rows, "mismatch")
        samples = [sample["iout_na"] for sample in mc.read_samples(run, count)]
        _mean, sigma = mc.mean_sigma(samples)
    except mc.SummaryError as error:
        raise DatasheetError(f"mismatch run {run}: {error}") from None
    mean = sum(samples) / len(samples)
    if not math.isclose(sigma / mean, ratio, rel_tol=1e-3):
        raise DatasheetError(f"mismatch run {run}: the samples give sigma/mu {sigma / mean:.5g}, "
                             f"its mismatch row {ratio:.5g}; the samples are not the row's")
    return {"samples": samples, "mean": mean, "sigma": sigma, "ratio": ratio, "stamp": stamp}


def read_layout(work):
    """The cells drawn by the layout step: {cell: (png, width_um, height_um)}."""
    index = Path(work) / "cells.json"
    try:
        cells = json.loads(_text(index))
    except ValueError as error:
        raise DatasheetError(f"{index}: {error}") from None
    drawn = {}
    for cell in CELLS:
        entry = cells.get(cell) if isinstance(cells, dict) else None
        try:
            width, height = float(entry["width_um"]), float(entry["height_um"])
        except (TypeError, KeyError, ValueError):
            raise DatasheetError(f"{index}: no width_um and height_um of {cell}") from None
        png = Path(work) / f"{cell}.png"
        if not png.is_file() or width <= 0 or height <= 0:
            raise DatasheetError(f"{png}: missing, or {cell} has no area")
        gds = Path(entry.get("gds", ""))
        if not gds.is_file() or gds.stat().st_mtime > png.stat().st_mtime:
            raise DatasheetError(f"{png}: drawn before {gds} changed, or that is gone; run the layout step again")
        drawn[cell] = (png, width, height)
    return drawn


def git_state():
    """Short commit of HEAD, with a note when tracked files have changed."""
    def git(*args):
        run = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise DatasheetError(f"git {' '.join(args)} failed: {run.stderr.strip()}")
        return run.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


# the data of each figure, all read before anything is drawn

def model_folder(base, corner):
    return Path(base) / corner / "spec" / "model" / corner


# a parameter value as signoff writes it into a folder name, where a plain number is a float (0 is 0.0)
SIGNOFF_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def point_name(corner, at):
    """A run's folder under spec/BENCH, as signoff names it: the corner, then each parameter by name."""
    values = {name: str(float(value)) if re.fullmatch(SIGNOFF_NUMBER, value) else value
              for name, value in at.items()}
    return re.sub(r"[^\w.+-]", "_", "_".join([corner] + [f"{name}_{values[name]}" for name in sorted(values)]))


def wave_folder(base, run, corner):
    wave = WAVES[run]
    return Path(base) / run / corner / "spec" / wave["bench"] / point_name(corner, wave["at"])


def wave_run(run):
    """The command of a waveform run and the files read from it, for a footer."""
    wave = WAVES[run]
    at = "".join(f" --at {name}={value}" for name, value in wave["at"].items())
    folder = f"spec/{wave['bench']}/{point_name('CORNER', wave['at'])}/" if wave["at"] else ""
    return (f"signoff sim {CONFIG} {wave['bench']} --corner CORNER --samples 0 -j 1{at} "
            f"--out build/datasheet/{run}/CORNER: {folder}{wave['bench']}.dat, run.log")


def need(folder, hint):
    if not Path(folder).is_dir():
        raise DatasheetError(f"{folder}: missing; {hint}")


def load_wave(base, run, corner):
    """Waveform table and printed figures of one waveform run at one corner."""
    wave = WAVES[run]
    folder = wave_folder(base, run, corner)
    need(folder, "make datasheet makes it")
    return {"table": read_wave(folder / f"{wave['bench']}.dat", wave["stop"]),
            "figures": read_printed(folder / "run.log", wave["figures"])}


def load(args):
    corners = read_corners(args.config)
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise DatasheetError(f"{args.config}: no corner {', '.join(missing)}")
    data = {"corners": {c: corners[c] for c in CORNERS}, "temp": {}, "supply": {}, "waves": {}}
    tables = {}
    for corner in CORNERS:
        vdd = corners[corner][1]
        expected = model_grid_points(vdd)
        extracted = model_folder(args.model_runs, corner)
        schematic = model_folder(args.schematic_runs, corner)
        need(extracted, "make model-cards makes it")
        need(schematic, "make datasheet makes it")
        for folder in (extracted, schematic):
            try:
                read_printed(folder / "command.log", ["err_pct"])
            except DatasheetError as error:
                raise DatasheetError(f"{error}: the model testbench did not finish there") from None
        tables[corner] = {
            "extracted": check_points(read_circuit(extracted / "circuit.dat"), expected, extracted / "circuit.dat"),
            "schematic": check_points(read_circuit(schematic / "circuit.dat"), expected, schematic / "circuit.dat"),
            "model": check_points(read_model_grid(extracted / "model_grid.dat"), expected,
                                  extracted / "model_grid.dat")}
        curves = {}
        for name, path in (("extracted", extracted / "circuit.dat"), ("schematic", schematic / "circuit.dat"),
                           ("model", extracted / "model_grid.dat")):
            curves[name] = sweep(select(tables[corner][name], path, vdd_v=vdd), "temp_c", path, TEMPS)
        data["temp"][corner] = curves
    # against supply at tt
    extracted = model_folder(args.model_runs, "tt")
    circuit = tables["tt"]["extracted"]
    grid = tables["tt"]["model"]
    for temp in SUPPLY_TEMPS:
        data["supply"][temp] = {
            "extracted": sweep(select(circuit, extracted / "circuit.dat", temp_c=temp), "vdd_v",
                               extracted / "circuit.dat", SUPPLIES),
            "model": sweep(select(grid, extracted / "model_grid.dat", temp_c=temp), "vdd_v",
                           extracted / "model_grid.dat", SUPPLIES)}
    for run in WAVES:
        data["waves"][run] = {corner: load_wave(args.waves, run, corner) for corner in CORNERS}
    need(args.mc_run, "make mc300 makes it")
    data["mc"] = read_mc(args.mc_run, args.mc_stamp)
    need(args.layout_work, "the layout step, $PYTHON_EXE tools/datasheet_plots.py layout, makes it")
    data["layout"] = read_layout(args.layout_work)
    data["commit"] = git_state()
    return data


# drawing

def figure(plt):
    return plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def footer(fig, commit, runs):
    """Small grey lines at the foot: what drew the figure, at which commit, and from which runs."""
    lines = [f"Generated by tools/datasheet_plots.py (make datasheet) at commit {commit}, from:"]
    for run in runs:
        lines += textwrap.wrap(run, FOOTER_CHARS, subsequent_indent="    ", break_on_hyphens=False)
    fig.text(0.008, 0.006, "\n".join(lines), fontsize=5.5, color="0.35", ha="left", va="bottom",
             family="monospace", linespacing=1.25)
    return 0.014 + 0.023 * len(lines)


def finish(fig, path, bottom):
    fig.tight_layout(rect=(0, bottom, 1, 1), pad=0.5, h_pad=0.4, w_pad=0.4)
    fig.savefig(path, dpi=DPI)


def na(values):
    return [v * 1e9 for v in values]


def draw_iout_vs_temp(plt, data, path):
    fig = figure(plt)
    axes = fig.subplots(1, 3, sharey=True)
    styles = {"model": {"ls": "-", "marker": None},
              "extracted": {"ls": "none", "marker": "o", "ms": 4},
              "schematic": {"ls": "none", "marker": "x", "ms": 5}}
    names = {"model": "Verilog-A model", "extracted": "transistors, leaves extracted",
             "schematic": "transistors, schematic"}
    for ax, corner in zip(axes, CORNERS):
        process, vdd, _ = data["corners"][corner]
        colour = COLOURS[corner]
        for kind in ("model", "extracted", "schematic"):
            points = data["temp"][corner][kind]
            temps = [p["temp_c"] for p in points]
            for output in ("isnk1", "isnk2"):
                ax.plot(temps, na([p[output] for p in points]), color=colour, alpha=0.3, lw=0.8,
                        **{**styles[kind], "ms": styles[kind].get("ms", 0) * 0.7})
            ax.plot(temps, na([p["isrc"] for p in points]), color=colour, lw=1.2, label=names[kind],
                    **styles[kind])
        ax.set_title(f"{corner}: {process}, {vdd:g} V", fontsize=8)
        ax.set_xlabel("Temperature (C)", fontsize=8)
        ax.set_xticks([0, 35, 70])
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Output current (nA)", fontsize=8)
    axes[0].legend(fontsize=6, loc="upper center", title="ISRC; sinks lighter", title_fontsize=6)
    fig.suptitle("Output current against temperature at each corner's supply", fontsize=9)
    bottom = footer(fig, data["commit"], [EXTRACTED_RUN + ", circuit.dat and model_grid.dat",
                                          SCHEMATIC_RUN + ", circuit.dat"])
    finish(fig, path, bottom)


def draw_iout_vs_supply(plt, data, path):
    fig = figure(plt)
    ax = fig.subplots()
    for temp in SUPPLY_TEMPS:
        colour = COLOURS[temp]
        model = data["supply"][temp]["model"]
        points = data["supply"][temp]["extracted"]
        for output in ("isnk1", "isnk2"):
            ax.plot([p["vdd_v"] for p in model], na([p[output] for p in model]), color=colour, alpha=0.3, lw=0.8)
            ax.plot([p["vdd_v"] for p in points], na([p[output] for p in points]), "o", color=colour,
                    alpha=0.3, ms=3)
        ax.plot([p["vdd_v"] for p in model], na([p["isrc"] for p in model]), color=colour, lw=1.2,
                label=f"{temp:g} C, model")
        ax.plot([p["vdd_v"] for p in points], na([p["isrc"] for p in points]), "o", color=colour, ms=5,
                label=f"{temp:g} C, transistors")
    ax.set_xlabel("Supply (V)", fontsize=8)
    ax.set_ylabel("Output current (nA)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=3, loc="best", title="ISRC; sinks lighter", title_fontsize=6)
    ax.set_title("Output current against supply at tt: Verilog-A model (lines),\n"
                 "transistors with the drawn leaves extracted (dots)", fontsize=8)
    bottom = footer(fig, data["commit"], [EXTRACTED_RUN.replace("CORNER", "tt") + ", circuit.dat and model_grid.dat"])
    finish(fig, path, bottom)


def draw_mc300_hist(plt, data, path):
    mc = data["mc"]
    fig = figure(plt)
    ax = fig.subplots()
    ax.hist(mc["samples"], bins=30, color="tab:blue", alpha=0.8, edgecolor="white", linewidth=0.5)
    ax.axvline(mc["mean"], color="k", lw=1)
    for k in (-1, 1):
        ax.axvline(mc["mean"] + k * mc["sigma"], color="k", lw=0.8, ls="--")
    ax.text(0.98, 0.95, f"{len(mc['samples'])} samples\nmean {mc['mean']:.3f} nA\n"
                        f"sigma {mc['sigma']:.3f} nA\nsigma/mu {100 * mc['ratio']:.2f}% (limit 3%)",
            transform=ax.transAxes, ha="right", va="top", fontsize=8,
            bbox={"facecolor": "white", "edgecolor": "0.7"})
    ax.set_xlabel("ISRC (nA)", fontsize=8)
    ax.set_ylabel("Samples", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.set_title("Source current over mismatch samples at tt, 1.8 V, 27 C (dashed: mean +- sigma)", fontsize=8)
    stamp = mc["stamp"]
    run_commit = stamp["commit"] + (" with uncommitted changes" if stamp["changed"] else "")
    bottom = footer(fig, data["commit"], [f"{stamp['command']} (make {stamp['target']})",
                                          f"run at commit {run_commit}, {stamp['date']}"])
    finish(fig, path, bottom)


def draw_waves(plt, data, name, path, title, marker, window=None, supply=False):
    """One panel a corner. window (ms) limits the time shown, supply adds VDD on a right-hand axis."""
    fig = figure(plt)
    axes = fig.subplots(3, 1, sharex=True)
    for ax, corner in zip(axes, CORNERS):
        run = data["waves"][name][corner]
        table = run["table"]
        keep = [i for i, t in enumerate(table["time"])
                if window is None or window[0] <= t * 1e3 <= window[1]]
        if len(keep) < 10:
            raise DatasheetError(f"{name} at {corner}: {len(keep)} points in the window {window} ms")
        time_ms = [table["time"][i] * 1e3 for i in keep]
        curves = {output: [table[f"{output}_a"][i] * 1e9 for i in keep] for output in OUTPUTS}
        for output, colour in zip(OUTPUTS, ("tab:blue", "tab:orange", "tab:green")):
            ax.plot(time_ms, curves[output], color=colour, lw=0.9, label=LABELS[output])
        process, vdd, temp = data["corners"][corner]
        if supply:
            right = ax.twinx()
            right.plot(time_ms, [table["vdd_v"][i] for i in keep], color="0.4", lw=0.6)
            # full supply at a third of the height, clear of the 10% band and the labels
            right.set_ylim(0, 3 * vdd)
            right.set_yticks([0, vdd], ["0", f"{vdd:g}"])
            right.set_ylabel("VDD (V)", fontsize=7)
            right.tick_params(labelsize=7)
        final = table["isrc_a"][-1] * 1e9
        ax.axhspan(0.9 * final, 1.1 * final, color="0.85", lw=0)
        peak = max(max(curves[output]) for output in OUTPUTS)
        at = time_ms[max(range(len(time_ms)), key=lambda i: max(curves[output][i] for output in OUTPUTS))]
        ax.text(0.99, 0.9, f"peak {peak:.0f} nA at {at:.2f} ms, off scale" if peak > 2 * final
                else f"peak {peak:.1f} nA", transform=ax.transAxes, ha="right", va="top", fontsize=6.5)
        t90 = run["figures"]["t90_ms"] + marker
        ax.axvline(t90, color="k", lw=0.8, ls="--")
        ax.text(t90, 0.25, f" t90 {run['figures']['t90_ms']:.2f} ms", transform=ax.get_xaxis_transform(),
                fontsize=6.5, va="center")
        if marker:
            ax.axvline(marker, color="0.5", lw=0.8, ls=":")
        ax.set_ylabel(f"{corner}\n(nA)", fontsize=7)
        ax.text(0.99, 0.1, f"{process}, {vdd:g} V, {temp:g} C", transform=ax.transAxes, ha="right", fontsize=6.5)
        ax.tick_params(labelsize=7)
        ax.set_ylim(0, 2 * final)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=3, loc="upper right", bbox_to_anchor=(1, 0.8))
    axes[-1].set_xlabel("Time (ms)", fontsize=8)
    axes[-1].set_xlim(*(window or (0, time_ms[-1])))
    axes[0].set_title(title, fontsize=8)
    bottom = footer(fig, data["commit"], [wave_run(name)])
    finish(fig, path, bottom)


def draw_supply_step(plt, data, path):
    fig = figure(plt)
    axes = fig.subplots(3, 2, sharex="col")
    window = (-0.1, 0.7)
    for row, corner in enumerate(CORNERS):
        run = data["waves"]["step"][corner]
        table = run["table"]
        for col, (edge, name) in enumerate(((STEP_UP, "up"), (STEP_DOWN, "down"))):
            ax = axes[row][col]
            keep = [i for i, t in enumerate(table["time"])
                    if window[0] <= (t - edge) * 1e3 <= window[1]]
            if len(keep) < 10:
                raise DatasheetError(f"step at {corner}: {len(keep)} points around the step {name}")
            time_ms = [(table["time"][i] - edge) * 1e3 for i in keep]
            for output, colour in zip(OUTPUTS, ("tab:blue", "tab:orange", "tab:green")):
                ax.plot(time_ms, [table[f"{output}_a"][i] * 1e9 for i in keep], color=colour, lw=0.9,
                        label=LABELS[output])
            figures = run["figures"]
            excursion, settle = figures[f"{name}_pct"], figures[f"settle_{name}_ms"]
            ax.text(0.98, 0.92, f"worst excursion {excursion:.1f}%, within 1% after {settle:.2f} ms",
                    transform=ax.transAxes, ha="right", va="top", fontsize=6.5)
            ax.axvline(0, color="0.5", lw=0.8, ls=":")
            ax.tick_params(labelsize=7)
            ax.grid(alpha=0.3)
            ax.set_xlim(*window)
            if col == 0:
                _process, _vdd, temp = data["corners"][corner]
                ax.set_ylabel(f"{corner}, {temp:g} C\n(nA)", fontsize=7)
            if row == 0:
                ax.set_title(f"Step {name}, {'1.6 to 1.95' if name == 'up' else '1.95 to 1.6'} V in 1 us",
                             fontsize=8)
            if row == 2:
                ax.set_xlabel(f"Time from the step {name} (ms)", fontsize=8)
    axes[2][1].legend(fontsize=6, ncol=3, loc="lower right")
    bottom = footer(fig, data["commit"], [wave_run("step")])
    finish(fig, path, bottom)


def draw_core_layout(plt, data, path):
    fig = figure(plt)
    ax = fig.subplots()
    gap, x = 15.0, 0.0
    top = max(height for _png, _w, height in data["layout"].values())
    area = 0.0
    for cell in CELLS:
        png, width, height = data["layout"][cell]
        ax.imshow(plt.imread(png), extent=(x, x + width, 0, height), interpolation="antialiased")
        ax.add_patch(plt.Rectangle((x, 0), width, height, fill=False, lw=0.6, color="0.4"))
        ax.text(x + width / 2, height + 3, f"{cell}\n{width:.2f} x {height:.2f} um", ha="center", va="bottom",
                fontsize=7)
        area += width * height
        x += width + gap
    ax.plot([0, 20], [-8, -8], color="k", lw=1.5)
    ax.text(10, -10, "20 um", ha="center", va="top", fontsize=7)
    ax.set_xlim(-5, x - gap + 5)
    ax.set_ylim(-22, top + 22)
    ax.set_aspect("equal")
    ax.axis("off")
    ax.set_title(f"Drawn top, to scale: {area:,.0f} um2 of bounding box", fontsize=8)
    bottom = footer(fig, data["commit"], ["layout/core.py (make layout): build/gds/kaobi.gds, drawn with klayout "
                                          "by the layout step"])
    finish(fig, path, bottom)


def plots(args):
    data = load(args)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    args.out.mkdir(parents=True, exist_ok=True)
    drawers = [
        ("iout_vs_temp.png", draw_iout_vs_temp),
        ("iout_vs_supply.png", draw_iout_vs_supply),
        ("mc300_hist.png", draw_mc300_hist),
        ("startup_10us.png", lambda p, d, f: draw_waves(
            p, d, "startup", f, "Outputs after a 10 us supply ramp (grey: 10% about ISRC's final value; "
            "dashed: t90, every output\nwithin 10% and the injector released)", 0.0)),
        ("startup_1ms.png", lambda p, d, f: draw_waves(
            p, d, "startup_ramp_1m", f, "Outputs after a 1 ms supply ramp (grey: 10% about ISRC's final value; dotted: "
            "end of the ramp;\ndashed: t90, counted from the end of the ramp)", 1.0)),
        ("startup_dip.png", lambda p, d, f: draw_waves(
            p, d, "startup_dip_level_0_dip_hold_1m", f, "Outputs around a 1 ms dip of the supply to 0 V (thin grey: "
            "VDD, right axis; grey band: 10% about\nISRC's final value; dotted: return of the supply; dashed: t90, "
            "counted from the return)",
            DIP_BACK_MS, window=(DIP_START_MS - 0.5, DIP_BACK_MS + 3), supply=True)),
        ("supply_step.png", draw_supply_step),
        ("core_layout.png", draw_core_layout),
    ]
    for name, draw in drawers:
        draw(plt, data, args.out / name)
        plt.close("all")
        print(f"{args.out / name}")


# the layout step, with the klayout module

def render_cell(gds, png, px_per_um):
    """One cell drawn as tools/plot_layout.py draws it, cut exactly to its bounding box."""
    import plot_layout
    view = plot_layout.view_of(gds)
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: the top cell is empty")
    width, height = round(box.width() * px_per_um), round(box.height() * px_per_um)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return box.width(), box.height()


def layout(args):
    missing = [cell for cell in CELLS if not (args.gds / f"{cell}.gds").is_file()]
    if missing:
        raise DatasheetError(f"no GDS of {', '.join(missing)} in {args.gds}: run make layout first")
    args.layout_work.mkdir(parents=True, exist_ok=True)
    cells = {}
    for cell in CELLS:
        width, height = render_cell(args.gds / f"{cell}.gds", args.layout_work / f"{cell}.png", LAYOUT_PX_PER_UM)
        cells[cell] = {"gds": str(args.gds / f"{cell}.gds"), "width_um": width, "height_um": height}
        print(f"{args.layout_work / cell}.png: {width:.2f} x {height:.2f} um")
    (args.layout_work / "cells.json").write_text(json.dumps(cells, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("step", choices=["layout", "plots"])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--model-runs", type=Path, default=ROOT / "build" / "model" / "runs")
    parser.add_argument("--schematic-runs", type=Path, default=ROOT / "build" / "datasheet" / "model_sch")
    parser.add_argument("--waves", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--mc-run", type=Path, default=ROOT / "build" / "mc300")
    parser.add_argument("--mc-stamp", type=Path, default=ROOT / "build" / "mc300.json")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--layout-work", type=Path, default=ROOT / "build" / "datasheet" / "layout")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        layout(args) if args.step == "layout" else plots(args)
    except DatasheetError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
