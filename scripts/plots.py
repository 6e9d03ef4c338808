#!/usr/bin/env python3
"""The datasheet's curves (doc/datasheet.md) as small PNGs, from the runs of `make plots`.

    make plots        # runs the benches below into build/plots/, then this script

GENERATED pictures: edit this script, not the PNGs. Every run is on the drawn op-amp and TIA's
extracted netlists (signoff/korvane.toml's layout keys), no mismatch:
  build/plots/code_needed/spec/code_needed/C_temp_27.0/run.log   the chain lag at f0 against the
      code at 27 C (benches/code_needed.sp: AC, motional current to outd), corners tt, slow, fast
  build/signoff/model_params/spec/model/C/model_params.txt        the model's parameters at each
      corner (benches/model.py, the runs of `make model_params`), for the model's phase error
      against temperature after a 27 C trim (build/model/korvane_model +task=sweep); the same
      run's command.log gives the transistors' chain lag at -40, 27 and 85 C at the model's
      trimmed code (drawn as points)
  build/plots/tia_loop/spec/tia_loop/tt_cpad_P/tia_loop_cN.dat    the TIA loop gain (Tian's
      probe, benches/tia_loop.sp) at tt, Cpad 2 and 10 pF, at the floor code and at 15
  build/plots/noise/spec/noise/tt/noise_hi_sweep.dat              outi's noise spectrum
      (benches/noise.sp, .noise: an estimate), with the density that a point sampler at 16 f0
      folds onto f0 (benches/noise_post.py's fold_outi_uv) as a line
Writes doc/plot_lag_code.png, doc/plot_phase_temp.png, doc/plot_tia_loop.png and
doc/plot_noise.png. A missing or garbled run fails (exit 1); nothing is drawn from a partial set.
The layout's picture is doc/korvane_tia_layout.png (make layout_png).
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import code_needed_post as cnp  # noqa: E402
import korvane_meas as km  # noqa: E402

RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
MODEL = ROOT / "build" / "model" / "korvane_model"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (5.2, 3.4)
DPI = 110


def figures(path):
    """The `name = value` lines of a log; a missing file fails."""
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing (make plots)")
    return cnp.figures(path.read_text())


def read_columns(path, ncol):
    """A wrdata file with a header line: ncol columns of numbers."""
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing (make plots)")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != ncol or len(data) < 10 or not np.isfinite(data).all():
        raise SystemExit(f"plots: {path}: not {ncol} columns of numbers")
    return data


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote doc/{name}")


def lag_code():
    fig, ax = plt.subplots(figsize=SIZE)
    codes = np.arange(km.CODE_MAX + 1)
    for c in CORNERS:
        lags = cnp.lags_of(figures(RUNS / "code_needed" / "spec" / "code_needed" / f"{c}_temp_27.0" / "run.log"))
        y = [lags[k] for k in codes]
        ax.plot(codes, y, "o-", ms=3, color=COLOURS[c],
                label=f"{c}: code needed {cnp.code_needed(lags):.2f}")
    ax.axhline(km.CLOCK_LAG_DEG, color="k", lw=0.8, ls="--", label="clock lag 1.5 deg")
    ax.set_xlabel("Cf code")
    ax.set_ylabel("chain lag at f0 (deg)")
    ax.set_title("Chain lag against code, 27 C (extracted, AC)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "plot_lag_code.png")


def phase_temp():
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        folder = ROOT / "build" / "signoff" / "model_params" / "spec" / "model" / c
        params = folder / "model_params.txt"
        if not params.exists():
            raise SystemExit(f"plots: {params} is missing (make model_params)")
        proc = subprocess.run([str(MODEL), f"+params={params}", "+task=sweep"],
                              capture_output=True, text=True, timeout=120)
        if proc.returncode != 0:
            raise SystemExit(f"plots: the model's sweep at {c} failed: {proc.stderr[-300:]}")
        pts = []
        for line in proc.stdout.splitlines():
            m = re.match(r"#\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*$", line)
            if m:
                pts.append((float(m.group(1)), float(m.group(2))))
        if len(pts) < 20:
            raise SystemExit(f"plots: the model's sweep at {c} printed {len(pts)} points")
        t, e = np.array(pts).T
        ax.plot(t, e, "-", color=COLOURS[c], label=f"{c} (model)")
        fig_c = figures(folder / "command.log")
        code_m = int(fig_c["model_code"])
        tt = [-40.0, 27.0, 85.0]
        lag_t = [fig_c[f"lag_transistors_{'m' if x < 0 else 'p'}{abs(x):.0f}"] for x in tt]
        ax.plot(tt, np.array(lag_t) - km.CLOCK_LAG_DEG, "o", color=COLOURS[c], ms=4,
                label=f"{c} (transistors, AC, code {code_m})")
    ax.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    ax.axhline(0.2, color="0.5", lw=0.6, ls=":")
    ax.axhline(-0.2, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("phase error (deg)")
    ax.set_title("Phase error after a 27 C trim (nominal part)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    save(fig, "plot_phase_temp.png")


def tia_loop():
    fig, (am, ph) = plt.subplots(2, 1, figsize=(5.2, 4.6), sharex=True)
    for cpad, floor in (("2p", km.floor_code(2.0)), ("10p", km.floor_code(10.0))):
        folder = RUNS / "tia_loop" / "spec" / "tia_loop" / f"tt_cpad_{cpad}"
        log = figures(folder / "run.log")
        for code, ls in ((floor, "-"), (km.CODE_MAX, "--")):
            d = read_columns(folder / f"tia_loop_c{code}.dat", 3)
            pm = log[f"pm_c{code:02d}"]
            lab = f"{cpad}F, code {code}: PM {pm:.1f} deg"
            am.semilogx(d[:, 0], 20 * np.log10(d[:, 1]), ls, label=lab)
            ph.semilogx(d[:, 0], d[:, 2], ls, label=lab)
    am.axhline(0, color="k", lw=0.6)
    ph.axhline(-180 + 50, color="0.5", lw=0.6, ls=":")
    am.set_ylabel("|T| (dB)")
    ph.set_ylabel("phase of T (deg)")
    ph.set_xlabel("frequency (Hz)")
    am.set_title("TIA loop gain at tt (extracted, Tian's probe)", fontsize=9)
    am.set_ylim(-60, 120)
    for a in (am, ph):
        a.grid(alpha=0.3)
    am.legend(fontsize=6)
    save(fig, "plot_tia_loop.png")


def noise():
    folder = RUNS / "noise" / "spec" / "noise" / "tt"
    d = read_columns(folder / "noise_hi_sweep.dat", 3)
    fig_n = figures(folder / "post.log")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(d[:, 0], d[:, 1] * 1e9, label="outi noise density (.noise, I clock high)")
    ax.axhline(fig_n["fold_outi_uv"] * 1e3, color="tab:red", ls="--",
               label=f"folded onto f0 by a point sampler at 16 f0: {fig_n['fold_outi_uv']:.2f} uV/rtHz")
    ax.axvline(8 * (1.0 / (2 * np.pi * np.sqrt(730000 * 4e-15))), color="0.5", lw=0.6, ls=":",
               label="fs/2 = 8 f0")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("nV/rtHz at outi")
    ax.set_title(f"Output noise at tt (extracted; estimate), outi {fig_n['outi_rms_uv']:.0f} uV rms",
                 fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6)
    save(fig, "plot_noise.png")


def main():
    if not MODEL.exists():
        raise SystemExit(f"plots: {MODEL} is missing (make model)")
    lag_code()
    phase_temp()
    tia_loop()
    noise()
    return 0


if __name__ == "__main__":
    sys.exit(main())
