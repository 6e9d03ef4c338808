// korvane_trim: the production trim of the Korvane channel's feedback-capacitor code
// (doc/trim_logic.md, doc/conventions.md).
//
// With quadrature applied alone, it measures the chopped I of one Cf code at a time from the
// ADC's samples of outi and walks the code toward the sign change of I:
//   - a measurement at a code: cf set, wait for chop_start, discard that whole group (settling
//     after the code change), then add whole groups: +sample while chop_pol is 1 (polarity A),
//     -sample while it is 0 (polarity B). A group runs from one chop_start to the next and is
//     whole when it holds exactly GROUP_N samples, all with the polarity that chop_pol had at
//     its chop_start; any other group is dropped and the next one taken. A whole group is held
//     until a whole group of the other polarity follows it (a later one of the same polarity
//     replaces it): their sum is I of that code, to scale (128 samples).
//   - the walk: start at max(start_code, floor_code). If I > 0 (too little lag) step up while
//     I > 0 (stop at 15: the answer is 15), then the better of the two codes around the sign
//     change by |I|, the lower on a tie. If I <= 0, step down while the code below is at or
//     above the floor and has I <= 0; a code below with I > 0 gives the better of it and the
//     code above it (the lower on a tie); the floor reached with I <= 0 is the answer.
//     Only the previous code's I is kept. This is trim_local of benches/korvane_meas.py
//     without its step bound.
// The clock source owns the chopping polarity: the logic takes each group's polarity from
// chop_pol, never from a count of its own, and assumes neither polarity first (design review
// case S1).
//
// The inputs are not trusted (design review R30, R31). The trim ends with error high, busy and
// done low, and cf at max(8, floor_code), when:
//   ERR_GROUPS    GROUP_TRIES groups in a row at one code close without completing its pair
//                 (lost or extra ADC strobes, a dead sample_valid, a stuck chop_pol);
//   ERR_SATURATED a summed group holds a railed sample (-32768 or +32767);
//   ERR_NO_GROUP  no chop_start comes for 2^WD_W clocks while busy (a dead clock source);
//   ERR_TOO_LONG  a group boundary comes after TRIM_GROUPS of them in the trim, no answer yet.
//
// A sample strobed in the same clock as chop_start belongs to the group that chop_start opens.
// floor_code is taken with start; start_code likewise.

