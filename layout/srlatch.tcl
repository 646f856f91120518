# SR latch behind the comparator, mirrored about x = 0 with sb on the left and rb on the right.
set top srlatch
load $top

# PRIMITIVES
proc um {v} { format %.3fum [expr {round($v * 200) / 200.0}] }

proc area {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc around {layer x y dx dy} {
    area $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Straight run between two points on one axis, half as wide as given on each side
proc run {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} {
        area $layer $x0 [expr {$y0 - $h}] $x1 [expr {$y0 + $h}]
    } else {
        area $layer [expr {$x0 - $h}] $y0 [expr {$x0 + $h}] $y1
    }
}

# Contacts: m1 bar to m2, m1 stripe to m2, m2 to m3, and m1 bar up to m3
proc cut {kind x y} {
    switch $kind {
        bar    { around metal1 $x $y 0.2 0.13; around metal2 $x $y 0.2 0.15; around via1 $x $y 0.13 0.13 }
        stripe { around metal1 $x $y 0.13 0.17; around metal2 $x $y 0.2 0.15; around via1 $x $y 0.13 0.13 }
        narrow { around metal1 $x $y 0.13 0.17; around metal2 $x $y 0.13 0.16; around via1 $x $y 0.13 0.13 }
        m3     { around metal2 $x $y 0.2 0.15; around metal3 $x $y 0.2 0.2; around via2 $x $y 0.14 0.14 }
        stack  { cut bar $x $y; cut m3 $x $y }
    }
}

# DEVICES
# Every device is L = 0.15 with one finger, so its stripes sit 0.22 either side of its gate.
set cells {}
proc device {model w body x y} {
    global top cells
    set name ${top}_${model}_[string map {. p} $w]
    if {![dict exists $cells $name]} {
        load $name
        box 0 0 0 0
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $w
        dict set p l 0.15
        dict set p guard 1
        dict set p $body 100
        sky130::sky130_fd_pr__${model}_draw $p
        dict set cells $name 1
        load $top
    }
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Unused gate contacts are widened to the minimum metal1 area.
proc nmos {w x y} {
    device nfet_01v8 $w viagb $x $y
    around metal1 $x [expr {$y - $w / 2.0 - 0.275}] 0.2 0.13
}
proc pmos {w x y} {
    device pfet_01v8 $w viagt $x $y
    around metal1 $x [expr {$y + $w / 2.0 + 0.32}] 0.2 0.13
}

# FLOORPLAN
set yn 0.0
set yp 4.2
set ygap 1.83
set yvss [expr {$yn - 1.285}]
set yvdd [expr {$yp + 1.83}]

# RAILS
run metal1 0.4 -6.6 $yvss 6.6 $yvss
run metal1 0.3 -6.0 $yvdd 6.0 $yvdd
run metal2 0.3 -3.82 [expr {$yn - 0.25}] 3.82 [expr {$yn - 0.25}]
run metal2 0.3 -5.92 [expr {$yp - 0.3}] 5.92 [expr {$yp - 0.3}]
cut stack 0 $yvss
cut m3 0 [expr {$yn - 0.25}]
run metal3 0.4 0 $yvss 0 [expr {$yn - 0.25}]
cut stack 0 $yvdd
cut m3 0 [expr {$yp - 0.3}]
run metal3 0.4 0 [expr {$yp - 0.3}] 0 $yvdd
area nwell -6.555 [expr {$yp - 2.095}] 6.555 [expr {$yp + 2.095}]

# HALVES
foreach s {-1 1} {
    set xin [expr {5.5 * $s}]
    set xnor [expr {3.4 * $s}]
    set xfb [expr {1.3 * $s}]
    set out [expr {0.22 * $s}]

    # INPUT INVERTER
    nmos 0.5 $xin $yn
    pmos 1 $xin $yp
    run metal1 0.23 $xin [expr {$yn + 0.525}] $xin [expr {$yp - 0.82}]
    area metal1 [expr {$xin - 0.7}] [expr {$yn - 1.15}] [expr {$xin + 0.7}] $yvss
    area metal1 [expr {$xin - 0.84}] [expr {$yp + 1.215}] [expr {$xin + 0.84}] $yvdd

    # The 0.5 um stripes hold one via each, so both leave at mid height on narrow pads.
    set xs [expr {$xin - $out}]
    set xr [expr {4.7 * $s}]
    cut narrow [expr {$xin + $out}] $yn
    cut narrow $xs $yn
    run metal2 0.32 [expr {$xin + $out}] $yn [expr {6.4 * $s}] $yn
    run metal2 0.3 [expr {6.4 * $s}] $yn [expr {6.4 * $s}] $yvss
    cut bar [expr {6.4 * $s}] $yvss
    run metal2 0.32 $xs $yn $xr $yn
    cut stripe [expr {$xin + $out}] [expr {$yp - 0.3}]
    cut stripe $xs [expr {$yp + 0.3}]
    run metal2 0.3 $xs [expr {$yp + 0.3}] $xr [expr {$yp + 0.3}]
    foreach y [list $yn $ygap [expr {$yp + 0.3}]] { cut m3 $xr $y }
    run metal3 0.4 $xr $yn $xr [expr {$yp + 0.3}]

    # NOR, INPUT SIDE
    nmos 1 $xnor $yn
    pmos 2 $xnor $yp
    run metal1 0.23 $xnor [expr {$yn + 0.775}] $xnor [expr {$yp - 1.32}]
    cut bar $xnor $ygap
    run metal2 0.3 $xr $ygap $xnor $ygap
    cut stripe [expr {$xnor + $out}] [expr {$yn - 0.25}]
    cut stripe [expr {$xnor - $out}] [expr {$yn + 0.25}]
    cut stripe [expr {$xnor + $out}] [expr {$yp - 0.3}]
    cut stripe [expr {$xnor - $out}] [expr {$yp + 0.2}]

    # NOR, FEEDBACK SIDE
    nmos 1 $xfb $yn
    pmos 2 $xfb $yp
    run metal1 0.23 $xfb [expr {$yn + 0.775}] $xfb [expr {$yp - 1.32}]
    cut stripe [expr {$xfb + $out}] [expr {$yn - 0.25}]
    cut stripe [expr {$xfb - $out}] [expr {$yn + 0.25}]
    cut stripe [expr {$xfb + $out}] [expr {$yp + 0.2}]
    cut stripe [expr {$xfb - $out}] [expr {$yp + 0.75}]
    run metal2 0.3 [expr {$xnor - $out}] [expr {$yn + 0.25}] [expr {$xfb - $out}] [expr {$yn + 0.25}]
    run metal2 0.3 [expr {$xnor - $out}] [expr {$yp + 0.2}] [expr {$xfb + $out}] [expr {$yp + 0.2}]

    # output riser and the track to the other half's feedback gates
    set xo [expr {$xfb - $out}]
    cut m3 $xo [expr {$yn + 0.25}]
    cut m3 $xo [expr {$yp + 0.75}]
    run metal3 0.4 $xo [expr {$yn + 0.25}] $xo [expr {$yp + 0.75}]
    set y [expr {$ygap - 0.25 * $s}]
    cut m3 $xo $y
    run metal2 0.3 $xo $y [expr {-$xfb}] $y
    cut bar [expr {-$xfb}] $y
}

# PORTS
set pins [dict create sb "metal1 -5.5 $ygap" rb "metal1 5.5 $ygap" q "metal3 1.08 3.3" qb "metal3 -1.08 3.3" \
    vdd "metal1 -2.5 $yvdd" vss "metal1 -2.5 $yvss"]
dict for {pin spot} $pins {
    lassign $spot layer x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $pin c $layer
    port make
}

select top cell
gds write build/layout/srlatch.gds
quit -noprompt
