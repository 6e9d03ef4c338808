korvane opamp_ugf: the TIA op-amp's open-loop gain into its real load
* The inp TIA as in tia_loop (Cpad 10 pF, reset code 8, the difference amplifier, both
* demodulators and the wires behind it). Wanted: the op-amp's open-loop gain
*   A = -(v(out) - v(vcm)) / (v(in) - v(vcm))
* while its output drives its whole real load: the wires and the difference amplifier on out, and
* the feedback network as seen from out (Rf || the Cf array, its off units to vcm, the fb wire),
* ending in the summing node's load (pad, sensor, the op-amp's input, wires).
*
* Method. The TIA cell's op-amp - input IS its in pin, and its only opening is between its out and
* fb pins. The loop is opened there by lbrk (1e9 H: closed at DC, so every operating point is the
* channel's; open above 1 Hz, 6e10 ohm at 10 Hz) and fb is driven through cinj (1 F) by vinj: the
* source drives only the network's far end, so in moves through the network with its real load, and
* nothing is injected at out. The opening takes the network off out; a bench copy puts it back: a
* second korvane_tia (xtl: the same cell and code, so the same Rf, Cf array, off units, switches and
* wires) with its fb pin on out and its in pin on a copy of the summing node's load (cpad, the pad
* wire, the sensor's feedthrough; the sensor's motional branch, 4 fF behind 80 Mohm, is left out:
* under 0.05% of the pad's admittance from 10 Hz up). The copy's op-amp is its own summing node's
* load, as in the real TIA; it is held at its operating point by its own 1e9 H loop (lcl), and its
* output is held still at AC by col (1 F), else that loop would feed its gain (1e5 at 10 Hz) back
* into the copy's summing node as an admittance far above the pad's. Its input admittance is the
* real op-amp's less the Miller feedback from its output, which reaches the inputs only through the
* folded-cascode nodes (left out). Its 10 uA bias is a bench sink. The Rf copy and the copy's op-amp resistors get the card's TC as the
* real ones do (benches/loop_env.inc). So out carries its real load and A is read directly.
* Two other readings are wrong: -v(out)/v(in) with a voltage injected at the out/fb opening (the
* source's current through the network into the op-amp's output impedance counts as gain, and the
* phase at the crossing is far from a two-stage amplifier's), and the return ratio over the
* network's transfer, T / beta, which is A near the crossing but not at low frequency, where the
* 50 ohm vcm source closes a second loop through the op-amp's + input that the opening does not
* cut.
* The bandwidth is the lower of the first |A| = 1 crossing and the single-pole extrapolation: the
* nulling resistor's zero, below the crossing, lifts a shelf of gain above 0 dB, and the crossing
* then lies far above gm1/Cc (this bench at slow, extracted op-amp and TIA: 12.6 MHz against
* 3.55); where the gain falls faster than one pole before it crosses (fast), the crossing is the
* lower. The extrapolation is |A| f where A is one pole: the first run, up from 10 Hz and at least
* 0.2 decade long, where the local slope of log|A| on log f is within 0.05 of -1 and |A| is more
* than 10 dB above 1 (the slope near a crossing after a shelf passes -1 too) and more than 10 dB
* below its 10 Hz value; the figure is the median of |A| f over that run, which a stray point at
* either end does not move. With no crossing or no such run ugf_mhz is not printed, and the row
* then fails.
* tests/test_opamp_ugf.py runs this method on a single-pole amplifier with korvane_tia's pins,
* whose A is known (UGF within 0.1%), and shows the injected reading's error there (|A| 2.3 and
* -31 deg where the known A is 1 and -88 deg); and on a two-stage amplifier whose zero lifts such
* a shelf (crossing 3.7 times gm1/Cc), where it must give gm1/Cc within 3%, not the crossing.
* Prints ugf_mhz, ugf_cross_mhz (|A| = 1), gbw_mhz (the extrapolation, read from gbw_lo_hz to
* gbw_hi_hz), ph_ugf_deg (phase of A at the crossing: 0 deg at DC, falling) and a0_db (|A| at
* 10 Hz).
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}

