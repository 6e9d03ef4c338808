"""Design review case S1 (doc/design_review.rst): the trim must subtract the two clock polarities as the
clock source set them. Shown here with the product measurement and search code on synthesised
demodulator outputs (tests/test_meas.py builds them): a measurement that takes its polarity
from its own count, four cycles out of step with the clock source, trims the wrong way; two
cycles out of step, I cancels. The bench avoids it by construction (benches/gen_clocks.py owns
the polarity and the measurement windows follow its constants); the trim logic, not built yet,
carries the rule in doc/trim_logic.md and stands in signoff/pending."""

import pytest

from test_meas import F0, T, T_A, TGRID, T_REF0, _demod, km

# a slow part at 27 C: the chain lags 1.5 deg at about code 2 (0.095 deg a code)
LAG = lambda code: 1.31 + 0.095 * code


def _i(code):
    """Chopped I from the ADC samples, the measurement in step with the clock source (its
    polarity A window from T_A, polarity B from T_A + 4 T, where the source inverts)."""
    outi, _ = _demod(TGRID, LAG(code))
    # _demod has no delay of its own: the grid without the interface's delay
    return km.chopped_adc_mean(TGRID, outi, F0, T_REF0, T_A, T_A + 4 * T, 4, delay_s=0.0)[2]


def test_in_step_trims_to_code_2():
    code, _ = km.trim_search(_i, 0)
    assert code == 2
    assert abs(LAG(code) - 1.5) < 0.06


def test_four_cycles_out_of_step_trims_the_wrong_way():
    # four cycles late, the measurement's "A" window is the source's polarity B: every I reads
    # with the wrong sign (the windows swapped, which is the same record)
    swapped = lambda c: -_i(c)
    code, _ = km.trim_search(swapped, 0)
    assert code in (14, 15)
    assert LAG(code) - 1.5 > 1.0            # about 1.1 deg against the 0.5 deg limit


def test_two_cycles_out_of_step_cancels_i():
    # two cycles late, the "A" window holds two cycles of each polarity: its mean, and so the
    # half difference, falls toward zero while the in-step window reads the whole I
    outi, _ = _demod(TGRID, LAG(12))
    mean = lambda t0: km.adc_sample_mean(TGRID, outi,
                                         km.adc_sample_times(F0, T_REF0, t0, 4, delay_s=0.0))
    in_step = mean(T_A)
    late = mean(T_A + 2 * T)
    # 16-sample gain 0.6407 x 60 mV x sin(0.95 deg) = 0.637 mV, I < 0 (too much lag)
    assert in_step == pytest.approx(-0.637e-3, rel=0.02)
    assert abs(late) < 0.02 * abs(in_step)
