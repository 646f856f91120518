.ports in:clk in:cmp1 in:cmp2 out:clko out:ck1 out:ck2 io:vdd io:vss
* CLOCK RECEIVER
M1 clkb clk vss vss nfet_01v8 W=1 L=0.15 ; first stage kept small, 50 ohm source sees 3 fF
M2 clkb clk vdd vdd pfet_01v8 W=2 L=0.15 ; twice the n width for equal edges
M3 clko clkb vss vss nfet_01v8 W=2 L=0.15 ; drives the logic and both gates
M4 clko clkb vdd vdd pfet_01v8 W=4 L=0.15 ; twice the n width for equal edges
* STAGE-1 COMPARATOR CLOCK, HIGH WHILE CLK IS LOW IN ENABLED CYCLES
M5 e1b cmp1 vss vss nfet_01v8 W=0.42 L=0.15 ; enable inverter, minimum
M6 e1b cmp1 vdd vdd pfet_01v8 W=0.84 L=0.15
M7 g1 clko vss vss nfet_01v8 W=1 L=0.15 ; NOR of clock and disable
M8 g1 e1b vss vss nfet_01v8 W=1 L=0.15
M9 g1 clko g1s vdd pfet_01v8 W=4 L=0.15 ; two PMOS in series, so twice the width
M10 g1s e1b vdd vdd pfet_01v8 W=4 L=0.15
M11 g1b g1 vss vss nfet_01v8 W=1 L=0.15 ; buffer toward the comparator tail
M12 g1b g1 vdd vdd pfet_01v8 W=2 L=0.15
M13 ck1 g1b vss vss nfet_01v8 W=2 L=0.15 ; drives the tail and reset gates, 100 ps edges
M14 ck1 g1b vdd vdd pfet_01v8 W=4 L=0.15
* STAGE-2 COMPARATOR CLOCK
M15 e2b cmp2 vss vss nfet_01v8 W=0.42 L=0.15 ; enable inverter, minimum
M16 e2b cmp2 vdd vdd pfet_01v8 W=0.84 L=0.15
M17 g2 clko vss vss nfet_01v8 W=1 L=0.15 ; NOR of clock and disable
M18 g2 e2b vss vss nfet_01v8 W=1 L=0.15
M19 g2 clko g2s vdd pfet_01v8 W=4 L=0.15 ; two PMOS in series, so twice the width
M20 g2s e2b vdd vdd pfet_01v8 W=4 L=0.15
M21 g2b g2 vss vss nfet_01v8 W=1 L=0.15 ; buffer toward the comparator tail
M22 g2b g2 vdd vdd pfet_01v8 W=2 L=0.15
M23 ck2 g2b vss vss nfet_01v8 W=2 L=0.15 ; drives the tail and reset gates, 100 ps edges
M24 ck2 g2b vdd vdd pfet_01v8 W=4 L=0.15
* WIRE ESTIMATES
Cw1 clko vss 10f ; clock line to the logic and both gates
Cw2 ck1 vss 8f ; to stage-1 comparator
Cw3 ck2 vss 8f ; to stage-2 comparator
Cw4 clkb vss 2f ; local
Cw5 g1 vss 1f ; local
Cw6 g2 vss 1f ; local
