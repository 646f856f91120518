# Bootstrapped sampling switch: one row of devices under a channel of metal4 tracks, the boost capacitor beside it.

set top bootstrap
load $top

# DEVICES
# Left to right: name, model, W, terminals (drain gate source body). The boost-well pfets sit next to the
# capacitor, and M16 between M15 and M9 keeps the release nets short.
set row {
    M1  pfet_01v8      1    {boost gate vdd boost}
    M4  pfet_01v8      0.5  {pg gate boost boost}
    M3  pfet_01v8      1    {gate pg boost boost}
    M5  nfet_01v8      0.5  {pg trk low vss}
    M6  nfet_01v8      0.5  {pg gate low vss}
    M7  nfet_01v8      2    {vin gate low vss}
    M2  nfet_01v8      2    {low rel vss vss}
    M15 nfet_01v8      1    {rel mid vss vss}
    M16 pfet_01v8      0.42 {rel mid vdd vdd}
    M9  nfet_01v8      2    {mid trkb vss vss}
    M8  nfet_01v8_lvt  2    {gate vdd mid vss}
    M10  nfet_01v8     4    {vin gate b3 vss}
    MX10 nfet_01v8     4    {vinx vss b3 vss}
    MX11 nfet_01v8     2    {vinx vss b2 vss}
    M11  nfet_01v8     2    {vin gate b2 vss}
    M12  nfet_01v8     1    {vin gate b1 vss}
    MX12 nfet_01v8     1    {vinx vss b1 vss}
    MX13 nfet_01v8     0.5  {vinx vss b0 vss}
    M13  nfet_01v8     0.5  {vin gate b0 vss}
    M14  nfet_01v8     0.5  {vin gate bd vss}
    MX14 nfet_01v8     0.5  {vinx vss bd vss}
}

# Each switch and its off dummy from the other input share their plate's column, and the devices that
# carry the source on their right are listed here. An input riser then stands beside the other
# input's and never beside a plate's, and a step of the input while holding reaches both sides'
# plates alike.
set flipped {M10 MX11 M12 MX13 M14}

# Body groups: net, first and last device. Each group has its own rail.
set groups {boost M1 M3 vss M5 M15 vdd M16 M16 vss M9 MX14}

# Metal4 track of each net, counted up from the row. The gate is lowest, so that its risers stay short.
# The inputs run on top, beside vdd and each other, because beside the gate the input added 4 fF to the
# boosted node and beside rel a step of the input while holding lifted rel 90 mV over vdd.
set tracks {
    gate 0  boost 1  trk 1  b3 1  b2 1  b1 1  b0 1  bd 1  low 2
    pg 3  rel 3  trkb 3  vss 4  mid 5  vdd 6  vin 7  vinx 8
}
set ports {vin trk trkb b3 b2 b1 b0 bd vdd vss vinx}
set probes {gate boost low mid pg rel}

set pitch 2.25        ;# device columns
set col 0.75          ;# metal3 columns inside a device pitch
set lane 0.8          ;# metal4 tracks
set rail -5.2         ;# body rails, under the widest device
set x0 14.0           ;# first device
set cap 10.5          ;# side of the boost capacitor

