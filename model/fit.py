"""Parameters of model/kaobi.va from the block-run tables of benches/model.

Each fit is linear least squares in a logarithm or a ratio, so it needs no
starting point. A table that is missing, empty, ragged or not numeric raises
FitError, as does a current that is not positive or a point far off its fit.
"""

import math
from pathlib import Path

import numpy as np

K_Q = 8.617333262e-5  # Boltzmann constant over the electron charge, V/K
T0 = 300.15  # K, 27 C
VDD0 = 1.8  # V
I0 = 10e-9  # A, the nominal output
VSAT = 0.1  # V, the model's output compliance scale
# a block figure further than this from its fitted equation means the block
# run landed on another operating point or the equation no longer holds
FIT_LIMIT_PCT = 5.0

# voltage across each bank output at which its copy ratio is quoted, and the
# range of that voltage fitted, clear of the compliance edge
VB0 = {"src": 1.35, "snk1": 1.3, "snk2": 1.3}
BANK_WINDOW = (0.3, 1.5)


class FitError(Exception):
    """A block-run table or a fit that cannot give the model's parameters."""


def read_table(path, columns):
    """Read a wrdata table and return {name: array} for the named columns.

    The first column is the sweep; it is returned under the key "sweep".
    Repeated header lines from appended sweeps must match the first one.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: block-run table missing")
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not _is_number(fields[0]):
            if header is None:
                header = fields
            elif fields != header:
                raise FitError(f"{path}:{number}: header differs from the first one")
            continue
        if header is None:
            raise FitError(f"{path}:{number}: data before any header")
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()}") from None
    if header is None or not rows:
        raise FitError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    table = {"sweep": data[:, 0]}
    for name in columns:
        if name not in header[1:]:
            raise FitError(f"{path}: column {name} missing")
        table[name] = data[:, header.index(name)]
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + 273.15


def _lstsq(basis, y, what):
    basis = np.asarray(basis, dtype=float)
    y = np.asarray(y, dtype=float)
    if basis.shape[0] < basis.shape[1] + 1:
        raise FitError(f"{what}: {basis.shape[0]} points for {basis.shape[1]} parameters")
    scale = np.max(np.abs(basis), axis=0)
    scale[scale == 0] = 1.0
    coef, _, rank, _ = np.linalg.lstsq(basis / scale, y, rcond=None)
    if rank < basis.shape[1]:
        raise FitError(f"{what}: the points do not fix every parameter")
    return coef / scale


def _positive(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(values <= 0):
        raise FitError(f"{what}: a current is zero or negative, the block did not run")
    return values


def fit_turn_on(vdd, temp_c, ibias, full=None, low=0.05, high=0.95):
    """von0, von_t, vwid of the logistic turn-on from the bias current against supply.

    full is the bias current as it would be fully on at each point; without it,
    the current at each temperature's highest supply stands in.
    """
    vdd = np.asarray(vdd, dtype=float)
    temp_c = np.asarray(temp_c, dtype=float)
    ibias = np.asarray(ibias, dtype=float)
    if full is None:
        full = np.empty_like(ibias)
        for t in np.unique(temp_c):
            at = temp_c == t
            full[at] = ibias[at][np.argmax(vdd[at])]
    ratio = ibias / _positive(full, "bias current fully on")
    use = (ratio > low) & (ratio < high)
    logit = np.log(ratio[use] / (1 - ratio[use]))
    c = _lstsq(np.c_[np.ones(use.sum()), vdd[use], kelvin(temp_c[use]) - T0], logit, "turn-on")
    if c[1] <= 0:
        raise FitError("turn-on: the bias current does not rise with the supply")
    return {"von0": -c[0] / c[1], "von_t": -c[2] / c[1], "vwid": 1 / c[1]}


def turn_on(vdd, temp_c, p):
    dT = kelvin(temp_c) - T0
    return 1 / (1 + np.exp(-(np.asarray(vdd) - p["von0"] - p["von_t"] * dT) / p["vwid"]))


def fit_bias(vdd, temp_c, ibias, on):
    """ib0, ib_xt, ib_t2, ib_t3, ib_vdd, ib_tv from the bias current, turn-on removed."""
    T = kelvin(temp_c)
    dT = T - T0
    dv = np.asarray(vdd, dtype=float) - VDD0
    y = np.log(_positive(ibias, "bias") / turn_on(vdd, temp_c, on))
    c = _lstsq(np.c_[np.ones_like(T), np.log(T / T0), dT**2, dT**3, dv, dT * dv], y, "bias")
    return {"ib0": math.exp(c[0]), "ib_xt": c[1], "ib_t2": c[2], "ib_t3": c[3], "ib_vdd": c[4], "ib_tv": c[5]}


def bias_current(vdd, temp_c, p):
    T = kelvin(temp_c)
    dT = T - T0
    dv = np.asarray(vdd, dtype=float) - VDD0
    return (turn_on(vdd, temp_c, p) * p["ib0"] * (T / T0) ** p["ib_xt"]
            * np.exp(p["ib_t2"] * dT**2 + p["ib_t3"] * dT**3 + p["ib_vdd"] * dv + p["ib_tv"] * dT * dv))


def triode(vx, temp_c):
    """Mref's triode factor 1 - exp(-VX/UT)."""
    return 1 - np.exp(-np.asarray(vx, dtype=float) / (K_Q * kelvin(temp_c)))


