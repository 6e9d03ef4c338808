// korvane_adc_m: the ADC's samples of outi - vcm and outq - vcm, 16 a cycle, at the instants the
// clock source strobes (reference phases 12.75 + k 22.5 deg), and the code of the I sample that
// the trim logic reads: round((outi - vcm) / 20 uV), saturated to 16 bits.
// Sampled by the channel: sample() takes one pair.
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

  function automatic void sample(real vi, real vq);
    s_i_v = vi;
    s_q_v = vq;
    code_i = quantise(vi);
  endfunction
endmodule
