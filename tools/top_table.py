#!/usr/bin/env python3
"""Rows of the whole drawn top beside the same rows on the extracted leaves, as reStructuredText."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import mc_summary as mc
from crossings import limit_text
from datasheet_table import check_inputs
from mc_summary import SummaryError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
TOP_CONFIG = ROOT / "signoff" / "kaobi_top.toml"


def read_rows_of(config):
    """Each row's limits, by name, from a configuration and the files it includes."""
    rows, paths = {}, [Path(config)]
    while paths:
        path = paths.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            paths.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_run(run):
    """values.csv of a finished run that still matches the files it read."""
    path = Path(run) / "report.json"
    if not path.exists():
        raise SummaryError(f"missing {path}")
    report = json.loads(path.read_text())
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise SummaryError(f"{path}: the run ended {report.get('verdict')}, not PASS or OPEN")
    check_inputs(report)
    return mc.read_rows(Path(run) / "spec" / "values.csv")


def worst(entries, corner, spec):
    """The worst figure of a row at one corner, over its points and samples."""
    values = [value for where, value in entries if where.split(",")[0].split(" ")[0] == corner]
    if not values:
        return None
    return min(values) if "min" in spec and "max" not in spec else max(values)


def fmt(value):
    return "" if value is None else f"{value:.4g}"


def build(top_rows, leaves_rows, specs, commit=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - Top, {corner}" for corner in CORNERS]
    lines += [f"     - Leaves, {corner}" for corner in CORNERS]
    for name, spec in specs.items():
        if name not in top_rows:
            raise SummaryError(f"row {name} of the top has no figure in its run")
        top = [worst(top_rows[name], corner, spec) for corner in CORNERS]
        if all(value is None for value in top):
            raise SummaryError(f"row {name} has no figure at {', '.join(CORNERS)}")
        leaves = [worst(leaves_rows.get(name, []), corner, spec) for corner in CORNERS]
        lines += [f"   * - {name}", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}"]
        lines += [f"     - {fmt(value)}" for value in top + leaves]
    if commit:
        lines += ["", f"Sources: ``signoff run signoff/kaobi_top.toml`` and ``signoff run signoff/kaobi.toml`` "
                      f"on the files of commit {commit}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", type=Path, default=ROOT / "build" / "signoff" / "kaobi_top")
    parser.add_argument("--leaves", type=Path, default=ROOT / "build" / "signoff" / "kaobi")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text = build(read_run(args.top), read_run(args.leaves), read_rows_of(TOP_CONFIG),
                     commit=mc.git_text("rev-parse", "--short", "HEAD"))
    except (SummaryError, ValueError, OSError) as error:
        print(f"top_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
