# DAC switches made before they broke

The reference gates of each plate were one inverter from the logic's up or dn, while the vcm gates
came three gates later, after the NOR of up, dn and tracking. On every move from vcm the vrefp PMOS
was on together with the vcm gate for 0.14 to 0.23 ns, which put 6 fC (tt) to 14 fC (ss_cold) into
vcm on each MSB move.

The first inverter of each reference path is now a NAND of the request and midn, the inverse of the
vcm NMOS gate, so a reference gate opens only after both vcm gates are off. A plate still returns to
vcm only after its reference gate has closed, because the NOR waits for up and dn to fall. The
largest plates now see 0.16 to 0.34 ns between the vcm gates closing and a reference gate opening
(`dac1_settle` and `dac2_settle`, `break_ns`). The three added gate delays take that much out of
the DAC window: at ss_cold the stage-2 error 3.5 ns after the request rose from 1.60 to 2.48 mV
against 3 mV, and the stage-1 error stays under 2.1 mV against 10 mV.

## Stage-2 banks narrowed for the routed timing

Once dac2_settle asked for the move at the routed clock-to-output and read the error as the strobe
starts, with the real clock buffer and a comparator on the top plates, the stage-2 bank was
3.57 mV off at ss_cold after 3.66 ns (3 mV allowed). The error was not a slow approach: the largest
plate overshot to +7.8 mV about 1.3 ns after the request and fell back with a time constant of about
1.2 ns. Reference gates 1.5 times wider made it 4.73 mV, and gates three quarters as wide made it
0.25 mV, but at the slow, hot crossing (ss, 1.62 V, 110 C) these narrow gates left 10.4 mV. Gates
of 0.052 um of PMOS and 0.026 um of NMOS a unit, which tools/dacswgen.py now types out, give 2.15 mV
at ss_cold and 6.06 mV at the slow, hot crossing, where the old gates gave 4.24 mV with the old
request time. The crossing stays listed in signoff/pending.
