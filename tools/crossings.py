#!/usr/bin/env python3
"""Record of the testbenches at the crossing corners, as reStructuredText."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from mc_summary import SOURCES, SummaryError, read_rows, read_stamp, table

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    """A configuration and every file it includes, in that order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"{path} unreadable: {error}") from None
    names = data.get("include", [])
    parts = [data]
    for name in [names] if isinstance(names, str) else names:
        parts += load(ROOT / name)
    return parts


def read_config(path):
    """Its own corners, which are the crossings, and every corner, testbench and row it sees."""
    parts = load(path)
    return {
        "crossings": [corner["name"] for corner in parts[0].get("corner", [])],
        "corners": {corner["name"]: corner for part in parts for corner in part.get("corner", [])},
        "benches": [bench["name"] for part in parts for bench in part.get("bench", [])],
        "rows": [row for part in parts for row in part.get("spec", [])],
    }


def rows_of(config, bench):
    """Rows judged on a bench's figures at a single corner, with no samples."""
    return [row for row in config["rows"] if row["figure"].split(".")[0] == bench and "samples" not in row]


def read_table(path):
    """Rows of a signoff sim table.md, by their about text."""
    if not path.exists():
        raise SummaryError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise SummaryError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not needed <= set(header):
        raise SummaryError(f"{path} lacks the columns {', '.join(sorted(needed - set(header)))}")
    entries = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SummaryError(f"{path}: row with {len(cells)} cells, {len(header)} expected: {line}")
        entries[cells[header.index("Row")]] = dict(zip(header, cells))
    return entries


def read_status(path):
    """Exit code and seconds of one run, as the make target wrote them."""
    if not path.exists():
        raise SummaryError(f"missing {path}")
    words = path.read_text().split()
    if len(words) != 3 or not all(word.lstrip("-").isdigit() for word in words):
        raise SummaryError(f"{path} unreadable: {path.read_text()!r}")
    code, start, end = (int(word) for word in words)
    return code, end - start


def gates(row, corner):
    """Whether a row binds at a crossing: stretch rows and rows stated at tt alone do not."""
    if row.get("stretch"):
        return False
    return corner in row.get("corners", [corner])


def bench_figures(config, bench, corner, folder):
    """Every row of a bench at one corner, from the table.md and values.csv of its run.

    A row that takes several values at the corner (at) gives the worst of them, its point
    and how many values the run left."""
    table_rows = read_table(Path(folder) / "spec" / "table.md")
    values = read_rows(Path(folder) / "spec" / "values.csv")
    figures = []
    for row in rows_of(config, bench):
        found = table_rows.get(row["about"])
        figure = {"row": row["name"], "figure": row["figure"], "binding": gates(row, corner),
                  "unit": row.get("unit", ""), "limit": found["Limit"] if found else limit_text(row)}
        if found is None or row["name"] not in values:
            figure.update(worst="not measured", where="", points=0, status="not measured", met=False)
        else:
            try:
                finite = math.isfinite(float(found["Worst"]))
            except ValueError:
                finite = False
            if not finite:
                raise SummaryError(f"{folder}: worst value of {row['name']} unreadable: {found['Worst']!r}")
            where = found["Where"]
            if where.split()[:1] != [corner]:
                raise SummaryError(f"{folder}: {row['name']} is at {where!r}, not at {corner}")
            figure.update(worst=found["Worst"], where=where[len(corner):].strip(), points=len(values[row["name"]]),
                          status=found["Status"], met=found["Status"].startswith("met"))
        figures.append(figure)
    return figures


def collect(config, run, benches, corners):
    results = []
    for bench in benches:
        for corner in corners:
            code, seconds = read_status(Path(run) / f"{bench}.{corner}.status")
            entry = {"bench": bench, "corner": corner, "code": code, "seconds": seconds, "figures": [],
                     "log": f"{run}/{bench}.{corner}.log"}
            try:
                entry["figures"] = bench_figures(config, bench, corner, Path(run) / bench / corner)
            except SummaryError as error:
                entry["error"] = str(error)
            results.append(entry)
    return results


