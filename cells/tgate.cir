.ports io:a io:b in:en in:enb io:vdd io:vss
M1 a en b vss nfet_01v8_lvt W=2 L=0.15 ; lvt so that 0.8 V passes at ss_cold; 2 um keeps the 32-unit plate RC near 0.2 ns
M2 a enb b vdd pfet_01v8_lvt W=4 L=0.35 ; shortest lvt PMOS in the kit; helps the NMOS near the top of the range
Cw1 a vss 1f ; wire estimate, plate side
Cw2 b vss 1f ; wire estimate, driver side
