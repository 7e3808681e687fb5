#!/usr/bin/env python3
"""Record of a long mismatch run of the iout testbench at one corner, as reStructuredText."""

import argparse
import csv
import datetime
import json
import math
import re
import shlex
import sys
import time
from pathlib import Path

import mismatch_breakdown as breakdown

BENCH = "iout"
OUTPUTS = [("ISRC", "iout_na"), ("ISNK1", "isnk1_na"), ("ISNK2", "isnk2_na")]
SINK_DIFF = "sink_diff_pct"

MISMATCH_LIMIT_PCT = 3.0
MISMATCH_STRETCH_PCT = 1.5
SINK_LIMIT_PCT = 1.0

# corners of the sign-off configuration, as the page names them
CORNERS = {"tt": "tt, 1.8 V and 27 C", "ss_cold": "ss, 1.6 V and 0 C", "ff_hot": "ff, 1.95 V and 70 C"}


class SummaryError(Exception):
    pass


# folders whose changes alter a simulation
SOURCES = ["spice", "benches", "signoff"]


def git_text(*args):
    try:
        return breakdown.git_text(*args)
    except breakdown.BreakdownError as error:
        raise SummaryError(str(error)) from None


def write_stamp(path, command, make_target):
    """Command, time and commit of a run, taken before it starts."""
    changed = [line[3:] for line in git_text("status", "--porcelain", "--", *SOURCES).splitlines() if line.strip()]
    stamp = {
        "command": " ".join(shlex.quote(word) for word in command),
        "target": make_target,
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "started": time.time(),
        "commit": git_text("rev-parse", "--short", "HEAD"),
        "changed": changed,
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(stamp, indent=1) + "\n")


def read_stamp(path):
    try:
        stamp = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SummaryError(f"stamp {path} unreadable: {error}") from None
    for key in ("command", "target", "date", "started", "commit", "changed"):
        if key not in stamp:
            raise SummaryError(f"stamp {path} has no {key}")
    return stamp


def parse_printed(text, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    try:
        return breakdown.parse_printed(text, names)
    except breakdown.BreakdownError as error:
        raise SummaryError(str(error)) from None


def read_rows(values_csv):
    """Row figures of a signoff sim values.csv, by row name."""
    path = Path(values_csv)
    if not path.exists():
        raise SummaryError(f"missing {path}")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SummaryError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}: value of {line.get('row')} unreadable: {line.get('value')!r}") from None
            rows.setdefault(line["row"], []).append((line["where"] or "", value))
    return rows


def sampled_row(rows, name):
    """The one figure of a row over samples, and the sample count it states."""
    entries = rows.get(name, [])
    if len(entries) != 1:
        raise SummaryError(f"row {name} has {len(entries)} figures, one expected")
    where, value = entries[0]
    match = re.search(r"of (\d+) samples", where)
    if not match:
        raise SummaryError(f"row {name} is not over samples ({where})")
    return value, int(match.group(1))


def read_samples(run, count, corner="tt"):
    """Printed figures of every sample of the iout testbench."""
    folder = Path(run) / "spec" / BENCH
    names = [name for _port, name in OUTPUTS] + [SINK_DIFF]
    samples = []
    for index in range(1, count + 1):
        log = folder / f"{corner}_sample_{index}" / "run.log"
        if not log.exists():
            raise SummaryError(f"missing {log}")
        try:
            samples.append(parse_printed(log.read_text(), names))
        except SummaryError as error:
            raise SummaryError(f"{error} in {log}") from None
    extra = folder / f"{corner}_sample_{count + 1}"
    if extra.exists():
        raise SummaryError(f"{extra} lies beyond the {count} samples that the rows state")
    return samples


def mean_sigma(values):
    if len(values) < 2:
        raise SummaryError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def netlist_kinds(run):
    """Blocks that a signoff sim run took from schematics and from extracted layouts."""
    files = sorted((Path(run) / "netlists").glob("*.spice"))
    if not files:
        raise SummaryError(f"no netlists in {Path(run) / 'netlists'}")
    schematic = [path.name[:-len(".schematic.spice")] for path in files if path.name.endswith(".schematic.spice")]
    extracted = [path.name[:-len(".spice")] for path in files if not path.name.endswith(".schematic.spice")]
    return schematic, extracted


def block_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def summarize(run, corner="tt"):
    if corner not in CORNERS:
        raise SummaryError(f"unknown corner {corner}, one of {', '.join(CORNERS)}")
    schematic, extracted = netlist_kinds(run)
    rows = read_rows(Path(run) / "spec" / "values.csv")
    source, count = sampled_row(rows, "mismatch")
    sink_sigma, sink_count = sampled_row(rows, "sink_mismatch")
    if sink_count != count:
        raise SummaryError(f"mismatch is over {count} samples and sink_mismatch over {sink_count}")
    samples = read_samples(run, count, corner)
    outputs = []
    for port, name in OUTPUTS:
        mean, sigma = mean_sigma([sample[name] for sample in samples])
        outputs.append({"port": port, "mean": mean, "sigma": sigma, "ratio_pct": 100 * sigma / mean})
    return {"corner": corner, "count": count, "source_pct": 100 * source, "sink_sigma_pct": sink_sigma, "outputs": outputs,
            "schematic": schematic, "extracted": extracted}


