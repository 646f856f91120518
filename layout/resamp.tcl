# SIZES
# W and L in um (a MIM capacitor's W and L are its sides), units are fingers, unit devices or
# resistor segments, terminals are drain gate source or the two plates (top first) or ends.
set devices {
    MB1  nfet_01v8      8     2     1   {ibias ibias vss}
    MB2  pfet_01v8_lvt  64    2     8   {pb pb vdd}
    MT   nfet_01v8      80    2     10  {tail ibias vss}
    M1   nfet_01v8_lvt  32    0.75  8   {gn inp tail}
    M2   nfet_01v8_lvt  32    0.75  8   {gp inn tail}
    M1R  nfet_01v8_lvt  8     0.75  2   {pb inp tail}
    M2R  nfet_01v8_lvt  8     0.75  2   {pb inn tail}
    M3   pfet_01v8_lvt  96    2     16  {gn pb vdd}
    M4   pfet_01v8_lvt  96    2     16  {gp pb vdd}
    M5   pfet_01v8_lvt  6     0.75  1   {gn cmfb vdd}
    M6   pfet_01v8_lvt  6     0.75  1   {gp cmfb vdd}
    M7   pfet_01v8_lvt  120   1     24  {outn gn vdd}
    M8   pfet_01v8_lvt  120   1     24  {outp gp vdd}
    M9   nfet_01v8      176   4     16  {outn ibias vss}
    M10  nfet_01v8      176   4     16  {outp ibias vss}
    RZ1  res_high_po    1.41  8     1   {zn gn}
    RZ2  res_high_po    1.41  8     1   {zp gp}
    CC1  cap_mim_m3_1   11.4  11.4  1   {zn outn}
    CC2  cap_mim_m3_1   11.4  11.4  1   {zp outp}
    MC1  nfet_01v8_lvt  8     0.5   2   {cmfb sense cs1}
    MC2  nfet_01v8_lvt  8     0.5   2   {cmo vcm cs2}
    RC1  res_high_po    0.35  13    1   {cs1 cs2}
    MC3  pfet_01v8_lvt  6     0.75  1   {cmfb cmfb vdd}
    MC4  pfet_01v8_lvt  6     0.75  1   {cmo cmo vdd}
    MCT1 nfet_01v8      8     2     1   {cs1 ibias vss}
    MCT2 nfet_01v8      8     2     1   {cs2 ibias vss}
    RS1  res_high_po    0.35  540   27  {sense sp}
    RS2  res_high_po    0.35  540   27  {sense sn}
    CS1  cap_mim_m3_1   6     6     1   {sp sense}
    CS2  cap_mim_m3_1   6     6     1   {sn sense}
    MS1  nfet_01v8_lvt  2     0.15  1   {sp rst outp}
    MS2  pfet_01v8_lvt  4     0.35  1   {sp rstb outp}
    MS3  nfet_01v8_lvt  2     0.15  1   {sp amp outp}
    MS4  pfet_01v8_lvt  4     0.35  1   {sp ampb outp}
    MS5  nfet_01v8_lvt  2     0.15  1   {sn rst outn}
    MS6  pfet_01v8_lvt  4     0.35  1   {sn rstb outn}
    MS7  nfet_01v8_lvt  2     0.15  1   {sn amp outn}
    MS8  pfet_01v8_lvt  4     0.35  1   {sn ampb outn}
    CF1  cap_mim_m3_1   5.39  5.39  1   {fp bp}
    CF2  cap_mim_m3_1   5.39  5.39  1   {fp bp}
    CF3  cap_mim_m3_1   5.39  5.39  1   {fn bn}
    CF4  cap_mim_m3_1   5.39  5.39  1   {fn bn}
    MF1  nfet_01v8_lvt  4     0.15  2   {fp amp inp}
    MF2  pfet_01v8_lvt  8     0.35  2   {fp ampb inp}
    MF3  nfet_01v8_lvt  4     0.15  2   {fn amp inn}
    MF4  pfet_01v8_lvt  8     0.35  2   {fn ampb inn}
    MF5  nfet_01v8_lvt  4     0.15  2   {bp amp outp}
    MF6  pfet_01v8_lvt  8     0.35  2   {bp ampb outp}
    MF7  nfet_01v8_lvt  4     0.15  2   {bn amp outn}
    MF8  pfet_01v8_lvt  8     0.35  2   {bn ampb outn}
    MF9  nfet_01v8_lvt  1     0.15  1   {fp rst vcm}
    MF10 pfet_01v8_lvt  2     0.35  1   {fp rstb vcm}
    MF11 nfet_01v8_lvt  1     0.15  1   {fn rst vcm}
    MF12 pfet_01v8_lvt  2     0.35  1   {fn rstb vcm}
    MF13 nfet_01v8_lvt  1     0.15  1   {bp rst vcm}
    MF14 pfet_01v8_lvt  2     0.35  1   {bp rstb vcm}
    MF15 nfet_01v8_lvt  1     0.15  1   {bn rst vcm}
    MF16 pfet_01v8_lvt  2     0.35  1   {bn rstb vcm}
    MR1  nfet_01v8_lvt  16    0.15  4   {gn rst gp}
    MR2  pfet_01v8_lvt  16    0.35  4   {gn rstb gp}
    MR3  nfet_01v8_lvt  2     0.15  1   {outp rst outn}
    MR4  pfet_01v8_lvt  4     0.35  1   {outp rstb outn}
    MR5  nfet_01v8_lvt  2     0.15  1   {outp rst vcm}
    MR6  pfet_01v8_lvt  4     0.35  1   {outp rstb vcm}
    MR7  nfet_01v8_lvt  2     0.15  1   {outn rst vcm}
    MR8  pfet_01v8_lvt  4     0.35  1   {outn rstb vcm}
}

