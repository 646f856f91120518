residue amplifier open-loop DC gain over the output range

* SUPPLIES AND REFERENCES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
csup vdd 0 100p
vref vcm_s 0 0.8
rref vcm_s vcm 1
cref vcm 0 100p

* BIAS
xbias ibias vdd 0 bias

* PHASES
* Amplification held, reset released.
vrst rst_s 0 0
rrst rst_s rst 50
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 50
vamp amp_s 0 {vdd}
ramp amp_s amp 50
vampb ampb_s 0 0
rampb ampb_s ampb 50

* DIFFERENTIAL INPUT AROUND VCM
vdiff dp 0 0
ep inp_s vcm dp 0 0.5
en inn_s vcm dp 0 -0.5
rinp inp_s inp 50
rinn inn_s inn 50

xamp inp inn outp outn vcm rst rstb amp ampb ibias vdd 0 resamp

* STAGE-2 LOAD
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

.control
save v(outp) v(outn) v(vcm)

* COARSE SWEEP FOR THE BALANCE POINT
dc vdiff -20m 20m 100u
meas dc vbalance when v(outp)=v(outn)

* FINE SWEEP ACROSS THE OUTPUT RANGE
let lo = vbalance - 1m
let hi = vbalance + 1m
dc vdiff $&lo $&hi 2u
wrdata amp_gain.dat v(outp) v(outn) v(vcm)
.endc
.end
