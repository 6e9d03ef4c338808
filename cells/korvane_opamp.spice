* korvane_opamp -- Korvane channel operational amplifier (pickoff TIA, demodulators)
* PMOS-input folded cascode first stage (NMOS folding sinks, NMOS cascodes, self-biased PMOS
* cascode mirror load), common-source second stage (NMOS driver, PMOS current-source load),
* Miller compensation Cc (2 MIM units, 2.2 pF) in series with a nulling resistor Rz.
* Two bias inputs, each a PMOS diode from vdd: ib sets the tail, ibo the cascode bias and the
* second stage. The TIAs and the demodulators tie them to one 10 uA sink (5 uA each); the
* difference amplifier's op-amp (cells/korvane_opamp_lag.spice, the same schematic with its own
* first-stage sizes) takes its first stage's current on ib alone.
* Its figures come from the channel's benches (doc/results.md names each run and its view).
.subckt korvane_opamp vdd vss ib ibo inp inn out
* bias: two reference diodes of 5 uA each; ib's copy biases the folding sinks' diode, so the sinks
* follow the tail; ibo's copy biases the cascodes' diode
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; tail reference, 5 uA tied; W/L 60 keeps |VGS| low for the tail's headroom at slow
xmob ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; output-stage and cascode-bias reference, equal to xmib so a tied pair splits 5 / 5 uA
xmpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 1:1 copy of ib into the sinks' diode
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; sinks' diode at 5 uA, the sinks' L and a quarter of their W (5 -> 20 uA)
xmpb vcn ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 1:1 copy of ibo into the cascodes' diode
xmcb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=20 ad=1.073 as=1.073 pd=7.98 ps=7.98 nf=1 ; cascodes' diode: the sinks' L at a fifth of their current density x 4, so vcn - VGS(xm5) follows the sinks' VDSAT over process and temperature
* first stage: PMOS input pair in weak inversion (gm/Id near its peak), folded into long NMOS sinks
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 ad=41.76 as=41.76 pd=288.58 ps=288.58 nf=1 ; tail 16 uA (3.2 x ib): gm1 about 165 uS, gm1/Cc about 12 MHz
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=801 ps=801 nf=1 ; input pair: W/L 1600 in weak inversion for gm/Id and the 0.45 V input ceiling; 400 um2 each for 1/f noise and offset
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=801 ps=801 nf=1
* folding sinks: 20 uA each, more than the tail (16) so a fully steered pair leaves 4 uA in a cascode;
* L 15 keeps their 1/f noise under the pair's, W/L 4 their VDSAT low
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=20 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=20 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
* NMOS cascodes, 12 uA each at balance: W/L 40 keeps VGS low so the sinks keep their VDS
xm5 nx vcn f1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm6 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
* PMOS mirror load, self-biased cascode, all four gates on nx: the short wide cascodes' lower threshold
* leaves the long loads their VSD; loads L 1.5 (60 um2) keep the mirror pole above 40 MHz
xm7 a1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xm8 a2 nx vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xm9 nx nx a1 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
xm10 o1 nx a2 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
* second stage and compensation
xm11 out o1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 ; CS driver 25 uA: gm2 about 0.6 mS puts the output pole above 3 x the unity-gain frequency into 3 pF
xm12 out ibo vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=1 ; second-stage load 25 uA (5 x ibo), wide so it stays saturated to VDD - 0.15 V
xrz o1 nz vss sky130_fd_pr__res_xhigh_po w=2.85 l=18 ; Rz about 4.5 kohm (> (1 + CL/Cc)/gm2): its left-half-plane zero sits above the unity-gain frequency
* Cc: two 23.4 um MIM units (at most 30 um a side), 2.2 pF; gm1/Cc about 12 MHz
xcc0 nz out sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
.ends korvane_opamp
