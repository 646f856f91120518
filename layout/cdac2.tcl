# An 8 by 8 core of 1.43 um MIM units in a ring of shorted dummies. b5 takes the checkerboard; the
# other bits take point-symmetric pairs of the remaining squares, interleaved from the centre out.
# Top plates join on metal4 strips over the rows. Each bottom plate drops through via2 to a metal2
# track of its bit under its column, shielded from metal4 by the metal3 plates, and every track
# meets its bit's metal1 trunk both below and above the array.
set top cdac2
set side 1.43                        ;# unit, as in the schematic
set pitch 3.6                        ;# capm.8: 1.34 um from a capm to any other metal3
set track 0.37
# Track slot of each bit under a column. The slot beside b5 is left empty, because the tracks run the
# full height and b5's coupling to a neighbour loads its switch.
set slots {b5 0 b3 2 b1 3 bd 4 b0 5 b2 6 b4 7}
set trunk 0.44

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc around {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# ASSIGNMENT
# Square (i, j) is column i and row j of the core. The pairs of even squares go from the centre out,
# and pair k takes the bit of the ruler sequence at 16 - k, so b4 comes every second pair.
set ruler {b4 b3 b2 b1}
set pairs {}
for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 8} {incr j} {
        if {($i + $j) % 2} {
            dict set unit $i,$j b5
        } elseif {$i * 8 + $j < (7 - $i) * 8 + 7 - $j} {
            lappend pairs [list [expr {($i - 3.5) ** 2 + ($j - 3.5) ** 2}] [expr {atan2($j - 3.5, $i - 3.5)}] $i $j]
        }
    }
}
set k 0
foreach pair [lsort -real -index 1 [lsort -real -index 0 $pairs]] {
    lassign $pair d a i j
    set n [expr {16 - $k}]
    set zeros 0
    while {$n % 2 == 0} { set n [expr {$n / 2}]; incr zeros }
    if {$zeros == 4} {
        dict set unit $i,$j b0
        dict set unit [expr {7 - $i}],[expr {7 - $j}] bd
    } else {
        dict set unit $i,$j [lindex $ruler $zeros]
        dict set unit [expr {7 - $i}],[expr {7 - $j}] [lindex $ruler $zeros]
    }
    incr k
}

# UNITS
load $top
drc off
box 0 0 0 0
set plate [expr {$side / 2 + 0.2}]
for {set i -1} {$i <= 8} {incr i} {
    for {set j -1} {$j <= 8} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        around mimcap $x $y [expr {$side / 2}]
        around mimcapcontact $x $y [expr {$side / 2 - 0.2}]
        if {[dict exists $unit $i,$j]} {
            # The plate reaches down past the capm to the via2 on its bit's track.
            set slot [dict get $slots [dict get $unit $i,$j]]
            set xt [expr {$x + ($slot - 3.5) * $track}]
            around metal3 $x $y 0.855
            rect metal3 [expr {min($x - 0.855, $xt - 0.23)}] [expr {$y - 1.2}] [expr {max($x + 0.855, $xt + 0.23)}] [expr {$y - 0.7}]
            rect metal2 [expr {$xt - 0.14}] [expr {$y - 1.17}] [expr {$xt + 0.14}] [expr {$y - 0.77}]
            around via2 $xt [expr {$y - 0.97}] 0.14
            dict lappend columns $i,$slot $j
        } else {
            # Dummy: its top plate shorted to the ring through a via3 on the side away from the core.
            set dx [expr {$i < 0 ? -1 : ($i > 7 ? 1 : 0)}]
            set dy [expr {$dx != 0 ? 0 : ($j < 0 ? -1 : 1)}]
            set xv [expr {$x + $dx * 1.1}]
            set yv [expr {$y + $dy * 1.1}]
            rect metal4 [expr {$x - 0.515}] [expr {$y - 0.515}] [expr {$xv + $dx * 0.25 + ($dx == 0 ? 0.515 : 0)}] [expr {$yv + $dy * 0.25 + ($dy == 0 ? 0.515 : 0)}]
            around via3 $xv $yv 0.16
        }
    }
}

# DUMMY RING
# One metal3 frame under every dummy, its inner edge 1.68 um from the core's capm.
set inner 2.4
set xo [expr {-1.5 * $pitch - 0.3}]
set xe [expr {8.5 * $pitch + 0.3}]
rect metal3 $xo $xo $xe -$inner
rect metal3 $xo [expr {7 * $pitch + $inner}] $xe $xe
rect metal3 $xo $xo -$inner $xe
rect metal3 [expr {7 * $pitch + $inner}] $xo $xe $xe
set yo $xo
set ye $xe

# TOP PLATES
foreach j {0 1 2 3 4 5 6 7} {
    rect metal4 [expr {-$pitch / 2}] [expr {$j * $pitch - 0.515}] [expr {7.5 * $pitch}] [expr {$j * $pitch + 0.515}]
}
foreach x [list [expr {-$pitch / 2}] [expr {7.5 * $pitch}]] {
    rect metal4 [expr {$x - 0.2}] -0.515 [expr {$x + 0.2}] [expr {7 * $pitch + 0.515}]
}

# TRACKS AND TRUNKS
# Every bit has a metal1 trunk below the ring, trunk k lying k pitches out. b5 runs the full
# height to a second trunk above, and both of its trunks are strapped on the left, so each of its
# tracks is fed from two ends. The smaller bits' tracks stop at their highest unit.
set low [expr {$yo - 0.5}]
set high [expr {$ye + 0.5}]
set strap [expr {$xo - 0.5}]
proc trunk {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {7 * $::pitch + 1.6}] [expr {$y + 0.15}]
}
proc drop {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    around via1 $x $y 0.13
}
foreach slot [dict values $slots] {
    trunk $strap [expr {$low - $slot * $trunk}]
}
trunk $strap $high
drop $strap $low
drop $strap $high
rect metal2 [expr {$strap - 0.07}] [expr {$low - 0.16}] [expr {$strap + 0.07}] [expr {$high + 0.16}]
dict for {key rows} $columns {
    lassign [split $key ,] i slot
    set xt [expr {$i * $pitch + ($slot - 3.5) * $track}]
    set yb [expr {$low - $slot * $trunk}]
    set yt [expr {$slot == 0 ? $high : [tcl::mathfunc::max {*}$rows] * $pitch - 0.77}]
    rect metal2 [expr {$xt - 0.07}] [expr {$yb - 0.16}] [expr {$xt + 0.07}] [expr {$yt + ($slot == 0 ? 0.16 : 0)}]
    drop $xt $yb
    if {$slot == 0} { drop $xt $yt }
}

# LABELS
proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}
pin top metal4 [expr {-$pitch / 2}] [expr {3.5 * $pitch}]
pin b5 metal2 $strap [expr {3.5 * $pitch}]
dict for {net slot} $slots {
    if {$slot} { pin $net metal1 $strap [expr {$low - $slot * $trunk}] }
}
pin vss metal3 [expr {$xo + 0.5}] [expr {3.5 * $pitch}]

gds write build/layout/$top.gds
quit -noprompt
