korvane tia: the drawn TIA alone, loop gain by Tian's probe between out and fb, every code
* One korvane_tia with its sensor electrode and pad (param cpad; the other electrode held at vcm,
* as the other TIA's virtual ground holds it), vcm behind 50 ohm, 10 uA sunk from the op-amp's ib
* (10 Mohm || 1 pF across the source), its next stage as its load: the difference amplifier's
* inverting input (cells/korvane_diffamp.spice, its other input at vcm and its loop closed), and
* the Rf restore beside Rf and the card's TC on every other poly resistor. The loop is opened
* between out and fb by Tian's probe: vj_tp (0 V,
* fb to out) carries the voltage injection, iprobe (into fb) the current injection, in two AC runs;
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), as in benches/tia_loop.sp (checked in
* tests/test_tian.py). Every code 0..15 is printed (pm_cNN, fc_cNN); benches/tia_loop_post.py
* prints the least margin over floor_code(cpad)..15 (pm_deg) and its crossover (fc_mhz).
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/rrestore.inc
.include cells/korvane_diffamp.spice
vdd vdd 0 {vdd}
vcms vcmx 0 {vcmv}
rcms vcmx vcm 50
* the TIA's op-amp bias and the difference amplifier's: 10 uA sunk from each ib
ibt ibt 0 10u
rbt ibt 0 10meg
cbt ibt 0 1p
ibd ibd 0 10u
ibdl ibdl 0 5u
rbdl ibdl 0 10meg
rbd ibd 0 10meg
cbd ibd 0 1p
vcf3 cf3 0 {vdd}
vcf2 cf2 0 0
vcf1 cf1 0 0
vcf0 cf0 0 0
xsen vcm vcm inp inn korvane_sensor iamp=0 cpad={cpad} vcmdc={vcmv} lx={lx} cx={cx} rxnoisy=0
vinn inn vcm 0
xtp vdd 0 ibt vcm inp vtp fb_tp cf3 cf2 cf1 cf0 korvane_tia
vj_tp fb_tp vtp dc 0 ac 0
iprobe 0 fb_tp dc 0 ac 0
xrrp inp fb_tp korvane_rrestore w=0.35 l=67.83 nseg=2
xd vdd 0 ibd ibdl vcm vcm vtp outd outd korvane_diffamp
* the card's TC on every other res_xhigh_po (korvane_rtc of benches/rrestore.inc, as in
* benches/loop_env.inc): the op-amps' xr1 and xrz, the difference amplifier's four
rhold_tct1f_a xtp.xop_vcn 0 1e15
rhold_tct1f_b xtp.xop_vbn 0 1e15
xtctzf xtp.xop_o1 xtp.xop_nz korvane_rtc w=2.85 l=18
rhold_tct1_a xtp.xop.vcn 0 1e15
rhold_tct1_b xtp.xop.vbn 0 1e15
xtctz xtp.xop.o1 xtp.xop.nz korvane_rtc w=2.85 l=18
.nodeset v(xtp.xop.nz)=0.65 v(xtp.xop.o1)=0.65
rhold_tcd1_a xd.xop.vcn 0 1e15
rhold_tcd1_b xd.xop.vbn 0 1e15
xtcdz xd.xop.o1 xd.xop.nz korvane_rtc w=2.85 l=18
xtcdr1 vtp xd.nm korvane_rtc w=2.85 l=139.7
xtcdr2 xd.nm outd korvane_rtc w=2.85 l=139.7
xtcdr3 vcm xd.np korvane_rtc w=2.85 l=139.7
xtcdr4 xd.np vcm korvane_rtc w=2.85 l=139.7
* initial guesses for the operating point: the signal nodes at vcm, the difference amplifier's
* inputs, and each op-amp's Miller node pair (its nulling resistor's two ends) near 0.65 V; the
* TIA is its extracted netlist, where the op-amp's inner nets are xop_<net>
.nodeset v(inp)=0.35 v(vtp)=0.35 v(outd)=0.35 v(xd.nm)=0.35 v(xd.np)=0.35
.nodeset v(xtp.xop_nz)=0.65 v(xtp.xop_o1)=0.65 v(xd.xop.nz)=0.65 v(xd.xop.o1)=0.65
* and the op-amps' inner nodes near their operating points (as benches/channel_open.inc), so
* that Newton converges from them without gmin stepping
.nodeset v(xtp.xop_a1)=1.53 v(xtp.xop_a2)=1.53 v(xtp.xop_tail)=1.21 v(xtp.xop_f1)=0.33 v(xtp.xop_f2)=0.33 v(xtp.xop_nx)=0.62
+ v(xtp.xop_vbn)=0.81 v(xtp.xop_vcn)=1.02 v(xtp.xop.a1)=1.53 v(xtp.xop.a2)=1.53 v(xtp.xop.tail)=1.21 v(xtp.xop.f1)=0.33
+ v(xtp.xop.f2)=0.33 v(xtp.xop.nx)=0.62 v(xtp.xop.vbn)=0.81 v(xtp.xop.vcn)=1.02 v(xd.xop.a1)=1.45 v(xd.xop.a2)=1.45
+ v(xd.xop.tail)=1.52 v(xd.xop.f1)=0.33 v(xd.xop.f2)=0.33 v(xd.xop.nx)=0.54 v(xd.xop.vbn)=0.81 v(xd.xop.vcn)=1.0
.nodeset v(ibt)=0.85 v(ibd)=0.85
.control
* operating point of every code and state: Newton from the .nodeset guesses, then ngspice's
* dynamic gmin stepping where Newton fails. gmin stepping can land on a false solution of the kit's
* res_xhigh_po (doc/failures.md), so each operating point is checked before its AC runs: every
* amplifier output of the bench within OPTOL of vcm, else the run stops with op_dev_v printed and
* no figure (a 100 us transient from rest in place of gmin stepping cost 5 to 10 s an operating
* point on the extracted cells and once landed on a false point itself).
let optol = 0.05
let vddv = @vdd[dc]
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 4*b3 - 2*b2
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alter vcf3 dc = vddv*b3
  alter vcf2 dc = vddv*b2
  alter vcf1 dc = vddv*b1
  alter vcf0 dc = vddv*b0
  op
  let dv = vector(2)
  let dv[0] = abs(v(vtp) - v(vcm))
  let dv[1] = abs(v(outd) - v(vcm))
  let op_dev_v = vecmax(dv)
  if op_dev_v > optol
    echo "op_dev_v = $&op_dev_v"
    echo "false operating point: an amplifier output is off vcm"
    quit 1
  end
  alter vj_tp acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 1g
  let i1 = i(vj_tp)
  let v1 = v(fb_tp)
  set p1 = $curplot
  alter vj_tp acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let tl = -1/(1 - 1/(2*({$p1}.i1*v(fb_tp) - {$p1}.v1*i(vj_tp)) + {$p1}.v1 + i(vj_tp)))
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)
  meas ac fcx when tmag=1 fall=1
  meas ac phx find tph at=fcx
  let pm = 180 + phx
  let fcm = fcx/1e6
  if code < 10
    echo "pm_c0$&code = $&pm"
    echo "fc_c0$&code = $&fcm"
  else
    echo "pm_c$&code = $&pm"
    echo "fc_c$&code = $&fcm"
  end
  destroy all
  setplot const
  let code = code + 1
end
.endc
.end
