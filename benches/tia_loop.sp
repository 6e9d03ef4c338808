korvane tia_loop: TIA loop gain by Tian's probe between out and fb, every code
* The inp TIA with its sensor and pad (param cpad), loaded by the difference amplifier as in the
* channel; its loop is opened between its out and fb pins by Tian's probe: vj_tp (0 V, fb to out)
* carries the voltage injection, iprobe (into fb) the current injection, in two AC runs.
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), i = i(vj_tp), v = v(fb_tp), run 1 voltage and run 2
* current injection; the formula is checked against an analytic loop in tests/test_tian.py.
* Every code 0..15 is run and printed (pm_cNN, fc_cNN); benches/tia_loop_post.py prints the least
* margin over floor_code(cpad)..15 (pm_deg) and its crossover (fc_mhz).
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
iprobe 0 fb_tp dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
* operating point of every code and state: Newton from the .nodeset guesses, then ngspice's
* dynamic gmin stepping where Newton fails. gmin stepping can land on a false solution of the kit's
* res_xhigh_po (doc/failures.md), so each operating point is checked before its AC runs: every
* amplifier output of the bench within OPTOL of vcm; a refused point is found again with a 100 us
* transient from rest in place of gmin stepping (5 to 10 s an operating point on the extracted
* cells, and it once landed on a false point itself, so it is the fallback, not the start), and
* refused again, the run stops with op_dev_v printed and no figure.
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
  let dv = vector(5)
  let dv[0] = abs(v(vtp) - v(vcm))
  let dv[1] = abs(v(vtn) - v(vcm))
  let dv[2] = abs(v(outd) - v(vcm))
  let dv[3] = abs(v(outi) - v(vcm))
  let dv[4] = abs(v(outq) - v(vcm))
  let op_dev_v = vecmax(dv)
  if op_dev_v > optol
*   refused (Newton from the guesses failed and gmin stepping went astray: 18 of 30 mismatch
*   samples at slow, code 8, in make mc, with the guesses of before they followed the supply):
*   found again from a transient from rest in place of gmin stepping (`optran 0 0 0`: no first
*   Newton iteration, so the transient alone, for this code and every later one), then checked
*   again; refused twice, no figure
    echo "refused operating point at code $&code: $&op_dev_v V off vcm; transient start"
    optran 0 0 0 100n 100u 0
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
* the loop gain's curve of each code (scripts/plots.py draws the datasheet's curves from them)
  set cs = "$&code"
  wrdata tia_loop_c{$cs}.dat tmag tph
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
