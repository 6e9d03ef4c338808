korvane demod_loop: I demodulator loop gain by Tian's probe, both switch states
* The channel with the I demodulator's loop opened between its out and fb pins (vj_i and
* iprobe), into its ADC sampling input (tracking: the 2 pF load), with its clock held high
* (gain +1) and then low (gain -1). Prints pm_hi, pm_lo and pm_deg, the lesser; fc_mhz at that state.
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)) as in benches/tia_loop.sp.
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
iprobe 0 fb_i dc 0 ac 0
.control
* operating point of every code and state: Newton from the .nodeset guesses, then ngspice's
* dynamic gmin stepping where Newton fails. gmin stepping can land on a false solution of the kit's
* res_xhigh_po (doc/failures.md), so each operating point is checked before its AC runs: every
* amplifier output of the bench within OPTOL of vcm, else the run stops with op_dev_v printed and
* no figure (a 100 us transient from rest in place of gmin stepping cost 5 to 10 s an operating
* point on the extracted cells and once landed on a false point itself).
let optol = 0.05
let vddv = @vdd[dc]
let pmmin = 1000
let fcmin = 0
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
  if op_dev_v > optol
    echo "op_dev_v = $&op_dev_v"
    echo "false operating point: an amplifier output is off vcm"
    quit 1
  end
  alter vj_i acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 1g
  let i1 = i(vj_i)
  let v1 = v(fb_i)
  set p1 = $curplot
  alter vj_i acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let tl = -1/(1 - 1/(2*({$p1}.i1*v(fb_i) - {$p1}.v1*i(vj_i)) + {$p1}.v1 + i(vj_i)))
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)
  meas ac fcx when tmag=1 fall=1
  meas ac phx find tph at=fcx
  let pmx = 180 + phx
  let fcm = fcx/1e6
  set pmv = "$&pmx"
  set fcv = "$&fcm"
  destroy all
  setplot const
  let pm = $pmv
  let fc = $fcv
  if state > 0
    echo "pm_hi = $&pm"
  else
    echo "pm_lo = $&pm"
  end
  if pm < pmmin
    let pmmin = pm
    let fcmin = fc
  end
  let state = state - 1
end
echo "pm_deg = $&pmmin"
echo "fc_mhz = $&fcmin"
.endc
.end
