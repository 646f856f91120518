.ports in:clk in:inp in:inn out:outp out:outn io:vdd io:vss
* TAIL AND INPUT PAIR
M1 tail clk vss vss nfet_01v8 W=4 L=0.15 nf=2 ; tail; sets the integration current and so the speed at ss_cold
M2 dn inp tail vss nfet_01v8_lvt W=8 L=0.5 nf=4 ; lvt pair for the 0.8 V common mode, 4 um2 each for 3.9 mV sigma
M3 dp inn tail vss nfet_01v8_lvt W=8 L=0.5 nf=4 ; matched to M2
* CROSS-COUPLED PAIRS
M4 outn outp dn vss nfet_01v8 W=2 L=0.3 nf=1 ; L=0.3 for matching; its offset reaches the input divided by the gain of the pair
M5 outp outn dp vss nfet_01v8 W=2 L=0.3 nf=1 ; matched to M4
M6 outn outp vdd vdd pfet_01v8 W=2 L=0.3 nf=1 ; regeneration to vdd
M7 outp outn vdd vdd pfet_01v8 W=2 L=0.3 nf=1 ; matched to M6
* RESET
M8 outn clk vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; precharges the output within the 5 ns reset phase
M9 outp clk vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; matched to M8
M10 dn clk vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; precharges the pair's drain to remove memory of the last decision
M11 dp clk vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; matched to M10
* WIRING
Cw1 outp vss 2f ; wire estimate, output to latch
Cw2 outn vss 2f ; wire estimate, output to latch
Cw3 dp vss 1f ; wire estimate
Cw4 dn vss 1f ; wire estimate
Cw5 tail vss 1f ; wire estimate
