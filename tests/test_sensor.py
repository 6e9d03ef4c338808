"""R6: known-answer test of the bench sensor model (benches/sensor.inc), with plain ngspice.

Deck: tests/cases/sensor_stiff.sp. Each electrode drives a stiff load (held at vcm by a 0 V
source), so its current is the motional current alone. Cycles are counted from 0 (cycle k spans
[k T, (k + 1) T)); the fit runs over cycles 2 to 5, [2 T, 6 T).
"""

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import korvane_meas as km  # noqa: E402

DECK = os.path.join(HERE, "cases", "sensor_stiff.sp")
LX, CX, RX, IAMP = 730000.0, 4e-15, 80e6, 20e-9
F0 = 1.0 / (2.0 * math.pi * math.sqrt(LX * CX))
T = 1.0 / F0
PHASE_TOL_DEG = 0.005
AMP_TOL = 1e-3
VECTORS = ["i(vpa)", "i(vna)", "i(vpb)", "i(vnb)", "i(vpc)", "i(vnc)", "v(xb.ap)", "v(vcm)"]


# maximum time steps: 0.1 us, the channel bench's 0.2 us and the trim bench's 0.3 us
# (benches/trim.py)
STEPS = {"0.1u": 0.1e-6, "0.2u": 0.2e-6, "0.3u": 0.3e-6}


@pytest.fixture(scope="module", params=sorted(STEPS))
def run(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the sensor test cannot run")
    work = tmp_path_factory.mktemp("sensor")
    (work / ".spiceinit").write_text("set num_threads=1\n")
    text = open(DECK).read()
    old = ".tran 0.1u {6/f0} 0 0.1u"
    assert text.count(old) == 1
    text = text.replace(old, f".tran {request.param} {{6/f0}} 0 {request.param}")
    text = text.replace(".include ../../benches/sensor.inc",
                        ".include " + os.path.join(HERE, "..", "benches", "sensor.inc"))
    deck = work / "sensor_stiff.sp"
    deck.write_text(text)
    step = STEPS[request.param]
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                          text=True, timeout=120)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    assert "error" not in log.lower(), log[-3000:]
    t, d = km.read_wrdata(str(work / "sensor_stiff.txt"), VECTORS)
    assert t[-1] == pytest.approx(6 * T, rel=1e-9)
    assert max(t[1:] - t[:-1]) <= step * (1 + 1e-6)   # printed to 12 digits
    return t, d


def _fit(t, y):
    return km.fit_phase(t, y, F0, 2 * T, 4)


def test_f0_from_lx_cx():
    assert F0 == pytest.approx(2945.294, abs=5e-4)


def test_source_is_the_reference(run):
    """The motional source V = iamp rx sin(2 pi f0 t): the deck's f0 equals the one computed
    here from Lx and Cx (a 1.5 ppm error would move the phase by 0.002 deg over 6 cycles)."""
    t, d = run
    amp, ph = _fit(t, d["v(xb.ap)"] - d["v(vcm)"])
    assert amp == pytest.approx(IAMP * RX, rel=1e-6)
    assert abs(ph) < 1e-4


def test_current_equals_v_over_rx(run):
    """Steady-state start: each electrode's current is +-V/Rx within 0.005 deg and 0.1%;
    with feedthrough driven, the half difference of the two electrodes is too."""
    t, d = run
    v_amp, v_ph = _fit(t, d["v(xb.ap)"] - d["v(vcm)"])
    cases = {
        "p, no feedthrough": d["i(vpb)"],
        "n, no feedthrough": -d["i(vnb)"],
        "(p - n)/2, feedthrough driven": (d["i(vpa)"] - d["i(vna)"]) / 2,
    }
    for name, i in cases.items():
        amp, ph = _fit(t, i)
        print(f"{name}: amplitude {amp / (v_amp / RX) - 1:+.2e}, phase {ph - v_ph:+.5f} deg")
        assert amp == pytest.approx(v_amp / RX, rel=AMP_TOL), name
        assert abs(ph - v_ph) < PHASE_TOL_DEG, name
    # the feedthrough alone is 100 aF x 1 V x w = 1.85 pA, 90 deg ahead: 0.0053 deg on one
    # electrode, which is why the channel takes the difference
    # (taken against the electrode without feedthrough, so that the integration's own small
    # lag at the longer step, 0.0016 deg at 0.2 us, cancels)
    amp, ph = _fit(t, d["i(vpa)"])
    _, ph_b = _fit(t, d["i(vpb)"])
    assert 0.004 < ph - ph_b < 0.0065


def test_without_steady_state_start_fails(run):
    """Started at rest (icstate=0, what a deck without the .ic lines does), the Q = 169
    resonator is still building up over cycles 2 to 5: the bounds above fail by far."""
    t, d = run
    v_amp, v_ph = _fit(t, d["v(xb.ap)"] - d["v(vcm)"])
    amp, ph = _fit(t, d["i(vpc)"])
    amp_n, ph_n = _fit(t, -d["i(vnc)"])
    print(f"from rest: amplitude {amp / (v_amp / RX) - 1:+.3f}, phase {ph - v_ph:+.4f} deg")
    assert abs(ph - v_ph) > PHASE_TOL_DEG
    assert abs(amp / (v_amp / RX) - 1) > AMP_TOL
    assert (amp_n, ph_n) == pytest.approx((amp, ph), rel=1e-6)
