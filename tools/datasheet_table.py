#!/usr/bin/env python3
"""Electrical characteristics of the datasheet, as reStructuredText, from the runs that made them."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

import crossings
import mc_summary as mc
from mc_summary import SummaryError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
SIGNOFF = "signoff run signoff/kaobi.toml"
DATASHEET = "make datasheet"
MC300 = "make mc300"
OUTPUTS = ["iout_na", "isnk1_na", "isnk2_na"]
CONFIG = ROOT / "signoff" / "kaobi.toml"

# rows judged once a corner: label, conditions, row name, unit
OUTPUT_ROWS = [
    ("Output after power-up against 10 nA", "10 us ramp, end of 6 ms", "function", "%"),
    ("Temperature coefficient, box", "0 to 70 C, worst output", "tc", "ppm/C"),
    ("Line sensitivity", "1.6 to 1.95 V, worst output", "line", "%/V"),
]
DYNAMIC_ROWS = [
    ("Start-up time to 10%", "10 us ramp", "startup", "ms"),
    ("Start-up injector release", "10 us ramp", "startup_release", "ms"),
    ("Excursion, supply step up", "0.35 V in 1 us", "step_up_excursion", "%"),
    ("Excursion, supply step down", "0.35 V in 1 us", "step_down_excursion", "%"),
    ("Settling to 1%, step up", "0.35 V in 1 us", "step_up_settle", "ms"),
    ("Settling to 1%, step down", "0.35 V in 1 us", "step_down_settle", "ms"),
    ("CTAT follower phase margin", "", "pm_ctat", "deg"),
]

# rows that take several values at each corner (at), one line a value: label, conditions, row name,
# unit, and the value's parameters as the run names them; every value of a row must be listed
POINT_ROWS = [
    ("Start-up time to 10%", "after a 1 us ramp", "startup_ramp", "ms", "ramp=1u"),
    ("Start-up time to 10%", "after a 1 ms ramp", "startup_ramp", "ms", "ramp=1m"),
    ("Start-up time to 10%", "after a 10 ms ramp", "startup_ramp", "ms", "ramp=10m"),
    ("Start-up time to 10%", "after a 50 ms ramp", "startup_ramp", "ms", "ramp=50m"),
    ("Start-up peak against final output", "10 us ramp", "startup_peak", "", "ramp=10u"),
    ("Start-up peak against final output", "1 ms ramp", "startup_peak", "", "ramp=1m"),
    ("Recovery to 10%, supply dip", "to 0 V for 20 us", "dip_recovery", "ms", "dip_hold=20u dip_level=0 ramp=1u"),
    ("Recovery to 10%, supply dip", "to 0 V for 1 ms", "dip_recovery", "ms", "dip_hold=1m dip_level=0 ramp=1u"),
    ("Recovery to 10%, supply sag", "to 0.6 V for 1 ms", "sag_recovery", "ms", "dip_hold=1m dip_level=0.6 ramp=1u"),
    ("Recovery to 10%, supply sag", "to 0.8 V for 1 ms", "sag_recovery", "ms", "dip_hold=1m dip_level=0.8 ramp=1u"),
    ("Recovery to 10%, slow supply sag", "to 0.6 V in 1 ms and back in 1 ms", "slow_sag_recovery", "ms",
     "dip_fall=1m dip_hold=1u dip_level=0.6 dip_rise=1m ramp=1u"),
    ("Recovery to 10%, dip train", "ten dips to 0 V of 5 us, one every 50 us", "dip_train_recovery", "ms",
     "dip_count=10 dip_hold=5u dip_level=0 dip_period=50u ramp=1u"),
]

# figures of the model testbench: label, conditions, figure, unit, the row that holds it
MODEL_ROWS = [
    ("Model against transistors", "0 to 70 C, 1.6 to 1.95 V", "err_pct", "%", "model"),
    ("Model output against 10 nA", "27 C, 1.6 to 1.95 V", "own_err_pct", "%", "model_current"),
    ("Model temperature coefficient, box", "0 to 70 C", "own_tc_ppm", "ppm/C", "model_tc"),
    ("Model supply current against transistors", "0 to 70 C, 1.6 to 1.95 V", "idd_err_pct", "%", None),
]


def read_limits(config=CONFIG):
    """Each row's limit as the table gives it, and its bound: (text, number), by row name.

    Rows of the project's own configuration, not of the locked specification, are marked own.
    """
    parts = crossings.load(config)
    own = {row["name"] for row in parts[0].get("spec", [])}
    limits = {}
    for part in parts:
        for row in part.get("spec", []):
            if "max" in row:
                bound, text = row["max"], f"{row['max']:g} max"
            elif "min" in row:
                bound, text = row["min"], f"{row['min']:g} min"
            else:
                raise SummaryError(f"row {row['name']} has no bound")
            limits[row["name"]] = (text + (" (own)" if row["name"] in own else ""), bound)
    return limits


def printed(path, names):
    if not path.exists():
        raise SummaryError(f"missing {path}")
    return mc.parse_printed(path.read_text(), names)


def check_inputs(report):
    """The run must have read the files as they are now; layouts are drawn again with new time stamps."""
    stale = []
    for name, digest in report.get("inputs", {}).items():
        if name.endswith(".gds"):
            continue
        path = ROOT / name
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    if stale:
        raise SummaryError(f"the sign-off run is older than {', '.join(sorted(stale))}; run it again")


def same_circuit(commit):
    """Whether the netlists, layout script and iout testbench differ from a commit in comments only."""
    diff = mc.git_text("diff", "-U0", commit, "--", "spice", "layout", "benches/iout.sp")
    changed = [line for line in diff.splitlines()
               if line[:1] in "+-" and not line.startswith(("+++", "---"))
               and not line[1:].lstrip().startswith(("*", "#")) and line[1:].strip()]
    if changed:
        raise SummaryError(f"the 300-sample run at {commit} simulated other netlists: {changed[0]}")


def corner_values(rows, name, unit=1.0):
    """A row's figure at each corner, for rows judged once a corner."""
    values = {}
    for where, value in rows.get(name, []):
        corner = where.split()[0].rstrip(",")
        if corner in values:
            raise SummaryError(f"row {name} has more than one figure at {corner}")
        values[corner] = value * unit
    return values


