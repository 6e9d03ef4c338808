korvane passives: the kit values of the channel's resistors and capacitors at the corner
* Each res_xhigh_po and MIM of the cells, alone, as netlisted there (cells/): the resistance with
* 0.1 V across it, with the kit card's temperature coefficient restored (benches/rrestore.inc; at
* the corner's temperature), and the MIM's capacitance from a 1 MHz AC current. The corner's
* process, resistor and capacitor spread apply; no mismatch (every figure is the corner's mean).
* Prints (kohm, fF):
*   rf_kohm    Rf of the TIA, two halves of w 0.35, l 67.83 (cells/korvane_tia.spice)
*   rd_kohm    a difference-amplifier or demodulator resistor, w 2.85, l 139.7
*   rz_kohm    the op-amps' nulling resistor xrz, w 2.85, l 18
*   cu_ff      one Cf unit, 4.97 x 4.97 um (cells/korvane_tia.spice)
*   cc_ff      korvane_opamp's Miller capacitor, two 23.5 x 23.5 um units
*   ccl_ff     korvane_opamp_lag's Miller capacitor, seventeen 28.4 x 28.4 um units
.include benches/rrestore.inc
vdd vdd 0 {vdd}
vf rfa 0 0.1
xrf1 rfa rfm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=67.83
xrf2 rfm 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=67.83
xrrf rfa 0 korvane_rrestore w=0.35 l=67.83 nseg=2 vt=0.05
vd rda 0 0.1
xrd rda 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=139.7
xrrd rda 0 korvane_rrestore w=2.85 l=139.7 nseg=1 vt=0.05
vz rza 0 0.1
xrz rza 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=18
xrrz rza 0 korvane_rrestore w=2.85 l=18 nseg=1 vt=0.05
vcu cua 0 dc 0 ac 1
xcu cua 0 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97
vcc cca 0 dc 0 ac 1
xcc0 cca 0 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcc1 cca 0 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
vccl ccla 0 dc 0 ac 1
xccl0 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl1 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl2 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl3 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl4 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl5 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl6 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl7 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl8 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl9 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl10 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl11 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl12 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl13 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl14 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl15 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xccl16 ccla 0 sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
.control
op
let rf_kohm = 0.1/(-i(vf))/1e3
let rd_kohm = 0.1/(-i(vd))/1e3
let rz_kohm = 0.1/(-i(vz))/1e3
echo "rf_kohm = $&rf_kohm"
echo "rd_kohm = $&rd_kohm"
echo "rz_kohm = $&rz_kohm"
ac lin 1 1meg 1meg
let cu_ff = abs(i(vcu))/(2*pi*1e6)*1e15
let cc_ff = abs(i(vcc))/(2*pi*1e6)*1e15
let ccl_ff = abs(i(vccl))/(2*pi*1e6)*1e15
echo "cu_ff = $&cu_ff"
echo "cc_ff = $&cc_ff"
echo "ccl_ff = $&ccl_ff"
.endc
.end
