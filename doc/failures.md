# Design failures

Each entry: what failed, its cause, its fix. Figures name the run that showed them and say schematic or extracted.

## Channel bench stopped at the first ADC sampling edge ('timestep too small')
- What: `signoff sim signoff/korvane.toml channel --corner tt` stopped at 12.03 us, the first
  opening of the ADC sampling gate, with 'timestep too small' (trouble reported at the sensor's
  source node). Without the ADC input, or with no sensor current, the same deck ran.
- Cause: the sensor's 730000 H inductor. When ngspice cut its step to resolve the fast clock
  edge, the inductor's companion resistance 2L/h grew past 1e18 ohm beside nodes at +-270 V (the
  motional capacitor's steady-state voltage), and the Newton iterations stopped converging.
- Fix: the bench sensor (benches/sensor.inc) makes the inductance with a gyrator loaded by a
  capacitor (an exact equivalent, gyrator 1 uS, 0.73 uF). The known-answer test of the sensor
  (tests/test_sensor.py) passes unchanged; the channel bench runs to its end.

## False operating points through the kit's res_xhigh_po
- What: (1) tia_loop at slow and at fast printed `Error: ... out of range for ^` in the
  expression of an op-amp's res_xhigh_po, and signoff voids any run with an ngspice error.
  (2) In the trim bench, a transient at 85 C (tt, mismatch sample 4) started with outi at 5 mV,
  outq at 1.77 V and outd at -0.86 V and stayed there. (3) With `noopiter` (every operating
  point started by gmin stepping) tried as a cure, the AC pre-search of two of the twelve trim
  runs still landed on false operating points: a demodulator input at -536 V in one, a
  difference-amplifier input at +537 V and vcm at -1.45 V in the other.
  (4) With initial guesses (.nodeset) on the summing nodes, outputs and Miller nodes, the
  whole run's tia_loop at slow lost its error, but the trim bench's AC pre-search at fast
  (sample 3) still landed on a false point at code 2 (a demodulator input at +539 V): Newton
  failed there and gmin stepping went astray.
