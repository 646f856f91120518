* kobsar: the analog core with the conversion control in d_cosim.
.include core.spice
.include control.spice

.subckt kobsar vinp vinn vrefp vrefn vcm clk rst_n test_en test_code3 test_code2 test_code1 test_code0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd vss

xcore vinp vinn vrefp vrefn vcm clk cmp1 cmp2 trk1 rst_amp trk2
+ up13 up12 up11 up10 dn13 dn12 dn11 dn10 up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20
+ clko dec1 dec2 vdd vss core

xctrl clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid control
.ends kobsar
