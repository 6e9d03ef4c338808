"""benches/opamp_ugf.sp's method (loop opened at out/fb, fb driven, a copy of the network on out)
against a single-pole amplifier with korvane_tia's pins, whose open-loop gain into its load is
known; and the old reading (a voltage injected at the join), whose error this case shows."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
CASE = HERE / "cases" / "opamp_ugf_case.sp"
BENCH = HERE.parent / "benches" / "opamp_ugf.sp"
OPEN = HERE.parent / "benches" / "channel_open.inc"

# the case's parameters (tests/cases/opamp_ugf_case.sp)
GM, RO, CO, CIN = 400e-6, 250e6, 8e-12, 1e-12
RF, CF, COFF, CWFB = 1e6, 1.4e-12, 0.5e-12, 30e-15
RL, CL, CPAD, CW, CFT = 100e3, 60e-15, 10e-12, 20e-15, 100e-18

# lines of the method that the bench and the case share, word for word
METHOD = [
    "lbrk fb_tp vtp 1e9",
    "cinj drv fb_tp 1",
    "vinj drv 0 dc 0 ac 1",
    "lcl outl inl 1e9",
    "col outl 0 1",
    "cwl inl 0 20f",
    "cftl vcm inl 100a",
    "let aol = -(v(vtp) - v(vcm)) / (v(inp) - v(vcm))",
    "meas ac ugf when amag=1 fall=1",
    "meas ac phu find aph at=ugf",
    "meas ac a0 find amag at=10",
]


def a_known(f):
    s = 2j * np.pi * f
    zf = 1.0 / (1.0 / RF + s * CF)
    zt = 1.0 / (s * (CIN + CPAD + CW + CFT))
    y = 1.0 / RO + s * CO + 1.0 / RL + s * CL + s * (COFF + CWFB) + 1.0 / (zf + zt)
    return GM / y


def ugf_of(f, a):
    """First fall of |A| through 1, interpolated in log f and dB as ngspice's meas does (near)."""
    mag = np.abs(a)
    k = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0][0]
    x0, x1 = np.log10(f[k]), np.log10(f[k + 1])
    y0, y1 = np.log10(mag[k]), np.log10(mag[k + 1])
    return 10 ** (x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0))


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check cannot run")
    work = tmp_path_factory.mktemp("opamp_ugf")
    shutil.copy(CASE, work / CASE.name)
    (work / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    proc = subprocess.run(["ngspice", "-b", CASE.name], cwd=work, capture_output=True,
                          text=True, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    figures = dict((m.group(1), float(m.group(2))) for m in
                   re.finditer(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE))
    for name in ("ugf_mhz", "ph_ugf_deg", "a0_db"):
        assert name in figures, f"{name} missing:\n{log[-3000:]}"
    data = np.loadtxt(work / "opamp_ugf_out.dat")
    f = data[:, 0]
    return figures, f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def test_method_matches_known_gain(case):
    figures, f, a, _ = case
    ref = a_known(f)
    assert len(f) > 100
    # the whole curve, 10 Hz to 1 GHz
    assert np.max(np.abs(a / ref - 1.0)) < 1e-4
    ugf_ref = ugf_of(f, ref)
    ph_ref = np.degrees(np.angle(a_known(np.array([ugf_ref]))))[0]
    print(f"ugf {figures['ugf_mhz']:.4f} MHz (known {ugf_ref / 1e6:.4f}), phase "
          f"{figures['ph_ugf_deg']:.2f} deg (known {ph_ref:.2f}), a0 {figures['a0_db']:.2f} dB "
          f"(known {20 * np.log10(abs(a_known(np.array([10.0]))[0])):.2f})")
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(ugf_ref, rel=0.02)
    assert figures["ph_ugf_deg"] == pytest.approx(ph_ref, abs=1.0)
    assert figures["a0_db"] == pytest.approx(20 * np.log10(abs(a_known(np.array([10.0]))[0])),
                                             abs=0.05)


def test_a_factor_of_two_or_the_old_reading_would_show(case):
    figures, f, a, old = case
    ref = a_known(f)
    ugf_ref = ugf_of(f, ref)
    # a gain read 2x (e.g. a doubled drive) would miss by far more than the tolerance
    assert abs(ugf_of(f, 2 * a) / ugf_ref - 1.0) > 0.2
    # the old reading (voltage injected at the join): the source's current through the network
    # into the amplifier's output impedance counts as gain; at the known UGF it reads about 2
    k = np.argmin(np.abs(f - ugf_ref))
    print(f"old reading at the known UGF {ugf_ref / 1e6:.3f} MHz: |A| {abs(old[k]):.3f} "
          f"against {abs(ref[k]):.3f}, phase {np.degrees(np.angle(old[k])):.1f} against "
          f"{np.degrees(np.angle(ref[k])):.1f} deg")
    assert abs(abs(old[k]) / abs(ref[k]) - 1.0) > 0.2 or \
        abs(np.degrees(np.angle(old[k] / ref[k]))) > 10.0


def test_bench_uses_the_same_method():
    bench = BENCH.read_text()
    case = CASE.read_text()
    for line in METHOD:
        assert line in bench, line
        assert line in case, line
    # the copy: a korvane_tia whose fb pin is the real out and whose in is its own node
    assert re.search(r"^xtl vdd 0 \S+ vcm inl outl vtp cf3 cf2 cf1 cf0 korvane_tia$", bench,
                     re.MULTILINE)


def _elements(text):
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return [tuple(l.split()) for l in out if not l.startswith(".")]


def test_bench_channel_is_channel_open_but_the_opening():
    """The bench rebuilds benches/channel_open.inc with the inp TIA's join (vj_tp) replaced by the
    opening (lbrk, cinj, vinj); every other instance of the channel is the same."""
    opened = set(_elements(OPEN.read_text()))
    bench = _elements(BENCH.read_text())
    names = {e[0] for e in opened}
    in_bench = {e for e in bench if e[0] in names}
    assert opened - in_bench == {("vj_tp", "fb_tp", "vtp", "dc", "0", "ac", "0")}
    assert {e[0] for e in bench} >= {"lbrk", "cinj", "vinj", "xtl", "lcl", "col"}
