# Trim logic (rtl/)

rtl/korvane_trim.sv (module korvane_trim), with its Icarus reset test, its unit bench and its
Verilator replay program (rtl/tb/); the self-checking bench around the model is
model/korvane_trim_bench.sv (`make logic_bench`). The command bench benches/logic.py runs the
reset test, the unit bench and the self-checking bench with its bad-input cases (rows
logic_reset, logic_bench and logic_bad_input of signoff/korvane.toml); flow/ takes the logic
through the kit's stock flow and simulates its synthesised netlist at gate level (rows
flow_route, flow_setup, flow_hold, flow_gate); the transistor trim bench (benches/trim.py)
takes every decision from the replay program. This page fixes its interface and the rules it
keeps.

## What it does
At 27 C, with quadrature applied alone and zero rate, it takes the ADC's samples of the I output
(16 a cycle, on the grid that lags the drive reference by 12.75 deg + k x 22.5 deg), forms the
chopped I of each code, and walks the code to the sign change of I: floor = floor_code(Cpad)
from the table in 1 pF steps (an input), a walk one code at a time from the start code (8) over
floor..15, then the better of the two codes around the sign change by |I| (the lower on a tie).
It reports the chosen code on cf[3:0]. The reference algorithm is trim_local of
benches/korvane_meas.py without its step bound (floor_code gives the floor), which the channel's
trim bench runs on transistor waveforms; for an I that falls as the code rises it chooses what
the binary search trim_search chooses.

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
  whole group of each polarity, and adds each sample with the sign that `chop_pol` gives it; it
  never assumes which polarity comes first.
- Its self-checking bench drives `chop_pol` from the model's clock source with both starting
  polarities and with a start four and two cycles out of step; a bench that starts in step, or
  lets the logic drive the polarity, does not count as a check of this rule.

## The logic: rtl/korvane_trim.sv
| port | dir | function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | asynchronous assert, active low |
| start | in | one-clock pulse: begin a trim; ignored while busy |
| start_code[3:0] | in | first code measured; 4'd8 in the chip |
| floor_code[3:0] | in | least code for the measured pad capacitance |
| chop_pol | in | from the clock source: 1 = polarity A |
| chop_start | in | from the clock source: one-clock pulse at each group boundary |
| sample_valid | in | one-clock pulse with each ADC sample |
| sample[15:0] | in | signed ADC code of outi - vcm, LSB 20 uV |
| cf[3:0] | out | Cf code to both TIAs; reset 4'd8 |
| busy | out | a trim runs |
| done | out | the trim ended with its answer on cf |
| error | out | the trim ended without an answer; cf at max(8, floor_code) |
| err_cause[1:0] | out | why, while error is high: 0 groups, 1 saturated, 2 no group, 3 too long |

- A measurement at a code: cf set; wait for `chop_start`; discard that whole group (settling
  after the code change); then add whole groups, +sample while `chop_pol` is 1 and -sample
  while it is 0. A group runs from one `chop_start` to the next; a sample strobed in the same
  clock as `chop_start` belongs to the group it opens. A group is whole when it holds exactly
  64 samples (four cycles of 16), each strobed while `chop_pol` kept the value it had at the
  group's `chop_start`; any other group (a lost or an added strobe, a polarity that changed
  within it) is dropped and the next one taken. A whole group is held until a whole group of
  the other polarity follows it; a later whole group of the same polarity replaces it. The held
  group and the one that completes the pair are I of that code, 128 samples to scale: the
  demodulator's offset at outi cancels only because both hold the same count (design review
  R30).
- The walk: from max(start_code, floor_code), as trim_local of benches/korvane_meas.py without
  its step bound: up while I > 0 (at 15 the answer is 15), then the better of the two codes
  around the sign change by |I| (the lower on a tie); if I <= 0 at the first code, down while
  the code below is at or above the floor and has I <= 0; a code below with I > 0 gives the
  better of it and the code above it; the floor reached with I <= 0 is the answer. Only the
  previous code's I is kept. `floor_code` and `start_code` are taken with `start`.
- `busy` is high from the clock after `start` until `done` or `error` rises; `done` stays high,
  with the answer on `cf`, until the next start or reset; `cf` shows the code being measured
  while busy.

## Faulty inputs: the error output (design review R30, R31)
The logic trusts neither the clock source nor the ADC. A trim ends with `error` high, `busy`
and `done` low, and `err_cause` saying why, in the clock after any of these:

