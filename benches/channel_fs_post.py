#!/usr/bin/env python3
"""Figures of the full-scale channel bench (benches/channel_fs.sp) from its three runs.

Each run: rate alone at isig (20, 50, -50 nA), one cycle a polarity after the first chopping
boundary; scale = the continuous chopped mean of outi per nA (benches/korvane_meas.py). Prints scale_p20,
scale_p50, scale_n50 (mV/nA), outd_pk_mv (the largest |outd - vcm| of the -50 nA run) and
fs_dev_pct = 100 x the larger |scale(+-50 nA) / scale(20 nA) - 1|. Exits non-zero when a run's
file is missing or garbled, or a scale is not positive.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import korvane_meas as km  # noqa: E402

SETTLE = km.CHOP_SETTLE   # cycles before polarity A (benches/gen_clocks.py)
NCYC = 1                # cycles a polarity (benches/clocks_rate_track_short.inc)
RUNS = {"p20": 20.0, "p50": 50.0, "n50": -50.0}
NAMES = ["v(outi)", "v(outq)", "v(outd)", "v(t0)"]


def scale(path, rate_na):
    """(mV/nA, largest |outd - vcm| in mV) of one run."""
    t, v = km.read_wrdata(path, NAMES)
    for node in ("v(outi)", "v(outq)", "v(outd)"):
        km.check_near(node, v[node], 0.35, 0.3)
    f0, t_a, t_b, n = km.chop_windows(float(v["v(t0)"][0]), SETTLE, NCYC)
    _, _, i_v = km.chopped_mean(t, v["v(outi)"], f0, t_a, t_b, n)
    pk = float(np.max(np.abs(np.asarray(v["v(outd)"]) - 0.35)))
    return i_v * 1e3 / rate_na, pk * 1e3


def figures(folder):
    out = {}
    pk = {}
    for tag, rate in RUNS.items():
        s, pk[tag] = scale(Path(folder) / f"channel_fs_{tag}.dat", rate)
        if not s > 0.0:
            raise ValueError(f"scale at {rate:g} nA is {s:g} mV/nA: not positive")
        out[f"scale_{tag}"] = s
    out["outd_pk_mv"] = pk["n50"]
    out["fs_dev_pct"] = 100.0 * max(abs(out[f"scale_{t}"] / out["scale_p20"] - 1.0)
                                    for t in ("p50", "n50"))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (OSError, ValueError) as exc:
        print(f"channel_fs_post: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
