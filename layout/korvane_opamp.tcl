# korvane_opamp layout: the kit's generator devices (sky130::*_draw), placed and wired by hand.
# Run by `make layout` in batch Magic from build/layout, which gets korvane_opamp.mag and the
# generated device cells.
#
# Floor plan (bottom to top): the two Miller units (Cc, nz on metal4 above them, out below);
# the folding sinks xm3/xm4; the NMOS row xmnb, xmcb, xrz, xm11, xm5, xm6; a channel of metal2
# buses, one a net; the PMOS row over the same width, the input pair at its right end. Each
# device's terminals are metal2 bars over it (via1 on its strips and gate pads), joined to the
# buses by metal3 risers; the script stops with an error where two risers of different nets
# would touch.
# Fingers: few and wide (31 MOSFETs in all), since the extraction keeps every finger as its own
# device and the channel's transients cost by device count.
# Matching: the mirror loads xm7/xm8 and the folding sinks xm3/xm4 each share one diffusion as
# 4 fingers A B B A (common centroid: both gate sets centred on the device; drains A on the
# outer strips, B in the middle, the common source between); the input pair xm1/xm2 as 8
# fingers A A B B B B A A, the same centroid with each drain strip between two fingers of its
# own device, so that f1 and f2 get the same strips; each pair under one guard ring.
# f1 and f2 are drawn alike: each is one metal3 column straight from the sinks' drain bar to
# the pair's, both bars over the full width of their device (B's too), A's bar 0.8 above B's in
# both devices (so the two columns have one length), and a bus of one length to its cascode's
# source (xm5 left of the columns, xm6 right, mirrored). The drain strips of the pair and the
# sinks carry metal1 only at the end where their bars are (the li strip carries the rest).

source [file join [file dirname [info script]] paint.tcl]
set C korvane_opamp
set P op_

# ---- devices (w per finger; nf fingers; the schematic's w is the total) ----
# PMOS
gen ${P}ib  sky130_fd_pr__pfet_01v8 {w 30 l 0.5 nf 1 guard 1 viagb 100}   ;# xmib 30
gen ${P}pn  sky130_fd_pr__pfet_01v8 {w 30 l 0.5 nf 1 guard 1 viagb 100}   ;# xmpn 30
gen ${P}ob  sky130_fd_pr__pfet_01v8 {w 30 l 0.5 nf 1 guard 1 viagb 100}   ;# xmob 30
gen ${P}pb  sky130_fd_pr__pfet_01v8 {w 30 l 0.5 nf 1 guard 1 viagb 100}   ;# xmpb 30
gen ${P}12  sky130_fd_pr__pfet_01v8 {w 120 l 0.5 nf 1 guard 1 viagb 100}  ;# xm12 120
gen ${P}ld  sky130_fd_pr__pfet_01v8 {w 48 l 4.5 nf 4 guard 1 viagb 100}   ;# xm7 + xm8, 2 fingers x 48 each
gen ${P}c9  sky130_fd_pr__pfet_01v8 {w 160 l 0.35 nf 2 guard 1 viagb 100} ;# xm9, 2 fingers x 160
gen ${P}c10 sky130_fd_pr__pfet_01v8 {w 160 l 0.35 nf 2 guard 1 viagb 100} ;# xm10, 2 fingers x 160
gen ${P}t   sky130_fd_pr__pfet_01v8 {w 144 l 0.5 nf 1 guard 1 viagb 100}  ;# xmt 144
gen ${P}in  sky130_fd_pr__pfet_01v8 {w 100 l 0.7 nf 8 guard 1 viagl +6 viasrc +6} ;# xm1 + xm2, 4 fingers x 100 each (drains: the generator's odd strips)
# NMOS
gen ${P}snk sky130_fd_pr__nfet_01v8 {w 28 l 20 nf 4 guard 1 viagb 100 viadrn -10}    ;# xm3 + xm4, 2 fingers x 28 each
gen ${P}nb  sky130_fd_pr__nfet_01v8 {w 10 l 20 nf 1 guard 1 viagb 100}    ;# xmnb 10
gen ${P}cb  sky130_fd_pr__nfet_01v8 {w 3.7 l 20 nf 1 guard 1 viagb 100}   ;# xmcb 3.7
gen ${P}11  sky130_fd_pr__nfet_01v8 {w 19.2 l 1 nf 1 guard 1 viagb 100}   ;# xm11 19.2
gen ${P}5   sky130_fd_pr__nfet_01v8 {w 28 l 0.5 nf 1 guard 1 viagb 100}   ;# xm5 28
gen ${P}6   sky130_fd_pr__nfet_01v8 {w 28 l 0.5 nf 1 guard 1 viagb 100}   ;# xm6 28
# nulling resistor and the Miller capacitor (unit side cw: at most 30 um)
set cw 23.5
gen ${P}rz  sky130_fd_pr__res_xhigh_po_2p85 {l 18 viagb 100}            ;# xrz
gen ${P}cc  sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cw nx 2 ny 1]     ;# xcc0, xcc1
dict set G(${P}rz) l 18