* the channel of benches/channel_open.inc, the inp TIA's out/fb join replaced by the opening
* (tests/test_opamp_ugf.py checks that the two differ only there)
xbias vdd 0 ibias bp bn bd bi bq bl korvane_bias
xtp vdd 0 bp vcm inp vtp fb_tp cf3 cf2 cf1 cf0 korvane_tia
lbrk fb_tp vtp 1e9
cinj drv fb_tp 1
vinj drv 0 dc 0 ac 1
xtn vdd 0 bn vcm inn vtn fb_tn cf3 cf2 cf1 cf0 korvane_tia
vj_tn fb_tn vtn dc 0 ac 0
xd vdd 0 bd bl vcm vtn vtp outd fb_d korvane_diffamp
vj_d fb_d outd dc 0 ac 0
xdi vdd 0 bi vcm outd clki outi fb_i korvane_demod
vj_i fb_i outi dc 0 ac 0
xdq vdd 0 bq vcm outd clkq outq fb_q korvane_demod
vj_q fb_q outq dc 0 ac 0
xcv1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcv2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
cw_vtp vtp 0 40f
cw_vtn vtn 0 40f
cw_outd outd 0 60f
cw_vcm vcm 0 100f
cw_inp inp 0 20f
cw_inn inn 0 20f
.nodeset v(inp)=0.35 v(inn)=0.35 v(vtp)=0.35 v(vtn)=0.35 v(outd)=0.35 v(outi)=0.35
+ v(outq)=0.35 v(xd.nm)=0.35 v(xd.np)=0.35 v(xdi.a2)=0.35 v(xdi.b2)=0.35 v(xdq.a2)=0.35
+ v(xdq.b2)=0.35
.nodeset v(xtp.xop.nz)=0.65 v(xtn.xop.nz)=0.65 v(xd.xop.nz)=0.65
+ v(xdi.xop.nz)=0.65 v(xdq.xop.nz)=0.65 v(xtp.xop.o1)=0.65
+ v(xtn.xop.o1)=0.65 v(xd.xop.o1)=0.65 v(xdi.xop.o1)=0.65 v(xdq.xop.o1)=0.65
* and every op-amp's inner nodes near their operating points (as benches/channel_open.inc), so
* that Newton converges from them without gmin stepping (the kit resistor's 'out of range'
* message during gmin stepping voided this bench at ff, 1.7 V, -40 C); a name that does not
* exist in the simulated view is ignored
.nodeset v(xtp.xop_a1)=1.53 v(xtp.xop_a2)=1.53 v(xtp.xop_tail)=1.21 v(xtp.xop_f1)=0.33 v(xtp.xop_f2)=0.33 v(xtp.xop_nx)=0.62 v(xtp.xop_vbn)=0.81 v(xtp.xop_vcn)=1.02 v(xtp.xop_o1)=0.66 v(xtp.xop_nz)=0.66
.nodeset v(xtp.xop.a1)=1.53 v(xtp.xop.a2)=1.53 v(xtp.xop.tail)=1.21 v(xtp.xop.f1)=0.33 v(xtp.xop.f2)=0.33 v(xtp.xop.nx)=0.62 v(xtp.xop.vbn)=0.81 v(xtp.xop.vcn)=1.02 v(xtp.xop.o1)=0.66 v(xtp.xop.nz)=0.66
.nodeset v(xtn.xop_a1)=1.53 v(xtn.xop_a2)=1.53 v(xtn.xop_tail)=1.21 v(xtn.xop_f1)=0.33 v(xtn.xop_f2)=0.33 v(xtn.xop_nx)=0.62 v(xtn.xop_vbn)=0.81 v(xtn.xop_vcn)=1.02 v(xtn.xop_o1)=0.66 v(xtn.xop_nz)=0.66
.nodeset v(xtn.xop.a1)=1.53 v(xtn.xop.a2)=1.53 v(xtn.xop.tail)=1.21 v(xtn.xop.f1)=0.33 v(xtn.xop.f2)=0.33 v(xtn.xop.nx)=0.62 v(xtn.xop.vbn)=0.81 v(xtn.xop.vcn)=1.02 v(xtn.xop.o1)=0.66 v(xtn.xop.nz)=0.66
.nodeset v(xtl.xop_a1)=1.53 v(xtl.xop_a2)=1.53 v(xtl.xop_tail)=1.21 v(xtl.xop_f1)=0.33 v(xtl.xop_f2)=0.33 v(xtl.xop_nx)=0.62 v(xtl.xop_vbn)=0.81 v(xtl.xop_vcn)=1.02 v(xtl.xop_o1)=0.66 v(xtl.xop_nz)=0.66
.nodeset v(xtl.xop.a1)=1.53 v(xtl.xop.a2)=1.53 v(xtl.xop.tail)=1.21 v(xtl.xop.f1)=0.33 v(xtl.xop.f2)=0.33 v(xtl.xop.nx)=0.62 v(xtl.xop.vbn)=0.81 v(xtl.xop.vcn)=1.02 v(xtl.xop.o1)=0.66 v(xtl.xop.nz)=0.66
.nodeset v(xd.xop.a1)=1.45 v(xd.xop.a2)=1.45 v(xd.xop.tail)=1.52 v(xd.xop.f1)=0.33 v(xd.xop.f2)=0.33 v(xd.xop.nx)=0.54 v(xd.xop.vbn)=0.81 v(xd.xop.vcn)=1.0 v(xd.xop.o1)=0.66 v(xd.xop.nz)=0.66
.nodeset v(xdi.xop.a1)=1.53 v(xdi.xop.a2)=1.53 v(xdi.xop.tail)=1.21 v(xdi.xop.f1)=0.33 v(xdi.xop.f2)=0.33 v(xdi.xop.nx)=0.62 v(xdi.xop.vbn)=0.81 v(xdi.xop.vcn)=1.02 v(xdi.xop.o1)=0.66 v(xdi.xop.nz)=0.66
.nodeset v(xdq.xop.a1)=1.53 v(xdq.xop.a2)=1.53 v(xdq.xop.tail)=1.21 v(xdq.xop.f1)=0.33 v(xdq.xop.f2)=0.33 v(xdq.xop.nx)=0.62 v(xdq.xop.vbn)=0.81 v(xdq.xop.vcn)=1.02 v(xdq.xop.o1)=0.66 v(xdq.xop.nz)=0.66
.nodeset v(bp)=0.85 v(bn)=0.85 v(bd)=0.85 v(bi)=0.85 v(bq)=0.85 v(ibl)=0.85

