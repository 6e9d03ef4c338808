// korvane_pkg: what the blocks of the Korvane channel model share: phasor arithmetic, the corner's
// parameters and their file, the mismatch draws of one part, the trim walk, and the program's end.
//
// Phasors: a sinusoid at f0 is x(t) = Im{X e^(j w t)}, so X = a + j b is a sin(w t) + b cos(w t);
// a block of transfer H(j w) gives H X, and a lag of phi deg is arg H = -phi. Complex numbers are
// re/im pairs of real (cplx_t), and the functions below read like the equations that use them.
package korvane_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam int CODE_MAX = 15;        // 4-bit Cf code
  localparam int CF_FIXED = 6;         // Cf = (6 + code) x Cu: 6 units always on
  localparam int CF_UNITS = 21;        // 6 fixed + 1 + 2 + 4 + 8 switched units
  localparam real ADC_LSB_V = 20e-6;   // the ADC's step on outi - vcm (doc/trim_logic.md)
  localparam real ADC_DELAY_S = 70e-9; // each ADC instant this long after its grid phase: the
                                       // demodulators' nominal delay (doc/interface.md)

  // ---------------------------------------------------------------- mismatch sigmas (1 sigma)
  // The kit's mismatch: res_xhigh_po 4.64 %/sqrt(w l / um^2),
  // cap_mim_m3_1 0.47 %/sqrt(area / um^2).
  localparam real SIGMA_RF = 0.0067;   // each TIA's Rf: two 0.35 x 67.83 um halves (23.7 um^2,
                                       // 0.95 % each), in series: 0.95 % / sqrt(2)
  localparam real SIGMA_CU = 0.00095;  // each Cf unit of each TIA: a 4.97 x 4.97 um MIM,
                                       // 0.47 % / 4.97
  localparam real SIGMA_GD = 0.0023;   // Gd_p and Gd_n each, drawn apart: one of the difference
                                       // amplifier's 2.85 x 139.7 um resistors, 4.64 % /
                                       // sqrt(398 um^2) (its four resistors drawn one by one
                                       // would give Gd_n = R4 (R1 + R2) / (R1 (R3 + R4)) 0.23 %
                                       // and Gd_p = R2 / R1 0.33 %, correlated through R2 / R1)
  localparam real SIGMA_VOS_V = 2e-3;  // each demodulator's output offset (chopping removes it)

  // ------------------------------------------------------------------------------ phasors
  typedef struct {
    real re;
    real im;
  } cplx_t;

  function automatic cplx_t cx(real re, real im);
    cplx_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic cplx_t c_add(cplx_t a, cplx_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic cplx_t c_sub(cplx_t a, cplx_t b);
    return cx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic cplx_t c_mul(cplx_t a, cplx_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic cplx_t c_div(cplx_t a, cplx_t b);
    real d = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
  endfunction

  function automatic cplx_t c_scale(real k, cplx_t a);
    return cx(k * a.re, k * a.im);
  endfunction

  function automatic real c_arg_deg(cplx_t a);
    return $atan2(a.im, a.re) * 180.0 / PI;
  endfunction

  // ------------------------------------------------------------------- the corner's values
  // One corner's block values, read from its parameter file (read_params).
  typedef struct {
    string corner;
    real f0_hz;
    real rf_p_ohm;                // Rf of each TIA at 27 C
    real rf_n_ohm;
    real rf_tc1;                  // the kit's TC of res_xhigh_po, tnom 25 C
    real rf_tc2;
    real cf_p_f[CODE_MAX + 1];    // Cf(code) of each TIA at 27 C, wiring included
    real cf_n_f[CODE_MAX + 1];
    real cin_f;                   // capacitance on each TIA input: pad and op-amp input
    // Each value below is taken at -40, 27 and 85 C (NAME_m40, NAME_27, NAME_85) and
    // interpolated in temperature by at_temp.
    real ugf_hz_m40;              // TIA op-amp unity-gain frequency into its load
    real ugf_hz_27;
    real ugf_hz_85;
    real gd_p_m40;                // difference amplifier: outd = Gd_n vtn - Gd_p vtp, pole fd
    real gd_p_27;
    real gd_p_85;
    real gd_n_m40;
    real gd_n_27;
    real gd_n_85;
    real fd_hz_m40;
    real fd_hz_27;
    real fd_hz_85;
    real gdm_m40;                 // demodulator gain magnitude and closed-loop pole
    real gdm_27;
    real gdm_85;
    real fdm_hz_m40;
    real fdm_hz_27;
    real fdm_hz_85;
    real vos_dm_v;                // demodulator output offset of the nominal part
    int code_floor;               // least Cf code for the pad
  } corner_t;

  // One part's relative deviations from the corner (0 for the nominal part) and its offsets.
  typedef struct {
    real rf_p;
    real rf_n;
    real cu_p[CF_UNITS];          // each Cf unit of each TIA (the two arrays are separate)
    real cu_n[CF_UNITS];
    real gd_p;
    real gd_n;
    real vos_i_v;                 // added to vos_dm_v in each demodulator
    real vos_q_v;
  } part_t;

  // What the channel gives in one time step (korvane_channel_m.advance).
  typedef struct {
    bit chop_pol;                 // polarity of the step: 1 = A (clocks as drawn)
    bit chop_start;               // the step opens a group
    real area_i_vs;               // integral of outi - vcm over the step (V s)
    real area_q_vs;
    bit adc_strobe;               // an ADC sample at the step's end
    real adc_i_v;                 // that sample of outi - vcm (and outq - vcm)
    real adc_q_v;
    shortint adc_code_i;          // its ADC code: round(v / 20 uV), saturated to 16 bits
  } step_t;

  // Units of the Cf array that a code switches on: 0..11 fixed, 12 bit 0, 13-14 bit 1,
  // 15-18 bit 2, 19-26 bit 3.
  function automatic bit cf_unit_on(int unit, int code);
    if (unit < CF_FIXED) return 1'b1;
    if (unit < 13) return code[0];
    if (unit < 15) return code[1];
    if (unit < 19) return code[2];
    return code[3];
  endfunction

  // Cf of one TIA at a code: the corner's value plus the part's deviations of the units switched
  // on, each a unit Cu = (Cf(15) - Cf(0)) / 15.
  function automatic real cf_at_code(real cf_tab[CODE_MAX + 1], real du[CF_UNITS], int code);
    real cu = (cf_tab[CODE_MAX] - cf_tab[0]) / CODE_MAX;
    real cf = cf_tab[code];
    for (int k = 0; k < CF_UNITS; k++)
      if (cf_unit_on(k, code)) cf += cu * du[k];
    return cf;
  endfunction

  // ------------------------------------------------------------------- the parameter file
  // Lines 'name value', '#' starts a comment. Every name below exactly once; anything else, a
  // value that does not parse or is out of range, is an error (message in err, returns 0).

  function automatic bit is_space(byte ch);
    return ch == " " || ch == "\t" || ch == "\r" || ch == "\n";
  endfunction

  function automatic bit is_digit(byte ch);
    return ch >= "0" && ch <= "9";
  endfunction

  // Splits s at white space into at most 8 tokens; returns the count (9 if there are more).
  function automatic int split(string s, output string tok[8]);
    /* verilator no_inline_task */
    int n = 0;
    int i = 0;
    while (i < s.len()) begin
      int j;
      while (i < s.len() && is_space(s.getc(i))) i++;
      if (i >= s.len()) break;
      j = i;
      while (j < s.len() && !is_space(s.getc(j))) j++;
      if (n == 8) return 9;
      tok[n] = s.substr(i, j - 1);
      n++;
      i = j;
    end
    return n;
  endfunction

  // A decimal number: [sign] digits [. digits] [e|E [sign] digits], one digit at least before the
  // exponent. Returns 1 and the value, or 0.
  function automatic bit parse_real(string s, output real v);
    /* verilator no_inline_task */
    int i = 0;
    int nd = 0;
    v = 0.0;
    if (s.len() == 0) return 0;
    if (s.getc(i) == "+" || s.getc(i) == "-") i++;
    while (i < s.len() && is_digit(s.getc(i))) begin i++; nd++; end
    if (i < s.len() && s.getc(i) == ".") begin
      i++;
      while (i < s.len() && is_digit(s.getc(i))) begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s.getc(i) == "e" || s.getc(i) == "E")) begin
      int ne = 0;
      i++;
      if (i < s.len() && (s.getc(i) == "+" || s.getc(i) == "-")) i++;
      while (i < s.len() && is_digit(s.getc(i))) begin i++; ne++; end
      if (ne == 0) return 0;
    end
    if (i != s.len()) return 0;
    if ($sscanf(s, "%f", v) != 1) return 0;
    return v == v && v < 1e300 && v > -1e300;
  endfunction

  // A non-negative decimal integer of at most 9 digits. Returns 1 and the value, or 0.
  function automatic bit parse_int(string s, output int v);
    /* verilator no_inline_task */
    v = 0;
    if (s.len() == 0 || s.len() > 9) return 0;
    for (int i = 0; i < s.len(); i++) begin
      if (!is_digit(s.getc(i))) return 0;
      v = v * 10 + (int'(s.getc(i)) - 48);
    end
    return 1;
  endfunction

  function automatic string two_digits(int k);
    return $sformatf("%02d", k);
  endfunction

  // The values taken at -40, 27 and 85 C: NAME_m40, NAME_27, NAME_85 in the parameter file.
  localparam string TEMP_NAMES[6] = '{"ugf_hz", "gd_p", "gd_n", "fd_hz", "gdm", "fdm_hz"};
  localparam string TEMP_TAGS[3] = '{"m40", "27", "85"};

  // A value taken at -40, 27 and 85 C, at temp_c: piecewise-linear between them, flat outside.
  // Every such value of the model goes through here (the op-amp's bandwidth, the difference
  // amplifier's gains and pole, the demodulator's gain and pole).
  function automatic real at_temp(real temp_c, real v_m40, real v_27, real v_85);
    if (temp_c <= -40.0) return v_m40;
    if (temp_c <= 27.0) return v_m40 + (v_27 - v_m40) * (temp_c + 40.0) / 67.0;
    if (temp_c <= 85.0) return v_27 + (v_85 - v_27) * (temp_c - 27.0) / 58.0;
    return v_85;
  endfunction

  // The names of a parameter file, in its order.
  function automatic void param_names(output string names[$]);
    /* verilator no_inline_task */
    names = {};
    names.push_back("corner");
    names.push_back("f0_hz");
    names.push_back("rf_p_ohm");
    names.push_back("rf_n_ohm");
    names.push_back("rf_tc1");
    names.push_back("rf_tc2");
    for (int k = 0; k <= CODE_MAX; k++) names.push_back({"cf_p_f_", two_digits(k)});
    for (int k = 0; k <= CODE_MAX; k++) names.push_back({"cf_n_f_", two_digits(k)});
    names.push_back("cin_f");
    foreach (TEMP_NAMES[n])
      foreach (TEMP_TAGS[t]) names.push_back({TEMP_NAMES[n], "_", TEMP_TAGS[t]});
    names.push_back("vos_dm_v");
    names.push_back("code_floor");
  endfunction

  // Rf's temperature factor of the kit's poly resistor (tnom 25 C).
  function automatic real rf_tc_factor(real tc1, real tc2, real temp_c);
    return 1.0 + tc1 * (temp_c - 25.0) + tc2 * (temp_c - 25.0) ** 2;
  endfunction

  function automatic bit read_params(string path, output corner_t c, output string err);
    /* verilator no_inline_task */
    string names[$];
    string text[string];
    int line_of[string];
    real v[string];
    int fd;
    int lineno = 0;
    string line;
    err = "";
    c.corner = "";
    param_names(names);
    fd = $fopen(path, "r");
    if (fd == 0) begin
      err = {"cannot open parameter file ", path};
      return 0;
    end
    while ($fgets(line, fd) > 0) begin
      string tok[8];
      int n;
      int hash;
      lineno++;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "#") begin hash = i; break; end
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      n = split(line, tok);
      if (n == 0) continue;
      if (n != 2) begin
        err = $sformatf("%s:%0d: expected 'name value', got %0d fields", path, lineno, n);
        $fclose(fd);
        return 0;
      end
      if (text.exists(tok[0])) begin
        err = $sformatf("%s:%0d: %s given twice (first on line %0d)", path, lineno, tok[0],
                        line_of[tok[0]]);
        $fclose(fd);
        return 0;
      end
      text[tok[0]] = tok[1];
      line_of[tok[0]] = lineno;
    end
    $fclose(fd);
    foreach (text[name]) begin
      bit known = 0;
      foreach (names[k]) if (names[k] == name) known = 1;
      if (!known) begin
        err = $sformatf("%s:%0d: unknown name %s", path, line_of[name], name);
        return 0;
      end
    end
    foreach (names[k]) begin
      real x;
      if (!text.exists(names[k])) begin
        err = $sformatf("%s: %s is missing", path, names[k]);
        return 0;
      end
      if (names[k] == "corner") continue;
      if (!parse_real(text[names[k]], x)) begin
        err = $sformatf("%s:%0d: %s: '%s' is not a number", path, line_of[names[k]], names[k],
                        text[names[k]]);
        return 0;
      end
      v[names[k]] = x;
    end
    c.corner = text["corner"];
    c.f0_hz = v["f0_hz"];
    c.rf_p_ohm = v["rf_p_ohm"];
    c.rf_n_ohm = v["rf_n_ohm"];
    c.rf_tc1 = v["rf_tc1"];
    c.rf_tc2 = v["rf_tc2"];
    for (int k = 0; k <= CODE_MAX; k++) begin
      c.cf_p_f[k] = v[{"cf_p_f_", two_digits(k)}];
      c.cf_n_f[k] = v[{"cf_n_f_", two_digits(k)}];
    end
    c.cin_f = v["cin_f"];
    c.ugf_hz_m40 = v["ugf_hz_m40"];
    c.ugf_hz_27 = v["ugf_hz_27"];
    c.ugf_hz_85 = v["ugf_hz_85"];
    c.gd_p_m40 = v["gd_p_m40"];
    c.gd_p_27 = v["gd_p_27"];
    c.gd_p_85 = v["gd_p_85"];
    c.gd_n_m40 = v["gd_n_m40"];
    c.gd_n_27 = v["gd_n_27"];
    c.gd_n_85 = v["gd_n_85"];
    c.fd_hz_m40 = v["fd_hz_m40"];
    c.fd_hz_27 = v["fd_hz_27"];
    c.fd_hz_85 = v["fd_hz_85"];
    c.gdm_m40 = v["gdm_m40"];
    c.gdm_27 = v["gdm_27"];
    c.gdm_85 = v["gdm_85"];
    c.fdm_hz_m40 = v["fdm_hz_m40"];
    c.fdm_hz_27 = v["fdm_hz_27"];
    c.fdm_hz_85 = v["fdm_hz_85"];
    c.vos_dm_v = v["vos_dm_v"];
    if (!parse_int(text["code_floor"], c.code_floor) || c.code_floor > CODE_MAX) begin
      err = $sformatf("%s:%0d: code_floor: '%s' is not a code 0..%0d", path,
                      line_of["code_floor"], text["code_floor"], CODE_MAX);
      return 0;
    end
    // values the equations need positive
    foreach (names[k]) begin
      string name = names[k];
      if (name == "corner" || name == "rf_tc1" || name == "rf_tc2" || name == "vos_dm_v"
          || name == "code_floor") continue;
      if (!(v[name] > 0.0)) begin
        err = $sformatf("%s:%0d: %s must be > 0, got %s", path, line_of[name], name, text[name]);
        return 0;
      end
    end
    for (int k = 1; k <= CODE_MAX; k++)
      if (!(c.cf_p_f[k] > c.cf_p_f[k - 1]) || !(c.cf_n_f[k] > c.cf_n_f[k - 1])) begin
        err = $sformatf("%s: Cf does not rise from code %0d to %0d", path, k - 1, k);
        return 0;
      end
    for (int t = -55; t <= 150; t += 5)
      if (!(rf_tc_factor(c.rf_tc1, c.rf_tc2, t) > 0.0)) begin
        err = $sformatf("%s: rf_tc1, rf_tc2 give Rf <= 0 at %0d C", path, t);
        return 0;
      end
    return 1;
  endfunction

  // ------------------------------------------------------------------- mismatch of one part
  // One part, one seed stream: splitmix64 from the seed, Gaussian by Box-Muller, drawn in a fixed
  // order (Rf p, Rf n, the 27 Cf units of p, of n, Gd_p, Gd_n, vos of I, of Q).

  function automatic longint unsigned splitmix64(inout longint unsigned state);
    longint unsigned z;
    state += 64'h9E37_79B9_7F4A_7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  // uniform in (0, 1), 53 bits
  function automatic real uniform01(inout longint unsigned state);
    longint unsigned z = splitmix64(state);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout longint unsigned state);
    real u1 = uniform01(state);
    real u2 = uniform01(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic part_t nominal_part();
    part_t p;
    p.rf_p = 0.0;
    p.rf_n = 0.0;
    for (int k = 0; k < CF_UNITS; k++) begin
      p.cu_p[k] = 0.0;
      p.cu_n[k] = 0.0;
    end
    p.gd_p = 0.0;
    p.gd_n = 0.0;
    p.vos_i_v = 0.0;
    p.vos_q_v = 0.0;
    return p;
  endfunction

  function automatic part_t draw_part(longint unsigned seed);
    /* verilator no_inline_task */
    part_t p;
    longint unsigned state = seed;
    void'(splitmix64(state));     // decorrelate neighbouring seeds
    p.rf_p = SIGMA_RF * gauss(state);
    p.rf_n = SIGMA_RF * gauss(state);
    for (int k = 0; k < CF_UNITS; k++) p.cu_p[k] = SIGMA_CU * gauss(state);
    for (int k = 0; k < CF_UNITS; k++) p.cu_n[k] = SIGMA_CU * gauss(state);
    p.gd_p = SIGMA_GD * gauss(state);
    p.gd_n = SIGMA_GD * gauss(state);
    p.vos_i_v = SIGMA_VOS_V * gauss(state);
    p.vos_q_v = SIGMA_VOS_V * gauss(state);
    return p;
  endfunction

  // ------------------------------------------------------------------------- the trim walk
  // doc/trim_logic.md, benches/korvane_meas.py (trim_local): start at the start code (at the
  // floor if it lies below), step up while I > 0, or down while the code below has I <= 0, then
  // the better of the two codes around the sign change by |I|, the lower on a tie; never below
  // the floor, at most 15. i_code holds the chopped I of the codes that known marks. Returns the
  // chosen code, or -1 - c when the walk must read code c first: the caller measures it, marks it
  // known and calls again (so the walk reads only the codes it visits).

  function automatic real fabs(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int trim_walk(real i_code[CODE_MAX + 1], bit known[CODE_MAX + 1], int start,
                                   int floor_code);
    /* verilator no_inline_task */
    int c = start < floor_code ? floor_code : start;
    if (!known[c]) return -1 - c;
    if (i_code[c] > 0.0) begin
      while (i_code[c] > 0.0) begin          // too little lag: more code
        if (c == CODE_MAX) return CODE_MAX;
        c++;
        if (!known[c]) return -1 - c;
      end
      // I(c - 1) > 0 >= I(c): the better by |I|, the lower on a tie
      return (fabs(i_code[c]) < fabs(i_code[c - 1])) ? c : c - 1;
    end
    while (c > floor_code) begin              // I(c) <= 0: look below for I > 0
      if (!known[c - 1]) return -1 - (c - 1);
      if (i_code[c - 1] > 0.0) return (fabs(i_code[c]) < fabs(i_code[c - 1])) ? c : c - 1;
      c--;
    end
    return floor_code;
  endfunction

  // ------------------------------------------------------------------------- the program's end
  // $finish in Verilator writes a '- file:line: Verilog $finish' line to stdout, which the figure
  // format (name = value, '#' comments) does not allow: the program ends through exit().
  function automatic void quit(int rc);
    $fflush();
    $c("std::exit(", rc, ");");
  endfunction

  function automatic void fail(string msg);
    /* verilator no_inline_task */
    $fdisplay(32'h8000_0002, "korvane_model: %s", msg);
    quit(2);
  endfunction

  // +name=value: the value's text, "" if the plusarg is absent; present and empty is an error.
  function automatic string plus(string name);
    /* verilator no_inline_task */
    string v = "";
    if (!$value$plusargs({name, "=%s"}, v)) return "";
    if (v == "") fail($sformatf("+%s= has no value", name));
    return v;
  endfunction

endpackage
