input-referred offset of the residue amplifier and the second-stage comparator, one mismatch sample
.options klu
.param mc_mm_switch=1
.param vcm=0.8 span=50m lsb={1.6/1024}
.csparam vcm={vcm} span={span} lsb={lsb}

* SUPPLIES AND REFERENCES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
csup vdd 0 100p
vref vcm_s 0 {vcm}
rref vcm_s vcm 1
cref vcm 0 100p
xbias ibias vdd 0 bias

* AMPLIFIER WITH A ZERO RESIDUE
* The stage-1 bottom plates stay at vcm, so the output after amplification is the amplifier's own
* offset, with the charge the top-plate and reset switches inject, times the noise gain.
vtop top_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rtop top_s top 50
vtopb topb_s 0 pwl(0 0 5n 0 5.1n {vdd})
rtopb topb_s topb 50
vrst rst_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrstb rstb_s rstb 50
vamp amp_s 0 pwl(0 0 10.5n 0 10.6n {vdd})
ramp amp_s amp 50
vampb ampb_s 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
rampb ampb_s ampb 50
xc1p sump vcm vcm vcm vcm vcm 0 cdac1
xc1n sumn vcm vcm vcm vcm vcm 0 cdac1
xtopp sump vcm top topb vdd 0 tgate
xtopn sumn vcm top topb vdd 0 tgate
xamp sump sumn outp outn vcm rst rstb amp ampb ibias vdd 0 resamp
xtp5 outp lp5 amp ampb vdd 0 tgate
xtp4 outp lp4 amp ampb vdd 0 tgate
xtp3 outp lp3 amp ampb vdd 0 tgate
xtp2 outp lp2 amp ampb vdd 0 tgate
xtp1 outp lp1 amp ampb vdd 0 tgate
xtp0 outp lp0 amp ampb vdd 0 tgate
xtpd outp lpd amp ampb vdd 0 tgate
xtpt vcm lpt vdd 0 vdd 0 tgate
xc2p lpt lp5 lp4 lp3 lp2 lp1 lp0 lpd 0 cdac2
xtn5 outn ln5 amp ampb vdd 0 tgate
xtn4 outn ln4 amp ampb vdd 0 tgate
xtn3 outn ln3 amp ampb vdd 0 tgate
xtn2 outn ln2 amp ampb vdd 0 tgate
xtn1 outn ln1 amp ampb vdd 0 tgate
xtn0 outn ln0 amp ampb vdd 0 tgate
xtnd outn lnd amp ampb vdd 0 tgate
xtnt vcm lnt vdd 0 vdd 0 tgate
xc2n lnt ln5 ln4 ln3 ln2 ln1 ln0 lnd 0 cdac2

* STAGE-2 COMPARATOR ON PLATES LIKE THE STAGE-2 TOP PLATES
vinp srcp 0 dc {vcm}
vinn srcn 0 dc {vcm}
rinp srcp swp 50
rinn srcn swn 50
vhold hold 0 pulse(1 0 4.5n 100p 100p 20n 40n)
sinp swp inp hold 0 plate
sinn swn inn hold 0 plate
.model plate sw vt=0.5 vh=0.1 ron=1 roff=1e12
cinp inp 0 0.32p
cinn inn 0 0.32p
vclk clks 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 20n)
rclk clks clk 50
xcmp clk inp inn coutp coutn vdd 0 strongarm
xlatch coutn coutp q qb vdd 0 srlatch
cbridge q 0 5f
.ic v(q)=0 v(qb)={vdd}

.control
save v(outp) v(outn) v(q) v(vdd)

* COMPARATOR OFFSET, BINARY SEARCH OVER SINGLE DECISIONS
* The search runs first: its bounds live in the constant plot, which the later runs keep.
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

* AMPLIFIER OFFSET AT THE END OF AMPLIFICATION, REFERRED TO THE INPUT
tran 0.1n 90.5n
let output = v(outp) - v(outn)
meas tran amp_out find output at=90n
let amp_in = amp_out / 8


* In stage 2 the comparator's positive input is the n plate, so its offset enters with a minus sign.
if high < span & low > -span
  let comparator_in = (low + high) / 2 / 8
  let offset = (amp_in - comparator_in) / lsb
  echo "offset_lsb = $&offset"
else
  echo comparator offset search left the span
end
.endc
.end
