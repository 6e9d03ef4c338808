// korvane_diffamp_m: the difference amplifier (cells/korvane_diffamp.spice) at f0.
//
//   outd - vcm = (Gd_n vtn - Gd_p vtp) / (1 + s / (2 pi fd)),  s = j w0
// with vtp, vtn the TIA outputs less vcm: outd is in phase with the inp current, less the
// chain's lag. Gd_p and Gd_n carry the part's resistor mismatch; fd is the closed-loop pole.
module korvane_diffamp_m
  import korvane_pkg::*;
(
  input  real   f0_hz,
  input  real   gd_p,
  input  real   gd_n,
  input  real   fd_hz,
  input  cplx_t vtp,       // v(vtp) - vcm
  input  cplx_t vtn,       // v(vtn) - vcm
  output cplx_t outd       // v(outd) - vcm
);
  cplx_t pole;
  assign pole = cx(1.0, f0_hz / fd_hz);      // 1 + j w0 / (2 pi fd)
  assign outd = c_div(c_sub(c_scale(gd_n, vtn), c_scale(gd_p, vtp)), pole);
endmodule
