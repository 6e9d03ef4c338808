korvane diffamp_loop: difference-amplifier loop gain by Tian's probe, both demodulator states
* The channel with the difference amplifier's loop opened between its out and fb pins (vj_d and
* iprobe), loaded by both demodulators and their ADC inputs, with the demodulator clocks held high
* and then low. Prints pm_hi, pm_lo and pm_deg, the lesser; fc_mhz at that state.
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)) as in benches/tia_loop.sp.
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
iprobe 0 fb_d dc 0 ac 0
.control
* operating point: Newton from the .nodeset guesses; if that fails, a 100 us transient from rest
* (no gmin or source stepping, which landed on false solutions of the kit's res_xhigh_po)
optran 0 0 0 100n 100u 0
let vddv = @vdd[dc]
let pmmin = 1000
let fcmin = 0
let state = 1
while state > -1
  alter vcki dc = vddv*state
  alter vckq dc = vddv*state
  alter vj_d acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1k 1g
  let i1 = i(vj_d)
  let v1 = v(fb_d)
  set p1 = $curplot
  alter vj_d acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1k 1g
  let tl = -1/(1 - 1/(2*({$p1}.i1*v(fb_d) - {$p1}.v1*i(vj_d)) + {$p1}.v1 + i(vj_d)))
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
