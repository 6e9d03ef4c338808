# korvane_opamp layout: the kit's generator devices (sky130::*_draw), placed and wired by hand.
# Run by `make layout` in batch Magic from build/layout, which gets korvane_opamp.mag and the
# generated device cells.
#
# Floor plan (bottom to top): the five Miller units (Cc, nz on metal4 above them, out below);
# the folding sinks xm3/xm4; the bias sink xmnb, xr1, xrz, the cascodes xm5/xm6 and the driver
# xm11; a channel of metal2 buses, one a net; the PMOS row, right of the NMOS risers. Each
# device's terminals are metal2 bars over it (via1 on its strips and gate pads), joined to the
# buses by metal3 risers; the script stops with an error where two risers of different nets
# would touch.
# Fingers: few and wide (22 MOSFETs in all), since the extraction keeps every finger as its own
# device and the channel's transients cost by device count.
# Matching: the input pair xm1/xm2, the mirror loads xm7/xm8 and the folding sinks xm3/xm4
# each share one diffusion as 4 fingers A B B A (common centroid: both gate sets centred on the
# device; drains A on the outer strips, B in the middle, the common source between); each pair
# under one guard ring.

source [file join [file dirname [info script]] paint.tcl]
set C korvane_opamp
set P op_

# ---- devices (w per finger; nf fingers; the schematic's w is the total) ----
# Few wide fingers: the extraction keeps every finger as its own device, and the simulation's
# cost goes by device count, not by width.
# PMOS
gen ${P}ib  sky130_fd_pr__pfet_01v8 {w 60 l 0.5 nf 1 guard 1 viagb 100}   ;# xmib 60
gen ${P}pb  sky130_fd_pr__pfet_01v8 {w 60 l 0.5 nf 1 guard 1 viagb 100}   ;# xmpb 60
gen ${P}t   sky130_fd_pr__pfet_01v8 {w 144 l 0.5 nf 1 guard 1 viagb 100}  ;# xmt 144
gen ${P}in  sky130_fd_pr__pfet_01v8 {w 400 l 0.5 nf 4 guard 1 viagl 100}  ;# xm1 + xm2, 2 fingers x 400 each
gen ${P}ld  sky130_fd_pr__pfet_01v8 {w 40 l 3 nf 4 guard 1 viagb 100}     ;# xm7 + xm8, 2 fingers x 40 each
gen ${P}c9  sky130_fd_pr__pfet_01v8 {w 60 l 0.35 nf 1 guard 1 viagb 100}  ;# xm9 60
gen ${P}c10 sky130_fd_pr__pfet_01v8 {w 60 l 0.35 nf 1 guard 1 viagb 100}  ;# xm10 60
gen ${P}12  sky130_fd_pr__pfet_01v8 {w 150 l 0.5 nf 1 guard 1 viagb 100}  ;# xm12 150
# NMOS
gen ${P}snk sky130_fd_pr__nfet_01v8 {w 15 l 20 nf 4 guard 1 viagb 100}    ;# xm3 + xm4, 2 fingers x 15 each
gen ${P}nb  sky130_fd_pr__nfet_01v8 {w 20 l 20 nf 1 guard 1 viagb 100}    ;# xmnb 20
gen ${P}5   sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 1 guard 1 viagb 100}   ;# xm5 10
gen ${P}6   sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 1 guard 1 viagb 100}   ;# xm6 10
gen ${P}11  sky130_fd_pr__nfet_01v8 {w 20 l 0.5 nf 1 guard 1 viagb 100}   ;# xm11 20
# resistors and the Miller capacitor
gen ${P}r1  sky130_fd_pr__res_xhigh_po_1p41 {l 12.9 viagb 100}          ;# xr1
gen ${P}rz  sky130_fd_pr__res_xhigh_po_2p85 {l 12.22 viagb 100}         ;# xrz
gen ${P}cc  sky130_fd_pr__cap_mim_m3_1 {w 28.4 l 28.4 nx 5 ny 1}        ;# xcc0..4
dict set G(${P}r1) l 12.9
dict set G(${P}rz) l 12.22