# ---- placement ----
load $C
set gap 2.5
# Miller units from x 3, their metal3 plates (cw + 0.4 tall) from y 0
set h [expr {$cw / 2.0}]
set yC [expr {$h + 0.2}]
put $C ${P}cc [expr {3 + [gv ${P}cc bw] / 2}] $yC
# folding sinks above them
set y1 [expr {2 * $yC + 3.0 + [gv ${P}snk bh] / 2}]
put $C ${P}snk [expr {3 + [gv ${P}snk bw] / 2}] $y1
# NMOS row, bottoms aligned: xmnb, xmcb, xrz, xm11 from the left; xm5 and xm6 about the f1/f2
# columns at xcol (f1) and xcol + 2 p (f2), p the pair's strip pitch
set D 1.6       ;# from each column to its cascode's source strip
set b2 [expr {[top ${P}snk] + 3.0}]
set x 3
foreach n {nb cb rz 11} {
    put $C $P$n [expr {$x + [gv $P$n bw] / 2}] [expr {$b2 + [gv $P$n bh] / 2}]
    set x [expr {[right $P$n] + $gap + 2}]
}
set p [expr {[gv ${P}in l] + 0.29}]
set p5 [expr {[gv ${P}5 l] + 0.29}]
# xm5's left edge at x: its strip 1 is p5 / 2 right of its centre
set xcol [expr {$x + [gv ${P}5 bw] / 2 + $p5 / 2 + $D}]
# PMOS row left of the pair, bottoms at bp (above the channel, placed below)
set PL {ib pn ob pb 12 ld c9 c10 t}
set wl 3
foreach n $PL { set wl [expr {$wl + [gv $P$n bw] + $gap}] }
# the pair's strip 3 (the f1 column) is p left of its centre
set xcol [expr {max($xcol, $wl + [gv ${P}in bw] / 2 - $p)}]
set x5 [expr {$xcol - $D - $p5 / 2}]
set x6 [expr {$xcol + 2 * $p + $D + $p5 / 2}]
foreach {n xn} [list 5 $x5 6 $x6] {
    put $C $P$n $xn [expr {$b2 + [gv $P$n bh] / 2}]
}
# the bus channel, bottom to top
set nets {vss nz out o1 vbn vcn f1 f2 nx a1 a2 tail ibo ib inp inn vdd}
set t2 $b2
foreach n {nb cb rz 11 5 6} { set t2 [expr {max($t2, [top $P$n])}] }
set yb0 [expr {$t2 + 1.5}]
set k 0
foreach n $nets { set Y($n) [expr {$yb0 + 0.8 * $k}]; incr k }
set bp [expr {$yb0 + 0.8 * ([llength $nets] - 1) + 1.5}]
# PMOS row: the devices of PL from x 3 to the pair, the room left shared out as equal gaps sp
# (wl is their widths with a gap each, from x 3)
set xin [expr {$xcol + $p}]
set sp [expr {$gap + ($xin - [gv ${P}in bw] / 2 - $wl) / [llength $PL]}]
set x 3
foreach n $PL {
    put $C $P$n [expr {$x + [gv $P$n bw] / 2}] [expr {$bp + [gv $P$n bh] / 2}]
    set x [expr {[right $P$n] + $sp}]
}
put $C ${P}in $xin [expr {$bp + [gv ${P}in bh] / 2}]
set xr [expr {max([right ${P}in], [right ${P}snk], [right ${P}6]) + 2}]

