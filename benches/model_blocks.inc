* Block simulations for the channel's model (benches/model.py): each block alone, fed by a bench
* source, loaded by its next stage, the card's TC on every res_xhigh_po (benches/rrestore.inc).
* benches/model.py writes the deck around this file (the corner's models and cells, vdd, .temp,
* the .control part that measures) and includes cells/korvane_diffamp.spice,
* cells/korvane_demod.spice, benches/sensor.inc, benches/adc.inc and benches/rrestore.inc.
* The blocks share vdd, the code sources and the ADC inputs' DC controls only; each has its own
* vcm source (50 ohm) and its own 10 uA bias sinks, so that an AC source of one block does not
* reach another: the AC sources of several blocks may be on in one analysis (benches/model.py).
*
* Why alone and not in korvane_channel: the model's figures are checked against the whole
* transistor channel (benches/model.py); a fault in how the top cell wires its blocks must show
* there as a difference, so the blocks' parameters may not come from the top cell.
*
* TIA block (the inp TIA): its electrode with the pad (param cpad; the sensor's motional branch
* and feedthrough, no drive), the other electrode held at vcm, a test current iin into inp, out
* and fb joined by vtp, loaded by the difference amplifier's inverting input (its other input at
* vcm, its loop closed), the Rf restore beside Rf.
* Z(f) = (v(vtp) - v(vcmt)) / I: about -Rf at 10 Hz, -Rf / (1 + j w Rf Cf) at f0.
.param lx=730000 cx=4f cpad=10p vcmv=0.35 code=8
vcmt vcmtx 0 {vcmv}
rcmt vcmtx vcmt 50
ibt ibt 0 10u
rbt ibt 0 10meg
cbt ibt 0 1p
ibtl ibtl 0 10u
ibtll ibtll 0 5u
rbtll ibtll 0 10meg
rbtl ibtl 0 10meg
cbtl ibtl 0 1p
vcf3 cf3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcf2 cf2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcf1 cf1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcf0 cf0 0 {vdd*(code-2*floor(code/2))}
xsen vcmt vcmt inp inn korvane_sensor iamp=0 cpad={cpad} vcmdc={vcmv} lx={lx} cx={cx} rxnoisy=0
vinn inn vcmt 0
iin 0 inp dc 0 ac 0
xtp vdd 0 ibt vcmt inp vtp vtp cf3 cf2 cf1 cf0 korvane_tia
xrrp inp vtp korvane_rrestore w=0.35 l=67.83 nseg=2
xtl vdd 0 ibtl ibtll vcmt vcmt vtp outtl outtl korvane_diffamp
* the TIA op-amp's inner nets under both names (xop_<net> extracted, xop.<net> schematic: the one
* absent sits on nodes of its own, benches/loop_env.inc)
rhold_tctp1f_a xtp.xop_vcn 0 1e15
rhold_tctp1f_b xtp.xop_vbn 0 1e15
xtctpzf xtp.xop_o1 xtp.xop_nz korvane_rtc w=2.85 l=18
rhold_tctp1_a xtp.xop.vcn 0 1e15
rhold_tctp1_b xtp.xop.vbn 0 1e15
xtctpz xtp.xop.o1 xtp.xop.nz korvane_rtc w=2.85 l=18
rhold_tctl1_a xtl.xop.vcn 0 1e15
rhold_tctl1_b xtl.xop.vbn 0 1e15
xtctlz xtl.xop.o1 xtl.xop.nz korvane_rtc w=2.85 l=18
xtctlr1 vtp xtl.nm korvane_rtc w=2.85 l=139.7
xtctlr2 xtl.nm outtl korvane_rtc w=2.85 l=139.7
xtctlr3 vcmt xtl.np korvane_rtc w=2.85 l=139.7
xtctlr4 xtl.np vcmt korvane_rtc w=2.85 l=139.7

