# StrongARM comparator with a cross-quad input pair, mirrored about x = 0.
set top strongarm
load $top

# DRAWING PRIMITIVES
proc ongrid {v} { expr {round($v * 200.0) / 200.0} }

proc fill {layer x1 y1 x2 y2} {
    set edges [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap v $edges { format %sum [ongrid $v] }]
    paint $layer
}

proc pad {layer x y hw hh} { fill $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] }
proc hwire {layer y xa xb {hh 0.15}} { fill $layer $xa [expr {$y - $hh}] $xb [expr {$y + $hh}] }
proc vwire {layer x ya yb {hw 0.2}} { fill $layer [expr {$x - $hw}] $ya [expr {$x + $hw}] $yb }

# Via1 on a horizontal metal1 bar (on a vertical stripe with 0.13 0.17), and via2
proc v1 {x y {hw 0.2} {hh 0.13}} { pad metal1 $x $y $hw $hh; pad metal2 $x $y 0.2 0.15; pad via1 $x $y 0.13 0.13 }
proc v2 {x y} { pad metal2 $x $y 0.2 0.15; pad metal3 $x $y 0.2 0.2; pad via2 $x $y 0.14 0.14 }
proc up {x y} { v1 $x $y; v2 $x $y }

# Metal3 between two via2 landings
proc riser {x ya yb} { v2 $x $ya; v2 $x $yb; vwire metal3 $x $ya $yb }

# DEVICES
# Each size is one subcell from the kit's generator, centred on its origin.
set made {}
proc mosfet {model w l nf body cx cy {straps {}} {bars {}}} {
    global top made
    set cell ${top}_[string map {. p} ${model}_${w}_${l}_${nf}_$body]
    if {$cell ni $made} {
        load $cell
        box 0 0 0 0
        set p [sky130::sky130_fd_pr__${model}_defaults]
        foreach {key value} [list w $w l $l nf $nf guard 1 $body 100] { dict set p $key $value }
        sky130::sky130_fd_pr__${model}_draw $p
        lappend made $cell
        load $top
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $cx]um [ongrid $cy]um
    foreach {stripes dy} $straps { strap $cx $l $nf $stripes [expr {$cy + $dy}] }
    foreach dy $bars { gatebar $cx $l $nf [expr {$cy + $dy}] }
}

proc pitch {l nf} { expr {$l < 0.26 && $nf > 1 ? $l + 0.33 : $l + 0.29} }
proc stripe {cx l nf k} { expr {$cx + ($k - $nf / 2.0) * [pitch $l $nf]} }

