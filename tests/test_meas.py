"""Tests of benches/korvane_meas.py on signals with known answers (no ngspice).

The demodulator records are synthesised per the channel's conventions (doc/conventions.md):
quadrature alone, the motional current A sin(w t) with the drive reference leading it by 90 deg
(reference phase 0 at t = -T/4), the chain lagging by `lag`, I and Q clocks square waves lagging
the reference by 1.5 and 91.5 deg (+1 while high), the ADC grid at 12.75 + k x 22.5 deg,
polarity A for four cycles after a quarter-cycle settle, then polarity B (clocks inverted).
"""

import math
import re
import os
import sys

from pathlib import Path

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import korvane_meas as km  # noqa: E402

CASES = os.path.join(HERE, "cases")

F0 = 1.0 / (2.0 * math.pi * math.sqrt(730000.0 * 4e-15))
T = 1.0 / F0
T_REF0 = -T / 4.0            # quadrature alone: the reference leads the current by 90 deg
T_A = T / 4.0                # quarter-cycle settle, then four cycles of polarity A
T_B = T_A + 4.0 * T          # then four cycles of polarity B
T_END = T_B + 4.0 * T + T / 8.0   # a short tail of polarity B
T_HALF = T / 32.0            # half an ADC sample period
SAMPLE_GAIN = 1.0 / (8.0 * math.sin(math.pi / 16.0))   # 16-sample mean of a square-demodulated sine
CONT_GAIN = 2.0 / math.pi                               # continuous mean of the same
AMP = 0.060                  # 30 nA of quadrature x 2 x 1 Mohm x Gd 1: 60 mV at outd


# ------------------------------------------------------------------------ synthesis

def _time_grid(per_cycle=4000, seed=1):
    """Non-uniform time grid over the record, with a point pair at every clock edge."""
    rng = np.random.default_rng(seed)
    n = int(round(T_END / T * per_cycle))
    dt = T_END / n
    t = np.linspace(0.0, T_END, n + 1)
    t[1:-1] += rng.uniform(-0.3, 0.3, n - 1) * dt
    eps = 1e-9 * T
    edges = []
    for first in (1.5, 91.5):                   # I and Q clock edges, deg after the reference
        k = np.arange(-2, int(T_END / T * 2) + 3)
        edges.append(T_REF0 + (first + 180.0 * k) / 360.0 * T)
    edges.append(np.array([T_A, T_B, T_A + T_HALF, T_B + T_HALF]))   # chopping boundaries
    edges = np.concatenate(edges)
    edges = edges[(edges > 2 * eps) & (edges < T_END - 2 * eps)]
    return np.unique(np.concatenate((t, edges - eps, edges + eps)))


TGRID = _time_grid()


def _demod(t, lag_deg, amp=AMP, offset=0.0, rate=0.0, chop=True, t_b=T_B):
    """outi, outq: quadrature `amp` (and rate `rate`) through a chain lagging by lag_deg,
    demodulated by the square I and Q clocks, polarity B (from t_b on) inverted, plus an
    output offset."""
    theta = 360.0 * F0 * (t - T_REF0)            # drive reference phase, deg
    x = (amp * np.sin(np.radians(theta - 90.0 - lag_deg))
         + rate * np.sin(np.radians(theta - lag_deg)))
    clk_i = np.where(np.mod(theta - 1.5, 360.0) < 180.0, 1.0, -1.0)
    clk_q = np.where(np.mod(theta - 91.5, 360.0) < 180.0, 1.0, -1.0)
    pol = np.where(t < t_b, 1.0, -1.0) if chop else np.ones_like(t)
    return pol * clk_i * x + offset, pol * clk_q * x + offset


def _adc_iq(lag_deg, grid_lag=km.ADC_LAG_DEG, t_a=T_A, t_b=T_B, delay_s=0.0, **kw):
    """The ADC's chopped I and Q of _demod's outputs; delay_s 0 by default: _demod's
    commutator has no delay of its own, which the interface's grid delay stands for."""
    outi, outq = _demod(TGRID, lag_deg, t_b=t_b, **kw)
    i = km.chopped_adc_mean(TGRID, outi, F0, T_REF0, t_a, t_b, 4, lag_deg=grid_lag,
                            delay_s=delay_s)
    q = km.chopped_adc_mean(TGRID, outq, F0, T_REF0, t_a, t_b, 4, lag_deg=grid_lag,
                            delay_s=delay_s)
    return i, q


