"""Tests of the channel's real-number model (model/, Verilator) on signals with known answers.

The binary is built through make (model/model.mk); a missing verilator fails the build and so
every test. Parameter files are the typed stand-in tests/cases/model_params_typical.txt, or
copies of it with some values changed (an ideal TIA: huge op-amp, difference-amplifier and
demodulator bandwidths). The op-amp's bandwidth, the difference amplifier's gains and pole and
the demodulator's gain and pole are each given at -40, 27 and 85 C (NAME_m40, NAME_27, NAME_85). Conventions: doc/conventions.md.
"""

import math
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
BIN = os.path.join(ROOT, "build", "model", "korvane_model")
TYPICAL = os.path.join(HERE, "cases", "model_params_typical.txt")

F0 = 2945.294
RF = 1.0e6
SAMPLE_GAIN = 1.0 / (8.0 * math.sin(math.pi / 16.0))   # 16-sample mean, sine demodulated in phase
CONT_GAIN = 2.0 / math.pi                               # continuous mean of the same
HUGE = "1e15"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


@pytest.fixture(scope="session", autouse=True)
def binary():
    run = subprocess.run(["make", "-f", "model/model.mk", "model"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"model build failed:\n{run.stdout}\n{run.stderr}"
    assert os.path.isfile(BIN)
    return BIN


def typical_lines():
    with open(TYPICAL, encoding="ascii") as handle:
        return handle.read().splitlines()


def params(tmp_path, name="p.txt", **changes):
    """A copy of the typical stand-in with the named values replaced (each must exist)."""
    out, seen = [], set()
    for line in typical_lines():
        toks = line.split("#")[0].split()
        if toks and toks[0] in changes:
            line = f"{toks[0]} {changes[toks[0]]}"
            seen.add(toks[0])
        out.append(line)
    assert seen == set(changes), f"no such names: {set(changes) - seen}"
    path = tmp_path / name
    path.write_text("\n".join(out) + "\n")
    return str(path)


def cf_table(value_at_8, step):
    """Cf of every code of both TIAs: value_at_8 at code 8, rising by step a code."""
    return {f"cf_{s}_f_{c:02d}": f"{value_at_8 + (c - 8) * step:.12e}"
            for s in "pn" for c in range(16)}


TEMP_TAGS = ("m40", "27", "85")      # the values taken at -40, 27 and 85 C: NAME_m40 ...


def at_temps(name, *values):
    """NAME_m40, NAME_27, NAME_85 set to values (one value: the same at all three)."""
    values = values * 3 if len(values) == 1 else values
    assert len(values) == 3
    return {f"{name}_{t}": str(v) for t, v in zip(TEMP_TAGS, values)}


IDEAL_PATHS = set()      # parameter files of ideal chains (run() sets the ADC's delay to 0)


def ideal(tmp_path, name="ideal.txt", **changes):
    """Op-amp, difference amplifier and demodulator bandwidths huge at every temperature, no
    offset."""
    base = dict(**at_temps("ugf_hz", HUGE), **at_temps("fd_hz", HUGE), **at_temps("fdm_hz", HUGE),
                vos_dm_v="0")
    base.update(changes)
    path = params(tmp_path, name, **base)
    IDEAL_PATHS.add(path)
    return path


def run(path, *args, ok=True):
    """Run the model; return its figures (dict). Every stdout line must be a figure or '#'.
    A parameter file from ideal() (an ideal chain: no demodulator delay) runs with the ADC's
    grid delay at 0 unless the arguments set it."""
    if str(path) in IDEAL_PATHS and not any(a.startswith("+adc_delay_ns=") for a in args):
        args = (*args, "+adc_delay_ns=0")
    proc = subprocess.run([BIN, f"+params={path}", *args], capture_output=True, text=True)
    if not ok:
        return proc
    assert proc.returncode == 0, f"model failed ({proc.returncode}): {proc.stderr}"
    figs = {}
    for line in proc.stdout.splitlines():
        if line.startswith("#"):
            continue
        m = FIGURE.match(line)
        assert m, f"not a figure line: {line!r}"
        assert m.group(1) not in figs, f"figure {m.group(1)} printed twice"
        figs[m.group(1)] = float(m.group(2))
        assert math.isfinite(figs[m.group(1)]), line
    assert figs, "no figure printed"
    return figs


def measure(path, code=8, temp=27, rate=0.0, quad=0.0, *extra):
    return run(path, "+task=measure", f"+code={code}", f"+temp={temp}", f"+rate_na={rate}",
               f"+quad_na={quad}", *extra)


# ------------------------------------------------------------------------------- known answers

def rate_known_answer(path, *extra):
    """Rate 20 nA alone through an ideal chain whose TIA lags exactly 1.5 deg (Cf = tan(1.5 deg) /
    (w Rf)): outd = 2 Rf Gd A cos(1.5 deg) sin(w t - 1.5 deg), in phase with the I clock, so
    I = (2/pi) outd's amplitude, Q = 0, and the ADC's mean is the amplitude / (8 sin(pi/16)).
    Returns the list of what is wrong (empty when the model gives the known answer)."""
    amp = 20e-9
    figs = measure(path, 8, 27, amp * 1e9, 0.0, *extra)
    outd = 2.0 * RF * 1.0 * amp * math.cos(math.radians(1.5))
    wrong = []
    i, q = figs["i_mv"] * 1e-3, figs["q_mv"] * 1e-3
    ia, qa = figs["i_adc_mv"] * 1e-3, figs["q_adc_mv"] * 1e-3
    if not i == pytest.approx(CONT_GAIN * outd, rel=1e-4):
        wrong.append(f"I = {i} V, expected {CONT_GAIN * outd}")
    if not abs(i / (CONT_GAIN * 2.0 * RF * amp) - 1.0) < 1e-3:      # the brief's 0.1 %
        wrong.append(f"I = {i} V is not (2/pi) 2 Rf Gd A within 0.1 %")
    if not abs(q) < 1e-4 * abs(i):
        wrong.append(f"Q = {q} V, expected 0")
    if not ia == pytest.approx(SAMPLE_GAIN * outd, rel=1e-4):
        wrong.append(f"I from the ADC = {ia} V, expected {SAMPLE_GAIN * outd}")
    if not abs(qa) < 1e-4 * abs(ia):
        wrong.append(f"Q from the ADC = {qa} V, expected 0")
    return wrong


def cf_for_lag(deg):
    return math.tan(math.radians(deg)) / (2.0 * math.pi * F0 * RF)


def test_rate_known_answer(tmp_path):
    path = ideal(tmp_path, **cf_table(cf_for_lag(1.5), 1e-18))
    assert rate_known_answer(path) == []


def test_known_answer_catches_swapped_clock(tmp_path):
    # planted fault: the Q clock drives the I demodulator (and the I clock the Q one)
    path = ideal(tmp_path, **cf_table(cf_for_lag(1.5), 1e-18))
    wrong = rate_known_answer(path, "+fault=clk_swap")
    assert any(w.startswith("I =") for w in wrong) and any(w.startswith("Q =") for w in wrong)


def test_known_answer_catches_factor_of_two_and_sign(tmp_path):
    # the same check fails on a chain of twice the gain, of half the demodulator gain, and on a
    # reversed sensor current (a sign, or a clock's edges swapped)
    cf = cf_table(cf_for_lag(1.5), 1e-18)
    assert rate_known_answer(ideal(tmp_path, "x2.txt", **at_temps("gd_p", "2.0"),
                                   **at_temps("gd_n", "2.0"), **cf))
    assert rate_known_answer(ideal(tmp_path, "half.txt", **at_temps("gdm", "0.5"), **cf))
    figs = measure(ideal(tmp_path, "sign.txt", **cf), 8, 27, -20.0, 0.0)
    assert figs["i_mv"] < 0 and figs["i_adc_mv"] < 0


def test_phase_error_is_lag_less_clock_lag(tmp_path):
    # the time-domain measurement (continuous means, quadrature alone) against the phasor lag
    for temp in (-40, 27, 85):
        figs = measure(TYPICAL, 8, temp, 0.0, 30.0)
        assert figs["phase_err_deg"] == pytest.approx(figs["lag_deg"] - 1.5, abs=2e-3)
    # and the sign: too little lag reads I > 0 with quadrature alone (doc/conventions.md)
    figs = measure(TYPICAL, 0, 27, 0.0, 30.0)
    assert figs["phase_err_deg"] < 0 and figs["i_mv"] > 0 and figs["i_adc_mv"] > 0


def test_demodulator_pole_moves_the_adc_zero_only(tmp_path):
    """A pole at fdm after the commutator delays outd by 1/(2 pi fdm): the ADC samples' zero
    of I moves by w0 / (2 pi fdm) rad (0.084 deg at 2 MHz); the continuous mean's stays."""
    fast = params(tmp_path, "fast.txt", **at_temps("fdm_hz", HUGE))
    slow = params(tmp_path, "slow.txt", **at_temps("fdm_hz", "2e6"))
    expected = math.degrees(F0 / 2e6)
    shifts_adc, shifts_cont = [], []
    for code in (6, 8, 10):
        a = measure(fast, code, 27, 0.0, 30.0)
        b = measure(slow, code, 27, 0.0, 30.0)
        adc = lambda f: -math.degrees(math.atan2(f["i_adc_mv"], f["q_adc_mv"]))
        cont = lambda f: -math.degrees(math.atan2(f["i_mv"], f["q_mv"]))
        shifts_adc.append(adc(b) - adc(a))
        shifts_cont.append(cont(b) - cont(a))
    for s in shifts_adc:
        assert s == pytest.approx(expected, rel=0.05)
    for s in shifts_cont:
        assert abs(s) < 0.05 * expected


def interp(t, v_m40, v_27, v_85):
    """The value at t of one taken at -40, 27 and 85 C: piecewise-linear, flat outside."""
    if t <= -40:
        return v_m40
    if t <= 27:
        return v_m40 + (v_27 - v_m40) * (t + 40) / 67
    if t <= 85:
        return v_27 + (v_85 - v_27) * (t - 27) / 58
    return v_85


TEMPS_CHECKED = (-55, -40, -10, 27, 50, 85, 100)


def test_difference_amplifier_pole_follows_temperature(tmp_path):
    """fd taken at -40, 27 and 85 C: the chain's lag at each temperature is the ideal chain's
    plus atan(f0 / fd(T)), fd(T) interpolated between the three, flat outside (as the op-amp's
    bandwidth). Rf's TC off and the op-amp ideal, so the TIA's lag does not move."""
    fd = (1.0e6, 2.0e6, 4.0e6)
    flat = dict(rf_tc1="0", rf_tc2="0", **cf_table(cf_for_lag(1.5), 1e-18))
    ref = ideal(tmp_path, "ref.txt", **flat)
    pole = ideal(tmp_path, "fd.txt", **at_temps("fd_hz", *fd), **flat)
    for t in TEMPS_CHECKED:
        extra = measure(pole, 8, t, 0.0, 30.0)["lag_deg"] - measure(ref, 8, t, 0.0, 30.0)["lag_deg"]
        assert extra == pytest.approx(math.degrees(math.atan(F0 / interp(t, *fd))), rel=1e-6), t
    # the value at 27 C alone would miss the ends by the pole's own change
    assert math.degrees(F0 / fd[0] - F0 / fd[1]) > 0.08


def test_demodulator_pole_follows_temperature(tmp_path):
    """fdm taken at -40, 27 and 85 C: the ADC samples' zero of I moves by w0 / (2 pi fdm(T)) rad
    at each temperature, fdm(T) interpolated as the op-amp's bandwidth is."""
    fdm = (1.0e6, 2.0e6, 4.0e6)
    fast = params(tmp_path, "fast.txt", **at_temps("fdm_hz", HUGE))
    slow = params(tmp_path, "slow.txt", **at_temps("fdm_hz", *fdm))
    adc = lambda f: -math.degrees(math.atan2(f["i_adc_mv"], f["q_adc_mv"]))
    for t in TEMPS_CHECKED:
        shift = adc(measure(slow, 8, t, 0.0, 30.0)) - adc(measure(fast, 8, t, 0.0, 30.0))
        assert shift == pytest.approx(math.degrees(F0 / interp(t, *fdm)), rel=0.05), t


def test_gains_follow_temperature(tmp_path):
    """Gd_p, Gd_n and gdm taken at -40, 27 and 85 C: through an ideal chain with Rf's TC off, I
    at each temperature is I at 27 C with unit gains times Gd(T) gdm(T) (Gd_p = Gd_n here)."""
    gd, gdm = (0.98, 1.0, 1.03), (1.01, 1.0, 0.97)
    flat = dict(rf_tc1="0", rf_tc2="0", **cf_table(cf_for_lag(1.5), 1e-18))
    unit = ideal(tmp_path, "unit.txt", **flat)
    moved = ideal(tmp_path, "gains.txt", **at_temps("gd_p", *gd), **at_temps("gd_n", *gd),
                  **at_temps("gdm", *gdm), **flat)
    base = measure(unit, 8, 27, 20.0)["i_mv"]
    for t in TEMPS_CHECKED:
        i = measure(moved, 8, t, 20.0)["i_mv"]
        assert i / base == pytest.approx(interp(t, *gd) * interp(t, *gdm), rel=1e-6), t


def test_committed_parameter_files_are_read():
    # model/params/ (make model_params) against the model's names: every corner's file runs
    for corner in ("tt", "slow", "fast"):
        figs = measure(os.path.join(ROOT, "model", "params", f"{corner}.txt"), 8, 27, 0.0, 30.0)
        assert abs(figs["phase_err_deg"]) < 5.0


def test_rf_temperature_coefficient_applied_once(tmp_path):
    # R9: Rf(-40) / Rf(27) = f(-40) / f(27), f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2
    f = lambda t: 1.0 - 2.47e-3 * (t - 25.0) + 2.7e-6 * (t - 25.0) ** 2
    ratio = f(-40.0) / f(27.0)
    assert ratio == pytest.approx(1.178, abs=5e-4)
    # a chain without Cf lag (Cf about 1 aF) and huge bandwidths: I follows Rf alone
    path = ideal(tmp_path, **cf_table(9e-18, 1e-19))
    cold, warm = measure(path, 8, -40, 20.0), measure(path, 8, 27, 20.0)
    assert cold["rf_p_ohm"] / warm["rf_p_ohm"] == pytest.approx(ratio, rel=1e-9)
    assert warm["rf_p_ohm"] == pytest.approx(RF, rel=1e-12)
    assert cold["i_mv"] / warm["i_mv"] == pytest.approx(ratio, rel=1e-5)
    assert cold["i_adc_mv"] / warm["i_adc_mv"] == pytest.approx(ratio, rel=1e-5)
    # without the TC the channel does not move with temperature at all
    flat = ideal(tmp_path, "flat.txt", rf_tc1="0", rf_tc2="0", **cf_table(9e-18, 1e-19))
    assert measure(flat, 8, -40, 20.0)["i_mv"] == pytest.approx(warm["i_mv"], rel=1e-9)


def test_demodulator_offset_chopped_away(tmp_path):
    # 1 mV of offset at both demodulator outputs changes I and Q by less than 1 uV
    with_vos = params(tmp_path, "vos.txt", vos_dm_v="1e-3")
    for rate, quad in ((20.0, 0.0), (0.0, 30.0)):
        a = measure(TYPICAL, 8, 27, rate, quad)
        b = measure(with_vos, 8, 27, rate, quad)
        for key in ("i_mv", "q_mv", "i_adc_mv", "q_adc_mv"):
            assert abs(b[key] - a[key]) < 1e-3, key     # mV: 1 uV


def test_gain_of_adc_against_continuous():
    # the 16-sample mean is 0.6407 A, the continuous 0.6366 A: their ratio is pi / (16 sin(pi/16))
    figs = measure(TYPICAL, 8, 27, 20.0, 0.0)
    assert figs["i_adc_mv"] / figs["i_mv"] == pytest.approx(SAMPLE_GAIN / CONT_GAIN, rel=2e-4)
    assert figs["i_mv"] == pytest.approx(CONT_GAIN * 2 * RF * 20e-9 * 1e3, rel=2e-3)


# ---------------------------------------------------------------------------------------- trim

def test_trim_walk_chooses_the_better_code_around_the_sign_change():
    figs = run(TYPICAL, "+task=trim")
    code = int(figs["code"])
    i = {c: measure(TYPICAL, c, 27, 0.0, 30.0)["i_adc_mv"] for c in range(16)}
    assert all(i[c + 1] < i[c] for c in range(15)), "I must fall as the code rises"
    change = min(c for c in range(16) if i[c] <= 0)    # the first code with I <= 0
    assert code in (change - 1, change)
    best = change if abs(i[change]) < abs(i[change - 1]) else change - 1
    assert code == best
    # its phase errors are the measure task's
    for temp, key in ((27, "phase_err_deg"), (-40, "phase_err_m40_deg"), (85, "phase_err_85_deg")):
        assert figs[key] == pytest.approx(measure(TYPICAL, code, temp, 0.0, 30.0)["phase_err_deg"],
                                          abs=1e-9)
    drift = max(abs(figs["phase_err_m40_deg"] - figs["phase_err_deg"]),
                abs(figs["phase_err_85_deg"] - figs["phase_err_deg"]))
    assert figs["drift_abs_deg"] == pytest.approx(drift, abs=1e-9)
    # code_needed: the continuous phase error's zero, between the two codes around it
    pe = {c: measure(TYPICAL, c, 27, 0.0, 30.0)["phase_err_deg"] for c in range(16)}
    lo = max(c for c in range(16) if pe[c] < 0)
    need = lo + -pe[lo] / (pe[lo + 1] - pe[lo])
    assert figs["code_needed"] == pytest.approx(need, abs=1e-6)
    assert figs["spare_lo"] == pytest.approx(need, abs=1e-6)
    assert figs["spare_hi"] == pytest.approx(15 - need, abs=1e-6)


def test_trim_floor_and_start(tmp_path):
    figs8 = run(TYPICAL, "+task=trim")
    assert run(TYPICAL, "+task=trim", "+start=0")["code"] == figs8["code"]
    assert run(TYPICAL, "+task=trim", "+start=15")["code"] == figs8["code"]
    high = params(tmp_path, code_floor="11")
    assert run(high, "+task=trim")["code"] == 11


def test_quadrature_rejection_is_the_worst_over_temperature():
    figs = run(TYPICAL, "+task=sweep")
    code = int(figs["code"])
    t = int(figs["quad_reject_temp_c"])
    m = measure(TYPICAL, code, t, 0.0, 30.0)
    assert figs["quad_reject_db"] == pytest.approx(
        20 * math.log10(abs(m["q_adc_mv"]) / abs(m["i_adc_mv"])), abs=1e-6)
    for other in (-40, 85, 25):
        m = measure(TYPICAL, code, other, 0.0, 30.0)
        db = 20 * math.log10(abs(m["q_adc_mv"]) / abs(m["i_adc_mv"]))
        assert db >= figs["quad_reject_db"] - 1e-6


def test_mc_is_the_trim_of_each_seed():
    figs = run(TYPICAL, "+task=mc", "+parts=3", "+seed0=5")
    assert sum(figs[f"code_hist_{c:02d}"] for c in range(16)) == 3
    parts = [run(TYPICAL, "+task=trim", f"+seed={s}") for s in (5, 6, 7)]
    assert figs["code_min"] == min(p["code"] for p in parts)
    assert figs["code_max"] == max(p["code"] for p in parts)
    assert figs["phase_err_min_deg"] == pytest.approx(min(p["phase_err_deg"] for p in parts))
    assert figs["phase_err_85_max_deg"] == pytest.approx(max(p["phase_err_85_deg"] for p in parts))
    assert figs["drift_abs_max_deg"] == pytest.approx(max(p["drift_abs_deg"] for p in parts))
    assert figs["spare_lo_min"] == pytest.approx(min(p["spare_lo"] for p in parts))
    assert figs["spare_hi_min"] == pytest.approx(min(p["spare_hi"] for p in parts))
    # fixed seeds: the same figures again, and the parts differ from the nominal one
    assert run(TYPICAL, "+task=mc", "+parts=3", "+seed0=5") == figs
    nominal = run(TYPICAL, "+task=trim")
    assert all(p["code_needed"] != nominal["code_needed"] for p in parts)


def test_mismatch_part_offsets_cancel(tmp_path):
    # a mismatch part draws each demodulator's offset (2 mV sigma) on top of vos_dm_v: 1 mV more
    # changes its I and Q by less than 1 uV, and its I differs from the nominal part's only by
    # its Rf, Cf and Gd draws (well under 3 %)
    with_vos = params(tmp_path, "vos.txt", vos_dm_v="1e-3")
    a = measure(TYPICAL, 8, 27, 20.0, 30.0, "+seed=3")
    b = measure(with_vos, 8, 27, 20.0, 30.0, "+seed=3")
    for key in ("i_mv", "q_mv", "i_adc_mv", "q_adc_mv"):
        assert abs(b[key] - a[key]) < 1e-3, key
    n = measure(TYPICAL, 8, 27, 20.0, 30.0)
    assert a["i_mv"] != n["i_mv"]
    assert a["i_mv"] == pytest.approx(n["i_mv"], rel=0.03)


# ----------------------------------------------------------------------------- refused inputs

def failing(path, *args):
    proc = run(path, *args, ok=False)
    assert proc.returncode != 0, f"accepted: {args}\n{proc.stdout}"
    assert proc.stderr.strip(), "no message on stderr"
    assert not [ln for ln in proc.stdout.splitlines() if FIGURE.match(ln)], "printed a figure"
    return proc.stderr


def edited(tmp_path, name, edit):
    lines = edit(typical_lines())
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_missing_parameter_fails(tmp_path):
    path = edited(tmp_path, "miss.txt", lambda ls: [l for l in ls if not l.startswith("cin_f")])
    assert "cin_f is missing" in failing(path, "+task=trim")
    path = edited(tmp_path, "miss2.txt",
                  lambda ls: [l for l in ls if not l.startswith("cf_n_f_15")])
    assert "cf_n_f_15" in failing(path, "+task=trim")
    assert failing(str(tmp_path / "absent.txt"), "+task=trim")


def test_garbled_parameter_fails(tmp_path):
    for bad in ("1.0e6x", "abc", "1e", "--1", "1.0.0", "nan", ""):
        path = edited(tmp_path, "garbled.txt", lambda ls: [
            ("rf_p_ohm " + bad) if l.startswith("rf_p_ohm") else l for l in ls])
        failing(path, "+task=measure")
    path = edited(tmp_path, "three.txt",
                  lambda ls: [("gdm 1.0 2.0") if l.startswith("gdm") else l for l in ls])
    failing(path, "+task=measure")
    path = edited(tmp_path, "floor.txt",
                  lambda ls: [("code_floor 1.5") if l.startswith("code_floor") else l for l in ls])
    failing(path, "+task=measure")


def test_duplicated_and_unknown_parameter_fails(tmp_path):
    path = edited(tmp_path, "dup.txt", lambda ls: ls + ["fdm_hz_27 2e6"])
    assert "twice" in failing(path, "+task=measure")
    path = edited(tmp_path, "unknown.txt", lambda ls: ls + ["fdm 2e6"])
    assert "unknown" in failing(path, "+task=measure")
    # a file of the old form (one difference-amplifier and demodulator value, taken at 27 C)
    # is refused, never read as the value at every temperature
    for name in ("fd_hz", "fdm_hz", "gd_p", "gd_n", "gdm"):
        path = edited(tmp_path, f"old_{name}.txt", lambda ls, n=name: [
            l for l in ls if not l.startswith(n + "_")] + [f"{n} 1.0"])
        err = failing(path, "+task=measure")
        assert "unknown" in err or "missing" in err


def test_bad_values(tmp_path):
    failing(params(tmp_path, "neg.txt", gd_p_85="-1.0"), "+task=measure")
    for name in ("fd_hz", "fdm_hz", "gdm", "gd_n"):
        for tag in TEMP_TAGS:
            failing(params(tmp_path, "zero.txt", **{f"{name}_{tag}": "0"}), "+task=measure")
    failing(params(tmp_path, "floor.txt", code_floor="16"), "+task=measure")
    failing(params(tmp_path, "cf.txt", cf_p_f_03="2e-12"), "+task=measure")    # not rising


def test_bad_plusargs_fail():
    failing(TYPICAL)                                   # no task
    failing(TYPICAL, "+task=trimm")
    failing(TYPICAL, "+task=measure", "+code=16")
    failing(TYPICAL, "+task=measure", "+code=abc")
    failing(TYPICAL, "+task=measure", "+temp=hot")
    failing(TYPICAL, "+task=measure", "+rate_na=")
    failing(TYPICAL, "+task=mc", "+parts=0")
    failing(TYPICAL, "+task=mc", "+seed=3")
    failing(TYPICAL, "+task=trim", "+fault=other")
    proc = subprocess.run([BIN, "+task=trim"], capture_output=True, text=True)
    assert proc.returncode != 0 and "params" in proc.stderr


def test_adc_delay_meets_the_demodulator_delay(tmp_path):
    """A demodulator whose closed-loop delay is the ADC's grid delay (fdm = 1 / (2 pi x 70 ns)):
    with quadrature alone at the code whose lag is 1.5 deg, the continuous I is zero and so is
    the ADC's I on the delayed grid; on a grid without the delay the samples' I reads the
    demodulator's delay as lag (about 0.08 deg of 30 nA's quadrature)."""
    fdm = 1.0 / (2.0 * math.pi * 70e-9)
    path = params(tmp_path, "delay.txt", **at_temps("ugf_hz", HUGE), **at_temps("fd_hz", HUGE),
                  **at_temps("fdm_hz", f"{fdm:.6g}"), vos_dm_v="0",
                  **cf_table(cf_for_lag(1.5), 1e-18))
    on = measure(path, 8, 27, 0.0, 30.0)
    off = measure(path, 8, 27, 0.0, 30.0, "+adc_delay_ns=0")
    q = abs(on["q_mv"])
    assert abs(on["i_mv"]) < 2e-4 * q
    assert math.degrees(abs(on["i_adc_mv"]) / abs(on["q_adc_mv"])) < 0.02
    skew = abs(off["i_adc_mv"]) / abs(off["q_adc_mv"])      # tan of the samples' phase error
    assert math.degrees(skew) == pytest.approx(70e-9 * F0 * 360.0, rel=0.3)