# FLOORPLAN
# Rows from the bottom, each as its left blocks (outermost first), its centre blocks (left to right)
# and the mirror images of the left blocks. The input group holds M1, M2, M1R and M2R, the load group
# MB2 and M3 to M6.
set rows {
    {M9 MCT1}                          {MB1 MT}   {M10 MCT2}
    {MC1}                              {input}    {MC2}
    {MF3 MF11 MS5 MS7 MR7 MF15 MF7}    {MR3 MR1}  {MF1 MF9 MS1 MS3 MR5 MF13 MF5}
    {MF4 MF12 MS6 MS8 MR8 MF16 MF8}    {MR4 MR2}  {MF2 MF10 MS2 MS4 MR6 MF14 MF6}
    {M7 MC3}                           {loads}    {M8 MC4}
    {RS2 RZ1}                          {RC1}      {RS1 RZ2}
    {CF4 CF3 CS2 CC1}                  {}         {CF2 CF1 CS1 CC2}
}

set ports {inp inn outp outn vcm rst rstb amp ampb ibias vdd vss}
set probes {fp fn bp bn sp sn gn gp sense cmfb tail}

# Nets of the two halves, which share a track where their routes keep apart.
set pairs {outn outp gn gp zn zp fn fp bn bp sn sp inn inp}

# Columns of the nets that rise between rows, from the cell outwards, left net and right net of each;
# vcm and the supplies rise on both sides. The summing-node nets and the output nets stand at opposite
# ends, so that no wire across Cf runs along another. In each row the summing-node tracks, held
# between vcm and the supplies, are counted from the bottom and the output tracks from the top, so
# that the trunks of the one never cross the tracks of the other.
set columns {
    {inn inp} {fn fp} {vcm vcm} {vss vss} {vdd vdd} {rst rstb} {amp ampb} {sense sense} {ibias pb} {tail {}}
    {cs1 cs2} {cmfb cmo} {gn gp} {zn zp} {sn sp} {bn bp} {outn outp}
}
set lowtracks {
    vcm fn fp inn inp vss vdd rst amp rstb ampb ibias tail pb cs1 cs2 cmo cmfb sense
}
set hightracks {outn outp bn bp sn sp zn zp gn gp}

# WIRING RULES
set lane 0.8          ;# pitch of vertical metal3 and horizontal metal4
set gap 1.8           ;# between blocks, clears the nwell spacing
set rowgap 1.5

foreach {name model w l units terms} $devices {
    dict set dev $name [dict create model $model w $w l $l units $units terms $terms]
}
foreach {a b} $pairs { dict set mate $a $b; dict set mate $b $a }

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stacks up from metal1 or metal2 to metal3.
proc via_up {layer x y} {
    if {$layer eq "m1"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        square via1 $x $y 0.26
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via2 $x $y 0.28
}

# Via1 on a source or drain stripe, which is narrower than the via.
proc via_stripe {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    square via1 $x $y 0.26
}

proc place {cell x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
}

# Draws one device of the kit's generators into a cell of its own. The generator centres the
# device's outline, so a MOSFET contacted on one side only has its channel off the origin; that
# offset, and the height that the channels reach over, are measured on the gate layer.
set gate_layer {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt}
set channel {}
set reach {}

proc devcell {cell model params} {
    global top gate_layer channel reach
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box 0 0 0 0
        set p [sky130::sky130_fd_pr__${model}_defaults]
        foreach {k v} $params { dict set p $k $v }
        sky130::sky130_fd_pr__${model}_draw $p
        # The generator's metal4 strip on a MIM bottom plate stands beside the top plate's metal4 and
        # adds to the capacitor what an array unit does not have; it goes, and the plate is reached on
        # metal3.
        if {$model eq "cap_mim_m3_1"} {
            set w [dict get $p w]
            set l [dict get $p l]
            box values [expr {$w / 2.0 + 0.38}]um [expr {-$l / 2.0 - 0.2}]um [expr {$w / 2.0 + 0.93}]um [expr {$l / 2.0 + 0.2}]um
            erase metal4
            erase via3
            paint metal3
        }
        set offset 0
        if {[dict exists $gate_layer $model]} {
            select clear
            box -1000um -1000um 1000um 1000um
            select area [dict get $gate_layer $model]
            lassign [select bbox] x1 y1 x2 y2
            set offset [expr {($y1 + $y2) * 0.0025}]
            dict set reach $cell [expr {($y2 - $y1) * 0.005}]
            select clear
        }
        dict set channel $cell $offset
        load $top
    }
    return $cell
}