def _cont_iq(lag_deg, **kw):
    outi, outq = _demod(TGRID, lag_deg, **kw)
    return (km.chopped_mean(TGRID, outi, F0, T_A, T_B, 4),
            km.chopped_mean(TGRID, outq, F0, T_A, T_B, 4))


# ------------------------------------------------------------------ named review cases

def test_demod_offset_leaves_code():
    """R1: a 1 mV demodulator output offset leaves the chopped trim code unchanged; without
    chopping the same offset (1.5 deg of I) runs the search to the top code."""
    lag = lambda code: 0.95 + 0.09 * code        # phase error -0.55 + 0.09 code: zero at 6.11

    def chopped(offset):
        return lambda code: _adc_iq(lag(code), offset=offset)[0][2]

    def one_polarity(offset):
        return lambda code: _adc_iq(lag(code), offset=offset)[0][0]

    code0, meas0 = km.trim_search(chopped(0.0), 0)
    assert code0 == 6                            # |error| 0.01 deg at 6, 0.08 at 7
    code1, meas1 = km.trim_search(chopped(1e-3), 0)
    assert code1 == code0
    for c in meas1:
        assert meas1[c] == pytest.approx(meas0[c], abs=1e-9)
    assert km.trim_local(chopped(1e-3), 4, 0)[0] == code0

    # one polarity, no offset: the same code; with the offset: I = -0.67 mV/deg x error
    # + 1 mV stays > 0 up to an error of +1.49 deg (code 22.7), so the search ends at 15
    assert km.trim_search(one_polarity(0.0), 0)[0] == code0
    moved, _ = km.trim_search(one_polarity(1e-3), 0)
    assert moved == 15
    # the size of the offset in degrees: 1 mV over (16-sample gain x 60 mV x sin 1 deg)
    assert 1e-3 / (SAMPLE_GAIN * AMP * math.sin(math.radians(1.0))) == pytest.approx(1.49, abs=0.01)


def test_grid_shift_shows():
    """R2: on the 12.75 deg grid quadrature alone at zero phase error samples to ~0; a grid
    shifted by 5.6 deg reads a phase error of -5.6 deg.

    With 8 samples per half cycle and no sample crossing an edge (|shift| < 11.25 deg), the
    16-sample mean is SAMPLE_GAIN x A x sin(1.5 + shift - lag) for I and x cos(...) for Q: the
    grid shift subtracts from the phase error one for one.
    """
    (ia, ib, i), (qa, qb, q) = _adc_iq(1.5)
    assert abs(i) < 0.01 * AMP                   # the review's bound
    assert abs(i) < 1e-5 * AMP                   # and tighter: a 0.05 deg skew gives 5.6e-4
    assert q == pytest.approx(SAMPLE_GAIN * AMP, rel=1e-5)
    assert ia == pytest.approx(-ib, abs=1e-6 * AMP) and qa == pytest.approx(-qb, rel=1e-6)

    for shift in (5.6, -5.6):
        (_, _, i), (_, _, q) = _adc_iq(1.5, grid_lag=km.ADC_LAG_DEG + shift)
        assert km.phase_error_deg(i, q) == pytest.approx(-shift, abs=1e-3)
        assert i == pytest.approx(SAMPLE_GAIN * AMP * math.sin(math.radians(shift)), rel=1e-4)
    # a grid on the reference itself (0 deg) acts as a 9.75 deg shift (22.5 - 12.75); its
    # instants fall on the quarter-cycle chopping boundaries, so those move by half a sample
    (_, _, i), (_, _, q) = _adc_iq(1.5, grid_lag=0.0, t_a=T_A + T_HALF, t_b=T_B + T_HALF)
    assert km.phase_error_deg(i, q) == pytest.approx(-9.75, abs=1e-3)
    # the continuous chopped means do not depend on the grid at all
    (_, _, ic), (_, _, qc) = _cont_iq(1.5)
    assert abs(ic) < 1e-5 * AMP and qc == pytest.approx(CONT_GAIN * AMP, rel=1e-5)


