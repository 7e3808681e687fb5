#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V devices from ngspice, and stack headroom."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}
ROLES = ("diode", "mirror", "cascode", "triode")

TEMP_STEP = 10.0
VDS = 0.9
EARLY_VDS = (0.3, 0.6, 0.9)
VGS_START, VGS_STOP, VGS_STEP = -0.2, 1.8, 0.002
DENSITIES = 10.0 ** np.arange(-11.0, -4.99, 0.25)
WEAK_DENSITY = 1e-8
SUMMARY_CURRENT = 10e-9
MAX_SEGMENT_UM = 20.0
DIFFUSION_UM = 0.29
MIN_ROWS = 10
CHANNEL_FRACTION = 0.98
RUN_TIMEOUT_S = 600

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)|no such (variable|vector)|aborted|timestep too small"
    r"|singular matrix|could not find",
    re.IGNORECASE)


class ConfigError(Exception):
    """A stacks file that cannot be used."""


class NgspiceError(Exception):
    """ngspice is missing, failed, or wrote output that cannot be read."""


# configuration

@dataclass(frozen=True)
class Geometry:
    flavour: str
    w: float
    l: float
    segments: int = 1

    @property
    def w_over_l(self):
        return self.w / self.l

    @property
    def segment_l(self):
        return self.l / self.segments

    @property
    def label(self):
        text = f"{self.flavour} w{self.w:g} l{self.l:g}"
        return text if self.segments == 1 else f"{text}/{self.segments}"


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    geometry: Geometry
    current: float
    vds: float | None = None

    @property
    def density(self):
        return self.current / self.geometry.w_over_l


@dataclass(frozen=True)
class Stack:
    name: str
    devices: tuple


@dataclass
class Config:
    stacks: list
    geometries: list
    headroom_corner: str = "ss"
    headroom_vdd: float = 1.6
    margin: float = 0.05
    tail: dict | None = None

    def device(self, name):
        for stack in self.stacks:
            for device in stack.devices:
                if device.name == name:
                    return device
        raise ConfigError(f"no device named {name!r} in the stacks")


