# Korvane: datasheet

Pickoff preamplifier and I/Q demodulator channel of a MEMS gyroscope, sky130A (nfet_01v8,
pfet_01v8, res_xhigh_po, cap_mim_m3_1), hand-written SPICE with the op-amp and one TIA drawn in
Magic. Its main figure is the chain's phase error at the drive resonance after the production
trim: at most 0.5 deg at every corner, mismatch included.

## What it is

Two resistive transimpedance amplifiers (TIAs), one per pickoff electrode, turn the sensor's
motional currents into voltages; a difference amplifier takes their difference; two synchronous
demodulators, clocked in phase (I) and in quadrature (Q) with the drive, give the rate (I) and
quadrature (Q) outputs to the chip's ADC. Each TIA's feedback capacitor, which keeps it stable
against the 2 to 10 pF of pad capacitance, adds lag at resonance that moves with process and
temperature and would leak quadrature into the rate output. Here it is a 4-bit array,
Cf = (6 + code) x Cu, shared by both TIAs and set in production by demodulating quadrature alone
and minimising the I output (the trim logic, rtl/korvane_trim.sv). The chain's 1.5 deg at 27 C is
split between that Rf Cf lag (about 0.7 deg, falling with temperature as Rf's TC) and the
difference amplifier's lag (about 0.8 deg, rising with temperature: its op-amp,
korvane_opamp_lag, is the channel's op-amp schematic with its input pair sized into strong
inversion and its own first-stage current), so that the trimmed lag holds over temperature
(doc/lag_split.md). A bias tree copies one 10 uA reference to the five op-amps and gives the
difference amplifier's first stage 5 uA more.

```
              cf[3:0] (shared, reset code 8)              clki           clkq
                  |                                         |              |
inp ──[TIA p]── vtp ──┐                                 ┌─[DEMOD I]─ outi ─> ADC sampling input
                      ├─[DIFFAMP]── outd = vcm + (vtn - vtp)
inn ──[TIA n]── vtn ──┘                                 └─[DEMOD Q]─ outq ─> ADC sampling input
ibias ─[BIAS]─ 10 uA to each op-amp, 5 uA more to the    vcm (0.35 V) ─> TIA + inputs, references
               difference amplifier's first stage

trim logic (rtl/korvane_trim.sv): ADC samples of I, chop_pol, chop_start, floor code ─> cf[3:0]
```

Transfer (doc/conventions.md): v(vtp) - vcm = -Rf i(inp) / (1 + j w Rf Cf), Rf = 1 Mohm;
outd = vcm + Gd (vtn - vtp), Gd = 1; each demodulator has gain +1 while its clock is high and -1
while it is low; the clocks lag the drive reference by 1.5 and 91.5 deg and are inverted on
alternate groups of four cycles (chopping). Rate scale factor (2/pi) x 2 Rf Gd = +1.273 mV/nA.

## Pins (korvane_channel, cells/korvane_channel.spice)

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ibias | in | bias reference: 10 uA into the pin; its TC at most +-100 ppm/K (below) |
| vcm | in | 0.35 V common-mode reference from the chip; decoupled inside by 5 pF of MIM |
| inp, inn | in | pickoff electrodes, held at vcm by the TIAs |
| cf3..cf0 | in | Cf code, CMOS levels, shared by both TIAs; reset code 8 |
| clki, clkq | in | I and Q demodulator clocks, CMOS, polarity chopped by the clock source |
| outd | out | difference-amplifier output (observation) |
| outi, outq | out | demodulated I and Q, to the ADC sampling inputs |

Trim logic (korvane_trim, rtl/korvane_trim.sv; doc/trim_logic.md):

| pin | direction | function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | one-clock pulse: begin a trim; ignored while busy |
| start_code[3:0] | in | first code measured; tied to 8 in the chip |
| floor_code[3:0] | in | least code for the measured pad capacitance |
| chop_pol, chop_start | in | from the clock source: polarity (1 = A) and a pulse at each group boundary |
| sample_valid, sample[15:0] | in | a pulse with each ADC sample; the signed ADC code of outi - vcm, 20 uV a step |
| cf[3:0] | out | Cf code to both TIAs; reset 8 |
| busy | out | a trim runs |
| done | out | the trim ended with its answer on cf |
| error | out | the trim ended without an answer; cf at max(8, floor_code) |
| err_cause[1:0] | out | while error: 0 groups (lost or added strobes, dead sample_valid, stuck chop_pol), 1 railed sample, 2 no chop_start for 3.28 ms, 3 more than 96 groups |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| process | tt, ss, ff corners of the kit, resistor and MIM spread high or low with them |
| pad capacitance per electrode | 2 to 10 pF |
| sensor | series RLC: Cx 4 fF, Lx 730000 H, Rx 80 Mohm, 100 aF drive feedthrough; f0 = 2945.29 Hz |
| signal | rate and quadrature currents up to 50 nA per electrode (vector sum) |
| bias | ibias 10 uA; vcm 0.35 V through at most about 50 ohm |