def test_known_phase_both_signs():
    """R5: chain lag 1.5 +- 0.3 deg gives a phase error of +-0.3 deg, signed as doc/conventions.md says:
    too much lag is a positive error and a negative I."""
    for err in (0.3, -0.3):
        (_, _, i), (_, _, q) = _adc_iq(1.5 + err)
        assert math.copysign(1.0, i) == -math.copysign(1.0, err)
        assert km.phase_error_deg(i, q) == pytest.approx(err, abs=0.005)
        assert i == pytest.approx(-SAMPLE_GAIN * AMP * math.sin(math.radians(err)), rel=1e-3)
        (_, _, ic), (_, _, qc) = _cont_iq(1.5 + err)
        assert km.phase_error_deg(ic, qc) == pytest.approx(err, abs=0.005)
        assert ic == pytest.approx(-CONT_GAIN * AMP * math.sin(math.radians(err)), rel=1e-3)


def test_rate_scale_sign_and_gain():
    """Rate alone (in phase with the reference) gives a positive I of (2/pi) A continuous and
    A / (8 sin(pi/16)) from the samples; Q stays near zero. Catches a factor of 2 in the
    chopped difference and a swapped I/Q clock."""
    (ia, ib, i), (_, _, q) = _adc_iq(1.5, amp=0.0, rate=0.1)
    assert i == pytest.approx(SAMPLE_GAIN * 0.1, rel=1e-5)
    assert ia == pytest.approx(-ib, rel=1e-6)
    assert abs(q) < 1e-5 * 0.1
    (_, _, ic), (_, _, qc) = _cont_iq(1.5, amp=0.0, rate=0.1)
    assert ic == pytest.approx(CONT_GAIN * 0.1, rel=1e-5)
    assert abs(qc) < 1e-5 * 0.1


# --------------------------------------------------------------------------- read_wrdata

def test_read_wrdata_pairs_good():
    t, d = km.read_wrdata(os.path.join(CASES, "wrdata_pairs_good.txt"), ["v(a)", "i(v1)"])
    assert list(d) == ["v(a)", "i(v1)"]
    assert t[3] == pytest.approx(3.05e-7, rel=1e-12) and t.size == 6
    np.testing.assert_allclose(d["v(a)"], t * 1e6, rtol=1e-10, atol=1e-15)
    np.testing.assert_allclose(d["i(v1)"], -2e-3 * t * 1e6, rtol=1e-10, atol=1e-18)


def test_read_wrdata_single_with_names():
    t, d = km.read_wrdata(os.path.join(CASES, "wrdata_single_names_good.txt"),
                          ["V(a)", "i(v1)"])
    t2, d2 = km.read_wrdata(os.path.join(CASES, "wrdata_pairs_good.txt"), ["V(a)", "i(v1)"])
    np.testing.assert_array_equal(t, t2)
    np.testing.assert_array_equal(d["V(a)"], d2["V(a)"])
    np.testing.assert_array_equal(d["i(v1)"], d2["i(v1)"])
    with pytest.raises(ValueError, match="header names"):     # names swapped
        km.read_wrdata(os.path.join(CASES, "wrdata_single_names_good.txt"), ["i(v1)", "v(a)"])


@pytest.mark.parametrize("name", [
    "wrdata_garbled_token.txt", "wrdata_garbled_short_row.txt", "wrdata_garbled_nan.txt",
    "wrdata_garbled_scale.txt", "wrdata_empty.txt", "wrdata_does_not_exist.txt"])
def test_read_wrdata_bad_files_fail(name):
    with pytest.raises(ValueError):
        km.read_wrdata(os.path.join(CASES, name), ["v(a)", "i(v1)"])


def test_read_wrdata_wrong_names_count_fails():
    path = os.path.join(CASES, "wrdata_pairs_good.txt")
    for names in (["v(a)"], ["a", "b", "c"], [], "v(a)", None):
        with pytest.raises(ValueError):
            km.read_wrdata(path, names)


def test_read_wrdata_not_increasing(tmp_path):
    p = tmp_path / "back.txt"
    p.write_text(" 0 1 0 2\n 2e-7 1 2e-7 2\n 1e-7 1 1e-7 2\n")
    with pytest.raises(ValueError, match="increasing"):
        km.read_wrdata(str(p), ["a", "b"])
    p.write_text(" 0 1 0 2\n\n 1e-7 1 1e-7 2\n")      # a blank line inside the data
    with pytest.raises(ValueError):
        km.read_wrdata(str(p), ["a", "b"])