* Difference-amplifier block: its inputs driven by bench sources (the TIAs' outputs are op-amp
* outputs in closed loop, ohms at f0), out and fb joined by outd, loaded by both demodulators
* (one clock high, one low) with their ADC sampling inputs tracking.
* gd_p = -(v(outdb) - v(vcmd)) / v(negd) with vnd's AC alone, gd_n = (v(outdb) - v(vcmd)) / v(posd)
* with vpd's AC alone.
vcmd vcmdx 0 {vcmv}
rcmd vcmdx vcmd 50
ibd ibd 0 10u
ibdl ibdl 0 5u
rbdl ibdl 0 10meg
rbd ibd 0 10meg
cbd ibd 0 1p
ibdi ibdi 0 10u
rbdi ibdi 0 10meg
cbdi ibdi 0 1p
ibdq ibdq 0 10u
rbdq ibdq 0 10meg
cbdq ibdq 0 1p
vpd posd vcmd dc 0 ac 0
vnd negd vcmd dc 0 ac 0
xdb vdd 0 ibd ibdl vcmd posd negd outdb outdb korvane_diffamp
vckdi ckdi 0 {vdd}
vckdq ckdq 0 0
xdli vdd 0 ibdi vcmd outdb ckdi outdli outdli korvane_demod
xdlq vdd 0 ibdq vcmd outdb ckdq outdlq outdlq korvane_demod
vtrkd trkd 0 {vdd}
vrstd rstd 0 0
xadli vdd 0 vcmd outdli trkd rstd csdli korvane_adcin
xadlq vdd 0 vcmd outdlq trkd rstd csdlq korvane_adcin
rhold_tcdb1_a xdb.xop.vcn 0 1e15
rhold_tcdb1_b xdb.xop.vbn 0 1e15
xtcdbz xdb.xop.o1 xdb.xop.nz korvane_rtc w=2.85 l=18
xtcdbr1 negd xdb.nm korvane_rtc w=2.85 l=139.7
xtcdbr2 xdb.nm outdb korvane_rtc w=2.85 l=139.7
xtcdbr3 posd xdb.np korvane_rtc w=2.85 l=139.7
xtcdbr4 xdb.np vcmd korvane_rtc w=2.85 l=139.7
rhold_tcdli1_a xdli.xop.vcn 0 1e15
rhold_tcdli1_b xdli.xop.vbn 0 1e15
xtcdliz xdli.xop.o1 xdli.xop.nz korvane_rtc w=2.85 l=18
rhold_tcdlq1_a xdlq.xop.vcn 0 1e15
rhold_tcdlq1_b xdlq.xop.vbn 0 1e15
xtcdlqz xdlq.xop.o1 xdlq.xop.nz korvane_rtc w=2.85 l=18

* Demodulator blocks: two copies, one with its clock held high (gain +1: xdm), one with its clock
* held low (gain -1: xdmb), so that one operating point serves both states; each has its input
* driven by a bench source (the difference amplifier's output, a closed-loop op-amp output), out
* and fb joined (outm, outmb), and is loaded by the ADC sampling input (tracking); each has its own
* vcm source and bias sink.
* gdm = |v(outm) - v(vcmm)| / |v(inm)| at 1 kHz in each state; its closed-loop delay from the
* phase at 100 kHz, tau = -(phase(100 kHz) - phase(1 kHz)) / (2 pi (100 kHz - 1 kHz)), the delay
* that moves the ADC samples' zero of I by w0 tau.
vcmm vcmmx 0 {vcmv}
rcmm vcmmx vcmm 50
ibm ibm 0 10u
rbm ibm 0 10meg
cbm ibm 0 1p
vinm inm vcmm dc 0 ac 0
vckm ckm 0 {vdd}
xdm vdd 0 ibm vcmm inm ckm outm outm korvane_demod
vtrkm trkm 0 {vdd}
vrstm rstm 0 0
xadm vdd 0 vcmm outm trkm rstm csm korvane_adcin
rhold_tcm1_a xdm.xop.vcn 0 1e15
rhold_tcm1_b xdm.xop.vbn 0 1e15
xtcmz xdm.xop.o1 xdm.xop.nz korvane_rtc w=2.85 l=18
xtcmr1 xdm.a xdm.a2 korvane_rtc w=2.85 l=139.7
xtcmr2 xdm.a2 outm korvane_rtc w=2.85 l=139.7
xtcmr3 xdm.b xdm.b2 korvane_rtc w=2.85 l=139.7
xtcmr4 xdm.b2 vcmm korvane_rtc w=2.85 l=139.7
vcmmb vcmmbx 0 {vcmv}
rcmmb vcmmbx vcmmb 50
ibmb ibmb 0 10u
rbmb ibmb 0 10meg
cbmb ibmb 0 1p
vinmb inmb vcmmb dc 0 ac 0
vckmb ckmb 0 0
xdmb vdd 0 ibmb vcmmb inmb ckmb outmb outmb korvane_demod
xadmb vdd 0 vcmmb outmb trkm rstm csmb korvane_adcin
xtcmb1 xdmb.xop.vcn xdmb.xop.vbn korvane_rtc w=1.41 l=12.9
xtcmbz xdmb.xop.o1 xdmb.xop.nz korvane_rtc w=2.85 l=12.22
xtcmbr1 xdmb.a xdmb.a2 korvane_rtc w=2.85 l=139.7
xtcmbr2 xdmb.a2 outmb korvane_rtc w=2.85 l=139.7
xtcmbr3 xdmb.b xdmb.b2 korvane_rtc w=2.85 l=139.7
xtcmbr4 xdmb.b2 vcmmb korvane_rtc w=2.85 l=139.7

* the corner's sheet resistance of res_xhigh_po, read by the deck (the kit's tc1 follows it)
brs rsq 0 v={sw_sky130_fd_pr__res_xhigh_po_rs}
rrs rsq 0 1meg