# ---- risers: metal3 from a device bar (via2) to its net's bus (via2) ----
# R holds every riser (net, x, lower y, upper y); the Miller units' metal4 risers enter it only
# where they drop to their buses (via3, via2)
set xz [expr {[left ${P}cc] - 1.5}]
set xo [expr {[right ${P}cc] + 2.5}]
set R [list [list nz $xz $Y(nz) $Y(nz)] [list out $xo $Y(out) $Y(out)]]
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
    return [list $yG $yS $yD [ringy $n] $xg [sx $n 0] $xd]
}
# PMOS current sources and diodes: source vdd (ring tied to the source bar)
foreach {n g dn} {ib ib ib pn ib vbn ob ibo ibo pb ibo vcn t ib tail 12 ibo out} {
    lassign [plain $P$n 1] yg ys yd yr xg xs xd
    riser $g $xg $yg
    riser vdd $xs $ys
    riser $dn $xd $yd
}
# input pair: A A B B B B A A over eight fingers (A = xm1: gate inn, drain f1; B = xm2: gate
# inp, drain f2): each pair of fingers of one device shares its drain strip, A's are 1 and 7, B's
# 3 and 5, and the even strips are tail, so each drain has two strips of 100 um with tail on
# both sides and the ring sees only tail (four fingers A B B A put both outer strips on f1 and
# gave it 26 fF more than f2). The drain strips carry metal1 only at their lower ends, where
# their bars are. Every gate is driven from both ends (a 100 um finger fed from one end would
# put a pole of its poly resistance and gate capacitance near the loops' crossover): on each pad
# row the B pads join on metal1 and leave on metal2 to the right, the A pads join on a metal1
# loop outside the row and leave on metal2 to the left; inn and inp each rise in one metal3
# column beside the device that takes both rows. The bars sit low, near the channel: B (f2) 1.2
# above the lower pads, A (f1) 0.8 above B, the source (tail) 0.8 above A; all over the whole
# device. f1 and tail and f2 leave on strips 3, 4 and 5, symmetric about the centre.
set n ${P}in
set yBp [expr {[pady $n bot] + 1.2}]
set yAp [expr {$yBp + 0.8}]
set ySp [expr {$yAp + 0.8}]
set cL [expr {[sx $n 0] - 0.79}]
set cR [expr {[sx $n 8] + 0.79}]
foreach {side s} {top 1 bot -1} {
    set y [pady $n $side]
    set yU [expr {$y + $s * 0.6}]
    vw m1 [gx $n 0] $y $yU 0.23
    vw m1 [gx $n 7] $y $yU 0.23
    hw m1 $yU [expr {[gx $n 0] - 0.115}] [expr {[gx $n 7] + 0.115}] 0.23
    hw m1 $y [gx $n 0] [gx $n 1] 0.23
    hw m1 $y [gx $n 6] [gx $n 7] 0.23
    hw m1 $y [gx $n 2] [gx $n 5] 0.23
    v1 [gx $n 0] $y
    hw m2 $y [expr {$cL - 0.2}] [gx $n 0]
    v1 [sx $n 4] $y
    hw m2 $y [sx $n 4] [expr {$cR + 0.2}]
}
sdbar $n $ySp {0 2 4 6 8}
sdbar $n $yAp {1 7}
sdbar $n $yBp {3 5}
hw m2 $yAp [expr {[sx $n 0] - 0.2}] [expr {[sx $n 8] + 0.2}]
hw m2 $yBp [expr {[sx $n 0] - 0.2}] [expr {[sx $n 8] + 0.2}]
# the ring (n-well tap) to tail: its left side's metal1 (drawn at its lower end) to the source bar
v1 [expr {[left $n] + 0.265}] $ySp
hw m2 $ySp [expr {[left $n] + 0.265}] [sx $n 0]
# risers: tail over the centre strip, the gates beside the device (f1 and f2 below, with the sinks)
riser tail [sx $n 4] $ySp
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
# folding sinks: gate vbn, sources vss, A = xm3: f1, B = xm4: f2; the drain bars near the top,
# A 1.5 below the gate pads, B 0.8 below A, both over the whole device; the source bar at -w/4,
# from the device's left edge, where xmnb's vss riser continues down to it
set n ${P}snk
set yAs [expr {[pady $n top] - 1.5}]
set yBs [expr {$yAs - 0.8}]
set yS [expr {[gv $n y] - [gv $n w] / 4.0}]
gbar $n top {0 1 2 3}
sdbar $n $yS {1 3}
hw m2 $yS [expr {[left $n] + 0.7}] [sx $n 1]
sdbar $n $yAs {0 4}
sdbar $n $yBs {2}
hw m2 $yBs [expr {[sx $n 0] - 0.2}] [expr {[sx $n 4] + 0.2}]
ringbar $n
vw m2 [sx $n 1] [ringy $n] $yS
riser f1 $xcol $yAs
riser f2 [expr {$xcol + 2 * $p}] $yBs
riser f1 $xcol $yAp
riser f2 [expr {$xcol + 2 * $p}] $yBp
# sink diode xmnb and cascode-bias diode xmcb: gate and drain tied, source vss; the sinks'
# gate and source rise with xmnb's risers
foreach {n dn} {nb vbn cb vcn} {
    lassign [plain $P$n 1] yg ys yd yr xg xs xd
    hw m2 $yg [gx $P$n 0] [expr {$xd + 0.2}]
    vw m2 $xd $yd $yg
    riser $dn $xg $yg
    riser vss $xs $ys
    if {$n eq "nb"} {
        riser vbn $xg [pady ${P}snk top]
        riser vss $xs $yS
    }
}
# cascodes xm5 (f1 -> nx) and xm6 (f2 -> o1), mirrored about the columns: each one's f strip
# faces the columns with its bar at -w/4, the other strip's bar at +w/4; gate vcn, its bar out
# to the far side; rings vss, risers on the far side
foreach {n f o s} {5 f1 nx -1 6 f2 o1 1} {
    set n $P$n
    set iF [expr {$s < 0 ? 1 : 0}]
    set iO [expr {1 - $iF}]
    set yF [expr {[gv $n y] - [gv $n w] / 4.0}]
    set yO [expr {[gv $n y] + [gv $n w] / 4.0}]
    set yG [pady $n top]
    gbar $n top {0}
    hw m1 [pady $n bot] [expr {[gx $n 0] - 0.2}] [expr {[gx $n 0] + 0.2}] 0.23
    set xg [expr {[sx $n $iO] + $s * 0.8}]
    hw m2 $yG [gx $n 0] [expr {$xg + $s * 0.2}]
    sdbar $n $yF [list $iF]
    sdbar $n $yO [list $iO]
    ringbar $n
    set xv [expr {$s < 0 ? [left $n] - 1.0 : [right $n] + 1.0}]
    hw m2 [ringy $n] [gv $n x] [expr {$xv + $s * 0.2}]
    riser $f [sx $n $iF] $yF
    riser $o [sx $n $iO] $yO
    riser vcn $xg $yG
    riser vss $xv [ringy $n]
}
# second-stage driver: gate o1, source vss, drain out
lassign [plain ${P}11 1] yg ys yd yr xg xs xd
riser o1 $xg $yg
riser vss $xs $ys
riser out $xd $yd
# nulling resistor: end pads l/2 + 1 from the centre (o1 above, nz below); ring to vss
set n ${P}rz
set yt [expr {[gv $n y] + [gv $n l] / 2 + 1.0}]
set yl [expr {[gv $n y] - [gv $n l] / 2 - 1.0}]
v1 [gv $n x] $yt
v1 [gv $n x] $yl
riser o1 [gv $n x] $yt
hw m2 $yl [expr {[gv $n x] - 0.3}] [expr {[right $n] + 1.2}]
riser nz [expr {[right $n] + 1.0}] $yl
ringbar $n
riser vss [expr {[left $n] - 0.9}] [ringy $n]
hw m2 [ringy $n] [expr {[left $n] - 1.1}] [gv $n x]
# Miller units: top plates (metal4 pads) up to an nz bar above, bottom plates' metal4 pads
# down to an out bar below; nz rises on metal4 left of the devices, out right of the units,
# each to its bus (via3, via2). Unit k's top plate is centred 0.2 + h from the cell's left
# edge plus k pitches (cw + 3.06); its bottom plate's metal4 pad is 2 h + 1.6 from that edge.
set n ${P}cc
set pc [expr {$cw + 3.06}]
set ytop [expr {$yC + $h + 0.14 + 0.3}]
for {set k 0} {$k < 2} {incr k} {
    set xc [expr {[left $n] + 0.2 + $h + $k * $pc}]
    vw m4 $xc [expr {$yC + $h - 0.25}] [expr {$ytop + 0.6}] 3.0
}
hw m4 [expr {$ytop + 0.3}] [expr {$xz - 0.5}] [right $n] 0.6
# out bar 0.45 below the top plates' pads (wide metal4 spacing); the bottom plates' narrow
# metal4 pads reach down to it
set ybar [expr {$yC - ($h - 0.145) - 0.45 - 0.3}]
for {set k 0} {$k < 2} {incr k} {
    set xf [expr {[left $n] + 2 * $h + 1.6 + $pc * $k}]
    vw m4 $xf $ybar [expr {$yC - $h + 0.15}] 0.48
}
hw m4 $ybar [left $n] [expr {$xo + 0.5}] 0.6
vw m4 $xo [expr {$ybar - 0.3}] $Y(out) 1.0
v3 $xo $Y(out); v2 $xo $Y(out)
vw m4 $xz [expr {$ytop}] $Y(nz) 1.0
v3 $xz $Y(nz); v2 $xz $Y(nz)

# the right edge: beyond both rows and every riser
foreach r $R { set xr [expr {max($xr, [lindex $r 1] + 2.0)}] }
# ---- buses: each net's metal2 line over the span of its risers; ports reach the right edge ----
set ports {vdd vss ib ibo inp inn out}
foreach net $nets {
    set xs {}
    foreach r $R { if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] } }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $ports} { set x1 $xr }
    hw m2 $Y($net) $x0 $x1
}
# port labels on the buses' metal2 at the right edge
foreach net $ports {
    box values [u [expr {$xr - 0.3}]] [u [expr {$Y($net) - 0.2}]] [u $xr] [u [expr {$Y($net) + 0.2}]]
    label $net c metal2
    port make
}
set i 1
foreach net $ports { port $net index $i; port $net class inout; incr i }
puts "korvane_opamp: f1/f2 columns at x [format %.3f $xcol] / [format %.3f [expr {$xcol + 2 * $p}]]"
save $C
writeall force
quit -noprompt
