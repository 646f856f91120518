.ports out:ibias io:vdd io:vss
* CONSTANT-GM CORE, K = 4
M1 n1 n1 vss vss nfet_01v8 W=4 L=1 ; diode, W/L 4 for 5 uA near moderate inversion; long for matching to M2
M2 pg n1 rs vss nfet_01v8 W=4 L=1 ; four times M1, repeated
M3 pg n1 rs vss nfet_01v8 W=4 L=1
M4 pg n1 rs vss nfet_01v8 W=4 L=1
M5 pg n1 rs vss nfet_01v8 W=4 L=1
R1 rs vss vss res_high_po W=0.35 L=10.1 ; 10 kohm (about 1 kohm a square at 0.35 um) sets gm near 1/R; poly keeps gm within +-12% over corners
M6 n1 pg vdd vdd pfet_01v8 W=4 L=1 ; mirror top, long for output resistance
M7 pg pg vdd vdd pfet_01v8 W=4 L=1 ; diode side of the mirror
* OUTPUT TO THE AMPLIFIER, TWICE THE BRANCH CURRENT
M8 ibias pg vdd vdd pfet_01v8 W=4 L=1 ; 5 uA
M9 ibias pg vdd vdd pfet_01v8 W=4 L=1 ; 5 uA
* START-UP
M10 sx vss vdd vdd pfet_01v8 W=0.42 L=20 ; weak pull-up, under 0.5 uA once running
M11 sx n1 vss vss nfet_01v8 W=2 L=0.5 ; pulls sx low once the core conducts
M12 pg sx vss vss nfet_01v8 W=0.42 L=0.5 ; pulls the mirror gate down while sx is high; to ground, because cold PMOS thresholds near 1 V leave a kick into n1 stuck
* WIRE ESTIMATES
Cw1 n1 vss 5f ; gate line to five devices
Cw2 pg vdd 5f ; gate line to four devices
Cw3 rs vss 3f ; resistor head
Cw4 sx vss 1f ; local
Cw5 ibias vss 20f ; line across to the amplifier
