kobsar inter-stage gain through the test mode at forced first-stage codes 7 and 8
.options klu
.include kobsar_fixture.inc

* TEST MODE, 50 OHM AND 100 PS EDGES
* Sample n has cycle 0 at 60 ns + n x 200 ns. Sample 0 converts normally while the bias settles,
* samples 1 to 8 are forced to code 7 (0111), samples 9 to 16 to code 8 (1000), and sample 17 converts
* normally again. The pins change in cycle 15, after the last forced decision of one sample and before
* the next sample is taken, so the post script reads them at the sample time.
* test_hold opens the fixture's own resistors to the pins, so these sources alone drive them.
.param test_hold=1e12
venable enable_s 0 pwl(0 0 210n 0 210.1n {vdd} 3410n {vdd} 3410.1n 0)
renable enable_s test_en 50
vforce3 force3_s 0 pwl(0 0 1810n 0 1810.1n {vdd})
rforce3 force3_s code3 50
vforce2 force2_s 0 pwl(0 {vdd} 1810n {vdd} 1810.1n 0)
rforce2 force2_s code2 50
vforce1 force1_s 0 pwl(0 {vdd} 1810n {vdd} 1810.1n 0)
rforce1 force1_s code1 50
vforce0 force0_s 0 pwl(0 {vdd} 1810n {vdd} 1810.1n 0)
rforce0 force0_s code0 50

* INPUT
* Eight steps of an eighth of a stage-2 code at each forced code, applied 1 ns into cycle 0. Sample 0
* repeats the first step. The last sample sits mid-way in a first-stage code far from the forced ones,
* so a forced code left in place after test mode would show.
.param v0=-0.78125m v1=-0.5859375m v2=-0.390625m v3=-0.1953125m v4=0 v5=0.1953125m v6=0.390625m
+ v7=0.5859375m vnormal=351.3m
vinp src_p 0 pwl(0 {0.8+v0/2} 461n {0.8+v0/2} 461.1n {0.8+v1/2} 661n {0.8+v1/2} 661.1n {0.8+v2/2}
+ 861n {0.8+v2/2} 861.1n {0.8+v3/2} 1061n {0.8+v3/2} 1061.1n {0.8+v4/2} 1261n {0.8+v4/2} 1261.1n
+ {0.8+v5/2} 1461n {0.8+v5/2} 1461.1n {0.8+v6/2} 1661n {0.8+v6/2} 1661.1n {0.8+v7/2} 1861n {0.8+v7/2}
+ 1861.1n {0.8+v0/2} 2061n {0.8+v0/2} 2061.1n {0.8+v1/2} 2261n {0.8+v1/2} 2261.1n {0.8+v2/2} 2461n
+ {0.8+v2/2} 2461.1n {0.8+v3/2} 2661n {0.8+v3/2} 2661.1n {0.8+v4/2} 2861n {0.8+v4/2} 2861.1n
+ {0.8+v5/2} 3061n {0.8+v5/2} 3061.1n {0.8+v6/2} 3261n {0.8+v6/2} 3261.1n {0.8+v7/2} 3461n {0.8+v7/2}
+ 3461.1n {0.8+vnormal/2})
vinn src_n 0 pwl(0 {0.8-v0/2} 461n {0.8-v0/2} 461.1n {0.8-v1/2} 661n {0.8-v1/2} 661.1n {0.8-v2/2}
+ 861n {0.8-v2/2} 861.1n {0.8-v3/2} 1061n {0.8-v3/2} 1061.1n {0.8-v4/2} 1261n {0.8-v4/2} 1261.1n
+ {0.8-v5/2} 1461n {0.8-v5/2} 1461.1n {0.8-v6/2} 1661n {0.8-v6/2} 1661.1n {0.8-v7/2} 1861n {0.8-v7/2}
+ 1861.1n {0.8-v0/2} 2061n {0.8-v0/2} 2061.1n {0.8-v1/2} 2261n {0.8-v1/2} 2261.1n {0.8-v2/2} 2461n
+ {0.8-v2/2} 2461.1n {0.8-v3/2} 2661n {0.8-v3/2} 2661.1n {0.8-v4/2} 2861n {0.8-v4/2} 2861.1n
+ {0.8-v5/2} 3061n {0.8-v5/2} 3061.1n {0.8-v6/2} 3261n {0.8-v6/2} 3261.1n {0.8-v7/2} 3461n {0.8-v7/2}
+ 3461.1n {0.8-vnormal/2})
rinp src_p vinp 50
rinn src_n vinn 50

* The step ceiling of 1 ns leaves the step to the edges (see adc_dc.inc).
.tran 0.1n 3760n 0 1n
.control
save v(src_p) v(src_n) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(test_en) v(code3) v(code2) v(code1) v(code0)
run

* CODES AND TEST PINS, DECODED BY THE POST SCRIPT
set wr_singlescale
set wr_vecnames
wrdata adc_gain.txt v(src_p) v(src_n) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(test_en) v(code3) v(code2) v(code1) v(code0)
.endc
.end
