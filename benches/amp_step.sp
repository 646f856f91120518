residue amplifier full-scale steps behind the real first stage, two conversions of opposite sign

* Conversion A samples +0.375 V a side and takes the code b3, b2, b1 up and b0 down, thirteen units
* net, which leaves +0.1 V of differential residue; conversion B mirrors it. Stage 1 tracks B's input
* right after A's amplification, so any residue that its top-plate switch fails to clear shows as a
* difference between the two final values. Amplification is held 320 ns so that the final value can
* be checked for movement; every other phase has its converter timing.
.param ta=150n tb=590n tend=1030n
.include amp_replay.inc

.control
save v(xcore.tg2) v(xcore.xs2.bp5) v(xcore.xs2.bn5) v(ideal) v(vdd) i(vvdd) v(xcore.sump) v(xcore.sumn)
+ v(xcore.resp) v(xcore.resn)
tran 0.1n 1040n 0 0.2n
meas tran isupply avg i(vvdd) from=280n to=580n
let power_mw = -isupply * v(vdd)[0] * 1000
print power_mw
* SUMMING-NODE ERROR AND OUTPUT 1 NS BEFORE EACH STAGE-2 SAMPLE
let dsum = v(xcore.sump) - v(xcore.sumn)
let dres = v(xcore.resp) - v(xcore.resn)
meas tran sum_a find dsum at=589n
meas tran res_a find dres at=589n
meas tran sum_b find dsum at=1029n
meas tran res_b find dres at=1029n
wrdata amp_step.dat v(xcore.tg2) v(xcore.xs2.bp5) v(xcore.xs2.bn5) v(ideal)
.endc
.end
