.ports in:vin in:trk in:trkb io:b3 io:b2 io:b1 io:b0 io:bd io:vdd io:vss
* BOOST CAPACITOR AND ITS CHARGE PATH
C1 boost low cap_mim_m3_1 W=8.5 L=8.5 ; 150 fF, five times the gate load, so the gate reaches vin + 0.83 vdd
M1 boost gate vdd boost pfet_01v8 W=1 L=0.15 ; recharges the boost top to vdd in 13 cycles of hold; well on the boosted node
M2 low trkb vss vss nfet_01v8 W=1 L=0.15 ; holds the boost bottom at ground in hold
* TURN-ON PATH
M3 gate pg boost boost pfet_01v8 W=1 L=0.15 ; passes the boosted top onto the 30 fF gate in 0.1 ns, and stays weak against the turn-off path
M4 pg gate boost boost pfet_01v8 W=0.5 L=0.15 ; pulls M3 off in hold, while the gate is low
M5 pg trk low vss nfet_01v8 W=0.5 L=0.15 ; kicks M3 on from the grounded bottom plate at the start of tracking
M6 pg gate low vss nfet_01v8 W=0.5 L=0.15 ; keeps M3's gate at vin, so M3 never sees more than vdd
M7 vin gate low vss nfet_01v8 W=2 L=0.15 ; lifts the boost bottom to vin while tracking
* TURN-OFF PATH
M8 gate vdd mid vss nfet_01v8 W=2 L=0.15 ; cascode: the boosted gate never puts more than vdd across M9; twice M3 so the turn-off wins
M9 mid trkb vss vss nfet_01v8 W=2 L=0.15 ; pulls the gate down in 0.2 ns at the end of tracking against M3
* SAMPLING SWITCHES, SCALED 8:4:2:1:1
M10 vin gate b3 vss nfet_01v8 W=4 L=0.15 ; 8 units: 8 um total keeps the parallel on-resistance under 300 ohm at ss_cold
M11 vin gate b2 vss nfet_01v8 W=2 L=0.15 ; 4 units, same time constant as the 8-unit switch
M12 vin gate b1 vss nfet_01v8 W=1 L=0.15 ; 2 units
M13 vin gate b0 vss nfet_01v8 W=0.5 L=0.15 ; 1 unit
M14 vin gate bd vss nfet_01v8 W=0.5 L=0.15 ; dummy unit
* WIRE ESTIMATES
Cw1 gate vss 6f ; gate line along five switches
Cw2 boost vss 2f ; boost top plate routing
Cw3 low vss 2f ; boost bottom plate routing
Cw4 vin vss 4f ; input bus along the switches