# DRAWING HELPERS
proc on_grid {v} { format %.3f [expr {round($v * 200.0) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via1 and via2 stacked on a metal1 pad, landing metal3.
proc up_to_m3 {x y} {
    centred metal1 $x $y 0.33 0.26
    centred via1 $x $y 0.26 0.26
    centred metal2 $x $y 0.4 0.3
    centred via2 $x $y 0.28 0.28
}

proc riser {x ylo yhi} {
    rect metal3 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
    centred via3 $x $yhi 0.32 0.32
}

# Each device is drawn by the kit's generator into a cell of its own and placed by its origin.
proc place_device {name model params x y {orient 0}} {
    global top
    load bootstrap_$name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {k v} $params { dict set p $k $v }
    sky130::sky130_fd_pr__${model}_draw $p
    load $top
    box 0 0 0 0
    getcell bootstrap_$name $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# MOSFET ROW
# Channels hang from a common top edge at y = 0, so that every gate pad and every source and drain via
# sits just under the tracks. A device that starts a body group is set one column further on, which
# leaves room for the riser of its rail.
set stubs {}
set x [expr {$x0 - $pitch}]
foreach {name model w terms} $row {
    lassign $terms drain gate source body
    set pmos [string match pfet* $model]
    set x [expr {$x + $pitch + ([lsearch -exact $groups $name] % 3 == 1 ? $col : 0)}]
    set cy [expr {-$w / 2.0}]
    place_device $name $model [list w $w l 0.15 nf 1 viagb 100] $x $cy
    dict set centre $name $x

    # Source and drain stripes step out to their columns on metal2.
    set sides [expr {$name in $flipped ? {1 -1} : {-1 1}}]
    foreach net [list $source $drain] side $sides {
        set xs [expr {$x + $side * 0.22}]
        set xc [expr {$x + $side * $col}]
        centred metal1 $xs -0.165 0.26 0.33
        centred via1 $xs -0.165 0.26 0.26
        rect metal2 [expr {$xs - $side * 0.13}] -0.33 [expr {$xc + $side * 0.2}] 0
        centred via2 $xc -0.165 0.28 0.28
        lappend stubs [list $net $xc -0.165]
    }

    # The gate via sits a little beyond the pad centre to keep clear of the stripes, and the unused
    # bottom pad is widened to the metal1 minimum area.
    up_to_m3 $x 0.305
    centred metal1 $x [expr {-$w - 0.305}] 0.33 0.26
    lappend stubs [list $gate $x 0.305]

    # Body strap down to the rail.
    set strap [expr {-$w - ($pmos ? 0.83 : 0.785)}]
    rect metal1 [expr {$x - 0.3}] $rail [expr {$x + 0.3}] $strap
}

# BODY RAILS
# Each rail rises to its track from the column left of its first device.
foreach {net first last} $groups {
    set xb [expr {[dict get $centre $first] - 2 * $col}]
    set xe [expr {[dict get $centre $last] + 0.765}]
    rect metal1 [expr {$xb - 0.2}] [expr {$rail - 0.115}] $xe [expr {$rail + 0.115}]
    up_to_m3 $xb $rail
    lappend stubs [list $net $xb $rail]
}

# One nwell over the three boost-well pfets, which are closer than the well spacing.
set xl [expr {[dict get $centre M1] - 1.055}]
set xr [expr {[dict get $centre M3] + 1.055}]
rect nwell $xl -2.095 $xr 1.095

# CHANNEL
# The boost track runs onto the top plate of the capacitor, which is turned to face the row, and the low
# track ends on a metal3 tab from its bottom plate.
set xtab [expr {$x0 - 2 * $col - 1.1}]
set capx [expr {$xtab - $cap / 2.0 - 1.65}]
foreach {net k} $tracks { set span($net) {} }
foreach stub $stubs { lappend span([lindex $stub 0]) [lindex $stub 1] }
lappend span(boost) [expr {$capx + $cap / 2.0 + 0.25}]
lappend span(low) $xtab

foreach {net k} $tracks {
    set a [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
    set b [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]

    # A track of one gate is stretched back over the source column, away from the drain riser.
    if {$b - $a < 1.0} { set a [expr {$b - 1.0}] }
    set y [expr {1.75 + $k * $lane}]
    dict set tracky $net $y
    dict set labelx $net $a
    rect metal4 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
}

foreach stub $stubs {
    lassign $stub net xc ys
    riser $xc $ys [dict get $tracky $net]
}

set ylow [dict get $tracky low]
set ymid [expr {($ylow + [dict get $tracky boost]) / 2.0}]
place_device C1 cap_mim_m3_1 [list w $cap l $cap] $capx $ymid 180
rect metal3 [expr {$capx + $cap / 2.0 + 0.75}] [expr {$ylow - 0.25}] [expr {$xtab + 0.2}] [expr {$ylow + 0.25}]
centred via3 $xtab $ylow 0.32 0.32

# LABELS
foreach net [concat $ports $probes] {
    set y [dict get $tracky $net]
    set a [dict get $labelx $net]
    box values [on_grid $a]um [on_grid [expr {$y - 0.2}]]um [on_grid [expr {$a + 0.4}]]um [on_grid [expr {$y + 0.2}]]um
    label $net c metal4
    if {$net in $ports} { port make }
}

gds write build/layout/bootstrap.gds
quit -noprompt
