// korvane_sensor_m: the sensor's motional current into each pickoff electrode, as phasors at f0.
//
// i(t) = A_rate sin(w t) + A_quad sin(w t - 90 deg): time zero is the rising zero crossing of the
// motional current with rate alone; the drive reference is sin(w t), so rate is in phase with it
// and quadrature lags it by 90 deg (doc/conventions.md). The equal and opposite current flows
// into inn: i_inp = +i, i_inn = -i. As phasors (x = Im{X e^(j w t)}): I = A_rate - j A_quad.
module korvane_sensor_m
  import korvane_pkg::*;
(
  input  real   rate_a,   // A, amplitude of the rate current
  input  real   quad_a,   // A, amplitude of the quadrature current
  output cplx_t i_inp,    // current into inp
  output cplx_t i_inn     // current into inn
);
  assign i_inp = cx(rate_a, -quad_a);
  assign i_inn = c_scale(-1.0, i_inp);
endmodule
