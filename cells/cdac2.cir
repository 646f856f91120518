* Typed out by tools/cdacgen.py; edit that script, not this file.
.ports io:top io:b5 io:b4 io:b3 io:b2 io:b1 io:b0 io:bd io:vss
C1 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; 1.43 um square gives 5 fF with the fringe, so Ctot2 is 0.32 pF
C2 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 2 of 32 on b5
C3 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 3 of 32 on b5
C4 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 4 of 32 on b5
C5 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 5 of 32 on b5
C6 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 6 of 32 on b5
C7 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 7 of 32 on b5
C8 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 8 of 32 on b5
C9 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 9 of 32 on b5
C10 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 10 of 32 on b5
C11 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 11 of 32 on b5
C12 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 12 of 32 on b5
C13 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 13 of 32 on b5
C14 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 14 of 32 on b5
C15 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 15 of 32 on b5
C16 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 16 of 32 on b5
C17 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 17 of 32 on b5
C18 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 18 of 32 on b5
C19 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 19 of 32 on b5
C20 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 20 of 32 on b5
C21 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 21 of 32 on b5
C22 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 22 of 32 on b5
C23 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 23 of 32 on b5
C24 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 24 of 32 on b5
C25 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 25 of 32 on b5
C26 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 26 of 32 on b5
C27 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 27 of 32 on b5
C28 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 28 of 32 on b5
C29 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 29 of 32 on b5
C30 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 30 of 32 on b5
C31 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 31 of 32 on b5
C32 top b5 cap_mim_m3_1 W=1.43 L=1.43 ; unit 32 of 32 on b5
C33 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 1 of 16 on b4
C34 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 2 of 16 on b4
C35 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 3 of 16 on b4
C36 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 4 of 16 on b4
C37 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 5 of 16 on b4
C38 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 6 of 16 on b4
C39 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 7 of 16 on b4
C40 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 8 of 16 on b4
C41 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 9 of 16 on b4
C42 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 10 of 16 on b4
C43 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 11 of 16 on b4
C44 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 12 of 16 on b4
C45 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 13 of 16 on b4
C46 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 14 of 16 on b4
C47 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 15 of 16 on b4
C48 top b4 cap_mim_m3_1 W=1.43 L=1.43 ; unit 16 of 16 on b4
C49 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 1 of 8 on b3
C50 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 2 of 8 on b3
C51 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 3 of 8 on b3
C52 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 4 of 8 on b3
C53 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 5 of 8 on b3
C54 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 6 of 8 on b3
C55 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 7 of 8 on b3
C56 top b3 cap_mim_m3_1 W=1.43 L=1.43 ; unit 8 of 8 on b3
C57 top b2 cap_mim_m3_1 W=1.43 L=1.43 ; unit 1 of 4 on b2
C58 top b2 cap_mim_m3_1 W=1.43 L=1.43 ; unit 2 of 4 on b2
C59 top b2 cap_mim_m3_1 W=1.43 L=1.43 ; unit 3 of 4 on b2
C60 top b2 cap_mim_m3_1 W=1.43 L=1.43 ; unit 4 of 4 on b2
C61 top b1 cap_mim_m3_1 W=1.43 L=1.43 ; unit 1 of 2 on b1
C62 top b1 cap_mim_m3_1 W=1.43 L=1.43 ; unit 2 of 2 on b1
C63 top b0 cap_mim_m3_1 W=1.43 L=1.43 ; unit 1 of 1 on b0
C64 top bd cap_mim_m3_1 W=1.43 L=1.43 ; dummy unit, always at vcm outside sampling
