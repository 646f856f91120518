comparator decision time and power, strongarm and srlatch, 1 mV input
.options klu
.param vcm=0.8 vin=1m

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100p

* INPUT PLATES
* The plates float while the comparator evaluates, so kickback is held as on the real top plates.
vinp srcp 0 pulse({vcm+vin/2} {vcm-vin/2} 11n 100p 100p 9.9n 20n)
vinn srcn 0 pulse({vcm-vin/2} {vcm+vin/2} 11n 100p 100p 9.9n 20n)
rinp srcp swp 50
rinn srcn swn 50
vhold hold 0 pulse(0 1 0.5n 100p 100p 4n 10n)
sinp swp inp hold 0 plate
sinn swn inn hold 0 plate
.model plate sw vt=0.5 vh=0.1 ron=1 roff=1e12
cinp inp 0 0.32p
cinn inn 0 0.32p

* CLOCK, 7 OF 20 CYCLES
vclk clks 0 pwl(0 0
+ 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0
+ 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0
+ 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0
+ 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0
+ 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0
+ 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0
+ 200n 0)
rclk clks clk 50

* COMPARATOR
xcmp clk inp inn outp outn vdd 0 strongarm
xlatch outn outp q qb vdd 0 srlatch
cbridge q 0 5f
.ic v(q)=0 v(qb)={vdd}

.tran 10p 200n
.save v(clk) v(q) v(qb) v(outp) v(outn) v(inp) v(inn) i(vsup) i(vclk)

* DECISIONS
.meas tran t1 trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} td=5n cross=1
.meas tran t2 trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} td=15n cross=1
.meas tran t3 trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} td=25n cross=1
.meas tran t4 trig v(clk) val={vdd/2} rise=4 targ v(q) val={vdd/2} td=35n cross=1
.meas tran t5 trig v(clk) val={vdd/2} rise=5 targ v(q) val={vdd/2} td=45n cross=1
.meas tran t6 trig v(clk) val={vdd/2} rise=6 targ v(q) val={vdd/2} td=55n cross=1
.meas tran t7 trig v(clk) val={vdd/2} rise=7 targ v(q) val={vdd/2} td=65n cross=1
.meas tran tdec_ns param='max(max(max(t1,t2),max(t3,t4)),max(max(t5,t6),t7))*1e9'

* COMMON-MODE KICKBACK ON THE PLATES
.meas tran plate_idle find par('(v(inp)+v(inn))/2') at=4.9n
.meas tran plate_low min par('(v(inp)+v(inn))/2') from=4.9n to=9.9n
.meas tran kick_mv param='(plate_idle-plate_low)*1e3'

* POWER OVER ONE CONVERSION
.meas tran isup avg i(vsup) from=0 to=200n
.meas tran pclk avg par('-v(clks)*i(vclk)') from=0 to=200n
.meas tran power_uw param='(-isup*vdd+pclk)*1e6'
.end
