# Comparator layout

The StrongARM (layout/strongarm.tcl) and the SR latch behind it (layout/srlatch.tcl) are each drawn mirrored about one vertical axis. Every device is a subcell of the kit's generator with its own guard ring. Source and drain stripes are strapped on metal2, gates are joined on metal1, and nets rise between rows on metal3. The right half of each cell is the left half reflected, with the nets of the two sides exchanged.

## StrongARM

From the bottom, the rows are the tail device, the input pair in two rows, the cross-coupled nfets, and one row of pfets (latch, output reset and drain reset, from the axis outwards) under a common nwell.

- The input pair is a cross-quad. Each device of 8/0.5 um is split into two halves of two fingers, and the halves stand on opposite diagonals, so both devices have their centroid on the axis. The drains cross between the two rows on metal2, one track above the other, so dn and dp carry the same length of metal.
- The guard rings of the four pair devices are joined by a metal1 plate between the rows, which also carries vss to both sides.
- The cross-coupled gates are joined to the opposite output by two metal2 tracks between the latch row and the pfet row. These two tracks are the only part of the output routes that is not mirrored exactly.
- The tail has two fingers of 0.15 um, whose gate contacts the generator puts on opposite sides. A metal3 jumper at the axis joins both, and the clock runs along the bottom of the cell on metal3 to the reset gates on both sides.
- The pair's drain dn is labelled on metal3 for the noise bench, next to its riser to the latch nfet.

## SR latch

The nfets stand in one row and the pfets above them, with the input inverter outermost, then the NOR device driven by the inverter, then the feedback device at the axis. Each output rises on metal3 beside the axis, and a metal2 track under the pfets carries it across to the other half's feedback gates. The 0.5 um input nfets hold one via per stripe at mid height, on pads that are cut to the via, so that their two nets can leave on the same level.

## Results

From `signoff run signoff/wip_strongarm.toml -j 2`, which checks both cells (DRC in both decks, LVS and extraction) and runs `cmp_decide` on both extractions at every corner:

| Cell | area_um2 | wiring_fF |
|---|---|---|
| strongarm | 334.0 | 47.2 |
| srlatch | 102.8 | 25.4 |

| Corner | tdec_ns | kick_mv | power_uw |
|---|---|---|---|
| tt | 0.853 | 42.8 | 10.7 |
| ss_cold | 1.448 | 35.1 | 7.87 |
| ff_hot | 0.633 | 50.0 | 15.7 |

The decision time on the extraction is 0.1 to 0.2 ns longer than the schematic figures with wire estimates in the comparator design note (0.759 ns at tt, 1.267 ns at ss_cold). That still leaves more than half of the 3 ns row at ss_cold.

The extracted capacitances of the paired nets agree to within 0.06 fF: outn 4.47 fF and outp 4.43 fF, dn 5.98 fF and dp 6.02 fF, q 4.42 fF and qb 4.44 fF. We ran the `cmp_offset` search with mismatch switched off on both extractions and got -0.16 mV at tt, -0.12 mV at ss_cold and -0.18 mV at ff_hot. The schematic gives under 1 uV.

## Wire estimates

Both schematics lost their estimates once drawn. The 2 fF on each StrongARM output stood for the route to the latch, and the 10 fF on q for the route to the logic. These belong to the level above, which already carries 5 fF on q in stage1 and stage2. The others (dn, dp and tail in the StrongARM, and qb, s, r, nq and nqb in the latch) were internal to the cells and are now in the extraction.
