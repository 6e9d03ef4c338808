#!/usr/bin/env python3
"""Figures of the start-up bench (benches/startup.sp) from startup.dat in $SIGNOFF_DIR.

settle_us: the latest, over vtp, vtn, outd, outi and outq, of the time after which the output
stays within BOUND of v(vcm) to the end of the run (the time of its last sample outside the band,
or of its first sample if it never leaves it). Also settle_<node>_us, dev_end_mv (the largest
|v - vcm| at the end, mV) and idd_end_ua (the supply current over the last 10 us).
Fails (exit 1) if the file is missing or short, if the run ends before END_MIN, if any output is
outside the band at its last sample (it never settles), or if an op-amp's reference diode carries
no current at the end (vdd - v(ib) under IB_MIN), where dead op-amps could leave their resistor
networks at vcm and pass the band check.
"""
import os
import sys
from pathlib import Path

import numpy as np

BOUND = 5e-3            # V, the band around vcm
END_MIN = 100e-6        # s, the run must reach at least this time
IB_MIN = 0.4            # V, vdd - v(ib) of each op-amp's reference diode when it conducts 10 uA
OUTPUTS = {"vtp": "v(xdut.vtp)", "vtn": "v(xdut.vtn)", "outd": "v(outd)", "outi": "v(outi)",
           "outq": "v(outq)"}
BIAS = ["v(xdut.bp)", "v(xdut.bn)", "v(xdut.bd)", "v(xdut.bi)", "v(xdut.bq)"]
NAMES = ["v(vcm)"] + list(OUTPUTS.values()) + ["v(vdd)"] + BIAS + ["i(vdd)"]


class PostError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise PostError(f"missing {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 100:
        raise PostError(f"{path.name}: {len(lines)} lines, too short")
    head = lines[0].split()
    for name in NAMES:
        if name not in head:
            raise PostError(f"{path.name}: no column {name}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise PostError(f"{path.name}: {data.shape} values, not {len(head)} finite columns")
    return data[:, 0], {n: data[:, head.index(n)] for n in NAMES}


def settle_time(t, dev):
    outside = np.nonzero(np.abs(dev) > BOUND)[0]
    if outside.size and outside[-1] == len(t) - 1:
        return None
    return t[outside[-1]] if outside.size else t[0]


def figures(t, v):
    if t[-1] < END_MIN:
        raise PostError(f"the run ends at {t[-1] * 1e6:.1f} us, before {END_MIN * 1e6:.0f} us")
    out, worst, dev_end = {}, 0.0, 0.0
    for node, name in OUTPUTS.items():
        dev = v[name] - v["v(vcm)"]
        ts = settle_time(t, dev)
        if ts is None:
            raise PostError(f"{node} is {dev[-1] * 1e3:.2f} mV from vcm at the end: never settles")
        out[f"settle_{node}_us"] = ts * 1e6
        worst = max(worst, ts)
        dev_end = max(dev_end, abs(dev[-1]))
    for name in BIAS:
        head = v["v(vdd)"][-1] - v[name][-1]
        if head < IB_MIN:
            raise PostError(f"{name}: vdd - v(ib) = {head:.3f} V at the end, its op-amp unbiased")
    last = t >= t[-1] - 10e-6
    out["settle_us"] = worst * 1e6
    out["dev_end_mv"] = dev_end * 1e3
    out["idd_end_ua"] = -float(np.mean(v["i(vdd)"][last])) * 1e6
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        t, v = read(folder / "startup.dat")
        for name, value in figures(t, v).items():
            print(f"{name} = {value:.6g}")
    except PostError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
