# Paint helpers shared by the Korvane layout scripts: every size in um, on the 5 nm grid.
# A device is one of the kit's generator cells (sky130::*_draw), placed by its centre; its
# terminals are reached by painting metal and vias over the generator's pads and strips.

proc u {x} { return [expr {int(round($x / 0.005))}] }

# rectangle of one layer, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
# a horizontal (h) or vertical (v) wire of width wd
proc hw {layer y x1 x2 {wd 0.4}} { rect $layer $x1 [expr {$y-$wd/2}] $x2 [expr {$y+$wd/2}] }
proc vw {layer x y1 y2 {wd 0.4}} { rect $layer [expr {$x-$wd/2}] $y1 [expr {$x+$wd/2}] $y2 }
# a square contact of side s centred on (x, y)
proc sq {layer x y s} { rect $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }
proc v1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.4; sq via1 $x $y 0.26 }
proc v2 {x y} { sq m2 $x $y 0.4; sq m3 $x $y 0.4; sq via2 $x $y 0.28 }
proc v3 {x y} { sq m3 $x $y 0.5; sq m4 $x $y 0.5; sq via3 $x $y 0.32 }

# generate a kit device into its own cell (name), centred on its origin; keep its size
proc gen {name dev params} {
    global G
    load $name
    box values 0 0 0 0
    set p [magic::gencell_defaults $dev sky130 $params]
    set p [sky130::${dev}_check $p]
    sky130::${dev}_draw $p
    select top cell
    set b [box values]
    dict set G($name) bw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    dict set G($name) bh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    foreach k {w l nf} { if {[dict exists $params $k]} { dict set G($name) $k [dict get $params $k] } }
    dict set G($name) dev $dev
}
# place a generated cell in the cell being edited (parent), centre at (x, y)
proc put {parent name x y} {
    global G
    load $parent
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
    dict set G($name) x $x
    dict set G($name) y $y
}
proc gv {name k} { global G; return [dict get $G($name) $k] }
# MOS geometry (from the generator): finger pitch l + 0.29; source/drain strip i = 0..nf
# (even: source side); gate pad j = 0..nf-1 at w/2 + 0.32 (pfet) or + 0.275 (nfet) from centre;
# the guard ring's lower metal1 side 0.265 inside the device's box.
proc sx {n i} { expr {[gv $n x] + ($i - [gv $n nf] / 2.0) * ([gv $n l] + 0.29)} }
proc gx {n j} { expr {[gv $n x] + ($j - ([gv $n nf] - 1) / 2.0) * ([gv $n l] + 0.29)} }
proc pady {n side} {
    set o [expr {[string match *pfet* [gv $n dev]] ? 0.32 : 0.275}]
    set d [expr {[gv $n w] / 2.0 + $o}]
    expr {$side eq "top" ? [gv $n y] + $d : [gv $n y] - $d}
}
proc ringy {n} { expr {[gv $n y] - [gv $n bh] / 2.0 + 0.265} }
proc top {n} { expr {[gv $n y] + [gv $n bh] / 2.0} }
proc bot {n} { expr {[gv $n y] - [gv $n bh] / 2.0} }
proc left {n} { expr {[gv $n x] - [gv $n bw] / 2.0} }
proc right {n} { expr {[gv $n x] + [gv $n bw] / 2.0} }

# metal2 bar at height y over the strips listed, a via1 on each
proc sdbar {n y strips} {
    set xs {}
    foreach i $strips { set x [sx $n $i]; lappend xs $x; v1 $x $y }
    hw m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
# gate pads of one side joined in runs of adjacent fingers (metal1), a via1 on each pad,
# and a metal2 bar over them
proc gbar {n side gates} {
    set y [pady $n $side]
    set l [gv $n l]
    set xs {}
    foreach j $gates {
        set x [gx $n $j]; lappend xs $x
        hw m1 $y [expr {$x - ($l - 0.04) / 2}] [expr {$x + ($l - 0.04) / 2}] 0.23
        if {[lsearch $gates [expr {$j + 1}]] >= 0} {
            hw m1 $y $x [gx $n [expr {$j + 1}]] 0.23
        }
        v1 $x $y
    }
    set e [expr {max(0.2, ($l - 0.04) / 2)}]
    hw m2 $y [expr {[tcl::mathfunc::min {*}$xs] - $e}] [expr {[tcl::mathfunc::max {*}$xs] + $e}]
}
# the guard ring's lower side to metal2 (vias every 1 um over the middle of the ring)
proc ringbar {n} {
    set y [ringy $n]
    set x0 [expr {[left $n] + 0.7}]
    set x1 [expr {[right $n] - 0.7}]
    for {set x $x0} {$x <= $x1 + 1e-6} {set x [expr {$x + 1.0}]} { v1 $x $y }
    hw m2 $y $x0 $x1
}
