"""Tests of the model bench's own arithmetic (benches/model.py), the ADC codes of the trim bench
(benches/korvane_meas.py adc_codes, chopped_adc_samples) and the trim bench's loop around the trim
logic's replay program (benches/trim.py logic_trim), on inputs with known answers."""
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import korvane_meas as km  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402


# ------------------------------------------------------------------------------ model.py

def test_fit_cf_recovers_a_known_cf():
    rf, cin, ugf = 1.0e6, 10.5e-12, 5e6
    for cf in (0.9e-12, 1.45e-12, 2.2e-12):
        h = model.tia_h(rf, cf, cin, ugf, model.F0)
        assert model.fit_cf(rf, cin, ugf, h) == pytest.approx(cf, rel=1e-6)
    # a factor of 2 in Cf is a lag twice as large, never the same fit
    h2 = model.tia_h(rf, 2 * 1.45e-12, cin, ugf, model.F0)
    assert model.fit_cf(rf, cin, ugf, h2) == pytest.approx(2.9e-12, rel=1e-6)


def test_tia_lag_is_rf_cf_and_the_opamp_term():
    rf, cf = 1.0e6, 1.33e-12
    ideal = model.lag_deg(model.tia_h(rf, cf, 10.5e-12, 1e15, model.F0))
    assert ideal == pytest.approx(math.degrees(math.atan(2 * math.pi * model.F0 * rf * cf)),
                                  abs=1e-9)
    # a finite op-amp adds lag (about w0 / w_u), never removes it
    finite = model.lag_deg(model.tia_h(rf, cf, 10.5e-12, 5e6, model.F0))
    assert finite - ideal == pytest.approx(math.degrees(model.F0 / 5e6), rel=0.1)
    # the sign: an inverting transfer lagging by +x deg reads +x
    assert model.lag_deg(-np.exp(-1j * math.radians(1.3))) == pytest.approx(1.3)


def test_fit_cf_refuses_a_lag_out_of_range():
    with pytest.raises(RuntimeError):
        model.fit_cf(1e6, 10.5e-12, 5e6, -1.0 * np.exp(-1j * math.radians(80.0)))


def test_kit_factor_ratio_at_typical_tc():
    tc1, tc2 = -1.47e-3 - 5e-7 * 2000, 2.7e-6
    ratio = model.kit_f(tc1, tc2, -40.0) / model.kit_f(tc1, tc2, 27.0)
    assert ratio == pytest.approx(1.178, abs=0.001)
    assert model.kit_f(tc1, tc2, 85.0) / model.kit_f(tc1, tc2, 27.0) == pytest.approx(0.866, abs=0.001)


def test_echoed_reads_one_line_and_refuses_the_rest():
    log = "blah\nrsq = 2000\nz10_re_c08_tp27 = -9.9e+05\n"
    assert model.echoed(log, "rsq") == 2000.0
    assert model.echoed(log, "z10_re_c08_tp27") == -9.9e5
    with pytest.raises(RuntimeError):
        model.echoed(log, "gd_p_re")                      # missing
    with pytest.raises(RuntimeError):
        model.echoed(log + "rsq = 2100\n", "rsq")         # twice
    with pytest.raises(ValueError):
        model.echoed("rsq = nan\n", "rsq")                # garbled


def test_include_abs_makes_relative_includes_absolute():
    text = ".include benches/sensor.inc\n.include /abs/x.inc\n* .include benches/no\n"
    out = model.include_abs(text)
    assert f".include {ROOT / 'benches/sensor.inc'}" in out
    assert ".include /abs/x.inc" in out
    assert "* .include benches/no" in out


def echo_lines(values):
    """An ngspice log of `name = value` lines (complex values as NAME_re and NAME_im)."""
    out = []
    for name, v in values.items():
        out += [f"{name}_re = {v.real:.12e}", f"{name}_im = {v.imag:.12e}"]
    return "\n".join(out) + "\n"


