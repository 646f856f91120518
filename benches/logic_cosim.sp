conversion control bring-up in d_cosim with a fixed DC input
.options klu

* CLOCK AND CONTROLS
* Rising edges cross mid-supply at 5.05 ns + k * 10 ns. Reset is released at 32 ns, so
* the synchroniser starts cycle 0 of frame 0 at the edge of 45.05 ns and every frame
* lasts 200 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
cclk clk 0 10f

vrst rst_n 0 pwl(0 0 32n 0 32.1n {vdd})
vtest test_en 0 pwl(0 0 478n 0 478.1n {vdd} 678n {vdd} 678.1n 0)
vcode3 test_code3 0 pwl(0 0)
vcode2 test_code2 0 pwl(0 {vdd})
vcode1 test_code1 0 pwl(0 {vdd})
vcode0 test_code0 0 pwl(0 0)

* LATCH OUTPUTS
* A differential input 188 LSB above mid-scale (ideal code 700) gives B1 = 1010 and
* D2 = 1011100. Each decision changes 1 ns into the low half where it is made and is
* read on the next rising edge, and the pattern repeats every frame.
vdec1 dec1 0 pwl(0 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd}
+ 106n {vdd} 106.1n 0 200n 0) r=0 td=45.05n
vdec2 dec2 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd}
+ 56n {vdd} 56.1n 0 200n 0) r=0 td=45.05n

* CONVERSION CONTROL
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"]
+ delay=0.45n
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

actrl_in [clk rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2]
+ [clk_d rst_n_d test_en_d test_code3_d test_code2_d test_code1_d test_code0_d dec1_d dec2_d]
+ ctrl_in

actrl [clk_d rst_n_d test_en_d test_code3_d test_code2_d test_code1_d test_code0_d dec1_d dec2_d]
+ [trk1_d up1_3_d up1_2_d up1_1_d up1_0_d dn1_3_d dn1_2_d dn1_1_d dn1_0_d cmp1_d rst_amp_d trk2_d
+ up2_5_d up2_4_d up2_3_d up2_2_d up2_1_d up2_0_d dn2_5_d dn2_4_d dn2_3_d dn2_2_d dn2_1_d dn2_0_d
+ cmp2_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ ctrl

actrl_out [trk1_d up1_3_d up1_2_d up1_1_d up1_0_d dn1_3_d dn1_2_d dn1_1_d dn1_0_d cmp1_d rst_amp_d trk2_d
+ up2_5_d up2_4_d up2_3_d up2_2_d up2_1_d up2_0_d dn2_5_d dn2_4_d dn2_3_d dn2_2_d dn2_1_d dn2_0_d
+ cmp2_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [trk1 up1_3 up1_2 up1_1 up1_0 dn1_3 dn1_2 dn1_1 dn1_0 cmp1 rst_amp trk2
+ up2_5 up2_4 up2_3 up2_2 up2_1 up2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0
+ cmp2 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid]
+ ctrl_out

* CODE READOUT
bcode dout_value 0 v = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {vdd}
bb1 b1_value 0 v = (8*v(up1_3) + 4*v(up1_2) + 2*v(up1_1) + v(up1_0)) / {vdd}
rdout dout_value 0 1meg
rb1 b1_value 0 1meg

.control
set num_threads=1
tran 20p 960n

* frame 1 converts sample 0, frame 2 sample 1; sample 2 is taken in test mode
meas tran code find v(dout_value) at=520n
meas tran b1 find v(b1_value) at=400n
meas tran test_b1 find v(b1_value) at=600n
meas tran raw_code find v(dout_value) at=720n
meas tran code_normal find v(dout_value) at=920n
meas tran valid_at when v(dvalid)=0.9 rise=1
let first_valid_ns = valid_at * 1e9
print first_valid_ns

* phases of frame 1 and the stage-1 comparator of the test sample
meas tran clock_to_output trig v(clk) val=0.9 td=310n rise=1 targ v(trk1) val=0.9 td=310n fall=1
meas tran trk1_width trig v(trk1) val=0.9 td=200n rise=1 targ v(trk1) val=0.9 td=200n fall=1
meas tran rst_amp_width trig v(rst_amp) val=0.9 td=200n rise=1 targ v(rst_amp) val=0.9 td=200n fall=1
meas tran trk2_width trig v(trk2) val=0.9 td=200n rise=1 targ v(trk2) val=0.9 td=370n fall=1
meas tran cmp1_width trig v(cmp1) val=0.9 td=200n rise=1 targ v(cmp1) val=0.9 td=200n fall=1
meas tran cmp2_width trig v(cmp2) val=0.9 td=200n rise=1 targ v(cmp2) val=0.9 td=200n fall=1
meas tran cmp1_test_max max v(cmp1) from=510n to=560n
let clock_to_output_ns = clock_to_output * 1e9
let trk1_ns = trk1_width * 1e9
let rst_amp_ns = rst_amp_width * 1e9
let trk2_ns = trk2_width * 1e9
let cmp1_ns = cmp1_width * 1e9
let cmp2_ns = cmp2_width * 1e9
print clock_to_output_ns trk1_ns rst_amp_ns trk2_ns cmp1_ns cmp2_ns

* FIGURES AGAINST THE FRAME TABLE, COUNTED
let errors = 0
if abs(code - 700) > 0.5
  let errors = errors + 1
end
if abs(b1 - 10) > 0.5
  let errors = errors + 1
end
if abs(test_b1 - 6) > 0.5
  let errors = errors + 1
end
if abs(raw_code - 92) > 0.5
  let errors = errors + 1
end
if abs(code_normal - 700) > 0.5
  let errors = errors + 1
end
if abs(trk1_ns - 65) > 0.2
  let errors = errors + 1
end
if abs(rst_amp_ns - 115) > 0.2
  let errors = errors + 1
end
if abs(trk2_ns - 80) > 0.2
  let errors = errors + 1
end
if abs(cmp1_ns - 40) > 0.2
  let errors = errors + 1
end
if abs(cmp2_ns - 70) > 0.2
  let errors = errors + 1
end
if cmp1_test_max > 0.9
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
