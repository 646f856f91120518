# Logic counted both halves of the clock

The first adc_dc run at tt gave a conversion every 100 ns instead of every 200 ns, and the codes
were wrong. The adc_bridge in front of d_cosim had an unknown band between 0.45 and 0.55 of the
supply, so each rising clock edge reached Icarus as 0 to x and then x to 1, and Verilog takes both
as posedges. The input bridges now switch at one threshold, mid-supply, and the counter advances
once a clock.
