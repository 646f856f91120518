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