| err_cause | name | when | bound after the fault, at 10 MHz and f0 |
|---|---|---|---|
| 0 | groups | six groups close at one code, after its settle group, without completing its pair of whole groups | the rest of the group, the settle group and six: 8 groups, 108648 clocks, 10.9 ms |
| 1 | saturated | the pair that completes a code holds a railed sample (-32768 or +32767) | at that code's pair: 4 groups, 54324 clocks, 5.4 ms, after the code change |
| 2 | no group | no `chop_start` for 32768 clocks while busy | 32768 clocks, 3.28 ms (2.4 groups), after the last `chop_start` or the start |
| 3 | too long | a 97th group boundary in one trim | 96 groups: 1.30 M clocks, 130.4 ms at f0; at most 96 x 32768 = 3.15 M clocks, 315 ms |

Groups at f0 = 2945.294 Hz: one group is four cycles, 1.358 ms, 13581 clocks at 10 MHz.
- Lost or added strobes, a dead `sample_valid` and a stuck `chop_pol` end in cause 0: a code
  gets six groups, two on clean inputs, so a fault in one group of three still gives the
  answer (the logic bench shows both). Railed samples end in cause 1: a code measured with one
  would carry a clipped I and a wrong code. A dead `chop_start` ends in cause 2. Cause 3 bounds
  the whole trim: the longest walk (16 codes) takes 64 group boundaries on clean inputs and 96
  with two groups retaken at every code; with 32768 clocks a group at most, no trim lasts more
  than 96 x 3.28 = 315 ms, and none on a working clock source more than 130.4 ms.
- On an error, cf goes to max(8, floor_code): the reset code, the untrimmed centre of the
  array, raised to the floor when the floor is above it, so that the TIA loop keeps its margin
  for the pad (the floor is the least code that does). `error` and `err_cause` hold, with cf,
  until the next start or reset; a start clears them. The tester reads busy low, then done or
  error; a part that ends in error has not been trimmed.
- Sums are 24 bits signed: 128 samples of 16 bits reach 2^22 in size, and |I| of the most
  negative sum (2^22) fits. Every register has a reset value.
- Each measurement after the first takes four groups (the one in which cf changed, the
  discarded one and two summed: 16 cycles, 5.4 ms at f0); the first takes the rest of the group
  in which start came, and three.
- A quick synthesis to sky130hd (`make logic_synth`: Yosys synth, dfflibmap, abc, tt library):
  1150 cells, 9642 um2, 152 flip-flops (the first release, without the counts, watchdogs and
  error output: 911 cells, 7901 um2, 115 flip-flops).

## Benches and programs (rtl/tb/, built by rtl/rtl.mk, included from the Makefile)
- `make logic_reset`: rtl/tb/korvane_trim_reset_tb.sv in Icarus (-g2012). Resets with every
  input unknown (the clock too), then with every input driven (all ones); checks with === that
  no bit of cf, busy, done, error and err_cause is x or z, in reset and after release with the
  inputs held 0 (at once and after 8 clocks); prints `x_outputs = N` (unknown bits over the
  six checks), exit 0. tests/test_logic.py shows it catching an unknown: on a copy of rtl/ with
  cf's reset value dropped (tests/cases/logic_no_cf_reset.patch) it reports x_outputs > 0.
- `make logic_unit`: rtl/tb/korvane_trim_tb.sv in Icarus. A clock source model (groups of 64
  samples without a break, alternating polarities, or random ones in runs of at most three)
  feeds a chopped sine with a known I per code, random codes in the group in which cf changed
  and in the next one; it checks busy high (and done and error low) in the clock after start,
  the codes measured and their order, the sum of each (against the samples), the answer or the
  error with its cause and cf, busy, done and error and their holding, a start while busy, and
  a reset mid-run, for monotonic walks both ways, ties, I = 0 at a code, floors, a start below
  the floor, the top end, samples one code short of the rails, railed samples (every sample,
  one a group, a railed code met after four in the walk), groups of 63 or 65 samples every
  third group (answer and sums unchanged) and every second (error, cause 0), chop_pol turned
  over for eight samples of every third group (retaken) and every second (error, cause 0), a
  stale group after each settle group that the next of its polarity must replace, two to five short
  groups after every settle group on the 16-code walk (96 group boundaries pass, 97 end in
  cause 3, five short groups in cause 0), non-monotonic and 40 drawn sequences, with both
  starting polarities and a start 0, 2 and 4 cycles into a group. Prints `checks = N` and
  `failures = M`. -DGATE_LEVEL leaves out the sums (an internal register) for the flow's
  netlist.
