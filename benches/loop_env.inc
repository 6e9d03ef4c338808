* Surroundings of the channel for the AC benches (loop gains, noise): the sensor with its pad
* (param cpad, no drive, its rx noiseless: these benches judge the channel, not the sensor),
* vcm behind 50 ohm, the bias source, static code and clock levels that a
* deck alters, the ADC sampling inputs tracking, the Rf restores (TC and noise) and the kit card's
* TC on every other res_xhigh_po of the channel (benches/rrestore.inc). The deck supplies vdd and
* includes benches/channel_open.inc and benches/rrestore.inc.
vcms vcmx 0 {vcmv}
rcms vcmx vcm 50
ibs vdd ibias 10u
rbs vdd ibias 10meg
cbs vdd ibias 1p
vcf3 cf3 0 {vdd}
vcf2 cf2 0 0
vcf1 cf1 0 0
vcf0 cf0 0 0
vcki clki 0 {vdd}
vckq clkq 0 0
vtrk trk 0 {vdd}
vrst rst 0 0
xsen vcm vcm inp inn korvane_sensor iamp=0 cpad={cpad} vcmdc={vcmv} lx={lx} cx={cx} rxnoisy=0
xadi vdd 0 vcm outi trk rst csi korvane_adcin
xadq vdd 0 vcm outq trk rst csq korvane_adcin
xrrp inp fb_tp korvane_rrestore w=0.35 l=67.83 nseg=2
xrrn inn fb_tn korvane_rrestore w=0.35 l=67.83 nseg=2
* the difference amplifier and the demodulators come from cells/ (signoff supplies the op-amp
* inside them, and the TIA and bias tree: signoff/korvane.toml)
.include cells/korvane_diffamp.spice
.include cells/korvane_demod.spice
* the card's TC on every other res_xhigh_po of the channel (korvane_rtc of benches/rrestore.inc:
* a noiseless conductance from the card's R0, no replica; benches/noise.sp adds the noise of the signal-path ones): in each of
* the five op-amps the bias resistor xr1 (vcn-vbn) and the nulling resistor xrz (o1-nz); the
* difference amplifier's four; each demodulator's four
* the TIA op-amps' inner nets have two names: xop_<net> in the extracted TIA (signoff flattens a
* drawn cell), xop.<net> in its schematic. Both restores are placed; the one whose nets do not
* exist in the simulated view sits on two nodes of its own (korvane_rtc ties each end to ground
* by 1e15 ohm) and does nothing; benches/trim.py checks, at every temperature's operating point,
* that one set sits on the op-amp's real nets (korvane_meas.tc_sets_attached)
* the TIA op-amps' other inner nets (a1, a2, tail, f1, f2, nx) under both names, each by 1e15 ohm
* to ground (1 fA at 1 V where the net is real, a node of its own where it is not), so that the
* supply-chosen guesses of benches/channel_open.inc, which are parameters, never name a missing
* node (the TC restores below hold vcn, vbn, o1 and nz the same way)
rhold_xtp_x_a1 xtp.xop_a1 0 1e15
rhold_xtp_x_a2 xtp.xop_a2 0 1e15
rhold_xtp_x_tail xtp.xop_tail 0 1e15
rhold_xtp_x_f1 xtp.xop_f1 0 1e15
rhold_xtp_x_f2 xtp.xop_f2 0 1e15
rhold_xtp_x_nx xtp.xop_nx 0 1e15
rhold_xtp_s_a1 xtp.xop.a1 0 1e15
rhold_xtp_s_a2 xtp.xop.a2 0 1e15
rhold_xtp_s_tail xtp.xop.tail 0 1e15
rhold_xtp_s_f1 xtp.xop.f1 0 1e15
rhold_xtp_s_f2 xtp.xop.f2 0 1e15
rhold_xtp_s_nx xtp.xop.nx 0 1e15
rhold_xtn_x_a1 xtn.xop_a1 0 1e15
rhold_xtn_x_a2 xtn.xop_a2 0 1e15
rhold_xtn_x_tail xtn.xop_tail 0 1e15
rhold_xtn_x_f1 xtn.xop_f1 0 1e15
rhold_xtn_x_f2 xtn.xop_f2 0 1e15
rhold_xtn_x_nx xtn.xop_nx 0 1e15
rhold_xtn_s_a1 xtn.xop.a1 0 1e15
rhold_xtn_s_a2 xtn.xop.a2 0 1e15
rhold_xtn_s_tail xtn.xop.tail 0 1e15
rhold_xtn_s_f1 xtn.xop.f1 0 1e15
rhold_xtn_s_f2 xtn.xop.f2 0 1e15
rhold_xtn_s_nx xtn.xop.nx 0 1e15
rhold_tctp1f_a xtp.xop_vcn 0 1e15
rhold_tctp1f_b xtp.xop_vbn 0 1e15
xtctpzf xtp.xop_o1 xtp.xop_nz korvane_rtc w=2.85 l=18
rhold_tctn1f_a xtn.xop_vcn 0 1e15
rhold_tctn1f_b xtn.xop_vbn 0 1e15
xtctnzf xtn.xop_o1 xtn.xop_nz korvane_rtc w=2.85 l=18
rhold_tctp1_a xtp.xop.vcn 0 1e15
rhold_tctp1_b xtp.xop.vbn 0 1e15
xtctpz xtp.xop.o1 xtp.xop.nz korvane_rtc w=2.85 l=18
rhold_tctn1_a xtn.xop.vcn 0 1e15
rhold_tctn1_b xtn.xop.vbn 0 1e15
xtctnz xtn.xop.o1 xtn.xop.nz korvane_rtc w=2.85 l=18
rhold_tcd1_a xd.xop.vcn 0 1e15
rhold_tcd1_b xd.xop.vbn 0 1e15
xtcdz xd.xop.o1 xd.xop.nz korvane_rtc w=2.85 l=18
rhold_tci1_a xdi.xop.vcn 0 1e15
rhold_tci1_b xdi.xop.vbn 0 1e15
xtciz xdi.xop.o1 xdi.xop.nz korvane_rtc w=2.85 l=18
rhold_tcq1_a xdq.xop.vcn 0 1e15
rhold_tcq1_b xdq.xop.vbn 0 1e15
xtcqz xdq.xop.o1 xdq.xop.nz korvane_rtc w=2.85 l=18
xtcdr1 vtp xd.nm korvane_rtc w=2.85 l=139.7
xtcdr2 xd.nm fb_d korvane_rtc w=2.85 l=139.7
xtcdr3 vtn xd.np korvane_rtc w=2.85 l=139.7
xtcdr4 xd.np vcm korvane_rtc w=2.85 l=139.7
xtcir1 xdi.a xdi.a2 korvane_rtc w=2.85 l=139.7
xtcir2 xdi.a2 fb_i korvane_rtc w=2.85 l=139.7
xtcir3 xdi.b xdi.b2 korvane_rtc w=2.85 l=139.7
xtcir4 xdi.b2 vcm korvane_rtc w=2.85 l=139.7
xtcqr1 xdq.a xdq.a2 korvane_rtc w=2.85 l=139.7
xtcqr2 xdq.a2 fb_q korvane_rtc w=2.85 l=139.7
xtcqr3 xdq.b xdq.b2 korvane_rtc w=2.85 l=139.7
xtcqr4 xdq.b2 vcm korvane_rtc w=2.85 l=139.7