def point_text(figure):
    """Where the worst value lies, and of how many when the row takes several."""
    if figure["points"] > 1:
        return f"{figure['where']}, worst of {figure['points']}".lstrip(", ")
    return figure["where"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def describe(corner):
    text = f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V"
    if "cap" in corner:
        text += f", res and cap {corner['cap']}"
    return text


def render(config, results, stamp, benches, corners, jobs):
    lines = ["Crossing corners", "================", ""]
    lines += [
        f"This page is generated by tools/crossings.py from the runs that ``make {stamp['target']}`` "
        "made, and is not edited by hand.", ""]
    lines += [
        "The testbenches of the sign-off configuration are run once, outside CI, at the crossings "
        "that the specification's supply and temperature ranges allow beside the corners that CI "
        "runs. The configuration for these runs includes the CI configuration whole, with its "
        "blocks, drawn layouts, testbenches and rows, and adds the corners below.", ""]

    rows = [[name, describe(config["corners"][name])] for name in config["crossings"]]
    lines += table(["Corner", "Process, temperature, supply, passives"], rows)
    lines += [
        "The PDK's resistor and capacitor corners, which move the MIM capacitors, go high with fast "
        "transistors and low with slow ones. The mixed corners sf and fs keep nominal passives. The "
        "estimated wire loads are plain capacitors and keep their values at every corner.", ""]

    lines += ["Results", "-------", ""]
    figures = []
    failed = []
    for entry in results:
        if "error" in entry:
            failed.append(entry)
            continue
        for figure in entry["figures"]:
            status = figure["status"] if figure["binding"] else f"{figure['status']} (gates nothing here)"
            figures.append([entry["corner"], figure["row"], figure["worst"], figure["unit"] or "",
                            point_text(figure), figure["limit"], status])
    if figures:
        lines += table(["Corner", "Row", "Worst", "Unit", "Point", "Limit", "Status"], figures)
    lines += [
        "The status is the one that ``signoff sim`` gives. A row whose limit the specification "
        "states at the typical corner alone, and every stretch row, gates nothing at a crossing and "
        "is shown for reference. Where a row takes several values at a corner, such as a sweep of "
        "supply and temperature or of the start-up testbench's supply ramp and dips, the worst is "
        "shown with its point and the number of values.", ""]

    if failed:
        lines += ["Runs that gave no figures", "-------------------------", ""]
        lines += table(["Testbench", "Corner", "Exit code", "Failure", "Log"],
                       [[e["bench"], e["corner"], str(e["code"]), e["error"], e["log"]] for e in failed])

    lines += ["Runs", "----", ""]
    timing = {}
    for entry in results:
        timing.setdefault(entry["bench"], []).append(entry["seconds"])
    rows = []
    for bench in config["benches"]:
        left = [corner for corner in config["crossings"] if not (bench in benches and corner in corners)]
        if not left:
            left_text = "none"
        elif len(left) == len(config["crossings"]):
            left_text = f"all {len(left)}"
        elif len(left) <= 4:
            left_text = ", ".join(left)
        else:
            left_text = f"{len(left)} of {len(config['crossings'])}"
        times = timing.get(bench, [])
        rows.append([bench, str(len(times)), left_text, f"{sum(times) / len(times):.0f}" if times else ""])
    lines += table(["Testbench", "Corners run", "Corners not run", "Wall time a corner (s)"], rows)
    changes = f", with uncommitted changes in {', '.join(stamp['changed'])}" if stamp["changed"] else ""
    lines += [
        f"Every run is ``{stamp['command']}`` for one testbench and one corner, with one core a run "
        f"and {jobs} runs at a time. The runs started on {stamp['date']} at commit {stamp['commit']}"
        f"{changes}. Only changes in {', '.join(SOURCES)} are listed, since nothing else enters a "
        "simulation.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="action", required=True)
    for action in ("corners", "benches"):
        lister = commands.add_parser(action, help=f"print the {action} of a configuration")
        lister.add_argument("config")
    summary = commands.add_parser("summary", help="write the page from finished runs")
    summary.add_argument("config")
    summary.add_argument("stamp")
    summary.add_argument("run", help="folder that holds BENCH/CORNER and their status files")
    summary.add_argument("out")
    summary.add_argument("--benches", nargs="+", required=True)
    summary.add_argument("--corners", nargs="+", required=True)
    summary.add_argument("--jobs", type=int, required=True, help="runs that were made at a time")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        if args.action == "corners":
            print(" ".join(config["crossings"]))
            return 0
        if args.action == "benches":
            print(" ".join(config["benches"]))
            return 0
        for bench in args.benches:
            if bench not in config["benches"]:
                raise SummaryError(f"{args.config} has no testbench {bench}")
        for corner in args.corners:
            if corner not in config["crossings"]:
                raise SummaryError(f"{args.config} has no crossing corner {corner}")
        stamp = read_stamp(args.stamp)
        results = collect(config, args.run, args.benches, args.corners)
        Path(args.out).write_text(render(config, results, stamp, args.benches, args.corners, args.jobs) + "\n")
    except SummaryError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    missed = [f"{e['bench']} at {e['corner']}: {e['error']}" for e in results if "error" in e]
    missed += [f"{figure['row']} at {e['corner']}: {figure['worst']} {figure['unit']} ({figure['status']})"
               for e in results for figure in e["figures"] if figure["binding"] and not figure["met"]]
    for entry in results:
        print(f"{entry['bench']} {entry['corner']}: {entry['seconds']} s, "
              + ", ".join(f"{f['row']} {f['worst']}" for f in entry["figures"]))
    if missed:
        print("crossings: missed or not measured:\n  " + "\n  ".join(missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
