// korvane_channel_m: the Korvane channel (cells/korvane_channel.spice), the top of the model.
//
//   sensor -> TIA p (vtp), TIA n (vtn) -> difference amplifier (outd)    phasors at f0
//   outd -> I demodulator (clki) -> outi, Q demodulator (clkq) -> outq   time domain
//   outi, outq -> ADC (16 samples a cycle)
//   clock source: clki, clkq, chop_pol, chop_start, the ADC strobe
// The sensor current is a sinusoid at f0 and the TIAs and the difference amplifier are linear,
// so they are phasors at s = j w0 (a code or temperature change takes effect at once); outd's
// value at any instant is Im{OUTD e^(j w t)} = Re{OUTD} sin(w t) + Im{OUTD} cos(w t), from the
// drive reference of the clock source. The demodulators and the ADC run in time.
//
// The corner gives the block values (korvane_pkg::corner_t, one parameter file); the part adds
// its mismatch (korvane_pkg::part_t; nominal_part() for none). advance() runs one time step and
// returns what the logic and the measurements read; restart() puts the channel at t = 0.
module korvane_channel_m
  import korvane_pkg::*;
#(
  parameter int STEPS = 1920              // time steps a cycle of f0 (a multiple of 480)
) (
  input  corner_t corner,
  input  part_t   part,
  input  int      code,                   // Cf code, shared by both TIAs
  input  real     temp_c,
  input  real     rate_a,                 // sensor current amplitudes
  input  real     quad_a,
  input  bit      swap_iq,                // planted fault (tests only), korvane_clocks_m
  input  real     adc_delay_s,            // the ADC instants' delay after the grid (korvane_adc_m)
  output cplx_t   i_inp,                  // the inp current (phasor)
  output cplx_t   outd,                   // outd - vcm (phasor)
  output real     rf_p_ohm                // Rf of the inp TIA at temp_c
);
  cplx_t i_inn, vtp, vtn;
  real rf_n_ohm;
  real cf_p_f, cf_n_f;

  always_comb begin
    cf_p_f = cf_at_code(corner.cf_p_f, part.cu_p, code);
    cf_n_f = cf_at_code(corner.cf_n_f, part.cu_n, code);
  end

  korvane_sensor_m u_sensor (
    .rate_a, .quad_a, .i_inp, .i_inn
  );

  korvane_tia_m u_tia_p (
    .f0_hz(corner.f0_hz), .temp_c,
    .rf27_ohm(corner.rf_p_ohm * (1.0 + part.rf_p)), .tc1(corner.rf_tc1), .tc2(corner.rf_tc2),
    .cf_f(cf_p_f), .cin_f(corner.cin_f),
    .ugf_hz_m40(corner.ugf_hz_m40), .ugf_hz_27(corner.ugf_hz_27), .ugf_hz_85(corner.ugf_hz_85),
    .i_in(i_inp), .v_out(vtp), .rf_ohm(rf_p_ohm)
  );

  korvane_tia_m u_tia_n (
    .f0_hz(corner.f0_hz), .temp_c,
    .rf27_ohm(corner.rf_n_ohm * (1.0 + part.rf_n)), .tc1(corner.rf_tc1), .tc2(corner.rf_tc2),
    .cf_f(cf_n_f), .cin_f(corner.cin_f),
    .ugf_hz_m40(corner.ugf_hz_m40), .ugf_hz_27(corner.ugf_hz_27), .ugf_hz_85(corner.ugf_hz_85),
    .i_in(i_inn), .v_out(vtn), .rf_ohm(rf_n_ohm)
  );

  // the part's gain deviations scale the corner's gains at every temperature alike
  korvane_diffamp_m u_diffamp (
    .f0_hz(corner.f0_hz), .temp_c,
    .gd_p_m40(corner.gd_p_m40 * (1.0 + part.gd_p)), .gd_p_27(corner.gd_p_27 * (1.0 + part.gd_p)),
    .gd_p_85(corner.gd_p_85 * (1.0 + part.gd_p)),
    .gd_n_m40(corner.gd_n_m40 * (1.0 + part.gd_n)), .gd_n_27(corner.gd_n_27 * (1.0 + part.gd_n)),
    .gd_n_85(corner.gd_n_85 * (1.0 + part.gd_n)),
    .fd_hz_m40(corner.fd_hz_m40), .fd_hz_27(corner.fd_hz_27), .fd_hz_85(corner.fd_hz_85),
    .vtp, .vtn, .outd
  );

  korvane_clocks_m #(.STEPS(STEPS)) u_clocks (
    .swap_iq
  );

  korvane_demod_m #(.STEPS(STEPS)) u_demod_i (
    .f0_hz(corner.f0_hz), .temp_c,
    .gdm_m40(corner.gdm_m40), .gdm_27(corner.gdm_27), .gdm_85(corner.gdm_85),
    .fdm_hz_m40(corner.fdm_hz_m40), .fdm_hz_27(corner.fdm_hz_27), .fdm_hz_85(corner.fdm_hz_85),
    .vos_v(corner.vos_dm_v + part.vos_i_v)
  );

  korvane_demod_m #(.STEPS(STEPS)) u_demod_q (
    .f0_hz(corner.f0_hz), .temp_c,
    .gdm_m40(corner.gdm_m40), .gdm_27(corner.gdm_27), .gdm_85(corner.gdm_85),
    .fdm_hz_m40(corner.fdm_hz_m40), .fdm_hz_27(corner.fdm_hz_27), .fdm_hz_85(corner.fdm_hz_85),
    .vos_v(corner.vos_dm_v + part.vos_q_v)
  );

  korvane_adc_m u_adc ();

  bit adc_held = 0;    // the ADC holds a strobed step's outputs
  real adc_frac;       // the ADC's delay as a fraction of one time step

  function automatic void restart();
    u_clocks.restart();
    u_demod_i.restart();
    u_demod_q.restart();
    adc_held = 0;
    adc_frac = adc_delay_s * corner.f0_hz * STEPS;
    if (adc_frac < 0.0 || adc_frac >= 1.0) begin
      $fdisplay(32'h8000_0002, "korvane_channel_m: the ADC delay is %f time steps, not under one",
                adc_frac);
      quit(2);
    end
  endfunction

  // One time step, from t_n to t_n+1.
  function automatic step_t advance();
    step_t st;
    // outd - vcm at the step's two ends
    real d0 = outd.re * u_clocks.ref_sin + outd.im * u_clocks.ref_cos;
    real d1 = outd.re * u_clocks.ref_sin_next + outd.im * u_clocks.ref_cos_next;
    st.chop_pol = u_clocks.chop_pol;
    st.chop_start = u_clocks.chop_start;
    u_demod_i.step(u_clocks.clki ? 1.0 : -1.0, d0, d1);
    u_demod_q.step(u_clocks.clkq ? 1.0 : -1.0, d0, d1);
    st.area_i_vs = u_demod_i.area_vs;
    st.area_q_vs = u_demod_q.area_vs;
    u_clocks.step();
    // a strobe at this step: the outputs held now, the sample taken one step later, ADC_DELAY_S
    // after the strobed instant (korvane_adc_m)
    st.adc_strobe = adc_held;
    if (adc_held) u_adc.sample(u_demod_i.out_v, u_demod_q.out_v, adc_frac);
    adc_held = u_clocks.adc_strobe;
    if (adc_held) u_adc.hold(u_demod_i.out_v, u_demod_q.out_v);
    st.adc_i_v = u_adc.s_i_v;
    st.adc_q_v = u_adc.s_q_v;
    st.adc_code_i = u_adc.code_i;
    return st;
  endfunction
endmodule
