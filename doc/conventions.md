# Korvane: conventions of the channel, its benches and its measurement code

The cells, the benches (benches/), the measurement code (benches/korvane_meas.py), the clock
generator (benches/gen_clocks.py) and the tests rely on the conventions below. They are the
project's own; the limits they serve are the specification's, in signoff/korvane.limits.toml.

## Signal path and signs
- The sensor's motional current into `inp` is `i = A sin(w t)`, and the equal and opposite
  current flows into `inn`. Time zero of every transient bench is a rising zero crossing of it.
- Rate is in phase with the drive reference; quadrature lags it by 90 deg.
- Each TIA gives `v(out) - vcm = -Rf i / (1 + j w Rf Cf)`, `Cf = (6 + code) Cu`:
  `vtp` lags `-i(inp)` by `atan(w Rf Cf)`, about 0.7 deg at the reset code 8; the difference
  amplifier adds about 0.8 deg more, which rises with temperature (doc/lag_split.md).
- The difference amplifier gives `outd = vcm + Gd (vtn - vtp)` with `Gd = 1`: `outd` is in phase
  with the `inp` current (less the chain lag).
- Each demodulator has gain +1 while its clock is high and -1 while it is low.
- The I and Q clocks lag the drive reference by 1.5 and 91.5 deg.
- Rate scale factor: `(2/pi) x 2 Rf Gd = +1.273 mV/nA` (positive).
- With quadrature alone, `I = (2/pi) A' sin(1.5 deg - lag)`: I > 0 means too little lag, and the
  trim code goes up (more Cf, more lag); I falls as the code rises.
- Phase error = chain lag - 1.5 deg = `-atan2(I, Q)` with quadrature alone; the trim makes it
  zero. Between the two codes around the sign change of I the smaller |I| wins, the lower code
  on a tie.

## Chopping
The demodulator's op-amp follows its commutator, so its offset (about 2 Vos at the output) and its
1/f noise reach the output unmodulated. The clock source inverts both demodulator clocks on
alternate groups of four whole cycles of f0 (polarity A, then B); every I and Q figure is half
the difference of the two polarities' means, `(mean A - mean B) / 2`. The clock source owns the
polarity (doc/trim_logic.md). In the transient benches a settle to the first chopping boundary,
on the Q clock's rising edge (91.5 deg, doc/interface.md), precedes polarity A, and each polarity
lasts four whole cycles (benches/gen_clocks.py: SETTLE, NCYC; one cycle in the short sources).

## ADC samples
The ADC takes 16 samples a cycle on a grid that lags the drive reference by 12.75 deg + k x 22.5
deg, so that every clock edge lies midway between two samples; then the 16-sample mean of a
demodulated quadrature is zero at zero phase error (a grid on the reference itself would read
9.8 deg). The mean of a sine demodulated in phase is `(2/pi) A` continuously and
`A / (8 sin(pi/16)) = 0.6407 A` over the 16 samples. The trim decides on the ADC samples; the
phase-error figure uses the continuous chopped means. Each sample is taken 70 ns after its grid
phase, the demodulators' nominal delay, so that the samples' zero of I is the continuous one
(doc/interface.md). The grid's alignment within 0.05 deg is an interface requirement of the
chip's ADC.

## Frequency and the sensor
f0 = 1/(2 pi sqrt(Lx Cx)) = 2945.294 Hz, computed in every deck from `lx` and `cx` (a typed
2945.29 Hz turns the sensor by 0.03 deg). The bench sensor (benches/sensor.inc) is a series
Rx 80 Mohm, Lx 730000 H (a gyrator), Cx 4 fF per electrode, with 100 aF of drive feedthrough and
the pad capacitance Cpad (2 to 10 pF) to ground; it starts in steady state. Transient benches
keep the maximum time step at or below the value that benches/sensor.inc states.

## Feedback cells
Each feedback cell (korvane_tia, korvane_diffamp, korvane_demod) brings its op-amp output `out`
and the far end of its feedback network `fb` out on separate pins, joined by a net in
korvane_channel, so that a loop bench can open the loop of the drawn, extracted cell (Tian's
probe between `out` and `fb`; benches/channel_open.inc).

## The kit's poly resistor in ngspice
ngspice's `res_xhigh_po` has no temperature coefficient and no thermal noise. The benches restore
both (benches/rrestore.inc, tested by tests/test_rrestore.py), never the cells.
