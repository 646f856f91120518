residue amplifier full-scale step, cycles 7 to 19 replayed twice with opposite residues

.param vcm=0.8 vrefp=1.2 vrefn=0.4
* Sampled input, half of the differential, and the first-stage code. The p-side array moves b3, b2 and b1
* to vrefp and b0 to vrefn, thirteen units net, which leaves 0.1 V of differential residue.
.param dvin=0.375 units=13
.param ideal={(16*2*dvin - 2*units*(vrefp-vcm))/2}
.options reltol=1e-4

* SUPPLIES AND REFERENCES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
csup vdd 0 100p
vref vcm_s 0 {vcm}
rref vcm_s vcm 1
cref vcm 0 100p
videal ideal 0 {ideal}

* BIAS
xbias ibias vdd 0 bias

* PHASES
* Conversion A: reset until 55 ns, amplification 55.5 to 375.5 ns. Conversion B: reset from 376 ns,
* amplification 490.5 to 810.5 ns.
vrst rst_s 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 376n 0 376.1n {vdd} 490n {vdd} 490.1n 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 55n 0 55.1n {vdd} 376n {vdd} 376.1n 0 490n 0 490.1n {vdd})
rrstb rstb_s rstb 50
vamp amp_s 0 pwl(0 0 55.5n 0 55.6n {vdd} 375.5n {vdd} 375.6n 0 490.5n 0 490.6n {vdd} 810.5n {vdd} 810.6n 0)
ramp amp_s amp 50
vampb ampb_s 0 pwl(0 {vdd} 55.5n {vdd} 55.6n 0 375.5n 0 375.6n {vdd} 490.5n {vdd} 490.6n 0 810.5n 0 810.6n {vdd})
rampb ampb_s ampb 50

* Stage-1 top-plate switch: tracking until 5 ns, and again from 380 to 440 ns.
vsmp smp_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 380n 0 380.1n {vdd} 440n {vdd} 440.1n 0)
rsmp smp_s smp 50
vsmpb smpb_s 0 pwl(0 0 5n 0 5.1n {vdd} 380n {vdd} 380.1n 0 440n 0 440.1n {vdd})
rsmpb smpb_s smpb 50

* Stage-2 bottom plates held at vcm until conversion A, then left floating between conversions.
vpre pre_s 0 pwl(0 {vdd} 54.5n {vdd} 54.6n 0)
rpre pre_s pre 50
vpreb preb_s 0 pwl(0 0 54.5n 0 54.6n {vdd})
rpreb preb_s preb 50