* operating-point guesses (as benches/channel_open.inc): every signal node at vcm, the
* demodulators' resistor taps at vcm, every op-amp's inner nodes near their operating points (the
* TIA's under both of its names; a name that does not exist is ignored), the bias pins at 0.85 V
.nodeset v(inp)=0.35 v(vtp)=0.35 v(outtl)=0.35 v(xtl.nm)=0.35 v(xtl.np)=0.35
.nodeset v(outdb)=0.35 v(xdb.nm)=0.35 v(xdb.np)=0.35 v(outdli)=0.35 v(outdlq)=0.35 v(outm)=0.35
.nodeset v(xdli.a2)=0.35 v(xdli.b2)=0.35 v(xdlq.a2)=0.35 v(xdlq.b2)=0.35 v(xdm.a2)=0.35 v(xdm.b2)=0.35
.nodeset v(outmb)=0.35 v(xdmb.a2)=0.35 v(xdmb.b2)=0.35
.nodeset v(ibt)=0.85 v(ibtl)=0.85 v(ibd)=0.85 v(ibdi)=0.85 v(ibdq)=0.85 v(ibm)=0.85 v(ibmb)=0.85
.nodeset v(xtp.xop_a1)=1.53 v(xtp.xop_a2)=1.53 v(xtp.xop_tail)=1.21 v(xtp.xop_f1)=0.33 v(xtp.xop_f2)=0.33 v(xtp.xop_nx)=0.62 v(xtp.xop_vbn)=0.81 v(xtp.xop_vcn)=1.02 v(xtp.xop_o1)=0.66 v(xtp.xop_nz)=0.66
.nodeset v(xtp.xop.a1)=1.53 v(xtp.xop.a2)=1.53 v(xtp.xop.tail)=1.21 v(xtp.xop.f1)=0.33 v(xtp.xop.f2)=0.33 v(xtp.xop.nx)=0.62 v(xtp.xop.vbn)=0.81 v(xtp.xop.vcn)=1.02 v(xtp.xop.o1)=0.66 v(xtp.xop.nz)=0.66
.nodeset v(xtl.xop.a1)=1.45 v(xtl.xop.a2)=1.45 v(xtl.xop.tail)=1.52 v(xtl.xop.f1)=0.33 v(xtl.xop.f2)=0.33 v(xtl.xop.nx)=0.54 v(xtl.xop.vbn)=0.81 v(xtl.xop.vcn)=1.0 v(xtl.xop.o1)=0.66 v(xtl.xop.nz)=0.66
.nodeset v(xdb.xop.a1)=1.45 v(xdb.xop.a2)=1.45 v(xdb.xop.tail)=1.52 v(xdb.xop.f1)=0.33 v(xdb.xop.f2)=0.33 v(xdb.xop.nx)=0.54 v(xdb.xop.vbn)=0.81 v(xdb.xop.vcn)=1.0 v(xdb.xop.o1)=0.66 v(xdb.xop.nz)=0.66
.nodeset v(xdli.xop.a1)=1.53 v(xdli.xop.a2)=1.53 v(xdli.xop.tail)=1.21 v(xdli.xop.f1)=0.33 v(xdli.xop.f2)=0.33 v(xdli.xop.nx)=0.62 v(xdli.xop.vbn)=0.81 v(xdli.xop.vcn)=1.02 v(xdli.xop.o1)=0.66 v(xdli.xop.nz)=0.66
.nodeset v(xdlq.xop.a1)=1.53 v(xdlq.xop.a2)=1.53 v(xdlq.xop.tail)=1.21 v(xdlq.xop.f1)=0.33 v(xdlq.xop.f2)=0.33 v(xdlq.xop.nx)=0.62 v(xdlq.xop.vbn)=0.81 v(xdlq.xop.vcn)=1.02 v(xdlq.xop.o1)=0.66 v(xdlq.xop.nz)=0.66
.nodeset v(xdm.xop.a1)=1.53 v(xdm.xop.a2)=1.53 v(xdm.xop.tail)=1.21 v(xdm.xop.f1)=0.33 v(xdm.xop.f2)=0.33 v(xdm.xop.nx)=0.62 v(xdm.xop.vbn)=0.81 v(xdm.xop.vcn)=1.02 v(xdm.xop.o1)=0.66 v(xdm.xop.nz)=0.66
.nodeset v(xdmb.xop.a1)=1.53 v(xdmb.xop.a2)=1.53 v(xdmb.xop.tail)=1.21 v(xdmb.xop.f1)=0.33 v(xdmb.xop.f2)=0.33 v(xdmb.xop.nx)=0.62 v(xdmb.xop.vbn)=0.81 v(xdmb.xop.vcn)=1.02 v(xdmb.xop.o1)=0.66 v(xdmb.xop.nz)=0.66
