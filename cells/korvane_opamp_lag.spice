* korvane_opamp_lag -- the difference amplifier's op-amp: korvane_opamp's schematic (the same
* devices, nets and names) with its first stage sized to set a lag that grows with temperature.
* Its closed-loop lag at f0 is about 2 w0 Cc / gm1 (noise gain 2). With the input pair in
* moderate-to-strong inversion at a constant current, gm1 follows the hole mobility, so the lag
* rises with temperature against the Rf Cf lag's fall (make lag_candidates, doc/lag_split.md).
* ib carries the first stage's current from the bias tree (5 uA, whose own TC the datasheet
* states); ibo (10 uA) the cascode bias and the output stage, which drives both demodulators.
* The parameters are the sizes that make lag_candidates varies; the defaults are the design.
.subckt korvane_opamp_lag vdd vss ib ibo inp inn out params: wp=40 lp=4 wt=300 ws=42 wc=28.4
* bias: ib's diode and its copy into the sinks' diode; ibo's diode and its copy into the cascodes'
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=0.5 ad=25.52 as=25.52 pd=176.58 ps=176.58 nf=1 ; 5 uA in weak inversion, the tail's reference
xmob ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 ; 10 uA, korvane_opamp's current density
xmpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=0.5 ad=25.52 as=25.52 pd=176.58 ps=176.58 nf=1 ; 1:1 copy of ib into the sinks' diode
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; sinks' diode at 5 uA, as in korvane_opamp
xmpb vcn ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; half of ibo into the cascodes' diode
xmcb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=20 ad=1.07 as=1.07 pd=8.58 ps=8.58 nf=1 ; cascodes' diode, as in korvane_opamp
* tail wt / 88 x ib = 17 uA by its ratio, 14.8 uA in place at tt (13.1 at ss, 1.7 V, -40 C: its
* VSD under the pair's VSG is about 0.1 V, make lag_candidates): W/L 600 in weak inversion, so it
* keeps most of its current with so little VSD
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.5 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58} nf=1
* input pair: W/L 10, gm/Id about 12 /V at 8.5 uA; 160 um2 each for 1/f noise
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
* folding sinks 21 uA each (ws / 10 x 5 uA): a fully steered pair leaves 4 uA in a cascode
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w={ws} l=20 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} nf=1
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w={ws} l=20 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} nf=1
* cascodes as in korvane_opamp; loads L 10 for 1/f noise (the lag cell's loop crosses near
* 0.2 MHz, so their capacitance costs no margin)
xm5 nx vcn f1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm6 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm7 a1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
xm8 a2 nx vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
xm9 nx nx a1 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
xm10 o1 nx a2 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
* second stage at 10 uA: more than three times the 2.75 uA that outd sources at a full-scale rate
* with both demodulators at -1
xm11 out o1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xm12 out ibo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1
xrz o1 nz vss sky130_fd_pr__res_xhigh_po w=2.85 l=18 ; Rz as in korvane_opamp
* Cc: seventeen 28.4 um MIM units, 27.7 pF: with gm1 it sets the lag (0.7 deg at tt, 27 C)
xcc0 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc2 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc3 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc4 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc5 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc6 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc7 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc8 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc9 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc10 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc11 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc12 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc13 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc14 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc15 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc16 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
.ends korvane_opamp_lag
