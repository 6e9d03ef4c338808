opamp_ugf method check: a two-stage amplifier whose nulling zero lifts a shelf of gain above 0 dB
* korvane_tia here is a Miller two-stage model: g1 (gm1) from in into x, r1 and c1 from x; g2 (gm2)
* from x into out, inverting, ro and co from out; Cc in series with Rz from x to out. Rz above
* 1/gm2 puts a left-half-plane zero at 1/(2 pi Cc (Rz - 1/gm2)) = 2.5 MHz, below gm1/(2 pi Cc) =
* 3.92 MHz, and the second stage's pole sits above both: |A| falls at 20 dB/decade to about
* 1 MHz, then flattens at 9 to 3 dB up to 6 MHz, and crosses 0 dB at 14 MHz. gm2 ro (400, and 133
* with rl) keeps the mid-band |A| f within 1.2% of gm1/(2 pi Cc). The circuit is
* benches/opamp_ugf.sp's method as in tests/cases/opamp_ugf_case.sp; with the load Y on out of
* that case, A = gm1 (gm2 - yc) / ((y1 + yc)(yo + Y + yc) + yc (gm2 - yc)), y1 = 1/r1 + s c1,
* yo = 1/ro + s co, yc = 1/(rz + 1/(s cc)) (tests/test_opamp_ugf.py computes it).
.param gm1=224u r1=20meg c1=0.3p gm2=200u ro=2meg co=1p cc=9.1p rz=12k
.param cin=1p rf=1meg cf=1.4p coff=0.5p cwfb=30f
.param rl=1meg cl=60f cpad=10p
.subckt korvane_tia vdd vss ib vcm in out fb cf3 cf2 cf1 cf0
g1 0 x in vcm {gm1}
r1 x vcm {r1}
c1 x 0 {c1}
g2 0 out vcm x {gm2}
ro out vcm {ro}
co out 0 {co}
rz x z {rz}
cc z out {cc}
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
let are = real(aol)
let aim = imag(aol)
set wr_singlescale
wrdata opamp_ugf_out.dat are aim
.endc
.end
