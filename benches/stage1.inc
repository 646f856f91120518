* First-stage bench body, shared by the mismatch deck and the corner deck.
* Stage 1 and the residue amplifier convert under the control while stage 2 idles at vcm, so the
* amplifier drives the stage-2 arrays through their tracking gates as it does in the converter. The
* operating point starts the bias settled, so the first conversion after reset counts.
.options klu
.include ../spice/core.spice
.include ../spice/control.spice
.include supplies.inc

* CLOCK, RESET AND TEST PINS, 50 OHM AND 100 PS EDGES
* The reset is released before the first clock edge, so conversion 0 starts after the two edges of
* the reset synchroniser.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_s rst_n 50
rtest low_s test_en 50
rcode3 low_s code3 50
rcode2 low_s code2 50
rcode1 low_s code1 50
rcode0 low_s code0 50

.include stage2_idle.inc

* INPUT
* Conversion n starts at 20 ns + n x 200 ns. Conversion 0 sits 1 mV above the mid-scale transition,
* conversion 1 1 mV above the transition at +400 mV, where the second decision is made.
vinp src_p 0 pwl(0 0.8005 221n 0.8005 221.1n 1.0005)
vinn src_n 0 pwl(0 0.7995 221n 0.7995 221.1n 0.5995)
rinp src_p vinp 50
rinn src_n vinn 50

* STAGE 1, AMPLIFIER AND STAGE-2 LOAD UNDER THE CONTROL
xcore vinp vinn vrefp vrefn vcm clk cmp1 cmp2 trk1 rst_amp trk2
+ up13 up12 up11 up10 dn13 dn12 dn11 dn10 up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20
+ clko dec1 dec2 vdd 0 core
xctrl clko rst_n test_en code3 code2 code1 code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ ctrl_up25 ctrl_up24 ctrl_up23 ctrl_up22 ctrl_up21 ctrl_up20 ctrl_dn25 ctrl_dn24 ctrl_dn23 ctrl_dn22 ctrl_dn21
+ ctrl_dn20 ctrl_cmp2 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid control

* The step ceiling of 1 ns leaves the step to the edges (see adc_dc.inc).
.tran 0.1n 425n 0 1n
.control
save v(vdd_s) v(xcore.ck1) v(xcore.resp) v(xcore.resn) v(xcore.xs1.bp3) v(xcore.xs1.bn3) v(xcore.xs1.bp2)
+ v(xcore.xs1.bn2) v(xcore.xs1.bp1) v(xcore.xs1.bn1) v(xcore.xs1.bp0) v(xcore.xs1.bn0)
run

* RESIDUE AT THE END OF AMPLIFICATION AGAINST THE +-0.8 V WINDOW
let residue = v(xcore.resp) - v(xcore.resn)
meas tran res0 find residue at=219n
meas tran res1 find residue at=419n
let worst = max(abs(res0), abs(res1))
echo "residue_v = $&worst"

* DAC ERROR AT EACH STROBE OF CONVERSION 0, REFERRED TO THE INPUT
* A bit not yet decided sits at vcm; one decided is held against its level at the end of the
* conversion. The strobe is read as it starts to rise, at a tenth of the supply, before the
* comparator's tail turns on and kicks the top plates.
let d3 = v(xcore.xs1.bp3) - v(xcore.xs1.bn3)
let d2 = v(xcore.xs1.bp2) - v(xcore.xs1.bn2)
let d1 = v(xcore.xs1.bp1) - v(xcore.xs1.bn1)
let d0 = v(xcore.xs1.bp0) - v(xcore.xs1.bn0)
meas tran e3 find d3 at=219n
meas tran e2 find d2 at=219n
meas tran e1 find d1 at=219n
meas tran supply avg v(vdd_s) from=0 to=10n
let start = supply / 10
meas tran t7 when v(xcore.ck1)=start rise=1 td=95n
meas tran t8 when v(xcore.ck1)=start rise=1 td=105n
meas tran t9 when v(xcore.ck1)=start rise=1 td=115n
meas tran t10 when v(xcore.ck1)=start rise=1 td=125n
meas tran s7_3 find d3 at=t7
meas tran s7_2 find d2 at=t7
meas tran s7_1 find d1 at=t7
meas tran s7_0 find d0 at=t7
let err7 = abs(8*(s7_3) + 4*(s7_2) + 2*(s7_1) + 1*(s7_0)) / 16
meas tran s8_3 find d3 at=t8
meas tran s8_2 find d2 at=t8
meas tran s8_1 find d1 at=t8
meas tran s8_0 find d0 at=t8
let err8 = abs(8*(s8_3 - e3) + 4*(s8_2) + 2*(s8_1) + 1*(s8_0)) / 16
meas tran s9_3 find d3 at=t9
meas tran s9_2 find d2 at=t9
meas tran s9_1 find d1 at=t9
meas tran s9_0 find d0 at=t9
let err9 = abs(8*(s9_3 - e3) + 4*(s9_2 - e2) + 2*(s9_1) + 1*(s9_0)) / 16
meas tran s10_3 find d3 at=t10
meas tran s10_2 find d2 at=t10
meas tran s10_1 find d1 at=t10
meas tran s10_0 find d0 at=t10
let err10 = abs(8*(s10_3 - e3) + 4*(s10_2 - e2) + 2*(s10_1 - e1) + 1*(s10_0)) / 16
let dac_error = max(max(err7, err8), max(err9, err10)) * 1e3
echo "dac_error_mv = $&dac_error"
.endc
