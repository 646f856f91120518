* Conversion control: the sar_ctrl RTL in d_cosim behind its input and output bridges.
* Each output follows its launching clock edge by the routed clock-to-output of that edge.
.include logic_timing.spice

.subckt control clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid

* The input bridges have one threshold at mid-supply, because an unknown band would give Icarus two
* posedges (0 to x, then x to 1) on every rising clock edge.
ain [clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2]
+ [d_clk d_rst_n d_test_en d_tc3 d_tc2 d_tc1 d_tc0 d_dec1 d_dec2] logic_in
actrl [d_clk d_rst_n d_test_en d_tc3 d_tc2 d_tc1 d_tc0 d_dec1 d_dec2]
+ [r_trk1 r_up13 r_up12 r_up11 r_up10 r_dn13 r_dn12 r_dn11 r_dn10 r_cmp1 r_rst_amp r_trk2
+ r_up25 r_up24 r_up23 r_up22 r_up21 r_up20 r_dn25 r_dn24 r_dn23 r_dn22 r_dn21 r_dn20 r_cmp2
+ r_dout9 r_dout8 r_dout7 r_dout6 r_dout5 r_dout4 r_dout3 r_dout2 r_dout1 r_dout0 r_dvalid] sar_ctrl

* CLOCK TO OUTPUT
* The delays sit in XSPICE's event queue, which backs up with the analog steps; a delay inside
* Icarus would run the Verilog ahead of ngspice. d_cosim takes the first 0.3 ns and the buffers the
* rest, because a d_cosim delay of 1 ps set Icarus ahead of ngspice after rejected steps ("time
* reversal" in adc_dc). The launching edge of each transition is fixed by the RTL, and the wrapper
* stops the run if an output moves on another edge: trk1 and rst_amp rise on the falling edge, up1
* and dn1 fall on it, and everything else moves on the rising edge.
adtrk1 r_trk1 d_trk1 logic_set_on_fall
adrst_amp r_rst_amp d_rst_amp logic_set_on_fall
adup13 r_up13 d_up13 logic_clear_on_fall
adup12 r_up12 d_up12 logic_clear_on_fall
adup11 r_up11 d_up11 logic_clear_on_fall
adup10 r_up10 d_up10 logic_clear_on_fall
addn13 r_dn13 d_dn13 logic_clear_on_fall
addn12 r_dn12 d_dn12 logic_clear_on_fall
addn11 r_dn11 d_dn11 logic_clear_on_fall
addn10 r_dn10 d_dn10 logic_clear_on_fall
adcmp1 r_cmp1 d_cmp1 logic_on_rise
adtrk2 r_trk2 d_trk2 logic_on_rise
adup25 r_up25 d_up25 logic_on_rise
adup24 r_up24 d_up24 logic_on_rise
adup23 r_up23 d_up23 logic_on_rise
adup22 r_up22 d_up22 logic_on_rise
adup21 r_up21 d_up21 logic_on_rise
adup20 r_up20 d_up20 logic_on_rise
addn25 r_dn25 d_dn25 logic_on_rise
addn24 r_dn24 d_dn24 logic_on_rise
addn23 r_dn23 d_dn23 logic_on_rise
addn22 r_dn22 d_dn22 logic_on_rise
addn21 r_dn21 d_dn21 logic_on_rise
addn20 r_dn20 d_dn20 logic_on_rise
adcmp2 r_cmp2 d_cmp2 logic_on_rise
addout9 r_dout9 d_dout9 logic_on_rise
addout8 r_dout8 d_dout8 logic_on_rise
addout7 r_dout7 d_dout7 logic_on_rise
addout6 r_dout6 d_dout6 logic_on_rise
addout5 r_dout5 d_dout5 logic_on_rise
addout4 r_dout4 d_dout4 logic_on_rise
addout3 r_dout3 d_dout3 logic_on_rise
addout2 r_dout2 d_dout2 logic_on_rise
addout1 r_dout1 d_dout1 logic_on_rise
addout0 r_dout0 d_dout0 logic_on_rise
addvalid r_dvalid d_dvalid logic_on_rise

aout [d_trk1 d_up13 d_up12 d_up11 d_up10 d_dn13 d_dn12 d_dn11 d_dn10 d_cmp1 d_rst_amp d_trk2
+ d_up25 d_up24 d_up23 d_up22 d_up21 d_up20 d_dn25 d_dn24 d_dn23 d_dn22 d_dn21 d_dn20 d_cmp2
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"] delay=0.3n
.model logic_on_rise d_buffer rise_delay={logic_rise-0.3n} fall_delay={logic_rise-0.3n}
.model logic_set_on_fall d_buffer rise_delay={logic_fall-0.3n} fall_delay={logic_rise-0.3n}
.model logic_clear_on_fall d_buffer rise_delay={logic_rise-0.3n} fall_delay={logic_fall-0.3n}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends control
