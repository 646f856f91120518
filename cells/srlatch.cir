.ports in:sb in:rb out:q out:qb io:vdd io:vss
* SET SIDE
M1 q sb vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; sets q when sb falls
M2 q qb vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; feedback, holds q high
M3 q qb ns vss nfet_01v8 W=1 L=0.15 nf=1 ; feedback, holds q low
M4 ns sb vss vss nfet_01v8 W=1 L=0.15 nf=1 ; sb at the grounded end, so its gate load does not depend on the stored state
* RESET SIDE
M5 qb rb vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; matched to M1
M6 qb q vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; matched to M2
M7 qb q nr vss nfet_01v8 W=1 L=0.15 nf=1 ; matched to M3
M8 nr rb vss vss nfet_01v8 W=1 L=0.15 nf=1 ; matched to M4
* WIRING
Cw1 q vss 10f ; wire estimate, route to the logic
Cw2 qb vss 2f ; wire estimate
Cw3 ns vss 0.5f ; wire estimate
Cw4 nr vss 0.5f ; wire estimate
