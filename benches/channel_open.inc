* The channel of cells/korvane_channel.spice rebuilt from its blocks for the loop benches: each
* feedback cell's out and fb pins are joined by a 0 V source vj_* (from fb to out) instead of a
* net, so that a bench can open one loop there with Tian's probe (its voltage injection is that
* source's AC value; its current injection a current source into the fb node). With every AC value
* zero this is the same circuit as korvane_channel; tests/test_netlists.py compares the two.
* Nodes: vdd 0 ibias vcm inp inn cf3 cf2 cf1 cf0 clki clkq outd outi outq; fb_tp fb_tn fb_d fb_i fb_q.
xbias vdd 0 ibias bp bn bd bi bq bl korvane_bias
xtp vdd 0 bp vcm inp vtp fb_tp cf3 cf2 cf1 cf0 korvane_tia
vj_tp fb_tp vtp dc 0 ac 0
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
* initial guesses for the operating point (bench only; see benches/channel_tb.inc)
.nodeset v(inp)=0.35 v(inn)=0.35 v(vtp)=0.35 v(vtn)=0.35 v(outd)=0.35 v(outi)=0.35
+ v(outq)=0.35 v(xd.nm)=0.35 v(xd.np)=0.35 v(xdi.a2)=0.35 v(xdi.b2)=0.35 v(xdq.a2)=0.35
+ v(xdq.b2)=0.35
* and every op-amp's inner nodes and the bias outputs near their operating points, so that
* Newton converges from them without gmin stepping (which took about 6 s an operating point at
* slow, three a code in benches/tia_loop.sp, and there can land on the kit resistor's false
* solutions). They differ by corner by up to 0.25 V (nx, tail, the bias outputs), so each guess
* is chosen by the supply, which tells the three corners apart (1.7 V slow, 1.8 V typical, 1.9 V
* fast): the checked operating points of benches/trim.py op_guess (extracted cells, mismatch
* sample 1, each corner at its own temperature), to 0.01 V, the same in all five op-amps within
* 0.04 V. A crossed corner takes the guesses of its supply; a guess that misses costs only gmin
* stepping, and every bench checks the point it reaches. The TIAs' nodes under both of their
* names (xop_<net> flat in the extracted TIA, xop.<net> in its schematic). ngspice refuses a
* parameter-valued .nodeset on a node that does not exist (a syntax error, where a number only
* draws a warning), so benches/loop_env.inc, which every deck that includes this file includes
* too, holds each TIA inner net under both names.
.param g_a1={vdd < 1.75 ? 1.48 : (vdd > 1.85 ? 1.59 : 1.53)}
.param g_a2={vdd < 1.75 ? 1.48 : (vdd > 1.85 ? 1.59 : 1.53)}
.param g_tail={vdd < 1.75 ? 1.37 : (vdd > 1.85 ? 1.07 : 1.21)}
.param g_f1={vdd < 1.75 ? 0.26 : (vdd > 1.85 ? 0.38 : 0.33)}
.param g_f2={vdd < 1.75 ? 0.26 : (vdd > 1.85 ? 0.38 : 0.33)}
.param g_nx={vdd < 1.75 ? 0.42 : (vdd > 1.85 ? 0.81 : 0.62)}
.param g_vbn={vdd < 1.75 ? 0.83 : (vdd > 1.85 ? 0.8 : 0.81)}
.param g_vcn={vdd < 1.75 ? 1.0 : (vdd > 1.85 ? 1.03 : 1.02)}
.param g_o1={vdd < 1.75 ? 0.71 : (vdd > 1.85 ? 0.62 : 0.66)}
.param g_nz={vdd < 1.75 ? 0.71 : (vdd > 1.85 ? 0.62 : 0.66)}
* the difference amplifier's korvane_opamp_lag: its pair's larger VSG lifts the tail, its long loads
* lower nx
.param g_la1={vdd < 1.75 ? 1.42 : (vdd > 1.85 ? 1.50 : 1.45)}
.param g_ltail={vdd < 1.75 ? 1.62 : (vdd > 1.85 ? 1.43 : 1.52)}
.param g_lnx={vdd < 1.75 ? 0.35 : (vdd > 1.85 ? 0.72 : 0.54)}
.param g_b={vdd < 1.75 ? 0.59 : (vdd > 1.85 ? 1.07 : 0.84)}
.nodeset v(xtp.xop_a1)={g_a1} v(xtp.xop_a2)={g_a2} v(xtp.xop_tail)={g_tail} v(xtp.xop_f1)={g_f1} v(xtp.xop_f2)={g_f2}
+ v(xtp.xop_nx)={g_nx} v(xtp.xop_vbn)={g_vbn} v(xtp.xop_vcn)={g_vcn} v(xtp.xop_o1)={g_o1} v(xtp.xop_nz)={g_nz}
.nodeset v(xtn.xop_a1)={g_a1} v(xtn.xop_a2)={g_a2} v(xtn.xop_tail)={g_tail} v(xtn.xop_f1)={g_f1} v(xtn.xop_f2)={g_f2}
+ v(xtn.xop_nx)={g_nx} v(xtn.xop_vbn)={g_vbn} v(xtn.xop_vcn)={g_vcn} v(xtn.xop_o1)={g_o1} v(xtn.xop_nz)={g_nz}
.nodeset v(xtp.xop.a1)={g_a1} v(xtp.xop.a2)={g_a2} v(xtp.xop.tail)={g_tail} v(xtp.xop.f1)={g_f1} v(xtp.xop.f2)={g_f2}
+ v(xtp.xop.nx)={g_nx} v(xtp.xop.vbn)={g_vbn} v(xtp.xop.vcn)={g_vcn} v(xtp.xop.o1)={g_o1} v(xtp.xop.nz)={g_nz}
.nodeset v(xtn.xop.a1)={g_a1} v(xtn.xop.a2)={g_a2} v(xtn.xop.tail)={g_tail} v(xtn.xop.f1)={g_f1} v(xtn.xop.f2)={g_f2}
+ v(xtn.xop.nx)={g_nx} v(xtn.xop.vbn)={g_vbn} v(xtn.xop.vcn)={g_vcn} v(xtn.xop.o1)={g_o1} v(xtn.xop.nz)={g_nz}
.nodeset v(xd.xop.a1)={g_la1} v(xd.xop.a2)={g_la1} v(xd.xop.tail)={g_ltail} v(xd.xop.f1)={g_f1} v(xd.xop.f2)={g_f2}
+ v(xd.xop.nx)={g_lnx} v(xd.xop.vbn)={g_vbn} v(xd.xop.vcn)={g_vcn} v(xd.xop.o1)={g_o1} v(xd.xop.nz)={g_nz}
.nodeset v(xdi.xop.a1)={g_a1} v(xdi.xop.a2)={g_a2} v(xdi.xop.tail)={g_tail} v(xdi.xop.f1)={g_f1} v(xdi.xop.f2)={g_f2}
+ v(xdi.xop.nx)={g_nx} v(xdi.xop.vbn)={g_vbn} v(xdi.xop.vcn)={g_vcn} v(xdi.xop.o1)={g_o1} v(xdi.xop.nz)={g_nz}
.nodeset v(xdq.xop.a1)={g_a1} v(xdq.xop.a2)={g_a2} v(xdq.xop.tail)={g_tail} v(xdq.xop.f1)={g_f1} v(xdq.xop.f2)={g_f2}
+ v(xdq.xop.nx)={g_nx} v(xdq.xop.vbn)={g_vbn} v(xdq.xop.vcn)={g_vcn} v(xdq.xop.o1)={g_o1} v(xdq.xop.nz)={g_nz}
.nodeset v(bp)={g_b} v(bn)={g_b} v(bd)={g_b} v(bi)={g_b} v(bq)={g_b}
