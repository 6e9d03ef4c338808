Design review table
===================

Every finding of the channel's design reviews: R1 to R10 (the first review, of the channel's
design before any circuit), S1 (a second reading of it), R11 to R20 (a review of the landed
schematic channel: netlists read, waveforms and operating points looked at, short decks run at
one corner each), R21 (a reading of how the trim bench runs the trim logic), R22 to R29 (a review of the
drawn first release: its op-amp's bandwidth figure, operating points, floor table, model, layout
and clocks), R35 to R38 (a review of the temperature-tracking lag's sizing), R30 to R34 (a
review of the trim logic, its benches and its flow: the RTL read, slips planted one at a time in
copies of the RTL, a small Icarus test of bad inputs, the flow's netlist simulated at gate
level), R39 (the datasheet's floor table). For each: the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. "Run" names a signoff bench (``signoff sim
signoff/korvane.toml BENCH --corner C``, or ``make BENCH CORNER=C``) or the whole ``signoff run
signoff/korvane.toml``; "test" a pytest file run by ``make test``. Figures say whether they come
from the schematic or the extracted layout; doc/results.md holds the whole run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - The demodulator op-amp follows its commutator, so its offset reaches the output as 2 Vos
       in both switch states: 2 mV of offset sigma reads as about 6 deg of phase per sigma.
     - high
     - Chopping: the clock source inverts both demodulator clocks on alternate groups of four
       cycles; every I and Q figure is half the difference of the two polarities.
     - Test: tests/test_meas.py::test_demod_offset_leaves_code (a planted 1 mV offset leaves
       the chopped code unchanged; one polarity moves it to 15). Runs: channel and trim use
       chopped means (benches/gen_clocks.py). Covered; the residual offset after chopping is not
       measured separately.
   * - R2
     - With 16 ADC samples a cycle, the sampled mean of quadrature is zero only when every
       clock edge lies midway between two samples; a grid on the reference reads 9.8 deg.
     - high
     - The grid lags the reference by 12.75 deg + k x 22.5 deg (an interface requirement,
       doc/interface.md); bench, measurement code and trim use the same samples.
     - Test: tests/test_meas.py::test_grid_shift_shows. Run: trim decides on the ADC samples
       (benches/adc.inc, benches/trim.py). Covered.
   * - R3
     - In a drawn TIA the op-amp output, Rf, the Cf array and the output pin are one net:
       no loop bench could open the extracted loop.
     - high
     - Every feedback cell brings out ``out`` and ``fb`` on separate pins, joined in
       korvane_channel; the drawn TIA keeps them as separate labelled ports.
     - Tests: tests/test_tian.py (the probe formula), tests/test_netlists.py (the opened netlist
       is the channel's). Runs: tia_loop, diffamp_loop, demod_loop on the extracted op-amp and
       TIA (whole run of signoff/korvane.toml); tia on the extracted TIA alone (signoff run
       signoff/korvane_tia.toml). Covered.
   * - R4
     - At 2 pF of pad the TIA's margin falls as the code rises (the crossover climbs toward the
       op-amp's second pole).
     - medium
     - tia_loop prints the least margin over floor_code(Cpad)..15 for each pad.
     - Runs: tia_loop (benches/tia_loop_post.py) and tia (korvane_tia.toml) at 2 and 10 pF.
       Covered.
   * - R5
     - The chain's sign was not fixed: a wrong difference order gives -1.273 mV/nA and flips the
       trim's direction.
     - high
     - outd = vcm + (vtn - vtp); +1 while the clock is high; doc/conventions.md.
     - Tests: tests/test_meas.py::test_known_phase_both_signs, ::test_rate_scale_sign_and_gain.
       Run: channel prints a positive scale factor. Covered.
   * - R6
     - The sensor did not start in steady state (a Q = 169 ring for 18 ms), and f0 was typed.
     - medium
     - .ic at the steady-state peak without uic; f0 from Lx and Cx in every deck.
     - Test: tests/test_sensor.py (V/Rx within 0.005 deg over cycles 2 to 5, at the 0.1 and
       0.2 us steps). Covered.
   * - R7
     - The Cf array had no spare at its ends once op-amp lags, the MIM edge term and Rf
       mismatch were counted.
     - medium
     - Cf = (12 + code) x Cu from one unit cell; the code needed at 27 C tabled per corner.
     - Runs: trim's AC pre-search (doc/results.md, 'Code needed'); make mc (code_needed, 30
       samples a corner, doc/mc.md); see R19 for the drawn array. Covered.
   * - R8
     - The op-amp's budget did not give 4 MHz into the TIA's real load.
     - medium
     - UGF target above 5 MHz into 3.5 pF at slow; Iq at most 85 uA.
     - Run: opamp_ugf at slow, on the extracted op-amp and TIA (see R13 for the method).
       Covered.
   * - R9
     - The model would count Rf's temperature coefficient twice.
     - medium
     - The model's block simulations carry the TC once: they run at 27 C with the card's TC
       restored; the model scales Rf by the kit's f(T)/f(27) (model/korvane_tia_m.sv, the only
       place a resistor's TC enters it); the op-amp's bandwidth comes from runs at -40, 27 and
       85 C.
     - Run: the model bench (benches/model.py) at every corner prints the TIA block's Rf ratio
       at -40 and 85 C beside the model's (1.1777 against 1.1778 at tt, extracted), and the
       project row model_drift compares the model's change of the chain lag from 27 C to either
       end with the transistors' AC runs at the same code (at most 0.03 deg). Test:
       tests/test_model.py (the ratio 1.178 at typical TC, applied once). Covered.
   * - R10
     - The trim bench alone would take CI's 30 minutes.
     - medium
     - AC pre-search, then transients only at the predicted code and its neighbours, then
       the temperature ends.
     - benches/trim.py: the search starts at the code nearest the predicted ADC zero (two trim
       transients a sample when the prediction holds, one at the pad's floor), each transient
       starts from a checked operating point of its own code, 0.3 us steps (make step_check,
       tests/test_sensor.py), the ADC input held in track, without its sampling edges (half
       the time a transient; make trim_adc_check, doc/trim_adc.md: the same codes and phases
       within 0.0006 deg at the three corners). The last clean-clone .ci/run (commit cb9863b,
       8 cores, nothing else on the machine; the model, logic and flow benches and their faults
       included): exit 0, SIGNOFF PASS on both configurations, 19.2 minutes of wall time and
       90.8 CPU-minutes (user 89.4, sys 1.4), under the 150 budget (doc/failures.md: 245.3
       before these fixes, 118.4 with the trim bench's alone). A second clean-clone run of
       the same code (commit 36492c4, which changes only docs) took 23.7 minutes and 123.2
       CPU-minutes (user 121.6, sys 1.6), with the same figures. Its trim transients ran 95 to
       134 s against 74 to 86 s, so the machine itself was slower; the budget was met in both.
       With the trim logic's repairs (R30 to R34: the unit bench in the logic bench, 19
       bad-input cases a corner, a second logic fault, the flow's gate-level step), a clean-clone
       run of 3ade15a with signoff's default of eight jobs took 30.2 minutes
       and 154.9 CPU-minutes (user 153.0, sys 1.9), over the budget; its trim transients took
       66 to 161 s. make signoff now runs at most four jobs (SIGNOFF_J): the clean-clone run of
       da7780b took 45.2 minutes and 140.8 CPU-minutes (user 138.9, sys 1.9), exit 0, SIGNOFF
       PASS on both configurations (doc/failures.md); a second one, of 1a697fb (docs only after
       da7780b), 47.9 minutes and 147.3 CPU-minutes (user 145.2, sys 2.0), the same verdicts.
       That left 2.7 to 9.2 CPU-minutes to spare. With the second release's circuit the trim
       bench's runs at the temperature ends take one cycle a polarity (they need the continuous
       chopped means only: benches/clocks_quad_track_short.inc), and the benches' operating
       points start from guesses made for the new op-amps (no gmin stepping); with the
       full-scale bench and the model's three-temperature block runs added, the clean-clone run
       of a012376 took 40.9 minutes and 119.4 CPU-minutes (user 117.3, sys 2.1), exit 0,
       SIGNOFF PASS on both configurations; a second, of 7816ec1 (a post script that no row
       runs, and docs), 36.1 minutes and 104.2 CPU-minutes (user 102.3, sys 1.9), the same
       figures and verdicts. Covered, with 30.6 to 45.8 CPU-minutes to spare.
   * - S1
     - The chopping polarity had no owner: a trim logic four cycles out of step with the
       clock source trims a code-2 part to 14 or 15 (about 1.1 deg); two cycles out of step, I
       cancels.
     - high
     - The clock source owns the polarity; the logic takes chop_pol and chop_start from it,
       four cycles a group (doc/trim_logic.md).
     - Test: tests/test_polarity.py (the product search on synthesised outputs). The
       transistor benches keep it (benches/gen_clocks.py alone sets the polarity). The trim
       logic (rtl/korvane_trim.sv) takes chop_pol and chop_start and counts no groups: its unit
       bench (rtl/tb/korvane_trim_tb.sv, tests/test_logic.py) and its self-checking bench around
       the model (model/korvane_trim_bench.sv, the logic bench's row logic_bench) start it with
       both polarities first and 2 and 4 cycles out of step with the clock source. Covered.
   * - R11
     - (a) The noise figure left out the demodulators: tt, clock high, resistor noise restored,
       the demodulator raised outi's density at f0 from 214 to 237 nV/rtHz, and its op-amp's 1/f
       noise reaches the chopped mean at f0/8. (b) The outputs carry about 308 uV rms above
       fs/2, which a point sampler at 16 f0 folds to about 2.0 uV/rtHz at outi (1.0 pA/rtHz at
       the input); a pole after the commutator cannot mend it (it shifts the ADC samples' zero
       by 1.0 to 2.1 deg).
     - high
     - (a) noise.in_fa is the input-referred density of the demodulated output in either
       switch state, with the demodulator op-amp's own noise taken at f0/8 (benches/noise.sp,
       benches/noise_post.py; an estimate: ngspice has no periodic noise analysis); every
       signal-path resistor's thermal noise restored. (b) The outputs stay wideband; the noise
       bench prints their integrated noise and the density a point sampler folds, and
       doc/interface.md requires an integrating or oversampling ADC.
     - Run: noise at tt (row noise, limit 200 fA/rtHz); figures in doc/results.md and
       doc/interface.md. Test: tests/test_bench_posts.py (the post script's arithmetic and its
       refusal of missing input). Covered.
   * - R12
     - ngspice's res_xhigh_po has no TC, and the benches restored it for Rf only: with each
       other poly resistor's body scaled by f(T), the TIA margin at fast, 10 pF, code 0 fell from
       52.73 to 51.53 deg, the demodulator's from 54.70 to 53.97 deg.
     - medium
     - korvane_rtc (benches/rrestore.inc): the card's TC as a noiseless conductance on every
       res_xhigh_po of the channel (each op-amp's xr1 and xrz, the difference amplifier's and
       demodulators' resistors) in benches/channel_tb.inc and benches/loop_env.inc.
     - Test: tests/test_rrestore.py (korvane_rtc against the replica restore at tt, slow and
       fast; R(T)/R(27) of an op-amp resistor follows f(T)/f(27)). Runs: every bench.
       Covered.
   * - R13
     - opamp_ugf injected at the op-amp's output break and counted the current through Cf as
       gain: 4.18 MHz with -39.7 deg of phase at slow.
     - medium
     - The loop is opened at out/fb by a DC-closed, AC-open path, the far end of the network
       is driven, and the opening's removed load is restored by a copy of the TIA
       (benches/opamp_ugf.sp); prints ugf_mhz, a0_db and ph_ugf_deg.
     - Test: tests/test_opamp_ugf.py (a single-pole amplifier with the TIA's pins: its UGF
       within 0.1%; the old reading is shown wrong). Run: opamp_ugf at slow (row tia_ugf).
       Covered.
   * - R14
     - The kit draws xhigh_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um and MIMs up to 30 um:
       the op-amp's xr1, xrz and Cc and every difference-amplifier and demodulator resistor
       could not be drawn.
     - medium
     - xr1 1.41 x 12.9 um, xrz 2.85 x 12.22 um, Cc five 28.4 um units, the 100 kohm resistors
       2.85 x 139.7 um (0.23% mismatch sigma each).
     - Run: make passives (the values at each corner); the drawn cells pass DRC and LVS
       (signoff run signoff/korvane_tia.toml). Covered.
   * - R15
     - Cell comments quoted figures from development decks not in the repository; one
       disagreed with the channel.
     - medium
     - The figures went or now name a bench: make passives (the devices' values),
       make step_check, make mc, make crossings; the op-amp's targets are marked as hand
       analysis.
     - The cells' header comments; benches/passives.sp, benches/step_check.py. Covered.
   * - R16
     - Project files cited documents outside the repository.
     - low
     - doc/conventions.md holds the conventions that the code relies on.
     - Test: tests/test_standalone.py (no tracked file names a folder outside the
       repository). Covered.
   * - R17
     - Two review tables and two documentation folders.
     - low
     - This one table; every document in doc/.
     - This file. Covered.
   * - R18
     - Start-up was shown nowhere.
     - medium
     - benches/startup.sp ramps vdd, vcm and ibias from zero over 10 us and prints when every
       op-amp output of the channel is within 5 mV of vcm to the end.
     - Run: startup at tt, slow and fast (the project's own row startup, at most 50 us, in
       signoff/korvane.toml). Covered.
   * - R19
     - Spare at the ends of the Cf array: fast needed code 13.3 to 13.6 at 27 C, slow 1.7;
       Magic's extraction adds about 4.8% of plate capacitance to each MIM unit and the wiring
       adds to Cf, so the drawn TIA may run off the bottom at slow, with the step above 0.1 deg.
     - medium
     - doc/cf_array.md: the extracted Cf against the schematic's (about 3.2 fF a unit of it is
       Magic counting the MIM's plate overlap twice: the 'tool:' row mim_double_count in
       signoff/pending; the rest is real wiring); the unit shrunk from 5.77 to 5.62 um so that the
       step stays under 0.1 deg with the wiring; the code needed at 27 C tabled at the 3 locked
       and 8 crossed corners on the extracted cells, with and without the double count; the pad's
       code floor rebuilt on the extracted TIA (1 at 10 pF).
     - Run: make cf_table (scripts/cf_table.py writes the table), make floor, make passives.
       Covered: at least one code spare at each end in both views; the largest step 0.0962 deg
       without the double count (0.1001 deg at slow with it, a tool fault stated in
       signoff/pending).
   * - R20
     - A transient's operating point can land on a false solution away from the locked
       corners: the trim bench at fs, 1.7 V, 85 C chose code 5, then its 85 C transient
       started, after gmin stepping, with vcm at 0.644 V and outi at -3.17 V.
     - medium
     - benches/trim.py op_guess: each temperature's operating point by Newton from the bench's
       guesses (every op-amp's inner nodes among them), with a 100 us transient from rest only
       where Newton fails, never gmin stepping; checked (every amplifier output within 0.1 V of
       vcm, the TIA op-amps' TC restores on their real nets) and written as .nodeset lines for
       every node, from which each transient and the AC pre-search start by Newton at once (the
       pre-search fails if ngspice steps gmin). The AC loop benches check every operating point
       before its AC runs (benches/tia_loop.sp and the others: outputs within 50 mV of vcm, else
       no figure); that check refused a false point (an output 2.05 V off vcm) in the TIA bench
       at fast before the inner-node guesses were added, and a transient from rest had landed on
       another in tia_loop (doc/failures.md).
     - Tests: tests/test_op_raw.py (the raw reader, the .nodeset writer, the restores' net
       check). Runs: trim at every locked corner in the whole run, and at the crossings
       (doc/crossings.md, x_fs_hot_lv among them). Covered.
   * - R21
     - A trim bench driven by the trim logic from code 8 would walk up to eight codes at slow
       and about double CI's longest path.
     - medium
     - The logic has a start-code input (tied to 8 in the chip); the transistor trim bench seeds
       it from its AC pre-search, so each sample runs two or three trim transients; the logic
       bench shows the start from 8 on the model at every corner.
     - Run: trim (benches/trim.py logic_trim: the Verilator build of rtl/ decides every step on
       the transients' ADC codes, two transients at 27 C a sample at tt); logic (starts from 8
       and from other codes at the three corners' model parameters). Covered.
   * - R22
     - The op-amp's bandwidth figure counted a gain shelf: the nulling resistor's zero (near
       2.8 MHz) flattened the open-loop gain above 0 dB, so the first crossing (12.6 MHz at
       slow, extracted) lay far above gm1/Cc (3.6 MHz), and the row tia_ugf read the crossing.
     - medium
     - benches/opamp_ugf.sp reports ugf_mhz as the lower of the first 0 dB crossing and the
       single-pole extrapolation (the median of abs(A) f over the first -20 dB/decade run, 10 dB
       clear of 1 and of A0), and prints both. The first release's op-amp then gave 3.55 MHz at
       slow (a miss of the 4 MHz row); the redesigned op-amp (gm1 about 200 uS on 2.2 pF) gives
       12.8 MHz at slow in the whole run (extracted, clean-clone CI of a012376).
     - Test: tests/test_opamp_ugf.py (a two-stage case whose zero lifts a shelf: the method
       gives gm1/Cc within 3% and never its crossing at 3.7 times that; the single-pole case;
       runs that measure nothing print no figure). Run: opamp_ugf (row tia_ugf at slow,
       doc/results.md). Covered.
   * - R23
     - The folding sinks kept about 30 mV of saturation margin at ff, 1.9 V, 85 C once the
       cascode-bias resistor's TC was restored: its fixed drop shrank as the sinks' VDSAT grew.
     - medium
     - The cascode bias comes from a diode (xmcb, W/L 0.19 at the sinks' L) in place of the
       resistor, so vcn less the cascodes' VGS follows the sinks' VDSAT over process and
       temperature; the self-biased PMOS cascode's short devices widened. benches/opamp_sat.sp
       prints every op-amp device's VDS - VDSAT at the channel's operating point in both clock
       states, every resistor's TC restored.
     - Run: opamp_sat at tt, slow and fast (in the whole run; doc/opamp.md records the least
       margin of each device: schematic 73 / 36 / 77 mV at tt / slow / fast, the 36 mV at slow
       the difference amplifier's weak-inversion tail). Covered; no row gates it.
   * - R24
     - The folded cascode was starved: sinks of 15 uA against a 24 uA tail left one cascode
       branch off when the pair was fully steered; f1 and f2 carried 178 and 93 fF of wiring.
     - low
     - Sinks 28 uA against a 24 uA tail (4 uA left in a fully steered branch; 16 uA at
       balance), taken from ib so they follow the tail; in korvane_opamp_lag 21 against 17 uA.
       The drawn pair became eight fingers A A B B B B A A (a four-finger A B B A pair gives A
       both outer drain strips: 144 against 87 fF with equal wiring), f1 and f2 each one
       metal3 column of equal length.
     - Extraction: signoff extract signoff/korvane_tia.toml korvane_opamp (f1 65.2 fF, f2
       60.5 fF, every capacitor on the net). Run: opamp_sat (the cascodes' margins). Covered.
   * - R25
     - The floor table's 52 deg target held only at the pads where it was built; a pad between
       its points, at its floor code, fell below 52 deg, one mismatch sample below 50.
     - medium
     - make floor sweeps tia_loop at every pad from 2 to 10 pF in 1 pF steps and every code, at
       tt, slow and fast with 30 mismatch samples each and at the eight crossed corners
       (nominal parts), on the extracted op-amp and TIA; scripts/floor_table.py takes the
       least margin over all of them and sets each pad's floor to the least code whose margin
       over floor..15 is at least 52 deg, writes doc/cf_array.md's table, and fails when
       FLOOR_TABLE differs.
     - Record: make floor (doc/cf_array.md). Run: tia_loop (row tia_pm at 2 and 10 pF, at the
       floor). The crossed corners run without mismatch. Covered.
   * - R26
     - The model took the difference amplifier's and the demodulator's poles and gains at 27 C
       only (tt: fd 1.988 / 1.775 / 1.714 MHz and fdm 2.042 / 1.831 / 1.774 MHz at -40 / 27 /
       85 C), so its drift agreement was partly cancellation.
     - low
     - benches/model.py takes gd_p, gd_n, fd, gdm and fdm at -40, 27 and 85 C in the block
       run's temperature loop (operating points and AC only); the model interpolates every
       three-temperature value through korvane_pkg::at_temp, so the difference amplifier's
       temperature-following lag reaches the model from its block simulations.
     - Tests: tests/test_model.py (fd, fdm and the gains follow temperature; the old file form
       is refused), tests/test_model_bench.py. Run: model (rows model_agree and model_drift,
       each corner). Covered.
   * - R27
     - The 'tool:' row mim_double_count quoted 3.4 fF, a 5.77 um unit's figure, where a lone
       5.62 um unit extracts 3.24 fF beside the device.
     - low
     - The row quotes the unit now drawn: a lone 4.97 um unit extracts 2.59 fF beside the device
       (5.0% of its 52 fF), 0.22 fF with the metal4-over-metal3 overlap set to 0 in a private
       copy of the tech file.
     - Record: make mim_overlap (layout/mim_unit.tcl, layout/mim_extract.tcl). Covered.
   * - R28
     - The TIA's code pins faced Rf from about 1 um; Magic extracts no capacitance to a
       resistor body, so coupling from the code lines into Rf would not show.
     - low
     - The code pins cf0..cf3 sit on the TIA's right edge, beyond the switch block, on the far
       side of the array from Rf, which sits left of the array; the nearest code wire is
       75.1 um from Rf's guard ring. doc/interface.md says so.
     - Layout: layout/korvane_tia.tcl (its log prints the pins' place and the distance to
       Rf); extraction: each cf line has 0.04 fF to in. Covered.
   * - R29
     - The chopping boundary fell 1.41 us before a Q edge (90 deg): clkq and outq carried a
       runt of 1.41 us and about 110 mV.
     - low
     - The boundary lies on the Q clock's rising edge (91.5 deg), where the inversion makes no
       edge on Q and starts a whole quarter-cycle pulse on I, midway between two ADC samples:
       an interface requirement of the clock source (doc/interface.md), in the bench clock
       sources (benches/gen_clocks.py SETTLE) and the model (korvane_clocks_m BOUNDARY).
     - Runs: channel, trim and model use the new sources. Tests: tests/test_meas.py,
       tests/test_model.py, tests/test_logic.py. Covered; the runt's absence was not measured
       on its own.
   * - R30
     - A lost ADC strobe or railed samples silently give a wrong code: the logic summed whatever
       samples a group held, so the demodulator's offset at outi cancelled only when both
       groups held equal counts (tt slope, 2 mV of offset: clean inputs code 5, one
       polarity-A sample lost in each group code 4); every sample railed gave the floor code.
     - medium
     - A group is taken only when whole (64 samples of one polarity, doc/trim_logic.md); any
       other is retaken, and six groups at a code without a whole pair end the trim with
       error, cause 0; a summed railed sample ends it with cause 1. cf then goes to
       max(8, floor).
     - Run: logic (row logic_bad_input: 19 cases at each of the three corners' model
       parameters, among them lost strobes in every A group, in every B group and in every
       third group, added strobes, railed samples at either end; row logic_bench: the unit
       bench's groups of 63 and 65 samples and railed samples); the planted fault
       logic_group_count (the count dropped) fails logic_bad_input. Tests:
       tests/test_logic.py (the replay on railed samples). Covered.
   * - R31
     - No time-out and no error output: a dead chop_start left busy high for good; a stuck
       chop_pol or a dead sample_valid kept busy high past 60 groups; the 300-cycle bound lived
       in the bench alone.
     - medium
     - Watchdogs in clock counts: no chop_start for 32768 clocks (3.28 ms) ends the trim with
       cause 2; a 97th group boundary in one trim with cause 3; the per-code bound of six
       groups gives cause 0 for a stuck polarity or a dead strobe. New outputs error and
       err_cause[1:0]; the bounds in clocks and milliseconds in doc/trim_logic.md and the
       datasheet.
     - Run: logic (row logic_bad_input: chop_start dead from the start and from 10 cycles in,
       chop_pol stuck at either value, sample_valid dead from the start and from 10 cycles in,
       each judged on its cause and its bound; row logic_bench: the unit bench's 96 and 97
       group boundaries on the 16-code walk). Covered.
   * - R32
     - The signed-off row missed slips that the unit bench saw (9 of 14 caught by the row, 13
       by the unit bench, run only by make test), and the unit bench missed busy rising one
       clock late.
     - low
     - benches/logic.py runs the unit bench too and adds its failures to the row logic_bench;
       the unit bench checks busy in the clock after start.
     - Run: logic (unit_failures in failures). Record: make slips (doc/logic_slips.md: each
       slip of tests/cases/slips/, the row that caught it, misses listed with their reason).
       Covered.
   * - R33
     - Nothing tied the flow's netlist to the RTL; the flow edits the elaborated design with a
       regular-expression pass (flow/unsigned_ports.tcl). The netlist passed at gate level, so
       a missing check, not a fault.
     - low
     - The flow bench simulates the synthesised netlist with the kit's cell models at zero
       delay through the reset test and the unit bench.
     - Run: flow (row flow_gate: the gate-level failures and unknown output bits; make flow
       on this code: 1838 checks, none failed, no unknown bit). On a copy of that netlist with
       one or2 cell (input cf[3]) changed to and2, make flow_gate gave 27 failures. Covered.
   * - R34
     - benches/model.py ran the prebuilt model binary: a signoff run straight after an edit of
       model/*.sv judged the old one.
     - low
     - benches/model.py runs make model (a no-op when current, one corner at a time through a
       lock file) before it runs the model.
     - Run: model (each corner). Covered.
   * - R35
     - A slow difference amplifier could not drive the demodulators: at a full-scale negative
       rate with both demodulators at -1, outd sources 2.75 uA; a class-A output at 1 uA a side
       sources 2.08 uA, so outd would clip at 76% of full scale.
     - medium
     - The difference amplifier's op-amp (korvane_opamp_lag, korvane_opamp's schematic with its
       own sizes) takes its lag from its first stage alone, on its own 5 uA input ib from the
       bias tree's sixth output; its output stage and cascode bias run from ibo (10 uA) at
       10 uA, more than three times the peak. The TIAs and demodulators tie ib and ibo.
     - Run: channel_fs (project row full_scale: the rate scale factor at +50 and -50 nA within
       1% of the 20 nA one; the whole run: 0.0042% at slow, extracted); make lag_candidates (the drive margin at
       +-100 mV of outd, ss -40 C 1.7 V and ff 85 C 1.9 V; doc/lag_split.md). Covered.
   * - R36
     - The slow difference amplifier's lag did not follow T as assumed: weak inversion at a
       reduced current gave ratios 0.89 to 0.99 and 1.04 to 1.18, against 0.777 and 1.193 for
       a lag proportional to T; the split was not known to 0.1 deg.
     - medium
     - The element is chosen by measurement: make lag_candidates measures the loaded
       difference amplifier's lag at f0 for five sizings at ss, tt and ff and -40, 27 and 85 C,
       every resistor's TC restored, with its drive margin, headroom and noise. The chosen pair
       (W/L 10, 160 um2 each, a 17 uA tail by its ratio, 13.1 to 15.4 uA in place, in a
       weak-inversion mirror that keeps most of its current at ss, 1.7 V, -40 C, 27.7 pF of Cc) gives the chain's other lags L(-40)/L(27) 0.858 to
       0.879 and L(85)/L(27) 1.116 to 1.127 (extracted, make lag_ratios); the split puts 0.71
       to 0.91 deg there and 0.59 to 0.79 deg in Rf Cf, which leaves by arithmetic +0.002 to
       +0.031 deg at -40 C and -0.008 to +0.021 deg at 85 C.
     - Record: make lag_candidates (doc/lag_split.md), make lag_ratios (doc/cf_array.md). Run:
       trim (rows drift, 0.049 deg at worst, and phase_trim_stretch, each corner with four
       mismatch samples). Covered.
   * - R37
     - The re-centred array had no spare once the difference amplifier's own spread was
       counted: its lag moves with its Cc (MIM), so the code needed spans Rf's, the MIM's and
       that lag's spread.
     - medium
     - 4-bit array of 52 fF units (4.97 um), 6 fixed: the AC needed code at 27 C is 2.2 /
       6.8 / 13.7 at slow / tt / fast on the schematic, the step at slow 0.074 deg; make
       cf_table gives the extracted table at every corner and crossing (doc/cf_array.md).
     - Record: make cf_table (doc/cf_array.md), make mc. Run: code_needed and trim. Covered.
   * - R38
     - The 10 pF floor is set at fast, the need at slow: a corner-blind floor code that holds
       52 deg at fast holds slow above the code it needs unless the TIA op-amp is fast enough.
     - medium
     - The TIA op-amp's gain-bandwidth rose from 3.6 (slow) and 3.8 MHz (fast) to 12.8 and
       10.1 MHz (extracted; gm1/Cc: tail 24 uA in weak inversion on 2.2 pF; sinks and cascodes
       carrying the tail; a lead capacitor across each demodulator's feedback resistor keeps
       their loop margin). A faster op-amp (1.9 pF) left the demodulators under 45 deg at fast,
       so the floor stays at code 3 for 10 pF and slow, which needs code 1.64 there
       (extracted), is held about 1.4 codes (0.1 deg) above its need.
     - Record: make floor and make cf_table (doc/cf_array.md: the floor is code 3 at 10 pF where
       slow needs 1.64, extracted). Run: trim at slow (row phase_trim_stretch: the whole run's
       worst, 0.147 deg at slow sample 1, is that excess). Partly met: slow is not free at
       10 pF; the cost sits inside the stretch row.
   * - R39
     - Datasheet trim step 1 retyped the floor table one code low at 4, 6 and 8 pF, where its
       stated 52 deg margin fails.
     - low
     - Step 1 gives FLOOR_TABLE.
     - Record: make floor (doc/cf_array.md). The copy is compared with nothing.
