stage-2 decision threshold after the largest capacitor moves up or down
.options klu
* The deck repeats the first two steps of a stage-2 conversion on the stage-2 cell itself: it samples
* 0.4 V plus a small delta (or -0.4 V plus delta), decides, moves the largest capacitor towards the
* sample, and decides again on the delta alone. A binary search finds the delta at which the second
* decision flips, once with the capacitor moved up and once down. An ideal stage gives zero both times;
* msb_error_mv is how much smaller the capacitor's step is as the comparator sees it at its strobe.
.param vcm=0.8 span=40m
.csparam vcm={vcm} span={span} supply={vdd}
.include ../spice/stage2.spice

* SUPPLIES AND REFERENCES

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
cvdd vdd 0 100p
vvrefp vrefp_s 0 1.2
rvrefp vrefp_s vrefp 1
cvrefp vrefp 0 100p
vvrefn vrefn_s 0 0.4
rvrefn vrefn_s vrefn 1
cvrefn vrefn 0 100p
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1
cvcm vcm 0 100p

* SAMPLED LEVEL, 50 OHM, AS THE AMPLIFIER OUTPUT
vresp resp_s 0 dc {vcm}
vresn resn_s 0 dc {vcm}
rresp resp_s resp 50
rresn resn_s resn 50

* PHASES AND STROBES, LOGIC LEVELS THROUGH 50 OHM
* Top plates open at 5 ns and the gates at 5.5 ns; the plates go to vcm at 6 ns. Strobes at 9 ns and 19 ns,
* reset at 14 ns; the largest capacitor moves at 15 ns.
vtop top_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rtop top_s top 50
vtopb topb_s 0 pwl(0 0 5n 0 5.1n {vdd})
rtopb topb_s topb 50
vtg tg_s 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0)
rtg tg_s tg 50
vtgb tgb_s 0 pwl(0 0 5.5n 0 5.6n {vdd})
rtgb tgb_s tgb 50
vtrk trk_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rtrk trk_s trkd 50
vck ck_s 0 pwl(0 0 9n 0 9.1n {vdd} 14n {vdd} 14.1n 0 19n 0 19.1n {vdd})
rck ck_s ck 50
vup up_s 0 0
rup up_s up5 50
vdn dn_s 0 0
rdn dn_s dn5 50
vlow low_s 0 0
rlow4 low_s up4 50
rlow3 low_s up3 50
rlow2 low_s up2 50
rlow1 low_s up1 50
rlow0 low_s up0 50
rlown4 low_s dn4 50
rlown3 low_s dn3 50
rlown2 low_s dn2 50
rlown1 low_s dn1 50
rlown0 low_s dn0 50

xs2 resp resn up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 tg tgb trkd top topb ck dec
+ vrefp vrefn vcm vdd 0 stage2
cbridge dec 0 5f

* SEARCH
.control
let threshold = vector(2)
let side = 0
while side < 2
  * side 0: the capacitor moves up after a 1 (0.4 V), side 1: down after a 0 (-0.4 V)
  let sign = 1 - 2 * side
  let low = -span
  let high = span
  let step = 0
  while step < 14
    let mid = (low + high) / 2
    let level = sign * 0.4 + mid
    let plus = vcm + level / 2
    let minus = vcm - level / 2
    alter vresp dc = $&plus
    alter vresn dc = $&minus
    if side = 0
      alter @vup[pwl] = [ 0 0 15n 0 15.1n $&supply ]
      alter @vdn[pwl] = [ 0 0 ]
    else
      alter @vdn[pwl] = [ 0 0 15n 0 15.1n $&supply ]
      alter @vup[pwl] = [ 0 0 ]
    end
    * A step ceiling of 20 ps moved msb_error_mv by 5 uV against 10 ps at tt, in half the time.
    tran 10p 23n 0 20p
    let second = v(dec)[length(v(dec)) - 1]
    if second > supply / 2
      let high = mid
    else
      let low = mid
    end
    destroy all
    let step = step + 1
  end
  let threshold[side] = (low + high) / 2
  let side = side + 1
end
* A search pinned to either end means the threshold lies beyond the span, so no figure is printed.
if abs(threshold[0]) > 0.99 * span | abs(threshold[1]) > 0.99 * span
  echo threshold search left the span
  quit 1
end
let msb_error_mv = (threshold[1] - threshold[0]) / 2 * 1000
let up_mv = threshold[0] * 1000
let down_mv = threshold[1] * 1000
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "msb_error_mv = $&msb_error_mv"
.endc
.end
