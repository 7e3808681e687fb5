#!/usr/bin/env python3
"""Error budget of the KAOBI current reference and the temperature-sweep measures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

NOMINAL_NA = 10.0

# specification limits
SPEC_SPREAD_PCT = 15.0
SPEC_TC_PPM = 500.0
SPEC_TEMP_RANGE_C = (0.0, 70.0)
SPEC_MISMATCH_PCT = 3.0
SPEC_LINE_PCT_PER_V = 1.0
SPEC_VDD_RANGE_V = (1.6, 1.95)
SPEC_POWER_NW = 250.0
SPEC_VDD_NOMINAL_V = 1.8

# locked rows that together hold the specification's spread
TYPICAL_PCT = 2.0
ACCURACY_PCT = 12.5

MISMATCH_LINES_PCT = [
    ("oguey_bias", "Oguey bias ratio, Ibias passed one to one", 1.2),
    ("ctat_gen", "pfet copy of Ibias into Md", 0.5),
    ("ctat_pair", "CTAT offset VGG", 1.0),
    ("ref_mos", "Md against Mref", 0.6),
    ("ptat_core", "M21:M22 ratio and the core pfet pair, n = 4", 0.6),
    ("mirror_bank", "core-to-bank copy and the bank pfet source", 0.7),
]
MISMATCH_SAMPLES = 30
SINK_MISMATCH_PCT = 0.5
SINK_MISMATCH_LIMIT_PCT = 1.0

TEMPERATURE_LINES_PPM = [
    ("design", "first-order residual", 250.0),
    ("design", "curvature", 100.0),
    ("design", "leakage", 50.0),
    ("margin", "margin at every corner", 100.0),
]

LINE_LINES_PCT_PER_V = [
    ("oguey_bias", "Oguey bias", 0.25),
    ("ctat_gen", "CTAT generator", 0.2),
    ("ptat_core", "PTAT core", 0.15),
    ("mirror_bank", "mirror bank", 0.1),
]

CURRENT_LINES_NA = [
    ("oguey_bias", "Oguey pair, two branches", 20.0),
    ("oguey_bias", "gate drive and cascode biases", 12.0),
    ("ctat_gen", "copy into Md and tail", 20.0),
    ("ptat_core", "M21, M22 and the bank copy", 30.0),
    ("mirror_bank", "sourced output", 10.0),
    ("mirror_bank", "internal diodes", 10.0),
    ("startup", "always-on chain, its copy and the sense copy", 1.8),
]


class SweepError(Exception):
    """A sweep file that is missing, empty or cannot be read."""


# budget arithmetic

def root_sum_square(values):
    return math.sqrt(sum(v * v for v in values))


def temperature_spread_pct(tc_ppm, temp_range=SPEC_TEMP_RANGE_C):
    return tc_ppm * 1e-6 * (temp_range[1] - temp_range[0]) * 100.0


def supply_spread_pct(line_pct_per_v, vdd_range=SPEC_VDD_RANGE_V):
    return line_pct_per_v * (vdd_range[1] - vdd_range[0])


def sample_sigma_spread(samples):
    """Relative standard error of a sigma estimated from this many samples."""
    return 1.0 / math.sqrt(2.0 * (samples - 1))


def accuracy_split(tc_ppm, line_pct_per_v):
    """Split the per-point accuracy row among its systematic terms.

    A point differs from 10 nA by the typical offset, the corner shift, the
    temperature spread and the supply spread, added linearly because none of
    them is random. The process corners get what the others leave.
    """
    typical = TYPICAL_PCT
    temperature = temperature_spread_pct(tc_ppm)
    supply = supply_spread_pct(line_pct_per_v)
    process = ACCURACY_PCT - typical - temperature - supply
    return {
        "typical": typical,
        "temperature": temperature,
        "supply": supply,
        "process": process,
    }


def spread_bounds():
    """Worst ratio of any point to the typical that the two locked rows allow."""
    high = (1 + ACCURACY_PCT / 100) / (1 - TYPICAL_PCT / 100)
    low = (1 - ACCURACY_PCT / 100) / (1 + TYPICAL_PCT / 100)
    return (high - 1) * 100, (1 - low) * 100


# sweep measures

def box_tc_ppm(temps, currents):
    """Box-method temperature coefficient in ppm/C, always a magnitude.

    The spread is normalised to the mean current of the sweep, not to the
    27 C value, so the figure does not depend on which temperatures were run.
    """
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps.shape != currents.shape or temps.ndim != 1:
        raise ValueError("temperatures and currents must be equal-length 1-D sequences")
    if temps.size < 2:
        raise ValueError("a box coefficient needs at least two temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(currents))):
        raise ValueError("sweep holds a non-finite value")
    span = temps.max() - temps.min()
    if span <= 0:
        raise ValueError("sweep covers no temperature range")
    mean = currents.mean()
    if mean == 0:
        raise ValueError("mean current is zero")
    return float((currents.max() - currents.min()) / abs(mean) / span * 1e6)


def slope_ppm(temps, currents):
    """Least-squares slope normalised to the mean current, in ppm/C, signed."""
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps.shape != currents.shape or temps.size < 2:
        raise ValueError("temperatures and currents must be equal-length, two or more")
    if np.ptp(temps) <= 0:
        raise ValueError("sweep covers no temperature range")
    slope = np.polyfit(temps, currents, 1)[0]
    return float(slope / abs(currents.mean()) * 1e6)


def worst_index(values, reference=0.0):
    """Index of the entry farthest from the reference; the first one on a tie."""
    values = [float(v) for v in values]
    if not values:
        raise ValueError("no values to pick from")
    if any(math.isnan(v) for v in values):
        raise ValueError("cannot pick the worst among NaN values")
    deviations = [abs(v - reference) for v in values]
    return deviations.index(max(deviations))


def worst(values, reference=0.0):
    """Entry with the largest magnitude deviation from the reference."""
    values = list(values)
    return values[worst_index(values, reference)]


def _split(line):
    if "," in line:
        return [field.strip() for field in line.split(",")]
    return line.split()


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path):
    """Read a sweep: temperature in the first column, one output a column after.

    Lines starting with '#' and blank lines are skipped. A first line of
    names only is taken as the header. Returns (names, temps, currents) with
    currents shaped (rows, outputs).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path}: sweep file not found") from None
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep file ({error.strerror})") from None

    names = None
    rows = []
    width = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = _split(line)
        if names is None and not rows and not any(_is_number(f) for f in fields):
            names = fields
            width = len(fields)
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot parse line {raw!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}:{number}: non-finite value in line {raw!r}")
        if width is None:
            width = len(values)
        if len(values) != width:
            raise SweepError(
                f"{path}:{number}: {len(values)} columns where {width} were expected")
        rows.append(values)

    if not rows:
        raise SweepError(f"{path}: sweep file holds no data")
    if width < 2:
        raise SweepError(f"{path}: a sweep needs a temperature and at least one current column")
    if len(rows) < 2:
        raise SweepError(f"{path}: a sweep needs at least two temperatures")
    if names is None:
        names = ["temp"] + [f"out{k}" for k in range(1, width)]
    data = np.array(rows)
    return names[1:], data[:, 0], data[:, 1:]


