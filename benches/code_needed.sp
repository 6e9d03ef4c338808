korvane code_needed: the trim code that the channel needs at 27 C, from the chain lag at f0
* The AC pre-search of the production trim (benches/trim.py, ac_lags) as a deck: the same
* netlist (benches/channel_tb.inc around korvane_channel, quadrature clocks, Cpad 10 pF, reset
* code 8, AC magnitude of the motional current 1 nA), and the chain lag at f0 (motional current
* to outd) for every code 0..15 in one run. The pre-search is always made at 27 C: run it with
* `--at temp=27` (make mc does), which keeps the corner's process, supply and resistor/capacitor
* spread; at the corner's own temperature it gives the code needed there. A mismatch sample keeps
* its draw for every code.
* Prints lag_cNN (deg) and temp_c (the temperature of the analyses, from a temper source);
* benches/code_needed_post.py interpolates the fractional code whose lag is 1.5 deg (the clock
* lag) and prints code_needed, spare_lo (code_needed - 0), spare_hi (15 - code_needed) and
* lsb_deg (the mean lag step of one code).
.param lx=730000 cx=4f
.param T0={6.283185307179586*sqrt(lx*cx)}
.param isig=30n acm=1e-9 cpad=10p vcmv=0.35 code=8
.include cells/korvane_channel.spice
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/clocks_quad.inc
.include benches/channel_tb.inc
vdd vdd 0 {vdd}
* the analyses' temperature, as the models see it (scripts/mc_table.py checks it)
btemp tempc 0 v=temper
.control
* operating point: Newton from the .nodeset guesses (benches/channel_tb.inc), then ngspice's
* dynamic gmin stepping where Newton fails; checked (every amplifier output within 50 mV of vcm);
* a refused point is found again from a 100 us transient from rest in place of gmin stepping
* (`optran 0 0 0`: no first Newton iteration and no gmin or source stepping, so the transient
* alone; it stays so for the rest of the run), and refused again, the run stops with op_dev_v
* printed and no figure; the same for every code's operating point below (as benches/trim.py's
* AC pre-search does)
op
let dv = vector(5)
let dv[0] = abs(v(xdut.vtp) - v(vcm))
let dv[1] = abs(v(xdut.vtn) - v(vcm))
let dv[2] = abs(v(outd) - v(vcm))
let dv[3] = abs(v(outi) - v(vcm))
let dv[4] = abs(v(outq) - v(vcm))
let op_dev_v = vecmax(dv)
if op_dev_v > 0.05
  echo "refused operating point: $&op_dev_v V off vcm; transient start"
  optran 0 0 0 100n 100u 0
  op
  let dv = vector(5)
  let dv[0] = abs(v(xdut.vtp) - v(vcm))
  let dv[1] = abs(v(xdut.vtn) - v(vcm))
  let dv[2] = abs(v(outd) - v(vcm))
  let dv[3] = abs(v(outi) - v(vcm))
  let dv[4] = abs(v(outq) - v(vcm))
  let op_dev_v = vecmax(dv)
  if op_dev_v > 0.05
    echo "op_dev_v = $&op_dev_v"
    echo "false operating point: an amplifier output is off vcm"
    quit 1
  end
end
let f0 = 1/v(t0)
set f0s = "$&f0"
let tc = v(tempc)
echo "temp_c = $&tc"
* the operating point of the signal path, for the post script's check (outd, both TIA outputs)
let vtp_op = v(xdut.vtp)
let vtn_op = v(xdut.vtn)
let outd_op = v(outd)
echo "vtp_op = $&vtp_op"
echo "vtn_op = $&vtn_op"
echo "outd_op = $&outd_op"
destroy all
setplot const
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
  let dv = vector(5)
  let dv[0] = abs(v(xdut.vtp) - v(vcm))
  let dv[1] = abs(v(xdut.vtn) - v(vcm))
  let dv[2] = abs(v(outd) - v(vcm))
  let dv[3] = abs(v(outi) - v(vcm))
  let dv[4] = abs(v(outq) - v(vcm))
  let op_dev_v = vecmax(dv)
  if op_dev_v > 0.05
    echo "refused operating point at code $&code: $&op_dev_v V off vcm; transient start"
    optran 0 0 0 100n 100u 0
    op
    let dv = vector(5)
    let dv[0] = abs(v(xdut.vtp) - v(vcm))
    let dv[1] = abs(v(xdut.vtn) - v(vcm))
    let dv[2] = abs(v(outd) - v(vcm))
    let dv[3] = abs(v(outi) - v(vcm))
    let dv[4] = abs(v(outq) - v(vcm))
    let op_dev_v = vecmax(dv)
    if op_dev_v > 0.05
      echo "op_dev_v = $&op_dev_v"
      echo "false operating point: an amplifier output is off vcm"
      quit 1
    end
  end
  destroy all
  setplot const
  ac lin 1 $f0s $f0s
  let im = v(xsen.ap) - v(xsen.bp)
  let lag = 180/pi*(cph(im) - cph(v(outd) - v(vcm)))
  set lagv = "$&lag"
  destroy all
  setplot const
  if code < 10
    echo "lag_c0$&code = $lagv"
  else
    echo "lag_c$&code = $lagv"
  end
  let code = code + 1
end
.endc
.end