def test_diffamp_and_demod_params_at_each_temperature():
    # a difference amplifier of gains 1.01 (inverting) and 0.99 with one pole, and a
    # demodulator of gain 0.998 and pure delays, different at each temperature: each
    # temperature's figures give its own values back
    f0 = model.F0
    want = {-40.0: (1.01, 0.99, 2.0e6, 0.998, 80e-9, 76e-9),
            27.0: (1.0, 0.995, 1.8e6, 0.997, 88e-9, 86e-9),
            85.0: (0.99, 1.0, 1.7e6, 0.996, 92e-9, 90e-9)}
    vals = {}
    for t, (gp, gn, fd, gdm, tau_hi, tau_lo) in want.items():
        tg = model.ttag(t)
        pole = 1.0 / (1.0 + 1j * f0 / fd)
        vals[f"gd_n_{tg}"] = gn * pole
        vals[f"gd_p_{tg}"] = -gp * pole
        for state, sign, tau in (("hi", 1.0, tau_hi), ("lo", -1.0, tau_lo)):
            for f, tag in ((1e3, "1k"), (1e5, "100k")):
                vals[f"gdm_{state}_{tag}_{tg}"] = sign * gdm * np.exp(-2j * math.pi * f * tau)
    log = echo_lines(vals)
    for t, (gp, gn, fd, gdm, tau_hi, tau_lo) in want.items():
        got_p, got_n, got_fd = model.diffamp_params(log, t)
        mag = abs(1.0 / (1.0 + 1j * f0 / fd))     # the bench's gains are |G| at f0
        assert (got_p, got_n) == (pytest.approx(gp * mag, rel=1e-9),
                                  pytest.approx(gn * mag, rel=1e-9))
        assert got_fd == pytest.approx(fd, rel=1e-6)
        got_gdm, got_fdm, taus = model.demod_params(log, t)
        assert got_gdm == pytest.approx(gdm, rel=1e-9)
        assert taus["hi"] == pytest.approx(tau_hi, rel=1e-6)
        assert taus["lo"] == pytest.approx(tau_lo, rel=1e-6)
        assert got_fdm == pytest.approx(1.0 / (math.pi * (tau_hi + tau_lo)), rel=1e-6)
    # a temperature that the log lacks fails, never reads another's
    with pytest.raises(RuntimeError):
        model.diffamp_params(log, 0.0)
    with pytest.raises(RuntimeError):
        model.demod_params(log.replace("_tp85_", "_tp27_"), 85.0)


def test_blocks_deck_measures_every_block_at_each_temperature_without_transients():
    ctl = model.blocks_control()
    for t in model.TEMPS:
        tg = model.ttag(t)
        for name in (f"gd_n_{tg}_re", f"gd_p_{tg}_im", f"gdm_hi_1k_{tg}_re",
                     f"gdm_lo_100k_{tg}_im", f"z10_re_c{trim.RESET_CODE:02d}_{tg}",
                     f"zf0_c{trim.RESET_CODE:02d}_{tg}_im"):
            assert ctl.count(f'echo "{name} = ') == 1, name
    assert ctl.count('echo "rsq = ') == 1
    assert [ln.strip() for ln in ctl.splitlines() if ln.strip().startswith("option temp")] == [
        f"option temp = {t:g}" for t in model.ENDS]
    # operating points and AC only: no transient but the operating point's refused-point
    # fallback (optran)
    lines = [ln.split() for ln in ctl.splitlines() if ln.strip()]
    assert "tran" not in {ln[0] for ln in lines}
    # CI's time: at -40 C every analysis finds its operating point again by gmin stepping
    # (seconds each), so a temperature end holds one checked operating point and three AC
    # analyses (the TIA's alone were one and two before the other blocks were taken there)
    ends = ctl.split("option temp = ")[1:]
    assert len(ends) == 2
    for part in ends:
        words = [ln.split() for ln in part.splitlines() if ln.strip()]
        assert sum(w[0] == "ac" for w in words) == 3
        assert sum(w == ["op"] for w in words) == 2          # the op and its fallback's
    # every `ac lin 3` is checked for its three points (ngspice gives one point for lin 2)
    acs = [ln for ln in lines if ln[0] == "ac"]
    assert all(a[1] == "lin" and a[2] in ("1", "3") for a in acs)
    assert ctl.count("if nfq <> 3") == sum(a[2] == "3" for a in acs)


def test_bench_parameter_names_are_the_models():
    # the names the bench writes for its values at -40, 27 and 85 C are those of the model's
    # file (the typed stand-in, which the model reads: tests/test_model.py)
    typed = (ROOT / "tests" / "cases" / "model_params_typical.txt").read_text()
    names = {ln.split()[0] for ln in typed.splitlines() if ln.split() and ln[0] != "#"}
    at_temps = {f"{n}_{model.ptag(t)}" for n in model.PARAMS_AT_TEMPS for t in model.TEMPS}
    assert at_temps <= names
    assert {n for n in names if n.endswith(("_m40", "_27", "_85"))} == at_temps
    assert [model.ptag(t) for t in model.TEMPS] == ["m40", "27", "85"]


# ------------------------------------------------------------------------- ADC codes

