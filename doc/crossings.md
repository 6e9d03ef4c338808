# Korvane: crossed corners

> **Recorded on the first release's circuit** (commit 8b01226 and before: the first op-amp, the
> 12-unit Cf array, no temperature-tracking lag). `make crossings` was not run again for the
> second release's circuit; its crossed corners for the new circuit are recorded so far only in
> doc/cf_array.md (the code needed, `make cf_table`) and in the floor table (`make floor`).

The specification's rows hold at three corners (signoff/korvane.limits.toml: tt; slow = ss,
1.7 V, -40 C, res/cap high; fast = ff, 1.9 V, 85 C, res/cap low). Its ranges allow more
combinations: supply 1.7 to 1.9 V, -40 to 85 C, process tt/ss/ff/sf/fs, resistors and
capacitors high or low together. The crossed corners below take the combinations that the three
do not: supply against temperature, the resistor/capacitor spread against the transistors', and
the skewed processes. They are a record outside CI: signoff/crossings/korvane_crossings.toml
includes signoff/korvane.toml (cells, benches, rows and the three corners, unchanged) and adds
the crossed corners; the Makefile's signoff loop takes only signoff/*.toml.

| corner | process | vdd | temp | res/cap | what it crosses |
|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.9 V | -40 C | high | slow and cold at the high supply |
| x_ff_hot_lv | ff | 1.7 V | 85 C | low | fast and hot at the low supply |
| x_ss_hot | ss | 1.7 V | 85 C | high | slow devices hot |
| x_ff_rchigh | ff | 1.9 V | -40 C | high | resistors and capacitors high against fast transistors, cold, high supply |
| x_ss_rclow | ss | 1.7 V | -40 C | low | resistors and capacitors low against slow transistors |
| x_fs_hot_lv | fs | 1.7 V | 85 C | nominal | fast n, slow p, hot, low supply |
| x_sf_hot_lv | sf | 1.7 V | 85 C | nominal | slow n, fast p, hot, low supply |
| x_ff_cold_lv | ff | 1.7 V | -40 C | low | fast devices cold with resistors and capacitors low, low supply |

