korvane channel: rate 20 nA alone, Cpad 10 pF, reset code 8, chopped clocks, ADC inputs
* The whole channel on transistors (benches/channel_tb.inc). The sensor starts in steady state
* (time zero is a rising zero crossing of the motional current); f0 comes from lx and cx. The I
* and Q clocks lag the drive reference by 1.5 and 91.5 deg, through kit inverters with 2 ns
* source edges, and invert after 4.25 periods (chopping); both outputs drive the ADC sampling
* input. benches/channel_post.py turns the waveforms into the figures:
*   scale_mv_per_na  chopped continuous mean of outi per nA of rate (half the polarity difference)
*   i_mv, q_mv       chopped continuous means of outi and outq (mV)
*   idd_ua           mean supply current of the channel over the measured cycles
.param lx=730000 cx=4f
.param T0={6.283185307179586*sqrt(lx*cx)}
.param isig=20n acm=0 cpad=10p vcmv=0.35 code=8
.include cells/korvane_channel.spice
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/clocks_rate.inc
.include benches/channel_tb.inc
vdd vdd 0 {vdd}
* maximum step 0.2 us (benches/sensor.inc: the sensor within 0.002 deg)
.tran 0.2u {tstop} 0 0.2u
.control
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) v(csi) v(csq) i(vdd) v(t0)
run
wrdata channel.dat v(outi) v(outq) v(csi) v(csq) i(vdd) v(t0)
.endc
.end