def supply_slope(vdd, temp_c, y, what):
    """Slope of y against the supply, taken within each temperature so that
    an offset between temperatures cannot lean on it."""
    vdd = np.asarray(vdd, dtype=float)
    temp_c = np.asarray(temp_c, dtype=float)
    y = np.asarray(y, dtype=float)
    dv_all, dy_all = [], []
    for t in np.unique(temp_c):
        at = temp_c == t
        if at.sum() < 2:
            continue
        dv_all.append(vdd[at] - vdd[at].mean())
        dy_all.append(y[at] - y[at].mean())
    if not dv_all:
        raise FitError(f"{what}: no temperature with two supplies")
    dv = np.concatenate(dv_all)
    dy = np.concatenate(dy_all)
    if np.sum(dv * dv) <= 0:
        raise FitError(f"{what}: the supply does not vary")
    return float(np.sum(dv * dy) / np.sum(dv * dv))


def fit_reference(vx, temp_c, imd, iref, vdd_sweep, temp_sweep, imd_sweep, iref_sweep):
    """ar0, ar_v, ar_t2, ar_t3, ar_x from the VX sweep at 1.8 V and ar_vdd from the supply sweep."""
    T = kelvin(temp_c)
    ut = K_Q * T
    vx = np.asarray(vx, dtype=float)
    a = _positive(iref, "Mref") / _positive(imd, "Md") / triode(vx, temp_c)
    c = _lstsq(np.c_[np.ones_like(T), 1 / ut - 1 / (K_Q * T0), (T - T0) ** 2, (T - T0) ** 3, vx / ut],
               np.log(a), "reference")
    ratio = _positive(iref_sweep, "Mref") / _positive(imd_sweep, "Md")
    slope = supply_slope(vdd_sweep, temp_sweep, np.log(ratio), "reference supply")
    return {"ar0": math.exp(c[0]), "ar_v": c[1], "ar_t2": c[2], "ar_t3": c[3], "ar_x": c[4], "ar_vdd": slope}


def reference_ratio(vx, vdd, temp_c, p):
    T = kelvin(temp_c)
    ut = K_Q * T
    dv = np.asarray(vdd, dtype=float) - VDD0
    a = p["ar0"] * np.exp(p["ar_v"] * (1 / ut - 1 / (K_Q * T0)) + p["ar_t2"] * (T - T0) ** 2
                          + p["ar_t3"] * (T - T0) ** 3 + p["ar_x"] * np.asarray(vx) / ut + p["ar_vdd"] * dv)
    return a * triode(vx, temp_c)


