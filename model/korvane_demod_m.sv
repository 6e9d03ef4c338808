// korvane_demod_m: one synchronous demodulator (cells/korvane_demod.spice) in the time domain.
//
// The commutator gives u = gdm c outd, c = +1 while its clock is high and -1 while it is low;
// the op-amp loop that follows it is one pole at fdm, so its jumps at the clock edges go through
// the pole; the op-amp's offset adds vos at the output, unmodulated (chopping removes it):
//   tau dy/dt = u - y,  tau = 1 / (2 pi fdm),   v(out) - vcm = y + vos
// gdm and fdm are each taken at -40, 27 and 85 C (the model bench's block simulations) and
// interpolated piecewise-linearly at temp_c, flat outside them (korvane_pkg::at_temp), as the
// TIA's op-amp bandwidth is.
// Exact discretisation over a step of h = T0 / STEPS (tau, 50 to 100 ns, is shorter than h):
// u held first-order across the step (the clock, constant within it, changes only on a step
// boundary), e = exp(-h / tau), k = (tau / h)(1 - e):
//   y1   = e y0 + (1 - e) u0 + (1 - k) (u1 - u0)
//   area = integral of y over the step
//        = tau (1 - e) y0 + (h - tau (1 - e)) u0 + (h/2 - tau + tau k) (u1 - u0)
// The pole delays the smooth part of u by tau: the ADC samples' zero of I moves by w0 tau
// = f0 / fdm rad, while the integral over whole cycles (the continuous mean) keeps its zero.
//
// Stepped by the channel: restart() empties the pole, step() advances it one step.
module korvane_demod_m
  import korvane_pkg::*;
#(
  parameter int STEPS = 1920              // time steps a cycle of f0
) (
  input real f0_hz,
  input real temp_c,
  input real gdm_m40,                     // gain magnitude of the commutator and amplifier
  input real gdm_27,                      //   at -40, 27, 85 C
  input real gdm_85,
  input real fdm_hz_m40,                  // closed-loop pole at -40, 27, 85 C
  input real fdm_hz_27,
  input real fdm_hz_85,
  input real vos_v                        // output offset
);
  real gdm, fdm_hz, h, tau, e, k;
  always_comb begin
    gdm = at_temp(temp_c, gdm_m40, gdm_27, gdm_85);
    fdm_hz = at_temp(temp_c, fdm_hz_m40, fdm_hz_27, fdm_hz_85);
    h = 1.0 / (f0_hz * STEPS);
    tau = 1.0 / (2.0 * PI * fdm_hz);
    e = $exp(-h / tau);
    k = tau / h * (1.0 - e);
  end

  real y;              // the pole's state at the step's end
  real out_v;          // v(out) - vcm at the step's end
  real area_vs;        // integral of v(out) - vcm over the last step

  function automatic void restart();
    y = 0.0;
    out_v = vos_v;
    area_vs = 0.0;
  endfunction

  // one step: c the commutator's sign over it, d0 and d1 outd - vcm at its two ends
  function automatic void step(real c, real d0, real d1);
    real u0 = gdm * c * d0;
    real u1 = gdm * c * d1;
    area_vs = tau * (1.0 - e) * y + (h - tau * (1.0 - e)) * u0
            + (h / 2.0 - tau + tau * k) * (u1 - u0) + vos_v * h;
    y = e * y + (1.0 - e) * u0 + (1.0 - k) * (u1 - u0);
    out_v = y + vos_v;
  endfunction
endmodule