def parameters(text):
    """Parameters of a value as signoff writes them after the corner, name=value, in any order."""
    pairs = {}
    for word in text.split():
        name, sign, value = word.partition("=")
        if not sign or not name or not value or name in pairs:
            raise SummaryError(f"parameters unreadable: {text!r}")
        pairs[name] = value
    return pairs


def point_values(rows, name, point):
    """A row's figure at each corner at one set of parameters, for rows that take several values."""
    wanted = parameters(point)
    values = {}
    for where, value in rows.get(name, []):
        corner, _, rest = where.partition(" ")
        if parameters(rest) != wanted:
            continue
        if corner in values:
            raise SummaryError(f"row {name} has more than one figure at {corner} {point}")
        values[corner] = value
    return values


def sample_values(rows, name, corner, count):
    """A sampled row's figure of every sample at its one corner, in sample order."""
    found = {}
    for where, value in rows.get(name, []):
        words = where.split()
        if len(words) != 3 or words[1] != "sample" or not words[2].isdigit():
            raise SummaryError(f"row {name}: not a sample: {where!r}")
        if words[0] != corner:
            raise SummaryError(f"row {name}: a sample at {words[0]}, not {corner}")
        if int(words[2]) in found:
            raise SummaryError(f"row {name}: sample {words[2]} twice")
        found[int(words[2])] = value
    if sorted(found) != list(range(1, count + 1)):
        raise SummaryError(f"row {name}: {len(found)} samples at {corner}, not {count}")
    return [found[number] for number in sorted(found)]


def unlisted_points(rows, listed):
    """Values of the listed rows that no line of the table shows."""
    shown = {}
    for name, point in listed:
        shown.setdefault(name, []).append(parameters(point))
    unlisted = []
    for name, wanted in shown.items():
        for where, _value in rows.get(name, []):
            point = where.partition(" ")[2]
            if parameters(point) not in wanted:
                unlisted.append(f"{name} at {point}")
    return sorted(set(unlisted))


def spread(values, corners=CORNERS):
    missing = [c for c in corners if c not in values]
    if missing:
        raise SummaryError(f"no figure at {', '.join(missing)}")
    numbers = [values[c] for c in corners]
    return min(numbers), values["tt"], max(numbers)


def currents(run):
    """Every output current of the accuracy sweep, in nA, and the typical point."""
    found = []
    for corner in CORNERS:
        for temp in ("0", "27", "70"):
            for vdd in ("1.6", "1.8", "1.95"):
                log = run / "spec" / "iout" / f"{corner}_temp_{temp}_vdd_{vdd}" / "run.log"
                found += list(printed(log, OUTPUTS).values())
    typical = printed(run / "spec" / "iout" / "tt" / "run.log", OUTPUTS)
    return min(found), typical, max(found)


