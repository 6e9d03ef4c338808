korvane noise: input-referred current noise at f0 of the demodulated, chopped I output (an estimate from .noise)
* The whole channel of benches/channel_open.inc and benches/loop_env.inc (sensor impedance and
* Cpad 10 pF at each input, reset code 8, the ADC sampling inputs tracking), the I demodulator's
* clock held high (gain +1) and then low (gain -1), .noise of v(outi) - v(vcm) against irate, which
* pushes a current into inp and the same out of inn (the rate current, equal and opposite).
* ngspice's res_xhigh_po is noiseless: benches/loop_env.inc restores both Rf (TC and thermal noise)
* and the card's TC on every other kit resistor, and the korvane_rnoise instances below put the
* thermal noise 4kT/R back across the difference amplifier's four resistors and each
* demodulator's four. The op-amps' bias and nulling resistors stay noiseless (their noise reaches
* the outputs through a cascode bias and a Miller zero, estimated negligible, not simulated). The
* sensor's own resistance is noiseless (rxnoisy=0): this is the channel's noise, not the sensor's.
*
* What is estimated, and how (ngspice has no periodic noise analysis; a held clock is a static
* circuit):
*  - the signal path (TIAs, difference amplifier, commutator, resistors) reaches the chopped
*    mean at f0: its density at outi at f0 in the held state, referred to the input by that
*    state's gain at f0 (|v(outi) - v(vcm)| per A of irate, about 2 Mohm);
*  - the I demodulator's op-amp (xdi.xop) sits after the commutator, so chopping removes its
*    offset but not its noise: the chopped mean (polarity inverted every four cycles) sees its
*    noise around the chopping frequency f0/8, where its 1/f density is higher. Its contribution
*    at outi (the sum in power of its devices' contributions, from .noise's per-device output) is
*    taken out of the path's density at f0 and put back as its value at f0/8;
*  - in(state) = sqrt(S_outi(f0) - S_op(f0) + S_op(f0/8)) / |G(f0)|, the worse state is in_fa.
*    Left out: the odd harmonics of both square waves (the commutator at 3 f0, 5 f0, ...; the
*    chopping at 3 f0/8, ...), which a square-wave demodulator also gathers with power weights
*    1/9, 1/25, ...; for a flat density that would raise a density by up to sqrt(pi^2/8) = 1.11.
* benches/noise_post.py reads the files written here and prints
*   in_fa, in_path_fa, in_demod_fa        fA/rtHz, the worse state's figures (and *_hi, *_lo)
*   outi_rms_uv, outi_rms_above_uv         outi's noise in rms over 1 Hz to 100 MHz and above
*                                          fs/2 (fs = 16 f0), uV
*   fold_outi_uv, fold_in_pa               outi's density folded by a point sampler at fs onto
*                                          f0 (aliases |f0 + k fs| up to 100 MHz), uV/rtHz, and
*                                          referred to the input by |G(f0)|, pA/rtHz
* The last four are interface figures for the datasheet (the ADC must integrate over each sample
* period, or oversample and decimate); no row judges them.
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.param f0={1/(6.283185307179586*sqrt(lx*cx))}
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
irate inn inp dc 0 ac 1
bf0 f0n 0 v={f0}
* thermal noise of the difference amplifier's and both demodulators' resistors (their TC is
* restored by benches/loop_env.inc)
xnzd1 vtp xd.nm korvane_rnoise w=2.85 l=139.7
xnzd2 xd.nm fb_d korvane_rnoise w=2.85 l=139.7
xnzd3 vtn xd.np korvane_rnoise w=2.85 l=139.7
xnzd4 xd.np vcm korvane_rnoise w=2.85 l=139.7
xnzi1 xdi.a xdi.a2 korvane_rnoise w=2.85 l=139.7
xnzi2 xdi.a2 fb_i korvane_rnoise w=2.85 l=139.7
xnzi3 xdi.b xdi.b2 korvane_rnoise w=2.85 l=139.7
xnzi4 xdi.b2 vcm korvane_rnoise w=2.85 l=139.7
xnzq1 xdq.a xdq.a2 korvane_rnoise w=2.85 l=139.7
xnzq2 xdq.a2 fb_q korvane_rnoise w=2.85 l=139.7
xnzq3 xdq.b xdq.b2 korvane_rnoise w=2.85 l=139.7
xnzq4 xdq.b2 vcm korvane_rnoise w=2.85 l=139.7
.control
* operating point: Newton from the .nodeset guesses (benches/channel_open.inc), then ngspice's
* dynamic gmin stepping where Newton fails; checked (every amplifier output within 50 mV of vcm);
* a refused point is found again from a 100 us transient from rest in place of gmin stepping
* (`optran 0 0 0`: no first Newton iteration and no gmin or source stepping, so the transient
* alone; it stays so for the rest of the run), and refused again, the run stops with op_dev_v
* printed and no figure
set filetype=ascii
set wr_singlescale
set wr_vecnames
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
let f0x = v(f0n)
let f8x = f0x/8
set f0s = "$&f0x"
set f8s = "$&f8x"
echo "f0_hz = $f0s"
destroy all
setplot const
let vddv = @vdd[dc]
let state = 1
while state > -1
  if state > 0
    set st = hi
  else
    set st = lo
  end
  alter vcki dc = vddv*state
  alter vckq dc = vddv*state
  * each clock state's operating point, checked as above, before its noise runs
  op
  let dv = vector(5)
  let dv[0] = abs(v(vtp) - v(vcm))
  let dv[1] = abs(v(vtn) - v(vcm))
  let dv[2] = abs(v(outd) - v(vcm))
  let dv[3] = abs(v(outi) - v(vcm))
  let dv[4] = abs(v(outq) - v(vcm))
  let op_dev_v = vecmax(dv)
  if op_dev_v > 0.05
    echo "refused operating point in clock state $&state: $&op_dev_v V off vcm; transient start"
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
  * f0 and f0/8, with every device's contribution at outi
  noise v(outi, vcm) irate lin 1 $f0s $f0s 1
  setplot noise1
  write noise_{$st}_f0.raw
  destroy all
  noise v(outi, vcm) irate lin 1 $f8s $f8s 1
  setplot noise1
  write noise_{$st}_f8.raw
  destroy all
  * the spectrum for the integrated and folded figures
  noise v(outi, vcm) irate dec 50 1 100meg
  setplot noise1
  wrdata noise_{$st}_sweep.dat onoise_spectrum inoise_spectrum
  destroy all
  setplot const
  let state = state - 1
end
.endc
.end