def fit_core(ix, temp_c, vx, iout, vdd_sweep, temp_sweep, vx_sweep, iout_sweep, ix_sweep):
    """vx_n, vx_t1, vx_t2, vx_i and kc0, kc_t1, kc_t2 from the sink sweep at 1.8 V,
    vx_vdd and kc_vdd from the supply sweep."""
    T = kelvin(temp_c)
    dT = T - T0
    ix = _positive(ix, "core sink")
    vx = np.asarray(vx, dtype=float)
    if np.any(vx <= 0) or np.any(np.asarray(vx_sweep) <= 0):
        raise FitError("core: VX is not positive, the loop did not run")
    c = _lstsq(np.c_[np.ones_like(T), dT, dT**2, np.log(ix / I0)], vx / (K_Q * T), "core VX")
    k = _positive(iout, "core copy") / ix
    d = _lstsq(np.c_[np.ones_like(T), dT, dT**2], k, "core copy")
    ut_s = K_Q * kelvin(temp_sweep)
    vx_vdd = supply_slope(vdd_sweep, temp_sweep, np.asarray(vx_sweep) / ut_s, "core VX supply")
    k_s = _positive(iout_sweep, "core copy") / _positive(ix_sweep, "core sink")
    kc_vdd = supply_slope(vdd_sweep, temp_sweep, np.log(k_s), "core copy supply")
    return {"vx_n": c[0], "vx_t1": c[1], "vx_t2": c[2], "vx_i": c[3], "vx_vdd": vx_vdd,
            "kc0": d[0], "kc_t1": d[1] / d[0], "kc_t2": d[2] / d[0], "kc_vdd": kc_vdd}


def core_vx(ix, vdd, temp_c, p):
    T = kelvin(temp_c)
    dT = T - T0
    dv = np.asarray(vdd, dtype=float) - VDD0
    return K_Q * T * (p["vx_n"] + p["vx_t1"] * dT + p["vx_t2"] * dT**2
                      + p["vx_i"] * np.log(np.asarray(ix) / I0) + p["vx_vdd"] * dv)


def core_copy(vdd, temp_c, p):
    dT = kelvin(temp_c) - T0
    dv = np.asarray(vdd, dtype=float) - VDD0
    return p["kc0"] * (1 + p["kc_t1"] * dT + p["kc_t2"] * dT**2) * np.exp(p["kc_vdd"] * dv)


def fit_bank(output, vout, temp_c, iout, iin, window=BANK_WINDOW):
    """kb, kb_t, gb of one bank output against the voltage across it."""
    vout = np.asarray(vout, dtype=float)
    use = (vout >= window[0]) & (vout <= window[1])
    dT = kelvin(np.asarray(temp_c)[use]) - T0
    ratio = _positive(np.asarray(iout, dtype=float)[use], f"bank {output}") / iin / np.tanh(vout[use] / VSAT)
    c = _lstsq(np.c_[np.ones_like(dT), dT, vout[use] - VB0[output]], ratio, f"bank {output}")
    return {f"kb_{output}": c[0], f"kb_{output}_t": c[1] / c[0], f"gb_{output}": c[2] / c[0],
            f"vb0_{output}": VB0[output]}


def bank_copy(output, vout, temp_c, p):
    dT = kelvin(temp_c) - T0
    vout = np.asarray(vout, dtype=float)
    return (p[f"kb_{output}"] * (1 + p[f"kb_{output}_t"] * dT)
            * (1 + p[f"gb_{output}"] * (vout - p[f"vb0_{output}"])) * np.tanh(vout / VSAT))


