# The NMOS and the PMOS side by side, each in its own guard ring, with a on the left stripes and b on
# the right ones. Both stripes of each device are single diffusions, so their areas are the
# schematic's W times 0.29 um.
set top tgate
set pitch 2.7                        ;# device centres, ring to nwell clear

proc box_um {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {cell model w l} {
    load $cell
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p viagt 100             ;# metal1 on the top of the ring for the body
    sky130::sky130_fd_pr__${model}_draw $p
}

# DEVICES
device tgate_n nfet_01v8_lvt 2 0.15
device tgate_p pfet_01v8_lvt 4 0.35

load $top
drc off
box 0 0 0 0
getcell tgate_n child 0 0 parent 0 0
box 0 0 0 0
getcell tgate_p child 0 0 parent ${pitch}um 0

# CHANNEL TERMINALS
# Stripe centres: the NMOS at -0.22 and 0.22, the PMOS at -0.32 and 0.32 about its own centre.
set xa1 -0.22
set xb1 0.22
set xa2 [expr {$pitch - 0.32}]
set xb2 [expr {$pitch + 0.32}]
foreach {x y} [list $xa1 0.55 $xa2 0.55 $xb1 -0.55 $xb2 -0.55] {
    box_um metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    box_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
box_um metal2 [expr {$xa1 - 0.13}] 0.37 [expr {$xa2 + 0.13}] 0.73
box_um metal2 [expr {$xb1 - 0.13}] -0.73 [expr {$xb2 + 0.13}] -0.37

# GATES AND BODIES
# The gate contacts are widened to metal1's minimum area, and every pad carries its label in the
# top cell.
foreach {x y h} [list 0 1.275 0.115 0 -1.275 0.115 $pitch 2.32 0.115 $pitch -2.32 0.115] {
    box_um metal1 [expr {$x - 0.35}] [expr {$y - $h}] [expr {$x + 0.35}] [expr {$y + $h}]
}
box_um metal1 -0.765 1.67 0.765 1.9
box_um metal1 [expr {$pitch - 0.865}] 2.715 [expr {$pitch + 0.865}] 2.945

# LABELS
proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}
pin a metal2 [expr {($xa1 + $xa2) / 2}] 0.55
pin b metal2 [expr {($xb1 + $xb2) / 2}] -0.55
pin en metal1 0 1.275
pin enb metal1 $pitch 2.32
pin vss metal1 0 1.785
pin vdd metal1 $pitch 2.83

gds write build/layout/$top.gds
quit -noprompt
