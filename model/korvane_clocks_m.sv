// korvane_clocks_m: the chip's clock source as the channel sees it, on the model's time grid.
//
// Time zero is the rising zero crossing of the motional current with rate alone, where the drive
// reference sin(w t) has phase 0; the model takes STEPS time steps a cycle of f0, and step n
// starts at t_n = n T0 / STEPS, reference phase n x 360 / STEPS deg (mod 360).
//   I clock   high while sin(phase - 1.5 deg) > 0       (edges at 1.5 and 181.5 deg)
//   Q clock   high while sin(phase - 91.5 deg) > 0      (edges at 91.5 and 271.5 deg)
//   chopping  groups of four whole cycles, both clocks inverted on alternate groups; the group
//             boundaries lie on the Q clock's rising edge, t = (91.5 / 360) T0 + 4 k T0 (the
//             interface's instant, doc/interface.md: the inversion then makes no edge on Q and a
//             whole quarter-cycle pulse on I), where benches/gen_clocks.py puts its polarity
//             change (SETTLE + NCYC cycles, rate alone: phref 0); the group from that instant is
//             polarity A (chop_pol = 1, clocks as drawn), the part cycle before it the end of a
//             polarity-B group. chop_start marks each boundary.
//   ADC       a strobe 16 times a cycle at reference phases 12.75 + k 22.5 deg, midway between
//             clock edges (doc/conventions.md); the ADC takes its sample ADC_DELAY_S later
//             (korvane_adc_m).
// STEPS must be a multiple of 480 (0.75 deg a step): then every edge, boundary and sample instant
// falls exactly on a step boundary (1920: 0.1875 deg a step, I edge at step 8, Q at 488, first
// sample at 68, one every 120, boundaries at 488 + 7680 k).
//
// Stepped by the channel: restart() puts the source at t = 0, step() advances it one step. The
// levels below hold for the step from t_n to t_n+1; chop_start and adc_strobe mark the instant t_n;
// ref_sin, ref_cos give the drive reference's sin and cos at t_n (and _next at t_n+1).
module korvane_clocks_m
  import korvane_pkg::*;
#(
  parameter int STEPS = 1920              // time steps a cycle of f0
) (
  input bit swap_iq                       // planted fault (tests only): the Q clock drives the I
                                          // demodulator and the I clock the Q one
);
  localparam int P_I = STEPS * 15 / 3600;         // 1.5 deg: the I clock's rising edge
  localparam int P_Q = STEPS * 915 / 3600;        // 91.5 deg: the Q clock's rising edge
  localparam int HALF = STEPS / 2;                // 180 deg
  localparam int P_ADC = STEPS * 1275 / 36000;    // 12.75 deg: the first ADC instant of a cycle
  localparam int ADC_EVERY = STEPS / 16;          // 22.5 deg between ADC instants
  localparam int GROUP = 4 * STEPS;               // four whole cycles a polarity
  localparam int BOUNDARY = P_Q;                  // 91.5 deg: the first boundary, on the Q edge

  initial if (STEPS % 480 != 0) begin
    $fdisplay(32'h8000_0002, "korvane_clocks_m: STEPS = %0d is not a multiple of 480", STEPS);
    quit(2);
  end

  real sin_tab[STEPS];
  real cos_tab[STEPS];
  bit tables_ready = 0;

  longint n;           // step index: t_n = n T0 / STEPS
  int p;               // reference phase index, n mod STEPS
  int g;               // steps since the last group boundary, 0 .. GROUP-1
  bit clki, clkq;      // clock levels over the step from t_n
  bit chop_pol;        // polarity of that step: 1 = A
  bit chop_start;      // t_n is a group boundary
  bit adc_strobe;      // t_n is an ADC sample instant
  real ref_sin, ref_cos, ref_sin_next, ref_cos_next;

  function automatic void update();
    bit i_lvl = ((p - P_I + STEPS) % STEPS) < HALF;
    bit q_lvl = ((p - P_Q + STEPS) % STEPS) < HALF;
    int p_next = (p == STEPS - 1) ? 0 : p + 1;
    if (swap_iq) begin
      bit tmp = i_lvl;
      i_lvl = q_lvl;
      q_lvl = tmp;
    end
    clki = chop_pol ? i_lvl : !i_lvl;
    clkq = chop_pol ? q_lvl : !q_lvl;
    chop_start = (g == 0);
    adc_strobe = ((p - P_ADC + STEPS) % ADC_EVERY) == 0;
    ref_sin = sin_tab[p];
    ref_cos = cos_tab[p];
    ref_sin_next = sin_tab[p_next];
    ref_cos_next = cos_tab[p_next];
  endfunction

  function automatic void restart();
    if (!tables_ready) begin
      for (int k = 0; k < STEPS; k++) begin
        sin_tab[k] = $sin(2.0 * PI * k / STEPS);
        cos_tab[k] = $cos(2.0 * PI * k / STEPS);
      end
      tables_ready = 1;
    end
    n = 0;
    p = 0;
    g = GROUP - BOUNDARY;      // t = 0 lies a quarter cycle before a boundary ...
    chop_pol = 0;              // ... in a polarity-B group
    update();
  endfunction

  function automatic void step();
    n++;
    p = (p == STEPS - 1) ? 0 : p + 1;
    g++;
    if (g == GROUP) begin
      g = 0;
      chop_pol = !chop_pol;
    end
    update();
  endfunction
endmodule
