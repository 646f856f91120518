logic power of the routed conversion control on the kit's standard cells over one frame

* SUPPLY
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p

* CLOCK AND CONTROLS
* Rising edges cross mid-supply at 5.05 ns + k * 10 ns. Reset is released at 32 ns, so the
* synchroniser starts cycle 0 of frame 0 at the edge of 45.05 ns and every frame lasts 200 ns.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 32n 0 32.1n {vdd})
rrst rst_src rst_n 50
vtest test_src 0 0
rtest test_src test_en 50
rcode3 test_src test_code3 50
rcode2 test_src test_code2 50
rcode1 test_src test_code1 50
rcode0 test_src test_code0 50

* LATCH OUTPUTS
* The decisions of a DC input 188 LSB above mid-scale (B1 = 1010, D2 = 1011100), each changing
* 1 ns into the low half where it is made and read on the next rising edge, every frame.
vdec1 dec1_src 0 pwl(0 0 76n 0 76.1n {vdd} 86n {vdd} 86.1n 0 96n 0 96.1n {vdd}
+ 106n {vdd} 106.1n 0 200n 0) r=0 td=45.05n
rdec1 dec1_src dec1 50
vdec2 dec2_src 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd}
+ 56n {vdd} 56.1n 0 200n 0) r=0 td=45.05n
rdec2 dec2_src dec2 50

* ROUTED CONTROL
* Output loads as in the flow's SDC: 25 fF on each switch output (driver gates and wiring), 20 fF on
* each code bit.
.include $ROOT/build/flow/sar_ctrl.spice
xctrl clk rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdd 0 sar_ctrl
ctrk1 trk1 0 25f
cup13 up13 0 25f
cup12 up12 0 25f
cup11 up11 0 25f
cup10 up10 0 25f
cdn13 dn13 0 25f
cdn12 dn12 0 25f
cdn11 dn11 0 25f
cdn10 dn10 0 25f
ccmp1 cmp1 0 25f
crst_amp rst_amp 0 25f
ctrk2 trk2 0 25f
cup25 up25 0 25f
cup24 up24 0 25f
cup23 up23 0 25f
cup22 up22 0 25f
cup21 up21 0 25f
cup20 up20 0 25f
cdn25 dn25 0 25f
cdn24 dn24 0 25f
cdn23 dn23 0 25f
cdn22 dn22 0 25f
cdn21 dn21 0 25f
cdn20 dn20 0 25f
ccmp2 cmp2 0 25f
cdout9 dout9 0 20f
cdout8 dout8 0 20f
cdout7 dout7 0 20f
cdout6 dout6 0 20f
cdout5 dout5 0 20f
cdout4 dout4 0 20f
cdout3 dout3 0 20f
cdout2 dout2 0 20f
cdout1 dout1 0 20f
cdout0 dout0 0 20f
cdvalid dvalid 0 20f

* CODE READOUT
bcode code_value 0 v = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {vdd}
rcode code_value 0 1meg

.control
set num_threads=1
* KLU halves the time of this many-device transient; the deck runs no .noise
option klu
save vdd_src vsup#branch code_value
tran 0.1n 450n 0 1n

* Frame 1, from the rising edge of its cycle 0, holds the first whole conversion; its code
* appears at cycle 7. A netlist that does not convert prints no power.
let supply_power = -v(vdd_src) * vsup#branch
meas tran power_w avg supply_power from=245.05n to=445.05n
meas tran code find v(code_value) at=400n
let power_mw = power_w * 1e3
if abs(code - 700) < 0.5
  print power_mw
else
  echo "the routed netlist converted to $&code, not 700"
end
.endc
.end