# ------------------------------------------------------------------ windows and fitting

def _jittered(t0, t1, n, seed):
    rng = np.random.default_rng(seed)
    t = np.linspace(t0, t1, n)
    t[1:-1] += rng.uniform(-0.4, 0.4, n - 2) * (t1 - t0) / (n - 1)
    return t


def test_cycle_window():
    assert km.cycle_window(1e-3, F0, 4) == (1e-3, 1e-3 + 4 / F0)
    for bad in (0, -1, 2.5, True, None, float("nan")):
        with pytest.raises(ValueError):
            km.cycle_window(0.0, F0, bad)
    with pytest.raises(ValueError):
        km.cycle_window(0.0, 0.0, 4)


def test_fit_phase_known_signals():
    t = _jittered(0.0, 7 * T, 7 * 3000, seed=2)
    t_start = 1.37 * T                           # not on a sample, not on a cycle edge
    for amp, ph, off in ((1.0, 30.0, 0.0), (2e-8, -30.0, 5e-9), (0.5, 120.0, -0.3),
                         (0.5, -150.0, 0.2)):
        y = off + amp * np.sin(2 * np.pi * F0 * (t - t_start) + np.radians(ph))
        a, p = km.fit_phase(t, y, F0, t_start, 4)
        assert a == pytest.approx(amp, rel=1e-6)
        assert p == pytest.approx(ph, abs=1e-4)
    # a second harmonic does not move the fundamental over whole cycles
    y = np.sin(2 * np.pi * F0 * (t - t_start) + 0.1) + 0.2 * np.cos(4 * np.pi * F0 * t)
    a, p = km.fit_phase(t, y, F0, t_start, 3)
    assert a == pytest.approx(1.0, rel=1e-5) and p == pytest.approx(math.degrees(0.1), abs=1e-3)


def test_fit_phase_bad_input():
    t = _jittered(0.0, 5 * T, 5000, seed=3)
    y = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):              # window past the end
        km.fit_phase(t, y, F0, 2 * T, 4)
    with pytest.raises(ValueError):              # window before the start
        km.fit_phase(t, y, F0, -0.1 * T, 2)
    yn = y.copy()
    yn[100] = np.nan
    with pytest.raises(ValueError):
        km.fit_phase(t, yn, F0, 0.0, 2)
    with pytest.raises(ValueError):              # too coarse: 10 points a cycle
        tc = np.linspace(0, 5 * T, 51)
        km.fit_phase(tc, np.sin(2 * np.pi * F0 * tc), F0, 0.0, 2)
    with pytest.raises(ValueError):              # lengths differ
        km.fit_phase(t, y[:-1], F0, 0.0, 2)
    with pytest.raises(ValueError):              # time not increasing
        km.fit_phase(t[::-1], y, F0, 0.0, 2)
    with pytest.raises(ValueError):
        km.fit_phase(None, y, F0, 0.0, 2)


def test_mean_over():
    t = _jittered(0.0, 3e-3, 2001, seed=4)
    # a ramp: the trapezoid mean is exact, window ends between samples
    assert km.mean_over(t, 2.0 * t + 1.0, 0.3e-3, 2.2e-3) == pytest.approx(
        2.0 * 1.25e-3 + 1.0, rel=1e-12)
    # offset + sine over whole cycles
    t = _jittered(0.0, 6 * T, 12000, seed=5)
    y = 0.25 + np.sin(2 * np.pi * F0 * t + 0.7)
    assert km.mean_over(t, y, 0.6 * T, 4.6 * T) == pytest.approx(0.25, abs=1e-6)
    with pytest.raises(ValueError):
        km.mean_over(t, y, 2 * T, 2 * T)
    with pytest.raises(ValueError):
        km.mean_over(t, y, 2 * T, 7 * T)


