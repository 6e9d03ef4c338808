korvane opamp_sat: saturation margin VDS - VDSAT of every MOSFET of the five op-amps
* The channel's operating point (benches/channel_open.inc, every loop closed, reset code 8, both
* demodulators' clocks high, then low), every res_xhigh_po with the card's TC restored
* (benches/loop_env.inc); `show` lists each MOSFET's vds and vdsat (ngspice prints both with the
* device type's sign removed), benches/opamp_sat_post.py keeps the op-amps' devices (names under
* xop: both demodulators' korvane_opamp, the difference amplifier's korvane_opamp_lag, and the
* TIAs' op-amps where the TIA is simulated from its schematic; the extracted TIA is flattened and
* its devices lose that name, but its op-amp is the demodulators' cell at the same DC point:
* inputs and output at vcm) and prints the least margin (sat_min_mv), the device that holds it
* and each device's least margin over the op-amps.
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
.control
let vddv = @vdd[dc]
let state = 1
while state > -1
  alter vcki dc = vddv*state
  alter vckq dc = vddv*state
  op
  let dv = vector(5)
  let dv[0] = abs(v(vtp) - v(vcm))
  let dv[1] = abs(v(vtn) - v(vcm))
  let dv[2] = abs(v(outd) - v(vcm))
  let dv[3] = abs(v(outi) - v(vcm))
  let dv[4] = abs(v(outq) - v(vcm))
  let op_dev_v = vecmax(dv)
  echo "op_dev_v = $&op_dev_v"
  if state > 0
    set outf = opamp_sat_hi.txt
  else
    set outf = opamp_sat_lo.txt
  end
  set width = 400
  show m : vds vdsat id > $outf
  destroy all
  let state = state - 1
end
quit 0
.endc
.end
