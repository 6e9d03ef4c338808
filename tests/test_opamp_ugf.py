"""benches/opamp_ugf.sp's method (loop opened at out/fb, fb driven, a copy of the network on out)
against a single-pole amplifier with korvane_tia's pins, whose open-loop gain into its load is
known, and the old reading (a voltage injected at the join), whose error this case shows; its
bandwidth figure against a two-stage amplifier whose nulling zero lifts a shelf of gain above
0 dB, where it must give gm1/Cc and not the lifted crossing; and runs that measure nothing."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
CASE = HERE / "cases" / "opamp_ugf_case.sp"
SHELF = HERE / "cases" / "opamp_ugf_shelf_case.sp"
BENCH = HERE.parent / "benches" / "opamp_ugf.sp"
OPEN = HERE.parent / "benches" / "channel_open.inc"

# the case's parameters (tests/cases/opamp_ugf_case.sp)
GM, RO, CO, CIN = 400e-6, 250e6, 8e-12, 1e-12
RF, CF, COFF, CWFB = 1e6, 1.4e-12, 0.5e-12, 30e-15
RL, CL, CPAD, CW, CFT = 100e3, 60e-15, 10e-12, 20e-15, 100e-18
# tests/cases/opamp_ugf_shelf_case.sp's amplifier (the rest as above, but its rl)
GM1, R1, C1, GM2, RO2, CO2, CC, RZ = 224e-6, 20e6, 0.3e-12, 200e-6, 2e6, 1e-12, 9.1e-12, 12e3
RL2 = 1e6

# lines of the method that the bench and the cases share, word for word
METHOD = [
    "lbrk fb_tp vtp 1e9",
    "cinj drv fb_tp 1",
    "vinj drv 0 dc 0 ac 1",
    "lcl outl inl 1e9",
    "col outl 0 1",
    "cwl inl 0 20f",
    "cftl vcm inl 100a",
    "let aol = -(v(vtp) - v(vcm)) / (v(inp) - v(vcm))",
    "let ugf = -1",
    "meas ac ugf when amag=1 fall=1",
    "meas ac phu find aph at=ugf",
    "meas ac a0 find amag at=10",
    "let fr = real(frequency)",
    "let la = log10(amag)",
    "let lf = log10(fr)",
    "let kn = length(la)",
    "while gk < kn - 1",
    "let gsl = (la[gk+1] - la[gk-1]) / (lf[gk+1] - lf[gk-1])",
    "if abs(gsl + 1) < 0.05 and amag[gk] > sqrt(10) and amag[gk] < a0/sqrt(10)",
    "let gspan = lf[gk] - lf[g0]",
    "if gspan >= 0.2",
    "let gp = amag[g0,g0+gn-1] * fr[g0,g0+gn-1]",
    "let below = gn*mean(gp lt gp[gi])",
    "let upto = gn*mean(gp le gp[gi])",
    "if below < floor((gn-1)/2) + 0.5 and upto > floor((gn-1)/2) + 0.5",
    "if below < floor(gn/2) + 0.5 and upto > floor(gn/2) + 0.5",
    "let gbw_mhz = (mlo + mhi)/2e6",
    "let ugf_cross_mhz = ugf/1e6",
    "if ugf > 0 and gspan >= 0.2",
    "let ugf_mhz = gbw_mhz",
    "if ugf_cross_mhz < gbw_mhz",
    "let ugf_mhz = ugf_cross_mhz",
    'echo "ugf_mhz = $&ugf_mhz"',
    'echo "ugf_cross_mhz = $&ugf_cross_mhz"',
    'echo "gbw_mhz = $&gbw_mhz"',
    'echo "ph_ugf_deg = $&phu"',
]


def a_known(f):
    s = 2j * np.pi * f
    zf = 1.0 / (1.0 / RF + s * CF)
    zt = 1.0 / (s * (CIN + CPAD + CW + CFT))
    y = 1.0 / RO + s * CO + 1.0 / RL + s * CL + s * (COFF + CWFB) + 1.0 / (zf + zt)
    return GM / y


def a_shelf(f):
    """The shelf case's A: its two nodes x and out solved with the same load on out, less rl."""
    s = 2j * np.pi * f
    zf = 1.0 / (1.0 / RF + s * CF)
    zt = 1.0 / (s * (CIN + CPAD + CW + CFT))
    y = 1.0 / RL2 + s * CL + s * (COFF + CWFB) + 1.0 / (zf + zt)
    y1 = 1.0 / R1 + s * C1
    yo = 1.0 / RO2 + s * CO2
    yc = 1.0 / (RZ + 1.0 / (s * CC))
    return GM1 * (GM2 - yc) / ((y1 + yc) * (yo + y + yc) + yc * (GM2 - yc))


