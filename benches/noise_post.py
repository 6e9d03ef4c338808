#!/usr/bin/env python3
"""Figures of the noise bench (benches/noise.sp) from the files it writes in $SIGNOFF_DIR.

For each state of the I demodulator's clock (hi, lo):
  noise_<st>_f0.raw    .noise at f0, every device's contribution at outi (ngspice ascii raw)
  noise_<st>_f8.raw    the same at f0/8
  noise_<st>_sweep.dat onoise_spectrum and inoise_spectrum, 1 Hz to 100 MHz, 50 points a decade
The path's gain at f0 is |G| = onoise/inoise at f0. The I demodulator's op-amp (devices under
xdi.xop) adds S_op(f), the sum in power of its devices' contributions at outi. Then
  in_path = sqrt(S_outi(f0) - S_op(f0)) / |G|,  in_demod = sqrt(S_op(f0/8)) / |G|,
  in = sqrt(in_path^2 + in_demod^2); in_fa is the worse state.
From the worse state's spectrum: outi's rms noise over the sweep and above fs/2 (fs = 16 f0), and
the density that a point sampler at fs folds onto f0: sqrt(sum of S(|f0 + k fs|)^2 over every k
with |f0 + k fs| up to 100 MHz), log-log interpolated between the sweep's points.
Any missing file, missing device group or inconsistent sum fails the run (exit 1).
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

OP_GROUP = ".xdi.xop."       # the I demodulator's op-amp, in ngspice's noise vector names
FS_OVER_F0 = 16
F_TOP = 100e6


class PostError(Exception):
    pass


def read_raw(path):
    """ngspice ascii raw file of one plot: {name: numpy array}."""
    if not path.is_file():
        raise PostError(f"missing {path.name}")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as exc:
        raise PostError(f"{path.name}: not an ascii raw file ({exc})")
    names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    tokens = " ".join(lines[ival + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise PostError(f"{path.name}: {len(tokens)} values for {npts} x {nvar} variables")
    data = np.array([float(t.split(",")[0]) for t in tokens]).reshape(npts, nvar + 1)[:, 1:]
    out = dict(zip(names, data.T))
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path.name}: values that are not finite")
    return out


def device_totals(raw):
    """Each device's total contribution (V/rtHz at outi). ngspice names them onoise.<device> or
    onoise_<device>, and their components (.id, .1overf, _thermal...) <total>.<part> or
    <total>_<part>: a total is a name whose parent, up to its last dot or underscore, is not
    itself a vector."""
    names = [n for n in raw if n.startswith("onoise") and n != "onoise_spectrum"]
    nameset = set(names)
    return {n: raw[n] for n in names
            if n.rsplit(".", 1)[0] not in nameset and n.rsplit("_", 1)[0] not in nameset}


def point(raw, label):
    """S_outi, S_op (V^2/Hz) and |G| (ohm) at the file's single frequency."""
    totals = device_totals(raw)
    if "inoise_spectrum" not in raw or not totals:
        raise PostError(f"{label}: no inoise_spectrum or no device contributions")
    s_out = sum(float(v[0]) ** 2 for v in totals.values())
    if "onoise_spectrum" in raw:
        s_check = float(raw["onoise_spectrum"][0]) ** 2
        if abs(s_out / s_check - 1.0) > 1e-3:
            raise PostError(f"{label}: devices sum to {s_out:.4g}, onoise {s_check:.4g} V^2/Hz")
    op = [n for n in totals if OP_GROUP in n]
    if len(op) < 10:
        raise PostError(f"{label}: only {len(op)} contributions under {OP_GROUP}")
    s_op = sum(float(totals[n][0]) ** 2 for n in op)
    gain = math.sqrt(s_out) / float(raw["inoise_spectrum"][0])
    return s_out, s_op, gain


