phase generator steps over one conversion, loaded by both stages and the residue amplifier
.include ../spice/stage1.spice
.include ../spice/stage2.spice

* Clock-to-output of the logic, as in the control's bridges
.param tco = {vdd < 1.7 ? 0.6n : vdd > 1.9 ? 0.3n : 0.45n}
* Cycle 0 of the conversion starts at t0, after cycles 18 and 19 of the one before
.param t0 = 20n

* SUPPLIES AND REFERENCES, 1 OHM AND 100 PF OF BOARD DECOUPLING EACH
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 100p
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 1
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 0.4
rvrefn vrefn_s vrefn 1
cvrefn vrefn 0 100p
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 1
cvcm vcm 0 100p

* PHASE REQUESTS, 50 OHM AND 100 PS EDGES
* trk1 and rst_amp rise on the falling clock edge of cycle 0; trk1 falls at the start of cycle 7,
* rst_amp at the start of cycle 12, when trk2 rises. trk2 falls at the start of each cycle 0.
vtrk1 trk1_s 0 pwl(0 0 {t0+5n+tco} 0 {t0+5.1n+tco} {vdd} {t0+70n+tco} {vdd} {t0+70.1n+tco} 0
+ {t0+205n+tco} 0 {t0+205.1n+tco} {vdd})
rtrk1 trk1_s trk1 50
vrst rst_s 0 pwl(0 0 {t0+5n+tco} 0 {t0+5.1n+tco} {vdd} {t0+120n+tco} {vdd} {t0+120.1n+tco} 0
+ {t0+205n+tco} 0 {t0+205.1n+tco} {vdd})
rrst rst_s rst_amp 50
vtrk2 trk2_s 0 pwl(0 {vdd} {t0+tco} {vdd} {t0+0.1n+tco} 0 {t0+120n+tco} 0 {t0+120.1n+tco} {vdd}
+ {t0+200n+tco} {vdd} {t0+200.1n+tco} 0)
rtrk2 trk2_s trk2 50

* HELD CONTROLS: BOTH ARRAYS AT VCM, BOTH COMPARATORS IN RESET
vlow low_s 0 0
rup13 low_s up13 50
rup12 low_s up12 50
rup11 low_s up11 50
rup10 low_s up10 50
rdn13 low_s dn13 50
rdn12 low_s dn12 50
rdn11 low_s dn11 50
rdn10 low_s dn10 50
rup25 low_s up25 50
rup24 low_s up24 50
rup23 low_s up23 50
rup22 low_s up22 50
rup21 low_s up21 50
rup20 low_s up20 50
rdn25 low_s dn25 50
rdn24 low_s dn24 50
rdn23 low_s dn23 50
rdn22 low_s dn22 50
rdn21 low_s dn21 50
rdn20 low_s dn20 50
rck1 low_s ck1 50
rck2 low_s ck2 50

* INPUT AT MID-SCALE
vin in_s 0 0.8
rinp in_s vinp 50
rinn in_s vinn 50

* PHASE GENERATOR AND WHAT IT DRIVES
xphase trk1 rst_amp trk2 top1 top1b smp1 smp1b trkd1 rst rstb amp ampb top2 top2b tg2 tg2b trkd2 vdd 0 phasegen
xbias ibias vdd 0 bias
xs1 vinp vinn sump sumn up13 up12 up11 up10 dn13 dn12 dn11 dn10 smp1 smp1b trkd1 top1 top1b ck1 dec1
+ vrefp vrefn vcm vdd 0 stage1
xamp sump sumn resp resn vcm rst rstb amp ampb ibias vdd 0 resamp
xs2 resp resn up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 tg2 tg2b trkd2 top2 top2b ck2 dec2
+ vrefp vrefn vcm vdd 0 stage2
cwsump sump 0 10f
cwsumn sumn 0 10f
cwresp resp 0 15f
cwresn resn 0 15f

* DEFINED START
* The run starts in amplification, where the summing nodes hang on capacitors alone, and both
* latches hold whatever they stored. Both are set here instead of left to the operating point.
.ic v(sump)=0.8 v(sumn)=0.8 v(dec1)=0 v(xs1.decb)={vdd} v(dec2)=0 v(xs2.decb)={vdd}

.tran 10p 230n
.control
save v(vdd_s) v(trk1) v(rst_amp) v(trk2) v(top1) v(smp1) v(trkd1) v(rst) v(amp) v(top2) v(tg2) v(trkd2)
run
meas tran supply avg v(vdd_s) from=0 to=10n
let half = supply / 2

* STAGE 1, END OF TRACKING (CYCLE 7)
meas tran s1e_top when v(top1)=half fall=1 td=85n
meas tran s1e_smp when v(smp1)=half fall=1 td=85n
meas tran s1e_trkd when v(trkd1)=half fall=1 td=85n
let s1_end_top_smp = (s1e_smp - s1e_top) * 1e9
let s1_end_smp_trkd = (s1e_trkd - s1e_smp) * 1e9

* AMPLIFIER, START OF AMPLIFICATION (CYCLE 12)
meas tran ams_rst when v(rst)=half fall=1 td=135n
meas tran ams_amp when v(amp)=half rise=1 td=135n
let amp_start_rst_amp = (ams_amp - ams_rst) * 1e9

* STAGE 2, START OF TRACKING (CYCLE 12)
meas tran s2s_trkd when v(trkd2)=half rise=1 td=135n
meas tran s2s_tg when v(tg2)=half rise=1 td=135n
meas tran s2s_top when v(top2)=half rise=1 td=135n
let s2_start_trkd_tg = (s2s_tg - s2s_trkd) * 1e9
let s2_start_trkd_top = (s2s_top - s2s_trkd) * 1e9

* STAGE 2, END OF TRACKING (RISING EDGE OF THE NEXT CYCLE 0)
meas tran s2e_top when v(top2)=half fall=1 td=215n
meas tran s2e_tg when v(tg2)=half fall=1 td=215n
meas tran s2e_trkd when v(trkd2)=half fall=1 td=215n
let s2_end_top_tg = (s2e_tg - s2e_top) * 1e9
let s2_end_tg_trkd = (s2e_trkd - s2e_tg) * 1e9

* AMPLIFIER, END OF AMPLIFICATION (FALLING EDGE OF THE NEXT CYCLE 0)
meas tran ame_amp when v(amp)=half fall=1 td=222n
meas tran ame_rst when v(rst)=half rise=1 td=222n
let amp_end_amp_rst = (ame_rst - ame_amp) * 1e9

* STAGE 1, START OF TRACKING (FALLING EDGE OF THE NEXT CYCLE 0)
meas tran s1s_trkd when v(trkd1)=half rise=1 td=222n
meas tran s1s_smp when v(smp1)=half rise=1 td=222n
meas tran s1s_top when v(top1)=half rise=1 td=222n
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
