* korvane_bias -- Korvane channel bias tree: one 10 uA reference in, five 10 uA sinks out (one per op-amp ib pin)
* Self-biased ("Sooch") cascoded NMOS mirror: every gate sits on ibias; the bottom devices are long
* (L 10) and run at small VDS, the wide short cascodes hold the bottom VDS of each output equal to
* the input's, so the copy does not depend on the op-amp's ib voltage. No extra bias branch.
* Ports: vdd (unused inside, kept for the channel netlist), vss; ibias: 10 uA flows INTO this pin from
* the chip reference; ib1..ib5: each sinks 10 uA from one korvane_opamp ib pin (one PMOS |VGS| below vdd).
* Own current: 10 uA (the input branch only), budget 30 uA.
* Its copies are judged in the channel's benches (every op-amp's bias comes from it: make channel
* for the supply current, the loop benches for the op-amps it biases); its own mirror error and
* mismatch are not simulated on their own. Estimate (arithmetic, the kit's nfet Avt 3.356 mV um
* on the 50 um2 bottom devices): about 0.4 % sigma per output.
.subckt korvane_bias vdd vss ibias ib1 ib2 ib3 ib4 ib5 ib6
xmc0 ibias ibias s0 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; input cascode, diode; W/L 20 keeps its VGS 0.2-0.35 V below the bottom's, which sets the bottom VDS
xmn0 s0 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; input bottom device; L 10, 50 um2 for matching; W/L 0.5 gives the high VGS (0.97 V) that leaves the cascode room
xmc1 ib1 ibias s1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; output 1 cascode, copy of xmc0; saturated down to about 0.3 V at ib1
xmn1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; output 1 bottom, copy of xmn0 (1:1, 10 uA)
xmc2 ib2 ibias s2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; output 2 cascode, copy of xmc0
xmn2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; output 2 bottom, copy of xmn0
xmc3 ib3 ibias s3 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; output 3 cascode, copy of xmc0
xmn3 s3 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; output 3 bottom, copy of xmn0
xmc4 ib4 ibias s4 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; output 4 cascode, copy of xmc0
xmn4 s4 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; output 4 bottom, copy of xmn0
xmc5 ib5 ibias s5 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; output 5 cascode, copy of xmc0
xmn5 s5 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 ; output 5 bottom, copy of xmn0
* the difference amplifier's first stage: 5 uA, half of each unit, which sets its lag
xmc6 ib6 ibias s6 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; output 6 cascode, half of xmc0
xmn6 s6 ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 ; output 6 bottom, half of xmn0 (5 uA)
* ---- estimated wire loads, dropped once the block is drawn ----
cw_ibias ibias vss 20f
cw_s0 s0 vss 5f
cw_s1 s1 vss 5f
cw_s2 s2 vss 5f
cw_s3 s3 vss 5f
cw_s4 s4 vss 5f
cw_s5 s5 vss 5f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ib4 ib4 vss 20f
cw_ib5 ib5 vss 20f
cw_ib6 ib6 vss 20f
cw_s6 s6 vss 5f
.ends korvane_bias
