korvane opamp_offset: input offset of the TIA op-amps in the channel, at their operating point
* The channel of the AC benches (benches/channel_open.inc in benches/loop_env.inc: sensor and
* Cpad 10 pF, vcm 0.35 V behind 50 ohm, reset code 8, I clock high, ADC inputs tracking), at its
* operating point only. At DC the sensor's cx blocks, so no current flows in Rf but the summing
* node's leakage: each TIA op-amp sits as a follower of vcm, and v(in) - v(vcm) is its input
* offset (plus leakage x Rf, microvolts). The difference amplifier (gain 1, noise gain 2) adds
* its own offset to outd. Prints, in mV:
*   vos_mv    the inp TIA's op-amp offset, v(inp) - v(vcm)
*   vos_n_mv  the inn TIA's op-amp offset, v(inn) - v(vcm)
*   outd_mv   the channel's offset at outd, v(outd) - v(vcm) (both TIAs and the difference amplifier)
*   vos_d_mv  the difference amplifier's own offset referred to its input,
*             (v(outd) - v(vcm) - (v(vtn) - v(vtp))) / 2
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
.control
* operating point: Newton from the .nodeset guesses (benches/channel_open.inc), then ngspice's
* dynamic gmin stepping where Newton fails; checked (every amplifier output within 50 mV of vcm);
* a refused point is found again from a 100 us transient from rest in place of gmin stepping
* (`optran 0 0 0`: no first Newton iteration and no gmin or source stepping, so the transient
* alone; it stays so for the rest of the run), and refused again, the run stops with op_dev_v
* printed and no figure
op
let dv = vector(5)
let dv[0] = abs(v(vtp) - v(vcm))
let dv[1] = abs(v(vtn) - v(vcm))
let dv[2] = abs(v(outd) - v(vcm))
let dv[3] = abs(v(outi) - v(vcm))
let dv[4] = abs(v(outq) - v(vcm))
let op_dev_v = vecmax(dv)
if op_dev_v > 0.05
  echo "refused operating point: $&op_dev_v V off vcm; transient start"
  optran 0 0 0 100n 100u 0
  op
  let dv = vector(5)
  let dv[0] = abs(v(vtp) - v(vcm))
  let dv[1] = abs(v(vtn) - v(vcm))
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
let vos_mv = 1000*(v(inp) - v(vcm))
let vos_n_mv = 1000*(v(inn) - v(vcm))
let outd_mv = 1000*(v(outd) - v(vcm))
let vos_d_mv = 500*(v(outd) - v(vcm) - (v(vtn) - v(vtp)))
echo "vos_mv = $&vos_mv"
echo "vos_n_mv = $&vos_n_mv"
echo "outd_mv = $&outd_mv"
echo "vos_d_mv = $&vos_d_mv"
.endc
.end