# ---- placement ----
load $C
set gap 2.5
# Miller units: centre row at y 14.4 (metal3 plates 28.8 tall), from x 3
set yC 14.4
put $C ${P}cc [expr {3 + [gv ${P}cc bw] / 2}] $yC
# folding sinks above them
set y1 [expr {$yC + 14.4 + 3.0 + [gv ${P}snk bh] / 2}]
put $C ${P}snk [expr {3 + [gv ${P}snk bw] / 2}] $y1
# second NMOS row, bottoms aligned
set b2 [expr {[top ${P}snk] + 3.0}]
set x 3
foreach n {nb r1 rz 5 6 11} {
    put $C $P$n [expr {$x + [gv $P$n bw] / 2}] [expr {$b2 + [gv $P$n bh] / 2}]
    set x [expr {[right $P$n] + $gap + 2}]
}
# the bus channel
set nets {vss out nz o1 vbn vcn f1 f2 nx a1 a2 tail inp inn ib vdd}
set t2 $b2
foreach n {nb r1 rz 5 6 11} { set t2 [expr {max($t2, [top $P$n])}] }
set yb0 [expr {$t2 + 1.5}]
set k 0
foreach n $nets { set Y($n) [expr {$yb0 + 0.8 * $k}]; incr k }
set bp [expr {$yb0 + 0.8 * ([llength $nets] - 1) + 1.5}]
# PMOS row, bottoms aligned, right of the NMOS rows' risers (the sinks' drain risers end
# 15 um right of xm11), so that no PMOS riser meets an NMOS riser in the channel
set x [expr {[right ${P}11] + 18.0}]
foreach n {ib pb t in ld c9 c10 12} {
    put $C $P$n [expr {$x + [gv $P$n bw] / 2}] [expr {$bp + [gv $P$n bh] / 2}]
    set x [expr {[right $P$n] + $gap}]
}
set xr [expr {max($x, [right ${P}snk] + 2)}]

# ---- risers: metal3 from a device bar (via2) to its net's bus (via2) ----
set R {}
# the Miller units' nz riser (metal4) beside the NMOS rows
set xz [expr {[right ${P}11] + 3.0}]
lappend R [list nz $xz [expr {$yC + 14.64}] $Y(nz)]
proc riser {net x y} {
    global Y R
    foreach r $R {
        lassign $r n0 x0 ya yb
        if {$n0 ne $net && abs($x0 - $x) < 0.7 && min($y,$Y($net)) < $yb + 0.8 && max($y,$Y($net)) > $ya - 0.8} {
            error "riser $net at $x meets riser $n0 at $x0"
        }
    }
    lappend R [list $net $x [expr {min($y,$Y($net))}] [expr {max($y,$Y($net))}]]
    v2 $x $y
    v2 $x $Y($net)
    vw m3 $x $y $Y($net)
}

