stage-2 top plates and the b5 plates through the comparator's strobe, with the sample at the decision threshold
.options klu
* The deck repeats the first two steps of a stage-2 conversion with no extra input: it samples 0.4 V
* (or -0.4 V), decides, moves the largest capacitor towards the sample and strobes again. An ideal stage
* ends with the top plates level at the second strobe. The differential on the top plates just before
* the strobe is the charge error, and its change 200 ps into the strobe is what the comparator reads
* on top of it. The b5 plates' dip at that time shows how the strobe's common-mode kick recovers
* through the vrefp and vrefn gates.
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

* PROBES
.control
let side = 0
while side < 2
  let sign = 1 - 2 * side
  let level = sign * 0.4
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
  tran 10p 23n 0 20p
  let top = v(xs2.topp) - v(xs2.topn)
  meas tran before find top at=18.99n
  meas tran during find top at=19.2n
  meas tran cm_before find v(xs2.topp) at=18.99n
  meas tran cm_during find v(xs2.topp) at=19.2n
  meas tran p_before find v(xs2.bp5) at=18.99n
  meas tran p_during find v(xs2.bp5) at=19.2n
  meas tran n_before find v(xs2.bn5) at=18.99n
  meas tran n_during find v(xs2.bn5) at=19.2n
  let charge_mv = before * 1000
  let read_mv = (during - before) * 1000
  let kick_mv = (cm_during - cm_before) * 1000
  let dip_p_mv = (p_during - p_before) * 1000
  let dip_n_mv = (n_during - n_before) * 1000
  if side = 0
    echo "up_charge_mv = $&charge_mv"
    echo "up_read_mv = $&read_mv"
    echo "up_kick_mv = $&kick_mv"
    echo "up_dip_vrefp_mv = $&dip_p_mv"
    echo "up_dip_vrefn_mv = $&dip_n_mv"
  else
    echo "down_charge_mv = $&charge_mv"
    echo "down_read_mv = $&read_mv"
    echo "down_kick_mv = $&kick_mv"
    echo "down_dip_vrefn_mv = $&dip_p_mv"
    echo "down_dip_vrefp_mv = $&dip_n_mv"
  end
  destroy all
  let side = side + 1
end
.endc
.end
