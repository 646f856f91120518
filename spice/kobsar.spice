* kobsar: two SAR stages around the residue amplifier, with the conversion control in d_cosim.
.include stage1.spice
.include stage2.spice
.include control.spice

.subckt kobsar vinp vinn vrefp vrefn vcm clk rst_n test_en test_code3 test_code2 test_code1 test_code0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd vss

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

* CONVERSION CONTROL
xctrl clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid control

* WIRE ESTIMATES
cwsump sump vss 10f
cwsumn sumn vss 10f
cwresp resp vss 15f
cwresn resn vss 15f
.ends kobsar
