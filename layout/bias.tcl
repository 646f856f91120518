set top bias
load $top
drc off

# DRAWING
proc at {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y hw hh} { rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] }

# Horizontal run over a list of x positions, reaching ext past the outermost ones.
proc run {layer xs y hh {ext 0.2}} {
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - $ext}] [expr {$y - $hh}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $ext}] [expr {$y + $hh}]
}

# Magic's via areas hold the least enclosure; the metal painted around them adds the end enclosure.
proc via1 {x y} { foreach {layer hw hh} {metal1 0.13 0.18 via1 0.13 0.13} { centred $layer $x $y $hw $hh } }
proc via2 {x y} { foreach {layer half} {metal2 0.2 metal3 0.2 via2 0.14} { centred $layer $x $y $half $half } }

# A metal3 riser lands on metal2 at every height in ys; those in down drop on to metal1 as well.
proc riser {x ys {down {}}} {
    foreach y $ys {
        via2 $x $y
        if {$y in $down} { via1 $x $y }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# The generators draw at the origin, so each kind of device gets a cell of its own, placed by its origin.
proc device {x y model args} {
    global top cells
    if {![dict exists $cells "$model $args"]} {
        dict set cells "$model $args" ${top}_[dict size $cells]
        load [dict get $cells "$model $args"]
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] $args]
        load $top
    }
    box 0 0 0 0
    getcell [dict get $cells "$model $args"] child 0 0 parent [at $x] [at $y]
}
set cells {}

# Ring through the given centre lines, with metal on the listed sides (b t l r).
proc ring {x1 y1 x2 y2 well sides} {
    set n [expr {$well eq "nwell"}]
    set p [dict merge $sky130::ruleset [dict create full_metal 1 sub_type $well \
        plus_diff_type [expr {$n ? "nsd" : "psd"}] plus_contact_type [expr {$n ? "nsc" : "psc"}]]]
    foreach side $sides { dict set p viag$side 100 }
    if {$n} { rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] }
    box size 0 0
    box position [at [expr {($x1 + $x2) / 2}]] [at [expr {($y1 + $y2) / 2}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $p
}

# MATCHED ROWS
# Devices are {name model w l left right gate}, placed from x = 0 with their diffusion tops in line.
# Dummies (names from D) have their gate contact at the bottom and are tied to the ring there. Other
# gates share a metal1 bar a net, into which a diode's stripe rises; every other stripe drops to its
# net's metal2 strap. The channel lies 0.155 um (nfet) or 0.18 um (pfet) off the generator's origin.
set space 0.6         ;# between diffusions
set margin 0.6        ;# from gate pads to the ring's centre line

proc row {devices top nets} {
    global space margin xof reach
    set x 0
    set bars {}
    set straps {}
    foreach net $nets { dict set straps $net [expr {$top - 0.7 - 0.6 * [dict size $straps]}] }
    foreach device $devices {
        lassign $device name model w l left right gate
        set dummy [string match D* $name]
        set pfet [string match p* $model]
        set half [expr {$l / 2.0 + 0.29}]
        set cx [expr {$x + $half}]
        dict set xof $name $cx
        set x [expr {$x + 2 * $half + $space}]
        set bottom [expr {$top - $w}]
        device $cx [expr {$top - $w / 2.0 + ($pfet ? 0.18 : 0.155) * ($dummy ? -1 : 1)}] $model \
            w $w l $l guard 0 topc [expr {!$dummy}] botc $dummy
        set pad [expr {$pfet ? 0.205 : 0.16}]
        set stripes [list [expr {$cx - $l / 2.0 - 0.145}] $left [expr {$cx + $l / 2.0 + 0.145}] $right]
        if {$dummy} {
            set ring [expr {$bottom - $pad - 0.23 - $margin}]
            rect metal1 [expr {$cx - $half + 0.03}] $ring [expr {$cx + $half - 0.03}] [expr {$bottom + 0.5}]
            set stripes [lrange $stripes 0 1]
        } else {
            set pady [expr {$top + $pad}]
            dict lappend bars $gate [expr {$cx - $l / 2.0 + 0.02}] [expr {$cx + $l / 2.0 - 0.02}]
        }
        foreach {sx net} $stripes {
            if {$net eq $gate && !$dummy} {
                rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.5}] [expr {$sx + 0.115}] [expr {$pady + 0.1}]
            } elseif {[dict exists $straps $net]} {
                set sy [dict get $straps $net]
                rect metal1 [expr {$sx - 0.115}] [expr {min($sy - 0.18, $bottom)}] [expr {$sx + 0.115}] $top
                via1 $sx $sy
                dict lappend reach "$top $net" $sx
            }
        }
    }
    dict for {net xs} $bars { run metal1 $xs [expr {$pady + 0.115}] 0.115 0 }
    return [list [expr {$x - $space + 0.7}] [expr {$pady + 0.18}] $straps]
}