# ---- wiring, device by device ----
# plain device: metal2 bars for the gates (top pads), the sources (even strips, at -w/4) and the
# drains (odd strips, at +w/4) and the ring's lower side; bodys 1 joins the ring to the sources.
# The gate bar reaches a riser place xg: over the gate if it is long, else 0.8 left of strip 0
# (short fingers leave no room for three risers over the device); on the shortest the drain
# bar runs 0.8 right of its strip too.
# Returns the bars' heights (gate, source, drain, ring) and the risers' places (gate, source, drain).
proc plain {n {bodys 0}} {
    set nf [gv $n nf]
    set ev {}; set od {}
    for {set i 0} {$i <= $nf} {incr i} { if {$i % 2 == 0} { lappend ev $i } else { lappend od $i } }
    set gs {}
    for {set j 0} {$j < $nf} {incr j} { lappend gs $j }
    set yS [expr {[gv $n y] - [gv $n w] / 4.0}]
    set yD [expr {[gv $n y] + [gv $n w] / 4.0}]
    set yG [pady $n top]
    gbar $n top $gs
    if {$nf > 1} { hw m1 [pady $n bot] [gx $n 0] [gx $n [expr {$nf - 1}]] 0.23 } \
    else { hw m1 [pady $n bot] [expr {[gx $n 0] - 0.2}] [expr {[gx $n 0] + 0.2}] 0.23 }
    set xg [expr {[gv $n l] >= 2 ? [gx $n 0] : [sx $n 0] - 0.8}]
    hw m2 $yG [expr {$xg - 0.2}] [gx $n 0]
    sdbar $n $yS $ev
    sdbar $n $yD $od
    ringbar $n
    if {$bodys} { vw m2 [sx $n 0] [ringy $n] $yS }
    set xd [sx $n 1]
    if {[gv $n l] < 0.45} {
        set xd [expr {$xd + 0.8}]
        hw m2 $yD [sx $n 1] [expr {$xd + 0.2}]
    }
    return [list $yG $yS $yD [ringy $n] $xg [sx $n [lindex $ev end]] $xd]
}
# PMOS current sources from ib: gate ib, source vdd (ring tied to the source bar)
foreach {n dn} {ib ib pb vcn t tail 12 out} {
    lassign [plain $P$n 1] yg ys yd yr xg xs xd
    riser ib $xg $yg
    riser vdd $xs $ys
    riser $dn $xd $yd
}
# input pair: A B B A over four fingers (A = xm1: gate inn, drain f1; B = xm2: gate inp,
# drain f2), as abba below: strips 0 and 4 drain A, 2 drain B, 1 and 3 tail. Every gate is
# driven from both ends (a 400 um finger fed from one end would put a pole of its poly
# resistance and gate capacitance near the loops' crossover): on each pad row the B pads join
# on metal1 and leave on metal2 to the right, the A pads join on a metal1 loop outside the row
# and leave on metal2 to the left; inn and inp each rise in one metal3 column beside the
# device that takes both rows.
set n ${P}in
set yS [expr {[gv $n y] - [gv $n w] / 4.0}]
set yA [expr {[gv $n y] + [gv $n w] / 4.0}]
set yB [gv $n y]
set cL [expr {[sx $n 0] - 0.79}]
set cR [expr {[sx $n 4] + 0.79}]
foreach {side s} {top 1 bot -1} {
    set y [pady $n $side]
    set yU [expr {$y + $s * 0.6}]
    vw m1 [gx $n 0] $y $yU 0.23
    vw m1 [gx $n 3] $y $yU 0.23
    hw m1 $yU [expr {[gx $n 0] - 0.115}] [expr {[gx $n 3] + 0.115}] 0.23
    hw m1 $y [gx $n 1] [gx $n 2] 0.23
    v1 [gx $n 0] $y
    hw m2 $y [expr {$cL - 0.2}] [gx $n 0]
    v1 [sx $n 2] $y
    hw m2 $y [sx $n 2] [expr {$cR + 0.2}]
}
sdbar $n $yS {1 3}
sdbar $n $yA {0 4}
sdbar $n $yB {2}
# the ring (n-well tap) to tail: its left side's metal1 to the source bar
v1 [expr {[left $n] + 0.265}] $yS
hw m2 $yS [expr {[left $n] + 0.265}] [sx $n 1]
# risers: the drains and tail over their strips, the gates beside the device
riser f1 [sx $n 0] $yA
riser tail [sx $n 1] $yS
riser f2 [sx $n 2] $yB
riser inn $cL [pady $n top]
v2 $cL [pady $n bot]
riser inp $cR [pady $n top]
v2 $cR [pady $n bot]
# A B B A over four fingers with drains on the outer strips: strips 0 and 4 drain A, 2 drain B,
# 1 and 3 the common source; the bars at -w/4 (source), 0 (drain B), +w/4 (drain A).
proc abba {n} {
    set yS [expr {[gv $n y] - [gv $n w] / 4.0}]
    set yA [expr {[gv $n y] + [gv $n w] / 4.0}]
    set yB [gv $n y]
    gbar $n top {0 1 2 3}
    sdbar $n $yS {1 3}
    sdbar $n $yA {0 4}
    sdbar $n $yB {2}
    ringbar $n
    vw m2 [sx $n 1] [ringy $n] $yS
    return [list $yS $yA $yB]
}
# mirror loads: gate nx, sources vdd, A = xm7: a1, B = xm8: a2
set n ${P}ld
lassign [abba $n] yS yA yB
riser nx [expr {[gx $n 0] - 0.5}] [pady $n top]
riser a1 [sx $n 0] $yA
riser vdd [sx $n 1] $yS
riser a2 [sx $n 2] $yB
# cascodes: gate nx; xm9 source a1, drain nx; xm10 source a2, drain o1; bodies vdd
foreach {n s d} {c9 a1 nx c10 a2 o1} {
    lassign [plain $P$n 0] yg ys yd yr xg xs xd
    riser nx $xg $yg
    riser $s $xs $ys
    riser $d $xd $yd
    hw m2 $yr [expr {[right $P$n] - 0.7}] [expr {[right $P$n] + 1.2}]
    riser vdd [expr {[right $P$n] + 1.0}] $yr
}
# folding sinks: gate vbn, sources vss, A = xm3: f1, B = xm4: f2; the drain bars run right to
# risers beside the second NMOS row
set n ${P}snk
lassign [abba $n] yS yA yB
riser vss [expr {[sx $n 1] + 1.0}] $yS
set xf2 [expr {$xz + 3.3}]
set xf1 [expr {$xz + 12}]
hw m2 $yB [sx $n 2] [expr {max($xf2, [sx $n 2]) + 0.2}]
hw m2 $yA [sx $n 0] [expr {max($xf1, [sx $n 4]) + 0.2}]
riser f2 $xf2 $yB
riser f1 $xf1 $yA
riser vbn [expr {[gx $n 3] + 1.0}] [pady $n top]
# bias sink diode: gate and drain vbn, source vss
lassign [plain ${P}nb 1] yg ys yd yr xg xs xd
hw m2 $yg [gx ${P}nb 0] [expr {$xd + 0.2}]
vw m2 $xd $yd $yg
riser vbn $xg $yg
riser vss $xs $ys
# cascodes xm5 (f1 -> nx), xm6 (f2 -> o1): gate vcn, rings vss
foreach {n s d} {5 f1 nx 6 f2 o1} {
    lassign [plain $P$n 0] yg ys yd yr xg xs xd
    riser vcn $xg $yg
    riser $s $xs $ys
    riser $d $xd $yd
    hw m2 $yr [expr {[right $P$n] - 0.7}] [expr {[right $P$n] + 1.2}]
    riser vss [expr {[right $P$n] + 1.0}] $yr
}
# second-stage driver: gate o1, source vss, drain out
lassign [plain ${P}11 1] yg ys yd yr xg xs xd
riser o1 $xg $yg
riser vss $xs $ys
riser out $xd $yd
# resistors: end pads l/2 + 1 from the centre; rings to vss
foreach {n a b} {r1 vcn vbn rz o1 nz} {
    set n $P$n
    set yt [expr {[gv $n y] + [gv $n l] / 2 + 1.0}]
    set yl [expr {[gv $n y] - [gv $n l] / 2 - 1.0}]
    v1 [gv $n x] $yt
    v1 [gv $n x] $yl
    riser $a [gv $n x] $yt
    hw m2 $yl [expr {[gv $n x] - 0.3}] [expr {[right $n] + 1.2}]
    riser $b [expr {[right $n] + 1.0}] $yl
    ringbar $n
    riser vss [expr {[left $n] - 0.9}] [ringy $n]
    hw m2 [ringy $n] [expr {[left $n] - 1.1}] [gv $n x]
}
# Miller units: top plates (metal4 pads) up to an nz bar above, bottom plates' metal4 pads
# down to an out bar below; both reach the bus channel on metal4 risers beside the devices
set n ${P}cc
set ytop [expr {$yC + 14.34 + 0.3}]
for {set k 0} {$k < 5} {incr k} {
    set xc [expr {[left $n] + 0.2 + 14.2 + $k * 31.46}]
    vw m4 $xc [expr {$yC + 13.9}] [expr {$ytop + 0.6}] 3.0
}
hw m4 [expr {$ytop + 0.3}] [expr {[left $n]}] [expr {[right $n]}] 0.6
# out bar 0.45 below the top plates' pads (wide metal4 spacing); the bottom plates' narrow
# metal4 pads reach down to it
set ybar [expr {$yC - 14.005 - 0.45 - 0.3}]
for {set k 0} {$k < 5} {incr k} {
    set xf [expr {[left $n] + 30.0 + 31.46 * $k}]
    vw m4 $xf [expr {$ybar}] [expr {$yC - 14.0}] 0.48
}
hw m4 $ybar [expr {[left $n]}] [expr {[right $n] + 3}] 0.6
set xo [expr {[right $n] + 2.5}]
vw m4 $xo [expr {$ybar - 0.3}] $Y(out) 1.0
v3 $xo $Y(out); v2 $xo $Y(out)
vw m4 $xz [expr {$ytop}] $Y(nz) 1.0
v3 $xz $Y(nz); v2 $xz $Y(nz)

# the right edge: beyond both rows, the Miller units' out riser and every riser
foreach r $R { set xr [expr {max($xr, [lindex $r 1] + 2.0)}] }
set xr [expr {max($xr, $xo + 2.0)}]
# ---- buses: each net's metal2 line over the span of its risers; ports reach the right edge ----
foreach net $nets {
    set xs {}
    foreach r $R { if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] } }
    if {$net in {out nz}} { lappend xs [expr {$net eq "out" ? $xo : $xz}] }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in {vdd vss ib inp inn out}} { set x1 $xr }
    hw m2 $Y($net) $x0 $x1
}
# port labels on the buses' metal2 at the right edge
foreach net {vdd vss ib inp inn out} {
    box values [u [expr {$xr - 0.3}]] [u [expr {$Y($net) - 0.2}]] [u $xr] [u [expr {$Y($net) + 0.2}]]
    label $net c metal2
    port make
}
set i 1
foreach net {vdd vss ib inp inn out} { port $net index $i; port $net class inout; incr i }
save $C
writeall force
quit -noprompt