def test_chopped_mean_order_and_halving():
    t = _jittered(0.0, 9 * T, 9 * 2000, seed=6)
    y = np.where(t < 4.5 * T, 1.0 + 0.3, 1.0 - 0.3) + 0.2 * np.sin(2 * np.pi * F0 * t)
    a, b, d = km.chopped_mean(t, y, F0, 0.25 * T, 4.5 * T, 4)
    assert a == pytest.approx(1.3, abs=1e-5) and b == pytest.approx(0.7, abs=1e-5)
    assert d == pytest.approx(0.3, abs=1e-5)     # half the difference, A minus B
    assert km.chopped_mean(t, y, F0, 4.5 * T, 0.25 * T, 4)[2] == pytest.approx(-0.3, abs=1e-5)
    with pytest.raises(ValueError):              # overlapping windows
        km.chopped_mean(t, y, F0, 0.25 * T, 3.0 * T, 4)


# --------------------------------------------------------------------------- ADC samples

def test_adc_sample_times_grid():
    times = km.adc_sample_times(F0, T_REF0, T_A, 4, delay_s=0.0)
    assert times.size == 64
    assert times[0] >= T_A and times[0] - T_A < T / 16
    np.testing.assert_allclose(np.diff(times), T / 16, rtol=1e-9)
    phase = np.mod((times - T_REF0) * F0 * 360.0, 22.5)
    np.testing.assert_allclose(phase, 12.75, atol=1e-6)
    # a start exactly on a grid instant includes it
    on = T_REF0 + (12.75 / 360.0 + 37 / 16.0) * T
    assert km.adc_sample_times(F0, T_REF0, on, 1, delay_s=0.0)[0] == pytest.approx(on, abs=1e-15)
    assert km.adc_sample_times(F0, T_REF0, on, 1, per_cycle=8).size == 8
    # the default grid: every instant ADC_DELAY_S after its phase (doc/interface.md)
    np.testing.assert_allclose(km.adc_sample_times(F0, T_REF0, T_A, 4) - times,
                               km.ADC_DELAY_S, atol=1e-15)
    with pytest.raises(ValueError):
        km.adc_sample_times(F0, T_REF0, T_A, 0)
    with pytest.raises(ValueError):
        km.adc_sample_times(F0, float("nan"), T_A, 4)


def test_grid_delay_meets_a_delayed_demodulator():
    """A commutator whose output lags its clocks by the interface's delay: the default grid
    (ADC_DELAY_S after each phase) reads its samples' zero where the continuous zero is; a grid
    without the delay reads it about ADC_DELAY_S x f0 x 360 deg off."""
    def iq(delay_grid):
        t = TGRID - km.ADC_DELAY_S                 # the output is the ideal one, delayed
        outi, outq = _demod(t, 1.5)
        return (km.chopped_adc_mean(TGRID, outi, F0, T_REF0, T_A, T_B, 4, delay_s=delay_grid)[2],
                km.chopped_adc_mean(TGRID, outq, F0, T_REF0, T_A, T_B, 4, delay_s=delay_grid)[2])
    i, q = iq(km.ADC_DELAY_S)
    assert abs(km.phase_error_deg(i, q)) < 2e-3
    i0, q0 = iq(0.0)
    skew = km.ADC_DELAY_S * F0 * 360.0
    assert abs(km.phase_error_deg(i0, q0)) == pytest.approx(skew, rel=0.3)


def test_adc_sample_mean():
    t = _jittered(0.0, 1e-3, 1001, seed=7)
    times = np.array([0.1e-3, 0.2345e-3, 0.9e-3])
    assert km.adc_sample_mean(t, 3.0 * t, times) == pytest.approx(3.0 * times.mean(), rel=1e-12)
    with pytest.raises(ValueError):              # outside the record: never extrapolated
        km.adc_sample_mean(t, 3.0 * t, np.array([0.5e-3, 1.2e-3]))
    with pytest.raises(ValueError):
        km.adc_sample_mean(t, 3.0 * t, np.array([]))
    with pytest.raises(ValueError):
        km.adc_sample_mean(t, 3.0 * t, np.array([0.5e-3, np.nan]))


def test_phase_error_deg():
    e = math.radians(0.3)
    assert km.phase_error_deg(-math.sin(e), math.cos(e)) == pytest.approx(0.3, abs=1e-12)
    assert km.phase_error_deg(math.sin(e), math.cos(e)) == pytest.approx(-0.3, abs=1e-12)
    assert km.phase_error_deg(1.0, 1.0) == pytest.approx(-45.0)
    assert km.phase_error_deg(-1.0, -1.0) == pytest.approx(135.0)
    for i, q in ((0.0, 0.0), (float("nan"), 1.0), (1.0, None), ("1", 1.0)):
        with pytest.raises(ValueError):
            km.phase_error_deg(i, q)


