* Converter on the eight DC inputs, shared by adc_dc and its mismatch run.
.options klu
.include kobsar_fixture.inc

* INPUT
* Cycle 0 of conversion n starts at 60 ns + n x 200 ns. Each input is applied 1 ns into cycle 0,
* before stage 1 starts tracking, and conversion 0 repeats the first input while the bias settles.
* The inputs alternate across the range, so that a full-scale jump precedes most samples.
.param v1=-698.4m v2=697.6m v3=-501.3m v4=397.2m v5=-298.9m v6=201.9m v7=-102.6m v8=0.7m
vinp src_p 0 pwl(0 {0.8+v1/2} 461n {0.8+v1/2} 461.1n {0.8+v2/2} 661n {0.8+v2/2} 661.1n {0.8+v3/2}
+ 861n {0.8+v3/2} 861.1n {0.8+v4/2} 1061n {0.8+v4/2} 1061.1n {0.8+v5/2} 1261n {0.8+v5/2} 1261.1n {0.8+v6/2}
+ 1461n {0.8+v6/2} 1461.1n {0.8+v7/2} 1661n {0.8+v7/2} 1661.1n {0.8+v8/2})
vinn src_n 0 pwl(0 {0.8-v1/2} 461n {0.8-v1/2} 461.1n {0.8-v2/2} 661n {0.8-v2/2} 661.1n {0.8-v3/2}
+ 861n {0.8-v3/2} 861.1n {0.8-v4/2} 1061n {0.8-v4/2} 1061.1n {0.8-v5/2} 1261n {0.8-v5/2} 1261.1n {0.8-v6/2}
+ 1461n {0.8-v6/2} 1461.1n {0.8-v7/2} 1661n {0.8-v7/2} 1661.1n {0.8-v8/2})
rinp src_p vinp 50
rinn src_n vinn 50

* The step ceiling of 1 ns leaves the step to the edges; at tt it gave the same codes, power and guard
* time as the default ceiling of 0.1 ns in three quarters of the time.
.tran 0.1n 1960n 0 1n
.control
save v(vdd_s) v(src_p) v(src_n) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xdut.xcore.top2) v(xdut.xcore.amp) v(xdut.xcore.rst) v(xdut.xcore.top1)
+ v(xdut.xcore.smp1)
run

* POWER, FROM THE SECOND CONVERSION TO THE END
meas tran supply avg v(vdd_s) from=0 to=10n
meas tran i_vdd avg i(vvdd) from=260n to=1860n
meas tran i_vrefp avg i(vvrefp) from=260n to=1860n
meas tran i_vrefn avg i(vvrefn) from=260n to=1860n
meas tran i_vcm avg i(vvcm) from=260n to=1860n
let power = -(i_vdd * supply + i_vrefp * 1.2 + i_vrefn * 0.4 + i_vcm * 0.8) * 1e3
echo "power_mw = $&power"

* CYCLE-0 GUARD: STAGE-2 TOP PLATE OPEN BEFORE ANY GATE THAT MOVES THE RESIDUE
* The gates themselves are timed: the Cf switches opening, the amplifier and Cf reset, and the
* stage-1 top-plate and input switches closing.
let half = supply / 2
meas tran t_top when v(xdut.xcore.top2)=half fall=1 td=1.25u
meas tran t_amp when v(xdut.xcore.amp)=half fall=1 td=1.25u
meas tran t_reset when v(xdut.xcore.rst)=half rise=1 td=1.25u
meas tran t_top1 when v(xdut.xcore.top1)=half rise=1 td=1.25u
meas tran t_sample when v(xdut.xcore.smp1)=half rise=1 td=1.25u
let guard = (min(min(t_amp, t_reset), min(t_top1, t_sample)) - t_top) * 1e9
echo "guard_ns = $&guard"

* CODES, DECODED BY THE POST SCRIPT
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt v(src_p) v(src_n) v(dvalid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
