.options reltol=1e-4 klu
.include ../spice/logic_timing.spice
.include ../spice/core.spice
.param dvin=0.375 ideal=0.8
.param tcr = logic_rise tcf = logic_fall

.include supplies.inc
videal ideal 0 {ideal}

* CLOCK AND LOGIC-LEVEL CONTROLS, 50 OHM AND 100 PS EDGES, THE ROUTED CLOCK-TO-OUTPUT AFTER THEIR CLOCK EDGE
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
* Stage 1 starts in tracking, which gives its top plates their DC level, then holds for 14 cycles
* while the bootstrap capacitors charge, and tracks in cycles 0.5 to 6 of each conversion.
vtrk1 trk1_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {ta+5n+tcf} 0 {ta+5.1n+tcf} {vdd} {ta+70n+tcr} {vdd} {ta+70.1n+tcr} 0 {tb+5n+tcf} 0 {tb+5.1n+tcf} {vdd}
+ {tb+70n+tcr} {vdd} {tb+70.1n+tcr} 0)
rtrk1 trk1_s trk1 50
* amplifier reset until cycle 12 of each conversion, and again at the end
vrst rst_s 0 pwl(0 {vdd} {ta+120n+tcr} {vdd} {ta+120.1n+tcr} 0 {tb+5n+tcf} 0 {tb+5.1n+tcf} {vdd}
+ {tb+120n+tcr} {vdd} {tb+120.1n+tcr} 0 {tend+5n+tcf} 0 {tend+5.1n+tcf} {vdd})
rrst rst_s rst_amp 50
* stage 2 starts in tracking, which gives its top plates their DC level, then tracks in cycles 12 to 19
vtrk2 trk2_s 0 pwl(0 {vdd} {ta+tcr} {vdd} {ta+0.1n+tcr} 0 {ta+120n+tcr} 0 {ta+120.1n+tcr} {vdd}
+ {tb+tcr} {vdd} {tb+0.1n+tcr} 0 {tb+120n+tcr} 0 {tb+120.1n+tcr} {vdd} {tend+tcr} {vdd} {tend+0.1n+tcr} 0)
rtrk2 trk2_s trk2 50
vcmp1 cmp1_s 0 pwl(0 0 {ta+70n+tcr} 0 {ta+70.1n+tcr} {vdd} {ta+110n+tcr} {vdd} {ta+110.1n+tcr} 0
+ {tb+70n+tcr} 0 {tb+70.1n+tcr} {vdd} {tb+110n+tcr} {vdd} {tb+110.1n+tcr} 0)
rcmp1 cmp1_s cmp1 50

.include stage2_idle.inc

* STAGE-1 CODE, EACH BIT SET AT THE EDGE AFTER ITS DECISION AND CLEARED ON THE FALLING EDGE OF THE NEXT CYCLE 0
vup13 up13_s 0 pwl(0 0 {ta+80n+tcr} 0 {ta+80.1n+tcr} {vdd} {tb+5n+tcf} {vdd} {tb+5.1n+tcf} 0)
vup12 up12_s 0 pwl(0 0 {ta+90n+tcr} 0 {ta+90.1n+tcr} {vdd} {tb+5n+tcf} {vdd} {tb+5.1n+tcf} 0)
vup11 up11_s 0 pwl(0 0 {ta+100n+tcr} 0 {ta+100.1n+tcr} {vdd} {tb+5n+tcf} {vdd} {tb+5.1n+tcf} 0)
vup10 up10_s 0 pwl(0 0 {tb+110n+tcr} 0 {tb+110.1n+tcr} {vdd})
vdn13 dn13_s 0 pwl(0 0 {tb+80n+tcr} 0 {tb+80.1n+tcr} {vdd})
vdn12 dn12_s 0 pwl(0 0 {tb+90n+tcr} 0 {tb+90.1n+tcr} {vdd})
vdn11 dn11_s 0 pwl(0 0 {tb+100n+tcr} 0 {tb+100.1n+tcr} {vdd})
vdn10 dn10_s 0 pwl(0 0 {ta+110n+tcr} 0 {ta+110.1n+tcr} {vdd} {tb+5n+tcf} {vdd} {tb+5.1n+tcf} 0)
rup13 up13_s up13 50
rup12 up12_s up12 50
rup11 up11_s up11 50
rup10 up10_s up10 50
rdn13 dn13_s dn13 50
rdn12 dn12_s dn12 50
rdn11 dn11_s dn11 50
rdn10 dn10_s dn10 50

* INPUT, 50 OHM, CHANGED DURING A'S AMPLIFICATION WHILE THE SAMPLING SWITCHES ARE OPEN
vinp src_p 0 pwl(0 {0.8+dvin} {tb-10n} {0.8+dvin} {tb-9.9n} {0.8-dvin})
vinn src_n 0 pwl(0 {0.8-dvin} {tb-10n} {0.8-dvin} {tb-9.9n} {0.8+dvin})
rinp src_p vinp 50
rinn src_n vinn 50

* CONVERTER WITHOUT ITS LOGIC
xcore vinp vinn vrefp vrefn vcm clk cmp1 cmp2 trk1 rst_amp trk2
+ up13 up12 up11 up10 dn13 dn12 dn11 dn10 up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20
+ clko dec1 dec2 vdd 0 core
