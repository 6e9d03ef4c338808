# Korvane: crossed corners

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
and startup (the project's start-up row; not in the first pass below).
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

<!-- BEGIN generated -->
Written by scripts/tabulate.py (the last step of `make crossings`) from build/signoff/crossings, work tree 77e5f86-dirty; schematic (every block); netlists (sha1) korvane_bias 9b7b6862, korvane_demod 503b9337/ca543f2d, korvane_diffamp 2952a2f3/3bf6d59b, korvane_opamp 6d6593ea, korvane_tia 24872cd2/75b07e23.

Short benches, one run each (no mismatch):

| corner | scale factor, mV/nA [function_tt: >= 1.146, <= 1.401 (tt only); function: >= 0.8, <= 1.8] | supply, uA [supply: <= 500 (tt only)] | TIA PM 2 pF, deg [tia_pm: >= 50] | TIA PM 10 pF, deg [tia_pm: >= 50] | diff-amp PM, deg [diffamp_pm: >= 45] | demod PM, deg [demod_pm: >= 45] | op-amp UGF, MHz [tia_ugf: >= 4 (slow only)] | noise, fA/rtHz [noise: <= 200 (tt only)] | start-up, us [startup: <= 50] |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 C, res/cap nominal) | 1.264 | 387.5 | 87.31 | 64.13 | 64.05 | 62.01 | 5.347 | 107.1 | **no figure (not run)** |
| slow (ss, 1.7 V, -40 C, res/cap high) | 1.726 | 375.7 | 106.5 | 78.96 | 70.53 | 68.45 | 11.69 | 83.15 | **no figure (not run)** |
| fast (ff, 1.9 V, 85 C, res/cap low) | 0.9391 | 397 | 72.98 | 51.52 | 55.65 | 53.55 | 3.847 (beyond the slow limit) | 134.4 | **no figure (not run)** |
| x_ss_cold_hv (ss, 1.9 V, -40 C, res/cap high) | 1.726 | 385.1 | 107.7 | 79.83 | 70.26 | 68.18 | 12.55 | 83.03 | **no figure (not run)** |
| x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low) | 0.9384 | 388.8 | 72.33 | 50.93 | 55.73 | 53.61 | 3.702 (beyond the slow limit) | 134.6 | **no figure (not run)** |
| x_ss_hot (ss, 1.7 V, 85 C, res/cap high) | 1.243 | 386.8 | 86.92 | 65.83 | 65.38 | 63.03 | 4.164 | 114.5 | **no figure (not run)** |
| x_ff_rchigh (ff, 1.9 V, -40 C, res/cap high) | 1.727 | 386.3 | 108.1 | 79.99 | 70.81 | 68.75 | 13.16 | 83.12 | **no figure (not run)** |
| x_ss_rclow (ss, 1.7 V, -40 C, res/cap low) | 1.254 | 376.6 | 86.77 | 62.35 | 59.96 | 58.16 | 7.15 | 98.77 | **no figure (not run)** |
| x_fs_hot_lv (fs, 1.7 V, 85 C, res/cap nominal) | 1.092 | 388.5 | 79.91 | 58.69 | 60.34 | 58.12 | 3.835 (beyond the slow limit) | 123.2 | **no figure (not run)** |
| x_sf_hot_lv (sf, 1.7 V, 85 C, res/cap nominal) | 1.093 | 386.8 | 80.02 | 58.61 | 60.92 | 58.7 | 3.841 (beyond the slow limit) | 123.3 | **no figure (not run)** |
| x_ff_cold_lv (ff, 1.7 V, -40 C, res/cap low) | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** | **no figure (not run)** |

Trim bench, one run each (no mismatch), at x_ss_cold_hv, x_ff_hot_lv, x_ss_hot, x_ff_rchigh, x_fs_hot_lv:

