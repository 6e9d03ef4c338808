# Trim logic (rtl/): description of the part still to be built

Status: not built yet; it stands in signoff/pending (logic_bench, logic_reset, flow_route,
flow_setup, flow_hold, and the key trim_logic_polarity). This page fixes its interface and the
rules it must keep, so that the RTL, its bench and the model start from them.

## What it does
At 27 C, with quadrature applied alone and zero rate, it takes the ADC's samples of the I output
(16 a cycle, on the grid that lags the drive reference by 12.75 deg + k x 22.5 deg), forms the
chopped I of each code, and runs the production search: floor = floor_code(Cpad) from the table
in 1 pF steps, a binary search on the sign of I over floor..15, then the better of the two codes
around the sign change by |I| (the lower on a tie). It reports the chosen code on cf[3:0]. The
reference algorithm is benches/korvane_meas.py (trim_search, floor_code), which the channel's
trim bench runs on transistor waveforms.

## Chopping polarity: one owner (design review case S1, doc/design_review.rst)
The demodulators' clocks are inverted on alternate groups of cycles, and every I is half the
difference of the two polarities' means. If the logic counted its own groups, a start four
cycles out of step with the clock source would read every I with the wrong sign (a slow part
that needs code 2 would trim to 14: about 1.1 deg of phase error against the 0.5 deg limit), and
two cycles out of step would cancel I. tests/test_polarity.py shows both with the product code.
Rules:
- The chip's clock source is the only owner of the polarity. It drives an input `chop_pol`
  (1 = polarity A) into the trim logic, and a `chop_start` strobe at each group boundary.
- The group length is fixed: four whole cycles of f0 per polarity (64 ADC samples).
- The logic starts each measurement at a group boundary (on `chop_start`), takes exactly one
  group of each polarity, and adds each sample with the sign that `chop_pol` gives it; it never
  assumes which polarity comes first.
- Its self-checking bench drives `chop_pol` from the model's clock source with both starting
  polarities and with a start four and two cycles out of step; a bench that starts in step, or
  lets the logic drive the polarity, does not count as a check of this rule.
