"""Tests of the trim logic (rtl/korvane_trim.sv) and its programs (rtl/tb/, built by rtl/rtl.mk).

- The unit bench (rtl/tb/korvane_trim_tb.sv, Icarus) passes: `failures = 0` over its checks.
- The Icarus reset test reports no unknown output bit, and reports some on a copy of rtl/ with
  cf's reset value dropped (tests/cases/logic_no_cf_reset.patch), so that it is shown to catch
  an unknown.
- The Verilator replay program, driven code by code as the transistor trim bench drives it
  (each run answers `next = N` until the file holds every code the logic asks for, then
  `code = N`), chooses the code that trim_local of benches/korvane_meas.py chooses, after the
  same measurements in the same order, on monotonic sequences, ties, the floor, the top end,
  non-monotonic and drawn (fixed-seed) sequences; malformed files and arguments exit non-zero.
- The logic fault planted in tests/faults/logic_pol_order.patch applies to a copy of rtl/, and
  then the unit bench fails and the replay disagrees with trim_local.
A missing tool (iverilog, vvp, verilator, make, patch) fails these tests; none is skipped.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import korvane_meas as km  # noqa: E402

CASES = os.path.join(HERE, "cases")
FAULT = os.path.join(HERE, "faults", "logic_pol_order.patch")
NO_CF_RESET = os.path.join(CASES, "logic_no_cf_reset.patch")
# a 16-point sine of 1000 codes: sums to zero over each cycle, stands for the demodulated ripple
RIPPLE = [round(1000 * math.sin(2 * math.pi * k / 16)) for k in range(16)]


def _run(cmd, cwd, check=True):
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if check and r.returncode != 0:
        raise AssertionError(f"{' '.join(cmd)} failed ({r.returncode}):\n{r.stdout}\n{r.stderr}")
    return r


def _make(target, tree, build):
    return _run(["make", "--no-print-directory", "-f", "rtl/rtl.mk", target,
                 f"RTL_BUILD={build}"], cwd=tree, check=False)


def _figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
    assert len(found) == 1, f"expected one line `{name} = N`, got {found}:\n{text}"
    return int(found[0])


def _copy_rtl(tmp_path, patch):
    """A copy of rtl/ in tmp_path/tree with a patch applied (patch -p1 from the copy's root)."""
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), tree / "rtl")
    with open(patch) as f:
        r = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=tree, stdin=f,
                           capture_output=True, text=True)
    assert r.returncode == 0, f"{patch} does not apply:\n{r.stdout}\n{r.stderr}"
    return tree


# ------------------------------------------------------------------ unit bench and reset test

