* korvane_diffamp: four-resistor difference amplifier, Gd = 1, referenced to vcm.
*
* Ports: vdd vss ib vcm pos neg out fb
*   pos, neg  inputs: v(out) = vcm + Gd (v(pos) - v(neg)). korvane_channel feeds pos from the
*             inn TIA (vtn) and neg from the inp TIA (vtp), so outd is in phase with the inp current.
*   out       op-amp output; fb the far end of the feedback resistor. korvane_channel joins them;
*             a loop bench opens the loop between them (Tian's probe).
*   ib        bias reference of the op-amp (the bias tree sinks 10 uA).
* Four matched res_xhigh_po of 100 kohm (w = 2.85, a kit width: 0.23% mismatch sigma each, which keeps the gain
* within about 0.5% at one sigma; 100 kohm against 1 Mohm Rf keeps the TIA load light and the
* resistors' noise, referred to the input current, at about 13 fA/rtHz each).
* make passives (schematic, the card's TC restored): 99.6 / 136.0 / 74.0 kohm at tt / slow / fast.

.subckt korvane_diffamp vdd vss ib ibl vcm pos neg out fb
xop vdd vss ibl ib np nm out korvane_opamp_lag ; the op-amp with its first stage sized for the lag (cells/korvane_opamp_lag.spice)
* inverting side: neg -> nm, feedback nm -> fb
xr1 neg nm vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma; light load on the 1 Mohm TIAs
xr2 nm fb vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma; light load on the 1 Mohm TIAs
* non-inverting side: pos -> np, np -> vcm (the reference)
xr3 pos np vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma; light load on the 1 Mohm TIAs
xr4 np vcm vss sky130_fd_pr__res_xhigh_po w=2.85 l=139.7 ; 100 kohm (w 2.85, a kit width; l 139.7): 0.23% mismatch sigma; light load on the 1 Mohm TIAs

* estimated wire loads (schematic only)
cw_np np vss 10f ; estimated wire load
cw_nm nm vss 10f ; estimated wire load
cw_out out vss 30f ; estimated wire load
cw_fb fb vss 10f ; estimated wire load
.ends korvane_diffamp