def output_current(vdd, temp_c, p, iters=3):
    """IIN of the model, as kaobi.va computes it, for checks against the block runs."""
    ibias = bias_current(vdd, temp_c, p)
    imd = p["md_units"] * ibias
    iref = reference_ratio(core_vx(I0, vdd, temp_c, p), vdd, temp_c, p) * imd
    for _ in range(iters - 1):
        iref = reference_ratio(core_vx(np.maximum(iref, 1e-18), vdd, temp_c, p), vdd, temp_c, p) * imd
    return iref * core_copy(vdd, temp_c, p)


def residual_pct(model, data):
    """Worst relative difference in percent of model against data, either order of points."""
    model = np.asarray(model, dtype=float)
    data = np.asarray(data, dtype=float)
    if model.shape != data.shape or data.size == 0:
        raise FitError("residual: model and data differ in size or are empty")
    return float(np.max(np.abs(model / data - 1)) * 100)


def worst_pct(pairs):
    """Worst of a list of (label, model, transistors) comparisons: (label, percent)."""
    worst = None
    for label, model, data in pairs:
        pct = residual_pct(model, data)
        if worst is None or pct > worst[1]:
            worst = (label, pct)
    if worst is None:
        raise FitError("no comparison to take a worst case from")
    return worst


def box_tempco_ppm(temp_c, current):
    """Box-method tempco in ppm/C: (max - min) / mean / span, as the tempco bench takes it."""
    temp_c = np.asarray(temp_c, dtype=float)
    current = _positive(current, "tempco")
    span = temp_c.max() - temp_c.min()
    if span <= 0:
        raise FitError("tempco: no temperature span")
    return float((current.max() - current.min()) / current.mean() / span * 1e6)


def match(keys_a, keys_b, what):
    """Index into b for each (temp, vdd) key of a, rounded to the millivolt and the millikelvin."""
    index = {(round(t, 3), round(v, 3)): i for i, (t, v) in enumerate(keys_b)}
    try:
        return np.array([index[(round(t, 3), round(v, 3))] for t, v in keys_a])
    except KeyError as missing:
        raise FitError(f"{what}: no point {missing.args[0]} in the bias run") from None


