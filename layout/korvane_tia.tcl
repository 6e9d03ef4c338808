# korvane_tia layout: the op-amp (build/layout/korvane_opamp.mag, from korvane_opamp.tcl) as a
# subcell, Rf, the Cf array, its switches and tie inverters, from the kit's generators, wired by
# hand. Run by `make layout` in batch Magic from build/layout, after korvane_opamp.tcl.
#
# Floor plan (left to right): the op-amp; Rf; the Cf array; five metal4 trunks (in, s3..s0);
# the switch block, one row a bit, with the code pins cf3..cf0 on the cell's right edge. Rf sits
# at the far side of the array from the switch block, so no code line runs over or beside it,
# and the summing node reaches the switches only on its trunk and their source stubs. A channel
# of metal2 lines under the array carries in, fb, vcm, vss and vdd from the op-amp's edge to Rf
# and the switch block.
# Cf array: 9 x 5 MIM units of side cu (4.97 um), one generator cell; the inner 7 x 3 are the 21
# units (6 fixed, bit 3: 8, bit 2: 4, bit 1: 2, bit 0: 1), placed symmetric about the centre unit
# (bit 0) in both axes, so every bit's centroid is the array's centre, bit 3 interleaved with
# every other part along each row; the outer ring is 24 dummy units with both plates on fb.
# Bottom plates (metal3) abut along each row; the rows join on a metal3 bar at the left (fb). Top
# plates reach metal3 lines in the gaps between rows on metal4 stubs, one line a net, which end
# on the trunks right of the array.
# Rf: two halves of two 33.915 um segments each (w 0.35), interleaved A B B A under one ring.

source [file join [file dirname [info script]] paint.tcl]
set C korvane_tia
set P tia_

# ---- op-amp port positions (its buses end at its right edge) ----
load korvane_opamp
select top cell
set ob [box values]
set xr [expr {[lindex $ob 2] * 0.005}]
foreach n {vdd vss ib ibo inp inn out} {
    findlabel $n
    set b [box values]
    set OY($n) [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]
}

# ---- devices ----
# Cf unit side cu = 4.97 um (52 fF at tt), the schematic's: the array's wiring (the top-plate
# lines in the gaps beside the fb bottom plates, the stubs, the neighbours' fb pads, the in line
# under the array) adds to each part beside its MIMs (signoff extract signoff/korvane_tia.toml
# korvane_tia gives it).
# Every array position below follows from cu and the generator's cell around it: capm centred
# 0.73 left of the cell's centre; bottom plate (metal3) cu + 1.86 wide, cu + 0.4 high, its
# metal4 pad from cu/2 + 0.43 right of the cell's centre; top-plate metal4 to cu/2 - 0.2.
set cu 4.97
gen ${P}cu  sky130_fd_pr__cap_mim_m3_1 [list w $cu l $cu]                  ;# Cf unit (and dummy)
gen ${P}rf  sky130_fd_pr__res_xhigh_po_0p35 {l 33.915 nx 4 viagb 100}      ;# xrf1, xrf2: 2 x 2 segments
dict set G(${P}rf) l 33.915
for {set k 0} {$k < 4} {incr k} {
    gen ${P}sw$k  sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 1 viagb 100}     ;# xsw<k>
    gen ${P}tie$k sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 1 viagb 100}     ;# xtie<k>
    gen ${P}in$k  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 viagb 100} ;# xin<k>
    gen ${P}ip$k  sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 1 viagb 100} ;# xip<k>
}

load $C
box values 0 0 0 0
getcell korvane_opamp child 0 0

# ---- Rf, beside the op-amp's port drops (xr + 1.5 to xr + 5.1, metal3), left of the array ----
set ya0 20.0
set rl 33.915
put $C ${P}rf [expr {$xr + 7.5 + [gv ${P}rf bw] / 2}] [expr {$ya0 + $rl / 2 + 4.0}]
set xrv [expr {[right ${P}rf] + 1.0}] ;# Rf's ring (vss) drops to the channel here

