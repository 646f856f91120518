* Conversion control: the sar_ctrl RTL in d_cosim behind its input and output bridges.
.subckt control clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2
+ trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
* The logic is synthesised standard cells on the chip; here it runs as RTL behind bridges whose delays
* stand for the cells' clock-to-output, set from the corner's supply (slow cells at the low supply).
* The input bridges have one threshold at mid-supply, because an unknown band would give Icarus two
* posedges (0 to x, then x to 1) on every rising clock edge.
.param tco = {vdd < 1.7 ? 0.6n : vdd > 1.9 ? 0.3n : 0.45n}
ain [clko rst_n test_en test_code3 test_code2 test_code1 test_code0 dec1 dec2]
+ [d_clk d_rst_n d_test_en d_tc3 d_tc2 d_tc1 d_tc0 d_dec1 d_dec2] logic_in
actrl [d_clk d_rst_n d_test_en d_tc3 d_tc2 d_tc1 d_tc0 d_dec1 d_dec2]
+ [d_trk1 d_up13 d_up12 d_up11 d_up10 d_dn13 d_dn12 d_dn11 d_dn10 d_cmp1 d_rst_amp d_trk2
+ d_up25 d_up24 d_up23 d_up22 d_up21 d_up20 d_dn25 d_dn24 d_dn23 d_dn22 d_dn21 d_dn20 d_cmp2
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid] sar_ctrl
aout [d_trk1 d_up13 d_up12 d_up11 d_up10 d_dn13 d_dn12 d_dn11 d_dn10 d_cmp1 d_rst_amp d_trk2
+ d_up25 d_up24 d_up23 d_up22 d_up21 d_up20 d_dn25 d_dn24 d_dn23 d_dn22 d_dn21 d_dn20 d_cmp2
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [trk1 up13 up12 up11 up10 dn13 dn12 dn11 dn10 cmp1 rst_amp trk2
+ up25 up24 up23 up22 up21 up20 dn25 dn24 dn23 dn22 dn21 dn20 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model sar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"] delay={tco}

.ends control