# ---------------------------------------------------------------------------- floor_code

def test_floor_code_rounds_up():
    table = {2: 9, 3: 7, 4: 6, 5: 5, 6: 4, 7: 3, 8: 2, 9: 1, 10: 0}
    assert km.floor_code(2.0, table) == 9
    assert km.floor_code(2.01, table) == 7       # between 2 and 3 pF: the 3 pF floor
    assert km.floor_code(3.0, table) == 7
    assert km.floor_code(3e-12 / 1e-12, table) == 7   # 3 pF through float arithmetic
    assert km.floor_code(9.5, table) == 0
    assert km.floor_code(10.0, table) == 0
    rising = {2: 0, 3: 1, 4: 2, 5: 3, 6: 4, 7: 5, 8: 6, 9: 7, 10: 8}
    assert km.floor_code(4.5, rising) == 3
    for bad in (1.99, 10.01, 0.0, -3.0, float("nan"), None, "5"):
        with pytest.raises(ValueError):
            km.floor_code(bad, table)
    with pytest.raises(ValueError):
        km.floor_code(5.0, {2: 0, 10: 16})       # a code past 15
    with pytest.raises(ValueError):
        km.floor_code(5.0, {})


def test_floor_table_from_tia_loop():
    # the table itself comes from make floor (scripts/floor_table.py checks it against the runs);
    # here its form: every pad from 2 to 10 pF, a floor that never falls as the pad grows
    assert sorted(km.FLOOR_TABLE) == list(range(2, 11))
    floors = [km.FLOOR_TABLE[c] for c in range(2, 11)]
    assert floors == sorted(floors) and 0 <= floors[0] and floors[-1] <= km.CODE_MAX
    assert km.floor_code(6.5) == km.FLOOR_TABLE[7]
    assert km.floor_code(9.5) == km.FLOOR_TABLE[10]   # between 9 and 10 pF: the 10 pF floor


# ------------------------------------------------------------------------------- trims

def _counting(values):
    calls = []

    def measure(code):
        calls.append(code)
        return values[code]
    return measure, calls


def _reference(values, lo, hi):
    """Exhaustive: argmin |I| over lo..hi, the lowest code on a tie."""
    codes = list(range(lo, hi + 1))
    return codes[int(np.argmin([abs(values[c]) for c in codes]))]


def test_trim_search_matches_exhaustive():
    rng = np.random.default_rng(11)
    for _ in range(400):
        zero = rng.uniform(-3.0, 18.0)
        slope = rng.uniform(0.2, 2.0)
        values = {c: -slope * (c - zero) for c in range(16)}
        lo = int(rng.integers(0, 16))
        measure, calls = _counting(values)
        code, meas = km.trim_search(measure, lo)
        assert code == _reference(values, lo, 15)
        assert len(calls) == len(set(calls)) <= 6
        assert set(meas) == set(calls) and all(meas[c] == values[c] for c in meas)


def test_trim_search_neighbour_both_orders_and_tie():
    base = {c: 10.0 - c for c in range(16)}                  # sign change between 9 and 10
    upper = {**base, 9: 0.3, 10: -0.1}                 # the upper code is better
    lower = {**base, 9: 0.1, 10: -0.3}                 # the lower code is better
    tie = {**base, 9: 0.2, 10: -0.2}                   # tie: the lower code
    assert km.trim_search(lambda c: upper[c], 0)[0] == 10
    assert km.trim_search(lambda c: lower[c], 0)[0] == 9
    assert km.trim_search(lambda c: tie[c], 0)[0] == 9
    exact = {**base, 9: 0.2, 10: 0.0}                  # I = 0 exactly at 10
    assert km.trim_search(lambda c: exact[c], 0)[0] == 10
    # every code > 0: the top; every code <= 0 from the floor: the floor
    assert km.trim_search(lambda c: 1.0 + 15 - c, 3)[0] == 15
    assert km.trim_search(lambda c: -1.0 - c, 3)[0] == 3
    assert km.trim_search(lambda c: 20.0 - c, 7, 12)[0] == 12