# ---- Cf array ----
set pxa [expr {$cu + 1.86}] ;# column pitch: bottom plates (metal3, cu + 1.86 wide) abut
set pya [expr {$cu + 5.43}] ;# row pitch: unit + 2 x 1.34 (capm.11) + a gap of 2.75 for four metal3 lines
set xa0 [expr {$xrv + 3.0}]
# centre of the unit cell at column c, row j (lower left corner of its bottom plate at
# xa0 + c pxa, ya0 + j pya)
proc ucx {c} { global xa0 pxa; expr {$xa0 + $pxa / 2 + $pxa * $c} }
proc ucy {j} { global ya0 pya cu; expr {$ya0 + ($cu + 0.4) / 2 + $pya * $j} }
set xa1 [expr {$xa0 + 9 * $pxa}]
# assignment of the inner 7 x 3 (rows j = 1..3, columns c = 1..7): F fixed, 0..3 bit; bit 3
# takes every other place (columns 2, 4, 6 of rows 1 and 3; 1 and 7 of row 2), the fixed part
# the four corners and columns 2 and 6 of row 2, bit 2 columns 3 and 5 of rows 1 and 3
set rowA {F 3 2 3 2 3 F}
set rowB {3 F 1 0 1 F 3}
set A(1) $rowA; set A(2) $rowB; set A(3) $rowA
# metal3 lines in the gaps: rows 3 and 2 reach up into the gap above them, row 1 down into the
# gap below it; the lines of a gap (nets in order) from 1.54 um above the lower row's capm, 0.7 apart
set L(3) {F 3 2}; set L(2) {F 3 1 0}; set L(1) {F 3 2}
set GAP(3) 3; set GAP(2) 2; set GAP(1) 0
proc liney {j net} {
    global L GAP cu
    set g $GAP($j)
    expr {[ucy $g] + $cu / 2 + 1.54 + 0.7 * [lsearch $L($j) $net]}
}
# trunks (metal4) right of the array: in, then s3..s0
set TN {F 3 2 1 0}
foreach net $TN { set XT($net) [expr {$xa1 + 1.5 + 1.2 * [lsearch $TN $net]}] }
for {set j 0} {$j < 5} {incr j} {
    for {set c 0} {$c < 9} {incr c} {
        set x [ucx $c]; set y [ucy $j]
        box values [u $x] [u $y] [u $x] [u $y]
        getcell ${P}cu child 0 0
        if {$j == 0 || $j == 4 || $c == 0 || $c == 8} {
            # dummy: top plate (metal4) joined to its bottom plate's metal4 pad (fb)
            rect m4 [expr {$x + $cu / 2 - 0.985}] [expr {$y - 0.5}] [expr {$x + $cu / 2 + 0.515}] [expr {$y + 0.5}]
        } else {
            set net [lindex $A($j) [expr {$c - 1}]]
            # stub on the capm's centre line, from 0.185 inside the top plate's metal4 edge
            set xs [expr {$x - 0.73}]
            set yl [liney $j $net]
            set d [expr {$cu / 2 - 0.385}]
            set ye [expr {$yl > $y ? $y + $d : $y - $d}]
            vw m4 $xs $ye $yl 0.5
            sq m4 $xs $yl 0.5
            sq via3 $xs $yl 0.32
            lappend XS($j,$net) $xs
        }
    }
}
# the gap lines, each from its first stub to its trunk
foreach j {1 2 3} {
    foreach net $L($j) {
        set y [liney $j $net]
        set x0 [expr {[tcl::mathfunc::min {*}$XS($j,$net)] - 0.25}]
        hw m3 $y $x0 [expr {$XT($net) + 0.25}] 0.4
        sq m4 $XT($net) $y 0.5
        sq via3 $XT($net) $y 0.32
    }
}
# fb: the rows' bottom plates join on a metal3 bar at the array's left edge
set ych [expr {$ya0 - 2.0}]           ;# channel: fb, in, vcm, vss, vdd downward
set CH {fb in vcm vss vdd}
foreach net $CH { set YC($net) [expr {$ych - 0.8 * [lsearch $CH $net]}] }
set xfb [expr {$xa0 - 0.5}]
rect m3 [expr {$xa0 - 1.0}] [expr {$YC(fb) - 0.2}] [expr {$xa0 + 0.2}] [expr {[ucy 4] + ($cu + 0.4) / 2}]
v2 $xfb $YC(fb)

