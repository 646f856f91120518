* First-stage bench body, shared by the mismatch deck and the corner deck.
.include ../spice/kobsar.spice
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

* CLOCK AND CONTROL, 50 OHM AND 100 PS EDGES
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 42n 0 42.1n {vdd})
rrst rst_s rst_n 50
vtest test_s 0 0
rtest test_s test_en 50
rcode3 test_s code3 50
rcode2 test_s code2 50
rcode1 test_s code1 50
rcode0 test_s code0 50

* INPUT
* Conversion n starts at 60 ns + n x 200 ns. Conversion 1 sits 1 mV above the mid-scale transition,
* conversion 2 1 mV above the transition at +400 mV, where the second decision is made.
vinp src_p 0 pwl(0 0.8005 461n 0.8005 461.1n 1.0005)
vinn src_n 0 pwl(0 0.7995 461n 0.7995 461.1n 0.5995)
rinp src_p vinp 50
rinn src_n vinn 50

* CONVERTER
xdut vinp vinn vrefp vrefn vcm clk rst_n test_en code3 code2 code1 code0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd 0 kobsar
cload9 dout9 0 5f
cload8 dout8 0 5f
cload7 dout7 0 5f
cload6 dout6 0 5f
cload5 dout5 0 5f
cload4 dout4 0 5f
cload3 dout3 0 5f
cload2 dout2 0 5f
cload1 dout1 0 5f
cload0 dout0 0 5f
cloadv dvalid 0 5f

.tran 0.1n 665n
.control
save v(xdut.resp) v(xdut.resn) v(xdut.xs1.bp3) v(xdut.xs1.bn3) v(xdut.xs1.bp2) v(xdut.xs1.bn2)
+ v(xdut.xs1.bp1) v(xdut.xs1.bn1) v(xdut.xs1.bp0) v(xdut.xs1.bn0)
run

* RESIDUE AT THE END OF AMPLIFICATION AGAINST THE +-0.8 V WINDOW
let residue = v(xdut.resp) - v(xdut.resn)
meas tran res1 find residue at=459n
meas tran res2 find residue at=659n
let worst = max(abs(res1), abs(res2))
echo "residue_v = $&worst"

* DAC ERROR AT EACH STROBE OF CONVERSION 1, REFERRED TO THE INPUT
let d3 = v(xdut.xs1.bp3) - v(xdut.xs1.bn3)
let d2 = v(xdut.xs1.bp2) - v(xdut.xs1.bn2)
let d1 = v(xdut.xs1.bp1) - v(xdut.xs1.bn1)
let d0 = v(xdut.xs1.bp0) - v(xdut.xs1.bn0)
meas tran e3 find d3 at=459n
meas tran e2 find d2 at=459n
meas tran e1 find d1 at=459n
meas tran e0 find d0 at=459n
meas tran s8_3 find d3 at=345.2n
meas tran s8_2 find d2 at=345.2n
meas tran s8_1 find d1 at=345.2n
meas tran s8_0 find d0 at=345.2n
let err8 = abs(8*(s8_3 - e3) + 4*(s8_2) + 2*(s8_1) + 1*(s8_0)) / 16
meas tran s9_3 find d3 at=355.2n
meas tran s9_2 find d2 at=355.2n
meas tran s9_1 find d1 at=355.2n
meas tran s9_0 find d0 at=355.2n
let err9 = abs(8*(s9_3 - e3) + 4*(s9_2 - e2) + 2*(s9_1) + 1*(s9_0)) / 16
meas tran s10_3 find d3 at=365.2n
meas tran s10_2 find d2 at=365.2n
meas tran s10_1 find d1 at=365.2n
meas tran s10_0 find d0 at=365.2n
let err10 = abs(8*(s10_3 - e3) + 4*(s10_2 - e2) + 2*(s10_1 - e1) + 1*(s10_0)) / 16
let dac_error = max(max(err8, err9), err10) * 1e3
echo "dac_error_mv = $&dac_error"
.endc