def test_adc_codes_known_and_saturated():
    v = 0.35 + np.array([0.0, 20e-6, -40e-6, 1.0, -1.0, 0.3e-6])
    assert km.adc_codes(v) == [0, 1, -2, 32767, -32768, 0]
    with pytest.raises(ValueError):
        km.adc_codes([0.35, float("nan")])
    with pytest.raises(ValueError):
        km.adc_codes([])


def test_chopped_adc_samples_are_the_grid_values_in_order():
    f0 = 2945.294
    t = np.linspace(0.0, 8.5 / f0, 20001)
    y = np.sin(2 * np.pi * f0 * t)
    t_a, t_b = 0.25 / f0, 4.25 / f0
    s_a, s_b = km.chopped_adc_samples(t, y, f0, 0.0, t_a, t_b, 4)
    assert len(s_a) == len(s_b) == 64
    times = km.adc_sample_times(f0, 0.0, t_a, 4)
    assert s_a == pytest.approx(np.sin(2 * np.pi * f0 * times), abs=1e-4)
    # their means are chopped_adc_mean's
    ma, mb, _ = km.chopped_adc_mean(t, y, f0, 0.0, t_a, t_b, 4)
    assert np.mean(s_a) == pytest.approx(ma) and np.mean(s_b) == pytest.approx(mb)
    with pytest.raises(ValueError):
        km.chopped_adc_samples(t[:100], y[:100], f0, 0.0, t_a, t_b, 4)


# ---------------------------------------------------------------- trim.py logic_trim

class FakeTransients:
    """Stands for trim.Transients: each run(code) stores codes whose chopped I falls with
    the code and changes sign between 5 and 6."""

    def __init__(self):
        self.done = {}

    def run(self, code, temp, short=False):
        level = 600 - 110 * code
        self.done[(code, temp, short)] = {"i_adc": level * 20e-6, "codes_a": [level] * 64,
                                          "codes_b": [-level] * 64}
        return self.done[(code, temp, short)]


def fake_replay(tmp_path, body):
    path = tmp_path / "replay"
    path.write_text("#!/usr/bin/env python3\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_logic_trim_follows_the_program_and_returns_its_code(tmp_path, monkeypatch):
    # a stand-in program with the replay's interface: asks for 4, then 5, 6, answers 5
    prog = fake_replay(tmp_path, (
        "import sys\n"
        "f = [a for a in sys.argv if a.startswith('+samples=')][0][9:]\n"
        "have = [int(l.split()[1]) for l in open(f) if l.startswith('code ')]\n"
        "want = [4, 5, 6]\n"
        "for c in want:\n"
        "    if c not in have:\n"
        "        print(f'next = {c}'); sys.exit(0)\n"
        "print('- a note of the simulator'); print('code = 5')\n"))
    monkeypatch.setattr(trim, "REPLAY", prog)
    monkeypatch.setattr(trim, "REPLAY_SRC", ())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tr = FakeTransients()
    code, values = trim.logic_trim(tr, 4, 1)
    assert code == 5
    assert sorted(values) == [4, 5, 6]
    text = (tmp_path / "trim_samples.txt").read_text()
    assert "code 4" in text and text.count("\nA ") == 3 and text.count("\nB ") == 3


def test_logic_trim_refuses_garbled_or_repeated_answers(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "REPLAY_SRC", ())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for body in ("print('code five')\n", "print('next = 3')\nprint('next = 4')\n",
                 "import sys\nsys.exit(3)\n"):
        monkeypatch.setattr(trim, "REPLAY", fake_replay(tmp_path, body))
        with pytest.raises(RuntimeError):
            trim.logic_trim(FakeTransients(), 4, 1)
    # a program that asks for the same code again never loops
    monkeypatch.setattr(trim, "REPLAY", fake_replay(tmp_path, "print('next = 4')\n"))
    with pytest.raises(RuntimeError):
        trim.logic_trim(FakeTransients(), 4, 1)


def test_logic_trim_refuses_a_missing_or_stale_program(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "REPLAY", tmp_path / "nothing")
    with pytest.raises(RuntimeError):
        trim.logic_trim(FakeTransients(), 4, 1)
    prog = fake_replay(tmp_path, "print('code = 4')\n")
    os.utime(prog, (1, 1))                                   # older than the sources
    monkeypatch.setattr(trim, "REPLAY", prog)
    monkeypatch.setattr(trim, "REPLAY_SRC", ("rtl/korvane_trim.sv",))
    with pytest.raises(RuntimeError):
        trim.logic_trim(FakeTransients(), 4, 1)
