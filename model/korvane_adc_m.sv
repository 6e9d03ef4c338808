// korvane_adc_m: the ADC's samples of outi - vcm and outq - vcm, 16 a cycle, ADC_DELAY_S after
// the instants the clock source strobes (reference phases 12.75 + k 22.5 deg), and the code of
// the I sample that the trim logic reads: round((outi - vcm) / 20 uV), saturated to 16 bits.
// The delay is under one time step: hold() keeps the outputs at the strobed step, sample() takes
// the next step's and interpolates at the fraction frac of the step between them (the outputs
// carry no clock edge within 11 deg of a sample instant).
module korvane_adc_m
  import korvane_pkg::*;
();
  real s_i_v;          // the last samples
  real s_q_v;
  shortint code_i;     // the last I sample's code

  function automatic shortint quantise(real v);
    real x = v / ADC_LSB_V;
    if (x >= 32767.0) return 16'sd32767;
    if (x <= -32768.0) return -16'sd32768;
    return shortint'(x);       // a cast to an integer rounds to the nearest, half away from zero
  endfunction

  real h_i_v, h_q_v;   // the outputs at the strobed step

  function automatic void hold(real vi, real vq);
    h_i_v = vi;
    h_q_v = vq;
  endfunction

  function automatic void sample(real vi, real vq, real frac);
    s_i_v = h_i_v + frac * (vi - h_i_v);
    s_q_v = h_q_v + frac * (vq - h_q_v);
    code_i = quantise(s_i_v);
  endfunction
endmodule