| corner | AC code | code | phase at 27 C, deg | phase error, deg [phase_trim: <= 0.5; phase_trim_stretch (stretch): <= 0.2] | drift, deg [drift: <= 0.3] |
|---|---|---|---|---|---|
| x_ss_cold_hv (ss, 1.9 V, -40 C, res/cap high) | 2 | 1 | -0.08827 | 0.1347 | 0.223 |
| x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low) | 13 | 12 | -0.08874 | 0.2486 (stretch <= 0.2 missed) | 0.206 |
| x_ss_hot (ss, 1.7 V, 85 C, res/cap high) | 2 | 1 | -0.08314 | 0.2617 (stretch <= 0.2 missed) | 0.2239 |
| x_ff_rchigh (ff, 1.9 V, -40 C, res/cap high) | 2 | 1 | -0.08794 | 0.1359 | 0.2238 |
| x_fs_hot_lv (fs, 1.7 V, 85 C, res/cap nominal) | 6 | 5 | -0.1163 | 0.2815 (stretch <= 0.2 missed) | 0.2096 |

Missed rows at corners where the row holds:

- none

Failures (runs that printed no figure; cells whose netlist differed between runs):

- runs with another netlist of korvane_demod
- runs with another netlist of korvane_diffamp
- runs with another netlist of korvane_tia
- startup at tt: not run (build/signoff/crossings/short/spec/startup/tt)
- startup at slow: not run (build/signoff/crossings/short/spec/startup/slow)
- startup at fast: not run (build/signoff/crossings/short/spec/startup/fast)
- startup at x_ss_cold_hv: not run (build/signoff/crossings/short/spec/startup/x_ss_cold_hv)
- startup at x_ff_hot_lv: not run (build/signoff/crossings/short/spec/startup/x_ff_hot_lv)
- startup at x_ss_hot: not run (build/signoff/crossings/short/spec/startup/x_ss_hot)
- startup at x_ff_rchigh: not run (build/signoff/crossings/short/spec/startup/x_ff_rchigh)
- startup at x_ss_rclow: not run (build/signoff/crossings/short/spec/startup/x_ss_rclow)
- startup at x_fs_hot_lv: not run (build/signoff/crossings/short/spec/startup/x_fs_hot_lv)
- startup at x_sf_hot_lv: not run (build/signoff/crossings/short/spec/startup/x_sf_hot_lv)
- channel at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/channel/x_ff_cold_lv)
- tia_loop_cpad_2p at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/tia_loop/x_ff_cold_lv_cpad_2p)
- tia_loop_cpad_10p at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/tia_loop/x_ff_cold_lv_cpad_10p)
- diffamp_loop at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/diffamp_loop/x_ff_cold_lv)
- demod_loop at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/demod_loop/x_ff_cold_lv)
- opamp_ugf at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/opamp_ugf/x_ff_cold_lv)
- noise at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/noise/x_ff_cold_lv)
- startup at x_ff_cold_lv: not run (build/signoff/crossings/short/spec/startup/x_ff_cold_lv)
<!-- END generated -->

## What the crossed corners show

The table above is the first pass, from runs of 04:36 to 05:36 UTC, before the Cf unit was
resized (5.77 to 5.62 um) for the drawn array: its cells differ between runs (the failures
list says which), so it is a record of that state, not a sign-off; `make crossings
SIMVIEW=--schematic` remakes it on one state of the cells (about 40 minutes on 3 cores). Read
it as follows (schematic):

- No row that holds at every corner is missed at any crossed corner run. The least margin is
  the TIA's at Cpad 10 pF, 50.93 deg at x_ff_hot_lv (ff, 1.7 V, 85 C, res/cap low), against
  50: the low supply takes 0.6 deg from the fast corner's 51.52. Hot fast transistors with
  res/cap low are the TIA's worst case; cold (x_ff_cold_lv, tia_loop alone: 62.56 deg at 10 pF,
  87.46 at 2 pF, run by `signoff sim signoff/crossings/korvane_crossings.toml tia_loop --corner
  x_ff_cold_lv`) and res/cap high (x_ff_rchigh: 79.99 deg, the op-amp's MIM Miller capacitor
  being high too) are far from it.
- The difference amplifier's and the demodulator's margins are least at fast and
  x_ff_hot_lv (55.6 and 53.5 deg, against 45).
- The rate scale factor follows Rf alone: 0.938 mV/nA at x_ff_hot_lv to 1.727 at x_ff_rchigh
  and x_ss_cold_hv (res high and cold), inside the every-corner row's 0.8 to 1.8; supply and
  transistor corner move it by under 0.1%.
- The op-amp's unity-gain frequency (the row holds at slow only) falls below 4 MHz when hot:
  3.70 MHz at x_ff_hot_lv, 3.84 at fs/sf 85 C, 3.85 at fast (reference only); 7.2 to 13.2 MHz
  cold.
