// korvane_trim_bench: the self-checking bench of the trim logic (rtl/korvane_trim.sv) around the
// channel model (Verilator --binary --timing; `make logic_bench`).
//
//   korvane_trim_bench +params=FILE[,FILE...] [+parts=50] [+seed0=1]
//
// The model's channel (korvane_channel_m) runs in time, one step every T0/STEPS, with 30 nA of
// quadrature alone at 27 C; the logic's cf drives its code. The model's clock source drives the
// logic: chop_pol, chop_start and the ADC strobe cross into the logic's 10 MHz clock through
// two-flop synchronisers (a toggle for each event, a one-clock strobe from its edge; chop_pol
// through the same two flops, so it is valid with chop_start); the ADC code is
// round((outi - vcm) / 20 uV) saturated to 16 bits, held from one sample to the next.
//
// For each corner's parameter file and each mismatch part (seed seed0 + k, korvane_pkg::
// draw_part), the model first measures every code in steady state, in zero time, on a second
// instance of the channel: the chopped sum of the quantised ADC codes of one group of each
// polarity, the logic's own I. The walk of korvane_pkg::trim_walk on those sums gives the
// expected code and the codes it measures, in order. Then the logic trims the part in time,
// twice, each trim from one of 24 scenarios (scenario s = 2 k + j for trim j of part k):
//   the trim starts in a group of polarity A or of B (s mod 2), 2 or 4 cycles of f0 after that
//   group's boundary ((s / 2) mod 2), and 0..3 clocks more ((s / 8 + s / 24) mod 4); from start
//   code 8 or another (0, 15, 3, 12 in turn) ((s / 4) mod 2); with floor 0, 1 or a high floor,
//   two codes above the code chosen without one ((s / 8) mod 3).
// The first trim of each part follows an asynchronous reset; the second starts from the first's
// done; every third scenario pulses start again while busy (it must be ignored), and every
// fifth asserts reset while busy, checks the reset outputs, and runs the trim again.
// Checks (each counted once):
//   reset     cf = 8, busy = 0, done = 0 while rst_n is low (asynchronous: before any clock)
//   busy      busy high the clock after start
//   code      the code on cf when done rises is the model's best code (the expected one)
//   walk      cf took the expected codes, in order (and the answer, if it is not the last)
//   floor     cf stayed within floor..15 while busy
//   behaviour never busy and done together; done stays high and cf unchanged until the next
//             start or reset; done within the bound (300 cycles of f0)
// Prints `failures = N` and `checks = M` (and a '#' line for each failure and for each part).
//
// Then, at each corner, the bad-input cases (design review R30, R31) on the nominal part, each a
// trim from start code 8 and floor 0 with one fault of the clock source or the ADC put in at
// the start, or 10 cycles of f0 into the trim where the case says so:
//   lost strobes     sample 10 dropped in every polarity-A group; in every polarity-B group;
//                    in every third group
//   extra strobes    one more strobe, 7 clocks after sample 10, in every group; in every third
//   railed samples   every sample at +32767; at -32768; sample 20 of every group at +32767; at
//                    -32768
//   dead chop_start  from the start; from 10 cycles in
//   stuck chop_pol   at 1 (A); at 0 (B)
//   chop_pol glitch  turned over for samples 32 to 39 of every group; of every third group
//   dead strobe      sample_valid dead from the start; from 10 cycles in
//   reset and start  reset 7.3 cycles into the trim (mid-group), start again 1.6 cycles later;
//                    a start 2.5 cycles into a group of polarity B
// A case is met when the trim ends as the inputs allow: with the model's best code where every
// group of one polarity is still whole in time (one fault in three groups, the two starts),
// else with error, its err_cause, cf = max(8, floor) and busy and done low, within its bound
// after the fault: 9 groups (36 cycles) for a lost group, 5 groups (20 cycles) for a railed
// sample, 10 cycles for a dead chop_start (the logic's watchdog: 32768 clocks, 9.65 cycles);
// the behaviour monitor must stay quiet through it. Prints `bad_failures = N` (cases not met)
// and `bad_cases = M`, with a '#' line for each case not met.
// Exits 0 once the checks ran, non-zero when a file, a plusarg or the model fails.
`timescale 1ns / 1ps
// A bench's idioms, not design faults: variables with an initial value that a process then
// drives, a monitor that keeps its books with blocking assignments, delays computed from the
// corner's f0, and reset driven both asynchronously and between clocks.
/* verilator lint_off PROCASSINIT */
/* verilator lint_off BLKSEQ */
/* verilator lint_off ZERODLY */
/* verilator lint_off SYNCASYNCNET */
module korvane_trim_bench;
  import korvane_pkg::*;

  localparam int STEPS = 480;              // 0.75 deg a step: every clock edge, group boundary
                                           // and sample instant on a step (korvane_clocks_m)
  localparam real CLK_NS = 100.0;          // the logic's clock: 10 MHz
  localparam real QUAD_A = 30e-9;          // production trim: 30 nA of quadrature alone
  localparam real TEMP_C = 27.0;
  localparam int SETTLE = STEPS * 915 / 3600;  // the reference measurement: a settle to the first
                                           // chopping boundary (91.5 deg),
  localparam int GROUP = 4 * STEPS;        // then a group of each polarity
  localparam int BOUND_CYCLES = 300;       // a trim finishes within this many cycles of f0
  localparam int TRIMS_PER_PART = 2;

  // ------------------------------------------------------------------------- the channel
  corner_t corner;             // set by the main process
  part_t part;
  int ref_code = 8;
  logic [3:0] cf;
  bit upd = 0;                 // toggled by the main process after a change of corner, part
                               // or ref_code

  // The model's inputs, copied when cf or upd changes. Verilator evaluates combinational logic
  // whenever the process that writes its inputs may have run: written by the main process
  // (a timed one), the channels' phasor blocks would be evaluated again at every event of the
  // bench; copied here, they follow these changes alone.
  corner_t corner_m;
  part_t part_m;
  int code_m, ref_code_m;
  always @(cf, upd) begin
    corner_m = corner;
    part_m = part;
    code_m = int'(cf);
    ref_code_m = ref_code;
  end

  cplx_t i_inp_t, outd_t;
  real rf_t;

  korvane_channel_m #(.STEPS(STEPS)) u_ch (
    .corner(corner_m), .part(part_m), .code(code_m), .temp_c(TEMP_C), .rate_a(0.0),
    .quad_a(QUAD_A), .swap_iq(1'b0), .adc_delay_s(ADC_DELAY_S), .i_inp(i_inp_t), .outd(outd_t),
    .rf_p_ohm(rf_t)
  );

  // the reference: the same part at any code, in steady state, in zero time
  cplx_t i_inp_r, outd_r;
  real rf_r;

  korvane_channel_m #(.STEPS(STEPS)) u_ref (
    .corner(corner_m), .part(part_m), .code(ref_code_m), .temp_c(TEMP_C), .rate_a(0.0),
    .quad_a(QUAD_A), .swap_iq(1'b0), .adc_delay_s(ADC_DELAY_S), .i_inp(i_inp_r), .outd(outd_r),
    .rf_p_ohm(rf_r)
  );

  task automatic update_model();
    upd = !upd;
    #1;
  endtask

  // --------------------------------------------------------------------------- the logic
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] start_code = 4'd8;
  logic [3:0] floor_code = 4'd0;
  logic chop_pol, chop_start, sample_valid;
  logic signed [15:0] sample;
  logic busy, done, error;
  logic [1:0] err_cause;

  korvane_trim dut (
    .clk, .rst_n, .start, .start_code, .floor_code, .chop_pol, .chop_start, .sample_valid,
    .sample, .cf, .busy, .done, .error, .err_cause
  );

  always #(CLK_NS / 2.0) clk = ~clk;

  // ---------------------------------------------- the clock source's events in model time
  bit running = 0;
  bit src_grp = 0;             // toggles at each group boundary of the clock source
  bit grp_toggle = 0;          // the same as the logic receives it
  bit pol_src = 0;             // the polarity of the group that runs
  bit adc_toggle = 0;          // toggles at each ADC sample instant the logic receives
  shortint adc_hold = 0;       // the last sample's code

  // the faults of the bad-input cases, none while zero (or -1)
  int f_drop_pol = -1;         // sample 10 dropped in every group of this polarity (1 = A)
  int f_drop_every = 0;        // sample 10 dropped in every f_drop_every-th group
  int f_extra_every = 0;       // a strobe added after sample 10 in every f_extra_every-th group
  int f_rail = 0;              // +1 / -1: every sample at +32767 / -32768; +2 / -2: sample 20
  bit f_dead_grp = 0;          // no group boundary reaches the logic
  int f_stuck_pol = -1;        // chop_pol stuck at this value
  bit f_dead_adc = 0;          // no ADC strobe reaches the logic
  int f_flip_every = 0;        // chop_pol turned over for samples 32..39 of every n-th group
  bit pol_fed = 0;             // the polarity the logic receives, with its glitch

  initial begin : model_time
    step_t st;
    static int g_index = 0;    // groups since the start of the run
    static int s_index = 0;    // samples of the group that runs
    static bit extra_due = 0;
    wait (running);
    u_ch.restart();
    forever begin
      st = u_ch.advance();     // the step from now to now + h; its sample, if any, at its end
      if (st.chop_start) begin
        pol_src = st.chop_pol;
        pol_fed = st.chop_pol;
        src_grp = !src_grp;
        if (!f_dead_grp) grp_toggle = !grp_toggle;
        g_index++;
        s_index = 0;
      end
      #(1e9 / (corner_m.f0_hz * STEPS));
      if (extra_due) begin     // one step (7 clocks) after sample 10: a second strobe
        adc_toggle = !adc_toggle;
        extra_due = 0;
      end
      if (st.adc_strobe) begin
        if (f_flip_every > 0 && g_index % f_flip_every == 0 && (s_index == 32 || s_index == 40))
          pol_fed = !pol_fed;
        adc_hold = f_rail == 1 ? 16'sh7fff : f_rail == -1 ? 16'sh8000
                 : (f_rail == 2 && s_index == 20) ? 16'sh7fff
                 : (f_rail == -2 && s_index == 20) ? 16'sh8000 : st.adc_code_i;
        if (!(f_dead_adc
              || (s_index == 10 && f_drop_pol == int'(st.chop_pol))
              || (s_index == 10 && f_drop_every > 0 && g_index % f_drop_every == 0)))
          adc_toggle = !adc_toggle;
        extra_due = s_index == 10 && f_extra_every > 0 && g_index % f_extra_every == 0
                    && !f_dead_adc;
        s_index++;
      end
    end
  end

  // --------------------------------------------- into the logic's clock: two-flop synchronisers
  logic [2:0] grp_sync = '0, adc_sync = '0;
  logic [1:0] pol_sync = '0;
  always_ff @(posedge clk) begin
    grp_sync <= {grp_sync[1:0], grp_toggle};
    adc_sync <= {adc_sync[1:0], adc_toggle};
    pol_sync <= {pol_sync[0], f_stuck_pol >= 0 ? f_stuck_pol[0] : pol_fed};
  end
  assign chop_start = grp_sync[2] ^ grp_sync[1];
  assign chop_pol = pol_sync[1];
  assign sample_valid = adc_sync[2] ^ adc_sync[1];
  assign sample = adc_hold;

  // -------------------------------------------------------------------------- bookkeeping
  int checks = 0;
  int failures = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("# FAIL %s", what);
    end
  endfunction

  // the behaviour monitor, every clock out of reset: busy and done never together; after done
  // rises in a trim, done high, busy low and cf unchanged until the next start or reset; cf
  // within the floor..15 while busy; the codes cf takes while busy, in order
  int violations = 0;          // since the beginning
  int violations_seen = 0;     // those that a check has reported
  string first_violation = "";
  bit in_trim = 0;             // from the trim's start until its done is handled
  bit held = 0;                // done has risen in this trim: cf must hold
  logic [3:0] held_cf = 0;
  logic [3:0] floor_now = 0;
  int floor_bad = 0;
  int seen[$];                 // the codes cf took while busy, in order
  logic done_q = 0;

  function automatic void violate(string what);
    if (violations == violations_seen) first_violation = what;
    violations++;
  endfunction

  always @(posedge clk) begin
    if (!rst_n) begin
      held = 0;
      done_q = 0;
    end else begin
      if (start) held = 0;
      if (busy && done) violate($sformatf("busy and done together at %0t ns", $time));
      if (held && (!done || busy || cf != held_cf))
        violate($sformatf("done %0b busy %0b cf %0d after done with cf %0d and no start, at %0t ns",
                          done, busy, cf, held_cf, $time));
      if (in_trim && busy) begin
        if (cf < floor_now) floor_bad++;
        if (seen.size() == 0 || int'(cf) != seen[$]) seen.push_back(int'(cf));
      end
      if (in_trim && done && !done_q) begin
        held = 1;
        held_cf = cf;
      end
      done_q = done;
    end
  end

  function automatic void behaviour_check(string what);
    check(violations == violations_seen, {what, ": ", first_violation});
    violations_seen = violations;
  endfunction

  // ------------------------------------------------------------- the model's expected walk

  // the logic's I of every code: one group of each polarity of quantised ADC codes, A less B
  task automatic reference_sums(output real s[CODE_MAX + 1]);
    step_t st;
    for (int c = 0; c <= CODE_MAX; c++) begin
      longint sum_a = 0, sum_b = 0;
      int na = 0, nb = 0;
      ref_code = c;
      update_model();          // the reference's phasor blocks follow the code
      u_ref.restart();
      for (int n = 0; n < SETTLE + 2 * GROUP; n++) begin
        st = u_ref.advance();
        if (n >= SETTLE && st.adc_strobe) begin
          if (st.chop_pol) begin
            sum_a += longint'(st.adc_code_i);
            na++;
          end else begin
            sum_b += longint'(st.adc_code_i);
            nb++;
          end
        end
      end
      if (na != 64 || nb != 64) fail($sformatf("reference: %0d and %0d samples, not 64", na, nb));
      s[c] = real'(sum_a - sum_b);
    end
  endtask

  // the walk on those sums: its answer and the codes it measures, in order
  function automatic int expected_walk(real s[CODE_MAX + 1], int start_c, int floor_c,
                                       output int path[$]);
    bit known[CODE_MAX + 1];
    int w;
    path = {};
    for (int c = 0; c <= CODE_MAX; c++) known[c] = 0;
    forever begin
      w = trim_walk(s, known, start_c, floor_c);
      if (w >= 0) return w;
      path.push_back(-1 - w);
      known[-1 - w] = 1;
    end
  endfunction

  function automatic bit same_path(int a[$], int b[$]);
    if (a.size() != b.size()) return 0;
    foreach (a[k]) if (a[k] != b[k]) return 0;
    return 1;
  endfunction

  function automatic string path_text(int path[$]);
    string t = "";
    foreach (path[k]) t = {t, $sformatf(" %0d", path[k])};
    return t;
  endfunction

  // ------------------------------------------------------------------------------ a trim

  localparam int OTHER_START[4] = '{0, 15, 3, 12};

  task automatic reset_logic(string where);
    // asserted between two clock edges, checked before any edge
    behaviour_check({where, " (before reset)"});
    @(posedge clk);
    #(CLK_NS * 0.37);
    rst_n = 1'b0;
    #1;
    check(cf == 4'd8 && busy == 1'b0 && done == 1'b0,
          $sformatf("%s: reset gives cf %0d busy %0b done %0b, not 8 0 0", where, cf, busy, done));
    in_trim = 0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic pulse_start(logic [3:0] sc, logic [3:0] fc);
    @(negedge clk);
    start_code = sc;
    floor_code = fc;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic run_trim(int s, real sums[CODE_MAX + 1], string tag);
    bit pol_a = (s % 2) == 0;
    int lead = ((s / 2) % 2 == 0) ? 2 : 4;
    int jitter = (s / 8 + s / 24) % 4;
    int start_c = ((s / 4) % 2 == 0) ? 8 : OTHER_START[(s / 24) % 4];
    int floor_kind = (s / 8) % 3;
    int floor_c, want, unfloored;
    int path[$], path_unf[$], exp_seen[$];
    bit extra_start = (s % 3) == 2;
    bit reset_mid = (s % 5) == 4;
    real t0_ns = 1e9 / corner.f0_hz;
    real waited;
    string what;
    unfloored = expected_walk(sums, start_c, 0, path_unf);
    floor_c = floor_kind == 0 ? 0 : floor_kind == 1 ? 1
            : (unfloored + 2 > CODE_MAX ? CODE_MAX : unfloored + 2);
    want = expected_walk(sums, start_c, floor_c, path);
    exp_seen = path;
    if (exp_seen[$] != want) exp_seen.push_back(want);
    what = $sformatf("%s scenario %0d (start in %s + %0d cycles + %0d clocks, start code %0d, %s",
                     tag, s, pol_a ? "A" : "B", lead, jitter, start_c,
                     $sformatf("floor %0d)", floor_c));
    for (int attempt = 0; attempt < 2; attempt++) begin
      // a group of the wanted polarity opens (at the clock source); the start comes lead cycles
      // (and jitter clocks) later
      do @(src_grp); while (pol_src != pol_a);
      #(t0_ns * lead + CLK_NS * jitter);
      behaviour_check({what, " (before start)"});
      seen = {};
      floor_bad = 0;
      floor_now = floor_c[3:0];
      in_trim = 1;
      pulse_start(start_c[3:0], floor_c[3:0]);
      check(busy == 1'b1, {what, ": busy not high the clock after start"});
      waited = 0.0;
      while (!done && waited < BOUND_CYCLES) begin
        #(t0_ns / 4.0);
        waited += 0.25;
        if (extra_start && waited == 5.0) pulse_start(4'd15 - start_c[3:0], 4'd0);
        // reset mid-trim 6 cycles in: the shortest trim (one measurement, the floor reached
        // at once) lasts the wait for a group start, a settle group and two groups, at least
        // 12 cycles less the resynchronisation's clocks, so 6 cycles in it is always busy
        if (reset_mid && attempt == 0 && waited == 6.0) break;
      end
      if (reset_mid && attempt == 0) begin
        // reset while busy: the outputs go to their reset values, then the trim runs again
        check(busy == 1'b1, {what, ": not busy 6 cycles into the trim"});
        reset_logic({what, " (mid-trim)"});
        continue;
      end
      if (!done) begin
        in_trim = 0;
        check(0, $sformatf("%s: no done within %0d cycles of f0", what, BOUND_CYCLES));
        return;
      end
      @(posedge clk);
      #1;
      in_trim = 0;
      if (int'(cf) != seen[$]) seen.push_back(int'(cf));
      check(int'(cf) == want, $sformatf("%s: code %0d, the model's best is %0d (walk%s)", what,
                                        cf, want, path_text(path)));
      check(same_path(seen, exp_seen), $sformatf("%s: cf took%s, expected%s", what, path_text(seen),
                                        path_text(exp_seen)));
      check(floor_bad == 0, $sformatf("%s: cf below the floor %0d on %0d clocks", what, floor_c,
                                      floor_bad));
      // done and cf hold through the next cycle of f0
      #(t0_ns);
      behaviour_check(what);
      break;
    end
  endtask

  // ---------------------------------------------------------------------- bad-input cases

  localparam int BAD_CASES = 19;
  localparam real WD_CYCLES_MAX = 10.0;      // 32768 clocks of the watchdog and the resync
  localparam real GROUP_CYCLES = 4.0;
  int bad_failures = 0;
  int bad_cases = 0;

  task automatic quiet_reset();
    @(posedge clk);
    #(CLK_NS * 0.37);
    rst_n = 1'b0;
    in_trim = 0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    violations_seen = violations;
  endtask

  task automatic clear_faults();
    f_drop_pol = -1;
    f_drop_every = 0;
    f_extra_every = 0;
    f_rail = 0;
    f_dead_grp = 0;
    f_stuck_pol = -1;
    f_dead_adc = 0;
    f_flip_every = 0;
  endtask

  // the fault of case b, put in now
  task automatic set_fault(int b);
    case (b)
      0: f_drop_pol = 1;
      1: f_drop_pol = 0;
      2: f_drop_every = 3;
      3: f_extra_every = 1;
      4: f_extra_every = 3;
      5: f_rail = 1;
      6: f_rail = -1;
      7: f_rail = 2;
      8: f_rail = -2;
      9, 10: f_dead_grp = 1;
      11: f_stuck_pol = 1;
      12: f_stuck_pol = 0;
      13, 14: f_dead_adc = 1;
      17: f_flip_every = 1;
      18: f_flip_every = 3;
      default: ;               // 15, 16: no fault of the source
    endcase
  endtask

  task automatic run_bad(int b, real sums[CODE_MAX + 1]);
    localparam string NAMES[BAD_CASES] = '{
      "sample 10 lost in every polarity-A group", "sample 10 lost in every polarity-B group",
      "sample 10 lost in every third group", "a strobe added in every group",
      "a strobe added in every third group", "every sample railed at +32767",
      "every sample railed at -32768", "sample 20 of every group railed at +32767",
      "sample 20 of every group railed at -32768", "chop_start dead from the start",
      "chop_start dead from 10 cycles in", "chop_pol stuck at 1 (A)", "chop_pol stuck at 0 (B)",
      "sample_valid dead from the start", "sample_valid dead from 10 cycles in",
      "reset 7.3 cycles into the trim, start again 1.6 cycles later",
      "start 2.5 cycles into a group of polarity B",
      "chop_pol turned over for samples 32 to 39 of every group",
      "chop_pol turned over for samples 32 to 39 of every third group"};
    // the expected end: -1 the model's best code, else the error cause; its bound in cycles
    localparam int WANT_ERR[BAD_CASES] = '{0, 0, -1, 0, -1, 1, 1, 1, 1, 2, 2, 0, 0, 0, 0, -1, -1,
                                           0, -1};
    real t0_ns = 1e9 / corner.f0_hz;
    bit mid = (b == 10 || b == 14);
    int want_err = WANT_ERR[b];
    real bound = want_err < 0 ? real'(BOUND_CYCLES) : want_err == 0 ? 9 * GROUP_CYCLES
               : want_err == 1 ? 5 * GROUP_CYCLES : WD_CYCLES_MAX;
    int path[$];
    int want = expected_walk(sums, 8, 0, path);
    real t_fault, waited;
    string why = "";
    // the trim starts 1.5 cycles into a group of polarity A (2.5 into one of B for case 16)
    do @(src_grp); while (pol_src != (b != 16));
    #(t0_ns * (b == 16 ? 2.5 : 1.5));
    violations_seen = violations;
    if (!mid) set_fault(b);
    pulse_start(4'd8, 4'd0);
    t_fault = $realtime;
    if (mid) begin
      #(t0_ns * 10.0);
      if (!busy) why = "not busy 10 cycles in, the fault came too late; ";
      set_fault(b);
      t_fault = $realtime;
    end
    if (b == 15) begin
      #(t0_ns * 7.3);
      if (!busy) why = "not busy 7.3 cycles in; ";
      rst_n = 1'b0;
      #(CLK_NS * 3.5);
      if (!(cf == 4'd8 && !busy && !done && !error)) why = {why, "reset values wrong; "};
      rst_n = 1'b1;
      #(t0_ns * 1.6);
      pulse_start(4'd8, 4'd0);
      t_fault = $realtime;
    end
    waited = 0.0;
    while (!(done || error) && waited <= bound + 1.0) begin
      #(t0_ns / 16.0);
      waited += 1.0 / 16.0;
    end
    clear_faults();
    #1;
    if (!(done || error)) why = {why, $sformatf("no end within %0.1f cycles", waited)};
    else if (waited > bound) why = {why, $sformatf("ended %0.2f cycles after the fault, bound %0.1f",
                                                    waited, bound)};
    if (want_err < 0 && (done || error) && !(done && !error && !busy && int'(cf) == want))
      why = {why, $sformatf("done %0b error %0b cause %0d cf %0d, the model's best code %0d", done,
                            error, err_cause, cf, want)};
    if (want_err >= 0 && (done || error)
        && !(error && !done && !busy && int'(err_cause) == want_err && cf == 4'd8))
      why = {why, $sformatf("done %0b error %0b cause %0d cf %0d, expected error cause %0d, cf 8",
                            done, error, err_cause, cf, want_err)};
    if (violations != violations_seen) why = {why, "behaviour: ", first_violation};
    bad_cases++;
    $display("# bad input, %s: %s: %s after %0.2f cycles of f0 (bound %0.1f)", corner.corner,
             NAMES[b], done ? $sformatf("done, code %0d", cf)
             : error ? $sformatf("error, cause %0d, cf %0d", err_cause, cf) : "no end",
             waited, bound);
    if (why != "") begin
      bad_failures++;
      $display("# BAD-INPUT FAIL %s: %s: %s", corner.corner, NAMES[b], why);
    end
    quiet_reset();
  endtask

  // ------------------------------------------------------------------------------- main


  initial begin : main
    automatic string list = plus("params");
    automatic string p_parts = plus("parts");
    automatic string p_seed0 = plus("seed0");
    automatic int parts = 50;
    automatic int seed0 = 1;
    automatic int from = 0;
    string files[$];
    string err;
    real sums[CODE_MAX + 1];
    if (list == "") fail("+params=FILE[,FILE...] is missing");
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list.getc(i) == ",") begin
        if (i == from) fail({"+params=", list, ": an empty file name"});
        files.push_back(list.substr(from, i - 1));
        from = i + 1;
      end
    if (p_parts != "") begin
      if (!parse_int(p_parts, parts) || parts < 1) fail({"+parts=", p_parts, ": not a count"});
    end
    if (p_seed0 != "") begin
      if (!parse_int(p_seed0, seed0)) fail({"+seed0=", p_seed0, ": not a seed"});
    end
    // every file is read before the first trim: a missing or bad one fails at once
    foreach (files[f]) if (!read_params(files[f], corner, err)) fail(err);
    part = nominal_part();
    foreach (files[f]) begin
      void'(read_params(files[f], corner, err));
      update_model();
      $display("# corner %s (%s): %0d parts, seeds %0d..%0d", corner.corner, files[f], parts, seed0,
               seed0 + parts - 1);
      for (int k = 0; k < parts; k++) begin
        int path[$];
        int best;
        part = draw_part(longint'(seed0) + longint'(k));
        update_model();
        reference_sums(sums);
        best = expected_walk(sums, 8, corner.code_floor, path);
        $display("# part %0d: the model's code %0d from 8 with floor %0d (walk%s; I at it %0d)",
                 seed0 + k, best, corner.code_floor, path_text(path), longint'(sums[best]));
        if (!running) begin
          running = 1;
          #1;
        end
        for (int j = 0; j < TRIMS_PER_PART; j++) begin
          if (j == 0) reset_logic($sformatf("%s part %0d", corner.corner, seed0 + k));
          run_trim(TRIMS_PER_PART * k + j, sums,
                   $sformatf("%s part %0d", corner.corner, seed0 + k));
        end
      end
      part = nominal_part();
      update_model();
      reference_sums(sums);
      behaviour_check($sformatf("%s before the bad-input cases", corner.corner));
      quiet_reset();
      for (int b = 0; b < BAD_CASES; b++) run_bad(b, sums);
    end
    behaviour_check("end of the run");
    $display("# %.3f s of the chip's time simulated", $realtime * 1e-9);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("bad_failures = %0d", bad_failures);
    $display("bad_cases = %0d", bad_cases);
    quit(0);
  end
endmodule
