bootstrapped sampling switch on-resistance across the input range, and device voltages over track and hold
.options klu
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 100p
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 1
cvcm vcm 0 100p

* ON-RESISTANCE: ONE LONG TRACK WITH THE INPUT RAMPED, 100 UA DRAWN FROM THE 8-UNIT PLATE
vtrk trk_s 0 pulse(0 {vdd} 50n 100p 100p 400n 1u)
rtrk trk_s trk 50
vtrkb trkb_s 0 pulse({vdd} 0 50n 100p 100p 400n 1u)
rtrkb trkb_s trkb 50
vin vin_s 0 pwl(0 0.4 100n 0.4 400n 1.2)
rin vin_s vin 50
* The dummies' input is the other side's, which the differential input holds at vcm on average.
xboot vin trk trkb b3 b2 b1 b0 bd vdd 0 vcm bootstrap
xdac top b3 b2 b1 b0 bd 0 cdac1
ctop top 0 30f
iload b3 0 100u
* The plates are open until tracking starts, so their start is set here; the top plate gets its DC
* level through 1 GOhm from vcm, as it would from its top-plate switch.
rtop top vcm 1g
.ic v(b3)=0.4 v(b2)=0.4 v(b1)=0.4 v(b0)=0.4 v(bd)=0.4

* DEVICE VOLTAGES: TRACK AND HOLD AT THE CONVERTER'S TIMING, THE INPUT ALTERNATING 0.4 AND 1.2 V
* The boost capacitor charges in the first 150 ns of hold, then stage 1 tracks 65 ns in every 200 ns
* and the input moves while it holds.
vstrk strk_s 0 pulse(0 {vdd} 150n 100p 100p 65n 200n)
rstrk strk_s strk 50
vstrkb strkb_s 0 pulse({vdd} 0 150n 100p 100p 65n 200n)
rstrkb strkb_s strkb 50
vsin sin_s 0 pulse(0.4 1.2 250n 100p 100p 200n 400n)
rsin sin_s sin 50
xsboot sin strk strkb sb3 sb2 sb1 sb0 sbd vdd 0 vcm bootstrap
xsdac stop sb3 sb2 sb1 sb0 sbd 0 cdac1
cstop stop 0 30f
rstop stop vcm 1g
.ic v(sb3)=0.8 v(sb2)=0.8 v(sb1)=0.8 v(sb0)=0.8 v(sbd)=0.8

.tran 0.01n 960n
.control
run
meas tran vi_lo find v(vin) at=120n
meas tran vb_lo find v(b3) at=120n
meas tran vi_mid find v(vin) at=250n
meas tran vb_mid find v(b3) at=250n
meas tran vi_hi find v(vin) at=395n
meas tran vb_hi find v(b3) at=395n
let r_lo = (vi_lo - vb_lo) / 100u / 2
let r_mid = (vi_mid - vb_mid) / 100u / 2
let r_hi = (vi_hi - vb_hi) / 100u / 2
let ron = max(max(r_lo, r_mid), r_hi)
print r_lo r_mid r_hi ron
let vgs = v(xboot.gate) - v(vin)
meas tran vgs_min min vgs from=100n to=400n

* LARGEST VOLTAGE ACROSS ANY DEVICE OF THE CELL
* Gate to drain, gate to source and drain to source of every MOSFET, and the boost capacitor, over the
* whole run of the second instance. Bulk terminals are left out, because the junctions are rated well
* above the 1.8 V oxide and the boosted gates stand over their channels, not over their bulk.
let vmax = 0
* M13
let pair = abs(v(sb0) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M13
let pair = abs(v(sb0) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M12
let pair = abs(v(sb1) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M12
let pair = abs(v(sb1) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M11
let pair = abs(v(sb2) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M11
let pair = abs(v(sb2) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M10
let pair = abs(v(sb3) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M10
let pair = abs(v(sb3) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M14
let pair = abs(v(sbd) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M14
let pair = abs(v(sbd) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M1/M3/M4
let pair = abs(v(xsboot.boost) - v(xsboot.gate))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* C1
let pair = abs(v(xsboot.boost) - v(xsboot.low))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M3/M4
let pair = abs(v(xsboot.boost) - v(xsboot.pg))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M1
let pair = abs(v(xsboot.boost) - v(vdd))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M6/M7
let pair = abs(v(xsboot.gate) - v(xsboot.low))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M8
let pair = abs(v(xsboot.gate) - v(xsboot.mid))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M3/M4/M6
let pair = abs(v(xsboot.gate) - v(xsboot.pg))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M1/M8
let pair = abs(v(xsboot.gate) - v(vdd))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M7/M10/M11/M12/M13/M14
let pair = abs(v(xsboot.gate) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M5/M6
let pair = abs(v(xsboot.low) - v(xsboot.pg))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M2
let pair = abs(v(xsboot.low) - v(xsboot.rel))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M5
let pair = abs(v(xsboot.low) - v(strk))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M7
let pair = abs(v(xsboot.low) - v(sin))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M2
let pair = abs(v(xsboot.low))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M16/M15
let pair = abs(v(xsboot.mid) - v(xsboot.rel))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M9
let pair = abs(v(xsboot.mid) - v(strkb))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M8/M16
let pair = abs(v(xsboot.mid) - v(vdd))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M9/M15
let pair = abs(v(xsboot.mid))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M5
let pair = abs(v(xsboot.pg) - v(strk))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M16
let pair = abs(v(xsboot.rel) - v(vdd))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M2/M15
let pair = abs(v(xsboot.rel))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
* M9
let pair = abs(v(strkb))
meas tran worst max pair from=0 to=960n
let vmax = max(vmax, worst)
echo "vmax_v = $&vmax"
.endc
.end