def model_figures(run):
    names = ["err_pct", "own_err_pct", "own_tc_ppm", "idd_err_pct"]
    return {c: printed(run / "spec" / "model" / c / "command.log", names) for c in CORNERS}


def supply_power(run):
    """Supply power over the model testbench's transistor grid, each corner, in nW."""
    powers = {}
    for corner in CORNERS:
        path = run / "spec" / "model" / corner / "circuit.dat"
        if not path.exists():
            raise SummaryError(f"missing {path}")
        lines = path.read_text().split("\n")
        if lines[0].split() != ["temp_c", "vdd_v", "isrc", "isnk1", "isnk2", "idd"]:
            raise SummaryError(f"{path}: header garbled")
        values = []
        for line in lines[1:]:
            if line.strip():
                try:
                    fields = [float(f) for f in line.split()]
                except ValueError:
                    raise SummaryError(f"{path}: not a number in: {line}") from None
                if len(fields) != 6:
                    raise SummaryError(f"{path}: {len(fields)} fields in: {line}")
                values.append(-fields[5] * fields[1] * 1e9)
        if not values:
            raise SummaryError(f"{path}: no points")
        powers[corner] = (min(values), max(values))
    return powers


def fmt(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def build(run, datasheet, mc300, stamp):
    rows = mc.read_rows(run / "spec" / "values.csv")
    stability = {c: printed(run / "spec" / "stability" / c / "run.log",
                            ["bias_t0", "bias_peak", "ptat_t0", "ptat_peak", "ctat_t0"]) for c in CORNERS}
    model = model_figures(run)
    power = supply_power(run)
    noise = {c: printed(datasheet / "noise" / c / "spec" / "noise" / c / "run.log",
                        ["op_src_na", "noise_1hz_fa", "noise_1khz_fa", "noise_100khz_fa", "rms_pa", "rms_pct"])
             for c in CORNERS}
    compliance = {c: printed(datasheet / "compliance" / c / "spec" / "compliance" / c / "run.log",
                             ["src_compliance_v", "snk_compliance_v"]) for c in CORNERS}
    sampled = mc.summarize(mc300)
    same_circuit(stamp["commit"])

    low, typical, high = currents(run)
    limits = read_limits()
    table = []

    def add(name, condition, low, typ, high, unit, limit, source, digits=3):
        table.append([name, condition, fmt(low, digits), fmt(typ, digits), fmt(high, digits), unit, limit, source])

    def corners_of(values, key):
        return {c: values[c][key] for c in CORNERS}

    within = f"10 +/-{limits['function_typical'][1]:g}%"
    add("Output current, each output", "27 C, 1.8 V", None, typical["iout_na"], None, "nA", within, "E", 4)
    within = f"10 +/-{limits['accuracy'][1]:g}%"
    add("Output current, each output", "0, 27, 70 C and 1.6, 1.8, 1.95 V", low, typical["iout_na"], high, "nA",
        within, "E", 4)
    add("Worst output against 10 nA", "0, 27, 70 C and 1.6, 1.8, 1.95 V",
        *spread({c: max(v for w, v in rows["accuracy"] if w.startswith(c + " ")) for c in CORNERS}), "%",
        limits["accuracy"][0], "E")
    for name, condition, row, unit in OUTPUT_ROWS:
        add(name, condition, *spread(corner_values(rows, row)), unit, limits[row][0], "E")
    mismatch = corner_values(rows, "mismatch", 100)["tt"]
    mismatch_limit = limits["mismatch"][1] * 100
    add("Source sigma/mu, mismatch", "tt, 30 samples", None, mismatch, None, "%", f"{mismatch_limit:g} max", "E")
    add("Source sigma/mu, mismatch", "tt, 300 samples", None, sampled["source_pct"], None, "%", "", "M")
    add("Sink-to-sink sigma, mismatch", "tt, 30 samples", None, corner_values(rows, "sink_mismatch")["tt"], None,
        "%", limits["sink_mismatch"][0], "E")
    add("Sink-to-sink sigma, mismatch", "tt, 300 samples", None, sampled["sink_sigma_pct"], None, "%", "", "M")
    typical_power = corner_values(rows, "power")["tt"]
    add("Supply power", "27 C, 1.8 V", None, typical_power, None, "nW", limits["power"][0], "E")
    add("Supply power", "0 to 70 C, 1.6 to 1.95 V", min(p[0] for p in power.values()), typical_power,
        max(p[1] for p in power.values()), "nW", "", "E")
    for name, condition, row, unit in DYNAMIC_ROWS:
        add(name, condition, *spread(corner_values(rows, row)), unit, limits[row][0], "E")
    starts = sample_values(rows, "startup_mismatch", "ff_hot", 30)
    add("Start-up time to 10%, mismatch", "10 us ramp, ff_hot, worst of 30 samples", None, None, max(starts), "ms",
        limits["startup_mismatch"][0], "E")
    unlisted = unlisted_points(rows, [(row, point) for _n, _c, row, _u, point in POINT_ROWS])
    if unlisted:
        raise SummaryError(f"the table lists no line for {', '.join(unlisted)}")
    for name, condition, row, unit, point in POINT_ROWS:
        try:
            values = spread(point_values(rows, row, point))
        except SummaryError as error:
            raise SummaryError(f"row {row} at {point}: {error}") from None
        add(name, condition, *values, unit, limits[row][0], "E")
    for name, condition, values, key, unit, source in [
            ("CTAT follower loop gain T(0)", "", stability, "ctat_t0", "", "E"),
            ("Oguey loop return ratio T(0)", "", stability, "bias_t0", "", "E"),
            ("Oguey loop return ratio, peak", "", stability, "bias_peak", "", "E"),
            ("PTAT loop return ratio T(0)", "", stability, "ptat_t0", "", "E"),
            ("PTAT loop return ratio, peak", "", stability, "ptat_peak", "", "E"),
            ("Source compliance, VDD - ISRC", "within 1%", compliance, "src_compliance_v", "V", "D"),
            ("Sink compliance, ISNK", "within 1%", compliance, "snk_compliance_v", "V", "D"),
            ("Output noise, source", "1 Hz", noise, "noise_1hz_fa", "fA/rtHz", "N"),
            ("Output noise, source", "1 kHz", noise, "noise_1khz_fa", "fA/rtHz", "N"),
            ("Output noise, source", "100 kHz", noise, "noise_100khz_fa", "fA/rtHz", "N"),
            ("Output noise, source, rms", "1 Hz to 100 kHz", noise, "rms_pa", "pA", "N")]:
        add(name, condition, *spread(corners_of(values, key)), unit, "", source)
    for name, condition, key, unit, row in MODEL_ROWS:
        add(name, condition, *spread(corners_of(model, key)), unit, limits[row][0] if row else "", "V")

    commit = mc.git_text("rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in mc.git_text("status", "--porcelain", "--", *mc.SOURCES, "model").splitlines()
               if line.strip()]
    at = f"commit {commit}" + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")
    mc_changes = f" with uncommitted changes in {', '.join(stamp['changed'])}" if stamp["changed"] else ""
    lines = [".. generated by tools/datasheet_table.py from the runs named below it; not edited by hand", ""]
    lines += mc.table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"], table)
    lines += [
        "Sources:", "",
        f"- E: extracted, ``{SIGNOFF}``, whose testbenches, netlists and configuration are those of {at}.",
        f"- V: the Verilog-A model against the extracted transistors, the model testbench of the same run.",
        f"- M: extracted, 300 mismatch samples, ``{stamp['command']}`` ({MC300}) at commit "
        f"{stamp['commit']}{mc_changes}; its netlists and testbench differ from those of the run above in comments only.",
        f"- D: the compliance testbench of ``{DATASHEET}`` on the netlists of the run above, mirror_bank extracted "
        "with an ideal 10 nA input.",
        f"- N: .noise about the operating point, the noise testbench of ``{DATASHEET}`` on the netlists of the run "
        "above.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "kaobi")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--mc300", type=Path, default=ROOT / "build" / "mc300")
    parser.add_argument("--stamp", type=Path, default=ROOT / "build" / "mc300.json")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        path = args.run / "report.json"
        if not path.exists():
            raise SummaryError(f"missing {path}; run {SIGNOFF} first")
        report = json.loads(path.read_text())
        if report.get("verdict") not in ("PASS", "OPEN"):
            raise SummaryError(f"the sign-off run ended {report.get('verdict')}, not PASS or OPEN")
        check_inputs(report)
        text = build(args.run, args.datasheet, args.mc300, mc.read_stamp(args.stamp))
    except (SummaryError, ValueError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