# report

def print_budget(out=None):
    out = out or sys.stdout

    def line(text=""):
        print(text, file=out)

    line("KAOBI error budget (output 10 nA)")
    line()

    tc_total = sum(v for _, _, v in TEMPERATURE_LINES_PPM)
    line_total = sum(v for _, _, v in LINE_LINES_PCT_PER_V)
    high, low = spread_bounds()

    line(f"accuracy: every point within {ACCURACY_PCT:g}% of 10 nA, typical within {TYPICAL_PCT:g}%")
    line(f"  together: +{high:.1f}% / -{low:.1f}% of the typical, "
         f"specification {SPEC_SPREAD_PCT:g}%")
    at_limit = accuracy_split(SPEC_TC_PPM, SPEC_LINE_PCT_PER_V)
    planned = accuracy_split(tc_total, line_total)
    line(f"  {'term':<14}{'at limits %':>12}{'planned %':>12}")
    for term in ("typical", "temperature", "supply", "process"):
        line(f"  {term:<14}{at_limit[term]:>12.2f}{planned[term]:>12.2f}")
    line(f"  {'sum':<14}{sum(at_limit.values()):>12.2f}{sum(planned.values()):>12.2f}")
    line("  process is the corner shift of the 27 C, 1.8 V value that is left; "
         "mismatch is held by its own row")
    line()

    rss = root_sum_square(v for _, _, v in MISMATCH_LINES_PCT)
    spread = sample_sigma_spread(MISMATCH_SAMPLES)
    line(f"mismatch sigma/mu at 27 C (limit {SPEC_MISMATCH_PCT:g}%)")
    for block, about, value in MISMATCH_LINES_PCT:
        line(f"  {block:<12}{value:>6.2f}%  {about}")
    line(f"  {'rss':<12}{rss:>6.2f}%  {_verdict(rss, SPEC_MISMATCH_PCT)}")
    line(f"  a {MISMATCH_SAMPLES}-sample sigma spreads {spread * 100:.0f}%: "
         f"{rss * (1 + spread):.2f}% at one standard error")
    line(f"  sink to sink {SINK_MISMATCH_PCT:g}% "
         f"(limit {SINK_MISMATCH_LIMIT_PCT:g}%) {_verdict(SINK_MISMATCH_PCT, SINK_MISMATCH_LIMIT_PCT)}")
    line()

    line(f"temperature, box over {SPEC_TEMP_RANGE_C[0]:g} to {SPEC_TEMP_RANGE_C[1]:g} C "
         f"(limit {SPEC_TC_PPM:g} ppm/C = {temperature_spread_pct(SPEC_TC_PPM):.2f}%)")
    for kind, about, value in TEMPERATURE_LINES_PPM:
        line(f"  {kind:<12}{value:>6.0f} ppm/C  {about} "
             f"({temperature_spread_pct(value):.2f}%)")
    line(f"  {'sum':<12}{tc_total:>6.0f} ppm/C  {_verdict(tc_total, SPEC_TC_PPM)}")
    line()

    line(f"supply, {SPEC_VDD_RANGE_V[0]:g} to {SPEC_VDD_RANGE_V[1]:g} V "
         f"(limit {SPEC_LINE_PCT_PER_V:g} %/V = {supply_spread_pct(SPEC_LINE_PCT_PER_V):.2f}%)")
    for block, about, value in LINE_LINES_PCT_PER_V:
        line(f"  {block:<12}{value:>6.2f} %/V  {about}")
    line(f"  {'sum':<12}{line_total:>6.2f} %/V  {_verdict(line_total, SPEC_LINE_PCT_PER_V)}")
    line()

    current = sum(v for _, _, v in CURRENT_LINES_NA)
    current_limit = SPEC_POWER_NW / SPEC_VDD_NOMINAL_V
    line(f"supply current at tt, {SPEC_VDD_NOMINAL_V:g} V, 27 C "
         f"(limit {SPEC_POWER_NW:g} nW = {current_limit:.0f} nA)")
    for block, about, value in CURRENT_LINES_NA:
        line(f"  {block:<12}{value:>6.1f} nA  {about}")
    line(f"  {'sum':<12}{current:>6.1f} nA  {current * SPEC_VDD_NOMINAL_V:.0f} nW, "
         f"{(1 - current / current_limit) * 100:.0f}% left for corners  "
         f"{_verdict(current, current_limit)}")


def _verdict(value, limit):
    return "within" if value <= limit else "OVER"


def print_sweep(path, out=None):
    out = out or sys.stdout
    names, temps, currents = read_sweep(path)
    figures = []
    print(f"{path}: {len(temps)} points, {temps.min():g} to {temps.max():g} C", file=out)
    print(f"  {'output':<14}{'tc_ppm':>10}{'slope_ppm':>12}", file=out)
    for column, name in enumerate(names):
        try:
            tc = box_tc_ppm(temps, currents[:, column])
            slope = slope_ppm(temps, currents[:, column])
        except ValueError as error:
            raise SweepError(f"{path}: column {name}: {error}") from None
        figures.append(tc)
        print(f"  {name:<14}{tc:>10.1f}{slope:>+12.1f}", file=out)
    index = worst_index(figures)
    print(f"  worst {names[index]} {figures[index]:.1f} ppm/C", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="KAOBI error budget and sweep measures")
    parser.add_argument("--sweep", metavar="FILE",
                        help="CSV of temperature and output currents; prints box tc of each")
    args = parser.parse_args(argv)

    if args.sweep is None:
        print_budget()
        return 0
    try:
        print_sweep(args.sweep)
    except SweepError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