The signed-off corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, resistor and MIM high) and
fast (ff, 1.9 V, 85 C, low). Eight crossed corners (doc/crossings.md) are recorded outside CI.

## Trim procedure

In production, at 27 C:
1. Measure the pad capacitance and set floor_code from the floor table (benches/korvane_meas.py
   FLOOR_TABLE: code 0 at 2 and 3 pF, 1 at 4 and 5 pF, 2 at 6 and 7 pF, 3 from 8 to 10 pF; the
   least code whose TIA loop keeps 52 deg of margin over that code and every code above, at
   every corner, crossed corner and mismatch sample of make floor, doc/cf_array.md).
2. Apply quadrature alone (zero rate), with the clock source chopping (four cycles of each
   polarity a group).
3. Pulse start. The logic sets cf to max(start_code, floor_code), waits for a group start, lets
   one group settle, and adds the ADC samples of I over one group of each polarity (+sample in
   polarity A, -sample in B, as chop_pol says). It steps the code up while I > 0 (too little
   lag) or down while the code below still has I <= 0, and takes the better of the two codes
   around the sign change by |I|, the lower on a tie, never below the floor. done rises with the
   answer held on cf. Each code takes four groups (about 5.4 ms); a walk from code 8 takes at
   most nine codes.
   A group counts only with exactly 64 samples of one polarity; a code gets six groups to find
   one of each polarity. Faulty inputs end the trim with error high (busy and done low) and
   err_cause: six groups at a code without a whole pair (cause 0, within 10.9 ms of the code's
   start), a railed sample in a summed group (cause 1), no chop_start for 3.28 ms (cause 2), a
   97th group boundary (cause 3; a trim on a working clock source takes at most 64, 87 ms).
   cf then holds max(8, floor_code), and the part is not trimmed: the tester reads busy low,
   then done or error.
4. Phase error is the chain lag minus 1.5 deg; it is reported at the reset code (before) and at
   the chosen code (after).

The trim decides on the ADC samples. The ADC's grid lies 70 ns after its phases, the
demodulators' nominal closed-loop delay (interface requirements, below), so the samples' zero of
I is the continuous one within the delay's spread over the corners (51 to 92 ns), and the chosen
code is the one nearest the continuous zero. At 10 pF of pad the floor (code 3) sits about one
code above what the slow corner needs at 27 C, which holds slow's trim there (doc/cf_array.md).

## Interface requirements

Details and the runs behind them: doc/interface.md.
- ADC sample grid: 16 samples a cycle of f0, lagging the drive reference by
  12.75 deg + k x 22.5 deg, each sample 70 ns after its grid phase, within 0.05 deg (47 ns). One
  degree of skew is one degree of phase error in the trim's decision.
- ADC type: integrating over each sample period, or oversampling and decimating. The outputs are
  wideband (about 400 uV rms at outi, flat to a few hundred kHz); a point sampler at 16 f0 would
  fold about 2.6 uV/rtHz onto f0 at outi (about 1.3 pA/rtHz at the input, 7.6 times the
  channel's own noise). No filter may follow the demodulators.
- ADC code for the trim logic: round((outi - vcm) / 20 uV), 16 bits two's complement, saturated.
- Chopping polarity: owned by the chip's clock source. It inverts both demodulator clocks on
  alternate groups of four whole cycles, drives chop_pol (1 = polarity A) and pulses chop_start
  at each group boundary; the trim logic never counts its own groups to find a polarity. Each
  group holds exactly 64 ADC strobes (four cycles of 16) and keeps one chop_pol; a group
  boundary comes at least every 32767 clocks (3.28 ms) during a trim, on the Q clock's rising
  edge (reference phase 91.5 deg), where the inversion leaves no runt on either clock.
- vcm: 0.35 V from the chip through at most about 50 ohm.
- ibias: 10 uA into the pin; start-up within 19 us of vdd, vcm and ibias (ramped over 10 us).
  Its temperature coefficient must stay within +-100 ppm/K: the difference amplifier's lag
  follows its first stage's current (a copy of ibias), so the pin's TC moves the chain's drift.
  `make ibias_tc` (the model bench at tt, every bias source of its block simulations at
  I0 (1 + tc (T - 27)); model, extracted op-amp and TIA): the model's drift of the chain lag from
  27 C to either end is 0.0238 deg with a constant reference, 0.0268 deg at +100 ppm/K and
  0.0207 deg at -100 ppm/K (+-0.003 deg); the quadrature rejection over temperature 65.1, 64.2
  and 66.0 dB.

## Electrical characteristics

<!-- BEGIN GENERATED: scripts/results.py -->
GENERATED by scripts/results.py. Transistor columns: the whole run `signoff run
signoff/korvane.toml` (extracted: the op-amp and both TIAs from their layouts, the
other blocks schematic); `make schematic` not run for this commit: at tt, slow and
fast, with the trim bench's four mismatch samples a corner; the model column: the same
whole run's model bench (benches/model.py: the model with its parameters from block
simulations at each corner, nominal part). min and max are over the corners and samples
that the bench runs; typ is tt (the mean of its samples); a single figure is tt only.
'not run': the bench is not in that run; 'n/a': the figure has no such source.