module korvane_trim (
    input  logic               clk,          // 10 MHz in the chip
    input  logic               rst_n,        // asynchronous assert, active low
    input  logic               start,        // one-clock pulse: begin a trim; ignored while busy
    input  logic        [3:0]  start_code,   // first code measured (4'd8 in the chip)
    input  logic        [3:0]  floor_code,   // least code for the measured pad capacitance
    input  logic               chop_pol,     // from the clock source: 1 = polarity A
    input  logic               chop_start,   // one-clock pulse at each group boundary
    input  logic               sample_valid, // one-clock pulse with each ADC sample of I
    input  logic signed [15:0] sample,       // ADC code of outi - vcm, LSB 20 uV
    output logic        [3:0]  cf,           // Cf code to both TIAs
    output logic               busy,
    output logic               done,
    output logic               error,        // the trim ended without an answer
    output logic        [1:0]  err_cause     // why, while error is high (ERR_*)
);

  // 128 samples of 16 bits: |sum| <= 128 x 2^15 = 2^22, and |I| of the most negative sum is
  // 2^22: 24 bits signed hold both with one bit to spare.
  localparam int SUM_W = 24;
  localparam logic [3:0] CODE_RESET = 4'd8;
  localparam logic [3:0] CODE_MAX = 4'd15;
  // four cycles of f0 at 16 samples a cycle, as the clock source gives them
  localparam logic [6:0] GROUP_N = 7'd64;
  // groups closed at one code before its pair is complete: 2 on clean inputs, so 4 retakes
  localparam logic [2:0] GROUP_TRIES = 3'd6;
  // a group lasts 13581 clocks at f0 = 2945.294 Hz: the watchdog trips 2^15 = 32768 clocks
  // (3.28 ms, 2.4 groups) after the last chop_start
  localparam int WD_W = 15;
  // group boundaries in a trim: the longest walk (16 codes) takes 4 a code on clean inputs;
  // 6 a code leaves it two retaken groups at every code: 96 groups, 130.4 ms at f0
  localparam logic [6:0] TRIM_GROUPS = 7'd96;

  localparam logic [1:0] ERR_GROUPS = 2'd0;
  localparam logic [1:0] ERR_SATURATED = 2'd1;
  localparam logic [1:0] ERR_NO_GROUP = 2'd2;
  localparam logic [1:0] ERR_TOO_LONG = 2'd3;

  typedef enum logic [2:0] {
    S_IDLE,     // not busy (reset, done with the answer on cf, or error)
    S_WAIT,     // cf set: wait for chop_start
    S_SETTLE,   // the discarded group after the code change
    S_GROUP,    // adding a group's samples
    S_DECIDE    // I of this code ready: one step of the walk
  } state_t;

  state_t                   state;
  logic        [3:0]        lo;          // floor code of this trim
  logic                     first_meas;  // the code being measured is the walk's first
  logic                     up;          // walking up (I > 0 at the first code)
  logic signed [SUM_W-1:0]  prev_i;      // I of the previously measured code
  logic signed [SUM_W-1:0]  gsum;        // signed sum of the open group
  logic                     gpol;        // chop_pol at the open group's chop_start
  logic        [6:0]        gcount;      // its samples, held at GROUP_N + 1 once past GROUP_N
  logic                     gmixed;      // a sample of it came with the other polarity
  logic                     gsat;        // a sample of it was railed
  logic signed [SUM_W-1:0]  hsum;        // the held whole group's sum
  logic                     hpol;        // its polarity
  logic                     hsat;        // it holds a railed sample
  logic                     hvalid;      // a whole group is held
  logic        [2:0]        tries;       // groups closed at this code since its settle group
  logic        [WD_W-1:0]   wd;          // clocks since the last chop_start (or start)
  logic        [6:0]        ngroups;     // group boundaries since start
  logic signed [SUM_W-1:0]  isum;        // I of the code just measured (one group of each)

  // the incoming sample with the sign of its polarity
  logic signed [SUM_W-1:0] s_ext, s_signed;
  logic                    railed;
  assign s_ext    = SUM_W'(sample);
  assign s_signed = chop_pol ? s_ext : -s_ext;
  assign railed   = (sample == 16'sh7fff) || (sample == 16'sh8000);

  // the open group as it closes on chop_start
  logic g_whole, g_pair;
  assign g_whole = (gcount == GROUP_N) && !gmixed;
  assign g_pair  = g_whole && hvalid && (gpol != hpol);

  // the walk's decision on isum (used in S_DECIDE)
  logic [3:0]              start_at, safe_code;
  logic [SUM_W-1:0]        abs_i, abs_prev;
  logic                    i_pos;
  logic                    fin;         // the walk ends here
  logic [3:0]              answer;      // its answer when fin
  logic [3:0]              next_code;   // the next code to measure when !fin

  assign start_at  = (start_code > floor_code) ? start_code : floor_code;
  assign safe_code = (lo > CODE_RESET) ? lo : CODE_RESET;
  assign abs_i     = isum[SUM_W-1] ? -isum : isum;
  assign abs_prev  = prev_i[SUM_W-1] ? -prev_i : prev_i;
  assign i_pos     = (isum > 0);

  always_comb begin
    fin       = 1'b0;
    answer    = cf;
    next_code = cf;
    if (first_meas) begin
      if (i_pos) begin                       // too little lag: more code
        if (cf == CODE_MAX) begin
          fin = 1'b1;  answer = CODE_MAX;
        end else begin
          next_code = cf + 4'd1;
        end
      end else begin                         // I <= 0: look below
        if (cf <= lo) begin
          fin = 1'b1;  answer = cf;
        end else begin
          next_code = cf - 4'd1;
        end
      end
    end else if (up) begin                   // cf - 1 had I > 0 (prev_i)
      if (i_pos) begin
        if (cf == CODE_MAX) begin
          fin = 1'b1;  answer = CODE_MAX;
        end else begin
          next_code = cf + 4'd1;
        end
      end else begin                         // better of cf - 1 and cf, the lower on a tie
        fin    = 1'b1;
        answer = (abs_i < abs_prev) ? cf : cf - 4'd1;
      end
    end else begin                           // cf + 1 had I <= 0 (prev_i)
      if (i_pos) begin                       // better of cf and cf + 1, the lower on a tie
        fin    = 1'b1;
        answer = (abs_prev < abs_i) ? cf + 4'd1 : cf;
      end else if (cf <= lo) begin
        fin = 1'b1;  answer = cf;
      end else begin
        next_code = cf - 4'd1;
      end
    end
  end

  // the watchdogs and the measurement's own ends, each a reason to end a busy trim
  logic trip_long, trip_time, trip_sat, trip_groups, trip;
  logic [1:0] trip_why;
  assign trip_long   = chop_start && (ngroups == TRIM_GROUPS);
  assign trip_time   = !chop_start && (wd == {WD_W{1'b1}});
  assign trip_sat    = (state == S_GROUP) && chop_start && g_pair && (gsat || hsat);
  assign trip_groups = (state == S_GROUP) && chop_start && !g_pair && (tries == GROUP_TRIES - 3'd1);
  assign trip        = (state != S_IDLE) && (trip_long || trip_time || trip_sat || trip_groups);
  assign trip_why    = trip_long ? ERR_TOO_LONG : trip_time ? ERR_NO_GROUP
                     : trip_sat ? ERR_SATURATED : ERR_GROUPS;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      cf         <= CODE_RESET;
      busy       <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
      err_cause  <= ERR_GROUPS;
      lo         <= 4'd0;
      first_meas <= 1'b0;
      up         <= 1'b0;
      prev_i     <= '0;
      gsum       <= '0;
      gpol       <= 1'b0;
      gcount     <= '0;
      gmixed     <= 1'b0;
      gsat       <= 1'b0;
      hsum       <= '0;
      hpol       <= 1'b0;
      hsat       <= 1'b0;
      hvalid     <= 1'b0;
      tries      <= '0;
      wd         <= '0;
      ngroups    <= '0;
      isum       <= '0;
    end else if (trip) begin                 // ended without an answer: a safe code for the pad
      cf        <= safe_code;
      busy      <= 1'b0;
      error     <= 1'b1;
      err_cause <= trip_why;
      state     <= S_IDLE;
    end else begin
      if (state != S_IDLE) begin
        wd <= chop_start ? '0 : wd + 1'b1;
        // a group opens on chop_start, with the sample strobed in the same clock if any
        if (chop_start) begin
          ngroups <= ngroups + 7'd1;
          gsum    <= sample_valid ? s_signed : '0;
          gpol    <= chop_pol;
          gcount  <= sample_valid ? 7'd1 : 7'd0;
          gmixed  <= 1'b0;
          gsat    <= sample_valid && railed;
        end else if (sample_valid) begin
          gsum    <= gsum + s_signed;
          if (gcount <= GROUP_N) gcount <= gcount + 7'd1;
          if (chop_pol != gpol) gmixed <= 1'b1;
          if (railed) gsat <= 1'b1;
        end
      end
      case (state)
        S_IDLE: begin
          if (start) begin
            cf         <= start_at;
            lo         <= floor_code;
            first_meas <= 1'b1;
            busy       <= 1'b1;
            done       <= 1'b0;
            error      <= 1'b0;
            err_cause  <= ERR_GROUPS;
            wd         <= '0;
            ngroups    <= '0;
            state      <= S_WAIT;
          end
        end

        S_WAIT: begin
          if (chop_start) state <= S_SETTLE;
        end

        S_SETTLE: begin
          if (chop_start) begin              // the first group to sum opens
            hvalid <= 1'b0;
            tries  <= '0;
            state  <= S_GROUP;
          end
        end

        S_GROUP: begin
          if (chop_start) begin              // the open group closes, the next one opens
            if (g_pair) begin
              isum  <= hsum + gsum;          // one whole group of each polarity
              state <= S_DECIDE;
            end else begin
              tries <= tries + 3'd1;
              if (g_whole) begin             // held first, or replaces one of the same polarity
                hsum   <= gsum;
                hpol   <= gpol;
                hsat   <= gsat;
                hvalid <= 1'b1;
              end
            end
          end
        end

        S_DECIDE: begin
          first_meas <= 1'b0;
          if (first_meas) up <= i_pos;
          prev_i <= isum;
          if (fin) begin
            cf    <= answer;
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= S_IDLE;
          end else begin
            cf    <= next_code;
            state <= S_WAIT;
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
