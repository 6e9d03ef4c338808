korvane startup: vdd, vcm and the bias current ramped from zero; every op-amp output reaches vcm
* The channel in the surroundings of benches/channel_tb.inc (sensor with Cpad 10 pF and no
* motional current, static code 8, the ADC sampling inputs, vcm behind 50 ohm, the bias current
* with its 10 Mohm || 1 pF), everything starting from zero: the chip supply vdd and the bench
* supply vddb (clock inverters, ADC inputs) rise together from 0 to {vdd}, vcm's source from 0 to
* vcmv and the bias current from 0 to 10 uA, all linearly over tramp = 10 us. The clocks are
* static (I and Q clocks high, ADC inputs tracking, no reset), so that what is left at the end is
* the channel's own operating point, not switching; the static state is where every op-amp
* output should sit at vcm (no signal; offsets only).
* benches/startup_post.py reads startup.dat and prints
*   settle_us     the time after which each of vtp, vtn, outd, outi and outq stays within
*                 5 mV of vcm to the end of the run (150 us), the latest of the five
*   settle_<node>_us, dev_end_mv (the largest |v - vcm| at the end), idd_end_ua
* and fails if an output is outside the band at the end, if any op-amp's reference diode carries
* no current at the end (vdd - v(ib) under 0.4 V: a bias that never started leaves the
* resistor networks at vcm with dead op-amps), or if the data is missing or short.
.param lx=730000 cx=4f
.param T0={6.283185307179586*sqrt(lx*cx)}
.param isig=0 acm=0 cpad=10p vcmv=0.35 code=8 phref=0
.param tramp=10u tend=150u
.include cells/korvane_channel.spice
.include benches/sensor.inc
.include benches/adc.inc
.include benches/rrestore.inc
* static clocks through the bench's kit inverters: clki and clkq high, trk high, rst low
vclki_n clki_n 0 0
vclkq_n clkq_n 0 0
vtrk_n trk_n 0 0
vrst_n rst_n vddb 0
.include benches/channel_tb.inc
vdd vdd 0 pwl(0 0 {tramp} {vdd})
* the final levels and the ramp time, read by the control section
vlev_vdd lev_vdd 0 {vdd}
vlev_tr lev_tr 0 {tramp}
.tran 0.1u {tend} 0 0.1u
.control
* the include's supplies as ramps from zero (the bias current is 10 uA from vdd into ibias)
let vddv = @vlev_vdd[dc]
let vcmf = @vcms[dc]
let ibf = @ibs[dc]
let trv = @vlev_tr[dc]
alter @vddb[pwl] = [ 0 0 $&trv $&vddv ]
alter @vcms[pwl] = [ 0 0 $&trv $&vcmf ]
alter @ibs[pwl] = [ 0 0 $&trv $&ibf ]
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.vtp) v(xdut.vtn) v(outd) v(outi) v(outq) v(vdd) v(xdut.bp) v(xdut.bn) v(xdut.bd) v(xdut.bi) v(xdut.bq) i(vdd)
run
wrdata startup.dat v(vcm) v(xdut.vtp) v(xdut.vtn) v(outd) v(outi) v(outq) v(vdd) v(xdut.bp) v(xdut.bn) v(xdut.bd) v(xdut.bi) v(xdut.bq) i(vdd)
.endc
.end