Each short bench runs once at every corner (the three locked ones too, for comparison, from the
same benches): channel, tia_loop (Cpad 2 and 10 pF), diffamp_loop, demod_loop, opamp_ugf, noise,
and startup (the project's start-up row).
The trim bench runs once (no mismatch) at each crossed corner, the fs crossing last. The
generated part says which view (schematic, or a drawn block's extracted netlist) made the
tables.

Made by

    make crossings

which runs, at most 3 ngspice runs at a time, each in its own folder,

    signoff sim signoff/crossings/korvane_crossings.toml channel tia_loop opamp_ugf diffamp_loop demod_loop noise startup \
        --corner tt,slow,fast,x_ss_cold_hv,x_ff_hot_lv,x_ss_hot,x_ff_rchigh,x_ss_rclow,x_fs_hot_lv,x_sf_hot_lv,x_ff_cold_lv \
        --samples 0 -j 3 $(SIMVIEW) --out build/signoff/crossings/short
    signoff sim signoff/crossings/korvane_crossings.toml trim --corner CORNER --samples 0 -j 1 $(SIMVIEW) \
        --out build/signoff/crossings/trim.CORNER          # each of XTRIM, 3 at a time, fs last
    python3 scripts/tabulate.py crossings build/signoff/crossings doc/crossings.md --trim ...

(`make crossings XTRIM="x_ss_cold_hv"` runs the trim at fewer corners; `SIMVIEW=--schematic`
simulates the schematics where a block is drawn, and empty, the default, its extracted
netlist.) The table script rewrites the tables below: each figure against the limit of the
locked row (or the project's own row, start-up) that holds it; a
row that holds at fewer corners (supply, noise at tt; the op-amp's bandwidth at slow) is
compared at the others for reference only, and a figure beyond its limit there is marked
"beyond". A run that printed no figure fails the target.

The tables below were made at work tree 15eb6f5, when the trim bench's decks still carried the
ADC's switching sampling input; the trim bench now holds that input in track. At tt, slow and
fast that changed no chosen code and no phase by more than 0.0006 deg (doc/trim_adc.md). The
crossings were not rerun since.

<!-- BEGIN generated -->
Written by scripts/tabulate.py (the last step of `make crossings`) from build/signoff/crossings, work tree 15eb6f5-dirty; extracted korvane_opamp, korvane_tia; schematic the rest; netlists (sha1) korvane_bias 9b7b6862, korvane_opamp 4852252e, korvane_tia 7f27dcb4.

Short benches, one run each (no mismatch):

| corner | scale factor, mV/nA [function_tt: >= 1.146, <= 1.401 (tt only); function: >= 0.8, <= 1.8] | supply, uA [supply: <= 500 (tt only)] | TIA PM 2 pF, deg [tia_pm: >= 50] | TIA PM 10 pF, deg [tia_pm: >= 50] | diff-amp PM, deg [diffamp_pm: >= 45] | demod PM, deg [demod_pm: >= 45] | op-amp UGF, MHz [tia_ugf: >= 4 (slow only)] | noise, fA/rtHz [noise: <= 200 (tt only)] | start-up, us [startup: <= 50] |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C, res/cap nominal) | 1.263 | 387 | 85.71 | 66.72 | 60.3 | 58.44 | 4.913 | 135.4 | 14.45 |
| slow (ss, 1.7 V, -40 C, res/cap high) | 1.725 | 374.8 | 112.9 | 84.38 | 66.85 | 64.96 | 12.64 | 100.6 | 18.85 |
| fast (ff, 1.9 V, 85 C, res/cap low) | 0.9388 | 396.9 | 69.73 | 53.34 | 52.23 | 50.29 | 3.368 (beyond the slow limit) | 173.6 | 12.23 |
| x_ss_cold_hv (ss, 1.9 V, -40 C, res/cap high) | 1.726 | 384.3 | 114.3 | 85.33 | 66.59 | 64.71 | 13.32 | 100.2 | 18.75 |
| x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low) | 0.9382 | 388.7 | 69.15 | 52.71 | 52.32 | 50.42 | 3.259 (beyond the slow limit) | 174 | 12.23 |
| x_ss_hot (ss, 1.7 V, 85 C, res/cap high) | 1.243 | 386.1 | 81.85 | 66.49 | 61.21 | 59.06 | 3.31 (beyond the slow limit) | 143.1 | 15.25 |
| x_ff_rchigh (ff, 1.9 V, -40 C, res/cap high) | 1.726 | 386.2 | 115.1 | 85.53 | 67.37 | 65.51 | 14.03 | 100.6 | 18.75 |
| x_ss_rclow (ss, 1.7 V, -40 C, res/cap low) | 1.254 | 375.8 | 90.08 | 67.27 | 56.65 | 55.03 | 8.414 | 124.8 | 13.65 |
| x_fs_hot_lv (fs, 1.7 V, 85 C, res/cap nominal) | 1.092 | 387.9 | 75.73 | 59.91 | 56.4 | 54.36 | 3.227 (beyond the slow limit) | 156 | 13.45 |
| x_sf_hot_lv (sf, 1.7 V, 85 C, res/cap nominal) | 1.093 | 386.6 | 76.04 | 59.97 | 57.27 | 55.21 | 3.254 (beyond the slow limit) | 156.4 | 13.45 |
| x_ff_cold_lv (ff, 1.7 V, -40 C, res/cap low) | 1.255 | 377.6 | 90.63 | 67.44 | 57.59 | 55.99 | 8.811 | 125.5 | 13.63 |

Trim bench, one run each (no mismatch), at x_ss_cold_hv, x_ff_hot_lv, x_ss_hot, x_ff_rchigh, x_ss_rclow, x_ff_cold_lv, x_sf_hot_lv, x_fs_hot_lv:

| corner | AC code | code | phase at 27 C, deg | phase error, deg [phase_trim: <= 0.5; phase_trim_stretch (stretch): <= 0.2] | drift, deg [drift: <= 0.3] |
|---|---|---|---|---|---|
| x_ss_cold_hv (ss, 1.9 V, -40 C, res/cap high) | 1 | 1 | -0.05295 | 0.1742 | 0.2271 |
| x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low) | 13 | 11 | -0.09628 | 0.2539 (stretch <= 0.2 missed) | 0.2026 |
| x_ss_hot (ss, 1.7 V, 85 C, res/cap high) | 1 | 1 | -0.04878 | 0.2309 (stretch <= 0.2 missed) | 0.2281 |
| x_ff_rchigh (ff, 1.9 V, -40 C, res/cap high) | 1 | 1 | -0.05373 | 0.1744 | 0.2281 |
| x_ss_rclow (ss, 1.7 V, -40 C, res/cap low) | 13 | 11 | -0.09566 | 0.106 | 0.2017 |
| x_ff_cold_lv (ff, 1.7 V, -40 C, res/cap low) | 13 | 11 | -0.09628 | 0.1063 | 0.2026 |
| x_sf_hot_lv (sf, 1.7 V, 85 C, res/cap nominal) | 6 | 5 | -0.0716 | 0.2417 (stretch <= 0.2 missed) | 0.2157 |
| x_fs_hot_lv (fs, 1.7 V, 85 C, res/cap nominal) | 6 | 5 | -0.07399 | 0.2435 (stretch <= 0.2 missed) | 0.2149 |

Missed rows at corners where the row holds:

- none

Failures (runs that printed no figure; cells whose netlist differed between runs):

- none
<!-- END generated -->

## What the crossed corners show

The tables above are one pass of `make crossings` on the present cells (the op-amp and the TIA
from their extracted layouts, the rest schematic), every run on the same netlists (the failures
list is empty). Read them as follows (extracted):

- No row that holds at every corner is missed at any crossing. The least margin is the TIA's at
  Cpad 10 pF: 52.71 deg at x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low) against 50, 0.6 deg under
  the fast corner's 53.34; cold or res/cap high crossings keep 66 to 86 deg.
