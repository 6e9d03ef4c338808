// korvane_diffamp_m: the difference amplifier (cells/korvane_diffamp.spice) at f0.
//
//   outd - vcm = (Gd_n vtn - Gd_p vtp) / (1 + s / (2 pi fd)),  s = j w0
// with vtp, vtn the TIA outputs less vcm: outd is in phase with the inp current, less the
// chain's lag. Gd_p and Gd_n carry the part's resistor mismatch; fd is the closed-loop pole.
// Gd_p, Gd_n and fd are each taken at -40, 27 and 85 C (the model bench's block simulations) and
// interpolated piecewise-linearly at temp_c, flat outside them (korvane_pkg::at_temp), as the
// TIA's op-amp bandwidth is: the amplifier's lag follows temperature by its block runs alone.
module korvane_diffamp_m
  import korvane_pkg::*;
(
  input  real   f0_hz,
  input  real   temp_c,
  input  real   gd_p_m40,  // Gd_p at -40, 27, 85 C
  input  real   gd_p_27,
  input  real   gd_p_85,
  input  real   gd_n_m40,  // Gd_n at -40, 27, 85 C
  input  real   gd_n_27,
  input  real   gd_n_85,
  input  real   fd_hz_m40, // closed-loop pole at -40, 27, 85 C
  input  real   fd_hz_27,
  input  real   fd_hz_85,
  input  cplx_t vtp,       // v(vtp) - vcm
  input  cplx_t vtn,       // v(vtn) - vcm
  output cplx_t outd       // v(outd) - vcm
);
  real gd_p, gd_n, fd_hz;
  cplx_t pole;
  always_comb begin
    gd_p = at_temp(temp_c, gd_p_m40, gd_p_27, gd_p_85);
    gd_n = at_temp(temp_c, gd_n_m40, gd_n_27, gd_n_85);
    fd_hz = at_temp(temp_c, fd_hz_m40, fd_hz_27, fd_hz_85);
    pole = cx(1.0, f0_hz / fd_hz);           // 1 + j w0 / (2 pi fd)
  end
  assign outd = c_div(c_sub(c_scale(gd_n, vtn), c_scale(gd_p, vtp)), pole);
endmodule
