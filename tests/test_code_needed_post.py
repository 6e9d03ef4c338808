"""benches/code_needed_post.py on synthetic logs with known answers (no ngspice): the fractional
code where the lag crosses 1.5 deg, inside the array and beyond either end, and the failures that
a missing code, a false operating point or lags that do not rise must give."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
BENCHES = HERE.parent / "benches"
sys.path.insert(0, str(BENCHES))

import code_needed_post as cn  # noqa: E402


def log(lag0, step, skip=None, op=0.35, bump=None):
    lines = ["temp_c = 27", f"vtp_op = {op}", "vtn_op = 0.35", "outd_op = 0.35"]
    for c in range(16):
        if c == skip:
            continue
        lag = lag0 + step * c + (bump if bump is not None and c == 9 else 0.0)
        lines.append(f"lag_c{c:02d} = {lag}")
    return "\n".join(lines) + "\n"


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "code_needed_post.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def printed(text):
    return {k: float(v) for k, v in (l.split(" = ") for l in text.strip().splitlines())}


@pytest.mark.parametrize("lag0, step, want", [
    (1.0, 0.1, 5.0),        # exactly on code 5
    (1.03, 0.06, 7.8333),   # between 7 and 8
    (1.6, 0.05, -2.0),      # below code 0: extrapolated from the first step
    (0.7, 0.05, 16.0),      # above code 15: extrapolated from the last step
])
def test_code_needed(tmp_path, lag0, step, want):
    (tmp_path / "run.log").write_text(log(lag0, step))
    out = run_post(tmp_path)
    assert out.returncode == 0, out.stderr
    got = printed(out.stdout)
    assert got["code_needed"] == pytest.approx(want, abs=1e-3)
    assert got["spare_lo"] == pytest.approx(want, abs=1e-3)
    assert got["spare_hi"] == pytest.approx(15 - want, abs=1e-3)
    assert got["lsb_deg"] == pytest.approx(step, rel=1e-6)


def test_wrapped_lag_is_unwrapped():
    lags = cn.lags_of({f"lag_c{c:02d}": 1.0 + 0.1 * c - 360.0 for c in range(16)})
    assert lags[0] == pytest.approx(1.0)


@pytest.mark.parametrize("kind", ["missing", "false_op", "not_rising"])
def test_failures(tmp_path, kind):
    text = {"missing": log(1.0, 0.1, skip=4),
            "false_op": log(1.0, 0.1, op=-3.17),
            "not_rising": log(1.0, 0.1, bump=-0.5)}[kind]
    (tmp_path / "run.log").write_text(text)
    out = run_post(tmp_path)
    assert out.returncode != 0
    assert "code_needed =" not in out.stdout
