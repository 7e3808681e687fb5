#!/usr/bin/env python3
"""Every row's figure at tt from the runs of make typical, as one table."""

import argparse
import sys
from pathlib import Path

from crossings import bench_figures, point_text, read_config, read_status
from mc_summary import SummaryError

CORNER = "tt"
HEADER = ["Row", "Figure", "Limit", "Value", "Unit", "At", "Status"]


def gather(config, run, benches):
    """Table lines, one a row, the runs and every fault found on the way."""
    lines, runs, faults = [], [], []
    for bench in benches:
        if bench not in config["benches"]:
            faults.append(f"the configuration has no testbench {bench}")
            continue
        log = Path(run) / f"{bench}.log"
        try:
            code, seconds = read_status(Path(run) / f"{bench}.status")
        except SummaryError as error:
            faults.append(f"{bench}: {error}")
        else:
            runs.append((bench, code, seconds, log))
            if code != 0:
                faults.append(f"{bench}: signoff sim exit {code}, see {log}")
        try:
            figures = bench_figures(config, bench, CORNER, Path(run) / bench)
        except SummaryError as error:
            faults.append(f"{bench}: {error}")
            continue
        if not figures:
            faults.append(f"{bench}: no row reads this testbench")
        for figure in figures:
            if figure["points"] == 0:
                faults.append(f"{figure['row']}: no figure in the run of {bench}")
            elif figure["binding"] and not figure["met"]:
                faults.append(f"{figure['row']}: {figure['status']}")
            lines.append([figure["row"], figure["figure"], figure["limit"], figure["worst"], figure["unit"],
                          point_text(figure), figure["status"]])
    return lines, runs, faults


def left_out(config, benches):
    """Rows that these runs do not make: those over mismatch samples and those of other testbenches."""
    sampled = [row["name"] for row in config["rows"]
               if "samples" in row and row["figure"].split(".")[0] in benches]
    elsewhere = [row["name"] for row in config["rows"] if row["figure"].split(".")[0] not in benches]
    return sampled, elsewhere


def render(lines, header=HEADER):
    widths = [max(len(str(cells[i])) for cells in [header] + lines) for i in range(len(header))]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|"] + [line(c) for c in lines]


def report(config, run, benches):
    """The runs and what they leave out, the table, and the faults."""
    lines, runs, faults = gather(config, run, benches)
    notes = [f"{bench}: exit {code}, {seconds} s, {log}" for bench, code, seconds, log in runs]
    sampled, elsewhere = left_out(config, benches)
    if sampled:
        notes.append(f"Not run here, over mismatch samples: {', '.join(sampled)}.")
    if elsewhere:
        notes.append(f"Not run here, rows of other testbenches: {', '.join(elsewhere)}.")
    return "\n".join(notes) + "\n", "\n".join(render(lines)) + "\n", faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("run", help="folder that holds BENCH/ and BENCH.status of each run")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", type=Path, help="a copy of the table")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
    except SummaryError as error:
        print(f"typical_table: {error}", file=sys.stderr)
        return 1
    notes, table, faults = report(config, args.run, args.benches)
    print(notes, flush=True)
    if faults:
        print("typical_table: failed:\n  " + "\n  ".join(faults) + "\n", file=sys.stderr, flush=True)
    print(table, end="")
    if args.out:
        failed = "".join(f"Failed: {fault}\n" for fault in faults)
        args.out.write_text(table + "\n" + notes + failed)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
