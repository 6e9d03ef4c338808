* The channel of cells/korvane_channel.spice rebuilt from its blocks for the loop benches: each
* feedback cell's out and fb pins are joined by a 0 V source vj_* (from fb to out) instead of a
* net, so that a bench can open one loop there with Tian's probe (its voltage injection is that
* source's AC value; its current injection a current source into the fb node). With every AC value
* zero this is the same circuit as korvane_channel; tests/test_netlists.py compares the two.
* Nodes: vdd 0 ibias vcm inp inn cf3 cf2 cf1 cf0 clki clkq outd outi outq; fb_tp fb_tn fb_d fb_i fb_q.
xbias vdd 0 ibias bp bn bd bi bq korvane_bias
xtp vdd 0 bp vcm inp vtp fb_tp cf3 cf2 cf1 cf0 korvane_tia
vj_tp fb_tp vtp dc 0 ac 0
xtn vdd 0 bn vcm inn vtn fb_tn cf3 cf2 cf1 cf0 korvane_tia
vj_tn fb_tn vtn dc 0 ac 0
xd vdd 0 bd vcm vtn vtp outd fb_d korvane_diffamp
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
* initial guesses for the operating point (bench only; see benches/channel_tb.inc)
.nodeset v(inp)=0.35 v(inn)=0.35 v(vtp)=0.35 v(vtn)=0.35 v(outd)=0.35 v(outi)=0.35
+ v(outq)=0.35 v(xd.nm)=0.35 v(xd.np)=0.35 v(xdi.a2)=0.35 v(xdi.b2)=0.35 v(xdq.a2)=0.35
+ v(xdq.b2)=0.35
* and every op-amp's Miller node pair (its nulling resistor's two ends), near their 0.6-0.7 V
.nodeset v(xtp.xop.nz)=0.65 v(xtn.xop.nz)=0.65 v(xd.xop.nz)=0.65
+ v(xdi.xop.nz)=0.65 v(xdq.xop.nz)=0.65 v(xtp.xop.o1)=0.65
+ v(xtn.xop.o1)=0.65 v(xd.xop.o1)=0.65 v(xdi.xop.o1)=0.65 v(xdq.xop.o1)=0.65
* and every op-amp's inner nodes near their operating points (tt, slow and fast within about
* 0.1 V: the trim bench's checked operating points, benches/trim.py op_guess), so that Newton
* converges from them without gmin stepping; the TIAs' under both of their names (flat in the
* extracted TIA; a name that does not exist is ignored)
.nodeset v(xtp.xop_a1)=1.63 v(xtp.xop_a2)=1.63 v(xtp.xop_tail)=1.18 v(xtp.xop_f1)=0.33 v(xtp.xop_f2)=0.33
+ v(xtp.xop_nx)=0.75 v(xtp.xop_vbn)=0.81 v(xtp.xop_vcn)=1.0 v(xtp.xop_o1)=0.66 v(xtp.xop_nz)=0.66
+ v(xtn.xop_a1)=1.63 v(xtn.xop_a2)=1.63 v(xtn.xop_tail)=1.18 v(xtn.xop_f1)=0.33 v(xtn.xop_f2)=0.33
+ v(xtn.xop_nx)=0.75 v(xtn.xop_vbn)=0.81 v(xtn.xop_vcn)=1.0 v(xtn.xop_o1)=0.66 v(xtn.xop_nz)=0.66
+ v(xtp.xop.a1)=1.63 v(xtp.xop.a2)=1.63 v(xtp.xop.tail)=1.18 v(xtp.xop.f1)=0.33 v(xtp.xop.f2)=0.33
+ v(xtp.xop.nx)=0.75 v(xtp.xop.vbn)=0.81 v(xtp.xop.vcn)=1.0 v(xtp.xop.o1)=0.66 v(xtp.xop.nz)=0.66
+ v(xtn.xop.a1)=1.63 v(xtn.xop.a2)=1.63 v(xtn.xop.tail)=1.18 v(xtn.xop.f1)=0.33 v(xtn.xop.f2)=0.33
+ v(xtn.xop.nx)=0.75 v(xtn.xop.vbn)=0.81 v(xtn.xop.vcn)=1.0 v(xtn.xop.o1)=0.66 v(xtn.xop.nz)=0.66
+ v(xd.xop.a1)=1.63 v(xd.xop.a2)=1.63 v(xd.xop.tail)=1.18 v(xd.xop.f1)=0.33 v(xd.xop.f2)=0.33
+ v(xd.xop.nx)=0.75 v(xd.xop.vbn)=0.81 v(xd.xop.vcn)=1.0 v(xd.xop.o1)=0.66 v(xd.xop.nz)=0.66
+ v(xdi.xop.a1)=1.63 v(xdi.xop.a2)=1.63 v(xdi.xop.tail)=1.18 v(xdi.xop.f1)=0.33 v(xdi.xop.f2)=0.33
+ v(xdi.xop.nx)=0.75 v(xdi.xop.vbn)=0.81 v(xdi.xop.vcn)=1.0 v(xdi.xop.o1)=0.66 v(xdi.xop.nz)=0.66
+ v(xdq.xop.a1)=1.63 v(xdq.xop.a2)=1.63 v(xdq.xop.tail)=1.18 v(xdq.xop.f1)=0.33 v(xdq.xop.f2)=0.33
+ v(xdq.xop.nx)=0.75 v(xdq.xop.vbn)=0.81 v(xdq.xop.vcn)=1.0 v(xdq.xop.o1)=0.66 v(xdq.xop.nz)=0.66
.nodeset v(bp)=0.85 v(bn)=0.85 v(bd)=0.85 v(bi)=0.85 v(bq)=0.85
