#!/usr/bin/env python3
"""The fractional trim code needed at 27 C, from benches/code_needed.sp's chain lags.

Run by signoff after the deck, in the project's root, with SIGNOFF_DIR the run's folder (the
deck's output is its run.log). The lag at f0 rises with the code (Cf = (6 + code) Cu); the code
needed is where it equals the clock lag (1.5 deg), by linear interpolation between the two codes
around it, or by extrapolation from the end step when it lies beyond the array (a negative
code_needed or one above 15 says so, and the spare at that end is negative).
Prints code_needed, spare_lo (code_needed - 0), spare_hi (15 - code_needed), lsb_deg (mean lag
step of one code, lag(15) - lag(0) over 15) and lag_c08_deg (the reset code's lag).
Exits non-zero when a lag is missing, the operating point is not near vcm, or the lags do not
rise with the code. The temperature (temp_c, printed by the deck) is checked by whoever needs
27 C (scripts/mc_table.py).
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import korvane_meas as km  # noqa: E402

VCM = 0.35
OP_SPAN = 0.1      # the signal path's outputs at their operating point, within 0.1 V of vcm


def figures(text):
    out = {}
    for m in re.finditer(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def lags_of(fig):
    lags = {}
    for name, value in fig.items():
        m = re.fullmatch(r"lag_c(\d\d)", name)
        if m:
            lags[int(m.group(1))] = (value + 180.0) % 360.0 - 180.0   # unwrap to (-180, 180]
    if sorted(lags) != list(range(km.CODE_MAX + 1)):
        raise ValueError(f"lags printed for codes {sorted(lags)}, not 0..{km.CODE_MAX}")
    if not all(0.0 < lags[c] < lags[c + 1] < 10.0 for c in range(km.CODE_MAX)):
        raise ValueError(f"the lags do not rise with the code within 0..10 deg: {lags}")
    return lags


def code_needed(lags, target=km.CLOCK_LAG_DEG):
    """Fractional code where the lag equals target (linear between codes, extrapolated beyond)."""
    top = km.CODE_MAX
    if target <= lags[0]:
        lo = 0
    elif target >= lags[top]:
        lo = top - 1
    else:
        lo = max(c for c in range(top) if lags[c] <= target)
    step = lags[lo + 1] - lags[lo]
    return lo + (target - lags[lo]) / step


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fig = figures((folder / "run.log").read_text())
    for name in ("temp_c", "vtp_op", "vtn_op", "outd_op"):
        if name not in fig:
            raise SystemExit(f"code_needed: the deck printed no {name}")
    for name in ("vtp_op", "vtn_op", "outd_op"):
        if abs(fig[name] - VCM) > OP_SPAN:
            raise SystemExit(f"code_needed: {name} = {fig[name]} V, a false operating point")
    lags = lags_of(fig)
    code = code_needed(lags)
    print(f"code_needed = {code:.6g}")
    print(f"spare_lo = {code:.6g}")
    print(f"spare_hi = {km.CODE_MAX - code:.6g}")
    print(f"lsb_deg = {(lags[km.CODE_MAX] - lags[0]) / km.CODE_MAX:.6g}")
    print(f"lag_c08_deg = {lags[8]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
