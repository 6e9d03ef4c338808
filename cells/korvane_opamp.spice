* korvane_opamp -- Korvane channel operational amplifier (the two TIAs and the two demodulators)
* PMOS-input folded cascode first stage (NMOS folding sinks, NMOS cascodes, self-biased PMOS
* cascode mirror load), common-source second stage (NMOS driver, PMOS current-source load),
* Miller compensation Cc (two MIM units, 2.2 pF) in series with a nulling resistor Rz.
* Two bias inputs, each a PMOS diode from vdd: ib sets the tail and the folding sinks, ibo the
* cascode bias and the second stage. The TIAs and the demodulators tie them to one 10 uA sink
* (5 uA each); the difference amplifier's op-amp (cells/korvane_opamp_lag.spice, this schematic
* with its own first-stage sizes) takes its first stage's current on ib alone.
* Figures: doc/results.md names each run and its view; the saturation margins of every device
* at each corner come from make opamp_sat (doc/opamp.md).
.subckt korvane_opamp vdd vss ib ibo inp inn out
* bias: ib's diode and its copy into the sinks' diode, so the sinks follow the tail; ibo's diode
* and its copy into the cascodes' diode
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 5 uA tied; W/L 60 keeps |VGS| low for the tail's headroom at slow
xmob ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; equal to xmib, so a tied pair splits 5 / 5 uA
xmpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 1:1 copy of ib into the sinks' diode
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; sinks' diode at 5 uA: their L, their W / 5.6 (5 -> 28 uA)
xmpb vcn ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 1:1 copy of ibo into the cascodes' diode
xmcb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=20 ad=1.07 as=1.07 pd=8.58 ps=8.58 nf=1 ; cascodes' diode: W/L 0.19 puts vcn one sink VDSAT plus 0.1 V above the cascodes' VGS, and follows the sinks over process and temperature (no resistor drop)
* first stage: tail 24 uA (4.8 x ib); the input pair in weak inversion, gm1 about 200 uS, so
* gm1/Cc is about 11 MHz at fast and 85 C (make opamp_ugf)
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 ad=41.76 as=41.76 pd=288.58 ps=288.58 nf=1
* input pair: W/L 570 in weak inversion; 280 um2 each for 1/f noise and offset, small enough that
* its gate capacitance with the demodulators' 50 kohm leaves their loop its margin
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.7 ad=116 as=116 pd=800.58 ps=800.58 nf=1
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8 w=400 l=0.7 ad=116 as=116 pd=800.58 ps=800.58 nf=1
* folding sinks: 28 uA each, above the tail, so a fully steered pair still leaves 4 uA in a
* cascode; L 20 (the kit's longest) for their 1/f noise, which falls as 1/L^2, W/L 2.8
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=20 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=20 ad=16.24 as=16.24 pd=112.58 ps=112.58 nf=1
* NMOS cascodes, 16 uA each at balance: W/L 56 keeps VGS low so the sinks keep their VDS
xm5 nx vcn f1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm6 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
* PMOS mirror load, self-biased cascode, all four gates on nx: the short wide cascodes' lower
* threshold leaves the long loads their VSD; loads L 4.5 for 1/f noise, 430 um2 each, which puts
* the mirror's pole near 12 MHz
xm7 a1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 nf=1
xm8 a2 nx vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 nf=1
xm9 nx nx a1 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
xm10 o1 nx a2 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
* second stage and compensation
xm11 out o1 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=1 ad=5.57 as=5.57 pd=38.98 ps=38.98 nf=1 ; CS driver 20 uA: gm2 about 0.4 mS; L 1 for its 1/f noise, VGS 0.62-0.71 V keeps xm6 saturated
xm12 out ibo vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1 ; second-stage load 20 uA (4 x ibo), wide so it stays saturated to VDD - 0.15 V
xrz o1 nz vss sky130_fd_pr__res_xhigh_po w=2.85 l=18 ; Rz about 12.9 kohm: its left-half-plane zero, near 5.6 MHz, lifts the phase at the demodulators' crossing
* Cc: two 23.5 um MIM units (at most 30 um a side), 2.2 pF
xcc0 nz out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
.ends korvane_opamp