def fit_all(folder):
    """Every parameter of kaobi.va from the block-run tables in folder.

    Returns (parameters, residuals), residuals in percent of each fitted block figure.
    """
    folder = Path(folder)
    og = read_table(folder / "oguey.dat", ["temp_c", "ibias", "idd"])
    on = read_table(folder / "oguey_turn_on.dat", ["temp_c", "ibias", "idd"])
    on_v = on["sweep"]
    ref = read_table(folder / "ref.dat", ["temp_c", "vdd_v", "imd", "iref", "idd"])
    ref_s = read_table(folder / "ref_supply.dat", ["temp_c", "vx_v", "imd", "iref", "idd"])
    core = read_table(folder / "core.dat", ["temp_c", "vdd_v", "vx_v", "iout", "idd"])
    core_s = read_table(folder / "core_supply.dat", ["temp_c", "ix_a", "vx_v", "iout", "idd"])
    bank = {name: read_table(folder / f"bank_{name}.dat", ["temp_c", "vdd_v", "vout", "iout", "idd"])
            for name in ("src", "snk1", "snk2")}

    p = {"vsat": VSAT}
    res = {}

    # bias block: the working range first with the turn-on taken as fully on,
    # then the turn-on against that current, then the working range again
    og_v = og["sweep"]
    p.update({"von0": -10.0, "von_t": 0.0, "vwid": 0.05})
    p.update(fit_bias(og_v, og["temp_c"], og["ibias"], p))
    for _ in range(2):
        full = bias_current(on_v, on["temp_c"], p) / turn_on(on_v, on["temp_c"], p)
        p.update(fit_turn_on(on_v, on["temp_c"], on["ibias"], full))
        p.update(fit_bias(og_v, og["temp_c"], og["ibias"], p))
    res["bias"] = residual_pct(bias_current(og_v, og["temp_c"], p), og["ibias"])

    # reference: the VX sweep at 1.8 V, and the supply sweep at 44 mV
    p.update(fit_reference(ref["sweep"], ref["temp_c"], ref["imd"], ref["iref"],
                           ref_s["sweep"], ref_s["temp_c"], ref_s["imd"], ref_s["iref"]))
    vx = np.r_[ref["sweep"], ref_s["vx_v"]]
    vdd = np.r_[ref["vdd_v"], ref_s["sweep"]]
    temp = np.r_[ref["temp_c"], ref_s["temp_c"]]
    imd = np.r_[ref["imd"], ref_s["imd"]]
    iref = np.r_[ref["iref"], ref_s["iref"]]
    res["reference"] = residual_pct(reference_ratio(vx, vdd, temp, p) * imd, iref)

    # Md's current over the bias current, the count of bias units copied into it
    og_keys = list(zip(og["temp_c"], og["sweep"]))
    ref_at = match(list(zip(ref_s["temp_c"], ref_s["sweep"])), og_keys, "reference supply")
    p["md_units"] = float(np.mean(_positive(ref_s["imd"], "Md") / og["ibias"][ref_at]))

    # core: the sink sweep at 1.8 V, and the supply sweep at 10 nA
    p.update(fit_core(core["sweep"], core["temp_c"], core["vx_v"], core["iout"],
                      core_s["sweep"], core_s["temp_c"], core_s["vx_v"], core_s["iout"], core_s["ix_a"]))
    ix = np.r_[core["sweep"], core_s["ix_a"]]
    vdd_c = np.r_[core["vdd_v"], core_s["sweep"]]
    temp_c = np.r_[core["temp_c"], core_s["temp_c"]]
    vx_c = np.r_[core["vx_v"], core_s["vx_v"]]
    iout_c = np.r_[core["iout"], core_s["iout"]]
    res["core_vx"] = residual_pct(core_vx(ix, vdd_c, temp_c, p), vx_c)
    res["core_copy"] = residual_pct(core_copy(vdd_c, temp_c, p) * ix, iout_c)

    # bank, one output at a time, 10 nA in
    for name, table in bank.items():
        p.update(fit_bank(name, table["vout"], table["temp_c"], table["iout"], I0))
        use = (table["vout"] >= BANK_WINDOW[0]) & (table["vout"] <= BANK_WINDOW[1])
        res[f"bank_{name}"] = residual_pct(
            bank_copy(name, table["vout"][use], table["temp_c"][use], p) * I0, table["iout"][use])

    # supply current of each stage against the current that scales it
    core_at = match(list(zip(core_s["temp_c"], core_s["sweep"])), og_keys, "core supply")
    ib_ref = og["ibias"][ref_at]
    p["qb_bias"] = float(np.mean(_positive(ref_s["idd"], "reference supply") / ib_ref))
    p["qb_core"] = float(np.mean((core_s["idd"] - og["idd"][core_at]) / core_s["ix_a"]))
    src = bank["src"]
    near = np.abs(src["vout"] - VB0["src"]) < 0.03
    if not near.any():
        raise FitError("bank supply: no point near the source's working voltage")
    p["qb_bank"] = float(np.mean((src["idd"][near] - I0 - src["iout"][near]) / I0))
    for name in ("qb_core", "qb_bank"):
        if p[name] <= 0:
            raise FitError(f"{name}: the stage draws no supply current")
    for name, pct in res.items():
        if pct > FIT_LIMIT_PCT:
            raise FitError(f"{name}: a point lies {pct:.3g}% from the fitted equation, more than {FIT_LIMIT_PCT}%")
    return p, res


def model_card(p, name, comment_lines=()):
    """An ngspice .model card of kaobi.va's parameters."""
    lines = [f"* {line}" for line in comment_lines]
    lines.append(f".model {name} kaobi")
    for key in sorted(p):
        lines.append(f"+ {key}={p[key]:.9g}")
    return "\n".join(lines) + "\n"
