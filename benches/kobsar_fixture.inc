* Converter under test with its supplies, references, clock and controls, shared by adc_dc and adc_gain.
.include ../spice/kobsar.spice
.include supplies.inc

* CLOCK AND CONTROL, 50 OHM AND 100 PS EDGES
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 42n 0 42.1n {vdd})
rrst rst_s rst_n 50

* A deck that drives the test pins itself sets test_hold=1e12 after the include, which lets go of them.
.param test_hold=50
vtest test_s 0 0
rtest test_s test_en {test_hold}
rcode3 test_s code3 {test_hold}
rcode2 test_s code2 {test_hold}
rcode1 test_s code1 {test_hold}
rcode0 test_s code0 {test_hold}

* CONVERTER
xdut vinp vinn vrefp vrefn vcm clk rst_n test_en code3 code2 code1 code0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd 0 kobsar
cload9 dout9 0 5f
cload8 dout8 0 5f
cload7 dout7 0 5f
cload6 dout6 0 5f
cload5 dout5 0 5f
cload4 dout4 0 5f
cload3 dout3 0 5f
cload2 dout2 0 5f
cload1 dout1 0 5f
cload0 dout0 0 5f
cloadv dvalid 0 5f