| characteristic | conditions | unit | schematic min / typ / max | extracted min / typ / max | model min / typ / max | bench |
|---|---|---|---|---|---|---|
| rate scale factor | 20 nA rate, code 8, Cpad 10 pF | mV/nA | not run | 0.9387 / 1.2631 / 1.7258 | 0.9382 / 1.2626 / 1.7255 | channel |
| phase error before trim | reset code 8, 27 C (AC) | deg | not run | -0.192 / 0.124 / 0.498 | n/a | trim |
| trim code chosen | 27 C, Cpad 10 pF |  | not run | 3 / 6 / 13 | 3 / 6 / 13 | trim |
| phase error after trim | at the corner's temperature, trimmed at 27 C | deg | not run | -0.010 / 0.000 / 0.147 | -0.020 / -0.020 / 0.097 | trim |
| phase-error change, 27 C to -40 C or 85 C | same code | deg | not run | 0.026 / 0.029 / 0.049 | 0.024 / 0.024 / 0.044 | trim |
| quadrature rejection into I, -40 to 85 C | after the 27 C trim | dB | n/a | n/a | 53.3 / 65.1 / 65.1 | model |
| model against transistors, I amplitude | 20 nA rate, code 8 | % | not run | 0.014 / 0.042 / 0.051 | n/a | model |
| model against transistors, lag drift | -40 and 85 C against 27 C | deg | not run | 0.0078 / 0.0109 / 0.0132 | n/a | model |
| TIA loop phase margin, least | Cpad 2 and 10 pF, floor code and 15 | deg | not run | 53.4 / 70.6 / 98.2 | n/a | tia_loop |
| difference amplifier loop phase margin | both demodulators as load | deg | not run | 90.4 / 98.7 / 112.3 | n/a | diffamp_loop |
| demodulator loop phase margin | either clock state, ADC input as load | deg | not run | 50.0 / 61.2 / 68.8 | n/a | demod_loop |
| TIA op-amp unity-gain frequency | into its load | MHz | not run | 12.80 (slow only) | n/a | opamp_ugf |
| input-referred current noise at f0 | chopped outputs, .noise estimate | fA/rtHz | not run | 172.2 | n/a | noise |
| outi integrated noise | 1 Hz to 100 MHz | uV rms | not run | 397.4 | n/a | noise |
| supply current | whole channel | uA | not run | 457.4 / 472.4 / 485.0 | n/a | channel |
| start-up time | vdd, vcm, ibias ramped over 10 us | us | not run | 11.11 / 12.93 / 16.65 | n/a | startup |
<!-- END GENERATED: scripts/results.py -->

## Curves

GENERATED by scripts/plots.py (`make plots`), from runs on the extracted op-amp and TIA without
mismatch.

![Chain lag against code at 27 C](plot_lag_code.png)

The chain lag at f0 against the Cf code at 27 C, at the three corners (code_needed bench, AC).

![Phase error against temperature](plot_phase_temp.png)

The phase error against temperature after a 27 C trim: the model in 5 C steps (its parameters
from the model bench's block simulations at each corner), and the transistors' chain lag (AC) at
-40, 27 and 85 C at the model's trimmed code.

![TIA loop gain](plot_tia_loop.png)

The TIA loop gain (Tian's probe between out and fb) at tt, 2 and 10 pF of pad, at the floor code
and at code 15.

![Output noise](plot_noise.png)

outi's noise density (.noise with the I clock held high: an estimate, ngspice has no periodic
noise analysis) and the density that a point sampler at 16 f0 would fold onto f0.

![The drawn TIA](korvane_tia_layout.png)

The drawn TIA (layout/korvane_tia.tcl): the drawn op-amp, Rf's halves interleaved beside it, the
common-centroid Cf array in its ring of dummies, the switch block and the code pins cf3..cf0 on
the right edge, on the far side of the array from Rf.

## Open items

<!-- BEGIN GENERATED: pending -->
GENERATED by scripts/results.py from signoff/pending: what is not met, with its best figure, and what is not built.

- mim_double_count: tool: Magic's extraction (sky130A tech file, as signoff runs it) adds about 2.6 fF of metal4-over-metal3 capacitance across the area of every MIM unit (5.0% of the 4.97 um, 52 fF unit), where the MIM's own top plate screens metal4 from metal3: the tech file defines 'defaultoverlap allm4 metal4 allm3 metal3 84.03' and no area or overlap capacitance for the mimcap plane, so the overlap is counted beside the MIM device that already holds it (one unit extracted alone: device plus 2.59 fF; with that overlap set to 0 in a private copy of the tech file: device plus 0.22 fF; make mim_overlap). Every extracted figure of the channel carries it (Cf about 5% high, one code's step and the spare at the array's ends shift with it); the design is sized on the MIM without it, and doc/cf_array.md gives both. Stands in: doc/cf_array.md's arithmetic on the extracted netlist less the counted overlap
<!-- END GENERATED: pending -->