# ---- switch block: one row a bit, at the array's row heights ----
# [sw: in | s] [tie: s | vcm]  vcm vss  [xin: vss | cfb] [xip: cfb | vdd]  vdd
set xs0 [expr {$XT(0) + 2.5}]
set XV(vcm) [expr {$xs0 + 8.0}]
set XV(vss) [expr {$xs0 + 9.4}]
set XV(vdd) [expr {$xs0 + 16.8}]
set XV(in) $XT(F)
# small device: source and drain on metal1 stubs to vias 0.45 out, gate via 0.3 above its pad
proc sdvia {n side} {
    set x [expr {$side eq "l" ? [sx $n 0] - 0.45 : [sx $n 1] + 0.45}]
    hw m1 [gv $n y] [sx $n [expr {$side eq "l" ? 0 : 1}]] $x 0.23
    v1 $x [gv $n y]
    return $x
}
proc gvia {n} {
    set y [expr {[pady $n top] + 0.3}]
    rect m1 [expr {[gv $n x] - 0.16}] [expr {[pady $n top] - 0.115}] [expr {[gv $n x] + 0.16}] [expr {$y + 0.16}]
    v1 [gv $n x] $y
    return $y
}
proc stack {x y} { v2 $x $y; v3 $x $y }
for {set k 0} {$k < 4} {incr k} {
    set yr [expr {[ucy $k] - 1.8}]
    put $C ${P}sw$k  [expr {$xs0 + 2.0}] $yr
    put $C ${P}tie$k [expr {$xs0 + 6.0}] $yr
    put $C ${P}in$k  [expr {$xs0 + 11.5}] $yr
    put $C ${P}ip$k  [expr {$xs0 + 14.5}] $yr
    set sw ${P}sw$k; set ti ${P}tie$k; set nn ${P}in$k; set pp ${P}ip$k
    # in: switch source to the in trunk
    set x [sdvia $sw l]; hw m2 $yr $XT(F) $x; stack $XT(F) $yr
    # s<k>: switch drain to tie drain, up to a metal3 hop from the bit's trunk
    set x1 [sdvia $sw r]; set x2 [sdvia $ti l]; hw m2 $yr $x1 $x2
    set xst [expr {$xs0 + 4.0}]
    set yh [expr {$yr + 1.8}]
    vw m2 $xst $yr $yh; v2 $xst $yh; hw m3 $yh $XT($k) $xst; v3 $XT($k) $yh
    # vcm: tie source
    set x [sdvia $ti r]; hw m2 $yr $x $XV(vcm); stack $XV(vcm) $yr
    # vss: inverter pull-down source, rings of the three NMOS
    set x [sdvia $nn l]; hw m2 $yr $XV(vss) $x; stack $XV(vss) $yr
    foreach d [list $sw $ti] { ringbar $d }
    hw m2 [ringy $sw] [expr {[left $sw] + 0.5}] $XV(vss)
    ringbar $nn
    hw m2 [ringy $nn] $XV(vss) [expr {[right $nn] - 0.5}]
    stack $XV(vss) [ringy $sw]
    vw m2 $XV(vss) [ringy $sw] [ringy $nn]
    # vdd: pull-up source and its n-well ring
    set x [sdvia $pp r]; hw m2 $yr $x $XV(vdd); stack $XV(vdd) $yr
    ringbar $pp
    hw m2 [ringy $pp] [expr {[left $pp] + 0.5}] $XV(vdd); stack $XV(vdd) [ringy $pp]
    # cfb: inverter output to the tie's gate (metal3 hop)
    set x1 [sdvia $nn r]; set x2 [sdvia $pp l]; hw m2 $yr $x1 $x2
    set xc [expr {($x1 + $x2) / 2}]
    set yg [gvia $ti]
    v2 $xc $yr; vw m3 $xc $yr [expr {$yh + 0.2}]
    hw m3 $yh [expr {[gv $ti x] - 0.2}] [expr {$xc + 0.2}]
    vw m3 [gv $ti x] $yg [expr {$yh + 0.2}]; v2 [gv $ti x] $yg
    # the inverters' unused lower gate pads, widened to the least metal1 area
    foreach d [list $nn $pp] { hw m1 [pady $d bot] [expr {[gv $d x] - 0.2}] [expr {[gv $d x] + 0.2}] 0.23 }
    # cf<k>: gates of the switch and both inverter devices, on metal2 at yc, to the port at the right
    set yc [expr {$yr + 2.6}]
    foreach d [list $sw $nn $pp] { set yg [gvia $d]; vw m2 [gv $d x] $yg $yc }
    set xcp [expr {$XV(vdd) + 1.5}]
    hw m2 $yc [expr {[gv $sw x] - 0.2}] $xcp
    set CFX($k) $xcp; set CFY($k) $yc
}
# trunks: in and the four bits from the lowest connection to the top gap line
set ytop [liney 3 F]
vw m4 $XT(F) $YC(in) $ytop 0.5
foreach k {3 2 1 0} {
    set lo [expr {[ucy $k] - 1.8 + 1.8}]
    set hi $lo
    foreach j {1 2 3} { if {[lsearch $L($j) $k] >= 0} { set hi [expr {max($hi, [liney $j $k])}]; set lo [expr {min($lo, [liney $j $k])}] } }
    vw m4 $XT($k) $lo $hi 0.5
}
stack $XT(F) $YC(in)
foreach net {vcm vss vdd} {
    vw m4 $XV($net) $YC($net) [expr {[ucy 3] + 1.0}] 0.5
    stack $XV($net) $YC($net)
}

