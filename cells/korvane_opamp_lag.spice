* korvane_opamp_lag -- the difference amplifier's op-amp: korvane_opamp's schematic (the same
* devices, nets and names) with its first stage sized to set a lag that grows with temperature.
* Its closed-loop lag at f0 is 2 w0 Cc / gm1 (noise gain 2); with the input pair in strong
* inversion at a constant current, gm1 follows the hole mobility, so the lag rises with
* temperature against the Rf Cf lag's fall (doc/lag_split.md gives the measured ratios).
* ib carries the first stage's own current from the bias tree (5 uA); ibo the cascode bias and
* the output stage (10 uA), which stay as in korvane_opamp so that outd drives both demodulators.
.subckt korvane_opamp_lag vdd vss ib ibo inp inn out params: wp=16 lp=8 wt=36 ws=15 wc=28.4
* bias: ib's diode and copy for the tail and the sinks; ibo's for the cascodes and the output stage
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; first-stage reference at 5 uA, korvane_opamp's current density
xmob ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1 ; output-stage reference at 10 uA, korvane_opamp's current density
xmpn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; 1:1 copy of ib into the sinks' diode
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; sinks' diode at 5 uA
xmpb vcn ibo vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; half of ibo into the cascodes' diode
xmcb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=20 ad=1.07 as=1.07 pd=8.58 ps=8.58 nf=1 ; cascodes' diode, as in korvane_opamp
* first stage: the input pair in strong inversion (W/L 2, gm/Id about 9 /V), tail about 6 uA
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.5 ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58} nf=1 ; tail wt/30 x ib
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1 ; pair: W/L 2 in strong inversion, 128 um2 each for 1/f noise
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1
* folding sinks 7.5 uA each (1.25 x the tail): a fully steered pair leaves 1.5 uA in a cascode
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w={ws} l=20 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} nf=1
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w={ws} l=20 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} nf=1
* cascodes and the self-biased PMOS cascode load, as in korvane_opamp
xm5 nx vcn f1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm6 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
xm7 a1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xm8 a2 nx vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
xm9 nx nx a1 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
xm10 o1 nx a2 vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=1
* second stage as in korvane_opamp (25 uA: three times the 2.75 uA peak that outd sources at a
* full-scale rate with both demodulators at -1)
xm11 out o1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
xm12 out ibo vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=1
xrz o1 nz vss sky130_fd_pr__res_xhigh_po w=2.85 l=18 ; Rz as in korvane_opamp
* Cc: six 28.4 um MIM units, 9.8 pF: sets the lag with gm1
xcc0 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc2 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc3 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc4 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
xcc5 nz out sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}
.ends korvane_opamp_lag