# Places a MOSFET cell with its channel centred on (x, y).
proc place_channel {cell x y} {
    place $cell $x [expr {$y - [dict get $::channel $cell]}]
}

proc pfet {model} { return [string match pfet* $model] }

# MOSFET GEOMETRY
# Offsets from the generator: poly pitch, gate contact row and guard ring centre.
proc finger_pitch {l nf} { expr {($l < 0.26 && $nf > 1) ? $l + 0.33 : $l + 0.29} }
proc pad_offset {model} { expr {[pfet $model] ? 0.32 : 0.275} }
proc ring_offset {model} { expr {[pfet $model] ? 0.83 : 0.785} }

# Devices of more than twelve fingers are drawn in two rows.
proc mos_cell {name} {
    global dev
    dict with dev $name {}
    set rows [expr {$units > 12 && $units % 2 == 0 ? 2 : 1}]
    set wf [expr {double($w) / $units}]
    set nf [expr {$units / $rows}]
    return [list [devcell resamp_$name $model [list w $wf l $l nf $nf m $rows guard 1 viagb 100]] $rows $nf $wf]
}

proc mos_size {name} {
    global dev lane reach
    dict with dev $name {}
    lassign [mos_cell $name] cell rows nf wf
    set width [expr {$nf * [finger_pitch $l $nf] + 0.29 + 2 * 0.425 + 0.6}]
    set height [expr {[dict get $reach $cell] + 2 * [ring_offset $model] + 0.6}]
    set nets [lsort -unique [concat $terms [expr {[pfet $model] ? "vdd" : "vss"}]]]
    return [list [expr {max($width, [llength $nets] * $lane + 0.4)}] $height]
}

# Draws a MOSFET and returns its stubs: {net layer y x1 x2 lane}, an empty lane being free.
proc mos_block {name cx cy side} {
    global dev reach
    dict with dev $name {}
    lassign $terms drain gate source
    set body [expr {[pfet $model] ? "vdd" : "vss"}]
    lassign [mos_cell $name] cell rows nf wf
    set pitch [finger_pitch $l $nf]
    set core [dict get $reach $cell]
    set rowpitch [expr {$rows > 1 ? ($core - $wf) / ($rows - 1) : 0}]
    place_channel $cell $cx $cy
    set dir [expr {$side > 0 ? -1 : 1}]
    set strap [expr {min(0.4, $wf / 4.0)}]
    set pad [expr {max($l - 0.04, 0.29) / 2.0}]
    set x1 [expr {$cx - max(($nf / 2.0 - 0.5) * $pitch + $pad, 0.25)}]
    set x2 [expr {$cx + max(($nf / 2.0 - 0.5) * $pitch + $pad, 0.25)}]
    set stubs {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$cy + ($r - ($rows - 1) / 2.0) * $rowpitch}]

        # SOURCE AND DRAIN STRAPS
        foreach net [list $source $drain] parity {0 1} dy [list -$strap $strap] {
            set xs {}
            for {set k $parity} {$k <= $nf} {incr k 2} {
                set x [expr {$cx + $dir * ($k - $nf / 2.0) * $pitch}]
                via_stripe $x [expr {$y + $dy}]
                lappend xs $x
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $xa [expr {$y + $dy - 0.15}] $xb [expr {$y + $dy + 0.15}]
            lappend stubs [list $net m2 [expr {$y + $dy}] $xa $xb ""]
        }

        # GATE BARS
        set ytop [expr {$y + $wf / 2.0 + [pad_offset $model]}]
        set ybot [expr {$y - $wf / 2.0 - [pad_offset $model]}]
        foreach yg [list $ybot $ytop] {
            rect metal1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
        }
        lappend stubs [list $gate m1 $ytop $x1 $x2 ""]
        if {$l < 0.26 && $nf > 1} { lappend stubs [list $gate m1 $ybot $x1 $x2 ""] }
    }

    # BODY
    set rx [expr {($nf * $pitch + 0.29) / 2.0 + 0.425}]
    set y [expr {$cy - $core / 2.0 - [ring_offset $model]}]
    lappend stubs [list $body m1 $y [expr {$cx - $rx}] [expr {$cx + $rx}] ""]
    return $stubs
}