* the copy of the load that the opening takes off out
xtl vdd 0 ibl vcm inl outl vtp cf3 cf2 cf1 cf0 korvane_tia
ibl ibl 0 10u
lcl outl inl 1e9
col outl 0 1
cpl inl 0 {cpad}
cwl inl 0 20f
cftl vcm inl 100a
xtcrl inl vtp korvane_rtc w=0.35 l=67.83 nseg=2
* the copy's op-amp inner nets, under both of their names (see benches/loop_env.inc)
rhold_tcl1f_a xtl.xop_vcn 0 1e15
rhold_tcl1f_b xtl.xop_vbn 0 1e15
xtclzf xtl.xop_o1 xtl.xop_nz korvane_rtc w=2.85 l=18
.nodeset v(xtl.xop_nz)=0.65 v(xtl.xop_o1)=0.65
rhold_tcl1_a xtl.xop.vcn 0 1e15
rhold_tcl1_b xtl.xop.vbn 0 1e15
xtclz xtl.xop.o1 xtl.xop.nz korvane_rtc w=2.85 l=18
.nodeset v(inl)=0.35 v(outl)=0.35 v(xtl.xop.nz)=0.65 v(xtl.xop.o1)=0.65

.control
* operating point: Newton from the .nodeset guesses, then dynamic gmin stepping. Not the transient
* start of the other AC benches: lbrk and lcl (1e9 H) would hold their nodes for far longer than
* such a transient. A false solution (the kit's res_xhigh_po has them) cannot pass silently: every
* op-amp's summing node and output must sit within 20 mV of vcm and vcm within 20 mV of vcmv,
* or nothing is measured and the run gives no figure (op_dev_mv, the largest deviation, is printed).
optran 1 1 0 100n 100u 0
op
let dv = vector(9)
let dv[0] = abs(v(vtp) - v(vcm))
let dv[1] = abs(v(inp) - v(vcm))
let dv[2] = abs(v(vtn) - v(vcm))
let dv[3] = abs(v(outd) - v(vcm))
let dv[4] = abs(v(outi) - v(vcm))
let dv[5] = abs(v(outq) - v(vcm))
let dv[6] = abs(v(outl) - v(vcm))
let dv[7] = abs(v(inl) - v(vcm))
let dv[8] = abs(v(vcm) - 0.35)
let op_dev_mv = 1e3*vecmax(dv)
echo "op_dev_mv = $&op_dev_mv"
if op_dev_mv < 20
  ac dec 40 10 1g
  let aol = -(v(vtp) - v(vcm)) / (v(inp) - v(vcm))
  let amag = abs(aol)
  let aph = 180/pi*cph(aol)
  let ugf = -1
  meas ac ugf when amag=1 fall=1
  meas ac phu find aph at=ugf
  meas ac a0 find amag at=10
  let fr = real(frequency)
  let la = log10(amag)
  let lf = log10(fr)
  let kn = length(la)
  let gk = 1
  let g0 = 0
  let gn = 0
  let gspan = 0
  while gk < kn - 1
    let gsl = (la[gk+1] - la[gk-1]) / (lf[gk+1] - lf[gk-1])
    if abs(gsl + 1) < 0.05 and amag[gk] > sqrt(10) and amag[gk] < a0/sqrt(10)
      if gn = 0
        let g0 = gk
      end
      let gn = gn + 1
      let gspan = lf[gk] - lf[g0]
    else
      if gspan >= 0.2
        break
      end
      let gn = 0
      let gspan = 0
    end
    let gk = gk + 1
  end
  if gspan >= 0.2
    let gp = amag[g0,g0+gn-1] * fr[g0,g0+gn-1]
    let mlo = 0
    let mhi = 0
    let gi = 0
    while gi < gn
      let below = gn*mean(gp lt gp[gi])
      let upto = gn*mean(gp le gp[gi])
      if below < floor((gn-1)/2) + 0.5 and upto > floor((gn-1)/2) + 0.5
        let mlo = gp[gi]
      end
      if below < floor(gn/2) + 0.5 and upto > floor(gn/2) + 0.5
        let mhi = gp[gi]
      end
      let gi = gi + 1
    end
    let gbw_mhz = (mlo + mhi)/2e6
    let gbw_lo_hz = fr[g0]
    let gbw_hi_hz = fr[g0+gn-1]
    echo "gbw_mhz = $&gbw_mhz"
    echo "gbw_lo_hz = $&gbw_lo_hz"
    echo "gbw_hi_hz = $&gbw_hi_hz"
  else
    echo "opamp_ugf: no single-pole run of 0.2 decade, no gain-bandwidth figure"
  end
  if ugf > 0
    let ugf_cross_mhz = ugf/1e6
    echo "ugf_cross_mhz = $&ugf_cross_mhz"
    echo "ph_ugf_deg = $&phu"
  end
  if ugf > 0 and gspan >= 0.2
    let ugf_mhz = gbw_mhz
    if ugf_cross_mhz < gbw_mhz
      let ugf_mhz = ugf_cross_mhz
    end
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "opamp_ugf: no crossing or no gain-bandwidth figure, no ugf_mhz"
  end
  let a0_db = 20*log10(a0)
  echo "a0_db = $&a0_db"
else
  echo "opamp_ugf: false operating point, nothing measured"
end
.endc
.end
