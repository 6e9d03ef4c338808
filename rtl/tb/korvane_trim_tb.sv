// korvane_trim_tb: self-checking unit bench of rtl/korvane_trim.sv (Icarus -g2012).
//
// A clock source model runs without a break: groups of 64 samples (four cycles of f0, 16 a
// cycle), a chop_start pulse at each group boundary with chop_pol valid from it, polarities
// alternating (or drawn at random when randpol is set, so that two groups in a row can share
// one, in runs of at most three). Each sample is a chopped sine with a known I per code:
//     sample = clamp16(off + p x (itab[cf] + ripple[k mod 16])),  p = +1 in A, -1 in B,
// where the ripple (a 16-point sine) sums to zero over a cycle and off stands for the
// demodulator's offset. After every change of cf the rest of that group and the whole next
// one carry random codes (settling), which the logic must never add. The expected I of a code
// is E(c) = sum over one A group - sum over one B group of those samples (128 itab[c] without
// clamping). A code with a railed sample (-32768 or +32767) ends the trim with error cause 1 and
// cf at max(8, floor). With badper set, one group in badper carries 63 samples (badlong: 65,
// one strobe added mid-group): every third group leaves the answer and every sum as they were;
// every second group, always of one polarity, ends the trim at its first code with cause 0.
// With flipper set, chop_pol is turned over for samples 32 to 39 of one group in flipper (the
// samples keep the group's polarity): such a group is mixed and retaken, as a group with a
// wrong count is.
// With stale set, the group after each settle group is 37 codes off on every sample and the
// next group has its polarity: it must replace the stale one, and the sums stay E(code).
// With badafter set, the badafter groups that follow each settle group carry 63 samples: a
// code then takes 4 + badafter group boundaries, and a trim that would pass 96 ends in error
// with cause 3 (five or more end it at its first code with cause 0).
//
// Checks, for every case (start, floor, I table) and every way of driving it (first polarity
// A or B; start 0, 2 and 4 cycles into a group; sample strobes in step with chop_start or
// midway; random polarities):
//   - the codes that the logic measures, in order, are those of the rule of doc/trim_logic.md
//     (trim_local of benches/korvane_meas.py without its step bound, written out below);
//   - the sum it forms for each code equals E(code) (not at gate level, -DGATE_LEVEL: the sum
//     is an internal register);
//   - busy high and done and error low the clock after start;
//   - the answer on cf when done rises is the rule's, or the error with its cause and cf when
//     the case calls for one; busy falls with it; cf and done (or error) hold for two more
//     groups; a start pulse while busy is ignored.
// Prints `checks = N` and `failures = M`; calls $fatal when M > 0 (it stops after the run in
// which M reaches 20) or when a run does not end within its bound (a count of clocks).
`timescale 1ns/1ps
module korvane_trim_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] start_code = 4'd8;
  logic [3:0] floor_code = 4'd0;
  logic chop_pol = 1'b1;
  logic chop_start = 1'b0;
  logic sample_valid = 1'b0;
  logic signed [15:0] sample = '0;
  logic [3:0] cf;
  logic busy, done, error;
  logic [1:0] err_cause;

  korvane_trim dut (.*);

  always #50 clk = ~clk;                   // 10 MHz

  // ------------------------------------------------------------ the case under test
  int itab [0:15];          // per-sample I of each code (ADC codes)
  int off = 0;              // offset common to both polarities
  int sp = 8;               // clocks between samples (212 in the chip; shorter here for speed)
  int soff = 4;             // clock of the first sample after chop_start (0: in the same clock)
  bit randpol = 0;          // polarities drawn at random rather than alternating
  int badper = 0;           // one group in badper has a wrong sample count (0: none)
  bit badlong = 0;          // that group has 65 samples (else 63)
  int badafter = 0;         // groups with 63 samples after each settle group
  int flipper = 0;          // one group in flipper has chop_pol turned over for samples 32..39
  bit stale = 0;            // a stale group after each settle group, then one of its polarity
  int ripple [0:15] = '{0, 383, 707, 924, 1000, 924, 707, 383,
                        0, -383, -707, -924, -1000, -924, -707, -383};
  int seed = 12345;

  int checks = 0;
  int failures = 0;

  function automatic int clamp16(input int v);
    if (v > 32767) return 32767;
    if (v < -32768) return -32768;
    return v;
  endfunction

  function automatic int smp(input int code, input bit pol, input int k);
    int a;
    a = itab[code] + ripple[k % 16];
    return clamp16(pol ? off + a : off - a);
  endfunction

  function automatic bit railed_at(input int code);
    int k, va, vb;
    railed_at = 0;
    for (k = 0; k < 64; k = k + 1) begin
      va = smp(code, 1'b1, k);
      vb = smp(code, 1'b0, k);
      if (va == 32767 || va == -32768 || vb == 32767 || vb == -32768) railed_at = 1;
    end
  endfunction

  function automatic longint expect_i(input int code);
    longint s;
    s = 0;
    for (int k = 0; k < 64; k++) s += smp(code, 1'b1, k) - smp(code, 1'b0, k);
    return s;
  endfunction

  // the rule (trim_local without its step bound): the answer and the codes measured in order;
  // ref_err = 0 (none) or 1 + the cause when the trim ends in error, ans then max(8, floor)
  int ref_seq [0:31];
  int ref_n;
  int ref_err;
  // the cause + 1 with which the trim ends at its idx-th measured code (from 0), or 0
  function automatic int end_cause(input int code, input int idx);
    if (badper == 2 || flipper == 2 || badafter >= 5) return 1;  // no whole pair in six groups
    if (badafter > 0 && (idx + 1) * (4 + badafter) > 96) return 4;
    if (railed_at(code)) return 2;
    return 0;
  endfunction

  task automatic ref_walk(input int st, input int fl, output int ans);
    int c;
    longint ic, ib;
    ref_n = 0;
    ref_err = 0;
    c = (st > fl) ? st : fl;
    ref_err = end_cause(c, ref_n);
    if (ref_err != 0) begin ans = (fl > 8) ? fl : 8; return; end
    ic = expect_i(c);
    ref_seq[ref_n++] = c;
    if (ic > 0) begin
      while (1) begin
        if (c == 15) begin ans = 15; return; end
        ib = ic;
        c = c + 1;
        ref_err = end_cause(c, ref_n);
        if (ref_err != 0) begin ans = (fl > 8) ? fl : 8; return; end
        ic = expect_i(c);
        ref_seq[ref_n++] = c;
        if (ic <= 0) begin
          ans = ((ic < 0 ? -ic : ic) < (ib < 0 ? -ib : ib)) ? c : c - 1;
          return;
        end
      end
    end
    while (c > fl) begin
      ref_err = end_cause(c - 1, ref_n);
      if (ref_err != 0) begin ans = (fl > 8) ? fl : 8; return; end
      ib = expect_i(c - 1);
      ref_seq[ref_n++] = c - 1;
      if (ib > 0) begin
        ans = ((ic < 0 ? -ic : ic) < (ib < 0 ? -ib : ib)) ? c : c - 1;
        return;
      end
      ic = ib;
      c = c - 1;
    end
    ans = fl;
  endtask

  // ------------------------------------------------------------ the clock source
  int ccount = 0;           // clock within the group
  int kidx = 0;             // sample within the group
  int garbage = 0;          // groups still unsettled after a code change
  int badleft = 0;          // groups with 63 samples still to come after the settle group
  int staleleft = 0;        // 2: the next clean group is stale, 1: the next repeats its polarity
  bit stale_now = 0;        // this group is stale
  bit flip_now = 0;         // this group's chop_pol turns over for samples 32..39
  logic [3:0] cf_seen = 4'd8;
  logic busy_seen = 1'b0;
  bit gpol = 1'b0;
  int prun = 0;             // groups in a row of the polarity gpol
  int gidx = 0;             // groups since the source started
  int nsmp = 64;            // samples of this group
  bit started = 0;          // the source runs once reset is released

  // inputs change on the falling edge, the logic takes them on the rising one
  always @(negedge clk) begin
    chop_start   <= 1'b0;
    sample_valid <= 1'b0;
    if (started) begin
      if (cf !== cf_seen || (busy === 1'b1 && busy_seen !== 1'b1)) begin
        garbage = 2;                        // this group's rest and the whole next one
        badleft = badafter;
        staleleft = stale ? 2 : 0;
      end
      cf_seen = cf;
      busy_seen = busy;
      if (ccount == 0) begin
        bit np, bad_now, repeat_pol;
        if (garbage > 0) garbage = garbage - 1;
        bad_now = (garbage == 0 && badleft > 0);
        if (bad_now) badleft = badleft - 1;
        stale_now = (garbage == 0 && staleleft == 2);
        repeat_pol = (garbage == 0 && staleleft == 1);
        if (garbage == 0 && staleleft > 0) staleleft = staleleft - 1;
        np = repeat_pol ? gpol : (randpol && prun < 3) ? $urandom(seed) % 2 : ~gpol;
        prun = (np == gpol) ? prun + 1 : 1;
        gpol = np;
        seed = seed + 1;
        gidx = gidx + 1;
        nsmp = (badper != 0 && gidx % badper == 0) ? (badlong ? 65 : 63) : 64;
        if (bad_now) nsmp = 63;
        flip_now = (flipper != 0 && gidx % flipper == 0);
        chop_start <= 1'b1;
        chop_pol   <= gpol;
        kidx = 0;
      end
      if (nsmp == 65 && ccount == 10 * sp + soff + sp / 2) begin
        sample_valid <= 1'b1;                   // the added strobe, between samples 10 and 11
        sample <= 16'($urandom(seed));
      end
      if (ccount % sp == soff && kidx < nsmp) begin
        sample_valid <= 1'b1;
        if (garbage > 0) sample <= 16'($urandom(seed));
        else sample <= 16'(smp(cf, gpol, kidx) + (stale_now ? 37 : 0));
        if (flip_now && kidx == 32) chop_pol <= ~gpol;
        if (flip_now && kidx == 40) chop_pol <= gpol;
        seed = seed + 7;
        kidx = kidx + 1;
      end
      ccount = (ccount + 1) % (64 * sp);
    end
  end

  // ------------------------------------------------------------ the monitor
  int got_seq [0:31];
  int got_n = 0;
  logic [3:0] cf_q = 4'd8;
  logic busy_q = 1'b0, done_q = 1'b0;

  always @(negedge clk) begin
    if (started && rst_n && busy_q && error !== 1'b1 && (cf !== cf_q || (done && !done_q))) begin
      // a decision: cf_q was measured, its sum is in dut.isum
      if (got_n < 32) got_seq[got_n] = cf_q;
      got_n++;
`ifndef GATE_LEVEL
      checks++;
      if (longint'(dut.isum) != expect_i(cf_q)) begin
        failures++;
        $display("FAIL sum at code %0d: got %0d, expected %0d", cf_q, dut.isum, expect_i(cf_q));
      end
`endif
    end
    cf_q   = cf;
    busy_q = busy;
    done_q = done;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // ------------------------------------------------------------ one run of a case
  task automatic run(input int st, input int fl, input bit first_pol, input int delay_cyc,
                     input bit poke_busy, input string name);
    int ans;
    int n;
    ref_walk(st, fl, ans);
    start_code = 4'(st);
    floor_code = 4'(fl);
    // the start pulse: delay_cyc cycles into a group of first_pol (any group if randpol)
    do @(negedge clk); while (!(chop_start && (randpol || chop_pol == first_pol)));
    repeat (delay_cyc * 16 * sp) @(negedge clk);
    got_n = 0;
    start <= 1'b1;
    @(negedge clk);
    check(busy === 1'b1 && done === 1'b0 && error === 1'b0,
          $sformatf("%s: busy %b done %b error %b the clock after start", name, busy, done, error));
    start <= 1'b0;
    n = 0;
    while (!(done === 1'b1 || error === 1'b1) && n < 16 * 6 * 64 * sp + 1000) begin
      @(negedge clk);
      n++;
      if (poke_busy && n == 3 * 64 * sp + 5) begin      // a start while busy: ignored
        start <= 1'b1;
        start_code <= 4'(15 - st);
        floor_code <= 4'(15 - fl);
      end else if (start) begin
        start <= 1'b0;
      end
    end
    start <= 1'b0;
    if (done !== 1'b1 && error !== 1'b1) begin
      failures++;
      $display("FAIL %s: no done or error within %0d clocks", name, n);
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $fatal(1, "korvane_trim_tb: a run did not end");
    end
    @(negedge clk);
    check(cf == 4'(ans), $sformatf("%s: answer %0d, expected %0d", name, cf, ans));
    check(busy === 1'b0, {name, ": busy low with done or error"});
    check(ref_err == 0 ? (done === 1'b1 && error === 1'b0)
                       : (done === 1'b0 && error === 1'b1 && err_cause == 2'(ref_err - 1)),
          $sformatf("%s: done %b error %b cause %0d, expected error cause %0d (-1: done)", name,
                    done, error, err_cause, ref_err - 1));
    check(got_n == ref_n, $sformatf("%s: %0d codes measured, expected %0d", name, got_n, ref_n));
    for (int i = 0; i < ref_n && i < got_n; i++)
      check(got_seq[i] == ref_seq[i],
            $sformatf("%s: measurement %0d at code %0d, expected %0d", name, i, got_seq[i], ref_seq[i]));
    if ($test$plusargs("verbose"))
      $display("%s: start %0d floor %0d, %0d codes measured, answer %0d", name, st, fl, got_n, cf);
    repeat (2 * 64 * sp) @(negedge clk);
    check(cf == 4'(ans) && busy === 1'b0 && done === (ref_err == 0) && error === (ref_err != 0),
          {name, ": cf and done (or error) held"});
    if (failures >= 20) begin                           // enough shown: stop early
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $fatal(1, "korvane_trim_tb: stopped after %0d failed checks", failures);
    end
  endtask

  // every way of driving one case
  task automatic run_all(input int st, input int fl, input string name);
    for (int fp = 0; fp < 2; fp++)
      for (int d = 0; d <= 4; d += 2)
        run(st, fl, fp[0], d, (d == 2), $sformatf("%s pol%s +%0dcyc", name, fp ? "A" : "B", d));
    if (badper != 0 || flipper != 0) return;  // with random polarities too, a code may see no
    randpol = 1;                           // whole pair within its six groups
    run(st, fl, 1'b0, 0, 1'b0, {name, " random polarities"});
    randpol = 0;
  endtask

  task automatic set_linear(input int slope, input int zero_x10, input int bias);
    // itab[c] = slope x (zero - c) + bias, zero in tenths of a code: I falls as the code rises
    for (int c = 0; c < 16; c++) itab[c] = slope * (zero_x10 - 10 * c) / 10 + bias;
  endtask

  int ans_dummy;
  initial begin
    if ($test$plusargs("long")) sp = 212;  // the chip's spacing: 16 samples a cycle at 10 MHz
    for (int c = 0; c < 16; c++) itab[c] = 0;
    // reset, then the source starts
    repeat (3) @(negedge clk);
    check(cf === 4'd8 && busy === 1'b0 && done === 1'b0 && error === 1'b0, "reset values");
    rst_n = 1'b1;
    started = 1;
    repeat (5) @(negedge clk);

    // monotonic, down from 8 to the crossing between 4 and 5
    off = 900;
    set_linear(40, 47, 0);  run_all(8, 0, "down");
    // monotonic, up from 8 to the crossing between 12 and 13
    off = -1500;
    set_linear(55, 126, 0); run_all(8, 0, "up");
    soff = 0;               // samples in the same clock as chop_start
    set_linear(55, 31, 0);  run_all(8, 0, "down, samples on chop_start");
    soff = 4;
    // ties: I(6) = +20, I(7) = -20 -> 6 (down); I(5) = +15, I(6) = -15 -> 5 (up)
    off = 0;
    for (int c = 0; c < 16; c++) itab[c] = (c <= 6) ? 20 + 30 * (6 - c) : -20 - 30 * (c - 7);
    run_all(8, 0, "tie down");
    for (int c = 0; c < 16; c++) itab[c] = (c <= 5) ? 15 + 30 * (5 - c) : -15 - 30 * (c - 6);
    run_all(3, 0, "tie up");
    // I exactly zero at a code counts as I <= 0
    for (int c = 0; c < 16; c++) itab[c] = 25 * (7 - c);
    run_all(8, 0, "zero at 7");
    run_all(3, 0, "zero at 7 from below");
    // the floor: all I <= 0 stops at the floor; a start below the floor starts at the floor
    for (int c = 0; c < 16; c++) itab[c] = -100 - 10 * c;
    run_all(8, 3, "floor 3");
    run_all(2, 5, "start below floor 5");
    run_all(8, 0, "floor 0");
    run_all(8, 8, "floor at start");
    // the top end: I > 0 everywhere ends at 15
    for (int c = 0; c < 16; c++) itab[c] = 300 - 5 * c;
    run_all(8, 0, "top");
    run_all(15, 0, "top from 15");
    // full-scale samples one code short of the rails: no overflow of the sum
    off = 0;
    for (int c = 0; c < 16; c++) itab[c] = (c < 10) ? 31766 : -31766;
    run(8, 0, 1'b1, 0, 1'b0, "full scale up");
    run(12, 0, 1'b0, 2, 1'b0, "full scale down");
    // railed samples: the trim ends in error at the first code that has one
    for (int c = 0; c < 16; c++) itab[c] = (c < 10) ? 40000 : -40000;
    run(8, 0, 1'b1, 0, 1'b0, "railed up");
    run(12, 0, 1'b0, 2, 1'b0, "railed down");
    off = 31790;                             // the ripple's peak alone reaches the rail
    set_linear(40, 47, 0);
    run(8, 0, 1'b1, 0, 1'b0, "one railed sample a group");
    run(8, 11, 1'b0, 2, 1'b0, "one railed sample a group, floor 11");
    off = 0;                                 // the walk up meets a railed code after four
    for (int c = 0; c < 16; c++) itab[c] = (c < 7) ? 1000 - 100 * c : (c == 7) ? 40000 : -1000;
    run_all(3, 0, "railed code 7 in the walk");
    off = 32767;
    for (int c = 0; c < 16; c++) itab[c] = 33000;
    run(14, 0, 1'b1, 4, 1'b0, "rail");
    off = -32768;
    for (int c = 0; c < 16; c++) itab[c] = -33000;
    run(1, 0, 1'b0, 0, 1'b0, "negative rail");
    // a group with 63 or 65 samples is retaken: every third one leaves the answer and the sums
    // as they were; every second one (always of one polarity) ends the trim in error
    off = 900;
    set_linear(40, 47, 0);
    for (int lg = 0; lg < 2; lg++) begin
      badlong = lg[0];
      badper = 3;
      run_all(8, 0, lg ? "65 samples every third group" : "63 samples every third group");
      badper = 2;
      run(8, 0, 1'b1, 0, 1'b0, lg ? "65 samples every second group" : "63 samples every second group");
      run(3, 10, 1'b0, 2, 1'b0, lg ? "65 samples every second group, floor 10"
                                   : "63 samples every second group, floor 10");
    end
    badper = 0;
    // chop_pol turned over within every third group (retaken) or every second (error, cause 0)
    flipper = 3;
    run_all(8, 0, "chop_pol turned over in every third group");
    flipper = 2;
    run(8, 0, 1'b1, 2, 1'b0, "chop_pol turned over in every second group");
    flipper = 0;
    // a stale group after each settle group, replaced by the next, of its polarity
    stale = 1;
    run_all(8, 0, "a stale group replaced after each settle group");
    set_linear(55, 126, 0);
    run_all(8, 0, "a stale group replaced, walking up");
    stale = 0;
    // 2, 3, 4 and 5 groups with 63 samples after every settle group, on the longest walk
    for (int c = 0; c < 16; c++) itab[c] = 300 - 5 * c;
    for (int b = 2; b <= 5; b++) begin
      badafter = b;
      run(0, 0, b % 2, 2, 1'b0, $sformatf("%0d short groups after each settle group, 16 codes", b));
    end
    badafter = 0;
    // non-monotonic sequences: fixed hand cases, then 40 drawn with a fixed seed
    off = 200;
    for (int c = 0; c < 16; c++) itab[c] = 0;
    itab[8] = 10; itab[9] = -2; itab[10] = 5;
    run_all(8, 0, "non-monotonic up");
    itab[8] = -10; itab[7] = -20; itab[6] = 1; itab[5] = -30;
    run_all(8, 0, "non-monotonic down");
    for (int r = 0; r < 40; r++) begin
      int st, fl;
      for (int c = 0; c < 16; c++) itab[c] = int'($urandom(seed) % 401) - 200;
      seed = seed + 3;
      st = $urandom(seed) % 16;
      fl = $urandom(seed) % 16;
      off = int'($urandom(seed) % 4001) - 2000;
      run(st, fl, r % 2, 2 * (r % 3), (r % 5 == 0), $sformatf("random %0d", r));
      if (r % 4 == 0) begin                  // at random polarities; with a stale group too
        stale = (r % 8 == 0);
        randpol = 1;
        run(st, fl, 1'b0, 0, 1'b0, $sformatf("random %0d, random polarities", r));
        randpol = 0;
        stale = 0;
      end
    end
    // reset in the middle of a run: back to the reset values
    set_linear(40, 47, 0);
    start <= 1'b1;
    @(negedge clk);
    start <= 1'b0;
    repeat (100 * sp) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check(cf === 4'd8 && busy === 1'b0 && done === 1'b0 && error === 1'b0, "asynchronous reset mid-run");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (4 * 64 * sp) @(negedge clk);
    check(cf === 4'd8 && busy === 1'b0 && done === 1'b0 && error === 1'b0, "idle after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "korvane_trim_tb: %0d failed checks", failures);
    $finish;
  end
endmodule
