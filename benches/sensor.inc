* korvane_sensor: bench model of the gyroscope's two pickoff electrodes (benches only, never in
* a cell).
*
* .subckt korvane_sensor vcm drv inp inn params: iamp=20n cpad=10p vcmdc=0.35 icstate=1
*                                              + lx=730000 cx=4f rx=80meg
* Ports
*   vcm   the channel's common-mode reference; the motional sources are referenced to it.
*   drv   drive voltage, supplied by the bench: 1 V amplitude, in phase with the drive
*         reference. It reaches each electrode through 100 aF of feedthrough, equal on both,
*         so it cancels in the difference of the two pickoffs. Tie it to vcm for none.
*   inp   pickoff electrode p: the motional current flowing out of the sensor into inp is
*         +iamp sin(2 pi f0 t).
*   inn   pickoff electrode n: the equal and opposite current, -iamp sin(2 pi f0 t).
* Parameters
*   iamp  motional current amplitude per electrode (A). Rate r and quadrature q together:
*         iamp = sqrt(r^2 + q^2), and the drive reference leads the current by atan2(q, r)
*         (rate in phase with the reference, quadrature 90 deg behind it). Rate alone: the
*         reference is sin(2 pi f0 t). Quadrature alone: it is cos(2 pi f0 t), phase 0 at
*         t = -1/(4 f0), so the bench's clocks, drv and ADC grid lead the current by 90 deg.
*   cpad  pad capacitance from each electrode to ground (2 to 10 pF).
*   vcmdc the DC voltage of vcm, used only for the initial state below. An error dV leaves
*         a free ring of dV / sqrt(lx/cx) = dV / 13.5 Gohm, in phase with the current and
*         opposite on the two electrodes, decaying with 18 ms: vcmdc=0 with vcm at 0.35 V moved
*         each electrode's amplitude by 0.12% at 20 nA and its phase by 0.0001 deg (measured).
*   icstate 1 (default): start in steady state; 0: start at rest (only to show why not).
*   lx cx rx  the motional branch (specification: 730000 H, 4 fF, 80 Mohm; Q = 169).
*   acm   AC magnitude of the motional current (A) for .ac and .noise runs, equal and
*         opposite on the two electrodes like the transient one (default 0).
*   rxnoisy 1 (default): rx carries its thermal noise; 0: noiseless (the noise bench counts the
*         channel's noise, not the sensor's).
*   gg    transconductance of the gyrator that stands for lx (default 1 uS).
*
* lx is a gyrator loaded by a capacitor, an exact equivalent of the inductor
* (i = gg v(x), cg dv(x)/dt = gg v(a,b): lx = cg / gg^2): with the 730000 H inductor itself, the
* matrix grew ill-conditioned as ngspice cut its step at a fast clock edge (companion resistance
* 2 lx / h of 1e18 ohm and more), and the channel bench stopped with 'timestep too small' at its
* first ADC sampling edge (doc/failures.md). The gyrator's state is the inductor current
* (v(x) = i / gg: 20 mV at 20 nA); 1e15 ohm across cg gives the operating point (zero current,
* as in an inductor) and adds 1e-3 ohm in series with rx.
*
* Frequency: f0 = 1/(2 pi sqrt(lx cx)) = 2945.294 Hz, computed here from lx and cx. A deck
* computes its own f0 from the same two numbers, never types it (2945.29 Hz typed already turns
* the sensor by 0.03 deg):
*   .param lx=730000 cx=4f
*   .param f0={1/(6.283185307179586*sqrt(lx*cx))}
*   xsen vcm drv inp inn korvane_sensor iamp=30n cpad={cpad} lx={lx} cx={cx}
* (numparam knows no pi under ngbehavior=hsa: 2 pi is written out.)
*
* Each electrode: source (V = iamp rx sin(2 pi f0 t), so that at f0 the current is V/rx) - rx -
* cx - lx (the gyrator) - electrode. Time zero is the rising zero crossing of the motional current: the
* inductor current is zero (as in any operating point) and the cx voltage is at its
* steady-state peak, iamp sqrt(lx/cx) = 270 V at 20 nA (negative on p, positive on n). The .ic
* lines below force the node between rx and cx during the operating point, WITHOUT uic (uic
* would skip the operating point of the rest of the bench); ngspice accepts .ic inside a
* subcircuit and prefixes the instance name, so a deck needs no .ic lines of its own. Its
* equivalent at top level, for an instance named xsen and top-level params iamp, lx, cx, vcmdc,
* is (not needed; ngspice-45 gave the same currents with it and icstate=0 on the instance)
*   .ic v(xsen.bp)={vcmdc - iamp*sqrt(lx/cx)} v(xsen.bn)={vcmdc + iamp*sqrt(lx/cx)}
* The electrode side of cx is left free: lx ties it to the electrode in the operating point,
* so the inductor carries no current there. Without this start the Q = 169 resonator would
* build up from rest with a time constant 2 Q / (2 pi f0) = 18 ms.
* Benches keep the maximum time step at 0.3 us or below (the channel bench 0.2 us, the trim bench
* 0.3 us: benches/trim.py says why): trapezoidal integration detunes the
* resonance by (w h)^2/12, which would turn the sensor's steady state by 2 Q (w h)^2/12 rad
* (0.0055 deg at 0.1 us, computed); started in the exact steady state, the sensor drifts toward
* it with the 18 ms time constant, so over cycles 2 to 5 ngspice-45 gives 0.0004 deg of lag at
* 0.1 us (0.0016 at 0.2 us, 0.0063 at 0.4 us; tests/test_sensor.py checks the 0.1, 0.2 and
* 0.3 us cases).

.subckt korvane_sensor vcm drv inp inn params: iamp=20n cpad=10p vcmdc=0.35 icstate=1
+ lx=730000 cx=4f rx=80meg acm=0 rxnoisy=1 gg=1e-6
.param f0 = {1/(6.283185307179586*sqrt(lx*cx))}
.param vcpk = {icstate*iamp*sqrt(lx/cx)}
* electrode p: V = +iamp rx sin(w t) above vcm
vsp ap vcm dc 0 ac {acm*rx} sin(0 {iamp*rx} {f0})
rxp ap bp {rx} noisy={rxnoisy}
cxp bp cp {cx}
* lx as a gyrator and a capacitor (see above): i(cp -> inp) = gg v(xlp), gg^2 lx = cgp
g1p 0 xlp cp inp {gg}
cgp xlp 0 {lx*gg*gg}
rgp xlp 0 1e15
g2p cp inp xlp 0 {gg}
* electrode n: the same source turned round, V = -iamp rx sin(w t)
vsn vcm an dc 0 ac {acm*rx} sin(0 {iamp*rx} {f0})
rxn an bn {rx} noisy={rxnoisy}
cxn bn cn {cx}
g1n 0 xln cn inn {gg}
cgn xln 0 {lx*gg*gg}
rgn xln 0 1e15
g2n cn inn xln 0 {gg}
* steady-state start (see above): cx at its peak, the current zero
.ic v(bp)={vcmdc - vcpk} v(bn)={vcmdc + vcpk}
* 100 aF feedthrough from the drive voltage to each electrode
cftp drv inp 100a
cftn drv inn 100a
* pad capacitance of each electrode to ground
cpadp inp 0 {cpad}
cpadn inn 0 {cpad}
.ends korvane_sensor
