korvane noise: input-referred current noise at f0 (an estimate from .noise)
* Both TIAs and the difference amplifier, with the sensor's impedance and Cpad 10 pF at each input
* and the channel's real loads, at reset code 8. The input source irate pushes a current into inp
* and the same out of inn (the rate current, equal and opposite); .noise refers the noise of
* v(outd) to it. ngspice's res_xhigh_po is noiseless: the Rf restores of benches/loop_env.inc and
* the four below put 4kT/R back across each signal-path resistor. The sensor's own resistance is
* noiseless here (rxnoisy=0 in benches/loop_env.inc): this is the channel's noise, not
* the sensor's Brownian noise. The demodulators act after the commutator and their noise is
* removed by chopping (ngspice has no periodic noise analysis): not counted.
* Prints in_fa (fA/rtHz at f0).
.param lx=730000 cx=4f cpad=10p vcmv=0.35
.param f0={1/(6.283185307179586*sqrt(lx*cx))}
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/channel_open.inc
.include benches/loop_env.inc
vdd vdd 0 {vdd}
irate inn inp dc 0 ac 1
* thermal noise of the difference amplifier's four resistors (their TC cancels in the ratio)
xrd1 vtp xd.nm korvane_rrestore w=2.85 l=139.7 nseg=1
xrd2 xd.nm fb_d korvane_rrestore w=2.85 l=139.7 nseg=1
xrd3 vtn xd.np korvane_rrestore w=2.85 l=139.7 nseg=1
xrd4 xd.np vcm korvane_rrestore w=2.85 l=139.7 nseg=1
.noise v(outd) irate lin 1 {f0} {f0}
.control
* operating point: Newton from the .nodeset guesses; if that fails, a 100 us transient from rest
* (no gmin or source stepping, which landed on false solutions of the kit's res_xhigh_po)
optran 1 0 0 100n 100u 0
run
setplot noise1
let in_fa = inoise_spectrum*1e15
echo "in_fa = $&in_fa"
.endc
.end
