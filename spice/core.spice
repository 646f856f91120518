* Analog core of kobsar: clock buffer, phase generator, bias, both stages and the residue amplifier.
.include stage1.spice
.include stage2.spice

.subckt core vinp vinn vrefp vrefn vcm clk cmp1 cmp2 trk1 rst_amp trk2
+ up13 up12 up11 up10 dn13 dn12 dn11 dn10 up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20
+ clko dec1 dec2 vdd vss

* CLOCK, PHASES AND BIAS
xclk clk cmp1 cmp2 clko ck1 ck2 vdd vss clkbuf
xphase trk1 rst_amp trk2 top1 top1b smp1 smp1b trkd1 rst rstb amp ampb top2 top2b tg2 tg2b trkd2 vdd vss phasegen
xbias ibias vdd vss bias

* ANALOG PATH
xs1 vinp vinn sump sumn up13 up12 up11 up10 dn13 dn12 dn11 dn10 smp1 smp1b trkd1 top1 top1b ck1 dec1
+ vrefp vrefn vcm vdd vss stage1
xamp sump sumn resp resn vcm rst rstb amp ampb ibias vdd vss resamp
xs2 resp resn up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 tg2 tg2b trkd2 top2 top2b ck2 dec2
+ vrefp vrefn vcm vdd vss stage2

* WIRE ESTIMATES
cwsump sump vss 10f
cwsumn sumn vss 10f
cwresp resp vss 15f
cwresn resn vss 15f
cwbias ibias vss 20f
cwvinp vinp vss 4f
cwvinn vinn vss 4f
.ends core
