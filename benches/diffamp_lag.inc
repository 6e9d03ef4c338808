* korvane_diffamp alone, loaded as in korvane_channel (make lag_candidates: benches/lag_candidates.py
* writes the deck around it: models, cells, vdd, vdm, .control)

* sources: vcm ideal; the bias tree from a 10 uA reference as in the channel (ib6 into the
* op-amp's ib, 5 uA; its third output into ibo; its fourth and fifth into the demodulators; the
* TIAs' two outputs into vdd); vdm (the deck's) drives pos to vcm + vdm/2 and neg to vcm - vdm/2,
* as the TIA outputs swing for a rate current (closed-loop op-amp outputs, ohms at f0: ideal)
vcms vcm 0 {vcmv}
ibs vdd ibias 10u
rbs vdd ibias 10meg
cbs vdd ibias 1p
xbias vdd 0 ibias btp btn bd bi bq bl korvane_bias
vbtp btp vdd 0
vbtn btn vdd 0
epos pos vcm vdm 0 0.5
eneg neg vcm vdm 0 -0.5
vcki clki 0 {vdd}
vckq clkq 0 {vdd}
vtrk trk 0 {vdd}
vrst rst 0 0

* DUT: out and fb joined on outd
xd vdd 0 bd bl vcm pos neg outd outd korvane_diffamp
cw_outd outd 0 60f

* load: both demodulators, their ADC sampling inputs tracking
xdi vdd 0 bi vcm outd clki outi outi korvane_demod
xdq vdd 0 bq vcm outd clkq outq outq korvane_demod
xadi vdd 0 vcm outi trk rst csi korvane_adcin
xadq vdd 0 vcm outq trk rst csq korvane_adcin

* restores (benches/rrestore.inc): the card's TC on every res_xhigh_po; thermal noise on the
* twelve signal-path resistors (the nulling resistors stay noiseless, as in benches/noise.sp)
xtcd1 neg xd.nm korvane_rtc w=2.85 l=139.7
xtcd2 xd.nm outd korvane_rtc w=2.85 l=139.7
xtcd3 pos xd.np korvane_rtc w=2.85 l=139.7
xtcd4 xd.np vcm korvane_rtc w=2.85 l=139.7
xtcdz xd.xop.o1 xd.xop.nz korvane_rtc w=2.85 l=18
xtci1 xdi.a xdi.a2 korvane_rtc w=2.85 l=139.7
xtci2 xdi.a2 outi korvane_rtc w=2.85 l=139.7
xtci3 xdi.b xdi.b2 korvane_rtc w=2.85 l=139.7
xtci4 xdi.b2 vcm korvane_rtc w=2.85 l=139.7
xtciz xdi.xop.o1 xdi.xop.nz korvane_rtc w=2.85 l=18
xtcq1 xdq.a xdq.a2 korvane_rtc w=2.85 l=139.7
xtcq2 xdq.a2 outq korvane_rtc w=2.85 l=139.7
xtcq3 xdq.b xdq.b2 korvane_rtc w=2.85 l=139.7
xtcq4 xdq.b2 vcm korvane_rtc w=2.85 l=139.7
xtcqz xdq.xop.o1 xdq.xop.nz korvane_rtc w=2.85 l=18
xnzd1 neg xd.nm korvane_rnoise w=2.85 l=139.7
xnzd2 xd.nm outd korvane_rnoise w=2.85 l=139.7
xnzd3 pos xd.np korvane_rnoise w=2.85 l=139.7
xnzd4 xd.np vcm korvane_rnoise w=2.85 l=139.7
xnzi1 xdi.a xdi.a2 korvane_rnoise w=2.85 l=139.7
xnzi2 xdi.a2 outi korvane_rnoise w=2.85 l=139.7
xnzi3 xdi.b xdi.b2 korvane_rnoise w=2.85 l=139.7
xnzi4 xdi.b2 vcm korvane_rnoise w=2.85 l=139.7
xnzq1 xdq.a xdq.a2 korvane_rnoise w=2.85 l=139.7
xnzq2 xdq.a2 outq korvane_rnoise w=2.85 l=139.7
xnzq3 xdq.b xdq.b2 korvane_rnoise w=2.85 l=139.7
xnzq4 xdq.b2 vcm korvane_rnoise w=2.85 l=139.7

* probe: the corner's sheet resistance of res_xhigh_po (the card's tc1 follows it)
brs rsq 0 v={sw_sky130_fd_pr__res_xhigh_po_rs}
rrs rsq 0 1meg

.nodeset v(outd)={vcmv} v(xd.nm)={vcmv} v(xd.np)={vcmv} v(outi)={vcmv} v(outq)={vcmv}
+ v(xdi.a2)={vcmv} v(xdi.b2)={vcmv} v(xdq.a2)={vcmv} v(xdq.b2)={vcmv}
