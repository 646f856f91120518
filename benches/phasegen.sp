phase generator steps over one conversion, loaded by both stages and the residue amplifier
.options klu
.include ../spice/logic_timing.spice
.include ../spice/core.spice
.include supplies.inc

* Cycle 0 of the conversion starts at t0, after cycles 18 and 19 of the one before
.param t0 = 20n

* CLOCK, 50 OHM AND 100 PS EDGES
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50

* PHASE REQUESTS, 50 OHM AND 100 PS EDGES, THE ROUTED CLOCK-TO-OUTPUT AFTER THEIR CLOCK EDGE
* trk1 and rst_amp rise on the falling clock edge of cycle 0; trk1 falls at the start of cycle 7,
* rst_amp at the start of cycle 12, when trk2 rises. trk2 falls at the start of each cycle 0.
.param tcr = logic_rise tcf = logic_fall
vtrk1 trk1_s 0 pwl(0 0 {t0+5n+tcf} 0 {t0+5.1n+tcf} {vdd} {t0+70n+tcr} {vdd} {t0+70.1n+tcr} 0
+ {t0+205n+tcf} 0 {t0+205.1n+tcf} {vdd})
rtrk1 trk1_s trk1 50
vrst rst_s 0 pwl(0 0 {t0+5n+tcf} 0 {t0+5.1n+tcf} {vdd} {t0+120n+tcr} {vdd} {t0+120.1n+tcr} 0
+ {t0+205n+tcf} 0 {t0+205.1n+tcf} {vdd})
rrst rst_s rst_amp 50
vtrk2 trk2_s 0 pwl(0 {vdd} {t0+tcr} {vdd} {t0+0.1n+tcr} 0 {t0+120n+tcr} 0 {t0+120.1n+tcr} {vdd}
+ {t0+200n+tcr} {vdd} {t0+200.1n+tcr} 0)
rtrk2 trk2_s trk2 50

* HELD CONTROLS: BOTH ARRAYS AT VCM, BOTH COMPARATORS IN RESET
.include stage2_idle.inc
rup13 low_s up13 50
rup12 low_s up12 50
rup11 low_s up11 50
rup10 low_s up10 50
rdn13 low_s dn13 50
rdn12 low_s dn12 50
rdn11 low_s dn11 50
rdn10 low_s dn10 50
rcmp1 low_s cmp1 50

* INPUT AT MID-SCALE
vin in_s 0 0.8
rinp in_s vinp 50
rinn in_s vinn 50

* PHASE GENERATOR AND WHAT IT DRIVES
xcore vinp vinn vrefp vrefn vcm clk cmp1 cmp2 trk1 rst_amp trk2
+ up13 up12 up11 up10 dn13 dn12 dn11 dn10 up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20
+ clko dec1 dec2 vdd 0 core

* DEFINED START
* The run starts in amplification, where the summing nodes hang on capacitors alone, and both
* latches hold whatever they stored. Both are set here instead of left to the operating point.
.ic v(xcore.sump)=0.8 v(xcore.sumn)=0.8 v(dec1)=0 v(xcore.xs1.decb)={vdd} v(dec2)=0 v(xcore.xs2.decb)={vdd}

* A step ceiling of 20 ps moved every step by under 1 ps against 10 ps at ss_cold, in half the time.
.tran 10p 230n 0 20p
.control
save v(vdd_s) v(trk1) v(rst_amp) v(trk2) v(xcore.top1) v(xcore.smp1) v(xcore.trkd1) v(xcore.rst) v(xcore.amp) v(xcore.top2) v(xcore.tg2) v(xcore.trkd2)
run
meas tran supply avg v(vdd_s) from=0 to=10n
let half = supply / 2