# UNIT GROUPS
# Each unit is one finger without a ring. A group has one guard ring, and the dummies at the row ends
# are shorted to it through a metal1 plate.
set unit_space 0.5

proc unit_w {name} {
    global dev
    return [expr {double([dict get $dev $name w]) / [dict get $dev $name units]}]
}

proc unit_width {name} { expr {[dict get $::dev $name l] + 0.58} }

proc unit_cell {name gtop} {
    global dev
    set model [dict get $dev $name model]
    set params [list w [unit_w $name] l [dict get $dev $name l] nf 1 guard 0 topc $gtop botc [expr {1 - $gtop}]]
    return [devcell resamp_${name}_[expr {$gtop ? "t" : "b"}] $model $params]
}

# Codes: the device of each code, whether its gate is contacted on top, and the lanes of the group's
# nets relative to its centre.
proc group_def {group} {
    global dev
    if {$group eq "input"} {
        set quads [expr {[dict get $dev M1 units] / 8}]
        set reps [expr {[dict get $dev M1R units] / 2}]
        if {$quads * 8 != [dict get $dev M1 units] || $reps * 2 != [dict get $dev M1R units]} {
            error "the input group needs M1 in eights and M1R in pairs"
        }
        set half [lrepeat $quads A B B A]
        set upper [concat D {*}$half {*}[lrepeat $reps a b] {*}$half D]
        set rows [list $upper [string map {A B B A a b b a} $upper]]
        set codes {A {M1 1} B {M2 0} a {M1R 1} b {M2R 0} D {M1 1}}
        set lanes {inn -2.4 gn -1.6 tail -0.8 vss 0 pb 0.8 gp 1.6 inp 2.4}
        set straps {gn tail pb tail gp}
    } else {
        set pairs [expr {[dict get $dev M3 units] / 2}]
        set refs [expr {[dict get $dev MB2 units] / 2}]
        if {$pairs * 2 != [dict get $dev M3 units] || $refs * 2 != [dict get $dev MB2 units]} {
            error "the load group needs M3 and MB2 in pairs"
        }
        # Two cross-coupled rows where the counts allow, the second with dummies in place of M5 and M6.
        set count [expr {$pairs % 2 == 0 && $refs % 2 == 0 ? 2 : 1}]
        set pairs [expr {$pairs / $count}]
        set refs [expr {$refs / $count}]
        set upper [concat D {*}[lrepeat $refs E] {*}[lrepeat $pairs A B] C F \
            {*}[lrepeat $pairs B A] {*}[lrepeat $refs E] D]
        set rows [list $upper]
        if {$count == 2} { lappend rows [string map {A B B A C G F G} $upper] }
        set codes {A {M3 1} B {M4 1} C {M5 0} F {M6 0} E {MB2 1} D {M3 1} G {M5 0}}
        set lanes {pb -3.2 gn -1.6 cmfb 0 gp 1.6 vdd 3.2}
        set straps {gn vdd pb vdd gp}
    }
    return [list $rows $codes $lanes $straps]
}

proc group_geometry {group} {
    global dev unit_space
    lassign [group_def $group] rows codes
    set width [expr {-$unit_space}]
    set w 1e9
    set wmax 0
    foreach code [lindex $rows 0] {
        set name [lindex [dict get $codes $code] 0]
        set width [expr {$width + [unit_width $name] + $unit_space}]
        set w [expr {min($w, [unit_w $name])}]
        set wmax [expr {max($wmax, [unit_w $name])}]
    }
    set model [dict get $dev [lindex [dict get $codes A] 0] model]
    set pitch [expr {$wmax + 1.6}]
    set gw [expr {$width + 2 * 0.425}]
    set gh [expr {([llength $rows] - 1) * $pitch + $wmax + 2 * [ring_offset $model]}]
    return [list $width $w $wmax $pitch $gw $gh $model]
}

proc group_size {group} {
    lassign [group_geometry $group] width w wmax pitch gw gh
    return [list [expr {$gw + 0.6}] [expr {$gh + 0.6}]]
}

