* Three restores, for benches only: korvane_rrestore (TC from a replica, and noise),
* korvane_rtc (TC alone, from the card's R0) and korvane_rnoise (noise alone), below.
*
* korvane_rrestore: restores the temperature coefficient and the thermal noise that ngspice's
* sky130_fd_pr__res_xhigh_po lacks, across one signal-path resistor. BENCHES ONLY: never
* instantiate it inside a cell. Needs the kit's models (sky130.lib.spice, any corner).
*
* .subckt korvane_rrestore a b params: w=0.35 l=20 nseg=1 rnoise=0 vrep=0.1 vt=0.35
* Ports
*   a, b   the two ends of the restored resistor: nseg kit segments of w x l in series,
*          e.g. `xrf n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=20` in the cell and beside
*          it, in the bench, `xrr n1 n2 korvane_rrestore w=0.35 l=20 nseg=1`.
* Parameters
*   w, l   width and length of one segment (um, no unit suffix), as on the kit instance.
*   nseg   how many such segments the resistor has in series.
*   rnoise resistance whose thermal noise is restored (ohm, at 25 C). 0 (default): the kit
*          card's zero-bias value for nseg segments of w x l at the corner (head and body
*          equations of sky130_fd_pr__res_xhigh_po, from the corner's global parameters).
*   vrep   voltage across the replica (V). 0.1 V: the kit's voltage coefficient lowers R by
*          0.0095% at 1 V across l = 20 and 0.087% at 1 V across l = 5 (ngspice-45, tt),
*          about 100 times less at 0.1 V; a signal-path resistor carries millivolts.
*   vt     DC level of the resistor's terminals above the kit resistor's sub terminal (V);
*          the body resistance follows v(sub, r1) by about 5e-4/V (-0.018% at 0.35 V,
*          measured). Default 0.35 V: vcm, with sub at vss.
*
* Why: in the kit's subcircuit the body resistor's value is an expression of node voltages,
* which ngspice turns into a behavioural resistor: the card's tc1/tc2 (model resbody) and the
* thermal noise are lost. Measured by tests/test_rrestore.py (tt): w=0.35 l=20 alone keeps
* 147.3 kohm within 0.011% at -40, 27 and 85 C and gives about 1.9 nV/rtHz (its two 112 ohm
* heads) instead of 49 nV/rtHz. With this include R(T)/R(25) follows f(T) within 0.011% and
* the noise is 4kTR within 0.1%.
*
* (a) Temperature, noiseless. A replica of one segment (same w, l; mult=1e6, which only scales
* the card's mismatch term, so that it draws no mismatch of its own and measures the corner's
* R0, process spread included) is driven by vrep inside this subcircuit:
* R0 = nseg vrep / I(replica), at the corner, without TC. A B source (noiseless) across a-b
* adds the current v(a,b) (1/f(T) - 1)/R0, with
*   f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2,
*   tc1 = -1.47e-3 - 5e-7 sw_sky130_fd_pr__res_xhigh_po_rs (2000 at nominal resistance),
*   tc2 = 2.7e-6 (the card's resbody model, tnom 25)
* and T = temper, which follows .temp and `option temp=` in a .control loop. The kit resistor
* (1/R0) and the B source together conduct 1/(R0 f(T)): the resistance becomes R0 f(T).
* The kit's heads (0.15% of 147 kohm, tc1 -4.3e-4, tc2 -1.3e-5) keep their own small TC and
* are scaled by f(T) with the body: R(T)/R(25) comes out 0.004% under f(T) at -40 C and
* 0.011% under at 85 C.
* (b) Noise. rn f(T) in parallel with -rn f(T) noisy=0: the net conductance is zero and the
* noise current is 4kT/(rn f(T)), the thermal noise of the restored resistance. ngspice-45
* accepts noisy=0 and a negative resistance. The TC comes from a resistor model with tnom 25:
* a resistor whose value is an expression of temper follows the temperature in ngspice-45 but
* is behavioural and has no noise at all, and instance tc1/tc2 refer to the circuit's tnom
* (27 C), not the card's 25 C.
* The replica's own noise (its heads) reaches the B source only in proportion to the DC
* voltage across a-b, scaled by v(a,b)/vrep x (1/f - 1): nothing at 25 C or with no DC across
* a-b; by estimate (not simulated) about 1e-3 of the restored noise current for 10 mV DC at
* -40 C. The replica's sub is tied to ground (node 0) and its low end held at vt by a source;
* its parasitic capacitance to sub loads only those internal nodes.

.subckt korvane_rrestore a b params: w=0.35 l=20 nseg=1 rnoise=0 vrep=0.1 vt=0.35
.param tc1r = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2r = 2.7e-6
* the card's zero-bias resistance of one segment (sky130_fd_pr__res_xhigh_po), for rnoise=0
.param weffr = {w - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - w, 0)}
.param rcard = {2*sw_poly_head_res*188.2/(weffr + 1.41)
+ + sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/weffr}
.param rn = {rnoise > 0 ? rnoise : nseg*rcard}
* replica: one segment, no mismatch draw (mult only scales the card's mismatch), sub at 0
vlev rm 0 {vt}
vrep rp rm {vrep}
xrep rp rm 0 sky130_fd_pr__res_xhigh_po w={w} l={l} mult=1e6
* the card's TC as a noiseless conductance: i = v(a,b) (1/f(T) - 1) / (nseg R0)
btc a b i = {v(a,b)*(-i(vrep))/(nseg*vrep)
+ *(1/(1 + tc1r*(temper - 25) + tc2r*(temper - 25)*(temper - 25)) - 1)}
* thermal noise 4kT/(rn f(T)) with zero net conductance (a model, not a temper expression:
* ngspice-45 makes a resistor whose value holds temper behavioural, and noiseless)
.model rnmod r tnom=25 tc1={tc1r} tc2={tc2r}
rnp a b rnmod r={rn}
rnm a b rnmod r={-rn} noisy=0
.ends korvane_rrestore

* ---------------------------------------------------------------------------------------------
* korvane_rtc: the card's temperature coefficient alone, across one kit resistor, no replica and
* no noise. BENCHES ONLY. For the resistors whose thermal noise no bench needs (the op-amps'
* bias and nulling resistors) or whose noise a bench restores with korvane_rnoise.
*
* .subckt korvane_rtc a b params: w=0.35 l=20 nseg=1
*   a, b, w, l, nseg as for korvane_rrestore.
* R0 is the kit card's zero-bias value (rcard above, from the corner's global parameters: sheet
* resistance, poly CD, head resistance), nseg segments in series; a noiseless B source across a-b
* adds v(a,b) (1/f(T) - 1)/R0, f(T) as above. With the kit resistor's own R = R0 (1 + e) the
* restored resistance is R f(T) (1 + e (1 - f(T))): e is the card's voltage and substrate
* coefficients (a few 1e-4 at 0.35 V) and, in a mismatch sample, the resistor's own draw (1.1%
* sigma for w=1.41 l=12.9), times 1 - f(T) (-0.18 at -40 C, 0.13 at 85 C). Measured by
* tests/test_rrestore.py (no mismatch; tt, slow and fast parameters; -40, 25, 27, 85 C; w=1.41
* l=12.9, w=2.85 l=16, w=2.85 l=139.7): within 1.4e-4 of korvane_rrestore's replica restore;
* R(T)/R(27) of the w=1.41 l=12.9 resistor within 4e-4 of f(T)/f(27) (its heads, 0.7% of it,
* keep their own small TC). In a mismatch sample, by the estimate above, about 2e-3 at -40 C.
.subckt korvane_rtc a b params: w=0.35 l=20 nseg=1
.param tc1r = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2r = 2.7e-6
.param weffr = {w - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - w, 0)}
.param rcard = {2*sw_poly_head_res*188.2/(weffr + 1.41)
+ + sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/weffr}
.param r0 = {nseg*rcard}
btc a b i = {v(a,b)/r0
+ *(1/(1 + tc1r*(temper - 25) + tc2r*(temper - 25)*(temper - 25)) - 1)}
* each end to ground by 1e15 ohm (1e-15 S beside nodes of 1e-6 S and more): an instance whose
* nets do not exist in the simulated view (a drawn cell's nets are flattened) then sits on two
* nodes of its own at 0 V instead of leaving the matrix singular
rga a 0 1e15
rgb b 0 1e15
.ends korvane_rtc

* ---------------------------------------------------------------------------------------------
* korvane_rnoise: the thermal noise alone of one kit resistor, no TC and no replica, for a resistor
* whose TC a korvane_rtc instance restores. BENCHES ONLY.
*
* .subckt korvane_rnoise a b params: w=0.35 l=20 nseg=1 rnoise=0
*   a, b, w, l, nseg, rnoise as for korvane_rrestore (rnoise=0: the card's R0, nseg segments).
* rn f(T) in parallel with -rn f(T) noisy=0, as in korvane_rrestore (b): zero net conductance, the
* noise current 4kT/(rn f(T)) of the restored resistance. With korvane_rtc across the same
* resistor this is korvane_rrestore without its replica.
.subckt korvane_rnoise a b params: w=0.35 l=20 nseg=1 rnoise=0
.param tc1r = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2r = 2.7e-6
.param weffr = {w - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - w, 0)}
.param rcard = {2*sw_poly_head_res*188.2/(weffr + 1.41)
+ + sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/weffr}
.param rn = {rnoise > 0 ? rnoise : nseg*rcard}
.model rnmodn r tnom=25 tc1={tc1r} tc2={tc2r}
rnp a b rnmodn r={rn}
rnm a b rnmodn r={-rn} noisy=0
.ends korvane_rnoise