- The difference amplifier's and the demodulator's margins are least at fast and x_ff_hot_lv
  (52.2 to 52.3 and 50.3 to 50.4 deg, against 45).
- The rate scale factor follows Rf: 0.938 mV/nA at x_ff_hot_lv to 1.726 at x_ss_cold_hv and
  x_ff_rchigh (res high, cold), inside the every-corner row's 0.8 to 1.8.
- The op-amp's unity-gain frequency into its load (a row at slow only) is 8.4 to 14.0 MHz cold
  and falls below 4 MHz hot: 3.23 to 3.37 MHz at the 85 C corners (reference only). The TIA's
  margin there stays above 52 deg.
- Noise and supply current (rows at tt only) stay within their typical limits at every
  crossing: at most 174 fA/rtHz (x_ff_hot_lv) and 397 uA (fast).
- Trim (the trim logic's walk on the transients' ADC samples, benches/trim.py): at every crossing
  the phase error after trim is within 0.5 deg (at most 0.254 deg, x_ff_hot_lv) and the drift
  within 0.3 deg (at most 0.228 deg, res/cap high). The hot crossings miss the stretch 0.2 deg
  (0.231 to 0.254 deg), as the fast corner does: the 85 C drift of about -0.16 deg adds to the
  -0.05 to -0.10 deg left at 27 C by trimming on the ADC samples (doc/failures.md, 'Stretch
  rows'). The trim chooses code 1 (the pad's floor) at every res/cap-high crossing, 11 at the
  res/cap-low ones and 5 at the skewed ones.

## What failed and its cause

- opamp_ugf at x_ff_cold_lv (ff, 1.7 V, -40 C, res/cap low), in the first pass on the schematic:
  Newton from the bench's guesses did not converge, and the kit resistor's 'out of range for ^'
  during gmin stepping voided the run. The bench now gives every op-amp's inner nodes a guess
  (doc/failures.md); it ran here: 8.81 MHz.
- x_fs_hot_lv trim, in the first pass: its 85 C transient started, after gmin stepping, on a
  false operating point (vcm at 0.644 V). Each temperature's transients now start from that
  temperature's own checked operating point (benches/trim.py op_guess); it ran here: code 5,
  0.244 deg.