def ugf_of(f, a):
    """First fall of |A| through 1, interpolated in log f and dB as ngspice's meas does (near)."""
    mag = np.abs(a)
    k = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0][0]
    x0, x1 = np.log10(f[k]), np.log10(f[k + 1])
    y0, y1 = np.log10(mag[k]), np.log10(mag[k + 1])
    return 10 ** (x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0))


def gbw_of(f, a):
    """The bench's single-pole extrapolation, written out again: the median of |A| f over the
    first run, at least 0.2 decade long, where the central-difference slope of log|A| on log f
    is within 0.05 of -1 and sqrt(10) < |A| < |A(10 Hz)| / sqrt(10) (f starts at 10 Hz)."""
    mag = np.abs(a)
    la, lf = np.log10(mag), np.log10(f)
    run = []
    for k in range(1, len(f) - 1):
        slope = (la[k + 1] - la[k - 1]) / (lf[k + 1] - lf[k - 1])
        if abs(slope + 1) < 0.05 and np.sqrt(10) < mag[k] < mag[0] / np.sqrt(10):
            run.append(k)
        elif run and lf[run[-1]] - lf[run[0]] >= 0.2:
            break
        else:
            run = []
    assert run and lf[run[-1]] - lf[run[0]] >= 0.2, "no single-pole run"
    return float(np.median(mag[run] * f[run]))


