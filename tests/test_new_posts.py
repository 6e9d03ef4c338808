"""Tests of benches/opamp_sat_post.py and benches/channel_fs_post.py on synthetic data with known
answers (no ngspice): the figures, the worst picked in either order, and the failures that a
missing or garbled file must give."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))

import channel_fs_post as fs  # noqa: E402
import opamp_sat_post as sat  # noqa: E402


# ------------------------------------------------------------------------ opamp_sat

def show_table(devs):
    """ngspice `show m : vds vdsat id` text for {name: (vds, vdsat)}, in two blocks."""
    names = list(devs)
    out = []
    for block in (names[: len(names) // 2], names[len(names) // 2:]):
        out.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        out.append("     device " + " ".join(block))
        out.append("      model " + " ".join("x:nshort_model" for _ in block))
        out.append("        vds " + " ".join(f"{devs[n][0]:.6g}" for n in block))
        out.append("      vdsat " + " ".join(f"{devs[n][1]:.6g}" for n in block))
        out.append("         id " + " ".join("1e-05" for _ in block))
        out.append("")
    return "\n".join(out)


def write_sat(folder, hi, lo):
    (folder / "opamp_sat_hi.txt").write_text(show_table(hi))
    (folder / "opamp_sat_lo.txt").write_text(show_table(lo))


DEVS = {"m.xdi.xop.xm3.msky130": (0.30, 0.20), "m.xdq.xop.xm3.msky130": (0.31, 0.20),
        "m.xd.xop.xm7.msky130_": (0.25, 0.10), "m.xdi.xt1n.msky130_fd": (0.0, 0.28),
        "m.xtp.xop.xm5.msky130": (0.40, 0.06), "m.xtp.x4.msky130_fd_p": (0.0, 0.3)}


def test_sat_least_margin(tmp_path, capsys):
    hi = dict(DEVS)
    lo = dict(DEVS, **{"m.xdq.xop.xm3.msky130": (0.28, 0.20)})
    write_sat(tmp_path, hi, lo)
    assert sat.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "sat_min_mv = 80.0" in out                    # xdq's xm3 at clocks lo
    assert "sat_min_at: m.xdq.xop.xm3" in out and "(clocks lo)" in out
    assert "sat_xm3_mv = 80.0" in out and "sat_xm7_mv = 150.0" in out
    # the switch (t1n) and a flattened device (x4) are no op-amp devices
    assert "t1n" not in out and "x4" not in out


def test_sat_worst_in_either_state(tmp_path, capsys):
    hi = dict(DEVS, **{"m.xd.xop.xm7.msky130_": (0.12, 0.10)})
    write_sat(tmp_path, hi, dict(DEVS))
    assert sat.main(str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "sat_min_mv = 20.0" in out and "(clocks hi)" in out


def test_sat_missing_or_empty_fails(tmp_path):
    assert sat.main(str(tmp_path)) == 1
    write_sat(tmp_path, {"m.xdi.xt1n.msky130_fd": (0.0, 0.2)}, {"m.xdi.xt1n.msky130_fd": (0.0, 0.2)})
    assert sat.main(str(tmp_path)) == 1                  # no op-amp device at all
    (tmp_path / "opamp_sat_hi.txt").write_text(
        "     device m.xd.xop.xm1.msky13\n        vds 0.5\n         id 1e-6\n")
    with pytest.raises(ValueError):                      # vdsat missing
        sat.main(str(tmp_path))


# ------------------------------------------------------------------------ channel_fs

def fs_record(path, rate_na, scale_mv_per_na, outd_pk=0.1, f0=2945.0, step=0.2e-6):
    """outi of an ideal chopped chain: polarity A (from the first boundary) holds +s x rate on average,
    polarity B its negative, with a 2nd-harmonic ripple that whole cycles cancel."""
    period = 1.0 / f0
    t = np.arange(0.0, 2.3 * period, step)
    pol = np.where(t < (fs.SETTLE + 1.0) * period, 1.0, -1.0)
    mean = scale_mv_per_na * 1e-3 * rate_na
    outi = 0.35 + pol * mean + 0.01 * np.sin(4 * math.pi * f0 * t)
    outq = 0.35 + 0.002 * np.sin(2 * math.pi * f0 * t)
    outd = 0.35 + outd_pk * np.sin(2 * math.pi * f0 * t)
    t0 = np.full_like(t, period)
    head = "time v(outi) time v(outq) time v(outd) time v(t0)"
    rows = np.column_stack([t, outi, t, outq, t, outd, t, t0])
    np.savetxt(path, rows, header=head, comments="")


def test_fs_known_answer(tmp_path):
    fs_record(tmp_path / "channel_fs_p20.dat", 20.0, 1.26)
    fs_record(tmp_path / "channel_fs_p50.dat", 50.0, 1.26 * 0.99)
    fs_record(tmp_path / "channel_fs_n50.dat", -50.0, 1.26 * 1.004, outd_pk=0.15)
    out = fs.figures(tmp_path)
    assert out["scale_p20"] == pytest.approx(1.26, rel=1e-3)
    assert out["fs_dev_pct"] == pytest.approx(1.0, rel=0.02)        # the worse of -1 % and +0.4 %
    assert out["outd_pk_mv"] == pytest.approx(150.0, rel=1e-3)
    # the worse side in the other order
    fs_record(tmp_path / "channel_fs_p50.dat", 50.0, 1.26 * 1.002)
    fs_record(tmp_path / "channel_fs_n50.dat", -50.0, 1.26 * 0.98)
    assert fs.figures(tmp_path)["fs_dev_pct"] == pytest.approx(2.0, rel=0.02)


def test_fs_sign_and_missing_fail(tmp_path):
    fs_record(tmp_path / "channel_fs_p20.dat", 20.0, 1.26)
    fs_record(tmp_path / "channel_fs_p50.dat", 50.0, 1.26)
    with pytest.raises((OSError, ValueError)):           # the -50 nA run is missing
        fs.figures(tmp_path)
    import os
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert fs.main() == 1                            # and the post says so with exit 1
    finally:
        del os.environ["SIGNOFF_DIR"]
    fs_record(tmp_path / "channel_fs_n50.dat", 50.0, 1.26)   # written with the wrong sign
    with pytest.raises(ValueError):
        fs.figures(tmp_path)
    (tmp_path / "channel_fs_n50.dat").write_text("time v(outi)\n0 garbled\n")
    with pytest.raises((ValueError, OSError)):
        fs.figures(tmp_path)