proc group_block {group cx cy} {
    global dev unit_space
    lassign [group_def $group] rows codes lanes strapnets
    lassign [group_geometry $group] width w wmax pitch gw gh model
    if {[llength $strapnets] * 0.6 > $w} { error "the $group group's units are too narrow for its straps" }
    set supply [expr {[pfet $model] ? "vdd" : "vss"}]
    set ybot [expr {$cy - $gh / 2}]
    set ytop [expr {$cy + $gh / 2}]

    # GUARD RING
    set ring [dict merge $sky130::ruleset {viagb 100 viagt 100 full_metal 1}]
    if {[pfet $model]} {
        dict set ring plus_diff_type nsd
        dict set ring plus_contact_type nsc
        dict set ring sub_type nwell
        rect nwell [expr {$cx - $gw / 2 - 0.3}] [expr {$ybot - 0.3}] [expr {$cx + $gw / 2 + 0.3}] [expr {$ytop + 0.3}]
    } else {
        dict set ring plus_diff_type psd
        dict set ring plus_contact_type psc
        dict set ring sub_type psub
    }
    box values [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    sky130::guard_ring $gw $gh $ring
    set stubs [list [list $supply m1 $ybot [expr {$cx - $gw / 2}] [expr {$cx + $gw / 2}] [expr {$cx + [dict get $lanes $supply]}]]]

    # UNITS, STRAPS AND GATE BARS
    set nrows [llength $rows]
    for {set r 0} {$r < $nrows} {incr r} {
        set y [expr {$cy + (($nrows - 1) / 2.0 - $r) * $pitch}]
        set codes_row [lindex $rows $r]
        set n [llength $codes_row]
        set x [expr {$cx - $width / 2}]
        set vias {}
        set bars {}
        set first ""
        for {set i 0} {$i < $n} {incr i} {
            set code [lindex $codes_row $i]
            lassign [dict get $codes $code] name gtop
            set uw [unit_width $name]
            set ux [expr {$x + $uw / 2}]
            place_channel [unit_cell $name $gtop] $ux $y
            set half [expr {([dict get $dev $name l] + 0.29) / 2}]
            if {$code eq "D"} {
                rect metal1 $x $ybot [expr {$x + $uw}] $ytop
            } elseif {$code eq "G"} {
                # Inner dummy: gate and both sides tied together and to the supply strap.
                set uwf [unit_w $name]
                rect metal1 $x [expr {$y - $uwf / 2 - [pad_offset $model] - 0.115}] [expr {$x + $uw}] [expr {$y + $uwf / 2}]
                dict lappend vias $supply [expr {$ux - $half}] [expr {$ux + $half}]
            } else {
                if {$first eq ""} { set first $x }
                set last [expr {$x + $uw}]
                lassign [dict get $dev $name terms] drain gate source
                set left [expr {$i < $n / 2 ? $source : $drain}]
                set right [expr {$i < $n / 2 ? $drain : $source}]
                dict lappend vias $left [expr {$ux - $half}]
                dict lappend vias $right [expr {$ux + $half}]
                set pad [expr {max([dict get $dev $name l] - 0.04, 0.29) / 2}]
                # The bars run past the tallest unit; a shorter unit's pad reaches them by a jog.
                set sign [expr {$gtop ? 1 : -1}]
                set yown [expr {$y + $sign * ([unit_w $name] / 2 + [pad_offset $model])}]
                set yg [expr {$y + $sign * ($wmax / 2 + [pad_offset $model])}]
                rect metal1 [expr {$ux - $pad}] [expr {$yown - $sign * 0.115}] [expr {$ux + $pad}] $yg
                dict lappend bars "$gate $yg" [expr {$ux - $pad}] [expr {$ux + $pad}]
            }
            set x [expr {$x + $uw + $unit_space}]
        }
        set k 0
        foreach net $strapnets {
            set ys [expr {$y + ($k - ([llength $strapnets] - 1) / 2.0) * 0.6}]
            foreach xv [dict get $vias $net] { via_stripe $xv $ys }
            rect metal2 [expr {$first - 0.2}] [expr {$ys - 0.15}] [expr {$last + 0.2}] [expr {$ys + 0.15}]
            lappend stubs [list $net m2 $ys $first $last [expr {$cx + [dict get $lanes $net]}]]
            incr k
        }
        dict for {key xs} $bars {
            lassign $key net yg
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            rect metal1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
            lappend stubs [list $net m1 $yg $x1 $x2 [expr {$cx + [dict get $lanes $net]}]]
        }
    }
    return $stubs
}

# RESISTORS
# Segments side by side, joined in series by metal1 at alternate ends.
proc res_geometry {name} {
    global dev
    dict with dev $name {}
    set seg [expr {double($l) / $units}]
    set pitch [expr {$w + 0.48}]
    set rx [expr {($units - 1) * $pitch / 2 + $w / 2.0 + 0.565}]
    set ry [expr {$seg / 2 + 2.645}]
    return [list $seg $pitch $rx $ry]
}

proc res_size {name} {
    lassign [res_geometry $name] seg pitch rx ry
    return [list [expr {max(2 * $rx + 0.6, 3 * $::lane + 0.4)}] [expr {2 * $ry + 0.6}]]
}

proc res_block {name cx cy side} {
    global dev
    dict with dev $name {}
    lassign [res_geometry $name] seg pitch rx ry
    set model res_high_po_[string map {. p} [format %.2f $w]]
    place [devcell resamp_$name $model [list w $w l $seg nx $units guard 1 viagb 100]] $cx $cy
    set dir [expr {$side > 0 ? -1 : 1}]
    set hp [expr {$w / 2.0 - 0.05}]
    set ypad [expr {$seg / 2 + 1.0}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set y [expr {$cy + ($k % 2 ? -$ypad : $ypad)}]
        set x1 [expr {$cx + $dir * ($k - ($units - 1) / 2.0) * $pitch}]
        set x2 [expr {$x1 + $dir * $pitch}]
        rect metal1 [expr {$x1 - $dir * $hp}] [expr {$y - 0.3}] [expr {$x2 + $dir * $hp}] [expr {$y + 0.3}]
    }
    lassign $terms first second
    set x0 [expr {$cx - $dir * ($units - 1) / 2.0 * $pitch}]
    set xn [expr {$cx + $dir * ($units - 1) / 2.0 * $pitch}]
    set yn [expr {$cy + (($units - 1) % 2 ? -1 : 1) * $ypad}]
    set fixed [expr {$units > 1}]
    set stubs [list \
        [list $first m1 [expr {$cy - $ypad}] [expr {$x0 - $hp}] [expr {$x0 + $hp}] [expr {$fixed ? $x0 : ""}]] \
        [list $second m1 $yn [expr {$xn - $hp}] [expr {$xn + $hp}] [expr {$fixed ? $xn : ""}]] \
        [list vss m1 [expr {$cy - $ry}] [expr {$cx - $rx}] [expr {$cx + $rx}] ""]]
    return $stubs
}

# MIM CAPACITORS
# The generator puts the bottom-plate contact strip on one side; the right half is mirrored. The top
# plate leaves through a metal4 tongue and drops to metal3 clear of every capacitor.
proc cap_size {name} {
    global dev
    return [list [expr {[dict get $dev $name w] + 1.86}] [expr {[dict get $dev $name l] + 0.4}]]
}

proc cap_block {name cx base side} {
    global dev
    dict with dev $name {}
    set cy [expr {$base + $l / 2.0}]
    set cell [devcell resamp_$name cap_mim_m3_1 [list w $w l $l]]
    place $cell $cx $cy [expr {$side > 0 ? "h" : ""}]
    set dir [expr {$side > 0 ? -1 : 1}]
    set xt [expr {$cx - $dir * ($w / 2.0 + 0.13)}]
    set xb [expr {$cx + $dir * ($w / 2.0 + 0.67)}]
    set yv [expr {$base - 1.7}]
    rect metal4 [expr {$xt - 0.2}] [expr {$yv - 0.2}] [expr {$xt + 0.2}] [expr {$base + 0.5}]
    square via3 $xt $yv 0.32
    lassign $terms top bottom
    return [list [list $top m3 $yv $xt $xt $xt] [list $bottom m3 [expr {$base - 0.1}] $xb $xb $xb]]
}

# BLOCKS
proc kind {name} {
    if {$name in {input loads}} { return group }
    switch -glob [dict get $::dev $name model] {
        res* { return res }
        cap* { return cap }
        default { return mos }
    }
}

proc block_size {name} {
    switch [kind $name] {
        group { return [group_size $name] }
        res { return [res_size $name] }
        cap { return [cap_size $name] }
        mos { return [mos_size $name] }
    }
}

proc block_nets {name} {
    global dev
    switch [kind $name] {
        group { return [dict keys [lindex [group_def $name] 2]] }
        res { return [concat [dict get $dev $name terms] vss] }
        cap { return [dict get $dev $name terms] }
        mos { return [concat [dict get $dev $name terms] [expr {[pfet [dict get $dev $name model]] ? "vdd" : "vss"}]] }
    }
}

# Free lanes are spread over the block, mirrored in the right half, and kept clear of fixed ones.
proc assign_lanes {stubs cx side} {
    global lane
    set fixed {}
    set free {}
    foreach stub $stubs {
        lassign $stub net layer y x1 x2 at
        if {$at ne ""} {
            dict set fixed $net $at
        } elseif {![dict exists $fixed $net] && $net ni $free} {
            lappend free $net
        }
    }
    set candidates {}
    set count [llength $free]
    for {set i 0} {[llength $candidates] < $count} {incr i} {
        set x [expr {$cx + ($side > 0 ? -1 : 1) * ($i - ($count - 1) / 2.0) * $lane}]
        set clear 1
        dict for {net at} $fixed { if {abs($at - $x) < $lane} { set clear 0 } }
        if {$clear} { lappend candidates $x }
    }
    foreach net $free x $candidates { dict set fixed $net $x }
    return $fixed
}

# PLACEMENT
set top resamp
load $top
drc off
box 0 0 0 0

set y0 0
set allstubs {}
set xhalf 0
foreach {left centre right} $rows {
    set names [concat $left $centre $right]
    set nets {}
    set height 0
    set capheight 0
    foreach name $names {
        lassign [block_size $name] bw bh
        dict set sizes $name [list $bw $bh]
        foreach net [block_nets $name] { if {$net ni $nets} { lappend nets $net } }
        if {[kind $name] eq "cap"} {
            set capheight [expr {max($capheight, $bh)}]
        } else {
            set height [expr {max($height, $bh)}]
        }
    }
    set tracks [expr {[llength $nets] * $lane}]
    if {$capheight > 0} {
        # The capacitors stand above their tracks, which are counted the other way round so that the
        # summing-node trunks drop to the nearest ones.
        set flip 1
        set area [expr {$tracks + 1.0}]
        set band [expr {$tracks + 2.5 + $capheight}]
    } else {
        set flip 0
        set band [expr {max($height, $tracks) + 1.0}]
        set area $band
    }
    set yc [expr {$y0 + $band / 2}]

    # Block centres: the centre blocks side by side about the axis, then outwards.
    set spots {}
    set wc [expr {-$gap}]
    foreach name $centre { set wc [expr {$wc + [lindex [dict get $sizes $name] 0] + $gap}] }
    set x [expr {-$wc / 2}]
    foreach name $centre {
        set bw [lindex [dict get $sizes $name] 0]
        lappend spots $name [expr {$x + $bw / 2}] 0
        set x [expr {$x + $bw + $gap}]
    }
    foreach list [list $left $right] side {-1 1} {
        set x [expr {$wc / 2 + $gap}]
        foreach name [lreverse $list] {
            set bw [lindex [dict get $sizes $name] 0]
            lappend spots $name [expr {$side * ($x + $bw / 2)}] $side
            set x [expr {$x + $bw + $gap}]
        }
        set xhalf [expr {max($xhalf, $x)}]
    }

    set rowstubs {}
    foreach {name cx side} $spots {
        switch [kind $name] {
            group { set stubs [group_block $name $cx $yc] }
            res { set stubs [res_block $name $cx $yc $side] }
            cap { set stubs [cap_block $name $cx [expr {$y0 + $tracks + 2.5}] $side] }
            mos { set stubs [mos_block $name $cx $yc $side] }
        }
        set lanes [assign_lanes $stubs $cx $side]
        lappend rowstubs [list $stubs $lanes]
    }
    lappend allstubs [list $y0 $rowstubs $area $flip]
    set y0 [expr {$y0 + $band + $rowgap}]
}

# TRACKS AND RISERS
# Each row has a metal4 track a net, fed by metal3 trunks from the stubs; nets found in more than one
# row rise beside the rows, in the columns above, in metal3 but for the summing nodes.
set rowsof {}
foreach row $allstubs {
    lassign $row ry rowstubs
    set seen {}
    foreach item $rowstubs {
        foreach net [dict keys [lindex $item 1]] { if {$net ni $seen} { lappend seen $net } }
    }
    foreach net $seen { dict lappend rowsof $net $ry }
}
set risers {}
set i 0
foreach column $columns {
    set used 0
    foreach net $column side {-1 1} {
        if {$net ne "" && [llength [dict get $rowsof $net]] > 1} {
            dict lappend risers $net [expr {$side * ($xhalf + 1.5 + $i * $lane)}]
            set used 1
        }
    }
    incr i $used
}
dict for {net list} $rowsof {
    if {[llength $list] > 1 && ![dict exists $risers $net]} { error "no riser column for $net" }
}

# SUMMING-NODE SHIELD
# The summing nodes rise in metal2 under a metal3 sheet that spans their two columns and the vcm
# riser beside them, so that it is held at vcm. The output tracks of every row cross these risers, and
# each crossing in metal3 added about 0.07 fF across Cf. Each summing track reaches its riser through
# a hole in the sheet.
set shielded {inp inn fp fn}
foreach side {-1 1} {
    set xa [expr {$side * ($xhalf + 1.5 - 0.4)}]
    set xb [expr {$side * ($xhalf + 1.5 + 2 * $lane + 0.2)}]
    rect metal3 $xa -0.5 $xb $y0
}

set trackys {}
set labelat {}
foreach row $allstubs {
    lassign $row ry rowstubs area flip
    set span {}
    foreach item $rowstubs {
        dict for {net x} [lindex $item 1] {
            set x1 $x
            set x2 $x
            if {[dict exists $span $net]} { lassign [dict get $span $net] x1 x2 }
            dict set span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        }
    }
    dict for {net xr} $span {
        if {[dict exists $risers $net]} {
            set xs [concat $xr [dict get $risers $net]]
            dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # Mirror nets share a track when their spans keep apart.
    set slot {}
    set filled(low) 0
    set filled(high) 0
    foreach net [concat $lowtracks $hightracks [lsort [dict keys $span]]] {
        if {![dict exists $span $net] || [dict exists $slot $net]} { continue }
        set group [expr {$net in $hightracks ? "high" : "low"}]
        set k $filled($group)
        incr filled($group)
        set far [expr {($group eq "high") != $flip}]
        set yt [expr {$far ? $ry + $area - 0.5 - $k * $lane : $ry + 0.5 + $k * $lane}]
        dict set slot $net $yt
        if {[dict exists $mate $net] && [dict exists $span [dict get $mate $net]]} {
            set other [dict get $mate $net]
            lassign [dict get $span $net] a1 a2
            lassign [dict get $span $other] b1 b2
            if {$a2 + 1.0 < $b1 || $b2 + 1.0 < $a1} { dict set slot $other $yt }
        }
    }

    dict for {net xr} $span {
        set yt [dict get $slot $net]
        dict lappend trackys $net $yt
        rect metal4 [expr {[lindex $xr 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xr 1] + 0.2}] [expr {$yt + 0.2}]
        if {[dict exists $risers $net]} {
            foreach x [dict get $risers $net] {
                if {$net in $shielded} {
                    box values [g [expr {$x - 0.55}]]um [g [expr {$yt - 0.55}]]um [g [expr {$x + 0.55}]]um [g [expr {$yt + 0.55}]]um
                    erase metal3
                    square metal3 $x $yt 0.5
                    square via2 $x $yt 0.28
                }
                square via3 $x $yt 0.32
            }
        }
        dict set tracky $net $yt
        if {![dict exists $labelat $net]} { dict set labelat $net [list [lindex $xr 0] $yt] }
    }

    # TRUNKS
    foreach item $rowstubs {
        lassign $item stubs lanes
        set ys {}
        foreach stub $stubs {
            lassign $stub net layer y x1 x2
            set x [dict get $lanes $net]
            switch $layer {
                m1 { rect metal1 [expr {min($x1, $x - 0.2)}] [expr {$y - 0.115}] [expr {max($x2, $x + 0.2)}] [expr {$y + 0.115}] }
                m2 { rect metal2 [expr {min($x1, $x - 0.25)}] [expr {$y - 0.15}] [expr {max($x2, $x + 0.25)}] [expr {$y + 0.15}] }
            }
            if {$layer ne "m3"} { via_up $layer $x $y }
            dict lappend ys $net $y
        }
        dict for {net list} $ys {
            set x [dict get $lanes $net]
            set yt [dict get $tracky $net]
            set lo [expr {min($yt, [tcl::mathfunc::min {*}$list]) - 0.2}]
            set hi [expr {max($yt, [tcl::mathfunc::max {*}$list]) + 0.2}]
            if {$hi - $lo < 0.8} { set hi [expr {$lo + 0.8}] }
            rect metal3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
            square via3 $x $yt 0.32
        }
    }
}

dict for {net xs} $risers {
    set ys [dict get $trackys $net]
    set layer [expr {$net in $shielded ? "metal2" : "metal3"}]
    foreach x $xs {
        rect $layer [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# LABELS
# Each port and probed net is labelled at one end of its lowest track.
foreach net [concat $ports $probes] {
    lassign [dict get $labelat $net] x yt
    box values [g [expr {$x - 0.2}]]um [g [expr {$yt - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$yt + 0.2}]]um
    label $net c metal4
    if {$net in $ports} { port make }
}

select top cell
file mkdir build/layout
gds write build/layout/resamp.gds
quit -noprompt
