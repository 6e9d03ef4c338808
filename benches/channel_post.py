#!/usr/bin/env python3
"""Figures of the channel bench (benches/channel.sp) from its waveforms (channel.dat).

Run by signoff after the deck, in the project's root, with SIGNOFF_DIR the run's folder.
Rate alone (20 nA): the drive reference has phase 0 at t = 0. Polarity A of the chopped clocks
covers 4 cycles from the first chopping boundary (91.5 deg), polarity B the 4 cycles after;
every figure is a continuous chopped mean (half the difference of the two polarities' means,
benches/korvane_meas.py).
Prints scale_mv_per_na, i_mv, q_mv and idd_ua; also i_adc_mv, I from the ADC samples.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import korvane_meas as km  # noqa: E402

RATE_NA = 20.0          # rate current of the deck (isig), nA
SETTLE = km.CHOP_SETTLE   # cycles before polarity A (benches/gen_clocks.py)
NAMES = ["v(outi)", "v(outq)", "v(csi)", "v(csq)", "i(vdd)", "v(t0)"]


def figures(path):
    t, v = km.read_wrdata(path, NAMES)
    for node in ("v(outi)", "v(outq)"):
        km.check_near(node, v[node], 0.35, 0.3)       # full scale here is about +-0.05 V
    f0, t_a, t_b, n = km.chop_windows(float(v["v(t0)"][0]), SETTLE)
    period = 1.0 / f0
    _, _, i_v = km.chopped_mean(t, v["v(outi)"], f0, t_a, t_b, n)
    _, _, q_v = km.chopped_mean(t, v["v(outq)"], f0, t_a, t_b, n)
    _, _, i_adc = km.chopped_adc_mean(t, v["v(outi)"], f0, 0.0, t_a, t_b, n)
    # supply current: the vdd source's current flows into its + terminal, so the channel
    # draws -i(vdd); averaged over both polarities' cycles
    idd = -km.mean_over(t, v["i(vdd)"], t_a, t_b + n * period)
    return {
        "scale_mv_per_na": i_v * 1e3 / RATE_NA,
        "i_mv": i_v * 1e3,
        "q_mv": q_v * 1e3,
        "i_adc_mv": i_adc * 1e3,
        "idd_ua": idd * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder / "channel.dat").items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