def read_sweep(path):
    if not path.is_file():
        raise PostError(f"missing {path.name}")
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    if d.shape[0] < 100 or d.shape[1] < 3 or not np.all(np.isfinite(d)):
        raise PostError(f"{path.name}: {d.shape} values, too few or not finite")
    return d[:, 0], d[:, 1]


def trapezoid(y, x):
    y, x = np.asarray(y), np.asarray(x)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def loglog(f, s, fq):
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(s)))


def state_figures(folder, st):
    s0, op0, g0 = point(read_raw(folder / f"noise_{st}_f0.raw"), f"{st} f0")
    _, op8, _ = point(read_raw(folder / f"noise_{st}_f8.raw"), f"{st} f0/8")
    if s0 - op0 < 0:
        raise PostError(f"{st}: the op-amp's share exceeds the total")
    in_path = math.sqrt(s0 - op0) / g0
    in_demod = math.sqrt(op8) / g0
    return {"in": math.hypot(in_path, in_demod), "in_path": in_path, "in_demod": in_demod,
            "gain": g0, "outi_f0": math.sqrt(s0), "op_f0": math.sqrt(op0),
            "op_f8": math.sqrt(op8)}


def spectrum_figures(folder, st, f0, gain):
    f, s = read_sweep(folder / f"noise_{st}_sweep.dat")
    if f[0] > 1.01 or f[-1] < 0.99 * F_TOP:
        raise PostError(f"sweep covers {f[0]:.3g} to {f[-1]:.3g} Hz, not 1 Hz to 100 MHz")
    fs = FS_OVER_F0 * f0
    rms = math.sqrt(trapezoid(s ** 2, f))
    above = f >= fs / 2
    fa = np.concatenate(([fs / 2], f[above]))
    sa = np.concatenate((loglog(f, s, [fs / 2]), s[above]))
    rms_above = math.sqrt(trapezoid(sa ** 2, fa))
    kmax = int((F_TOP - f0) // fs)
    kmin = -int((F_TOP + f0) // fs)
    fk = np.abs(f0 + fs * np.arange(kmin, kmax + 1))
    fk = fk[(fk >= f[0]) & (fk <= F_TOP)]
    fold = math.sqrt(np.sum(loglog(f, s, fk) ** 2))
    return {"outi_rms_uv": rms * 1e6, "outi_rms_above_uv": rms_above * 1e6,
            "fold_outi_uv": fold * 1e6, "fold_in_pa": fold / gain * 1e12,
            "fold_aliases": len(fk)}


def figures(folder, f0):
    per = {st: state_figures(folder, st) for st in ("hi", "lo")}
    worst = max(per, key=lambda st: per[st]["in"])
    out = {}
    for st in ("hi", "lo"):
        out[f"in_{st}_fa"] = per[st]["in"] * 1e15
        out[f"in_path_{st}_fa"] = per[st]["in_path"] * 1e15
        out[f"in_demod_{st}_fa"] = per[st]["in_demod"] * 1e15
        out[f"gain_{st}_mohm"] = per[st]["gain"] * 1e-6
    out["in_fa"] = per[worst]["in"] * 1e15
    out["in_path_fa"] = per[worst]["in_path"] * 1e15
    out["in_demod_fa"] = per[worst]["in_demod"] * 1e15
    out["outi_f0_nv"] = per[worst]["outi_f0"] * 1e9
    out["demod_op_f0_nv"] = per[worst]["op_f0"] * 1e9
    out["demod_op_f8_nv"] = per[worst]["op_f8"] * 1e9
    out.update(spectrum_figures(folder, worst, f0, per[worst]["gain"]))
    return out


def read_f0(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise PostError("missing run.log")
    for line in log.read_text().splitlines():
        if line.startswith("f0_hz = "):
            return float(line.split("=")[1])
    raise PostError("run.log has no f0_hz")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f0 = read_f0(folder)
        for name, value in figures(folder, f0).items():
            print(f"{name} = {value:.6g}")
    except PostError as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
