# Korvane

Korvane is the pickoff preamplifier and I/Q demodulator channel of a SKY130 MEMS gyroscope: two
resistive transimpedance amplifiers (TIAs) with a shared 4-bit trimmed feedback-capacitor array,
a difference amplifier, two synchronous demodulators (I and Q) and a bias tree, as hand-written
SPICE on the sky130A kit (nfet_01v8, pfet_01v8, res_xhigh_po, cap_mim_m3_1). Its main figure is
the phase error at the drive resonance (f0 = 2945.294 Hz) after trim: at most 0.5 deg.

The TIA's feedback capacitor, which keeps it stable against the sensor's pad capacitance, adds
about 1.3 deg of lag at resonance that moves with process and temperature and leaks quadrature
into the rate output. Korvane makes that capacitor a trimmed array, Cf = (12 + code) x Cu from one
MIM unit cell, set in production by demodulating quadrature alone and minimising the I output.

```
              cf[3:0] (shared, reset code 8)              clki           clkq
                  |                                         |              |
inp ──[TIA p]── vtp ──┐                                 ┌─[DEMOD I]─ outi ─> ADC sampling input
                      ├─[DIFFAMP]── outd = vcm + (vtn - vtp)
inn ──[TIA n]── vtn ──┘                                 └─[DEMOD Q]─ outq ─> ADC sampling input
ibias ─[BIAS]─ 10 uA to each of the five op-amps      vcm (0.35 V) ─> TIA + inputs, references
```

Each TIA gives vcm - Rf i / (1 + j w Rf Cf) with Rf = 1 Mohm; each demodulator has gain +1 while
its clock is high and -1 while it is low; the clocks lag the drive reference by 1.5 and 91.5 deg
and are inverted on alternate groups of four cycles (chopping), every I and Q figure being half
the difference of the two polarities. The rate scale factor is (2/pi) x 2 Rf = +1.273 mV/nA.

## Results

From the whole run `signoff run signoff/korvane.toml` (schematic: transistors with estimated wire loads; no layout is drawn yet), as signoff wrote it in spec/table.md; doc/results.md has the trim bench's figures per sample.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rate scale factor of the whole channel, transistors, typical | at least 1.146, at most 1.401 | 1.2636 | mV/nA | tt | 1.2636 | 1.2636 | met on the schematic |
| rate scale factor of the whole channel, transistors, every corner | at least 0.8, at most 1.8 | 1.725 | mV/nA | slow | 0.93946 | 1.725 | met on the schematic |
| phase error after trim, mismatch included | at most 0.5 | 0.25444 | deg | fast sample 1 | 0.034761 | 0.25444 | met on the schematic |
| phase error after trim, stretch | at most 0.2 | 0.25444 | deg | fast sample 1 | 0.034761 | 0.25444 | missed on the schematic (stretch) |
| phase-error change from a 27 C trim to either temperature end | at most 0.3 | 0.22389 | deg | slow sample 4 | 0.20022 | 0.22389 | met on the schematic |
| TIA phase margin at the chosen code, 2 and 10 pF pad | at least 50 | 52.732 | deg | fast cpad=10p | 52.732 | 100.24 | met on the schematic |
| difference amplifier loop phase margin, loaded by both demodulators | at least 45 | 56.803 | deg | fast | 56.803 | 69.821 | met on the schematic |
| demodulator loop phase margin in either switch state, into the ADC sampling input | at least 45 | 54.699 | deg | fast | 54.699 | 67.703 | met on the schematic |
| TIA op-amp unity-gain frequency into its load | at least 4 | 4.1848 | MHz | slow | 4.1848 | 4.1848 | met on the schematic |
| input-referred current noise at f0, an estimate from .noise with the poly resistors' thermal noise restored | at most 200 | 107.17 | fA/rtHz | tt | 107.17 | 107.17 | met on the schematic |
| supply current of the whole channel, from a transient | at most 500 | 387.46 | uA | tt | 387.46 | 387.46 | met on the schematic |
| model against transistors on the I output amplitude | at most 3 |  | % |  |  |  | not measured |
| quadrature rejection into I over -40 to 85 C after a 27 C trim (model), stretch | at least 50 |  | dB |  |  |  | not measured (stretch) |
| self-checking bench of the trim logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| violations left after routing the trim logic in the kit's stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the trim logic at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the trim logic at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Two commands

    make setup channel     # installs what the benches use, then runs the whole channel at typical and prints its figures
    make check             # the tests, the pending list, the layout, then signoff run on every configuration

