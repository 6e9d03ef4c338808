// korvane_tia_m: one resistive transimpedance amplifier (cells/korvane_tia.spice) at f0.
//
//   v(out) - vcm = H i_in,  H = -Z / (1 + (1 + Z s Cin) / A(s)),  s = j w0
//   Z = Rf / (1 + s Rf Cf)          the feedback network, Cf = Cf(code) (no TC)
//   A(s) = w_u / s                  the op-amp, unity-gain frequency w_u into its load
//   Cin                             the capacitance on the summing node: pad and op-amp input
//   Rf(T) = Rf27 f(T) / f(27), f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2   (the kit's TC, tnom 25 C)
// This is the only place where a resistor's temperature coefficient enters the model. w_u(T) is
// interpolated piecewise-linearly from its values at -40, 27 and 85 C, flat outside them
// (korvane_pkg::at_temp).
// The circuit settles in microseconds and a measurement lasts milliseconds: a code or
// temperature change takes effect at once.
module korvane_tia_m
  import korvane_pkg::*;
(
  input  real   f0_hz,
  input  real   temp_c,
  input  real   rf27_ohm,      // Rf at 27 C
  input  real   tc1,           // Rf's TC (1/C, 1/C^2)
  input  real   tc2,
  input  real   cf_f,          // Cf at the code
  input  real   cin_f,
  input  real   ugf_hz_m40,    // op-amp unity-gain frequency at -40, 27, 85 C
  input  real   ugf_hz_27,
  input  real   ugf_hz_85,
  input  cplx_t i_in,          // current into the input
  output cplx_t v_out,         // v(out) - vcm
  output real   rf_ohm         // Rf at temp_c
);
  cplx_t s, one, z, a, h;
  real rf;

  always_comb begin
    rf = rf27_ohm * rf_tc_factor(tc1, tc2, temp_c) / rf_tc_factor(tc1, tc2, 27.0);
    s = cx(0.0, 2.0 * PI * f0_hz);
    one = cx(1.0, 0.0);
    z = c_div(cx(rf, 0.0), c_add(one, c_scale(rf * cf_f, s)));
    a = c_div(cx(2.0 * PI * at_temp(temp_c, ugf_hz_m40, ugf_hz_27, ugf_hz_85), 0.0), s);
    h = c_scale(-1.0, c_div(z, c_add(one, c_div(c_add(one, c_scale(cin_f, c_mul(z, s))), a))));
  end

  assign v_out = c_mul(h, i_in);
  assign rf_ohm = rf;
endmodule