# ---- Rf: strips 0 1 2 3 = A B B A (A: xrf1, in -> rfm; B: xrf2, rfm -> fb) ----
set rx [gv ${P}rf x]; set ry [gv ${P}rf y]
proc rsx {i} { global rx; expr {$rx + ($i - 1.5) * 0.83} }
set yt1 [expr {$ry + $rl / 2 + 0.4}]; set yt2 [expr {$ry + $rl / 2 + 1.6}]
set yb1 [expr {$ry - $rl / 2 - 0.4}]; set yb2 [expr {$ry - $rl / 2 - 1.6}]
# top: 0 to 3 on metal2, 1 to 2 on metal1
v1 [rsx 0] $yt2; v1 [rsx 3] $yt2; hw m2 $yt2 [rsx 0] [rsx 3]
hw m1 $yt1 [rsx 1] [rsx 2] 0.3
# bottom: 1 to 3 (rfm) on metal2; 0 (in) and 2 (fb) down to the channel on metal3
v1 [rsx 1] $yb1; v1 [rsx 3] $yb1; hw m2 $yb1 [rsx 1] [rsx 3]
v1 [rsx 0] $yb2; v2 [rsx 0] $yb2; vw m3 [rsx 0] $YC(in) $yb2; v2 [rsx 0] $YC(in)
v1 [rsx 2] $yb2; v2 [rsx 2] $yb2; vw m3 [rsx 2] $YC(fb) $yb2; v2 [rsx 2] $YC(fb)
ringbar ${P}rf
hw m2 [ringy ${P}rf] [gv ${P}rf x] $xrv
v2 $xrv [ringy ${P}rf]; vw m3 $xrv $YC(vss) [ringy ${P}rf]; v2 $xrv $YC(vss)

# ---- op-amp ports: buses on to metal3 drops into the channel ----
set xf [expr {$xr + 1.5}]
foreach {onet net} {inn in inp vcm vss vss vdd vdd} {
    hw m2 $OY($onet) [expr {$xr - 0.5}] $xf
    v2 $xf $OY($onet); vw m3 $xf $YC($net) $OY($onet); v2 $xf $YC($net)
    set XF($net) $xf
    set xf [expr {$xf + 1.2}]
}
foreach {onet} {ib out} { hw m2 $OY($onet) [expr {$xr - 0.5}] [expr {$xr + 0.5}] }
# the op-amp's second bias input ibo tied to ib: both buses on to a metal3 jumper at xr + 0.7
set xj [expr {$xr + 0.7}]
foreach {onet} {ib ibo} { hw m2 $OY($onet) [expr {$xr - 0.5}] [expr {$xj + 0.2}]; v2 $xj $OY($onet) }
vw m3 $xj $OY(ib) $OY(ibo)
# channel lines
hw m2 $YC(fb) [rsx 2] $xfb
hw m2 $YC(in) $XF(in) $XT(F)
hw m2 $YC(vcm) $XF(vcm) $XV(vcm)
hw m2 $YC(vss) $XF(vss) $XV(vss)
hw m2 $YC(vdd) $XF(vdd) $XV(vdd)

# ---- ports: labels on metal2 painted in this cell ----
proc pin {net x y} {
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    paint m2
    label $net c metal2
    port make
}
pin vdd [expr {$xr + 0.3}] $OY(vdd)
pin vss [expr {$xr + 0.3}] $OY(vss)
pin ib  [expr {$xr + 0.3}] $OY(ib)
pin vcm [expr {$xr + 0.3}] $OY(inp)
pin in  [expr {$xr + 0.3}] $OY(inn)
pin out [expr {$xr + 0.3}] $OY(out)
pin fb  [expr {$xfb - 1.0}] $YC(fb)
foreach k {3 2 1 0} { pin cf$k [expr {$CFX($k) - 0.2}] $CFY($k) }
set i 1
foreach net {vdd vss ib vcm in out fb cf3 cf2 cf1 cf0} { port $net index $i; port $net class inout; incr i }
# the code nets (wires, vias and the gates they drive) against Rf's ring and the cell's right edge
select top cell
expand
set xe [expr {[lindex [box values] 2] * 0.005}]
select clear; select cell ${P}rf_0
set xrr [expr {[lindex [select bbox] 2] * 0.005}]
set dmin 1e9
foreach k {3 2 1 0} {
    select clear; findlabel cf$k; select net
    set dmin [expr {min($dmin, [lindex [select bbox] 0] * 0.005 - $xrr)}]
}
select clear
puts "korvane_tia: pins cf3..cf0 end at x [format %.2f [expr {$CFX(0)}]], the cell's right edge at [format %.2f $xe]; code nets [format %.2f $dmin] um right of Rf"
# write this cell and its own generated cells only (the op-amp's files stay as its script wrote them)
save $C
foreach n [array names G ${P}*] { load $n; save $n }
quit -noprompt
