# Korvane: what the chip around the channel must give it

These are the channel's interface requirements: conditions on the blocks outside it (the ADC,
the clock source, the reference) under which its figures hold. Each names the run or test that
shows why.

## The ADC: its sample grid
The ADC takes 16 samples a cycle of f0 on a grid that lags the drive reference by
12.75 deg + k x 22.5 deg, each sample 70 ns after its grid phase, held within 0.05 deg (47 ns at
f0). The 70 ns is the demodulators' nominal closed-loop delay: the mean of their two clock states'
delays at tt and 27 C, 53.9 and 84.9 ns (model bench, block run on the schematic: tau_ns_hi and
tau_ns_lo; 51 to 92 ns from 85 to -40 C). A grid without it reads the samples' zero of I about
0.07 deg of lag below the continuous zero, and the trim's decision lands there; with it the two
agree within the delay's spread over the corners (tests/test_meas.py::test_grid_delay_meets_a_delayed_demodulator
and tests/test_model.py::test_adc_delay_meets_the_demodulator_delay show both on known chains).
The benches' sample instants (benches/korvane_meas.py ADC_DELAY_S), their clock sources
(benches/gen_clocks.py ADC_DELAY_NS) and the model (korvane_pkg ADC_DELAY_S) carry the same figure
(tests/test_meas.py::test_adc_delay_is_one_figure). One degree of grid skew is about one
degree of phase error in the trim's decision. Shown by tests/test_meas.py::test_grid_shift_shows
(a grid shifted by 5.6 deg reads 5.6 deg). An ADC that integrates over each sample period (next
section) gives 16 samples whose mean over whole cycles is the continuous mean, and lifts this
requirement.

## The ADC: integrating or oversampling, not a point sampler
The demodulated outputs outi and outq are wideband: they carry the TIA op-amp's noise lifted by
1 + Cpad/Cf, flat to a few hundred kHz. No pole may follow the commutator to narrow them: with
quadrature alone, the I output jumps by twice the amplitude at every clock edge, and a pole's tail
on those jumps aliases into the 16-sample mean (a first-order pole at 8.7 to 20 kHz moves the ADC
samples' zero by 1.0 to 2.1 deg, so the trim would run to code 0), and it carries the old
chopping polarity into each window. The ADC must therefore integrate over each sample period,
or oversample and decimate, so that the outputs' noise above fs/2 = 8 f0 does not fold into the
band. A point sampler at 16 f0 = 47.1 kS/s would fold it.

Figures of the noise bench (benches/noise.sp with benches/noise_post.py, Cpad 10 pF, reset code 8,
I clock held high; ngspice .noise, an estimate: ngspice has no periodic noise analysis), at tt,
extracted, from the whole run (the clean-clone CI run of a012376; the first release's circuit
gave 300 uV rms, 1.95 uV/rtHz and 135 fA/rtHz):

| figure | extracted |
|---|---|
| outi integrated noise, 1 Hz to 100 MHz (outi_rms_uv) | 397.4 uV rms |
| of it above fs/2 (outi_rms_above_uv) | 395.0 uV rms |
| density at outi that a point sampler at 16 f0 folds onto f0 (fold_outi_uv) | 2.59 uV/rtHz |
| the same, referred to the input (fold_in_pa) | 1.30 pA/rtHz |
| the channel's own input-referred density at f0 with an integrating ADC (in_fa, the noise row) | 172.2 fA/rtHz |

With an integrating or oversampling ADC the input-referred density is the noise row's figure (at
most 200 fA/rtHz); with a point sampler it would be about 7.6 times that.

## The ADC's codes to the trim logic
The trim logic (rtl/korvane_trim.sv, doc/trim_logic.md) takes each ADC sample of outi as a
16-bit two's-complement code of outi - vcm, 20 uV a step, saturating (+-655 mV; outi swings about
+-60 mV with 30 nA of quadrature at tt), with a one-clock sample_valid strobe on its 10 MHz clock.
The logic uses only the codes' sums, their signs and their magnitudes: a gain error of the ADC
does not move the chosen code, an offset is removed by chopping. The transistor trim bench
converts its sampled voltages the same way (benches/korvane_meas.py adc_codes). Each group must
carry exactly 64 strobes (16 a cycle): the logic drops a group with any other count, and a code
whose groups keep failing ends the trim with its error output. A code at either end of the range
(-32768 or +32767) counts as railed and ends the trim with its error output too, so the ADC must
saturate there and nowhere inside the range.

## The clock source: chopping polarity and group start
The clock source owns the chopping polarity: it inverts both demodulator clocks on alternate
groups of four whole cycles of f0 and tells the trim logic which polarity each group has
(chop_pol) and when a group starts (chop_start). A trim that counted its own groups out of step
would trim the wrong way (doc/trim_logic.md; tests/test_polarity.py). chop_pol holds its value
through each group, and a chop_start comes at least every 32767 clocks of 10 MHz (3.28 ms)
while a trim runs, or the logic ends the trim with its error output.

The polarity changes on the Q clock's rising edge, reference phase 91.5 deg: there the inversion
makes no edge on Q (Q stays high through a change from B to A, low through one from A to B) and
turns I over at the quarter cycle's start, so neither clock carries a pulse shorter than a quarter
cycle. A change at 90 deg (1.41 us before that edge) left a runt of 1.41 us on clkq and an
excursion of about 110 mV on outq, which settled 12 us before the next sample. The instant lies
midway between two ADC samples (80.25 and 102.75 deg), so each group holds whole sets of samples.
The bench clock sources (benches/gen_clocks.py SETTLE) and the model (korvane_clocks_m BOUNDARY)
put their changes there. The I and Q clocks lag the
drive reference by 1.5 and 91.5 deg, with CMOS levels and real edges (the benches: 2 ns source
edges through a kit inverter).

## The Cf code lines
cf0..cf3 are static CMOS levels, shared by both TIAs. On the drawn TIA (layout/korvane_tia.tcl)
their pins sit on the cell's right edge, beyond the switch block, on the far side of the Cf array
from Rf, which lies left of the array; the nearest code wire is 75.1 um from Rf's guard ring and
each code line extracts 0.04 fF to the summing node in (signoff extract signoff/korvane_tia.toml
korvane_tia). The top cell must route the code lines to that edge and never over or beside Rf:
Magic extracts no capacitance to a resistor's body, so coupling into Rf would not show in any
extracted figure.

## The reference vcm and the bias current
vcm is 0.35 V from the chip, through at most about 50 ohm (the benches' source), decoupled inside
the channel by 5 pF of MIM. ibias is 10 uA into the pin (the benches: a current source with
10 Mohm and 1 pF); the bias tree copies it to the five op-amps, and half of it to the difference
amplifier's first stage, whose current sets that amplifier's lag. The pin's own temperature
coefficient must stay within +-100 ppm/K: `make ibias_tc` (model, tt) gives a drift of the chain
lag of 0.0238 deg with a constant reference and 0.0268 / 0.0207 deg at +100 / -100 ppm/K. Start-up: with vdd, vcm and ibias
ramped from zero over 10 us, every op-amp output is within 5 mV of vcm after 12 to 19 us at the
three corners (the row startup; schematic before drawing: 12.1 to 18.8 us; extracted, whole run:
12.2 to 18.9 us).
