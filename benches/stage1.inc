* First-stage bench body, shared by the mismatch deck and the corner deck.
.include kobsar_fixture.inc
* INPUT
* Conversion n starts at 60 ns + n x 200 ns. Conversion 1 sits 1 mV above the mid-scale transition,
* conversion 2 1 mV above the transition at +400 mV, where the second decision is made.
vinp src_p 0 pwl(0 0.8005 461n 0.8005 461.1n 1.0005)
vinn src_n 0 pwl(0 0.7995 461n 0.7995 461.1n 0.5995)
rinp src_p vinp 50
rinn src_n vinn 50

* The step ceiling of 1 ns leaves the step to the edges (see adc_dc.inc).
.tran 0.1n 665n 0 1n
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