def run_deck(text, work, name):
    """Runs a case deck in its own folder; returns its printed figures and its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check cannot run")
    (work / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    (work / name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True,
                          timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    figures = {}
    for m in re.finditer(r"^(\w+) = (.*?)\s*$", log, re.MULTILINE):
        figures[m.group(1)] = float(m.group(2))  # a printed name with no number fails here
    return figures, log


def run_case(tmp_path_factory, deck, tag):
    """A case deck's figures (each of the method's figures required) and its output table."""
    work = tmp_path_factory.mktemp(tag)
    figures, log = run_deck(deck.read_text(), work, deck.name)
    for name in ("ugf_mhz", "ugf_cross_mhz", "gbw_mhz", "ph_ugf_deg", "a0_db"):
        assert name in figures, f"{name} missing:\n{log[-3000:]}"
    return figures, np.loadtxt(work / "opamp_ugf_out.dat")


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    figures, data = run_case(tmp_path_factory, CASE, "opamp_ugf")
    return figures, data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


@pytest.fixture(scope="module")
def shelf(tmp_path_factory):
    figures, data = run_case(tmp_path_factory, SHELF, "opamp_ugf_shelf")
    return figures, data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_method_matches_known_gain(case):
    figures, f, a, _ = case
    ref = a_known(f)
    assert len(f) > 100
    # the whole curve, 10 Hz to 1 GHz
    assert np.max(np.abs(a / ref - 1.0)) < 1e-4
    ugf_ref = ugf_of(f, ref)
    ph_ref = np.degrees(np.angle(a_known(np.array([ugf_ref]))))[0]
    print(f"crossing {figures['ugf_cross_mhz']:.4f} MHz (known {ugf_ref / 1e6:.4f}), phase "
          f"{figures['ph_ugf_deg']:.2f} deg (known {ph_ref:.2f}), a0 {figures['a0_db']:.2f} dB "
          f"(known {20 * np.log10(abs(a_known(np.array([10.0]))[0])):.2f})")
    assert figures["ugf_cross_mhz"] * 1e6 == pytest.approx(ugf_ref, rel=0.002)
    assert figures["ph_ugf_deg"] == pytest.approx(ph_ref, abs=1.0)
    # one pole up to the crossing: the extrapolation agrees with it (the load's Rf/Cf corner,
    # 114 kHz, still lifts |A| f by 1% over the run), and the lower of the two is reported
    gbw_ref = gbw_of(f, ref)
    print(f"gbw {figures['gbw_mhz']:.4f} MHz (known A's {gbw_ref / 1e6:.4f}), reported "
          f"{figures['ugf_mhz']:.4f} MHz")
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(gbw_ref, rel=0.002)
    assert figures["ugf_mhz"] == pytest.approx(min(figures["gbw_mhz"],
                                                   figures["ugf_cross_mhz"]), rel=1e-6)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(ugf_ref, rel=0.02)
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


def test_shelf_gives_gm_over_c_not_the_lifted_crossing(shelf):
    """A Miller two-stage amplifier whose nulling zero (2.5 MHz) lifts a shelf of gain above 0 dB:
    the crossing is 3.7 times gm1/Cc. The method must give gm1/Cc (within 3%: a reading off by 2
    either way fails) as ugf_mhz, and the crossing only as ugf_cross_mhz."""
    figures, f, a = shelf
    ref = a_shelf(f)
    assert np.max(np.abs(a / ref - 1.0)) < 1e-4
    gbw_known = GM1 / (2 * np.pi * CC)
    ugf_ref = ugf_of(f, ref)
    ph_ref = np.degrees(np.angle(a_shelf(np.array([ugf_ref]))))[0]
    print(f"gm1/(2 pi Cc) {gbw_known / 1e6:.4f} MHz; gbw {figures['gbw_mhz']:.4f} MHz (known A's "
          f"{gbw_of(f, ref) / 1e6:.4f}, read {figures['gbw_lo_hz']:.4g} to "
          f"{figures['gbw_hi_hz']:.4g} Hz); crossing {figures['ugf_cross_mhz']:.4f} MHz (known "
          f"{ugf_ref / 1e6:.4f}); reported {figures['ugf_mhz']:.4f} MHz")
    assert ugf_ref > 3 * gbw_known  # the case has its shelf
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(gbw_known, rel=0.03)
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(gbw_of(f, ref), rel=0.002)
    assert figures["ugf_cross_mhz"] * 1e6 == pytest.approx(ugf_ref, rel=0.002)
    assert figures["ph_ugf_deg"] == pytest.approx(ph_ref, abs=1.0)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(gbw_known, rel=0.03)
    assert figures["ugf_mhz"] < 0.5 * figures["ugf_cross_mhz"]


@pytest.mark.parametrize("param, value, printed", [
    # |A| below 1 everywhere: no crossing, no single-pole run
    ("gm1", "1p", set()),
    # |A(10 Hz)| 9.5 dB: a crossing, but no run more than 10 dB above 1 and below A0
    ("r1", "100", {"ugf_cross_mhz", "ph_ugf_deg"}),
])
def test_nothing_measured_gives_no_figure(tmp_path, param, value, printed):
    """Runs with no crossing or no single-pole run print no bandwidth figure (the row then
    fails), never a zero or a sentinel; the crossing alone never stands for ugf_mhz."""
    text, n = re.subn(rf"^(\.param .*\b{param})=\S+", rf"\g<1>={value}", SHELF.read_text(),
                      count=1, flags=re.MULTILINE)
    assert n == 1
    figures, log = run_deck(text, tmp_path, SHELF.name)
    bandwidth = {"ugf_mhz", "ugf_cross_mhz", "gbw_mhz", "gbw_lo_hz", "gbw_hi_hz", "ph_ugf_deg"}
    assert set(figures) & bandwidth == printed, log[-3000:]
    assert "no ugf_mhz" in log
    if "ugf_cross_mhz" not in printed:
        # the failed measure is in the log, where signoff voids the run on it
        assert "meas ac ugf when amag=1 fall=1 failed" in log
    assert all(figures[k] > 0 for k in printed - {"ph_ugf_deg"})


def test_bench_uses_the_same_method():
    bench = BENCH.read_text()
    case = CASE.read_text()
    shelf = SHELF.read_text()
    for line in METHOD:
        assert line in bench, line
        assert line in case, line
        assert line in shelf, line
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
