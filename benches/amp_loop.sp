residue amplifier differential and common-mode loop gain by Tian's method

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
* Both phases are held low. The amplifier's Cf switches and sense taps are then open, and bench tgates as
* wide as each of them take their place, with the probes in series.
vrst rst_s 0 0
rrst rst_s rst 50
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 50
vamp amp_s 0 0
ramp amp_s amp 50
vampb ampb_s 0 {vdd}
rampb ampb_s ampb 50

xamp inp inn outp outn vcm rst rstb amp ampb ibias vdd 0 resamp

* STAGE-1 ARRAYS
xc1p inp vcm vcm vcm vcm vcm 0 cdac1
xc1n inn vcm vcm vcm vcm vcm 0 cdac1

* DC LEVEL OF THE SUMMING NODES
* Each summing node is held through 1 GOhm at vcm plus half the differential output, which closes the
* differential loop at DC four decades below crossover. Feeding back the output common mode as well would
* give the operating point a second solution with the tail off.
edcp dcp vcm outp outn 0.5
edcn dcn vcm outn outp 0.5
rdcp dcp inp 1g
rdcn dcn inn 1g

* DIFFERENTIAL PROBES IN THE CF PATH
xfp1 inp fwdp vdd 0 vdd 0 tgate
xfp2 inp fwdp vdd 0 vdd 0 tgate
xfn1 inn fwdn vdd 0 vdd 0 tgate
xfn2 inn fwdn vdd 0 vdd 0 tgate
xbp1 outp xamp.bp vdd 0 vdd 0 tgate
xbp2 outp xamp.bp vdd 0 vdd 0 tgate
xbn1 outn xamp.bn vdd 0 vdd 0 tgate
xbn2 outn xamp.bn vdd 0 vdd 0 tgate
vtdp xamp.fp fwdp dc 0 ac 0
itdp 0 fwdp dc 0 ac 0
vtdn xamp.fn fwdn dc 0 ac 0
itdn 0 fwdn dc 0 ac 0

* COMMON-MODE PROBES IN THE SENSE TAPS
xsp outp retp vdd 0 vdd 0 tgate
xsn outn retn vdd 0 vdd 0 tgate
vtcp retp xamp.sp dc 0 ac 0
itcp 0 xamp.sp dc 0 ac 0
vtcn retn xamp.sn dc 0 ac 0
itcn 0 xamp.sn dc 0 ac 0

* STAGE-2 LOAD
xtp5 outp lp5 vdd 0 vdd 0 tgate
xtp4 outp lp4 vdd 0 vdd 0 tgate
xtp3 outp lp3 vdd 0 vdd 0 tgate
xtp2 outp lp2 vdd 0 vdd 0 tgate
xtp1 outp lp1 vdd 0 vdd 0 tgate
xtp0 outp lp0 vdd 0 vdd 0 tgate
xtpd outp lpd vdd 0 vdd 0 tgate
xtpt vcm lpt vdd 0 vdd 0 tgate
xc2p lpt lp5 lp4 lp3 lp2 lp1 lp0 lpd 0 cdac2
xtn5 outn ln5 vdd 0 vdd 0 tgate
xtn4 outn ln4 vdd 0 vdd 0 tgate
xtn3 outn ln3 vdd 0 vdd 0 tgate
xtn2 outn ln2 vdd 0 vdd 0 tgate
xtn1 outn ln1 vdd 0 vdd 0 tgate
xtn0 outn ln0 vdd 0 vdd 0 tgate
xtnd outn lnd vdd 0 vdd 0 tgate
xtnt vcm lnt vdd 0 vdd 0 tgate
xc2n lnt ln5 ln4 ln3 ln2 ln1 ln0 lnd 0 cdac2

.control
save v(fwdp) v(fwdn) v(xamp.fp) v(xamp.fn) i(vtdp) i(vtdn) v(xamp.sp) v(xamp.sn) v(retp) v(retn) i(vtcp) i(vtcn)

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
alter vtdp acmag=1
alter vtdn acmag=1
alter vtdn acphase=180
ac dec 40 10k 10g
wrdata amp_loop_dv.dat v(fwdp) v(xamp.fp) i(vtdp) v(fwdn) v(xamp.fn) i(vtdn)
alter vtdp acmag=0
alter vtdn acmag=0
alter itdp acmag=1
alter itdn acmag=1
alter itdn acphase=180
ac dec 40 10k 10g
wrdata amp_loop_di.dat v(fwdp) v(xamp.fp) i(vtdp) v(fwdn) v(xamp.fn) i(vtdn)
alter itdp acmag=0
alter itdn acmag=0

* COMMON-MODE LOOP, VOLTAGE THEN CURRENT INJECTION
alter vtcp acmag=1
alter vtcn acmag=1
ac dec 40 10k 10g
wrdata amp_loop_cv.dat v(xamp.sp) v(retp) i(vtcp) v(xamp.sn) v(retn) i(vtcn)
alter vtcp acmag=0
alter vtcn acmag=0
alter itcp acmag=1
alter itcn acmag=1
ac dec 40 10k 10g
wrdata amp_loop_ci.dat v(xamp.sp) v(retp) i(vtcp) v(xamp.sn) v(retn) i(vtcn)
.endc
.end
