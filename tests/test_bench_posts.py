"""Tests of benches/startup_post.py and benches/noise_post.py on synthetic data with known answers
(no ngspice): the figures, and the failures that a missing, short or never-settling record, a dead
bias or an inconsistent noise file must give."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
BENCHES = HERE.parent / "benches"
sys.path.insert(0, str(BENCHES))

import noise_post as npost  # noqa: E402
import startup_post as spost  # noqa: E402


# ------------------------------------------------------------------------ start-up

def startup_record(path, settle=(14e-6, 14e-6, 8e-6, 8e-6, 8e-6), tend=150e-6, dead=None,
                   end_dev=None):
    """Outputs start at 0, overshoot to vcm + 0.3 V and step to vcm + 0.1 mV at their settle
    time; vcm ramps to 0.35 V over 10 us; every reference diode at vdd - 0.9 V unless dead."""
    t = np.linspace(0.0, tend, 3001)
    vcm = 0.35 * np.minimum(t / 10e-6, 1.0)
    vdd = 1.8 * np.minimum(t / 10e-6, 1.0)
    cols = [vcm]
    for k, ts in enumerate(settle):
        v = np.where(t < ts, vcm + 0.3, vcm + 1e-4)
        if end_dev is not None and k == 4:
            v = np.where(t > tend - 5e-6, vcm + end_dev, v)
        cols.append(v)
    cols.append(vdd)
    for k in range(5):
        cols.append(vdd - (0.05 if dead == k else 0.9))
    cols.append(np.full_like(t, -387e-6))
    head = " ".join(["time"] + spost.NAMES)
    rows = "\n".join(" ".join(f"{x:.10e}" for x in r) for r in np.column_stack([t] + cols))
    path.write_text(head + "\n" + rows + "\n")


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / script)], env=env,
                          capture_output=True, text=True, timeout=60)


def figures_of(out):
    return dict((l.split(" = ")[0], float(l.split(" = ")[1])) for l in out.splitlines())


def test_startup_settle_time(tmp_path):
    startup_record(tmp_path / "startup.dat")
    proc = run_post("startup_post.py", tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    step = 150e-6 / 3000
    # the last sample outside the band is the one just before the step
    assert fig["settle_us"] == pytest.approx(14.0 - step * 1e6, abs=step * 1e6 * 1.01)
    assert fig["settle_outd_us"] == pytest.approx(8.0 - step * 1e6, abs=step * 1e6 * 1.01)
    assert fig["dev_end_mv"] == pytest.approx(0.1, rel=1e-5)
    assert fig["idd_end_ua"] == pytest.approx(387.0, rel=1e-5)


def test_startup_never_settles_fails(tmp_path):
    startup_record(tmp_path / "startup.dat", end_dev=6e-3)
    proc = run_post("startup_post.py", tmp_path)
    assert proc.returncode != 0 and "never settles" in proc.stderr


def test_startup_dead_bias_fails(tmp_path):
    startup_record(tmp_path / "startup.dat", dead=3)
    proc = run_post("startup_post.py", tmp_path)
    assert proc.returncode != 0 and "unbiased" in proc.stderr


def test_startup_missing_or_short_fails(tmp_path):
    assert run_post("startup_post.py", tmp_path).returncode != 0
    startup_record(tmp_path / "startup.dat", tend=50e-6)
    proc = run_post("startup_post.py", tmp_path)
    assert proc.returncode != 0 and "before" in proc.stderr


# ------------------------------------------------------------------------ noise

def write_raw(path, freq, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{freq:.12e}")
    lines += [f"\t{v:.12e}" for v in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def noise_vectors(op_density, gain=2e6):
    """Devices: a path resistor (100 nV) and an op-amp transistor group under xdi.xop whose
    total is op_density; components that must not be counted twice."""
    path_nv, op = 100e-9, op_density
    m = "onoise.m.xdi.xop.xm1.msky130_fd_pr__pfet_01v8"
    total = math.hypot(path_nv, op)
    vec = {"inoise_spectrum": total / gain, "onoise_r.xrrp.rnp": path_nv,
           "onoise_r.xrrp.rnp_thermal": path_nv, "onoise_r.xrrp.rnp_1overf": 0.0}
    for k in range(10):
        name = m.replace("xm1", f"xm{k + 1}")
        vec[name] = op / math.sqrt(10)
        vec[name + ".id"] = op / math.sqrt(20)
        vec[name + ".1overf"] = op / math.sqrt(20)
    vec["onoise_spectrum"] = total
    return vec


def noise_folder(folder, f0, op_f0=50e-9, op_f8=150e-9, flat=200e-9):
    for st in ("hi", "lo"):
        write_raw(folder / f"noise_{st}_f0.raw", f0, noise_vectors(op_f0))
        write_raw(folder / f"noise_{st}_f8.raw", f0 / 8, noise_vectors(op_f8))
        f = np.logspace(0, 8, 401)
        s = np.full_like(f, flat)
        rows = "\n".join(f"{a:.10e} {b:.10e} {b / 2e6:.10e}" for a, b in zip(f, s))
        (folder / f"noise_{st}_sweep.dat").write_text(
            "frequency onoise_spectrum inoise_spectrum\n" + rows + "\n")
    (folder / "run.log").write_text(f"f0_hz = {f0}\n")


def test_noise_parts_and_folding(tmp_path):
    f0 = 2945.294
    noise_folder(tmp_path, f0)
    proc = run_post("noise_post.py", tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    # path: 100 nV at outi over 2 Mohm = 50 fA; the op-amp at f0/8: 150 nV -> 75 fA
    assert fig["in_path_fa"] == pytest.approx(50.0, rel=1e-5)
    assert fig["in_demod_fa"] == pytest.approx(75.0, rel=1e-5)
    assert fig["in_fa"] == pytest.approx(math.hypot(50.0, 75.0), rel=1e-5)
    # a flat 200 nV/rtHz from 1 Hz to 100 MHz: rms 200n sqrt(1e8 - 1); folded: sqrt(aliases)
    assert fig["outi_rms_uv"] == pytest.approx(200e-3 * math.sqrt(1e8 - 1), rel=1e-5)
    fs = 16 * f0
    assert fig["outi_rms_above_uv"] == pytest.approx(200e-3 * math.sqrt(1e8 - fs / 2), rel=1e-5)
    n = fig["fold_aliases"]
    assert n == pytest.approx(2 * 1e8 / fs, abs=2)
    assert fig["fold_outi_uv"] == pytest.approx(0.2 * math.sqrt(n), rel=1e-5)
    assert fig["fold_in_pa"] == pytest.approx(0.2e-6 * math.sqrt(n) / 2e6 * 1e12, rel=1e-5)


def test_noise_totals_not_components():
    vec = noise_vectors(60e-9)
    totals = npost.device_totals({k: np.array([v]) for k, v in vec.items()})
    assert "onoise_r.xrrp.rnp" in totals and "onoise_r.xrrp.rnp_thermal" not in totals
    assert not any(k.endswith(".id") or k.endswith(".1overf") for k in totals)
    assert len(totals) == 11


def test_noise_missing_or_inconsistent_fails(tmp_path):
    assert run_post("noise_post.py", tmp_path).returncode != 0
    noise_folder(tmp_path, 2945.294)
    (tmp_path / "noise_lo_f8.raw").unlink()
    assert run_post("noise_post.py", tmp_path).returncode != 0
    noise_folder(tmp_path, 2945.294)
    vec = noise_vectors(50e-9)
    vec["onoise_spectrum"] *= 1.1        # the devices no longer add up to the total
    write_raw(tmp_path / "noise_hi_f0.raw", 2945.294, vec)
    proc = run_post("noise_post.py", tmp_path)
    assert proc.returncode != 0 and "sum" in proc.stderr