* STAGE-1 BOTTOM PLATES
* Input sampled until 5.5 ns, then vcm, then the code decided in cycles 7 to 10 switched at the starts of
* cycles 8 to 11. Conversion B mirrors conversion A.
vb3p b3p_s 0 pwl(0 {vcm+dvin} 5.5n {vcm+dvin} 5.6n {vcm} 15.3n {vcm} 15.4n {vrefp}
+ 381n {vrefp} 381.1n {vcm-dvin} 440.5n {vcm-dvin} 440.6n {vcm} 450.3n {vcm} 450.4n {vrefn})
vb2p b2p_s 0 pwl(0 {vcm+dvin} 5.5n {vcm+dvin} 5.6n {vcm} 25.3n {vcm} 25.4n {vrefp}
+ 381n {vrefp} 381.1n {vcm-dvin} 440.5n {vcm-dvin} 440.6n {vcm} 460.3n {vcm} 460.4n {vrefn})
vb1p b1p_s 0 pwl(0 {vcm+dvin} 5.5n {vcm+dvin} 5.6n {vcm} 35.3n {vcm} 35.4n {vrefp}
+ 381n {vrefp} 381.1n {vcm-dvin} 440.5n {vcm-dvin} 440.6n {vcm} 470.3n {vcm} 470.4n {vrefn})
vb0p b0p_s 0 pwl(0 {vcm+dvin} 5.5n {vcm+dvin} 5.6n {vcm} 45.3n {vcm} 45.4n {vrefn}
+ 381n {vrefn} 381.1n {vcm-dvin} 440.5n {vcm-dvin} 440.6n {vcm} 480.3n {vcm} 480.4n {vrefp})
vbdp bdp_s 0 pwl(0 {vcm+dvin} 5.5n {vcm+dvin} 5.6n {vcm}
+ 381n {vcm} 381.1n {vcm-dvin} 440.5n {vcm-dvin} 440.6n {vcm})
vb3n b3n_s 0 pwl(0 {vcm-dvin} 5.5n {vcm-dvin} 5.6n {vcm} 15.3n {vcm} 15.4n {vrefn}
+ 381n {vrefn} 381.1n {vcm+dvin} 440.5n {vcm+dvin} 440.6n {vcm} 450.3n {vcm} 450.4n {vrefp})
vb2n b2n_s 0 pwl(0 {vcm-dvin} 5.5n {vcm-dvin} 5.6n {vcm} 25.3n {vcm} 25.4n {vrefn}
+ 381n {vrefn} 381.1n {vcm+dvin} 440.5n {vcm+dvin} 440.6n {vcm} 460.3n {vcm} 460.4n {vrefp})
vb1n b1n_s 0 pwl(0 {vcm-dvin} 5.5n {vcm-dvin} 5.6n {vcm} 35.3n {vcm} 35.4n {vrefn}
+ 381n {vrefn} 381.1n {vcm+dvin} 440.5n {vcm+dvin} 440.6n {vcm} 470.3n {vcm} 470.4n {vrefp})
vb0n b0n_s 0 pwl(0 {vcm-dvin} 5.5n {vcm-dvin} 5.6n {vcm} 45.3n {vcm} 45.4n {vrefp}
+ 381n {vrefp} 381.1n {vcm+dvin} 440.5n {vcm+dvin} 440.6n {vcm} 480.3n {vcm} 480.4n {vrefn})
vbdn bdn_s 0 pwl(0 {vcm-dvin} 5.5n {vcm-dvin} 5.6n {vcm}
+ 381n {vcm} 381.1n {vcm+dvin} 440.5n {vcm+dvin} 440.6n {vcm})
rb3p b3p_s b3p 1
rb2p b2p_s b2p 1
rb1p b1p_s b1p 1
rb0p b0p_s b0p 1
rbdp bdp_s bdp 1
rb3n b3n_s b3n 1
rb2n b2n_s b2n 1
rb1n b1n_s b1n 1
rb0n b0n_s b0n 1
rbdn bdn_s bdn 1
cb3p b3p 0 100p
cb2p b2p 0 100p
cb1p b1p 0 100p
cb0p b0p 0 100p
cbdp bdp 0 100p
cb3n b3n 0 100p
cb2n b2n 0 100p
cb1n b1n 0 100p
cb0n b0n 0 100p
cbdn bdn 0 100p

* STAGE-1 ARRAYS
xc1p inp b3p b2p b1p b0p bdp 0 cdac1
xc1n inn b3n b2n b1n b0n bdn 0 cdac1
* Top-plate switches, four tgates each, so the top plates settle well within the 60 ns of tracking.
xsp1 inp vcm smp smpb vdd 0 tgate
xsp2 inp vcm smp smpb vdd 0 tgate
xsp3 inp vcm smp smpb vdd 0 tgate
xsp4 inp vcm smp smpb vdd 0 tgate
xsn1 inn vcm smp smpb vdd 0 tgate
xsn2 inn vcm smp smpb vdd 0 tgate
xsn3 inn vcm smp smpb vdd 0 tgate
xsn4 inn vcm smp smpb vdd 0 tgate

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

* STAGE-2 PRESET
xqp5 lp5 vcm pre preb vdd 0 tgate
xqp4 lp4 vcm pre preb vdd 0 tgate
xqp3 lp3 vcm pre preb vdd 0 tgate
xqp2 lp2 vcm pre preb vdd 0 tgate
xqp1 lp1 vcm pre preb vdd 0 tgate
xqp0 lp0 vcm pre preb vdd 0 tgate
xqpd lpd vcm pre preb vdd 0 tgate
xqn5 ln5 vcm pre preb vdd 0 tgate
xqn4 ln4 vcm pre preb vdd 0 tgate
xqn3 ln3 vcm pre preb vdd 0 tgate
xqn2 ln2 vcm pre preb vdd 0 tgate
xqn1 ln1 vcm pre preb vdd 0 tgate
xqn0 ln0 vcm pre preb vdd 0 tgate
xqnd lnd vcm pre preb vdd 0 tgate

.control
save v(amp) v(lp5) v(ln5) v(ideal) v(vdd) i(vsup)
tran 0.1n 812n 0 0.2n
meas tran ideal_v find v(ideal) at=100n
meas tran isupply avg i(vsup) from=100n to=370n
let power_mw = -isupply * v(vdd)[0] * 1000
print power_mw
let ideal_neg_v = -ideal_v
print ideal_neg_v
wrdata amp_step.dat v(amp) v(lp5) v(ln5)
.endc
.end
