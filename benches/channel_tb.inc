* The transient bench around korvane_channel, shared by the channel deck and the trim bench's
* decks (benches/trim.py): the deck sets lx, cx, T0, isig (motional current amplitude), acm (its
* AC magnitude for an .ac run, else 0), cpad,
* vcmv and code, includes one of benches/clocks_*.inc (which sets phref), and supplies vdd.
* - vcm from the chip: a source behind 50 ohm; bias: 10 uA into the pin with 10 Mohm and 1 pF;
* - the Cf code as static CMOS levels;
* - the sensor (benches/sensor.inc) with the drive voltage at the reference phase;
* - both Rf with the kit card's TC and thermal noise restored (benches/rrestore.inc);
* - clocks and ADC sampling phases through kit inverters, on a bench supply vddb, so that the
*   channel's supply current is that of vdd alone;
* - the ADC sampling inputs (benches/adc.inc) on outi and outq.
vddb vddb 0 {vdd}
vcms vcmx 0 {vcmv}
rcms vcmx vcm 50
ibs vdd ibias 10u
rbs vdd ibias 10meg
cbs vdd ibias 1p
vcf3 cf3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcf2 cf2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcf1 cf1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcf0 cf0 0 {vdd*(code-2*floor(code/2))}
xsen vcm drv inp inn korvane_sensor iamp={isig} acm={acm} cpad={cpad} vcmdc={vcmv} lx={lx} cx={cx}
vdrv drv vcm sin(0 1 {1/T0} 0 0 {phref})
xdut vdd 0 ibias vcm inp inn cf3 cf2 cf1 cf0 clki clkq outd outi outq korvane_channel
xrrp inp xdut.vtp korvane_rrestore w=0.35 l=67.83 nseg=2
xrrn inn xdut.vtn korvane_rrestore w=0.35 l=67.83 nseg=2
* the difference amplifier and the demodulators come from cells/ (signoff supplies the op-amp
* inside them, and the TIA and bias tree: signoff/korvane.toml)
.include cells/korvane_diffamp.spice
.include cells/korvane_demod.spice
* the card's TC on every other res_xhigh_po of the channel (korvane_rtc of benches/rrestore.inc:
* a noiseless conductance from the card's R0, no replica; transients carry no noise): in each of
* the five op-amps the bias resistor xr1 (vcn-vbn) and the nulling resistor xrz (o1-nz); the
* difference amplifier's four; each demodulator's four
* the TIA op-amps' inner nets have two names: xop_<net> in the extracted TIA (signoff flattens a
* drawn cell), xop.<net> in its schematic. Both restores are placed; the one whose nets do not
* exist in the simulated view sits on two nodes of its own (korvane_rtc ties each end to ground
* by 1e15 ohm) and does nothing; benches/trim.py checks, at every temperature's operating point,
* that one set sits on the op-amp's real nets (korvane_meas.tc_sets_attached)
.nodeset v(xdut.xtp.xop_nz)=0.65 v(xdut.xtn.xop_nz)=0.65 v(xdut.xtp.xop_o1)=0.65 v(xdut.xtn.xop_o1)=0.65
rhold_tctp1f_a xdut.xtp.xop_vcn 0 1e15
rhold_tctp1f_b xdut.xtp.xop_vbn 0 1e15
xtctpzf xdut.xtp.xop_o1 xdut.xtp.xop_nz korvane_rtc w=2.85 l=18
rhold_tctn1f_a xdut.xtn.xop_vcn 0 1e15
rhold_tctn1f_b xdut.xtn.xop_vbn 0 1e15
xtctnzf xdut.xtn.xop_o1 xdut.xtn.xop_nz korvane_rtc w=2.85 l=18
rhold_tctp1_a xdut.xtp.xop.vcn 0 1e15
rhold_tctp1_b xdut.xtp.xop.vbn 0 1e15
xtctpz xdut.xtp.xop.o1 xdut.xtp.xop.nz korvane_rtc w=2.85 l=18
rhold_tctn1_a xdut.xtn.xop.vcn 0 1e15
rhold_tctn1_b xdut.xtn.xop.vbn 0 1e15
xtctnz xdut.xtn.xop.o1 xdut.xtn.xop.nz korvane_rtc w=2.85 l=18
rhold_tcd1_a xdut.xd.xop.vcn 0 1e15
rhold_tcd1_b xdut.xd.xop.vbn 0 1e15
xtcdz xdut.xd.xop.o1 xdut.xd.xop.nz korvane_rtc w=2.85 l=18
rhold_tci1_a xdut.xdi.xop.vcn 0 1e15
rhold_tci1_b xdut.xdi.xop.vbn 0 1e15
xtciz xdut.xdi.xop.o1 xdut.xdi.xop.nz korvane_rtc w=2.85 l=18
rhold_tcq1_a xdut.xdq.xop.vcn 0 1e15
rhold_tcq1_b xdut.xdq.xop.vbn 0 1e15
xtcqz xdut.xdq.xop.o1 xdut.xdq.xop.nz korvane_rtc w=2.85 l=18
xtcdr1 xdut.vtp xdut.xd.nm korvane_rtc w=2.85 l=139.7
xtcdr2 xdut.xd.nm outd korvane_rtc w=2.85 l=139.7
xtcdr3 xdut.vtn xdut.xd.np korvane_rtc w=2.85 l=139.7
xtcdr4 xdut.xd.np vcm korvane_rtc w=2.85 l=139.7
xtcir1 xdut.xdi.a xdut.xdi.a2 korvane_rtc w=2.85 l=139.7
xtcir2 xdut.xdi.a2 outi korvane_rtc w=2.85 l=139.7
xtcir3 xdut.xdi.b xdut.xdi.b2 korvane_rtc w=2.85 l=139.7
xtcir4 xdut.xdi.b2 vcm korvane_rtc w=2.85 l=139.7
xtcqr1 xdut.xdq.a xdut.xdq.a2 korvane_rtc w=2.85 l=139.7
xtcqr2 xdut.xdq.a2 outq korvane_rtc w=2.85 l=139.7
xtcqr3 xdut.xdq.b xdut.xdq.b2 korvane_rtc w=2.85 l=139.7
xtcqr4 xdut.xdq.b2 vcm korvane_rtc w=2.85 l=139.7
xinvi clki_n 0 0 vddb vddb clki sky130_fd_sc_hd__inv_2
xinvq clkq_n 0 0 vddb vddb clkq sky130_fd_sc_hd__inv_2
xinvt trk_n 0 0 vddb vddb trk sky130_fd_sc_hd__inv_2
xinvr rst_n 0 0 vddb vddb rst sky130_fd_sc_hd__inv_2
xadi vddb 0 vcm outi trk rst csi korvane_adcin
xadq vddb 0 vcm outq trk rst csq korvane_adcin
* the period as the deck computed it, for the measurement scripts
bt0 t0 0 v={T0}
* initial guesses for the operating point (bench only): every amplifier's summing nodes and
* output at vcm. The kit's res_xhigh_po turns into a negative resistance at tens of volts, so a
* node reached only through such resistors (an op-amp input) has false solutions; gmin stepping
* found one (a demodulator input at -536 V) in one AC run of the trim bench (doc/failures.md).
.nodeset v(inp)=0.35 v(inn)=0.35 v(xdut.vtp)=0.35 v(xdut.vtn)=0.35 v(outd)=0.35
+ v(outi)=0.35 v(outq)=0.35 v(xdut.xd.nm)=0.35 v(xdut.xd.np)=0.35 v(xdut.xdi.a2)=0.35
+ v(xdut.xdi.b2)=0.35 v(xdut.xdq.a2)=0.35 v(xdut.xdq.b2)=0.35
* and every op-amp's Miller node pair (its nulling resistor's two ends), near their 0.6-0.7 V
.nodeset v(xdut.xtp.xop.nz)=0.65 v(xdut.xtn.xop.nz)=0.65 v(xdut.xd.xop.nz)=0.65
+ v(xdut.xdi.xop.nz)=0.65 v(xdut.xdq.xop.nz)=0.65 v(xdut.xtp.xop.o1)=0.65
+ v(xdut.xtn.xop.o1)=0.65 v(xdut.xd.xop.o1)=0.65 v(xdut.xdi.xop.o1)=0.65 v(xdut.xdq.xop.o1)=0.65
* and every op-amp's inner nodes near their operating points (tt, slow and fast within about
* 0.1 V: the trim bench's checked operating points, benches/trim.py op_guess), so that Newton
* converges from them without gmin stepping; the TIAs' under both of their names (flat in the
* extracted TIA; a name that does not exist is ignored)
.nodeset v(xdut.xtp.xop_a1)=1.53 v(xdut.xtp.xop_a2)=1.53 v(xdut.xtp.xop_tail)=1.21 v(xdut.xtp.xop_f1)=0.33 v(xdut.xtp.xop_f2)=0.33
+ v(xdut.xtp.xop_nx)=0.62 v(xdut.xtp.xop_vbn)=0.81 v(xdut.xtp.xop_vcn)=1.02 v(xdut.xtp.xop_o1)=0.66 v(xdut.xtp.xop_nz)=0.66
+ v(xdut.xtn.xop_a1)=1.53 v(xdut.xtn.xop_a2)=1.53 v(xdut.xtn.xop_tail)=1.21 v(xdut.xtn.xop_f1)=0.33 v(xdut.xtn.xop_f2)=0.33
+ v(xdut.xtn.xop_nx)=0.62 v(xdut.xtn.xop_vbn)=0.81 v(xdut.xtn.xop_vcn)=1.02 v(xdut.xtn.xop_o1)=0.66 v(xdut.xtn.xop_nz)=0.66
+ v(xdut.xtp.xop.a1)=1.53 v(xdut.xtp.xop.a2)=1.53 v(xdut.xtp.xop.tail)=1.21 v(xdut.xtp.xop.f1)=0.33 v(xdut.xtp.xop.f2)=0.33
+ v(xdut.xtp.xop.nx)=0.62 v(xdut.xtp.xop.vbn)=0.81 v(xdut.xtp.xop.vcn)=1.02 v(xdut.xtp.xop.o1)=0.66 v(xdut.xtp.xop.nz)=0.66
+ v(xdut.xtn.xop.a1)=1.53 v(xdut.xtn.xop.a2)=1.53 v(xdut.xtn.xop.tail)=1.21 v(xdut.xtn.xop.f1)=0.33 v(xdut.xtn.xop.f2)=0.33
+ v(xdut.xtn.xop.nx)=0.62 v(xdut.xtn.xop.vbn)=0.81 v(xdut.xtn.xop.vcn)=1.02 v(xdut.xtn.xop.o1)=0.66 v(xdut.xtn.xop.nz)=0.66
+ v(xdut.xd.xop.a1)=1.45 v(xdut.xd.xop.a2)=1.45 v(xdut.xd.xop.tail)=1.52 v(xdut.xd.xop.f1)=0.33 v(xdut.xd.xop.f2)=0.33
+ v(xdut.xd.xop.nx)=0.54 v(xdut.xd.xop.vbn)=0.81 v(xdut.xd.xop.vcn)=1.0 v(xdut.xd.xop.o1)=0.66 v(xdut.xd.xop.nz)=0.66
+ v(xdut.xdi.xop.a1)=1.53 v(xdut.xdi.xop.a2)=1.53 v(xdut.xdi.xop.tail)=1.21 v(xdut.xdi.xop.f1)=0.33 v(xdut.xdi.xop.f2)=0.33
+ v(xdut.xdi.xop.nx)=0.62 v(xdut.xdi.xop.vbn)=0.81 v(xdut.xdi.xop.vcn)=1.02 v(xdut.xdi.xop.o1)=0.66 v(xdut.xdi.xop.nz)=0.66
+ v(xdut.xdq.xop.a1)=1.53 v(xdut.xdq.xop.a2)=1.53 v(xdut.xdq.xop.tail)=1.21 v(xdut.xdq.xop.f1)=0.33 v(xdut.xdq.xop.f2)=0.33
+ v(xdut.xdq.xop.nx)=0.62 v(xdut.xdq.xop.vbn)=0.81 v(xdut.xdq.xop.vcn)=1.02 v(xdut.xdq.xop.o1)=0.66 v(xdut.xdq.xop.nz)=0.66
.nodeset v(xdut.bp)=0.85 v(xdut.bn)=0.85 v(xdut.bd)=0.85 v(xdut.bi)=0.85 v(xdut.bq)=0.85
