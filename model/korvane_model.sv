// korvane_model: the program around the channel model (korvane_channel_m). It reads one corner's
// parameter file and runs the task that the plusargs choose, printing one 'name = value' line a
// figure (and '#' comment lines, nothing else); any error goes to stderr with a non-zero exit.
//
//   +params=FILE   the corner's parameter file (korvane_pkg::read_params), always needed
//   +task=measure  +code=N +temp=T +rate_na=R +quad_na=Q [+seed=S]
//                  i_mv, q_mv (continuous chopped means), i_adc_mv, q_adc_mv (the ADC samples),
//                  phase_err_deg (a run with quadrature alone: Q, or 30 nA if Q is 0), lag_deg
//                  (the chain's lag of outd behind the inp current, from the phasors), rf_p_ohm
//   +task=trim     [+seed=S] [+start=8]  production trim at 27 C with 30 nA of quadrature alone
//                  (the walk of korvane_pkg::trim_walk on the ADC samples' I, never below the
//                  corner's code_floor): code; the phase error at the chosen code at 27, -40 and
//                  85 C (phase_err_deg, phase_err_m40_deg, phase_err_85_deg) and drift_abs_deg,
//                  the larger change from 27 C; quad_reject_db, 20 log10(|Q| / |I|) of the ADC
//                  samples, the worst over -40..85 C in 5 C steps, and quad_reject_temp_c;
//                  code_needed (where the continuous phase error at 27 C crosses 0, interpolated
//                  between codes, extrapolated beyond the ends), spare_lo, spare_hi
//   +task=sweep    [+seed=S] [+start=8]  the trim, then one '#' line per temperature and the
//                  worst phase error over temperature, the drift and the rejection
//   +task=mc       [+parts=1000] [+seed0=1] [+start=8]  the trim of each mismatch part, part k
//                  with seed seed0 + k: the spread of the chosen code (code_hist_NN a code), of
//                  the phase error at 27 C and at -40 and 85 C, of the drift, of code_needed, and
//                  the least spare at each end
//   +fault=clk_swap  planted fault (tests only): the Q clock drives the I demodulator
// Without +seed the part is the nominal one (no mismatch).
//
// A measurement is benches/korvane_meas.py's on a transistor record: from steady state, a
// settle to the first chopping boundary (91.5 deg), four cycles of one polarity, four of the
// other (the clock source's groups); I and Q are half the difference of the two polarities' means, as continuous means
// (the exact integral of each demodulator output over whole cycles) and as the ADC samples'
// means (64 a polarity). Phase error = -atan2(I, Q) from the continuous means with quadrature
// alone: the chain's lag less 1.5 deg.
module korvane_model;
  import korvane_pkg::*;

  localparam int STEPS = 1920;            // 0.1875 deg a step
  localparam int SETTLE = STEPS * 915 / 3600;  // settle to the first chopping boundary (91.5 deg)
  localparam int GROUP = 4 * STEPS;       // four whole cycles a polarity
  localparam int ADC_PER_GROUP = 64;
  localparam real TRIM_TEMP_C = 27.0;
  localparam real TRIM_QUAD_A = 30e-9;    // production trim: 30 nA of quadrature alone
  localparam int NTEMP = 26;              // -40 .. 85 C in 5 C steps

  corner_t corner;
  part_t part;
  int code = 8;
  real temp_c = 27.0;
  real rate_a = 0.0;
  real quad_a = 0.0;
  bit swap_iq = 0;
  real adc_delay_s = ADC_DELAY_S;    // +adc_delay_ns: 0 for an ideal chain (tests)
  cplx_t i_inp, outd;
  real rf_p_ohm;

  korvane_channel_m #(.STEPS(STEPS)) u_ch (
    .corner, .part, .code, .temp_c, .rate_a, .quad_a, .swap_iq, .adc_delay_s, .i_inp, .outd,
    .rf_p_ohm
  );

  typedef struct {
    real i_v;                    // continuous chopped means of outi - vcm, outq - vcm
    real q_v;
    real i_adc_v;                // the same from the ADC samples
    real q_adc_v;
  } meas_t;

  typedef struct {
    int code;                    // chosen by the walk
    bit walked[CODE_MAX + 1];    // the codes the walk read
    bit known[CODE_MAX + 1];     // the codes measured at 27 C (the walk's and code_needed's)
    real i_adc_27[CODE_MAX + 1]; // ADC-sample I at 27 C of each known code
    real pe_27[CODE_MAX + 1];    // phase error at 27 C of each known code
    real pe_trim_27;             // at the chosen code: 27 C, -40 C, 85 C
    real pe_m40;
    real pe_85;
    real drift;                  // the larger change from 27 C to either end
    real code_needed;            // where the phase error at 27 C crosses 0
    real pe_t[NTEMP];            // at the chosen code, -40 .. 85 C in 5 C steps
    real reject_t[NTEMP];        // quadrature rejection into I (dB), the same temperatures
    real reject_worst;
    real reject_worst_temp;
  } trim_t;

  // ------------------------------------------------------------------------ measurement
  // The time loop runs in one process (run_engine), which measure() starts and waits for.

  event go, done;
  meas_t result;

  always @(go) begin : run_engine
    step_t st;
    bit pol[2];
    real area_i[2], area_q[2], adc_i[2], adc_q[2];
    int nsamp[2];
    real sgn, t_win;
    for (int w = 0; w < 2; w++) begin
      area_i[w] = 0.0;
      area_q[w] = 0.0;
      adc_i[w] = 0.0;
      adc_q[w] = 0.0;
      nsamp[w] = 0;
      pol[w] = 0;
    end
    u_ch.restart();
    for (int n = 0; n < SETTLE + 2 * GROUP; n++) begin
      int w;
      st = u_ch.advance();
      if (n < SETTLE) continue;
      w = (n - SETTLE) / GROUP;      // window 0 or 1, four whole cycles each
      if ((n - SETTLE) % GROUP == 0) pol[w] = st.chop_pol;
      else if (st.chop_pol != pol[w]) fail("a measurement window spans two chopping polarities");
      area_i[w] += st.area_i_vs;
      area_q[w] += st.area_q_vs;
      if (st.adc_strobe) begin
        adc_i[w] += st.adc_i_v;
        adc_q[w] += st.adc_q_v;
        nsamp[w]++;
      end
    end
    if (nsamp[0] != ADC_PER_GROUP || nsamp[1] != ADC_PER_GROUP)
      fail($sformatf("%0d and %0d ADC samples in the windows of four cycles, not %0d", nsamp[0],
                     nsamp[1], ADC_PER_GROUP));
    if (pol[0] == pol[1]) fail("the two measurement windows have the same chopping polarity");
    sgn = pol[0] ? 1.0 : -1.0;       // (mean A - mean B) / 2, whichever came first
    t_win = 4.0 / corner.f0_hz;
    result.i_v = sgn * (area_i[0] - area_i[1]) / t_win / 2.0;
    result.q_v = sgn * (area_q[0] - area_q[1]) / t_win / 2.0;
    result.i_adc_v = sgn * (adc_i[0] - adc_i[1]) / ADC_PER_GROUP / 2.0;
    result.q_adc_v = sgn * (adc_q[0] - adc_q[1]) / ADC_PER_GROUP / 2.0;
    ->done;
  end

  // One chopped measurement at code c, temperature t, sensor amplitudes rate and quad (A).
  task automatic measure(input int c, input real t, input real rate, input real quad,
                         output meas_t m);
    code = c;
    temp_c = t;
    rate_a = rate;
    quad_a = quad;
    #1;                          // the phasor blocks follow the new inputs
    ->go;
    @(done);
    m = result;
  endtask

  function automatic real phase_err_deg(real i, real q);
    /* verilator no_inline_task */
    if (i == 0.0 && q == 0.0) fail("I and Q are both zero: no phase");
    return -$atan2(i, q) * 180.0 / PI;
  endfunction

  // quadrature rejection into I (dB); 999 for an I of exactly 0
  function automatic real reject_db(real i, real q);
    /* verilator no_inline_task */
    if (i == 0.0) return 999.0;
    return 20.0 * $log10(fabs(q) / fabs(i));
  endfunction

  // ------------------------------------------------------------------------------ trim

  // code c measured at 27 C with quadrature alone (once)
  task automatic at_27(inout trim_t r, input int c);
    meas_t m;
    if (r.known[c]) return;
    measure(c, TRIM_TEMP_C, 0.0, TRIM_QUAD_A, m);
    r.i_adc_27[c] = m.i_adc_v;
    r.pe_27[c] = phase_err_deg(m.i_v, m.q_v);
    r.known[c] = 1;
    if ((c > 0 && r.known[c - 1] && !(r.pe_27[c] > r.pe_27[c - 1]))
        || (c < CODE_MAX && r.known[c + 1] && !(r.pe_27[c + 1] > r.pe_27[c])))
      fail($sformatf("the phase error at 27 C does not rise with the code at code %0d", c));
  endtask

  // The production trim at 27 C, code_needed, then the phase error at the chosen code at -40
  // and 85 C, or over the whole sweep (and the quadrature rejection) when sweep is set.
  task automatic trim_part(input int start, input bit sweep, output trim_t r);
    meas_t m;
    int c, w;
    for (int k = 0; k <= CODE_MAX; k++) r.known[k] = 0;
    forever begin
      w = trim_walk(r.i_adc_27, r.known, start, corner.code_floor);
      if (w >= 0) break;
      at_27(r, -1 - w);
    end
    r.code = w;
    r.walked = r.known;
    r.pe_trim_27 = r.pe_27[r.code];
    // code_needed: the two codes around the phase error's zero at 27 C, or the two end codes
    c = r.code;
    if (r.pe_27[c] < 0.0) begin
      while (c < CODE_MAX && r.pe_27[c] < 0.0) begin
        c++;
        at_27(r, c);
      end
      c = c - 1;
    end else begin
      while (c > 0 && r.pe_27[c] >= 0.0) begin
        c--;
        at_27(r, c);
      end
    end
    at_27(r, c);
    at_27(r, c + 1);
    r.code_needed = c + (0.0 - r.pe_27[c]) / (r.pe_27[c + 1] - r.pe_27[c]);
    // temperature
    r.reject_worst = 1e9;
    r.reject_worst_temp = 0.0;
    for (int k = 0; k < NTEMP; k++) begin
      real t = -40.0 + 5.0 * k;
      if (!sweep && k != 0 && k != NTEMP - 1) continue;
      measure(r.code, t, 0.0, TRIM_QUAD_A, m);
      r.pe_t[k] = phase_err_deg(m.i_v, m.q_v);
      r.reject_t[k] = reject_db(m.i_adc_v, m.q_adc_v);
      if (r.reject_t[k] < r.reject_worst) begin
        r.reject_worst = r.reject_t[k];
        r.reject_worst_temp = t;
      end
    end
    r.pe_m40 = r.pe_t[0];
    r.pe_85 = r.pe_t[NTEMP - 1];
    r.drift = fabs(r.pe_m40 - r.pe_trim_27);
    if (fabs(r.pe_85 - r.pe_trim_27) > r.drift) r.drift = fabs(r.pe_85 - r.pe_trim_27);
  endtask

  function automatic string walk_text(trim_t r);
    string s = "";
    for (int c = 0; c <= CODE_MAX; c++)
      if (r.walked[c]) s = {s, $sformatf(" %0d (%.4g mV)", c, 1e3 * r.i_adc_27[c])};
    return s;
  endfunction

  // ---------------------------------------------------------------------------- output

  function automatic void fig(string name, real v);
    /* verilator no_inline_task */
    $display("%s = %.9g", name, v);
  endfunction

  function automatic void fig_int(string name, int v);
    /* verilator no_inline_task */
    $display("%s = %0d", name, v);
  endfunction

  // ------------------------------------------------------------------------- plusargs
  // (plus() is korvane_pkg's)

  function automatic int arg_int(string name, int dflt, int lo, int hi);
    /* verilator no_inline_task */
    string text = plus(name);
    int v;
    if (text == "") return dflt;
    if (!parse_int(text, v) || v < lo || v > hi)
      fail($sformatf("+%s=%s: not an integer %0d..%0d", name, text, lo, hi));
    return v;
  endfunction

  function automatic real arg_real(string name, real dflt, real lo, real hi);
    /* verilator no_inline_task */
    string text = plus(name);
    real v;
    if (text == "") return dflt;
    if (!parse_real(text, v) || v < lo || v > hi)
      fail($sformatf("+%s=%s: not a number %g..%g", name, text, lo, hi));
    return v;
  endfunction

  // -------------------------------------------------------------------------------- tasks

  task automatic run_measure(int seed_given);
    meas_t m;
    int c = arg_int("code", 8, 0, CODE_MAX);
    real t = arg_real("temp", 27.0, -55.0, 150.0);
    real rate = 1e-9 * arg_real("rate_na", 0.0, -1e4, 1e4);
    real quad = 1e-9 * arg_real("quad_na", 0.0, -1e4, 1e4);
    string which = "nominal part";
    if (seed_given >= 0) which = $sformatf("mismatch seed %0d", seed_given);
    $display("# korvane_model measure: corner %s, %s, code %0d, %g C, rate %g nA, quadrature %g nA",
             corner.corner, which, c, t, 1e9 * rate, 1e9 * quad);
    measure(c, t, rate, quad, m);
    fig("i_mv", 1e3 * m.i_v);
    fig("q_mv", 1e3 * m.q_v);
    fig("i_adc_mv", 1e3 * m.i_adc_v);
    fig("q_adc_mv", 1e3 * m.q_adc_v);
    measure(c, t, 0.0, quad != 0.0 ? quad : TRIM_QUAD_A, m);
    fig("phase_err_deg", phase_err_deg(m.i_v, m.q_v));
    // the chain's lag from the phasors: outd against the inp current
    rate_a = 1e-9;
    quad_a = 0.0;
    #1;
    fig("lag_deg", -c_arg_deg(c_div(outd, i_inp)));
    fig("rf_p_ohm", rf_p_ohm);
  endtask

  task automatic print_trim(trim_t r, int start);
    $display("# walk from code %0d (floor %0d), I from the ADC samples at 27 C:%s", start,
             corner.code_floor, walk_text(r));
    fig_int("code", r.code);
    fig("phase_err_deg", r.pe_trim_27);
    fig("phase_err_m40_deg", r.pe_m40);
    fig("phase_err_85_deg", r.pe_85);
    fig("drift_abs_deg", r.drift);
    fig("quad_reject_db", r.reject_worst);
    fig("quad_reject_temp_c", r.reject_worst_temp);
    fig("code_needed", r.code_needed);
    fig("spare_lo", r.code_needed);
    fig("spare_hi", CODE_MAX - r.code_needed);
  endtask

  task automatic run_trim(int seed_given, int start, bit sweep);
    trim_t r;
    string which = "nominal part";
    if (seed_given >= 0) which = $sformatf("mismatch seed %0d", seed_given);
    if (sweep) $display("# korvane_model sweep: corner %s, %s", corner.corner, which);
    else $display("# korvane_model trim: corner %s, %s", corner.corner, which);
    trim_part(start, 1, r);
    if (sweep) begin
      real worst = 0.0, worst_t = 0.0;
      $display("# temp_c  phase_err_deg  quad_reject_db  (code %0d, trimmed at 27 C)", r.code);
      for (int k = 0; k < NTEMP; k++) begin
        $display("# %6.1f  %13.5f  %14.2f", -40.0 + 5.0 * k, r.pe_t[k], r.reject_t[k]);
        if (fabs(r.pe_t[k]) > fabs(worst)) begin
          worst = r.pe_t[k];
          worst_t = -40.0 + 5.0 * k;
        end
      end
      fig_int("code", r.code);
      fig("phase_err_deg", r.pe_trim_27);
      fig("phase_err_worst_deg", worst);
      fig("phase_err_worst_temp_c", worst_t);
      fig("drift_abs_deg", r.drift);
      fig("quad_reject_db", r.reject_worst);
      fig("quad_reject_temp_c", r.reject_worst_temp);
    end else begin
      print_trim(r, start);
    end
  endtask

  // running statistics of one figure over the parts
  typedef struct {
    real lo;
    real hi;
    real sum;
    real sum2;
    int n;
  } stat_t;

  function automatic void stat_add(inout stat_t s, input real v);
    /* verilator no_inline_task */
    if (s.n == 0 || v < s.lo) s.lo = v;
    if (s.n == 0 || v > s.hi) s.hi = v;
    s.sum += v;
    s.sum2 += v * v;
    s.n++;
  endfunction

  function automatic void stat_print(string name, string unit, stat_t s);
    /* verilator no_inline_task */
    real mean = s.sum / s.n;
    real var_ = s.sum2 / s.n - mean * mean;
    fig({name, "_min", unit}, s.lo);
    fig({name, "_max", unit}, s.hi);
    fig({name, "_mean", unit}, mean);
    fig({name, "_sd", unit}, $sqrt(var_ > 0.0 ? var_ * s.n / (s.n - 1 > 0 ? s.n - 1 : 1) : 0.0));
  endfunction

  task automatic run_mc(int parts, int seed0, int start);
    trim_t r;
    int hist[CODE_MAX + 1];
    stat_t s_code, s_pe27, s_pem40, s_pe85, s_drift, s_need;
    real worst_pe = 0.0;
    s_code = '{0.0, 0.0, 0.0, 0.0, 0};
    s_pe27 = s_code;
    s_pem40 = s_code;
    s_pe85 = s_code;
    s_drift = s_code;
    s_need = s_code;
    for (int c = 0; c <= CODE_MAX; c++) hist[c] = 0;
    $display("# korvane_model mc: corner %s, %0d parts, seeds %0d..%0d, walk from code %0d",
             corner.corner, parts, seed0, seed0 + parts - 1, start);
    for (int k = 0; k < parts; k++) begin
      part = draw_part(longint'(seed0) + longint'(k));
      trim_part(start, 0, r);
      hist[r.code]++;
      stat_add(s_code, r.code);
      stat_add(s_pe27, r.pe_trim_27);
      stat_add(s_pem40, r.pe_m40);
      stat_add(s_pe85, r.pe_85);
      stat_add(s_drift, r.drift);
      stat_add(s_need, r.code_needed);
      if (fabs(r.pe_trim_27) > worst_pe) worst_pe = fabs(r.pe_trim_27);
      if (fabs(r.pe_m40) > worst_pe) worst_pe = fabs(r.pe_m40);
      if (fabs(r.pe_85) > worst_pe) worst_pe = fabs(r.pe_85);
    end
    fig_int("parts", parts);
    fig_int("code_min", int'(s_code.lo));
    fig_int("code_max", int'(s_code.hi));
    fig("code_mean", s_code.sum / s_code.n);
    for (int c = 0; c <= CODE_MAX; c++) fig_int($sformatf("code_hist_%02d", c), hist[c]);
    stat_print("phase_err", "_deg", s_pe27);
    stat_print("phase_err_m40", "_deg", s_pem40);
    stat_print("phase_err_85", "_deg", s_pe85);
    fig("phase_err_abs_worst_deg", worst_pe);
    fig("drift_abs_max_deg", s_drift.hi);
    fig("drift_abs_mean_deg", s_drift.sum / s_drift.n);
    stat_print("code_needed", "", s_need);
    fig("spare_lo_min", s_need.lo);
    fig("spare_hi_min", CODE_MAX - s_need.hi);
  endtask

  // ------------------------------------------------------------------------------- main

  initial begin
    automatic string path = plus("params");
    automatic string task_name = plus("task");
    automatic string fault = plus("fault");
    automatic int seed_given = -1;
    string err;
    int start;
    if (path == "") fail("+params=FILE is missing");
    if (!read_params(path, corner, err)) fail(err);
    part = nominal_part();
    adc_delay_s = 1e-9 * arg_real("adc_delay_ns", ADC_DELAY_S * 1e9, 0.0, 1000.0);
    if (fault == "clk_swap") swap_iq = 1;
    else if (fault != "") fail({"+fault=", fault, ": unknown (clk_swap)"});
    if (plus("seed") != "") begin
      seed_given = arg_int("seed", 0, 0, 999999999);
      part = draw_part(longint'(seed_given));
    end
    start = arg_int("start", 8, 0, CODE_MAX);
    case (task_name)
      "measure": run_measure(seed_given);
      "trim": run_trim(seed_given, start, 0);
      "sweep": run_trim(seed_given, start, 1);
      "mc": begin
        automatic int parts = arg_int("parts", 1000, 1, 1000000);
        automatic int seed0 = arg_int("seed0", 1, 0, 999000000);
        if (seed_given >= 0) fail("+seed is not for the mc task (part k uses seed0 + k)");
        run_mc(parts, seed0, start);
      end
      "": fail("+task= is missing (measure, trim, sweep, mc)");
      default: fail({"+task=", task_name, ": unknown (measure, trim, sweep, mc)"});
    endcase
    quit(0);
  end
endmodule
