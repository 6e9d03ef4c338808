// korvane_trim: the production trim of the Korvane channel's feedback-capacitor code
// (doc/trim_logic.md, doc/conventions.md).
//
// With quadrature applied alone, it measures the chopped I of one Cf code at a time from the
// ADC's samples of outi and walks the code toward the sign change of I:
//   - a measurement at a code: cf set, wait for chop_start, discard that whole group (settling
//     after the code change), then add the samples of the next two groups, +sample while
//     chop_pol is 1 (polarity A) and -sample while it is 0 (polarity B), chop_pol read with
//     each sample; a group runs from one chop_start to the next. If the two groups had the same
//     polarity, the first is discarded and one more group is taken, so the sum always holds
//     one group of each polarity: I of that code, to scale (128 samples). A group with no
//     sample is not counted.
//   - the walk: start at max(start_code, floor_code). If I > 0 (too little lag) step up while
//     I > 0 (stop at 15: the answer is 15), then the better of the two codes around the sign
//     change by |I|, the lower on a tie. If I <= 0, step down while the code below is at or
//     above the floor and has I <= 0; a code below with I > 0 gives the better of it and the
//     code above it (the lower on a tie); the floor reached with I <= 0 is the answer.
//     Only the previous code's I is kept. This is trim_local of benches/korvane_meas.py
//     without its step bound.
// The clock source owns the chopping polarity: the logic counts no groups of its own and
// assumes neither polarity first (design review case S1).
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
    output logic               done
);

  // 128 samples of 16 bits: |sum| <= 128 x 2^15 = 2^22, and |I| of the most negative sum is
  // 2^22: 24 bits signed hold both with one bit to spare (a group of up to 256 samples).
  localparam int SUM_W = 24;
  localparam logic [3:0] CODE_RESET = 4'd8;
  localparam logic [3:0] CODE_MAX = 4'd15;

  typedef enum logic [2:0] {
    S_IDLE,     // not busy (reset, or done with the answer on cf)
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
  logic                     gpol;        // chop_pol of the open group's samples
  logic                     gseen;       // the open group has at least one sample
  logic signed [SUM_W-1:0]  hsum;        // the held first group's sum
  logic                     hpol;        // its polarity
  logic                     hvalid;      // a first group is held
  logic signed [SUM_W-1:0]  isum;        // I of the code just measured (one group of each)

  // the incoming sample with the sign of its polarity
  logic signed [SUM_W-1:0] s_ext, s_signed;
  assign s_ext    = SUM_W'(sample);
  assign s_signed = chop_pol ? s_ext : -s_ext;

  // the walk's decision on isum (used in S_DECIDE)
  logic [3:0]              start_at;
  logic [SUM_W-1:0]        abs_i, abs_prev;
  logic                    i_pos;
  logic                    fin;         // the walk ends here
  logic [3:0]              answer;      // its answer when fin
  logic [3:0]              next_code;   // the next code to measure when !fin

  assign start_at = (start_code > floor_code) ? start_code : floor_code;
  assign abs_i    = isum[SUM_W-1] ? -isum : isum;
  assign abs_prev = prev_i[SUM_W-1] ? -prev_i : prev_i;
  assign i_pos    = (isum > 0);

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      cf         <= CODE_RESET;
      busy       <= 1'b0;
      done       <= 1'b0;
      lo         <= 4'd0;
      first_meas <= 1'b0;
      up         <= 1'b0;
      prev_i     <= '0;
      gsum       <= '0;
      gpol       <= 1'b0;
      gseen      <= 1'b0;
      hsum       <= '0;
      hpol       <= 1'b0;
      hvalid     <= 1'b0;
      isum       <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          if (start) begin
            cf         <= start_at;
            lo         <= floor_code;
            first_meas <= 1'b1;
            busy       <= 1'b1;
            done       <= 1'b0;
            state      <= S_WAIT;
          end
        end

        S_WAIT: begin
          if (chop_start) state <= S_SETTLE;
        end

        S_SETTLE: begin
          if (chop_start) begin              // the first group opens
            gsum   <= sample_valid ? s_signed : '0;
            gpol   <= chop_pol;
            gseen  <= sample_valid;
            hvalid <= 1'b0;
            state  <= S_GROUP;
          end
        end

        S_GROUP: begin
          if (chop_start) begin              // the open group closes, the next one opens
            if (gseen && hvalid && (gpol != hpol)) begin
              isum  <= hsum + gsum;          // one group of each polarity
              state <= S_DECIDE;
            end else begin
              if (gseen) begin               // held first, or replaces one of the same polarity
                hsum   <= gsum;
                hpol   <= gpol;
                hvalid <= 1'b1;
              end
              gsum  <= sample_valid ? s_signed : '0;
              gpol  <= chop_pol;
              gseen <= sample_valid;
            end
          end else if (sample_valid) begin
            gsum  <= gsum + s_signed;
            gpol  <= chop_pol;
            gseen <= 1'b1;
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
