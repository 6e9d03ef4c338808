korvane channel_fs: the rate scale factor at full scale, +50 and -50 nA, against 20 nA
* The channel bench (benches/channel.sp: benches/channel_tb.inc, Cpad 10 pF, reset code 8) with
* the ADC input held in track and one cycle a polarity (benches/clocks_rate_track_short.inc),
* run at isig = 20, 50 and -50 nA (alterparam, then reset: each a transient of its own from its
* own operating point). At -50 nA with both demodulators at -1, outd sources its feedback path
* and both demodulators' inputs, the largest current it carries. benches/channel_fs_post.py
* prints each run's scale factor and fs_dev_pct, the larger change of the scale at +-50 nA from
* its value at 20 nA (percent).
.param lx=730000 cx=4f
.param T0={6.283185307179586*sqrt(lx*cx)}
.param isig=20n acm=0 cpad=10p vcmv=0.35 code=8
.include cells/korvane_channel.spice
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
.include benches/clocks_rate_track_short.inc
.include benches/channel_tb.inc
vdd vdd 0 {vdd}
* maximum step 0.2 us (benches/sensor.inc: the sensor within 0.002 deg)
.tran 0.2u {tstop} 0 0.2u
.control
set wr_singlescale
set wr_vecnames
save v(outi) v(outq) v(outd) v(t0)
run
wrdata channel_fs_p20.dat v(outi) v(outq) v(outd) v(t0)
alterparam isig=50n
reset
run
wrdata channel_fs_p50.dat v(outi) v(outq) v(outd) v(t0)
alterparam isig=-50n
reset
run
wrdata channel_fs_n50.dat v(outi) v(outq) v(outd) v(t0)
.endc
.end
