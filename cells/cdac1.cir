* Typed out by tools/cdacgen.py; edit that script, not this file.
.ports io:top io:b3 io:b2 io:b1 io:b0 io:bd io:vss
C1 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; 5.44 um square gives 62.5 fF with the fringe, so Ctot1 is 1.0 pF and kT/C is 0.1 mV
C2 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 2 of 8 on b3
C3 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 3 of 8 on b3
C4 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 4 of 8 on b3
C5 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 5 of 8 on b3
C6 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 6 of 8 on b3
C7 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 7 of 8 on b3
C8 top b3 cap_mim_m3_1 W=5.44 L=5.44 ; unit 8 of 8 on b3
C9 top b2 cap_mim_m3_1 W=5.44 L=5.44 ; unit 1 of 4 on b2
C10 top b2 cap_mim_m3_1 W=5.44 L=5.44 ; unit 2 of 4 on b2
C11 top b2 cap_mim_m3_1 W=5.44 L=5.44 ; unit 3 of 4 on b2
C12 top b2 cap_mim_m3_1 W=5.44 L=5.44 ; unit 4 of 4 on b2
C13 top b1 cap_mim_m3_1 W=5.44 L=5.44 ; unit 1 of 2 on b1
C14 top b1 cap_mim_m3_1 W=5.44 L=5.44 ; unit 2 of 2 on b1
C15 top b0 cap_mim_m3_1 W=5.44 L=5.44 ; unit 1 of 1 on b0
C16 top bd cap_mim_m3_1 W=5.44 L=5.44 ; dummy unit, always at vcm outside sampling