def test_unit_bench_passes(tmp_path):
    r = _make("logic_unit", ROOT, tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert _figure(r.stdout, "failures") == 0
    assert _figure(r.stdout, "checks") > 1000


def test_reset_test_finds_no_unknown(tmp_path):
    r = _make("logic_reset", ROOT, tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert _figure(r.stdout, "x_outputs") == 0


def test_reset_test_catches_a_dropped_reset_value(tmp_path):
    tree = _copy_rtl(tmp_path, NO_CF_RESET)
    r = _make("logic_reset", tree, tmp_path / "build")
    assert r.returncode == 0, r.stdout + r.stderr
    assert _figure(r.stdout, "x_outputs") > 0


# ------------------------------------------------------------------ replay against trim_local

def _samples(itab, code, off, noise, rng):
    """The 64 A and 64 B ADC codes of one code: off + p (I + ripple) + noise, clamped."""
    clamp = lambda v: int(max(-32768, min(32767, v)))
    na = rng.integers(-noise, noise + 1, 64) if noise else np.zeros(64, int)
    nb = rng.integers(-noise, noise + 1, 64) if noise else np.zeros(64, int)
    a = [clamp(off + itab[code] + RIPPLE[k % 16] + na[k]) for k in range(64)]
    b = [clamp(off - itab[code] - RIPPLE[k % 16] + nb[k]) for k in range(64)]
    return a, b


def _table(itab, off=150, noise=0, seed=7):
    rng = np.random.default_rng(seed)
    return {c: _samples(itab, c, off, noise, rng) for c in range(16)}


def _write(path, table, codes):
    with open(path, "w") as f:
        f.write("# written by tests/test_logic.py\n")
        for c in codes:
            a, b = table[c]
            f.write(f"code {c}\nA {' '.join(map(str, a))}\nB {' '.join(map(str, b))}\n")


def _replay_once(binary, path, start, floor, extra=()):
    r = subprocess.run([str(binary), f"+samples={path}", f"+start={start}", f"+floor={floor}",
                        *extra], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    found = re.findall(r"^(code|next|error) = (\d+)$", r.stdout, re.M)
    assert len(found) == 1, r.stdout
    return found[0][0], int(found[0][1])


def _replay(binary, tmp_path, table, start, floor, extra=()):
    """Drive the replay as the transistor bench does: add each code it asks for, rerun. Returns
    (code, measured), or (('error', cause), measured) when the logic ends in error."""
    measured = []
    path = tmp_path / "samples.txt"
    for _ in range(17):
        _write(path, table, measured)
        kind, n = _replay_once(binary, path, start, floor, extra)
        if kind == "code":
            return n, measured
        if kind == "error":
            return ("error", n), measured
        assert n not in measured, f"asked again for code {n} after {measured}"
        measured.append(n)
    raise AssertionError(f"no answer after {measured}")


def _reference(table, start, floor):
    """trim_local on the same samples: I = (mean A - mean B) / 2, no step bound in effect."""
    measure = lambda c: (sum(table[c][0]) - sum(table[c][1])) / 128.0
    code, meas = km.trim_local(measure, max(start, floor), floor, km.CODE_MAX, max_steps=15)
    return code, list(meas)


@pytest.fixture(scope="module")
def replay_bin(tmp_path_factory):
    build = tmp_path_factory.mktemp("rtl_build")
    r = _make("logic_replay", ROOT, build)
    assert r.returncode == 0, r.stdout + r.stderr
    binary = build / "korvane_trim_replay"
    assert binary.is_file()
    return binary


def _lin(slope, zero):
    return [round(slope * (zero - c)) for c in range(16)]


SEQUENCES = {
    # name: (per-sample I of each code, start, floor, expected code)
    "monotonic down": (_lin(40, 4.7), 8, 0, 5),
    "monotonic up": (_lin(55, 12.6), 8, 0, 13),
    "tie down": ([20 + 30 * (6 - c) if c <= 6 else -20 - 30 * (c - 7) for c in range(16)], 8, 0, 6),
    "tie up": ([15 + 30 * (5 - c) if c <= 5 else -15 - 30 * (c - 6) for c in range(16)], 3, 0, 5),
    "zero at a code": ([25 * (7 - c) for c in range(16)], 8, 0, 7),
    "floor": ([-100 - 10 * c for c in range(16)], 8, 3, 3),
    "start below floor": ([-100 - 10 * c for c in range(16)], 2, 5, 5),
    "floor 0": ([-100 - 10 * c for c in range(16)], 8, 0, 0),
    "top end": ([300 - 5 * c for c in range(16)], 8, 0, 15),
    "top end from 15": ([300 - 5 * c for c in range(16)], 15, 0, 15),
    "non-monotonic up": ([0] * 8 + [10, -2, 5] + [0] * 5, 8, 0, 9),
    "non-monotonic down": ([0] * 5 + [-30, 1, -20, -10] + [0] * 7, 8, 0, 6),
    # one code short of the rails: the ripple's peak reaches +-32766
    "full scale": ([31766] * 10 + [-31766] * 6, 8, 0, 9),
}


@pytest.mark.parametrize("name", list(SEQUENCES))
def test_replay_agrees_with_trim_local(replay_bin, tmp_path, name):
    itab, start, floor, expected = SEQUENCES[name]
    table = _table(itab, off=0 if name == "full scale" else 150)
    ref_code, ref_meas = _reference(table, start, floor)
    assert ref_code == expected              # the sequence is the case it is named for
    code, measured = _replay(replay_bin, tmp_path, table, start, floor)
    assert (code, measured) == (ref_code, ref_meas)


@pytest.mark.parametrize("itab,start,measured", [
    ([40000] * 10 + [-40000] * 6, 8, [8]),                   # every sample railed
    ([300] * 7 + [40000] + [-300] * 8, 3, [3, 4, 5, 6, 7]),  # the walk up meets a railed code
])
def test_replay_railed_samples_end_in_error(replay_bin, tmp_path, itab, start, measured):
    """A code with a railed sample (+32767 or -32768) ends the trim with err_cause 1 when the
    logic measures it; trim_local has no such rule, so the replay alone is judged."""
    table = _table(itab, off=0)
    assert _replay(replay_bin, tmp_path, table, start, 0) == (("error", 1), measured)


@pytest.mark.parametrize("pol0,lead", [("B", 0), ("A", 2), ("B", 2), ("A", 4), ("B", 5)])
def test_replay_either_polarity_first_and_out_of_step(replay_bin, tmp_path, pol0, lead):
    itab, start, floor, _ = SEQUENCES["monotonic down"]
    table = _table(itab, noise=300)
    ref = _reference(table, start, floor)
    assert _replay(replay_bin, tmp_path, table, start, floor,
                   (f"+pol0={pol0}", f"+lead={lead}")) == ref


def test_replay_drawn_sequences(replay_bin, tmp_path):
    rng = np.random.default_rng(2024)
    for i in range(25):
        itab = [int(v) for v in rng.integers(-200, 201, 16)]
        start, floor = (int(v) for v in rng.integers(0, 16, 2))
        table = _table(itab, off=int(rng.integers(-2000, 2001)), noise=50, seed=i)
        ref = _reference(table, start, floor)
        got = _replay(replay_bin, tmp_path, table, start, floor, ("+spacing=16",))
        assert got == ref, (i, itab, start, floor)


def test_replay_whole_file_answers_at_once(replay_bin, tmp_path):
    itab, start, floor, expected = SEQUENCES["monotonic up"]
    path = tmp_path / "all.txt"
    _write(path, _table(itab), range(16))
    assert _replay_once(replay_bin, path, start, floor) == ("code", expected)


def test_replay_empty_file_asks_for_the_first_code(replay_bin, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# no code yet\n")
    assert _replay_once(replay_bin, path, 3, 6) == ("next", 6)
    assert _replay_once(replay_bin, path, 9, 6) == ("next", 9)


GOOD_A = "A " + " ".join(["5"] * 64)
GOOD_B = "B " + " ".join(["-5"] * 64)
MALFORMED = {
    "keyword": f"kode 8\n{GOOD_A}\n{GOOD_B}\n",
    "code out of range": f"code 16\n{GOOD_A}\n{GOOD_B}\n",
    "code not a number": f"code 8x\n{GOOD_A}\n{GOOD_B}\n",
    "code twice": f"code 8\n{GOOD_A}\n{GOOD_B}\ncode 8\n{GOOD_A}\n{GOOD_B}\n",
    "63 samples": f"code 8\nA {' '.join(['5'] * 63)}\n{GOOD_B}\n",
    "65 samples": f"code 8\n{GOOD_A}\nB {' '.join(['5'] * 65)}\n",
    "B before A": f"code 8\n{GOOD_B}\n{GOOD_A}\n",
    "no B line": f"code 8\n{GOOD_A}\n",
    "sample out of range": f"code 8\nA 32768 {' '.join(['5'] * 63)}\n{GOOD_B}\n",
    "sample not an integer": f"code 8\nA 1.5 {' '.join(['5'] * 63)}\n{GOOD_B}\n",
    "sample garbled": f"code 8\nA 12a {' '.join(['5'] * 63)}\n{GOOD_B}\n",
    "lone sign": f"code 8\nA - {' '.join(['5'] * 63)}\n{GOOD_B}\n",
}


@pytest.mark.parametrize("name", list(MALFORMED))
def test_replay_refuses_a_malformed_file(replay_bin, tmp_path, name):
    path = tmp_path / "bad.txt"
    path.write_text(MALFORMED[name])
    r = subprocess.run([str(replay_bin), f"+samples={path}", "+start=8", "+floor=0"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "korvane_trim_replay: error:" in r.stderr
    assert not re.search(r"^(code|next) = ", r.stdout, re.M)


@pytest.mark.parametrize("args", [
    [],                                                # no +samples
    ["+samples=/nonexistent/samples.txt", "+start=8", "+floor=0"],
    ["+samples=FILE", "+start=8"],                     # no +floor
    ["+samples=FILE", "+start=16", "+floor=0"],
    ["+samples=FILE", "+start=8", "+floor=x"],
    ["+samples=FILE", "+start=8", "+floor=0", "+pol0=C"],
    ["+samples=FILE", "+start=8", "+floor=0", "+spacing=1"],
])
def test_replay_refuses_bad_arguments(replay_bin, tmp_path, args):
    path = tmp_path / "good.txt"
    path.write_text(f"code 8\n{GOOD_A}\n{GOOD_B}\n")
    args = [a.replace("FILE", str(path)) for a in args]
    r = subprocess.run([str(replay_bin), *args], capture_output=True, text=True)
    assert r.returncode != 0
    assert "korvane_trim_replay: error:" in r.stderr


# ------------------------------------------------------------------ a planted logic fault

def test_fault_patch_header_says_deliberate():
    text = open(FAULT).read()
    head = text.split("\n---", 1)[0]
    assert head.startswith("Deliberate test bug")
    assert "+++ b/rtl/korvane_trim.sv" in text


def test_planted_fault_is_caught(tmp_path):
    tree = _copy_rtl(tmp_path, FAULT)
    build = tmp_path / "build"
    r = _make("logic_unit", tree, build)
    assert r.returncode != 0
    assert _figure(r.stdout, "failures") > 0
    r = _make("logic_replay", tree, build)
    assert r.returncode == 0, r.stdout + r.stderr
    binary = build / "korvane_trim_replay"
    for name in ("monotonic down", "monotonic up", "tie down"):
        itab, start, floor, _ = SEQUENCES[name]
        table = _table(itab)
        assert _replay(binary, tmp_path, table, start, floor) != _reference(table, start, floor), name