* STAGE 1, END OF TRACKING (CYCLE 7)
meas tran s1e_top when v(xcore.top1)=half fall=1 td=85n
meas tran s1e_smp when v(xcore.smp1)=half fall=1 td=85n
meas tran s1e_trkd when v(xcore.trkd1)=half fall=1 td=85n
let s1_end_top_smp = (s1e_smp - s1e_top) * 1e9
let s1_end_smp_trkd = (s1e_trkd - s1e_smp) * 1e9

* AMPLIFIER, START OF AMPLIFICATION (CYCLE 12)
meas tran ams_rst when v(xcore.rst)=half fall=1 td=135n
meas tran ams_amp when v(xcore.amp)=half rise=1 td=135n
let amp_start_rst_amp = (ams_amp - ams_rst) * 1e9

* STAGE 2, START OF TRACKING (CYCLE 12)
meas tran s2s_trkd when v(xcore.trkd2)=half rise=1 td=135n
meas tran s2s_tg when v(xcore.tg2)=half rise=1 td=135n
meas tran s2s_top when v(xcore.top2)=half rise=1 td=135n
let s2_start_trkd_tg = (s2s_tg - s2s_trkd) * 1e9
let s2_start_trkd_top = (s2s_top - s2s_trkd) * 1e9

* STAGE 2, END OF TRACKING (RISING EDGE OF THE NEXT CYCLE 0)
meas tran s2e_top when v(xcore.top2)=half fall=1 td=215n
meas tran s2e_tg when v(xcore.tg2)=half fall=1 td=215n
meas tran s2e_trkd when v(xcore.trkd2)=half fall=1 td=215n
let s2_end_top_tg = (s2e_tg - s2e_top) * 1e9
let s2_end_tg_trkd = (s2e_trkd - s2e_tg) * 1e9

* AMPLIFIER, END OF AMPLIFICATION (FALLING EDGE OF THE NEXT CYCLE 0)
meas tran ame_amp when v(xcore.amp)=half fall=1 td=222n
meas tran ame_rst when v(xcore.rst)=half rise=1 td=222n
let amp_end_amp_rst = (ame_rst - ame_amp) * 1e9

* STAGE 1, START OF TRACKING (FALLING EDGE OF THE NEXT CYCLE 0)
meas tran s1s_trkd when v(xcore.trkd1)=half rise=1 td=222n
meas tran s1s_smp when v(xcore.smp1)=half rise=1 td=222n
meas tran s1s_top when v(xcore.top1)=half rise=1 td=222n
let s1_start_trkd_smp = (s1s_smp - s1s_trkd) * 1e9
let s1_start_trkd_top = (s1s_top - s1s_trkd) * 1e9

echo "s1_end_top_smp_ns = $&s1_end_top_smp"
echo "s1_end_smp_trkd_ns = $&s1_end_smp_trkd"
echo "s1_start_trkd_smp_ns = $&s1_start_trkd_smp"
echo "s1_start_trkd_top_ns = $&s1_start_trkd_top"
echo "amp_end_amp_rst_ns = $&amp_end_amp_rst"
echo "amp_start_rst_amp_ns = $&amp_start_rst_amp"
echo "s2_end_top_tg_ns = $&s2_end_top_tg"
echo "s2_end_tg_trkd_ns = $&s2_end_tg_trkd"
echo "s2_start_trkd_tg_ns = $&s2_start_trkd_tg"
echo "s2_start_trkd_top_ns = $&s2_start_trkd_top"

let steps = vector(10)
let steps[0] = s1_end_top_smp
let steps[1] = s1_end_smp_trkd
let steps[2] = s1_start_trkd_smp
let steps[3] = s1_start_trkd_top
let steps[4] = amp_end_amp_rst
let steps[5] = amp_start_rst_amp
let steps[6] = s2_end_top_tg
let steps[7] = s2_end_tg_trkd
let steps[8] = s2_start_trkd_tg
let steps[9] = s2_start_trkd_top
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "step_min_ns = $&step_min"
echo "step_max_ns = $&step_max"
.endc
.end