# Joins the listed stripes with one metal2 strap at height y
proc strap {cx l nf stripes y} {
    set xs [lmap k $stripes { stripe $cx $l $nf $k }]
    foreach x $xs { v1 $x $y 0.13 0.17 }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# Metal1 across the gate contacts of every finger
proc gatebar {cx l nf y} {
    set reach [expr {($nf - 1) / 2.0 * [pitch $l $nf] + max(($l - 0.04) / 2.0, 0.145)}]
    hwire metal1 $y [expr {$cx - $reach}] [expr {$cx + $reach}] 0.115
}

# FLOORPLAN
# Rows from the bottom: tail, input pair, latch nfets, pfets, and the cross-coupling tracks
lassign {-6.875 -2.2 2.2 6.4 11.0 8.68} ytail ybot ytop ylatch ypmos ycross
set yrail [expr {$ytail - 1.8}]
set yvdd [expr {$ypmos + 1.9}]

# TAIL
mosfet nfet_01v8 2 0.15 2 viagb 0 $ytail {{0 2} -0.4 1 0.4} {1.275 -1.275}
hwire metal2 [expr {$ytail + 0.4}] -2.79 2.79

# The two fingers take their gate contacts on opposite sides, so a metal3 jumper joins both bars.
up 0 [expr {$ytail + 1.275}]
up 0 [expr {$ytail - 1.275}]
vwire metal3 0 [expr {$ytail - 1.275}] [expr {$ytail + 1.275}]
hwire metal3 [expr {$ytail - 1.275}] -5.45 5.45 0.2

# SUPPLY RAILS
hwire metal1 $yrail -6.6 6.6 0.2
foreach x {-0.68 0.68} {
    vwire metal2 $x [expr {$ytail - 0.4}] $yrail 0.15
    v1 $x $yrail
}

# guard rings of the input pair, joined between its rows
fill metal1 -6.5 -0.53 6.5 0.53

hwire metal1 $yvdd -7.6 7.6
hwire metal2 [expr {$ypmos - 0.3}] -6.92 6.92
up 0 $yvdd
riser 0 [expr {$ypmos - 0.3}] $yvdd
fill nwell -7.555 [expr {$ypmos - 2.095}] 7.555 [expr {$ypmos + 2.095}]

# HALVES
# The left half holds inp, dn and outn, the right half their mirror images.
foreach s {-1 1} {
    set cx [expr {2.0 * $s}]

    # INPUT PAIR
    # Top row: this side's input. Bottom row: the other side's, so each device has its centroid at the axis.
    mosfet nfet_01v8_lvt 2 0.5 2 viagb $cx $ytop {{0 2} 0.4 1 -0.4} 1.275
    mosfet nfet_01v8_lvt 2 0.5 2 viagt $cx $ybot {{0 2} -0.4 1 0.4} -1.275

    # tail net
    set x [expr {2.79 * $s}]
    v2 $x [expr {$ybot - 0.4}]
    riser $x [expr {$ytail + 0.4}] [expr {$ytop + 0.4}]

    # Drains cross between the rows. The bottom device's riser stands nearer the axis than the top one's.
    set ya [expr {-0.25 * $s}]
    v2 $cx [expr {$ytop - 0.4}]
    riser $cx $ya [expr {$ylatch - 0.4}]
    hwire metal2 $ya $cx [expr {-1.3 * $s}]
    set x [expr {1.3 * $s}]
    hwire metal2 [expr {$ybot + 0.4}] $cx $x
    riser $x [expr {$ybot + 0.4}] [expr {0.25 * $s}]

    # gates
    set yin [expr {$ybot - 2.05 + 0.25 * $s}]
    set x [expr {4.2 * $s}]
    v1 $cx [expr {$ytop + 1.275}]
    hwire metal2 [expr {$ytop + 1.275}] $cx $x
    riser $x $yin [expr {$ytop + 1.275}]
    set x [expr {1.6 * $s}]
    set yother [expr {$ybot - 2.05 - 0.25 * $s}]
    up $x [expr {$ybot - 1.275}]
    v2 $x $yother
    vwire metal3 $x $yother [expr {$ybot - 1.275}]
    hwire metal2 $yother $x [expr {-4.2 * $s}]

    # body of the pair and the latch nfet
    set x [expr {6.3 * $s}]
    foreach y [list $yrail 0 [expr {$ylatch - 1.785}]] { up $x $y }
    vwire metal3 $x $yrail [expr {$ylatch - 1.785}]
    hwire metal1 [expr {$ylatch - 1.785}] [expr {1.5 * $s}] $x

    # LATCH NFET
    set cx [expr {1.5 * $s}]
    set outer [expr {$s < 0 ? 0 : 1}]
    mosfet nfet_01v8 2 0.3 1 viagb $cx $ylatch [list $outer -0.4 [expr {1 - $outer}] 0.4]
    hwire metal2 [expr {$ylatch - 0.4}] $cx [expr {6.28 * $s}]
    vwire metal1 $cx [expr {$ylatch + 1.275}] [expr {$ypmos - 1.32}] 0.115

    # The unused gate contacts are widened to the minimum metal1 area.
    pad metal1 $cx [expr {$ylatch - 1.275}] 0.2 0.13

    # output and its cross-coupled gate track
    set x [expr {1.205 * $s}]
    riser $x [expr {$ylatch + 0.4}] [expr {$ypmos + 0.3}]
    set y [expr {$ycross + 0.25 * $s}]
    v1 $cx $y
    hwire metal2 $y $cx [expr {-$x}]
    v2 [expr {-$x}] $y

    # PMOS ROW
    # Latch pfet, output reset and drain reset, from the axis outwards.
    foreach {w l offset} {2 0.3 1.5 1 0.15 4.0 1 0.15 6.5} {
        set cx [expr {$offset * $s}]
        mosfet pfet_01v8 $w $l 1 viagt $cx $ypmos [list $outer -0.3 [expr {1 - $outer}] 0.3]
        pad metal1 $cx [expr {$ypmos + $w / 2.0 + 0.32}] 0.2 0.13
        if {$w == 1} { fill metal1 [expr {$cx - 0.84}] [expr {$ypmos + 1.215}] [expr {$cx + 0.84}] $yvdd }
    }
    hwire metal2 [expr {$ypmos + 0.3}] [expr {3.78 * $s}] [expr {1.205 * $s}]

    # drain reset
    riser [expr {6.28 * $s}] [expr {$ylatch - 0.4}] [expr {$ypmos + 0.3}]

    # clock to the reset gates
    set x [expr {5.25 * $s}]
    hwire metal1 [expr {$ypmos - 0.82}] [expr {4.0 * $s}] [expr {6.5 * $s}] 0.115
    up $x [expr {$ypmos - 0.82}]
    vwire metal3 $x [expr {$ytail - 1.275}] [expr {$ypmos - 0.82}]
}

# PORTS AND PROBES
foreach {net layer x y} [list \
        clk metal3 3.5 [expr {$ytail - 1.275}] \
        inp metal3 -4.2 0 \
        inn metal3 4.2 0 \
        outp metal3 1.205 $ycross \
        outn metal3 -1.205 $ycross \
        vdd metal1 -2.8 $yvdd \
        vss metal1 -3.0 $yrail \
        dn metal3 -2.0 4.3] {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
    if {$net ne "dn"} { port make }
}

select top cell
gds write build/layout/strongarm.gds
quit -noprompt
