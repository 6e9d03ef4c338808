"""benches/lag_candidates.py's measurement code: the lag read by the bench's own AC lines from
ngspice on a first-order RC of known phase (no kit), an inverted gain and a missing output that
must fail, the drive margin of a known clipped transfer, and the candidate's sizes set in a copy
of korvane_opamp_lag."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
import lag_candidates as lc  # noqa: E402

R, C = 100e3, 9.4e-12          # atan(w0 R C) = 0.998 deg at f0


def rc_log(tmp_path, gain):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "\n".join([
        "rc lag case",
        "vdm vdm 0 dc 0 ac 1",
        "vcms vcm 0 0.35",
        f"e1 x vcm vdm 0 {gain}",
        f"r1 x outd {R:g}",
        f"c1 outd vcm {C:g}",
        ".control", lc.ac_lines("rc"), "quit 0", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text(lc.SPICEINIT)
    (tmp_path / "rc.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return p.stdout


def test_rc_lag_known(tmp_path):
    want = math.degrees(math.atan(2 * math.pi * lc.F0 * R * C))
    assert lc.lag_from_log(rc_log(tmp_path, 1), "rc") == pytest.approx(want, abs=1e-6)


def test_inverted_gain_fails(tmp_path):
    log = rc_log(tmp_path, -1)
    with pytest.raises(ValueError):
        lc.lag_from_log(log, "rc")


def test_missing_output_fails(tmp_path):
    log = rc_log(tmp_path, 1)
    with pytest.raises(ValueError):
        lc.lag_from_log(log, "v18_tp27_hi")
    with pytest.raises(ValueError):
        lc.lag_from_log("\n".join(l for l in log.splitlines() if not l.startswith("h_im_")), "rc")
    with pytest.raises(ValueError):
        lc.lag_deg(0.0, 0.0)


def test_drive_margin_known():
    v = np.arange(1, 51) * 0.01
    y0 = 2e-3
    # outd clips 0.3 V below vcm: the -0.31 V step is 3.2 % short
    m, reached = lc.drive_margin(-v, np.maximum(-v, -0.3) + y0, y0)
    assert m == pytest.approx(0.30) and not reached
    m, reached = lc.drive_margin(v, v + y0, y0)
    assert m == pytest.approx(0.50) and reached
    m, reached = lc.drive_margin(v, 0.98 * v + y0, y0)
    assert m == 0.0 and not reached
    assert lc.gain_err_at(v, 1.005 * v + y0, y0, 0.1) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        lc.drive_margin(np.concatenate([v, -v]), np.concatenate([v, -v]), 0.0)
    with pytest.raises(ValueError):
        lc.drive_margin(v[::-1], v[::-1], 0.0)
    with pytest.raises(ValueError):
        lc.drive_margin([], [], 0.0)


def test_sized_opamp():
    text = (ROOT / "cells" / "korvane_opamp_lag.spice").read_text()
    out = lc.sized_opamp(text, dict(wp=8, lp=4, wt=36, ws=15, wc=28.4))
    assert "params: wp=8 lp=4 wt=36 ws=15 wc=28.4" in out
    assert out.count("\n") == text.count("\n")
    with pytest.raises(ValueError):
        lc.sized_opamp(text, dict(wp=8, lp=4, wt=36, ws=15))