- Cause: the kit's resistor is an expression of its own voltage whose value turns negative at
  tens of volts across it, so every node reached only through such resistors (each op-amp
  input, and the nulling resistor's far node) has false DC solutions. Newton steps from a start
  at zero, and gmin stepping, can land on one; the expression overflows on the way.
- Fix: initial guesses (.nodeset) at vcm for every amplifier's summing nodes and outputs and near
  0.65 V for each op-amp's Miller nodes, in the benches' channel includes
  (benches/channel_tb.inc, benches/channel_open.inc), noopiter dropped; and in every AC bench
  (the loop decks, noise, and the trim bench's AC pre-search) `optran 1 0 0 100n 100u 0`: Newton
  from those guesses, then, if it fails, a 100 us transient from rest instead of gmin or source
  stepping. The failing decks of (1) to (4) then reached the right operating point with no error
  (fast sample 3, code 2: 0.886 deg, between its neighbours' 0.831 and 0.940). The transient
  benches keep the ordinary start, since a transient op would lose the sensor's steady-state
  start; the trim bench and the channel bench's script refuse an output that leaves
  vcm +- 0.3 V, so a false operating point fails the run instead of giving a figure, and the
  trim bench's AC lags must rise with the code.

## An op-amp with a res_xhigh_po self-bias resistor reached false operating points
- What: in the op-amp's first design, a res_xhigh_po self-bias resistor in the PMOS cascode load
  settled on false operating points in 3 of 40 mismatch runs (one node near -1.7e15 V).
- Cause: the kit's resistor expression becomes a negative resistance at large voltage, so a node
  reached only through it has a false solution.
- Fix: the load's cascodes are biased without a resistor (short, wide cascodes of lower threshold
  on the loads' gate node); all 40 runs then converged (development runs of the op-amp, not kept).

## Resistors and capacitors the kit cannot draw
- What: the op-amp's bias resistor (w 1 um), nulling resistor (w 2 um) and Miller capacitor
  (two 45 x 45 um MIMs), and every 100 kohm resistor of the difference amplifier and the
  demodulators (w 2 um), were netlisted at sizes that the kit's Magic generators and tech file
  refuse: xhigh_po exists only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and a MIM side at most 30 um.
- Cause: sizes chosen on the schematic from sheet resistance and mismatch alone.
- Fix: xr1 1.41 x 12.9 um, xrz 2.85 x 12.22 um, Cc five 28.4 um units (8.15 pF at tt, make
  passives), the 100 kohm resistors 2.85 x 139.7 um (0.23% mismatch sigma each). Loop margins
  at fast moved by less than 0.4 deg (schematic, diffamp_loop and demod_loop).

## The op-amp bandwidth bench measured the wrong quantity
- What: opamp_ugf reported 4.18 MHz at slow with -39.7 deg of phase at that frequency, which no
  two-stage amplifier has at its unity-gain frequency.
- Cause: it injected at the TIA's out/fb break and took -v(out)/v(in) as the gain, so the current
  that the injection pushed through Cf into the op-amp's output impedance counted as gain.
- Fix: the loop is opened at out/fb by a DC-closed, AC-open path, the far end of the network is
  driven, and a copy of the TIA restores the load that the opening removed
  (benches/opamp_ugf.sp); tests/test_opamp_ugf.py checks the method on a single-pole amplifier.
  Slow, schematic: 11.4 MHz, -79 deg.

## The noise figure left out the demodulators
- What: the noise bench read outd at f0 and said that chopping removes the demodulators' noise.
- Cause: chopping removes the demodulator op-amp's offset, not its noise; that op-amp sits after
  the commutator, so its 1/f noise reaches the chopped mean at f0/8.
- Fix: the bench reads outi in both switch states and takes the demodulator op-amp's own noise at
  f0/8 (benches/noise.sp, benches/noise_post.py): 135 fA/rtHz at tt (schematic), against 107
  before, under the 200 limit.

## A transient started on a false operating point at a crossed corner
- What: the trim bench at fs, 1.7 V, 85 C (a crossing; nominal, no mismatch) chose code 5 at 27 C,
  then its 85 C transient at code 5 started with vcm at 0.644 V, outi at -3.17 V and 0.121 A from
  the supply; the bench's guard refused it and the run gave no figure.
- Cause: Newton failed from the bench's few .nodeset guesses and ngspice's dynamic gmin stepping
  went on to one of the kit resistor's false solutions.
- Fix: benches/trim.py finds each temperature's operating point first (Newton from the guesses,
  else a transient from rest, never gmin stepping), checks every amplifier output near vcm, and
  writes .nodeset lines for every node outside the sensor; each transient then starts from them
  by Newton at once. The crossing's trim run is in doc/crossings.md.

## The AC benches' operating point skipped Newton and landed on a false point
- What: tia_loop at fast, 10 pF, on the extracted op-amp and TIA: code 6 gave no margin (the
  loop gain at 1 kHz was 4e-6 instead of 1347; the measure found no crossing), while its
  neighbours gave plausible margins.
- Cause: the benches' `optran 1 0 0 100n 100u 0` set noopiter, so ngspice skipped Newton from the
  .nodeset guesses altogether and took every operating point from a 100 us transient from rest,
  which at that code ended on a false state (their comments said Newton came first).
- Fix: `optran 0 0 0 100n 100u 0` in every AC bench and in the trim bench's operating points:
  Newton from the guesses first, the transient only where it fails. The same deck then gave the
  right loop gain (1347 at 1 kHz) at all 16 codes.
- Correction: the flags were read the wrong way round here. `optran 0 0 0` leaves the transient
  alone, with no Newton first (see "The benches' `optran 0 0 0` skipped Newton" below). The fix
  worked because the transient alone found the right point at code 6, where Newton from the
  guesses had converged on a false one.

## The Cf step rose above 0.1 deg on the drawn TIA
- What: the extracted TIA's Cf carried, beside each 5.77 um MIM unit (70.4 fF), 1.4 to 2.4 fF of
  real wiring (the top-plate lines in the array's gaps beside the fb bottom plates) and about one
  unit's worth (29 fF) on the fixed part, besides Magic's 3.2 fF a unit of plate-to-plate
  capacitance (doc/cf_array.md): one code's step would then pass 0.1 deg at slow.
- Cause: the unit was sized on the schematic, with no wiring beside it.
- Fix: a 5.62 um unit (66.6 fF at tt, make passives); the extracted step and the spare at each
  end of the array are in doc/cf_array.md.

## The extracted op-amp made every channel transient six times slower
- What: with the drawn op-amp in all five places, one trim transient at slow took about 550 s
  instead of 85 s, which put CI far over its CPU budget.
- Cause: the layout had 156 fingers (80 in the input pair), and signoff's extraction keeps every
  finger as its own MOSFET; the simulation cost goes with the device count.
- Fix: few wide fingers: the input pair four 400 um fingers in A B B A (each gate fed from both
  ends), loads and sinks four fingers each in A B B A, every other device one finger: 22 MOSFETs.
  The matching arrangement is kept; the op-amp grew taller (160 x 492 um).

## The AC pre-search landed on false operating points from the reset code's guesses
- What: in the whole run (slow, sample 4) the trim bench's AC pre-search refused code 11: its
  operating point had a difference-amplifier input at -127 kV and vcm at -1.6 V, from Newton then
  gmin stepping, and again from a transient from rest.
- Cause: every code started from the .nodeset lines of the reset code's operating point, which
  hold the tie inverters' outputs and the switched plates at the reset code's rails; at code 11
  two of them start on the wrong rail and Newton left for a false solution.
- Fix: the nodes that the code sets (cf0..cf3, cfb0..cfb3, s0..s3) are left out of the guesses
  (benches/trim.py CODE_NODE); the same sample then converged by Newton at all 16 codes, with no
  gmin stepping, in 4.7 s. Every code's point is still checked before its AC run.

## opamp_ugf voided at the crossed corner ff, 1.7 V, -40 C
- What: `make crossings` on the schematic: opamp_ugf at x_ff_cold_lv printed the kit resistor's
  'out of range for ^' during gmin stepping, and signoff voids a run with that message (ngspice
  itself went on to 7.27 MHz).
- Cause: the bench's guesses (.nodeset) held only the signal nodes and each op-amp's Miller pair;
  Newton failed from them at that crossing and gmin stepping stepped through the resistor's
  false region.
- Fix: benches/opamp_ugf.sp gives every op-amp's inner nodes near their operating points (as
  benches/channel_open.inc does), so Newton converges without gmin stepping: on the extracted
  cells the bench ran at x_ff_cold_lv (8.81 MHz) and at slow (12.64 MHz, unchanged);
  `signoff sim signoff/crossings/korvane_crossings.toml opamp_ugf --corner x_ff_cold_lv,slow`.

## Trim logic's netlist refused by OpenROAD ('input signed')
- What: the stock flow (flow/run.sh) stopped at its first OpenROAD step, reading yosys's
  netlist of rtl/korvane_trim.sv: `[ERROR STA-0171] 1_2_yosys.v line 33, syntax error`, at
  `input signed [15:0] sample;`.
- Cause: yosys writes a signed port as `input signed`, which OpenROAD's Verilog reader does not
  parse; the RTL's `sample` port is `logic signed [15:0]`.
- Fix: flow/unsigned_ports.tcl (the flow's SYNTH_CANONICALIZE_TCL) strikes the wires' 'signed'
  flag after elaboration, where every operator already holds its signedness as a cell
  parameter; the RTL is unchanged. Yosys's equiv_make, equiv_simple and equiv_induct proved
  the elaborated design before and after the strike equal (225 points, all proven). The flow
  then ran to a routed block with no violations.

## The logic bench's mid-trim reset found the logic already done
- What: `make logic_bench` on the three corners' parameters: 1 failure in 2401 checks, slow part 8
  scenario 14 (start code 0 under floor 1, started one clock after a group boundary): "not busy
  12 cycles into the trim".
- Cause: the bench's check, not the logic. That trim is one measurement (the floor reached at
  once): the wait for the group start, a settle group and two groups end just under 12 cycles of
  f0 when the start falls right after a boundary, so the logic had rightly finished.
- Fix: the bench resets mid-trim 6 cycles in, inside the shortest possible trim
  (model/korvane_trim_bench.sv); then 0 failures in 2401 checks.

## Stretch rows phase_trim_stretch and leak_temp missed: three attempts
- What: phase_trim_stretch (at most 0.2 deg at the corner's own temperature after the 27 C
  trim) is missed at fast: 0.21 to 0.27 deg over the four samples of the whole run (extracted),
  0.241 deg for the nominal part in the model; leak_temp (quadrature rejection into I at least
  50 dB from -40 to 85 C, model) is missed at every corner: 47.4 dB tt, 45.7 dB slow, 49.4 dB fast
  (`make model_params`, the model bench on the extracted cells).
- Cause: two terms. (1) The drift: the Rf Cf lag follows Rf's TC, +0.20 to +0.24 deg at -40 C
  and -0.15 to -0.17 deg at 85 C from 27 C (transistor AC chain lag at the trimmed code, the
  model bench), by itself about 0.18 deg, the 50 dB bound. (2) The trim's residual at 27 C: the
  trim decides on the ADC samples, whose zero of I lies about 0.09 deg of lag below the
  continuous one (the demodulator's closed-loop delay, 76 to 100 ns, model bench block
  simulations), so it leaves -0.04 to -0.09 deg at 27 C, which adds to the hot drift.
- Attempt 1 (transistors, extracted, fast): a faster I demodulator, its op-amp biased at
  20 uA (a second copy in the bias tree's output to it). Its delay fell from 76 to 38 ns (model
  bench block simulation), the trim chose code 12 in all four mismatch samples (the whole run
  chose 11 in three of them), and the phase error at 85 C was 0.207 to 0.214 deg (was 0.214 to
  0.265): better by up to 0.05 deg, still over 0.2 (the trim bench on a copy of the tree, its
  85 C transients read with benches/korvane_meas.py; the run was stopped before its -40 C
  transients). demod_pm at fast 50.7 deg, supply at tt 459.6 uA (was
  387; limit 500). Not kept: the stretch row stays missed, for 72 uA more and an I demodulator
  unlike the Q one.
- Attempt 2 (model, arithmetic on its sweeps at the three corners' parameters): a lag beside the
  Rf Cf lag that grows as the op-amp's unity-gain frequency falls with temperature, L(T) =
  L27 x ugf(27)/ugf(T), with the array re-centred so that the trim absorbs L27. With
  L27 = 0.45 deg the worst drift falls from 0.217 / 0.235 / 0.202 deg (tt / slow / fast) to
  0.024 / 0.038 / 0.045 deg: both stretch rows would then be within reach. It needs a lag of
  that size whose TC follows the op-amp's (a slow difference amplifier), and a Cf array whose
  fixed part is about 4 units smaller (drawn anew), which this design does not have.
- Attempt 3 (transistors, extracted, fast): the difference amplifier's op-amp at 2.5 uA (the
  bias tree's output to it at 1:4), a slow difference amplifier as attempt 2 asks, without
  re-centring the array. The transistor chain lag at the model's code 6 moved +0.156 deg to
  -40 C and -0.102 deg to 85 C (was +0.200 and -0.155 at code 11): less drift, mostly because the
  trim now takes less of the lag from Rf Cf (its TC then acts on less lag); the difference
  amplifier's own lag followed the op-amp's bandwidth by only about 0.02 deg. The model gave
  -0.203 deg at 85 C and a rejection of 51.5 dB at fast (the model bench on a copy of the tree).
  Not kept: at slow the code needed (1.44) would fall about four codes below the array's end,
  so the array must be re-centred and redrawn first, and the difference amplifier's noise rises
  with a quarter of its current.
- Where it stands: both rows stay unmet (stretch rows, printed, gating nothing) in
  signoff/pending with their best figures; the route that the attempts show is a lag with a
  positive TC beside a smaller Rf Cf, with the array re-centred.

## The trim logic's stock-flow bench took 17 CPU-minutes of CI's 150
- What: `bash flow/run.sh` (2 threads) took 820 to 1015 s CPU (user + sys, /usr/bin/time; two runs
  on a shared 8-core machine) and 511 to 726 s of wall time for a block of 1270 cells; in the
  1015 s run, the router's pin access 189 s in the global route step and 189 s again in the detailed
  route step, the detailed route's own passes 474 s (7 passes, the last a 209 s stubborn-tile
  pass), the finish stage 20 s.
- Cause: (1) the stock flow's detailed route step computes the pin access again, though the global
  route step has stored it in the database; (2) abutting cells: pin access solved the access
  patterns of 740 groups of neighbours, and the router's first pass left 343 violations (met1
  shorts and spacing between neighbours' pins) that took 6 more passes to clear; (3) the finish
  stage (metal fill, the flow's final report and images, the GDS merge), which none of the three
  figures reads.
- Fix (flow/config.mk and flow/run.sh, each setting with its reason beside it): one free site each
  side of every cell in placement; the detailed router on the stored pin access (-no_pin_access in
  DETAILED_ROUTE_ARGS, with the flow's own arguments); the flow's route target instead of all,
  timing.tcl on 5_route.odb (the same slacks as on 6_final.odb, checked); no per-stage metrics
  reports; no 'klayout -v' in each sub-make. Then 324 to 354 s CPU and 220 to 240 s wall on 2
  threads (351 s CPU on one), 0 violations, setup slack 56.54 ns, hold slack 0.207 ns (before:
  56.71 and 0.204 ns). Left: the single pin access (about 100 to 120 s CPU) and the detailed
  route's three whole passes (about 45 s each), which this OpenROAD build does no faster; 3
  CPU-minutes is not reached. Measured and not kept: routing on met1 to met3 only (no gain beyond
  run-to-run spread), via-in-pin on li1 (19 s less, at 287 violations after the first pass instead
  of 244), a 55 % core (558 s CPU on one thread, a stubborn-tile pass).

## tia_loop refused false operating points under mismatch at slow
- What: `make mc` on the extracted op-amp and TIA: tia_loop at slow (Cpad 10 pF) printed no
  figure in 18 of 30 mismatch samples; each had stopped at code 8 with an output 1.72 V off vcm
  ('false operating point').
- Cause: at code 8 every switch of the Cf array changes state; Newton from code 7's point failed,
  and ngspice's dynamic gmin stepping went to a false solution of the kit's res_xhigh_po. The
  bench's check refused it, so no wrong figure passed, but the samples had none.
- Fix: benches/tia_loop.sp finds a refused point again by Newton with a 100 us transient from
  rest in place of gmin stepping (as the trim bench's AC pre-search does), checks it again, and
  only then gives up; sample 1, refused before, then gave 96.98 deg at code 8 and every code's
  figure (`signoff sim signoff/korvane.toml tia_loop --corner slow --at cpad=10p --samples 3`).
- Left after that fix: one of those three samples was voided by the kit resistor's 'out of range'
  message during the gmin stepping that ran before the retry. The root was the guesses: they were
  typical values, and at slow Newton failed from them at every operating point. With guesses that
  follow the supply (benches/channel_open.inc; the entry on CI's CPU budget below), Newton
  converges at slow, and `make mc` has all 30 slow samples (doc/mc.md).

## The whole CI run took 245 CPU-minutes against its budget of 150
- What: a clean-clone .ci/run of 2c69f7a (8 cores) used 245.3 CPU-minutes (user 243.3, sys 2.0)
  and 47.3 minutes of wall time. The trim bench's 44 transients took 227 to 309 s of wall time
  each, and tia_loop at slow took about 310 s for each pad, against about 10 s at tt and fast.
- Cause: (1) each trim transient carried the ADC's switching sampling input on both outputs
  (benches/adc.inc): four edges per sample, 64 per cycle, after each of which ngspice climbs back
  to the 0.3 us step over about 20 time points. In `make trim_adc_check` (doc/trim_adc.md, six
  runs sharing the machine), the longest transient of a run took 220 to 232 s with the switching
  input and 116 to 131 s with the input held in track. The model bench's transistor channel had
  the same edges. (2) tia_loop's operating points at slow: each
  code takes three (the check's op and the two AC runs' own), and at slow every one went through
  ngspice's dynamic gmin stepping, about 6 s each. The bench's guesses for the op-amps' inner
  nodes and the bias outputs were typical values; at slow the bias outputs sit 0.25 V lower and
  nx 0.22 V lower. With guesses chosen by the supply, the bench's slow runs step gmin no more
  (below). The earlier landed run's 116 to 186 s a transient, for the same
  decks, was not reproduced on this machine.
- Fix:
  - The trim bench's decks hold the ADC input in track: its 2 pF stays on each output through
    the closed gate, with no sampling edges (benches/clocks_quad_track.inc, from
    benches/gen_clocks.py). The model bench's transistor channel does the same
    (benches/clocks_rate_track.inc). The bench reads the ADC's samples from the output at the
    sample instants either way. `make trim_adc_check` ran the trim bench held and switching at
    tt, slow and fast (doc/trim_adc.md): the same codes, phases within 0.0006 deg, the drift
    within 0.0001 deg, the ADC samples' I within 0.0064 mV (a code's step is 0.03 to 0.05 mV), and
    half the time a transient. The channel bench keeps the switching input.
  - The AC benches' guesses (benches/channel_open.inc) are now chosen by the supply, which tells
    the three corners apart: the checked operating points of each corner, to 0.01 V. tia_loop at
    slow for both pads then took 59 s of CPU (was about 620 s) with the same margins
    (84.3823 deg at 10 pF against 84.3822).
  - Result: a clean-clone .ci/run of cb59030, alone on the 8-core machine, exited 0 with SIGNOFF
    PASS on both configurations in 23.3 minutes of wall time and 118.4 CPU-minutes (user 116.8,
    sys 1.6). Its trim transients took 76 to 126 s of wall time each. With the two fixes below
    (noise's operating point by Newton; the guesses' name holders), a clean-clone run of cb9863b
    took 19.2 minutes of wall time and 90.8 CPU-minutes (user 89.4, sys 1.4), with the same
    figures; its trim transients took 74 to 86 s each. A second run of the same code (36492c4,
    docs only after cb9863b) took 23.7 minutes and 123.2 CPU-minutes (user 121.6, sys 1.6), with
    the same figures and trim transients of 95 to 134 s: this machine's speed moves the CPU time
    by about a third from run to run. At fast, samples 1 and 2
    now choose codes 12 and 11, where that earlier run chose 11 and 12. Each sat at a near-tie of
    |I| between the two codes: 0.0159 against 0.0153 mV and 0.0149 against 0.0166 mV (codes 11
    and 12) now, 0.0151 against 0.0161 mV and 0.0168 against 0.0148 mV before.

## The benches' `optran 0 0 0` skipped Newton
- What: noise, opamp_offset and code_needed took every operating point from a 100 us transient
  from rest, though their comments said Newton from the guesses came first. signoff noted on every
  whole run that noise's operating point "converged only by ngspice's transient fallback".
  code_needed ran a transient operating point for each of its 16 codes' AC runs, in every
  mismatch sample of make mc.
- Cause: the first three numbers of ngspice's `optran` switch the first Newton iteration, gmin
  stepping and source stepping on (1) or off (0). `optran 0 0 0` leaves only the transient, as
  ngspice's README.optran says ("no initial iteration, no gmin stepping, no source stepping").
  The noise bench's log showed it: 'Transient op started' at tt, where its checked Newton start now
  converges with no transient (the runs under Results). The earlier entry above read the flags
  the other way round.
- Fix: in the three decks, the operating point is found by Newton from the guesses, then by gmin
  stepping. It is checked: every amplifier output must be within 50 mV of vcm. A refused point is
  found again from the transient alone (`optran 0 0 0`). A second refusal stops the run with no
  figure. noise checks the point of each clock state. code_needed checks every code's point, as the
  trim bench's AC pre-search does.
- Results: noise at tt gave 135.42 fA/rtHz with no transient operating point (135.43 before).
  code_needed with no mismatch gave 5.914, 1.436 and 12.584 at tt, slow and fast, against the mean
  of the 30-sample record before: 5.914, 1.437 and 12.59. These runs were
  `signoff sim signoff/korvane.toml noise opamp_offset --corner tt,slow` and `... code_needed
  --corner tt,slow,fast --at temp=27`, both with `--samples 0`. Where the tia_loop and trim
  benches retry with `optran 0 0 0`, it was meant as the transient alone; their comments now say
  so.

## Supply-chosen guesses stopped the schematic runs ('.nodeset syntax error')
- What: after the AC benches' guesses became parameters chosen by the supply, `make schematic`
  gave no noise figure at any corner: ngspice stopped with '.nodeset syntax error' on the TIA's
  guesses. The extracted run had passed.
- Cause: ngspice ignores a .nodeset with a number on a node that does not exist, with a warning.
  With a parameter (a value in braces) on such a node, it stops with that syntax error. The
  noise runs of `make schematic` at b5dcc80 printed both: the warning, then the error on the same
  line. Each TIA inner net has two names: xop_<net> in the extracted TIA and xop.<net> in its
  schematic. In each view one of the two does not exist. Guesses in ngspice's `.if` branches were
  tried in a working copy and not kept: they broke the kit's own parameters ('Undefined
  parameter').
- Fix: benches/loop_env.inc holds each of the TIA's inner nets a1, a2, tail, f1, f2 and nx under
  both names, by 1e15 ohm to ground. The TC restores already held vcn, vbn, o1 and nz that way.
  `signoff sim ... tia_loop noise diffamp_loop demod_loop opamp_ugf opamp_offset --corner
  tt,slow,fast --samples 0` then ran in both views. Only opamp_ugf stepped gmin (its own deck
  asks for it), and the figures were those of the extracted run before.

## The trim logic trusted its clock source and ADC
- What: the first release's logic (design review R30 to R34) took whatever samples a group held
  and had no time-out. In a small Icarus test of bad inputs (tt model's slope, 2 mV of
  demodulator offset), one polarity-A sample lost in each group moved the answer from code 5 to
  4 with no flag, railed samples gave the floor code, and a dead chop_start, a stuck chop_pol or
  a dead sample_valid left busy high for good. The signed-off row logic_bench (the bench around
  the model alone) missed 5 of 14 planted slips that the unit bench, run only by make test,
  caught.
- Cause: the logic counted no samples, so the chopped sum cancelled the demodulator's offset
  only when both groups held equal counts; it had no bound of its own (the 300-cycle bound was
  the bench's); and the row did not count the unit bench.
- Fix: whole groups only (64 samples of one polarity), six groups a code, a railed-sample flag,
  a 32768-clock watchdog on chop_start and a 96-group bound on the trim, with outputs error and
  err_cause and cf at max(8, floor) on an error (doc/trim_logic.md); the bench around the model
  gained 19 bad-input cases a corner (row logic_bad_input), benches/logic.py adds the unit
  bench's failures to logic_bench, and the unit bench checks busy in the clock after start.
  The logic bench on this code (the unpatched row of `make slips`, doc/logic_slips.md):
  x_outputs 0, unit bench 0 of 2835 checks failed, bench around the model 0 of 2404,
  bad-input cases 0 of 57 not met; all 27 planted slips are caught.

## The unit bench crashed Icarus (vvp segmentation fault)
- What: the unit bench's first version with the railed-sample rule stopped with a segmentation
  fault in vvp (Icarus 13.0) in its fifth case, with no message; gdb showed a null function
  called from a fork inside a function call.
- Cause: a nested `for (int k ...) for (int p ...)` with loop-scoped variables in an automatic
  function called from a task's function; Icarus makes each loop scope a forked thread, and
  this nesting crashed it.
- Fix: the function declares its loop variables at its top (rtl/tb/korvane_trim_tb.sv
  railed_at); the bench runs through.

## The whole CI run took 155 CPU-minutes with the logic's repairs
- What: the clean-clone .ci/run of 3ade15a (the trim logic's repairs: the unit bench inside the
  logic bench, 19 bad-input cases a corner, the fault logic_group_count, the flow's gate-level
  step) exited 0 with SIGNOFF PASS on both configurations, in 30.2 minutes of wall time and
  154.9 CPU-minutes (user 153.0, sys 1.9), against the budget of 150.
- Cause: mostly contention, not simulation. signoff runs as many jobs as the machine has cores
  (eight here), and several jobs start threads of their own (the flow's two, the Verilator
  builds' two). Its 44 trim transients took 66 to 161 s each (5069 s together; 163 to 188 s the
  longest of a sample), where the same deck (tt sample 1, code 5, 27 C, with signoff's ngspice
  start-up file) takes 57 s alone on the quiet machine and 71 to 82 s four at a time. The
  repairs themselves add about 11 CPU-minutes: three runs of the logic bench at about 4.6
  each (two before, at 3.4), and about 2.5 for the gate-level unit bench.
- Fix: make signoff passes `-j $(SIGNOFF_J)` to signoff run, the machine's cores but at most
  four. The clean-clone run of da7780b took 45.2 minutes and 140.8 CPU-minutes (user 138.9,
  sys 1.9), with the same figures; its trim transients still took 93 to 143 s (the longest of
  a sample), so this machine was slower than the quiet single runs above even with four jobs.
  A second clean-clone run, of 1a697fb (docs only after da7780b), took 47.9 minutes and 147.3
  CPU-minutes (user 145.2, sys 2.0), exit 0, the same verdicts; its trim transients took 85 to
  139 s. The margin is 2.7 to 9.2 CPU-minutes, too thin to trust on a slower day; the trim
  bench's transients are where more would come from (not done in this change).
- Later: the trim bench's runs at the temperature ends now take one cycle a polarity (the
  phase from the continuous chopped means needs no 64-sample groups), and the new op-amps'
  operating points come from their own guesses without gmin stepping. The clean-clone run of
  a012376 (the second release's circuit, the full-scale bench added) took 40.9 minutes and
  119.4 CPU-minutes (user 117.3, sys 2.1), exit 0, SIGNOFF PASS on both configurations; that of
  7816ec1, 36.1 minutes and 104.2 CPU-minutes (user 102.3, sys 1.9), the same.


## Stretch rows: attempt 4, the temperature-tracking lag
- What was built: the split that attempts 2 and 3 pointed to. The difference amplifier's op-amp
  (korvane_opamp_lag) sets about 0.8 deg of the chain's 1.5 deg with a lag that rises with
  temperature; the Rf Cf lag carries about 0.7 deg; the Cf array is re-centred (6 fixed and 15
  switched units of 52 fF); the TIA op-amp is about three times faster (R22, R38), so the
  smaller Cf keeps its loop margin.
- Measured before sizing (schematic, code_needed at -40, 27 and 85 C, the chain lag less the
  Rf Cf part): L(-40)/L(27) 0.855 to 0.877 and L(85)/L(27) 1.110 to 1.128 over ss, tt and ff,
  against Rf's 1.177 to 1.187 and 0.857 to 0.875; by arithmetic on those the split at 0.8 /
  0.7 deg leaves +0.013 / +0.005 deg at tt, +0.001 / +0.021 at slow, +0.030 / -0.005 at fast.
- Result (the trim bench on the schematic, two mismatch samples at each corner, before the layout
  was redrawn): phase error 0.012 to 0.045 deg at the corners' own temperatures, drift 0.025 to
  0.043 deg; the model bench at tt: leak_temp 64.3 dB (was 47.4).
- Result, the whole run (clean-clone CI of a012376, extracted op-amp and TIA, four mismatch
  samples a corner): phase error after trim 0.001 to 0.147 deg (worst slow sample 1: the floor
  holds slow's trim at code 3 at 10 pF, about 1.4 codes above its need, doc/cf_array.md), drift
  0.026 to 0.049 deg (was 0.228), quadrature rejection over temperature 53.3 dB at slow, 65.1 at
  best (model; was 45.7). Both stretch rows are met; the rejection misses its goal of 55 dB at
  slow.

## The first faster op-amp doubled the channel's noise
- What: with the tail cut to 16 uA, sinks above it (R24) and Cc 2.2 pF, the noise row read
  212 fA/rtHz at tt (limit 200; was 135), and 239 once the difference amplifier's slow op-amp
  was in (`signoff sim signoff/korvane.toml noise --corner tt --schematic`).
- Cause: the sky130 MOSFETs' 1/f noise in this model grows with the drain current and falls as
  1/L^2, not with the gate area (sinks made wider at the same L and current did not move it).
  The cascodes now carry 12 to 16 uA (was 3), so the loads' and sinks' noise rose, while gm1
  fell with the tail; in the difference amplifier's op-amp gm1 is small by design, so its sinks
  (74% of its noise at f0) and loads dominated the path.
- Fix: the TIA op-amp's tail back at 24 uA (gm1 200 uS) with Cc 2.2 pF, its loads L 4.5 and
  pair L 0.7; the lag op-amp at 17 uA with 27.7 pF of Cc (twice the current for the same lag),
  its loads L 10. 172 fA/rtHz at tt (schematic).

## The demodulators' loop margin fell with the faster op-amp
- What: demod_pm 26.8 deg at fast with the first faster op-amp (schematic); 43.9 deg once the
  pair's L went to 0.7.
- Cause: the op-amp's input capacitance (its large weak-inversion pair) with the demodulator's
  50 kohm (xr1 || xr2) puts a pole near 2 to 4 MHz, under the loop's crossing at 4 to 5 MHz.
- Fix: a MIM lead capacitor across each demodulator's feedback resistor (0.6 pF), with a
  smaller pair (400 um x 0.7) and Rz 12.9 kohm: 49.5 deg at fast (schematic). A further cut of
  Cc to 1.9 pF left 44.2 deg with 0.75 pF of lead: not kept.

## The difference amplifier's tail left saturation at ss, 1.7 V, -40 C
- What: the strong-inversion pair (W/L 2, 128 um2) needs about 1.27 V of VSG above vcm at the
  slow corner; its tail mirror (L 0.5, 6 uA) then kept 0.08 V and lost a quarter of its current
  cold (make lag_candidates, doc/lag_split.md: the cold ratio at 1.7 V 0.95 against 0.885 at
  1.8 V).
- Fix: the pair at W/L 10 (gm/Id about 12 /V) and the tail a wide weak-inversion mirror (W/L
  600 from a W/L 176 diode), which keeps its current with that little VSD: 36 mV of margin at
  slow, the least of every op-amp device (make opamp_sat).

## The new op-amp's runs fell back on gmin stepping
- What: tia_loop took about 2 CPU-minutes a run (96 gmin-stepping notes in one log), and the TIA
  bench of signoff/korvane_tia.toml stopped on false operating points at code 5 (tt) and 2
  (slow).
- Cause: the benches' .nodeset guesses were the first release's op-amp's; the new op-amp's and
  the lag op-amp's inner nodes sit up to 0.3 V away, so Newton failed from every guess.
- Fix: guesses from the new operating points at each supply (benches/channel_open.inc, and the
  decks with their own lines), the lag op-amp's apart: 13 s a run and no gmin stepping.

## A four-finger A B B A input pair gave f1 1.5 times f2
- What: with the drain wiring matched, f1 extracted 144 fF against 87 fF on f2.
- Cause: in A B B A, A owns both outer drain strips, B one shared middle one.
- Fix: eight fingers A A B B B B A A, each drain with two inner strips: 65.2 against 60.5 fF
  (signoff extract signoff/korvane_tia.toml korvane_opamp).

## The 10 pF floor holds slow above its need
- What: the floor at 10 pF is code 3 (make floor: the least margin over the codes, on the
  extracted TIA, is 52.2 deg from code 3 at fast, mismatch included), while slow needs code
  1.64 at 27 C (make cf_table, extracted): slow's trim at 10 pF stops about 1.4 codes (0.1 deg)
  above its zero (the whole run's worst phase error, 0.147 deg at slow, carries it).
- Cause: the floor is corner-blind and set at fast and 85 C, where Rf is least; the need is
  smallest at slow. A faster TIA op-amp lowers the floor, as 1/sqrt(GBW), but the demodulators
  share it and lost their margin at 1.9 pF of Cc.
- Where it stands: not fixed; the cost is inside the phase error rows (doc/results.md).
