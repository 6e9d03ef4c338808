* korvane_channel: the pickoff preamplifier and I/Q demodulator channel (top).
*
* Ports: vdd vss ibias vcm inp inn cf3 cf2 cf1 cf0 clki clkq outd outi outq
*   ibias  10 uA into the pin; vcm 0.35 V reference (MIM-decoupled here)
*   inp, inn  pickoff electrodes, held at vcm by the TIAs
*   cf3..cf0  Cf code shared by both TIAs (reset code 8)
*   clki, clkq  demodulator clocks (polarity chopped by the clock source)
*   outd  difference-amplifier output; outi, outq  demodulated I and Q to the ADC sampling inputs
* Signal convention: vtp = vcm - Rf i(inp) (lag), vtn = vcm - Rf i(inn);
* outd = vcm + Gd (vtn - vtp), in phase with the inp current; each demodulator +1 while its clock
* is high. Each feedback cell's out and fb pins are joined here (vtp, vtn, outd, outi, outq).

.subckt korvane_channel vdd vss ibias vcm inp inn cf3 cf2 cf1 cf0 clki clkq outd outi outq
xbias vdd vss ibias bp bn bd bi bq bl korvane_bias ; bias tree: one 10 uA sink per op-amp, 5 uA for the difference amplifier's first stage
xtp vdd vss bp vcm inp vtp vtp cf3 cf2 cf1 cf0 korvane_tia ; TIA of the inp electrode; out and fb joined by vtp
xtn vdd vss bn vcm inn vtn vtn cf3 cf2 cf1 cf0 korvane_tia ; TIA of the inn electrode; out and fb joined by vtn
xd vdd vss bd bl vcm vtn vtp outd outd korvane_diffamp ; difference amplifier: outd = vcm + (vtn - vtp)
xdi vdd vss bi vcm outd clki outi outi korvane_demod ; I demodulator
xdq vdd vss bq vcm outd clkq outq outq korvane_demod ; Q demodulator
* vcm decoupling: 2 x 2.5 pF MIM against the 50 ohm source and the switched loads
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; vcm decoupling: 35 x 35 um MIM, 2.5 pF
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; vcm decoupling: 35 x 35 um MIM, 2.5 pF

* estimated wire loads between the blocks (schematic only)
cw_vtp vtp vss 40f ; estimated wire load
cw_vtn vtn vss 40f ; estimated wire load
cw_outd outd vss 60f ; estimated wire load
cw_vcm vcm vss 100f ; estimated wire load
cw_inp inp vss 20f ; estimated wire load
cw_inn inn vss 20f ; estimated wire load
.ends korvane_channel