def make_geometry(entry, where):
    try:
        flavour = entry["flavour"]
        w = float(entry["w"])
        l = float(entry["l"])
        segments = int(entry.get("segments", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{where}: needs flavour, w, l ({error})") from None
    if flavour not in FLAVOURS:
        raise ConfigError(f"{where}: flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")
    if w <= 0 or l <= 0 or segments < 1:
        raise ConfigError(f"{where}: w, l and segments must be positive")
    if l / segments > MAX_SEGMENT_UM + 1e-9:
        raise ConfigError(
            f"{where}: segment length {l / segments:g} um exceeds {MAX_SEGMENT_UM:g} um, "
            "split it into more segments")
    return Geometry(flavour, w, l, segments)


def load_config(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: stacks file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    stacks = []
    geometries = []
    for index, entry in enumerate(data.get("stack", [])):
        name = entry.get("name", f"stack{index}")
        devices = []
        for position, item in enumerate(entry.get("devices", [])):
            where = f"{path}: stack {name}, device {position}"
            geometry = make_geometry(item, where)
            role = item.get("role")
            if role not in ROLES:
                raise ConfigError(f"{where}: role {role!r} is not one of {', '.join(ROLES)}")
            try:
                current = float(item["current"])
            except (KeyError, TypeError, ValueError):
                raise ConfigError(f"{where}: needs a current in A") from None
            if current <= 0:
                raise ConfigError(f"{where}: current must be positive")
            vds = item.get("vds")
            if role == "triode" and vds is None:
                raise ConfigError(f"{where}: a triode device needs vds")
            devices.append(Device(item.get("name", f"M{position}"), role, geometry, current,
                                  None if vds is None else float(vds)))
            geometries.append(geometry)
        if not devices:
            raise ConfigError(f"{path}: stack {name} has no devices")
        stacks.append(Stack(name, tuple(devices)))

    for position, item in enumerate(data.get("tables", {}).get("extra", [])):
        geometries.append(make_geometry(item, f"{path}: tables extra {position}"))

    unique = list(dict.fromkeys(geometries))
    if not unique:
        raise ConfigError(f"{path}: no geometry to tabulate")

    headroom = data.get("headroom", {})
    config = Config(
        stacks=stacks,
        geometries=unique,
        headroom_corner=headroom.get("corner", "ss"),
        headroom_vdd=float(headroom.get("vdd", 1.6)),
        margin=float(headroom.get("margin", 0.05)),
        tail=data.get("tail"),
    )
    if config.headroom_corner not in CORNERS:
        raise ConfigError(f"{path}: headroom corner {config.headroom_corner!r} is not run")
    if config.tail:
        for key in ("diode", "pair", "device"):
            if key in config.tail:
                config.device(config.tail[key])
    return config


# device measures

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def gm_over_id(vgs, current):
    """gm/ID as the derivative of ln(ID) against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("gm/ID needs a positive current")
    return np.gradient(np.log(current), vgs)


def slope_factor(gm_id, temp_c):
    """eta = 1/(UT gm/ID); the subthreshold slope factor in weak inversion."""
    return 1.0 / (thermal_voltage(temp_c) * np.asarray(gm_id, dtype=float))


def early_voltage(vds, current):
    """ID/gds, with gds the least-squares slope of ID over the VDS points and
    ID the fitted value at their mean."""
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    if vds.size < 2 or vds.shape != current.shape:
        raise ValueError("Early voltage needs two or more (VDS, ID) points")
    slope = np.polyfit(vds, current, 1)[0]
    if slope <= 0:
        return math.inf
    return float(current.mean() / slope)


def saturation_voltage(gm_id, eta, temp_c):
    """VDsat = 2 UT + 2/(eta gm/ID), the EKV interpolation that gives 4 UT in
    weak inversion and (VGS - VT)/eta in strong inversion."""
    return 2.0 * thermal_voltage(temp_c) + 2.0 / (eta * gm_id)


def rising_part(vgs, current):
    """The part of the sweep above the last point where ID stops rising."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    falls = np.nonzero((np.diff(current) <= 0) | (current[1:] <= 0))[0]
    start = falls[-1] + 1 if falls.size else 0
    return vgs[start:], current[start:]


def channel_part(vgs, current):
    """The rising part of the sweep without its leakage floor.

    A channel's gm/ID only falls as its current grows, so points below the
    gm/ID peak where gm/ID has dropped under CHANNEL_FRACTION of the peak
    are taken as junction or gate leakage and cut off.
    """
    vgs, current = rising_part(vgs, current)
    if vgs.size < 3:
        return vgs, current
    ratio = gm_over_id(vgs, current)
    peak = int(np.argmax(ratio))
    low = np.nonzero(ratio[:peak] < CHANNEL_FRACTION * ratio[peak])[0]
    start = low[-1] + 1 if low.size else 0
    return vgs[start:], current[start:]


def vgs_at_current(vgs, current, target):
    """VGS at which the sweep carries target, NaN outside its channel part."""
    vgs, current = channel_part(vgs, current)
    if vgs.size < 2 or not current[0] <= target <= current[-1]:
        return math.nan
    return float(np.interp(math.log(target), np.log(current), vgs))


def dvgs_dt(vgs, current_cold, current_hot, temp_cold, temp_hot, target):
    """dVGS/dT at constant ID, from two temperatures."""
    cold = vgs_at_current(vgs, current_cold, target)
    hot = vgs_at_current(vgs, current_hot, target)
    return (hot - cold) / (temp_hot - temp_cold)


@dataclass
class Curves:
    """One geometry at one corner: ID against VGS at each VDS and at the
    temperatures either side."""
    geometry: Geometry
    corner: str
    temp: float
    vgs: np.ndarray
    by_vds: dict
    cold: np.ndarray
    hot: np.ndarray
    temp_cold: float
    temp_hot: float

    def point(self, current):
        main = self.by_vds[VDS]
        vgs = vgs_at_current(self.vgs, main, current)
        if math.isnan(vgs):
            return None
        gm_id = float(np.interp(vgs, self.vgs, gm_over_id(self.vgs, np.maximum(main, 1e-30))))
        currents = [math.exp(np.interp(vgs, self.vgs, np.log(np.maximum(self.by_vds[v], 1e-30))))
                    for v in EARLY_VDS]
        return {
            "current": current,
            "density": current / self.geometry.w_over_l,
            "vgs": vgs,
            "gm_id": gm_id,
            "eta": float(slope_factor(gm_id, self.temp)),
            "va": early_voltage(EARLY_VDS, currents),
            "dvgs_dt": dvgs_dt(self.vgs, self.cold, self.hot, self.temp_cold, self.temp_hot,
                               current),
        }

    def rows(self):
        points = [self.point(d * self.geometry.w_over_l) for d in DENSITIES]
        return [p for p in points if p is not None]

    def weak_eta(self):
        """Smallest slope factor at densities up to WEAK_DENSITY."""
        etas = [p["eta"] for p in self.rows() if p["density"] <= WEAK_DENSITY * 1.0001]
        if not etas:
            raise NgspiceError(f"{self.geometry.label} at {self.corner}: no weak-inversion point")
        return min(etas)


# ngspice

def default_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def sweep_points():
    return int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1


def corner_temps(corner):
    temp = CORNERS[corner]
    return temp, temp - TEMP_STEP, temp + TEMP_STEP


def output_names():
    names = {v: f"vds_{v:.1f}".replace(".", "p") + ".dat" for v in EARLY_VDS}
    return names, "cold.dat", "hot.dat"


def write_deck(flavour, corner, geometries, library):
    pfet = flavour.startswith("pfet")
    temp, cold, hot = corner_temps(corner)
    lines = [
        f"* gm/ID sweep of sky130_fd_pr__{flavour} at {corner}",
        f".lib {library} {corner}",
        ".option gmin=1e-15",
    ]

    # pfet sources are turned round so every sweep value is a magnitude
    if pfet:
        lines += ["Vg 0 g dc 0", f"Vd 0 d dc {VDS}"]
    else:
        lines += ["Vg g 0 dc 0", f"Vd d 0 dc {VDS}"]

    for index, geometry in enumerate(geometries):
        top = f"d{index}"
        lines.append(f"* {geometry.label}")
        lines.append(f"Vs{index} {top} d 0" if pfet else f"Vs{index} d {top} 0")
        area = geometry.w * DIFFUSION_UM
        perimeter = 2 * (geometry.w + DIFFUSION_UM)
        for segment in range(geometry.segments):
            drain = top if segment == 0 else f"n{index}_{segment}"
            source = "0" if segment == geometry.segments - 1 else f"n{index}_{segment + 1}"
            lines.append(
                f"X{index}_{segment} {drain} g {source} 0 sky130_fd_pr__{flavour} "
                f"w={geometry.w:g} l={geometry.segment_l:.6g} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    vectors = " ".join(f"i(vs{index})" for index in range(len(geometries)))
    sweep = f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}"
    by_vds, cold_file, hot_file = output_names()
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"option temp={temp:g}"]
    for vds in EARLY_VDS:
        control += [f"alter vd dc={vds}", sweep, f"wrdata {by_vds[vds]} {vectors}"]
    control += [f"alter vd dc={VDS}",
                f"option temp={cold:g}", sweep, f"wrdata {cold_file} {vectors}",
                f"option temp={hot:g}", sweep, f"wrdata {hot_file} {vectors}",
                "quit", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def read_wrdata(path, columns):
    """Read a wrdata file with a header of vector names and a single scale.

    Returns an array shaped (points, 1 + columns). Raises NgspiceError on a
    missing, empty or garbled file or on a wrong number of columns.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NgspiceError(f"{path}: ngspice output not found") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise NgspiceError(f"{path}: ngspice output is empty")
    header = lines[0].split()
    if len(header) != columns + 1 or any(_is_number(name) for name in header):
        raise NgspiceError(
            f"{path}: header {lines[0].strip()!r} does not name {columns} vectors and a scale")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise NgspiceError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(values) != columns + 1 or not all(math.isfinite(v) for v in values):
            raise NgspiceError(f"{path}:{number}: bad row {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise NgspiceError(f"{path}: ngspice output holds no data")
    return np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_log(log, path):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise NgspiceError(f"{path}: ngspice reported {line.strip()!r}")


def run_corner(ngspice, flavour, corner, geometries, library, work):
    folder = Path(work) / f"{flavour}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "sweep.cir"
    deck.write_text(write_deck(flavour, corner, geometries, library))
    by_vds, cold_file, hot_file = output_names()
    for name in [*by_vds.values(), cold_file, hot_file]:
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {result.returncode}, "
                           f"see {folder / 'ngspice.log'}")
    check_log(log, folder / "ngspice.log")

    points = sweep_points()
    columns = len(geometries)

    def load(name):
        data = read_wrdata(folder / name, columns)
        if data.shape[0] != points:
            raise NgspiceError(f"{folder / name}: {data.shape[0]} points where {points} "
                               "were swept")
        return data

    data_by_vds = {v: load(name) for v, name in by_vds.items()}
    cold = load(cold_file)
    hot = load(hot_file)
    vgs = data_by_vds[VDS][:, 0]
    temp, temp_cold, temp_hot = corner_temps(corner)

    curves = {}
    for index, geometry in enumerate(geometries):
        curve = Curves(geometry, corner, temp, vgs,
                       {v: d[:, index + 1] for v, d in data_by_vds.items()},
                       cold[:, index + 1], hot[:, index + 1], temp_cold, temp_hot)
        if len(curve.rows()) < MIN_ROWS:
            raise NgspiceError(f"{geometry.label} at {corner}: fewer than {MIN_ROWS} table rows, "
                               f"see {folder}")
        curves[geometry] = curve
    return curves


# tables

COLUMNS = ("w_um", "l_um", "segments", "id_per_sq_a", "id_a", "vgs_v", "gm_id_per_v", "eta",
           "va_v", "dvgs_dt_mv_per_k")


def table_text(flavour, corner, curves):
    temp, cold, hot = corner_temps(corner)
    sign = "magnitudes, " if flavour.startswith("pfet") else ""
    lines = [
        "# generated by tools/gmid_tables.py, do not edit by hand",
        f"# sky130_fd_pr__{flavour}, corner {corner}, {temp:g} C, {sign}vds {VDS} V, "
        f"body on source; gm_id = dln(id)/dvgs, eta = 1/(ut gm_id), "
        f"va = id/gds over vds {EARLY_VDS[0]} to {EARLY_VDS[-1]} V, "
        f"dvgs_dt at constant id from {cold:g} to {hot:g} C",
        ",".join(COLUMNS),
    ]
    count = 0
    for geometry, curve in curves.items():
        for p in curve.rows():
            lines.append(
                f"{geometry.w:g},{geometry.l:g},{geometry.segments},{p['density']:.4g},"
                f"{p['current']:.4g},{p['vgs']:.5f},{p['gm_id']:.4g},{p['eta']:.4g},"
                f"{p['va']:.4g},{p['dvgs_dt'] * 1e3:.4g}")
            count += 1
    if count == 0:
        raise NgspiceError(f"{flavour} at {corner}: no table rows")
    return "\n".join(lines) + "\n"


def write_table(folder, flavour, corner, curves):
    path = Path(folder) / f"gmid_{flavour}_{corner}.csv"
    text = table_text(flavour, corner, curves)
    staging = path.with_suffix(".tmp")
    staging.write_text(text)
    staging.replace(path)
    return path


# reports

def print_summary(results, out=None):
    out = out or sys.stdout
    print(f"\nat {SUMMARY_CURRENT * 1e9:g} nA, |vds| {VDS} V", file=out)
    print(f"  {'device':<30}{'corner':<7}{'A/sq':>9}{'vgs V':>8}{'gm/id':>7}{'eta':>6}"
          f"{'va V':>7}{'dvgs/dT':>9}{'eta wi':>8}", file=out)
    for (flavour, corner), curves in results.items():
        for geometry, curve in curves.items():
            p = curve.point(SUMMARY_CURRENT)
            if p is None:
                print(f"  {geometry.label:<30}{corner:<7} outside the sweep", file=out)
                continue
            print(f"  {geometry.label:<30}{corner:<7}{p['density']:>9.2e}{p['vgs']:>8.3f}"
                  f"{p['gm_id']:>7.1f}{p['eta']:>6.2f}{p['va']:>7.1f}"
                  f"{p['dvgs_dt'] * 1e3:>+9.2f}{curve.weak_eta():>8.2f}", file=out)
    print("  dvgs/dT in mV/K at constant current; eta wi is the smallest eta up to "
          f"{WEAK_DENSITY:g} A/sq", file=out)


def device_need(device, curve, margin):
    """Voltage a device takes out of its stack, and the rule that gave it."""
    if device.vds is not None:
        return device.vds, "given vds", None
    p = curve.point(device.current)
    if p is None:
        raise NgspiceError(f"{device.name}: {device.current:g} A is outside the "
                           f"{curve.geometry.label} sweep")
    if device.role == "diode":
        return p["vgs"], "vgs", p
    vdsat = saturation_voltage(p["gm_id"], curve.weak_eta(), curve.temp)
    return vdsat + margin, f"vdsat {vdsat * 1e3:.0f} mV + margin", p


def headroom_report(config, results, out=None):
    out = out or sys.stdout
    corner = config.headroom_corner
    temp = CORNERS[corner]
    flagged = []
    print(f"\nheadroom at {corner}, {temp:g} C, VDD {config.headroom_vdd:g} V", file=out)
    print(f"  diode: VGS at its current; mirror and cascode: VDsat = 2 UT + 2/(eta gm/ID), "
          f"4 UT = {4 * thermal_voltage(temp) * 1e3:.0f} mV in weak inversion, "
          f"plus {config.margin * 1e3:.0f} mV", file=out)
    for stack in config.stacks:
        print(f"  {stack.name}", file=out)
        total = 0.0
        for device in stack.devices:
            curve = results[(device.geometry.flavour, corner)][device.geometry]
            need, rule, p = device_need(device, curve, config.margin)
            total += need
            gm_id = f"{p['gm_id']:5.1f}" if p else "    -"
            print(f"    {device.name:<9}{device.role:<8}{device.geometry.label:<30}"
                  f"{device.current * 1e9:5.1f} nA  gm/id {gm_id}  "
                  f"{need * 1e3:6.0f} mV  {rule}", file=out)
        left = config.headroom_vdd - total
        mark = "" if left >= 0 else "  NEGATIVE"
        if left < 0:
            flagged.append(stack.name)
        print(f"    {'sum':<9}{total * 1e3:.0f} mV, left {left * 1e3:.0f} mV{mark}", file=out)

    tail = config.tail
    if tail and "diode" in tail and "pair" in tail:
        diode = config.device(tail["diode"])
        pair = config.device(tail["pair"])
        ratio = diode.density / pair.density
        ut = thermal_voltage(temp)
        print(f"\n  {diode.name}/{pair.name} current-density ratio {ratio:.1f} "
              f"({diode.density:.3g} / {pair.density:.3g} A/sq), "
              f"plan minimum {tail.get('min_ratio', 0):g}"
              f"{'  LOW' if ratio < tail.get('min_ratio', 0) else ''}", file=out)
        print(f"  tail node UT ln(ratio) = {ut * math.log(ratio) * 1e3:.0f} mV at {temp:g} C",
              file=out)
        diode_curve = results[(diode.geometry.flavour, corner)][diode.geometry]
        pair_curve = results[(pair.geometry.flavour, corner)][pair.geometry]
        p_diode = diode_curve.point(diode.current)
        p_pair = pair_curve.point(pair.current)
        if p_diode and p_pair:
            estimate = (p_diode["vgs"] - p_pair["vgs"]) / p_pair["eta"]
            print(f"  tail node from the tables (VGS {diode.name} - VGS {pair.name})/eta "
                  f"{pair.name} = ({p_diode['vgs'] * 1e3:.0f} - {p_pair['vgs'] * 1e3:.0f} mV)"
                  f"/{p_pair['eta']:.2f} = {estimate * 1e3:.0f} mV", file=out)
        if "device" in tail:
            sink = config.device(tail["device"])
            curve = results[(sink.geometry.flavour, corner)][sink.geometry]
            p = curve.point(sink.current)
            vdsat = saturation_voltage(p["gm_id"], curve.weak_eta(), temp)
            print(f"  {sink.name} needs VDsat {vdsat * 1e3:.0f} mV "
                  f"({(vdsat + config.margin) * 1e3:.0f} mV with margin)", file=out)
    if flagged:
        print(f"\n  negative headroom: {', '.join(flagged)}", file=out)
    return flagged


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables and stack headroom by ngspice")
    parser.add_argument("--stacks", default=ROOT / "tools" / "stacks.toml", type=Path)
    parser.add_argument("--out", default=ROOT / "tables", type=Path, help="table folder")
    parser.add_argument("--work", type=Path, help="run folder (default: a new temporary one)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=list(FLAVOURS))
    parser.add_argument("--lib", type=Path, default=None, help="combined sky130.lib.spice")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        config = load_config(args.stacks)
    except ConfigError as error:
        print(f"gmid_tables.py: {error}", file=sys.stderr)
        return 2

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("gmid_tables.py: ngspice not found on PATH", file=sys.stderr)
        return 2
    library = args.lib or default_library()
    if not Path(library).is_file():
        print(f"gmid_tables.py: {library}: model library not found (set PDK_ROOT or --lib)",
              file=sys.stderr)
        return 2
    work = args.work or Path(tempfile.mkdtemp(prefix="gmid_tables_"))

    jobs = []
    for flavour in args.flavours:
        geometries = [g for g in config.geometries if g.flavour == flavour]
        if not geometries:
            print(f"{flavour}: no geometry in {args.stacks}, not run")
            continue
        for corner in args.corners:
            jobs.append((flavour, corner, geometries))
    if not jobs:
        print("gmid_tables.py: nothing to run", file=sys.stderr)
        return 2

    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {(f, c): pool.submit(run_corner, ngspice, f, c, g, library, work)
                   for f, c, g in jobs}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (NgspiceError, ValueError, OSError) as error:
                failures.append(f"{key[0]} {key[1]}: {error}")
    if failures:
        for failure in failures:
            print(f"gmid_tables.py: {failure}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for (flavour, corner), curves in results.items():
        path = write_table(args.out, flavour, corner, curves)
        print(f"wrote {path} ({path.stat().st_size} bytes)")

    print_summary(results)

    needed = {(d.geometry.flavour, config.headroom_corner)
              for s in config.stacks for d in s.devices}
    if config.stacks and needed <= results.keys():
        try:
            headroom_report(config, results)
        except NgspiceError as error:
            print(f"gmid_tables.py: {error}", file=sys.stderr)
            return 1
    else:
        print(f"\nheadroom not reported: it needs every stack flavour at "
              f"{config.headroom_corner}")
    print(f"\nrun folder {work}, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
