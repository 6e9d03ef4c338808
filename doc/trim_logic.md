# Trim logic (rtl/)

rtl/korvane_trim.sv (module korvane_trim), with its Icarus reset test, its unit bench and its
Verilator replay program (rtl/tb/); the self-checking bench around the model is
model/korvane_trim_bench.sv (`make logic_bench`). The command bench benches/logic.py runs the
reset test and the self-checking bench (rows logic_reset and logic_bench of
signoff/korvane.toml); flow/ takes the logic through the kit's stock flow (rows flow_route,
flow_setup, flow_hold); the transistor trim bench (benches/trim.py) takes every decision from
the replay program. This page fixes its interface and the rules it keeps.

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
  group of each polarity, and adds each sample with the sign that `chop_pol` gives it; it never
  assumes which polarity comes first.
- Its self-checking bench drives `chop_pol` from the model's clock source with both starting
  polarities and with a start four and two cycles out of step; a bench that starts in step, or
  lets the logic drive the polarity, does not count as a check of this rule.

## The logic: rtl/korvane_trim.sv
Ports: `clk` (10 MHz), `rst_n` (asynchronous assert, active low), `start` (one-clock pulse,
ignored while busy), `start_code[3:0]` (4'd8 in the chip), `floor_code[3:0]`, `chop_pol`
(1 = polarity A), `chop_start` (one-clock pulse at each group boundary), `sample_valid`
(one-clock pulse with each ADC sample), `sample[15:0]` (signed, ADC code of outi - vcm, LSB
20 uV); outputs `cf[3:0]` (reset 4'd8), `busy`, `done`.

- A measurement at a code: cf set; wait for `chop_start`; discard that whole group (settling
  after the code change); add the samples of the next two groups, +sample while `chop_pol` is 1
  and -sample while it is 0 (read with each sample). A group runs from one `chop_start` to the
  next; a sample strobed in the same clock as `chop_start` belongs to the group it opens. If the
  two groups had the same polarity, the first is dropped and one more group is taken, so the sum
  always holds one group of each polarity: I of that code, 128 samples to scale. A group with no
  sample is not counted.
- The walk: from max(start_code, floor_code), as trim_local of benches/korvane_meas.py without
  its step bound: up while I > 0 (at 15 the answer is 15), then the better of the two codes
  around the sign change by |I| (the lower on a tie); if I <= 0 at the first code, down while
  the code below is at or above the floor and has I <= 0; a code below with I > 0 gives the
  better of it and the code above it; the floor reached with I <= 0 is the answer. Only the
  previous code's I is kept. `floor_code` and `start_code` are taken with `start`.
- `busy` is high from the clock after `start` until `done` rises; `done` stays high, with the
  answer on `cf`, until the next start or reset; `cf` shows the code being measured while busy.
- Sums are 24 bits signed: 128 samples of 16 bits reach 2^22 in size, and |I| of the most
  negative sum (2^22) fits. Every register has a reset value.
- Each measurement after the first takes four groups (the one in which cf changed, the
  discarded one and two summed: 16 cycles, 5.4 ms at f0); the first takes the rest of the group
  in which start came, and three.
- A quick synthesis to sky130hd (`make logic_synth`: Yosys synth, dfflibmap, abc, tt library):
  911 cells, 7901 um2, 115 flip-flops.

## Benches and programs (rtl/tb/, built by rtl/rtl.mk, included from the Makefile)
- `make logic_reset`: rtl/tb/korvane_trim_reset_tb.sv in Icarus (-g2012). Resets with every
  input unknown (the clock too), then with every input driven (all ones); checks with === that
  no bit of cf, busy and done is x or z, in reset and after release with the inputs held 0 (at
  once and after 8 clocks); prints `x_outputs = N` (unknown bits over the six checks), exit 0.
  tests/test_logic.py shows it catching an unknown: on a copy of rtl/ with cf's reset value
  dropped (tests/cases/logic_no_cf_reset.patch) it reports x_outputs > 0.
- `make logic_unit`: rtl/tb/korvane_trim_tb.sv in Icarus. A clock source model (groups of 64
  samples without a break, alternating or random polarities) feeds a chopped sine with a known
  I per code, random codes in the group in which cf changed and in the next one; it checks the
  codes measured and their order, the sum of each (against the samples), the answer, busy,
  done and their holding, a start while busy, and a reset mid-run, for monotonic walks both
  ways, ties, I = 0 at a code, floors, a start below the floor, the top end, full-scale and
  railed samples, non-monotonic and 40 drawn sequences, with both starting polarities and a
  start 0, 2 and 4 cycles into a group. Prints `checks = N` and `failures = M`.
- `make logic_replay`: build/rtl/korvane_trim_replay (Verilator 5, one job), the logic on
  recorded ADC samples, for the transistor trim bench (below).
- `python3 benches/logic.py [BUILD_DIR]`: the command bench (no corners): the reset test
  (`x_outputs = N`), then the self-checking bench around the model, `make logic_bench` (`failures = N`, `checks = M`);
  non-zero exit for a missing tool, source or figure line, a failed build or run, or no check.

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
`code = N` when done rises, or `next = N` when the logic asks for a code N that the file lacks,
and exits 0; a malformed file or argument prints `korvane_trim_replay: error: ...` on stderr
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

## A planted logic fault
tests/faults/logic_pol_order.patch (a deliberate test bug) subtracts the two polarities in the
wrong order: every I reads with the wrong sign, and for an I that falls as the code rises the
walk runs to the floor or to 15. tests/test_logic.py applies it to a copy of rtl/ and shows the
unit bench failing and the replay disagreeing with trim_local.