table = breakdown.table


def render(summary, stamp, elapsed):
    count = summary["count"]
    changes = ", ".join(stamp["changed"]) if stamp["changed"] else "none"
    corner = summary["corner"]
    title = f"Mismatch run at {corner}"
    lines = [title, "=" * len(title), ""]
    lines += [
        f"This page is generated by tools/mc_summary.py from the run that ``make {stamp['target']}`` "
        "made, and is not edited by hand.", ""]
    if summary["extracted"] and summary["schematic"]:
        layouts = "their layouts" if len(summary["extracted"]) > 1 else "its layout"
        netlists = (f"with {block_list(summary['extracted'])} extracted from {layouts} and "
                    f"{block_list(summary['schematic'])} as schematics")
    elif summary["extracted"]:
        netlists = "with every block extracted from its layout"
    else:
        netlists = "on the schematics"
    lines += [
        f"The three outputs of KAOBI were simulated over {count} fixed-seed mismatch samples of the "
        f"iout testbench at {CORNERS[corner]}, {netlists}. Every transistor draws its own "
        "threshold from the PDK's Monte Carlo model, and each output drives a receiver's mirror "
        "input as in every testbench.", ""]

    rows = []
    for output in summary["outputs"]:
        if output["port"] == "ISRC":
            ratio = f"{summary['source_pct']:.2f}"
            limit = f"{MISMATCH_LIMIT_PCT:g} (stretch {MISMATCH_STRETCH_PCT:g})"
        else:
            ratio = f"{output['ratio_pct']:.2f}"
            limit = "none"
        rows.append([output["port"], f"{output['mean']:.3f}", f"{output['sigma']:.3f}", ratio, limit])
    lines += table(["Output", "Mean (nA)", "sigma (nA)", "sigma/mu (%)", "Limit (%)"], rows)
    lines += [
        "The sigma/mu of ISRC is the mismatch row of ``signoff sim``. The other figures are taken "
        f"here from the {count} samples, with the sample standard deviation. Of the single outputs, "
        "the specification limits the source output alone.", ""]

    lines += table(["Figure", "Value (%)", "Limit (%)"],
                   [["Sink-to-sink sigma, ISNK1 against ISNK2 relative to their mean",
                     f"{summary['sink_sigma_pct']:.3f}", f"{SINK_LIMIT_PCT:g}"]])
    lines += ["The sink-to-sink figure is the sink_mismatch row of ``signoff sim``.", ""]

    lines += ["Run", "---", ""]
    lines += table(["Item", "Value"], [
        ["Command", f"``{stamp['command']}``"],
        ["Started", stamp["date"]],
        ["Commit", stamp["commit"]],
        [f"Uncommitted changes in {', '.join(SOURCES)}", changes],
        ["Samples", str(count)],
        ["Wall time", f"{elapsed / 60:.1f} min, {elapsed / count:.1f} s a sample"],
    ])
    lines += [
        "The wall time covers the whole command, which also runs the typical point and the "
        "accuracy sweep of the testbench.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="action", required=True)
    stamp = commands.add_parser("stamp", help="record command, time and commit before the run")
    stamp.add_argument("stamp")
    stamp.add_argument("--target", required=True, help="make target that runs the command")
    stamp.add_argument("run", nargs=argparse.REMAINDER, help="-- and the command of the run")
    summary = commands.add_parser("summary", help="write the page from a finished run")
    summary.add_argument("stamp")
    summary.add_argument("run", help="--out folder of the signoff sim run")
    summary.add_argument("out")
    summary.add_argument("--corner", default="tt", help="corner of the run, one of " + ", ".join(CORNERS))
    args = parser.parse_args(argv)

    try:
        if args.action == "stamp":
            run = args.run[1:] if args.run[:1] == ["--"] else args.run
            if not run:
                raise SummaryError("no command given after --")
            write_stamp(args.stamp, run, args.target)
            return 0
        stamp_data = read_stamp(args.stamp)
        result = summarize(args.run, args.corner)
        elapsed = Path(args.run, "spec", "values.csv").stat().st_mtime - stamp_data["started"]
        if elapsed <= 0:
            raise SummaryError(f"{args.run} is older than the stamp {args.stamp}")
        Path(args.out).write_text(render(result, stamp_data, elapsed) + "\n")
    except SummaryError as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    source = result["outputs"][0]
    print(f"{result['count']} samples: ISRC {source['mean']:.3f} nA, sigma/mu {result['source_pct']:.2f}%, "
          f"sink-to-sink sigma {result['sink_sigma_pct']:.3f}%, {elapsed / result['count']:.1f} s a sample")
    return 0


if __name__ == "__main__":
    sys.exit(main())
