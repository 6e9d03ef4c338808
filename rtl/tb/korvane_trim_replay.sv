// korvane_trim_replay: runs rtl/korvane_trim.sv on ADC samples recorded from transients, one
// transient a code (Verilator 5, --binary --timing; built by `make logic_replay` into
// build/rtl/korvane_trim_replay).
//
// Usage:
//   korvane_trim_replay +samples=FILE +start=N +floor=N [+spacing=N] [+pol0=A|B] [+lead=N]
//     +samples  the samples file (format below)
//     +start    start_code, 0..15 (8 in the chip)
//     +floor    floor_code, 0..15
//     +spacing  clocks between two samples, at least 2 (default 212: 16 samples a cycle of
//               f0 = 2945.294 Hz at 10 MHz is 212.2 clocks)
//     +pol0     polarity of the clock source's first group (default A)
//     +lead     cycles of f0 (16 samples) between that group's chop_start and the start pulse
//               (default 0: the start pulse one clock after it)
//
// The samples file: plain text, one record a line; blank lines and lines whose first
// non-blank character is '#' are skipped. Per measured code, three lines in this order:
//   code N          N in 0..15, each code at most once
//   A s0 s1 ... s63 the 64 ADC codes of polarity A (four cycles, 16 a cycle), in time order
//   B s0 s1 ... s63 the 64 ADC codes of polarity B that follow them
// Each s is a decimal integer in -32768..32767 (an optional sign, then digits), the ADC code of
// outi - vcm (LSB 20 uV); tokens are separated by spaces or tabs. Anything else (a missing or
// unknown keyword, a count other than 64, a token that is not such an integer, a code out of
// range or repeated, a code without both of its lines) is an error. A file with no code (empty,
// or comments only) is allowed: the logic then asks for its first code, max(start, floor).
//
// What it runs: reset, then a clock source without a break: groups of 64 samples (four cycles),
// a chop_start pulse at each group boundary with chop_pol (1 = A) valid from it, polarities
// alternating from +pol0; a sample strobe every +spacing clocks, the first spacing/2 clocks
// after chop_start. Each sample is the recorded sample of the code on cf at that clock, of
// the group's polarity, at its index in the group: every group of a steady-state transient of
// that code repeats its A and B groups, so with the defaults each measurement that the logic
// asks for sees a settle group (the B samples, the group before A in a steady-state
// transient), then the A group, then the B group (and, ahead of them, the group in which cf
// changed, which the logic does not use). While the logic is not busy, samples of a code the
// file does not hold are 0.
//
// Output: one line on stdout, `code = N` when done rises (N the answer on cf), `error = N` when
// the logic ends the trim with its error output (N its err_cause: a railed sample gives 1), or
// `next = N` when the logic, busy, asks for a code N that the file does not hold; exit 0 in
// each case.
// An error (malformed file, bad argument, no answer within 20 measurements' time) prints
// `korvane_trim_replay: error: ...` on stderr and exits non-zero ($fatal).
// Time unit 1 ns (Verilator --timescale 1ns/1ps, rtl/rtl.mk).
module korvane_trim_replay;
  localparam int STDERR = 32'h8000_0002;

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

  int  data [16][2][64];                   // [code][polarity: 1 = A][index]
  bit  have [16];

  function automatic void die(input string msg);
    $fdisplay(STDERR, "korvane_trim_replay: error: %s", msg);
    $fatal(1, "korvane_trim_replay: %s", msg);
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // split a line into whitespace-separated tokens
  string toks [$];
  function automatic void split(input string line);
    int i, j, n;
    toks.delete();
    n = line.len();
    i = 0;
    while (i < n) begin
      while (i < n && is_space(line.getc(i))) i++;
      if (i >= n) break;
      j = i;
      while (j < n && !is_space(line.getc(j))) j++;
      toks.push_back(line.substr(i, j - 1));
      i = j;
    end
  endfunction

  // a decimal integer within lo..hi; ok = 0 when the token is anything else
  function automatic int parse_int(input string t, input int lo, input int hi, output bit ok);
    longint v;
    int i;
    bit neg;
    ok = 0;
    v = 0;
    i = 0;
    neg = 0;
    if (t.len() == 0 || t.len() > 12) return 0;
    if (t.getc(0) == "-" || t.getc(0) == "+") begin
      neg = (t.getc(0) == "-");
      i = 1;
    end
    if (i >= t.len()) return 0;
    for (; i < t.len(); i++) begin
      if (t.getc(i) < "0" || t.getc(i) > "9") return 0;
      v = v * 10 + longint'(t.getc(i)) - 64'd48;
    end
    if (neg) v = -v;
    if (v < longint'(lo) || v > longint'(hi)) return 0;
    ok = 1;
    return int'(v);
  endfunction

  function automatic int arg_int(input string name, input int lo, input int hi,
                                 input bit required, input int dflt);
    string s;
    bit ok;
    int v;
    if (!$value$plusargs({name, "=%s"}, s)) begin
      if (required) die($sformatf("missing +%s=N", name));
      return dflt;
    end
    v = parse_int(s, lo, hi, ok);
    if (!ok) die($sformatf("+%s=%s is not an integer in %0d..%0d", name, s, lo, hi));
    return v;
  endfunction

  task automatic read_samples(input string path);
    int fd, lineno, code, state, v;
    string line, where;
    bit ok;
    fd = $fopen(path, "r");
    if (fd == 0) die({"cannot open the samples file ", path});
    lineno = 0;
    state = 0;                             // 0: expect code, 1: expect A, 2: expect B
    code = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      where = $sformatf("%s:%0d", path, lineno);
      if (line.len() > 0 && line.getc(line.len() - 1) != 8'd10 && !$feof(fd))
        die({where, ": line not ended"});
      split(line);
      if (toks.size() == 0) continue;
      if (toks[0].getc(0) == "#") continue;
      case (state)
        0: begin
          if (toks[0] != "code") die({where, ": expected `code N`, got `", toks[0], "`"});
          if (toks.size() != 2) die({where, ": expected `code N`"});
          code = parse_int(toks[1], 0, 15, ok);
          if (!ok) die({where, ": code `", toks[1], "` is not an integer in 0..15"});
          if (have[code]) die($sformatf("%s: code %0d given twice", where, code));
          state = 1;
        end
        1, 2: begin
          if (toks[0] != ((state == 1) ? "A" : "B"))
            die({where, ": expected the ", (state == 1) ? "A" : "B", " line of code ",
                 $sformatf("%0d", code), ", got `", toks[0], "`"});
          if (toks.size() != 65)
            die($sformatf("%s: %0d samples, expected 64", where, toks.size() - 1));
          for (int k = 0; k < 64; k++) begin
            v = parse_int(toks[k + 1], -32768, 32767, ok);
            if (!ok) die($sformatf("%s: sample %0d `%s` is not an integer in -32768..32767",
                                   where, k, toks[k + 1]));
            data[code][(state == 1) ? 1 : 0][k] = v;
          end
          if (state == 2) begin
            have[code] = 1;
            state = 0;
          end else begin
            state = 2;
          end
        end
        default: die("internal: parser state");
      endcase
    end
    $fclose(fd);
    if (state != 0) die($sformatf("%s: code %0d lacks its %s line", path, code,
                                  (state == 1) ? "A" : "B"));
  endtask

  int spacing, lead, st, fl;
  bit pol;
  string path, p0;

  initial begin
    for (int c = 0; c < 16; c++) have[c] = 0;
    if (!$value$plusargs("samples=%s", path)) die("missing +samples=FILE");
    st = arg_int("start", 0, 15, 1, 8);
    fl = arg_int("floor", 0, 15, 1, 0);
    spacing = arg_int("spacing", 2, 100000, 0, 212);
    lead = arg_int("lead", 0, 1000, 0, 0);
    pol = 1'b1;
    if ($value$plusargs("pol0=%s", p0)) begin
      if (p0 == "A") pol = 1'b1;
      else if (p0 == "B") pol = 1'b0;
      else die({"+pol0=", p0, " is neither A nor B"});
    end
    read_samples(path);
    start_code = 4'(st);
    floor_code = 4'(fl);
  end

  // the clock source and the checks; inputs change on the falling edge
  longint clocks = 0;
  longint start_at = 0;
  int ccount = 0;
  int kidx = 0;
  bit started = 0;
  longint bound;

  always @(negedge clk) begin
    clocks <= clocks + 1;
    chop_start   <= 1'b0;
    sample_valid <= 1'b0;
    start        <= 1'b0;
    if (clocks == 4) rst_n <= 1'b1;
    if (clocks >= 8) begin
      if (started && done === 1'b1) begin
        $display("code = %0d", cf);
        $finish;
      end
      if (started && error === 1'b1) begin
        $display("error = %0d", err_cause);
        $finish;
      end
      if (started && busy === 1'b1 && !have[cf]) begin
        $display("next = %0d", cf);
        $finish;
      end
      bound = 20 * 5 * 64 * longint'(spacing) + longint'(lead) * 16 * spacing + 100;
      if (started && clocks - start_at > bound)
        die($sformatf("no answer within %0d clocks of the start", bound));
      if (ccount == 0) begin
        if (clocks > 8) pol = ~pol;
        chop_start <= 1'b1;
        chop_pol   <= pol;
        kidx = 0;
      end
      if (!started && clocks == 9 + longint'(lead) * 16 * spacing) begin
        start    <= 1'b1;
        started  = 1;
        start_at = clocks;
      end
      if (ccount % spacing == spacing / 2 && kidx < 64) begin
        sample_valid <= 1'b1;
        sample <= have[cf] ? 16'(data[cf][pol][kidx]) : 16'sd0;
        kidx = kidx + 1;
      end
      ccount = (ccount + 1) % (64 * spacing);
    end
  end
endmodule
