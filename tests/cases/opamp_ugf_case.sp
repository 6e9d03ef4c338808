opamp_ugf method check: a single-pole amplifier with korvane_tia's pins, whose A is known
* korvane_tia here is a model: a transconductor gm from (vcm - in) into out, with ro to vcm and co
* to ground (single pole: A = gm ro / (1 + s ro co) into no load), cin on the summing node (the
* op-amp's input), the network Rf || Cf from in to fb, the off units coff from fb to vcm, and the
* fb wire. The first circuit is benches/opamp_ugf.sp's method with the same node names: the loop
* opened between out and fb by lbrk (DC closed), fb driven through cinj, out loaded by a copy of
* the network (xtl) ending in a copy of the summing node's load. Its load on out is then
*   Y = 1/ro + s co + 1/rl + s cl + s (coff + cwfb) + 1/(Zf + Zt),  A = gm / Y,
* Zf = rf || 1/(s cf), Zt = 1/(s (cin + cpad + cw + cft)) (tests/test_opamp_ugf.py computes it).
* The second circuit (suffix o) is the old reading: a voltage injected at the out/fb join,
* A taken as -v(out)/v(in).
.param gm=400u ro=250meg co=8p cin=1p rf=1meg cf=1.4p coff=0.5p cwfb=30f
.param rl=100k cl=60f cpad=10p
.subckt korvane_tia vdd vss ib vcm in out fb cf3 cf2 cf1 cf0
gop 0 out vcm in {gm}
rop out vcm {ro}
cop out 0 {co}
cinp in 0 {cin}
rfb in fb {rf}
cfb in fb {cf}
coff fb vcm {coff}
cwfb fb 0 {cwfb}
.ends korvane_tia
vdd vdd 0 1.8
vcm vcm 0 0.35
vz cf3 0 0
* ---- benches/opamp_ugf.sp's method ----
xtp vdd 0 bp vcm inp vtp fb_tp cf3 cf3 cf3 cf3 korvane_tia
lbrk fb_tp vtp 1e9
cinj drv fb_tp 1
vinj drv 0 dc 0 ac 1
rl vtp vcm {rl}
cl vtp 0 {cl}
cpadp inp 0 {cpad}
cw_inp inp 0 20f
cft vcm inp 100a
xtl vdd 0 ibl vcm inl outl vtp cf3 cf3 cf3 cf3 korvane_tia
lcl outl inl 1e9
col outl 0 1
cpl inl 0 {cpad}
cwl inl 0 20f
cftl vcm inl 100a
* ---- the old reading: voltage injected at the join ----
xto vdd 0 bpo vcm inpo vtpo fb_o cf3 cf3 cf3 cf3 korvane_tia
vj_o fb_o vtpo dc 0 ac 1
rlo vtpo vcm {rl}
clo vtpo 0 {cl}
cpado inpo 0 {cpad}
cwo inpo 0 20f
cfto vcm inpo 100a
.control
op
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
let aold = -(v(vtpo) - v(vcm)) / (v(inpo) - v(vcm))
let are = real(aol)
let aim = imag(aol)
let ore = real(aold)
let oim = imag(aold)
set wr_singlescale
wrdata opamp_ugf_out.dat are aim ore oim
.endc
.end
