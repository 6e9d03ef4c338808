* korvane_demod: synchronous demodulator, a transmission-gate commutator around a four-resistor
* amplifier whose gain is +1 while clk is high and -1 while it is low.
*
* Ports: vdd vss ib vcm in clk out fb
*   in   the difference-amplifier output (outd)
*   clk  demodulator clock, CMOS, real edges; its polarity is chopped by the clock source
*   out  op-amp output; fb the far end of the feedback resistor (joined in korvane_channel;
*        a loop bench opens the loop between them)
* clk high: a = vcm, b = in  ->  v(out) - vcm = +(v(in) - vcm)   (R4/(R3+R4) x (1 + R2/R1) = 1)
* clk low:  a = in,  b = vcm ->  v(out) - vcm = -(v(in) - vcm)   (-R2/R1 = -1)
* The op-amp's + input moves half the signal; its own offset reaches out as about 2 Vos in both
* states and is removed by chopping.
* Two local inverters make both switch phases from clk: ck = buffered clk, ckb = its inverse, so
* every gate sees the same two-inverter clock tree and both edges have the same delay.

.subckt korvane_demod vdd vss ib vcm in clk out fb
xop vdd vss ib ib b2 a2 out korvane_opamp ; the shared op-amp
* the four matched 100 kohm resistors (w = 2.85, a kit width: 0.23% mismatch sigma each)
xr1 a a2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma each, 0.33% on a ratio
xr2 a2 fb vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma each, 0.33% on a ratio
xcl a2 fb sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 ; lead across xr2 (0.6 pF): cancels the pole of the op-amp's input capacitance with the 50 kohm of xr1 || xr2, which sat below the loop's crossing
xr3 b b2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma each, 0.33% on a ratio
xr4 b2 vcm vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma each, 0.33% on a ratio

* clock inverters: ckb0 = not clk, ck = not ckb0, ckb = not ck; the gates use ck and ckb, which
* are one inverter apart (about 0.1 ns), far inside the 5 ns edge-delay budget
xi1p ckb0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first clock inverter: small, it drives only the second
xi1n ckb0 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; first clock inverter: small, it drives only the second
xi2p ck ckb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch-phase inverter: 2x size for the four transmission-gate halves it drives
xi2n ck ckb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch-phase inverter: 2x size for the four transmission-gate halves it drives
xi3p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch-phase inverter: 2x size for the four transmission-gate halves it drives
xi3n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch-phase inverter: 2x size for the four transmission-gate halves it drives

* commutator: four transmission gates. Signals sit at 0.2-0.5 V, where the NMOS carries the
* current (Vgs >= 1.2 V): w = 4, l = 0.15 gives about 150 ohm, 0.15% of 100 kohm, equal in both
* states; the PMOS halves (w = 4) keep the gate symmetric in charge injection.
* TG1: in -> b while ck high
xt1n in ck b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG NMOS: w 4 l 0.15, about 150 ohm at 0.2-0.5 V (0.15% of 100 kohm)
xt1p in ckb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG PMOS: same width as the NMOS half, for symmetric charge injection
* TG2: vcm -> a while ck high
xt2n vcm ck a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG NMOS: w 4 l 0.15, about 150 ohm at 0.2-0.5 V (0.15% of 100 kohm)
xt2p vcm ckb a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG PMOS: same width as the NMOS half, for symmetric charge injection
* TG3: in -> a while ck low
xt3n in ckb a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG NMOS: w 4 l 0.15, about 150 ohm at 0.2-0.5 V (0.15% of 100 kohm)
xt3p in ck a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG PMOS: same width as the NMOS half, for symmetric charge injection
* TG4: vcm -> b while ck low
xt4n vcm ckb b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG NMOS: w 4 l 0.15, about 150 ohm at 0.2-0.5 V (0.15% of 100 kohm)
xt4p vcm ck b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; TG PMOS: same width as the NMOS half, for symmetric charge injection

* estimated wire loads (schematic only)
cw_a a vss 10f ; estimated wire load
cw_b b vss 10f ; estimated wire load
cw_a2 a2 vss 10f ; estimated wire load
cw_b2 b2 vss 10f ; estimated wire load
cw_ck ck vss 5f ; estimated wire load
cw_ckb ckb vss 5f ; estimated wire load
cw_out out vss 30f ; estimated wire load
cw_fb fb vss 10f ; estimated wire load
.ends korvane_demod
