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
