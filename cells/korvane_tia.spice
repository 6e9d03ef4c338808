* korvane_tia: resistive transimpedance amplifier with the trimmed feedback-capacitor array.
*
* Ports: vdd vss ib vcm in out fb cf3 cf2 cf1 cf0
*   ib   bias reference of the op-amp (the bias tree sinks 10 uA from it)
*   vcm  0.35 V reference; the op-amp's + input, and the tie of every off capacitor unit
*   in   pickoff electrode, the virtual ground
*   out  op-amp output; fb  far end of Rf and Cf. korvane_channel joins out and fb by one net;
*        a loop bench opens the loop between them (Tian's probe).
*   cf3..cf0  Cf code, CMOS levels, shared by both TIAs; reset code 8.
*
* Transfer: v(out) - vcm = -i(in) Rf / (1 + j w Rf Cf), Cf = (6 + code) Cu.
* Rf = 1.000 Mohm at tt (two res_xhigh_po halves, so the layout can interleave them).
* Cu = 52 fF at tt (4.97 x 4.97 um), one MIM cell for every unit (so the edge term tracks).
* The Rf Cf lag carries about half of the chain's 1.5 deg at 27 C; the difference amplifier's
* lag, which rises with temperature, the rest (doc/lag_split.md). 6 fixed units and 1+2+4+8
* switched ones span the Cf that the trim needs at 27 C over process, the MIM's spread (which
* also moves the difference amplifier's lag) and mismatch, with a code spare at each end; the
* drawn array adds about one unit of wiring beside the fixed part. One code's step is under
* 0.1 deg at slow (doc/cf_array.md gives the needed-code and floor tables).
* Each bit's units share a plate node s<k>; an NMOS switch joins it to the virtual ground when the
* bit is 1, another ties it to vcm when the bit is 0 (an off unit never floats). The switches sit
* at the virtual-ground side, where both of their terminals stay at vcm, so they carry no signal
* swing and leak nothing. The MIM bottom plate (c1) goes to fb, the low-impedance op-amp side, so
* its parasitic to substrate loads the output and not the summing node.
* Values of the bare kit devices at each corner's own temperature, the card's TC restored:
* make passives CORNER=tt|slow|fast (schematic).

.subckt korvane_tia vdd vss ib vcm in out fb cf3 cf2 cf1 cf0

* the op-amp: + input on vcm, - input the summing node
xop vdd vss ib ib vcm in out korvane_opamp ; the shared op-amp; + input on vcm, - input the summing node

* Rf: 2 x 499.8 kohm, w = 0.35 (narrowest, shortest for 1 Mohm: 136 um in all; 0.67% mismatch sigma)
xrf1 in rfm vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.83 ; Rf half 1: w 0.35 is the narrowest, so 1 Mohm takes 136 um in all; 0.95% mismatch sigma per half
xrf2 rfm fb vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.83 ; Rf half 2: equal to half 1, so the layout can interleave them

* fixed part: 6 units, always in
xcf00 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit
xcf01 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit
xcf02 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit
xcf03 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit
xcf04 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit
xcf05 in fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; fixed unit: 4.97 x 4.97 um, 52 fF at tt; the same cell as every switched unit

* bit 0: 1 unit on plate s0
xcb0u0 s0 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
* bit 1: 2 units on plate s1
xcb1u0 s1 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb1u1 s1 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
* bit 2: 4 units on plate s2
xcb2u0 s2 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb2u1 s2 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb2u2 s2 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb2u3 s2 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
* bit 3: 8 units on plate s3
xcb3u0 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u1 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u2 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u3 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u4 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u5 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u6 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)
xcb3u7 s3 fb sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; switched unit of its bit: the same 52 fF cell, a separate instance (own mismatch)

* switches to the summing node: Vgs = vdd - 0.35 V >= 1.35 V, Ron about 3 kohm at w=1 l=0.5, so
* Ron x 8 Cu adds 0.0002 deg at f0; l = 0.5 (not 0.15) for low off-leakage at the summing node.
xsw0 s0 cf0 in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch to the summing node: Vgs >= 1.35 V, about 3 kohm; l 0.5 for low leakage
xsw1 s1 cf1 in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch to the summing node: Vgs >= 1.35 V, about 3 kohm; l 0.5 for low leakage
xsw2 s2 cf2 in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch to the summing node: Vgs >= 1.35 V, about 3 kohm; l 0.5 for low leakage
xsw3 s3 cf3 in vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bit switch to the summing node: Vgs >= 1.35 V, about 3 kohm; l 0.5 for low leakage
* ties of off units to vcm: same size, so an off plate sits firmly at vcm
xtie0 s0 cfb0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ties an off bit to vcm: same size as its switch, so the off plate sits firmly at vcm
xtie1 s1 cfb1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ties an off bit to vcm: same size as its switch, so the off plate sits firmly at vcm
xtie2 s2 cfb2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ties an off bit to vcm: same size as its switch, so the off plate sits firmly at vcm
xtie3 s3 cfb3 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ties an off bit to vcm: same size as its switch, so the off plate sits firmly at vcm

* local inverters for the tie phases: minimum-size static CMOS, the code is static
xip0 cfb0 cf0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; tie-phase inverter pull-up: minimum size, the code is static
xin0 cfb0 cf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie-phase inverter pull-down: minimum size, the code is static
xip1 cfb1 cf1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; tie-phase inverter pull-up: minimum size, the code is static
xin1 cfb1 cf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie-phase inverter pull-down: minimum size, the code is static
xip2 cfb2 cf2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; tie-phase inverter pull-up: minimum size, the code is static
xin2 cfb2 cf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie-phase inverter pull-down: minimum size, the code is static
xip3 cfb3 cf3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; tie-phase inverter pull-up: minimum size, the code is static
xin3 cfb3 cf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; tie-phase inverter pull-down: minimum size, the code is static

.ends korvane_tia