def test_trim_search_bad_input():
    for bad in (lambda c: float("nan"), lambda c: None, lambda c: "0.1"):
        with pytest.raises(ValueError):
            km.trim_search(bad, 0)
    for lo, hi in ((5, 4), (-1, 15), (0, 16), (1.5, 15)):
        with pytest.raises(ValueError):
            km.trim_search(lambda c: 1.0 - c, lo, hi)
    with pytest.raises(ValueError):
        km.trim_search(None, 0)


def test_trim_local_matches_search():
    rng = np.random.default_rng(12)
    for _ in range(200):
        zero = rng.uniform(-3.0, 18.0)
        slope = rng.uniform(0.2, 2.0)
        values = {c: -slope * (c - zero) for c in range(16)}
        lo = int(rng.integers(0, 16))
        want = km.trim_search(lambda c: values[c], lo)[0]
        for start in range(lo, 16):
            measure, calls = _counting(values)
            code, meas = km.trim_local(measure, start, lo, max_steps=15)
            assert code == want == _reference(values, lo, 15)
            assert len(calls) == len(set(calls)) <= abs(start - want) + 2
            assert set(meas) == set(calls)


def test_trim_local_neighbours_bound_and_errors():
    base = {c: 10.0 - c for c in range(16)}
    upper = {**base, 9: 0.3, 10: -0.1}
    lower = {**base, 9: 0.1, 10: -0.3}
    tie = {**base, 9: 0.2, 10: -0.2}
    for start in (9, 10):
        assert km.trim_local(lambda c: upper[c], start, 0)[0] == 10
        assert km.trim_local(lambda c: lower[c], start, 0)[0] == 9
        assert km.trim_local(lambda c: tie[c], start, 0)[0] == 9
        measure, calls = _counting(upper)
        km.trim_local(measure, start, 0)
        assert sorted(calls) == [9, 10]          # only the start and its neighbour
    with pytest.raises(km.TrimError):            # the change is 9 codes away, 6 allowed
        km.trim_local(lambda c: base[c], 0, 0, max_steps=6)
    with pytest.raises(km.TrimError):
        km.trim_local(lambda c: base[c], 15, 0, max_steps=3)
    assert km.trim_local(lambda c: base[c], 15, 0, max_steps=6)[0] == 10
    with pytest.raises(ValueError):
        km.trim_local(lambda c: base[c], 3, 4)    # start below the floor
    with pytest.raises(ValueError):
        km.trim_local(lambda c: float("nan"), 5, 0)


def test_chop_windows():
    f0, t_a, t_b, n = km.chop_windows(T, 0.25)
    assert f0 == pytest.approx(F0)
    assert (t_a, t_b, n) == (pytest.approx(T / 4), pytest.approx(T / 4 + 4 * T), 4)
    assert km.chop_windows(2 * T, 0.5, 2)[1:] == (pytest.approx(T), pytest.approx(5 * T), 2)
    for bad in ((0.0, 0.25), (-T, 0.25), (T, -0.1), (float("nan"), 0.25)):
        with pytest.raises(ValueError):
            km.chop_windows(*bad)


def test_check_near():
    assert km.check_near("y", np.array([0.30, 0.36, 0.40]), 0.35, 0.3) == pytest.approx(0.05)
    for y in (np.array([0.35, 0.66]), np.array([0.04, 0.35]), np.array([0.35, np.nan])):
        with pytest.raises(ValueError):
            km.check_near("y", y, 0.35, 0.3)


def test_adc_delay_is_one_figure():
    """The ADC grid's delay is one interface figure: the benches' sample instants
    (korvane_meas.ADC_DELAY_S), the bench clock sources (gen_clocks.ADC_DELAY_NS) and the model
    (korvane_pkg ADC_DELAY_S) carry the same value."""
    import gen_clocks
    root = Path(km.__file__).resolve().parent.parent
    pkg = (root / "model" / "korvane_pkg.sv").read_text()
    m = re.search(r"localparam real ADC_DELAY_S = ([0-9.eE+-]+);", pkg)
    assert m, "korvane_pkg.sv has no ADC_DELAY_S"
    assert float(m.group(1)) == pytest.approx(km.ADC_DELAY_S, rel=1e-9)
    assert gen_clocks.ADC_DELAY_NS * 1e-9 == pytest.approx(km.ADC_DELAY_S, rel=1e-9)
