* korvane_opamp -- Korvane channel operational amplifier (pickoff TIA, difference amplifier, demodulators)
* PMOS-input folded cascode first stage (NMOS folding sinks, NMOS cascodes, self-biased PMOS cascode
* mirror load) + common-source second stage (NMOS driver, PMOS current-source load), Miller
* compensation Cc (5 x mim 28.4 x 28.4 um, 8.16 pF) in series with a nulling resistor Rz (xhigh_po, about 8.8 kohm).
* Ports: vdd, vss; ib = bias reference: a PMOS diode from vdd; the bias tree sinks 10 uA from it
* (V(ib) is one PMOS |VGS| below vdd); inp, inn = inputs; out = output.
* Branch currents (design values): ib 10 uA, cascode-bias branch 10 uA, tail 24 uA (input pair
* 12 + 12), folding sinks 15 uA each, cascode branches 3 uA each, second stage 25 uA.
* Its figures come from the channel's benches, where every instance works in its real loop
* (doc/results.md names each run; schematic or extracted is said there): open-loop gain and
* unity-gain frequency into the TIA's load (make opamp_ugf), loop margins as a TIA, a difference
* amplifier and a demodulator (make tia_loop, diffamp_loop, demod_loop), noise (make noise),
* supply current (make channel), input offset over mismatch (make mc, doc/mc.md), and its
* behaviour at crossed corners (make crossings, doc/crossings.md). Design targets, by hand
* analysis only: A0 above 80 dB, UGF above 5 MHz into 3.5 pF at slow, input common mode 0.15 to
* 0.45 V and output 0.15 V to VDD - 0.25 V at slow 1.7 V, en(f0) at most 40 nV/rtHz, offset
* sigma at most 2 mV, Iq at most 85 uA.
.subckt korvane_opamp vdd vss ib inp inn out
* ---- bias: ib reference diode and the local cascode-bias branch (its own 10 uA) ----
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 ; reference diode for 10 uA; W/L 120 keeps |VGS| low so the tail and loads keep headroom at slow
xmpb vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 ; 1:1 copy of ib: the 10 uA cascode-bias branch
xr1 vcn vbn vss sky130_fd_pr__res_xhigh_po w=1.41 l=12.9 ; about 19.1 kohm: 0.19 V above vbn sets the sink VDS; w 1.41 is a kit width (the generator draws only 0.35/0.69/1.41/2.85/5.73), wide and long so its voltco cannot make a false op
xmnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; sink diode, same L and current density as xm3/xm4 (10 uA -> 15 uA with W 20:30)
* ---- first stage: PMOS input pair, folded into long NMOS sinks ----
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 ad=41.76 as=41.76 pd=288.6 ps=288.6 nf=1 ; tail 24 uA (2.4 x ib); weak inversion so VSD 0.23 V still saturates at slow, vcm 0.42 V
xm1 f1 inn tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1601 ps=1601 nf=1 ; input (-); 400 um2 for 1/f noise (en) and offset; W/L 1600 = weak inversion, low |VGS| for the 0.45 V input ceiling; own n-well tied to tail
xm2 f2 inp tail tail sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1601 ps=1601 nf=1 ; input (+), matched to xm1
xm3 f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; folding sink 15 uA; L 20 and W/L 1.5 keep gm low and area 600 um2: its 1/f noise is below the pair's
xm4 f2 vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 ; folding sink 15 uA, matched to xm3
xm5 nx vcn f1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; NMOS cascode, 3 uA; W/L 20 keeps its VGS low so the sink keeps its VDS
xm6 o1 vcn f2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; NMOS cascode, matched to xm5
* PMOS mirror load, self-biased cascode: all four gates on nx; the short wide cascodes have a lower
* threshold than the long loads, which leaves the loads 0.12-0.2 V of VSD (no resistor, no extra branch)
xm7 a1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1 ; mirror load 3 uA; L 3 for 1/f noise and matching, W/L 27 for headroom at slow
xm8 a2 nx vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1 ; mirror load, matched to xm7
xm9 nx nx a1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 ; PMOS cascode (diode side); short L gives the low |VGS| the self-bias needs
xm10 o1 nx a2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 nf=1 ; PMOS cascode (output side), matched to xm9
* ---- second stage and compensation ----
xm11 out o1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; CS driver 25 uA; gm about 0.6 mS puts the output pole above 3x UGF into 3.5 pF; VGS 0.6-0.72 V keeps xm4/xm6 saturated
xm12 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6 nf=1 ; second-stage load 25 uA (2.5 x ib); wide so it stays saturated to VDD-0.15 V
xrz o1 nz vss sky130_fd_pr__res_xhigh_po w=2.85 l=12.22 ; nulling resistor about 8.8 kohm (> 1/gm2): left-half-plane zero near UGF lifts PM in the beta=1/2 loops; w 2.85 is a kit width
xcc0 nz out sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 ; Cc fifth (1.63 pF): five 28.4 um units (the generator draws at most 30 um) give 8.16 pF, the old 2 x 45 um total; UGF = gm1/Cc
xcc1 nz out sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 ; Cc fifth (1.63 pF): five 28.4 um units (the generator draws at most 30 um) give 8.16 pF, the old 2 x 45 um total; UGF = gm1/Cc
xcc2 nz out sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 ; Cc fifth (1.63 pF): five 28.4 um units (the generator draws at most 30 um) give 8.16 pF, the old 2 x 45 um total; UGF = gm1/Cc
xcc3 nz out sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 ; Cc fifth (1.63 pF): five 28.4 um units (the generator draws at most 30 um) give 8.16 pF, the old 2 x 45 um total; UGF = gm1/Cc
xcc4 nz out sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 ; Cc fifth (1.63 pF): five 28.4 um units (the generator draws at most 30 um) give 8.16 pF, the old 2 x 45 um total; UGF = gm1/Cc
.ends korvane_opamp
