# Bootstrap turn-on overstress

With the input alternating between 0.4 and 1.2 V at ff_hot, the boost capacitor's bottom plate
(node low) dipped to -0.32 V at the start of tracking, and M5 saw 2.30 V gate to source and 2.22 V
gate to drain. M2 let go of the bottom plate on the same edge that started the turn-on, so for about
0.1 ns the capacitor floated while M3 shared its top plate with the 30 fF gate line and M5 emptied pg
into it. The bottom plate followed the top down until M7 lifted it.

`boot_ron` now runs a second instance through track and hold at the converter's timing with the input
alternating, and prints `vmax_v`, the largest gate-drain, gate-source or drain-source voltage of any
device and the voltage across the boost capacitor. Tries, at ff_hot unless noted:

| Try | Release of M2 | low, lowest | vmax_v |
|---|---|---|---|
| 0 | trkb, as landed | -0.32 V | 2.30 V |
| 1 | trkb through two 0.5 um inverters | -0.11 V | 2.31 V (the inverter outputs overshoot the rails) |
| 2 | trkb through 90 kOhm of poly, M2 twice as wide | -0.23 V | 2.21 V |
| 3 | an inverter on the cascode node mid, M2 twice as wide | -0.05 V | 2.05 V, and 2.00 V at ss_cold |
| 4 | try 3 with the cascode M8 in lvt | -0.05 V | 2.05 V, and 1.90 V at ss_cold |

Try 4 is the cell. mid follows the boosted gate up to a threshold below vdd, so M2 now holds the
bottom plate until the gate is high enough for M7 to take it. The lvt cascode keeps its own
drain-source voltage (vin plus its threshold) under 1.9 V at ss_cold.

What is left at ff_hot is 20 to 70 mV of edge coupling: the input, cascode and release nodes overshoot
the rails by that much for tens of picoseconds, and with a 1.98 V supply every overshoot counts against
the 1.98 V row. The row stays unmet at ff_hot with 2.05 V.

## Capacitor ratio and the drawn cell

Finding T5 of the design review proposed setting the boosted gate by the capacitor ratio instead of the
release timing. The bench shows that the boosted gate is not what sets vmax_v. At ff_hot the gate sits
only 1.44 V over the input (0.73 vdd), and every pair over 1.98 V is a node held at a rail that the
track edges push past it. At the start of tracking the trkb edge takes mid to -0.05 V and the gate to
-0.04 V through M9 and the conducting cascode, and the inverter's Miller charge lifts rel to 2.01 V. At
the end of tracking the same edge takes rel to -0.04 V. Each of these puts vdd plus 40 to 70 mV across
M1, M8, M16 or M2.

Tries 5 to 7, at ff_hot with the boot_ron bench:

| Try | Change | Netlist | vmax_v | ron |
|---|---|---|---|---|
| 5 | C1 6 x 6 um, so the gate rises by less | schematic | 2.03 V | 207 ohm (170 before) |
| 6 | the cell drawn, C1 8.5 um, then 10.5 um | extraction | 2.05 V, 2.06 V | 180 ohm, 153 ohm |
| 7 | try 6 with M9 at W = 1 um, or without the 0.56 fF of mid to trkb wiring | extraction, edited | 2.06 V either way | 153 ohm |

Try 6 is the cell. The drawn cell puts about 23 fF of wiring on the boosted node against the 8 fF that
the schematic assumed, and with C1 at 8.5 um Ron reached 331 ohm at x_ss_1v62_110. C1 at 10.5 um
(230 fF) brings it back to 256 ohm and keeps the gate at vin + 1.44 V at ff_hot, well under 1.9 V.

Try 7 shows that mid's dip is shared between M9's overlap and the wiring. Removing either still leaves
2.06 V between low and rel 0.3 ns after the edge, where low is pulled under ground while rel is high. boot_stress stays unmet at ff_hot
(2.06 V) and at x_ff_1v98_m40 and x_ff_rc_high (2.06 V). It is met at tt (1.91 V), ss_cold (1.90 V) and
x_ss_1v62_110 (1.85 V). A mend has to cancel the edge charge on mid, gate, low and rel, for example a
dummy device on trk beside M9, rather than lower the boost.

