bootstrapped sampling switch on-resistance across the input range
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 100p
vtrk trk_s 0 pulse(0 {vdd} 50n 100p 100p 400n 1u)
rtrk trk_s trk 50
vtrkb trkb_s 0 pulse({vdd} 0 50n 100p 100p 400n 1u)
rtrkb trkb_s trkb 50
vin vin_s 0 pwl(0 0.4 100n 0.4 400n 1.2)
rin vin_s vin 50
xboot vin trk trkb b3 b2 b1 b0 bd vdd 0 bootstrap
xdac top b3 b2 b1 b0 bd 0 cdac1
ctop top 0 30f
* 100 uA drawn from the 8-unit plate gives its switch's drop
iload b3 0 100u
.tran 0.1n 420n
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
.endc
.end