`.ci/run` runs `scripts/setup.sh` and then `make check`, and prints its CPU time at the end. One
bench at one corner: `make tia_loop CORNER=slow` (that is `signoff sim signoff/korvane.toml
tia_loop --corner slow`). Records outside CI, each a make target whose results are written in
doc/: `make crossings` (doc/crossings.md), `make mc` (doc/mc.md), `make floor` (the pad's code
floor), `make schematic` (the README's schematic column), `make passives`, `make step_check`.

## The sign-off tool

The project needs `signoff`, the machine's sign-off command (`signoff help`), with ngspice, Magic,
netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `make check` runs `signoff run` on
signoff/korvane.toml (the channel, kind models) and signoff/korvane_tia.toml (the drawn TIA alone,
kind analog: DRC, LVS, extraction and its locked row); the last line of each is its verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list,
signoff/pending, which `make check` prints: what is not met yet, what is not built yet (the
model, the trim logic, the datasheet), and a 'tool:' row where the sign-off tool itself is wrong
(Magic's extraction counts each MIM's plate overlap twice: doc/cf_array.md).
The limits are the specification's, in signoff/korvane.limits.toml and
signoff/korvane_tia.limits.toml, unchanged copies of the locked files; signoff/korvane.toml and
signoff/korvane_tia.toml name the cells, the layouts, the benches and the planted faults.

## The drawn core

korvane_opamp and korvane_tia (the op-amp; Rf, the Cf array, its switches and tie inverters) are
drawn by two short Magic scripts, layout/korvane_opamp.tcl and layout/korvane_tia.tcl, from the
kit's device generators; `make layout` builds them into build/layout/ (never committed), and CI
builds them before signoff runs. The op-amp's input pair is four 400 um fingers in A B B A on one
diffusion (each gate fed from both ends), its mirror loads and folding sinks interdigitated A B B A; Rf's two halves are interleaved A B B A;
the 27 Cf units sit in a common-centroid array (each bit's units symmetric about the centre unit)
inside a ring of dummy units. signoff extracts them (capacitance only) and every bench of the
channel simulates the extracted op-amp (all five instances) and the extracted TIAs: `signoff sim`
names the cells it takes as schematic (only the bias tree; the difference amplifier and the
demodulators are included by the benches from cells/, around the extracted op-amp).
doc/korvane_tia_layout.png shows the TIA (`make layout_png`).

## Layout of the repository

- cells/: one block a file (korvane_bias, korvane_opamp, korvane_tia, korvane_diffamp,
  korvane_demod, and the top korvane_channel).
- layout/: the Magic scripts of the drawn cells (paint.tcl: their shared painting helpers) and
  plot.py (the layout's PNG).
- benches/: the decks (channel, tia_loop, tia, opamp_ugf, diffamp_loop, demod_loop, noise,
  startup, code_needed, opamp_offset, passives), the command benches (trim.py, step_check.py),
  their post scripts, the bench sensor, ADC input, clock sources (generated by gen_clocks.py) and
  resistor restore includes, and the measurement code (korvane_meas.py).
- signoff/: the configurations, the locked limits' copies, the pending list; signoff/crossings/
  the crossed corners' configuration (outside CI).
- tests/: tests of the measurement code, the bench post scripts, the sensor model, the resistor
  restores, Tian's probe, the op-amp bandwidth method, the bench netlists and the project's
  standing alone; tests/cases/ holds their inputs; tests/faults/ the planted faults.
- scripts/: setup.sh (what CI installs), results.py (doc/results.md and the table above),
  tabulate.py (doc/crossings.md and doc/mc.md).
- doc/: conventions.md (the channel's signs, chopping and ADC grid), interface.md (what the chip
  must give the channel), results.md, cf_array.md (the drawn Cf array), crossings.md, mc.md,
  design_review.rst (every review finding and what covers it), failures.md (design failures:
  what, cause, fix), trim_logic.md, korvane_tia_layout.png.