# FLOORPLAN
# From the bottom: the start-up pull-up, the NMOS core and the PMOS mirror.
set gap 1.485         ;# between rings, 1.0 um from each well to the substrate taps
set ntop 0
set nring [list [expr {$ntop - 4 - 0.39 - $margin}] [expr {$ntop + 0.39 + $margin}]]
set pring_bottom [expr {[lindex $nring 1] + $gap}]
set ptop [expr {$pring_bottom + $margin + 0.435 + 4}]
set uring_top [expr {[lindex $nring 0] - $gap}]
set utop [expr {$uring_top - $margin - 0.435}]
set uy [expr {$utop - 0.21}]

# NMOS CORE
# M1 stands among the four devices of M2 to M5, a dummy at each end; M11 and M12 follow.
lassign [row {
    {DN1 nfet_01v8 4    1   vss vss vss}
    {M2  nfet_01v8 4    1   rs  pg  n1}
    {M3  nfet_01v8 4    1   pg  rs  n1}
    {M1  nfet_01v8 4    1   vss n1  n1}
    {M4  nfet_01v8 4    1   rs  pg  n1}
    {M5  nfet_01v8 4    1   pg  rs  n1}
    {DN2 nfet_01v8 4    1   vss vss vss}
    {M11 nfet_01v8 2    0.5 vss sx  n1}
    {M12 nfet_01v8 0.42 0.5 pg  vss sx}
} $ntop {sx pg vss rs}] nright nbar nstraps
ring -0.7 [lindex $nring 0] $nright [lindex $nring 1] psub b

# PMOS MIRROR
lassign [row {
    {DP1 pfet_01v8 4 1 vdd   vdd   vdd}
    {M8  pfet_01v8 4 1 vdd   ibias pg}
    {M6  pfet_01v8 4 1 vdd   n1    pg}
    {M7  pfet_01v8 4 1 pg    vdd   pg}
    {M9  pfet_01v8 4 1 ibias vdd   pg}
    {DP2 pfet_01v8 4 1 vdd   vdd   vdd}
} $ptop {n1 ibias vdd}] pright pbar pstraps
ring -0.7 $pring_bottom $pright [expr {$ptop + 0.435 + $margin}] nwell b

# START-UP PULL-UP
# M10 lies along the bottom, its source tied to its ring and its gate strapped up to the NMOS ring.
device 10.29 [expr {$uy + 0.18}] pfet_01v8 w 0.42 l 20 guard 0 botc 0
ring -0.7 [expr {$utop - 0.42 - $margin}] 21.28 $uring_top nwell l
rect metal1 -0.7 [expr {$uy - 0.13}] 0.26 [expr {$uy + 0.13}]
rect metal1 9.3 [expr {$utop + 0.3}] 10.3 [expr {[lindex $nring 0] + 0.05}]
via1 20.435 $uy

# RESISTOR
# R1 is the middle of three segments; its bottom meets the rs strap, every other end the ring.
set rx [expr {$nright + 0.085 + 0.6 + 1.78}]
set ry [expr {[lindex $nring 0] + 0.1 + 7.78}]
device $rx $ry res_high_po_0p35 l 10.1 nx 3 viagt 100 viagb 100 viagl 100
foreach dx {-0.83 0 0.83 -0.83 0.83} dy {7.0 7.0 7.0 -7.65 -7.65} {
    rect metal1 [expr {$rx + $dx - 0.125}] [expr {$ry + $dy}] [expr {$rx + $dx + 0.125}] [expr {$ry + $dy + 0.65}]
}
# The generator leaves a notch where the left side's metal meets the top and bottom strips.
foreach dy {7.58 -7.81} { rect metal1 [expr {$rx - 1.685}] [expr {$ry + $dy}] [expr {$rx - 1.4}] [expr {$ry + $dy + 0.23}] }
via1 $rx [dict get $nstraps rs]
via1 [expr {$rx - 1.57}] [dict get $nstraps vss]

# STRAPS AND RISERS
set xsx [dict get $xof M12]
set xpg [expr {([dict get $xof M2] + [dict get $xof M3]) / 2}]
set xn1 [expr {([dict get $xof M3] + [dict get $xof M1]) / 2}]
foreach {key x} [list sx $xsx vss [expr {$rx - 1.57}] rs $rx] { dict lappend reach "$ntop $key" $x }
foreach {key x} [list n1 $xn1 vdd -0.7] { dict lappend reach "$ptop $key" $x }
foreach {rowtop straps} [list $ntop $nstraps $ptop $pstraps] {
    dict for {net y} $straps { run metal2 [dict get $reach "$rowtop $net"] $y 0.16 }
}

# The pull-up's drain reaches the sx riser under M12 on its own strap.
run metal2 [list $xsx 20.435] $uy 0.16
riser $xsx [list $uy [dict get $nstraps sx] $nbar] $nbar
riser $xpg [list $pbar [dict get $nstraps pg]] $pbar
riser $xn1 [list $nbar [dict get $pstraps n1]] $nbar
riser -0.7 [list $uy [dict get $pstraps vdd]] $uy

# LABELS
foreach {net y x} [list ibias [dict get $pstraps ibias] [dict get $xof M6] \
        vdd [dict get $pstraps vdd] [dict get $xof M7] vss [dict get $nstraps vss] [dict get $xof M1]] {
    centred metal2 $x $y 0.1 0.1
    label $net c metal2
    port make
}

gds write build/layout/bias.gds
quit -noprompt
