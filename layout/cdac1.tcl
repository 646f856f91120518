# A 4 by 4 core of 5.44 um MIM units inside a ring of twenty dummies whose plates are shorted to
# vss. Each bit's units are point-symmetric about the centre, b3 on the checkerboard. The top
# plates join on metal4. The bottom plates reach their bits through via2 and metal2 columns below
# metal3, and the columns meet metal1 rails under the array; b3 has a second rail above.
set top cdac1
set unit 5.44
set xstep 7.0                        ;# capm.8 keeps 1.34 um between a capm and foreign metal3
set ystep 7.6                        ;# the same, with the via2 ledge under each capm

# ROWS FROM THE BOTTOM
set plan {
    {b1 b3 b2 b3}
    {b3 b0 b3 b2}
    {b2 b3 bd b3}
    {b3 b2 b3 b1}
}
# Column offset of each bit's metal2 line under a unit; b3 keeps the middle of every column.
set lane {b3 0.0 b2 -1.6 b1 1.6 b0 1.6 bd 1.6}
set rail {b3 0 b2 1 b1 2 b0 3 bd 4}

proc paint_um {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mim {x y} {
    set h [expr {$::unit / 2}]
    paint_um mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set c [expr {$h - 0.2}]
    paint_um mimcapcontact [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

load $top
drc off
box 0 0 0 0
set half [expr {$unit / 2 + 0.14}]

# CORE
set row 0
foreach bitsrow $plan {
    set y [expr {$row * $ystep}]
    set col 0
    foreach bit $bitsrow {
        set x [expr {$col * $xstep}]
        mim $x $y
        paint_um metal3 [expr {$x - $half}] [expr {$y - $half - 0.6}] [expr {$x + $half}] [expr {$y + $half}]
        set xl [expr {$x + [dict get $lane $bit]}]
        paint_um metal2 [expr {$xl - 0.14}] [expr {$y - $half - 0.5}] [expr {$xl + 0.14}] [expr {$y - $half - 0.1}]
        paint_um via2 [expr {$xl - 0.14}] [expr {$y - $half - 0.44}] [expr {$xl + 0.14}] [expr {$y - $half - 0.16}]
        dict lappend reach $col,$bit $y
        incr col
    }
    incr row
}

# DUMMY RING
# The ring's metal3 is one frame, its inner edge between 1.34 um from the core's capm and 0.14 um
# inside the dummies' own; each dummy's top plate drops to it through a via3 on its outer side.
set x0 [expr {-$xstep / 2 - 0.6}]
set x1 [expr {3.5 * $xstep + 0.6}]
set y0 [expr {-$ystep / 2 - 0.6}]
set y1 [expr {3.5 * $ystep + 0.6}]
set xo [expr {-1.5 * $xstep - 0.4}]
set xe [expr {4.5 * $xstep + 0.4}]
set yo [expr {-1.5 * $ystep - 0.4}]
set ye [expr {4.5 * $ystep + 0.4}]
paint_um metal3 $xo $yo $xe $y0
paint_um metal3 $xo $y1 $xe $ye
paint_um metal3 $xo $y0 $x0 $y1
paint_um metal3 $x1 $y0 $xe $y1
for {set i -1} {$i <= 4} {incr i} {
    foreach j {-1 4} { lappend ring $i $j }
}
foreach i {-1 4} {
    foreach j {0 1 2 3} { lappend ring $i $j }
}
foreach {i j} $ring {
    set x [expr {$i * $xstep}]
    set y [expr {$j * $ystep}]
    mim $x $y
    set sx [expr {$i < 0 ? -1 : ($i > 3 ? 1 : 0)}]
    set sy [expr {$sx ? 0 : ($j < 0 ? -1 : 1)}]
    set xv [expr {$x + $sx * ($unit / 2 + 0.5)}]
    set yv [expr {$y + $sy * ($unit / 2 + 0.5)}]
    paint_um metal4 [expr {min($x, $xv) - 0.3}] [expr {min($y, $yv) - 0.3}] [expr {max($x, $xv) + 0.3}] [expr {max($y, $yv) + 0.3}]
    paint_um via3 [expr {$xv - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.16}] [expr {$yv + 0.16}]
}

# TOP PLATE
# Rows of metal4 between two spines in the gaps beside the core, so that no top-plate metal
# crosses a bottom plate.
set spines [list [expr {-$xstep / 2}] [expr {3.5 * $xstep}]]
foreach j {0 1 2 3} {
    paint_um metal4 [lindex $spines 0] [expr {$j * $ystep - 1.0}] [lindex $spines 1] [expr {$j * $ystep + 1.0}]
}
foreach x $spines {
    paint_um metal4 [expr {$x - 0.3}] -1.0 [expr {$x + 0.3}] [expr {3 * $ystep + 1.0}]
}

# BOTTOM-PLATE COLUMNS AND RAILS
set base [expr {$yo - 0.6}]
set crown [expr {$ye + 0.6}]
set feed [expr {$xo - 0.6}]
proc rail_at {y} {
    paint_um metal1 [expr {$::feed - 0.3}] [expr {$y - 0.15}] [expr {3 * $::xstep + 2.0}] [expr {$y + 0.15}]
}
proc tie {x y} {
    paint_um metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
dict for {bit k} $rail { rail_at [expr {$base - 0.5 * $k}] }
rail_at $crown
tie $feed $base
tie $feed $crown
paint_um metal2 [expr {$feed - 0.1}] [expr {$base - 0.16}] [expr {$feed + 0.1}] [expr {$crown + 0.16}]
dict for {key ys} $reach {
    lassign [split $key ,] col bit
    set xl [expr {$col * $xstep + [dict get $lane $bit]}]
    set yb [expr {$base - 0.5 * [dict get $rail $bit]}]
    set yt [expr {$bit eq "b3" ? $crown : [tcl::mathfunc::max {*}$ys] - $half - 0.1}]
    paint_um metal2 [expr {$xl - 0.1}] [expr {$yb - 0.16}] [expr {$xl + 0.1}] [expr {$yt + ($bit eq "b3" ? 0.16 : 0)}]
    tie $xl $yb
    if {$bit eq "b3"} { tie $xl $yt }
}

# PORTS
proc port_at {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}
port_at top metal4 [lindex $spines 0] [expr {1.5 * $ystep}]
port_at b3 metal2 $feed [expr {1.5 * $ystep}]
dict for {bit k} $rail {
    if {$k} { port_at $bit metal1 $feed [expr {$base - 0.5 * $k}] }
}
port_at vss metal3 [expr {$xo + 0.5}] [expr {1.5 * $ystep}]

gds write build/layout/$top.gds
quit -noprompt
