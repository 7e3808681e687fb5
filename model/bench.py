"""Model testbench: fit kaobi.va from block runs at one corner and compare it with the transistors.

Run by signoff as a command testbench; it works in $SIGNOFF_DIR alone and
exits 1 with the reason on stderr when a simulation, the compile or a fit fails.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

BLOCKS = ["oguey", "ref", "core", "bank"]
# block runs: DC sweeps, each point about 0.3 to 1 s with the kit's HSPICE-compatible
# settings, so the temperatures are spread more thinly outside 0 to 70 C
BLOCK_TEMPS = [-40, -20, 0, 20, 35, 50, 65, 80]
TURN_ON_TEMPS = [-40, 20, 80]
TEMPCO_TEMPS = [0, 10, 20, 27, 35, 45, 55, 62, 70]
SUPPLIES = [1.6, 1.8, 1.95]
EDGE_TEMPS = [0, 27, 70]
NGSPICE_TIMEOUT = 1800


class BenchError(Exception):
    pass


def grid(corner_vdd):
    """Comparison points: the tempco temperatures at the corner's supply, and
    each other supply at 0, 27 and 70 C."""
    points = [(t, corner_vdd) for t in TEMPCO_TEMPS]
    points += [(t, v) for v in SUPPLIES if abs(v - corner_vdd) > 1e-6 for t in EDGE_TEMPS]
    return points


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise BenchError(f"{template.name}: a placeholder is left unfilled")
    return text


def ngspice(deck, out):
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log.write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if run.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed (exit {run.returncode}): {errors[:3]}; see {log}")


def circuit_points(points, out):
    lines = []
    for t, v in points:
        lines += [
            f"* point {t} C, {v} V",
            f"alterparam vsup = {v}",
            "reset",
            f"set temp = {t}",
            "tran 1u 6m 0 5u",
            "meas tran src avg i(vsrc) from=5.5m to=6m",
            "meas tran snk1 avg i(vsnk1) from=5.5m to=6m",
            "meas tran snk2 avg i(vsnk2) from=5.5m to=6m",
            "meas tran idd avg i(vdd) from=5.5m to=6m",
            f'echo "{t} {v} $&src $&snk1 $&snk2 $&idd" >> {out}/circuit.dat',
            "destroy all",
        ]
    return "\n".join(lines)


def read_circuit(path, points):
    if not path.is_file():
        raise BenchError(f"{path}: missing, the transistor run did not finish")
    rows = path.read_text().split("\n")
    if rows[0].split() != ["temp_c", "vdd_v", "isrc", "isnk1", "isnk2", "idd"]:
        raise BenchError(f"{path}: header garbled")
    data = {}
    for line in rows[1:]:
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise BenchError(f"{path}: not a number in: {line}") from None
        if len(values) != 6:
            raise BenchError(f"{path}: {len(values)} fields in: {line}")
        data[(round(values[0], 3), round(values[1], 3))] = np.array(values[2:5]), -values[5]
    missing = [p for p in points if (round(p[0], 3), round(p[1], 3)) not in data]
    if missing:
        raise BenchError(f"{path}: no result at {missing}")
    for key, (currents, _) in data.items():
        if np.any(currents < 1e-9):
            raise BenchError(f"transistors at {key}: an output below 1 nA, the circuit did not start")
    return data


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "OUT": out, "TEMPS": " ".join(str(t) for t in BLOCK_TEMPS),
              "TURN_ON_TEMPS": " ".join(str(t) for t in TURN_ON_TEMPS)}

    # 1. block runs
    for block in BLOCKS:
        for old in out.glob(f"{block}*.dat"):
            old.unlink()
        deck = out / f"block_{block}.sp"
        deck.write_text(fill(ROOT / "benches" / "model" / f"{block}.sp", values))
        ngspice(deck, out)

    # 2. fit
    params, residuals = fit.fit_all(out)
    card = out / f"kaobi_{corner}.mod"
    card.write_text(fit.model_card(params, "kaobi_fit", [
        f"KAOBI model parameters at corner {corner}, fitted by model/bench.py from the block runs",
        "in this folder; generated, not hand-written"]))

    # 3. the model
    osdi = out / "kaobi.osdi"
    try:
        run = subprocess.run(["openvaf", str(ROOT / "model" / "kaobi.va"), "-o", str(osdi)],
                             capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if run.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {run.stdout[-500:]} {run.stderr[-500:]}")
    points = grid(vdd)
    temps = sorted({t for t, _ in points})
    for old in out.glob("model_*.dat"):
        old.unlink()
    deck = out / "model.sp"
    deck.write_text(fill(ROOT / "benches" / "model" / "model.sp", {
        **values, "OSDI": osdi, "CARD": card, "VDD": vdd, "TEMPS": " ".join(str(t) for t in temps)}))
    ngspice(deck, out)
    model = fit.read_table(out / "model_grid.dat", ["temp_c", "isrc", "isnk1", "isnk2", "idd"])
    tempco = fit.read_table(out / "model_tempco.dat", ["isrc", "isnk1", "isnk2"])

    # 4. the transistors
    (out / "circuit.dat").unlink(missing_ok=True)
    deck = out / "circuit.sp"
    deck.write_text(fill(ROOT / "benches" / "model" / "circuit.sp", {
        **values, "POINTS": circuit_points(points, out)}))
    ngspice(deck, out)
    circuit = read_circuit(out / "circuit.dat", points)

    # agreement over the grid, every output
    key_model = {(round(t, 3), round(v, 3)): i for i, (t, v) in enumerate(zip(model["temp_c"], model["sweep"]))}
    pairs = []
    idd_pairs = []
    for t, v in points:
        key = (round(t, 3), round(v, 3))
        if key not in key_model:
            raise BenchError(f"model: no result at {t} C, {v} V")
        i = key_model[key]
        m = np.array([model["isrc"][i], model["isnk1"][i], model["isnk2"][i]])
        tr, idd = circuit[key]
        pairs.append(((t, v), m, tr))
        idd_pairs.append(((t, v), [model["idd"][i]], [idd]))
    (worst_t, worst_v), err = fit.worst_pct(pairs)
    _, idd_err = fit.worst_pct(idd_pairs)

    # the model's own figures
    at27 = model["temp_c"] == 27
    if not at27.any():
        raise BenchError("model: no result at 27 C")
    own = max(fit.residual_pct(model[o][at27], np.full(at27.sum(), fit.I0)) for o in ("isrc", "isnk1", "isnk2"))
    if len(tempco["sweep"]) != 71:
        raise BenchError(f"model tempco: {len(tempco['sweep'])} temperatures, 71 expected")
    own_tc = max(fit.box_tempco_ppm(tempco["sweep"], tempco[o]) for o in ("isrc", "isnk1", "isnk2"))

    # the transistors' own figures on the same grid, for the record
    at_corner = [(t, v) for t, v in points if abs(v - vdd) < 1e-6]
    tr_tc = max(fit.box_tempco_ppm([t for t, _ in at_corner],
                                   [circuit[(round(t, 3), round(v, 3))][0][o] for t, v in at_corner])
                for o in range(3))

    figures = {"err_pct": err, "worst_temp_c": worst_t, "worst_vdd_v": worst_v,
               "own_err_pct": own, "own_tc_ppm": own_tc, "transistor_tc_ppm": tr_tc,
               "idd_err_pct": idd_err}
    figures.update({f"fit_{k}_pct": v for k, v in residuals.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError) as err:
        print(f"model bench: {err}", file=sys.stderr)
        sys.exit(1)