- Noise (a tt row) and supply current (a tt row) stay within their typical limits at every
  crossing: at most 134.6 fA/rtHz (x_ff_hot_lv, from the noise bench as it was at 04:36, before
  the demodulators' noise was added to it) and 397 uA (fast).
- Trim: at every crossing run the phase error after trim is within 0.5 deg and the drift within
  0.3 deg; the hot crossings miss the stretch 0.2 deg (0.249 at x_ff_hot_lv, 0.262 at x_ss_hot,
  0.282 at x_fs_hot_lv), as the fast corner does: the 85 C drift of about -0.17 deg adds to the
  -0.08 to -0.12 deg left at 27 C by trimming on the ADC samples. The trim chooses code 1 at
  every res/cap-high crossing (ss or ff, either supply), 12 at x_ff_hot_lv and 5 at
  x_fs_hot_lv.

## TIA margin on the present cells (recheck)

Since the first pass the Cf unit is 5.62 um (was 5.77), the op-amp and the TIA are drawn, the
trim's floor at Cpad 10 pF is code 1 (was 0), and the loop benches start their operating point
by Newton from every op-amp's inner-node guesses, with a check. tia_loop at Cpad 10 pF, once at
the hot corners (07:25 to 07:35 UTC):

    signoff sim signoff/crossings/korvane_crossings.toml tia_loop --corner fast,x_ff_hot_lv,x_ss_hot --at cpad=10p --samples 0 -j 1 --out build/signoff/crossings/tia_loop_extracted
    signoff sim signoff/crossings/korvane_crossings.toml tia_loop --corner fast,x_ff_hot_lv,x_fs_hot_lv,x_sf_hot_lv,x_ss_hot --at cpad=10p --samples 0 -j 1 --schematic --out build/signoff/crossings/tia_loop_recheck

| corner | extracted op-amp and TIA: pm_deg (code 1) | schematic: pm_deg (code 1) |
|---|---|---|
| fast | 53.34 | no figure: false operating point (an output 13.6 V off vcm) |
| x_ff_hot_lv | 52.71 | 52.07 |
| x_ss_hot | 66.49 | no figure: false operating point (5.33 V off vcm) |
| x_fs_hot_lv | | 59.91 |
| x_sf_hot_lv | | 59.83 |

The least is again at x_ff_hot_lv, 0.6 deg under fast, 2.7 deg above the row's 50 on the
extracted netlists. Code 0, which the floor now excludes at 10 pF, has 49.80 deg at fast on
the schematic (doc/mc.md). On the schematic the new operating-point start lands on false
solutions at fast and x_ss_hot: Newton fails there and the dynamic gmin stepping that follows
finds an output volts off vcm, which the bench's check refuses (no figure, as it should); on
the extracted netlists it converges.

## What failed and its cause

- x_fs_hot_lv trim (fs, 1.7 V, 85 C): the trim bench had chosen code 5 at 27 C, then its 85 C
  transient at code 5 started, after ngspice's dynamic gmin stepping, on a false operating point
  (vcm at 0.644 V, outi at -3.17 V, 0.121 A from the supply), which the bench's output check
  refused. With each temperature's transients started from that temperature's own operating
  point (benches/trim.py, op_guess), the run above (05:08 to 05:13 UTC) completes: code 5, phase error
  0.282 deg at 85 C, drift 0.210 deg.
- opamp_ugf at x_ff_cold_lv (ff, 1.7 V, -40 C, res/cap low): Newton from the bench's .nodeset
  guesses did not converge, and on the bench's fallback, dynamic gmin stepping, the kit's
  res_xhigh_po expression overflowed ("out of range for ^" in xtl.xrf2, an Rf half of the
  bench's copy of the TIA load); ngspice then reached the operating point by true gmin stepping
  (0.11 mV from vcm) and printed ugf_mhz = 7.27, but signoff voids a run with any ngspice
  error, so no figure is recorded (`signoff sim signoff/crossings/korvane_crossings.toml
  opamp_ugf --corner x_ff_cold_lv`, 05:07 UTC). A failure of the bench's operating-point start,
  not of the design.
- Not run in the first pass: the short benches other than tia_loop at x_ff_cold_lv, and the
  trim at x_ss_rclow, x_ff_cold_lv and x_sf_hot_lv. `make crossings` runs them.
