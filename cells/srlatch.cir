.ports in:sb in:rb out:q out:qb io:vdd io:vss
* INPUT INVERTERS
* The comparator outputs see only these inverters, whose state at every evaluation is the same, so the
* stored bit cannot load one side more than the other and bias the next decision.
M1 s sb vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; set pulse when sb falls
M2 s sb vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; small, so the comparator output load stays near 2 fF
M3 r rb vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; matched to M1
M4 r rb vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; matched to M2
* NOR LATCH
M5 nq r vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; series pull-up of q, twice the NMOS for a symmetric edge
M6 q qb nq vdd pfet_01v8 W=2 L=0.15 nf=1 ; feedback
M7 q r vss vss nfet_01v8 W=1 L=0.15 nf=1 ; clears q when rb falls
M8 q qb vss vss nfet_01v8 W=1 L=0.15 nf=1 ; feedback
M9 nqb s vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; matched to M5
M10 qb q nqb vdd pfet_01v8 W=2 L=0.15 nf=1 ; matched to M6
M11 qb s vss vss nfet_01v8 W=1 L=0.15 nf=1 ; clears qb when sb falls
M12 qb q vss vss nfet_01v8 W=1 L=0.15 nf=1 ; matched to M8
* WIRING
Cw1 q vss 10f ; wire estimate, route to the logic
Cw2 qb vss 2f ; wire estimate
Cw3 s vss 1f ; wire estimate
Cw4 r vss 1f ; wire estimate
Cw5 nq vss 0.5f ; wire estimate
Cw6 nqb vss 0.5f ; wire estimate