- `make logic_bench`: model/korvane_trim_bench.sv (Verilator) around the channel model at each
  corner's parameters: 50 mismatch parts, two trims each from 24 scenarios (its header), then
  19 bad-input cases on the nominal part at each corner (lost strobes in every A group, every
  B group, every third group; an added strobe in every group, every third group; every sample
  railed at either end, one sample a group railed at either end; chop_start dead from the
  start and from 10 cycles in; chop_pol stuck at either value; chop_pol turned over for eight
  samples of every group, of every third group; sample_valid dead from the start and from 10
  cycles in; a reset mid-group then a start mid-group; a start mid-group of polarity B). A case is met by the model's best code where every group of one polarity is
  still whole in time (a fault in one group of three, the reset, the start), else by the error
  with its cause and cf = 8 within its bound (9 groups for cause 0, 5 for cause 1, 10 cycles of
  f0 for cause 2). Prints `failures`, `checks`, `bad_failures` and `bad_cases`, and a '#' line
  for each bad-input case with how and when it ended.
- `make logic_replay`: build/rtl/korvane_trim_replay (Verilator 5, one job), the logic on
  recorded ADC samples, for the transistor trim bench (below).
- `python3 benches/logic.py [BUILD_DIR]`: the command bench (no corners): the reset test
  (`x_outputs`), the unit bench (`unit_failures`, `unit_checks`), the bench around the model
  (`bench_failures`, `bench_checks`, `bad_input_failures`, `bad_input_cases`), then
  `failures` and `checks`, the unit bench's and the model bench's added: the row logic_bench
  sees every slip that either bench sees. Non-zero exit for a missing tool, source or figure
  line, a failed build or run, or no check.
- `make slips` (outside CI): scripts/slips.py plants each slip of tests/cases/slips/ in a copy
  of the repository, runs benches/logic.py there, and writes which row catches it to
  doc/logic_slips.md.

## The replay program and its samples file
    build/rtl/korvane_trim_replay +samples=FILE +start=N +floor=N [+spacing=N] [+pol0=A|B] [+lead=N]
It runs the logic from reset with a clock source that never breaks its groups: 64 samples a
group (16 a cycle), a `chop_start` pulse at each boundary with `chop_pol` valid from it,
polarities alternating from +pol0 (default A), a sample every +spacing clocks (default 212:
16 a cycle of f0 at 10 MHz), the first spacing/2 clocks after `chop_start`; the start pulse
comes +lead cycles (default 0: one clock) after the first group's `chop_start`. Each sample is
the recorded sample of the code on cf, of the group's polarity, at its index in the group: a
steady-state transient repeats its A and B groups, so with the defaults each measurement sees
a settle group (the B samples), then the A group, then the B group. It prints one line,
`code = N` when done rises, `error = N` (its err_cause) when error rises, or `next = N` when the
logic asks for a code N that the file lacks, and exits 0; a malformed file or argument prints `korvane_trim_replay: error: ...` on stderr
and exits non-zero. A bench drives it code by code: write the codes measured so far, run it,
simulate the code it names, repeat until it prints `code = N`.

The samples file is plain text, one record a line; blank lines and lines whose first non-blank
character is `#` are skipped. For each measured code, three lines in this order:

    code N            N in 0..15, each code at most once
    A s0 s1 ... s63   the 64 ADC codes of polarity A (four cycles of 16), in time order
    B s0 s1 ... s63   the 64 ADC codes of polarity B that follow them

Each s is a decimal integer in -32768..32767 (an optional sign, then digits), the ADC code of
outi - vcm; tokens are separated by spaces or tabs. Anything else (an unknown keyword, a count
other than 64, a token that is not such an integer, a code out of range or repeated, a code
without both of its lines) is an error. A file with no code is allowed: the logic then asks for
max(start, floor).

## Planted logic faults
tests/faults/logic_pol_order.patch (a deliberate test bug) subtracts the two polarities in the
wrong order: every I reads with the wrong sign, and for an I that falls as the code rises the
walk runs to the floor or to 15. tests/test_logic.py applies it to a copy of rtl/ and shows the
unit bench failing and the replay disagreeing with trim_local; signoff/korvane.toml's fault
logic_pol_order expects the row logic_bench to fail.

tests/faults/logic_group_count.patch (a deliberate test bug) drops the comparison of a group's
sample count with 64, so a group that lost or gained a strobe is summed; signoff/korvane.toml's
fault logic_group_count expects the row logic_bad_input to fail.
