comparator input offset for one mismatch sample, binary search over single decisions
.options klu
.param mc_mm_switch=1
.param vcm=0.8 span=50m
.csparam vcm={vcm} span={span}

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100p

* INPUT PLATES
* The plates are set through the stage-2 top-plate gates from a source of 50 ohm, and the gates open
* 0.4 ns before the comparator clock rises, as the top plates do before the first decision.
vinp srcp 0 dc {vcm}
vinn srcn 0 dc {vcm}
rinp srcp swp 50
rinn srcn swn 50
ven en_s 0 pwl(0 {vdd} 4.45n {vdd} 4.55n 0)
ren en_s en 50
venb enb_s 0 pwl(0 0 4.45n 0 4.55n {vdd})
renb enb_s enb 50
xgatep inp swp en enb vdd 0 tgate
xgaten inn swn en enb vdd 0 tgate
cinp inp 0 0.32p
cinn inn 0 0.32p

* CLOCK
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 20n)
rclk clks clk 50

* COMPARATOR
xcmp clk inp inn outp outn vdd 0 strongarm
xlatch outn outp q qb vdd 0 srlatch
cbridge q 0 5f
.ic v(q)=0 v(qb)={vdd}
.save v(q) v(vdd)

* SEARCH
* Each step is one decision from reset. q high means the differential is above the offset.
.control
let low = -span
let high = span
let step = 0
while step < 16
  let mid = (low + high) / 2
  let plus = vcm + mid / 2
  let minus = vcm - mid / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 10p 9.5n
  if v(q)[length(v(q)) - 1] > v(vdd)[length(v(vdd)) - 1] / 2
    let high = mid
  else
    let low = mid
  end
  destroy all
  let step = step + 1
end
* A search pinned to either end means no decision or an offset beyond the span, so no figure is printed.
if high < span & low > -span
  let offset_mv = (low + high) / 2 * 1000
  print offset_mv
else
  echo offset search left the span
end
.endc
.end
