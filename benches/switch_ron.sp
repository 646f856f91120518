mid-rail switch on-resistance at 0.8 V and 0.9 V
vdd vdd 0 {vdd}
vsup vdd_s 0 {vdd}
xsw a b vdd_s 0 vdd 0 tgate
va a 0 0.8
vb b 0 0.79
.control
op
let ron = 0.01 / abs(i(vb))
print ron
alter va dc=0.9
alter vb dc=0.89
op
let ron_09 = 0.01 / abs(i(vb))
print ron_09
.endc
.end
